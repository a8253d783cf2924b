import klayout.db as db
import pytest

from jestile.layout import draw, ring_check, tiler


@pytest.fixture
def drawn(coarse):
    placement = tiler.digimos(coarse)
    return placement, draw.layout(placement, coarse.kit), coarse.kit


def write(layout, tmp_path):
    path = tmp_path / "ring.gds"
    layout.write(str(path))
    return path


def cut(layout, kit, name, box):
    top = layout.top_cell()
    index = layout.find_layer(*kit.layer(name))
    kept = db.Region(top.shapes(index)) - db.Region(box)
    top.shapes(index).clear()
    top.shapes(index).insert(kept)


def test_whole_ring_passes(drawn, tmp_path):
    placement, layout, kit = drawn
    assert ring_check.check(write(layout, tmp_path), placement, kit) == []


def test_removed_tap_segment_fails(drawn, tmp_path):
    placement, layout, kit = drawn
    cut(layout, kit, "tap", db.Box(*placement.ring.segments()[3]))
    found = ring_check.check(write(layout, tmp_path), placement, kit)
    assert any("open" in line for line in found)
    assert any("segment 3" in line for line in found)


def test_gap_of_one_grid_step_fails(drawn, tmp_path):
    placement, layout, kit = drawn
    x0, y0, x1, y1 = placement.ring.segments()[0]
    cut(layout, kit, "tap", db.Box(x0 + 1000, y0, x0 + 1005, y1))
    assert ring_check.check(write(layout, tmp_path), placement, kit)


def test_uncontacted_segment_fails(drawn, tmp_path):
    placement, layout, kit = drawn
    cut(layout, kit, "licon", db.Box(*placement.ring.segments()[5]))
    found = ring_check.check(write(layout, tmp_path), placement, kit)
    assert found == [f"tap segment 5 at ({placement.ring.segments()[5][0] / 1000:.3f}, "
                     f"{placement.ring.segments()[5][1] / 1000:.3f}) um has no contact"]


def test_layout_without_taps_fails(drawn, tmp_path):
    placement, layout, kit = drawn
    layout.top_cell().shapes(layout.find_layer(*kit.layer("tap"))).clear()
    assert ring_check.check(write(layout, tmp_path), placement, kit) == ["the layout has no tap shapes at all"]


def test_missing_garbled_or_wrong_layout_fails(drawn, tmp_path):
    placement, layout, kit = drawn
    with pytest.raises(ring_check.RingError, match="no layout"):
        ring_check.check(tmp_path / "absent.gds", placement, kit)
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"not a stream file")
    with pytest.raises(ring_check.RingError, match="could not be read"):
        ring_check.check(garbled, placement, kit)
    layout.top_cell().name = "other"
    with pytest.raises(ring_check.RingError, match="no cell named digimos5"):
        ring_check.check(write(layout, tmp_path), placement, kit)


def test_command_line_exit_codes(tmp_path, drawn, cases):
    placement, layout, kit = drawn
    path = write(layout, tmp_path)
    config = str(cases.parent.parent / "configs" / "coarse.toml")
    assert ring_check.main([config, str(path)]) == 0
    cut(layout, kit, "tap", db.Box(*placement.ring.segments()[0]))
    assert ring_check.main([config, str(write(layout, tmp_path))]) == 1
    assert ring_check.main([config, str(tmp_path / "absent.gds")]) == 2
