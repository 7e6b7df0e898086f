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
   * - det_bpf, det_power, vdac
     - detector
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
``--summary`` tables an earlier summary again without running. A whole run takes about 45 minutes of one
core, half of it in the detector bench.

A row without a corners list holds at every crossing. A row that the specification places at the slow corner
(listed at ss_hot and ss_cold) holds at the ss crossings and is shown as not held at the ff crossings. Rows at
tt alone are not held. A bench that does not run, prints a line that is not a figure, or leaves out the figure
of a row that holds there fails.

Results
-------

The figures below come from ``benches/crossed.py`` on the schematics of commit f229524 (the lane after the
first gain staging), with the CTLE bench rerun alone on the same circuits after the script learnt to read
signoff's shortened figure list. The summer and wake benches were run again with ``benches/crossed.py --bench
summer --bench wake`` on commit 18a3ff5, after the summer's lvt pair and the dLev reference taps changed, and
their figures are from that run; the summer's figures at the signed corners are from its own bench on the same
circuits. The detector was run again on the present detector (after its
band, low-pass and squarer changes) with ``benches/crossed.py --bench detector``, and its results are given
in their own section below; the detector figures in the first two tables are from f229524. The spans of the signed corners come from the same script with
``--config signoff/lane.toml`` at tt, ss_hot, ss_cold and ff_cold on the same circuits. Every figure is from a
transistor schematic with wire loads. The model and lane benches were not run at the crossings.

No row fails at any crossing. Every row that holds there passed, and the closest are listed below.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst crossing
     - Value
     - Worst signed corner
   * - ctle_step_largest
     - at most 1.5 dB
     - ss_cold_rc_low
     - 1.500 dB
     - 1.259 dB (ss_cold)
   * - ctle_boost_highest
     - at least 12 dB
     - ss_cold_rc_low
     - 13.97 dB
     - 17.73 dB (ss_hot)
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
   * - tone_peak_interior
     - at least 2 codes
     - ss_cold_rc_low, ff_cold_rc_high
     - 5 codes
     - 2 codes (ss_hot, ff_cold)
   * - wake_bias, wake_ctle, wake_summer
     - at most 200 ns
     - ff_cold_rc_high
     - 64.1 ns (wake_ctle)
     - 66.3 ns (wake_ctle, ss_hot)

The CTLE's largest step at ss_cold_rc_low sits exactly on its limit, and its top boost is below the span of
the signed corners (14.04 to 18.35 dB) at ss_cold_rc_low and at ff_hot_low_supply (13.61 dB, where the row is
not held). The boost at code 15 follows the degeneration resistor and capacitors, and low passives move the
zero up, so the steps near the top of the code range grow while the top boost falls. On the CTLE before the
gain staging, the same crossing gave 9.17 dB against the 12 dB row. The signed ff_cold corner has 1.545 dB for
its largest step, which the row does not hold there.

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
   * - detector, tone_power_mv
     - ff_hot_low_supply
     - 10.17 mV
     - 21.09 to 35.04 mV
     - The squarer gives 38.5 mV for 200 mV (46.4 to 91.9 at the signed corners) and the band-pass gain falls
       to -3.21 dB with a Q of 1.72. The idle offset rises to 2.74 mV (0.03 mV at most), a quarter of the
       tone power, so the calibration reads the tone and the low band against a shifted zero. The
       transconductors and the squarer run short of headroom at 1.71 V and 100 °C.
   * - detector, tone_power_mv
     - ff_cold_rc_high
     - 41.16 mV
     - 21.09 to 35.04 mV
     - High passives raise the band-pass Q to 2.36 and its gain to -0.43 dB, and the low-pass corner falls to
       131 MHz. The threshold DACs' full scale (vtop minus vidle, 171 mV here) must still hold P·r·(1 + d).
   * - detector, vidle_v and vtop_v
     - ss_cold_rc_low
     - 0.886 and 1.023 V
     - 1.057 to 1.241 and 1.218 to 1.385 V
     - Both references fall with the low resistors, and the DAC's DNL grows to -0.32 LSB (at most 0.084 at the
       signed corners).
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

Detector on the present design
------------------------------

The detector was run again at every crossing on commit 4d78bcb, after its top reference became a split-gate
squarer pair and its band-pass gained headroom (schematic, ``benches/crossed.py --bench detector --corner
NAME``, one crossing a run).

.. list-table::
   :header-rows: 1

   * - Crossing
     - tone_peak_interior (at least 2 codes)
     - detector_ratio_corners (0.95 to 1.25 dB)
     - detector_ratio_amplitude (within 0.15 dB)
   * - ss_cold_rc_typical
     - 6
     - 1.286 dB (fails)
     - -0.113 dB
   * - ff_hot_low_supply
     - 6
     - 0.302 dB (fails)
     - 0.021 dB
   * - ss_cold_rc_low
     - 5
     - 1.173 dB
     - -0.117 dB
   * - ff_cold_rc_high
     - 5
     - 1.339 dB (fails)
     - -0.099 dB

The ratio misses at ss_cold_rc_typical and ff_cold_rc_high are the same drift as at the signed ss_cold
corner (1.385 dB), where the band-pass gain and Q rise because the band node's loss fed back from the
quadrature loop does not follow the resistors (Design failures, Detector). At ff_hot_low_supply the bench
used to stop: the band node sat at 0.88 V in tone mode, with the forward tail and the tone pair out of
saturation, and leakage of the deselected squarer pair offset the integrator by 2.77 mV. With the shorter
band-pass load shift, the tone gates on a divider of the top line and off copies of the squarer pair on the
idle and top nodes, it completes with a tone power of 4.27 mV and an idle offset of -0.09 mV, but the
band-pass Q falls to about 1.77 and the ratio reads 0.302 dB. All three misses are listed in signoff/pending.

CI
--

ff_hot_low_supply is the crossing that matters most. It moves the most figures outside the signed span, among
them the detector's tone power and offset and the summer's gain and output common mode, all of which the
model bench turns into adaptation rows. If it joins ``signoff/lane.toml``, every row without a corners list
runs there as well. ss_cold_rc_low comes next, for the CTLE steps and the tap range.
