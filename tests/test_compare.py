"""Comparison of the prediction with the characterisation."""

import csv
import os

import pytest

from sawless_sizer import compare, corners, pending
from sawless_sizer.cli import main

STUDY = corners.study()
FIGURES = {figure.name: figure for figure in compare.FIGURES}

# predicted and simulated values that agree at every corner
PREDICTED = {"fc_mhz": 100.0, "pm_deg": 60.0, "gm_db": 12.0, "loop_gain_db": 24.0, "fc_cm_mhz": 20.0,
             "pm_cm_deg": 70.0, "gm_cm_db": 18.0, "loop_gain_cm_db": -3.0, "noise_nv": 12.0, "idd_ma": 1.3,
             "swing_vpp": 4.0, "f0_mhz": 2.0, "zt_kohm": 5.0, "offset_mv": 1.2, "vocm_mv": 12.0}
SIMULATED = {"loop.fc_mhz": 100.0, "loop.pm_deg": 60.0, "loop.gm_db": 12.0, "loop.gain_2meg_db": 24.0,
             "cmloop.fc_mhz": 20.0, "cmloop.pm_deg": 70.0, "cmloop.gm_db": 18.0, "cmloop.gain_2meg_db": -3.0,
             "noise.vn_1meg_nv": 12.0, "supply.idd_ma": 1.3, "swing.vout_pp": 4.0, "ac.f0_mhz": 2.0,
             "ac.zt_kohm": 5.0, "op.vocm_mv": 12.0, "offset.vos_sigma_mv": ""}


def line(name, predicted, simulated, corner="tt_3v3_27"):
    figure = FIGURES[name]
    return {"corner": corner, "figure": figure, "predicted": predicted, "simulated": simulated,
            "mismatch": figure.mismatch(predicted, simulated)}


def no_pending(tmp_path, text=""):
    path = tmp_path / "pending"
    path.write_text(text)
    return pending.read(path, "compare", sizes=(1, 2))


def write_table(path, rows, header):
    with path.open("w", newline="") as handle:
        handle.write(f"# {header}\n")
        writer = csv.DictWriter(handle, fieldnames=["corner", *rows[0][1]])
        writer.writeheader()
        for corner, values in rows:
            writer.writerow({"corner": corner, **values})
    return path


@pytest.fixture
def files(tmp_path):
    """A design point, a prediction and a characterisation that agree, the point oldest."""
    point = tmp_path / "point.json"
    point.write_text("{}\n")
    os.utime(point, (1_000_000, 1_000_000))
    prediction = write_table(tmp_path / "predict.csv", [(corner.name, dict(PREDICTED)) for corner in STUDY], "predict")
    simulated = [(corner.name, dict(SIMULATED)) for corner in STUDY]
    simulated[0][1]["offset.vos_sigma_mv"] = 1.5
    characterisation = write_table(tmp_path / "characterise.csv", simulated, "characterise")
    return point, prediction, characterisation


# tolerances just past and just inside their edges, prediction above and below

@pytest.mark.parametrize("name,simulated,inside,outside", [
    ("fc_dm", 100.0, (119.9, 80.1), (120.1, 79.9)),
    ("fc_cm", 20.0, (23.98, 16.02), (24.02, 15.98)),
    ("pm_dm", 50.0, (57.9, 42.1), (58.1, 41.9)),
    ("pm_cm", 65.0, (72.9, 57.1), (73.1, 56.9)),
    ("gm_dm", 6.0, (8.9, 3.1), (9.1, 2.9)),
    ("gm_cm", 16.0, (18.9, 13.1), (19.1, 12.9)),
    ("vocm", 15.0, (24.9, 5.1), (25.1, 4.9)),
])
def test_tolerance_edges(tmp_path, name, simulated, inside, outside):
    for predicted in inside:
        found = [line(name, predicted, simulated)]
        assert compare.judge(found, no_pending(tmp_path)) == []
        assert found[0]["state"] == "met"
    for predicted in outside:
        failures = compare.judge([line(name, predicted, simulated)], no_pending(tmp_path))
        print(failures)
        assert len(failures) == 1 and name in failures[0] and "tt_3v3_27" in failures[0]


def test_figures_without_tolerance_are_printed_only(tmp_path):
    found = [line("gain_dm", 30.0, 20.0), line("noise", 24.0, 12.0), line("swing", 1.0, 6.0)]
    assert compare.judge(found, no_pending(tmp_path)) == []
    assert {item["state"] for item in found} == {"printed"}


