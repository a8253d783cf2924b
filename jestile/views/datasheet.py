"""The datasheet of a dac5 variant, Markdown and PNG plots, from a signoff run's tables and logs."""

import argparse
import csv
import dataclasses
import math
import re
import statistics
import sys
import tomllib
from collections import Counter
from pathlib import Path

import numpy as np

from .. import fom
from . import lef

ROOT = Path(__file__).resolve().parent.parent.parent
CELL = "dac5"
CODES = 32
PREFIX = "iout_w"
FULL_SCALE = 100.0
SWEEP_PREFIX = "iout_v"
SWEEP_STEP = 0.05

TABLE_HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
MEASURED = {"met", "missed", "measured"}

# table.md rounds to five significant digits, the logs print eleven, and signoff's sigma comes from the printed values
TABLE_TOLERANCE = 5e-5
LOG_TOLERANCE = 1e-9
SIGMA_TOLERANCE = 1e-6
DNL_TOLERANCE = 1e-6

NUMBER = r"-?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?"
LIMIT = re.compile(rf"(at most|at least) ({NUMBER})")
WHERE = re.compile(r"(?P<corner>[A-Za-z]\w*)(?P<conditions>(?: [A-Za-z_]\w*=\S+)*)"
                   r"(?: sample (?P<seed>[1-9]\d*)"
                   r"|, (?P<statistic>sigma/mean|3sigma|sigma|mean) of (?P<count>\d+) samples)?")
FAMILY = re.compile(r"(?P<family>.+)_w(?P<code>\d{2})")
SWEEP = re.compile(rf"(?im)^\s*dc\s+vout\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s*$")
VCAS = re.compile(r"(?im)^\s*\.param\s+vcas\s*=\s*(.+?)\s*$")
VCAS_CHOICE = re.compile(rf"\{{\s*ifs\s*>\s*({NUMBER})\s*\?\s*({NUMBER})\s*:\s*({NUMBER})\s*\}}")
FULL_SCALE_PARAM = re.compile(rf"(?im)^\s*\.param\s+ifs\s*=\s*({NUMBER})\s*$")
OUTPUT_SOURCE = re.compile(rf"(?im)^\s*vout\s+iout\s+0\s+(?:dc\s+)?({NUMBER})\s*$")
VARIANT_INCLUDE = re.compile(r"(?im)^\s*\.include\s+\"?\S*?benches/([\w-]+)\.spice\"?\s*$")
RATIO = re.compile(rf"(?im)^\s*\.param\s+iref_ratio\s*=\s*({NUMBER})\s*$")
NOMINAL_WORD = re.compile(r"(?im)^\s*\.param\s+nominal_word\s*=\s*(\d+)\s*$")
PORT_NAME = re.compile(r"([A-Z]+)(\d+)")

WORD_FIGURES = ("trim_word", "cal_word", "cal_found", "monotonic", "dnl_max")
WORD_TOPS = {"trim_word": 3, "cal_word": 31, "cal_found": 1, "monotonic": 1}

DESIGN = {
    "coarse": "In the coarse variant the calibration ladder has 5 bits, and IOUT(W) = r IREF W / (C + 1).",
    "fine-trim": "In the fine-trim variant the calibration ladder has 6 bits with its first branch wired to IREF for "
                 "good, and IOUT(W) = r IREF (W / 32) 64 / (32 + C).",
}


class DatasheetError(ValueError):
    pass


@dataclasses.dataclass(frozen=True)
class Place:
    text: str
    point: fom.Point = None
    seed: int = None
    statistic: str = None
    count: int = None

    @property
    def label(self):
        return self.point.label if self.point else self.text


@dataclasses.dataclass
class Value:
    place: Place
    value: float
    netlist: str


@dataclasses.dataclass
class Row:
    name: str
    label: str
    spec: dict
    kind: str
    limit: float
    unit: str
    status: str
    stretch: bool
    own: bool
    table_place: Place = None
    table_worst: float = None
    values: list = dataclasses.field(default_factory=list)
    worst: float = None
    worst_places: list = dataclasses.field(default_factory=list)
    farthest: list = None

    @property
    def margin(self):
        return margin(self.kind, self.limit, self.worst)

    @property
    def measured(self):
        return self.worst is not None


@dataclasses.dataclass
class Sample:
    seed: int
    currents: np.ndarray
    figures: dict


@dataclasses.dataclass
class Group:
    point: fom.Point
    samples: list
    precision: fom.Group

    @property
    def label(self):
        return self.point.label

    @property
    def seeds(self):
        return [sample.seed for sample in self.samples]

    def array(self):
        return np.array([sample.currents for sample in self.samples])


@dataclasses.dataclass
class Band:
    least: np.ndarray
    mean: np.ndarray
    greatest: np.ndarray
    dnl: np.ndarray

    @property
    def spread(self):
        return self.greatest - self.least

    def at(self, code):
        """Least, mean and greatest DNL of the step from code - 1 to code."""
        if not 1 <= code <= len(self.mean):
            raise DatasheetError(f"the DNL runs from code 1 to {len(self.mean)}, not {code}")
        return float(self.least[code - 1]), float(self.mean[code - 1]), float(self.greatest[code - 1])


# arithmetic

def margin(kind, limit, worst):
    """Limit minus worst for a maximum, worst minus limit for a minimum, so a miss is negative; None without limit."""
    if kind is None or worst is None:
        return None
    return limit - worst if kind == "max" else worst - limit


def farthest(values):
    """Indices of the values farthest from their mean, all of them on an exact tie."""
    array = np.asarray(values, dtype=float)
    if array.ndim != 1 or array.size < 2:
        raise DatasheetError(f"a sample farthest from the mean needs at least two values, got {array.size}")
    distance = np.abs(array - array.mean())
    return [int(index) for index in np.flatnonzero(distance == distance.max())]


def dnl_band(staircases):
    """Least, mean and greatest DNL of each code over the samples; index 0 is code 1."""
    dnl = fom.dnl(fom.currents(staircases))
    return Band(dnl.min(axis=0), dnl.mean(axis=0), dnl.max(axis=0), dnl)


def word_counts(words):
    return dict(sorted(Counter(int(word) for word in words).items()))


