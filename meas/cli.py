# ==============================================================================
# cli.py  command line of the measurements
# ==============================================================================
"""python3 -m meas BENCH RECORD [options]: prints name = value lines."""

import argparse
import sys

import numpy as np

from .record import MeasError, load
from .static import function_error, linearity, ramp_samples, staircase_levels
from .startup import STEADY_WINDOW, bias_settle, brdy_edges, ready_fall, ready_margin, until
from .step import measure_step
from .supply import output_impedance, supply_power


def step_figures(record, options):
    return measure_step(record)


def zout_figures(record, options):
    impedance = output_impedance(record, settle=options.settle_ns * 1e-9,
                                 window=options.window_ns * 1e-9)
    return [("data_path_running", 1), ("zout_kohm", impedance * 1e-3)]


def power_figures(record, options):
    if options.freq_mhz is None:
        raise MeasError("power needs --freq-mhz, the signal frequency")
    start = None if options.start_ns is None else options.start_ns * 1e-9
    power = supply_power(record, options.freq_mhz * 1e6, start)
    return [("data_path_running", 1), ("power_mw", power * 1e3)]


def ramp_figures(record, options):
    error, _ = function_error(ramp_samples(record))
    return [("function_error_lsb", error)]


def staircase_figures(record, options):
    result = linearity(staircase_levels(record, window=options.window_ns * 1e-9))
    return [("inl_lsb", result.inl_max), ("dnl_lsb", result.dnl_max)]


def bias_start_figures(record, options):
    if options.end_ns is None:
        raise MeasError("bias_start needs --end-ns, the stop time of the deck")
    record.check_window(record.start, options.end_ns * 1e-9 * (1 - 1e-6), "transient")
    if options.iref_absent:
        rises, _ = brdy_edges(record)
        return ([("brdy_rises", len(rises)), ("brdy_max_v", float(np.max(record["brdy"])))]
                + ready_current(record))

    whole = record
    if options.lost_ns is not None:
        record = until(record, options.lost_ns * 1e-9)
    currents = [name for name in record.columns if name.startswith("icell")]
    if not currents:
        raise MeasError(f"{record.source}: no cell current column (icell...)")
    settle = bias_settle(record, currents)
    figures = [("settle_ns", settle * 1e9)]
    if "brdy" not in record:
        return figures

    # BRDY figures
    rises, _ = brdy_edges(record)
    margin = ready_margin(record, settle)
    figures += [("brdy_rises", len(rises)), ("ready_ns", (settle + margin) * 1e9),
                ("margin_ns", margin * 1e9)]
    if options.lost_ns is not None:
        figures.append(("ready_fall_ns", ready_fall(whole, options.lost_ns * 1e-9) * 1e9))
    return figures + ready_current(record)


def ready_current(record):
    """Supply currents of the bias-ready detector over the steady window."""
    start = record.end - STEADY_WINDOW
    return [(f"{name}_ua", abs(record.mean(name, start, record.end, "steady window")) * 1e6)
            for name in ("iready_vdda", "iready_vdd")]


BENCHES = {
    "bias_start": bias_start_figures,
    "step": step_figures,
    "zout": zout_figures,
    "power": power_figures,
    "ramp": ramp_figures,
    "staircase": staircase_figures,
}


def parser():
    result = argparse.ArgumentParser(prog="python3 -m meas",
                                     description="Figures of a DAC bench record.")
    result.add_argument("bench", choices=sorted(BENCHES))
    result.add_argument("record", help="wrdata file with a header of column names")
    result.add_argument("--freq-mhz", type=float, help="power: signal frequency")
    result.add_argument("--start-ns", type=float,
                        help="power: earliest start of the averaging window")
    result.add_argument("--end-ns", type=float,
                        help="bias_start: stop time of the deck, which the record must reach")
    result.add_argument("--lost-ns", type=float,
                        help="bias_start: time at which IREF is removed again")
    result.add_argument("--iref-absent", action="store_true",
                        help="bias_start: IREF never flows, so only BRDY is judged")
    result.add_argument("--settle-ns", type=float, default=20.0,
                        help="zout: wait after the voltage step (default 20)")
    result.add_argument("--window-ns", type=float, default=None,
                        help="zout: averaging window, whole clock periods (default 16); "
                             "staircase: last part of each hold (default 2)")
    return result


def main(argv=None):
    options = parser().parse_args(argv)
    if options.window_ns is None:
        options.window_ns = 2.0 if options.bench == "staircase" else 16.0
    try:
        record = load(options.record)
        figures = BENCHES[options.bench](record, options)
    except MeasError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0
