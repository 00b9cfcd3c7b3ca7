`timescale 1ns / 1ps

module seq_reset;

    logic [3:0] seq_in;
    wire [3:0] seq_out;
    int unknown;
    string names[4] = '{"EN", "FG_RST", "READY", "CAL_OK"};

    phr_seq_cosim cosim (
        .seq_in(seq_in),
        .seq_out(seq_out)
    );

    task automatic count_unknown(input string phase);
        for (int bit_index = 0; bit_index < 4; bit_index++) begin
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
        unknown = 0;
        $display("parameter N_LEAD = %0d", cosim.sequencer.N_LEAD);
        $display("parameter N_RST = %0d", cosim.sequencer.N_RST);
        $display("parameter N_SETTLE = %0d", cosim.sequencer.N_SETTLE);

        // power-up: every register unknown, RST_N low, other inputs unknown
        seq_in = 4'bxx0x;
        #10 count_unknown("with RST_N low and the other inputs unknown");

        // reset held while a calibration wake is asked for
        seq_in = 4'b1100;
        clock(4);
        count_unknown("with RST_N low through four clock edges, WAKE and CAL high");

        // reset held, clock and inputs unknown again
        seq_in = 4'bxx0x;
        #700 count_unknown("with RST_N low and the clock unknown");

        // reset released in sleep
        seq_in = 4'b0000;
        #300 seq_in[1] = 1'b1;
        clock(4);
        count_unknown("four clock edges after RST_N rises");

        $display("unknown_outputs = %0d", unknown);
        $finish;
    end

endmodule
