"""Reads a variant's configuration and refuses sizes the kit can't build."""

import tomllib
from dataclasses import dataclass
from pathlib import Path

from . import kit as kits

MIN_BITS, MAX_BITS = 2, 8

# known keys, top level first
KEYS = {
    None: ("name", "kit", "bits", "unit", "series", "cascode", "switch", "calibration", "bias", "layout"),
    "unit": ("width", "length", "fingers"),
    "series": ("factor", "unit_fingers", "element_fingers", "trim_bits"),
    "cascode": ("width", "length"),
    "switch": ("width", "length"),
    "calibration": ("width", "length", "fingers", "bits", "fixed"),
    "bias": ("vcas", "reference_na"),
    "layout": ("ladder_row_fingers", "cascode_row_fingers"),
}
UNCOVERED = "a finger geometry that the sizing did not cover"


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
class Geometry:
    unit_fingers: int      # fingers a unit
    element_fingers: int   # fingers a series element


@dataclass(frozen=True)
class Calibration:
    unit: Device
    bits: int
    fixed: int = 0   # MSB branches wired to the gate net for good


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
    sized_geometry: Geometry = None
    trim_bits: int = 0     # output ladder: option width split into a trim word of this many bits

    @property
    def series_unit(self):
        return Device(self.unit.width * self.series_factor, self.unit.length, self.unit.fingers)

    @property
    def option_width(self):
        """Width of the option finger of each output series element, in um."""
        return option_width(self.kit, self.unit.width, self.series_factor, f"{self.source} [unit]")

    @property
    def trim_widths(self):
        """Widths of the trim fingers of each output series element, LSB first, in um: the option width split in
        the ratio 1 : 2 : 4 ..."""
        return trim_widths(self.kit, self.option_width, self.trim_bits, f"{self.source} [series]")

    @property
    def calibration_option_width(self):
        """Width of the option finger of each calibration series element, in um; None without a calibration ladder."""
        if self.calibration is None:
            return None
        return option_width(self.kit, self.calibration.unit.width, self.series_factor, f"{self.source} [calibration]")


def option_width(kit, unit_width, factor, where="<text>"):
    """2 (1 - s) W on the kit grid: with LAW high it widens a series element of two units back to 2 W."""
    width = kit.snap(2 * (1 - factor) * unit_width)
    if width < kit.nfet_min_width - 1e-9:
        raise ConfigError(f"{where}: a series factor of {factor:g} leaves an option finger of {width:g} um, "
                          f"narrower than the kit's minimum nfet width of {kit.nfet_min_width:g} um")
    return width


def trim_widths(kit, option, bits, where="<text>"):
    parts = 2 ** bits - 1
    widths = [kit.snap(option * 2 ** bit / parts) for bit in range(bits)]
    for width in widths:
        if width < kit.nfet_min_width - 1e-9:
            raise ConfigError(f"{where}: a trim word of {bits} bits splits the option finger of {option:g} um into "
                              f"fingers down to {width:g} um, narrower than the kit's minimum nfet width of "
                              f"{kit.nfet_min_width:g} um")
    return widths


def check_geometry(config):
    """Refuse a configuration whose drawn fingers are not those that its series factor was sized for."""
    where = str(config.source)
    record = config.sized_geometry
    if record is None:
        raise ConfigError(f"{where}: [series] records no unit_fingers and element_fingers, so its factor of "
                          f"{config.series_factor:g} is for {UNCOVERED}")
    ladders = [("[unit]", config.unit.fingers)]
    if config.calibration is not None:
        ladders.append(("[calibration]", config.calibration.unit.fingers))
    for table, fingers in ladders:
        if (fingers, 2 * fingers) != (record.unit_fingers, record.element_fingers):
            raise ConfigError(f"{where}: {table} draws units of {fingers} fingers and series elements of "
                              f"{2 * fingers}, but the series factor was sized for {record.unit_fingers} and "
                              f"{record.element_fingers}; that is {UNCOVERED}")
    option_width(config.kit, config.unit.width, config.series_factor, f"{where} [unit]")
    trim_widths(config.kit, config.option_width, config.trim_bits, f"{where} [series]")
    if config.calibration is not None:
        option_width(config.kit, config.calibration.unit.width, config.series_factor, f"{where} [calibration]")
    return config


