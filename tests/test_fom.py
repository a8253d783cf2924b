import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from jestile import fom

ROOT = Path(__file__).resolve().parent.parent
RUNS = "fom"

# A run named NAME_last_digit is the run NAME with each repeated staircase moved by one unit of a last printed digit,
# because the reader refuses two samples that print the same staircase. The runs NAME are kept as such copies.


@pytest.fixture
def runs(cases):
    return cases / RUNS


def read(runs, case, **options):
    return fom.read_run(runs / case, codes=4, limits=runs / "limits.toml", **options)


def labels(run):
    return [group.label for group in run.groups]


# bits from the worst spread

def test_seed_figures_in_bits():
    assert round(fom.bits(0.47), 2) == 1.09 and round(fom.bits(0.47), 1) == 1.1
    assert round(fom.bits(0.048), 2) == 4.38 and round(fom.bits(0.048), 1) == 4.4


def test_bars_are_exact():
    assert fom.bits(0.125) == 3
    assert fom.bits(0.0625) == 4


def test_just_past_each_bar():
    assert fom.bits(0.1251) < 3
    assert fom.bits(0.0626) < 4


def two_samples(spread_percent):
    # two samples x and x + d have sigma d / sqrt(2), so 6 sigma = spread needs d = spread sqrt(2) / 6
    step = spread_percent * math.sqrt(2) / 6
    return [[0, 50, 100], [0, 50 + step, 100]]


def test_bars_from_samples():
    assert fom.precision(two_samples(12.5), 100).bits == pytest.approx(3, abs=1e-12)
    assert fom.precision(two_samples(6.25), 100).bits == pytest.approx(4, abs=1e-12)
    assert fom.precision(two_samples(12.51), 100).bits < 3
    assert fom.precision(two_samples(6.26), 100).bits < 4


def test_spread_uses_the_sample_sigma():
    # 25, 27, 23: mean 25, squares 0 + 4 + 4 over n - 1 = 2 give sigma 2
    samples = [[0, 25, 50], [0, 27, 50], [0, 23, 50]]
    assert list(fom.spread(samples, 100)) == pytest.approx([0, 0.12, 0])
    assert fom.worst_spread(samples, 100) == pytest.approx(0.12)


# worst code and worst sample

def test_worst_code_first_and_last():
    # two samples apart by 3 at code 0 and by 1 at code 3, so the larger outlier leads, then the codes are reversed
    larger_first = np.array([[0, 10, 20, 30], [3, 10, 20, 31]])
    larger_last = larger_first[:, ::-1]
    assert fom.worst_code(larger_first, 100) == 0
    assert fom.worst_code(larger_last, 100) == 3
    assert fom.precision(larger_first, 100).worst_code == 0
    assert fom.precision(larger_last, 100).worst_code == 3
    assert fom.worst_spread(larger_first, 100) == pytest.approx(6 * 3 / math.sqrt(2) / 100)
    assert fom.worst_spread(larger_last, 100) == pytest.approx(6 * 3 / math.sqrt(2) / 100)


def test_worst_sample_first_and_last():
    # code 1 has mean 9.875, so the deviations are 0.875, 0.125, 0.125, 0.625
    larger_first = [[0, 9], [0, 10], [0, 10], [0, 10.5]]
    larger_last = larger_first[::-1]
    assert fom.worst_sample(larger_first) == 0
    assert fom.worst_sample(larger_last) == 3
    assert fom.precision(larger_first, 20).worst_sample == 0
    assert fom.precision(larger_last, 20).worst_sample == 3


def test_worst_sample_is_the_largest_deviation_at_any_code():
    # means 0.75, 0.75, 2: sample 0 is off by 2.25, 2.25, 1 (larger in sum and rms), sample 1 by 0.75, 0.75, 3
    samples = [[3, 3, 3], [0, 0, 5], [0, 0, 0], [0, 0, 0]]
    assert fom.worst_sample(samples) == 1


def test_precision_gathers_the_figures():
    found = fom.precision([[0, 9], [0, 10], [0, 10.5], [0, 10]], 20)
    sigma = np.std([9, 10, 10.5, 10], ddof=1)
    assert found.worst_code == 1
    assert found.worst_sample == 0
    assert found.worst_spread == pytest.approx(6 * sigma / 20)
    assert found.bits == pytest.approx(math.log2(20 / (6 * sigma)))


# bad arrays

@pytest.mark.parametrize("samples", [[], [[]], np.empty((0, 32)), np.empty((30, 0))])
def test_empty_array_fails(samples):
    with pytest.raises(fom.FomError):
        fom.precision(samples, 100)


@pytest.mark.parametrize("bad", [math.nan, math.inf])
def test_nan_fails(bad):
    samples = [[0, 25, 50], [0, bad, 50]]
    with pytest.raises(fom.FomError, match="code 1"):
        fom.spread(samples, 100)
    with pytest.raises(fom.FomError):
        fom.worst_sample(samples)


def test_missing_code_fails():
    samples = np.tile(np.arange(31.0), (3, 1))
    with pytest.raises(fom.FomError, match="expected 32 codes"):
        fom.precision(samples, 100, codes=32)


def test_ragged_samples_fail():
    with pytest.raises(fom.FomError):
        fom.spread([[0, 1, 2], [0, 1]], 100)


def test_one_sample_fails():
    with pytest.raises(fom.FomError, match="two samples"):
        fom.spread([[0, 1, 2]], 100)


def test_equal_samples_fail():
    with pytest.raises(fom.FomError, match="not mismatch samples"):
        fom.precision([[0, 1, 2], [0, 1, 2]], 100)


