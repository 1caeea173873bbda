"""The built gm/ID tables: grid edges and the bias points of finding R1."""

from pathlib import Path

import pytest

from sawless_sizer import tables
from sawless_sizer.lookup import Tables

ROOT = Path(__file__).resolve().parents[1]
BUILT = ROOT / "build" / "tables"
GRID = tables.Grid()


@pytest.fixture(scope="module")
def built():
    assert (BUILT / "index.json").is_file(), f"{BUILT} holds no finished tables, run make first"
    return Tables(BUILT)


# the pair at 2.3 V VDS, the outputs at 1.8 V and a battery PMOS at 1.13 V VSB
R1_POINTS = [
    ("input pair", "sg13_hv_nmos", 2.0, 2.3, 0.5, 12.0),
    ("NMOS output", "sg13_hv_nmos", 0.5, 1.8, 0.0, 8.0),
    ("PMOS output", "sg13_hv_pmos", 0.5, 1.8, 0.0, 8.0),
    ("PMOS battery", "sg13_hv_pmos", 1.0, 0.5, 1.13, 12.0),
]


@pytest.mark.parametrize("corner,temperature", [("ff", 125), ("ss", -40)])
@pytest.mark.parametrize("role,device,length,vds,vsb,gm_id", R1_POINTS)
def test_r1_bias_points_inside_grid(built, corner, temperature, role, device, length, vds, vsb, gm_id):
    point = built.point(device, corner, temperature, length, vds, vsb, gm_id=gm_id)
    print(f"{role} at {corner} {temperature} C: VGS = {point['vgs']:.3f} V, "
          f"ID/W = {point['id'] * 1e6:.3f} uA/um, fT = {point['ft'] / 1e6:.0f} MHz")
    assert point["gm_id"] == pytest.approx(gm_id, rel=1e-3)


def edges(device):
    lengths = GRID.devices[device]["lengths"]
    return [
        dict(temperature=GRID.temperatures[0]), dict(temperature=GRID.temperatures[-1]),
        dict(length=lengths[0]), dict(length=lengths[-1]),
        dict(vds=GRID.vds[0]), dict(vds=GRID.vds[-1]),
        dict(vsb=GRID.vsb[0]), dict(vsb=GRID.vsb[-1]),
        dict(vgs=0.0), dict(vgs=GRID.vgs_stop),
    ]


def outside(device):
    lengths = GRID.devices[device]["lengths"]
    return [
        ("temperature", dict(temperature=GRID.temperatures[0] - 1)),
        ("temperature", dict(temperature=GRID.temperatures[-1] + 1)),
        ("L", dict(length=lengths[0] - 0.01)), ("L", dict(length=lengths[-1] + 0.01)),
        ("VDS", dict(vds=GRID.vds[0] - 0.01)), ("VDS", dict(vds=GRID.vds[-1] + 0.01)),
        ("VSB", dict(vsb=GRID.vsb[0] - 0.01)), ("VSB", dict(vsb=GRID.vsb[-1] + 0.01)),
        ("VGS", dict(vgs=-0.01)), ("VGS", dict(vgs=GRID.vgs_stop + 0.01)),
    ]


def lookup(found, device, corner, **changes):
    arguments = dict(temperature=27, length=1.0, vds=1.5, vsb=0.0, vgs=1.2)
    arguments.update(changes)
    return found.point(device, corner, arguments.pop("temperature"), arguments.pop("length"),
                       arguments.pop("vds"), arguments.pop("vsb"), **arguments)


@pytest.mark.parametrize("corner", GRID.corners)
@pytest.mark.parametrize("device", list(GRID.devices))
def test_every_edge_of_the_full_grid(built, device, corner):
    for changes in edges(device):
        point = lookup(built, device, corner, **changes)
        assert point["id"] > 0, changes
    for axis, changes in outside(device):
        with pytest.raises(tables.TableError) as error:
            lookup(built, device, corner, **changes)
        assert str(error.value).startswith(f"{axis} = "), str(error.value)


def test_pelgrom_coefficients_near_the_kit_mismatch_cards(built):
    # the kit's cards give 7 and 4.5 mV um per device, plus the W and L spread
    for device, kit_avt in (("sg13_hv_nmos", 7e-3), ("sg13_hv_pmos", 4.5e-3)):
        coefficients = built.pelgrom(device)
        print(f"{device}: Avt = {coefficients['avt'] * 1e3:.2f} mV um from {coefficients['samples']} samples per size")
        assert coefficients["avt"] == pytest.approx(kit_avt, rel=0.15)
