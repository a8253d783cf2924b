"""The routed wrapper of a cell: OpenROAD routes every pin from IO pins on the wrapper's far edge against the
committed LEF, and KLayout merges the route with the cell's GDS so that signoff holds the route against the real
layout."""

import argparse
import os
import re
import shutil
import subprocess
import sys
import tempfile
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from .. import config as configs
from .. import kit as kits
from .. import netlist
from ..views import lef as lefs
from . import ring_check, tiler

ROOT = Path(__file__).resolve().parent.parent.parent
SCRIPT = ROOT / "route" / "route.tcl"
TECH_LEF = "libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef"
TRACKS = "libs.tech/openlane/sky130_fd_sc_hd/tracks.info"
LAYER_MAP = "libs.tech/klayout/tech/sky130A.map"
TIMEOUT = 900          # s, for a route that cannot converge; the iteration count bounds it first
ITERATIONS = 16
INSTANCE = "block"

# the wrapper's floorplan, in nm
GCELL = 6900           # OpenROAD's global routing cell on the kit's tracks: 15 li1 pitches
GCELL_CLEARANCE = 1000  # from the cell's bottom edge up to the next global routing cell boundary
SIDE = 10120
ABOVE = 12000
BELOW = 2 * GCELL - GCELL_CLEARANCE
IO_LAYER = "met4"
IO_PITCH = 920         # met4 tracks
IO_OFFSET = 460
IO_SIZE = (300, 600)
IO_MARGIN = 2300       # first and last signal IO pin in from the cell's sides
ROUTING = ("met1", "met2", "met3", "met4", "met5")
SPECIAL_WIDTH = 500
SPECIAL_VIA = "M3M4_PR"
# VSS down the left side and DUMP down the right, each along the bottom on a met3 track of its own
SPECIAL = {"VSS": ("GROUND", "left", 1020), "DUMP": ("POWER", "right", 2380)}
STUB = 1000            # met4 of a special wire ends this far below the cell, where a met3 stub rises into the pin
INTO_PIN = 400


class RouteError(ValueError):
    pass


@dataclass
class Routed:
    """The wrapper as a placement for the netlister: the cell placed once, its ports the wrapper's."""
    block: object

    @property
    def cell(self):
        return f"{self.block.cell}_routed"

    @property
    def ports(self):
        return list(self.block.ports)

    @property
    def source(self):
        return self.block.source

    @property
    def children(self):
        return (self.block,)

    def devices(self):
        return []


@dataclass
class Plan:
    top: str
    cell: str
    width: int
    height: int
    cell_x: int         # the cell's SIZE box, lower left
    cell_y: int
    size: tuple
    io_pins: dict       # port -> x on the top edge
    special: dict       # port -> (use, [(layer, box)], [(x, y)])


def snap(value, pitch=IO_PITCH, offset=IO_OFFSET):
    return offset + pitch * round((value - offset) / pitch)


def pin_bottom(abstract, port):
    """The pin's centre x and its bottom edge, in the cell's own coordinates."""
    shapes = [box for layer, box in abstract.pins[port].shapes if layer == lefs.PIN_LAYER]
    lowest = min(shapes, key=lambda box: box[1])
    return (lowest[0] + lowest[2]) // 2, lowest[1]