@pytest.mark.parametrize("full_scale", [0, -100, math.nan, math.inf, "100"])
def test_bad_full_scale_fails(full_scale):
    with pytest.raises(fom.FomError):
        fom.spread([[0, 1], [0, 2]], full_scale)


@pytest.mark.parametrize("worst", [0, -0.1, math.nan, math.inf, None])
def test_bad_worst_spread_fails(worst):
    with pytest.raises(fom.FomError):
        fom.bits(worst)


# staircase figures

def test_ideal_staircase():
    ideal = [0, 1, 2, 3]
    assert list(fom.dnl(ideal)) == pytest.approx([0, 0, 0])
    assert list(fom.inl(ideal)) == pytest.approx([0, 0, 0, 0])
    assert fom.monotonic(ideal)


def test_endpoint_lsb_counts_from_zero():
    # 0.5 + w for 32 codes: LSB = 31.5 / 31, so every step is 31 / 31.5 - 1 and INL(0) = 0.5 * 31 / 31.5
    offset = 0.5 + np.arange(32.0)
    assert fom.lsb(offset) == pytest.approx(31.5 / 31)
    assert fom.dnl(offset) == pytest.approx(np.full(31, 31 / 31.5 - 1))
    assert fom.inl(offset)[0] == pytest.approx(0.5 * 31 / 31.5)
    assert fom.inl(offset)[-1] == pytest.approx(0)


def test_non_monotonic_staircase():
    # LSB = 3 / 3 = 1; steps 2, -0.5, 1.5
    staircase = [0, 2, 1.5, 3]
    assert list(fom.dnl(staircase)) == pytest.approx([1, -1.5, 0.5])
    assert list(fom.inl(staircase)) == pytest.approx([0, 1, -0.5, 0])
    assert not fom.monotonic(staircase)


def test_flat_step_is_just_past_monotonic():
    assert not fom.monotonic([0, 1, 1, 3])
    assert fom.monotonic([0, 1, 1 + 1e-9, 3])
    assert fom.dnl([0, 1, 1, 3])[1] == pytest.approx(-1)
    assert fom.dnl([0, 1, 1 + 1e-9, 3])[1] > -1


def test_staircases_by_sample():
    staircases = [[0, 1, 2, 3], [0, 2, 1.5, 3]]
    assert list(fom.monotonic(staircases)) == [True, False]
    assert fom.dnl(staircases)[1] == pytest.approx([1, -1.5, 0.5])
    assert fom.inl(staircases)[1] == pytest.approx([0, 1, -0.5, 0])


@pytest.mark.parametrize("staircase", [[], [3], [0, 1, math.nan, 3], [0, 1, 2, 0], [0, 1, 2, -3]])
def test_bad_staircase_fails(staircase):
    with pytest.raises(fom.FomError):
        fom.dnl(staircase)
    with pytest.raises(fom.FomError):
        fom.monotonic(staircase)


# locked limits

def test_points_are_named_as_signoff_names_them():
    assert fom.conditions({"vdd": [1.62, 1.98], "IFS": 10}, "row") == [
        (("ifs", "10"), ("vdd", "1.62")), (("ifs", "10"), ("vdd", "1.98"))]
    point = fom.Point("tt", (("ifs", "10"), ("vdd", "1.62")))
    assert point.label == "tt ifs=10 vdd=1.62"
    assert point.folder == "tt_ifs_10_vdd_1.62"
    assert fom.Point("ss_cold").folder == "ss_cold"


def test_locked_limits_give_the_sample_counts():
    limits = ROOT / fom.LIMITS
    staircase = fom.read_limits(limits, "staircase", "iout_w")
    assert {point.label: count for point, count in staircase.samples.items()} == {
        "tt": 30, "tt ifs=10": 20, "tt ifs=1000": 20, "ss_cold": 30, "ff_hot": 30}
    assert staircase.points["tt_ifs_1000"] == fom.Point("tt", (("ifs", "1000"),))
    uncalibrated = fom.read_limits(limits, "uncalibrated", "iout_w")
    assert {point.label: count for point, count in uncalibrated.samples.items()} == {"tt": 30}


def test_small_limits_give_the_sample_counts(runs):
    staircase = fom.read_limits(runs / "limits.toml", "staircase", "iout_w")
    assert {point.label: count for point, count in staircase.samples.items()} == {"tt": 3, "ss_cold": 3}
    uncalibrated = fom.read_limits(runs / "limits.toml", "uncalibrated", "iout_w")
    assert {point.label: count for point, count in uncalibrated.samples.items()} == {"tt": 3, "tt ifs=10": 2, "tt ifs=1000": 2}


@pytest.mark.parametrize("name, words", [
    ("absent", "the limits file .*absent.toml is missing"),
    ("not_toml", "not_toml.toml is not TOML"),
    ("no_sampled_row", "names no sampled row for staircase.iout_wNN"),
    ("unknown_corner", "precision_w01 names the corner 'fs', which no \\[\\[corner\\]\\] entry defines"),
    ("one_sample", "samples = 1, but a sigma needs a whole number of at least two"),
    ("no_typical", "runs at the typical corner, but 0 \\[\\[corner\\]\\] entries have process"),
])
def test_reader_fails_on_bad_limits(runs, name, words):
    with pytest.raises(fom.FomError, match=words):
        fom.read_run(runs / "good_last_digit", codes=4, limits=runs / "limits_bad" / f"{name}.toml")


# signoff run reader

