"""Arrays of ladders on one shared ring, and the array experiment's reading of its runs."""

import dataclasses
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from jestile import config as configs
from jestile import kit as kits
from jestile.layout import array as arrays
from jestile.layout import primitives as prim
from jestile.layout import tiler
from jestile.study import array as study

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
RUN = os.path.join(ROOT, "tests", "fixtures", "array", "ladders4_seed1")
PARTS = ("tt_row", "tt_small", "tt_coarse", "tt_fine", "held_tt", "held_ss_cold", "held_ff_hot")
CASES = os.path.join(ROOT, "tests", "cases", "array")


# The study opens configs/ and benches/ relative to the working directory, so every test runs from the repository
# root whatever folder pytest was started in.
@pytest.fixture(scope="module", autouse=True)
def at_root():
    before = os.getcwd()
    os.chdir(ROOT)
    yield
    os.chdir(before)


@pytest.fixture(scope="module")
def coarse_config(at_root):
    return configs.check_geometry(configs.load("configs/coarse.toml"))


@pytest.fixture(scope="module")
def block(coarse_config):
    return tiler.digimos(coarse_config)


@pytest.fixture(scope="module")
def three(block):
    return arrays.Array("row_test", block, 3, 1)


@pytest.fixture(scope="module")
def four_rows(at_root):
    return study.rows(4)


@pytest.fixture(scope="module")
def fixture_study(at_root):
    return study.read(RUN, 4, 1)


@pytest.fixture
def run_copy(tmp_path):
    out = tmp_path / "run"
    shutil.copytree(RUN, out)
    return out


def edit(out, part, change):
    path = out / part / "run.log"
    path.write_text(change(path.read_text()))


def table(full_scales):
    """Staircases rising linearly to the given code-31 currents."""
    return np.array([np.arange(study.CODES) * value / (study.CODES - 1) for value in full_scales])


def record_of(**arms):
    record = study.Record()
    for name, values in arms.items():
        record.staircases[name] = {k: dict(enumerate(row)) for k, row in enumerate(values)}
    return record


# ladder and seed counts

@pytest.mark.parametrize("value, expected", [("20", 20), (2, 2), (21, 21), (np.int64(4), 4)])
def test_ladder_count_accepts_whole_numbers(value, expected):
    assert arrays.ladder_count(value) == expected


@pytest.mark.parametrize("value", [1, 0, -2, "1", "3.5", "x", "", True, 2.0, None])
def test_ladder_count_refuses(value):
    with pytest.raises(arrays.ArrayError):
        arrays.ladder_count(value)


def test_ladder_count_for_pairs_must_be_even():
    assert arrays.ladder_count(20, pairs=True) == 20
    assert arrays.ladder_count("2", pairs=True) == 2
    with pytest.raises(arrays.ArrayError, match="even"):
        arrays.ladder_count(21, pairs=True)
    with pytest.raises(arrays.ArrayError, match="even"):
        arrays.ladder_count("3", pairs=True)


@pytest.mark.parametrize("value, expected", [("1", 1), (7, 7)])
def test_seed_accepts_whole_numbers(value, expected):
    assert study.seed_value(value) == expected


@pytest.mark.parametrize("value", ["1.5", "abc", 0, -1, True, 1.0])
def test_seed_refuses(value):
    with pytest.raises(study.ArrayStudyError):
        study.seed_value(value)


# ring drop

@pytest.mark.parametrize("count, factor", [(3, 0.5), (4, 1.0), (11, 12.5)])
def test_ring_drop_without_cross_sides_is_the_discrete_parabola(count, factor):
    # node k of N rises (I r / 2) k (N - 1 - k) above the feeds at both ends
    current, pitch, conductance = 1e-6, 10.0, 2.5
    r = pitch / conductance
    drop = arrays.ring_drop(count, pitch, 100.0, current, conductance, cross=False)
    assert drop == pytest.approx(factor * current * r, rel=1e-12)
    assert factor == max(k * (count - 1 - k) for k in range(count)) / 2


@pytest.mark.parametrize("count", [1, 2])
@pytest.mark.parametrize("cross", [True, False])
def test_ring_drop_of_fed_blocks_only_is_zero(count, cross):
    assert arrays.ring_drop(count, 10.0, 100.0, 1e-6, 2.5, cross=cross) == 0.0


def test_ring_drop_refuses_an_empty_row():
    with pytest.raises(arrays.ArrayError):
        arrays.ring_drop(0, 10.0, 100.0, 1e-6, 2.5)


