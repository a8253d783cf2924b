"""The ladder model fed with the W and L of the extracted dac5, against the nominal staircases that signoff measured."""

import argparse
import dataclasses
import functools
import os
import re
import shutil
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .. import fom, ladder, sizing, spice

BITS = 5
PREFIX = "out_"
GATE = "IREF"
LIMIT = 0.1                # LSB
WORKERS = 2                # ngspice runs of the law at a time, one thread each
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
HEADER = re.compile(r"^\* run at (\w+), [\d.]+ V, (-?[\d.]+) C\b")
TEMPERATURE = re.compile(r"(?m)^\.temp\s+(-?[\d.]+)\s*$")
LAW = re.compile(r"(?m)^Vlaw\s+law\s+0\s+(\S+)\s*$")
TRIM = re.compile(r"(?m)^\.param\s+trim\s*=\s*(\S+)\s*$")
S_PIN = re.compile(r"(?i)sb?\d+")
DAC5 = re.compile(r"(?im)^x\S*\s+(.*?)\s+dac5\s*$")
OPTION = re.compile(rf"{PREFIX}o(\d+)([a-z]*)")
TRIM_PARTS = "ab"             # option node suffix of each trim bit, LSB first
TRIM_FROM = "tt"              # the nominal run whose deck the proof runs again with every trim finger on
TRIM_HELD = 3
RUN_TIMEOUT = 300             # s
SETTINGS = Path("spice") / ".spiceinit"   # signoff's ngspice settings in its run folder
INCLUDE = re.compile(r'(?im)^\.include\s+"?([^"\s]+)"?\s*$')
FET_PARAMETERS = re.compile(r'(?im)^\.include\s+"?\S*?parameters_fet_(\w+)\.spice"?\s*$')
CORNER_FILES = re.compile(r'(?im)^\.include\s+"?\S*?/corners/(\w+)(?:\.spice|/\S+)"?\s*$')
FULL_SCALE = 100.0            # percent, the unit of iout_wNN
PLANTED = {"pair_cut_dnl": 1.0}    # least measured fall of the step from 3 to 4, LSB
WITHIN = 0.5                  # LSB, the largest |DNL| that the series table asks of the best setting
FULL_SCALES = {10: "tt_ifs_10", 100: "tt", 300: "tt_ifs_300", 1000: "tt_ifs_1000"}


class ProofError(ValueError):
    pass


@dataclass
class Nominal:
    """One nominal staircase run of the bench: where it ran and what the model needs from it."""
    name: str
    process: str
    temperature: float
    law_high: bool
    gate: float
    drains: dict          # branch drain name -> voltage
    word: int
    staircase: np.ndarray  # percent of the full scale
    trim: int = None      # the trim word that the bench kept; None for a cell without the series trim

    def conducting(self):
        """Suffixes of the option fingers that conduct in this run ("" for the option finger switched by LAW)."""
        if self.trim is None:
            return frozenset({""}) if self.law_high else frozenset()
        return frozenset(part for bit, part in enumerate(TRIM_PARTS) if self.trim >> bit & 1)


@dataclass
class Comparison:
    run: Nominal
    predicted: np.ndarray
    difference: float      # LSB, the largest at any code
    measured_step: float   # the step from code 3 to 4, endpoint LSB
    predicted_step: float


def read_output(path):
    """Fingers of the output ladder on the gate net, from an extracted or netlister netlist, with the option node
    and its suffix of each option finger (None for the others)."""
    try:
        devices = ladder.read_netlist(path, gate=GATE)
    except ladder.ModelError as error:
        raise ProofError(str(error)) from None
    found = []
    for device in devices:
        ends = (device.drain, device.source)
        if not all(end == "VSS" or end.startswith(PREFIX) for end in ends):
            continue
        options = [OPTION.fullmatch(end) for end in ends if OPTION.fullmatch(end)]
        if options and (options[0][2] not in ("",) + tuple(TRIM_PARTS) or len(options) > 1):
            raise ProofError(f"{path}: a finger between {device.source} and {device.drain} is no option finger "
                             f"that the proof knows (out_oK, or out_oKa and out_oKb of the trim word)")
        found.append((device, options[0] if options else None))
    if not found:
        raise ProofError(f"{path} has no finger of the output ladder ({PREFIX}* nets on the gate {GATE})")
    lengths = {device.length for device, _ in found}
    if len(lengths) != 1:
        raise ProofError(f"{path}: the output ladder's fingers have lengths {sorted(lengths)}, not one")
    return found