def reference_range(row, corners):
    """Lowest and highest iref_pct of the cal_range row and its misses, with no range unless every point is met."""
    found, misses = {}, []
    for value in row.values:
        conditions = dict(value.place.point.conditions) if value.place.point else {}
        if "iref_pct" not in conditions:
            raise DatasheetError(f"the row {row.name} has a value at {value.place.text}, without an iref_pct")
        percent = float(conditions["iref_pct"])
        found.setdefault(percent, {})[value.place.point.corner] = value.value
        if margin(row.kind, row.limit, value.value) < 0:
            misses.append(value.place.label)
    for percent, by_corner in found.items():
        absent = [corner for corner in corners if corner not in by_corner]
        if absent:
            raise DatasheetError(f"the row {row.name} has no value at iref_pct={percent:g} at {', '.join(absent)}")
    if not found:
        raise DatasheetError(f"the row {row.name} has no values")
    if misses:
        return None, misses
    return (min(found), max(found)), []


def statistic(values, name):
    array = np.asarray(values, dtype=float)
    if name == "mean":
        return float(array.mean())
    sigma = float(array.std(ddof=1))
    if name == "sigma":
        return sigma
    if name == "3sigma":
        return 3 * sigma
    if name == "sigma/mean":
        return sigma / float(array.mean())
    raise DatasheetError(f"unknown statistic {name!r}")


def close(first, second, tolerance):
    return abs(first - second) <= tolerance * max(abs(first), abs(second)) + 1e-12


# reading

def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise DatasheetError(f"{where}: cannot read {text!r} as a number") from None
    if not math.isfinite(value):
        raise DatasheetError(f"{where}: {text!r} is not a finite number")
    return value


def load_toml(path):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path} is missing")
    try:
        return tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path} is not TOML: {error}") from None


def read_figures(path, names=()):
    try:
        return fom.read_figures(path, names)
    except fom.FomError as error:
        raise DatasheetError(str(error)) from None


def read_place(text, corners, where):
    match = WHERE.fullmatch(text)
    if match is None or match["corner"] not in corners:
        if text.startswith("the bounding box of "):
            return Place(text)
        raise DatasheetError(f"{where}: cannot read the place {text!r} as a corner ({', '.join(corners)}), its "
                             f"conditions and a sample or a statistic")
    conditions = []
    for word in match["conditions"].split():
        name, _, value = word.partition("=")
        conditions.append((name.lower(), value))
    point = fom.Point(match["corner"], tuple(sorted(conditions)))
    seed = int(match["seed"]) if match["seed"] else None
    count = int(match["count"]) if match["count"] else None
    return Place(text, point, seed, match["statistic"], count)


@dataclasses.dataclass
class Specification:
    limits: Path
    corners: dict
    locked: dict
    own: dict
    benches: set
    ports: list


def read_specification(limits_path, config_path, variant, root):
    limits = load_toml(limits_path)
    config = load_toml(config_path)
    corners = {}
    for corner in limits.get("corner", []):
        if not isinstance(corner, dict) or "name" not in corner:
            raise DatasheetError(f"{limits_path}: every [[corner]] needs a name")
        corners[corner["name"]] = corner
    locked = {row["name"]: row for row in limits.get("spec", [])}

    # own rows: the configuration's and those of its includes other than the locked limits
    own, benches = {}, set()
    sources = [(Path(config_path), config)]
    for include in config.get("include", []):
        path = Path(root) / include.replace("$variant", variant)
        if path.resolve() != Path(limits_path).resolve():
            sources.append((path, load_toml(path)))
    ports = None
    for path, source in sources:
        for row in source.get("spec", []):
            if row["name"] in locked or row["name"] in own:
                raise DatasheetError(f"{path}: the row {row['name']} is defined twice")
            own[row["name"]] = row
        benches.update(bench["name"] for bench in source.get("bench", []))
        for cell in source.get("cell", []):
            if cell.get("name") == CELL:
                ports = str(cell.get("ports", "")).split()
    benches.update(bench["name"] for bench in limits.get("bench", []))
    if not ports:
        raise DatasheetError(f"{config_path} names no ports of the cell {CELL}")
    return Specification(Path(limits_path), corners, locked, own, benches, ports)


