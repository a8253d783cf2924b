"""Guard-ring continuity: the drawn P+ ring is one closed band of implanted tap under a closed li and met1 strap,
with every tap segment there and contacted."""

import argparse
import sys
from pathlib import Path

import klayout.db as db

from .primitives import IMPLANT_MARGIN, RING_LI

OPEN = 1
CANNOT_RUN = 2


class RingError(ValueError):
    pass


def read(path, cell):
    path = Path(path)
    if not path.is_file():
        raise RingError(f"no layout at {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RingError(f"{path} could not be read: {error}") from None
    top = layout.cell(cell)
    if top is None:
        raise RingError(f"{path} holds no cell named {cell}")
    return layout, top


def region(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


def loop(x0, y0, x1, y1, inset, width):
    """A closed band of the given width, inset from the box's edges."""
    outer = db.Box(x0 + inset, y0 + inset, x1 - inset, y1 - inset)
    inner = db.Box(x0 + inset + width, y0 + inset + width, x1 - inset - width, y1 - inset - width)
    return db.Region(outer) - db.Region(inner)


def where(box):
    return f"({box.left / 1000:.3f}, {box.bottom / 1000:.3f}) to ({box.right / 1000:.3f}, {box.top / 1000:.3f}) um"


def uncovered(path, drawn, what):
    return [f"{what} at {where(gap.bbox())}" for gap in (path - drawn).each()]


def faults(layout, top, ring, kit):
    """Places where the drawn ring differs from the placed one, as sentences; empty when it is whole."""
    tap = region(layout, top, kit.layer("tap"))
    if tap.is_empty():
        return ["the layout has no tap shapes at all"]
    box = (ring.x0, ring.y0, ring.x1, ring.y1)
    band = loop(*box, 0, ring.width)

    # tap, implant and straps along the whole loop
    found = uncovered(band, tap, "the ring is open")
    found += uncovered(loop(*box, -IMPLANT_MARGIN, ring.width + 2 * IMPLANT_MARGIN),
                       region(layout, top, kit.layer("psdm")), "the P+ implant is missing")
    for name, width in (("li", RING_LI), ("met1", ring.strap)):
        found += uncovered(loop(*box, (ring.width - width) // 2, width), region(layout, top, kit.layer(name)),
                           f"the {name} strap is broken")

    # every tap segment contacted to li and met1
    licon = region(layout, top, kit.layer("licon"))
    mcon = region(layout, top, kit.layer("mcon"))
    for index, (x0, y0, x1, y1) in enumerate(ring.segments()):
        piece = db.Region(db.Box(x0, y0, x1, y1))
        if not (piece - tap).is_empty():
            found.append(f"tap segment {index} at ({x0 / 1000:.3f}, {y0 / 1000:.3f}) um is missing or cut")
        elif (piece & licon).is_empty() or (piece & mcon).is_empty():
            found.append(f"tap segment {index} at ({x0 / 1000:.3f}, {y0 / 1000:.3f}) um has no contact")
    return found


def check(gds, placement, kit):
    layout, top = read(gds, placement.cell)
    return faults(layout, top, placement.ring, kit)


def main(argv=None):
    from .. import config as configs
    from . import tiler

    parser = argparse.ArgumentParser(prog="python -m jestile.layout.ring_check",
                                     description="guard-ring continuity of a drawn cell against its placement")
    parser.add_argument("config")
    parser.add_argument("gds")
    parser.add_argument("--cell", default="digimos5", help=f"one of {', '.join(tiler.CELLS)}")
    try:
        args = parser.parse_args(argv)
    except SystemExit:
        return CANNOT_RUN

    # A check that cannot run must never read as an open ring, so it has its own status.
    try:
        if args.cell not in tiler.CELLS:
            raise RingError(f"no cell named {args.cell}; the tiler draws {', '.join(tiler.CELLS)}")
        config = configs.load(args.config)
        placement = tiler.CELLS[args.cell](config)
        found = check(args.gds, placement, config.kit)
    except ValueError as error:
        print(f"ring check: cannot run: {error}", file=sys.stderr)
        return CANNOT_RUN
    if found:
        print(f"ring check: {placement.cell}: ring open or incomplete")
        for line in found:
            print(f"  {line}")
        return OPEN
    print(f"ring check: {placement.cell}: one closed, implanted ring of {len(placement.ring.segments())} contacted "
          f"tap segments under closed li and met1 straps")
    return 0


if __name__ == "__main__":
    sys.exit(main())
