import pytest

from jestile import config, kit
from jestile.kit import KitError


def test_coarse_sizes(coarse):
    assert coarse.bits == 5
    assert (coarse.unit.width, coarse.unit.length, coarse.unit.fingers) == (6.0, 6.0, 2)
    assert coarse.series_unit.finger_width == pytest.approx(2.52)
    assert (coarse.cascode.width, coarse.cascode.length) == (0.5, 1.0)
    assert (coarse.switch.width, coarse.switch.length) == (0.42, 0.5)


def test_unit_at_the_kit_minimum_is_accepted(cases):
    assert config.load(cases / "minimum_unit.toml").unit.finger_width == pytest.approx(0.42)


@pytest.mark.parametrize("case, words", [
    ("narrow_unit.toml", "narrower than the kit's minimum nfet width"),
    ("short_switch.toml", "under the kit's minimum nfet length"),
    ("one_bit.toml", "2 to 8 bits"),
    ("nine_bits.toml", "2 to 8 bits"),
    ("garbled.toml", "not valid TOML"),
    ("text_width.toml", "must be a number"),
])
def test_bad_configuration_is_refused(cases, case, words):
    with pytest.raises(config.ConfigError, match=words):
        config.load(cases / case)


def test_unknown_kit_is_refused(cases):
    with pytest.raises(KitError, match="unknown kit 'nokit'"):
        config.load(cases / "nokit.toml")
    with pytest.raises(KitError, match="unknown kit 'nokit'"):
        kit.load("nokit")


def test_missing_file_is_refused(cases):
    with pytest.raises(config.ConfigError, match="no configuration file"):
        config.load(cases / "absent.toml")


@pytest.mark.parametrize("bits", [2, 8])
def test_bit_count_limits_are_accepted(cases, bits):
    text = (cases / "equal_series.toml").read_text().replace("bits = 5", f"bits = {bits}")
    assert config.parse(text).bits == bits


def test_every_rule_names_its_deck_rule():
    for name, rule in kit.load("sky130A").rules.items():
        assert rule.value > 0, name
        assert "." in rule.name, name


def test_kit_root_needs_pdk_root(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(KitError, match="PDK_ROOT"):
        kit.load("sky130A").root()


BIASED = """
[calibration]
width = {cal_width}
length = {cal_length}
fingers = 2
bits = {cal_bits}

[bias]
vcas = {vcas}
reference_na = {reference}
"""


def biased(cases, cal_width=3.0, cal_length=6.0, cal_bits=5, vcas=0.72, reference=38.0):
    text = (cases / "equal_series.toml").read_text()
    return config.parse(text + BIASED.format(cal_width=cal_width, cal_length=cal_length, cal_bits=cal_bits,
                                             vcas=vcas, reference=reference))


def test_calibration_and_bias_are_read(cases):
    parsed = biased(cases)
    assert (parsed.calibration.unit.width, parsed.calibration.unit.length, parsed.calibration.bits) == (3.0, 6.0, 5)
    assert (parsed.bias.vcas, parsed.bias.reference_na) == (0.72, 38.0)
    assert biased(cases, cal_bits=6).calibration.bits == 6
    assert biased(cases, vcas=1.5, reference=0.1).bias.vcas == 1.5


@pytest.mark.parametrize("change, words", [
    ({"cal_length": 6.005}, "share one unit length"),
    ({"cal_bits": 7}, "calibration ladder of 7 bits"),
    ({"cal_bits": 4}, "calibration ladder of 4 bits"),
    ({"cal_width": 0.83}, "narrower than the kit's minimum"),
    ({"vcas": 1.51}, "VCAS of 1.51 V"),
    ({"reference": 0.09}, "reference current of 0.09 nA"),
])
def test_calibration_and_bias_just_past_their_limits(cases, change, words):
    with pytest.raises(config.ConfigError, match=words):
        biased(cases, **change)
