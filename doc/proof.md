# The ladder model against the extracted dac5

The customer's proof holds the measured staircases of the drawn cell to a model that knows only the W and L of its
devices. `python -m jestile.study.proof RUN` reads the output ladder's fingers from the extracted `dac5` netlist of a
signoff run, measures the kit's device law at each nominal run's process, temperature and gate voltage, solves the
ladder with its branch drains held at the voltages that run printed, and compares the predicted staircase code by
code with the one that signoff measured. Each nominal run keeps the series trim word that its bench found, and the
model switches the trim fingers of that word on. Because most nominal runs keep word 0, the proof also runs the tt
deck once more with every trim finger on (word 3). CI runs it on both variants after
`signoff run` (`make proof`), and again on the pair-cut fault's patched copy; it fails when any staircase is more than
0.1 LSB (endpoint) from the model, and on the fault's copy also when the measured step from 3 to 4 does not fall by at
least 1 LSB.

## The model

Each finger is a device of the ladder network between its two nodes, on the common gate. Its current follows the
law measured in ngspice for single devices of the same W and L at the run's gate voltage:

    I = F_W(V_low) G(V_high - V_low; V_low)

F is a cubic fit of ln I against the source voltage at 0.9 V drain-source, one for each finger width. G is the drain
law, the current at a drain-source voltage against the current at 0.9 V, tabulated every 2 mV and measured at seven
source voltages from 0 to 150 mV. The source voltage matters because the kit's BSIM models are not separable: for a
2.52 um finger at the 1 uA gate voltage, G at 5 mV is 0.106 with the source at 0 V and 0.139 with it at 50 mV (a
one-off ngspice sweep at tt, not kept). A first model with one drain law at 0 V missed the staircases of run M1 by
0.07 to 0.08 LSB at 100 nA and by up to 0.31 LSB at 1 uA; the table of G against the source removed that.

A trim finger whose bit is set, or an option finger of the cell before the trim with LAW high, is joined to the
upper ladder node; one whose bit is clear carries nothing and is left out. Newton's method solves the free nodes with an analytic Jacobian, for many samples at once (each
sample scales each device's current by its own strength), and every sample starts from the nominal solution.

## Runs

| Run | Command | Made |
|---|---|---|
| M1 | `signoff sim signoff/dac5.toml staircase --corner C --samples 0` for C = tt, ss_cold and ff_hot (coarse), then `python -m jestile.study.proof` on the folders | the comparison at every nominal run |
| M2 | the same at tt on a copy with `tests/faults/pair_cut.patch` applied | the pair cut |
| M3 | `python -m jestile.study.proof RUN --series-table` on the folders of M1 | the series settings |
| M4 | `python -m jestile.study.law_table`, then `python -m jestile.study.model_speed` | the law table and the benchmark |
| X1, X2 | the commands of `make crossings VARIANT=coarse` and `VARIANT=fine-trim`, one corner at a time, 30 samples | the corner crossings |
| M5 | `python -m jestile.study.proof RUN` and `--fault pair_cut_dnl`, with the repaired readers, on the signoff runs of run C5 of the README (commit 6c5225c) | the run with `LAW` high and the planted move |
| X3 | the signoff commands of X1 and X2 again on the layout of commit 6c5225c, read by the repaired `python -m jestile.study.crossings` | the crossings with the strict reader |
| M6 | `signoff sim signoff/dac5.toml staircase --corner tt,ss_cold,ff_hot --samples 0 -D variant=V` on the cell with the series trim (coarse reference ratio 0.5535), then `python -m jestile.study.proof` on the folders, and the pair cut at tt | the trim run and the kept trim words |

Runs M1 to M4, X1 and X2 were made on 2026-12-24 on the tree of the commit that adds this report (M4 again on the tree
that adds the law table), with the kit under `PDK_ROOT`; M5 and X3 on the same day on the tree of the commit that
brings the repaired readers; M6 in a copy of the working tree of the series trim.
Their nominal logs at tt, ss_cold, ff_hot and of the pair cut are kept in `tests/fixtures/proof/`, where
`tests/test_proof.py` holds the model to them at 0.1 LSB with the netlister's W and L.

## Comparison

