"""Precision in bits and staircase figures of sampled current DACs, and a reader for signoff's mismatch runs."""

import argparse
import dataclasses
import math
import re
import sys
from pathlib import Path

import numpy as np

SIGMAS = 6
FOLDER = re.compile(r"(?P<corner>.+)_sample_(?P<seed>\d+)")
SEED = re.compile(r"(?im)^\s*\.option\b.*\bseed\s*=\s*(\d+)")
ERROR = re.compile(r"(?i)^\s*(error|fatal)\b|simulation\(s\) aborted")


class FomError(ValueError):
    pass


@dataclasses.dataclass
class Precision:
    spread: np.ndarray
    worst_code: int
    worst_sample: int
    worst_spread: float
    bits: float


@dataclasses.dataclass
class Corner:
    name: str
    seeds: list
    precision: Precision
    worst_seed: int


@dataclasses.dataclass
class Run:
    folder: Path
    bench: str
    prefix: str
    codes: int
    corners: list
    nominal: list


# array checks

def currents(samples, codes=None):
    try:
        array = np.asarray(samples, dtype=float)
    except (TypeError, ValueError) as error:
        raise FomError(f"the currents are not a samples-by-codes array of numbers: {error}") from None
    if array.ndim != 2 or array.size == 0:
        raise FomError(f"expected a non-empty samples-by-codes array, got shape {array.shape}")
    if array.shape[0] < 2:
        raise FomError(f"a sigma needs at least two samples, got {array.shape[0]}")
    if array.shape[1] < 2:
        raise FomError(f"a staircase needs at least two codes, got {array.shape[1]}")
    if codes is not None and array.shape[1] != codes:
        raise FomError(f"expected {codes} codes, got {array.shape[1]}")
    bad = np.argwhere(~np.isfinite(array))
    if bad.size:
        sample, code = bad[0]
        raise FomError(f"sample {sample} has {array[sample, code]} at code {code}")
    return array


def checked_full_scale(full_scale):
    if not isinstance(full_scale, (int, float, np.number)) or not math.isfinite(full_scale) or full_scale <= 0:
        raise FomError(f"the full scale must be a positive number, not {full_scale!r}")
    return float(full_scale)


# spread across samples

def spread(samples, full_scale, codes=None):
    """6 sigma of each code over the samples, as a fraction of full scale (sigma with n - 1, as signoff's)."""
    array = currents(samples, codes)
    return SIGMAS * array.std(axis=0, ddof=1) / checked_full_scale(full_scale)


def worst_code(samples, full_scale, codes=None):
    return int(np.argmax(spread(samples, full_scale, codes)))


def worst_sample(samples, codes=None):
    array = currents(samples, codes)
    deviation = np.abs(array - array.mean(axis=0)).max(axis=1)
    return int(np.argmax(deviation))


def worst_spread(samples, full_scale, codes=None):
    return float(spread(samples, full_scale, codes).max())


def bits(worst):
    if not isinstance(worst, (int, float, np.number)) or not math.isfinite(worst) or worst <= 0:
        raise FomError(f"the worst spread must be a positive fraction of full scale, not {worst!r}")
    return math.log2(1 / worst)


def precision(samples, full_scale, codes=None):
    per_code = spread(samples, full_scale, codes)
    worst = float(per_code.max())
    if worst == 0:
        raise FomError("every sample gives the same staircase, so these are not mismatch samples")
    return Precision(per_code, int(np.argmax(per_code)), worst_sample(samples, codes), worst, bits(worst))


# staircase figures, for one staircase or a samples-by-codes array

def staircase(values):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise FomError(f"the staircase is not an array of numbers: {error}") from None
    if array.ndim not in (1, 2) or array.shape[-1] < 2:
        raise FomError(f"a staircase needs at least two codes, got shape {array.shape}")
    if not np.all(np.isfinite(array)):
        raise FomError("the staircase holds a value that is not a finite number")
    if np.any(array[..., -1] <= 0):
        raise FomError("the last code must give a positive current to set the LSB")
    return array


def lsb(values):
    array = staircase(values)
    return array[..., -1] / (array.shape[-1] - 1)


def dnl(values):
    """Step errors in LSB, with the endpoint LSB I(last) / (codes - 1)."""
    array = staircase(values)
    return np.diff(array, axis=-1) / lsb(array)[..., None] - 1


def inl(values):
    """Errors in LSB from the line through zero and the last code, so INL(last) = 0."""
    array = staircase(values)
    return array / lsb(array)[..., None] - np.arange(array.shape[-1])


def monotonic(values):
    return np.all(np.diff(staircase(values), axis=-1) > 0, axis=-1)


# signoff run reader

