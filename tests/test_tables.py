"""gm/ID tables against direct ngspice runs and hand calculations."""

import re
import shutil
from pathlib import Path

import numpy as np
import pytest

from sawless_sizer import mismatch, passives, runner, tablebuild, tables
from sawless_sizer.lookup import Tables, size

ROOT = Path(__file__).resolve().parents[1]
SLICE = ROOT / "tests" / "cases" / "table_slice"
BOLTZMANN = 1.380649e-23
WIDTH = 5.0


@pytest.fixture(scope="module")
def slice_tables():
    assert (SLICE / "sg13_hv_nmos_tt.npz").is_file(), "the table slice is missing, run tests/cases/make_table_slice.py"
    return Tables(SLICE)


def operating_point(folder, device, length, vgs, vds, vsb, names, width=WIDTH, analysis=""):
    """Direct ngspice operating point of one device, and the values of names."""
    sign = 1 if device.endswith("nmos") else -1
    device_name = f"@n.xm.n{device}"
    text = f"""* direct operating point of {device}
.lib cornerMOShv.lib mos_tt
.temp 27
vg g 0 dc {sign * vgs} ac 0
vd d 0 dc {sign * vds} ac 0
vs s 0 0
vb b 0 {-sign * vsb}
xm d g s b {device} w={width}u l={length}u ng=1
.control
op
print {' '.join(f'{device_name}[{name}]' for name in names)} > op.txt
{analysis}
.endc
.end
"""
    outputs = ("op.txt", "ac.txt") if analysis else ("op.txt",)
    run = runner.run_one(runner.Deck("op", text, outputs), Path(folder) / "op", runner.spiceinit())
    values = {}
    for path in outputs:
        for found in re.finditer(r"^(\S+)\s*=\s*(\S+)\s*$", (run / path).read_text(), re.M):
            values[found.group(1).split("[")[-1].rstrip("]")] = float(found.group(2))
    return values


def test_lookup_between_grid_lines_matches_operating_point(slice_tables, tmp_path):
    # the input pair's bias, every axis off the grid
    point = slice_tables.point("sg13_hv_nmos", "tt", 27, 2.0, 2.3, 0.6, gm_id=14.0)
    names = ["gm", "gds", "gmb", "cgg", "cgsol", "cgdol", "lp_cgbov", "vth", "vdss"]
    direct = operating_point(tmp_path, "sg13_hv_nmos", 2.0, point["vgs"], 2.3, 0.6, names)
    cgg = direct["cgg"] + direct["cgsol"] + direct["cgdol"] + direct["lp_cgbov"]
    sized = size(point, WIDTH)
    pairs = (("gm", direct["gm"]), ("gds", direct["gds"]), ("cgg", cgg), ("gmb", direct["gmb"]),
             ("vth", direct["vth"]), ("vdsat", direct["vdss"]))
    for key, value in pairs:
        print(f"{key}: table {sized[key]:.5g}, ngspice {value:.5g}, {sized[key] / value - 1:+.2%}")
        assert sized[key] == pytest.approx(value, rel=0.02)


def test_capacitances_match_an_ac_simulation(slice_tables, tmp_path):
    # gate and drain currents of a small-signal drive give Cgg, Cgd and Cdd
    point = slice_tables.point("sg13_hv_pmos", "tt", 27, 2.0, 1.5, 0.0, gm_id=10.0)
    analysis = "\n".join([
        "alter vg ac = 1",
        "ac lin 1 1meg 1meg",
        "let cgg = abs(imag(i(vg))) / (2 * pi * 1e6)",
        "print cgg > ac.txt",
        "alter vg ac = 0",
        "alter vd ac = 1",
        "ac lin 1 1meg 1meg",
        "let cgd = abs(imag(i(vg))) / (2 * pi * 1e6)",
        "let cdd = abs(imag(i(vd))) / (2 * pi * 1e6)",
        "print cgd cdd >> ac.txt",
    ])
    direct = operating_point(tmp_path, "sg13_hv_pmos", 2.0, point["vgs"], 1.5, 0.0, ["gm"], analysis=analysis)
    sized = size(point, WIDTH)
    for key in ("cgg", "cgd", "cdd"):
        print(f"{key}: table {sized[key]:.5g} F, AC {direct[key]:.5g} F, {sized[key] / direct[key] - 1:+.2%}")
        assert sized[key] == pytest.approx(direct[key], rel=0.03)


