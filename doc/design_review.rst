Design review
=============

The lane plan was reviewed before design work by reviewers who had only the specification and the plan.
Each finding below was worked as a failing case, fixed in the plan, and is closed by the run named in the
last column. A later reading of the plan added the cases in the second table.

.. list-table:: Findings of the plan review
   :header-rows: 1

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - Band-pass trim cannot reach 800 MHz at ss_hot or ff_cold, so the tone peak lands on an end code
     - fatal
     - constant-gm bias on res_high_po, 4-bit trim in 6 % steps, full 16-code sweep, low-pass switched by the same code
     - row tone_peak_interior (bench detector, every corner; 2 codes to spare at ss_hot and ff_cold)
   * - A fixed dead band against a power that varies 6.4 times toggles the CTLE loop or pins it at code 7
     - serious
     - thresholds at P r (1 +/- d) with d a fraction, 8-bit threshold DACs
     - logic case test_threshold_range; model rows on every channel
   * - Model and transistors sample at different instants
     - serious
     - clock-buffer and summer delays characterised with real loads at each corner and carried by the model
     - lane bench rows model_eye_error and model_margin_error
   * - Common mode takes 0.8 ms to settle at power-up
     - serious
     - cm_fast precharge of about 100 ohm for 128 us after reset
     - logic case test_precharge; row precharge_settle (bench return_loss, 84 to 109 us with cm_fast, about 3.6 ms without)
   * - Idle during training resumes with untrained codes
     - serious
     - idle honoured only in the data state
     - logic case test_idle_during_training
   * - CTLE stage 1 tail leaves saturation at ss_cold
     - serious
     - common mode at 0.72 VDD, lvt input pair allowed
     - bench ctle prints stage1_compression_db at every corner (0.04 to 0.09 dB)
   * - Tap loop timed at an overdrive the slicer does not get
     - serious
     - budget at the 15 mV point, summer time constant at most 65 ps
     - rows slicer_resolution, tap_settle and summer_time_constant
   * - Low-band reference read off a rippling integrator
     - minor
     - every decision on data is the majority of 32 samples
     - model rows on every channel
   * - Wake count shorter than the tail settling
     - minor
     - 24-word wake
     - rows wake_bias, wake_ctle and wake_summer (bench wake); model idle rows
   * - Register bus through bitwise synchronisers, and PRBS lock on zeros
     - minor
     - bus synchronous to the word clock, checker never locks on an all-zero seed
     - logic cases test_registers and test_checker_zero_stream

.. list-table:: Cases from a second reading of the plan
   :header-rows: 1

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - A far end parked at a constant level during 100 us of idle charges the coupling capacitors, so the
       data that follows carries an offset that takes about 2,300 words to decay
     - serious
     - the far end sends balanced data or holds zero differential during idle, and the model's idle case
       carries the coupling capacitors' baseline
     - rows idle_resume, idle_errors (balanced) and idle_resume_zero_line, idle_errors_zero_line (zero
       differential); the model shows the constant-one case failing (Link model, section "Assumptions")
   * - The idle rows pass whatever time the analog blocks take to wake, because the model applies settled
       responses at once
     - serious
     - the model holds its decisions invalid for 200 ns after pd falls, and the transistors are held to that
     - rows wake_bias, wake_ctle and wake_summer (bench wake toggles pd on bias, CTLE and summer with their
       loads at every corner; 71 ns at worst)

