Crossed corners
===============

The four signed-off corners tie the passives to the transistors (resistors and capacitors high at the slow
corners and low at the fast one) and the supply to the temperature. The specification's ranges allow other
combinations: a supply of 1.71 to 1.89 V, a temperature of -40 to 100 °C, the tt, ss or ff process, and
resistors and capacitors low, typical or high together. Four crossings of these ranges are run outside CI on
the shortest bench of each block. They are defined in ``benches/crossed.toml``, which includes
``signoff/lane.toml`` and adds only corners, so every bench and row of the lane applies unchanged.

Corners
-------

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - VDD (V)
     - Temperature (°C)
     - Resistors and capacitors
     - Stress
   * - ss_cold_rc_typical
     - slow
     - 1.71
     - -40
     - typical
     - slow transistors at the low supply without the high passives of the signed slow corners
   * - ff_hot_low_supply
     - fast
     - 1.71
     - 100
     - low
     - fast transistors at the low supply and high temperature
   * - ss_cold_rc_low
     - slow
     - 1.71
     - -40
     - low
     - slow transistors against fast passives
   * - ff_cold_rc_high
     - fast
     - 1.89
     - -40
     - high
     - fast transistors against slow passives

The two crossings of passives against transistors take the supply and temperature that widen the gap. At
ss_cold_rc_low the low supply and -40 °C give the highest thresholds and the least headroom, while the low
passives put every RC zero and pole at its highest frequency and raise the constant-gm currents. At
ff_cold_rc_high the high supply and -40 °C give the strongest transistors, while the high passives put the RC
zeros and poles at their lowest frequency and lower the constant-gm currents.

Benches
-------

.. list-table::
   :header-rows: 1

   * - Block
     - Bench
   * - rx_term
     - return_loss
   * - ctle_stage
     - ctle
   * - dfe_half (extracted), tap_dac
     - summer
   * - dfe_half (extracted)
     - slicer
   * - det_bpf, det_power
     - detector, detector_tone, detector_supply
   * - thr_dac
     - detector_dac
   * - bias
     - wake
   * - clk_buf
     - clock

``.venv/bin/python benches/crossed.py`` runs every bench at every crossed corner, one run at a time, through
``signoff sim benches/crossed.toml BENCH --corner NAME``. It writes ``build/crossed/summary.csv`` and
``build/crossed/summary.md``, with a line for each printed figure (bench, corner, figure, value, row and limit,
verdict), prints the table and exits 1 if anything failed. ``--bench`` and ``--corner`` narrow the run.
``--config`` and ``--output`` run the same benches at other corners, for example the signed ones with
``--config signoff/lane.toml``. ``--reference`` adds the span of each figure in an earlier summary, and
``--summary`` tables an earlier summary again without running. A whole run takes about 50 minutes of one
core, more than half of it in the detector and CTLE benches.

A row without a corners list holds at every crossing. A row that the specification places at the slow corner
(listed at ss_hot and ss_cold) holds at the ss crossings and is shown as not held at the ff crossings. Rows at
tt alone are not held. A bench that does not run, prints a line that is not a figure, or leaves out the figure
of a row that holds there fails.

Results
-------

The figures below come from ``benches/crossed.py`` on the schematics of commit f229524 (the lane after the
first gain staging). The summer and wake benches were run again with ``benches/crossed.py --bench summer
--bench wake`` on commit 18a3ff5, after the summer's lvt pair and the dLev reference taps changed, and their
figures are from that run; the summer's figures at the signed corners are from its own bench on the same
circuits. The detector and CTLE benches were run again after the detector's own power-down was added, and
their results are given in their own section below. The spans of the signed corners come from the same script
with ``--config signoff/lane.toml`` at tt, ss_hot, ss_cold and ff_cold on the same circuits. Every figure is
from a transistor schematic with wire loads. The model and lane benches were not run at the crossings.

Apart from the detector and CTLE rows of the section below, no row fails at any crossing. Every other row
that holds there passed, and the closest are listed below.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst crossing
     - Value
     - Worst signed corner
   * - return_loss
     - at least 15 dB
     - ss_cold_rc_low
     - 20.8 dB
     - 20.97 dB (ff_cold)
   * - precharge_settle
     - at most 128 µs
     - ff_cold_rc_high
     - 102.5 µs
     - 109.1 µs (ss_hot)
   * - summer_compression
     - at least 400 mV
     - ff_hot_low_supply
     - 411.8 mV
     - 573.7 mV (ss_cold)
   * - summer_cm_low
     - at least 1.0 V
     - ff_hot_low_supply
     - 1.048 V
     - 1.075 V (ss_hot)
   * - summer_time_constant
     - at most 65 ps
     - ff_cold_rc_high
     - 36.72 ps
     - 29.6 ps (tt)
   * - tap_settle
     - at most 150 ps
     - ss_cold_rc_typical
     - 72.11 ps
     - 77.7 ps (ss_hot)
   * - slicer_resolution
     - at most 350 ps
     - ss_cold_rc_typical
     - 236.4 ps
     - 241.3 ps (ss_cold)
   * - wake_bias, wake_ctle, wake_summer
     - at most 200 ns
     - ff_cold_rc_high
     - 64.1 ns (wake_ctle)
     - 66.3 ns (wake_ctle, ss_hot)