def test_thermal_noise_matches_hand_calculation(slice_tables, tmp_path):
    # 4kT gamma / gm with gamma from the model's own channel noise at the operating point
    point = slice_tables.point("sg13_hv_nmos", "tt", 27, 2.0, 2.3, 0.0, gm_id=10.0)
    direct = operating_point(tmp_path, "sg13_hv_nmos", 2.0, point["vgs"], 2.3, 0.0, ["gm", "sid", "sfl", "lp_ef"])
    kt4 = 4 * BOLTZMANN * (27 + 273.15)
    gamma = direct["sid"] / (kt4 * direct["gm"])
    hand = kt4 * gamma / direct["gm"]
    sized = size(point, WIDTH)
    print(f"gamma = {gamma:.3f}, thermal: table {sized['noise_thermal']:.4g}, hand {hand:.4g} V2/Hz")
    assert sized["noise_flicker"] < 0.2 * sized["noise_thermal"], "flicker is not small at this point"
    assert sized["noise_thermal"] == pytest.approx(hand, rel=0.10)

    # flicker against the model's 1 Hz density and exponent
    flicker = direct["sfl"] / 1e6 ** direct["lp_ef"] / direct["gm"] ** 2
    print(f"flicker: table {sized['noise_flicker']:.4g}, from the operating point {flicker:.4g} V2/Hz")
    assert sized["noise_flicker"] == pytest.approx(flicker, rel=0.10)


def chi_bounds(samples):
    """Ratio of a sample sigma to the true one that 99 % of draws stay within (Wilson-Hilferty)."""
    freedom = samples - 1
    bounds = []
    for z in (-2.5758, 2.5758):
        quantile = freedom * (1 - 2 / (9 * freedom) + z * np.sqrt(2 / (9 * freedom))) ** 3
        bounds.append(np.sqrt(quantile / freedom))
    return bounds


@pytest.mark.parametrize("device,polarity", [("sg13_hv_nmos", "n"), ("sg13_hv_pmos", "p")])
def test_pelgrom_coefficient_predicts_a_fourth_size(slice_tables, tmp_path, device, polarity):
    # 40 samples at 2 um x 3 um, a size the coefficients were not fitted on
    coefficients = slice_tables.pelgrom(device)
    deck = mismatch.deck(device, polarity, 2.0, 3.0, 40, 9001, 1.5, 0.1, name="fourth_size")
    run = runner.run_one(deck, tmp_path / "fourth_size", runner.spiceinit())
    sigma_vth, sigma_beta = mismatch.spread(mismatch.read_samples(run, 40, "fourth_size"))
    low, high = chi_bounds(40)
    print(f"99 % spread of a 40-sample sigma: {low:.3f} to {high:.3f}")
    for name, sample, coefficient in (("VT", sigma_vth, coefficients["avt"]), ("beta", sigma_beta, coefficients["abeta"])):
        predicted = coefficient / np.sqrt(2.0 * 3.0)
        print(f"{device} sigma {name}: sample {sample:.4g}, Pelgrom {predicted:.4g}, ratio {sample / predicted:.3f}")
        assert low <= sample / predicted <= high


def test_pelgrom_fit_of_hand_values():
    coefficient, each = mismatch.pelgrom([(1.0, 1.0), (4.0, 4.0)], [0.007, 0.00175])
    assert coefficient == pytest.approx(0.007)
    assert list(each) == pytest.approx([0.007, 0.007])


def test_spread_takes_the_threshold_out_of_the_current():
    # a pure threshold spread must leave no current factor spread
    vth = np.array([0.60, 0.61, 0.59, 0.62])
    gm_id = 5.0
    current = 1e-4 * (1 - gm_id * (vth - vth.mean()))
    sigma_vth, sigma_beta = mismatch.spread({"vth": vth, "ids": current, "gm": gm_id * current})
    assert sigma_vth == pytest.approx(np.std(vth, ddof=1))
    assert sigma_beta < 0.02 * gm_id * sigma_vth


