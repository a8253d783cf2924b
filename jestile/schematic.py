"""xschem schematics of the digi-MOS and dac5, typed from the circuit description rather than from the tiler."""

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path
from string import ascii_lowercase

from . import config as configs
from . import kit as kits

NFET = "sky130_fd_pr/nfet_01v8.sym"
LABEL = "devices/lab_pin.sym"
PORT_SYMBOLS = {"in": "devices/ipin.sym", "out": "devices/opin.sym", "inout": "devices/iopin.sym"}
XSCHEM_VERSION = "v {xschem version=3.4.7 file_version=1.2}"

# pin offsets of the kit's nfet_01v8.sym
PINS = {"drain": (20, -30), "gate": (-20, 0), "source": (20, 30), "bulk": (20, 0)}

COLUMN = 320
ROW = 140
BLOCK_GAP = 160
PORT_PITCH = 30
TITLE_SIZE = 0.6


@dataclass(frozen=True)
class Device:
    name: str
    drain: str
    gate: str
    source: str
    width: float   # um, all fingers
    length: float  # um
    fingers: int = 1


@dataclass(frozen=True)
class Ladder:
    title: str
    rows: tuple    # rows of devices, top to bottom


@dataclass(frozen=True)
class Cell:
    name: str
    ports: tuple   # (name, direction)
    ladders: tuple


def _number(value):
    return f"{value:.4f}".rstrip("0").rstrip(".")


def ladder(config, unit, option_width, bits, gate, prefix, selected, termination, words, title, trim=()):
    """One W-2W ladder with its series options, cascodes and steering switches.

    words maps each switched branch to its (selected, dump) gates; a branch without one feeds selected directly.
    trim holds the (width, select, deselect) of each trim finger, LSB first, in place of the LAW option.
    """
    def node(k):
        return "VSS" if k == 1 else f"{prefix}n{k}"

    name = f"M{prefix}"
    length = unit.length
    series_width = 2 * config.series_factor * unit.width
    element_fingers = config.sized_geometry.element_fingers
    cascode, switch = config.cascode, config.switch

    series, options, joins, idle = [], [], [], []
    for k in range(1, bits):
        series.append(Device(f"{name}series{k}", node(k + 1), gate, node(k), series_width, length, element_fingers))
        if not trim:
            options.append(Device(f"{name}option{k}", f"{prefix}o{k}", gate, node(k), option_width, length))
            joins.append(Device(f"{name}law{k}", node(k + 1), "LAW", f"{prefix}o{k}", switch.width, switch.length))
            continue

        # An off trim finger has its drain switched to its own source, so it carries nothing.
        for index, (width, on, off) in enumerate(trim):
            part = ascii_lowercase[index]
            drain = f"{prefix}o{k}{part}"
            options.append(Device(f"{name}option{k}{part}", drain, gate, node(k), width, length))
            joins.append(Device(f"{name}trim{k}{part}", node(k + 1), on, drain, switch.width, switch.length))
            idle.append(Device(f"{name}trim_off{k}{part}", node(k), off, drain, switch.width, switch.length))

    shunts, cascodes, select, dump = [], [], [], []
    for branch in reversed(range(bits)):
        drain = f"{prefix}d{branch}"
        shunts.append(Device(f"{name}shunt{branch}", drain, gate, node(bits - branch), unit.width, length,
                             unit.fingers))
        width = cascode.width * 2 ** branch
        if branch not in words:
            cascodes.append(Device(f"{name}cascode{branch}", selected, "VCAS", drain, width, cascode.length))
            continue
        common = f"{prefix}s{branch}"
        on, off = words[branch]
        cascodes.append(Device(f"{name}cascode{branch}", common, "VCAS", drain, width, cascode.length))
        select.append(Device(f"{name}select{branch}", selected, on, common, switch.width, switch.length))
        dump.append(Device(f"{name}dump{branch}", "DUMP", off, common, switch.width, switch.length))

    shunts.append(Device(f"{name}termination", f"{prefix}dt", gate, node(bits), unit.width, length, unit.fingers))
    cascodes.append(Device(f"{name}termination_cascode", termination, "VCAS", f"{prefix}dt", cascode.width,
                           cascode.length))
    rows = (series, options, joins, idle, shunts, cascodes, select, dump)
    return Ladder(title, tuple(tuple(row) for row in rows if row))


def bit_gates(on, off, bits):
    return {bit: (f"{on}{bit}", f"{off}{bit}") for bit in range(bits)}


