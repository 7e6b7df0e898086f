module det_cal #(
    parameter int SETTLE = 48,
    parameter int LATENCY = 2,
    parameter int TONE_VOTES = 2,
    parameter int LOW_VOTES = 32,
    parameter int POWER_FLOOR = 16
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic [5:0] ratio,
    input  logic [3:0] band,
    input  logic       det_hi,
    output logic [3:0] det_trim,
    output logic       det_tone,
    output logic       det_lf,
    output logic [7:0] thr_hi,
    output logic [7:0] thr_lo,
    output logic [7:0] tone_peak,
    output logic [7:0] low_power,
    output logic       done,
    output logic       fail_cal,
    output logic       fail_signal
);

    typedef enum logic [2:0] {IDLE, TONE_SETTLE, TONE_READ, PEAK, LOW_SETTLE, LOW_READ, THRESHOLD, FINISHED} state_t;

    state_t     state;
    logic [5:0] count;
    logic [5:0] votes;
    logic [2:0] bit_index;
    logic [7:0] level;
    logic [3:0] best_first;
    logic [3:0] best_last;
    logic [4:0] best_sum;
    logic [7:0] best_level;
    logic [7:0] trial;
    logic       reading_tone;
    logic [5:0] vote_words;
    logic       last_word;
    logic       decision;
    logic [7:0] measured;

    // product sizes: 8 + 6 + 5 bits
    logic [18:0] product_hi;
    logic [18:0] product_lo;
    logic [9:0]  scaled_hi;
    logic [9:0]  scaled_lo;

    assign best_sum = {1'b0, best_first} + {1'b0, best_last};
    assign reading_tone = (state == TONE_READ);
    assign vote_words = reading_tone ? 6'(TONE_VOTES) : 6'(LOW_VOTES);
    assign last_word = (count == 6'(LATENCY) + vote_words - 6'd1);
    assign trial = level | (8'h80 >> bit_index);
    assign decision = ({votes, 1'b0} + {6'd0, det_hi, 1'b0}) > {1'b0, vote_words};
    assign measured = decision ? trial : level;

    // thresholds P*r*(1 +- d), r in 1/32, d in 1/16
    assign product_hi = low_power * ratio * (5'd16 + {1'b0, band});
    assign product_lo = low_power * ratio * (5'd16 - {1'b0, band});
    assign scaled_hi = 10'((product_hi + 19'd256) >> 9);
    assign scaled_lo = 10'((product_lo + 19'd256) >> 9);

    always_ff @(posedge clk) begin
        if (!rst_n) begin
            state <= IDLE;
            count <= '0;
            votes <= '0;
            bit_index <= '0;
            level <= '0;
            best_first <= '0;
            best_last <= '0;
            best_level <= '0;
            det_trim <= 4'd8;
            det_tone <= 1'b0;
            det_lf <= 1'b0;
            thr_hi <= 8'd128;
            thr_lo <= 8'd128;
            tone_peak <= '0;
            low_power <= '0;
            done <= 1'b0;
            fail_cal <= 1'b0;
            fail_signal <= 1'b0;
        end else if (!start) begin
            state <= IDLE;
        end else begin
            case (state)
                IDLE: begin
                    state <= TONE_SETTLE;
                    count <= '0;
                    det_trim <= '0;
                    det_tone <= 1'b1;
                    det_lf <= 1'b0;
                    best_first <= '0;
                    best_last <= '0;
                    best_level <= '0;
                    done <= 1'b0;
                    fail_cal <= 1'b0;
                    fail_signal <= 1'b0;
                end

                TONE_SETTLE, LOW_SETTLE: begin
                    thr_hi <= 8'h80;
                    thr_lo <= 8'h80;
                    level <= '0;
                    bit_index <= '0;
                    votes <= '0;
                    if (count == 6'(SETTLE - 1)) begin
                        count <= '0;
                        if (state == TONE_SETTLE)
                            state <= TONE_READ;
                        else
                            state <= LOW_READ;
                    end else begin
                        count <= count + 6'd1;
                    end
                end

                // successive approximation on the threshold DAC, the first LATENCY words of each decision
                // are dropped because the comparator still reports the previous trial through the synchroniser
                TONE_READ, LOW_READ: begin
                    if (count >= 6'(LATENCY) && det_hi)
                        votes <= votes + 6'd1;
                    if (last_word) begin
                        count <= '0;
                        votes <= '0;
                        level <= measured;
                        if (bit_index == 3'd7) begin
                            if (reading_tone) begin
                                if (measured > best_level) begin
                                    best_level <= measured;
                                    best_first <= det_trim;
                                    best_last <= det_trim;
                                end else if (measured == best_level) begin
                                    best_last <= det_trim;
                                end
                                if (det_trim == 4'd15) begin
                                    state <= PEAK;
                                    det_tone <= 1'b0;
                                    det_lf <= 1'b1;
                                end else begin
                                    state <= TONE_SETTLE;
                                    det_trim <= det_trim + 4'd1;
                                end
                            end else begin
                                low_power <= measured;
                                state <= THRESHOLD;
                            end
                        end else begin
                            bit_index <= bit_index + 3'd1;
                            thr_hi <= measured | (8'h40 >> bit_index);
                            thr_lo <= measured | (8'h40 >> bit_index);
                        end
                    end else begin
                        count <= count + 6'd1;
                        thr_hi <= trial;
                        thr_lo <= trial;
                    end
                end

                // centre of the codes that share the largest reading, a peak reaching an end code fails
                PEAK: begin
                    det_trim <= best_sum[4:1];
                    tone_peak <= best_level;
                    count <= '0;
                    if (best_first == 4'd0 || best_last == 4'd15) begin
                        det_lf <= 1'b0;
                        fail_cal <= 1'b1;
                        done <= 1'b1;
                        state <= FINISHED;
                    end else begin
                        state <= LOW_SETTLE;
                    end
                end

                THRESHOLD: begin
                    det_lf <= 1'b0;
                    thr_hi <= (scaled_hi > 10'd255) ? 8'd255 : scaled_hi[7:0];
                    thr_lo <= (scaled_lo > 10'd255) ? 8'd255 : scaled_lo[7:0];
                    done <= 1'b1;
                    state <= FINISHED;
                    if (low_power < 8'(POWER_FLOOR)) begin
                        fail_cal <= 1'b1;
                        fail_signal <= 1'b1;
                    end
                end

                FINISHED: state <= FINISHED;
                default: state <= IDLE;
            endcase
        end
    end

endmodule
