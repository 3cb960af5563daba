# zarbandpass_modulator

zarbandpass_modulator is a fourth-order band-pass sigma-delta modulator on
IHP SG13G2 (sg13_lv devices). It converts the 100 kHz carrier of a MEMS
accelerometer read-out, a quarter of its 400 kHz clock, into a one-bit stream.
The band is 4 kHz wide (OSR 50), full scale is 0.6 V differential peak between
the references vrefp = 0.9 V and vrefn = 0.3 V around vcm = 0.6 V, and the
supply is 1.08 to 1.32 V over -40 to 85 C.

The loop is a second-order low-pass prototype mapped by z^-1 -> -z^-2. Each
integrator becomes a switched-capacitor resonator in which two feedback
capacitor pairs alternate every period and return with their wiring reversed,
so the pole stays on the unit circle whatever the capacitor matching. A small
capacitor Cg from the second resonator into the first splits the noise zeros
to fs/4 +- 1.15 kHz. A capacitive feed-forward summer gives a unity signal
transfer function, so the resonators carry only shaped quantization noise.

```
            +------------------ u (direct feed-forward) -----------------+
            |                                                            v
 inp/inn --[bootstrap]--Cs1--> RES1 --y1--Cs2--> RES2 --y2--+---------> SUM --> STRONGARM+SR --> bit
   (1 kOhm each)         ^  ^   |                           |      ^       ^            |
                         |  +---|--------- Cg (-g) ---------+      |       |            |
                         |      +--------------- b1 ---------------+       |            |
                         +-- DAC: Cs1 plate to vrefp/vrefn per bit --------------------+
 clk --> CLOCK GEN --> p1 p1e p2 p2e, pair selects as bs ax bx, strobe --> BOOSTERS --> switch gates
```

The OTAs are fully differential two-stage amplifiers with a cascoded NMOS first
stage, an NMOS common-source second stage with PMOS loads, and Miller
capacitors with rppd nulling resistors. Their common-mode feedback sense pair
shares the first stage's mirrors and loads, so one common-mode loop closes
across both stages.

## Results

ota1 and resonator1 are drawn, so every testbench simulates their extracted
netlists (capacitance only) and the other cells as schematics with estimated
wire loads. signoff labels a figure schematic while any cell of its testbench
has no layout, so the table says which cells were extracted. The datasheet
(`doc/datasheet.rst`) gives the same figures with the curves.

| Row | Limit | tt | ss_cold | ss_hot | ff_hot | View | Status |
|---|---|---|---|---|---|---|---|
| demodulated amplitude error | at most 2 % | 0.030 % | 0.087 % | 0.087 % | 0.171 % | E | met |
| power | at most 100 uW (stretch 60 uW) | 70.2 uW | | | | E | met (stretch missed) |
| ota1 DC gain, ideal 1 uA into ibias | at least 60 dB | 74.5 dB | 75.8 dB | 66.7 dB | 70.2 dB | E | met |
| ota1 DC gain, ideal 1 uA into ibias, five mismatch samples at tt | at least 60 dB | 74.38 to 74.84 dB | | | | E | met |
| resonator1 settling of one 300 mV packet, single pair state | at most 800 ns | 391 ns | 376 ns | 693 ns | 470 ns | E | met |
| resonator1 differential margin, p2 held | at least 55 deg | 71.3 deg | 78.7 deg | 69.4 deg | 62.7 deg | E | met |
| resonator1 common-mode margin, p2 held | at least 55 deg | 70.6 deg | 75.8 deg | 69.4 deg | 66.3 deg | E | met |
| resonator1 differential margin, p2 held, 1.08 and 1.32 V at -40 and 85 C | at least 55 deg | 65.8 deg | 69.4 deg | 69.4 deg | 62.0 deg | E | met |
| resonator1 common-mode margin, p2 held, 1.08 and 1.32 V at -40 and 85 C | at least 55 deg | 68.7 deg | 68.3 deg | 68.3 deg | 65.9 deg | E | met |
| resonator2 differential margin, p2 held | at least 55 deg | 71.8 deg | 78.0 deg | 69.7 deg | 65.5 deg | E | met |
| resonator2 common-mode margin, p2 held | at least 55 deg | 72.5 deg | 75.1 deg | 66.1 deg | 68.5 deg | E | met |
| in-band input noise, an estimate | at most 40 uVrms | 30.6 uVrms | 26.3 uVrms | 31.9 uVrms | 35.6 uVrms | E | met |
| model peak SNDR in 4 kHz | at least 64 dB (stretch 70 dB) | 64.76 dB | 64.38 dB | 63.74 dB | 64.86 dB | M | missed at ss_hot, pending |
| model against transistors, resonator1 peak | at most 10 % | 0.636 % | 0.003 % | 0.064 % | 0.895 % | E | met |
| decimator testbench failures | 0 | 0 | | | | L | met |
| decimator unknown outputs after reset | 0 | 0 | | | | L | met |
| decimator route violations | 0 | 0 | | | | L | met |
| decimator worst setup and hold slack, 5 % derate | at least 0 ns | 36.06 ns, 0.172 ns | | | | L | met |

