"""Places W-2W ladders, their cascodes and switches, and the guard ring, as placement data."""

import math
import re
from dataclasses import dataclass, field

from . import primitives as prim
from .router import route
from .shapes import Shapes, nm

MAX_CASCODE_FINGER = 2.0   # um, the driver row's height


class TilingError(ValueError):
    pass


@dataclass(frozen=True)
class Ladder:
    """One ladder of a cell, its unit and where its branches go."""
    name: str              # island prefix
    tag: str               # prefix of its inner nets
    bits: int
    unit: object           # config.Device
    series_factor: float
    option_width: float    # um; 0 draws no option fingers
    selected: str
    deselected: str
    termination: str
    select: tuple          # switch gate of each switched branch, MSB first
    deselect: tuple
    fixed: int = 0         # MSB branches wired to the selected net without a switch
    spread: bool = False   # series elements split into units placed for gradient cancellation
    trim: tuple = ()       # (width in um, select, deselect) of each trim finger, LSB first, in place of the option

    def option_parts(self):
        """Name suffix, width, select and deselect gate of each option finger of a series element."""
        if self.trim:
            return [(chr(ord("a") + index), width, select, deselect) for index, (width, select, deselect) in
                    enumerate(self.trim)]
        if self.option_width:
            return [("", self.option_width, "LAW", None)]
        return []

    def option_node(self, k, part):
        return f"{self.tag}o{k}{part}"

    def node(self, index):
        """Ladder node index + 1; node 1 is the source rail."""
        return "VSS" if index == 0 else f"{self.tag}n{index + 1}"

    def drain(self, bit):
        return f"{self.tag}d{bit}"


@dataclass
class Row:
    name: str
    islands: list
    kind: str                   # "ladder" or "driver"
    comb: str = None            # "below" or "above": where the gate comb lies (ladder rows)
    y0: int = 0                 # track band
    y1: int = 0
    diff_edge: int = 0          # ladder rows: diff edge on the comb side; driver row: diff bottom
    levels: dict = field(default_factory=dict)
    level_count: int = 0
    segments: list = field(default_factory=list)
    groups: list = field(default_factory=list)    # driver row: (islands, net from the ladder above)
    pitch: int = prim.TRACK_PITCH

    @property
    def diff_height(self):
        return max(island.height for island in self.islands)

    @property
    def left(self):
        return min(island.x for island in self.islands)

    @property
    def right(self):
        return max(island.x + island.width for island in self.islands)

    def columns(self):
        return [pin for island in self.islands for pin in island.pins() if pin.kind == "column"]

    def level_y(self, level):
        return self.y0 + prim.VIA_PAD_LONG // 2 + level * self.pitch


@dataclass
class Placement:
    cell: str
    ports: list
    rows: list
    wires: Shapes
    ring: prim.GuardRing
    gate: str
    source: str = ""
    pins: dict = field(default_factory=dict)   # met3 pin box of each port on the bottom edge
    children: tuple = ()

    @property
    def islands(self):
        return [island for row in self.rows for island in row.islands]

    def devices(self):
        return [device for island in self.islands for device in island.devices()]

    def nets(self):
        found = set(self.ports)
        for device in self.devices():
            found |= {device.drain, device.gate, device.source, device.bulk}
        return sorted(found)

    def bbox(self):
        return self.ring.edge()

    def area_um2(self):
        x0, y0, x1, y1 = self.bbox()
        return (x1 - x0) * (y1 - y0) / 1e6

    def shapes(self):
        shapes = Shapes()
        for island in self.islands:
            shapes.extend(island.draw())
        shapes.extend(self.wires)
        shapes.extend(self.ring.draw())
        shapes.box("boundary", *self.bbox())
        return shapes


# ladder elements

def _finger(config_kit, width):
    return nm(config_kit.snap(width))


