"""Unit device figures of nfet_01v8 from the kit: mismatch constant, slope factor, source law and saturation."""

import argparse
import ast
import math
import re
import shutil
import sys
import tempfile
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import kit as kits
from . import spice

DEVICE = "sky130_fd_pr__nfet_01v8"
BOLTZMANN_OVER_CHARGE = 8.617333e-5  # V/K
BENCHES = Path(__file__).resolve().parent.parent / "benches"
UNIT = 6.0  # um, W and L of the output ladder unit
UNIT_CURRENT = 50e-9
PAIRS = 200
SEED = 1
TIMEOUT = 300  # s, one ngspice run

# specification corners: model section and temperature in C
CORNERS = {
    "tt": ("tt", 27.0),
    "ss_cold": ("ss", -40.0),
    "ff_hot": ("ff", 85.0),
}

class SizingError(RuntimeError):
    pass


def thermal_voltage(temperature):
    if not math.isfinite(temperature) or temperature <= -273.15:
        raise SizingError(f"a temperature of {temperature} C is not physical")
    return BOLTZMANN_OVER_CHARGE * (temperature + 273.15)


# kit files

def _read(path):
    try:
        return Path(path).read_text(errors="replace")
    except FileNotFoundError:
        raise SizingError(f"the file {path} is missing") from None
    except OSError as error:
        raise SizingError(f"the file {path} cannot be read: {error}") from None


def _logical_lines(text):
    """SPICE lines with comments dropped and '+' continuations joined."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(";", 1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if lines:
                lines[-1] += " " + line[1:].strip()
            continue
        lines.append(line)
    return lines


def _number(text, what, where):
    try:
        value = float(text)
    except ValueError:
        raise SizingError(f"{where}: {what} is '{text}', not a number") from None
    if not math.isfinite(value):
        raise SizingError(f"{where}: {what} is '{text}', not a finite number")
    return value


def library_path(root=None):
    kit = kits.load("sky130A")
    try:
        root = Path(root) if root is not None else kit.root()
    except kits.KitError as error:
        raise SizingError(str(error)) from error
    path = root / kit.model_library
    if not path.is_file():
        raise SizingError(f"the kit's model library is missing at {path}")
    # ngspice reads the .lib path up to the first blank
    if any(character.isspace() for character in str(path)):
        raise SizingError(f"the model library path '{path}' holds a blank, which a .lib line cannot carry")
    return path


def library_section(library, section):
    """Lines of one '.lib SECTION' ... '.endl' block of the combined library."""
    lines = _logical_lines(_read(library))
    start = None
    for index, line in enumerate(lines):
        words = line.split()
        if start is None and len(words) == 2 and words[0].lower() == ".lib" and words[1] == section:
            start = index + 1
        elif start is not None and words[0].lower() == ".endl":
            return lines[start:index]
    if start is None:
        raise SizingError(f"{library} has no section '{section}'")
    raise SizingError(f"{library}: section '{section}' has no .endl")


def section_includes(library, section):
    files = []
    for line in library_section(library, section):
        words = line.split(None, 1)
        if words[0].lower() == ".include":
            if len(words) < 2:
                raise SizingError(f"{library}: an .include of section '{section}' names no file")
            files.append(Path(library).parent / words[1].strip().strip("\"'"))
    if not files:
        raise SizingError(f"{library}: section '{section}' includes no files")
    return files


def section_parameters(library, section):
    values = {}
    for line in library_section(library, section):
        if line.lower().startswith(".param"):
            for name, text in re.findall(r"(\w+)\s*=\s*(\S+)", line[len(".param"):]):
                values[name] = text
    return values


def _evaluate(expression, names, where):
    """Value of a kit expression made of numbers, the given names, + - * / ** and sqrt."""
    try:
        tree = ast.parse(expression.replace("^", "**"), mode="eval")
    except SyntaxError:
        raise SizingError(f"{where}: cannot parse the expression '{expression}'") from None

    def value(node):
        if isinstance(node, ast.Expression):
            return value(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.Name):
            if node.id not in names:
                raise SizingError(f"{where}: '{node.id}' in '{expression}' is not a known parameter")
            return names[node.id]
        if isinstance(node, ast.UnaryOp) and isinstance(node.op, (ast.USub, ast.UAdd)):
            return -value(node.operand) if isinstance(node.op, ast.USub) else value(node.operand)
        if isinstance(node, ast.BinOp):
            left, right = value(node.left), value(node.right)
            operations = {ast.Add: lambda: left + right, ast.Sub: lambda: left - right,
                          ast.Mult: lambda: left * right, ast.Div: lambda: left / right,
                          ast.Pow: lambda: left ** right}
            if type(node.op) in operations:
                return operations[type(node.op)]()
        if (isinstance(node, ast.Call) and isinstance(node.func, ast.Name) and node.func.id == "sqrt"
                and len(node.args) == 1):
            return math.sqrt(value(node.args[0]))
        raise SizingError(f"{where}: '{ast.unparse(node)}' in '{expression}' is outside the expressions read here")

    try:
        return value(tree)
    except (ZeroDivisionError, ValueError, OverflowError) as error:
        raise SizingError(f"{where}: '{expression}' cannot be evaluated ({error})") from None


@dataclass(frozen=True)
class Bin:
    lengths: tuple  # um, min and max
    widths: tuple   # um

    def holds(self, width, length):
        def inside(value, limits):
            low, high = limits
            return low * (1 - 1e-9) <= value <= high * (1 + 1e-9)
        return inside(width, self.widths) and inside(length, self.lengths)


@dataclass(frozen=True)
class Mismatch:
    """Local threshold mismatch of one device as the kit's model writes it."""
    device: str
    constant: float         # V um, threshold sigma times sqrt(W L)
    mismatch_factor: float  # of the kit's mismatch sections
    geometry: str           # delvto expression in swx_vth, l and w
    bins: tuple
    constant_file: Path
    model_file: Path

    def check_size(self, width, length):
        for name, value in (("width", width), ("length", length)):
            if not math.isfinite(value) or value <= 0:
                raise SizingError(f"a {name} of {value} um is not a device size")
        if not any(entry.holds(width, length) for entry in self.bins):
            widths = (min(entry.widths[0] for entry in self.bins), max(entry.widths[1] for entry in self.bins))
            lengths = (min(entry.lengths[0] for entry in self.bins), max(entry.lengths[1] for entry in self.bins))
            raise SizingError(f"W = {width} um, L = {length} um is outside every model bin of {self.device} "
                              f"(W {widths[0]:g} to {widths[1]:g} um, L {lengths[0]:g} to {lengths[1]:g} um)")

    def geometry_factor(self, width, length):
        self.check_size(width, length)

        def delvto(swx_vth):
            return _evaluate(self.geometry, {"swx_vth": swx_vth, "l": length, "w": width, "mult": 1.0},
                             self.model_file)
        return delvto(1.0) - delvto(0.0)

    def threshold_sigma(self, width, length):
        """Threshold sigma in V of one device, no m= and no nf."""
        return self.constant * self.mismatch_factor * self.geometry_factor(width, length) / math.sqrt(width * length)


