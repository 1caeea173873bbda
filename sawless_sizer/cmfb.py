"""Degrauwe common-mode feedback."""

import bisect
import math

import numpy as np

from .lookup import current_curves, drain_current
from .tables import TableError

# source grid of the dense current tables of a sense pair, and the gap at a step of the lookups, V
STEP = 0.0025
JUMP = 1e-9


class CmfbError(Exception):
    pass


def sense_gm(points, w, resistance):
    """Output-side current of one degenerated sense pair per volt at its input (S), small signal.

    The sources of the two sense devices are joined by the resistor and each has its own sink. The
    drains are taken as AC ground.
    """
    sense, sink = points["sense"], points["cmfb_sink"]
    gm = sense["gm"] * w["sense"]
    own = (sense["gm"] + sense["gmb"] + sense["gds"]) * w["sense"]
    total = own + sink["gds"] * w["cmfb_sink"]
    g = 1 / resistance
    source = gm * (total + g) / (total * (total + 2 * g))
    return gm - own * source


class Pair:
    """Large-signal model of one sense pair at one corner: device a at the output, device b at vcm."""

    def __init__(self, tables, design, corner, w, resistance, voltages):
        sense, tail = design["groups"]["sense"], design["groups"]["tail"]
        try:
            self.sense_data = tables.table(sense["device"], corner.process)
            self.sink_data = tables.table(tail["device"], corner.process)
        except TableError as error:
            raise CmfbError(f"{corner.name}: {error}") from None
        self.temperature = corner.temperature
        self.sense_l, self.sink_l = sense["l"], tail["l"]
        self.w_sense, self.w_sink = w["sense"], w["cmfb_sink"]
        self.resistance = resistance
        self.vcm, self.drain, self.gate = voltages["vcm"], voltages["cmfb_drain"], voltages["vbt"]
        self.name = corner.name
        try:
            self._tabulate()
        except TableError as error:
            raise CmfbError(f"{corner.name}: {error}") from None
        self.quiescent = self.solve(self.vcm, (voltages["cmfb_source"],) * 2)

    def _tabulate(self):
        """ln of the current per um of the sense device along VGS, and of the sink, on a grid of source voltages.

        The drain of the sense device and the gate of the sink are fixed, so the source voltage alone sets the
        VDS and VSB of both, and the solve reads these tables instead of building a curve at every bias.
        """
        # The tables' lookups bend where VDS reaches the first grid line and at every VSB line, and they step
        # where the quadratic across VSB moves to other lines, so the grid has a row at each bend, a row on each
        # side of each step, and no spline reaches across either.
        grid = self.sense_data["vgs"].astype(float)
        self.vgs_first, self.vgs_step, self.vgs_last = grid[0], grid[1] - grid[0], grid[-1]
        self.vds_first = float(self.sense_data["vds"][0])
        axis = [float(value) for value in self.sense_data["vsb"]]
        steps = {(axis[index - 1] + axis[index + 2]) / 2 for index in range(1, len(axis) - 2)}
        bends = {0.0, self.drain}
        for bend in (self.vds_first, self.drain - self.vds_first, *axis, *steps):
            if 0.0 < bend < self.drain:
                bends.add(bend)
        bends = sorted(bends)
        rows, self.segment = [], []
        for start, stop in zip(bends, bends[1:]):
            count = max(1, int(np.ceil((stop - start) / STEP - 1e-9)))
            points = list(np.linspace(start, stop - (JUMP if stop in steps else 0.0), count + 1))
            if rows and rows[-1] == points[0]:
                points = points[1:]
            elif rows:
                self.segment.append((len(rows) - 1, len(rows)))
            first = len(rows) - 1 if rows and points[0] != start else len(rows)
            rows += points
            self.segment += [(first, len(rows) - 1)] * (len(rows) - 1 - len(self.segment))
        self.sources = np.array(rows)
        self.source_list = rows
        self.sense_lines = current_curves(self.sense_data, self.temperature, self.sense_l, self.drain - self.sources,
                                          self.sources)
        self.sink_lines = current_curves(self.sink_data, self.temperature, self.sink_l, self.sources,
                                         np.zeros_like(self.sources), vgs=self.gate)

    def _rows(self, source):
        """The four grid rows around a source voltage and its place between the middle two."""
        row = min(max(bisect.bisect_right(self.source_list, source) - 1, 0), len(self.source_list) - 2)
        first, last = self.segment[row]
        low, high = self.source_list[row], self.source_list[row + 1]
        return [max(row - 1, first), row, row + 1, min(row + 2, last)], (source - low) / (high - low)

    @staticmethod
    def _spline(values, t):
        """Catmull-Rom spline through four values at a place t between the middle two."""
        p0, p1, p2, p3 = values.tolist()
        return p1 + 0.5 * t * (p2 - p0 + t * (2 * p0 - 5 * p1 + 4 * p2 - p3 + t * (3 * (p1 - p2) + p3 - p0)))

    def _sense(self, gate, source):
        vgs, vds = gate - source, self.drain - source
        if vgs <= self.vgs_first or vds <= 0.0:
            return 0.0
        if vgs > self.vgs_last:
            raise TableError(f"VGS = {vgs:g} V is outside the table grid, {self.vgs_first:g} to {self.vgs_last:g} V")
        position = (vgs - self.vgs_first) / self.vgs_step
        column = min(int(position), self.sense_lines.shape[1] - 2)
        rows, t = self._rows(source)
        low, high = self.sense_lines[rows, column], self.sense_lines[rows, column + 1]
        line = self._spline(low + (position - column) * (high - low), t)
        return self.w_sense * min(1.0, vds / self.vds_first) * math.exp(line)

    def _sink(self, source):
        if source <= 0.0:
            return 0.0
        rows, t = self._rows(source)
        return self.w_sink * min(1.0, source / self.vds_first) * math.exp(self._spline(self.sink_lines[rows], t))

    def _sense_exact(self, gate, source):
        return self.w_sense * drain_current(self.sense_data, self.temperature, self.sense_l, gate - source,
                                            self.drain - source, source)

    def _sink_exact(self, source):
        return self.w_sink * drain_current(self.sink_data, self.temperature, self.sink_l, self.gate, source, 0.0)

    def _residual(self, vin, sources):
        va, vb = sources
        through = (va - vb) / self.resistance
        return np.array([self._sense(vin, va) - self._sink(va) - through,
                         self._sense(self.vcm, vb) - self._sink(vb) + through])

    def solve(self, vin, guess):
        """Source voltages (va, vb) with device a's gate at vin, by damped Newton from guess."""
        x = np.array(guess, dtype=float)
        scale = max(self._sink(max(x[1], 0.05)), 1e-9)
        for _ in range(60):
            f = self._residual(vin, x)
            if np.max(np.abs(f)) < 1e-6 * scale:
                return x
            jacobian = np.empty((2, 2))
            for k in range(2):
                step = np.zeros(2)
                step[k] = 1e-5
                jacobian[:, k] = (self._residual(vin, x + step) - f) / 1e-5
            try:
                move = -np.linalg.solve(jacobian, f)
            except np.linalg.LinAlgError:
                break
            largest = np.max(np.abs(move))
            if largest > 0.1:
                move *= 0.1 / largest
            x = np.minimum(np.maximum(x + move, 1e-4), self.drain)
            if largest < 1e-9:
                return x
        raise CmfbError(f"{self.name}: the sense pair has no operating point with its input at {vin:.3f} V")

    def walk(self, x, level, vin, step=0.1):
        """Source voltages with the input at vin, walked from the solution x at input level."""
        while level != vin:
            target = vin if abs(vin - level) <= step else level + math.copysign(step, vin - level)
            try:
                x, level = self.solve(target, x), target
            except CmfbError:
                # halve the step where the solve loses its way
                if step < 1e-3:
                    raise
                step /= 2
        return x

    def currents(self, inputs):
        """Device a's current (A) at every input voltage, walked out from vcm in steps of 0.1 V at most."""
        return {vin: self._sense(vin, self.walk(self.quiescent, self.vcm, vin)[0]) for vin in inputs}


