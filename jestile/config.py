"""Reads a variant's configuration and refuses sizes the kit can't build."""

import tomllib
from dataclasses import dataclass
from pathlib import Path

from . import kit as kits

MIN_BITS, MAX_BITS = 2, 8


class ConfigError(ValueError):
    pass


@dataclass(frozen=True)
class Device:
    width: float   # um, whole device (all fingers)
    length: float  # um
    fingers: int = 1

    @property
    def finger_width(self):
        return self.width / self.fingers


@dataclass(frozen=True)
class Calibration:
    unit: Device
    bits: int


@dataclass(frozen=True)
class Bias:
    vcas: float          # V
    reference_na: float  # nA


@dataclass(frozen=True)
class Config:
    name: str
    kit: kits.Kit
    bits: int
    unit: Device
    series_factor: float
    cascode: Device
    switch: Device
    ladder_row_fingers: int
    cascode_row_fingers: int
    source: Path
    calibration: Calibration = None
    bias: Bias = None

    @property
    def series_unit(self):
        return Device(self.unit.width * self.series_factor, self.unit.length, self.unit.fingers)


def _number(table, key, where):
    if key not in table:
        raise ConfigError(f"{where}: '{key}' is missing")
    value = table[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ConfigError(f"{where}: '{key}' must be a number, not {value!r}")
    return value


def _table(data, key, where):
    table = data.get(key)
    if not isinstance(table, dict):
        raise ConfigError(f"{where}: the table [{key}] is missing")
    return table


def _device(kit, table, where, fingers=1):
    width = _number(table, "width", where)
    length = _number(table, "length", where)
    device = Device(float(width), float(length), fingers)
    if kit.snap(device.finger_width) < kit.nfet_min_width - 1e-9:
        raise ConfigError(f"{where}: a finger of {device.finger_width:g} um is narrower than the kit's "
                          f"minimum nfet width of {kit.nfet_min_width:g} um")
    if device.length < kit.nfet_min_length - 1e-9:
        raise ConfigError(f"{where}: a length of {device.length:g} um is under the kit's "
                          f"minimum nfet length of {kit.nfet_min_length:g} um")
    if abs(kit.snap(device.finger_width) - device.finger_width) > 1e-9 or abs(kit.snap(device.length) - device.length) > 1e-9:
        raise ConfigError(f"{where}: finger width {device.finger_width:g} um or length {device.length:g} um "
                          f"is off the kit's {kit.grid:g} um grid")
    return device


def parse(text, source=Path("<text>")):
    where = str(source)
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise ConfigError(f"{where} is not valid TOML: {error}") from None

    kit = kits.load(data.get("kit", ""))
    bits = _number(data, "bits", where)
    if not isinstance(bits, int) or not MIN_BITS <= bits <= MAX_BITS:
        raise ConfigError(f"{where}: bits = {bits!r}, but a ladder has {MIN_BITS} to {MAX_BITS} bits")

    unit_table = _table(data, "unit", where)
    fingers = unit_table.get("fingers", 2)
    if not isinstance(fingers, int) or fingers < 1:
        raise ConfigError(f"{where}: [unit] fingers must be a whole number of 1 or more")
    unit = _device(kit, unit_table, f"{where} [unit]", fingers)
    factor = float(_number(_table(data, "series", where), "factor", f"{where} [series]"))
    if not 0.5 <= factor <= 1.5:
        raise ConfigError(f"{where}: a series factor of {factor:g} is outside 0.5 to 1.5")
    series_finger = unit.width * factor / fingers
    if series_finger < kit.nfet_min_width - 1e-9:
        raise ConfigError(f"{where} [series]: a finger of {series_finger:g} um is narrower than the kit's "
                          f"minimum nfet width of {kit.nfet_min_width:g} um")
    cascode = _device(kit, _table(data, "cascode", where), f"{where} [cascode]")
    switch = _device(kit, _table(data, "switch", where), f"{where} [switch]")

    calibration = None
    if "calibration" in data:
        table = _table(data, "calibration", where)
        cal_fingers = table.get("fingers", 2)
        if not isinstance(cal_fingers, int) or cal_fingers < 1:
            raise ConfigError(f"{where}: [calibration] fingers must be a whole number of 1 or more")
        cal_unit = _device(kit, table, f"{where} [calibration]", cal_fingers)
        if abs(cal_unit.length - unit.length) > 1e-9:
            raise ConfigError(f"{where}: the calibration unit is {cal_unit.length:g} um long but the output unit "
                              f"{unit.length:g} um; both ladders must share one unit length")
        cal_bits = _number(table, "bits", f"{where} [calibration]")
        if cal_bits not in (bits, bits + 1):
            raise ConfigError(f"{where}: a calibration ladder of {cal_bits} bits; it has {bits} (coarse) or "
                              f"{bits + 1} (fine-trim)")
        calibration = Calibration(cal_unit, cal_bits)

    bias = None
    if "bias" in data:
        table = _table(data, "bias", where)
        vcas = float(_number(table, "vcas", f"{where} [bias]"))
        reference = float(_number(table, "reference_na", f"{where} [bias]"))
        if not 0.3 <= vcas <= 1.5:
            raise ConfigError(f"{where}: VCAS of {vcas:g} V is outside 0.3 to 1.5 V")
        if not 0.1 <= reference <= 10000:
            raise ConfigError(f"{where}: a reference current of {reference:g} nA is outside 0.1 nA to 10 uA")
        bias = Bias(vcas, reference)

    layout = data.get("layout", {})
    ladder_row = layout.get("ladder_row_fingers", 8)
    cascode_row = layout.get("cascode_row_fingers", 16)
    for key, value in (("ladder_row_fingers", ladder_row), ("cascode_row_fingers", cascode_row)):
        if not isinstance(value, int) or value < 2:
            raise ConfigError(f"{where}: [layout] {key} must be a whole number of 2 or more")

    return Config(name=data.get("name", Path(where).stem), kit=kit, bits=bits, unit=unit, series_factor=factor,
                  cascode=cascode, switch=switch, ladder_row_fingers=ladder_row,
                  cascode_row_fingers=cascode_row, source=Path(source), calibration=calibration, bias=bias)


def load(path):
    path = Path(path)
    if not path.is_file():
        raise ConfigError(f"no configuration file at {path}")
    return parse(path.read_text(), path)
