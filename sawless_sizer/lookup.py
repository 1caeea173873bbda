"""Lookup in the gm/ID tables."""

import zipfile
from pathlib import Path

import numpy as np

from . import kit
from .tables import CORNERS, NOISE, PER_WIDTH, QUANTITIES, TableError, table_path

# interpolated on a log scale wherever every neighbour is positive
LOGARITHMIC = ("id", "gm", "gds", "gmb")
TOLERANCE = 1e-9


def _load(path, what):
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path}: the {what} is missing, run `sawless-sizer tables` (make tables)")
    try:
        with np.load(path, allow_pickle=False) as data:
            return {key: data[key] for key in data.files}
    except (zipfile.BadZipFile, EOFError, OSError, ValueError) as error:
        raise TableError(f"{path}: the {what} cannot be read ({error}), build it again") from None


def _exact(axis, value, name, unit):
    found = np.flatnonzero(np.abs(axis - value) < TOLERANCE)
    if not len(found):
        held = ", ".join(f"{item:g}" for item in axis)
        raise TableError(f"{name} = {value:g} {unit} is not on the table grid, which holds {held} {unit}")
    return int(found[0])


def _bracket(axis, value, name, unit):
    """Index and weight of the grid interval holding value."""
    if not axis[0] - TOLERANCE <= value <= axis[-1] + TOLERANCE:
        raise TableError(f"{name} = {value:g} {unit} is outside the table grid, {axis[0]:g} to {axis[-1]:g} {unit}")
    if len(axis) == 1:
        return 0, 0.0
    index = int(np.clip(np.searchsorted(axis, value, side="right") - 1, 0, len(axis) - 2))
    weight = (value - axis[index]) / (axis[index + 1] - axis[index])
    return index, float(np.clip(weight, 0.0, 1.0))


def _blend(low, high, weight, logarithmic):
    """Linear blend, on a log scale where both sides are positive."""
    if weight == 0.0:
        return low
    if weight == 1.0:
        return high
    linear = low + weight * (high - low)
    if not logarithmic:
        return linear
    positive = (low > 0) & (high > 0)
    with np.errstate(divide="ignore", invalid="ignore"):
        logs = np.exp(np.log(np.where(positive, low, 1.0)) * (1 - weight) + np.log(np.where(positive, high, 1.0)) * weight)
    return np.where(positive, logs, linear)


def _lagrange(axis, value, name, unit):
    """Indices and quadratic Lagrange weights of the three grid points nearest value (two on a short axis)."""
    index, weight = _bracket(axis, value, name, unit)
    if weight == 0.0:
        return [(index, 1.0)]
    if len(axis) < 3:
        return [(index, 1.0 - weight), (index + 1, weight)]
    if index == 0:
        first = 0
    elif index + 2 >= len(axis):
        first = len(axis) - 3
    else:
        first = index - 1 if value - axis[index - 1] < axis[index + 2] - value else index
    points = axis[first:first + 3]
    weights = []
    for k in range(3):
        others = [points[m] for m in range(3) if m != k]
        weights.append((first + k, (value - others[0]) * (value - others[1])
                        / ((points[k] - others[0]) * (points[k] - others[1]))))
    return weights


def _neighbours(axis, value, name, unit):
    """Up to four grid indices around value, and the position of the interval start among them."""
    index, weight = _bracket(axis, value, name, unit)
    if weight == 0.0:
        return [index], 0
    nodes = [k for k in (index - 1, index, index + 1, index + 2) if 0 <= k < len(axis)]
    return nodes, nodes.index(index)


def _slope(xs, lines, m):
    """Fritsch-Carlson slope at node m, so the cubic keeps the data monotonic."""
    secants = [(lines[n + 1] - lines[n]) / (xs[n + 1] - xs[n]) for n in range(len(xs) - 1)]
    if m == 0:
        return secants[0]
    if m == len(xs) - 1:
        return secants[-1]
    left, right = secants[m - 1], secants[m]
    h0, h1 = xs[m] - xs[m - 1], xs[m + 1] - xs[m]
    w0, w1 = 2 * h1 + h0, h1 + 2 * h0
    same = left * right > 0
    with np.errstate(divide="ignore", invalid="ignore"):
        harmonic = (w0 + w1) / (w0 / np.where(same, left, 1.0) + w1 / np.where(same, right, 1.0))
    return np.where(same, harmonic, 0.0)


