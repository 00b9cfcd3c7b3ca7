`timescale 1ns / 1ps

module seq8_reset;

    logic [7:0] seq_in;
    wire [31:0] seq_out;
    int unknown;
    string names[32];

    phr_seq8_cosim cosim (
        .seq_in(seq_in),
        .seq_out(seq_out)
    );

    task automatic count_unknown(input string phase);
        for (int bit_index = 0; bit_index < 32; bit_index++) begin
            if (seq_out[bit_index] !== 1'b0 && seq_out[bit_index] !== 1'b1) begin
                unknown++;
                $display("unknown: %s is %b %s", names[bit_index], seq_out[bit_index], phase);
            end
        end
    endtask

    task automatic clock(input int cycles);
        repeat (cycles) begin
            #500 seq_in[0] = 1'b1;
            #500 seq_in[0] = 1'b0;
        end
    endtask

    initial begin
        names[0] = "EN";
        for (int index = 0; index < 8; index++) begin
            names[1 + index] = $sformatf("ENP[%0d]", index);
            names[9 + index] = $sformatf("RST[%0d]", index);
            names[24 + index] = $sformatf("CAL_OK[%0d]", index);
        end
        for (int index = 0; index < 3; index++) begin
            names[17 + index] = $sformatf("SEL[%0d]", index);
            names[21 + index] = $sformatf("CH[%0d]", index);
        end
        names[20] = "READY";

        unknown = 0;
        $display("parameter CHANNELS = %0d", cosim.sequencer.CHANNELS);
        $display("parameter N_LEAD = %0d", cosim.sequencer.N_LEAD);
        $display("parameter N_RST = %0d", cosim.sequencer.N_RST);
        $display("parameter N_WAKE = %0d", cosim.sequencer.N_WAKE);
        $display("parameter N_SETTLE = %0d", cosim.sequencer.N_SETTLE);
        $display("parameter N_MUX = %0d", cosim.sequencer.N_MUX);
        $display("parameter N_READ = %0d", cosim.sequencer.N_READ);

        // power-up: every register unknown, RST_N low, other inputs unknown
        seq_in = 8'bxxxx_xx0x;
        #10 count_unknown("with RST_N low and the other inputs unknown");

        // reset held while a calibration scan is asked for
        seq_in = 8'b0001_1100;
        clock(4);
        count_unknown("with RST_N low through four clock edges, WAKE, CAL and SCAN high");

        // reset held, clock and inputs unknown again
        seq_in = 8'bxxxx_xx0x;
        #700 count_unknown("with RST_N low and the clock unknown");

        // reset released in sleep
        seq_in = 8'b0000_0000;
        #300 seq_in[1] = 1'b1;
        clock(4);
        count_unknown("four clock edges after RST_N rises");

        // mode inputs unknown in sleep, which only a wake samples
        seq_in = 8'bxxxx_x010;
        clock(4);
        count_unknown("four clock edges with CAL, SCAN and CH_IN unknown in sleep");

        $display("unknown_outputs = %0d", unknown);
        $finish;
    end

endmodule
