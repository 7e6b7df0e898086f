Training logic
==============

The training logic sets the detector trim and thresholds, the CTLE code, the DFE tap and dLev from the
slicer and detector outputs. It is synthesised SystemVerilog on the 100 MHz word clock with a synchronous
active-low reset (``rst_n``), and every output is known from the first clock edge in reset. Three loops
do the work: ``det_cal`` calibrates the detector, ``ctle_loop`` steps the CTLE code against the Nyquist
power and ``tap_loop`` adapts the tap and dLev by sign-sign LMS. ``train_top`` runs them in turn. It is a
harness for the loops and will be replaced by the full sequencer, register block, PRBS7 checker and
deserialiser.

Training steps
--------------

Training starts when ``train`` is raised and runs the steps below. Dropping ``train`` at any time returns
every loop to idle with its codes held. The CTLE loop's count is that of a run on the link model with
its nominal parameters over the 16 dB channel, and the other steps are fixed. The detector comparators enter through two-flop synchronisers, so every threshold DAC
decision drops its first two words.

.. list-table:: Training steps
   :header-rows: 1

   * - Step
     - Words
     - Time-out (words)
   * - band-pass trim, 16 codes x (settle 48 + 8 decisions x 4)
     - 1280
     - 1664 for the whole calibration
   * - low-band reference, settle 48 + 8 decisions x (2 + 32)
     - 320
     -
   * - thresholds and step hand-over
     - 4
     -
   * - CTLE loop, at most 9 dwells of (settle 48 + 32 votes) and a closing check of 32
     - 674 (code 7 to 14), at most 752
     - 752 in the loop, 768 in the sequence
   * - tap and dLev loop
     - 1202
     - 1216
   * - total
     - 3480, at most 3558
     -

The 4,000-word adaptation row of the specification leaves 24 words for the wake step of the full
sequencer and about 400 words of margin.

Detector calibration
--------------------

``det_cal`` switches the band-pass input to the clock tone (``det_tone``) and measures the detector
output at each of the 16 trim codes. Each measurement waits 48 words for the integrator and then finds
the level by successive approximation on the threshold DAC. The eight decisions take 4 words each, of
which the last two are votes and a bit is kept only when both see ``det_hi`` high. The trim is set to the
centre of the codes that share the largest reading. The calibration fails when that group reaches code 0
or code 15, since the tone peak then lies outside the trim range.

The low-band power P is then measured with ``det_lf`` high in the same way, with each decision taken as
the majority of 32 comparator samples because the integrator ripples by about 20 % over a PRBS7 period.
The thresholds are

.. math::

   thr\_hi = P \cdot r \cdot (1 + d), \qquad thr\_lo = P \cdot r \cdot (1 - d)

rounded to the nearest code and clamped at 255. The ratio r is a 6-bit fraction in units of 1/32, so
that targets above one can be set, and the dead band d is a 4-bit fraction in units of 1/16. The detector
range must hold P·r·(1 + d) below full scale, because a clamped thr_hi no longer bounds the loop. A P
below 16 codes sets ``fail_cal`` and ``fail_signal``. A failed calibration ends training in the fail step
with the CTLE and tap codes untouched.

CTLE loop
---------

``ctle_loop`` starts at code 7. Each dwell waits 48 words after a code change and then counts 32 samples
of each comparator. ``det_hi`` is high when the Nyquist power is above thr_hi and ``det_lo`` is high when
it is below thr_lo. A majority of ``det_hi`` steps the code down and a majority of ``det_lo`` steps it up.
When neither has a majority the code is in the dead band, and a closing check of 32 more votes without a
new settle must agree before the loop ends. The loop also ends at code 15 when the power is still low and
at code 0 when it is still high. A loop that has not ended after 752 words stops with its present code
and sets ``timeout_ctle``, which happens when the dead band is narrower than one code step.

Tap loop
--------

