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

from jestile import config, fom, ladder, netlist
from jestile.layout import tiler
from jestile.study import proof

ROOT = Path(__file__).resolve().parent.parent
FIXTURE = ROOT / "tests" / "fixtures" / "proof"


UNTRIMMED = ROOT / "tests" / "cases" / "proof_untrimmed" / "coarse.toml"


def netlister(source, folder):
    configuration = config.load(source)
    return netlist.write(tiler.dac5(configuration), configuration.kit, folder / "dac5.spice")


@pytest.fixture(scope="module")
def dac5_netlist(tmp_path_factory):
    """The cell with the series trim, as configs/coarse.toml draws it."""
    return netlister(ROOT / "configs" / "coarse.toml", tmp_path_factory.mktemp("proof"))


@pytest.fixture(scope="module")
def untrimmed_netlist(tmp_path_factory):
    """The cell of the fixtures clean, pair_cut and law_high: one option finger a series element, switched by LAW."""
    return netlister(UNTRIMMED, tmp_path_factory.mktemp("untrimmed"))


@pytest.fixture(scope="module")
def pair_cut_netlist(untrimmed_netlist, tmp_path_factory):
    """The netlist with one of the two fingers of the output ladder's weight-4 unit left out, as the pair-cut patch
    leaves it in the placement data."""
    lines = untrimmed_netlist.read_text().splitlines()
    cut = next(k for k, line in enumerate(lines) if line.split()[1:4] == ["out_d2", "IREF", "out_n3"])
    path = tmp_path_factory.mktemp("pair_cut") / "dac5.spice"
    path.write_text("\n".join(lines[:cut] + lines[cut + 1:]) + "\n")
    return path


@pytest.fixture(scope="module")
def clean(untrimmed_netlist):
    return proof.prove(untrimmed_netlist, FIXTURE / "clean")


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


def test_option_fingers_follow_the_law_setting(untrimmed_netlist):
    assert proof.option_parts(untrimmed_netlist) == {""}
    low = proof.output_devices(untrimmed_netlist)
    high = proof.output_devices(untrimmed_netlist, frozenset({""}))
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
def test_a_multiplier_adds_parallel_fingers(untrimmed_netlist, tmp_path, suffix, added):
    plain = proof.output_devices(untrimmed_netlist)
    changed = edit_finger(untrimmed_netlist, tmp_path / "dac5.spice", "out_d4", lambda line: line + suffix)
    found = proof.output_devices(changed)
    assert len(found) == len(plain) + added
    unit = next(device for device in plain if device.drain == "out_d4")
    assert found.count(unit) == plain.count(unit) + added


def test_fingers_of_one_device_share_its_width(untrimmed_netlist, tmp_path):
    plain = proof.output_devices(untrimmed_netlist)
    changed = edit_finger(untrimmed_netlist, tmp_path / "dac5.spice", "out_d4",
                          lambda line: line.replace("W=3", "W=6") + " nf=2 m=2")
    found = proof.output_devices(changed)
    assert len(found) == len(plain) + 3
    assert {device.width for device in found if device.drain == "out_d4"} == {3.0}


@pytest.mark.parametrize("change", [lambda line: line + " m=2", lambda line: line + " mult=2",
                                    lambda line: line.replace("W=3", "W=6")], ids=["m", "mult", "width"])
def test_a_doubled_ladder_finger_fails_the_proof(untrimmed_netlist, tmp_path, tt_run, tt_law, change):
    assert proof.compare(proof.output_devices(untrimmed_netlist), tt_run, tt_law).difference < proof.LIMIT
    changed = edit_finger(untrimmed_netlist, tmp_path / "dac5.spice", "out_d4", change)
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
def test_a_multiplier_that_is_not_one_whole_count_is_refused(untrimmed_netlist, tmp_path, suffix, words):
    changed = edit_finger(untrimmed_netlist, tmp_path / "dac5.spice", "out_d4", lambda line: line + suffix)
    with pytest.raises(proof.ProofError, match=re.escape(words)):
        proof.output_devices(changed)


