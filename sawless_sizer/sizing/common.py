"""Device names and errors of the sizing steps."""

import math

from .. import kit


# device names of one half, by group
NAMES = {
    "pair": "M1", "tail": "M0", "source": "MP3", "cascode_p": "MXp", "cascode_n": "MXn", "sink": "MN5",
    "battery_p": "MBp", "battery_n": "MBn", "output_p": "MOp", "output_n": "MOn",
    "sense": "MS", "cmfb_sink": "MT", "cmfb_load": "ML", "cmfb_cascode": "MK",
}

# CMFB devices that copy the geometry and current density of a core group
COPIES = {"cmfb_sink": "tail", "cmfb_load": "source", "cmfb_cascode": "cascode_p"}

# groups of ota_core
CORE = ("pair", "tail", "source", "cascode_p", "cascode_n", "sink", "battery_p", "battery_n", "output_p", "output_n")


class SizingError(Exception):
    pass


def fingers(width, finger_max, multiple=1):
    """Fingers (a whole multiple of multiple) and finger width on the grid for a total width in um."""
    count = multiple * max(1, math.ceil(width / (finger_max * multiple)))
    finger = kit.snap_size(width / count)
    return count, finger
