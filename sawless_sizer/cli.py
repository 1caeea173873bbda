"""Command line of sawless-sizer."""

import argparse
import csv
import json
import os
import sys
import time
from pathlib import Path

from . import (bench, characterise, compare, corners, design, layout, magic, netlist, pending, placement, runner,
               sizing, tablebuild, tables, wiring)
from .lookup import Tables

CELLS = ("ota_pair", "ota_ca", "ota_bias", "ota_cmfb", "ota_core", "ahuja_ota", "rauch_net")


def _netlist(args):
    point = design.load_point(args.design)
    for path in netlist.write(point, args.design, args.out):
        print(f"netlist: wrote {path}")


def _layout(args):
    point = design.load_point(args.design)
    cells = args.cell or list(CELLS)
    for cell in cells:
        if cell == "ota_pair":
            sketch, _ = layout.draw_pair(point["ota_pair"], args.design, args.build)
        elif cell == "ota_ca":
            sketch, _ = layout.draw_ca(point["ota_ca"], args.design, args.build)
        elif cell == "ota_bias":
            sketch, _ = layout.draw_bias(point["bias"], args.design, args.build)
        elif cell == "ota_core":
            sketch, _ = layout.draw_core(point, args.design, args.build)
        elif cell == "ahuja_ota":
            sketch, _ = layout.draw_ahuja(point, args.design, args.build)
        elif cell == "ota_cmfb":
            sketch, _ = layout.draw_cmfb(point["cmfb"], args.design, args.build)
        else:
            sketch, _ = layout.draw_net(point["network"], args.design, args.build)
        gds = layout.write_cell(sketch, args.build, args.gds)
        print(f"layout: wrote {gds}")


def _tables(args):
    grid = tables.load_grid(args.grid) if args.grid else tables.Grid()
    written, size = tablebuild.build(grid, args.out, args.jobs)
    print(f"tables: wrote {len(written)} files, {size / 1e6:.1f} MB, into {args.out}")

    # summary of the small tables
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


COLUMNS = ("corner", "fc_mhz", "pm_deg", "gm_db", "gm_bound", "loop_gain_db", "noise_nv", "offset_mv", "f0_mhz",
           "f0_natural_mhz", "q", "zt_kohm", "beta_2meg", "gbw_mhz", "p2_mhz", "p3_mhz", "zero_mhz", "a0_db",
           "ca_over_cp", "gm_gds_mx", "p2_from", "gm1_ms", "gm_mx_ms", "gm_out_ms", "c_a_pf", "c_b_pf", "c_p_pf",
           "c_f_pf", "c_l_pf", "noise_pair", "noise_source", "noise_sink", "gm3_gm1", "gm5_gm1", "quiescent_ua",
           "off_current_ua", "idd_path_ma", "headroom_mv", "headroom_device", "fc_cm_mhz", "pm_cm_deg", "gm_cm_db",
           "gm_cm_bound", "loop_gain_cm_db", "t0_cm_db", "p_cmc_mhz", "gm_sense_us", "cm_gain_ratio", "startup_ua", "startup_high_ua",
           "vocm_mv", "cmfb_excess_ua",
           "sense_low_ua", "idd_ma", "swing_output_vpp", "swing_cmfb_vpp", "swing_vpp",
           "swing_bound")


