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
Relative tolerance of the whole run
-----------------------------------

The whole run keeps Gear integration at reltol 1e-4. At 1e-3 (``make
solver``, against the bits of the sign-off run at 84bf8f7, schematic) the run
stopped at 38.79 us at ss_cold with the same collapse of the step, and at
ff_hot it reached the end in a different state. There the bits differ from the
fourth period on, 16 of the 40 bits after start-up differ, y1 swings to
1.05 V and y2 to 1.10 V differential, and the demodulated amplitude is 3.69 %
off. At tt and ss_hot every one of the 161 bits equals the 1e-4 run, with the
same amplitude (0.167 % and 0.002 %). The 1e-3 runs took 1.66 times fewer
time points (112,710 against 187,403 at tt), but their CPU time (3,532 to
3,732 s) was taken on a machine loaded with twice as many runs as cores and
cannot be compared with the sign-off figures.

The same run with the sparse solver in place of KLU at ss_cold, with the
drawn ota1 and the schematic resonator1, stopped at 102.5 us with the step
collapsed (node vcm named), so the divergence described above is not
particular to KLU. An earlier sparse run on the schematic ota1 was ended by
its 80-minute time-out on the loaded machine before it reached the end. With
the drawn ota1 and resonator1 (extracted, f76d7cd, the sparse-solver configuration of
``make solver`` at ss_cold) the sparse run
reached the end in 4,546 s of CPU and 194,298 time points, against 4,780 s
and 194,347 with KLU in the sign-off run of f222803, which has the same
circuit. Its bits equal the KLU bits up to period 45, and 4 of the 40 bits
from period 32 to 71 differ. Both runs meet the amplitude row (0.087 % sparse,
0.002 % KLU).

Cost of the whole run
---------------------

The whole run spends its time in the gate edges that follow each clock edge.
In 30 us runs of the modulator testbench at tt (a copy cut to 30 us under
build/cost, ``signoff sim`` at f76d7cd, extracted resonator1 and ota1), 93% of
the accepted time points fell in the 52 ns after a clock edge, where the
truncation error of the edges held the step at 5 to 50 ps, and device
evaluation took 86% of the CPU time. The pulse grid is a small part of this.
Without it the same 30 us took 45,513 Newton iterations against 50,744 at tt
(48,460 against 52,498 at ss_cold), 20% fewer time points but only 8 to 10%
fewer iterations, because the points that its corners add fall where the
circuit is quiet and converge in about two iterations. An iteration of the
extracted netlist costs 5.2 ms against 3.9 ms with the schematic resonator1
(49,514 iterations at tt over the same 30 us). The drawn ota1 has a device for
each unit that the schematic multiplies with m, which gives the modulator 409
PSP instances against 335, and the extraction adds 1,519 wiring capacitors.

Other step limits were compared over the same 30 us. CPU time varied by up to
a quarter between identical runs with the load of the machine, so the table
gives Newton iterations. The largest step is the largest one taken within
52 ns of a clock edge.

=====================================  ======  =======  ============
Step limit                             tt      ss_cold  largest step
=====================================  ======  =======  ============
pulse grid, corners 1 ns apart (kept)  50,744  52,498   0.60 ns
corners 2 ns apart                     47,296  50,432   1.06 ns
corners 4 ns apart                     46,079  48,586   2.11 ns
no grid                                45,513  48,460   3.78 ns
two loads on a 115 MHz sine            46,739  48,725   0.61 ns
=====================================  ======  =======  ============

The last row replaces the corners by two 1 pF loads driven by a sine and a
cosine for 52 ns after each clock edge, whose truncation error holds the step
near 0.5 ns without the restart at a tenth of the corner spacing. It matched
the bits of the sign-off run of f222803 over 12 periods at tt and ss_cold and
over 24 periods at ff_hot and ss_hot (60 us runs, largest step 0.65 ns). The
whole 160-period run with it (build/cost/full.toml, extracted) reached its end
at ff_hot with all 161 bits equal to those of f222803, in 3,369 s of CPU,
168,938 time points and 613,041 iterations against 4,541 s, 191,540 and
657,983. At ss_cold it stopped at 145.05 us with the step collapsed and vrefp
named, 31 ns after a rising clock edge, between the fall of p2 and the rise of
p1. By then it had taken 2,627 s of CPU, 61,501 time points and 473,112
iterations (7.7 a point, against 3.5 in the sign-off run), and its bits had
left those of f222803 at period 46. A step held under 0.65 ns without the
restarts therefore does not keep the run going, and the testbench keeps the
pulse grid. Since every step limit only adds points to those that the
truncation error takes, none can save more than the 8 to 10% that the grid
costs, and the 15-minute aim needs fewer devices or fewer gate edges.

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

