"""Build of the gm/ID tables."""

import json
from pathlib import Path

import numpy as np

from . import kit, mismatch, passives, runner
from .tables import NOISE, PER_WIDTH, QUANTITIES, TEMPLATES, TableError, table_path, temperature_name

# operating-point outputs of the kit's PSP model, saved in this order
OPERATING = ("ids", "gm", "gds", "gmb", "cgg", "cgs", "cgd", "cdd", "vth", "vdss",
             "cgsol", "cgdol", "lp_cgbov", "cjs", "cjd", "cdg", "cds", "csg", "csd", "css")

# white generators of the PSP model; flicker is what the device total holds besides them
WHITE = ("idid", "igig", "ididedge", "ibd", "ibs", "igs", "igd", "rgate", "rbulk", "rwell",
         "rjund", "rjuns", "rdrain", "rsource")


def _number(value):
    return f"{value:.9g}"


def sweep_name(device, corner, temperature, length):
    return f"sweep_{device}_{corner}_{temperature_name(temperature)}_l{length:g}"


def sweep_deck(grid, device, corner, temperature, length):
    sign = 1 if grid.devices[device]["polarity"] == "n" else -1
    text = TEMPLATES.get_template("sweep.spice.j2").render(
        device=device, corner=corner, temperature=temperature, l=_number(length), w=_number(grid.finger_w),
        operating=OPERATING, white=WHITE, frequency=_number(grid.frequency),
        vbulk=[_number(-sign * value) for value in grid.vsb],
        vdrain=[_number(sign * value) for value in grid.vds],
        vgate_stop=_number(sign * grid.vgs_stop), vgate_step=_number(sign * grid.vgs_step),
        noise_vgate=[_number(sign * value) for value in grid.noise_vgs])
    return runner.Deck(sweep_name(device, corner, temperature, length), text, ("dc.txt", "noise.txt"))


def _rows(path, columns, expected, name):
    """Numeric rows of a wrdata file; repeated header lines are skipped."""
    rows = []
    for number, line in enumerate(Path(path).read_text().splitlines(), start=1):
        words = line.split()
        if not words or not words[0][0] in "+-.0123456789":
            continue
        try:
            row = [float(word) for word in words]
        except ValueError:
            raise TableError(f"{name}: {Path(path).name} line {number} is not numeric: {line.strip()!r}") from None
        if not np.all(np.isfinite(row)):
            raise TableError(f"{name}: {Path(path).name} line {number} holds a value that is not finite")
        if len(row) != columns:
            raise TableError(f"{name}: {Path(path).name} line {number} holds {len(row)} values, not {columns}")
        rows.append(row)
    if len(rows) != expected:
        raise TableError(f"{name}: {Path(path).name} holds {len(rows)} rows where {expected} are expected")
    return np.array(rows)


def parse_sweep(folder, grid, device, name):
    """Quantities of one sweep deck, shaped (VSB, VDS, VGS), and its noise, shaped (VSB, VDS, noise VGS)."""
    folder = Path(folder)
    sign = 1 if grid.devices[device]["polarity"] == "n" else -1
    shape = (len(grid.vsb), len(grid.vds), len(grid.vgs))
    data = _rows(folder / "dc.txt", 1 + len(OPERATING), int(np.prod(shape)), name)
    sweep = data[:, 0].reshape(shape)
    if np.max(np.abs(sweep - sign * grid.vgs)) > 1e-6:
        raise TableError(f"{name}: dc.txt does not follow the VGS grid")
    raw = {key: data[:, index + 1].reshape(shape) for index, key in enumerate(OPERATING)}
    values = {
        "id": np.abs(raw["ids"]),
        "gm": raw["gm"],
        "gds": raw["gds"],
        "gmb": raw["gmb"],
        "cgg": raw["cgg"] + raw["cgsol"] + raw["cgdol"] + raw["lp_cgbov"],
        "cgs": raw["cgs"] + raw["cgsol"],
        "cgd": raw["cgd"] + raw["cgdol"],
        "cdd": raw["cdd"] + raw["cgdol"] + raw["cjd"],
        "csb": raw["cjs"],
        "cdb": raw["cjd"],
        "vth": np.abs(raw["vth"]),
        "vdsat": np.abs(raw["vdss"]),

        # intrinsic charge matrix, Cxy = -dQx/dVy and Cxx = dQx/dVx, and the overlaps apart
        "cdg": raw["cdg"],
        "cds": raw["cds"],
        "csg": raw["csg"],
        "csd": raw["csd"],
        "css": raw["css"],
        "cgso": raw["cgsol"],
        "cgdo": raw["cgdol"],
        "cgbo": raw["lp_cgbov"],
    }
    for key in PER_WIDTH:
        values[key] = values[key] / grid.finger_w

    # noise referred to the gate, times the width
    shape = (len(grid.vsb), len(grid.vds), len(grid.noise_vgs))
    data = _rows(folder / "noise.txt", 3 + len(WHITE), int(np.prod(shape)), name)
    gain = data[:, 1]
    if np.any(gain <= 0):
        raise TableError(f"{name}: noise.txt has a gain of zero, so its noise cannot be referred to the gate")
    total = data[:, 2] ** 2
    white = np.sum(data[:, 3:] ** 2, axis=1)
    noise = {
        "thermal": (white / gain**2 * grid.finger_w).reshape(shape),
        "flicker": (np.maximum(total - white, 0.0) / gain**2 * grid.finger_w).reshape(shape),
    }
    return values, noise


