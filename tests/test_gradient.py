import dataclasses
import math

import numpy as np
import pytest

from jestile import gradient
from jestile.layout import primitives as prim
from jestile.layout import tiler

N = 1.5
UT = 8.617333e-5 * 300.15  # V at 27 C


def finger(name, x, y, nets=("A", "B"), fingers=1, width=1000, length=1000):
    """An island whose first gate is centred on (x, y), in nm."""
    island = prim.Island(name, [nets[k % 2] for k in range(fingers + 1)], ["G"] * fingers, width, length, "shunt")
    island.x = x - prim.CONTACT_REGION - length // 2
    island.y = y - width // 2
    return island


def two_bit(lift=0):
    """Unit shunts and a series pair at the origin, with the MSB shunt raised by lift nm."""
    return [finger("t.shunt1", 0, lift, ("VSS", "d1")),
            finger("t.series1", 0, 0, ("VSS", "n2"), fingers=2),
            finger("t.shunt0", 0, 0, ("n2", "d0")),
            finger("t.termination", 0, 0, ("n2", "dt"))]


def three_bit():
    """Elements scattered over a 40 by 20 um patch."""
    return [finger("t.shunt2", 3000, 1000, ("VSS", "d2"), fingers=2),
            finger("t.series1", 31000, 9000, ("VSS", "n2"), fingers=4),
            finger("t.shunt1", 17000, 19000, ("n2", "d1"), fingers=2),
            finger("t.series2.a", 8000, 14000, ("n2", "n3"), fingers=2),
            finger("t.series2.b", 36000, 2000, ("n2", "n3"), fingers=2),
            finger("t.shunt0", 24000, 5000, ("n3", "d0"), fingers=2),
            finger("t.termination", 40000, 17000, ("n3", "dt"), fingers=2),
            finger("t0.dummy_left", 0, 0)]


def test_hand_solve_of_a_two_bit_ladder():
    # shunt1 = e, series 2, shunt0 = termination = 1: node 2 loads 2, node 1 loads e + 1,
    # so b1 = e / (e + 1), b0 = 1 / (2 (e + 1)), LSB = (e + 1/2) / (3 (e + 1));
    # steps b0, b1 - b0, b0 give DNL (1 - e), 2 (e - 1), (1 - e), each over e + 1/2
    chain = gradient.read(two_bit(lift=10000), prefix="t")
    found = gradient.shift(chain, (0.0, 1e-4), n=N, temperature=27)
    e = math.exp(-1e-4 * 10 / (N * UT))
    expected = np.array([1 - e, 2 * (e - 1), 1 - e]) / (e + 0.5)
    assert found.change == pytest.approx(expected, rel=1e-9)
    assert found.dnl == pytest.approx(expected, rel=1e-9)
    assert found.middle_step == 1
    assert found.middle_change == pytest.approx(-0.03451, abs=1e-5)


def test_zero_gradient_changes_nothing(coarse):
    for islands, prefix in ((three_bit(), "t"), (tiler.digimos(coarse).islands, "ladder")):
        found = gradient.shift(gradient.read(islands, prefix), (0.0, 0.0))
        assert np.all(found.change == 0)


def test_one_column_sees_no_gradient_in_x():
    islands = [prim.unit("c.shunt2", "VSS", "d2", "G", 1000, 1000),
               prim.parallel_group("c.series1", "VSS", "n2", "G", 2000, 1000, units=1),
               prim.unit("c.shunt1", "n2", "d1", "G", 1000, 1000),
               prim.parallel_group("c.series2", "n2", "n3", "G", 2000, 1000, units=1),
               prim.unit("c.shunt0", "n3", "d0", "G", 1000, 1000),
               prim.unit("c.termination", "n3", "dt", "G", 1000, 1000)]
    for row, island in enumerate(islands):
        island.x, island.y = 5000, 4000 * row
    chain = gradient.read(islands, "c")
    assert np.abs(gradient.shift(chain, (1e-3, 0.0)).change).max() < 1e-12
    assert np.abs(gradient.shift(chain, (0.0, 1e-4)).change).max() > 0.01


