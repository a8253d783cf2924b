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
DRAIN_ROWS = 7        # source voltages of the drain law, 25 mV apart
POLYNOMIAL = 3
NEWTON_STEPS = 200
NEWTON_CLAMP = 0.01    # V a step
NEWTON_TOLERANCE = 1e-10   # V, a current error of about 4e-9 of its value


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
    """I = F_W(V_low) G(V_high - V_low; V_low) at one gate voltage: F fitted per finger width at a drain-source
    voltage of DRAIN_SPAN, and G tabulated against the drain-source voltage at a few source voltages, because in the
    kit's models the drain law's shape moves with the source (by a third at 5 mV and 1 uA from 0 to 50 mV)."""
    corner: str
    temperature: float
    gate: float
    length: float
    source_fits: dict        # width -> polynomial coefficients of ln F(Vs), current in A
    drain_volts: np.ndarray  # drain-source voltages of the table
    drain_log: np.ndarray    # ln of I(Vds) / I(DRAIN_SPAN), one row a source voltage
    drain_sources: np.ndarray = None   # source voltage of each row

    def __post_init__(self):
        self.drain_log = np.atleast_2d(self.drain_log)
        if self.drain_sources is None:
            self.drain_sources = np.zeros(1)
        if len(self.drain_sources) != self.drain_log.shape[0]:
            raise ModelError("the drain law needs one source voltage a row")

    def source_law(self, width, voltage):
        if width not in self.source_fits:
            raise ModelError(f"no source law was measured for W = {width} um; measured: {sorted(self.source_fits)}")
        if np.any(voltage < -1e-6) or np.any(voltage > SOURCE_SPAN + 1e-6):
            raise ModelError(f"a source voltage of {np.max(voltage):.3f} V lies outside the measured 0 to {SOURCE_SPAN} V")
        return np.exp(np.polyval(self.source_fits[width], voltage))

    def _tables(self):
        """Segment slopes of every row and the end slopes, worked out once."""
        if getattr(self, "_segments", None) is None:
            volts, logs = self.drain_volts, self.drain_log
            self._segments = np.ascontiguousarray(np.diff(logs, axis=1) / np.diff(volts))
            self._end_slopes = (logs[:, -1] - logs[:, -50]) / (volts[-1] - volts[-50])
            steps = np.diff(volts[1:])
            self._uniform = bool(np.allclose(steps, steps[0], rtol=1e-6, atol=0))
        return self._segments, self._end_slopes

    def _index(self, vds):
        """The table segment of each point, and the point clipped into the table."""
        volts = self.drain_volts
        self._tables()
        inside = np.clip(vds, volts[1], volts[-1])
        if self._uniform:
            index = ((inside - volts[1]) * (1.0 / (volts[2] - volts[1]))).astype(np.intp) + 1
        else:
            index = np.searchsorted(volts, inside) - 1
        return np.clip(index, 1, len(volts) - 2), inside

    def _row(self, vds, row, index, inside):
        """G and dG/dVds along one table row for each point (row an index array)."""
        volts, logs = self.drain_volts, self.drain_log
        segments, end_slopes = self._tables()
        count = logs.shape[1]
        segment = np.take(segments.ravel(), row * (count - 1) + index)
        value = np.exp(np.take(logs.ravel(), row * count + index) + segment * (inside - np.take(volts, index)))
        slope = value * segment
        first, last = volts[1], volts[-1]
        above = vds > last
        if np.any(above):
            end_slope = end_slopes[row]
            value = np.where(above, np.exp(logs[row, -1] + end_slope * (vds - last)), value)
            slope = np.where(above, value * end_slope, slope)
        below = vds < first
        if np.any(below):
            at_first = np.exp(logs[row, 1])
            value = np.where(below, at_first * np.clip(vds, 0, None) / first, value)
            slope = np.where(below, at_first / first, slope)
        return value, slope

    def drain_terms(self, vds, vs):
        """G(Vds; Vs) with its derivatives by Vds and by Vs, linear between the table's source voltages."""
        vds, vs = np.broadcast_arrays(np.asarray(vds, dtype=float), np.asarray(vs, dtype=float))
        index, inside = self._index(vds)
        rows = self.drain_sources
        if len(rows) == 1:
            value, slope = self._row(vds, np.zeros(vds.shape, dtype=np.intp), index, inside)
            return value, slope, np.zeros_like(value)
        spacing = rows[1] - rows[0]
        clipped = np.clip(vs, rows[0], rows[-1])
        row = np.minimum(((clipped - rows[0]) * (1.0 / spacing)).astype(np.intp), len(rows) - 2)
        share = (clipped - rows[0]) * (1.0 / spacing) - row
        lower, lower_slope = self._row(vds, row, index, inside)
        upper, upper_slope = self._row(vds, row + 1, index, inside)
        value = lower + share * (upper - lower)
        slope = lower_slope + share * (upper_slope - lower_slope)
        by_source = (upper - lower) * (1.0 / spacing)
        outside = (vs < rows[0]) | (vs > rows[-1])
        if np.any(outside):
            by_source = np.where(outside, 0.0, by_source)
        return value, slope, by_source

    def drain_law(self, vds, vs=0.0):
        return self.drain_terms(vds, vs)[0]

    def current(self, width, length, drain, source):
        """Current into the terminal named drain; negative when the other terminal is higher."""
        if abs(length - self.length) > 1e-9:
            raise ModelError(f"the law was measured at L = {self.length} um, not {length} um")
        low, high = np.minimum(drain, source), np.maximum(drain, source)
        magnitude = self.source_law(width, low) * self.drain_law(high - low, low)
        return np.where(drain >= source, magnitude, -magnitude)


