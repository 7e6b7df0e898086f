module rx_regs #(
    parameter logic [5:0] ONE_TAP_RATIO,
    parameter logic [3:0] ONE_TAP_BAND,
    parameter logic signed [7:0] ONE_TAP_CORNER,
    parameter logic signed [7:0] ONE_TAP_LOSS,
    parameter logic [5:0] TWO_TAP_RATIO,
    parameter logic [3:0] TWO_TAP_BAND,
    parameter logic signed [7:0] TWO_TAP_CORNER,
    parameter logic signed [7:0] TWO_TAP_LOSS,
    parameter logic [7:0] SETTLE_RESET = 8'd48
) (
    input  logic        clk,
    input  logic        reset,
    input  logic [3:0]  address,
    input  logic [15:0] write_data,
    input  logic        write,
    output logic [15:0] read_data,

    // control
    output logic        run,
    output logic        train,
    output logic        train_request,
    output logic        idle,
    output logic        ctle_track,
    output logic        tap_track,
    output logic        hold,
    output logic        tap2_off,
    output logic [5:0]  ratio,
    output logic [3:0]  band,
    output logic signed [7:0] tilt_corner,
    output logic signed [7:0] tilt_loss,
    output logic [7:0]  settle,
    output logic [3:0]  timeout_shift,
    output logic [3:0]  precharge_shift,
    output logic        errors_clear,

    // codes
    input  logic [3:0]  ctle_code,
    input  logic [4:0]  tap_code,
    input  logic [5:0]  tap2_code,
    input  logic [5:0]  dlev_code,
    input  logic [3:0]  trim_code,
    output logic [3:0]  ctle_hold,
    output logic [4:0]  tap_hold,
    output logic [5:0]  tap2_hold,
    output logic [5:0]  dlev_hold,
    output logic [3:0]  trim_hold,

    // status
    input  logic [3:0]  state,
    input  logic        det_pd,
    input  logic        trained,
    input  logic        lock,
    input  logic        fail_cal,
    input  logic        fail_signal,
    input  logic        timeout_cal,
    input  logic        timeout_ctle,
    input  logic        timeout_tap,
    input  logic [15:0] errors
);

    localparam logic [3:0] CTRL = 4'd0;
    localparam logic [3:0] STATUS = 4'd1;
    localparam logic [3:0] CTLE = 4'd2;
    localparam logic [3:0] TAP = 4'd3;
    localparam logic [3:0] DLEV = 4'd4;
    localparam logic [3:0] TRIM = 4'd5;
    localparam logic [3:0] TARGET = 4'd6;
    localparam logic [3:0] ERRORS = 4'd7;
    localparam logic [3:0] TIMERS = 4'd8;
    localparam logic [3:0] TILT = 4'd9;
    localparam logic [3:0] TAP2 = 4'd10;


    // a target set is {loss, corner, band, ratio}
    localparam logic [25:0] ONE_TAP = {ONE_TAP_LOSS, ONE_TAP_CORNER, ONE_TAP_BAND, ONE_TAP_RATIO};
    localparam logic [25:0] TWO_TAP = {TWO_TAP_LOSS, TWO_TAP_CORNER, TWO_TAP_BAND, TWO_TAP_RATIO};

    logic [15:0] control;
    logic [15:0] status;
    logic [15:0] target;
    logic [15:0] timers;
    logic [15:0] read_next;
    logic [25:0] one_tap;
    logic [25:0] two_tap;
    logic [25:0] selected;
    logic [5:0]  tap2_next;
    logic        config_write;
    logic        code_write;
    logic        code_change;
    logic        config_clock;
    logic        code_clock;

    assign control = {9'd0, tap2_off, hold, tap_track, ctle_track, idle, train, run};
    assign status = {4'd0, det_pd, timeout_tap, timeout_ctle, timeout_cal, fail_signal, fail_cal, lock, trained, state};
    assign target = {4'd0, band, 2'd0, ratio};
    assign timers = {precharge_shift, timeout_shift, settle};

    assign train_request = write && address == CTRL && write_data[1] && !train;
    assign errors_clear = write && address == ERRORS;

    // clock enables, each true only where its registers can change
    assign config_write = write && (address == CTRL || address == TARGET || address == TIMERS || address == TILT);
    assign code_write = write && hold && (address == CTLE || address == TAP || address == DLEV || address == TRIM
                                          || address == TAP2);
    assign code_change = (!hold && {ctle_code, tap_code, dlev_code, trim_code}
                                   != {ctle_hold, tap_hold, dlev_hold, trim_hold})
                         || tap2_next != tap2_hold;

    // the target set of the tap mode in use, each set written only while its mode is selected
    assign selected = tap2_off ? one_tap : two_tap;
    assign {tilt_loss, tilt_corner, band, ratio} = selected;

    // TAP2 is zero in the one-tap mode, and a negative zero is written as zero
    assign tap2_next = tap2_off ? 6'd0
                       : !hold ? tap2_code
                       : write && address == TAP2 ? (write_data[4:0] == 5'd0 ? 6'd0 : write_data[5:0])
                       : tap2_hold;

    clock_gate config_gate (
        .clock(clk),
        .enable(config_write),
        .gated(config_clock)
    );

    clock_gate code_gate (
        .clock(clk),
        .enable(code_write || code_change),
        .gated(code_clock)
    );

    // configuration, clocked only on a write to CTRL, TARGET, TIMERS or TILT
    always_ff @(posedge config_clock or posedge reset) begin
        if (reset) begin
            run <= 1'b1;
            train <= 1'b1;
            idle <= 1'b0;
            ctle_track <= 1'b0;
            tap_track <= 1'b0;
            hold <= 1'b0;
            tap2_off <= 1'b0;
            one_tap <= ONE_TAP;
            two_tap <= TWO_TAP;
            settle <= SETTLE_RESET;
            timeout_shift <= '0;
            precharge_shift <= '0;
        end else begin
            case (address)
                CTRL: {tap2_off, hold, tap_track, ctle_track, idle, train, run} <= write_data[6:0];
                TARGET: begin
                    if (tap2_off)
                        one_tap[9:0] <= {write_data[11:8], write_data[5:0]};
                    else
                        two_tap[9:0] <= {write_data[11:8], write_data[5:0]};
                end
                TIMERS: {precharge_shift, timeout_shift, settle} <= write_data;
                TILT: begin
                    if (tap2_off)
                        one_tap[25:10] <= write_data;
                    else
                        two_tap[25:10] <= write_data;
                end
                default: ;
            endcase
        end
    end

    // the code registers follow the loops until hold is set, and then take writes
    always_ff @(posedge code_clock or posedge reset) begin
        if (reset) begin
            ctle_hold <= '0;
            tap_hold <= '0;
            dlev_hold <= '0;
            trim_hold <= '0;
            tap2_hold <= '0;
        end else if (!hold) begin
            ctle_hold <= ctle_code;
            tap_hold <= tap_code;
            dlev_hold <= dlev_code;
            trim_hold <= trim_code;
            tap2_hold <= tap2_next;
        end else begin
            tap2_hold <= tap2_next;
            case (address)
                CTLE: ctle_hold <= write_data[3:0];
                TAP: tap_hold <= write_data[4:0];
                DLEV: dlev_hold <= write_data[5:0];
                TRIM: trim_hold <= write_data[3:0];
                default: ;
            endcase
        end
    end

    always_comb begin
        case (address)
            CTRL: read_next = control;
            STATUS: read_next = status;
            CTLE: read_next = {12'd0, ctle_hold};
            TAP: read_next = {11'd0, tap_hold};
            DLEV: read_next = {10'd0, dlev_hold};
            TRIM: read_next = {12'd0, trim_hold};
            TARGET: read_next = target;
            ERRORS: read_next = errors;
            TIMERS: read_next = timers;
            TILT: read_next = {tilt_loss, tilt_corner};
            TAP2: read_next = {10'd0, tap2_hold};
            default: read_next = '0;
        endcase
    end

    // read data on the free word clock. a gate enabled by read_next != read_data put the address decode and a
    // 16-bit compare ahead of the gate's latch, the word clock's worst path at the slow corner.
    always_ff @(posedge clk or posedge reset) begin
        if (reset)
            read_data <= '0;
        else
            read_data <= read_next;
    end

endmodule
