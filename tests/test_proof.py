"""The ladder model against signoff's nominal staircases, the fast solve, and the series settings table."""

import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from jestile import config, ladder, netlist
from jestile.layout import tiler
from jestile.study import proof

ROOT = Path(__file__).resolve().parent.parent
FIXTURE = ROOT / "tests" / "fixtures" / "proof"


@pytest.fixture(scope="module")
def dac5_netlist(tmp_path_factory):
    coarse = config.load(ROOT / "configs" / "coarse.toml")
    return netlist.write(tiler.dac5(coarse), coarse.kit, tmp_path_factory.mktemp("proof") / "dac5.spice")


@pytest.fixture(scope="module")
def pair_cut_netlist(dac5_netlist, tmp_path_factory):
    """The netlist with one of the two fingers of the output ladder's weight-4 unit left out, as the pair-cut patch
    leaves it in the placement data."""
    lines = dac5_netlist.read_text().splitlines()
    cut = next(k for k, line in enumerate(lines) if line.split()[1:4] == ["out_d2", "IREF", "out_n3"])
    path = tmp_path_factory.mktemp("pair_cut") / "dac5.spice"
    path.write_text("\n".join(lines[:cut] + lines[cut + 1:]) + "\n")
    return path


@pytest.fixture(scope="module")
def clean(dac5_netlist):
    return proof.prove(dac5_netlist, FIXTURE / "clean")


def test_model_holds_every_corner_at_a_tenth_of_an_lsb(clean):
    assert [result.run.name for result in clean] == ["ff_hot", "ss_cold", "tt"]
    for result in clean:
        assert result.difference < proof.LIMIT, result.run.name
        assert result.measured_step == pytest.approx(result.predicted_step, abs=proof.LIMIT)


def test_pair_cut_moves_the_step_alike_in_model_and_measurement(pair_cut_netlist, clean):
    [result] = proof.prove(pair_cut_netlist, FIXTURE / "pair_cut")
    faultless = next(found for found in clean if found.run.name == "tt")
    assert result.difference < proof.LIMIT
    # the weight-4 branch keeps one of its two fingers, so the step from 3 to 4 falls to about -1.2 LSB
    assert -1.4 < result.measured_step < -1.0
    moved = result.measured_step - faultless.measured_step
    assert moved == pytest.approx(result.predicted_step - faultless.predicted_step, abs=proof.LIMIT)


def test_report_sets_the_fault_against_the_clean_run(clean):
    text = proof.report(clean, "x.spice", clean=clean)
    assert "moves the step from 3 to 4 by +0.000 LSB measured" in text
    assert text.splitlines()[-1].endswith("holds at 0.1 LSB")


def test_report_says_when_the_limit_fails(clean):
    assert proof.report(clean, "x.spice", limit=1e-6).splitlines()[-1].endswith("fails at 1e-06 LSB")


def test_worst_takes_the_larger_difference_in_either_order(clean):
    small, large = clean[0], clean[1]
    small.difference, large.difference = 0.01, 0.05
    assert proof.worst([small, large]) is large
    assert proof.worst([large, small]) is large
    with pytest.raises(proof.ProofError, match="no comparison"):
        proof.worst([])


# refusals

def copy_run(tmp_path, name="tt"):
    folder = tmp_path / "run" / "spec" / "staircase" / name
    shutil.copytree(FIXTURE / "clean" / "spec" / "staircase" / "tt", folder)
    return folder


def test_run_without_a_nominal_log_is_refused(tmp_path):
    (tmp_path / "run" / "spec" / "staircase" / "tt_sample_1").mkdir(parents=True)
    with pytest.raises(proof.ProofError, match="no nominal run"):
        proof.nominal_runs(tmp_path / "run")
    with pytest.raises(proof.ProofError, match="is missing"):
        proof.nominal_runs(tmp_path / "absent")
    empty = tmp_path / "empty"
    empty.mkdir()
    with pytest.raises(proof.ProofError, match="holds no nominal run"):
        proof.read_nominal(empty)


