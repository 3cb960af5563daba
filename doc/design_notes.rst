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

Transient stalls on clock edges (open)
--------------------------------------

The whole-modulator transient does not finish. ngspice stops with "timestep too
small" a few nanoseconds after a clock edge, with the step down to about
1e-20 s, so Newton iteration fails at any step. The node it names changes from
run to run (vrefp, vcm, the clock generator's clkn, p1e_raw or g2b). The stop
moves with any change to the netlist or the options, and no setting found so
far removes it:

* Gear (second and first order), trapezoidal integration, reltol 1e-3 and
  1e-5, a larger gmin, ten times more iterations per time point, trtol = 1, the
  KLU solver, a series resistance or a smaller value for the reference
  capacitors, a clock squared up from a sine (no source breakpoints) and a
  maximum step of 5, 10 or 20 ns all still stopped on a clock edge somewhere
  in 400 us.
* With a maximum step of 10 ns and 20 ns, 100 us at tt ran through once each,
  and with 10 ns and the sparse solver the tt run reached 170 us, but the same
  settings stopped at 35 us with KLU and at 45 us with a 5 ns step.
* In the CI run with KLU the ff_hot run finished all 401 us (amplitude error
  0.011 %), while tt, ss_cold and ss_hot stopped at 35, 65 and 319 us.
* The clock tree alone (clock generator and eight boosters) ran 200 us without
  a stop, and so did a resonator testbench whose DAC never switches.

Each testbench now holds its step under 10 ns, starts its clock edges 20 ns
after each multiple of the period, stops off a clock edge, solves with KLU
(the noise testbench keeps the sparse solver, because KLU breaks .noise), and
shunts every node with 10 GOhm (rshunt), which cleared the stops that came
0.27 us into the supply ramp. The 0.8 V reconnection step runs in its own
testbench, so that a stop there cannot void the settling row. The cause is not
found, and the main-function rows stay open until it is.

Resonator operating point with held switches
--------------------------------------------

With the switches held in one phase, the summing nodes of a resonator connect
only to capacitors, so the operating point for the loop-gain and noise
analyses is undefined and ngspice's gmin and source stepping fail. The
top-plate switch of the other phase is held weakly on (gate at vcm + 0.25 V),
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

The whole clock generator fails its operating point at ss_cold, although each
gate converges alone. Its own testbenches set a 1 GOhm node shunt. The
modulator and resonator testbenches power up from zero, so they need no
operating point of the clock generator.