def _find_constant(files, device):
    name = f"sw_mm_vth0_{device}"
    pattern = re.compile(rf"(?<![\w.]){re.escape(name)}\s*=\s*([^\s;]+)")
    found = []
    for path in files:
        for line in _logical_lines(_read(path)):
            if line.lower().startswith(".param"):
                for text in pattern.findall(line):
                    found.append((path, _number(text.strip("{}'"), name, path)))
    if not found:
        raise SizingError(f"the matching constant {name} is in none of {', '.join(str(path) for path in files)}")
    if len({value for _, value in found}) > 1:
        raise SizingError(f"the matching constant {name} has more than one value: {found}")
    return found[0]


def _find_model(files, device):
    for path in files:
        text = _read(path)
        if not re.search(rf"^\.subckt\s+{re.escape(device)}\s", text, re.MULTILINE | re.IGNORECASE):
            continue
        lines = _logical_lines(text)
        start = next((index for index, line in enumerate(lines)
                      if line.lower().startswith(".subckt") and line.split()[1:2] == [device]), None)
        end = next((index for index in range(start or 0, len(lines))
                    if lines[index].lower().startswith(".ends")), None)
        if start is None or end is None:
            raise SizingError(f"{path}: the subcircuit {device} cannot be read, or has no .ends")
        return path, lines[start:end]
    raise SizingError(f"the subcircuit {device} is in none of {', '.join(str(path) for path in files)}")


