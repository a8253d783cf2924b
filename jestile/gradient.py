"""Systematic DNL of a drawn W-2W ladder under a linear threshold gradient, with the symmetric weak-inversion law."""

import argparse
import math
import re
import sys
from dataclasses import dataclass

import numpy as np

from . import config, fom, kit, ladder, sizing
from .layout import tiler

GRADIENT = 1e-4       # V/um
SLOPE_FACTOR = 1.636  # n of one unit at tt, doc/sizing.md
TEMPERATURE = sizing.CORNERS["tt"][1]
PREFIXES = {"digimos5": "ladder", "dac5": "output"}
ELEMENT = re.compile(r"(shunt|series)(0|[1-9]\d*)|option(?P<series>[1-9]\d*)[ab]?|termination")


class GradientError(ValueError):
    pass


@dataclass(frozen=True)
class Finger:
    element: str
    x: float       # um, gate centre
    y: float       # um
    aspect: float  # W/L


@dataclass(frozen=True)
class Ladder:
    prefix: str
    bits: int
    fingers: tuple


@dataclass
class Shift:
    gradient: tuple     # V/um in x and y
    staircase: np.ndarray
    dnl: np.ndarray     # LSB, with the gradient
    change: np.ndarray  # LSB, DNL with the gradient minus DNL without
    worst_step: int
    worst_change: float
    middle_step: int
    middle_change: float


def _listed(names, one, many):
    return f"{', '.join(names)} {one if len(names) == 1 else many}"


def bits_of(loaded, prefix):
    """Bits of the ladder drawn under prefix, as the configuration gives them."""
    if prefix in ("ladder", "output"):
        return loaded.bits
    if prefix == "calibration":
        if loaded.calibration is None:
            raise GradientError(f"{loaded.source}: no [calibration] table, so no calibration ladder")
        return loaded.calibration.bits
    raise GradientError(f"the configuration gives no bit count for a ladder {prefix!r}; "
                        f"the ladders are ladder, output and calibration")


def read(islands, prefix="ladder", bits=None, options=False):
    """Fingers of one ladder of the given bits.

    Without bits the count is guessed from the highest shunt, which takes a ladder short of its top bit for a
    smaller one. The command passes the count from the configuration. An option finger (or each trim finger)
    counts as part of its series element only when options is set (LAW high, or every trim finger on).
    """
    owners = {}
    for island in islands:
        fields = island.name.split(".")
        if fields[0] != prefix or "dummy" in island.name:
            continue
        if len(fields) not in (2, 3) or not ELEMENT.fullmatch(fields[1]):
            raise GradientError(f"{island.name} names no element of a ladder")
        owners.setdefault(fields[1], []).append(island)
    if not owners:
        raise GradientError(f"no island of the ladder {prefix!r}")

    # element list
    if bits is None:
        bits = max((int(name[5:]) for name in owners if name.startswith("shunt")), default=0) + 1
    if isinstance(bits, bool) or not isinstance(bits, int) or bits < 1:
        raise GradientError(f"a ladder has 1 or more bits, not {bits!r}")
    expected = {f"shunt{bit}" for bit in range(bits)} | {f"series{k}" for k in range(1, bits)} | {"termination"}
    stray = sorted(name for name in set(owners) - expected
                   if not (name.startswith("option") and 1 <= int(ELEMENT.fullmatch(name)["series"]) < bits))
    if stray:
        raise GradientError(f"{prefix}: {_listed(stray, 'lies', 'lie')} outside a ladder of {bits} bits")
    missing = sorted(expected - set(owners))
    if missing:
        raise GradientError(f"{prefix}: {_listed(missing, 'is', 'are')} missing from a ladder of {bits} bits")

    # parts of one element
    for name, members in owners.items():
        names = [island.name for island in members]
        if len(set(names)) < len(names) or (f"{prefix}.{name}" in names and len(names) > 1):
            raise GradientError(f"{prefix}.{name} is drawn more than once: {', '.join(names)}")
        if len({frozenset(island.nets) for island in members}) > 1:
            raise GradientError(f"the parts of {prefix}.{name} join different nets; stacked parts are not modelled")

    fingers = []
    for name, members in sorted(owners.items()):
        if name.startswith("option") and not options:
            continue
        element = "series" + ELEMENT.fullmatch(name)["series"] if name.startswith("option") else name
        for island in members:
            if island.finger_width <= 0 or island.length <= 0:
                raise GradientError(f"{island.name} has a finger of {island.finger_width} by {island.length} nm")
            y = (island.y + island.height / 2) / 1000
            fingers += [Finger(element, island.gate_x(k) / 1000, y, island.finger_width / island.length)
                        for k in range(island.fingers)]
    if not fingers:
        raise GradientError(f"the ladder {prefix!r} has no fingers")
    empty = sorted(expected - {finger.element for finger in fingers})
    if empty:
        raise GradientError(f"{prefix}: {', '.join(empty)} has no fingers")
    return Ladder(prefix, bits, tuple(fingers))


def _number(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float, np.integer, np.floating)) or not math.isfinite(value):
        raise GradientError(f"{what} must be a finite number, not {value!r}")
    return float(value)


