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

The table gives the worst figure over the corners of each row, from ``signoff run signoff/lane.toml`` (the
whole run that CI makes). The channels are the project's own RLGC models and no compliance with a standard is
claimed. A transistor run of a few hundred bits proves no low error rate, and ngspice's devices carry no noise
in transient, so the error rows give the count of bits compared and no rate.

.. list-table::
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
     - 574.7 mV
     - ss_hot
     - schematic
   * - summer output eye width
     - at least 0.4 UI
     - 0.703 UI
     - ss_cold
     - schematic
   * - model eye height against transistors
     - at most 20 %
     - 2.1 %
     - ss_hot
     - model and schematic
   * - model sampling margin against transistors
     - at most 20 %
     - 4.4 %
     - ff_cold
     - model and schematic
   * - CTLE boost at 800 MHz, code 0
     - at most 1 dB
     - -0.36 dB
     - ss_hot
     - schematic
   * - CTLE boost at 800 MHz, code 15
     - at least 12 dB
     - 14.32 dB
     - ss_hot
     - schematic
   * - CTLE largest and smallest step
     - 1.5 dB and 0 dB
     - 1.38 dB and 0.52 dB
     - ss_hot
     - schematic
   * - slicer, 15 mV resolved
     - at most 350 ps
     - 241.4 ps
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
     - 8 steps (missed)
     - ss_cold
     - model
   * - adapted tap against the best model eye
     - within 1 step
     - 23 steps (missed)
     - ss_cold
     - model
   * - adaptation time
     - at most 4,000 words
     - 3,560 words
     - ff_cold
     - model
   * - idle exit, balanced line or zero differential
     - at most 32 words, no errors in 16,000 bits
     - 21 words, 0 errors
     - all
     - model
   * - wake after pd falls (CTLE)
     - at most 200 ns
     - 71.2 ns
     - ss_hot
     - schematic
   * - energy per bit, stretch
     - at most 12 pJ/bit
     - 7.86 pJ/bit
     - tt
     - schematic

At tt the lane bench (``signoff sim signoff/lane.toml lane --corner tt``) trained on the model to CTLE
code 15, tap 0 and dLev 62, and the transistor lane then showed an eye of 435.2 mV and 0.766 UI with a
sampling margin of 217.1 mV, against 436.1 mV and 216.7 mV from the model. The eye is shown in
``doc/img/lane_eye_tt.png`` and the CTLE loop in ``doc/img/training_tt.png``, both made by
``benches/plot_lane.py`` from that run's folder.

Power
-----

The block benches give the supply power of each block at tt (schematic). The lane bench measures the whole
lane's supply, 7.86 pJ/bit or 12.6 mW.

.. list-table::
   :header-rows: 1

   * - Block
     - Power at tt (mW)
     - Bench
   * - rx_term and common mode
     - 0.18
     - return_loss
   * - CTLE, two stages
     - 4.19
     - ctle
   * - detector with its DACs and comparators
     - 1.79
     - detector
   * - summers, two
     - 3.2
     - summer
   * - slicers, four
     - 1.9
     - slicer
   * - clock buffers
     - 1.73
     - clock
   * - bias
     - 0.49
     - clock

Simulation cost
---------------

The transistor deck of the lane at tt (220 bit times after a 2.5 ns rest, a 10 ps step ceiling) took
350.5 CPU seconds in the lane bench of the CI run (``.ci/run`` in a fresh clone), against a budget of 400,
and 381.5 CPU seconds in the earlier ``signoff sim`` run above on a busier machine. The 16 dB channel alone
takes 3.7 CPU seconds in its vector-fit form (Channels, section "CPU time and choice of form"). That CI run
took 10 minutes 54 seconds of wall time on 8 cores (64 CPU minutes), of which ``signoff run`` took 590 s.