def _braced(lines, name, path, device):
    for line in lines:
        match = re.search(rf"(?<!\w){name}\s*=\s*\{{([^}}]*)\}}", line)
        if match:
            return match.group(1).replace(" ", "")
    raise SizingError(f"{path}: the subcircuit {device} sets no {name} = {{...}}")


def _bins(lines, path, device):
    bins = []
    for line in lines:
        if not line.lower().startswith(".model"):
            continue
        limits = dict(re.findall(r"\b(lmin|lmax|wmin|wmax)\s*=\s*(\S+)", line))
        if set(limits) != {"lmin", "lmax", "wmin", "wmax"}:
            raise SizingError(f"{path}: the model {line.split()[1]} of {device} lacks its bin limits")
        um = {key: 1e6 * _number(text, key, path) for key, text in limits.items()}
        bins.append(Bin(lengths=(um["lmin"], um["lmax"]), widths=(um["wmin"], um["wmax"])))
    if not bins:
        raise SizingError(f"{path}: the subcircuit {device} holds no .model bins")
    return tuple(bins)


def mismatch(root=None, device=DEVICE, section="tt"):
    """Read the matching constant, mismatch switch and geometry factor that the kit's library uses."""
    library = library_path(root)
    files = section_includes(library, section)
    constant_file, constant = _find_constant(files, device)
    model_file, lines = _find_model(files, device)

    # The mismatch draw sits in swx_vth, and delvto scales all of swx_vth by the geometry factor.
    threshold = _braced(lines, "swx_vth", model_file, device)
    term = (rf"sw_mm_vth0_{re.escape(device)}\*mismatch_factor\*MC_MM_SWITCH\*AGAUSS\(0,1(\.0*)?,1\)"
            rf"/sqrt\(l\*w\*mult\)")
    if not re.search(term, threshold):
        raise SizingError(f"{model_file}: the mismatch term of {device} is not "
                          f"constant*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1,1)/sqrt(l*w*mult) in '{threshold}'")
    geometry = _braced(lines, "delvto", model_file, device)
    if "swx_vth" not in geometry:
        raise SizingError(f"{model_file}: the delvto of {device} does not use swx_vth")

    switched = section_parameters(library, f"{section}_mm")
    for name in ("MC_MM_SWITCH", "mismatch_factor"):
        if name not in switched:
            raise SizingError(f"{library}: section '{section}_mm' does not set {name}")
    if _number(switched["MC_MM_SWITCH"], "MC_MM_SWITCH", library) != 1:
        raise SizingError(f"{library}: section '{section}_mm' does not switch the mismatch on")
    factor = _number(switched["mismatch_factor"], "mismatch_factor", library)

    result = Mismatch(device=device, constant=constant, mismatch_factor=factor, geometry=geometry,
                      bins=_bins(lines, model_file, device), constant_file=constant_file, model_file=model_file)
    # delvto must be linear in swx_vth, or the factor is no factor
    probe = dict(swx_vth=0.0, l=UNIT, w=UNIT, mult=1.0)
    values = [_evaluate(geometry, dict(probe, swx_vth=level), model_file) for level in (0.0, 1.0, 2.0)]
    if not math.isclose(values[2] - values[0], 2 * (values[1] - values[0]), rel_tol=1e-9, abs_tol=1e-12):
        raise SizingError(f"{model_file}: the delvto of {device} is not linear in swx_vth: '{geometry}'")
    return result


def current_sigma(constants, width, length, n, temperature):
    """Relative current sigma of one device in weak inversion, sigma_Vt / (n UT)."""
    if not math.isfinite(n) or n < 1:
        raise SizingError(f"a slope factor of {n} is not physical")
    return constants.threshold_sigma(width, length) / (n * thermal_voltage(temperature))


# ngspice runs

def fill(template, values, name="deck"):
    markers = set(re.findall(r"@(\w+)@", template))
    missing = markers - set(values)
    if missing:
        raise SizingError(f"{name}: no value for {', '.join(sorted(missing))}")
    unused = set(values) - markers
    if unused:
        raise SizingError(f"{name}: the deck has no place for {', '.join(sorted(unused))}")
    return re.sub(r"@(\w+)@", lambda match: str(values[match.group(1)]), template)


