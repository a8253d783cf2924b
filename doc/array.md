# The array experiment

We repeat the array measurement of "Compact low-power calibration mini-DACs for neural arrays with programmable
weights" (IEEE Transactions on Neural Networks, 2003, sections II to IV) on our own extracted layouts. The paper
measured 50 digi-MOS ladders of W = L = 3 um units in a linear array 2.6 mm long, every gate tied to one reference
transistor, and found a full-scale spread of 47 % (1.1 bits). Normalised to each ladder's own total it was 4.8 bits,
calibrated in pairs 3.8 bits, and with the finer calibration step 4.4 bits. Here each source of that spread gets an
arm of its own, so that we can see which of them our 6 um ladders on one die actually suffer from.

The tiler stacks copies of a drawn block into a row, a digi-MOS (`digimos5`) or a calibrated pair (`dac5`). Signoff
checks each row in DRC and LVS and extracts it, and one ngspice run with the kit's mismatch biases every ladder of a
row. The study module reads what the runs print and makes the table below. It refuses a log in which ngspice
reported an error, a checkvalid warning or an aborted simulation.

    make array                      # 20 ladders, seed 1, as in CI
    make array LADDERS=50 SEED=1    # the paper's count

A different `SEED` is a new mismatch draw and is reported under its own name. The report goes to
`build/array/report-LADDERS-SEED.md`, and the run folders, one a part of the bench, to `build/array/run-LADDERS-SEED/`.
Each run folder holds a file `seed` with the seed of its draw, and `read` refuses a folder without one or with
another seed than its `--seed`.

## Rows

A row is built by `jestile.layout.array.stack` from one block placement. The blocks are stacked downwards so that
the bottom side of each block's guard ring is the top side of the next one's, and the two side straps of the rings
join into two straps that run the length of the row. Every port of a block except `VSS` becomes a port of the row
with the block's index as a suffix (`D_3`, `G_3`, `B4_3`, ...), so the bench decides what is shared. `VSS` is
labelled on the right ring side of the first and the last block, where the row is fed.

