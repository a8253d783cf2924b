# Sizing of the mini-DAC ladders

This note gives the sizes that the project computes from the SKY130 kit, and the runs that computed them. The sizes
are written to `configs/coarse.toml` and `configs/fine-trim.toml` by the sizing study's generator; the `dac5` and
`digimos5` layouts are drawn from `configs/coarse.toml`. The fine-trim `dac5` is drawn from `configs/fine-trim.toml`.

## Runs

Every figure below names one of these runs. Runs K, B, S and L were made on 2026-12-23 from commit 727c1e6. Run G
was made on 2026-12-24 from commit fdd011d, whose sizing code is that of commit addb419, the commit that adds its
`--calibration` and `--law-table` options and the geometry record; it rewrote both configurations unchanged. Runs T
and E were made on 2026-12-24 on the working tree of the series trim (issue 19) over commit 46ccdf6, before it was
committed: run T with the study's trim table, run E in a copy of that tree after `make VARIANT=coarse layout views`,
with the staircase bench that searches the trim word. Runs V and W were made the same day on that tree with the
decision below applied only where said. All of them ran with the kit under `PDK_ROOT` (`sky130A`),
ngspice at one thread a run and fixed seeds, runs T and E pinned to cores 2 to 7 with `taskset -c 2-7`.

| Run | Command | What it makes | Time |
|---|---|---|---|
| K | `python -m jestile.sizing --monte-carlo` | kit constants, one unit at each corner, the unit-pair Monte Carlo | 19 s |
| B | `python -m jestile.study.bias` | VCAS, operating points, calibration unit width, reference currents, words | 47 s |
| S | `python -m jestile.study.sizing_study --drain 0.257 0.172 0.332 --full-scale-drain 0.330 0.257 0.250 --words 26 26 26 16 17 15 --write 4.0 0.74 55.35 49.2` | output unit, series factor, margins, bits, DNL against full scale, both configurations | about 2.5 min |
| L | `python -m jestile.study.source_law` | the ladder split under the symmetric source law | under 1 s |
| G | `python -m jestile.study.sizing_study --drain 0.257 0.172 0.332 --full-scale-drain 0.330 0.257 0.250 --words 26 26 26 16 17 15 --calibration 4.0 --law-table --write 4.0 0.74 55.35 49.2` | everything of run S, the series search of the calibration ladder, both LAW settings under both source laws, both configurations with their geometry record | 89 s |
| T | the command of run G, whose `--law-table` now gives every trim word | everything of run G, every trim word under both source laws, both configurations with `trim_bits = 2` | 92 s |
| E | `signoff sim signoff/dac5.toml staircase --corner tt --samples 0 -D variant=coarse`, then `python -m jestile.study.proof build/signoff/dac5-coarse.sim.staircase --series-table` | the trim settings at 10 to 1000 nA from the extracted W and L of the coarse `dac5` | 8 s and 31 s |
| V | for each reference ratio of the coarse cell (0.5535, 0.50 and 0.46, with `nominal_word` 26, 23 and 21 in `benches/coarse.spice`): `signoff sim signoff/dac5.toml staircase --corner tt,ss_cold,ff_hot --samples 30 -D variant=coarse`, and the same nominally with `--at iref_pct=-45,-40,...,45`; the same range scan for fine-trim; the figures read with `python -m jestile.fom RUN --seeds-from-run --samples 30 --at none` and from each log's `cal_found` and `cal_word` | the calibration range study | about 5 min a ratio on six cores |
| W | the command of run T with `--words 23 24 23 16 17 15 --write 4.0 0.74 50.0 49.2` | both configurations with the re-centred coarse reference, and the expected precision at word 23 | 124 s |

The inputs of runs S, G and T are outputs of run B: the branch drain voltages are the `d4` column at D = 0.9 V of
run B's operating points at 100 nA (at each corner) and at tt for 10 nA, 100 nA and, at VCAS = 0.83 V, 1 uA; the
words are run B's words at each corner.

The corners are those of the specification: tt at 27 C, ss_cold (the kit's ss models at -40 C) and ff_hot (ff at
85 C).

## Kit constants

Run K reads them from the kit's model files; nothing is retyped.

| Figure | Value | Source |
|---|---|---|
| nfet_01v8 threshold matching constant | 3.356 mV um | `models_global.spice` of the kit's continuous models |
| geometry factor | (0.008 x 8/L + 0.992)(0.035 x 7/W + 0.965)(0.001 x 56/(WL) + 0.999) | `models_fet.spice`, the `delvto` expression |
| geometry factor at W = L = 6 um | 1.00908 | run K |
| threshold sigma of a 6/6 um device | 0.5644 mV | run K |

## One unit at each corner

