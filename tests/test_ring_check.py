import klayout.db as db
import pytest

from jestile.layout import draw, ring_check, tiler
from jestile.layout.primitives import IMPLANT_MARGIN


@pytest.fixture
def drawn(coarse):
    placement = tiler.digimos(coarse)
    return placement, draw.layout(placement, coarse.kit), coarse.kit


def write(layout, tmp_path):
    path = tmp_path / "ring.gds"
    layout.write(str(path))
    return path


def cut(layout, kit, names, box):
    top = layout.top_cell()
    for name in [names] if isinstance(names, str) else names:
        index = layout.find_layer(*kit.layer(name))
        kept = db.Region(top.shapes(index)) - db.Region(box)
        top.shapes(index).clear()
        top.shapes(index).insert(kept)


def place(x0, y0, x1, y1):
    return f"({x0 / 1000:.3f}, {y0 / 1000:.3f}) to ({x1 / 1000:.3f}, {y1 / 1000:.3f}) um"


def test_whole_ring_passes(drawn, tmp_path):
    placement, layout, kit = drawn
    assert ring_check.check(write(layout, tmp_path), placement, kit) == []


def test_removed_tap_segment_fails_at_that_segment(drawn, tmp_path):
    placement, layout, kit = drawn
    x0, y0, x1, y1 = placement.ring.segments()[3]
    cut(layout, kit, "tap", db.Box(x0, y0, x1, y1))
    found = ring_check.check(write(layout, tmp_path), placement, kit)
    assert found == [f"the ring is open at {place(x0, y0, x1, y1)}",
                     f"tap segment 3 at ({x0 / 1000:.3f}, {y0 / 1000:.3f}) um is missing or cut"]


def test_gap_of_one_grid_step_fails(drawn, tmp_path):
    placement, layout, kit = drawn
    x0, y0, x1, y1 = placement.ring.segments()[0]
    cut(layout, kit, "tap", db.Box(x0 + 1000, y0, x0 + 1005, y1))
    found = ring_check.check(write(layout, tmp_path), placement, kit)
    assert found[0] == f"the ring is open at {place(x0 + 1000, y0, x0 + 1005, y1)}"
    assert f"tap segment 0 at ({x0 / 1000:.3f}, {y0 / 1000:.3f}) um is missing or cut" in found


def test_implant_gap_across_one_side_fails(drawn, tmp_path):
    # 1 um of P+ implant removed across the right side; the tap, its contacts and the straps stay
    placement, layout, kit = drawn
    ring = placement.ring
    middle = (ring.y0 + ring.y1) // 2
    cut(layout, kit, "psdm", db.Box(ring.x1 - ring.width - 2 * IMPLANT_MARGIN, middle, ring.x1 + 2 * IMPLANT_MARGIN, middle + 1000))
    found = ring_check.check(write(layout, tmp_path), placement, kit)
    assert found == [f"the P+ implant is missing at {place(ring.x1 - ring.width - IMPLANT_MARGIN, middle, ring.x1 + IMPLANT_MARGIN, middle + 1000)}"]


def test_strap_break_without_its_contacts_fails(drawn, tmp_path):
    # 1 um of li and met1 strap removed across the right side, with the licons and mcons under it, as a DRC-clean break
    placement, layout, kit = drawn
    ring = placement.ring
    middle = (ring.y0 + ring.y1) // 2
    window = db.Box(ring.x1 - ring.width, middle, ring.x1, middle + 1000)
    cut(layout, kit, ["li", "met1", "licon", "mcon"], window)
    found = ring_check.check(write(layout, tmp_path), placement, kit)
    li = (ring.width - 330) // 2
    metal = (ring.width - ring.strap) // 2
    assert found == [f"the li strap is broken at {place(ring.x1 - li - 330, middle, ring.x1 - li, middle + 1000)}",
                     f"the met1 strap is broken at {place(ring.x1 - metal - ring.strap, middle, ring.x1 - metal, middle + 1000)}"]


def test_uncontacted_segment_fails(drawn, tmp_path):
    placement, layout, kit = drawn
    x0, y0, _, _ = placement.ring.segments()[5]
    cut(layout, kit, "licon", db.Box(*placement.ring.segments()[5]))
    found = ring_check.check(write(layout, tmp_path), placement, kit)
    assert found == [f"tap segment 5 at ({x0 / 1000:.3f}, {y0 / 1000:.3f}) um has no contact"]


def test_segment_without_mcon_fails(drawn, tmp_path):
    placement, layout, kit = drawn
    x0, y0, _, _ = placement.ring.segments()[7]
    cut(layout, kit, "mcon", db.Box(*placement.ring.segments()[7]))
    found = ring_check.check(write(layout, tmp_path), placement, kit)
    assert found == [f"tap segment 7 at ({x0 / 1000:.3f}, {y0 / 1000:.3f}) um has no contact"]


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


def test_command_line_exit_codes(tmp_path, drawn, cases, capsys):
    placement, layout, kit = drawn
    path = write(layout, tmp_path)
    config = str(cases.parent.parent / "configs" / "coarse.toml")
    assert ring_check.main([config, str(path)]) == 0
    cut(layout, kit, "tap", db.Box(*placement.ring.segments()[0]))
    assert ring_check.main([config, str(write(layout, tmp_path))]) == ring_check.OPEN
    assert "ring open or incomplete" in capsys.readouterr().out
    assert ring_check.main([config, str(tmp_path / "absent.gds")]) == ring_check.CANNOT_RUN
    assert "cannot run: no layout" in capsys.readouterr().err


@pytest.mark.parametrize("case, words", [("absent.toml", "no configuration file"), ("garbled.toml", "not valid TOML"),
                                         ("nokit.toml", "unknown kit 'nokit'")])
def test_missing_or_bad_configuration_cannot_run(tmp_path, drawn, cases, capsys, case, words):
    _, layout, _ = drawn
    assert ring_check.main([str(cases / case), str(write(layout, tmp_path))]) == ring_check.CANNOT_RUN
    error = capsys.readouterr().err
    assert error.startswith("ring check: cannot run:") and words in error
    assert "Traceback" not in error


def test_dac5_ring_is_whole_and_a_cut_is_found(coarse, tmp_path, cases, capsys):
    placement = tiler.dac5(coarse)
    layout = draw.layout(placement, coarse.kit)
    path = write(layout, tmp_path)
    config = str(cases.parent.parent / "configs" / "coarse.toml")
    assert ring_check.check(path, placement, coarse.kit) == []
    assert ring_check.main([config, str(path), "--cell", "dac5"]) == 0
    x0, y0, x1, y1 = placement.ring.segments()[4]
    cut(layout, coarse.kit, "tap", db.Box(x0, y0, x1, y1))
    path = write(layout, tmp_path)
    assert ring_check.main([config, str(path), "--cell", "dac5"]) == ring_check.OPEN
    assert f"tap segment 4 at ({x0 / 1000:.3f}, {y0 / 1000:.3f}) um is missing or cut" in capsys.readouterr().out


def test_unknown_cell_cannot_run(tmp_path, drawn, cases, capsys):
    _, layout, _ = drawn
    config = str(cases.parent.parent / "configs" / "coarse.toml")
    assert ring_check.main([config, str(write(layout, tmp_path)), "--cell", "nocell"]) == ring_check.CANNOT_RUN
    assert "no cell named nocell" in capsys.readouterr().err
