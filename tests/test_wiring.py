"""Extracted wiring of nodes B and C."""

import csv
import json
from pathlib import Path

import pytest

from sawless_sizer import wiring
from sawless_sizer.cli import main

CASES = Path(__file__).resolve().parent / "cases"
C_STYLE = CASES / "wiring_c.spice"
RC_STYLE = CASES / "wiring_rc.spice"
POINT = CASES / "rauch_2m_point.json"
FEMTO = 1e-15

# wiring of every net of both cases, in fF, summed from their capacitor lines
TOTALS = {"bpp": 1.5 + 20 + 2.25006 + 12.5 + 3.1 + 0.85 + 0.4 + 8.2, "bpn": 1.2 + 19.5 + 2.3 + 12 + 3 + 8 + 0.4,
          "bnp": 15 + 2.5 + 2.25006, "bnn": 16.25 + 2.5 + 2.3, "cpp": 3.1 + 9 + 1.75, "cnp": 2.5 + 1.75 + 10.5,
          "cpn": 3 + 8.75 + 1.8, "cnn": 2.5 + 1.8 + 11}


# a pending list with no row of the wiring check
EMPTY_PENDING = CASES / "pending_empty"


def netlist(tmp_path, lines, name="case.spice", cell="ahuja_ota", ports="inp inn vss"):
    path = tmp_path / name
    path.write_text(f"* {cell}\n.subckt {cell} {ports}\n" + "\n".join(lines) + f"\n.ends {cell}\n")
    return path


def edited(tmp_path, old, new, source=C_STYLE):
    text = source.read_text()
    assert old in text
    path = tmp_path / "edited.spice"
    path.write_text(text.replace(old, new))
    return path


def design_file(tmp_path, **keys):
    path = tmp_path / "design.toml"
    path.write_text("[sizing]\n" + "".join(f"{key} = {value!r}\n" for key, value in keys.items()))
    return path


# sums against the hand values

@pytest.mark.parametrize("source", [C_STYLE, RC_STYLE], ids=["c", "rc"])
def test_bpp_sum_against_hand_value(source):
    extraction = wiring.read(source, "ahuja_ota")
    found = extraction.total("bpp")
    print(f"{source.name}: bpp {found / FEMTO:.5f} fF against {TOTALS['bpp']:.5f} fF")
    assert found == pytest.approx(TOTALS["bpp"] * FEMTO, abs=0.1 * FEMTO)


@pytest.mark.parametrize("source", [C_STYLE, RC_STYLE], ids=["c", "rc"])
def test_every_net_against_hand_value(source):
    extraction = wiring.read(source, "ahuja_ota")
    for net, total in TOTALS.items():
        assert extraction.total(net) == pytest.approx(total * FEMTO, abs=0.1 * FEMTO), net


def test_rc_pieces_add_up_into_their_net():
    extraction = wiring.read(RC_STYLE, "ahuja_ota")
    assert extraction.find("bpp") == "xcore_bpp"
    assert extraction.pieces("bpp") == ["xcore_bpp", "xcore_bpp__1", "xcore_bpp__2", "xcore_bpp__label3xt0"]
    assert extraction.pieces("inp") == ["inp", "inp__1"]


def test_capacitor_between_pieces_of_one_net_is_left_out(tmp_path):
    # 0.7 fF from bpp__1 to bpp__2 would add 1.4 fF if counted on both ends, 0.7 fF if counted once
    extraction = wiring.read(RC_STYLE, "ahuja_ota")
    without = wiring.read(edited(tmp_path, "Cw10 xcore_bpp__1 xcore_bpp__2 0.7f\n", "", RC_STYLE), "ahuja_ota")
    assert extraction.total("bpp") == pytest.approx(without.total("bpp"), abs=1e-21)