def test_cross_sides_take_up_to_half_of_a_long_row(block, coarse_config):
    array = arrays.Array("row_test", block, 60, 1)
    x0, x1 = block.ring.x0, block.ring.x1
    figures = [arrays.ring_drop(60, array.pitch / 1000, (x1 - x0) / 1000, arrays.block_current(array),
                                arrays.strap_conductance(coarse_config.kit), cross=cross) for cross in (True, False)]
    crossed, straight = figures
    assert straight / 2 < crossed < straight


def test_block_current_is_the_whole_ladder_at_full_scale():
    array = arrays.Array("row_test", None, 5, 2)
    assert arrays.block_current(array) == pytest.approx(2 * 100e-9 * 32 / 31, rel=1e-12)


def test_stack_refuses_a_row_just_past_the_limit(block, coarse_config):
    kit = coarse_config.kit
    array = arrays.Array("row_test", block, 10, 1)
    x0, x1 = block.ring.x0, block.ring.x1
    drop = arrays.ring_drop(10, array.pitch / 1000, (x1 - x0) / 1000, arrays.block_current(array),
                            arrays.strap_conductance(kit))
    assert drop > 0
    assert arrays.stack("row_test", block, 10, 1, kit, limit=drop * (1 + 1e-6)).count == 10
    with pytest.raises(arrays.ArrayError, match="straps"):
        arrays.stack("row_test", block, 10, 1, kit, limit=drop * (1 - 1e-6))


def test_stack_at_the_default_limit(block, coarse_config):
    kit = coarse_config.kit
    assert arrays.stack("row_digimos", block, 60, 1, kit).ladders == 60
    with pytest.raises(arrays.ArrayError, match="straps"):
        arrays.stack("row_digimos", block, 70, 1, kit)


@pytest.mark.parametrize("count", [0, True, 2.0, "3"])
def test_stack_refuses_a_block_count_that_is_not_whole(block, coarse_config, count):
    with pytest.raises(arrays.ArrayError):
        arrays.stack("row_test", block, count, 1, coarse_config.kit)


def test_strap_conductance_from_the_high_sheet_values(coarse_config):
    expected = 0.4 / 0.145 + 0.33 / 17.0
    assert arrays.strap_conductance(coarse_config.kit) == pytest.approx(expected, rel=1e-12)


# array structure

def test_ports_suffix_each_block_and_end_with_one_vss(three, block):
    assert len(three.ports) == 3 * (len(block.ports) - 1) + 1
    assert three.ports[-1] == "VSS"
    assert three.ports.count("VSS") == 1
    assert len(set(three.ports)) == len(three.ports)
    assert "D_2" in three.ports and "D_3" not in three.ports


def test_devices_are_renamed_per_block(three, block):
    devices = three.devices()
    assert len(devices) == 3 * len(block.devices())
    assert len({device.name for device in devices}) == len(devices)
    ports = set(three.ports)
    nets = {net for device in devices if device.name.startswith("b1.")
            for net in (device.drain, device.gate, device.source, device.bulk)}
    assert "VSS" in nets and "D_1" in nets and any(net.startswith("b1_") for net in nets)
    for net in nets:
        assert net == "VSS" or (net in ports and net.endswith("_1")) or net.startswith("b1_"), net


def test_neighbours_share_a_ring_side(three, block):
    ring = block.ring
    assert three.pitch == ring.y1 - ring.y0 - ring.width
    top_of_second = (ring.y1 - ring.width + three.offset(1), ring.y1 + three.offset(1))
    bottom_of_first = (ring.y0, ring.y0 + ring.width)
    assert top_of_second == bottom_of_first
    assert three.centres_um() == [0.0, -three.pitch / 1000, -2 * three.pitch / 1000]


def test_bbox_spans_one_block_and_two_pitches(three, block):
    ring = block.ring
    x0, y0, x1, y1 = three.bbox()
    assert (x0, x1, y1) == (ring.x0 - prim.EDGE, ring.x1 + prim.EDGE, ring.y1 + prim.EDGE)
    assert y1 - y0 == (ring.y1 - ring.y0) + 2 * prim.EDGE + 2 * three.pitch
    assert three.area_um2() == pytest.approx((x1 - x0) * (y1 - y0) / 1e6, rel=1e-12)