Every figure comes from `signoff sim signoff/modulator.toml` of every
testbench at every corner on a fresh clone of aeb29b3, before the three
substrate ties in the core row of ota1 (design notes, Latch-up distance in the
core row of ota1). With the ties, `signoff sim` at tt gives 74.5 dB of ota1
gain (ota1_dc), 391.6 ns of settling (resonator1_step), margins of 71.3 deg
differential and 70.6 deg common mode, and 65.9 deg at worst over the tt
crossings (resonator1_loop), all extracted at 9bea17b. At 2833a21 the input
noise is the same at every corner (noise, extracted) and the model SNDR reads
64.76, 63.97, 63.45 and 64.88 dB, which misses at ss_cold too (model). The
other rows were not rerun on that layout. E means ota1 and resonator1
extracted, M the model with its parameters from block runs on them, and L the
decimator's logic and the stock OpenROAD flow. The rows at 1.08 and 1.32 V and
-40 and 85 C give the worst of the four crossings on each process corner with
its passives, so the ss_cold and ss_hot columns are the same runs. The gain is
measured with an ideal 1 uA source into ibias. In the modulator each OTA is
fed by bias_split, whose mirrors run at unequal drain voltages, so it gets
more than 1 uA and a lower gain than the table gives. The settling figure is
one packet into one pair state. In operation every period carries a packet and
the four pair states take turns, and they do not all settle at the same time.

The model's SNDR is the worse of the comparator offset at plus and minus three
standard deviations of its five fixed-seed samples at the corner. The same
model gave 67.65 dB at tt without the offset (75a36e4), and the ideal loop
67.4 to 67.8 dB, so the offset sets the misses at ss_hot and, with the ties,
at ss_cold, and the 70 dB stretch row is out of reach for this loop order
(design notes, Comparator offset in the model SNDR).

## Use

On a fresh machine with the IHP kit under `$PDK_ROOT`, ngspice and the
sign-off command installed:

```
make modulator     # the whole modulator at tt, prints the demodulated amplitude and the power
bash .ci/run       # installs what is missing, then builds, tests and signs off (make ci)
```

The whole-modulator run takes about 650,000 to 680,000 Newton iterations at
each corner with the drawn resonator1, 33 to 36 minutes of CPU on a quiet
core and about 62 minutes with eight runs at once (the run of the table above),
and the sign-off of `bash .ci/run`
on a clean clone took 3,320 s of wall time on 8 cores (at 11a5eac), against
the 30-minute aim.

`make test` runs the Python tests, `make check` the pair-sequence testbenches
of both resonators and of the clock generator, and `make budget` prints the
loop and noise budget. `make decimator` runs the decimator's reset test and
its testbench, and `make decimator_flow` takes it through the stock OpenROAD
flow. The tools that `.ci/run` checks for are ngspice, KLayout, Verilator,
Icarus Verilog, Yosys with read_slang, tclsh, OpenROAD and
OpenROAD-flow-scripts under `$FLOW_HOME`. `make crossed` runs every block testbench once at eight
crossed corners outside CI, two runs at a time, in about two hours
of wall time (doc/design_review.rst).

The project needs the sign-off command `signoff`, installed on the machine.
It judges every row of the specification at every corner, one configuration
at a time (`signoff/modulator.toml`, `signoff/ota1.toml` and
`signoff/resonator1.toml`, the last two for the drawn cells). The last
line of each run is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF
OPEN means that every failure stands in `signoff/pending` with its reason.

The maintained delta-sigma package on PyPI (deltasigma 0.2.2) does not import
with NumPy 2, so the budget script synthesizes the loop with NumPy and SciPy.

## Details

ota1's gain row is judged on its own drawn cell by `signoff/ota1.toml`.
signoff labels a figure schematic while any cell that its
testbench simulates has no layout, so `signoff/resonator1.toml` judges its
settling row on resonator1 alone (`benches/resonator1_alone.sp`), driven by
ideal phases at the clock tree's edges and loaded by the summer and a copy of
resonator2's sampling input. `signoff run signoff/resonator1.toml` gives
387.0, 374.2, 716.5 and 467.8 ns at tt, ss_cold, ss_hot and ff_hot
(extracted) and ends in SIGNOFF PASS, and `signoff run signoff/ota1.toml`
ends in SIGNOFF PASS (fresh clone of aeb29b3).