def _monotone(xs, lines, k, x):
    """Monotone cubic (Hermite) between xs[k] and xs[k + 1]."""
    if len(xs) == 1:
        return lines[0]
    h = xs[k + 1] - xs[k]
    t = (x - xs[k]) / h
    d0, d1 = _slope(xs, lines, k), _slope(xs, lines, k + 1)
    return ((2 * t**3 - 3 * t**2 + 1) * lines[k] + (t**3 - 2 * t**2 + t) * h * d0
            + (-2 * t**3 + 3 * t**2) * lines[k + 1] + (t**3 - t**2) * h * d1)


def _resample(values, grid, at, logarithmic):
    """Values at shifted VGS, continued straight past the grid ends."""
    line = np.log(values) if logarithmic else values
    result = np.interp(at, grid, line)
    low, high = at < grid[0], at > grid[-1]
    result[low] = line[0] + (at[low] - grid[0]) * (line[1] - line[0]) / (grid[1] - grid[0])
    result[high] = line[-1] + (at[high] - grid[-1]) * (line[-1] - line[-2]) / (grid[-1] - grid[-2])
    return np.exp(result) if logarithmic else result


def _interpolate(array, grid, place, logarithmic, vth=None, target=None):
    """One curve at (VSB, VDS): monotone cubic across VDS, quadratic across VSB.

    With vth and target, every grid curve is first moved along VGS to the target threshold, so the body
    effect and DIBL shift is not smeared between grid lines. A moved curve is continued a little past
    the VGS grid where it needs to be; a lookup outside the grid is still refused.
    """
    vsb_weights, vds_axis, nodes, k, vds = place
    cells = [(i, j) for i, _ in vsb_weights for j in nodes]
    logarithmic = logarithmic and all(np.all(array[cell] > 0) for cell in cells)
    total = 0.0
    for i, weight in vsb_weights:
        lines = []
        for j in nodes:
            curve = array[i, j]
            if target is not None:
                curve = _resample(curve, grid, grid + vth[i, j] - target, logarithmic)
            lines.append(np.log(curve) if logarithmic else curve)
        total = total + weight * _monotone(vds_axis[nodes], lines, k, vds)
    return np.exp(total) if logarithmic else total


def _uniform(grid):
    steps = np.diff(grid)
    return len(grid) > 1 and np.allclose(steps, steps[0], rtol=1e-9, atol=1e-12)


def _places(grid, shift):
    """Grid interval and place within it of every point of a uniform VGS grid moved by shift."""
    position = (grid + shift - grid[0]) / (grid[1] - grid[0])
    index = np.clip(np.floor(position).astype(int), 0, grid.size - 2)
    return index, position - index


def _shift(lines, grid, shift):
    """Curves on a uniform VGS grid, each point moved by shift, continued straight past the grid ends.

    lines is (..., VSB, VDS, VGS) and shift (VSB, VDS, VGS); the same as _resample on every curve at once.
    """
    index, fraction = _places(grid, shift)
    index = np.broadcast_to(index, lines.shape)
    low = np.take_along_axis(lines, index, axis=-1)
    return low + fraction * (np.take_along_axis(lines, index + 1, axis=-1) - low)


def _shift_shared(lines, grid, shift):
    """_shift of one set of curves (VSB, VDS, VGS) by many shifts (bias, VSB, VDS, VGS), gathered from one flat copy."""
    index, fraction = _places(grid, shift)
    index = index + (np.arange(lines.shape[0] * lines.shape[1]) * grid.size).reshape(lines.shape[:2] + (1,))
    flat = lines.ravel()
    low = flat[index]
    return low + fraction * (flat[index + 1] - low)


