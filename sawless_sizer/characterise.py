"""Benches on the schematic netlists at the study corners."""

import csv
import fnmatch
import math
import statistics
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass
from pathlib import Path

from . import bench, corners, pending

OPERATING = Path("benches/op.spice")
SEEDS = tuple(range(1, 41))

# figures that the comparison needs besides those of the specification's rows
COMPARED = {"loop": ("fc_mhz", "pm_deg", "gm_db", "gain_2meg_db"),
            "cmloop": ("fc_mhz", "pm_deg", "gm_db", "gain_2meg_db"),
            "op": ("idd_ma", "vocm_mv", "m1_id_ua", "m1_gm_ms", "m1_vgs", "m1_vds", "m1_vsb", "mr1_id_ua",
                   "mr2_id_ua", "mr3_id_ua", "mr4_id_ua", "mr5_id_ua", "mr6_id_ua", "mr7_id_ua", "m0_id_ua",
                   "mp3v_id_ua", "mp3c_id_ua", "mt_id_ua", "ml_id_ua", "mn5_id_ua")}

# seconds of one run, so the slow benches start first
WEIGHT = {"hd3": 30, "startup": 16, "swing": 7, "loop": 3, "cmloop": 3, "ac": 2}


class CharacteriseError(Exception):
    pass


@dataclass(frozen=True)
class Spec:
    name: str
    bench: str
    figure: str
    low: float
    high: float
    unit: str
    statistic: str
    stretch: bool
    own: bool

    @property
    def column(self):
        return f"{self.bench}.{self.figure}" if not self.statistic else f"{self.bench}.{self.figure[:-3]}_{self.statistic}_mv"


@dataclass(frozen=True)
class Run:
    bench: str
    deck: Path
    corner: corners.Corner
    seed: int = 0

    @property
    def name(self):
        return f"{self.bench}_{self.corner.name}" + (f"_seed{self.seed}" if self.seed else "")

    @property
    def label(self):
        return f"{self.bench} at {self.corner.name}" + (f", seed {self.seed}" if self.seed else "")


def _toml(path):
    path = Path(path)
    if not path.is_file():
        raise CharacteriseError(f"{path}: no such file")
    try:
        return tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise CharacteriseError(f"{path}: not valid TOML ({error})") from None


def _specs(path, entries, own):
    rows = []
    for entry in entries:
        name = entry.get("name", "?")
        figure = entry.get("figure", "")
        if "." not in figure or not ("min" in entry or "max" in entry):
            raise CharacteriseError(f"{path}: [[spec]] {name} lacks a figure BENCH.NAME or a limit")
        for key in ("min", "max"):
            value = entry.get(key)
            if value is not None and (isinstance(value, bool) or not isinstance(value, (int, float))):
                raise CharacteriseError(f"{path}: [[spec]] {name}: {key} is {value!r}, not a number")
        statistic = entry.get("statistic", "")
        if statistic not in ("", "sigma"):
            raise CharacteriseError(f"{path}: [[spec]] {name}: statistic {statistic!r} is not characterised")
        if statistic and not figure.endswith("_mv"):
            raise CharacteriseError(f"{path}: [[spec]] {name}: a sigma row needs a figure in mV, not {figure}")
        bench_name, figure_name = figure.split(".", 1)
        rows.append(Spec(name, bench_name, figure_name, entry.get("min"), entry.get("max"), entry.get("unit", ""),
                         statistic, bool(entry.get("stretch")), own))
    return rows


def configuration(path, root="."):
    """Benches and specification rows of a sign-off configuration and the limits file that it includes."""
    root = Path(root)
    data = _toml(root / path)
    if "include" not in data:
        raise CharacteriseError(f"{path}: names no limits file to include")
    limits = _toml(root / data["include"])
    benches = {}
    for entry in data.get("bench", []):
        if "name" not in entry or "deck" not in entry:
            raise CharacteriseError(f"{path}: a [[bench]] lacks its name or deck")
        benches[entry["name"]] = root / entry["deck"]
    specification = _specs(data["include"], limits.get("spec", []), False) + _specs(path, data.get("spec", []), True)
    if not specification:
        raise CharacteriseError(f"{path}: no [[spec]] rows")
    return benches, specification


