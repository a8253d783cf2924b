# jestile

jestile builds calibrated 5-bit weak-inversion current DACs (mini-DACs) for the SKY130 kit, each a pair of W-2W
MOS current-splitting ladders in which a calibration ladder sets the gain of an output ladder. The Python package
sizes the ladders, draws them with `klayout.db`, writes their SPICE netlists from the same placement data, and hands
both to `signoff`.

## Set-up and use

On a fresh machine of the project's kind, from the repository root:

    make        # builds both variants into build/coarse and build/fine-trim, signs each off, checks the Verilog
                # models, writes the datasheets, runs the array
    make test   # runs the tests
    make array LADDERS=50 SEED=1   # the array experiment with the seed paper's 50 ladders

Each configuration in `configs/` is a variant of `dac5`: `coarse` (5-bit calibration ladder) and `fine-trim` (6-bit,
its first branch wired to `IREF`). `make VARIANT=fine-trim check-ring signoff` builds and signs off one of them;
signoff runs `signoff/dac5.toml -D variant=NAME` and leaves its reports in `build/signoff/dac5-NAME`. The
configuration includes `signoff/variants/NAME.toml`. The digi-MOS `digimos5` is drawn the same from both
configurations (`tests/test_placement.py` compares the two drawings), so it and its uncalibrated bench are signed
off in the coarse run only, and the fine-trim run notes the stretch row `uncalibrated_spread` as not measured.

`make` needs `python3 -m pip install -e ".[test,plot]"` first (numpy, klayout, pytest and matplotlib) and Icarus
Verilog (`iverilog`, `vvp`), which `.ci/run` installs. The
build needs `PDK_ROOT` pointing at the folder that holds `sky130A`.

The project's CI budget is 90 minutes on two cores, of which the two dac5 variants with their faults may take 50.
The `.ci/run` of commit 1ab5417 (the sense amplifier on its schematic added), on a clean clone pinned to two cores
with `taskset -c 0,1` while runs of other work used the machine's other six cores, took 40 min 13 s on 2026-12-25
(run C8): SIGNOFF PASS for both dac5 variants and SIGNOFF OPEN for the sense amplifier, whose rows wait for its
drawing. The `.ci/run` of commit d9e10d4 (the Verilog models and the datasheets), on a clean clone pinned to two cores with
`taskset -c 0,1` while runs of other work used the machine's other six cores, took 30 min 37 s on 2026-12-25 (run
C7), with SIGNOFF PASS for both variants. The sense amplifier's part, `make senseamp` on a clean clone of commit
0b8a142 pinned the same way, took 4 min 5 s (run S2 of `doc/senseamp.md`), against its budget of 12 minutes. The
`.ci/run` of commit e68bfac (the series trim), pinned the same way, took 29 min 40 s on 2026-12-24 (run
C6), with SIGNOFF PASS for both variants; that of commit 6c5225c (the routed wrappers) took 25 min 45 s (run C5). The parts are known from the earlier run C1, a whole `.ci/run` on
a clean clone of commit c55650d, pinned to two cores with `taskset -c 0,1` and alone on them, which took 43 min 9 s
on 2026-12-24. The coarse variant took 16 min 38 s with its build (benches 8 min 23 s,
faults 8 min 14 s), the fine-trim variant 15 min 19 s (benches 6 min 51 s, faults 8 min 26 s), the array experiment
of 20 ladders 8 min 8 s and the tests 2 min 51 s. Each variant runs 140 staircase runs, 3 compliance runs and 30 drift
runs, and the coarse variant also the 30 uncalibrated runs of `digimos5`. A staircase run reads at most 8 calibration
words and the 32 codes, 40 operating points at most where it read 64 before. The tt run of the staircase bench took
5.3 to 5.6 s of one core with the model load, against 12.2 to 13.1 s for the deck of commit 7a50fe9 on the same
extracted netlist (each run twice, one after the other, on one idle core, from the folders that
`signoff sim signoff/dac5.toml staircase --corner tt --samples 0` leaves).

