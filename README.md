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

RESULTS_TABLE

## Set-up and use

The EDA tools (ngspice 45, Icarus Verilog, xschem, signoff) and the IHP SG13G2 PDK under `PDK_ROOT` come
with the machine image. Two commands do the rest on a fresh machine:

| Command | What it does |
| --- | --- |
| `make convert` | The main job: installs the Python packages, builds the netlists and the logic, and runs the whole front end on transistors at tt, calibrating and converting the ramp |
| `make test` | The tests: measurement and logic tests (pytest), then `signoff run signoff/sacora.toml`, then prints `signoff/pending` |

CI runs `.ci/run`, which installs its packages and calls `make test`.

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