One nfet_01v8 of W = L = 6 um, its gate set for 50 nA with the drain at 0.9 V (`benches/device_sweep.sp`, run K).
n is the slope factor from ln I against the gate voltage over +-10 mV; a is the coefficient with which the source
voltage enters, I ~ exp(-a Vs/UT), with gate and bulk fixed, fitted over 0 to 150 mV, and near 0 mV and near
100 mV; vds99 is the drain voltage at which the current reaches 99 % of its value at 0.9 V; the knee is where the
current reaches 99 % of the straight ln I line through 0.2 and 0.9 V; the slope is that line's slope; sigma is the
predicted current sigma, the threshold sigma over n UT.

| Corner | T (C) | Vg (V) | n | a | a near 0 mV | a near 100 mV | vds99 (V) | knee (V) | slope (%/V) | sigma (%) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 27 | 0.4681 | 1.6364 | 0.8408 | 0.7774 | 0.8635 | 0.7991 | 0.1171 | 10.874 | 1.334 |
| ss_cold | -40 | 0.5478 | 1.7114 | 0.8337 | 0.7437 | 0.8637 | 0.8191 | 0.1108 | 13.474 | 1.642 |
| ff_hot | 85 | 0.3983 | 1.6126 | 0.8424 | 0.7903 | 0.8617 | 0.7820 | 0.1229 | 9.401 | 1.134 |

The plan quotes n of about 1.61 and a of 0.79 at tt. The fit here gives 1.636 and 0.84 over 0 to 150 mV; 0.78
near 0 mV is close to the plan's figure. vds99 is large because the drain slope (channel-length modulation and
DIBL) never flattens; the knee, near 4.5 UT, is the figure that saturation rules use.

**Second simulation.** The ngspice Monte Carlo of 200 unit pairs at tt (`benches/unit_pair_mc.sp`, seed 1, run
K) gives a mean current of 50.045 nA, a pair ratio sigma of 1.886 % and so a device sigma of 1.334 %, against the
1.334 % predicted: +0.0 %, inside the 15 % that issue 4 asks for.

## VCAS

Run B biases the uncalibrated digi-MOS (`benches/uncalibrated.sp` with the digi-MOS netlist of
`configs/coarse.toml`) at code 31 with D at 0.9 V, sweeps VCAS from 0.60 to 1.00 V in 10 mV steps, and finds the
least VCAS at which the LSB branch unit and the termination unit both keep 4 UT of drain-source voltage, and keep it
at every higher VCAS.

| Corner | 10 nA | 100 nA | 1000 nA |
|---|---|---|---|
| tt | 0.60 V | 0.66 V | 0.78 V |
| ss_cold | 0.64 V | 0.72 V | 0.81 V |
| ff_hot | 0.60 V | 0.62 V | 0.74 V |

**Chosen: VCAS = 0.74 V** for 10 to 100 nA full scale, the largest required value plus 20 mV, rounded up to
10 mV. 1 uA full scale would need 0.83 V. The cell keeps 0.74 V; the stretch rows at 1 uA are run at the VCAS of
the bench, and the 1 uA figures below are at 0.83 V.

Operating points at VCAS = 0.74 V (run B). `n5` is the last ladder node; `LSB` and `term` are the drain-source
voltages of the LSB branch unit and the termination unit with D at 0.9 V; the last three columns are with D at
0.25 V, the low end of the compliance row: the LSB unit's drain-source voltage and the branch cascode's.

| Corner | Full scale | v(g) | n5 | 4 UT | LSB | term | LSB at 0.25 V | cascode at 0.25 V |
|---|---|---|---|---|---|---|---|---|
| tt | 10 nA | 0.3831 V | 83.5 mV | 103.5 mV | 246.5 mV | 252.1 mV | 164.4 mV | 2.5 mV |
| tt | 100 nA | 0.4781 V | 88.5 mV | 103.5 mV | 168.4 mV | 174.0 mV | 142.3 mV | 19.1 mV |
| ss_cold | 10 nA | 0.4830 V | 67.6 mV | 80.4 mV | 165.7 mV | 170.1 mV | 153.5 mV | 29.0 mV |
| ss_cold | 100 nA | 0.5590 V | 72.1 mV | 80.4 mV | 101.5 mV | 106.3 mV | 95.0 mV | 82.9 mV |
| ff_hot | 10 nA | 0.2945 V | 97.1 mV | 123.5 mV | 318.4 mV | 324.9 mV | 153.3 mV | 0.5 mV |
| ff_hot | 100 nA | 0.4069 V | 102.7 mV | 123.5 mV | 227.8 mV | 234.4 mV | 143.1 mV | 4.4 mV |

