Receiver logic
==============

``rx_logic`` is the synthesised logic of the lane. It deserialises the four slicer streams into 16-bit
words, calibrates the Nyquist detector, trains the CTLE code from the detector comparators and the two DFE
taps and dLev from the error slicers, checks PRBS7 and holds the registers. The front end runs on the 800 MHz
``ck_dig`` from ``clk_buf`` and everything else on the 100 MHz word clock ``wck``, which the front end
derives from it. The register bus is synchronous to ``wck``.

``reset`` is active high. It must be held for at least eight ``ck_dig`` cycles with the clock running,
because the word clock counter clears through its feedback stage only. The ``wck`` logic is reset
asynchronously, and every output is known from the eighth cycle of reset on.

Modules
-------

.. list-table::
   :header-rows: 1

   * - Module
     - Function
   * - ``rx_deser``
     - 800 MHz sampling of the four slicer streams, word clock, 16-bit words
   * - ``clock_gate``
     - latch-based clock gate for the even word copy and for every word-clock register that is idle in data,
       mapped to the library's integrated cell by the flow
   * - ``rx_seq``
     - reset, precharge, wake, calibrate, CTLE, tap, data, idle and fail states with their time-outs
   * - ``rx_regs``
     - register bus and the registers below
   * - ``det_cal``
     - coarse and fine band-pass trim search with interpolation, low-band and Nyquist measurements,
       thresholds (P·r' + N·t)·(1 ± d)
   * - ``ctle_loop``
     - CTLE code steps from the ``thr_hi`` and ``thr_lo`` decisions
   * - ``tap_loop``
     - sign-sign LMS of the first tap (5 bits), the second tap (sign and 5 bits) and dLev (6 bits)
   * - ``prbs7_check``
     - self-synchronising x^7 + x^6 + 1 checker with lock and a saturating error count

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Width
     - Function
   * - ``ck_dig``
     - in
     - 1
     - 800 MHz clock from ``clk_buf``, rising about 0.9 ns after ``ck_e``
   * - ``reset``
     - in
     - 1
     - reset, active high
   * - ``d_e``, ``e_e``
     - in
     - 1 each
     - even data and error slicers, sampled on the rising edge of ``ck_dig``
   * - ``d_o``, ``e_o``
     - in
     - 1 each
     - odd data and error slicers, sampled on the falling edge of ``ck_dig``
   * - ``det_hi``, ``det_lo``
     - in
     - 1 each
     - detector comparators, high above ``thr_hi`` and below ``thr_lo``, through two-flop synchronisers
   * - ``address``, ``write_data``, ``write``
     - in
     - 4, 16, 1
     - register bus, sampled on the rising edge of ``wck``
   * - ``read_data``
     - out
     - 16
     - register at ``address``, one ``wck`` cycle later
   * - ``ctle_code``
     - out
     - 4
     - CTLE code, 7 after reset
   * - ``ctle_therm``
     - out
     - 15
     - CTLE element lines from flops on ``wck``, bit k-1 high when ``ctle_code`` is at least k, one cycle behind it
   * - ``tap_code``
     - out
     - 5
     - first DFE tap current, 0 after reset
   * - ``tap2_code``, ``tap2_sign``
     - out
     - 5, 1
     - second DFE tap current and its sign (high for a negative tap), both 0 after reset and with ``tap2_off``
       set. The sign is never high with the magnitude at 0
   * - ``dlev_code``
     - out
     - 6
     - error slicer level, 16 after reset
   * - ``det_trim``
     - out
     - 4
     - band-pass and low-pass trim, 8 after reset
   * - ``det_tone``, ``det_lf``
     - out
     - 1 each
     - tone input select, high from the word after ``det_pd`` falls ahead of a training to the end of the
       tone readings, and low-band select
   * - ``thr_hi``, ``thr_lo``
     - out
     - 8 each
     - threshold DAC codes, 128 after reset
   * - ``cm_fast``
     - out
     - 1
     - common-mode precharge switch
   * - ``pd``
     - out
     - 1
     - powers down the CTLE, detector and summer tails and stops the slicer clocks
   * - ``det_pd``
     - out
     - 1
     - powers down the detector's tails and stops its comparators' clock, so ``det_hi`` and ``det_lo`` hold
   * - ``wck``
     - out
     - 1
     - 100 MHz word clock
   * - ``word``, ``word_valid``
     - out
     - 16, 1
     - received word, bit 0 first, and its valid flag (high in the data state)

Front end
---------

``rx_deser`` samples ``d_e`` and ``e_e`` on the rising edge of ``ck_dig`` and ``d_o`` and ``e_o`` on the
falling edge. Each stream shifts into its own register on its own edge (9 bits for the even streams, 8 for
the odd ones). A 4-bit Johnson counter on the rising edge divides ``ck_dig`` by eight. ``wck`` is a separate
copy of the first counter stage. It is made from the inverse of the third stage through two flops of its own
and driven through a clock buffer (``clock_buffer``), so the last stage drives only the counter's feedback
gate and the word clock's load stays off the counter.

A clock gate on ``ck_dig`` passes one pulse a word, in the cycle in which the counter holds all ones. Its
enable comes straight from a flop and is decoded two cycles earlier from the third stage and a flop that
holds the inverse of the second stage. Each stream is copied on the edge of the pulse opposite to its own.
The odd streams are copied on its rising edge and the even streams, one bit further along the extra stage,
on its falling edge, so both copies hold the bits of one word. A copy is therefore taken half a cycle after
its stream shifts, which the gated clock's later arrival at the copies turns into a setup and a hold margin
of a few tenths of a nanosecond each (see Physical design). The copies of a word are made four and three and
a half ``ck_dig`` cycles before ``wck`` rises, and the next ones four and four and a half cycles after it.
``wck`` then loads both copies into the word registers. A word leaves on ``word`` four words after its bits
reach the slicer pins.

Apart from the counter's feedback gate, which also clears the counter in reset, the two inverters ahead of
the counter's copies and the gate that decodes the copy enable, no path between ``ck_dig`` flip-flops has a
gate.

Word clock gating
-----------------

Every word-clock register that keeps its value for long stretches runs on a gated copy of ``wck``, made by a
``clock_gate`` whose enable is true wherever one of its flip-flops can change. The enable is latched while
``wck`` is low, so the first edge that needs it always reaches the registers and no enable adds a word of
latency. A stopped register keeps its value on its outputs, so every register, output and read value is the
same at every word boundary as without the gates.

``det_cal``, ``ctle_loop`` and ``tap_loop`` each gate their own state. A block's clock runs while its
``start`` input is high and for one edge after it falls, which returns the block to its idle state, and it
stops while the block is idle without ``start``.

.. list-table::
   :header-rows: 1

   * - Registers
     - Clock runs
   * - ``det_cal``
     - in calibrate
   * - ``ctle_loop``
     - in CTLE, and in data with ``ctle_track`` set once ``det_pd`` has been low for ``DETECTOR_WAKE_WORDS``,
       and for one edge in calibrate while its code is not the start code
   * - ``tap_loop``
     - in tap, and in data with ``tap_track`` set
   * - CTRL, TARGET, TIMERS and TILT
     - on a write to one of them
   * - CTLE, TAP, TAP2, DLEV and TRIM
     - without hold while a loop code differs from its register, with hold on a write to one of them, and
       while ``tap2_off`` is set and TAP2 is not zero
   * - ``read_data``
     - while the register at ``address`` differs from it
   * - ``rx_seq``
     - except in data, idle and fail with the word count at zero and no request that moves the state, and in
       reset with ``run`` clear once every flag is clear
   * - PRBS7 error count
     - on a write of ERRORS and on a locked data word with a mismatch
   * - ``ctle_therm``
     - while ``thermometer(ctle_code)`` differs from it, and in reset
   * - detector wake count
     - while it counts up with ``det_pd`` low, and once to clear it after ``det_pd`` rises

The synchronisers, ``word``, ``word_valid`` and the checker's history and lock stay on the free ``wck``
because they follow the data in every word. The tap loop takes the last two data and error bits of each word
on its own gated clock, which also runs on the edge that starts the loop, so the first word that it samples
finds them. Its samples are held at zero while ``start`` is low, when no vote is used, so its vote adders
stay still in the data state. The ERRORS clear on write, STATUS and the read path behave as before.
The sequencer's word count is held at zero in data, idle and fail, so its gate stops only where the count
and the state stand still.

Every flip-flop behind a gate has an asynchronous reset, so reset clears them with the clock stopped. In
reset ``wck`` stays high, so in simulation the gates' latches stay unknown until ``wck`` first falls after
reset. The RTL resets cover this, but the library's flip-flop models turn an unknown clock at the fall of
reset into an unknown state wherever a flip-flop's input differs from its output, so a gate-level bench must
load the latches before it releases the first reset (see Power). In silicon the latch holds a value and the
gated clock has no edge while ``wck`` is high. An enable is launched by a ``wck`` edge or comes from the
register bus, and it must arrive at the gate a setup time before the next rising edge of ``wck``, which the
OpenROAD flow must check as the clock gate's setup.

The logic of commit 5aa1ae6 was compared in Icarus, side by side and word by word, with that of commit
6c4e79d, in which only ``det_cal``, ``ctle_loop`` and ``tap_loop`` are gated. On every ``ck_dig`` edge the
bench compared the outputs, the register values and the loop and sequencer state of the two. The slicers
carried PRBS7 with about one bit error in 2,000 and some words of zeros or noise. Random register writes and
reset pulses, and comparators that followed a model of the detector's levels with one random decision a word
in eight, drove the lane through every state, CTLE tracking included. Six seeds and 440,000 words gave no
mismatch, and commit 6c4e79d gave none against the ungated logic of commit 7626783 in the same runs. The
comparison bench is not kept in the repository.

Sequence
--------

``rx_seq`` counts words in each state and leaves the state when its count is reached. The precharge and
wake counts are durations. The training states end on their loop's ``done`` and otherwise time out.

.. list-table::
   :header-rows: 1

   * - State
     - Code
     - pd
     - det_pd
     - cm_fast
     - Words
     - Next
   * - reset
     - 0
     - 1
     - 1
     - 0
     - 1
     - precharge while ``run`` is set
   * - precharge
     - 1
     - 1
     - 1
     - 1
     - 12,800 (128 µs)
     - wake
   * - wake
     - 2
     - 0
     - 0 when calibrate follows, otherwise 1
     - 0
     - 24
     - data if trained or ``train`` is clear, otherwise calibrate
   * - calibrate
     - 3
     - 0
     - 0
     - 0
     - time-out 2,304
     - CTLE, or fail on a failed calibration or time-out
   * - CTLE
     - 4
     - 0
     - 0
     - 0
     - time-out 768 (752 in the loop)
     - tap
   * - tap
     - 5
     - 0
     - 0
     - 0
     - time-out 1,616
     - data
   * - data
     - 6
     - 0
     - 1, or 0 while ``ctle_track`` is set
     - 0
     -
     - idle on a request, calibrate when ``train`` is set again
   * - idle
     - 7
     - 1
     - 1
     - 0
     -
     - wake when the request is cleared
   * - fail
     - 8
     - 0
     - 1
     - 0
     -
     - calibrate when ``train`` is set again

The detector is powered only while its comparators are used. ``det_pd`` falls at the start of the wake
that leads into training, so the detector wakes during the wake and the calibration's settle count, and it
rises again on entering data unless CTLE tracking is set. The wake ahead of training lasts 96 words
(``TRAIN_WAKE_WORDS``) and the wake after idle 24, because after the precharge the detector's squarers and
integrator wake from the bias cell together with the rest, which the wake bench measures at up to 1072.5 ns
(ss_hot, band selected, the tone selected a word after ``det_pd`` falls). With the 48-word settle count the
first trim measurement then comes 1.44 µs after the fall of ``pd`` and ``det_pd``. ``det_cal`` selects the
tone (``det_tone``) from the word after ``det_pd`` falls in this wake, through its ``wake`` input, and holds it
into the calibration, so the band node's common-mode step as the tone pair's tail switches on has decayed
long before trim 0 is read (row tone_switch). A training request in data or fail goes through the same 96-word wake.
``det_pd`` is decoded from the state and CTRL like ``pd``.

An idle request is honoured only in the data state. A request made during training is kept in CTRL and
taken when training ends. On leaving idle the lane waits the 24-word wake and returns to data with the
codes it holds, without training. Clearing ``run`` returns the lane to reset from any state and clears
the trained and failure flags. A time-out of the CTLE or tap step keeps that loop's present code and
goes on, and a time-out of the calibration ends in the fail state.

The training time by step is given in the datasheet (section Operation).

Detector calibration
--------------------

``det_cal`` switches the band-pass input to the clock tone (``det_tone``) and measures the detector
output at the even trim codes 0 to 14. Each measurement waits the settle count and then finds the level by
successive approximation on ``thr_hi``, with ``thr_lo`` held at code 128 until the thresholds are set. The
comparators decide at each rising edge of ``wck``, and a decision reaches ``det_cal`` through the two-flop
synchroniser three edges later, so the vote at the third edge after a trial is written still carries the
previous trial. The threshold line and its references settle within a code of a 64-code trial in two
words (row threshold_settle), so each of the eight decisions drops four words and then takes one vote, five
words in all, and a bit is kept when that vote sees ``det_hi`` high. The even code at or below the centre of
the even codes that share the largest reading is the coarse peak, and its two odd neighbours are measured
next (only code 1 when the coarse peak is code 0). The trim is set to the centre of the measured codes that
share the largest reading. Of two adjacent codes that share it, the trim is the one beside the larger outer
neighbour, the side that the peak leans to. The parabola below then has its three readings at hand, since
every code from two below the coarse peak to two above it has been measured. The calibration fails
(``fail_cal``) when that
group reaches code 0 or 15, since the tone peak then lies outside the trim range. The search measures 10
codes instead of 16 and finds the same trim as a full search on a tone that rises to one peak. A flat top
wider than three codes can be centred one code lower.

The peak offset δ is interpolated from the readings y₋, y₀ and y₊ at the chosen code and its neighbours
as the vertex of their parabola,

.. math::

   \delta = \frac{y_+ - y_-}{2\,(2 y_0 - y_- - y_+)},

rounded to 1/16 of a code by repeated subtraction. The low-band power P is then measured with ``det_lf``
high in the same way, with each decision taken as the majority of 32 comparator samples after the four
dropped words, because the integrator ripples by about 20 % over a PRBS7 period and 32 words hold four of
its periods. The Nyquist power N follows with ``det_lf`` and
``det_tone`` low, with the same settle count, votes and latency, at the CTLE code in use. That code is the
start code 7 throughout calibrate unless hold is set (see CTLE loop). P and N are 8-bit codes of the
threshold DAC. P below 16 sets ``fail_cal`` and ``fail_signal`` at the end of the calibration.

The thresholds are set once both powers are known. With the tone peak at x = 16 (trim − 8) + δ₁₆ in 1/16
code from trim code 8, where δ₁₆ is δ in 1/16 code,

.. math::

   r' = \max\left(0,\; 16\,r + \left\lfloor \frac{s\,\delta_{16} + 8}{16} \right\rfloor
        + \left\lfloor \frac{c\,x + 8}{16} \right\rfloor\right), \qquad
   T = \max(0,\; P\,r' + N\,t),

.. math::

   thr\_hi = \min\left(255,\; \left\lfloor \frac{T\,(64 + d) + 2^{14}}{2^{15}} \right\rfloor\right), \qquad
   thr\_lo = \min\left(255,\; \left\lfloor \frac{T\,(64 - d) + 2^{14}}{2^{15}} \right\rfloor\right),

where r is TARGET's ratio in 1/32 (so r' is in 1/512), d TARGET's dead band in 1/64, s the ``SLOPE``
parameter in 1/512 per trim code, c TILT's corner term in 1/512 of r per trim code and t TILT's loss term in
1/512. ``thresholds()`` in ``model/landing.py`` is the reference for this arithmetic, bit for bit. The default
of s is −67/512, the detector's measured slope of 0.37 dB per trim code near the tone-peak code at typical,
scaled by the earlier target of 51/32, so at the one-tap reset target of 20/32 it corrects by about 0.9 dB per
trim code of offset, and at the two-tap reset target of 18/32 by about 1.0 dB. The one-tap set's reset values
of r, c and t (20/32, 14/512 and 12/512) are fitted with it on the link model for d = 12/64, over the settled
detector levels of every channel at the four signed-off corners (``python -m model.landing --fit`` on the
parameter files of the model bench, see Link model, section Landing and the target's fit). The window of
1.65 dB that this d gives is wider than the largest CTLE step at any corner (1.55 dB at ff_cold).

The arithmetic has no multiplier other than the one by the constant s, because an 8 by 9 bit product between
two registers missed the word period by 1.4 ns at ``ss_n40C_1v60`` after placement. r' is formed once, in the
first 12 words of the first low-band decision, which uses it on its 36th word. The product c·x is built by
shift and add, one bit of x a word from its sign bit, then rounded, and then the slope term and 16 r are
added. Each low-band decision doubles the running product P·r' and adds r' when its bit is kept, most
significant bit first, and each Nyquist decision does the same for N·t. After the Nyquist measurement the sum
is held at zero if negative and multiplied by 64 + d and then by 64 − d, one bit of the factor a word. Each of
these products starts from 128, which its seven doublings turn into the rounding term 2¹⁴. The thresholds are
therefore those of the formulas for the values that TARGET and TILT held when the calibration started, which
``det_cal`` takes in its first word, and a write of either during the calibration applies to the next one. Every width holds the extremes
of its inputs (P = N = 255, r = 63, c and t from −128 to 127, trim 0 to 15, δ₁₆ from −8 to 8) without
overflow.

.. list-table:: Calibration words by step at the reset settle count S = 48
   :header-rows: 1

   * - Step
     - Words
   * - start
     - 1
   * - band-pass trim, 8 even codes x (S + 8 decisions x (4 + 1))
     - 704
   * - coarse peak
     - 1
   * - band-pass trim, 2 odd codes x (S + 8 decisions x (4 + 1))
     - 176
   * - peak and tie
     - 2
   * - interpolation
     - 3 to 11
   * - low-band power P, S + 8 decisions x (4 + 32)
     - 336
   * - Nyquist power N at the start code, S + 8 decisions x (4 + 32)
     - 336
   * - thresholds
     - 17
   * - calibrate state in ``rx_seq``, the word in which it sees ``done`` included
     - 1,577 to 1,585 (12 S + 1,009 at most)

The sequencer's time-out of 2,304 words leaves 719 words over the longest calibration at S = 48, and with
the time-outs halved through TIMERS (1,152 words) it still covers a calibration at S = 1 (1,021 words). The
calibration time-out case runs S = 128 (2,545 words).

CTLE loop
---------

``ctle_loop`` starts at code 7. In the calibrate state the idle loop also sets its code to 7 on the first
word, so that the calibration's Nyquist measurement is taken at code 7 on a training from data or fail as
well as after reset. Each dwell waits the settle count and then counts 32 samples of each
comparator. A majority of ``det_hi`` steps the code down and a majority of ``det_lo`` steps it up. The
loop ends on the first dwell inside the window, and at code 0 or 15 when the decision still points
outwards. A step that would undo the previous one ends the loop on the higher of the two codes: after a
step up the loop stays, and after a step down it steps back up and ends. With a window no narrower than
the largest step, a target between two codes therefore lands on the higher code without toggling, and
the loop takes at most nine dwells.

With ``ctle_track`` set in the data state, ``det_pd`` falls and the loop waits until ``det_pd`` has been low
for ``DETECTOR_WAKE_WORDS`` (a parameter of ``rx_logic``, 128 words, against the detector's wake of up to
992.5 ns from ``det_pd`` with the band selected). It then
starts from the present code, with its own settle count, and restarts from its code whenever it ends. The
wait is counted on ``wck`` from the fall of ``det_pd``, so even at a settle count of one word the first
sample that the loop counts was taken by the comparators 128 words after the fall. Clearing ``ctle_track``
raises ``det_pd`` and stops the loop with the code in use.

Tap loop
--------

``tap_loop`` interleaves the even and odd bytes, earliest bit first, and takes the two bits before the
first samples from the last word. On every sample whose data decision is a one it votes on dLev with the
error slicer (up when the sample is above dLev) and on the first tap with the product of the error sign and
the previous bit, d(n−1). The votes of a word are added into an accumulator for each code, and the code
steps by one when its accumulator reaches the limit, which is 16 for the first 400 words and 64 after that.
The samples of a word are counted in one word, its votes are formed in the next and added in the one after,
so a vote reaches its accumulator two words later than its word and the counters and the accumulators lie
on separate paths. A step is decided on the accumulated votes and moves its code one word later. The loop
starts from both taps at 0 and dLev 16 and ends after 1,600 words, or 1,200 with ``tap2_off`` set. With
``tap_track`` set
it goes on adapting in the data state at the slower limit.

The second tap adapts in the same loop by sign-sign LMS on sign(e(n))·d(n−2), where the error slicer's
threshold is moved by its hysteresis towards its own path's previous decision, e(n−2). That decision is
high only on a one, so it correlates with d(n−2), and a plain vote on every one would settle about half the
hysteresis below the second post-cursor (about 0.75 of a step at the typical 2.99 mV). Each vote is
therefore taken from a pair of ones in the same word whose e(n−2) is low, one with d(n−2) high and one with
d(n−2) low. Both samples of a pair see the threshold moved the same way, and the pair votes
e(high) − e(low), so the move cancels. Every such pair in a word votes, which sums to

.. math::

   v_2 = L \cdot A_H - H \cdot A_L,

where H and L count the high and low members and A_H and A_L those of them above dLev. The products are formed
in the vote word, so the second tap keeps the pipeline and the limits of the first. On the bench's synthetic
summer with a second post-cursor of exactly −4 steps, the tap averaged −3.86 steps over 3,000 words of
tracking without hysteresis and −3.77 with 4 mV. Pairs taken without the condition on e(n−2), and a plain
vote on every one, averaged −4.01 without hysteresis and −3.03 and −3.06 with it, a whole step off.

On the link model the condition does not cancel the move. With the CTLE held at the best two-tap eye of the
16 dB channel (code 10, taps 1 and +5) and the clock at its centre, the second tap averaged 3.89 steps over
3,000 words of tracking without hysteresis and 4.53 with 4 mV, where unconditioned pairs averaged 4.43 and
3.79. Selecting the high members by e(n−2) also selects their earlier residual ISI, which the model's longer
pulse carries into the voted sample, so the condition adds a bias of its own that changes with the hysteresis.
On the typical-corner parameters of the model bench run of commit d2f11e8 the hysteresis case landed 4
without hysteresis and 5 with 4 mV, and on the committed typical-corner parameters of the test cases it
lands the same tap at both, so the case passes where the equilibrium lies far enough from a half step. The
vote needs another form that moves no threshold and selects no sample by an earlier error decision.

The second tap is held as a sign and a 5-bit magnitude and steps through zero one code at a time, from +1
to 0 and then to −1, so the sign is never high with the magnitude at 0. A positive tap subtracts a positive
second post-cursor, as the first tap does. With ``tap2_off`` set the loop holds it at zero and the outputs
are zero in every state, hold mode included.

PRBS7 checker
-------------

``prbs7_check`` predicts each bit from the received bits seven and six places before it and counts the
mismatches, so one bit error counts up to three times. It locks on a word with no mismatch that is not
all zeros, and it unlocks on an all-zero word or on four or more mismatches in a word, so it never locks
on an all-zero seed or stream. The count runs only while locked, saturates at 65,535 and is cleared by
any write of ERRORS. The mismatches of a word reach the count one word later, and those of the word in
which ERRORS is written are dropped. The checker is held unlocked outside the data state.

Registers
---------

The register table is given in the datasheet (section Registers). CTLE, TAP, TAP2, DLEV and TRIM follow the
loops while hold is clear, and setting hold makes them writable and drives the five codes from them. A write
of TAP2 with a zero magnitude stores zero with the sign low. With ``tap2_off`` set, TAP2 reads zero and takes
no write.

TILT holds the two terms that tilt the CTLE target of the calibration with the trim and with the channel's
loss. It is read and written like TARGET and is clocked only on a write.

.. list-table::
   :header-rows: 1

   * - Address
     - Register
     - Bits
     - Reset
     - Contents
   * - 0
     - CTRL
     - 6
     - 0
     - ``tap2_off``, the one-tap mode
   * - 9
     - TILT
     - 15:0
     - 0xF402, one tap 0x0C0E
     - corner term c in 1/512 of r per trim code (7:0), loss term t in 1/512 (15:8), each signed
   * - 10
     - TAP2
     - 5:0
     - 0
     - second tap magnitude (4:0) and sign (5), writable while hold is set

The best CTLE code of the two-tap eye lies up to three codes above that of the one-tap eye, and the detector
sees only the CTLE output, so the target is held as one set for each tap mode. Each set holds TARGET's r and
d and both TILT terms, and ``tap2_off`` selects the set that calibration uses and that TARGET and TILT read.
A write of TARGET or TILT changes the selected set only, and the other keeps its value. Each set is clocked
only on a write.

.. list-table:: Target sets after reset
   :header-rows: 1

   * - Mode
     - r
     - d
     - c
     - t
     - TARGET, TILT
   * - one tap (``tap2_off`` set)
     - 20/32
     - 12/64
     - 14/512
     - 12/512
     - 0x0C14, 0x0C0E
   * - two taps (``tap2_off`` clear, after reset)
     - 18/32
     - 12/64
     - 2/512
     - −12/512
     - 0x0C12, 0xF402

The one-tap set is the fit described under Detector calibration. The two-tap set is fitted in the same way on
the link model for the two-tap best eye (``python -m model.landing --fit`` without ``--one-tap``). The eight
reset values are parameters of
``rx_logic`` (``ONE_TAP_RATIO``, ``ONE_TAP_BAND``, ``ONE_TAP_CORNER`` and ``ONE_TAP_LOSS``, and the same with
``TWO_TAP``), which passes them to ``rx_regs``.

Testbench
---------

The cocotb testbench runs ``rx_logic`` in Icarus inside ``tb/rx_bench.sv``, which makes ``ck_dig`` and
drives the slicer pins bit by bit on it from a word fed once per ``wck`` cycle, so the front end is in the
loop. Each
word, the bench reads the codes, steps the link model (``Link.step``) once and feeds its slicer bytes and
comparator outputs back. Most cases cut the precharge to 50 words through TIMERS.

On the link model the bench's comparators are the model's. They decide at each rising edge of ``wck``
against the threshold lines as they settle (one pole of the time constant that the model bench fits to the
transistor line), and the decision taken at an edge reaches the logic's synchroniser at the next edge (Link
model, section Signal path). The synthetic detector of the threshold, interpolation and TILT cases answers
the code as written. The comparators also follow ``pd`` and ``det_pd``. While either is high they are not clocked and
hold their last decision. For the first 108 words after the detector wakes (the wake bench's longest wake,
1072.5 ns) their decisions are the opposite of the
detector's level, so a loop that votes early steps the wrong way. The tap time-out case runs a one-word
settle count from the start, which puts the first trim measurement inside the wake, so its comparators hold
their last decision through the wake instead. ``tb/logic_bench.py``
runs the cases below with ``tests/cases/model_params_tt.json`` and the 16 dB channel and prints
``failures``, ``passed`` and ``reset_unknowns``. A failed case stays in the count. The cases train in the
two-tap mode unless they say otherwise.

