"""Pins at the bottom edge, the wired wrapper and the LEF abstract."""

import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from jestile import config, netlist
from jestile.layout import draw, pins, router, tiler, wrapper
from jestile.views import lef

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
        assert holding[0].bottom == placement.ring.y0, label.string
        assert holding[0].top <= placement.ring.y0 + pins.PIN_HEIGHT, label.string


def test_no_label_is_left_inside_the_ring(drawn):
    placement, layout, top, kit = drawn
    for name in ("met1.label", "met2.label"):
        assert texts(layout, top, kit.layer(name)) == []


def test_current_and_supply_pins_are_wide(drawn):
    placement = drawn[0]
    for port, (x0, _, x1, _) in placement.pins.items():
        expected = pins.WIDE_PIN if port in pins.WIDE else pins.MET3_WIDTH
        assert x1 - x0 == expected, port
    assert {"IREF", "IOUT", "DUMP", "VCAS", "VSS"} & set(placement.ports) <= set(pins.WIDE)


def test_bit_pins_hang_under_their_gate_pads(drawn):
    placement = drawn[0]
    pads = [pin for island in placement.rows[-1].islands for pin in island.pins() if pin.kind == "pad"]
    for pad in pads:
        if pad.net != "LAW":
            x0, _, x1, _ = placement.pins[pad.net]
            assert (x0 + x1) // 2 == pad.x, pad.net
    first = min(pad.x for pad in pads if pad.net == "LAW")
    assert sum(placement.pins["LAW"][::2]) // 2 == first


def test_pins_follow_the_driver_row_from_left_to_right():
    # the bit pins of the coarse dac5 in drawn order, read from the placement's gate pads
    placement = tiler.dac5(load("coarse"))
    order = sorted(placement.pins, key=lambda port: placement.pins[port][0])
    assert order.index("C4") < order.index("CB4") < order.index("C1") < order.index("LAW") < order.index("W2")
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


# wrapper

def test_wrapper_wires_every_pin_to_its_bottom_edge():
    block = tiler.dac5(load("coarse"))
    wired = wrapper.Wired(block)
    shapes = wired.shapes()
    bottom = wired.bbox()[1]
    assert bottom == block.bbox()[1] - wrapper.MARGIN
    for port in block.ports:
        x0, y0, x1, _ = block.pins[port]
        assert (x0, bottom, x1, y0 + wrapper.OVERLAP) in shapes.boxes["met3"], port
    assert sorted(label.text for label in shapes.labels) == sorted(block.ports)
    assert {label.y for label in shapes.labels} == {bottom + wrapper.LABEL_LENGTH // 2}


def test_wrapper_refuses_a_block_without_a_pin():
    block = tiler.dac5(load("coarse"))
    del block.pins["W0"]
    with pytest.raises(wrapper.WrapperError, match="no pin for W0"):
        wrapper.Wired(block).shapes()


def test_wrapper_netlist_places_the_cell_by_position():
    configuration = load("coarse")
    block = tiler.digimos(configuration)
    text = netlist.subcircuit(wrapper.Wired(block), configuration.kit)
    assert text.splitlines() == [f".subckt digimos5_wired {' '.join(block.ports)}",
                                 f"X1 {' '.join(block.ports)} digimos5", ".ends digimos5_wired"]


def test_wrapper_layout_places_the_cell_once():
    configuration = load("coarse")
    layout = draw.layout(wrapper.Wired(tiler.dac5(configuration)), configuration.kit)
    top = layout.cell("dac5_wired")
    assert [layout.cell(index).name for index in top.each_child_cell()] == ["dac5"]


# LEF

def committed(variant, cell):
    return (ROOT / "lef" / variant / f"{cell}.lef").read_text()


@pytest.mark.parametrize("variant, cell", VARIANTS)
def test_committed_lef_has_every_port(variant, cell):
    placement = tiler.CELLS[cell](load(variant))
    lef.check(committed(variant, cell), placement.cell, placement.ports)


def test_lef_without_a_pin_fails():
    placement = tiler.dac5(load("coarse"))
    text = committed("coarse", "dac5")
    start = text.index("  PIN W0\n")
    end = text.index("  END W0\n") + len("  END W0\n")
    with pytest.raises(lef.LefError, match="no pin for W0"):
        lef.check(text[:start] + text[end:], "dac5", placement.ports)


def test_lef_of_another_cell_or_with_a_stray_pin_fails():
    placement = tiler.dac5(load("coarse"))
    text = committed("coarse", "dac5")
    with pytest.raises(lef.LefError, match="not dac5"):
        lef.check(text.replace("MACRO dac5", "MACRO dac6"), "dac5", placement.ports)
    with pytest.raises(lef.LefError, match="not ports: W5"):
        lef.check(text.replace("  PIN W4\n", "  PIN W5\n  END W5\n  PIN W4\n", 1), "dac5", placement.ports)
    with pytest.raises(lef.LefError, match="no macro"):
        lef.check("garbled\n", "dac5", placement.ports)


def run_lef(*arguments):
    return subprocess.run([sys.executable, "-m", "jestile.views.lef", *map(str, arguments)], cwd=ROOT,
                          capture_output=True, text=True, timeout=300)


def test_lef_without_a_layout_fails(tmp_path):
    result = run_lef("configs/coarse.toml", tmp_path / "none.gds", "--cell", "dac5", "--out", tmp_path / "dac5.lef")
    assert result.returncode == 1
    assert "no layout at" in result.stderr and "Traceback" not in result.stderr


def test_lef_of_a_garbled_layout_fails(tmp_path):
    garbled = tmp_path / "dac5.gds"
    garbled.write_text("not a layout\n")
    result = run_lef("configs/coarse.toml", garbled, "--cell", "dac5", "--out", tmp_path / "dac5.lef")
    assert result.returncode == 1
    assert "could not be read" in result.stderr and "Traceback" not in result.stderr


def test_lef_of_a_cell_with_an_unlabelled_port_fails(tmp_path):
    configuration = load("coarse")
    layout = draw.layout(tiler.dac5(configuration), configuration.kit)
    top = layout.cell("dac5")
    index = layout.find_layer(*configuration.kit.layer("met3.label"))
    for shape in list(top.shapes(index).each()):
        if shape.text.string == "W0":
            top.shapes(index).erase(shape)
    gds = tmp_path / "dac5.gds"
    layout.write(str(gds))
    result = run_lef("configs/coarse.toml", gds, "--cell", "dac5", "--out", tmp_path / "dac5.lef")
    assert result.returncode == 1
    assert "no met3 pin label for W0" in result.stderr
    assert not (tmp_path / "dac5.lef").exists()


def test_magic_writes_a_pin_for_every_port(tmp_path):
    configuration = load("coarse")
    placement = tiler.digimos(configuration)
    gds = draw.write(placement, configuration.kit, tmp_path / "digimos5.gds")
    result = run_lef("configs/coarse.toml", gds, "--cell", "digimos5", "--out", tmp_path / "digimos5.lef")
    assert result.returncode == 0, result.stderr
    assert lef.pins((tmp_path / "digimos5.lef").read_text()) == placement.ports
