"""Small-signal half circuit of the op-amp."""

import dataclasses
import json
from pathlib import Path

import numpy as np
import pytest

from sawless_sizer import bench, bias, halfcircuit, loop, network
from sawless_sizer.lookup import Tables

ROOT = Path(__file__).resolve().parents[1]
VIEWS = ROOT / "views"
POINT = ROOT / "build" / "design" / "rauch_2m.json"

# kit operating-point outputs of one device
PARAMETERS = ("gm", "gds", "gmb", "cgg", "cgd", "cgs", "cdg", "cdd", "cds", "csg", "csd", "css", "cgsol", "cgdol",
              "lp_cgbov", "cjs", "cjd")

# instances of the outp half in the loop benches, by half-circuit name
INSTANCES = {
    "pair": "xota.xcore.xpair.xm1a", "source": "xota.xcore.xmp3a", "control": "xota.xcore.xmp3ca",
    "cascode_p": "xota.xcore.xmxpa", "cascode_n": "xota.xcore.xmxna", "sink": "xota.xcore.xmn5a",
    "battery_p": "xota.xcore.xmbpa", "battery_n": "xota.xcore.xmbna", "output_p": "xota.xcore.xmopa",
    "output_n": "xota.xcore.xmona", "sense": "xota.xcmfb.xms1o", "sense_sink": "xota.xcmfb.xmt1o",
    "sense_ref": "xota.xcmfb.xms1r", "sense_ref_sink": "xota.xcmfb.xmt1r", "tail": "xota.xcore.xm0",
    "load": "xota.xcmfb.xmlc", "load_ref": "xota.xcmfb.xmlr", "load_cascode": "xota.xcmfb.xmkc",
    "load_ref_cascode": "xota.xcmfb.xmkr",
    **{name: f"xota.xbias.x{name.lower()}" for name in bias.DEVICES},
}


def polarity(name):
    text = (VIEWS / "ota_core.spice").read_text() + (VIEWS / "ota_cmfb.spice").read_text() + \
        (VIEWS / "ota_bias.spice").read_text() + (VIEWS / "ota_pair.spice").read_text()
    instance = INSTANCES[name].rsplit(".", 1)[1]
    line = next(line for line in text.splitlines() if line.lower().startswith(instance + " "))
    return "pmos" if "sg13_hv_pmos" in line else "nmos"


def operating_point(corner, folder):
    """Kit operating-point values of every device of the half circuit, from the loop bench's circuit."""
    lines = (ROOT / "benches" / "loop.spice").read_text().splitlines()
    control = [".control", "op"]
    for name, instance in INSTANCES.items():
        for parameter in PARAMETERS:
            control.append(f"let {name.lower()}_{parameter} = @n.{instance}.nsg13_hv_{polarity(name)}[{parameter}]")
            control.append(f"print {name.lower()}_{parameter}")
    deck = Path(folder) / "devices.spice"
    deck.parent.mkdir(parents=True, exist_ok=True)
    deck.write_text("\n".join(lines[:lines.index(".control")] + control + [".endc", ".end"]) + "\n")
    values = bench.run(deck, corner, VIEWS, folder, root=ROOT)

    # the tables' quantities, overlaps and junctions included
    found = {}
    for name in INSTANCES:
        v = {parameter: values[f"{name.lower()}_{parameter}"] for parameter in PARAMETERS}
        found[name] = {"gm": v["gm"], "gds": v["gds"], "gmb": v["gmb"],
                       "cgg": v["cgg"] + v["cgsol"] + v["cgdol"] + v["lp_cgbov"], "cgs": v["cgs"] + v["cgsol"],
                       "cgd": v["cgd"] + v["cgdol"], "cdd": v["cdd"] + v["cgdol"] + v["cjd"], "cdg": v["cdg"],
                       "cds": v["cds"], "csg": v["csg"], "csd": v["csd"], "css": v["css"], "cgso": v["cgsol"],
                       "cgdo": v["cgdol"], "cgbo": v["lp_cgbov"], "csb": v["cjs"], "cdb": v["cjd"]}
    return found


def simulated_half(found, corner, tables):
    """The half circuit with every device at its simulated operating point and the drawn passives."""
    point = json.loads(POINT.read_text())
    passive = tables.passive(corner.passive, corner.temperature)
    ca = point["ota_ca"]
    c_a = 2 * ca["units"] * network.unit_capacitance(passive, ca["unit_w"], ca["unit_l"])
    r_s = network.resistance(passive, point["cmfb"]["resistor"]["squares"], 1.0)
    devices = {name: halfcircuit.device(found[name], halfcircuit.GROUPS[name][1]) for name in halfcircuit.GROUPS}
    shared = {name: (halfcircuit.device(found[name], 0.5), gate, drain, source)
              for name, (_, gate, drain, source, _) in bias.DEVICES.items()}
    drawn = dict(point["network"]["drawn"])
    drawn["c1_unit"], drawn["c2_unit"] = tuple(drawn["c1_unit"]), tuple(drawn["c2_unit"])
    net = network.at_corner(network.Drawn(**drawn), passive, 1000.0, 1e-12)

    # neutralising and input capacitors as drawn, the input one in half-circuit terms
    found = {name: values["units"] * network.unit_capacitance(passive, values["unit_w"], values["unit_l"])
             for name, values in point["compensation"].items()}
    return halfcircuit.Half(devices, c_a, ca["split_n"], r_s, bias=shared, c_in=4 * found["c_in"],
                            c_n=found["c_n"]), net


# the nodal solve against the transistor-level benches, with the simulated small-signal values

