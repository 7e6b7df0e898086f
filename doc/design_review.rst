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
     - logic bench case on the model; model rows on every channel
   * - Model and transistors sample at different instants
     - serious
     - clock-buffer and summer delays characterised with real loads at each corner and carried by the model
     - lane bench rows model_eye_error and model_margin_error
   * - Common mode takes 0.8 ms to settle at power-up
     - serious
     - cm_fast precharge of about 100 ohm for 128 us after reset
     - row precharge_settle (bench return_loss, 84 to 109 us with cm_fast, about 3.6 ms without)
   * - Idle during training resumes with untrained codes
     - serious
     - idle honoured only in the data state
     - not yet covered (the sequencer is not built); listed in signoff/pending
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
     - not yet covered (registers and checker are not built); listed in signoff/pending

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
