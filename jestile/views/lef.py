"""The LEF abstract of a drawn cell: Magic's lef write with the pins' direction and use, then pin shapes and
obstructions rewritten from the layout so that the abstract covers every piece of metal."""

import argparse
import os
import re
import shutil
import subprocess
import sys
import tempfile
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from .. import config as configs
from .. import kit as kits
from ..layout import pins as pin_wiring
from ..layout import ring_check, tiler

ROOT = Path(__file__).resolve().parent.parent.parent
SCRIPT = ROOT / "lef" / "lef.tcl"
TIMEOUT = 300  # s

# LEF layer and the kit's drawing layer; met3 carries the pins
METALS = {"li1": "li", "met1": "met1", "met2": "met2", "met3": "met3", "met4": "met4", "met5": "met5"}
PIN_LAYER = "met3"
NUMBER = r"-?\d+(?:\.\d+)?"
RECT = re.compile(rf"^RECT\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s*;$")
PAIR = re.compile(rf"^({NUMBER})\s+({NUMBER})$")
HEADER = ("VERSION", "NOWIREEXTENSIONATPIN", "DIVIDERCHAR", "BUSBITCHARS")
PIN_STATEMENTS = ("DIRECTION", "USE", "ANTENNAGATEAREA", "ANTENNADIFFAREA", "SHAPE")


class LefError(ValueError):
    pass


@dataclass
class Pin:
    name: str
    direction: str = None
    use: str = None
    shapes: list = field(default_factory=list)   # (layer, (x0, y0, x1, y1)) in nm


@dataclass
class Abstract:
    macro: str
    origin: tuple       # nm
    size: tuple         # nm
    pins: dict
    obstructions: list  # (layer, (x0, y0, x1, y1)) in nm

    def boundary(self):
        """SIZE as a box in the cell's own coordinates."""
        return (-self.origin[0], -self.origin[1], self.size[0] - self.origin[0], self.size[1] - self.origin[1])


def nanometres(text):
    return int(round(float(text) * 1000))


def read(text):
    """Parse one MACRO of a LEF file; any line that is not understood is refused."""
    macro, origin, size, pins, obstructions = None, None, None, {}, []
    pin, layer, section = None, None, None     # section: None, "pin", "port", "obs"
    ended = False
    for number, raw in enumerate(text.splitlines(), start=1):
        line = raw.split("#", 1)[0].strip()
        if not line:
            continue
        words = line.rstrip(";").split()
        head = words[0]

        def refuse(why):
            raise LefError(f"line {number}: {why}: {raw.strip()}")

        if ended:
            if line != "END LIBRARY":
                refuse("text after the macro")
            continue
        if macro is None:
            if head == "MACRO" and len(words) == 2:
                macro = words[1]
            elif head not in HEADER:
                refuse("not a LEF header line")
            continue
        if section in ("port", "obs"):
            if head == "LAYER" and len(words) == 2:
                layer = words[1]
            elif head == "RECT":
                match = RECT.match(line)
                if match is None or layer is None:
                    refuse("cannot read the rectangle")
                box = tuple(nanometres(value) for value in match.groups())
                if box[0] >= box[2] or box[1] >= box[3]:
                    refuse("an empty rectangle")
                (pin.shapes if section == "port" else obstructions).append((layer, box))
            elif line == "END":
                section, layer = ("pin" if section == "port" else None), None
            else:
                refuse("not a port statement" if section == "port" else "not an obstruction statement")
            continue
        if section == "pin":
            if head == "PORT" and len(words) == 1:
                section = "port"
            elif head == "END" and len(words) == 2 and words[1] == pin.name:
                if not pin.shapes:
                    refuse(f"the pin {pin.name} has no port shape")
                section = None
            elif head in PIN_STATEMENTS and line.endswith(";") and len(words) == 2:
                if head == "DIRECTION":
                    pin.direction = words[1].lower()
                elif head == "USE":
                    pin.use = words[1].lower()
            else:
                refuse(f"not a statement of the pin {pin.name}")
            continue
        if head == "PIN" and len(words) == 2:
            if words[1] in pins:
                refuse(f"the pin {words[1]} is listed twice")
            pin = pins[words[1]] = Pin(words[1])
            section = "pin"
        elif head == "OBS" and len(words) == 1:
            section = "obs"
        elif head == "ORIGIN" and line.endswith(";") and PAIR.match(" ".join(words[1:])):
            origin = (nanometres(words[1]), nanometres(words[2]))
        elif head == "SIZE" and line.endswith(";") and len(words) == 4 and words[2] == "BY":
            try:
                size = (nanometres(words[1]), nanometres(words[3]))
            except ValueError:
                refuse("cannot read the size")
        elif head in ("CLASS", "FOREIGN", "SYMMETRY", "SITE") and line.endswith(";"):
            pass
        elif head == "END" and words[1:] == [macro]:
            ended = True
        elif line == "END LIBRARY":
            refuse(f"the LEF ends inside the macro {macro}")
        else:
            refuse("not a macro statement")
    if macro is None:
        raise LefError("the LEF describes no macro")
    if not ended or section is not None:
        raise LefError(f"the LEF ends inside the macro {macro}")
    if size is None or size[0] <= 0 or size[1] <= 0:
        raise LefError(f"the macro {macro} has no positive SIZE")
    return Abstract(macro, origin or (0, 0), size, pins, obstructions)