@pytest.mark.parametrize("old, new, words", [
    ("gate_v = ", "gate = ", "gate_v is printed 0 times"),
    ("drain_v2 = 2", "drain_v2 = x2", "not a number"),
    ("iout_w17 = ", "iout_w17x = ", "iout_w17 is printed 0 times"),
])
def test_garbled_log_is_refused(tmp_path, old, new, words):
    folder = copy_run(tmp_path)
    log = folder / "run.log"
    text = log.read_text()
    assert old in text
    log.write_text(text.replace(old, new, 1))
    with pytest.raises(proof.ProofError, match=words):
        proof.read_nominal(folder)


@pytest.mark.parametrize("old, new, words", [
    ("* run at tt,", "* run at nokit,", "no law for the process 'nokit'"),
    ("* run at tt,", "* somewhere,", "does not say where"),
    ("Vlaw law 0 0", "Vlaw law 0 0.9", "neither low nor high"),
    (".temp 27", ".tmp 27", "no .temp line"),
])
def test_a_corner_without_a_law_is_refused(tmp_path, old, new, words):
    folder = copy_run(tmp_path)
    deck = folder / "run.sp"
    text = deck.read_text()
    assert old in text
    deck.write_text(text.replace(old, new, 1))
    with pytest.raises(proof.ProofError, match=words):
        proof.read_nominal(folder)


def test_netlist_without_the_output_ladder_is_refused(tmp_path, cases):
    coarse = config.load(ROOT / "configs" / "coarse.toml")
    digimos = netlist.write(tiler.digimos(coarse), coarse.kit, tmp_path / "digimos5.spice")
    with pytest.raises(proof.ProofError, match="no device on the gate IREF"):
        proof.output_devices(digimos)
    calibration = tmp_path / "calibration.spice"
    calibration.write_text("X1 cal_d0 IREF cal_n2 VSS sky130_fd_pr__nfet_01v8 L=6 W=2\n")
    with pytest.raises(proof.ProofError, match="no finger of the output ladder"):
        proof.output_devices(calibration)
    with pytest.raises(proof.ProofError, match="unparsed"):
        proof.output_devices(cases / "garbled_ladder.spice")


def test_option_fingers_follow_the_law_setting(dac5_netlist):
    low = proof.output_devices(dac5_netlist)
    high = proof.output_devices(dac5_netlist, law_high=True)
    assert len(high) - len(low) == 4
    added = [device for device in high if device.width == 1.92]
    assert sorted((device.drain, device.source) for device in added) == [
        ("out_n2", "VSS"), ("out_n3", "out_n2"), ("out_n4", "out_n3"), ("out_n5", "out_n4")]


