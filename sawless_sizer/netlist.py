"""SPICE netlist writer."""

from pathlib import Path

from jinja2 import Environment, PackageLoader, StrictUndefined, UndefinedError

from . import floorplan, kit, placement

TEMPLATES = Environment(loader=PackageLoader("sawless_sizer", "templates"), undefined=StrictUndefined, keep_trailing_newline=True)

BIAS_NETS = ("vbp", "vbpc", "vbatp", "vbn", "vbnc", "vbatn")
PORTS = {
    "ota_pair": ["inp", "inn", "dp", "dn", "tail", "vss"],
    "ota_ca": ["outp", "outn", "bpp", "bnp", "bpn", "bnn", "vss"],
    "ota_core": ["inp", "inn", "outp", "outn", "cmc", "vbt", *BIAS_NETS, "vdd", "vss"],
    "ota_cmfb": ["outp", "outn", "vcm", "cmc", "vbt", "vbpc", "vdd", "vss"],
    "ota_bias": ["iref", "vbt", *BIAS_NETS, "vdd", "vss"],
    "ahuja_ota": ["inp", "inn", "outp", "outn", "vcm", "iref", "vdd", "vss"],
    "rauch_net": ["xp", "xn", "vgp", "vgn", "outp", "outn", "vss"],
    "rauch_lpf": ["inp", "inn", "outp", "outn", "vcm", "iref", "vdd", "vss"],
}


# element letters of the kit's KLayout LVS deck, by device kind
ELEMENTS = {"mos": "M", "mim": "C", "res": "R"}


class NetlistError(Exception):
    pass


def _strip(squares, width):
    """An rppd strip of squares at width um, its length on the grid."""
    return {"w": f"{width:g}", "l": f"{kit.snap_size(squares * width):g}"}


def _bias_devices(design):
    """ota_bias devices in order, the net that iref enters named for its port."""
    found = []
    for name, device in design["bias"].items():
        nets = {key: "iref" if device[key] == "vbtc" else device[key] for key in ("gate", "drain", "source")}
        bulk = "vdd" if kit.DEVICES[device["device"]]["polarity"] == "p" else "vss"
        found.append((name, {**device, **nets, "bulk": bulk}))
    return found


def _dummies(rows):
    """Dummy fingers of a cell drawn in rows, one instance per kit device, length, width and rail."""
    return [{"name": f"MD{index + 1}", "rail": rail, "device": device, "l": l, "finger_w": width, "fingers": count}
            for index, ((device, l, width, rail), count) in enumerate(floorplan.dummies(rows).items())]


def _series(name, start, end, squares, width, segments):
    """Strips of one resistor in series as (instance, start, end, strip), its inner nodes named after it."""
    strip = _strip(squares / segments, width)
    if segments == 1:
        return [(f"X{name}", start, end, strip)]
    nodes = [start, *(f"{name.lower()}_{index}" for index in range(1, segments)), end]
    return [(f"X{name}_{index + 1}", nodes[index], nodes[index + 1], strip) for index in range(segments)]


