"""The ladder model against signoff's nominal staircases, the fast solve, and the series settings table."""

import dataclasses
import math
import re
import shutil
import subprocess
import sys
import tempfile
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
    faulty = [result for result in clean if result.run.name == "tt"]
    text = proof.report(faulty, "x.spice", clean=clean, fault="pair_cut_dnl")
    assert "moves the step from 3 to 4 by +0.000 LSB measured" in text
    # a fault folder that is a plain copy of the clean run shows no planted move
    assert text.splitlines()[-1].endswith("fails")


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
    ("iout_w17 = ", "iout_w17x = ", "cannot read 'iout_w17x"),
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


# the netlist reader

def edit_finger(source, target, drain, change):
    """A copy of the netlist with the first finger from drain to another net rewritten by change."""
    lines = source.read_text().splitlines()
    index = next(k for k, line in enumerate(lines) if line.split()[1:2] == [drain] and line.split()[3] != drain)
    lines[index] = change(lines[index])
    target.write_text("\n".join(lines) + "\n")
    return target


@pytest.fixture(scope="module")
def tt_run():
    return proof.read_nominal(FIXTURE / "clean" / "spec" / "staircase" / "tt")


@pytest.fixture(scope="module")
def tt_law(tt_run):
    return ladder.measure([2.52, 3.0, 6.0], 6.0, tt_run.gate, corner="tt", temperature=tt_run.temperature)


@pytest.mark.parametrize("suffix, added", [(" m=2", 1), (" mult=2", 1), (" M=3", 2), (" m=1", 0)])
def test_a_multiplier_adds_parallel_fingers(dac5_netlist, tmp_path, suffix, added):
    plain = proof.output_devices(dac5_netlist)
    changed = edit_finger(dac5_netlist, tmp_path / "dac5.spice", "out_d4", lambda line: line + suffix)
    found = proof.output_devices(changed)
    assert len(found) == len(plain) + added
    unit = next(device for device in plain if device.drain == "out_d4")
    assert found.count(unit) == plain.count(unit) + added


def test_fingers_of_one_device_share_its_width(dac5_netlist, tmp_path):
    plain = proof.output_devices(dac5_netlist)
    changed = edit_finger(dac5_netlist, tmp_path / "dac5.spice", "out_d4",
                          lambda line: line.replace("W=3", "W=6") + " nf=2 m=2")
    found = proof.output_devices(changed)
    assert len(found) == len(plain) + 3
    assert {device.width for device in found if device.drain == "out_d4"} == {3.0}


@pytest.mark.parametrize("change", [lambda line: line + " m=2", lambda line: line + " mult=2",
                                    lambda line: line.replace("W=3", "W=6")], ids=["m", "mult", "width"])
def test_a_doubled_ladder_finger_fails_the_proof(dac5_netlist, tmp_path, tt_run, tt_law, change):
    assert proof.compare(proof.output_devices(dac5_netlist), tt_run, tt_law).difference < proof.LIMIT
    changed = edit_finger(dac5_netlist, tmp_path / "dac5.spice", "out_d4", change)
    assert proof.compare(proof.output_devices(changed), tt_run, tt_law).difference > 2.0


@pytest.mark.parametrize("suffix, words", [
    (" m=0", "m=0 is not a whole count"),
    (" mult=-1", "mult=-1 is not a whole count"),
    (" m=1.5", "m=1.5 is not a whole count"),
    (" m=two", "m=two is not a whole count"),
    (" nf=0", "nf=0 is not a whole count"),
    (" m=2 mult=2", "both m= and mult="),
    (" W=4", "W twice"),
])
def test_a_multiplier_that_is_not_one_whole_count_is_refused(dac5_netlist, tmp_path, suffix, words):
    changed = edit_finger(dac5_netlist, tmp_path / "dac5.spice", "out_d4", lambda line: line + suffix)
    with pytest.raises(proof.ProofError, match=re.escape(words)):
        proof.output_devices(changed)


@pytest.mark.parametrize("model", ["sky130_fd_pr__nfet_01v8_lvt", "sky130_fd_pr__pfet_01v8"])
def test_a_finger_of_another_device_model_is_refused(dac5_netlist, tmp_path, model):
    changed = edit_finger(dac5_netlist, tmp_path / "dac5.spice", "out_d4",
                          lambda line: line.replace("sky130_fd_pr__nfet_01v8", model))
    with pytest.raises(proof.ProofError, match=f"is a {model}, not the ladder's sky130_fd_pr__nfet_01v8"):
        proof.output_devices(changed)


