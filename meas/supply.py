# ==============================================================================
# supply.py  output impedance and supply power
# ==============================================================================
"""Figures of the zout and power benches."""

import numpy as np

from .clock import check_cal_done, crossings, timing
from .record import MeasError, integrate

ZOUT_CODE = 255
MIN_VOLTAGE_STEP = 25e-3
EDGE_MARGIN = 1e-9
MIN_CODES = 8


# ------------------------------------------------------------------------------
# Output impedance
# ------------------------------------------------------------------------------
def output_impedance(record, settle=20e-9, window=5e-9, code=ZOUT_CODE):
    """dV / dI of OUTP from settled levels before and after its voltage step."""
    record.require("voutp", "ioutp", "cal_done")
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

    # windows inside the hold of the code
    before = (edge - EDGE_MARGIN - window, edge - EDGE_MARGIN)
    after = (edge + settle, edge + settle + window)
    record.check_window(after[0], after[1], "post-step window")
    holding = [run for run in clock.runs if run.t0 <= before[0] and after[1] <= run.end]
    if not holding or holding[0].code != code:
        raise MeasError(f"{record.source}: the voltage step does not fall inside a hold "
                        f"of code {code}")
    check_cal_done(record, clock.threshold, holding[0].rise, after[1])

    dv = record.mean("voutp", *after) - record.mean("voutp", *before)
    di = record.mean("ioutp", *after) - record.mean("ioutp", *before)
    if dv <= 0 and di >= 0 or dv >= 0 and di <= 0:
        raise MeasError(f"{record.source}: ioutp does not follow voutp "
                        f"(dV {dv * 1e3:+.2f} mV, dI {di * 1e9:+.3f} nA)")
    return dv / di


# ------------------------------------------------------------------------------
# Power
# ------------------------------------------------------------------------------
def supply_power(record, frequency, start=None):
    """Average VDD and VDDA power over whole periods of the signal."""
    record.require("ivdd", "ivdda", "vdd", "vdda", "cal_done")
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
    distinct = len(set(clock.codes[inside].tolist()))
    if distinct < MIN_CODES:
        raise MeasError(f"{record.source}: only {distinct} codes applied in the power "
                        f"window, the data path is not switching")
    check_cal_done(record, clock.threshold, float(clock.rises[inside][0]), record.end)

    times = record.t
    power = record["vdd"] * record["ivdd"] + record["vdda"] * record["ivdda"]
    keep = (times > first) & (times < record.end)
    edge = np.interp(first, times, power)
    t = np.concatenate(([first], times[keep], [record.end]))
    p = np.concatenate(([edge], power[keep], [power[-1]]))
    return integrate(t, p) / (periods * cycle)
