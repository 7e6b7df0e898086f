module det_cal #(
    parameter int LATENCY = 4,
    parameter int TONE_VOTES = 1,
    parameter int LOW_VOTES = 32,
    parameter int POWER_FLOOR = 16,
    // change of the target ratio per trim code of peak offset, in 1/512. the ratio read on a fixed CTLE
    // output rises by about 0.066 per trim code on the link model at typical, so a peak lying above the
    // chosen code lowers the target.
    parameter int SLOPE = -67
) (
    input  logic       clk,
    input  logic       reset,
    input  logic       start,
    input  logic       wake,
    input  logic [7:0] settle,
    input  logic [5:0] ratio,
    input  logic [3:0] band,
    input  logic signed [7:0] tilt_corner,
    input  logic signed [7:0] tilt_loss,
    input  logic       det_hi,
    output logic [3:0] det_trim,
    output logic       det_tone,
    output logic       det_lf,
    output logic [7:0] thr_hi,
    output logic [7:0] thr_lo,
    output logic [7:0] tone_peak,
    output logic [7:0] low_power,
    output logic [7:0] nyquist_power,
    output logic signed [4:0] peak_offset,
    output logic       done,
    output logic       fail_cal,
    output logic       fail_signal
);

    typedef enum logic [3:0] {
        IDLE, TONE_SETTLE, TONE_READ, FINE, PEAK, TIE, INTERPOLATE, LOW_SETTLE, LOW_READ, NYQUIST_SETTLE,
        NYQUIST_READ, THRESHOLD, FINISHED
    } state_t;

    state_t      state;
    logic        clock;
    logic [7:0]  count;
    logic [5:0]  votes;
    logic [2:0]  bit_index;
    logic [7:0]  level;
    logic [7:0]  tone [16];
    logic [3:0]  best_first;
    logic [3:0]  best_last;
    logic [4:0]  best_sum;
    logic [7:0]  best_level;
    logic [7:0]  trial;
    logic [3:0]  coarse_peak;
    logic        fine;
    logic        fine_last;
    logic        reading_tone;
    logic        last_word;
    logic        decision;
    logic        above;
    logic        equal;
    logic [7:0]  measured;

    // TARGET and TILT as they stood when the calibration started
    logic [5:0]  ratio_held;
    logic [3:0]  band_held;
    logic signed [7:0] corner_held;
    logic signed [7:0] loss_held;

    // parabola through the peak and its neighbours, offset in 1/16 code
    logic [3:0]  centre;
    logic [7:0]  reading_below;
    logic [7:0]  reading_peak;
    logic [7:0]  reading_above;
    logic [7:0]  reading_beyond;
    logic [9:0]  curvature;
    logic        offset_negative;
    logic [13:0] remainder;
    logic [10:0] divisor;
    logic [14:0] difference;
    logic [3:0]  quotient;

    // thresholds (P * r' + N * t) * (1 +- d), r' in 1/512 after both corrections, t in 1/512, d in 1/64
    logic signed [8:0]  position;
    logic signed [11:0] correction;
    logic signed [11:0] slope_term;
    logic [8:0]  position_bits;
    logic signed [15:0] corner_product;
    logic signed [15:0] corner_step;
    logic signed [15:0] corrected;
    logic [11:0] ratio_fine;
    logic [20:0] product;
    logic signed [15:0] loss_product;
    logic signed [21:0] total;
    logic [6:0]  factor;
    logic [26:0] scaled;

    assign best_sum = {1'b0, best_first} + {1'b0, best_last};
    assign coarse_peak = {best_sum[4:2], 1'b0};
    assign reading_tone = (state == TONE_READ);
    assign last_word = reading_tone ? count == 8'(LATENCY + TONE_VOTES - 1) : count == 8'(LATENCY + LOW_VOTES - 1);
    assign trial = level | (8'h80 >> bit_index);
    assign measured = decision ? trial : level;

    // a bit is kept when more than half of the samples, the present one included, see det_hi. the comparisons
    // with the best reading are made for both outcomes ahead of the decision.
    always_comb begin
        if (reading_tone)
            decision = det_hi ? votes >= 6'(TONE_VOTES / 2) : votes >= 6'(TONE_VOTES / 2 + 1);
        else
            decision = det_hi ? votes >= 6'(LOW_VOTES / 2) : votes >= 6'(LOW_VOTES / 2 + 1);
        above = decision ? trial > best_level : level > best_level;
        equal = decision ? trial == best_level : level == best_level;
    end

    assign difference = {1'b0, remainder} - {4'd0, divisor};

    // tone peak from trim code 8 in 1/16 code
    assign position = 9'($signed({~det_trim[3], det_trim[2:0], 4'd0})) + 9'(peak_offset);
    assign correction = 12'((SLOPE * 32'(peak_offset) + 8) >>> 4);
    assign position_bits = position << count[3:0];
    assign corner_step = position_bits[8] ? 16'(corner_held) : 16'sd0;
    assign corrected = $signed({6'd0, ratio_held, 4'd0}) + corner_product;
    assign total = $signed({1'b0, product}) + 22'(loss_product);
    assign factor = count[3] ? 7'd64 - 7'(band_held) : 7'd64 + 7'(band_held);

    // word clock stopped while idle without start, where only det_tone can change
    clock_gate gate (
        .clock(clk),
        .enable(start || state != IDLE || wake != det_tone),
        .gated(clock)
    );

    always_ff @(posedge clock or posedge reset) begin
        if (reset) begin
            state <= IDLE;
            count <= '0;
            votes <= '0;
            bit_index <= '0;
            level <= '0;
            for (int i = 0; i < 16; i++)
                tone[i] <= '0;
            best_first <= '0;
            best_last <= '0;
            best_level <= '0;
            fine <= 1'b0;
            fine_last <= 1'b0;
            centre <= '0;
            curvature <= '0;
            offset_negative <= 1'b0;
            remainder <= '0;
            divisor <= '0;
            quotient <= '0;
            reading_below <= '0;
            reading_peak <= '0;
            reading_above <= '0;
            reading_beyond <= '0;
            slope_term <= '0;
            corner_product <= '0;
            ratio_fine <= '0;
            product <= '0;
            loss_product <= '0;
            scaled <= '0;
            ratio_held <= '0;
            band_held <= '0;
            corner_held <= '0;
            loss_held <= '0;
            det_trim <= 4'd8;
            det_tone <= 1'b0;
            det_lf <= 1'b0;
            thr_hi <= 8'd128;
            thr_lo <= 8'd128;
            tone_peak <= '0;
            low_power <= '0;
            nyquist_power <= '0;
            peak_offset <= '0;
            done <= 1'b0;
            fail_cal <= 1'b0;
            fail_signal <= 1'b0;
        end else if (!start) begin
            // the tone is selected through the wake ahead of training, so the band node's common-mode step
            // as the tone pair's tail switches on has decayed long before the first tone reading
            state <= IDLE;
            det_tone <= wake;
        end else begin
            slope_term <= correction;

            case (state)
                // the target is taken once here, which keeps the configuration registers' late gated clock and
                // their hold buffers off the threshold arithmetic's paths
                IDLE: begin
                    state <= TONE_SETTLE;
                    count <= '0;
                    ratio_held <= ratio;
                    band_held <= band;
                    corner_held <= tilt_corner;
                    loss_held <= tilt_loss;
                    det_trim <= '0;
                    det_tone <= 1'b1;
                    det_lf <= 1'b0;
                    for (int i = 0; i < 16; i++)
                        tone[i] <= '0;
                    best_first <= '0;
                    best_last <= '0;
                    best_level <= '0;
                    fine <= 1'b0;
                    fine_last <= 1'b0;
                    peak_offset <= '0;
                    product <= '0;
                    loss_product <= '0;
                    done <= 1'b0;
                    fail_cal <= 1'b0;
                    fail_signal <= 1'b0;
                end

                TONE_SETTLE, LOW_SETTLE, NYQUIST_SETTLE: begin
                    thr_hi <= 8'h80;
                    thr_lo <= 8'h80;
                    level <= '0;
                    bit_index <= '0;
                    votes <= '0;
                    if (count + 8'd1 >= settle) begin
                        count <= '0;
                        case (state)
                            TONE_SETTLE: state <= TONE_READ;
                            LOW_SETTLE: state <= LOW_READ;
                            default: state <= NYQUIST_READ;
                        endcase
                    end else begin
                        count <= count + 8'd1;
                    end
                end

                // successive approximation on thr_hi, thr_lo held so that one dac alone kicks the references. a
                // decision taken at a wck edge reaches det_hi two edges later, and the threshold line settles within
                // a code of a 64-code trial in two words, so the first LATENCY words of each decision are dropped.
                TONE_READ, LOW_READ, NYQUIST_READ: begin
                    if (count >= 8'(LATENCY) && det_hi)
                        votes <= votes + 6'd1;

                    // r' in the first 12 words of the first low-band decision, which ends on word 36: the
                    // corner product by shift and add from the sign bit of the position, its rounding, the
                    // slope term and then 16 r
                    if (state == LOW_READ && bit_index == 3'd0) begin
                        if (count == 8'd0)
                            corner_product <= -corner_step;
                        else if (count <= 8'd8)
                            corner_product <= {corner_product[14:0], 1'b0} + corner_step;
                        else if (count == 8'd9)
                            corner_product <= (corner_product + 16'sd8) >>> 4;
                        else if (count == 8'd10)
                            corner_product <= corner_product + 16'(slope_term);
                        else if (count == 8'd11)
                            ratio_fine <= corrected < 0 ? 12'd0 : corrected[11:0];
                    end

                    if (last_word) begin
                        count <= '0;
                        votes <= '0;
                        level <= measured;
                        // P * r' and N * t, most significant bit first
                        if (state == LOW_READ)
                            product <= {product[19:0], 1'b0} + (decision ? 21'(ratio_fine) : 21'd0);
                        if (state == NYQUIST_READ)
                            loss_product <= {loss_product[14:0], 1'b0}
                                            + (decision ? {{8{loss_held[7]}}, loss_held} : 16'd0);
                        if (bit_index == 3'd7) begin
                            if (reading_tone) begin
                                tone[det_trim] <= measured;
                                if (above) begin
                                    best_level <= measured;
                                    best_first <= det_trim;
                                    best_last <= det_trim;
                                end else if (equal) begin
                                    if (det_trim < best_first)
                                        best_first <= det_trim;
                                    if (det_trim > best_last)
                                        best_last <= det_trim;
                                end

                                // the even codes, then the odd codes beside the coarse peak, lower one first
                                if (fine && fine_last) begin
                                    state <= PEAK;
                                    det_tone <= 1'b0;
                                end else if (!fine && det_trim == 4'd14) begin
                                    state <= FINE;
                                end else begin
                                    state <= TONE_SETTLE;
                                    fine_last <= fine;
                                    det_trim <= det_trim + 4'd2;
                                end
                            end else if (state == LOW_READ) begin
                                low_power <= measured;
                                det_lf <= 1'b0;
                                state <= NYQUIST_SETTLE;
                            end else begin
                                nyquist_power <= measured;
                                state <= THRESHOLD;
                            end
                        end else begin
                            bit_index <= bit_index + 3'd1;
                            thr_hi <= measured | (8'h40 >> bit_index);
                        end
                    end else begin
                        count <= count + 8'd1;
                        thr_hi <= trial;
                    end
                end

                // odd neighbours of the even code at or below the centre of the coarse peak. code 0 has only one.
                FINE: begin
                    fine <= 1'b1;
                    fine_last <= coarse_peak == 4'd0;
                    det_trim <= coarse_peak == 4'd0 ? 4'd1 : coarse_peak - 4'd1;
                    state <= TONE_SETTLE;
                end

                // centre of the codes that share the largest reading, a peak reaching an end code fails
                PEAK: begin
                    centre <= best_sum[4:1];
                    reading_below <= tone[best_sum[4:1] - 4'd1];
                    reading_peak <= tone[best_sum[4:1]];
                    reading_above <= tone[best_sum[4:1] + 4'd1];
                    reading_beyond <= tone[best_sum[4:1] + 4'd2];
                    det_trim <= best_sum[4:1];
                    tone_peak <= best_level;
                    count <= '0;
                    if (best_first == 4'd0 || best_last == 4'd15) begin
                        fail_cal <= 1'b1;
                        done <= 1'b1;
                        state <= FINISHED;
                    end else begin
                        state <= TIE;
                        quotient <= '0;
                    end
                end

                // two adjacent codes that share the largest reading hold the peak between them. the trim takes
                // the one beside the larger outer neighbour, the side that the peak leans to.
                TIE: begin
                    if (best_last - best_first == 4'd1 && reading_beyond > reading_below) begin
                        centre <= centre + 4'd1;
                        det_trim <= det_trim + 4'd1;
                        reading_below <= reading_peak;
                        reading_peak <= reading_above;
                        reading_above <= reading_beyond;
                    end
                    state <= INTERPOLATE;
                end

                // rounded 16 * (upper - lower) / (2 * (2 * peak - lower - upper)), by repeated subtraction
                INTERPOLATE: begin
                    if (count == 8'd0) begin
                        count <= 8'd1;
                        curvature <= 10'({reading_peak, 1'b0}) - 10'(reading_below) - 10'(reading_above);
                        offset_negative <= reading_above < reading_below;
                        remainder <= reading_above < reading_below
                            ? 14'({reading_below - reading_above, 5'd0})
                            : 14'({reading_above - reading_below, 5'd0});
                    end else if (count == 8'd1) begin
                        count <= 8'd2;
                        divisor <= {curvature[8:0], 2'd0};
                        remainder <= remainder + 14'({curvature, 1'b0});
                    end else if (divisor != '0 && !difference[14] && quotient != 4'd8) begin
                        remainder <= difference[13:0];
                        quotient <= quotient + 4'd1;
                    end else begin
                        peak_offset <= offset_negative ? -$signed({1'b0, quotient}) : $signed({1'b0, quotient});
                        count <= '0;
                        det_lf <= 1'b1;
                        state <= LOW_SETTLE;
                    end
                end

                // the sum held at zero, then its products with 64 + d and 64 - d, seven words each, most
                // significant bit first. each product starts from 128, which the seven doublings turn into the
                // rounding term 2^14.
                THRESHOLD: begin
                    count <= count + 8'd1;
                    if (count == 8'd0) begin
                        product <= total < 0 ? 21'd0 : total[20:0];
                        scaled <= 27'd128;
                    end else if (count[2:0] != 3'd0) begin
                        scaled <= {scaled[25:0], 1'b0} + (factor[3'd7 - count[2:0]] ? 27'(product) : 27'd0);
                    end else if (count == 8'd8) begin
                        thr_hi <= scaled[26:15] > 12'd255 ? 8'd255 : scaled[22:15];
                        scaled <= 27'd128;
                    end else begin
                        thr_lo <= scaled[26:15] > 12'd255 ? 8'd255 : scaled[22:15];
                        done <= 1'b1;
                        state <= FINISHED;
                        if (low_power < 8'(POWER_FLOOR)) begin
                            fail_cal <= 1'b1;
                            fail_signal <= 1'b1;
                        end
                    end
                end

                FINISHED: state <= FINISHED;
                default: state <= IDLE;
            endcase
        end
    end

endmodule