The bench places the model's clock at the centre of the eye of the codes in use, as a clock recovery would.
It sits at the eye of the start code with both taps at 0 through calibration and the CTLE loop, and moves to
the eye of the landed code with both taps at 0 when the tap loop starts. In the two-tap mode it moves to the
eye of the codes in use at words 400, 700, 1,000 and 1,300 of the tap loop, and stops moving after a move
shorter than the model's phase step, because the best two-tap eye can lie 250 ps from the tap-0 centre of its
code. In the one-tap mode it moves once, at word 400, and follows the tap from then on. In the data state the
clock takes the centre of the trained codes' eye.

Three cases run on a synthetic summer instead of the link model (``SyntheticSlicers`` in
``tb/test_train.py``): PRBS7 ones at 150 mV with a first and a second post-cursor, taps of 3 and 2 mV a code,
dLev at 5 mV a code, 4 mV of Gaussian noise and an error slicer whose threshold moves by its hysteresis
towards its own path's previous decision.

``tb/train.py`` trains one channel through ``rx_logic``, in the one-tap mode with ``--tap2-off``, and then
runs two idle cases with the logic
driving ``pd``, one with the far end on PRBS7 during idle and one at zero differential. Each is 100 µs of
idle requested through CTRL in the data state, the release and 1,000 words of data. The model steps
through the idle words on its own while the simulator runs them, since nothing in the logic moves in
idle. The script writes the codes, which include ``tap2`` (signed), ``tap2_off``, ``pd`` and ``det_pd`` as
training leaves them (0 and 1 in the data state), the best model eye (``best_ctle``, ``best_tap`` and
``best_tap2``), the traces of the CTLE code, both taps and dLev as [word, code] at every change from the start
of training (``ctle_trace``, ``tap_trace``, ``tap2_trace`` and ``dlev_trace``), the clock moves with their word,
phase and codes (``clock_moves``) and, for each far end, the figures below.

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - ``resume_words``
     - number of the first of three words with no error against the bits sent, the first word with ``pd`` low
       being word 1
   * - ``resume_errors``, ``resume_bits``
     - bit errors against the bits sent, and the bits compared, over 1,000 words from that word
   * - ``checker_errors``
     - ERRORS over 1,000 words, cleared 42 words after ``pd`` falls and read at the end

