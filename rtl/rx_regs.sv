module rx_regs #(
    parameter logic [5:0] RATIO_RESET = 6'd51,
    parameter logic [3:0] BAND_RESET = 4'd12,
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

    logic [15:0] control;
    logic [15:0] status;
    logic [15:0] target;
    logic [15:0] timers;

    assign control = {10'd0, hold, tap_track, ctle_track, idle, train, run};
    assign status = {4'd0, det_pd, timeout_tap, timeout_ctle, timeout_cal, fail_signal, fail_cal, lock, trained, state};
    assign target = {4'd0, band, 2'd0, ratio};
    assign timers = {precharge_shift, timeout_shift, settle};

    assign train_request = write && address == CTRL && write_data[1] && !train;
    assign errors_clear = write && address == ERRORS;

    always_ff @(posedge clk or posedge reset) begin
        if (reset) begin
            run <= 1'b1;
            train <= 1'b1;
            idle <= 1'b0;
            ctle_track <= 1'b0;
            tap_track <= 1'b0;
            hold <= 1'b0;
            ratio <= RATIO_RESET;
            band <= BAND_RESET;
            settle <= SETTLE_RESET;
            timeout_shift <= '0;
            precharge_shift <= '0;
            ctle_hold <= '0;
            tap_hold <= '0;
            dlev_hold <= '0;
            trim_hold <= '0;
            read_data <= '0;
        end else begin
            // the code registers follow the loops until hold is set, and then take writes
            if (!hold) begin
                ctle_hold <= ctle_code;
                tap_hold <= tap_code;
                dlev_hold <= dlev_code;
                trim_hold <= trim_code;
            end

            if (write) begin
                case (address)
                    CTRL: {hold, tap_track, ctle_track, idle, train, run} <= write_data[5:0];
                    CTLE: if (hold) ctle_hold <= write_data[3:0];
                    TAP: if (hold) tap_hold <= write_data[4:0];
                    DLEV: if (hold) dlev_hold <= write_data[5:0];
                    TRIM: if (hold) trim_hold <= write_data[3:0];
                    TARGET: begin
                        ratio <= write_data[5:0];
                        band <= write_data[11:8];
                    end
                    TIMERS: {precharge_shift, timeout_shift, settle} <= write_data;
                    default: ;
                endcase
            end

            case (address)
                CTRL: read_data <= control;
                STATUS: read_data <= status;
                CTLE: read_data <= {12'd0, ctle_hold};
                TAP: read_data <= {11'd0, tap_hold};
                DLEV: read_data <= {10'd0, dlev_hold};
                TRIM: read_data <= {12'd0, trim_hold};
                TARGET: read_data <= target;
                ERRORS: read_data <= errors;
                TIMERS: read_data <= timers;
                default: read_data <= '0;
            endcase
        end
    end

endmodule