def test_mismatch_against_hand_values():
    # 109.2 MHz predicted against 113.3 MHz simulated is 3.62 % low, 69.0 deg against 45.1 deg is 23.9 deg high
    assert line("fc_dm", 109.2, 113.3)["mismatch"] == pytest.approx(-3.6187, abs=1e-3)
    assert line("pm_dm", 69.0, 45.1)["mismatch"] == pytest.approx(23.9)
    assert line("gm_dm", 14.1, 5.1)["mismatch"] == pytest.approx(9.0)
    assert line("supply", 1.304, 1.305)["mismatch"] == pytest.approx(-0.0766, abs=1e-3)


@pytest.mark.parametrize("order", [(3.0, -9.0), (-9.0, 3.0)])
def test_worst_mismatch_in_both_orders(order):
    found = [line("pm_dm", 50.0 + mismatch, 50.0, corner=corner) for mismatch, corner in
             zip(order, ("tt_3v3_27", "ss_3v0_125"))]
    found.append(line("gm_dm", 30.0, 10.0, corner="ff_3v6_m40"))
    worst = compare.worst(found, "pm_dm")
    assert worst["mismatch"] == pytest.approx(-9.0)
    assert worst["corner"] == ("ss_3v0_125" if order[0] == 3.0 else "tt_3v3_27")


@pytest.mark.parametrize("order", [(1.2, 25.0), (25.0, 1.2)])
def test_worst_relative_mismatch_in_both_orders(order):
    found = [line("fc_dm", 100.0 * (1 + mismatch / 100), 100.0, corner=corner) for mismatch, corner in
             zip(order, ("tt_3v3_27", "ff_3v6_125"))]
    worst = compare.worst(found, "fc_dm")
    assert worst["mismatch"] == pytest.approx(25.0)
    assert worst["corner"] == ("ff_3v6_125" if order[0] == 1.2 else "tt_3v3_27")


# known misses in the pending list

def test_listed_miss_is_printed_and_passes(tmp_path):
    rows = no_pending(tmp_path, "sizer:compare:pm_dm  finding R15, best 50.3 deg at ss_3v0_125\n")
    printed = []
    found = [line("pm_dm", 69.0, 45.1)]
    assert compare.judge(found, rows, printed.append) == []
    assert found[0]["state"] == "pending"
    assert any(text.startswith("compare: pending pm_dm at tt_3v3_27") for text in printed)


def test_listed_miss_at_another_corner_fails(tmp_path):
    rows = no_pending(tmp_path, "sizer:compare:pm_dm:ss_*  only the slow corners\n")
    failures = compare.judge([line("pm_dm", 69.0, 45.1, corner="ff_3v6_m40"),
                              line("pm_dm", 69.0, 50.1, corner="ss_3v0_125")], rows)
    assert len(failures) == 1 and "ff_3v6_m40" in failures[0]


def test_pending_row_without_a_miss_fails(tmp_path):
    rows = no_pending(tmp_path, "sizer:compare:gm_dm  was missed\n")
    failures = compare.judge([line("gm_dm", 6.0, 5.5)], rows)
    assert failures == ["sizer:compare:gm_dm: nothing misses under this pending row, so it must be removed"]


def test_pending_row_of_an_unknown_figure_fails(files, tmp_path):
    point, prediction, characterisation = files
    path = tmp_path / "pending"
    path.write_text("sizer:compare:phase  no such figure\n")
    with pytest.raises(pending.PendingError, match="names no compared figure"):
        compare.compare(prediction, characterisation, point, tmp_path / "out.csv", pending_path=path)


def test_pending_row_without_reason_fails(tmp_path):
    with pytest.raises(pending.PendingError, match="gives no reason"):
        no_pending(tmp_path, "sizer:compare:pm_dm\n")


# whole comparison from its files

def test_agreeing_files_pass(files, tmp_path, capsys):
    point, prediction, characterisation = files
    found = compare.compare(prediction, characterisation, point, tmp_path / "out.csv", pending_path=no_pending_file(tmp_path))
    printed = capsys.readouterr().out
    assert "compare: worst fc_dm +0.00 % at tt_3v3_27" in printed
    assert len([item for item in found if item["figure"].name == "offset"]) == 1
    written = list(csv.DictReader(line for line in (tmp_path / "out.csv").read_text().splitlines()
                                  if not line.startswith("#")))
    assert len(written) == len(found) == 21 * 14 + 1


