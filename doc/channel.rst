Channels
========

The six channels are the lane's board model. Each is one uncoupled 50 ohm stripline a side on an FR-4 class
laminate, so the pair is a 100 ohm differential line, and its length is chosen for 6, 8, 10, 12, 14 or 16 dB
of differential loss at 800 MHz. The channels are bench models, not part of the IP, and no compliance with
a standard is claimed.

Line
----

The line is defined per metre by its series impedance and shunt admittance:

.. math::

   Z(f) = R_{dc}\sqrt{1 + jf/f_s} + j2\pi f L,\qquad
   Y(f) = j2\pi f\,C\,\frac{\varepsilon(f)}{\varepsilon'(f_0)}

The square root gives the DC resistance at low frequency and skin-effect resistance with its internal
inductance above the skin corner f_s. The permittivity is the wideband Debye form of "Wideband
frequency-domain characterization of FR-4 and time-domain causality" (Djordjevic and others, IEEE
Transactions on Electromagnetic Compatibility), which keeps the dielectric causal with an almost constant
loss tangent from 10 kHz to 1 THz:

.. math::

   \varepsilon(f) = \varepsilon_\infty + \frac{\Delta\varepsilon}{m_2 - m_1}
   \log_{10}\frac{10^{m_2} + jf}{10^{m_1} + jf}

with ε∞ and Δε set so that ε' is 4.3 and tan δ is 0.02 at f_0 = 800 MHz.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value
   * - impedance, lossless
     - 50 ohm
   * - ε' and tan δ at 800 MHz
     - 4.3, 0.02
   * - Debye span (m_1, m_2)
     - 4, 12 (10 kHz to 1 THz)
   * - L, C per metre
     - 345.8 nH, 138.3 pF
   * - DC resistance per metre
     - 9.83 ohm (100 µm by 17.5 µm copper)
   * - resistance per metre at 800 MHz
     - 45 ohm (skin depth on the trace and both planes)
   * - skin corner f_s
     - 19.56 MHz

The channel's S21 is the cascade of the TX pad capacitance, the line, the coupling capacitor and the RX pad
capacitance, taken between 50 ohm references. Because the two lines are uncoupled, this single-ended S21
equals the differential S21 with 100 ohm references. ``channel.line.s21`` gives it, and the length of each
channel is solved from it so that the loss at 800 MHz is exactly the nominal value.

.. list-table::
   :header-rows: 1

   * - Channel
     - Length a side (m)
     - Delay at 800 MHz (ns)
     - Loss at 1 MHz (dB)
     - Loss at 800 MHz (dB)
     - Loss at 5 GHz (dB)
   * - channel_06db
     - 0.8663
     - 5.99
     - 0.72
     - 6.00
     - 25.0
   * - channel_08db
     - 1.1553
     - 7.99
     - 0.94
     - 8.00
     - 33.3
   * - channel_10db
     - 1.4446
     - 9.99
     - 1.16
     - 10.00
     - 41.6
   * - channel_12db
     - 1.7337
     - 11.99
     - 1.38
     - 12.00
     - 49.9
   * - channel_14db
     - 2.0228
     - 13.99
     - 1.59
     - 14.00
     - 58.2
   * - channel_16db
     - 2.3118
     - 15.99
     - 1.79
     - 16.00
     - 66.5

The loss at 1 MHz is almost all the line's DC resistance between 50 ohm ends. The AC coupling adds a
high-pass corner near 16 kHz.

.. image:: img/channel_loss.png
   :alt: loss of the six channels from 10 MHz to 5 GHz, formula and ngspice AC

Subcircuit
----------

``python channel/generate.py OUTDIR`` writes ``OUTDIR/chNNdb.sp`` for NN of 06 to 16. Each file defines
``channel_NNdb``, whose ports are:

.. list-table::
   :header-rows: 1

   * - Port
     - Connection
   * - txp, txn
     - TX pins, 200 fF each to ground, line input
   * - padp, padn
     - RX pads, 200 fF each to ground, reached from the line output through 100 nF a side

The decks are generated at build time and are not kept in the repository. The line of each side is a
subcircuit ``line_NNdb in out``, so several channels can be included in one deck.

