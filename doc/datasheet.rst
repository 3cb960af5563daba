zarbandpass_modulator
=====================

Fourth-order band-pass sigma-delta modulator for the read-out of a MEMS
accelerometer, on IHP SG13G2 with sg13_lv devices. It converts a 100 kHz
carrier, a quarter of its 400 kHz clock, into a one-bit stream, and a
synthesizable decimation filter turns that stream into I and Q words at
8 kHz.

Design
------

The loop is a second-order low-pass prototype mapped by z^-1 to -z^-2, so
each integrator becomes a switched-capacitor resonator with
H(z) = -(Cs/Cr) z^-2/(1 + z^-2). Each resonator has two feedback capacitor
pairs that alternate every period and return with their wiring reversed,
which keeps the pole on the unit circle whatever the capacitor matching. A
capacitor Cg of about 5 fF from the second resonator into the first splits
the noise zeros to 100 kHz +- 1.15 kHz. A capacitive feed-forward summer
gives a unity signal transfer function, and a StrongARM comparator with an
SR latch makes the decision. The input is sampled by bootstrapped switches,
every switch on a summing node or an OTA output is an NMOS device whose gate
a booster drives to vcm + vdd, and a static CMOS clock generator makes the
non-overlapping phases and the four pair states.

Both OTAs are fully differential two-stage amplifiers with a cascoded NMOS
first stage, an NMOS common-source second stage with PMOS loads, and Miller
capacitors with rppd nulling resistors. The common-mode feedback sense pair
shares the first stage's mirrors and loads, so one common-mode loop closes
across both stages.

The first resonator and its OTA are drawn from the kit's PCells. Cs1 and
both feedback pairs of both sides are 8 um unit cap_cmim cells in one
common-centroid array with a ring of dummies, and Cg is one small cap_cmim
per side at the array's centre.

.. image:: resonator1_layout.png
   :width: 400

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 12 10 78

   * - Pin
     - Direction
     - Function
   * - vdd, vss
     - supply
     - 1.08 to 1.32 V
   * - inp, inn
     - input
     - differential input around vcm, full scale 0.6 V differential peak
   * - vrefp, vrefn
     - input
     - DAC references, 0.9 V and 0.3 V
   * - vcm
     - input
     - common mode of the resonators and the input, 0.6 V
   * - clk
     - input
     - 400 kHz clock, 50 % duty cycle
   * - ibias
     - input
     - 2 uA sunk from vdd into an NMOS diode
   * - bit
     - output
     - one-bit stream, high for +1, valid from the strobe until p2 of the
       next period

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Quantity
     - Minimum
     - Typical
     - Maximum
   * - Supply vdd
     - 1.08 V
     - 1.2 V
     - 1.32 V
   * - Temperature
     - -40 C
     - 27 C
     - 85 C
   * - Clock frequency
     -
     - 400 kHz
     -
   * - Signal band
     - 98 kHz
     -
     - 102 kHz
   * - Reference and input source impedance (testbench)
     -
     - 50 Ohm with 1 nF at the pin, inputs 1 kOhm per side
     -

The corners are tt (1.2 V, 27 C), ss_cold (1.08 V, -40 C, wcs passives),
ss_hot (1.08 V, 85 C, wcs) and ff_hot (1.32 V, 85 C, bcs). The references
and the bias current come from the bench, and no offset is trimmed.

Performance
-----------

Every figure names its view. Extracted means that ota1 and resonator1 are
simulated from their extracted layouts (capacitance only) and the other cells
as schematics with estimated wire loads. Model means the real-number model
with parameters from block runs at the same corner.

