"""Monte Carlo staircases of a ladder by the model, with its law from the committed table: the process whose whole
run the speed benchmark times against ngspice."""

import argparse
import sys
from pathlib import Path

import numpy as np

from .. import ladder
from . import law_table

BITS = 5
DRAINS = [f"d{bit}" for bit in reversed(range(BITS))] + ["dt"]
CHUNK = 500            # samples a solve


class RunError(ValueError):
    pass


def network(devices, point):
    law_table.fits_devices(point, devices)
    return ladder.Network(devices, point.law, {"VSS": 0.0, **{name: point.drains[name] for name in DRAINS}})


def branch_columns(solved):
    names = list(solved.fixed)
    return [names.index(name) for name in DRAINS[:-1]]


def nominal(devices, point):
    """The staircase of the ladder without mismatch."""
    solved = network(devices, point)
    _, into = solved.solve()
    return ladder.codes(into[:, branch_columns(solved)])[0]


def staircases(devices, point, samples, seed, chunk=CHUNK):
    """Staircases (samples by codes), each finger's current scaled by exp(-g dVt), with dVt drawn at the kit's
    threshold sigma of the finger and g its gate slope d ln I / d Vg."""
    if isinstance(samples, bool) or not isinstance(samples, int) or samples < 1:
        raise RunError(f"the model needs at least one sample, not {samples!r}")
    if not isinstance(chunk, int) or chunk < 1:
        raise RunError(f"a solve needs at least one sample, not {chunk!r}")
    solved = network(devices, point)
    start, _ = solved.solve()
    sigma = np.array([point.strength_sigma(device.width) for device in devices])
    columns = branch_columns(solved)
    generator = np.random.default_rng(seed)
    found = np.empty((samples, 2 ** BITS))

    # Blocks of CHUNK samples keep the solve's arrays in cache. 10 000 samples in one block took twice as long.
    for first in range(0, samples, chunk):
        count = min(chunk, samples - first)
        strengths = np.exp(-sigma * generator.standard_normal((count, len(devices))))
        _, into = solved.solve(strengths, start=start[0])
        found[first:first + count] = ladder.codes(into[:, columns])
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m jestile.study.model_run", description=__doc__)
    parser.add_argument("ladder", type=Path, help="netlist of the ladder alone, its gate G and its rail VSS")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--table", type=Path, default=law_table.TABLE)
    parser.add_argument("--samples", type=int, required=True)
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--out", type=Path, required=True)
    args = parser.parse_args(argv)
    try:
        point = law_table.load(args.corner, args.table)
        found = staircases(ladder.read_netlist(args.ladder), point, args.samples, args.seed)
        np.save(args.out, found)
    except (RunError, law_table.LawTableError, ladder.ModelError, OSError) as error:
        print(f"model_run: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