def test_reader_on_a_small_run(runs):
    run = read(runs, "good_last_digit")
    assert labels(run) == ["tt", "ss_cold"]
    assert run.nominal == ["ff_hot", "tt"]
    tt, ss_cold = run.groups

    # tt, code 1: 24, 27, 24 have mean 25 and sigma sqrt((1 + 4 + 1) / 2)
    assert tt.seeds == [1, 2, 3]
    assert tt.full_scale_mean == 75
    assert tt.precision.worst_code == 1
    assert tt.worst_seed == 2
    assert tt.precision.worst_spread == pytest.approx(6 * math.sqrt(3) / 100)
    assert tt.precision.bits == pytest.approx(math.log2(100 / (6 * math.sqrt(3))))

    # ss_cold, code 2: 50, 54, 50 have mean 51.33 and sigma sqrt(16 / 3)
    assert ss_cold.seeds == [1, 2, 3]
    assert ss_cold.precision.worst_code == 2
    assert ss_cold.worst_seed == 2
    assert ss_cold.precision.bits == pytest.approx(math.log2(100 / (6 * math.sqrt(16 / 3))))
    assert ss_cold.precision.bits < 3 < tt.precision.bits


def test_reader_groups_the_uncalibrated_bench_by_condition(runs):
    # tt takes 3 samples, the larger of its two rows
    run = read(runs, "good_last_digit", bench="uncalibrated")
    assert labels(run) == ["tt", "tt ifs=10", "tt ifs=1000"]
    assert [group.seeds for group in run.groups] == [[1, 2, 3], [1, 2], [1, 2]]
    assert [group.precision.worst_code for group in run.groups] == [1, 1, 2]
    assert run.nominal == ["tt_ifs_10"]


def test_reader_picks_the_larger_outlier_first_and_last(runs):
    # tt, code 1 reads 29, 25, 24 (sigma sqrt(7)) and code 3 reads 75.5, 75, 74.5 (sigma 0.5), so code 1 and seed 1 lead;
    # ss_cold holds the same figures reversed in code and seed
    tt, ss_cold = read(runs, "outliers_last_digit").groups
    assert (tt.precision.worst_code, tt.worst_seed) == (1, 1)
    assert (ss_cold.precision.worst_code, ss_cold.worst_seed) == (3, 3)
    assert tt.precision.worst_spread == pytest.approx(6 * math.sqrt(7) / 100)
    assert ss_cold.precision.worst_spread == pytest.approx(6 * math.sqrt(7) / 100)


def test_reader_takes_the_quit_closing_line(runs):
    run = read(runs, "quit_last_digit")
    assert labels(run) == ["tt", "ss_cold"]
    log = runs / "quit_last_digit" / "spec" / "staircase" / "tt_sample_2" / "run.log"
    assert fom.read_log(log, "iout_w", 4) == [-1.2e-3, 27, 50, 75]


@pytest.mark.parametrize("case, mean", [("full_scale_high_inside_last_digit", 200), ("full_scale_low_inside_last_digit", 50)])
def test_full_scale_just_inside_a_factor_of_two(runs, case, mean):
    tt, ss_cold = read(runs, case).groups
    assert tt.full_scale_mean == mean
    assert ss_cold.full_scale_mean == 75


@pytest.mark.parametrize("case, mean", [("full_scale_one_high_inside_last_digit", (200 + 75 + 75) / 3),
                                        ("full_scale_one_low_inside_last_digit", (50 + 75 + 75) / 3)])
def test_one_full_scale_just_inside_a_factor_of_two(runs, case, mean):
    tt, ss_cold = read(runs, case).groups
    assert tt.full_scale_mean == pytest.approx(mean)
    assert tt.precision.worst_code == 3


def test_every_sample_past_a_factor_of_two_is_named():
    # the mean 116.67 is inside, seeds 7 and 9 are not
    with pytest.raises(fom.FomError, match="iout_w01 of seeds 7 and 9 are 210, 40, more than a factor of 2"):
        fom.check_full_scale(np.array([[0, 210.0], [0, 100.0], [0, 40.0]]), [7, 8, 9], 100, "iout_w")
    with pytest.raises(fom.FomError, match="iout_w01 of seed 7 is 210, more than a factor of 2"):
        fom.check_full_scale(np.array([[0, 210.0], [0, 100.0], [0, 100.0]]), [7, 8, 9], 100, "iout_w")
    assert fom.check_full_scale(np.array([[0, 200.0], [0, 100.0], [0, 50.0]]), [7, 8, 9], 100, "iout_w") == pytest.approx(350 / 3)


def test_negative_current_just_inside_the_floor(runs):
    # tt, code 0 reads 0, -0.1, 0: a leakage a little below zero, at exactly 0.1 % of the full scale
    tt, ss_cold = read(runs, "negative_floor_inside_last_digit").groups
    assert tt.precision.worst_code == 1
    assert tt.worst_seed == 2


FOLDER_NAME = "the name is not CORNER, then _NAME_VALUE for each condition, then _sample_N"