The whole-modulator testbench is a command (`scripts/modulator_bench.py`). It
runs the plain deck `benches/modulator.sp` from power-up with a -6 dBFS
carrier at fs/4 through 1 kOhm per side, demodulates the 128 bits after 32
start-up periods, and makes the model's block runs beside the long run. It
then replays the model's first resonator with the run's own samples (the Cs1
input plate at each fall of p1e, y2p and y2n, the bit of each p2), starting
from the circuit's y1 in periods 30 and 31, and compares the peak of y1 at the
sampling instants from period 32 on. It gives these further figures (E):

| Figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| demodulated amplitude (0.300 V applied) | 0.3001 V | 0.2997 V | 0.2997 V | 0.3005 V |
| supply power | 70.2 uW | 54.4 uW | 58.9 uW | 87.6 uW |
| y1 differential peak at the sampling instants, continuous | 0.320 V, 0.523 V | 0.297 V, 0.464 V | 0.298 V, 0.500 V | 0.318 V, 0.523 V |
| y2 differential peak at the sampling instants, continuous | 0.253 V, 0.280 V | 0.318 V, 0.352 V | 0.316 V, 0.353 V | 0.280 V, 0.306 V |
| highest gate-to-channel voltage of a boosted switch | 1.561 V | 1.499 V | 1.375 V | 1.594 V |
| disturbance of u and y1 at the sampling instant | 109 uV, 111 uV | 105 uV, 152 uV | 81 uV, 132 uV | 86 uV, 113 uV |
| strobe after the fall of p1e | 12.3 ns | 17.2 ns | 15.8 ns | 9.8 ns |
| replay error from period 32, and over the whole run from empty pairs | 0.636 %, 59.7 % | 0.003 %, 85.4 % | 0.064 %, 74.0 % | 0.895 %, 7.11 % |
| CPU of the long run, time points, Newton iterations | 3,803 s, 192,949, 670,955 | 3,803 s, 192,843, 680,336 | 3,657 s, 185,390, 646,855 | 3,707 s, 189,582, 651,992 |
| CPU of the block runs beside it | 509 s | 528 s | 492 s | 501 s |

The replay over the whole run keeps the partial transfers of the power-up,
when the booster top plates are still low, in its lossless pole (design
review R26), so it is printed as a design figure beside the row.

The continuous peak of y1 is the kick of the charge transfer at the start of
p2. The gate bound of 1.55 V applies at ff_hot. The disturbance figures are
the departure of u and y1 at the fall of p1e from a line through their values
8 and 4 ns earlier, over 16 periods (design review R9). The testbench holds
the step under 1 ns for 52 ns after each clock edge, where longer steps made
ngspice stop (design notes), and each run misses the 15-minute aim by more
than twice. The CPU figures above come from eight runs at once on 8 cores.

The ring testbenches store one packet and let it circulate for eight uses.
The loss per use, fitted over all uses, is the model's pole-loss parameter
(`resonator1_ring` and `resonator2_ring` in the run of the results table):

| Loss per use | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| resonator1 alone, far plates of Cg on vcm | -0.050 % | -0.022 % | -0.008 % | -0.068 % |
| resonator1 coupled to resonator2 through Cg | 0.373 % | 0.408 % | 0.394 % | stop |
| resonator2 | 0.112 % | 0.110 % | 0.241 % | 0.151 % |

The coupled figure holds the Cg term that splits the zeros (the loop model
gives 0.466 % at tt). The coupled run at ff_hot stopped with "timestep too
small" at 0.305 us in the supply ramp, after r3_cmc warnings of diverged node
voltages, and stands in the pending list (design notes). The drawn resonator1
alternates from use to use by 0.2 to 1.0 % about its mean, where the
schematic gives under 0.03 %. The ring testbenches hold the DAC open, and the
model's pair-state run found the same alternation with the DAC open and under
0.14 % with the DAC driven at zero charge, so the open DAC is the likely cause
(design notes). The extracted netlist couples y2p to one plate of pair B by
4.35 fF. A routing that keeps y2 off the pair plate tracks and runs the Cs1
bottom plates between vss shields cut the alternation to about 0.21 % at tt
and 0.61 % at ff_hot in the ring testbench (extracted, with the former nulling
resistors), but it is kept off the main line until a whole-modulator run has
been made on it (pending, design notes).