def measure(widths, length, gate, corner="tt", temperature=27.0, keep=None):
    """Measure the law in ngspice: a source sweep for each finger width at a drain-source voltage of DRAIN_SPAN,
    and drain sweeps of the narrowest width at DRAIN_ROWS source voltages from 0 to SOURCE_SPAN."""
    widths = sorted(set(widths))
    if not widths or any(w <= 0 for w in widths) or length <= 0:
        raise ModelError("widths and length must be positive")
    lines = [f"source and drain laws of nfet_01v8 at L = {length} um", spice.library(corner),
             f"vg g 0 {gate}", "vs s 0 0"]
    for index, width in enumerate(widths):
        lines.append(f"vd{index} d{index} s {DRAIN_SPAN}")
        lines.append(f"XM{index} d{index} g s 0 sky130_fd_pr__nfet_01v8 L={length} W={width}")
    currents = " ".join(f"i(vd{index})" for index in range(len(widths)))
    sources = np.linspace(0.0, SOURCE_SPAN, DRAIN_ROWS)
    lines += [".control", "set num_threads=1", f"option temp={temperature}", "set wr_singlescale", "set wr_vecnames",
              f"dc vs 0 {SOURCE_SPAN} {SOURCE_STEP}", f"wrdata source.txt {currents}"]
    for row, source in enumerate(sources):
        lines += [f"alter vs dc={source:.6f}", f"dc vd0 0 {DRAIN_SPAN} {DRAIN_STEP}", f"wrdata drain{row}.txt i(vd0)"]
    lines += [".endc", ".end"]
    tables = {"source.txt": 1 + len(widths), **{f"drain{row}.txt": 2 for row in range(DRAIN_ROWS)}}
    _, tables = spice.run("\n".join(lines) + "\n", keep=keep, tables=tables)
    drain_volts = np.array(tables["drain0.txt"][0])
    logs = []
    for row in range(DRAIN_ROWS):
        volts, current = np.array(tables[f"drain{row}.txt"][0]), -np.array(tables[f"drain{row}.txt"][1])
        if len(volts) != len(drain_volts) or np.any(current[1:] <= 0):
            raise ModelError(f"the drain sweep at a source of {sources[row]:.3f} V gave a current that is not positive")
        logs.append(np.log(np.clip(current, 1e-30, None) / current[-1]))
    law = DeviceLaw(corner, temperature, gate, length, {}, drain_volts, np.array(logs), sources)
    volts = np.array(tables["source.txt"][0])
    for index, width in enumerate(widths):
        current = -np.array(tables["source.txt"][1 + index])
        if np.any(current <= 0):
            raise ModelError(f"the source sweep of W = {width} um gave a current that is not positive")
        law.source_fits[width] = np.polyfit(volts, np.log(current), POLYNOMIAL)
    return law


