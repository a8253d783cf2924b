import math
from pathlib import Path

import numpy as np
import pytest

from jestile import sizing

SIZING = Path(__file__).resolve().parent / "cases" / "sizing"


@pytest.fixture(scope="module")
def kit_mismatch():
    return sizing.mismatch()


@pytest.fixture(scope="module")
def devices():
    return {corner: sizing.sweep(corner) for corner in sizing.CORNERS}


@pytest.fixture(scope="module")
def pairs(devices):
    return sizing.pair_monte_carlo(devices["tt"].gate)


# constants from the kit

def test_matching_constant_of_the_kit(kit_mismatch):
    assert kit_mismatch.constant == pytest.approx(3.356e-3, rel=1e-12)
    assert kit_mismatch.mismatch_factor == 1
    assert kit_mismatch.constant_file.name == "models_global.spice"
    assert kit_mismatch.model_file.name == "models_fet.spice"
    assert len(kit_mismatch.bins) == 48


@pytest.mark.parametrize("width, length, factor", [
    (6, 6, (0.008 * 8 / 6 + 0.992) * (0.035 * 7 / 6 + 0.965) * (0.001 * 56 / 36 + 0.999)),
    (3, 3, (0.008 * 8 / 3 + 0.992) * (0.035 * 7 / 3 + 0.965) * (0.001 * 56 / 9 + 0.999)),
])
def test_geometry_factor_against_the_hand_product(kit_mismatch, width, length, factor):
    assert kit_mismatch.geometry_factor(width, length) == pytest.approx(factor, rel=1e-12)


def test_threshold_sigma_of_a_6um_unit(kit_mismatch):
    # 3.356 mV um / 6 um = 0.5593 mV, times 1.0091
    assert kit_mismatch.threshold_sigma(6, 6) == pytest.approx(0.5644e-3, rel=2e-4)


@pytest.mark.parametrize("width, length", [(0.42, 6), (1010, 6), (6, 0.15), (6, 20.2)])
def test_sizes_at_the_bin_limits_pass(kit_mismatch, width, length):
    assert kit_mismatch.threshold_sigma(width, length) > 0


@pytest.mark.parametrize("width, length", [(0.419, 6), (1010.1, 6), (6, 0.149), (6, 20.21), (0, 6), (6, math.nan)])
def test_sizes_just_past_the_bin_limits_fail(kit_mismatch, width, length):
    with pytest.raises(sizing.SizingError):
        kit_mismatch.threshold_sigma(width, length)


def test_cut_down_kit_parses():
    constants = sizing.mismatch(SIZING / "small")
    assert constants.constant == 4e-3
    # (0.1 * 2 / 2 + 0.8) * (0.5 / 2 + 1.0) = 1.125
    assert constants.geometry_factor(2, 2) == pytest.approx(1.125, rel=1e-12)
    assert constants.threshold_sigma(2, 2) == pytest.approx(4e-3 * 1.125 / 2, rel=1e-12)
    with pytest.raises(sizing.SizingError, match="outside every model bin"):
        constants.threshold_sigma(2, 8.01)


@pytest.mark.parametrize("case, message", [
    ("missing", "is missing"),
    ("garbled_constant", "not a number"),
    ("garbled_geometry", "cannot parse"),
])
def test_broken_kit_files_fail(case, message):
    with pytest.raises(sizing.SizingError, match=message):
        sizing.mismatch(SIZING / case).threshold_sigma(2, 2)


def test_missing_library_fails(tmp_path):
    with pytest.raises(sizing.SizingError, match="model library is missing"):
        sizing.mismatch(tmp_path)


def test_missing_section_fails():
    with pytest.raises(sizing.SizingError, match="no section 'ss'"):
        sizing.mismatch(SIZING / "small", section="ss")


# hand figures

def test_thermal_voltage_at_27c():
    # k T / q with k = 1.380649e-23 J/K and q = 1.602176634e-19 C
    assert sizing.thermal_voltage(27) == pytest.approx(1.380649e-23 * 300.15 / 1.602176634e-19, rel=1e-6)
    assert sizing.thermal_voltage(27) == pytest.approx(25.865e-3, rel=1e-4)


