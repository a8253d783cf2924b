"""Runs plain ngspice decks in their own folders and reads what they print."""

import os
import re
import shutil
import subprocess
import tempfile
from pathlib import Path

from . import kit as kits

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
PRINTED = re.compile(rf"^\s*([A-Za-z_][\w.()\[\]]*)\s*=\s*({NUMBER})\s*$")


class SpiceError(RuntimeError):
    pass


def library(corner, kit=None):
    """The .lib line of the kit's combined models for a process corner (tt, ss, ff, sf, fs, or NAME_mm)."""
    kit = kit or kits.load("sky130A")
    path = kit.root() / kit.model_library
    if not path.is_file():
        raise SpiceError(f"the kit's model library is missing at {path}")
    return f".lib {path} {corner}"


def execute(deck, folder, timeout=600):
    """Run one deck in the given folder and return what ngspice printed; any error or checkvalid warning fails."""
    if shutil.which("ngspice") is None:
        raise SpiceError("ngspice is not installed")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(deck)
    # HOME points at the run folder so that a personal .spiceinit cannot change the models' behaviour.
    environment = dict(os.environ, OMP_NUM_THREADS="1", HOME=str(folder))
    try:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                                timeout=timeout, env=environment)
    except subprocess.TimeoutExpired:
        raise SpiceError(f"ngspice did not finish within {timeout} s in {folder}") from None
    output = result.stdout + result.stderr
    (folder / "run.log").write_text(output)
    errors = [line.strip() for line in output.splitlines()
              if re.match(r"\s*error\b", line, re.IGNORECASE) or "simulation(s) aborted" in line]
    warnings = [line.strip() for line in output.splitlines() if line.startswith("Warning from checkvalid")]
    if result.returncode != 0 or errors or warnings:
        reason = (errors + warnings + [f"exit status {result.returncode}"])[0]
        raise SpiceError(f"ngspice failed in {folder}: {reason}")
    return output


def run(deck, timeout=600, keep=None, tables=None):
    """Run one deck; return (printed values by name, tables by file name).

    tables maps each wrdata file that the deck writes to its number of columns. The run goes in the folder keep,
    which stays, or in a new temporary folder, which is removed after a clean run and kept after a failure.
    """
    folder = Path(keep) if keep else Path(tempfile.mkdtemp(prefix="jestile_spice_"))
    values = printed(execute(deck, folder, timeout))
    read = {name: table(folder / name, columns) for name, columns in (tables or {}).items()}
    if not keep:
        shutil.rmtree(folder)
    return values, read


def printed(log):
    values = {}
    for line in log.splitlines():
        match = PRINTED.match(line)
        if match:
            values[match.group(1)] = float(match.group(2))
    return values


def table(path, columns):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise SpiceError(f"ngspice wrote no table at {path}")
    rows = []
    for number, line in enumerate(path.read_text().splitlines()[1:], start=2):
        fields = line.split()
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise SpiceError(f"{path}:{number}: unparsed line {line!r}") from None
        if len(values) != columns:
            raise SpiceError(f"{path}:{number}: {len(values)} columns, expected {columns}")
        rows.append(values)
    if not rows:
        raise SpiceError(f"{path} holds no rows")
    return [list(column) for column in zip(*rows)]
