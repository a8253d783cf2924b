"""The array experiment: rows of digi-MOS ladders and calibrated pairs in one mismatch draw, an arm for each source
of spread, set beside the seed paper's array."""

import argparse
import math
import re
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from .. import config as configs
from .. import kit as kits
from .. import fom, ladder, netlist, spice
from ..layout import array as arrays
from ..layout import draw, tiler

BENCH = Path("benches/array.sp")
LIMITS = Path("signoff/dac5.limits.toml")
EXTRACTED = Path("build/extracted")
CODES = 32
BITS = 5
FULL_SCALE = arrays.FULL_SCALE
SAMPLING_UNITS = 100
RESIDUAL_LIMIT = 1e-4
SLOPE_TOLERANCE = 0.05       # gradient arms against exp(-g y / n UT)
AGREEMENT = 2.0              # a measured sigma against its second computation, either way
CORNERS = ("tt", "ss_cold", "ff_hot")
MODEL_SAMPLES = 20000
MODEL_SEED = 1
TIMEOUT = 3600
SEED_FILE = "seed"           # in each part's folder, written by run

# current-biased arms of the 6 um row, and the pair rows
FORCED_ARMS = ("forced", "copied")
PAIR_ROWS = ("coarse", "fine")
GRADIENTS = {"low": 1e-6, "high": 1e-5}      # V/um, as in the bench

# the seed paper's figures, "Compact low-power calibration mini-DACs for neural arrays with programmable weights",
# sections II to IV: 6-sigma spread as a fraction of full scale
PAPER = {
    "voltage-biased": 0.47,
    "current-biased": 2 ** -4.8,
    "calibrated": 2 ** -3.8,
    "finer step": 0.048,
}


class ArrayStudyError(ValueError):
    pass


@dataclass(frozen=True)
class RowKind:
    cell: str
    config: str
    block: str
    ladders_per_block: int


ROWS = (
    RowKind("row_digimos", "configs/coarse.toml", "digimos5", 1),
    RowKind("row_small", "configs/small.toml", "digimos5", 1),
    RowKind("row_coarse", "configs/coarse.toml", "dac5", 2),
    RowKind("row_fine", "configs/fine-trim.toml", "dac5", 2),
)


def seed_value(value):
    if isinstance(value, str):
        try:
            value = int(value, 10)
        except ValueError:
            raise ArrayStudyError(f"the seed must be a whole number, not {value!r}") from None
    if isinstance(value, bool) or not isinstance(value, (int, np.integer)) or value < 1:
        raise ArrayStudyError(f"the seed must be a whole number of 1 or more, not {value!r}")
    return int(value)


def rows(ladders):
    """Each row of the experiment and its configuration, for the given number of ladders."""
    ladders = arrays.ladder_count(ladders, pairs=True)
    found = {}
    for kind in ROWS:
        config = configs.check_geometry(configs.load(kind.config))
        block = tiler.CELLS[kind.block](config)
        found[kind.cell] = (arrays.stack(kind.cell, block, ladders // kind.ladders_per_block, kind.ladders_per_block,
                                         config.kit), config)
    return found


def build(ladders, out):
    out = Path(out)
    for cell, (row, config) in rows(ladders).items():
        gds = draw.write(row, config.kit, out / "gds" / f"{cell}.gds")
        spice_path = netlist.write(row, config.kit, out / "netlist" / f"{cell}.spice")
        x0, y0, x1, y1 = row.bbox()
        print(f"{cell}: {row.ladders} ladders in {row.count} blocks at a pitch of {row.pitch / 1000:g} um, "
              f"{(x1 - x0) / 1000:g} by {(y1 - y0) / 1000:g} um, {len(row.devices())} fingers, ring rise "
              f"{row.rise * 1e6:.1f} uV, {gds}, {spice_path}")


# the generated row netlist

def corners(limits=LIMITS):
    path = Path(limits)
    if not path.is_file():
        raise ArrayStudyError(f"no limits file at {path}")
    found = {corner["name"]: corner for corner in tomllib.loads(path.read_text()).get("corner", [])}
    missing = [name for name in CORNERS if name not in found]
    if missing:
        raise ArrayStudyError(f"{path} defines no corner {', '.join(missing)}")
    return found