def test_predicted_sigma_of_a_6um_unit(kit_mismatch):
    # 0.5644 mV / (1.6 * 25.865 mV) = 1.3638 %
    assert sizing.current_sigma(kit_mismatch, 6, 6, 1.6, 27) == pytest.approx(0.013638, rel=1e-3)


@pytest.mark.parametrize("n, temperature", [(0.99, 27), (math.nan, 27), (1.6, -273.15)])
def test_unphysical_prediction_inputs_fail(kit_mismatch, n, temperature):
    with pytest.raises(sizing.SizingError):
        sizing.current_sigma(kit_mismatch, 6, 6, n, temperature)


# output parsing

def test_printed_values_are_read():
    values = sizing.read_printed("gate_voltage        =  4.680559e-01\nn = 1.636388e+00\n", ["gate_voltage", "n"])
    assert values == {"gate_voltage": 0.4680559, "n": 1.636388}


@pytest.mark.parametrize("text, message", [
    ("n = 1.636388e+00\n", "prints no knee"),
    ("n = 1.636388e+00\nknee = 1.17O6e-01\n", "not a number"),
    ("n = 1.636388e+00\nknee = nan\n", "not a finite number"),
])
def test_missing_or_garbled_printed_values_fail(text, message):
    with pytest.raises(sizing.SizingError, match=message):
        sizing.read_printed(text, ["n", "knee"])


def _pair_lines(count, drop=None):
    lines = []
    for index in range(count):
        for side in "ab":
            if (index, side) != drop:
                lines.append(f"v.x{index // 100}.x{index // 10 % 10}.x{index % 10}.v{side}#branch = 5.0{index:03d}e-08")
    return "\n".join(lines)


def test_pair_currents_are_read():
    currents = sizing.pair_currents(_pair_lines(200))
    assert currents.shape == (200, 2)
    assert currents[0, 0] == pytest.approx(5.0e-8)


@pytest.mark.parametrize("text, message", [
    (_pair_lines(199), "199 pairs"),
    (_pair_lines(200, drop=(7, "b")), "lacks a current"),
])
def test_short_pair_output_fails(text, message):
    with pytest.raises(sizing.SizingError, match=message):
        sizing.pair_currents(text)


def test_deck_markers_must_match_the_values():
    assert sizing.fill(".lib @library@ tt", {"library": "/kit"}) == ".lib /kit tt"
    with pytest.raises(sizing.SizingError, match="no value for library"):
        sizing.fill(".lib @library@ tt", {})
    with pytest.raises(sizing.SizingError, match="no place for seed"):
        sizing.fill(".lib @library@ tt", {"library": "/kit", "seed": 1})


def test_ngspice_error_fails(tmp_path):
    with pytest.raises(sizing.SizingError, match="broken.sp failed .*Error: RHS"):
        sizing.run(SIZING / "broken.sp", {}, folder=tmp_path)
    assert (tmp_path / "run.log").is_file()


def test_figure_missing_from_a_run_fails(tmp_path):
    output = sizing.run(SIZING / "no_figure.sp", {}, folder=tmp_path)
    assert sizing.read_printed(output, ["ut"])["ut"] == pytest.approx(0.025865)
    with pytest.raises(sizing.SizingError, match="prints no n"):
        sizing.read_printed(output, ["ut", "n"])


@pytest.mark.parametrize("arguments", [
    {"corner": "ss"},
    {"current": 1.0001e-5},
    {"current": 0.9999e-12},
    {"width": 0.419},
])
def test_sweep_inputs_past_their_limits_fail(arguments):
    with pytest.raises(sizing.SizingError):
        sizing.sweep(**arguments)


@pytest.mark.parametrize("gate", [0.0, 1.8, math.inf])
def test_monte_carlo_gate_outside_the_supply_fails(gate):
    with pytest.raises(sizing.SizingError):
        sizing.pair_monte_carlo(gate)