Two forms of the line are written by the generator. The ladder form has sections of the series and shunt
branches in a symmetric pi, ten sections a wavelength at 2.4 GHz (144 sections a side at 6 dB, 384 at 16 dB).
Each section's series branch is a resistor and inductor followed by six parallel R-L pairs, and its shunt
branch is a capacitor beside eight series R-C branches. Both sets are fitted by non-negative least squares
to Z and Y from 1 MHz to 20 GHz on fixed poles, 1.5 a decade, within 0.2 %.

The fitted form, which the decks use, is a vector fit ("Rational approximation of frequency domain
responses by vector fitting", Gustavsen and Semlyen) of the line's S21 between 50 ohm references with the
group delay at 20 GHz taken out, followed by a lossless T line (z0=50, rel=10) that carries that delay. The
fit has 13 or 14 poles (18 states) and stays within 1e-4 of the formula from 100 kHz to 20 GHz. Its input is
a 50 ohm resistor, and its output is a voltage-controlled source of twice the fitted response behind 50 ohm.
Each state is an RC node driven by a voltage-controlled current source. Reverse transmission is left out,
so a wave reflected at the RX pads is absorbed at the TX end instead of returning. That wave has crossed the
line twice and reflected twice on a 200 fF pad, which puts it more than 50 dB below the main signal at
800 MHz.

CPU time and choice of form
---------------------------

The form was chosen by the CPU time of the 16 dB channel alone: the bench source driving 220 bits of
PRBS7, the channel and 50 ohm a side to ground, in a transient at a 2 ps maximum step with
``set num_threads=1``. ``python channel/timing.py OUTDIR [ladder|fit]`` makes that run and reports the
CPU seconds of ngspice.

.. list-table::
   :header-rows: 1

   * - Form
     - Sections or states a side
     - CPU time, 220 bits, 2 ps step
   * - ladder
     - 384 sections (14 branches each)
     - 1280 s
   * - fitted, with T line
     - 18 states
     - 3.7 s

Both runs took 69,410 time points. The lane deck has 400 CPU s for 220 bits, so the ladder cannot be used
there. The fitted form takes under 1 % of that budget and is the form that the generator writes. The
ladder stays available to the generator for checks against the fitted form.

Bench source
------------

The far end is a PWL source of ±400 mV a side behind 50 ohm a side (1.6 V peak to peak differential open
circuit, 800 mVppd into a matched 100 ohm load), at 1.6 Gb/s with 80 ps linear edges starting at each bit
boundary. ``channel.source.source_lines(bits)`` returns the source lines for a bit pattern and
``channel.source.waveform(bits)`` the same corner points, so the lane deck and the link model use one
waveform. The common mode is a parameter and may take any value because the channel is AC coupled.
``channel.source.prbs7`` gives the x^7 + x^6 + 1 sequence.

Verification
------------

The channel bench (``signoff sim signoff/lane.toml channel``) generates the decks into its run folder, runs
an ngspice AC analysis of all six channels with 50 ohm a side at both ends, and prints each loss at
800 MHz and ``loss_error_db``, the largest distance of any channel from its nominal loss. It has no
corners, because no process corner changes the channels. Its run at tt printed the following.

.. list-table::
   :header-rows: 1

   * - Channel
     - 06
     - 08
     - 10
     - 12
     - 14
     - 16
   * - loss at 800 MHz, ngspice AC (dB)
     - 5.9991
     - 7.9987
     - 9.9996
     - 12.000
     - 13.999
     - 15.999

``loss_error_db`` was 0.0013 dB.

The channel tests check every channel's AC loss at 800 MHz within 0.02 dB, and its S21 within 1e-3 of the
formula up to 10 GHz. They check the transient response to one 625 ps bit from the bench source, at a 2 ps
maximum step, against the inverse FFT of the same channel's ngspice AC response on a 12.5 MHz grid to
20 GHz. The two agree within 0.04 % of the pulse peak, from the tail beyond the 80 ns FFT period and the
DC point, which takes the magnitude of the first grid point. The test holds them to 0.2 % of the peak,
which a 2 ps shift of an edge (0.38 % at 16 dB, more on shorter channels) or a 1 % gain error exceeds. The ladder form of the 6 dB channel is checked
against the formula at 800 MHz (within 0.1 dB, against a discretisation error of 0.03 dB).
