jolt-board-rx datasheet
=======================

jolt-board-rx is a 1.6 Gb/s NRZ receiver lane in SKY130 at 1.8 V. An on-die 100 ohm termination feeds two
source-degenerated CTLE stages that share a 4-bit code, decoded by the logic into 15 capacitor lines so that
every step is close to 1.1 dB. The CTLE output drives two half-rate DFE paths, each
a current-summing summer with one direct-feedback tap, a StrongARM data slicer and a StrongARM error slicer,
and the Nyquist detector. The detector is a Gm-C band-pass at 800 MHz, a low-pass at about 150 MHz, a MOS
squarer against an idle squarer, an RC integrator and two comparators. The training logic calibrates the
detector on a clock tone, sets the thresholds at a fraction of the low-band power, steps the CTLE code until
the Nyquist power lies inside the dead band, and adapts the tap and dLev by sign-sign LMS. The CTLE and
summer tails are biased from a constant-gm reference on res_high_po, so their gains follow ratios of like
resistors over the corners.

Every circuit is a hand-written SPICE subcircuit on the kit's devices, in analog/. Nothing is drawn yet,
so every transistor figure below comes from the schematic with junction areas and estimated wire loads.

Pins
----

The lane is the subcircuit ``lane`` in analog/lane.sp.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - pad_p, pad_n
     - in
     - line input, AC coupled on the board (100 nF a side), 200 fF of pad capacitance each
   * - clk0, clk180
     - in
     - 800 MHz clock phases, rail to rail, placed at the eye centre that the model predicts
   * - iref
     - in
     - 50 uA reference current, sourced from VDD into the pin
   * - cm_fast
     - in
     - precharge of the input common mode after reset
   * - pd
     - in
     - idle: CTLE, detector and summer tails off, slicer clocks stopped
   * - ct1 to ct15
     - in
     - CTLE element lines from ctle_therm of rx_logic, shared by both stages, line k high from code k up
   * - tp0 to tp4, dl0 to dl5
     - in
     - DFE tap and dLev codes
   * - t0 to t3, tsel, lfsel
     - in
     - detector trim, tone select and low-band select
   * - h0 to h7, l0 to l7, wck
     - in
     - detector thresholds and the 100 MHz comparator clock
   * - d_e, db_e, d_o, db_o
     - out
     - data slicer latches of the even and odd paths
   * - e_e, eb_e, e_o, eb_o
     - out
     - error slicer latches
   * - det_hi, det_lo
     - out
     - detector decisions (det_hi above thr_hi, det_lo below thr_lo)
   * - ckd, ckdb
     - out
     - free-running 800 MHz clock for the logic, also in idle; ckd rises 0.82 to 0.98 ns after ck_e and
       falls as long after ck_o
   * - VDD, VSS
     - supply
     - 1.8 V ±5 %

Operating conditions
--------------------

The lane is signed off at four corners.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - VDD (V)
     - Temperature (°C)
     - Resistors and capacitors
   * - tt
     - typical
     - 1.80
     - 27
     - typical
   * - ss_hot
     - slow
     - 1.71
     - 100
     - high
   * - ss_cold
     - slow
     - 1.71
     - -40
     - high
   * - ff_cold
     - fast
     - 1.89
     - -40
     - low

During idle the far end must send balanced data or hold zero differential at an unchanged common mode.
A line parked at a constant level charges the coupling capacitors (a time constant of about 10 µs), and the
model then gives 116 errors in the 1,000 words after idle on the 16 dB channel at tt.

Performance
-----------

The table gives the worst figure over the corners of each row, from ``signoff run signoff/lane.toml`` in a
clean-clone CI run (``.ci/run``) of the present design, on commit 6824d91. The channels are the project's own
RLGC models and no compliance with a standard is claimed. A transistor run of a few hundred bits proves no low
error rate, and ngspice's devices carry no noise in transient, so the error rows give the count of bits
compared and no rate. Nothing is drawn yet, so every transistor figure comes from the schematic with junction
areas and estimated wire loads.

