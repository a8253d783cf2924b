import pytest

from jestile.layout import report, tiler


def test_gate_area_of_digimos5_against_a_hand_count(coarse):
    # 12 shunt fingers of 3 x 6 um, 16 series of 2.52 x 6, 4 options of 1.92 x 6, 4 dummies of 2.52 x 6,
    # cascodes of 16 um x 1 um in all, 10 branch switches and 4 option switches of 0.42 x 0.5 um
    hand = 12 * 18 + 16 * 2.52 * 6 + 4 * 1.92 * 6 + 4 * 2.52 * 6 + 16 * 1 + 14 * 0.42 * 0.5
    assert report.gate_area(tiler.digimos(coarse)) == pytest.approx(hand, rel=1e-9)


def test_parts_cover_every_row_and_fit_in_the_ring(coarse):
    placement = tiler.dac5(coarse)
    found = report.parts(placement)
    assert [part.name for part in found] == [row.name for row in placement.rows]
    assert sum(part.fingers for part in found) == len(placement.devices())
    x0, y0, x1, y1 = placement.bbox()
    assert all(part.width < (x1 - x0) / 1000 for part in found)
    assert sum(part.area for part in found) < placement.area_um2()


def test_command_line(capsys, cases):
    assert report.main([str(cases.parent.parent / "configs" / "coarse.toml"), "--cell", "digimos5"]) == 0
    assert "gate density" in capsys.readouterr().out
    assert report.main([str(cases / "absent.toml")]) == 2
    assert "no configuration file" in capsys.readouterr().err


def test_pin_table_runs_left_to_right_from_the_ring_edge(coarse):
    placement = tiler.dac5(coarse)
    lines = report.pin_table(placement).splitlines()[2:]
    names = [line.split("|")[1].strip() for line in lines]
    xs = [float(line.split("|")[4]) for line in lines]
    assert sorted(names) == sorted(placement.ports)
    assert xs == sorted(xs)
    # W0 hangs under its gate pad at 74.99 um, and the ring's left edge is at -1.32 um
    assert xs[names.index("W0")] == pytest.approx(74.99 + 1.32, abs=1e-9)
    assert float(lines[names.index("IOUT")].split("|")[5]) == 0.5
