"""Monte Carlo of binary current-splitting ladders whose unit elements mismatch, current or voltage biased."""

import argparse
import math
import sys

import numpy as np

from . import fom

BITS = range(3, 10)
ARRANGEMENTS = ("w2w", "r2r")
SIGMAS = (0.001, 0.003, 0.01, 0.03, 0.1)
SAMPLES = 20000
SEED = 1


def check(bits, sigma, samples, arrangement="w2w"):
    if isinstance(bits, bool) or not isinstance(bits, (int, np.integer)) or bits not in BITS:
        raise ValueError(f"the ladder model takes {BITS.start} to {BITS.stop - 1} bits, not {bits!r}")
    if isinstance(sigma, bool) or not isinstance(sigma, (int, float, np.number)) or not math.isfinite(sigma) or sigma <= 0:
        raise ValueError(f"the element sigma must be a positive fraction, not {sigma!r}")
    if isinstance(samples, bool) or not isinstance(samples, (int, np.integer)) or samples < 2:
        raise ValueError(f"a sigma needs at least 2 samples, not {samples!r}")
    if arrangement not in ARRANGEMENTS:
        raise ValueError(f"the arrangement is one of {', '.join(ARRANGEMENTS)}, not {arrangement!r}")


def elements(bits, sigma, samples, seed=SEED, arrangement="w2w"):
    """Shunt conductances (the bits branches, then the termination) and series conductances, nominally 1 and 2.

    w2w is our MOS ladder: a shunt is one unit and a series element a parallel pair of units.
    r2r is the resistor ladder of the seed paper: a unit is a resistor R, so a shunt 2R is two units in series.
    """
    check(bits, sigma, samples, arrangement)
    units = 1 + sigma * np.random.default_rng(seed).standard_normal((samples, 2 * bits, 2))
    if np.any(units <= 0):
        raise ValueError(f"an element sigma of {sigma} drew a unit of zero or negative value")
    shunt, series = units[:, : bits + 1], units[:, bits + 1:]
    if arrangement == "w2w":
        return shunt[:, :, 0], series[:, :, 0] + series[:, :, 1]
    return 2 / (shunt[:, :, 0] + shunt[:, :, 1]), 2 / series[:, :, 0]


def split(shunt, series):
    """Branch currents, termination current and input conductance for a unit current into the MSB node."""
    shunt, series = np.atleast_2d(shunt), np.atleast_2d(series)
    bits = shunt.shape[1] - 1
    if bits < 1 or series.shape[1] != bits - 1 or series.shape[0] != shunt.shape[0]:
        raise ValueError(f"a ladder of {bits} bits needs {bits - 1} series elements, got {series.shape[1]}")

    # load seen at each node, from the termination up
    load = np.empty((shunt.shape[0], bits))
    load[:, -1] = shunt[:, bits - 1] + shunt[:, bits]
    for node in range(bits - 2, -1, -1):
        onward = load[:, node + 1]
        load[:, node] = shunt[:, node] + series[:, node] * onward / (series[:, node] + onward)

    # current divides at each node, MSB first
    branches = np.empty((shunt.shape[0], bits))
    current = np.ones(shunt.shape[0])
    for node in range(bits):
        branches[:, node] = current * shunt[:, node] / load[:, node]
        current = current - branches[:, node]
    return branches, current, load[:, 0]


def codes(branches):
    bits = branches.shape[1]
    words = np.arange(2**bits)
    selected = (words[:, None] >> np.arange(bits - 1, -1, -1)) & 1
    return branches @ selected.T


def current_biased(bits, sigma, samples=SAMPLES, seed=SEED, arrangement="w2w"):
    """Staircases (samples by codes) in units of the ladder's input current."""
    branches, _, _ = split(*elements(bits, sigma, samples, seed, arrangement))
    return codes(branches)


def voltage_biased(bits, sigma, samples=SAMPLES, seed=SEED, arrangement="w2w"):
    """Whole ladder current and staircases with the MSB node held at 1 V, in units of one unit's conductance."""
    branches, _, conductance = split(*elements(bits, sigma, samples, seed, arrangement))
    return conductance, codes(branches) * conductance[:, None]


def study(bits, sigma, samples=SAMPLES, seed=SEED, arrangement="w2w"):
    staircases = current_biased(bits, sigma, samples, seed, arrangement)
    full_scale = staircases[:, -1]

    # each sample normalised to its own full scale I(last)
    found = fom.precision(staircases / full_scale[:, None], 1.0)
    fixed = fom.spread(staircases, (2**bits - 1) / 2**bits) / fom.SIGMAS
    steps = fom.dnl(staircases).std(axis=0, ddof=1)

    whole, biased = voltage_biased(bits, sigma, samples, seed, arrangement)
    return {
        "worst_sigma": found.worst_spread / fom.SIGMAS,
        "worst_code": found.worst_code,
        "bits": found.bits,
        "fixed_input_sigma": float(fixed.max()),
        "fixed_input_code": int(np.argmax(fixed)),
        "dnl_sigma": float(steps.max()),
        "dnl_step": int(np.argmax(steps)),
        "whole_spread": float(whole.std(ddof=1) / whole.mean()),
        "full_scale_spread": float(biased[:, -1].std(ddof=1) / biased[:, -1].mean()),
    }


def tables(samples=SAMPLES, seed=SEED):
    lines = [f"Worst sigma over codes, % of each sample's own full scale, and bits = log2(1 / 6 sigma); "
             f"w2w ladder, {samples} samples, seed {seed}", ""]
    lines.append("| Bits | " + " | ".join(f"{100 * sigma:g} %" for sigma in SIGMAS) + " |")
    lines.append("|---" * (len(SIGMAS) + 1) + "|")
    for bits in BITS:
        cells = []
        for sigma in SIGMAS:
            found = study(bits, sigma, samples, seed)
            cells.append(f"{100 * found['worst_sigma']:.3g} % ({found['bits']:.2f})")
        lines.append(f"| {bits} | " + " | ".join(cells) + " |")

    sigma = 0.01
    lines += ["", f"Ratios to the element sigma at {100 * sigma:g} %, {samples} samples, seed {seed}", ""]
    lines.append("| Bits | worst sigma, own full scale | code | worst sigma, fixed input | code "
                 "| DNL sigma (LSB per unit sigma) | step | r2r worst sigma | whole current, voltage biased "
                 "| full scale, voltage biased |")
    lines.append("|---" * 10 + "|")
    for bits in BITS:
        found = study(bits, sigma, samples, seed)
        resistor = study(bits, sigma, samples, seed, "r2r")
        lines.append(f"| {bits} | {found['worst_sigma'] / sigma:.3f} | {found['worst_code']} "
                     f"| {found['fixed_input_sigma'] / sigma:.3f} | {found['fixed_input_code']} "
                     f"| {found['dnl_sigma'] / sigma:.1f} | {found['dnl_step']} to {found['dnl_step'] + 1} "
                     f"| {resistor['worst_sigma'] / sigma:.3f} | {found['whole_spread'] / sigma:.3f} "
                     f"| {found['full_scale_spread'] / sigma:.3f} |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m jestile.ladder", description="Monte Carlo of mismatched ladders")
    parser.add_argument("--samples", type=int, default=SAMPLES)
    parser.add_argument("--seed", type=int, default=SEED)
    args = parser.parse_args(argv)
    try:
        print(tables(args.samples, args.seed))
    except ValueError as error:
        print(f"ladder: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
