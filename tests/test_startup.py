"""Start-up bench and the quarter_mp3c fault."""

import math
import shutil
import subprocess
from pathlib import Path

import pytest

from sawless_sizer import bench, design, netlist

from decks import splice

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "startup.spice"
CASES = ROOT / "tests" / "cases"
POINT = CASES / "rauch_2m_point.json"
FAULT = ROOT / "tests" / "faults" / "quarter_mp3c.patch"
VIEWS = ROOT / "views"
CORNER = "tt_3v3_27"
FIGURES = ("error_mv", "settle_us")
NEVER = "so they never settle"

# error_mv limit of the project's own row startup
ERROR_LIMIT_MV = 300.0

# supply ramp and run of the bench, and vcm at the end of the run at 3.3 V
RAMP_US = 5.0
RUN_US = 100.0
VCM = 1.65

# an output at a fixed offset from vcm enters the 10 mV band near the end of the ramp
RAMP_END_US = RAMP_US * (1 - 0.01 / VCM)


def spliced(case, folder):
    return splice(BENCH, case, folder)


def run(path, folder, views=VIEWS, corner=CORNER, expect=FIGURES, **parameters):
    return bench.run(path, corner, views, folder, root=ROOT, expect=expect, parameters=parameters, seed=1)


def log(folder, path, corner=CORNER):
    return (Path(folder) / f"{Path(path).stem}_{corner}" / "ngspice.log").read_text()


def quarter_views(folder):
    """Netlists of a patched copy of the design point, with a quarter of MP3 on cmc."""
    folder = Path(folder)
    copy = folder / "tests" / "cases" / POINT.name
    copy.parent.mkdir(parents=True)
    shutil.copy(POINT, copy)
    subprocess.run(["patch", "-p1", "--quiet", "-i", str(FAULT)], cwd=folder, check=True)
    views = folder / "views"
    netlist.write(design.load_point(copy), copy, views)
    return views


# control block on ideal outputs

@pytest.mark.parametrize("tau_p, tau_n, offset_p, offset_n", [(4e-6, 2e-6, 0.12, -0.08), (2e-6, 4e-6, -0.08, 0.12)],
                         ids=["outp_worse", "outn_worse"])
def test_exponential_settling_by_hand(tmp_path, tau_p, tau_n, offset_p, offset_n):
    path = spliced("startup_settle", tmp_path)
    found = run(path, tmp_path, tau_p=tau_p, tau_n=tau_n, offset_p=offset_p, offset_n=offset_n)

    # 1 V below the final value, so the slower output enters the band at tau ln(100)
    settle = max(tau_p, tau_n) * math.log(1 / 0.01) * 1e6
    error = 1e3 * max(abs(offset_p), abs(offset_n))
    print(f"\nerror_mv {found['error_mv']:.3f} against {error:.3f}, settle_us {found['settle_us']:.4f} against {settle:.4f}")
    assert found["error_mv"] == pytest.approx(error, abs=0.01)
    assert found["settle_us"] == pytest.approx(settle, abs=0.01)
    assert NEVER not in log(tmp_path, path)


@pytest.mark.parametrize("low_p", [1, 0], ids=["outp_low", "outn_low"])
def test_output_held_at_ground(tmp_path, low_p):
    path = spliced("startup_rail", tmp_path)
    found = run(path, tmp_path, low_p=low_p)

    # the held output never leaves its band, the other follows the ramp of vcm
    print(f"\nerror_mv {found['error_mv']:.3f} against {1e3 * VCM:.3f}, settle_us {found['settle_us']:.4f} "
          f"against {RAMP_END_US:.4f}")
    assert found["error_mv"] == pytest.approx(1e3 * VCM, abs=0.01)
    assert found["error_mv"] > ERROR_LIMIT_MV
    assert found["settle_us"] == pytest.approx(RAMP_END_US, abs=0.01)