def _interpolate_stack(stack, grid, place, logarithmic, vth=None, target=None):
    """Curves of several quantities at (VSB, VDS) at once, as _interpolate gives each of them.

    stack is (quantity, VSB, VDS, VGS) and logarithmic a flag per quantity.
    """
    vsb_weights, vds_axis, nodes, k, vds = place
    rows = [i for i, _ in vsb_weights]
    block = stack[:, rows][:, :, nodes]
    logarithmic = np.asarray(logarithmic) & np.all(block > 0, axis=(1, 2, 3))
    lines = np.where(logarithmic[:, None, None, None], np.log(np.where(block > 0, block, 1.0)), block)
    if target is not None:
        lines = _shift(lines, grid, vth[rows][:, nodes] - target)
    total = 0.0
    for row, (_, weight) in enumerate(vsb_weights):
        total = total + weight * _monotone(vds_axis[nodes], [lines[:, row, column] for column in range(len(nodes))],
                                           k, vds)
    total = np.array(total, dtype=float)
    total[logarithmic] = np.exp(total[logarithmic])
    return total


def size(point, w):
    """Absolute values of a per-um point for a device of total width w (um)."""
    sized = dict(point)
    for key in PER_WIDTH:
        sized[key] = point[key] * w
    for key in NOISE:
        sized[f"noise_{key}"] = point[f"noise_{key}"] / w
    sized["w"] = w
    return sized