Largest difference between model and measurement at any code, in endpoint LSB (run M1). The model gets the step
from 3 to 4, where the pair-cut fault acts, within about 0.05 LSB everywhere (0.050 at ff_hot and 10 nA).

| Corner | 10 nA | 100 nA | 300 nA | 1000 nA | Reference 25 % low, high (100 nA) |
|---|---|---|---|---|---|
| tt | 0.039 | 0.007 | 0.003 | 0.019 | 0.007, 0.007 |
| ss_cold | 0.038 | 0.015 | 0.018 | 0.038 | 0.015, 0.015 |
| ff_hot | 0.097 | 0.009 | 0.004 | 0.004 | 0.009, 0.009 |

At 10 nA and ff_hot the model comes within 0.003 LSB of the limit. An LSB is 0.32 nA there, and the model leaves out
the junction leakage of the branch drains and the leakage of the off switches, which the extracted netlist carries.
A signoff run measures the 10 nA staircase at tt only, so CI does not meet that point.

With the pair cut (run M2) the weight-4 branch keeps one of its two fingers. The step from 3 to 4 falls to -1.241 LSB
measured and -1.238 LSB in the model, a move of -2.215 and -2.216 LSB from the faultless cell, and the staircases
differ by 0.010 LSB at most. Run M5 gives the same moves in both variants. The proof requires a measured fall of at
least 1 LSB, so a fault folder that is a copy of the clean run fails.

## The trim run

Every nominal run keeps the trim word that the bench found, so signoff's staircases switch the trim fingers on only
where the search keeps them. The proof therefore copies the tt nominal deck of the signoff run, sets `.param
trim=3`, and runs it in ngspice with one thread under signoff's ngspice settings (the run folder's
`spice/.spiceinit`, whose source path also finds the bench's search script in the checkout that signoff ran), in a
temporary folder that is kept only when the run cannot be read. Its log must print `trim_word = 3`, and it is
compared as `tt_trim_3`. `--no-trim-run` leaves it out, and a netlist without trim fingers has none to make.

The model reads `trim_word` from each log with the strict reader, as it reads the calibration word. The trim fingers
of each set bit (`out_oKa` for S0, `out_oKb` for S1) join their upper ladder nodes, and those of a clear bit carry
nothing, because their drains are tied to their sources. A deck whose `dac5` line connects the trim pins (the nets
`s1`, `s0`, `sb1` and `sb0`) must print exactly one trim word from 0 to 3. A deck without them is of the cell
before the trim, whose log must print none, and there LAW high still joins each option finger `out_oK` to its upper
node, as in the logs of runs M1 to M5. The netlist and every run must be of the same cell, and a netlist with trim
and LAW option fingers on the output ladder, or with one trim part alone, is refused.

Run M6 was made on 2026-12-24 in a copy of the working tree of the series trim over commit 46ccdf6, with the bench
that searches the trim word: `make VARIANT=V layout views`, `signoff sim signoff/dac5.toml staircase --corner
tt,ss_cold,ff_hot --samples 0 -D variant=V` for both variants, the same at tt on a copy with
`tests/faults/pair_cut.patch` applied, and `python -m jestile.study.proof` on the folders, pinned to cores 2 to 7.

| Variant (run M6) | Word | Gate (V) | Largest difference (LSB) | Step 3 to 4, measured | Step 3 to 4, model |
|---|---|---|---|---|---|
| coarse | 27 | 0.4766 | 0.0372 | +0.740 | +0.753 |
| fine-trim | 18 | 0.4763 | 0.0372 | +0.740 | +0.753 |

With `m=2` on the trim finger `out_o1a` of the coarse extracted netlist, the trim run fails at 0.148 LSB, and with
it on `out_o1b` at 0.311 LSB, while the nominal tt run, which kept word 00, holds at 0.0071 LSB (run M6, the same
in both variants). The trim run takes about 3.1 s of one core. Held at words 01 and 10 in one-off runs of the same
deck, the tt staircase lies 0.039 and 0.022 LSB from the model.

The trim run is further from the model than the runs at word 00 (0.0071 LSB), because the law takes its drain law
from the narrowest finger that it measures, here the 0.64 um trim finger. With the drain law of a 2.52 um finger the
trim run comes within 0.013 LSB (a one-off run, not kept).