@pytest.mark.parametrize("model", ["sky130_fd_pr__nfet_01v8_lvt", "sky130_fd_pr__pfet_01v8"])
def test_a_finger_of_another_device_model_is_refused(untrimmed_netlist, tmp_path, model):
    changed = edit_finger(untrimmed_netlist, tmp_path / "dac5.spice", "out_d4",
                          lambda line: line.replace("sky130_fd_pr__nfet_01v8", model))
    with pytest.raises(proof.ProofError, match=f"is a {model}, not the ladder's sky130_fd_pr__nfet_01v8"):
        proof.output_devices(changed)


def test_a_device_line_without_its_model_is_refused(untrimmed_netlist, tmp_path):
    changed = edit_finger(untrimmed_netlist, tmp_path / "dac5.spice", "out_d4",
                          lambda line: line.replace(" sky130_fd_pr__nfet_01v8", ""))
    with pytest.raises(proof.ProofError, match="unparsed"):
        proof.output_devices(changed)


def test_command_refuses_another_model_in_one_line(untrimmed_netlist, tmp_path, capsys):
    changed = edit_finger(untrimmed_netlist, tmp_path / "dac5.spice", "out_d4",
                          lambda line: line.replace("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__nfet_01v8_lvt"))
    assert proof.main([str(FIXTURE / "clean"), "--netlist", str(changed), "--no-trim-run"]) == 1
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


def test_command_fails_a_fault_run_that_copies_the_clean_run(untrimmed_netlist, tmp_path, capsys):
    run = signoff_run(tmp_path / "run", untrimmed_netlist)
    signoff_run(run / "faults" / "pair_cut_dnl" / "run", untrimmed_netlist)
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
def test_command_refuses_a_bad_log_in_one_line(untrimmed_netlist, tmp_path, capsys, change):
    run = signoff_run(tmp_path / "run", untrimmed_netlist)
    log = run / "spec" / "staircase" / "tt" / "run.log"
    log.write_text(change(log.read_text()))
    assert proof.main([str(run), "--no-trim-run"]) == 1
    captured = capsys.readouterr()
    assert captured.err.startswith("proof: ") and captured.err.count("\n") == 1


# the cell without the series trim, LAW high

@pytest.fixture(scope="module")
def law_high_run():
    return proof.read_nominal(FIXTURE / "law_high" / "spec" / "staircase" / "tt_law_high")


@pytest.fixture(scope="module")
def law_high_law(law_high_run):
    return ladder.measure([1.92, 2.52, 3.0], 6.0, law_high_run.gate, corner="tt",
                          temperature=law_high_run.temperature)


def test_a_doubled_option_finger_fails_with_law_high(untrimmed_netlist, tmp_path, law_high_run, law_high_law, tt_run,
                                                     tt_law):
    assert law_high_run.law_high and law_high_run.trim is None
    plain = proof.compare(proof.output_devices(untrimmed_netlist, law_high_run.conducting()), law_high_run,
                          law_high_law)
    assert plain.difference < proof.LIMIT
    changed = edit_finger(untrimmed_netlist, tmp_path / "dac5.spice", "out_o1", lambda line: line + " m=2")
    doubled = proof.compare(proof.output_devices(changed, law_high_run.conducting()), law_high_run, law_high_law)
    assert doubled.difference > 0.4
    # with LAW low the option fingers carry nothing, so the same netlist passes there
    assert proof.compare(proof.output_devices(changed), tt_run, tt_law).difference < proof.LIMIT


# the cell with the series trim

TRIM = FIXTURE / "trim"
TRIM_SETTINGS = TRIM / "spice" / ".spiceinit"


@pytest.fixture(scope="module")
def trimmed(dac5_netlist):
    return proof.prove(dac5_netlist, TRIM)


