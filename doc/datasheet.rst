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

FIGURES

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

DECIMATOR_FIGURES