def test_plain_and_instance_prefixed_names(tmp_path):
    path = netlist(tmp_path, ["Cw0 bpp vss 2f", "Cw1 xcore_xca_bnp vss 3f", "Cw2 inp bpp 1f"])
    extraction = wiring.read(path, "ahuja_ota")
    assert extraction.find("bpp") == "bpp"
    assert extraction.find("bnp") == "xcore_xca_bnp"
    assert extraction.total("bpp") == pytest.approx(3 * FEMTO)


def test_names_are_read_without_case(tmp_path):
    path = netlist(tmp_path, ["CW0 XCORE_BPP VSS 2F", "Cw1 inp xcore_bpp 1f"])
    assert wiring.read(path, "AHUJA_OTA").total("bpp") == pytest.approx(3 * FEMTO)


def test_net_names_that_only_end_alike_are_other_nets(tmp_path):
    path = netlist(tmp_path, ["Cw0 bpp vss 2f", "Cw1 xbpp vss 5f", "Cw2 nbpp bpp 1f", "Cw3 bpp_2 vss 4f"])
    extraction = wiring.read(path, "ahuja_ota")
    assert extraction.total("bpp") == pytest.approx(3 * FEMTO)


def test_kit_devices_are_not_wiring():
    # X lines of MOS and cap_cmim units, an M line and a C line of a cap_cmim unit, all on bnn or bnp
    extraction = wiring.read(C_STYLE, "ahuja_ota")
    assert extraction.total("bnn") == pytest.approx(TOTALS["bnn"] * FEMTO, abs=1e-21)
    assert len(extraction.capacitors) == 27


@pytest.mark.parametrize("text,farad", [("2.2f", 2.2e-15), ("2.2F", 2.2e-15), ("1e-15", 1e-15), (".5p", 0.5e-12),
                                        ("3meg", 3e6), ("3M", 3e-3), ("7", 7.0), ("2.25006E-15", 2.25006e-15),
                                        ("+1.5u", 1.5e-6)])
def test_values_with_and_without_suffix(text, farad):
    assert wiring.value(text) == pytest.approx(farad)


@pytest.mark.parametrize("text", ["2.2x", "f", "", "1.0e", "nan", "inf", "2.2ff", "1,5f", "e-15"])
def test_values_that_are_no_number_fail(text):
    with pytest.raises(wiring.WiringError, match="not a number"):
        wiring.value(text)


# refused inputs

def test_missing_net_fails(tmp_path):
    path = edited(tmp_path, "xcore_cnn", "xcore_cnx")
    with pytest.raises(wiring.WiringError, match="no net cnn") as error:
        wiring.read(path, "ahuja_ota").total("cnn")
    print(error.value)


def test_missing_net_fails_in_the_command(tmp_path, capsys):
    path = edited(tmp_path, "xcore_cnn", "xcore_cnx")
    assert main(["wiring", "--pending", str(EMPTY_PENDING), str(POINT), "--netlist", str(path), "--out", str(tmp_path / "out.csv")]) == 1
    assert "no net cnn" in capsys.readouterr().err
    assert not (tmp_path / "out.csv").exists()


def test_net_without_wiring_capacitor_fails(tmp_path):
    path = netlist(tmp_path, ["X0 bpp inp tail vss sg13_hv_nmos w=4.93u l=2u", "Cw0 inp vss 1f"])
    with pytest.raises(wiring.WiringError, match="bpp has no wiring capacitor"):
        wiring.read(path, "ahuja_ota").total("bpp")


def test_two_nets_of_one_name_fail(tmp_path):
    path = netlist(tmp_path, ["Cw0 bpp vss 2f", "Cw1 xcore_bpp vss 3f"])
    with pytest.raises(wiring.WiringError, match="bpp is ambiguous, the netlist holds bpp and xcore_bpp"):
        wiring.read(path, "ahuja_ota").total("bpp")


