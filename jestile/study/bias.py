"""Cascode bias, calibration unit width and reference current of the calibrated DAC, from ngspice runs of the kit."""

import argparse
import math
import sys
import time
from dataclasses import dataclass
from pathlib import Path

from .. import config as configs
from .. import kit as kits
from .. import netlist, sizing, spice
from ..layout import tiler

ROOT = Path(__file__).resolve().parent.parent.parent
CONFIG = ROOT / "configs" / "coarse.toml"
BITS = 5
WORDS = 2**BITS
REFERENCE_TEMPERATURE = 27.0

# headroom
FULL_SCALES = (10e-9, 100e-9, 1000e-9)  # A
DESIGN_FULL_SCALES = (10e-9, 100e-9)
VCAS_SWEEP = (0.60, 1.00, 0.01)  # V, first, last, step
HEADROOM_UT = 4.0
VCAS_MARGIN = 0.020
VCAS_STEP = 0.010
OUTPUT_HIGH = 0.9   # V on D
OUTPUT_LOW = 0.25   # V, the low end of the compliance sweep
BIAS_PASSES = 6
BIAS_SETTLED = 1e-3
BIAS_TOLERANCE = 0.005

# calibration unit
CALIBRATION_WIDTHS = (3.0, 4.0, 4.5, 6.0)  # um, unit length as the output unit
DRIFT_TEMPERATURES = (-40.0, REFERENCE_TEMPERATURE, 85.0)
DRIFT_LIMIT = 3.2258  # %, one LSB, the cal_holds row
CALIBRATION_AREA = 400.0  # um2 at 3 um units (Calibrated mini-DAC library on SKY130, Budgets: Area)
CALIBRATION_AREA_WIDTH = 3.0
GATE_SWEEP = (0.2, 1.0, 0.001)

# reference current
NOMINAL_WORDS = {"coarse": 26, "fine-trim": 16}
ELEMENT_SIGMA = 1.36  # %, W = L = 6 um unit at 27 C
OUTPUT_GAIN_SIGMAS = 0.561
CALIBRATION_GAIN_SIGMAS = 0.545
SAMPLE_SIGMAS = 4.0