@pytest.mark.parametrize("count, fed", [(1, [0]), (3, [0, 2])])
def test_vss_is_labelled_at_the_right_side_of_the_end_blocks(block, count, fed):
    array = arrays.Array("row_test", block, count, 1)
    shapes = array.shapes()
    ring = block.ring
    rails = sorted(((label.x, label.y) for label in shapes.labels if label.text == "VSS"), key=lambda xy: -xy[1])
    assert rails == [(ring.x1 - ring.width // 2, (ring.y0 + ring.y1) // 2 + array.offset(k)) for k in fed]

    pins = shapes.boxes["met1.pin"]
    for x, y in rails:
        assert any(box[0] <= x <= box[2] and box[1] <= y <= box[3] for box in pins)


def test_every_other_port_is_labelled_once_on_its_pin(three):
    shapes = three.shapes()
    texts = [label.text for label in shapes.labels if label.text != "VSS"]
    assert sorted(texts) == sorted(port for port in three.ports if port != "VSS")
    for label in shapes.labels:
        pins = shapes.boxes[label.layer.replace(".label", ".pin")]
        assert any(box[0] <= label.x <= box[2] and box[1] <= label.y <= box[3] for box in pins), label.text


# row netlist

def test_rows_are_the_four_of_the_experiment(four_rows):
    assert list(four_rows) == ["row_digimos", "row_small", "row_coarse", "row_fine"]
    assert [four_rows[cell][0].ladders for cell in four_rows] == [4, 4, 4, 4]
    assert [four_rows[cell][0].count for cell in four_rows] == [4, 4, 2, 2]


@pytest.mark.parametrize("part, cell, gate", [("row", "row_digimos", None), ("small", "row_small", None),
                                              ("coarse", "row_coarse", None), ("fine", "row_fine", None),
                                              ("held", "row_digimos", 0.476947)])
def test_row_instance_has_a_pin_for_every_port(four_rows, part, cell, gate):
    text = study.row_netlist(four_rows, part, held_gate=gate)
    found = [line.split() for line in text.splitlines() if line.startswith("X") and line.split()[-1] == cell]
    assert len(found) == 1
    words = found[0]
    assert len(words) - 1 == len(four_rows[cell][0].ports) + 1
    assert words[-2] == "0"
    assert f".csparam part={study.PARTS[part]}" in text


def test_held_part_holds_the_given_gate(four_rows):
    text = study.row_netlist(four_rows, "held", held_gate=0.476947)
    assert "Vhold gate 0 0.476947" in text
    assert "Iref" not in text


@pytest.mark.parametrize("part, gate", [("held", None), ("row", 0.45), ("small", 0.45), ("pairs", None),
                                        ("", None)])
def test_row_netlist_refuses_a_wrong_part_or_gate(four_rows, part, gate):
    with pytest.raises(study.ArrayStudyError):
        study.row_netlist(four_rows, part, held_gate=gate)


# reading a run

def test_fixture_run_reads_to_finite_figures(fixture_study):
    assert fixture_study.ladders == 4 and fixture_study.seed == 1
    assert len(fixture_study.arms) == 9 and list(fixture_study.held) == list(study.CORNERS)
    for found in fixture_study.arms + list(fixture_study.held.values()):
        figures = [found.mean_full_scale, found.full_scale_spread, found.precision.worst_spread, found.bits]
        assert all(math.isfinite(value) for value in figures), found.name
    scalars = [fixture_study.pooled, fixture_study.gate, fixture_study.unit_sigma, fixture_study.model_spread,
               fixture_study.slope_voltage, fixture_study.copy_sigma, *fixture_study.slopes.values()]
    assert all(math.isfinite(value) for value in scalars)
    assert [list(words) for words in fixture_study.words.values()] == [[26, 26], [17, 16]]


def test_plain_spread_matches_the_printed_currents(fixture_study):
    with open(os.path.join(RUN, "tt_row", "run.log")) as log:
        printed = re.findall(r"(?m)^array plain (\d+) 31 (\S+)$", log.read())
    assert [int(index) for index, _ in printed] == [0, 1, 2, 3]
    values = [float(value) for _, value in printed]
    mean = sum(values) / len(values)
    sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))
    assert fixture_study.arm("plain").full_scale_spread == pytest.approx(6 * sigma / mean, rel=1e-9)


def test_missing_staircase_point_fails(run_copy):
    edit(run_copy, "tt_row", lambda text: re.sub(r"(?m)^array plain 2 17 \S+\n", "", text, count=1))
    with pytest.raises(study.ArrayStudyError, match="31 of the 32"):
        study.read(run_copy, 4, 1)


