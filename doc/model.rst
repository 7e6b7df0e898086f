Link model
==========

The link model is a bit-by-bit Python model of one lane over one channel. It is half-rate like the lane:
even bits are decided by the even path on ck_e and odd bits by the odd path on ck_o. One call of
``Link.step`` is one 100 MHz word of 16 bits. Every block figure comes from a small ngspice bench that
``python -m model.characterise OUTDIR`` runs through the corner's header and netlist, and the result is one
parameter file (``OUTDIR/params.json``) for each corner.

Signal path
-----------

The far end launches PRBS7 at 1.6 Gb/s with an open-circuit swing of ±800 mV and 80 ps linear edges. Time
zero is the start of the edge that launches bit 0, an even bit. Every response is held on the same grid,
25 MHz to 12.8 GHz in 25 MHz steps, and the first point holds the value at 1 MHz. The response of one bit at
the summer output is

.. math::

   p_c(t) = \mathcal{F}^{-1}\{H_{ch}(f)\,H_{ctle,c}(f)\,H_{sum}(f)\,S(f)\},\qquad
   S(f) = A\,T\,\mathrm{sinc}(fT)\,e^{-j\pi fT}\,\mathrm{sinc}(f t_r)\,e^{-j\pi f t_r}

with A = 800 mV, T = 625 ps and t_r = 80 ps. The inverse transform has a period of 40 ns (64 UI) on
8,192 points (4.9 ps). The detector uses the same product with the band-pass or low-pass response of the
selected trim in place of the summer. H_ctle,c and H_sum are those of the detector state in use (see Detector
states).

The summer output at the sampling instant of bit m, on path P with sampling offset φ_P, is

.. math::

   y_m = g\Big(\sum_{k=-8}^{55} s_{m-k}\,p_c(kT+\varphi_P) - \beta_m \sum_k p_c(kT+\varphi_P)\Big)
         - w_{tap}\left[f_m q_{m-1} + (1-f_m)\,q_{m-3}\right]
         - w_2\left[f_{2,m} q_{m-2} + (1-f_{2,m})\,q_{m-4}\right]

where s is ±1 (0 for a far end at zero differential), q is a latched decision (q_m−1 and q_m−3 the other
path's, q_m−2 and q_m−4 the path's own), g is the chain's static large-signal curve (summer output against its
small-signal straight line), and