At VCAS = 0.70 V, the value of finding R4 in the design review of the mini-DAC plan, the LSB unit at ss_cold and
100 nA keeps 69.5 mV against 80.4 mV (run B), which is the failure that R4 found. At 0.74 V every LSB and
termination unit keeps 4 UT at D = 0.9 V and at D = 0.25 V. With D at 0.25 V the output cascode leaves saturation
at every point but ss_cold at 100 nA; the ladder unit stays saturated, so the compliance at 0.25 V rests on the
ladder unit, as R4 says. At 1 uA and VCAS = 0.83 V the LSB unit at ff_hot keeps 120.9 mV at D = 0.25 V against
123.5 mV: just short.

## Calibration unit width

r is the current of an output unit (6/6 um) over that of a calibration unit of the same length and the listed
width, each of two fingers, at the gate that gives the output unit 51.6 nA, the drains at run B's `d4` voltage of
100 nA at VCAS = 0.74 V. The drift is the largest change of r from 27 C over -40 C and 85 C with the tt models.
The specification's stretch row `cal_holds` allows a full-scale change of one LSB, 3.2258 %, for a word found at
27 C; the study takes half of it, 1.6129 %, for the ratio alone and leaves the other half to mismatch and the
reference (finding R5 of the design review of the mini-DAC plan). The area is the plan's 400 um2 for a
calibration ladder of 3 um units (Calibrated mini-DAC library on SKY130, Budgets, Area) scaled with the unit width; it is
not a drawn area.

| W (um) | tt -40 C | tt 27 C | tt 85 C | ss_cold -40 C | ff_hot 85 C | drift | area |
|---|---|---|---|---|---|---|---|
| 3 | 2.1463 | 2.2029 | 2.2290 | 2.2690 | 2.1285 | 2.57 % | 400 um2 |
| 4 | 1.5535 | 1.5736 | 1.5829 | 1.5969 | 1.5474 | 1.28 % | 533 um2 |
| 4.5 | 1.3647 | 1.3765 | 1.3819 | 1.3900 | 1.3612 | 0.85 % | 600 um2 |
| 6 | 1.0000 | 1.0000 | 1.0000 | 1.0000 | 1.0000 | 0.00 % | 800 um2 |

**Chosen: calibration unit W = 4 um, L = 6 um**, the narrowest that keeps the drift inside the limit (run B). The
plan's 3 um unit drifts by 2.57 %, the 12 % full-scale move that R5 found once it is multiplied through a word.
The plan quotes r = 2.29 at 27 C and 2.36 at -40 C for the 3 um unit; the kit gives 2.20 and 2.15 for two-finger
units, and the plan's figures are not reproduced (a listed miss in `tests/test_bias.py`).

## Reference current and words

With r from the table above, the reference current is set so that the nominal word at tt is 26 for the coarse
variant and 16 for the fine-trim variant (run B). The reference scales with the full scale. The coarse reference has
since been re-centred on 50 nA and word 23 (Calibration range); the tables of this section are run B's.

| Variant | IREF at 10 nA | at 100 nA | at 1000 nA |
|---|---|---|---|
| coarse | 5.535 nA | 55.350 nA | 553.496 nA |
| fine-trim | 4.920 nA | 49.200 nA | 491.997 nA |

Words at each corner with those currents, and the (real-valued) words that samples 4 sigma off in gain would need.
The gain sigma of one cell combines 0.561 element sigmas of the output ladder and 0.545 of the calibration ladder,
whose element sigma is larger by the square root of 6 um over its width; the element sigma is taken as 1.36 % at
27 C, scaled with 1/UT. That 1.36 % is a typed value of the plan, a little below the 1.390 % of run S.

| Variant | Corner | r | Word | Gain sigma | -4 sigma | +4 sigma | Inside the range |
|---|---|---|---|---|---|---|---|
| coarse | tt | 1.5736 | 26 | 1.186 % | 24.72 | 27.28 | yes |
| coarse | ss_cold | 1.5969 | 26 | 1.527 % | 24.73 | 28.07 | yes |
| coarse | ff_hot | 1.5474 | 26 | 0.994 % | 24.49 | 26.61 | yes |
| fine-trim | tt | 1.5736 | 16 | 1.186 % | 13.72 | 18.28 | yes |
| fine-trim | ss_cold | 1.5969 | 17 | 1.527 % | 13.74 | 19.68 | yes |
| fine-trim | ff_hot | 1.5474 | 15 | 0.994 % | 13.32 | 17.08 | yes |

## Calibration range

