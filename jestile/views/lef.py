"""The LEF abstract of a drawn cell, written by Magic's lef write and checked against the cell's port list."""

import argparse
import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

from .. import config as configs
from .. import kit as kits
from ..layout import ring_check, tiler

ROOT = Path(__file__).resolve().parent.parent.parent
SCRIPT = ROOT / "lef" / "lef.tcl"
TIMEOUT = 300  # s
PIN = re.compile(r"^\s*PIN\s+(\S+)\s*$", re.MULTILINE)
MACRO = re.compile(r"^\s*MACRO\s+(\S+)\s*$", re.MULTILINE)


class LefError(ValueError):
    pass


def labelled(gds, cell, kit):
    """Texts on the met3 label layer of the cell's top level."""
    try:
        layout, top = ring_check.read(gds, cell)
    except ring_check.RingError as error:
        raise LefError(f"{error}; build the layout first with make layout") from None
    index = layout.find_layer(*kit.layer("met3.label"))
    if index is None:
        return set()
    return {shape.text.string for shape in top.shapes(index).each() if shape.is_text()}


def pins(text):
    return PIN.findall(text)


def check(text, cell, ports):
    """Refuse a LEF that is not of the cell or lacks a pin of its port list."""
    macros = MACRO.findall(text)
    if macros != [cell]:
        raise LefError(f"the LEF describes {', '.join(macros) or 'no macro'}, not {cell}")
    found = pins(text)
    missing = [port for port in ports if port not in found]
    if missing:
        raise LefError(f"Magic wrote no pin for {', '.join(missing)} of {cell}")
    extra = [name for name in found if name not in ports]
    if extra:
        raise LefError(f"the LEF of {cell} has pins that are not ports: {', '.join(extra)}")


def write(gds, cell, ports, out, kit):
    labels = labelled(gds, cell, kit)
    unlabelled = [port for port in ports if port not in labels]
    if unlabelled:
        raise LefError(f"{cell} has no met3 pin label for {', '.join(unlabelled)} in {gds}")
    magic = shutil.which("magic")
    if magic is None:
        raise LefError("magic is not installed (not found on PATH)")
    rcfile = kit.root() / "libs.tech" / "magic" / f"{kit.name}.magicrc"
    if not rcfile.is_file():
        raise LefError(f"the kit has no Magic start-up file at {rcfile}")
    if not SCRIPT.is_file():
        raise LefError(f"the LEF script is missing at {SCRIPT}")

    out = Path(out).resolve()
    out.parent.mkdir(parents=True, exist_ok=True)
    if out.exists():
        out.unlink()
    with tempfile.TemporaryDirectory(prefix="jestile_lef_") as work:
        run = Path(work) / "run.tcl"
        run.write_text(f"set gds {{{Path(gds).resolve()}}}\nset cell {cell}\nset out {{{out}}}\nsource {{{SCRIPT}}}\n")
        environment = dict(os.environ, HOME=work)
        try:
            result = subprocess.run([magic, "-dnull", "-noconsole", "-rcfile", str(rcfile), str(run)], cwd=work,
                                    capture_output=True, text=True, timeout=TIMEOUT, env=environment)
        except subprocess.TimeoutExpired:
            raise LefError(f"magic ran for more than {TIMEOUT} s") from None
    if result.returncode != 0 or not out.is_file():
        last = (result.stdout + result.stderr).strip().splitlines()[-3:]
        raise LefError(f"magic wrote no LEF for {cell} (exit {result.returncode}): {' / '.join(last)}")
    check(out.read_text(), cell, ports)
    return out


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m jestile.views.lef", description="LEF abstract of a drawn cell")
    parser.add_argument("config")
    parser.add_argument("gds")
    parser.add_argument("--cell", required=True, choices=list(tiler.CELLS))
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)
    try:
        config = configs.load(args.config)
        placement = tiler.CELLS[args.cell](config)
        path = write(args.gds, placement.cell, placement.ports, args.out, config.kit)
    except (configs.ConfigError, kits.KitError, LefError, ValueError) as error:
        print(f"lef: {error}", file=sys.stderr)
        return 1
    print(f"lef: {placement.cell}: {len(placement.ports)} pins in {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
