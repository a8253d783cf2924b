"""Branch fractions of the 5-bit W-2W ladder when every device follows I ~ exp(-a Vs / UT)."""

import argparse
import sys

import numpy as np

from .. import ladder, sizing

BITS = 5


def devices(series_factor):
    """Conductances in units of one shunt unit: the five branches and the termination, then the four series pairs."""
    return np.ones(BITS + 1), np.full(BITS - 1, 2.0 * series_factor)


def solve(a, series_factor, temperature=27.0, drain=0.9, unit_current=50e-9):
    """The ladder with every device following I = unit_current W (exp(-a Vs/UT) - exp(-a Vd/UT)).

    In u = exp(-a V/UT) each device is a linear conductance W between its two ends, so the ladder is the linear
    ladder of jestile.ladder, driven by u = 1 at n1 (on VSS) against u = exp(-a drain/UT) at the drains. The branch
    fractions therefore do not depend on a; the node voltages do.
    """
    for name, value in (("source coefficient a", a), ("series factor", series_factor), ("unit current", unit_current)):
        if not np.isfinite(value) or value <= 0:
            raise ValueError(f"the {name} must be a positive number, not {value}")
    if not np.isfinite(drain) or drain <= 0:
        raise ValueError(f"the drain voltage must be a positive number, not {drain}")
    ut = sizing.thermal_voltage(temperature)
    shunt, series = devices(series_factor)
    fractions, tail_fraction, load = ladder.split(shunt, series)
    fractions, tail_fraction, load = fractions[0], float(tail_fraction[0]), float(load[0])
    at_drain = np.exp(-a * drain / ut)
    scale = load * (1 - at_drain)          # u difference across the ladder per unit of input current
    node_u = at_drain + scale * fractions / shunt[:BITS]
    voltages = -ut / a * np.log(node_u)
    branches = unit_current * scale * fractions
    tail = unit_current * scale * tail_fraction
    total = branches.sum() + tail
    lsb = branches.sum() / (2**BITS - 1)
    return {
        "a": a,
        "series_factor": series_factor,
        "voltages": voltages,
        "branches": branches,
        "termination": tail,
        "fractions": 100 * branches / total,
        "termination_fraction": 100 * tail / total,
        "dnl_15_16": (branches[0] - branches[1:].sum()) / lsb - 1,
    }


def table(results):
    header = ("a", "s", "w16 %", "w8 %", "w4 %", "w2 %", "w1 %", "term %", "DNL 15-16", "V(n5) mV")
    rows = [" ".join(f"{title:>9}" for title in header)]
    for result in results:
        cells = [f"{result['a']:9.4f}", f"{result['series_factor']:9.4f}"]
        cells += [f"{value:9.3f}" for value in result["fractions"]]
        cells.append(f"{result['termination_fraction']:9.3f}")
        cells.append(f"{round(result['dnl_15_16'], 3) + 0.0:+9.3f}")
        cells.append(f"{1e3 * result['voltages'][-1]:9.2f}")
        rows.append(" ".join(cells))
    return "\n".join(rows)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m jestile.study.source_law")
    parser.add_argument("--a", type=float, nargs="+", default=[1.0], help="source coefficient(s)")
    parser.add_argument("--s", type=float, nargs="+", default=[1.0, 0.85], help="series factor(s)")
    parser.add_argument("--temp", type=float, default=27.0, help="temperature in C")
    parser.add_argument("--drain", type=float, default=0.9, help="branch drain voltage in V")
    args = parser.parse_args(argv)
    print(table([solve(a, s, args.temp, args.drain) for a in args.a for s in args.s]))
    return 0


if __name__ == "__main__":
    sys.exit(main())