LADDER_MODEL = "sky130_fd_pr__nfet_01v8"


def device_count(path, number, parameters, name):
    """A whole count of at least 1 from a device line (nf, m or mult), 1 when the line does not give it."""
    text = parameters.get(name, "1")
    if not text.isdigit() or int(text) < 1:
        raise ModelError(f"{path}:{number}: {name}={text} is not a whole count of at least 1")
    return int(text)


def read_netlist(path, gate="G", model=LADDER_MODEL):
    """Ladder devices of a subcircuit: every finger whose gate is the ladder gate and whose ends differ.

    A device line of nf fingers and m (or mult) parallel devices gives nf times m fingers of W/nf, as parity counts
    them. Every ladder finger must be of the model that the law is measured for."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"no netlist at {path}")
    devices = []
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        if not line[:1].upper() == "X":
            continue
        fields = line.split()
        nets = [field for field in fields[1:] if "=" not in field]
        pairs = [re.fullmatch(r"(\w+)=([^=]+)", field) for field in fields[1:] if "=" in field]
        if not all(pairs):
            raise ModelError(f"{path}:{number}: unparsed device line {line!r}")
        pairs = [pair.groups() for pair in pairs]
        parameters = {key.lower(): value for key, value in pairs}
        if len(parameters) != len(pairs):
            keys = [key.lower() for key, _ in pairs]
            repeated = sorted({key.upper() for key in keys if keys.count(key) > 1})
            raise ModelError(f"{path}:{number}: {' and '.join(repeated)} twice in {line!r}")
        try:
            width, length = float(parameters["w"]), float(parameters["l"])
        except (KeyError, ValueError):
            width = length = math.nan
        if len(nets) != 5 or not (0 < width < math.inf and 0 < length < math.inf):
            raise ModelError(f"{path}:{number}: unparsed device line {line!r}")
        drain, device_gate, source, _, name = nets
        if device_gate != gate or drain == source:
            continue
        if name != model:
            raise ModelError(f"{path}:{number}: {fields[0]} on the gate {gate} is a {name}, not the ladder's {model}")
        if "m" in parameters and "mult" in parameters:
            raise ModelError(f"{path}:{number}: both m= and mult= in {line!r}")
        multiplier = device_count(path, number, parameters, "m" if "m" in parameters else "mult")
        fingers = device_count(path, number, parameters, "nf")
        finger = LadderDevice(drain, device_gate, source, round(width / fingers, 6), length)
        devices += [finger] * (multiplier * fingers)
    if not devices:
        raise ModelError(f"{path} has no device on the gate {gate}")
    return devices


class Network:
    """Devices of one law between free and fixed nodes, solved by Newton with an analytic Jacobian for many
    samples at once; a sample scales each device's current by its own strength."""

    def __init__(self, devices, law, fixed):
        if not devices:
            raise ModelError("a ladder needs at least one device")
        for device in devices:
            if abs(device.length - law.length) > 1e-9:
                raise ModelError(f"the law was measured at L = {law.length} um, not {device.length} um")
            if device.width not in law.source_fits:
                raise ModelError(f"no source law was measured for W = {device.width} um; "
                                 f"measured: {sorted(law.source_fits)}")
        self.devices, self.law = list(devices), law
        self.fixed = dict(fixed)
        self.nodes = sorted({n for d in devices for n in (d.drain, d.source)} - set(self.fixed))
        names = self.nodes + list(self.fixed)
        where = {name: k for k, name in enumerate(names)}
        self.drain = np.array([where[d.drain] for d in devices])
        self.source = np.array([where[d.source] for d in devices])
        self.fixed_values = np.array([self.fixed[name] for name in self.fixed], dtype=float)
        self.coefficients = np.array([law.source_fits[d.width] for d in devices])

        # KCL on the free nodes, and its derivative scattered into the Jacobian
        count, free = len(devices), len(self.nodes)
        self.incidence = np.zeros((count, free))
        self.at_drain = np.zeros((count, free * free))
        self.at_source = np.zeros((count, free * free))
        for k, (drain, source) in enumerate(zip(self.drain, self.source)):
            for node, sign in ((drain, -1.0), (source, 1.0)):
                if node < free:
                    self.incidence[k, node] += sign
                    if drain < free:
                        self.at_drain[k, node * free + drain] += sign
                    if source < free:
                        self.at_source[k, node * free + source] += sign
        self.into_fixed = np.zeros((count, len(self.fixed)))
        for k, (drain, source) in enumerate(zip(self.drain, self.source)):
            if drain >= free:
                self.into_fixed[k, drain - free] += 1.0
            if source >= free:
                self.into_fixed[k, source - free] -= 1.0

    def _source(self, low):
        """ln F and its slope at each device's lower terminal (samples by devices)."""
        value = np.zeros_like(low)
        slope = np.zeros_like(low)
        for column in self.coefficients.T:
            slope = slope * low + value
            value = value * low + column
        return value, slope

    def currents(self, voltages, strengths):
        """Current into each device's drain terminal and its derivatives by drain and source voltage."""
        samples = voltages.shape[0]
        terminals = np.concatenate([voltages, np.broadcast_to(self.fixed_values, (samples, len(self.fixed)))], axis=1)
        drain, source = terminals[:, self.drain], terminals[:, self.source]
        forward = drain >= source
        low, high = np.minimum(drain, source), np.maximum(drain, source)
        log_source, log_slope = self._source(np.clip(low, 0.0, SOURCE_SPAN))
        source_law = np.exp(log_source)
        drain_law, drain_slope, drain_by_source = self.law.drain_terms(high - low, low)
        magnitude = strengths * source_law * drain_law
        by_low = strengths * source_law * (log_slope * drain_law - drain_slope + drain_by_source)
        by_high = strengths * source_law * drain_slope
        current = np.where(forward, magnitude, -magnitude)
        by_drain = np.where(forward, by_high, -by_low)
        by_source = np.where(forward, by_low, -by_high)
        return current, by_drain, by_source, low

    def solve(self, strengths=None, start=0.02):
        """Free node voltages (samples by nodes) and the currents into the fixed nodes (samples by fixed nodes).

        start is a voltage for every node, or node voltages to start each sample from."""
        strengths = np.ones((1, len(self.devices))) if strengths is None else np.atleast_2d(strengths)
        if strengths.shape[1] != len(self.devices) or np.any(~(strengths > 0)):
            raise ModelError(f"strengths must be positive, one a device ({len(self.devices)}), not shape "
                             f"{strengths.shape}")
        samples, free = strengths.shape[0], len(self.nodes)
        if np.isscalar(start):
            voltages = np.full((samples, free), float(start))
        else:
            voltages = np.array(np.broadcast_to(start, (samples, free)), dtype=float)
        # The currents are kept from the point before the last step, which moves no node by more than NEWTON_TOLERANCE.
        for self.iterations in range(1, NEWTON_STEPS + 1):
            current, by_drain, by_source, low = self.currents(voltages, strengths)
            residual = current @ self.incidence
            jacobian = (by_drain @ self.at_drain + by_source @ self.at_source).reshape(samples, free, free)
            step = np.clip(np.linalg.solve(jacobian, -residual[:, :, None])[:, :, 0], -NEWTON_CLAMP, NEWTON_CLAMP)
            if np.max(np.abs(step)) < NEWTON_TOLERANCE:
                break
            voltages = voltages + step
        else:
            raise ModelError("the ladder solve did not converge")
        if np.any(low < -1e-6) or np.any(low > SOURCE_SPAN + 1e-6):
            raise ModelError(f"a source voltage of {np.max(low):.3f} V lies outside the measured 0 to {SOURCE_SPAN} V")
        return voltages, current @ self.into_fixed