ngspice searches the operating point again before every AC analysis, and the
AC solution left in its vector is no start for that search. The loop
testbenches searched each phase from the bench nodesets before every analysis.
With the p1 switches held, resonator2's point at ff_hot came from the
transient fallback in all three searches of that phase, and that point was no
DC solution: released to Newton it moved the summing nodes from 558 to 609 mV
and the tail of ota2 from 212 to 256 mV. The p1 margin of resonator2 at ff_hot
therefore read 60.0 degrees at 3.11 MHz, where the DC solution gives 59.4
degrees at 3.20 MHz.

The loop testbenches and the model's loop run now solve each phase once. After
each search every nodeset is set to the solved level (``held_point.spice``),
so the later searches of that phase start on the point. The p1 point is found
from the p2 point with the gates switched and no reset, and dynamic gmin
stepping is allowed for that search alone (``held_p1.spice``). The nodesets
also cover the inverter chain and gate stack of the bootstrap switches,
because from zero those weak inverters made every later search at ss_cold fall
back to source stepping. At tt, ss_cold and ff_hot every later search then
converges without stepping. At ss_hot the later searches of the p2 phase still
go through source stepping, which converges at once. In a trial at ss_cold,
nodesets on every node of the netlist, including the extracted nodes of
resonator1 that a testbench cannot name, let every p2 search converge
directly.

At the crossed corner fs_cold the p2 phase now converges without stepping and
the p1 search by gmin stepping. The
p2 point there is 564 mV on the summing nodes, where the transient fallback
had given 600 mV, and the common-mode margin of resonator2 reads 75.9 degrees
in place of 76.0. At ss_cold_hv the first p2 search still ends in the
transient fallback, before and after this change, but every later p2 search
converges from that point without stepping, so it is a DC solution. The common-mode margin there reads 74.7 degrees in
place of 77.0, which came from a separate transient point for each analysis.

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

Layout of ota1
--------------

ota1 is drawn by ``layout/resonator1.py`` from the kit's PCells, in rows of
unit devices with Metal1 stubs, Metal2 tracks between the rows and Metal3
trunks on the left edge. The entries below record what failed while it was
drawn. Their figures come from the extracted layout (``signoff sim`` with the
drawn ota1) unless they are marked as schematic figures.

The drawn cell measures 404.2 by 154.3 um (62,375 um2). ``signoff extract
signoff/ota1.toml ota1`` takes about 6 s of wall time. The DC gain below is
from ``signoff run signoff/ota1.toml`` (``ota1_dc``, extracted) and from
``signoff sim --schematic`` in the modulator configuration (``ota1_dc`` at tt,
``ota1_ac`` at the other corners).

======== ================ =================
Corner   Extracted (dB)   Schematic (dB)
======== ================ =================
tt       74.5             74.9
ss_cold  75.8             76.1
ss_hot   66.7             67.2
ff_hot   70.2             71.8
======== ================ =================

Ideal bottom-plate loads in the drawn schematic
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

LVS refused cells/ota1.spice while it held the 30 fF estimates of the Miller
capacitor bottom plates (cbp and cbn), because an ideal capacitor cannot be
drawn. They were removed, and the extraction now supplies the wiring
capacitance, about 89 fF on dp and 95 fF on dn.

Device probes on an extracted netlist
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The ``ota1_dc`` testbench read VDS - VDSAT of the tail, input, cascode and
load devices through ``@n.xdut.xm1...``. An extracted netlist renumbers its
devices, so ngspice stopped on the first probe and every corner gave no gain.
The testbench now prints node voltages instead (``tail_mv``, ``in_vds_mv``,
``casc_vds_mv``, ``load_vsd_mv``), which read the same on both netlists.

