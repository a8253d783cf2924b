"""Binary current-splitting ladders: a Monte Carlo of mismatched unit elements, and a weak-inversion MOS model."""

import argparse
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import fom, spice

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


# weak-inversion MOS ladder, with laws measured on the kit in ngspice
SOURCE_SPAN = 0.15     # V, source sweep of the law
SOURCE_STEP = 0.002
DRAIN_SPAN = 0.9       # V, drain sweep and the drain of the source sweep
DRAIN_STEP = 0.002
POLYNOMIAL = 3
NEWTON_STEPS = 200
NEWTON_CLAMP = 0.01    # V a step


class ModelError(ValueError):
    pass


@dataclass(frozen=True)
class LadderDevice:
    drain: str
    gate: str
    source: str
    width: float
    length: float


@dataclass
class DeviceLaw:
    """I = F_W(V_low) G(V_high - V_low) at one gate voltage, with F fitted per finger width and G tabulated."""
    corner: str
    temperature: float
    gate: float
    length: float
    source_fits: dict    # width -> polynomial coefficients of ln F(Vs), current in A
    drain_volts: np.ndarray
    drain_log: np.ndarray  # ln of I(Vds) / I(DRAIN_SPAN) at Vs = 0

    def source_law(self, width, voltage):
        if width not in self.source_fits:
            raise ModelError(f"no source law was measured for W = {width} um; measured: {sorted(self.source_fits)}")
        if np.any(voltage < -1e-6) or np.any(voltage > SOURCE_SPAN + 1e-6):
            raise ModelError(f"a source voltage of {np.max(voltage):.3f} V lies outside the measured 0 to {SOURCE_SPAN} V")
        return np.exp(np.polyval(self.source_fits[width], voltage))

    def drain_law(self, vds):
        vds = np.asarray(vds, dtype=float)
        first = self.drain_volts[1]
        inside = np.exp(np.interp(np.clip(vds, first, None), self.drain_volts[1:], self.drain_log[1:]))
        slope = (self.drain_log[-1] - self.drain_log[-50]) / (self.drain_volts[-1] - self.drain_volts[-50])
        beyond = np.exp(self.drain_log[-1] + slope * (vds - self.drain_volts[-1]))
        value = np.where(vds > self.drain_volts[-1], beyond, inside)
        return np.where(vds < first, value * np.clip(vds, 0, None) / first, value)

    def current(self, width, length, drain, source):
        """Current into the terminal named drain; negative when the other terminal is higher."""
        if abs(length - self.length) > 1e-9:
            raise ModelError(f"the law was measured at L = {self.length} um, not {length} um")
        low, high = np.minimum(drain, source), np.maximum(drain, source)
        magnitude = self.source_law(width, low) * self.drain_law(high - low)
        return np.where(drain >= source, magnitude, -magnitude)


def measure(widths, length, gate, corner="tt", temperature=27.0, keep=None):
    """Measure the law in ngspice: a source sweep for each finger width and a drain sweep for the first."""
    widths = sorted(set(widths))
    if not widths or any(w <= 0 for w in widths) or length <= 0:
        raise ModelError("widths and length must be positive")
    lines = [f"source and drain laws of nfet_01v8 at L = {length} um", spice.library(corner),
             f"vg g 0 {gate}", "vs s 0 0"]
    for index, width in enumerate(widths):
        lines.append(f"vd{index} d{index} 0 {DRAIN_SPAN}")
        lines.append(f"XM{index} d{index} g s 0 sky130_fd_pr__nfet_01v8 L={length} W={width}")
    currents = " ".join(f"i(vd{index})" for index in range(len(widths)))
    lines += [".control", "set num_threads=1", f"option temp={temperature}", "set wr_singlescale", "set wr_vecnames",
              f"dc vs 0 {SOURCE_SPAN} {SOURCE_STEP}", f"wrdata source.txt {currents}",
              "alter vs dc=0", f"dc vd0 0 {DRAIN_SPAN} {DRAIN_STEP}", "wrdata drain.txt i(vd0)",
              ".endc", ".end"]
    _, tables = spice.run("\n".join(lines) + "\n", keep=keep, tables={"source.txt": 1 + len(widths), "drain.txt": 2})
    source, drain = tables["source.txt"], tables["drain.txt"]
    drain_volts, drain_current = np.array(drain[0]), -np.array(drain[1])
    if np.any(drain_current[1:] <= 0):
        raise ModelError("the drain sweep gave a current that is not positive")
    drain_log = np.log(np.clip(drain_current, 1e-30, None) / drain_current[-1])
    law = DeviceLaw(corner, temperature, gate, length, {}, drain_volts, drain_log)
    volts = np.array(source[0])
    for index, width in enumerate(widths):
        current = -np.array(source[1 + index])
        if np.any(current <= 0):
            raise ModelError(f"the source sweep of W = {width} um gave a current that is not positive")
        saturated = np.log(current) - np.log(law.drain_law(DRAIN_SPAN - volts))
        law.source_fits[width] = np.polyfit(volts, saturated, POLYNOMIAL)
    return law


