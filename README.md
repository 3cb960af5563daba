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

Every figure below comes from the sign-off run of a fresh clone at f222803
(`bash .ci/run`, which runs `signoff run` on each configuration) unless the run
is named otherwise. ota1 and resonator1 are drawn, so every testbench of
`signoff/modulator.toml` simulates their extracted netlists (capacitance
only), and the other blocks as schematics with estimated wire loads. The
resonator2 margins and the noise estimate come from the shorter run of the
testbenches other than the whole modulator at d31c6b5 (`signoff sim
signoff/modulator.toml` on a fresh clone), whose circuit is that of f222803.
The noise row was rerun at 2d781ea (`signoff sim signoff/modulator.toml noise`
at each corner) once the sources of the first sampling branch were referred
through Cr1/Cs1, which raised it by 0.5 to 0.9 uVrms.
The model is not built yet.

| Row | Limit | tt | ss_cold | ss_hot | ff_hot | Status |
|---|---|---|---|---|---|---|
| demodulated amplitude error | at most 2 % | 0.213 % | 0.002 % | 0.087 % | 0.207 % | met |
| power | at most 100 uW (stretch 60 uW) | 70.2 uW | | | | met (stretch missed) |
| ota1 DC gain | at least 60 dB | 74.5 dB | 75.8 dB | 66.7 dB | 70.2 dB | met |
| resonator1 settling of a 300 mV step | at most 800 ns | 428 ns | 393 ns | 621 ns | 580 ns | met |
| resonator1 differential margin, p2 held | at least 55 deg | 63.7 deg | 72.7 deg | 61.6 deg | 55.5 deg | met |
| resonator1 common-mode margin, p2 held | at least 55 deg | 67.8 deg | 72.4 deg | 66.9 deg | 64.1 deg | met |
| resonator2 differential margin, p2 held | at least 55 deg | 71.8 deg | 77.9 deg | 69.7 deg | 65.5 deg | met |
| resonator2 common-mode margin, p2 held | at least 55 deg | 72.5 deg | 75.1 deg | 66.1 deg | 68.5 deg | met |
| in-band input noise, an estimate | at most 40 uVrms | 30.2 uVrms | 25.4 uVrms | 31.9 uVrms | 36.0 uVrms | met |
| model SNDR, model agreement, decimation filter | | | | | | not built, pending |

ota1's gain in five fixed-seed mismatch samples at tt is 74.50 to 74.73 dB (extracted,
at least 60 dB). signoff labels a figure schematic while any cell that its
testbench simulates has no layout, so `signoff/resonator1.toml` judges its
settling row on resonator1 alone (`benches/resonator1_alone.sp`), driven by
ideal phases at the clock tree's edges and loaded by the summer and a copy of
resonator2's sampling input. It gives 428.6, 381.7, 628.4 and 578.8 ns
(extracted, `signoff sim signoff/resonator1.toml resonator1_step` at
95f21c0), and `signoff run signoff/resonator1.toml` ends in SIGNOFF PASS
(fresh clone of d31c6b5).

The whole-modulator run starts from power-up, feeds a -6 dBFS carrier at
fs/4 through 1 kOhm per side, and demodulates the 128 bits after 32 start-up
periods. It gives these further figures (sign-off run, extracted resonator1
and ota1):

| Figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| demodulated amplitude (0.300 V applied) | 0.3006 V | 0.3000 V | 0.2997 V | 0.3006 V |
| supply power | 70.2 uW | 54.3 uW | 58.8 uW | 87.5 uW |
| y1 differential peak at the sampling instants, continuous | 0.320 V, 0.523 V | 0.334 V, 0.484 V | 0.298 V, 0.501 V | 0.318 V, 0.519 V |
| y2 differential peak at the sampling instants, continuous | 0.265 V, 0.294 V | 0.302 V, 0.337 V | 0.316 V, 0.351 V | 0.256 V, 0.282 V |
| highest gate-to-channel voltage of a boosted switch | 1.572 V | 1.512 V | 1.377 V | 1.595 V |
| disturbance of u and y1 at the sampling instant | 103 uV, 112 uV | 100 uV, 175 uV | 84 uV, 132 uV | 71 uV, 116 uV |
| CPU, time points | 4,713 s, 194,356 | 4,780 s, 194,347 | 4,544 s, 186,915 | 4,541 s, 191,540 |