Coupling between differential tracks
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

In the first routing the dp and dn tracks ran beside each other at 0.8 um
pitch for about 300 um, and so did fp and fn. The coupling was 29 fF between
dp and dn, 19 fF between fp and fn and 24 fF from dp to cmg, and the
differential margin of resonator1 at ff_hot fell to 56.3 degrees against
64.0 on the schematic. Signal tracks and trunks are now separated by a quiet
net or an empty track at 1.2 um pitch, and the nulling resistors sit next to
the trunks, so fp and fn stay short. The couplings fell to 3 and 4 fF, and the
margin rose to 59.1 degrees. Grounded vss tracks between the signals were tried
first and doubled the capacitance of fp to 90 fF.

Schematic fault hidden by the layout
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The ota1 load-ratio fault changed only cells/ota1.spice. Once the modulator
configuration used the drawn ota1, the extracted netlist came from the
unchanged GDS and the gain stayed at 74.5 dB at tt, so the fault went
uncaught. The patch now adds the two extra load units to the layout script as
well, and the fault rebuilds the GDS (-6.1 dB at tt, 5.2 dB at ss_hot).

PCells missing outside the kit's KLayout path
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Without ``KLAYOUT_PATH`` pointing at the kit's KLayout folder, KLayout returns
no cell for an IHP PCell and gives no error. The layout script stops on a
missing PCell, and ``make layout`` sets the path.

Layout of resonator1
--------------------

resonator1 is drawn by the same script as a cell ``resonator1`` that holds
``ota1`` unchanged as a subcell, below the rest. Above ota1 lie the four
delay resistors of the pair switches, one row each, then a row of NMOS
switches (pairs a and b, top-plate, Cg and DAC NMOS), a row of bootstrap and
gating NMOS, a row of PMOS on vdd, one short row for each bootstrap switch's
PMOS on its own boosted well, the two bootstrap capacitors and the capacitor
array on top. Every net with more than one track goes to a Metal3 trunk on the
left, and the ports of ota1 are reached by Metal2 from those trunks.

The array holds 11 by 15 units of 8 by 8 um: a ring of dummies, 112 active
units and three inner dummies. Each group sits in point-symmetric pairs about
the centre, and the odd groups (23 units) add one balanced triple near the
centre. The two Cg capacitors take the slots beside the centre unit. Dummies
have both plates on vss. Rows face each other in pairs, so that two rows
share one band of tracks. The figures below come from ``signoff run
signoff/resonator1.toml`` (DRC, LVS, extraction and ``resonator1_step`` on
the extracted resonator1 at every corner).

=================================== ==================================
Figure                              Value
=================================== ==================================
Cell size                           481.2 by 655.7 um (315,530 um2)
``signoff extract`` (resonator1)    about 6 s of wall time
Settling, tt                        428.2 ns
Settling, ss_cold                   393.3 ns
Settling, ss_hot                    620.7 ns
Settling, ff_hot                    580.0 ns
=================================== ==================================

The pending list gave 571 ns at ss_hot for the schematic resonator1 around
the drawn ota1. The figures above come from ``resonator1_step`` of the
modulator configuration, which also simulates the comparator, the clock
generator, the booster and ota2. Those cells have no layout yet, so the row of
``signoff/resonator1.toml`` could not be signed off on that testbench.
``signoff/resonator1.toml`` now runs ``benches/resonator1_alone.sp`` under the
same name. It drives the drawn resonator1 alone with ideal phases placed at
the edges of the clock tree at tt, boosted to vcm + 0.87 vdd as the boosters
give them, and loads y1 with the summer and a copy of the sampling input of
resonator2. It gives 428.6, 381.7, 628.4 and 578.8 ns at tt, ss_cold, ss_hot
and ff_hot (extracted, ``signoff sim signoff/resonator1.toml resonator1_step``
at 95f21c0), within 12 ns of the whole testbench, and the row is met there.

Wire estimates in the bootstrap switch
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

LVS refused resonator1 because cells/bootstrap_switch.spice holds two ideal
wire estimates (cw_bot and cw_top). ``make layout`` writes a copy of the cell
without them to ``build/schematic/bootstrap_switch.spice``, and resonator1
lists that copy among its own schematic files, which LVS reads before the
other cells. The estimates stay in the cell for resonator2.

