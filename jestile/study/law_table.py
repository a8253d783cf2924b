"""The device law of the benchmark ladder at each nominal corner, measured once in ngspice and kept as a table, so
that the ladder model starts without a law run."""

import argparse
import json
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .. import ladder

ROOT = Path(__file__).resolve().parent.parent.parent
TABLE = ROOT / "jestile" / "data" / "law_tables.json"
NOMINALS = ROOT / "tests" / "fixtures" / "proof" / "clean" / "spec" / "staircase"
CORNERS = ("tt", "ss_cold", "ff_hot")
COMMAND = "python -m jestile.study.law_table"
FORMAT = 1
GATE_STEP = 0.005      # V, each side of the gate for the gate slope
DIGITS = 10            # significant digits kept of every value
BITS = 5
NUMBER_LIST = re.compile(r"\[\s+([-+\d.eE,\s]+?)\s*\]")


class LawTableError(ValueError):
    pass


@dataclass
class Point:
    """One corner's operating point of the ladder, its device law, and what a mismatch sample needs."""
    name: str
    process: str
    temperature: float
    gate: float
    drains: dict              # branch drain name (d4 to d0, dt) -> V
    law: ladder.DeviceLaw
    gate_slope: dict          # width -> d ln I / d Vg at the gate, 1/V
    threshold_sigma: dict     # width -> kit's local threshold sigma of one finger, V

    def strength_sigma(self, width):
        """Sigma of ln I of one finger under the kit's threshold mismatch, held at its gate."""
        return self.gate_slope[width] * self.threshold_sigma[width]


def _rounded(values):
    return [float(f"{value:.{DIGITS}g}") for value in np.ravel(values)]


def _width_key(width):
    return f"{width:g}"


def measure_point(name, widths, length, folder=None):
    """Law, gate slope and threshold sigma at one nominal run of the staircase bench."""
    from .. import sizing
    from . import proof

    nominal = proof.read_nominal(Path(folder or NOMINALS / name))
    if nominal.law_high:
        raise LawTableError(f"the nominal run {name} has LAW high; the table is for LAW low")
    law = ladder.measure(widths, length, nominal.gate, corner=nominal.process, temperature=nominal.temperature)
    above = ladder.measure(widths, length, nominal.gate + GATE_STEP, corner=nominal.process,
                           temperature=nominal.temperature)
    below = ladder.measure(widths, length, nominal.gate - GATE_STEP, corner=nominal.process,
                           temperature=nominal.temperature)
    mismatch = sizing.mismatch(section=nominal.process)
    drains = {key.removeprefix(proof.PREFIX): value for key, value in nominal.drains.items()}
    return {
        "name": name, "process": nominal.process, "temperature": nominal.temperature, "gate": nominal.gate,
        "drains": {key: drains[key] for key in sorted(drains)},
        "length": length,
        "source_fits": {_width_key(w): _rounded(law.source_fits[w]) for w in widths},
        "gate_slope": {_width_key(w): _rounded([(np.polyval(above.source_fits[w], 0.0)
                                                 - np.polyval(below.source_fits[w], 0.0)) / (2 * GATE_STEP)])[0]
                       for w in widths},
        "threshold_sigma": {_width_key(w): _rounded([mismatch.threshold_sigma(w, length)])[0] for w in widths},
        "drain_sources": _rounded(law.drain_sources),
        "drain_volts": _rounded(law.drain_volts),
        "drain_log": [_rounded(row) for row in law.drain_log],
    }


def build(widths, length, corners=CORNERS):
    widths = sorted(set(widths))
    return {
        "generated": f"by {COMMAND}; do not edit",
        "format": FORMAT,
        "kit": "sky130A",
        "device": "sky130_fd_pr__nfet_01v8",
        "source_span": ladder.SOURCE_SPAN,
        "points": [measure_point(name, widths, length) for name in corners],
    }


def write(path, widths, length, corners=CORNERS):
    text = json.dumps(build(widths, length, corners), indent=1)
    # one line for each list of numbers
    text = NUMBER_LIST.sub(lambda match: "[" + ", ".join(value.strip() for value in match.group(1).split(",")) + "]",
                           text) + "\n"
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text(text)
    return path


# loading

def _numbers(value, what, where, shape=None):
    try:
        array = np.array(value, dtype=float)
    except (TypeError, ValueError):
        raise LawTableError(f"{where}: {what} is not a table of numbers") from None
    if shape is not None and array.shape != shape:
        raise LawTableError(f"{where}: {what} has shape {array.shape}, not {shape}")
    if array.size == 0 or not np.all(np.isfinite(array)):
        raise LawTableError(f"{where}: {what} is empty or holds a value that is not finite")
    return array


def _by_width(entry, key, where, positive=True):
    table = entry.get(key)
    if not isinstance(table, dict) or not table:
        raise LawTableError(f"{where}: no {key} by width")
    found = {}
    for text, value in table.items():
        try:
            width = float(text)
        except ValueError:
            raise LawTableError(f"{where}: {key} has the width {text!r}, not a number") from None
        found[width] = _numbers(value, f"{key} of W = {text}", where)
        if positive and not np.all(found[width] > 0):
            raise LawTableError(f"{where}: {key} of W = {text} is not positive")
    return found


