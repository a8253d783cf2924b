"""The ladder model fed with the W and L of the extracted dac5, against the nominal staircases that signoff measured."""

import argparse
import re
import sys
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
NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")
OPTION_STEPS = (0, 1, 2, 3)   # thirds of the drawn option finger, the settings of a two-bit series trim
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


@dataclass
class Comparison:
    run: Nominal
    predicted: np.ndarray
    difference: float      # LSB, the largest at any code
    measured_step: float   # the step from code 3 to 4, endpoint LSB
    predicted_step: float


def output_devices(path, law_high=False):
    """Fingers of the output ladder on the gate net, with their W and L, from an extracted or netlister netlist.

    With LAW high each option finger's own node is the upper ladder node, through its switch; with LAW low its
    switch is off and the finger carries nothing."""
    try:
        devices = ladder.read_netlist(path, gate=GATE)
    except ladder.ModelError as error:
        raise ProofError(str(error)) from None
    found = []
    for device in devices:
        ends = (device.drain, device.source)
        if not all(end == "VSS" or end.startswith(PREFIX) for end in ends):
            continue
        options = [end for end in ends if re.fullmatch(rf"{PREFIX}o\d+", end)]
        if options and not law_high:
            continue
        if options:
            bit = int(options[0][len(PREFIX) + 1:])
            rename = {options[0]: f"{PREFIX}n{bit + 1}"}
            device = ladder.LadderDevice(rename.get(device.drain, device.drain), device.gate,
                                         rename.get(device.source, device.source), device.width, device.length)
        found.append(device)
    if not found:
        raise ProofError(f"{path} has no finger of the output ladder ({PREFIX}* nets on the gate {GATE})")
    lengths = {device.length for device in found}
    if len(lengths) != 1:
        raise ProofError(f"{path}: the output ladder's fingers have lengths {sorted(lengths)}, not one")
    return found


def printed(text, name, where):
    values = re.findall(rf"(?m)^{name} = (\S+)\s*$", text)
    if len(values) != 1:
        raise ProofError(f"{where}: {name} is printed {len(values)} times")
    if not re.fullmatch(NUMBER, values[0]):
        raise ProofError(f"{where}: {name} = {values[0]!r} is not a number")
    return float(values[0])


def read_nominal(folder):
    """The figures of one nominal run folder of the staircase bench."""
    folder = Path(folder)
    log, deck = folder / "run.log", folder / "run.sp"
    if not log.is_file() or not deck.is_file():
        raise ProofError(f"{folder} holds no nominal run (run.log and run.sp)")
    text, source = log.read_text(errors="replace"), deck.read_text(errors="replace")
    header = HEADER.match(source.splitlines()[0] if source else "")
    if header is None:
        raise ProofError(f"{deck}: the first line does not say where the run was made")
    process = header.group(1).lower()
    if process not in PROCESSES:
        raise ProofError(f"{deck}: there is no law for the process {process!r}")
    temperature = TEMPERATURE.search(source)
    law = LAW.search(source)
    if temperature is None or law is None:
        raise ProofError(f"{deck}: no .temp line or no Vlaw source")
    law_value = law.group(1)
    if law_value not in ("0", "{vdd}"):
        raise ProofError(f"{deck}: LAW is driven to {law_value!r}, neither low nor high")
    where = str(log)
    drains = {f"{PREFIX}dt": printed(text, "drain_vt", where)}
    drains.update({f"{PREFIX}d{bit}": printed(text, f"drain_v{bit}", where) for bit in range(BITS)})
    staircase = np.array([printed(text, f"iout_w{code:02d}", where) for code in range(2 ** BITS)])
    return Nominal(folder.name, process, float(temperature.group(1)), law_value != "0", printed(text, "gate_v", where),
                   drains, int(printed(text, "cal_word", where)), staircase)


def nominal_runs(run):
    """Every nominal run of the staircase bench in a signoff run folder (those not named CORNER_sample_N)."""
    folder = Path(run) / "spec" / "staircase"
    if not folder.is_dir():
        raise ProofError(f"{folder} is missing; is {run} a signoff run or a fault's run folder?")
    found = [entry for entry in sorted(folder.iterdir()) if entry.is_dir() and "_sample_" not in entry.name]
    if not found:
        raise ProofError(f"{folder} holds no nominal run of the staircase bench")
    return found