@pytest.mark.parametrize("old,new,message", [
    ("Cw1 xcore_bpp vss 20e-15", "Cw1 xcore_bpp vss", "Cw1 has 3 fields"),
    ("Cw1 xcore_bpp vss 20e-15", "Cw1 xcore_bpp vss 20e-15 m=2", "Cw1 has 5 fields"),
    ("Cw1 xcore_bpp vss 20e-15", "Cw1 xcore_bpp vss 20x", "'20x' is not a number"),
    ("Cw1 xcore_bpp vss 20e-15", "Cw1 xcore_bpp vss -20e-15", "not a wiring capacitance"),
    ("Cw1 xcore_bpp vss 20e-15", "Cw1 xcore_bpp vss 20e-15\n+ 2f", "Cw1 has 5 fields"),
])
def test_unparsed_capacitor_line_fails(tmp_path, old, new, message):
    with pytest.raises(wiring.WiringError, match=message) as error:
        wiring.read(edited(tmp_path, old, new), "ahuja_ota")
    print(error.value)
    assert ":22:" in str(error.value)


@pytest.mark.parametrize("text,message", [("", "empty file"), ("\n  \n", "empty file"),
                                          ("* ahuja_ota\nCw0 bpp vss 2f\n", "no .subckt"),
                                          (".subckt ahuja_ota inp\nCw0 bpp vss 2f\n", "has no .ends"),
                                          (".subckt ahuja_ota inp\nX0 bpp inp vss sg13_hv_nmos w=1u l=1u\n.ends\n",
                                           "no wiring capacitor"),
                                          (".subckt ota_ca bpp\nCw0 bpp vss 2f\n.ends\n", "no .subckt ahuja_ota"),
                                          (".subckt ahuja_ota inp\n.subckt ota_ca bpp\n.ends\n.ends\n", "not flat"),
                                          ("+ Cw0 bpp vss 2f\n", "no line to continue"),
                                          (".subckt ahuja_ota inp\nxca outp outn bpp bnp bpn bnn vss ota_ca\n"
                                           "Cw0 bpp vss 2f\n.ends\n", "xca is an instance of a cell"),
                                          (".subckt ahuja_ota inp\nx1 a b inner\nCw0 bpp vss 2f\n.ends\n"
                                           ".subckt inner a b\nCw0 a b 2f\n.ends\n", "x1 is an instance of a cell")])
def test_garbled_netlist_fails(tmp_path, text, message):
    path = tmp_path / "garbled.spice"
    path.write_text(text)
    with pytest.raises(wiring.WiringError, match=message):
        wiring.read(path, "ahuja_ota")


def test_missing_file_fails(tmp_path, capsys):
    assert main(["wiring", "--pending", str(EMPTY_PENDING), str(POINT), "--netlist", str(tmp_path / "none.spice")]) == 1
    assert "no such netlist" in capsys.readouterr().err


def test_empty_file_fails_in_the_command(tmp_path, capsys):
    path = tmp_path / "empty.spice"
    path.write_text("")
    assert main(["wiring", "--pending", str(EMPTY_PENDING), str(POINT), "--netlist", str(path), "--out", str(tmp_path / "out.csv")]) == 1
    assert "empty file" in capsys.readouterr().err


# comparisons in both orders of the input lines

COUPLING_LINES = ["Cw0 inp bpn 1.2f", "Cw1 bpp inn 1.5f", "Cw2 bpn inp 0.2f", "Cw3 inp bpp 9f", "Cw4 bpp vss 1f",
                  "Cw5 bpn vss 1f"]


@pytest.mark.parametrize("order", [1, -1], ids=["forward", "reversed"])
def test_coupling_in_both_orders(tmp_path, order):
    extraction = wiring.read(netlist(tmp_path, COUPLING_LINES[::order]), "ahuja_ota")
    assert extraction.coupling("inp", "bpn") == pytest.approx(1.4 * FEMTO)
    assert extraction.coupling("bpn", "inp") == pytest.approx(1.4 * FEMTO)
    assert extraction.coupling("inn", "bpp") == pytest.approx(1.5 * FEMTO)
    couplings = {pair: extraction.coupling(*pair) for pair in wiring.COUPLINGS}
    assert wiring.larger_coupling(couplings)[0] == ("inn", "bpp")


