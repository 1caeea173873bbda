#!/usr/bin/env python3
"""KLayout LVS of the drawn cells"""

import argparse
import os
import re
import signal
import shutil
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

DECK = Path("ihp-sg13g2") / "libs.tech" / "klayout" / "tech" / "lvs" / "run_lvs.py"
TIMEOUT = 600
MATCHED = (db.NetlistCrossReference.Match, db.NetlistCrossReference.MatchWithWarning)
# KLayout pairs devices whose parameters differ with a warning, so a device must match exactly
DEVICE_MATCHED = (db.NetlistCrossReference.Match,)
VERDICT_PASS = "Congratulations! Netlists match."
VERDICT_FAIL = "ERROR : Netlists don't match"
MESSAGE = re.compile(r"M\(([EWI])\b[^']*?B\('((?:[^'\\]|\\.)*)'\)")
REASONS = 4


class LvsError(Exception):
    pass


@dataclass
class Match:
    devices: int
    nets: int


def deck():
    path = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / DECK
    if not path.is_file():
        raise LvsError(f"no KLayout LVS deck at {path}")
    return path


def describe(device):
    if device is None:
        return "nothing"
    values = ", ".join(f"{definition.name}={device.parameter(definition.name):g}"
                       for definition in device.device_class().parameter_definitions()
                       if definition.is_primary and definition.name != "rfmode")
    return f"{device.device_class().name} {device.expanded_name()} ({values})"


def messages(text, severity):
    return [message.replace("\\'", "'") for level, message in MESSAGE.findall(text) if level == severity]


def listed(items, label):
    if not items:
        return []
    shown = ", ".join(items[:REASONS])
    more = f" and {len(items) - REASONS} more" if len(items) > REASONS else ""
    return [f"{label}: {shown}{more}"]


def unmatched(xref, pairs):
    """Reasons of the devices, and the nets, of circuit pairs that did not match."""
    layout_only, schematic_only, different, nets = [], [], [], []
    for pair in pairs:
        for item in xref.each_device_pair(pair):
            if item.status() in DEVICE_MATCHED:
                continue
            if item.second() is None:
                layout_only.append(describe(item.first()))
            elif item.first() is None:
                schematic_only.append(describe(item.second()))
            else:
                different.append(f"{describe(item.first())} against {describe(item.second())}")
        for item in xref.each_net_pair(pair):
            if item.status() not in MATCHED:
                nets.append("/".join(net.name if net else "nothing" for net in (item.first(), item.second())))
    return (listed(layout_only, "layout devices with no schematic partner")
            + listed(schematic_only, "schematic devices with no layout partner")
            + listed(different, "devices that differ"), nets)


def matches(xref, pair):
    return (pair.status() in MATCHED
            and all(item.status() in DEVICE_MATCHED for item in xref.each_device_pair(pair))
            and all(item.status() in MATCHED for item in xref.each_net_pair(pair))
            and all(item.status() in MATCHED for item in xref.each_pin_pair(pair)))