def _report(point, rows, out=print):
    """Worst corner of each figure, margins to the targets and the specification's rows."""
    for key, sense, unit in (("fc_mhz", "min", "MHz"), ("pm_deg", "min", "deg"), ("gm_db", "min", "dB"),
                             ("loop_gain_db", "min", "dB"), ("noise_nv", "max", "nV/rtHz"), ("offset_mv", "max", "mV"),
                             ("f0_mhz", "min", "MHz"), ("f0_mhz", "max", "MHz"), ("zt_kohm", "min", "kOhm"),
                             ("zt_kohm", "max", "kOhm"), ("ca_over_cp", "min", ""), ("quiescent_ua", "min", "uA"),
                             ("off_current_ua", "min", "uA"), ("idd_path_ma", "max", "mA"), ("headroom_mv", "min", "mV"),
                             ("fc_cm_mhz", "min", "MHz"), ("fc_cm_mhz", "max", "MHz"), ("pm_cm_deg", "min", "deg"),
                             ("gm_cm_db", "min", "dB"), ("cm_gain_ratio", "min", ""), ("startup_ua", "min", "uA"),
                             ("startup_high_ua", "min", "uA"), ("vocm_mv", "min", "mV"), ("vocm_mv", "max", "mV"),
                             ("idd_ma", "max", "mA"), ("swing_vpp", "min", "Vpp")):
        row = sizing.worst(rows, key, sense)
        extra = {"headroom_mv": f" ({row['headroom_device']})",
                 "swing_vpp": f" (bound by the {row['swing_bound']})"}.get(key, "")
        out(f"predict: {'least' if sense == 'min' else 'most'} {key} {row[key]:.3f} {unit} at {row['corner']}{extra}")
    design_values = point["design"]
    found = sizing.margins(rows, design_values["targets"], design_values["sizing"]["off_current_min"])
    for key, (margin, corner) in found.items():
        state = "met" if margin >= 0 else "SHORT"
        out(f"margin: {key} {margin:+.3f} at {corner}, {state}")
    missed, unjudged = sizing.misses(rows, sizing.limits(design_values["limits"]))
    for name, value, corner, limit in missed:
        out(f"limit: {name} predicted {value:.3f} at {corner}, the specification's limit is {limit}")
    if unjudged:
        out(f"limit: not predicted, left to the benches: {', '.join(unjudged)}")
    sizing.check_headroom(rows, design_values["targets"]["headroom_mv"])
    source = point["devices"]["source"]
    sizing.check_startup(rows, source["control_w"] / source["w"], source["current"] * source["control_w"] / source["w"],
                         point["devices"]["pair"]["current"])
    return found, missed


def _size(args):
    start = time.monotonic()
    values = design.load(args.design)
    found = Tables(args.tables)
    context, centring, result, w, flows = sizing.size_design(values, found, jobs=args.jobs)
    point = sizing.design_point(values, context, centring, result, w, flows)
    point["tables"] = args.tables

    # stage lines
    drawn = centring.drawn
    print(f"size: network design f0 {centring.f0 / 1e6:.4f} MHz, -3 dB with an ideal op-amp {centring.low[0] / 1e6:.3f} MHz at "
          f"{centring.low[1]} to {centring.high[0] / 1e6:.3f} MHz at {centring.high[1]}; R1 {drawn.r1_squares:g} sq "
          f"in {drawn.r1_segments}, R2 {drawn.r2_squares:g} sq in {drawn.r2_segments} strips of {drawn.resistor_width:g} um, "
          f"C1 {drawn.c1_units} units of {drawn.c1_unit[0]:g} um, C2 {drawn.c2_units} units of {drawn.c2_unit[0]:g} um")
    for entry in point["stages"]:
        bound = f", bound by {entry['bound_by']}" if "bound_by" in entry else ""
        if "taken" in entry:
            bound += f", {entry['taken']} taken"
        for label, name in (("gm3_gm1", "gm3/gm1"), ("gm5_gm1", "gm5/gm1")):
            if label in entry:
                bound += f", {name} {entry[label]:.2f} (noise limit {entry[label + '_limit']:.2f})"
        print(f"size: {entry['stage']}: {entry['sets']} from {entry['equation']} at {entry['corner']}{bound}")
    for device in list(point["devices"].values()) + list(point["cmfb"]["devices"].values()):
        print(f"size: {device['name']:4} {device['device']} W {device['w']:g} um ({device['fingers']} x "
              f"{device['finger_w']:g}) L {device['l']:g} um, {device['current'] * 1e6:.1f} uA, {device['instances']} of them")
    source, resistor = point["devices"]["source"], point["cmfb"]["resistor"]
    print(f"size: MP3c {source['control_fingers']} of the {source['fingers']} MP3 fingers in each half, on cmc")
    print(f"size: R_S  rppd {resistor['squares']:g} squares of {resistor['w']:g} um, one per sense pair")
    for name, device in point["bias"]["devices"].items():
        print(f"size: {name:4} {device['device']} W {device['w']:g} um ({device['fingers']} x {device['finger_w']:g}) "
              f"L {device['l']:g} um, {device['current'] * 1e6:.1f} uA, gate {device['gate']}, drain {device['drain']}, "
              f"source {device['source']}")
    ca = point["ota_ca"]
    print(f"size: C_A {ca['c_a_typ'] * 1e12:.3f} pF per output, 4 capacitors of {ca['units']} units of "
          f"{ca['unit_w']:g} um")

    # prediction of the written point
    rows, _ = sizing.predict(point, found, jobs=args.jobs)
    _, missed = _report(point, rows)
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps(point, indent=1, default=float) + "\n")
    print(f"size: wrote {out} in {time.monotonic() - start:.1f} s")
    if missed:
        raise sizing.SizingError(f"{len(missed)} rows of the specification are predicted to be missed")