def test_passives_follow_the_model_cards(slice_tables):
    # rppd 260 ohm/sq on a width of w + 6 nm, cap_cmim 1.5 fF/um2, corners at -10 % and +10 %
    typical = slice_tables.passive("typ", 27)
    assert typical["rsh"] == pytest.approx(260.0 * 2.0 / 2.006, rel=0.01)
    assert typical["carea"] == pytest.approx(1.5e-15, rel=0.01)
    for corner, factor in (("bcs", 0.9), ("wcs", 1.1)):
        values = slice_tables.passive(corner, 27)
        assert values["rsh"] / typical["rsh"] == pytest.approx(factor, rel=0.005)
        assert values["carea"] / typical["carea"] == pytest.approx(factor, rel=0.005)

    # rppd tc1 = 170 ppm/K on the sheet
    hot, cold = slice_tables.passive("typ", 125), slice_tables.passive("typ", -40)
    slope = (hot["rsh"] - cold["rsh"]) / 165 / typical["rsh"]
    print(f"rppd: {typical['rsh']:.1f} ohm/sq, {slope * 1e6:.0f} ppm/K")
    assert slope == pytest.approx(170e-6 + 0.4e-6 * (125 - 40 - 2 * 27), rel=0.1)


def test_sheet_and_density_of_hand_values():
    # 250 ohm/sq on the fitted width with 40 ohm of ends, 1.5 fF/um2 with 40 aF/um of edge
    width = passives.RESISTOR_W
    resistances = {"ra": 250 * 10 / width + 40, "rb": 250 * 20 / width + 40}
    assert passives.sheet(resistances) == pytest.approx((250.0, 40.0))
    capacitances = {"ca": 1.5e-15 * 100 + 40e-18 * 40, "cb": 1.5e-15 * 400 + 40e-18 * 80}
    assert passives.density(capacitances) == pytest.approx((1.5e-15, 40e-18))
    tc1, tc2, value = passives.coefficients([-40, 27, 125], [100 * (1 + 1e-3 * -67), 100, 100 * (1 + 1e-3 * 98)])
    assert (tc1, tc2, value) == pytest.approx((1e-3, 0.0, 100.0), abs=1e-9)


def test_lookup_modes_agree(slice_tables):
    by_gm_id = slice_tables.point("sg13_hv_pmos", "tt", 27, 0.5, 1.8, 1.13, gm_id=10.0)
    by_density = slice_tables.point("sg13_hv_pmos", "tt", 27, 0.5, 1.8, 1.13, id_w=by_gm_id["id"])
    by_vgs = slice_tables.point("sg13_hv_pmos", "tt", 27, 0.5, 1.8, 1.13, vgs=by_gm_id["vgs"])
    assert by_gm_id["gm_id"] == pytest.approx(10.0, rel=1e-3)
    for point in (by_density, by_vgs):
        assert point["vgs"] == pytest.approx(by_gm_id["vgs"], abs=1e-4)
        assert point["gm"] == pytest.approx(by_gm_id["gm"], rel=1e-3)


# edges of the slice grid: temperature 27, L 0.5 and 2, VDS 0.1 to 3.6, VSB 0 to 1.5, VGS 0 to 3.6
EDGES = [
    ("L", dict(length=0.5)), ("L", dict(length=2.0)),
    ("VDS", dict(vds=0.1)), ("VDS", dict(vds=3.6)),
    ("VSB", dict(vsb=0.0)), ("VSB", dict(vsb=1.5)),
    ("VGS", dict(vgs=0.0)), ("VGS", dict(vgs=3.6)),
]
OUTSIDE = [
    ("temperature", dict(temperature=26.0)), ("temperature", dict(temperature=28.0)),
    ("L", dict(length=0.45)), ("L", dict(length=2.01)), ("L", dict(length=1.0)),
    ("VDS", dict(vds=0.09)), ("VDS", dict(vds=3.61)),
    ("VSB", dict(vsb=-0.01)), ("VSB", dict(vsb=1.51)),
    ("VGS", dict(vgs=-0.01)), ("VGS", dict(vgs=3.61)),
    ("gm/ID", dict(gm_id=60.0)), ("gm/ID", dict(gm_id=0.01)),
    ("ID/W", dict(id_w=1.0)), ("ID/W", dict(id_w=1e-30)),
]