def read_table(path, specification):
    """The rows of spec/table.md, each mapped to its row of the limits or the configuration."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path} is missing; is the folder a signoff run?")
    every = {**specification.locked, **specification.own}

    # signoff writes a row's about in place of its name, so two rows with the same about can't be told apart
    labels = {}
    for name, spec in every.items():
        for label in {name, spec.get("about", name)}:
            labels.setdefault(label, set()).add(name)
    lines = [line for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if len(lines) < 2 or cells(lines[0]) != TABLE_HEADER or set(cells(lines[1])) != {"---"}:
        raise DatasheetError(f"{path}: the table does not start with the header | {' | '.join(TABLE_HEADER)} |")
    rows = {}
    corners = list(specification.corners)
    for number_, line in enumerate(lines[2:], 3):
        where = f"{path}:{number_}"
        parts = cells(line)
        if parts is None or len(parts) != len(TABLE_HEADER):
            raise DatasheetError(f"{where}: cannot read {line.strip()!r} as a row of {len(TABLE_HEADER)} cells")
        label, limit_text, worst_text, unit, place_text, _, _, status = parts
        names = labels.get(label, set())
        if not names:
            raise DatasheetError(f"{where}: the row {label!r} is neither a row of {specification.limits.name} "
                                 f"nor an own row of the configuration")
        if len(names) > 1:
            raise DatasheetError(f"{where}: the row {label!r} may be any of {', '.join(sorted(names))}")
        name = next(iter(names))
        if name in rows:
            raise DatasheetError(f"{where}: the row {name} is listed twice")
        spec = every[name]
        kind, limit = read_limit(limit_text, where)
        expected = [(key, spec[key]) for key in ("max", "min") if key in spec]
        if (kind, limit) != (expected[0] if expected else (None, None)):
            raise DatasheetError(f"{where}: the limit {limit_text!r} of {name} is not the one its row sets")
        stretch = bool(spec.get("stretch", False))
        state, _, tail = status.partition(" (")
        if state not in MEASURED | {"not measured"} or (tail != "stretch)" if stretch else tail != ""):
            raise DatasheetError(f"{where}: cannot read the status {status!r}"
                                 + (" of a stretch row" if stretch else ""))
        row = Row(name, label, spec, kind, limit, unit, state, stretch, name not in specification.locked)
        if state != "not measured":
            row.table_worst = number(worst_text, f"{where}, Worst")
            row.table_place = read_place(place_text, corners, f"{where}, Where")
        rows[name] = row
    missing = [name for name in specification.locked if name not in rows]
    if missing:
        raise DatasheetError(f"{path} lacks the rows {', '.join(missing)} of {specification.limits.name}")
    return rows


def cells(line):
    line = line.strip()
    if not (line.startswith("|") and line.endswith("|")):
        return None
    return [cell.strip() for cell in line[1:-1].split("|")]


def read_limit(text, where):
    if text == "no limit":
        return None, None
    match = LIMIT.fullmatch(text)
    if match is None:
        raise DatasheetError(f"{where}: cannot read the limit {text!r}")
    return ("max" if match[1] == "at most" else "min"), number(match[2], where)


def read_values(path, rows, corners):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path} is missing; is the folder a signoff run?")
    with path.open(newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header != VALUES_HEADER:
            raise DatasheetError(f"{path}: the header is {header}, not {VALUES_HEADER}")
        for number_, record in enumerate(reader, 2):
            where = f"{path}:{number_}"
            if len(record) != len(VALUES_HEADER):
                raise DatasheetError(f"{where}: expected {len(VALUES_HEADER)} fields, got {record}")
            name, place_text, value_text, unit, netlist = record
            if name not in rows:
                raise DatasheetError(f"{where}: the row {name} is not in the table")
            row = rows[name]
            if unit != row.unit:
                raise DatasheetError(f"{where}: the unit {unit!r} of {name} is not the table's {row.unit!r}")
            row.values.append(Value(read_place(place_text, corners, where), number(value_text, where), netlist))


def settle(row, where):
    """The row's worst value and its places from values.csv, checked against the table."""
    if row.status == "not measured":
        if row.values:
            raise DatasheetError(f"{where}: {row.name} is not measured in the table but has values")
        return
    if not row.values:
        raise DatasheetError(f"{where}: {row.name} is {row.status} in the table but has no values")
    values = [value.value for value in row.values]
    if row.kind == "max":
        row.worst = max(values)
    elif row.kind == "min":
        row.worst = min(values)
    else:
        row.worst = min(values, key=lambda value: abs(value - row.table_worst))
    row.worst_places = [value.place for value in row.values if value.value == row.worst]
    if not close(row.worst, row.table_worst, TABLE_TOLERANCE):
        raise DatasheetError(f"{where}: the table gives {row.name} a worst of {row.table_worst:g}, "
                             f"the values {row.worst:.6g}")
    if row.table_place.text not in [place.text for place in row.worst_places]:
        raise DatasheetError(f"{where}: the table puts the worst of {row.name} at {row.table_place.text}, "
                             f"the values at {', '.join(place.text for place in row.worst_places)}")
    if row.kind is not None and (row.margin >= 0) != (row.status == "met"):
        raise DatasheetError(f"{where}: {row.name} is {row.status} in the table, but its worst {row.worst:g} against "
                             f"the limit {row.limit:g} gives a margin of {row.margin:g}")


# the run

class Run:
    def __init__(self, folder, specification):
        self.folder = Path(folder)
        self.spec_folder = self.folder / "spec"
        self.specification = specification
        self.figures = {}

    def log(self, bench, folder, names=()):
        path = self.spec_folder / bench / folder / "run.log"
        if path not in self.figures:
            self.figures[path] = read_figures(path)
        missing = [name for name in names if name not in self.figures[path]]
        if missing:
            raise DatasheetError(f"{path} does not print {', '.join(missing)}")
        return self.figures[path]

    def deck(self, bench, folder):
        path = self.spec_folder / bench / folder / "run.sp"
        if not path.is_file():
            raise DatasheetError(f"{path} is missing")
        return path.read_text(errors="replace")

    def sample_seeds(self, bench, point):
        folder = self.spec_folder / bench
        pattern = re.compile(rf"{re.escape(point.folder)}_sample_([1-9]\d*)")
        seeds = sorted(int(match[1]) for entry in folder.iterdir() if (match := pattern.fullmatch(entry.name)))
        return seeds

    def check_row(self, row):
        """Each value of a bench figure against the logs it came from."""
        bench, _, name = str(row.spec.get("figure", "")).partition(".")
        if bench not in self.specification.benches:
            return
        for value in row.values:
            place = value.place
            where = f"{row.name} at {place.text}"
            if place.point is None:
                raise DatasheetError(f"{where}: a bench figure without a corner")
            if place.statistic:
                seeds = self.sample_seeds(bench, place.point)
                if len(seeds) != place.count:
                    raise DatasheetError(f"{where}: {self.spec_folder / bench} holds {len(seeds)} samples at "
                                         f"{place.label}, not {place.count}")
                found = [self.log(bench, f"{place.point.folder}_sample_{seed}", [name])[name] for seed in seeds]
                computed = statistic(found, place.statistic)
                tolerance = SIGMA_TOLERANCE
            else:
                folder = place.point.folder + (f"_sample_{place.seed}" if place.seed else "")
                computed = self.log(bench, folder, [name])[name]
                tolerance = LOG_TOLERANCE
            if not close(computed, value.value, tolerance):
                raise DatasheetError(f"{where}: values.csv holds {value.value:.10g}, the logs give {computed:.10g}")

    def worst_samples(self, row):
        """For a sigma row, the seeds at its worst place whose value lies farthest from the mean."""
        bench, _, name = str(row.spec.get("figure", "")).partition(".")
        place = row.worst_places[0]
        seeds = self.sample_seeds(bench, place.point)
        found = [self.log(bench, f"{place.point.folder}_sample_{seed}", [name])[name] for seed in seeds]
        return [seeds[index] for index in farthest(found)]


