"""The trim and calibration searches of the dac5 benches, run in ngspice on a stand-in cell with a known full scale
per word and a known step from code 15 to 16 per trim word."""

from pathlib import Path

import pytest

from jestile import spice

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ["staircase", "drift", "compliance"]
TARGET = 100e-9
RATIO = 1.56        # output against calibration ladder strength, as in the coarse cell at tt
REFERENCE = 0.5535  # the coarse cell's iref_ratio before it was re-centred on word 23
NOMINAL = 26        # its nominal word then
EXACT = [1.0] * 4   # weight of the MSB branch at each trim word, in units of 16: 1 gives an exact step at 16
SEARCH = "source benches/dac5_search.ngs"
SCRIPT = ROOT / "benches" / "dac5_search.ngs"

# Behavioural stand-in for dac5: IOUT(w) = r IREF w / (c + 1), times a factor for each calibration word that lets a
# case plant a local step back of the calibration ladder. The MSB branch weighs 16 times a level for each trim word,
# one set of levels at the nominal calibration word and another at every other word, and the output is zero unless
# S and SB are complements. Bench side only, never part of a signed-off cell.
STAND_IN = """
.subckt dac5 IREF IOUT DUMP VCAS VSS LAW S1 S0 SB1 SB0 W4 W3 W2 W1 W0 WB4 WB3 WB2 WB1 WB0 C4 C3 C2 C1 C0 CB4 CB3 CB2
+ CB1 CB0
Vsense IREF VSS 0
Bword word VSS V = 16*(v(C4) > 0.9) + 8*(v(C3) > 0.9) + 4*(v(C2) > 0.9) + 2*(v(C1) > 0.9) + (v(C0) > 0.9)
Btrim trim VSS V = 2*(v(S1) > 0.9) + (v(S0) > 0.9)
Bpaired paired VSS V = ((v(S1) > 0.9) != (v(SB1) > 0.9))*((v(S0) > 0.9) != (v(SB0) > 0.9))
Bmsb msb VSS V = abs(v(word) - NOMINAL) < 0.5 ? pwl(v(trim), LEVELS) : pwl(v(trim), AWAY)
Bcode code VSS V = 16*(v(W4) > 0.9)*v(msb) + 8*(v(W3) > 0.9) + 4*(v(W2) > 0.9) + 2*(v(W1) > 0.9) + (v(W0) > 0.9)
Rword word VSS 1e6
Rtrim trim VSS 1e6
Rpaired paired VSS 1e6
Rmsb msb VSS 1e6
Rcode code VSS 1e6
Bout IOUT VSS I = {ratio}*i(Vsense)*v(code)/(v(word) + 1)*pwl(v(word), FACTORS)*v(paired)
* branch drains that the staircase bench prints
Rdt out_dt VSS 1e6
Rd4 out_d4 VSS 1e6
Rd3 out_d3 VSS 1e6
Rd2 out_d2 VSS 1e6
Rd1 out_d1 VSS 1e6
Rd0 out_d0 VSS 1e6
.ends
"""


def full_scales(factors, iref_pct=0.0, level=1.0):
    iref = TARGET * REFERENCE * (1 + iref_pct / 100)
    return [RATIO * iref * (16 * level + 15) / (word + 1) * factors[word] for word in range(32)]


def exhaustive(scales):
    """The word that a search over all 32 words keeps, and whether two neighbours bracket the target."""
    word = min(range(32), key=lambda c: (abs(scales[c] - TARGET), c))
    found = any((scales[c - 1] - TARGET) * (scales[c] - TARGET) <= 0 for c in range(1, 32))
    return word, int(found)


def step_error(level):
    """The step from code 15 to 16 against I(16)/16, less one."""
    return abs(16 * (16 * level - 15) / (16 * level) - 1)


def nearest_trim(levels):
    return min(range(4), key=lambda word: (step_error(levels[word]), word))


def run_deck(bench, factors, iref_pct=0.0, tmp_path=None, levels=EXACT, away=None, trim=None, nominal=NOMINAL,
             script=SCRIPT):
    """What the bench prints, and its log, on the stand-in. nominal=None leaves nominal_word undefined."""
    body = (ROOT / "benches" / f"{bench}.sp").read_text().split("\n", 1)[1]
    assert body.count(SEARCH) == 1, f"{bench}.sp must source the search once"
    body = body.replace(SEARCH, f"source {script}")
    points = ", ".join(f"{word}, {factor!r}" for word, factor in enumerate(factors))
    stand_in = (STAND_IN.replace("FACTORS", points).replace("NOMINAL", str(NOMINAL if nominal is None else nominal))
                .replace("LEVELS", ", ".join(f"{word}, {level!r}" for word, level in enumerate(levels)))
                .replace("AWAY", ", ".join(f"{word}, {level!r}" for word, level in enumerate(away or levels))))
    header = f"{bench} searches on a stand-in\n.param vdd=1.8\n.param iref_ratio={REFERENCE}\n.param ratio={RATIO}\n"
    if nominal is not None:
        header += f".param nominal_word={nominal}\n"
    tail = f"\n.param iref_pct={iref_pct}\n" + (f".param trim={trim}\n" if trim is not None else "") + ".end\n"
    values, _ = spice.run(header + stand_in + body + tail, timeout=120, keep=tmp_path)
    return values, (tmp_path / "run.log").read_text() if tmp_path else ""