def test_the_model_follows_each_kept_trim_word(trimmed):
    assert [(result.run.name, result.run.trim) for result in trimmed] == [
        ("tt", 0), ("tt_ifs_10", 0), ("tt_ifs_1000", 3), ("tt_ifs_300", 1)]
    for result in trimmed:
        assert result.difference < proof.LIMIT, result.run.name


@pytest.mark.parametrize("trim, law_high, parts", [
    (None, False, set()), (None, True, {""}), (0, True, set()), (1, False, {"a"}), (2, False, {"b"}),
    (3, False, {"a", "b"})])
def test_the_word_names_the_conducting_fingers(tt_run, trim, law_high, parts):
    assert dataclasses.replace(tt_run, trim=trim, law_high=law_high).conducting() == parts


def test_trim_fingers_join_their_upper_nodes(dac5_netlist):
    assert proof.option_parts(dac5_netlist) == {"a", "b"}
    off = proof.output_devices(dac5_netlist)
    assert not {0.64, 1.28} & {device.width for device in off}
    pairs = [("out_n2", "VSS"), ("out_n3", "out_n2"), ("out_n4", "out_n3"), ("out_n5", "out_n4")]
    for parts, widths in (({"a"}, [0.64]), ({"b"}, [1.28]), ({"a", "b"}, [0.64, 1.28])):
        found = proof.output_devices(dac5_netlist, frozenset(parts))
        added = list(found)
        for device in off:
            added.remove(device)
        assert sorted((device.drain, device.source, device.width) for device in added) == sorted(
            (drain, source, width) for drain, source in pairs for width in widths)


def copy_trimmed(tmp_path, name="tt"):
    folder = tmp_path / "run" / "spec" / "staircase" / name
    shutil.copytree(TRIM / "spec" / "staircase" / name, folder)
    return folder


def test_an_old_deck_is_read_without_a_trim_word(tt_run):
    # the old cell's deck drives no S pins (its dac5 line has no s0, s1, sb0 or sb1), so its log needs no trim word
    assert tt_run.trim is None


@pytest.mark.parametrize("old, new, words", [
    ("trim_word = 0.0000000000e+00\n", "", "prints no trim_word, but"),
    ("trim_word = 0.0", "trim_word = 4.0", "trim_word = 4 is not a trim word from 0 to 3"),
    ("trim_word = 0.0", "trim_word = -1.0", "trim_word = -1 is not a trim word"),
    ("trim_word = 0.0000000000e+00", "trim_word = 1.5000000000e+00", "trim_word = 1.5 is not a trim word"),
    ("trim_word = 0.0", "trim_word = x0.0", "is not a number"),
    ("trim_word = 0.0000000000e+00\n", "trim_word = 0.0000000000e+00\ntrim_word = 1.0000000000e+00\n",
     "trim_word is printed 2 times"),
], ids=["missing", "past 3", "search marker", "fraction", "garbled", "twice"])
def test_a_trimmed_log_without_one_good_trim_word_is_refused(tmp_path, old, new, words):
    folder = copy_trimmed(tmp_path)
    log = folder / "run.log"
    text = log.read_text()
    assert old in text
    log.write_text(text.replace(old, new, 1))
    with pytest.raises(proof.ProofError, match=re.escape(words)):
        proof.read_nominal(folder)


def test_the_last_trim_word_is_read(tmp_path):
    folder = copy_trimmed(tmp_path)
    log = folder / "run.log"
    log.write_text(log.read_text().replace("trim_word = 0.0", "trim_word = 3.0", 1))
    assert proof.read_nominal(folder).trim == 3


def test_an_old_deck_whose_log_prints_a_trim_word_is_refused(tmp_path):
    folder = copy_run(tmp_path)
    log = folder / "run.log"
    log.write_text(log.read_text().replace("cal_word = ", "trim_word = 0.0000000000e+00\ncal_word = ", 1))
    with pytest.raises(proof.ProofError, match="prints trim_word, but .* drives no S pins"):
        proof.read_nominal(folder)