def option_parts(path):
    """Suffixes of the option fingers that the netlist holds: "" for the cell whose option LAW switches, and the
    trim parts for the cell with the series trim."""
    parts = {option[2] for _, option in read_output(path) if option}
    if "" in parts and len(parts) > 1:
        raise ProofError(f"{path} holds option fingers switched by LAW beside the trim fingers of the output ladder")
    return frozenset(parts)


def output_devices(path, conducting=frozenset()):
    """Fingers of the output ladder, with their W and L. Each option finger whose suffix is in conducting has its
    own node taken as the upper ladder node, through its switch; every other option finger carries nothing, its
    switch being off (LAW low) or its drain tied to its source (trim bit low)."""
    found = []
    for device, option in read_output(path):
        if option is None:
            found.append(device)
            continue
        if option[2] not in conducting:
            continue
        node, upper = option[0], f"{PREFIX}n{int(option[1]) + 1}"
        rename = {node: upper}
        found.append(ladder.LadderDevice(rename.get(device.drain, device.drain), device.gate,
                                         rename.get(device.source, device.source), device.width, device.length))
    return found


def printed(text, name, where):
    values = re.findall(rf"(?m)^{name} = (\S+)\s*$", text)
    if len(values) != 1:
        raise ProofError(f"{where}: {name} is printed {len(values)} times")
    if not re.fullmatch(fom.NUMBER, values[0]):
        raise ProofError(f"{where}: {name} = {values[0]!r} is not a number as ngspice prints it")
    return float(values[0])


def read_process(deck, source):
    """The process of a deck, from the kit's transistor parameters that it includes. The first line and the other
    corner files must name the same one."""
    header = HEADER.match(source.splitlines()[0] if source else "")
    if header is None:
        raise ProofError(f"{deck}: the first line does not say where the run was made")
    named = header.group(1).lower()
    if named not in PROCESSES:
        raise ProofError(f"{deck}: there is no law for the process {named!r}")
    found = sorted({name.lower() for name in FET_PARAMETERS.findall(source)})
    if len(found) != 1:
        listed = f" ({', '.join(found)})" if found else ""
        raise ProofError(f"{deck}: includes the kit's transistor parameters of {len(found)} process corners{listed}, "
                         f"not one")
    process = found[0]
    others = sorted({name.lower() for name in CORNER_FILES.findall(source)} - {process})
    if others:
        raise ProofError(f"{deck}: includes the corner files of {', '.join(others)} beside the transistor parameters "
                         f"of {process}")
    if process != named:
        raise ProofError(f"{deck}: the first line says {named}, but the deck includes the {process} corner")
    return process


def checked_staircase(log):
    """The 32 currents of a log, through the strict reader of fom, in percent of the full scale."""
    try:
        staircase = np.array(fom.read_log(log, "iout_w", 2 ** BITS))
    except fom.FomError as error:
        raise ProofError(str(error)) from None
    last = f"iout_w{2 ** BITS - 1:02d}"
    factor = fom.FULL_SCALE_FACTOR
    if not FULL_SCALE / factor <= staircase[-1] <= FULL_SCALE * factor:
        raise ProofError(f"{log}: {last} = {staircase[-1]:g} % of the full scale, more than a factor of {factor} "
                         f"from {FULL_SCALE:g} %")
    floor = -fom.NEGATIVE_FLOOR * FULL_SCALE
    below = np.flatnonzero(staircase < floor)
    if below.size:
        code = int(below[0])
        raise ProofError(f"{log}: iout_w{code:02d} = {staircase[code]:g} % of the full scale, below zero by more "
                         f"than {-floor:g} %")
    return staircase


def trim_pins(deck, source):
    """The S and SB nets of the deck's dac5; none on the cell without the series trim. The cell's port names are
    the bench's net names (s1, sb0), which is how an old deck is told from a trimmed one."""
    instances = DAC5.findall(source)
    if len(instances) != 1:
        raise ProofError(f"{deck} instantiates dac5 {len(instances)} times, not once")
    nets = [net for net in instances[0].split() if "=" not in net]
    return [net for net in nets if S_PIN.fullmatch(net)]


