Design review
=============

The plan was reviewed before design work against the specification, by
working concrete cases through it, and reviewed again after the first cut was
measured (R11 to R15 and the rows after them). Each fault below was shown with
a failing case, and its Fix column says how it was fixed or that it was not.
The last column names the test or run that covers it. Figures are schematic
figures from ``signoff sim signoff/modulator.toml BENCH --corner CORNER``
unless stated otherwise.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 24 34

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - With two pair selects from a divide-by-two, a pair returns in the wiring
       it was stored in, the resonator poles move to DC and fs/2 and the band
       is not shaped.
     - blocker
     - Four pair states (A straight, B straight, A crossed, B crossed) from a
       two-bit Gray counter with no reset, selects held off in the boundary
       gap.
     - ``make check``: ``resonator1_ring`` and ``resonator2_ring`` store one
       packet and check that it returns inverted at every use, and the ring
       check fits the loss per use over all eight uses and exits non-zero on a
       wrong sign or a loss over 0.33 %. The resonator1 testbench holds the far
       plates of Cg on vcm, so it measures resonator1 alone, then repeats the
       run with y2 returned through Cg and compares it with the loop model. At
       tt resonator2 loses 0.108 % a use and resonator1 alone -0.021 % (a
       slight growth), with no sign error. The coupled pair, whose figure per use
       comes from the Cg coupling by design, gives 0.422 % a use (fitted)
       against 0.466 % from the loop model, and 0.77 % against 0.94 % at the
       eighth use (``make check``, schematic). ``clock_gen_start`` starts the counter from each of its four
       states at ss_cold and ff_hot and counts sequence errors.
   * - R2
     - With no coupling between the resonators both noise zeros sit at fs/4,
       which leaves under 2 dB for every loss against the 64 dB row.
     - serious
     - Cg = g Cs1/(k1 k2) from y2 into the first resonator splits the zeros to
       fs/4 +- 1.15 kHz.
     - ``tests/test_budget.py`` checks that the zeros computed from the
       capacitor ratios equal the synthesized ones, and that removing Cg moves
       them back to fs/4 and lowers the SQNR. ``make budget`` reads the
       capacitors from the netlists: With the capacitors of the netlists the zeros lie at 98845.31 Hz and 101154.69 Hz (synthesized 98845.30 Hz and 101154.70 Hz), and the model gives a peak SQNR of 68.18 dB with Cg and 63.80 dB without (model, 65536 samples).
   * - R3
     - In the reconnection phase the feedback factor is about 0.9 and the
       output drives Cs2 and the summer, so an OTA with 60 degrees in p2 has
       less margin in p1, where it settles the largest step.
     - serious
     - Each OTA is compensated for the worse of the two phases with its real
       load.
     - ``resonator1_loop`` and ``resonator2_loop`` print the margin with the
       p1 switches held (p1_dm_phase_margin_deg), ``resonator1_p1step`` prints
       the settling of a 0.8 V reconnection step (p1_settle_ns). The p1
       margin of resonator1 is 61.3 to 72.5 degrees over the four corners and
       60.4 degrees at worst over the sixteen crossings of supply and
       temperature, and that of resonator2 59.4 to 76.0 degrees (``signoff
       sim`` at aeb29b3, ota1 and resonator1 extracted).
   * - R4
     - A switch rule of RC under 20 ns allows about 40 kOhm in series with a
       feedback pair, a pole next to the loop crossover.
     - serious
     - Every switch on a summing node or an OTA output is a short NMOS whose
       gate a booster drives to vcm + vdd.
     - ``switch`` prints the on-resistance over the swing, the series pole and
       its ratio to the crossover, and the highest gate-to-channel voltage.
       The loop rows run with the real switches. At ss_cold the switch has 1649 Ohm at most and its series pole lies 5.64 times above a 4 MHz crossover. The highest gate-to-channel voltage is 1.42 V at ff_hot in the switch testbench (schematic). In the whole modulator at ff_hot the bound printed by the testbench (highest boosted gate less the lowest resonator output at any instant) reaches 1.63 V, above the 1.55 V aim, because y1 swings to 0.60 V differential; the bound pairs a gate with an output it may not switch, so the true figure is not measured yet.
   * - R5
     - The first stage's output sits at the second-stage gate-source voltage,
       so the tail at ss_cold and the cascode at ff_hot leave a window of
       -20 to +50 mV before mismatch.
     - serious
     - Short, dense second-stage NMOS, long input pair, cascode gate from a
       replica of the input device.
     - ``ota1_dc`` prints VDS - VDSAT of every first-stage device at each
       corner and in its mismatch samples. With the present ota1 the smallest
       margins are 52 mV for the cascode at tt, 57 mV for the tail at ss_hot
       and 33 mV for the cascode at ff_hot, under the 60 mV aim, and the gain
       is 67.2 dB at worst (``signoff sim`` with five samples at each corner,
       schematic). The miss against the aim stands in the pending list.
   * - R6
     - The OTA noise was referred through (Cr/Cs)^2 with beta upside down, and
       the transfer-phase kT/C was counted twice.
     - serious
     - The OTA term is the summing-node noise sampled at the end of p2, and
       kT/C is added for the sampling phase only.
     - ``noise`` (an estimate) at every corner in sign-off.
       ``tests/test_noisefold.py`` folds a flat PSD of known level within 1 %
       and fails if beta squared is left out. The estimate is 25.5 uVrms at
       ss_cold, 30.5 at tt, 31.9 at ss_hot and 36.3 at ff_hot against the
       40 uVrms row (schematic .noise plus kT/C, sign-off run). The bench lists
       its largest contributors, which reconcile the budget's 14.2 uVrms of OTA
       noise with the bench's 33.0 uVrms at ff_hot: ota1 has 0.81 pF of Miller
       capacitance at cap_bcs against the 1.5 pF of the budget (19.4 uVrms),
       the loads add 1.99 times the input pair's power instead of once
       (23.7 uVrms), and the second stage, the Miller resistors and the
       common-mode pair, which the budget leaves out, add the rest.
   * - R7
     - 6.9 time constants ignore the large-signal start of a weak-inversion
       input pair and the ringing of a 55 to 60 degree loop, and GBW falls to
       about 3.8 MHz at ss_hot.
     - serious
     - beta GBW at least 2.1 MHz at ss_hot, beta at least 0.55 in p2, GBW
       6 MHz at tt.
     - ``resonator1_step`` at every corner in sign-off (row
       resonator1_settling). The 300 mV step settles in 571 ns at ss_hot and
       374 ns at ff_hot (``signoff sim``, schematic); the figures of every
       corner are in the README.
   * - R8
     - An open-loop replay of the model at its pole frequency turns a sampling
       skew into linear growth, so the agreement row fails with a correct
       circuit.
     - serious
     - The model's first resonator is replayed with the transistor run's own
       sampled values.
     - ``tests/test_replay.py``: the replay of the model's own 160-period
       closed-loop run agrees within 0.016 % (limit 0.1 %), and a replay with
       the input sampled 5 ns late moves the figure to 1.653 % against
       1.669 % predicted by the ideal resonator's response to the sample
       differences (model). ``modulator`` replays every corner's own run
       (R18).
   * - R9
     - The strobe fired on the edge on which Cs1 and Cs2 stop sampling, so
       comparator kickback could reach the sampled charge.
     - minor
     - The strobe is delayed from the fall of p1e by more than the turn-off
       of the top-plate switches at ss_cold.
     - ``clock_gen`` prints the strobe delay after p1e falls. With the present clock generator the strobe rises 12.5 ns (tt), 17.3 ns (ss_cold) and 9.8 ns (ff_hot) after p1e falls, and 12.2 ns or more before p2 rises (``clock_gen`` at each corner, schematic). ``modulator`` prints the departure of u and y1 at the fall of p1e from a line through their values 8 and 4 ns earlier: 109 and 111 uV (tt), 105 and 152 uV (ss_cold), over the 50 uV aim, and strobe_delay_ns, the shortest delay of the strobe after the fall of p1e over 16 periods: 12.3, 17.2, 15.8 and 9.8 ns at tt, ss_cold, ss_hot and ff_hot (``signoff sim`` at aeb29b3, extracted resonator1). The strobe therefore rises after the instant of the figure, which is the edge of p1e itself and not kickback (design notes). The item stands in the pending list.
   * - R10
     - The CPU budget assumed an unmeasured 8 minutes per 160-cycle run.
     - minor
     - Mismatch runs use the short OTA gain bench. The tt run time is
       measured.
     - ``modulator`` prints cpu_s, time_points and newton_iterations. The
       whole run took 2,774 to 2,849 s of CPU at the four corners with about
       185,000 time points on the schematic. With the drawn resonator1 it
       takes 646,855 to 680,336 Newton iterations and 185,390 to 192,949
       time points, 3,657 to 3,803 s of CPU with eight runs at once on 8
       cores (``signoff sim`` at aeb29b3), so it misses the 15-minute aim
       by four times. The time points gather in the 50 ns
       after each clock edge, where each gate transition of the clock tree
       and the switches costs 50 to 60 points at reltol 1e-4. The miss
       stands in the pending list.
   * - R11
     - The 160-period run stopped at 35.02 us (tt) and 65.05 us (ss_cold),
       before the first measured bit.
     - blocker
     - The stop was traced to a Newton iterate that turns NaN, which the
       kit's OSDI models, evaluated at the previous iterate, carry into every
       retry. The divergence starts where a slow RC ramp of the clock
       generator crosses an inverter threshold or a latch resolves within one
       long step. The testbench holds the step under 1 ns for 52 ns after
       each clock edge, and its supply ramp has a corner every 20 ns (design
       notes).
     - ``modulator`` at every corner in sign-off. The run reaches the end at
       all four corners, with a demodulated amplitude error of 0.002 to
       0.174 % and 69.6 uW at tt (sign-off run, schematic). ``make solver``:
       at reltol 1e-3 the run stops at 38.8 us at ss_cold and ends in a
       different state at ff_hot, so the run keeps 1e-4. With the drawn
       resonator1 the sparse-solver run at ss_cold reached the end in
       4,546 s of CPU, with the bits of the KLU run up to period 45 and an
       amplitude error of 0.087 % (``make solver`` configuration at f76d7cd,
       extracted; an earlier sparse run on the schematic resonator1 stopped
       at 102.5 us).
   * - R12
     - With the switches held in p2, the operating point of the loop and noise
       benches came from ngspice's transient fallback, 50.2 degrees of
       common-mode margin with KLU and 67.0 with the sparse solver at ss_hot.
     - serious
     - Each held bench puts a noiseless 100 MOhm resistor across each active
       feedback capacitor and reaches its operating point in .op by source
       stepping. ota2 got small PMOS mirror units.
     - ``resonator1_loop``, ``resonator2_loop`` and ``noise`` print the
       summing-node and output levels of the operating point, and
       ``resonator1_step`` the same levels at the end of p2. The common-mode
       margins are 66.7 degrees (resonator1) and 60.9 degrees (resonator2) at
       worst, at ss_hot (sign-off run, schematic).
   * - R13
     - y1 reaches 0.60 V differential in a kick at the start of p2, and the
       boosted gates then see up to 1.62 V across the oxide at ff_hot.
     - serious
     - Sampled and continuous swings and the gate-to-channel voltage of each
       boosted switch group are measured. The kick itself is not reduced.
     - ``modulator`` prints y1 and y2 at the falls of p1e and p2e and
       continuously, and the highest gate-to-channel voltage of each switch
       group. On the schematic resonator1 the highest gate-to-channel
       voltage at ff_hot was 1.542 V. With the drawn resonator1 y1 peaks at
       0.318 V at the sampling instants and 0.523 V in the kick at ff_hot,
       but a p1 switch sees 1.594 V in the first periods after
       power-up, over the 1.55 V aim (``signoff sim`` at aeb29b3).
       A 20 ns delay of g_p1 gave 1.378 V in a short run but made the whole
       run stop at tt, so it was taken out (design notes). The miss stands in
       the pending list.
   * - R14
     - A unit as small as Cg would make the capacitor array four times larger
       and its extraction too slow for CI.
     - serious
     - Cg is one small cap_cmim per side at the centre of the array.
     - ``signoff run signoff/resonator1.toml``: the drawn array of 165 units
       (112 active) passes DRC and LVS and extracts in about 6 s. The budget
       script on the extracted resonator1 puts the zeros at 98,807 and
       101,193 Hz (98,845 and 101,155 Hz from the schematic ratios), with
       Cg at 5.30 fF and a peak SQNR of 68.06 dB (model on extracted ratios).
       A first routing that ran the Cg bottom-plate trunk beside the top-plate
       trunk made Cg about 16 fF and 59.7 dB (design notes).
   * - R15
     - The model fault that removes Cg leaves 63.8 dB, too near the 64 dB row
       to be a dependable catch.
     - serious
     - The model fault joins Cg to the wrong side of y2.
     - ``tests/faults/cg_wrong_side.patch`` switches the far plates of Cg onto
       the other side of y2 in the layout script and the schematic. The
       parameter script reads the sides from the extracted nets, and the
       model then gives 52.83 dB at tt against 62.23 dB without the patch
       (``signoff sim`` of the model testbench on patched and clean copies
       at 5c8fbda, model). signoff reruns model_sndr with it at every
       corner, but cannot judge the catch while the row misses at ss_cold and
       ss_hot without the fault, so the item stands in the pending list.
   * - R16
     - resonator2 lost 0.38 % of its stored value a use, where ota2's gain
       explains 0.07 %.
     - serious
     - The output-side pair switches follow the select through about
       200 kOhm of rppd, so the summing side opens first (design notes).
     - ``resonator2_ring`` in ``make check``: 0.108 % a use at tt.
   * - R17
     - The resonator1 ring testbench let y2 return through Cg, so its loss per
       use grew from 0.05 to 0.90 % by design.
     - minor
     - The testbench holds the far plates of Cg on vcm, and a second run
       checks the coupled pair against the loop model.
     - ``resonator1_ring`` in ``make check``.
   * - R18
     - A separate agreement testbench would make its own 160-period run,
       eight long runs in CI, 45 to 100 minutes of wall time on 8 cores.
     - blocker
     - ``modulator`` is one command testbench that runs the long deck,
       makes the model's block runs beside it, and replays the model's
       first resonator from the run's own samples.
     - ``modulator`` at every corner in sign-off prints
       resonator1_peak_error_pct: 0.636, 0.003, 0.064 and 0.895 % at tt,
       ss_cold, ss_hot and ff_hot against the 10 % row (``signoff sim`` at
       aeb29b3, ota1 and resonator1 extracted). Four long runs and their
       block runs took 34 to 36 minutes of wall time on 8 cores at 5d8e8a3,
       and the sign-off of a fresh clone at 11a5eac took 3,320 s of wall
       time, 2,983 s for the testbenches and 336 s for the faults.
   * - R22
     - The noise testbench referred the Cs-branch switches through
       beta (1 + Cp/Cs) where Cr/Cs applies, 2.72 times low in amplitude.
     - minor
     - Each contributor is placed by the nets it touches and referred by the
       gain from its own node, Cr1/Cs1 for the Cs1 and Cg branch, the DAC
       switches and the input sampling.
     - ``tests/test_noisefold.py`` with a known Cr/Cs fails on the old
       referral. ``noise`` gives 30.6, 26.3, 31.9 and 35.6 uVrms at tt,
       ss_cold, ss_hot and ff_hot, of which the sampling branch is 6.5 to
       8.0 uVrms (``signoff sim`` at aeb29b3, resonator1 and ota1 extracted,
       an estimate). At 1961b31 the new referral moved them from 29.6, 24.6,
       31.0 and 35.4 uVrms to 30.2, 25.4, 31.9 and 36.0 uVrms.
   * - R23
     - Pair-state losses from the two 66 us ring transients inside the
       model testbench would put the planted model fault past CI's limit.
     - blocker
     - An 11-period run with one packet in each pair and y2 held gives the
       four state losses.
     - ``model`` at every corner. The block runs take 200 to 241 s of CPU a
       corner and the whole model testbench 275 to 384 s (``signoff sim`` on
       a clean clone at 75a36e4).
   * - R24
     - A block run that stops inside the modulator command voids every
       figure of that corner.
     - serious
     - Kept on the safe side: the command exits non-zero on any failed
       simulation, and the block runs are short and hold the step grid of
       the long run.
     - ``modulator`` at every corner in sign-off.
   * - R25
     - 4.35 fF from y2p onto pair B, driven single-ended, would misfit a
       loss per pair state by about 1 mV a use.
     - serious
     - Cg and every extracted capacitance above 1 fF from a y2 side onto a
       pair or Cs1 plate are model capacitors read from the netlist.
     - The parameter script prints them at every corner (y2p onto bb1
       4.35 fF and onto bn 4.26 fF at tt). Both end on plates that are always
       driven, so they change no stored charge. In the pair-state run the
       alternation that was blamed on them came from the open DAC of the
       testbench. The ring testbenches also leave the DAC open and were not
       rerun with it driven (design notes, Open DAC in the pair-state run).
   * - R26
     - The first transfers after power-up are partial, and a lossless model
       pole keeps that error for the whole run.
     - serious
     - The replay starts from the circuit's y1 in periods 30 and 31 and is
       compared from period 32 on.
     - ``modulator`` prints resonator1_peak_error_whole_pct beside the row,
       the replay of the whole run from empty pairs: 59.7, 85.4, 74.0 and
       7.11 % at tt, ss_cold, ss_hot and ff_hot, against 0.003 to 0.895 %
       from period 32 (``modulator`` at aeb29b3).
   * - R27
     - Inside a command a measure that finds nothing keeps an older value,
       so a stale sample could enter the replay.
     - serious
     - The command copies every ngspice log to its output, exits non-zero on
       a failed simulation, and samples the waveforms it wrote with wrdata
       at instants found on them.
     - ``tests/test_modulator_bench.py`` (samples of a waveform with a known
       answer, a swapped edge, a missing file) and ``modulator`` at every
       corner.
   * - R28
     - resonator1's differential margin with p2 held was 54.97 deg at ff,
       1.08 V, 85 C, a crossing that no locked corner runs.
     - serious
     - ota1's nulling resistors are 62 kOhm (122 um), was 49 kOhm.
     - ``resonator1_loop`` rows at sixteen crossings: 62.01 deg at worst
       (extracted).
   * - R29
     - A slower supply ramp with the clock running leaves wrong common-mode
       charge on a feedback pair, which no switch clears.
     - serious
     - Not fixed. The datasheet names the power-up.
     - The transient testbenches power up in 1 us, and none ramps slower.

