"""Magic Tcl writers of the drawn cells."""

from .ahuja_ota import draw_ahuja
from .drawing import Sketch, fmt, mos_geometry, probe_device, write_cell
from .ota_bias import draw_bias
from .ota_ca import draw_ca, mim_geometry
from .ota_cmfb import draw_cmfb
from .ota_core import draw_core
from .ota_pair import draw_pair
from .rauch_net import draw_net

__all__ = ["Sketch", "draw_ahuja", "draw_bias", "draw_ca", "draw_cmfb", "draw_core", "draw_net", "draw_pair", "fmt",
           "mim_geometry", "mos_geometry", "probe_device", "write_cell"]