def read_trim(text, where, pins, deck):
    """The trim word that a trimmed deck's log prints, None for a deck without S pins."""
    count = len(re.findall(r"(?m)^trim_word = ", text))
    if not pins:
        if count:
            raise ProofError(f"{where} prints trim_word, but {deck} drives no S pins")
        return None
    if not count:
        raise ProofError(f"{where} prints no trim_word, but {deck} drives the trim pins {' '.join(pins)}")
    word = printed(text, "trim_word", where)
    bits = sum(1 for net in pins if not net.lower().startswith("sb"))
    if word not in range(2 ** bits):
        raise ProofError(f"{where}: trim_word = {word:g} is not a trim word from 0 to {2 ** bits - 1}")
    return int(word)


def read_nominal(folder):
    """The figures of one nominal run folder of the staircase bench."""
    folder = Path(folder)
    log, deck = folder / "run.log", folder / "run.sp"
    if not log.is_file() or not deck.is_file():
        raise ProofError(f"{folder} holds no nominal run (run.log and run.sp)")
    text, source = log.read_text(errors="replace"), deck.read_text(errors="replace")
    process = read_process(deck, source)
    temperature = TEMPERATURE.search(source)
    law = LAW.search(source)
    if temperature is None or law is None:
        raise ProofError(f"{deck}: no .temp line or no Vlaw source")
    law_value = law.group(1)
    if law_value not in ("0", "{vdd}"):
        raise ProofError(f"{deck}: LAW is driven to {law_value!r}, neither low nor high")
    staircase = checked_staircase(log)
    where = str(log)
    gate = printed(text, "gate_v", where)
    voltages = {"gate_v": gate, "drain_vt": printed(text, "drain_vt", where)}
    voltages.update({f"drain_v{bit}": printed(text, f"drain_v{bit}", where) for bit in reversed(range(BITS))})
    for name, value in voltages.items():
        if value <= 0:
            raise ProofError(f"{where}: {name} = {value:g} V, not above ground")
    word = printed(text, "cal_word", where)
    if word not in range(2 ** BITS):
        raise ProofError(f"{where}: cal_word = {word:g} is not a calibration word from 0 to {2 ** BITS - 1}")
    trim = read_trim(text, where, trim_pins(deck, source), deck)
    drains = {f"{PREFIX}dt": voltages["drain_vt"]}
    drains.update({f"{PREFIX}d{bit}": voltages[f"drain_v{bit}"] for bit in range(BITS)})
    return Nominal(folder.name, process, float(temperature.group(1)), law_value != "0", gate, drains, int(word),
                   staircase, trim)


def nominal_runs(run):
    """Every nominal run of the staircase bench in a signoff run folder (those not named CORNER_sample_N)."""
    folder = Path(run) / "spec" / "staircase"
    if not folder.is_dir():
        raise ProofError(f"{folder} is missing; is {run} a signoff run or a fault's run folder?")
    found = [entry for entry in sorted(folder.iterdir()) if entry.is_dir() and "_sample_" not in entry.name]
    if not found:
        raise ProofError(f"{folder} holds no nominal run of the staircase bench")
    return found


@functools.lru_cache(maxsize=None)
def measured_law(widths, length, gate, process, temperature):
    return ladder.measure(list(widths), length, gate, corner=process, temperature=temperature)


def law_for(devices, nominal):
    widths = tuple(sorted({device.width for device in devices}))
    return measured_law(widths, devices[0].length, nominal.gate, nominal.process, nominal.temperature)


def step(staircase, code=3):
    """The step from code to code + 1 in endpoint LSB (1 in an ideal staircase)."""
    return float(fom.dnl(staircase)[code]) + 1


def compare(devices, nominal, law=None):
    law = law or law_for(devices, nominal)
    predicted, _ = ladder.predict(devices, law, BITS, nominal.drains, prefix=PREFIX)
    return Comparison(nominal, predicted, ladder.lsb_error(predicted, nominal.staircase),
                      step(nominal.staircase), step(predicted))


# the run with every trim finger on

