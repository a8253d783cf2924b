"""The report of the staircase bench at the corner crossings, on run folders written here and on one signoff run."""

import csv
import shutil
from pathlib import Path

import numpy as np
import pytest

from jestile.study import crossings

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "dac5.limits.toml"
SMALL_LIMITS = ROOT / "tests" / "cases" / "crossings_limits"
RUN = ROOT / "tests" / "fixtures" / "crossings"
CLOSING = "Note: Simulation executed from .control section"
IDEAL = np.arange(32) * 100 / 31


def write_run(folder, steps, seed=None, word=26, found=1, monotonic=None, dnl=0.1):
    folder.mkdir(parents=True)
    if monotonic is None:
        monotonic = float(np.all(np.diff(steps) > 0))
    lines = [f"cal_word = {word:.10e}", f"cal_found = {found:.10e}", f"monotonic = {monotonic:.10e}",
             f"dnl_max = {dnl:.10e}"]
    lines += [f"iout_w{code:02d} = {value:.10e}" for code, value in enumerate(steps)]
    (folder / "run.log").write_text("\n".join(lines + [CLOSING]) + "\n")
    if seed is not None:
        (folder / "run.sp").write_text(f"* run at ss, 1.62 V, 85 C\n.option seed={seed} \n.end\n")


def corner(tmp_path, name="ss_hot", count=4, spread=0.5, offsets=None, changes=None, range_found=(1, 0)):
    """Run folders of one corner: count samples whose full scale lies offsets % (by default -spread to spread) off 100 %."""
    folder = tmp_path / name
    if offsets is None:
        offsets = np.linspace(-spread, spread, count)
    for seed, offset in enumerate(offsets, start=1):
        settings = dict((changes or {}).get(seed, {}))
        steps = settings.pop("steps", IDEAL * (1 + offset / 100))
        write_run(folder / f"{name}_sample_{seed}", steps, seed, **settings)
        for full_scale in (10, 1000):
            write_run(folder / f"{name}_ifs_{full_scale}_sample_{seed}", steps * (1 + full_scale * 1e-6), seed)
    write_run(folder / name, IDEAL, dnl=0.05)
    for offset, found in zip((-25, 25), range_found):
        write_run(folder / f"{name}_iref_pct_{offset}", IDEAL, found=found)
    return folder


def signoff_run(tmp_path):
    return Path(shutil.copytree(RUN / "ss_hot", tmp_path / "ss_hot"))


def signoff_figures():
    """Worst sigma of each group and the other rows, as signoff's values.csv of the fixture run gives them."""
    worst, rows = {}, {}
    with open(RUN / "values.csv", newline="") as table:
        for row in csv.DictReader(table):
            if row["row"].startswith(("precision_w", "hold_w")):
                group = row["where"].split(",")[0]
                worst[group] = max(worst.get(group, (0, 0)), (float(row["value"]), int(row["row"][-2:])))
            else:
                rows.setdefault(row["row"], []).append((row["where"], float(row["value"])))
    return worst, rows


# normal operation

def test_a_corner_that_meets_every_binding_row(tmp_path):
    found = crossings.read_corner(corner(tmp_path), "ss_hot", 4)
    assert (found.monotonic, found.found, found.words) == (4, 4, (26, 26))
    # full scales at -0.5, -0.167, +0.167 and +0.5 % of 100 %: sigma (n - 1) 0.4303 % at code 31, by hand
    assert found.sigma == pytest.approx(0.4303, abs=1e-4)
    assert found.sigma_code == 31
    assert crossings.misses(found) == ["cal_range (stretch): no word with the reference +25 %"]


