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

Every figure below is a schematic figure from the full sign-off run
(`signoff run signoff/modulator.toml`, as `make ci` runs it) unless the run is
named otherwise. None comes from an extracted layout yet, and the model is not
built yet.

| Row | Limit | Figure | Status |
|---|---|---|---|
| demodulated amplitude error, every corner | at most 2 % | 0.011 % at ff_hot (amplitude 0.29997 V); at tt, ss_cold and ss_hot ngspice stops the run with timestep too small on a clock edge (at 35, 65 and 319 us) | pending |
| demodulated amplitude error, tt | at most 2 % | not measured, as above | pending |
| power at tt | at most 100 uW | 68.4 uW averaged from 80 us until the tt run stopped at 170 us (schematic, an earlier sign-off run with the sparse solver) | pending |
| ota1 DC gain | at least 60 dB | 64.6 dB worst (ss_hot), 72.5 dB best | met |
| ota1 DC gain, 5 mismatch samples at tt | at least 60 dB | 71.8 dB worst | met |
| resonator1 settling of a 300 mV step | at most 800 ns | 267 ns (tt), 318 ns (ss_cold), 500 ns (ss_hot), 360 ns (ff_hot) | met (at ss_cold from `signoff sim signoff/modulator.toml resonator1_step --corner ss_cold`, after the reconnection step moved to its own testbench) |
| resonator1 differential margin, p2 held | at least 55 deg | 73.1 deg worst (ff_hot) | met |
| resonator1 common-mode margin, p2 held | at least 55 deg | 50.2 deg at ss_hot (67.0 deg with the sparse solver), 71.1 to 73.6 deg elsewhere | missed, pending |
| resonator2 differential margin, p2 held | at least 55 deg | 69.7 deg worst (ff_hot) | met |
| resonator2 common-mode margin, p2 held | at least 55 deg | 40.2 deg (ss_hot), 54.3 deg (ff_hot), 58.2 deg (ss_cold), 60.2 deg (tt) | missed, pending |
| in-band input noise, an estimate | at most 40 uVrms | 37.3 uVrms worst (ff_hot) | met |
| model SNDR, model agreement, decimation filter | | not built yet | pending |

At ff_hot the whole run drew 82.0 uW, and the resonator outputs peaked at 0.60 V (y1) and 0.21 V (y2) differential, above the 0.4 V of the plan for y1.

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

At present ngspice stops the whole-modulator run with "timestep too small" on a
clock edge before the 160 cycles end, so `make modulator` fails and prints no
amplitude. The design notes list what was tried.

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
