"""Weak-inversion MOS ladder model: devices follow source and drain laws measured on the kit in ngspice."""

import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import spice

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
    _, folder = spice.run("\n".join(lines) + "\n", keep=keep)
    source = spice.table(folder / "source.txt", 1 + len(widths))
    drain = spice.table(folder / "drain.txt", 2)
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
    bits = len(branches)
    codes = np.arange(2 ** bits)
    return np.array([sum(branches[bits - 1 - k] for k in range(bits) if code >> k & 1) for code in codes])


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