Crossed corners
---------------

The four locked corners (tt, ss_cold, ss_hot, ff_hot) hold supply and
temperature together with process. ``make crossed`` runs each block testbench
once, outside CI, at eight further corners within the specification's ranges,
chosen where a crossing can break what the locked corners do not. Every
crossed corner keeps the references of the locked corners (vrefp 0.9 V, vrefn
0.3 V, vcm 0.6 V).

.. list-table::
   :header-rows: 1
   :widths: 14 8 8 8 10 52

   * - Corner
     - Process
     - Supply
     - Temp.
     - Passives
     - Reason
   * - ss_cold_hv
     - ss
     - 1.32 V
     - -40 C
     - wcs
     - Slow and cold at the high supply. The boosted gates reach vcm + vdd
       while the thresholds are highest, the logic is fast against the RC
       delays of the clock generator, and the OTA tails have the least
       headroom with the most on the loads.
   * - ff_hot_lv
     - ff
     - 1.08 V
     - 85 C
     - bcs
     - Fast and hot at the low supply. Leakage is highest and drive lowest
       (booster and bootstrap droop), and the second-stage VGS is lowest,
       which squeezes the input device and its cascode.
   * - ff_cold_wcs
     - ff
     - 1.32 V
     - -40 C
     - wcs
     - Fast and cold, and fast transistors against slow passives. The
       thresholds are lowest, so the cascodes have the least headroom, and
       the fastest gates meet the longest RC delays and the largest Miller
       capacitors.
   * - ss_hot_bcs
     - ss
     - 1.08 V
     - 85 C
     - bcs
     - Slow transistors against fast passives. The slowest second stages
       meet the smallest Miller and sense capacitors and nulling resistors,
       the case of least phase margin, and the slowest gates meet the
       shortest RC delays.
   * - sf_cold, sf_hot
     - sf
     - 1.08 V
     - -40 C, 85 C
     - typical
     - Slow NMOS against fast PMOS at both temperature ends and the low
       supply: the NMOS input pairs and switches against the PMOS loads,
       mirrors and booster precharge, and the logic thresholds of the clock
       generator and the StrongARM.
   * - fs_cold, fs_hot
     - fs
     - 1.08 V
     - -40 C, 85 C
     - typical
     - The opposite skew, at the same points. The passives stay typical so
       that the skew alone shows.