@pytest.mark.parametrize("case, words", [
    # logs
    ("garbled", "cannot read"),
    ("failed_measure", "cannot read"),
    ("nan", "cannot read"),
    ("cut_short", "tt_sample_3/run.log:10: cannot read 'iout_w03 = 7.50'"),
    ("cut_exponent", "tt_sample_3/run.log:10: cannot read 'iout_w03 = 7.5000000000e\\+0'"),
    ("no_closing_line", "tt_sample_3/run.log: the last line is 'iout_w03 = 7.5000000000e\\+01', not ngspice's closing line"),
    ("missing_code", "missing codes \\[3\\]"),
    ("twice", "printed twice"),
    ("error_line", "ngspice reported an error"),
    ("error_timestep", "tt_sample_3/run.log:7: ngspice reported an error: doAnalyses: TRAN:  Timestep too small"),
    ("error_interrupted", "ngspice reported an error: transient analysis interrupted"),
    ("error_no_command", "ngspice reported an error: meas_dc: no such command"),
    ("error_undefined_parameter", "ngspice reported an error: Undefined parameter"),
    ("error_aborted", "ngspice reported an error: tran simulation\\(s\\) aborted"),
    ("no_seed", "sets the seed 0 times"),
    ("wrong_seed", "not the seed in its name"),
    ("no_log", "run.log is missing"),
    # folder names
    ("empty", "no mismatch samples"),
    ("sample_bak", f"tt_sample_3.bak: {FOLDER_NAME}"),
    ("sampel", f"tt_sampel_3: {FOLDER_NAME}"),
    ("sample_without_seed", f"tt_sample_: {FOLDER_NAME}"),
    ("sample_zero_padded", f"tt_sample_03: {FOLDER_NAME}"),
    ("unknown_corner", f"fs_sample_1: {FOLDER_NAME}"),
    ("unknown_condition", f"tt_ifs_10_sample_1: {FOLDER_NAME}"),
    ("unknown_nominal", f"ss_hot: {FOLDER_NAME}"),
    ("unsampled_corner", "ff_hot_sample_1: .* samples staircase.iout_wNN at tt, ss_cold, not at ff_hot"),
    # sample counts
    ("one_sample", "tt has 1 sample \\(seed 1\\) where the limits ask for 3 \\(seeds 1-3\\)"),
    ("ss_cold_short", "ss_cold has 2 samples \\(seeds 1-2\\) where the limits ask for 3"),
    ("ss_cold_extra", "ss_cold has 4 samples \\(seeds 1-4\\) where the limits ask for 3"),
    ("seed_gap", "ss_cold has 3 samples \\(seeds 1-2,4\\) where the limits ask for 3 \\(seeds 1-3\\)"),
    ("no_ss_cold", "ss_cold has no samples where the limits ask for 3"),
    ("stray_file", "tt_sample_4: a file, where signoff writes only run folders"),
    # full scale
    ("amperes", "staircase, tt: the mean iout_w03 over the samples is 7.5e-08, more than a factor of 2 from the full scale 100"),
    ("full_scale_high_outside", "tt: the mean iout_w03 over the samples is 200.01, more than a factor of 2"),
    ("full_scale_low_outside", "tt: the mean iout_w03 over the samples is 49.99, more than a factor of 2"),
    ("amperes_one", "staircase, tt: iout_w03 of seed 2 is 7.5e-08, more than a factor of 2 from the full scale 100"),
    ("full_scale_one_high_outside", "tt: iout_w03 of seed 1 is 200.01, more than a factor of 2"),
    ("full_scale_one_low_outside", "tt: iout_w03 of seed 1 is 49.99, more than a factor of 2"),
    # negative currents
    ("negative_current", "staircase, tt: seed 2 prints iout_w02 = -50, below zero by more than 0.1 % of the full scale"),
    ("negative_floor_outside", "tt: seed 2 prints iout_w00 = -0.1001, below zero by more than 0.1 % of the full scale"),
])
def test_reader_fails_on_bad_runs(runs, case, words):
    with pytest.raises(fom.FomError, match=words):
        read(runs, case)


@pytest.mark.parametrize("case, words", [
    ("uncalibrated_ss_cold", "ss_cold_sample_1: .* samples uncalibrated.iout_wNN at tt, tt ifs=10, tt ifs=1000, not at ss_cold"),
    ("uncalibrated_tt_short", "tt has 2 samples \\(seeds 1-2\\) where the limits ask for 3"),
    ("hold_short", "tt ifs=1000 has 1 sample \\(seed 1\\) where the limits ask for 2"),
    ("hold_extra", "tt ifs=10 has 3 samples \\(seeds 1-3\\) where the limits ask for 2"),
])
def test_reader_fails_on_bad_uncalibrated_runs(runs, case, words):
    with pytest.raises(fom.FomError, match=words):
        read(runs, case, bench="uncalibrated")


# runs drawn with signoff sim --seed

FRESH = 550910000


def fresh(runs, case, **options):
    return read(runs, case, seeds_from_run=True, **options)


def test_reader_takes_the_seeds_from_the_run(runs):
    run = fresh(runs, "fresh_good_last_digit")
    assert labels(run) == ["tt", "ss_cold"]
    tt, ss_cold = run.groups
    assert tt.seeds == ss_cold.seeds == [FRESH + 1, FRESH + 2, FRESH + 3]

    # the figures of the good run, with the seeds renamed
    good = read(runs, "good_last_digit")
    for group, locked in zip(run.groups, good.groups):
        assert group.precision.bits == locked.precision.bits
        assert group.precision.worst_code == locked.precision.worst_code
        assert group.worst_seed == FRESH + locked.worst_seed


def test_reader_takes_the_locked_seeds_from_the_run(runs):
    # a run without --seed draws seeds 1 to N
    tt, ss_cold = fresh(runs, "good_last_digit").groups
    assert tt.seeds == [1, 2, 3]


