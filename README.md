# jolt-board-rx

jolt-board-rx is a 1.6 Gb/s NRZ receiver lane in SKY130 at 1.8 V for accelerator-to-accelerator links over
board traces and a connector. It is designed at transistor level and delivers a 16-bit word at 100 MHz.
The CTLE is adapted by spectrum balancing: a band-pass detector at the 800 MHz Nyquist frequency holds the
Nyquist power against a fraction of the low-band power, and the training logic steps the CTLE code from its
decisions. A half-rate DFE with StrongARM slicers follows, with two direct-feedback taps adapted by sign-sign LMS: the
first from the other path's decision of the previous bit, the second, signed, from the path's own decision of
the bit before. Setting tap2_off (CTRL bit 6) runs the lane with the first tap alone.
The detector sleeps in the data state (det_pd) unless the CTLE code is tracked, and the logic gates the clock
of its training blocks there.

```
 bench TX --50R--[200f]--RLGC line--100n--+--[200f]--+ pad_p/pad_n
                                                     |
             rx_term --- ctle_stage --- ctle_stage ---+--- dfe_half (even) --- d_e e_e ---+
             (100R, vcm)   code[3:0] shared           +--- dfe_half (odd)  --- d_o e_o ---+
                                                      +--- det_bpf --- det_power          |
                                                             | tone     |  slicer x2 -----+-- training logic
 bench clk0/clk180 -- clk_buf -- ck_e ck_o ckd tone          |          |  (hi, lo)       |   @ 100 MHz
 bench iref ------- bias ------- vbn_* vr_lo vr_hi    tap_dac, tap2_dac, vdac (dlev), thr_dac x2
```

## Results

dfe_half, the summer with its data and error slicers, is drawn by `layout/dfe_half.py` and simulated from its
extraction (capacitance only); every other block is a schematic with junction areas and estimated wire loads.
`signoff run signoff/dfe_half.toml` signs off the drawn block alone (SIGNOFF PASS: DRC and LVS clean,
2621.0 µm², 413.9 fF of wiring, with the second tap's pair and its sign mux). Its configuration carries the layout fault (the error slicer's clock left
open) and a slip in the summer's schematic (the degeneration ten times too long), both caught by LVS; the
lane's configuration carries the logic fault, the model-row fault (a slip in the bias cell's reference
ladder, caught by dlev_range) and a circuit fault (each termination side's four strips written as one
instance with m=4, which ngspice ignores, caught by return_loss).

The figures below are the worst over the four signed-off corners (tt, ss_hot, ss_cold, ff_cold), in the
default mode (two taps). Those of the model and lane benches come from `signoff sim` of each bench at each
corner on commit 349ba5f, whose detector calibration changed the codes that training finds (the runs on
commits 73ef8a7 and 902931e, which select the tone from the training wake, gave the same figures), the energy from the
lane bench on 4bf0314, which records rx_logic's power anew, and the flow's figures from its bench on 8d7201e.
The rest come from the clean-clone CI run of commit 0889847 (`.ci/run` with an empty HOME, 39 minutes 9
seconds on 8 cores), whose blocks they measure are unchanged. The lane deck runs with the detector asleep, as
the data state has it, at the clock phase that training ended on. The error rows count bits compared and prove
no low error rate, because ngspice's devices carry no noise in transient.