def _number(table, key, where):
    if key not in table:
        raise ConfigError(f"{where}: '{key}' is missing")
    value = table[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ConfigError(f"{where}: '{key}' must be a number, not {value!r}")
    return value


def _table(data, key, where):
    table = data.get(key)
    if table is None:
        raise ConfigError(f"{where}: the table [{key}] is missing")
    if not isinstance(table, dict):
        raise ConfigError(f"{where}: '{key}' must be a table, not {table!r}")
    return table


def _unknown_keys(data, where):
    for key in data:
        if key not in KEYS[None]:
            raise ConfigError(f"{where}: unknown key '{key}'; the top level takes {', '.join(KEYS[None])}")
    for name, known in KEYS.items():
        table = data.get(name) if name else None
        if not isinstance(table, dict):
            continue
        for key in table:
            if key not in known:
                raise ConfigError(f"{where}: unknown key '{key}' in [{name}]; [{name}] takes {', '.join(known)}")


def _whole(table, key, where, least=1):
    value = table[key]
    if isinstance(value, bool) or not isinstance(value, int) or value < least:
        raise ConfigError(f"{where}: '{key}' must be a whole number of {least} or more, not {value!r}")
    return value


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
    _unknown_keys(data, where)

    kit = kits.load(data.get("kit", ""))
    bits = _number(data, "bits", where)
    if not isinstance(bits, int) or not MIN_BITS <= bits <= MAX_BITS:
        raise ConfigError(f"{where}: bits = {bits!r}, but a ladder has {MIN_BITS} to {MAX_BITS} bits")

    unit_table = _table(data, "unit", where)
    fingers = unit_table.get("fingers", 2)
    if not isinstance(fingers, int) or fingers < 1:
        raise ConfigError(f"{where}: [unit] fingers must be a whole number of 1 or more")
    unit = _device(kit, unit_table, f"{where} [unit]", fingers)
    series_table = _table(data, "series", where)
    factor = float(_number(series_table, "factor", f"{where} [series]"))
    if not 0.5 <= factor <= 1.5:
        raise ConfigError(f"{where}: a series factor of {factor:g} is outside 0.5 to 1.5")
    series_finger = unit.width * factor / fingers
    if series_finger < kit.nfet_min_width - 1e-9:
        raise ConfigError(f"{where} [series]: a finger of {series_finger:g} um is narrower than the kit's "
                          f"minimum nfet width of {kit.nfet_min_width:g} um")
    recorded = [key for key in ("unit_fingers", "element_fingers") if key in series_table]
    sized = None
    if len(recorded) == 1:
        raise ConfigError(f"{where} [series]: unit_fingers and element_fingers go together, but only "
                          f"'{recorded[0]}' is given")
    if recorded:
        sized = Geometry(unit_fingers=_whole(series_table, "unit_fingers", f"{where} [series]"),
                         element_fingers=_whole(series_table, "element_fingers", f"{where} [series]"))
    trim = series_table.get("trim_bits", 0)
    if isinstance(trim, bool) or not isinstance(trim, int) or not 0 <= trim <= 3:
        raise ConfigError(f"{where} [series]: trim_bits = {trim!r}; it is a whole number from 0 to 3")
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
        fixed = table.get("fixed", 0)
        if isinstance(fixed, bool) or fixed not in (0, 1):
            raise ConfigError(f"{where}: [calibration] fixed = {fixed!r}; it is 0 (coarse) or 1 (fine-trim, the "
                              f"first branch wired to the gate net)")
        if fixed and cal_bits != bits + 1:
            raise ConfigError(f"{where}: a fine-trim calibration ladder with its first branch fixed needs {bits + 1} "
                              f"bits, one more than the output ladder, not {cal_bits}")
        if not fixed and cal_bits != bits:
            raise ConfigError(f"{where}: a calibration ladder of {cal_bits} bits without a fixed first branch; a coarse "
                              f"ladder has {bits} bits, and a fine-trim ladder of {bits + 1} needs fixed = 1")
        calibration = Calibration(cal_unit, cal_bits, fixed)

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

    layout = _table(data, "layout", where) if "layout" in data else {}
    ladder_row = layout.get("ladder_row_fingers", 8)
    cascode_row = layout.get("cascode_row_fingers", 16)
    for key, value in (("ladder_row_fingers", ladder_row), ("cascode_row_fingers", cascode_row)):
        if not isinstance(value, int) or value < 2:
            raise ConfigError(f"{where}: [layout] {key} must be a whole number of 2 or more")

    return Config(name=data.get("name", Path(where).stem), kit=kit, bits=bits, unit=unit, series_factor=factor,
                  cascode=cascode, switch=switch, ladder_row_fingers=ladder_row,
                  cascode_row_fingers=cascode_row, source=Path(source), calibration=calibration, bias=bias,
                  sized_geometry=sized, trim_bits=trim)


def load(path):
    path = Path(path)
    if not path.is_file():
        raise ConfigError(f"no configuration file at {path}")
    return parse(path.read_text(), path)