@pytest.mark.parametrize("part, pattern, replacement, message", [
    ("tt_row", r"(?m)^(array plain 1 31) \S+$", r"\1 1.2.3", "not a number"),
    ("tt_row", r"(?m)^(unit 5) \S+$", r"\1 nan", "not a finite number"),
    ("tt_coarse", r"(?m)^(calibration coarse 0 3 \S+)$", r"\1 7", "expected 4 fields"),
    ("tt_fine", r"(?m)^(word fine 1) \S+$", r"\1", "expected 3 fields"),
    ("tt_row", r"(?m)^array plain 0 (31 \S+)$", r"array plain x \1", "not an index"),
    ("tt_row", r"(?m)^total forced 0 (\S+)$", r"total forced -1 \1", "not an index"),
    ("tt_fine", r"(?m)^(word fine 0) \S+$", r"\1 16.5", "whole"),
])
def test_garbled_line_fails(run_copy, part, pattern, replacement, message):
    edit(run_copy, part, lambda text: re.sub(pattern, replacement, text, count=1))
    with pytest.raises(study.ArrayStudyError, match=message):
        study.read(run_copy, 4, 1)


@pytest.mark.parametrize("source, target", [("tt_coarse", "tt_fine"), ("tt_small", "tt_row")])
def test_part_printed_twice_fails(run_copy, source, target):
    twice = (run_copy / source / "run.log").read_text()
    edit(run_copy, target, lambda text: text + twice)
    with pytest.raises(study.ArrayStudyError, match="two parts"):
        study.read(run_copy, 4, 1)


def test_merge_refuses_a_repeated_unit():
    first, second = study.parse("unit 0 5.3e-08\nunit 1 5.4e-08\n"), study.parse("unit 1 5.4e-08\n")
    with pytest.raises(study.ArrayStudyError, match="units of 1"):
        first.merge(second)


def test_point_printed_twice_in_one_log_fails():
    with pytest.raises(study.ArrayStudyError):
        study.parse("array forced 0 31 1.0e-07\narray forced 0 31 1.1e-07\n")


@pytest.mark.parametrize("missing", ["", "held_ff_hot", "tt_fine"])
def test_missing_run_folder_fails(run_copy, missing):
    shutil.rmtree(run_copy / missing)
    with pytest.raises(study.ArrayStudyError, match="no log"):
        study.read(run_copy, 4, 1)


def test_run_read_with_the_wrong_ladder_count_fails():
    with pytest.raises(study.ArrayStudyError, match="expected 0 to 5"):
        study.read(RUN, 6, 1)


def test_unrelated_lines_are_skipped():
    record = study.parse("Note: Starting dynamic gmin stepping\nTotal elapsed time 1.2\narrays 1 2\ngate plain 0.47\n")
    assert record.gate == [0.47] and not record.staircases


# ngspice's own failures in a log

@pytest.mark.parametrize("case, part", [("measurement_failed.txt", "tt_row"), ("measurement_failed.txt", "held_ff_hot"),
                                        ("simulation_aborted.txt", "tt_fine"),
                                        ("simulation_aborted.txt", "held_ss_cold"), ("checkvalid.txt", "tt_small")])
def test_log_with_an_ngspice_failure_fails(run_copy, case, part):
    with open(os.path.join(CASES, case)) as planted:
        failure = planted.read()
    edit(run_copy, part, lambda text: text + failure)
    with pytest.raises(study.ArrayStudyError, match=f"{part}.*ngspice reported"):
        study.read(run_copy, 4, 1)


def test_error_line_anywhere_in_the_log_fails():
    with pytest.raises(study.ArrayStudyError, match="line 2"):
        study.parse("gate plain 0.47\n  Error: measurement failed\nunit 0 5.3e-08\n")
    with pytest.raises(study.ArrayStudyError, match="line 1"):
        study.parse("simulation aborted\n")


def test_warnings_and_notes_that_are_not_failures_are_skipped():
    record = study.parse("Warning: Eta0 = -0.00264158 is negative.\nNote: Dynamic gmin stepping completed\n"
                         "errors 0\nNo simulations aborted here\ngate plain 0.47\n")
    assert record.gate == [0.47]


def test_command_refuses_a_log_with_an_error_line(run_copy):
    edit(run_copy, "tt_coarse", lambda text: text + "Error: measurement failed\n")
    result = command("read", "--ladders", "4", "--seed", "1", "--out", str(run_copy))
    assert result.returncode == 1
    assert result.stderr.startswith("array: ") and "ngspice reported" in result.stderr
    assert "Traceback" not in result.stderr and len(result.stderr.splitlines()) == 1


# the seed of a run

def test_every_part_of_the_fixture_holds_its_seed():
    for part in PARTS:
        with open(os.path.join(RUN, part, "seed")) as seed:
            assert seed.read() == "1\n", part


@pytest.mark.parametrize("seed", [2, 7])
def test_read_with_another_seed_fails(seed):
    with pytest.raises(study.ArrayStudyError, match=f"seed 1, not {seed}"):
        study.read(RUN, 4, seed)


