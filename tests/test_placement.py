from collections import Counter, defaultdict
from pathlib import Path

import klayout.db as db
import pytest

from jestile import config, netlist
from jestile.layout import primitives as prim
from jestile.layout import draw, tiler


@pytest.fixture
def placement(coarse):
    return tiler.digimos(coarse)


@pytest.fixture
def dac(coarse):
    return tiler.dac5(coarse)


def by_island(placement, prefix):
    return [d for d in placement.devices() if d.island.startswith(prefix) and "dummy" not in d.island]


# digimos5

def test_ladder_devices(placement):
    devices = by_island(placement, "ladder.")
    shunts = [d for d in devices if ".shunt" in d.island or ".termination" in d.island]
    series = [d for d in devices if ".series" in d.island]
    options = [d for d in devices if ".option" in d.island]
    assert len(shunts) == 6 * 2
    assert len(series) == 4 * 2 * 2
    assert len(options) == 4
    assert {(d.width, d.length) for d in shunts} == {(3.0, 6.0)}
    assert {(d.width, d.length) for d in series} == {(2.52, 6.0)}
    assert {(d.width, d.length) for d in options} == {(1.92, 6.0)}
    assert {d.gate for d in devices} == {"G"}


def test_option_fingers_reach_the_upper_node_through_a_law_switch(placement):
    nodes = ["VSS", "n2", "n3", "n4", "n5"]
    for k in range(1, 5):
        option = [d for d in placement.devices() if d.island == f"ladder.option{k}"]
        assert len(option) == 1 and {option[0].drain, option[0].source} == {nodes[k - 1], f"o{k}"}
        switch = [d for d in placement.devices() if d.island == f"option_switch.{k}"]
        assert len(switch) == 1
        assert {switch[0].drain, switch[0].source} == {f"o{k}", nodes[k]}
        assert (switch[0].gate, switch[0].width, switch[0].length) == ("LAW", 0.42, 0.5)


def test_cascodes_scale_with_weight(placement):
    width, fingers = defaultdict(float), Counter()
    for device in placement.devices():
        if device.island.startswith("cascode."):
            width[device.island] += device.width
            fingers[device.island] += 1
            assert (device.length, device.gate) == (1.0, "VCAS")
    assert dict(width) == pytest.approx({"cascode.bit4": 8.0, "cascode.bit3": 4.0, "cascode.bit2": 2.0,
                                         "cascode.bit1": 1.0, "cascode.bit0": 0.5, "cascode.termination": 0.5})
    assert fingers == {"cascode.bit4": 4, "cascode.bit3": 2, "cascode.bit2": 2, "cascode.bit1": 2, "cascode.bit0": 1,
                       "cascode.termination": 1}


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
        cascode = [d for d in placement.devices() if d.island == f"cascode.bit{bit}"]
        assert {frozenset((d.drain, d.source)) for d in cascode} == {frozenset((f"s{bit}", f"d{bit}"))}


def test_dummies_conduct_nothing_and_close_every_ladder_row(placement):
    for row in placement.rows:
        if row.kind != "ladder":
            continue
        first, last = row.islands[0], row.islands[-1]
        assert "dummy" in first.name and "dummy" in last.name
        for end, neighbour in ((first, row.islands[1]), (last, row.islands[-2])):
            (device,) = end.devices()
            assert device.drain == device.source
            assert (end.finger_width, end.length) == (neighbour.finger_width, neighbour.length)
    assert sum("dummy" in i.name for i in placement.islands) == 2 * sum(r.kind == "ladder" for r in placement.rows)


def test_abutted_islands_touch_on_one_net(placement):
    for row in placement.rows:
        for before, here in zip(row.islands, row.islands[1:]):
            if before.shared_right:
                assert here.shared_left and here.x == before.x + before.width
                assert before.nets[-1] == here.nets[0] and before.finger_width == here.finger_width
            else:
                assert here.x - (before.x + before.width) >= prim.ISLAND_GAP


def test_nets_and_ports(placement):
    assert placement.ports == ["D", "DUMP", "T", "G", "VCAS", "VSS", "B4", "B3", "B2", "B1", "B0",
                               "BB4", "BB3", "BB2", "BB1", "BB0", "LAW"]
    inner = {"n2", "n3", "n4", "n5", "d4", "d3", "d2", "d1", "d0", "dt", "s4", "s3", "s2", "s1", "s0",
             "o1", "o2", "o3", "o4"}
    assert set(placement.nets()) == set(placement.ports) | inner


