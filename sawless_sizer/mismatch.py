"""Pelgrom coefficients from fixed-seed mismatch samples."""

import re
from pathlib import Path

import numpy as np

from . import runner
from .tables import TEMPLATES, TableError, read_number

SAMPLE = re.compile(r"^@n\.xm(\d+)\.n(\S+)\[(vth|ids|gm)\]\s*=\s*(\S+)\s*$")


def deck_name(device, w, l):
    return f"mismatch_{device}_w{w:g}_l{l:g}"


def deck(device, polarity, w, l, samples, seed, vgs, vds, name=None):
    sign = 1 if polarity == "n" else -1
    text = TEMPLATES.get_template("mismatch.spice.j2").render(
        device=device, w=f"{w:g}", l=f"{l:g}", seed=seed, samples=samples,
        vgate=f"{sign * vgs:g}", vdrain=f"{sign * vds:g}")
    return runner.Deck(name or deck_name(device, w, l), text, ("samples.txt",))


def decks(grid):
    """One deck per device and size, each with its own seed."""
    result = []
    seed = grid.mismatch_seed
    for device, spec in grid.devices.items():
        for w, l in grid.mismatch_sizes:
            result.append(deck(device, spec["polarity"], w, l, grid.mismatch_samples, seed,
                               grid.mismatch_vgs, grid.mismatch_vds))
            seed += 1
    return result


def read_samples(folder, samples, name):
    """Threshold, current and gm of every sample instance."""
    values = {"vth": {}, "ids": {}, "gm": {}}
    for line in (Path(folder) / "samples.txt").read_text().splitlines():
        found = SAMPLE.match(line.strip())
        if found:
            values[found.group(3)][int(found.group(1))] = read_number(found.group(4), f"{name}: samples.txt")
    arrays = {}
    for key, table in values.items():
        if sorted(table) != list(range(samples)):
            raise TableError(f"{name}: samples.txt holds {len(table)} values of {key}, not {samples}")
        arrays[key] = np.abs(np.array([table[index] for index in range(samples)]))
    return arrays


def spread(samples):
    """Standard deviation of the threshold (V) and of the current factor (relative) of one device."""
    vth, current, gm = samples["vth"], samples["ids"], samples["gm"]
    if len(vth) < 2:
        raise TableError("a spread needs two samples or more")

    # current factor with the threshold's share taken out of the current
    beta = (current - current.mean()) / current.mean() + gm.mean() / current.mean() * (vth - vth.mean())
    return float(np.std(vth, ddof=1)), float(np.std(beta, ddof=1))


def pelgrom(sizes, sigmas):
    """Coefficient A of sigma = A / sqrt(W L), one value per size and their root mean square."""
    areas = np.array([w * l for w, l in sizes])
    each = np.array(sigmas) * np.sqrt(areas)
    return float(np.sqrt(np.mean(each**2))), each


def write(folder, grid, runs, note):
    arrays = {}
    seeds = []
    seed = grid.mismatch_seed
    for device in grid.devices:
        sigma_vth, sigma_beta = [], []
        for w, l in grid.mismatch_sizes:
            name = deck_name(device, w, l)
            vth, beta = spread(read_samples(runs[name], grid.mismatch_samples, name))
            sigma_vth.append(vth)
            sigma_beta.append(beta)
            seeds.append(seed)
            seed += 1
        arrays[f"{device}_sigma_vth"] = np.array(sigma_vth)
        arrays[f"{device}_sigma_beta"] = np.array(sigma_beta)
        arrays[f"{device}_avt"] = pelgrom(grid.mismatch_sizes, sigma_vth)[0]
        arrays[f"{device}_abeta"] = pelgrom(grid.mismatch_sizes, sigma_beta)[0]
    path = Path(folder) / "mismatch.npz"
    np.savez_compressed(
        path, note=note, devices=np.array(list(grid.devices)), sizes=np.array(grid.mismatch_sizes, dtype=float),
        samples=grid.mismatch_samples, seeds=np.array(seeds), section="mos_tt_mismatch", temperature=27.0,
        vgs=grid.mismatch_vgs, vds=grid.mismatch_vds, **arrays)
    return path
