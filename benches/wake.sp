* wake of bias, ctle, summers and detector from power-down

.param vdd=1.8
.csparam supply = {vdd}

.include ../analog/bias.sp
.include ../analog/rx_term.sp
.include ../analog/ctle_stage.sp
.include ../analog/dfe_summer.sp
.include ../analog/tap_dac.sp
.include ../analog/tap2_dac.sp
.include ../analog/slicer.sp
.include ../analog/thr_dac.sp
.include ../analog/det_bpf.sp
.include ../analog/det_power.sp
.include ../analog/detector.sp

vdd VDD 0 {vdd}
vlow low 0 0
vhigh high 0 {vdd}

* power-down controls, band select (high for the low band) and tone select, set for each case by the control
* block
vpd pd 0 pwl(0 0 20n 0 20.05n {vdd} 320n {vdd} 320.05n 0)
vdetpd det_pd 0 pwl(0 {vdd} 1 {vdd})
vlfsel lfsel 0 {vdd}
vtsel tsel 0 pwl(0 0 1 0)

* bias from the bench reference
iref VDD iref 50u
xbias iref vbn_ctle vbn_sum vbn_tap vbn_det vr_lo vr_hi pd VDD 0 bias

* termination, pads idle
vcmfast cmfast 0 0
xterm padp padn vcm cmfast VDD 0 rx_term
cpadp padp 0 200f
cpadn padn 0 200f

* two ctle stages at code 7, tails measured at their VSS pins
xstage1 padp padn stage1p stage1n high high high high high high high low low low low low low low low
+ vbn_ctle VDD vss1 ctle_stage
vtail1 vss1 0 0
xstage2 stage1p stage1n stage2p stage2n high high high high high high high low low low low low low low low
+ vbn_ctle VDD vss2 ctle_stage
vtail2 vss2 0 0

* detector on the ctle outputs, trim 8 and both thresholds at code 128, tone inputs quiet
xdet stage2p stage2n low low tsel lfsel low low low high
+ low low low low low low low high low low low low low low low high
+ wck det_hi det_lo pd det_pd vbn_det VDD 0 detector

* word clock through about the output resistance of a small clock buffer in the logic
vwck wckdrive 0 pulse(0 {vdd} 2.5n 100p 100p 4.9n 10n)
rwck wckdrive wck 1k

* even and odd summers, both taps at code 16 with the sign low, static decisions
xeven stage2p stage2n high low high low low evenp evenn vbn_sum itapeven itap2even VDD 0 dfe_summer
xtapeven itapeven low low low low high vbn_tap VDD 0 tap_dac
xtap2even itap2even low low low low high vbn_tap VDD 0 tap2_dac
xodd stage2p stage2n low high low high low oddp oddn vbn_sum itapodd itap2odd VDD 0 dfe_summer
xtapodd itapodd low low low low high vbn_tap VDD 0 tap_dac
xtap2odd itap2odd low low low low high vbn_tap VDD 0 tap2_dac

* wire load estimate and two slicer inputs
cwevenp evenp 0 50f
cwevenn evenn 0 50f
cwoddp oddp 0 50f
cwoddn oddn 0 50f

.control
set num_threads=1

* pd high from 20 to 320 ns with det_pd held high, as in the data state
tran 0.2n 720n 0 0.5n
wrdata wake.txt v(pd) v(vbn_ctle) v(vbn_sum) v(vbn_tap) v(vbn_det) v(stage1p) v(stage1n) v(stage2p) v(stage2n)
+ i(vtail1) i(vtail2) v(evenp) v(evenn) v(oddp) v(oddn)

* det_pd falling at 20 ns with pd low, low band selected and then the band-pass
alter @vpd[pwl] = [ 0 0 1 0 ]
alter @vdetpd[pwl] = [ 0 $&supply 20e-9 $&supply 20.05e-9 0 ]
tran 0.2n 1220n 0 0.5n
wrdata detector_low.txt v(xdet.vint) v(xdet.vidle) v(xdet.vtop) v(xdet.thr_hi) v(xdet.thr_lo) v(xdet.ckcomp)
+ v(xdet.hiplus) v(xdet.himinus) v(xdet.loplus) v(xdet.lominus) v(det_hi) v(det_lo)
alter vlfsel dc = 0
tran 0.2n 1220n 0 0.5n
wrdata detector_band.txt v(xdet.vint) v(xdet.vidle) v(xdet.vtop) v(xdet.thr_hi) v(xdet.thr_lo) v(xdet.ckcomp)
+ v(xdet.hiplus) v(xdet.himinus) v(xdet.loplus) v(xdet.lominus) v(det_hi) v(det_lo)

* pd and det_pd falling together at 20 ns, as at power-up, and tsel rising a word later
* The band-pass stays selected, because rx_logic holds lfsel low from reset through the wake, and det_cal
* selects the tone on the next word clock edge of a wake ahead of training.
alter @vpd[pwl] = [ 0 $&supply 20e-9 $&supply 20.05e-9 0 ]
alter @vtsel[pwl] = [ 0 0 30e-9 0 30.05e-9 $&supply ]
tran 0.2n 1220n 0 0.5n
wrdata detector_powerup.txt v(xdet.vint) v(xdet.vidle) v(xdet.vtop) v(xdet.thr_hi) v(xdet.thr_lo) v(xdet.ckcomp)
+ v(xdet.hiplus) v(xdet.himinus) v(xdet.loplus) v(xdet.lominus) v(det_hi) v(det_lo)
.endc

.end