The summer's compression point falls to 411.8 mV at ff_hot_low_supply, against 573.7 to 603.8 mV at the signed
corners, and its output common mode is lowest there too (1.048 V). Both rows hold; the cause of the drop was not
looked into.

Several figures without a row leave the span of the signed corners by more than the signed corners spread.

.. list-table::
   :header-rows: 1

   * - Bench, figure
     - Crossing
     - Value
     - Signed span
     - Diagnosis
   * - summer, summer_gain_db
     - ff_hot_low_supply, ff_cold_rc_high
     - -4.51 and -2.64 dB
     - -3.66 to -3.25 dB
     - The gain spreads over 1.9 dB at the crossings against 0.41 dB at the signed corners, which takes most of
       the data-level window (150 to 250 mV). The loads and the degeneration are like resistors, so the spread
       points at the pair's 1/gm in series with the degeneration, which follows the transistors rather than the
       passives.
   * - summer, tap_full_mv
     - ss_cold_rc_low, ff_cold_rc_high
     - 65.7 and 128.3 mV
     - 87.0 to 98.4 mV
     - The tap step (2.12 to 4.14 mV) follows the tap current times the load resistor, and the two move
       together at the signed corners but apart at the crossings. The tap range at ss_cold_rc_low must still
       reach the largest best tap with three codes to spare.
   * - summer, output_cm_min_v
     - ff_hot_low_supply
     - 1.067 V
     - 1.096 to 1.285 V
     - The constant-gm tail current is highest with low resistors at 100 °C, and the load drop grows with it.
   * - clock, vr_load_shift_mv
     - ff_hot_low_supply
     - 8.19 mV
     - 1.63 to 2.43 mV
     - The dLev references move with the ladder current at 1.71 V and 100 °C, so their buffers lose gain there.
       The bias unit currents reach 66.6 µA (49.7 to 52.3 µA at the signed corners).

The logic clock stays inside its window at every crossing. ckd rises 817 to 941 ps after ck_e and falls 830 to
962 ps after ck_o, inside the span of the signed corners (817 to 979 ps), because clk_buf holds no passive.

Drawn dfe_half
--------------

The summer and slicer benches simulate the extracted dfe_half once it is drawn, so both were run again with
``benches/crossed.py --bench summer --bench slicer`` on commit 7ad5f1b. Every row that holds at the crossings
passed. The slicer row is held at the two ss crossings only.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - ss_cold_rc_typical
     - ff_hot_low_supply
     - ss_cold_rc_low
     - ff_cold_rc_high
   * - summer_time_constant
     - at most 65 ps
     - 20.3 ps
     - 23.1 ps
     - 18.5 ps
     - 27.0 ps
   * - tap_settle
     - at most 150 ps
     - 93.3 ps
     - 70.6 ps
     - 89.5 ps
     - 74.0 ps
   * - summer_compression
     - at least 400 mV
     - 601.9 mV
     - 433.0 mV
     - 616.8 mV
     - 612.4 mV
   * - summer_cm_low, summer_cm_high
     - 1.0 to 1.45 V
     - 1.176 to 1.179 V
     - 1.048 to 1.104 V
     - 1.174 to 1.177 V
     - 1.301 to 1.305 V
   * - slicer_resolution
     - at most 350 ps
     - 305.3 ps
     - 226.8 ps (not held)
     - 301.5 ps
     - 188.0 ps (not held)

Detector and CTLE with the detector's power-down
------------------------------------------------

Both benches were run again at every crossing on commit dc878b3, with the detector's own power-down in place
(schematic, ``benches/crossed.py --bench detector --bench ctle``). The CTLE bench loads the second stage with
the whole detector, awake and asleep, and each judged figure is the worse of the two states. The detector
bench also gave the detector's supply current with PRBS7 on its inputs and the word clock running, which the
detector_supply bench now gives.

