"""Compares a cell's xschem schematic with the netlister's SPICE in netgen."""

import argparse
import os
import re
import shutil
import subprocess
import sys
import tempfile
from dataclasses import dataclass
from pathlib import Path

from . import kit as kits

MATCH, MISMATCH, CANNOT_RUN = 0, 1, 2
TIMEOUT = 120  # s, for each tool run
FET = re.compile(r"^sky130_fd_pr__[np]fet_\w+$")
FINAL = re.compile(r"^Final result:\s*(.*)$", re.MULTILINE)
UNIQUE = "Circuits match uniquely."
# report phrases that overrule a unique match
FAULTS = ("property errors", "do not match", "**mismatch**", "failed pin matching", "are not equivalent")


class ParityError(ValueError):
    pass


@dataclass(frozen=True)
class Result:
    cell: str
    faults: tuple      # why the circuits differ; empty on a match
    dummies: tuple     # fingers with source and drain on one net, left out of each side
    report: Path

    @property
    def matched(self):
        return not self.faults


def _tool(name):
    path = shutil.which(name)
    if path is None:
        raise ParityError(f"{name} is not installed (not found on PATH)")
    return path


def kit_file(kit, relative):
    path = kit.root() / relative
    if not path.is_file():
        raise ParityError(f"the kit has no {relative} under {kit.root()}")
    return path


