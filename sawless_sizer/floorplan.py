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