def test_a_device_line_without_its_model_is_refused(dac5_netlist, tmp_path):
    changed = edit_finger(dac5_netlist, tmp_path / "dac5.spice", "out_d4",
                          lambda line: line.replace(" sky130_fd_pr__nfet_01v8", ""))
    with pytest.raises(proof.ProofError, match="unparsed"):
        proof.output_devices(changed)


def test_command_refuses_another_model_in_one_line(dac5_netlist, tmp_path, capsys):
    changed = edit_finger(dac5_netlist, tmp_path / "dac5.spice", "out_d4",
                          lambda line: line.replace("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__nfet_01v8_lvt"))
    assert proof.main([str(FIXTURE / "clean"), "--netlist", str(changed), "--no-law-high"]) == 1
    error = capsys.readouterr().err
    assert error.startswith("proof: ") and error.count("\n") == 1


# the planted fault

def moved(result, measured, predicted):
    """A copy of a comparison whose steps from 3 to 4 are moved by the given amounts."""
    return dataclasses.replace(result, measured_step=result.measured_step + measured,
                               predicted_step=result.predicted_step + predicted)


@pytest.mark.parametrize("measured, predicted, holds", [
    (-2.2, -2.2, True),
    (-1.01, -1.01, True),
    (-0.99, -0.99, False),      # short of the planted fall
    (0.0, 0.0, False),
    (1.5, 1.5, False),          # a rise is not the pair cut
    (-2.2, -2.11, True),
    (-2.2, -2.09, False),       # model and measurement apart by just past the limit, in either order
    (-2.09, -2.2, False),
])
def test_the_planted_move_must_be_measured(clean, measured, predicted, holds):
    faultless = next(result for result in clean if result.run.name == "tt")
    faulty = [moved(faultless, measured, predicted)]
    failures = proof.failures(faulty, proof.LIMIT, proof.fault_moves(faulty, clean, "pair_cut_dnl"))
    assert (not failures) == holds, failures


def test_pair_cut_fixture_holds_with_its_planted_move(pair_cut_netlist, clean):
    results = proof.prove(pair_cut_netlist, FIXTURE / "pair_cut")
    text = proof.report(results, "x.spice", clean=clean, fault="pair_cut_dnl")
    assert text.splitlines()[-1].endswith("holds"), text


def test_a_fault_without_a_planted_move_is_refused(clean, tmp_path, capsys):
    with pytest.raises(proof.ProofError, match="no planted move for the fault series_cut"):
        proof.fault_moves(clean, clean, "series_cut")
    assert proof.main([str(tmp_path), "--fault", "series_cut"]) == 1
    assert capsys.readouterr().err == ("proof: there is no planted move for the fault series_cut; the proof knows "
                                       "pair_cut_dnl\n")


@pytest.mark.parametrize("difference, holds", [(proof.LIMIT, True), (proof.LIMIT + 1e-4, False)])
def test_the_largest_difference_just_past_the_limit_fails(clean, difference, holds):
    faultless = next(result for result in clean if result.run.name == "tt")
    assert (not proof.failures([dataclasses.replace(faultless, difference=difference)], proof.LIMIT)) == holds


def signoff_run(folder, netlist_path, log=FIXTURE / "clean" / "spec" / "staircase" / "tt"):
    """A run folder as signoff leaves it: the extracted netlist and one nominal staircase run at tt."""
    (folder / "netlists").mkdir(parents=True)
    shutil.copy(netlist_path, folder / "netlists" / "dac5.spice")
    shutil.copytree(log, folder / "spec" / "staircase" / "tt")
    return folder


def test_command_fails_a_fault_run_that_copies_the_clean_run(dac5_netlist, tmp_path, capsys):
    run = signoff_run(tmp_path / "run", dac5_netlist)
    signoff_run(run / "faults" / "pair_cut_dnl" / "run", dac5_netlist)
    assert proof.main([str(run), "--fault", "pair_cut_dnl"]) == 1
    out = capsys.readouterr().out
    assert "by +0.000 LSB measured" in out and out.splitlines()[-1].endswith("fails")


# the log and the deck

def zeroed(text):
    return re.sub(r"(?m)^(\w+) = \S+$", r"\1 = 0.0000000000e+00", text)


