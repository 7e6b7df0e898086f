module tap_loop #(
    parameter int WORDS = 1200,
    parameter int TWO_TAP_WORDS = 1600,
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
    input  logic       tap2_off,
    input  logic [7:0] d_e,
    input  logic [7:0] d_o,
    input  logic [7:0] e_e,
    input  logic [7:0] e_o,
    output logic [4:0] tap_code,
    output logic [5:0] tap2_code,
    output logic [5:0] dlev_code,
    output logic       done
);

    typedef enum logic [1:0] {IDLE, ADAPT, FINISHED} state_t;

    state_t             state;
    logic               clock;
    logic [10:0]        words;
    logic [1:0]         last_data;
    logic [1:0]         last_error;
    logic               sampling;
    logic [15:0]        data;
    logic [15:0]        error;
    logic [15:0]        previous;
    logic [15:0]        second;
    logic [15:0]        second_error;
    logic [15:0]        high;
    logic [15:0]        low;
    logic [4:0]         ones;
    logic [4:0]         level_agree;
    logic [4:0]         tap_agree;
    logic [4:0]         highs;
    logic [4:0]         lows;
    logic [4:0]         high_above;
    logic [4:0]         low_above;
    logic signed [5:0]  tap_vote;
    logic signed [5:0]  level_vote;
    logic signed [7:0]  tap2_vote;
    logic signed [8:0]  tap_total;
    logic signed [8:0]  level_total;
    logic signed [8:0]  tap2_total;
    logic signed [8:0]  tap_acc;
    logic signed [8:0]  level_acc;
    logic signed [8:0]  tap2_acc;
    logic signed [8:0]  limit;
    logic               tap_up;
    logic               tap_down;
    logic               tap2_up;
    logic               tap2_down;
    logic               level_up;
    logic               level_down;

    // interleave the half-rate paths, earliest bit first. the samples are held at zero from the word after start
    // falls to the word after it rises, when no vote is used, so the vote adders stay still in the data state.
    always_comb begin
        for (int i = 0; i < 8; i++) begin
            data[2 * i] = d_e[i] && sampling;
            data[2 * i + 1] = d_o[i] && sampling;
            error[2 * i] = e_e[i] && sampling;
            error[2 * i + 1] = e_o[i] && sampling;
        end
    end

    assign previous = {data[14:0], last_data[1]};
    assign second = {data[13:0], last_data};
    assign second_error = {error[13:0], last_error};

    // the second tap's members: ones with d(n-2) high and with it low, each with e(n-2) low, so that the error
    // slicer's hysteresis moves both thresholds alike
    assign high = data & second & ~second_error;
    assign low = data & ~second & ~second_error;

    function automatic logic [4:0] count(input logic [15:0] bits);
        count = '0;
        for (int i = 0; i < 16; i++)
            count = count + 5'(bits[i]);
    endfunction

    // sign-sign votes on samples whose decision is a one. a word's samples are counted in one word, its votes
    // (the agreeing samples less the others) are formed in the next and added in the one after, which keeps
    // the counters and the accumulators on separate paths. the second tap votes once for every pair of a
    // high and a low member in the word, (e_high - e_low) each, which sums to lows * high_above - highs *
    // low_above.
    assign limit = (words < 11'(FAST_WORDS) && state == ADAPT) ? 9'(FAST_LIMIT) : 9'(SLOW_LIMIT);
    assign tap_total = tap_acc + 9'(tap_vote);
    assign level_total = level_acc + 9'(level_vote);
    assign tap2_total = tap2_acc + 9'(tap2_vote);

    // word clock stopped while idle without start. the last bits of a word are taken on the edge that starts
    // the loop as well, so the first sampled word has them.
    clock_gate gate (
        .clock(clk),
        .enable(start || state != IDLE),
        .gated(clock)
    );

    always_ff @(posedge clock or posedge reset) begin
        if (reset) begin
            state <= IDLE;
            words <= '0;
            last_data <= '0;
            last_error <= '0;
            tap_acc <= '0;
            level_acc <= '0;
            tap2_acc <= '0;
            ones <= '0;
            level_agree <= '0;
            tap_agree <= '0;
            highs <= '0;
            lows <= '0;
            high_above <= '0;
            low_above <= '0;
            tap_vote <= '0;
            level_vote <= '0;
            tap2_vote <= '0;
            sampling <= 1'b0;
            {tap_up, tap_down, tap2_up, tap2_down, level_up, level_down} <= '0;
            tap_code <= START_TAP;
            tap2_code <= '0;
            dlev_code <= START_LEVEL;
            done <= 1'b0;
        end else begin
            last_data <= {d_o[7], d_e[7]};
            last_error <= {e_o[7], e_e[7]};

            // a step is decided on the accumulated votes and moves its code one word later
            {tap_up, tap_down, tap2_up, tap2_down, level_up, level_down} <= '0;
            if (tap_up && tap_code != 5'd31)
                tap_code <= tap_code + 5'd1;
            if (tap_down && tap_code != 5'd0)
                tap_code <= tap_code - 5'd1;

            // the second tap in sign and magnitude, through zero one step at a time
            if (tap2_off)
                tap2_code <= '0;
            else if (tap2_up)
                tap2_code <= tap2_code[5] ? (tap2_code[4:0] == 5'd1 ? 6'd0 : tap2_code - 6'd1)
                                          : (tap2_code[4:0] == 5'd31 ? tap2_code : tap2_code + 6'd1);
            else if (tap2_down)
                tap2_code <= !tap2_code[5] ? (tap2_code[4:0] == 5'd0 ? 6'b100001 : tap2_code - 6'd1)
                                           : (tap2_code[4:0] == 5'd31 ? tap2_code : tap2_code + 6'd1);

            if (level_up && dlev_code != 6'd63)
                dlev_code <= dlev_code + 6'd1;
            if (level_down && dlev_code != 6'd0)
                dlev_code <= dlev_code - 6'd1;

            if (!start) begin
                state <= IDLE;
                ones <= '0;
                level_agree <= '0;
                tap_agree <= '0;
                highs <= '0;
                lows <= '0;
                high_above <= '0;
                low_above <= '0;
                tap_vote <= '0;
                level_vote <= '0;
                tap2_vote <= '0;
                sampling <= 1'b0;
            end else begin
                sampling <= 1'b1;
                ones <= count(data);
                level_agree <= count(data & error);
                tap_agree <= count(data & ~(error ^ previous));
                highs <= count(high);
                lows <= count(low);
                high_above <= count(high & error);
                low_above <= count(low & error);
                level_vote <= $signed({level_agree, 1'b0}) - $signed({1'b0, ones});
                tap_vote <= $signed({tap_agree, 1'b0}) - $signed({1'b0, ones});
                tap2_vote <= 8'(lows * high_above) - 8'(highs * low_above);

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
                        tap2_acc <= '0;
                        if (!track) begin
                            tap_code <= START_TAP;
                            tap2_code <= '0;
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
                                tap_up <= 1'b1;
                            end else if (tap_total <= -limit) begin
                                tap_acc <= '0;
                                tap_down <= 1'b1;
                            end else begin
                                tap_acc <= tap_total;
                            end

                            if (tap2_total >= limit) begin
                                tap2_acc <= '0;
                                tap2_up <= 1'b1;
                            end else if (tap2_total <= -limit) begin
                                tap2_acc <= '0;
                                tap2_down <= 1'b1;
                            end else begin
                                tap2_acc <= tap2_total;
                            end

                            if (level_total >= limit) begin
                                level_acc <= '0;
                                level_up <= 1'b1;
                            end else if (level_total <= -limit) begin
                                level_acc <= '0;
                                level_down <= 1'b1;
                            end else begin
                                level_acc <= level_total;
                            end
                        end

                        if (state == ADAPT && words == (tap2_off ? 11'(WORDS - 1) : 11'(TWO_TAP_WORDS - 1))) begin
                            done <= 1'b1;
                            state <= FINISHED;
                        end
                    end
                    default: state <= IDLE;
                endcase
            end
        end
    end

endmodule
