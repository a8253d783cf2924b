"""The speed benchmark's arithmetic, decks and readers, the committed law table, and the model against ngspice on a
few staircases. The whole benchmark takes minutes and runs outside CI."""

import json
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from jestile import ladder
from jestile.study import law_table, model_run, model_speed

ROOT = Path(__file__).resolve().parent.parent


@pytest.fixture(scope="module")
def devices():
    return model_speed.ladder_devices()


@pytest.fixture(scope="module")
def point():
    return law_table.load("tt")


@pytest.fixture
def ladder_path(devices, tmp_path):
    return model_speed.ladder_netlist(devices, tmp_path / "ladder.spice")


def ramp(scale=1.0):
    return scale * np.arange(32, dtype=float)


# the committed law table

def test_every_corner_of_the_table_loads_with_the_ladder_widths(devices):
    for name in law_table.CORNERS:
        found = law_table.load(name)
        law_table.fits_devices(found, devices)
        assert sorted(found.law.source_fits) == [2.52, 3.0]
        assert found.law.drain_log.shape == (ladder.DRAIN_ROWS, len(found.law.drain_volts))
        # weak inversion: a gate slope near 1 / (n UT), a finger's current sigma of 1 to 3 %
        for width in (2.52, 3.0):
            assert 15 < found.gate_slope[width] < 45
            assert 0.01 < found.strength_sigma(width) < 0.03


def test_table_matches_a_law_measured_now(point):
    measured = ladder.measure([2.52, 3.0], 6.0, point.gate, corner=point.process, temperature=point.temperature)
    assert np.array_equal(measured.drain_volts, point.law.drain_volts)
    assert np.allclose(measured.drain_log[:, 1:], point.law.drain_log[:, 1:], rtol=0, atol=1e-6)
    for width in (2.52, 3.0):
        assert np.allclose(measured.source_fits[width], point.law.source_fits[width], rtol=1e-7, atol=1e-7)


def test_written_table_reads_back_the_same(tmp_path, monkeypatch):
    committed = json.loads(law_table.TABLE.read_text())["points"]
    monkeypatch.setattr(law_table, "measure_point", lambda name, widths, length: next(
        entry for entry in committed if entry["name"] == name))
    path = law_table.write(tmp_path / "table.json", [2.52, 3.0], 6.0)
    text = path.read_text()
    assert text.startswith('{\n "generated": "by python -m jestile.study.law_table; do not edit"')
    for name in law_table.CORNERS:
        again, first = law_table.load(name, path), law_table.load(name)
        assert np.array_equal(again.law.drain_log, first.law.drain_log)
        assert again.gate_slope == first.gate_slope and again.drains == first.drains


def edited_table(tmp_path, change):
    table = json.loads(law_table.TABLE.read_text())
    change(table, table["points"][0])
    path = tmp_path / "table.json"
    path.write_text(json.dumps(table))
    return path


@pytest.mark.parametrize("change, words", [
    (lambda table, entry: table.update(format=2), "not a law table of format 1"),
    (lambda table, entry: table.update(source_span=0.2), "sources to 0.2 V"),
    (lambda table, entry: table["points"].append(entry), "holds 2 points named 'tt'"),
    (lambda table, entry: entry.update(name="typical"), "holds 0 points named 'tt'"),
    (lambda table, entry: entry.pop("gate_slope"), "lacks gate_slope"),
    (lambda table, entry: entry["drain_log"].pop(), r"shape \(6, 451\), not \(7, 451\)"),
    (lambda table, entry: entry["drain_log"][2].__setitem__(5, "x"), "not a table of numbers"),
    (lambda table, entry: entry["drain_volts"].__setitem__(3, None), "not finite"),
    (lambda table, entry: entry["threshold_sigma"].update({"3": -1e-3}), "threshold_sigma of W = 3 is not positive"),
    (lambda table, entry: entry["gate_slope"].pop("3"), "not of the same widths"),
    (lambda table, entry: entry["source_fits"]["3"].pop(), "has 3 coefficients, not 4"),
    (lambda table, entry: entry["drains"].pop("dt"), "drains are not d0, d1, d2, d3, d4, dt"),
    (lambda table, entry: entry.update(gate=1.9), "a gate of 1.9 V"),
    (lambda table, entry: entry["drain_volts"].__setitem__(9, 0.0), "do not rise"),
])
def test_a_garbled_table_is_refused(tmp_path, change, words):
    with pytest.raises(law_table.LawTableError, match=words):
        law_table.load("tt", edited_table(tmp_path, change))


def test_a_table_that_is_not_json_or_not_there_is_refused(tmp_path):
    path = tmp_path / "table.json"
    path.write_text(law_table.TABLE.read_text()[:5000])
    with pytest.raises(law_table.LawTableError, match="is not a law table"):
        law_table.load("tt", path)
    with pytest.raises(law_table.LawTableError, match="no law table at .*python -m jestile.study.law_table"):
        law_table.load("tt", tmp_path / "absent.json")


