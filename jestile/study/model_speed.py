"""The ladder model against ngspice on the same work: Monte Carlo staircases of 32 codes of the coarse digi-MOS
output ladder, each side timed as a whole process from its start, set-up included."""

import argparse
import os
import re
import subprocess
import sys
import tempfile
import time
from pathlib import Path

import numpy as np

from .. import ladder, spice
from . import law_table, model_run

ROOT = Path(__file__).resolve().parent.parent.parent
COUNTS = (1, 100, 1000)       # staircases, both sides
MODEL_COUNT = 10000           # staircases of the model, against ngspice extrapolated
BATCH = 5                     # ladders a mismatch draw in the ngspice run
GOAL = 1000                   # times faster at MODEL_COUNT staircases, everything counted
LIMIT = 0.1                   # LSB, a staircase of the model against one of ngspice
SPREAD_LIMIT = 0.15           # relative difference of the two sides' sigmas at the largest common count
MODEL_REPEATS = 5             # runs of the model at each count, the median taken
TIMEOUT = 1800                # s, one run of either side
THREADS = {"OMP_NUM_THREADS": "1", "OPENBLAS_NUM_THREADS": "1", "MKL_NUM_THREADS": "1"}
BITS = model_run.BITS
DRAINS = model_run.DRAINS
BRANCHES = DRAINS[:-1]
DEVICE = "sky130_fd_pr__nfet_01v8"
INNER = "msky130_fd_pr__nfet_01v8"   # the BSIM device inside the kit's subcircuit
PRINTED = re.compile(rf"^i\(v(d\d)_(\d+)\) = ({spice.NUMBER})\s*$")


class SpeedError(ValueError):
    pass


def ladder_devices(folder=None):
    """The output ladder of the coarse digi-MOS as the netlister writes it, with the LAW option fingers left out."""
    from .. import config, netlist
    from ..layout import tiler

    coarse = config.load(ROOT / "configs" / "coarse.toml")
    with tempfile.TemporaryDirectory(prefix="jestile_speed_") as scratch:
        path = netlist.write(tiler.digimos(coarse), coarse.kit, Path(folder or scratch) / "digimos5.spice")
        return [device for device in ladder.read_netlist(path) if not device.drain.startswith("o")]


def ladder_netlist(devices, path):
    """The ladder alone, as the model's run reads it."""
    lines = ["* output ladder of the coarse digimos5, LAW option fingers left out",
             f".subckt ladder {' '.join(DRAINS)} G VSS"]
    lines += [f"XM{k} {d.drain} G {d.source} VSS {DEVICE} L={d.length:g} W={d.width:g}"
              for k, d in enumerate(devices, start=1)]
    lines.append(".ends ladder")
    Path(path).write_text("\n".join(lines) + "\n")
    return Path(path)


def draws_for(count, batch):
    """Mismatch draws of batch ladders each that make count staircases."""
    if isinstance(count, bool) or not isinstance(count, int) or count < 1:
        raise SpeedError(f"a run needs at least one staircase, not {count!r}")
    if isinstance(batch, bool) or not isinstance(batch, int) or batch < 1:
        raise SpeedError(f"a draw needs at least one ladder, not {batch!r}")
    batch = min(batch, count)
    if count % batch:
        raise SpeedError(f"{count} staircases are not a whole number of draws of {batch} ladders")
    return count // batch, batch


def circuit(devices, point, batch, mismatch):
    """batch copies of the ladder at the point's bias, each drain through its own ammeter."""
    process = f"{point.process}_mm" if mismatch else point.process
    lines = [spice.library(process), f".temp {point.temperature:g}", f"vg G 0 {point.gate}", "vrail VSS 0 0"]
    lines += [f"v{name} {name} 0 {point.drains[name]}" for name in DRAINS]
    for copy in range(batch):
        def local(node):
            return node if node in ("G", "VSS") else f"{node}_{copy}"
        lines += [f"v{name}_{copy} {name} {name}_{copy} 0" for name in DRAINS]
        lines += [f"XM{k}_{copy} {local(d.drain)} G {local(d.source)} VSS {DEVICE} L={d.length:g} W={d.width:g}"
                  for k, d in enumerate(devices, start=1)]
    return lines