Trunks placed over those of ota1
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first trunks of resonator1 started 3 um left of the leftmost port trunk
of ota1, but ota1 has trunks further left, and sp, sn and the ota1 net pb
were shorted. The trunks now start left of the bounding box of ota1.

Latch-up distance in the switch rows
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With only a tap under each row, the devices lay up to 30 um from it, because
the tracks of the row run between the tap and the devices (LU.a and LU.b). A
short tap inside the row now follows every 12 um of devices, and its own pin
ties it to the tap track.

Latch-up distance in the core row of ota1
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The tap of the ota1 core row lies 19 um below the row, under the row's
tracks, so parts of its nmos lay up to 24.2 um from a substrate tie (LU.b,
20 um). Three short taps inside the row, on both sides of the input quad and
after the mirrored half, now bring every part of its N+Activ within 18.8 um of
a tie, measured on the GDS of ``make layout``.

Power-up step in the pair run of the model
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the ties in the ota1 core row, the pair run of the model parameters
(``benches/model_pairs.sp``) stopped at tt 0.40 us into the supply ramp with
timestep too small. The sparse solver passed tt but stopped at ss_cold in the
same ramp, so the step control is at fault, not the solver. A zero source
with a corner every 1 ns through the first 1.2 us now holds the step in the
ramp, and the run ends at every corner.

Operating point of the noise testbench
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.noise solves its operating point again. With the ties its search at ss_cold
ended in the transient fallback after source stepping failed, although the op
before it had converged. The testbench now sets the nodesets to that point
before .noise, as the loop testbenches do. The input noise then reads 30.6,
26.3, 31.9 and 35.6 uVrms at tt, ss_cold, ss_hot and ff_hot, the figures of
the results table (signoff sim of the noise testbench at 2833a21, extracted).

Pads and tie vias in the tap bands
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Source pads of neighbouring devices on one track were 0.05 um apart (M2.b),
and the vias that tie a tap to its track overlapped pin vias (V1.a and V1.b).
Pads of one net closer than the metal space are now joined, and a tie via
is drawn only 1 um or more from every pin of the row.

Top plate of Cg on TopMetal1
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The top plate of the small Cg unit is 1.26 um wide on TopMetal1, under the
1.64 um minimum where the stub did not cover it (TM1.a), and the stub lay
1.06 um from the top-plate stub of the row above (TM1.b). The stub now covers
the whole plate, and Cg sits where an upward unit has its top-plate stub.

Cg grown by wiring
~~~~~~~~~~~~~~~~~~

Cg is 4.9 fF. In the first layout the trunk of its bottom plate gp ran 1.6 um
from the trunk of tp for about 300 um, which added 11 fF between the plates of
Cg. ``scripts/budget.py`` on the extracted netlist then gave zeros at 97,930
and 102,070 Hz and a peak SQNR of 59.7 dB. The Cg bottom plates now go last
in every band and trunk order, with an empty place before them, and Cg reads
5.30 fF: zeros at 98,807 and 101,193 Hz against 98,845 and 101,155 Hz on the
schematic, and a peak SQNR of 68.1 dB against 68.2 dB. Two empty trunk
places now separate the signal trunks, which brought the coupling between tp
and tn from 20.6 to 16.0 fF.

The budget script had silently used the designed values for the extracted
netlist, whose units are numbered. It now groups extracted units by the nets
of their plates and adds the extracted wiring between the two plates.

Loop probes on the drawn resonator1
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``resonator1_loop`` broke its differential loop across the 55 mOhm series
resistance inside ``xcra_p``, and ``held_phase.spice`` tied each held summing
node to the outputs through 100 MOhm from the same inner node. The drawn
resonator1 has 23 separate units in place of ``xcra_p``, so the probe hung on a
new node and the margin read 90 degrees at 704 Hz. The differential probe now
sits across the output resistors of ota1, antisymmetric, together with the
common-mode probe, and the 100 MOhm resistors take the plates (ap1 to ab1). On
the schematic the differential margin at tt is unchanged (75.7 degrees at
4.35 MHz).