@pytest.mark.parametrize("length, holds", [(6.0 + 0.5e-9, True), (6.0 + 2e-9, False)])
def test_a_finger_length_just_past_the_tables_is_refused(point, length, holds):
    finger = ladder.LadderDevice("d4", "G", "VSS", 3.0, length)
    if holds:
        law_table.fits_devices(point, [finger])
    else:
        with pytest.raises(law_table.LawTableError, match="not 6 um"):
            law_table.fits_devices(point, [finger])


def test_a_finger_width_without_a_law_is_refused(point):
    with pytest.raises(law_table.LawTableError, match="no law for W = 3.01 um; it has 2.52, 3 um"):
        law_table.fits_devices(point, [ladder.LadderDevice("d4", "G", "VSS", 3.01, 6.0)])


# the model's run

def test_blocks_of_any_size_draw_the_same_staircases(devices, point):
    # Newton stops on the worst sample of a block, so blocks agree to rounding, not bit for bit
    whole = model_run.staircases(devices, point, 40, 3, chunk=40)
    assert np.allclose(model_run.staircases(devices, point, 40, 3, chunk=7), whole, rtol=1e-9, atol=0)
    assert not np.allclose(model_run.staircases(devices, point, 40, 4), whole, rtol=1e-4, atol=0)


@pytest.mark.parametrize("samples, holds", [(1, True), (0, False)])
def test_the_model_needs_one_sample(devices, point, samples, holds):
    if holds:
        assert model_run.staircases(devices, point, samples, 1).shape == (1, 32)
    else:
        with pytest.raises(model_run.RunError, match="at least one sample"):
            model_run.staircases(devices, point, samples, 1)