def sampled(folder, limits, **options):
    """The staircase samples of every group that the limits sample, read by jestile.fom, with their other figures."""
    try:
        found = fom.read_run(folder, "staircase", PREFIX, FULL_SCALE, CODES, limits, **options)
    except fom.FomError as error:
        raise DatasheetError(str(error)) from None
    groups = []
    for group in found.groups:
        samples = []
        for seed in group.seeds:
            path = Path(folder) / "spec" / "staircase" / f"{group.point.folder}_sample_{seed}" / "run.log"
            try:
                currents = np.array(fom.read_log(path, PREFIX, CODES))
            except fom.FomError as error:
                raise DatasheetError(str(error)) from None
            figures = read_figures(path, WORD_FIGURES)
            check_words(figures, path)
            check_staircase(figures, currents, path)
            samples.append(Sample(seed, currents, figures))
        groups.append(Group(group.point, samples, group))
    return groups


def check_staircase(figures, currents, path):
    """The bench's own dnl_max and monotonic against those of the printed staircase."""
    printed, computed = figures["dnl_max"], float(np.abs(fom.dnl(currents)).max())
    if abs(printed - computed) > DNL_TOLERANCE:
        raise DatasheetError(f"{path}: dnl_max is {printed:.10g}, but the printed staircase gives {computed:.10g}")
    if bool(figures["monotonic"]) != bool(fom.monotonic(currents)):
        raise DatasheetError(f"{path}: monotonic is {figures['monotonic']:g}, which the printed staircase contradicts")


def check_words(figures, path):
    for name, top in WORD_TOPS.items():
        value = figures[name]
        if value != int(value) or not 0 <= value <= top:
            raise DatasheetError(f"{path}: {name} is {value:g}, not a whole number from 0 to {top}")


# project files

def port_meanings(readme):
    """The README's port table, as (names as written, expanded names, meaning)."""
    readme = Path(readme)
    if not readme.is_file():
        raise DatasheetError(f"{readme} is missing")
    lines = readme.read_text().splitlines()
    header = next((index for index, line in enumerate(lines) if cells(line) == ["Port", "Type", "Meaning"]), None)
    if header is None:
        raise DatasheetError(f"{readme} has no port table (| Port | Type | Meaning |)")
    groups = []
    for line in lines[header + 2:]:
        parts = cells(line)
        if parts is None:
            break
        if len(parts) != 3:
            raise DatasheetError(f"{readme}: cannot read the port row {line.strip()!r}")
        groups.append((parts[0], expand(parts[0], readme), parts[2]))
    return groups


def expand(text, where):
    names = []
    for part in text.split(","):
        part = part.strip()
        first, to, last = part.partition(" to ")
        if not to:
            names.append(part)
            continue
        start, end = PORT_NAME.fullmatch(first), PORT_NAME.fullmatch(last)
        if not start or not end or start[1] != end[1]:
            raise DatasheetError(f"{where}: cannot read the port range {part!r}")
        step = -1 if int(start[2]) > int(end[2]) else 1
        names += [f"{start[1]}{index}" for index in range(int(start[2]), int(end[2]) + step, step)]
    return names


def read_pins(root, variant, ports):
    path = Path(root) / "lef" / variant / f"{CELL}.lef"
    if not path.is_file():
        raise DatasheetError(f"{path} is missing")
    try:
        abstract = lef.read(path.read_text())
    except lef.LefError as error:
        raise DatasheetError(f"{path}: {error}") from None
    if abstract.macro != CELL:
        raise DatasheetError(f"{path} describes {abstract.macro}, not {CELL}")
    if set(abstract.pins) != set(ports):
        raise DatasheetError(f"{path}: the pins {sorted(set(abstract.pins) ^ set(ports))} are not both pins and ports")
    rows = []
    covered = []
    for written, names, meaning in port_meanings(Path(root) / "README.md"):
        names = [name for name in names if name in ports]
        if not names:
            continue
        roles = {(abstract.pins[name].direction, abstract.pins[name].use) for name in names}
        if len(roles) != 1:
            raise DatasheetError(f"{path}: the pins {written} differ in direction or use: {sorted(roles)}")
        direction, use = roles.pop()
        rows.append((written, direction, use, meaning))
        covered += names
    unexplained = [port for port in ports if port not in covered]
    if unexplained:
        raise DatasheetError(f"the README's port table does not explain {', '.join(unexplained)}")
    return rows


def read_variant_file(root, variant):
    path = Path(root) / "benches" / f"{variant}.spice"
    if not path.is_file():
        raise DatasheetError(f"{path} is missing, so the reference ratio of {variant} is unknown")
    text = path.read_text()
    ratios, words = RATIO.findall(text), NOMINAL_WORD.findall(text)
    if len(ratios) != 1 or len(words) != 1:
        raise DatasheetError(f"{path} must set iref_ratio and nominal_word once each")
    return number(ratios[0], str(path)), int(words[0])


def one(pattern, text, what, where):
    found = pattern.findall(text)
    if len(found) != 1:
        raise DatasheetError(f"{where} sets {what} {len(found)} times, expected once")
    return found[0]


def read_vcas(text, where):
    expression = one(VCAS, text, "vcas", where)
    choice = VCAS_CHOICE.fullmatch(expression)
    if choice:
        return number(choice[3], where), number(choice[2], where), number(choice[1], where)
    plain = re.fullmatch(rf"\{{?\s*({NUMBER})\s*\}}?", expression)
    if plain:
        return number(plain[1], where), None, None
    raise DatasheetError(f"{where}: cannot read .param vcas={expression}")


# compliance

def compliance(run, corners):
    folder = run.spec_folder / "compliance"
    if not folder.is_dir():
        raise DatasheetError(f"{folder} is missing")
    sweeps, ranges = {}, set()
    for corner in corners:
        where = folder / corner / "run.sp"
        start, stop, step = (number(text, str(where)) for text in one(SWEEP, run.deck("compliance", corner),
                                                                          "the dc sweep of vout", where))
        ranges.add((start, stop, step))
        count = round((stop - start) / SWEEP_STEP)
        volts = [round(start + SWEEP_STEP * index, 2) for index in range(count + 1)]
        names = [f"{SWEEP_PREFIX}{round(100 * volt):03d}" for volt in volts]
        figures = run.log("compliance", corner, ["change_pct"])
        printed = [name for name in names if name in figures]
        if not printed:
            raise DatasheetError(f"{folder / corner / 'run.log'} prints no sweep points ({names[0]} to {names[-1]}): "
                                 f"the compliance deck of this run predates them, so rerun the compliance bench")
        if len(printed) != len(names):
            missing = [name for name in names if name not in figures]
            raise DatasheetError(f"{folder / corner / 'run.log'} lacks the sweep points {', '.join(missing)}")
        sweeps[corner] = (volts, [figures[name] for name in names], figures["change_pct"])
    if not ranges:
        raise DatasheetError(f"{folder} holds no run at any corner")
    if len(ranges) != 1:
        raise DatasheetError(f"the compliance decks sweep different ranges: {sorted(ranges)}")
    return sweeps, ranges.pop()


