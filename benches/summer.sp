* dfe_half summer gain, bandwidth, tap weights, compression and settling of both taps

.param vdd=1.8
.param input_cm=1.4
.csparam supply = {vdd}
.func bit(code, k) = floor((code + 0.5) / pow(2, k)) - 2 * floor((code + 0.5) / pow(2, k + 1))

.include ../analog/bias.sp
.include ../analog/tap_dac.sp
.include ../analog/tap2_dac.sp
.include ../analog/slicer.sp
.include ../analog/dfe_summer.sp
.include ../analog/dfe_half.sp

* supplies and bias
vdd VDD 0 {vdd}
vhalf VHALF 0 {vdd}
iref VDD iref 50u
vpd pd 0 0
xbias iref vbn_ctle vbn_sum vbn_tap vbn_det vr_lo vr_hi pd VDD 0 bias

* summer with its two slicers, fed from 50 ohm with a differential source
vcommon common 0 {input_cm}
vinp inpsource common dc 0 ac 0.5 pwl(0 0 1 0)
einn innsource common inpsource common -1
rinp inpsource inp 50
rinn innsource inn 50
xhalf inp inn fbp fbn clk dlevp dlevn vbn_sum itap itap2 sign d db e eb VHALF 0 dfe_half
vclk clk 0 dc 0 pwl(0 0 1 0)
vdlevp dlevp 0 1.25
vdlevn dlevn 0 1.2

* tap dac code, swept by the control block
xdac itap b0 b1 b2 b3 b4 vbn_tap VDD 0 tap_dac
vcode code 0 0
bb0 b0 0 v = {vdd} * bit(v(code), 0)
bb1 b1 0 v = {vdd} * bit(v(code), 1)
bb2 b2 0 v = {vdd} * bit(v(code), 2)
bb3 b3 0 v = {vdd} * bit(v(code), 3)
bb4 b4 0 v = {vdd} * bit(v(code), 4)

* second tap dac code and sign
xdac2 itap2 c0 c1 c2 c3 c4 vbn_tap VDD 0 tap2_dac
vcode2 code2 0 0
bc0 c0 0 v = {vdd} * bit(v(code2), 0)
bc1 c1 0 v = {vdd} * bit(v(code2), 1)
bc2 c2 0 v = {vdd} * bit(v(code2), 2)
bc3 c3 0 v = {vdd} * bit(v(code2), 3)
bc4 c4 0 v = {vdd} * bit(v(code2), 4)
vsign sign 0 0

* this path's own decision, held by a complementary bench pair through 1 ohm against the slicer's keepers
* For the second tap's step the 1 Gohm links hand d and db back to the data slicer, which also drives the
* wire to the other path's first tap.
vf2 level2p 0 {vdd}
ef2n level2n 0 VDD level2p 1
rlevel2p level2p d 1
rlevel2n level2n db 1
cwd d 0 25f
cwdb db 0 25f

* previous decision, from a complementary bench pair for the dc and ac analyses
* For the tap step the control block moves the feedback pair onto the driver slicer by swapping the 1 ohm and
* 1 Gohm links. One dfe_half serves both, because a second copy doubled the cost of every dc point.
vfbp levelp 0 {vdd}
efbn leveln 0 VDD levelp 1
rlevelp levelp fbp 1
rleveln leveln fbn 1
rdrivep driveq fbp 1g
rdriven driveqb fbn 1g
cwfbp fbp 0 25f
cwfbn fbn 0 25f

* driver slicer standing in for the opposite path, input flipping while its clock is low, so its decision
* toggles at every rise (1, 3.5, 6 and 8.5 ns)
xdriver driveinp driveinn driveref driveref driveclk driveq driveqb VDD 0 slicer
vdriveref driveref 0 1.2
vdriveinp driveinpsource driveref pwl(0 0.1 2.35n 0.1 2.4n -0.1 4.85n -0.1 4.9n 0.1 7.35n 0.1 7.4n -0.1
+ 9.85n -0.1 9.9n 0.1)
vdriveinn driveinnsource 0 1.2
rdriveinp driveinpsource driveinp 50
rdriveinn driveinnsource driveinn 50
vdriveclk driveclksource 0 pulse(0 {vdd} 1n 50p 50p 1.2n 2.5n)
rdriveclk driveclksource driveclk 50

.control
set num_threads=1

