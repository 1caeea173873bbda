"""Characterisation at the study corners."""

import csv
import json
import math
import statistics
from pathlib import Path

import pytest

from sawless_sizer import characterise, corners, network, pending
from sawless_sizer.cli import main

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
VIEWS = ROOT / "views"
CONFIG = "signoff/rauch_lpf.toml"
STUDY = corners.study()


def specification():
    _, found = characterise.configuration(CONFIG, ROOT)
    return found


def spec(name):
    return next(row for row in specification() if row.name == name)


def pending_rows(tmp_path, text=""):
    path = tmp_path / "pending"
    path.write_text(text)
    return pending.read(path, "study", sizes=(2,))


def noise_rows(value, corner="tt_3v6_125"):
    return [{"corner": item.name, "noise.vn_1meg_nv": value if item.name == corner else 12.0} for item in STUDY]


# binding rows at the corners that sign-off does not run

def test_configuration_reads_rows_and_benches():
    benches, found = characterise.configuration(CONFIG, ROOT)
    names = [row.name for row in found]
    assert "noise" in names and "startup" in names and "psrr" in names
    assert spec("offset").column == "offset.vos_sigma_mv"
    assert spec("startup").own and not spec("noise").own
    assert benches["loop"] == ROOT / "benches" / "loop.spice"


def test_noise_just_past_its_limit_at_a_study_corner_fails(tmp_path):
    printed = []
    failures = characterise.hold(noise_rows(20.1), [spec("noise")], pending_rows(tmp_path), printed.append)
    assert failures == ["noise at tt_3v6_125: noise.vn_1meg_nv = 20.1 nV/rtHz, the specification's limit is <= 20"]
    assert "characterise: MISS noise at tt_3v6_125" in printed[0]


def test_noise_just_inside_its_limit_passes(tmp_path):
    printed = []
    assert characterise.hold(noise_rows(19.9), [spec("noise")], pending_rows(tmp_path), printed.append) == []
    assert printed == ["characterise: noise noise.vn_1meg_nv 12 at tt_3v3_27 to 19.9 at tt_3v6_125 nV/rtHz "
                       "over 21 corners"]


def test_listed_miss_is_printed_and_passes(tmp_path):
    rows = pending_rows(tmp_path, "sizer:study:tt_3v6_125:noise  20.1 nV/rtHz at tt_3v6_125\n")
    printed = []
    assert characterise.hold(noise_rows(20.1), [spec("noise")], rows, printed.append) == []
    assert printed[0].startswith("characterise: pending noise at tt_3v6_125")


def test_listed_miss_at_another_corner_fails(tmp_path):
    rows = pending_rows(tmp_path, "sizer:study:tt_3v6_125:noise  20.1 nV/rtHz at tt_3v6_125\n")
    failures = characterise.hold(noise_rows(20.1, corner="sf_3v0_m40"), [spec("noise")], rows, lambda text: None)
    assert len(failures) == 2
    assert "sf_3v0_m40" in failures[0]
    assert failures[1].startswith("sizer:study:tt_3v6_125:noise: nothing misses")


@pytest.mark.parametrize("value,missed", [(1.399, True), (1.401, False), (2.799, False), (2.801, True)])
def test_both_edges_of_a_range_row(tmp_path, value, missed):
    rows = [{"corner": item.name, "ac.f0_mhz": value if item.name == "fs_3v0_125" else 2.0} for item in STUDY]
    failures = characterise.hold(rows, [spec("f0")], pending_rows(tmp_path), lambda text: None)
    assert bool(failures) == missed


