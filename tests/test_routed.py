"""The routed wrapper: its plan, the OpenROAD route of a committed abstract, the merge and its checks."""

import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from jestile import config
from jestile.layout import draw, routed, tiler
from jestile.views import lef

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "configs" / "coarse.toml"
LEF = ROOT / "lef" / "coarse" / "dac5.lef"


def abstract():
    return lef.read(LEF.read_text())


@pytest.fixture(scope="module")
def wrapper(tmp_path_factory):
    """The committed coarse abstract routed, and merged with a freshly drawn layout."""
    folder = tmp_path_factory.mktemp("routed")
    configuration = config.load(CONFIG)
    gds = draw.write(tiler.dac5(configuration), configuration.kit, folder / "gds" / "dac5.gds")
    result = routed.route(CONFIG, "dac5", LEF, folder / "route")
    routed.merge(CONFIG, "dac5", LEF, gds, folder / "route", folder / "gds" / "dac5_routed.gds",
                 folder / "netlist" / "dac5_routed.spice")
    return folder, gds, result


def merged(folder):
    layout = db.Layout()
    layout.read(str(folder / "gds" / "dac5_routed.gds"))
    return layout, layout.cell("dac5_routed")


# plan

def test_plan_puts_every_io_pin_on_the_top_edge_two_tracks_apart_in_the_cell_order():
    cell = abstract()
    layout_plan = routed.plan(cell, "dac5_routed")
    assert sorted(layout_plan.io_pins) == sorted(cell.pins)
    signals = [port for port in sorted(cell.pins, key=lambda port: routed.pin_bottom(cell, port)[0])
               if port not in routed.SPECIAL]
    xs = [layout_plan.io_pins[port] for port in signals]
    assert xs == sorted(xs)
    assert min(b - a for a, b in zip(xs, xs[1:])) >= 2 * routed.IO_PITCH
    assert all((x - routed.IO_OFFSET) % routed.IO_PITCH == 0 for x in layout_plan.io_pins.values())
    # signal pins sit above the cell, so that the short way to each runs over it
    assert layout_plan.cell_x < xs[0] and xs[-1] < layout_plan.cell_x + cell.size[0]


def test_plan_leaves_the_cell_bottom_just_under_a_global_routing_cell_boundary():
    layout_plan = routed.plan(abstract(), "dac5_routed")
    assert (layout_plan.cell_y + routed.GCELL_CLEARANCE) % routed.GCELL == 0
    assert routed.GCELL == 15 * 460


def test_special_wires_run_from_their_io_pin_to_their_pin():
    cell = abstract()
    layout_plan = routed.plan(cell, "dac5_routed")
    to_die = (layout_plan.cell_x + cell.origin[0], layout_plan.cell_y + cell.origin[1])
    for port, side in (("VSS", "left"), ("DUMP", "right")):
        use, boxes, vias = layout_plan.special[port]
        assert use == {"VSS": "GROUND", "DUMP": "POWER"}[port]
        first, last = boxes[0][1], boxes[-1][1]
        assert first[0] < layout_plan.io_pins[port] < first[2] and first[3] == layout_plan.height
        pin = [box for _, box in cell.pins[port].shapes][0]
        pin = (pin[0] + to_die[0], pin[1] + to_die[1], pin[2] + to_die[0], pin[3] + to_die[1])
        assert last[0] >= pin[0] and last[2] <= pin[2] and last[1] < pin[1] < last[3] <= pin[3]
        if side == "left":
            assert layout_plan.io_pins[port] < layout_plan.cell_x
        else:
            assert layout_plan.io_pins[port] > layout_plan.cell_x + cell.size[0]


@pytest.mark.parametrize("order", [0, 1])
def test_pin_bottom_takes_the_lowest_shape_in_either_order(order):
    cell = abstract()
    shapes = [("met3", (100, -15275, 600, -14000)), ("met3", (0, -14000, 800, -13000))]
    cell.pins["IREF"].shapes = shapes if order == 0 else shapes[::-1]
    assert routed.pin_bottom(cell, "IREF") == (350, -15275)


def test_plan_refuses_a_pin_off_the_bottom_edge():
    cell = abstract()
    cell.pins["W0"].shapes = [("met3", (0, -14000, 340, -13000))]
    with pytest.raises(routed.RouteError, match="W0 of dac5 does not reach the bottom edge"):
        routed.plan(cell, "dac5_routed")