# document

def fmt(value, digits=5):
    if value is None:
        return ""
    if value == 0:
        return "0"
    return f"{value:.{digits}g}"


def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return "\n".join(lines)


def code_ranges(codes):
    ranges = []
    for code in codes:
        if ranges and code == ranges[-1][1] + 1:
            ranges[-1][1] = code
        else:
            ranges.append([code, code])
    return ", ".join(f"{first}" if first == last else f"{first} to {last}" for first, last in ranges)


def sample_text(row):
    if not row.measured or row.worst_places[0].point is None:
        return ""
    if row.farthest is not None:
        return " and ".join(f"{seed}" for seed in row.farthest)
    seeds = [place.seed for place in row.worst_places if place.seed]
    if not seeds:
        return "nominal"
    if len(row.worst_places) == len(row.values) > 1:
        return f"all {len(row.values)}"
    more = len(row.worst_places) - 1
    return f"{seeds[0]}" + (f" and {more} more" if more else "")


def corner_text(row):
    if not row.measured or row.worst_places[0].point is None:
        return ""
    labels = list(dict.fromkeys(place.label for place in row.worst_places))
    return ", ".join(labels) if len(labels) <= 3 else f"{labels[0]} and {len(labels) - 1} more"


def limit_text(row):
    if row.kind is None:
        return "none"
    return f"{'at most' if row.kind == 'max' else 'at least'} {fmt(row.limit)}"


def row_line(row, label=None):
    return [label or row.name, limit_text(row), fmt(row.worst), row.unit, corner_text(row), sample_text(row),
            fmt(row.margin), row.status]


def families(rows):
    """Rows named FAMILY_wNN, gathered when a family has several codes."""
    found = {}
    for row in rows:
        match = FAMILY.fullmatch(row.name)
        if match:
            found.setdefault(match["family"], []).append((int(match["code"]), row))
    return {family: sorted(members, key=lambda member: member[0]) for family, members in found.items()
            if len(members) > 1}


def summarised(rows):
    """Table lines with each family reduced to its code of least margin."""
    gathered = families(rows)
    lines, done = [], set()
    for row in rows:
        match = FAMILY.fullmatch(row.name)
        if not match or match["family"] not in gathered:
            lines.append(row_line(row))
            continue
        family = match["family"]
        if family in done:
            continue
        done.add(family)
        members = gathered[family]
        measured = [(code, member) for code, member in members if member.measured]
        first, last = members[0][0], members[-1][0]
        label = f"{family}_w{first:02d} to w{last:02d}"
        if not measured:
            lines.append([label, limit_text(members[0][1]), "", members[0][1].unit, "", "", "", "not measured"])
            continue
        code, worst = min(measured, key=lambda member: (member[1].margin if member[1].margin is not None
                                                       else -member[1].worst))
        line = row_line(worst, label)
        line[2] = f"{fmt(worst.worst)} (code {code})"
        missed = [code for code, member in measured if member.status == "missed"]
        line[7] = f"missed at codes {code_ranges(missed)}" if missed else worst.status
        lines.append(line)
    return lines


HEADER = ["Row", "Limit", "Worst", "Unit", "Corner", "Worst sample", "Margin", "Status"]


