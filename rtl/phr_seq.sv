`timescale 1ns / 1ps

module phr_seq #(
    parameter int N_LEAD = 10,
    parameter int N_RST = 20,
    parameter int N_SETTLE = 17
) (
    input  logic CLK,
    input  logic RST_N,
    input  logic WAKE,
    input  logic CAL,
    output logic EN,
    output logic FG_RST,
    output logic READY,
    output logic CAL_OK
);

    typedef enum logic [2:0] {
        SLEEP,
        LEAD,
        RESET,
        SETTLE,
        AWAKE
    } state_t;

    localparam int COUNT_BITS = $clog2(N_LEAD + N_RST + N_SETTLE + 1);

    state_t state;
    logic [COUNT_BITS-1:0] count;
    logic [1:0] wake_sync;
    logic [1:0] cal_sync;
    logic calibrating;
    logic en_q;
    logic reset_q;
    logic ready_q;
    logic cal_ok_q;

    logic [1:0] reset_sync;
    wire reset_n = reset_sync[1];
    wire wake_now = wake_sync[1];

    // reset asserted at once, released on the clock
    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N)
            reset_sync <= '0;
        else
            reset_sync <= {reset_sync[0], 1'b1};
    end

    // wake and cal are asynchronous to the bench clock
    always_ff @(posedge CLK or negedge reset_n) begin
        if (!reset_n) begin
            wake_sync <= '0;
            cal_sync <= '0;
        end else begin
            wake_sync <= {wake_sync[0], WAKE};
            cal_sync <= {cal_sync[0], CAL};
        end
    end

    always_ff @(posedge CLK or negedge reset_n) begin
        if (!reset_n) begin
            state <= SLEEP;
            count <= '0;
            calibrating <= 1'b0;
            en_q <= 1'b0;
            reset_q <= 1'b0;
            ready_q <= 1'b0;
            cal_ok_q <= 1'b0;
        end else begin
            case (state)
                SLEEP: begin
                    count <= '0;
                    if (wake_now) begin
                        en_q <= 1'b1;
                        calibrating <= cal_sync[1];
                        // the old calibration is void once a new one starts
                        if (cal_sync[1]) begin
                            state <= LEAD;
                            cal_ok_q <= 1'b0;
                        end else begin
                            state <= SETTLE;
                        end
                    end
                end

                // followers settle before the gates are reset
                LEAD: begin
                    if (!wake_now) begin
                        state <= SLEEP;
                        en_q <= 1'b0;
                    end else if (count == COUNT_BITS'(N_LEAD - 1)) begin
                        state <= RESET;
                        count <= '0;
                        reset_q <= 1'b1;
                    end else begin
                        count <= count + 1'b1;
                    end
                end

                // once started, the reset runs to its end whatever WAKE does
                RESET: begin
                    if (count == COUNT_BITS'(N_RST - 1)) begin
                        reset_q <= 1'b0;
                        count <= '0;
                        if (wake_now) begin
                            state <= SETTLE;
                        end else begin
                            state <= SLEEP;
                            en_q <= 1'b0;
                        end
                    end else begin
                        count <= count + 1'b1;
                    end
                end

                SETTLE: begin
                    if (!wake_now) begin
                        state <= SLEEP;
                        en_q <= 1'b0;
                    end else if (count == COUNT_BITS'(N_SETTLE - 1)) begin
                        state <= AWAKE;
                        ready_q <= 1'b1;
                        if (calibrating)
                            cal_ok_q <= 1'b1;
                    end else begin
                        count <= count + 1'b1;
                    end
                end

                AWAKE: begin
                    if (!wake_now) begin
                        state <= SLEEP;
                        en_q <= 1'b0;
                        ready_q <= 1'b0;
                    end
                end

                default: begin
                    state <= SLEEP;
                    en_q <= 1'b0;
                    reset_q <= 1'b0;
                    ready_q <= 1'b0;
                end
            endcase
        end
    end

    assign EN = en_q;
    assign FG_RST = reset_q & en_q;
    assign READY = ready_q;
    assign CAL_OK = cal_ok_q;

endmodule
