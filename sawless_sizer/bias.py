"""Bias generator from one reference current."""

# Every device of ota_bias: the core group whose geometry and current density it takes, its gate, drain
# and source nets, and whether it carries iref or one branch current. MR7 and MR8 copy MP3 and MXp, so
# the copy of MP3 sits at the VSD of MP3 and its gate gives MP3 an exact mirror. MR12 and MR13 do the
# same for MN5 and MXn. MR17 and MR18 cascode the mirrors MR4 and MR5 with copies of MXp, so those
# mirrors sit at the VSD of MR7 and copy its current at their width ratio. iref enters the diode MR19
# stacked on the tail diode MR0, and MR20 and MR21, copies of MR19, cascode MR1 and MR2 at the VDS of
# MR0. MR22, another copy of MR19, holds the drain of MR3 at the VDS of MR0 where the PMOS battery stack leaves
# room for it; where the stack holds vbatp below vbt (ss at 3.0 V and -40 C) MR22 runs in triode as a small
# series resistance and MR3 sits at nearly the whole of vbatp, so MR22 is a limiter of MR3's VDS and not a
# saturated cascode. MR23, a copy of MXp, cascodes MR6 at the VSD of MR7 where the NMOS battery stack leaves it
# room, and limits MR6's VSD the same way where it does not (a design sized at ss_3v0_m40 leaves it 53 mV at
# ss_3v0_125).
DEVICES = {
    "MR0": ("tail", "vbt", "vbt", "vss", "iref"),
    "MR1": ("tail", "vbt", "nvbp", "vss", "branch"),
    "MR2": ("tail", "vbt", "nvbpc", "vss", "branch"),
    "MR3": ("tail", "vbt", "nbatp", "vss", "branch"),
    "MR4": ("source", "vbp", "pvbn", "vdd", "branch"),
    "MR5": ("source", "vbp", "pvbnc", "vdd", "branch"),
    "MR6": ("source", "vbp", "pbatn", "vdd", "branch"),
    "MR7": ("source", "vbp", "psrc", "vdd", "branch"),
    "MR8": ("cascode_p", "vbpc", "vbp", "psrc", "branch"),
    "MR9": ("cascode_bias_p", "vbpc", "vbpc", "vdd", "branch"),
    "MR10": ("output_p", "pbat", "pbat", "vdd", "branch"),
    "MR11": ("battery_p", "vbatp", "vbatp", "pbat", "branch"),
    "MR12": ("sink", "vbn", "nsnk", "vss", "branch"),
    "MR13": ("cascode_n", "vbnc", "vbn", "nsnk", "branch"),
    "MR14": ("cascode_bias_n", "vbnc", "vbnc", "vss", "branch"),
    "MR15": ("output_n", "nbat", "nbat", "vss", "branch"),
    "MR16": ("battery_n", "vbatn", "vbatn", "nbat", "branch"),
    "MR17": ("cascode_p", "vbpc", "vbn", "pvbn", "branch"),
    "MR18": ("cascode_p", "vbpc", "vbnc", "pvbnc", "branch"),
    "MR19": ("cascode_n", "vbtc", "vbtc", "vbt", "iref"),
    "MR20": ("cascode_n", "vbtc", "vbp", "nvbp", "branch"),
    "MR21": ("cascode_n", "vbtc", "vbpc", "nvbpc", "branch"),
    "MR22": ("cascode_n", "vbtc", "vbatp", "nbatp", "branch"),
    "MR23": ("cascode_p", "vbpc", "vbatn", "pbatn", "branch"),
}

# devices that may leave saturation by design, so the headroom check passes over them
LIMITERS = ("MR22", "MR23")

# least VDS (V) that the tables hold, which a limiter is given where it runs in triode
TABLE_VDS = 0.1

# diodes at a density of their own, which the sizer finds
DIODES = ("cascode_bias_p", "cascode_bias_n")

# bias nets that leave ota_bias, with the devices they drive
NETS = {
    "vbt": "M0 and the CMFB sinks", "vbp": "MP3 less MP3c", "vbpc": "MXp", "vbatp": "MBp",
    "vbn": "MN5", "vbnc": "MXn", "vbatn": "MBn",
}


def nets(voltages, stack):
    """Node voltages of ota_bias at one corner, from the core voltages and the battery stacks."""
    vdd = voltages["vdd"]
    return {
        "vdd": vdd, "vss": 0.0, "vbt": voltages["vbt"], "vbp": voltages["vbp"], "psrc": voltages["bp"],
        "pvbn": voltages["bp"], "pvbnc": voltages["bp"],
        "vbtc": voltages["vbt"] + voltages["vbnc"] - voltages["bn"], "nvbp": voltages["vbt"],
        "nvbpc": voltages["vbt"], "nbatp": min(voltages["vbt"], stack["gate_p"] - TABLE_VDS),
        "pbatn": max(voltages["bp"], stack["gate_n"] + TABLE_VDS),
        "vbpc": voltages["vbpc"], "pbat": stack["diode_p"], "vbatp": stack["gate_p"], "vbn": voltages["vbn"],
        "nsnk": voltages["bn"], "vbnc": voltages["vbnc"], "nbat": stack["diode_n"], "vbatn": stack["gate_n"],
    }


def terminals(name, node, polarity):
    """VDS and VSB magnitudes of one bias device."""
    _, _, drain, source, _ = DEVICES[name]
    bulk = node["vdd"] if polarity == "p" else 0.0
    return abs(node[drain] - node[source]), abs(node[source] - bulk)


def currents(bias):
    """Current (A) of every bias device."""
    return {name: bias["iref"] if kind == "iref" else bias["branch"] for name, (*_, kind) in DEVICES.items()}


def supply(bias):
    """Current (A) that ota_bias draws from vdd, each branch once at its device on vdd, without iref."""
    flows = currents(bias)
    return sum(flows[name] for name, (_, _, _, source, _) in DEVICES.items() if source == "vdd")