def markdown(sheet):
    run, variant = sheet["run"], sheet["variant"]
    name = f"{CELL}-{variant}"
    out = [f"Generated by `python -m jestile.views.datasheet` from run {run}. Do not edit it by hand.", "",
           f"# {CELL}, {variant} variant", ""]

    # design
    netlists = sorted({value.netlist for row in sheet["rows"].values() for value in row.values})
    netlist = ("extracted netlists" if netlists == ["layout"] else f"netlists {', '.join(netlists)}")
    out += [f"{CELL} is a calibrated 5-bit current DAC in weak inversion for the SKY130 kit. A calibration ladder and "
            f"an output ladder share the gate net IREF, so the calibration ladder is the input side of a current "
            f"mirror and the output ladder its output side. The calibration word C sets the gain, the output word W "
            f"selects the output branches and the two-bit series trim word S sets the series factor of the output "
            f"ladder. {DESIGN.get(variant, '')}".rstrip(), "",
            f"Every figure below comes from run {run}, the signoff of {name} on the {netlist}. Output currents are "
            f"given in percent of the full scale ifs, and DNL and INL in LSB of the endpoint line, I(31)/31. The "
            f"mismatch samples are numbered by their seeds.", ""]

    # pins
    out += ["## Pins", "",
            f"Direction and use come from the committed LEF abstract of {name}, and the meaning from the port table "
            f"of the README.", "", f"Pins of {name}, run {run}.", "",
            table(["Pin", "Direction", "Use", "Meaning"], sheet["pins"]), ""]

    # conditions
    out += operating_conditions(sheet)

    # specification
    rows = list(sheet["rows"].values())
    required = [row for row in rows if not row.own and not row.stretch]
    stretch = [row for row in rows if not row.own and row.stretch]
    own = [row for row in rows if row.own]
    out += ["## Specification", "",
            "The margin is the limit minus the worst value for a row with a maximum, and the worst value minus the "
            "limit for a row with a minimum, so a missed row has a negative margin. Where signoff judges every "
            "sample, the worst sample is the one it names. For a sigma row it is the sample whose value at that code "
            "lies farthest from the mean at the worst corner. A family of rows, one a code, is given by its code of "
            "least margin, and the appendix lists every code.", "",
            f"Rows of the specification, run {run}.", "", table(HEADER, summarised(required)), "",
            "### Stretch rows", "",
            "Stretch rows gate nothing and are given as measured.", "",
            f"Stretch rows of the specification, run {run}.", "",
            table(HEADER, summarised(stretch)), "", "### Own rows", ""]
    absent = [row for row in sheet["own_rows"] if row not in sheet["rows"]]
    if own:
        out += ["These rows are the configuration's own, not the specification's.", "", f"Own rows, run {run}.", "",
                table(HEADER, summarised(own)), ""]
    if absent:
        several = len(absent) > 1
        out += [f"The configuration's own row{'s' * several} {' and '.join(absent)} {'are' if several else 'is'} "
                f"not part of run {run}.", ""]
    if not own and not absent:
        out += ["The configuration adds no rows of its own.", ""]

    # precision
    groups = sheet["groups"]
    worst = min(groups, key=lambda group: group.precision.precision.bits)
    out += ["## Precision", "",
            "The precision in bits is log2 of the full scale over the largest 6 sigma of any code, computed by "
            "`python -m jestile.fom` from the staircase samples. The worst sample is the one farthest from the mean "
            "at any code.", "",
            f"Precision of each corner and full scale, run {run}.", "",
            table(["Corner", "Samples", "Worst code", "6 sigma (% of ifs)", "Bits", "Worst sample"],
                  [[group.label, len(group.samples), group.precision.precision.worst_code,
                    f"{100 * group.precision.precision.worst_spread:.3f}", f"{group.precision.precision.bits:.2f}",
                    group.precision.worst_seed] for group in groups]), "",
            f"The least is {worst.precision.precision.bits:.2f} bits, at {worst.label}.", ""]

    # DNL
    out += ["## DNL across samples", "",
            "The DNL of each code is computed from every sample's staircase. The spread of a code is its greatest "
            "DNL over the samples minus its least, and the table gives the code of widest spread at each corner.", "",
            f"DNL across samples, run {run}.", "",
            table(["Corner", "Samples", "Largest DNL (sample)", "Widest code", "Least", "Mean", "Greatest"],
                  [dnl_line(group) for group in groups]), ""]

    # compliance
    volts, (start, stop, step) = sheet["sweep_volts"], sheet["sweep_range"]
    shown = [volt for volt in (start, sheet["output_typical"], stop) if volt in volts]
    out += ["## Output compliance", "",
            f"The compliance bench sweeps IOUT from {fmt(start)} V to {fmt(stop)} V in steps of {fmt(step)} V at full "
            f"code, with the trim and calibration words that its searches found, and prints the output every "
            f"{fmt(SWEEP_STEP)} V. The change is the output's range over the sweep in percent of the output at "
            f"{fmt(stop)} V.", "",
            f"Output at full code in percent of ifs, run {run}.", "",
            table(["Corner"] + [f"{fmt(volt)} V" for volt in shown] + ["Change (%)"],
                  [[corner] + [f"{currents[volts.index(volt)]:.3f}" for volt in shown] + [f"{change:.4f}"]
                   for corner, (_, currents, change) in sheet["sweeps"].items()]), ""]

    # plots
    out += ["## Plots", ""]
    for suffix, caption in PLOTS:
        out += [f"![{caption}, run {run}]({name}-{suffix}.png)", "", f"{caption}, run {run}.", ""]

    # appendix
    out += ["## Appendix: rows by code", ""] + appendix(rows, run)
    return "\n".join(out).rstrip() + "\n"


def appendix(rows, run):
    """A table of every code for each family, with families of the same worst values side by side."""
    tables = []
    for family, members in families(rows).items():
        key = [(code, member.worst, [place.text for place in member.worst_places]) for code, member in members]
        for entry in tables:
            if entry[0] == key:
                entry[1].append((family, members))
                break
        else:
            tables.append((key, [(family, members)]))
    out = []
    for _, gathered in tables:
        first = gathered[0][1]
        header = ["Code", "Worst", "Unit", "Corner", "Worst sample"]
        for family, members in gathered:
            header += [f"{family} margin ({limit_text(members[0][1])})", f"{family} status"]
        lines = []
        for index, (code, member) in enumerate(first):
            line = [code] + [row_line(member)[column] for column in (2, 3, 4, 5)]
            for _, members in gathered:
                line += [fmt(members[index][1].margin), members[index][1].status]
            lines.append(line)
        names = " and ".join(family for family, _ in gathered)
        out += [f"Every code of {names}, run {run}.", "", table(header, lines), ""]
    return out


PLOTS = [("staircase", "Staircase of every sample"),
         ("dnl", "DNL of every code and sample, with the band from least to greatest and the mean"),
         ("compliance", "Output at full code against the IOUT voltage"),
         ("calibration", "Calibration words found over the samples")]


def widest_code(band):
    """The code of widest DNL spread, the lowest of codes that tie to 1e-9 LSB."""
    return int(np.argmax(np.round(band.spread, 9))) + 1


def dnl_line(group):
    band = dnl_band(group.array())
    largest = np.abs(band.dnl).max(axis=1)
    sample = int(np.argmax(largest))
    code = widest_code(band)
    least, mean, greatest = band.at(code)
    return [group.label, len(group.samples), f"{largest[sample]:.3f} ({group.samples[sample].seed})", code,
            f"{least:.3f}", f"{mean:.3f}", f"{greatest:.3f}"]


