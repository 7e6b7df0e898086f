module clock_gate (
    input  logic clock,
    input  logic enable,
    output logic gated
);

    logic enable_latched;

    always_latch begin
        if (!clock)
            enable_latched = enable;
    end

    assign gated = clock && enable_latched;

endmodule