The project needs the machine's sign-off command, `signoff` (read `signoff help`). It runs the kit's DRC in KLayout
and Magic, LVS in netgen, extraction in Magic, and our benches on the extracted netlists over the corners and
mismatch samples of the locked specification. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN`
means that everything that failed is on the open list `signoff/pending`, which CI prints.

## Conditions of use

| Condition | Minimum | Typical | Maximum |
|---|---|---|---|
| supply (VDD, the switch gates and DUMP) | 1.62 V | 1.8 V | 1.98 V |
| temperature | -40 C | 27 C | 85 C |
| full scale | 10 nA | 100 nA | 1 uA |
| reference current, coarse (fraction of the full scale) | 0.50 x 0.55 | 0.50 | 0.50 x 1.25 |
| reference current, fine-trim (fraction of the full scale) | 0.492 x 0.70 | 0.492 | 0.492 x 1.25 |
| output (IOUT) voltage | 0.25 V | 0.9 V | 1.6 V |
| VCAS | | 0.74 V (0.83 V above 500 nA full scale) | |
| series trim word | 0 | found by its search | 3 |
| calibration word | 0 | 23 (coarse), 16 (fine-trim) | 31 |

The reference ranges are those over which the calibration search found a word on nominal devices at tt, ss_cold and
ff_hot in run V of `doc/sizing.md` (in steps of 5 %); for coarse, 45 % low is the least that run V tried. With
mismatch they do not hold at their ends: at ss_cold with the reference 25 % high some samples of both variants fail
to find a word, and so do some fine-trim samples at 30 % low with ff devices at -40 C and 1.62 V.

## What is built

The calibrated DAC `dac5` and the digi-MOS `digimos5` are both drawn from `configs/coarse.toml`, whose sizes the
sizing study computes from the kit (`doc/sizing.md`). `dac5` holds the output ladder and the calibration ladder on
one gate net `IREF`, so that the calibration ladder is the input side of a current mirror and the output ladder its
output side; `IOUT(w) = r IREF w / (c + 1)`. `digimos5` is the output ladder alone with its drivers, for the
uncalibrated bench and the array experiment. `configs/fine-trim.toml`, written by the same study, gives the
fine-trim `dac5`, whose 6-bit calibration ladder has its first branch wired to `IREF` for good, so that
`IOUT(w) = r IREF (w / 32) 64 / (32 + c)`.

The output ladder of `dac5` carries a two-bit series trim word `S[1:0]`. Each of its series elements keeps its four
narrowed fingers (series factor s = 0.84) and has two trim fingers beside them, of 1/3 and 2/3 of the option width
2 (1 - s) W, each joined to the upper ladder node by a switch on `S0` or `S1`, while a switch on `SB0` or `SB1` ties
an unused finger's drain to its source. The effective series factor therefore steps through 0.84, 0.893, 0.947 and
1.0 for the words 0 to 3: word 0 balances the kit's source law at 100 nA, and the higher words follow the kit's
law to 1 uA or the long-device law. The calibration ladder keeps its one option bit `LAW`, held low.

| Device | Size | Count in dac5 |
|---|---|---|
| output ladder unit (shunt) | W = L = 6 um as two fingers of 3 um | 6 (five branches and the termination) |
| calibration ladder unit (shunt) | W = 4 um, L = 6 um as two fingers of 2 um | 6 |
| series element | two units of 0.84 W, four fingers | 4 a ladder |
| trim finger (output ladder) | 1/3 and 2/3 of 2 (1 - s) W: 0.64 and 1.28 um, L = 6 um | two a series element |
| option finger (calibration ladder) | 2 (1 - s) W: 1.28 um, L = 6 um | one a series element |
| cascode | W = 0.5 um a unit, L = 1 um, drawn as fingers of up to 2 um | 16, 8, 4, 2, 1 units on the branches, 1 on the termination, for each ladder |
| switch | W = 0.42 um, L = 0.5 um | one pair a branch, one pair a trim finger (gates S and SB), and one a calibration series element (gate LAW) |
| dummy | one finger at each row end, source and drain on the net it faces | 2 a ladder row |

| Port | Type | Meaning |
|---|---|---|
| IREF | current input | reference current; the common gate of both ladders |
| IOUT | current output | selected output branches |
| DUMP | supply | unselected branches of both ladders and the output termination, tied to VDD |
| VCAS | bias | cascode gate, 0.74 V (0.83 V above 500 nA full scale) |
| VSS | ground | ladder sources, guard ring and substrate |
| LAW | digital input | series option of the calibration ladder: low for the kit's source law (signed off), high for the long-device law |
| S1, S0, SB1, SB0 | digital input | series trim word of the output ladder and its complement; word 0 is the kit's law at 100 nA |
| W4 to W0, WB4 to WB0 | digital input | output code and its complement |
| C4 to C0, CB4 to CB0 | digital input | calibration code and its complement; the calibration termination always feeds IREF |

`digimos5` has the ports D (selected branches), DUMP, T (termination), G (gate), VCAS, VSS, B4 to B0, BB4 to BB0
and LAW; its output ladder keeps the one `LAW` option finger of 1.92 um on each series element.

Every port of both cells is a met3 pin on the cell's bottom edge, over the guard ring, in the order of the driver
row: 0.5 um wide for the current and supply pins and `LAW`, and 0.34 um for the others (`doc/layout.md`, Pins,
gives the table). The cell's boundary lies 0.135 um outside the ring's tap, every drawn layer lies inside it and
every pin reaches its bottom edge, so cells may be abutted by their boundaries (`doc/layout.md`, Boundary and
abutment).

`make views` writes the LEF abstract of each signed-off cell: Magic's `lef write -hide` (`lef/lef.tcl`) with each
pin's direction and use (`VSS` inout ground, `DUMP` inout power, `IOUT` output analog, `IREF` and `VCAS` input
analog, the rest input signal), after which `python -m jestile.views.lef` replaces the pin shapes with all of each
net's met3 and the obstructions with li1 to met5 over the whole cell, met3 all but the pins. It refuses a missing
layout, a port without a met3 pin label, a layout that reaches past SIZE, a pin with the wrong direction or use,
a pin without a shape or listed twice, a size that is not positive, a line it cannot read, and any metal under no
pin and no obstruction. The committed copies are `lef/coarse/dac5.lef`, `lef/coarse/digimos5.lef` and
`lef/fine-trim/dac5.lef`; signoff's `lef` check holds each to its layout, its `rebuilt` check holds the committed
copy to the one just written, and `tests/test_lef.py` measures the metal outside every pin and obstruction by area,
which signoff's count misses beside a pin (design review P7). After a layout change, `make views VARIANT=NAME` and a
copy of `build/NAME/lef/*.lef` into `lef/NAME/` renew them.

The routed wrappers `dac5_routed` (both variants) and `digimos5_routed` (coarse) show that a chip's router reaches
every pin against the committed abstract alone. `make route` runs OpenROAD (`route/route.tcl`, given its plan by
`python -m jestile.layout.routed route`) on the kit's hd technology LEF and standard tracks, with every signal's IO
pin on the wrapper's top edge above the cell and `VSS` and `DUMP` drawn as special wires, and refuses a route with a
violation left. `make routed` merges the route with the cell's GDS in KLayout's LEF/DEF reader, and `make
check-route` refuses a placed cell that differs from its GDS, route metal inside the cell beyond its pins, and a pin
without a wire. Signoff holds the merged wrappers in DRC and LVS. A fault that leaves the LEF alone is built without
`make route`, so it keeps the route (`doc/layout.md`, The routed wrapper).

`python -m jestile build configs/coarse.toml --out build/coarse` writes `gds/` and `netlist/` for both cells
(`--cell` picks one); it refuses a configuration whose finger geometry differs from the one its series factor was
sized for. `doc/layout.md` describes the floorplan, the rows and pitches, the routing and the gradient placement.

The array experiment stacks copies of `digimos5` or `dac5` into rows that share their guard ring sides
(`jestile.layout.array`), with every block's ports brought out under the block's index. `python -m
jestile.study.array build --ladders 20` draws four rows of 20 ladders: 6 um digi-MOS ladders, 3 um ones
(`configs/small.toml`), and coarse and fine-trim calibrated pairs. It refuses a ladder count below 2 or odd, and a
row whose guard ring, the only `VSS` conductor, would rise more than 100 uV above its feeds (60 digi-MOS ladders are
the most; `doc/array.md`, run B). `benches/array.sp` biases every ladder of a row in one ngspice run with mismatch,
and `python -m jestile.study.array run` prints the spread and bits of each arm beside the seed paper's figures
(`doc/array.md`).

The bench `benches/uncalibrated.sp` biases the digi-MOS from a diode-connected reference of 32 units, as the seed
paper biased its array, with VCAS at 0.74 V and LAW low, and prints the staircase in percent of the full scale
`ifs`. Its stretch row `uncalibrated_spread` is measured in CI on the extracted netlist at tt with 30 samples, in
the coarse run.

The bench `benches/staircase.sp` measures `dac5`, one sample a run. It feeds `IREF` with the variant's fraction
`iref_ratio` of the full scale `ifs` (50 nA at 100 nA for coarse), scaled by (1 + `iref_pct`/100), holds `IOUT` at 0.9 V, `LAW` low and VCAS at 0.74 V
(0.83 V above 500 nA), and sets the output code to 31. It searches the series trim word first, because each trim
step moves the full scale by about 1.7 %, half a coarse calibration step, so a calibration word found before it would
be stale. At the variant's nominal calibration word (`nominal_word`, 23 for coarse and 16 for fine-trim, set beside
`iref_ratio`), which puts the output near its full scale at every `ifs`, it reads codes 15 and 16 at each of the four
trim words and keeps the word whose step lies nearest I(16)/16, a ratio that needs no calibration. The bench
parameter `trim` (default -1, search) holds a word from 0 to 3 instead. It then searches the calibration word with
`alter` on the bit sources, so the sample keeps its mismatch. The full scale falls as the word rises, so a bisection finds the last
word at or above the target in at most six operating points, and the words from one below to two above that word are
read as well, so that a local step back of the calibration ladder beside the bracket cannot hide a nearer word. The
bench keeps the word nearest the target among those read and steps the code from 0 to 31. It prints `trim_word`,
`cal_word`,
`cal_found` (1 when two adjacent words bracket the target), `monotonic`, `dnl_max` and `inl_max` in endpoint LSB,
I(31)/31, and `iout_w00` to `iout_w31` in percent of `ifs`. Signoff runs it on the extracted `dac5` with 30 samples
at tt, ss_cold and ff_hot, nominally at tt for the DNL row, and with 20 samples at tt for 10 nA and 1 uA full scale.
The stretch row `cal_range` runs it nominally at every corner with `iref_pct` at -25 and +25, and `dnl_range` at tt
for 10, 300 and 1000 nA. The reference is the variant's: `benches/coarse.spice` and `benches/fine-trim.spice` each
set the fraction `iref_ratio` (0.50 and 0.492), and signoff includes the one of the variant it runs. The coarse
reference was 0.5535 (word 26) until it was re-centred on word 23 for its calibration range (`doc/sizing.md`,
Calibration range).

Both searches are in `benches/dac5_search.ngs`, an ngspice script that each deck runs with `source` from its
`.control` block; ngspice finds it on its `sourcepath`, to which signoff's start-up file adds the project's root. A
staircase run reads at most 8 operating points for the trim, 8 calibration words and the 32 codes, 48 at most (40
with the trim held). The narrowed search reads at most 8 words instead of 32. On the 131 staircase runs of each variant's signoff (both
variants at commit 7a50fe9, rerun with the new deck on the same extracted netlists and seeds), it kept the same word
and gave the same printed currents as the search over all 32 words. `tests/test_calibration_search.py` runs the
search of all three benches on a behavioural stand-in for `dac5` with a known full scale for every word, with the
reference 25 % low and high and with planted steps back on either side of the bracket. A dip deeper than a
calibration step, more than two words from the bracket at a word that the bisection does not read, is missed; that
case is a listed miss. The test also runs the trim search on a stand-in whose MSB branch has a known weight at each
trim word: the nearest step with unequal errors in both orders and on both sides of the exact step, the first and
last words, two words 0.00003 of I(16)/16 apart, the trim read at the nominal word before the calibration, held
words that skip the search, exactly 8 operating points, and a bad `trim` or `nominal_word` and a missing script,
which must fail. Every operating point of the cell needs gmin stepping from the zero start, so the benches set
`.option noopiter` to skip the plain Newton attempt before it, which only cost time (the printed values are the
same).

`benches/compliance.sp` trims and calibrates with the same script, holds code 31 and sweeps `IOUT` from 0.25 V to 1.6 V in 10 mV steps.
It prints `change_pct`, the spread of the output over the sweep in percent of its value at 1.6 V, at every corner,
and the output every 0.05 V in percent of `ifs` (`iout_v025` to `iout_v160`) for the datasheet's plot.
`benches/drift.sp` trims and calibrates at 27 C, keeps both words, reads the full scale again at -40 C and 85 C in the same run,
so the sample keeps its mismatch, and prints `fs_change_pct`, the larger of the two changes from the 27 C value,
for the stretch row `cal_holds` (30 samples at tt).

`benches/gainlaw.sp` makes the tables of the Verilog model. It trims and calibrates as the staircase bench does, reads
the 32 codes at each of the four trim words with the kept calibration word, and then the full scale at each of the 32
calibration words with `LAW` low and then high at the kept trim word, 192 operating points in all (27.9 s of one
core for the coarse tt run of D1 with the model load). It prints the reference `iref_na`, the words, the currents in
nA (`stair_t0_w00` to `stair_t3_w31`, `sweep_law0_c00` to `sweep_law1_c31`) and `cal_monotonic`, which is 1 when the
full scale falls at every step of the calibration word with `LAW` low. No row of the specification reads this bench,
so `signoff/dac5.toml` adds an own stretch row, `gain_law` on `cal_monotonic` at tt, which makes signoff run it
once a variant on the extracted netlist.

## Verilog model and datasheet

`verilog/coarse/dac5.v` and `verilog/fine-trim/dac5.v` are real-valued models of `dac5` for mixed-signal and
digital simulation. They have the cell's 30 ports in the cell's order and under the LEF's names. `IREF` and `IOUT`
are `real` currents in A into the pins, `VCAS` is a `real` voltage that the model does not use, `DUMP` and `VSS` are
inout wires under `` `ifdef USE_POWER_PINS ``, and `LAW` and the trim, code and calibration words with their
complements are logic inputs. Each model carries two tables from the gain-law bench of one signoff run, both on the
extracted netlist at tt with the variant's nominal reference: the staircase at each of the four trim words with the
calibration word that the run found, and the full scale at each of the 32 calibration words, with `LAW` low and
high, at the trim word that the run kept. The output is

    IOUT = IREF / IREF0 * staircase(S, W) * full_scale(LAW, C) / full_scale(0, C0)

with IREF0 and C0 the run's reference and calibration word, so the model gives the run's current at every setting
that the run measured and assumes elsewhere that a calibration word scales every code and trim word alike. The gain
law of the circuit description holds only near the nominal word: the coarse full scale at calibration word 0 is
26 % above 32/(c + 1) scaled from word 23, because the ladder then carries 3 uA and leaves weak inversion (run D1),
which is why the model tabulates it. IOUT scales with IREF, so the drift of the ladder's split with the current
level, which the trim word follows on silicon, is not modelled. A word whose complement pin does not mirror it, a pin
at X or Z, a reference that is not positive, and, with the power pins, `DUMP` not high or `VSS` not low give
IOUT = 0.

`python -m jestile.views.verilog build configs/coarse.toml build/signoff/dac5-coarse --run NAME --out FILE` writes
the model from a run (`make verilog RUN=NAME` writes `build/NAME/verilog/dac5.v`), and `python -m jestile.views.verilog
check MODEL LOG` runs the testbench `verilog/tb_dac5.v` in Icarus Verilog (`iverilog -g2012`) over every trim word,
code, calibration word and `LAW` setting, with and without `USE_POWER_PINS`. It compares the 128 staircase points
and the 64 full-scale points with the bench log and fails when any lies more than 0.1 LSB away (the run's endpoint
LSB at the kept trim word). It refuses a log that the strict reader cannot read whole (a line it cannot parse, a
figure missing or printed twice, no closing line, an ngspice error, no calibration word found), a model that
Icarus refuses or warns about, and a testbench line it cannot read. `make check-verilog` holds the committed model
to the log of the run it was made from (`tests/fixtures/gainlaw/NAME/run.log`), and `make check-verilog-run`, which
`make` runs after each signoff, to the build's own run, so that a design change that moves the staircase fails until
the model is made again. The committed models come from run D1 and hold it within 1e-14 LSB. Signoff's fault
`verilog_code_swap` swaps `W1` with `W0` and `WB1` with `WB0` in the committed model, and the check then misses by
1.08 LSB at code 29. `tests/test_verilog.py` also checks that the output doubles with the reference, that the full
scale at calibration word 31 is 24/32 of that at word 23 (coarse) and 48/63 of that at word 16 (fine-trim) within
1 %, as the gain law gives, that broken pin pairs, levels and supplies give zero (`tests/cases/verilog/tb_invalid.v`),
and that the tolerance holds at 0.0999 and fails at 0.1001 LSB.

The datasheets `doc/datasheet/dac5-coarse.md` and `doc/datasheet/dac5-fine-trim.md`, with their PNG plots beside
them, are written by `python -m jestile.views.datasheet build/signoff/dac5-NAME --run RUN --out doc/datasheet`
from one signoff run. They give the pin table (direction and use from the committed LEF), the operating conditions
with their minimum, typical and maximum, every row of the specification with its limit, worst value, corner, worst
sample and margin, the stretch rows as measured, the configuration's own rows apart, the precision in bits of each
corner from `jestile.fom`, the DNL spread of every code across samples, the compliance sweep and the words that the
searches found, and plots of the staircase of every sample, the DNL of every code, the compliance sweep and the
calibration words. Every table and plot names the run. The generator reads `spec/table.md`, `spec/values.csv` and
every sample log of the run, holds each figure of the table to the values and the logs, recomputes each sigma row
from the sample logs, and refuses, with a message that names the file, a run without either table or without its
sample logs, a row that it cannot read or place, a locked row missing from the table, a log line it cannot read, a
log that did not finish, and a compliance log without the sweep points. `make datasheet` writes the datasheet of
each variant's run into `build/datasheet` after its signoff, so CI makes it again from its own run. The committed
copies come from run D1 (`make datasheet RUN=D1 DATASHEET=doc/datasheet`). `tests/test_datasheet.py` checks the
figures that signoff does not report (the DNL spread of a code, the count of each calibration word, the margins,
the worst sample of a sigma row and the reference range) against hand calculations, on a hand-made run in
`tests/cases/datasheet/` and on three samples of a real run in `tests/fixtures/datasheet/`.

## Sense amplifier

`senseamp` decides whether the current sunk from `INP` exceeds that sunk from `INM`, both 10 to 100 nA and DC, in
a 10 us cycle of auto-zero, compare and strobe. Its two PMOS loads are crossed during auto-zero, so that each learns
the other input's current on a cap_mim_m3_1 capacitor, and during compare the input nodes integrate twice the
difference; a PMOS-input latch reads them at the strobe and a NAND latch holds Q and QB at the rails. A 5-bit
digi-MOS ladder of the tiler (`configs/senseamp-trim.toml`, units of W = L = 2 um) with a sign switch trims what
auto-zero leaves, in steps of `ITRIM` / 176 (0.145 nA at 25.6 nA). `doc/senseamp.md` gives the circuit, the pins,
the phases, the sizing and the figures.

`python -m jestile.senseamp configs/senseamp.toml --out build/senseamp/netlist/senseamp.spice` (`make
senseamp-netlist`) writes the netlist from the configuration, with the trim ladder as the subcircuit
`senseamp_trim`. It refuses an unknown or missing key, a device below its model's least width or length (an lvt
PMOS below 0.35 um long, say), a capacitor side below the kit's 1 um (`capm.1`), a gate switch whose half-width
dummy would be below the least width, a trim ladder of other than 5 bits, and a reference of no units; it is run
from the repository root, where the configuration names its trim ladder. `make senseamp` runs `signoff run
signoff/senseamp.toml`, whose cell has no layout yet, so every binding row is run on this netlist (signoff reports
each as met on the schematic) and stands on the open list until the block is drawn. The configuration also lists
the two planted faults of the plan, whose patches come with the drawing, so both entries stand open too.

`schematics/senseamp.sch` is the xschem schematic of the sense amplifier. `schematics/senseamp_trim.sch` is the trim
ladder it places, and `senseamp_trim.sym` is that ladder's symbol. `python -m jestile.schematic configs/senseamp.toml
--cell senseamp` writes all three from the circuit description and the configuration's sizes. Devices are the kit's
`nfet_01v8`, `pfet_01v8`, `pfet_01v8_lvt` and `cap_mim_m3_1` symbols, and each MIM capacitor has W and L equal to the
configured side. The diode reference on ITRIM is one ladder unit drawn with `mult` equal to `reference_units`.
`python -m jestile.views.symbol configs/senseamp.toml --cell senseamp` writes `senseamp.sym` for testbenches.
`python -m jestile.parity schematics/senseamp.sch build/senseamp/netlist/senseamp.spice` compares the schematic with
the netlist, the amplifier together with the trim ladder under it. The ladder's four row-end dummies are left out
by the placement of the trim configuration; the amplifier's half-width dummy switches are real devices in both
netlists and are compared like any other. MIM capacitors must agree in count, plates, W and L within 1 nm, and the
port order must agree for the amplifier and the ladder. `tests/test_senseamp_schematic.py` checks that the committed
files are what the generators write, that the check passes, and that it fails on two swapped steering-switch gates,
a wrong load width, a changed MIM side, a missing dummy switch, a changed port order and a swapped trim bit.

The benches are in `benches/senseamp/`: `trim.sp` (the trim current at each magnitude code), `offset.sp` (the
untrimmed offset, the trim search at 50 nA and zero difference, then the offset at the bench parameter `icm` with
the kept word), `drift.sp` (the 27 C word kept, the offset at -40 C and 85 C) and `timing.sp` (the decision time,
the energy of one cycle and the extremes of the input nodes, for 0.5 nA of either sign after trim). Each cycle is a
whole 10 us transient with both inputs DC and the difference set before auto-zero, and the searches and the
bisections are shared scripts in the same folder. A sample costs about 4.1 s of one core (run S2 of
`doc/senseamp.md`). `tests/test_senseamp_benches.py` runs all four on a behavioural stand-in with known offsets,
steps, delays and currents.

The drawing of the block has begun with its new primitives, each held to DRC and LVS in a test cell by `make
primitives` (`signoff run signoff/primitives.toml --only drc,lvs`, so its last line is SIGNOFF PARTIAL).
`jestile/layout/capacitor.py` draws a cap_mim_m3_1 of any W and L from 1 um up from the kit's rules (met3 bottom
plate 0.14 um beyond the capm, via3 cuts of 0.2 um at 0.4 um pitch 0.14 um inside it, met4 top plate); its test cell
`mim_pair` holds a 16 x 16 um and a 5 x 5 um capacitor, which Magic extracts with the drawn W and L and the top
plate first. `jestile/layout/pmos.py` draws PMOS islands of the same finger geometry as the NMOS ones on p+
diffusion in an n-well with an n+ tap strap as the well's bulk, with lvtn over the gates of the lvt devices, and
the netlister now writes each finger's own model; its test cell `pmos_set` (`python -m jestile.layout.testcells_pmos`)
holds a pfet_01v8 pair of 0.84/0.15 um, a 0.5/1 um pfet_01v8 and pfet_01v8_lvt devices of 4/1 um (two
fingers) and 0.42/20 um. The drawn `dac5` and `digimos5` are byte-for-byte unchanged.
`tests/test_capacitor.py` and `tests/test_pmos.py` hold the rules each primitive draws to, with cases just past them.

## Own checks and faults

`python -m jestile.layout.ring_check configs/coarse.toml build/coarse/gds/dac5.gds --cell dac5` (run by `make` for
every cell of both variants) checks that the drawn P+ guard ring is one closed band of tap under P+ implant, that its li and met1 straps each run all the way
round, and that every tap segment of the placement is present and contacted to both. It exits with 1 when the ring
is open or incomplete and with 2 when it cannot run (no configuration, no layout, a garbled file). Signoff cannot
see these faults, because the other taps still hold the substrate in LVS, and a gap in the implant or a strap break
with its contacts left out passes the kit's DRC.

`schematics/` holds xschem schematics of `digimos5`, `dac5` and the fine-trim `dac5` (`dac5_fine_trim.sch`; xschem
names the top subcircuit after the file, so the check below exports a copy named `dac5.sch`).
`python -m jestile.schematic configs/coarse.toml` writes the first two and
`python -m jestile.schematic configs/fine-trim.toml --cell dac5` the third, from the circuit description and the
configuration's sizes, without the tiler. Each ladder element is one `nfet_01v8` of the kit at its total width with
the configuration's finger count as `nf`; each cascode and switch is one device. Every pin carries a net label, so
the schematics have no wires.

`schematics/dac5.sym` and `schematics/digimos5.sym` are xschem symbols of the two cells, for placing them in
testbenches. xschem writes an instance's pins in the order they appear in the symbol, so the generator writes them in
the netlister's port order, which it takes from the tiler. `python -m jestile.views.symbol configs/coarse.toml` writes both
symbols, and with `--cell dac5 --bench benches/staircase.sp` it also writes `dac5_staircase_tb.sch`. That testbench
places `dac5` on the nets of the deck's `Xdut` line, draws the deck's sources and holds the rest of the deck as text.
The symbol stops xschem from descending into `dac5.sch` (`spice_sym_def`), so the netlist holds no `dac5` of its own.
A simulation includes the netlister's `dac5.spice`, the kit's models, `vdd` and the variant's `iref_ratio`, as signoff
does for the deck. xschem looks for `dac5.sym` in its working folder, so the testbench is opened from `schematics/`. `tests/test_symbol.py` compares the pin order of both
symbols from both configurations with the netlister's `.subckt` lines and with xschem's netlist. It also runs the
exported testbench and `benches/staircase.sp` in ngspice at tt without mismatch, and every code's current must agree
within 0.01 LSB and the calibration word must be the same. With the `W0` and `W1` pins swapped the currents differ by
far more.

`python -m jestile.parity schematics/dac5.sch build/netlist/dac5.spice` exports the schematic's netlist with xschem
and compares it with the netlister's in netgen under the kit's setup, which merges the netlister's parallel fingers.
The schematic cannot draw the row-end dummies, so they are left out of the netlister's netlist before the comparison.
A dummy is recognised by the placement, not by its shorted source and drain. The check rebuilds the placement from the
configuration that the netlist's header names (a relative path is read from the current folder) or from `--config`,
and leaves out only the lines that the netlister writes for the placement's islands of role `dummy`
(`output.dummy0_left` and so on). There must be two of them in each ladder row (4 in `digimos5`, 8 in `dac5`), and
every other finger, shorted or not, is compared. Because netgen allows 1 % on the merged width, the check also
compares the finger lists itself. Devices are grouped by model, gate, source and drain, bulk and length, and a
schematic device of `nf` fingers stands for `nf` fingers of `W/nf`. Each finger's width and each group's total width
must agree within 1 nm, and the finger counts must be equal. A cascode is one device of `nf=1` in the schematic, so a
single finger that faces several is first split by the tiler's cascode rule (fingers of at most 2 um). The check exits
with 0 only when netgen reports a unique match without property errors, the two port orders agree, the dummy count is
right and the finger lists agree. It exits with 1 on any difference, and with 2 when it cannot run (xschem or netgen
missing, a missing file or configuration, a device line it cannot read, a report without a final result).
`tests/test_schematic.py` runs it on the three schematics and on planted differences: a renamed net, two swapped bit
gates, a wrong width, a finger missing from the netlister's netlist, a changed port order, extra shorted fingers, a
missing and an extra dummy, and widths just inside and just past the 1 nm limit.

`python -m jestile.fom build/signoff/dac5-coarse` (from the repository root) reads every mismatch sample of a run's
staircase bench and prints the bits, the worst code and the worst seed of each corner. It takes the corners, the seeds
1 to N and the sample counts from the rows of the locked limits that name the figure (`--limits`). It refuses a run
with a file or a sample folder that it cannot place, a corner short of samples, a log that holds an ngspice error or
does not reach ngspice's closing line, a value not in ngspice's number form, a current more than 0.1 % of the full
scale below zero (a code-0 leakage may print a little below zero), or a last code, in the mean or in any one sample,
more than a factor of two from the full scale, and two samples that print the same staircase to the last printed
digit (a `run.log` copied into another sample's folder). A design review draws new samples with
`signoff sim signoff/dac5.toml staircase --corner tt --seed S --samples 30`, which numbers the sample folders from
(S mod 100000) × 10000 + 1. Such a run is read with `--seeds-from-run --samples 30 --corner tt --at none`, which takes
the seeds from the folders and asks for exactly 30 samples of one draw in each group. Every corner and point of such a
run is read, including points that the locked rows do not sample (ss_cold at `ifs=1000`, say), whose count then must
come from `--samples`. `--corner` is applied first, and `--at` picks one full scale when the chosen corners hold
more than one (`ifs=10`, or `none` for the deck's own).
`--bench uncalibrated` reads the uncalibrated bench.

Twelve faults are planted by `signoff run` in a copy of the project, as patches in `tests/faults/`:

| Fault | Patch | Must fail |
|---|---|---|
| branch short | the verticals of output branch drains d1 and d2 joined by a drawn met2 wire | `lvs` |
| calibration switch open | the contact column of the branch-2 calibration switch to IREF left out of the drawing | `lvs` |
| pair cut (two entries) | the weight-4 unit of the output ladder keeps one of its two fingers in the placement data | `spec:dnl` and `spec:monotonic` |
| series cut | the series element between output nodes 2 and 3 keeps one of its two units in the placement data | `spec:dnl` |
| ring tap removed | the third tap segment of the guard ring left out of the drawing | the ring check |
| ring implant gap | 1 um of the ring's P+ implant left out across its top side, between tap contacts | the ring check |
| ring strap break | 1 um of the ring's li and met1 strap left out across its top side, with the contacts under it | the ring check |
| trim switch open | the contact column of the trim switch that joins the 1/3 finger of the second output series element to its upper node left out of the drawing | `lvs` |
| pins blocked | every gate net with several pads (`LAW`, `S` and `SB`) drawn again as a met2 line at the height of the gate pads, over the bit pins' stubs | `lvs` of `dac5` |
| abstract open | the met3 to met5 obstructions of the committed `dac5` LEF cut back to the band of the pin drops, met4 to the joined gate-net lines (a patch for each variant) | `make check-route`: the route crosses the cell |
| Verilog code swap | `W1` with `W0` and `WB1` with `WB0` swapped in the committed Verilog model (a patch for each variant) | `make check-verilog`: the model misses its run by more than 0.1 LSB |

`signoff/array.toml` names the four rows of the array experiment (`doc/array.md`), which `make array` checks with
`signoff run signoff/array.toml --only drc,lvs,faults` (so its last line is SIGNOFF PARTIAL) and extracts with
`signoff extract`. Its one fault, `row_gap` (`tests/faults/row_gap.patch`), stacks the blocks of each row 1 um apart,
so that the inner blocks lose `VSS`; LVS must fail. The array study itself refuses a run whose figures disagree with
their second computation (`doc/array.md`, Second computations).

`python -m jestile.layout.report configs/coarse.toml --cell dac5` prints the box of each row, the gate area and the
gate density, and `python -m jestile.gradient configs/coarse.toml --cell dac5` the systematic DNL of the drawn output
ladder under a threshold gradient (`doc/layout.md`).

`python -m jestile.study.proof build/signoff/dac5-coarse` (run by `make proof` after each variant's signoff) reads the
W and L of the output ladder from the run's extracted `dac5`, measures the kit's device law in ngspice at each
nominal run's process, temperature and gate voltage, solves the ladder with its branch drains at the voltages that
the staircase bench printed (`gate_v`, `drain_vt`, `drain_v4` to `drain_v0`), and compares the staircase code by
code with signoff's. A ladder finger counts nf times m (or mult) fingers of W/nf, as in the parity check. The model
switches on the trim fingers of the word that each nominal run kept (`trim_word`), and the proof also runs the tt
deck again with every trim finger on (`.param trim=3`), under signoff's ngspice settings, and compares that staircase
as `tt_trim_3` (`--no-trim-run` leaves it out). It exits with 1 when any staircase
is more than 0.1 LSB from the model, and refuses, in one line, a netlist without output ladder fingers, a ladder
finger of another model than `sky130_fd_pr__nfet_01v8`, a device line it cannot read, a run without a nominal
log, a log that the strict reader of `jestile.fom` refuses (an ngspice error, no closing line, a full scale more than
a factor of two off), a deck whose included corner files disagree with its first line, and a process it has no law
for. With `--fault pair_cut_dnl` it reads the fault's patched copy, sets the move of the step from 3 to 4 against the
faultless run, and fails unless the measured step falls by at least 1 LSB and the model's move agrees within 0.1 LSB.
`doc/proof.md` gives the model, the figures and the benchmark.

`make test` prints every listed miss with its reason. A listed miss is a test marked as an expected failure
(strict, so it fails CI once it starts to pass): a case that the project keeps although it fails today.

## Figures

The figures below come from the `make` of run C6, the `.ci/run` on a clean clone of commit e68bfac (both variants
with the series trim and the coarse reference at 50 nA: the layout, the ring check, the routed wrappers and
`signoff run signoff/dac5.toml -D variant=NAME`), on the extracted netlists with the specification's fixed seeds 1
to 30 (1 to 20 for the 10 nA and 1 uA rows). Signoff's last line was SIGNOFF PASS for both variants, with all 11
faults caught. The earlier run C1 (commit c55650d, before the trim, the pins at the new edge and the re-centred
reference) gave a coarse worst sigma of 1.101 % (3.92 bits) and missed the stretch rows `dnl_mc`, `cal_range` (coarse)
and `dnl_range`.

| Row | Limit | coarse: worst, where | fine-trim: worst, where | Least margin |
|---|---|---|---|---|
| monotonic | 1 in every sample | 1 in all 90 samples | 1 in all 90 samples | met in every sample |
| cal_found | 1 in every sample | 1 in all 90 (words 22 to 25) | 1 in all 90 (words 14 to 19) | met in every sample |
| dnl | 0.5 LSB | 0.057 LSB, tt (trim word 0) | 0.057 LSB, tt (trim word 0) | 0.443 LSB |
| precision_w01 to w31 | sigma 2.0833 % of full scale | 1.217 % at code 31, tt, worst seed 21 | 0.611 % at code 28, tt | 0.867 % (coarse: 6 sigma is 7.30 %, 3.78 bits, against 12.5 %) |
| compliance | 2 % | 0.615 %, ff_hot | 0.614 %, ff_hot | 1.39 % |
| area | 2500 um2 | 2255.4 um2 | 2444.3 um2 | 55.7 um2 (fine-trim) |

The precision in bits of each corner, from `python -m jestile.fom build/signoff/dac5-NAME` on the same run:

| Corner | coarse: 6 sigma, bits (worst code, worst seed) | fine-trim: 6 sigma, bits (worst code, worst seed) |
|---|---|---|
| tt | 7.301 %, 3.78 (31, 21) | 3.664 %, 4.77 (28, 26) |
| ss_cold | 7.296 %, 3.78 (31, 30) | 3.615 %, 4.79 (29, 13) |
| ff_hot | 6.295 %, 3.99 (31, 22) | 3.502 %, 4.84 (31, 27) |
| tt, 10 nA full scale | 8.233 %, 3.60 (31, 12) | 4.274 %, 4.55 (30, 18) |
| tt, 1 uA full scale | 6.958 %, 3.85 (31, 14) | 3.416 %, 4.87 (29, 15) |

At tt signoff's sigma of code 31 of the coarse cell is 1.21683 %, so 6 sigma is 7.301 % and the precision is
log2(100 / 7.301) = 3.78 bits, which is what the figure-of-merit module prints. The stretch rows of the same run:

| Row | Limit | coarse | fine-trim |
|---|---|---|---|
| precision4 | sigma 1.0417 % | missed from code 26 up: 1.217 % at code 31, tt (1.036 % at code 25) | met: 0.611 % at most |
| hold at 10 nA and 1 uA | sigma 2.0833 % | met: 1.372 % at most (10 nA) | met: 0.709 % at most (10 nA) |
| cal_holds | 3.2258 % | met: 1.91 % at most, tt sample 23 | met: 1.85 % at most, tt sample 25 |
| dnl_mc | 0.5 LSB | met: 0.426 LSB, tt sample 15 | met: 0.498 LSB, tt sample 16 |
| inl | printed | 0.033 LSB, tt nominal | 0.031 LSB, tt nominal |
| uncalibrated_spread | printed | 0.0095 (sigma/mean at code 31, tt) | not measured in this run: the same digi-MOS, signed off in the coarse run |
| cal_range | cal_found 1 with the reference 25 % low and high, every corner | met: words 17 (25 % low, tt) to 30, 30 and 29 (25 % high, at tt, ss_cold and ff_hot) | met: words 4 (25 % low, tt) to 28, 30 and 27 (25 % high) |
| dnl_range | 0.5 LSB at 10, 300 and 1000 nA, tt | met: 0.035, 0.185 and 0.219 LSB (trim words 0, 1 and 3) | met: 0.033, 0.185 and 0.219 LSB (trim words 0, 1 and 3) |

Across the samples DNL reaches 0.43, 0.38 and 0.59 LSB (coarse) and 0.50, 0.40 and 0.66 LSB (fine-trim) at tt,
ss_cold and ff_hot, and every sample stays monotonic. At 1 uA full scale, with VCAS at 0.83 V, every sample keeps
trim word 3 and DNL is 0.15 to 0.47 LSB (coarse) and 0.16 to 0.50 LSB (fine-trim) over the 20 samples, where the
one-bit option of run C1 left 1.35 to 2.23 LSB. At 100 nA the samples keep words 0 to 2 (the search follows each
sample's own mismatch). These per-sample figures are read from the run's sample logs.

| Figure | Value | Run |
|---|---|---|
| digimos5 bounding box | 1370.7 um2 (1372.0 um2 with its edge 0.135 um outside the ring) | run C1, `digimos5.area_um2` of the coarse run (runs C5 and C6) |
| extracted wiring capacitance | 298.6 fF (coarse dac5), 335.2 fF (fine-trim dac5), 163.7 fF (digimos5) | run C1, `dac5.wiring_fF` and `digimos5.wiring_fF` |
| the same with the pins at the edge | 306.2 fF, 342.6 fF and 169.7 fF; every specification figure of the table above unchanged | run C3, the `.ci/run` of commit 21ca372 on a clean clone |
| the same with the pins reaching the cell's new edge | 306.5 fF, 342.9 fF and 169.9 fF; every specification figure of the table above unchanged but the area | run C5 |
| the routed wrappers | 582.3 fF (coarse `dac5_routed`), 669.2 fF (fine-trim), 342.4 fF (`digimos5_routed`); boxes of 5740.8, 6751.7 and 5067.7 um2 | run C5, `*_routed.wiring_fF` and `*_routed.area_um2` |
| the same with the series trim | 393.2 fF (coarse dac5), 434.5 fF (fine-trim dac5); routed wrappers 752.5 and 812.1 fF in boxes of 6399.6 and 6860.9 um2, routes of 3460 and 3677 um with no violation | run C6 |

Run D1 made the committed Verilog models and datasheets: `make VARIANT=NAME check-ring signoff proof` for both
variants on a clean clone of commit 73fa815 (the gain-law bench and the compliance sweep points added to the cells
of run C6), pinned to cores 0 to 3 with an empty HOME, on 2026-12-25. Signoff's last line was SIGNOFF PASS for both
variants with 12 faults caught, and `spec/values.csv` of both variants holds the same figures as that of the
`.ci/run` of commit 92dcd5c, with the own row `gain_law` (met) added.

The uncalibrated spread was 0.0092 on the first digi-MOS drawing; the new drawing has other devices (wide cascode
fingers, option fingers, new dummies), so the 30 fixed seeds draw other mismatch values.

## Studies

Each study prints its tables; the reports give every figure with the command that made it.

| Study | Command | Report |
|---|---|---|
| precision figure of merit of a run's staircases | `python -m jestile.fom build/signoff/dac5-coarse` | the Figures table above; `--bench uncalibrated` gives 4.17 bits at tt (30 samples, worst seed 10) for the uncalibrated digi-MOS on the same run |
| ladder mismatch Monte Carlo, MOS and resistor ladders, 3 to 9 bits | `python -m jestile.ladder` | `doc/ladder_mc.md` |
| kit constants, one unit at each corner, unit-pair Monte Carlo | `python -m jestile.sizing --monte-carlo` | `doc/sizing.md` |
| VCAS, calibration unit width, reference current and words | `python -m jestile.study.bias` | `doc/sizing.md` |
| output unit, series factor, margins, bits, DNL against full scale | `python -m jestile.study.sizing_study ...` (full command in the report) | `doc/sizing.md` |
| the series factor under both source laws | `python -m jestile.study.source_law`, `ngspice -b benches/source_law.sp` | `doc/design_review.rst`, case S1 |
| both LAW settings under both source laws, series search of the calibration ladder | `python -m jestile.study.sizing_study ... --calibration 4.0 --law-table` (full command in the report) | `doc/sizing.md`, run G |
| floorplan, gate density and gradient of the drawn cells | `python -m jestile.layout.report`, `python -m jestile.gradient` | `doc/layout.md` |
| the array experiment: uncalibrated ladders against calibrated pairs, an arm for each source of spread | `make array LADDERS=20 SEED=1` (in CI) and `LADDERS=50` | `doc/array.md` |
| the ladder model from the extracted W and L against signoff's nominal staircases, and the pair cut | `make proof` (in CI, both variants) | `doc/proof.md` |
| the series settings under the kit's law and the long-device law at 10 nA to 1 uA | `python -m jestile.study.proof build/signoff/dac5-coarse --series-table` | `doc/proof.md` |
| the model's speed against ngspice, N Monte Carlo staircases with each side's set-up counted, outside CI | `python -m jestile.study.model_speed` | `doc/proof.md`, run M4 |
| the device law table that the speed benchmark loads | `python -m jestile.study.law_table` (writes `jestile/data/law_tables.json`) | `doc/proof.md`, Speed |
| the staircase bench at the corner crossings, 30 samples each, outside CI | `make crossings VARIANT=coarse` (and `fine-trim`) | `doc/proof.md` |

The sizing gives an output unit of W = L = 6 um, a series factor of 0.84, a calibration unit of 4 x 6 um, VCAS
of 0.74 V and reference currents of 55.35 nA (coarse) and 49.20 nA (fine-trim) at 100 nA full scale, with expected
precisions of 3.84 to 3.90 bits (coarse) and 4.48 to 4.59 bits (fine-trim) over the three corners (runs S and B of
`doc/sizing.md`). The coarse reference has since been re-centred on 50 nA, which widens its calibration range to a
reference 25 % high and gives 3.73 to 3.74 bits expected (runs V and W). The series factor cancels a split of the
kit's own source law; under the symmetric weak-inversion law it would give a step of +1.65 LSB from 15 to 16 (run
S), and the balancing factor moves with the inversion level. No simulation can settle which law silicon follows, so
the output ladder of `dac5` carries the two-bit series trim word: in the ladder model fed with the extracted W and L
every full scale from 10 nA to 1 uA has a word within 0.5 LSB under both laws (0.272 LSB at most, run E of
`doc/sizing.md`), and the benches find the word on the measured staircase, as a tester would on silicon. Which law
holds, and so which word each full scale needs, stays an open item.

`pip install -e ".[plot]"` adds matplotlib for `python -m jestile.study.ladder_mc_plot`, which draws
`doc/ladder_mc.png`.

## Open items

Everything not built yet, and every figure not met, is listed in `signoff/pending`. No release is cut while it
holds a row.
