# Nyanza

Nyanza is a 10.24 GBd NRZ receiver lane in IHP SG13G2, from the pad to a 64-bit word at 160 MHz. The data path is HBT CML on VCC = 2.5 V: an rsil 100 ohm termination, a two-stage emitter-degenerated CTLE, half-rate slicers with degenerated preamps and trim and threshold DACs, and a CML demux to 1:4 on each of three trees. CMOS 1:2 stages on VDD = 1.2 V bring it to sixteen data and eight error bits at 640 Mb/s. A CML phase interpolator, steered by a baud-rate Mueller-Muller CDR, places the sampling clock. Every block is a hand-written SPICE subcircuit on the kit's own devices.

```
 bench TX ── channel ── PADP/PADN ─ rx_term ─ ctle ─┬─ slicer_pair (even data + error, CK) ─┐
 PRBS7, 50 ohm        RLGC +       200 fF   100 ohm │                                        │
 25 ps edges          connector    each side        └─ slicer (odd data, CKB) ──────────────┤
                                                                                           │
 bench I/Q 5.12 GHz ── pi ── clkbuf ── CK/CKB    cml demux 1:2, 1:2 (three trees) ◄────────┘
                                  │              12 x cml2cmos ── cmos demux 1:2 ── 16 data + 8 error at 640 Mb/s
                                  └── cml ÷2 ÷2 ── cml2cmos_clk ── cmos ÷2 ── clk640
```

## Status

Every block of the data and clock path exists as transistors, and the whole transistor lane carries PRBS7 from the bench transmitter, 800 mVppd differential into a matched 100 ohm load (1.6 V open circuit, 50 ohm a side), through the channel and pads to the CMOS 1:16 outputs with no error at tt, ss, ff and ss_cold. The lane bench starts the lane from a power-up transient, because the whole lane has no DC operating point in ngspice (see the design notes, Lane start). The logic is built in SystemVerilog and passes its cocotb bench around the model (see the document Lane logic). The lane takes its codes from the logic: the lane bench runs the RTL on the model at 0 ppm, each slicer at its nominal offset from its own block run at the same corner, and the transistor lane runs with the PI, dlev and trim codes that the logic holds once ready.

The model bench is part of the sign-off run. It builds the statistical eye from the corner's own block runs, runs the logic on it at +300 and -300 ppm, and reads the timing margin at 1e-12 each side of the locked phase. The CDR loop votes a clk160 cycle sooner than before, tracks with smaller gains once locked, and holds the lock about 8 ps after the Mueller-Muller zero through a programmable vote bias, so the early margin, which missed at ss, now holds with room. The CTLE's input pairs are built from matched units, which brought the calibration pairs' difference from 7.3 to 2.0 mV at tt, and the slicer's trim range now covers its offset before trim at every corner. The CMOS latches pass their data through transmission gates, so no node floats past a rail for half a clock period. The slicer pair, the even data and the error slicer on one input and one clock wire, is drawn from the kit's own device cells (`make layout`), passes DRC and LVS in `signoff run signoff/slicer_pair.toml`, and every bench of the lane's configuration that holds it simulates its extracted netlist. The model takes the pair's offset, steps and aperture from the extracted pair's own block run, and the odd slicer's aperture from its schematic. The flow is not built yet, and `signoff/pending` lists it with every row that is not met.

## Results

The lane and the model simulate the slicer pair's extracted netlist. The figures below come from `signoff run signoff/nyanza.toml` in `.ci/run` on a clean clone of commit 1ef2d4b, which ran whole and ended SIGNOFF OPEN, with only the flow rows and the PI thermometer cell fault open (`signoff/pending`). The lane figures come from the transistor lane with the extracted slicer pair and every other block on its schematic, run with the codes that the logic found on the model at the same corner. The model's figures are estimates from the corner's own block runs, which take the even and error slicers' figures from the extracted pair. Block figures are in the datasheet, each with the bench that made it.