def write_table(folder, grid, device, corner, results, note):
    """One file per device and process corner, arrays shaped (T, L, VSB, VDS, VGS)."""
    lengths = grid.devices[device]["lengths"]
    arrays = {}
    for key in QUANTITIES:
        arrays[key] = np.array([[results[(temperature, length)][0][key] for length in lengths]
                                for temperature in grid.temperatures], dtype=np.float32)
    for key in NOISE:
        arrays[f"noise_{key}"] = np.array([[results[(temperature, length)][1][key] for length in lengths]
                                           for temperature in grid.temperatures], dtype=np.float32)
    path = table_path(folder, device, corner)
    np.savez_compressed(
        path, device=device, corner=corner, polarity=grid.devices[device]["polarity"], kit=kit.NAME,
        note=note, finger_w=grid.finger_w, fingers=1, frequency=grid.frequency,
        temperature=np.array(grid.temperatures, dtype=float), length=np.array(lengths, dtype=float),
        vsb=np.array(grid.vsb, dtype=float), vds=np.array(grid.vds, dtype=float), vgs=grid.vgs,
        noise_vgs=grid.noise_vgs, **arrays)
    return path


def sweep_decks(grid):
    decks = []
    for device, spec in grid.devices.items():
        for corner in grid.corners:
            for temperature in grid.temperatures:
                for length in spec["lengths"]:
                    decks.append(sweep_deck(grid, device, corner, temperature, length))
    return decks


def build(grid, folder, jobs, note="written by sawless-sizer tables", report=print):
    """Run every deck of the grid and write the tables into folder."""
    # Import plots here, so that the other commands of the CLI start without loading matplotlib.
    from . import plots

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    index = folder / "index.json"
    if index.exists():
        index.unlink()
    decks = sweep_decks(grid) + mismatch.decks(grid) + passives.decks(grid)
    report(f"tables: {len(decks)} ngspice decks, {jobs} at a time")
    runs = runner.run_all(decks, folder / "runs", jobs, label="tables", report=report)

    # sweeps
    written = []
    for device, spec in grid.devices.items():
        for corner in grid.corners:
            results = {}
            for temperature in grid.temperatures:
                for length in spec["lengths"]:
                    name = sweep_name(device, corner, temperature, length)
                    results[(temperature, length)] = parse_sweep(runs[name], grid, device, name)
            written.append(write_table(folder, grid, device, corner, results, note))

    # the raw sweeps are large; decks and logs stay
    for name, run in runs.items():
        if name.startswith("sweep_"):
            for path in ("dc.txt", "noise.txt"):
                (run / path).unlink()

    # mismatch and passives
    written.append(mismatch.write(folder, grid, runs, note))
    written.append(passives.write(folder, grid, runs, note))
    written.extend(plots.write(folder, grid, report=report))

    # index last, so an interrupted build leaves none
    size = sum(path.stat().st_size for path in written)
    index.write_text(json.dumps({"note": note, "files": [path.name for path in written], "bytes": size}, indent=1) + "\n")
    return written, size
