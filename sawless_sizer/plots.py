"""gm/ID and fT plots of the tables."""

from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from .lookup import Tables  # noqa: E402

TEMPERATURE = 27
VDS = 1.0


def draw(tables, device, corner, lengths, path):
    """gm/ID against current density and fT against gm/ID, one curve per length."""
    figure, (left, right) = plt.subplots(1, 2, figsize=(10, 4), layout="constrained")
    for length in lengths:
        curve = tables.curve(device, corner, TEMPERATURE, length, VDS, 0.0)
        keep = curve["id"] > 1e-12
        density = curve["id"][keep]
        gm_id = curve["gm_id"][keep]
        ft = curve["gm"][keep] / (2 * np.pi * curve["cgg"][keep])
        left.semilogx(density, gm_id, label=f"L = {length:g} um")
        upper = np.argmax(gm_id)
        right.semilogy(gm_id[upper:], ft[upper:], label=f"L = {length:g} um")
    left.set_xlabel("ID/W (A/um)")
    left.set_ylabel("gm/ID (1/V)")
    right.set_xlabel("gm/ID (1/V)")
    right.set_ylabel("fT (Hz)")
    for axes in (left, right):
        axes.grid(True, which="both", alpha=0.3)
    right.legend(fontsize=7)
    figure.suptitle(f"{device}, mos_{corner}, {TEMPERATURE} C, VDS = {VDS:g} V, VSB = 0")
    figure.savefig(path, dpi=110)
    plt.close(figure)


def write(folder, grid, report=print):
    folder = Path(folder)
    plots = folder / "plots"
    plots.mkdir(exist_ok=True)
    tables = Tables(folder)
    written = []
    temperatures = list(grid.temperatures)
    if TEMPERATURE not in temperatures or not grid.vds[0] <= VDS <= grid.vds[-1]:
        report(f"tables: no plots, the grid lacks {TEMPERATURE} C or VDS = {VDS:g} V")
        return written
    for device, spec in grid.devices.items():
        for corner in grid.corners:
            path = plots / f"{device}_{corner}.png"
            draw(tables, device, corner, spec["lengths"], path)
            written.append(path)
    report(f"tables: {len(written)} plots in {plots}")
    return written
