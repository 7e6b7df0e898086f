module rx_deser (
    input  logic       ck_dig,
    input  logic       reset,
    input  logic       d_e,
    input  logic       d_o,
    input  logic       e_e,
    input  logic       e_o,
    output logic       wck,
    output logic [7:0] data_even,
    output logic [7:0] data_odd,
    output logic [7:0] error_even,
    output logic [7:0] error_odd
);

    logic [3:0]  johnson;
    logic [8:0]  data_rise;
    logic [8:0]  error_rise;
    logic [7:0]  data_fall;
    logic [7:0]  error_fall;
    logic [7:0]  data_hold;
    logic [7:0]  error_hold;
    logic [7:0]  data_odd_hold;
    logic [7:0]  error_odd_hold;
    logic        load_clock;
    logic        second_low;
    logic        load_next;
    logic        load_enable;
    logic        word_early;
    logic        word_clock;

    // Johnson counter by eight, cleared by four cycles of reset with ck_dig running. only the feedback stage
    // sees reset, so the other counter paths have no gate. wck is a separate copy of the first stage, taken
    // from the third stage through a flop of its own, so that the last stage drives only the feedback gate.
    // the copy enable is decoded a cycle early from the third stage and the inverse of the second, which a
    // flop of its own holds, so that every 800 MHz path has at most one small gate.
    always_ff @(posedge ck_dig) begin
        johnson <= {johnson[2:0], !(johnson[3] || reset)};
        word_early <= !johnson[2];
        word_clock <= word_early;
        second_low <= !johnson[0];
        load_next <= !(johnson[2] || second_low);
        load_enable <= load_next;
    end

    // the flow roots the word clock tree on this buffer, since a clock generated on the flop itself stops the
    // tree builder. an inverter here would be cloned away by the flow's clock repair.
    clock_buffer word_buffer (
        .clock(word_clock),
        .buffered(wck)
    );

    // even streams on the rising edge, newest bit in bit 8. the extra stage keeps a word's oldest bit for the
    // copy half a cycle later.
    always_ff @(posedge ck_dig) begin
        data_rise <= {d_e, data_rise[8:1]};
        error_rise <= {e_e, error_rise[8:1]};
    end

    // odd streams on the falling edge
    always_ff @(negedge ck_dig) begin
        data_fall <= {d_o, data_fall[7:1]};
        error_fall <= {e_o, error_fall[7:1]};
    end

    // both streams are copied once a word by a gated clock that pulses in the counter's all-ones state, about
    // four cycles ahead of the word load, and each copy holds for a word. the enable comes from a flop of its
    // own, which decodes the state one cycle ahead. each stream is copied on the edge opposite to its own, half
    // a cycle after it shifts, because the gated clock reaches the copies later than ck_dig reaches the
    // streams: the odd copy on the rising edge of the pulse and the even copy, one bit further along, on its
    // falling edge.
    clock_gate load_gate (
        .clock(ck_dig),
        .enable(load_enable),
        .gated(load_clock)
    );

    always_ff @(negedge load_clock) begin
        data_hold <= data_rise[7:0];
        error_hold <= error_rise[7:0];
    end

    always_ff @(posedge load_clock) begin
        data_odd_hold <= data_fall;
        error_odd_hold <= error_fall;
    end

    // word load
    always_ff @(posedge wck) begin
        data_even <= data_hold;
        error_even <= error_hold;
        data_odd <= data_odd_hold;
        error_odd <= error_odd_hold;
    end

endmodule
