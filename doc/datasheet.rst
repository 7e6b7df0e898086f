jolt-board-rx datasheet
=======================

jolt-board-rx is a 1.6 Gb/s NRZ receiver lane in SKY130 at 1.8 V. An on-die 100 ohm termination feeds two
source-degenerated CTLE stages that share a 4-bit code, decoded by the logic into 15 capacitor lines so that
every step is close to 1.1 dB. The CTLE output drives two half-rate DFE paths, each
a current-summing summer with two direct-feedback taps, a StrongARM data slicer and a StrongARM error slicer,
and the Nyquist detector. The first tap takes the other path's decision of the previous bit, and the second,
signed, takes the path's own decision of the bit before that. The detector is a Gm-C band-pass at 800 MHz, a low-pass at about 150 MHz, a MOS
squarer against an idle squarer, an RC integrator and two comparators. The training logic calibrates the
detector on a clock tone, sets the thresholds at a fraction of the low-band power, steps the CTLE code until
the Nyquist power lies inside the dead band, and adapts both taps and dLev by sign-sign LMS. With tap2_off
set the lane runs with the first tap alone. The CTLE and
summer tails are biased from a constant-gm reference on res_high_po, so their gains follow ratios of like
resistors over the corners.

The lane and the bench around it are drawn below. The bench parts (source, line, coupling capacitors and
clock and reference sources) are not part of the IP.

.. code-block:: text

    bench TX --50R--[200f]--RLGC line--100n--+--[200f]--+ pad_p/pad_n
                                                        |
                rx_term --- ctle_stage --- ctle_stage ---+--- dfe_half (even) --- d_e e_e ---+
                (100R, vcm)   ct1..ct15 shared           +--- dfe_half (odd)  --- d_o e_o ---+
                                                         +--- det_bpf --- det_power          |
                                                                | tone     |  slicer x2 -----+-- rx_logic
    bench clk0/clk180 -- clk_buf -- ck_e ck_o ckd tone          |          |  (hi, lo)       |   16-bit words
    bench iref ------- bias ------- vbn_* vr_lo vr_hi    tap_dac, tap2_dac, vdac, thr_dac x2     at 100 MHz

Every circuit is a hand-written SPICE subcircuit on the kit's devices, in analog/. dfe_half, the summer with
its two slicers, is drawn (section Layout) and simulated from its extraction with capacitance only; every
other block is simulated from its schematic with junction areas and estimated wire loads. Each figure below
says which.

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
     - 800 MHz clock phases, rail to rail, at the centre of the eye of the codes in use (section Operation)
   * - iref
     - in
     - 50 uA reference current, sourced from VDD into the pin
   * - cm_fast
     - in
     - precharge of the input common mode after reset
   * - pd
     - in
     - idle: CTLE, detector and summer tails off, slicer clocks stopped
   * - det_pd
     - in
     - detector asleep: its tails, tail bias and comparator clock off, its input network still on the CTLE
       output; rx_logic holds it high in data unless CTLE tracking is set, and in idle with pd
   * - ct1 to ct15
     - in
     - CTLE element lines from ctle_therm of rx_logic, shared by both stages, line k high from code k up
   * - tp0 to tp4, dl0 to dl5
     - in
     - first DFE tap and dLev codes
   * - tq0 to tq4, tqs
     - in
     - second DFE tap magnitude and sign; with tqs high the second pair's gates are swapped, so the tap adds
       instead of subtracting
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

Logic interface
---------------

``rx_logic`` (rtl/) runs beside the lane on the 800 MHz ``ckd`` and drives every code pin above. Its ports
towards the user are given below, and its ports towards the lane in Receiver logic (section Ports).

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Width
     - Function
   * - ``reset``
     - in
     - 1
     - reset, active high, held for at least eight ``ck_dig`` cycles with the clock running
   * - ``address``, ``write_data``, ``write``
     - in
     - 4, 16, 1
     - register bus, sampled on the rising edge of ``wck``
   * - ``read_data``
     - out
     - 16
     - register at ``address``, one ``wck`` cycle later
   * - ``wck``
     - out
     - 1
     - 100 MHz word clock, ``ckd`` divided by eight
   * - ``word``, ``word_valid``
     - out
     - 16, 1
     - received word, bit 0 first, and its valid flag (high in the data state)

Registers
---------

The registers are 16 bits wide on the bus of rx_logic.