def elements(ladder, kit, gate):
    """Shunt, series and option islands of one ladder, keyed by element name."""
    unit, fingers = ladder.unit, ladder.unit.fingers
    finger = _finger(kit, unit.width / fingers)
    series_finger = _finger(kit, unit.width * ladder.series_factor / fingers)
    length = nm(unit.length)
    found = {}
    for index in range(ladder.bits):
        bit = ladder.bits - 1 - index
        found[f"shunt{bit}"] = prim.unit(f"{ladder.name}.shunt{bit}", ladder.node(index), ladder.drain(bit), gate,
                                          finger, length, fingers)
    found["termination"] = prim.unit(f"{ladder.name}.termination", ladder.node(ladder.bits - 1), f"{ladder.tag}dt",
                                     gate, finger, length, fingers, role="termination")
    for k in range(1, ladder.bits):
        low, high = ladder.node(k - 1), ladder.node(k)
        if ladder.spread:
            for part in ("a", "b"):
                found[f"series{k}.{part}"] = prim.unit(f"{ladder.name}.series{k}.{part}", low, high, gate,
                                                       series_finger, length, fingers, role="series")
        else:
            found[f"series{k}"] = prim.parallel_group(f"{ladder.name}.series{k}", low, high, gate, series_finger,
                                                      length, 2, fingers)
        for part, width, _, _ in ladder.option_parts():
            found[f"option{k}{part}"] = prim.Island(f"{ladder.name}.option{k}{part}", [low, ladder.option_node(k, part)],
                                                    [gate], _finger(kit, width), length, "option")
    return found


def ladder_islands(config):
    """The shunt and series islands of the configuration's ladder as the digi-MOS draws it (no option fingers)."""
    ladder = digimos_ladder(config, option=False, spread=False)
    return list(elements(ladder, config.kit, "G").values())


def _halves(items):
    middle = (len(items) + 1) // 2
    return items[:middle], items[middle:]


def row_orders(ladder, found):
    """Element names of the ladder's two rows, left to right."""
    series = [k for k in range(1, ladder.bits)]
    shunts = [f"shunt{bit}" for bit in reversed(range(ladder.bits))] + ["termination"]
    options = [f"option{k}{part}" for k in series for part, _, _, _ in ladder.option_parts()]
    if not ladder.spread:
        order = []
        for index, shunt in enumerate(shunts):
            order.append(shunt)
            if index + 1 < ladder.bits:
                order.append(f"series{index + 1}")
        half = (sum(found[name].fingers for name in order + options) + 1) // 2
        total, split = 0, len(order)
        for index, name in enumerate(order):
            if total + found[name].fingers > half:
                split = index
                break
            total += found[name].fingers
        rows = [order[:split], order[split:]]
        for name in options:
            sizes = [sum(found[item].fingers for item in row) for row in rows]
            rows[sizes.index(min(sizes))].append(name)
        return rows[0], rows[1]

    # Series units in point symmetry between the rows, shunts from the centre outwards by weight.
    first, second = _halves(series)
    top_centre, bottom_centre = [], []
    for index, shunt in enumerate(shunts):
        pair = index // 2
        target = top_centre if index % 2 == 0 else bottom_centre
        if pair == 0:
            target.append(shunt)
        elif (pair % 2 == 1) == (index % 2 == 0):
            target.insert(0, shunt)
        else:
            target.append(shunt)
    low, high = _halves(options)
    top = ([f"series{k}.a" for k in first] + low[:1] + top_centre + low[1:] + [f"series{k}.a" for k in second])
    bottom = ([f"series{k}.b" for k in reversed(second)] + high[:1] + bottom_centre + high[1:] +
              [f"series{k}.b" for k in reversed(first)])
    return top, bottom


def _flippable(island):
    return island.role in ("series", "dummy") and len(set(island.nets)) == 2


def _flip(island):
    a, b = island.nets[0], island.nets[1]
    island.nets = [b if net == a else a for net in island.nets]