The pitches, sizes and ring rises below are printed by `python -m jestile.study.array build --ladders N` for N of
20, 50, 60 and 62 (run B, on the tree of this report's last commit; the rows are the same shapes as at e7e0ca1).

| Row | Block | Configuration | Pitch (um) | Width (um) | Length, 20 ladders (um) | Length, 50 ladders (um) |
|---|---|---|---|---|---|---|
| `row_digimos` | `digimos5`, one ladder | `configs/coarse.toml` | 10.72 | 119.1 | 214.9 | 536.5 |
| `row_small` | `digimos5`, one ladder | `configs/small.toml` | 8.16 | 65.1 | 163.6 | 408.3 |
| `row_coarse` | `dac5`, a pair | `configs/coarse.toml` | 15.54 | 119.1 | 155.9 | 389.0 |
| `row_fine` | `dac5`, a pair | `configs/fine-trim.toml` | 15.54 | 143.7 | 155.9 | 389.0 |

Since the commit that brings the routed wrappers, each block's edge lies 0.135 um outside its ring, so every row is
0.27 um wider and longer than in run B (119.405 by 215.17 um for 20 digi-MOS ladders, as the CI run's `make array`
prints it); the pitches, the devices and the ring rises, which follow the rings, are unchanged.

`configs/small.toml` is the coarse configuration with units of W = L = 3 um, the size of the paper's array. Its
series factor of 0.84 was sized for the 6 um unit and was not searched again for this one.

The ring is the only conductor that brings `VSS` to the blocks, and we draw no straps over it. Each block draws at
most its ladders' whole current at the full scale, 103.2 nA a ladder. `jestile.layout.array.ring_drop` solves the
two side straps (met1 0.4 um and li 0.33 um each, at the kit's high sheet resistances of 0.145 and 17.0 ohm per
square, read from the `(hrhc)` extraction style of the kit's Magic technology file) with a horizontal ring side
across each block, and the tiler refuses a row that rises more than 100 uV above its feeds. With the slope of 43 mV
per e-fold measured below, 100 uV moves a weak-inversion current by 0.23 %, under a third of the local full-scale
sigma of one 6 um ladder. The rise is 12.6 uV for 20 digi-MOS ladders and 69.3 uV for 50 (run B). Sixty ladders
(98.0 uV) is the longest 6 um row. The build command takes even counts only, and 62 is refused (104 uV) with a
message that names the missing straps. `tests/test_array.py` holds the limit at 60 against 70. Side by side, as in
the paper's array, the ring would carry the current 119 um a block: `ring_drop` with a pitch of 118.6 um and 11.2 um
across gives 90.2 uV for 19 ladders and 100.2 uV for 20, so the same rule would stop at 19. No such row was drawn;
this is why the rows are stacked. Magic's extraction for our benches keeps no wire resistance, so the simulated rows
do not see this drop. It is a drawing rule only.

`make array` runs `signoff run signoff/array.toml --only drc,lvs,faults` on the four rows before it extracts them.
Signoff's last line is then SIGNOFF PARTIAL, because the rows are checked, not signed off as a block. The planted
fault `row_gap` (`tests/faults/row_gap.patch`) stacks the blocks 1 um apart, so that each keeps a ring of its own
and the inner blocks lose `VSS`; LVS must fail, and does. The small-unit row first failed LVS because the cascode
comb's contact landed on a met1 vertical of ladder node 3; the router now moves that contact clear of every
vertical that crosses the comb (case A1 of `doc/design_review.rst`). The cells `dac5` and `digimos5` of both
variants are unchanged by this, shape for shape.

## The bench

`benches/array.sp` holds the supplies, the output code and the control script. The study puts the model library (the
kit's `_mm` sections, so every device draws its own mismatch), the seed, the corner, the extracted row and a
generated netlist of instances, ammeters and references in front of it. Each row runs on its own, because ngspice's
set-up time for the kit's mismatch models grows faster than the device count. With a first version of the bench, in
which the pairs and the small row shared one deck, `ngspice -b` spent 6.7 minutes before the first operating point
of the 20-ladder deck (about 4000 devices) and about 30 s on the 4-ladder deck (about 1300). The output code is one
swept voltage that behavioural sources decode into the bits, so a staircase is one `dc` sweep and each code starts
from the solution of the one before. Every drain sits at 0.9 V, VCAS at 0.74 V and LAW low, as in the signed-off
benches. The series trim word of every calibrated pair is held at 0 (S1 and S0 low, SB1 and SB0 at VDD), the setting
sized for the kit's law at 100 nA, in which the trim's option fingers have drain and source tied and carry no current.

| Part | Run folder | Row | What it does |
|---|---|---|---|
| 1 | `tt_row` | `row_digimos` | arms (a), (b), (c) and (g) in turn on the same ladders, and 100 single units on the common gate |
| 2 | `tt_small` | `row_small` | arm (e) |
| 3 | `tt_coarse`, `tt_fine` | `row_coarse`, `row_fine` | arm (d): the calibration search, then the staircase |
| 4 | `held_tt`, `held_ss_cold`, `held_ff_hot` | `row_digimos` | arm (f), one seed, so the same ladders are seen at each corner |

The arms are these.

- (a) One gate voltage. A diode of 32 units fed with 512/31 of the full scale sets the common gate, as in
  `benches/uncalibrated.sp`, and each ladder's gate hangs from it through a source of 0 V.
- (b) A linear threshold gradient along the row. The gate sources are set to -g y about the row's centre, so the
  threshold rises by g per um towards the first ladder. We use g = 1 and 10 uV/um, the ends of the range that
  `doc/layout.md` calls plausible (one to two orders of magnitude below 0.1 mV/um). It is an assumed value, since
  the kit's models carry no spatial gradient. Across the 20-ladder row (204 um between the outer ladders) it is 0.2
  and 2.0 mV, across 50 ladders 0.5 and 5.3 mV. The paper fitted a third-order polynomial to the current of one
  transistor of each ladder along its 2.6 mm (its Fig. 12) and left a random part of 3.8 %. The size of the fitted
  curve is only in that figure, which our plain-text copy of the paper does not hold, so its gradient cannot be set
  beside ours as a number.
- (c) Current bias. The bench steps each ladder's gate source six times, on an assumed slope of 35 mV per e-fold,
  until the ladder's whole current (D, DUMP and T) is 32/31 of the full scale, and refuses a residual above 1e-4.
  This stands in for the loop of the paper's Fig. 6.
- (d) Calibrated pairs. Each `dac5` of a pair row has its own reference source (the configuration's `reference_na`:
  55.35 nA coarse in runs A20 and A50, 50 nA since the coarse cell was re-centred, and 49.2 nA fine-trim). The bench sweeps the calibration word of every pair together at full code, keeps for each pair the
  word whose full scale is nearest 100 nA, sets it, and steps the code. The study checks each kept word against the
  printed search.
- (e) Small units. The row of 3 um ladders on a diode of 32 units of its own size.
- (f) One gate voltage held across the corners. The typical run's common gate voltage (0.4769 V) drives the 6 um row
  at tt, ss_cold and ff_hot.
- (g) Mirror copies. A diode of 16 units fed with 8 times the ladder current sets a copy gate, and each ladder has a
  mirror device of two units on it. Each ladder's whole current is then forced to its own copy, as in (c).

The full-scale spread is 6 sigma of I(31) over the row's mean I(31). The precision is the worst 6 sigma over the 32
codes as a fraction of the full scale, and the bits are log2(1 / precision), as in the specification. The full scale
is the row's own mean I(31), and 100 nA for the calibrated pairs.

## Results

| Run | Command | Commit | Time |
|---|---|---|---|
| A20 | `make array` (20 ladders, seed 1) in a clean clone | e7e0ca1 | 7 min 18 s on two cores, of which 6 min for the simulation |
| A50 | `make array LADDERS=50 SEED=1` in a clean clone | e7e0ca1 | 26 min 57 s on two cores, of which about 24 min for the simulation |
| B | `python -m jestile.study.array build --ladders N`, N of 20, 50, 60 and 62 | the last commit of this report | seconds |
| A20T | `make array` (20 ladders, seed 1) as the `.ci/run` of run C6 of the README runs it, in a clean clone | e68bfac | part of that run |

CI runs A20 as part of `make`. Both runs used the kit under `PDK_ROOT` (`sky130A`) on 2026-12-24. They predate the
series trim: since it, each `dac5` of a pair row holds two trim fingers and two switch pairs more on every output
series element (held off), which draw mismatch values of their own, so the same seed gives the calibrated pairs other
samples, and the coarse pairs take the re-centred 50 nA reference. The digi-MOS rows are unchanged. The (d) rows
below are those of the cells before the trim. Run A20T gives them for the trimmed cells: the coarse pairs (words 23
to 25) spread by 8.28 % in full scale and 8.31 % at their worst code (31), 3.59 bits, and the fine-trim pairs
(words 14 to 17) by 3.29 % and 3.43 % (code 15), 4.87 bits. Every digi-MOS arm of A20T is the same as A20's.

| Arm | A20: full-scale spread | A20: worst 6 sigma (code), bits | A50: full-scale spread | A50: worst 6 sigma (code), bits | Seed paper |
|---|---|---|---|---|---|
| (a) one gate voltage, local mismatch | 4.69 % | 4.84 % (21), 4.37 | 6.00 % | 6.00 % (31), 4.06 | 47.00 % (1.1 bits, voltage-biased) |
| (a) divided by each ladder's own full scale | none, by construction | 2.61 % (15), 5.26 | none, by construction | 2.38 % (15), 5.40 | 3.59 % (4.8 bits, current-biased) |
| (b) gradient of 1 uV/um | 4.96 % | 4.99 % (21), 4.33 | 6.33 % | 6.33 % (31), 3.98 |  |
| (b) gradient of 10 uV/um | 10.85 % | 10.85 % (31), 3.20 | 22.48 % | 22.48 % (31), 2.15 |  |
| (c) current-biased, total forced to the reference | 0.25 % | 2.60 % (16), 5.26 | 0.38 % | 2.47 % (16), 5.34 | 3.59 % (4.8 bits, current-biased) |
| (d) calibrated pairs, coarse | 4.80 % | 4.80 % (31), 4.38 | 6.33 % | 6.33 % (31), 3.98 | 7.18 % (3.8 bits, calibrated) |
| (d) calibrated pairs, fine-trim | 3.60 % | 3.90 % (19), 4.68 | 3.38 % | 3.49 % (29), 4.84 | 4.80 % (4.4 bits, finer step) |
| (e) W = L = 3 um units, one gate voltage | 10.56 % | 11.63 % (25), 3.10 | 10.79 % | 10.79 % (31), 3.21 | 47.00 % (1.1 bits, voltage-biased) |
| (g) each ladder on its own mirror copy | 5.03 % | 5.03 % (31), 4.31 | 6.04 % | 6.04 % (31), 4.05 |  |
| (f) gate held, tt | 4.27 % | 4.56 % (29), 4.45 | 3.82 % | 4.26 % (26), 4.55 |  |
| (f) gate held, ss_cold | 5.86 % | 6.24 % (29), 4.00 | 5.23 % | 5.80 % (26), 4.11 |  |
| (f) gate held, ff_hot | 3.46 % | 3.70 % (29), 4.76 | 3.13 % | 3.49 % (26), 4.84 |  |

In A20 the corner-held full scales pool to a full-scale spread of 594 % over the three corners (the mean full scale
is 8.3 nA at ss_cold, 97.4 nA at tt and 382.7 nA at ff_hot), which is below zero bits, and in A50 to 591 % (8.2,
97.3 and 382.2 nA). In both runs signoff passed DRC, LVS and the `row_gap` fault on all four rows.

### Beside the signed-off rows

| Figure | Value | Run |
|---|---|---|
| `uncalibrated_spread` (stretch row), sigma/mean of the digi-MOS at code 31, tt, 30 samples | 0.0095 (6 sigma 5.7 %) | the CI run of commit 21e2bd1 (README) |
| arm (a), sigma/mean at code 31 | 0.0078 (A20), 0.0100 (A50) | A20, A50 |
| `dac5` coarse at tt, worst 6 sigma | 6.09 % (4.04 bits) | the CI run of commit 21e2bd1 |
| arm (d) coarse, worst 6 sigma | 4.80 % (A20), 6.33 % (A50) | A20, A50 |
| `dac5` fine-trim at tt, worst 6 sigma | 3.16 % (4.98 bits) | the CI run of commit 21e2bd1 |
| arm (d) fine-trim, worst 6 sigma | 3.90 % (A20), 3.49 % (A50) | A20, A50 |

The signed-off rows take 30 fixed seeds of one cell; the array takes one seed of a row of cells, so the two agree
only within their sampling errors (about 13 % of a sigma for 30 samples, 16 % for 20).

### Second computations

Each figure that signoff does not simulate is set against a second computation in the same run, and the study
refuses the run when the two are a factor of two apart (5 % for the gradient). It also refuses figures that no run
can give. A residual or sigma must not be negative, and n UT must be positive. The mirror copies, the forced arm's
targets and unforced totals and the full scales of the gradient arms must be positive currents. Every gradient slope
must be finite and belong to a known arm, and both figures of a comparison must be finite and positive.

| Figure | Second computation | A20 | A50 |
|---|---|---|---|
| arm (a), sigma/mean at code 31 | the numpy ladder Monte Carlo (`jestile.ladder`, 20000 samples, seed 1) at the unit sigma of 100 single units on the common gate | 0.78 % against 0.75 % (unit sigma 1.33 %) | 1.00 % against 0.81 % (unit sigma 1.43 %) |
| arm (b), d ln(I31)/dy | -g / (n UT), with n UT from arm (c)'s gate offsets against the log of target over the unforced current (43.0 mV) | -0.0233 and -0.2327 against -0.0233 and -0.2325 per mm | -0.0233 and -0.2326 against -0.0233 and -0.2326 per mm |
| arm (g), sigma/mean at code 31 | arm (c)'s sigma and the copies' own sigma, added in quadrature | 0.84 % against 0.85 % (copies 0.85 %) | 1.01 % against 1.00 % (copies 1.00 %) |

`tests/test_array.py` recomputes arm (a)'s full-scale spread by hand from the printed currents of a committed
4-ladder run (`tests/fixtures/array/ladders4_seed1`), holds the numpy model to the propagation-of-error value of
0.561 element sigmas of `doc/ladder_mc.md`, and checks the ring drop against the closed form of a row fed at both
ends.

## What the arms show

With 6 um units and local mismatch alone the voltage-biased row gives 4.4 bits over 20 ladders and 4.1 over 50, near
the 4.45 bits that `doc/ladder_mc.md` predicts for a 1.36 % unit, and the paper's 47 % does not appear. Units of 3
um double the unit sigma and give 3.1 and 3.2 bits, still far from it. A gradient at the top of the plausible range
costs 1.2 bits over 20 ladders and 1.9 over 50, because it grows with the row's length. Only a gate voltage carried
across corners reaches spreads of the paper's size: the same ladders give 8.3 nA at ss_cold and 383 nA at ff_hot for
a nominal 97 nA. That is what a voltage-biased array meets across dies and temperature, and it is what calibration,
or the current bias that the calibrated pair provides, takes away.

Forcing each ladder's total to the reference gives 5.3 bits, better than the paper's 4.8 bits; our units are
four times larger in area. A mirror copy per ladder costs most of that again (4.3 and 4.1 bits), as the copies' own
sigma of 0.85 to 1.00 % adds to the full scale.

Every coarse pair kept word 26 in A20, and 19 of the 25 in A50 (four kept 25 and two 27). The coarse calibration
step is about 1/27 of full scale, 3.7 %, which is wider than the local spread it would correct, so on one die the
coarse calibration corrects little and the pairs spread about as two uncalibrated ladders do (4.4 and 4.0 bits).
The fine-trim step is about half as wide and spreads the words over 15 to 17, which brings the pairs to 4.7 and
4.8 bits. On a real array the calibration's task is the spread between dies and
temperatures of arm (f) (case A3 of `doc/design_review.rst`).

## Limits of the study

- One seed at each size. Twenty ladders give a sigma to about 16 %, ten pairs to about 24 %.
- The gradient is applied ladder by ladder at each ladder's centre, not finger by finger inside it; the drawn
  ladder's own response to a gradient is the subject of `doc/layout.md`.
- The bench's references, copies, sources and bit decoders are ideal elements or plain kit devices outside the
  extracted rows. The rows themselves are the extracted layouts.
- The held-gate runs draw other mismatch values than the typical run of part 1, whose reference devices come
  first in its netlist, so arm (f) at tt is a second draw of arm (a), not a repeat.
- The ring drop is a drawing rule. The simulated rows have no wire resistance.