``tap_loop`` interleaves the even and odd slicer bytes into 16 bits, earliest first, and takes the
previous bit of the first sample from the last word. On every sample whose data decision is a one it
votes on dLev with the error slicer (up when the sample is above dLev) and on the tap with the product of
the error sign and the previous bit. The votes of a word are added into an accumulator for each code, and
the code steps by one when its accumulator reaches the limit, which is 16 for the first 400 words and 64
after that. The loop starts from tap 0 and dLev 16, stops after 1,200 words and holds both codes.

Ports of train_top
------------------

.. list-table:: train_top ports
   :header-rows: 1

   * - Port
     - Direction
     - Width
     - Function
   * - clk
     - in
     - 1
     - 100 MHz word clock
   * - rst_n
     - in
     - 1
     - synchronous reset, active low
   * - train
     - in
     - 1
     - runs training while high
   * - ratio
     - in
     - 6
     - target ratio r in units of 1/32 (default 40, set on the model's nominal parameters)
   * - band
     - in
     - 4
     - dead band d in units of 1/16 (default 2)
   * - d_e, d_o
     - in
     - 8 each
     - data slicer bytes of the even and odd paths, earliest bit in bit 0
   * - e_e, e_o
     - in
     - 8 each
     - error slicer bytes, high when the sample is above dLev
   * - det_hi, det_lo
     - in
     - 1 each
     - detector comparators, high above thr_hi and below thr_lo
   * - ctle_code
     - out
     - 4
     - CTLE code, 7 after reset
   * - tap_code
     - out
     - 5
     - DFE tap current, 0 after reset
   * - dlev_code
     - out
     - 6
     - error slicer level, 16 after reset
   * - det_trim
     - out
     - 4
     - band-pass and low-pass trim, 8 after reset
   * - det_tone, det_lf
     - out
     - 1 each
     - tone input select and low-band select
   * - thr_hi, thr_lo
     - out
     - 8 each
     - threshold DAC codes, 128 after reset
   * - step
     - out
     - 3
     - 0 idle, 1 calibration, 2 CTLE, 3 tap, 4 data, 5 fail
   * - trained
     - out
     - 1
     - training ended with codes in place
   * - fail_cal, fail_signal
     - out
     - 1 each
     - calibration failed, and the failure was low-band power below the floor
   * - timeout_cal, timeout_ctle, timeout_tap
     - out
     - 1 each
     - a step ran out of words
   * - tone_peak, low_power
     - out
     - 8 each
     - largest tone reading and the measured P, in threshold DAC codes

The loops take ``start`` from the sequence and report ``done``. Each loop keeps its codes after it ends
and returns to idle when ``start`` falls. Their parameters (settle and vote counts, time-outs, the tap
loop's limits and start codes) have the values given above.

Testbench
---------

The cocotb testbench closes the loops around the link model in Icarus, with one ``Link.step`` call per
word. ``tb/logic_bench.py`` runs the cases below with the typical model parameters and prints
``failures``, ``passed`` and ``reset_unknowns``. ``tb/train.py`` runs the training case on a given
parameter file and channel and writes the codes it found.

.. list-table:: Cases of the logic testbench
   :header-rows: 1

   * - Case
     - Checks
   * - reset
     - every output bit is known during reset and for four words after it, with the data inputs undriven
   * - threshold range
     - on a synthetic detector, trim, P and both thresholds for P from 36 to 254 codes, a flat tone peak,
       tone peaks at or against either end code and P below the floor
   * - CTLE cases
     - on a synthetic detector, a climb into the band, in band at the start code, both limits and a band
       narrower than one code step, which must end in ``timeout_ctle``
   * - training
     - on the model over the 16 dB channel, CTLE code and tap within one step of the exhaustive best eye,
       trim within one code of the tone peak, thresholds from the measured P, within 4,000 words
   * - tap with the CTLE held
     - on the model held at the CTLE code whose best tap is nearest mid-scale, tap within one step of the
       best tap for that code and dLev inside its range
   * - failed calibration, tone at an end
     - a model whose tone response peaks at code 15 ends in ``fail_cal``
   * - failed calibration, no signal
     - a model with no launched signal ends in ``fail_cal`` and ``fail_signal``