@pytest.mark.parametrize("bump_p, bump_n, bump_end, settle", [
    (0.0099, 0.0, 60e-6, RAMP_END_US),
    (0.0101, 0.0, 60e-6, 60.0),
    (0.0, 0.0099, 60e-6, RAMP_END_US),
    (0.0, 0.0101, 60e-6, 60.0),
], ids=["outp_inside", "outp_past", "outn_inside", "outn_past"])
def test_bump_just_inside_and_past_the_band(tmp_path, bump_p, bump_n, bump_end, settle):
    path = spliced("startup_bump", tmp_path)
    found = run(path, tmp_path, bump_p=bump_p, bump_n=bump_n, bump_end=bump_end)
    print(f"\nbump of {1e3 * max(bump_p, bump_n):.1f} mV to {bump_end * 1e6:.1f} us: "
          f"settle_us {found['settle_us']:.4f} against {settle:.4f}, error_mv {found['error_mv']:.3f}")
    assert found["settle_us"] == pytest.approx(settle, abs=0.01)
    assert found["error_mv"] == pytest.approx(100.0, abs=0.01)


@pytest.mark.parametrize("bump_end, settles", [(74.9e-6, True), (75.1e-6, False)], ids=["inside_window", "past_window"])
def test_last_excursion_at_the_window_edge(tmp_path, bump_end, settles):
    path = spliced("startup_bump", tmp_path)
    found = run(path, tmp_path, bump_p=0.02, bump_n=0.0, bump_end=bump_end)
    said = NEVER in log(tmp_path, path)
    print(f"\nbump to {bump_end * 1e6:.1f} us: settle_us {found['settle_us']:.4f}, never settles said: {said}")
    assert said is not settles
    assert found["settle_us"] == pytest.approx(bump_end * 1e6 if settles else RUN_US, abs=0.01)


def test_ringing_output_never_settles(tmp_path):
    path = spliced("startup_ringing", tmp_path)
    found = run(path, tmp_path)
    print(f"\nsettle_us {found['settle_us']:.4f}, error_mv {found['error_mv']:.3f}")
    assert NEVER in log(tmp_path, path)
    assert found["settle_us"] == pytest.approx(RUN_US, abs=1e-6)


def test_missing_output_fails(tmp_path):
    path = spliced("startup_no_outn", tmp_path)
    with pytest.raises(bench.BenchError, match="ngspice reported 'Error") as caught:
        run(path, tmp_path)
    print(f"\n{caught.value}")


def test_deck_without_figures_fails(tmp_path):
    with pytest.raises(bench.BenchError, match="printed no error_mv, settle_us") as caught:
        run(CASES / "startup_silent.spice", tmp_path)
    print(f"\n{caught.value}")


# committed design

def test_clean_design_settles_near_its_operating_point(tmp_path):
    found = run(BENCH, tmp_path / "startup")
    operating = run(CASES / "startup_op.spice", tmp_path / "op", expect=("op_error_p_mv", "op_error_n_mv"))

    # the end of the transient against an operating point of the same circuit
    error = max(abs(operating["op_error_p_mv"]), abs(operating["op_error_n_mv"]))
    print(f"\n{CORNER}: error_mv {found['error_mv']:.3f}, settle_us {found['settle_us']:.3f}, "
          f"operating point {operating['op_error_p_mv']:.3f} and {operating['op_error_n_mv']:.3f} mV from vcm")
    assert found["error_mv"] == pytest.approx(error, abs=0.5)
    assert found["error_mv"] <= ERROR_LIMIT_MV
    assert NEVER not in log(tmp_path / "startup", BENCH)


# planted fault

def test_quarter_patch_puts_9_fingers_on_cmc(tmp_path):
    assert FAULT.read_text().startswith("Deliberate test bug")
    views = quarter_views(tmp_path)
    core = (views / "ota_core.spice").read_text()
    print(f"\n{[line for line in core.splitlines() if line.startswith('XMP3')]}")
    assert core.count("sg13_hv_pmos w=4.92u l=1.0u ng=1 m=38") == 2
    assert core.count("sg13_hv_pmos w=4.92u l=1.0u ng=1 m=9") == 2


def test_quarter_of_mp3_latches(tmp_path):
    views = quarter_views(tmp_path / "fault")
    found = run(BENCH, tmp_path / "run", views=views, corner="ss_3v6_125")
    print(f"\nquarter of MP3 at ss_3v6_125: error_mv {found['error_mv']:.3f}, settle_us {found['settle_us']:.3f}")
    assert found["error_mv"] > ERROR_LIMIT_MV
