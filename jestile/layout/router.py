"""Router: met2 tracks along each row, met1 stubs into channels, and a met1 spine on the right joining the rows."""

from . import primitives as prim
from .primitives import GuardRing
from .shapes import Shapes

SPINE_PITCH = 500
RING_MARGIN = 600
HALF_TRACK = prim.TRACK // 2
HALF_METAL = prim.COLUMN_METAL // 2


class RoutingError(ValueError):
    pass


def spine_nets(rows, ports):
    """Comb nets first, then the rail, then every net that two or more rows share."""
    order = []
    for row in rows:
        if row.comb and row.comb not in order:
            order.append(row.comb)
    order.append("VSS")
    seen = {}
    for row in rows:
        for net in row.tracks:
            seen.setdefault(net, []).append(row)
    for row in rows:
        for net in row.tracks:
            if len(seen[net]) > 1 and net not in order:
                order.append(net)
    return order


def route(rows, ports):
    wires = Shapes()
    spine = spine_nets(rows, ports)
    start = max(row.right for row in rows) + 1000
    spine_x = {net: start + index * SPINE_PITCH for index, net in enumerate(spine)}
    reach = {net: [] for net in spine}
    labelled = {}

    pads = {}
    for row in rows:
        for island in row.islands:
            for pin in island.pins():
                if pin.kind == "pad":
                    if pin.net in pads:
                        raise RoutingError(f"the gate net {pin.net} has two contacts; only single gates are routed")
                    pads[pin.net] = pin

    for row in rows:
        pins = [pin for island in row.islands for pin in island.pins() if pin.kind == "column"]
        for net, y in row.tracks.items():
            own = [pin for pin in pins if pin.net == net]
            if not own:
                continue
            left = min(pin.x for pin in own) - HALF_TRACK
            right = max(pin.x for pin in own) + HALF_TRACK
            if net in spine_x:
                right = spine_x[net] + HALF_TRACK
                wires.centred("via", spine_x[net], y, prim.VIA, prim.VIA)
                reach[net].append(y)
            wires.box("met2", left, y - HALF_TRACK, right, y + HALF_TRACK)
            for pin in own:
                wires.centred("via", pin.x, y, prim.VIA, prim.VIA)
                if not row.over_diff:
                    wires.box("met1", pin.x - HALF_METAL, y - HALF_METAL, pin.x + HALF_METAL, pin.y1)
            labelled.setdefault(net, ("met2", (left + right) // 2, y))

        # comb and its contact on the spine
        if row.comb:
            gates = [island.gate_left(0) for island in row.comb_islands()]
            x_pad, y_comb = spine_x[row.comb], row.comb_y()
            wires.box("poly", min(gates), y_comb - prim.COMB_HEIGHT // 2, x_pad + prim.PAD // 2,
                      y_comb + prim.COMB_HEIGHT // 2)
            wires.centred("poly", x_pad, y_comb, prim.PAD, prim.PAD)
            wires.centred("licon", x_pad, y_comb, prim.CUT, prim.CUT)
            wires.centred("npc", x_pad, y_comb, prim.NPC, prim.NPC)
            wires.centred("li", x_pad, y_comb, prim.CONTACT_LI, prim.CONTACT_LI)
            wires.centred("mcon", x_pad, y_comb, prim.CUT, prim.CUT)
            reach[row.comb].append(y_comb)

        # implant over the row
        diff_top = max(island.y + island.height for island in row.islands)
        wires.box("nsdm", row.left - prim.IMPLANT_MARGIN, row.y - prim.IMPLANT_MARGIN,
                  row.right + prim.IMPLANT_MARGIN, diff_top + prim.IMPLANT_MARGIN)

    for net, pin in pads.items():
        labelled.setdefault(net, ("met1", pin.x, (pin.y0 + pin.y1) // 2))

    # guard ring around everything drawn so far
    drawn = Shapes()
    drawn.extend(wires)
    for row in rows:
        for island in row.islands:
            drawn.extend(island.draw(row.gate_top()))
    for net in spine:
        if reach[net]:
            drawn.box("met1", spine_x[net] - HALF_METAL, min(reach[net]), spine_x[net] + HALF_METAL, max(reach[net]))
    x0, y0, x1, y1 = drawn.bbox()
    margin = RING_MARGIN
    ring = GuardRing(x0 - margin - 500, y0 - margin - 500, x1 + margin + 500, y1 + margin + 500)
    ring = GuardRing(*(value - value % 5 for value in (ring.x0, ring.y0)), *(value + (-value) % 5 for value in (ring.x1, ring.y1)))

    # spine lines; the rail runs into the ring's strap at both ends
    inner = ring.metal_inner()
    for net in spine:
        x = spine_x[net]
        if net == "VSS":
            low, high = inner[1] - 100, inner[3] + 100
        elif reach[net]:
            low, high = min(reach[net]) - 200, max(reach[net]) + 200
        else:
            continue
        wires.box("met1", x - HALF_METAL, low, x + HALF_METAL, high)
        labelled[net] = ("met1", x, (low + high) // 2) if net != "VSS" else ("met1", x, min(reach[net] or [low + 1000]))

    # port labels
    for port in ports:
        if port not in labelled:
            raise RoutingError(f"the port {port} has no metal to carry its label")
        layer, x, y = labelled[port]
        wires.label(port, f"{layer}.label", x, y)
        wires.centred(f"{layer}.pin", x, y, prim.TRACK if layer == "met2" else prim.COLUMN_METAL,
                      prim.TRACK if layer == "met2" else prim.COLUMN_METAL)
    return wires, ring