def trim_deck(folder, settings, work, word=TRIM_HELD):
    """The nominal deck of folder with the trim word held at word. Signoff's ngspice settings and the files that
    the deck includes from its own folder are copied to work, and every other include must be where the deck says."""
    folder, settings, work = Path(folder), Path(settings), Path(work)
    deck = folder / "run.sp"
    if not deck.is_file():
        raise ProofError(f"{folder} holds no nominal deck run.sp")
    if not settings.is_file():
        raise ProofError(f"{settings} is missing, so the trim run cannot use signoff's ngspice settings")
    source = deck.read_text(errors="replace")
    if not trim_pins(deck, source):
        raise ProofError(f"{deck} drives no S pins, so it cannot make the trim run")
    found = TRIM.findall(source)
    if len(found) != 1:
        raise ProofError(f"{deck} sets the parameter trim {len(found)} times, not once")
    work.mkdir(parents=True, exist_ok=True)
    shutil.copy(settings, work / ".spiceinit")
    for name in INCLUDE.findall(source):
        path = Path(name)
        found = path if path.is_absolute() else folder / path
        if not found.is_file():
            raise ProofError(f"{deck} includes {name}, which is missing")
        if not path.is_absolute():
            (work / path).parent.mkdir(parents=True, exist_ok=True)
            shutil.copy(found, work / path)
    return TRIM.sub(f".param trim={word}", source)


def run_deck(deck, folder):
    """Run a deck in ngspice with the folder's .spiceinit and log what it prints in the order printed, as signoff
    logs a run."""
    for tool in ("ngspice", "stdbuf"):
        if shutil.which(tool) is None:
            raise ProofError(f"{tool} is not installed")
    (folder / "run.sp").write_text(deck)
    # HOME is the run folder, so that no personal .spiceinit can take the place of signoff's.
    environment = dict(os.environ, OMP_NUM_THREADS="1", HOME=str(folder))
    try:
        with open(folder / "run.log", "w") as log:
            result = subprocess.run(["stdbuf", "-oL", "ngspice", "-b", "run.sp"], cwd=folder, stdout=log,
                                    stderr=subprocess.STDOUT, env=environment, timeout=RUN_TIMEOUT)
    except subprocess.TimeoutExpired:
        raise ProofError(f"ngspice did not finish within {RUN_TIMEOUT} s in {folder}") from None
    if result.returncode != 0:
        raise ProofError(f"ngspice exited with {result.returncode} in {folder}")


def trim_run(folder, settings, work=None, word=TRIM_HELD):
    """Run the nominal deck of folder again with the trim word held, so that its trim fingers conduct, and read it.

    Without work the run goes in a new temporary folder, which is removed after a clean read and kept otherwise."""
    folder = Path(folder)
    scratch = Path(work) if work else Path(tempfile.mkdtemp(prefix="jestile_trim_"))
    run_deck(trim_deck(folder, settings, scratch, word), scratch)
    nominal = read_nominal(scratch)
    if nominal.trim != word:
        raise ProofError(f"{scratch / 'run.log'}: trim_word = {nominal.trim}, but the deck holds the word at {word}")
    if not work:
        shutil.rmtree(scratch)
    return dataclasses.replace(nominal, name=f"{folder.name}_trim_{word}")


def prove(netlist, run, names=None, trimmed_run=False):
    """Compare the model with every nominal staircase of the run, or with the named ones. With trimmed_run the tt
    run is made again with every trim finger on and compared as well."""
    folders = nominal_runs(run)
    known = {folder.name: folder for folder in folders}
    if names:
        missing = [name for name in names if name not in known]
        if missing:
            raise ProofError(f"{run} has no nominal run {', '.join(missing)}")
        folders = [known[name] for name in names]
    parts = option_parts(netlist)
    trimmed = set(parts) == set(TRIM_PARTS)
    if parts and not trimmed and parts != {""}:
        raise ProofError(f"{netlist} holds the trim fingers {', '.join(sorted(parts))} only, not "
                         f"{', '.join(TRIM_PARTS)}")
    if trimmed_run and not trimmed:
        raise ProofError(f"{netlist} has no trim fingers on the output ladder, so there is no trim run to make")
    if trimmed_run and TRIM_FROM not in known:
        raise ProofError(f"{run} has no nominal run {TRIM_FROM} to make the trim run from")
    runs = [read_nominal(folder) for folder in folders]
    for nominal in runs:
        if trimmed != (nominal.trim is not None):
            cell = "with" if trimmed else "without"
            deck = "prints no trim word" if nominal.trim is None else f"keeps trim word {nominal.trim}"
            raise ProofError(f"{netlist} is the cell {cell} the series trim, but the nominal run {nominal.name} "
                             f"{deck}")

    @functools.lru_cache(maxsize=None)
    def devices(conducting):
        return output_devices(netlist, conducting)

    def check(nominal):
        return compare(devices(nominal.conducting()), nominal)

    # the trim run is the longest job, so it starts first and is listed last
    jobs = [functools.partial(check, nominal) for nominal in runs]
    if trimmed_run:
        jobs.insert(0, lambda: check(trim_run(known[TRIM_FROM], Path(run) / SETTINGS)))
    with ThreadPoolExecutor(WORKERS) as pool:
        results = list(pool.map(lambda job: job(), jobs))
    return results[1:] + results[:1] if trimmed_run else results


