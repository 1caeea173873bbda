"""Device rows and the strap channel of a cell."""

from dataclasses import dataclass
from pathlib import Path

from .. import kit, placement
from ..floorplan import Row, RowError
from .drawing import PAD, Sketch, _params, _union, probe_device

# one-finger devices with their terminals on metal1 only, gate contact below the channel
FINGER = {"nf": 1, "m": 1, "guard": 0, "topc": 0, "botc": 1, "viasrc": 0, "viadrn": 0, "viagate": 0}

# rows, um
FINGER_GAP = 0.42
TRACK_WIDTH = 0.4
TRACK_PITCH = 0.8
TRACK_CLEAR = 0.5
GATE_STUB = 0.3
DUMMY_OVERLAP = 0.1
TAB_REACH = 0.4

# Gaps between the rings of neighbouring rows. A PMOS row's n-well reaches kit.NWELL_OVER_RING past its
# ring, and two wells keep NW.b1 (1.8 um) apart, so PMOS rings stand 3.1 um apart.
ROW_GAP = {("n", "n"): 1.6, ("n", "p"): 2.0, ("p", "n"): 2.0, ("p", "p"): 3.1}

# channel of straps left of the rows
CHANNEL_GAP = 1.2
STRAP_WIDTH = 0.5
STRAP_PITCH = 1.0
PORT_LENGTH = 2.0

# Magic layers that carry metal1, contacts included
METAL_LAYERS = ("metal1", "polycont", "ndiffc", "pdiffc", "hvndiffc", "hvpdiffc")


@dataclass
class Finger:
    """A probed one-finger device: its Tcl variable, outline without the well and metal1 terminals."""
    variable: str
    outline: tuple
    terminals: dict


def _terminal(rects, x, low, high):
    """Union of metal1-bearing boxes near x that overlap the band low..high."""
    boxes = [box for layer in METAL_LAYERS for box in rects.get(layer, [])
             if box[3] > low and box[1] < high and box[0] - 0.15 <= x <= box[2] + 0.15]
    if not boxes:
        raise RowError(f"the probed finger has no metal1 at x = {x:.3f} um")
    return _union(boxes)


def probe_finger(device, w, l, folder, variable):
    """Outline and metal1 terminals of one finger from the kit's generator."""
    rects, labels = probe_device(device, {"w": w, "l": l, **FINGER}, folder)
    solid = [box for layer, boxes in rects.items() if layer != "nwell" for box in boxes]
    outline = _union(solid)
    diffusion = _union([box for layer, boxes in rects.items() if "diff" in layer for box in boxes])
    terminals = {}
    for label in labels:
        x = label["box"][0]
        if label["text"] in ("S", "D"):
            terminals[label["text"]] = _terminal(rects, x, diffusion[1], diffusion[3])
        elif label["text"] == "G":
            terminals["G"] = _terminal(rects, x, outline[1] - 1.0, diffusion[1])
    if set(terminals) != {"S", "D", "G"}:
        raise RowError(f"the probed {device} finger has the terminals {sorted(terminals)}, not D, G and S")
    return Finger(variable, outline, terminals)