.. list-table::
   :header-rows: 1
   :widths: 30 14 11 11 11 11 12

   * - Figure
     - Limit
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
     - View
   * - Demodulated amplitude error, -6 dBFS
     - at most 2 %
     - 0.030 %
     - 0.247 %
     - 0.087 %
     - 0.207 %
     - extracted (1)
   * - Supply power
     - at most 100 uW
     - 70.2 uW
     - 54.4 uW
     - 58.9 uW
     - 87.6 uW
     - extracted (1)
   * - Peak SNDR in 4 kHz, 65536 samples
     - at least 64 dB
     - 64.70 dB
     - 63.51 dB
     - 63.65 dB
     - 65.08 dB
     - model (2)
   * - Amplitude of the SNDR peak
     -
     - -4.0 dBFS
     - -4.0 dBFS
     - -2.5 dBFS
     - -3.0 dBFS
     - model (2)
   * - Model against transistors, peak of y1
     - at most 10 %
     - 0.646 %
     - 0.014 %
     - 0.055 %
     - 0.076 %
     - extracted and model (1)
   * - ota1 DC gain
     - at least 60 dB
     - 74.5 dB
     - 75.8 dB
     - 66.7 dB
     - 70.2 dB
     - extracted (3)
   * - resonator1 settling of 300 mV to 0.1 %
     - at most 800 ns
     - 428 ns
     - 393 ns
     - 621 ns
     - 580 ns
     - extracted (3)
   * - resonator1 phase margin, differential and common mode, p2 held
     - at least 55 deg
     - 63.7, 67.8 deg
     - 72.7, 72.4 deg
     - 61.6, 66.9 deg
     - 55.5, 64.1 deg
     - extracted (4)
   * - resonator1 differential phase margin, p1 held
     -
     - 62.7 deg
     - 71.4 deg
     - 60.2 deg
     - 53.0 deg
     - extracted (4)
   * - resonator2 phase margin, differential and common mode, p2 held
     - at least 55 deg
     - 71.8, 72.5 deg
     - 78.0, 75.1 deg
     - 69.7, 66.1 deg
     - 65.5, 68.5 deg
     - extracted (4)
   * - In-band input noise, an estimate
     - at most 40 uVrms
     - 30.2 uVrms
     - 25.4 uVrms
     - 31.9 uVrms
     - 36.0 uVrms
     - extracted (5)
   * - y1 differential peak at the sampling instants, continuous
     -
     - 0.320, 0.523 V
     - 0.298, 0.473 V
     - 0.298, 0.502 V
     - 0.318, 0.520 V
     - extracted (1)
   * - Highest gate-to-channel voltage of a boosted switch
     - 1.55 V aim at ff_hot
     - 1.572 V
     - 1.513 V
     - 1.377 V
     - 1.595 V
     - extracted (1)
   * - Comparator offset, three standard deviations
     -
     - 20.5 mV
     - 22.9 mV
     - 26.8 mV
     - 17.6 mV
     - schematic (2)

The runs:

1. ``signoff sim signoff/modulator.toml modulator`` at each corner at
   5d8e8a3, the whole modulator from power-up with its replay.
2. ``signoff sim`` of ``model`` at each corner at 5d8e8a3. The SNDR is the
   worse of the comparator offset at plus and minus three standard
   deviations. The 70 dB stretch row is missed at every corner.
3. The sign-off run of a fresh clone at f222803 (five mismatch samples of
   the gain at tt give 74.50 to 74.73 dB).
4. ``signoff sim`` of ``resonator1_loop`` and ``resonator2_loop`` at
   9ffeb70.
5. ``signoff sim`` of ``noise`` at 1961b31, .noise of the held phase folded
   at 100 kHz plus the sampling kT/C.

The sign-off run of a fresh clone at 11a5eac reproduced the figures of runs
1, 2, 4 and 5 to the printed digits, and gave 428.3, 394.0, 620.4 and
579.4 ns of settling with the present comparator (extracted).

The model misses 64 dB at ss_cold and ss_hot. The same model at tt gives
67.65 dB without the comparator offset, so the untrimmed offset, about four
times larger at the input than at the comparator, sets the miss. The 70 dB
stretch row is out of reach for this loop order, whose ideal SQNR is 67.4 to
67.8 dB. Typical power is 70.2 uW against the 60 uW stretch row.

Curves
------

.. image:: model_sndr.png
   :width: 500

.. image:: model_spectrum.png
   :width: 500

SNDR against input amplitude, and the output spectrum at the peak (model,
parameters from the block runs at tt of the run named in the titles).

.. image:: resonator1_step.png
   :width: 500

.. image:: resonator1_loop.png
   :width: 500

Step response of the first resonator to a 300 mV packet in p2, and its
differential loop gain with the p2 switches held (``signoff sim`` of
``resonator1_step`` and ``resonator1_loop`` at tt at 01faca3, resonator1 and
ota1 extracted, the other cells schematic; written by ``make
resonator1_plots``).

Decimation filter
-----------------

The filter mixes the bitstream to baseband with the fs/4 sign sequences
(I: +1, 0, -1, 0 and Q: 0, +1, 0, -1) and decimates each branch by 50 with a
fourth-order CIC to 8 kHz words. The period index counts from the first
sample strobe after reset.

.. list-table::
   :header-rows: 1
   :widths: 16 10 8 66

   * - Port
     - Direction
     - Width
     - Function
   * - clk
     - input
     - 1
     - clock, timed at 50 ns (20 MHz) in the flow
   * - reset_n
     - input
     - 1
     - asynchronous reset, active low, released in step with clk
   * - sample
     - input
     - 1
     - clock enable, high for one clk cycle a modulator period (tied high
       for a 400 kHz clk)
   * - modulator_bit
     - input
     - 1
     - modulator decision, 1 for +1 and 0 for -1, taken on the rising clk
       edge while sample is high
   * - in_phase
     - output
     - 25
     - I word, two's complement
   * - quadrature
     - output
     - 25
     - Q word, two's complement
   * - valid
     - output
     - 1
     - high for one clk cycle when a new pair of words appears