ota1 and resonator1 are drawn in KLayout from the kit's PCells by
`layout/resonator1.py` (`make layout`), which places the devices in rows and
writes its own wiring. ota1 is a subcell of resonator1 and keeps its own
layout for its gain testbench. The array holds 11 by 15 units of 8 um
cap_cmim: 112 active units for Cs1 and both feedback pairs, a ring of
dummies and three inner dummies, with the two small Cg capacitors beside the
centre. Both cells pass the kit's KLayout DRC deck with no error and match
their schematics in LVS (`signoff run signoff/ota1.toml` and
`signoff run signoff/resonator1.toml` both end in SIGNOFF PASS). The
planted layout fault, a gate contact drawn on the first finger only, fails
LVS.

| Cell | Size | Area | Extraction | Wiring capacitance |
|---|---|---|---|---|
| ota1 | 404.2 by 154.3 um | 62,375 um2 | about 6 s | 1,691 fF |
| resonator1 | 481.2 by 655.7 um | 315,526 um2 | about 6 s | 5,037 fF |

On the extracted ratios the budget script puts the noise zeros at 98,807 and
101,193 Hz and gives 68.06 dB of peak SQNR (model), against 68.18 dB from the
schematic ratios. The layouts are shown in `doc/ota1_layout.png` and
`doc/resonator1_layout.png` (written by `make layout_png`).

Two parameters of the model come from five fixed-seed mismatch samples at tt
(seeds 1 to 5). They are printed rows that gate nothing, each with a second
row that holds the testbench's own error count to zero. The comparator offset
is the mean of the rising and falling thresholds, found by binary search at
the summer's common mode and source impedance with the strobe edges of the
clock generator. The pair figure compares the output step of resonator1 for
the same 300 mV packet into pair A and into pair B, on the drawn array of
separate units.

| Figure | Samples 1 to 5 | Mean | Standard deviation |
|---|---|---|---|
| comparator offset (schematic, the present comparator) | -3.80, -4.77, 9.45, -1.99, 8.12 mV | 1.40 mV | 6.83 mV |
| pair A against pair B, output step (extracted array) | 0.027, -0.020, -0.031, 0.037, -0.006 % | 0.001 % | 0.030 % |

The summer weights u by about a quarter of its top-plate capacitance, so the
offset counts about four times larger at the modulator input. It is shaped by
the loop like the quantization error and appears near DC in the bitstream,
outside the band, but it takes up part of the loop's stable input range. The
first comparator (input pair 4/0.2 um, regenerative pair 1/0.13 um) gave
-9.12, -7.67, 16.14, -2.93 and 12.64 mV (11.8 mV), and the model then missed
64 dB at every corner, so the input pair became 8/0.4 um and the
regenerative pair 2/0.26 um (design notes). The comparator offset and pair
figures come from the run of the results table (aeb29b3). The comparator figures of the crossed
corners in the design review are those of the first comparator.

The block testbenches also ran once at eight crossed corners outside CI
(`make crossed`, design review). resonator2's common-mode margin missed at
ss, 1.08 V, 85 C with bcs passives (52.9 degrees), and larger sense capacitors
in ota2 gave 58.9 degrees. Four runs still failed there. The held point of
`resonator2_loop` is now solved once for each phase, so its runs at fs_cold
and ss_cold_hv reach their end, and three stand in the pending list.

The whole run keeps reltol 1e-4 (`make solver`). At 1e-3 it stopped at
38.8 us at ss_cold and ended in another state at ff_hot. With the sparse
solver in place of KLU the run at ss_cold reached the end, with the KLU bits up
to period 45 and an amplitude error of 0.087 % (f76d7cd, extracted, design
notes).

The loop budget (`make budget`, model) gives a peak SQNR of 68.2 dB with Cg and
63.8 dB without it, over 65536 samples. The noise transfer function that the
capacitor ratios realize is plotted in `doc/ntf.png` (model, written by
`make plots`).

## Layout of the repository

| Folder | Contents |
|---|---|
| cells | leaf cells listed in sign-off: ota1, ota2, bootstrap_switch, booster, comparator, clock_gen |
| blocks | parents included by the testbenches: resonator1, resonator2, summer, clock_tree, bias_split, modulator |
| benches | ngspice testbenches and the decimator's SystemVerilog testbenches |
| layout | the KLayout script that draws ota1 and resonator1 from the kit's PCells |
| model | the real-number SystemVerilog model, one module a block, and its replay testbench |
| rtl | the decimation filter |
| flow | the Tcl scripts that take the decimation filter through the stock OpenROAD flow and time it |
| scripts | demodulator with the decimator's reference, loop budget, noise folding, noise testbench, ring check, run cost of a transient, model parameter runs, model and replay drivers, modulator and decimator testbench commands, plots |
| signoff | sign-off configurations (modulator, and ota1 and resonator1 for their drawn cells), locked limits and the pending list |
| doc | datasheet, design review, design notes, plots |
| tests | pytest cases, planted faults |
