module tap_loop #(
    parameter int WORDS = 1200,
    parameter int FAST_WORDS = 400,
    parameter int FAST_LIMIT = 16,
    parameter int SLOW_LIMIT = 64,
    parameter logic [4:0] START_TAP = 5'd0,
    parameter logic [5:0] START_LEVEL = 6'd16
) (
    input  logic       clk,
    input  logic       reset,
    input  logic       start,
    input  logic       track,
    input  logic [7:0] d_e,
    input  logic [7:0] d_o,
    input  logic [7:0] e_e,
    input  logic [7:0] e_o,
    output logic [4:0] tap_code,
    output logic [5:0] dlev_code,
    output logic       done
);

    typedef enum logic [1:0] {IDLE, ADAPT, FINISHED} state_t;

    state_t             state;
    logic               clock;
    logic [10:0]        words;
    logic               last_bit;
    logic [15:0]        data;
    logic [15:0]        error;
    logic [15:0]        previous;
    logic signed [5:0]  tap_sum;
    logic signed [5:0]  level_sum;
    logic signed [8:0]  tap_total;
    logic signed [8:0]  level_total;
    logic signed [8:0]  tap_acc;
    logic signed [8:0]  level_acc;
    logic signed [8:0]  limit;

    // interleave the half-rate paths, earliest bit first. the samples are held at zero without start, when no
    // vote is used, so the vote adders stay still in the data state.
    always_comb begin
        for (int i = 0; i < 8; i++) begin
            data[2 * i] = d_e[i] && start;
            data[2 * i + 1] = d_o[i] && start;
            error[2 * i] = e_e[i] && start;
            error[2 * i + 1] = e_o[i] && start;
        end
        previous = {data[14:0], last_bit};
    end

    // sign-sign votes on samples whose decision is a one
    always_comb begin
        tap_sum = '0;
        level_sum = '0;
        for (int i = 0; i < 16; i++) begin
            if (data[i]) begin
                level_sum = error[i] ? level_sum + 6'sd1 : level_sum - 6'sd1;
                tap_sum = (error[i] == previous[i]) ? tap_sum + 6'sd1 : tap_sum - 6'sd1;
            end
        end
    end

    assign limit = (words < 11'(FAST_WORDS) && state == ADAPT) ? 9'(FAST_LIMIT) : 9'(SLOW_LIMIT);
    assign tap_total = tap_acc + 9'(tap_sum);
    assign level_total = level_acc + 9'(level_sum);

    // word clock stopped while idle without start. last_bit stays on the free clock because it follows the
    // data in every word.
    clock_gate gate (
        .clock(clk),
        .enable(start || state != IDLE),
        .gated(clock)
    );

    always_ff @(posedge clk or posedge reset) begin
        if (reset)
            last_bit <= 1'b0;
        else
            last_bit <= d_o[7];
    end

    always_ff @(posedge clock or posedge reset) begin
        if (reset) begin
            state <= IDLE;
            words <= '0;
            tap_acc <= '0;
            level_acc <= '0;
            tap_code <= START_TAP;
            dlev_code <= START_LEVEL;
            done <= 1'b0;
        end else if (!start) begin
            state <= IDLE;
        end else begin
            case (state)
                // tracking goes on from the codes in use at the slow limit
                IDLE: begin
                    if (track)
                        state <= FINISHED;
                    else
                        state <= ADAPT;
                    words <= '0;
                    tap_acc <= '0;
                    level_acc <= '0;
                    if (!track) begin
                        tap_code <= START_TAP;
                        dlev_code <= START_LEVEL;
                        done <= 1'b0;
                    end
                end

                ADAPT, FINISHED: begin
                    if (state == ADAPT)
                        words <= words + 11'd1;

                    if (state == ADAPT || track) begin
                        if (tap_total >= limit) begin
                            tap_acc <= '0;
                            if (tap_code != 5'd31)
                                tap_code <= tap_code + 5'd1;
                        end else if (tap_total <= -limit) begin
                            tap_acc <= '0;
                            if (tap_code != 5'd0)
                                tap_code <= tap_code - 5'd1;
                        end else begin
                            tap_acc <= tap_total;
                        end

                        if (level_total >= limit) begin
                            level_acc <= '0;
                            if (dlev_code != 6'd63)
                                dlev_code <= dlev_code + 6'd1;
                        end else if (level_total <= -limit) begin
                            level_acc <= '0;
                            if (dlev_code != 6'd0)
                                dlev_code <= dlev_code - 6'd1;
                        end else begin
                            level_acc <= level_total;
                        end
                    end

                    if (state == ADAPT && words == 11'(WORDS - 1)) begin
                        done <= 1'b1;
                        state <= FINISHED;
                    end
                end
                default: state <= IDLE;
            endcase
        end
    end

endmodule
