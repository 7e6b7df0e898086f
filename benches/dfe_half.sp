* dfe_half data slicer resolution for 15 mV at the summer output

.param vdd=1.8
* ctle output common mode at ss_hot
* The 1.37 V of ss_cold moved resolve_ps by under 3 ps at either slow corner.
.param input_cm=1.22
.param dlev=0.06

.include ../analog/bias.sp
.include ../analog/clk_buf.sp
.include ../analog/tap_dac.sp
.include ../analog/tap2_dac.sp

* supplies, the block under test on its own
vsupply VDD 0 {vdd}
vhalf halfsupply 0 {vdd}

* bias from the bench reference
iref VDD iref 50u
vpd pd 0 0
xbias iref vbn_ctle vbn_sum vbn_tap vbn_det vr_lo vr_hi pd VDD 0 bias

* bench clock pair through 50 ohm into the buffer
vclk0 clk0source 0 pulse(0 {vdd} 575p 50p 50p 575p 1.25n)
rclk0 clk0source clk0 50
vclk180 clk180source 0 pulse({vdd} 0 575p 50p 50p 575p 1.25n)
rclk180 clk180source clk180 50
xbuffer clk0 clk180 ck_e ck_o ckd ckdb pd VDD 0 clk_buf

* summer input pattern 0 0 1 1 0 0 1 0 1 1 0, each bit 350 ps ahead of its bench clock edge
* vamplitude and vshift are set from the summer gain in the control block.
vpattern pattern 0 pwl(0 -1 2.75n -1 2.8n 1 5.25n 1 5.3n -1 7.75n -1 7.8n 1 9n 1 9.05n -1 10.25n -1 10.3n 1
+ 12.75n 1 12.8n -1)
vamplitude amplitude 0 0.02
vshift shift 0 0
vcommon common 0 {input_cm}
binp inpsource 0 v = v(common) + (v(shift) + v(amplitude) * v(pattern)) / 2
binn innsource 0 v = v(common) - (v(shift) + v(amplitude) * v(pattern)) / 2

* ctle output resistance
rinp inpsource inp 400
rinn innsource inn 400

* data threshold at vr_lo, error threshold dlev above it
vdlev dlevp vr_lo {dlev}

* block under test and the opposite path, each taking its tap from the other's data slicer
* and its second tap from its own
xdut inp inn dopposite dbopposite ck_e dlevp vr_lo vbn_sum itap itap2 0 d db e eb halfsupply 0 dfe_half
xopposite inp inn d db ck_o dlevp vr_lo vbn_sum itapopposite itap2opposite 0 dopposite dbopposite eopposite
+ ebopposite VDD 0 dfe_half

* tap dacs at code 0, the second tap's sign low
xtap itap 0 0 0 0 0 vbn_tap VDD 0 tap_dac
xtapopposite itapopposite 0 0 0 0 0 vbn_tap VDD 0 tap_dac
xtap2 itap2 0 0 0 0 0 vbn_tap VDD 0 tap2_dac
xtap2opposite itap2opposite 0 0 0 0 0 vbn_tap VDD 0 tap2_dac

* deserialiser samplers, hd inverter size
xsamplend sampled d 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
xsamplepd sampled d VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsamplendb sampledb db 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
xsamplepdb sampledb db VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsamplene samplee e 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
xsamplepe samplee e VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsampleneb sampleeb eb 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
xsamplepeb sampleeb eb VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* wire load estimate between the blocks
cwcke ck_e 0 30f
cwcko ck_o 0 30f
cwd d 0 25f
cwdb db 0 25f
cwdopposite dopposite 0 25f
cwdbopposite dbopposite 0 25f
cwe e 0 10f
cweb eb 0 10f

.control
set num_threads=1

* summer gain and output offset from operating points at 20 mV either side
alter vamplitude dc=0.02
op
let swing = v(xdut.outp) - v(xdut.outn)
set below = $&swing
alter vamplitude dc=-0.02
op
let swing = v(xdut.outp) - v(xdut.outn)
set above = $&swing

* input for 15 mV either side of zero at the summer output
let gain = ($above - $below) / 0.04
let amplitude = 0.015 / gain
let shift = -($above + $below) / 2 / gain
alter vamplitude dc=$&amplitude
alter vshift dc=$&shift
echo "summer_gain = $&gain"

tran 1p 14.35n 0 2p
wrdata resolve.txt v(ck_e) v(d) v(db) v(e) v(eb) v(xdut.outp) v(xdut.outn)
let halfpower = -1e3 * v(halfsupply) * i(vhalf)
meas tran half_power_mw avg halfpower from=1.85n to=13.1n
.endc

.end