def shown(batch):
    return "print " + " ".join(f"i(v{name}_{copy})" for copy in range(batch) for name in BRANCHES)


def ngspice_deck(devices, point, draws, batch, seed, mismatch=True):
    """The kit's own mismatch: batch copies of the ladder, one operating point a draw.

    Draw k takes the seed seed + k. mc_source parses the circuit again and draws new mismatch, but a .option seed
    in the deck would reset the generator at every parse, so a deck of more than one draw seeds each draw with
    setseed instead. Its first parse is drawn at a seed of ngspice's choosing and is not read."""
    if draws < 1 or batch < 1:
        raise SpeedError(f"a deck needs at least one draw of one ladder, not {draws} of {batch}")
    lines = [f"{batch} ladders, {draws} mismatch draws", *circuit(devices, point, batch, mismatch)]
    if draws == 1:
        lines.append(f".option seed={seed}")
    lines += [".control", "set num_threads=1"]
    if draws == 1:
        lines += ["op", shown(batch)]
    else:
        lines += [f"let draw = {seed}", f"repeat {draws}", "setseed $&draw", "mc_source", "op", shown(batch),
                  "destroy all", "let draw = draw + 1", "end"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def threshold_shifts(devices, point, count, seed):
    """Threshold shifts (staircases by devices) at the kit's sigma of each finger, from the generator and in the
    order of the model's own draw, so that its staircase k and the altered deck's are of the same mismatch."""
    sigma = np.array([point.threshold_sigma[device.width] for device in devices])
    return sigma * np.random.default_rng(seed).standard_normal((count, len(devices)))


def altered_deck(devices, point, count, seed):
    """One copy of the ladder without the kit's mismatch draw, each device's threshold moved by alter from its
    nominal value before each operating point, so that no parse is repeated."""
    if count < 1:
        raise SpeedError(f"a deck needs at least one staircase, not {count}")
    names = [f"@m.xm{k}_0.{INNER}[delvto]" for k in range(1, len(devices) + 1)]
    # The nominal thresholds are read before the first op, so that they stay in the constant plot when each
    # operating point's plot is destroyed. ngspice slows with every plot that it keeps, and 1000 kept plots made
    # the run 30 times as long.
    lines = [f"1 ladder, {count} threshold draws", *circuit(devices, point, 1, mismatch=False), ".control",
             "set num_threads=1"]
    lines += [f"let nominal{k} = {name}" for k, name in enumerate(names, start=1)]
    for row in threshold_shifts(devices, point, count, seed):
        lines += [f"alter {name} = nominal{k} + {shift:.6e}"
                  for k, (name, shift) in enumerate(zip(names, row), start=1)]
        lines += ["op", shown(1), "destroy all"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_branches(output, draws, batch):
    """Branch currents (staircases by branches, MSB first) in the order the deck prints them."""
    expected = [(name, copy) for _ in range(draws) for copy in range(batch) for name in BRANCHES]
    found = []
    for line in output.splitlines():
        if line.startswith("i(v"):
            match = PRINTED.match(line)
            if match is None:
                raise SpeedError(f"ngspice printed a line that cannot be read: {line.strip()!r}")
            found.append(((match.group(1), int(match.group(2))), float(match.group(3))))
    if [name for name, _ in found] != expected:
        raise SpeedError(f"ngspice printed {len(found)} branch currents, not the {len(expected)} of {draws} draws "
                         f"of {batch} ladders in order")
    currents = np.array([value for _, value in found]).reshape(draws * batch, BITS)
    if np.any(currents <= 0):
        raise SpeedError("ngspice gave a branch current that is not positive")
    return currents


def time_ngspice(deck, draws, batch, folder, timeout=TIMEOUT):
    """The staircases of one ngspice run, and the seconds of the whole run."""
    start = time.perf_counter()
    output = spice.execute(deck, folder, timeout)
    found = ladder.codes(read_branches(output, draws, batch))
    return time.perf_counter() - start, found


def kit_staircases(devices, point, count, batch, seed, folder, mismatch=True):
    draws, batch = draws_for(count, batch)
    return time_ngspice(ngspice_deck(devices, point, draws, batch, seed, mismatch), draws, batch, folder)


def altered_staircases(devices, point, count, seed, folder):
    return time_ngspice(altered_deck(devices, point, count, seed), count, 1, folder)


def model_staircases(ladder_path, corner, table, count, seed, folder, timeout=TIMEOUT):
    """count staircases from one run of the model in a process of its own, and the seconds of the whole run."""
    out = Path(folder) / f"model_{count}.npy"
    command = [sys.executable, "-m", "jestile.study.model_run", str(ladder_path), "--corner", corner,
               "--table", str(table), "--samples", str(count), "--seed", str(seed), "--out", str(out)]
    environment = dict(os.environ, **THREADS)
    environment["PYTHONPATH"] = os.pathsep.join(filter(None, [str(ROOT), os.environ.get("PYTHONPATH")]))
    start = time.perf_counter()
    try:
        result = subprocess.run(command, capture_output=True, text=True, timeout=timeout, env=environment)
    except subprocess.TimeoutExpired:
        raise SpeedError(f"the model's run of {count} staircases did not finish within {timeout} s") from None
    if result.returncode != 0:
        reason = (result.stderr.strip().splitlines() or [f"exit status {result.returncode}"])[-1]
        raise SpeedError(f"the model's run of {count} staircases failed: {reason}")
    found = np.load(out)
    seconds = time.perf_counter() - start
    if found.shape != (count, 2 ** BITS):
        raise SpeedError(f"the model's run gave staircases of shape {found.shape}, not ({count}, {2 ** BITS})")
    return seconds, found


def marginal(times, low, high):
    """Seconds of one more staircase, from the runs at two counts."""
    if high <= low:
        raise SpeedError(f"a marginal cost needs a larger count above the smaller, not {low} and {high}")
    extra = times[high] - times[low]
    if extra <= 0:
        raise SpeedError(f"{high} staircases took no longer than {low} ({times[high]:.3f} s against "
                         f"{times[low]:.3f} s); the timing cannot be read")
    return extra / (high - low)


def extrapolate(times, count, per_staircase, known):
    """Seconds at count from the run at the known count and the marginal cost."""
    if count <= known:
        raise SpeedError(f"an extrapolation goes above the measured {known} staircases, not to {count}")
    return times[known] + (count - known) * per_staircase


def ratio(slow, fast):
    if not fast > 0 or not slow > 0:
        raise SpeedError(f"times of {slow} s and {fast} s give no ratio")
    return slow / fast


def spread(staircases):
    """Sigma of the full scale in % of its mean, and the largest sigma over codes 1 to 30 of each staircase's
    current over its own full scale, in % of the full scale."""
    staircases = np.asarray(staircases, dtype=float)
    if staircases.ndim != 2 or staircases.shape[0] < 2 or staircases.shape[1] != 2 ** BITS:
        raise SpeedError(f"a spread needs at least 2 staircases of {2 ** BITS} codes, not shape {staircases.shape}")
    full = staircases[:, -1]
    if np.any(full <= 0):
        raise SpeedError("a staircase has a full scale that is not positive")
    normalised = staircases[:, 1:-1] / full[:, None]
    return 100 * full.std(ddof=1) / full.mean(), 100 * float(normalised.std(axis=0, ddof=1).max())


def spread_difference(model, reference):
    """Largest relative difference of the two spreads."""
    return max(abs(m / r - 1) for m, r in zip(model, reference))


def sample_difference(model, reference):
    """Largest difference at any code of staircases of the same draw, each in its own endpoint LSB, and the
    staircase where it lies."""
    model, reference = np.atleast_2d(model), np.atleast_2d(reference)
    if model.shape != reference.shape or model.shape[1] != 2 ** BITS:
        raise SpeedError(f"staircases of shape {model.shape} and {reference.shape} cannot be set side by side")
    steps = 2 ** BITS - 1
    apart = np.abs(model / (model[:, -1:] / steps) - reference / (reference[:, -1:] / steps)).max(axis=1)
    worst = int(np.argmax(apart))
    return float(apart[worst]), worst


def median_run(run, repeats):
    """The run of median time of repeats runs."""
    runs = sorted((run() for _ in range(repeats)), key=lambda found: found[0])
    return runs[len(runs) // 2]


def benchmark(corner="tt", seed=1, batch=BATCH, table=law_table.TABLE, counts=COUNTS, model_count=MODEL_COUNT,
              repeats=MODEL_REPEATS, keep=None):
    if list(counts) != sorted(set(counts)) or len(counts) < 2 or counts[0] < 1 or model_count <= counts[-1]:
        raise SpeedError(f"the counts must rise from 1 or more, at least two of them, and stay under {model_count}: "
                         f"{counts}")
    with tempfile.TemporaryDirectory(prefix="jestile_speed_") as scratch:
        folder = Path(keep or scratch)
        folder.mkdir(parents=True, exist_ok=True)
        devices = ladder_devices(folder)
        path = ladder_netlist(devices, folder / "ladder.spice")
        point = law_table.load(corner, table)
        law_table.fits_devices(point, devices)
        for count in counts:
            draws_for(count, batch)

        times = {"kit": {}, "altered": {}, "model": {}}
        found = {}
        for count in counts:
            times["kit"][count], found[("kit", count)] = kit_staircases(
                devices, point, count, batch, seed, folder / f"kit_{count}")
            times["altered"][count], found[("altered", count)] = altered_staircases(
                devices, point, count, seed, folder / f"altered_{count}")
        for count in (*counts, model_count):
            times["model"][count], found[("model", count)] = median_run(
                lambda: model_staircases(path, corner, table, count, seed, folder), repeats)

        _, nominal_spice = kit_staircases(devices, point, 1, 1, seed, folder / "nominal", mismatch=False)
        nominal_model = model_run.nominal(devices, point)

    top = counts[-1]
    marginals = {side: marginal(times[side], counts[-2], top) for side in ("kit", "altered")}
    marginals["model"] = marginal(times["model"], top, model_count)
    for side in ("kit", "altered"):
        times[side][model_count] = extrapolate(times[side], model_count, marginals[side], top)
    every = (*counts, model_count)
    spreads = {side: spread(found[(side, top)]) for side in ("model", "kit", "altered")}
    return {
        "corner": corner, "seed": seed, "batch": batch, "counts": every, "repeats": repeats,
        "times": times, "marginals": marginals,
        "ratios": {side: {count: ratio(times[side][count], times["model"][count]) for count in every}
                   for side in ("kit", "altered")},
        "marginal_ratios": {side: ratio(marginals[side], marginals["model"]) for side in ("kit", "altered")},
        "nominal_difference": ladder.lsb_error(nominal_model, nominal_spice[0]),
        "same_draw": sample_difference(found[("model", top)], found[("altered", top)]),
        "spreads": spreads, "spread_count": top,
        "spread_difference": spread_difference(spreads["model"], spreads["kit"]),
    }


def verdicts(found, goal=GOAL, limit=LIMIT, spread_limit=SPREAD_LIMIT):
    """Each check of the run with whether it holds."""
    top, spread_count = found["counts"][-1], found["spread_count"]
    faster = found["ratios"]["kit"][top]
    apart, where = found["same_draw"]
    return [
        (f"{faster:.0f} times faster than ngspice with the kit's mismatch at {top} staircases, at least {goal:g}",
         faster >= goal),
        (f"nominal staircases of the model and ngspice {found['nominal_difference']:.4f} LSB apart, at most {limit:g}",
         found["nominal_difference"] <= limit),
        (f"model and ngspice {apart:.4f} LSB apart at most over {spread_count} staircases of the same threshold "
         f"draws (staircase {where}), at most {limit:g}", apart <= limit),
        (f"sigmas of the model and of ngspice with the kit's mismatch {100 * found['spread_difference']:.1f} % "
         f"apart at {spread_count} staircases, at most {100 * spread_limit:g} %",
         found["spread_difference"] <= spread_limit),
    ]


def report(found, **limits):
    counts, times, ratios = found["counts"], found["times"], found["ratios"]
    top, known, below = counts[-1], counts[-2], counts[-3]
    lines = [f"ladder model against ngspice, coarse digi-MOS output ladder at {found['corner']}, seed {found['seed']}",
             "",
             "| Staircases | ngspice, kit's mismatch (s) | model (s) | times faster | ngspice, thresholds altered (s) "
             "| times faster |",
             "|---|---|---|---|---|---|"]
    for count in counts:
        note = " (extrapolated)" if count == top else ""
        lines.append(f"| {count} | {times['kit'][count]:.2f}{note} | {times['model'][count]:.3f} "
                     f"| {ratios['kit'][count]:.0f} | {times['altered'][count]:.2f}{note} "
                     f"| {ratios['altered'][count]:.0f} |")
    marginals, marginal_ratios = found["marginals"], found["marginal_ratios"]
    lines.append(f"| a staircase more | {1e3 * marginals['kit']:.1f} ms | {1e6 * marginals['model']:.1f} us "
                 f"| {marginal_ratios['kit']:.0f} | {1e3 * marginals['altered']:.2f} ms "
                 f"| {marginal_ratios['altered']:.0f} |")
    sigmas = found["spreads"]
    lines += ["",
              f"Each time is a whole run from its process's start. ngspice with the kit's mismatch draws "
              f"{found['batch']} ladders a parse. The model's time is the median of {found['repeats']} runs. "
              f"A staircase more costs ngspice the difference from {below} to {known} staircases, over "
              f"{known - below}, and its time at {top} is extrapolated from {known} with it. The model's is "
              f"measured from {known} to {top}.",
              f"At {found['spread_count']} staircases the sigma of the full scale and the largest sigma of a code over "
              f"its own full scale are {sigmas['model'][0]:.3f} % and {sigmas['model'][1]:.3f} % by the model, "
              f"{sigmas['kit'][0]:.3f} % and {sigmas['kit'][1]:.3f} % by ngspice with the kit's mismatch, and "
              f"{sigmas['altered'][0]:.3f} % and {sigmas['altered'][1]:.3f} % by ngspice with the model's own "
              f"threshold draws altered in.", ""]
    checks = verdicts(found, **limits)
    lines += [f"{'holds' if holds else 'FAILS'}: {text}" for text, holds in checks]
    lines.append(f"not held to the goal: {ratios['altered'][top]:.0f} times faster than ngspice with the thresholds "
                 f"altered in at {top} staircases")
    return "\n".join(lines), all(holds for _, holds in checks)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m jestile.study.model_speed", description=__doc__)
    parser.add_argument("--corner", default="tt", choices=law_table.CORNERS)
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--batch", type=int, default=BATCH, help="ladders a mismatch draw in the ngspice run")
    parser.add_argument("--table", type=Path, default=law_table.TABLE)
    parser.add_argument("--keep", type=Path, help="folder that keeps the runs")
    args = parser.parse_args(argv)
    try:
        text, holds = report(benchmark(args.corner, args.seed, args.batch, args.table, keep=args.keep))
    except (ValueError, spice.SpiceError, OSError) as error:
        print(f"model_speed: {error}", file=sys.stderr)
        return 1
    print(text)
    return 0 if holds else 1


if __name__ == "__main__":
    sys.exit(main())