def _predict(args):
    start = time.monotonic()
    path = Path(args.point)
    if not path.is_file():
        raise sizing.SizingError(f"{path}: no such design point, run `sawless-sizer size` (make size)")
    try:
        point = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise sizing.SizingError(f"{path}: not valid JSON ({error})") from None
    for key in ("design", "devices", "network", "ota_ca", "cmfb", "bias"):
        if key not in point:
            raise sizing.SizingError(f"{path}: {key}: missing")
    try:
        rows, _ = sizing.predict(point, Tables(args.tables), jobs=args.jobs)
    except (KeyError, TypeError, ValueError, ZeroDivisionError) as error:
        raise sizing.SizingError(f"{path}: garbled design point ({type(error).__name__}: {error})") from None
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    with out.open("w", newline="") as handle:
        handle.write(f"# written by `sawless-sizer predict` from {path}\n")
        writer = csv.DictWriter(handle, fieldnames=COLUMNS, extrasaction="ignore")
        writer.writeheader()
        for row in rows:
            writer.writerow({key: (f"{value:.6g}" if isinstance(value, float) else value) for key, value in row.items()})
    _, missed = _report(point, rows)
    print(f"predict: wrote {out} in {time.monotonic() - start:.1f} s")
    if missed:
        raise sizing.SizingError(f"{len(missed)} rows of the specification are predicted to be missed")


def _characterise(args):
    # the offset samples run at tt and where the prediction puts the largest offset
    predicted = compare.read(args.prediction, args.point, "predict", ["offset_mv"])
    missing = [corner.name for corner in corners.study() if corner.name not in predicted]
    if missing:
        raise compare.CompareError(f"{args.prediction}: no row for corner {', '.join(missing)}")
    largest = max(predicted, key=lambda name: predicted[name]["offset_mv"])
    characterise.characterise(args.config, args.views, args.runs, args.out, largest, args.jobs,
                              pending_path=args.pending)


def _compare(args):
    compare.compare(args.prediction, args.characterisation, args.point, args.out, pending_path=args.pending)


