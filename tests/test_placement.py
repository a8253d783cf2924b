from collections import Counter

import klayout.db as db
import pytest

from jestile import config
from jestile.layout import primitives as prim
from jestile.layout import tiler


@pytest.fixture
def placement(coarse):
    return tiler.digimos(coarse)


def test_ladder_devices(placement):
    devices = [d for d in placement.devices() if d.island.startswith("ladder.")]
    shunts = [d for d in devices if ".shunt" in d.island or ".termination" in d.island]
    series = [d for d in devices if ".series" in d.island]
    assert len(shunts) == 6 * 2
    assert len(series) == 4 * 2 * 2
    assert {(d.width, d.length) for d in shunts} == {(3.0, 6.0)}
    assert {(d.width, d.length) for d in series} == {(2.52, 6.0)}
    assert {d.gate for d in devices} == {"G"}


def test_cascodes_scale_with_weight(placement):
    fingers = Counter(d.island for d in placement.devices() if d.island.startswith("cascode."))
    assert fingers == {"cascode.bit4": 16, "cascode.bit3": 8, "cascode.bit2": 4, "cascode.bit1": 2,
                       "cascode.bit0": 1, "cascode.termination": 1}
    for device in placement.devices():
        if device.island.startswith("cascode."):
            assert (device.width, device.length, device.gate) == (0.5, 1.0, "VCAS")


def test_switch_pairs_steer_each_branch(placement):
    switches = [d for d in placement.devices() if d.island.startswith("switch.")]
    assert len(switches) == 10
    for bit in range(5):
        select = [d for d in switches if d.gate == f"B{bit}"]
        dump = [d for d in switches if d.gate == f"BB{bit}"]
        assert len(select) == len(dump) == 1
        assert {select[0].drain, select[0].source} == {"D", f"s{bit}"}
        assert {dump[0].drain, dump[0].source} == {"DUMP", f"s{bit}"}
        assert (select[0].width, select[0].length) == (0.42, 0.5)


def test_dummies_conduct_nothing(placement):
    dummies = [d for d in placement.devices() if "dummy" in d.island]
    assert dummies
    assert all(d.drain == d.source == "VSS" for d in dummies)
    rows_with_comb = [row for row in placement.rows if row.comb]
    assert len(dummies) == 2 * len(rows_with_comb)
    for row in rows_with_comb:
        combed = row.comb_islands()
        assert "dummy" in combed[0].name and "dummy" in combed[-1].name
        assert combed[0].length == combed[1].length and combed[-1].length == combed[-2].length


def test_nets_and_ports(placement):
    assert placement.ports == ["D", "DUMP", "T", "G", "VCAS", "VSS", "B4", "B3", "B2", "B1", "B0",
                               "BB4", "BB3", "BB2", "BB1", "BB0"]
    inner = {"n2", "n3", "n4", "n5", "d4", "d3", "d2", "d1", "d0", "dt", "s4", "s3", "s2", "s1", "s0"}
    assert set(placement.nets()) == set(placement.ports) | inner


def test_termination_reaches_its_own_pin(placement):
    termination = [d for d in placement.devices() if d.island == "cascode.termination"]
    assert {termination[0].drain, termination[0].source} == {"T", "dt"}


@pytest.mark.parametrize("bits", range(2, 9))
def test_every_bit_count_places(cases, bits):
    text = (cases / "equal_series.toml").read_text().replace("bits = 5", f"bits = {bits}")
    placement = tiler.digimos(config.parse(text))
    ladder = [d for d in placement.devices() if d.island.startswith("ladder.")]
    assert len(ladder) == (bits + 1) * 2 + (bits - 1) * 4
    assert sum(1 for d in placement.devices() if d.island.startswith("cascode.")) == 2 ** bits


def test_primitives_report_pins_on_metal():
    island = prim.unit("u", "S", "D", "G", 3000, 6000)
    assert [pin.net for pin in island.pins()] == ["S", "D", "S"]
    shapes = island.draw(gate_top=4000)
    metal = shapes.boxes["met1"]
    for pin in island.pins():
        assert any(x0 <= pin.x <= x1 and y0 <= pin.y0 and pin.y1 <= y1 for x0, y0, x1, y1 in metal)
    assert [(d.drain, d.source) for d in island.devices()] == [("D", "S"), ("D", "S")]


def test_series_grouping_stacks_two_units():
    first, second = prim.series_group("s", "A", "B", "M", "G", 3000, 6000)
    assert {d.source for d in first.devices()} == {"A"} and {d.drain for d in first.devices()} == {"M"}
    assert {d.source for d in second.devices()} == {"M"} and {d.drain for d in second.devices()} == {"B"}


def test_switch_pair_has_a_contact_per_gate():
    pair = prim.switch_pair("p", "S", "D", "DUMP", "B0", "BB0", 420, 500)
    pads = [pin for pin in pair.pins() if pin.kind == "pad"]
    assert [pin.net for pin in pads] == ["B0", "BB0"]


def test_guard_ring_segments_close_the_loop():
    # the merged segments must be exactly the 0.5 um band, so an overlap cannot make up for a gap
    ring = prim.GuardRing(0, 0, 30000, 20000)
    pieces = ring.segments()
    merged = db.Region()
    for piece in pieces:
        merged.insert(db.Box(*piece))
    merged.merge()
    band = db.Region(db.Box(0, 0, 30000, 20000)) - db.Region(db.Box(500, 500, 29500, 19500))
    assert (merged ^ band).is_empty()
    assert merged.count() == 1 and next(merged.each()).holes() == 1
    assert len(ring.draw().boxes["tap"]) == len(pieces)


def test_island_needs_one_more_terminal_than_gates():
    with pytest.raises(ValueError, match="terminals"):
        prim.Island("bad", ["A", "B"], ["G", "G"], 1000, 1000, "shunt")


def test_primitives_report_their_nets():
    assert prim.unit("u", "S", "D", "G", 3000, 6000).net_names() == ["D", "G", "S", "VSS"]
    assert prim.switch_pair("p", "S", "D", "DUMP", "B0", "BB0", 420, 500).net_names() == \
        ["B0", "BB0", "D", "DUMP", "S", "VSS"]
    ring = prim.GuardRing(0, 0, 30000, 20000)
    assert ring.net_names() == ["VSS"] and ring.devices() == []
    metal = ring.draw().boxes["met1"]
    for pin in ring.pins():
        assert any(x0 <= pin.x <= x1 and y0 <= pin.y0 and pin.y1 <= y1 for x0, y0, x1, y1 in metal)