def expected(benches, specification):
    """Figures that each bench must print."""
    found = {name: set(COMPARED.get(name, ())) for name in benches}
    for spec in specification:
        if spec.bench in found:
            found[spec.bench].add(spec.figure)
    return found


def plan(benches, study, offset_corners):
    """Every run, the slow benches first; the offset bench runs its mismatch samples at offset_corners only."""
    runs = []
    for name, deck in benches.items():
        if name == "offset":
            runs += [Run(name, deck, corner, seed) for corner in offset_corners for seed in SEEDS]
        else:
            runs += [Run(name, deck, corner) for corner in study]
    return sorted(runs, key=lambda run: -WEIGHT.get(run.bench, 1))


def _one(run, views, folder, root, expect):
    start = time.monotonic()
    options = {"seed": run.seed, "mismatch": True} if run.seed else {}
    values = bench.run(run.deck, run.corner, views, folder, root=root, expect=sorted(expect), name=run.name, **options)
    notes = [line.strip()[len("note:"):].strip() for line in (Path(folder) / run.name / "ngspice.log").read_text(
        errors="replace").splitlines() if line.strip().startswith("note:")]
    return values, notes, time.monotonic() - start


def execute(runs, views, folder, root, expect, jobs, report=print):
    """Figures and notes of every run; the first failure stops the rest and names the bench and corner."""
    done = {}
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        futures = {pool.submit(_one, run, views, folder, root, expect.get(run.bench, ())): run for run in runs}
        for count, future in enumerate(as_completed(futures), start=1):
            run = futures[future]
            try:
                values, notes, seconds = future.result()
            except bench.BenchError as error:
                pool.shutdown(wait=False, cancel_futures=True)
                raise CharacteriseError(f"{run.label}: {error}") from None
            done[run] = (values, notes)
            report(f"characterise: {count}/{len(runs)} {run.label} done in {seconds:.1f} s")
    return done


def collect(done, study):
    """One row per corner with every figure printed, the offset samples reduced to their sigma and mean."""
    rows = {corner.name: {"corner": corner.name} for corner in study}
    notes = {corner.name: [] for corner in study}
    samples = {}
    for run, (values, found) in sorted(done.items(), key=lambda item: (item[0].bench, item[0].seed)):
        if run.seed:
            samples.setdefault(run.corner.name, []).append((run.seed, values["vos_mv"]))
            continue
        for name, value in values.items():
            rows[run.corner.name][f"{run.bench}.{name}"] = value
        notes[run.corner.name] += [f"{run.bench}: {text}" for text in found]
    for name, drawn in samples.items():
        offsets = [value for _, value in drawn]
        rows[name]["offset.vos_sigma_mv"] = statistics.stdev(offsets)
        rows[name]["offset.vos_mean_mv"] = statistics.mean(offsets)
        rows[name]["offset.samples"] = len(offsets)
    for name in rows:
        rows[name]["notes"] = "; ".join(notes[name])
    return [rows[corner.name] for corner in study], samples


def write(rows, samples, out, header):
    """The corner table, and the offset samples beside it."""
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    columns = ["corner"]
    for row in rows:
        columns += [key for key in row if key not in columns and key != "notes"]
    columns.append("notes")
    with out.open("w", newline="") as handle:
        for line in header:
            handle.write(f"# {line}\n")
        writer = csv.DictWriter(handle, fieldnames=columns)
        writer.writeheader()
        for row in rows:
            writer.writerow({key: (f"{value:.7g}" if isinstance(value, float) else value) for key, value in row.items()})
    with out.with_name(out.stem + "_offset.csv").open("w", newline="") as handle:
        handle.write("# written by `sawless-sizer characterise`, one mismatch sample of the offset bench a line\n")
        writer = csv.writer(handle)
        writer.writerow(["corner", "seed", "vos_mv"])
        for name, drawn in samples.items():
            for seed, value in sorted(drawn):
                writer.writerow([name, seed, f"{value:.7g}"])
    return out


def _text(value):
    return f"{value:.4g}"


