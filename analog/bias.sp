.subckt bias iref vbn_ctle vbn_sum vbn_tap vbn_det vr_lo vr_hi pd VDD VSS
.ends bias
