# ==============================================================================
# step.py  glitch area, settling and latency of code steps
# ==============================================================================
"""Dynamic figures of the step bench, timed from the launching CLK fall."""

from dataclasses import dataclass

import numpy as np

from .clock import check_running, crossings, timing
from .record import MeasError, integrate

LSB_DIFF = 20e-6
LSB_SINGLE = 10e-6
FULL_SCALE = 255
MIDSCALE = (127, 128)

LEVEL_WINDOW = 2e-9
STATIC_HOLD = 100e-9
DRIFT_GAP = 10e-9
DRIFT_LIMIT = 0.1
SETTLE_BAND = 0.5
SIGNALS = ("idiff", "ioutp", "ioutn")


def held_level(record, name, run):
    """Mean of a signal over the last 2 ns of a hold."""
    return record.mean(name, run.end - LEVEL_WINDOW, run.end, f"hold of code {run.code}")


# ------------------------------------------------------------------------------
# Full-scale step
# ------------------------------------------------------------------------------
@dataclass
class FullScale:
    before: int
    after: int
    t50: float
    delay: float
    latency: float
    settle: float
    exits: dict


def last_exit(record, name, start, stop, final, band):
    """Time of the last exit of a signal from final +/- band in [start, stop]."""
    times, values = record.window(name, start, stop)
    outside = np.flatnonzero(np.abs(values - final) > band)
    if len(outside) == 0:
        return start
    k = outside[-1]
    if k == len(values) - 1:
        raise MeasError(f"{record.source}: {name} is outside its band at the end of the hold")
    edge = final + band if values[k] > final else final - band
    x0, x1 = values[k], values[k + 1]
    return float(times[k] + (edge - x0) / (x1 - x0) * (times[k + 1] - times[k]))


def static_level(record, name, run, lsb):
    """Held level of a full-scale code, rejected while it still drifts."""
    if run.hold < STATIC_HOLD * (1 - 1e-9):
        if not run.closed:
            raise MeasError(f"{record.source}: record ends {run.hold * 1e9:.3f} ns into the "
                            f"hold of code {run.code}, before its 100 ns window")
        raise MeasError(f"{record.source}: code {run.code} is held {run.hold * 1e9:.3f} ns, "
                        f"less than 100 ns")
    level = held_level(record, name, run)
    earlier = record.mean(name, run.end - DRIFT_GAP - LEVEL_WINDOW, run.end - DRIFT_GAP)
    drift = abs(level - earlier) / lsb
    if drift > DRIFT_LIMIT:
        raise MeasError(f"{record.source}: {name} of code {run.code} is not static, it "
                        f"drifts {drift:.3f} LSB over the last 10 ns")
    return level


def full_scale(record, event):
    """Settling, 50 % delay and latency of a 0 to 255 or 255 to 0 step."""
    rising = event.after.code == FULL_SCALE
    sign = 1 if rising else -1
    nominal = {"idiff": LSB_DIFF, "ioutp": LSB_SINGLE, "ioutn": LSB_SINGLE}

    # levels and the step of each signal
    levels = {}
    for name in SIGNALS:
        lsb = nominal[name]
        first = static_level(record, name, event.before, lsb)
        final = static_level(record, name, event.after, lsb)
        levels[name] = (first, final)
    first, final = levels["idiff"]
    step = sign * (final - first)
    if step < 0.5 * FULL_SCALE * LSB_DIFF:
        raise MeasError(f"{record.source}: the differential current does not make the "
                        f"{event.pair[0]} to {event.pair[1]} step ({step * 1e6:+.1f} uA)")

    # 50 % crossing
    middle = (first + final) / 2
    times, values = record.window("idiff", event.t0, event.after.end)
    found = crossings(times, values, middle, rising)
    if len(found) == 0:
        raise MeasError(f"{record.source}: no 50 % crossing after the launching fall")
    t50 = float(found[0])

    # last exits, band from each signal's own measured code step
    exits = {}
    for name in SIGNALS:
        start_level, end_level = levels[name]
        lsb = abs(end_level - start_level) / FULL_SCALE
        exits[name] = last_exit(record, name, event.t0, event.after.end, end_level,
                                SETTLE_BAND * lsb) - event.t0
    return FullScale(event.pair[0], event.pair[1], t50, t50 - event.t0, t50 - event.rise,
                     max(exits.values()), exits)


