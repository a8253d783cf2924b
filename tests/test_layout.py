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


def test_every_port_is_labelled_on_metal_in_the_top_cell(written):
    placement, layout = written
    top = layout.top_cell()
    assert top.name == "digimos5"
    found = {}
    for number in (68, 69):
        label = layout.find_layer(number, 5)
        metal = db.Region(top.shapes(layout.find_layer(number, 20)))
        for text in top.shapes(label).each(db.Shapes.STexts):
            point = db.Box(text.text.x - 1, text.text.y - 1, text.text.x + 1, text.text.y + 1)
            if not (metal & db.Region(point)).is_empty():
                found[text.text.string] = number
    assert set(placement.ports) <= set(found)


def test_layout_is_flat_and_on_grid(written):
    _, layout = written
    top = layout.top_cell()
    assert top.child_cells() == 0
    for index in layout.layer_indexes():
        for shape in top.shapes(index).each():
            box = shape.bbox()
            assert all(v % 5 == 0 for v in (box.left, box.bottom, box.right, box.top))


def test_diff_area_matches_the_devices(written):
    placement, layout = written
    top = layout.top_cell()
    gates = db.Region(top.shapes(layout.find_layer(65, 20))) & db.Region(top.shapes(layout.find_layer(66, 20)))
    drawn = gates.area() / 1e6
    expected = sum(d.width * d.length for d in placement.devices())
    assert drawn == pytest.approx(expected, rel=1e-6)