def chain(islands, gate, prefix):
    """Abut neighbours of one finger width that meet on one net, flipping series units to make them meet, and put a
    dummy at both ends of the row, on the net of the end it faces."""
    for index in range(1, len(islands)):
        before, here = islands[index - 1], islands[index]
        if before.finger_width != here.finger_width or before.length != here.length:
            continue
        if before.nets[-1] != here.nets[0] and _flippable(here) and before.nets[-1] == here.nets[1]:
            _flip(here)
        if before.nets[-1] != here.nets[0] and _flippable(before) and index == 1 and before.nets[1] == here.nets[0]:
            _flip(before)
        if before.nets[-1] == here.nets[0]:
            before.shared_right = here.shared_left = True
    first, last = islands[0], islands[-1]
    left = prim.dummy(f"{prefix}_left", gate, first.finger_width, first.length, first.nets[0])
    right = prim.dummy(f"{prefix}_right", gate, last.finger_width, last.length, last.nets[-1])
    left.shared_right = first.shared_left = True
    last.shared_right = right.shared_left = True
    return [left] + islands + [right]


def ladder_rows(ladder, kit, gate):
    found = elements(ladder, kit, gate)
    rows = []
    for index, order in enumerate(row_orders(ladder, found)):
        islands = chain([found[name] for name in order], gate, f"{ladder.name}.dummy{index}")
        rows.append(Row(f"{ladder.name}{index}", islands, "ladder", comb="below" if index % 2 == 0 else "above"))
    return rows


# drivers

def cascode_fingers(total_width, kit):
    fingers = max(1, math.ceil(total_width / MAX_CASCODE_FINGER - 1e-9))
    if fingers % 2 and total_width / (fingers + 1) >= kit.nfet_min_width - 1e-9:
        fingers += 1
    width = kit.snap(total_width / fingers)
    if abs(width * fingers - total_width) > 1e-6:
        raise TilingError(f"a cascode of {total_width:g} um does not split into {fingers} fingers on the kit's grid")
    return fingers, width


def driver_groups(ladder, config, driver):
    """Switch pairs and weight-scaled cascodes of each branch, the termination cascode and the option switches, as
    groups of islands with the net by which each group hangs from the ladder above."""
    kit = config.kit
    cascode_length, switch_width, switch_length = nm(config.cascode.length), nm(config.switch.width), nm(config.switch.length)
    groups = []
    for index in range(ladder.bits):
        bit = ladder.bits - 1 - index
        fingers, width = cascode_fingers(config.cascode.width * 2 ** bit, kit)
        if index < ladder.fixed:
            groups.append(([prim.cascode(f"cascode.{driver}bit{bit}", ladder.drain(bit), ladder.selected, "VCAS",
                                         nm(width), cascode_length, fingers)], ladder.drain(bit)))
            continue
        common = f"{ladder.tag}s{bit}"
        switched = index - ladder.fixed
        groups.append(([prim.switch_pair(f"switch.{driver}bit{bit}", common, ladder.selected, ladder.deselected,
                                         ladder.select[switched], ladder.deselect[switched], switch_width, switch_length),
                        prim.cascode(f"cascode.{driver}bit{bit}", ladder.drain(bit), common, "VCAS", nm(width),
                                     cascode_length, fingers)], ladder.drain(bit)))
    fingers, width = cascode_fingers(config.cascode.width, kit)
    groups.append(([prim.cascode(f"cascode.{driver}termination", f"{ladder.tag}dt", ladder.termination, "VCAS",
                                 nm(width), cascode_length, fingers)], f"{ladder.tag}dt"))
    # An option finger joins its upper node through its switch; a trim finger that is off has its drain tied to its
    # source by a second switch, so that it carries nothing and its drain node does not float.
    for k in range(1, ladder.bits):
        for part, _, select, deselect in ladder.option_parts():
            node = ladder.option_node(k, part)
            if deselect is None:
                island = prim.switch(f"option_switch.{driver}{k}", node, ladder.node(k), select, switch_width,
                                     switch_length)
            else:
                island = prim.switch_pair(f"trim_switch.{driver}{k}{part}", node, ladder.node(k), ladder.node(k - 1),
                                          select, deselect, switch_width, switch_length)
            groups.append(([island], node))
    return groups


