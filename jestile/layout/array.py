"""Linear arrays of digi-MOS ladders or calibrated pairs, stacked on one shared guard ring."""

from dataclasses import dataclass

import numpy as np

from . import primitives as prim
from .shapes import Shapes

FULL_SCALE = 100e-9          # A
RING_DROP_LIMIT = 100e-6     # V
RING_VARIANT = "(hrhc)"      # the kit's high sheet resistances


class ArrayError(ValueError):
    pass


def ladder_count(value, pairs=False):
    """A ladder count from the command line or a caller: a whole number of 2 or more, even for pairs."""
    if isinstance(value, str):
        try:
            value = int(value, 10)
        except ValueError:
            raise ArrayError(f"the number of ladders must be a whole number, not {value!r}") from None
    if isinstance(value, bool) or not isinstance(value, (int, np.integer)):
        raise ArrayError(f"the number of ladders must be a whole number, not {value!r}")
    if value < 2:
        raise ArrayError(f"an array needs at least 2 ladders, not {value}")
    if pairs and value % 2:
        raise ArrayError(f"{value} ladders do not make calibrated pairs; the number must be even")
    return int(value)


@dataclass
class Array:
    """count copies of one block placement, stacked downwards so that each block's bottom ring side is the next
    block's top ring side. Every port but VSS gets the block's index as a suffix; VSS is labelled at the right ring
    side of the first and the last block, where the row is fed."""
    cell: str
    block: object            # tiler.Placement
    count: int
    ladders_per_block: int
    rise: float = None       # V, the ring's largest rise above its feeds, set by stack

    @property
    def source(self):
        return self.block.source

    @property
    def pitch(self):
        return self.block.ring.y1 - self.block.ring.y0 - self.block.ring.width

    @property
    def ladders(self):
        return self.count * self.ladders_per_block

    @property
    def ports(self):
        return [f"{port}_{index}" for index in range(self.count) for port in self.block.ports if port != "VSS"] + ["VSS"]

    def net(self, name, index):
        if name == "VSS":
            return name
        if name in self.block.ports:
            return f"{name}_{index}"
        return f"b{index}_{name}"

    def offset(self, index):
        return -index * self.pitch

    def centres_um(self):
        """Height of each block's centre above the first block's, in um (zero and falling)."""
        return [self.offset(index) / 1000 for index in range(self.count)]

    def positions_um(self):
        """Height of each block's centre about the row's centre, in um."""
        centres = np.array(self.centres_um())
        return centres - centres.mean()

    def devices(self):
        found = []
        for index in range(self.count):
            for device in self.block.devices():
                found.append(prim.Device(f"b{index}.{device.name}", self.net(device.drain, index),
                                         self.net(device.gate, index), self.net(device.source, index),
                                         self.net(device.bulk, index), device.width, device.length,
                                         f"b{index}.{device.island}"))
        return found

    def bbox(self):
        x0, y0, x1, y1 = self.block.bbox()
        return x0, y0 + self.offset(self.count - 1), x1, y1

    def area_um2(self):
        x0, y0, x1, y1 = self.bbox()
        return (x1 - x0) * (y1 - y0) / 1e6

    def shapes(self):
        block = self.block.shapes()
        rail = [label for label in block.labels if label.text == "VSS"]
        pins = {layer: [box for box in boxes if not any(box[0] <= label.x <= box[2] and box[1] <= label.y <= box[3]
                                                        for label in rail)]
                for layer, boxes in block.boxes.items() if layer.endswith(".pin")}
        found = Shapes()
        for index in range(self.count):
            dy = self.offset(index)
            for layer, boxes in block.boxes.items():
                for x0, y0, x1, y1 in pins.get(layer, boxes):
                    found.box(layer, x0, y0 + dy, x1, y1 + dy)
            for label in block.labels:
                if label.text != "VSS":
                    found.label(self.net(label.text, index), label.layer, label.x, label.y + dy)

        # the row's feeds
        ring = self.block.ring
        x = ring.x1 - ring.width // 2
        for index in sorted({0, self.count - 1}):
            y = (ring.y0 + ring.y1) // 2 + self.offset(index)
            found.label("VSS", "met1.label", x, y)
            found.centred("met1.pin", x, y, prim.PAD_METAL, prim.PAD_METAL)
        return found


def block_current(array, full_scale=FULL_SCALE, bits=5):
    """The most that one block draws from the ring: each ladder's whole current at the full scale."""
    return array.ladders_per_block * full_scale * 2 ** bits / (2 ** bits - 1)


def ring_drop(count, pitch_um, width_um, current, strap_siemens_um, cross=True):
    """Largest rise of the ring above the feeds, in V.

    The ring's two side straps run down the stack. Block k draws current into the right strap at its centre; the
    left strap joins the right one through a horizontal side of each block; the right strap is fed at the first
    and the last block. strap_siemens_um is one strap's conductance times length (siemens um).
    """
    if count < 1:
        raise ArrayError("a ring drop needs at least one block")
    side = pitch_um / strap_siemens_um
    across = width_um / strap_siemens_um
    nodes = 2 * count if cross else count
    conductance = np.zeros((nodes, nodes))

    def join(a, b, resistance):
        conductance[a, a] += 1 / resistance
        conductance[b, b] += 1 / resistance
        conductance[a, b] -= 1 / resistance
        conductance[b, a] -= 1 / resistance

    for index in range(count - 1):
        join(index, index + 1, side)
        if cross:
            join(count + index, count + index + 1, side)
    if cross:
        for index in range(count):
            join(index, count + index, across)
    drawn = np.zeros(nodes)
    drawn[:count] = current
    free = [node for node in range(nodes) if node not in (0, count - 1)]
    voltage = np.zeros(nodes)
    if free:
        voltage[free] = np.linalg.solve(conductance[np.ix_(free, free)], drawn[free])
    return float(voltage.max())


def strap_conductance(kit, ring=prim.GuardRing):
    """Siemens um of one side of the ring: its met1 strap and its li in parallel, at the kit's high sheet values."""
    return (ring.strap / 1000 / kit.sheet_resistance("m1", RING_VARIANT) +
            prim.RING_LI / 1000 / kit.sheet_resistance("li", RING_VARIANT))


def stack(cell, block, count, ladders_per_block, kit, limit=RING_DROP_LIMIT):
    """The array, refused when the ring alone cannot feed it within the drop limit."""
    if isinstance(count, bool) or not isinstance(count, (int, np.integer)) or count < 1:
        raise ArrayError(f"an array needs a whole number of blocks, not {count!r}")
    array = Array(cell, block, int(count), ladders_per_block)
    drop = array.rise = ring_drop(array.count, array.pitch / 1000, (block.ring.x1 - block.ring.x0) / 1000,
                                  block_current(array), strap_conductance(kit))
    if drop > limit:
        raise ArrayError(f"{cell}: {array.ladders} ladders in {count} blocks raise the ring {drop * 1e6:.0f} uV above "
                         f"its feeds, more than the {limit * 1e6:.0f} uV that the ring's taps may carry without VSS "
                         f"straps, which the tiler does not draw")
    return array
