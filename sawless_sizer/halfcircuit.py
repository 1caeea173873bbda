"""Small-signal half circuit of the op-amp in the Rauch network."""

from dataclasses import dataclass

import numpy as np

TERMINALS = ("g", "d", "s", "b")

# 10 kHz to 10 GHz, 60 points per decade
FREQUENCY = np.logspace(4, 10, 361)

# terminals of each device of the half of outp that are not at AC ground, as (node, sign); a sign of -1 is a
# node of the other half, which carries the opposite voltage in differential mode
DIFFERENTIAL = {
    "pair": {"g": ("v", -1), "d": ("bp", 1)},
    "source": {"d": ("bp", 1)},
    "control": {"d": ("bp", 1)},
    "cascode_p": {"d": ("cp", 1), "s": ("bp", 1)},
    "cascode_n": {"d": ("cn", 1), "s": ("bn", 1)},
    "sink": {"d": ("bn", 1)},
    "battery_p": {"d": ("cn", 1), "s": ("cp", 1)},
    "battery_n": {"d": ("cp", 1), "s": ("cn", 1)},
    "output_p": {"d": ("out", 1), "g": ("cp", 1)},
    "output_n": {"d": ("out", 1), "g": ("cn", 1)},
    "sense": {"g": ("out", 1), "s": ("so", 1)},
    "sense_sink": {"d": ("so", 1)},
    "sense_ref": {"s": ("sr", 1)},
    "sense_ref_sink": {"d": ("sr", 1)},
}

# In common mode the tail, cmc, the reference load and the bias nets move. cmc is split by the probe
# into the MP3c side (cmcl) and the load side (cmcd), and the shared devices count half. Each load ML has its
# gate on its own net and its drain on mlc or mlr, below its cascode MK.
COMMON = {
    "pair": {"g": ("v", 1), "d": ("bp", 1), "s": ("tail", 1)},
    "tail": {"d": ("tail", 1), "g": ("vbt", 1)},
    "source": {"d": ("bp", 1), "g": ("vbp", 1)},
    "control": {"d": ("bp", 1), "g": ("cmcl", 1)},
    "cascode_p": {"d": ("cp", 1), "s": ("bp", 1), "g": ("vbpc", 1)},
    "cascode_n": {"d": ("cn", 1), "s": ("bn", 1), "g": ("vbnc", 1)},
    "sink": {"d": ("bn", 1), "g": ("vbn", 1)},
    "battery_p": {"d": ("cn", 1), "s": ("cp", 1), "g": ("vbatp", 1)},
    "battery_n": {"d": ("cp", 1), "s": ("cn", 1), "g": ("vbatn", 1)},
    "output_p": {"d": ("out", 1), "g": ("cp", 1)},
    "output_n": {"d": ("out", 1), "g": ("cn", 1)},
    "sense": {"g": ("out", 1), "s": ("so", 1), "d": ("cmcd", 1)},
    "sense_sink": {"d": ("so", 1), "g": ("vbt", 1)},
    "sense_ref": {"s": ("sr", 1), "d": ("cmr", 1)},
    "sense_ref_sink": {"d": ("sr", 1), "g": ("vbt", 1)},
    "load": {"d": ("mlc", 1), "g": ("cmcd", 1)},
    "load_cascode": {"s": ("mlc", 1), "d": ("cmcd", 1), "g": ("vbpc", 1)},
    "load_ref": {"d": ("mlr", 1), "g": ("cmr", 1)},
    "load_ref_cascode": {"s": ("mlr", 1), "d": ("cmr", 1), "g": ("vbpc", 1)},
}

# nets of ota_bias that are not at AC ground
BIAS_NETS = ("vbt", "vbp", "vbpc", "vbatp", "vbn", "vbnc", "vbatn", "psrc", "pbat", "nsnk", "nbat", "pvbn", "pvbnc",
             "vbtc", "nvbp", "nvbpc", "nbatp", "pbatn")


@dataclass(frozen=True)
class Device:
    """Conductance and charge matrices of one device in S and F, rows and columns g, d, s, b.

    A row holds the current into that terminal, so the charge matrix is dQx/dVy.
    """

    g: np.ndarray
    c: np.ndarray


def _couple(matrix, first, second, value):
    i, j = TERMINALS.index(first), TERMINALS.index(second)
    matrix[i, i] += value
    matrix[j, j] += value
    matrix[i, j] -= value
    matrix[j, i] -= value