The reference current comes from a PTAT reference or a mirror whose spread is large, so the calibration word must
absorb it, and the stretch row `cal_range` holds the search with the reference 25 % low and 25 % high at every
corner. With the coarse cell's reference at 55.35 nA (0.5535 of the full scale) the nominal word is 26 of 0 to 31,
and the search cannot find a word for a reference more than about 10 to 20 % high. A lower reference moves the
nominal word down and widens the range upwards, but the calibration step near the nominal word, 1/(c + 1) of the
full scale, grows with it, and so does the residual that the precision rows see. Run V measured three ratios on the
extracted coarse cell with the series trim, with the specification's fixed seeds 1 to 30 at each corner.

| Reference ratio | Nominal word (tt, ss_cold, ff_hot) | Reference range found at all three corners | Worst 6 sigma, bits (corner) | Worst sigma |
|---|---|---|---|---|
| 0.5535 | 26, 26, 26 | -45 % (the least tried) to +10 % | 6.689 %, 3.90 (ss_cold) | 1.115 % |
| 0.50 | 23, 24, 23 | -45 % to +25 % | 7.301 %, 3.78 (tt) | 1.217 % |
| 0.46 | 21, 22, 21 | -45 % to +35 % | 8.280 %, 3.59 (tt) | 1.380 % |

Every sample of the three ratios was monotonic and found its word. The binding precision rows (sigma at most
2.0833 % of the full scale) hold at every ratio, and the stretch row `precision4` (1.0417 %) is missed at every
ratio, so the choice is between the stretch rows `cal_range` and `precision4` and the precision that the binding
rows keep in hand. At 0.5535 the search fails at +15 % (ss_cold) and +20 % (tt), so a reference at the top of a
PTAT's spread would leave the cell uncalibrated. At 0.50 the range reaches +25 % at ss_cold and +30 % at tt and
ff_hot, for 0.12 bits of the worst corner, and 50 nA is the second output of the planned PTAT reference, whose
coarse word the plan puts near 23. At 0.46 the range grows by another 10 % for another 0.19 bits.

**Chosen: the coarse reference is re-centred on 50 nA at 100 nA full scale (`iref_ratio` 0.50, nominal word 23).**
The configuration records it (`reference_na = 50.0`, run W), and the expected precision at word 23 is 3.73 to 3.74
bits over the corners (run W), against the 3.78 bits measured in run V. The fine-trim reference stays at 49.20 nA;
its range is given in the README's conditions.

## Output unit and series factor

Run S measures the ladder laws of the kit (`jestile.ladder.measure`: the current of each finger width against its
source and drain voltages) at each corner, at the gate of run K, and solves the 5-bit ladder that the tiler would
place, for units of 3 to 8 um and series factors of 0.78 to 0.95. For each unit it takes the series factor whose
step from 15 to 16 lies nearest zero at tt, and then the monotonic margin at each corner: the least distance of any
step from -1 LSB, in sigmas of that step's own spread. The systematic DNL is first moved 0.06 LSB towards -1 LSB,
the largest error of the ladder model against ngspice in its comparison test. The step spreads come from a ladder
Monte Carlo of 4000 samples, seed 1: the largest DNL sigma is 16.76 element sigmas and the worst normalised
current sigma 0.270 element sigmas.

| Unit W = L | s | Corner | DNL 15-16 | DNL min | DNL max | Element sigma | Margin |
|---|---|---|---|---|---|---|---|
| 3 um | 0.86 | tt | +0.043 | -0.030 | +0.079 | 3.057 % | 1.92 |
| 3 um | 0.86 | ss_cold | +0.313 | -0.070 | +0.313 | 3.763 % | 1.99 |
| 3 um | 0.86 | ff_hot | -0.234 | -0.234 | +0.018 | 2.599 % | 1.62 |
| 4 um | 0.86 | tt | -0.063 | -0.063 | +0.034 | 2.186 % | 2.39 |
| 4 um | 0.86 | ss_cold | +0.198 | -0.056 | +0.198 | 2.691 % | 2.52 |
| 4 um | 0.86 | ff_hot | -0.313 | -0.313 | +0.020 | 1.859 % | 2.01 |
| 5 um | 0.84 | tt | +0.035 | -0.029 | +0.077 | 1.700 % | 3.42 |
| 5 um | 0.84 | ss_cold | +0.268 | -0.066 | +0.268 | 2.092 % | 3.45 |
| 5 um | 0.84 | ff_hot | -0.200 | -0.200 | +0.017 | 1.445 % | 3.06 |
| 6 um | 0.84 | tt | -0.063 | -0.063 | +0.037 | 1.390 % | 3.76 |
| 6 um | 0.84 | ss_cold | +0.143 | -0.052 | +0.145 | 1.711 % | 3.78 |
| 6 um | 0.84 | ff_hot | -0.282 | -0.282 | +0.020 | 1.182 % | 3.32 |
| 7 um | 0.85 | tt | +0.017 | -0.029 | +0.075 | 1.175 % | 4.86 |
| 7 um | 0.85 | ss_cold | +0.201 | -0.062 | +0.201 | 1.447 % | 4.71 |
| 7 um | 0.85 | ff_hot | -0.182 | -0.182 | +0.020 | 0.999 % | 4.53 |
| 8 um | 0.85 | tt | -0.043 | -0.043 | +0.051 | 1.018 % | 5.26 |
| 8 um | 0.85 | ss_cold | +0.138 | -0.054 | +0.150 | 1.253 % | 5.14 |
| 8 um | 0.85 | ff_hot | -0.245 | -0.245 | +0.020 | 0.866 % | 4.79 |