In run M6 the nominal runs kept words 00, 01 and 11, and the pair cut's runs 10 and 11. Every nominal run that a
signoff run makes holds, at 0.0455 LSB (coarse) and 0.0458 LSB (fine-trim) at most, both at ss_cold with the
reference 25 % high and word 01. So does the pair cut, whose step from 3 to 4 moves by -2.488 LSB measured and
-2.473 LSB in the model at tt. The 10 nA staircase at ff_hot, which no signoff run makes, misses at 0.1049 LSB
(coarse) and 0.1035 LSB (fine-trim). Without the trim fingers and their switches in the extracted netlist it comes
within 0.0904 LSB (a one-off run of the coarse deck, not kept), so their junctions and off switches, which the model
leaves out, add about 0.014 LSB there.

## The series settings

From the extracted W and L of the coarse cell as drawn today (run M3), the next issue's series trim steps the option
finger of each series element in thirds of its drawn width (1.92 um), so that the series factor goes 0.84, 0.893,
0.947 and 1.0. The kit's law is measured at each full scale's own gate voltage and drain voltages (the nominal runs of
`dnl_range` and the tt run), with LAW low; a setting would move the gate a little, which the table leaves out. Under
the long-device law every finger conducts in proportion to its width at any inversion level, so the split is that of
a linear ladder and does not depend on the full scale.

| Full scale (nA) | Setting | Series factor | Kit's law: largest DNL (LSB) | 15 to 16 | Long-device law: largest DNL | 15 to 16 |
|---|---|---|---|---|---|---|
| 10 | 00 | 0.840 | 0.073 | +0.073 | 1.654 | +1.654 |
| 10 | 01 | 0.893 | 0.493 | -0.493 | 1.065 | +1.065 |
| 10 | 10 | 0.947 | 0.981 | -0.981 | 0.515 | +0.515 |
| 10 | 11 | 1.000 | 1.537 | -1.537 | 0.000 | +0.000 |
| 100 | 00 | 0.840 | 0.088 | +0.088 | 1.654 | +1.654 |
| 100 | 01 | 0.893 | 0.452 | -0.452 | 1.065 | +1.065 |
| 100 | 10 | 0.947 | 0.940 | -0.940 | 0.515 | +0.515 |
| 100 | 11 | 1.000 | 1.504 | -1.504 | 0.000 | +0.000 |
| 300 | 00 | 0.840 | 0.639 | +0.639 | 1.654 | +1.654 |
| 300 | 01 | 0.893 | 0.147 | +0.117 | 1.065 | +1.065 |
| 300 | 10 | 0.947 | 0.373 | -0.373 | 0.515 | +0.515 |
| 300 | 11 | 1.000 | 0.940 | -0.940 | 0.000 | +0.000 |
| 1000 | 00 | 0.840 | 1.749 | +1.749 | 1.654 | +1.654 |
| 1000 | 01 | 0.893 | 1.246 | +1.246 | 1.065 | +1.065 |
| 1000 | 10 | 0.947 | 0.752 | +0.752 | 0.515 | +0.515 |
| 1000 | 11 | 1.000 | 0.233 | +0.179 | 0.000 | +0.000 |

Under the kit's law the best setting is 00 at 10 and 100 nA (0.073 and 0.088 LSB), 01 at 300 nA (0.147 LSB) and 11 at
1000 nA (0.233 LSB). Under the long-device law it is 11 at every full scale, with no systematic DNL left, and each
step of the word moves the step from 15 to 16 by 0.5 to 0.6 LSB. Every full scale and either law therefore has a
setting within 0.25 LSB, which is what the series trim is for; silicon between the two laws lands between the rows.

## Speed

The benchmark (run M4) times the model and ngspice on the same work: N Monte Carlo staircases of 32 codes of the
coarse digi-MOS's output ladder with LAW low (28 fingers), at the gate and branch drain voltages of the tt nominal
run. Each side runs as a process of its own and is timed from its start until its staircases are read back, so
ngspice's start and kit load are counted, and so are the model's Python start, imports and table load. Both run one
thread. The branch drains are held, so one operating point gives every branch current and with them all 32 codes.

