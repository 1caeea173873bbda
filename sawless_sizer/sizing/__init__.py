"""Sizing of the Rauch network and the op-amp's differential path."""

from .common import CORE, COPIES, NAMES, SizingError, fingers
from .checks import FIGURES, TARGETS, check_headroom, check_startup, limits, margins, misses, worst
from .equations import (BOTTOM_PLATE, bias_points, bias_widths, cascode_bias, class_ab, compensation_at,
                        control_fingers, control_share, gds_ratio, half_circuit, noise, offset, operating_points,
                        stacks, stage, unit_side, widths)
from .drawing import draw_bias, draw_cmfb, draw_devices, drawn_flows, drawn_widths, point_densities, point_network
from .prediction import (Context, cm_control, cm_rows, cmfb_large_signal, corner_figures, drawn_ca, each_corner,
                         evaluate, headroom, input_capacitance, loop_rows, networks, predict, startup_rows, supply,
                         swing, swing_bound)
from .flow import (ca_layout, draw_compensation, filter_spread, neutralising, size_cmfb, size_design, size_network,
                   solve)
from .point import design_point, summing_stage, taken