The first lane's CI run showed the adaptation ranking gain rather than equalisation, the summer limiting and
the dLev and threshold DACs at their ends. The plan was revised (gain staging, ranges, the best eye as an
opening ratio, a detector that holds its ratio over the corners, the deserialiser's sampling instant) and
read once more against those figures, which gave the third table.

.. list-table:: Findings on the revised plan
   :header-rows: 1

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The data-level window (150 to 250 mV) is narrower than the gain spread over channels and corners,
       so dLev clamps again on the short channels at ss_cold
     - serious
     - constant-gm bias on res_high_po for the CTLE and summer tails, CTLE DC gain within 0.5 dB of tt,
       degenerated summer, DAC ranges sized from a sweep of every channel at every corner
     - rows data_level_low, data_level_high, summer_headroom, dlev_range, tap_range, threshold_range (model
       bench, every corner), ctle_dc_gain_stage1, ctle_dc_gain_stage2, summer_compression, summer_cm_low and
       summer_cm_high (ctle and summer benches); with the landing at the eye centre data_level_high and
       summer_headroom are met at every corner, and data_level_low is missed at tt and ff_cold at its first
       recorded attempt and listed in signoff/pending (clean-clone CI run of commit c0aa282)
   * - The band-pass trim step alone moves the ratio read for one CTLE output by about ±0.22 dB, more than the
       corner budget
     - serious
     - det_cal interpolates the tone peak from its two neighbours and corrects r by the known slope
     - logic case test_interpolation; rows detector_ratio_corners (detector bench, every corner), missed at
       ss_cold after three recorded attempts and listed in signoff/pending
   * - A dead band narrower than a CTLE step makes the loop toggle until timeout_ctle
     - serious
     - a window wider than the largest step at any corner (d = 12/64, 1.65 dB against 1.55 dB at ff_cold),
       the loop stopping at the first reversal on the higher code
     - logic cases test_ctle_cases and test_ctle_between_codes, and the planted fault logic_ctle_reversal
   * - One CTLE step of landing error costs 2 to 4 tap steps, and the loop reaches long channels from below
       and short ones from above
     - serious
     - nearly uniform CTLE steps (1.0 to 1.4 dB at the slow corners), a low-pass that tracks the band-pass,
       interpolated trim, the reversal rule, and the best tap at every code in the model log
     - rows ctle_step_uniform_low and ctle_step_uniform_high (ctle bench), adapted_ctle_code and adapted_tap
       (model bench, every channel and corner); adapted_ctle_code is met at every corner and adapted_tap is
       missed at ff_cold after six recorded attempts and listed with its analysis (Design failures, section
       Adaptation; clean-clone CI run of commit c0aa282)
   * - Sampling a slicer half a period after its edge leaves no setup time, and a hand-off between the two
       edges of the 800 MHz clock needs 0.96 ns in 0.625 ns
     - serious
     - rx_deser samples each stream on a ckd edge that clk_buf places about 0.9 ns after the slicer edge, and
       keeps each stream on its own edge up to the word load
     - rows logic_clock_early and logic_clock_late (clock bench, every corner) and front_end_setup_slow,
       front_end_hold_slow, front_end_setup_fast, front_end_hold_fast (OpenSTA on the synthesised front end)

The clean-clone CI run of the drawn lane missed the adaptation rows by up to 3 CTLE codes and 8 tap steps, and
most of the miss lay in how the model judged and trained rather than in the loop. The plan was revised (the
eye centre, the clock during training, the target's corner and loss terms, the detector's own power-down)
and read once more, which gave the fourth table.

.. list-table:: Findings on the revision after the drawn block
   :header-rows: 1

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - A corner term fitted at one corner is undetermined, because every channel there reads the same
       band-pass trim, so it would stay at zero exactly at the corners that it is meant for
     - serious
     - TILT holds a corner term on the interpolated trim position, fitted across corners by
       ``model.landing`` (python -m model.landing --fit)
     - rows adapted_ctle_code and adapted_tap (model bench, every channel and corner) with the bench's table of
       landed against best codes; tests/test_landing.py (a fit over two corners of different trim)
   * - A tilt by the low-band level carries the chain's gain spread: a chain 1 dB low reads the 6 dB
       channel as one about 3 dB longer
     - serious
     - the loss term multiplies the Nyquist band's code N read at the start code by the same DAC search, and
       the thresholds are (P r + N t)(1 ± d), so it follows the Nyquist-to-low-band ratio, which cancels the
       gains
     - logic cases test_tilt_thresholds and test_tilt_ctle_end_codes (the arithmetic with both signs, held
       at 0 and at the DAC's full scale, and the CTLE loop at codes 0 and 15); adaptation rows at every
       corner
   * - The tap was trained, judged and run at three clock phases, so LMS converged to an h1 that no eye of
       the trained codes has
     - serious
     - the bench clock sits at the eye centre of the start code in calibration and the CTLE loop, of the
       landed code with tap 0 in the tap loop's fast phase, and of the landed code and the tap in use after
       it, and the data, the idle cases and the lane deck run at that last phase
     - adaptation rows; model_eye_error and model_margin_error (lane bench, every corner); the lane bench
       stops if the trained data ran at another phase than its deck
   * - The neighbour comparison ran at the wrong clock and before the tap existed, and LMS holds the error
       slicer at 50 % ones, so its counts rank phase error rather than equalisation
     - serious
     - the comparison was dropped
     - adaptation rows

With these repairs the clean-clone CI run of commit c0aa282 met adapted_ctle_code at every corner (worst one
code, at ss_cold and ff_cold) and adapted_tap at tt, ss_hot and ss_cold, and missed adapted_tap at ff_cold by
two steps on the 10 dB channel, whose best eye lies 0.3 % above the landed code's (model). Training took at
most 3,809 words, and the logic bench passed its 24 cases.

With the specification built, the plan gained its later work (a second DFE tap, a 0.8 Gb/s mode and two more
drawn blocks). It was read against the present design and the model's own code on the typical-corner
parameters, and the built lane's tt deck was read as a designer would, which gave the fifth table. Findings
21, 22 and 24 concern the 0.8 Gb/s mode, which is not built yet (signoff/pending), so their runs are named
here and will cover them when that mode is built.

.. list-table:: Findings on the later-work plan and the built lane
   :header-rows: 1

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The two-tap best eye lies where one target, a ±30 mV second tap and one clock move cannot reach
       (2 to 3 CTLE codes above the one-tap best on five of six channels at tt, the 16 dB channel's clock
       249 ps from the tap-0 centre of its code)
     - serious
     - TARGET, dead band and TILT held as reset sets per tap mode and selected by tap2_off, a second tap of a
       sign and 5 bits at about 2 mV, and the clock move and tap loop repeated until the clock moves less
       than a model step, at most four times, with the words taken from a shorter trim search
     - rows adapted_ctle_code and adapted_tap in the two-tap mode, adapted_ctle_code_one_tap,
       adapted_tap_one_tap, adaptation_time_one_tap and tap2_range (model bench, every channel and corner);
       logic cases test_target_modes and test_tap2_off. On the built model the two-tap best code equals the
       one-tap best at tt and lies one code lower on four channels at ff_cold, so the two sets differ for
       another reason than the finding gave
   * - Halving the tails at 0.8 Gb/s breaks the chain's headroom, so the energy budget cannot be met as
       written
     - serious
     - rate-switched res_high_po segments double the loads and degeneration as the tails and DAC currents
       halve
     - the energy row at 0.8 Gb/s and the 1.6 Gb/s rows run again with the switches in place, when the
       0.8 Gb/s mode is built
   * - Four modes and a two-dimensional tap search put the model bench and CI far over budget
     - serious
     - an exact search over the classes of d(n−1) and d(n−2), a model bench for each rate, the model-row
       fault on the 1.6 Gb/s bench only
     - the two-tap search's tests against a sweep over every bit (tests/test_model_search.py) and the model
       bench's printed CPU time at every corner now; the rate's share when the 0.8 Gb/s mode is built
   * - The error slicer's hysteresis moves its threshold towards e(n−2), which follows d(n−2), so a plain
       sign-sign vote of the second tap settles about half the hysteresis below h2
     - serious
     - each second-tap vote pairs a one with d(n−2) high and one with it low, both with e(n−2) low, so that
       both see the same threshold
     - logic case test_tap2_hysteresis (the same landed tap with the hysteresis at 0 and at 4 mV on the
       typical parameters); the vote still moves by some 0.6 of a step on the link model (Design failures,
       Second tap)
   * - The 100 ns integrator and the once-a-word vote are not scaled for 0.8 Gb/s
     - serious
     - a rate-switched second integrator capacitor, and the vote checked at every word alignment at both
       rates
     - a detector run at 0.8 Gb/s and a logic case of the vote at every alignment, when the 0.8 Gb/s mode is
       built
   * - The dLev and tap loops are closed only on the model, while the data slicer's kickback drops the
       summer output's common mode by about 265 mV 40 to 60 ps after the edge as the error slicer beside it
       decides
     - serious
     - the lane deck records the error slicers, and the lane bench compares them bit by bit with the model's
       at the same codes, clock and bits
     - row error_slicer_disagreements (lane bench, every corner), with the disagreements within 5 mV and the
       mean sign-sign updates of dLev and both taps printed for both; missed at every corner and listed in
       signoff/pending (Design failures, Second tap)
   * - Tone votes carried decisions on the previous trial or on a threshold line settled for one word
     - serious
     - thr_dac of 30 kohm units, thr_lo held, four words dropped before one vote
     - rows threshold_settle and tone_reading_error, every corner
   * - The tone pair's switch-on stepped the band node's common mode, and vint stood far above its tone level
       at trim 0's first reading
     - serious
     - tone selected from the wake ahead of training
     - row tone_switch, every corner; logic case test_tone_through_the_training_wake