.. list-table::
   :header-rows: 1

   * - Case
     - Checks
   * - reset
     - no unknown bit on any output port that ``rx_logic`` declares, from the eighth ``ck_dig`` cycle of reset
       to 64 cycles after it, with the slicer pins unknown, ``pd`` and ``det_pd`` high and the second tap at
       zero
   * - precharge
     - ``cm_fast`` and ``pd`` high for 12,800 words after reset, then a 96-word wake into calibrate
   * - registers
     - reset values, writable fields of TARGET, TIMERS and TILT, read-only codes without hold (CTLE and TAP2),
       STATUS, ERRORS counting and clearing
   * - hold mode
     - codes written in hold drive the outputs, TAP2 at both signs and both ends and a negative zero written
       as zero, and the trained codes return when hold is cleared
   * - deserialiser order
     - the words leave in the order the bits were sent, at one fixed delay
   * - checker on zeros
     - no lock on an all-zero stream, lock on PRBS7 and loss of it on zeros
   * - threshold range
     - on a synthetic detector, trim, P and both thresholds for P from 36 to 254 codes, a flat tone peak,
       tone peaks at or against either end code and P below the floor
   * - interpolation
     - parabolic tone peaks 0.3, 0.4 and 0.1 code from the chosen code, δ and the corrected thresholds, and
       two codes tied for the largest reading with the larger outer neighbour on either side
   * - TILT thresholds
     - on a synthetic detector with TARGET and TILT written, trim, δ, P, N and both thresholds against
       ``model/landing.py``: both signs of each TILT term with tone peaks at trim codes 1 and 2 and at 13
       and 14 (flat tops with δ = 8/16, parabolas with δ of 5/16 and −7/16), r' held at zero with the loss
       term added after it, the sum held at zero, both held at zero, ``thr_hi`` alone and both thresholds
       at 255, and P = N = 255 with r = 63, d = 15/64 and both terms at −128 or 127
   * - TILT end codes
     - Nyquist levels that land on code 4 without TILT, and a tilted window below and above them that
       ends the CTLE loop on code 0 and on code 15 with ``done`` and without ``timeout_ctle``. N is read at
       code 7 after a loop that ended on code 0 and on a training requested in data with the code on 15
   * - CTLE cases
     - a climb and a fall into the window, in the window at the start and both end codes
   * - CTLE between codes
     - a target between two codes, reached from below and from above, ends on the higher code with at most one
       reversal and no time-out
   * - time-outs
     - calibration, CTLE and tap time-outs forced through TIMERS, each with its own flag and next state
   * - codes across idle
     - the codes after idle equal those before, with no training and data 24 words after the release
   * - tracking
     - with ``ctle_track`` set the code follows a target that moves in the data state, and without it the code
       stays
   * - detector power-down
     - ``det_pd`` in reset, precharge, the wake before training and after idle, calibrate, CTLE, tap, data,
       idle and fail, and in STATUS. With a one-word settle, a ``ctle_track`` write in data lowers ``det_pd``
       in the next word, the loop neither votes nor steps for 128 words and then climbs two codes to a moved
       target, and clearing ``ctle_track`` in the middle of a dwell raises ``det_pd`` and keeps the code
   * - tone through the training wake
     - ``det_tone`` rises one word after ``det_pd`` falls in the wake ahead of a training from power-up and of
       a new training requested in data, and holds without a gap until the first trim's settle count has
       passed, 95 words ahead of the calibration; the wake after idle leaves it low
   * - idle during training
     - an idle request at word 1,000 of the calibration is taken only after training ends
   * - training
     - every channel of the parameter file in the two-tap mode: CTLE code and both taps within one step of the
       best two-tap model eye, trim within one code of the tone peak, thresholds from the measured P, data
       within 4,000 words
   * - tap with the CTLE held
     - in the one-tap mode, the model held at the code whose best tap lies nearest mid-scale, tap within one
       step of that best tap
   * - failed calibration
     - a tone peak at code 15 ends in ``fail_cal``, and no launched signal in ``fail_signal``
   * - idle resume
     - 100 µs of idle on the 16 dB channel, data within 32 words, no error against the bits sent and no checker
       count over the next 1,000 words
   * - second tap's sign
     - on the synthetic summer, a second post-cursor 4.5 steps below zero trains the second tap to −4 or −5,
       and turned over in data with ``tap_track`` set it is tracked to 4 or 5 in steps of one through zero
   * - second tap under hysteresis
     - the model held at the best two-tap eye's CTLE code and clock on the 16 dB channel, trained with the
       error slicer's hysteresis at 0 and at 4 mV (``hysteresis_mv`` in a copy of the parameters): the same
       second tap, within one step of the best
   * - target sets
     - TARGET and TILT after reset in both tap modes and in both orders, a write in each mode overriding its
       own set only, and the calibration's thresholds from the selected written set in each mode
   * - tap2_off
     - on the synthetic summer with a second post-cursor of −12 mV, the second tap outputs stay zero through
       training, tracking and a TAP2 write in hold with ``tap2_off`` set, TAP2 reads zero, the tap leaves
       zero once ``tap2_off`` is cleared and returns to it when it is set again

