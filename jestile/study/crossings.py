"""The staircase bench at the crossings of the specification's ranges, read against the locked dac5 rows."""

import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .. import fom

CODES = 32
WORDS = 32                  # calibration words of both variants
SIGMA_LIMIT = 2.0833        # % of full scale, the precision rows
STRETCH_SIGMA = 1.0417      # % of full scale, precision4
DNL_LIMIT = 0.5             # LSB
FULL_SCALES = (10, 1000)    # nA, the hold rows beside the 100 nA samples
FIGURES = ("cal_word", "cal_found", "monotonic", "dnl_max")
FLAGS = ("cal_found", "monotonic")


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


def group_name(name, full_scale):
    return name if full_scale is None else f"{name}_ifs_{full_scale}"


def group_label(full_scale):
    return "100 nA" if full_scale is None else f"ifs={full_scale}"


# one run folder

def figure(log, lines, name):
    mention = re.compile(rf"\b{name}\b", re.I)
    pattern = re.compile(rf"\s*{name}\s*=\s*({fom.NUMBER})\s*", re.I)
    values = []
    for number, line in enumerate(lines, 1):
        if not mention.search(line):
            continue
        match = pattern.fullmatch(line)
        if not match:
            raise CrossingError(f"{log}:{number}: cannot read {line.strip()!r} as {name} = a number as ngspice "
                                f"prints it")
        values.append(float(match[1]))
    if len(values) != 1:
        raise CrossingError(f"{log}: {name} is printed {len(values)} times")
    return values[0]


def read_run(folder):
    """The figures and staircase of one run, refused on any error line, unread figure line or unfinished run."""
    log = Path(folder) / "run.log"
    try:
        staircase = fom.read_log(log, "iout_w", CODES)
        rises = bool(fom.monotonic(staircase))
    except fom.FomError as error:
        raise CrossingError(str(error)) from None
    lines = log.read_text(errors="replace").splitlines()
    figures = {name: figure(log, lines, name) for name in FIGURES}

    # values the bench can print
    for name in FLAGS:
        if figures[name] not in (0, 1):
            raise CrossingError(f"{log}: {name} = {figures[name]:.10g}, not exactly 0 or 1")
    word = figures["cal_word"]
    if word != int(word) or not 0 <= word < WORDS:
        raise CrossingError(f"{log}: cal_word = {word:.10g}, not a whole word from 0 to {WORDS - 1}")
    if figures["dnl_max"] < 0:
        raise CrossingError(f"{log}: dnl_max = {figures['dnl_max']:.10g}, below zero")

    # second computation of the binding flag
    if figures["monotonic"] != rises:
        shape = "rises at every code" if rises else "steps back"
        raise CrossingError(f"{log}: monotonic = {figures['monotonic']:.0f}, but the printed staircase {shape}")
    return figures, staircase


def check_seed(folder):
    seed = int(folder.name.rsplit("_", 1)[1])
    try:
        written = fom.read_seed(folder / "run.sp")
    except fom.FomError as error:
        raise CrossingError(str(error)) from None
    if written != seed:
        raise CrossingError(f"{folder} holds seed {written}, not the {seed} of its name")


# sample groups

def samples_of(folder, point, count):
    """Sample folders point_sample_1 .. count, refused when one is missing or more are there."""
    found = sorted(int(entry.name.rsplit("_", 1)[1]) for entry in folder.iterdir()
                   if re.fullmatch(rf"{re.escape(point)}_sample_\d+", entry.name))
    if found != list(range(1, count + 1)):
        raise CrossingError(f"{folder}: {point} has samples {found[:3]}{'...' if len(found) > 3 else ''} "
                            f"({len(found)}), not 1 to {count}")
    return [folder / f"{point}_sample_{seed}" for seed in found]


def read_group(folder, point, count):
    """Figures and staircases of one group's samples, with the name of each sample's folder."""
    runs = []
    for run in samples_of(folder, point, count):
        check_seed(run)
        runs.append((*read_run(run), run.name))
    return runs


def worst_sigma(runs):
    try:
        result = fom.precision(np.array([staircase for _, staircase, _ in runs]), 100.0)
    except fom.FomError as error:
        raise CrossingError(str(error)) from None
    return 100 * result.worst_spread / fom.SIGMAS, result.worst_code, result.bits


def read_corner(folder, name, count):
    folder = Path(folder)
    if not folder.is_dir():
        raise CrossingError(f"no run folder at {folder}")
    groups = {full_scale: read_group(folder, group_name(name, full_scale), count)
              for full_scale in (None, *FULL_SCALES)}

    # mismatch samples never print the same 32 currents, so a repeat is a copied log
    try:
        fom.check_copies([(run, staircase) for runs in groups.values() for _, staircase, run in runs])
    except fom.FomError as error:
        raise CrossingError(f"{folder}: {error}") from None
    nominal, _ = read_run(folder / name)
    range_found = {offset: int(read_run(folder / f"{name}_iref_pct_{offset}")[0]["cal_found"])
                   for offset in (-25, 25)}

    # figures of the 100 nA samples
    samples = [figures for figures, _, _ in groups[None]]
    words = [int(figures["cal_word"]) for figures in samples]
    dnl = [figures["dnl_max"] for figures in samples]
    sigma, code, bits = worst_sigma(groups[None])
    hold = {full_scale: worst_sigma(groups[full_scale])[0] for full_scale in FULL_SCALES}
    worst = int(np.argmax(dnl))
    return Corner(name, count, int(sum(figures["monotonic"] for figures in samples)),
                  int(sum(figures["cal_found"] for figures in samples)), (min(words), max(words)),
                  nominal["dnl_max"], dnl[worst], worst + 1, sigma, code, bits, hold, range_found)


def needed_samples(limits):
    """The most samples that the locked precision rows take at each full scale that a crossing reads."""
    try:
        counts = fom.read_limits(limits).samples
    except fom.FomError as error:
        raise CrossingError(str(error)) from None
    needed = {}
    for full_scale in (None, *FULL_SCALES):
        conditions = () if full_scale is None else (("ifs", str(full_scale)),)
        held = [count for point, count in counts.items() if point.conditions == conditions]
        if not held:
            raise CrossingError(f"{limits} has no sampled staircase row at {group_label(full_scale)} to give the "
                                f"sample count there")
        needed[full_scale] = max(held)
    return needed


# report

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
    parser.add_argument("--samples", type=int, help="the sample count that signoff sim ran each corner with")
    parser.add_argument("--limits", default=fom.LIMITS, help="locked limits that give the least sample count")
    args = parser.parse_args(argv)
    try:
        if args.samples is None:
            raise CrossingError("--samples N, the count that signoff sim ran each corner with, is needed")
        for full_scale, count in needed_samples(args.limits).items():
            if args.samples < count:
                raise CrossingError(f"--samples {args.samples} is below the {count} samples that the locked rows "
                                    f"take at {group_label(full_scale)} ({args.limits})")
        corners = [read_corner(Path(args.folder) / name, name, args.samples) for name in args.corners]
    except (CrossingError, OSError) as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 1
    print(report(corners))
    return 0


if __name__ == "__main__":
    sys.exit(main())