def test_the_signoff_run_gives_signoffs_own_figures():
    found = crossings.read_corner(RUN / "ss_hot", "ss_hot", 3)
    worst, rows = signoff_figures()
    assert (found.sigma, found.sigma_code) == (pytest.approx(worst["ss_hot"][0], abs=1e-6), worst["ss_hot"][1])
    assert found.hold[10] == pytest.approx(worst["ss_hot ifs=10"][0], abs=1e-6)
    assert found.hold[1000] == pytest.approx(worst["ss_hot ifs=1000"][0], abs=1e-6)
    assert found.dnl_nominal == pytest.approx(rows["dnl"][0][1], abs=1e-6)
    dnl_where, dnl_worst = max(rows["dnl_mc"], key=lambda row: row[1])
    assert (found.dnl_worst, f"ss_hot sample {found.dnl_worst_seed}") == (pytest.approx(dnl_worst, abs=1e-9), dnl_where)
    assert (found.monotonic, found.found, found.words) == (3, 3, (27, 27))
    assert dict(rows["cal_range"]) == {"ss_hot iref_pct=-25": 1, "ss_hot iref_pct=25": 0}
    assert crossings.misses(found) == ["cal_range (stretch): no word with the reference +25 %"]


def test_the_command_prints_the_table_at_the_locked_count(tmp_path, capsys):
    corner(tmp_path, count=30)
    assert crossings.main([str(tmp_path), "ss_hot", "--samples", "30", "--limits", str(LIMITS)]) == 0
    printed = capsys.readouterr()
    assert "| ss_hot | 30 of 30 | 30 of 30 | 26 to 26 |" in printed.out
    assert printed.err == ""


# limits

def test_sigma_just_past_the_limit_is_listed(tmp_path):
    # four samples at -a, -a/3, a/3 and a: sigma = a * 0.8607, so a = 2.43 gives 2.0915 % and a = 2.42 gives 2.0829 %
    past = crossings.read_corner(corner(tmp_path / "past", spread=2.43), "ss_hot", 4)
    inside = crossings.read_corner(corner(tmp_path / "inside", spread=2.42), "ss_hot", 4)
    assert any(miss.startswith("precision_w31") for miss in crossings.misses(past))
    assert not any(miss.startswith("precision_w") for miss in crossings.misses(inside))


def test_a_sample_that_steps_back_is_listed(tmp_path):
    steps = IDEAL.copy()
    steps[16] = steps[15] - 0.1
    found = crossings.read_corner(corner(tmp_path, changes={3: {"steps": steps}}), "ss_hot", 4)
    assert found.monotonic == 3
    assert crossings.misses(found)[0] == "monotonic: 1 of 4 samples not monotonic"


@pytest.mark.parametrize("order", [(2, 4), (4, 2)])
def test_worst_dnl_sample_is_the_larger_in_either_order(tmp_path, order):
    larger, smaller = order
    found = crossings.read_corner(corner(tmp_path, changes={larger: {"dnl": 0.7}, smaller: {"dnl": 0.6}}),
                                  "ss_hot", 4)
    assert (found.dnl_worst, found.dnl_worst_seed) == (0.7, larger)


@pytest.mark.parametrize("order", [(1, 4), (4, 1)])
def test_least_and_greatest_word_in_either_order(tmp_path, order):
    low, high = order
    found = crossings.read_corner(corner(tmp_path, changes={low: {"word": 24}, high: {"word": 27}}), "ss_hot", 4)
    assert found.words == (24, 27)


# flags

@pytest.mark.parametrize("order", [(2, 3), (3, 2)])
def test_a_monotonic_flag_of_2_beside_a_0_is_refused(tmp_path, order):
    # One sample prints 2 and another steps back and prints 0: summed, the flags gave 4 of 4.
    two, zero = order
    steps = IDEAL.copy()
    steps[16] = steps[15] - 0.1
    folder = corner(tmp_path, changes={two: {"monotonic": 2}, zero: {"steps": steps}})
    with pytest.raises(crossings.CrossingError, match=rf"ss_hot_sample_{two}/run.log: monotonic = 2, not exactly 0 or 1"):
        crossings.read_corner(folder, "ss_hot", 4)


@pytest.mark.parametrize("flag, setting", [("monotonic", "monotonic"), ("cal_found", "found")])
@pytest.mark.parametrize("value", [2, 1.000000001, 0.999999999, 0.5, -1])
def test_a_flag_just_off_0_or_1_is_refused(tmp_path, flag, setting, value):
    folder = corner(tmp_path, changes={2: {setting: value}})
    with pytest.raises(crossings.CrossingError, match=rf"{flag} = .*, not exactly 0 or 1"):
        crossings.read_corner(folder, "ss_hot", 4)


