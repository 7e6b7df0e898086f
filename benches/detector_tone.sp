* detector in tone mode: band-pass and low-pass responses, squarer, tone power, comparators and supply

.param vdd=1.8
* the ctle output common mode at tt
.param input_cm=1.25
.param squarer_cm=1.3
.csparam supply={vdd}

.include ../analog/bias.sp
.include ../analog/clk_buf.sp
.include ../analog/det_bpf.sp
.include ../analog/det_power.sp
.include ../analog/detector.sp

* supplies, the detector under test on its own
vsupply VDD 0 {vdd}
vdet vddet 0 {vdd}
vlow low 0 0
vhigh high 0 {vdd}
vcm cm 0 {input_cm}

* bias from the bench reference
iref VDD iref 50u
vpd pd 0 0
xbias iref vbn_ctle vbn_sum vbn_tap vbn_det vr_lo vr_hi pd VDD 0 bias

* trim lines, set by the search
vt0 t0 0 0
vt1 t1 0 0
vt2 t2 0 0
vt3 t3 0 0

* bench clock pair through 50 ohm into the buffer, whose ckd and ckdb carry the tone
vclk0 clk0drive 0 pulse(0 {vdd} 0 50p 50p 575p 1.25n)
vclk180 clk180drive 0 pulse({vdd} 0 0 50p 50p 575p 1.25n)
rclk0 clk0drive clk0 50
rclk180 clk180drive clk180 50
xclock clk0 clk180 ck_e ck_o ckd ckdb pd VDD 0 clk_buf

* word clock, rising 0.1 ns after each vint sample at 2.4 ns + k * 10 ns
vwck wck 0 pulse(0 {vdd} 2.5n 50p 50p 4.95n 10n)

* data input for the ac responses, at the common mode in the transient
vinp inpdrive 0 dc {input_cm} ac 0.5
vinn inndrive 0 dc {input_cm} ac -0.5
rinp inpdrive inp 300
rinn inndrive inn 300

* data input selected for the ac responses, the tone from the operating point of the transient on
vtsel tsel 0 0
vdetpd det_pd 0 0

* both threshold codes step together: 128, then 0 at 130 ns, then 255 at 210 ns
* a full-scale code step takes the 120 kohm ladder some 50 ns to settle, so each decision window waits 60 ns
vcode7 code7 0 pwl(0 {vdd} 129.95n {vdd} 130n 0 209.95n 0 210n {vdd})
vcode6 code6 0 pwl(0 0 209.95n 0 210n {vdd})
vcode5 code5 0 pwl(0 0 209.95n 0 210n {vdd})
vcode4 code4 0 pwl(0 0 209.95n 0 210n {vdd})
vcode3 code3 0 pwl(0 0 209.95n 0 210n {vdd})
vcode2 code2 0 pwl(0 0 209.95n 0 210n {vdd})
vcode1 code1 0 pwl(0 0 209.95n 0 210n {vdd})
vcode0 code0 0 pwl(0 0 209.95n 0 210n {vdd})

xdet inp inn ckd ckdb tsel low t0 t1 t2 t3 code0 code1 code2 code3 code4 code5 code6 code7
+ code0 code1 code2 code3 code4 code5 code6 code7 wck det_hi det_lo pd det_pd vbn_det vddet 0 detector

* a band-pass in tone mode reads the tone as det_cal does, its clock pins at mid-supply behind 50 ohm
vtoneacp tonedrivep 0 dc {vdd / 2} ac 0.5
vtoneacn tonedriven 0 dc {vdd / 2} ac -0.5
rtonep tonedrivep toneinp 50
rtonen tonedriven toneinn 50
vtonesel tonesel 0 {vdd}
xtonepass cm cm toneinp toneinn tonesel t0 t1 t2 t3 tonebandp tonebandn pd VDD 0 det_bpf
xtonepower cm cm tonebandp tonebandn low t0 t1 t2 t3 tonevint tonevidle tonevtop vbn_det VDD 0 det_power