# the kit's tracks and the router's report

def test_tracks_are_the_kits(tmp_path):
    configuration = config.load(CONFIG)
    found = routed.tracks(configuration.kit.root() / routed.TRACKS)
    assert found[0] == ("li1", 0.23, 0.46, 0.17, 0.34)
    assert ("met4", 0.46, 0.92, 0.46, 0.92) in found


@pytest.mark.parametrize("text, words", [
    ("li1 X 0.23 0.46\nli1 Y 0.17\n", "cannot read the track line"),
    ("li1 X 0.23 zero\n", "cannot read the track line"),
    ("li1 X 0.23 0.46\nli1 Y 0.17 0.34\n", "no X and Y tracks for met1"),
])
def test_garbled_tracks_fail(tmp_path, text, words):
    path = tmp_path / "tracks.info"
    path.write_text(text)
    with pytest.raises(routed.RouteError, match=words):
        routed.tracks(path)
    with pytest.raises(routed.RouteError, match="no track file"):
        routed.tracks(tmp_path / "none.info")


LOG = ("[INFO DRT-0199]   Number of violations = {first}.\nTotal wire length = 2700 um.\n"
       "[INFO DRT-0199]   Number of violations = {last}.\nTotal wire length = 2689 um.\n")
REPORT = "violation type: Short\n\tsrcs: net:W0\n\tbbox = (1, 2) - (3, 4) on Layer met3\n"


@pytest.mark.parametrize("first, last", [(3, 0), (0, 3)])
def test_summary_takes_the_last_iteration_in_either_order(first, last):
    assert routed.summary(LOG.format(first=first, last=last), REPORT * last) == (last, 2689.0)


def test_summary_refuses_what_it_cannot_read():
    with pytest.raises(routed.RouteError, match="no violation count"):
        routed.summary("garbled\n", "")
    with pytest.raises(routed.RouteError, match="no violation report"):
        routed.summary(LOG.format(first=1, last=0), None)
    with pytest.raises(routed.RouteError, match="counts 1 violations and its report lists 0"):
        routed.summary(LOG.format(first=0, last=1), "")


DEF = "UNITS DISTANCE MICRONS 1000 ;\nCOMPONENTS 1 ;\n    - block dac5 + FIXED ( 10120 12800 ) N ;\nEND COMPONENTS\n"


def test_component_location_is_read_and_a_bad_one_refused():
    assert routed.component(DEF, "block", "dac5") == (10120, 12800)
    with pytest.raises(routed.RouteError, match="not in nanometres"):
        routed.component(DEF.replace("1000", "2000", 1), "block", "dac5")
    with pytest.raises(routed.RouteError, match="2 times"):
        routed.component(DEF + DEF.splitlines()[2] + "\n", "block", "dac5")
    with pytest.raises(routed.RouteError, match="turns block"):
        routed.component(DEF.replace(") N ;", ") FS ;"), "block", "dac5")
    with pytest.raises(routed.RouteError, match="0 times"):
        routed.component(DEF, "block", "digimos5")


# the route of the committed abstract

def test_committed_abstract_routes_without_violations(wrapper):
    folder, gds, (violations, length) = wrapper
    assert violations == 0 and length > 0
    assert (folder / "route" / "route.txt").read_text() == f"violations 0\nwire_length_um {length:g}\n"


def test_merged_wrapper_passes_its_checks(wrapper):
    folder, gds, _ = wrapper
    assert routed.check(CONFIG, "dac5", LEF, gds, folder / "gds" / "dac5_routed.gds") == []


def test_merge_places_the_cell_at_its_location_plus_the_lef_origin(wrapper):
    folder, _, _ = wrapper
    layout, top = merged(folder)
    cell = abstract()
    assert routed.placed(layout, top, "dac5") == db.Trans(routed.SIDE + cell.origin[0], routed.BELOW + cell.origin[1])
    netlist = (folder / "netlist" / "dac5_routed.spice").read_text()
    assert f"X1 {' '.join(cell.pins)} dac5" in netlist