class BiasError(ValueError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    section: str
    temperature: float  # C
    supply: float       # V

    @property
    def ut(self):
        return thermal_voltage(self.temperature)


SUPPLIES = {"tt": 1.8, "ss_cold": 1.62, "ff_hot": 1.98}  # V
CORNERS = {name: Corner(name, section, temperature, SUPPLIES[name])
           for name, (section, temperature) in sizing.CORNERS.items()}


def corner(name):
    if name not in CORNERS:
        raise BiasError(f"unknown corner '{name}'; the specification has {', '.join(CORNERS)}")
    return CORNERS[name]


def thermal_voltage(temperature):
    try:
        return sizing.thermal_voltage(_finite(temperature, "the temperature"))
    except sizing.SizingError as error:
        raise BiasError(str(error)) from None


def _finite(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise BiasError(f"{what} is {value!r}, not a finite number")
    return float(value)


def _positive(value, what):
    if _finite(value, what) <= 0:
        raise BiasError(f"{what} is {value!r}, not a positive number")
    return float(value)


def _sweep(first, last, step):
    count = round((last - first) / step) + 1
    if count < 1:
        raise BiasError(f"the sweep from {first} to {last} in steps of {step} is empty")
    return tuple(round(first + index * step, 6) for index in range(count))


def _read(values, name, where):
    if name not in values:
        raise BiasError(f"{where} printed no {name}")
    return _finite(values[name], f"{name} of {where}")


def digimos_subcircuit(config):
    return netlist.subcircuit(tiler.digimos(config), config.kit)


# headroom and cascode bias

@dataclass(frozen=True)
class HeadroomPoint:
    """One VCAS at one corner and full scale. Voltages in V."""
    vcas: float
    full_scale: float    # A, the target
    output: float        # A through D at code 31, D at 0.9 V
    lsb: float           # v(d0) - v(n5), D at 0.9 V
    termination: float   # v(dt) - v(n5)
    drain: float         # v(d4), D at 0.9 V
    drain_low: float     # v(d4), D at 0.25 V
    lsb_low: float       # v(d0) - v(n5), D at 0.25 V
    cascode_low: float   # least v(sk) - v(dk) over the branches, D at 0.25 V
    gate: float
    node: float          # v(n5)
    reference: float     # A into the diode reference


@dataclass(frozen=True)
class HeadroomSweep:
    corner: Corner
    full_scale: float
    points: tuple

    @property
    def required(self):
        return required_vcas(self.points, self.corner.ut)

    def at(self, vcas):
        for point in self.points:
            if math.isclose(point.vcas, vcas, abs_tol=1e-6):
                return point
        raise BiasError(f"the sweep at {self.corner.name}, {self.full_scale * 1e9:g} nA has no point at "
                        f"VCAS = {vcas} V")


def biased(point, tolerance=BIAS_TOLERANCE):
    """The reference could set the output to its full scale."""
    target = _positive(point.full_scale, "the full scale")
    # 1e-12 keeps a ratio of exactly 1 + tolerance inside despite binary fractions
    return abs(_finite(point.output, "the output current") / target - 1) <= tolerance + 1e-12


def headroom_passes(point, ut, count=HEADROOM_UT):
    """The output is at full scale, and both the LSB branch unit and the termination unit keep count UT or more."""
    _positive(ut, "UT")
    if not biased(point):
        return False
    lsb = _finite(point.lsb, "the LSB unit's drain-source voltage")
    termination = _finite(point.termination, "the termination unit's drain-source voltage")
    return min(lsb, termination) >= count * ut


def cascode_saturated(point, ut, count=HEADROOM_UT):
    """Every branch cascode keeps count UT with D at the low end of the compliance sweep."""
    _positive(ut, "UT")
    return _finite(point.cascode_low, "the cascode drain-source voltage") >= count * ut


def unit_saturated(point, ut, count=HEADROOM_UT):
    """The LSB ladder unit keeps count UT with D at the low end of the compliance sweep."""
    _positive(ut, "UT")
    return _finite(point.lsb_low, "the LSB unit's drain-source voltage") >= count * ut


def required_vcas(points, ut, count=HEADROOM_UT):
    """Least swept VCAS at which, and above which, every point keeps the headroom; None if the top one fails."""
    points = sorted(points, key=lambda point: _finite(point.vcas, "a swept VCAS"))
    if not points:
        raise BiasError("the VCAS sweep holds no points")
    if any(math.isclose(low.vcas, high.vcas, abs_tol=1e-9) for low, high in zip(points, points[1:])):
        raise BiasError("the VCAS sweep holds one VCAS twice")
    required = None
    for point in reversed(points):
        if not headroom_passes(point, ut, count):
            break
        required = point.vcas
    return required


def chosen_vcas(required, margin=VCAS_MARGIN, step=VCAS_STEP):
    """Largest required VCAS plus the margin, rounded up to the step."""
    required = list(required)
    if not required:
        raise BiasError("no required VCAS to choose from")
    if any(value is None for value in required):
        raise BiasError("a required VCAS lies above the sweep, so no VCAS can be chosen from it")
    highest = max(_finite(value, "a required VCAS") for value in required)
    _positive(step, "the VCAS step")
    # the 1e-6 keeps 0.73 from rounding up to 0.74 through binary fractions
    return round(math.ceil((highest + _finite(margin, "the VCAS margin")) / step - 1e-6) * step, 6)


def headroom_deck(corner_name, full_scales, vcas_values, subcircuit, unit, device):
    place = corner(corner_name)
    full_scales = [_positive(value, "a full scale") for value in full_scales]
    vcas_values = [_positive(value, "a VCAS") for value in vcas_values]
    if not full_scales or not vcas_values:
        raise BiasError("the headroom run needs at least one full scale and one VCAS")
    branches = range(BITS)
    lines = [
        f"digimos5 branch headroom against VCAS at {place.name}",
        spice.library(place.section),
        f".temp {place.temperature:g}",
        "",
        subcircuit.strip(),
        "",
        "* gate reference, 32 ladder units",
        ".subckt reference_unit d g s",
    ]
    lines += [f"XM{finger} d g s s {device} L={unit.length:g} W={unit.finger_width:g}"
              for finger in range(1, unit.fingers + 1)]
    lines.append(".ends reference_unit")
    lines += [f"Xref{index} g g 0 reference_unit" for index in range(1, 33)]
    lines += [
        "Iref vdd g 1n",
        "",
        "* code 31, termination to the supply",
        f"Vdd vdd 0 {place.supply:g}",
        f"Vcas vcas 0 {vcas_values[0]:g}",
        f"Vout d 0 {OUTPUT_HIGH:g}",
        "Xdut d vdd vdd g vcas 0 vdd vdd vdd vdd vdd 0 0 0 0 0 0 digimos5",
        "",
        ".control",
        "set num_threads=1",
        "* every vector that lives across analyses is made here, in the const plot",
        "let target = 0",
        "let reference = 0",
        "let used = 0",
        "let error = 0",
        "let point = 0",
    ]
    vcas_list = " ".join(f"{value:g}" for value in vcas_values)
    for index, full_scale in enumerate(full_scales):
        lines += [
            "",
            f"* full scale {full_scale * 1e9:g} nA",
            f"let target = {full_scale:.6g}",
            # A ladder draws about two units, so 32 units take 16 times its total, which is 32/31 of full scale.
            "let reference = target*512/31",
            "let point = 0",
            f"foreach level {vcas_list}",
            "  alter vcas dc = $level",
            f"  alter vout dc = {OUTPUT_HIGH:g}",
            "  let error = 1",
            f"  repeat {BIAS_PASSES}",
            f"    if error gt {BIAS_SETTLED:g}",
            "      alter iref dc = $&reference",
            "      op",
            "      let used = reference",
            "      let ratio = target/(-i(vout))",
            "      let reference = reference*ratio",
            "      let error = abs(ratio - 1)",
            "    end",
            "  end",
            f"  set label = f{index}p$&point",
            "  let vcas_$label = v(vcas)",
            "  let iout_$label = -i(vout)",
            "  let iref_$label = used",
            "  let gate_$label = v(g)",
            "  let node_$label = v(xdut.n5)",
            "  let lsb_$label = v(xdut.d0)-v(xdut.n5)",
            "  let term_$label = v(xdut.dt)-v(xdut.n5)",
            "  let drain_$label = v(xdut.d4)",
            "  print vcas_$label iout_$label iref_$label gate_$label node_$label lsb_$label term_$label drain_$label",
            f"  alter vout dc = {OUTPUT_LOW:g}",
            "  op",
        ]
        lines += [f"  let cascode{bit}_$label = v(xdut.s{bit})-v(xdut.d{bit})" for bit in branches]
        lines += [
            "  let drainlow_$label = v(xdut.d4)",
            "  let lsblow_$label = v(xdut.d0)-v(xdut.n5)",
            "  print " + " ".join(f"cascode{bit}_$label" for bit in branches) + " drainlow_$label lsblow_$label",
            # Every op leaves a plot behind, and a 61-point sweep took 33 s in place of 21 s when they were kept.
            "  destroy all",
            "  let point = point + 1",
            "end",
        ]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def headroom_points(values, full_scales, count, where):
    """Points of a headroom run by full scale; every point must be there and carry its full scale."""
    sweeps = []
    for index, full_scale in enumerate(full_scales):
        points = []
        for number in range(count):
            label = f"f{index}p{number}"

            def read(name):
                return _read(values, f"{name}_{label}", where)

            points.append(HeadroomPoint(
                vcas=read("vcas"), full_scale=full_scale, output=read("iout"), lsb=read("lsb"),
                termination=read("term"), drain=read("drain"), drain_low=read("drainlow"), lsb_low=read("lsblow"),
                cascode_low=min(read(f"cascode{bit}") for bit in range(BITS)), gate=read("gate"), node=read("node"),
                reference=read("iref")))
        # Low VCAS can squeeze the ladder so that no reference reaches full scale, and such points fail the
        # headroom. A sweep without one biased point means a broken run instead.
        if not any(biased(point) for point in points):
            raise BiasError(f"{where}: no point of the {full_scale * 1e9:g} nA sweep reaches its full scale")
        sweeps.append(points)
    return sweeps


def headroom(corner_name, full_scales=FULL_SCALES, vcas_values=None, config_path=CONFIG):
    """Unit drain-source voltages of the digi-MOS at code 31 against VCAS, one ngspice run at one corner."""
    place = corner(corner_name)
    vcas_values = tuple(vcas_values) if vcas_values is not None else _sweep(*VCAS_SWEEP)
    config = configs.load(config_path)
    deck = headroom_deck(corner_name, full_scales, vcas_values, digimos_subcircuit(config), config.unit,
                         config.kit.nfet)
    sweeps = headroom_points(spice.run(deck)[0], full_scales, len(vcas_values), f"the headroom run at {corner_name}")
    result = []
    for full_scale, points in zip(full_scales, sweeps):
        for point, vcas in zip(points, vcas_values):
            if not math.isclose(point.vcas, vcas, abs_tol=1e-6):
                raise BiasError(f"the headroom run at {corner_name} swept VCAS = {point.vcas} V in place of {vcas} V")
        result.append(HeadroomSweep(place, full_scale, tuple(points)))
    return result


# calibration unit width

@dataclass(frozen=True)
class RatioPoint:
    """Currents of one output unit and of calibration units of several widths at one gate voltage."""
    corner: str
    section: str
    temperature: float
    drain: float
    gate: float
    output: float        # A
    calibration: dict    # width in um: A

    def ratio(self, width):
        if width not in self.calibration:
            raise BiasError(f"no calibration unit of {width} um at {self.corner}, {self.temperature:g} C")
        return self.output / self.calibration[width]


def unit_current(full_scale=100e-9):
    """Current of a unit at ladder node 1: half of the ladder total, which is 32/31 of full scale."""
    return _positive(full_scale, "the full scale") * 16 / 31


def ratio_deck(corner_name, drain, widths, temperatures, unit, current, device):
    place = corner(corner_name)
    drain = _positive(drain, "the drain voltage")
    widths = [_positive(width, "a calibration unit width") for width in widths]
    temperatures = [_finite(value, "a temperature") for value in temperatures]
    if not widths or not temperatures:
        raise BiasError("the unit ratio run needs at least one calibration width and one temperature")
    if len(set(widths)) != len(widths):
        raise BiasError(f"the calibration widths {widths} hold one width twice")
    for value in temperatures:
        thermal_voltage(value)
    fingers = unit.fingers
    lines = [
        f"output unit against calibration units at {place.name}",
        spice.library(place.section),
        f".temp {temperatures[0]:g}",
        "",
        "Vgate g 0 0.5",
        f"Vout dout 0 {drain:g}",
    ]
    lines += [f"XO{finger} dout g 0 0 {device} L={unit.length:g} W={unit.width / fingers:g}"
              for finger in range(1, fingers + 1)]
    for index, width in enumerate(widths):
        lines.append(f"Vcal{index} dcal{index} 0 {drain:g}")
        lines += [f"XC{index}f{finger} dcal{index} g 0 0 {device} L={unit.length:g} W={width / fingers:g}"
                  for finger in range(1, fingers + 1)]
    first, last, step = GATE_SWEEP
    lines += [
        "",
        ".control",
        "set num_threads=1",
        f"let target = {current:.6g}",
    ]
    for index, temperature in enumerate(temperatures):
        label = f"t{index}"
        lines += [
            "",
            f"option temp = {temperature:g}",
            f"dc vgate {first:g} {last:g} {step:g}",
            "let unit = -i(vout)",
            "meas dc gate find v(g) when unit=target",
            # the dc plot and its vectors vanish with the next analysis, so the gate is kept as a string
            'set level = "$&gate"',
            "alter vgate dc = $level",
            "op",
            f"let temp_{label} = {temperature:g}",
            f"let gate_{label} = v(g)",
            f"let output_{label} = -i(vout)",
        ]
        lines += [f"let cal{number}_{label} = -i(vcal{number})" for number in range(len(widths))]
        lines.append(f"print temp_{label} gate_{label} output_{label} "
                     + " ".join(f"cal{number}_{label}" for number in range(len(widths))))
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def ratio_points(values, corner_name, drain, widths, temperatures, current, where):
    place = corner(corner_name)
    points = []
    for index, temperature in enumerate(temperatures):
        label = f"t{index}"
        printed = _read(values, f"temp_{label}", where)
        if not math.isclose(printed, temperature, abs_tol=1e-6):
            raise BiasError(f"{where}: point {index} ran at {printed} C, not {temperature} C")
        output = _read(values, f"output_{label}", where)
        if not math.isclose(output, current, rel_tol=0.01):
            raise BiasError(f"{where}: the output unit carries {output:.4g} A at {temperature:g} C against "
                            f"{current:.4g} A, so the gate was not set")
        calibration = {}
        for number, width in enumerate(widths):
            calibration[width] = _positive(_read(values, f"cal{number}_{label}", where),
                                           f"the current of the {width:g} um calibration unit in {where}")
        points.append(RatioPoint(corner=corner_name, section=place.section, temperature=temperature, drain=drain,
                                 gate=_read(values, f"gate_{label}", where), output=output, calibration=calibration))
    return points


def unit_ratios(corner_name, drain, widths=CALIBRATION_WIDTHS, temperatures=None, full_scale=100e-9,
                config_path=CONFIG):
    """Output unit current over calibration unit current at the gate that gives the unit its current.

    One ngspice run with the corner's models, at the corner's temperature or at the temperatures given.
    """
    place = corner(corner_name)
    temperatures = tuple(temperatures) if temperatures is not None else (place.temperature,)
    widths = tuple(widths)
    config = configs.load(config_path)
    current = unit_current(full_scale)
    deck = ratio_deck(corner_name, drain, widths, temperatures, config.unit, current, config.kit.nfet)
    return ratio_points(spice.run(deck)[0], corner_name, drain, widths, temperatures, current,
                        f"the unit ratio run at {corner_name}")


def drift(ratios, reference=REFERENCE_TEMPERATURE):
    """Largest |r(T)/r(27 C) - 1| in percent over the other temperatures, from {temperature: r}."""
    if reference not in ratios:
        raise BiasError(f"no ratio at the reference temperature of {reference:g} C")
    others = [temperature for temperature in ratios if temperature != reference]
    if not others:
        raise BiasError("a drift needs a ratio at a temperature other than the reference")
    base = _positive(ratios[reference], f"r at {reference:g} C")
    return max(abs(_positive(ratios[temperature], f"r at {temperature:g} C") / base - 1) * 100
               for temperature in others)


def calibration_area(width):
    return CALIBRATION_AREA * _positive(width, "the calibration unit width") / CALIBRATION_AREA_WIDTH


def chosen_width(drifts, limit=DRIFT_LIMIT / 2):
    """Smallest calibration unit width whose drift is at most the limit, from {width: drift in %}."""
    if not drifts:
        raise BiasError("no calibration widths to choose from")
    passing = [_positive(width, "a calibration unit width") for width, value in drifts.items()
               if _finite(value, f"the drift at {width} um") <= limit]
    if not passing:
        raise BiasError(f"no calibration unit width drifts by {limit:.4g} % or less: {drifts}")
    return min(passing)


# reference current and words

def full_scale_gain(variant, word):
    """IOUT(31) over r IREF for a calibration word."""
    if isinstance(word, bool) or not isinstance(word, int) or not 0 <= word < WORDS:
        raise BiasError(f"a calibration word is an integer from 0 to {WORDS - 1}, not {word!r}")
    if variant == "coarse":
        return (WORDS - 1) / (word + 1)
    if variant == "fine-trim":
        return (WORDS - 1) / WORDS * 2 * WORDS / (WORDS + word)
    raise BiasError(f"unknown variant '{variant}'; the cell has coarse and fine-trim")


def reference_current(variant, ratio, full_scale=100e-9, word=None):
    """IREF that gives the full scale at the nominal word with the ratio r."""
    word = NOMINAL_WORDS.get(variant) if word is None else word
    if word is None:
        raise BiasError(f"unknown variant '{variant}'; the cell has coarse and fine-trim")
    return _positive(full_scale, "the full scale") / (_positive(ratio, "r") * full_scale_gain(variant, word))


def calibration_word(variant, ratio, reference, full_scale=100e-9):
    """The word whose full-scale output is closest to the target, as the search over all words keeps it."""
    gain = _positive(ratio, "r") * _positive(reference, "IREF")
    target = _positive(full_scale, "the full scale")
    errors = [abs(gain * full_scale_gain(variant, word) - target) for word in range(WORDS)]
    return errors.index(min(errors))


def continuous_word(variant, ratio, reference, full_scale=100e-9):
    """The real-valued word at which the full scale meets the target; inside the range from 0 to 31."""
    gain = _positive(ratio, "r") * _positive(reference, "IREF") / _positive(full_scale, "the full scale")
    if variant == "coarse":
        return (WORDS - 1) * gain - 1
    if variant == "fine-trim":
        return 2 * (WORDS - 1) * gain - WORDS
    raise BiasError(f"unknown variant '{variant}'; the cell has coarse and fine-trim")


def in_range(word):
    return 0 <= _finite(word, "the word") <= WORDS - 1


def gain_sigma(calibration_width, temperature, unit_width=6.0):
    """Relative gain sigma in percent of one cell from both ladders' element mismatch."""
    element = ELEMENT_SIGMA * thermal_voltage(REFERENCE_TEMPERATURE) / thermal_voltage(temperature)
    calibration = element * math.sqrt(_positive(unit_width, "the output unit width")
                                      / _positive(calibration_width, "the calibration unit width"))
    return math.hypot(OUTPUT_GAIN_SIGMAS * element, CALIBRATION_GAIN_SIGMAS * calibration)


@dataclass(frozen=True)
class RangeCheck:
    variant: str
    corner: str
    ratio: float
    word: int
    sigma: float   # %
    low: float     # continuous word of a sample SAMPLE_SIGMAS weaker in gain
    high: float    # and of one stronger

    @property
    def inside(self):
        return in_range(self.low) and in_range(self.high)


def range_check(variant, ratios, calibration_width, full_scale=100e-9, unit_width=6.0, sigmas=SAMPLE_SIGMAS):
    """Words at every corner with IREF set at tt, and the words of samples off by the given sigmas in gain."""
    if "tt" not in ratios:
        raise BiasError("IREF is set from r at tt, and there is no r at tt")
    reference = reference_current(variant, ratios["tt"], full_scale)
    checks = []
    for name, ratio in ratios.items():
        sigma = gain_sigma(calibration_width, corner(name).temperature, unit_width)
        words = [continuous_word(variant, ratio * (1 + sign * sigmas * sigma / 100), reference, full_scale)
                 for sign in (-1, 1)]
        checks.append(RangeCheck(variant=variant, corner=name, ratio=ratio,
                                 word=calibration_word(variant, ratio, reference, full_scale),
                                 sigma=sigma, low=min(words), high=max(words)))
    return reference, checks


# report

def _row(cells, widths):
    return " ".join(f"{cell:>{width}}" for cell, width in zip(cells, widths))


def _volts(value):
    return "above sweep" if value is None else f"{value:.2f}"


def required_table(sweeps):
    full_scales = sorted({sweep.full_scale for sweep in sweeps})
    widths = [8] + [11] * len(full_scales)
    rows = [_row(["corner"] + [f"{value * 1e9:g} nA" for value in full_scales], widths)]
    for name in CORNERS:
        cells = [name]
        for full_scale in full_scales:
            found = [sweep for sweep in sweeps if sweep.corner.name == name and sweep.full_scale == full_scale]
            cells.append(_volts(found[0].required) if found else "-")
        rows.append(_row(cells, widths))
    return "\n".join(rows)


def operating_table(sweeps, vcas):
    header = ["corner", "ifs nA", "VCAS V", "v(g) V", "n5 mV", "4 UT mV", "d0-n5 mV", "dt-n5 mV", "d4 mV",
              "d4 mV", "d0-n5 mV", "cas mV", "LSB unit", "cascode"]
    second = ["", "", "", "", "", "", "D 0.9 V", "D 0.9 V", "D 0.9 V", "D 0.25 V", "D 0.25 V", "D 0.25 V",
              "saturated", "saturated"]
    widths = [8, 7, 7, 7, 7, 8, 9, 9, 8, 9, 9, 9, 10, 10]
    rows = [_row(header, widths), _row(second, widths)]
    for sweep in sweeps:
        point = sweep.at(vcas)
        ut = sweep.corner.ut
        rows.append(_row([
            sweep.corner.name, f"{sweep.full_scale * 1e9:g}", f"{vcas:.2f}", f"{point.gate:.4f}",
            f"{point.node * 1e3:.1f}", f"{HEADROOM_UT * ut * 1e3:.1f}", f"{point.lsb * 1e3:.1f}",
            f"{point.termination * 1e3:.1f}", f"{point.drain * 1e3:.1f}", f"{point.drain_low * 1e3:.1f}",
            f"{point.lsb_low * 1e3:.1f}", f"{point.cascode_low * 1e3:.1f}",
            "yes" if unit_saturated(point, ut) else "no", "yes" if cascode_saturated(point, ut) else "no"], widths))
    return "\n".join(rows)


def ratio_table(points, widths, drifts, chosen):
    labels = [f"{point.corner} {point.temperature:g} C" for point in points]
    header = ["W um"] + labels + ["drift %", "area um2", "chosen"]
    columns = [6] + [max(13, len(label)) for label in labels] + [8, 9, 7]
    rows = [_row(header, columns)]
    for width in widths:
        cells = [f"{width:g}"] + [f"{point.ratio(width):.4f}" for point in points]
        cells += [f"{drifts[width]:.2f}", f"{calibration_area(width):.0f}", "yes" if width == chosen else ""]
        rows.append(_row(cells, columns))
    return "\n".join(rows)


def range_table(checks):
    header = ["variant", "corner", "r", "word", "sigma %", f"-{SAMPLE_SIGMAS:g} sigma", f"+{SAMPLE_SIGMAS:g} sigma",
              "inside"]
    widths = [9, 8, 7, 5, 8, 9, 9, 7]
    rows = [_row(header, widths)]
    for check in checks:
        rows.append(_row([check.variant, check.corner, f"{check.ratio:.4f}", f"{check.word}", f"{check.sigma:.3f}",
                          f"{check.low:.2f}", f"{check.high:.2f}", "yes" if check.inside else "no"], widths))
    return "\n".join(rows)


def report(config_path=CONFIG):
    started = time.perf_counter()
    unit = configs.load(config_path).unit

    sweeps = []
    for name in CORNERS:
        sweeps += headroom(name, FULL_SCALES, config_path=config_path)
    design = [sweep for sweep in sweeps if sweep.full_scale in DESIGN_FULL_SCALES]
    high = [sweep for sweep in sweeps if sweep.full_scale not in DESIGN_FULL_SCALES]
    vcas = chosen_vcas(sweep.required for sweep in design)
    high_required = [sweep.required for sweep in high]
    high_vcas = None if None in high_required else chosen_vcas(high_required)
    first, last, step = VCAS_SWEEP
    print(f"Least VCAS in V that keeps the LSB and termination units at {HEADROOM_UT:g} UT, code 31, D at "
          f"{OUTPUT_HIGH:g} V (swept {first:.2f} to {last:.2f} V in {step * 1e3:g} mV steps)")
    print(required_table(sweeps))
    print()
    print(f"Chosen VCAS for 10 to 100 nA full scale: {vcas:.2f} V (largest required plus {VCAS_MARGIN * 1e3:g} mV, "
          f"rounded up to {VCAS_STEP * 1e3:g} mV). 1 uA full scale would need {_volts(high_vcas)} V.")
    print()
    print(f"Operating points at VCAS = {vcas:.2f} V, saturation counted at {HEADROOM_UT:g} UT")
    print(operating_table(design, vcas))
    if high_vcas is not None:
        print()
        print(f"Operating points at 1 uA and VCAS = {high_vcas:.2f} V")
        print(operating_table(high, high_vcas))
    print()
    print("Operating points at VCAS = 0.70 V, the value of finding R4 in the design review of the mini-DAC plan")
    print(operating_table(design, 0.70))

    # the unit ratio runs take the branch drain of the 100 nA full scale at the chosen VCAS
    drains = {sweep.corner.name: sweep.at(vcas).drain for sweep in design if sweep.full_scale == 100e-9}
    points = unit_ratios("tt", drains["tt"], CALIBRATION_WIDTHS, DRIFT_TEMPERATURES, config_path=config_path)
    points += unit_ratios("ss_cold", drains["ss_cold"], CALIBRATION_WIDTHS, config_path=config_path)
    points += unit_ratios("ff_hot", drains["ff_hot"], CALIBRATION_WIDTHS, config_path=config_path)
    drifts = {width: drift({point.temperature: point.ratio(width) for point in points if point.corner == "tt"})
              for width in CALIBRATION_WIDTHS}
    width = chosen_width(drifts)
    print()
    print(f"r, output unit ({unit.width:g}/{unit.length:g} um) over calibration unit current, every unit of "
          f"{unit.fingers} fingers, at the gate that gives the output unit {unit_current() * 1e9:.1f} nA, drains at "
          f"v(d4) of 100 nA at VCAS = {vcas:.2f} V ("
          + ", ".join(f"{name} {value * 1e3:.0f} mV" for name, value in drains.items())
          + ", the tt figure at every tt temperature)")
    print(ratio_table(points, CALIBRATION_WIDTHS, drifts, width))
    print(f"Drift is the largest change of r from 27 C over -40 and 85 C with the tt models, limit "
          f"{DRIFT_LIMIT / 2:.4f} % (half of {DRIFT_LIMIT} %). Chosen calibration unit W = {width:g} um.")

    ratios = {point.corner: point.ratio(width) for point in points
              if point.corner != "tt" or point.temperature == REFERENCE_TEMPERATURE}
    checks = []
    print()
    for variant in NOMINAL_WORDS:
        _, found = range_check(variant, ratios, width, unit_width=unit.width)
        checks += found
        currents = ", ".join(f"{reference_current(variant, ratios['tt'], full_scale) * 1e9:.3f} nA for "
                             f"{full_scale * 1e9:g} nA" for full_scale in FULL_SCALES)
        print(f"{variant} IREF: {currents} (word {NOMINAL_WORDS[variant]} at tt)")
    print(f"Words at each corner with that IREF, and the words of samples {SAMPLE_SIGMAS:g} sigma off in gain")
    print(range_table(checks))
    print()
    print(f"6 ngspice runs in {time.perf_counter() - started:.0f} s")
    return all(check.inside for check in checks)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m jestile.study.bias")
    parser.add_argument("--config", default=str(CONFIG), help="variant configuration for the digi-MOS netlist")
    args = parser.parse_args(argv)
    try:
        inside = report(args.config)
    except (BiasError, spice.SpiceError, configs.ConfigError, kits.KitError) as error:
        print(f"jestile.study.bias: {error}", file=sys.stderr)
        return 2
    return 0 if inside else 1


if __name__ == "__main__":
    sys.exit(main())