def worst(results):
    """The comparison with the largest difference; the first of equals."""
    if not results:
        raise ProofError("no comparison to judge")
    return max(results, key=lambda result: result.difference)


# the planted fault

@dataclass
class Move:
    """How far a fault moved the step from 3 to 4 in one nominal run, in LSB."""
    name: str
    measured: float
    predicted: float
    fall: float        # the least fall that the fault must show measured


def planted(fault):
    if fault not in PLANTED:
        raise ProofError(f"there is no planted move for the fault {fault}; the proof knows {', '.join(PLANTED)}")
    return PLANTED[fault]


def fault_moves(results, clean, fault):
    """The move of each faulty run from the faultless run of the same name."""
    fall = planted(fault)
    by_name = {result.run.name: result for result in clean}
    moves = []
    for result in results:
        faultless = by_name.get(result.run.name)
        if faultless is None:
            raise ProofError(f"the faultless run has no nominal run {result.run.name} to set the fault against")
        moves.append(Move(result.run.name, result.measured_step - faultless.measured_step,
                          result.predicted_step - faultless.predicted_step, fall))
    return moves


def failures(results, limit, moves=()):
    """Why the proof fails, empty when it holds."""
    found = worst(results)
    reasons = []
    if found.difference > limit:
        reasons.append(f"{found.run.name} is {found.difference:.4f} LSB from the model")
    for move in moves:
        if move.measured > -move.fall:
            reasons.append(f"{move.name}: the step from 3 to 4 moves by {move.measured:+.3f} LSB measured, short of "
                           f"the planted fall of at least {move.fall:g} LSB")
        if abs(move.measured - move.predicted) > limit:
            reasons.append(f"{move.name}: the model moves the step {abs(move.measured - move.predicted):.4f} LSB "
                           f"away from the measured move")
    return reasons


def report(results, netlist, limit=LIMIT, clean=None, fault=None):
    """The comparison of each run; with clean comparisons of a faultless run, how far the fault moved the step."""
    lines = [f"ladder model from the W and L of {netlist} against the nominal staircases; endpoint LSB",
             "| Run | LAW | Trim word | Word | Gate (V) | Largest difference | Step 3 to 4, measured | "
             "Step 3 to 4, model |",
             "|---|---|---|---|---|---|---|---|"]
    for result in results:
        run = result.run
        trim = "-" if run.trim is None else run.trim
        lines.append(f"| {run.name} | {'high' if run.law_high else 'low'} | {trim} | {run.word} | {run.gate:.4f} | "
                     f"{result.difference:.4f} | {result.measured_step:+.3f} | {result.predicted_step:+.3f} |")
    moves = fault_moves(results, clean, fault) if clean is not None else []
    for move in moves:
        lines.append(f"{move.name}: the fault moves the step from 3 to 4 by {move.measured:+.3f} LSB measured and "
                     f"{move.predicted:+.3f} LSB in the model, {abs(move.measured - move.predicted):.4f} LSB apart, "
                     f"against a planted fall of at least {move.fall:g} LSB")
    found = worst(results)
    verdict = "holds" if found.difference <= limit else "fails"
    lines.append(f"largest difference {found.difference:.4f} LSB in {found.run.name}: {verdict} at {limit} LSB")
    if clean is not None:
        reasons = failures(results, limit, moves)
        lines += [f"fails: {reason}" for reason in reasons]
        lines.append(f"fault {fault} against the faultless run: {'fails' if reasons else 'holds'}")
    return "\n".join(lines)


# the series settings under both source laws

