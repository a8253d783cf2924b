import math

import numpy as np
import pytest

from jestile import ladder

# Power fractions of the nominal 3-bit w2w ladder, from node voltages 1, 1/2, 1/4 and a total of 2:
# shunts 1/2, 1/8, 1/32, termination 1/32, series pairs 1/4 and 1/16, so each series unit 1/8 and 1/32.
# d(ln G) / d(ln g) of a unit is its power fraction, so sigma(G) / G = sqrt(sum of squares) unit sigmas.
THREE_BIT_SQUARES = (1 / 2) ** 2 + (1 / 8) ** 2 + 2 * (1 / 32) ** 2 + 2 * (1 / 8) ** 2 + 2 * (1 / 32) ** 2


# exact splits

def test_one_bit_split():
    branches, termination, conductance = ladder.split([[1.1, 0.9]], np.empty((1, 0)))
    assert branches[0, 0] == pytest.approx(0.55)
    assert termination[0] == pytest.approx(0.45)
    assert conductance[0] == pytest.approx(2.0)


def test_nominal_ladder_splits_in_binary():
    branches, termination, conductance = ladder.split([[1, 1, 1, 1]], [[2, 2]])
    assert list(branches[0]) == pytest.approx([1 / 2, 1 / 4, 1 / 8])
    assert termination[0] == pytest.approx(1 / 8)
    assert conductance[0] == pytest.approx(2)


def test_wider_first_series_element():
    # load at node 2 is 1 + 2 * 2 / 4 = 2; at node 1 it is 1 + 2.2 * 2 / 4.2
    branches, _, _ = ladder.split([[1, 1, 1, 1]], [[2.2, 2]])
    load = 1 + 2.2 * 2 / 4.2
    assert branches[0, 0] == pytest.approx(1 / load)
    assert branches[0, 1] == pytest.approx((1 - 1 / load) / 2)


def test_staircase_codes_put_the_msb_first():
    staircase = ladder.codes(np.array([[0.5, 0.25, 0.125]]))
    assert list(staircase[0]) == pytest.approx([0, 0.125, 0.25, 0.375, 0.5, 0.625, 0.75, 0.875])


# Monte Carlo against propagation of error

def test_msb_current_against_the_hand_sigma():
    # ln(b1) = ln(g1) - ln(G): the MSB shunt counts 1 - 1/2, every other unit minus its power fraction,
    # so the sum of squares is the same as for G and sigma(b1) = b1 * sqrt(THREE_BIT_SQUARES) = 0.2742 unit sigmas
    sigma = 0.001
    staircases = ladder.current_biased(3, sigma, 200000, seed=5)
    assert staircases[:, 4].std(ddof=1) / sigma == pytest.approx(0.5 * math.sqrt(THREE_BIT_SQUARES), rel=0.01)


def test_voltage_biased_current_against_the_hand_sigma():
    sigma = 0.001
    whole, _ = ladder.voltage_biased(3, sigma, 200000, seed=5)
    assert whole.mean() == pytest.approx(2, rel=1e-4)
    assert whole.std(ddof=1) / whole.mean() / sigma == pytest.approx(math.sqrt(THREE_BIT_SQUARES), rel=0.01)


# the seed's and the plan's ladder figures at 5 bits

@pytest.fixture(scope="module")
def five_bits():
    return ladder.study(5, 0.01, 20000, seed=1)


def test_worst_sigma_is_0276_at_code_15(five_bits):
    # each sample normalised to its own I(31)
    assert five_bits["worst_sigma"] / 0.01 == pytest.approx(0.276, abs=0.005)
    assert five_bits["worst_code"] == 15


def test_dnl_sigma_is_17_element_sigmas(five_bits):
    # sigma of the 15 to 16 step in LSB of I(31) / 31, over the element sigma as a fraction
    assert five_bits["dnl_sigma"] / 0.01 == pytest.approx(17, abs=0.5)
    assert five_bits["dnl_step"] == 15


def test_voltage_biased_ladder_current_is_0546(five_bits):
    assert five_bits["whole_spread"] / 0.01 == pytest.approx(0.546, abs=0.005)


@pytest.mark.xfail(strict=True, reason="0.546 is the spread of the whole ladder current; "
                                        "the output at code 31, without the termination, gives about 0.56")
def test_voltage_biased_full_scale_is_0546(five_bits):
    assert five_bits["full_scale_spread"] / 0.01 == pytest.approx(0.546, abs=0.005)


def test_worst_sigma_stays_near_0276_from_3_to_9_bits():
    ratios = [ladder.study(bits, 0.01, 4000, seed=2)["worst_sigma"] / 0.01 for bits in ladder.BITS]
    assert all(0.26 < ratio < 0.30 for ratio in ratios)
    assert max(ratios) - min(ratios) < 0.025


def test_worst_sigma_scales_with_element_sigma():
    small = ladder.study(5, 0.001, 4000, seed=3)["worst_sigma"] / 0.001
    large = ladder.study(5, 0.1, 4000, seed=3)["worst_sigma"] / 0.1
    assert large == pytest.approx(small, rel=0.03)


def test_resistor_arrangement_is_below_the_mos_one():
    # two units in series for each 2R halve the shunt variance, so the r2r ladder is better matched
    mos = ladder.study(5, 0.01, 4000, seed=4)["worst_sigma"]
    resistor = ladder.study(5, 0.01, 4000, seed=4, arrangement="r2r")["worst_sigma"]
    assert resistor / mos == pytest.approx(0.224 / 0.276, rel=0.04)


def test_fixed_seed_repeats():
    first = ladder.current_biased(4, 0.01, 10, seed=9)
    assert np.array_equal(first, ladder.current_biased(4, 0.01, 10, seed=9))
    assert not np.array_equal(first, ladder.current_biased(4, 0.01, 10, seed=10))


# bad inputs and the edges that pass

@pytest.mark.parametrize("bits, sigma, samples, arrangement", [
    (2, 0.01, 10, "w2w"),
    (10, 0.01, 10, "w2w"),
    (5.0, 0.01, 10, "w2w"),
    (True, 0.01, 10, "w2w"),
    (5, -0.01, 10, "w2w"),
    (5, 0, 10, "w2w"),
    (5, math.nan, 10, "w2w"),
    (5, 0.01, 0, "w2w"),
    (5, 0.01, 1, "w2w"),
    (5, 0.01, 10, "r-2r"),
])
def test_bad_inputs_fail(bits, sigma, samples, arrangement):
    with pytest.raises(ValueError):
        ladder.current_biased(bits, sigma, samples, arrangement=arrangement)


@pytest.mark.parametrize("bits, sigma, samples", [(3, 0.01, 10), (9, 0.01, 10), (5, 1e-9, 2)])
def test_edges_pass(bits, sigma, samples):
    assert ladder.current_biased(bits, sigma, samples).shape == (samples, 2**bits)


def test_negative_units_fail():
    with pytest.raises(ValueError, match="zero or negative"):
        ladder.current_biased(5, 1.0, 100)


def test_split_needs_matching_elements():
    with pytest.raises(ValueError):
        ladder.split([[1, 1, 1, 1]], [[2]])


def test_command_line_prints_the_tables(capsys):
    assert ladder.main(["--samples", "200", "--seed", "1"]) == 0
    out = capsys.readouterr().out
    assert out.count("\n| 5 |") == 2
    assert ladder.main(["--samples", "1"]) == 1