The continuous peak of y1 is the kick of the charge transfer at the start of
p2. The gate bound of 1.55 V applies at ff_hot. The disturbance figures are
the departure of u and y1 at the fall of p1e from a line through their values
8 and 4 ns earlier, over 16 periods (design review R9). Each run takes
4,541 to 4,780 s (76 to 80 minutes) of CPU against the 15-minute aim, and the testbench holds the step under
1 ns for 52 ns after each clock edge, where longer steps made ngspice stop
(design notes). The sign-off and the checks of `bash .ci/run` took 4,822 s of wall time
on 8 cores, against the 30-minute aim.

The ring testbenches store one packet and let it circulate for eight uses.
The loss per use, fitted over all uses, is the model's pole-loss parameter
(`signoff sim` of `resonator1_ring` and `resonator2_ring` at 187bafd, tt from
the checks of the sign-off run):

| Loss per use | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| resonator1 alone, far plates of Cg on vcm | -0.015 % | -0.006 % | 0.008 % | -0.015 % |
| resonator1 coupled to resonator2 through Cg | 0.407 % | 0.418 % | 0.408 % | 0.404 % |
| resonator2 | 0.112 % | 0.109 % | 0.241 % | 0.152 % |

The coupled figure holds the Cg term that splits the zeros (the loop model
gives 0.466 % at tt). The drawn resonator1 alternates from use to use by 0.2
to 0.9 % about its mean, where the schematic gives under 0.03 %. The extracted
netlist couples y2p to one plate of pair B by 4.35 fF. A routing that keeps y2
off the pair plate tracks and runs the Cs1 bottom plates between vss shields
cut the alternation to about 0.21 % at tt and 0.61 % at ff_hot in the ring
testbench (extracted), but it is kept off the main line until a whole-modulator
run has been made on it (pending, design notes).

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
| ota1 | 404.2 by 154.3 um | 62,375 um2 | about 6 s | 1,665 fF |
| resonator1 | 481.2 by 655.7 um | 315,526 um2 | about 6 s | 5,011 fF |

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
| comparator offset (schematic) | -9.12, -7.67, 16.14, -2.93, 12.64 mV | 1.81 mV | 11.8 mV |
| pair A against pair B, output step (extracted array) | -0.008, -0.041, -0.004, 0.001, -0.043 % | -0.019 % | 0.021 % |

The summer weights u by about a quarter of its top-plate capacitance, so the
offset counts about four times larger at the modulator input. It is shaped by
the loop like the quantization error and appears near DC in the bitstream,
outside the band. Whether the SNDR row holds with it is for the model to show.

The block testbenches also ran once at eight crossed corners outside CI
(`make crossed`, design review). resonator2's common-mode margin missed at
ss, 1.08 V, 85 C with bcs passives (52.9 degrees), and larger sense capacitors
in ota2 gave 58.9 degrees. Four runs still fail there and stand in the
pending list.

The whole run keeps reltol 1e-4 (`make solver`). At 1e-3 it stopped at
38.8 us at ss_cold and ended in another state at ff_hot. With the sparse
solver in place of KLU the run at ss_cold reached the end, with the KLU bits up
to period 45 and an amplitude error of 0.087 % (f76d7cd, extracted, design
notes).

The loop budget (`make budget`, model) gives a peak SQNR of 68.2 dB with Cg and
63.8 dB without it, over 65536 samples. The noise transfer function that the
capacitor ratios realize is plotted in `doc/ntf.png` (model, written by
`make plots`).

## Use

On a fresh machine with the IHP kit under `$PDK_ROOT`, ngspice and the
sign-off command installed:

```
make modulator     # the whole modulator at tt, prints the demodulated amplitude and the power
bash .ci/run       # installs what is missing, then builds, tests and signs off (make ci)
```

The whole-modulator run takes 76 to 80 minutes of CPU at each corner with the
drawn resonator1, and `bash .ci/run` on a clean clone took 4,822 s of wall
time on 8 cores for the sign-off and the checks, against the 30-minute aim.

`make test` runs the Python tests, `make check` the pair-sequence testbenches
of both resonators and of the clock generator, and `make budget` prints the
loop and noise budget. `make crossed` runs every block testbench once at eight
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

## Layout of the repository

| Folder | Contents |
|---|---|
| cells | leaf cells listed in sign-off: ota1, ota2, bootstrap_switch, booster, comparator, clock_gen |
| blocks | parents included by the testbenches: resonator1, resonator2, summer, clock_tree, bias_split, modulator |
| benches | ngspice testbenches |
| layout | the KLayout script that draws ota1 and resonator1 from the kit's PCells |
| scripts | demodulator, loop budget, noise folding, noise testbench, ring check, run cost of a transient |
| signoff | sign-off configurations (modulator, and ota1 and resonator1 for their drawn cells), locked limits and the pending list |
| doc | design review, design notes, layout and noise-transfer plots |
| tests | pytest cases, planted faults |