def trim_fingers(path):
    """Fingers of the output ladder with every trim finger off, and the trim fingers of each part with their own
    node taken as the upper ladder node."""
    parts = option_parts(path)
    if set(parts) != set(TRIM_PARTS):
        raise ProofError(f"{path} has no trim fingers {' and '.join(TRIM_PARTS)} on the output ladder")
    fixed = output_devices(path)
    trims = {}
    for part in TRIM_PARTS:
        joined = list(output_devices(path, frozenset({part})))
        for device in fixed:
            joined.remove(device)
        trims[part] = joined
    return fixed, trims


def with_setting(fixed, trims, setting):
    devices = list(fixed)
    for bit, part in enumerate(TRIM_PARTS):
        if setting >> bit & 1:
            devices += trims[part]
    return devices


def series_factor(devices):
    """Width of each series element over that of two termination units, the same for every element."""
    termination = sum(device.width for device in devices if f"{PREFIX}dt" in (device.drain, device.source))
    nodes = ["VSS"] + [f"{PREFIX}n{k}" for k in range(2, BITS + 1)]
    elements = [sum(device.width for device in devices if {device.drain, device.source} == {low, high})
                for low, high in zip(nodes, nodes[1:])]
    if termination <= 0 or min(elements) <= 0:
        raise ProofError("the output ladder has no termination unit or a series element without fingers")
    if max(elements) - min(elements) > 1e-6 * max(elements):
        widths = ", ".join(f"{width:g}" for width in elements)
        raise ProofError(f"the series elements are {widths} um wide, not one width, so they have no one factor")
    return elements[0] / (2 * termination)


def long_device_dnl(devices):
    """DNL under the long-device law, where every finger conducts in proportion to its width whatever the
    inversion level, so the split is that of a linear ladder of conductances."""
    try:
        return ladder.linear_split_dnl(devices, BITS, PREFIX)
    except ladder.ModelError as error:
        raise ProofError(str(error)) from None


@dataclass
class Setting:
    full_scale: int
    setting: int          # the trim word, bit 0 switching the a fingers and bit 1 the b fingers
    factor: float
    kit_dnl: float        # largest |DNL|, LSB
    kit_msb: float        # DNL of the step from 15 to 16
    long_dnl: float
    long_msb: float
    kept: int = None      # the trim word that the bench kept at this full scale


def series_table(netlist, run):
    """DNL of every trim setting at each full scale, under the kit's law and the long-device law."""
    fixed, trims = trim_fingers(netlist)
    folders = {folder.name: folder for folder in nominal_runs(run)}
    missing = [name for name in FULL_SCALES.values() if name not in folders]
    if missing:
        raise ProofError(f"{run} has no nominal run {', '.join(missing)}")
    nominals = {}
    for full_scale, name in FULL_SCALES.items():
        nominals[full_scale] = read_nominal(folders[name])
        if nominals[full_scale].trim is None:
            raise ProofError(f"the nominal run {name} prints no trim word, so it was not made on the trimmed cell")

    # Each setting gets the law of its own widths, as the proof's comparison does: the law takes its drain law from
    # the narrowest width, and the 0.64 um finger's would move the other settings' steps.
    jobs = [(full_scale, setting) for full_scale in FULL_SCALES for setting in range(2 ** len(TRIM_PARTS))]
    with ThreadPoolExecutor(WORKERS) as pool:
        laws = list(pool.map(lambda job: law_for(with_setting(fixed, trims, job[1]), nominals[job[0]]), jobs))
    msb = 2 ** (BITS - 1) - 1
    rows = []
    for (full_scale, setting), law in zip(jobs, laws):
        nominal = nominals[full_scale]
        devices = with_setting(fixed, trims, setting)
        kit = fom.dnl(ladder.predict(devices, law, BITS, nominal.drains, prefix=PREFIX)[0])
        long = long_device_dnl(devices)
        rows.append(Setting(full_scale, setting, series_factor(devices), float(np.max(np.abs(kit))),
                            float(kit[msb]), float(np.max(np.abs(long))), float(long[msb]), nominal.trim))
    return rows


def largest(row, law):
    return row.kit_dnl if law == "kit" else row.long_dnl


