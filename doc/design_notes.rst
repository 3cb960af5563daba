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

Whole-modulator stops in ngspice
--------------------------------

The whole-modulator transient stops with "timestep too small" a few tens of
microseconds into the run, with the step cut to about 1e-20 s and a 1 nF
reference node (vrefp or vcm) named. With ``set ngdebug`` the stop prints
"non-convergence, node vrefp is nan": a Newton iterate has become NaN, and every
node with it. ngspice names the first node of its list, which is why a
reference node was always named, and why the named node never pointed at the
cause.

The kit's devices are OSDI models (PSP103 and r3_cmc), which ngspice evaluates
at the previous Newton iterate, with no predictor and no voltage limiting. Once
an iterate is NaN, every retry at a shorter step starts from it, so the step
collapses whatever its size. Raising the iteration limit from 10 to 100 left
every stop time unchanged (power-up runs at tt). The NaN itself comes from a
diverged iterate: runs at reltol 1e-3 printed r3_cmc warnings of node voltages
above 9.9e9 V on the resistors of ota2 before they stopped, and the PSP
models of the kit enable gate, GIDL and impact-ionization currents, which
overflow at such voltages.

The stop depends on the step sequence, not on a state that no step can leave.
The first cut, paused at 35.0205 us and resumed with nothing changed, ran
through 35.02 us to 36 us at tt. In two sets of four power-up runs at tt that
differed only in their stop time, each run once with KLU and once with the
sparse solver, a run stopped with one solver and not the other five times, and
with both at the same instant once.

What was tried, over 60 us at the four corners unless stated:

* The new clock generator (78 transistors), over the whole run: every corner
  stopped, at 1.3 to 36.3 us.
* A supply ramp with a corner every 20 ns (power-up runs at tt, reltol
  1e-3): the stops in the ramp at 0.25 to 0.40 us moved to the first clock
  edges after the ramp, 1.28 to 1.30 us, where the boosters of p1 and p1e fire
  with their top plates still at 0.07 to 0.16 V. The ramp keeps its corners.
* A start-up NMOS diode from vcm to each booster top plate (the same
  power-up runs): two of eight still stopped, at 1.28 us.
* A maximum step of 2 ns, at reltol 1e-3 and at 1e-4: seven of the eight
  runs stopped, at 1.3 to 28.8 us, and the eighth was ended before 60 us.
* Ideal resistors in place of every rppd of the OTAs and the clock generator,
  or the cap_cmim series resistance removed: three of four corners stopped.
* Every rppd body tied to its own end (as the clock generator now has): tt and
  ff_hot reached 60 us, ss_cold stopped at 0.69 us and ss_hot at 56.3 us.
* Steps held under 1 ns for 52 ns after each clock edge, by zero-valued pulse
  sources whose corners are breakpoints: every corner reached 60 us (401 to
  419 s of CPU, about 465 time points per us), where the same netlists without
  them stopped at 32.5 us (tt) and 8.8 us (ss_hot). The settling testbench,
  which stopped at 8.8 us (ss_hot) and 15.0 us (ff_hot) with steps up to
  10 ns, completes at every corner with steps under 1 ns.

The divergence starts where a slow RC ramp of the clock generator crosses the
threshold of the inverter that follows it, or where a latch resolves: the step
grows along the quiet ramp, and the next step has to carry the inverter, the
booster chain and the switches through their whole transition at once. The
modulator and resonator1 ring testbenches therefore hold the step under 1 ns
in the first 52 ns after each clock edge, and the settling testbench holds it
under 1 ns throughout. With the step grid the whole 160-period run reaches
its end at all four corners in the sign-off run. No circuit change found so
far removes the cause, so a netlist change can bring the stop back at another
edge.
Resonator operating point with held switches
--------------------------------------------

