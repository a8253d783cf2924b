import math

import pytest

from jestile.study import bias

UT_27 = bias.thermal_voltage(27.0)
MV = 1e-3


def point(vcas=0.72, lsb=0.2, termination=0.2, cascode_low=0.1, lsb_low=0.14, output=100e-9, full_scale=100e-9):
    return bias.HeadroomPoint(vcas=vcas, full_scale=full_scale, output=output, lsb=lsb, termination=termination,
                              drain=0.25, drain_low=0.23, lsb_low=lsb_low, cascode_low=cascode_low, gate=0.48,
                              node=0.088, reference=1.7e-6)


# headroom rule

def test_exactly_four_ut_passes():
    assert bias.headroom_passes(point(lsb=4 * UT_27, termination=4 * UT_27), UT_27)


@pytest.mark.parametrize("lsb, termination", [(4 * UT_27 - MV, 0.2), (0.2, 4 * UT_27 - MV)])
def test_one_millivolt_short_of_four_ut_fails(lsb, termination):
    assert not bias.headroom_passes(point(lsb=lsb, termination=termination), UT_27)


def test_a_point_off_its_full_scale_fails_whatever_its_headroom():
    assert bias.headroom_passes(point(output=100.5e-9), UT_27)
    assert not bias.headroom_passes(point(output=100.51e-9), UT_27)
    assert not bias.headroom_passes(point(output=64e-9), UT_27)


def test_cascode_saturation_at_four_ut():
    assert bias.cascode_saturated(point(cascode_low=4 * UT_27), UT_27)
    assert not bias.cascode_saturated(point(cascode_low=4 * UT_27 - MV), UT_27)


def test_unit_saturation_at_four_ut():
    assert bias.unit_saturated(point(lsb_low=4 * UT_27), UT_27)
    assert not bias.unit_saturated(point(lsb_low=4 * UT_27 - MV), UT_27)


@pytest.mark.parametrize("broken", [
    dict(lsb=math.nan), dict(termination=None), dict(output="100n"), dict(full_scale=0.0),
])
def test_garbled_points_fail(broken):
    with pytest.raises(bias.BiasError):
        bias.headroom_passes(point(**broken), UT_27)


# least VCAS

def sweep(*passes):
    """Points at 0.70, 0.71, ... V; True keeps 0.2 V of headroom, False 0.05 V."""
    return [point(vcas=round(0.70 + 0.01 * index, 6), lsb=0.2 if good else 0.05) for index, good in enumerate(passes)]


def test_least_vcas_in_either_order():
    points = sweep(False, False, True, True)
    assert bias.required_vcas(points, UT_27) == 0.72
    assert bias.required_vcas(list(reversed(points)), UT_27) == 0.72


def test_least_vcas_at_either_end():
    assert bias.required_vcas(sweep(True, True, True), UT_27) == 0.70
    assert bias.required_vcas(sweep(False, False, True), UT_27) == 0.72


def test_a_failing_point_above_moves_the_least_vcas_up():
    assert bias.required_vcas(sweep(True, False, True), UT_27) == 0.72


def test_no_least_vcas_when_the_top_fails():
    assert bias.required_vcas(sweep(True, True, False), UT_27) is None


@pytest.mark.parametrize("points", [[], sweep(True) + sweep(True), [point(vcas=math.nan)]])
def test_empty_doubled_or_garbled_sweeps_fail(points):
    with pytest.raises(bias.BiasError):
        bias.required_vcas(points, UT_27)


# chosen VCAS

def test_chosen_vcas_is_the_largest_plus_margin_in_either_order():
    assert bias.chosen_vcas([0.72, 0.66, 0.60]) == 0.74
    assert bias.chosen_vcas([0.60, 0.66, 0.72]) == 0.74


def test_chosen_vcas_rounds_up_to_ten_millivolts():
    assert bias.chosen_vcas([0.71]) == 0.73
    assert bias.chosen_vcas([0.7201]) == 0.75


@pytest.mark.parametrize("required", [[], [0.72, None], [math.nan], ["0.72"]])
def test_chosen_vcas_refuses_missing_values(required):
    with pytest.raises(bias.BiasError):
        bias.chosen_vcas(required)


# reading a headroom run