A carrier of amplitude A (in units of full scale) and phase phi gives
I = 3,125,000 A cos(phi) and Q = -3,125,000 A sin(phi), so the amplitude is
sqrt(I^2 + Q^2)/3,125,000 and the phase atan2(-Q, I), as in the project's
Python demodulator. No word exceeds 3,125,000 in magnitude, which leaves two
bits of headroom. Word k appears with valid right after the clk edge that
takes bit 50k + 49. It is formed from bits 50k - 151 to 50k + 45 by the
197-tap CIC response, with a group delay of 102 bit periods (255 us at
400 kHz). The first four words after reset are start-up transients.

DECIMATOR_Every figure names its view. Extracted means that ota1 and resonator1 are
simulated from their extracted layouts (capacitance only) and the other cells
as schematics with estimated wire loads. Model means the real-number model
with parameters from block runs at the same corner.

.. list-table::
   :header-rows: 1
   :widths: 30 14 11 11 11 11 12

   * - Figure
     - Limit
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
     - View
   * - Demodulated amplitude error, -6 dBFS
     - at most 2 %
     - 0.030 %
     - 0.247 %
     - 0.087 %
     - 0.207 %
     - extracted (1)
   * - Supply power
     - at most 100 uW
     - 70.2 uW
     - 54.4 uW
     - 58.9 uW
     - 87.6 uW
     - extracted (1)
   * - Peak SNDR in 4 kHz, 65536 samples
     - at least 64 dB
     - 64.70 dB
     - 63.51 dB
     - 63.65 dB
     - 65.08 dB
     - model (2)
   * - Amplitude of the SNDR peak
     -
     - -4.0 dBFS
     - -4.0 dBFS
     - -2.5 dBFS
     - -3.0 dBFS
     - model (2)
   * - Model against transistors, peak of y1
     - at most 10 %
     - 0.646 %
     - 0.014 %
     - 0.055 %
     - 0.076 %
     - extracted and model (1)
   * - ota1 DC gain
     - at least 60 dB
     - 74.5 dB
     - 75.8 dB
     - 66.7 dB
     - 70.2 dB
     - extracted (3)
   * - resonator1 settling of 300 mV to 0.1 %
     - at most 800 ns
     - 428 ns
     - 393 ns
     - 621 ns
     - 580 ns
     - extracted (3)
   * - resonator1 phase margin, differential and common mode, p2 held
     - at least 55 deg
     - 63.7, 67.8 deg
     - 72.7, 72.4 deg
     - 61.6, 66.9 deg
     - 55.5, 64.1 deg
     - extracted (4)
   * - resonator1 differential phase margin, p1 held
     -
     - 62.7 deg
     - 71.4 deg
     - 60.2 deg
     - 53.0 deg
     - extracted (4)
   * - resonator2 phase margin, differential and common mode, p2 held
     - at least 55 deg
     - 71.8, 72.5 deg
     - 78.0, 75.1 deg
     - 69.7, 66.1 deg
     - 65.5, 68.5 deg
     - extracted (4)
   * - In-band input noise, an estimate
     - at most 40 uVrms
     - 30.2 uVrms
     - 25.4 uVrms
     - 31.9 uVrms
     - 36.0 uVrms
     - extracted (5)
   * - y1 differential peak at the sampling instants, continuous
     -
     - 0.320, 0.523 V
     - 0.298, 0.473 V
     - 0.298, 0.502 V
     - 0.318, 0.520 V
     - extracted (1)
   * - Highest gate-to-channel voltage of a boosted switch
     - 1.55 V aim at ff_hot
     - 1.572 V
     - 1.513 V
     - 1.377 V
     - 1.595 V
     - extracted (1)
   * - Comparator offset, three standard deviations
     -
     - 20.5 mV
     - 22.9 mV
     - 26.8 mV
     - 17.6 mV
     - schematic (2)

The runs:

1. ``signoff sim signoff/modulator.toml modulator`` at each corner at
   5d8e8a3, the whole modulator from power-up with its replay.
2. ``signoff sim`` of ``model`` at each corner at 5d8e8a3. The SNDR is the
   worse of the comparator offset at plus and minus three standard
   deviations. The 70 dB stretch row is missed at every corner.
3. The sign-off run of a fresh clone at f222803 (five mismatch samples of
   the gain at tt give 74.50 to 74.73 dB).
4. ``signoff sim`` of ``resonator1_loop`` and ``resonator2_loop`` at
   9ffeb70.
5. ``signoff sim`` of ``noise`` at 1961b31, .noise of the held phase folded
   at 100 kHz plus the sampling kT/C.

The sign-off run of a fresh clone at 11a5eac reproduced the figures of runs
1, 2, 4 and 5 to the printed digits, and gave 428.3, 394.0, 620.4 and
579.4 ns of settling with the present comparator (extracted).

The model misses 64 dB at ss_cold and ss_hot. The same model at tt gives
67.65 dB without the comparator offset, so the untrimmed offset, about four
times larger at the input than at the comparator, sets the miss. The 70 dB
stretch row is out of reach for this loop order, whose ideal SQNR is 67.4 to
67.8 dB. Typical power is 70.2 uW against the 60 uW stretch row.
