"""The LEF abstracts: pin direction and use, metal under a pin or obstruction, the boundary."""

import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from jestile import config
from jestile.layout import draw, pins, tiler
from jestile.views import lef

ROOT = Path(__file__).resolve().parent.parent
VARIANTS = [("coarse", "dac5"), ("coarse", "digimos5"), ("fine-trim", "dac5")]


def load(variant):
    return config.load(ROOT / "configs" / f"{variant}.toml")


def committed(variant, cell):
    return (ROOT / "lef" / variant / f"{cell}.lef").read_text()


def drawn(variant, cell):
    configuration = load(variant)
    placement = tiler.CELLS[cell](configuration)
    layout = draw.layout(placement, configuration.kit)
    return placement, layout, layout.cell(placement.cell), configuration.kit


# the committed abstracts

@pytest.mark.parametrize("variant, cell", VARIANTS)
def test_committed_lef_has_every_port_with_its_direction_and_use(variant, cell):
    placement = tiler.CELLS[cell](load(variant))
    abstract = lef.check(committed(variant, cell), placement.cell, placement.ports)
    for port in placement.ports:
        assert (abstract.pins[port].direction, abstract.pins[port].use) == pins.role(port)
    assert (abstract.pins["VSS"].direction, abstract.pins["VSS"].use) == ("inout", "ground")


@pytest.mark.parametrize("variant, cell", VARIANTS)
def test_committed_lef_covers_every_piece_of_metal(variant, cell):
    placement, layout, top, kit = drawn(variant, cell)
    assert lef.uncovered(committed(variant, cell), layout, top, kit) == {}


@pytest.mark.parametrize("variant, cell", VARIANTS)
def test_committed_lef_obstructs_every_metal_over_the_whole_cell(variant, cell):
    placement = tiler.CELLS[cell](load(variant))
    abstract = lef.read(committed(variant, cell))
    assert abstract.boundary() == placement.bbox()
    whole = db.Region(db.Box(*abstract.boundary()))
    pin_metal = db.Region()
    for pin in abstract.pins.values():
        for layer, box in pin.shapes:
            assert layer == "met3"
            pin_metal.insert(db.Box(*box))
    for layer in lef.METALS:
        obstructed = db.Region()
        for name, box in abstract.obstructions:
            if name == layer:
                obstructed.insert(db.Box(*box))
        # on met3 the obstruction meets the pins, leaving no gap beside them
        expected = whole - pin_metal if layer == "met3" else whole
        assert (obstructed ^ expected).is_empty(), layer


@pytest.mark.parametrize("variant, cell", VARIANTS)
def test_every_pin_touches_the_bottom_edge(variant, cell):
    abstract = lef.read(committed(variant, cell))
    bottom = abstract.boundary()[1]
    for name, pin in abstract.pins.items():
        assert min(box[1] for _, box in pin.shapes) == bottom, name


@pytest.mark.parametrize("variant, cell", VARIANTS)
def test_every_pin_covers_all_of_its_met3(variant, cell):
    placement, layout, top, kit = drawn(variant, cell)
    abstract = lef.read(committed(variant, cell))
    metal = lef.metal(layout, top, kit, "met3")
    for name, pin in abstract.pins.items():
        shapes = db.Region([db.Box(*box) for _, box in pin.shapes])
        x0, y0, x1, y1 = placement.pins[name]
        net = metal.interacting(db.Region(db.Box(x0, y0, x1, y1)))
        assert (net ^ shapes).is_empty(), name


# planted faults of an abstract