def printed(count=2, cascodes=(0.04, 0.03, 0.05, 0.06, 0.07), output=100e-9):
    values = {}
    for number in range(count):
        label = f"f0p{number}"
        values.update({f"vcas_{label}": 0.70 + 0.01 * number, f"iout_{label}": output, f"iref_{label}": 1.7e-6,
                       f"gate_{label}": 0.478, f"node_{label}": 0.088, f"lsb_{label}": 0.136,
                       f"term_{label}": 0.142, f"drain_{label}": 0.225, f"drainlow_{label}": 0.21,
                       f"lsblow_{label}": 0.12})
        values.update({f"cascode{bit}_{label}": value for bit, value in enumerate(cascodes)})
    return values


@pytest.mark.parametrize("cascodes", [(0.01, 0.03, 0.05, 0.06, 0.07), (0.07, 0.06, 0.05, 0.03, 0.01)])
def test_least_cascode_voltage_at_either_end(cascodes):
    points = bias.headroom_points(printed(cascodes=cascodes), [100e-9], 2, "test")[0]
    assert [item.cascode_low for item in points] == [0.01, 0.01]


def test_missing_or_garbled_printout_fails():
    values = printed()
    del values["lsb_f0p1"]
    with pytest.raises(bias.BiasError, match="printed no lsb_f0p1"):
        bias.headroom_points(values, [100e-9], 2, "test")
    values = printed()
    values["term_f0p0"] = math.inf
    with pytest.raises(bias.BiasError, match="not a finite number"):
        bias.headroom_points(values, [100e-9], 2, "test")


def test_a_run_that_never_reaches_full_scale_fails():
    with pytest.raises(bias.BiasError, match="reaches its full scale"):
        bias.headroom_points(printed(output=50e-9), [100e-9], 2, "test")


# calibration unit width

def ratio_printout(output=100e-9 * 16 / 31):
    return {"temp_t0": 27.0, "gate_t0": 0.478, "output_t0": output, "cal0_t0": output / 2.2, "cal1_t0": output}


def test_ratio_printout_by_hand():
    found = bias.ratio_points(ratio_printout(), "tt", 0.26, (3.0, 6.0), (27.0,), 100e-9 * 16 / 31, "test")[0]
    assert found.ratio(3.0) == pytest.approx(2.2) and found.ratio(6.0) == 1.0
    with pytest.raises(bias.BiasError, match="no calibration unit"):
        found.ratio(4.0)


@pytest.mark.parametrize("change, message", [
    (("cal1_t0", None), "printed no cal1_t0"),
    (("cal0_t0", -1e-9), "not a positive number"),
    (("output_t0", 60e-9), "gate was not set"),
    (("temp_t0", 85.0), "not 27"),
])
def test_broken_ratio_printout_fails(change, message):
    values = ratio_printout()
    name, value = change
    if value is None:
        del values[name]
    else:
        values[name] = value
    with pytest.raises(bias.BiasError, match=message):
        bias.ratio_points(values, "tt", 0.26, (3.0, 6.0), (27.0,), 100e-9 * 16 / 31, "test")


def test_drift_is_the_larger_change_in_either_order():
    assert bias.drift({27.0: 2.0, -40.0: 1.96, 85.0: 2.03}) == pytest.approx(2.0, abs=1e-9)
    assert bias.drift({85.0: 2.03, 27.0: 2.0, -40.0: 2.06}) == pytest.approx(3.0, abs=1e-9)


@pytest.mark.parametrize("ratios", [{-40.0: 2.0, 85.0: 2.0}, {27.0: 2.0}, {27.0: 2.0, 85.0: -1.0},
                                    {27.0: math.nan, 85.0: 2.0}])
def test_drift_needs_a_reference_and_another_temperature(ratios):
    with pytest.raises(bias.BiasError):
        bias.drift(ratios)


def test_width_at_exactly_half_the_limit_is_taken():
    half = bias.DRIFT_LIMIT / 2
    assert bias.chosen_width({3.0: half + 0.5, 4.0: half, 6.0: 0.0}) == 4.0


def test_width_just_over_half_the_limit_is_rejected():
    half = bias.DRIFT_LIMIT / 2
    assert bias.chosen_width({3.0: half + 0.5, 4.0: half + 1e-4, 4.5: 0.8, 6.0: 0.0}) == 4.5


