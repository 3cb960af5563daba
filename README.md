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

Every figure below is a schematic figure from the sign-off run of the present
netlists (`signoff run signoff/modulator.toml`, as `make ci` runs it) unless the
run is named otherwise. None comes from an extracted layout yet, and the model
is not built yet. The resonator2 margins come from `resonator2_loop` after the
change to the ota2 sense capacitors (`make crossed` with the locked corners
added). The noise estimate, the resonator2 ring and the whole modulator have
not been rerun since that change.

| Row | Limit | tt | ss_cold | ss_hot | ff_hot | Status |
|---|---|---|---|---|---|---|
| demodulated amplitude error | at most 2 % | 0.167 % | 0.101 % | 0.002 % | 0.174 % | met |
| power | at most 100 uW (stretch 60 uW) | 69.6 uW | | | | met (stretch missed) |
| ota1 DC gain | at least 60 dB | 74.9 dB | 76.1 dB | 67.2 dB | 71.8 dB | met |
| ota1 DC gain, 5 mismatch samples | at least 60 dB | 74.7 dB worst | | | | met |
| resonator1 settling of a 300 mV step | at most 800 ns | 343 ns | 311 ns | 571 ns | 374 ns | met |
| resonator1 differential margin, p2 held | at least 55 deg | 73.2 deg | 82.8 deg | 69.7 deg | 63.5 deg | met |
| resonator1 common-mode margin, p2 held | at least 55 deg | 69.8 deg | 73.6 deg | 66.7 deg | 66.9 deg | met |
| resonator2 differential margin, p2 held | at least 55 deg | 72.2 deg | 78.4 deg | 70.0 deg | 65.8 deg | met |
| resonator2 common-mode margin, p2 held | at least 55 deg | 72.7 deg | 75.3 deg | 66.3 deg | 68.7 deg | met |
| in-band input noise, an estimate | at most 40 uVrms | 30.5 | 25.5 | 31.9 | 36.3 uVrms | met |
| model SNDR, model agreement, decimation filter | | | | | | not built, pending |

The whole-modulator run starts from power-up, feeds a -6 dBFS carrier at
fs/4 through 1 kOhm per side, and demodulates the 128 bits after 32 start-up
periods. It gives these further figures (sign-off run, schematic):

| Figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| demodulated amplitude (0.300 V applied) | 0.2995 V | 0.2997 V | 0.3000 V | 0.3005 V |
| supply power | 69.6 uW | 53.8 uW | 58.3 uW | 86.7 uW |
| y1 differential peak at the sampling instants, continuous | 0.299 V, 0.613 V | 0.301 V, 0.558 V | 0.334 V, 0.608 V | 0.319 V, 0.620 V |
| y2 differential peak at the sampling instants, continuous | 0.307 V, 0.346 V | 0.309 V, 0.349 V | 0.293 V, 0.328 V | 0.265 V, 0.292 V |
| highest gate-to-channel voltage of a boosted switch | 1.607 V | 1.541 V | 1.406 V | 1.542 V |
| CPU, time points | 2,783 s, 187,403 | 2,849 s, 184,257 | 2,774 s, 181,654 | 2,832 s, 186,559 |

The continuous peak of y1 is the kick of the charge transfer at the start of
p2. The gate bound of 1.55 V applies at ff_hot. Each run takes about
46 minutes of CPU against the 15-minute aim, and the testbench holds the
step under 1 ns for 52 ns after each clock edge, where longer steps made
ngspice stop (design notes).

The settling of the 300 mV step is held to steps under 1 ns in its testbench.
The p1-held margins are 63.3 to 81.9 degrees (resonator1) and 61.7 to 78.4
degrees (resonator2). In the ring testbenches at tt (`make check`) resonator2
loses 0.108 % of its stored value a use, and resonator1 alone, with the far
plates of Cg on vcm, keeps it within 0.05 % over eight uses (fitted -0.021 %
a use), with no sign error in either.

ota1 is drawn in KLayout from the kit's PCells by `layout/resonator1.py`
(`make layout`) and takes 404.2 um by 154.3 um (62,375 um2). It passes the
kit's KLayout DRC deck with no errors and matches its schematic in LVS, and
its planted layout fault, a gate contact drawn on the first finger only, fails
LVS. Extraction takes about 6 s. In `signoff run signoff/ota1.toml` the
extracted DC gain is 74.5 dB (tt), 75.8 dB (ss_cold), 66.7 dB (ss_hot) and
70.2 dB (ff_hot). Every testbench of `signoff/modulator.toml` and
`signoff/resonator1.toml` simulates the extracted ota1, so the figures in the
tables above that involve ota1 are extracted ota1 inside schematic blocks. The
rest of resonator1 is not drawn yet. The layout is shown in
`doc/ota1_layout.png` (written by `make layout_png`).

Two parameters of the model come from five fixed-seed mismatch samples at tt
(`signoff sim signoff/modulator.toml BENCH --corner tt --samples 5`, seeds 1
to 5, schematic blocks on a12725c). They are printed rows that gate nothing,
each with a second row that holds the testbench's own error count to zero.
The comparator offset is the mean of the rising and falling thresholds, found
by binary search at the summer's common mode and source impedance with the
strobe edges of the clock generator. The pair figure compares the output step
of resonator1 for the same 300 mV packet into pair A and into pair B. Each
capacitor of a pair is one cap_cmim instance with m = 23, whose copies share
one mismatch draw, so it varies as one 8 um unit and the figure is about
4.8 times what separate drawn units will give.

| Figure | Samples 1 to 5 | Mean | Standard deviation |
|---|---|---|---|
| comparator offset | -9.12, -7.67, 16.14, -2.93, 12.64 mV | 1.81 mV | 11.8 mV |
| comparator hysteresis | -0.32 to -0.38 mV | | |
| pair A against pair B, output step | 0.007, 0.094, -0.002, -0.125, 0.084 % | 0.012 % | 0.088 % |

The summer weights u by about a quarter of its top-plate capacitance, so the
offset counts about four times larger at the modulator input (47 mV, 7.8 % of
full scale at one sigma). It is shaped by the loop like the quantization
error and appears near DC in the bitstream, outside the band. Whether the
SNDR row holds with it is for the model to show.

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

The whole-modulator run takes about 46 minutes of CPU at each corner, and
`bash .ci/run` on a clean clone took 3,340 s of wall time on 8 cores for the
sign-off and the checks, against the 30-minute aim.

`make test` runs the Python tests, `make check` the pair-sequence testbenches
of both resonators and of the clock generator, and `make budget` prints the
loop and noise budget. `make crossed` runs every block testbench once at eight
crossed corners outside CI, two runs at a time, in about two hours
of wall time (doc/design_review.rst).

The project needs the sign-off command `signoff`, installed on the machine.
It judges every row of the specification at every corner, one configuration
at a time (`signoff/modulator.toml`, `signoff/ota1.toml` and
`signoff/resonator1.toml`, the last two for the cells to be drawn). The last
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
