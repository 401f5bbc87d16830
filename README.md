Sacora
======

Sacora is the calibrated front end of a 10-bit, 10 MS/s pipelined ADC on IHP SG13G2 at 1.2 V. Two 1.5-bit
stages each take one of three decisions and pass an amplified residue. Stage 2's residue and the four raw bits
go to the chip's back-end quantizer. At power-up the calibration logic measures each stage's digital weight
through the back end and then corrects every sample as Y = W1·D1 + W2·D2 + B.

Each stage is a flip-around MDAC (Cs = Cf on cap_cmim, complementary bottom-plate switches) around a fully
differential two-stage opamp with pseudo-cascode compensation: the first-stage NMOS load is a cascode over a
triode device with both gates on one bias, VBN, and Cc runs from each output to the node between them. The
input pair carries cross-coupled neutralization capacitors. Two StrongARM comparators with
switched-capacitor thresholds at ±Vref/4 decide each stage. Stage 2 is stage 1 scaled by half. Each MDAC
brings its feedback and common-mode loops out on pairs of pins that the stage joins, so that the loop-gain
bench can cut them. The stage-1 MDAC is drawn in Magic, and every bench simulates its extraction. The other
blocks are schematics with estimated wire loads. A real-number SystemVerilog model of both stages and the back
end takes its parameters from block simulations on transistors at each corner and converts a sine near
Nyquist for the SNDR row. The calibration logic is checked around that model by a self-checking testbench
and a reset test in Icarus, and goes through the PDK's stock OpenROAD flow at slow and fast corners.
`doc/datasheet.rst` gives the pins, operating conditions, calibration sequence and every row at every
corner.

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

The stage-1 MDAC is simulated from its extracted layout (Magic's capacitance-only extraction with the fingers
joined), and every other block from its schematic with estimated wire loads. The SNDR rows come from the
real-number model with each corner's parameters, and its noise is an estimate. Every figure below was made by
the whole run of `signoff run signoff/sacora.toml` that `make test` started in a clean clone of commit 4bdb85b
under `.ci/run` with an empty HOME, on 8 cores, which ended in SIGNOFF PASS. The clean-clone runs of 80a24fb
and of 430f01e (on a slower machine), the same circuit and benches, gave the same figures in every row, and
that of a60fd81, with the comparator fault still judged at every corner and no sndr_tt row, every other figure
to the digits shown. Rows that are not met stand in `signoff/pending`. `doc/datasheet.rst` gives the same
table with each row's source.

| Row | Limit | tt | ss_cold | ss_hot | ff_hot | Status |
| --- | --- | --- | --- | --- | --- | --- |
| Calibrated error, typical (function_tt) | at most 1.0 LSB | 0.055 LSB | | | | met |
| Calibrated error, every corner | at most 1.0 LSB | 0.055 LSB | 0.070 LSB | 0.070 LSB | 0.075 LSB | met, stage 1 extracted |
| Stage-1 weight error, against stage 2's gain times stage 1's DAC step | at most 0.1 % | 0.046 % | 0.058 % | 0.046 % | 0.015 % | met |
| Stage-2 weight error, against stage 2's DAC step | at most 0.1 % | 0.051 % | 0.044 % | 0.031 % | 0.004 % | met |
| Stage-1 gain error (reported) | none | -0.31 % | -0.33 % | -0.42 % | -0.37 % | |
| Stage-2 gain error (reported) | none | -0.25 % | -0.26 % | -0.37 % | -0.31 % | |
| Residue 40 ns into the amplify phase | at most 0.5 mV | 0.0011 mV | 0.0082 mV | 0.016 mV | 0.0005 mV | met, stage 1 extracted |
| Stage-1 phase margin | at least 60 deg | 86.7 | 87.6 | 87.7 | 84.2 | met, stage 1 extracted |
| Stage-2 phase margin | at least 60 deg | 89.0 | 89.8 | 89.9 | 86.9 | met |
| Common-mode phase margin | at least 60 deg | 96.8 | 89.7 | 96.5 | 103.4 | met, stage 1 extracted |
| Start-up of the output common mode | at most 2000 ns | 1400 ns | 1400 ns | 1300 ns | 1500 ns | met, stage 1 extracted |
| Untrimmed offset of stage 1 alone, 30 samples | at most 6 mV | 2.56 mV worst | | | | met |
| Comparator threshold error, 30 samples | at most 40 mV | | 13.5 mV worst | | | met |
| Power at 10 MS/s | at most 3.0 mW | 1.93 mW | | | | met |
| Model's stage-2 residue against the transistors' | at most 1.5 mV | 0.031 mV | 0.075 mV | 0.097 mV | 0.101 mV | met, stage 1 extracted |
| SNDR near Nyquist (model) | at least 57 dB | 59.13 dB | 58.00 dB | 58.80 dB | 58.99 dB | met, noise estimated |
| SNDR, stretch (model) | at least 59 dB | 59.13 dB | 58.00 dB | 58.80 dB | 58.99 dB | met at tt only |
| Calibrated error, stretch | at most 0.6 LSB | 0.055 LSB | 0.070 LSB | 0.070 LSB | 0.075 LSB | met |
| Logic bench around the model: failed checks / checks made | 0 / at least 100 | 0 / 695 | | | | met (RTL) |
| Output bits unknown after reset | at most 0 | 0 | | | | met (RTL) |
| Flow: routing violations | at most 0 | 0 | | | | met (routed logic) |
| Flow: worst setup / hold slack, slow and fast corners, 5 % derate | at least 0 ns | 28.7 / 0.11 ns | | | | met (routed logic) |
| Flow: derate | at least 5 % | 5 % | | | | met |
| SNDR near Nyquist at tt, for the comparator fault (own row, model) | at least 57 dB | 59.13 dB | | | | met, noise estimated |
| Stage-1 weight error, calibrated with a -1 dBFS sine on the input (own row) | at most 0.1 % | 0.031 % | | | | met, stage 1 extracted |
| Stage-2 weight error, calibrated with that sine (own row) | at most 0.1 % | 0.051 % | | | | met, stage 1 extracted |
| Calibrated error with those weights (own row) | at most 1.0 LSB | 0.071 LSB | | | | met, stage 1 extracted |

