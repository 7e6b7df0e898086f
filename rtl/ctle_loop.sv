module ctle_loop #(
    parameter int SETTLE = 48,
    parameter int VOTES = 32,
    parameter int TIMEOUT = 752,
    parameter logic [3:0] START_CODE = 4'd7
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       det_hi,
    input  logic       det_lo,
    output logic [3:0] ctle_code,
    output logic       done,
    output logic       timeout
);

    typedef enum logic [1:0] {IDLE, SETTLE_WAIT, VOTE, FINISHED} state_t;

    state_t     state;
    logic [5:0] count;
    logic [5:0] votes_hi;
    logic [5:0] votes_lo;
    logic [9:0] words;
    logic       closing;
    logic [6:0] total_hi;
    logic [6:0] total_lo;
    logic       above_hi;
    logic       below_lo;
    logic       last_vote;
    logic       step_down;
    logic       step_up;
    logic       finish;

    // majority of the dwell, the current word included; det_lo is high below thr_lo
    assign total_hi = {votes_hi + 6'(det_hi), 1'b0};
    assign total_lo = {votes_lo + 6'(det_lo), 1'b0};
    assign above_hi = total_hi > 7'(VOTES);
    assign below_lo = total_lo > 7'(VOTES);
    assign last_vote = (state == VOTE) && (count == 6'(VOTES - 1));
    assign step_down = above_hi && ctle_code != 4'd0;
    assign step_up = !above_hi && below_lo && ctle_code != 4'd15;
    assign finish = !step_down && !step_up && (above_hi || below_lo || closing);

    always_ff @(posedge clk) begin
        if (!rst_n) begin
            state <= IDLE;
            count <= '0;
            votes_hi <= '0;
            votes_lo <= '0;
            words <= '0;
            closing <= 1'b0;
            ctle_code <= START_CODE;
            done <= 1'b0;
            timeout <= 1'b0;
        end else if (!start) begin
            state <= IDLE;
        end else begin
            if (state == SETTLE_WAIT || state == VOTE)
                words <= words + 10'd1;

            case (state)
                IDLE: begin
                    state <= SETTLE_WAIT;
                    ctle_code <= START_CODE;
                    count <= '0;
                    words <= '0;
                    closing <= 1'b0;
                    done <= 1'b0;
                    timeout <= 1'b0;
                end

                SETTLE_WAIT: begin
                    votes_hi <= '0;
                    votes_lo <= '0;
                    if (count == 6'(SETTLE - 1)) begin
                        count <= '0;
                        state <= VOTE;
                    end else begin
                        count <= count + 6'd1;
                    end
                end

                VOTE: begin
                    if (count == 6'(VOTES - 1)) begin
                        count <= '0;
                        votes_hi <= '0;
                        votes_lo <= '0;

                        // in band twice running ends the loop, the second dwell is the closing check
                        if (step_down) begin
                            ctle_code <= ctle_code - 4'd1;
                            closing <= 1'b0;
                            state <= SETTLE_WAIT;
                        end else if (step_up) begin
                            ctle_code <= ctle_code + 4'd1;
                            closing <= 1'b0;
                            state <= SETTLE_WAIT;
                        end else if (finish) begin
                            done <= 1'b1;
                            state <= FINISHED;
                        end else begin
                            closing <= 1'b1;
                        end
                    end else begin
                        count <= count + 6'd1;
                        votes_hi <= votes_hi + 6'(det_hi);
                        votes_lo <= votes_lo + 6'(det_lo);
                    end
                end

                FINISHED: state <= FINISHED;
                default: state <= IDLE;
            endcase

            // time-out holds the present code
            if ((state == SETTLE_WAIT || state == VOTE) && words == 10'(TIMEOUT - 1) && !(last_vote && finish)) begin
                ctle_code <= ctle_code;
                timeout <= 1'b1;
                done <= 1'b1;
                state <= FINISHED;
            end
        end
    end

endmodule