@pytest.mark.parametrize("part", ["tt_row", "held_ff_hot"])
@pytest.mark.parametrize("content, message", [("2\n", "seed 2, not 1"), ("1.5\n", "whole number"), ("", "whole number"),
                                              ("seed=1\n", "whole number"), ("0\n", "whole number")])
def test_part_with_a_wrong_or_garbled_seed_fails(run_copy, part, content, message):
    (run_copy / part / "seed").write_text(content)
    with pytest.raises(study.ArrayStudyError, match=message):
        study.read(run_copy, 4, 1)


@pytest.mark.parametrize("part", ["tt_row", "tt_fine", "held_ff_hot"])
def test_part_without_a_seed_file_fails(run_copy, part):
    (run_copy / part / "seed").unlink()
    with pytest.raises(study.ArrayStudyError, match="no seed file"):
        study.read(run_copy, 4, 1)


@pytest.mark.parametrize("seed", ["7", "2"])
def test_command_refuses_another_seed(seed):
    result = command("read", "--ladders", "4", "--seed", seed, "--out", RUN)
    assert result.returncode == 1
    assert result.stderr.startswith("array: ") and f"seed 1, not {seed}" in result.stderr
    assert "Traceback" not in result.stderr and len(result.stderr.splitlines()) == 1


@pytest.mark.parametrize("seed", [1, 3])
def test_run_writes_the_seed_into_every_part(monkeypatch, tmp_path, four_rows, seed):
    # ngspice is stood in for by the fixture's logs, so only what run writes around them is tested
    def execute(text, folder, timeout):
        assert f".option seed={seed}" in text.splitlines()
        log = Path(RUN, folder.name, "run.log").read_text()
        (folder / "run.log").write_text(log)
        return log

    monkeypatch.setattr(study, "_paths", lambda found, extracted, ladders: {kind.cell: f"{kind.cell}.spice"
                                                                            for kind in study.ROWS})
    monkeypatch.setattr(study.spice, "execute", execute)
    out = tmp_path / "run"
    assert study.run(4, seed, out).seed == seed
    assert sorted(path.name for path in out.iterdir()) == sorted(PARTS)
    for part in PARTS:
        assert (out / part / "seed").read_text() == f"{seed}\n"
    study.read(out, 4, seed)
    with pytest.raises(study.ArrayStudyError, match=f"seed {seed}, not {seed + 1}"):
        study.read(out, 4, seed + 1)


# figures

@pytest.mark.parametrize("full_scales", [(99.0, 101.0), (101.0, 99.0)])
def test_full_scale_spread_by_hand(full_scales):
    assert study.full_scale_spread(table(full_scales)) == pytest.approx(6 * math.sqrt(2) / 100, rel=1e-12)


def test_full_scale_spread_refuses_a_non_positive_mean():
    with pytest.raises(study.ArrayStudyError):
        study.full_scale_spread(table((-1.0, 0.5)))


def search_record(currents, word):
    """One pair's calibration search, all words far from the full scale but the given ones."""
    record = study.Record()
    search = {code: 50e-9 for code in range(study.CODES)}
    search.update(currents)
    record.calibration["coarse"] = {0: search}
    record.words["coarse"] = {0: word}
    return record


@pytest.mark.parametrize("currents, nearest, farther", [
    ({9: 99.5e-9, 10: 100.3e-9}, 10, 9),
    ({9: 99.7e-9, 10: 100.5e-9}, 9, 10),
])
def test_chosen_word_is_the_nearest_either_side(currents, nearest, farther):
    assert list(study.chosen_words(search_record(currents, nearest), "coarse", 1)) == [nearest]
    with pytest.raises(study.ArrayStudyError, match=f"word {nearest} is nearer"):
        study.chosen_words(search_record(currents, farther), "coarse", 1)


def test_chosen_word_needs_the_whole_search():
    record = search_record({9: 99.7e-9}, 9)
    del record.calibration["coarse"][0][31]
    with pytest.raises(study.ArrayStudyError):
        study.chosen_words(record, "coarse", 1)
    with pytest.raises(study.ArrayStudyError):
        study.chosen_words(search_record({9: 99.7e-9}, 9), "coarse", 2)


@pytest.mark.parametrize("word", ["-1", "32"])
def test_word_outside_the_search_fails(word):
    lines = [f"calibration coarse 0 {code} {100e-9 if code == 31 else 50e-9:g}" for code in range(study.CODES)]
    with pytest.raises(study.ArrayStudyError):
        record = study.parse("\n".join(lines + [f"word coarse 0 {word}"]) + "\n")
        study.chosen_words(record, "coarse", 1)


def test_model_spread_is_the_ladder_propagation_of_error():
    assert study.model_spread(0.0136) == pytest.approx(0.561 * 0.0136, rel=0.03)


