"""Output common mode: the currents that set it against an operating point, and the CMFB transconductance that
turns their difference into a voltage against a second simulation."""

import copy
from pathlib import Path

import pytest

from sawless_sizer import bench, commonmode, corners, sizing
from sawless_sizer.lookup import Tables

ROOT = Path(__file__).resolve().parents[1]
VIEWS = ROOT / "views"

# cmloop's cells side by side, so cmc is a top-level net, closed, and a DC current {icmc} drawn out of it
STEP_DECK = """* output common mode with a current drawn out of cmc
vsupply vdd 0 {vdd}
vref vcm 0 {vdd/2}
iref vdd iref 10u
rmixp xp mp {rmix}
cblkp mp 0 1
rmixn xn mn {rmix}
cblkn mn 0 1
xcore vgn vgp outp outn cmc vbt vbp vbpc vbatp vbn vbnc vbatn vdd 0 ota_core
xcmfb outp outn vcm cmc vbt vbpc vdd 0 ota_cmfb
xbias iref vbt vbp vbpc vbatp vbn vbnc vbatn vdd 0 ota_bias
xnet xp xn vgp vgn outp outn 0 rauch_net
cloadp outp 0 {cload}
cloadn outn 0 {cload}
.param icmc=0
icmc cmc 0 dc {icmc}
.control
op
let vocm_mv = ((v(outp) + v(outn)) / 2 - v(vcm)) * 1e3
print vocm_mv
.endc
.end
"""


def op_values(name, folder):
    deck = ROOT / "benches" / "op.spice"
    return bench.run(deck, name, VIEWS, folder, root=ROOT)


def summing_currents(point, predicted, tables, folder, name):
    """Predicted and simulated current of each branch that sets the output common mode, and the op bench's values."""
    _, context = predicted
    corner = corners.find(name)
    _, parts = commonmode.output_error(point, tables, corner, context.voltages[name], context.points[name],
                                       context.passives[name])
    values = op_values(name, folder)
    pairs = (("pair", values["m0_id_ua"] / 2),
             ("source", values["mp3v_id_ua"]), ("sink", values["mn5_id_ua"]), ("cmfb_sink", values["mt_id_ua"]),
             ("control", values["mp3c_id_ua"]), ("load", values["ml_id_ua"]))
    print()
    for key, simulated in pairs:
        print(f"{name}: {key} predicted {parts[key] * 1e6:.3f} uA, simulated {simulated:.3f} uA, "
              f"{100 * (parts[key] * 1e6 / simulated - 1):+.2f} %")
    return {key: (parts[key] * 1e6, simulated) for key, simulated in pairs}, values


@pytest.mark.parametrize("name", ["tt_3v3_27", "ss_3v0_m40"])
def test_summing_currents_against_an_operating_point(point, predicted, tables, tmp_path, name):
    currents, values = summing_currents(point, predicted, tables, tmp_path, name)
    for key, (expected, simulated) in currents.items():
        if key != "source":
            assert expected == pytest.approx(simulated, rel=0.01), key
    # MP3c and ML run at one VSD behind MK, so they carry the same current at their width ratio
    ratio = point["cmfb"]["devices"]["cmfb_load"]["w"] / point["devices"]["source"]["control_w"]
    assert values["ml_id_ua"] == pytest.approx(values["mp3c_id_ua"] * ratio, rel=0.002)


NARROW_MIRROR = (
    "MP3 copies MR7, which ota_bias draws in an even count of four fingers of 2.79 um against the 4.99 um fingers of "
    "MP3 and the 5 um of the tables. One PMOS finger of 2.79 um carries about 1.9 % more current per um than one of "
    "4.92 um at tt_3v3_27 and L = 1 um (an uncommitted ngspice operating point of one finger of each width), and "
    "the tables leave that out, so the current of MP3 on vbp is predicted 1.84 % high at tt_3v3_27 (49.185 against "
    "48.295 uA) and 1.96 % high at ss_3v0_m40 (49.185 against 48.237 uA). It was within 1 % when MR7 was drawn in "
    "three fingers of 3.715 um.")


@pytest.mark.xfail(strict=True, reason=NARROW_MIRROR)
@pytest.mark.parametrize("name", ["tt_3v3_27", "ss_3v0_m40"])
def test_mp3_current_against_an_operating_point(point, predicted, tables, tmp_path, name):
    currents, _ = summing_currents(point, predicted, tables, tmp_path, name)
    expected, simulated = currents["source"]
    assert expected == pytest.approx(simulated, rel=0.01)