@pytest.mark.parametrize("order", [1, -1], ids=["forward", "reversed"])
def test_larger_coupling_the_other_way_in_both_orders(tmp_path, order):
    lines = [line.replace("1.5f", "1.3f").replace("1.2f", "1.6f") for line in COUPLING_LINES]
    extraction = wiring.read(netlist(tmp_path, lines[::order]), "ahuja_ota")
    couplings = {pair: extraction.coupling(*pair) for pair in wiring.COUPLINGS}
    assert wiring.larger_coupling(couplings) == (("inp", "bpn"), pytest.approx(1.8 * FEMTO))


def test_coupling_of_one_net_with_itself_fails(tmp_path):
    extraction = wiring.read(netlist(tmp_path, ["Cw0 xcore_bpp vss 1f", "Cw1 xcore_bpp__1 vss 1f"]), "ahuja_ota")
    with pytest.raises(wiring.WiringError, match="are one net"):
        extraction.coupling("bpp", "xcore_bpp")


@pytest.mark.parametrize("order", [1, -1], ids=["forward", "reversed"])
def test_most_loaded_net_in_both_orders(tmp_path, order):
    lines = ["Cw0 bnp vss 30f", "Cw1 bpp vss 31f", "Cw2 bpn vss 12f"]
    extraction = wiring.read(netlist(tmp_path, lines[::order]), "ahuja_ota")
    nets = ("bnp", "bpp", "bpn")[::order]
    assert wiring.most_loaded({net: extraction.total(net) for net in nets}) == ("bpp", pytest.approx(31 * FEMTO))


@pytest.mark.parametrize("order", [1, -1], ids=["forward", "reversed"])
def test_worst_excess_in_both_orders(order):
    # bpp carries more wiring, bnp the larger excess over its own allowance
    totals = dict([("bpp", 60 * FEMTO), ("bnp", 35 * FEMTO)][::order])
    limits = {"bpp": ("wiring_bp", 58 * FEMTO), "bnp": ("wiring_bn", 30 * FEMTO)}
    rows = wiring.judge(totals, limits)
    assert wiring.worst_excess(rows)["net"] == "bnp"
    assert wiring.most_loaded(totals)[0] == "bpp"


@pytest.mark.parametrize("order", [1, -1], ids=["forward", "reversed"])
def test_re_size_value_is_the_larger_net_of_its_key_in_both_orders(order):
    totals = dict([("bpp", 61 * FEMTO), ("bpn", 64 * FEMTO), ("cpp", 14 * FEMTO), ("cpn", 13 * FEMTO)][::order])
    limits = {"bpp": ("wiring_bp", 20 * FEMTO), "bpn": ("wiring_bp", 20 * FEMTO), "cpp": ("wiring_cp", 20 * FEMTO),
              "cpn": ("wiring_cp", 20 * FEMTO)}
    found = wiring.by_key(wiring.judge(totals, limits))
    assert found["wiring_bp"]["net"] == "bpn" and found["wiring_cp"]["net"] == "cpp"


# allowance edge

@pytest.mark.parametrize("source", [C_STYLE, RC_STYLE], ids=["c", "rc"])
def test_net_exactly_at_its_allowance_passes_and_just_above_fails(source):
    # the float sum of bnp lands 3e-30 F above its hand value, which must not count as over
    extraction = wiring.read(source, "ahuja_ota")
    totals = {net: extraction.total(net) for net in TOTALS}
    at = wiring.judge(totals, {net: (wiring.KEYS[net], total * FEMTO) for net, total in TOTALS.items()})
    assert [row["net"] for row in at if row["state"] != "within"] == []
    above = wiring.judge(totals, {net: (wiring.KEYS[net], (total - 0.1) * FEMTO) for net, total in TOTALS.items()})
    assert [row["net"] for row in above if row["state"] != "OVER"] == []
    assert all(row["excess"] == pytest.approx(0.1 * FEMTO) for row in above)