def test_fresh_reader_picks_the_larger_outlier_first_and_last(runs):
    tt, ss_cold = fresh(runs, "fresh_outliers_last_digit").groups
    assert (tt.precision.worst_code, tt.worst_seed) == (1, FRESH + 1)
    assert (ss_cold.precision.worst_code, ss_cold.worst_seed) == (3, FRESH + 3)


def test_sample_count_on_the_command_line(runs):
    run = fresh(runs, "fresh_good_last_digit", samples=3)
    assert [group.seeds for group in run.groups] == [[FRESH + 1, FRESH + 2, FRESH + 3]] * 2
    with pytest.raises(fom.FomError, match=f"tt has 3 samples \\(seeds {FRESH + 1}-{FRESH + 3}\\) where --samples asks for 4"):
        fresh(runs, "fresh_good_last_digit", samples=4)
    with pytest.raises(fom.FomError, match="tt has 3 samples .* where --samples asks for 2"):
        fresh(runs, "fresh_good_last_digit", samples=2)
    with pytest.raises(fom.FomError, match="tt has 3 samples \\(seeds 1-3\\) where --samples asks for 4 \\(seeds 1-4\\)"):
        read(runs, "good_last_digit", samples=4)


@pytest.mark.parametrize("samples", [1, 0, -3, 2.5, "3"])
def test_bad_sample_count_fails(runs, samples):
    with pytest.raises(fom.FomError, match="--samples"):
        fresh(runs, "fresh_good_last_digit", samples=samples)


def test_locked_seeds_point_to_the_fresh_option(runs):
    with pytest.raises(fom.FomError, match="where the limits ask for 3 \\(seeds 1-3\\).*--seeds-from-run"):
        read(runs, "fresh_good_last_digit")


def test_one_full_scale_at_a_time(runs):
    # the uncalibrated bench holds samples at tt, tt ifs=10 and tt ifs=1000
    with pytest.raises(fom.FomError, match="samples at more than one full scale or condition \\(tt, tt ifs=10, tt ifs=1000\\); "
                                           "pick one with --at"):
        fresh(runs, "fresh_good_last_digit", bench="uncalibrated")
    run = fresh(runs, "fresh_good_last_digit", bench="uncalibrated", at=["ifs=10"])
    assert labels(run) == ["tt ifs=10"]
    assert run.groups[0].seeds == [FRESH + 1, FRESH + 2]
    assert run.left_out == ["tt (3 samples)", "tt ifs=1000 (2 samples)"]
    assert labels(fresh(runs, "fresh_good_last_digit", bench="uncalibrated", at=["none"])) == ["tt"]
    assert labels(fresh(runs, "fresh_good_last_digit", bench="uncalibrated", at=["IFS=1000"])) == ["tt ifs=1000"]


def test_at_picks_a_full_scale_of_a_locked_run(runs):
    run = read(runs, "good_last_digit", bench="uncalibrated", at=["ifs=1000"])
    assert labels(run) == ["tt ifs=1000"]
    assert run.groups[0].seeds == [1, 2]


@pytest.mark.parametrize("at, words", [
    (["ifs=300"], "the limits do not sample uncalibrated.iout_wNN at ifs=300"),
    (["ifs"], "--at takes NAME=VALUE or none, not 'ifs'"),
    (["none", "ifs=10"], "--at none stands alone"),
    (["ifs=10", "ifs=1000"], "--at names ifs twice"),
])
def test_bad_at_fails(runs, at, words):
    with pytest.raises(fom.FomError, match=words):
        fresh(runs, "fresh_good_last_digit", bench="uncalibrated", at=at)


def test_corner_picks_the_corners(runs):
    run = fresh(runs, "fresh_good_last_digit", corners=["tt"])
    assert labels(run) == ["tt"]
    assert run.left_out == ["ss_cold (3 samples)"]
    with pytest.raises(fom.FomError, match="--corner names 'fs', which no \\[\\[corner\\]\\] entry of .*limits.toml defines"):
        fresh(runs, "fresh_good_last_digit", corners=["fs"])
    with pytest.raises(fom.FomError, match="the limits do not sample staircase.iout_wNN at corner ff_hot"):
        fresh(runs, "fresh_good_last_digit", corners=["ff_hot"])


@pytest.mark.parametrize("case, words", [
    ("fresh_short_sample", f"ss_cold has 2 samples \\(seeds {FRESH + 1}-{FRESH + 2}\\) where the limits ask for 3"),
    ("fresh_short_log", f"tt_sample_{FRESH + 2}/run.log: the last line is 'iout_w02 = 5.0000000000e\\+01', not ngspice's closing line"),
    ("fresh_garbled", f"tt_sample_{FRESH + 2}/run.log:9: cannot read 'iout_w02 = 5.0000000000e\\+O1'"),
    ("fresh_seed_gap", f"ss_cold has seeds {FRESH + 1}-{FRESH + 2},{FRESH + 4}, not 3 seeds in a row from a multiple of 10000 "
                       "plus 1 as signoff sim draws them"),
    ("fresh_two_draws", f"the samples come from more than one draw: tt starts at seed {FRESH + 1}, ss_cold at seed 123450001"),
    ("stray_file", "tt_sample_4: a file, where signoff writes only run folders"),
    ("negative_current", "seed 2 prints iout_w02 = -50"),
    ("amperes_one", "iout_w03 of seed 2 is 7.5e-08"),
])
def test_fresh_reader_fails_on_bad_runs(runs, case, words):
    with pytest.raises(fom.FomError, match=words):
        fresh(runs, case)