# kit sweeps

def test_deck_and_module_use_one_thermal_voltage(devices):
    for device in devices.values():
        assert device.printed["ut"] == pytest.approx(device.ut, rel=1e-6)


def test_gate_sets_the_unit_current(devices):
    for device in devices.values():
        assert device.printed["current_drain_900mv"] == pytest.approx(50e-9, rel=1e-3)
    assert devices["ss_cold"].gate > devices["tt"].gate > devices["ff_hot"].gate


def test_slope_factor_against_two_points(devices):
    device = devices["tt"]
    points = device.printed
    two_point = (points["gate_high"] - points["gate_low"]) / (
        device.ut * math.log(points["current_high"] / points["current_low"]))
    assert device.n == pytest.approx(two_point, rel=2e-3)
    assert 1.5 < device.n < 1.8


def test_source_coefficient_against_two_points(devices):
    device = devices["tt"]
    points = device.printed
    near_zero = -device.ut * math.log(points["current_source_10mv"] / points["current_source_0mv"]) / 0.010
    near_100mv = -device.ut * math.log(points["current_source_105mv"] / points["current_source_95mv"]) / 0.010
    chord = -device.ut * math.log(points["current_source_150mv"] / points["current_source_0mv"]) / 0.150
    assert device.a_near_zero == pytest.approx(near_zero, rel=1e-4)
    assert device.a_near_100mv == pytest.approx(near_100mv, rel=1e-4)
    assert device.a == pytest.approx(chord, rel=0.03)


def test_source_coefficient_of_case_s1(devices):
    # Design review of the mini-DAC plan, second reading, case S1: 0.84 fitted at tt, 0.78 near Vs = 0
    assert devices["tt"].a == pytest.approx(0.84, abs=0.005)
    assert devices["tt"].a_near_zero == pytest.approx(0.78, abs=0.005)
    for device in devices.values():
        assert device.a_near_zero < device.a < device.a_near_100mv < 1


def test_drain_figures_against_hand_values(devices):
    device = devices["tt"]
    points = device.printed
    slope = math.log(points["current_drain_900mv"] / points["current_drain_200mv"]) / 0.7
    assert device.drain_slope == pytest.approx(slope, rel=1e-4)
    # with a straight ln I above the knee, 99 % of I(0.9 V) lies ln(0.99) / slope below 0.9 V
    assert device.vds99 == pytest.approx(0.9 + math.log(0.99) / device.drain_slope, abs=0.02)
    # the exponential term alone reaches 99 % at UT ln 100
    assert device.knee == pytest.approx(device.ut * math.log(100), rel=0.15)


def test_monte_carlo_of_unit_pairs_meets_the_prediction(kit_mismatch, devices, pairs):
    predicted = sizing.current_sigma(kit_mismatch, 6, 6, devices["tt"].n, 27)
    assert pairs.pairs == 200
    assert pairs.mean_current == pytest.approx(50e-9, rel=0.02)
    ratios = pairs.currents[:, 0] / pairs.currents[:, 1]
    assert pairs.device_sigma == pytest.approx(np.std(ratios, ddof=1) / math.sqrt(2), rel=0.01)
    assert pairs.device_sigma == pytest.approx(predicted, rel=0.15)


def test_ratio_sigma_of_three_pairs_against_a_hand_value():
    # ln ratios 0.01, -0.01 and 0.03: mean 0.01, squares 0 + 0.0004 + 0.0004 over n - 1 = 2, so sigma 0.02
    currents = np.array([[math.exp(0.01), 1.0], [1.0, math.exp(0.01)], [2 * math.exp(0.03), 2.0]]) * 50e-9
    pairs = sizing.PairMonteCarlo("tt", "tt", 27, 6, 6, 0.5, 1, currents)
    assert pairs.ratio_sigma == pytest.approx(0.02, rel=1e-9)
    assert pairs.device_sigma == pytest.approx(0.02 / math.sqrt(2), rel=1e-9)
