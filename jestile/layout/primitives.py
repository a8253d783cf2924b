"""Primitives: finger islands (unit, series and parallel groupings, cascode, switch pair, dummy) and the guard ring."""

from dataclasses import dataclass

from .shapes import Shapes, nm

# Layout pitches in nm, chosen above the kit's minimum rules
CONTACT_REGION = 450      # source/drain region between gates
COLUMN_METAL = 320        # met1 over a contact column, wide enough for via1 with 0.085 um all round
CONTACT_LI = 330          # li over licons, 0.08 um beyond each licon
CUT = 170                 # licon and mcon
CUT_PITCH = 360
CUT_END = 60              # diff beyond the first and last licon
VIA = 150
TRACK = 320
TRACK_PITCH = 460
TRACK_INSET = 160         # track centre from the diff edge, so via1 stays inside the column metal
GATE_EXTENSION = 130
COMB_GAP = 300
COMB_HEIGHT = 400
PAD = 400                 # poly pad of a comb
GATE_PAD = 370            # poly pad below a lone gate
GATE_PAD_DROP = 450       # diff bottom to the centre of a lone gate's contact
NPC = 370
IMPLANT_MARGIN = 130
ISLAND_GAP = 400


@dataclass(frozen=True)
class Device:
    name: str
    drain: str
    gate: str
    source: str
    bulk: str
    width: float   # um
    length: float  # um
    island: str


@dataclass
class Pin:
    net: str
    x: int
    y0: int
    y1: int
    kind: str  # "column" or "pad"