def test_fresh_reader_fails_on_a_short_sample_count_from_the_command_line(runs):
    with pytest.raises(fom.FomError, match="ss_cold has 2 samples .* where --samples asks for 3"):
        fresh(runs, "fresh_short_sample", samples=3)


# a corner that the limits do not sample

def test_fresh_reader_reads_a_corner_that_the_limits_do_not_sample(runs):
    # ff_hot, code 2 reads 50, 52, 50 (sigma sqrt(4 / 3)), so seed 2 is off by 4 / 3 there
    run = fresh(runs, "fresh_ff_hot", samples=3, corners=["ff_hot"])
    assert labels(run) == ["ff_hot"]
    ff_hot = run.groups[0]
    assert ff_hot.seeds == [FRESH + 1, FRESH + 2, FRESH + 3]
    assert ff_hot.precision.worst_code == 2
    assert ff_hot.worst_seed == FRESH + 2
    assert ff_hot.precision.worst_spread == pytest.approx(6 * math.sqrt(4 / 3) / 100)
    assert run.left_out == ["tt (3 samples)", "ss_cold (3 samples)"]
    assert labels(fresh(runs, "fresh_ff_hot", samples=3)) == ["tt", "ss_cold", "ff_hot"]


@pytest.mark.parametrize("case, options, words", [
    ("fresh_ff_hot", {"corners": ["ff_hot"]}, "the limits do not sample staircase.iout_wNN at ff_hot, so --samples must give"),
    ("fresh_ff_hot", {}, "the limits do not sample staircase.iout_wNN at ff_hot, so --samples must give"),
    ("fresh_ff_hot_garbled", {"samples": 3, "corners": ["ff_hot"]},
     f"ff_hot_sample_{FRESH + 2}/run.log:9: cannot read 'iout_w02 = 5.2000000000e\\+O1'"),
])
def test_fresh_reader_fails_at_a_corner_that_the_limits_do_not_sample(runs, case, options, words):
    with pytest.raises(fom.FomError, match=words):
        fresh(runs, case, **options)


def test_locked_reader_refuses_a_corner_that_the_limits_do_not_sample(runs):
    with pytest.raises(fom.FomError, match=f"ff_hot_sample_{FRESH + 1}: .* at tt, ss_cold, not at ff_hot"):
        read(runs, "fresh_ff_hot", corners=["ff_hot"])


# copied logs

def test_staircases_one_printed_digit_apart_are_read(runs):
    # tt seeds 1 and 3 differ in iout_w02 only, 5.0000000000e+01 against 5.0000000001e+01
    tt, ss_cold = read(runs, "good_last_digit").groups
    assert tt.seeds == [1, 2, 3]
    assert 0 < tt.precision.spread[2] < 1e-10


def test_equal_staircases_are_named():
    fom.check_copies([("a", [0, 1.0]), ("b", [0, 1.0000000001])])
    with pytest.raises(fom.FomError, match="a and c print the same staircase"):
        fom.check_copies([("a", [0, 1.0]), ("b", [0, 2.0]), ("c", [0, 1.0])])
    with pytest.raises(fom.FomError, match="b and c print the same staircase"):
        fom.check_copies([("a", [0, 1.0]), ("b", [0, 2.0]), ("c", [0, 2.0])])


SAME = "print the same staircase to the last printed digit"


@pytest.mark.parametrize("case, options, words", [
    ("copied_log", {}, "tt seed 1 and tt seed 2"),
    ("copied_log_across", {}, "tt seed 2 and ss_cold seed 3"),
    ("fresh_copied_log", {"seeds_from_run": True}, f"tt seed {FRESH + 1} and tt seed {FRESH + 3}"),
    # runs that repeat a staircase, which the tests above read in their _last_digit form
    ("good", {}, "tt seed 1 and tt seed 3"),
    ("good", {"bench": "uncalibrated"}, "tt seed 1 and tt seed 3"),
    ("fresh_good", {"seeds_from_run": True}, f"tt seed {FRESH + 1} and tt seed {FRESH + 3}"),
    ("outliers", {}, "tt seed 2 and ss_cold seed 2"),
    ("fresh_outliers", {"seeds_from_run": True}, f"tt seed {FRESH + 2} and ss_cold seed {FRESH + 2}"),
    ("quit", {}, "tt seed 1 and tt seed 3"),
    ("full_scale_high_inside", {}, "tt seed 1 and tt seed 3"),
    ("full_scale_low_inside", {}, "tt seed 1 and tt seed 3"),
    ("full_scale_one_high_inside", {}, "ss_cold seed 1 and ss_cold seed 3"),
    ("full_scale_one_low_inside", {}, "ss_cold seed 1 and ss_cold seed 3"),
    ("negative_floor_inside", {}, "tt seed 1 and tt seed 3"),
])
def test_copied_log_fails(runs, case, options, words):
    with pytest.raises(fom.FomError, match=f"{words} {SAME}"):
        read(runs, case, **options)


# a real run drawn with signoff sim --seed 520955091 --samples 3 --corner tt

def read_fresh_fixture(fixtures, **options):
    return fom.read_run(fixtures / "fom_fresh_seeds", limits=ROOT / fom.LIMITS, seeds_from_run=True, **options)


@pytest.mark.parametrize("at, folder, label", [(["none"], "tt", "tt"), (["ifs=10"], "tt_ifs_10", "tt ifs=10")])
def test_real_fresh_run(fixtures, at, folder, label):
    run = read_fresh_fixture(fixtures, samples=3, corners=["tt"], at=at)
    assert labels(run) == [label]
    group = run.groups[0]
    assert group.seeds == [FRESH + 1, FRESH + 2, FRESH + 3]

    second_computation(group, fixtures / "fom_fresh_seeds", folder)