def test_termination_reaches_its_own_pin(placement):
    termination = [d for d in placement.devices() if d.island == "cascode.termination"]
    assert {termination[0].drain, termination[0].source} == {"T", "dt"}


def test_series_units_sit_in_point_symmetry(placement):
    # each series element's two units balance about the centre of the two ladder rows
    upper, lower = [row for row in placement.rows if row.kind == "ladder"]
    centre = (max(upper.right, lower.right) + min(upper.left, lower.left)) / 2
    for k in range(1, 5):
        parts = [i for i in placement.islands if i.name.startswith(f"ladder.series{k}.")]
        assert len(parts) == 2
        middle = sum(i.x + i.width / 2 for i in parts) / 2
        assert middle == pytest.approx(centre, abs=600)


@pytest.mark.parametrize("bits", range(2, 9))
def test_every_bit_count_places(cases, bits):
    text = (cases / "equal_series.toml").read_text().replace("bits = 5", f"bits = {bits}")
    placement = tiler.digimos(config.parse(text))
    ladder = by_island(placement, "ladder.")
    assert len(ladder) == (bits + 1) * 2 + (bits - 1) * 4
    cascode = sum(d.width for d in placement.devices() if d.island.startswith("cascode."))
    assert cascode == pytest.approx(0.5 * 2 ** bits)


# dac5

def test_dac5_ports(dac):
    assert dac.ports == ["IREF", "IOUT", "DUMP", "VCAS", "VSS", "LAW", "S1", "S0", "SB1", "SB0", "W4", "W3", "W2", "W1",
                         "W0", "WB4", "WB3", "WB2", "WB1", "WB0", "C4", "C3", "C2", "C1", "C0", "CB4", "CB3", "CB2", "CB1",
                         "CB0"]


def test_dac5_ladders_share_the_gate_net_iref(dac):
    # the output ladder's option width of 1.92 um is drawn as trim fingers of a third and two thirds of it
    for prefix, shunt, series, options in (("output.", 3.0, 2.52, [0.64, 1.28]), ("calibration.", 2.0, 1.68, [1.28])):
        devices = by_island(dac, prefix)
        assert {d.gate for d in devices} == {"IREF"}
        assert {d.length for d in devices} == {6.0}
        assert sorted({d.width for d in devices}) == options + [series, shunt]
        assert len(devices) == 6 * 2 + 4 * 4 + 4 * len(options)


def test_dac5_branches_go_where_the_plan_says(dac):
    devices = dac.devices()
    for bit in range(5):
        for tag, selected, select, deselect in (("out_", "IOUT", "W", "WB"), ("cal_", "IREF", "C", "CB")):
            pair = [d for d in devices if d.gate in (f"{select}{bit}", f"{deselect}{bit}")]
            ends = {d.gate: {d.drain, d.source} for d in pair}
            assert ends == {f"{select}{bit}": {selected, f"{tag}s{bit}"}, f"{deselect}{bit}": {"DUMP", f"{tag}s{bit}"}}
    terminations = {d.island: {d.drain, d.source} for d in devices if "termination" in d.island and d.gate == "VCAS"}
    assert terminations == {"cascode.output_termination": {"out_dt", "DUMP"},
                            "cascode.calibration_termination": {"cal_dt", "IREF"}}
    assert sum(d.width for d in devices if d.gate == "VCAS") == pytest.approx(2 * 32 * 0.5)
    assert sum(1 for d in devices if d.gate == "LAW") == 4
    for k in range(1, 5):
        low, high = f"out_n{k}" if k > 1 else "VSS", f"out_n{k + 1}"
        for part, bit in (("a", 0), ("b", 1)):
            switches = {d.gate: {d.drain, d.source} for d in devices if d.island == f"trim_switch.output_{k}{part}"}
            assert switches == {f"S{bit}": {f"out_o{k}{part}", high}, f"SB{bit}": {f"out_o{k}{part}", low}}
            [finger] = [d for d in devices if d.island == f"output.option{k}{part}"]
            assert {finger.drain, finger.source} == {f"out_o{k}{part}", low}