| Figure | tt | ss | ff | ss_cold | Limit | Source |
|---|---|---|---|---|---|---|
| PRBS7 errors through pads, channel and lane, of 128 bits | 0 | 0 | 0 | 0 | 0, at least 127 bits | extracted pair |
| error outputs against the slicer input about dlev, mismatches | 0 of 49 | 0 of 53 | 0 of 44 | 0 of 51 | counted in the errors | extracted pair |
| eye height at the slicer input | 97.1 mV | 96.1 mV | 82.6 mV | 89.6 mV | 60 mV at ss and ss_cold | extracted pair |
| model against transistor eye height | 3.1 % | 0.03 % | 2.5 % | 0.44 % | 20 % | model and extracted pair |
| energy per bit, both supplies | 11.28 pJ | 9.85 pJ | 13.02 pJ | 9.23 pJ | 12 pJ at tt | extracted pair |
| lock at +300 and -300 ppm | both | both | both | both | locked | model |
| timing margin before the locked phase, at 1e-12 | 0.229 UI | 0.253 UI | 0.199 UI | 0.240 UI | 0.12 UI at ss and ss_cold | model |
| timing margin after the locked phase, at 1e-12 | 0.314 UI | 0.233 UI | 0.372 UI | 0.243 UI | 0.12 UI at ss and ss_cold | model |
| sinusoidal jitter at 10 MHz tolerated | 0.50 UIpp | 0.40 UIpp | 0.46 UIpp | 0.46 UIpp | 0.15 UIpp (stretch) | model |
| slicer offset after trim through the CTLE's calibration path, worst of 20 mismatch samples | 4.41 mV | 2.64 mV (a) | 3.73 mV (a) | 2.50 mV (a) | 8 mV | schematic odd slicer |
| differential return loss, 10 MHz to 5.12 GHz | 14.80 dB | 11.20 dB | 12.82 dB | 14.98 dB | 10 dB | schematic |
| slicer pair sensitivity, alternating sign at 5.12 GHz | 0.61 mV | 1.55 mV | 0.35 mV | 1.07 mV | 5 mV | extracted pair (b) |

The slicer figures marked (a) come from `make slicer-corners` on commit df661b6, since the sign-off run holds the mismatch row at tt only, and the slicer bench measures the odd slicer, which is not drawn. The sensitivity (b) comes from `signoff run signoff/slicer_pair.toml` in the same `.ci/run`, which ended SIGNOFF PASS with drc, lvs, pex, the row at four corners and its layout fault. In the run of 1ef2d4b the termination at half width (rl), the Mueller-Muller vote's sign and the trim decision's sense (logic bench) were caught, and the PI thermometer cell fault moved no locked row. The model takes the residual that the logic's trim leaves as the slicer's threshold, as the trim DAC sets it; against the run of commit 95ed174, where the model took it with the opposite sign, the early margin moved from 0.234 to 0.229 UI at tt and from 0.239 to 0.240 UI at ss_cold. In the model bench's block run of the same run, the extracted pair's slicers sample 7.6 ps earlier than the odd slicer on its schematic at tt (aperture -24.6 against -16.9 ps), which the model carries, and we have not yet separated that from the pair's other changes. The energy at ff is above 12 pJ, which the specification holds at tt only.

| Figure | Value | Limit | Source |
|---|---|---|---|
| channel insertion loss at 5.12 GHz | 14.13 dB | 14.0 to 14.3 dB | channel model |
| channel ladder against the vector fit, to 15 GHz | 0.243 dB | 0.5 dB | channel model |
| channel pulse against the inverse FFT of S21 | 0.664 % | 3 % | channel model |
| logic bench around the model | 11 cases, 0 failures, 0 unknown outputs after reset | 0 failures | RTL in Icarus |

![Eye at the slicer input, tt](doc/img/lane_eye_tt.png)

The eye above is drawn by `make lane-plot` (`python3 -m nyanza.lane --corner tt --plot`) from its own run of the lane bench at tt on commit 1f74c0d (eye 97.4 mV, 0 errors in 128 bits, PI code 101 at a 4 ps step).

![Channel loss](doc/img/channel_loss.png)

## Commands

On a fresh machine with the kit and the tools installed, from the repository root:

