"""Command line of sawless-sizer."""

import argparse
import sys

from . import design, layout, magic, netlist, placement

CELLS = ("ota_pair", "ota_ca")


def _netlist(args):
    point = design.load(args.design)
    for path in netlist.write(point, args.design, args.out):
        print(f"netlist: wrote {path}")


def _layout(args):
    point = design.load(args.design)
    cells = args.cell or list(CELLS)
    for cell in cells:
        if cell == "ota_pair":
            sketch, _ = layout.draw_pair(point["ota_pair"], args.design, args.build)
        else:
            sketch, _ = layout.draw_ca(point["ota_ca"], args.design, args.build)
        gds = layout.write_cell(sketch, args.build, args.gds)
        print(f"layout: wrote {gds}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="sawless-sizer", description="Sizes and draws receiver base-band blocks on IHP SG13G2.")
    commands = parser.add_subparsers(dest="command", required=True)

    command = commands.add_parser("netlist", help="write the SPICE netlists of the cells")
    command.add_argument("design", nargs="?", default="designs/rauch_2m.toml")
    command.add_argument("--out", default="views")
    command.set_defaults(run=_netlist)

    command = commands.add_parser("layout", help="write the Magic Tcl of the cells and build their GDS")
    command.add_argument("design", nargs="?", default="designs/rauch_2m.toml")
    command.add_argument("--cell", action="append", choices=CELLS)
    command.add_argument("--build", default="build/layout")
    command.add_argument("--gds", default="build/gds")
    command.set_defaults(run=_layout)

    args = parser.parse_args(argv)
    try:
        args.run(args)
    except (design.DesignError, placement.PlacementError, magic.MagicError) as error:
        print(f"sawless-sizer: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
