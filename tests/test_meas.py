# ==============================================================================
# test_meas.py  known answers and rejections of the measurements
# ==============================================================================
import math
import pathlib
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

import meas  # noqa: E402
from meas import MeasError, Record  # noqa: E402

CASES = ROOT / "tests" / "cases"

PERIOD = 4e-9
HIGH = 1.2
EDGE = 50e-12
START = 6e-9
LSB = 10e-6
KEEP = 15e-6
DELAY = 0.3e-9
RAMP = 0.1e-9


# ------------------------------------------------------------------------------
# Synthetic records
# ------------------------------------------------------------------------------
def ramp_response(delay=DELAY, rise=RAMP):
    """Straight edge from t0 + delay, full after `rise`."""
    return (lambda x: np.clip((x - delay) / rise, 0, 1)), [delay, delay + rise]


def points_response(xs, ys):
    return (lambda x: np.interp(x, xs, ys, left=ys[0], right=ys[-1])), list(xs)


def tail_response(lsbs, tau, delay=DELAY, rise=RAMP):
    """Straight edge followed by an extra `lsbs` LSB decaying with `tau`."""
    edge = lambda x: np.clip((x - delay) / rise, 0, 1)
    extra = lsbs / 255
    shape = lambda x: edge(x) * (1 + extra * np.exp(-np.maximum(x - delay, 0) / tau))
    return shape, [delay, delay + rise]


def build(runs, period=PERIOD, high=HIGH, responses=None, after=20e-9, dt=10e-12,
          output_lag=0.0, ready="cal_done", running=True):
    """Record of a DAC that plays `runs` of (code, periods).

    D changes on the CLK fall, is registered on the next rise and launched on
    the fall after it. `responses` maps a run index to a step response.
    `ready` names the column that shows the data path running: cal_done of a
    calibrating run, or drstn where bench sources hold the calibrated state.
    """
    codes = np.concatenate([[code] * count for code, count in runs])
    rises = START + period * np.arange(len(codes))
    falls = rises + period / 2
    end = falls[-1] + after

    # run starts and step responses
    first = np.concatenate(([0], np.cumsum([count for _, count in runs])[:-1]))
    t0 = falls[first] + output_lag
    default = ramp_response()
    steps = []
    breaks = [0.0, end]
    for index in range(1, len(runs)):
        shape, corners = (responses or {}).get(index, default)
        delta = runs[index][0] - runs[index - 1][0]
        steps.append((t0[index], delta, shape))
        breaks += [t0[index] + corner for corner in corners]

    # clock and data corners
    clock_t = [0.0]
    clock_v = [0.0]
    for r, f in zip(rises, falls):
        clock_t += [r - EDGE / 2, r + EDGE / 2, f - EDGE / 2, f + EDGE / 2]
        clock_v += [0.0, high, high, 0.0]
    breaks += clock_t

    # grid points within 1 ps of a corner are dropped, so that a file written
    # with nine digits still has rising time
    corners = np.unique(np.array(breaks))
    corners = corners[(corners >= 0) & (corners <= end)]
    grid = np.arange(0.0, end, dt)
    index = np.clip(np.searchsorted(corners, grid), 1, len(corners) - 1)
    nearest = np.minimum(np.abs(grid - corners[index - 1]), np.abs(grid - corners[index]))
    t = np.unique(np.concatenate((grid[nearest > 1e-12], corners)))
    columns = {"time": t, "clk": np.interp(t, clock_t, clock_v)}
    for bit in range(8):
        levels = ((codes >> bit) & 1) * high
        bit_t, bit_v = [0.0], [levels[0]]
        for k in range(1, len(codes)):
            if levels[k] != levels[k - 1]:
                bit_t += [falls[k - 1] - EDGE / 2, falls[k - 1] + EDGE / 2]
                bit_v += [levels[k - 1], levels[k]]
        columns[f"d{bit}"] = np.interp(t, bit_t, bit_v)

    # outputs: OUTP carries the code, OUTN its complement plus BX
    steered = np.full(len(t), float(runs[0][0]))
    for start, delta, shape in steps:
        steered += delta * shape(t - start)
    columns["ioutp"] = KEEP + LSB * steered
    columns["ioutn"] = KEEP + LSB * (256 - steered)
    columns[ready] = np.full(len(t), high if running else 0.0)
    return columns, t0


STEP_RUNS = [(127, 10), (128, 10), (127, 10), (0, 25), (255, 25), (0, 25)]
MID_RISE, MID_FALL, FS_RISE, FS_FALL = 1, 2, 4, 5


