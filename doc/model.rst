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
selected trim in place of the summer.

The summer output at the sampling instant of bit m, on path P with sampling offset φ_P, is

.. math::

   y_m = g\Big(\sum_{k=-8}^{55} s_{m-k}\,p_c(kT+\varphi_P) - \beta_m \sum_k p_c(kT+\varphi_P)\Big)
         - w_{tap}\left[f_m q_{m-1} + (1-f_m)\,q_{m-3}\right]

where s is ±1 (0 for a far end at zero differential), q is the other path's latched decision, g is the
chain's static large-signal curve (summer output against its small-signal straight line), and

.. math::

   f_m = 1 - e^{-(T + \varphi_P - \varphi_{P'} - t_{cq,m-1} - t_{tap})/\tau_{tap}},\qquad
   \beta_m = a\,\beta_{m-1} + (1-a)\,s_{m-1},\quad a = e^{-T/\tau_c}.

β is the baseline that the board coupling capacitors take from the data, so a static line during idle moves
the threshold on the data that follows. t_cq of a decision is read from the slicer's resolution curve at
that decision's own overdrive. The data slicer decides the sign of y_m − V_os − V_h d, where d is its own
previous decision (±1) and V_h its hysteresis. Where the resolution curve gives a time longer than one UI,
the latch keeps its previous state, and the tap keeps it too. The error slicer decides the sign of
y_m − g_thr V_dlev(code) − V_os − V_h e with its own previous decision e.

The detector samples its input eight times a UI. Each sample x_j goes through the measured squarer curve
and a one-pole integrator,

.. math::

   v_j = b\,v_{j-1} + (1-b)\,\mathrm{sq}(x_j),\qquad b = e^{-T/(8\tau_{int})},

and at the end of each word det_hi is 1 when v is above V_thr(thr_hi) and det_lo is 1 when v is below
V_thr(thr_lo), with V_thr(code) = g_dac (code/256)(vtop − vidle) + V_dac. With tone set, the band-pass
output is the measured tone amplitude of the selected trim at 800 MHz. The squarer gates in det_power are
AC coupled, so the band-pass and low-pass responses are taken up to those gates and the squarer is measured
with sines.

Clock
-----

The bench clock phase θ is the mid-swing time of the clk0 source, modulo 1,250 ps. The even path samples at
φ_e = θ + d_e and the odd path at φ_o = φ_e + d_o − d_e, where d_e and d_o are the delays from the bench
source to ck_e and ck_o with two slicers and the clock wire on each. The summer delay is part of H_sum, so
both delays are inside the sampling instant (design review finding 3). ``Link.clock_phase_ps`` returns the θ
that puts the slicer clock edge at the eye's best point for the given or last codes.

Eye
---

``Link.eye(ctle, tap)`` evaluates one PRBS7 period on both paths with correct decisions in the tap. The
clock is first swept over two UI, with the tap's timing tied to the clock, and placed where the smaller
of the two paths' inner openings is largest. With the clock there, the summer output is read at offsets of
±0.5 UI around each path's clock edge, with the tap switching at its own time.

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
   * - phase_ps
     - bench clock phase θ of that clock placement

``model.search.best`` evaluates every CTLE code and tap and returns the pair with the largest height, the
lowest CTLE code and then the lowest tap on a tie.

Parameters and their benches
----------------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Bench (deck in OUTDIR)
   * - channels: open-circuit source to pad, differential
     - the channel package's line (its ladder branches as a continuous line, with pad and coupling
       capacitors) between 50 ohm a side and the receiver's pad impedance, which ``ctle`` measures at mid code
       as the current of the pad sources
   * - coupling.tau_us
     - 100 nF times the source, the 16 dB line's DC resistance and the real part of the pad impedance at 1 MHz
   * - ctle.codes: pad to CTLE output
     - ``ctle``: AC at every code (40 points a decade, put on the grid in log magnitude and phase) with
       rx_term, both dfe_half paths with their tap DACs, det_bpf and det_power as load, pads driven around the
       termination's own common mode
   * - summer.main
     - ``ctle``: summer output over CTLE output at mid code
   * - summer.compression
     - ``tap``: DC sweep of ±400 mV at the pads through rx_term, both CTLE stages at mid code and dfe_half
   * - summer.tap_mv, tap_delay_ps, tap_tau_ps
     - ``tap``: operating points at every tap code with q high on fbp, against code 0;
       ``tap_step``: a 30 ps rail-to-rail step on fbp/fbn at the top code, fitted at its 50 % and 90 % points
   * - slicer (offset, hysteresis, threshold gain, clock to output, resolution curve)
     - ``ramps``: slow input ramps, one step a clock cycle, rising and falling for the offset and hysteresis
       (±12 mV) and rising for the threshold pair against 60 mV; ``slicer``: overdrives from 1 mV to
       300 mV beyond the switching point, from the bench clock edge to the latch output's mid swing, outputs
       loaded by a summer's tap pair
   * - clock.delay_e_ps, delay_o_ps
     - ``slicer``: clk_buf from 50 ohm sources with 50 ps edges, two slicers on each output
   * - dlev.mv
     - ``dacs``: dLev vdac on the upper six bits between vr_lo and vr_hi, output less vr_lo
   * - detector.vdac_gain, vdac_offset_mv
     - ``dacs``: threshold vdac between vidle and vtop of the operating point, five codes, straight line
   * - detector.bandpass
     - ``detector``: AC from the det_bpf input to det_power's band squarer gates (gbandp, gbandn) at every trim
   * - detector.lowpass
     - ``detector``: AC from the det_power input to its low-band squarer gates (glowp, glown) at every trim
   * - detector.tau_ns
     - ``detector``: 3 dB point of vint against the squarer output node under a common-mode drive
   * - detector.squarer_bp, squarer_lp
     - ``squarer``: 100 MHz sines of 40, 120 and 250 mV at each band's input for 2.5 time constants, level
       corrected for the unfinished step, fitted to c2 x² + c4 x⁴ against the gate amplitude
   * - detector.vidle_mv, vtop_mv
     - ``ctle``: operating point of the detector on the CTLE output
   * - detector.tone_mv
     - ``detector``: AC from the clock pins through 50 ohm with tsel high to the band squarer gates at 800 MHz,
       times the fundamental of a 2 VDD differential square wave with 50 ps edges
   * - wake_ns
     - 200 ns from the architecture's wake budget; the wake bench holds the transistors to it at every
       corner (rows wake_bias, wake_ctle and wake_summer)

Assumptions
-----------

The model carries no noise and no jitter. Its decisions and error counts are those of a noiseless,
jitter-free link, so an error-free run is no estimate of a bit error rate. The only random numbers are the
decisions while the lane wakes: for wake_ns after pd falls, every slicer output is drawn from a generator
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

The idle case of the model rows holds the far end on balanced data. A far end at zero differential gives the
same result. A constant one during 100 µs of idle charges the 100 nF coupling capacitors through the source
and termination (τ_c of about 10 µs), so the data that follows is shifted by most of its low-frequency
amplitude until the capacitors discharge. With the tt parameters in the project's test cases and the best
codes, the model gives these figures (words counted from the fall of pd, errors against the bits sent):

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
     - 166
     - 13
   * - constant one
     - 16 dB
     - 364
     - 116