def run(deck, values, timeout=TIMEOUT, folder=None):
    """Run one bench deck in a new folder and return its output.

    A temporary folder is removed after a clean run and kept after a failure. A given folder is always kept.
    """
    path = BENCHES / deck
    text = fill(_read(path), values, deck)
    keep = folder is not None
    folder = Path(folder) if keep else Path(tempfile.mkdtemp(prefix=f"jestile_{path.stem}_"))
    try:
        output = spice.execute(text, folder, timeout)
    except spice.SpiceError as error:
        raise SizingError(f"{path.name} failed ({error})") from None
    if not keep:
        shutil.rmtree(folder)
    return output


def read_printed(output, names, where="ngspice output"):
    """Values of 'name = value' lines; a name that is missing or not followed by a number fails."""
    values = {}
    for line in output.splitlines():
        match = re.match(r"^\s*(\w+)\s*=\s*(\S+)\s*$", line)
        if match and match.group(1) in names:
            values[match.group(1)] = _number(match.group(2), match.group(1), where)
    missing = [name for name in names if name not in values]
    if missing:
        raise SizingError(f"{where} prints no {', '.join(missing)}")
    return values


def _format(value):
    return format(value, ".9g")


SWEEP_FIGURES = (
    "ut", "target", "gate_voltage", "n", "gate_low", "gate_high", "current_low", "current_high",
    "a", "a_near_zero", "a_near_100mv", "current_source_0mv", "current_source_10mv", "current_source_95mv",
    "current_source_105mv", "current_source_150mv", "drain_slope", "vds99", "knee",
    "current_drain_200mv", "current_drain_900mv",
)


@dataclass(frozen=True)
class Device:
    """One nfet_01v8 at one corner and current. Voltages in V, currents in A, drain_slope in 1/V."""
    corner: str
    section: str
    temperature: float
    width: float
    length: float
    current: float
    gate: float
    n: float
    a: float
    a_near_zero: float
    a_near_100mv: float
    vds99: float
    knee: float
    drain_slope: float
    printed: dict = field(repr=False)

    @property
    def ut(self):
        return thermal_voltage(self.temperature)


def sweep(corner="tt", width=UNIT, length=UNIT, current=UNIT_CURRENT, root=None, seed=SEED):
    """Slope factor, source coefficient and drain saturation of one device at a specification corner."""
    if corner not in CORNERS:
        raise SizingError(f"unknown corner '{corner}'; the specification has {', '.join(CORNERS)}")
    section, temperature = CORNERS[corner]
    if not math.isfinite(current) or not 1e-12 <= current <= 1e-5:
        raise SizingError(f"a unit current of {current} A is outside the 1 pA to 10 uA that this sweep is for")
    mismatch(root).check_size(width, length)
    library = library_path(root)
    library_section(library, section)
    output = run("device_sweep.sp", {
        "library": library, "section": section, "seed": seed, "temperature": _format(temperature),
        "width": _format(width), "length": _format(length), "current": _format(current),
    })
    values = read_printed(output, SWEEP_FIGURES, f"device_sweep.sp at {corner}")
    if not math.isclose(values["current_drain_900mv"], current, rel_tol=0.01):
        raise SizingError(f"device_sweep.sp at {corner}: the gate was not set, the device carries "
                          f"{values['current_drain_900mv']:.4g} A against {current:.4g} A")
    return Device(corner=corner, section=section, temperature=temperature, width=width, length=length,
                  current=current, gate=values["gate_voltage"], n=values["n"], a=values["a"],
                  a_near_zero=values["a_near_zero"], a_near_100mv=values["a_near_100mv"],
                  vds99=values["vds99"], knee=values["knee"], drain_slope=values["drain_slope"],
                  printed=values)


@dataclass(frozen=True)
class PairMonteCarlo:
    corner: str
    section: str
    temperature: float
    width: float
    length: float
    gate: float
    seed: int
    currents: np.ndarray = field(repr=False)  # A, one row per pair

    @property
    def pairs(self):
        return len(self.currents)

    @property
    def ratio_sigma(self):
        """Sigma of ln(I_A / I_B) within a pair."""
        return float(np.std(np.log(self.currents[:, 0] / self.currents[:, 1]), ddof=1))

    @property
    def device_sigma(self):
        return self.ratio_sigma / math.sqrt(2)

    @property
    def mean_current(self):
        return float(self.currents.mean())