def second_computation(group, run, folder):
    staircase = run / "spec" / "staircase"
    rows = np.array([fom.read_log(staircase / f"{folder}_sample_{seed}" / "run.log", "iout_w", 32) for seed in group.seeds])
    sigma = rows.std(axis=0, ddof=1)
    assert group.precision.worst_code == int(np.argmax(sigma))
    assert group.precision.bits == pytest.approx(math.log2(100 / (6 * sigma.max())))
    deviation = np.abs(rows - rows.mean(axis=0)).max(axis=1)
    assert group.worst_seed == group.seeds[int(np.argmax(deviation))]
    assert 3 < group.precision.bits < 8


@pytest.mark.parametrize("options, words", [
    ({"samples": 3, "corners": ["tt"]}, "more than one full scale or condition \\(tt, tt ifs=10\\)"),
    ({"samples": 3, "at": ["none"]}, "ss_cold has no samples where --samples asks for 3"),
    ({"corners": ["tt"], "at": ["none"]}, "tt has 3 samples .* where the limits ask for 30"),
    ({"samples": 4, "corners": ["tt"], "at": ["ifs=10"]}, "tt ifs=10 has 3 samples .* where --samples asks for 4"),
])
def test_real_fresh_run_refuses_what_it_does_not_hold(fixtures, options, words):
    with pytest.raises(fom.FomError, match=words):
        read_fresh_fixture(fixtures, **options)


# a real run drawn with signoff sim --corner tt,ss_cold,ff_hot --seed 41207 --samples 3

CORNERS = 412070000


def read_corners_fixture(fixtures, **options):
    return fom.read_run(fixtures / "fom_fresh_seeds_corners", limits=ROOT / fom.LIMITS, seeds_from_run=True, **options)


@pytest.mark.parametrize("corner, at, folder, label", [
    ("tt", "none", "tt", "tt"),
    ("ss_cold", "none", "ss_cold", "ss_cold"),
    ("ff_hot", "none", "ff_hot", "ff_hot"),
    ("ss_cold", "ifs=1000", "ss_cold_ifs_1000", "ss_cold ifs=1000"),
])
def test_real_fresh_run_at_every_corner(fixtures, corner, at, folder, label):
    run = read_corners_fixture(fixtures, samples=3, corners=[corner], at=[at])
    assert labels(run) == [label]
    group = run.groups[0]
    assert group.seeds == [CORNERS + 1, CORNERS + 2, CORNERS + 3]
    second_computation(group, fixtures / "fom_fresh_seeds_corners", folder)


def test_real_fresh_run_of_three_corners(fixtures):
    run = read_corners_fixture(fixtures, samples=3, at=["none"])
    assert labels(run) == ["tt", "ss_cold", "ff_hot"]
    assert run.left_out == ["ss_cold ifs=1000 (3 samples)"]


@pytest.mark.parametrize("options, words", [
    ({"samples": 3, "corners": ["ss_cold"]}, "more than one full scale or condition \\(ss_cold, ss_cold ifs=1000\\)"),
    ({"corners": ["ss_cold"], "at": ["ifs=1000"]},
     "the limits do not sample staircase.iout_wNN at ss_cold ifs=1000, so --samples must give"),
    ({"corners": ["ff_hot"], "at": ["none"]}, "ff_hot has 3 samples .* where the limits ask for 30"),
    ({"samples": 3, "at": ["ifs=1000"]}, "tt ifs=1000 has no samples where --samples asks for 3"),
    ({"samples": 4, "corners": ["ss_cold"], "at": ["ifs=1000"]}, "ss_cold ifs=1000 has 3 samples .* where --samples asks for 4"),
])
def test_real_fresh_corners_refuse_what_they_do_not_hold(fixtures, options, words):
    with pytest.raises(fom.FomError, match=words):
        read_corners_fixture(fixtures, **options)


def test_real_fresh_corners_are_refused_as_a_locked_run(fixtures):
    with pytest.raises(fom.FomError, match=f"ss_cold_ifs_1000_sample_{CORNERS + 1}: .* not at ss_cold ifs=1000"):
        fom.read_run(fixtures / "fom_fresh_seeds_corners", limits=ROOT / fom.LIMITS)


def test_reader_fails_on_a_missing_folder(runs, tmp_path):
    with pytest.raises(fom.FomError, match="is missing"):
        read(runs, tmp_path / "nothing")
    with pytest.raises(fom.FomError, match="is missing"):
        read(runs, "good_last_digit", bench="absent")


def test_reader_fails_when_the_code_count_is_wrong(runs):
    with pytest.raises(fom.FomError, match="unexpected codes \\[3\\]"):
        fom.read_run(runs / "good_last_digit", codes=3, limits=runs / "limits.toml")
    with pytest.raises(fom.FomError, match="missing codes"):
        fom.read_run(runs / "good_last_digit", codes=32, limits=runs / "limits.toml")


# command line

def test_command_line_prints_bits_per_group(runs, capsys):
    assert fom.main([str(runs / "good_last_digit"), "--codes", "4", "--limits", str(runs / "limits.toml")]) == 0
    lines = capsys.readouterr().out.splitlines()
    tt = next(line for line in lines if line.startswith("tt "))
    ss_cold = next(line for line in lines if line.startswith("ss_cold "))
    assert tt.split()[1:6] == ["3", "1", "10.392%", "3.27", "2"]
    assert tt.split()[-1] == "1-3"
    assert ss_cold.split()[-1] == "1-3"
    assert "nominal runs, not counted: ff_hot, tt" in lines


