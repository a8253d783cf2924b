"""Router: met2 tracks over each row, met1 verticals over the gates joining the rows, poly combs, and the ring."""

from dataclasses import dataclass

from . import pins as pin_wiring
from . import primitives as prim
from .shapes import Shapes

COMB = 200                  # poly bar of a gate comb
POLY_SPACE = 210
POLY_DIFF_SPACE = 75
COMB_ZONE = 2 * POLY_DIFF_SPACE + COMB   # between the diff edges of two rows that share a comb
ENDCAP_GAP = 2 * prim.GATE_EXTENSION + POLY_SPACE
METAL_SPACE = 140
VERTICAL_CLEARANCE = 480    # centre to centre, met1 verticals and columns with via pads on adjacent levels
SEARCH_STEP = 20
SEARCH_REACH = 40000
SPINE_WIDTH = 330
SPINE_GAP = 200             # spine's right edge to the rows, so its contact keeps 0.19 um from diff
RING_CLEARANCE = 270        # drawn shapes to the ring's tap: diff to tap, and nsdm clear of the ring's psdm
DRAWN = ("diff", "poly", "licon", "npc", "li", "mcon", "met1", "via", "met2")
HALF_PAD = prim.VIA_PAD_LONG // 2
PORT_STUB = 1500            # track length beyond a port's lone column in the driver row


class RoutingError(ValueError):
    pass


@dataclass
class Vertical:
    net: str
    x: int
    top: int      # index of the first row it joins
    bottom: int   # index of the last row it joins


def level_height(count, pitch=prim.TRACK_PITCH):
    return prim.VIA_PAD_LONG + max(0, count - 1) * pitch if count else 0


def place_x(rows):
    """Ladder rows left to right; each driver group as near as it can be under its net's column in the ladder rows."""
    for row in rows:
        if row.kind == "driver":
            continue
        x = 0
        for island in row.islands:
            island.x = x
            x += island.width + (0 if island.shared_right else prim.ISLAND_GAP)
    above = {}
    for row in rows:
        if row.kind != "driver":
            for pin in row.columns():
                above.setdefault(pin.net, pin.x)
    driver = rows[-1]
    placed, cursor = [], 0
    for islands, net in sorted(driver.groups, key=lambda group: above.get(group[1], 0)):
        x = 0
        for island in islands:
            island.x = x
            x += island.width + prim.ISLAND_GAP
        offset = next(pin.x for island in islands for pin in island.pins() if pin.kind == "column" and pin.net == net)
        start = max(cursor, above.get(net, 0) - offset)
        start -= start % 5
        for island in islands:
            island.x += start
        cursor = start + x
        placed.append(islands)

    # pull back what runs past the ladder rows
    limit = max(row.right for row in rows[:-1])
    for islands in reversed(placed):
        right = islands[-1].x + islands[-1].width
        if right > limit:
            for island in islands:
                island.x -= right - limit
        limit = islands[0].x - prim.ISLAND_GAP
    driver.islands = [island for islands in placed for island in islands]


def attachments(rows, gate):
    """Rows in which each net has columns; the gate and the rail are joined otherwise."""
    found = {}
    for index, row in enumerate(rows):
        for pin in row.columns():
            if pin.net not in (gate, "VSS"):
                found.setdefault(pin.net, set()).add(index)
    return found


def free(x, net, span, rows, verticals):
    for index in span:
        for pin in rows[index].columns():
            if abs(pin.x - x) < VERTICAL_CLEARANCE and (pin.net != net or pin.x != x):
                return False
    for other in verticals:
        if other.net != net and abs(other.x - x) < VERTICAL_CLEARANCE and \
                not (other.bottom < span[0] or other.top > span[-1]):
            return False
    return True