def test_metal_left_outside_every_pin_and_obstruction_is_found():
    placement, layout, top, kit = drawn("coarse", "dac5")
    text = committed("coarse", "dac5")
    # met3 hanging below the LAW pin, out of the boundary
    x0, y0, x1, _ = placement.pins["LAW"]
    top.shapes(layout.layer(*kit.layer("met3"))).insert(db.Box(x0, y0 - 300, x1, y0))
    # a piece just outside the boundary
    bx0, by0, _, _ = placement.bbox()
    top.shapes(layout.layer(*kit.layer("met1"))).insert(db.Box(bx0 - 200, by0, bx0, by0 + 400))
    found = lef.uncovered(text, layout, top, kit)
    assert set(found) == {"met1", "met3"}
    assert found["met1"] == pytest.approx(0.08)
    assert found["met3"] == pytest.approx(0.15)


def test_metal_under_a_cut_back_obstruction_is_found():
    placement, layout, top, kit = drawn("coarse", "dac5")
    text = committed("coarse", "dac5")
    start = text.index("      LAYER met4 ;\n")
    end = text.index("      LAYER met5 ;\n")
    found = lef.uncovered(text[:start] + text[end:], layout, top, kit)
    assert list(found) == ["met4"] and found["met4"] > 0


def test_lef_pin_without_a_port_shape_fails():
    text = committed("coarse", "dac5")
    start = text.index("  PIN W0\n")
    end = text.index("  END W0\n")
    stripped = text[:start] + "  PIN W0\n    DIRECTION INPUT ;\n    USE SIGNAL ;\n" + text[end:]
    with pytest.raises(lef.LefError, match="W0 has no port shape"):
        lef.read(stripped)


def test_lef_pin_listed_twice_fails():
    text = committed("coarse", "dac5")
    start = text.index("  PIN W0\n")
    end = text.index("  END W0\n") + len("  END W0\n")
    with pytest.raises(lef.LefError, match="W0 is listed twice"):
        lef.read(text[:end] + text[start:end] + text[end:])


def size_line(text):
    [line] = re.findall(r"(?m)^  SIZE .*;$", text)
    return line.strip()


@pytest.mark.parametrize("size", ["SIZE 0 BY 0 ;", "SIZE 119.405 BY 0 ;", "SIZE -1 BY 16.31 ;"])
def test_lef_without_a_positive_size_fails(size):
    text = committed("coarse", "dac5")
    text = text.replace(size_line(text), size)
    with pytest.raises(lef.LefError, match="no positive SIZE"):
        lef.read(text)


def test_lef_without_a_size_fails():
    text = committed("coarse", "dac5")
    text = text.replace(f"  {size_line(text)}\n", "")
    with pytest.raises(lef.LefError, match="no positive SIZE"):
        lef.read(text)


def first_rect(text):
    return re.search(r"(?m)^        RECT (\S+) (\S+) (\S+) (\S+) ;$", text)


def test_rectangle_without_a_corner_or_turned_inside_out_fails():
    text = committed("coarse", "dac5")
    found = first_rect(text)
    x0, y0, x1, y1 = found.groups()
    with pytest.raises(lef.LefError, match="cannot read the rectangle"):
        lef.read(text.replace(found[0], f"        RECT {x0} {y0} {x1} ;", 1))
    with pytest.raises(lef.LefError, match="an empty rectangle"):
        lef.read(text.replace(found[0], f"        RECT {x1} {y0} {x0} {y1} ;", 1))


@pytest.mark.parametrize("old, new, words", [
    ("    USE ANALOG ;\n", "    USE ANALOG ;\n    CAPACITANCE 1 ;\n", "not a statement of the pin IREF"),
    ("END dac5\n", "", "ends inside the macro"),
    ("  CLASS BLOCK ;\n", "  CLASS BLOCK ;\n  GARBLED\n", "not a macro statement"),
])
def test_garbled_lef_fails(old, new, words):
    text = committed("coarse", "dac5")
    assert old in text
    with pytest.raises(lef.LefError, match=words):
        lef.read(text.replace(old, new, 1))