With the drawn resonator1 the held summing nodes then sat at 447 mV, 120 mV
below the outputs, because about 1.5 nA leaks from them (0.3 nA on the
schematic), and the common-mode margin read -5.8 degrees with the tail of ota1
at 82 mV. The held-phase lines add 11 MOhm beside each 100 MOhm resistor,
which holds the summing nodes at 577 mV. Its pole moves to about 7 kHz, more
than two decades below both crossovers. The source of the extra leakage was
not traced.

Drawn resonator1 in the modulator configuration
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

resonator1 is a drawn leaf cell of ``signoff/modulator.toml``, so every deck
simulates its extracted netlist in place of ``blocks/resonator1.spice``. The
figures below are from ``signoff sim signoff/modulator.toml BENCH --corner tt``
on the extracted resonator1, and with ``--schematic``, where every cell comes
from its schematic. The loop margins at the other corners are extracted.

=============================== ================ ================
Figure (tt)                     Extracted        Schematic
=============================== ================ ================
Settling (resonator1_step)      428.2 ns         249.5 ns
Differential margin             63.7 deg         75.6 deg
Differential crossover          3.32 MHz         4.37 MHz
Common-mode margin              67.8 deg         70.8 deg
Differential margin in p1       62.7 deg         77.4 deg
Loss per use, alone (ring)      -0.015 %         0.018 %
Loss per use, coupled (ring)    0.407 %          0.446 %
=============================== ================ ================

======== ====================== ======================
Corner   Differential margin    Common-mode margin
======== ====================== ======================
ss_cold  72.7 deg               72.4 deg
ss_hot   61.6 deg               66.9 deg
ff_hot   55.5 deg               64.1 deg
======== ====================== ======================

At ff_hot the schematic gives 66.0 degrees, so the drawn resonator1 takes
10.5 degrees of the differential margin there, against the 55 degree limit.
The noise bench first kept the schematic resonator1, because its deck named
nodes inside ota1 and the bootstrap switches as the schematic does
(``xres1.xota.tail``), and ngspice stopped on those names in the flat extracted
netlist (``xres1.xota_tail``). The bench now writes its own copy of the
held-phase lines with the names that the netlist it is given uses. On the
extracted resonator1 the input noise estimate is 29.6 uVrms at tt and
35.4 uVrms at ff_hot (``signoff sim signoff/modulator.toml noise`` at
95f21c0), against 30.7 and 36.5 uVrms with the schematic resonator1.

The mean loss of the drawn resonator1 alone is small, but its eight uses in
``resonator1_ring`` alternate between +0.39 and -0.45 %, where the schematic
gives +0.011 to +0.022 % at every use. That is the signature of pairs a and b
differing by about 0.4 % as the drawn resonator1 transfers charge between
them. The extracted plate-to-plate capacitances of the two pairs agree within
0.1 %, and ``resonator1_pairs`` finds the transfers into a and b within
0.05 % on the drawn resonator1. The alternation grows at the other corners
to +-0.29 % (ss_cold), +-0.21 % (ss_hot) and +-0.9 % (ff_hot)
(``resonator1_ring`` at 187bafd). A value that flips sign at every use and
gains the same charge each time alternates this way. The extracted netlist
couples y2p to bb1, the output-side plate of pair b, by 4.35 fF, against
0.03 fF to bb2. Where in the drawing this coupling sits was not found. It is about 0.19 % of
Cr, so the motion of y2 reaches the value parked in pair b alone. The fix is a
routing that parts the two nets, as was done for Cg. It is not made yet, and no
rerun has shown that this coupling accounts for the whole alternation.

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

Differential margin of resonator1 at low supply with fast, hot transistors
---------------------------------------------------------------------------

The locked corners hold fast transistors only at 1.32 V. At ff, 1.08 V, 85 C
with bcs passives the differential margin of resonator1 with p2 held was
54.97 degrees at a crossover of 2.89 MHz, against 55.53 degrees at ff_hot,
and the margin with p1 held was 52.1 degrees. The margin falls with
temperature at every process corner, and ff at 1.08 V was the only crossing
below the row. The Miller zero of ota1, estimated near 4 MHz from the
0.9 pF capacitor and the nulling resistor less 1/gm of the second stage, lay
above the crossover there, so the 49 kOhm resistors (97 um of rppd) gave too
little phase lead.