**Chosen: output unit W = L = 6 um (two fingers of 3 um), series factor 0.84**, the smallest unit that keeps 3.3
sigma at every corner (run S). The residual at the other corners is the step from 15 to 16 of +0.143 LSB at
ss_cold and -0.282 LSB at ff_hot. The element sigma is that of a unit of two 3/6 um fingers, a little above the
1.334 % of one 6/6 um device because of the geometry factor. The plan's 6 um unit and 0.85 stand within one step
of the series search.

**Both source laws.** The series factor cancels a split that the kit's models make, not one that a long device in
weak inversion must make (case S1 of the design review). Under the symmetric law, in which the current follows
f(Vs) - f(Vd), equal units split exactly and any narrowing unbalances the ladder: with s = 0.84 the step from 15 to
16 is +1.654 LSB (run S), and with 0.85 it is +1.540 LSB with the MSB branch at 52.72 % (run L). No simulation with
the kit can tell which law the silicon follows; the choice needs a measured test ladder, which is not built. The
suggested trimmable strip on each series unit is not built either. This risk stays open in `signoff/pending`.

## Drawn geometry and the series trim

The tiler draws a ladder unit as two fingers and a series element as two units, four fingers (side by side in the
calibration ladder, and apart in point symmetry in the output ladder of `dac5`, which changes no width). That is
the ladder whose fingers runs S, G and T solve, so the series factor holds only for it. Each configuration records
the geometry in its `[series]` table as `unit_fingers = 2` and `element_fingers = 4`, and the configuration's
geometry check refuses a configuration without the record or one whose output or calibration units are drawn with
another finger count.

**Output ladder.** Run G repeats the search of run S with the same inputs and chooses the same 6 um unit and
series factor 0.84. Every figure of the table in Output unit and series factor comes out again, except the largest
DNL of the 7 um unit at ff_hot, which is +0.021 LSB in run G against +0.020 in run S. Run G wrote both
configurations, which differ from those of run S only by the geometry record.

Run T repeats the search for the drawn geometry with the series trim. A trim finger whose bit is clear has its drain
tied to its source, so it carries no current, and the ladder searched at trim word 0 is the ladder of runs S and G.
Run T chooses the same 6 um unit and series factor 0.84, and wrote both configurations with `trim_bits = 2`, which
differ from those of run G only by that line. Its DNL figures come out up to 0.05 LSB apart from those of run G,
because the ladder model now takes its drain law at seven source voltages rather than at 0 V alone (doc/proof.md,
The model). In a one-off run, not kept, the 6 um ladder at s = 0.84 and tt, with the same law widths, gave -0.065 LSB
for the step from 15 to 16 with the code of commit fdd011d and -0.057 LSB with today's. The 4 um unit now balances
at 0.85 instead of 0.86. The chosen unit's rows in run T are:

| Unit W = L | s | Corner | DNL 15-16 | DNL min | DNL max | Element sigma | Margin |
|---|---|---|---|---|---|---|---|
| 6 um | 0.84 | tt | -0.053 | -0.053 | +0.012 | 1.390 % | 3.81 |
| 6 um | 0.84 | ss_cold | +0.166 | -0.027 | +0.166 | 1.711 % | 3.86 |
| 6 um | 0.84 | ff_hot | -0.281 | -0.281 | +0.046 | 1.182 % | 3.33 |

The 5 um unit keeps 3.04 sigma at ff_hot in run T, so 6 um stays the smallest unit with 3.3 sigma at every corner.
The bits of every variant and corner are those of Expected precision. At tt the DNL against full scale is +0.038,
-0.057 and +1.465 LSB for the step from 15 to 16 at 10 nA, 100 nA and 1 uA (run T).

**Calibration ladder.** Run G also searches the series factor of the calibration ladder, 4 um units of two 2 um
fingers at L = 6 um, with series fingers of 4 s / 2 um. It uses the same corners, gates and branch drain voltages as
the output ladder, and the same margin rule with the element sigma of a 4/6 um unit.