.. math::

   f_m = 1 - e^{-(T + \varphi_P - \varphi_{P'} - t_{cq,m-1} - t_{tap})/\tau_{tap}},\qquad
   f_{2,m} = 1 - e^{-(2T - t_{cq,m-2} - t_{tap2})/\tau_{tap2}},

.. math::

   \beta_m = a\,\beta_{m-1} + (1-a)\,s_{m-1},\quad a = e^{-T/\tau_c}.

The second tap's input is the path's own data slicer, which decided bit m−2 one clock period before it samples
bit m, so its decision has had 2T less its clock to output and the tap's delay to settle, with no skew
between the paths in it. Its weight w₂ is signed like the model's code c2 (−31 to 31): ``tap2_mv[c2]`` for
c2 ≥ 0, which subtracts d(n−2) as the first tap subtracts d(n−1), and −``tap2_mv_negative[−c2]`` for c2 < 0,
the sign bit high. The logic's TAP2 register holds the magnitude and the sign, and c2 = 0 is always taken with
the sign low, where the weight is zero, so at c2 = 0 every result is that of the one-tap model.

β is the baseline that the board coupling capacitors take from the data, so a static line during idle moves
the threshold on the data that follows. t_cq of a decision is read from the slicer's resolution curve at
that decision's own overdrive. The data slicer decides the sign of y_m − V_os − V_h d, where d is its own
previous decision (±1) and V_h its hysteresis. Where the resolution curve gives a time longer than one UI,
the latch keeps its previous state, and the tap keeps it too. The error slicer decides the sign of
y_m − g_thr V_dlev(code) − V_os − V_h e with its own previous decision e. ``Link.step`` takes the second tap
as ``tap2``.

The detector samples its input eight times a UI. Each sample x_j goes through the measured squarer curve
and a one-pole integrator,

.. math::

   v_j = b\,v_{j-1} + (1-b)\,\mathrm{sq}(x_j),\qquad b = e^{-T/(8\tau_{int})},

with V_thr(code) = g_dac (code/256)(vtop − vidle) + V_dac for each threshold code. The comparators decide at
each rising edge of the word clock, det_hi when v is above the thr_hi line and det_lo when v is below the
thr_lo line. Each line settles from its last value towards V_thr of the code written at an edge with one pole
of τ_thr, for a word less 1 ns after a new code (the logic's flops move the code lines up to 1 ns after the
edge) and a whole word after that. A decision moves the comparator output after its edge, so ``Link.step``
returns the decisions taken one word earlier, which the logic's first synchroniser flop takes at the next
edge. τ_thr leaves the transistor line's worst distance from its settled level at det_cal's first vote after
a 64-code trial. While tone is set the comparators see v plus tone_switch_mv[k] at the k-th edge since tone was
set, zero past the table's end: the transistor vint's distance from the one-pole settling that this
integrator makes, which carries the band node's common-mode step as the tone pair's tail switches on and the
detector's own wake into training. With tone set, the band-pass
output is the measured tone amplitude of the selected trim at 800 MHz. The squarer gates in det_power are
AC coupled, so the band-pass and low-pass responses are taken up to those gates and the squarer is measured
with sines.

Clock
-----

The bench clock phase θ is the mid-swing time of the clk0 source, modulo 1,250 ps. The even path samples at
φ_e = θ + d_e and the odd path at φ_o = φ_e + d_o − d_e, where d_e and d_o are the delays from the bench
source to ck_e and ck_o with two slicers and the clock wire on each. The summer delay is part of H_sum, so
both delays are inside the sampling instant (design review finding 3). ``Link.clock_phase_ps`` returns the θ
that puts the slicer clock edge at the centre of the eye of the given codes (both taps), or else of the codes
last stepped or the best codes. A link made without a phase has its clock at the eye of CTLE code 8 and tap 0, and
``model.search.best_link`` returns one with its clock at the best model eye.

The lane's clocking requirement is a clock at the centre of the eye of the codes in use, where a
clock-recovery loop or a forwarded clock with per-lane deskew would hold it. The cocotb bench places the
model's clock that way while the logic trains:

.. list-table:: Clock placement in training
   :header-rows: 1

   * - Phase of training
     - Clock at the centre of the eye of
   * - wake, calibration and the CTLE loop
     - the start code (7) with tap 0, detector awake
   * - the tap and dLev loops, first 400 words (the tap loop's fast phase)
     - the landed CTLE code with tap 0, detector awake
   * - the rest of the tap loop
     - the landed code and the tap in use, following each tap step
   * - data, the idle cases and the lane deck
     - the landed code and the trained tap, detector asleep

The detector does not depend on the sampling phase, so calibration and the CTLE loop run at the start code's
clock. The tap loop converges to h1 at its own clock, so it finishes at the clock of the trained codes, and the
data that follows, the idle cases and the transistor deck run at that one phase. The trained codes carry the
moves (``clock_moves``), the final phase and h1 there, and the lane bench stops if the phase it computes for
the deck differs from the one the model's data ran at.

Eye
---

The centre of an eye is the middle of its width: the span of clock phases over which the smaller of the two
paths' inner openings is positive, taken on the span that holds the largest opening within half a UI either
side of the main cursor (the peak of the summer pulse at that CTLE code) and held within that half UI. A closed
eye takes the phase of its largest opening. The tap's timing is tied to the clock throughout. The window
follows the main cursor from code to code, so the centre never lies in a neighbouring bit's eye, and the middle
of the width is where a bang-bang clock recovery holds it. The largest opening is not used as the centre,
because the summer compresses the short channels' eyes at the higher codes, whose openings then stay within a
few millivolts over some 100 ps, and the phase of their largest opening jumps across that span from code to
code (Design failures, Eye centre on a compressed eye).

``Link.eye(ctle, tap, tap2=0)`` evaluates one PRBS7 period on both paths with correct decisions in both taps,
with the clock at the centre, and reads the summer output at offsets of ±0.5 UI around each path's clock edge,
with each tap switching at its own time.

.. list-table:: Eye figures
   :header-rows: 1

   * - Figure
     - Definition
   * - height_mv
     - largest inner opening over the offsets, smaller of the two paths
   * - width_ui
     - span of offsets around the best one with a positive opening
   * - margin_mv
     - smallest signed distance of any sample from the data slicer threshold at the clock edge
   * - level_mv
     - data level, the mean summer output for a one at the clock edge, averaged over the two paths
   * - phase_ps
     - bench clock phase θ of that clock placement

Error record
------------

``Link.error_record(bits, ctle, tap, tap2, dlev, phase_ps, state)`` gives the model's side of a transistor
run of a given bit sequence, for comparing the error slicers bit by bit. The source is that of the lane deck:
zero differential for four UI (two clock periods) from time zero, then bits[0] onwards, one UI apart, and
the last bit held after the end. The clock is placed at θ = ``phase_ps`` as ``Link.set_clock_phase`` places it,
so bit k is sampled at k T + φ_e on the even path for even k and at k T + φ_o on the odd path for odd k. The
slicers start in the state of a new link and decide through the rest, as the deck's slicers do, and both taps
act on their own decisions with the timing of ``Link.step``. The link's own state is left untouched.

.. list-table:: Error record, entry k of each list for bits[k]
   :header-rows: 1

   * - Key
     - Content
   * - path
     - ``even`` or ``odd``
   * - summer_mv
     - y_k at the sampling instant, both taps subtracted
   * - data, error
     - the data and error slicers' decisions (1 for a one)
   * - error_mv
     - y_k less the error slicer's threshold g_thr V_dlev(code) + V_os, without the hysteresis

It also returns ``threshold_mv`` and the sampling instants φ_e and φ_o (``sample_ps``).

Best model eye
--------------

The best model eye is the CTLE code and tap with the largest opening ratio, searched over every code and tap,
with the lowest CTLE code and then the lowest tap winning a tie. Each code and tap is judged at the centre of
its own eye. The opening ratio is the inner opening of the summer output divided by the data level at that same
instant, for the smaller of the two paths. A ratio maximised over sampling offsets away from the centre is not
used, because it rewards instants that no clock would hold. ``Link.openings(ctle)`` gives the height, data
level, ratio and clock of every tap at one code, and ``model.search.eye_tables`` stacks them over the codes.

The ratio is used rather than the opening in millivolts because the CTLE raises its gain at 800 MHz along
with its boost. An opening in millivolts therefore keeps growing after the channel is over-equalised, and a
search in millivolts would rank gain rather than equalisation. The ratio is what a receiver with an AGC ahead
of its slicers would see. It is also the aim of "Creating an Adaptive CTLE AMI Model" (section Define a
Reference Equalized Channel Response), which equalises every channel towards one reference response.

``model.search.best_link(params, channel_db, seed, state, two_taps=True)`` searches once and returns a link
with its clock at the best eye, the codes (ctle, tap, tap2) as ``best`` and the tables of height, data level and
ratio as ``tables``. The search and the clock placement are made in the data state, and ``state`` only sets the
state in which the link then steps. ``Link`` itself never searches. With ``two_taps`` false the search is the
one-tap search above, tap2 is 0 and the tables hold CTLE codes by taps. ``model.search.best`` returns the codes
alone.

With two taps the search covers every CTLE code, first tap and second tap (16 × 32 × 63 points) at the centre of
each one's own eye, and the tables hold CTLE codes by first taps by second taps, the second tap's index being
its code plus 31. On a tie the lowest CTLE code wins, then the smallest first tap, then the smallest magnitude
of the second tap, then the positive sign. The search is exact but does not sweep the bits for each pair of
taps. Both taps subtract one value from every bit that shares d(n−1), d(n−2), d(n−3) and d(n−4), so at every
phase of the sweep each of those 16 classes keeps its lowest one, its highest zero and the sum of its ones, and
each pair of taps takes its openings, data level and clock from the classes (``Link.openings_two``). The
openings and clocks equal those of a sweep over the bits, and the levels differ from it by rounding alone. At
a second tap of 0 the tables are those of the one-tap search. The second tap's four classes are reduced
first and the first tap's four then, each subtraction in the order that the eye's samples take, so the search
takes about 0.6 CPU s a channel against 0.25 s for the one-tap search (tt).

Landing and the target's fit
----------------------------

``model.landing`` repeats det_cal's arithmetic bit for bit (``thresholds``, ``target_fine``) and lands the
CTLE loop on settled detector levels: the Nyquist band at every code and the low band at the start code,
each the mean squarer output over a PRBS7 period with the CTLE as loaded in training, read into codes as the
successive approximation reads them. The loop steps up while below thr_lo and down while above thr_hi and
stops at the first reversal on the higher code, as ctle_loop does. ``python -m model.landing PARAMS... --band
d --fit`` searches r, the corner term and the loss term over the given corners' channels. Each channel's tap
is taken as the best tap at its landed code, and the score is the number of channels more than a step from
the best eye in code or tap, then the worst and the summed code misses. The fit is made against the two-tap
best eye unless ``--one-tap`` is given, and a two-tap channel's tap miss is the larger of the two taps' misses,
each against the best taps at its landed code. Of the settings that tie, the one
nearest their centroid is kept, so the fit lies in the middle of the region that lands every channel alike.
With ``--ratio``, ``--corner`` and ``--loss`` it prints the landing of every channel for given registers.
The reset values of TARGET and TILT come from this fit over the four signed-off corners (Design failures,
section Adaptation), one set for each tap mode. Because one corner reads one band-pass trim on every channel, the corner term can only
be fitted across corners.

Detector states
---------------

The detector has its own power-down pin, det_pd. rx_logic releases it (detector awake) while it calibrates,
runs the CTLE loop and adapts the tap and dLev, and asserts it (detector asleep) in the data state unless
CTLE tracking is set. The detector's input devices stay on the CTLE output in both states, but the band node
behind det_bpf's input network changes when its transconductors are off, so the CTLE sees a slightly
different load. The parameter file therefore holds the CTLE response at every code in each state, each with
the summer main response read with it.

.. list-table:: Detector states in the model
   :header-rows: 1

   * - State
     - det_pd
     - Parameters
     - Used by
   * - data
     - high
     - ``ctle.codes``, ``summer.main``
     - the eye at the trained codes, the best model eye and its tables, the clock placement, the idle case and
       the model side of the lane comparison
   * - training
     - low
     - ``ctle.codes_training``, ``summer.main_training``
     - the cocotb bench's model while the logic trains (detector decisions, error slicers, tap and dLev
       loops), the low-band power P, the Nyquist band N and the tone level of the model bench, and ``model.landing``

``Link(params, channel_db, seed, phase_ps, state)`` steps in the given state, the data state by default, and
``Link.set_state`` changes it. ``Link.eye``, ``openings``, ``heights``, ``clock_phase_ps``, ``pulse`` and the
functions of ``model.search`` take a state of their own, again the data state by default, so an eye is judged
in the data state even on a link that steps in training. The cocotb bench makes its link in the training
state, with the clock at the start code's eye, and sets it to the data state when the logic reaches data, so
the idle cases that follow run on the data table. A case that tracks the CTLE in the data state must keep its
link in training. ``params.validate`` fails on a parameter file that lacks either table or holds a garbled
one.

At tt the sleeping detector raises the CTLE's gain by up to 0.18 dB near 100 MHz and lowers it by up to
0.14 dB near 700 MHz (0.09 to 0.10 dB at 800 MHz) at every code, and it moves the gain by less than 0.01 dB
above 1.2 GHz. The summer main response is the same in both states within 0.001 dB. The eye at the trained
codes is 2.4 to 4.4 % larger in the data state than with the same CTLE loaded by the awake detector. The table
gives each channel's eye in both states, each with the clock at its own best phase, from the model bench at tt
(``signoff sim signoff/lane.toml model --corner tt`` on commit 4627052, model characterised on the schematic
blocks with the extracted dfe_half).

.. list-table:: Eye at the trained codes in both detector states, tt (model)
   :header-rows: 1

   * - Channel (dB)
     - CTLE, tap
     - Height asleep, awake (mV)
     - Margin asleep, awake (mV)
     - Change of height, margin (%)
   * - 6
     - 9, 0
     - 369.6, 356.1
     - 184.2, 177.6
     - 3.63, 3.63
   * - 8
     - 10, 5
     - 309.1, 295.9
     - 154.3, 147.5
     - 4.27, 4.40
   * - 10
     - 11, 0
     - 325.2, 317.4
     - 161.7, 157.6
     - 2.40, 2.56
   * - 12
     - 12, 0
     - 317.3, 307.4
     - 156.8, 152.0
     - 3.14, 3.05
   * - 14
     - 13, 0
     - 307.0, 297.6
     - 151.5, 146.9
     - 3.06, 3.01
   * - 16
     - 14, 0
     - 299.1, 290.6
     - 147.7, 143.5
     - 2.84, 2.81

The same run printed eye_state_shift_pct = 4.396 (the margin on the 8 dB channel), and the clock phases of
the two eyes differ by 10 ps at most. Runs of the same bench on the same commit printed 4.074 at ss_hot,
3.966 at ss_cold and 3.241 at ff_cold, with the awake eye the smaller on every channel at every corner. At
ff_cold the 10 dB channel's eye at the trained codes has two clock placements within 0.3 mV of each other
(near 356 ps and 1,220 ps), and the two states take different ones.

The transistor lane deck runs with det_pd high, so the lane bench compares it with the model in the data
state. On commit 8e615ee the lane bench at tt (``signoff sim signoff/lane.toml lane --corner tt``) gave a
model eye height of 299.1 mV against 300.3 mV on the transistor lane with the extracted dfe_half
(model_eye_error_pct = 0.4) and a margin of 147.7 mV against 147.9 mV (model_margin_error_pct = 0.16).

The two states double the operating points of the ``ctle`` deck, which take nearly all of its time. At tt the
characterisation took 74 and 97 CPU seconds and the whole model bench 134 and 167 in two runs of the code of
commit 4627052 on a shared machine, against 55 and 116 with one state on commit 0679b61. The largest model bench
time over the corners was 198 CPU seconds at ff_cold, inside the bench's 4 CPU minutes.

Model bench
-----------

``benches/lane.py model`` characterises the blocks at its corner, trains the logic on the model for every
channel in both tap modes through ``tb/train.py`` (with two taps, and with ``--tap2-off`` for one) and searches
each channel once in each mode. It prints the figures below, each the worst over the six channels, and
``model_cpu_s``, the CPU time of the bench with its ngspice and training runs (see Characterisation time). The
one-tap codes and log go beside the two-tap ones with ``_one_tap`` in their names. The bench fails when a
mode's codes say they were trained in the other mode, or when the one-tap codes hold a second tap other
than 0.
Its log (the lines that start with ``#``, also written to ``model_log.txt`` in the run folder) opens with a
table of every channel in the two-tap mode: the landed and the best CTLE code, tap and second tap, the opening
ratio and data level at each, and the clock phase and h1 at the landed codes. The same table of the one-tap
mode and the training words by step in each mode follow. It then gives for every channel, in each mode, the
best codes by ratio and by opening and the adapted codes, each with its ratio, opening and data level, and the
best taps at every CTLE code by ratio and by opening, then, in the two-tap mode, the low-band power, the eye
height, sampling margin and clock phase at the trained codes in both detector states with their relative
change, and the logic's idle figures. It ends with the bathtub of the 16 dB channel and the noise and jitter that it
assumes, and the bench writes the bathtub to ``bathtub.json`` in the run folder, from which
``benches/plot_bathtub.py RUN_FOLDER OUT_PNG`` draws the figure.

.. list-table:: Model bench figures
   :header-rows: 1

   * - Figure
     - Definition
   * - ctle_code_error, tap_code_error
     - distance of the adapted code from the best model eye in the two-tap mode, the larger of the two taps'
       distances for tap_code_error
   * - adapt_words
     - words from the start of training to the data state in the two-tap mode
   * - ctle_code_error_one_tap, tap_code_error_one_tap, adapt_words_one_tap
     - the same in the one-tap mode, against the one-tap best eye
   * - resume_words, resume_errors, resume_bits
     - idle figures that the logic measures on the model while driving pd (100 µs of idle with the far end on
       balanced data), written by ``tb/train.py`` beside the trained codes, with the fewest compared bits for
       resume_bits
   * - resume_words_zero, resume_errors_zero, resume_bits_zero
     - the same with the far end at zero differential during idle
   * - data_level_min_mv, data_level_max_mv
     - data level at the adapted codes, with the clock placed at the eye of those codes
   * - compression_ratio
     - the summer output at which the gain of ``summer.compression`` has fallen by 1 dB (the smaller of the
       two polarities), over data_level_max_mv
   * - dlev_headroom
     - g_thr V_dlev(63) + V_os over data_level_max_mv
   * - tap_spare_codes
     - 31 less the largest best first tap of either mode
   * - tap2_spare_codes
     - 31 less the largest magnitude of the best second tap
   * - thr_headroom_pct
     - the larger of P and (P·r + N·t)·(1 + d) as a percentage of threshold DAC code 255
   * - eye_state_shift_pct
     - the larger of the relative changes of eye height and sampling margin at the trained codes, awake
       against asleep and taken against the data state, largest over the channels (no row judges it)
   * - ber_log10_centre, bathtub_width_ui
     - log10 of the bit error ratio estimated at the eye centre, and the width of the bathtub at 1e-12, on
       the 16 dB channel at its two-tap trained codes (see Noise, jitter and bit error ratio; estimates that no row
       judges)
   * - noise_rms_mv, jitter_rms_ps
     - the Gaussian noise at the summer output and the larger random jitter of ck_e and ck_o that the
       estimate assumes

The idle figures, data levels, headroom ratios, thr_headroom_pct and eye_state_shift_pct are taken in the
two-tap mode. The bench fails when a channel's trained codes lack the logic's idle figures. Where the compression sweep
never falls by 1 dB, the largest output of the sweep stands in as a lower bound and the log says so. P is the
low-band power in threshold DAC codes, computed without clamping: the median integrator level over 128 words
after 48 words of settling, with lf set at CTLE code 7 and the trained trim, less V_dac and the comparator
offset, times 256/(g_dac (vtop − vidle)). N is the Nyquist band read the same way with lf clear. The fraction
r is det_cal's r' over 512, the trained ratio with the corrections for the peak offset and the corner term,
t the trained loss term over 512 and d the trained band over 64. The bench fails when the trained codes lack
any of them.
The log gives the calibration tone at the trained trim in the same codes.

Noise, jitter and bit error ratio
---------------------------------

The bit-by-bit model is noiseless, so its error counts say nothing of a low error rate. The bathtub adds the
noise and jitter that the transient simulation leaves out and turns the summer output of the simulated
PRBS7 bits into an estimated bit error ratio against the sampling offset. It is drawn for the 16 dB channel
at the codes that the logic trained on the model, in the data state, with the clock where ``Link.eye``
places it. The summer output y_n of every bit n on each path is taken at offsets of up to one UI either side
of that clock, with correct decisions in the tap, and each bit errs with the probability

.. math::

   P_n(\varphi) = Q\!\left(\frac{s_n\,(y_n(\varphi) - \theta_n)}
                 {\sqrt{\sigma_v^2 + \sigma_t^2\,y_n'(\varphi)^2}}\right),\qquad
   \theta_n = V_{os} + V_h\,s_{n-2},\qquad \sigma_v^2 = \sigma_{rx,c}^2 + \sigma_{sl}^2

where s is ±1, y' is the slope of the waveform at that offset, θ is the data slicer's threshold with its
offset and its hysteresis towards the path's previous decision, σ_rx,c is the receiver noise at the summer
output at CTLE code c, σ_sl the slicer's input-referred noise and σ_t the random jitter of that path's clock.
The jitter therefore spreads each sample along its own slope, which holds while the jitter is short against
the time over which the waveform bends. The bit error ratio at an offset is the mean of P over the 127 bits
of both paths, each path with its own jitter, and it is carried as a logarithm because it lies far below the
range of floating-point numbers at the eye centre. The bathtub width is the span of offsets around the clock
over which the ratio stays at or below 1e-12, each end interpolated in the logarithm.

The noise and jitter are Gaussian and come from small-signal noise analyses at each corner, which
``model.characterise`` runs in three decks of their own. Every deck sets ``option sparse``, because ngspice's
.noise fails under KLU. The ``slicer_noise`` deck runs first and tries Newton's method on its operating
points. Where it needed gmin stepping (at ff_cold, ss_hot and ss_cold), the ``noise`` deck goes to gmin
stepping at once, as the block decks do, and elsewhere it also tries Newton's method first. Each density is
integrated as a power law between the points of a sweep of 10 points a decade, from 1 MHz up.

.. list-table:: Noise and jitter parameters
   :header-rows: 1

   * - Parameter
     - Deck
     - Band
   * - noise.summer_mv, at every CTLE code
     - ``noise``
     - 1 MHz to 20 GHz
   * - noise.ctle_mid_mv, at the CTLE output at code 8 (for reference)
     - ``noise``
     - 1 MHz to 20 GHz
   * - noise.slicer_mv, slicer_integration_ps
     - ``slicer_noise``
     - 1 MHz to 1 / (2 T)
   * - noise.jitter_e_ps, jitter_o_ps
     - ``clock_noise``
     - 1 MHz to 100 GHz

The ``noise`` deck reads the even summer's differential output at every code. It holds rx_term, both CTLE
stages, both dfe_half paths with their tap DACs and the lane's detector asleep (det_pd high), as the ``ctle``
deck does. Each pad sees 50 ohm behind 100 nF with 200 fF at the die, which stands for the matched line and
its thermal noise. The noise is read at the summer output rather than at the CTLE output, so that the
summer's bandwidth and its own noise are in it. At code 8 at tt the CTLE output carries 1.605 mV, which the
summer's response carries to 1.038 mV at its output, and the summer adds 0.753 mV of its own for 1.282 mV.

The ``slicer_noise`` deck reads the StrongARM slicer from its differential input to its integrating nodes
(dp and dm) with the clock held high. A DC solution there lies past regeneration, so noiseless 200 ohm
resistors pull both nodes towards the supply and keep the input pair saturated as it is while it
integrates. The input-referred density is integrated up to 1 / (2 T), the noise bandwidth of a boxcar as
long as the integration time T. In a transient of the same slicer with balanced inputs, T runs from the
clock's mid-swing to the point where the latch outputs' common mode has fallen by the latch PMOS threshold
and regeneration takes over.

The ``clock_noise`` deck holds each of the four stages of the chain from clk0 to ck_e, and of the chain from
clk180 to ck_o, at its own trip point in turn, with two slicers on each output. A source on the stage's input
sets it where the stage's output sits at mid-supply. A DC sweep of the source from 0.5 V to 1.1 V in 100 mV
steps brackets that point, and a second sweep in 20 mV steps from 20 mV below the bracket to its top end reads
it by linear interpolation between the two points around the crossing, the same two points as a sweep of 0.6 V
to 1.1 V in 20 mV steps. Each sweep starts a step early because ngspice's meas misreads a crossing in the first
interval of a sweep. The stage's output noise over the slope of its output at mid-swing is its jitter, and the
stages add in power. The slope is taken on the edge that raises the slicer clock, in a transient from the
bench's 50 ohm sources with 50 ps edges. A stage dwells at its trip point only while its edge passes, so its
noise read at a steady trip point, flicker included, bounds its jitter from above.

The bench clock's 50 ohm resistors are noiseless in the clock and slicer decks, so the clock source adds
no noise, and the far end adds none beyond the line's thermal noise.

Not in the estimate are the slicer's random offset (the model's offset is the systematic part of nominal
devices), crosstalk, supply and substrate noise, and any jitter of the bench clock. The estimate is the
model's, and no row judges it. The error rows stay counts of the bits that were simulated, on transistors
and on the model.

The model bench (``signoff sim signoff/lane.toml model --corner tt``, and the same at ss_hot, on commit
865d499, blocks characterised on their schematics with the extracted dfe_half) gave the figures below for
the 16 dB channel at its trained codes.

.. list-table:: Bit error ratio estimate, 16 dB channel (model)
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
   * - trained CTLE code and tap, clock phase
     - 14 and 0, 45.7 ps
     - 13 and 0, 39.0 ps
   * - receiver noise at the summer output at the trained code (mV rms)
     - 1.436
     - 1.758
   * - receiver noise from code 0 to code 15 (mV rms)
     - 1.100 to 1.465
     - 1.334 to 1.842
   * - slicer input-referred noise (mV rms), its bandwidth and integration time
     - 0.427, 8.90 GHz, 56.2 ps
     - 0.480, 6.49 GHz, 77.1 ps
   * - noise_rms_mv
     - 1.498
     - 1.822
   * - jitter of ck_e and ck_o (ps rms)
     - 0.127 and 0.127
     - 0.187 and 0.186
   * - jitter of the four stages of ck_e (fs)
     - 57, 103, 42, 24
     - 99, 139, 65, 38
   * - slicer offset and hysteresis (mV)
     - 0.00 and 2.99
     - 0.00 and 0.99
   * - ber_log10_centre
     - -2028.6
     - -2324.5
   * - bathtub_width_ui
     - 0.871
     - 0.855
   * - span with every bit right and no noise (UI)
     - 0.898
     - 0.867

.. image:: img/bathtub.png

The figure (``benches/plot_bathtub.py`` on the run folder, from its ``bathtub.json``) is from the tt run.
The noise takes about 0.03 UI from the span over which every bit is right without it. The ratio at the
centre is an estimate of Gaussian tails 98 standard deviations out at tt (104 at ss_hot), and it means only
that the assumed noise and jitter do not close the eye.

At tt the noise decks took 24.4 CPU s of the run's 112.5 s of characterisation, and the whole bench 212.5 CPU
s, against 181.6 s (94.7 s of characterisation) on commit de955c8 without them. The machine is shared, and
the six training runs, which the noise decks leave alone, took 89.2 s against 77.4 s, so the bench's time
moves by some 10 % with the load. About 70 % of the noise decks' time goes to the 17 operating points of the
``noise`` deck. At ss_hot the decks took 28.6 s and the bench 216.9 s, and there every operating point of the
``noise`` and ``slicer_noise`` decks ends in gmin stepping. The lane bench characterises without the noise
decks.

Parameters and their benches
----------------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Bench (deck in OUTDIR)
   * - channels: open-circuit source to pad, differential
     - the channel package's line (its ladder branches as a continuous line, with pad and coupling
       capacitors) between 50 ohm a side and the receiver's pad impedance, which ``ctle`` measures at mid code
       in the data state as the current of the pad sources
   * - coupling.tau_us
     - 100 nF times the source, the 16 dB line's DC resistance and the real part of the pad impedance at 1 MHz
   * - ctle.codes, codes_training: pad to CTLE output
     - ``ctle``: AC at every code (40 points a decade, put on the grid in log magnitude and phase) with
       rx_term, both dfe_half paths with their tap DACs (the second tap at code 0, sign low) and the lane's
       detector (analog/detector.sp, comparator clock stopped) as load, pads driven around the termination's
       own common mode, once with det_pd high
       (``codes``) and once with det_pd low (``codes_training``); the bench fails unless the detector's own
       awake line and tail bias show the state it was set to
   * - summer.main, main_training
     - ``ctle``: summer output over CTLE output at mid code, in the same two states
   * - summer.compression
     - ``tap``: a 400 ns ramp from -500 mV to 500 mV at each pad through rx_term, both CTLE stages at mid code
       and dfe_half, read as a static curve at 75 points
   * - summer.tap_mv, tap_delay_ps, tap_tau_ps
     - ``tap``: the end of a 12 ns hold of every tap code in the same transient, q high on fbp, against code 0
       (the bench fails if the output still moves by 0.3 mV in the last 4 ns of a hold);
       ``tap_step``: a 30 ps rail-to-rail step on fbp/fbn at the top code, fitted at its 50 % and 90 % points
   * - summer.tap2_mv, tap2_mv_negative, tap2_delay_ps, tap2_tau_ps
     - ``tap``: after the first tap's codes, a 12 ns hold of every second-tap magnitude with the sign low and
       then high, first tap at code 0 and dfe_half's d and db held at VDD and 0 by the bench (its slicer clock
       is stopped), each sign against its own code 0, the sign-high weights as positive numbers (the bench
       fails if the top code of either sign moves the output the wrong way); ``tap2_step``: the same step on
       d/db at magnitude 31 with the sign low
   * - slicer (offset, hysteresis, threshold gain, clock to output, resolution curve)
     - ``ramps``: slow input ramps, one step a clock cycle, rising and falling for the offset and hysteresis
       (±12 mV) and rising for the threshold pair against 60 mV; ``slicer``: overdrives from 1 mV to
       300 mV beyond the switching point, from the bench clock edge to the latch output's mid swing, outputs
       loaded by a summer's first-tap pair and second-tap pair with their DACs at full code
   * - clock.delay_e_ps, delay_o_ps
     - ``slicer``: clk_buf from 50 ohm sources with 50 ps edges, two slicers on each output
   * - dlev.mv
     - ``dlev``: dLev vdac on the upper six bits between vr_lo and vr_hi, output less vr_lo
   * - detector.vdac_gain, vdac_offset_mv
     - ``detector``: both threshold vdacs of the detector on its buffered vidle and vtop, set to the same code,
       five codes, read against vidle and fitted by one straight line against code/256 of vtop − vidle
   * - detector.bandpass
     - ``detector``: AC from the detector input to the band squarer gates (gbandp, gbandn) at every trim, band
       selected (lfsel low)
   * - detector.lowpass
     - ``detector``: AC from the detector input to the low-band squarer gates (glowp, glown) at every trim, low
       band selected (lfsel high)
   * - detector.tau_ns
     - ``detector``: 3 dB point of the buffered vint against the squarer output node under a common-mode drive
   * - detector.squarer_bp, squarer_lp
     - ``detector``: sines at the detector input sized for about 40, 120 and 250 mV at the gates, 800 MHz for
       70 ns with the band selected and 100 MHz for 150 ns with the low band selected; the level is the final
       value of an exponential, with its own time constant, fitted to the means of vint − vidle over whole
       periods from 10 ns, the gate amplitude is the fundamental fitted over the last 40 ns, and the curve is
       c2 x² + c4 x⁴ fitted to both against the gate amplitude
   * - detector.vidle_mv, vtop_mv
     - ``ctle``: operating point of the awake detector on the CTLE output at code 0
   * - detector.threshold_residual_codes, threshold_tau_ns
     - ``threshold``: thr_hi through the trials 128, 64, 96 and 80, 100 ns each, with thr_lo at 128, the
       detector awake on inputs at the CTLE common mode and its comparator clock stopped; the distance from
       each trial's settled level (the mean over its last 20 ns) 19 ns after the code lines move, in codes of
       vtop − vidle, the worst of the three trials, and τ_thr = 19 ns / ln(64 / that distance)
   * - detector.tone_switch_codes, tone_switch_mv
     - ``switch``: the lane's bias and detector woken as rx_logic wakes them for a training from power-up, pd
       and det_pd falling 20 ns in, tsel rising a word later with the trim at 8, and the trim moving to 0 on
       the 97th word clock edge of the wake, every line 1 ns after its edge; inputs at the CTLE common mode,
       the clock pair rail to rail through 50 ohm, both thresholds at 128 and the comparator clock stopped,
       2.39 µs in 50 ps steps. tone_switch_codes is the largest distance of vint − vidle from its settled
       level (the mean over words 120 to 140 after the trim moves) over det_cal's first trim reading, words 49
       to 89, in codes of vtop − vidle. tone_switch_mv holds, at each word from the edge that raises tsel to
       word 120 after the trim moves, vint − vidle less the one pole of tau_ns from its value at that edge,
       towards its mean over the last eight words of the wake and, from the trim's move, towards the settled
       level
   * - detector.tone_mv
     - ``detector``: AC from the clock pins through 50 ohm with tsel high and the data input quiet to the band
       squarer gates, read at 800 MHz by a parabola through the three nearest points of a 40-a-decade sweep in
       log magnitude and log frequency, times the fundamental of a 2 VDD differential square wave with 50 ps
       edges
   * - wake_ns
     - 200 ns from the architecture's wake budget; the wake bench holds the transistors to it at every
       corner (rows wake_bias, wake_ctle and wake_summer)

dfe_half in these benches is its extraction from the drawn layout, with capacitance only, as in the lane. The
slicer's own parameters (``ramps``, ``slicer``) and the clock delays come from the slicer and summer
schematics, against which LVS checks the drawn dfe_half.

Detector characterisation
-------------------------

Every detector parameter except vidle_mv, vtop_mv and those of the transient decks ``threshold`` and ``switch``
comes from one deck, ``detector``, on one instance of the
lane's own detector (analog/detector.sp) with pd and det_pd low, its comparator clock stopped and its threshold
codes at zero except while the DACs are probed. Each node that the model reads therefore carries what the
lane puts on it: the squarer gates carry the squarers of the selected band biased on, vint carries its buffer
and the preamplifiers' filter, and the DACs run from the buffered vidle and vtop. The select lines and sources
change between the analyses of the one deck, because ngspice's set-up time grows faster than the number of
instances (2.5 CPU s for one detector at tt and 18 s for three). The deck fails unless the instance's awake
line and band-pass tail bias show it awake.

The integrator's parameter keeps its meaning, the response of the buffered vint to the squarer node. The
squarer's mean level settles more slowly than that, about 83 ns for the band pair and 90 ns for the low pair
at tt, because the squarer node's own resistance is in series with the integrator resistor. The squarer
levels are therefore taken from an exponential fitted with its own time constant, not from tau_ns.

The model bench at tt (``signoff sim signoff/lane.toml model --corner tt``) moved these parameters between
commit 03e5f9b, where det_bpf and det_power stood alone in the benches, and commit c92f83a.

.. list-table:: Detector parameters at tt, former benches against the lane's detector (model)
   :header-rows: 1

   * - Parameter
     - 03e5f9b
     - c92f83a
   * - tau_ns
     - 77.32
     - 77.87
   * - tone_mv at trim 6 (the peak)
     - 97.12
     - 97.17
   * - tone_mv over the trims
     -
     - 3.4 % higher at trim 2 to 3.4 % lower at trim 12
   * - squarer_bp, squarer_lp at 100 mV (mV)
     - 27.56, 27.55
     - 29.52, 29.49
   * - squarer_lp table range (mV)
     - ±127
     - ±374
   * - vdac_gain
     - 0.99994
     - 0.99891
   * - vdac_offset_mv
     - −0.003
     - −0.002
   * - lowpass at 100 MHz and 800 MHz
     -
     - 0.56 to 0.66 dB and 0.9 to 1.6 dB lower
   * - bandpass at 800 MHz
     -
     - 0.37 dB higher at trim 3 to 0.38 dB lower at trim 10, its peak up to 1.5 % lower

The vint buffer's input adds 0.7 % to tau_ns. The low-pass falls because the selected low band biases its
squarers on, whose gate capacitance divides the coupling capacitors. The band-pass and tone move with the
band node's wire load, which lowers the centre slightly, so the trims below the peak gain and those above it
lose. The squarer gain rises by 7 % because the former reading is corrected (see Design failures, Link
model). In the same runs the low-band power P at the trained codes fell by 6 to 9 % (75.7 codes against
82.8 on the 6 dB channel), the calibration tone rose from 84.1 to 90.2 codes at trim 6, thr_headroom_pct went
from 60.451 to 56.431 and the 8 dB channel's adapted tap from 5 to 4.

The characterisation took 76.9 CPU s at tt on commit 03e5f9b and 113.1 and 119.5 s in two runs of the present
deck, and the whole model bench 120.5 s against 175.5 s in both runs. The ``detector`` deck alone takes
about 31 s, against about 12 s for the three decks it replaces. On commit c253579, whose deck runs the same
analyses, the model bench took 233.8 CPU s at ff_cold, inside the bench's 4 CPU minutes with little to spare.

Characterisation time
---------------------

Nearly all of the model bench's CPU time goes to ngspice's operating points and to the six training runs.
Every AC analysis, noise analysis and transient solves an operating point of its own, and in the block decks
each one goes to gmin stepping at once. The 32 AC analyses of the ``ctle`` deck and the 60 operating points
of the ``detector`` deck therefore take most of the characterisation at every corner. The ``ctle`` deck
solves no operating point beyond those of its analyses. Its levels (the common modes, vidle, vtop, the
reference lines and the detector's state check) are read from the operating points of its first and last AC
analyses, which ``option keepopinfo`` keeps as plots for those two analyses alone. With keepopinfo left on for
every analysis, the deck ran about 8 % slower.

ff_cold is the slowest corner because Newton's method converges at no operating point there. On the SKY130
models at the ff process and -40 °C, one nfet_01v8 of 2 µm by 0.15 µm under a 10 kohm load already fails it
at 3 of the 20 solutions of a sweep of its gate from 0 to 1.8 V, and at 0 °C it converges at all of them.
Gmin stepping then takes about 455 iterations for each operating point of the ``ctle`` deck against 231 at
tt, and where a deck tries Newton's method first, the failed attempt costs about 1 s more for each operating
point of the ``noise`` deck (ngspice run by hand on the model bench's ff_cold and tt headers). At
ff_cold the sweeps of the ``clock_noise`` deck sent 217 operating points to gmin stepping (none at the other
corners), and the 17 operating points of the ``noise`` deck went there after a failed attempt at ff_cold,
ss_hot and ss_cold. The bracketed trip search (see Noise, jitter and bit error ratio) cuts the clock deck to
121 of them at ff_cold, and the ``noise`` deck skips Newton's method where the ``slicer_noise`` deck needed
gmin stepping.

The table gives the time of the main decks and the bench's model_cpu_s from the model bench (``signoff sim
signoff/lane.toml model --corner C``) on commit ded9771, before these changes, and on commit 767403c, the two
run side by side at each corner on a shared machine (model, blocks on their schematics with the extracted
dfe_half). ngspice runs on one thread, so the time of a deck is its wall time. The same deck's time moved by
up to 30 % between runs with the load of other jobs on the machine, so differences below about 10 % in a
single pair are within that spread. Two earlier pairs at ff_cold, on commit 2243baa with keepopinfo left on,
gave 201.6 and 225.5 s before against 179.7 and 208.1 s after. Every figure that the bench prints is the same
in both runs at every corner. The parameter files differ only in the receiver noise where the ``noise`` deck
now skips Newton's method, by at most 1e-8 of its value.

.. list-table:: Model bench time in seconds, before and after (model)
   :header-rows: 1

   * - Part
     - ff_cold
     - tt
     - ss_hot
     - ss_cold
   * - ctle
     - 44.7, 40.8
     - 34.4, 36.9
     - 32.7, 30.6
     - 38.9, 35.8
   * - detector
     - 36.1, 35.8
     - 27.5, 27.2
     - 25.0, 25.7
     - 27.3, 27.6
   * - noise
     - 29.5, 17.7
     - 8.3, 8.2
     - 22.4, 11.8
     - 15.9, 11.6
   * - clock_noise
     - 26.1, 16.5
     - 3.2, 2.5
     - 3.5, 3.4
     - 3.2, 2.4
   * - other decks
     - 19.2, 18.5
     - 24.3, 21.4
     - 18.7, 18.6
     - 20.6, 23.8
   * - training (six runs)
     - 38.8, 36.4
     - 34.2, 34.9
     - 38.0, 37.8
     - 38.6, 39.6
   * - model_cpu_s
     - 197.5, 168.5
     - 134.6, 133.6
     - 143.7, 131.2
     - 148.0, 144.7

The training runs and the other decks (tap, tap_step, ramps, slicer, dlev and slicer_noise) are unchanged.

With the second tap the bench trains every channel in both tap modes, twelve training runs of 5.3 to 8.1 CPU s
each at ff_cold, and the ``tap`` deck holds 64 more codes. It took 189.3 s at tt, 177.2 s at ss_hot, 226.7 s at
ss_cold and 243.0 and 255.9 s in two runs at ff_cold (``signoff sim signoff/lane.toml model`` one corner at a
time on a shared machine, extracted dfe_half), of which the characterisation took 98.2 s at tt and 154.2 and
170.9 s at ff_cold. The runs at tt, ss_hot and the first at ff_cold used the sixteen-class form of the two-tap
search, about 0.4 s a channel slower.

Assumptions
-----------

The bit-by-bit model carries no noise and no jitter. Its decisions and error counts are those of a noiseless,
jitter-free link, so an error-free run is no estimate of a bit error rate, and the only estimate is the
bathtub's (see Noise, jitter and bit error ratio). The only random numbers are the decisions while the lane
wakes: for wake_ns after pd falls, every slicer output is drawn from a generator
seeded with the link's seed, because the transistor outputs are not valid then.

Every block is linear about its operating point except for one static curve at the summer output. The CTLE,
summer, band-pass and low-pass come from AC analyses, and the chain's compression is taken at DC and applied
after the linear response, so compression that depends on the CTLE boost is not modelled. The squarer curve is
an even polynomial fitted to its mean response under sines and applied to each sample. The tone amplitude
comes from the tone path's AC response, so compression in the tone pair is not modelled either. Both paths
share one summer, one slicer offset and one threshold gain, taken from nominal devices, so the slicer offset
is the systematic part only. The tap's settling follows one exponential from the measured step.

In idle (pd high) the slicers hold their outputs, the integrator relaxes towards vidle and the far end goes
on as set by ``Link.set_source``: prbs (balanced data), zero (no differential at an unchanged common mode)
or ones (a constant one, which charges the coupling capacitors).

``model.bench.idle_case`` runs the idle case from Python with the stored codes, as the model's own check of
the figures that the logic measures. A far end at zero differential gives the same result as balanced data.
A constant one during 100 µs of idle charges the 100 nF coupling capacitors through the source and
termination (τ_c of about 10 µs), so the data that follows is shifted by most of its low-frequency amplitude
until the capacitors discharge. With the tt parameters in the project's test cases (written by the model
bench at tt on commit c92f83a) and the best codes (CTLE 9 and tap 1 on the 6 dB channel, CTLE 13 and tap 0 on
the 16 dB channel), ``model.bench.idle_variants`` gives these figures in the data state (words counted from
the fall of pd, errors against the bits sent):

.. list-table:: Idle for 100 µs, tt (model)
   :header-rows: 1

   * - Far end during idle
     - Channel
     - First of three clean words
     - Errors in the next 1,000 words
   * - balanced PRBS7 or zero differential
     - 6 and 16 dB
     - 21
     - 0
   * - constant one
     - 6 dB
     - 189
     - 18
   * - constant one
     - 16 dB
     - 308
     - 32