def _instance(name, row, nodes):
    pins = []
    for port in row.ports:
        if port == "VSS":
            pins.append("0")
            continue
        base, index = port.rsplit("_", 1)
        pins.append(nodes(base, int(index)))
    return f"{name} {' '.join(pins)} {row.cell}"


def _code_nodes(base):
    for prefix in ("BB", "WB"):
        if base.startswith(prefix):
            return f"bb{base[len(prefix):]}"
    if base[0] in "BW" and base[1:].isdigit():
        return f"b{base[1:]}"
    return None


def _ladder_nodes(drain, rest, gate):
    def nodes(base, index):
        shared = {"VCAS": "vcas", "LAW": "law", "D": f"{drain}{index}", "G": gate(index)}
        shared["DUMP"] = shared["T"] = rest(index)
        found = shared.get(base) or _code_nodes(base)
        if found is None:
            raise ArrayStudyError(f"no bench node for the port {base}")
        return found
    return nodes


def _pair_nodes(tag):
    def nodes(base, index):
        if base == "IREF":
            return f"{tag}ref{index}"
        if base == "IOUT":
            return f"{tag}out{index}"
        if base == "DUMP":
            return "drain"
        if base in ("VCAS", "LAW", "S1", "S0", "SB1", "SB0"):
            return base.lower()
        if base.startswith("CB"):
            return f"{tag}cb{base[2:]}_{index}"
        if base.startswith("C"):
            return f"{tag}c{base[1:]}_{index}"
        found = _code_nodes(base)
        if found is None:
            raise ArrayStudyError(f"no bench node for the port {base}")
        return found
    return nodes


