# jestile

jestile builds calibrated 5-bit weak-inversion current DACs (mini-DACs) for the SKY130 kit, each a pair of W-2W
MOS current-splitting ladders in which a calibration ladder sets the gain of an output ladder. The Python package
sizes the ladders, draws them with `klayout.db`, writes their SPICE netlists from the same placement data, and hands
both to `signoff`.

## Set-up and use

On a fresh machine of the project's kind, from the repository root:

    make        # builds every layout and netlist into build/ and runs signoff run signoff/dac5.toml
    make test   # runs the tests

`make` needs `python3 -m pip install -e ".[test]"` first (numpy, klayout and pytest), which `.ci/run` does. The
build needs `PDK_ROOT` pointing at the folder that holds `sky130A`.

A whole `.ci/run` on a clean clone of commit 9fb4375, pinned to two cores with `taskset -c 0,1`, took 1 min 17 s
on 2026-12-23, of which the tests took 41 s; the CI limit is 60 minutes.

The project needs the machine's sign-off command, `signoff` (read `signoff help`). It runs the kit's DRC in KLayout
and Magic, LVS in netgen, extraction in Magic, and our benches on the extracted netlists over the corners and
mismatch samples of the locked specification. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN`
means that everything that failed is on the open list `signoff/pending`, which CI prints.

## What is built

The first cell is `digimos5`, one cascoded 5-bit ladder with its switches. It is drawn from `configs/coarse.toml`,
whose sizes the sizing study computes from the kit (`doc/sizing.md`); `configs/fine-trim.toml` is written by the
same study, but no fine-trim cell is built yet.

| Device | Size | Count |
|---|---|---|
| ladder unit (shunt) | W = L = 6 um as two fingers of 3 um | 6 (five branches and the termination) |
| series element | two units of 0.84 x 6 um, each two fingers | 4 |
| cascode unit | W = 0.5 um, L = 1 um, gate VCAS | 16, 8, 4, 2, 1 on the branches, 1 on the termination |
| switch | W = 0.42 um, L = 0.5 um | one pair a branch |
| dummy | one finger at each row end, source and drain on VSS | 2 a row |

| Port | Direction | Meaning |
|---|---|---|
| D | output | destination of the selected branches |
| DUMP | supply | destination of the deselected branches |
| T | output | termination current, through its own cascode |
| G | bias | common gate of every ladder device |
| VCAS | bias | cascode gate |
| VSS | ground | ladder source node, guard ring and substrate |
| B4 to B0 | digital input | code, B4 steers the weight-16 branch to D |
| BB4 to BB0 | digital input | complement of the code, steers a branch to DUMP |

The tiler packs the ladder units into rows of at most eight fingers, and the cascodes and switch pairs into one
driver row below them. Each row has a poly comb on its gate net (or one contact a gate for the switches), met2
tracks along the row, and a met1 spine on the right that joins the rows. A P+ guard ring with tap straps between
rows surrounds the cell, so no diffusion lies more than 10 um from a tap. `python -m jestile build
configs/coarse.toml` writes `build/gds/digimos5.gds` and `build/netlist/digimos5.spice`.

The bench `benches/uncalibrated.sp` biases the digi-MOS from a diode-connected reference of 32 units, as the seed
paper biased its array, with VCAS at 0.74 V, and prints the staircase in percent of the full scale `ifs`. Its stretch row
`uncalibrated_spread` is measured in CI on the extracted netlist at tt with 30 samples.

## Own checks and faults

`python -m jestile.layout.ring_check configs/coarse.toml build/gds/digimos5.gds` (run by `make`) checks that the
drawn P+ guard ring is one closed band of tap under P+ implant, that its li and met1 straps each run all the way
round, and that every tap segment of the placement is present and contacted to both. It exits with 1 when the ring
is open or incomplete and with 2 when it cannot run (no configuration, no layout, a garbled file). Signoff cannot
see these faults, because the other taps still hold the substrate in LVS, and a gap in the implant or a strap break
with its contacts left out passes the kit's DRC.

`python -m jestile.fom build/signoff/dac5` (from the repository root) reads every mismatch sample of a run's
staircase bench and prints the bits, the worst code and the worst seed of each corner. It takes the corners and the
sample counts from the rows of the locked limits that name the figure (`--limits`), and refuses a run with a sample
folder it cannot place, a corner short of samples, a log that holds an ngspice error or does not reach ngspice's
closing line, a value not in ngspice's number form, or a full-scale mean more than a factor of two from the full
scale. `--bench uncalibrated` reads the uncalibrated bench.

Four faults are planted by `signoff run` in a copy of the project, as patches in `tests/faults/`:

| Fault | Patch | Must fail |
|---|---|---|
| branch short | branch drains d1 and d2 joined by a drawn via and stub in the driver row | `lvs` |
| ring tap removed | the third tap segment of the guard ring left out of the drawing | the ring check |
| ring implant gap | 1 um of the ring's P+ implant left out across its right side, between two tap contacts | the ring check |
| ring strap break | 1 um of the ring's li and met1 strap left out across its right side, with the contacts under it | the ring check |

`make test` prints every listed miss with its reason. A listed miss is a test marked as an expected failure
(strict, so it fails CI once it starts to pass): a case that the project keeps although it fails today.

## Figures

| Figure | Value | Run |
|---|---|---|
| digimos5 bounding box | 2414.5 um2 | `signoff run signoff/dac5.toml`, figure `digimos5.area_um2` |
| uncalibrated spread at full scale (sigma/mean) | 0.0091 | the same run, `spec.uncalibrated_spread`, tt, 30 samples |
| extracted wiring capacitance | 299 fF | the same run, `digimos5.wiring_fF` |

The bounding box is larger than the plan's budget, which counts about 1800 um2 for a whole dac5 with both ladders.
The driver row's routing channel holds fifteen tracks, and the shorter ladder rows leave space unused. The layout
has to be packed more tightly before dac5 can meet its 2500 um2 row.

## Studies

Each study prints its tables; the reports give every figure with the command that made it.

| Study | Command | Report |
|---|---|---|
| precision figure of merit of a run's staircases | `python -m jestile.fom build/signoff/dac5` | printed only; the staircase bench that feeds it is not written yet, and `--bench uncalibrated` gives 4.21 bits at tt (30 samples) for the uncalibrated digi-MOS on the run of the Figures table |
| ladder mismatch Monte Carlo, MOS and resistor ladders, 3 to 9 bits | `python -m jestile.ladder` | `doc/ladder_mc.md` |
| kit constants, one unit at each corner, unit-pair Monte Carlo | `python -m jestile.sizing --monte-carlo` | `doc/sizing.md` |
| VCAS, calibration unit width, reference current and words | `python -m jestile.study.bias` | `doc/sizing.md` |
| output unit, series factor, margins, bits, DNL against full scale | `python -m jestile.study.sizing_study ...` (full command in the report) | `doc/sizing.md` |
| the series factor under both source laws | `python -m jestile.study.source_law`, `ngspice -b benches/source_law.sp` | `doc/design_review.rst`, case S1 |

The sizing gives an output unit of W = L = 6 um, a series factor of 0.84, a calibration unit of 4 x 6 um, VCAS
of 0.74 V and reference currents of 55.35 nA (coarse) and 49.20 nA (fine-trim) at 100 nA full scale, with expected
precisions of 3.84 to 3.90 bits (coarse) and 4.48 to 4.59 bits (fine-trim) over the three corners (runs S and B of
`doc/sizing.md`). The series factor cancels a split of the kit's own source law; under the symmetric weak-inversion
law it would give a step of +1.65 LSB from 15 to 16 (run S). No simulation can settle which law silicon follows,
so this stays an open item.

`pip install -e ".[plot]"` adds matplotlib for `python -m jestile.study.ladder_mc_plot`, which draws
`doc/ladder_mc.png`.

## Open items

Everything not built yet, and every figure not met, is listed in `signoff/pending`. No release is cut while it
holds a row.
