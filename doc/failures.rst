Design failures
===============

Each entry is a failure met while designing the lane, with its cause and its fix.

Termination
-----------

Parallel legs came out at four times their value
   A multiplier (m) on a res_high_po instance is ignored by ngspice, so each 50 ohm leg was 200 ohm and the
   precharge set vcm to 1.04 V. Each strip is now its own instance.

Precharge pulled vcm low
   The on-resistance of the precharge switches sat in series with the lower arm of the precharge divider and
   pulled vcm 27 to 45 mV low. The lower arm was made 8 % longer.

Reference current of the wrong sense
   A bench that sank 50 uA out of iref drove it to -0.86 V, so vbn was 0.29 V and the CTLE was off (DC gain
   of -68 dB at ss). The reference is sourced from VDD into iref in every bench.

CTLE
----

Boost at code 0 above 1 dB
   A fixed degeneration capacitor of two units gave 1.3 dB at code 0 and a first step of 1.48 dB at ss_hot.
   The fixed part was cut to about half a unit.

Output pole at 2.08 GHz at ss_hot after the gain change
   Loads of 775 ohm drove about 99 fF. A wider pair with shorter loads reached only 2.55 GHz, because its drain
   capacitance took the gain back. Loads and degeneration were shortened to 0.75 of their length with 16 tail
   units a side, and the summer inputs were degenerated, giving 2.75 GHz.

Binary capacitor weights gave steps of 0.52 to 1.38 dB
   The boost saturates at large degeneration capacitance, so binary weights give steps that shrink towards
   the top codes, and segmented weights with up to 8 lines still gave 0.90 to 1.37 dB. The capacitor is now 15
   elements sized from a measured map of boost against capacitance, switched as a thermometer.

Off elements raised the boost at code 0
   The switched-off elements added their switch capacitance, giving 0.82 dB at code 0 and a first step of
   1.45 dB. The fixed part was cut from 1.3 to 0.8 units and the increments were rescaled.

Decoders in every stage doubled the lane deck's CPU time
   A static thermometer decoder of 108 transistors in each stage took about 45 % more CPU time in the lane deck
   (720 s against the 400 s budget), although its inputs never move during a run. The code is decoded in the
   logic, and the stages take the 15 lines.

Output pole read through the degeneration zero
   The output impedance was first probed at code 15, where the zero corrupts the pole. It is probed at code 0.

Return loss of -60 dB
   The return-loss probe was reversed. It was turned round, and the measurement now refuses an impedance with
   a negative real part.