.. list-table::
   :header-rows: 1

   * - Address
     - Register
     - Bits
     - Reset
     - Contents
   * - 0
     - CTRL
     - 6:0
     - 0x03
     - run (0), train (1), idle (2), ctle_track (3), tap_track (4), hold (5), tap2_off (6)
   * - 1
     - STATUS
     - 11:0
     -
     - state (3:0), trained (4), lock (5), fail_cal (6), fail_signal (7), timeout_cal (8), timeout_ctle (9),
       timeout_tap (10), det_pd (11), read only
   * - 2
     - CTLE
     - 3:0
     - 7
     - CTLE code in use
   * - 3
     - TAP
     - 4:0
     - 0
     - tap code in use
   * - 4
     - DLEV
     - 5:0
     - 16
     - dLev code in use
   * - 5
     - TRIM
     - 3:0
     - 8
     - detector trim in use
   * - 6
     - TARGET
     - 11:0
     - 0x0C12, one tap 0x0C14
     - ratio r in 1/32 (5:0), dead band d in 1/64 (11:8), of the tap mode selected by tap2_off
   * - 7
     - ERRORS
     - 15:0
     - 0
     - PRBS7 mismatch count, cleared on write
   * - 8
     - TIMERS
     - 15:0
     - 0x0030
     - settle words (7:0), time-out shift (11:8), precharge shift (15:12)
   * - 9
     - TILT
     - 15:0
     - 0xF402, one tap 0x0C0E
     - corner term c in 1/512 of r per trim code (7:0), loss term t in 1/512 (15:8), each signed, of the tap
       mode selected by tap2_off
   * - 10
     - TAP2
     - 5:0
     - 0
     - second tap in use, magnitude (4:0) and sign (5)