def _run(command, cwd, env=None):
    try:
        return subprocess.run(command, cwd=cwd, env=env, capture_output=True, text=True, timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        raise ParityError(f"{Path(command[0]).name} ran for more than {TIMEOUT} s") from None
    except OSError as error:
        raise ParityError(f"{Path(command[0]).name} cannot be started: {error}") from None


def export(schematic, cell, work, kit):
    """The schematic's netlist as a subcircuit named cell, in work."""
    schematic = Path(schematic)
    if not schematic.is_file():
        raise ParityError(f"no schematic at {schematic}")
    xschem = _tool("xschem")
    rcfile = kit_file(kit, "libs.tech/xschem/xschemrc")

    # xschem names the top subcircuit after the file, and without a ~/.xschem it can exit 1 with no netlist.
    work = Path(work)
    home = work / "home"
    (home / ".xschem").mkdir(parents=True, exist_ok=True)
    source = work / "schematic" / f"{cell}.sch"
    source.parent.mkdir(parents=True, exist_ok=True)
    shutil.copyfile(schematic, source)
    netlist = work / f"{cell}.xschem.spice"
    env = dict(os.environ, HOME=str(home), PDK_ROOT=str(kit.root().parent))

    done = _run([xschem, "-n", "-s", "-q", "-x", "--rcfile", str(rcfile),
                 "--tcl", "set undo_type memory; set lvs_netlist 1",
                 "-o", str(work), "-N", netlist.name, str(source)], work, env)
    if done.returncode != 0:
        raise ParityError(f"xschem exited with status {done.returncode} on {schematic}: "
                          f"{(done.stderr or done.stdout).strip()[-400:] or 'no message'}")
    if not netlist.is_file():
        raise ParityError(f"xschem wrote no netlist for {schematic}")
    return netlist


def subcircuit(path, cell=None):
    """Name, ports and body lines of the first .subckt, or of the one named cell, with continuation lines joined."""
    path = Path(path)
    if not path.is_file():
        raise ParityError(f"no netlist at {path}")
    try:
        text = path.read_text()
    except UnicodeDecodeError:
        raise ParityError(f"{path} is not a text netlist") from None
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        elif line and not line.startswith("*"):
            lines.append(line)

    ports, body = None, []
    for line in lines:
        words = line.split()
        if ports is None:
            if words[0].lower() == ".subckt" and len(words) > 1 and (cell is None or words[1] == cell):
                cell, ports = words[1], [word for word in words[2:] if "=" not in word]
            continue
        if words[0].lower() == ".ends":
            return cell, ports, body
        body.append(line)
    if ports is None:
        raise ParityError(f"{path} holds no .subckt {cell}" if cell else f"{path} holds no .subckt")
    raise ParityError(f"{path}: .subckt {cell} has no .ends")


def without_dummies(path, cell, out):
    """Write the subcircuit without its fingers whose source and drain are one net; return its ports and that count."""
    cell, ports, body = subcircuit(path, cell)
    kept, dummies = [], 0
    for line in body:
        words = line.split()
        nets = [word for word in words[1:] if "=" not in word]
        if words[0][0] not in "XxMm" or len(nets) != 5 or not FET.search(nets[4]):
            raise ParityError(f"{path}: '{line}' is not a transistor of the kit with drain, gate, source and bulk")
        if nets[0] == nets[2]:
            dummies += 1
            continue
        kept.append(line)
    Path(out).write_text("\n".join([f".subckt {cell} {' '.join(ports)}", *kept, f".ends {cell}", ""]))
    return ports, dummies


def verdict(text):
    """The faults in a netgen report, none on a unique match; ParityError when the report has no final result."""
    results = FINAL.findall(text)
    if not results:
        raise ParityError("the netgen report has no final result")
    faults = []
    final = results[-1].strip()
    if final != UNIQUE:
        faults.append(f"netgen: {final or 'the final result is empty'}")
    lowered = text.lower()
    for phrase in FAULTS:
        if phrase in lowered:
            faults.append(f"netgen's report says '{phrase}'")
    return faults


def compare(first, second, cell=None, work=None, kit=None):
    """first is a schematic (.sch) or a SPICE netlist, second the netlister's SPICE; cell defaults to second's."""
    kit = kit or kits.load("sky130A")
    if cell is None:
        cell = subcircuit(second)[0]
    if work is None:
        with tempfile.TemporaryDirectory(prefix="parity-") as folder:
            return compare(first, second, cell, folder, kit)
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    if Path(first).suffix == ".sch":
        first = export(first, cell, work, kit)

    # netgen merges the row-end dummies of one net but keeps them, and the schematic cannot draw them, since the net
    # a row end faces is a placement fact; fingers with source and drain on one net are left out of both sides.
    left, right = work / "first.spice", work / "second.spice"
    first_ports, first_dummies = without_dummies(first, cell, left)
    second_ports, second_dummies = without_dummies(second, cell, right)
    netgen = _tool("netgen")
    setup = kit_file(kit, f"libs.tech/netgen/{kit.name}_setup.tcl")
    report = work / "netgen.txt"
    done = _run([netgen, "-batch", "lvs", f"{left.name} {cell}", f"{right.name} {cell}", str(setup), report.name],
                work)
    if not report.is_file():
        raise ParityError(f"netgen wrote no report (status {done.returncode}): "
                          f"{(done.stdout + done.stderr).strip()[-400:] or 'no message'}")
    faults = verdict(report.read_text(errors="replace"))

    # netgen pairs the top-level pins by name, but benches instantiate the cell by position
    if first_ports != second_ports:
        faults.append(f"the port order differs: {' '.join(first_ports)} against {' '.join(second_ports)}")
    return Result(cell, tuple(faults), (first_dummies, second_dummies), report)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m jestile.parity",
                                     description="compare a schematic's netlist with the netlister's in netgen")
    parser.add_argument("schematic", help="an xschem schematic (.sch) or a SPICE netlist")
    parser.add_argument("netlist", help="the netlister's SPICE netlist")
    parser.add_argument("--cell", help="subcircuit name (default: the netlist's first .subckt)")
    parser.add_argument("--kit", default="sky130A")
    parser.add_argument("--keep", help="a folder to keep the netlists and netgen's report in")
    try:
        args = parser.parse_args(argv)
    except SystemExit:
        return CANNOT_RUN

    # A comparison that cannot run must never read as a mismatch, so it has its own status.
    try:
        result = compare(args.schematic, args.netlist, args.cell, args.keep, kits.load(args.kit))
    except (ParityError, kits.KitError) as error:
        print(f"parity: cannot run: {error}", file=sys.stderr)
        return CANNOT_RUN
    dummies = f"{result.dummies[0]} and {result.dummies[1]} dummy fingers left out"
    if result.faults:
        print(f"parity: {result.cell}: {args.schematic} and {args.netlist} differ ({dummies})")
        for fault in result.faults:
            print(f"  {fault}")
        if args.keep:
            print(f"  netgen's report: {result.report}")
        return MISMATCH
    print(f"parity: {result.cell}: {args.schematic} matches {args.netlist} uniquely ({dummies})")
    return MATCH


if __name__ == "__main__":
    sys.exit(main())
