"""Every port brought to the cell's bottom edge as a met3 pin over the guard ring."""

import re
from dataclasses import dataclass, field

import klayout.db as db

from . import primitives as prim

# Sizes in nm, at the kit's rules: via2 0.2 with met2 0.04 (0.085 on two opposite sides) and met3 0.065 around it;
# via3 0.2 with met3 0.06 (0.09) and met4 0.065 around it.
VIA2 = 200
VIA2_PAD_LONG = 370
VIA2_PAD_SHORT = 280
VIA3 = 200
VIA3_PAD = 500          # met3 area 0.25 um2, over the kit's 0.24
MET2_SPACE = 140
MET3_SPACE = 300
MET3_WIDTH = 340          # a signal pin, wide enough to enclose its via2
WIDE_PIN = 500            # current and supply pins
PIN_HEIGHT = 750          # from the ring's outer edge; with the cell's edge below it a signal pin has 0.30 um2
LAW_LINE = 400            # met4 line of a joined gate net
JOIN_PITCH = 700          # between the met4 lines of joined gate nets
JOIN_STUB = 380           # met3 from a pad's via2 up to its via3, 0.06 um around the via3 and 0.09 on two sides
WIDE = ("IREF", "IOUT", "D", "DUMP", "VCAS", "VSS", "G", "T")

# direction and use of the current, bias and supply ports in the abstract; every other port is a digital input
ANALOG = {
    "VSS": ("inout", "ground"),
    "DUMP": ("inout", "power"),
    "IOUT": ("output", "analog"),
    "D": ("output", "analog"),
    "T": ("output", "analog"),
    "IREF": ("input", "analog"),
    "G": ("input", "analog"),
    "VCAS": ("input", "analog"),
}
DIGITAL = re.compile(r"^(W|WB|C|CB|B|BB|S|SB)\d$|^LAW$")
STEP = 20
JOG = 3000                # nm, the farthest a via2 is moved aside from a column in met2


class PinError(ValueError):
    pass


@dataclass
class Exit:
    """Where a net leaves its own metal for a met3 drop: a via2 on met2 at (x, y), and a via1 at (via1, y) with a
    met2 jog to the via2 when met1 carries the net there."""
    net: str
    x: int
    y: int
    via1: int = None


@dataclass
class Layers:
    """Drawn metal by net, for the clearance checks of the pin wiring."""
    metal2: dict = field(default_factory=dict)
    metal3: list = field(default_factory=list)    # (net, box)
    via2: list = field(default_factory=list)

    def add_metal2(self, net, box):
        self.metal2.setdefault(net, []).append(box)

    def metal2_clear(self, net, box):
        grown = db.Box(box[0] - MET2_SPACE + 1, box[1] - MET2_SPACE + 1, box[2] + MET2_SPACE - 1, box[3] + MET2_SPACE - 1)
        for other, boxes in self.metal2.items():
            if other != net and any(grown.overlaps(db.Box(*each)) for each in boxes):
                return False
        return True

    def metal3_clear(self, net, box):
        grown = db.Box(box[0] - MET3_SPACE + 1, box[1] - MET3_SPACE + 1, box[2] + MET3_SPACE - 1, box[3] + MET3_SPACE - 1)
        return not any(other != net and grown.overlaps(db.Box(*each)) for other, each in self.metal3)

    def via2_clear(self, x, y):
        return all(abs(x - vx) >= VIA2 + 200 or abs(y - vy) >= VIA2 + 200 for vx, vy in self.via2)


def role(port):
    """(direction, use) of a port as the abstract gives them."""
    if port in ANALOG:
        return ANALOG[port]
    if DIGITAL.match(port):
        return "input", "signal"
    raise PinError(f"the port {port} has no direction or use")


