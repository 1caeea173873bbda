"""SPICE netlist writer."""

from pathlib import Path

from jinja2 import Environment, PackageLoader, StrictUndefined

from . import placement

TEMPLATES = Environment(loader=PackageLoader("sawless_sizer", "templates"), undefined=StrictUndefined, keep_trailing_newline=True)

PORTS = {
    "ota_pair": ["inp", "inn", "dp", "dn", "tail", "vss"],
    "ota_ca": ["outp", "outn", "bpp", "bnp", "bpn", "bnn", "vss"],
}


def render(cell, design, design_path):
    template = TEMPLATES.get_template(f"{cell}.spice.j2")
    if cell == "ota_pair":
        pair = design["ota_pair"]
        pattern = placement.common_centroid(pair["fingers"], pair["rows"])
        dummies = placement.pair_dummies(pattern)
        return template.render(design=design_path, pair=pair, dummies=dummies, ports=PORTS[cell])
    if cell == "ota_ca":
        ca = design["ota_ca"]
        counts = placement.ca_dummies(placement.ca_columns(ca["units"]))
        width, length, narrow = ca["unit_w"], ca["unit_l"], ca["dummy_width"]
        sizes = {"side": (narrow, length), "edge": (width, narrow), "corner": (narrow, narrow)}
        dummies = [(kind, sizes[kind][0], sizes[kind][1], count) for kind, count in counts.items()]
        caps = [(f"CA{index + 1}", nets) for index, nets in enumerate(placement.CA_NETS.values())]
        return template.render(design=design_path, ca=ca, caps=caps, dummies=dummies, ports=PORTS[cell])
    raise KeyError(f"no netlist template for cell {cell}")


def write(design, design_path, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    written = []
    for cell in PORTS:
        path = folder / f"{cell}.spice"
        path.write_text(render(cell, design, design_path))
        written.append(path)
    return written