def test_unit_sigma_needs_every_unit():
    record = study.parse("".join(f"unit {index} {50e-9 + index * 1e-11:g}\n" for index in range(99)))
    with pytest.raises(study.ArrayStudyError):
        study.unit_sigma(record)


# gradient arms

N_UT = 0.043
POSITIONS = np.array([-16.08, -5.36, 5.36, 16.08])


def graded(gradient, positions=POSITIONS):
    plain = table((97.1e-9, 98.4e-9, 96.9e-9, 98.6e-9))
    return plain, plain * np.exp(-gradient * positions / N_UT)[:, None]


@pytest.mark.parametrize("name", ["low", "high"])
def test_gradient_slope_is_g_over_n_ut(name):
    gradient = study.GRADIENTS[name]
    plain, moved = graded(gradient)
    slope = study.gradient_slope(record_of(plain=plain, **{name: moved}), name, 4, POSITIONS)
    assert slope == pytest.approx(-gradient / N_UT, rel=1e-9)
    study.check_slopes({name: slope}, N_UT)


def test_gradient_of_the_wrong_sign_fails():
    plain, moved = graded(-study.GRADIENTS["low"])
    slope = study.gradient_slope(record_of(plain=plain, low=moved), "low", 4, POSITIONS)
    with pytest.raises(study.ArrayStudyError, match="low gradient"):
        study.check_slopes({"low": slope}, N_UT)


@pytest.mark.parametrize("factor", [1.06, 0.94])
def test_slope_just_past_the_tolerance_fails(factor):
    with pytest.raises(study.ArrayStudyError):
        study.check_slopes({"high": factor * -study.GRADIENTS["high"] / N_UT}, N_UT)


@pytest.mark.parametrize("factor", [1.04, 0.96])
def test_slope_inside_the_tolerance_passes(factor):
    study.check_slopes({"low": factor * -study.GRADIENTS["low"] / N_UT, "high": -study.GRADIENTS["high"] / N_UT},
                       N_UT)


def test_slope_voltage_from_the_forced_offsets():
    totals = {0: 100.6e-9, 1: 101.6e-9, 2: 100.5e-9, 3: 101.1e-9}
    record = study.Record()
    record.totals["forced"] = totals
    record.targets["forced"] = {k: 103.2e-9 for k in totals}
    record.offsets["forced"] = {k: N_UT * math.log(103.2e-9 / total) for k, total in totals.items()}
    assert study.slope_voltage(record, 4) == pytest.approx(N_UT, rel=1e-9)
    del record.offsets["forced"][3]
    with pytest.raises(study.ArrayStudyError):
        study.slope_voltage(record, 4)


# second computations

@pytest.mark.parametrize("measured, expected", [(1.99, 1.0), (1.0, 1.99), (1 / 1.99, 1.0), (0.5, 0.51)])
def test_agreement_inside_a_factor_of_two(measured, expected):
    assert study.agreement(measured, expected, "test") == pytest.approx(measured / expected)


@pytest.mark.parametrize("measured, expected", [(2.0, 1.0), (1.0, 2.0), (0.5, 1.0), (0.0, 1.0), (1.0, 0.0),
                                                (-1.0, 1.0), (-1.0, -1.0), (math.nan, 1.0)])
def test_agreement_refuses(measured, expected):
    with pytest.raises(study.ArrayStudyError):
        study.agreement(measured, expected, "test")


def test_residuals_at_the_limit():
    record = study.Record(residuals={"forced": 0.9e-4, "copied": 0.9e-4})
    study.residuals(record)
    for name in study.FORCED_ARMS:
        record = study.Record(residuals={"forced": 0.9e-4, "copied": 0.9e-4, name: 1.1e-4})
        with pytest.raises(study.ArrayStudyError, match=name):
            study.residuals(record)


@pytest.mark.parametrize("missing", study.FORCED_ARMS)
def test_residuals_of_a_missing_arm_fail(missing):
    record = study.Record(residuals={"forced": 0.9e-4, "copied": 0.9e-4})
    del record.residuals[missing]
    with pytest.raises(study.ArrayStudyError, match="no residual"):
        study.residuals(record)


@pytest.mark.parametrize("measured, expected", [(1.0, math.inf), (math.inf, 1.0), (math.inf, math.inf),
                                                (1.0, math.nan), (1e-300, 1e300), (1e300, 1e-300)])
def test_agreement_refuses_infinite_and_far_apart_figures_with_a_message(measured, expected):
    with pytest.raises(study.ArrayStudyError, match="test"):
        study.agreement(measured, expected, "test")


