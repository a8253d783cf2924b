"""Places primitives into ladders and digi-MOS cells, and routes them, as placement data."""

from dataclasses import dataclass, field

from . import primitives as prim
from .primitives import Island, GuardRing
from .router import route
from .shapes import Shapes, nm

ROW_GAP = 500
EDGE = 600
TAP_REACH = 10000     # farthest diff from a tap, inside the kit's 15 um latch-up distance
STRAP_CLEARANCE = 600


@dataclass
class Row:
    name: str
    islands: list
    comb: str = None          # gate net joined above the strip, or None for gates with their own contacts
    y: int = 0
    tracks: dict = field(default_factory=dict)
    over_diff: bool = True

    @property
    def height(self):
        return max(island.height for island in self.islands)

    @property
    def nets(self):
        found = []
        for island in self.islands:
            for net in island.nets:
                if net not in found:
                    found.append(net)
        return found

    @property
    def has_pads(self):
        return any(island.gate_contact == "pad" for island in self.islands)

    def comb_islands(self):
        return [island for island in self.islands if island.gate_contact == "comb"]

    @property
    def left(self):
        return min(island.x for island in self.islands)

    @property
    def right(self):
        return max(island.x + island.width for island in self.islands)

    def comb_y(self):
        return self.y + self.height + prim.COMB_GAP + prim.COMB_HEIGHT // 2

    def gate_top(self):
        if self.comb:
            return self.y + self.height + prim.COMB_GAP + prim.COMB_HEIGHT
        return self.y + self.height + prim.GATE_EXTENSION


@dataclass
class Placement:
    cell: str
    ports: list
    rows: list
    wires: Shapes
    ring: GuardRing
    source: str = ""
    straps: list = field(default_factory=list)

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
        return self.ring.x0, self.ring.y0, self.ring.x1, self.ring.y1

    def area_um2(self):
        x0, y0, x1, y1 = self.bbox()
        return (x1 - x0) * (y1 - y0) / 1e6


def bit_ports(bits):
    return [f"B{k}" for k in reversed(range(bits))] + [f"BB{k}" for k in reversed(range(bits))]


def digimos_ports(bits):
    return ["D", "DUMP", "T", "G", "VCAS", "VSS"] + bit_ports(bits)


def ladder_islands(config, prefix="ladder"):
    """Shunts and series pairs of an N-bit W-2W ladder, from its source node (VSS) to its termination."""
    bits, unit, series = config.bits, config.unit, config.series_unit
    kit = config.kit
    unit_finger, length = nm(kit.snap(unit.finger_width)), nm(unit.length)
    series_finger = nm(kit.snap(series.finger_width))
    nodes = ["VSS"] + [f"n{k}" for k in range(2, bits + 1)]
    islands = []
    for index, node in enumerate(nodes):
        bit = bits - 1 - index
        islands.append(prim.unit(f"{prefix}.shunt{bit}", node, f"d{bit}", "G", unit_finger, length, unit.fingers))
        if index + 1 < len(nodes):
            islands.append(prim.parallel_group(f"{prefix}.series{index + 1}", node, nodes[index + 1], "G",
                                               series_finger, length, 2, unit.fingers))
    islands.append(prim.unit(f"{prefix}.termination", nodes[-1], "dt", "G", unit_finger, length, unit.fingers,
                             role="termination"))
    return islands


def cascode_islands(config, prefix="cascode"):
    width, length = nm(config.cascode.width), nm(config.cascode.length)
    islands = [prim.cascode(f"{prefix}.bit{bit}", f"d{bit}", f"s{bit}", "VCAS", width, length, 2 ** bit)
               for bit in reversed(range(config.bits))]
    islands.append(prim.cascode(f"{prefix}.termination", "dt", "T", "VCAS", width, length, 1))
    return islands


def switch_islands(config, prefix="switch"):
    width, length = nm(config.switch.width), nm(config.switch.length)
    return [prim.switch_pair(f"{prefix}.bit{bit}", f"s{bit}", "D", "DUMP", f"B{bit}", f"BB{bit}", width, length)
            for bit in reversed(range(config.bits))]


def pack(name, islands, capacity, comb, dummies=True):
    """Greedy rows of whole islands, each row at most capacity fingers, with a dummy at both ends."""
    rows, current = [], []
    for island in islands:
        if current and sum(i.fingers for i in current) + island.fingers > capacity:
            rows.append(current)
            current = []
        current.append(island)
    if current:
        rows.append(current)
    built = []
    for index, members in enumerate(rows):
        if dummies:
            height = max(i.height for i in members)
            length = members[0].length
            members = ([prim.dummy(f"{name}{index}.dummy_left", comb, height, length)] + members +
                       [prim.dummy(f"{name}{index}.dummy_right", comb, height, length)])
        built.append(Row(f"{name}{index}", members, comb))
    return built


def place_rows(rows):
    """Islands left to right in each row, rows stacked from the last (bottom) to the first (top).
    Returns the heights of the tap straps put between rows."""
    for row in rows:
        x = EDGE
        for island in row.islands:
            island.x = x
            x += island.width + prim.ISLAND_GAP
    y, last_tap, straps = 0, -EDGE, []
    for row in reversed(rows):
        top = y - row_bottom(row) + row.height
        if top - last_tap > TAP_REACH:
            straps.append(y)
            last_tap = y + 500
            y = last_tap + STRAP_CLEARANCE
        row.y = y - row_bottom(row)
        for island in row.islands:
            island.y = row.y
        y = row.y + row_top(row) + ROW_GAP
    return straps


def track_capacity(row):
    height = min(island.height for island in row.islands)
    if height < prim.TRACK:
        return 0
    return (height - 2 * prim.TRACK_INSET) // prim.TRACK_PITCH + 1


def plan_tracks(row):
    nets = row.nets
    row.over_diff = row.comb is not None and not row.has_pads and len(nets) <= track_capacity(row)
    if row.over_diff:
        row.tracks = {net: row.y + prim.TRACK_INSET + k * prim.TRACK_PITCH for k, net in enumerate(nets)}
    else:
        first = channel_offset(row)
        row.tracks = {net: row.y - first - k * prim.TRACK_PITCH for k, net in enumerate(nets)}


def channel_offset(row):
    return 900 if row.has_pads else 400


def row_bottom(row):
    """Lowest extent below the diff bottom, as a negative offset."""
    if row.over_diff:
        return -prim.GATE_EXTENSION
    return -(channel_offset(row) + (len(row.nets) - 1) * prim.TRACK_PITCH + prim.TRACK // 2)


def row_top(row):
    return row.gate_top() - row.y


def digimos(config, cell=None):
    """One digi-MOS: the ladder, its weight-scaled cascodes and switch pairs, inside a guard ring."""
    cell = cell or f"digimos{config.bits}"
    drivers = pack("driver", cascode_islands(config), config.cascode_row_fingers, "VCAS")
    drivers[-1].islands[:0] = switch_islands(config)
    rows = pack("ladder", ladder_islands(config), config.ladder_row_fingers, "G") + drivers
    for row in rows:
        row.y = 0
        for island in row.islands:
            island.y = 0
        plan_tracks(row)
    strap_heights = place_rows(rows)
    for row in rows:
        plan_tracks(row)
    ports = digimos_ports(config.bits)
    wires, ring = route(rows, ports)
    metal_end = max(row.right for row in rows) + 500
    straps = [prim.TapStrap(ring.x0, y, ring.x1, metal_end) for y in strap_heights]
    return Placement(cell, ports, rows, wires, ring, str(config.source), straps)