def lookup(tables_in, device="sg13_hv_nmos", **changes):
    arguments = dict(temperature=27, length=2.0, vds=1.5, vsb=0.0)
    arguments.update(changes)
    if not any(key in changes for key in ("vgs", "gm_id", "id_w")):
        arguments["vgs"] = 1.0
    return tables_in.point(device, "tt", arguments.pop("temperature"), arguments.pop("length"),
                           arguments.pop("vds"), arguments.pop("vsb"), **arguments)


@pytest.mark.parametrize("device", ["sg13_hv_nmos", "sg13_hv_pmos"])
@pytest.mark.parametrize("axis,changes", EDGES)
def test_lookup_at_grid_edge(slice_tables, device, axis, changes):
    point = lookup(slice_tables, device, **changes)
    assert np.isfinite(point["gm"]) and point["id"] > 0


@pytest.mark.parametrize("axis,changes", OUTSIDE)
def test_lookup_just_outside_fails(slice_tables, axis, changes):
    with pytest.raises(tables.TableError) as error:
        lookup(slice_tables, **changes)
    print(error.value)
    assert str(error.value).startswith(f"{axis} = ")


def test_wrong_device_fails(slice_tables):
    with pytest.raises(tables.TableError, match="no tables for device 'nokit'"):
        lookup(slice_tables, device="nokit")


def test_wrong_corner_fails(slice_tables):
    with pytest.raises(tables.TableError, match="no tables for process corner 'nokit'"):
        slice_tables.point("sg13_hv_nmos", "nokit", 27, 2.0, 1.5, 0.0, vgs=1.0)


def test_missing_table_fails(tmp_path):
    with pytest.raises(tables.TableError, match="is missing"):
        lookup(Tables(tmp_path))


