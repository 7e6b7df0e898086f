.subckt tap_dac itap b0 b1 b2 b3 b4 vbn VDD VSS
.ends tap_dac