def step_columns(responses=None, **options):
    columns, t0 = build(STEP_RUNS, responses=responses, ready="drstn", **options)
    t = columns["time"]
    columns["vl"] = 0.45 + 20e-3 * np.interp(t, [t0[FS_RISE] + 0.3e-9, t0[FS_RISE] + 0.8e-9,
                                                  t0[FS_RISE] + 3e-9], [0, 1, 0])
    columns["vcs"] = 0.70 - 8e-3 * np.interp(t, [t0[MID_FALL] + 0.2e-9,
                                                  t0[MID_FALL] + 0.5e-9,
                                                  t0[MID_FALL] + 1.5e-9], [0, 1, 0])
    columns["vdrain_idle"] = 1.05 + 0.2 * np.interp(t, [t0[FS_FALL], t0[FS_FALL] + 20e-9,
                                                         t0[FS_FALL] + 40e-9], [0, 1, 0])
    return columns, t0


def cut(columns, end):
    keep = columns["time"] <= end
    return {name: values[keep] for name, values in columns.items()}


def figures(pairs):
    return dict(pairs)


def write(path, columns, garble=None):
    names = list(columns)
    data = np.column_stack([columns[name] for name in names])
    lines = [" ".join(f"{name:<15}" for name in names)]
    lines += [" ".join(f"{value: .8e}" for value in row) for row in data]
    if garble is not None:
        lines.insert(len(lines) // 2, garble)
    path.write_text("\n".join(lines) + "\n")
    return path


def run_cli(*args):
    return subprocess.run([sys.executable, "-m", "meas", *map(str, args)], cwd=ROOT,
                          capture_output=True, text=True)


# ------------------------------------------------------------------------------
# Records
# ------------------------------------------------------------------------------
def test_loads_ngspice_wrdata():
    record = meas.load(CASES / "meas_wrdata_format.txt")
    assert list(record.columns) == ["time", "clk", "cal_done", "ioutp"]
    assert record.t[3] == pytest.approx(5.04e-10)
    assert record["ioutp"][-1] == pytest.approx(1.2e-3)


def test_rejects_unparsed_line(tmp_path):
    columns, _ = build([(0, 2), (1, 2)])
    path = write(tmp_path / "garbled.txt", columns, garble="  1.2e-9  0.6  oops")
    with pytest.raises(MeasError, match="unparsed"):
        meas.load(path)


def test_rejects_short_row(tmp_path):
    columns, _ = build([(0, 2), (1, 2)])
    path = write(tmp_path / "short.txt", columns, garble="  1.2e-9  0.6")
    with pytest.raises(MeasError, match="unparsed"):
        meas.load(path)


def test_rejects_nan(tmp_path):
    columns, _ = build([(0, 2), (1, 2)])
    columns["ioutp"][40] = np.nan
    path = write(tmp_path / "nan.txt", columns)
    with pytest.raises(MeasError, match="not finite"):
        meas.load(path)


def test_rejects_time_going_back():
    columns, _ = build([(0, 2), (1, 2)])
    columns["time"][50] = columns["time"][48]
    with pytest.raises(MeasError, match="does not increase"):
        Record(columns)


def test_drops_a_repeated_time_point_on_load(tmp_path):
    columns, _ = build([(0, 2), (1, 2)])
    columns["time"][51] = columns["time"][50]
    columns["ioutp"][51] = 7e-6
    path = write(tmp_path / "repeated.txt", columns)
    record = meas.load(path)
    assert len(record.t) == len(columns["time"]) - 1
    assert record["ioutp"][50] == pytest.approx(7e-6)


def test_rejects_time_going_back_on_load(tmp_path):
    columns, _ = build([(0, 2), (1, 2)])
    columns["time"][50] = columns["time"][48]
    path = write(tmp_path / "backwards.txt", columns)
    with pytest.raises(MeasError, match="does not increase"):
        meas.load(path)


def test_rejects_too_few_rows():
    with pytest.raises(MeasError, match="rows"):
        Record({"time": np.array([0.0]), "clk": np.array([0.0])})


def test_rejects_missing_column():
    columns, _ = step_columns()
    del columns["vcs"]
    with pytest.raises(MeasError, match="missing column.*vcs"):
        meas.measure_step(Record(columns))


# ------------------------------------------------------------------------------
# Codes and edges
# ------------------------------------------------------------------------------
def test_codes_registered_on_rise_and_launched_on_fall():
    columns, t0 = build([(5, 1), (200, 3), (77, 2)])
    clock = meas.timing(Record(columns))
    assert clock.codes.tolist() == [5, 200, 200, 200, 77, 77]
    assert clock.period == pytest.approx(PERIOD)
    assert clock.rises[1] == pytest.approx(START + PERIOD)
    assert [run.t0 for run in clock.runs] == pytest.approx(list(t0))
    assert clock.runs[1].hold == pytest.approx(3 * PERIOD)


def test_logic_threshold_is_half_the_clock_high_level():
    columns, _ = build([(0, 2), (255, 2)], high=1.08)
    columns["clk"] = np.minimum(columns["clk"] * 1.1, 1.08 * 1.05)
    assert meas.logic_threshold(Record(columns)) == pytest.approx(1.08 * 1.05 / 2)


def test_logic_threshold_of_a_sine_clock_is_its_midpoint():
    columns, _ = build([(0, 2), (255, 2)], high=1.2)
    phase = 2 * np.pi * (columns["time"] - START) / PERIOD
    columns["clk"] = 0.6 - 0.6 * np.cos(phase)
    assert meas.logic_threshold(Record(columns)) == pytest.approx(0.6, abs=1e-3)


# ------------------------------------------------------------------------------
# Linearity
# ------------------------------------------------------------------------------
def test_bowed_staircase():
    bow = 0.02e-6
    k = np.arange(256)
    levels = -2.56e-3 + 20e-6 * k + bow * k * (255 - k)
    result = meas.linearity(levels)
    assert result.lsb == pytest.approx(20e-6)
    assert result.inl_max == pytest.approx(bow * 127 * 128 / 20e-6)
    assert result.inl[128] > 0
    assert result.dnl_max == pytest.approx(bow * 254 / 20e-6)
    assert result.dnl[0] > 0 and result.dnl[-1] < 0


def test_one_known_dnl_step():
    k = np.arange(256)
    levels = 20e-6 * k + 0.3 * 20e-6 * (k >= 100)
    result = meas.linearity(levels)
    lsb = 20e-6 * 255.3 / 255
    assert result.dnl_max == pytest.approx(1.3 * 20e-6 / lsb - 1)
    assert int(np.argmax(np.abs(result.dnl))) == 99
    assert result.inl[99] == pytest.approx(-99 * (lsb - 20e-6) / lsb)


def test_linearity_rejects_swapped_sign():
    with pytest.raises(MeasError, match="does not rise"):
        meas.linearity(-20e-6 * np.arange(256))


def test_staircase_reader_finds_levels():
    k = np.arange(256)
    bow = 0.01 * (k * (255 - k)) / (127 * 128)
    runs = [(code, 4) for code in range(256)]
    columns, t0 = build(runs, dt=50e-12)
    t = columns["time"]
    offset = np.zeros(len(t))
    for code in range(1, 256):
        offset += (bow[code] - bow[code - 1]) * np.clip((t - t0[code] - DELAY) / RAMP, 0, 1)
    columns["ioutp"] += LSB * offset
    levels = meas.staircase_levels(Record(columns))
    assert levels == pytest.approx(20e-6 * (k - 128) + LSB * bow, abs=1e-12)
    assert meas.linearity(levels).inl_max == pytest.approx(0.005, rel=1e-6)


def test_staircase_with_missing_code_is_rejected():
    runs = [(code, 3) for code in range(256) if code != 131]
    columns, _ = build(runs, dt=100e-12)
    with pytest.raises(MeasError, match="no staircase"):
        meas.staircase_levels(Record(columns))


# ------------------------------------------------------------------------------
# Function error on a ramp
# ------------------------------------------------------------------------------
def ramp_columns(trailing=True):
    # An edge of 2 ns from t0 + 0.5 ns is complete at the next launching fall
    # but only three quarters done at the next rise.
    runs = [(0, 3)] + [(code, 1) for code in range(1, 256)] + ([(0, 3)] if trailing else [])
    responses = {index: ramp_response(0.5e-9, 2e-9) for index in range(1, len(runs))}
    columns, t0 = build(runs, responses=responses, dt=50e-12, after=20e-9 if trailing else 1e-9)
    t = columns["time"]
    bump = 0.4 * (np.clip((t - t0[200] - 0.5e-9) / 2e-9, 0, 1)
                  - np.clip((t - t0[201] - 0.5e-9) / 2e-9, 0, 1))
    columns["ioutp"] += 20e-6 * bump
    return columns


def test_ramp_function_error():
    samples = meas.ramp_samples(Record(ramp_columns()))
    error, errors = meas.function_error(samples)
    assert error == pytest.approx(0.4, abs=1e-6)
    assert int(np.argmax(np.abs(errors))) == 200


def test_ramp_cut_before_last_sample_is_rejected():
    with pytest.raises(MeasError, match="ends before"):
        meas.ramp_samples(Record(ramp_columns(trailing=False)))


# ------------------------------------------------------------------------------
# Step: glitch, settling, latency
# ------------------------------------------------------------------------------
def doublet(up=0.75, down=0.25, t1=0.20e-9, t2=0.30e-9, t3=0.45e-9, edge=0.01e-9):
    """Premature edge that falls back below 50 % before the real one."""
    xs = [t1, t1 + edge, t2, t2 + edge, t3, t3 + edge]
    return points_response(xs, [0, up, up, down, down, 1])


def doublet_area(up=0.75, down=0.25, t1=0.20e-9, t2=0.30e-9, t3=0.45e-9, edge=0.01e-9,
                 step=20e-6):
    # ideal step at DELAY + RAMP / 2 = 0.35 ns, between t2 and t3
    ideal = DELAY + RAMP / 2
    before = up * edge / 2 + up * (t2 - t1 - edge) + (up + down) / 2 * edge \
        + down * (ideal - t2 - edge)
    after = (1 - down) * (t3 - ideal) + (1 - down) * edge / 2
    return step * (before + after)


CLEAN_GLITCH = 20e-6 * RAMP / 4
CLEAN_SETTLE = DELAY + RAMP * (1 - 0.5 / 255)
CLEAN_LATENCY = PERIOD / 2 + DELAY + RAMP / 2


def test_clean_steps():
    columns, _ = step_columns()
    result = figures(meas.measure_step(Record(columns)))
    assert result["data_path_running"] == 1
    assert result["glitch_rise_fas"] == pytest.approx(CLEAN_GLITCH * 1e15, rel=1e-6)
    assert result["glitch_fall_fas"] == pytest.approx(CLEAN_GLITCH * 1e15, rel=1e-6)
    assert result["settle_ns"] == pytest.approx(CLEAN_SETTLE * 1e9, rel=1e-6)
    assert result["latency_ns"] == pytest.approx(CLEAN_LATENCY * 1e9, rel=1e-6)
    assert result["vl_bump_mv"] == pytest.approx(20, rel=1e-6)
    assert result["vcs_excursion_mv"] == pytest.approx(8, rel=1e-6)
    assert result["vdrain_idle_max_v"] == pytest.approx(1.25, rel=1e-9)


def test_doublet_crossing_three_times():
    shape = doublet()
    columns, t0 = step_columns(responses={MID_RISE: shape})
    t = columns["time"]
    idiff = columns["ioutp"] - columns["ioutn"]
    window = (t > t0[MID_RISE]) & (t < t0[MID_RISE] + PERIOD)
    middle = -10e-6
    above = idiff[window] > middle
    assert np.count_nonzero(above[1:] != above[:-1]) == 3
    result = figures(meas.measure_step(Record(columns)))
    assert result["glitch_rise_fas"] == pytest.approx(doublet_area() * 1e15, rel=1e-6)
    assert result["glitch_fall_fas"] == pytest.approx(CLEAN_GLITCH * 1e15, rel=1e-6)
    assert result["glitch_fas"] == pytest.approx(doublet_area() * 1e15, rel=1e-6)


@pytest.mark.parametrize("larger", [MID_RISE, MID_FALL])
def test_worse_glitch_order_is_printed(larger):
    smaller = MID_FALL if larger == MID_RISE else MID_RISE
    big = dict(up=0.9, down=0.1, t1=0.1e-9)
    small = dict(up=0.6, down=0.4)
    columns, _ = step_columns(responses={larger: doublet(**big), smaller: doublet(**small)})
    result = figures(meas.measure_step(Record(columns)))
    names = {MID_RISE: "glitch_rise_fas", MID_FALL: "glitch_fall_fas"}
    assert result[names[larger]] == pytest.approx(doublet_area(**big) * 1e15, rel=1e-6)
    assert result[names[smaller]] == pytest.approx(doublet_area(**small) * 1e15, rel=1e-6)
    assert result["glitch_fas"] == pytest.approx(doublet_area(**big) * 1e15, rel=1e-6)


def test_glitch_step_at_delay_of_same_direction():
    # the full-scale fall comes 0.2 ns later than the rise
    columns, _ = step_columns(responses={FS_FALL: ramp_response(DELAY + 0.2e-9)})
    result = figures(meas.measure_step(Record(columns)))
    late = 20e-6 * RAMP / 2 + 20e-6 * 0.15e-9
    assert result["glitch_rise_fas"] == pytest.approx(CLEAN_GLITCH * 1e15, rel=1e-6)
    assert result["glitch_fall_fas"] == pytest.approx(late * 1e15, rel=1e-6)


def test_static_offset_does_not_move_glitch():
    shape = doublet()
    clean, _ = step_columns(responses={MID_RISE: shape})
    shifted, _ = step_columns(responses={MID_RISE: shape})
    shifted["ioutp"] = shifted["ioutp"] + 7e-6
    first = figures(meas.measure_step(Record(clean)))
    second = figures(meas.measure_step(Record(shifted)))
    for name in ("glitch_rise_fas", "glitch_fall_fas", "settle_ns", "latency_ns"):
        assert second[name] == pytest.approx(first[name], rel=1e-9)


def test_output_half_a_period_late():
    columns, _ = step_columns(output_lag=PERIOD / 2)
    result = figures(meas.measure_step(Record(columns)))
    assert result["settle_ns"] == pytest.approx((CLEAN_SETTLE + PERIOD / 2) * 1e9, rel=1e-6)
    assert result["latency_ns"] == pytest.approx((CLEAN_LATENCY + PERIOD / 2) * 1e9, rel=1e-6)
    assert result["glitch_rise_fas"] == pytest.approx(CLEAN_GLITCH * 1e15, rel=1e-6)


@pytest.mark.parametrize("slow", [FS_RISE, FS_FALL])
def test_slow_tail_fails_settling(slow):
    columns, _ = step_columns(responses={slow: tail_response(2, 10e-9)}, after=110e-9)
    result = figures(meas.measure_step(Record(columns)))
    expected = DELAY + 10e-9 * math.log(4)
    assert result["settle_ns"] == pytest.approx(expected * 1e9, abs=0.01)
    assert result["settle_ns"] > 3


def test_single_ended_tail_counts():
    # A common-mode tail leaves Idiff clean, so only the single-ended
    # currents, each with its own 10 uA LSB, can show it.
    columns, t0 = step_columns()
    x = columns["time"] - t0[FS_RISE]
    tail = 15e-6 * np.clip((x - DELAY) / RAMP, 0, 1) * np.exp(-np.maximum(x - DELAY, 0) / 2e-9)
    columns["ioutp"] = columns["ioutp"] + tail
    columns["ioutn"] = columns["ioutn"] + tail
    result = figures(meas.measure_step(Record(columns)))
    assert result["settle_ns"] == pytest.approx((DELAY + 2e-9 * math.log(3)) * 1e9, rel=1e-4)


def test_held_level_is_mean_of_last_2_ns():
    columns, t0 = step_columns()
    end = t0[MID_FALL]
    bump = np.interp(columns["time"], [end - 0.5e-9, end - 0.49e-9, end - 0.01e-9, end],
                     [0, 4e-6, 4e-6, 0])
    columns["ioutp"] = columns["ioutp"] + bump
    shift = 4e-6 * 0.49e-9 / 2e-9
    rise = 20e-6 * RAMP / 8 + (5e-6 + shift) * RAMP / 2 + shift * (PERIOD - DELAY - RAMP)
    fall = shift * DELAY + (5e-6 + shift) * RAMP / 2 + 20e-6 * RAMP / 8
    result = figures(meas.measure_step(Record(columns)))
    assert result["glitch_rise_fas"] == pytest.approx(rise * 1e15, rel=1e-6)
    assert result["glitch_fall_fas"] == pytest.approx(fall * 1e15, rel=1e-6)


def test_full_scale_levels_must_be_static():
    columns, _ = step_columns(responses={FS_RISE: tail_response(10, 30e-9)})
    with pytest.raises(MeasError, match="not static"):
        meas.measure_step(Record(columns))


# ------------------------------------------------------------------------------
# Step: rejections
# ------------------------------------------------------------------------------
def test_step_cut_before_window():
    columns, t0 = step_columns()
    with pytest.raises(MeasError, match="before its 100 ns window"):
        meas.measure_step(Record(cut(columns, t0[FS_FALL] + 60e-9)))


@pytest.mark.parametrize("runs, missing", [
    (STEP_RUNS[:5], "255 to code 0"),
    ([(127, 10), (128, 10), (0, 25), (255, 25), (0, 25)], "128 to code 127"),
])
def test_step_lacking_an_order(runs, missing):
    columns, t0 = build(runs, ready="drstn")
    for name in ("vl", "vcs", "vdrain_idle"):
        columns[name] = np.zeros(len(columns["time"]))
    with pytest.raises(MeasError, match=missing):
        meas.measure_step(Record(columns))


def test_step_with_still_output():
    columns, _ = step_columns()
    columns["ioutp"] = np.full(len(columns["time"]), 1e-3)
    columns["ioutn"] = np.full(len(columns["time"]), 1e-3)
    with pytest.raises(MeasError, match="does not make"):
        meas.measure_step(Record(columns))


def test_swapped_sign_step_is_rejected():
    columns, _ = step_columns()
    columns["ioutp"], columns["ioutn"] = columns["ioutn"], columns["ioutp"]
    with pytest.raises(MeasError, match="does not make the 0 to 255 step"):
        meas.measure_step(Record(columns))


def test_step_with_data_path_in_reset():
    columns, _ = step_columns(running=False)
    with pytest.raises(MeasError, match="drstn is low"):
        meas.measure_step(Record(columns))


# ------------------------------------------------------------------------------
# Output impedance
# ------------------------------------------------------------------------------
def zout_columns(impedance=50e3, tail=40e-9):
    columns, t0 = build([(128, 4), (255, 25)], ready="drstn")
    t = columns["time"]
    step_at = t0[1] + 60e-9
    voltage = 1.5 + 0.05 * np.clip((t - step_at) / 100e-12, 0, 1)
    charge = 1e-12 * 0.05 / 100e-12 * ((t >= step_at) & (t <= step_at + 100e-12))
    recovery = 2e-6 * np.exp(-np.maximum(t - step_at, 0) / 1e-9) * (t > step_at)
    columns["voutp"] = voltage
    columns["ioutp"] = columns["ioutp"] + (voltage - 1.5) / impedance + charge + recovery
    return cut(columns, step_at + tail)


def test_output_impedance():
    impedance = meas.output_impedance(Record(zout_columns()))
    assert impedance == pytest.approx(50e3, rel=1e-6)


def test_zout_cut_before_post_step_window():
    with pytest.raises(MeasError, match="post-step window"):
        meas.output_impedance(Record(zout_columns(tail=22e-9)))


def test_zout_ignores_clock_ripple():
    columns = zout_columns()
    t = columns["time"]
    columns["ioutp"] = columns["ioutp"] + 3e-6 * np.sin(2 * np.pi * t / PERIOD) ** 8
    impedance = meas.output_impedance(Record(columns))
    assert impedance == pytest.approx(50e3, rel=1e-3)


def test_zout_rejects_a_current_still_settling():
    columns = zout_columns()
    t = columns["time"]
    columns["ioutp"] = columns["ioutp"] + 3e-6 * np.exp(-t / 40e-9)
    with pytest.raises(MeasError, match="drifts"):
        meas.output_impedance(Record(columns))


def test_zout_rejects_a_current_settling_after_the_step():
    columns = zout_columns()
    t = columns["time"]
    step_at = t[np.argmax(columns["voutp"] > 1.5)]
    columns["ioutp"] = columns["ioutp"] - 0.5e-6 * np.exp(-np.maximum(t - step_at, 0) / 10e-9) \
        * (t > step_at)
    with pytest.raises(MeasError, match="drifts .* after the step"):
        meas.output_impedance(Record(columns))


def test_zout_rejects_output_left_at_reset_code():
    columns = zout_columns()
    columns["ioutp"] = columns["ioutp"] - LSB * 255
    with pytest.raises(MeasError, match="far below code 255"):
        meas.output_impedance(Record(columns))


def test_zout_without_step():
    columns = zout_columns()
    columns["voutp"] = np.full(len(columns["time"]), 1.5)
    with pytest.raises(MeasError, match="no step"):
        meas.output_impedance(Record(columns))


# ------------------------------------------------------------------------------
# Power
# ------------------------------------------------------------------------------
def power_columns(periods=4.37, codes_switch=True, running=True):
    frequency = 250e6 * 3 / 32
    count = int(periods / frequency / PERIOD) + 1
    if codes_switch:
        codes = np.round(127.5 + 127.5 * np.sin(2 * np.pi * frequency * PERIOD
                                                * np.arange(count))).astype(int)
    else:
        codes = np.full(count, 128)
    columns, _ = build([(int(code), 1) for code in codes], after=2e-9, dt=20e-12,
                       ready="drstn", running=running)
    t = columns["time"]
    phase = 2 * np.pi * frequency * t
    columns["vdd"] = np.full(len(t), 1.2)
    columns["vdda"] = np.full(len(t), 3.3)
    columns["ivdd"] = 1e-3 + 0.5e-3 * np.sin(phase)
    columns["ivdda"] = 3e-3 + 1e-3 * np.sin(phase + 1)
    return columns, frequency


def test_power_over_whole_periods():
    columns, frequency = power_columns()
    power = meas.supply_power(Record(columns), frequency)
    assert power == pytest.approx(1.2 * 1e-3 + 3.3 * 3e-3, rel=1e-5)
    t = columns["time"]
    whole = meas.integrate(t, columns["vdd"] * columns["ivdd"]
                           + columns["vdda"] * columns["ivdda"]) / (t[-1] - t[0])
    assert abs(whole / power - 1) > 1e-2


def test_power_rejects_static_codes():
    columns, frequency = power_columns(codes_switch=False)
    with pytest.raises(MeasError, match="not switching"):
        meas.supply_power(Record(columns), frequency)


def test_power_rejects_data_path_in_reset():
    columns, frequency = power_columns(running=False)
    with pytest.raises(MeasError, match="drstn is low"):
        meas.supply_power(Record(columns), frequency)


def test_power_rejects_outputs_that_do_not_follow():
    columns, frequency = power_columns()
    columns["ioutp"] = np.full(len(columns["time"]), KEEP + LSB * 128)
    columns["ioutn"] = np.full(len(columns["time"]), KEEP + LSB * 128)
    with pytest.raises(MeasError, match="swings"):
        meas.supply_power(Record(columns), frequency)


def test_power_rejects_short_record():
    columns, frequency = power_columns(periods=0.8)
    with pytest.raises(MeasError, match="whole signal period"):
        meas.supply_power(Record(columns), frequency)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------
def test_cli_step(tmp_path):
    columns, _ = step_columns(dt=20e-12)
    done = run_cli("step", write(tmp_path / "step.txt", columns))
    assert done.returncode == 0, done.stderr
    printed = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert list(printed) == ["data_path_running", "latency_ns", "glitch_fas", "glitch_rise_fas",
                             "glitch_fall_fas", "settle_ns", "vl_bump_mv",
                             "vdrain_idle_max_v", "vcs_excursion_mv"]
    assert float(printed["settle_ns"]) == pytest.approx(CLEAN_SETTLE * 1e9, rel=1e-5)


def test_cli_unparsed_line_prints_no_figure(tmp_path):
    columns, _ = step_columns(dt=20e-12)
    path = write(tmp_path / "step.txt", columns, garble=" 2.5e-8 ** 0.0")
    done = run_cli("step", path)
    assert done.returncode != 0
    assert done.stdout == ""
    assert "unparsed" in done.stderr


def test_cli_data_path_in_reset_prints_no_figure(tmp_path):
    columns, _ = step_columns(dt=20e-12, running=False)
    done = run_cli("step", write(tmp_path / "step.txt", columns))
    assert done.returncode != 0
    assert done.stdout == ""
    assert "drstn" in done.stderr


def test_cli_zout_and_power(tmp_path):
    done = run_cli("zout", write(tmp_path / "zout.txt", zout_columns()))
    assert done.returncode == 0, done.stderr
    assert done.stdout.splitlines() == ["data_path_running = 1", "zout_kohm = 50"]
    columns, frequency = power_columns()
    done = run_cli("power", write(tmp_path / "power.txt", columns),
                   "--freq-mhz", frequency / 1e6)
    assert done.returncode == 0, done.stderr
    assert done.stdout.splitlines()[1] == "power_mw = 11.1"


def test_cli_power_needs_frequency(tmp_path):
    columns, _ = power_columns()
    done = run_cli("power", write(tmp_path / "power.txt", columns))
    assert done.returncode != 0
    assert done.stdout == ""
    assert "--freq-mhz" in done.stderr


# ------------------------------------------------------------------------------
# Bias start-up
# ------------------------------------------------------------------------------
def startup_record(delays_taus, end=1000e-9, dt=0.5e-9):
    t = np.arange(0, end + dt / 2, dt)
    columns = {"time": t}
    for k, (delay, tau) in enumerate(delays_taus, start=1):
        rising = 1 - np.exp(-np.maximum(t - delay, 0) / tau)
        columns[f"icell{k}"] = 160e-6 * rising
    return Record(columns)


def test_bias_settle_of_an_exponential():
    record = startup_record([(100e-9, 50e-9)])
    settle = meas.bias_settle(record, ["icell1"])
    assert settle == pytest.approx(100e-9 + 50e-9 * math.log(100), abs=1e-9)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_bias_settle_takes_the_later_column_in_either_order(order):
    pairs = [(100e-9, 50e-9), (150e-9, 60e-9)]
    record = startup_record([pairs[k] for k in order])
    settle = meas.bias_settle(record, ["icell1", "icell2"])
    assert settle == pytest.approx(150e-9 + 60e-9 * math.log(100), abs=1e-9)


def test_bias_settle_counts_an_overshoot():
    t = np.arange(0, 1000.25e-9, 0.5e-9)
    current = 160e-6 * (1 + 0.2 * np.exp(-t / 40e-9) * (t > 50e-9))
    current[t <= 50e-9] = 0
    settle = meas.bias_settle(Record({"time": t, "icell1": current}), ["icell1"])
    assert settle == pytest.approx(40e-9 * math.log(20), abs=1e-9)


def test_bias_settle_rejects_a_current_still_moving():
    record = startup_record([(100e-9, 400e-9)])
    with pytest.raises(MeasError, match="still moves"):
        meas.bias_settle(record, ["icell1"])


def test_bias_settle_rejects_a_short_record_and_a_missing_column():
    with pytest.raises(MeasError, match="shorter"):
        meas.bias_settle(startup_record([(10e-9, 5e-9)], end=150e-9), ["icell1"])
    with pytest.raises(MeasError, match="missing"):
        meas.bias_settle(startup_record([(10e-9, 5e-9)]), ["icell2"])


def test_bias_start_rejects_a_record_stopped_early(tmp_path):
    t = np.arange(0, 800.25e-9, 0.5e-9)
    current = 160e-6 * (1 - np.exp(-np.maximum(t - 100e-9, 0) / 30e-9))
    path = tmp_path / "bias_start.txt"
    rows = ["time icell_ref"] + [f"{a:.6e} {b:.6e}" for a, b in zip(t, current)]
    path.write_text("\n".join(rows) + "\n")
    run = subprocess.run([sys.executable, "-m", "meas", "bias_start", str(path), "--end-ns", "1500"],
                         cwd=ROOT, capture_output=True, text=True)
    assert run.returncode == 1
    assert "settle_ns" not in run.stdout
    run = subprocess.run([sys.executable, "-m", "meas", "bias_start", str(path), "--end-ns", "800"],
                         cwd=ROOT, capture_output=True, text=True)
    assert run.returncode == 0 and "settle_ns = " in run.stdout


# ------------------------------------------------------------------------------
# Bias-ready
# ------------------------------------------------------------------------------
def ready_record(ready=None, fall=None, end=1500e-9, dt=0.5e-9, follow=0.0):
    """Cells settling as in startup_record, BRDY rising at `ready` and falling
    at `fall`; `follow` is the fraction of VDD that BRDY tracks before it rises."""
    t = np.arange(0, end + dt / 2, dt)
    vdd = 1.2 * np.clip(t / 100e-9, 0, 1)
    level = np.full_like(t, follow)
    if ready is not None:
        level = np.maximum(level, np.clip((t - ready) / 1e-9, 0, 1))
    if fall is not None:
        level = np.where(t >= fall, 1 - np.clip((t - fall) / 1e-9, 0, 1), level)
    icell = 160e-6 * (1 - np.exp(-np.maximum(t - 100e-9, 0) / 50e-9))
    return Record({"time": t, "icell1": icell, "brdy": level * vdd, "vdd": vdd,
                   "iready_vdda": np.full_like(t, -1e-6), "iready_vdd": np.full_like(t, 2e-6)})


SETTLED = 100e-9 + 50e-9 * math.log(100)


def test_ready_margin_after_the_cells_settle():
    record = ready_record(ready=900e-9)
    margin = meas.startup.ready_margin(record, meas.bias_settle(record, ["icell1"]))
    assert margin == pytest.approx(900.5e-9 - SETTLED, abs=1e-9)


def test_ready_before_the_cells_settle_gives_a_negative_margin():
    record = ready_record(ready=200e-9)
    assert meas.startup.ready_margin(record, meas.bias_settle(record, ["icell1"])) < 0


def test_ready_that_never_rises_fails():
    with pytest.raises(MeasError, match="never rises"):
        meas.startup.ready_margin(ready_record(), SETTLED)


def test_ready_following_the_supply_ramp_counts_as_a_rise():
    rises, _ = meas.startup.brdy_edges(ready_record(ready=900e-9, follow=0.7))
    assert len(rises) == 1 and rises[0] < 10e-9
    rises, _ = meas.startup.brdy_edges(ready_record(ready=900e-9, follow=0.3))
    assert rises == [pytest.approx(900.5e-9, abs=1e-10)]


def test_ready_fall_after_the_loss_of_iref():
    record = ready_record(ready=900e-9, fall=1300e-9)
    assert meas.startup.ready_fall(record, 1250e-9) == pytest.approx(50.5e-9, abs=1e-10)
    with pytest.raises(MeasError, match="does not fall"):
        meas.startup.ready_fall(ready_record(ready=900e-9), 1250e-9)


def test_until_keeps_the_record_before_the_loss():
    part = meas.startup.until(ready_record(ready=900e-9), 1200e-9)
    assert part.end == pytest.approx(1200e-9)
    with pytest.raises(MeasError, match="before the end"):
        meas.startup.until(ready_record(ready=900e-9), 1600e-9)


def write_record(path, record):
    names = list(record.columns)
    rows = [" ".join(names)] + [" ".join(f"{value:.9e}" for value in row)
                                for row in zip(*(record[name] for name in names))]
    path.write_text("\n".join(rows) + "\n")
    return path


def bias_start_cli(path, *extra):
    return subprocess.run([sys.executable, "-m", "meas", "bias_start", str(path), "--end-ns", "1500",
                           *extra], cwd=ROOT, capture_output=True, text=True)


def test_bias_start_prints_the_margin_and_the_detector_current(tmp_path):
    run = bias_start_cli(write_record(tmp_path / "normal.txt", ready_record(ready=900e-9)))
    assert run.returncode == 0, run.stderr
    figures = dict(line.split(" = ") for line in run.stdout.splitlines())
    assert float(figures["margin_ns"]) == pytest.approx(900.5 - SETTLED * 1e9, abs=1)
    assert figures["brdy_rises"] == "1"
    assert float(figures["iready_vdda_ua"]) == pytest.approx(1.0)
    assert float(figures["iready_vdd_ua"]) == pytest.approx(2.0)


def test_bias_start_fails_when_ready_never_rises(tmp_path):
    run = bias_start_cli(write_record(tmp_path / "late.txt", ready_record()))
    assert run.returncode == 1
    assert "margin_ns" not in run.stdout and "never rises" in run.stderr


def test_bias_start_with_iref_lost_reads_the_fall(tmp_path):
    path = write_record(tmp_path / "lost.txt", ready_record(ready=900e-9, fall=1300e-9))
    run = bias_start_cli(path, "--lost-ns", "1250")
    assert run.returncode == 0, run.stderr
    assert "ready_fall_ns = 50.5" in run.stdout
    run = bias_start_cli(write_record(tmp_path / "kept.txt", ready_record(ready=900e-9)),
                         "--lost-ns", "1250")
    assert run.returncode == 1 and "does not fall" in run.stderr


def test_bias_start_with_iref_absent_counts_rises(tmp_path):
    run = bias_start_cli(write_record(tmp_path / "absent.txt", ready_record(follow=0.02)),
                         "--iref-absent")
    assert run.returncode == 0, run.stderr
    assert "brdy_rises = 0" in run.stdout
    assert "brdy_max_v = 0.024" in run.stdout
    run = bias_start_cli(write_record(tmp_path / "glitch.txt", ready_record(follow=0.7)),
                         "--iref-absent")
    assert "brdy_rises = 1" in run.stdout


def test_ready_high_from_the_first_row_counts_as_a_rise():
    record = ready_record(ready=900e-9)
    record.columns["vdd"] = np.full_like(record.t, 1.2)
    record.columns["brdy"] = np.full_like(record.t, 1.2)
    rises, _ = meas.startup.brdy_edges(record)
    assert rises == [0.0]
