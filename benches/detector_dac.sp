* detector threshold dac at every code, between the idle and top squarer levels

.param vdd=1.8
* the ctle output common mode at tt
.param input_cm=1.25

.include ../analog/bias.sp
.include ../analog/det_power.sp
.include ../analog/thr_dac.sp

* supply and bias from the bench reference
vsupply VDD 0 {vdd}
iref VDD iref 50u
vpd pd 0 0
xbias iref vbn_ctle vbn_sum vbn_tap vbn_det vr_lo vr_hi pd VDD 0 bias

* squarers at rest, inputs at the common mode, band selected and trim at mid code
vcm cm 0 {input_cm}
vlow low 0 0
vhigh high 0 {vdd}
xpower cm cm cm cm low low low low high integral idle top vbn_det VDD 0 det_power

* The dac is measured on its own between ideal references at the squarer levels, which the detector buffers
* to its dacs, because the whole detector converges at each point of a dc sweep only by gmin stepping.
vdacidle dacidle 0 0.9
vdactop dactop 0 1

* the dac code from one swept source, bit k of its value on line k
vdaccode daccode 0 0
bdac0 dac0 0 v = {vdd} * (floor(v(daccode) + 0.5) - 2 * floor((v(daccode) + 0.5) / 2))
bdac1 dac1 0 v = {vdd} * (floor((v(daccode) + 0.5) / 2) - 2 * floor((v(daccode) + 0.5) / 4))
bdac2 dac2 0 v = {vdd} * (floor((v(daccode) + 0.5) / 4) - 2 * floor((v(daccode) + 0.5) / 8))
bdac3 dac3 0 v = {vdd} * (floor((v(daccode) + 0.5) / 8) - 2 * floor((v(daccode) + 0.5) / 16))
bdac4 dac4 0 v = {vdd} * (floor((v(daccode) + 0.5) / 16) - 2 * floor((v(daccode) + 0.5) / 32))
bdac5 dac5 0 v = {vdd} * (floor((v(daccode) + 0.5) / 32) - 2 * floor((v(daccode) + 0.5) / 64))
bdac6 dac6 0 v = {vdd} * (floor((v(daccode) + 0.5) / 64) - 2 * floor((v(daccode) + 0.5) / 128))
bdac7 dac7 0 v = {vdd} * (floor((v(daccode) + 0.5) / 128) - 2 * floor((v(daccode) + 0.5) / 256))
xdac dac0 dac1 dac2 dac3 dac4 dac5 dac6 dac7 dacidle dactop dacout VDD 0 thr_dac

.control
set num_threads=1

* references at the squarer levels
op
let idle_level = v(idle)
let top_level = v(top)
alter vdacidle dc=$&idle_level
alter vdactop dc=$&top_level

dc vdaccode 0 255 1
wrdata dac.txt v(dacout)
.endc

.end