def digimos(config):
    bits = config.bits
    output = ladder(config, config.unit, config.option_width, bits, "G", "", "D", "T", bit_gates("B", "BB", bits),
                    "digi-MOS ladder")
    ports = ([("D", "out"), ("DUMP", "inout"), ("T", "out"), ("G", "in"), ("VCAS", "in"), ("VSS", "inout")]
             + [(f"B{bit}", "in") for bit in reversed(range(bits))]
             + [(f"BB{bit}", "in") for bit in reversed(range(bits))] + [("LAW", "in")])
    return Cell("digimos5", tuple(ports), (output,))


def dac(config):
    bits = config.bits
    if config.calibration is None:
        raise configs.ConfigError(f"{config.source}: dac5 needs a [calibration] table")
    calibration = config.calibration
    trim = tuple((width, f"S{bit}", f"SB{bit}") for bit, width in enumerate(config.trim_widths))
    output = ladder(config, config.unit, config.option_width, bits, "IREF", "out_", "IOUT", "DUMP",
                    bit_gates("W", "WB", bits), "output ladder", trim)

    # Fine-trim: the extra MSB branch feeds IREF for good and the termination goes to DUMP.
    fine = calibration.bits > bits
    reference = ladder(config, calibration.unit, config.calibration_option_width, calibration.bits, "IREF", "cal_",
                       "IREF", "DUMP" if fine else "IREF", bit_gates("C", "CB", bits),
                       "calibration ladder, fine-trim" if fine else "calibration ladder")
    ports = ([("IREF", "in"), ("IOUT", "out"), ("DUMP", "inout"), ("VCAS", "in"), ("VSS", "inout"), ("LAW", "in")]
             + [(f"{name}{bit}", "in") for name in ("S", "SB") for bit in reversed(range(len(trim)))]
             + [(f"{name}{bit}", "in") for name in ("W", "WB", "C", "CB") for bit in reversed(range(bits))])
    return Cell("dac5", tuple(ports), (output, reference))


CELLS = {"digimos5": digimos, "dac5": dac}


def file_name(cell, config):
    return f"{cell.name}.sch" if config.name == "coarse" else f"{cell.name}_{config.name.replace('-', '_')}.sch"


def _label(x, y, net, flip, index):
    return f"C {{{LABEL}}} {x} {y} 0 {flip} {{name=l{index} lab={net}}}"


def text(cell, config):
    lines = [f"# Generated by python -m jestile.schematic from {config.source}; do not edit",
             XSCHEM_VERSION, "G {}", "K {}", "V {}", "S {}", "E {}"]

    # ports in subcircuit order
    for index, (name, direction) in enumerate(cell.ports, start=1):
        lines.append(f"C {{{PORT_SYMBOLS[direction]}}} {-2 * COLUMN} {index * PORT_PITCH} 0 0 "
                     f"{{name=p{index} lab={name}}}")

    labels = 0
    top = 0
    for block in cell.ladders:
        lines.append(f"T {{{block.title}}} 0 {top} 0 0 {TITLE_SIZE} {TITLE_SIZE} {{}}")
        for row, devices in enumerate(block.rows):
            y = top + (row + 1) * ROW
            for column, device in enumerate(devices):
                x = column * COLUMN
                lines.append(f"C {{{NFET}}} {x} {y} 0 0 {{name={device.name} L={_number(device.length)} "
                             f"W={_number(device.width)} nf={device.fingers} mult=1 model=nfet_01v8 spiceprefix=X}}")
                for pin, net in (("drain", device.drain), ("gate", device.gate), ("source", device.source),
                                 ("bulk", "VSS")):
                    dx, dy = PINS[pin]
                    labels += 1
                    lines.append(_label(x + dx, y + dy, net, 0 if pin == "gate" else 1, labels))
        top += len(block.rows) * ROW + BLOCK_GAP
    return "\n".join(lines) + "\n"


def write(config, out, cells=None):
    written = []
    for name in cells or CELLS:
        cell = CELLS[name](config)
        path = Path(out) / file_name(cell, config)
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text(cell, config))
        written.append(path)
    return written


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m jestile.schematic",
                                     description="xschem schematics of a configuration's cells")
    parser.add_argument("config")
    parser.add_argument("--out", default="schematics")
    parser.add_argument("--cell", action="append", choices=list(CELLS), help="a cell to write (default: every cell)")
    args = parser.parse_args(argv)
    try:
        config = configs.check_geometry(configs.load(args.config))
        for path in write(config, args.out, args.cell):
            print(path)
    except (configs.ConfigError, kits.KitError) as error:
        print(f"jestile.schematic: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