Longer nulling resistors move the zero down towards the crossover. The
table gives the worst crossing and the settling of the 300 mV packet at
ss_hot for each length. The margins come from ``resonator1_loop`` at the four
locked corners and sixteen crossings, and the settling from a copy of
``resonator1_step`` with a packet in each of four successive periods, so that
all four pair states settle one packet each. Each length was run on a copy of
c38d355 with the resistor changed in the schematic and in the layout script
(ota1 and resonator1 extracted).

========= ============ ============ ================== ===================
Resistor  p2 margin    p1 margin    settling, state    settling, slowest
          ff, 1.08 V,  ff, 1.08 V,  of the settling    of four states,
          85 C         85 C         row, ss_hot        ss_hot
========= ============ ============ ================== ===================
97 um     54.97 deg    52.11 deg    620.4 ns           715.8 ns
105 um    not run      not run      641.0 ns           642.8 ns
115 um    60.14 deg    58.28 deg    673.4 ns           674.7 ns
122 um    62.01 deg    60.38 deg    693.1 ns           693.6 ns
130 um    64.04 deg    62.53 deg    704.6 ns           704.6 ns
========= ============ ============ ================== ===================

The margin gains about 0.27 degrees a micrometre, but at ss_hot, where the
wcs resistor is largest, the state of the settling row slows as the zero
moves down, while the slowest of the four states first gets faster. The
resistors are now 122 um long (about 62 kOhm), which meets the 60 degree aim
of design review R19 in both phases at ff, 1.08 V, 85 C and keeps the
settling row under 700 ns at ss_hot. At 130 um a run of the model at ss_hot
gave 63.53 dB against 63.65 dB at 97 um. With 122 um the lowest differential
margin at the crossed corners of ``make crossed``, each also run at both ends
of the supply and temperature ranges, is 59.06 degrees at ss, 1.08 V, 85 C
with bcs passives, where the p1 margin is 56.98 degrees (``resonator1_loop``
only).

In the whole set of testbenches on a fresh clone of aeb29b3 every row that
held before still holds. The settling row of resonator1 alone in its analog
configuration, whose gates come from ideal sources, slowed at ss_hot from
628.4 to 716.5 ns, and the overshoot of the 300 mV step at ss_hot fell from
21.9 to 16.2 %. The model gives 64.76, 64.38, 63.74 and 64.86 dB at tt,
ss_cold, ss_hot and ff_hot, against 64.70, 63.51, 63.65 and 65.08 dB before.

The injection sources of ``resonator1_loop`` lie across ota1's 100 Ohm output
resistors, so the testbench measures the loop with those resistors shorted.
A copy of the run with each resistor kept in the loop (its far end moved to a
new node and the source placed between that node and the output) gave
54.91 degrees at 97 um and 61.94 degrees at 122 um, against 54.97 and
62.01 degrees from the testbench, so the short costs the figure less than
0.1 degree.

At three of the sixteen crossings (tt at 85 C with 1.08 and 1.32 V, ff at
-40 C and 1.08 V) source stepping fails on the held point of
``resonator1_loop``, and ngspice's transient fallback leaves 66 to 104 mV of
differential output, so those three margins may not come from the DC
solution. Five crossings did so with 97 um resistors. The worst crossing and
the four locked corners converge without it. The cause was not traced and
the item stands in the pending list.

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
edge) was then added to both testbenches. With it both complete at the four
locked corners and at ss_cold_hv, ff_cold_wcs, ss_hot_bcs, sf_cold, sf_hot and
fs_cold (``make crossed CROSSED_BENCHES="resonator1_p1step clock_tree"`` at
7eafa0e, drawn resonator1, schematic elsewhere), with the 0.8 V step settled
in 233 to 744 ns (744 ns at ss_hot_bcs).

Coupled ring run at ff_hot with the 62 kOhm nulling resistors
--------------------------------------------------------------