@pytest.mark.parametrize("order", [(40.0, 60.0), (60.0, 40.0)])
def test_least_and_most_in_both_orders(tmp_path, order):
    rows = [{"corner": item.name, "loop.pm_deg": 56.0} for item in STUDY]
    rows[3]["loop.pm_deg"], rows[9]["loop.pm_deg"] = order
    printed = []
    failures = characterise.hold(rows, [spec("pm_dm")], pending_rows(tmp_path), printed.append)
    least = STUDY[3].name if order[0] == 40.0 else STUDY[9].name
    most = STUDY[9].name if order[0] == 40.0 else STUDY[3].name
    assert failures == [f"pm_dm at {least}: loop.pm_deg = 40 deg, the specification's limit is >= 55"]
    assert printed[-1] == f"characterise: pm_dm loop.pm_deg 40 at {least} to 60 at {most} deg over 21 corners"


def test_sigma_row_is_held_where_sampled(tmp_path):
    rows = [{"corner": item.name} for item in STUDY]
    rows[0]["offset.vos_sigma_mv"] = 1.6
    rows[5]["offset.vos_sigma_mv"] = 2.05
    failures = characterise.hold(rows, [spec("offset")], pending_rows(tmp_path), lambda text: None)
    assert failures == [f"offset at {STUDY[5].name}: offset.vos_sigma_mv = 2.05 mV, the specification's limit is <= 2"]


def test_sigma_row_without_a_sample_fails(tmp_path):
    rows = [{"corner": item.name} for item in STUDY]
    with pytest.raises(characterise.CharacteriseError, match="offset: no corner holds offset.vos_sigma_mv"):
        characterise.hold(rows, [spec("offset")], pending_rows(tmp_path), lambda text: None)


def test_own_row_names_the_project(tmp_path):
    rows = [{"corner": item.name, "startup.error_mv": 301.0} for item in STUDY]
    failures = characterise.hold(rows, [spec("startup")], pending_rows(tmp_path), lambda text: None)
    assert len(failures) == 21 and "the project's limit is <= 300" in failures[0]


def test_missing_figure_fails(tmp_path):
    rows = noise_rows(12.0)
    del rows[7]["noise.vn_1meg_nv"]
    with pytest.raises(characterise.CharacteriseError, match=f"{STUDY[7].name}: noise: no figure noise.vn_1meg_nv"):
        characterise.hold(rows, [spec("noise")], pending_rows(tmp_path), lambda text: None)


def test_stretch_rows_are_not_held(tmp_path):
    rows = [{"corner": item.name, "psrr.psrr_db": 30.0} for item in STUDY]
    assert characterise.hold(rows, [spec("psrr")], pending_rows(tmp_path), lambda text: None) == []


# configuration and pending list

def test_garbled_configuration_fails(tmp_path):
    (tmp_path / "bad.toml").write_text("include = \n")
    with pytest.raises(characterise.CharacteriseError, match="not valid TOML"):
        characterise.configuration("bad.toml", tmp_path)


def test_configuration_without_limits_file_fails(tmp_path):
    (tmp_path / "config.toml").write_text("[[bench]]\nname = \"loop\"\ndeck = \"benches/loop.spice\"\n")
    with pytest.raises(characterise.CharacteriseError, match="names no limits file"):
        characterise.configuration("config.toml", tmp_path)


def test_limit_that_is_not_a_number_fails(tmp_path):
    (tmp_path / "limits.toml").write_text("[[spec]]\nname = \"noise\"\nfigure = \"noise.vn_1meg_nv\"\nmax = \"20\"\n")
    (tmp_path / "config.toml").write_text("include = \"limits.toml\"\n")
    with pytest.raises(characterise.CharacteriseError, match="noise: max is '20', not a number"):
        characterise.configuration("config.toml", tmp_path)


@pytest.mark.parametrize("text,message", [
    ("sizer:study:noise  no corner\n", "does not have the form"),
    ("sizer:study:tt_3v3_27:noise\n", "gives no reason"),
])
def test_garbled_pending_row_fails(tmp_path, text, message):
    with pytest.raises(pending.PendingError, match=message):
        pending_rows(tmp_path, text)