def centred(x, y, width, height):
    return (x - width // 2, y - height // 2, x - width // 2 + width, y - height // 2 + height)


def pin_width(net):
    return WIDE_PIN if net in WIDE else MET3_WIDTH


def bottom(ring):
    return ring.edge()[1]


def drop_box(net, x, top, ring):
    width = pin_width(net)
    return (x - width // 2, bottom(ring), x - width // 2 + width, top)


def jog(x, y, via1):
    """The met2 under a via2 at (x, y), reaching a via1 at (via1, y) when there is one."""
    left, right = (x, x) if via1 is None else (min(x, via1), max(x, via1))
    return (left - VIA2_PAD_LONG // 2, y - VIA2_PAD_SHORT // 2, right + VIA2_PAD_LONG // 2, y + VIA2_PAD_SHORT // 2)


def draw_via2(wires, layers, net, x, y, via1=None):
    pad2 = jog(x, y, via1)
    wires.box("met2", *pad2)
    layers.add_metal2(net, pad2)
    if via1 is not None:
        wires.centred("via", via1, y, prim.VIA, prim.VIA)
    wires.centred("via2", x, y, VIA2, VIA2)
    layers.via2.append((x, y))


def drop_top(y):
    """Top of a met3 drop whose via2 sits at y: the via2 enclosed by 0.065 um."""
    return y + VIA2 // 2 + 65


def fits(layers, net, x, y, via1, ring, top):
    """Whether a via2 at (x, y), its met2 and a met3 drop from it to the ring can be drawn without coming near
    another net."""
    if x % 5 or y % 5 or not layers.via2_clear(x, y):
        return False
    if not layers.metal2_clear(net, jog(x, y, via1)):
        return False
    return layers.metal3_clear(net, drop_box(net, x, top, ring))


def search(candidates, layers, net, ring, top=drop_top):
    for x, y, via1 in candidates:
        if fits(layers, net, x, y, via1, ring, top(y)):
            return Exit(net, x, y, via1)
    return None


def along(x0, x1, y, via1):
    """Points on a horizontal stretch of the net's metal, from its middle outwards."""
    middle = (x0 + x1) // 2
    middle -= middle % 5
    for distance in range(0, max(middle - x0, x1 - middle) + 1, STEP):
        for x in (middle - distance, middle + distance):
            if x0 + VIA2_PAD_LONG // 2 <= x <= x1 - VIA2_PAD_LONG // 2:
                yield x, y, via1


def track_candidates(driver, net):
    for left, right, name in driver.segments:
        if name == net:
            yield from along(left, right, driver.level_y(driver.levels[net]), None)


def column_candidates(driver, net):
    """A via1 on a met1 column of the net, from its top down, with the via2 on it or jogged aside in met2."""
    for offset in range(0, JOG + 1, STEP):
        for pin in driver.columns():
            if pin.net != net:
                continue
            for y in range(pin.y1 - VIA2_PAD_SHORT // 2 - 5, pin.y0 + VIA2_PAD_SHORT // 2, -STEP):
                for x in sorted({pin.x + offset, pin.x - offset}):
                    yield x, y - y % 5, pin.x


def bring_out(wires, layers, rows, ring, ports, contacts):
    """Draw a met3 pin on the bottom ring side for every port, and label it there.

    contacts maps a net to met1 contact points (x, y) that may carry a stacked via1 and via2 (the spine's gate
    contact, the cascode comb's VCAS contact). Returns the pin boxes by port.
    """
    driver = rows[-1]
    pads = [pin for island in driver.islands for pin in island.pins() if pin.kind == "pad"]
    pad_y = {pin.net: (pin.y0 + pin.y1) // 2 for pin in pads}
    ring_y = ring.y0 + ring.width // 2
    pins = {}

    # Gate nets with several pads (LAW, and the trim word's S and SB) are joined in met4 above the pads, one line
    # a net at its own height; LAW's line runs at the pads' own height.
    joined = sorted({pin.net for pin in pads if sum(other.net == pin.net for other in pads) > 1},
                    key=lambda net: (net != "LAW", net))

    # gate pads: a met2 stub down over the ring's met1 strap to a via2 under the pin
    for pin in pads:
        if pin.net in joined:
            continue
        y = (pin.y0 + pin.y1) // 2
        wires.centred("via", pin.x, y, prim.VIA, prim.VIA)
        stub = (pin.x - VIA2_PAD_SHORT // 2, ring_y - VIA2_PAD_LONG // 2, pin.x + VIA2_PAD_SHORT // 2,
                y + prim.VIA_PAD_LONG // 2)
        wires.box("met2", *stub)
        layers.add_metal2(pin.net, stub)
        wires.centred("via2", pin.x, ring_y, VIA2, VIA2)
        layers.via2.append((pin.x, ring_y))
        box = (pin.x - MET3_WIDTH // 2, bottom(ring), pin.x + MET3_WIDTH // 2, ring.y0 + PIN_HEIGHT)
        wires.box("met3", *box)
        pins.setdefault(pin.net, box)
        layers.metal3.append((pin.net, box))

    # joined nets: a via stack on each pad up to the net's met4 line; the pin hangs from the first pad, one
    # rectangle of met3 from the bottom edge up through its via3
    for level, net in enumerate(joined):
        xs = sorted(pin.x for pin in pads if pin.net == net)
        y = pad_y[net]
        line = y + level * JOIN_PITCH
        width = VIA3_PAD if level == 0 else JOIN_STUB
        for x in xs:
            wires.centred("via", x, y, prim.VIA, prim.VIA)
            pad2 = centred(x, y, VIA2_PAD_SHORT, VIA2_PAD_LONG)
            wires.box("met2", *pad2)
            layers.add_metal2(net, pad2)
            wires.centred("via2", x, y, VIA2, VIA2)
            layers.via2.append((x, y))
            top = line + width // 2
            low = bottom(ring) if x == xs[0] else y - width // 2
            metal = (x - width // 2, low, x - width // 2 + width, top)
            wires.box("met3", *metal)
            layers.metal3.append((net, metal))
            wires.centred("via3", x, line, VIA3, VIA3)
        wires.box("met4", xs[0] - width // 2, line - LAW_LINE // 2, xs[-1] - width // 2 + width, line + LAW_LINE // 2)
        pins[net] = (xs[0] - width // 2, bottom(ring), xs[0] - width // 2 + width, ring.y0 + PIN_HEIGHT)

    # every other port: a via2 on its own metal and a met3 drop to the bottom edge
    for net in ports:
        if net in pins or net == "VSS":
            continue
        candidates = list(track_candidates(driver, net)) + list(column_candidates(driver, net))
        candidates += [(x, y, x) for x, y in contacts.get(net, [])]
        found = search(candidates, layers, net, ring)
        if found is None:
            raise PinError(f"the port {net} has no place for a via2 with a free met3 drop to the bottom edge")
        draw_via2(wires, layers, net, found.x, found.y, found.via1)
        box = drop_box(net, found.x, drop_top(found.y), ring)
        wires.box("met3", *box)
        layers.metal3.append((net, box))
        pins[net] = (box[0], bottom(ring), box[2], ring.y0 + PIN_HEIGHT)

    # the rail last: a via stack on the ring's bottom strap, wherever the other pins leave room
    if "VSS" in ports:
        candidates = ((x, ring_y, x) for x in range(ring.x0 + 1000, ring.x1 - 1000, STEP))
        found = search(candidates, layers, "VSS", ring, top=lambda y: ring.y0 + PIN_HEIGHT)
        if found is None:
            raise PinError("no place on the bottom ring side for the VSS pin")
        draw_via2(wires, layers, "VSS", found.x, found.y, found.x)
        box = drop_box("VSS", found.x, ring.y0 + PIN_HEIGHT, ring)
        wires.box("met3", *box)
        layers.metal3.append(("VSS", box))
        pins["VSS"] = box

    for net in ports:
        x0, y0, x1, y1 = pins[net]
        wires.box("met3.pin", x0, y0, x1, y1)
        x, y = (x0 + x1) // 2, (y0 + y1) // 2
        wires.label(net, "met3.label", x - x % 5, y - y % 5)
    return pins
