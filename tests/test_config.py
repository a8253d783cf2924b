import dataclasses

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
fixed = {fixed}

[bias]
vcas = {vcas}
reference_na = {reference}
"""


def biased(cases, cal_width=3.0, cal_length=6.0, cal_bits=5, vcas=0.72, reference=38.0, fixed=None):
    text = (cases / "equal_series.toml").read_text()
    fixed = int(cal_bits == 6) if fixed is None else fixed
    return config.parse(text + BIASED.format(cal_width=cal_width, cal_length=cal_length, cal_bits=cal_bits,
                                             vcas=vcas, reference=reference, fixed=fixed))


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


def test_sized_configuration_passes_the_geometry_check(cases):
    parsed = config.check_geometry(config.load(cases / "config_sized.toml"))
    assert parsed.sized_geometry == config.Geometry(unit_fingers=2, element_fingers=4)


def test_written_configurations_pass_the_geometry_check(coarse):
    assert config.check_geometry(coarse).sized_geometry == config.Geometry(2, 4)


@pytest.mark.parametrize("case, key", [
    ("config_unknown_top.toml", "'bit';"),
    ("config_unknown_unit.toml", "'finger' in \\[unit\\]"),
    ("config_unknown_series.toml", "'units_fingers' in \\[series\\]"),
    ("config_unknown_cascode.toml", "'fingers' in \\[cascode\\]"),
    ("config_unknown_switch.toml", "'lenght' in \\[switch\\]"),
    ("config_unknown_calibration.toml", "'bit' in \\[calibration\\]"),
    ("config_unknown_bias.toml", "'reference' in \\[bias\\]"),
    ("config_unknown_layout.toml", "'ladder_row' in \\[layout\\]"),
    ("config_unknown_table.toml", "'option';"),
    ("config_unknown_subtable.toml", "'option' in \\[unit\\]"),
])
def test_unknown_key_is_refused_with_the_key_and_the_file(cases, case, key):
    with pytest.raises(config.ConfigError, match=f"^{cases / case}: unknown key {key}"):
        config.load(cases / case)


def test_build_writes_nothing_for_an_unknown_key(cases, tmp_path):
    from jestile.__main__ import main
    assert main(["build", str(cases / "config_unknown_unit.toml"), "--out", str(tmp_path)]) == 2
    assert list(tmp_path.iterdir()) == []


@pytest.mark.parametrize("case", ["config_unrecorded.toml", "config_three_finger_unit.toml",
                                  "config_three_finger_calibration.toml"])
def test_build_refuses_a_geometry_the_sizing_did_not_cover(cases, tmp_path, capsys, case):
    from jestile.__main__ import main
    assert main(["build", str(cases / case), "--out", str(tmp_path)]) == 2
    assert "the sizing did not cover" in capsys.readouterr().err
    assert list(tmp_path.iterdir()) == []


def test_build_draws_both_cells_of_the_sized_configuration(cases, tmp_path):
    from jestile.__main__ import main
    assert main(["build", str(cases.parent.parent / "configs" / "coarse.toml"), "--out", str(tmp_path)]) == 0
    assert sorted(path.name for path in (tmp_path / "gds").iterdir()) == ["dac5.gds", "digimos5.gds"]
    assert sorted(path.name for path in (tmp_path / "netlist").iterdir()) == ["dac5.spice", "digimos5.spice"]


@pytest.mark.parametrize("case, words", [
    ("config_unrecorded.toml", "records no unit_fingers and element_fingers.*the sizing did not cover"),
    ("config_three_finger_unit.toml", "\\[unit\\] draws units of 3 fingers.*sized for 2 and 4.*did not cover"),
    ("config_five_finger_element.toml", "\\[unit\\] draws units of 2 fingers and series elements of 4.*sized for 2 "
                                        "and 5.*did not cover"),
    ("config_three_finger_calibration.toml", "\\[calibration\\] draws units of 3 fingers.*did not cover"),
    ("config_narrow_option.toml", "\\[unit\\]: a series factor of 0.966 leaves an option finger of 0.41 um"),
    ("config_narrow_calibration_option.toml", "\\[calibration\\]: .* option finger of 0.415 um"),
])
def test_geometry_the_sizing_did_not_cover_is_refused(cases, case, words):
    parsed = config.load(cases / case)
    with pytest.raises(config.ConfigError, match=words):
        config.check_geometry(parsed)


@pytest.mark.parametrize("case, words", [
    ("config_half_record.toml", "go together, but only 'unit_fingers' is given"),
    ("config_zero_fingers_record.toml", "'unit_fingers' must be a whole number of 1 or more, not 0"),
])
def test_incomplete_geometry_record_is_refused(cases, case, words):
    with pytest.raises(config.ConfigError, match=words):
        config.load(cases / case)


def test_option_width_at_084(coarse):
    # 2 (1 - 0.84) 6 um and 2 (1 - 0.84) 4 um
    assert coarse.option_width == 1.92
    assert coarse.calibration_option_width == 1.28


def test_option_width_at_the_kit_minimum_is_accepted(cases):
    parsed = config.check_geometry(config.load(cases / "config_option_at_minimum.toml"))
    assert parsed.option_width == parsed.calibration_option_width == 0.42


def test_option_width_is_snapped_to_the_grid():
    sky130 = kit.load("sky130A")
    assert config.option_width(sky130, 6.0, 0.8437) == 1.875
    assert config.option_width(sky130, 4.0, 0.8437) == 1.25


def test_option_width_without_a_calibration_ladder(cases):
    assert config.load(cases / "equal_series.toml").calibration_option_width is None


@pytest.mark.parametrize("case, words", [
    ("config_fine_trim_short.toml", "first branch fixed needs 6 bits, one more than the output ladder, not 5"),
    ("config_fine_trim_unfixed.toml", "6 bits without a fixed first branch"),
    ("config_fine_trim_two_fixed.toml", "fixed = 2"),
])
def test_fine_trim_needs_one_more_bit_and_its_fixed_branch(cases, case, words):
    with pytest.raises(config.ConfigError, match=words):
        config.load(cases / case)


def test_both_variants_read_their_calibration_ladder(cases):
    configs = cases.parent.parent / "configs"
    coarse, fine = config.load(configs / "coarse.toml"), config.load(configs / "fine-trim.toml")
    assert (coarse.calibration.bits, coarse.calibration.fixed) == (5, 0)
    assert (fine.calibration.bits, fine.calibration.fixed) == (6, 1)


def test_trim_splits_the_option_width_one_to_two(coarse):
    assert coarse.trim_bits == 2
    assert coarse.trim_widths == [0.64, 1.28]
    assert sum(coarse.trim_widths) == pytest.approx(coarse.option_width)


@pytest.mark.parametrize("bits, widths", [(0, []), (1, [1.92])])
def test_trim_of_other_word_lengths(coarse, bits, widths):
    assert dataclasses.replace(coarse, trim_bits=bits).trim_widths == widths


def test_three_trim_bits_are_refused_at_this_factor(coarse):
    # a seventh of 1.92 um is 0.275 um on the grid, under the kit's 0.42 um
    with pytest.raises(config.ConfigError, match="down to 0.275 um"):
        dataclasses.replace(coarse, trim_bits=3).trim_widths


def test_trim_finger_just_under_the_kit_minimum_is_refused():
    sky130 = kit.load("sky130A")
    # a third of 1.26 um is 0.42 um, the kit's least width; a third of 1.25 um is not
    assert config.trim_widths(sky130, 1.26, 2) == [0.42, 0.84]
    with pytest.raises(config.ConfigError, match="down to 0.415 um"):
        config.trim_widths(sky130, 1.25, 2)


@pytest.mark.parametrize("value", ["4", "-1", "1.5", "true", '"2"'])
def test_trim_bits_outside_a_whole_number_from_0_to_3_are_refused(cases, value):
    text = (cases / "config_sized.toml").read_text().replace("element_fingers = 4", f"element_fingers = 4\ntrim_bits = {value}")
    assert "trim_bits" in text
    with pytest.raises(config.ConfigError, match="trim_bits"):
        config.parse(text)
