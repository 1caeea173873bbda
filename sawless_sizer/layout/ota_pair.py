"""Common-centroid input pair cell."""

from pathlib import Path

from .. import placement
from .drawing import (BUS_WIDTH, FINGER_GAP, STRAP_PITCH, STRAP_WIDTH, STUB_WIDTH, Sketch, _buses, _params, _stub,
                      mos_geometry, probe_device)


def draw_pair(pair, design_path, folder):
    device = pair["device"]
    params = {"w": pair["finger_w"], "l": pair["l"], "nf": 1, "m": 1, "guard": 0, "topc": 0, "botc": 1}
    outline, terms = mos_geometry(*probe_device(device, params, Path(folder) / "probe"))
    pattern = placement.common_centroid(pair["fingers"], pair["rows"])
    width = outline[2] - outline[0]
    pitch = width + FINGER_GAP

    sketch = Sketch("ota_pair", design_path)
    sketch.comment("finger cell")
    sketch.raw(f"set finger [devcell sg13g2::{device} {{{_params(params)}}}]")

    # Rows come in pairs, even rows upright with gates below and odd rows flipped
    # with gates above. Both rows list their buses bottom up, so dp lies next to
    # one row and dn next to the other, and the drain stubs and neighbours of dp
    # and dn come out equal.
    sd_names = ["dp", "tail", "dn"]
    gate_names = ["inp", "inn"]
    buses = {}
    centres = []
    y = 0.0
    for row in range(len(pattern)):
        if row % 2 == 0:
            gates = _buses(gate_names, y, 1)
            y = gates[-1][1] + BUS_WIDTH / 2 + 0.5
            centres.append(y - outline[1])
            y = centres[-1] + outline[3]
            sd = _buses(sd_names, y, 1)
            y = sd[-1][1] + BUS_WIDTH / 2
        else:
            sd = _buses(sd_names, y, 1)
            y = sd[-1][1] + BUS_WIDTH / 2 + 0.5
            centres.append(y + outline[3])
            y = centres[-1] - outline[1]
            gates = _buses(gate_names, y, 1)
            y = gates[-1][1] + BUS_WIDTH / 2
        buses[row] = {"gate": gates, "sd": sd}

    # columns
    xs = [index * pitch - outline[0] for index in range(len(pattern[0]))]
    array = (xs[0] + outline[0], centres[0] + outline[1], xs[-1] + outline[2], centres[-1] - outline[1])
    ring = placement.ring(array)

    # straps outside the ring, mirrored left and right, one tail strap on each side
    sides = {"left": ["dp", "inp", "tail"], "right": ["dn", "inn", "tail"]}
    straps = []
    for index, name in enumerate(sides["left"]):
        straps.append((name, ring["outer"][0] - 1.0 - STRAP_WIDTH / 2 - index * STRAP_PITCH))
    for index, name in enumerate(sides["right"]):
        straps.append((name, ring["outer"][2] + 1.0 + STRAP_WIDTH / 2 + index * STRAP_PITCH))
    bus_x0 = min(x for _, x in straps) - STRAP_WIDTH / 2
    bus_x1 = max(x for _, x in straps) + STRAP_WIDTH / 2

    # fingers
    sketch.comment("fingers")
    nets = {"A": ("inp", "dp"), "B": ("inn", "dn")}
    for row, line in enumerate(pattern):
        flip = row % 2 == 1
        cy = centres[row]
        gate_bus = dict(buses[row]["gate"])
        sd_bus = dict(buses[row]["sd"])
        sketch.row("finger", xs, cy, flip)
        for column, mark in enumerate(line):
            cx = xs[column]
            if mark == placement.DUMMY:
                box = (cx + outline[0], cy + outline[1], cx + outline[2], cy + outline[3])
                if column == 0:
                    box = (ring["inner"][0] - 0.1, box[1], box[2], box[3])
                else:
                    box = (box[0], box[1], ring["inner"][2] + 0.1, box[3])
                sketch.rect("metal1", box)
                continue
            gate_net, drain_net = nets[mark]

            # gate stub to its bus
            _stub(sketch, terms["G"], cx, cy, flip, gate_bus[gate_net], STUB_WIDTH)

            # source and drain stubs to their buses
            _stub(sketch, terms["S"], cx, cy, flip, sd_bus["tail"])
            _stub(sketch, terms["D"], cx, cy, flip, sd_bus[drain_net])

    # horizontal buses and vertical straps
    sketch.comment("buses")
    spans = {}
    for row in buses:
        for name, by in buses[row]["gate"] + buses[row]["sd"]:
            sketch.bus("metal3", by, bus_x0, bus_x1)
            for strap, x in straps:
                if strap == name:
                    sketch.pad("via3", x, by)
            low, high = spans.get(name, (by, by))
            spans[name] = (min(low, by), max(high, by))
    sketch.comment("straps")
    boxes = {}
    drawn = []
    for name, x in straps:
        low, high = spans[name]
        drawn.append((name, sketch.strap("metal4", x, low - BUS_WIDTH / 2, high + BUS_WIDTH / 2)))
        boxes.setdefault(name, drawn[-1][1])

    # guard ring
    sketch.comment("guard ring")
    sketch.guard_ring(ring, "p")

    # ports
    sketch.comment("ports")
    for name in ("inp", "inn", "dp", "dn", "tail"):
        sketch.pin(name, "metal4", boxes[name])
    sketch.pin("vss", "metal1", ring["sides"][0])
    # the outer gate buses lie beyond the ring, so the cell reaches as far as its straps
    box = (min(b[0] for _, b in drawn), min([ring["outer"][1]] + [b[1] for _, b in drawn]),
           max(b[2] for _, b in drawn), max([ring["outer"][3]] + [b[3] for _, b in drawn]))
    return sketch, {"pattern": pattern, "ring": ring, "array": array, "ports": sketch.ports, "straps": drawn,
                    "box": box}