Steps at the slow crossings with lower passives
   At ss_cold_rc_low the boost steps rise from 0.449 dB at the first code to 1.503 dB at the last, and at
   ss_cold_rc_typical from 0.716 to 1.339 dB, against 1.058 to 1.262 dB at ss_cold and 1.027 to 1.195 dB at
   ss_hot (ctle bench, worse of the detector's two states, schematic, commit ded9771). Lower passives put the
   degeneration zero higher, so the low codes sit further inside the region where the boost grows with the
   square of the capacitance. The first step falls to 0.68 of its ss_cold value with typical passives and to
   0.42 with low ones, while at ss_hot the steps shrink towards the top code as the boost saturates. The
   boost span from code 0 to code 15 is also only 13.86 dB at ss_cold_rc_low, so even equal steps there would
   average 0.92 dB. The element map lies between the two signed slow corners, and every attempt that narrows
   the steps at a crossing widens them at a signed corner. Three attempts were run on the ctle bench
   (``signoff sim`` on variants of commit ded9771, schematics), and none was kept.

   First attempt: element 15 of w=12.55 (switch w=11.44) in place of w=12.65, to bring the last step at
   ss_cold_rc_low under 1.5 dB. It gives 1.483 dB there, so ctle_step_largest holds at the crossing, but the
   last step at ss_hot falls from 1.027 to 1.014 dB and the top boost from 17.595 to 17.581 dB, worse figures
   on two locked rows at a signed corner. The smallest steps at the crossings stay at 0.449 and 0.716 dB.

   Second attempt: a fixed part of w=7.0 in place of w=4.70, to move code 0 out of the square-law region.
   The steps at ss_cold_rc_low become 0.512 to 1.446 dB and at ss_cold_rc_typical 0.806 to 1.275 dB, but code
   0 boosts 1.203 dB at ss_hot and 1.017 dB at ss_cold against at most 1 dB, and the last step at ss_hot is
   0.970 dB.

   Third attempt: the fifteen elements resized from the boost map of ss_cold_rc_low for equal steps there,
   with the same total capacitance and each switch following its capacitor. ss_cold_rc_low gives 0.894 to
   0.952 dB and ss_cold_rc_typical 0.789 to 1.445 dB, while ss_hot reaches 0.602 to 2.243 dB and ss_cold
   0.663 to 2.081 dB, far outside ctle_step_largest.

   ctle_step_largest stays missed at ss_cold_rc_low with 1.503 dB, and both uniform-step rows at the two ss
   crossings, all listed in signoff/pending. Holding the steps at every passive corner needs a boost that
   follows the logarithm of the capacitance over the whole code range, or a degeneration time constant that
   does not move with the resistor and capacitor corners.

Summer
------

No common mode inside the window
   With the output common mode set by the load drop alone, the resistor spread of about 18 % over corners, the
   supply range and an 80 mV shift over the tap range left no operating point inside 1.0 to 1.45 V.
   Common-mode feedback on a PMOS header was added.

Header driven from the output common mode
   The threshold of pfet_01v8 near 1 V made the header drop 1.1 V and left the output at 0.43 to 0.75 V.
   An amplifier drives the header instead.

Feedback amplifier collapsed at ss_cold
   Its regular-threshold PMOS mirror pushed the diode node below the input pair's source. The mirror uses
   lvt devices.

Summer compressed at 216 mV at ss_cold
   After the constant-gm bias the summer ran at a tt data level of 258 to 314 mV and compressed by 1 dB at
   216 mV at ss_cold. The main pair is degenerated and its tail raised to 1 mA, giving a 1 dB point of at
   least 403 mV and data levels of 157 to 241 mV over every channel and corner.

Tap settling margin lost
   After a slicer change the summer time constant at ss_hot became 52 ps and the tap settled in 136 ps.
   Smaller loads, more tail current and a wider tap pair give 42 ps and 117 ps.

Chain headroom and data level over the corners
   The chain's 1 dB compression point must be at least 1.6 times the largest data level at the adapted
   codes, and that data level at most 250 mV. Three attempts are recorded (model bench, every channel); the
   dLev range, missed at first, is met, and the rest stays listed in signoff/pending with the best figure.

   First attempt: the degenerated summer of the gain staging. The chain compressed at 410.7 mV at ss_hot
   and 320.8 mV at ss_cold against data levels of 308.3 and 226.5 mV (ratios 1.33 and 1.42), and the dLev
   full scale was 323.5 mV, 1.05 times the ss_hot data level. The summer's tails sat near triode at ss_hot,
   where the CTLE output rests at 1.22 V. Next: an lvt main pair (w=7.5) with 14 tail units and l=7.5, and the
   vr_hi tap two segments higher. ss_hot reached 1.567 (491.8 over 313.8 mV) and ss_cold 1.58 (362.2 over
   229.3 mV). The vr_hi buffer then lost regulation at ss_cold (1.692 V against 1.5675 V) with its input pair
   in triode under narrow loads; loads of w=4 hold it within 1.2 mV at every corner.

   Second attempt (kept): an lvt main pair of w=10, 15 tail units a side, a degeneration of l=8.2 to hold the
   gain, and a header of w=120, which a w=72 header needed to keep the output common mode above 1.06 V at
   full tap at ss_hot. The model's pad sweep of 0.4 V a side then ended before the ss_hot chain had lost
   1 dB; at 0.5 V a side it compresses at 522.1 mV, a ratio of 1.619. ss_cold gives 1.584 (372.1 over
   235.0 mV), where the two CTLE stages lose 0.77 dB at 600 mVppd on the pads and the summer adds 0.15 dB.

   Third attempt: a double-width unit for the summer's bias diode and tails gave 1.579 at ss_hot and 1.561 at
   ss_cold, and was taken back. With ideal tail currents the CTLE's loss at 600 mVppd moves only from -0.42
   to -0.37 dB; 25 % more CTLE tail current halves it but lowers the CTLE output by 80 mV and raises each
   stage's DC gain by 0.23 dB, which would move the detector's and the adaptation's tuning, and 16 to 18
   summer units run the header out at ss_hot. summer_headroom stays missed at ss_cold with 1.584.

   The data level at the adapted codes reached 308.3, 313.8 and 322.6 mV at ss_hot over the three attempts,
   while ff_cold gives 152.4 mV at its smallest: a spread of 2.12 against the window's 1.67, so no gain
   fits both corners. Most of it comes from the CTLE landing one to three codes above the best code on the
   10 to 16 dB channels at ss_hot (section Adaptation); at the best codes the ss_hot data levels lie within
   the window, 194.7 to 249.5 mV.

   After the detector's top reference changed (section Detector), the 10 dB channel at ss_hot landed on code
   10 against the best 8, and the clean-clone CI run gave a data level of 334.7 mV there: summer_headroom fell
   to 1.560 at ss_hot and the dLev range to 1.23. The dLev reference taps were moved to ten segments apart
   (vr_lo one segment lower), which gives a dLev full scale of 457 mV at ss_hot, 1.367 times that data level,
   and a step of about 7.2 mV (model bench, ss_hot). summer_headroom stays missed at ss_hot with 1.560 and at
   ss_cold with 1.583, and data_level_high with 334.7 mV.

Summer bench over a minute at ss_hot
   At ss_hot every dc point of a deck that holds the bias cell ends in gmin stepping, about 320 Newton
   iterations a point, and a point of a dc sweep fares no better than a fresh operating point. The vr_lo
   buffer alone causes it under the ngbehavior=hsa that signoff sets for the kit, and the same bias without
   that buffer converges from point to point. The first plain deck held a second dfe_half for the tap step,
   which doubled the cost of every point, and took 105 CPU s at ss_hot. The deck now moves the feedback pair
   of one dfe_half from the bench sources to the driver slicer between analyses and sweeps the compression in
   10 mV steps a side, which moves the 1 dB point by 0.02 mV on the ss_hot curve. A 1.6 µs input ramp in
   place of the sweep read the compressed output up to 0.9 mV off the dc curve, moved the 1 dB point by
   3.6 mV at ss_hot and took 15,665 time points, so it is not used.

Bench error detection
---------------------

A healthy run flagged as failed
   The bench helper matched any log line holding "error", and ngspice prints node names such as
   xhalf.xerror.tail. The pattern now matches only ngspice's own failure messages.

Training logic
--------------

det_lo read with the wrong sense
   The first CTLE loop took det_lo as "above thr_lo", while the detector drives it high below thr_lo. The loop
   steps up on a det_lo majority.

Word load raced the counter edge
   The even streams were loaded straight into the word register on wck and raced the Johnson counter's own
   edge (hold slack of -0.53 ns at ss). Both streams are now copied four cycles before the word load, the even
   ones through a clock gate and the odd ones on a counter-stage clock whose delay tracks the odd flops.

Latch and gate clock gating failed at ss
   A latch and an AND gate gave -0.30 ns of gating slack and -0.25 ns of hold slack. The gate maps to the
   library's integrated clock gate (dlclkp_4).

Johnson counter too slow
   With reset flops and wck taken from its last stage it failed by 1.10 ns, because Yosys merged the wck copy
   into that stage. The counter resets through its NOR feedback only, and wck has its own flop with a
   different input, so it can't be merged.

Training toggled between two codes at tt
   With a dead band of 2/16 the window was 1.09 dB, and the CTLE's top steps at tt are 1.29 dB after the
   thermometer change, so the loop toggled between codes 13 and 14 until timeout_ctle. The dead band now gives
   a window wider than the largest step at any corner, and the loop stops at the first reversal on the higher
   code.

Decisions read one trial late
   The two-flop synchronisers made each threshold decision read the previous trial. Each decision then
   dropped two words, so a tone decision was 2 votes in 4 words and a low-band decision 32 votes in 34 words.
   Those two words did not cover the comparator's own word or the threshold line's settling (Tone readings
   from a trial still settling).

Tone readings from a trial still settling
   The detector comparators decide at the rising edge of wck, so a decision against a trial written at an
   edge E reaches det_cal through the synchroniser at E+3 at the earliest. With two dropped words the tone
   votes at E+3 and E+4 carried the decision taken at E, against the previous trial, and the one taken at
   E+1, against a threshold line that the vdac's 120 kohm ladder and its 50 fF filter had settled for one word
   only (time constant 11 to 17 ns). A bit that followed a rejected bit was rejected whatever the level. The
   logic bench could not show it, because its comparators answered half a word after the write against the
   code as written. The model bench's comparators now decide at the rising edge of wck against the line as
   it settles, one pole fitted to the transistor line's distance from its settled level at the first vote
   (model bench, detector deck threshold), and the rows threshold_settle and tone_reading_error judge both.
   On the old design the model bench at ss_hot read 18.4 codes at the vote and tone readings up to 35 codes
   off their settled codes (signoff sim on the working tree before the fix).
   The fix has three parts. The thresholds now come from thr_dac, an R-2R ladder of 30 kohm units with
   half-width switches, so the line's own pole is near 3 ns and each bit kicks half the charge into vidle and
   vtop. det_cal holds thr_lo at mid code through the calibration, so only thr_hi kicks the references. Each
   decision drops four words, so its first vote carries a decision taken two words after the write, 19 ns
   after the code lines move. A tone decision is now 1 vote in 5 words and a low-band decision 32 votes in 36
   words, which adds 112 words to the calibration. Units of 12 kohm were tried first. They settled the line
   itself within a word but drew four times the code-dependent current through the reference buffers'
   output resistance, which narrowed vtop - vidle by 0.75 %, and their larger kick left up to 0.84 codes at
   the vote at ss_hot, against 0.38 codes with the 30 kohm units. Two votes in six words were not taken,
   because the 160 words that they add would leave ff_cold's training within 40 words of the limit.

Tied tone readings tipped by the threshold DAC's gain
   At ff_cold the tone at trims 12 and 13 settles within a code of each other, and the old design read
   trim 12 0.011 codes below the step to 113. The 0.3 % narrower span of thr_dac moved it above, the two codes
   tied at 113, and det_cal took the lower code with its offset held at +8/16, where it had taken code 13
   with -5/16. The slope term then lowered r' by 17 % and the CTLE landed two codes below the best eye on the
   6 and 8 dB channels. Of two adjacent codes that share the largest reading, det_cal now takes the one
   beside the larger outer neighbour, the side that the peak leans to, so such a tie resolves the same way
   however the reading of either code is tipped.

Tone switch-on outlasted the settle count
   det_cal selected the tone as the calibration started. The tone pair's tail switched on with tsel and added
   its current to the band-pass loads at once, so the band node's common mode stepped, and the step reached
   vint through the AC coupling of both squarer gates. At tt vint stood some 1,350 codes above its one-pole
   settling ten words later, and at trim 0's first reading, 49 words after the switch, still 36.5 codes above
   its settled level at tt, 108.0 at ss_hot and 82.0 at ss_cold (detector deck switch of the model bench, run
   on its own on the design before the fix); the model bench at ss_cold read tone levels 24 codes off. The
   benches had not shown it, because the tone bench selects the tone from its operating point and the model
   took settled tone levels. The model bench now wakes the detector as a training does, raises tsel as the
   logic does, judges vint over trim 0's first reading (row tone_switch) and carries the measured transient
   into training. rx_logic now selects the tone one word after det_pd falls in the wake ahead of a training,
   95 words before the calibration starts, so the step decays inside the wake. The deck reads 0.03 to 0.24
   codes, and the calibration keeps its words. A first attempt in the circuit kept the tone pair biased
   whenever the detector is awake and selected the tone at its capacitive divider. It read 0.01 to 0.49 codes,
   but it lowered the band node's common mode in data by 200 mV, so the detector's data readings moved against
   the target fitted on the former ones. The CTLE landed a code high on the 6 to 12 dB channels at ss_hot, and
   data_level_high read 260.2 mV against 250.

End-code tone peak taken as interior
   With about 15 LSB of tone reading, a plateau of tied codes picked code 13. The trim is the centre of the
   tied codes, and a plateau that touches code 0 or 15 sets fail_cal.

Logic power three times its budget
   The first estimate of rx_logic in the data state gave 4.74 mW at tt against the budget of about 1.5 mW
   (synthesised netlist, gate-level activity on PRBS7), and 5.41 mW once the word clock's activity was no
   longer capped (next note). Every flip-flop pays its clock-pin power on each edge, and det_cal, ctle_loop
   and tap_loop, idle in data, took 1.9 mW on the word clock. Their clocks are now gated while each is idle
   without start, and the tap loop's samples are held at zero without start, so the estimate is 3.27 mW in
   data and 4.21 mW averaged over training. Gating the registers that change only on a bus write or a code
   change, the sequencer where it stands still and the PRBS7 error count brought it to 2.70 mW in data and
   3.77 mW over training (commit 5aa1ae6). It is still open at about 1.8 times the budget, because the
   800 MHz front end alone takes 2.5 mW.

OpenSTA capped the word clock's activity
   Without a clock tree the wck flop drove every word-clock pin with edges of several ns, and OpenSTA caps a
   pin's activity at one transition per slew, so every wck pin was counted at 1.47·10⁸ transitions a second
   instead of 2·10⁸. The outputs of the clock flops and gates now get the ideal clocks' 0.1 ns edge, and the
   script fails when a word-clock pin is not at the clock's own rate.

Propagated activity overstated the vote logic
   OpenSTA's own propagation from the slicer inputs left the Johnson counter and so the whole word-clock
   domain still, since a counter with no input has no activity to pass on. With the register outputs set by
   hand it gave 18.9 mW, 12 mW of it in the tap loop's vote adders, because it adds the densities of
   reconvergent signals. The activity now comes from a gate-level run of the data state.

Gate-level power run stuck after reset
   With the register gates in place the gate-level power bench never reached data. The gates' latches power
   up unknown and wck stays high in reset, so the library's flip-flop models made every gated flip-flop whose
   input differed from its output unknown as reset fell, the sequencer's state among them. The bench now
   forces wck low for one ck_dig cycle in the first reset, so every latch takes its enable. The RTL bench and
   the silicon are not affected, since a latch holds a value and the gated clock has no edge while wck is
   high.

Logic flow
----------

Word-clock logic far over its period at the slow corner
   The first routed run at ss_n40C_1v60 with the 5 % derate left the tap loop's vote sums 28 ns over the
   10 ns word period and the threshold products 25 ns over, and the PRBS7 error count, the interpolation and
   the sequencer's time-outs 0.5 to 7.6 ns over. None of it had been timed before the flow. The votes and the
   error count are now population counts added a word or two later, the threshold products are built bit by
   bit during the low-band measurement, the interpolation takes its three readings at the peak step, the
   sequencer compares every state's time-out at once, and the tap loop moves its codes a word after each step
   decision.

Library full adders slowed the counts
   Mapped onto the library's full adders (1.3 ns each at ss_n40C_1v60), a 16-bit population count took six
   adder delays. Synthesis leaves the sums to ABC's own gates.

Word clock's latency mixed between corners
   With both corners in one session, OpenSTA took the latency of wck through its divider from the fast corner
   for setup and from the slow corner for hold. The old copies, rewritten one ck_dig cycle after the word
   load, then drew chains of delay cells at the fast corner that broke setup at the slow one by up to 28 ns.
   The copies are now written once a word and hold for eight cycles around the load.

Clock gates placed ahead of their enables
   By default the tree builder starts each clock gate early by its own delay and the buffers below it, so the
   copy gate's enable, launched at the registers' latency, missed its setup by 0.75 ns. The tree is built with
   -no_insertion_delay, so a gate takes its clock at the registers' latency and its registers get theirs later.

Copies behind the gate lost their hold
   With the gate at the registers' latency the copies received their clock about 1.1 ns after the streams at
   the slow corner, and taken on the streams' own edges they missed hold by 0.4 ns on nets that the shift paths
   share. Each stream is now copied on the opposite edge, half a cycle after it shifts, and odd_load is gone.

Clock inverter cloned away
   A word clock generated on a clock inverter after its flop stopped the tree builder with a crash, because
   the flow's clock inverter repair replaces that inverter. The word clock leaves its flop through a buffer.

Slicer budgets counted from a gated register
   Counted from the mean clock arrival at the registers, the slicer budgets referred to a copy's clock pin,
   1 ns after the sampling registers', and setup failed by 1.3 ns. They count from ck_dig at the pin, where
   the clock bench measures it, and the flow delays the slicer paths by the tree's latency.

Hold repair refused while setup failed
   The resizer makes no hold repair while any setup path fails, so one long path left the slicer inputs 1.2 ns
   short of hold at the slow corner. The repair after the tree fixes hold with setup violations allowed, and
   both repairs aim 0.1 ns past zero.

Detailed routing slower than the CI budget
   The router's pin access took four minutes and each full routing pass three to four with two threads, so
   the first complete runs took 19 minutes against 15. The router then reused the pin access of global
   routing, and the flow bench still took 1,262 s with every bench running in the clean-clone CI run of
   commit 21bdfa8. The flow now runs on four threads (see Detailed routing crashed on reused pin access).

Slicer inputs short of setup at the slow corner
   The worst setup slack at ss_n40C_1v60 was -0.245 ns, on the slicer inputs (flow/run.py on commit ded9771,
   extracted layout). Their budget leaves 0.375 ns from the latest slicer output to the sampling edge. The
   port buffer took 0.234 ns of it and the flop's setup 0.313 ns. The timer also derated the 0.63 ns latency
   to the sampling flop late for the arrival and early for the capture, with no credit for the shared path,
   which took another 0.063 ns. The slicer nets now carry no port buffer, and the sampling flops take ck_dig
   from the root buffer of its tree. The worst setup slack at the slow corner is now 0.023 ns, on
   error_rise[8] (flow/run.py --record on commit 161f950, extracted layout).

Set flops at the slicer inputs
   A flop with an asynchronous set (dfstp_1) needs 0.23 ns of setup at ss_n40C_1v60 against 0.33 ns for
   dfxtp_1, but its output rises 1.19 ns after the clock against 0.65 ns. With set flops sampling the slicers
   and no port buffers the inputs met setup, and the shift into the next stage missed it by 0.234 ns
   (flow/run.py on commit ded9771 with the change, extracted layout). The change was not kept.

Sampling flops clocked at the pin
   Taken straight from the ck_dig pin, the sampling flops met setup by 0.043 ns. The odd streams' sampling
   flops feed the copies directly, and the copies' gated clock arrives about 1 ns after the pin at
   ss_n40C_1v60. The repair after global routing removed the hold repair's delay cells on those paths again,
   and hold was left at -0.315 ns at the slow corner and -0.174 ns at the fast one (flow/run.py on commit
   ded9771 with the change, extracted layout). The sampling flops take their clock from the root buffer
   instead, about 0.3 ns later.

Delay cells on the word load broke its setup
   The hold check of the copies against the word load took the latency of wck up to its divider from the
   slow corner at the fast one too, 1.27 ns for the word clock flop's output where the fast corner gives
   about 0.35 ns (see Word clock's latency mixed between corners). Every copy drew three delay cells of
   1.16 ns each at ss_n40C_1v60 on its path to the word register, and where the repair added a fourth, setup
   failed by 0.90 ns after the tree (flow/run.py on commit ded9771 with the sampling flops on the root
   buffer). The copies are written once a word again, so the next copy comes four cycles after the load,
   and the hold check follows it. The delay cells, which took most of the 0.40 mW of the hold buffers at tt
   (routed netlist of commit ded9771), are gone.

Counter's last stage overloaded
   With the copy enable decoded from the last counter stage beside the feedback gate and the word clock's
   inverter, the feedback path missed setup by 0.051 ns on the extracted layout, and the enable, decoded with
   an AND gate from the third stage, by 0.085 ns after the tree (flow/run.py on commit ded9771 with the change
   in each case). The word clock and the copy enable are now taken from the earlier stages through flops of
   their own, each path through one small inverting gate at most, so the last stage drives only the feedback
   gate.

Repair after global routing slowed a shift path
   On its estimates the repair after global routing saw the 800 MHz shift paths up to 0.63 ns short. The
   buffer that it put between two stages of the even error stream took 0.246 ns and left that path 0.049 ns
   short on the extracted layout (flow/run.py on commit ded9771 with the changes above). The flow makes no
   repair after global routing.

Hold repair broke a shift path
   Allowed to break setup, the hold repair after the tree put a delay cell of 1.13 ns at ss_n40C_1v60 between
   the even data stream's first two stages for a hold shortfall of about 0.05 ns at the fast corner, and with
   no repair after global routing that path missed setup by 0.633 ns on the extracted layout (flow/run.py on
   commit ded9771 with the changes above). The slicer inputs no longer need hold delay, so the hold repair
   now keeps setup.

Detailed routing crashed on reused pin access
   Two runs stopped in the detailed router, one on an assertion in its pin access and one on DRT-0218 (a
   net's guide not connected to the design), after the repairs of global routing had added cells that the
   pin access found before them did not cover. The router finds its own pin access again, which takes about
   40 s on four threads.

Corner product past the word period
   The first form of the TILT arithmetic multiplied the corner term by the trim position in one word, an 8 by
   9 bit product between two registers, which missed the word period by 1.4 ns at ss_n40C_1v60 after
   placement. r' is now formed once by shift and add in the first words of the low-band measurement.

SLOPE change moved a calibration path
   With det_cal's SLOPE at -27/512 instead of -67/512, and nothing else in the logic changed but reset values,
   the flow gave -0.615 ns of setup slack at ss_n40C_1v60 on a word-clock path from det_cal's state through the
   adder that yosys shares between the low-band product and the threshold sum (``signoff sim signoff/lane.toml
   flow`` on commit d7583d7). SLOPE went back to -67/512, the TILT terms were refitted with it, and the flow
   gave 0.021 ns at the slow corner and 0.297 ns at the fast one (same bench on commit d73a84c). The shared
   adder is left as it is, so a later change of the constants can move that path again.

Flow bench over its time budget
   With the TILT arithmetic the flow bench took 1266 s of wall time against the plan's 15 minutes, and the
   whole CI run 32 minutes 22 seconds against 30 (clean-clone CI run of commit c0aa282). Detailed routing took
   1036 s of it: the router reached 16 violations in its fifth iteration and then spent iterations 6 to 29 on
   them before reaching none. Before the TILT arithmetic the bench took 629 to 677 s. No change to the flow's
   density or routing settings has been tried yet (signoff/pending).

Word-clock setup missed at the slow corner after the calibration change
   The word clock's paths had under 0.1 ns of setup slack at ss_n40C_1v60, and the tie state that det_cal
   gained moved the placement enough to miss twice (flow bench, ``signoff sim`` on commits 349ba5f and
   946d8e5). First the read data register's gate missed by 0.012 ns. It was enabled when the addressed value
   differed from the register, so the address decode, the read multiplexer and a 16-bit compare lay ahead of
   the gate's latch. The read data register now takes the free word clock, which costs the clock pins of its
   16 flip-flops. Then r's adder in det_cal missed by 0.017 ns, behind the configuration registers' late gated
   clock, two hold buffers of 1.2 ns each and the multiplexer of the two target sets. det_cal now takes
   TARGET and TILT once as the calibration starts, so a write during a calibration applies to the next one.

Word clock divider short of setup after the tone change
   det_cal's wake input, which selects the tone through the training wake, moved the placement again, and
   the word clock divider's first flop (deserialiser.word_early), one inverter behind the Johnson counter's
   third stage at 800 MHz, missed setup at ss_n40C_1v60 by 0.056 ns on the routed parasitics (flow bench,
   ``signoff sim`` on commit 73ef8a7). The post-tree repair now aims 0.15 ns past zero instead of 0.1 ns, and
   the flow meets setup by 0.016 ns at a slicer input and hold by 0.034 ns at the slow corner (commit
   8d7201e). The same logic with the select held in a flop of rx_logic instead of det_cal met setup by
   0.014 ns at the old repair margin. The 800 MHz paths keep under 0.02 ns of setup at the slow corner.

Bias and clocks
---------------

Scaled diode devices off the unit current
   A W=2 device, or W=4 with nf=2, at the unit's current density sat 10 to 19 mV from the unit's gate
   voltage because the kit bins them differently, an error of 8 to 16 % in current. Every line diode is
   exactly the unit device, and ratios are made in long mirror devices and PMOS multiples.

Plain divider under the dLev vdac
   The R-2R ladder draws 0 to 3.3 uA from vr_hi into vr_lo depending on the code. With an 8 uA divider vr_lo
   moved by up to 50 mV and the output fell 8 mV from code 127 to 128. Both references are buffered.

Slow wake after lengthening the line sources
   Long sources (W=4 L=2, m=8 on a 6.25 uA mirror) let the switches kick the mirror gate when pd fell, and the
   CTLE took 205 to 232 ns to wake. Sources of W=2 L=1 wake in 54 to 71 ns.

Slow clock edge at ss_cold
   The clock edge grew to 51 ps after the slicer's clock load grew. The driver was enlarged, giving 42 ps.

Logic clock ahead of the slicer clock
   The two-inverter copy of clk0 rose 1176 ps after ck_e at tt, 74 ps before the next ck_e edge, so the
   deserialiser would have sampled a slicer while it resolved. ckd now comes from a delay chain and lands 817
   to 979 ps after its slicer edge over the corners.

Unequal logic clock edges
   With three long-channel stages ckd rose 1.09 ns and fell 1.01 ns after its slicer edges at tt, 76 ps
   apart. Two long-channel stages, one pulling up and one pulling down for each edge, leave 7 to 21 ps.

Channels
--------

Ladder too slow for the lane
   The 16 dB ladder of 384 sections a side, each with 6 skin and 8 dielectric branches, took 1280 CPU s for
   220 bits, against 400 s for the whole lane deck. The decks use a vector fit of the delay-free S21 behind a
   lossless T line, which takes 3.7 s.

Pulse test offset by 250 ps
   The pulse start was rounded to whole bits (1.25 ns) while the reference spectrum used 1 ns. The start is
   given in bits in both places.

Slicer
------

SR latch stuck by its held state
   With the StrongARM outputs on the upper NAND devices, the load depended on the held state and q stuck.
   The outputs drive the lower devices.

Reset too weak
   1 um precharge devices left a residue after 625 ps, giving memory and wrong decisions at ss_hot. The
   precharge devices are 3 to 4 um.

Kickback from the error slicer
   Through the summer's output resistance of about 500 ohm the error slicer pulled the data slicer's input by
   about 10 mV, so 15 mV decisions came out wrong. Neutralisation devices cross the main pair.

NAND latch too slow
   The two-stage NAND chain took 340 ps at ss_cold before any margin. An inverter and a push-pull SR stage
   take 241 ps.

Offset bench read the source's mismatch
   Kit resistors in the source legs carry their own mismatch, which added 4 to 6 mV of apparent offset through
   kickback. The offset bench uses plain 500 ohm source resistors.

Link model
----------

Slicer memory read as offset
   The slicer holds about 4 mV of hysteresis at tt with no offset, and a ramp in one direction read it as a
   3.3 mV offset. Characterisation ramps both ways, and the model carries the hysteresis.

Squarer sweep read nothing
   The det_power squarer gates are AC coupled, so a DC sweep gave no output. The squarer is fitted from sines
   through the same path, and the responses are taken up to its gates.

Link and search imported each other
   The link searched every code for its clock phase when none was given, and the search built links. The
   search now lives outside the link (model.search.best_link), and a link without a phase places its clock
   at mid code.

Data level taken away from the sampling instant
   The first ratio search took the data level at the offset of the largest opening rather than at the clock
   edge, so the ratio mixed two instants. The level is taken at the clock edge.

Eye centre on a compressed eye
   With the clock at the largest opening within half a UI of the main cursor, the 6 dB channel at tt still
   gave data levels of 222, 205 and 313 mV at codes 11, 12 and 13 (model, parameters of ``signoff sim
   signoff/lane.toml model --corner tt`` on commit 6294046). The summer compresses the short channels' eyes at
   the higher codes, so their openings stay within a few millivolts from about 25 ps before the main cursor
   to 70 ps after it, and the phase of the largest opening jumped between the two ends of that span from code
   to code. The centre is now the middle of the eye's width, where a bang-bang clock recovery holds it, and
   the level and the ratio are continuous in the code.

Tap codes read before settling under the model-row fault
   With the summer degeneration drawn ten times too long (the planted model-row fault), the characterisation
   at ff_cold stopped on its own settling check: the summer output still moved 0.32 mV in the last 4 ns of a
   10 ns tap code, against 0.3 mV, so the fault was not caught by its row. Each code is held 12 ns, and the
   model bench then completes at every corner under the fault with data levels of 31.0 to 169.1 mV, which
   data_level_low catches (model bench on a patched copy, every corner).

Model bench over its CPU budget
   Operating points that always ended in gmin stepping took 290 CPU s at tt, the tap deck alone 74 s. The
   decks go straight to gmin stepping, and the tap weights and the chain's compression come from one
   transient, which brings the bench to about 220 to 250 s.

Squarer levels read about 7 % low
   The squarer levels were corrected for an unfinished integrator step with the integrator's response from
   the squarer node (77 ns at tt), and the window mean was taken as the level at its end. The mean settles
   with the squarer node's own resistance in series, about 83 ns for the band pair and 90 ns for the low pair
   at tt, so both curves read about 7 % low. The level is now the final value of an exponential fitted with
   its own time constant to the means over whole periods, and the two pairs agree within 0.3 %.

Low-band squarer table ended at 127 mV
   The low-band sines drove the detector input at the gate amplitudes wanted, and the low-pass halved them,
   so the table stopped at ±127 mV and the model clamped larger gates. The drive is sized by the band's gain,
   and the table reaches ±374 mV at tt.

Three detector instances in one deck
   The first deck on the lane's detector held one instance for each select state and took 49 CPU s at tt,
   20 s of it in ngspice's set-up, which grows faster than the number of instances (2.5 s for one, 18 s for
   three). One instance whose select lines and sources change between analyses takes about 31 s.

Clock chain noise read at one trip point
   With clk0 held where ck_e sits at mid-supply, every stage of the slicer clock chain amplified the noise of
   the stages ahead of it by its own gain at the trip point, and .noise gave 3.2 V rms at ck_e, more than any
   edge can carry. Each stage is now held at its own trip point by a source on its input, and the stages'
   jitters add in power.

Slicer noise at an operating point past regeneration
   With the clock held high and balanced inputs, the slicer's DC solution has its integrating nodes at 13 mV
   and the input pair in triode with 0.1 mS, against 5.7 mS while it integrates. Noiseless pull-ups hold
   those nodes near the supply for the noise analysis.

Noise decks in gmin stepping
   The noise decks first took 54 CPU s at tt, because they went to gmin stepping at every operating point as
   the block decks do and swept each clock stage in 10 mV steps. They now try Newton's method first, which
   converges directly at tt, and the sweeps take 20 mV steps. At ss_hot the clock deck still sent all of its
   217 operating points to gmin stepping and took 26 CPU s, because it carried the bias block that it has no
   use for. Without it the deck takes about 5 s there.

Model bench slowest at ff_cold
   At ff_cold the model bench took 259.5 CPU s in the clean-clone CI run of commit 21bdfa8, about 50 s more
   than at the other corners, because Newton's method does not converge on the FET models at ff and -40 °C
   (a single nfet_01v8 on a 10 kΩ load failed at 3 of 20 points of a gate sweep) and every operating point
   fell back to gmin stepping. The clock noise deck now brackets each trip point with a 100 mV sweep before
   its 20 mV sweep, the ctle deck reads its levels from the operating points of its first and last ac
   analyses, and the receiver noise deck skips Newton wherever the slicer noise deck needed gmin stepping.
   Side by side on a loaded machine (``signoff sim signoff/lane.toml model`` on commits ded9771 and 767403c)
   ff_cold fell from 197.5 to 168.5 CPU s with every printed figure unchanged at the four corners. In the
   clean-clone CI runs of commits d8b6216 and f36823b it took 202.3 and 246.0 CPU s at ff_cold against the
   plan's 240, so the budget is still missed on a loaded machine. Five other
   changes were measured and not kept: ten points a period in the squarer transient (squarer_bp moved by
   2.7 % at ff_cold and 6.0 % at tt), source stepping in the ctle deck (slower and the training-state CTLE
   moved by 0.4 %), KLU in the ctle deck (about three times the iterations), and skipping Newton in the clock
   noise deck or in the receiver noise deck at every corner (each slower at tt and moving its figure).
   The squarer transient was then run with 40 points a period, against the 20 that it keeps: the band-pass
   squarer's level at its largest input rose by 1.26 % at tt and 0.39 % at ff_cold and the low band's by
   0.39 and 0.23 %, every row of the model bench stayed the same but threshold_range (56.431 against 56.433 %
   at tt), and the bench took 13 s more at tt and 30 s more at ff_cold (``signoff sim signoff/lane.toml
   model`` on a copy of commit a75558f with the step changed). The ratio of the two bands moves by under
   0.04 dB, far below a CTLE step, so the step stays at 20 points.

Detector
--------

Comparator kickback
   The comparator slicers kicked vint, vidle and the DAC outputs by tens of mV, so det_hi stuck at 0.
   Resistor-loaded preamplifiers with MIM-loaded outputs sit in front of each slicer, the slicer threshold
   pairs are tied at the preamplifier common mode, and vint has an RC.

Threshold DAC loading vidle and vtop
   The ladder's input current changes with the code, and 5-transistor buffers of about 2.5 kohm shifted vidle
   by up to 3.7 mV with the code. Two-stage Miller buffers leave 0.15 mV, and vint passes through a matched
   copy so that the buffer offset cancels.

vint drift when the clock starts
   A resistive tone divider let the clock's DC level set the band node current, so vint drifted by up to
   -7 mV at ss_cold. A capacitive divider leaves 0.03 mV.

vdac DNL of -0.94 LSB
   The ladder switches were nearly off at 1.1 V because of body effect. Wider lvt PMOS switches and dummy
   gates on the horizontal resistors give -0.03 to -0.08 LSB.

Tone peak on an end code
   The untrimmed centre spread measured 1.93:1 rather than 1.8:1, because gm R falls at ss_hot, and ss_hot
   picked code 1. The fixed capacitor was halved and the bias resistor re-centred.

Integrator time constant of 141 ns
   The 22 kohm squarer load adds to the integrator resistor. The integrator capacitor is 0.72 pF.

Band-pass input pair overdriven
   The ratio read for a fixed PRBS7 input was -3.42 dB at full amplitude and -0.08 dB at half (tt), because
   the input pair of the band-pass compressed. The input now reaches the band node through AC-coupled
   res_high_po, so its gain is a ratio of resistors, and the ratio moves by 0.05 to 0.10 dB from full to half
   amplitude.

Squarer out of square law
   At 120 to 240 mV rms the squarer fell 11 % (tt) and 72 % (ss_hot) short of square law, with 0.47 V across
   it at ss_hot against 0.25 V of overdrive. Both bands are attenuated to about 0.4 to 0.5 and the squarer load
   was shortened, leaving 0.74 V across it at ss_hot and the 200 mV to 100 mV output ratio at 3.94 to 3.99.

Squarer gate bias floating at ss_cold
   A regular-threshold PMOS switch with 0.89 V of gate drive was nearly off, so the gate common mode drifted
   and the reading fell 10 % over 1 us. The switches are lvt, and the gate settles in 300 ns.

Low-pass corner not tracking the band-pass
   With MIM capacitors in the low-pass and transistor-dominated band-pass tuning, the trimmed low-pass sat at
   168 to 182 MHz and the ratio drifted +0.55 dB at ss_cold against tt. The fixed low-pass capacitance is
   made of NMOS gates, and the drift is +0.30 dB at ss_cold and 0.01 dB elsewhere.

Ratio bench read before settling
   The integrator loads the squarer node, so its mean settles with the integrator. The deck waits 280 ns and
   checks that two successive pattern periods agree within 1 %.

Threshold full scale not following the squarer gain
   The threshold DACs' full scale (vtop minus vidle) was a fixed fraction of the idle squarer current, while
   the low-band power P follows the squarer's gain, so P r (1 + d) reached 131.9 % of full scale at ss_cold
   (model bench). The squarer's output for 100 mV over the full scale was 0.30 at tt and 0.56 at ss_cold. The
   top reference is now a squarer-sized pair whose gates are split about 55 mV either side of the squarer gate
   bias by two equal resistors carrying the bias diode's 50 µA, so the full scale follows the squarer's gain:
   the same ratio is 0.24 to 0.41 over the four corners, the rest following the resistors' sheet
   resistance, and the threshold headroom is 56.3 to 69.5 % (model bench, every corner).

Band-pass gain and Q rising at ss_cold
   The ratio of the fixed PRBS7 input reads 1.385 dB at ss_cold against 1.101 dB at tt (detector bench),
   outside the quarter-step band of 0.95 to 1.25 dB. At 800 MHz the band node's resistive load falls 9 % with
   the higher resistors, while the loss fed back from the quadrature loop moves from +0.9 to -11.5 µS: the
   PMOS loads' output conductance drops from 32.5 to 24.2 µS and the transconductors' drain-current lag,
   about 48 to 50 µS of negative conductance, does not track one over the resistance. The low-pass output
   also falls 0.27 dB at -40 °C as the trim moves up 1.4 codes. Three attempts were measured with an AC
   estimate of the ratio (transistor AC sweep, not the bench), on which the tt to ss_cold drift was +0.39 dB:
   resistor loads on the quadrature node with NMOS-gate capacitors gave +0.60 dB, the same with MIM
   capacitors +0.64 dB, and transconductors at l=0.35 with the trim recentred +0.26 dB, but with the tt Q
   down to 1.88 and the peak gain 0.86 dB lower. Grounding the tone gates while the tone is off changed
   nothing. The row stays missed with 1.385 dB and is listed in signoff/pending.

Detector bench stopped at the fast hot corner on the low supply
   At ff, 1.71 V and 100 °C (a crossed corner) the band node sat at 0.88 V in tone mode, the forward tail had
   0.198 V against the 0.226 V it needs and the tone pair 0.165 against 0.235 V, so the tone power fell to
   about 1.4 mV, and leakage of the deselected squarer pair added a 2.77 mV offset on the integrator. The
   band-pass load shift is shorter, the tone gates are biased from a divider at about 0.8 of the top line,
   and always-off copies of the deselected squarer pair sit on the idle and top nodes. The bench completes
   there, with a ratio of 0.302 dB (band-pass Q 1.77), which stays listed.

Detector bench stopped at the det_pd pin
   The detector's own power-down pin was added to the subcircuit but not to the detector bench's instances,
   so ngspice refused the band-pass and transient decks for a missing node. The bench holds det_pd low, and a
   test now checks that every detector instance in the benches connects every port.

Detector wake of 830 ns from det_pd
   With det_pd cutting every tail of the detector, the squarer bias, the squarer gates (196 kohm into their
   coupling capacitors, about 45 ns) and the 100 ns integrator all started from zero, so vint came within 1 %
   of the threshold full scale of vidle about 830 ns after det_pd fell (wake bench, tt) against the logic's
   64-word wait. The buffer outputs also floated to 1.76 to 1.80 V while asleep. Copies of the integrator on
   the idle and top nodes kept vint against vidle, but the full scale still took about 700 ns. The squarers,
   their bias and the integrator now stay on through det_pd (pd still turns them off through the bias cell),
   the reference buffers moved from det_power into the detector with the band-pass, preamplifiers and
   comparator clock on the power-down, and the buffer outputs are held low while asleep. The detector then
   draws 237 µA asleep against 986 µA awake (detector bench, tt).

Switched tails moved the squarer bias on wake
   The buffer and preamplifier tails took their gate bias through a pass gate on vbn, and the gate charge they
   drew on wake moved pbias by 2 mV, so vint sat 4 mV below vidle for some 300 ns and the wake took 492 ns
   at tt and 583 ns at ss_hot. The tails keep their gates on a filtered copy of vbn and are switched at their
   sources, which gives 402 and 483 ns.

Band-pass wake kicks the band squarer gates
   While the band-pass sleeps its band nodes rise to VDD, and on wake they fall by some 0.35 V, which the
   coupling capacitors pass to the squarer gates of the band. With the band selected (lfsel low, as the CTLE
   loop votes in tracking) vint rises 360 mV above vidle about 80 ns after det_pd falls and then decays with
   the integrator. The wake bench now wakes the detector with either band selected, and the band sets
   wake_detector at 802.5 ns (tt), 992.5 ns (ss_hot), 952.5 ns (ss_cold) and 612.5 ns (ff_cold) against
   402.5, 492.5, 462.5 and 302.5 ns with the low band (``signoff sim signoff/lane.toml wake`` at each corner,
   bench of commit bc87fa2, schematic). The first wait of 64 words (640 ns) was missed at tt and both slow
   corners. The logic now waits 128 words before the CTLE loop votes in tracking, and the row holds the
   detector to that.

Band node hold in power-down
   Sinks that copy the band-pass feedback tail from a half-width replica of its constant-gm reference held
   the band nodes near their working level while det_pd alone was high. The wake bench's band deck of commit
   bc87fa2, run by hand in ngspice with the hold added, gave 472 ns at tt but 782 ns at ss_cold, where the
   sleeping band node sat 72 mV below its working level. The feedback tail runs with only 0.26 V across it
   at ss_cold, so the sinks, with 0.6 V across them, drew about a quarter more than the tail does awake. The
   hold would also have cost about 140 µA asleep. It was not kept. Keeping the band-pass itself on under
   det_pd was not tried.

Detector wake at power-up
   When pd and det_pd fall together, as before training, the bias cell, the squarer bias and the integrator
   start from zero and the band-pass kick adds to that. The wake bench gives wake_detector_powerup_ns of
   902.5 ns (tt), 1082.5 ns (ss_hot), 1062.5 ns (ss_cold) and 702.5 ns (ff_cold) against the 720 ns of the
   24-word wake and the 48-word calibration settle (same runs as above), so the first trim measurement
   needed 109 words from the start of the wake (ss_hot), 37 words more than it had. The wake ahead of
   training now lasts 96 words, and a training request in data or fail goes through it too, so the first
   trim measurement comes 144 words after the fall of pd and det_pd. The training takes 72 words more.

Tone divider conducting in power-down
   The divider that biases the tone gates draws 8.5 µA from the band-pass top line whatever the state. It is
   cut by a switch at its foot in power-down.

Detector asleep after running at three times its asleep current
   A detector asleep from its operating point draws 236 µA at tt, but one that falls asleep when det_pd rises
   after it has run draws 710 µA, still 2.9 µs later (ngspice by hand on the schematics of commit de955c8,
   tt, inputs at the common mode, one detector of each kind on one bias cell). Once their tails are cut, the
   first stages of the reference buffers (idlestage, vintstage and topstage) stay near 0.93 V instead of
   rising to the supply, so each PMOS output device stays on against its small pull-down, and vidle rests at
   0.71 V instead of 0 V. The operating point finds the other state, which every deck that holds det_pd high
   from the start begins in, and which the lane deck and the power table used. Fix: a small PMOS on each first
   stage pulls it to the supply while the detector is asleep, so the output device turns off whichever way
   the detector went to sleep. The supply deck now carries a third detector, awake for 40 ns and then put to
   sleep, and the row detector_sleep_current holds its current to that of the one asleep from the operating
   point. At tt it drew 688.6 µA before the fix and 215.1 µA after, against 237.3 µA from the operating point
   (``signoff sim`` of detector_supply, schematics). The wake bench gave the same 802.5 and 902.5 ns at tt.

Detector bench in one deck
   The bench's six decks written as one plain deck carried every copy of the detector through every analysis.
   ngspice evaluates every device at every step whatever it is doing, and the clock, data and sine edges of
   the different parts shortened one another's time steps, so the deck took 331 CPU s at tt against 101 s for
   the six (``signoff sim`` at tt, schematics of commit de955c8). The bench is now four decks, each holding
   only the parts of its own analyses: detector (trim search and band ratio), detector_tone (the whole detector
   in tone mode), detector_supply and detector_dac. Both decks that need the tone-peak trim run the search of
   their own. Together they take 115 CPU s at tt (33.6, 59.1, 17.9 and 4.5 s), 130 s at ss_hot and 214 s at
   ff_cold, against 101, 92 and 169 s for the former bench (``signoff sim``, schematics, commit 892a1bc).

Threshold DAC sweep with the detector in the circuit
   A dc sweep of the threshold DAC's code converged at each point only through gmin stepping while a det_bpf
   was in the circuit, some 200 s for the 256 codes. The DAC is now swept in a deck of its own, between ideal
   references at the levels of a det_power's idle and top squarers. At ss_hot, ss_cold and ff_cold the bias
   cell alone still needs gmin stepping at every point of the sweep, and the deck takes about 20 CPU s there
   against 4 s at tt.

Band-pass Q falling at the fast hot crossing
   At ff_hot_low_supply (ff, 1.71 V, 100 °C, passives low) the ratio of the fixed PRBS7 input reads 0.302 dB
   against 1.101 dB at tt (detector bench, schematic, commit ded9771). An AC sweep of det_bpf alone on its data
   input at the tone-peak trim gives a Q of 1.66 there against 1.92 at tt (ngspice by hand on the schematic of
   commit ded9771). Two losses grow faster than the transconductance, which moves only from 562 to 589 µS.
   The quadrature loads carry 37.2 µA against 26.8 µA, and with the lvt threshold near 0.08 V their drains
   sit only about 0.1 V above saturation, so each load's output conductance rises from 16.5 to 28.9 µS and
   the quadrature node's loss from 42 to 68 µS a side. The constant-gm reference also runs at 0.26 V of
   overdrive there, where the devices fall short of square law, and the product of the feedback pair's gm and
   the band load falls from 3.77 to 3.54. In an AC estimate of the ratio (a PRBS spectrum weighted over the
   transistor AC response, not the bench), a negative conductance of 25 µS a side on the quadrature node
   restores 0.48 dB and a further 18 µS on the band node 0.34 dB, which together lift the estimate to
   1.10 dB against 0.98 dB at tt. Three attempts were run on the detector bench (``signoff sim`` on variants
   of commit ded9771, schematics), and none was kept.

   First attempt: quadrature loads of w=10 and l=0.5, whose output conductance at the crossing is 16.1 µS,
   with the fixed quadrature capacitors removed to hold the trim centre. ff_hot_low_supply reads 0.771 dB,
   but the Q rises at every corner and tt reads 1.382 dB, and at ss_hot the tone peaks on code 1, where the
   bench cannot read the ratio.

   Second attempt: the first with the fixed band capacitors also removed and band loads of l=24, which bring
   the tt Q back through more resistive loss. tt reads 1.084 dB and ff_hot_low_supply 0.462 dB, and ss_hot
   still peaks on code 1. With a larger resistive share the ratio follows the drift of gm against the
   resistors more closely.

   Third attempt: the constant-gm mirror at a ratio of 3 (rbias of l=11.6) in place of 4, where the weak and
   strong inversion limits of gm R lie closer together. The product of gm and band load still spreads over
   3.35 to 4.21 across the corners (3.44 to 4.29 before), and the bench gives 1.106 dB at tt and 0.449 dB at
   ff_hot_low_supply.

   The row stays missed at the crossing with 0.302 dB and is listed in signoff/pending. On the operating
   point the product of gm and band load spreads by 1.25:1 over the eight corners and rises with the resistor
   corner, since the current density follows one over the square of the resistance and the pairs are not
   square-law devices. Units at half the density or of l=1 leave that spread at 1.29:1 and 1.26:1 (same
   operating point by hand). Closing the row needs a band-pass loss that follows its own transconductance,
   together with quadrature loads of lower output conductance that leave the feedback tail its headroom
   (0.21 V at ss_cold_rc_low now).

Band ratio high at the cold crossings
   The ratio reads 1.287 dB at ss_cold_rc_typical and 1.339 dB at ff_cold_rc_high against 0.95 to 1.25 dB
   (detector bench, schematic, commit ded9771). At ff_cold_rc_high the high resistors lower the currents and
   the overdrive, and the product of the feedback pair's gm and the band load rises to 4.29 against 3.77 at
   tt (AC and operating point of det_bpf by hand, same commit), so gain and Q rise. At ss_cold_rc_typical the
   product is 3.57, and the rise comes, as at ss_cold, from the quadrature node, whose loss falls to 0.069 of
   the transconductance against 0.075 at tt, and from the transconductors' drain-current lag. The three
   attempts above were also run at both crossings (``signoff sim``, schematics).

   First attempt (longer quadrature loads): 1.384 dB at ss_cold_rc_typical and 1.596 dB at ff_cold_rc_high,
   with tt at 1.382 dB.

   Second attempt (longer quadrature loads, shorter band loads): 1.147 and 1.417 dB, with tt at 1.084 dB.

   Third attempt (constant-gm mirror ratio of 3): 1.281 and 1.357 dB, with tt at 1.106 dB.

   No attempt holds both crossings, and both stay listed in signoff/pending with 1.287 and 1.339 dB.

Lane bench
----------

Baseline offset from the first bit
   The bench source started at the level of the first bit, so the DC operating point charged the coupling
   capacitors to it, and the data that followed carried an offset of about -600 mV at the summer that no run
   of a few hundred bits could discharge. The source rests at zero differential until its first edge, as a
   balanced line would.

Decisions aligned to no bit
   The first bit-alignment search clamped its window at the first bit sent and could only look for a
   decision later than its bit, so a correct stream read as 67 errors in 140 bits. The search now takes the
   offset of the first decision into the bits sent.

Lane deck stopped at the end of a clock edge
   After the CTLE and clock changes the tt deck stopped on a time step of 1e-23 s at 0.69 ns, at the end of a
   falling clk0 edge, and a 1 Tohm shunt on every node only moved the stop to 6.94 ns. The deck runs with a
   current tolerance of 10 pA instead of 1 pA, far below every current that the figures read, and completes
   at every corner.

Lane deck over its CPU budget
   With a 2 ps ceiling on the time step, 10 ns of the transistor lane took 62 CPU s, about 870 s for the run.
   A 10 ps ceiling brings the run to 350 to 380 s. The parked detector still takes about 60 % of the deck's
   time.

   With the thermometer CTLE and the clock's delay chain the tt deck takes 750 CPU s in the clean-clone CI run
   (eight benches at once) and 491 s alone, against 400 s. Its 25,800 accepted time points lie close to the
   10 ps ceiling's 14,250, and two thirds of the time goes to loading the device models. Run alone on the
   same deck, a 20 ps ceiling took 345 s but moved the sampling margin from 141.5 to 136.6 mV and the eye
   height by 0.8 %, and Gear integration took 528 s. The 10 ps ceiling stays, and the budget is reported as
   missed.

Clock edges 3e-16 s apart
   With the detector asleep the tt deck still took 458 CPU s for 24,964 time points, 10,700 more than the
   10 ps ceiling needs. The clk180 delay was written as clk0's delay plus one UI, rounded to six digits, so
   every clk180 edge lay 3e-16 s from a clk0 edge. After a breakpoint ngspice cuts the step to a tenth of the
   distance to the next one, so each of the four edge pairs of a clock period began with a step of 3e-17 s
   and took about 17 steps below 0.1 ps to recover. Both delays are now written at full precision, so the
   edges share their breakpoints. The earlier stop on a 1e-23 s step at the end of a clock edge was likely
   the same pair.

   The table gives what the measures did to the tt deck of commit 18c0916 (the 16 dB channel, 220 bits at
   CTLE code 14 and tap 0), run by hand with the ngspice settings that signoff gives its benches, three
   processes at once beside other work on this machine. Eye height and sampling margin are against the first
   row, which is the deck with the detector asleep at the settings that the lane bench used until then.

   .. list-table::
      :header-rows: 1

      * - Deck
        - CPU s
        - Time points
        - Eye height
        - Sampling margin
      * - detector asleep, Sparse, rounded clock delays
        - 778
        - 24,964
        - 300.17 mV
        - 148.06 mV
      * - clock edges shared, KLU
        - 395
        - 16,220
        - -0.02 %
        - +0.01 %
      * - clock edges shared, KLU, device bypass, only the probed vectors saved
        - 303
        - 16,220
        - -0.49 %
        - -0.50 %

   Earlier runs of the same decks without signoff's ngspice settings, four at once, split the savings:
   shared clock edges took the deck from 458 to 326 CPU s and moved the eye by 0.02 %, device bypass took it
   to 258 s, and KLU cut the factor time of a 40 ns run from 16.4 to 6.1 s with the same time points and
   iterations. Runs of the first 40 ns put the detector in proportion: parked it took 119 CPU s, asleep
   108 s, and a deck without the detector 67 s. Asleep, the detector's devices are still evaluated at every
   iteration, so det_pd alone saved about 9 % and not the 60 % that the parked detector was thought to take.

Device bypass moved the ff_cold summer by 200 ps
   With device bypass the lane bench at ff_cold (CTLE code 15, tap 0) read a sampling margin of 71.25 mV and
   an eye width of 0.688 UI against the model's 122.54 mV, and the summer's eye centre lay some 200 ps after
   the clock edge that the model placed at it (clean-clone CI run of commit e7b089c). The same deck without
   bypass gave 247.92 mV, 0.859 UI and 122.27 mV, within 0.3 % of the model. Bypass skips a device while its
   voltages move less than the tolerances, and it left too much of the fast corner's waveform stale. It is
   not used.

Extracted fingers evaluated one by one
   The extraction of dfe_half gives each finger its own transistor, 195 in the cell against 74 on the
   schematic, so the two paths held 258 more device evaluations than the deck needs. The lane bench merges
   transistors that share gate, bulk, both channel nodes, model and geometry into one instance with m, with
   the mean diffusion on each node, so the junction totals stay exact. On the decks of the CI run of commit
   e7b089c without bypass, run by hand two at a time, the tt deck took 207.6 CPU s merged against 281.4 s
   one by one, with the same eye height, margin and energy within 0.002 %, and the ff_cold deck gave the
   same figures to 0.001 mV.

Block decks over a minute
   The plan gives every block bench under a minute. On this machine with eight other ngspice and flow jobs
   running, the wake deck took 120 s of wall time at tt through ``signoff sim`` on commit ded9771, of which its
   three detector transients took about 30 s each, and the detector_tone deck took 96 s, 80 s of it in its
   290 ns transient. Three attempts were run on copies of the wake deck, one ngspice run at a time. First
   attempt: a largest step of 1 ns in place of 0.5 ns, 94.3 s of analysis against 99.6 s, because about 30
   timepoints cluster at each edge of the word clock, where the detector's comparators regenerate, and the
   largest step sets only the rest. Second attempt: Gear integration, 113.7 s. Third attempt: the summers and
   tap DACs taken out of the detector transients, 92.2 s, so their share is small and the detector's own
   switching sets the time. For detector_tone a largest step of 100 ps gave 98.2 s against 84.8 s of
   analysis, since the step control, not the largest step, sets the 13,600 timepoints. Both decks stay whole,
   and the budget stays listed in signoff/pending.

   The CPU time (user and system) of the slower decks was then measured with ``signoff sim signoff/lane.toml
   BENCH --corner C`` on one core each, at most four benches at once on this machine, on the schematic. The
   table gives the unchanged decks of commit d8b6216 and the decks of commit 0418627, where only the ctle deck
   differs. Runs of the same deck varied by up to 20 % (a copy of the tt wake deck took 130 to 158 s in three
   hand runs), so a saving of a few per cent can't be told from the scatter.

   .. list-table::
      :header-rows: 1

      * - Bench
        - tt
        - ss_hot
        - ss_cold
        - ff_cold
      * - ctle, commit d8b6216
        - 67.7
        - 63.6
        - 79.2
        - 83.4
      * - ctle, commit 0418627
        - 35.3
        - 44.5
        - 48.7
        - 52.2
      * - detector
        - 62.9
        - 62.8
        - 65.1
        - 78.7
      * - detector_supply
        - 68.5
        - 74.3
        - 73.2
        - 67.3
      * - summer
        - 23.8
        - 59.95
        - not run
        - not run
      * - wake
        - 134.4
        - not run
        - not run
        - not run

   The ctle deck spent about 60 of its 83 s at ff_cold in 34 operating points, each with dynamic gmin
   stepping, and most of the rest in its two 80 ns swing transients, where the 50 ps largest step set 1,650
   timepoints. The swing is read as the median of each plateau, so a largest step of 200 ps gives the same
   figures at all four corners, and the deck took 54.3, 49.6, 52.9 and 74.0 s at tt, ss_hot, ss_cold and
   ff_cold with it. KLU in place of Sparse then brought the deck to the second row of the table, again with
   every printed figure and row value unchanged at the four corners. Both changes are kept.

   Detector, first attempt. A largest step of 60 ps in the 440.75 ns transient, which the 30 ps print step
   caps otherwise, took 40.3 s at tt (a copy of the tt deck run by hand, four runs at once), but the ratio
   moved from 1.101 to 1.138 dB, the band level from 7.548 to 7.623 mV and the half-amplitude ratio from
   -0.068 to -0.062 dB. The figures depend on the step, so the 30 ps step stays. Second attempt. KLU kept
   every figure at the four corners and took 65.9, 61.7, 60.0 and 76.6 s, within the scatter of the first
   runs. The 16 single-point AC runs of the trim search take about 3 s of the deck, and the transient ends two
   pattern periods after the squarer has settled, so neither can be cut. The bench stays over a minute.

   Detector supply, first attempt. A largest step of 100 ps in place of 50 ps, on a copy of the ss_cold deck,
   took 3,241 timepoints against 4,815 and 70.1 s against 73.2 s, but moved the awake current from 834.5 to
   835.0 uA and the excess of the slept detector from -8.50 to -8.49 %. Second attempt. KLU took 78.5, 55.4,
   74.3 and 64.1 s at tt, ss_hot, ss_cold and ff_cold and moved sleep_excess_pct at ss_hot from -9.58 to
   -9.57 %. Neither is kept. The current is averaged from 100 to 180 ns and each of the three detectors needs
   its own supply, so the transient and the circuit are both needed, and the bench stays over a minute.

   Third attempts on both decks. Gear integration took 98.5 s against 97.4 s for the detector deck at tt and
   moved its ratio from 1.101 to 1.128 dB, and 161.7 s against 152.9 s for the supply deck at tt with the same
   figures (``signoff sim`` on copies of commit 2c26262, four runs at once). Neither is kept.

   Tone deck. Gear took 210.7 s against 132.4 s at tt and moved the tone power from 11.92 to 12.08 mV. KLU
   gave every printed figure unchanged at the four corners and took 109.6, 98.8, 139.8 and 287.8 s at tt,
   ss_hot, ss_cold and ff_cold against 132.4, 138.9, 160.7 and 350.6 s for the unchanged deck (same runs,
   four to six at once), so it is kept. The deck stays over a minute, and ff_cold, where every operating
   point ends in gmin stepping, takes the longest.

   Wake, fourth attempt. KLU on a copy of the tt deck took 133.3 s against 134.4 s, with the same figures. In
   a hand run of that copy the front-end transient took 11 s and each detector transient 45 to 52 s for about
   6,950 timepoints. The detector cases take their settled levels from the last eight comparator decisions,
   so the 1220 ns transients can't be shortened without moving the figures.

Model-row fault no longer caught
   The planted slip in the bias cell's reference ladder, with the vr_hi buffer one segment below its tap, gave
   a dlev_headroom of 1.266 at ss_hot against 1.25 once the model ran the data state's CTLE and read the
   detector on its own instance, because the largest data level at ss_hot fell from 337.9 to 306.5 mV (clean-
   clone CI run of commit e7b089c). The fault's row no longer failed. The slip is now a node two segments
   below the tap (rm7 for taphi), which gives 1.195 at ss_hot (``signoff sim signoff/lane.toml model
   --corner ss_hot`` on a patched copy of commit 80e63a2). The design was not changed.
   Once the landing moved to the eye centre the largest data level fell again and dlev_headroom rose to
   1.896 at ss_hot (model, signoff sim on commit d73a84c), so the two-segment slip read about 1.52 and the
   fault check failed in the clean-clone CI run of commit fd6dadd. The slip is now the node four segments
   below the tap (rm5), two fifths of the full scale, which reads 1.139 at ss_hot (model, ``signoff run
   signoff/lane.toml --only faults`` on the working tree of commit fd6dadd with the new patch). The design
   was not changed.

Adaptation
----------

The adapted CTLE code and tap must lie within one step of the best model eye on every channel at every
corner. Six attempts are recorded. The CTLE row is met since the fourth, and the tap row stays listed in
signoff/pending with the best figure.

First attempt: one target on the first lane
   With the best eye searched in millivolts, a target ratio of 40/32 and a dead band of 2/16, the landing
   missed by up to 8 CTLE steps and 23 tap steps (model, ss_cold). The millivolt search ranked the CTLE's gain
   at 800 MHz rather than equalisation, dLev sat at its top code, thr_hi clamped, the window was narrower
   than a step, and the loop reached long channels from below and short ones from above. The plan was
   revised: the best eye as an opening ratio, gain staging, an interpolated trim and a reversal rule.

Second attempt: gain-staged lane
   With constant-gm tails, uniform steps of 1.02 to 1.26 dB at the slow corners, data levels of 157 to
   241 mV, the interpolated trim and the reversal rule, at r = 40/32 and d = 8/64, the landing missed by 4
   CTLE steps and 2 tap steps at tt and by 2 and 1 at ss_cold (model bench). The best code by ratio sat at
   11 or 12 on every channel at tt, while the detector's balance landed from code 8 (6 dB) to 14 (16 dB). The
   target was moved to the centre of the spread and the window widened.

Third attempt: target at the centre, tracking low-pass
   With r = 51/32, d = 12/64, a det_cal slope of -67/512 and a low-pass that tracks the band-pass, training
   at the clock phase of the best eye, the landing still missed by 3 CTLE steps and 5 tap steps at tt (model
   bench on the present design), and the detector's own table of the four corners shows up to 3 codes. On
   the model at tt the detector's ratio at the best code spreads 6.1 dB over the channels, while one CTLE
   step moves it by 1.13 to 1.24 dB, and a sweep of the low-pass corner down to 600 MHz still leaves
   4.7 dB. On the 6 and 8 dB channels the opening ratio lies within 1 % over codes 7 to 12, so the best code
   there is set by differences far below the landing accuracy of any detector target. The tap misses follow
   from the CTLE misses, and sign-sign LMS converges to the first post-cursor at the landed code, which is
   not the tap of the largest opening ratio (tap 13 against 11 with the CTLE held at code 0). The error
   slicer's neighbour comparison that the plan allows can move a landing by one code, which does not cover
   misses of three.

Fourth attempt: judged and trained at the eye centre
   Every code and tap is judged at the centre of its own eye, and the clock follows training at the eye
   centre of the codes in use (Link model, section Clock). The best code then moves one code per 2 dB of
   channel, as the landing does, and at each corner the detector's ratio at the best code spreads by 0.3 to
   1.6 dB over the channels (-2.0 to -2.9 dB at tt, one CTLE step being about 1 dB), so the target was
   refitted to r = 21/32 with d = 12/64 and no TILT terms. The logic in Icarus landed as below (landed
   against best, CTLE code/tap, ``tb/train.py``
   on commit 886b5f8 with the parameters of ``signoff sim signoff/lane.toml model`` at each corner on commit
   6294046). The CTLE lands within one code of the best eye on every channel at every corner, one code above
   it on most channels at tt and ss_hot. The tap misses by two steps on the 8 and 10 dB channels at ss_cold
   and the 6 dB channel at ff_cold, where the CTLE lands one code off and sign-sign LMS converges to h1 at the
   landed code, not to the tap of the best code.

   .. list-table::
      :header-rows: 1

      * - Corner
        - 6 dB
        - 8 dB
        - 10 dB
        - 12 dB
        - 14 dB
        - 16 dB
      * - tt
        - 6/0 against 5/1
        - 7/0 against 6/0
        - 7/0 against 7/0
        - 8/0 against 8/0
        - 10/0 against 9/1
        - 11/0 against 10/1
      * - ss_hot
        - 4/0 against 3/1
        - 5/0 against 4/0
        - 6/0 against 5/0
        - 7/0 against 6/0
        - 8/0 against 7/0
        - 9/0 against 8/1
      * - ss_cold
        - 4/0 against 4/0
        - 5/0 against 4/2
        - 6/0 against 5/2
        - 7/0 against 6/1
        - 8/0 against 7/1
        - 9/0 against 9/0
      * - ff_cold
        - 7/2 against 8/0
        - 8/1 against 9/0
        - 9/1 against 9/2
        - 11/0 against 11/0
        - 12/0 against 12/0
        - 13/0 against 13/0

Fifth attempt: TILT fitted across tt and ss_hot
   det_cal reads the Nyquist band N at the start code after the low band P and sets the thresholds at
   (P r + N t)(1 ± d), r carrying the corner term on the interpolated trim position (Receiver logic, section
   Registers).
   A fit of the settled detector levels of tt and ss_hot (``model.landing``, both terms on a grid of 4/512)
   gave r = 21/32, a corner term of 16/512 a trim code and a loss term of -8/512, which land both corners on
   the best codes.
   The model bench (``signoff sim signoff/lane.toml model`` at each corner on commit d567e63) landed as below
   (landed against best, CTLE code/tap). tt and ss_hot land every channel on the best CTLE code with the tap
   within one step. The check at the other corners failed on two channels: at ss_cold the 6 dB channel lands
   on code 3, where h1 is 11.5 mV and the tap goes to 3 against the best eye's 0, and at ff_cold the 10 dB
   channel lands on code 10 with tap 0, against the best eye at code 9 with tap 2, whose ratio (1.652) lies
   0.3 % above code 10's (1.647).

   .. list-table::
      :header-rows: 1

      * - Corner
        - 6 dB
        - 8 dB
        - 10 dB
        - 12 dB
        - 14 dB
        - 16 dB
      * - tt
        - landed against best
        - landed against best
        - landed against best
        - landed against best
        - landed against best
        - landed against best
      * - ss_hot
        - landed against best
        - landed against best
        - landed against best
        - landed against best
        - landed against best
        - landed against best
      * - ss_cold
        - landed against best
        - landed against best
        - landed against best
        - landed against best
        - landed against best
        - landed against best
      * - ff_cold
        - landed against best
        - landed against best
        - landed against best
        - landed against best
        - landed against best
        - landed against best

Sixth attempt: TILT fitted across the four corners
   The same fit over every channel of the four corners, scoring the tap as the best tap at the landed code,
   gave r = 20/32, a corner term of 14/512 a trim code and a loss term of 12/512 with det_cal's SLOPE of
   -67/512 (``python -m model.landing --fit`` on the four corners' parameter files, both terms on a grid of
   2/512 and 4/512). These are the reset values of TARGET and TILT, so ss_cold and ff_cold are no longer an
   independent check of the fit. The model bench (``signoff sim signoff/lane.toml model`` at each corner on
   commit d73a84c) landed as below. A SLOPE of -27/512, which keeps the peak-offset correction at 0.37 dB a
   trim code at the lower target, landed every channel the same with 16/512 and 28/512 (commit 569e56d), and
   was dropped for its timing (Logic flow, SLOPE change moved a calibration path). Every channel lies within
   one CTLE code of the best eye, and within one tap step but on the 10 dB channel at ff_cold, which lands on
   code 10 with tap 0 against the best eye at code 9 with tap 2.
   The two eyes differ by 0.3 % in opening ratio (1.652 against 1.647), and landing that channel on code 9
   needs a lower target than both its neighbours in loss, which no target that rises with the
   Nyquist-to-low-band ratio gives. adapted_tap stays listed in signoff/pending with this figure.

   .. list-table::
      :header-rows: 1

      * - Corner
        - 6 dB
        - 8 dB
        - 10 dB
        - 12 dB
        - 14 dB
        - 16 dB
      * - tt
        - 5/1 against 5/1
        - 6/0 against 6/0
        - 7/0 against 7/0
        - 8/0 against 8/0
        - 9/0 against 9/1
        - 10/0 against 10/1
      * - ss_hot
        - 3/0 against 3/1
        - 4/0 against 4/0
        - 5/0 against 5/0
        - 6/0 against 6/0
        - 7/0 against 7/0
        - 8/0 against 8/1
      * - ss_cold
        - 4/0 against 4/0
        - 4/2 against 4/2
        - 5/1 against 5/2
        - 6/1 against 6/1
        - 7/0 against 7/1
        - 8/0 against 9/0
      * - ff_cold
        - 8/0 against 8/0
        - 9/0 against 9/0
        - 10/0 against 9/2
        - 12/0 against 11/0
        - 13/0 against 12/0
        - 13/0 against 13/0

Data level at the best codes
   Landed on the best codes judged at the eye centre, the CTLE sits one to four codes below its earlier
   landings, where the chain gives less gain at 800 MHz. The data level at the adapted codes fell to 143.3 mV
   at tt and 132.0 mV at ff_cold on the 16 dB channel, against the 150 mV floor of data_level_low (same runs).
   At ff_cold the best code of that channel and the code above it give 132.0 and 148.0 mV, so no code within a
   step of the best eye reaches the floor. data_level_high and summer_headroom, missed before at ss_hot and
   ss_cold, are met (241.2 mV at most, and 1.721 at ss_cold). The 2-bit summer load trim that the architecture
   allows for this case is not built, and data_level_low is listed in signoff/pending.

Energy
------

Energy per bit over the stretch row
   The stretch row asks for at most 12 pJ/bit at tt, 19.2 mW at 1.6 Gb/s. Three attempts are recorded. First
   attempt: the detector's own power-down in the data state, which takes its band-pass, reference buffers,
   comparator preamplifiers and comparator clock off the supply (Detector, above). Second attempt: the 800 MHz
   clock tree of rx_logic built from ``clkbuf_4`` and ``clkbuf_8`` only, after the largest buffers took
   1.2 mW at tt (Logic flow, above). With both, the clean-clone CI run of commit 21bdfa8 gave 9.99 pJ/bit for
   the analog lane and 5.65 mW for the routed logic, about 13.5 pJ/bit. Third attempt: the front end's copies
   taken once a word, its counter reworked and the tree without dummy loads, 3.99 mW for the routed logic
   (flow/run.py --record on commit 161f950), about 12.5 pJ/bit. The analog lane takes about 16 mW, most of it
   in the CTLE's and summers' tails, which the chain's headroom at the slow corners sets (Summer, above), and
   the logic's 800 MHz front end still takes most of its power in flops and clock tree.

Layout of dfe_half
------------------

Resistor implant narrower than its rule
   The first probe of the drawing primitives drew the rpm of a 0.35 µm resistor 0.2 µm round its poly, 0.75 µm
   wide, and the kit's deck asked for 1.27 µm (rpm.1a). The rpm is now at least 1.27 µm wide, centred on the
   poly.

Implant and npc gaps between neighbouring devices
   Rows and resistors placed side by side left nsdm, psdm, npc and rpm gaps of 0.15 to 0.37 µm (nsdm.1,
   psdm.1, npc.2, rpm.2). Each group of neighbours now has one merged implant, npc or rpm box over it.

Resistor poly near gate poly
   Magic's full rules keep a poly resistor 0.48 µm from other poly (poly.9), which the kit's KLayout deck does
   not check. The summer's load heads sat 0.44 µm from the header's gate bar and the degeneration 0.42 µm from
   a tail row's bar. Both resistors were moved 0.1 µm.

Devices too far from a substrate tap
   Magic's latch-up rule (LU.2) flagged the summer's input pairs and the slicer's latch and set-reset rows,
   more than 15 µm from a p-tap. Substrate taps were added at those rows.

Well tap not on VDD
   The slicer's n-tap met1 stopped 0.07 µm short of its VDD spine, so LVS found the well on its own net. The
   tap's met1 now reaches the spine.

Output pair shorted in the mirrored half
   The slicer's mirrored half returned its boxes in the other half's frame, and a route built on them shorted
   q to qb. LVS found the short, and those coordinates are mirrored before use.

Feedback input on the degeneration
   A rewrite of the summer's gate lines put the fbp line 0.2 µm too low, over the degeneration heads. DRC can't
   see a short between nets; LVS did, and the line was raised.

Divider leg in two pieces
   The 45 µm leg of the summer's common-mode divider does not fit the cell's height in one piece, so it is two
   22.5 µm pieces in series. A first try drew 22.0 µm pieces so that the extra head resistance would leave the
   reference unchanged, and LVS refused the 44 µm total (series resistors are merged and compared within 1 %).
   The pieces are 22.5 µm, and the extra head raises the common-mode reference by 8 mV (ngspice, divider alone,
   all corners), which shows as a 5 to 9 mV higher output common mode.

Metal spacing at via landings
   Via landings wider than their buses or risers broke met1, met2 and met3 spacing in several places (m1.2,
   m2.2, m3.2), and stacked via landings to met4 broke met3's minimum area. Tracks were pitched on the landing
   size, same-net landings joined, and the top cell's vias onto its 0.33 µm met3 risers use the riser as
   their met3 enclosure.

Slicer too slow with its wiring
   The first slicer layout resolved 15 mV in 524 ps at ss_cold, against 241 ps on the schematic, because its
   long met3 spines ran side by side on the latch nodes. Shorter spines gave 413 ps but coupled the clock and
   one input unequally, a systematic offset of 7.3 mV. The latch rows were then drawn face to face with the
   set-reset stage above them and the clock fed up both outer edges alike, which gave 330 ps in the slicer
   bench with the slicer alone extracted and 312.8 ps in dfe_half's bench with the whole block extracted.
   On the version before that, ngspice runs of dfe_half's deck at ss_cold with the extracted capacitance
   taken off one group of nets at a time moved the figure from 356.7 ps by 53 ps (latch outputs), 44 ps (dm
   and dp), 30 ps (slicer decisions) and 28 ps (clock), and by 116 ps with every wiring capacitor taken off.

Model-row fault out of the simulated netlist
   Once the lane, model and summer benches took dfe_half from its extraction, the planted summer fault, a
   degeneration written ten times too long in the summer's schematic, no longer reached the model bench, so
   data_level_low could not catch it. That fault now stands in the drawn block's configuration, where LVS finds
   the schematic's resistor ten times longer than the drawn one. The model-row fault is now a slip in the bias
   cell, which is still simulated as a schematic: the vr_hi buffer's input on the ladder node one segment below
   its tap. dlev_range catches it at ss_hot with 1.22 against 1.25 (``signoff sim signoff/lane.toml model
   --corner ss_hot`` on a patched copy of commit cb91b0d).

Second tap
----------

Second tap's landing moved by the calibration's length
   Through the tap loop's slow phase the second tap steps between two codes every 90 to 100 words, 1 to 2
   codes under the best, and training ends on whichever it holds. When det_cal's calibration grew by 112
   words, the 12 dB channel at tt ended on +4 instead of +5 against the best +6, so the logic bench's
   training case and adapted_tap at tt missed by a step more (model bench, ``signoff sim`` on commit
   349ba5f). Nothing was changed for it, because the cause is the second tap's landing below its best, and
   both misses stand in signoff/pending.

Second-tap DAC unit too strong at minimum width
   A unit sink of w=0.42 and l=0.5 sank 5.0 µA (2.6 mV a step), because the narrow-width effect keeps the
   current of a minimum-width device up. The unit was lengthened to l=0.9, for 3.8 µA and 1.96 mV a step at
   tt.

DRC and LVS slips in the redrawn dfe_half
   The first draws with the second pair and its sign mux broke npc spacing between the mux rows' facing signb
   bars, met2 spacing between the pair's substrate tie and the summer's VDD rail, met3 spacing and minimum area
   at the outp riser and its via stacks, met4 spacing between the two tracks of the top channel, and the MiM
   keep-out where the sign line came up on met3 1.34 µm from capm. LVS then found the lower sign bars
   unconnected, because only the upper bar had a drop. The npc was merged over the bars, the tie moved up,
   the riser trimmed and its pads enlarged, the tracks moved apart, the sign line brought up on met2 first,
   and a second drop added.

Slicer resolution close to its limit
   With the second pair's gates and the wire from each data slicer's outputs to the mux, the extracted slicer
   bench resolves 15 mV in 339.2 ps at ss_cold against 350 ps (312.8 ps before). The extraction puts 9.9 fF
   of wiring on d and 8.5 fF on db against 4.5 fF on e. The row holds, and a shorter route to the mux has
   not been tried.

Second-tap vote biased by the error slicer's hysteresis
   With PRBS7 the ones with d(n−2) high and low come in equal numbers, so pairing them alone votes as a plain
   vote does, and the landed tap moved a whole step between a hysteresis of 0 and 4 mV. Each pair now takes
   only members whose error decision two bits earlier, e(n−2), was low, so both see the same threshold. On a
   synthetic summer the landed tap then moves 0.09 of a step, but on the link model, held at the 16 dB
   channel's best eye, the mean tap moves from 3.89 to 4.53 steps, because selecting by e(n−2) also selects
   the earlier sample's remaining interference, which the longer pulse carries into the voted sample. The
   logic case test_tap2_hysteresis lands the same tap at 0 and 4 mV on the committed typical parameters; on
   the typical parameters of an earlier model bench run (commit d2f11e8) it landed 4 against 5. Two recorded
   attempts; the vote's remaining bias is open.

Second tap landing below its best
   On the model the sign-sign second tap settles 1 to 3 codes below the tap of the best opening ratio (at
   ss_hot on the 14 dB channel +4 against +7, where h2 is 14.5 mV and the best eye is close to zero forcing),
   so adapted_tap in the two-tap mode misses by up to 3 steps at the slow corners (model bench of commit
   fb01d35 at each corner). The vote's remaining bias and the number of paired votes in the tap loop's
   1,600 words are candidates; the cause has not been found.

Calibration time-out case after the shorter trim search
   With a coarse scan of the even trim codes and the peak's odd neighbours, calibration at a settle count of
   80 finished inside the 2,304-word time-out that the case expects it to miss. The case now runs at a settle
   count of 128 (2,432 words).

Trim search out of order
   Reading the fine codes after the coarse scan broke det_cal's running record of the first and last codes
   with the largest reading. It now takes the lowest and highest code on a tie, and the tone table is cleared
   at the start so that readings of an earlier calibration cannot count.

Model bench over its budget at ff_cold with both tap modes
   Six more trainings, a two-tap search per channel and 64 more tap codes in the summer deck took the model
   bench to 243.0 and 255.9 CPU s at ff_cold against 240. The two-tap search now reduces the second tap's four
   classes before the first tap's, which roughly halves it, and the one-tap trainings leave out the idle
   cases, which are judged in the default mode.

Error slicers against the model
   The lane bench's comparison of the transistor error slicers with the model's at the same codes, clock and
   bits found 8 to 36 disagreements beyond 5 mV over 183 bits at every corner. At tt the error slicers fire on
   every one, even at 116.8 mV against the model's threshold of 140.2 mV, and at ss_hot on none, even at
   212 mV against 181 mV. Probe runs of the tt and ss_hot decks show the cause: the dLev line leaves the
   vdac's R-2R ladder at about 120 kohm with only its wire load, the error slicers' kickback takes dlev − vr_lo
   from 162 mV to 35 mV at tt (199 mV to 87 mV at ss_hot) about 40 ps after the edge, while the summer
   output's common mode falls by 230 to 300 mV, and before each edge the reference sits 15 to 20 mV above its
   static value. A buffered and decoupled dLev line at each dfe_half, or a threshold characterised in place
   for the model, are the candidate fixes; none has been tried.

Error slicer unresolved in the logic's sampling window
   At ss_cold an odd-path error slicer with its input about 1 mV from its threshold resolved some 750 ps after
   its edge and was still between the rails 1,000 ps after it, inside the logic's sampling window of 750 to
   1,050 ps. The lane bench counts such a decision as unresolved (a disagreement with no update) rather than
   stopping. The logic's flop on e_o can therefore see a mid-rail input.

Channel sweep refused every real run
   The bench log's comment line about rx_logic's recorded power counted as an unparsed line, so the sweep
   refused every run that the test case, which had no such line, let through. Comment lines are skipped,
   with a test.
