Sacora
======

Sacora is the calibrated front end of a 10-bit, 10 MS/s pipelined ADC on IHP SG13G2 at 1.2 V. Two 1.5-bit
stages each take one of three decisions and pass an amplified residue. Stage 2's residue and the four raw bits
go to the chip's back-end quantizer. At power-up the calibration logic measures each stage's digital weight
through the back end and then corrects every sample as Y = W1·D1 + W2·D2 + B.

Each stage is a flip-around MDAC (Cs = Cf on cap_cmim, complementary bottom-plate switches at L = 0.3 um)
around a fully differential two-stage opamp with pseudo-cascode compensation: the first-stage NMOS load is a
cascode over a triode device with both gates on one bias, VBN, and Cc runs from each output to the node
between them. Two StrongARM comparators with switched-capacitor thresholds at ±Vref/4 decide each stage.
Stage 2 is stage 1 scaled by half.

```
VINP/VINN ──► STAGE 1 ──res1──► STAGE 2 ──res2──► back-end quantizer (12 b)
              MDAC1, 2 CMP,    │  MDAC2, 2 CMP,    │                 │ B[11:0]
              DEC1             │  DEC2             │                 │
                 │ D1[1:0]     │     │ D2[1:0]     └─► stage-3 load  │
                 ▼                   ▼                               ▼
             ┌───────────── calibration logic (SystemVerilog) ─────────────┐
             │ CALHOLD, F1EN/F1D, F2EN/F2D ──► stages   Y, DOUT, W1, W2, READY │
             └──────────────────────────────────────────────────────────────┘
CLK ──► CLKGEN (sg13g2 cells) ──► phases    IBIAS ──► BIAS (cascoded mirror)
```

## Results

Every figure below comes from the schematic (no block is extracted yet) and was made by the whole run of
`signoff run signoff/sacora.toml` that `make test` starts, on this machine (8 cores). Rows that are not met
stand in `signoff/pending` with their figure.

| Row | Limit | tt | ss_cold | ss_hot | ff_hot | Status |
| --- | --- | --- | --- | --- | --- | --- |
| Calibrated error, typical (function_tt) | at most 1.0 LSB | 0.099 LSB | | | | met |
| Calibrated error, every corner | at most 1.0 LSB | 0.099 LSB | no run: operating point failed | 0.131 LSB | 0.102 LSB | pending |
| Stage-1 weight error | at most 0.1 % | 0.20 % | no run | 0.23 % | 0.14 % | pending |
| Stage-2 weight error | at most 0.1 % | 0.17 % | no run | 0.19 % | 0.102 % | pending |
| Stage-1 gain error (reported) | none | -0.63 % | no run | -0.90 % | -0.84 % | |
| Stage-2 gain error (reported) | none | -0.64 % | no run | -0.91 % | -0.85 % | |
| Residue 40 ns into the amplify phase | at most 0.5 mV | 0.30 mV | 0.17 mV | 1.11 mV | 0.37 mV | pending |
| Stage-1 phase margin | at least 60 deg | 80.5 | 83.7 | 83.5 | 75.3 | met |
| Stage-2 phase margin | at least 60 deg | 79.2 | 82.8 | 82.1 | 73.7 | met |
| Common-mode phase margin | at least 60 deg | 112.0 | 110.4 | 113.5 | 109.1 | met |
| Start-up of the output common mode | at most 2000 ns | not settled (0.615 V at 2.9 us) | 1901 ns | run stopped (time step) | not settled (0.623 V at 2.9 us) | pending |
| Untrimmed offset, 30 samples | at most 6 mV | 7.21 mV worst | | | | pending |
| Comparator threshold error, 30 samples | at most 40 mV | | 64.1 mV worst | | | pending |
| Power at 10 MS/s | at most 3.0 mW | 1.94 mW | | | | met |
| Model match, SNDR, logic bench, reset test, flow | | | | | | not built yet |

The convert bench took 3147 s of CPU at tt (one ngspice thread with Icarus in the same process, 211
clock cycles: 32 of start-up, 42 of calibration, the 128-point ramp and its pipeline delay). A whole run of
`.ci/run` on a fresh clone took 55 minutes on 8 cores.

The design notes in `doc/` give the details: `design_review.rst` (the review's failing cases and the runs
that cover them), `design_failures.rst`, `ota_gain.rst` (opamp sizes, gain against output level, loop
gain), `comparator.rst`, `clocks.rst` and `sampling.rst` (tracking delay of the stage-1 input switches).

## Set-up and use

The EDA tools (ngspice 45, Icarus Verilog, xschem, signoff) and the IHP SG13G2 PDK under `PDK_ROOT` come
with the machine image. Two commands do the rest on a fresh machine:

| Command | What it does |
| --- | --- |
| `make convert` | The main job: installs the Python packages, builds the netlists and the logic, and runs the whole front end on transistors at tt, powering up, calibrating and converting the ramp |
| `make test` | The tests: measurement and logic tests (pytest), then `signoff run signoff/sacora.toml`, then prints `signoff/pending` |

CI runs `.ci/run`, which installs its packages and calls `make test`.

`make convert` takes about half an hour of CPU. While ngspice runs it prints the simulated clock cycle every
20 cycles (`convert: cycle 120 of 211 (ramp)`), and at the end the bench's figures (cal_error_lsb, the weight
and gain errors, the digital and direct weights, cpu_s) and one line per row judged at tt. It exits
non-zero while any row at tt is missed or has no figure. Today that is always the case, because the
model_match row has no figure until the real-number model exists (it stands in `signoff/pending`), so make
ends with "Error 1" after printing the figures.

## Sign-off

The project needs the `signoff` command, which judges every row of the specification from the project's own
benches. Its last line is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every
failing item is listed in `signoff/pending`, which CI prints. The locked limits are copied unchanged to
`signoff/sacora.limits.toml`.

## Layout of the repository

| Folder | Contents |
| --- | --- |
| `xschem/` | Leaf cells: opamps, CMFB, bias, comparator, clock generator, decision logic |
| `spice/` | MDACs, stages and the front end |
| `rtl/` | Calibration logic |
| `benches/` | ngspice decks, the stage-3 load and the cosimulation wrapper |
| `sacora/` | Measurement code and the convert bench |
| `tests/` | Tests of the measurements and of the logic |
| `doc/` | Design notes, records and the design review |