@pytest.mark.parametrize("key,message", [
    ("sizer:study:tt_3v3_28:noise", "names no study corner"),
    ("sizer:study:*:phase_margin", "names no row of the specification"),
])
def test_pending_row_naming_nothing_fails(tmp_path, key, message):
    path = tmp_path / "pending"
    path.write_text(f"{key}  a reason\n")
    with pytest.raises(pending.PendingError, match=message):
        characterise.study_pending(path, specification())


def test_missing_pending_list_fails(tmp_path):
    with pytest.raises(pending.PendingError, match="the pending list is missing"):
        pending.read(tmp_path / "none", "study")


# offset samples reduced to one row per corner

def test_offset_samples_reduce_to_sigma_and_mean():
    tt = corners.find("tt_3v3_27")
    offsets = [1.0, -2.0, 0.5, 3.0]
    done = {characterise.Run("offset", Path("offset.spice"), tt, seed): ({"vos_mv": value}, [])
            for seed, value in enumerate(offsets, start=1)}
    done[characterise.Run("noise", Path("noise.spice"), tt)] = ({"vn_1meg_nv": 12.5}, ["a note"])
    rows, samples = characterise.collect(done, [tt])

    # hand values: mean 0.625, squared deviations 12.6875 over 3 degrees of freedom
    assert rows[0]["offset.vos_mean_mv"] == pytest.approx(0.625)
    assert rows[0]["offset.vos_sigma_mv"] == pytest.approx(math.sqrt(12.6875 / 3))
    assert rows[0]["offset.vos_sigma_mv"] == pytest.approx(statistics.stdev(offsets))
    assert rows[0]["offset.samples"] == 4
    assert rows[0]["noise.vn_1meg_nv"] == 12.5 and rows[0]["notes"] == "noise: a note"
    assert sorted(samples["tt_3v3_27"]) == list(enumerate(offsets, start=1))


def test_plan_samples_offset_at_two_corners_only():
    study = corners.study()
    found = characterise.plan({"offset": Path("o.spice"), "hd3": Path("h.spice"), "noise": Path("n.spice")}, study,
                              [study[0], corners.find("ss_3v0_m40")])
    assert len(found) == 2 * 40 + 2 * 21
    assert found[0].bench == "hd3"
    assert {run.corner.name for run in found if run.bench == "offset"} == {"tt_3v3_27", "ss_3v0_m40"}
    assert len({run.name for run in found}) == len(found)


# runs that fail name their bench and corner

def test_rejected_deck_names_bench_and_corner(tmp_path):
    runs = characterise.plan({"rejected": CASES / "rejected_bench.spice"}, [corners.find("ss_3v0_125")], [])
    with pytest.raises(characterise.CharacteriseError, match="rejected at ss_3v0_125"):
        characterise.execute(runs, VIEWS, tmp_path, ROOT, {"rejected": ("vn_1meg_nv",)}, 1)


def test_deck_without_its_figure_names_bench_and_corner(tmp_path):
    runs = characterise.plan({"noise": ROOT / "benches" / "noise.spice"}, [corners.find("tt_3v3_27")], [])
    with pytest.raises(characterise.CharacteriseError, match="noise at tt_3v3_27: .*printed no vn_2meg_nv"):
        characterise.execute(runs, VIEWS, tmp_path, ROOT, {"noise": ("vn_1meg_nv", "vn_2meg_nv")}, 1)


def test_killed_run_names_bench_and_corner(tmp_path):
    runs = characterise.plan({"killed": CASES / "killed_bench.spice"}, [corners.find("ff_3v6_m40")], [])
    with pytest.raises(characterise.CharacteriseError, match="killed at ff_3v6_m40: .*killed by signal 9"):
        characterise.execute(runs, VIEWS, tmp_path, ROOT, {}, 1)