def run_search(bench, factors, iref_pct=0.0, tmp_path=None):
    values, _ = run_deck(bench, factors, iref_pct, tmp_path)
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


# the trim search

def test_trim_default_is_set_once():
    lines = [line for line in (ROOT / "benches" / "staircase.sp").read_text().splitlines()
             if line.startswith(".param trim")]
    assert lines == [".param trim=-1"]


# Levels of the MSB branch for each trim word. The first four cases hold two unequal errors in both orders, once
# with the short step nearer and once with the long one. A level of 1.001 lies nearer than 0.999 by 0.00003 of
# I(16)/16, the least difference tested; an exact tie is decided by the last digits of the solution.
TRIMS = {
    "short step nearer, word 1": ([0.95, 0.998, 1.004, 1.02], 1),
    "short step nearer, word 2": ([0.95, 1.004, 0.998, 1.02], 2),
    "long step nearer, word 1": ([0.95, 1.002, 0.997, 1.02], 1),
    "long step nearer, word 2": ([0.95, 0.997, 1.002, 1.02], 2),
    "first word": ([1.001, 1.02, 1.04, 1.06], 0),
    "last word": ([0.94, 0.96, 0.98, 0.999], 3),
    "just nearer, word 1": ([0.9, 1.001, 0.999, 1.1], 1),
    "just nearer, word 2": ([0.9, 0.999, 1.001, 1.1], 2),
}


@pytest.mark.parametrize("levels, kept", TRIMS.values(), ids=TRIMS.keys())
def test_trim_search_keeps_the_nearest_step(levels, kept, tmp_path):
    assert nearest_trim(levels) == kept
    values, _ = run_deck("staircase", factors_with({}), tmp_path=tmp_path, levels=levels)
    assert int(values["trim_word"]) == kept


@pytest.mark.parametrize("bench", BENCHES)
def test_calibration_runs_at_the_kept_trim(bench, tmp_path):
    # word 2 is kept; at word 0 the full scale is 5 % low, where the calibration would keep word 24
    levels, factors = [0.9, 0.95, 1.0, 1.05], factors_with({})
    expected = exhaustive(full_scales(factors, level=levels[2]))
    assert expected != exhaustive(full_scales(factors, level=levels[0]))
    values, _ = run_deck(bench, factors, tmp_path=tmp_path, levels=levels)
    assert (int(values["trim_word"]), int(values["cal_word"]), int(values["cal_found"])) == (2, *expected)


@pytest.mark.parametrize("nominal", [0, 16, 26, 31])
def test_trim_is_read_at_the_nominal_word(nominal, tmp_path):
    # the exact step is at trim word 2 on the nominal word and at trim word 0 on every other word
    values, _ = run_deck("staircase", factors_with({}), tmp_path=tmp_path, levels=[0.95, 0.98, 1.0, 1.02],
                         away=[1.0, 1.02, 1.04, 1.06], nominal=nominal)
    assert int(values["trim_word"]) == 2


@pytest.mark.parametrize("trim", [0, 3])
def test_held_trim_skips_the_search(trim, tmp_path):
    levels, factors = [0.9, 0.95, 1.0, 1.05], factors_with({})
    searched, searched_log = run_deck("staircase", factors, tmp_path=tmp_path / "searched", levels=levels)
    held, held_log = run_deck("staircase", factors, tmp_path=tmp_path / "held", levels=levels, trim=trim)
    assert int(searched["trim_word"]) == 2
    assert int(held["trim_word"]) == trim
    assert (int(held["cal_word"]), int(held["cal_found"])) == exhaustive(full_scales(factors, level=levels[trim]))
    assert held_log.count("Doing analysis") <= 40


def test_trim_search_takes_eight_operating_points(tmp_path):
    levels, factors = [0.9, 0.95, 1.0, 1.05], factors_with({})
    _, searched = run_deck("staircase", factors, tmp_path=tmp_path / "searched", levels=levels)
    _, held = run_deck("staircase", factors, tmp_path=tmp_path / "held", levels=levels, trim=2)
    assert searched.count("Doing analysis") - held.count("Doing analysis") == 8
    assert searched.count("Doing analysis") <= 48


@pytest.mark.parametrize("trim", [-2, 4, 1.5])
def test_trim_outside_the_words_fails(trim, tmp_path):
    with pytest.raises(spice.SpiceError, match="the bench parameter trim is"):
        run_deck("staircase", factors_with({}), tmp_path=tmp_path, trim=trim)


@pytest.mark.parametrize("nominal", [-1, 32, 25.5])
def test_nominal_word_outside_the_words_fails(nominal, tmp_path):
    with pytest.raises(spice.SpiceError, match="the nominal calibration word is"):
        run_deck("staircase", factors_with({}), tmp_path=tmp_path, nominal=nominal)


def test_missing_nominal_word_fails(tmp_path):
    with pytest.raises(spice.SpiceError):
        run_deck("staircase", factors_with({}), tmp_path=tmp_path, nominal=None)
    assert "Undefined parameter [nominal_word]" in (tmp_path / "run.log").read_text()


def test_missing_search_script_fails(tmp_path):
    with pytest.raises(spice.SpiceError):
        run_deck("staircase", factors_with({}), tmp_path=tmp_path, script=tmp_path / "absent.ngs")
    assert "absent.ngs: No such file or directory" in (tmp_path / "run.log").read_text()