| Ladder | s | Corner | DNL 15-16 | DNL min | DNL max | Element sigma | Margin |
|---|---|---|---|---|---|---|---|
| calibration, 4 um | 0.84 | tt | +0.012 | -0.025 | +0.066 | 1.771 % | 3.21 |
| calibration, 4 um | 0.84 | ss_cold | +0.245 | -0.064 | +0.245 | 2.180 % | 3.24 |
| calibration, 4 um | 0.84 | ff_hot | -0.242 | -0.242 | +0.018 | 1.506 % | 2.77 |

The calibration ladder balances at 0.84 as well (runs G and T), so one series factor serves both ladders and the
configuration keeps it. At 0.84 its step from 15 to 16 lies 0.075 LSB above that of the output ladder at tt, 0.102
above at ss_cold and 0.040 above at ff_hot (run G). Its margin at ff_hot is 2.77 sigma in run G and 2.78 in run T,
under the 3.3 sigma that the output unit was chosen for. This note sets no margin for the calibration ladder. The
search covers the 5-bit calibration ladder of the coarse variant only, not the 6-bit one of the fine-trim variant.

**The series trim.** Because the kit's models do not follow the symmetric law, each series element of the output
ladder carries two trim fingers on the ladder gate, of 1/3 and 2/3 of the option width 2 (1 - s) W: 0.64 and 1.28 um
at s = 0.84, each 6 um long. Each trim finger's source is on the lower ladder node and its drain on a node of its
own (`out_o1a` to `out_o4a`, `out_o1b` to `out_o4b`). A switch (W = 0.42 um, L = 0.5 um) gated by S0 or S1 joins that
node to the upper ladder node, and one gated by SB0 or SB1 ties it to the lower node.

| Trim word S1 S0 | Trim fingers in the element | Series factor |
|---|---|---|
| 00 | none | 0.840 |
| 01 | 0.64 um | 0.893 |
| 10 | 1.28 um | 0.947 |
| 11 | both | 1.000 |

The calibration ladder keeps one option finger of 1.28 um in each series element, switched by LAW alone. The
ladder model takes a closed switch as a short. The table gives the output ladder's DNL in LSB from its drawn fingers
at 100 nA full scale for every trim word under both source laws (run T).
The kit's law is the ladder law measured at each corner, at the gates and drains of run S, with the widths of each
word's own fingers. Under the symmetric law every element conducts in proportion to its total width, as in run L,
and the split does not depend on the corner.

| Trim word | Source law | Corner | DNL 15-16 | Largest abs DNL |
|---|---|---|---|---|
| 00 | kit | tt | -0.057 | 0.057 |
| 00 | kit | ss_cold | +0.161 | 0.161 |
| 00 | kit | ff_hot | -0.285 | 0.285 |
| 00 | symmetric | any | +1.654 | 1.654 |
| 01 | kit | tt | -0.515 | 0.515 |
| 01 | kit | ss_cold | -0.264 | 0.264 |
| 01 | kit | ff_hot | -0.780 | 0.780 |
| 01 | symmetric | any | +1.065 | 1.065 |
| 10 | kit | tt | -1.037 | 1.037 |
| 10 | kit | ss_cold | -0.785 | 0.785 |
| 10 | kit | ff_hot | -1.300 | 1.300 |
| 10 | symmetric | any | +0.515 | 0.515 |
| 11 | kit | tt | -1.476 | 1.476 |
| 11 | kit | ss_cold | -1.208 | 1.208 |
| 11 | kit | ff_hot | -1.764 | 1.764 |
| 11 | symmetric | any | 0.000 | 0.000 |

Word 00 comes within 0.005 LSB of run T's search rows at 0.84, which take their drain law from the narrowest series
finger of all candidate factors (2.34 um). Each step of the word moves the step from 15 to 16 by about half an LSB
under either law. At 100 nA the kit's law is best served by word 00 and the symmetric law by word 11. The staircase
bench searches the word in every run, and the next section gives the best word at every full scale.

Before the trim, each series element of both ladders carried one option finger of 1.92 um (output) or 1.28 um
(calibration), switched by LAW. Run G gave the output ladder with LAW low -0.049, +0.159 and -0.270 LSB for the step
from 15 to 16 at tt, ss_cold and ff_hot under the kit's law and +1.654 LSB under the symmetric law, and with LAW
high -1.640, -1.428 and -1.873 LSB under the kit's law and 0.000 under the symmetric law. One bit could therefore
serve each law at 100 nA, but not every full scale (`release:design:series-trim`).

## Trim settings against full scale

Run E solves the output ladder of the extracted coarse `dac5` with its drawn W and L (trim fingers of 0.64 and
1.28 um) for every trim word at each full scale, under the kit's law and the long-device law. The kit's law is
measured at the gate, temperature and branch drain voltages of the nominal tt run of each full scale, with the
widths of each word's own fingers. Those runs hold the word that the bench kept, and another word would move the gate
a little, which the table leaves out. Under the long-device law every finger conducts in proportion to its width at
any inversion level, so the split is that of a linear ladder and does not depend on the full scale. The series factor
is the width of a series element over that of two termination units, from the extracted netlist.

