"""Common-centroid patterns and guard ring geometry."""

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