With 122 um nulling resistors in ota1, the coupled run of
``resonator1_ring`` (the second transient of the testbench, with y2 returned
through Cg) stopped at ff_hot with "timestep too small" at 0.305 us, in the
supply ramp at about 0.4 V, after r3_cmc warnings of node voltages above their
vmax on resistors of resonator1 and the clock generator. The first run of
the same testbench, with the far plates of Cg on vcm, reached its end
(-0.068 % a use). The same testbench on a copy of c38d355 with 97 um
resistors reached the end of both runs at ff_hot, so the stop follows the
netlist change, as the whole-modulator notes expect of these stops. The
testbench runs in CI only at tt (``make check``), where both runs end. The
stop is not fixed and stands in the pending list.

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

Gate stress and sampling disturbance with the drawn resonator1
--------------------------------------------------------------

With the drawn resonator1 the sign-off run of f222803 put 1.595 V from gate to
channel on a p1 bottom-plate switch at ff_hot, at 2.55 us in the first
periods after power-up, where the schematic resonator1 gave 1.542 V against
the 1.55 V aim. The same run measured u and y1 departing 71 to 175 uV at the
fall of p1e from a line through their values 8 and 4 ns earlier, against the
50 uV of design review R9.

The disturbance is the edge of p1e, not the strobe. In a 13 us run of the
same testbench at tt (a copy of the deck under build/, extracted, the circuit
of f222803) the strobe was still at 0 V when g_p1e crossed its midpoint and
rose 12.3 ns later, while u had already moved 52 uV and y1 6 uV from the line.
The top-plate switches pull their plates as they turn off, and the
bottom-plate switches still hold those capacitors on u and y1. The testbench
now also prints strobe_delay_ns, the shortest delay from the fall of p1e to
the strobe over the 16 periods.

The gate stress comes from the start of p1. The bootstrap switches then join
Cs1 to inp and inn, and the 1 kOhm sources take about 10 ns to refill the dip,
while the u switches of the summer on the same pins already have their gates
boosted. A delay of about 20 ns in the rise of g_p1 (an rppd and cap_cmim
stage and an inverter in the clock tree) brought the ff_hot figure to 1.378 V
in a short run and left the settling of resonator1 unchanged (schematic clock
tree, extracted resonator1). It also moved the g_p1 edge out of the 52 ns in
which the testbenches hold the step under 1 ns. In the sign-off run of
57e94d7, which was stopped once the failure showed, the whole-modulator run at
tt stopped with the step collapsed at 75.07 us and the resonator1 ring
testbench at 45.07 us. The delay was taken out again, and both items stand in
the pending list.

Open DAC in the pair-state run
------------------------------

The first pair-state run of the model's parameter script stored one packet in
each pair of resonator1 and then held bit and bitb low, as the ring
testbenches do, so that no period added charge. Read as a loss per pair
state it gave +0.54, +0.51, -0.57 and -0.52 % at tt (A straight, B straight,
A crossed, B crossed), the same alternation of 0.2 to 0.9 % that the ring
testbenches of the drawn resonator1 show, and the model put the SNDR at tt at
54.7 dB. Read as a step added at each use, the same run gives a constant
+1.4 mV at tt (+0.7 mV at ss_cold, +0.8 to 0.9 mV at ss_hot, +2.1 to 2.3 mV
at ff_hot), with the same sign in all four states. With both DAC switches
open the Cs1 bottom plates float, so each p2 moves charge set by the
switches' own charge and the plate's parasitics rather than by a reference.
The run now drives the DAC at zero charge (u held at vrefp - vrefn with the
bit high), which leaves about 0.1 mV a use and state losses under 0.14 %
(``model_parameters.py`` at 75a36e4, extracted resonator1). The ring
testbenches still hold the DAC open, so the alternation that design review
R20 and R25 give to the 4.35 fF from y2p onto pair B is probably the same
effect. That has not been checked by a ring run with the DAC driven.

Comparator offset in the model SNDR
-----------------------------------

The model takes the untrimmed comparator offset at three standard
deviations of five fixed-seed samples at each corner, both signs, and the
summer refers it to the input about four times larger. With the first
comparator (input pair 4/0.2 um, regenerative pair 1/0.13 um) that is 35.3,
42.9, 47.9 and 28.8 mV at tt, ss_cold, ss_hot and ff_hot, and the model gives
62.23, 61.38, 61.77 and 63.39 dB against the 64 dB row (``signoff sim``
of the model testbench on a clean clone at 75a36e4). At tt the same model
gives 67.65 dB with no offset and 62.56 dB with the pair-state losses
replaced by their mean, so the offset is the cause. A NumPy loop with the
same offset gives about 62.5 dB.

