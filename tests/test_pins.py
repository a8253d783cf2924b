"""Pins at the bottom edge."""

from pathlib import Path

import klayout.db as db
import pytest

from jestile import config
from jestile.layout import draw, pins, router, tiler

ROOT = Path(__file__).resolve().parent.parent
VARIANTS = [("coarse", "dac5"), ("coarse", "digimos5"), ("fine-trim", "dac5")]


def load(variant):
    return config.load(ROOT / "configs" / f"{variant}.toml")


def texts(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return []
    return [shape.text for shape in top.shapes(index).each() if shape.is_text()]


@pytest.fixture(params=VARIANTS, ids=[f"{variant}-{cell}" for variant, cell in VARIANTS])
def drawn(request):
    variant, cell = request.param
    configuration = load(variant)
    placement = tiler.CELLS[cell](configuration)
    layout = draw.layout(placement, configuration.kit)
    return placement, layout, layout.cell(placement.cell), configuration.kit


def test_every_port_has_one_met3_pin_on_the_bottom_edge(drawn):
    placement, layout, top, kit = drawn
    labels = texts(layout, top, kit.layer("met3.label"))
    assert sorted(label.string for label in labels) == sorted(placement.ports)
    boxes = [shape.bbox() for shape in top.shapes(layout.find_layer(*kit.layer("met3.pin"))).each()]
    for label in labels:
        holding = [box for box in boxes if box.contains(db.Point(label.x, label.y))]
        assert len(holding) == 1, label.string
        assert holding[0].bottom == placement.bbox()[1], label.string
        assert holding[0].top <= placement.ring.y0 + pins.PIN_HEIGHT, label.string


def test_every_drawn_layer_lies_inside_the_boundary(drawn):
    placement, layout, top, kit = drawn
    box = top.bbox()
    assert (box.left, box.bottom, box.right, box.top) == placement.bbox()
    boundary = db.Region(top.shapes(layout.find_layer(*kit.layer("boundary"))))
    assert boundary.bbox() == box
    # the ring's tap keeps half the kit's tap spacing from the edge, so abutted cells keep all of it
    tap = db.Region(top.shapes(layout.find_layer(*kit.layer("tap")))).bbox()
    assert tap.left - box.left == box.top - tap.top == 135
    assert 2 * 135 >= round(kit.rule("diff_space") * 1000)


def test_no_label_is_left_inside_the_ring(drawn):
    placement, layout, top, kit = drawn
    for name in ("met1.label", "met2.label"):
        assert texts(layout, top, kit.layer(name)) == []


def test_current_and_supply_pins_are_wide(drawn):
    placement = drawn[0]
    for port, (x0, _, x1, _) in placement.pins.items():
        if port == "LAW":
            expected = pins.VIA3_PAD
        elif port.startswith("S"):
            expected = pins.JOIN_STUB
        else:
            expected = pins.WIDE_PIN if port in pins.WIDE else pins.MET3_WIDTH
        assert x1 - x0 == expected, port
    assert {"IREF", "IOUT", "DUMP", "VCAS", "VSS"} & set(placement.ports) <= set(pins.WIDE)


def test_bit_pins_hang_under_their_gate_pads(drawn):
    placement = drawn[0]
    pads = [pin for island in placement.rows[-1].islands for pin in island.pins() if pin.kind == "pad"]
    joined = {pad.net for pad in pads if sum(other.net == pad.net for other in pads) > 1}
    assert joined == {"LAW"} | ({"S0", "S1", "SB0", "SB1"} if placement.cell == "dac5" else set())
    for pad in pads:
        if pad.net not in joined:
            x0, _, x1, _ = placement.pins[pad.net]
            assert (x0 + x1) // 2 == pad.x, pad.net
    for net in joined:
        first = min(pad.x for pad in pads if pad.net == net)
        assert sum(placement.pins[net][::2]) // 2 == first, net


def test_joined_gate_nets_run_in_met4_at_heights_of_their_own(drawn):
    placement, layout, top, kit = drawn
    metal = db.Region(top.shapes(layout.find_layer(*kit.layer("met4")))).merged()
    lines = sorted(metal.each(), key=lambda polygon: polygon.bbox().bottom)
    expected = 5 if placement.cell == "dac5" else 1
    assert len(lines) == expected
    tops = [line.bbox().top for line in lines]
    bottoms = [line.bbox().bottom for line in lines]
    # the kit's met4 spacing of 0.3 um between neighbouring lines
    assert all(upper - lower >= 300 for lower, upper in zip(tops, bottoms[1:]))


def test_pins_follow_the_driver_row_from_left_to_right():
    # the bit pins of the coarse dac5 in drawn order, read from the placement's gate pads
    placement = tiler.dac5(load("coarse"))
    order = sorted(placement.pins, key=lambda port: placement.pins[port][0])
    assert order.index("C4") < order.index("CB4") < order.index("C1") < order.index("S0") < order.index("W2")
    assert order.index("S1") < order.index("LAW") < order.index("VCAS")
    assert order[0] == "VSS"


def test_a_port_without_metal_cannot_be_brought_out():
    configuration = load("coarse")
    ports = tiler.dac5_ports(configuration.bits) + ["NOWHERE"]
    with pytest.raises(router.RoutingError, match="NOWHERE has no place"):
        tiler.tile("dac5", ports, [tiler.output_ladder(configuration), tiler.calibration_ladder(configuration)],
                   configuration, "IREF")


def test_search_refuses_a_drop_onto_another_net():
    ring = tiler.dac5(load("coarse")).ring
    layers = pins.Layers()
    layers.metal3.append(("W0", (900, ring.y0, 1240, ring.y0 + pins.PIN_HEIGHT)))
    # IOUT drops 0.5 um wide: at 1.78 um it comes 0.29 um from the W0 pin, at 1.8 um 0.31 um
    assert pins.search([(1780, -12000, None)], layers, "IOUT", ring) is None
    assert pins.search([(1780, -12000, None), (1800, -12000, None)], layers, "IOUT", ring).x == 1800
    assert pins.search([(1800, -12000, None), (1780, -12000, None)], layers, "IOUT", ring).x == 1800


def test_search_keeps_met2_clear_of_other_nets():
    ring = tiler.dac5(load("coarse")).ring
    layers = pins.Layers()
    layers.add_metal2("DUMP", (0, -12000 + 140 + 140, 5000, -12000 + 140 + 280))
    # the via2 pad reaches 0.14 um above its centre, so a track 0.14 um above that is just clear
    assert pins.search([(2000, -12000, None)], layers, "IOUT", ring) is not None
    layers.add_metal2("DUMP", (0, -12000 + 140 + 135, 5000, -12000 + 140 + 280))
    assert pins.search([(2000, -12000, None)], layers, "IOUT", ring) is None


def test_law_pin_and_its_via3_pad_make_one_rectangle(drawn):
    placement, layout, top, kit = drawn
    metal = db.Region(top.shapes(layout.find_layer(*kit.layer("met3")))).merged()
    x0, y0, x1, _ = placement.pins["LAW"]
    law = metal.interacting(db.Region(db.Box(x0, y0, x1, y0 + 10)))
    assert law.count() == 1 and law.is_box()
    assert law.bbox().width() == pins.VIA3_PAD


def test_every_port_has_a_direction_and_use():
    assert pins.role("VSS") == ("inout", "ground")
    assert pins.role("DUMP") == ("inout", "power")
    assert pins.role("IOUT") == ("output", "analog")
    assert pins.role("IREF") == pins.role("VCAS") == ("input", "analog")
    assert pins.role("WB4") == pins.role("C0") == pins.role("LAW") == ("input", "signal")
    for variant, cell in VARIANTS:
        for port in tiler.CELLS[cell](load(variant)).ports:
            pins.role(port)
    with pytest.raises(pins.PinError, match="W10 has no direction"):
        pins.role("W10")