def operating_conditions(sheet):
    run, corners = sheet["run"], sheet["corners"]
    typical = sheet["typical_corner"]
    supplies = [corner["vdd"] for corner in corners.values()]
    temperatures = [corner["temp"] for corner in corners.values()]
    scales = sheet["full_scales"]
    ratio = sheet["iref_ratio"]
    vcas, vcas_high, vcas_above = sheet["vcas"]
    start, stop, _ = sheet["sweep_range"]
    trim_top, cal_top = sheet["word_tops"]
    nominal = sheet["nominal_word"]
    low_high, misses = sheet["reference"]

    if low_high:
        low, high = low_high
        reference = [f"{fmt(1 + low / 100, 3)} x {fmt(ratio, 3)} ifs", f"{fmt(ratio, 3)} ifs",
                     f"{fmt(1 + high / 100, 3)} x {fmt(ratio, 3)} ifs"]
    else:
        reference = ["not met", f"{fmt(ratio, 3)} ifs", "not met"]
    vcas_text = f"{fmt(vcas)} V" + (f" ({fmt(vcas_high)} V above {fmt(vcas_above)} nA full scale)" if vcas_high else "")
    lines = [
        ["Supply (VDD)", f"{fmt(min(supplies))} V", f"{fmt(corners[typical]['vdd'])} V", f"{fmt(max(supplies))} V"],
        ["Temperature", f"{fmt(min(temperatures))} C", f"{fmt(corners[typical]['temp'])} C",
         f"{fmt(max(temperatures))} C"],
        ["Full scale (ifs)", f"{fmt(min(scales))} nA", f"{fmt(sheet['full_scale'])} nA", f"{fmt(max(scales))} nA"],
        ["Reference current (IREF)"] + reference,
        ["Output voltage (IOUT)", f"{fmt(start)} V", f"{fmt(sheet['output_typical'])} V", f"{fmt(stop)} V"],
        ["VCAS", "", vcas_text, ""],
        ["Series trim word (S)", "0", "found by the bench's search", f"{trim_top}"],
        ["Calibration word (C)", "0", f"{nominal} nominal, then found by the search", f"{cal_top}"],
    ]
    out = ["## Operating conditions", "",
           "Supply and temperature span the corners of the specification, and the full scale spans the values at "
           "which its rows are measured. The typical values are those of the typical corner and of the bench decks.",
           "", f"Operating conditions, run {run}.", "",
           table(["Condition", "Minimum", "Typical", "Maximum"], lines), "",
           f"Corners of run {run}.", "",
           table(["Corner", "Process", "Supply", "Temperature", "Resistors and capacitors"],
                 [[name, corner.get("process", ""), f"{fmt(corner['vdd'])} V", f"{fmt(corner['temp'])} C",
                   corner.get("res", "typical")] for name, corner in corners.items()]), ""]

    # reference
    nominal_text = f"ifs x {fmt(ratio, 3)}"
    if low_high:
        out += [f"The reference current is given as a fraction of the nominal reference {nominal_text}. The row "
                f"cal_range tries the reference {fmt(-low_high[0])} % below and {fmt(low_high[1])} % above it at every "
                f"corner, and the calibration search brackets the target at each of them on nominal devices. With "
                f"mismatch a sample near either end can fail to find a word (README, Conditions of use). Between these "
                f"points the range is not measured.", ""]
    else:
        out += [f"The row cal_range, which tries the reference below and above its nominal value {nominal_text}, is "
                f"not met at {', '.join(misses)}, so this run gives no reference range.", ""]
    out += [f"Words found with the reference moved, run {run}.", "",
            table(["Corner", "Reference", "Bracketed", "Trim word", "Calibration word"], sheet["reference_words"]), ""]

    # words
    out += [f"The staircase bench searches the series trim word first, at the nominal calibration word {nominal}, and "
            f"then the calibration word. The typical calibration word below is the median over the samples.", "",
            f"Words found by the searches, run {run}.", "",
            table(["Corner", "Samples", "Trim words (samples)", "Least", "Typical", "Greatest"],
                  [words_line(group) for group in sheet["groups"]]), ""]
    return out


def words_line(group):
    trims = word_counts(sample.figures["trim_word"] for sample in group.samples)
    words = [int(sample.figures["cal_word"]) for sample in group.samples]
    return [group.label, len(group.samples), ", ".join(f"{word} ({count})" for word, count in trims.items()),
            min(words), statistics.median_low(words), max(words)]


# plots

def plot(sheet, out):
    # matplotlib is the optional plot extra, so it is imported here only
    try:
        import matplotlib
    except ImportError:
        raise DatasheetError("matplotlib is missing; install the plot extra with pip install -e \".[plot]\"") from None
    matplotlib.use("Agg")
    from matplotlib import pyplot

    run, name = sheet["run"], f"{CELL}-{sheet['variant']}"
    groups = sheet["groups"]
    columns = min(3, len(groups))
    rows = math.ceil(len(groups) / columns)
    written = []

    def save(figure, suffix):
        path = Path(out) / f"{name}-{suffix}.png"
        figure.tight_layout()
        # no software version in the PNG, so that the same logs give the same bytes
        figure.savefig(path, dpi=100, metadata={"Software": None})
        pyplot.close(figure)
        written.append(path)

    def panels(title):
        figure, axes = pyplot.subplots(rows, columns, figsize=(4.2 * columns, 3.4 * rows), squeeze=False)
        figure.suptitle(f"{name}, {title}, run {run}")
        for extra in axes.flat[len(groups):]:
            extra.set_visible(False)
        return figure, axes.flat

    codes = np.arange(CODES)

    # staircase
    figure, axes = panels("staircase of every sample")
    for group, axis in zip(groups, axes):
        for sample in group.samples:
            axis.step(codes, sample.currents, where="mid", linewidth=0.6, alpha=0.6)
        axis.set_title(f"{group.label}, {len(group.samples)} samples", fontsize=9)
        axis.set_xlabel("code")
        axis.set_ylabel("output (% of ifs)")
        axis.grid(True, alpha=0.3)
    save(figure, "staircase")

    # DNL
    figure, axes = panels("DNL of every code")
    steps = codes[1:]
    for group, axis in zip(groups, axes):
        band = dnl_band(group.array())
        axis.fill_between(steps, band.least, band.greatest, color="tab:blue", alpha=0.2, label="least to greatest")
        for dnl in band.dnl:
            axis.plot(steps, dnl, ".", color="tab:blue", markersize=2, alpha=0.5)
        axis.plot(steps, band.mean, color="black", linewidth=0.8, label="mean")
        axis.set_title(f"{group.label}, {len(group.samples)} samples", fontsize=9)
        axis.set_xlabel("code")
        axis.set_ylabel("DNL (LSB)")
        axis.grid(True, alpha=0.3)
        axis.legend(fontsize=7)
    save(figure, "dnl")

    # compliance
    figure, axis = pyplot.subplots(figsize=(6, 4))
    for corner, (volts, currents, _) in sheet["sweeps"].items():
        axis.plot(volts, currents, marker=".", label=corner)
    axis.set_title(f"{name}, output at full code, run {run}")
    axis.set_xlabel("IOUT voltage (V)")
    axis.set_ylabel("output (% of ifs)")
    axis.grid(True, alpha=0.3)
    axis.legend(loc="lower right")
    save(figure, "compliance")

    # calibration words
    figure, axes = panels("calibration words found")
    for group, axis in zip(groups, axes):
        counts = word_counts(sample.figures["cal_word"] for sample in group.samples)
        axis.bar(list(counts), list(counts.values()), width=0.8)
        axis.set_title(f"{group.label}, {len(group.samples)} samples", fontsize=9)
        axis.set_xlabel("calibration word")
        axis.set_ylabel("samples")
        axis.xaxis.get_major_locator().set_params(integer=True)
        axis.yaxis.get_major_locator().set_params(integer=True)
        axis.grid(True, axis="y", alpha=0.3)
    save(figure, "calibration")
    return written


