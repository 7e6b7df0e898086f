module train_top #(
    parameter int CAL_TIMEOUT = 1664,
    parameter int CTLE_TIMEOUT = 768,
    parameter int TAP_TIMEOUT = 1216
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       train,
    input  logic [5:0] ratio,
    input  logic [3:0] band,
    input  logic [7:0] d_e,
    input  logic [7:0] d_o,
    input  logic [7:0] e_e,
    input  logic [7:0] e_o,
    input  logic       det_hi,
    input  logic       det_lo,
    output logic [3:0] ctle_code,
    output logic [4:0] tap_code,
    output logic [5:0] dlev_code,
    output logic [3:0] det_trim,
    output logic       det_tone,
    output logic       det_lf,
    output logic [7:0] thr_hi,
    output logic [7:0] thr_lo,
    output logic [2:0] step,
    output logic       trained,
    output logic       fail_cal,
    output logic       fail_signal,
    output logic       timeout_cal,
    output logic       timeout_ctle,
    output logic       timeout_tap,
    output logic [7:0] tone_peak,
    output logic [7:0] low_power
);

    localparam logic [2:0] IDLE = 3'd0;
    localparam logic [2:0] CALIBRATE = 3'd1;
    localparam logic [2:0] CTLE = 3'd2;
    localparam logic [2:0] TAP = 3'd3;
    localparam logic [2:0] DATA = 3'd4;
    localparam logic [2:0] FAIL = 3'd5;

    logic [1:0]  hi_sync;
    logic [1:0]  lo_sync;
    logic [7:0]  data_e;
    logic [7:0]  data_o;
    logic [7:0]  error_e;
    logic [7:0]  error_o;
    logic [10:0] words;
    logic        cal_done;
    logic        cal_fail;
    logic        cal_fail_signal;
    logic        ctle_done;
    logic        ctle_timeout;
    logic        tap_done;

    // detector comparators through two-flop synchronisers
    always_ff @(posedge clk) begin
        if (!rst_n) begin
            hi_sync <= '0;
            lo_sync <= '0;
        end else begin
            hi_sync <= {hi_sync[0], det_hi};
            lo_sync <= {lo_sync[0], det_lo};
        end
    end

    // slicer words
    always_ff @(posedge clk) begin
        if (!rst_n) begin
            data_e <= '0;
            data_o <= '0;
            error_e <= '0;
            error_o <= '0;
        end else begin
            data_e <= d_e;
            data_o <= d_o;
            error_e <= e_e;
            error_o <= e_o;
        end
    end

    det_cal calibration (
        .clk(clk),
        .rst_n(rst_n),
        .start(step == CALIBRATE),
        .ratio(ratio),
        .band(band),
        .det_hi(hi_sync[1]),
        .det_trim(det_trim),
        .det_tone(det_tone),
        .det_lf(det_lf),
        .thr_hi(thr_hi),
        .thr_lo(thr_lo),
        .tone_peak(tone_peak),
        .low_power(low_power),
        .done(cal_done),
        .fail_cal(cal_fail),
        .fail_signal(cal_fail_signal)
    );

    ctle_loop equaliser (
        .clk(clk),
        .rst_n(rst_n),
        .start(step == CTLE),
        .det_hi(hi_sync[1]),
        .det_lo(lo_sync[1]),
        .ctle_code(ctle_code),
        .done(ctle_done),
        .timeout(ctle_timeout)
    );

    tap_loop feedback (
        .clk(clk),
        .rst_n(rst_n),
        .start(step == TAP),
        .d_e(data_e),
        .d_o(data_o),
        .e_e(error_e),
        .e_o(error_o),
        .tap_code(tap_code),
        .dlev_code(dlev_code),
        .done(tap_done)
    );

    // step sequence with a word time-out on each step, dropping train aborts
    always_ff @(posedge clk) begin
        if (!rst_n) begin
            step <= IDLE;
            words <= '0;
            trained <= 1'b0;
            fail_cal <= 1'b0;
            fail_signal <= 1'b0;
            timeout_cal <= 1'b0;
            timeout_ctle <= 1'b0;
            timeout_tap <= 1'b0;
        end else if (!train) begin
            step <= IDLE;
            words <= '0;
        end else begin
            words <= words + 11'd1;

            case (step)
                IDLE: begin
                    step <= CALIBRATE;
                    words <= '0;
                    trained <= 1'b0;
                    fail_cal <= 1'b0;
                    fail_signal <= 1'b0;
                    timeout_cal <= 1'b0;
                    timeout_ctle <= 1'b0;
                    timeout_tap <= 1'b0;
                end

                CALIBRATE: begin
                    if (cal_done && words != '0) begin
                        words <= '0;
                        if (cal_fail) begin
                            fail_cal <= 1'b1;
                            fail_signal <= cal_fail_signal;
                            step <= FAIL;
                        end else begin
                            step <= CTLE;
                        end
                    end else if (words == 11'(CAL_TIMEOUT - 1)) begin
                        timeout_cal <= 1'b1;
                        fail_cal <= 1'b1;
                        step <= FAIL;
                    end
                end

                CTLE: begin
                    if ((ctle_done && words != '0) || words == 11'(CTLE_TIMEOUT - 1)) begin
                        words <= '0;
                        timeout_ctle <= ctle_timeout || !ctle_done;
                        step <= TAP;
                    end
                end

                TAP: begin
                    if ((tap_done && words != '0) || words == 11'(TAP_TIMEOUT - 1)) begin
                        words <= '0;
                        timeout_tap <= !tap_done;
                        trained <= 1'b1;
                        step <= DATA;
                    end
                end

                DATA, FAIL: words <= words;

                default: step <= IDLE;
            endcase
        end
    end

endmodule