def _network(design):
    drawn = design["network"]
    width = drawn["resistor_width"]
    units = drawn["c1_units"]
    halves = []
    for out in ("p", "n"):
        resistors = (_series(f"R1{out}", f"x{out}", f"vg{out}", drawn["r1_squares"], width, drawn["r1_segments"])
                     + _series(f"R2{out}", f"x{out}", f"out{out}", drawn["r2_squares"], width, drawn["r2_segments"]))
        halves.append((out, resistors))

    # list the dummies, a strip as long as R1's at each end of the row and narrow units around the C2 core
    c2_w, c2_l = drawn["c2_unit"]
    narrow = placement.NET_DUMMY_WIDTH
    sizes = {"side": (narrow, c2_l), "edge": (c2_w, narrow), "corner": (narrow, narrow)}
    counts = placement.ca_dummies(placement.c2_columns(drawn["c2_units"]))
    return {
        "halves": halves,
        "dummy_strip": {**_strip(drawn["r1_squares"] / drawn["r1_segments"], width), "count": placement.STRIP_DUMMIES},
        "c1": {"w": f"{drawn['c1_unit'][0]:g}", "l": f"{drawn['c1_unit'][1]:g}", "units_a": units - units // 2,
               "units_b": units // 2},
        "c2": {"w": f"{c2_w:g}", "l": f"{c2_l:g}", "units": drawn["c2_units"]},
        "c2_dummies": [(kind, f"{sizes[kind][0]:g}", f"{sizes[kind][1]:g}", count) for kind, count in counts.items()],
    }


def render(cell, design, design_path):
    """Netlist text of one cell from a loaded design point."""
    if cell not in PORTS:
        raise NetlistError(f"no netlist template for cell {cell}")
    template = TEMPLATES.get_template(f"{cell}.spice.j2")
    common = {"design": design_path, "ports": PORTS[cell]}
    try:
        if cell == "ota_pair":
            pair = design["ota_pair"]
            pattern = placement.common_centroid(pair["fingers"], pair["rows"])
            dummies = placement.pair_dummies(pattern)
            return template.render(pair=pair, dummies=dummies, **common)
        if cell == "ota_ca":
            ca = design["ota_ca"]
            counts = placement.ca_dummies(placement.ca_columns(ca["units"]))
            width, length, narrow = ca["unit_w"], ca["unit_l"], ca["dummy_width"]
            sizes = {"side": (narrow, length), "edge": (width, narrow), "corner": (narrow, narrow)}
            dummies = [(kind, sizes[kind][0], sizes[kind][1], count) for kind, count in counts.items()]
            caps = [(f"CA{index + 1}", nets) for index, nets in enumerate(placement.CA_NETS.values())]
            return template.render(ca=ca, caps=caps, dummies=dummies, **common)
        if cell == "ota_core":
            dummies = _dummies(floorplan.core_rows(design["devices"]))
            return template.render(devices=design["devices"], compensation=design["compensation"], dummies=dummies,
                                   **common)
        if cell == "ota_cmfb":
            cmfb = design["cmfb"]
            resistor = {"device": cmfb["resistor"]["device"], "w": f"{cmfb['resistor']['w']:g}",
                        "l": f"{cmfb['resistor']['l']:g}"}
            dummies = _dummies(floorplan.cmfb_rows(cmfb))
            return template.render(devices=cmfb["devices"], resistor=resistor, dummies=dummies, **common)
        if cell == "ota_bias":
            dummies = _dummies(floorplan.bias_rows(design["bias"]))
            return template.render(devices=_bias_devices(design), dummies=dummies, **common)
        if cell == "rauch_net":
            return template.render(**_network(design), **common)
        return template.render(**common)
    except KeyError as error:
        raise NetlistError(f"{design_path}: {cell}: the design point has no {error.args[0]}") from None
    except UndefinedError as error:
        raise NetlistError(f"{design_path}: {cell}: {error.message}") from None


def cdl(text):
    """CDL of a rendered cell netlist, kit devices as elements and the project's cells as X lines."""
    lines = []
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if line.startswith("+"):
            raise NetlistError(f"line {number}: continuation lines are not converted")
        if not fields or fields[0][0] not in "xX":
            lines.append(line)
            continue

        # the model is the last field before the parameters
        nets = [field for field in fields[1:] if "=" not in field]
        if len(nets) < 2 or any("=" in field for field in fields[1:len(nets) + 1]):
            raise NetlistError(f"line {number}: cannot read instance {fields[0]}")
        model = nets[-1]
        if model in PORTS:
            lines.append(line)
            continue
        if model not in kit.DEVICES:
            raise NetlistError(f"line {number}: {fields[0]} is a {model}, neither a kit device nor a cell")

        # The deck drops the element letter from the name, so XM1a becomes MM1a and reports as M1A.
        # It reads w, l, m and b as the views write them and ignores ng.
        letter = ELEMENTS[kit.DEVICES[model]["kind"]]
        lines.append(" ".join([letter + fields[0][1:], *fields[1:]]))
    return "\n".join(lines) + "\n"


def below(cell, texts):
    """The project's cells that a cell holds, at any depth, each once, so its CDL can carry their subcircuits."""
    found = []
    for line in texts[cell].splitlines():
        fields = [field for field in line.split() if "=" not in field]
        if len(fields) > 2 and fields[0][0] in "xX" and fields[-1] in PORTS and fields[-1] != cell:
            if fields[-1] not in texts:
                raise NetlistError(f"{cell} holds {fields[-1]}, which has no netlist")
            for child in [fields[-1], *below(fields[-1], texts)]:
                if child not in found:
                    found.append(child)
    return found


def cdl_views(texts):
    """CDL of every cell from its rendered netlist, each followed by the subcircuits of the cells it holds."""
    circuits = {cell: cdl(text) for cell, text in texts.items()}
    return {cell: circuits[cell] + "".join(circuits[child] for child in below(cell, texts)) for cell in texts}


def write(design, design_path, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    texts = {cell: render(cell, design, design_path) for cell in PORTS}
    circuits = cdl_views(texts)
    views = {cell: (text, circuits[cell]) for cell, text in texts.items()}
    written = []
    for cell, (spice, circuit) in views.items():
        for suffix, content in ((".spice", spice), (".cdl", circuit)):
            path = folder / f"{cell}{suffix}"
            path.write_text(content)
            written.append(path)
    return written