def test_smallest_passing_width_in_either_order():
    assert bias.chosen_width({3.0: 0.1, 6.0: 0.0, 4.5: 0.2}) == 3.0
    assert bias.chosen_width({6.0: 0.0, 4.5: 0.2, 3.0: 0.1}) == 3.0


@pytest.mark.parametrize("drifts", [{}, {3.0: 2.6, 4.0: 1.7}, {3.0: math.nan}, {0.0: 0.1}])
def test_no_width_or_garbled_drifts_fail(drifts):
    with pytest.raises(bias.BiasError):
        bias.chosen_width(drifts)


def test_area_grows_with_width():
    assert bias.calibration_area(3.0) == pytest.approx(400)
    assert bias.calibration_area(6.0) == pytest.approx(800)


# reference current and words

def test_coarse_reference_puts_the_word_at_26():
    reference = bias.reference_current("coarse", 2.3)
    assert reference == pytest.approx(100e-9 * 27 / (31 * 2.3), rel=1e-12)
    assert bias.calibration_word("coarse", 2.3, reference) == 26
    assert bias.continuous_word("coarse", 2.3, reference) == pytest.approx(26, abs=1e-9)


def test_fine_trim_reference_puts_the_word_at_16():
    reference = bias.reference_current("fine-trim", 1.57)
    assert reference == pytest.approx(100e-9 * 24 / (31 * 1.57), rel=1e-12)
    assert bias.calibration_word("fine-trim", 1.57, reference) == 16


def test_word_is_the_closest_full_scale():
    # r IREF 31 = 25.48 target: 25.48/25 = 1.0192 at c = 24 and 25.48/26 = 0.9800 at c = 25, so 24 is closer
    assert bias.calibration_word("coarse", 2.0, 100e-9 * 25.48 / 62) == 24
    # 25.495 target: 1.0198 at c = 24 and 0.9806 at c = 25, so 25, where rounding 24.495 would give 24
    assert bias.calibration_word("coarse", 2.0, 100e-9 * 25.495 / 62) == 25
    # 26.0 and 24.0 target both sit at a word
    assert bias.calibration_word("coarse", 2.0, 100e-9 * 26 / 62) == 25
    assert bias.calibration_word("coarse", 2.0, 100e-9 * 24 / 62) == 23


def test_words_at_the_range_ends():
    assert bias.calibration_word("coarse", 1.0, 100e-9) == 30
    assert bias.calibration_word("coarse", 1.0, 1e-6) == 31
    assert bias.calibration_word("coarse", 1.0, 1e-9) == 0


def test_range_limits():
    assert bias.in_range(0.0) and bias.in_range(31.0)
    assert not bias.in_range(-0.001) and not bias.in_range(31.001)


@pytest.mark.parametrize("call", [
    lambda: bias.full_scale_gain("coarse", 32),
    lambda: bias.full_scale_gain("coarse", 2.0),
    lambda: bias.full_scale_gain("medium", 3),
    lambda: bias.reference_current("medium", 2.3),
    lambda: bias.reference_current("coarse", 0.0),
    lambda: bias.calibration_word("coarse", math.nan, 40e-9),
    lambda: bias.continuous_word("medium", 2.3, 40e-9),
])
def test_bad_word_inputs_fail(call):
    with pytest.raises(bias.BiasError):
        call()


def test_gain_sigma_by_hand():
    element = 1.36
    assert bias.gain_sigma(6.0, 27.0) == pytest.approx(element * math.hypot(0.561, 0.545), rel=1e-12)
    cold = element * (300.15 / 233.15)
    assert bias.gain_sigma(3.0, -40.0) == pytest.approx(math.hypot(0.561 * cold, 0.545 * cold * math.sqrt(2)),
                                                        rel=1e-12)


def test_range_check_near_the_top_of_the_coarse_range():
    # IREF from r = 2.0 at tt; a corner with r 18 % higher puts the word at 27 x 1.18 - 1 = 30.86
    reference, checks = bias.range_check("coarse", {"tt": 2.0, "ss_cold": 2.36}, 6.0, sigmas=0.0)
    assert reference == pytest.approx(100e-9 * 27 / 62)
    found = {check.corner: check for check in checks}
    assert found["ss_cold"].high == pytest.approx(30.86, abs=1e-9)
    assert found["ss_cold"].inside
    _, checks = bias.range_check("coarse", {"tt": 2.0, "ss_cold": 2.38}, 6.0, sigmas=0.0)
    assert not {check.corner: check for check in checks}["ss_cold"].inside


