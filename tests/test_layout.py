import klayout.db as db
import pytest

from jestile.layout import draw, tiler


@pytest.fixture
def written(tmp_path, coarse):
    placement = tiler.digimos(coarse)
    path = draw.write(placement, coarse.kit, tmp_path / "digimos5.gds")
    layout = db.Layout()
    layout.read(str(path))
    return placement, layout


def test_layout_is_flat_and_on_grid(written):
    _, layout = written
    top = layout.top_cell()
    assert top.child_cells() == 0
    for index in layout.layer_indexes():
        for shape in top.shapes(index).each():
            box = shape.bbox()
            assert all(v % 5 == 0 for v in (box.left, box.bottom, box.right, box.top))