@pytest.mark.parametrize("change, words", [
    (lambda text: re.sub(r"(?m)^Xdut .*$", "", text), "instantiates dac5 0 times"),
    (lambda text: re.sub(r"(?m)^(Xdut .*)$", r"\1\n\1", text), "instantiates dac5 2 times"),
], ids=["none", "two"])
def test_a_deck_without_one_dac5_is_refused(tmp_path, change, words):
    folder = copy_trimmed(tmp_path)
    deck = folder / "run.sp"
    deck.write_text(change(deck.read_text()))
    with pytest.raises(proof.ProofError, match=words):
        proof.read_nominal(folder)


def test_the_netlist_and_the_runs_must_be_of_one_cell(dac5_netlist, untrimmed_netlist):
    with pytest.raises(proof.ProofError, match="is the cell with the series trim, but the nominal run ff_hot prints "
                                               "no trim word"):
        proof.prove(dac5_netlist, FIXTURE / "clean")
    with pytest.raises(proof.ProofError, match="is the cell without the series trim, but the nominal run tt keeps "
                                               "trim word 0"):
        proof.prove(untrimmed_netlist, TRIM)


@pytest.mark.parametrize("old, new, words", [
    ("out_o1a", "out_o1c", "is no option finger that the proof knows"),
    ("out_o1a", "out_o1", "option fingers switched by LAW beside the trim fingers"),
], ids=["unknown part", "both kinds"])
def test_a_netlist_with_a_strange_option_node_is_refused(dac5_netlist, tmp_path, old, new, words):
    changed = tmp_path / "dac5.spice"
    changed.write_text(re.sub(rf"\b{old}\b", new, dac5_netlist.read_text()))
    with pytest.raises(proof.ProofError, match=words):
        proof.option_parts(changed)


def test_a_netlist_with_half_the_trim_is_refused(dac5_netlist, tmp_path):
    changed = tmp_path / "dac5.spice"
    changed.write_text("\n".join(line for line in dac5_netlist.read_text().splitlines()
                                 if not re.search(r"\bout_o\db\b", line)) + "\n")
    with pytest.raises(proof.ProofError, match="holds the trim fingers a only"):
        proof.prove(changed, TRIM)


@pytest.fixture(scope="module")
def trim_run_fixture():
    return proof.read_nominal(FIXTURE / "trim_run" / "spec" / "staircase" / "tt_trim_3")


@pytest.fixture(scope="module")
def trim_law(trim_run_fixture):
    return ladder.measure([0.64, 1.28, 2.52, 3.0], 6.0, trim_run_fixture.gate, corner="tt",
                          temperature=trim_run_fixture.temperature)


@pytest.mark.parametrize("node", ["out_o1a", "out_o1b"])
def test_a_doubled_trim_finger_fails_the_trim_run(dac5_netlist, tmp_path, trim_run_fixture, trim_law, trimmed, node):
    assert trim_run_fixture.trim == 3
    conducting = trim_run_fixture.conducting()
    plain = proof.compare(proof.output_devices(dac5_netlist, conducting), trim_run_fixture, trim_law)
    assert plain.difference < proof.LIMIT
    changed = edit_finger(dac5_netlist, tmp_path / "dac5.spice", node, lambda line: line + " m=2")
    # 0.148 LSB for the 0.64 um finger and 0.311 for the 1.28 um one in run M6
    assert proof.compare(proof.output_devices(changed, conducting), trim_run_fixture, trim_law).difference > \
        proof.LIMIT
    # the nominal tt run kept word 0, so its trim fingers carry nothing and the same netlist passes there
    nominal = next(result.run for result in trimmed if result.run.name == "tt")
    assert nominal.trim == 0
    assert proof.compare(proof.output_devices(changed, nominal.conducting()), nominal).difference < proof.LIMIT


