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

RESULTS_TABLE

## Use

On a fresh machine with the IHP kit under `$PDK_ROOT`, ngspice and the
sign-off command installed:

```
make modulator     # the whole modulator at tt, prints the demodulated amplitude and the power
bash .ci/run       # installs what is missing, then builds, tests and signs off (make ci)
```

`make test` runs the Python tests, `make check` the pair-sequence testbenches
of both resonators and of the clock generator, and `make budget` prints the
loop and noise budget.

The project needs the sign-off command `signoff`, installed on the machine.
It judges every row of the specification at every corner. Its last line is the
verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every
failure stands in `signoff/pending` with its reason.

The maintained delta-sigma package on PyPI (deltasigma 0.2.2) does not import
with NumPy 2, so the budget script synthesizes the loop with NumPy and SciPy.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells | leaf cells listed in sign-off: ota1, ota2, bootstrap_switch, booster, comparator, clock_gen |
| blocks | parents included by the testbenches: resonator1, resonator2, summer, clock_tree, bias_split, modulator |
| benches | ngspice testbenches |
| scripts | demodulator, loop budget, noise folding, noise testbench, ring check |
| signoff | sign-off configuration, locked limits and the pending list |
| doc | design review, design notes |
| tests | pytest cases, planted faults |
