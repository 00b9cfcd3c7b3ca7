`timescale 1ns / 1ps

// d_cosim reorders separate ports, so the bench sees one vector each way
module phr_seq_cosim (
    input  logic [3:0] seq_in,
    output logic [3:0] seq_out
);

    phr_seq sequencer (
        .CLK(seq_in[0]),
        .RST_N(seq_in[1]),
        .WAKE(seq_in[2]),
        .CAL(seq_in[3]),
        .EN(seq_out[0]),
        .FG_RST(seq_out[1]),
        .READY(seq_out[2]),
        .CAL_OK(seq_out[3])
    );

endmodule
