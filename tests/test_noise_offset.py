"""Noise and offset benches."""

import csv
import math
import statistics
from concurrent.futures import ThreadPoolExecutor, as_completed
from pathlib import Path

import pytest

from sawless_sizer import bench

from decks import splice

ROOT = Path(__file__).resolve().parents[1]
VIEWS = ROOT / "views"
CASES = ROOT / "tests" / "cases"
NOISE = ROOT / "benches" / "noise.spice"
OFFSET = ROOT / "benches" / "offset.spice"
PREDICTION = ROOT / "build" / "predict" / "rauch_2m.csv"
BOLTZMANN = 1.380649e-23
SAMPLES = 40
WORKERS = 3


def predicted(corner):
    lines = PREDICTION.read_text().splitlines()
    rows = {row["corner"]: row for row in csv.DictReader(line for line in lines if not line.startswith("#"))}
    return rows[corner]


def composed(case, path, folder):
    return splice(path, case, folder)


def run(deck, corner, folder, **options):
    values = bench.run(deck, corner, VIEWS, folder, root=ROOT, **options)
    print(f"{Path(deck).name} at {corner}: " + ", ".join(f"{name} {value:.5g}" for name, value in values.items()))
    return values


# op-amp noise against the stage sum of the prediction

def test_noise_against_stage_sum(tmp_path):
    corner = "ss_3v0_125"
    row = predicted(corner)
    total = float(row["noise_nv"])
    simulated = run(NOISE, corner, tmp_path, expect=("vn_1meg_nv",))["vn_1meg_nv"]

    # report each stage's share of the predicted power
    print(f"noise at {corner}: bench {simulated:.3f} nV/rtHz, stage sum {total:.3f} nV/rtHz")
    for stage, key in (("pair M1", "noise_pair"), ("sources MP3", "noise_source"), ("sinks MN5", "noise_sink")):
        share = float(row[key])
        print(f"  {stage}: {100 * share:.1f} % of the power, {total * math.sqrt(share):.3f} nV/rtHz")
    assert simulated == pytest.approx(total, rel=0.15)


# offset sigma against the Pelgrom estimate

@pytest.mark.xfail(strict=True, reason=(
    "40 samples of mos_tt_mismatch (seeds 1 to 40) give sigma 1.095 mV at tt_3v3_27 against the Pelgrom estimate "
    "0.776 mV on the design point, 41 % high, and gave 1.833 against 1.210 mV on the first design point. The "
    "kit draws W and L of every instance with a 3 nm sigma that is not divided by m, so the fingers of an instance "
    "never average it, and the Pelgrom fit on single devices leaves it out. A linear sensitivity run on the first "
    "design point put this part at 1.15 mV, mostly the length of MP3."))
def test_offset_sigma_against_pelgrom(tmp_path):
    corner = "tt_3v3_27"
    estimate = float(predicted(corner)["offset_mv"])

    # run the fixed-seed samples, three at a time
    def sample(seed):
        return bench.run(OFFSET, corner, VIEWS, tmp_path / f"seed_{seed}", root=ROOT, expect=("vos_mv",),
                         seed=seed, mismatch=True)["vos_mv"]

    offsets = {}
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futures = {pool.submit(sample, seed): seed for seed in range(1, SAMPLES + 1)}
        for count, future in enumerate(as_completed(futures), start=1):
            offsets[futures[future]] = future.result()
            print(f"offset sample {count}/{SAMPLES}, seed {futures[future]}: {offsets[futures[future]]:+.3f} mV")

    sigma = statistics.stdev(offsets.values())
    print(f"offset at {corner}: sigma {sigma:.3f} mV of {SAMPLES} samples, "
          f"mean {statistics.mean(offsets.values()):+.3f} mV, Pelgrom estimate {estimate:.3f} mV")
    assert sigma == pytest.approx(estimate, rel=0.11)


# noise control block on ideal circuits

@pytest.mark.parametrize("corner,kelvin", [("tt_3v3_27", 300.15), ("ss_3v0_125", 398.15)])
def test_noise_block_reads_shaped_source(tmp_path, corner, kelvin):
    # half of 4kTR from the source at its 1 MHz corner, and 4kT of 1 Mohm at outp over a gain of 10
    expected = math.sqrt(4 * BOLTZMANN * kelvin * 10e3 / 2 + 4 * BOLTZMANN * kelvin * 1e6 / 10**2) * 1e9
    deck = composed("noise_shaped_source", NOISE, tmp_path)
    found = run(deck, corner, tmp_path, expect=("vn_1meg_nv",))["vn_1meg_nv"]
    print(f"shaped source at {kelvin} K: {found:.4f} nV/rtHz, by hand {expected:.4f} nV/rtHz")
    assert found == pytest.approx(expected, rel=0.005)


def test_noise_block_without_input_source_fails(tmp_path):
    deck = composed("noise_no_input", NOISE, tmp_path)
    with pytest.raises(bench.BenchError, match="inoise_spectrum"):
        run(deck, "tt_3v3_27", tmp_path, expect=("vn_1meg_nv",))


def test_noise_block_without_gain_reads_far_above_limit(tmp_path):
    # ngspice refers the noise through its gain floor of 1e-10 here instead of failing, so the figure lands far above the row
    deck = composed("noise_no_gain", NOISE, tmp_path)
    found = run(deck, "tt_3v3_27", tmp_path, expect=("vn_1meg_nv",))["vn_1meg_nv"]
    assert found > 1e6


@pytest.mark.parametrize("case,message", [("noise_silent", "printed no vn_1meg_nv"),
                                          ("noise_garbled", "gives no number")])
def test_noise_deck_without_figure_fails(tmp_path, case, message):
    with pytest.raises(bench.BenchError, match=message):
        run(CASES / f"{case}.spice", "tt_3v3_27", tmp_path, expect=("vn_1meg_nv",))


# offset control block and its sense

@pytest.mark.parametrize("shift", [1.5e-3, -2.5e-3])
def test_offset_block_on_ideal_amplifier(tmp_path, shift):
    expected = shift * 1e4 / (1 + 1e4) * 1e3
    deck = composed("offset_ideal_amplifier", OFFSET, tmp_path)
    found = run(deck, "tt_3v3_27", tmp_path, expect=("vos_mv",), parameters={"input_offset": shift})["vos_mv"]
    assert found == pytest.approx(expected, rel=1e-3)


def test_offset_bench_follows_shift_at_inp(tmp_path):
    shift = 2e-3
    plain = run(OFFSET, "tt_3v3_27", tmp_path, expect=("vos_mv",))["vos_mv"]
    deck = composed("offset_shifted_ota", OFFSET, tmp_path)
    shifted = run(deck, "tt_3v3_27", tmp_path, expect=("vos_mv",), parameters={"input_offset": shift})["vos_mv"]
    print(f"op-amp offset: {plain:+.5f} mV plain, {shifted:+.5f} mV with {shift * 1e3:+.1f} mV at inp")
    assert shifted - plain == pytest.approx(shift * 1e3, rel=0.01)