def judge(report, log, cell):
    """Matched devices and nets of one run's report, or LvsError with the reason."""
    report, log = Path(report), Path(log)
    if not report.is_file():
        raise LvsError(f"the run wrote no report {report.name}")
    text = report.read_text(errors="replace")
    if not text.strip():
        raise LvsError(f"the report {report.name} is empty")
    lvs = db.LayoutVsSchematic()
    try:
        lvs.read(str(report))
    except RuntimeError as error:
        raise LvsError(f"cannot read the report {report.name}: {str(error).splitlines()[0]}") from None
    xref, layout, schematic = lvs.xref(), lvs.netlist(), lvs.reference
    if layout is None:
        raise LvsError(f"the report {report.name} holds no extracted netlist")

    # something must be extracted
    extracted = sum(1 for circuit in layout.each_circuit() for _ in circuit.each_device())
    if extracted == 0:
        raise LvsError("no devices were extracted from the layout")
    if xref is None or schematic is None or xref.circuit_count() == 0:
        raise LvsError(f"the report {report.name} holds no comparison")

    # every circuit pair must match, the cell's own among them
    pairs = list(xref.each_circuit_pair())
    if not any(pair.first() is not None and pair.first().name == cell for pair in pairs):
        raise LvsError(f"the report compares no layout circuit {cell}")
    failed = [pair for pair in pairs if not matches(xref, pair)]
    errors = messages(text, "E")
    if failed or errors:
        names = [pair.first().name if pair.first() else pair.second().name for pair in failed]
        device_reasons, net_names = unmatched(xref, failed)
        reasons = listed(names, "circuits that do not match") + device_reasons + listed(errors, "the deck's errors")
        if not errors:
            reasons += listed(net_names, "nets that do not match (layout/schematic)")
        raise LvsError("; ".join(reasons))
    devices = sum(1 for pair in pairs for _ in xref.each_device_pair(pair))
    nets = sum(1 for pair in pairs for item in xref.each_net_pair(pair) if item.status() in MATCHED)

    # the deck's own verdict must agree, since it adds the port check to the comparison
    verdict = log.read_text(errors="replace") if log.is_file() else ""
    if VERDICT_FAIL in verdict or VERDICT_PASS not in verdict:
        raise LvsError(f"the report matches but the deck's log {log.name} does not say that the netlists match")
    if devices == 0:
        raise LvsError("the report matches no devices")
    return Match(devices, nets)


def stop(process):
    """Kill the deck and the KLayout run it started."""
    try:
        os.killpg(process.pid, signal.SIGKILL)
    except ProcessLookupError:
        pass
    process.communicate()


def run(cell, gds, netlist, folder, timeout=TIMEOUT):
    """One run of the kit's deck in deep mode, its report, log and wall time."""
    gds, netlist, folder = Path(gds), Path(netlist), Path(folder)
    if not gds.is_file():
        raise LvsError(f"no GDS {gds}")
    if not netlist.is_file():
        raise LvsError(f"no CDL {netlist}")

    # a report left by an earlier run must not be judged
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)

    command = [sys.executable, str(deck()), f"--layout={gds.resolve()}", f"--netlist={netlist.resolve()}",
               f"--topcell={cell}", "--run_mode=deep", f"--run_dir={folder.resolve()}"]
    start = time.monotonic()
    process = subprocess.Popen(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                               start_new_session=True)
    try:
        output, _ = process.communicate(timeout=timeout)
    except subprocess.TimeoutExpired:
        stop(process)
        raise LvsError(f"run_lvs.py timed out after {timeout:g} s") from None
    seconds = time.monotonic() - start
    (folder / "run_lvs.txt").write_text(output)
    if process.returncode != 0:
        errors = [line.strip() for line in output.splitlines() if "ERROR" in line]
        last = errors[-1] if errors else "no error line"
        raise LvsError(f"run_lvs.py exited with {process.returncode} after {seconds:.1f} s ({last})")

    # the deck names its report and log after the GDS file
    name = gds.name.split(".")[0]
    return folder / f"{name}.lvsdb", folder / f"{name}.log", seconds


def main(argv):
    parser = argparse.ArgumentParser(description="run the kit's KLayout LVS deck on drawn cells")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--gds", default="build/gds", help="folder of CELL.gds")
    parser.add_argument("--views", default="views", help="folder of CELL.cdl")
    parser.add_argument("--runs", default="build/lvs_klayout", help="run folders, one per cell")
    parser.add_argument("--timeout", type=float, default=TIMEOUT, help="seconds per run")
    args = parser.parse_args(argv[1:])

    failed = 0
    for cell in args.cells:
        print(f"lvs klayout: running {cell}", flush=True)
        seconds = None
        try:
            report, log, seconds = run(cell, Path(args.gds) / f"{cell}.gds", Path(args.views) / f"{cell}.cdl",
                                       Path(args.runs) / cell, args.timeout)
            match = judge(report, log, cell)
        except LvsError as error:
            timed = f" (run_lvs.py {seconds:.1f} s)" if seconds is not None else ""
            print(f"lvs klayout: FAIL {cell}: {error}{timed}", flush=True)
            failed += 1
            continue
        print(f"lvs klayout: PASS {cell}: {match.devices} devices and {match.nets} nets matched "
              f"(run_lvs.py {seconds:.1f} s)", flush=True)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
