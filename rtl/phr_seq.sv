`timescale 1ns / 1ps

// SystemVerilog cannot add ports by parameter, so the scan ports are chosen by the
// PHR_SEQ_SCAN define, and the elaboration stops when it disagrees with CHANNELS
module phr_seq #(
    parameter int CHANNELS = 1,
    parameter int N_LEAD = 10,
    parameter int N_RST = 20,
    parameter int N_WAKE = 25,
    parameter int N_SETTLE = 17,
    parameter int N_MUX = 7,
    parameter int N_READ = 2
) (
    input  logic CLK,
    input  logic RST_N,
    input  logic WAKE,
    input  logic CAL,
`ifdef PHR_SEQ_SCAN
    input  logic SCAN,
    input  logic [$clog2(CHANNELS)-1:0] CH_IN,
    output logic EN,
    output logic [CHANNELS-1:0] ENP,
    output logic [CHANNELS-1:0] RST,
    output logic [$clog2(CHANNELS)-1:0] SEL,
    output logic READY,
    output logic [$clog2(CHANNELS)-1:0] CH,
    output logic [CHANNELS-1:0] CAL_OK
`else
    output logic EN,
    output logic FG_RST,
    output logic READY,
    output logic CAL_OK
`endif
);

    typedef enum logic [2:0] {
        SLEEP,
        LEAD,
        RESET,
        SETTLE,
        AWAKE,
        READ,
        NEXT,
        DONE
    } state_t;

    localparam int SEL_BITS = CHANNELS > 1 ? $clog2(CHANNELS) : 1;

    function automatic int larger(input int first, input int second);
        return first > second ? first : second;
    endfunction

    // N_WAKE is for eight channels only: the single channel's READY waits for N_SETTLE from EN
    localparam int COUNT_MAX = larger(larger(larger(N_LEAD, N_RST), larger(N_SETTLE, N_MUX)),
        larger(N_READ, CHANNELS > 1 ? N_WAKE : 1));
    localparam int COUNT_BITS = $clog2(COUNT_MAX + 1);

`ifdef PHR_SEQ_SCAN
    localparam bit SCAN_PORTS = 1'b1;
`else
    localparam bit SCAN_PORTS = 1'b0;
`endif

    generate
        if (SCAN_PORTS != (CHANNELS > 1) || CHANNELS != 1 << $clog2(CHANNELS) || N_LEAD < 1 || N_RST < 1
                || N_WAKE < 1 || N_SETTLE < 1 || N_MUX < 1 || N_READ < 1) begin : bad_parameters
            $error("phr_seq: CHANNELS and PHR_SEQ_SCAN disagree, CHANNELS is no power of two or a count is 0");
        end
    endgenerate

    state_t state;
    logic [SEL_BITS-1:0] channel;
    logic scanning;
    logic calibrating;
    logic en_q;
    logic [CHANNELS-1:0] enp_q;
    logic reset_q;
    logic ready_q;
    logic [CHANNELS-1:0] cal_ok_q;

    // cycles since EN rose, since the read pair woke or its reset ended, since the next
    // pair woke, and since SEL last moved
    logic [COUNT_BITS-1:0] since_wake;
    logic [COUNT_BITS-1:0] settle;
    logic [COUNT_BITS-1:0] settle_next;
    logic [COUNT_BITS-1:0] step;

    logic [1:0] reset_sync;
    logic [1:0] wake_sync;
    logic [1:0] cal_sync;
    logic [1:0] scan_sync;
    logic [SEL_BITS-1:0] ch_in_sync [2];
    logic scan_in;
    logic [SEL_BITS-1:0] ch_in;

`ifdef PHR_SEQ_SCAN
    assign scan_in = SCAN;
    assign ch_in = CH_IN;