With the switches held in one phase, the summing nodes of a resonator connect
only to capacitors, so the operating point for the loop-gain and noise
analyses was undefined, and it was found only through ngspice's transient
fallback, which gave 50.2 degrees of common-mode margin at ss_hot with KLU and
67.0 degrees with the sparse solver. The held testbenches now put a noiseless
100 MOhm resistor across each active feedback capacitor, which gives the OTA a
DC loop with a pole far below the crossover. Gmin stepping still failed at
ss_cold with p2 held, so the held testbenches skip it and reach the operating
point by source stepping from nodesets on the OTA internal nodes, the bootstrap
top plates, pair B and the summer's top plates.
Resonators integrated with the wrong sign
-----------------------------------------

The first modulator runs diverged after about 40 us, with both resonators
clipped at the rails. The ring testbenches showed the cause: a positive input
packet was stored with a negative sign (resonator2 stored -0.120 V for a packet
of +0.120 V). The bottom-plate-sampled branch moves the charge Cs (vin - vref)
out of the summing island, so a sampling capacitor on the same side as its
feedback capacitor integrates with the opposite sign. The top-plate switch of
each sampling capacitor now goes to the opposite summing node.

Relaxation of the first resonator between the rails
---------------------------------------------------

After the first common-mode fix, ota1 in its resonator swung between 1.19 V and
0.12 V with a period of about 6 us, the summing nodes following the output
common mode. When the summing nodes fell, the input pair and its replica
starved, but the load gate ``pl`` (16 pF on 1 uA) slewed so slowly that the
loads kept sourcing current and pinned the outputs low, until ``pl`` drifted
up and the outputs flipped to the top rail. The small-signal common-mode
margins did not show it. The PMOS mirror units of ota1 were cut from 12/12 um
to 4/8 um (about 4 pF on ``pl``) and the ``pb`` group from 12/12 um and 6/6 um
to 2/6 um. The ring testbench then stored 260.8 mV for the expected 261 mV.

Booster capacitor too small
---------------------------

With a 1.18 pF boost capacitor the boosted gate reached only 1.55 V at
ss_cold, because charge sharing with about 100 fF of gates costs 8 %. The
0.8 V switch then had 2.5 kOhm and its series pole was only 3.7 times the
loop crossover. A 1.74 pF capacitor and smaller output and pull-down devices
raised the level to 95 % of vcm + vdd and the ratio to 5.6.

Bootstrap switch turn-off kick
------------------------------

At turn-off the output of the bootstrap switch fell 40 mV, because the pass
PMOS still conducted while the gate was discharged and drained the boost
capacitor while its bottom plate was still tied to the input. Pulling the
bottom plate down later cut the kick to 27 mV, mostly common-mode. It does no
harm as long as p1e opens the top plates first.

Comparator hysteresis
---------------------

A NAND set-reset latch placed directly on the regenerative nodes of the
StrongARM loaded them differently depending on the previous bit, and every
decision of +-0.5 mV followed the previous one. Equal inverters between the
StrongARM and a NOR latch removed it.

Redirection in ngspice control blocks
-------------------------------------

In a ``.control`` block, ``>`` and ``<`` inside ``let`` are taken as output
and input redirection. The start-state testbench then printed
``sequence_errors = 0`` while its checks were broken. The control blocks use
``gt``, ``lt`` and ``ne``, and each measure in a loop is guarded by a
sentinel value.

Clock generator operating point at ss_cold
------------------------------------------

The first clock generator failed its operating point at ss_cold without a
1 GOhm node shunt. The present one converges by gmin stepping at every corner
with the configuration's 10 GOhm shunt alone. Its counter latches settle at
their balanced point in .op and resolve in the transient, and the start-state
testbench sets them with .ic.

Clock generator stop with rppd bodies on vss
--------------------------------------------

With every rppd body of the RC delays on vss, the clock tree alone stopped with
"timestep too small" at 6.30 us at tt on a quiet ramp of a2, and at 1.30 us
after a 5 % change to one MIM capacitor. With ideal resistors it ran 20 us, and
with each body tied to its own end of the resistor it ran 20 us and 60 us. The
bodies sit on their own ends, which assumes an n-well island under each
resistor. That assumption has not been checked against the kit's layout rules.

Mid gap of the clock generator at ss_cold
-----------------------------------------