ngspice draws the kit's mismatch models (`tt_mm`). Every new draw needs a new parse (`mc_source`, seeded by
`setseed`), and each parse holds five copies of the ladder. In one-off runs of 100 staircases (not kept), one to five
copies a parse cost 65 to 103 ms a staircase, and 20 and 50 copies cost 147 and 534 ms, because the parse grows
faster than the number of copies (`--batch` sets it). The model draws each finger's threshold shift at the kit's
sigma for its W and L, scales the finger's current by exp(-g dVt), where g is the gate slope of its law, and solves
500 samples at a time.

The model's set-up loads `jestile/data/law_tables.json`. It holds the law of the ladder's two finger widths at the
tt, ss_cold and ff_hot nominal runs kept in `tests/fixtures/proof/`, the gate slope from laws measured 5 mV above and
below the gate, and the kit's threshold sigma of each width. `python -m jestile.study.law_table` writes it from nine
ngspice law runs. The benchmark refuses a table that is missing or cannot be read. A law run in its place would be
an ngspice run of its own, longer than ngspice's whole run of one staircase.

Run M4 was made on 2026-12-24 on the tree that adds the law table, pinned to cores 2 to 7 with `taskset -c 2-7`,
while the load average of the eight cores stayed between 0.7 and 0.95.

| Staircases | ngspice, kit's mismatch (s) | Model (s) | Times faster | ngspice, thresholds altered (s) | Times faster |
|---|---|---|---|---|---|
| 1 | 2.90 | 0.211 | 14 | 3.08 | 15 |
| 100 | 10.23 | 0.204 | 50 | 2.55 | 12 |
| 1000 | 82.94 | 0.204 | 407 | 4.38 | 21 |
| 10 000 | 810.1, extrapolated | 0.330 | 2458 | 22.70, extrapolated | 69 |
| a staircase more | 80.8 ms | 14.0 us | 5784 | 2.04 ms | 146 |

ngspice's cost of a staircase more is the difference between its runs of 100 and 1000 staircases over 900, and its
time at 10 000 is extrapolated from the run of 1000 with that cost. The model's cost of a staircase more is measured
between 1000 and 10 000, and each of its times is the median of five runs. At one staircase the model's time is
nearly all the start of Python and numpy.

Against the kit's mismatch models the model is 2458 times faster at 10 000 staircases with everything counted, which
meets the goal of 1000. Against a faster use of ngspice it does not. The kit's mismatch is a shift of each device's
threshold (`delvto`, as `jestile.sizing` reads the kit), so the benchmark also runs a deck that alters each finger's
`delvto` from its nominal value by the model's own draws before each operating point, with no parse in between. That
deck costs ngspice 2.04 ms a staircase, and the model is only 69 times faster at 10 000 staircases. No count of
staircases reaches 1000 against it, because the ratio can only rise towards that of the costs of a staircase more,
146.

| Check (run M4) | Model | ngspice, kit's mismatch | ngspice, thresholds altered | Limit |
|---|---|---|---|---|
| nominal staircase, largest difference | | 0.0069 LSB | | 0.1 LSB |
| 1000 staircases of the same draws, largest difference | | | 0.0185 LSB (staircase 691) | 0.1 LSB |
| sigma of the full scale, 1000 staircases | 0.783 % | 0.810 % | 0.786 % | 15 % apart |
| largest sigma of a code over its own full scale | 0.392 % | 0.390 % | 0.393 % | 15 % apart |

The benchmark exits with 1 when the model is less than 1000 times faster than ngspice with the kit's mismatch at
10 000 staircases, when a staircase of the model is more than 0.1 LSB from ngspice's, or when the model's sigmas and
those of the kit's mismatch differ by more than 15 %. It takes about two minutes and runs outside CI.
`tests/test_model_speed.py` runs in CI. It holds the timing arithmetic to hand numbers and each limit just past it,
refuses garbled and missing tables, holds the committed tt law to one measured anew, and holds four staircases of
the model to the altered deck.

The earlier version of this benchmark set an ngspice run of one operating point against the model's solve alone and
left out the model's law run. Its figures of 1484 times for one staircase and 185 777 times in a batch do not hold.
The law run that it left out is an ngspice run of its own, longer than ngspice's run of one staircase.

## Corner crossings

