"""Floorplan of a drawn cell: each row's box, the gate area and the gate density, or its pin table."""

import argparse
import sys
from dataclasses import dataclass

from .. import config as configs
from . import primitives as prim
from . import tiler


@dataclass(frozen=True)
class Part:
    name: str
    width: float    # um
    height: float   # um
    fingers: int

    @property
    def area(self):
        return self.width * self.height


def parts(placement):
    """One part a row: from the row's first island to its last, over its track band, its diffusion and the gate
    contacts below it."""
    found = []
    for row in placement.rows:
        low = min(row.y0, min(island.y - (prim.GATE_PAD_DROP + prim.PAD // 2) * (island.gate_contact == "pad")
                              for island in row.islands))
        high = max(row.y1, max(island.y + island.height for island in row.islands))
        found.append(Part(row.name, (row.right - row.left) / 1000, (high - low) / 1000,
                          sum(island.fingers for island in row.islands)))
    return found


def gate_area(placement):
    return sum(device.width * device.length for device in placement.devices())


def table(placement):
    box = placement.area_um2()
    lines = ["| Part | Fingers | Width (um) | Height (um) | Area (um2) |", "|---|---|---|---|---|"]
    for part in parts(placement):
        lines.append(f"| {part.name} | {part.fingers} | {part.width:.2f} | {part.height:.2f} | {part.area:.0f} |")
    rows = sum(part.area for part in parts(placement))
    x0, y0, x1, y1 = placement.bbox()
    lines.append(f"| combs, spine, contacts, gaps and ring | | | | {box - rows:.0f} |")
    lines.append(f"| cell box | {len(placement.devices())} | {(x1 - x0) / 1000:.2f} | {(y1 - y0) / 1000:.2f} | {box:.0f} |")
    gates = gate_area(placement)
    lines.append("")
    lines.append(f"Gate area {gates:.1f} um2, gate density {gates / box:.3f} of the cell box.")
    return "\n".join(lines)


def pin_table(placement):
    """Every pin on the bottom edge, left to right: layer, x of its centre from the ring's left edge, and width."""
    ring = placement.ring
    lines = ["| Pin | Layer | Edge | x (um) | Width (um) |", "|---|---|---|---|---|"]
    for port in sorted(placement.pins, key=lambda name: placement.pins[name][0]):
        x0, y0, x1, y1 = placement.pins[port]
        lines.append(f"| {port} | met3 | bottom | {((x0 + x1) / 2 - ring.x0) / 1000:.3f} | {(x1 - x0) / 1000:.2f} |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m jestile.layout.report", description="floorplan of a drawn cell")
    parser.add_argument("config")
    parser.add_argument("--cell", default="dac5", choices=list(tiler.CELLS))
    parser.add_argument("--pins", action="store_true", help="print the pin table instead")
    args = parser.parse_args(argv)
    try:
        placement = tiler.CELLS[args.cell](configs.load(args.config))
    except ValueError as error:
        print(f"report: {error}", file=sys.stderr)
        return 2
    print(f"{placement.cell} from {args.config}")
    print(pin_table(placement) if args.pins else table(placement))
    return 0


if __name__ == "__main__":
    sys.exit(main())