The offset row is stage 1's, with D1 forced to 0. Stage 2's offset, half its own value at the input, is not
included. The last four rows are the project's own. The SNDR at tt is the row on which the planted comparator
fault is judged. For the other three, convert lets the logic calibrate once more at tt from power-up with a
-1 dBFS sine at 4.375 MHz on VINP and VINN (phase 90 degrees), and corrects the ramp with the weights that it
sets.

The loop gains are measured by double injection at pins that each MDAC brings out for the purpose, with stage
2 or the stage-3 network as load. The drawn MDAC alone passes `signoff run signoff/sacora_mdac1.toml` in the
same run: no DRC violation, 162 devices and 34 ports matched by LVS, and 5.0 fF between the wiring
capacitances of the two summing nodes (110.0 and 104.9 fF, at most 10 fF apart). Crossings of the corners
outside the locked four are in `doc/corners.rst`. The model's own comparators decided as the transistors did
at every ramp point of every corner (decision_mismatches = 0). All four planted faults were caught: the
crossed OTA2 Miller capacitor (8.45 degrees of stage-2 margin at ff_hot), the missing Via4 under a Cf unit
(LVS of sacora_mdac1), the stage-2 comparator wired with the other's reference order (SNDR 36.7 dB at tt),
and the weight divided by N instead of 2N (400 of the logic bench's 695 checks failed). The start-up bench
reads each common mode where the next stage or the back end holds it, and the crossings at ff and tt, 1.14
V and 105 C settle in 1400 and 1350 ns (`doc/corners.rst`). The calibration logic routes to 2498 cells
(27,648 um²) on a 300 x 300 um die (`doc/flow.rst`).

### CPU time

| Run | CPU time |
| --- | --- |
| convert, one corner: the ramp (180 cycles, one ngspice thread with Icarus in the same process) | 516 to 549 s |
| convert, one corner: block simulations for the model before the ramp | 29 to 32 s |
| convert at tt: the calibration under the sine (49 cycles) | 142 s |
| model bench, one corner (block simulations, calibration and the spectrum in Icarus) | 35 to 43 s |
| flow of the calibration logic (one OpenROAD thread) | 223 s |
| offset, 30 samples at tt | 127 s |
| threshold, 30 samples at ss_cold | 95 s |
| startup, one corner | 61 to 69 s |
| power at tt | 99 s |
| settle, one corner | 19 to 21 s |
| loopgain, one corner | 5 to 10 s |
| logic bench around the model | 6 s |
| reset test | under 0.1 s |
| faults: loopgain at four corners, the model bench at tt, and the logic bench | 48 s wall on 8 cores |
| Whole `.ci/run` | 60.9 CPU-minutes (3612 s user, 41 s system), 13.4 minutes on 8 cores |

The convert, model, flow and logic figures are the benches' own `cpu_s`, `cpu_blocks_s` and `cpu_busy_s` in
the clean-clone run of commit 4bdb85b, and the others the wall time of each ngspice run (one thread) in the
same run, which shared the 8 cores with up to seven other runs. The whole run stays under the 150 CPU-minutes
that a 2-core machine can carry within CI's 120 minutes, and the flow under the plan's 6 CPU-minutes. The run
of 80a24fb took 63.9 CPU-minutes on the same machine. The host's speed matters more than any one bench. The
clean-clone run of 430f01e, the same circuit and benches, took 173 CPU-minutes (10255 s user, 100 s system) on
the slower machine of the earlier runs, with convert's ramp at 1508 to 1609 s a corner and the flow at 699 s,
and a host of that speed would take CI over the budget. The calibration under the sine is paid for by the
comparator fault's rerun at tt alone (about 270 s on that machine), the power bench's shorter run (about 60 s)
and convert's ramp stopping a cycle sooner (about 30 s). convert got cheaper through KLU, a 2 ns largest step
and one sample per forced decision during calibration, with the same digital weights and decisions at every
corner (`doc/design_failures.rst`, "Whole-circuit simulation ten times slower than planned").

The design notes in `doc/` give the details: `layout.rst` (the drawn MDAC, its extraction and the joined
fingers), `design_review.rst` (the review's failing cases and the runs that cover them),
`design_failures.rst`, `model.rst` (the real-number model, its parameters and the model bench),
`ota_gain.rst` (opamp sizes, gain against output level, the gain error's split, noise), `comparator.rst`,
`clocks.rst`, `sampling.rst` (tracking delay of the stage-1 input switches), `corners.rst` (crossed
corners) and `flow.rst` (the calibration logic through OpenROAD). `datasheet.rst` is the datasheet.

## Set-up and use

The EDA tools (ngspice 45, Icarus Verilog, xschem, Magic, OpenROAD, Yosys, signoff), OpenROAD-flow-scripts
under `FLOW_HOME` (by default `/opt/orfs/flow`) and the IHP SG13G2 PDK under `PDK_ROOT` come with the machine
image. Two commands do the rest on a fresh machine:

| Command | What it does |
| --- | --- |
| `make convert` | The main job: installs the Python packages, builds the netlists and the logic, and runs the whole front end on transistors at tt, powering up, calibrating and converting the ramp, and calibrating once more with a sine on the input |
| `make test` | The tests: measurement and logic tests (pytest), then `signoff run` on `signoff/sacora_mdac1.toml` and `signoff/sacora.toml`, then prints `signoff/pending` |

CI runs `.ci/run`, which installs its packages and calls `make test`. The Python packages (pytest, NumPy
and matplotlib) come from PyPI through `make setup`.

Other targets run parts by hand: `make logic` (the logic's testbench and reset test), `make flow` (the
OpenROAD flow of the logic), `make model-records` (the model's code-density and long-spectrum records at
the four corners, `doc/model.rst`), `make convert-busy` (convert at tt with the calibration under the sine at 0
and 90 degrees), `make plots` (the datasheet's plots from a run's folders) and the design records in
`mk/records.mk` and `mk/ota.mk`.

`make convert` takes about 12 minutes of CPU on the machine of the run above. It first runs the model's block
simulations at tt (half a minute), then a calibration from power-up with a -1 dBFS sine on the input (about
2.5 minutes), then the transistor ramp. While ngspice runs it prints the simulated clock cycle every 20 cycles
(`convert: cycle 120 of 180 (ramp)`), and at the end the bench's figures (cal_error_lsb, the weight and gain
errors, the digital and direct weights, model_match_mv and decision_mismatches, the busy_ figures of the
calibration under the sine, cpu_s and cpu_busy_s) and one line per row judged at tt. It exits non-zero when
any row at tt is missed or has no figure.

## Layout

`make layout` draws the stage-1 MDAC with `layout/sacora_mdac1.tcl` in Magic and writes
`build/layout/sacora_mdac1.gds`, the netlist that LVS compares it with, and the extraction that the benches
simulate (Magic's, with each transistor's fingers joined into one device by `sacora/merge.py`).
`signoff run signoff/sacora_mdac1.toml` judges the drawn cell alone: the kit's DRC deck, LVS,
capacitance-only extraction and the balance of the two summing nodes. `doc/layout.rst` describes the
floorplan and the extracted figures, and `doc/sacora_mdac1.png` (written by `make layout-plot`) shows the cell.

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
| `layout/` | Magic Tcl scripts of the stage-1 MDAC and its parts, and the PNG writer |
| `rtl/` | Calibration logic |
| `flow/` | Configuration, constraints and hooks of the OpenROAD flow of the calibration logic |
| `model/` | Real-number model of one stage and of both stages with the back end |
| `benches/` | ngspice decks (the locked rows' benches and the model's block decks), the stage-3 load, the cosimulation wrapper, the model's testbench, and the logic's self-checking testbench and reset test |
| `sacora/` | Measurement code, the convert, model, logic and flow benches, the model's long records and the datasheet plots |
| `mk/` | Make targets of the design records, the flow and the plots |
| `tests/` | Tests of the measurements and of the logic, their inputs in `tests/cases/`, and the planted faults in `tests/faults/` |
| `doc/` | Design notes, records and the design review |