The staircase bench ran outside CI at the crossings of the specification's ranges, 30 samples each: ss at 85 C and
1.62 V, ff at -40 C and 1.98 V, sf and fs at 27 C, and tt at -40 C and 85 C (`signoff/crossings.toml`, which adds
those corners to the locked ones, and `python -m jestile.study.crossings`). The report reads every log strictly,
takes each flag only as exactly 0 or 1 and the monotonic flag only where the printed staircase agrees, checks each
sample's seed against its folder, refuses two samples with the same staircase, and needs `--samples` of at least the
locked rows' 30. On the layout of commit 6c5225c the same commands give the same two tables (run X3). Every binding
row holds at every crossing in both variants: all samples monotonic, every calibration found, nominal DNL at most 0.178 LSB, and the
worst sigma 1.273 % of full scale against 2.0833 %.

Coarse (run X1):

| Corner | Monotonic | Word found | Words | DNL, nominal | DNL, worst sample | Worst sigma (% FS) | Bits | Sigma at 10 nA, 1 uA |
|---|---|---|---|---|---|---|---|---|
| ss_hot | 30 of 30 | 30 of 30 | 26 to 27 | 0.131 | 0.468 (sample 15) | 0.835 (code 31) | 4.32 | 0.913, 0.961 |
| ff_cold | 30 of 30 | 30 of 30 | 24 to 26 | 0.122 | 0.969 (sample 11) | 1.273 (code 31) | 3.71 | 0.943, 1.099 |
| sf | 30 of 30 | 30 of 30 | 24 to 26 | 0.089 | 0.618 (sample 11) | 1.177 (code 31) | 3.82 | 1.203, 1.050 |
| fs | 30 of 30 | 30 of 30 | 26 to 27 | 0.080 | 0.766 (sample 11) | 0.959 (code 31) | 4.12 | 0.979, 0.923 |
| tt_cold | 30 of 30 | 30 of 30 | 24 to 26 | 0.173 | 1.017 (sample 11) | 0.921 (code 31) | 4.18 | 1.086, 0.880 |
| tt_hot | 30 of 30 | 30 of 30 | 25 to 27 | 0.178 | 0.528 (sample 15) | 1.193 (code 31) | 3.80 | 1.218, 0.743 |

Fine-trim (run X2):

| Corner | Monotonic | Word found | Words | DNL, nominal | DNL, worst sample | Worst sigma (% FS) | Bits | Sigma at 10 nA, 1 uA |
|---|---|---|---|---|---|---|---|---|
| ss_hot | 30 of 30 | 30 of 30 | 16 to 19 | 0.126 | 0.607 (sample 2) | 0.567 (code 31) | 4.88 | 0.592, 0.799 |
| ff_cold | 30 of 30 | 30 of 30 | 13 to 16 | 0.123 | 0.705 (sample 11) | 0.672 (code 31) | 4.63 | 0.672, 0.650 |
| sf | 30 of 30 | 30 of 30 | 13 to 17 | 0.090 | 0.623 (sample 2) | 0.595 (code 15) | 4.81 | 0.683, 0.591 |
| fs | 30 of 30 | 30 of 30 | 16 to 19 | 0.083 | 0.554 (sample 11) | 0.531 (code 31) | 4.97 | 0.576, 0.986 |
| tt_cold | 30 of 30 | 30 of 30 | 14 to 17 | 0.176 | 0.756 (sample 11) | 0.777 (code 31) | 4.42 | 0.674, 0.949 |
| tt_hot | 30 of 30 | 30 of 30 | 15 to 18 | 0.178 | 0.660 (sample 2) | 0.586 (code 31) | 4.83 | 0.636, 1.095 |

Stretch rows that would be missed at the crossings, as they are at the locked corners: `precision4` of the coarse cell
at ff_cold (1.273 %), sf (1.177 %) and tt_hot (1.193 %); `cal_range` of the coarse cell with the reference 25 % high at
every crossing; `dnl_mc` at every crossing but the coarse cell's ss_hot (up to 1.017 LSB at tt_cold, sample 11). They
stand in the open list under the locked corners' rows. The 10 nA and 1 uA sigmas are taken over 30 samples here,
against the locked rows' 20 at tt.