.. list-table:: Rows of the specification
   :header-rows: 1

   * - Row
     - Limit
     - Worst figure
     - Corner
     - Source
   * - PRBS7 errors, 16 dB channel, logic-found codes
     - 0
     - 0 in 183 bits at every corner
     - all
     - schematic
   * - summer output eye height, 16 dB channel
     - at least 80 mV
     - 322.6 mV
     - ss_cold
     - schematic
   * - summer output eye width
     - at least 0.4 UI
     - 0.859 UI
     - ss_hot
     - schematic
   * - model eye height against transistors
     - at most 20 %
     - 2.62 %
     - ss_hot
     - model and schematic
   * - model sampling margin against transistors
     - at most 20 %
     - 4.47 %
     - ff_cold
     - model and schematic
   * - CTLE boost at 800 MHz, code 0
     - at most 1 dB
     - 0.478 dB
     - ss_hot
     - schematic
   * - CTLE boost at 800 MHz, code 15
     - at least 12 dB
     - 17.71 dB
     - ss_hot
     - schematic
   * - CTLE largest and smallest step
     - 1.5 dB and above 0 dB
     - 1.262 dB and 1.026 dB
     - ss_cold, ss_hot
     - schematic
   * - slicer, 15 mV resolved
     - at most 350 ps
     - 241.3 ps
     - ss_cold
     - schematic
   * - slicer offset sigma, 30 samples
     - at most 8 mV
     - 6.37 mV
     - tt
     - schematic
   * - differential return loss to 800 MHz
     - at least 15 dB
     - 20.97 dB
     - ff_cold
     - schematic
   * - adapted CTLE code against the best model eye
     - within 1 step
     - 3 steps (missed)
     - ss_hot
     - model
   * - adapted tap against the best model eye
     - within 1 step
     - 5 steps (missed)
     - ff_cold
     - model
   * - adaptation time
     - at most 4,000 words
     - 3,556 words
     - ff_cold
     - model
   * - idle exit, balanced line or zero differential
     - at most 32 words, no errors in 16,000 bits
     - 21 words, 0 errors
     - all
     - model with the logic driving pd
   * - energy per bit, stretch
     - at most 12 pJ/bit
     - 10.23 pJ/bit
     - tt
     - schematic

.. list-table:: Rows of the design (gain staging, detector, clocks)
   :header-rows: 1

   * - Row
     - Limit
     - Figures at tt, ss_hot, ss_cold, ff_cold
     - Source
   * - data level at the adapted codes, fewest and most over the channels
     - 150 to 250 mV
     - 176.3 to 221.6, 239.4 to 334.7 (missed), 185.6 to 235.1, 152.5 to 189.9 mV
     - model
   * - chain's 1 dB compression over the largest data level
     - at least 1.6
     - 1.862, 1.560 (missed), 1.583 (missed), 1.882
     - model
   * - dLev full scale over the largest data level
     - at least 1.25
     - 2.100, 1.367, 1.949, 2.438
     - model
   * - tap codes above the largest best tap
     - at least 3
     - 29, 27, 27, 30
     - model
   * - P r (1 + d) over the threshold DAC full scale
     - at most 90 %
     - 60.2, 66.8, 69.5, 56.3 %
     - model
   * - CTLE DC gain, stage 1 and stage 2
     - within 0.5 dB of tt (-0.252 and -0.284 dB)
     - -0.252 and -0.380, -0.109 and -0.192, -0.158 and -0.275, -0.324 and -0.451 dB
     - schematic
   * - CTLE steps at the slow corners
     - 1.0 to 1.4 dB
     - 1.026 to 1.195 (ss_hot), 1.059 to 1.262 dB (ss_cold)
     - schematic
   * - CTLE output pole with its load
     - at least 2.5 GHz
     - 3.46, 2.87, 3.11, 4.22 GHz
     - schematic
   * - summer 1 dB compression, output
     - at least 400 mV
     - 591.6, 597.1, 573.7, 603.8 mV
     - schematic
   * - summer output common mode over the tap codes
     - 1.0 to 1.45 V
     - 1.216 to 1.227, 1.075 to 1.126, 1.169 to 1.172, 1.291 to 1.295 V
     - schematic
   * - detector ratio of a fixed PRBS7 input
     - 0.95 to 1.25 dB
     - 1.101, 1.102, 1.385 (missed), 1.109 dB
     - schematic
   * - that ratio from full to half amplitude
     - within 0.15 dB
     - -0.068, -0.022, -0.071, -0.097 dB
     - schematic
   * - tone peak codes from the end of the trim range
     - at least 2
     - 6, 2, 4, 2
     - schematic
   * - logic clock edge after the slicer edge it samples
     - 750 to 1050 ps
     - 883 to 898, 972 to 979, 941 to 962, 817 to 830 ps
     - schematic
   * - front end setup and hold slack, ss_n40C_1v60 and ff_n40C_1v95, 5 % derate
     - at least 0
     - setup 0.009 and 0.287 ns, hold 0.173 and 0.051 ns
     - OpenSTA on the synthesised netlist

