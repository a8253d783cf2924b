"""Command line: python -m jestile build CONFIG [--out build] [--cell NAME]; each cell is written with its wrapper."""

import argparse
import sys

from . import config as configs
from . import kit as kits
from . import netlist
from .layout import draw, tiler, wrapper


def build(args):
    config = configs.check_geometry(configs.load(args.config))
    for cell in args.cell or list(tiler.CELLS):
        block = tiler.CELLS[cell](config)
        for placement in (block, wrapper.Wired(block)):
            gds = draw.write(placement, config.kit, f"{args.out}/gds/{placement.cell}.gds")
            spice = netlist.write(placement, config.kit, f"{args.out}/netlist/{placement.cell}.spice")
            fingers = len(block.devices())
            print(f"{placement.cell}: {fingers} fingers, {placement.area_um2():.1f} um2, {gds}, {spice}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="jestile")
    commands = parser.add_subparsers(dest="command", required=True)
    command = commands.add_parser("build", help="draw and netlist a configuration")
    command.add_argument("config")
    command.add_argument("--out", default="build")
    command.add_argument("--cell", action="append", choices=list(tiler.CELLS), help="a cell to draw (default: every cell)")
    args = parser.parse_args(argv)
    try:
        build(args)
    except (configs.ConfigError, kits.KitError, ValueError) as error:  # the tiler's, router's and wrapper's errors too
        print(f"jestile: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
