# ==============================================================================
# __init__.py  DAC measurements from bench records
# ==============================================================================
"""Static and dynamic figures of the DAC, computed from ngspice records."""

from .clock import Event, Run, Timing, check_running, crossings, logic_threshold, timing
from .record import MeasError, Record, integrate, load
from .static import Linearity, function_error, linearity, ramp_samples, staircase_levels
from .startup import bias_settle
from .step import FullScale, absolute_area, full_scale, glitch_area, measure_step
from .supply import output_impedance, supply_power

__all__ = [
    "Event", "FullScale", "Linearity", "MeasError", "Record", "Run", "Timing",
    "absolute_area", "bias_settle", "check_running", "crossings", "full_scale", "function_error",
    "glitch_area", "integrate", "linearity", "load", "logic_threshold", "measure_step",
    "output_impedance", "ramp_samples", "staircase_levels", "supply_power", "timing",
]