def _wiring(args):
    netlist_path = args.netlist or f"build/signoff/rauch_lpf/netlists/{args.cell}.spice"
    out = args.out or f"build/wiring/{args.cell}.csv"
    wiring.check(args.design, netlist_path, args.cell, out, report_only=args.report_only, pending_path=args.pending)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="sawless-sizer", description="Sizes and draws receiver base-band blocks on IHP SG13G2.")
    commands = parser.add_subparsers(dest="command", required=True)

    for name, text, source, default, out, run in (
            ("size", "size the network and the op-amp from a design file", "design", "designs/rauch_2m.toml",
             "build/design/rauch_2m.json", _size),
            ("predict", "predict every study corner from a design point", "point", "build/design/rauch_2m.json",
             "build/predict/rauch_2m.csv", _predict)):
        command = commands.add_parser(name, help=text)
        command.add_argument(source, nargs="?", default=default)
        command.add_argument("--tables", default="build/tables")
        command.add_argument("--out", default=out)
        command.add_argument("--jobs", type=int, default=os.cpu_count() or 1, help="corners at a time")
        command.set_defaults(run=run)

    command = commands.add_parser("netlist", help="write the SPICE netlists of the cells")
    command.add_argument("design", nargs="?", default="build/design/rauch_2m.json")
    command.add_argument("--out", default="views")
    command.set_defaults(run=_netlist)

    command = commands.add_parser("layout", help="write the Magic Tcl of the cells and build their GDS")
    command.add_argument("design", nargs="?", default="build/design/rauch_2m.json")
    command.add_argument("--cell", action="append", choices=CELLS)
    command.add_argument("--build", default="build/layout")
    command.add_argument("--gds", default="build/gds")
    command.set_defaults(run=_layout)

    command = commands.add_parser("tables", help="build the gm/ID tables, mismatch and passive factors with ngspice")
    command.add_argument("--out", default="build/tables")
    command.add_argument("--jobs", type=int, default=os.cpu_count() or 1, help="ngspice runs at a time")
    command.add_argument("--grid", type=Path, help="TOML file that overrides the default grid")
    command.set_defaults(run=_tables)

    command = commands.add_parser("characterise", help="run the benches on the schematics at every study corner")
    command.add_argument("point", nargs="?", default="build/design/rauch_2m.json")
    command.add_argument("--prediction", default="build/predict/rauch_2m.csv")
    command.add_argument("--config", default="signoff/rauch_lpf.toml")
    command.add_argument("--views", default="views")
    command.add_argument("--pending", default=str(pending.PATH))
    command.add_argument("--runs", default="build/characterise/runs", help="one folder per ngspice run in here")
    command.add_argument("--out", default="build/characterise/rauch_2m.csv")
    command.add_argument("--jobs", type=int, default=os.cpu_count() or 1, help="ngspice runs at a time")
    command.set_defaults(run=_characterise)

    command = commands.add_parser("compare", help="compare the prediction with the characterisation")
    command.add_argument("point", nargs="?", default="build/design/rauch_2m.json")
    command.add_argument("--prediction", default="build/predict/rauch_2m.csv")
    command.add_argument("--characterisation", default="build/characterise/rauch_2m.csv")
    command.add_argument("--pending", default=str(pending.PATH))
    command.add_argument("--out", default="build/compare/rauch_2m.csv")
    command.set_defaults(run=_compare)

    command = commands.add_parser("wiring", help="read the wiring of nodes B and C back from the extracted netlist")
    command.add_argument("design", nargs="?", default="build/design/rauch_2m.json", metavar="DESIGN_POINT_OR_FILE")
    command.add_argument("--netlist", help="extracted netlist, by default the one that signoff run leaves for the cell")
    command.add_argument("--cell", default="ahuja_ota")
    command.add_argument("--out", help="CSV file, by default build/wiring/CELL.csv")
    command.add_argument("--report-only", action="store_true", help="exit with 0 when a net is above its allowance")
    command.add_argument("--pending", type=Path, default=pending.PATH, help="the pending list whose sizer:wiring rows it honours")
    command.set_defaults(run=_wiring)

    args = parser.parse_args(argv)
    try:
        args.run(args)
    except (design.DesignError, netlist.NetlistError, placement.PlacementError, magic.MagicError, runner.RunError,
            tables.TableError, sizing.SizingError, bench.BenchError, characterise.CharacteriseError,
            compare.CompareError, pending.PendingError, wiring.WiringError) as error:
        print(f"sawless-sizer: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