Results
-------

The logic bench runs in Icarus against the link model with the committed typical-corner parameters of the test
cases, which carry the second tap's weights. On commit 8d7201e it reported ``failures = 1``, ``passed = 28``
and ``reset_unknowns = 0``. The failed case is training, which signoff/pending lists.

The training case lands every channel on the best two-tap eye's CTLE code and the trim on the tone peak (code
6, δ = −1/16), and both taps within one step of the best on five of the six channels. On the 12 dB channel the
second tap ends on +4 against the best +6. Through the tap loop's slow phase it steps between +4 and +5 every
90 to 100 words, and training ends on either. It ended on +5 before the calibration took 112 more words. The
second tap lands below the best on four channels. The bench's clock follows the eye centre of the codes in use
(Link model, section Clock). The table gives the typical corner of the model bench (``signoff sim`` on commit
349ba5f, whose training is that of the logic bench), with the two-tap reset
values of TARGET and TILT, and the one-tap mode's landing (CTLE/tap) and words from ``tb/train.py
--tap2-off`` with the one-tap values.

.. list-table:: Training on the model, typical corner, two taps with r = 18/32, d = 12/64, c = 2/512, t = −12/512
   :header-rows: 1

   * - Channel (dB)
     - CTLE (best)
     - Tap (best)
     - Tap2 (best)
     - dLev
     - P, N
     - thr_hi, thr_lo
     - Words
     - One tap (best), words
   * - 6
     - 5 (5)
     - 0 (1)
     - +4 (+4)
     - 26
     - 75, 73
     - 48, 33
     - 3,519
     - 5/0 (5/1), 3,119
   * - 8
     - 6 (6)
     - 0 (0)
     - +5 (+5)
     - 24
     - 63, 47
     - 41, 28
     - 3,439
     - 6/0 (6/1), 3,039
   * - 10
     - 7 (7)
     - 0 (0)
     - +5 (+5)
     - 23
     - 55, 30
     - 36, 25
     - 3,359
     - 7/0 (7/0), 2,959
   * - 12
     - 8 (8)
     - 0 (0)
     - +4 (+6)
     - 21
     - 48, 19
     - 32, 22
     - 3,439
     - 8/0 (8/0), 3,039
   * - 14
     - 9 (9)
     - 0 (1)
     - +5 (+6)
     - 21
     - 41, 13
     - 27, 18
     - 3,519
     - 9/0 (9/1), 3,119
   * - 16
     - 10 (10)
     - 0 (1)
     - +4 (+5)
     - 19
     - 35, 8
     - 23, 16
     - 3,599
     - 10/0 (10/1), 3,199

