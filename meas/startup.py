# ==============================================================================
# startup.py  bias start-up from a supply ramp
# ==============================================================================
"""Settling time of the cell currents after the supplies come up."""

import numpy as np

from .record import MeasError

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