`else
    assign scan_in = 1'b0;
    assign ch_in = '0;
`endif

    wire reset_n = reset_sync[1];
    wire wake_now = wake_sync[1];
    wire [CHANNELS-1:0] this_pair = CHANNELS'(1) << channel;
    wire [CHANNELS+1:0] shifted = {this_pair, 2'b00};
    wire [CHANNELS-1:0] next_pair = shifted[CHANNELS:1];
    wire [CHANNELS-1:0] pair_after = shifted[CHANNELS-1:0];
    wire next_awake = |(enp_q & next_pair);
    wire wake_settled = CHANNELS == 1 || since_wake >= COUNT_BITS'(N_WAKE - 1);
    wire mux_settled = CHANNELS == 1 || step >= COUNT_BITS'(N_MUX - 1);

    function automatic logic [COUNT_BITS-1:0] counted(input logic [COUNT_BITS-1:0] value);
        return value == COUNT_BITS'(COUNT_MAX) ? value : value + 1'b1;
    endfunction

    // reset asserted at once, released on the clock
    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N)
            reset_sync <= '0;
        else
            reset_sync <= {reset_sync[0], 1'b1};
    end

    // wake and mode inputs are asynchronous to the bench clock
    always_ff @(posedge CLK or negedge reset_n) begin
        if (!reset_n) begin
            wake_sync <= '0;
            cal_sync <= '0;
            scan_sync <= '0;
            ch_in_sync[0] <= '0;
            ch_in_sync[1] <= '0;
        end else begin
            wake_sync <= {wake_sync[0], WAKE};
            cal_sync <= {cal_sync[0], CAL};
            scan_sync <= {scan_sync[0], scan_in};
            ch_in_sync[0] <= ch_in;
            ch_in_sync[1] <= ch_in_sync[0];
        end
    end

    always_ff @(posedge CLK or negedge reset_n) begin
        if (!reset_n) begin
            state <= SLEEP;
            channel <= '0;
            scanning <= 1'b0;
            calibrating <= 1'b0;
            en_q <= 1'b0;
            enp_q <= '0;
            reset_q <= 1'b0;
            ready_q <= 1'b0;
            cal_ok_q <= '0;
            since_wake <= '0;
            settle <= '0;
            settle_next <= '0;
            step <= '0;
        end else begin
            since_wake <= counted(since_wake);
            settle <= counted(settle);
            settle_next <= next_awake ? counted(settle_next) : '0;
            step <= counted(step);

            // once started, the reset runs to its end whatever WAKE does
            if (!wake_now && state != SLEEP && state != RESET) begin
                state <= SLEEP;
                en_q <= 1'b0;
                enp_q <= '0;
                ready_q <= 1'b0;
            end else begin
                case (state)
                    SLEEP: begin
                        since_wake <= '0;
                        settle <= '0;
                        settle_next <= '0;
                        step <= '0;
                        if (wake_now) begin
                            en_q <= 1'b1;
                            calibrating <= cal_sync[1];
                            scanning <= scan_sync[1];
                            channel <= scan_sync[1] ? '0 : ch_in_sync[1];
                            enp_q <= scan_sync[1] ? CHANNELS'(3) : CHANNELS'(1) << ch_in_sync[1];
                            state <= state_t'(cal_sync[1] ? LEAD : SETTLE);

                            // one channel voids its calibration at the wake, eight at each reset
                            if (CHANNELS == 1 && cal_sync[1])
                                cal_ok_q <= '0;
                        end
                    end

                    // the pair settles before its gates are reset
                    LEAD: begin
                        if (settle >= COUNT_BITS'(N_LEAD - 1)) begin
                            state <= RESET;
                            settle <= '0;
                            reset_q <= 1'b1;
                            cal_ok_q <= cal_ok_q & ~this_pair;
                        end
                    end

                    RESET: begin
                        if (!wake_now)
                            enp_q <= enp_q & this_pair;
                        if (settle >= COUNT_BITS'(N_RST - 1)) begin
                            reset_q <= 1'b0;
                            settle <= '0;
                            if (wake_now) begin
                                state <= SETTLE;
                            end else begin
                                state <= SLEEP;
                                en_q <= 1'b0;
                                enp_q <= '0;
                            end
                        end
                    end

                    SETTLE: begin
                        if (settle >= COUNT_BITS'(N_SETTLE - 1) && wake_settled && mux_settled) begin
                            state <= state_t'(scanning ? READ : AWAKE);
                            settle <= '0;
                            ready_q <= 1'b1;
                            if (calibrating)
                                cal_ok_q <= cal_ok_q | this_pair;
                        end
                    end

                    // READY falls a cycle before SEL moves, so VOUT stays valid after it
                    READ: begin
                        if (settle >= COUNT_BITS'(N_READ - 1)) begin
                            state <= NEXT;
                            ready_q <= 1'b0;
                        end
                    end

                    // next step: the read pair sleeps, the one after the next wakes
                    NEXT: begin
                        if (channel == SEL_BITS'(CHANNELS - 1)) begin
                            state <= DONE;
                            en_q <= 1'b0;
                            enp_q <= '0;
                        end else begin
                            state <= state_t'(calibrating ? LEAD : SETTLE);
                            channel <= channel + 1'b1;
                            enp_q <= next_pair | pair_after;
                            settle <= next_awake ? counted(settle_next) : '0;
                            settle_next <= '0;
                            step <= '0;
                        end
                    end

                    AWAKE, DONE: ;

                    default: begin
                        state <= SLEEP;
                        en_q <= 1'b0;
                        enp_q <= '0;
                        reset_q <= 1'b0;
                        ready_q <= 1'b0;
                    end
                endcase
            end
        end
    end

    wire [CHANNELS-1:0] resets = {CHANNELS{reset_q}} & this_pair & enp_q;

    assign EN = en_q;
    assign READY = ready_q;
`ifdef PHR_SEQ_SCAN
    assign ENP = enp_q;
    assign RST = resets;
    assign SEL = channel;
    assign CH = channel;
    assign CAL_OK = cal_ok_q;
`else
    assign FG_RST = resets[0];
    assign CAL_OK = cal_ok_q[0];
`endif

endmodule