def test_cal_found_of_7_with_the_reference_high_is_refused(tmp_path):
    # 7 is not below 1 and would hide the cal_range miss
    folder = corner(tmp_path, range_found=(1, 7))
    with pytest.raises(crossings.CrossingError, match=r"ss_hot_iref_pct_25/run.log: cal_found = 7, not exactly 0 or 1"):
        crossings.read_corner(folder, "ss_hot", 4)


@pytest.mark.parametrize("printed, rises", [(1, False), (0, True)])
def test_a_monotonic_flag_that_disagrees_with_the_staircase_is_refused(tmp_path, printed, rises):
    steps = IDEAL.copy()
    if not rises:
        steps[16] = steps[15] - 0.1
    folder = corner(tmp_path, changes={3: {"steps": steps, "monotonic": printed}})
    with pytest.raises(crossings.CrossingError, match=f"monotonic = {printed}, but the printed staircase"):
        crossings.read_corner(folder, "ss_hot", 4)


@pytest.mark.parametrize("word", [32, 26.5, -1])
def test_a_word_outside_the_calibration_ladder_is_refused(tmp_path, word):
    folder = corner(tmp_path, changes={2: {"word": word}})
    with pytest.raises(crossings.CrossingError, match="cal_word = .*, not a whole word from 0 to 31"):
        crossings.read_corner(folder, "ss_hot", 4)


def test_a_negative_dnl_is_refused(tmp_path):
    folder = corner(tmp_path, changes={2: {"dnl": -0.1}})
    with pytest.raises(crossings.CrossingError, match="dnl_max = -0.1, below zero"):
        crossings.read_corner(folder, "ss_hot", 4)


# logs read strictly

@pytest.mark.parametrize("run", ["ss_hot", "ss_hot_iref_pct_-25", "ss_hot_iref_pct_25"])
@pytest.mark.parametrize("line", ["Error: no such vector steps", "doAnalyses: TRAN:  Timestep too small"])
def test_an_error_line_in_the_nominal_or_iref_logs_is_refused(tmp_path, run, line):
    folder = signoff_run(tmp_path)
    log = folder / run / "run.log"
    log.write_text(log.read_text().replace("cal_word =", f"{line}\ncal_word =", 1))
    with pytest.raises(crossings.CrossingError, match="ngspice reported an error"):
        crossings.read_corner(folder, "ss_hot", 3)


@pytest.mark.parametrize("run", ["ss_hot", "ss_hot_iref_pct_25", "ss_hot_sample_2", "ss_hot_ifs_10_sample_3"])
def test_an_unfinished_log_is_refused(tmp_path, run):
    folder = signoff_run(tmp_path)
    log = folder / run / "run.log"
    log.write_text(log.read_text().replace("Note: Simulation executed from .control section", ""))
    with pytest.raises(crossings.CrossingError, match="did not finish"):
        crossings.read_corner(folder, "ss_hot", 3)


@pytest.mark.parametrize("run", ["ss_hot", "ss_hot_iref_pct_-25"])
def test_a_missing_nominal_or_iref_log_is_refused(tmp_path, run):
    folder = signoff_run(tmp_path)
    (folder / run / "run.log").unlink()
    with pytest.raises(crossings.CrossingError, match=f"{run}/run.log is missing"):
        crossings.read_corner(folder, "ss_hot", 3)


@pytest.mark.parametrize("old, new", [("dnl_max = 1.3096447601e-01", "dnl_max = 1.3096447601e-01 LSB"),
                                      ("cal_found = 1.0000000000e+00", "cal_found = 1"),
                                      ("cal_word = 2.7000000000e+01", "cal_word = x2.7000000000e+01")])
def test_a_garbled_figure_in_the_nominal_log_is_refused(tmp_path, old, new):
    folder = signoff_run(tmp_path)
    log = folder / "ss_hot" / "run.log"
    assert old in log.read_text()
    log.write_text(log.read_text().replace(old, new))
    with pytest.raises(crossings.CrossingError, match="ss_hot/run.log:.*: cannot read"):
        crossings.read_corner(folder, "ss_hot", 3)


