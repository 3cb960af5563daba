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
per side at the array's centre. Short substrate ties inside the device rows
keep every part of an nmos within 20 um of a tie.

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
     - 400 kHz clock, 50 % duty cycle, rise and fall times of 5 ns or less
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
   * - Clock rise and fall times
     -
     - 5 ns
     - 5 ns
   * - Signal band
     - 98 kHz
     -
     - 102 kHz
   * - Reference and input source impedance (testbench)
     -
     - 50 Ohm with 1 nF at the pin, inputs 1 kOhm per side
     -
   * - Power-up ramp of vdd, references, vcm and ibias, clock running
     -
     - 1 us
     -

The figures hold for the power-up of the testbenches, in which vdd, vrefp,
vrefn, vcm and the bias current ramp linearly from 0 together in 1 us and clk
runs at its full level from the start of the ramp, so that its first high
phase lasts through it. No other supply ramp or power-up order is covered. A
slower supply ramp with the clock running fails. While the supply is low, a
feedback pair of the first resonator can take charge of the wrong common
mode, and no switch resets it, which lets the charge survive every
reconnection. Whenever that pair is connected, the summing node sits outside
ota1's input range, where neither ota1 nor its common-mode loop can pull it
back, and the modulator runs on with ota1's inputs out of range in some pair
states.

The corners are tt (1.2 V, 27 C), ss_cold (1.08 V, -40 C, wcs passives),
ss_hot (1.08 V, 85 C, wcs) and ff_hot (1.32 V, 85 C, bcs). The references
and the bias current come from the bench, and no offset is trimmed.

The testbenches drive clk through 50 Ohm with 5 ns edges, so slower clock
edges are not covered by the figures below. A slow fall of clk stretches the
boundary window of the pair selects, and its runt can drop the active select
while g_p1 is still boosted, which cuts the active feedback pair from the OTA
in p1.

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
     - 0.087 %
     - 0.087 %
     - 0.171 %
     - extracted
   * - Supply power
     - at most 100 uW
     - 70.2 uW
     - 54.4 uW
     - 58.9 uW
     - 87.6 uW
     - extracted
   * - Peak SNDR in 4 kHz, 65536 samples
     - at least 64 dB
     - 64.76 dB
     - 64.38 dB
     - 63.74 dB
     - 64.86 dB
     - model
   * - Amplitude of the SNDR peak
     -
     - -3.0 dBFS
     - -2.5 dBFS
     - -2.5 dBFS
     - -3.0 dBFS
     - model
   * - Model against transistors, peak of y1
     - at most 10 %
     - 0.636 %
     - 0.003 %
     - 0.064 %
     - 0.895 %
     - extracted and model
   * - ota1 DC gain, ideal 1 uA into ibias
     - at least 60 dB
     - 74.5 dB
     - 75.8 dB
     - 66.7 dB
     - 70.2 dB
     - extracted
   * - resonator1 settling of one 300 mV packet to 0.1 %, single pair state
     - at most 800 ns
     - 391 ns
     - 376 ns
     - 693 ns
     - 470 ns
     - extracted
   * - resonator1 settling of a 0.8 V step in p1
     -
     - 297 ns
     - 335 ns
     - 520 ns
     - 408 ns
     - extracted
   * - resonator1 phase margin, differential and common mode, p2 held
     - at least 55 deg
     - 71.3, 70.6 deg
     - 78.7, 75.8 deg
     - 69.4, 69.4 deg
     - 62.7, 66.3 deg
     - extracted
   * - The same at 1.08 and 1.32 V and -40 and 85 C, worst of the four
     - at least 55 deg
     - 65.8, 68.7 deg
     - 69.4, 68.3 deg
     - 69.4, 68.3 deg
     - 62.0, 65.9 deg
     - extracted
   * - resonator1 differential phase margin, p1 held
     -
     - 69.5 deg
     - 72.5 deg
     - 68.6 deg
     - 61.3 deg
     - extracted
   * - resonator2 phase margin, differential and common mode, p2 held
     - at least 55 deg
     - 71.8, 72.5 deg
     - 78.0, 75.1 deg
     - 69.7, 66.1 deg
     - 65.5, 68.5 deg
     - extracted
   * - In-band input noise, an estimate
     - at most 40 uVrms
     - 30.6 uVrms
     - 26.3 uVrms
     - 31.9 uVrms
     - 35.6 uVrms
     - extracted
   * - y1 differential peak at the sampling instants, continuous
     -
     - 0.320, 0.523 V
     - 0.297, 0.464 V
     - 0.298, 0.500 V
     - 0.318, 0.523 V
     - extracted
   * - Highest gate-to-channel voltage of a boosted switch
     - 1.55 V aim at ff_hot
     - 1.561 V
     - 1.499 V
     - 1.375 V
     - 1.594 V
     - extracted
   * - Comparator offset, three standard deviations
     -
     - 20.5 mV
     - 22.9 mV
     - 26.8 mV
     - 17.6 mV
     - schematic