# cells

def bit_ports(prefix, complement, bits):
    return [f"{prefix}{k}" for k in reversed(range(bits))] + [f"{complement}{k}" for k in reversed(range(bits))]


def digimos_ports(bits):
    return ["D", "DUMP", "T", "G", "VCAS", "VSS"] + bit_ports("B", "BB", bits) + ["LAW"]


def dac5_ports(bits, trim_bits=0):
    return (["IREF", "IOUT", "DUMP", "VCAS", "VSS", "LAW"] + bit_ports("S", "SB", trim_bits) + bit_ports("W", "WB", bits)
            + bit_ports("C", "CB", bits))


def option_width(config, calibration=False):
    """No option finger where the series units are full width already."""
    if config.series_factor >= 1:
        return 0.0
    return config.calibration_option_width if calibration else config.option_width


def digimos_ladder(config, option=True, spread=True):
    return Ladder("ladder", "", config.bits, config.unit, config.series_factor,
                  option_width(config) if option else 0.0, "D", "DUMP", "T",
                  tuple(f"B{k}" for k in reversed(range(config.bits))),
                  tuple(f"BB{k}" for k in reversed(range(config.bits))), spread=spread)


def calibration_ladder(config):
    calibration = config.calibration
    if calibration is None:
        raise TilingError(f"{config.source}: a calibrated DAC needs a [calibration] table")
    fixed = calibration.fixed
    termination = "DUMP" if fixed else "IREF"
    switched = calibration.bits - fixed
    return Ladder("calibration", "cal_", calibration.bits, calibration.unit, config.series_factor,
                  option_width(config, calibration=True), "IREF", "DUMP", termination,
                  tuple(f"C{k}" for k in reversed(range(switched))), tuple(f"CB{k}" for k in reversed(range(switched))),
                  fixed=fixed)


def output_ladder(config):
    trim = ()
    if option_width(config) and config.trim_bits:
        trim = tuple((width, f"S{bit}", f"SB{bit}") for bit, width in enumerate(config.trim_widths))
    return Ladder("output", "out_", config.bits, config.unit, config.series_factor, option_width(config), "IOUT", "DUMP",
                  "DUMP", tuple(f"W{k}" for k in reversed(range(config.bits))),
                  tuple(f"WB{k}" for k in reversed(range(config.bits))), spread=True, trim=trim)


def tile(cell, ports, ladders, config, gate):
    """Ladders stacked two rows each on one gate net, with every driver in one row below them."""
    # the option ports of a cell whose ladders draw no option fingers are left out
    gates = {gate for ladder in ladders for _, _, select, deselect in ladder.option_parts() for gate in (select, deselect)}
    ports = [port for port in ports if not (port == "LAW" or re.fullmatch(r"SB?\d", port)) or port in gates]
    rows, groups = [], []
    for ladder in ladders:
        rows += ladder_rows(ladder, config.kit, gate)
        groups += driver_groups(ladder, config, ladder.name + "_" if len(ladders) > 1 else "")
    rows.append(Row("driver", [island for islands, _ in groups for island in islands], "driver", groups=groups,
                    pitch=prim.DRIVER_TRACK_PITCH))
    wires, ring, pins = route(rows, ports, gate)
    return Placement(cell, ports, rows, wires, ring, gate, str(config.source), pins)


def digimos(config, cell=None):
    """One digi-MOS: the ladder, its cascodes and switch pairs, inside a guard ring."""
    return tile(cell or f"digimos{config.bits}", digimos_ports(config.bits), [digimos_ladder(config)], config, "G")


def dac5(config, cell="dac5"):
    """The calibrated DAC: the output ladder and the calibration ladder on the gate net IREF."""
    return tile(cell, dac5_ports(config.bits, config.trim_bits), [output_ladder(config), calibration_ladder(config)],
                config, "IREF")


CELLS = {"digimos5": digimos, "dac5": dac5}