def pins(text):
    return list(read(text).pins)


def check(text, cell, ports):
    """Refuse a LEF that is not of the cell, lacks a pin of its port list, or gives a pin the wrong direction or
    use."""
    abstract = read(text)
    if abstract.macro != cell:
        raise LefError(f"the LEF describes {abstract.macro}, not {cell}")
    missing = [port for port in ports if port not in abstract.pins]
    if missing:
        raise LefError(f"Magic wrote no pin for {', '.join(missing)} of {cell}")
    extra = [name for name in abstract.pins if name not in ports]
    if extra:
        raise LefError(f"the LEF of {cell} has pins that are not ports: {', '.join(extra)}")
    for port in ports:
        pin = abstract.pins[port]
        if (pin.direction, pin.use) != pin_wiring.role(port):
            raise LefError(f"the pin {port} of {cell} is {pin.direction or 'without direction'} "
                           f"{pin.use or 'without use'}, not {' '.join(pin_wiring.role(port))}")
    return abstract


# the layout's side

def labelled(gds, cell, kit):
    """Texts on the met3 label layer of the cell's top level, with their positions."""
    try:
        layout, top = ring_check.read(gds, cell)
    except ring_check.RingError as error:
        raise LefError(f"{error}; build the layout first with make layout") from None
    index = layout.find_layer(*kit.layer("met3.label"))
    if index is None:
        return {}
    return {shape.text.string: (shape.text.x, shape.text.y) for shape in top.shapes(index).each() if shape.is_text()}


def metal(layout, top, kit, name):
    """The merged metal of one LEF layer, the cell's whole hierarchy flattened."""
    number, datatype = kit.layer(METALS[name])
    index = layout.find_layer(number, datatype)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


def boxes(region):
    """Rectangles that make up a Manhattan region, in a fixed order."""
    found = [polygon.bbox() for polygon in region.decompose_convex_to_region(db.Polygon.PO_horizontal).each()]
    return sorted((box.left, box.bottom, box.right, box.top) for box in found)


def drawn_box(layout, top):
    box = top.bbox()
    return box.left, box.bottom, box.right, box.top


def pin_shapes(layout, top, kit, points):
    """Each port's pin: all of its met3, found from its label."""
    pieces = metal(layout, top, kit, PIN_LAYER)
    shapes = {}
    for port, (x, y) in points.items():
        found = pieces.interacting(db.Region(db.Box(x - 1, y - 1, x + 1, y + 1)))
        if found.is_empty():
            raise LefError(f"the label {port} sits on no met3")
        shapes[port] = boxes(found)
    return shapes


def um(value):
    return f"{value / 1000:.3f}"


def rect(box):
    return f"        RECT {um(box[0])} {um(box[1])} {um(box[2])} {um(box[3])} ;"


def obstructions(boundary, shapes):
    """Every metal layer over the whole boundary, met3 all but the pins."""
    lines = ["  OBS"]
    for name in METALS:
        lines.append(f"      LAYER {name} ;")
        if name != PIN_LAYER:
            lines.append(rect(boundary))
            continue
        free = db.Region(db.Box(*boundary))
        for each in shapes.values():
            for box in each:
                free -= db.Region(db.Box(*box))
        lines.extend(rect(box) for box in boxes(free))
    lines.append("  END")
    return lines