def read_netlist(path, gate="G"):
    """Ladder devices of a subcircuit: every finger whose gate is the ladder gate and whose ends differ."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"no netlist at {path}")
    devices = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line[:1].upper() == "X":
            continue
        fields = line.split()
        sizes = dict(re.findall(r"(\w+)=([\d.eE+-]+)", line))
        if len(fields) < 6 or "W" not in {k.upper() for k in sizes} or "L" not in {k.upper() for k in sizes}:
            raise ModelError(f"{path}:{number}: unparsed device line {line!r}")
        sizes = {key.upper(): float(value) for key, value in sizes.items()}
        drain, device_gate, source = fields[1], fields[2], fields[3]
        if device_gate == gate and drain != source:
            devices.append(LadderDevice(drain, device_gate, source, sizes["W"], sizes["L"]))
    if not devices:
        raise ModelError(f"{path} has no device on the gate {gate}")
    return devices


def solve(devices, law, fixed):
    """Node voltages and the current into each fixed node, by Newton on the free nodes."""
    nodes = sorted({n for d in devices for n in (d.drain, d.source)} - set(fixed))
    index = {node: k for k, node in enumerate(nodes)}
    voltage = np.full(len(nodes), 0.02)

    def value(name, state):
        return fixed[name] if name in fixed else state[index[name]]

    def residual(state):
        total = np.zeros(len(nodes))
        for device in devices:
            into_drain = law.current(device.width, device.length, value(device.drain, state), value(device.source, state))
            if device.drain in index:
                total[index[device.drain]] -= into_drain
            if device.source in index:
                total[index[device.source]] += into_drain
        return total

    for _ in range(NEWTON_STEPS):
        now = residual(voltage)
        jacobian = np.zeros((len(nodes), len(nodes)))
        for k in range(len(nodes)):
            moved = voltage.copy()
            moved[k] += 1e-7
            jacobian[:, k] = (residual(moved) - now) / 1e-7
        step = np.clip(np.linalg.solve(jacobian, -now), -NEWTON_CLAMP, NEWTON_CLAMP)
        voltage = voltage + step
        if np.max(np.abs(step)) < 1e-12:
            break
    else:
        raise ModelError("the ladder solve did not converge")
    currents = {name: 0.0 for name in fixed}
    for device in devices:
        into_drain = float(law.current(device.width, device.length, value(device.drain, voltage), value(device.source, voltage)))
        if device.drain in currents:
            currents[device.drain] += into_drain
        if device.source in currents:
            currents[device.source] -= into_drain
    return dict(zip(nodes, voltage)), currents


def staircase(branches):
    """Output of every code, from branch currents listed MSB first."""
    return codes(np.atleast_2d(np.asarray(branches, dtype=float)))[0]


def predict(devices, law, bits, drain_voltage, rail="VSS"):
    """Staircase of a ladder whose branch drains d{bits-1}..d0 and termination dt sit at one voltage."""
    drains = [f"d{bit}" for bit in reversed(range(bits))] + ["dt"]
    fixed = {rail: 0.0, **{name: drain_voltage for name in drains}}
    voltages, currents = solve(devices, law, fixed)
    return staircase([currents[name] for name in drains[:-1]]), voltages


def simulate(devices, gate, bits, drain_voltage, corner="tt", temperature=27.0, rail="VSS", keep=None):
    """The same ladder in ngspice: its staircase from the branch currents at one operating point."""
    drains = [f"d{bit}" for bit in reversed(range(bits))] + ["dt"]
    lines = ["ladder staircase in ngspice", spice.library(corner), f"vg {devices[0].gate} 0 {gate}", f"vrail {rail} 0 0"]
    lines += [f"v{name} {name} 0 {drain_voltage}" for name in drains]
    lines += [f"XM{k} {d.drain} {d.gate} {d.source} {rail} sky130_fd_pr__nfet_01v8 L={d.length} W={d.width}"
              for k, d in enumerate(devices)]
    lines += [".control", "set num_threads=1", f"option temp={temperature}", "op"]
    lines += [f"let branch_{name} = -i(v{name})" for name in drains]
    lines += [f"print branch_{name}" for name in drains]
    lines += [".endc", ".end"]
    values, _ = spice.run("\n".join(lines) + "\n", keep=keep)
    missing = [name for name in drains if f"branch_{name}" not in values]
    if missing:
        raise ModelError(f"ngspice printed no current for {', '.join(missing)}")
    return staircase([values[f"branch_{name}"] for name in drains[:-1]])


def lsb_error(model, reference):
    """Largest difference at any code, each staircase in its own endpoint LSB."""
    return float(np.max(np.abs(model / (model[-1] / (len(model) - 1)) - reference / (reference[-1] / (len(reference) - 1)))))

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