class Floor:
    """Rows stacked bottom up in their rings, with a channel of Metal3 straps on the left.

    Nets listed in right are strapped in a second channel on the right. A net of partner shares the track
    height of its partner net in every row, so the two halves of a mirrored row get equal tracks.
    """

    def __init__(self, sketch: Sketch, folder, right=(), partner=None):
        self.sketch = sketch
        self.folder = Path(folder) / "probe"
        self.fingers = {}
        self.tracks = []
        self.tabs = []
        self.top = 0.0
        self.last = None
        self.rings = []
        self.right = set(right)
        self.partner = dict(partner or {})
        self.edges = []

    def level(self, net):
        return self.partner.get(net, net)

    def block(self, box, polarity="n"):
        """Take the space of a placed block, so the next row stacks above it and the channels clear it."""
        self.edges.append((box[0], box[2], box[1], box[3]))
        self.top = box[3]
        self.last = polarity

    def finger(self, device, w, l):
        key = (device, w, l)
        if key not in self.fingers:
            variable = f"finger{len(self.fingers)}"
            self.fingers[key] = probe_finger(device, w, l, self.folder, variable)
            params = {"w": w, "l": l, **FINGER}
            self.sketch.raw(f"set {variable} [devcell sg13g2::{device} {{{_params(params)}}}]")
        return self.fingers[key]

    def base(self, polarity):
        """Bottom of the next ring's outer edge."""
        if self.last is None:
            return 0.0
        return self.top + ROW_GAP[(self.last, polarity)]

    def track(self, net, y, x0, x1):
        self.tracks.append({"net": net, "y": y, "x0": x0, "x1": x1})

    def add_row(self, row: Row, centre=None):
        """Draw one row in its ring, centred on x = centre if given, and return its ring."""
        sketch = self.sketch
        sketch.comment(f"row {row.name}, {row.device} L = {row.l} um, {' '.join(row.marks)}")
        shapes = [self.finger(row.device, width, row.l) for width in row.widths()]

        # columns at the diffusion pitch, so PMOS fingers do not space by their wells
        xs = []
        x = 0.0
        for shape in shapes:
            if xs:
                x += -shape.outline[0] + FINGER_GAP
            else:
                x = -shape.outline[0]
            xs.append(x)
            x += shape.outline[2]
        if centre is not None:
            shift = kit.snap(centre - (xs[0] + shapes[0].outline[0] + xs[-1] + shapes[-1].outline[2]) / 2)
            xs = [x + shift for x in xs]

        # track heights of the gates below and the sources and drains above, partner nets sharing one
        gate_nets, side_nets = [], []
        for mark in row.marks:
            if mark == placement.DUMMY:
                continue
            device = row.devices[mark]
            if self.level(device.gate) not in gate_nets:
                gate_nets.append(self.level(device.gate))
            for net in (device.drain, device.source):
                if self.level(net) not in side_nets:
                    side_nets.append(self.level(net))

        # heights: ring, gate tracks, fingers aligned on their poly bottom, side tracks
        inner = self.base(row.polarity) + kit.RING_WIDTH + kit.RING_SPACE
        gate_y = {net: inner + TRACK_WIDTH / 2 + index * TRACK_PITCH for index, net in enumerate(gate_nets)}
        bottom = inner + len(gate_nets) * TRACK_PITCH + TRACK_CLEAR
        centres = [bottom - shape.outline[1] for shape in shapes]
        tallest = max(cy + shape.outline[3] for cy, shape in zip(centres, shapes))
        first = tallest + TRACK_CLEAR + TRACK_WIDTH / 2
        side_y = {net: first + index * TRACK_PITCH for index, net in enumerate(side_nets)}
        array = (xs[0] + shapes[0].outline[0], inner, xs[-1] + shapes[-1].outline[2],
                 first + (len(side_nets) - 1) * TRACK_PITCH + TRACK_WIDTH / 2)
        ring = placement.ring(array)

        # fingers and their stubs
        reach = {}
        for index, (mark, shape) in enumerate(zip(row.marks, shapes)):
            cx, cy = xs[index], centres[index]
            sketch.put(shape.variable, cx, cy)
            if mark == placement.DUMMY:
                self._tie_dummy(shape, cx, cy, ring, index < len(row.marks) / 2)
                continue
            device = row.devices[mark]
            for terminal, net, target in (("G", device.gate, gate_y), ("D", device.drain, side_y),
                                          ("S", device.source, side_y)):
                x = self._stub(shape.terminals[terminal], cx, cy, target[self.level(net)], terminal == "G")
                low, high = reach.get((net, target is gate_y), (x, x))
                reach[(net, target is gate_y)] = (min(low, x), max(high, x))

        # tracks, kept as spans for the straps to extend; partner nets must not meet on their shared height
        spans = {}
        for (net, is_gate), (low, high) in reach.items():
            y = gate_y[self.level(net)] if is_gate else side_y[self.level(net)]
            self.track(net, y, low - PAD / 2, high + PAD / 2)
            spans.setdefault(y, []).append((net, low, high))
        for y, found in spans.items():
            for first in found:
                for second in found:
                    if first[0] < second[0] and first[1] <= second[2] + TRACK_PITCH and second[1] <= first[2] + TRACK_PITCH:
                        raise RowError(f"row {row.name}: the tracks of {first[0]} and {second[0]} share a height "
                                       "and overlap")

        # ring, its well and its tab to the rail
        sketch.comment(f"ring of row {row.name}")
        sketch.guard_ring(ring, "p" if row.polarity == "n" else "n")
        self.tabs.append({"net": row.rail, "box": ring["sides"][0], "left": ring["outer"][0]})
        self.rings.append({"row": row.name, "polarity": row.polarity, "ring": ring})
        self.edges.append((ring["outer"][0], ring["outer"][2], ring["outer"][1], ring["outer"][3]))
        self.top = ring["outer"][3]
        self.last = row.polarity
        return ring

    def _stub(self, terminal, cx, cy, target, down):
        """Metal1 from a terminal to a via1 on its track, returns the stub's x."""
        x0, y0, x1, y1 = terminal
        mid = cx + (x0 + x1) / 2
        half = GATE_STUB / 2 if down else (x1 - x0) / 2
        if down:
            box = (mid - half, target - PAD / 2, mid + half, cy + y1)
        else:
            box = (mid - half, cy + y0, mid + half, target + PAD / 2)
        self.sketch.rect("metal1", box)
        self.sketch.pad("via1", mid, target)
        return mid

    def _tie_dummy(self, shape, cx, cy, ring, left):
        """Metal1 over the whole dummy, reaching into the ring, ties its gate, source and drain to the rail."""
        x0, y0, x1, y1 = shape.outline
        if left:
            box = (ring["inner"][0] - DUMMY_OVERLAP, cy + y0, cx + x1, cy + y1)
        else:
            box = (cx + x0, cy + y0, ring["inner"][2] + DUMMY_OVERLAP, cy + y1)
        self.sketch.rect("metal1", box)

    def finish(self, ports, left_order=(), right_order=(), local=()):
        """Straps in the channels for every port and every net with more than one track, rails and pins.

        left_order and right_order list nets to strap first in each channel, nearest the rows, with None for an
        empty place between two straps. The nets of local, in their order, are strapped just beside the rows
        that their tracks span rather than in the channel, which keeps their tracks short.
        """
        sketch = self.sketch
        by_net = {}
        for track in self.tracks:
            by_net.setdefault(track["net"], []).append(track)
        for tab in self.tabs:
            by_net.setdefault(tab["net"], [])
        missing = [port for port in ports if port not in by_net]
        if missing:
            raise RowError(f"{sketch.cell}: the ports {', '.join(missing)} reach no row")
        rails = [tab["net"] for tab in self.tabs if tab["net"] not in ports]
        strapped = list(ports) + sorted(set(rails)) + sorted(
            net for net in by_net if net not in ports and net not in rails and len(by_net[net]) > 1)
        for side, listed, wanted in (("left", left_order, False), ("right", right_order, True)):
            wrong = [net for net in listed if net is not None and (net not in strapped or (net in self.right) != wanted)]
            if wrong:
                raise RowError(f"{sketch.cell}: the {side} strap order names {', '.join(wrong)}, "
                               f"which {'need no strap' if any(net not in strapped for net in wrong) else 'belong on the other side'}")
        wrong = [net for net in local if net in ports or net not in strapped or net in left_order or net in right_order]
        if wrong:
            raise RowError(f"{sketch.cell}: {', '.join(wrong)} cannot be strapped locally, a port, a net with no "
                           "strap or a net of the channel order")
        lefts = list(left_order) + [net for net in strapped
                                    if net not in self.right and net not in left_order and net not in local]
        rights = list(right_order) + [net for net in strapped
                                      if net in self.right and net not in right_order and net not in local]
        # local straps first, so the channels stand beyond them
        beside = self._local(local, by_net)
        left = min([track["x0"] for track in self.tracks] + [tab["left"] for tab in self.tabs]
                   + [edge[0] for edge in self.edges] + [x - STRAP_WIDTH / 2 for x in beside.values()])
        right = max([track["x1"] for track in self.tracks] + [edge[1] for edge in self.edges]
                    + [x + STRAP_WIDTH / 2 for x in beside.values()])
        straps = {net: left - CHANNEL_GAP - STRAP_WIDTH / 2 - index * STRAP_PITCH
                  for index, net in enumerate(lefts) if net is not None}
        straps.update({net: right + CHANNEL_GAP + STRAP_WIDTH / 2 + index * STRAP_PITCH
                       for index, net in enumerate(rights) if net is not None})
        straps.update(beside)

        # tracks, reaching their strap
        sketch.comment("tracks")
        spans = {}
        for track in self.tracks:
            net, y = track["net"], track["y"]
            x0, x1 = track["x0"], track["x1"]
            if net in straps and net in self.right:
                x1 = straps[net] + STRAP_WIDTH / 2
            elif net in straps:
                x0 = straps[net] - STRAP_WIDTH / 2
            sketch.comment(f"track {net} {y:.3f}")
            sketch.rect("metal2", (x0, y - TRACK_WIDTH / 2, x1, y + TRACK_WIDTH / 2))
            if net in straps:
                sketch.pad("via2", straps[net], y)
                low, high = spans.get(net, (y, y))
                spans[net] = (min(low, y), max(high, y))

        # ring tabs to the rails
        sketch.comment("ring tabs")
        for tab in self.tabs:
            x0, y0, x1, y1 = tab["box"]
            y = (y0 + y1) / 2
            x = straps[tab["net"]]
            sketch.rect("metal1", (x - STRAP_WIDTH / 2, y0, tab["left"] + TAB_REACH, y1))
            sketch.pad("via1", x, y)
            sketch.pad("via2", x, y)
            low, high = spans.get(tab["net"], (y, y))
            spans[tab["net"]] = (min(low, y), max(high, y))

        # straps, and ports on metal4 over them
        sketch.comment("straps")
        boxes = {}
        for net, x in straps.items():
            low, high = spans[net]
            if net in ports and high - low < PORT_LENGTH:
                middle = (low + high) / 2
                low, high = middle - PORT_LENGTH / 2, middle + PORT_LENGTH / 2
            boxes[net] = sketch.strap("metal3", x, low - PAD / 2, high + PAD / 2, STRAP_WIDTH)
        sketch.comment("ports")
        for net in ports:
            box = boxes[net]
            sketch.rect("metal4", box)
            for y in (box[1] + PAD / 2, box[3] - PAD / 2):
                sketch.pad("via3", straps[net], y)
            sketch.pin(net, "metal4", box)
        self.straps = straps
        self.strap_boxes = boxes
        return straps

    def _local(self, local, by_net):
        """x of the local straps: beside every ring and block within their tracks' height, each side in order."""
        placed = {}
        for on_right in (False, True):
            nets = [net for net in local if (net in self.right) == on_right]
            if not nets:
                continue
            low = min(track["y"] for net in nets for track in by_net[net]) - PAD
            high = max(track["y"] for net in nets for track in by_net[net]) + PAD
            beside = [edge for edge in self.edges if edge[2] < high and edge[3] > low]
            tracks = [track for track in self.tracks if low <= track["y"] <= high and track["net"] not in nets]
            if on_right:
                edge = max([e[1] for e in beside] + [t["x1"] for t in tracks if t["x1"] > 0])
            else:
                edge = min([e[0] for e in beside] + [t["x0"] for t in tracks if t["x0"] < 0])
            for index, net in enumerate(nets):
                step = CHANNEL_GAP + STRAP_WIDTH / 2 + 2 * index * STRAP_PITCH
                placed[net] = edge + step if on_right else edge - step
        return placed

    def box(self):
        """Outline of the finished cell: its rows, blocks and channels, with the wells of PMOS rows."""
        xs = [x for x in self.straps.values()]
        x0 = min(xs + [edge[0] for edge in self.edges]) - STRAP_WIDTH / 2 - kit.NWELL_OVER_RING
        x1 = max(xs + [edge[1] for edge in self.edges]) + STRAP_WIDTH / 2 + kit.NWELL_OVER_RING
        return (x0, -kit.NWELL_OVER_RING, x1, self.top + kit.NWELL_OVER_RING)