CTLE, TAP, TAP2, DLEV and TRIM follow the loops while hold is clear. Setting hold freezes them, makes them
writable and drives the five codes from them. A TAP2 write of magnitude 0 is stored with the sign low, and
with tap2_off set TAP2 reads zero, ignores writes and drives zero. Writes to them without hold are ignored. Setting train
from zero in the data or fail state starts a new training. The TIMERS shifts divide the time-outs and the
precharge count by a power of two, and a new settle count applies from the next dwell. TARGET and TILT set
the CTLE target. With the band-pass trim chosen at code k and its interpolated peak offset δ (in 1/16 code),
r' = 16 r − 67 δ/16 + c (16 (k − 8) + δ)/16 in 1/512, and with P the low-band power and N the Nyquist band
read at the start code, the thresholds are (P r' + N t)(1 ± d), each rounded and held within 0 to 255
(Receiver logic, section Detector calibration, gives the exact arithmetic). The corner term follows the
band-pass trim, which reads the RC corner, and the loss term follows the Nyquist-to-low-band ratio, which
cancels the launch amplitude and the chain's gains. TARGET and TILT are read once, when the calibration starts. Each tap mode has
its own pair, selected by tap2_off, and a write changes only the selected pair. Their reset values are
fitted on the link model over every channel at the four signed-off corners, each against the best eye of its
own tap mode (Link model, section Landing and the target's fit).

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


Operation
---------

After reset with ``run`` set, the logic precharges the input common mode for 128 µs (``cm_fast``), wakes the
lane and trains it. Training calibrates the detector's band-pass trim on the clock tone, which the logic
selects from the word after det_pd falls in the wake ahead of training, so that the band-pass has settled on
it before the first trim is read, measures the low-band power, steps the CTLE code until the Nyquist power
lies inside the dead band of the target, and then adapts both taps and dLev (the first tap and dLev alone with
tap2_off set). The lane then enters the data state, where the detector sleeps unless CTLE tracking is set, the
PRBS7 checker runs and ``word_valid`` is high.
While training, the clock that samples the slicers must sit at the centre of the eye of the codes in
use: of the start code 7 in calibration and the CTLE loop, of the landed code with both taps at 0 when the tap
loop starts, and then of the codes in use. With two taps the link model's bench moves it to the eye of the
codes in use at words 400, 700, 1,000 and 1,300 of the tap loop, until a move is shorter than the model's
phase step, and the data state runs at the last phase. With one tap it follows the tap from word 400 on. The
lane deck runs at the phase that the training ended on (Link model, section Clock). The training time by
step, on the link model over the six channels at the four signed-off corners, counted from the start of the
wake after the precharge, is given below (model bench, ``signoff sim`` at each corner on commit 349ba5f). The rows of the
specification hold the whole adaptation to 4,000 words.

.. list-table::
   :header-rows: 1

   * - Step
     - Words
   * - wake ahead of training (``TRAIN_WAKE_WORDS``), as the model counts it
     - 95
   * - band-pass trim, 8 even codes x (settle 48 + 8 decisions x (4 + 1))
     - 704
   * - band-pass trim, the coarse peak's 2 odd neighbours x (settle 48 + 8 decisions x (4 + 1))
     - 176
   * - low-band power P, settle 48 + 8 decisions x (4 + 32)
     - 336
   * - Nyquist power N at the start code, settle 48 + 8 decisions x (4 + 32)
     - 336
   * - calibrate in all, with the peak, tie, interpolation and thresholds
     - 1,577 to 1,585
   * - CTLE loop, dwells of settle 48 + 32 votes
     - 83 to 563
   * - tap and dLev loop, two taps (one tap)
     - 1,602 (1,202)
   * - total, two taps
     - 3,358 to 3,846 (3,846 on the 16 dB channel at ff_cold)
   * - total, one tap
     - 2,958 to 3,446

An idle request (CTRL bit 2) in the data state turns off the CTLE, detector and summer tails and stops the
slicer clocks, while the termination, the common-mode node, the bias core and the logic stay on and the
registers keep the trained codes. A request made during training is taken when training ends. On leaving
idle the lane waits 24 words for the tails to settle and returns to data without retraining.

During idle the far end must either send balanced data or hold zero differential at an unchanged common mode.
A line parked at one level charges the coupling capacitors (a time constant of about 10 µs), and the model
then gives 116 errors in the 1,000 words after idle on the 16 dB channel at tt.

.. list-table:: Line states during idle
   :header-rows: 1

   * - Far end during idle
     - Allowed
     - Behaviour after 100 µs of idle
   * - balanced data (PRBS7 or any DC-balanced code)
     - yes
     - data correct within 32 words, no errors in the next 1,000 (rows idle_resume, idle_errors)
   * - zero differential, common mode unchanged
     - yes
     - data correct within 32 words, no errors in the next 1,000 (rows idle_resume_zero_line,
       idle_errors_zero_line)
   * - parked at one level
     - no
     - errors for thousands of words while the coupling capacitors discharge

Performance
-----------

The tables give the figures of ``signoff run signoff/lane.toml`` in the clean-clone CI run (``.ci/run`` with
an empty HOME) of commit 0889847, at tt, ss_hot, ss_cold and ff_cold, in the default mode (two taps) unless a
row names the one-tap mode. The figures of the model and lane benches come instead from ``signoff sim`` of
each bench on commit 349ba5f, whose detector calibration changed the codes that training finds (the model
bench on commit 73ef8a7 and the lane bench on 902931e, which select the tone from the training wake, gave the
same figures, and the model bench the row of the tone switch), the wake rows from the wake bench on 315af09,
whose power-up case selects the tone, the energy from
the lane bench on 4bf0314, which records rx_logic's power anew, and the flow's figures from its bench on
8d7201e. The blocks that the other rows measure are unchanged since 0889847. The lane, model, slicer and summer
benches simulate the extracted dfe_half, and the lane deck runs with the detector asleep, as the data state has
it, at the clock phase where training ended. The channels are the project's own RLGC models and no compliance
with a standard is claimed. A transistor run of a few hundred bits proves no low error rate, and ngspice's
devices carry no noise in transient, so the error rows give the count of bits compared and no rate.

.. list-table:: Rows of the specification
   :header-rows: 1

   * - Row
     - Limit
     - Worst figure
     - Corner
     - Source
   * - PRBS7 errors, 16 dB channel, logic-found codes
     - 0
     - 0 in 183 bits
     - all
     - extracted dfe_half
   * - summer output eye height, 16 dB channel
     - at least 80 mV
     - 260.64 mV
     - ss_cold
     - extracted dfe_half
   * - summer output eye width
     - at least 0.4 UI
     - 0.906 UI
     - ss_hot
     - extracted dfe_half
   * - model eye height against transistors
     - at most 20 %
     - 1.35 %
     - ff_cold
     - model and extracted dfe_half
   * - model sampling margin against transistors
     - at most 20 %
     - 2.73 %
     - ss_hot
     - model and extracted dfe_half
   * - CTLE boost at 800 MHz, code 0
     - at most 1 dB
     - 0.375 dB
     - ss_hot
     - schematic
   * - CTLE boost at 800 MHz, code 15
     - at least 12 dB
     - 17.594 dB
     - ss_hot
     - schematic
   * - CTLE largest and smallest step
     - 1.5 dB and above 0 dB
     - 1.262 dB and 1.027 dB
     - ss_cold, ss_hot
     - schematic
   * - slicer, 15 mV resolved at the summer output
     - at most 350 ps
     - 339.2 ps
     - ss_cold
     - extracted dfe_half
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
     - 1 step
     - ss_hot, ss_cold, ff_cold
     - model
   * - adapted taps against the best model eye, the larger miss of the two
     - within 1 step
     - 3 steps (missed)
     - ss_hot
     - model
   * - adaptation time
     - at most 4,000 words
     - 3,846 words
     - ff_cold
     - model
   * - idle exit, balanced line or zero differential
     - at most 32 words, no errors in 16,000 bits
     - 21 words, 0 errors
     - all
     - model with the logic driving pd
   * - energy per bit, stretch
     - at most 12 pJ/bit
     - 12.62 pJ/bit (missed)
     - tt
     - extracted dfe_half and rx_logic's recorded routed power

.. list-table:: Rows of the design (gain staging, detector, clocks, wake, cost)
   :header-rows: 1

   * - Row
     - Limit
     - Figures at tt, ss_hot, ss_cold, ff_cold
     - Source
   * - data level at the adapted codes, fewest and most over the channels
     - 150 to 250 mV
     - 143.1 to 190.2, 181.9 to 241.2, 156.4 to 201.5, 132.0 to 159.4 mV (missed at tt and ff_cold)
     - model
   * - chain's 1 dB compression over the largest data level
     - at least 1.6
     - 2.178, 2.179, 1.833, 2.267
     - model
   * - dLev full scale over the largest data level
     - at least 1.25
     - 2.447, 1.897, 2.274, 3.262
     - model
   * - tap codes above the largest best tap, both tap modes
     - at least 3
     - 30, 30, 28, 29
     - model
   * - second-tap codes above the largest best second tap
     - at least 2
     - 25, 24, 25, 26
     - model
   * - adapted CTLE code and tap against the best one-tap eye, tap2_off set
     - within 1 step
     - 0 and 1, 0 and 1, 1 and 2, 1 and 2 (tap missed at ss_cold and ff_cold)
     - model
   * - adaptation time, tap2_off set
     - at most 4,000 words
     - 3,199, 3,278, 3,205, 3,446
     - model
   * - error slicer decisions against the model's, model input beyond 5 mV of threshold
     - 0
     - 28, 32, 15, 28 of 183 bits (missed)
     - extracted dfe_half and model
   * - threshold over the threshold DAC full scale
     - at most 90 %
     - 29.8, 33.8, 35.4, 28.4 %
     - model
   * - thr_hi's distance from its settled trial at det_cal's first vote, 19 ns after the code lines move
     - at most 1 code
     - 0.202, 0.380, 0.419, 0.273 codes
     - schematic
   * - tone readings against the settled codes, every channel, both tap modes
     - at most 1 code
     - 0, 0, 0, 0 codes
     - model
   * - vint's distance from its settled tone level over det_cal's first trim reading, after the training wake
     - at most 1 code
     - 0.168, 0.242, 0.220, 0.031 codes
     - schematic
   * - CTLE DC gain, stage 1 and stage 2
     - within 0.5 dB of tt (-0.252 and -0.380 dB)
     - -0.252 and -0.380, -0.109 and -0.192, -0.158 and -0.275, -0.324 and -0.451 dB
     - schematic
   * - CTLE steps at the slow corners
     - 1.0 to 1.4 dB
     - 1.027 to 1.195 (ss_hot), 1.058 to 1.262 dB (ss_cold)
     - schematic
   * - CTLE output pole with its load
     - at least 2.5 GHz
     - 3.47, 2.86, 3.11, 4.23 GHz
     - schematic
   * - summer 1 dB compression, output
     - at least 400 mV
     - 624.7, 649.7, 591.6, 632.0 mV
     - extracted dfe_half
   * - summer output common mode over the codes of both taps
     - 1.0 to 1.45 V
     - 1.201 to 1.234, 1.041 to 1.127, 1.173 to 1.179, 1.296 to 1.304 V
     - extracted dfe_half
   * - second tap at 90 % after the data slicer moves
     - at most 775 ps
     - 170.7, 239.1, 249.1, 129.8 ps
     - extracted dfe_half
   * - detector ratio of a fixed PRBS7 input
     - 0.95 to 1.25 dB
     - 1.101, 1.102, 1.385, 1.110 dB (missed at ss_cold)
     - schematic
   * - that ratio from full to half amplitude
     - within 0.15 dB
     - -0.068, -0.022, -0.070, -0.097 dB
     - schematic
   * - tone peak codes from the end of the trim range
     - at least 2
     - 6, 2, 4, 2
     - schematic
   * - detector wake from det_pd, either band
     - at most 1280 ns (the logic's 128 words)
     - 802.5, 992.5, 952.5, 612.5 ns
     - schematic
   * - detector wake with pd, before training, the tone selected a word after det_pd falls
     - at most 1440 ns (96-word wake and 48-word settle)
     - 892.5, 1072.5, 1062.5, 702.5 ns
     - schematic
   * - bias, CTLE and summer wake from pd
     - at most 200 ns
     - 85.6, 107.5, 88.2, 66.9 ns
     - schematic
   * - logic clock edge after the slicer edge it samples
     - 750 to 1050 ps
     - 883 to 898, 972 to 979, 941 to 962, 817 to 830 ps
     - schematic
   * - rx_logic setup slack, ss_n40C_1v60 and ff_n40C_1v95, 5 % derate
     - at least 0
     - 0.016 and 0.293 ns
     - OpenROAD flow, routed and extracted
   * - rx_logic hold slack, ss_n40C_1v60 and ff_n40C_1v95, 5 % derate
     - at least 0
     - 0.034 and 0.074 ns
     - OpenROAD flow, routed and extracted
   * - rx_logic detailed routing violations, and the derate read back
     - 0, at least 5 %
     - 0, 5 %
     - OpenROAD flow
   * - detector put to sleep after running, current over that asleep from its operating point
     - at most 5 %
     - -9.35, -9.58, -8.50, -6.26 %
     - schematic
   * - CPU time of the lane's transistor deck
     - at most 400 s at tt
     - 99.9 s
     - ngspice's own resource use

The threshold row is (P r' + N t)(1 + d) over the threshold DAC's full scale (Registers, TARGET and TILT).

Clocking requirement
~~~~~~~~~~~~~~~~~~~~

The lane takes its slicer clocks from outside (clk0 and clk180 through clk_buf) and has no phase detector of
its own. The figures here hold with that clock at the centre of the eye of the codes in use: the eye of the
start code 7 during calibration and the CTLE loop, that of the landed code with both taps at 0 when the tap
loop starts, and that of the codes in use after it (Operation), up to the phase that the data state runs at. The eye centre is the
middle of the widest span of positive opening within half a UI of the main cursor (Link model, section
Clock). The link model's bench holds its clock so, and the lane deck runs at the phase where training ended;
on the 16 dB channel that phase, the mid-swing time of clk0 modulo its 1,250 ps period, is 1.8, 1235.3, 1222.0
and 19.0 ps at tt, ss_hot, ss_cold and ff_cold (lane bench, ``signoff sim`` on commit 349ba5f).

Adaptation
~~~~~~~~~~

The best model eye is the CTLE code and pair of taps with the largest opening ratio, the inner opening over
the data level, both taken at the centre of that code's and taps' own eye, searched exactly over the classes
of the two previous decisions with the lowest code and the smallest taps winning a tie (Link model, sections
Eye and Best model eye). In the one-tap mode the second tap is held at 0 in the search as in the lane.
Training runs on the CTLE characterised with the detector awake, and the best eye, the eye at the trained
codes and the lane comparison on the CTLE with the detector asleep. The adaptation per channel at every corner
is given below from the model bench runs on commit 349ba5f, as landed and best codes with the opening ratio in
brackets (the landed ratio only where it differs).

.. list-table:: Adapted and best codes with two taps (CTLE/tap/second tap, opening ratio)
   :header-rows: 1

   * - Channel
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - 6 dB
     - 5/0/+4 (1.840), best 5/1/+4 (1.872)
     - 3/0/+3 (1.800), best 3/1/+5 (1.860)
     - 3/2/+4 (1.809), best 3/3/+5 (1.852)
     - 7/2/+3 (1.843), best 8/0/+3 (1.874)
   * - 8 dB
     - 6/0/+5, best 6/0/+5 (1.819)
     - 4/0/+5 (1.802), best 4/0/+6 (1.815)
     - 4/1/+5 (1.775), best 4/2/+6 (1.812)
     - 8/2/+4, best 8/2/+4 (1.820)
   * - 10 dB
     - 7/0/+5, best 7/0/+5 (1.775)
     - 5/0/+5 (1.754), best 5/0/+7 (1.771)
     - 5/1/+4 (1.720), best 5/2/+6 (1.772)
     - 9/2/+4 (1.761), best 9/2/+5 (1.780)
   * - 12 dB
     - 8/0/+4 (1.694), best 8/0/+6 (1.730)
     - 7/0/+10 (1.578), best 6/0/+7 (1.734)
     - 7/0/+8 (1.646), best 6/1/+6 (1.727)
     - 11/0/+5 (1.722), best 10/2/+5 (1.735)
   * - 14 dB
     - 9/0/+5 (1.673), best 9/1/+6 (1.698)
     - 7/0/+5 (1.665), best 7/0/+7 (1.690)
     - 7/0/+5 (1.631), best 7/1/+6 (1.691)
     - 12/0/+5 (1.687), best 11/2/+5 (1.691)
   * - 16 dB
     - 10/0/+4 (1.611), best 10/1/+5 (1.669)
     - 8/0/+4 (1.605), best 8/1/+6 (1.668)
     - 8/1/+5 (1.640), best 8/1/+6 (1.658)
     - 13/0/+5 (1.653), best 12/2/+5 (1.658)

.. list-table:: Adapted and best codes with tap2_off set (CTLE/tap, opening ratio)
   :header-rows: 1

   * - Channel
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - 6 dB
     - 5/0 (1.758), best 5/1 (1.784)
     - 3/1, best 3/1 (1.772)
     - 4/0, best 4/0 (1.782)
     - 8/0, best 8/0 (1.804)
   * - 8 dB
     - 6/0 (1.710), best 6/1 (1.711)
     - 4/0, best 4/0 (1.710)
     - 5/0 (1.681), best 4/2 (1.701)
     - 9/0, best 9/0 (1.721)
   * - 10 dB
     - 7/0, best 7/0 (1.656)
     - 5/0, best 5/0 (1.656)
     - 5/1 (1.634), best 5/2 (1.641)
     - 10/0 (1.650), best 9/2 (1.652)
   * - 12 dB
     - 8/0, best 8/0 (1.594)
     - 6/0, best 6/0 (1.606)
     - 7/0 (1.555), best 6/1 (1.588)
     - 12/0 (1.502), best 11/0 (1.596)
   * - 14 dB
     - 9/0 (1.540), best 9/1 (1.552)
     - 7/0, best 7/0 (1.555)
     - 7/1, best 7/1 (1.546)
     - 13/0 (1.480), best 12/0 (1.560)
   * - 16 dB
     - 10/0 (1.499), best 10/1 (1.528)
     - 8/0 (1.513), best 8/1 (1.529)
     - 8/0 (1.475), best 9/0 (1.517)
     - 13/0, best 13/0 (1.540)

In the two-tap mode adapted_ctle_code is met at every corner (one code at ss_hot, ss_cold and ff_cold), and
the taps miss by up to 3 steps at ss_hot and 2 at the other corners, so adapted_tap stays missed
(signoff/pending). At ss_hot the 12 dB channel lands one CTLE code above the best, with the second tap at +10
against +7, and elsewhere the second tap settles 1 or 2 codes below the best, where it steps between two codes
through the tap loop's slow phase and training ends on either (Design failures, section Second tap). In the one-tap mode the CTLE lands within one code and the tap within one step at tt and ss_hot,
and the tap misses by 2 steps at ss_cold and ff_cold. The data level at the two-tap codes is missed low on the
16 dB channel at tt (143.07 mV) and ff_cold (131.98 mV) (signoff/pending).

At tt the lane bench trained on the model to CTLE code 10, tap 0, second tap +4 and dLev code 19, and the
transistor lane with the extracted dfe_half and the detector asleep then showed 0 errors in 183 bits, an eye
of 233.34 mV and 0.922 UI and a sampling margin of 116.19 mV, against 235.84 mV and 113.78 mV from the model
(``signoff sim`` on commit 349ba5f). Its error slicers disagreed with the model's on 28 of the 183 bits where
the model puts their input more than 5 mV from the threshold and on 10 more within 5 mV, and they fired on
nearly every one (a mean dLev update of +0.978 against +0.133 on the model), so the transistor lane's dLev loop
would not hold the code that the model found (Design failures, section Second tap). The plots ``doc/img/lane_eye_tt.png`` and
``doc/img/training_tt.png`` were made by ``benches/plot_lane.py`` from that run's tt folder. The same
transistor lane at tt on every channel, each with the codes that the logic found on the model of that channel,
is given in Channel sweep, outside CI, from an earlier one-tap landing.

Noise and bit error ratio estimate
----------------------------------

ngspice's devices carry no noise in transient, so the model adds it. At each corner the model bench runs
.noise on the termination, both CTLE stages and a summer at every CTLE code, on the slicer held in its
integrating state (integrated over the noise bandwidth of its integration time) and on each stage of clk_buf
held at its trip point, whose noise over the edge's slope gives its jitter (Link model, section Noise, jitter
and bit error ratio). The bathtub of the 16 dB channel at the adapted codes follows from the PRBS7 bits of the
model at each phase with Gaussian noise and Gaussian random jitter. It is an estimate that leaves out the
slicer's random offset, crosstalk, supply noise and the bench clock's own jitter, and the error rows of the
specification remain counts of bits simulated.

.. list-table:: Model bench, ``signoff sim`` at each corner on commit 349ba5f, 16 dB channel at the adapted codes (two taps)
   :header-rows: 1

   * - Corner
     - Noise at the summer output (mV rms)
     - Random jitter (ps rms)
     - log10 BER at the eye centre
     - Width at BER 1e-12 (UI)
   * - tt
     - 1.346
     - 0.127
     - -1637
     - 0.868
   * - ss_hot
     - 1.585
     - 0.187
     - -1813
     - 0.873
   * - ss_cold
     - 1.228
     - 0.144
     - -2342
     - 0.880
   * - ff_cold
     - 1.150
     - 0.091
     - -1682
     - 0.863

.. image:: img/bathtub.png

The estimate says only that device noise and jitter do not limit this eye, whose inner opening is some 100
times the noise. The width at 1e-12 is set by the ISI at the eye's edges.

Power
-----

In data the detector sleeps (det_pd high) and rx_logic gates the word clock of its training blocks, so the lane
takes less than in training. The table gives each block's supply power at tt in both states. The analog blocks
come from their block benches on the schematic (dfe_half from its extraction), the detector from the detector
bench's supply deck with PRBS7 on its inputs and the word clock running (clean-clone CI run of commit
b9cde1c), and rx_logic from the flow bench, OpenSTA's report_power at tt_025C_1v80 on the routed netlist with
its parasitics and the activity of a gate-level run in Icarus (``flow/run.py --record`` on commit f664053).
Asleep, the
detector keeps its squarers and integrator on the bias line, so that it wakes within the logic's 128-word wait, and switches off its band-pass,
reference buffers, comparator preamplifiers and comparator clock.

.. list-table::
   :header-rows: 1

   * - Block
     - Data (mW)
     - Training (mW)
     - Bench and source
   * - rx_term and common mode
     - 0.18
     - 0.18
     - return_loss, schematic, CI run of 6824d91
   * - CTLE, two stages
     - 5.51
     - 5.51
     - ctle, schematic, CI run of 6824d91
   * - detector with its DACs and comparators
     - 0.43
     - 1.72
     - detector, schematic, CI run of b9cde1c
   * - dfe_half, two (each a summer and two slicers)
     - 7.53
     - 7.53
     - slicer, extracted, ``signoff sim`` at tt on 7ad5f1b
   * - second tap, two DACs at code 4 (at full code 0.198 mW each)
     - 0.05
     - 0.05
     - summer, extracted, CI run of 0889847
   * - clock buffers
     - 1.83
     - 1.83
     - clock, schematic, CI run of 6824d91
   * - bias
     - 0.53
     - 0.53
     - clock, schematic, CI run of 6824d91
   * - rx_logic
     - 4.10
     - 6.32
     - flow, routed netlist, recorded on f664053
   * - total
     - 20.16
     - 23.67
     -

The lane bench measures the whole analog lane in data from its transistor deck's supply (the detector asleep,
the extracted dfe_half, both taps at their trained codes), 10.06 pJ/bit at 1.6 Gb/s, and adds rx_logic's
recorded 4.10 mW (2.57 pJ/bit), for 12.62 pJ/bit (lane bench, ``signoff sim`` at tt on commit 4bf0314) against
the stretch row's 12 (12.49 pJ/bit with one tap in the CI run of commit c0aa282), which stays missed
after three recorded attempts (Design failures, Energy). The detector's squarers and
integrator, kept on in data for the wake, take 0.27 pJ/bit of it. The training estimate of rx_logic averages a
gate-level run from the fall of det_pd to the first data word.

Each dfe_half takes 3.76 mW at tt in the slicer bench (its slicers clocked at 800 MHz, the summer biased from
the bias cell, second tap at code 0), of which the summer bench gives 2.86 mW to the summer. The second tap's
DAC sinks 3.8 µA a code, 0.198 mW at full code at tt (summer bench, extracted, CI run of 0889847), and its
sign mux draws no static current. The CTLE takes more than the 4.3 mW of
the plan, because its tails carry 16 units a side so that stage 1 stays linear with the shorter loads that keep
its output pole above 2.5 GHz. Each summer carries 15 tail units a side (1.5 mA at tt) for the chain's headroom
at the slow corners. rx_logic takes about 2.7 times the 1.5 mW of the plan, 1.40 mW of it in its clock tree
(Receiver logic, section Power).

Layout
------

dfe_half, one summer with its data and error slicers, is the drawn block. ``layout/dfe_half.py`` draws it
with klayout.db on the kit's layers and writes ``build/gds/dfe_half.gds`` in every build (``make gds``); the
GDS is not committed. ``make layout-png`` draws ``doc/img/dfe_half_layout.png`` from it with the same
script. ``signoff run signoff/dfe_half.toml`` checks it with the kit's KLayout deck and Magic's full rules,
matches it against the schematic with Magic and Netgen, extracts it with capacitance only and runs the
block's own row on the extracted netlist. The lane, model, summer and slicer benches of
``signoff/lane.toml`` simulate the same extracted netlist; every other block is still its schematic.

.. image:: img/dfe_half_layout.png

The data slicer sits left of the summer and the error slicer, mirrored, right of it. The summer's output
buses run across the whole summer, and each side reaches its slicer's inputs through two mirrored jogs of
equal length. The clock enters at the bottom centre on met4 and climbs to both slicers by mirrored risers.
In each slicer the main and threshold pairs share one diffusion as A A B B B B A A with dummy poly at the
ends, over a tail centred under them, and the two latch halves are drawn from one mirrored description. In
the summer the lvt pair and the tap pair share one row, common-centroid, the two tails interleave their 15
units a side over three rows with dummy poly at every end, and the loads and the common-mode loop are
mirrored about the cell's axis. The 45 µm leg of the common-mode divider is two 22.5 µm pieces in series,
which raises the output common mode by 5 to 9 mV (Design failures, Layout of dfe_half). The second tap's pair
sits beside the gap left of the summer with its outputs taken up the gap, and its sign mux and the sign
inverter sit in the summer's n-well above the header. The data slicer's d and db reach the mux over the
slicers in a channel along the top of the cell, 1.5 µm high, which adds 9.9 fF of wiring to d and 8.5 fF to db
(4.5 fF on e).

.. list-table:: dfe_half, from ``signoff run signoff/dfe_half.toml`` in the clean-clone CI run of commit 0889847
   :header-rows: 1

   * - Item
     - Figure
   * - size
     - 49.5 µm x 52.95 µm, 2621.0 µm² (dfe_half.area_um2; 2546.8 µm² with one tap)
   * - DRC, KLayout deck and Magic full rules
     - no violation
   * - LVS
     - 103 devices and 44 nets match uniquely
   * - extracted wiring capacitance, all nets
     - 413.9 fF (dfe_half.wiring_fF; 388.7 fF with one tap)
   * - slicer resolution, 15 mV at the summer output
     - 325.1 ps at ss_hot, 339.2 ps at ss_cold (limit 350 ps; 312.8 and 308.7 ps with one tap)

The second pair's gates and the wire from each data slicer to the mux cost the slicer 14 to 31 ps at the slow
corners, which leaves 10.8 ps of the resolution row at ss_cold (Design failures, section Second tap). With the
extracted block the summer's time constant is 26.7 to 29.3 ps, its first tap settles in 68.8 to 100.8 ps and
its second tap in 129.8 to 249.1 ps over the four corners, against 65 ps, 150 ps and 775 ps (summer bench of
the same CI run).

Simulation cost
---------------

The transistor deck of the lane (220 bit times after a 2.5 ns rest, a 10 ps step ceiling, both taps and
the error slicers probed) took 99.9 CPU seconds at tt against the plan's 400, and 106.2, 118.7 and 107.1 s at
ss_hot, ss_cold and ff_cold, as the deck's own ngspice process used them in ``signoff sim`` of the lane bench on
commit 349ba5f, four corners at once. The clean-clone CI run of commit 2f222ab, with every bench of the four
corners running at once, gave 206.5, 226.9, 235.6 and 215.4 s, that of commit 0889847 159.8, 187.7, 174.9 and
149.6 s, and earlier clean-clone CI runs gave 122.4 s
(c0aa282, one tap), 64.9 to 70.2 s (21bdfa8, b9cde1c), 241.3 to 265.3 s and 142.4 s (d8b6216) for the deck, so the figure depends strongly on the machine and its load. Four
measures brought the deck there from 778 s by hand (Design failures, Lane bench): both clock delays at full
precision, so that the edges of clk0 and clk180 share their breakpoints, KLU, only the probed vectors saved,
and the extracted fingers of dfe_half merged into one instance each. Each moved the eye and the sampling
margin by less than 0.02 % at tt. Device bypass, tried as well, moved the summer at ff_cold by some 200 ps and
is not used. The deck runs with a current tolerance of 10 pA (Design failures, Lane bench). The 16 dB channel
alone takes 3.7 CPU seconds in its vector-fit form (Channels, section "CPU time and choice of form"). The model
bench, which trains every channel in both tap modes, took 523.7, 526.1, 555.5 and 626.4 CPU s at tt, ss_hot,
ss_cold and ff_cold in the CI run of 2f222ab, of which its switch deck (row tone_switch) takes some 230 to 300 s,
and 216.4, 211.7, 218.0 and 269.2 s in that of 0889847 before that deck, against its budget of 240, which every
corner now misses (signoff/pending); with one tap it took 143.6 to 193.1 s (CI run of c0aa282). At ff_cold every operating point of its decks falls back to gmin stepping, so it takes the
longest (Link model, section Characterisation time). The flow bench took 1414 s of wall time on four threads
in the CI run of 0889847 against the plan's 15 minutes, which it missed on this machine (777 s alone on
commit 089bd1a, 1266 s in the CI run of c0aa282, 629 s and 677 s in those of d8b6216 and f36823b, before the
TILT arithmetic).

