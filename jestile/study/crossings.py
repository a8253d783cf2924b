"""The staircase bench at the crossings of the specification's ranges, read against the locked dac5 rows."""

import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .. import fom

CODES = 32
SIGMA_LIMIT = 2.0833        # % of full scale, the precision rows
STRETCH_SIGMA = 1.0417      # % of full scale, precision4
DNL_LIMIT = 0.5             # LSB
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class CrossingError(ValueError):
    pass


@dataclass
class Corner:
    name: str
    samples: int
    monotonic: int
    found: int
    words: tuple              # least and greatest calibration word
    dnl_nominal: float
    dnl_worst: float
    dnl_worst_seed: int
    sigma: float              # % of full scale, worst code
    sigma_code: int
    bits: float
    hold: dict                # full scale in nA -> worst sigma, % of full scale
    range_found: dict         # reference offset in % -> cal_found of the nominal run


def figure(path, name):
    text = Path(path).read_text(errors="replace")
    values = re.findall(rf"(?m)^{name} = ({NUMBER})\s*$", text)
    if len(values) != 1:
        raise CrossingError(f"{path}: {name} is printed {len(values)} times")
    return float(values[0])


def samples_of(folder, point, count):
    """Sample folders point_sample_1 .. count, refused when one is missing or more are there."""
    found = sorted(int(entry.name.rsplit("_", 1)[1]) for entry in folder.iterdir()
                   if re.fullmatch(rf"{re.escape(point)}_sample_\d+", entry.name))
    if found != list(range(1, count + 1)):
        raise CrossingError(f"{folder}: {point} has samples {found[:3]}{'...' if len(found) > 3 else ''} "
                            f"({len(found)}), not 1 to {count}")
    return [folder / f"{point}_sample_{seed}" / "run.log" for seed in found]


def worst_sigma(logs):
    try:
        array = np.array([fom.read_log(log, "iout_w", CODES) for log in logs])
        result = fom.precision(array, 100.0)
    except fom.FomError as error:
        raise CrossingError(str(error)) from None
    return 100 * result.worst_spread / fom.SIGMAS, result.worst_code, result.bits


def read_corner(folder, name, count):
    folder = Path(folder)
    if not folder.is_dir():
        raise CrossingError(f"no run folder at {folder}")
    logs = samples_of(folder, name, count)
    words = [int(figure(log, "cal_word")) for log in logs]
    dnl = [figure(log, "dnl_max") for log in logs]
    sigma, code, bits = worst_sigma(logs)
    hold = {}
    for full_scale in (10, 1000):
        point = f"{name}_ifs_{full_scale}"
        hold[full_scale] = worst_sigma(samples_of(folder, point, count))[0]
    range_found = {}
    for offset in (-25, 25):
        range_found[offset] = int(figure(folder / f"{name}_iref_pct_{offset}" / "run.log", "cal_found"))
    worst = int(np.argmax(dnl))
    return Corner(name, count, int(sum(figure(log, "monotonic") for log in logs)),
                  int(sum(figure(log, "cal_found") for log in logs)), (min(words), max(words)),
                  figure(folder / name / "run.log", "dnl_max"), dnl[worst], worst + 1, sigma, code, bits, hold,
                  range_found)


def misses(corner):
    """The rows of the specification that this corner would fail, binding rows first."""
    found = []
    if corner.monotonic < corner.samples:
        found.append(f"monotonic: {corner.samples - corner.monotonic} of {corner.samples} samples not monotonic")
    if corner.found < corner.samples:
        found.append(f"cal_found: {corner.samples - corner.found} of {corner.samples} samples find no word")
    if corner.sigma > SIGMA_LIMIT:
        found.append(f"precision_w{corner.sigma_code:02d}: sigma {corner.sigma:.3f} % against {SIGMA_LIMIT} %")
    if corner.dnl_nominal > DNL_LIMIT:
        found.append(f"dnl: {corner.dnl_nominal:.3f} LSB nominal against {DNL_LIMIT} LSB")
    if corner.sigma > STRETCH_SIGMA:
        found.append(f"precision4 (stretch): sigma {corner.sigma:.3f} % against {STRETCH_SIGMA} %")
    for full_scale, sigma in corner.hold.items():
        if sigma > SIGMA_LIMIT:
            found.append(f"hold at {full_scale} nA (stretch): sigma {sigma:.3f} % against {SIGMA_LIMIT} %")
    for offset, value in corner.range_found.items():
        if value < 1:
            found.append(f"cal_range (stretch): no word with the reference {offset:+d} %")
    if corner.dnl_worst > DNL_LIMIT:
        found.append(f"dnl_mc (stretch): {corner.dnl_worst:.3f} LSB at sample {corner.dnl_worst_seed}")
    return found


def report(corners):
    lines = ["| Corner | Monotonic | Word found | Words | DNL, nominal | DNL, worst sample | Worst sigma (% FS) | Bits "
             "| Sigma at 10 nA, 1 uA |", "|---|---|---|---|---|---|---|---|---|"]
    for corner in corners:
        lines.append(f"| {corner.name} | {corner.monotonic} of {corner.samples} | {corner.found} of {corner.samples} | "
                     f"{corner.words[0]} to {corner.words[1]} | {corner.dnl_nominal:.3f} | {corner.dnl_worst:.3f} "
                     f"(sample {corner.dnl_worst_seed}) | {corner.sigma:.3f} (code {corner.sigma_code}) | "
                     f"{corner.bits:.2f} | {corner.hold[10]:.3f}, {corner.hold[1000]:.3f} |")
    lines.append("")
    for corner in corners:
        found = misses(corner)
        lines.append(f"{corner.name}: " + ("; ".join(found) if found else "every row met"))
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m jestile.study.crossings", description=__doc__)
    parser.add_argument("folder", help="a folder with one copy of the bench's run folders for each corner")
    parser.add_argument("corners", nargs="+")
    parser.add_argument("--samples", type=int, default=30)
    args = parser.parse_args(argv)
    try:
        corners = [read_corner(Path(args.folder) / name, name, args.samples) for name in args.corners]
    except (CrossingError, OSError) as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 1
    print(report(corners))
    return 0


if __name__ == "__main__":
    sys.exit(main())
