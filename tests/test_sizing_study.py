import math

import numpy as np
import pytest

from jestile.study import sizing_study as study

MSB = 15


def steps(msb=0.0, low=0.0):
    values = np.zeros(31)
    values[MSB] = msb
    values[3] = low
    return values


def test_balancing_factor_picks_the_step_nearest_zero_in_either_order():
    found = {0.83: steps(0.05), 0.85: steps(-0.2), 0.80: steps(0.4)}
    assert study.balancing_factor(found) == 0.83
    assert study.balancing_factor(dict(reversed(list(found.items())))) == 0.83


def test_balancing_factor_tie_goes_to_the_wider_series_unit():
    assert study.balancing_factor({0.84: steps(0.1), 0.86: steps(-0.1)}) == 0.86
    assert study.balancing_factor({0.86: steps(-0.1), 0.84: steps(0.1)}) == 0.86


def test_balancing_factor_needs_a_factor():
    with pytest.raises(study.StudyError):
        study.balancing_factor({})


def test_margin_against_a_hand_value():
    # One step at -0.34 LSB with a sigma of 17 element sigmas of 1.2 %: (1 - 0.34) / (17 * 0.012) = 3.235
    sigmas = np.full(31, 5.0)
    sigmas[MSB] = 17.0
    values = steps(msb=-0.34)
    assert study.monotonic_margin(values, 0.012, sigmas) == pytest.approx(0.66 / 0.204)


def test_margin_takes_the_worst_step_wherever_it_lies():
    sigmas = np.full(31, 10.0)
    first, last = np.zeros(31), np.zeros(31)
    first[0], last[-1] = -0.5, -0.5
    assert study.monotonic_margin(first, 0.01, sigmas) == pytest.approx(5.0)
    assert study.monotonic_margin(last, 0.01, sigmas) == pytest.approx(5.0)


def test_margin_refuses_bad_sigmas():
    with pytest.raises(study.StudyError):
        study.monotonic_margin(np.zeros(31), 0.0, np.ones(31))
    with pytest.raises(study.StudyError):
        study.monotonic_margin(np.zeros(31), 0.01, np.ones(30))


def test_smallest_passing_unit_just_past_the_margin():
    margins = {5.0: {"tt": 3.5, "ss_cold": 3.29}, 6.0: {"tt": 4.0, "ss_cold": 3.3}, 7.0: {"tt": 5.0, "ss_cold": 4.0}}
    assert study.smallest_passing(margins) == 6.0
    assert study.smallest_passing(dict(reversed(list(margins.items())))) == 6.0
    with pytest.raises(study.StudyError, match="no unit"):
        study.smallest_passing({5.0: {"tt": 3.29}})


def test_expected_bits_against_a_hand_calculation():
    # 1.36 % element sigma, 0.276 ladder figure, step 1/27: sigma = hypot(0.375 %, 1.069 %) = 1.133 %, 6 sigma 6.80 %
    found = study.expected_bits(0.0136, 0.276, 1 / 27)
    assert found == pytest.approx(math.log2(1 / (6 * math.hypot(0.276 * 0.0136, 1 / 27 / math.sqrt(12)))))
    assert found == pytest.approx(3.88, abs=0.01)


def test_ladder_devices_follow_the_series_factor():
    devices = study.ladder_devices(6.0, 0.83)
    assert len(devices) == 6 * 2 + 4 * 4
    assert {d.width for d in devices} == {3.0, 2.49}