def test_rejected_deck_stops_the_command(tmp_path, capsys):
    config = tmp_path / "config.toml"
    benches = characterise.configuration(CONFIG, ROOT)[0]
    config.write_text(f"include = \"{ROOT / 'signoff' / 'rauch_lpf.limits.toml'}\"\n" + "".join(
        f"[[bench]]\nname = \"{name}\"\ndeck = \"{CASES / 'rejected_bench.spice'}\"\n" for name in benches))
    code = main(["characterise", "--config", str(config), "--runs", str(tmp_path / "runs"),
                 "--out", str(tmp_path / "out.csv"), "--jobs", "2"])
    error = capsys.readouterr().err
    print(error)
    assert code == 1
    assert "ngspice" in error and " at " in error
    assert not (tmp_path / "out.csv").exists()


# corner set-up against the tables and the design point

POINT = ROOT / "build" / "design" / "rauch_2m.json"
PREDICTION = ROOT / "build" / "predict" / "rauch_2m.csv"


def setup_errors(values, corner, point, found, predicted):
    """Distances of one corner's runs from the tables and the prediction that exceed their tolerances."""
    pair = point["devices"]["pair"]
    table = found.point(pair["device"], corner.process, corner.temperature, pair["l"], values["op.m1_vds"],
                        values["op.m1_vsb"], vgs=values["op.m1_vgs"])
    resistor = network.resistance(found.passive(corner.passive, corner.temperature),
                                  point["network"]["drawn"]["r2_squares"], point["design"]["layout"]["resistor_width"])
    checks = (("M1 drain current, tables at its terminal voltages", table["id"] * pair["w"] * 1e6, values["op.m1_id_ua"], 0.03),
              ("M1 gm, tables at its terminal voltages", table["gm"] * pair["w"] * 1e3, values["op.m1_gm_ms"], 0.03),
              ("M1 gm, design point", float(predicted["gm1_ms"]), values["op.m1_gm_ms"], 0.03),
              ("R2, passive factors of the tables", resistor / 1e3, values["ac.zt_kohm"], 0.01))
    errors = []
    for name, expected, simulated, tolerance in checks:
        print(f"{corner.name} ({corner.process}, {corner.temperature:g} C, {corner.passive}): {name} "
              f"{expected:.4g} against {simulated:.4g} simulated, {100 * (simulated / expected - 1):+.2f} %")
        if abs(simulated / expected - 1) > tolerance:
            errors.append(name)
    return errors


def setup_runs(corner, folder):
    benches = {name: ROOT / "benches" / f"{name}.spice" for name in ("op", "supply", "ac")}
    runs = characterise.plan(benches, [corner], [])
    done = characterise.execute(runs, VIEWS, folder, ROOT, {"op": characterise.COMPARED["op"]}, 3)
    rows, _ = characterise.collect(done, [corner])
    return rows[0]


@pytest.fixture(scope="module")
def design():
    assert POINT.is_file() and PREDICTION.is_file(), "run make predict first"
    rows = {row["corner"]: row for row in csv.DictReader(
        line for line in PREDICTION.read_text().splitlines() if not line.startswith("#"))}
    return json.loads(POINT.read_text()), rows


@pytest.mark.parametrize("name", ["ss_3v0_125", "ff_3v6_m40"])
def test_corner_setup_against_tables_and_design_point(tables, design, tmp_path, name):
    point, predicted = design
    corner = corners.find(name)
    assert setup_errors(setup_runs(corner, tmp_path), corner, point, tables, predicted[name]) == []


@pytest.mark.parametrize("name", [
    pytest.param("ss_3v0_125", marks=pytest.mark.xfail(strict=True, reason=(
        "The supply current is predicted 4.3 % high at ss_3v0_125 (1.453 against 1.393 mA), because the translinear "
        "estimate of the output devices' quiescent current is 355 against 325 uA there (op bench); it passed at 2.8 % "
        "on the design before the CMFB loads, MR3 and MR6 were cascoded."))),
    pytest.param("ff_3v6_m40", marks=pytest.mark.xfail(strict=True, reason=(
        "The supply current is predicted 11.3 % high at ff_3v6_m40 (1.590 against 1.429 mA), because the translinear "
        "estimate of the output devices' quiescent current is 424 against 342 uA there (op bench).")))])