def runnable_run(folder, netlist_path):
    """The trimmed fixture's tt run made runnable here: the netlister's dac5 as the cells, this tree's reference and
    search script, and signoff's ngspice settings with this tree as the source path."""
    (folder / "spice").mkdir(parents=True)
    settings = re.sub(r"(?m)^setcs sourcepath = .*$", f"setcs sourcepath = ( $sourcepath '{ROOT}' )",
                      TRIM_SETTINGS.read_text())
    (folder / "spice" / ".spiceinit").write_text(settings)
    run = folder / "spec" / "staircase" / "tt"
    shutil.copytree(TRIM / "spec" / "staircase" / "tt", run)
    deck = run / "run.sp"
    deck.write_text(re.sub(r'(?m)^\.include "\S*/benches/coarse\.spice"$',
                           f'.include "{ROOT / "benches" / "coarse.spice"}"', deck.read_text()))
    shutil.copy(netlist_path, run / "cells.spice")
    return folder


def test_the_proof_makes_and_compares_its_own_trim_run(dac5_netlist, tmp_path, monkeypatch):
    run = runnable_run(tmp_path / "run", dac5_netlist)
    scratch = tmp_path / "scratch"
    scratch.mkdir()
    monkeypatch.setattr(tempfile, "tempdir", str(scratch))
    results = proof.prove(dac5_netlist, run, names=["tt"], trimmed_run=True)
    assert [(result.run.name, result.run.trim) for result in results] == [("tt", 0), ("tt_trim_3", 3)]
    assert all(result.difference < proof.LIMIT for result in results)
    assert not list(scratch.iterdir())


@pytest.mark.parametrize("change, words", [
    (lambda text: text.replace(".param trim=-1\n", ""), "sets the parameter trim 0 times"),
    (lambda text: text.replace(".param trim=-1", ".param trim=-1\n.param trim=-1"), "sets the parameter trim 2 times"),
    (lambda text: text.replace(".include cells.spice", ".include absent.spice"), "absent.spice"),
    (lambda text: re.sub(r" s1 s0 sb1 sb0 ", " ", text), "drives no S pins"),
], ids=["no trim", "twice", "missing include", "no S pins"])
def test_a_deck_that_cannot_make_the_trim_run_is_refused(dac5_netlist, tmp_path, change, words):
    folder = runnable_run(tmp_path / "run", dac5_netlist) / "spec" / "staircase" / "tt"
    deck = folder / "run.sp"
    text = deck.read_text()
    deck.write_text(change(text))
    assert deck.read_text() != text
    with pytest.raises(proof.ProofError, match=re.escape(words)):
        proof.trim_run(folder, TRIM_SETTINGS, tmp_path / "work")


def test_a_trim_run_that_keeps_another_word_is_refused(dac5_netlist, tmp_path, monkeypatch):
    folder = runnable_run(tmp_path / "run", dac5_netlist) / "spec" / "staircase" / "tt"

    def copied(deck, work):
        (work / "run.sp").write_text(deck)
        shutil.copy(folder / "run.log", work / "run.log")
    monkeypatch.setattr(proof, "run_deck", copied)
    with pytest.raises(proof.ProofError, match="trim_word = 0, but the deck holds the word at 3"):
        proof.trim_run(folder, TRIM_SETTINGS, tmp_path / "work")


def test_the_trim_run_needs_ngspice(dac5_netlist, tmp_path, monkeypatch):
    folder = runnable_run(tmp_path / "run", dac5_netlist) / "spec" / "staircase" / "tt"
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    with pytest.raises(proof.ProofError, match="ngspice is not installed"):
        proof.trim_run(folder, TRIM_SETTINGS, tmp_path / "work")


def test_the_trim_run_needs_signoffs_ngspice_settings(dac5_netlist, tmp_path):
    run = runnable_run(tmp_path / "run", dac5_netlist)
    (run / "spice" / ".spiceinit").unlink()
    with pytest.raises(proof.ProofError, match="cannot use signoff's ngspice settings"):
        proof.trim_run(run / "spec" / "staircase" / "tt", run / "spice" / ".spiceinit", tmp_path / "work")