``signoff run signoff/dfe_half.toml`` (DRC, LVS, extraction, the slicer row at both slow corners and both
faults) passed in the same CI run, with the same area and wiring as in the table of Layout. The whole CI run
took 39 minutes 9 seconds on 8 cores, of which the lane's rows took 1,721 s and its planted faults 454 s.

The summer, clock, wake and slicer_offset benches are plain ngspice decks in benches/, each followed by a
post script that reads the files the deck wrote and prints the figures. The summer deck sweeps every tap code
with both previous decisions in one dc sweep and moves its feedback pair onto a driver slicer for the tap
step, and the offset deck bisects the input of one mismatch sample within one ngspice run. At tt and ss_hot
each gave the same figures as the Python deck writers that it replaced, except that the summer's 1 dB
compression point, now taken in 10 mV steps a side, moved by at most 0.1 mV, its tap settling by at most
0.02 ps and its tap DNL by 0.00002 LSB. The table gives the CPU seconds (user and system) of
``signoff sim signoff/lane.toml BENCH --corner C -j 1`` on commit a7ccd0a, each run beside the same bench of
commit de955c8 on a loaded machine (the schematics, with dfe_half extracted). Repeated runs of the clock
bench spread over 10 to 14 s in either form. At ss_hot every dc point of a deck with the bias cell needs
gmin stepping (Design failures, Summer). The wake deck keeps its three detector transients of 1.22 µs whole,
at about 17 s each, and stays near a minute.

.. list-table::
   :header-rows: 1

   * - Bench
     - tt, before (s)
     - tt, after (s)
     - ss_hot, before (s)
     - ss_hot, after (s)
   * - summer
     - 26.1
     - 18.7
     - 69.4
     - 43.4
   * - clock
     - 11.7
     - 11.8
     - 10.4
     - 13.9
   * - wake
     - 71.8
     - 64.3
     - 70.3
     - 58.1
   * - slicer_offset, 30 samples
     - 307.1
     - 118.2
     - 236.5 (not paired)
     - 110.5 (not paired)