def device(values, width=1.0, reciprocal=False):
    """A device from table quantities per um of width (or absolute ones with width 1).

    values holds gm, gds, gmb, the intrinsic terms cgg, cgd, cgs, cdg, cdd, cds, csg, csd, css in the kit's
    sign convention, the overlaps cgso, cgdo, cgbo and the junctions csb, cdb. cgg, cgs, cgd and cdd include
    the overlaps, and cdd the drain junction, as the tables store them.
    """
    v = {key: values[key] * width for key in ("gm", "gds", "gmb", "cgg", "cgd", "cgs", "cdg", "cdd", "cds", "csg",
                                              "csd", "css", "cgso", "cgdo", "cgbo", "csb", "cdb")}

    # intrinsic rows of g, d and s; b closes each row and column
    gate = (v["cgg"] - v["cgso"] - v["cgdo"] - v["cgbo"], v["cgd"] - v["cgdo"], v["cgs"] - v["cgso"])
    drain = (v["cdg"], v["cdd"] - v["cgdo"] - v["cdb"], v["cds"])
    source = (v["csg"], v["csd"], v["css"])
    charge = np.zeros((4, 4))
    charge[0, :3] = (gate[0], -gate[1], -gate[2])
    charge[1, :3] = (-drain[0], drain[1], -drain[2])
    charge[2, :3] = (-source[0], -source[1], source[2])
    charge[:3, 3] = -charge[:3, :3].sum(axis=1)
    charge[3] = -charge[:3].sum(axis=0)
    if reciprocal:
        charge = (charge + charge.T) / 2

    # overlaps and junctions
    _couple(charge, "g", "s", v["cgso"])
    _couple(charge, "g", "d", v["cgdo"])
    _couple(charge, "g", "b", v["cgbo"])
    _couple(charge, "s", "b", v["csb"])
    _couple(charge, "d", "b", v["cdb"])

    # drain current gm vgs + gds vds + gmb vbs, the same for both polarities in magnitudes
    conductance = np.zeros((4, 4))
    conductance[1] = (v["gm"], v["gds"], -(v["gm"] + v["gds"] + v["gmb"]), v["gmb"])
    conductance[2] = -conductance[1]
    return Device(conductance, charge)


@dataclass(frozen=True)
class Half:
    """Devices of the half of outp, the Ahuja capacitors and the sense resistor, in S, F and ohm."""

    devices: dict
    c_a: float
    split_n: float
    r_s: float
    c_out: float = 0.0
    bias: dict = None
    wiring: dict = None
    c_in: float = 0.0
    c_n: float = 0.0


class Circuit:
    """Nodal matrices on a frequency grid, with a series probe between two nodes."""

    def __init__(self, nodes, frequency):
        self.nodes = list(nodes)
        self.s = 2j * np.pi * np.asarray(frequency, dtype=float)
        size = len(self.nodes) + 1
        self.matrix = np.zeros((self.s.size, size, size), dtype=complex)

    def index(self, node):
        return self.nodes.index(node)

    def add(self, first, second, admittance):
        i = None if first is None else self.index(first)
        j = None if second is None else self.index(second)
        if i is not None:
            self.matrix[:, i, i] += admittance
        if j is not None:
            self.matrix[:, j, j] += admittance
        if i is not None and j is not None:
            self.matrix[:, i, j] -= admittance
            self.matrix[:, j, i] -= admittance

    def place(self, found, terminals):
        """Stamp a device whose listed terminals sit at (node, sign); the others are at AC ground."""
        listed = [terminal for terminal in TERMINALS if terminal in terminals]
        if not listed:
            return
        ports = [TERMINALS.index(terminal) for terminal in listed]
        nodes = [self.index(terminals[terminal][0]) for terminal in listed]
        signs = np.array([terminals[terminal][1] for terminal in listed], dtype=float)
        block = found.g[np.ix_(ports, ports)] + self.s[:, None, None] * found.c[np.ix_(ports, ports)]
        block = block * np.outer(signs, signs)

        # one entry at a time, so two terminals on one node add up
        for row, first in enumerate(nodes):
            for column, second in enumerate(nodes):
                self.matrix[:, first, second] += block[:, row, column]

    def probe(self, plus, minus):
        """Middlebrook's loop gain from a series voltage and a shunt current at plus, as the benches take it."""
        branch = len(self.nodes)
        matrix = self.matrix.copy()
        matrix[:, self.index(plus), branch] += 1
        matrix[:, self.index(minus), branch] -= 1
        matrix[:, branch, self.index(plus)] += 1
        matrix[:, branch, self.index(minus)] -= 1

        # voltage injection and current injection into plus, solved together
        drive = np.zeros((self.s.size, branch + 1, 2), dtype=complex)
        drive[:, branch, 0] = 1
        drive[:, self.index(plus), 1] = 1
        found = np.linalg.solve(matrix, drive)
        voltage = -found[:, self.index(minus), 0] / found[:, self.index(plus), 0]
        current = found[:, branch, 1]
        current = current / (1 - current)
        return (voltage * current - 1) / (voltage + current + 2)


def _network(circuit, network, output, common=False, mixer=None):
    # C1 is drawn between the halves and carries no common-mode current
    s = circuit.s
    mixer = 1 / network.rmix if mixer is None else mixer
    circuit.add("x", None, mixer + (0 if common else s * network.c1))
    circuit.add("x", "v", 1 / network.r1)
    circuit.add("x", output, 1 / network.r2)
    circuit.add(output, "v", s * network.c2)
    circuit.add(output, None, s * network.cload)