The model bench's idle rows come from ``tb/train.py``, which runs both idle cases after the two-tap training
on every channel: 21 words and no error in 16,000 bits against the bits sent, with no checker count, for both
far ends (the same model bench runs, every corner).

Physical design
---------------

``flow/run.py`` takes ``rx_logic`` through the stock OpenROAD flow (OpenROAD-flow-scripts, platform sky130hd)
with ``flow/config.mk`` and ``flow/rx_logic.sdc``, in a folder of its own, and prints the figures of the flow
rows from the flow's own reports. It fails where a report or a section of one is missing or cannot be read.
Synthesis reads the SystemVerilog through slang and maps ``clock_gate`` to ``sky130_fd_sc_hd__dlclkp_4`` and
``clock_buffer`` to a library clock buffer (``flow/clock_cells.v``). The core is placed at 45 % utilisation.
The flow repairs and times both library corners at once (``CORNERS = slow fast``, ``ss_n40C_1v60`` and
``ff_n40C_1v95``), with a derate of 0.95 early and 1.05 late from the SDC and repair margins of 0.1 ns for
setup and hold. The clock tree is built from ``clkbuf_4`` and ``clkbuf_8`` without dummy loads and without
insertion delay ahead of the clock gates, so that a gate takes its clock at the registers' latency. After the
tree the sampling flops of the slicers are moved to the root buffer of the ``ck_dig`` tree, the SDC is read
again, so that the port budgets follow the built tree, and setup and then hold are repaired
(``flow/post_cts.tcl``). The hold repair may not break setup. No repair follows global routing, and the
detailed router finds its own pin access. The flow runs on four threads. After routing and extraction,
``flow/corner_slack.tcl`` reports the worst setup and hold endpoints at each corner on its own.