Larger comparators were tried, each with ``signoff sim`` of
``comparator_offset`` at five seeds on a copy of the cell (schematic
comparator):

* input pair 8/0.4 um: sigma 10.3 mV at tt, from 11.8 mV;
* input pair 8/0.4 um and regenerative pair 2/0.26 um: 6.83 mV at tt, and
  the model gives 64.70, 63.51, 63.65 and 65.08 dB (``signoff sim`` of the
  model testbench at 5d8e8a3), with a small-signal delay of 2.15 ns at
  ss_cold against 2.02 ns;
* input pair 12/0.5 um and regenerative pair 3/0.4 um: 6.96 mV at ss_hot;
  and the second comparator with reset and buffer devices of 1/0.26 um and
  2/0.26 um: 6.39 mV at tt and 8.04 mV at ss_hot.

Beyond the second comparator larger devices no longer lower the offset, so
something that was not scaled sets the rest, possibly the kickback into the
100 kOhm and 0.38 pF that model the summer's top plates. It was not traced.
The samples also lean positive (means of 2 to 4 mV).

The second comparator is now the cell. With it the whole modulator ran to
the end at all four corners and met the amplitude, power and agreement rows
(``signoff sim`` of ``modulator`` at 5d8e8a3), and the model still misses
64 dB at ss_cold and ss_hot. A preamplifier or an offset-storing comparator
is the next step.

Decimator reset
---------------

The decimator was first written with a synchronous reset and came to 5,541
cells in the stock flow. Every flip-flop of the kit's standard-cell library
has an asynchronous reset pin, so the flow tied 459 of those pins high and
built the synchronous reset from gates in front of every data input. With an
asynchronous reset, released in step with the clock, the same filter takes
4,538 cells.

Couplings onto driven plates in the model
-----------------------------------------

The parameter script passes every extracted capacitance above 1 fF from a y2
side onto a pair plate or a Cs1 plate to the model. The two found today,
y2p onto bb1 (4.35 fF, the output-side plate of pair B) and y2p onto bn
(4.26 fF, the input plate of Cs1), end on plates that a switch or the OTA
output always drives, so with ideal switches they change no floating charge,
and the model shows no effect from them. The Cg plate gp also couples 1.88 fF
onto bb2, and gp follows y2n during p1, which the parameter file has no name
for. The agreement replay is the check that such a coupling is missed.

Pair losses of resonator2
-------------------------

In the pair-state run the pair of resonator2 that takes the first packet
loses 0.19 to 0.34 % a use and the other 0.04 to 0.15 %, and the two swap
with the state in which the counter starts (ss_cold and ff_hot against tt),
so the loss follows the order of the packets rather than the pair. The mean
agrees with the ring testbench (0.11 to 0.24 %). The cause was not found, and
the model takes the four state losses as measured.

Noise of the sampling branch
----------------------------

The noise testbench referred every device through beta (1 + Cp/Cs1), the
gain of a source at the summing node. The switches and plates of the Cs1 and
Cg branch, the DAC switches and the input sampling reach y1 with the signal
gain Cs1/Cr1, so they were 2.72 times low in amplitude at bcs. The testbench
now places each noise source by the nets it touches and refers the branch
sources through Cr1/Cs1. The estimate rises to 30.2, 25.4, 31.9 and
36.0 uVrms at tt, ss_cold, ss_hot and ff_hot, of which the sampling branch is
6.4 to 7.9 uVrms (``signoff sim`` of ``noise`` at 1961b31, resonator1 and
ota1 extracted).

Layout builds at once
---------------------

In the second clean-clone sign-off of this release the build of the ota1
load-ratio fault failed with a missing /tmp/SVaricap_code_pre.py, while the
Cg fault built its own copy of the layout beside it. The kit's PCell library
writes each preprocessed module into the temporary folder and deletes it
after the import, so two KLayout runs at once remove each other's files. The
layout target now gives KLayout a temporary folder inside its own build
folder. Two builds at once in separate clones then both completed.
