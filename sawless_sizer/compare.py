"""Prediction against the characterisation at the study corners."""

import csv
import math
from dataclasses import dataclass
from pathlib import Path

from . import corners, pending


class CompareError(Exception):
    pass


@dataclass(frozen=True)
class Figure:
    name: str
    label: str
    predicted: str
    simulated: str
    unit: str
    relative: bool
    tolerance: float = None
    optional: bool = False

    @property
    def mismatch_unit(self):
        return "%" if self.relative else self.unit

    def mismatch(self, predicted, simulated):
        """Prediction less simulation, in percent of the simulation when relative."""
        if self.relative:
            return 100 * (predicted / simulated - 1)
        return predicted - simulated

    def missed(self, mismatch):
        return self.tolerance is not None and abs(mismatch) > self.tolerance


# both loops, with the tolerances of the comparison
LOOPS = {
    "dm": (Figure("fc_dm", "fc", "fc_mhz", "loop.fc_mhz", "MHz", True, 20.0),
           Figure("pm_dm", "pm", "pm_deg", "loop.pm_deg", "deg", False, 8.0),
           Figure("gm_dm", "gm", "gm_db", "loop.gm_db", "dB", False, 3.0),
           Figure("gain_dm", "gain", "loop_gain_db", "loop.gain_2meg_db", "dB", False)),
    "cm": (Figure("fc_cm", "fc", "fc_cm_mhz", "cmloop.fc_mhz", "MHz", True, 20.0),
           Figure("pm_cm", "pm", "pm_cm_deg", "cmloop.pm_deg", "deg", False, 8.0),
           Figure("gm_cm", "gm", "gm_cm_db", "cmloop.gm_db", "dB", False, 3.0),
           Figure("gain_cm", "gain", "loop_gain_cm_db", "cmloop.gain_2meg_db", "dB", False)),
}

# printed beside each other, no tolerance
OTHERS = (Figure("noise", "noise", "noise_nv", "noise.vn_1meg_nv", "nV/rtHz", True),
          Figure("supply", "supply", "idd_ma", "supply.idd_ma", "mA", True),
          Figure("swing", "swing", "swing_vpp", "swing.vout_pp", "Vpp", True),
          Figure("f0", "f0", "f0_mhz", "ac.f0_mhz", "MHz", True),
          Figure("zt", "zt", "zt_kohm", "ac.zt_kohm", "kOhm", True),
          Figure("vocm", "vocm", "vocm_mv", "op.vocm_mv", "mV", False, 10.0),
          Figure("offset", "offset", "offset_mv", "offset.vos_sigma_mv", "mV", True, optional=True))

FIGURES = LOOPS["dm"] + LOOPS["cm"] + OTHERS


def read(path, point, what, columns, optional=()):
    """Rows by corner of a table written by a step, refused when missing, garbled or older than the design point."""
    path, point = Path(path), Path(point)
    if not point.is_file():
        raise CompareError(f"{point}: the design point is missing, run make size")
    if not path.is_file():
        raise CompareError(f"{path}: missing, run make {what}")
    if path.stat().st_mtime < point.stat().st_mtime:
        raise CompareError(f"{path} is older than the design point {point}, run make {what}")
    lines = [line for line in path.read_text().splitlines() if line.strip() and not line.startswith("#")]
    table = list(csv.DictReader(lines))
    if not table or "corner" not in table[0]:
        raise CompareError(f"{path}: no table with a corner column")
    absent = [column for column in columns if column not in table[0]]
    if absent:
        raise CompareError(f"{path}: no column {', '.join(absent)}")
    rows = {}
    for entry in table:
        corner = entry["corner"]
        if corner in rows:
            raise CompareError(f"{path}: two rows for corner {corner}")
        values = {}
        for column in columns:
            text = (entry.get(column) or "").strip()
            if not text and column in optional:
                continue
            try:
                values[column] = float(text)
            except ValueError:
                raise CompareError(f"{path}: {corner}: {column} is {text!r}, not a number") from None
            if not math.isfinite(values[column]):
                raise CompareError(f"{path}: {corner}: {column} is {text}, not a finite number")
        rows[corner] = values
    return rows


def corner_rows(rows, path, study):
    for corner in study:
        if corner.name not in rows:
            raise CompareError(f"{path}: no row for corner {corner.name}")
    return rows


def lines(predicted, simulated, study):
    """Every figure at every corner, as dicts of corner, figure, values and mismatch."""
    found = []
    for corner in study:
        for figure in FIGURES:
            if figure.simulated not in simulated[corner.name] and figure.optional:
                continue
            value, reference = predicted[corner.name][figure.predicted], simulated[corner.name][figure.simulated]
            if figure.relative and reference == 0:
                raise CompareError(f"{corner.name}: {figure.simulated} is 0, so {figure.name} has no relative mismatch")
            found.append({"corner": corner.name, "figure": figure, "predicted": value, "simulated": reference,
                          "mismatch": figure.mismatch(value, reference)})
    return found