# the whole sheet

def variant_of(folder):
    match = re.fullmatch(rf"{CELL}-([\w-]+)", Path(folder).resolve().name)
    if match is None:
        raise DatasheetError(f"cannot tell the variant from the folder name {Path(folder).name!r}; "
                             f"name it {CELL}-VARIANT or give --variant")
    return match[1]


def build(folder, run_name, root=ROOT, variant=None, limits=None, config=None):
    folder, root = Path(folder), Path(root)
    if not folder.is_dir():
        raise DatasheetError(f"{folder} is missing")
    variant = variant or variant_of(folder)
    limits = Path(limits) if limits else root / "signoff" / "dac5.limits.toml"
    config = Path(config) if config else root / "signoff" / "dac5.toml"
    specification = read_specification(limits, config, variant, root)
    corners = specification.corners
    typical = [name for name, corner in corners.items() if corner.get("process") == "tt"]
    if len(typical) != 1:
        raise DatasheetError(f"{limits}: expected one corner of process tt, found {len(typical)}")
    typical = typical[0]

    # table, values and the logs behind them
    rows = read_table(folder / "spec" / "table.md", specification)
    read_values(folder / "spec" / "values.csv", rows, list(corners))
    run = Run(folder, specification)
    groups = sampled(folder, limits)
    for row in rows.values():
        settle(row, folder / "spec" / "table.md")
        run.check_row(row)
        if row.measured and row.worst_places[0].statistic:
            row.farthest = run.worst_samples(row)

    # the typical run's deck
    deck = run.deck("staircase", typical)
    where = run.spec_folder / "staircase" / typical / "run.sp"
    included = set(VARIANT_INCLUDE.findall(deck))
    if included and included != {variant}:
        raise DatasheetError(f"{where} includes the reference of {', '.join(sorted(included))}, not of {variant}")
    full_scale = number(one(FULL_SCALE_PARAM, deck, "ifs", where), str(where))
    output_typical = number(one(OUTPUT_SOURCE, deck, "the output source Vout", where), str(where))
    vcas = read_vcas(deck, where)
    ratio, nominal_word = read_variant_file(root, variant)

    # reference range
    if "cal_range" not in rows:
        raise DatasheetError("the table has no row cal_range, so the reference range is unknown")
    cal_range = rows["cal_range"]
    row_corners = cal_range.spec.get("corners", [typical])
    reference = reference_range(cal_range, row_corners)
    reference_words = []
    for value in sorted(cal_range.values, key=lambda value: (list(corners).index(value.place.point.corner),
                                                             float(dict(value.place.point.conditions)["iref_pct"]))):
        figures = run.log("staircase", value.place.point.folder, ["cal_found", "trim_word", "cal_word"])
        percent = float(dict(value.place.point.conditions)["iref_pct"])
        reference_words.append([value.place.point.corner, f"{fmt(1 + percent / 100, 3)} x nominal",
                                "yes" if figures["cal_found"] == 1 else "no", int(figures["trim_word"]),
                                int(figures["cal_word"])])

    # full scales of the rows
    scales = {full_scale}
    for spec in {**specification.locked, **specification.own}.values():
        at = spec.get("at", {})
        if "ifs" in at:
            scales.update(float(value) for value in (at["ifs"] if isinstance(at["ifs"], list) else [at["ifs"]]))

    # words from the ports
    def top(prefix):
        bits = [port for port in specification.ports if re.fullmatch(rf"{prefix}\d+", port)]
        return 2 ** len(bits) - 1

    sweeps, sweep_range = compliance(run, [corner for corner in corners
                                           if (run.spec_folder / "compliance" / corner).is_dir()])
    for value in rows["compliance"].values if "compliance" in rows else []:
        corner = value.place.point.corner
        if corner not in sweeps:
            raise DatasheetError(f"the compliance row has a value at {corner}, but the run has no compliance log there")
    volts = next(iter(sweeps.values()))[0]

    return {
        "run": run_name, "variant": variant, "rows": rows, "groups": groups, "corners": corners,
        "typical_corner": typical, "own_rows": list(specification.own),
        "pins": read_pins(root, variant, specification.ports),
        "full_scale": full_scale, "full_scales": sorted(scales), "output_typical": output_typical, "vcas": vcas,
        "iref_ratio": ratio, "nominal_word": nominal_word, "reference": reference,
        "reference_words": reference_words, "word_tops": (top("S"), top("C")),
        "sweeps": sweeps, "sweep_range": sweep_range, "sweep_volts": volts,
    }


def write(sheet, out):
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    path = out / f"{CELL}-{sheet['variant']}.md"
    path.write_text(markdown(sheet))
    return [path] + plot(sheet, out)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m jestile.views.datasheet",
                                     description="the datasheet of a dac5 variant from a signoff run")
    parser.add_argument("run_folder", help="a signoff output folder, such as build/signoff/dac5-coarse")
    parser.add_argument("--run", required=True, help="the name of the run that made the folder, such as C7")
    parser.add_argument("--out", default="doc/datasheet")
    parser.add_argument("--variant", help="the variant, if the folder is not named dac5-VARIANT")
    parser.add_argument("--root", default=ROOT, help="the project, for the README, the LEF and the bench files")
    parser.add_argument("--limits", help="the locked limits (default ROOT/signoff/dac5.limits.toml)")
    parser.add_argument("--config", help="the signoff configuration (default ROOT/signoff/dac5.toml)")
    args = parser.parse_args(argv)
    if not args.run.strip() or "\n" in args.run:
        print(f"datasheet: --run {args.run!r} must name the run on one line", file=sys.stderr)
        return 1
    try:
        sheet = build(args.run_folder, args.run, args.root, args.variant, args.limits, args.config)
        written = write(sheet, args.out)
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    for path in written:
        print(path)
    return 0


if __name__ == "__main__":
    sys.exit(main())