def test_command_line_labels_the_conditions(runs, capsys):
    assert fom.main([str(runs / "good_last_digit"), "--bench", "uncalibrated", "--codes", "4",
                     "--limits", str(runs / "limits.toml")]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert [line.split()[-1] for line in lines if line.startswith("tt ifs=")] == ["1-2", "1-2"]
    assert any(line.startswith("tt ifs=1000 ") for line in lines)


def test_command_line_fails_on_a_bad_run(runs, capsys):
    assert fom.main([str(runs / "garbled"), "--codes", "4", "--limits", str(runs / "limits.toml")]) == 1
    assert "cannot read" in capsys.readouterr().err


def test_command_line_reads_the_locked_limits_by_default(runs):
    done = subprocess.run([sys.executable, "-m", "jestile.fom", str(runs / "good_last_digit"), "--codes", "4"],
                          capture_output=True, text=True, cwd=ROOT)
    assert done.returncode == 1
    assert "do not match signoff/dac5.limits.toml" in done.stderr
    assert "tt has 3 samples (seeds 1-3) where the limits ask for 30" in done.stderr


def test_command_line_takes_the_seeds_from_the_run(runs, capsys):
    assert fom.main([str(runs / "fresh_good_last_digit"), "--codes", "4", "--limits", str(runs / "limits.toml"),
                     "--seeds-from-run", "--samples", "3", "--corner", "tt,ss_cold"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert "seeds from the run, 3 samples asked" in lines[0]
    tt = next(line for line in lines if line.startswith("tt "))
    assert tt.split()[1:6] == ["3", "1", "10.392%", "3.27", str(FRESH + 2)]
    assert tt.split()[-1] == f"{FRESH + 1}-{FRESH + 3}"


def test_command_line_lists_what_it_left_out(runs, capsys):
    assert fom.main([str(runs / "fresh_good_last_digit"), "--bench", "uncalibrated", "--codes", "4",
                     "--limits", str(runs / "limits.toml"), "--seeds-from-run", "--at", "ifs=10"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert "samples not read: tt (3 samples), tt ifs=1000 (2 samples)" in lines


@pytest.mark.parametrize("options, words", [
    (["--at", "ifs"], "--at takes NAME=VALUE or none, not 'ifs'"),
    (["--samples", "1"], "--samples"),
    ([], "more than one full scale or condition"),
])
def test_command_line_fails_in_one_line(runs, options, words):
    done = subprocess.run([sys.executable, "-m", "jestile.fom", str(runs / "fresh_good_last_digit"), "--bench", "uncalibrated",
                           "--codes", "4", "--limits", str(runs / "limits.toml"), "--seeds-from-run", *options],
                          capture_output=True, text=True, cwd=ROOT)
    assert done.returncode == 1
    assert done.stdout == ""
    assert len(done.stderr.splitlines()) == 1 and words in done.stderr


def test_command_line_reads_the_real_fresh_run(fixtures):
    done = subprocess.run([sys.executable, "-m", "jestile.fom", str(fixtures / "fom_fresh_seeds"), "--seeds-from-run",
                           "--samples", "3", "--corner", "tt", "--at", "ifs=10"], capture_output=True, text=True, cwd=ROOT)
    assert done.returncode == 0, done.stderr
    assert any(line.startswith("tt ifs=10 ") for line in done.stdout.splitlines())
    assert "samples not read: tt (3 samples)" in done.stdout


@pytest.mark.parametrize("corner, at", [("ss_cold", "ifs=1000"), ("ff_hot", "none")])
def test_command_line_reads_every_corner_of_the_real_fresh_run(fixtures, corner, at):
    done = subprocess.run([sys.executable, "-m", "jestile.fom", str(fixtures / "fom_fresh_seeds_corners"), "--seeds-from-run",
                           "--samples", "3", "--corner", corner, "--at", at], capture_output=True, text=True, cwd=ROOT)
    assert done.returncode == 0, done.stderr
    label = corner if at == "none" else f"{corner} {at}"
    assert any(line.startswith(f"{label} ") for line in done.stdout.splitlines())


def test_command_line_fails_on_a_copied_real_log(fixtures, tmp_path):
    # sample 1's run.log copied over sample 2's, whose run.sp keeps its own seed
    run = shutil.copytree(fixtures / "fom_fresh_seeds_corners", tmp_path / "run")
    staircase = run / "spec" / "staircase"
    shutil.copy(staircase / f"tt_sample_{CORNERS + 1}" / "run.log", staircase / f"tt_sample_{CORNERS + 2}" / "run.log")
    done = subprocess.run([sys.executable, "-m", "jestile.fom", str(run), "--seeds-from-run", "--samples", "3", "--corner", "tt",
                           "--at", "none"], capture_output=True, text=True, cwd=ROOT)
    assert done.returncode == 1
    assert done.stdout == ""
    assert len(done.stderr.splitlines()) == 1
    assert f"tt seed {CORNERS + 1} and tt seed {CORNERS + 2} {SAME}" in done.stderr


def test_module_runs(runs):
    done = subprocess.run([sys.executable, "-m", "jestile.fom", str(runs / "good_last_digit"), "--bench", "uncalibrated",
                           "--codes", "4", "--limits", str(runs / "limits.toml")], capture_output=True, text=True, check=True)
    assert "tt " in done.stdout and "tt ifs=10 " in done.stdout
