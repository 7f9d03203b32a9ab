# ==============================================================================
# supply.py  output impedance and supply power
# ==============================================================================
"""Figures of the zout and power benches."""

import numpy as np

from .clock import check_running, crossings, timing
from .record import MeasError, integrate

ZOUT_CODE = 255
MIN_VOLTAGE_STEP = 25e-3
EDGE_MARGIN = 1e-9
MIN_CODES = 8
LSB_SINGLE = 10e-6
FULL_SCALE_SHARE = 0.8
DRIFT_SHARE = 0.05


# ------------------------------------------------------------------------------
# Output impedance
# ------------------------------------------------------------------------------
def output_impedance(record, settle=20e-9, window=16e-9, code=ZOUT_CODE):
    """dV / dI of OUTP from settled levels before and after its voltage step.

    Both windows hold the same whole number of clock periods and start at the
    same clock phase, so that clock feedthrough on the current cancels.
    """
    record.require("voutp", "ioutp", "drstn")
    clock = timing(record)
    voltage = record["voutp"]
    low, high = float(voltage.min()), float(voltage.max())
    if high - low < MIN_VOLTAGE_STEP:
        raise MeasError(f"{record.source}: voutp has no step ({(high - low) * 1e3:.1f} mV)")
    middle = (low + high) / 2
    edges = np.sort(np.concatenate((crossings(record.t, voltage, middle, True),
                                    crossings(record.t, voltage, middle, False))))
    if len(edges) != 1:
        raise MeasError(f"{record.source}: voutp crosses its midpoint {len(edges)} times, "
                        f"not once")
    edge = float(edges[0])

    # windows of whole periods inside the hold of the code
    span = max(1, round(window / clock.period)) * clock.period
    before = (edge - EDGE_MARGIN - span, edge - EDGE_MARGIN)
    shift = np.ceil((edge + settle - before[0]) / clock.period) * clock.period
    after = (before[0] + shift, before[0] + shift + span)
    record.check_window(after[0], after[1], "post-step window")
    holding = [run for run in clock.runs if run.t0 <= before[0] and after[1] <= run.end]
    if not holding or holding[0].code != code:
        raise MeasError(f"{record.source}: the voltage step does not fall inside a hold "
                        f"of code {code}")
    check_running(record, "drstn", clock.threshold, holding[0].rise, after[1])

    # the output must carry the code, not the reset state of the data path
    carried = record.mean("ioutp", *before)
    if carried < FULL_SCALE_SHARE * code * LSB_SINGLE:
        raise MeasError(f"{record.source}: ioutp is {carried * 1e6:.1f} uA before the step, "
                        f"far below code {code}")

    dv = record.mean("voutp", *after) - record.mean("voutp", *before)
    di = record.mean("ioutp", *after) - record.mean("ioutp", *before)
    if dv <= 0 and di >= 0 or dv >= 0 and di <= 0:
        raise MeasError(f"{record.source}: ioutp does not follow voutp "
                        f"(dV {dv * 1e3:+.2f} mV, dI {di * 1e9:+.3f} nA)")

    # a current still settling on either side of the step would be read as impedance
    for window, where in ((before, "before"), (after, "after")):
        earlier = (window[0] - span, window[0])
        record.check_window(*earlier, f"drift window {where} the step")
        drift = record.mean("ioutp", *window) - record.mean("ioutp", *earlier)
        if abs(drift) > DRIFT_SHARE * abs(di):
            raise MeasError(f"{record.source}: ioutp drifts {drift * 1e9:+.2f} nA {where} the "
                            f"step, against a response of {di * 1e9:+.2f} nA")
    return dv / di


# ------------------------------------------------------------------------------
# Power
# ------------------------------------------------------------------------------
def supply_power(record, frequency, start=None):
    """Average VDD and VDDA power over whole periods of the signal."""
    record.require("ivdd", "ivdda", "vdd", "vdda", "ioutp", "ioutn", "drstn")
    if not frequency > 0:
        raise MeasError("the signal frequency must be positive")
    clock = timing(record)
    begin = record.start if start is None else start
    cycle = 1 / frequency
    periods = int(np.floor((record.end - begin) / cycle * (1 + 1e-9)))
    if periods < 1:
        raise MeasError(f"{record.source}: record ends before one whole signal period "
                        f"of {cycle * 1e9:.3f} ns")
    first = record.end - periods * cycle

    # codes must switch within the window
    inside = (clock.rises >= first) & (clock.rises <= record.end)
    if not inside.any():
        raise MeasError(f"{record.source}: no CLK rise inside the power window")
    codes = clock.codes[inside].tolist()
    distinct = len(set(codes))
    if distinct < MIN_CODES:
        raise MeasError(f"{record.source}: only {distinct} codes applied in the power "
                        f"window, the data path is not switching")
    check_running(record, "drstn", clock.threshold, float(clock.rises[inside][0]), record.end)

    # the outputs must follow the codes
    _, differential = record.window("idiff", first, record.end, "power window")
    swing = float(differential.max() - differential.min())
    if swing < FULL_SCALE_SHARE * 2 * 255 * LSB_SINGLE * (max(codes) - min(codes)) / 255:
        raise MeasError(f"{record.source}: the differential current swings {swing * 1e6:.1f} uA, "
                        f"far less than its codes ask")

    times = record.t
    power = record["vdd"] * record["ivdd"] + record["vdda"] * record["ivdda"]
    keep = (times > first) & (times < record.end)
    edge = np.interp(first, times, power)
    t = np.concatenate(([first], times[keep], [record.end]))
    p = np.concatenate(([edge], power[keep], [power[-1]]))
    return integrate(t, p) / (periods * cycle)
