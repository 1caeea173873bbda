"""Bias generator cell."""

from .. import floorplan, netlist
from .drawing import Sketch
from .rows import Floor


def draw_bias(bias, design_path, folder):
    sketch = Sketch("ota_bias", design_path)
    floor = Floor(sketch, folder)
    rows = floorplan.bias_rows(bias)
    sketch.comment("finger cells")
    for row in rows:
        for width in sorted(set(row.widths())):
            floor.finger(row.device, width, row.l)
    rings = [floor.add_row(row) for row in rows]
    floor.finish(netlist.PORTS["ota_bias"])
    return sketch, {"rows": rows, "rings": rings, "floor": floor, "ports": sketch.ports}