def read_point(entry, where):
    required = ("name", "process", "temperature", "gate", "drains", "length", "source_fits", "gate_slope",
                "threshold_sigma", "drain_sources", "drain_volts", "drain_log")
    if not isinstance(entry, dict):
        raise LawTableError(f"{where}: a point is not a table")
    missing = [key for key in required if key not in entry]
    if missing:
        raise LawTableError(f"{where}: a point lacks {', '.join(missing)}")
    where = f"{where}, point {entry['name']}"
    temperature = float(_numbers(entry["temperature"], "the temperature", where))
    gate = float(_numbers(entry["gate"], "the gate voltage", where))
    length = float(_numbers(entry["length"], "the length", where))
    if not 0 < gate < 1.8 or length <= 0:
        raise LawTableError(f"{where}: a gate of {gate} V or a length of {length} um is not a ladder's")
    drains = entry["drains"]
    names = sorted([f"d{bit}" for bit in range(BITS)] + ["dt"])
    if not isinstance(drains, dict) or sorted(drains) != names:
        raise LawTableError(f"{where}: the drains are not {', '.join(names)}")
    drains = {key: float(_numbers(value, f"drain {key}", where)) for key, value in drains.items()}

    sources = _numbers(entry["drain_sources"], "drain_sources", where)
    volts = _numbers(entry["drain_volts"], "drain_volts", where)
    logs = _numbers(entry["drain_log"], "drain_log", where, shape=(len(sources), len(volts)))
    if len(volts) < 50 or np.any(np.diff(volts) <= 0) or np.any(np.diff(sources) <= 0):
        raise LawTableError(f"{where}: the drain law's voltages do not rise, or it has fewer than 50 points")
    fits = _by_width(entry, "source_fits", where, positive=False)
    for width, fit in fits.items():
        if fit.shape != (ladder.POLYNOMIAL + 1,):
            raise LawTableError(f"{where}: the source fit of W = {width:g} has {fit.size} coefficients, "
                                f"not {ladder.POLYNOMIAL + 1}")
    slopes = _by_width(entry, "gate_slope", where)
    sigmas = _by_width(entry, "threshold_sigma", where)
    if set(slopes) != set(fits) or set(sigmas) != set(fits):
        raise LawTableError(f"{where}: the source fits, gate slopes and threshold sigmas are not of the same widths")
    law = ladder.DeviceLaw(entry["process"], temperature, gate, length, fits, volts, logs, sources)
    return Point(str(entry["name"]), str(entry["process"]), temperature, gate, drains, law,
                 {width: float(value) for width, value in slopes.items()},
                 {width: float(value) for width, value in sigmas.items()})


def load(name, path=TABLE):
    """The named corner's point of the table, checked whole. Anything unexpected is refused."""
    path = Path(path)
    if not path.is_file():
        raise LawTableError(f"no law table at {path}; {COMMAND} writes it")
    try:
        table = json.loads(path.read_text())
    except (UnicodeDecodeError, json.JSONDecodeError) as error:
        raise LawTableError(f"{path} is not a law table ({error})") from None
    if not isinstance(table, dict) or table.get("format") != FORMAT or not isinstance(table.get("points"), list):
        raise LawTableError(f"{path} is not a law table of format {FORMAT}; {COMMAND} writes it")
    span = table.get("source_span")
    if not isinstance(span, (int, float)) or not math.isclose(span, ladder.SOURCE_SPAN):
        raise LawTableError(f"{path} was measured over sources to {span} V, but the model takes "
                            f"{ladder.SOURCE_SPAN} V; {COMMAND} writes it anew")
    found = [entry for entry in table["points"] if isinstance(entry, dict) and entry.get("name") == name]
    if len(found) != 1:
        names = [entry.get("name") for entry in table["points"] if isinstance(entry, dict)]
        raise LawTableError(f"{path} holds {len(found)} points named {name!r}, not one (it holds {names})")
    return read_point(found[0], str(path))


def fits_devices(point, devices):
    """Refuse a ladder whose fingers the table has no law for."""
    for device in devices:
        if abs(device.length - point.law.length) > 1e-9:
            raise LawTableError(f"the table's law is for L = {point.law.length:g} um, not {device.length:g} um")
        if device.width not in point.law.source_fits:
            raise LawTableError(f"the table has no law for W = {device.width:g} um; it has "
                                f"{', '.join(f'{w:g}' for w in sorted(point.law.source_fits))} um")


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND, description=__doc__)
    parser.add_argument("--out", type=Path, default=TABLE)
    args = parser.parse_args(argv)
    from .. import sizing, spice
    from . import model_speed
    try:
        devices = model_speed.ladder_devices()
        write(args.out, [device.width for device in devices], devices[0].length)
    except (ValueError, spice.SpiceError, sizing.SizingError) as error:
        print(f"law_table: {error}", file=sys.stderr)
        return 1
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