def allowances_at(offsets):
    """Design file keys that sit at the hand totals of the larger net of each key, plus an offset in fF."""
    pairs = {"wiring_bp": ("bpp", "bpn"), "wiring_bn": ("bnp", "bnn"), "wiring_cp": ("cpp", "cpn"),
             "wiring_cn": ("cnp", "cnn")}
    return {key: (max(TOTALS[net] for net in nets) + offsets.get(key, 0.0)) * 1e-15 for key, nets in pairs.items()}


def test_command_passes_at_the_allowance(tmp_path, capsys):
    design = design_file(tmp_path, **allowances_at({}))
    out = tmp_path / "out.csv"
    assert main(["wiring", "--pending", str(EMPTY_PENDING), str(design), "--netlist", str(RC_STYLE), "--out", str(out)]) == 0
    printed = capsys.readouterr().out
    print(printed)
    assert "8 of 8 nets within" in printed and "OVER" not in printed
    assert "C_N is not in a design file" in printed


def test_command_fails_just_above_the_allowance(tmp_path, capsys):
    design = design_file(tmp_path, **allowances_at({"wiring_cn": -0.1}))
    out = tmp_path / "out.csv"
    assert main(["wiring", "--pending", str(EMPTY_PENDING), str(design), "--netlist", str(C_STYLE), "--out", str(out)]) == 1
    captured = capsys.readouterr()
    assert "cnn     15.30 fF, allowance   15.20 fF (wiring_cn), OVER by 0.10 fF" in captured.out
    assert "1 nets above their allowances (cnn)" in captured.err
    rows = list(csv.DictReader(line for line in out.read_text().splitlines() if not line.startswith("#")))
    assert [row["net"] for row in rows if row["state"] == "OVER"] == ["cnn"]


def test_report_only_exits_with_zero(tmp_path, capsys):
    design = design_file(tmp_path, **allowances_at({"wiring_cn": -0.1}))
    assert main(["wiring", "--pending", str(EMPTY_PENDING), str(design), "--netlist", str(C_STYLE), "--out", str(tmp_path / "out.csv"),
                 "--report-only"]) == 0
    assert "1 nets above their allowances, reported only" in capsys.readouterr().out


# design file and design point

def test_older_keys_are_taken_and_named(tmp_path, capsys):
    design = design_file(tmp_path, wiring_b=50e-15, wiring_c=20e-15)
    assert main(["wiring", "--pending", str(EMPTY_PENDING), str(design), "--netlist", str(C_STYLE), "--out", str(tmp_path / "out.csv")]) == 0
    printed = capsys.readouterr().out
    assert "has no sizing.wiring_bp or sizing.wiring_bn, so sizing.wiring_b is taken for both" in printed
    assert "bpp     48.80 fF, allowance   50.00 fF (wiring_b), within" in printed


def test_new_keys_win_over_older_ones(tmp_path):
    limits, notes = wiring.allowances({"wiring_b": 1e-15, "wiring_c": 1e-15, "wiring_bp": 60e-15, "wiring_bn": 30e-15,
                                       "wiring_cp": 20e-15, "wiring_cn": 25e-15}, "design")
    assert notes == []
    assert limits["bpn"] == ("wiring_bp", 60e-15) and limits["bnn"] == ("wiring_bn", 30e-15)
    assert limits["cpn"] == ("wiring_cp", 20e-15) and limits["cnp"] == ("wiring_cn", 25e-15)


def test_half_renamed_design_file_takes_older_keys_only_where_needed():
    limits, notes = wiring.allowances({"wiring_bp": 60e-15, "wiring_bn": 30e-15, "wiring_c": 20e-15}, "design")
    assert limits["bpp"] == ("wiring_bp", 60e-15) and limits["cnn"] == ("wiring_c", 20e-15)
    assert notes == ["design has no sizing.wiring_cp or sizing.wiring_cn, so sizing.wiring_c is taken for both"]