def test_io_pins_are_labelled_on_the_top_edge(wrapper):
    folder, _, _ = wrapper
    layout, top = merged(folder)
    configuration = config.load(CONFIG)
    labels = [shape.text for shape in top.shapes(layout.find_layer(*configuration.kit.layer("met4.label"))).each()
              if shape.is_text()]
    layout_plan = routed.plan(abstract(), "dac5_routed")
    assert sorted(label.string for label in labels) == sorted(abstract().pins)
    for label in labels:
        assert abs(label.x - layout_plan.io_pins[label.string]) <= 5, label.string


def test_a_wire_over_the_cell_is_found(wrapper):
    folder, _, _ = wrapper
    layout, top = merged(folder)
    configuration = config.load(CONFIG)
    trans = routed.placed(layout, top, "dac5")
    top.shapes(layout.layer(*configuration.kit.layer("met5"))).insert(db.Box(0, -5000, 1600, 0).transformed(trans))
    found = routed.over_cell(layout, top, configuration.kit, abstract(), "dac5")
    assert list(found) == ["met5"] and found["met5"] == pytest.approx(1.6 * 5.0)


def test_a_route_beside_its_pins_is_found(wrapper):
    folder, _, _ = wrapper
    layout, top = merged(folder)
    configuration = config.load(CONFIG)
    # the cell where a merge that leaves out the LEF's ORIGIN puts it
    instance = [instance for instance in top.each_inst() if instance.cell.name == "dac5"][0]
    instance.trans = db.Trans(routed.SIDE, routed.BELOW)
    missing = routed.unreached(layout, top, configuration.kit, abstract(), "dac5")
    assert len(missing) > 20


def test_a_placed_cell_that_differs_from_its_gds_is_found(wrapper):
    folder, gds, _ = wrapper
    layout, top = merged(folder)
    original = db.Layout()
    original.read(str(gds))
    configuration = config.load(CONFIG)
    layout.cell("dac5").shapes(layout.layer(*configuration.kit.layer("met2"))).insert(db.Box(0, 0, 500, 200))
    assert routed.xor(layout, top, "dac5", original, original.cell("dac5")) == {(69, 20): pytest.approx(0.1)}


def test_an_abstract_open_above_met2_lets_the_route_cross_the_cell(wrapper, tmp_path):
    folder, gds, _ = wrapper
    (tmp_path / "lef" / "coarse").mkdir(parents=True)
    shutil.copy(LEF, tmp_path / "lef" / "coarse" / "dac5.lef")
    patch = subprocess.run(["patch", "-p1", "-i", str(ROOT / "tests" / "faults" / "abstract_open_coarse.patch")],
                           cwd=tmp_path, capture_output=True, text=True)
    assert patch.returncode == 0, patch.stdout + patch.stderr
    opened = tmp_path / "lef" / "coarse" / "dac5.lef"
    routed.route(CONFIG, "dac5", opened, tmp_path / "route")
    routed.merge(CONFIG, "dac5", opened, gds, tmp_path / "route", tmp_path / "dac5_routed.gds",
                 tmp_path / "dac5_routed.spice")
    problems = routed.check(CONFIG, "dac5", opened, gds, tmp_path / "dac5_routed.gds")
    assert any("route metal crosses the cell" in problem for problem in problems)


# the command

def run_routed(*arguments):
    return subprocess.run([sys.executable, "-m", "jestile.layout.routed", *map(str, arguments)], cwd=ROOT,
                          capture_output=True, text=True, timeout=300)


def test_route_without_an_abstract_fails(tmp_path):
    result = run_routed("route", "configs/coarse.toml", "--cell", "dac5", "--lef", tmp_path / "none.lef",
                        "--route", tmp_path / "route")
    assert result.returncode == 2
    assert "no LEF abstract at" in result.stderr and "Traceback" not in result.stderr


def test_merge_without_a_route_fails(tmp_path):
    result = run_routed("merge", "configs/coarse.toml", "--cell", "dac5", "--lef", LEF, "--route", tmp_path / "none",
                        "--gds", tmp_path / "dac5.gds", "--out", tmp_path)
    assert result.returncode == 2
    assert "run make route first" in result.stderr and "Traceback" not in result.stderr


def test_check_without_a_merged_wrapper_fails(wrapper, tmp_path):
    _, gds, _ = wrapper
    result = run_routed("check", "configs/coarse.toml", "--cell", "dac5", "--lef", LEF, "--route", tmp_path,
                        "--gds", gds, "--out", tmp_path)
    assert result.returncode == 2
    assert "no layout at" in result.stderr and "Traceback" not in result.stderr