| Row | Limit | Worst figure | Source |
|---|---|---|---|
| PRBS7 errors at 1.6 Gb/s, 16 dB channel, logic-found codes, two taps | 0 | 0 in 183 bits, every corner | extracted dfe_half |
| summer output eye, 16 dB channel (slow corners) | 80 mV, 0.4 UI | 260.64 mV, 0.906 UI | extracted dfe_half |
| model against transistors, eye height and sampling margin | 20 % | 1.35 %, 2.73 % | model and extracted dfe_half |
| CTLE boost at 800 MHz, code 0 and code 15 (slow corners) | 1 dB, 12 dB | 0.375 dB, 17.594 dB | schematic |
| CTLE step, largest and smallest (slow corners) | 1.5 dB, above 0 | 1.262 dB, 1.027 dB | schematic |
| slicer resolves 15 mV at the summer output (slow corners) | 350 ps | 339.2 ps | extracted dfe_half |
| slicer offset sigma, 30 samples | 8 mV | 6.37 mV | schematic |
| differential return loss to 800 MHz | 15 dB | 20.97 dB | schematic |
| adapted CTLE code against the best model eye, two taps | 1 step | 1 step (ss_hot, ss_cold, ff_cold) | model |
| adapted taps against the best model eye, two taps (larger miss of the two) | 1 step | 3 steps at ss_hot, 2 at the other corners (missed, pending) | model |
| adaptation time, two taps | 4,000 words | 3,846 words | model |
| adapted CTLE code and tap, one tap (tap2_off) | 1 step | 1 step, and 2 tap steps at ss_cold and ff_cold (missed, pending) | model |
| adaptation time, one tap | 4,000 words | 3,446 words | model |
| second-tap DAC codes above the largest best second tap | 2 | 24 | model |
| second tap settled to 90 % after the data slicer moves | 775 ps | 249.1 ps | extracted dfe_half |
| error slicer decisions against the model's beyond 5 mV of threshold | 0 | 15 to 32 in 183 bits (missed at every corner, pending) | extracted dfe_half and model |
| idle exit and errors after it, logic driving pd | 32 words, 0 | 21 words, 0 in 16,000 bits | model |
| energy per bit at tt (stretch) | 12 pJ/bit | 12.62 pJ/bit (missed) | extracted dfe_half and rx_logic's routed power |
| data level at the adapted codes | 150 to 250 mV | 131.98 to 241.19 mV (missed at tt and ff_cold) | model |
| chain's 1 dB compression over the largest data level | 1.6 | 1.833 | model |
| detector ratio of a fixed input over the corners | 0.95 to 1.25 dB | 1.101 to 1.385 dB (missed at ss_cold) | schematic |
| threshold line's distance from its settled trial at det_cal's first vote | 1 code | 0.419 codes (ss_cold) | schematic |
| tone readings against the settled codes, every channel, both tap modes | 1 code | 0 codes | model |
| vint's distance from its settled tone level over det_cal's first trim reading | 1 code | 0.242 codes (ss_hot) | schematic |
| lane deck CPU time at tt | 400 s | 99.9 s | ngspice's own resource use |
| rx_logic setup and hold slack, ss_n40C_1v60 and ff_n40C_1v95, 5 % derate | 0 ns | setup 0.016 ns at ss_n40C_1v60, others 0.034 to 0.293 ns | OpenROAD flow, routed and extracted |
| rx_logic detailed routing violations | 0 | 0 | OpenROAD flow |

The second tap is a pair of 1 µm devices on each summer's outputs, driven by the path's own data slicer
through a sign mux of four transmission gates, with its tail from tap2_dac, 5 bits of 1.955 mV at tt
(60.61 mV full scale, 60.52 mV with the sign high). At full code it takes 0.198 mW a path at tt (summer bench,
extracted, same run). The model carries its weight at every code and sign, its delay and its settling, and
subtracts it on each path with its own timing, from the path's own decision two bits back.

The model judges every CTLE code and pair of taps at the centre of its own eye, the middle of the widest open
span within half a UI of the main cursor, and takes the opening ratio there; the best eye is the code and taps
with the largest ratio, searched exactly over the classes of the two previous decisions (Link model, sections
Clock and Best model eye). Training runs with the clock at the centre of the eye of the codes in use, and the
lane deck and the data run at the phase where it ended, so a user's clock recovery must hold the sampling clock
at that centre while the lane trains. The detector's target carries a corner term on the band-pass trim and a
loss term on the Nyquist-to-low-band ratio read at the start code, held in the TILT register, with one set of
TARGET and TILT for each tap mode, selected by tap2_off (two taps 18/32 for the ratio, 2/512 and −12/512; one
tap 20/32, 14/512 and 12/512; each fitted over the six channels at the four corners by
`python -m model.landing --fit`). The adaptation per channel, landed against best (CTLE/tap/second tap) with
the opening ratio of each, from the model bench runs on commit 349ba5f:

| Channel | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| 6 dB | 5/0/+4 (1.840), best 5/1/+4 (1.872) | 3/0/+3 (1.800), best 3/1/+5 (1.860) | 3/2/+4 (1.809), best 3/3/+5 (1.852) | 7/2/+3 (1.843), best 8/0/+3 (1.874) |
| 8 dB | 6/0/+5, best 6/0/+5 (1.819) | 4/0/+5 (1.802), best 4/0/+6 (1.815) | 4/1/+5 (1.775), best 4/2/+6 (1.812) | 8/2/+4, best 8/2/+4 (1.820) |
| 10 dB | 7/0/+5, best 7/0/+5 (1.775) | 5/0/+5 (1.754), best 5/0/+7 (1.771) | 5/1/+4 (1.720), best 5/2/+6 (1.772) | 9/2/+4 (1.761), best 9/2/+5 (1.780) |
| 12 dB | 8/0/+4 (1.694), best 8/0/+6 (1.730) | 7/0/+10 (1.578), best 6/0/+7 (1.734) | 7/0/+8 (1.646), best 6/1/+6 (1.727) | 11/0/+5 (1.722), best 10/2/+5 (1.735) |
| 14 dB | 9/0/+5 (1.673), best 9/1/+6 (1.698) | 7/0/+5 (1.665), best 7/0/+7 (1.690) | 7/0/+5 (1.631), best 7/1/+6 (1.691) | 12/0/+5 (1.687), best 11/2/+5 (1.691) |
| 16 dB | 10/0/+4 (1.611), best 10/1/+5 (1.669) | 8/0/+4 (1.605), best 8/1/+6 (1.668) | 8/1/+5 (1.640), best 8/1/+6 (1.658) | 13/0/+5 (1.653), best 12/2/+5 (1.658) |