Fast and cold with bcs passives is not run. Each run is ``signoff sim
build/crossed/modulator.toml BENCH --corner CORNER --samples 0``, where the
generated configuration includes ``signoff/modulator.toml`` and adds the
crossed corners. The target prints every figure of every testbench, judges
the rows of the specification that hold at every corner (ota1 gain,
resonator1 settling, both margins of both resonators) and the testbench's own
checks (comparator decision errors, pair select sequence errors), and fails on
a run that does not finish. The long testbenches (modulator, the rings,
noise) are not run at these corners.

The results below are schematic figures from ``make crossed``, started at
commit d4ae7e3, with the first comparator (input pair 4/0.2 um), which has
since been enlarged for its offset. The ota2 and resonator2 figures come from the rerun of
``ota2_ac`` and ``resonator2_loop`` after the change to the ota2 sense
capacitors (commit d144166, ``make crossed CROSSED_BENCHES="ota2_ac
resonator2_loop"`` with the locked corners added), and the resonator1
testbenches, which load resonator1 with resonator2, ran with the former
capacitors. A run that did not finish is marked stop.

===========================================================  ==========  =========  ===========  ==========  =======  ======  =======  ======
Figure                                                       ss_cold_hv  ff_hot_lv  ff_cold_wcs  ss_hot_bcs  sf_cold  sf_hot  fs_cold  fs_hot
===========================================================  ==========  =========  ===========  ==========  =======  ======  =======  ======
ota1 DC gain (row, at least 60 dB)                           79.4        68.8       71.8         66.7        76.1     68.0    75.7     68.9
ota1 cascode VDS - VDSAT, mV                                 80          46         -37          167         53       135     -4       77
ota1 tail VDS - VDSAT, mV                                    73          130        145          58          91       76      127      112
ota1 p2 differential margin (ota1_ac), deg                   85.5        59.2       stop         57.4        76.2     63.8    77.3     64.6
ota1 p1 differential margin (ota1_ac), deg                   81.5        55.7       stop         53.4        74.5     60.9    75.3     62.0
ota1 p1 common-mode margin (ota1_ac), deg                    48.5        61.7       stop         58.5        67.9     63.2    69.8     64.8
ota2 DC gain (ota2_ac), dB                                   73.5        61.2       68.3         57.8        70.0     61.2    71.4     62.2
ota2 p1 differential margin (ota2_ac), deg                   77.6        58.6       82.4         55.0        72.7     61.6    75.8     63.5
ota2 common-mode margin (ota2_ac), deg                       77.4        67.1       80.5         64.9        74.2     69.5    74.4     70.5
resonator1 settling of 300 mV (row, at most 800 ns), ns      301         395        260          643         254      494     stop     458
resonator1 settling of the 0.8 V p1 step, ns                 stop        359        stop         stop        stop     stop    209      394
resonator1 differential margin (row, at least 55 deg)        84.1        62.8       86.0         60.0        79.1     66.1    80.1     67.1
resonator1 common-mode margin (row, at least 55 deg)         74.2        65.9       78.3         60.5        71.7     66.1    73.2     68.2
resonator1 p1 differential margin, deg                       81.9        62.2       79.5         58.4        79.1     66.3    79.4     67.5
resonator2 differential margin (row, at least 55 deg)        stop        66.0       86.2         62.6        75.6     67.5    stop     69.1
resonator2 common-mode margin (row, at least 55 deg)         stop        66.8       81.6         58.9        74.2     66.8    stop     69.6
resonator2 p1 differential margin, deg                       stop        61.4       86.2         56.6        74.9     63.5    stop     65.6
boosted switch, highest on-resistance, Ohm                   588         988        473          1548        1526     1313    1155     1047
switch series pole over a 4 MHz crossover                    15.8        9.4        19.6         6.0         6.1      7.1     8.1      8.9
boosted gate to channel, V                                   1.44        1.19       1.44         1.20        1.20     1.20    1.20     1.20
booster level over vcm + vdd                                 0.956       0.941      0.953        0.946       0.949    0.950   0.949    0.949
booster droop over a phase, mV                               1.7         6.7        4.4          1.8         1.6      2.3     2.0      3.2
bootstrap switch, highest on-resistance, Ohm                 79          130        78           146         124      139     113      128
bootstrap tracking error, mV                                 0.17        0.21       0.19         0.16        0.21     0.22    0.11     0.14
bootstrap highest oxide voltage, V                           1.27        1.02       1.24         1.04        1.04     1.04    1.04     1.04
comparator decision errors of 8 (testbench check)            0           0          0            0           0        0       0        0
comparator delay at 0.5 mV, ns                               0.84        0.73       0.46         1.48        1.49     1.16    1.24     0.88
clock boundary gap, ns                                       16.6        10.7       14.9         12.9        13.7     12.7    16.1     15.3
clock mid gap, ns                                            16.7        11.7       16.1         12.8        15.8     15.7    13.8     13.6
strobe after p1e falls, ns                                   14.7        10.4       14.1         11.5        14.2     13.9    12.6     12.1
strobe before p2 rises, ns                                   17.7        12.7       17.2         13.9        17.0     17.1    14.7     14.7
new pair select on before p1, ns                             4.1         2.3        3.8          2.5         3.0      2.8     3.6      3.3
pair select sequence errors of 28 periods (testbench check)  0           0          0            0           0        0       0        0
clock tree supply current, uA                                1.71        1.75       2.32         1.25        1.33     1.53    stop     1.47
clock tree time points per us                                325         295        327          293         305      300     stop     296
===========================================================  ==========  =========  ===========  ==========  =======  ======  =======  ======

Every figure outside the list below meets its row or its testbench check. The
comparator made no decision error, and the pair selects kept their sequence
from every start state. The smallest switch series pole is 6.0 times the
crossover (ss_hot_bcs), and the boosted gates stay within 1.44 V of the
channel in the switch testbench at 1.32 V.

The failures, each with its cause in the design notes:

* resonator2 missed its common-mode row at ss_hot_bcs with 52.9 degrees.
  Larger sense capacitors in ota2 give 58.9 degrees, and the row holds at
  every other corner where it was measured (Common-mode margin of resonator2 with bcs capacitors).
* The settling testbench stopped at fs_cold at 1.2995 us, after a booster
  start-up in which the clock is high through the supply ramp (Booster
  start-up during the supply ramp). Not fixed.
* The 0.8 V step testbench stopped at five crossed corners and the clock
  tree testbench at fs_cold, both with steps up to 10 ns and no step grid
  (Stops of the testbenches with 10 ns steps). With the step grid both
  complete at every locked and crossed corner that was rerun (the stops marked
  in the table above are the runs without it).
* The held operating point of ``resonator2_loop`` failed in a repeated search
  at fs_cold and ss_cold_hv (Held operating point of resonator2 at fs_cold
  and ss_cold_hv). Not fixed.
* ota1 findings, not fixed because its cell is being drawn: the operating
  point of ``ota1_ac`` fails at ff_cold_wcs, the cascode leaves saturation at
  ff_cold_wcs and fs_cold, and the p1 common-mode margin of ``ota1_ac`` is
  48.5 degrees at ss_cold_hv (ota1 at the crossed corners).

Each run that still fails stands in the pending list as
crossed_BENCH_CORNER.