def check_gradient(gradient):
    try:
        gx, gy = gradient
    except (TypeError, ValueError):
        raise GradientError(f"a gradient is a pair (x, y) in V/um, not {gradient!r}") from None
    return _number(gx, "the gradient in x"), _number(gy, "the gradient in y")


def slope(n, temperature):
    """n UT in V."""
    n, temperature = _number(n, "the slope factor"), _number(temperature, "the temperature")
    if n <= 0:
        raise GradientError(f"the slope factor must be positive, not {n}")
    try:
        return n * sizing.thermal_voltage(temperature)
    except sizing.SizingError as error:
        raise GradientError(str(error)) from None


def strengths(chain, gradient, n=SLOPE_FACTOR, temperature=TEMPERATURE):
    """Shunt (MSB first, then the termination) and series conductances, in W/L."""
    gx, gy = check_gradient(gradient)
    x = np.array([finger.x for finger in chain.fingers])
    y = np.array([finger.y for finger in chain.fingers])
    aspect = np.array([finger.aspect for finger in chain.fingers])

    # Measure from the ladder's centroid so that a steep gradient does not overflow; the common factor cancels.
    threshold = gx * (x - x.mean()) + gy * (y - y.mean())
    with np.errstate(over="ignore", under="ignore"):
        weight = aspect * np.exp(-threshold / slope(n, temperature))
    if not np.all(np.isfinite(weight)) or np.any(weight <= 0):
        raise GradientError(f"a gradient of {gx:g}, {gy:g} V/um is too steep to solve")

    total = {}
    for finger, value in zip(chain.fingers, weight):
        total[finger.element] = total.get(finger.element, 0.0) + value
    shunt = [total[f"shunt{bit}"] for bit in reversed(range(chain.bits))] + [total["termination"]]
    series = [total[f"series{k}"] for k in range(1, chain.bits)]
    return np.array(shunt), np.array(series)


def staircase(chain, gradient, n=SLOPE_FACTOR, temperature=TEMPERATURE):
    shunt, series = strengths(chain, gradient, n, temperature)
    branches, _, _ = ladder.split(shunt[None, :], series[None, :])
    return ladder.codes(branches)[0]


def worst(change):
    """Step of the largest |change| and its signed value."""
    change = np.asarray(change, dtype=float)
    step = int(np.argmax(np.abs(change)))
    return step, float(change[step])


def shift(chain, gradient=(GRADIENT, 0.0), n=SLOPE_FACTOR, temperature=TEMPERATURE):
    level = fom.dnl(staircase(chain, (0.0, 0.0), n, temperature))
    tilted = staircase(chain, gradient, n, temperature)
    raw = fom.dnl(tilted)
    change = raw - level
    step, value = worst(change)
    middle = 2 ** (chain.bits - 1) - 1
    return Shift(check_gradient(gradient), tilted, raw, change, step, value, middle, float(change[middle]))


def report(chain, cell, gradient=GRADIENT, n=SLOPE_FACTOR, temperature=TEMPERATURE):
    level = fom.dnl(staircase(chain, (0.0, 0.0), n, temperature))
    middle = 2 ** (chain.bits - 1) - 1
    flat_step, flat_value = worst(level)
    lines = [f"{cell} {chain.prefix}: {chain.bits} bits, {len(chain.fingers)} fingers, n = {n:g}, "
             f"n UT = {1000 * slope(n, temperature):.2f} mV at {temperature:g} C",
             f"no gradient: DNL {level[middle]:+.3f} LSB at {middle} to {middle + 1}, "
             f"largest {flat_value:+.3f} LSB at {flat_step} to {flat_step + 1}"]
    for axis, pair in (("x", (gradient, 0.0)), ("y", (0.0, gradient))):
        found = shift(chain, pair, n, temperature)
        lines.append(f"{1000 * gradient:g} mV/um in {axis}: largest change {found.worst_change:+.3f} LSB at "
                     f"{found.worst_step} to {found.worst_step + 1}; change at {middle} to {middle + 1} "
                     f"{found.middle_change:+.3f} LSB (DNL there {found.dnl[middle]:+.3f} LSB)")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m jestile.gradient",
                                     description="systematic DNL of a drawn ladder under a threshold gradient")
    parser.add_argument("config")
    parser.add_argument("--cell", choices=sorted(tiler.CELLS), default="digimos5")
    parser.add_argument("--prefix", help="island prefix of the ladder (default: the cell's output ladder)")
    parser.add_argument("--gradient", type=float, default=GRADIENT, help="V/um")
    parser.add_argument("--n", type=float, default=SLOPE_FACTOR, help="slope factor")
    parser.add_argument("--temperature", type=float, default=TEMPERATURE, help="C")
    parser.add_argument("--options", action="store_true", help="count the option fingers, as with LAW high or every trim finger on")
    args = parser.parse_args(argv)
    try:
        loaded = config.load(args.config)
        prefix = args.prefix or PREFIXES[args.cell]
        bits = bits_of(loaded, prefix)
        placement = tiler.CELLS[args.cell](loaded)
        chain = read(placement.islands, prefix, bits, options=args.options)
        print(report(chain, placement.cell, args.gradient, args.n, args.temperature))
    except (GradientError, config.ConfigError, kit.KitError, tiler.TilingError) as error:
        print(f"gradient: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
