"""Device rows of the cells drawn in rows."""

from dataclasses import dataclass, field

from . import kit, placement


class RowError(placement.PlacementError):
    pass


@dataclass
class Device:
    name: str
    finger_w: float
    gate: str
    drain: str
    source: str
    fingers: int


@dataclass
class Row:
    """Fingers of one kit device and length, placed from a pattern such as 'D A B B A D'."""
    name: str
    device: str
    l: float
    pattern: str
    devices: dict
    marks: str = field(init=False)

    def __post_init__(self):
        if self.device not in kit.DEVICES or kit.DEVICES[self.device]["kind"] != "mos":
            raise RowError(f"row {self.name}: {self.device} is not a MOS device of {kit.NAME}")
        try:
            self.marks = placement.check_row(self.pattern, {mark: d.fingers for mark, d in self.devices.items()})
        except placement.PlacementError as error:
            raise RowError(f"row {self.name}: {error}") from None

    @property
    def polarity(self):
        return kit.DEVICES[self.device]["polarity"]

    @property
    def rail(self):
        return "vss" if self.polarity == "n" else "vdd"

    def widths(self):
        """Finger width of every place in the row, a dummy taking that of its nearest device."""
        core = [self.devices[mark].finger_w for mark in self.marks if mark != placement.DUMMY]
        lead = len(self.marks) - len(self.marks.lstrip(placement.DUMMY))
        return [core[0]] * lead + core + [core[-1]] * (len(self.marks) - lead - len(core))

    def dummies(self):
        """Dummy fingers by width."""
        found = {}
        for mark, width in zip(self.marks, self.widths()):
            if mark == placement.DUMMY:
                found[width] = found.get(width, 0) + 1
        return found



def _row(name, point_devices, names, pattern=None):
    """A row of the listed devices of a design point, mirrored about its centre unless a pattern is given."""
    first = point_devices[names[0]]
    devices = {}
    for index, device_name in enumerate(names):
        spec = point_devices[device_name]
        if (spec["device"], spec["l"]) != (first["device"], first["l"]):
            raise RowError(f"row {name}: {device_name} is a {spec['device']} of L = {spec['l']} um, "
                           f"the row holds {first['device']} of L = {first['l']} um")
        mark = LETTERS[index]
        devices[mark] = Device(device_name, spec["finger_w"], spec["gate"], spec["drain"], spec["source"],
                               spec["fingers"])
    if pattern is None:
        core = placement.mirrored({mark: device.fingers for mark, device in devices.items()})
        pattern = " ".join(placement.DUMMY + core + placement.DUMMY)
    return Row(name, first["device"], first["l"], pattern, devices)


# device letters of a row, D being the dummy
LETTERS = "ABCEFGHJK"

# ota_bias: each mirror interdigitated with its diode, one row per device type and length
BIAS_ROWS = (
    ("tail_mirror", ("MR0", "MR1", "MR2", "MR3", "MR12")),
    ("cascodes_n", ("MR19", "MR20", "MR21", "MR22", "MR13", "MR16")),
    ("diode_bias_n", ("MR14",)),
    ("battery_n", ("MR15",)),
    ("source_mirror", ("MR7", "MR4", "MR5", "MR6")),
    ("cascodes_p", ("MR8", "MR17", "MR18", "MR23", "MR11")),
    ("diode_bias_p", ("MR9",)),
    ("battery_p", ("MR10",)),
)


def bias_rows(bias):
    """Rows of ota_bias from the bias devices of a loaded design point."""
    devices = {}
    for name, spec in bias.items():
        nets = {key: "iref" if spec[key] == "vbtc" else spec[key] for key in ("gate", "drain", "source")}
        devices[name] = {**spec, **nets}
    return [_row(name, devices, names) for name, names in BIAS_ROWS]


# ota_cmfb devices by the group of the design point, with their nets
CMFB_DEVICES = {
    "MS1o": ("sense", "outp", "cmc", "s1o"), "MS1r": ("sense", "vcm", "cmr", "s1r"),
    "MS2o": ("sense", "outn", "cmc", "s2o"), "MS2r": ("sense", "vcm", "cmr", "s2r"),
    "MT1o": ("cmfb_sink", "vbt", "s1o", "vss"), "MT1r": ("cmfb_sink", "vbt", "s1r", "vss"),
    "MT2o": ("cmfb_sink", "vbt", "s2o", "vss"), "MT2r": ("cmfb_sink", "vbt", "s2r", "vss"),
    "MLc": ("cmfb_load", "cmc", "mlc", "vdd"), "MKc": ("cmfb_cascode", "vbpc", "cmc", "mlc"),
    "MLr": ("cmfb_load", "cmr", "mlr", "vdd"), "MKr": ("cmfb_cascode", "vbpc", "cmr", "mlr"),
}

