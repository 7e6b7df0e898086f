module rx_seq #(
    parameter int PRECHARGE_WORDS = 12800,
    parameter int WAKE_WORDS = 24,
    parameter int TRAIN_WAKE_WORDS = 96,
    parameter int CAL_TIMEOUT = 2304,
    parameter int CTLE_TIMEOUT = 768,
    parameter int TAP_TIMEOUT = 1616
) (
    input  logic       clk,
    input  logic       reset,
    input  logic       run,
    input  logic       train,
    input  logic       train_request,
    input  logic       idle,
    input  logic       ctle_track,
    input  logic [3:0] precharge_shift,
    input  logic [3:0] timeout_shift,
    input  logic       cal_done,
    input  logic       cal_fail,
    input  logic       cal_fail_signal,
    input  logic       ctle_done,
    input  logic       ctle_timeout,
    input  logic       tap_done,
    output logic [3:0] state,
    output logic       pd,
    output logic       det_pd,
    output logic       cm_fast,
    output logic       trained,
    output logic       fail_cal,
    output logic       fail_signal,
    output logic       timeout_cal,
    output logic       timeout_ctle,
    output logic       timeout_tap
);

    localparam logic [3:0] RESET = 4'd0;
    localparam logic [3:0] PRECHARGE = 4'd1;
    localparam logic [3:0] WAKE = 4'd2;
    localparam logic [3:0] CALIBRATE = 4'd3;
    localparam logic [3:0] CTLE = 4'd4;
    localparam logic [3:0] TAP = 4'd5;
    localparam logic [3:0] DATA = 4'd6;
    localparam logic [3:0] IDLE = 4'd7;
    localparam logic [3:0] FAIL = 4'd8;

    logic [13:0] words;
    logic [13:0] count;
    logic        expired;
    logic        settled;
    logic        stopped;
    logic        clock;

    wire training_next = train && !trained;

    // a word count scaled down by TIMERS, as a table of constants rather than a shifter
    function automatic logic [13:0] scaled(input int limit, input logic [3:0] shift);
        scaled = '0;
        for (int k = 0; k < 16; k++)
            if (shift == 4'(k))
                scaled = 14'(limit >> k);
    endfunction

    // words allowed in the present state. every state's comparison is made at once and the state picks one,
    // which keeps the state decode off the comparators. the wake ahead of training is longer, because the
    // detector's squarers and integrator wake from the bias cell with the band selected, which takes up to
    // 1.1 us before calibration's first measurement.
    assign count = words + 14'd1;

    always_comb begin
        case (state)
            PRECHARGE: expired = count >= scaled(PRECHARGE_WORDS, precharge_shift);
            WAKE: expired = training_next ? count >= 14'(TRAIN_WAKE_WORDS) : count >= 14'(WAKE_WORDS);
            CALIBRATE: expired = count >= scaled(CAL_TIMEOUT, timeout_shift);
            CTLE: expired = count >= scaled(CTLE_TIMEOUT, timeout_shift);
            TAP: expired = count >= scaled(TAP_TIMEOUT, timeout_shift);
            default: expired = count >= 14'h3fff;
        endcase
    end

    assign pd = state == RESET || state == PRECHARGE || state == IDLE;
    assign cm_fast = state == PRECHARGE;

    // the detector wakes in the wake ahead of training and sleeps in data unless the ctle code is tracked
    assign det_pd = !(state == CALIBRATE || state == CTLE || state == TAP || (state == WAKE && training_next)
                      || (state == DATA && ctle_track));

    // the word clock stops where no flop can change: in data, idle and fail with the count at zero and no
    // request, and in reset with run clear once everything has cleared
    assign settled = run && words == '0 && ((state == DATA && !train_request && !idle) || (state == IDLE && idle)
                                            || (state == FAIL && !train_request));
    assign stopped = !run && state == RESET && words == '0
                     && !(trained || fail_cal || fail_signal || timeout_cal || timeout_ctle || timeout_tap);

    clock_gate gate (
        .clock(clk),
        .enable(!(settled || stopped)),
        .gated(clock)
    );

    always_ff @(posedge clock or posedge reset) begin
        if (reset) begin
            state <= RESET;
            words <= '0;
            trained <= 1'b0;
            fail_cal <= 1'b0;
            fail_signal <= 1'b0;
            timeout_cal <= 1'b0;
            timeout_ctle <= 1'b0;
            timeout_tap <= 1'b0;
        end else if (!run) begin
            state <= RESET;
            words <= '0;
            trained <= 1'b0;
            fail_cal <= 1'b0;
            fail_signal <= 1'b0;
            timeout_cal <= 1'b0;
            timeout_ctle <= 1'b0;
            timeout_tap <= 1'b0;
        end else begin
            words <= count;

            case (state)
                RESET: begin
                    state <= PRECHARGE;
                    words <= '0;
                end

                PRECHARGE: if (expired) begin
                    state <= WAKE;
                    words <= '0;
                end

                // after idle the stored codes are used again without training
                WAKE: if (expired) begin
                    words <= '0;
                    state <= training_next ? CALIBRATE : DATA;
                end

                CALIBRATE: begin
                    if (cal_done && words != '0) begin
                        words <= '0;
                        if (cal_fail) begin
                            fail_cal <= 1'b1;
                            fail_signal <= cal_fail_signal;
                            state <= FAIL;
                        end else begin
                            state <= CTLE;
                        end
                    end else if (expired) begin
                        timeout_cal <= 1'b1;
                        fail_cal <= 1'b1;
                        state <= FAIL;
                    end
                end

                CTLE: if ((ctle_done && words != '0) || expired) begin
                    words <= '0;
                    timeout_ctle <= ctle_timeout || !ctle_done;
                    state <= TAP;
                end

                TAP: if ((tap_done && words != '0) || expired) begin
                    words <= '0;
                    timeout_tap <= !tap_done;
                    trained <= 1'b1;
                    state <= DATA;
                end

                // an idle request made during training is taken here, once training has ended
                DATA: begin
                    words <= '0;
                    // a new training wakes the detector first, as after the precharge
                    if (train_request) begin
                        trained <= 1'b0;
                        state <= WAKE;
                    end else if (idle) begin
                        state <= IDLE;
                    end
                end

                IDLE: begin
                    words <= '0;
                    if (!idle)
                        state <= WAKE;
                end

                FAIL: begin
                    words <= '0;
                    if (train_request)
                        state <= WAKE;
                end

                default: state <= RESET;
            endcase

            if (train_request && (state == DATA || state == FAIL)) begin
                fail_cal <= 1'b0;
                fail_signal <= 1'b0;
                timeout_cal <= 1'b0;
                timeout_ctle <= 1'b0;
                timeout_tap <= 1'b0;
            end
        end
    end

endmodule