@pytest.mark.parametrize("pair", [(1e-5, 0.0), (0.0, 1e-5), (7e-6, -4e-6)])
def test_opposite_gradients_give_opposite_changes(pair):
    chain = gradient.read(three_bit(), "t")
    plus = gradient.shift(chain, pair).change
    minus = gradient.shift(chain, (-pair[0], -pair[1])).change
    assert np.abs(plus).max() > 1e-3
    assert minus == pytest.approx(-plus, abs=0.03 * np.abs(plus).max())


@pytest.mark.parametrize("change, step", [([0.0, -0.6, 0.1, 0.4, 0.0], 1), ([0.0, 0.4, 0.1, -0.6, 0.0], 3),
                                          ([-0.6, 0.0, 0.0, 0.0, 0.4], 0), ([0.4, 0.0, 0.0, 0.0, -0.6], 4)])
def test_worst_step_in_either_order(change, step):
    assert gradient.worst(change) == (step, -0.6)


def test_option_fingers_join_their_series_element_on_request():
    islands = two_bit() + [finger("t.option1", 0, 0, ("VSS", "law1"))]
    _, series = gradient.strengths(gradient.read(islands, "t"), (0.0, 0.0))
    assert series == pytest.approx([2.0])
    _, series = gradient.strengths(gradient.read(islands, "t", options=True), (0.0, 0.0))
    assert series == pytest.approx([3.0])


def test_digimos5_ladder(coarse):
    chain = gradient.read(tiler.digimos(coarse).islands)
    assert chain.bits == 5 and len(chain.fingers) == 6 * 2 + 4 * 4
    shunt, series = gradient.strengths(chain, (0.0, 0.0))
    assert shunt == pytest.approx([1.0] * 6)
    assert series == pytest.approx([4 * 2.52 / 6] * 4)

    # doc/sizing.md gives +1.654 LSB from 15 to 16 under the symmetric law; the series units in point symmetry
    # keep a row gradient's change under a fifth of an LSB, where one block per element in bit order gave +0.89
    along = gradient.shift(chain, (1e-4, 0.0))
    assert along.dnl[15] - along.change[15] == pytest.approx(1.654, abs=1e-3)
    assert (along.worst_step, along.middle_step) == (11, 15)
    assert along.worst_change == pytest.approx(0.161, abs=0.002)
    assert abs(along.middle_change) < 0.1
    across = gradient.shift(chain, (0.0, 1e-4))
    assert abs(across.middle_change) < 0.1


def test_dac5_output_ladder_keeps_the_digimos_order(coarse):
    # the trim fingers take the place of the digi-MOS's one option finger, so only the order of the rest is the same
    def order(placement, prefix):
        return [[island.name.split(".", 1)[1] for island in row.islands if "option" not in island.name]
                for row in placement.rows if row.islands[0].name.startswith(prefix + ".")]
    assert order(tiler.dac5(coarse), "output") == order(tiler.digimos(coarse), "ladder")
    untrimmed = dataclasses.replace(coarse, trim_bits=0)
    digimos = gradient.shift(gradient.read(tiler.digimos(coarse).islands), (1e-4, 0.0))
    output = gradient.shift(gradient.read(tiler.dac5(untrimmed).islands, "output"), (1e-4, 0.0))
    assert output.change == pytest.approx(digimos.change, abs=1e-9)


def test_command_line(capsys, coarse):
    assert gradient.main([str(coarse.source)]) == 0
    printed = capsys.readouterr().out
    assert "digimos5 ladder: 5 bits" in printed and "n = 1.636" in printed
    assert "0.1 mV/um in x: largest change +0.161 LSB at 11 to 12" in printed
    assert gradient.main([str(coarse.source), "--prefix", "output"]) == 1
    assert "no island of the ladder 'output'" in capsys.readouterr().err