When a2 drove the RC stage of n2 directly, the rppd in that stage's pull-up
pulled the switching point toward the NMOS threshold, and the gap between p1
and p2 grew from 14.1 ns at tt to 23.7 ns at ss_cold. A plain inverter between
a2 and the RC stage brought it to 19.3 ns.

New pair select on late
-----------------------

In the first version of the new clock generator p1 rose only two gate delays
after p1e, so the new pair select was on only 1.35 ns before p1. An rppd of
about 4 ns in the pull-down of n1 delays p1 and gives 3.2 ns.

Common-mode margin of ota2
--------------------------

ota2 kept the 12/12 um PMOS mirror units that ota1 had lost, which put about
10 pF on the load gate pl. Its pole sat near the 0.4 MHz common-mode crossover
and left 40 degrees at ss_hot. Units of 4/8 um (pl) and 2/6 um (pb) give
60.9 degrees, at the cost of 3.3 dB of DC gain at ss_hot.

Headroom window of ota1
-----------------------

At a fixed input common mode of 0.6 V, the tail at ss_hot, the loads at ss_hot
and the input device with its cascode at ff_hot compete for the same window. A
longer second-stage NMOS (0.94/3.7 um) narrows its VGS spread between ss_hot and
ff_hot from 137 to 79 mV and its mismatch from 21.5 to 7.2 mV sigma, and wider
bias units lower the tail VDSAT. The cascode at tt and ff_hot and the tail at
ss_hot stay below the 60 mV aim (52, 33 and 57 mV).

Second-stage density against settling
-------------------------------------

With the second-stage NMOS of ota1 at 0.82, 0.86 and 0.94 um wide (3.7 um
long), the 300 mV step settled at ss_hot in 872, about 785 and 557 ns, while
the small-signal crossover stayed at 2.8 MHz. Miller resistors of 40 and
60 kOhm gave 887 and 852 ns. The cause was not found, and the 0.94 um device
was kept.

Charge of the output-side pair switches
---------------------------------------

resonator2 lost 0.38 % of its stored value at every use, although ota2 had
69 dB in the circuit. The pair that took over after a park picked up 0.36 % of
the output, because the output-side switch, whose channel charge follows the
output voltage, opened while the summing-side switch still conducted. The
output-side gates now follow the select through about 200 kOhm of rppd, so the
summing side opens first, and the loss is 0.11 % a use at tt.

Common-mode margin of resonator2 with bcs capacitors
----------------------------------------------------

At ss_hot_bcs (ss, 1.08 V, 85 C, bcs passives) the common-mode margin of
resonator2 with p2 held was 52.9 degrees against the 55-degree row, where
ss_hot with wcs passives gives 60.9. The bcs corner takes 10 % off every MIM
capacitor, so the Miller capacitors move the crossover up while the sense
capacitors of ota2 (xca, xcb) lose ground against the gate and resistor
capacitance of the sense node, the pole that once cost ota1 its margin. The
sense capacitors load each output in the differential mode, so they trade
common-mode margin for differential margin:

=============  ===================  =================  ===================
xca, xcb       common-mode margin   differential       p1 differential
               (row)                margin (row)       margin
=============  ===================  =================  ===================
11.2 um        52.9 deg             64.9 deg           59.2 deg
13.6 um        58.9 deg             62.6 deg           56.6 deg
14.4 um        60.4 deg             61.8 deg           55.7 deg
16 um          62.8 deg             60.1 deg           53.8 deg
=============  ===================  =================  ===================

The sense capacitors are now 13.6 um squares. With them the resonator2 margins
at the locked corners are 72.2, 78.4, 70.0 and 65.8 degrees differential and
72.7, 75.3, 66.3 and 68.7 degrees common-mode (tt, ss_cold, ss_hot, ff_hot),
against 75.0, 81.6, 72.7, 68.3 and 67.2, 70.6, 60.9, 62.5 before. All figures
are schematic figures from ``resonator2_loop`` (``make crossed`` with the
locked corners added). The noise estimate, the resonator2 ring and the whole
modulator were not rerun with the new capacitors.

Booster start-up during the supply ramp
---------------------------------------

