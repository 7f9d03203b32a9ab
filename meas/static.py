# ==============================================================================
# static.py  INL, DNL and function error
# ==============================================================================
"""Static figures of the differential current I(OUTP) - I(OUTN)."""

from dataclasses import dataclass

import numpy as np

from .clock import check_running, timing
from .record import MeasError

CODES = 256
LEVEL_WINDOW = 2e-9
SAMPLE_LEAD = 10e-12


@dataclass
class Linearity:
    lsb: float
    inl: np.ndarray
    dnl: np.ndarray

    @property
    def inl_max(self):
        return float(np.max(np.abs(self.inl)))

    @property
    def dnl_max(self):
        return float(np.max(np.abs(self.dnl)))


def linearity(levels):
    """INL against the end-point line and DNL, both in average code steps."""
    levels = np.asarray(levels, dtype=float)
    if levels.shape != (CODES,):
        raise MeasError(f"linearity needs {CODES} levels, got {levels.size}")
    lsb = (levels[-1] - levels[0]) / (CODES - 1)
    if not lsb > 0:
        raise MeasError("the differential current does not rise from code 0 to code 255")
    line = levels[0] + lsb * np.arange(CODES)
    inl = (levels - line) / lsb
    dnl = np.diff(levels) / lsb - 1
    return Linearity(float(lsb), inl, dnl)


def sequence(runs, counted):
    """Index of the first run of codes 0, 1, ... 255 in order."""
    codes = np.array([run.code for run in runs])
    wanted = np.arange(CODES)
    for start in np.flatnonzero(codes == 0):
        if start + CODES <= len(codes) and np.array_equal(codes[start:start + CODES], wanted):
            if counted(runs[start:start + CODES]):
                return start
    return None


# ------------------------------------------------------------------------------
# Staircase
# ------------------------------------------------------------------------------
def staircase_levels(record, window=LEVEL_WINDOW, min_periods=2):
    """Level of each code, averaged over the last part of its hold."""
    record.require("ioutp", "ioutn", "cal_done")
    clock = timing(record)
    start = sequence(clock.runs, lambda runs: all(run.count >= min_periods for run in runs))
    if start is None:
        raise MeasError(f"{record.source}: no staircase of codes 0 to 255, each held "
                        f"{min_periods} periods or more")
    runs = clock.runs[start:start + CODES]
    last = runs[-1]
    if last.hold < min_periods * clock.period:
        raise MeasError(f"{record.source}: record ends at {record.end * 1e9:.3f} ns, "
                        f"inside the hold of code 255")
    check_running(record, "cal_done", clock.threshold, runs[0].rise, last.end)
    levels = np.array([record.mean("idiff", run.end - window, run.end, "level window")
                       for run in runs])
    return levels


# ------------------------------------------------------------------------------
# Ramp
# ------------------------------------------------------------------------------
def ramp_samples(record, lead=SAMPLE_LEAD):
    """Each ramp code sampled just before the launching fall of the next."""
    record.require("ioutp", "ioutn", "cal_done")
    clock = timing(record)
    start = sequence(clock.runs, lambda runs: all(run.count == 1 for run in runs[1:-1]))
    if start is None:
        raise MeasError(f"{record.source}: no ramp of codes 0 to 255, one per period")
    runs = clock.runs[start:start + CODES]
    following = runs[-1].first + 1
    if following >= len(clock.launches) or not np.isfinite(clock.launches[following]):
        raise MeasError(f"{record.source}: record ends before the launching fall "
                        f"that follows code 255")
    ends = [run.end for run in runs[:-1]] + [clock.launches[following]]
    times = np.array(ends) - lead
    check_running(record, "cal_done", clock.threshold, runs[0].rise, times[-1])
    return record.at("idiff", times)


def function_error(samples):
    """Largest error of the ramp samples against their end-point line, in LSB."""
    result = linearity(samples)
    return result.inl_max, result.inl