class Tables:
    """gm/ID tables, mismatch and passive factors in one folder."""

    def __init__(self, folder="build/tables"):
        self.folder = Path(folder)
        self._tables = {}
        self._stacks = {}

    def table(self, device, corner):
        if kit.DEVICES.get(device, {}).get("kind") != "mos":
            known = ", ".join(name for name, spec in kit.DEVICES.items() if spec["kind"] == "mos")
            raise TableError(f"no tables for device {device!r}; {kit.NAME} tables hold {known}")
        if corner not in CORNERS:
            raise TableError(f"no tables for process corner {corner!r}; the tables hold {', '.join(CORNERS)}")
        key = (device, corner)
        if key not in self._tables:
            data = _load(table_path(self.folder, device, corner), f"table of {device} at {corner}")
            missing = [name for name in QUANTITIES + tuple(f"noise_{key}" for key in NOISE) + ("vgs", "vds", "vsb")
                       if name not in data]
            if missing:
                raise TableError(f"{table_path(self.folder, device, corner)}: lacks {', '.join(missing)}")
            self._tables[key] = data
        return self._tables[key]

    def _stack(self, device, corner, t, l):
        """Every quantity and the noise of one temperature and length, stacked for the curve lookups."""
        key = (device, corner, t, l)
        if key not in self._stacks:
            data = self.table(device, corner)
            self._stacks[key] = (np.stack([data[name][t, l] for name in QUANTITIES]).astype(float),
                                 np.stack([data[f"noise_{name}"][t, l] for name in NOISE]).astype(float))
        return self._stacks[key]

    def curve(self, device, corner, temperature, length, vds, vsb=0.0):
        """Every quantity along the VGS grid at one VDS and VSB."""
        data = self.table(device, corner)
        t = _exact(data["temperature"], temperature, "temperature", "C")
        l = _exact(data["length"], length, "L", "um")
        nodes, k = _neighbours(data["vds"], vds, "VDS", "V")
        place = (_lagrange(data["vsb"], vsb, "VSB", "V"), data["vds"], nodes, k, vds)
        vgs, noise_vgs = data["vgs"].astype(float), data["noise_vgs"].astype(float)
        vth = data["vth"][t, l].astype(float)
        target = _interpolate(vth, vgs, place, False)
        if _uniform(vgs) and _uniform(noise_vgs):
            return self._curve_stacked(device, corner, t, l, place, vgs, noise_vgs, vth, target)
        noise_vth = np.array([[np.interp(noise_vgs, vgs, vth[i, j]) for j in range(vth.shape[1])]
                              for i in range(vth.shape[0])])
        noise_target = np.interp(noise_vgs, vgs, target)
        curve = {"vgs": vgs, "noise_vgs": noise_vgs}
        for key in QUANTITIES:
            curve[key] = _interpolate(data[key][t, l].astype(float), vgs, place, key in LOGARITHMIC, vth, target)
        for key in NOISE:
            curve[f"noise_{key}"] = _interpolate(data[f"noise_{key}"][t, l].astype(float), noise_vgs, place, True,
                                                 noise_vth, noise_target)

        with np.errstate(divide="ignore", invalid="ignore"):
            curve["gm_id"] = curve["gm"] / curve["id"]
        return curve

    def _curve_stacked(self, device, corner, t, l, place, vgs, noise_vgs, vth, target):
        """curve() with every quantity moved and blended at once, for uniform VGS grids."""
        quantities, noise = self._stack(device, corner, t, l)
        rows = [i for i, _ in place[0]]
        found = _interpolate_stack(quantities, vgs, place, [name in LOGARITHMIC for name in QUANTITIES], vth, target)
        curve = {"vgs": vgs, "noise_vgs": noise_vgs}
        curve.update(zip(QUANTITIES, found))

        # thresholds on the coarser noise grid, for the used curves only
        noise_vth = np.zeros(vth.shape[:2] + noise_vgs.shape)
        for i in rows:
            for j in place[2]:
                noise_vth[i, j] = np.interp(noise_vgs, vgs, vth[i, j])
        noise_target = np.interp(noise_vgs, vgs, target)
        found = _interpolate_stack(noise, noise_vgs, place, [True] * len(NOISE), noise_vth, noise_target)
        curve.update((f"noise_{name}", values) for name, values in zip(NOISE, found))

        with np.errstate(divide="ignore", invalid="ignore"):
            curve["gm_id"] = curve["gm"] / curve["id"]
        return curve

    def point(self, device, corner, temperature, length, vds, vsb=0.0, *, vgs=None, gm_id=None, id_w=None):
        """Every quantity per um of width at one bias, given by VGS, gm/ID (1/V) or ID/W (A/um)."""
        given = [name for name, value in (("vgs", vgs), ("gm_id", gm_id), ("id_w", id_w)) if value is not None]
        if len(given) != 1:
            raise TableError("give exactly one of vgs, gm_id and id_w")
        curve = self.curve(device, corner, temperature, length, vds, vsb)
        where = f"{device} at {corner}, {temperature:g} C, L = {length:g} um, VDS = {vds:g} V, VSB = {vsb:g} V"
        if gm_id is not None:
            vgs = self._solve(curve, curve["gm_id"], gm_id, "gm/ID", "1/V", where, falling=True)
            vgs = self._refine(curve, vgs, "gm_id", gm_id)
        elif id_w is not None:
            vgs = self._solve(curve, curve["id"], id_w, "ID/W", "A/um", where, falling=False)
            vgs = self._refine(curve, vgs, "id", id_w)
        point = self._evaluate(curve, vgs)
        point.update(vds=float(vds), vsb=float(vsb), l=float(length), temperature=float(temperature))
        return point

    @staticmethod
    def _evaluate(curve, vgs):
        index, weight = _bracket(curve["vgs"], vgs, "VGS", "V")
        point = {"vgs": float(vgs)}
        for key in QUANTITIES:
            point[key] = float(_blend(curve[key][index], curve[key][index + 1], weight, key in LOGARITHMIC))
        index, weight = _bracket(curve["noise_vgs"], vgs, "VGS", "V")
        for key in NOISE:
            name = f"noise_{key}"
            point[name] = float(_blend(curve[name][index], curve[name][index + 1], weight, True))
        point["gm_id"] = point["gm"] / point["id"]
        point["id_w"] = point["id"]
        point["ft"] = point["gm"] / (2 * np.pi * point["cgg"])
        point["gm_gds"] = point["gm"] / point["gds"]
        return point

    @staticmethod
    def _value(curve, vgs, key):
        """One quantity of _evaluate, for the bisection."""
        index, weight = _bracket(curve["vgs"], vgs, "VGS", "V")
        if key == "id":
            return float(_blend(curve["id"][index], curve["id"][index + 1], weight, True))
        gm = _blend(curve["gm"][index], curve["gm"][index + 1], weight, True)
        return float(gm / _blend(curve["id"][index], curve["id"][index + 1], weight, True))

    def _refine(self, curve, vgs, key, target):
        """Bisect within the grid interval so the interpolated point meets target."""
        grid = curve["vgs"]
        index = int(np.clip(np.searchsorted(grid, vgs, side="right") - 1, 0, len(grid) - 2))
        low, high = grid[index], grid[index + 1]

        # both ends positive: the blend is linear in ln, so the root is found directly
        ends = curve["id"][index:index + 2]
        if key == "gm_id":
            ends = curve["gm"][index:index + 2] / ends if np.all(curve["gm"][index:index + 2] > 0) else np.zeros(2)
        if np.all(ends > 0) and ends[0] != ends[1] and target > 0:
            weight = min(1.0, max(0.0, float(np.log(target / ends[0]) / np.log(ends[1] / ends[0]))))
            return low + weight * (high - low)

        rising = self._value(curve, high, key) > self._value(curve, low, key)
        for _ in range(60):
            middle = 0.5 * (low + high)
            if (self._value(curve, middle, key) < target) == rising:
                low = middle
            else:
                high = middle
        return 0.5 * (low + high)

    @staticmethod
    def _solve(curve, values, target, name, unit, where, falling):
        """VGS at which a monotonic branch of values meets target."""
        # longest run that ends at the top of the VGS grid and is monotonic
        vgs = curve["vgs"]
        rising = -values if falling else values
        breaks = np.flatnonzero(~(np.diff(rising) > 0))
        first = int(breaks[-1]) + 1 if len(breaks) else 0
        branch, axis = values[first:], vgs[first:]
        if falling:
            branch, axis = branch[::-1], axis[::-1]
        if not branch[0] - TOLERANCE * abs(branch[0]) <= target <= branch[-1] + TOLERANCE * abs(branch[-1]):
            raise TableError(f"{name} = {target:g} {unit} is outside the table grid, "
                             f"{branch[0]:.4g} to {branch[-1]:.4g} {unit} for {where}")
        scale = np.log if not falling else (lambda values: values)
        return float(np.interp(scale(target), scale(branch), axis))

    def pelgrom(self, device):
        """Pelgrom coefficients of one device: sigma(VT) = avt / sqrt(WL) in V um, sigma(beta)/beta = abeta / sqrt(WL)."""
        data = _load(self.folder / "mismatch.npz", "mismatch table")
        if f"{device}_avt" not in data:
            raise TableError(f"{self.folder / 'mismatch.npz'}: no mismatch data for device {device!r}")
        return {"avt": float(data[f"{device}_avt"]), "abeta": float(data[f"{device}_abeta"]),
                "samples": int(data["samples"]), "seeds": data["seeds"].tolist()}

    def passive(self, corner, temperature):
        """rppd sheet resistance (ohm/sq) and cap_cmim area capacitance (F/um2) at a passive corner."""
        data = _load(self.folder / "passives.npz", "passive table")
        corners = [str(name) for name in data["corners"]]
        if corner not in corners:
            raise TableError(f"passive corner {corner!r} is not in the table, which holds {', '.join(corners)}")
        row = corners.index(corner)
        column = _exact(data["temperature"], temperature, "temperature", "C")
        return {key: float(data[key][row, column]) for key in ("rsh", "rend", "carea", "cperim")}