def pair_currents(output, where="unit_pair_mc.sp"):
    pairs = {}
    for line in output.splitlines():
        match = re.match(r"^\s*v\.(x[\w.]+)\.v([ab])#branch\s*=\s*(\S+)\s*$", line)
        if match:
            pairs.setdefault(match.group(1), {})[match.group(2)] = _number(match.group(3), line.split("=")[0], where)
    incomplete = [name for name, sides in pairs.items() if set(sides) != {"a", "b"}]
    if incomplete:
        raise SizingError(f"{where}: pair {incomplete[0]} lacks a current")
    if len(pairs) != PAIRS:
        raise SizingError(f"{where} prints {len(pairs)} pairs, not {PAIRS}")
    currents = np.array([[pairs[name]["a"], pairs[name]["b"]] for name in sorted(pairs)])
    if np.any(currents <= 0):
        raise SizingError(f"{where}: a device carries no current")
    return currents


def pair_monte_carlo(gate, corner="tt", width=UNIT, length=UNIT, root=None, seed=SEED):
    """200 unit pairs with the kit's mismatch at one gate voltage, drains at 0.9 V, in one operating point."""
    if corner not in CORNERS:
        raise SizingError(f"unknown corner '{corner}'; the specification has {', '.join(CORNERS)}")
    if not math.isfinite(gate) or not 0 < gate < 1.8:
        raise SizingError(f"a gate voltage of {gate} V is outside the 1.8 V supply")
    model, temperature = CORNERS[corner]
    section = f"{model}_mm"
    mismatch(root, section=model).check_size(width, length)
    library = library_path(root)
    output = run("unit_pair_mc.sp", {
        "library": library, "section": section, "seed": seed, "temperature": _format(temperature),
        "width": _format(width), "length": _format(length), "gate": _format(gate),
    })
    return PairMonteCarlo(corner=corner, section=section, temperature=temperature, width=width, length=length,
                          gate=gate, seed=seed, currents=pair_currents(output))


# report

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m jestile.sizing")
    parser.add_argument("--corners", nargs="+", default=list(CORNERS), choices=list(CORNERS))
    parser.add_argument("--monte-carlo", action="store_true", help="also run the unit-pair Monte Carlo at tt")
    args = parser.parse_args(argv)

    constants = mismatch()
    print(f"matching constant {constants.constant * 1e3:.4g} mV um ({constants.constant_file})")
    print(f"mismatch_factor {constants.mismatch_factor:g}, geometry factor delvto = {{{constants.geometry}}} "
          f"({constants.model_file})")
    print(f"geometry factor at W = L = {UNIT:g} um: {constants.geometry_factor(UNIT, UNIT):.5f}, "
          f"threshold sigma {constants.threshold_sigma(UNIT, UNIT) * 1e3:.4f} mV")
    print()
    header = ("corner", "T C", "Vg V", "n", "a", "a 0 mV", "a 100 mV", "vds99 V", "knee V", "slope %/V",
              "sigma %")
    print(" ".join(f"{title:>9}" for title in header))
    devices = {}
    for corner in args.corners:
        device = devices[corner] = sweep(corner)
        sigma = current_sigma(constants, UNIT, UNIT, device.n, device.temperature)
        cells = [f"{corner:>9}", f"{device.temperature:9.0f}", f"{device.gate:9.4f}", f"{device.n:9.4f}",
                 f"{device.a:9.4f}", f"{device.a_near_zero:9.4f}", f"{device.a_near_100mv:9.4f}",
                 f"{device.vds99:9.4f}", f"{device.knee:9.4f}", f"{100 * device.drain_slope:9.3f}",
                 f"{100 * sigma:9.3f}"]
        print(" ".join(cells))
    if args.monte_carlo:
        device = devices.get("tt") or sweep("tt")
        result = pair_monte_carlo(device.gate)
        predicted = current_sigma(constants, UNIT, UNIT, device.n, device.temperature)
        print()
        print(f"{result.pairs} pairs at tt, gate {result.gate:.6f} V, seed {result.seed}: mean current "
              f"{result.mean_current * 1e9:.3f} nA, ratio sigma {100 * result.ratio_sigma:.3f} %, "
              f"device sigma {100 * result.device_sigma:.3f} % against {100 * predicted:.3f} % predicted "
              f"({100 * (result.device_sigma / predicted - 1):+.1f} %)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