@pytest.mark.parametrize("change, words", [
    (lambda text: text.replace("gate_v = ", "Error: simulation(s) aborted\ngate_v = "), "ngspice reported an error"),
    (zeroed, "iout_w31 = 0 % of the full scale"),
    (lambda text: text.replace("Note: Simulation executed", "Note: simulation stopped"), "did not finish"),
    (lambda text: text.replace("gate_v = 4.78", "gate_v = -4.78"), "gate_v = -0.478"),
    (lambda text: text.replace("drain_v3 = 2.52", "drain_v3 = -2.52"), "drain_v3 = -0.252"),
    (lambda text: text.replace("cal_word = 2.6", "cal_word = 2.65"), "cal_word = 26.5"),
    (lambda text: text.replace("iout_w31 = 1.0010197022e+02", "iout_w31 = 2.0010197022e+02"), "iout_w31 = 200.1"),
    (lambda text: text.replace("iout_w00 = 4.5030697921e-03", "iout_w00 = -1.1e-01"), "iout_w00 = -0.11"),
], ids=["aborted", "zero", "unfinished", "gate", "drain", "word", "full scale", "below zero"])
def test_a_log_that_the_strict_reader_refuses_is_refused(tmp_path, change, words):
    folder = copy_run(tmp_path)
    log = folder / "run.log"
    text = log.read_text()
    log.write_text(change(text))
    assert log.read_text() != text
    with pytest.raises(proof.ProofError, match=re.escape(words)):
        proof.read_nominal(folder)


@pytest.mark.parametrize("change", [lambda text: text.replace("iout_w31 = 1.0010197022e+02", "iout_w31 = 1.99e+02"),
                                    lambda text: text.replace("iout_w00 = 4.5030697921e-03", "iout_w00 = -9.9e-02")],
                         ids=["last code", "code 0"])
def test_a_log_just_inside_the_full_scale_limits_is_read(tmp_path, change):
    folder = copy_run(tmp_path)
    log = folder / "run.log"
    log.write_text(change(log.read_text()))
    assert proof.read_nominal(folder).process == "tt"


def replace_include(old, new):
    return lambda text: re.sub(rf"(?m)^(\.include \S*){old}", rf"\g<1>{new}", text)


@pytest.mark.parametrize("change, words", [
    (lambda text: re.sub(r"(?m)^(\.include \S*(?:parameters_fet_|corners/))tt\b", r"\1ss", text),
     "the first line says tt, but the deck includes the ss corner"),
    (replace_include("parameters_fet_tt", "parameters_fet_ss"),
     "corner files of tt beside the transistor parameters of ss"),
    (lambda text: text.replace("* run at tt,", "* run at ss,"),
     "the first line says ss, but the deck includes the tt corner"),
    (replace_include("corners/tt.spice", "corners/ff.spice"), "corner files of ff beside"),
    (lambda text: re.sub(r"(?m)^\.include \S*parameters_fet_tt\.spice\n", "", text), "transistor parameters of 0"),
    (lambda text: re.sub(r"(?m)^(\.include \S*parameters_fet_)tt(\.spice)$", r"\1tt\2\n\1sf\2", text),
     "transistor parameters of 2"),
], ids=["other corner", "other parameters", "other first line", "other corner files", "no parameters",
        "two parameters"])
def test_the_corner_comes_from_the_included_files(tmp_path, change, words):
    folder = copy_run(tmp_path)
    deck = folder / "run.sp"
    text = deck.read_text()
    deck.write_text(change(text))
    assert deck.read_text() != text
    with pytest.raises(proof.ProofError, match=re.escape(words)):
        proof.read_nominal(folder)


def test_each_corner_of_the_fixture_is_read_from_its_includes():
    found = {folder.name: proof.read_nominal(folder).process for folder in proof.nominal_runs(FIXTURE / "clean")}
    assert found == {"ff_hot": "ff", "ss_cold": "ss", "tt": "tt"}


@pytest.mark.parametrize("change", [
    lambda text: text.replace("gate_v = ", "Error: simulation(s) aborted\ngate_v = "),
    zeroed,
], ids=["aborted", "zero"])
def test_command_refuses_a_bad_log_in_one_line(dac5_netlist, tmp_path, capsys, change):
    run = signoff_run(tmp_path / "run", dac5_netlist)
    log = run / "spec" / "staircase" / "tt" / "run.log"
    log.write_text(change(log.read_text()))
    assert proof.main([str(run), "--no-law-high"]) == 1
    captured = capsys.readouterr()
    assert captured.err.startswith("proof: ") and captured.err.count("\n") == 1


# the run with LAW high

@pytest.fixture(scope="module")
def law_high_run():
    return proof.read_nominal(FIXTURE / "law_high" / "spec" / "staircase" / "tt_law_high")


@pytest.fixture(scope="module")
def law_high_law(law_high_run):
    return ladder.measure([1.92, 2.52, 3.0], 6.0, law_high_run.gate, corner="tt",
                          temperature=law_high_run.temperature)


