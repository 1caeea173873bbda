"""Command line of sawless-sizer."""

import argparse
import os
import sys
from pathlib import Path

from . import design, layout, magic, netlist, placement, runner, tables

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


def _tables(args):
    grid = tables.load_grid(args.grid) if args.grid else tables.Grid()
    written, size = tables.build(grid, args.out, args.jobs)
    print(f"tables: wrote {len(written)} files, {size / 1e6:.1f} MB, into {args.out}")

    # summary of the small tables
    from .lookup import Tables
    found = Tables(args.out)
    for device in grid.devices:
        coefficients = found.pelgrom(device)
        print(f"tables: {device} Avt = {coefficients['avt'] * 1e3:.2f} mV um, "
              f"Abeta = {coefficients['abeta'] * 100:.3f} % um, "
              f"{coefficients['samples']} samples per size, seeds {coefficients['seeds']}")
    for corner in grid.passive_corners:
        for temperature in grid.passive_temperatures:
            values = found.passive(corner, temperature)
            print(f"tables: {corner} {temperature:g} C rppd {values['rsh']:.1f} ohm/sq, "
                  f"cap_cmim {values['carea'] * 1e15:.4f} fF/um2")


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

    command = commands.add_parser("tables", help="build the gm/ID tables, mismatch and passive factors with ngspice")
    command.add_argument("--out", default="build/tables")
    command.add_argument("--jobs", type=int, default=os.cpu_count() or 1, help="ngspice runs at a time")
    command.add_argument("--grid", type=Path, help="TOML file that overrides the default grid")
    command.set_defaults(run=_tables)

    args = parser.parse_args(argv)
    try:
        args.run(args)
    except (design.DesignError, placement.PlacementError, magic.MagicError, runner.RunError,
            tables.TableError) as error:
        print(f"sawless-sizer: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