| Full scale (nA) | Trim word | Series factor | Kit's law: largest abs DNL | Kit's law: 15 to 16 | Long-device law: largest abs DNL | Long-device law: 15 to 16 |
|---|---|---|---|---|---|---|
| 10 | 00 | 0.840 | 0.037 | +0.011 | 1.654 | +1.654 |
| 10 | 01 | 0.893 | 0.493 | -0.493 | 1.065 | +1.065 |
| 10 | 10 | 0.947 | 0.964 | -0.964 | 0.515 | +0.515 |
| 10 | 11 | 1.000 | 1.476 | -1.476 | 0.000 | +0.000 |
| 100 | 00 | 0.840 | 0.050 | +0.002 | 1.654 | +1.654 |
| 100 | 01 | 0.893 | 0.452 | -0.452 | 1.065 | +1.065 |
| 100 | 10 | 0.947 | 0.985 | -0.985 | 0.515 | +0.515 |
| 100 | 11 | 1.000 | 1.414 | -1.414 | 0.000 | +0.000 |
| 300 | 00 | 0.840 | 0.562 | +0.562 | 1.654 | +1.654 |
| 300 | 01 | 0.893 | 0.147 | +0.118 | 1.065 | +1.065 |
| 300 | 10 | 0.947 | 0.449 | -0.449 | 0.515 | +0.515 |
| 300 | 11 | 1.000 | 0.833 | -0.833 | 0.000 | +0.000 |
| 1000 | 00 | 0.840 | 1.683 | +1.683 | 1.654 | +1.654 |
| 1000 | 01 | 0.893 | 1.219 | +1.219 | 1.065 | +1.065 |
| 1000 | 10 | 0.947 | 0.635 | +0.635 | 0.515 | +0.515 |
| 1000 | 11 | 1.000 | 0.272 | +0.272 | 0.000 | +0.000 |

The best word at each full scale, with its largest abs DNL in LSB, and the word that the bench kept (run E):

| Full scale (nA) | Kept by the bench | Kit's law: best | Largest abs DNL | Long-device law: best | Largest abs DNL |
|---|---|---|---|---|---|
| 10 | 00 | 00 | 0.037 | 11 | 0.000 |
| 100 | 00 | 00 | 0.050 | 11 | 0.000 |
| 300 | 01 | 01 | 0.147 | 11 | 0.000 |
| 1000 | 11 | 11 | 0.272 | 11 | 0.000 |

Every full scale from 10 nA to 1 uA has a trim word within 0.5 LSB under both laws: at most 0.272 LSB under the
kit's law (1 uA, word 11) and no systematic DNL under the long-device law (word 11 everywhere). The bench's search,
which keeps the word whose measured step from 15 to 16 lies nearest one LSB, keeps the model's best word under the
kit's law at every full scale. At the kept word the model's largest abs DNL lies within 0.08 LSB of the measured one
(0.037 against 0.034, 0.050 against 0.057, 0.147 against 0.180 and 0.272 against 0.219 LSB from 10 nA to 1 uA).
Silicon between the two laws lands between the rows. Only a measured wafer can tell which law the silicon follows
and whether its word leaves the margin that the table shows.

The earlier table of doc/proof.md (run M3) scaled the one option finger of the cell before the trim in thirds and
took the drain law of every word from the narrowest finger measured (0.64 um). Its figures for words 00 at 10 and
100 nA (0.073 and 0.088 LSB) and 11 at 1000 nA (0.233 LSB) are replaced by those above.

## Expected precision

Bits at the worst code from the ladder mismatch (0.270 element sigmas, run S) and a uniform residual of one
calibration step at the corner's word (the step over the square root of 12), with 6 sigma of the sum taken as the
error and the bits as log2 of its inverse, as in the precision figure of merit (run S).

| Variant | Corner | Word | Element sigma | Step | Bits |
|---|---|---|---|---|---|
| coarse | tt | 26 | 1.390 % | 3.704 % | 3.88 |
| coarse | ss_cold | 26 | 1.711 % | 3.704 % | 3.84 |
| coarse | ff_hot | 26 | 1.182 % | 3.704 % | 3.90 |
| fine-trim | tt | 16 | 1.390 % | 2.083 % | 4.55 |
| fine-trim | ss_cold | 17 | 1.711 % | 2.041 % | 4.48 |
| fine-trim | ff_hot | 15 | 1.182 % | 2.128 % | 4.59 |

## DNL against full scale