The best model eye is the CTLE code and tap with the largest opening ratio, the inner opening over the data
level at the same instant (Link model, section Eye). The adaptation per channel is given below at tt, at the
corner of the largest CTLE miss (ss_hot) and at the corner of the largest tap miss (ff_cold), from the model
bench of the same CI run.

.. list-table:: Adapted and best codes (CTLE/tap)
   :header-rows: 1

   * - Channel (dB)
     - tt adapted
     - tt best
     - ss_hot adapted
     - ss_hot best
     - ff_cold adapted
     - ff_cold best
   * - 6
     - 9/0
     - 9/0
     - 8/3
     - 9/4
     - 11/2
     - 12/1
   * - 8
     - 10/4
     - 11/2
     - 8/0
     - 8/0
     - 12/5
     - 14/0
   * - 10
     - 11/2
     - 11/1
     - 10/0
     - 8/1
     - 13/1
     - 14/0
   * - 12
     - 12/0
     - 11/2
     - 11/0
     - 9/0
     - 14/0
     - 14/0
   * - 14
     - 13/0
     - 12/0
     - 12/0
     - 9/1
     - 15/0
     - 14/0
   * - 16
     - 14/0
     - 12/0
     - 13/0
     - 10/0
     - 15/0
     - 15/0

The adaptation rows are missed after three recorded attempts (Design failures, section Adaptation). On the
model at tt the detector's ratio at the best code spreads 6.1 dB over the channels while one CTLE step moves
it by about 1.2 dB, and on the short channels the opening ratio varies by 1 % over six codes, so no single
target lands every channel within one code of the best eye.

At tt the lane bench trained on the model to CTLE code 14, tap 0 and dLev 26, and the transistor lane then
showed 0 errors in 183 bits, an eye of 296.3 mV and 0.906 UI and a sampling margin of 142.3 mV, against
292.6 mV and 144.4 mV from the model. The plots ``doc/img/lane_eye_tt.png`` and ``doc/img/training_tt.png``
were made by ``benches/plot_lane.py`` from that run's folder.

Power
-----

The block benches give the supply power of each block at tt (schematic, the CI run above). The lane bench
measures the whole lane's supply, 10.23 pJ/bit at 1.6 Gb/s.

.. list-table::
   :header-rows: 1

   * - Block
     - Power at tt (mW)
     - Bench
   * - rx_term and common mode
     - 0.18
     - return_loss
   * - CTLE, two stages
     - 5.51
     - ctle
   * - detector with its DACs and comparators
     - 1.81
     - detector
   * - summers, two
     - 5.77
     - summer
   * - slicers, four
     - 1.84
     - slicer, ss_hot
   * - clock buffers
     - 1.83
     - clock
   * - bias
     - 0.53
     - clock

The slicer bench runs at the slow corners only, so the slicers' figure is four times its ss_hot figure of
0.459 mW. The CTLE takes more than the 4.3 mW of the plan, because its tails carry 16 units a side so that
stage 1 stays linear with the shorter loads that keep its output pole above 2.5 GHz. Each summer carries 15
tail units a side (1.5 mA at tt) for the chain's headroom at the slow corners, which took the energy from
9.11 to 10.23 pJ/bit.

Simulation cost
---------------

The transistor deck of the lane (220 bit times after a 2.5 ns rest, a 10 ps step ceiling) took 748 CPU
seconds at tt, 743 at ss_hot, 557 at ss_cold and 553 at ff_cold in the lane benches of the clean-clone CI
run, against a budget of 400 at tt, which it misses. Run alone, the tt deck took 491 s; a 20 ps ceiling took
it to 345 s but moved the sampling margin by 3.5 %, so the 10 ps ceiling stays (Design failures, Lane
bench). The 15 capacitor elements of each CTLE stage and the
clock's delay chain added devices to a deck whose cost grows with its device count. Moving the CTLE decoder
from the stages into the logic took the tt deck from 966 to 778 CPU s on a loaded machine. The deck runs with
a current tolerance of 10 pA, because with the default 1 pA the tt deck stopped on a 1e-23 s time step at the
end of a clock edge (Design failures, Lane bench). The 16 dB channel alone takes 3.7 CPU seconds in its
vector-fit form (Channels, section "CPU time and choice of form"). The model bench took 194 to 221 CPU s at
each corner against its budget of 240. The CI run took 27 minutes 2 seconds of wall time on 8 cores.
