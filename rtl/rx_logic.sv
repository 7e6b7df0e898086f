module rx_logic #(
    parameter int DETECTOR_WAKE_WORDS = 128,

    // reset values of TARGET and TILT in each tap mode
    parameter logic [5:0] ONE_TAP_RATIO = 6'd20,
    parameter logic [3:0] ONE_TAP_BAND = 4'd12,
    parameter logic signed [7:0] ONE_TAP_CORNER = 8'sd14,
    parameter logic signed [7:0] ONE_TAP_LOSS = 8'sd12,
    parameter logic [5:0] TWO_TAP_RATIO = 6'd18,
    parameter logic [3:0] TWO_TAP_BAND = 4'd12,
    parameter logic signed [7:0] TWO_TAP_CORNER = 8'sd2,
    parameter logic signed [7:0] TWO_TAP_LOSS = -8'sd12
) (
    input  logic        ck_dig,
    input  logic        reset,

    // slicers and detector
    input  logic        d_e,
    input  logic        d_o,
    input  logic        e_e,
    input  logic        e_o,
    input  logic        det_hi,
    input  logic        det_lo,

    // register bus on wck
    input  logic [3:0]  address,
    input  logic [15:0] write_data,
    input  logic        write,
    output logic [15:0] read_data,

    // analog controls
    output logic [3:0]  ctle_code,
    output logic [14:0] ctle_therm,
    output logic [4:0]  tap_code,
    output logic [4:0]  tap2_code,
    output logic        tap2_sign,
    output logic [5:0]  dlev_code,
    output logic [3:0]  det_trim,
    output logic        det_tone,
    output logic        det_lf,
    output logic [7:0]  thr_hi,
    output logic [7:0]  thr_lo,
    output logic        cm_fast,
    output logic        pd,
    output logic        det_pd,

    // words
    output logic        wck,
    output logic [15:0] word,
    output logic        word_valid
);

    localparam logic [3:0] WAKE = 4'd2;
    localparam logic [3:0] CALIBRATE = 4'd3;
    localparam logic [3:0] CTLE = 4'd4;
    localparam logic [3:0] TAP = 4'd5;
    localparam logic [3:0] DATA = 4'd6;
    localparam logic [3:0] CTLE_START = 4'd7;

    logic [7:0]  data_even;
    logic [7:0]  data_odd;
    logic [7:0]  error_even;
    logic [7:0]  error_odd;
    logic [15:0] data_word;
    logic [1:0]  hi_sync;
    logic [1:0]  lo_sync;

    logic        run;
    logic        train;
    logic        train_request;
    logic        idle;
    logic        ctle_track;
    logic        tap_track;
    logic        hold;
    logic        tap2_off;
    logic [5:0]  ratio;
    logic [3:0]  band;
    logic signed [7:0] tilt_corner;
    logic signed [7:0] tilt_loss;
    logic [7:0]  settle;
    logic [3:0]  timeout_shift;
    logic [3:0]  precharge_shift;
    logic        errors_clear;
    logic [3:0]  ctle_hold;
    logic [4:0]  tap_hold;
    logic [5:0]  tap2_hold;
    logic [5:0]  dlev_hold;
    logic [3:0]  trim_hold;

    logic [3:0]  state;
    logic        trained;
    logic        lock;
    logic [15:0] errors;
    logic        fail_cal;
    logic        fail_signal;
    logic        timeout_cal;
    logic        timeout_ctle;
    logic        timeout_tap;

    logic [3:0]  ctle_loop_code;
    logic [4:0]  tap_loop_code;
    logic [5:0]  tap2_loop_code;
    logic [5:0]  dlev_loop_code;
    logic [3:0]  trim_loop_code;
    logic [7:0]  tone_peak;
    logic [7:0]  low_power;
    logic [7:0]  nyquist_power;
    logic signed [4:0] peak_offset;
    logic        cal_done;
    logic        cal_fail;
    logic        cal_fail_signal;
    logic        ctle_done;
    logic        ctle_timeout;
    logic        tap_done;
    logic        in_data;
    logic [$clog2(DETECTOR_WAKE_WORDS + 1) - 1:0] detector_wake;
    logic        ctle_tracking;
    logic        wake_clock;
    logic        therm_clock;
    logic [14:0] therm_next;

    rx_deser deserialiser (
        .ck_dig(ck_dig),
        .reset(reset),
        .d_e(d_e),
        .d_o(d_o),
        .e_e(e_e),
        .e_o(e_o),
        .wck(wck),
        .data_even(data_even),
        .data_odd(data_odd),
        .error_even(error_even),
        .error_odd(error_odd)
    );

    // interleave the half-rate paths, earliest bit first
    always_comb begin
        for (int i = 0; i < 8; i++) begin
            data_word[2 * i] = data_even[i];
            data_word[2 * i + 1] = data_odd[i];
        end
    end

    // detector comparators through two-flop synchronisers
    always_ff @(posedge wck or posedge reset) begin
        if (reset) begin
            hi_sync <= '0;
            lo_sync <= '0;
        end else begin
            hi_sync <= {hi_sync[0], det_hi};
            lo_sync <= {lo_sync[0], det_lo};
        end
    end

    assign in_data = state == DATA;

    // words since det_pd fell, so that tracking never votes on a detector that is still waking. the count is
    // clocked only while it counts or has to clear.
    clock_gate wake_gate (
        .clock(wck),
        .enable(det_pd ? detector_wake != '0 : detector_wake != DETECTOR_WAKE_WORDS),
        .gated(wake_clock)
    );

    always_ff @(posedge wake_clock or posedge reset) begin
        if (reset) begin
            detector_wake <= '0;
        end else if (det_pd) begin
            detector_wake <= '0;
        end else if (detector_wake != DETECTOR_WAKE_WORDS) begin
            detector_wake <= detector_wake + 1'b1;
        end
    end

    assign ctle_tracking = in_data && ctle_track && detector_wake == DETECTOR_WAKE_WORDS;

    rx_regs #(
        .ONE_TAP_RATIO(ONE_TAP_RATIO),
        .ONE_TAP_BAND(ONE_TAP_BAND),
        .ONE_TAP_CORNER(ONE_TAP_CORNER),
        .ONE_TAP_LOSS(ONE_TAP_LOSS),
        .TWO_TAP_RATIO(TWO_TAP_RATIO),
        .TWO_TAP_BAND(TWO_TAP_BAND),
        .TWO_TAP_CORNER(TWO_TAP_CORNER),
        .TWO_TAP_LOSS(TWO_TAP_LOSS)
    ) registers (
        .clk(wck),
        .reset(reset),
        .address(address),
        .write_data(write_data),
        .write(write),
        .read_data(read_data),
        .run(run),
        .train(train),
        .train_request(train_request),
        .idle(idle),
        .ctle_track(ctle_track),
        .tap_track(tap_track),
        .hold(hold),
        .tap2_off(tap2_off),
        .ratio(ratio),
        .band(band),
        .tilt_corner(tilt_corner),
        .tilt_loss(tilt_loss),
        .settle(settle),
        .timeout_shift(timeout_shift),
        .precharge_shift(precharge_shift),
        .errors_clear(errors_clear),
        .ctle_code(ctle_loop_code),
        .tap_code(tap_loop_code),
        .tap2_code(tap2_loop_code),
        .dlev_code(dlev_loop_code),
        .trim_code(trim_loop_code),
        .ctle_hold(ctle_hold),
        .tap_hold(tap_hold),
        .tap2_hold(tap2_hold),
        .dlev_hold(dlev_hold),
        .trim_hold(trim_hold),
        .state(state),
        .det_pd(det_pd),
        .trained(trained),
        .lock(lock),
        .fail_cal(fail_cal),
        .fail_signal(fail_signal),
        .timeout_cal(timeout_cal),
        .timeout_ctle(timeout_ctle),
        .timeout_tap(timeout_tap),
        .errors(errors)
    );

    rx_seq sequencer (
        .clk(wck),
        .reset(reset),
        .run(run),
        .train(train),
        .train_request(train_request),
        .idle(idle),
        .ctle_track(ctle_track),
        .precharge_shift(precharge_shift),
        .timeout_shift(timeout_shift),
        .cal_done(cal_done),
        .cal_fail(cal_fail),
        .cal_fail_signal(cal_fail_signal),
        .ctle_done(ctle_done),
        .ctle_timeout(ctle_timeout),
        .tap_done(tap_done),
        .state(state),
        .pd(pd),
        .det_pd(det_pd),
        .cm_fast(cm_fast),
        .trained(trained),
        .fail_cal(fail_cal),
        .fail_signal(fail_signal),
        .timeout_cal(timeout_cal),
        .timeout_ctle(timeout_ctle),
        .timeout_tap(timeout_tap)
    );

    det_cal calibration (
        .clk(wck),
        .reset(reset),
        .start(state == CALIBRATE),
        .wake(state == WAKE && !det_pd),
        .settle(settle),
        .ratio(ratio),
        .band(band),
        .tilt_corner(tilt_corner),
        .tilt_loss(tilt_loss),
        .det_hi(hi_sync[1]),
        .det_trim(trim_loop_code),
        .det_tone(det_tone),
        .det_lf(det_lf),
        .thr_hi(thr_hi),
        .thr_lo(thr_lo),
        .tone_peak(tone_peak),
        .low_power(low_power),
        .nyquist_power(nyquist_power),
        .peak_offset(peak_offset),
        .done(cal_done),
        .fail_cal(cal_fail),
        .fail_signal(cal_fail_signal)
    );

    ctle_loop #(.START_CODE(CTLE_START)) equaliser (
        .clk(wck),
        .reset(reset),
        .start(state == CTLE || ctle_tracking),
        .track(ctle_tracking),
        .preset(state == CALIBRATE),
        .settle(settle),
        .timeout_shift(timeout_shift),
        .det_hi(hi_sync[1]),
        .det_lo(lo_sync[1]),
        .ctle_code(ctle_loop_code),
        .done(ctle_done),
        .timeout(ctle_timeout)
    );

    tap_loop feedback (
        .clk(wck),
        .reset(reset),
        .start(state == TAP || (in_data && tap_track)),
        .track(in_data && tap_track),
        .tap2_off(tap2_off),
        .d_e(data_even),
        .d_o(data_odd),
        .e_e(error_even),
        .e_o(error_odd),
        .tap_code(tap_loop_code),
        .tap2_code(tap2_loop_code),
        .dlev_code(dlev_loop_code),
        .done(tap_done)
    );

    prbs7_check pattern_check (
        .clk(wck),
        .reset(reset),
        .enable(in_data),
        .clear(errors_clear),
        .word(data_word),
        .lock(lock),
        .errors(errors)
    );

    // hold mode drives the codes from the registers
    assign ctle_code = hold ? ctle_hold : ctle_loop_code;
    assign tap_code = hold ? tap_hold : tap_loop_code;
    assign {tap2_sign, tap2_code} = tap2_off ? 6'd0 : hold ? tap2_hold : tap2_loop_code;
    assign dlev_code = hold ? dlev_hold : dlev_loop_code;
    assign det_trim = hold ? trim_hold : trim_loop_code;

    function automatic logic [14:0] thermometer(input logic [3:0] code);
        for (int k = 1; k < 16; k++) begin
            thermometer[k - 1] = code >= k;
        end
    endfunction

    // ctle switch lines straight from flops, so a code change never glitches an element. they are clocked only
    // when the code moves.
    assign therm_next = thermometer(ctle_code);

    clock_gate therm_gate (
        .clock(wck),
        .enable(reset || therm_next != ctle_therm),
        .gated(therm_clock)
    );

    always_ff @(posedge therm_clock or posedge reset) begin
        if (reset) begin
            ctle_therm <= thermometer(CTLE_START);
        end else begin
            ctle_therm <= therm_next;
        end
    end

    always_ff @(posedge wck or posedge reset) begin
        if (reset) begin
            word <= '0;
            word_valid <= 1'b0;
        end else begin
            word <= in_data ? data_word : '0;
            word_valid <= in_data;
        end
    end

endmodule
