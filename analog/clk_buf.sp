.subckt clk_buf clk0 clk180 ck_e ck_o ckd ckdb pd VDD VSS
.ends clk_buf