# refused ladders and gradients

@pytest.mark.parametrize("islands, bits, message", [
    (two_bit()[:-1], None, "termination is missing"),
    (two_bit()[1:], 2, "shunt1 is missing"),
    (two_bit() + [finger("t.bias", 0, 0)], None, "t.bias names no element"),
    (two_bit() + [finger("t.shunt1.a.b", 0, 0)], None, "names no element"),
    (two_bit() + [finger("t.shunt01", 0, 0)], None, "names no element"),
    ([finger("t0.dummy_left", 0, 0), finger("other.shunt0", 0, 0)], None, "no island of the ladder 't'"),
    (two_bit() + [finger("t.shunt2", 0, 0, ("VSS", "d2"))], 2, "shunt2 lies outside a ladder of 2 bits"),
    (two_bit() + [finger("t.series2", 0, 0)], None, "series2 lies outside"),
    (two_bit() + [finger("t.option2", 0, 0)], None, "option2 lies outside"),
    (two_bit() + [finger("t.shunt0", 0, 0, ("n2", "d0"))], None, "drawn more than once"),
    (two_bit() + [finger("t.shunt0.a", 0, 0, ("n2", "d0"))], None, "drawn more than once"),
    (two_bit()[:1] + prim.series_group("t.series1", "VSS", "n2", "m", "G", 1000, 1000) + two_bit()[2:], None,
     "stacked parts"),
    (two_bit()[:3] + [prim.Island("t.termination", ["n2"], [], 1000, 1000, "termination")], None,
     "termination has no fingers"),
    ([prim.Island("t.shunt0", ["VSS"], [], 1000, 1000, "shunt"),
      prim.Island("t.termination", ["VSS"], [], 1000, 1000, "termination")], None, "has no fingers"),
])
def test_bad_ladders_are_refused(islands, bits, message):
    with pytest.raises(gradient.GradientError, match=message):
        gradient.read(islands, "t", bits)


@pytest.mark.parametrize("pair", [(math.nan, 0.0), (0.0, math.inf), ("1e-4", 0.0), (None, 0.0), (True, 0.0),
                                  (1e-4,), 1e-4, (1e3, 0.0)])
def test_bad_gradients_are_refused(pair):
    chain = gradient.read(two_bit(lift=10000), "t")
    with pytest.raises(gradient.GradientError):
        gradient.shift(chain, pair)


@pytest.mark.parametrize("n, temperature", [(0.0, 27.0), (math.nan, 27.0), (1.6, -300.0), (1.6, "27")])
def test_bad_slopes_are_refused(n, temperature):
    with pytest.raises(gradient.GradientError):
        gradient.shift(gradient.read(two_bit(), "t"), (1e-4, 0.0), n, temperature)


# bit count from the configuration

def fine_trim(coarse):
    return coarse.source.parent / "fine-trim.toml"


def plant(monkeypatch, prefix, drop=(), variant=None):
    """Have the command draw dac5 from variant (default the configuration it loads), less the named elements."""
    def kept(island):
        fields = island.name.split(".")
        return not (fields[0] == prefix and len(fields) > 1 and fields[1] in drop)

    def cell(loaded):
        placement = tiler.dac5(variant or loaded)
        rows = [dataclasses.replace(row, islands=[island for island in row.islands if kept(island)])
                for row in placement.rows]
        return dataclasses.replace(placement, rows=rows)
    monkeypatch.setitem(tiler.CELLS, "dac5", cell)


def refused(capsys, argv, *words):
    assert gradient.main(argv) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    lines = captured.err.strip().splitlines()
    assert len(lines) == 1 and lines[0].startswith("gradient: ")
    for word in words:
        assert word in lines[0]