def law_for(devices, nominal, keep=None):
    widths = sorted({device.width for device in devices})
    return ladder.measure(widths, devices[0].length, nominal.gate, corner=nominal.process,
                          temperature=nominal.temperature, keep=keep)


def step(staircase, code=3):
    """The step from code to code + 1 in endpoint LSB (1 in an ideal staircase)."""
    return float(fom.dnl(staircase)[code]) + 1


def compare(devices, nominal, law=None):
    law = law or law_for(devices, nominal)
    predicted, _ = ladder.predict(devices, law, BITS, nominal.drains, prefix=PREFIX)
    return Comparison(nominal, predicted, ladder.lsb_error(predicted, nominal.staircase),
                      step(nominal.staircase), step(predicted))


def prove(netlist, run, names=None):
    """Compare the model with every nominal staircase of the run, or with the named ones."""
    folders = nominal_runs(run)
    if names:
        known = {folder.name: folder for folder in folders}
        missing = [name for name in names if name not in known]
        if missing:
            raise ProofError(f"{run} has no nominal run {', '.join(missing)}")
        folders = [known[name] for name in names]
    runs = [read_nominal(folder) for folder in folders]
    with ThreadPoolExecutor(WORKERS) as pool:
        return list(pool.map(lambda nominal: compare(output_devices(netlist, nominal.law_high), nominal), runs))


def worst(results):
    """The comparison with the largest difference; the first of equals."""
    if not results:
        raise ProofError("no comparison to judge")
    return max(results, key=lambda result: result.difference)


def report(results, netlist, limit=LIMIT, clean=None):
    """The comparison of each run; with clean comparisons of a faultless run, how far the fault moved the step."""
    lines = [f"ladder model from the W and L of {netlist} against the nominal staircases; endpoint LSB",
             "| Run | Law | Word | Gate (V) | Largest difference | Step 3 to 4, measured | Step 3 to 4, model |",
             "|---|---|---|---|---|---|---|"]
    for result in results:
        run = result.run
        lines.append(f"| {run.name} | {'high' if run.law_high else 'low'} | {run.word} | {run.gate:.4f} | "
                     f"{result.difference:.4f} | {result.measured_step:+.3f} | {result.predicted_step:+.3f} |")
    if clean:
        by_name = {result.run.name: result for result in clean}
        for result in results:
            faultless = by_name.get(result.run.name)
            if faultless is None:
                raise ProofError(f"the faultless run has no nominal run {result.run.name} to set the fault against")
            measured = result.measured_step - faultless.measured_step
            predicted = result.predicted_step - faultless.predicted_step
            lines.append(f"{result.run.name}: the fault moves the step from 3 to 4 by {measured:+.3f} LSB measured and "
                         f"{predicted:+.3f} LSB in the model, {abs(measured - predicted):.4f} LSB apart")
    found = worst(results)
    verdict = "holds" if found.difference <= limit else "fails"
    lines.append(f"largest difference {found.difference:.4f} LSB in {found.run.name}: {verdict} at {limit} LSB")
    return "\n".join(lines)


# the series settings under both source laws

def option_fingers(path):
    """Fingers of the output ladder with their option node renamed to the upper ladder node, and the rest."""
    switched = output_devices(path, law_high=True)
    fixed = output_devices(path, law_high=False)
    remaining = list(fixed)
    options = []
    for device in switched:
        if device in remaining:
            remaining.remove(device)
        else:
            options.append(device)
    return fixed, options


def with_options(fixed, options, step):
    if step == 0:
        return list(fixed)
    scaled = [ladder.LadderDevice(d.drain, d.gate, d.source, round(d.width * step / 3, 4), d.length) for d in options]
    return list(fixed) + scaled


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
    step: int
    factor: float
    kit_dnl: float        # largest |DNL|, LSB
    kit_msb: float        # DNL of the step from 15 to 16
    long_dnl: float
    long_msb: float