def current_curves(data, temperature, length, vds, vsb, vgs=None):
    """ln of the drain current per um along the VGS grid at many (VDS, VSB) at once, or at one vgs of each.

    Each curve is built as drain_current builds its own: VDS below the first grid line is taken at that
    line (drain_current scales the current down from there) and VSB past the last line at the last line.
    Biases that share their VDS interval and VSB lines are solved together. With vgs only the window of
    VGS points that drain_current takes around it is built.
    """
    t = _exact(data["temperature"], temperature, "temperature", "C")
    l = _exact(data["length"], length, "L", "um")
    grid = data["vgs"].astype(float)
    if not _uniform(grid):
        raise TableError("the VGS grid of the tables is not uniform, so the current curves cannot be built at once")
    vds = np.maximum(np.asarray(vds, dtype=float), float(data["vds"][0]))
    vsb = np.minimum(np.asarray(vsb, dtype=float), float(data["vsb"][-1]))
    window = slice(None)
    if vgs is not None:
        index, _ = _bracket(grid, vgs, "VGS", "V")
        start = min(max(0, (index // 8) * 8 - 8), len(grid) - 24)
        window = slice(start, start + 24)
    vth = data["vth"][t, l, :, :, window].astype(float)
    current = np.log(np.maximum(data["id"][t, l, :, :, window].astype(float), 1e-30))
    grid = grid[window]

    # group the biases by their grid lines
    groups = {}
    for index, (drain, bulk) in enumerate(zip(vds, vsb)):
        nodes, k = _neighbours(data["vds"], drain, "VDS", "V")
        weights = _lagrange(data["vsb"], bulk, "VSB", "V")
        key = (tuple(nodes), k, tuple(row for row, _ in weights))
        groups.setdefault(key, []).append((index, [weight for _, weight in weights]))

    # move every curve to its own threshold, then blend across VDS and VSB
    found = np.empty((vds.size, grid.size))
    for (nodes, k, rows), members in groups.items():
        index = np.array([member for member, _ in members])
        weights = np.array([weight for _, weight in members])
        axis, x = data["vds"][list(nodes)], vds[index][:, None]
        thresholds = vth[list(rows)][:, list(nodes)]
        target = sum(weights[:, [row]] * _monotone(axis, list(thresholds[row]), k, x) for row in range(len(rows)))
        lines = _shift_shared(current[list(rows)][:, list(nodes)], grid, thresholds[None] - target[:, None, None, :])
        found[index] = sum(weights[:, [row]] * _monotone(axis, [lines[:, row, column] for column in range(len(nodes))],
                                                          k, x)
                           for row in range(len(rows)))
    if vgs is not None:
        position = (vgs - grid[0]) / (grid[1] - grid[0])
        index = int(np.clip(np.floor(position), 0, grid.size - 2))
        return found[:, index] + (position - index) * (found[:, index + 1] - found[:, index])
    return found


def drain_current(data, temperature, length, vgs, vds, vsb):
    """Drain current per um (A/um) at one bias, for large-signal solves.

    The ID curve is built at (VDS, VSB) the way Tables.curve builds it. Below the first VDS line the
    device is taken as a resistor, so the current falls linearly to zero at VDS = 0, and below the VGS
    grid it is zero. A VSB past the last grid line takes that line, which a sense device with its gate
    at the supply needs.
    """
    t = _exact(data["temperature"], temperature, "temperature", "C")
    l = _exact(data["length"], length, "L", "um")
    grid = data["vgs"]
    if vgs <= grid[0] or vds <= 0.0:
        return 0.0
    scale = 1.0
    if vds < data["vds"][0]:
        scale, vds = vds / data["vds"][0], float(data["vds"][0])
    vsb = min(vsb, float(data["vsb"][-1]))
    nodes, k = _neighbours(data["vds"], vds, "VDS", "V")
    place = (_lagrange(data["vsb"], vsb, "VSB", "V"), data["vds"], nodes, k, vds)

    # a window of VGS points wide enough for the threshold shift, fixed in place so the current stays
    # continuous as VGS moves
    index, _ = _bracket(grid, vgs, "VGS", "V")
    start = min(max(0, (index // 8) * 8 - 8), len(grid) - 24)
    window = slice(start, start + 24)
    vth = data["vth"][t, l, :, :, window].astype(float)
    target = _interpolate(vth, grid[window], place, False)
    current = _interpolate(data["id"][t, l, :, :, window].astype(float), grid[window], place, True, vth, target)
    return scale * float(np.exp(np.interp(vgs, grid[window], np.log(np.maximum(current, 1e-30)))))