``ck_dig`` is a 1.25 ns clock. ``wck`` is generated on the clock buffer after its flop, because the tree
builder fails on a clock generated at the flop's own output. The slicer inputs are budgeted from the clock's
arrival at the even data stream's first register, as the clock bench measures it (0.875 ns latest and 0.30 ns
earliest after ``ck_dig``, falling edge for the odd streams). The register bus and the analog controls take
2 ns of the word period on either side of the mean arrival of ``wck``. The detector comparators enter through
synchronisers and are held to 5 ns, and reset is asynchronous. The copies of the front end are four-cycle
paths to the word load, and their hold is checked against the next copy, four cycles after the load.

The slicer budget leaves 0.375 ns from the latest slicer output to the sampling edge, and at
``ss_n40C_1v60`` the sampling flop's setup takes 0.30 to 0.33 ns of it. The slicer nets therefore carry no
port buffer, which would take 0.23 ns (``flow/pre_place.tcl`` marks them before placement). The timer
derates the latency to the sampling flop late for the arrival at the input and early for the capture and
credits no path that the two share, so it charges a tenth of that latency. The sampling flops take
``ck_dig`` from the root buffer of its tree, at about 0.35 ns at the slow corner instead of the leaves'
0.63 ns, and the odd streams' flops keep the clock inverter that the flow gives each of them. The shift
into the second stage gains the difference in setup. Taken at the pin, the odd streams' sampling flops were
too early for the copies' hold, because they feed the copies directly.

