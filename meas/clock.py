# ==============================================================================
# clock.py  clock edges, registered codes and code holds
# ==============================================================================
"""Codes registered on the CLK rise and launched on the following fall."""

from dataclasses import dataclass

import numpy as np

from .record import MeasError

BITS = 8


@dataclass
class Run:
    """A code registered on `count` successive rises.

    `rise` is the first registering rise, `t0` its launching fall and `end`
    the launching fall of the next code, or the end of the record when
    `closed` is false.
    """

    code: int
    first: int
    count: int
    rise: float
    t0: float
    end: float
    closed: bool

    @property
    def hold(self):
        return self.end - self.t0


@dataclass
class Event:
    """A change of code: `before` hands over to `after` at `after.t0`."""

    before: Run
    after: Run

    @property
    def pair(self):
        return (self.before.code, self.after.code)

    @property
    def rise(self):
        return self.after.rise

    @property
    def t0(self):
        return self.after.t0


# ------------------------------------------------------------------------------
# Edges
# ------------------------------------------------------------------------------
def crossings(times, values, level, rising):
    """Times at which a piecewise-linear signal crosses a level."""
    below = values < level
    if rising:
        index = np.flatnonzero(below[:-1] & ~below[1:])
    else:
        index = np.flatnonzero(~below[:-1] & below[1:])
    x0, x1 = values[index], values[index + 1]
    t0, t1 = times[index], times[index + 1]
    return t0 + (level - x0) / (x1 - x0) * (t1 - t0)


def logic_threshold(record):
    """Half way between the clock's low and high levels.

    The bench clock is a sine, so the median of its high samples would sit
    well below its peak and move every crossing.
    """
    clk = record["clk"]
    if clk.max() - clk.min() <= 0:
        raise MeasError(f"{record.source}: clk never toggles")
    return float(clk.max() + clk.min()) / 2


# ------------------------------------------------------------------------------
# Codes
# ------------------------------------------------------------------------------
@dataclass
class Timing:
    threshold: float
    period: float
    rises: np.ndarray
    codes: np.ndarray
    launches: np.ndarray
    runs: list

    def events(self):
        return [Event(a, b) for a, b in zip(self.runs[:-1], self.runs[1:])]

    def find(self, before, after):
        """First change from code `before` to code `after`."""
        for event in self.events():
            if event.pair == (before, after):
                return event
        return None


def timing(record):
    """Registered codes, launching falls and code holds of a record."""
    record.require("clk", *(f"d{bit}" for bit in range(BITS)))
    threshold = logic_threshold(record)
    t, clk = record.t, record["clk"]
    rises = crossings(t, clk, threshold, rising=True)
    falls = crossings(t, clk, threshold, rising=False)
    if len(rises) < 2:
        raise MeasError(f"{record.source}: fewer than two CLK rises")
    period = float(np.median(np.diff(rises)))

    # code at each rise
    codes = np.zeros(len(rises), dtype=int)
    for bit in range(BITS):
        high = record.at(f"d{bit}", rises) > threshold
        codes += high.astype(int) << bit

    # launching fall after each rise, NaN where the record ends first
    index = np.searchsorted(falls, rises, side="right")
    launches = np.full(len(rises), np.nan)
    inside = index < len(falls)
    launches[inside] = falls[index[inside]]

    # runs of one code
    runs = []
    first = 0
    for k in range(1, len(rises) + 1):
        if k == len(rises) or codes[k] != codes[first]:
            if np.isfinite(launches[first]):
                closed = k < len(rises) and np.isfinite(launches[k])
                end = launches[k] if closed else record.end
                runs.append(Run(int(codes[first]), first, k - first, float(rises[first]),
                                float(launches[first]), float(end), closed))
            first = k
    return Timing(threshold, period, rises, codes, launches, runs)


# ------------------------------------------------------------------------------
# Calibration status
# ------------------------------------------------------------------------------
def check_running(record, column, threshold, first_rise, until=None):
    """Rejects a record whose data path is not running at its first applied code.

    `column` is cal_done where the sequencer calibrates in the run, and drstn,
    the data path's reset, where bench sources hold the state that calibration
    leaves. It must also stay high from there to `until`.
    """
    level = float(record.at(column, first_rise))
    if level <= threshold:
        raise MeasError(f"{record.source}: {column} is low ({level:.3g} V) at the first "
                        f"applied code, t = {first_rise * 1e9:.3f} ns")
    if until is not None:
        _, values = record.window(column, first_rise, min(until, record.end))
        if values.min() <= threshold:
            raise MeasError(f"{record.source}: {column} falls during the measurement")
    return 1