@pytest.mark.parametrize("name", study.FORCED_ARMS)
@pytest.mark.parametrize("value", [-1e-12, -0.9e-4, math.nan])
def test_negative_or_nan_residual_fails(name, value):
    record = study.Record(residuals={"forced": 0.9e-4, "copied": 0.9e-4, name: value})
    with pytest.raises(study.ArrayStudyError, match=name):
        study.residuals(record)


def test_zero_residual_passes():
    study.residuals(study.Record(residuals={"forced": 0.0, "copied": 0.0}))


def copies_record(values):
    record = study.Record()
    record.targets["copied"] = dict(enumerate(values))
    return record


@pytest.mark.parametrize("values", [(-103.1e-9, -104.2e-9, -102.7e-9, -103.5e-9), (0.0, 0.0, 0.0, 0.0),
                                    (103.1e-9, -104.2e-9, -102.7e-9, 103.5e-9), (103.1e-9, 104.2e-9, 102.7e-9, -1e-15)])
def test_copy_sigma_refuses_copies_that_are_not_positive(values):
    with pytest.raises(study.ArrayStudyError, match="copies"):
        study.copy_sigma(copies_record(values), 4)


def test_copy_sigma_of_positive_copies():
    values = (103.1e-9, 104.2e-9, 102.7e-9, 103.5e-9)
    assert study.copy_sigma(copies_record(values), 4) == pytest.approx(np.std(values, ddof=1) / np.mean(values))


def study_with(copy_sigma, forced_spread):
    forced = study.Arm("forced", "(c)", 4, 100e-9, forced_spread, None)
    return study.Study(4, 1, [forced], {}, 0.0, 0.0, 0.0, 0.0, {}, 0.0, copy_sigma, {}, POSITIONS)


@pytest.mark.parametrize("copy_sigma, forced_spread", [(-0.0087, 0.0019), (-1e-12, 0.0019), (0.0087, -0.0019),
                                                       (math.nan, 0.0019), (0.0087, math.inf)])
def test_copied_expected_refuses_a_negative_or_non_finite_sigma(copy_sigma, forced_spread):
    with pytest.raises(study.ArrayStudyError, match="sigma"):
        study_with(copy_sigma, forced_spread).copied_expected


def test_copied_expected_adds_in_quadrature():
    assert study_with(0.0087, 0.0019).copied_expected == pytest.approx(math.hypot(0.0019 / 6, 0.0087))
    assert study_with(0.0, 0.0019).copied_expected == pytest.approx(0.0019 / 6)


def good_slopes():
    return {name: -gradient / N_UT for name, gradient in study.GRADIENTS.items()}


@pytest.mark.parametrize("name", list(study.GRADIENTS))
@pytest.mark.parametrize("bad", [math.nan, math.inf, -math.inf])
def test_non_finite_slope_fails(name, bad):
    slopes = dict(good_slopes(), **{name: bad})
    with pytest.raises(study.ArrayStudyError, match=name):
        study.check_slopes(slopes, N_UT)


def test_no_slopes_fail():
    with pytest.raises(study.ArrayStudyError, match="no gradient"):
        study.check_slopes({}, N_UT)


def test_slope_of_an_unknown_arm_fails():
    with pytest.raises(study.ArrayStudyError, match="middle"):
        study.check_slopes(dict(good_slopes(), middle=-0.1), N_UT)


@pytest.mark.parametrize("voltage", [-N_UT, 0.0, -1e-12, math.nan, math.inf])
def test_slopes_against_a_slope_voltage_that_is_not_positive_fail(voltage):
    flipped = {name: -slope for name, slope in good_slopes().items()}
    with pytest.raises(study.ArrayStudyError, match="n UT"):
        study.check_slopes(flipped, voltage)


def forced_record(totals):
    record = study.Record()
    record.totals["forced"] = dict(enumerate(totals))
    record.targets["forced"] = {k: 103.2e-9 for k in range(len(totals))}
    record.offsets["forced"] = {k: 0.001 * k for k in range(len(totals))}
    return record


@pytest.mark.parametrize("totals", [(-100.6e-9, 101.6e-9, 100.5e-9, 101.1e-9), (100.6e-9, 101.6e-9, 100.5e-9, -1e-18),
                                    (100.6e-9, 0.0, 100.5e-9, 101.1e-9)])
def test_slope_voltage_refuses_a_total_that_is_not_positive(totals):
    with pytest.raises(study.ArrayStudyError, match="forced"):
        study.slope_voltage(forced_record(totals), 4)


def test_slope_voltage_refuses_a_target_that_is_not_positive():
    record = forced_record((100.6e-9, 101.6e-9, 100.5e-9, 101.1e-9))
    record.targets["forced"][2] = -103.2e-9
    with pytest.raises(study.ArrayStudyError, match="forced"):
        study.slope_voltage(record, 4)