def no_pending_file(tmp_path):
    path = tmp_path / "empty_pending"
    path.write_text("")
    return path


def test_unlisted_miss_fails_through_the_command(files, tmp_path, capsys):
    point, prediction, characterisation = files
    text = characterisation.read_text().replace("ss_3v0_125,100.0,60.0", "ss_3v0_125,100.0,51.0")
    characterisation.write_text(text)
    code = main(["compare", str(point), "--prediction", str(prediction), "--characterisation", str(characterisation),
                 "--pending", str(no_pending_file(tmp_path)), "--out", str(tmp_path / "out.csv")])
    assert code == 1
    assert "pm_dm at ss_3v0_125" in capsys.readouterr().err


def test_missing_corner_fails(files, tmp_path):
    point, prediction, characterisation = files
    text = "\n".join(line for line in characterisation.read_text().splitlines() if not line.startswith("fs_3v6_125"))
    characterisation.write_text(text + "\n")
    with pytest.raises(compare.CompareError, match=f"{characterisation}: no row for corner fs_3v6_125"):
        compare.compare(prediction, characterisation, point, tmp_path / "out.csv", pending_path=no_pending_file(tmp_path))


def test_missing_figure_fails(files, tmp_path):
    point, prediction, characterisation = files
    lines = prediction.read_text().splitlines()
    lines[1] = lines[1].replace("pm_cm_deg", "pm_cm")
    prediction.write_text("\n".join(lines) + "\n")
    with pytest.raises(compare.CompareError, match=f"{prediction}: no column pm_cm_deg"):
        compare.compare(prediction, characterisation, point, tmp_path / "out.csv", pending_path=no_pending_file(tmp_path))


@pytest.mark.parametrize("which,old,new,message", [
    ("characterisation", "ff_3v0_m40,100.0,60.0", "ff_3v0_m40,,60.0", "ff_3v0_m40: loop.fc_mhz is '', not a number"),
    ("prediction", "sf_3v6_125,100.0,60.0", "sf_3v6_125,1O0.0,60.0", "sf_3v6_125: fc_mhz is '1O0.0', not a number"),
    ("prediction", "tt_3v0_125,100.0,60.0", "tt_3v0_125,nan,60.0", "tt_3v0_125: fc_mhz is nan, not a finite number"),
], ids=["empty", "garbled", "nan"])
def test_unreadable_figure_fails(files, tmp_path, which, old, new, message):
    point, prediction, characterisation = files
    path = prediction if which == "prediction" else characterisation
    path.write_text(path.read_text().replace(old, new))
    with pytest.raises(compare.CompareError, match=f"{path}: {message}"):
        compare.compare(prediction, characterisation, point, tmp_path / "out.csv", pending_path=no_pending_file(tmp_path))


@pytest.mark.parametrize("which", ["prediction", "characterisation"])
def test_file_older_than_the_design_point_fails(files, tmp_path, which):
    point, prediction, characterisation = files
    stale = prediction if which == "prediction" else characterisation
    os.utime(stale, (999_000, 999_000))
    with pytest.raises(compare.CompareError, match=f"{stale} is older than the design point {point}"):
        compare.compare(prediction, characterisation, point, tmp_path / "out.csv", pending_path=no_pending_file(tmp_path))


def test_missing_characterisation_fails(files, tmp_path):
    point, prediction, _ = files
    with pytest.raises(compare.CompareError, match="missing, run make characterise"):
        compare.compare(prediction, tmp_path / "none.csv", point, tmp_path / "out.csv",
                        pending_path=no_pending_file(tmp_path))


def test_duplicated_corner_fails(files, tmp_path):
    point, prediction, characterisation = files
    lines = characterisation.read_text().splitlines()
    row = next(line for line in lines if line.startswith("ss_3v0_125,"))
    characterisation.write_text("\n".join(lines + [row.replace("100.0", "101.0", 1)]) + "\n")
    with pytest.raises(compare.CompareError, match=f"{characterisation}: two rows for corner ss_3v0_125"):
        compare.compare(prediction, characterisation, point, tmp_path / "out.csv", pending_path=no_pending_file(tmp_path))