def test_a_figure_printed_twice_or_not_at_all_is_refused(tmp_path):
    folder = signoff_run(tmp_path)
    log = folder / "ss_hot_iref_pct_25" / "run.log"
    text = log.read_text()
    log.write_text(text.replace("cal_found = 0.0000000000e+00", "cal_found = 0.0000000000e+00\ncal_found = 1.0000000000e+00"))
    with pytest.raises(crossings.CrossingError, match="cal_found is printed 2 times"):
        crossings.read_corner(folder, "ss_hot", 3)
    log.write_text(text.replace("cal_found = 0.0000000000e+00\n", ""))
    with pytest.raises(crossings.CrossingError, match="cal_found is printed 0 times"):
        crossings.read_corner(folder, "ss_hot", 3)


def test_garbled_or_unfinished_log_is_refused(tmp_path):
    folder = corner(tmp_path)
    log = folder / "ss_hot_sample_2" / "run.log"
    log.write_text(log.read_text().replace("cal_word = ", "cal_word = x"))
    with pytest.raises(crossings.CrossingError, match="cal_word"):
        crossings.read_corner(folder, "ss_hot", 4)
    folder = corner(tmp_path / "second")
    log = folder / "ss_hot_sample_2" / "run.log"
    log.write_text(log.read_text().replace(CLOSING, ""))
    with pytest.raises(crossings.CrossingError, match="did not finish"):
        crossings.read_corner(folder, "ss_hot", 4)


# seeds and copies

def copied_corner(tmp_path):
    """30 samples with a sigma of 1.181 % at code 31; samples 2 to 10 hold the widest full scales, sample 1 the mean."""
    grid = np.linspace(-1, 1, 30)
    order = np.argsort(-np.abs(grid))
    offsets = np.concatenate([grid[order[-1:]], grid[order[:9]], grid[order[9:-1]]])
    offsets = offsets * 1.181 / np.std(offsets, ddof=1)
    copied = np.concatenate([np.repeat(offsets[0], 10), offsets[10:]])
    assert np.std(copied, ddof=1) < crossings.STRETCH_SIGMA     # the copies hide the precision4 miss
    return corner(tmp_path, count=30, offsets=offsets)


def test_the_precision4_miss_of_the_copy_case_is_seen_before_the_copy(tmp_path):
    found = crossings.read_corner(copied_corner(tmp_path), "ss_hot", 30)
    assert "precision4 (stretch): sigma 1.181 % against 1.0417 %" in crossings.misses(found)


def test_sample_1s_log_copied_over_samples_2_to_10_is_refused(tmp_path):
    folder = copied_corner(tmp_path)
    first = (folder / "ss_hot_sample_1" / "run.log").read_text()
    for seed in range(2, 11):
        (folder / f"ss_hot_sample_{seed}" / "run.log").write_text(first)
    with pytest.raises(crossings.CrossingError, match="ss_hot_sample_1 and ss_hot_sample_2 print the same staircase"):
        crossings.read_corner(folder, "ss_hot", 30)


def test_sample_1s_folder_copied_over_samples_2_to_10_is_refused(tmp_path):
    folder = copied_corner(tmp_path)
    for seed in range(2, 11):
        shutil.rmtree(folder / f"ss_hot_sample_{seed}")
        shutil.copytree(folder / "ss_hot_sample_1", folder / f"ss_hot_sample_{seed}")
    with pytest.raises(crossings.CrossingError, match="ss_hot_sample_2 holds seed 1, not the 2 of its name"):
        crossings.read_corner(folder, "ss_hot", 30)


@pytest.mark.parametrize("group", ["ss_hot", "ss_hot_ifs_10", "ss_hot_ifs_1000"])
def test_a_seed_that_differs_from_its_folder_is_refused(tmp_path, group):
    folder = signoff_run(tmp_path)
    deck = folder / f"{group}_sample_3" / "run.sp"
    deck.write_text(deck.read_text().replace(".option seed=3", ".option seed=4"))
    with pytest.raises(crossings.CrossingError, match=f"{group}_sample_3 holds seed 4, not the 3 of its name"):
        crossings.read_corner(folder, "ss_hot", 3)


def test_a_missing_or_doubled_seed_is_refused(tmp_path):
    folder = signoff_run(tmp_path)
    deck = folder / "ss_hot_sample_2" / "run.sp"
    text = deck.read_text()
    deck.write_text(text + ".option seed=2\n")
    with pytest.raises(crossings.CrossingError, match="sets the seed 2 times"):
        crossings.read_corner(folder, "ss_hot", 3)
    deck.unlink()
    with pytest.raises(crossings.CrossingError, match="run.sp is missing"):
        crossings.read_corner(folder, "ss_hot", 3)