@pytest.mark.parametrize("drop, words", [
    (("shunt4", "series4", "option4"), ("shunt4", "series4", "missing", "5 bits")),
    (("shunt2", "series2", "option2"), ("shunt2", "series2", "missing", "5 bits")),
    (("shunt0",), ("shunt0 is missing", "5 bits")),
], ids=["top bit", "middle bit", "lowest shunt"])
def test_command_refuses_an_output_ladder_short_of_a_bit(monkeypatch, capsys, coarse, drop, words):
    plant(monkeypatch, "output", drop)
    refused(capsys, [str(coarse.source), "--cell", "dac5"], *words)


def test_command_refuses_an_output_ladder_with_an_extra_bit(monkeypatch, capsys, coarse):
    # without the trim: a 6-bit dac5 with it finds no place for its VCAS pin
    six = dataclasses.replace(coarse, bits=6, trim_bits=0, calibration=dataclasses.replace(coarse.calibration, bits=6))
    plant(monkeypatch, "output", variant=six)
    refused(capsys, [str(coarse.source), "--cell", "dac5"], "shunt5", "series5", "outside a ladder of 5 bits")


def test_command_takes_the_calibration_bits_from_their_own_table(monkeypatch, capsys, coarse):
    # fine-trim: a 5-bit output ladder and a 6-bit calibration ladder
    plant(monkeypatch, "calibration", ("shunt5", "series5", "option5"))
    refused(capsys, [str(fine_trim(coarse)), "--cell", "dac5", "--prefix", "calibration"],
            "shunt5", "series5", "missing", "6 bits")
    assert gradient.main([str(fine_trim(coarse)), "--cell", "dac5"]) == 0
    assert "dac5 output: 5 bits" in capsys.readouterr().out


@pytest.mark.parametrize("variant, extra, expected", [
    ("coarse", [], ["dac5 output: 5 bits, 28 fingers",
                    "0.1 mV/um in x: largest change +0.172 LSB at 11 to 12; change at 15 to 16 +0.091 LSB",
                    "0.1 mV/um in y: largest change -0.072 LSB at 15 to 16; change at 15 to 16 -0.072 LSB"]),
    ("coarse", ["--options"], ["dac5 output: 5 bits, 36 fingers",
                               "0.1 mV/um in x: largest change +0.198 LSB at 19 to 20; change at 15 to 16 +0.119 LSB"]),
    ("coarse", ["--prefix", "calibration"], ["dac5 calibration: 5 bits, 28 fingers",
                                             "0.1 mV/um in x: largest change +1.158 LSB at 15 to 16"]),
    ("fine-trim", [], ["dac5 output: 5 bits, 28 fingers",
                       "0.1 mV/um in x: largest change +0.172 LSB at 11 to 12; change at 15 to 16 +0.091 LSB"]),
    # figure as printed at 7a50fe9, not in the layout document
    ("fine-trim", ["--prefix", "calibration"], ["dac5 calibration: 6 bits, 34 fingers",
                                                "0.1 mV/um in x: largest change +2.615 LSB at 31 to 32"]),
])
def test_command_keeps_the_figures_of_whole_ladders(capsys, coarse, variant, extra, expected):
    assert gradient.main([str(coarse.source.parent / f"{variant}.toml"), "--cell", "dac5"] + extra) == 0
    printed = capsys.readouterr().out
    for line in expected:
        assert line in printed


@pytest.mark.parametrize("name, argv, words", [
    ("nope.toml", [], ("no configuration file",)),
    ("garbled.toml", [], ("not valid TOML",)),
    ("nokit.toml", [], ("nokit",)),
    ("plan_sizes.toml", [], ("[calibration]",)),
    ("../../configs/coarse.toml", ["--prefix", "bias"], ("'bias'",)),
])
def test_command_refuses_bad_input_in_one_line(capsys, cases, name, argv, words):
    refused(capsys, [str(cases / name), "--cell", "dac5"] + argv, *words)