def test_cmfb_transconductance_against_a_current_step(point, predicted, tables, tmp_path):
    # MP3c holds the load's current, so a current drawn out of cmc leaves the sense pairs that much less to carry,
    # and the outputs fall until they give it up
    _, context = predicted
    name = "tt_3v3_27"
    corner = corners.find(name)
    _, parts = commonmode.output_error(point, tables, corner, context.voltages[name], context.points[name],
                                       context.passives[name])
    deck = tmp_path / "step.spice"
    deck.write_text(STEP_DECK)
    step = 2e-6
    found = {}
    for current in (0.0, step):
        found[current] = bench.run(deck, name, VIEWS, tmp_path / f"i{current:g}", root=ROOT,
                                   parameters={"icmc": current})["vocm_mv"]
    simulated = -step / ((found[step] - found[0.0]) * 1e-3)
    print(f"\n{name}: output common mode {found[0.0]:.3f} mV, {found[step]:.3f} mV with {step * 1e6:g} uA out of cmc; "
          f"transconductance {simulated * 1e6:.2f} uS simulated, {parts['gm_sense'] * 1e6:.2f} uS predicted")
    assert parts["gm_sense"] == pytest.approx(simulated, rel=0.1)


@pytest.mark.parametrize("device, value", [("MR0", 0.0), ("MR7", None), ("MR12", -1.0)])
def test_output_error_refuses_a_garbled_bias_width(point, predicted, tables, device, value):
    _, context = predicted
    name = "tt_3v3_27"
    broken = copy.deepcopy(point)
    broken["bias"]["devices"][device]["w"] = value
    with pytest.raises(commonmode.CommonModeError, match=f"{device} is {value!r} in the design point"):
        commonmode.output_error(broken, tables, corners.find(name), context.voltages[name], context.points[name],
                                context.passives[name])


def test_output_error_refuses_missing_tables(point, predicted, tmp_path):
    _, context = predicted
    name = "tt_3v3_27"
    with pytest.raises(commonmode.CommonModeError, match="is missing"):
        commonmode.output_error(point, Tables(tmp_path), corners.find(name), context.voltages[name],
                                context.points[name], context.passives[name])


def test_output_error_refuses_sense_pairs_without_transconductance(point, predicted, tables):
    _, context = predicted
    name = "tt_3v3_27"
    points = {**context.points[name], "sense": dict(context.points[name]["sense"], gm=0.0)}
    with pytest.raises(commonmode.CommonModeError, match="no transconductance into cmc"):
        commonmode.output_error(point, tables, corners.find(name), context.voltages[name], points,
                                context.passives[name])


def test_copy_ratio_refuses_a_diode_below_the_grid(tables):
    corner = corners.find("tt_3v3_27")
    with pytest.raises(commonmode.CommonModeError, match="no diode current at VGS = -0.100 V"):
        commonmode.copy_ratio(tables, "sg13_hv_nmos", corner, 2.0, -0.1, 0.8)


# the design target holds the output common mode within vocm_mv of vcm on both sides

def rows_with(first, second):
    base = {"loop_gain_db": 30.0, "pm_deg": 70.0, "gm_db": 20.0, "pm_cm_deg": 70.0, "gm_cm_db": 20.0,
            "noise_nv": 1.0, "offset_mv": 0.1, "f0_mhz": 2.0, "ca_over_cp": 3.0, "idd_ma": 1.0, "swing_vpp": 5.0,
            "cm_gain_ratio": 0.9, "headroom_mv": 200.0}
    return [{**base, "corner": "a", "vocm_mv": first}, {**base, "corner": "b", "vocm_mv": second}]


TARGET_VALUES = {"pm_deg": 60.0, "gm_db": 10.0, "loop_gain_db": 20.0, "noise_nv": 12.0, "offset_mv": 1.5,
                 "supply_ma": 2.3, "f0_min_mhz": 1.0, "f0_max_mhz": 3.0, "ca_over_cp": 1.5, "cm_gain_ratio": 0.5,
                 "headroom_mv": 50.0, "swing_vpp": 2.0, "vocm_mv": 30.0}


@pytest.mark.parametrize("first, second, margin, corner", [
    (30.1, 5.0, -0.1, "a"), (5.0, 30.1, -0.1, "b"), (-30.1, 5.0, -0.1, "a"), (5.0, -30.1, -0.1, "b"),
    (29.9, -12.0, 0.1, "a"), (-12.0, 29.9, 0.1, "b"), (-29.9, 12.0, 0.1, "a"), (12.0, -29.9, 0.1, "b"),
])
def test_vocm_target_on_both_sides_just_past_and_within(first, second, margin, corner):
    found, where = sizing.margins(rows_with(first, second), TARGET_VALUES)["vocm_mv"]
    assert found == pytest.approx(margin)
    assert where == corner


def test_vocm_target_refuses_a_garbled_row():
    rows = rows_with(5.0, 6.0)
    rows[1]["vocm_mv"] = "n/a"
    with pytest.raises(sizing.SizingError):
        sizing.margins(rows, TARGET_VALUES)