Every figure comes from one run, ``signoff sim signoff/modulator.toml`` of
every testbench at every corner on a fresh clone of aeb29b3, before the three
substrate ties in the core row of ota1. With the ties, ``signoff sim`` at tt
gives 74.5 dB of ota1 gain, 391.6 ns of settling, margins of 71.3 deg
differential and 70.6 deg common mode, and 65.9 deg at worst over the tt
crossings, all extracted at 9bea17b. At 2833a21 the input noise is the same at
every corner (extracted) and the model SNDR reads 64.76, 63.97, 63.45 and
64.88 dB (model). The other rows were not rerun on that layout. The SNDR is
the worse of the comparator offset at plus and minus three standard deviations
of its five fixed-seed samples at the corner, and the 70 dB stretch row is
missed at every corner. The margins at 1.08 and 1.32 V and -40 and 85 C are
taken on each process corner with its passives, so the ss_cold and ss_hot
columns are the same runs. The gain row of ota1 and the settling row of
resonator1 alone are also judged on the drawn cells by ``signoff run
signoff/ota1.toml`` and ``signoff run signoff/resonator1.toml``, which both
end in SIGNOFF PASS on the same clone.

The ota1 gain is measured with an ideal 1 uA source into ibias. In the
modulator bias_split feeds each OTA from a mirror whose output runs at another
drain voltage than its diode, so each OTA gets more than 1 uA and a lower gain
than the table gives.

The settling figure is one 300 mV packet into one pair state. In operation
every period carries a packet and the four pair states take turns, and they do
not all settle at the same time.

The model misses 64 dB at ss_hot, and with the ties at ss_cold too (63.97 dB
at 2833a21, model). The same model gave 67.65 dB at tt without the comparator
offset (75a36e4), so the untrimmed offset, about four times larger at the
input than at the comparator, sets the misses. The 70 dB stretch row is out of
reach for this loop order, whose ideal SQNR is 67.4 to 67.8 dB. Typical power
is 70.2 uW against the 60 uW stretch row.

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
differential loop gain with the p2 switches held (``resonator1_step`` and
``resonator1_loop`` at tt in the run of the table, resonator1 and ota1
extracted, the other cells schematic; plotted by
``scripts/plot_resonator1.py``, which ``make resonator1_plots`` runs).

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

The decimator's figures are logic figures, one run each, with the flow timing
its own slow and fast corners.

.. list-table::
   :header-rows: 1
   :widths: 50 20 30

   * - Figure
     - Limit
     - Value
   * - Testbench failures (model bitstream, tone and square carrier)
     - 0
     - 0 of 384 words
   * - Unknown outputs after reset (Icarus, 1,200 cycles)
     - 0
     - 0
   * - Violations after detailed routing
     - 0
     - 0
   * - Worst setup slack, slow and fast corners, 5 % derate
     - at least 0 ns
     - 36.06 ns
   * - Worst hold slack, slow and fast corners, 5 % derate
     - at least 0 ns
     - 0.172 ns

The figures come from the run of the performance table (aeb29b3). The flow
placed 4,538 cells with 459 flip-flops at a 20 MHz clock, and the worst hold
slack is that of the fast corner.