def choose_vertical(net, joined, rows, verticals, preferred=None):
    top, bottom = min(joined), max(joined)
    span = list(range(top, bottom + 1))
    if preferred is None:
        own = [pin.x for index in joined for pin in rows[index].columns() if pin.net == net]
        preferred = sorted(own)[len(own) // 2]
    for distance in range(0, SEARCH_REACH, SEARCH_STEP):
        for x in (preferred + distance, preferred - distance):
            if x % 5 == 0 and free(x, net, span, rows, verticals):
                return Vertical(net, x, top, bottom)
    raise RoutingError(f"no free place for a vertical of {net} within {SEARCH_REACH / 1000:g} um of its columns")


def assign_levels(row, points, ends):
    """Left-edge track assignment: points[net] are the x of its vias, ends[net] an x its track must reach."""
    segments = []
    for net, xs in points.items():
        reach = list(xs) + ([ends[net]] if net in ends else [])
        if len(set(reach)) < 2 and net not in ends:
            continue
        segments.append((min(reach) - HALF_PAD, max(reach) + HALF_PAD, net))
    segments.sort()
    last = []
    row.levels = {}
    for left, right, net in segments:
        for level, end in enumerate(last):
            if end + METAL_SPACE <= left:
                last[level] = right
                row.levels[net] = level
                break
        else:
            row.levels[net] = len(last)
            last.append(right)
    row.level_count = len(last)
    return segments


def place_y(rows):
    """Rows from the top down: ladder rows in pairs about a shared comb, the driver row last."""
    cursor, previous = 0, None
    for index, row in enumerate(rows):
        height = max(row.diff_height, level_height(row.level_count, row.pitch))
        if row.kind == "ladder" and row.comb == "below":
            if previous is not None:
                diff_limit = previous.diff_edge - previous.diff_height - ENDCAP_GAP + (height - row.diff_height)
                cursor = min(previous.y0 - METAL_SPACE, diff_limit)
            row.y1, row.y0 = cursor, cursor - height
            row.diff_edge = row.y0
            for island in row.islands:
                island.y = row.diff_edge
        elif row.kind == "ladder":
            row.y1 = previous.y0 - COMB_ZONE
            row.y0 = row.y1 - height
            row.diff_edge = row.y1
            for island in row.islands:
                island.y = row.diff_edge - island.height
        else:
            top_diff = previous.diff_edge - previous.diff_height - prim.GATE_EXTENSION - POLY_SPACE - COMB - POLY_DIFF_SPACE
            row.y0 = min(top_diff - row.diff_height, previous.y0 - METAL_SPACE - height)
            row.y1 = row.y0 + height
            row.diff_edge = row.y0
            for island in row.islands:
                island.y = row.y0 if island.gate_contact == "pad" else row.y0 + row.diff_height - island.height
        previous = row


def pad(shapes, layer, x, y, size):
    shapes.centred(layer, x, y, size, size)


def poly_contact(shapes, x, y):
    pad(shapes, "poly", x, y, prim.PAD)
    pad(shapes, "licon", x, y, prim.CUT)
    pad(shapes, "npc", x, y, prim.NPC)
    pad(shapes, "li", x, y, prim.PAD_LI)
    pad(shapes, "mcon", x, y, prim.CUT)
    pad(shapes, "met1", x, y, prim.PAD_METAL)


def via(shapes, x, y, layers=None, net=None):
    pad(shapes, "via", x, y, prim.VIA)
    shapes.centred("met2", x, y, prim.VIA_PAD_LONG, prim.VIA_PAD_SHORT)
    if layers is not None:
        layers.add_metal2(net, pin_wiring.centred(x, y, prim.VIA_PAD_LONG, prim.VIA_PAD_SHORT))


def route(rows, ports, gate):
    wires = Shapes()
    layers = pin_wiring.Layers()
    place_x(rows)
    ladder_rows = [row for row in rows if row.kind == "ladder"]
    driver_index = len(rows) - 1
    driver = rows[driver_index]
    spine_x = -SPINE_GAP - SPINE_WIDTH // 2

    # verticals between rows, the gate's on the spine
    verticals = []
    joined = attachments(rows, gate)
    if any(pin.net == gate for pin in driver.columns()):
        verticals.append(Vertical(gate, spine_x, 0, driver_index))
    landing = {}
    for pin in driver.columns():
        landing.setdefault(pin.net, pin.x)
    for net in sorted(joined, key=lambda name: (driver_index not in joined[name], landing.get(name, 0), name)):
        if len(joined[net]) > 1:
            verticals.append(choose_vertical(net, joined[net], rows, verticals, landing.get(net)))

    # tracks; the rail's reach the ring on the right
    right_end = max(row.right for row in rows) + 1000
    for index, row in enumerate(rows):
        points = {}
        for pin in row.columns():
            points.setdefault(pin.net, []).append(pin.x)
        for vertical in verticals:
            if vertical.top <= index <= vertical.bottom and (vertical.net in points or vertical.net == gate and row is driver):
                points.setdefault(vertical.net, []).append(vertical.x)
        ends = {"VSS": right_end} if "VSS" in points else {}
        # A port with one column in the driver row gets a short track too, where its pin's via2 can land.
        if row is driver:
            for net, xs in points.items():
                if net in ports and net != "VSS" and len(set(xs)) == 1:
                    ends[net] = xs[0] + PORT_STUB
        row.segments = assign_levels(row, points, ends)
    place_y(rows)

    # tracks and their vias
    rails = []
    for row in rows:
        columns = row.columns()
        for left_x, right_x, net in row.segments:
            y = row.level_y(row.levels[net])
            if net == "VSS":
                right_x = max(pin.x for pin in columns if pin.net == net) + HALF_PAD
                rails.append((right_x, y))
            wires.box("met2", left_x, y - prim.TRACK // 2, right_x, y + prim.TRACK // 2)
            layers.add_metal2(net, (left_x, y - prim.TRACK // 2, right_x, y + prim.TRACK // 2))
            for pin in columns:
                if pin.net == net:
                    via(wires, pin.x, y, layers, net)
                    wires.box("met1", pin.x - prim.COLUMN_METAL // 2, min(pin.y0, y - HALF_PAD),
                              pin.x + prim.COLUMN_METAL // 2, max(pin.y1, y + HALF_PAD))

    # verticals
    for vertical in verticals:
        ys = []
        for index in range(vertical.top, vertical.bottom + 1):
            row = rows[index]
            if vertical.net in row.levels:
                y = row.level_y(row.levels[vertical.net])
                via(wires, vertical.x, y, layers, vertical.net)
                ys.append(y)
            else:
                ys += [(pin.y0 + pin.y1) // 2 for pin in row.columns() if pin.net == vertical.net and pin.x == vertical.x]
        if vertical.net == gate:
            ys.append(spine_contact_y(ladder_rows))
        wires.box("met1", vertical.x - prim.COLUMN_METAL // 2, min(ys) - HALF_PAD,
                  vertical.x + prim.COLUMN_METAL // 2, max(ys) + HALF_PAD)

    # gate combs and the spine
    combs = []
    for upper, lower in zip(ladder_rows[::2], ladder_rows[1::2]):
        gates = [island.gate_left(index) + island.length for row in (upper, lower) for island in row.islands
                 for index in range(island.fingers)]
        y = lower.y1 + POLY_DIFF_SPACE
        wires.box("poly", spine_x - SPINE_WIDTH // 2, y, max(gates), y + COMB)
        combs.append(y)
    spine_y = spine_contact_y(ladder_rows)
    wires.box("poly", spine_x - SPINE_WIDTH // 2, min(combs + [spine_y - prim.PAD // 2]), spine_x + SPINE_WIDTH // 2,
              max(combs) + COMB)
    poly_contact(wires, spine_x, spine_y)

    # cascode comb and its contact
    cascodes = [island for island in driver.islands if island.gate_contact == "comb"]
    comb_y = driver.y0 + driver.diff_height + POLY_DIFF_SPACE
    # The contact sits where no vertical down to the driver row crosses the comb.
    contact_x = driver.right + 400
    crossing = sorted(vertical.x for vertical in verticals if vertical.top < driver_index <= vertical.bottom)
    for x in crossing:
        if abs(x - contact_x) < VERTICAL_CLEARANCE:
            contact_x = x + VERTICAL_CLEARANCE
    contact_x += (-contact_x) % 5
    wires.box("poly", min(island.gate_left(0) for island in cascodes), comb_y, contact_x, comb_y + COMB)
    poly_contact(wires, contact_x, comb_y + COMB // 2)
    contacts = {gate: [(spine_x, spine_y)], "VCAS": [(contact_x, comb_y + COMB // 2)]}

    # implant over every row
    islands = [island for row in rows for island in row.islands]
    wires.box("nsdm", min(i.x for i in islands) - prim.IMPLANT_MARGIN, min(i.y for i in islands) - prim.IMPLANT_MARGIN,
              max(i.x + i.width for i in islands) + prim.IMPLANT_MARGIN,
              max(i.y + i.height for i in islands) + prim.IMPLANT_MARGIN)

    # ring around everything, the rail's tracks running into its right side
    drawn = Shapes()
    drawn.extend(wires)
    for island in islands:
        drawn.extend(island.draw())
    x0, y0, x1, y1 = drawn.bbox(DRAWN)
    reach = RING_CLEARANCE + prim.GuardRing.width
    ring = prim.GuardRing(*(value - value % 5 for value in (x0 - reach, y0 - reach)),
                          *(value + (-value) % 5 for value in (x1 + reach, y1 + reach)))
    strap_x = ring.x1 - ring.width // 2
    for right_x, y in rails:
        wires.box("met2", right_x - HALF_PAD, y - prim.TRACK // 2, strap_x + HALF_PAD, y + prim.TRACK // 2)
        layers.add_metal2("VSS", (right_x - HALF_PAD, y - prim.TRACK // 2, strap_x + HALF_PAD, y + prim.TRACK // 2))
        via(wires, strap_x, y, layers, "VSS")

    # every port at the bottom edge
    try:
        pins = pin_wiring.bring_out(wires, layers, rows, ring, ports, contacts)
    except pin_wiring.PinError as error:
        raise RoutingError(str(error)) from None
    return wires, ring, pins


def spine_contact_y(ladder_rows):
    """The spine's contact sits in the middle of the first comb zone."""
    upper, lower = ladder_rows[0], ladder_rows[1]
    return (upper.y0 + lower.y1) // 2