def _op_amp(circuit, half, connections, common=False):
    for name, found in half.devices.items():
        if name in connections:
            circuit.place(found, connections[name])
    s = circuit.s

    # The neutralising capacitor runs from the other half's input, which is v, to node B. The input capacitor
    # is drawn between the inputs, so it carries no common-mode current.
    circuit.add("v", "bp", s * half.c_n)
    if not common:
        circuit.add("v", None, s * half.c_in)
    circuit.add("out", "bp", s * half.c_a * (1 - half.split_n))
    circuit.add("out", "bn", s * half.c_a * half.split_n)
    circuit.add("out", None, s * half.c_out)
    for node, capacitance in (half.wiring or {}).items():
        circuit.add(node, None, s * capacitance)
    circuit.add("so", "sr", 1 / half.r_s)


def differential_loop(half, network, frequency):
    """Differential loop gain, probed between the op-amp output and the network as the loop bench does."""
    circuit = Circuit(("out", "bp", "bn", "cp", "cn", "so", "sr", "x", "v", "y"), frequency)
    _op_amp(circuit, half, DIFFERENTIAL)
    _network(circuit, network, "y")
    return circuit.probe("y", "out")


def transimpedance(half, network, frequency):
    """Differential transimpedance of the filter per half, v(out) over the current into x (ohm, complex).

    rmix is open at exactly 0 Hz, where its DC block carries no current, and a short elsewhere.
    """
    frequency = np.asarray(frequency, dtype=float)
    circuit = Circuit(("out", "bp", "bn", "cp", "cn", "so", "sr", "x", "v"), frequency)
    _op_amp(circuit, half, DIFFERENTIAL)
    _network(circuit, network, "out", mixer=np.where(frequency > 0, 1 / network.rmix, 0.0))

    # the probe's branch row is not used here
    matrix = circuit.matrix.copy()
    matrix[:, -1, -1] = 1
    drive = np.zeros((frequency.size, len(circuit.nodes) + 1, 1), dtype=complex)
    drive[:, circuit.index("x"), 0] = 1
    return np.linalg.solve(matrix, drive)[:, circuit.index("out"), 0]


def common_loop(half, network, frequency):
    """Common-mode loop gain, probed in cmc between the MP3c gates and the CMFB as the cmloop bench does.

    half.bias maps each ota_bias device to (Device, gate, drain, source), at half its width.
    """
    circuit = Circuit(("out", "bp", "bn", "cp", "cn", "so", "sr", "x", "v", "tail", "cmcl", "cmcd", "cmr", "mlc", "mlr")
                      + BIAS_NETS, frequency)
    _op_amp(circuit, half, COMMON, common=True)
    for found, *nets in (half.bias or {}).values():
        terminals = {terminal: (net, 1) for terminal, net in zip("gds", nets) if net in BIAS_NETS}
        circuit.place(found, terminals)
    _network(circuit, network, "out", common=True)
    return circuit.probe("cmcl", "cmcd")


# table group and share of the group's width of every device of the half circuit
GROUPS = {
    "pair": ("pair", 1.0), "source": ("source", 1.0), "control": ("control", 1.0),
    "cascode_p": ("cascode_p", 1.0), "cascode_n": ("cascode_n", 1.0), "sink": ("sink", 1.0),
    "battery_p": ("battery_p", 1.0), "battery_n": ("battery_n", 1.0),
    "output_p": ("output_p", 1.0), "output_n": ("output_n", 1.0),
    "sense": ("sense", 1.0), "sense_sink": ("cmfb_sink", 1.0), "sense_ref": ("sense", 1.0),
    "sense_ref_sink": ("cmfb_sink", 1.0), "tail": ("tail", 0.5), "load": ("cmfb_load", 0.5),
    "load_ref": ("cmfb_load", 0.5), "load_cascode": ("cmfb_cascode", 0.5), "load_ref_cascode": ("cmfb_cascode", 0.5),
}


def build(points, widths, c_a, split_n, r_s, c_out=0.0, bias=None, wiring=None, c_in=0.0, c_n=0.0):
    """The half circuit from per-um table points and widths (um) of each group.

    widths["control"] is the part of MP3 on cmc, which widths["source"] leaves out. bias maps each ota_bias
    device to (point, width, gate, drain, source) and is needed in common mode only.
    """
    devices = {}
    for name, (group, share) in GROUPS.items():
        if widths.get(group):
            devices[name] = device(points["source" if group == "control" else group], widths[group] * share)
    found = None
    if bias is not None:
        found = {name: (device(point, width * 0.5), gate, drain, source)
                 for name, (point, width, gate, drain, source) in bias.items()}
    return Half(devices, c_a, split_n, r_s, c_out, found, wiring, c_in, c_n)
