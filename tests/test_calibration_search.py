"""The calibration search of the dac5 benches, run in ngspice on a stand-in cell with a known full scale per word."""

from pathlib import Path

import pytest

from jestile import spice

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ["staircase", "drift", "compliance"]
TARGET = 100e-9
RATIO = 1.56        # output against calibration ladder strength, as in the coarse cell at tt
REFERENCE = 0.5535  # the coarse cell's iref_ratio

# Behavioural stand-in for dac5: IOUT(w) = r IREF w / (c + 1), times a factor for each calibration word that lets a
# case plant a local step back of the calibration ladder. Bench side only, never part of a signed-off cell.
STAND_IN = """
.subckt dac5 IREF IOUT DUMP VCAS VSS LAW W4 W3 W2 W1 W0 WB4 WB3 WB2 WB1 WB0 C4 C3 C2 C1 C0 CB4 CB3 CB2 CB1 CB0
Vsense IREF VSS 0
Bword word VSS V = 16*(v(C4) > 0.9) + 8*(v(C3) > 0.9) + 4*(v(C2) > 0.9) + 2*(v(C1) > 0.9) + (v(C0) > 0.9)
Bcode code VSS V = 16*(v(W4) > 0.9) + 8*(v(W3) > 0.9) + 4*(v(W2) > 0.9) + 2*(v(W1) > 0.9) + (v(W0) > 0.9)
Rword word VSS 1e6
Rcode code VSS 1e6
Bout IOUT VSS I = {ratio}*i(Vsense)*v(code)/(v(word) + 1)*pwl(v(word), FACTORS)
* branch drains that the staircase bench prints
Rdt out_dt VSS 1e6
Rd4 out_d4 VSS 1e6
Rd3 out_d3 VSS 1e6
Rd2 out_d2 VSS 1e6
Rd1 out_d1 VSS 1e6
Rd0 out_d0 VSS 1e6
.ends
"""


def full_scales(factors, iref_pct=0.0):
    iref = TARGET * REFERENCE * (1 + iref_pct / 100)
    return [RATIO * iref * 31 / (word + 1) * factors[word] for word in range(32)]


def exhaustive(scales):
    """The word that a search over all 32 words keeps, and whether two neighbours bracket the target."""
    word = min(range(32), key=lambda c: (abs(scales[c] - TARGET), c))
    found = any((scales[c - 1] - TARGET) * (scales[c] - TARGET) <= 0 for c in range(1, 32))
    return word, int(found)


def run_search(bench, factors, iref_pct=0.0, tmp_path=None):
    body = (ROOT / "benches" / f"{bench}.sp").read_text().split("\n", 1)[1]
    points = ", ".join(f"{word}, {factor!r}" for word, factor in enumerate(factors))
    deck = (f"{bench} calibration search on a stand-in\n.param vdd=1.8\n.param iref_ratio={REFERENCE}\n"
            f".param ratio={RATIO}\n" + STAND_IN.replace("FACTORS", points) + body +
            f"\n.param iref_pct={iref_pct}\n.end\n")
    values, _ = spice.run(deck, timeout=120, keep=tmp_path)
    return int(values["cal_word"]), int(values["cal_found"])


def factors_with(changes):
    factors = [1.0] * 32
    for word, factor in changes.items():
        factors[word] = factor
    return factors


@pytest.mark.parametrize("bench", BENCHES)
def test_nominal_reference_finds_the_nearest_word(bench, tmp_path):
    factors = factors_with({})
    # r IREF 31 / (c + 1) = 100 nA at c + 1 = 26.77, so 26 (99.1 nA) beats 25 (103.0 nA)
    assert exhaustive(full_scales(factors)) == (26, 1)
    assert run_search(bench, factors, tmp_path=tmp_path) == (26, 1)


@pytest.mark.parametrize("iref_pct, expected", [(-25, (19, 1)), (25, (31, 0)), (-97, (0, 0))])
def test_reference_offset_moves_the_word(iref_pct, expected, tmp_path):
    # the bench's IREF line must scale with iref_pct: 25 % low puts c + 1 at 20.07, 25 % high past the last word
    assert exhaustive(full_scales(factors_with({}), iref_pct)) == expected
    assert run_search("staircase", factors_with({}), iref_pct, tmp_path) == expected


def test_iref_line_uses_the_offset():
    lines = [line for line in (ROOT / "benches" / "staircase.sp").read_text().splitlines() if line.startswith("Iref ")]
    assert lines == ["Iref vdd iref {ifs*1e-9*iref_ratio*(1 + iref_pct/100)}"]


# A local step back beside the bracket of words 25 and 26: word 24 dipped to 100.3 nA or word 27 lifted to
# 100.4 nA lands nearer the target than word 26 (99.1 nA), so the pick of the least distance is tested on both sides.
STEPS_BACK = {
    "nearer below the bracket": {24: 0.9365},
    "nearer above the bracket": {27: 1.05},
    "step back far from the target": {15: 0.93, 16: 1.07},
}


@pytest.mark.parametrize("changes", STEPS_BACK.values(), ids=STEPS_BACK.keys())
def test_narrowed_search_keeps_the_exhaustive_word(changes, tmp_path):
    factors = factors_with(changes)
    expected = exhaustive(full_scales(factors))
    assert run_search("staircase", factors, tmp_path=tmp_path) == expected


def test_cases_differ_from_the_plain_ladder():
    # each planted step back must change what an exhaustive search keeps, or the case tests nothing
    plain = exhaustive(full_scales(factors_with({})))
    for name in ("nearer below the bracket", "nearer above the bracket"):
        assert exhaustive(full_scales(factors_with(STEPS_BACK[name]))) != plain, name


@pytest.mark.xfail(strict=True, reason="the bisection assumes that the full scale falls as the word rises; a dip "
                   "at a word that the bisection does not read and that lies more than two words from the bracket is "
                   "never seen, while the search over all 32 words would keep it")
def test_deep_dip_away_from_the_bracket(tmp_path):
    # the bisection reads words 15, 23, 27, 25, 26 and then 28; word 21 (121.7 nA) dipped by 17.8 % lands at 100.0 nA
    factors = factors_with({21: 0.8217})
    expected = exhaustive(full_scales(factors))
    assert expected[0] == 21
    assert run_search("staircase", factors, tmp_path=tmp_path) == expected
