"""Bias generator from one reference current."""

# Every device of ota_bias: the core group whose geometry and current density it takes, its gate, drain
# and source nets, and whether it carries iref or one branch current. MR7 and MR8 copy MP3 and MXp, so
# the copy of MP3 sits at the VSD of MP3 and its gate gives MP3 an exact mirror. MR12 and MR13 do the
# same for MN5 and MXn. MR17 and MR18 cascode the mirrors MR4 and MR5 with copies of MXp, so those
# mirrors sit at the VSD of MR7 and copy its current at their width ratio. iref enters the diode MR19
# stacked on the tail diode MR0, and MR20 and MR21, copies of MR19, cascode MR1 and MR2 at the VDS of
# MR0. The battery diodes hold the drains of MR3 and MR6 too near the bias of a cascode, so those two
# mirrors have none.
DEVICES = {
    "MR0": ("tail", "vbt", "vbt", "vss", "iref"),
    "MR1": ("tail", "vbt", "nvbp", "vss", "branch"),
    "MR2": ("tail", "vbt", "nvbpc", "vss", "branch"),
    "MR3": ("tail", "vbt", "vbatp", "vss", "branch"),
    "MR4": ("source", "vbp", "pvbn", "vdd", "branch"),
    "MR5": ("source", "vbp", "pvbnc", "vdd", "branch"),
    "MR6": ("source", "vbp", "vbatn", "vdd", "branch"),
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
}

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
        "nvbpc": voltages["vbt"],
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