# ota_cmfb: the four sense devices in common centroid, each sense pair's sinks in a row of their own
CMFB_ROWS = (
    ("sense", ("MS1o", "MS1r", "MS2o", "MS2r")),
    ("sinks_1", ("MT1o", "MT1r")),
    ("sinks_2", ("MT2o", "MT2r")),
    ("loads", ("MLc", "MLr")),
    ("cascodes", ("MKc", "MKr")),
)


def cmfb_rows(cmfb):
    """Rows of ota_cmfb from the CMFB devices of a loaded design point."""
    devices = {}
    for name, (group, gate, drain, source) in CMFB_DEVICES.items():
        devices[name] = {**cmfb["devices"][group], "gate": gate, "drain": drain, "source": source}
    return [_row(name, devices, names) for name, names in CMFB_ROWS]


def dummies(rows):
    """Dummy fingers of a cell by kit device, length, finger width and rail."""
    found = {}
    for row in rows:
        for width, count in row.dummies().items():
            key = (row.device, row.l, width, row.rail)
            found[key] = found.get(key, 0) + count
    return found


# ota_core devices of one half by group, with gate, drain and source; {o} is p for outp's half and n for outn's
CORE_NETS = {
    "output_n": ("MOn", "cn{o}", "out{o}", "vss"),
    "battery_n": ("MBn", "vbatn", "cp{o}", "cn{o}"),
    "cascode_n": ("MXn", "vbnc", "cn{o}", "bn{o}"),
    "sink": ("MN5", "vbn", "bn{o}", "vss"),
    "control": ("MP3c", "cmc", "bp{o}", "vdd"),
    "source": ("MP3", "vbp", "bp{o}", "vdd"),
    "cascode_p": ("MXp", "vbpc", "cp{o}", "bp{o}"),
    "battery_p": ("MBp", "vbatp", "cn{o}", "cp{o}"),
    "output_p": ("MOp", "cp{o}", "out{o}", "vdd"),
}
HALVES = (("a", "p"), ("b", "n"))

# ota_core rows from the bottom up, each with its groups from the row's ends inwards and the shared tail in the middle
CORE_NMOS_ROWS = (
    ("outputs_n", ("output_n",)),
    ("cascodes_n", ("battery_n", "cascode_n")),
    ("sinks", ("sink",)),
)
CORE_PMOS_ROWS = (
    ("sources", ("control", "source")),
    ("cascodes_p", ("cascode_p", "battery_p")),
    ("outputs_p", ("output_p",)),
)

# nets of the b half, strapped on the right of ota_core, and the a-half net whose track height each shares
CORE_PARTNERS = {"bpn": "bpp", "bnn": "bnp", "cpn": "cpp", "cnn": "cnp", "outn": "outp", "inn": "inp"}


def _core_device(devices, group):
    spec = devices["source" if group == "control" else group]
    fingers = spec["fingers"]
    if group == "control":
        fingers = spec["control_fingers"]
    elif group == "source":
        fingers = spec["fingers"] - spec["control_fingers"]
    return spec, fingers


def core_rows(devices):
    """Rows of ota_core from the devices of a loaded design point: the a half left of the centre, the b half mirrored."""
    rows = []
    for name, groups in CORE_NMOS_ROWS + CORE_PMOS_ROWS:
        found, left, right = {}, [], []
        for index, group in enumerate(groups):
            spec, fingers = _core_device(devices, group)
            base, gate, drain, source = CORE_NETS[group]
            for offset, (half, out) in enumerate(HALVES):
                mark = LETTERS[2 * index + offset]
                found[mark] = Device(base + half, spec["finger_w"], gate.format(o=out), drain.format(o=out),
                                     source.format(o=out), fingers)
            left.append(LETTERS[2 * index] * fingers)
            right.insert(0, LETTERS[2 * index + 1] * fingers)
        middle = ""
        if name == "sinks":
            tail = devices["tail"]
            mark = LETTERS[2 * len(groups)]
            found[mark] = Device("M0", tail["finger_w"], "vbt", "tail", "vss", tail["fingers"])
            middle = mark * tail["fingers"]
        pattern = " ".join(placement.DUMMY + "".join(left) + middle + "".join(right) + placement.DUMMY)
        first = devices["source" if groups[0] == "control" else groups[0]]
        for mark, device in found.items():
            group = next(g for g in groups if CORE_NETS[g][0] in device.name) if device.name != "M0" else "tail"
            spec = devices["source" if group == "control" else group]
            if (spec["device"], spec["l"]) != (first["device"], first["l"]):
                raise RowError(f"row {name}: {device.name} is a {spec['device']} of L = {spec['l']} um, "
                               f"the row holds {first['device']} of L = {first['l']} um")
        rows.append(Row(name, first["device"], first["l"], pattern, found))
    return rows