def transfer(pair, low, high, step=0.02):
    """Device a's current (A) on a grid of input voltages from low to high, walked out from vcm."""
    upward = np.arange(pair.vcm, high + 1e-9, step)
    downward = np.arange(pair.vcm, low - 1e-9, -step)
    found = {}
    for grid in (upward, downward):
        x, level = pair.quiescent, pair.vcm
        for vin in grid:
            # The curve ends where the solve finds no operating point of the pair, and the linear range
            # is taken to end there.
            try:
                x, level = pair.walk(x, level, vin, step), vin
            except CmfbError:
                break
            found[float(vin)] = pair._sense(vin, x[0])
    inputs = np.array(sorted(found))
    return inputs, np.array([found[vin] for vin in inputs])


def linear_swing(pair, limit, floor=0.5, step=0.02):
    """Largest amplitude (V) on each output, up to limit, at which the common-mode gain of the two pairs
    stays at floor of its value at vcm."""
    inputs, current = transfer(pair, pair.vcm - limit - step, pair.vcm + limit + step, step)
    slope = np.gradient(current, inputs)
    at_zero = np.interp(pair.vcm, inputs, slope)
    amplitude = 0.0
    while amplitude + step <= limit:
        trial = amplitude + step
        if pair.vcm - trial < inputs[0] or pair.vcm + trial > inputs[-1]:
            break
        gain = np.interp(pair.vcm + trial, inputs, slope) + np.interp(pair.vcm - trial, inputs, slope)
        if gain < 2 * floor * at_zero:
            break
        amplitude = trial
    return amplitude


def gain_ratio(pair, swing=0.5, step=0.01):
    """Common-mode gain of the two pairs with the outputs at vcm +- swing, over its value at vcm."""
    vcm = pair.vcm
    inputs = [vcm + sign * swing + delta for sign in (-1, 0, 1) for delta in (-step, step)]
    current = pair.currents(inputs)

    def slope(level):
        return (current[level + step] - current[level - step]) / (2 * step)

    at_zero = 2 * slope(vcm)
    if at_zero <= 0:
        raise CmfbError(f"{pair.name}: the sense pairs have no common-mode gain at vcm")
    return (slope(vcm + swing) + slope(vcm - swing)) / at_zero


def control_range(pair, vdd):
    """Output-side current of both pairs (A) with both outputs at 0 V, at vcm and at vdd."""
    current = pair.currents([0.0, pair.vcm, vdd])
    return {"low": 2 * current[0.0], "quiescent": 2 * current[pair.vcm], "high": 2 * current[vdd]}


def startup(control, pair_current, control_current, ratio):
    """Margins (A) of the CMFB at both rails.

    With both outputs and inputs at 0 V the pair takes none of its current, so MP3c must fall from its
    quiescent control_current by more than pair_current. With both at vdd the CMFB must be able to raise
    MP3c above its quiescent value.
    """
    low = control_current - ratio * control["low"] - pair_current
    high = ratio * control["high"] - control_current
    return {"low": low, "high": high}