@pytest.mark.parametrize("sizing,message", [({"wiring_b": "20f", "wiring_c": 1e-15}, "not a capacitance"),
                                            ({"wiring_b": -1e-15, "wiring_c": 1e-15}, "not a capacitance"),
                                            ({"wiring_b": True, "wiring_c": 1e-15}, "not a capacitance"),
                                            ({"wiring_c": 1e-15}, "sizing.wiring_bp: missing"),
                                            (None, "no \\[sizing\\] table")])
def test_design_keys_missing_or_garbled_fail(sizing, message):
    with pytest.raises(wiring.WiringError, match=message):
        wiring.allowances(sizing, "design")


def test_design_point_gives_c_n(tmp_path, capsys):
    # the committed point allows far more wiring than the hand-made netlist holds
    assert main(["wiring", "--pending", str(EMPTY_PENDING), str(POINT), "--netlist", str(C_STYLE), "--out", str(tmp_path / "out.csv")]) == 0
    printed = capsys.readouterr().out
    c_n = json.loads(POINT.read_text())["compensation"]["c_n"]["c_typ"]
    assert f"coupling inp to bpn 1.20 fF, inn to bpp 1.50 fF, beside the drawn C_N of {c_n * 1e15:.1f} fF" in printed
    assert "inn to bpp is the larger by 0.30 fF" in printed


@pytest.mark.parametrize("text,message", [("{}", "not a design point"), ("{", "not valid JSON"),
                                          ('{"design": {"sizing": {"wiring_b": 1e-15, "wiring_c": 1e-15}}}',
                                           "no compensation.c_n.c_typ")])
def test_garbled_design_point_fails(tmp_path, text, message):
    path = tmp_path / "point.json"
    path.write_text(text)
    with pytest.raises(wiring.WiringError, match=message):
        wiring.load_design(path)


def test_missing_design_fails(tmp_path):
    with pytest.raises(wiring.WiringError, match="no such design point or design file"):
        wiring.load_design(tmp_path / "none.json")


def pending_list(tmp_path, *nets):
    path = tmp_path / "pending"
    path.write_text("".join(f"sizer:wiring:{net}  listed for the test\n" for net in nets))
    return path


def test_listed_net_above_its_allowance_does_not_fail(tmp_path, capsys):
    # the allowance of node C just under the smaller of cnp and cnn, so both lie above it
    design = design_file(tmp_path, **allowances_at({"wiring_cn": min(TOTALS["cnp"], TOTALS["cnn"])
                                                                  - max(TOTALS["cnp"], TOTALS["cnn"]) - 0.1}))
    out = tmp_path / "out.csv"
    listed = pending_list(tmp_path, "cnp", "cnn")
    assert main(["wiring", "--pending", str(listed), str(design), "--netlist", str(RC_STYLE), "--out", str(out)]) == 0
    printed = capsys.readouterr().out
    print(printed)
    assert "above its allowance is pending (sizer:wiring:cnp)" in printed


def test_listed_net_within_its_allowance_fails(tmp_path, capsys):
    design = design_file(tmp_path, **allowances_at({}))
    listed = pending_list(tmp_path, "cnp")
    out = tmp_path / "out.csv"
    assert main(["wiring", "--pending", str(listed), str(design), "--netlist", str(RC_STYLE), "--out", str(out)]) == 1
    assert "sizer:wiring:cnp: the net is within its allowance, so the pending row must be removed" in capsys.readouterr().err


def test_missing_pending_list_fails(tmp_path, capsys):
    design = design_file(tmp_path, **allowances_at({}))
    out = tmp_path / "out.csv"
    absent = tmp_path / "absent"
    assert main(["wiring", "--pending", str(absent), str(design), "--netlist", str(RC_STYLE), "--out", str(out)]) == 1
    assert "the pending list is missing" in capsys.readouterr().err