def test_four_sigma_sample_by_hand():
    # W = 6 um at 27 C: 1.36 % x hypot(0.561, 0.545) = 1.0637 %, so 4 sigma moves c + 1 = 27 by 4.255 %
    _, checks = bias.range_check("coarse", {"tt": 2.0}, 6.0)
    sigma = 1.36 * math.hypot(0.561, 0.545)
    assert checks[0].low == pytest.approx(27 * (1 - 0.04 * sigma) - 1, abs=1e-9)
    assert checks[0].high == pytest.approx(27 * (1 + 0.04 * sigma) - 1, abs=1e-9)
    assert checks[0].word == 26 and checks[0].inside


def test_range_check_needs_tt():
    with pytest.raises(bias.BiasError, match="at tt"):
        bias.range_check("coarse", {"ss_cold": 2.3}, 4.0)


def test_unknown_corner_fails():
    with pytest.raises(bias.BiasError, match="unknown corner"):
        bias.corner("sf_cold")
    with pytest.raises(bias.BiasError):
        bias.thermal_voltage(-300.0)


# ngspice, one short run of each deck

@pytest.fixture(scope="module")
def headroom_tt():
    return bias.headroom("tt", [100e-9], [0.70, 0.74])[0]


@pytest.fixture(scope="module")
def ratios_tt():
    return bias.unit_ratios("tt", 0.26, widths=(3.0, 6.0), temperatures=(27.0, -40.0, 85.0))


def test_headroom_run_sets_the_full_scale(headroom_tt):
    for item in headroom_tt.points:
        assert item.output == pytest.approx(100e-9, rel=2e-3)
        # 32 reference units against a ladder of about two: 16 times the ladder's 32/31 of full scale
        assert item.reference / item.output == pytest.approx(512 / 31, rel=0.05)


@pytest.mark.xfail(strict=True, reason="with the cascodes drawn as wide fingers (four of 2 um on the MSB, one of 0.5 um "
                                       "on the LSB) the LSB drain sits 3.9 mV above the MSB drain at tt, 100 nA")
def test_branch_drains_sit_at_one_voltage(headroom_tt):
    for item in headroom_tt.points:
        assert item.node + item.lsb == pytest.approx(item.drain, abs=3e-3)
        assert 0.080 < item.node < 0.096


def test_lsb_headroom_follows_vcas(headroom_tt):
    # the cascode source follows its gate with a slope of 1/n, n between 1 and 1.67
    low, high = headroom_tt.points
    assert 0.6 * 0.040 < high.lsb - low.lsb < 0.040


def test_equal_units_have_a_ratio_of_one(ratios_tt):
    for item in ratios_tt:
        assert item.ratio(6.0) == pytest.approx(1.0, abs=1e-4)
        assert item.output == pytest.approx(100e-9 * 16 / 31, rel=0.01)


def test_word_from_iref_and_r_by_hand(ratios_tt):
    at_27, _, at_85 = ratios_tt
    assert 2.0 < at_27.ratio(3.0) < 2.6
    reference = 100e-9 * 27 / (31 * at_27.ratio(3.0))
    full_scales = [at_85.ratio(3.0) * reference * 31 / (word + 1) for word in range(32)]
    closest = min(range(32), key=lambda word: abs(full_scales[word] - 100e-9))
    assert bias.calibration_word("coarse", at_85.ratio(3.0), bias.reference_current("coarse", at_27.ratio(3.0))) \
        == closest
    assert closest in (25, 26, 27)


@pytest.mark.xfail(strict=True, reason="the 2.29 at 27 C and 2.36 at -40 C of Calibrated mini-DAC library on "
                                        "SKY130, What the kit does to the circuit, hold for single-finger devices; "
                                        "two 1.5 um fingers against two 3 um fingers give about 2.20 and 2.15")
def test_plan_ratio_of_the_3um_unit(ratios_tt):
    at_27, at_cold, _ = ratios_tt
    assert at_27.ratio(3.0) == pytest.approx(2.29, rel=0.01)
    assert at_cold.ratio(3.0) > at_27.ratio(3.0)
