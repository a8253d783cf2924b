"""Guard-ring continuity: the drawn P+ ring is one closed band of tap, and every tap segment is there and contacted."""

import sys
from pathlib import Path

import klayout.db as db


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


def faults(layout, top, ring, kit):
    """Places where the drawn ring differs from the placed one, as sentences; empty when it is whole."""
    tap = region(layout, top, kit.layer("tap"))
    licon = region(layout, top, kit.layer("licon"))
    if tap.is_empty():
        return ["the layout has no tap shapes at all"]
    found = []
    band = db.Region(db.Box(ring.x0, ring.y0, ring.x1, ring.y1)) - db.Region(
        db.Box(ring.x0 + ring.width, ring.y0 + ring.width, ring.x1 - ring.width, ring.y1 - ring.width))
    gaps = band - tap
    for gap in gaps.each():
        box = gap.bbox()
        found.append(f"the ring is open at ({box.left / 1000:.3f}, {box.bottom / 1000:.3f}) to "
                     f"({box.right / 1000:.3f}, {box.top / 1000:.3f}) um")
    for index, (x0, y0, x1, y1) in enumerate(ring.segments()):
        piece = db.Region(db.Box(x0, y0, x1, y1))
        if not (piece - tap).is_empty():
            found.append(f"tap segment {index} at ({x0 / 1000:.3f}, {y0 / 1000:.3f}) um is missing or cut")
        elif (piece & licon).is_empty():
            found.append(f"tap segment {index} at ({x0 / 1000:.3f}, {y0 / 1000:.3f}) um has no contact")
    loops = [polygon for polygon in (tap & band).merged().each()]
    if not found and len(loops) != 1:
        found.append(f"the ring's tap is in {len(loops)} pieces")
    return found


def check(gds, placement, kit):
    layout, top = read(gds, placement.cell)
    return faults(layout, top, placement.ring, kit)


def main(argv=None):
    from .. import config as configs
    from . import tiler

    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print("usage: python -m jestile.layout.ring_check CONFIG GDS", file=sys.stderr)
        return 2
    config = configs.load(argv[0])
    placement = tiler.digimos(config)
    try:
        found = check(argv[1], placement, config.kit)
    except RingError as error:
        print(f"ring check: {error}", file=sys.stderr)
        return 2
    segments = len(placement.ring.segments())
    if found:
        print(f"ring check: {placement.cell}: ring open or incomplete")
        for line in found:
            print(f"  {line}")
        return 1
    print(f"ring check: {placement.cell}: one closed ring of {segments} contacted tap segments")
    return 0


if __name__ == "__main__":
    sys.exit(main())