* every tap code with both previous decisions
dc vfbp 0 $&supply $&supply vcode 0 31 1
let diff = v(xhalf.outp) - v(xhalf.outn)
let common = (v(xhalf.outp) + v(xhalf.outn)) / 2
let current = -i(vhalf)
wrdata points.txt v(b0) v(b1) v(b2) v(b3) v(b4) v(fbp) diff common current

* every second-tap code with both decisions, sign low and the first tap at code 0
alter vcode dc = 0
dc vf2 0 $&supply $&supply vcode2 0 31 1
let diff = v(xhalf.outp) - v(xhalf.outn)
let common = (v(xhalf.outp) + v(xhalf.outn)) / 2
let current = -i(vhalf)
wrdata points2.txt v(c0) v(c1) v(c2) v(c3) v(c4) v(d) diff common current

* both taps at full code, every pair of decisions, with either sign
alter vcode dc = 31
alter vcode2 dc = 31
dc vfbp 0 $&supply $&supply vf2 0 $&supply $&supply
let diff = v(xhalf.outp) - v(xhalf.outn)
let common = (v(xhalf.outp) + v(xhalf.outn)) / 2
wrdata both_low.txt v(fbp) v(d) diff common
alter vsign dc = $&supply
dc vfbp 0 $&supply $&supply vf2 0 $&supply $&supply
let diff = v(xhalf.outp) - v(xhalf.outn)
let common = (v(xhalf.outp) + v(xhalf.outn)) / 2
wrdata both_high.txt v(fbp) v(d) diff common
alter vsign dc = 0
alter vcode2 dc = 0
alter vf2 dc = $&supply

* large-signal sweep with no tap current
* It takes 10 mV steps a side, because every dc point at ss_hot needs gmin stepping.
alter vcode dc = 0
alter vfbp dc = $&supply
dc vinp -0.8 0.8 0.01
wrdata compression.txt v(xhalf.outp) - v(xhalf.outn)

* ac with both taps at code 16, slicers in reset and then evaluating
alter vcode dc = 16
alter vcode2 dc = 16
ac dec 40 10meg 30g
let gain = db(v(xhalf.outp) - v(xhalf.outn))
wrdata gain_reset.txt gain
alter vclk dc = $&supply
ac dec 40 10meg 30g
let gain = db(v(xhalf.outp) - v(xhalf.outn))
wrdata gain_evaluate.txt gain
alter vclk dc = 0
alter vcode2 dc = 0

* tap step at full code, feedback pair on the driver slicer
alter vcode dc = 31
alter rlevelp resistance = 1e9
alter rleveln resistance = 1e9
alter rdrivep resistance = 1
alter rdriven resistance = 1
tran 2p 11n
let diff = v(xhalf.outp) - v(xhalf.outn)
wrdata tap.txt v(fbp) diff

* second tap's step, its pair on the data slicer, which the input makes toggle at each rise of its clock
* The input changes 900 ps ahead of each rise (1, 3.5, 6 and 8.5 ns). A run at code 0 with the same input
* and clock leaves the kickback and the main path out of the difference of the two.
alter vcode dc = 0
alter rlevelp resistance = 1
alter rleveln resistance = 1
alter rdrivep resistance = 1e9
alter rdriven resistance = 1e9
alter rlevel2p resistance = 1e9
alter rlevel2n resistance = 1e9
alter @vclk[pwl] = [ 0 0 1e-9 0 1.05e-9 $&supply 2.25e-9 $&supply 2.3e-9 0 3.5e-9 0 3.55e-9 $&supply
+ 4.75e-9 $&supply 4.8e-9 0 6e-9 0 6.05e-9 $&supply 7.25e-9 $&supply 7.3e-9 0 8.5e-9 0 8.55e-9 $&supply
+ 9.75e-9 $&supply 9.8e-9 0 ]
alter @vinp[pwl] = [ 0 0.12 2.6e-9 0.12 2.65e-9 -0.12 5.1e-9 -0.12 5.15e-9 0.12 7.6e-9 0.12 7.65e-9 -0.12 ]
alter vcode2 dc = 31
tran 2p 10n
let diff = v(xhalf.outp) - v(xhalf.outn)
wrdata tap2_full.txt v(d) diff
alter vcode2 dc = 0
tran 2p 10n
let diff = v(xhalf.outp) - v(xhalf.outn)
wrdata tap2_zero.txt v(d) diff
.endc

.end