The chosen ladder at tt, at the gate that sets each full scale and at run B's branch drain voltage for it; the
1 uA row is at VCAS = 0.83 V (run S).

| Full scale | Gate | Drain | DNL 15-16 | DNL min | DNL max |
|---|---|---|---|---|---|
| 10 nA | 0.3743 V | 0.330 V | +0.014 | -0.014 | +0.045 |
| 100 nA | 0.4681 V | 0.257 V | -0.065 | -0.065 | +0.036 |
| 1000 nA | 0.5721 V | 0.250 V | +1.534 | -0.240 | +1.534 |

At 1 uA the MSB unit is in moderate inversion, and the step from 15 to 16 is +1.53 LSB, as finding R8 of the design
review of the mini-DAC plan expected. DNL is quoted for 10 to 100 nA full scale; the 1 uA figures are reported as
measured.

## How each kind of figure is checked

Signoff re-simulates none of these figures; each kind is compared at one point with a hand calculation or a second
simulation in the tests (`make test`).

| Figure | Check |
|---|---|
| matching constant and geometry factor | `test_matching_constant_of_the_kit`, `test_geometry_factor_against_the_hand_product` |
| threshold and current sigma | `test_threshold_sigma_of_a_6um_unit`, `test_predicted_sigma_of_a_6um_unit`, and the unit-pair Monte Carlo, `test_monte_carlo_of_unit_pairs_meets_the_prediction` |
| n and a | `test_slope_factor_against_two_points`, `test_source_coefficient_against_two_points`: the fit against the currents at two points of the same sweep |
| knee, vds99, drain slope | `test_drain_figures_against_hand_values` |
| ladder staircase and DNL | `test_model_staircase_within_a_tenth_of_an_lsb_of_ngspice`, the ladder model against an ngspice staircase of the same ladder at drains of 0.25 and 0.9 V (largest error 0.05 and 0.06 LSB) |
| margin | `test_margin_against_a_hand_value` |
| bits | `test_expected_bits_against_a_hand_calculation` |
| LSB headroom against VCAS | `test_lsb_headroom_follows_vcas`: 40 mV more VCAS lifts the LSB unit's drain by between 0.6 and 1 times 40 mV |
| r and the word | `test_equal_units_have_a_ratio_of_one`, `test_word_from_iref_and_r_by_hand` |
| reference current | `test_coarse_reference_puts_the_word_at_26`, `test_fine_trim_reference_puts_the_word_at_16` |
| gain sigma and 4-sigma words | `test_gain_sigma_by_hand`, `test_four_sigma_sample_by_hand` |
| split under the symmetric law | `test_narrowed_series_against_the_hand_solution` (52.7 % for s = 0.85) |
| trim words under the symmetric law | `test_full_trim_symmetric_staircase_is_exact_for_any_factor`, `test_law_low_symmetric_msb_step_against_the_hand_solution` (+1.654 LSB for s = 0.84), `test_trim_word_symmetric_msb_steps_against_the_hand_solution` (+1.065 LSB for word 01) |
| trim words under the kit's law | `test_trim_word_model_against_ngspice`, the ladder model within 0.1 LSB of an ngspice staircase of the same ladder at tt and 0.257 V drains for words 01 and 11 (0.036 and 0.034 LSB in a one-off run) |
| option and trim finger widths | `test_option_width_at_084` (1.92 and 1.28 um), `test_trim_splits_the_option_width_one_to_two` (0.64 and 1.28 um) |
| trim table of the extracted cell | `test_series_table_rows_against_the_measured_staircase`, each full scale's row at the bench's kept word within 0.1 LSB of the measured staircase's DNL; `test_long_device_trim_settings_against_the_hand_solution` (+1.065 LSB for word 01); `test_series_factor_of_each_setting_from_the_drawn_widths` |

## What stays open

- The series factor rests on the kit's source law (case S1): open item `release:study:sizing`. The series trim
  gives a word within 0.5 LSB under both laws at every full scale from 10 nA to 1 uA in the model (run E). Which law
  the silicon follows, and so which word it needs and what margin that word leaves, only a measured wafer can tell.
- The calibration ladder keeps its one LAW option bit, which serves each law at 100 nA only (run G). It keeps 2.78
  sigma of monotonic margin at ff_hot (run T), and no margin has been set for it.
  The 6-bit calibration ladder of the fine-trim variant has not been searched.
- VCAS of 0.74 V does not serve 1 uA full scale; 0.83 V would (run B). The cell has one VCAS pin, so a user at
  1 uA must raise it; the 1 uA figures above are at 0.83 V.
- The output cascode is not saturated with D at 0.25 V at most points (run B); the compliance row rests on the
  ladder unit. The compliance bench measures 0.62 % at most on the extracted cells (README, Figures), so the
  unit carries it.
