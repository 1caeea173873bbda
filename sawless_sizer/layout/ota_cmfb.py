"""Degrauwe CMFB cell."""

from .. import floorplan, netlist
from .drawing import Sketch
from .rows import Floor, add_strips

# rows from the bottom up, the R_S strips between the sinks and the sense row
ORDER = ("sinks_1", "sinks_2", "strips", "sense", "cascodes", "loads")


def draw_cmfb(cmfb, design_path, folder):
    sketch = Sketch("ota_cmfb", design_path)
    floor = Floor(sketch, folder)
    rows = {row.name: row for row in floorplan.cmfb_rows(cmfb)}
    sketch.comment("finger cells")
    for row in rows.values():
        for width in sorted(set(row.widths())):
            floor.finger(row.device, width, row.l)
    rings = []
    for name in ORDER:
        if name == "strips":
            resistor = cmfb["resistor"]
            rings.append(add_strips(floor, "R_S", [("s1o", "s1r"), ("s2o", "s2r")], resistor["w"], resistor["l"]))
        else:
            rings.append(floor.add_row(rows[name]))
    floor.finish(netlist.PORTS["ota_cmfb"])
    drawn = [rows[name] for name in ORDER if name in rows]
    return sketch, {"rows": drawn, "rings": rings, "floor": floor, "ports": sketch.ports}