def hold(rows, specification, rows_pending, report=print):
    """Every binding row at every corner against its limit; returns the misses that no pending row covers."""
    failures = []
    for spec in specification:
        if spec.bench == "rauch_lpf" or spec.stretch:
            continue
        column = spec.column
        judged = []
        for row in rows:
            value = row.get(column)
            if value is None and spec.statistic:
                continue
            if not isinstance(value, (int, float)) or not math.isfinite(value):
                raise CharacteriseError(f"{row['corner']}: {spec.name}: no figure {column} to judge")
            judged.append((value, row["corner"]))
            for sense, limit, missed in ((">=", spec.low, spec.low is not None and value < spec.low),
                                         ("<=", spec.high, spec.high is not None and value > spec.high)):
                if not missed:
                    continue
                whose = "the project's" if spec.own else "the specification's"
                text = (f"{spec.name} at {row['corner']}: {column} = {_text(value)} {spec.unit}, "
                        f"{whose} limit is {sense} {limit:g}")
                covered = pending.find(rows_pending, row["corner"], spec.name)
                if covered:
                    report(f"characterise: pending {text} ({covered.key})")
                else:
                    report(f"characterise: MISS {text}")
                    failures.append(text)
        if not judged:
            raise CharacteriseError(f"{spec.name}: no corner holds {column}")
        low, high = min(judged, key=lambda item: item[0]), max(judged, key=lambda item: item[0])
        report(f"characterise: {spec.name} {column} {_text(low[0])} at {low[1]} to {_text(high[0])} at {high[1]} "
               f"{spec.unit} over {len(judged)} corners")
    for row in pending.unused(rows_pending):
        failures.append(f"{row.key}: nothing misses under this pending row, so it must be removed")
        report(f"characterise: STALE {row.key} covers no miss")
    return failures


def not_judged(specification, benches):
    """Rows that the benches do not characterise, with the reason."""
    found = []
    for spec in specification:
        if spec.bench == "rauch_lpf":
            found.append((spec.name, "a layout figure, judged by sign-off"))
        elif spec.stretch:
            found.append((spec.name, "a stretch row, printed but not judged"))
        elif spec.bench not in benches:
            raise CharacteriseError(f"{spec.name}: its bench {spec.bench} has no [[bench]] entry")
    return found


def study_pending(path, specification):
    """Pending rows sizer:study:CORNER:ROW, each of which must name a study corner and a row."""
    rows = pending.read(path, "study", sizes=(2,))
    for row in rows:
        if not any(fnmatch.fnmatchcase(corner.name, row.parts[0]) for corner in corners.study()):
            raise pending.PendingError(f"{path}:{row.line}: {row.key} names no study corner")
        if not any(fnmatch.fnmatchcase(spec.name, row.parts[1]) for spec in specification):
            raise pending.PendingError(f"{path}:{row.line}: {row.key} names no row of the specification")
    return rows


def characterise(config, views, folder, out, offset_corner, jobs, root=".", pending_path=pending.PATH, study=None,
                 report=print):
    """Run every bench at every study corner, write the table and hold the binding rows."""
    start = time.monotonic()
    root = Path(root)
    benches, specification = configuration(config, root)
    skipped = not_judged(specification, benches)
    benches["op"] = root / OPERATING
    rows_pending = study_pending(root / pending_path, specification)

    study = study or corners.study()
    tt = corners.find("tt_3v3_27")
    offset_corners = [tt] + ([corners.find(offset_corner)] if offset_corner != tt.name else [])
    runs = plan(benches, study, [corner for corner in offset_corners if corner in study])
    report(f"characterise: {len(runs)} runs of {len(benches)} benches at {len(study)} corners, {jobs} at a time")
    done = execute(runs, views, Path(folder), root, expected(benches, specification), jobs, report)
    rows, samples = collect(done, study)
    header = [f"written by `sawless-sizer characterise` from the netlists in {views}, benches of {config}",
              f"offset.vos_sigma_mv is the standard deviation of {len(SEEDS)} mismatch samples (seeds {SEEDS[0]} to "
              f"{SEEDS[-1]}) at {' and '.join(sorted(samples))}; {offset_corner} has the largest predicted offset"]
    write(rows, samples, out, header)
    report(f"characterise: wrote {out} in {time.monotonic() - start:.0f} s")

    for name, reason in skipped:
        report(f"characterise: {name} not held here, {reason}")
    failures = hold(rows, specification, rows_pending, report)
    covered = sum(len(row.used) for row in rows_pending)
    report(f"characterise: {covered} misses pending, {len(failures)} failures")
    if failures:
        raise CharacteriseError(f"{len(failures)} misses at the study corners that signoff/pending does not list:\n  "
                                + "\n  ".join(failures))
    return rows