def test_a_run_without_tt_has_no_trim_run(dac5_netlist, tmp_path):
    run = tmp_path / "run"
    shutil.copytree(TRIM, run)
    shutil.rmtree(run / "spec" / "staircase" / "tt")
    with pytest.raises(proof.ProofError, match="no nominal run tt to make the trim run from"):
        proof.prove(dac5_netlist, run, trimmed_run=True)


def test_the_old_cell_has_no_trim_run(untrimmed_netlist):
    with pytest.raises(proof.ProofError, match="has no trim fingers on the output ladder, so there is no trim run"):
        proof.prove(untrimmed_netlist, FIXTURE / "clean", trimmed_run=True)


def test_command_makes_the_trim_run_by_default(untrimmed_netlist, tmp_path, capsys):
    run = signoff_run(tmp_path / "run", untrimmed_netlist)
    assert proof.main([str(run)]) == 1
    error = capsys.readouterr().err
    assert error.startswith("proof: ") and "no trim run to make" in error and error.count("\n") == 1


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


def row(full_scale, setting, kit, long):
    return proof.Setting(full_scale, setting, 0.84, kit, kit, long, long)


def test_best_setting_is_the_least_in_either_order():
    first = [row(100, 0, 0.3, 1.6), row(100, 3, 0.1, 0.0)]
    assert proof.best(first, "kit")[100].setting == 3
    assert proof.best(list(reversed(first)), "kit")[100].setting == 3
    second = [row(100, 0, 0.1, 1.6), row(100, 3, 0.3, 0.2)]
    assert proof.best(second, "kit")[100].setting == 0
    assert proof.best(list(reversed(second)), "kit")[100].setting == 0
    assert proof.best(second, "long")[100].setting == 3
    # equals go to the lower setting in either order
    equal = [row(100, 1, 0.2, 0.2), row(100, 2, 0.2, 0.2)]
    assert proof.best(equal, "kit")[100].setting == 1
    assert proof.best(list(reversed(equal)), "kit")[100].setting == 1


@pytest.mark.parametrize("kit, long, missed", [
    (proof.WITHIN, proof.WITHIN, []),
    (proof.WITHIN + 1e-4, 0.0, [(10, "kit")]),
    (0.0, proof.WITHIN + 1e-4, [(10, "long")]),
])
def test_a_full_scale_just_past_half_an_lsb_is_out_of_reach(kit, long, missed):
    rows = [row(10, 0, kit, 1.6), row(10, 3, 1.5, long), row(100, 0, 0.1, 1.6), row(100, 3, 1.4, 0.0)]
    assert proof.out_of_reach(rows) == missed
    assert proof.out_of_reach(list(reversed(rows))) == missed


def test_series_factor_of_each_setting_from_the_drawn_widths(dac5_netlist):
    fixed, trims = proof.trim_fingers(dac5_netlist)
    # series elements of four 2.52 um fingers and a termination of two 3 um fingers: (10.08 + 0.64 k) / 12
    found = [proof.series_factor(proof.with_setting(fixed, trims, setting)) for setting in range(4)]
    assert found == pytest.approx([0.84, 10.72 / 12, 11.36 / 12, 1.0], abs=1e-9)


def test_series_factor_needs_one_width_for_every_element(dac5_netlist):
    fixed, trims = proof.trim_fingers(dac5_netlist)
    with pytest.raises(proof.ProofError, match="not one width"):
        proof.series_factor(fixed + trims["a"][:1])


def test_long_device_trim_settings_against_the_hand_solution(dac5_netlist):
    # Hand solution at s = 10.72 / 12 = 0.8933: the load at n5 is 2 units, and each node down adds its unit to
    # 2 s L / (2 s + L), giving 1.9437, 1.9309, 1.9280 and 1.9273 at VSS. The MSB takes 1 / 1.9273 = 51.885 % and
    # the termination 2.710 %, so the step from 15 to 16 is (51.885 - 45.405) / (97.290 / 31) - 1 = +1.065 LSB.
    fixed, trims = proof.trim_fingers(dac5_netlist)
    steps = [proof.long_device_dnl(proof.with_setting(fixed, trims, setting))[15] for setting in range(4)]
    assert steps[1] == pytest.approx(1.065, abs=0.001)
    assert steps[0] == pytest.approx(1.654, abs=0.001)
    assert steps[3] == pytest.approx(0.0, abs=1e-9)


