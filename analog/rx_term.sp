.subckt rx_term pad_p pad_n vcm cm_fast VDD VSS
.ends rx_term