# ------------------------------------------------------------------------------
# Glitch
# ------------------------------------------------------------------------------
def absolute_area(times, values, level):
    """Integral of |values - level| for a piecewise-linear signal."""
    x = values - level
    t = times
    change = np.flatnonzero(x[:-1] * x[1:] < 0)
    if len(change):
        zero = t[change] - x[change] * (t[change + 1] - t[change]) / (x[change + 1] - x[change])
        order = np.argsort(np.concatenate((t, zero)), kind="stable")
        t = np.concatenate((t, zero))[order]
        x = np.concatenate((x, np.zeros(len(zero))))[order]
    return integrate(t, np.abs(x))


def split(times, values, at):
    """Two pieces of a sampled signal, both holding the point at `at`."""
    middle = float(np.interp(at, times, values))
    left, right = times < at, times > at
    return ((np.append(times[left], at), np.append(values[left], middle)),
            (np.insert(times[right], 0, at), np.insert(values[right], 0, middle)))


def glitch_area(record, event, delay, period):
    """Area between Idiff and an ideal step at t0 + delay, over one period."""
    start, stop = event.t0, event.t0 + period
    if event.after.hold < period + LEVEL_WINDOW:
        if not event.after.closed:
            raise MeasError(f"{record.source}: record ends before the glitch window of "
                            f"{event.pair[0]} to {event.pair[1]}")
        raise MeasError(f"{record.source}: code {event.after.code} is held less than "
                        f"one period and its level window")
    first = held_level(record, "idiff", event.before)
    final = held_level(record, "idiff", event.after)
    step = start + delay
    if not start <= step <= stop:
        raise MeasError(f"{record.source}: the ideal step at {delay * 1e9:.3f} ns lies "
                        f"outside the glitch window")
    times, values = record.window("idiff", start, stop, "glitch window")
    (t_head, x_head), (t_tail, x_tail) = split(times, values, step)
    area = absolute_area(t_head, x_head, first) + absolute_area(t_tail, x_tail, final)
    return area, final - first


# ------------------------------------------------------------------------------
# Step bench
# ------------------------------------------------------------------------------
def excursion(record, name, event):
    """Largest distance of a node from its level just before t0, over the hold."""
    reference = record.mean(name, event.t0 - LEVEL_WINDOW, event.t0)
    _, values = record.window(name, event.t0, event.after.end)
    return float(np.max(np.abs(values - reference)))


def measure_step(record):
    """Figures of the step bench, as name and value pairs."""
    record.require("ioutp", "ioutn", "drstn", "vl", "vcs", "vdrain_idle")
    clock = timing(record)

    # the four steps, both orders of each
    wanted = {"mid_rise": MIDSCALE, "mid_fall": MIDSCALE[::-1],
              "fs_rise": (0, FULL_SCALE), "fs_fall": (FULL_SCALE, 0)}
    events = {}
    for key, (before, after) in wanted.items():
        event = clock.find(before, after)
        if event is None:
            raise MeasError(f"{record.source}: no step from code {before} to code {after}")
        events[key] = event
    first_rise = min(event.before.rise for event in events.values())
    last_end = max(event.after.end for event in events.values())
    running = check_running(record, "drstn", clock.threshold, first_rise, last_end)

    # full scale
    rise = full_scale(record, events["fs_rise"])
    fall = full_scale(record, events["fs_fall"])

    # midscale, ideal step at the full-scale 50 % delay of the same direction
    glitch = {}
    for key, reference in (("mid_rise", rise), ("mid_fall", fall)):
        area, step = glitch_area(record, events[key], reference.delay, clock.period)
        expected = 1 if key == "mid_rise" else -1
        if expected * step < 0.5 * LSB_DIFF:
            raise MeasError(f"{record.source}: the differential current does not make the "
                            f"{events[key].pair[0]} to {events[key].pair[1]} step "
                            f"({step * 1e6:+.2f} uA)")
        glitch[key] = area

    # bias nodes
    vl_bump = max(excursion(record, "vl", event) for event in events.values())
    vcs = max(excursion(record, "vcs", event) for event in events.values())
    _, drain = record.window("vdrain_idle", first_rise, record.end)

    return [
        ("data_path_running", running),
        ("latency_ns", max(rise.latency, fall.latency) * 1e9),
        ("glitch_fas", max(glitch.values()) * 1e15),
        ("glitch_rise_fas", glitch["mid_rise"] * 1e15),
        ("glitch_fall_fas", glitch["mid_fall"] * 1e15),
        ("settle_ns", max(rise.settle, fall.settle) * 1e9),
        ("vl_bump_mv", vl_bump * 1e3),
        ("vdrain_idle_max_v", float(drain.max())),
        ("vcs_excursion_mv", vcs * 1e3),
    ]