@pytest.fixture(scope="module")
def table(dac5_netlist):
    return proof.series_table(dac5_netlist, TRIM)


def test_series_table_picks_the_kept_word_where_the_msb_step_rules(table):
    assert [(row.full_scale, row.setting) for row in table] == [
        (scale, setting) for scale in (10, 100, 300, 1000) for setting in range(4)]
    kit = proof.best(table, "kit")
    assert {scale: found.setting for scale, found in kit.items()} == {10: 0, 100: 0, 300: 1, 1000: 3}
    # the bench keeps the word whose step from 15 to 16 it measures nearest one LSB, the same at every full scale
    assert {scale: found.kept for scale, found in kit.items()} == {10: 0, 100: 0, 300: 1, 1000: 3}
    assert {found.setting for found in proof.best(table, "long").values()} == {3}
    assert proof.out_of_reach(table) == []


def test_series_table_rows_against_the_measured_staircase(table):
    # at each full scale the kept word was measured, so its row must agree with the nominal run's own DNL
    for name, scale in (("tt_ifs_10", 10), ("tt", 100), ("tt_ifs_300", 300), ("tt_ifs_1000", 1000)):
        nominal = proof.read_nominal(TRIM / "spec" / "staircase" / name)
        measured = fom.dnl(nominal.staircase)
        found = next(found for found in table if found.full_scale == scale and found.setting == nominal.trim)
        assert found.kit_dnl == pytest.approx(float(np.max(np.abs(measured))), abs=proof.LIMIT), name
        assert found.kit_msb == pytest.approx(float(measured[15]), abs=proof.LIMIT), name


def test_series_table_needs_the_trimmed_cell(dac5_netlist, untrimmed_netlist, tmp_path):
    with pytest.raises(proof.ProofError, match="has no trim fingers a and b"):
        proof.series_table(untrimmed_netlist, TRIM)
    run = tmp_path / "run"
    shutil.copytree(TRIM, run)
    shutil.rmtree(run / "spec" / "staircase" / "tt_ifs_300")
    with pytest.raises(proof.ProofError, match="has no nominal run tt_ifs_300"):
        proof.series_table(dac5_netlist, run)
    shutil.rmtree(run / "spec" / "staircase")
    shutil.copytree(FIXTURE / "clean" / "spec" / "staircase", run / "spec" / "staircase")
    for name in ("tt_ifs_10", "tt_ifs_300", "tt_ifs_1000"):
        shutil.copytree(FIXTURE / "clean" / "spec" / "staircase" / "tt", run / "spec" / "staircase" / name)
    with pytest.raises(proof.ProofError, match="nominal run tt_ifs_10 prints no trim word"):
        proof.series_table(dac5_netlist, run)


def test_series_report_says_whether_every_full_scale_is_reached(table):
    assert proof.series_report(table, "x.spice").splitlines()[-1] == (
        "every full scale has a setting within 0.5 LSB under both laws")
    rows = [row(10, 0, 0.6, 1.6), row(10, 3, 1.5, 0.0)]
    for found in rows:
        found.kept = 0
    assert proof.series_report(rows, "x.spice").splitlines()[-1] == (
        "no setting within 0.5 LSB at 10 nA under the kit's law")


def test_command_refuses_a_series_table_of_the_old_cell_in_one_line(untrimmed_netlist, tmp_path, capsys):
    run = signoff_run(tmp_path / "run", untrimmed_netlist)
    assert proof.main([str(run), "--series-table"]) == 1
    error = capsys.readouterr().err
    assert error.startswith("proof: ") and "has no trim fingers a and b" in error and error.count("\n") == 1