def test_a_run_without_its_table_fails_in_one_line(ladder_path, tmp_path):
    result = subprocess.run([sys.executable, "-m", "jestile.study.model_run", str(ladder_path), "--samples", "2",
                             "--table", str(tmp_path / "absent.json"), "--out", str(tmp_path / "out.npy")],
                            cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert result.returncode == 1
    assert result.stderr.startswith("model_run: no law table at") and len(result.stderr.splitlines()) == 1


def test_a_timed_run_of_the_model_gives_its_staircases(ladder_path, point, devices, tmp_path):
    seconds, found = model_speed.model_staircases(ladder_path, "tt", law_table.TABLE, 3, 5, tmp_path)
    assert seconds > 0
    assert np.array_equal(found, model_run.staircases(devices, point, 3, 5))
    with pytest.raises(model_speed.SpeedError, match="failed: model_run: no law table at"):
        model_speed.model_staircases(ladder_path, "tt", tmp_path / "absent.json", 3, 5, tmp_path)


# the model against ngspice

def test_the_model_holds_ngspice_on_the_same_threshold_draws(devices, point, tmp_path):
    _, spice_found = model_speed.altered_staircases(devices, point, 4, 2, tmp_path / "altered")
    apart, _ = model_speed.sample_difference(model_run.staircases(devices, point, 4, 2), spice_found)
    assert apart < model_speed.LIMIT
    # ngspice's own draws differ from the model's by a mismatch step, which is many times the model's error
    assert model_speed.sample_difference(model_run.staircases(devices, point, 4, 3), spice_found)[0] > 2 * apart


def test_the_nominal_staircases_agree(devices, point, tmp_path):
    _, spice_found = model_speed.kit_staircases(devices, point, 1, 1, 1, tmp_path, mismatch=False)
    assert ladder.lsb_error(model_run.nominal(devices, point), spice_found[0]) < model_speed.LIMIT


def test_each_draw_of_the_kits_mismatch_is_new_and_seeded(devices, point, tmp_path):
    _, drawn = model_speed.kit_staircases(devices, point, 6, 2, 1, tmp_path / "three")
    assert len({round(value, 15) for value in drawn[:, -1]}) == 6
    # the first draw of a deck of three is the one-draw deck at the same seed
    _, first = model_speed.kit_staircases(devices, point, 2, 2, 1, tmp_path / "one")
    assert np.array_equal(first, drawn[:2])


# decks and readers

def test_only_a_one_draw_deck_sets_the_seed_option(devices, point):
    one = model_speed.ngspice_deck(devices, point, 1, 3, 7)
    many = model_speed.ngspice_deck(devices, point, 4, 3, 7)
    assert ".option seed=7" in one and "mc_source" not in one
    assert ".option seed" not in many
    assert "let draw = 7\nrepeat 4\nsetseed $&draw\nmc_source\nop\n" in many
    assert "_mm" in one.splitlines()[1] and "_mm" not in model_speed.ngspice_deck(devices, point, 1, 1, 7, False)


def test_the_altered_deck_moves_each_threshold_from_its_nominal(devices, point):
    deck = model_speed.altered_deck(devices, point, 2, 5)
    shifts = model_speed.threshold_shifts(devices, point, 2, 5)
    assert deck.count("\nop\n") == 2 and "_mm" not in deck
    assert f"alter @m.xm28_0.msky130_fd_pr__nfet_01v8[delvto] = nominal28 + {shifts[1, 27]:.6e}" in deck
    assert deck.index("let nominal28 =") < deck.index("\nop\n")


@pytest.mark.parametrize("count, batch, draws", [(1, 5, (1, 1)), (100, 5, (20, 5)), (5, 5, (1, 5))])
def test_draws_of_whole_batches(count, batch, draws):
    assert model_speed.draws_for(count, batch) == draws


@pytest.mark.parametrize("count, batch, words", [
    (101, 5, "not a whole number of draws"), (0, 5, "at least one staircase"), (10, 0, "at least one ladder")])
def test_a_count_that_is_no_whole_batch_is_refused(count, batch, words):
    with pytest.raises(model_speed.SpeedError, match=words):
        model_speed.draws_for(count, batch)


def printout(draws, batch, values=None):
    names = [(name, copy) for _ in range(draws) for copy in range(batch) for name in model_speed.BRANCHES]
    values = values if values is not None else [1e-9 * (k + 1) for k in range(len(names))]
    return "\n".join(f"i(v{name}_{copy}) = {value:e}" for (name, copy), value in zip(names, values)) + "\n"


def test_branches_are_read_in_print_order():
    currents = model_speed.read_branches("Note: x\n" + printout(2, 2), 2, 2)
    assert currents.shape == (4, 5)
    assert currents[1, 0] == pytest.approx(6e-9) and currents[3, 4] == pytest.approx(20e-9)


@pytest.mark.parametrize("output, draws, batch, words", [
    (printout(2, 2).replace("i(vd3_1) = 7.000000e-09", "i(vd3_1) = nan"), 2, 2, "cannot be read"),
    ("\n".join(printout(2, 2).splitlines()[:-1]), 2, 2, "19 branch currents, not the 20"),
    (printout(2, 2).replace("vd4_0) = 1.0", "vd4_1) = 1.0"), 2, 2, "in order"),
    (printout(1, 1, [1e-9, 1e-9, -1e-12, 1e-9, 1e-9]), 1, 1, "not positive"),
])
def test_a_garbled_printout_is_refused(output, draws, batch, words):
    with pytest.raises(model_speed.SpeedError, match=words):
        model_speed.read_branches(output, draws, batch)


# arithmetic against hand numbers

def test_marginal_cost_and_extrapolation_by_hand():
    times = {100: 10.0, 1000: 91.0}
    assert model_speed.marginal(times, 100, 1000) == pytest.approx(0.09)
    # 91 s and 9000 staircases more at 90 ms
    assert model_speed.extrapolate(times, 10000, 0.09, 1000) == pytest.approx(901.0)
    assert model_speed.ratio(901.0, 0.5) == pytest.approx(1802.0)


@pytest.mark.parametrize("times, low, high, words", [
    ({1: 2.0, 2: 2.0}, 1, 2, "took no longer"), ({1: 2.0, 2: 1.9}, 1, 2, "took no longer"),
    ({1: 2.0, 2: 3.0}, 2, 1, "larger count")])
def test_a_marginal_cost_that_cannot_be_read_is_refused(times, low, high, words):
    with pytest.raises(model_speed.SpeedError, match=words):
        model_speed.marginal(times, low, high)


def test_no_ratio_of_a_zero_time_and_no_extrapolation_downwards():
    with pytest.raises(model_speed.SpeedError, match="no ratio"):
        model_speed.ratio(1.0, 0.0)
    with pytest.raises(model_speed.SpeedError, match="above the measured"):
        model_speed.extrapolate({1000: 1.0}, 1000, 0.1, 1000)


def test_spread_by_hand():
    # full scales 31 and 31.62: sigma 0.4384 over a mean of 31.31, and equal shapes
    full, shape = model_speed.spread([ramp(), ramp(1.02)])
    assert full == pytest.approx(100 * np.std([31, 31.62], ddof=1) / 31.31)
    assert shape == pytest.approx(0.0, abs=1e-12)


@pytest.mark.parametrize("first, second", [(5, 20), (20, 5)])
def test_spread_takes_the_code_of_larger_sigma_in_either_order(first, second):
    staircases = [ramp(), ramp(), ramp(), ramp()]
    staircases[0][first] += 0.31          # 1 % of the full scale
    staircases[1][second] += 0.0031       # 0.01 %
    _, shape = model_speed.spread(staircases)
    assert shape == pytest.approx(100 * np.std([0.01, 0, 0, 0], ddof=1), rel=1e-9)


@pytest.mark.parametrize("first, second, worst", [(0.05, 0.02, 0), (0.02, 0.05, 1)])
def test_sample_difference_takes_the_larger_in_either_order(first, second, worst):
    model = np.array([ramp(), ramp()])
    reference = model.copy()
    reference[0, 7] += first
    reference[1, 12] += second
    apart, where = model_speed.sample_difference(model, reference)
    assert where == worst and apart == pytest.approx(max(first, second))


@pytest.mark.parametrize("model, reference", [((1.1, 1.0), (1.0, 1.0)), ((1.0, 0.8), (1.0, 1.0))])
def test_spread_difference_takes_the_larger_in_either_order(model, reference):
    assert model_speed.spread_difference(model, reference) == pytest.approx(0.2 if model[1] == 0.8 else 0.1)


def test_a_spread_needs_two_staircases():
    with pytest.raises(model_speed.SpeedError, match="at least 2 staircases"):
        model_speed.spread([ramp()])


def found_by_hand(faster=2000.0, nominal=0.01, same_draw=0.02, spread_difference=0.05):
    return {"counts": (1, 100, 1000, 10000), "ratios": {"kit": {10000: faster}},
            "nominal_difference": nominal, "same_draw": (same_draw, 3), "spread_count": 1000,
            "spread_difference": spread_difference}


@pytest.mark.parametrize("fields, failing", [
    ({"faster": 1000.0}, None), ({"faster": 999.9}, 0),
    ({"nominal": 0.1}, None), ({"nominal": 0.1001}, 1),
    ({"same_draw": 0.1}, None), ({"same_draw": 0.1001}, 2),
    ({"spread_difference": 0.15}, None), ({"spread_difference": 0.1501}, 3),
])
def test_each_check_just_past_its_limit(fields, failing):
    checks = model_speed.verdicts(found_by_hand(**fields))
    assert [k for k, (_, holds) in enumerate(checks) if not holds] == ([] if failing is None else [failing])


def test_the_benchmark_table_from_hand_times(monkeypatch, devices, point):
    times = {"kit": {1: 3.0, 10: 4.0, 100: 13.0}, "altered": {1: 3.0, 10: 3.02, 100: 3.2}}
    model_times = {1: 0.1, 10: 0.1001, 100: 0.101, 1000: 0.11}

    def kit(devices, point, count, batch, seed, folder, mismatch=True):
        if not mismatch:
            return 1.0, model_run.nominal(devices, point)[None, :]
        return times["kit"][count], model_run.staircases(devices, point, count, seed + 1)

    monkeypatch.setattr(model_speed, "kit_staircases", kit)
    monkeypatch.setattr(model_speed, "altered_staircases", lambda devices, point, count, seed, folder: (
        times["altered"][count], model_run.staircases(devices, point, count, seed)))
    monkeypatch.setattr(model_speed, "model_staircases", lambda path, corner, table, count, seed, folder: (
        model_times[count], model_run.staircases(devices, point, count, seed)))
    found = model_speed.benchmark(counts=(1, 10, 100), model_count=1000, repeats=1, batch=1)

    # ngspice with the kit's mismatch: 9 s over 90 staircases, 0.1 s each, so 13 + 900 * 0.1 = 103 s at 1000
    assert found["marginals"]["kit"] == pytest.approx(0.1)
    assert found["times"]["kit"][1000] == pytest.approx(103.0)
    assert found["ratios"]["kit"][1000] == pytest.approx(103.0 / 0.11)
    assert found["marginals"]["model"] == pytest.approx(0.009 / 900)
    assert found["times"]["altered"][1000] == pytest.approx(3.2 + 900 * 0.18 / 90)
    assert found["same_draw"][0] == pytest.approx(0.0, abs=1e-12)
    text, holds = model_speed.report(found)
    assert not holds and "FAILS: 936 times faster" in text
    assert "| 1000 | 103.00 (extrapolated) | 0.110 | 936 | 5.00 (extrapolated) | 45 |" in text
    assert "| a staircase more | 100.0 ms | 10.0 us | 10000 | 2.00 ms | 200 |" in text


def test_the_command_refuses_a_missing_table_in_one_line(tmp_path, capsys):
    assert model_speed.main(["--table", str(tmp_path / "absent.json")]) == 1
    printed = capsys.readouterr()
    assert printed.err.startswith("model_speed: no law table at") and len(printed.err.splitlines()) == 1
    assert printed.out == ""


def test_the_command_fails_without_ngspice(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    assert model_speed.main(["--keep", str(tmp_path / "run")]) == 1
    assert capsys.readouterr().err == "model_speed: ngspice is not installed\n"
