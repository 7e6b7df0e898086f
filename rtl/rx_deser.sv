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
    logic [7:0]  data_rise;
    logic [7:0]  error_rise;
    logic [7:0]  data_fall;
    logic [7:0]  error_fall;
    logic [7:0]  data_hold;
    logic [7:0]  error_hold;
    logic [7:0]  data_odd_hold;
    logic [7:0]  error_odd_hold;
    logic        load_clock;
    logic        odd_load;

    // Johnson counter by eight, cleared by four cycles of reset with ck_dig running. only the feedback stage
    // sees reset, so the other counter paths have no gate. wck is a separate copy of the first stage so that
    // the word clock load stays off the counter's own paths.
    always_ff @(posedge ck_dig) begin
        johnson <= {johnson[2:0], !(johnson[3] || reset)};
        wck <= !johnson[3];
        odd_load <= johnson[3];
    end

    // even streams on the rising edge, newest bit in bit 7
    always_ff @(posedge ck_dig) begin
        data_rise <= {d_e, data_rise[7:1]};
        error_rise <= {e_e, error_rise[7:1]};
    end

    // odd streams on the falling edge
    always_ff @(negedge ck_dig) begin
        data_fall <= {d_o, data_fall[7:1]};
        error_fall <= {e_o, error_fall[7:1]};
    end

    // both streams are copied four cycles ahead of the word load. the even copy is made by a gated rising
    // edge while the first counter stage is high, the last time on the same edge that raises odd_load.
    // odd_load follows the last counter stage by one cycle, so its delay after ck_dig is a clock-to-output
    // time that tracks that of the odd streams it samples.
    clock_gate load_gate (
        .clock(ck_dig),
        .enable(johnson[0]),
        .gated(load_clock)
    );

    always_ff @(posedge load_clock) begin
        data_hold <= data_rise;
        error_hold <= error_rise;
    end

    always_ff @(posedge odd_load) begin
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
