"""Branch fractions of the 5-bit W-2W ladder when every device follows I ~ exp(-a Vs / UT)."""

import argparse
import sys

import numpy as np

BITS = 5
BOLTZMANN_OVER_CHARGE = 8.617333e-5  # V/K
MAX_ITERATIONS = 200


def thermal_voltage(temperature):
    return BOLTZMANN_OVER_CHARGE * (temperature + 273.15)


def devices(series_factor, drain):
    # node 0 is n1 at VSS; a float end is a fixed, saturated drain
    shunts = [(1.0, node, drain) for node in range(BITS)]
    termination = (1.0, BITS - 1, drain)
    series = [(2.0 * series_factor, node, node + 1) for node in range(BITS - 1)]
    return shunts, termination, series


def solve(a, series_factor, temperature=27.0, drain=0.9, unit_current=50e-9):
    for name, value in (("source coefficient a", a), ("series factor", series_factor), ("unit current", unit_current)):
        if not np.isfinite(value) or value <= 0:
            raise ValueError(f"the {name} must be a positive number, not {value}")
    if not np.isfinite(temperature) or temperature <= -273.15:
        raise ValueError(f"a temperature of {temperature} C is not physical")
    ut = thermal_voltage(temperature)
    shunts, termination, series = devices(series_factor, float(drain))

    def law(voltage):
        return np.exp(-a * voltage / ut)

    def current(voltages, width, source, end):
        far = voltages[end] if isinstance(end, int) else end
        return unit_current * width * (law(voltages[source]) - law(far))

    # Newton on n2..n5
    voltages = np.zeros(BITS)
    for _ in range(MAX_ITERATIONS):
        residual = np.zeros(BITS)
        jacobian = np.zeros((BITS, BITS))
        for width, source, end in shunts + [termination] + series:
            residual[source] += current(voltages, width, source, end)
            from_source = unit_current * width * a / ut * law(voltages[source])
            jacobian[source, source] -= from_source
            if isinstance(end, int):
                from_drain = unit_current * width * a / ut * law(voltages[end])
                residual[end] -= current(voltages, width, source, end)
                jacobian[source, end] += from_drain
                jacobian[end, source] += from_source
                jacobian[end, end] -= from_drain
        step = np.linalg.solve(jacobian[1:, 1:], -residual[1:])
        # From a cold start the exponentials overshoot, so each step is held to 2 UT.
        step = np.clip(step, -2 * ut, 2 * ut)
        voltages[1:] += step
        if np.max(np.abs(step)) < 1e-12 and np.max(np.abs(residual[1:])) < 1e-12 * unit_current:
            break
    else:
        raise RuntimeError(f"the ladder solve did not converge for a = {a}, s = {series_factor}")

    branches = np.array([current(voltages, *shunt) for shunt in shunts])
    tail = current(voltages, *termination)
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