def worst(found, figure_name):
    """The line of a figure with the largest mismatch in size, the first one on a tie."""
    best = None
    for line in found:
        if line["figure"].name == figure_name and (best is None or abs(line["mismatch"]) > abs(best["mismatch"])):
            best = line
    return best


def judge(found, rows_pending, report=print):
    """Misses of the tolerances that no pending row covers, and pending rows that cover none."""
    failures = []
    for line in found:
        figure = line["figure"]
        if not figure.missed(line["mismatch"]):
            line["state"] = "met" if figure.tolerance is not None else "printed"
            continue
        text = (f"{figure.name} at {line['corner']}: predicted {line['predicted']:.4g}, simulated "
                f"{line['simulated']:.4g} {figure.unit}, mismatch {line['mismatch']:+.2f} {figure.mismatch_unit} "
                f"against {figure.tolerance:g} {figure.mismatch_unit}")
        covered = pending.find(rows_pending, figure.name, line["corner"])
        if covered:
            line["state"] = "pending"
            report(f"compare: pending {text} ({covered.key})")
        else:
            line["state"] = "MISS"
            report(f"compare: MISS {text}")
            failures.append(text)
    for row in pending.unused(rows_pending):
        failures.append(f"{row.key}: nothing misses under this pending row, so it must be removed")
        report(f"compare: STALE {row.key} covers no miss")
    return failures


def _cell(line):
    figure = line["figure"]
    return (f"{figure.label} {line['predicted']:.4g}/{line['simulated']:.4g} {figure.unit} "
            f"({line['mismatch']:+.1f} {figure.mismatch_unit})")


def table(found, study, report=print):
    """One line per corner and loop, then one per corner for the other figures."""
    report("compare: predicted/simulated (mismatch, prediction less simulation)")
    for corner in study:
        mine = [line for line in found if line["corner"] == corner.name]
        for loop, figures in LOOPS.items():
            names = {figure.name for figure in figures}
            cells = [_cell(line) for line in mine if line["figure"].name in names]
            report(f"compare: {corner.name:10} {loop}  " + ", ".join(cells))
        cells = [_cell(line) for line in mine if line["figure"] in OTHERS]
        report(f"compare: {corner.name:10}     " + ", ".join(cells))


def write(found, out):
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    with out.open("w", newline="") as handle:
        handle.write("# written by `sawless-sizer compare`, mismatch is the prediction less the simulation\n")
        writer = csv.writer(handle)
        writer.writerow(["corner", "figure", "unit", "predicted", "simulated", "mismatch", "mismatch_unit",
                         "tolerance", "state"])
        for line in found:
            figure = line["figure"]
            writer.writerow([line["corner"], figure.name, figure.unit, f"{line['predicted']:.6g}",
                             f"{line['simulated']:.6g}", f"{line['mismatch']:.4f}", figure.mismatch_unit,
                             "" if figure.tolerance is None else f"{figure.tolerance:g}", line["state"]])
    return out


def compare(prediction, characterisation, point, out, pending_path=pending.PATH, study=None, report=print):
    """Print and write the comparison, and fail on a miss that signoff/pending does not list."""
    study = study or corners.study()
    rows_pending = pending.read(pending_path, "compare", sizes=(1, 2))
    names = {figure.name for figure in FIGURES if figure.tolerance is not None}
    for row in rows_pending:
        if row.parts[0] not in names:
            raise pending.PendingError(f"{pending_path}:{row.line}: {row.key} names no compared figure, "
                                       f"which are {', '.join(sorted(names))}")
    predicted = corner_rows(read(prediction, point, "predict", [figure.predicted for figure in FIGURES]),
                            prediction, study)
    optional = [figure.simulated for figure in FIGURES if figure.optional]
    simulated = corner_rows(read(characterisation, point, "characterise", [figure.simulated for figure in FIGURES],
                                 optional), characterisation, study)

    found = lines(predicted, simulated, study)
    table(found, study, report)
    for figure in FIGURES:
        line = worst(found, figure.name)
        if line:
            report(f"compare: worst {figure.name} {line['mismatch']:+.2f} {figure.mismatch_unit} at {line['corner']} "
                   f"(predicted {line['predicted']:.4g}, simulated {line['simulated']:.4g} {figure.unit})"
                   + (f", tolerance {figure.tolerance:g} {figure.mismatch_unit}" if figure.tolerance else ""))
    failures = judge(found, rows_pending, report)
    write(found, out)
    report(f"compare: wrote {out}")
    held = [line for line in found if line["figure"].tolerance is not None]
    report(f"compare: {sum(line['state'] == 'met' for line in held)} of {len(held)} loop and common-mode figures within their "
           f"tolerances, {sum(line['state'] == 'pending' for line in held)} missed and pending, "
           f"{len(failures)} failures")
    if failures:
        raise CompareError(f"{len(failures)} mismatches past the tolerances that signoff/pending does not list:\n  "
                           + "\n  ".join(failures))
    return found