def test_command_fails_in_one_line(tmp_path):
    result = subprocess.run([sys.executable, "-m", "jestile.study.proof", str(tmp_path / "absent")], cwd=ROOT,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 1
    assert result.stderr.startswith("proof: no netlist at") and "Traceback" not in result.stderr


# the fast solve

def long_device_law(temperature=27.0, rows=1):
    """I = I0 W (exp(-Vs/UT) - exp(-Vd/UT)) written in the law's own form, for a width of 1 um."""
    ut = 8.617333262e-5 * (temperature + 273.15)
    volts = np.arange(0, ladder.DRAIN_SPAN + 1e-9, ladder.DRAIN_STEP)
    with np.errstate(divide="ignore"):
        log = np.log(1 - np.exp(-volts / ut)) - np.log(1 - np.exp(-ladder.DRAIN_SPAN / ut))
    fits = {width: np.array([0.0, 0.0, -1 / ut, math.log(1e-8 * width)]) for width in (1.0, 1.68, 2.0)}
    return ladder.DeviceLaw("tt", temperature, 0.45, 6.0, fits, volts, np.tile(log, (rows, 1)),
                            np.linspace(0, ladder.SOURCE_SPAN, rows) if rows > 1 else None)


def equal_unit_ladder(series_width=2.0):
    devices = [ladder.LadderDevice(f"d{bit}", "G", "VSS" if bit == 4 else f"n{5 - bit}", 1.0, 6.0)
               for bit in range(4, -1, -1)]
    devices.append(ladder.LadderDevice("dt", "G", "n5", 1.0, 6.0))
    nodes = ["VSS", "n2", "n3", "n4", "n5"]
    devices += [ladder.LadderDevice(nodes[k + 1], "G", nodes[k], series_width, 6.0) for k in range(4)]
    return devices


def test_long_device_law_splits_equal_units_exactly():
    # What is left (about 0.001 LSB) is the linear interpolation of the drain table between its 2 mV points.
    staircase, _ = ladder.predict(equal_unit_ladder(), long_device_law(), 5, 0.25)
    assert ladder.lsb_error(staircase, np.arange(32.0)) < 0.005
    # series elements narrowed to 0.84 put the step from 15 to 16 about 1.65 LSB high, as the symmetric split gives
    narrowed, _ = ladder.predict(equal_unit_ladder(1.68), long_device_law(), 5, 0.25)
    assert float(np.diff(narrowed)[15] / (narrowed[-1] / 31)) == pytest.approx(2.65, abs=0.02)


def test_analytic_derivatives_match_finite_differences():
    law = long_device_law(rows=7)
    # give the rows different shapes, so that the drain law depends on the source voltage too
    law.drain_log = law.drain_log * np.linspace(1.0, 0.7, 7)[:, None]
    devices = equal_unit_ladder()
    network = ladder.Network(devices, law, {"VSS": 0.0, **{name: 0.2 for name in ("d4", "d3", "d2", "d1", "d0", "dt")}})
    # off the 2 mV knots of the drain table, where the interpolated slope has corners
    voltages = np.array([[0.0113, 0.0371, 0.0523, 0.0677]])
    strengths = np.ones((1, len(devices)))
    current, by_drain, by_source, _ = network.currents(voltages, strengths)
    step = 1e-7
    for node in range(4):
        moved = voltages.copy()
        moved[0, node] += step
        numeric = (network.currents(moved, strengths)[0] - current) / step
        analytic = np.zeros_like(current)
        analytic += np.where(network.drain == node, by_drain, 0.0)
        analytic += np.where(network.source == node, by_source, 0.0)
        assert np.allclose(numeric, analytic, rtol=1e-4, atol=1e-20 + 1e-4 * np.max(np.abs(analytic)))


def test_batched_samples_equal_single_solves():
    law = long_device_law()
    devices = equal_unit_ladder()
    strengths = 1 + 0.02 * np.random.default_rng(1).standard_normal((3, len(devices)))
    batch = ladder.predict_samples(devices, law, 5, 0.25, strengths)
    fixed = {"VSS": 0.0, **{name: 0.25 for name in ("d4", "d3", "d2", "d1", "d0", "dt")}}
    network = ladder.Network(devices, law, fixed)
    for sample in range(3):
        _, into = network.solve(strengths[sample:sample + 1])
        branches = into[0, [list(network.fixed).index(name) for name in ("d4", "d3", "d2", "d1", "d0")]]
        assert np.allclose(batch[sample], ladder.staircase(branches), rtol=1e-9)


def test_strengths_must_be_positive_and_one_a_device():
    network = ladder.Network(equal_unit_ladder(), long_device_law(), {"VSS": 0.0, "d4": 0.2, "d3": 0.2, "d2": 0.2,
                                                                       "d1": 0.2, "d0": 0.2, "dt": 0.2})
    with pytest.raises(ladder.ModelError, match="strengths"):
        network.solve(np.ones((2, 3)))
    with pytest.raises(ladder.ModelError, match="strengths"):
        network.solve(-np.ones((1, 10)))


# the series settings

def test_long_device_law_table_of_equal_units_is_flat():
    devices = [ladder.LadderDevice(d.drain.replace("d", "out_d").replace("n", "out_n") if d.drain != "VSS" else "VSS",
                                   d.gate, d.source.replace("n", "out_n") if d.source != "VSS" else "VSS",
                                   d.width, d.length) for d in equal_unit_ladder()]
    assert np.max(np.abs(proof.long_device_dnl(devices))) < 1e-12


def row(full_scale, step, kit, long):
    return proof.Setting(full_scale, step, 0.84, kit, kit, long, long)


def test_best_setting_is_the_least_in_either_order():
    first = [row(100, 0, 0.3, 1.6), row(100, 3, 0.1, 0.0)]
    assert proof.best(first, "kit")[100].step == 3
    assert proof.best(list(reversed(first)), "kit")[100].step == 3
    second = [row(100, 0, 0.1, 1.6), row(100, 3, 0.3, 0.2)]
    assert proof.best(second, "kit")[100].step == 0
    assert proof.best(list(reversed(second)), "kit")[100].step == 0
    assert proof.best(second, "long")[100].step == 3