```
python3 -m pip install -r requirements.txt && make test     # unit tests and the logic's synthesis check
python3 -m pip install -r requirements.txt && make lane     # the lane bench at tt, through signoff
```

`make layout` draws the slicer pair into `build/layout/slicer_pair.gds`, `make layout-plot` redraws `doc/img/slicer_pair_layout.png`, and `make pair CORNER=ss` runs the pair's sensitivity bench on its extracted netlist. `make logic` runs the logic's cocotb bench in Icarus, `make logic-plot` also redraws `doc/img/training.png`, and `make logic-synth` checks the RTL through Yosys for latches and undriven or multiply driven nets.

`make lane CORNER=ss` runs the lane bench at another corner, and `make lane-plot` runs it outside signoff and redraws `doc/img/lane_eye_tt.png`. With the extracted pair a lane run took 23.6, 24.9, 34.4 and 27.1 CPU minutes at tt, ss, ff and ss_cold and a model bench run 14.5, 17.0, 21.9 and 17.8 (the clean-clone run of commit 1ef2d4b), against budgets of 22 and 8 (`signoff/pending`, lane_cpu and model_cpu). `make slicer CORNER=ss` runs the slicer's mismatch row at one corner, `make slicer-corners` runs it at ss, ff and ss_cold, `make model CORNER=tt` runs the model bench outside signoff, and `make pi-table-check CORNER=tt` compares the model's PI table from two quadrants with the whole table.

Runs outside CI: `make bias-start` starts the bias block from its supplies alone at every corner, `python3 -m nyanza.settle --corner ss_cold` starts the front end from empty board capacitors, and `make crossed` runs each block's shortest bench at three crossings of the specification's ranges. Their results are in the design notes.

`make NAME CORNER=ss` runs one block bench from `benches/` (for example `make ctle_ac`, `make pi_phase`, `make div_demux_op CORNER=ss_cold`). `make channel-plot` redraws the channel plot.

## Sign-off

The project needs the `signoff` command, which runs every bench at every corner of `signoff/nyanza.limits.toml` (an unchanged copy of the locked limits) and judges each row. Only a run whose last line reads SIGNOFF PASS is signed off. A run that ends SIGNOFF OPEN has every failure listed in `signoff/pending`, which CI prints with the rows, parts and faults that are not built yet.

`.ci/run` installs the Python packages into a local venv, runs the tests, prints `signoff/pending` and runs `signoff run` on each configuration in `signoff/`. On a clean clone of commit 0a06cb3, with the schematic pair, it took 24.6 minutes wall on an 8-core machine and 111 CPU minutes, against budgets of 170 for the sign-off run and 180 for the whole of `.ci/run`. On a clean clone of commit 1ef2d4b, with the extracted pair, it took 52.4 minutes wall on an 8-core machine, 34.5 of them in the spec group of `signoff/nyanza.toml` and 15.5 in its faults, and its lane and model runs alone took 181 CPU minutes, over the 170 planned for the whole sign-off run (`signoff/pending`, ci_time). `signoff run signoff/slicer_pair.toml` signs off the drawn pair on its own.

## Layout of the repository

| Folder | Contents |
|---|---|
| `analog/` | one block a file; `rx_lane.sp`, `cml_div2.sp`, `cml_demux2.sp`, `cmos_demux2.sp` and `cmos_div2.sp` are levels above the leaf cells |
| `layout/` | the slicer pair's layout script, its plot and a side-by-side check of the schematic and extracted pair |
| `benches/` | ngspice decks: block benches, the rl row's deck and the lane's decks |
| `channel/` | the channel generator and its generated RLGC ladder |
| `nyanza/` | Python: runners, measurements, the model, the lane and model benches, the bit-order generator, the logic bench and its analog stand-in |
| `rtl/` | the logic in SystemVerilog, one module a file, with the generated bit-order table and the `logic-synth` make fragment |
| `tests/` | pytest; `tests/cases/` holds inputs written for the tests, `tests/logic/` the logic's cocotb cases and `tests/faults/` the planted bugs |
| `doc/` | datasheet, design review, design notes, plots |
| `signoff/` | configuration, locked limits copy, open list |