def test_supply_against_design_point(design, tmp_path, name):
    _, predicted = design
    values = setup_runs(corners.find(name), tmp_path)
    expected = float(predicted[name]["idd_ma"])
    print(f"{name}: supply {values['supply.idd_ma']:.4f} mA simulated against {expected:.4f} mA predicted")
    assert values["supply.idd_ma"] == pytest.approx(expected, rel=0.03)


@pytest.mark.parametrize("wrong", [
    corners.Corner("ss_3v0_125", "ss", 3.0, 27.0, "wcs"),
    corners.Corner("ss_3v0_125", "ff", 3.0, 125.0, "bcs"),
    corners.Corner("ff_3v6_m40", "ff", 3.6, -40.0, "typ"),
], ids=["ss_3v0_125_at_27C", "ss_3v0_125_as_ff", "ff_3v6_m40_typ_passives"])
def test_corner_setup_check_catches_a_wrong_corner(tables, design, tmp_path, wrong):
    point, predicted = design
    right = corners.find(wrong.name)
    assert setup_errors(setup_runs(wrong, tmp_path), right, point, tables, predicted[right.name]) != []


def test_operating_point_against_startup_and_supply_benches(tmp_path):
    # op.vocm_mv of an operating point against the end of the supply ramp, and op.idd_ma against the supply bench
    corner = corners.find("tt_3v3_27")
    benches = {name: ROOT / "benches" / f"{name}.spice" for name in ("op", "supply", "startup")}
    done = characterise.execute(characterise.plan(benches, [corner], []), VIEWS, tmp_path, ROOT,
                                {"op": characterise.COMPARED["op"], "startup": ("error_mv",)}, 3)
    row = characterise.collect(done, [corner])[0][0]
    print(f"output common mode {row['op.vocm_mv']:.2f} mV above vcm, start-up error {row['startup.error_mv']:.2f} mV, "
          f"supply {row['op.idd_ma']:.4f} mA and {row['supply.idd_ma']:.4f} mA")
    assert row["op.vocm_mv"] > 0
    assert row["op.vocm_mv"] == pytest.approx(row["startup.error_mv"], abs=1.0)
    assert row["op.idd_ma"] == pytest.approx(row["supply.idd_ma"], rel=1e-4)


# mirrors of the bias generator against an operating point

MIRRORS = ("mr1", "mr2", "mr3", "mr4", "mr5", "mr6", "mr7")

# both ends of the supply and temperature, and ss_3v0_m40, where vbatp sits below vbt and MR22 runs in triode
MIRROR_CORNERS = ("ss_3v0_125", "ff_3v6_m40", "ss_3v0_m40")


@pytest.fixture(scope="module")
def mirrors(tmp_path_factory):
    found = {}
    for name in MIRROR_CORNERS:
        corner = corners.find(name)
        runs = characterise.plan({"op": ROOT / "benches" / "op.spice"}, [corner], [])
        done = characterise.execute(runs, VIEWS, tmp_path_factory.mktemp(name), ROOT, {"op": characterise.COMPARED["op"]}, 1)
        found[name] = characterise.collect(done, [corner])[0][0]
    return found


@pytest.mark.parametrize("corner,mirror", [(corner, mirror) for corner in MIRROR_CORNERS for mirror in MIRRORS])
def test_bias_mirror_copies_its_ratio(design, mirrors, corner, mirror):
    point, _ = design
    branch = point["bias"]["branch"] * 1e6
    simulated = mirrors[corner][f"op.{mirror}_id_ua"]
    print(f"{mirror.upper()} at {corner}: {simulated:.3f} uA against {branch:.3f} uA, {100 * (simulated / branch - 1):+.2f} %")
    assert simulated == pytest.approx(branch, rel=0.03)
