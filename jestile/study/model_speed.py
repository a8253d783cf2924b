"""How much faster the ladder model gives a staircase than an ngspice operating point of the same ladder."""

import argparse
import sys
import tempfile
import time
from pathlib import Path

import numpy as np

from .. import config, ladder, netlist, spice
from ..layout import tiler

ROOT = Path(__file__).resolve().parent.parent.parent
GATE = 0.4781      # V, the coarse dac5's gate at 100 nA full scale and tt (nominal run of the staircase bench)
DRAIN = 0.25       # V, its branch drains
SPREAD = 0.01      # strength sigma of a device in the model's samples
BITS = 5


class SpeedError(ValueError):
    pass


def ladder_devices(keep):
    """The output ladder of the coarse digi-MOS as the netlister writes it, with the LAW option off."""
    coarse = config.load(ROOT / "configs" / "coarse.toml")
    path = netlist.write(tiler.digimos(coarse), coarse.kit, Path(keep) / "digimos5.spice")
    return [device for device in ladder.read_netlist(path) if not device.drain.startswith("o")]


def ngspice_deck(devices, operating_points):
    """The ladder at the bench's bias, solved operating_points times in one run; each step moves the termination's
    drain by 1 uV, so that every operating point is worked out afresh."""
    drains = [f"d{bit}" for bit in reversed(range(BITS))] + ["dt"]
    lines = ["ladder operating points", spice.library("tt"), f"vg G 0 {GATE}", "vrail VSS 0 0"]
    lines += [f"v{name} {name} 0 {DRAIN}" for name in drains]
    lines += [f"XM{k} {d.drain} {d.gate} {d.source} VSS sky130_fd_pr__nfet_01v8 L={d.length} W={d.width}"
              for k, d in enumerate(devices)]
    lines += [".control", "set num_threads=1", "let point = 0", f"repeat {operating_points}",
              f"let moved = {DRAIN} + point*1e-6", "alter vdt dc = $&moved", "op", "let point = point + 1", "end",
              "let branch = -i(vd4)", "print branch", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def time_ngspice(devices, operating_points, keep):
    """Seconds of one run of the deck, for 1 and for operating_points operating points."""
    found = {}
    for count in (1, operating_points):
        start = time.perf_counter()
        spice.run(ngspice_deck(devices, count), keep=Path(keep) / f"points_{count}")
        found[count] = time.perf_counter() - start
    return found


def per_point(times, operating_points):
    """Seconds of one operating point, from two runs that differ only in their count of operating points."""
    if operating_points < 2:
        raise SpeedError(f"the ngspice runs need at least 2 operating points, not {operating_points}")
    extra = times[operating_points] - times[1]
    if extra <= 0:
        raise SpeedError(f"{operating_points} operating points took no longer than one ({times[operating_points]:.3f} "
                         f"s against {times[1]:.3f} s); the timing cannot be read")
    return extra / (operating_points - 1)


def time_model(devices, law, samples, seed):
    strengths = 1 + SPREAD * np.random.default_rng(seed).standard_normal((samples, len(devices)))
    start = time.perf_counter()
    staircases = ladder.predict_samples(devices, law, BITS, DRAIN, strengths)
    return time.perf_counter() - start, staircases


def benchmark(samples=10000, operating_points=200, seed=1, keep=None):
    if samples < 1:
        raise SpeedError(f"the model needs at least one sample, not {samples}")
    with tempfile.TemporaryDirectory(prefix="jestile_speed_") as folder:
        keep = Path(keep or folder)
        devices = ladder_devices(keep)
        start = time.perf_counter()
        law = ladder.measure(sorted({d.width for d in devices}), devices[0].length, GATE)
        measured = time.perf_counter() - start
        model_seconds, _ = time_model(devices, law, samples, seed)
        times = time_ngspice(devices, operating_points, keep)
        start = time.perf_counter()
        nominal, _ = ladder.predict(devices, law, BITS, DRAIN)
        single = time.perf_counter() - start
        simulated = ladder.simulate(devices, GATE, BITS, DRAIN)
    point = per_point(times, operating_points)
    model = model_seconds / samples
    return {"samples": samples, "operating_points": operating_points, "law_seconds": measured,
            "model_seconds": model_seconds, "model_per_staircase": model, "model_single": single,
            "ngspice_runs": times, "ngspice_per_point": point, "ratio": times[1] / model,
            "ratio_single": times[1] / single, "ratio_point": point / model,
            "difference": ladder.lsb_error(nominal, simulated)}


def report(found):
    runs = found["ngspice_runs"]
    return "\n".join([
        f"model: {found['samples']} staircases with a {100 * SPREAD:g} % strength spread in {found['model_seconds']:.3f} s, "
        f"{1e6 * found['model_per_staircase']:.1f} us a staircase, and {1e3 * found['model_single']:.2f} ms for the "
        f"nominal staircase alone (the law's ngspice run took {found['law_seconds']:.2f} s once)",
        f"ngspice: {runs[1]:.2f} s for a run of 1 operating point, as a bench sample runs, and "
        f"{runs[found['operating_points']]:.2f} s for {found['operating_points']} in one run, "
        f"{1e3 * found['ngspice_per_point']:.2f} ms for each one more",
        f"a staircase of the model against a run of 1 operating point: {found['ratio']:.0f} times faster in the batch, "
        f"{found['ratio_single']:.0f} times alone; against one more operating point in a loaded run: "
        f"{found['ratio_point']:.0f} times",
        f"the nominal staircases of the model and of ngspice differ by at most {found['difference']:.4f} LSB"])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m jestile.study.model_speed", description=__doc__)
    parser.add_argument("--samples", type=int, default=10000)
    parser.add_argument("--operating-points", type=int, default=200)
    parser.add_argument("--seed", type=int, default=1)
    args = parser.parse_args(argv)
    try:
        print(report(benchmark(args.samples, args.operating_points, args.seed)))
    except (SpeedError, ladder.ModelError, spice.SpiceError, config.ConfigError) as error:
        print(f"model_speed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
