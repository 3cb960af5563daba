Design review
=============

The plan was reviewed before design work against the specification, by
working concrete cases through it. Each fault below was shown with a failing
case and fixed in the plan. The last column names the test or run that covers
it. Figures are schematic figures from ``signoff sim signoff/modulator.toml
BENCH --corner CORNER`` unless stated otherwise.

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
       packet and check that it returns inverted at every use, the ring check
       exits non-zero on a wrong sign. ``clock_gen_start`` starts the counter
       from each of its four states at ss_cold and ff_hot and counts sequence
       errors. In the CI run at tt both resonators keep the sign of every use: resonator1 stores 260.8 mV and resonator2 119.9 mV, with no sign error in eight uses. Their magnitude loss per use, 0.90 % and 0.39 %, is over the 0.33 % allowed for 60 dB of gain, and stands in the pending list. The start-state bench found no sequence error from any of the four states at ss_cold and ff_hot (schematic).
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
       the settling of a 0.8 V reconnection step (p1_settle_ns). In the full sign-off run the p1 margin of resonator1 is 74.6 to 91.2 degrees and that of resonator2 66.1 to 79.0 degrees over the four corners. The 0.8 V reconnection step settles in 228 ns at tt and 325 ns at ss_hot (schematic).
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
       corner and in its mismatch samples. The smallest margins are 41 mV for the tail at ss_hot, 26 mV for the input pair and 20 mV for the cascode at ff_hot, and 61 mV for the cascode over the five mismatch samples at tt (schematic, full sign-off run). The ff_hot window is thin.
   * - R6
     - The OTA noise was referred through (Cr/Cs)^2 with beta upside down, and
       the transfer-phase kT/C was counted twice.
     - serious
     - The OTA term is the summing-node noise sampled at the end of p2, and
       kT/C is added for the sampling phase only.
     - ``noise`` (an estimate) at every corner in sign-off.
       ``tests/test_noisefold.py`` folds a flat PSD of known level within 1 %
       and fails if beta squared is left out. The estimate is 17.4 uVrms at ss_cold, 30.7 at tt, 32.1 at ss_hot and 37.3 at ff_hot against the 40 uVrms row (schematic .noise plus kT/C, an estimate, full sign-off run).
   * - R7
     - 6.9 time constants ignore the large-signal start of a weak-inversion
       input pair and the ringing of a 55 to 60 degree loop, and GBW falls to
       about 3.8 MHz at ss_hot.
     - serious
     - beta GBW at least 2.1 MHz at ss_hot, beta at least 0.55 in p2, GBW
       6 MHz at tt.
     - ``resonator1_step`` at every corner in sign-off (row
       resonator1_settling). The 300 mV step settles in 267 ns at tt, 500 ns at ss_hot and 360 ns at ff_hot in the full sign-off run (schematic).
   * - R8
     - An open-loop replay of the model at its pole frequency turns a sampling
       skew into linear growth, so the agreement row fails with a correct
       circuit.
     - serious
     - The model's first resonator is replayed with the transistor run's own
       sampled values.
     - The model is not built yet. The item stands in the pending list.
   * - R9
     - The strobe fired on the edge on which Cs1 and Cs2 stop sampling, so
       comparator kickback could reach the sampled charge.
     - minor
     - The strobe is delayed from the fall of p1e by more than the turn-off
       of the top-plate switches at ss_cold.
     - ``clock_gen`` prints the strobe delay after p1e falls. The strobe rises 6.6 ns (tt) and 7.1 ns (ss_cold) after p1e falls, and 19.7 ns before p2 rises (schematic). The measurement of the disturbance itself is not built yet and stands in the pending list.
   * - R10
     - The CPU budget assumed an unmeasured 8 minutes per 160-cycle run.
     - minor
     - Mismatch runs use the short OTA gain bench. The tt run time is
       measured.
     - ``modulator`` at tt prints its time points and the run log gives its
       CPU time. The tt run of the full sign-off with the sparse solver took 977 s of CPU for the first 170 us (70,795 time points) before ngspice stopped, so a whole run would take about 38 minutes, far over the 8-minute aim. The clock tree alone takes 7.75 minutes for 200 us with 62,814 time points, so the delay chains of the clock generator set the step. The miss stands in the pending list.
