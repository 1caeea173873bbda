"""Common-centroid patterns and guard ring geometry."""

import math

from . import kit

DUMMY = "D"

# the four Ahuja capacitors as (bottom plate, top plate)
CA_NETS = {"A": ("outp", "bpp"), "B": ("outp", "bnp"), "C": ("outn", "bpn"), "D": ("outn", "bnn")}


class PlacementError(Exception):
    pass


def common_centroid(fingers, rows):
    """Finger pattern of a matched pair, one string per row with a dummy at each end."""
    if rows < 2 or rows % 2:
        raise PlacementError(f"{rows} rows cannot be mirrored in pairs, use an even number of rows")
    if fingers % (2 * rows):
        raise PlacementError(
            f"{fingers} fingers per device cannot be centred in {rows} rows of ABBA, "
            f"the count must be a multiple of {2 * rows}"
        )
    units = fingers // rows // 2
    pattern = []
    for row in range(rows):
        core = "ABBA" * units if row % 2 == 0 else "BAAB" * units
        pattern.append(DUMMY + core + DUMMY)
    return pattern


def centroid(pattern, symbol):
    points = [(col, row) for row, line in enumerate(pattern) for col, mark in enumerate(line) if mark == symbol]
    if not points:
        raise PlacementError(f"no finger {symbol} in the pattern")
    return (sum(p[0] for p in points) / len(points), sum(p[1] for p in points) / len(points))


def ca_columns(units):
    """Column pattern of the C_A array, two rows high, one capacitor per column."""
    if units <= 0 or units % 4:
        raise PlacementError(f"{units} units per capacitor cannot be centred in two rows, use a multiple of 4")
    pattern = ""
    for index in range(units // 2):
        pattern += "ABDC" if index % 2 == 0 else "CDBA"
    return pattern


def ca_dummies(columns):
    """Dummy units of the ring around two rows of columns, by kind: beside the rows, along them and at the corners."""
    return {"side": 2 * 2, "edge": 2 * len(columns), "corner": 4}


# rows of the C1 array, side of the narrow dummy units around C2 in um and dummy strips of the Rauch network
C1_ROWS = 3
NET_DUMMY_WIDTH = 3.0
STRIP_DUMMIES = 2


def c1_columns(units, rows=C1_ROWS):
    """Columns of the C1 array from left to right as (orientation, units).

    Orientation a puts the top plate on xp and b on xn. They take turns, so the array mirrored about its
    centre line swaps them, and each input sees the same bottom plate.
    """
    if units < 2:
        raise PlacementError(f"C1 of {units} unit cannot be turned both ways, it needs at least 2")
    first, second = units - units // 2, units // 2
    pairs = math.ceil(first / rows)

    def heights(total):
        base, extra = divmod(total, pairs)
        return [base + 1] * extra + [base] * (pairs - extra)

    columns = []
    for a, b in zip(heights(first), heights(second)):
        columns += [("a", a), ("b", b)]
    return columns


def c2_columns(units):
    """Columns of the C2 core, two units high, C2p left of the centre line and C2n mirrored on the right."""
    if units < 2 or units % 2:
        raise PlacementError(f"C2 of {units} units per half cannot fill columns two units high, "
                             "choose a layout.c2_unit that gives an even count")
    return "P" * (units // 2) + "N" * (units // 2)


def pair_dummies(pattern):
    return sum(line.count(DUMMY) for line in pattern)


def ring(inner, space=kit.RING_SPACE, width=kit.RING_WIDTH):
    """Four sides of a closed ring around the box inner = (x0, y0, x1, y1), in um."""
    x0, y0, x1, y1 = inner
    if x1 <= x0 or y1 <= y0:
        raise PlacementError(f"the box {inner} has no area")
    ix0, iy0 = kit.snap(x0 - space), kit.snap(y0 - space)
    ix1, iy1 = kit.snap(x1 + space), kit.snap(y1 + space)
    ox0, oy0 = kit.snap(ix0 - width), kit.snap(iy0 - width)
    ox1, oy1 = kit.snap(ix1 + width), kit.snap(iy1 + width)
    return {
        "outer": (ox0, oy0, ox1, oy1),
        "inner": (ix0, iy0, ix1, iy1),
        "sides": [
            (ox0, oy0, ox1, iy0),
            (ox0, iy1, ox1, oy1),
            (ox0, oy0, ix0, oy1),
            (ix1, oy0, ox1, oy1),
        ],
    }


def mirrored(counts):
    """Row core of several devices, each split into two halves mirrored about the centre.

    counts maps a device letter to its finger count, in the order in which the letters should first appear.
    Every device's centroid lands on the row's centre, and the fingers of each half are spread evenly.
    """
    for mark, count in counts.items():
        if mark == DUMMY or len(mark) != 1 or not mark.isalpha():
            raise PlacementError(f"{mark!r} cannot name a device, use one letter other than {DUMMY}")
        if count <= 0 or count % 2:
            raise PlacementError(f"device {mark} has {count} fingers, which cannot be split into two mirrored halves "
                                 "about the row's centre, use an even count")
    halves = {mark: count // 2 for mark, count in counts.items()}
    length = sum(halves.values())
    placed = dict.fromkeys(halves, 0)
    half = ""
    for step in range(1, length + 1):
        # place the device that lags furthest behind its even share
        mark = max(halves, key=lambda key: halves[key] * step / length - placed[key])
        placed[mark] += 1
        half += mark
    return half + half[::-1]


def check_row(pattern, fingers):
    """Marks of a row pattern such as 'D A B B A D', checked against the finger count of each device letter."""
    marks = pattern.replace(" ", "")
    if not marks:
        raise PlacementError("the row pattern is empty")
    unknown = sorted(set(marks) - set(fingers) - {DUMMY})
    if unknown:
        raise PlacementError(f"the pattern {pattern!r} places {', '.join(unknown)}, which is no device of the row")
    if marks[0] != DUMMY or marks[-1] != DUMMY:
        raise PlacementError(f"the pattern {pattern!r} must begin and end with a dummy {DUMMY}")
    core = marks.strip(DUMMY)
    if DUMMY in core:
        raise PlacementError(f"the pattern {pattern!r} has a dummy inside the row, dummies stand at its ends only")
    for mark, count in fingers.items():
        found = core.count(mark)
        if found == 0:
            raise PlacementError(f"device {mark} is missing from the pattern {pattern!r}")
        if found != count:
            raise PlacementError(f"device {mark} has {count} fingers, the pattern {pattern!r} places {found}")
    return marks