# rppd strips, um
RESISTOR = {"m": 1, "b": 0, "bar": 0, "guard": 0, "vias": 0}
STRIP_GAP = 1.4
RETURN_GAP = 1.2
HEAD_REACH = 0.6


def _turn(box):
    """A box of a cell placed with Magic's orientation 90, a quarter turn clockwise."""
    x0, y0, x1, y1 = box
    return (y0, -x1, y1, -x0)


def probe_strip(w, l, folder, variable):
    """Outline and head terminals of one rppd strip, turned to lie along x."""
    rects, labels = probe_device("rppd", {"w": w, "l": l, **RESISTOR}, folder)
    outline = _turn(_union([box for boxes in rects.values() for box in boxes]))
    heads = {}
    for label in labels:
        if label["text"] in ("R1", "R2"):
            x, y = label["box"][0], label["box"][1]
            heads[label["text"]] = _turn(_terminal(rects, x, y - 0.3, y + 0.3))
    if set(heads) != {"R1", "R2"}:
        raise RowError(f"the probed rppd strip has the heads {sorted(heads)}, not R1 and R2")
    left, right = sorted(heads.values())
    return Finger(variable, outline, {"left": left, "right": right})


def add_strips(floor, name, strips, w, l):
    """rppd strips of one width side by side along x, in one p+ ring, their left heads aligned.

    strips are (left net, right net) pairs, and l is one length for every strip or a list of one per strip.
    """
    sketch = floor.sketch
    lengths = list(l) if isinstance(l, (list, tuple)) else [l] * len(strips)
    if len(lengths) != len(strips):
        raise RowError(f"strips {name}: {len(lengths)} lengths for {len(strips)} strips")
    shapes = {}
    for length in lengths:
        if ("rppd", w, length) not in floor.fingers:
            variable = f"strip{len(floor.fingers)}"
            floor.fingers[("rppd", w, length)] = probe_strip(w, length, floor.folder, variable)
            params = {"w": w, "l": length, **RESISTOR}
            sketch.raw(f"set {variable} [devcell sg13g2::rppd {{{_params(params)}}}]")
        shapes[length] = floor.fingers[("rppd", w, length)]
    sketch.comment(f"strips {name}, rppd {w} x {' '.join(f'{length:g}' for length in dict.fromkeys(lengths))} um")

    # strips from the top down, each right head returning on a track beyond its strip
    height = max(shape.outline[3] - shape.outline[1] for shape in shapes.values())
    pitch = height + STRIP_GAP
    count = len(strips)
    inner = floor.base("n") + kit.RING_WIDTH + kit.RING_SPACE
    top = inner + TRACK_WIDTH / 2 + RETURN_GAP + (count - 1) * pitch
    boxes = []
    for index, ((left_net, right_net), length) in enumerate(zip(strips, lengths)):
        shape = shapes[length]
        cy = top - index * pitch
        cx = -shape.outline[0]
        sketch.put(shape.variable, cx, cy, "90")
        left, right = shape.terminals["left"], shape.terminals["right"]
        boxes.append((cx + shape.outline[0], cy + shape.outline[1], cx + shape.outline[2], cy + shape.outline[3]))

        # left head straight to its track
        x = cx + left[0] - HEAD_REACH / 2
        sketch.rect("metal1", (x - PAD / 2, cy + left[1], cx + left[2], cy + left[3]))
        sketch.pad("via1", x, cy)
        floor.track(left_net, cy, x - PAD / 2, x + PAD / 2)
        boxes.append((x - PAD / 2, cy - PAD / 2, x + PAD / 2, cy + PAD / 2))

        # right head up or down to a return track, the upper half going up
        x = cx + right[2] + HEAD_REACH / 2
        sketch.rect("metal1", (cx + right[0], cy + right[1], x + PAD / 2, cy + right[3]))
        sketch.pad("via1", x, cy)
        up = index < count / 2
        target = cy + RETURN_GAP if up else cy - RETURN_GAP
        sketch.rect("metal2", (x - PAD / 2, min(cy, target) - PAD / 2, x + PAD / 2, max(cy, target) + PAD / 2))
        floor.track(right_net, target, x - PAD / 2, x + PAD / 2)
        boxes.append((x - PAD / 2, target - TRACK_WIDTH / 2, x + PAD / 2, target + TRACK_WIDTH / 2))

    array = _union(boxes)
    array = (array[0], inner, array[2], array[3])
    ring = placement.ring(array)
    sketch.comment(f"ring of strips {name}")
    sketch.guard_ring(ring, "p")
    floor.tabs.append({"net": "vss", "box": ring["sides"][0], "left": ring["outer"][0]})
    floor.rings.append({"row": name, "polarity": "n", "ring": ring})
    floor.top = ring["outer"][3]
    floor.last = "n"
    return ring
