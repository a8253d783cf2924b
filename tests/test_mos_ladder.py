"""The weak-inversion ladder model against ngspice, and its failure modes."""

import numpy as np
import pytest

from jestile import ladder as model
from jestile import netlist, spice
from jestile.layout import tiler

GATE = 0.4681  # V, about 50 nA in a 6/6 unit at tt


@pytest.fixture(scope="module")
def ladder(tmp_path_factory):
    from jestile import config
    from pathlib import Path
    coarse = config.load(Path(__file__).resolve().parent.parent / "configs" / "coarse.toml")
    path = tmp_path_factory.mktemp("netlist") / "digimos5.spice"
    netlist.write(tiler.digimos(coarse), coarse.kit, path)
    return model.read_netlist(path)


@pytest.fixture(scope="module")
def law(ladder):
    return model.measure([device.width for device in ladder], 6.0, GATE)


def test_netlist_gives_the_ladder_fingers(ladder):
    assert len(ladder) == 6 * 2 + 4 * 4 + 4
    assert {(d.width, d.length) for d in ladder} == {(3.0, 6.0), (2.52, 6.0), (1.92, 6.0)}
    assert sorted(d.drain for d in ladder if d.width == 1.92) == ["o1", "o2", "o3", "o4"]


@pytest.mark.parametrize("drain", [0.25, 0.9])
def test_model_staircase_within_a_tenth_of_an_lsb_of_ngspice(ladder, law, drain):
    predicted, _ = model.predict(ladder, law, 5, drain)
    simulated = model.simulate(ladder, GATE, 5, drain)
    assert model.lsb_error(predicted, simulated) < 0.1


def test_node_voltages_rise_towards_the_termination(ladder, law):
    _, voltages = model.predict(ladder, law, 5, 0.9)
    assert 0 < voltages["n2"] < voltages["n3"] < voltages["n4"] < voltages["n5"] < 0.15


def test_current_changes_sign_with_the_terminals(law):
    forward = float(law.current(3.0, 6.0, 0.05, 0.0))
    assert forward > 0
    assert float(law.current(3.0, 6.0, 0.0, 0.05)) == pytest.approx(-forward)


def test_drain_law_saturates(law):
    assert float(law.drain_law(0.0)) == 0
    assert 0.2 < float(law.drain_law(0.01)) < 0.5
    assert float(law.drain_law(0.9)) == pytest.approx(1.0)


def test_staircase_sums_selected_branches():
    steps = model.staircase([16.0, 8.0, 4.0, 2.0, 1.0])
    assert list(steps) == list(range(32))
    assert model.lsb_error(np.arange(32.0), np.arange(32.0) * 2) == 0


def test_lsb_error_finds_one_bad_code_in_either_place():
    good = np.arange(32.0)
    for code in (1, 30):
        bad = good.copy()
        bad[code] += 0.2
        assert model.lsb_error(bad, good) == pytest.approx(0.2)
        assert model.lsb_error(good, bad) == pytest.approx(0.2)


def test_lsb_error_takes_the_larger_of_two_errors_in_either_order():
    good = np.arange(32.0)
    first, last = good.copy(), good.copy()
    first[1], first[29] = 1.3, 28.9
    last[1], last[29] = 1.1, 29.3
    assert model.lsb_error(first, good) == pytest.approx(0.3)
    assert model.lsb_error(last, good) == pytest.approx(0.3)


def test_unmeasured_width_or_length_is_refused(law):
    with pytest.raises(model.ModelError, match="W = 4.0"):
        law.current(4.0, 6.0, 0.1, 0.0)
    with pytest.raises(model.ModelError, match="L = 6.0"):
        law.current(3.0, 3.0, 0.1, 0.0)


def test_source_outside_the_measured_span_is_refused(law):
    with pytest.raises(model.ModelError, match="outside"):
        law.current(3.0, 6.0, 0.5, 0.3)


def test_missing_or_garbled_netlist_fails(tmp_path, cases):
    with pytest.raises(model.ModelError, match="no netlist"):
        model.read_netlist(tmp_path / "absent.spice")
    with pytest.raises(model.ModelError, match="unparsed"):
        model.read_netlist(cases / "garbled_ladder.spice")


def test_garbled_table_fails(cases):
    with pytest.raises(spice.SpiceError, match="unparsed"):
        spice.table(cases / "garbled_table.txt", 2)


def test_printed_values_are_read():
    assert spice.printed("iout_w31 = 9.8e+01\nnoise\nx = -1.5\n") == {"iout_w31": 98.0, "x": -1.5}
