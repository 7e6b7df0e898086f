module ctle_loop #(
    parameter int VOTES = 32,
    parameter int TIMEOUT = 752,
    parameter logic [3:0] START_CODE = 4'd7
) (
    input  logic       clk,
    input  logic       reset,
    input  logic       start,
    input  logic       track,
    input  logic       preset,
    input  logic [7:0] settle,
    input  logic [3:0] timeout_shift,
    input  logic       det_hi,
    input  logic       det_lo,
    output logic [3:0] ctle_code,
    output logic       done,
    output logic       timeout
);

    typedef enum logic [1:0] {IDLE, SETTLE_WAIT, VOTE, FINISHED} state_t;
    typedef enum logic [1:0] {NONE, UP, DOWN} step_t;

    state_t      state;
    logic        clock;
    step_t       last_step;
    logic [7:0]  count;
    logic [5:0]  votes_hi;
    logic [5:0]  votes_lo;
    logic [10:0] words;
    logic [10:0] limit;
    logic [6:0]  total_hi;
    logic [6:0]  total_lo;
    logic        above_hi;
    logic        below_lo;

    // majority of the dwell, the current word included; det_lo is high below thr_lo
    assign total_hi = {votes_hi + 6'(det_hi), 1'b0};
    assign total_lo = {votes_lo + 6'(det_lo), 1'b0};
    assign above_hi = total_hi > 7'(VOTES);
    assign below_lo = total_lo > 7'(VOTES);
    assign limit = 11'(TIMEOUT) >> timeout_shift;

    // word clock stopped while idle without start, where no flop changes, except to move the code to the
    // start code on preset
    clock_gate gate (
        .clock(clk),
        .enable(start || state != IDLE || (preset && ctle_code != START_CODE)),
        .gated(clock)
    );

    always_ff @(posedge clock or posedge reset) begin
        if (reset) begin
            state <= IDLE;
            last_step <= NONE;
            count <= '0;
            votes_hi <= '0;
            votes_lo <= '0;
            words <= '0;
            ctle_code <= START_CODE;
            done <= 1'b0;
            timeout <= 1'b0;
        end else if (!start) begin
            state <= IDLE;

            // calibration reads the Nyquist band at the start code, which a training from data must restore
            if (preset)
                ctle_code <= START_CODE;
        end else begin
            if (state == SETTLE_WAIT || state == VOTE)
                words <= words + 11'd1;

            case (state)
                // tracking resumes from the code in use instead of the start code
                IDLE: begin
                    state <= SETTLE_WAIT;
                    if (!track) begin
                        ctle_code <= START_CODE;
                        done <= 1'b0;
                        timeout <= 1'b0;
                    end
                    last_step <= NONE;
                    count <= '0;
                    words <= '0;
                end

                SETTLE_WAIT: begin
                    votes_hi <= '0;
                    votes_lo <= '0;
                    if (count + 8'd1 >= settle) begin
                        count <= '0;
                        state <= VOTE;
                    end else begin
                        count <= count + 8'd1;
                    end
                end

                // one step per dwell. a step that would undo the previous one ends the loop on the higher
                // of the two codes, so a target between two codes always lands on the same side.
                VOTE: begin
                    if (count == 8'(VOTES - 1)) begin
                        count <= '0;
                        state <= SETTLE_WAIT;
                        if (above_hi) begin
                            if (last_step == UP || ctle_code == 4'd0) begin
                                state <= FINISHED;
                            end else begin
                                ctle_code <= ctle_code - 4'd1;
                                last_step <= DOWN;
                            end
                        end else if (below_lo) begin
                            if (last_step == DOWN) begin
                                ctle_code <= ctle_code + 4'd1;
                                state <= FINISHED;
                            end else if (ctle_code == 4'd15) begin
                                state <= FINISHED;
                            end else begin
                                ctle_code <= ctle_code + 4'd1;
                                last_step <= UP;
                            end
                        end else begin
                            state <= FINISHED;
                        end
                    end else begin
                        count <= count + 8'd1;
                        votes_hi <= votes_hi + 6'(det_hi);
                        votes_lo <= votes_lo + 6'(det_lo);
                    end
                end

                FINISHED: begin
                    done <= 1'b1;
                    if (track)
                        state <= IDLE;
                end

                default: state <= IDLE;
            endcase

            // the time-out keeps the present code
            if ((state == SETTLE_WAIT || state == VOTE) && words + 11'd1 >= limit) begin
                timeout <= 1'b1;
                done <= 1'b1;
                state <= FINISHED;
            end
        end
    end

endmodule
