* behavioural stand-ins for closing the lane deck before the transistor cells exist
* ideal sources and switches are allowed here only; this file is never part of a signed-off run

.model sw_stand sw(vt=0.9 vh=0.05 ron=1k roff=1g)

.subckt rx_term pad_p pad_n vcm cm_fast VDD VSS
rleg_p pad_p vcm 50
rleg_n pad_n vcm 50
ecm ref VSS VDD VSS 0.72
rcm ref vcm 100
.ends rx_term

.subckt bias iref vbn_ctle vbn_sum vbn_tap vbn_det vr_lo vr_hi pd VDD VSS
rref iref VSS 16k
bctle vbn_ctle VSS v = 0.8 * (0.5 - 0.5 * tanh(20 * (v(pd) - 0.9)))
bsum vbn_sum VSS v = 0.8 * (0.5 - 0.5 * tanh(20 * (v(pd) - 0.9)))
btap vbn_tap VSS v = 0.8 * (0.5 - 0.5 * tanh(20 * (v(pd) - 0.9)))
bdet vbn_det VSS v = 0.8 * (0.5 - 0.5 * tanh(20 * (v(pd) - 0.9)))
elo vr_lo VSS VDD VSS 0.667
ehi vr_hi VSS VDD VSS 0.806
.ends bias

* one fixed shelf of about 7 dB a stage, whatever the code, with a 3 GHz output pole
.subckt ctle_stage inp inn outp outn t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 vbn VDD VSS
ein a VSS inp inn 1
rdeg a b 1k
cdeg a b 0.25p
rload b VSS 800
egain x VSS b VSS 2.25
rpole x y 100
cpole y VSS 0.53p
boutp outp VSS v = 1.4 + v(y) / 2
boutn outn VSS v = 1.4 - v(y) / 2
.ends ctle_stage

.subckt clk_buf clk0 clk180 ck_e ck_o ckd ckdb pd VDD VSS
be ck_e VSS v = v(clk0) * (0.5 - 0.5 * tanh(20 * (v(pd) - 0.9)))
bo ck_o VSS v = v(clk180) * (0.5 - 0.5 * tanh(20 * (v(pd) - 0.9)))
bd ckd VSS v = v(clk0)
bdb ckdb VSS v = v(clk180)
.ends clk_buf

.subckt vdac b0 b1 b2 b3 b4 b5 b6 b7 vlo vhi out VDD VSS
bout out VSS v = v(vlo) + (v(vhi) - v(vlo)) / 256 * (v(b0) + 2*v(b1) + 4*v(b2) + 8*v(b3) + 16*v(b4) + 32*v(b5) + 64*v(b6) + 128*v(b7)) / 1.8
.ends vdac

.subckt tap_dac itap b0 b1 b2 b3 b4 vbn VDD VSS
bi itap VSS i = 2u * (v(b0) + 2*v(b1) + 4*v(b2) + 8*v(b3) + 16*v(b4)) / 1.8
.ends tap_dac

.subckt tap2_dac itap2 b0 b1 b2 b3 b4 vbn VDD VSS
bi itap2 VSS i = 2u * (v(b0) + 2*v(b1) + 4*v(b2) + 8*v(b3) + 16*v(b4)) / 1.8
.ends tap2_dac

* summer: main path at unity, taps as 3 mV and 2 mV a code from the dac currents, the second swapped by sign
.subckt dfe_half inp inn fbp fbn clk dlevp dlevn vbn itap itap2 sign d db e eb VDD VSS
vitap itap tap 0
rtap tap VSS 1g
vitap2 itap2 tap2 0
rtap2 tap2 VSS 1g
bsum s VSS v = v(inp, inn) - i(vitap) / 2u * 0.003 * (v(fbp, fbn) / 1.8)
+ - i(vitap2) / 2u * 0.002 * (v(d, db) / 1.8) * (1 - 2 * v(sign) / 1.8)
rsum s sf 100
csum sf VSS 0.5p
bout outp VSS v = 1.2 + v(sf) / 2
bon outn VSS v = 1.2 - v(sf) / 2
bthr ref VSS v = v(dlevp, dlevn)
xdata outp outn VSS VSS clk d db VDD VSS latch_stand
xerr outp outn dlevp dlevn clk e eb VDD VSS latch_stand
.ends dfe_half

* master tracks while clk is low, slave copies it while high, so q moves only after a rising edge
.subckt latch_stand inp inn refp refn clk q qb VDD VSS
bdiff diff VSS v = v(inp, inn) - v(refp, refn)
bclkn clkn VSS v = 1.8 - v(clk)
smaster diff m clkn VSS sw_stand
cm m VSS 10f
sslave mb s clk VSS sw_stand
bm mb VSS v = tanh(200 * v(m))
cs s VSS 10f
bq q VSS v = v(VDD) * (0.5 + 0.5 * tanh(20 * v(s)))
bqb qb VSS v = v(VDD) * (0.5 - 0.5 * tanh(20 * v(s)))
.ends latch_stand

.subckt detector inp inn tonep tonen tsel lfsel t0 t1 t2 t3 h0 h1 h2 h3 h4 h5 h6 h7 l0 l1 l2 l3 l4 l5 l6 l7
+ wck det_hi det_lo pd det_pd vbn VDD VSS
rin_p inp VSS 1g
rin_n inn VSS 1g
rhi det_hi VSS 1k
rlo det_lo VSS 1k
.ends detector