.. list-table:: rx_logic through the flow, routed and extracted, 5 % derate (flow bench, ``signoff sim`` on commit 8d7201e)
   :header-rows: 1

   * - Figure
     - Result
     - Row
   * - worst setup slack, ``ss_n40C_1v60``
     - 0.016 ns
     - flow_setup_slow, at least 0
   * - worst hold slack, ``ss_n40C_1v60``
     - 0.034 ns
     - flow_hold_slow, at least 0
   * - worst setup slack, ``ff_n40C_1v95``
     - 0.293 ns
     - flow_setup_fast, at least 0
   * - worst hold slack, ``ff_n40C_1v95``
     - 0.074 ns
     - flow_hold_fast, at least 0
   * - detailed routing violations
     - 0
     - flow_route_violations, 0
   * - derate read back from the final SDC
     - 5 %
     - flow_derate, at least 5 %
   * - wall time of the flow bench, four threads, beside four lane benches and the wake benches
     - 818 s
     - the plan's 15 minutes

Every row of the flow is met. The worst setup path at the slow corner is a slicer input
(``deserialiser.error_rise[8]``), and its margin is set by the budget and the flop's setup rather than by
the repair, which aims 0.15 ns past zero. The worst word-clock path, at 0.582 ns, ends on the register
bank's clock gate. Detailed routing, its pin access included, takes 553 s of the run. The second
tap, the second target set and the coarse trim search take the synthesised logic from 5,298 to 6,474 generic
cells. The clean-clone CI run of
commit 21bdfa8 took 1,262 s for the flow bench on two threads beside the other benches. In the clean-clone
CI run of commit d8b6216 the flow bench took 629 s on four threads beside the other benches and gave the
same figures as the table, with the power record reproduced to 0.00 %.