def series_table(netlist, run, factor):
    """DNL of every series setting at each full scale, under the kit's law and the long-device law."""
    fixed, options = option_fingers(netlist)
    if not options:
        raise ProofError(f"{netlist} has no option finger on the output ladder")
    folders = {folder.name: folder for folder in nominal_runs(run)}
    missing = [name for name in FULL_SCALES.values() if name not in folders]
    if missing:
        raise ProofError(f"{run} has no nominal run {', '.join(missing)}")
    msb = 2 ** (BITS - 1) - 1
    rows = []
    for full_scale, name in FULL_SCALES.items():
        nominal = read_nominal(folders[name])
        widths = sorted({d.width for step in OPTION_STEPS for d in with_options(fixed, options, step)})
        law = ladder.measure(widths, fixed[0].length, nominal.gate, corner=nominal.process,
                             temperature=nominal.temperature)
        for step in OPTION_STEPS:
            devices = with_options(fixed, options, step)
            kit = fom.dnl(ladder.predict(devices, law, BITS, nominal.drains, prefix=PREFIX)[0])
            long = long_device_dnl(devices)
            rows.append(Setting(full_scale, step, factor + (1 - factor) * step / 3, float(np.max(np.abs(kit))),
                                float(kit[msb]), float(np.max(np.abs(long))), float(long[msb])))
    return rows


def best(rows, law):
    """The setting with the least largest |DNL| at each full scale under one law; the lower step of equals."""
    chosen = {}
    for row in rows:
        value = row.kit_dnl if law == "kit" else row.long_dnl
        held = chosen.get(row.full_scale)
        if held is None or value < (held.kit_dnl if law == "kit" else held.long_dnl):
            chosen[row.full_scale] = row
    return chosen


def series_report(rows, netlist):
    lines = [f"series settings of the output ladder of {netlist}: largest |DNL| and the step from 15 to 16, LSB",
             "| Full scale (nA) | Setting | Series factor | Kit's law: largest | Kit's law: 15 to 16 | "
             "Long-device law: largest | Long-device law: 15 to 16 |",
             "|---|---|---|---|---|---|---|"]
    for row in rows:
        lines.append(f"| {row.full_scale} | {row.step:02b} | {row.factor:.3f} | {row.kit_dnl:.3f} | {row.kit_msb:+.3f} | "
                     f"{row.long_dnl:.3f} | {row.long_msb:+.3f} |")
    for law, title in (("kit", "kit's law"), ("long", "long-device law")):
        picks = best(rows, law)
        text = ", ".join(f"{scale} nA: {row.step:02b} ({(row.kit_dnl if law == 'kit' else row.long_dnl):.3f} LSB)"
                         for scale, row in sorted(picks.items()))
        lines.append(f"best under the {title}: {text}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m jestile.study.proof",
                                     description="the ladder model from the extracted netlist against signoff's staircases")
    parser.add_argument("run", help="a signoff run folder, such as build/signoff/dac5-coarse")
    parser.add_argument("--fault", help="compare the run of this fault's patched copy instead (such as pair_cut_dnl)")
    parser.add_argument("--netlist", help="the netlist to read W and L from (default: the run's extracted dac5)")
    parser.add_argument("--only", action="append", help="a nominal run folder to compare (default: all of them)")
    parser.add_argument("--limit", type=float, default=LIMIT, help="largest difference allowed, LSB")
    parser.add_argument("--series-table", action="store_true", help="print the series settings table instead")
    parser.add_argument("--series-factor", type=float, default=0.84)
    args = parser.parse_args(argv)
    run = Path(args.run) / "faults" / args.fault / "run" if args.fault else Path(args.run)
    netlist = Path(args.netlist) if args.netlist else run / "netlists" / "dac5.spice"
    try:
        if not netlist.is_file():
            raise ProofError(f"no netlist at {netlist}")
        if args.series_table:
            print(series_report(series_table(netlist, run, args.series_factor), netlist))
            return 0
        results = prove(netlist, run, args.only)
        clean = None
        if args.fault:
            names = [result.run.name for result in results]
            clean = prove(Path(args.run) / "netlists" / "dac5.spice", Path(args.run), names)
        print(report(results, netlist, args.limit, clean))
        if clean:
            moved = max(abs((result.measured_step - faultless.measured_step)
                            - (result.predicted_step - faultless.predicted_step))
                        for result, faultless in zip(results, clean))
            if moved > args.limit:
                return 1
    except (ProofError, ladder.ModelError, sizing.SizingError, spice.SpiceError) as error:
        print(f"proof: {error}", file=sys.stderr)
        return 1
    return 0 if worst(results).difference <= args.limit else 1


if __name__ == "__main__":
    sys.exit(main())