def test_a_staircase_copied_from_another_full_scale_is_refused(tmp_path):
    folder = corner(tmp_path)
    shutil.copy(folder / "ss_hot_sample_3" / "run.log", folder / "ss_hot_ifs_10_sample_4" / "run.log")
    with pytest.raises(crossings.CrossingError, match="ss_hot_sample_3 and ss_hot_ifs_10_sample_4 print the same staircase"):
        crossings.read_corner(folder, "ss_hot", 4)


# sample counts

def test_missing_or_extra_samples_are_refused(tmp_path):
    folder = corner(tmp_path)
    with pytest.raises(crossings.CrossingError, match="not 1 to 5"):
        crossings.read_corner(folder, "ss_hot", 5)
    write_run(folder / "ss_hot_sample_7", IDEAL, 7)
    with pytest.raises(crossings.CrossingError, match="not 1 to 4"):
        crossings.read_corner(folder, "ss_hot", 4)


def command(tmp_path, samples, limits=LIMITS):
    return crossings.main([str(tmp_path), "ss_hot", "--samples", str(samples), "--limits", str(limits)])


def test_two_samples_are_refused(tmp_path, capsys):
    corner(tmp_path, count=2)
    assert command(tmp_path, 2) == 1
    printed = capsys.readouterr()
    assert printed.out == ""
    assert printed.err.count("\n") == 1
    assert printed.err.startswith("crossings: --samples 2 is below the 30 samples that the locked rows take at 100 nA")


def test_one_sample_short_of_the_locked_count_is_refused(tmp_path, capsys):
    corner(tmp_path, count=29)
    assert command(tmp_path, 29) == 1
    assert capsys.readouterr().err.startswith("crossings: --samples 29 is below the 30 samples that the locked rows take at 100 nA")


def test_fewer_samples_than_the_run_holds_are_refused(tmp_path, capsys):
    corner(tmp_path, count=4)
    assert command(tmp_path, 3, SMALL_LIMITS / "three.toml") == 1
    assert "has samples [1, 2, 3]... (4), not 1 to 3" in capsys.readouterr().err
    assert command(tmp_path, 4, SMALL_LIMITS / "three.toml") == 0


def test_the_count_at_10_na_and_1_ua_is_held_too(tmp_path, capsys):
    corner(tmp_path, count=4)
    assert command(tmp_path, 4, SMALL_LIMITS / "hold_five.toml") == 1
    assert capsys.readouterr().err.startswith("crossings: --samples 4 is below the 5 samples that the locked rows take at ifs=10")


def test_limits_without_the_full_scale_rows_are_refused(tmp_path, capsys):
    corner(tmp_path, count=4)
    assert command(tmp_path, 4, SMALL_LIMITS / "no_hold.toml") == 1
    assert "has no sampled staircase row at ifs=10" in capsys.readouterr().err


@pytest.mark.parametrize("limits, message", [("nolimits.toml", "is missing"), ("garbled.toml", "is not TOML")])
def test_missing_or_garbled_limits_are_refused(tmp_path, capsys, limits, message):
    corner(tmp_path, count=4)
    (tmp_path / "garbled.toml").write_text("[[corner]\nname = \n")
    assert command(tmp_path, 4, tmp_path / limits) == 1
    printed = capsys.readouterr().err
    assert printed.startswith("crossings: ") and message in printed and printed.count("\n") == 1


def test_the_sample_count_must_be_given(tmp_path, capsys):
    corner(tmp_path, count=30)
    assert crossings.main([str(tmp_path), "ss_hot", "--limits", str(LIMITS)]) == 1
    printed = capsys.readouterr().err
    assert printed.startswith("crossings: --samples N") and printed.count("\n") == 1


def test_command_fails_in_one_line(tmp_path, capsys):
    assert crossings.main([str(tmp_path), "ss_hot", "--samples", "30", "--limits", str(LIMITS)]) == 1
    assert capsys.readouterr().err.startswith("crossings: no run folder at")