* squarers against their idle squarers at three sine amplitudes (differential peak), on a bias cell of their own
irefsquarer VDD irefsquarer 50u
xbiassquarer irefsquarer vbn_ctlesquarer vbn_sumsquarer vbn_tapsquarer vbn_squarer vr_losquarer vr_hisquarer pd
+ VDD 0 bias
vsqp0 sqp0 0 sin({squarer_cm} 0 800meg)
vsqn0 sqn0 0 sin({squarer_cm} 0 800meg)
vsqp1 sqp1 0 sin({squarer_cm} 0.05 800meg)
vsqn1 sqn1 0 sin({squarer_cm} -0.05 800meg)
vsqp2 sqp2 0 sin({squarer_cm} 0.1 800meg)
vsqn2 sqn2 0 sin({squarer_cm} -0.1 800meg)
xsquare0 cm cm sqp0 sqn0 low t0 t1 t2 t3 sqint0 sqidle0 sqtop0 vbn_squarer VDD 0 det_power
xsquare1 cm cm sqp1 sqn1 low t0 t1 t2 t3 sqint1 sqidle1 sqtop1 vbn_squarer VDD 0 det_power
xsquare2 cm cm sqp2 sqn2 low t0 t1 t2 t3 sqint2 sqidle2 sqtop2 vbn_squarer VDD 0 det_power

* every operating point of this deck needs gmin stepping, so the direct iterations are skipped
.option noopiter
.option klu

.control
set num_threads=1
save v(inp) v(inn) v(xdet.bandp) v(xdet.bandn) v(xdet.xpower.lowp) v(xdet.xpower.lown) v(tonebandp) v(tonebandn)
save v(t0) v(t1) v(t2) v(t3) v(xdet.vint) v(xdet.vidle) v(xdet.vtop) v(det_hi) v(det_lo) i(vdet)
save v(sqint0) v(sqidle0) v(sqint1) v(sqidle1) v(sqint2) v(sqidle2)

* tone at 800 MHz through the band-pass at every trim code
let peak = 0
let best = 0
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let level0 = supply * ($code % 2)
  let level1 = supply * (floor($code / 2) % 2)
  let level2 = supply * (floor($code / 4) % 2)
  let level3 = supply * (floor($code / 8) % 2)
  alter vt0 dc=$&level0
  alter vt1 dc=$&level1
  alter vt2 dc=$&level2
  alter vt3 dc=$&level3
  ac lin 1 800meg 800meg
  let tone = mag(v(tonebandp) - v(tonebandn))
  wrdata tone{$code}.txt tone
  if tone > best
    let best = tone
    let peak = $code
  end
end

* trim at the tone peak
let level0 = supply * (peak % 2)
let level1 = supply * (floor(peak / 2) % 2)
let level2 = supply * (floor(peak / 4) % 2)
let level3 = supply * (floor(peak / 8) % 2)
alter vt0 dc=$&level0
alter vt1 dc=$&level1
alter vt2 dc=$&level2
alter vt3 dc=$&level3

* the detector's band-pass and low-pass at the tone-peak code
ac dec 100 1meg 5g
let band = mag(v(xdet.bandp) - v(xdet.bandn)) / mag(v(inp) - v(inn))
let low = mag(v(xdet.xpower.lowp) - v(xdet.xpower.lown)) / mag(v(inp) - v(inn))
wrdata responses.txt band low

* tone power, comparators against both threshold codes, and the squarers
alter vtsel dc=$&supply
tran 50p 290n
wrdata supply.txt i(vdet)
linearize
wrdata transient.txt v(xdet.vint) v(xdet.vidle) v(xdet.vtop) v(det_hi) v(det_lo) v(t0) v(t1) v(t2) v(t3)
wrdata squarer.txt v(sqint0)-v(sqidle0) v(sqint1)-v(sqidle1) v(sqint2)-v(sqidle2)
.endc

.end
