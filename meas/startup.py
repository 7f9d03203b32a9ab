# ==============================================================================
# startup.py  bias start-up from a supply ramp
# ==============================================================================
"""Settling of the cell currents and rise of BRDY after the supplies come up."""

import numpy as np

from .record import MeasError, Record

STEADY_WINDOW = 100e-9


def bias_settle(record, columns, tolerance=0.01, steady=STEADY_WINDOW):
    """Latest time at which any column leaves its band around its final value.

    The final value of a column is its mean over the last `steady` seconds, and
    a column that still moves by more than a quarter of its band there is
    rejected. The band is `tolerance` of the final value.
    """
    if not columns:
        raise MeasError(f"{record.source}: no column to settle")
    record.require(*columns)
    if record.end - record.start < 2 * steady:
        raise MeasError(f"{record.source}: record of {(record.end - record.start) * 1e9:.1f} ns "
                        f"is shorter than twice its steady window")
    tail = record.t >= record.end - steady
    latest = record.start
    for name in columns:
        values = record[name]
        final = record.mean(name, record.end - steady, record.end, "steady window")
        if final == 0:
            raise MeasError(f"{record.source}: {name} ends at zero")
        band = abs(final) * tolerance
        spread = float(np.max(np.abs(values[tail] - final)))
        if spread > band / 4:
            raise MeasError(f"{record.source}: {name} still moves by {spread / abs(final):.2%} "
                            f"in the last {steady * 1e9:.0f} ns")
        outside = np.flatnonzero(np.abs(values - final) > band)
        if len(outside) == 0:
            continue
        last = outside[-1]
        if last + 1 >= len(values):
            raise MeasError(f"{record.source}: {name} never enters its band")
        # interpolate the crossing into the band
        t0, t1 = record.t[last], record.t[last + 1]
        e0 = abs(values[last] - final) - band
        e1 = abs(values[last + 1] - final) - band
        crossing = t0 + e0 / (e0 - e1) * (t1 - t0) if e0 != e1 else t1
        latest = max(latest, float(crossing))
    return latest


# ------------------------------------------------------------------------------
# Bias-ready
# ------------------------------------------------------------------------------
# Below 0.1 V of VDD no CMOS gate has gain, so BRDY is judged against half of
# VDD only above it.
LOGIC_FLOOR = 0.1


def brdy_edges(record, name="brdy", supply="vdd"):
    """Rising and falling times of BRDY through half of the instantaneous VDD."""
    record.require(name, supply)
    vdd = record[supply]
    excess = record[name] - vdd / 2
    high = (excess > 0) & (vdd >= LOGIC_FLOOR)
    rises = [record.start] if high[0] else []
    falls = []
    for k in np.flatnonzero(high[1:] != high[:-1]):
        t0, t1 = record.t[k], record.t[k + 1]
        e0, e1 = excess[k], excess[k + 1]
        crossing = t0 + e0 / (e0 - e1) * (t1 - t0) if e0 != e1 and e0 * e1 < 0 else t1
        (rises if high[k + 1] else falls).append(float(crossing))
    return rises, falls


def ready_margin(record, settle, name="brdy", supply="vdd"):
    """First rise of BRDY minus the settling time of the cells."""
    rises, _ = brdy_edges(record, name, supply)
    if not rises:
        raise MeasError(f"{record.source}: {name} never rises")
    return rises[0] - settle


def ready_fall(record, lost, name="brdy", supply="vdd"):
    """Delay from the loss of IREF at `lost` to BRDY falling."""
    _, falls = brdy_edges(record, name, supply)
    later = [t for t in falls if t >= lost]
    if not later:
        raise MeasError(f"{record.source}: {name} does not fall after IREF is lost "
                        f"at {lost * 1e9:.1f} ns")
    return later[0] - lost


def until(record, stop):
    """The part of a record up to `stop`, its last row interpolated there."""
    what = "part before the loss of IREF"
    columns = {"time": record.window("time", record.start, stop, what)[0]}
    for name in record.columns:
        if name != "time":
            columns[name] = record.window(name, record.start, stop, what)[1]
    return Record(columns, source=record.source)