def test_truncated_table_fails(tmp_path):
    data = (SLICE / "sg13_hv_nmos_tt.npz").read_bytes()
    (tmp_path / "sg13_hv_nmos_tt.npz").write_bytes(data[: len(data) // 2])
    with pytest.raises(tables.TableError, match="cannot be read"):
        lookup(Tables(tmp_path))


def test_table_without_a_quantity_fails(tmp_path):
    with np.load(SLICE / "sg13_hv_nmos_tt.npz") as data:
        arrays = {key: data[key] for key in data.files if key != "gds"}
    np.savez(tmp_path / "sg13_hv_nmos_tt.npz", **arrays)
    with pytest.raises(tables.TableError, match="lacks gds"):
        lookup(Tables(tmp_path))


def test_missing_mismatch_and_passive_tables_fail(tmp_path):
    with pytest.raises(tables.TableError, match="mismatch table is missing"):
        Tables(tmp_path).pelgrom("sg13_hv_nmos")
    with pytest.raises(tables.TableError, match="passive table is missing"):
        Tables(tmp_path).passive("typ", 27)


@pytest.mark.parametrize("values,target,expected", [
    # peak early, then falling to the top of the grid
    ([5.0, 30.0, 25.0, 20.0, 10.0], 27.5, 1.5),
    # a spike at the bottom larger than the real peak is not taken
    ([40.0, 3.0, 30.0, 25.0, 10.0], 27.5, 2.5),
])
def test_gm_id_solve_takes_the_top_branch(values, target, expected):
    curve = {"vgs": np.arange(5.0)}
    assert Tables._solve(curve, np.array(values), target, "gm/ID", "1/V", "test", falling=True) == pytest.approx(expected)


def test_gm_id_above_the_top_branch_fails():
    curve = {"vgs": np.arange(5.0)}
    with pytest.raises(tables.TableError, match="gm/ID = 35"):
        Tables._solve(curve, np.array([40.0, 3.0, 30.0, 25.0, 10.0]), 35.0, "gm/ID", "1/V", "test", falling=True)


def tiny_grid(device="sg13_hv_nmos", polarity="n"):
    grid = tables.Grid()
    grid.devices = {device: {"polarity": polarity, "lengths": (1.0,)}}
    grid.corners, grid.temperatures, grid.vds, grid.vsb = ("tt",), (27,), (1.0,), (0.0,)
    return grid


@pytest.fixture(scope="module")
def tiny_run(tmp_path_factory):
    grid = tiny_grid()
    deck = tablebuild.sweep_deck(grid, "sg13_hv_nmos", "tt", 27, 1.0)
    folder = runner.run_one(deck, tmp_path_factory.mktemp("tiny") / deck.name, runner.spiceinit())
    return grid, folder, deck.name


def test_sweep_parses(tiny_run):
    grid, folder, name = tiny_run
    values, noise = tablebuild.parse_sweep(folder, grid, "sg13_hv_nmos", name)
    assert values["gm"].shape == (1, 1, len(grid.vgs))
    assert noise["thermal"].shape == (1, 1, len(grid.noise_vgs))
    assert np.all(values["id"][0, 0, 1:] > values["id"][0, 0, :-1])


def drop_last_rows(lines):
    return lines[:-3]


def garble_a_number(lines):
    lines[5] = lines[5].replace("e", "x", 1)
    return lines


def put_a_nan(lines):
    words = lines[7].split()
    words[2] = "-nan"
    lines[7] = " ".join(words)
    return lines


@pytest.mark.parametrize("file, damage, message", [
    ("dc.txt", drop_last_rows, "rows where"),
    ("noise.txt", garble_a_number, "not numeric"),
    ("dc.txt", put_a_nan, "not finite"),
], ids=["truncated", "garbled", "not finite"])
def test_damaged_sweep_fails(tiny_run, tmp_path, file, damage, message):
    grid, folder, name = tiny_run
    copy = shutil.copytree(folder, tmp_path / "copy")
    lines = damage((copy / file).read_text().splitlines())
    (copy / file).write_text("\n".join(lines) + "\n")
    with pytest.raises(tables.TableError, match=message):
        tablebuild.parse_sweep(copy, grid, "sg13_hv_nmos", name)


def samples_file(folder, count, bad=None):
    folder.mkdir(exist_ok=True)
    lines = []
    for index in range(count):
        for key, value in (("vth", "0.6"), ("ids", "1e-05"), ("gm", "5e-05")):
            lines.append(f"@n.xm{index}.nsg13_hv_nmos[{key}] = {bad if bad and index == 1 and key == 'vth' else value}")
    (folder / "samples.txt").write_text("\n".join(lines) + "\n")
    return folder


def test_mismatch_samples_read(tmp_path):
    samples = mismatch.read_samples(samples_file(tmp_path / "good", 3), 3, "good")
    assert list(samples["vth"]) == pytest.approx([0.6, 0.6, 0.6])


@pytest.mark.parametrize("bad,message", [("-nan", "printed '-nan'"), ("0.6x", "is not a number")])
def test_garbled_mismatch_sample_fails(tmp_path, bad, message):
    with pytest.raises(tables.TableError, match=message):
        mismatch.read_samples(samples_file(tmp_path / "bad", 3, bad), 3, "bad")


def test_missing_mismatch_sample_fails(tmp_path):
    with pytest.raises(tables.TableError, match="holds 3 values of vth, not 4"):
        mismatch.read_samples(samples_file(tmp_path / "short", 3), 4, "short")


@pytest.mark.parametrize("text,message", [
    ("ra = 1300.5\n", "lacks rb"),
    ("ra = 1300.5\nrb = inf\n", "printed 'inf'"),
    ("ra = 1300.5\nrb = 26O0\n", "is not a number"),
])
def test_missing_or_garbled_passive_value_fails(tmp_path, text, message):
    path = tmp_path / "resistors.txt"
    path.write_text(text)
    with pytest.raises(tables.TableError, match=message):
        passives.read_values(path, ["ra", "rb"], "passives_typ_27")


def test_temperature_coefficients_need_three_temperatures():
    with pytest.raises(tables.TableError, match="three temperatures"):
        passives.coefficients([27, 125], [100.0, 101.0])


def test_decks_sharing_a_name_are_refused(tmp_path):
    deck = runner.Deck("twin", "* twin\nv1 a 0 1\nr1 a 0 1k\n.end\n", ())
    with pytest.raises(runner.RunError, match="share a name"):
        runner.run_all([deck, deck], tmp_path, 1)


def test_bad_model_name_fails_the_command(tmp_path, capsys):
    grid_file = tmp_path / "grid.toml"
    grid_file.write_text('corners = ["tt"]\ntemperatures = [27]\nvds = [1.0]\nvsb = [0.0]\n'
                         'mismatch_sizes = [[1.0, 1.0]]\nmismatch_samples = 2\n'
                         '[devices.nokit]\npolarity = "n"\nlengths = [1.0]\n')
    from sawless_sizer import cli
    status = cli.main(["tables", "--grid", str(grid_file), "--out", str(tmp_path / "tables"), "--jobs", "2"])
    error = capsys.readouterr().err
    print(error)
    assert status != 0
    assert "deck sweep_nokit_tt_27_l1: ngspice exited 1: Error: unknown subckt" in error
    assert "deck mismatch_nokit_w1_l1" in error


def test_bad_model_name_is_named(tmp_path, capsys):
    grid = tiny_grid("nokit")
    decks = [tablebuild.sweep_deck(grid, "nokit", "tt", 27, 1.0)]
    with pytest.raises(runner.RunError) as error:
        runner.run_all(decks, tmp_path, 1)
    print(error.value)
    assert "deck sweep_nokit_tt_27_l1" in str(error.value) and "unknown subckt" in str(error.value)


def test_deck_without_data_fails(tmp_path):
    deck = runner.Deck("quiet", "* no data\nv1 a 0 1\nr1 a 0 1k\n.control\nop\n.endc\n.end\n", ("data.txt",))
    with pytest.raises(runner.RunError, match="deck quiet: ngspice printed no data to data.txt"):
        runner.run_one(deck, tmp_path / "quiet", runner.spiceinit())


def test_killed_deck_fails(tmp_path):
    # the script walks up from itself to the ngspice that started it
    killer = tmp_path / "killer.sh"
    killer.write_text("pid=$$\n"
                      "while [ \"$pid\" -gt 1 ]; do\n"
                      "  if [ \"$(cat /proc/$pid/comm)\" = ngspice ]; then kill -9 $pid; exit 0; fi\n"
                      "  pid=$(cut -d' ' -f4 /proc/$pid/stat)\n"
                      "done\n")
    deck = runner.Deck("killed", f"* killed\nv1 a 0 1\nr1 a 0 1k\n.control\nshell sh {killer}\nop\n.endc\n.end\n", ())
    with pytest.raises(runner.RunError, match="deck killed: ngspice was killed by signal 9"):
        runner.run_one(deck, tmp_path / "killed", runner.spiceinit())


def test_error_in_control_block_fails(tmp_path):
    deck = runner.Deck("typo", "* typo\nv1 a 0 1\nr1 a 0 1k\n.control\nop\nlet x = nosuchvector * 2\n"
                       "print v(a) > data.txt\n.endc\n.end\n", ("data.txt",))
    with pytest.raises(runner.RunError, match="deck typo: ngspice reported"):
        runner.run_one(deck, tmp_path / "typo", runner.spiceinit())


def test_grid_file_errors(tmp_path):
    path = tmp_path / "grid.toml"
    path.write_text("vds = [1.0, 0.5]\n")
    with pytest.raises(tables.TableError, match="vds must rise strictly"):
        tables.load_grid(path)
    path.write_text("colour = 1\n")
    with pytest.raises(tables.TableError, match="unknown key 'colour'"):
        tables.load_grid(path)
    with pytest.raises(tables.TableError, match="no such grid file"):
        tables.load_grid(tmp_path / "absent.toml")