The resonator settling testbench stopped at fs_cold (fs, 1.08 V, -40 C) at
1.2995 us with "timestep too small", although it holds every step under
1 ns. The clock is high for the whole supply ramp, so the boosters of p1 and
p1e see their bottom plates rise with vdd while the precharge device holds
their top plates near vcm (0.66 and 0.78 V at 1.2 us). The boost capacitor
charges the wrong way, the output device barely opens, and g_p1 and g_p1e
reach only 0.14 and 0.28 V in the first p1 while p1 is at 1.08 V. When the
clock falls (1.2725 us), the top plates drop to -0.37 and -0.29 V, which
forward-biases the source-to-well junctions of the precharge and output
devices. The run stopped when p2e began to rise, with both top plates still
below ground (-0.22 and -0.09 V). This is the same start-up event that the
whole-modulator notes describe (top plates at 0.07 to 0.16 V at the first
edges after the ramp). The ss_cold_hv run of the 0.8 V step testbench stopped
at 1.3043 us, at the same edge, but it was not traced.

The booster was not changed. A clamp that keeps the top plate from falling
below ground (an NMOS diode from vcm, as tried on the first cut) removed only
some of the stops then. Any change to the booster must be rerun with the
switch, booster, bootstrap and clock tree testbenches and both resonator
transient testbenches at every corner.

Stops of the testbenches with 10 ns steps
-----------------------------------------

``resonator1_p1step`` and ``clock_tree`` let the step grow to 10 ns and have
no step grid. ``resonator1_p1step`` stopped with "timestep too small" at five
of the eight crossed corners: sf_cold at 0.64 us, ss_cold_hv at 1.30 us,
sf_hot at 6.30 us, ff_cold_wcs at 12.53 us and ss_hot_bcs at 13.80 us.
``clock_tree`` stopped at fs_cold at 8.80 us, 26 ns after a falling clock edge.
These are the stops of the whole-modulator notes, a Newton iterate that turns
NaN where a clock edge falls within one long step. The step grid of the
modulator and ring testbenches (steps under 1 ns for 52 ns after each clock
edge) is the known remedy, but it was not tried on these testbenches, and the
stops were not traced further. The stop at 1.30 us falls on the edge of the
booster start-up above.

Held operating point of resonator2 at fs_cold and ss_cold_hv
-------------------------------------------------------------

``resonator2_loop`` solves the operating point again, by source stepping from
its nodesets, before each of its analyses, seven times in a run. At fs_cold
the second search failed and at ss_cold_hv the seventh, although the first solution of
the same run converged with the same netlist (summing-node common mode 564 mV
at both corners). The failure is in the testbench's search, not in ota2.
signoff voids a run with an ngspice error, so the resonator2 rows are not
judged at these corners. At ss_cold_hv the p2 margins were printed before the
failing search (79.8 degrees differential, 74.8 degrees common-mode). ``resonator1_loop``, which
solves the same held point, completes at every crossed corner. Solving the
held point once for each phase and reusing it would remove the repeated
search, and was not tried.

ota1 at the crossed corners
---------------------------

ota1 was not changed, because its cell is being drawn. Its gain row holds at
every crossed corner (66.7 dB at worst, ss_hot_bcs), and so do the resonator1
rows, but three figures fall outside what the locked corners showed:

* At ff_cold_wcs the operating point of ``ota1_ac`` fails. Gmin stepping and
  source stepping both fail and the transient fallback stops, with ngspice
  first naming the sense gate node cmg of one copy as singular. ``ota1_dc``
  at the same corner converges.
* The cascode of the first stage leaves saturation where the thresholds are
  lowest: VDS - VDSAT is -37 mV at ff_cold_wcs and -4 mV at fs_cold
  (``ota1_dc``), against 33 mV at ff_hot. The cause was not traced.
* The common-mode margin of ``ota1_ac`` with the p1 load is 48.5 degrees at
  ss_cold_hv, against 70.3 degrees at ss_cold. The low-frequency common-mode
  loop gain of that testbench is only 35 to 37 dB at both slow cold corners,
  and its crossover drops to 84 to 107 kHz. The common-mode row of
  resonator1 (p2 held) is 74.2 degrees at ss_cold_hv.
