Design notes
============

Each entry records a design failure met while the blocks were built, its cause
and its fix. Figures are schematic figures from ``signoff sim`` at the corner
named.

OTA differential-mode servo latched
-----------------------------------

A DC servo of inductors from each OTA output to the opposite input also tied
the input common mode to the output, and the operating point latched with both
outputs at vdd. The gain testbench now uses a differential-only servo that is
referred to vcm.

Weak-inversion mirrors ratioed by width
---------------------------------------

Mirrors ratioed by width gave twice the intended tail current, because the
threshold voltage moves with width in weak inversion. Every ratioed mirror now
uses identical unit devices.

Long NMOS with a low Early voltage
----------------------------------

An NMOS with L = 4 um in weak inversion has an Early voltage of only about 2 V
at low VDS. The PMOS bias mirror was 17 % off over 0.37 V of VDS difference and
drove the common-mode loop out of range. A cascode with its gate at vcm and
8 um units fixed it.

Cascode bias at the summing-node level
--------------------------------------

A replica at the input device's current density put the input drains at vcm
and left the cascodes in triode. The first-stage window is
VGS2 + VGS1 >= 0.6 V + VDSAT1 + VDSAT3 at ff_hot, with VDSAT near 0.14 to
0.19 V in PSP. The input drains now sit about 0.3 V above the tail, the input
pair runs in moderate inversion, and the second stage is dense enough to keep
VGS2 above 0.64 V at ff_hot.

Gain at ss_hot
--------------

The short second-stage device sits above its zero-temperature-coefficient
point, so VGS2 is highest at ss_hot (0.83 V). This squeezed the PMOS loads at
1.08 V and the gain fell to 55.9 dB. Loads of 12/12 um and 2 MOhm sense
resistors restored 62.2 dB.

Output common mode latched in the resonator
-------------------------------------------

In the first modulator run both outputs of ota1 rose to vdd within 4 us and
stayed there. The summing nodes of a switched-capacitor resonator have no DC
path, so the path from the output common mode through the feedback capacitors
to the input pair is closed. When the input common mode fell, the tail left
saturation while the first-stage loads kept sourcing 7 uA, far more than the
2 uA that the common-mode reference branch can sink. The first-stage loads now
mirror a replica input pair on its own tail, so their current follows the input
pair, and the replica cascode stack no longer draws from the main tail. The
recovery was checked with the ``ota1_sc`` testbench, which starts both outputs
at vdd.

Pole of the common-mode sense node
----------------------------------

The averaging node of the common-mode sense (the sense gates and the parasitics
of the long rppd resistors) against 96 fF of bypass gave a pole near 300 kHz
and cost about 40 degrees of common-mode margin. The bypass capacitors were
made four times larger.

Narrow first-stage loads
------------------------

Narrower loads made the load gate faster, but their higher VDSAT cut ota1's gain
at ss_hot to 52 dB. The full-width loads were kept, at the cost of a slower
large-signal common-mode recovery (about 8 us from a latched start at tt).

Transient stalls on clock edges
-------------------------------

A modulator run whose stop time fell exactly on a clock edge (a multiple of
2.5 us) did not finish. Later runs stopped with "timestep too small" at 42.5,
56.3, 67.5 and 77.5 us, each on a clock edge, and some stopped 0.27 us into the
supply ramp. Gear integration with backward Euler, a larger gmin, a looser
reltol, trapezoidal integration, more iterations per time point and a series
resistance in the reference capacitors all still stopped on a clock edge. A
run of the clock tree alone for 200 us did not stop. With the transient step
held under 10 ns or 20 ns, 100 us of the whole modulator at tt ran through
(5 ns stopped again at 45 us). Every transient testbench now holds its step
under 10 ns, starts its clock edges 20 ns after each multiple of the period,
stops off a clock edge, and a 10 GOhm shunt from every node to ground
(rshunt) holds nodes that are left with only capacitors during the ramp.

Resonator operating point with held switches
--------------------------------------------

With the switches held in one phase, the summing nodes of a resonator connect
only to capacitors, so the operating point for the loop-gain and noise
analyses is undefined and ngspice's gmin and source stepping fail. The
top-plate switch of the other phase is held weakly on (gate at vcm + 0.15 V),
which ties the summing nodes to vcm through megaohms, far below the loop
crossover.

Resonators integrated with the wrong sign
-----------------------------------------

The first modulator runs diverged after about 40 us, with both resonators
clipped at the rails. The ring testbenches showed the cause: a positive input
packet was stored with a negative sign (resonator2 stored -0.120 V for a packet
of +0.120 V). The bottom-plate-sampled branch moves the charge Cs (vin - vref)
out of the summing island, so a sampling capacitor on the same side as its
feedback capacitor integrates with the opposite sign. The top-plate switch of
each sampling capacitor now goes to the opposite summing node.