Power
-----

The power of ``rx_logic`` comes from the routed netlist. After the flow, ``flow/logic_power.py`` runs the
routed netlist at gate level in Icarus with the library's functional cell models and passes the activity of
every pin with the extracted parasitics to OpenSTA's ``report_power`` at the typical Liberty corner
(``tt_025C_1v80``, ``flow/logic_power.tcl``). The script fails when a tool, the Liberty file, the cell models,
STATUS, a pin's activity or a line of the power report is missing or cannot be read, and when a word-clock pin
does not toggle at two transitions a ``wck`` period within 1 %.

The gate-level bench (``flow/logic_power_bench.v``) shortens the precharge through the register bus. The data
slicers carry PRBS7, 0.5 transitions a bit, and each error slicer is high on about half of the ones (PRBS7 and
PRBS9). Reset and the register bus are constant during a recording. Before it releases the first reset, the bench
forces ``wck`` low for one ``ck_dig`` cycle, so that every clock gate's latch takes its enable (see Word clock
gating). In the data run ``train`` is cleared, so the lane goes from the wake to data with its reset codes,
the detector is asleep and both tracking bits are clear. The bench reads STATUS (data state, PRBS7 lock and
``det_pd`` high) and then records 512 words. In the training run the bench's comparators see a level that
follows the trim and CTLE code, and the recording runs from the fall of ``det_pd`` to the first data word.

The lane bench cannot read the flow bench's results, so ``flow/run.py --record`` writes the data-state total
into ``flow/logic_power_tt.toml`` with the commit it was taken on, the lane bench adds that figure to the
energy, and the flow bench holds its fresh figure within 5 % of the record (row flow_power_record).

.. list-table:: rx_logic at ``tt_025C_1v80``, routed netlist with its parasitics (flow/run.py --record on commit f664053)
   :header-rows: 1

   * - Part
     - Data (mW)
     - Training average (mW)
   * - sequential
     - 2.406
     - 3.487
   * - combinational
     - 0.295
     - 0.620
   * - clock tree
     - 1.404
     - 2.214
   * - total
     - 4.105
     - 6.321

The training average covers 3,677 words from the fall of ``det_pd`` to the first data word, with both taps
adapted. The one-tap logic of commit 161f950 took 3.989 mW in data and 5.840 mW in training. The logic of
commit 089bd1a took 4.013 mW in data, and the read data register on the free word clock adds most of the
difference. The data-state
total is about 2.7 times the 1.5 mW that "Receiver lane architecture" (section Budgets) allots to the
logic, and the 800 MHz front end's flops and clock tree still take most of it. It was 5.65 mW in the
clean-clone CI run of commit 21bdfa8. The copies now take one pulse of the gated clock a word instead of
four, the tree builder adds no dummy loads (the largest, a ``bufinv_16`` on a ``ck_dig`` leaf, took
0.21 mW on the routed netlist of commit ded9771), and the copies' paths to the word registers no longer carry delay cells.

Before the flow existed the power was estimated on the synthesised netlist without wires or clock tree, at
2.70 mW in data. The routed figure is higher chiefly by the clock tree of the 800 MHz front end.