def rewrite(text, layout, top, kit, points):
    """Magic's LEF with each pin's port shapes replaced by the pin's met3 and its obstructions by obstructions over
    the whole cell; refused when a drawn layer lies outside SIZE."""
    abstract = read(text)
    boundary = abstract.boundary()
    if drawn_box(layout, top) != boundary:
        raise LefError(f"the layout of {abstract.macro} spans {tuple(um(v) for v in drawn_box(layout, top))} um, "
                       f"not the boundary {tuple(um(v) for v in boundary)} that SIZE gives")
    shapes = pin_shapes(layout, top, kit, {port: points[port] for port in abstract.pins})
    lines, skipping, pin = [], None, None
    for line in text.splitlines():
        words = line.split()
        if skipping is not None:
            if words == skipping:
                skipping = None
            continue
        if words[:1] == ["PIN"]:
            pin = words[1]
        if words == ["PORT"]:
            lines += [line, f"      LAYER {PIN_LAYER} ;"] + [rect(box) for box in shapes[pin]] + ["    END"]
            skipping = ["END"]
            continue
        if words == ["OBS"]:
            lines += obstructions(boundary, shapes)
            skipping = ["END"]
            continue
        lines.append(line)
    return "\n".join(lines) + "\n"


def uncovered(text, layout, top, kit):
    """Metal of the layout under no PIN and no OBS rectangle of the LEF, by layer: {layer: area in um2}."""
    abstract = read(text)
    cover = {}
    for pin in abstract.pins.values():
        for layer, box in pin.shapes:
            cover.setdefault(layer, db.Region()).insert(db.Box(*box))
    for layer, box in abstract.obstructions:
        cover.setdefault(layer, db.Region()).insert(db.Box(*box))
    found = {}
    for name in METALS:
        left = metal(layout, top, kit, name) - cover.get(name, db.Region())
        if not left.is_empty():
            found[name] = left.area() / 1e6
    return found


def write(gds, cell, ports, out, kit):
    points = labelled(gds, cell, kit)
    unlabelled = [port for port in ports if port not in points]
    if unlabelled:
        raise LefError(f"{cell} has no met3 pin label for {', '.join(unlabelled)} in {gds}")
    magic = shutil.which("magic")
    if magic is None:
        raise LefError("magic is not installed (not found on PATH)")
    rcfile = kit.root() / "libs.tech" / "magic" / f"{kit.name}.magicrc"
    if not rcfile.is_file():
        raise LefError(f"the kit has no Magic start-up file at {rcfile}")
    if not SCRIPT.is_file():
        raise LefError(f"the LEF script is missing at {SCRIPT}")
    roles = " ".join(f"{{{port} {' '.join(pin_wiring.role(port))}}}" for port in ports)

    out = Path(out).resolve()
    out.parent.mkdir(parents=True, exist_ok=True)
    if out.exists():
        out.unlink()
    with tempfile.TemporaryDirectory(prefix="jestile_lef_") as work:
        run = Path(work) / "run.tcl"
        magic_lef = Path(work) / f"{cell}.lef"
        run.write_text(f"set gds {{{Path(gds).resolve()}}}\nset cell {cell}\nset out {{{magic_lef}}}\n"
                       f"set ports {{{roles}}}\nsource {{{SCRIPT}}}\n")
        environment = dict(os.environ, HOME=work)
        try:
            result = subprocess.run([magic, "-dnull", "-noconsole", "-rcfile", str(rcfile), str(run)], cwd=work,
                                    capture_output=True, text=True, timeout=TIMEOUT, env=environment)
        except subprocess.TimeoutExpired:
            raise LefError(f"magic ran for more than {TIMEOUT} s") from None
        if result.returncode != 0 or not magic_lef.is_file():
            last = (result.stdout + result.stderr).strip().splitlines()[-3:]
            raise LefError(f"magic wrote no LEF for {cell} (exit {result.returncode}): {' / '.join(last)}")
        text = magic_lef.read_text()
    check(text, cell, ports)
    layout, top = ring_check.read(gds, cell)
    text = rewrite(text, layout, top, kit, points)
    check(text, cell, ports)
    left = uncovered(text, layout, top, kit)
    if left:
        raise LefError(f"metal of {cell} under no pin or obstruction: "
                       + ", ".join(f"{area:.3f} um2 of {layer}" for layer, area in left.items()))
    out.write_text(text)
    return out


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m jestile.views.lef", description="LEF abstract of a drawn cell")
    parser.add_argument("config")
    parser.add_argument("gds")
    parser.add_argument("--cell", required=True, choices=list(tiler.CELLS))
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)
    try:
        config = configs.load(args.config)
        placement = tiler.CELLS[args.cell](config)
        path = write(args.gds, placement.cell, placement.ports, args.out, config.kit)
    except (configs.ConfigError, kits.KitError, LefError, ValueError) as error:
        print(f"lef: {error}", file=sys.stderr)
        return 1
    print(f"lef: {placement.cell}: {len(placement.ports)} pins in {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
