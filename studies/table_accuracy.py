#!/usr/bin/env python3
"""Table lookups against direct ngspice operating points"""

import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

from sawless_sizer import runner, tables
from sawless_sizer.lookup import Tables, size

SEED = 20261219
WIDTH = 5.0
QUANTITIES = ("id", "gm", "gds", "cgg")


def draw(found, grid, points_per_deck, generator):
    """Random bias points inside the grid, grouped by process corner and temperature."""
    groups = {}
    for corner in grid.corners:
        for temperature in grid.temperatures:
            points = []
            while len(points) < points_per_deck:
                device = list(grid.devices)[len(points) % 2]
                length = float(generator.choice(grid.devices[device]["lengths"]))
                vds = float(generator.uniform(0.15, 3.5))
                vsb = float(generator.uniform(0.0, 1.45))
                gm_id = float(generator.uniform(4.0, 22.0))
                try:
                    point = found.point(device, corner, temperature, length, vds, vsb, gm_id=gm_id)
                except tables.TableError:
                    continue
                points.append((device, length, vds, vsb, gm_id, size(point, WIDTH)))
            groups[(corner, temperature)] = points
    return groups


def deck(corner, temperature, points):
    lines = [f"* table accuracy at mos_{corner}, {temperature} C", f".lib cornerMOShv.lib mos_{corner}",
             f".temp {temperature}"]
    for index, (device, length, vds, vsb, _, point) in enumerate(points):
        sign = 1 if device.endswith("nmos") else -1
        lines += [f"vg{index} g{index} 0 {sign * point['vgs']:.9g}", f"vd{index} d{index} 0 {sign * vds:.9g}",
                  f"vb{index} b{index} 0 {-sign * vsb:.9g}",
                  f"xm{index} d{index} g{index} 0 b{index} {device} w={WIDTH:g}u l={length:g}u ng=1"]
    lines += [".control", "op"]
    for index, (device, *_) in enumerate(points):
        names = ("ids", "gm", "gds", "cgg", "cgsol", "cgdol", "lp_cgbov")
        lines.append(f"print {' '.join(f'@n.xm{index}.n{device}[{name}]' for name in names)} >> op.txt")
    lines += [".endc", ".end", ""]
    return runner.Deck(f"accuracy_{corner}_{tables.temperature_name(temperature)}", "\n".join(lines), ("op.txt",))


def errors(folder, points):
    values = {}
    for found in re.finditer(r"^@n\.xm(\d+)\.n\S+\[(\w+)\]\s*=\s*(\S+)", (Path(folder) / "op.txt").read_text(), re.M):
        values[(int(found.group(1)), found.group(2))] = float(found.group(3))
    result = {key: [] for key in QUANTITIES}
    for index, (device, length, vds, vsb, gm_id, point) in enumerate(points):
        direct = {
            "id": abs(values[(index, "ids")]),
            "gm": values[(index, "gm")],
            "gds": values[(index, "gds")],
            "cgg": sum(values[(index, name)] for name in ("cgg", "cgsol", "cgdol", "lp_cgbov")),
        }
        for key in QUANTITIES:
            result[key].append((point[key] / direct[key] - 1, f"{device} L = {length:g} um, VDS = {vds:.2f} V, "
                                f"VSB = {vsb:.2f} V, gm/ID = {gm_id:.1f}"))
    return result


def summary(relative):
    """Median, 90th percentile and largest magnitude of relative errors, and the share above 2 %."""
    magnitude = np.abs(np.asarray(relative, dtype=float))
    if not len(magnitude) or not np.all(np.isfinite(magnitude)):
        raise ValueError("no errors, or an error that is not a number")
    return {"median": float(np.median(magnitude)), "p90": float(np.percentile(magnitude, 90)),
            "largest": float(np.max(magnitude)), "above_2pct": float(np.mean(magnitude > 0.02))}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Compare table lookups with direct ngspice operating points.")
    parser.add_argument("--tables", default="build/tables")
    parser.add_argument("--points", type=int, default=16, help="points per corner and temperature")
    parser.add_argument("--runs", default="build/studies/table_accuracy")
    parser.add_argument("--jobs", type=int, default=os.cpu_count() or 1)
    args = parser.parse_args(argv)

    found = Tables(args.tables)
    grid = tables.Grid()
    groups = draw(found, grid, args.points, np.random.default_rng(SEED))
    decks = {key: deck(*key, points) for key, points in groups.items()}
    folders = runner.run_all(list(decks.values()), args.runs, args.jobs, label="accuracy")

    # pool every corner
    pooled = {key: [] for key in QUANTITIES}
    for key, points in groups.items():
        for quantity, values in errors(folders[decks[key].name], points).items():
            pooled[quantity].extend((error, f"{key[0]} {key[1]} C, {where}") for error, where in values)
    count = len(pooled["gm"])
    print(f"table accuracy: {count} random points, seed {SEED}, every corner and temperature of the grid")
    for quantity in QUANTITIES:
        figures = summary([error for error, _ in pooled[quantity]])
        worst = max(pooled[quantity], key=lambda item: abs(item[0]))
        print(f"table accuracy: {quantity:4s} median {figures['median']:.2%}, 90th percentile {figures['p90']:.2%}, "
              f"largest {figures['largest']:.2%}, {figures['above_2pct']:.0%} of points above 2 %")
        print(f"table accuracy: {quantity:4s} largest at {worst[1]} ({worst[0]:+.2%})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