With tap2_off set (CTLE/tap):

| Channel | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| 6 dB | 5/0 (1.758), best 5/1 (1.784) | 3/1, best 3/1 (1.772) | 4/0, best 4/0 (1.782) | 8/0, best 8/0 (1.804) |
| 8 dB | 6/0 (1.710), best 6/1 (1.711) | 4/0, best 4/0 (1.710) | 5/0 (1.681), best 4/2 (1.701) | 9/0, best 9/0 (1.721) |
| 10 dB | 7/0, best 7/0 (1.656) | 5/0, best 5/0 (1.656) | 5/1 (1.634), best 5/2 (1.641) | 10/0 (1.650), best 9/2 (1.652) |
| 12 dB | 8/0, best 8/0 (1.594) | 6/0, best 6/0 (1.606) | 7/0 (1.555), best 6/1 (1.588) | 12/0 (1.502), best 11/0 (1.596) |
| 14 dB | 9/0 (1.540), best 9/1 (1.552) | 7/0, best 7/0 (1.555) | 7/1, best 7/1 (1.546) | 13/0 (1.480), best 12/0 (1.560) |
| 16 dB | 10/0 (1.499), best 10/1 (1.528) | 8/0 (1.513), best 8/1 (1.529) | 8/0 (1.475), best 9/0 (1.517) | 13/0, best 13/0 (1.540) |

In the two-tap mode the CTLE lands within one code of the best on every channel and corner, and the taps miss
by up to 3 steps at ss_hot (the 12 dB channel lands one CTLE code high with the second tap at +10 against +7)
and 2 at the other corners, where the second tap ends 1 or 2 codes below the best, so adapted_tap stays missed
(signoff/pending). In the one-tap mode the first tap misses by 2 steps at ss_cold and ff_cold. At the best
codes the chain gives the 16 dB channel 143.07 mV of data level at tt and 131.98 mV at ff_cold, below the
150 mV of data_level_low (signoff/pending). Training takes 3,358 to 3,846 words with two taps and 2,958 to
3,446 with one, 1,577 to 1,585 of them in the detector's calibration, whose trim search reads the even codes and
then the peak's odd neighbours (jolt-board-rx datasheet, section Operation). The calibration's comparators
decide on a threshold line that has settled within 0.42 codes of each trial (model bench, transistors). The
logic selects the tone from the wake ahead of training, so the band node's common-mode step as the tone pair
switches on has decayed before trim 0 is read, where vint lies within 0.24 codes of its settled level (model
bench, transistors), and det_cal read every tone level at its settled code on every channel and corner.

The lane bench compares the transistor error slicers with the model's at the same codes, clock and bits. They
disagree on 28, 32, 15 and 28 of 183 bits where the model puts the input more than 5 mV from the threshold, at
tt, ss_hot, ss_cold and ff_cold: at tt they fire on nearly every one and at ss_hot on none, because the error slicers'
kickback moves the dLev line, which leaves the vdac at about 120 kohm, and the data slicers' kickback moves the
summer's common mode while they decide (Design failures, section Second tap). The dLev and tap loops on the
model therefore do not yet stand for those of the transistor lane, and the row stays open.

The energy adds the analog lane's supply in the deck (10.06 pJ/bit at tt) and rx_logic's 4.105 mW (2.57 pJ/bit)
recorded from the routed logic of commit f664053 at the typical Liberty corner (its report_power with the routed
parasitics and the activity of a gate-level run), for 12.62 pJ/bit (lane bench, `signoff sim` at tt on commit
4bf0314), so the stretch row is missed
after three recorded attempts (Design failures, Energy). The 800 MHz front end's flops and clock tree take
most of the logic's power. The detector sleeps in data and wakes within 992.5 ns from det_pd and 1072.5 ns at
power-up (wake bench on commit 315af09), inside the logic's waits of 128 words before tracking votes and of a 96-word wake with a 48-word
settle before calibration. The detector's ratio at ss_cold is missed after three recorded attempts (Design
failures, Detector).