def test_a_doubled_option_finger_fails_with_law_high(dac5_netlist, tmp_path, law_high_run, law_high_law, tt_run,
                                                     tt_law):
    assert law_high_run.law_high
    plain = proof.compare(proof.output_devices(dac5_netlist, law_high=True), law_high_run, law_high_law)
    assert plain.difference < proof.LIMIT
    changed = edit_finger(dac5_netlist, tmp_path / "dac5.spice", "out_o1", lambda line: line + " m=2")
    doubled = proof.compare(proof.output_devices(changed, law_high=True), law_high_run, law_high_law)
    assert doubled.difference > 0.4
    # with LAW low the option fingers carry nothing, so the same netlist passes there
    assert proof.compare(proof.output_devices(changed), tt_run, tt_law).difference < proof.LIMIT


SETTINGS = FIXTURE / "law_high" / "spice" / ".spiceinit"


def runnable_run(folder, dac5_netlist):
    """The fixture's tt run made runnable here: the netlister's dac5 as the cells, this tree's reference and
    signoff's ngspice settings."""
    (folder / "spice").mkdir(parents=True)
    shutil.copy(SETTINGS, folder / "spice" / ".spiceinit")
    run = folder / "spec" / "staircase" / "tt"
    shutil.copytree(FIXTURE / "clean" / "spec" / "staircase" / "tt", run)
    deck = run / "run.sp"
    deck.write_text(re.sub(r'(?m)^\.include "\S*/benches/coarse\.spice"$',
                           f'.include "{ROOT / "benches" / "coarse.spice"}"', deck.read_text()))
    shutil.copy(dac5_netlist, run / "cells.spice")
    return folder


def test_the_proof_makes_and_compares_its_own_law_high_run(dac5_netlist, tmp_path, monkeypatch):
    run = runnable_run(tmp_path / "run", dac5_netlist)
    scratch = tmp_path / "scratch"
    scratch.mkdir()
    monkeypatch.setattr(tempfile, "tempdir", str(scratch))
    results = proof.prove(dac5_netlist, run, names=["tt"], law_high=True)
    assert [(result.run.name, result.run.law_high) for result in results] == [("tt", False), ("tt_law_high", True)]
    assert all(result.difference < proof.LIMIT for result in results)
    assert not list(scratch.iterdir())


@pytest.mark.parametrize("change, words", [
    (lambda text: text.replace("Vlaw law 0 0", "Vlaw law 0 {vdd}"), "drives Vlaw low 0 times"),
    (lambda text: text.replace("Vlaw law 0 0", "Vlaw law 0 0\nVlaw law 0 0"), "drives Vlaw low 2 times"),
    (lambda text: text.replace(".include cells.spice", ".include absent.spice"), "absent.spice"),
], ids=["high", "twice", "missing include"])
def test_a_deck_that_cannot_make_the_law_high_run_is_refused(dac5_netlist, tmp_path, change, words):
    folder = runnable_run(tmp_path / "run", dac5_netlist) / "spec" / "staircase" / "tt"
    deck = folder / "run.sp"
    deck.write_text(change(deck.read_text()))
    with pytest.raises(proof.ProofError, match=re.escape(words)):
        proof.law_high_run(folder, SETTINGS, tmp_path / "work")


def test_the_law_high_run_needs_ngspice(dac5_netlist, tmp_path, monkeypatch):
    folder = runnable_run(tmp_path / "run", dac5_netlist) / "spec" / "staircase" / "tt"
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    with pytest.raises(proof.ProofError, match="ngspice is not installed"):
        proof.law_high_run(folder, SETTINGS, tmp_path / "work")


def test_the_law_high_run_needs_signoffs_ngspice_settings(dac5_netlist, tmp_path):
    run = runnable_run(tmp_path / "run", dac5_netlist)
    (run / "spice" / ".spiceinit").unlink()
    with pytest.raises(proof.ProofError, match="cannot use signoff's ngspice settings"):
        proof.law_high_run(run / "spec" / "staircase" / "tt", run / "spice" / ".spiceinit", tmp_path / "work")


def test_a_run_without_tt_has_no_law_high_run(dac5_netlist, tmp_path):
    run = tmp_path / "run"
    shutil.copytree(FIXTURE / "clean", run)
    shutil.rmtree(run / "spec" / "staircase" / "tt")
    with pytest.raises(proof.ProofError, match="no nominal run tt to make the LAW-high run from"):
        proof.prove(dac5_netlist, run, law_high=True)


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