def _reference(name, node, config, units):
    """Diode-connected reference of ladder units: eight units per instance."""
    unit = config.unit
    width, length = unit.width / unit.fingers, unit.length
    return [f"{name}{index} {node} {node} 0 reference_eight w={width:g} l={length:g}" for index in range(units // 8)]


def _decoded(node, word, bit, vdd="{vdd}"):
    """A behavioural source for one bit of a word held as a voltage."""
    return (f"B{node} {node} 0 V = {vdd}*(floor((v({word}) + 0.5)/{2 ** bit}) - "
            f"2*floor((v({word}) + 0.5)/{2 ** (bit + 1)}))")


PARTS = {"row": 1, "small": 2, "coarse": 3, "fine": 3, "held": 4}


def row_netlist(found, part, held_gate=None, sampling_units=SAMPLING_UNITS):
    """Instances, ammeters, references and positions of one part of the bench: row (the 6 um row and its arms),
    small (the row of small units), coarse or fine (a row of calibrated pairs), held (the 6 um row on a held gate
    voltage)."""
    if part not in PARTS or (part == "held") != (held_gate is not None):
        raise ArrayStudyError(f"part {part!r} of the bench with a held gate of {held_gate!r}")
    plain, config = found["row_digimos"]
    count = plain.ladders
    pairs = found["row_coarse"][0].count
    unit = config.unit
    width, length = unit.width / unit.fingers, unit.length
    lines = [f"* the {part} part of the array bench for {count} ladders, generated by python -m jestile.study.array; "
             f"do not edit",
             f".csparam part={PARTS[part]}",
             f".csparam fine={int(part == 'fine')}",
             f".csparam ladders={count}",
             f".csparam pairs={pairs}",
             f".csparam units={sampling_units}"]

    if part == "small":
        small, small_config = found["row_small"]
        lines += ["", "* the row of small units on a reference of its own"]
        lines.append("Isref vdd gates {ifs*1e-9*512/31}")
        lines += _reference("Xsref", "gates", small_config, 32)
        lines.append(_instance("Xsmall", small, _ladder_nodes("sd", lambda k: "drain", lambda k: "gates")))
        lines += [f"Vsd{index} drain sd{index} 0" for index in range(count)]
        return "\n".join(lines) + "\n"

    if part in ("coarse", "fine"):
        row, pair_config = found[f"row_{part}"]
        if pair_config.bias is None:
            raise ArrayStudyError(f"{pair_config.source} has no [bias] reference current for its pairs")
        lines += ["", f"* {row.count} calibrated pairs of {pair_config.source}, each on its own reference"]
        lines.append(_instance("Xpairs", row, _pair_nodes("p")))
        for index in range(row.count):
            lines += [f"Ipref{index} vdd pref{index} {pair_config.bias.reference_na:g}n",
                      f"Vpout{index} drain pout{index} 0",
                      f"Vpw{index} pword{index} word 0"]
            for bit in reversed(range(BITS)):
                lines += [_decoded(f"pc{bit}_{index}", f"pword{index}", bit),
                          f"Bpcb{bit}_{index} pcb{bit}_{index} 0 V = {{vdd}} - v(pc{bit}_{index})"]
        return "\n".join(lines) + "\n"

    lines += [f".csparam ypos{index}={position:.4f}" for index, position in enumerate(plain.positions_um())]
    lines += ["", "* the 6 um row: each gate through its offset source from the common gate"]
    if held_gate is None:
        lines.append("Iref vdd gate {ifs*1e-9*512/31}")
        lines += _reference("Xref", "gate", config, 32)
    else:
        lines.append(f"Vhold gate 0 {held_gate:.6f}")
    lines.append(_instance("Xplain", plain, _ladder_nodes("ad", lambda k: f"ar{k}", lambda k: f"ag{k}")))
    for index in range(count):
        lines += [f"Vad{index} drain ad{index} 0", f"Var{index} drain ar{index} 0", f"Vag{index} ag{index} gate 0"]
    if part == "held":
        return "\n".join(lines) + "\n"

    lines += ["", "* single units on the common gate, for the unit sigma"]
    for index in range(sampling_units):
        lines += [f"Xunit{index} du{index} gate 0 reference_unit w={width:g} l={length:g}",
                  f"Vdu{index} drain du{index} 0"]
    lines += ["", "* mirror copies of the reference, two units each from a diode of sixteen"]
    lines.append("Icopy vdd gcopy {8*ifs*1e-9*32/31}")
    lines += _reference("Xcref", "gcopy", config, 16)
    for index in range(count):
        lines += [f"Xcm{index}a cm{index} gcopy 0 reference_unit w={width:g} l={length:g}",
                  f"Xcm{index}b cm{index} gcopy 0 reference_unit w={width:g} l={length:g}",
                  f"Vcm{index} drain cm{index} 0"]
    return "\n".join(lines) + "\n"


def deck(corner, seed, extracted, rows_file, bench=BENCH, kit=None):
    bench = Path(bench)
    if not bench.is_file():
        raise ArrayStudyError(f"no bench at {bench}")
    title, _, body = bench.read_text().partition("\n")
    header = [title, spice.library(f"{corner['process']}_mm", kit), f".option seed={seed}",
              f".temp {corner['temp']}", f".param vdd={corner['vdd']}"]
    header += [f".include {Path(path).resolve()}" for path in extracted]
    header.append(f".include {rows_file}")
    return "\n".join(header) + "\n" + body


# reading the run

LINE = re.compile(r"^(array|calibration|word|target|residual|gate|unit|offset|total)\b(.*)$")

# what spice.execute refuses in a run, and ngspice's note of an aborted analysis
FAILURE = re.compile(r"^\s*error\b|^Warning from checkvalid|simulation(\(s\))? aborted", re.IGNORECASE)


@dataclass
class Record:
    staircases: dict = field(default_factory=dict)     # arm -> {index: {code: current}}
    calibration: dict = field(default_factory=dict)    # row -> {pair: {word: current}}
    words: dict = field(default_factory=dict)          # row -> {pair: word}
    targets: dict = field(default_factory=dict)        # arm -> {ladder: current}
    totals: dict = field(default_factory=dict)         # arm -> {ladder: current before forcing}
    offsets: dict = field(default_factory=dict)        # arm -> {ladder: gate offset after forcing}
    residuals: dict = field(default_factory=dict)      # arm -> largest relative error of the forced totals
    units: dict = field(default_factory=dict)          # unit -> current
    gate: list = field(default_factory=list)

    def merge(self, other):
        """Add another part's record; no staircase, word or unit may come twice."""
        for name in ("staircases", "calibration", "words", "targets", "totals", "offsets", "residuals", "units"):
            mine, theirs = getattr(self, name), getattr(other, name)
            twice = set(mine) & set(theirs)
            if twice:
                raise ArrayStudyError(f"two parts of the run printed {name} of {', '.join(sorted(map(str, twice)))}")
            mine.update(theirs)
        self.gate += other.gate


def _number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise ArrayStudyError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise ArrayStudyError(f"{where}: {text!r} is not a finite number")
    return value


def _whole(text, where):
    if not re.fullmatch(r"\d+", text):
        raise ArrayStudyError(f"{where}: {text!r} is not an index")
    return int(text)


def _store(table, key, value, where):
    if key in table:
        raise ArrayStudyError(f"{where}: printed twice")
    table[key] = value


def parse(log):
    """Every line of the bench's own output; a line that starts with one of its words and does not parse, or that
    repeats an earlier point, fails."""
    record = Record()
    for number, line in enumerate(log.splitlines(), start=1):
        if FAILURE.search(line):
            raise ArrayStudyError(f"line {number}: ngspice reported {line.strip()!r}")
        match = LINE.match(line.strip())
        if not match:
            continue
        kind, fields = match.group(1), match.group(2).split()
        where = f"line {number} ({line.strip()!r})"
        shapes = {"array": 4, "calibration": 4, "word": 3, "target": 3, "total": 3, "offset": 3, "residual": 2,
                  "gate": 2, "unit": 2}
        if len(fields) != shapes[kind]:
            raise ArrayStudyError(f"{where}: expected {shapes[kind]} fields after '{kind}'")
        if kind == "array":
            arm, index, code, value = fields
            _store(record.staircases.setdefault(arm, {}).setdefault(_whole(index, where), {}), _whole(code, where),
                   _number(value, where), where)
        elif kind == "calibration":
            row, pair, word, value = fields
            _store(record.calibration.setdefault(row, {}).setdefault(_whole(pair, where), {}), _whole(word, where),
                   _number(value, where), where)
        elif kind == "word":
            row, pair, value = fields
            word = _number(value, where)
            if word != int(word) or not 0 <= word < CODES:
                raise ArrayStudyError(f"{where}: a calibration word is a whole number from 0 to {CODES - 1}")
            _store(record.words.setdefault(row, {}), _whole(pair, where), int(word), where)
        elif kind in ("target", "total", "offset"):
            arm, index, value = fields
            table = {"target": record.targets, "total": record.totals, "offset": record.offsets}[kind]
            _store(table.setdefault(arm, {}), _whole(index, where), _number(value, where), where)
        elif kind == "residual":
            _store(record.residuals, fields[0], _number(fields[1], where), where)
        elif kind == "gate":
            record.gate.append(_number(fields[1], where))
        else:
            _store(record.units, _whole(fields[0], where), _number(fields[1], where), where)
    return record


def staircases(record, arm, count):
    """The arm's staircases, ladders by codes; every ladder and code must be there."""
    found = record.staircases.get(arm)
    if not found:
        raise ArrayStudyError(f"the run printed no staircase of the arm '{arm}'")
    if sorted(found) != list(range(count)):
        raise ArrayStudyError(f"the arm '{arm}' has ladders {sorted(found)[:5]}..., expected 0 to {count - 1}")
    table = np.empty((count, CODES))
    for index, codes in found.items():
        if sorted(codes) != list(range(CODES)):
            raise ArrayStudyError(f"ladder {index} of the arm '{arm}' has {len(codes)} of the {CODES} codes")
        table[index] = [codes[code] for code in range(CODES)]
    return table


def _indexed(table, count, what):
    if sorted(table) != list(range(count)):
        raise ArrayStudyError(f"{what}: expected entries 0 to {count - 1}, got {len(table)}")
    return np.array([table[index] for index in range(count)])


def chosen_words(record, row, pairs, full_scale=FULL_SCALE):
    """The word of each pair nearest the full scale, from the printed search, checked against the bench's choice."""
    search = record.calibration.get(row, {})
    words = _indexed(record.words.get(row, {}), pairs, f"calibration words of {row}")
    for pair in range(pairs):
        scale = _indexed(search.get(pair, {}), CODES, f"calibration search of {row} pair {pair}")
        best = int(np.argmin(np.abs(scale - full_scale)))
        if abs(scale[best] - full_scale) < abs(scale[words[pair]] - full_scale):
            raise ArrayStudyError(f"{row} pair {pair}: the bench kept word {words[pair]}, but word {best} is nearer "
                                  f"the full scale")
    return words


# figures

def full_scale_spread(table):
    """6 sigma of the full-scale currents over their mean."""
    values = fom.currents(table)[:, -1]
    mean = values.mean()
    if mean <= 0:
        raise ArrayStudyError("the mean full-scale current is not positive")
    return fom.SIGMAS * values.std(ddof=1) / mean


@dataclass
class Arm:
    name: str
    label: str
    ladders: int
    mean_full_scale: float       # A
    full_scale_spread: float     # 6 sigma / mean at code 31
    precision: fom.Precision     # worst code, against the full scale used
    paper: str = ""

    @property
    def bits(self):
        return self.precision.bits


def arm(name, label, table, full_scale=None, paper=""):
    """Precision against the row's own mean full scale, or a given one."""
    mean = float(fom.currents(table)[:, -1].mean())
    return Arm(name, label, table.shape[0], mean, full_scale_spread(table),
               fom.precision(table, full_scale or mean), paper)


def normalised(table):
    """Each ladder divided by its own full-scale current, as the seed paper treated its measured staircases."""
    table = fom.currents(table)
    return table / table[:, -1:]


def unit_sigma(record, units=SAMPLING_UNITS):
    values = _indexed(record.units, units, "sampling units")
    return float(values.std(ddof=1) / values.mean())


def model_spread(sigma, samples=MODEL_SAMPLES, seed=MODEL_SEED):
    """sigma over mean of the voltage-biased full scale in the numpy ladder Monte Carlo, for a unit sigma."""
    return ladder.study(BITS, sigma, samples, seed)["full_scale_spread"]


def gradient_slope(record, arm_name, count, positions):
    """d ln(I31) / dy of an arm against the plain arm on the same ladders, in 1/um."""
    full = {name: _positive(staircases(record, name, count)[:, -1], f"full-scale currents of the arm '{name}'")
            for name in (arm_name, "plain")}
    return float(np.polyfit(positions, np.log(full[arm_name] / full["plain"]), 1)[0])


def _positive(values, what):
    """The values, refused unless every one is a positive current."""
    bad = np.flatnonzero(~(values > 0))
    if bad.size:
        raise ArrayStudyError(f"{what}: ladder {bad[0]} has {values[bad[0]]:.4g} A, not a positive current")
    return values


def slope_voltage(record, count):
    """n UT in V, from the forced arm: its gate offsets against the log of target over the unforced total."""
    offsets = _indexed(record.offsets.get("forced", {}), count, "offsets of the forced arm")
    targets = _positive(_indexed(record.targets.get("forced", {}), count, "targets of the forced arm"),
                        "targets of the forced arm")
    totals = _positive(_indexed(record.totals.get("forced", {}), count, "unforced totals of the forced arm"),
                       "unforced totals of the forced arm")
    return float(np.polyfit(np.log(targets / totals), offsets, 1)[0])


def agreement(measured, expected, what):
    """The ratio of a measured figure to its second computation, refused when a factor of AGREEMENT apart."""
    if not (0 < measured < math.inf and 0 < expected < math.inf):
        raise ArrayStudyError(f"{what}: {measured!r} against {expected!r}, not two finite positive figures")
    ratio = measured / expected
    if not 1 / AGREEMENT < ratio < AGREEMENT:
        # the ratio can underflow to zero between very unequal figures, so the factor takes the larger quotient
        factor = max(ratio, expected / measured)
        raise ArrayStudyError(f"{what}: {measured:.4g} against {expected:.4g}, a factor of {factor:.2f}")
    return ratio


def check_slopes(slopes, voltage):
    """Each gradient arm's fitted slope against -g / (n UT); a wrong sign or size of the gradient fails."""
    if not 0 < voltage < math.inf:
        raise ArrayStudyError(f"n UT from the forced arm's gate offsets is {voltage:.4g} V, not a finite positive "
                              f"voltage")
    if not slopes:
        raise ArrayStudyError("no gradient arm's slope to check")
    for name, slope in slopes.items():
        if name not in GRADIENTS:
            raise ArrayStudyError(f"no gradient is defined for an arm '{name}'")
        if not math.isfinite(slope):
            raise ArrayStudyError(f"the {name} gradient arm's fitted slope is {slope:.4g} per um")
        expected = -GRADIENTS[name] / voltage
        if abs(slope / expected - 1) > SLOPE_TOLERANCE:
            raise ArrayStudyError(f"the {name} gradient arm moves ln(I31) by {slope * 1e3:.4f} per mm, but a threshold "
                                  f"gradient of {GRADIENTS[name] * 1e6:g} uV/um gives {expected * 1e3:.4f}")


def copy_sigma(record, count):
    copies = _positive(_indexed(record.targets.get("copied", {}), count, "mirror copies"), "mirror copies")
    return float(copies.std(ddof=1) / copies.mean())


def residuals(record):
    for name in FORCED_ARMS:
        if name not in record.residuals:
            raise ArrayStudyError(f"the run printed no residual of the arm '{name}'")
        value = record.residuals[name]
        if not value >= 0:
            raise ArrayStudyError(f"the arm '{name}' printed a residual of {value:.2e}; the bench prints the largest "
                                  f"relative error, which is never negative")
        if value > RESIDUAL_LIMIT:
            raise ArrayStudyError(f"the arm '{name}' forced its totals only to {value:.2e}, more than "
                                  f"{RESIDUAL_LIMIT:g}")


@dataclass
class Study:
    ladders: int
    seed: int
    arms: list
    held: dict             # corner -> Arm
    pooled: float          # 6 sigma / mean of the held full scales of the three corners together
    gate: float
    unit_sigma: float
    model_spread: float
    slopes: dict           # gradient arm -> fitted d ln(I31)/dy
    slope_voltage: float
    copy_sigma: float
    words: dict
    positions: np.ndarray

    def arm(self, name):
        return next(found for found in self.arms if found.name == name)

    @property
    def copied_expected(self):
        """sigma over mean of the copied arm's full scale from the forced arm's and the copies' own."""
        forced = self.arm("forced").full_scale_spread / fom.SIGMAS

        # hypot drops the signs, so an impossible negative sigma is refused before it can pass
        for what, sigma in (("the forced arm's full-scale sigma", forced), ("the copies' sigma", self.copy_sigma)):
            if not 0 <= sigma < math.inf:
                raise ArrayStudyError(f"arm (g): {what} is {sigma:.4g}, not a finite figure of 0 or more")
        return math.hypot(forced, self.copy_sigma)


def evaluate(record, held_records, ladders, seed, positions):
    pairs = ladders // 2
    residuals(record)
    if not record.gate or max(record.gate) - min(record.gate) > 1e-6:
        raise ArrayStudyError("the common gate voltage is missing or moved during the plain arm")
    plain = staircases(record, "plain", ladders)
    found = [
        arm("plain", "(a) one gate voltage, local mismatch", plain, paper="voltage-biased"),
        arm("normalised", "(a) divided by each ladder's own full scale", normalised(plain), 1.0,
            paper="current-biased"),
        arm("low", f"(b) gradient of {GRADIENTS['low'] * 1e6:g} uV/um", staircases(record, "low", ladders)),
        arm("high", f"(b) gradient of {GRADIENTS['high'] * 1e6:g} uV/um", staircases(record, "high", ladders)),
        arm("forced", "(c) current-biased, total forced to the reference", staircases(record, "forced", ladders),
            paper="current-biased"),
        arm("coarse", "(d) calibrated pairs, coarse", staircases(record, "coarse", pairs), FULL_SCALE,
            paper="calibrated"),
        arm("fine", "(d) calibrated pairs, fine-trim", staircases(record, "fine", pairs), FULL_SCALE,
            paper="finer step"),
        arm("small", "(e) W = L = 3 um units, one gate voltage", staircases(record, "small", ladders),
            paper="voltage-biased"),
        arm("copied", "(g) each ladder on its own mirror copy", staircases(record, "copied", ladders)),
    ]
    held = {}
    for corner in CORNERS:
        held_record = held_records[corner]
        held[corner] = arm(f"held_{corner}", f"(f) gate held, {corner}", staircases(held_record, "held", ladders))
    pooled = np.vstack([staircases(held_records[corner], "held", ladders) for corner in CORNERS])
    words = {row: chosen_words(record, row, pairs) for row in PAIR_ROWS}
    sigma = unit_sigma(record)
    slopes = {name: gradient_slope(record, name, ladders, positions) for name in GRADIENTS}
    voltage = slope_voltage(record, ladders)
    study = Study(ladders, seed, found, held, full_scale_spread(pooled), record.gate[0], sigma, model_spread(sigma),
                  slopes, voltage, copy_sigma(record, ladders), words, positions)

    # second computations
    check_slopes(slopes, voltage)
    agreement(study.arm("plain").full_scale_spread / fom.SIGMAS, study.model_spread,
              "arm (a) full-scale sigma against the numpy ladder Monte Carlo")
    agreement(study.arm("copied").full_scale_spread / fom.SIGMAS, study.copied_expected,
              "arm (g) full-scale sigma against the forced arm and the copies combined")
    return study


# running

def _paths(found, extracted, ladders):
    paths = {}
    for kind in ROWS:
        path = Path(extracted) / f"{kind.cell}.spice"
        if not path.is_file():
            raise ArrayStudyError(f"no extracted row at {path}; run signoff extract first")
        count = len(re.findall(r"^X", path.read_text(), re.MULTILINE))
        expected = len(found[kind.cell][0].devices())
        if count != expected:
            raise ArrayStudyError(f"{path} holds {count} devices, but the row for {ladders} ladders has {expected}; "
                                  f"extract the row of this size")
        paths[kind.cell] = path
    return paths


def _execute(text, rows_text, folder, seed, timeout):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / SEED_FILE).write_text(f"{seed}\n")
    (folder / "rows.spice").write_text(rows_text)
    return parse(spice.execute(text, folder, timeout))


def run(ladders, seed, out, extracted=EXTRACTED, limits=LIMITS, timeout=TIMEOUT, workers=2):
    """Each row in a run of its own, two at a time; the held runs wait for the typical gate voltage."""
    ladders = arrays.ladder_count(ladders, pairs=True)
    seed = seed_value(seed)
    out = Path(out)
    found = rows(ladders)
    paths = _paths(found, extracted, ladders)
    defined = corners(limits)
    cells = {"row": "row_digimos", "small": "row_small", "coarse": "row_coarse", "fine": "row_fine",
             "held": "row_digimos"}

    def submit(pool, part, corner="tt", gate=None):
        name = f"{corner}_{part}" if part != "held" else f"held_{corner}"
        text = deck(defined[corner], seed, [paths[cells[part]]], "rows.spice")
        return pool.submit(_execute, text, row_netlist(found, part, held_gate=gate), out / name, seed, timeout)

    with ThreadPoolExecutor(max_workers=workers) as pool:
        typical = submit(pool, "row")
        others = [submit(pool, part) for part in ("small", "coarse", "fine")]
        gate = typical.result().gate
        if not gate:
            raise ArrayStudyError("the typical run printed no gate voltage")
        others += [submit(pool, "held", corner, gate[0]) for corner in CORNERS]
        for future in others:
            future.result()
    return read(out, ladders, seed, found)


def read(out, ladders, seed, found=None):
    """The study from the logs of a finished run folder."""
    ladders = arrays.ladder_count(ladders, pairs=True)
    seed = seed_value(seed)
    found = found or rows(ladders)
    out = Path(out)

    def log(name):
        path = out / name / "run.log"
        if not path.is_file():
            raise ArrayStudyError(f"no log at {path}")
        drawn = run_seed(out / name)
        if drawn != seed:
            raise ArrayStudyError(f"{out / name} was run with seed {drawn}, not {seed}")
        try:
            return parse(path.read_text())
        except ArrayStudyError as error:
            raise ArrayStudyError(f"{path}: {error}") from None

    record = log("tt_row")
    for part in ("small", "coarse", "fine"):
        record.merge(log(f"tt_{part}"))
    held = {corner: log(f"held_{corner}") for corner in CORNERS}
    return evaluate(record, held, ladders, seed, found["row_digimos"][0].positions_um())


def run_seed(folder):
    """The seed that run wrote into a part's folder."""
    path = Path(folder) / SEED_FILE
    if not path.is_file():
        raise ArrayStudyError(f"no seed file at {path}, so the run's seed can't be checked")
    try:
        return seed_value(path.read_text().strip())
    except ArrayStudyError as error:
        raise ArrayStudyError(f"{path}: {error}") from None


# the report

def _percent(value):
    return f"{100 * value:.2f} %"


def paper_figure(key):
    if not key:
        return ""
    value = PAPER[key]
    return f"{_percent(value)} ({math.log2(1 / value):.1f} bits, {key})"


def report(study, run_name):
    lines = [f"Array experiment, {study.ladders} ladders ({study.ladders // 2} pairs), seed {study.seed}, run {run_name}",
             "",
             "| Arm | Ladders | Mean full scale (nA) | Full-scale spread, 6 sigma | Worst code | Worst 6 sigma | Bits | "
             "Seed paper |",
             "|---|---|---|---|---|---|---|---|"]
    for found in study.arms + list(study.held.values()):
        own = found.name == "normalised"
        scale = "" if own else f"{found.mean_full_scale * 1e9:.2f}"
        spread = "" if own else _percent(found.full_scale_spread)
        lines.append(f"| {found.label} | {found.ladders} | {scale} | {spread} | "
                     f"{found.precision.worst_code} | {_percent(found.precision.worst_spread)} | {found.bits:.2f} | "
                     f"{paper_figure(found.paper)} |")
    lines += ["",
              f"(f) the three corners pooled as one array: full-scale spread {_percent(study.pooled)} "
              f"({math.log2(1 / study.pooled):.2f} bits); gate held at {study.gate:.4f} V from the typical run.",
              f"Unit sigma of {SAMPLING_UNITS} single units on the common gate: {_percent(study.unit_sigma)}; the numpy "
              f"ladder Monte Carlo ({MODEL_SAMPLES} samples, seed {MODEL_SEED}) gives a full-scale sigma of "
              f"{_percent(study.model_spread)} for it, against {_percent(study.arms[0].full_scale_spread / fom.SIGMAS)} "
              f"in arm (a).",
              f"Mirror copies: sigma {_percent(study.copy_sigma)}; with the forced arm's full-scale sigma they give "
              f"{_percent(study.copied_expected)}, against {_percent(study.arm('copied').full_scale_spread / fom.SIGMAS)} "
              f"in arm (g).",
              f"n UT from the forced arm's gate offsets: {1000 * study.slope_voltage:.2f} mV. Gradient arms, fitted "
              f"d ln(I31)/dy against -g / (n UT): " +
              "; ".join(f"{name} {slope * 1e3:.4f} against {-GRADIENTS[name] / study.slope_voltage * 1e3:.4f} per mm"
                        for name, slope in study.slopes.items()) + ".",
              "Calibration words: " + "; ".join(f"{row} {', '.join(str(int(word)) for word in words)}"
                                                for row, words in study.words.items()) + "."]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m jestile.study.array", description=__doc__.splitlines()[0])
    commands = parser.add_subparsers(dest="command", required=True)
    command = commands.add_parser("build", help="draw and netlist the rows")
    command.add_argument("--ladders", default="20")
    command.add_argument("--out", default="build/array")
    command = commands.add_parser("read", help="the table from a finished run folder")
    command.add_argument("--ladders", default="20")
    command.add_argument("--seed", default="1")
    command.add_argument("--out", default="build/array/run")
    command.add_argument("--name", default="")
    command.add_argument("--report")
    command = commands.add_parser("run", help="simulate the extracted rows and print the table")
    command.add_argument("--ladders", default="20")
    command.add_argument("--seed", default="1")
    command.add_argument("--out", default="build/array/run")
    command.add_argument("--extracted", default=str(EXTRACTED))
    command.add_argument("--name", default="", help="the run's name for the table")
    command.add_argument("--report", help="also write the table to this file")
    args = parser.parse_args(argv)
    try:
        if args.command == "build":
            build(args.ladders, args.out)
        else:
            if args.command == "run":
                study = run(args.ladders, args.seed, args.out, args.extracted)
            else:
                study = read(args.out, args.ladders, args.seed)
            text = report(study, args.name or f"LADDERS={study.ladders} SEED={study.seed}")
            if args.report:
                Path(args.report).parent.mkdir(parents=True, exist_ok=True)
                Path(args.report).write_text(text + "\n")
            print(text)
    except (ArrayStudyError, arrays.ArrayError, configs.ConfigError, kits.KitError, spice.SpiceError,
            fom.FomError) as error:
        print(f"array: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