@pytest.mark.parametrize("arm_name, ladder", [("low", 0), ("low", 3), ("plain", 0), ("plain", 3)])
def test_gradient_slope_refuses_a_full_scale_that_is_not_positive(arm_name, ladder):
    plain, moved = graded(study.GRADIENTS["low"])
    arms = {"plain": plain, "low": moved}
    arms[arm_name] = arms[arm_name].copy()
    arms[arm_name][ladder, -1] = -arms[arm_name][ladder, -1]
    with pytest.raises(study.ArrayStudyError, match=arm_name):
        study.gradient_slope(record_of(**arms), "low", 4, POSITIONS)


@pytest.mark.parametrize("part, pattern, replacement, message", [
    ("tt_row", r"(?m)^(residual forced) \S+$", r"\1 -1e-05", "residual"),
    ("tt_row", r"(?m)^(residual copied) \S+$", r"\1 -1e-05", "residual"),
    ("tt_row", r"(?m)^(total forced 0) \S+$", r"\1 -1.006e-07", "forced"),
    ("tt_row", r"(?m)^(target copied \d+) (\S+)$", r"\1 -\2", "copies"),
    ("tt_row", r"(?m)^(offset forced \d+) (\S+)$", r"\1 -\2", "n UT"),
])
def test_command_refuses_an_impossible_sign(run_copy, part, pattern, replacement, message):
    edit(run_copy, part, lambda text: re.sub(pattern, replacement, text))
    result = command("read", "--ladders", "4", "--seed", "1", "--out", str(run_copy))
    assert result.returncode == 1, result.stdout
    assert result.stderr.startswith("array: ") and message in result.stderr, result.stderr
    assert "Traceback" not in result.stderr and len(result.stderr.splitlines()) == 1


# sheet resistances

@pytest.mark.parametrize("layer, variant, expected", [("m1", "()", 0.125), ("m1", "(hrhc)", 0.145),
                                                      ("li", "()", 12.8), ("li", "(hrhc)", 17.0)])
def test_sheet_resistance_from_the_magic_tech_file(layer, variant, expected):
    assert kits.load("sky130A").sheet_resistance(layer, variant) == pytest.approx(expected, rel=1e-12)


@pytest.mark.parametrize("layer, variant", [("m9", "()"), ("met1", "()"), ("m1", "(nothing)")])
def test_sheet_resistance_of_an_unknown_layer_fails(layer, variant):
    with pytest.raises(kits.KitError):
        kits.load("sky130A").sheet_resistance(layer, variant)


def test_sheet_resistance_without_the_tech_file_fails(monkeypatch):
    kit = kits.load("sky130A")
    with pytest.raises(kits.KitError, match="missing"):
        dataclasses.replace(kit, magic_tech="libs.tech/magic/none.tech").sheet_resistance("m1")
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(kits.KitError, match="PDK_ROOT"):
        kit.sheet_resistance("m1")


def test_unknown_kit_fails():
    with pytest.raises(kits.KitError, match="nokit"):
        kits.load("nokit")


# command line

def command(*args, env=None):
    environment = dict(os.environ if env is None else env, PYTHONPATH=ROOT)
    return subprocess.run([sys.executable, "-m", "jestile.study.array", *args], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=120)


@pytest.mark.parametrize("args, message", [(["--ladders", "3"], "even"), (["--ladders", "21"], "even"),
                                           (["--ladders", "1"], "at least 2"), (["--seed", "1.5"], "seed")])
def test_run_refuses_bad_counts_before_simulating(tmp_path, args, message):
    out = tmp_path / "run"
    result = command("run", "--out", str(out), *args)
    assert result.returncode == 1
    assert result.stderr.startswith("array: ") and message in result.stderr
    assert "Traceback" not in result.stderr
    assert not out.exists()


def test_read_prints_the_table_of_the_fixture_run():
    result = command("read", "--ladders", "4", "--seed", "1", "--out", RUN)
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert lines[0] == "Array experiment, 4 ladders (2 pairs), seed 1, run LADDERS=4 SEED=1"
    assert sum(line.startswith("| (") for line in lines) == 12
    assert "Calibration words: coarse 26, 26; fine 17, 16." in lines


def test_read_without_the_kit_gives_a_clear_message():
    environment = {name: value for name, value in os.environ.items() if name != "PDK_ROOT"}
    result = command("read", "--ladders", "4", "--seed", "1", "--out", RUN, env=environment)
    assert result.returncode == 1
    assert result.stderr.startswith("array: ") and "Traceback" not in result.stderr
