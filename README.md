# jolt-board-rx

jolt-board-rx is a 1.6 Gb/s NRZ receiver lane in SKY130 at 1.8 V for accelerator-to-accelerator links over
board traces and a connector. It is designed at transistor level and delivers a 16-bit word at 100 MHz.
The CTLE is adapted by spectrum balancing: a band-pass detector at the 800 MHz Nyquist frequency holds the
Nyquist power against a fraction of the low-band power, and the training logic steps the CTLE code from its
decisions. A half-rate one-tap DFE with StrongARM slicers follows, and its tap is adapted by sign-sign LMS.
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
 bench iref ------- bias ------- vbn_* vr_lo vr_hi    tap_dac, vdac x3 (dlev, thr_hi, thr_lo)
```

## Results

dfe_half, the summer with its data and error slicers, is drawn by `layout/dfe_half.py` and simulated from its
extraction (capacitance only); every other block is a schematic with junction areas and estimated wire loads.
`signoff run signoff/dfe_half.toml` signs off the drawn block alone (SIGNOFF PASS: DRC and LVS clean,
2546.8 µm², 388.7 fF of wiring). Its configuration carries the layout fault (the error slicer's clock left
open) and a slip in the summer's schematic (the degeneration ten times too long), both caught by LVS; the
lane's configuration carries the logic fault, the model-row fault (a slip in the bias cell's reference
ladder, caught by dlev_range) and a circuit fault (each termination side's four strips written as one
instance with m=4, which ngspice ignores, caught by return_loss).

The figures below are the worst over the four signed-off corners (tt, ss_hot, ss_cold, ff_cold), from the
clean-clone CI run of commit d8b6216. The lane deck runs with the detector asleep, as the data state has it.
The error rows count bits compared and prove no low error rate, because ngspice's devices carry no noise in
transient.

| Row | Limit | Worst figure | Source |
|---|---|---|---|
| PRBS7 errors at 1.6 Gb/s, 16 dB channel, logic-found codes | 0 | 0 in 183 bits, every corner | extracted dfe_half |
| summer output eye, 16 dB channel (slow corners) | 80 mV, 0.4 UI | 326.81 mV, 0.859 UI | extracted dfe_half |
| model against transistors, eye height and sampling margin | 20 % | 1.07 %, 1.31 % | model and extracted dfe_half |
| CTLE boost at 800 MHz, code 0 and code 15 (slow corners) | 1 dB, 12 dB | 0.375 dB, 17.59 dB | schematic |
| CTLE step, largest and smallest (slow corners) | 1.5 dB, above 0 | 1.262 dB, 1.027 dB | schematic |
| slicer resolves 15 mV at the summer output (slow corners) | 350 ps | 312.8 ps | extracted dfe_half |
| slicer offset sigma, 30 samples | 8 mV | 6.37 mV | schematic |
| differential return loss to 800 MHz | 15 dB | 20.97 dB | schematic |
| adapted CTLE code and tap against the best model eye | 1 step | 3 and 5 steps (missed, pending) | model |
| adaptation time | 4,000 words | 3,633 words | model |
| idle exit and errors after it, logic driving pd | 32 words, 0 | 21 words, 0 in 16,000 bits | model |
| energy per bit at tt (stretch) | 12 pJ/bit | 12.48 pJ/bit (missed) | extracted dfe_half and rx_logic's routed power |
| data level at the adapted codes | 150 to 250 mV | 155.2 to 306.5 mV (missed at ss_hot) | model |
| detector ratio of a fixed input over the corners | 0.95 to 1.25 dB | 1.101 to 1.385 dB (missed at ss_cold) | schematic |
| lane deck CPU time at tt | 400 s | 142.4 s | ngspice's own resource use |
| rx_logic setup and hold slack, ss_n40C_1v60 and ff_n40C_1v95, 5 % derate | 0 ns | setup 0.023 ns at ss_n40C_1v60, others 0.043 to 0.297 ns | OpenROAD flow, routed and extracted |
| rx_logic detailed routing violations | 0 | 0 | OpenROAD flow |

The energy adds the analog lane's supply in the deck (9.99 pJ/bit at tt) and rx_logic's recorded 3.99 mW
(2.49 pJ/bit), which the flow bench of the same run reproduced to 0.00 % at the typical Liberty corner (its
report_power with the routed parasitics and the activity of a gate-level run), so the stretch row is missed
after three recorded attempts (Design failures, Energy). The 800 MHz front end's flops and clock tree take
most of the logic's power. The
detector sleeps in data (0.43 mW against 1.72 mW awake) and wakes within 992.5 ns from det_pd and 1082.5 ns at
power-up, inside the logic's waits of 128 words before tracking votes and of a 96-word wake with a 48-word
settle before calibration. The adaptation per channel, adapted against best (CTLE/tap), at ss_hot, the corner
of the largest CTLE miss: 6 dB 8/0 against 6/0, 8 dB 8/2 against 9/2, 10 dB 9/0 against 9/1, 12 dB 10/0
against 9/2, 14 dB 12/0 against 10/0, 16 dB 13/0 against 10/0. The best eye is the largest opening over the
data level, and the adaptation rows are missed after three recorded attempts (Design failures, section
Adaptation). The chain's headroom over the data level (summer_headroom, 1.598 at ss_cold against 1.6) and the
detector's ratio at ss_cold are missed after three recorded attempts as well.

The logic's bench passes 21 cases and fails 1 (the training case, the same adaptation miss), with no unknown
output after reset. rx_logic goes through the stock OpenROAD flow on sky130hd (`flow/run.py`, the bench
flow) with the slow and fast corners and a 5 % derate. It routes with no violation and meets setup and
hold at both corners, with 0.023 ns of setup slack left at ss_n40C_1v60 on the slicer inputs, and the flow
bench took 629 s of wall time on four threads. The whole CI run took 21 minutes 55 seconds on 8 cores,
and 24 minutes 56 seconds for commit f36823b, which changes only the ctle deck and documents and gave the
same figures. The model adds the noise of the termination, CTLE, summer and slicer and the jitter of
clk_buf from .noise runs at each corner and draws a bathtub of the 16 dB channel
(doc/img/bathtub.png). At tt it assumes 1.50 mV rms of noise at the summer output and 0.13 ps rms of random
jitter, and its BER estimate at the eye centre is far below 1e-100 at every corner, which says only that
device noise does not limit this eye. signoff/pending lists every row that is not met, with its reason. The
datasheet gives each figure with its corner.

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
