import math
import subprocess
import sys

import numpy as np
import pytest

from jestile import fom

RUNS = "fom"


@pytest.fixture
def runs(cases):
    return cases / RUNS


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
    first = [[0, 10, 20], [3, 11, 20]]
    last = [[20, 10, 0], [20, 11, 3]]
    assert fom.worst_code(first, 100) == 0
    assert fom.worst_code(last, 100) == 2


def test_worst_sample_first_and_last():
    # code 1 has mean 9.875, so the deviations are 0.875, 0.125, 0.625, 0.125
    first = [[0, 9], [0, 10], [0, 10.5], [0, 10]]
    assert fom.worst_sample(first) == 0
    assert fom.worst_sample(first[::-1]) == 3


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


# signoff run reader

def test_reader_on_a_small_run(runs):
    run = fom.read_run(runs / "good", codes=4)
    assert [corner.name for corner in run.corners] == ["ss_cold", "tt"]
    assert run.nominal == ["tt"]
    ss_cold, tt = run.corners

    # tt, code 1: 24, 27, 24 have mean 25 and sigma sqrt((1 + 4 + 1) / 2)
    assert tt.seeds == [1, 2, 3]
    assert tt.precision.worst_code == 1
    assert tt.worst_seed == 2
    assert tt.precision.worst_spread == pytest.approx(6 * math.sqrt(3) / 100)
    assert tt.precision.bits == pytest.approx(math.log2(100 / (6 * math.sqrt(3))))

    # ss_cold, code 2: 50, 54, 50 have mean 51.33 and sigma sqrt(16 / 3)
    assert ss_cold.seeds == [4, 7, 9]
    assert ss_cold.precision.worst_code == 2
    assert ss_cold.worst_seed == 7
    assert ss_cold.precision.bits == pytest.approx(math.log2(100 / (6 * math.sqrt(16 / 3))))
    assert ss_cold.precision.bits < 3 < tt.precision.bits


def test_reader_takes_the_uncalibrated_bench(runs):
    run = fom.read_run(runs / "good", bench="uncalibrated", prefix="iout_w", codes=4)
    assert [len(corner.seeds) for corner in run.corners] == [3, 3]
    assert run.nominal == []


@pytest.mark.parametrize("case, words", [
    ("garbled", "cannot read"),
    ("failed_measure", "cannot read"),
    ("nan", "cannot read"),
    ("missing_code", "missing codes \\[3\\]"),
    ("twice", "printed twice"),
    ("error_line", "ngspice reported an error"),
    ("no_seed", "sets the seed 0 times"),
    ("wrong_seed", "not the seed in its name"),
    ("one_sample", "two samples"),
    ("no_log", "run.log is missing"),
    ("empty", "no mismatch samples"),
])
def test_reader_fails_on_bad_runs(runs, case, words):
    with pytest.raises(fom.FomError, match=words):
        fom.read_run(runs / case, codes=4)


def test_reader_fails_on_a_missing_folder(runs, tmp_path):
    with pytest.raises(fom.FomError, match="is missing"):
        fom.read_run(tmp_path / "nothing", codes=4)
    with pytest.raises(fom.FomError, match="is missing"):
        fom.read_run(runs / "good", bench="absent", codes=4)


def test_reader_fails_when_the_code_count_is_wrong(runs):
    with pytest.raises(fom.FomError, match="unexpected codes \\[3\\]"):
        fom.read_run(runs / "good", codes=3)
    with pytest.raises(fom.FomError, match="missing codes"):
        fom.read_run(runs / "good", codes=32)


# command line

def test_command_line_prints_bits_per_corner(runs, capsys):
    assert fom.main([str(runs / "good"), "--codes", "4"]) == 0
    lines = capsys.readouterr().out.splitlines()
    tt = next(line for line in lines if line.startswith("tt "))
    ss_cold = next(line for line in lines if line.startswith("ss_cold "))
    assert tt.split()[1:6] == ["3", "1", "10.392%", "3.27", "2"]
    assert tt.split()[-1] == "1-3"
    assert ss_cold.split()[-1] == "4,7,9"
    assert "nominal runs, not counted: tt" in lines


def test_command_line_fails_on_a_bad_run(runs, capsys):
    assert fom.main([str(runs / "garbled"), "--codes", "4"]) == 1
    assert "cannot read" in capsys.readouterr().err


def test_module_runs(runs):
    done = subprocess.run([sys.executable, "-m", "jestile.fom", str(runs / "good"), "--bench", "uncalibrated", "--codes", "4"],
                          capture_output=True, text=True, check=True)
    assert "tt " in done.stdout and "ss_cold " in done.stdout
