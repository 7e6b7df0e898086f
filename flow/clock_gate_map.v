module clock_gate (
    input  clock,
    input  enable,
    output gated
);

    sky130_fd_sc_hd__dlclkp_4 cell (.CLK(clock), .GATE(enable), .GCLK(gated));

endmodule