def read_log(path, prefix, codes):
    path = Path(path)
    if not path.is_file():
        raise FomError(f"{path} is missing")
    mention = re.compile(rf"\b{re.escape(prefix)}\d", re.I)
    pattern = re.compile(rf"\s*{re.escape(prefix)}(\d+)\s*=\s*(\S+)\s*", re.I)
    found = {}
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        if ERROR.search(line):
            raise FomError(f"{path}:{number}: ngspice reported an error: {line.strip()}")
        if not mention.search(line):
            continue
        match = pattern.fullmatch(line)
        try:
            value = float(match[2]) if match else math.nan
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise FomError(f"{path}:{number}: cannot read {line.strip()!r} as {prefix}NN = number")
        code = int(match[1])
        if code in found:
            raise FomError(f"{path}:{number}: {prefix}{code:02d} is printed twice")
        found[code] = value
    missing = sorted(set(range(codes)) - set(found))
    extra = sorted(set(found) - set(range(codes)))
    if missing or extra:
        raise FomError(f"{path}: expected {prefix}00 to {prefix}{codes - 1:02d}; missing codes {missing}, unexpected codes {extra}")
    return [found[code] for code in range(codes)]


def read_seed(path):
    path = Path(path)
    if not path.is_file():
        raise FomError(f"{path} is missing, so the sample's seed is unknown")
    seeds = SEED.findall(path.read_text(errors="replace"))
    if len(seeds) != 1:
        raise FomError(f"{path} sets the seed {len(seeds)} times, expected once")
    return int(seeds[0])


def read_run(run, bench="staircase", prefix="iout_w", full_scale=100.0, codes=32):
    """Bits of each corner of a signoff run, with the figures in percent of full scale by default."""
    folder = Path(run) / "spec" / bench
    if not folder.is_dir():
        raise FomError(f"{folder} is missing; is {run} a signoff run with the bench {bench}?")

    # sample folders
    groups, nominal = {}, []
    for entry in sorted(folder.iterdir()):
        if not entry.is_dir():
            continue
        match = FOLDER.fullmatch(entry.name)
        if not match:
            nominal.append(entry.name)
            continue
        seed = read_seed(entry / "run.sp")
        if seed != int(match["seed"]):
            raise FomError(f"{entry} holds seed {seed}, not the seed in its name")
        groups.setdefault(match["corner"], []).append((seed, read_log(entry / "run.log", prefix, codes)))
    if not groups:
        raise FomError(f"{folder} holds no mismatch samples (folders CORNER_sample_N)")

    # bits of each corner
    corners = []
    for name, samples in sorted(groups.items()):
        samples.sort()
        seeds = [seed for seed, _ in samples]
        try:
            found = precision([values for _, values in samples], full_scale, codes)
        except FomError as error:
            raise FomError(f"{folder}, corner {name}: {error}") from None
        corners.append(Corner(name, seeds, found, seeds[found.worst_sample]))
    return Run(folder, bench, prefix, codes, corners, nominal)


def seed_ranges(seeds):
    ranges = []
    for seed in seeds:
        if ranges and seed == ranges[-1][1] + 1:
            ranges[-1][1] = seed
        else:
            ranges.append([seed, seed])
    return ",".join(f"{first}" if first == last else f"{first}-{last}" for first, last in ranges)


def report(run, full_scale):
    lines = [f"{run.folder}: {run.prefix}00 to {run.prefix}{run.codes - 1:02d}, full scale {full_scale:g}",
             f"{'corner':<12} {'samples':>7} {'worst code':>10} {'6 sigma':>9} {'bits':>6} {'worst seed':>10}  seeds"]
    for corner in run.corners:
        found = corner.precision
        lines.append(f"{corner.name:<12} {len(corner.seeds):>7} {found.worst_code:>10} {100 * found.worst_spread:>8.3f}% "
                     f"{found.bits:>6.2f} {corner.worst_seed:>10}  {seed_ranges(corner.seeds)}")
    if run.nominal:
        lines.append(f"nominal runs, not counted: {', '.join(run.nominal)}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m jestile.fom", description="bits of a signoff run, per corner")
    parser.add_argument("run", help="a signoff output folder, such as build/signoff/dac5")
    parser.add_argument("--bench", default="staircase")
    parser.add_argument("--prefix", default="iout_w")
    parser.add_argument("--full-scale", type=float, default=100.0, help="full scale in the printed unit (100 for percent)")
    parser.add_argument("--codes", type=int, default=32)
    args = parser.parse_args(argv)
    try:
        run = read_run(args.run, args.bench, args.prefix, args.full_scale, args.codes)
    except FomError as error:
        print(f"fom: {error}", file=sys.stderr)
        return 1
    print(report(run, args.full_scale))
    return 0


if __name__ == "__main__":
    sys.exit(main())