def solve_samples(network, strengths):
    """Every sample started from the nominal ladder's solution, which mismatch moves by millivolts only."""
    nominal, _ = network.solve()
    return network.solve(strengths, start=nominal[0])


def solve(devices, law, fixed):
    """Node voltages and the current into each fixed node of one ladder."""
    network = Network(devices, law, fixed)
    voltages, currents = network.solve()
    return dict(zip(network.nodes, voltages[0])), dict(zip(network.fixed, currents[0]))


def staircase(branches):
    """Output of every code, from branch currents listed MSB first."""
    return codes(np.atleast_2d(np.asarray(branches, dtype=float)))[0]


def predict(devices, law, bits, drain_voltage, rail="VSS", prefix=""):
    """Staircase of a ladder whose branch drains d{bits-1}..d0 and termination dt sit at one voltage, or at the
    voltage that a dict gives each of them by name."""
    drains = [f"{prefix}d{bit}" for bit in reversed(range(bits))] + [f"{prefix}dt"]
    voltage = drain_voltage if isinstance(drain_voltage, dict) else {name: drain_voltage for name in drains}
    missing = [name for name in drains if name not in voltage]
    if missing:
        raise ModelError(f"no drain voltage for {', '.join(missing)}")
    fixed = {rail: 0.0, **{name: float(voltage[name]) for name in drains}}
    voltages, currents = solve(devices, law, fixed)
    return staircase([currents[name] for name in drains[:-1]]), voltages