.. list-table::
   :header-rows: 1

   * - Crossing
     - tone_peak_interior (at least 2 codes)
     - detector_ratio_corners (0.95 to 1.25 dB)
     - detector_ratio_amplitude (within 0.15 dB)
     - Supply awake, asleep (µA)
   * - ss_cold_rc_typical
     - 6
     - 1.286 dB (fails)
     - -0.113 dB
     - 853.6, 316.3
   * - ff_hot_low_supply
     - 6
     - 0.302 dB (fails)
     - 0.021 dB
     - 1058.2, 237.3
   * - ss_cold_rc_low
     - 5
     - 1.173 dB
     - -0.117 dB
     - 846.1, 252.5
   * - ff_cold_rc_high
     - 5
     - 1.339 dB (fails)
     - -0.099 dB
     - 928.6, 258.7

The ratio misses at ss_cold_rc_typical and ff_cold_rc_high are the same drift as at the signed ss_cold
corner, where the band-pass gain and Q rise because the band node's loss fed back from the quadrature loop
does not follow the resistors. At ff_cold_rc_high the constant-gm reference also gives the pairs more gm
against the resistors than at tt. At ff_hot_low_supply the band-pass Q falls to 1.77 and the tone power to
4.18 mV, with an idle offset of -0.09 mV. There the quadrature loads run close to the edge of saturation, so
their output conductance almost doubles, and the pairs' gm falls against the resistors. Design failures,
Detector gives the analysis and three attempts at each crossing, none of which holds the row. The detector
bench at ff_hot_low_supply on commit ded9771 gave the same 0.302 dB. All three misses are listed in
signoff/pending. The power-down moved none of the three rows' figures. Other detector figures that leave the
signed span are the references at ss_cold_rc_low (vidle 0.723 V, vtop 0.755 V, a DAC DNL of -0.345 LSB) and
the tone power at ff_cold_rc_high (21.52 mV with a Q of 2.47).

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - ss_cold_rc_typical
     - ff_hot_low_supply
     - ss_cold_rc_low
     - ff_cold_rc_high
   * - ctle_boost_lowest
     - at most 1 dB
     - 0.101 dB (awake)
     - -0.145 dB (not held)
     - -0.046 dB (awake)
     - 0.027 dB (not held)
   * - ctle_boost_highest
     - at least 12 dB
     - 16.34 dB (asleep)
     - 13.48 dB (not held)
     - 13.81 dB (asleep)
     - 18.22 dB (not held)
   * - ctle_step_largest
     - at most 1.5 dB
     - 1.339 dB
     - 1.385 dB (not held)
     - 1.503 dB (fails)
     - 1.308 dB (not held)
   * - ctle_step_uniform_low, ctle_step_uniform_high
     - 1.0 to 1.4 dB
     - 0.716 to 1.339 dB (fails)
     - 0.460 to 1.385 dB (not held)
     - 0.449 to 1.503 dB (fails)
     - 0.964 to 1.308 dB (not held)
   * - ctle_dc_gain_stage1, ctle_dc_gain_stage2
     - -0.752 to 0.248, -0.784 to 0.216 dB
     - -0.234, -0.361 dB
     - -0.451, -0.507 dB
     - -0.330, -0.471 dB
     - -0.146, -0.264 dB
   * - ctle_output_pole
     - at least 2.5 GHz
     - 3.532 GHz
     - 3.908 GHz
     - 4.109 GHz
     - 3.187 GHz
   * - ctle_stage1_linear
     - at most 0.2 dB
     - 0.089 dB
     - 0.070 dB
     - 0.077 dB
     - 0.090 dB

The detector's state moves the boost of every code by about the same amount, 0.05 to 0.14 dB (higher awake),
so the steps, the DC gains and the compression stay within 0.002 dB of each other and the output pole moves
by at most 16 MHz. The misses are the CTLE's own. At both ss crossings the lower passives put the degeneration
zero higher, so the low codes sit deeper in the region where the boost grows with the square of the
capacitance. The steps then rise from the first code to the last (0.449 to 1.503 dB at ss_cold_rc_low, 0.716
to 1.339 dB at ss_cold_rc_typical, ``signoff sim benches/crossed.toml ctle`` on commit ded9771), while at
ss_hot they shrink towards the top code. The smallest step at ss_cold_rc_typical is the first one, at 0.68 of
its ss_cold value. Design failures, CTLE gives three attempts, none of which holds the rows.

CI
--

ff_hot_low_supply is the crossing that matters most. It moves the most figures outside the signed span, among
them the detector's tone power, band-pass Q and ratio and the summer's gain and output common mode, all of which the
model bench turns into adaptation rows. If it joins ``signoff/lane.toml``, every row without a corners list
runs there as well. ss_cold_rc_low comes next, for the CTLE steps and the tap range.
