`timescale 1ns / 1ps

// d_cosim reorders separate ports, so the bench sees one vector each way
module phr_seq8_cosim (
    input  logic [7:0] seq_in,
    output logic [31:0] seq_out
);

    // counts that cover twice the scan's settling times
    phr_seq #(
        .CHANNELS(8),
        .N_WAKE(25),
        .N_SETTLE(15),
        .N_MUX(6)
    ) sequencer (
        .CLK(seq_in[0]),
        .RST_N(seq_in[1]),
        .WAKE(seq_in[2]),
        .CAL(seq_in[3]),
        .SCAN(seq_in[4]),
        .CH_IN(seq_in[7:5]),
        .EN(seq_out[0]),
        .ENP(seq_out[8:1]),
        .RST(seq_out[16:9]),
        .SEL(seq_out[19:17]),
        .READY(seq_out[20]),
        .CH(seq_out[23:21]),
        .CAL_OK(seq_out[31:24])
    );

endmodule