def predict_samples(devices, law, bits, drain_voltage, strengths, rail="VSS", prefix=""):
    """Staircases (samples by codes) of the ladder with each device's current scaled by its sample's strength."""
    drains = [f"{prefix}d{bit}" for bit in reversed(range(bits))] + [f"{prefix}dt"]
    fixed = {rail: 0.0, **{name: float(drain_voltage) for name in drains}}
    network = Network(devices, law, fixed)
    _, into = solve_samples(network, strengths)
    names = list(network.fixed)
    branches = into[:, [names.index(name) for name in drains[:-1]]]
    return codes(branches)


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


def linear_split_dnl(devices, bits, prefix=""):
    """DNL of a ladder in which every finger conducts in proportion to its width, as under the long-device law at
    any inversion level: the split of a linear ladder of conductances."""
    nodes = ["VSS"] + [f"{prefix}n{k}" for k in range(2, bits + 1)]
    drains = [f"{prefix}d{bit}" for bit in reversed(range(bits))] + [f"{prefix}dt"]
    pairs = [{nodes[k], nodes[k + 1]} for k in range(bits - 1)]
    shunt, series = np.zeros(bits + 1), np.zeros(bits - 1)
    for device in devices:
        ends = {device.drain, device.source}
        placed = [k for k, name in enumerate(drains) if name in ends]
        if placed:
            shunt[placed[0]] += device.width
        elif ends in pairs:
            series[pairs.index(ends)] += device.width
        else:
            raise ModelError(f"a finger between {device.source} and {device.drain} is neither a shunt nor a series "
                             f"element")
    branches, _, _ = split(shunt, series)
    return fom.dnl(staircase(branches[0]))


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
