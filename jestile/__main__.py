"""Command line: python -m jestile build CONFIG [--out build] [--cell NAME]."""

import argparse
import sys

from . import config as configs
from . import kit as kits
from . import netlist
from .layout import draw, tiler


def build(args):
    config = configs.check_geometry(configs.load(args.config))
    for cell in args.cell or list(tiler.CELLS):
        placement = tiler.CELLS[cell](config)
        gds = draw.write(placement, config.kit, f"{args.out}/gds/{placement.cell}.gds")
        spice = netlist.write(placement, config.kit, f"{args.out}/netlist/{placement.cell}.spice")
        print(f"{placement.cell}: {len(placement.devices())} fingers, {placement.area_um2():.1f} um2, {gds}, {spice}")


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
    except (configs.ConfigError, kits.KitError, ValueError) as error:  # the tiler's and router's errors too
        print(f"jestile: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