The logic's bench runs 29 cases, with no unknown output after reset, among them the second tap's sign
passing zero, its paired vote landing the same tap with the error slicer's hysteresis at 0 and 4 mV, the
per-mode target selection, tap2_off holding zero, tied tone readings resolved to the side of the larger
neighbour and the tone selected from the word after det_pd falls ahead of each training. 28 pass. The
training case fails on the 12 dB channel, whose second tap ends on +4 against the best +6, because through the tap loop's slow phase it steps between +4 and +5 and training now ends on the lower
one (signoff/pending, logic_failures). rx_logic goes through the stock OpenROAD flow on sky130hd
(`flow/run.py`, the bench flow) with the slow and fast corners and a 5 % derate. It routes with no violation and
meets setup and hold at both corners, with 0.016 ns of setup slack left at ss_n40C_1v60 on a slicer input and
0.582 ns on the word clock, and the flow bench took 818 s of wall time on four threads beside other benches
(`signoff sim` on commit 8d7201e). The model bench took 523.7 to 626.4 CPU s a corner in the clean-clone CI
run of commit 2f222ab, over its 240 s at every corner, because its switch deck (row tone_switch) simulates
2.39 µs of the waking detector at each corner, and 211.7 to 269.2 s in that of 0889847 before that deck. The
model adds the noise of the termination, CTLE, summer and slicer and
the jitter of clk_buf from .noise runs at each corner and draws a bathtub of the 16 dB channel
(doc/img/bathtub.png), whose BER estimate at the eye centre is far below 1e-100 at every corner, which says only
that device noise does not limit this eye. signoff/pending lists every row that is not met, with its reason.
The datasheet gives each figure with its corner.

## Using it

Two commands do all the set-up on a fresh machine (Debian with the tools listed below):

| Command | What it does |
|---|---|
| `make lane` | builds the channels, trains on the link model with the logic in Icarus, and runs the transistor lane at the typical corner, printing its figures |
| `make check` | everything CI runs: builds from source (the GDS of dfe_half too), runs the tests, runs `signoff run` on every configuration in signoff/, and prints signoff/pending |

`make gds` writes build/gds/dfe_half.gds from `layout/dfe_half.py`, and `make layout-png` draws
doc/img/dfe_half_layout.png from it.
`make review` runs the benches that carry no locked row (summer, the four detector benches, clock, wake) at every
corner.
`make crossed` runs the shortest bench of each block at the crossed corners of the specification's ranges
(Corners); it is not part of CI.
`make sweep` runs the transistor lane on every channel at the typical corner with the codes that the logic
found on the model, two runs at a time (about 20 minutes), and writes Channel sweep; it is not part of CI.
`.ci/run` installs the Python packages into `.venv` and calls `make check`.

## Tools

The project needs ngspice, Icarus Verilog, Yosys (with read_slang), OpenSTA (sta), OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, the SKY130 PDK under `$PDK_ROOT`, Python 3
with the packages in requirements.txt, the klayout Python module (from `$PYTHON_EXE`, or python3), and
`signoff`, the sign-off command of this machine, which runs Magic, Netgen and KLayout for the drawn block. The last line
of `signoff run` is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything
that failed is listed in signoff/pending with its reason.

## Layout of the repository

| Folder | Contents |
|---|---|
| analog/ | one hand-written SPICE subcircuit a block, and the levels above them (dfe_half, detector, lane) |
| layout/ | the klayout.db script that draws dfe_half |
| benches/ | the bench scripts run by signoff, their measurement code, the crossed-corner configuration and script, and the development deck in benches/dev/ |
| sim/ | the ngspice helpers that the benches and the model's characterisation share |
| channel/ | the channel generator, source and analytic S21 |
| model/ | the bit-by-bit link model and the block characterisation that feeds it |
| rtl/ | the logic in SystemVerilog (rx_logic and its modules) |
| tb/ | the cocotb bench of the logic against the model, and the training script that the model and lane benches call |
| flow/ | the OpenROAD flow of rx_logic (`flow/run.py`, its configuration and constraints), and its power at tt on the routed netlist (a gate-level run in Icarus for the activity, OpenSTA report_power), recorded for the lane bench's energy |
| signoff/ | the sign-off configurations (the lane, and the drawn dfe_half alone), the locked limits and the list of open items |
| tests/ | pytest tests of the project's own measurement code; tests/cases/ holds inputs that the project wrote, tests/faults/ the planted faults |
| doc/ | the datasheet, the design review table, design failures and the reference pages of each part |

## References

J. Baprawski, "Creating an Adaptive CTLE AMI Model", 2012. The band-pass detector and its step-up and
step-down control follow its Overview, under "Define a Feedback Algorithm to Adaptively Select the CTLE".
