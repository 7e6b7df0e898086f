module rx_regs #(
    parameter logic [5:0] RATIO_RESET,
    parameter logic [3:0] BAND_RESET,
    parameter logic signed [7:0] CORNER_RESET,
    parameter logic signed [7:0] LOSS_RESET,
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
    input  logic [5:0]  dlev_code,
    input  logic [3:0]  trim_code,
    output logic [3:0]  ctle_hold,
    output logic [4:0]  tap_hold,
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

    logic [15:0] control;
    logic [15:0] status;
    logic [15:0] target;
    logic [15:0] timers;
    logic [15:0] read_next;
    logic        config_write;
    logic        code_write;
    logic        code_change;
    logic        config_clock;
    logic        code_clock;
    logic        read_clock;

    assign control = {10'd0, hold, tap_track, ctle_track, idle, train, run};
    assign status = {4'd0, det_pd, timeout_tap, timeout_ctle, timeout_cal, fail_signal, fail_cal, lock, trained, state};
    assign target = {4'd0, band, 2'd0, ratio};
    assign timers = {precharge_shift, timeout_shift, settle};

    assign train_request = write && address == CTRL && write_data[1] && !train;
    assign errors_clear = write && address == ERRORS;

    // clock enables, each true only where its registers can change
    assign config_write = write && (address == CTRL || address == TARGET || address == TIMERS || address == TILT);
    assign code_write = write && hold && (address == CTLE || address == TAP || address == DLEV || address == TRIM);
    assign code_change = !hold && {ctle_code, tap_code, dlev_code, trim_code}
                                  != {ctle_hold, tap_hold, dlev_hold, trim_hold};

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

    clock_gate read_gate (
        .clock(clk),
        .enable(read_next != read_data),
        .gated(read_clock)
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
            ratio <= RATIO_RESET;
            band <= BAND_RESET;
            tilt_corner <= CORNER_RESET;
            tilt_loss <= LOSS_RESET;
            settle <= SETTLE_RESET;
            timeout_shift <= '0;
            precharge_shift <= '0;
        end else begin
            case (address)
                CTRL: {hold, tap_track, ctle_track, idle, train, run} <= write_data[5:0];
                TARGET: begin
                    ratio <= write_data[5:0];
                    band <= write_data[11:8];
                end
                TIMERS: {precharge_shift, timeout_shift, settle} <= write_data;
                TILT: {tilt_loss, tilt_corner} <= write_data;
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
        end else if (!hold) begin
            ctle_hold <= ctle_code;
            tap_hold <= tap_code;
            dlev_hold <= dlev_code;
            trim_hold <= trim_code;
        end else begin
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
            default: read_next = '0;
        endcase
    end

    // read data, clocked only when the addressed value differs from it
    always_ff @(posedge read_clock or posedge reset) begin
        if (reset)
            read_data <= '0;
        else
            read_data <= read_next;
    end

endmodule