def test_lef_with_a_wrong_direction_or_use_fails():
    placement = tiler.dac5(load("coarse"))
    text = committed("coarse", "dac5")
    start = text.index("  PIN VSS\n")
    for old, new, words in (("USE GROUND", "USE SIGNAL", "VSS of dac5 is inout signal, not inout ground"),
                            ("DIRECTION INOUT", "DIRECTION INPUT", "VSS of dac5 is input ground, not inout ground")):
        changed = text[:start] + text[start:].replace(old, new, 1)
        with pytest.raises(lef.LefError, match=words):
            lef.check(changed, "dac5", placement.ports)
    dropped = text[:start] + text[start:].replace("    USE GROUND ;\n", "", 1)
    with pytest.raises(lef.LefError, match="without use"):
        lef.check(dropped, "dac5", placement.ports)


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
        lef.check(text.replace("MACRO dac5", "MACRO dac6").replace("END dac5", "END dac6"), "dac5", placement.ports)
    stray = text.replace("  PIN W4\n", "  PIN W5\n    PORT\n      LAYER met3 ;\n        RECT 0 0 1 1 ;\n    END\n"
                                       "  END W5\n  PIN W4\n", 1)
    with pytest.raises(lef.LefError, match="not ports: W5"):
        lef.check(stray, "dac5", placement.ports)
    with pytest.raises(lef.LefError, match="not a LEF header line"):
        lef.check("garbled\n", "dac5", placement.ports)
    with pytest.raises(lef.LefError, match="no macro"):
        lef.check("VERSION 5.7 ;\n", "dac5", placement.ports)


def test_rewrite_refuses_a_layer_outside_the_boundary():
    placement, layout, top, kit = drawn("coarse", "dac5")
    x0, y0, _, _ = placement.bbox()
    top.shapes(layout.layer(*kit.layer("psdm"))).insert(db.Box(x0 - 5, y0, x0 + 400, y0 + 400))
    points = {port: ((box[0] + box[2]) // 2, (box[1] + box[3]) // 2) for port, box in placement.pins.items()}
    with pytest.raises(lef.LefError, match="not the boundary"):
        lef.rewrite(committed("coarse", "dac5"), layout, top, kit, points)


# the command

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
    placement, layout, top, kit = drawn("coarse", "dac5")
    index = layout.find_layer(*kit.layer("met3.label"))
    for shape in list(top.shapes(index).each()):
        if shape.text.string == "W0":
            top.shapes(index).erase(shape)
    gds = tmp_path / "dac5.gds"
    layout.write(str(gds))
    result = run_lef("configs/coarse.toml", gds, "--cell", "dac5", "--out", tmp_path / "dac5.lef")
    assert result.returncode == 1
    assert "no met3 pin label for W0" in result.stderr
    assert not (tmp_path / "dac5.lef").exists()


def test_lef_of_a_layout_with_stray_metal_fails(tmp_path):
    placement, layout, top, kit = drawn("coarse", "digimos5")
    x0, y0, x1, y1 = placement.bbox()
    top.shapes(layout.layer(*kit.layer("met4"))).insert(db.Box(x1 - 300, y1, x1, y1 + 300))
    gds = tmp_path / "digimos5.gds"
    layout.write(str(gds))
    result = run_lef("configs/coarse.toml", gds, "--cell", "digimos5", "--out", tmp_path / "digimos5.lef")
    assert result.returncode == 1
    assert "not the boundary" in result.stderr
    assert not (tmp_path / "digimos5.lef").exists()


def test_magic_writes_the_committed_abstract(tmp_path):
    configuration = load("coarse")
    placement = tiler.digimos(configuration)
    gds = draw.write(placement, configuration.kit, tmp_path / "digimos5.gds")
    result = run_lef("configs/coarse.toml", gds, "--cell", "digimos5", "--out", tmp_path / "digimos5.lef")
    assert result.returncode == 0, result.stderr
    assert lef.pins((tmp_path / "digimos5.lef").read_text()) == placement.ports
    assert (tmp_path / "digimos5.lef").read_text() == committed("coarse", "digimos5")
