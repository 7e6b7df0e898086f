.subckt lane pad_p pad_n clk0 clk180 iref cm_fast pd ct1 ct2 ct3 ct4 ct5 ct6 ct7 ct8 ct9 ct10 ct11 ct12 ct13 ct14 ct15
+ tp0 tp1 tp2 tp3 tp4 tq0 tq1 tq2 tq3 tq4 tqs dl0 dl1 dl2 dl3 dl4 dl5 t0 t1 t2 t3 tsel lfsel h0 h1 h2 h3 h4 h5 h6 h7 l0 l1 l2 l3 l4 l5 l6 l7
+ wck d_e db_e e_e eb_e d_o db_o e_o eb_o det_hi det_lo ckd ckdb det_pd VDD VSS

* termination and bias
xterm pad_p pad_n vcm cm_fast VDD VSS rx_term
xbias iref vbn_ctle vbn_sum vbn_tap vbn_det vr_lo vr_hi pd VDD VSS bias

* ctle, both stages on one code
xctle1 pad_p pad_n mid_p mid_n ct1 ct2 ct3 ct4 ct5 ct6 ct7 ct8 ct9 ct10 ct11 ct12 ct13 ct14 ct15 vbn_ctle VDD VSS ctle_stage
xctle2 mid_p mid_n ctle_p ctle_n ct1 ct2 ct3 ct4 ct5 ct6 ct7 ct8 ct9 ct10 ct11 ct12 ct13 ct14 ct15 vbn_ctle VDD VSS ctle_stage

* slicer clocks
xclk clk0 clk180 ck_e ck_o ckd ckdb pd VDD VSS clk_buf

* dlev reference, six bits on the upper end of the dac
xdlev VSS VSS dl0 dl1 dl2 dl3 dl4 dl5 vr_lo vr_hi dlev VDD VSS vdac

* half-rate paths, each taking its first tap from the other path's data slicer and its second from its own
xeven ctle_p ctle_n d_o db_o ck_e dlev vr_lo vbn_sum itap_e itap2_e tqs d_e db_e e_e eb_e VDD VSS dfe_half
xodd ctle_p ctle_n d_e db_e ck_o dlev vr_lo vbn_sum itap_o itap2_o tqs d_o db_o e_o eb_o VDD VSS dfe_half
xtap_e itap_e tp0 tp1 tp2 tp3 tp4 vbn_tap VDD VSS tap_dac
xtap_o itap_o tp0 tp1 tp2 tp3 tp4 vbn_tap VDD VSS tap_dac
xtap2_e itap2_e tq0 tq1 tq2 tq3 tq4 vbn_tap VDD VSS tap2_dac
xtap2_o itap2_o tq0 tq1 tq2 tq3 tq4 vbn_tap VDD VSS tap2_dac

* nyquist detector
xdet ctle_p ctle_n ckd ckdb tsel lfsel t0 t1 t2 t3 h0 h1 h2 h3 h4 h5 h6 h7 l0 l1 l2 l3 l4 l5 l6 l7
+ wck det_hi det_lo pd det_pd vbn_det VDD VSS detector
.ends lane