def plan(abstract, top):
    """Die, cell position, IO pins and special wires of the wrapper, from the abstract alone."""
    width, height = abstract.size
    bottom = abstract.boundary()[1]
    for name, pin in abstract.pins.items():
        if not any(box[1] == bottom for _, box in pin.shapes):
            raise RouteError(f"the pin {name} of {abstract.macro} does not reach the bottom edge")
    die_width = SIDE + width + SIDE
    die_height = BELOW + height + ABOVE
    to_die = (SIDE + abstract.origin[0], BELOW + abstract.origin[1])

    # signal IO pins spread over the cell's width in the order of the cell's pins
    signals = sorted((port for port in abstract.pins if port not in SPECIAL),
                     key=lambda port: pin_bottom(abstract, port)[0])
    span = width - 2 * IO_MARGIN
    io_pins = {}
    for index, port in enumerate(signals):
        x = snap(SIDE + IO_MARGIN + span * index // max(1, len(signals) - 1))
        if io_pins and x - max(io_pins.values()) < 2 * IO_PITCH:
            raise RouteError(f"{abstract.macro} has too many pins for IO pins two tracks apart")
        io_pins[port] = x

    special = {}
    for port, (use, side, run) in SPECIAL.items():
        if port not in abstract.pins:
            continue
        x_side = snap(IO_PITCH + IO_OFFSET) if side == "left" else snap(die_width - IO_PITCH - IO_OFFSET)
        io_pins[port] = x_side
        x, y = pin_bottom(abstract, port)
        x, y = x + to_die[0], y + to_die[1]
        half = SPECIAL_WIDTH // 2
        boxes = [
            ("met4", (x_side - half, run - half, x_side + half, die_height)),
            ("met3", (min(x_side, x) - half, run - half, max(x_side, x) + half, run + half)),
            ("met4", (x - half, run - half, x + half, y - STUB + half)),
            ("met3", (x - half, y - STUB - half, x + half, y + INTO_PIN)),
        ]
        special[port] = (use, boxes, [(x_side, run), (x, run), (x, y - STUB)])
    return Plan(top, abstract.macro, die_width, die_height, SIDE, BELOW, abstract.size, io_pins, special)


def um(value):
    return f"{value / 1000:g}"


def tracks(path):
    """The kit's standard tracks as (layer, x offset, x pitch, y offset, y pitch) in um."""
    path = Path(path)
    if not path.is_file():
        raise RouteError(f"the kit has no track file at {path}")
    found = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        words = line.split()
        if not words:
            continue
        if len(words) != 4 or words[1] not in ("X", "Y"):
            raise RouteError(f"{path}:{number}: cannot read the track line: {line}")
        try:
            found.setdefault(words[0], {})[words[1]] = (float(words[2]), float(words[3]))
        except ValueError:
            raise RouteError(f"{path}:{number}: cannot read the track line: {line}") from None
    missing = [layer for layer in ("li1",) + ROUTING if set(found.get(layer, {})) != {"X", "Y"}]
    if missing:
        raise RouteError(f"{path} gives no X and Y tracks for {', '.join(missing)}")
    return [(layer, *found[layer]["X"], *found[layer]["Y"]) for layer in ("li1",) + ROUTING]


def verilog(top, cell, ports):
    lines = [f"module {top} ({', '.join(ports)});"]
    lines += [f"  inout {port};" for port in ports]
    lines.append(f"  {cell} {INSTANCE} ({', '.join(f'.{port}({port})' for port in ports)});")
    lines.append("endmodule")
    return "\n".join(lines) + "\n"


def words(items):
    return " ".join(str(item) for item in items)


def tcl_list(items):
    return "{" + words(items) + "}"


def plan_tcl(layout_plan, kit, cell_lef, folder):
    special = []
    for port, (use, boxes, vias) in layout_plan.special.items():
        box_words = [word for layer, box in boxes for word in (layer, *map(um, box))]
        via_words = [word for x, y in vias for word in (SPECIAL_VIA, um(x), um(y))]
        special += [port, use, tcl_list(box_words), tcl_list(via_words)]
    values = {
        "tech_lef": kit.root() / TECH_LEF,
        "cell_lef": Path(cell_lef).resolve(),
        "verilog": folder / "wrapper.v",
        "top": layout_plan.top,
        "die_width": um(layout_plan.width),
        "die_height": um(layout_plan.height),
        "tracks": words(word for row in tracks(kit.root() / TRACKS) for word in row),
        "instance_name": INSTANCE,
        "cell_x": um(layout_plan.cell_x),
        "cell_y": um(layout_plan.cell_y),
        "io_pins": words(word for port, x in layout_plan.io_pins.items() for word in (port, um(x))),
        "io_layer": IO_LAYER,
        "io_size": words(um(value) for value in IO_SIZE),
        "special": words(special),
        "routing_layers": f"{ROUTING[0]}-{ROUTING[-1]}",
        "guide": folder / "route.guide",
        "gcell_clearance": um(GCELL_CLEARANCE),
        "drc_report": folder / "drc.rpt",
        "iterations": ITERATIONS,
        "def": folder / f"{layout_plan.top}.def",
    }
    return "".join(f"set {name} {{{value}}}\n" for name, value in values.items())


VIOLATIONS = re.compile(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.$", re.MULTILINE)
WIRE_LENGTH = re.compile(r"^Total wire length = (\d+(?:\.\d+)?) um\.$", re.MULTILINE)


def summary(log, report):
    """The router's last violation count, its report's count and the wire length, refused when they disagree or
    cannot be read."""
    counts = VIOLATIONS.findall(log)
    lengths = WIRE_LENGTH.findall(log)
    if not counts or not lengths:
        raise RouteError("the router's log gives no violation count or wire length")
    if report is None:
        raise RouteError("the router wrote no violation report")
    listed = len(re.findall(r"^violation type:", report, re.MULTILINE))
    if listed != int(counts[-1]):
        raise RouteError(f"the router's log counts {counts[-1]} violations and its report lists {listed}")
    return int(counts[-1]), float(lengths[-1])


def route(config_path, cell, cell_lef, out):
    """Run OpenROAD on the committed LEF; writes the DEF, the violation report and route.txt into out."""
    config = configs.load(config_path)
    placement = tiler.CELLS[cell](config)
    cell_lef = Path(cell_lef)
    if not cell_lef.is_file():
        raise RouteError(f"no LEF abstract at {cell_lef}")
    abstract = lefs.check(cell_lef.read_text(), placement.cell, placement.ports)
    openroad = shutil.which("openroad")
    if openroad is None:
        raise RouteError("openroad is not installed (not found on PATH)")
    if not SCRIPT.is_file():
        raise RouteError(f"the route script is missing at {SCRIPT}")
    top = Routed(placement).cell
    layout_plan = plan(abstract, top)

    out = Path(out).resolve()
    if out.exists():
        shutil.rmtree(out)
    out.mkdir(parents=True)
    (out / "wrapper.v").write_text(verilog(top, placement.cell, placement.ports))
    (out / "plan.tcl").write_text(plan_tcl(layout_plan, config.kit, cell_lef, out) + f"source {{{SCRIPT}}}\n")
    environment = dict(os.environ, HOME=str(out))
    try:
        result = subprocess.run([openroad, "-no_init", "-no_splash", "-exit", str(out / "plan.tcl")], cwd=out,
                                capture_output=True, text=True, timeout=TIMEOUT, env=environment)
    except subprocess.TimeoutExpired:
        raise RouteError(f"openroad ran for more than {TIMEOUT} s") from None
    log = result.stdout + result.stderr
    (out / "openroad.txt").write_text(log)
    definition = out / f"{top}.def"
    if result.returncode != 0 or not definition.is_file():
        last = [line for line in log.strip().splitlines() if "ERROR" in line or line.startswith("route:")][-3:]
        raise RouteError(f"openroad routed no wrapper for {cell} (exit {result.returncode}): {' / '.join(last)}")
    report = out / "drc.rpt"
    violations, length = summary(log, report.read_text() if report.is_file() else None)
    (out / "route.txt").write_text(f"violations {violations}\nwire_length_um {length:g}\n")
    if violations:
        raise RouteError(f"the route of {top} ends with {violations} violations (see {report})")
    return violations, length


# merge

def component(text, instance, cell):
    """The location of a component placed unturned, in the DEF's database units (nm here)."""
    units = re.search(r"^UNITS DISTANCE MICRONS (\d+) ;$", text, re.MULTILINE)
    pattern = rf"^\s*- {re.escape(instance)} {re.escape(cell)} \+ (?:FIXED|PLACED|FIRM) \( (-?\d+) (-?\d+) \) (\S+) ;"
    found = re.findall(pattern, text, re.MULTILINE)
    if units is None or units.group(1) != "1000":
        raise RouteError("the DEF is not in nanometres (UNITS DISTANCE MICRONS 1000)")
    if len(found) != 1:
        raise RouteError(f"the DEF places {instance} of {cell} {len(found)} times, not once")
    x, y, orientation = found[0]
    if orientation != "N":
        raise RouteError(f"the DEF turns {instance} ({orientation}); the wrapper places it unturned")
    return int(x), int(y)


def merge(config_path, cell, cell_lef, gds, folder, out_gds, out_spice):
    """Read the technology LEF, the cell's LEF and the routed DEF with KLayout, the cell taken from its GDS."""
    config = configs.load(config_path)
    placement = tiler.CELLS[cell](config)
    top = Routed(placement).cell
    definition = Path(folder) / f"{top}.def"
    for path, what in ((definition, "routed DEF"), (Path(cell_lef), "LEF abstract")):
        if not path.is_file():
            raise RouteError(f"no {what} at {path}; run make route first")
    try:
        cell_layout, _ = ring_check.read(gds, placement.cell)
    except ring_check.RingError as error:
        raise RouteError(str(error)) from None
    kit = config.kit
    options = db.LoadLayoutOptions()
    lefdef = options.lefdef_config
    lefdef.map_file = str(kit.root() / LAYER_MAP)
    lefdef.lef_files = [str(kit.root() / TECH_LEF), str(Path(cell_lef).resolve())]
    lefdef.read_lef_with_def = False
    lefdef.macro_layouts = [cell_layout]
    options.lefdef_config = lefdef
    merged = db.Layout()
    try:
        merged.read(str(definition), options)
    except RuntimeError as error:
        raise RouteError(f"KLayout could not read {definition}: {error}") from None
    wrapper = merged.cell(top)
    if wrapper is None:
        raise RouteError(f"{definition} holds no cell {top}")

    # KLayout places the foreign cell at the component's location; LEF puts the cell's own origin at the location
    # plus the macro's ORIGIN, and the pins of the abstract were written in the cell's own coordinates
    location = component(definition.read_text(), INSTANCE, placement.cell)
    origin = lefs.read(Path(cell_lef).read_text()).origin
    instances = [instance for instance in wrapper.each_inst() if instance.cell.name == placement.cell]
    if len(instances) != 1 or instances[0].trans != db.Trans(*location):
        raise RouteError(f"KLayout did not place {placement.cell} once at its component location in {definition}")
    instances[0].trans = db.Trans(location[0] + origin[0], location[1] + origin[1])
    for other in [merged.cell(index) for index in range(merged.cells())]:
        if other is not None and other.name not in (top, placement.cell) and other.is_top():
            other.delete()
    out_gds = Path(out_gds)
    out_gds.parent.mkdir(parents=True, exist_ok=True)
    merged.write(str(out_gds))
    netlist.write(Routed(placement), kit, out_spice)
    return out_gds


# checks of the merged wrapper

def placed(merged, top, cell):
    """The transformation of the one instance of cell in top."""
    instances = [instance for instance in top.each_inst() if instance.cell.name == cell]
    if len(instances) != 1:
        raise RouteError(f"{top.name} places {cell} {len(instances)} times, not once")
    return instances[0].trans


def xor(merged, top, cell, original, original_top):
    """Layers on which the placed cell differs from the signed-off GDS: {(layer, datatype): area in um2}."""
    trans = placed(merged, top, cell)
    child = merged.cell(cell)
    differ = {}
    layers = {(info.layer, info.datatype) for info in (merged.get_info(i) for i in merged.layer_indexes())}
    layers |= {(info.layer, info.datatype) for info in (original.get_info(i) for i in original.layer_indexes())}
    for layer, datatype in sorted(layers):
        here, there = merged.find_layer(layer, datatype), original.find_layer(layer, datatype)
        mine = db.Region(child.begin_shapes_rec(here)).transformed(trans) if here is not None else db.Region()
        theirs = (db.Region(original_top.begin_shapes_rec(there)).transformed(trans) if there is not None
                  else db.Region())
        left = mine ^ theirs
        if not left.is_empty():
            differ[(layer, datatype)] = left.area() / 1e6
    return differ


def route_shapes(merged, top, kit, layers=ROUTING):
    """The wrapper's own metal on each routing layer, without the placed cell."""
    found = {}
    for name in layers:
        index = merged.find_layer(*kit.layer(name))
        if index is not None:
            found[name] = db.Region(top.shapes(index)).merged()
    return found


def over_cell(merged, top, kit, abstract, cell):
    """Route metal inside the cell's boundary that lies on no pin of the cell: {layer: area in um2}."""
    trans = placed(merged, top, cell)
    boundary = db.Region(db.Box(*abstract.boundary())).transformed(trans)
    pins = {}
    for pin in abstract.pins.values():
        for layer, box in pin.shapes:
            pins.setdefault(layer, db.Region()).insert(db.Box(*box))
    found = {}
    for name, metal in route_shapes(merged, top, kit).items():
        left = (metal & boundary) - pins.get(name, db.Region()).transformed(trans)
        if not left.is_empty():
            found[name] = left.area() / 1e6
    return found


def unreached(merged, top, kit, abstract, cell):
    """Pins of the cell that no wire of the wrapper overlaps on the pin's own layer."""
    trans = placed(merged, top, cell)
    shapes = route_shapes(merged, top, kit)
    missing = []
    for name, pin in abstract.pins.items():
        touched = False
        for layer, box in pin.shapes:
            region = db.Region(db.Box(*box)).transformed(trans)
            if not (shapes.get(layer, db.Region()) & region).is_empty():
                touched = True
        if not touched:
            missing.append(name)
    return missing


def check(config_path, cell, cell_lef, gds, routed_gds):
    """Refuse a wrapper whose placed cell differs from the signed-off GDS, whose route crosses the cell beyond its
    pins, or that leaves a pin without a wire."""
    config = configs.load(config_path)
    placement = tiler.CELLS[cell](config)
    cell_lef = Path(cell_lef)
    if not cell_lef.is_file():
        raise RouteError(f"no LEF abstract at {cell_lef}")
    abstract = lefs.read(cell_lef.read_text())
    try:
        original, original_top = ring_check.read(gds, placement.cell)
        merged, top = ring_check.read(routed_gds, Routed(placement).cell)
    except ring_check.RingError as error:
        raise RouteError(str(error)) from None
    problems = []
    differ = xor(merged, top, placement.cell, original, original_top)
    if differ:
        problems.append("the placed cell differs from its GDS on " +
                        ", ".join(f"{layer}/{datatype} ({area:.3f} um2)" for (layer, datatype), area in differ.items()))
    crossing = over_cell(merged, top, config.kit, abstract, placement.cell)
    if crossing:
        problems.append("route metal crosses the cell: " +
                        ", ".join(f"{area:.3f} um2 of {layer}" for layer, area in crossing.items()))
    missing = unreached(merged, top, config.kit, abstract, placement.cell)
    if missing:
        problems.append(f"no wire ends on the pins {', '.join(missing)}")
    return problems


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m jestile.layout.routed", description="the routed wrapper")
    parser.add_argument("step", choices=("route", "merge", "check"))
    parser.add_argument("config")
    parser.add_argument("--cell", required=True, choices=list(tiler.CELLS))
    parser.add_argument("--lef", required=True, help="the committed LEF abstract")
    parser.add_argument("--route", required=True, help="the route's folder")
    parser.add_argument("--gds", help="the cell's GDS (merge, check)")
    parser.add_argument("--out", help="folder of the merged GDS and its netlist (merge, check)")
    args = parser.parse_args(argv)
    try:
        if args.step == "route":
            violations, length = route(args.config, args.cell, args.lef, args.route)
            print(f"route: {args.cell}_routed: {violations} violations, {length:g} um of wire")
            return 0
        if args.gds is None or args.out is None:
            raise RouteError("merge and check need --gds and --out")
        gds = Path(args.out) / "gds" / f"{args.cell}_routed.gds"
        if args.step == "merge":
            merge(args.config, args.cell, args.lef, args.gds, args.route, gds,
                  Path(args.out) / "netlist" / f"{args.cell}_routed.spice")
            print(f"route: {gds}")
            return 0
        problems = check(args.config, args.cell, args.lef, args.gds, gds)
    except (configs.ConfigError, kits.KitError, lefs.LefError, RouteError, ValueError) as error:
        print(f"route: {error}", file=sys.stderr)
        return 2
    if problems:
        for problem in problems:
            print(f"route: {args.cell}_routed: {problem}", file=sys.stderr)
        return 1
    print(f"route: {args.cell}_routed: the placed cell equals its GDS, the route keeps off the cell, "
          f"every pin has a wire")
    return 0


if __name__ == "__main__":
    sys.exit(main())