@dataclass
class Island:
    """One diffusion strip: terminals nets[0..n] between n gates, with a shared source/drain region."""
    name: str
    nets: list
    gates: list
    finger_width: int   # nm
    length: int         # nm
    role: str
    drain_odd: bool = True
    gate_contact: str = "comb"  # "comb" joins every gate above the strip, "pad" gives each gate its own contact below
    x: int = 0
    y: int = 0
    bulk: str = "VSS"

    def __post_init__(self):
        if len(self.nets) != len(self.gates) + 1:
            raise ValueError(f"{self.name}: {len(self.gates)} gates need {len(self.gates) + 1} terminals")

    @property
    def fingers(self):
        return len(self.gates)

    @property
    def width(self):
        return self.fingers * self.length + (self.fingers + 1) * CONTACT_REGION

    @property
    def height(self):
        return self.finger_width

    def column_x(self, index):
        return self.x + CONTACT_REGION // 2 + index * (self.length + CONTACT_REGION)

    def gate_left(self, index):
        return self.x + CONTACT_REGION + index * (self.length + CONTACT_REGION)

    def gate_x(self, index):
        return self.gate_left(index) + self.length // 2

    def devices(self):
        found = []
        for index, gate in enumerate(self.gates):
            left, right = self.nets[index], self.nets[index + 1]
            drain, source = (right, left) if (index % 2 == 0) == self.drain_odd else (left, right)
            found.append(Device(f"{self.name}.f{index}", drain, gate, source, self.bulk,
                                self.finger_width / 1000, self.length / 1000, self.name))
        return found

    def net_names(self):
        return sorted(set(self.nets) | set(self.gates) | {self.bulk})

    def pins(self):
        found = [Pin(net, self.column_x(index), self.y, self.y + self.height, "column")
                 for index, net in enumerate(self.nets)]
        if self.gate_contact == "pad":
            drop = self.y - GATE_PAD_DROP
            found += [Pin(gate, self.gate_x(index), drop - COLUMN_METAL // 2, drop + COLUMN_METAL // 2, "pad")
                      for index, gate in enumerate(self.gates)]
        return found

    def cut_rows(self):
        """Centres of the licons up a contact column."""
        room = self.height - 2 * CUT_END - CUT
        count = max(1, room // CUT_PITCH + 1)
        span = (count - 1) * CUT_PITCH
        start = self.y + (self.height - span) // 2
        start -= start % 5
        return [start + index * CUT_PITCH for index in range(count)]

    def draw(self, gate_top):
        shapes = Shapes()
        shapes.box("diff", self.x, self.y, self.x + self.width, self.y + self.height)
        cuts = self.cut_rows()

        # contact columns
        for index in range(len(self.nets)):
            x = self.column_x(index)
            for y in cuts:
                shapes.centred("licon", x, y, CUT, CUT)
                shapes.centred("mcon", x, y, CUT, CUT)
            shapes.box("li", x - CONTACT_LI // 2, cuts[0] - CUT // 2 - 80, x - CONTACT_LI // 2 + CONTACT_LI, cuts[-1] + CUT // 2 + 80)
            shapes.box("met1", x - COLUMN_METAL // 2, self.y, x + COLUMN_METAL // 2, self.y + self.height)

        # gates
        for index in range(self.fingers):
            left = self.gate_left(index)
            if self.gate_contact == "comb":
                shapes.box("poly", left, self.y - GATE_EXTENSION, left + self.length, gate_top)
                continue
            centre_x, centre_y = self.gate_x(index), self.y - GATE_PAD_DROP
            pad = max(GATE_PAD, self.length)
            shapes.box("poly", left, centre_y - GATE_PAD // 2, left + self.length, self.y + self.height + GATE_EXTENSION)
            shapes.centred("poly", centre_x, centre_y, pad, GATE_PAD)
            shapes.centred("licon", centre_x, centre_y, CUT, CUT)
            shapes.centred("npc", centre_x, centre_y, NPC, NPC)
            shapes.centred("li", centre_x, centre_y, CONTACT_LI, CONTACT_LI)
            shapes.centred("mcon", centre_x, centre_y, CUT, CUT)
            shapes.centred("met1", centre_x, centre_y, COLUMN_METAL, COLUMN_METAL)
        return shapes


def _alternate(first, second, fingers):
    return [first if index % 2 == 0 else second for index in range(fingers + 1)]


def unit(name, source, drain, gate, finger_width, length, fingers=2, role="shunt"):
    """A ladder unit: fingers of half width sharing their drain."""
    return Island(name, _alternate(source, drain, fingers), [gate] * fingers, finger_width, length, role)


def parallel_group(name, node_a, node_b, gate, finger_width, length, units=2, fingers=2, role="series"):
    """Units side by side between two ladder nodes, sharing diffusion: a series element of the W-2W ladder."""
    return Island(name, _alternate(node_a, node_b, units * fingers), [gate] * (units * fingers), finger_width, length, role)


def series_group(name, node_a, node_b, middle, gate, finger_width, length, fingers=2, role="stacked"):
    """Two units stacked in series through a middle node: half the strength of one unit."""
    return [unit(f"{name}.a", node_a, middle, gate, finger_width, length, fingers, role),
            unit(f"{name}.b", middle, node_b, gate, finger_width, length, fingers, role)]


def cascode(name, source, drain, gate, finger_width, length, units):
    """Weight-scaled cascode: one finger per unit, alternating source and drain."""
    return Island(name, _alternate(source, drain, units), [gate] * units, finger_width, length, "cascode")


def switch_pair(name, common, to_selected, to_dump, select, deselect, finger_width, length):
    """Two switches sharing their source: one steers to the selected output, the other to the dump."""
    return Island(name, [to_selected, common, to_dump], [select, deselect], finger_width, length, "switch",
                  drain_odd=False, gate_contact="pad")


def dummy(name, gate, finger_width, length, rail="VSS"):
    """One finger at a row end with source and drain on the rail, so it conducts nothing."""
    return Island(name, [rail, rail], [gate], finger_width, length, "dummy")


@dataclass
class GuardRing:
    """P+ tap ring around the cell, drawn as abutting tap segments under a continuous li and met1 strap."""
    x0: int
    y0: int
    x1: int
    y1: int
    net: str = "VSS"
    width: int = 500
    segment: int = 10000
    strap: int = 400

    def segments(self):
        """(x0, y0, x1, y1) of each tap segment: bottom and top sides full length, left and right sides between them."""
        pieces = []
        w = self.width

        def split(a, b):
            count = max(1, -(-(b - a) // self.segment))
            edges = [a + (b - a) * index // count for index in range(count + 1)]
            edges = [edge - edge % 5 for edge in edges]
            return list(zip(edges[:-1], edges[1:]))

        for a, b in split(self.x0, self.x1):
            pieces.append((a, self.y0, b, self.y0 + w))
        for a, b in split(self.y0 + w, self.y1 - w):
            pieces.append((self.x1 - w, a, self.x1, b))
        for a, b in reversed(split(self.x0, self.x1)):
            pieces.append((a, self.y1 - w, b, self.y1))
        for a, b in reversed(split(self.y0 + w, self.y1 - w)):
            pieces.append((self.x0, a, self.x0 + w, b))
        return pieces

    def draw(self):
        shapes = Shapes()
        w = self.width
        for a, b, c, d in self.segments():
            shapes.box("tap", a, b, c, d)
            horizontal = (c - a) > (d - b)
            length = (c - a) if horizontal else (d - b)
            count = max(1, (length - 2 * 200 - CUT) // 500 + 1)
            span = (count - 1) * 500
            for k in range(count):
                offset = (length - span) // 2
                offset = offset - offset % 5 + k * 500
                x, y = (a + offset, (b + d) // 2) if horizontal else ((a + c) // 2, b + offset)
                shapes.centred("licon", x, y, CUT, CUT)
                shapes.centred("mcon", x, y, CUT, CUT)

        # implant and straps, as four sides each
        margin = IMPLANT_MARGIN
        for layer, inset, width in (("psdm", -margin, w + 2 * margin), ("li", (w - CONTACT_LI) // 2, CONTACT_LI),
                                    ("met1", (w - self.strap) // 2, self.strap)):
            x0, y0, x1, y1 = self.x0 + inset, self.y0 + inset, self.x1 - inset, self.y1 - inset
            shapes.box(layer, x0, y0, x1, y0 + width)
            shapes.box(layer, x0, y1 - width, x1, y1)
            shapes.box(layer, x0, y0, x0 + width, y1)
            shapes.box(layer, x1 - width, y0, x1, y1)
        return shapes

    def devices(self):
        return []

    def net_names(self):
        return [self.net]

    def pins(self):
        """The met1 strap, one piece a side."""
        inset = (self.width - self.strap) // 2
        x0, y0, x1, y1 = self.x0 + inset, self.y0 + inset, self.x1 - inset, self.y1 - inset
        return [Pin(self.net, x0 + self.strap // 2, y0, y1, "strap"), Pin(self.net, x1 - self.strap // 2, y0, y1, "strap")]

    def metal_inner(self):
        """Inner edges of the met1 strap: (x0, y0, x1, y1)."""
        inset = (self.width - self.strap) // 2 + self.strap
        return self.x0 + inset, self.y0 + inset, self.x1 - inset, self.y1 - inset


@dataclass
class TapStrap:
    """A P+ tap stripe across the cell between two rows, merged with the ring's sides, so no diff lies far from a tap.
    Its li and met1 run only from the ring's left side to metal_end, to stay clear of the spine."""
    x0: int
    y: int
    x1: int
    metal_end: int
    net: str = "VSS"
    width: int = 500
    strap: int = 400

    def draw(self):
        shapes = Shapes()
        w = self.width
        shapes.box("tap", self.x0, self.y, self.x1, self.y + w)
        shapes.box("psdm", self.x0, self.y - IMPLANT_MARGIN, self.x1, self.y + w + IMPLANT_MARGIN)
        centre = self.y + w // 2
        x = self.x0 + w + 300
        while x + 400 <= self.metal_end:
            shapes.centred("licon", x, centre, CUT, CUT)
            shapes.centred("mcon", x, centre, CUT, CUT)
            x += 500
        shapes.box("li", self.x0, centre - CONTACT_LI // 2, self.metal_end, centre - CONTACT_LI // 2 + CONTACT_LI)
        shapes.box("met1", self.x0, centre - self.strap // 2, self.metal_end, centre + self.strap // 2)
        return shapes


__all__ = ["TapStrap", "Device", "Pin", "Island", "GuardRing", "unit", "parallel_group", "series_group", "cascode",
           "switch_pair", "dummy", "nm"]
