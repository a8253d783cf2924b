"""Writes the GDS of a placement with klayout.db."""

from pathlib import Path

import klayout.db as db



def shapes_of(placement):
    return placement.shapes()


def _draw(result, placement, kit):
    """The placement's cell in result, with its children placed at the origin, each drawn once."""
    existing = result.cell(placement.cell)
    if existing is not None:
        return existing
    top = result.create_cell(placement.cell)
    for child in getattr(placement, "children", ()):
        top.insert(db.CellInstArray(_draw(result, child, kit).cell_index(), db.Trans()))
    shapes = shapes_of(placement)
    for name, boxes in shapes.boxes.items():
        number, datatype = kit.layer(name)
        index = result.layer(number, datatype)
        region = db.Region()
        for box in boxes:
            region.insert(db.Box(*box))
        top.shapes(index).insert(region.merged())
    for label in shapes.labels:
        number, datatype = kit.layer(label.layer)
        top.shapes(result.layer(number, datatype)).insert(db.Text(label.text, db.Trans(label.x, label.y)))
    return top


def layout(placement, kit):
    result = db.Layout()
    result.dbu = 0.001
    _draw(result, placement, kit)
    return result


def write(placement, kit, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    layout(placement, kit).write(str(path))
    return path