def test_fine_trim_wires_its_first_branch_to_the_gate_net(cases):
    fine = config.load(cases.parent.parent / "configs" / "fine-trim.toml")
    devices = tiler.dac5(fine).devices()
    fixed = [d for d in devices if d.island == "cascode.calibration_bit5"]
    assert {frozenset((d.drain, d.source)) for d in fixed} == {frozenset(("cal_d5", "IREF"))}
    assert sum(d.width for d in fixed) == pytest.approx(16.0)
    for bit in range(5):
        pair = {d.gate: {d.drain, d.source} for d in devices if d.gate in (f"C{bit}", f"CB{bit}")}
        assert pair == {f"C{bit}": {"IREF", f"cal_s{bit}"}, f"CB{bit}": {"DUMP", f"cal_s{bit}"}}
    termination = [d for d in devices if d.island == "cascode.calibration_termination"]
    assert {termination[0].drain, termination[0].source} == {"cal_dt", "DUMP"}
    assert sum(1 for d in devices if d.island.startswith("calibration.") and "dummy" not in d.island
               and ".option" not in d.island) == 7 * 2 + 5 * 4


# primitives

def test_primitives_report_pins_on_metal():
    island = prim.unit("u", "S", "D", "G", 3000, 6000)
    assert [pin.net for pin in island.pins()] == ["S", "D", "S"]
    metal = island.draw().boxes["met1"]
    for pin in island.pins():
        assert any(x0 <= pin.x <= x1 and y0 <= pin.y0 and pin.y1 <= y1 for x0, y0, x1, y1 in metal)
    assert [(d.drain, d.source) for d in island.devices()] == [("D", "S"), ("D", "S")]


def test_shared_end_is_drawn_once():
    left = prim.unit("l", "S", "D", "G", 3000, 6000)
    right = prim.unit("r", "S", "E", "G", 3000, 6000)
    left.shared_right = right.shared_left = True
    right.x = left.width
    assert left.column_x(2) == right.column_x(0) == left.width
    assert len(right.pins()) == 2 and len(left.pins()) == 3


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


def test_any_number_of_ladders_stack_on_one_gate_net(coarse):
    import dataclasses
    base = tiler.digimos_ladder(coarse)
    ladders = [dataclasses.replace(base, name=f"ladder{k}", tag=f"l{k}_", selected=f"D{k}", termination=f"T{k}",
                                   select=tuple(f"B{k}_{b}" for b in range(5)),
                                   deselect=tuple(f"BB{k}_{b}" for b in range(5))) for k in range(3)]
    ports = ["G", "DUMP", "VCAS", "VSS", "LAW"] + [f"D{k}" for k in range(3)] + [f"T{k}" for k in range(3)]
    placement = tiler.tile("row3", ports, ladders, coarse, "G")
    assert [row.name for row in placement.rows] == ["ladder00", "ladder01", "ladder10", "ladder11", "ladder20",
                                                    "ladder21", "driver"]
    devices = placement.devices()
    for k in range(3):
        own = [d for d in devices if d.island.startswith(f"ladder{k}.") and "dummy" not in d.island]
        assert len(own) == 6 * 2 + 4 * 4 + 4 and {d.gate for d in own} == {"G"}
        assert {d.drain for d in own if ".shunt" in d.island} == {f"l{k}_d{b}" for b in range(5)}


def test_digimos_is_drawn_the_same_from_both_variants(coarse):
    # signoff checks digimos5 in the coarse run only, which holds while both configurations draw it alike
    fine_trim = config.load(Path(__file__).resolve().parent.parent / "configs" / "fine-trim.toml")
    drawings = [draw.layout(tiler.digimos(each), each.kit) for each in (coarse, fine_trim)]
    assert db.LayoutDiff().compare(*drawings)
    netlists = [netlist.subcircuit(tiler.digimos(each), each.kit) for each in (coarse, fine_trim)]
    assert netlists[0] == netlists[1]


def test_drawing_comparison_sees_an_added_shape(coarse):
    placement = tiler.digimos(coarse)
    changed = draw.layout(placement, coarse.kit)
    top = changed.top_cell()
    layer = changed.layer(*coarse.kit.layer("poly"))
    top.shapes(layer).insert(db.Box(0, 0, 150, 150))
    assert not db.LayoutDiff().compare(draw.layout(placement, coarse.kit), changed)