def best(rows, law):
    """The setting with the least largest |DNL| at each full scale under one law; the lower setting of equals."""
    chosen = {}
    for row in rows:
        held = chosen.get(row.full_scale)
        if held is None or (largest(row, law), row.setting) < (largest(held, law), held.setting):
            chosen[row.full_scale] = row
    return chosen


def out_of_reach(rows, limit=WITHIN):
    """Full scale and law of every pair whose best setting is further than limit from a straight staircase."""
    return [(scale, law) for law in ("kit", "long") for scale, row in sorted(best(rows, law).items())
            if largest(row, law) > limit]


def series_report(rows, netlist, limit=WITHIN):
    lines = [f"trim settings of the output ladder of {netlist}: largest |DNL| and the step from 15 to 16, LSB",
             "| Full scale (nA) | Setting | Series factor | Kit's law: largest | Kit's law: 15 to 16 | "
             "Long-device law: largest | Long-device law: 15 to 16 |",
             "|---|---|---|---|---|---|---|"]
    for row in rows:
        lines.append(f"| {row.full_scale} | {row.setting:02b} | {row.factor:.3f} | {row.kit_dnl:.3f} | "
                     f"{row.kit_msb:+.3f} | {row.long_dnl:.3f} | {row.long_msb:+.3f} |")
    kit, long = best(rows, "kit"), best(rows, "long")
    lines += ["", "| Full scale (nA) | Kept by the bench | Kit's law: best | Largest | Long-device law: best | "
              "Largest |", "|---|---|---|---|---|---|"]
    for scale in sorted(kit):
        lines.append(f"| {scale} | {kit[scale].kept:02b} | {kit[scale].setting:02b} | {kit[scale].kit_dnl:.3f} | "
                     f"{long[scale].setting:02b} | {long[scale].long_dnl:.3f} |")
    missed = out_of_reach(rows, limit)
    names = {"kit": "the kit's law", "long": "the long-device law"}
    if missed:
        places = ", ".join(f"{scale} nA under {names[law]}" for scale, law in missed)
        lines.append(f"no setting within {limit:g} LSB at {places}")
    else:
        lines.append(f"every full scale has a setting within {limit:g} LSB under both laws")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m jestile.study.proof",
                                     description="the ladder model from the extracted netlist against signoff's staircases")
    parser.add_argument("run", help="a signoff run folder, such as build/signoff/dac5-coarse")
    parser.add_argument("--fault", help="compare the run of this fault's patched copy instead (such as pair_cut_dnl)")
    parser.add_argument("--netlist", help="the netlist to read W and L from (default: the run's extracted dac5)")
    parser.add_argument("--only", action="append", help="a nominal run folder to compare (default: all of them)")
    parser.add_argument("--limit", type=float, default=LIMIT, help="largest difference allowed, LSB")
    parser.add_argument("--series-table", action="store_true",
                        help="print the table of the trim settings instead; exits with 1 when a full scale has no "
                             f"setting within {WITHIN} LSB under either law")
    parser.add_argument("--no-trim-run", dest="trimmed_run", action="store_false",
                        help=f"leave out the run that the proof makes from the tt run with trim={TRIM_HELD} (always "
                             "left out with --fault)")
    args = parser.parse_args(argv)
    run = Path(args.run) / "faults" / args.fault / "run" if args.fault else Path(args.run)
    netlist = Path(args.netlist) if args.netlist else run / "netlists" / "dac5.spice"
    try:
        if args.fault:
            planted(args.fault)
        if not netlist.is_file():
            raise ProofError(f"no netlist at {netlist}")
        if args.series_table:
            rows = series_table(netlist, run)
            print(series_report(rows, netlist))
            return 1 if out_of_reach(rows) else 0
        results = prove(netlist, run, args.only, trimmed_run=args.trimmed_run and not args.fault)
        clean, moves = None, ()
        if args.fault:
            names = [result.run.name for result in results]
            clean = prove(Path(args.run) / "netlists" / "dac5.spice", Path(args.run), names)
            moves = fault_moves(results, clean, args.fault)
        print(report(results, netlist, args.limit, clean, args.fault))
    except (ProofError, ladder.ModelError, sizing.SizingError, spice.SpiceError, fom.FomError, OSError) as error:
        print(f"proof: {error}", file=sys.stderr)
        return 1
    return 1 if failures(results, args.limit, moves) else 0


if __name__ == "__main__":
    sys.exit(main())