@pytest.fixture(scope="module")
def simulated(tmp_path_factory, tables):
    from sawless_sizer import corners
    corner = corners.find("tt_3v3_27")
    folder = tmp_path_factory.mktemp("half")
    found = operating_point(corner, folder / "op")
    loops = {name: bench.run(ROOT / "benches" / f"{name}.spice", corner, VIEWS, folder, root=ROOT)
             for name in ("loop", "cmloop")}
    return simulated_half(found, corner, tables), loops


@pytest.mark.parametrize("which", ["loop", "cmloop"])
def test_half_circuit_with_simulated_values_against_the_bench(simulated, which):
    (half, net), loops = simulated
    solve = halfcircuit.differential_loop if which == "loop" else halfcircuit.common_loop
    found = loop.margins(loop.FREQUENCY, solve(half, net, loop.FREQUENCY))
    bench_values = loops[which]
    print(f"{which} at tt_3v3_27: half circuit fc {found['fc'] / 1e6:.2f} MHz, pm {found['pm']:.2f} deg, "
          f"gm {found['gm']:.2f} dB, gain {found['gain_db']:.2f} dB; bench {bench_values['fc_mhz']:.2f} MHz, "
          f"{bench_values['pm_deg']:.2f} deg, {bench_values['gm_db']:.2f} dB, {bench_values['gain_2meg_db']:.2f} dB")
    assert found["fc"] / 1e6 == pytest.approx(bench_values["fc_mhz"], rel=0.02)
    assert found["pm"] == pytest.approx(bench_values["pm_deg"], abs=1.0)
    assert found["gm"] == pytest.approx(bench_values["gm_db"], abs=0.5)
    assert found["gain_db"] == pytest.approx(bench_values["gain_2meg_db"], abs=0.2)


def test_reciprocal_pair_raises_the_phase_margin(simulated):
    # the pair's drain charge follows its gate, so without the neutralising and input capacitors making its charge
    # matrix reciprocal must move the margin
    (half, net), _ = simulated
    half = dataclasses.replace(half, c_in=0.0, c_n=0.0)
    devices = dict(half.devices)
    before = loop.margins(loop.FREQUENCY, halfcircuit.differential_loop(half, net, loop.FREQUENCY))
    values = half.devices["pair"]
    devices["pair"] = halfcircuit.Device(values.g, (values.c + values.c.T) / 2)
    after = loop.margins(loop.FREQUENCY, halfcircuit.differential_loop(dataclasses.replace(half, devices=devices), net,
                                                                       loop.FREQUENCY))
    print(f"pair charge matrix as simulated {before['pm']:.2f} deg, made reciprocal {after['pm']:.2f} deg")
    assert after["pm"] - before["pm"] > 5


# one device against an AC run of that device alone

def test_device_admittance_against_an_ac_run(tmp_path, tables):
    # ten fingers of 5 um, as the cells draw them
    from sawless_sizer import corners, runner
    corner = corners.find("tt_3v3_27")
    vgs, vds, width, length = 0.9, 1.5, 50.0, 2.0
    deck = tmp_path / "device.spice"
    deck.write_text("\n".join([
        "* One NMOS driven at its gate and drain in turn",
        ".lib cornerMOShv.lib mos_tt",
        f"vg g 0 dc {vgs} ac 1",
        f"vd d 0 dc {vds} ac 0",
        "xm d g 0 0 sg13_hv_nmos w=5u l=2u ng=1 m=10",
        ".control",
        "ac lin 1 300meg 300meg",
        "let ydg = -i(vd)",
        "let ygg = -i(vg)",
        "alter vg ac = 0",
        "alter vd ac = 1",
        "ac lin 1 300meg 300meg",
        "let ydd = -i(vd)",
        "let ygd = -i(vg)",
        "let ydg_re = real(ac1.ydg)",
        "let ydg_im = imag(ac1.ydg)",
        "let ygg_im = imag(ac1.ygg)",
        "let ydd_re = real(ydd)",
        "let ydd_im = imag(ydd)",
        "let ygd_im = imag(ygd)",
        "print ydg_re ydg_im ygg_im ydd_re ydd_im ygd_im",
        ".endc", ".end"]) + "\n")
    folder = runner.run_one(runner.Deck("device", deck.read_text(), ()), tmp_path / "run", runner.spiceinit())
    values = bench.figures(folder / "ngspice.log")

    # admittances of the tables' device at the same bias, rows and columns g, d, s, b
    point = tables.point("sg13_hv_nmos", "tt", 27, length, vds, 0.0, vgs=vgs)
    found = halfcircuit.device(point, width)
    s = 2j * np.pi * 300e6
    y = found.g + s * found.c
    pairs = (("ydg_re", y[1, 0].real), ("ydg_im", y[1, 0].imag), ("ygg_im", y[0, 0].imag), ("ydd_re", y[1, 1].real),
             ("ydd_im", y[1, 1].imag), ("ygd_im", y[0, 1].imag))
    for name, expected in pairs:
        print(f"{name}: tables {expected:.4e} S, ngspice {values[name]:.4e} S")
    for name, expected in pairs:
        assert values[name] == pytest.approx(expected, rel=0.05, abs=2e-6)


# Middlebrook's combination on a loop whose gain is known by hand

def test_probe_on_a_single_pole_loop():
    # a transconductor of 1 mS into 10 kOhm and 1 pF, fed back to its input through the probe: T = gm R/(1 + sRC)
    frequency = np.logspace(3, 10, 701)
    circuit = halfcircuit.Circuit(("a", "y"), frequency)
    circuit.add("a", None, 1e-4 + circuit.s * 1e-12)
    circuit.matrix[:, circuit.index("a"), circuit.index("y")] += 1e-3
    circuit.add("y", None, 1e-9)
    expected = 10 / (1 + circuit.s * 1e-8)
    assert np.allclose(circuit.probe("y", "a"), expected, rtol=1e-4)
