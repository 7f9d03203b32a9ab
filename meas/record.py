# ==============================================================================
# record.py  waveform records written by the benches
# ==============================================================================
"""Loading and windowed reading of ngspice wrdata records."""

import math

import numpy as np


class MeasError(Exception):
    """A record that cannot give the figure asked for."""


class Record:
    """Columns of one record, each a float array on the common time axis."""

    def __init__(self, columns, source="record", min_rows=2):
        self.source = source
        if "time" not in columns:
            raise MeasError(f"{source}: no time column")
        self.columns = {}
        length = None
        for name, values in columns.items():
            array = np.asarray(values, dtype=float)
            if array.ndim != 1:
                raise MeasError(f"{source}: column {name} is not one-dimensional")
            if length is None:
                length = len(array)
            elif len(array) != length:
                raise MeasError(f"{source}: column {name} has {len(array)} rows, "
                                f"time has {length}")
            bad = np.flatnonzero(~np.isfinite(array))
            if len(bad):
                raise MeasError(f"{source}: column {name} is not finite at row {bad[0]}")
            self.columns[name] = array
        if length < min_rows:
            raise MeasError(f"{source}: {length} rows, at least {min_rows} needed")
        steps = np.diff(self.columns["time"])
        bad = np.flatnonzero(steps <= 0)
        if len(bad):
            raise MeasError(f"{source}: time does not increase after row {bad[0]} "
                            f"(t = {self.columns['time'][bad[0]]:.6g} s)")

    # --------------------------------------------------------------------------
    # Access
    # --------------------------------------------------------------------------
    @property
    def t(self):
        return self.columns["time"]

    @property
    def start(self):
        return float(self.t[0])

    @property
    def end(self):
        return float(self.t[-1])

    def __contains__(self, name):
        return name in self.columns

    def __getitem__(self, name):
        if name == "idiff":
            return self["ioutp"] - self["ioutn"]
        if name not in self.columns:
            raise MeasError(f"{self.source}: missing column {name}")
        return self.columns[name]

    def require(self, *names):
        missing = [name for name in names if name not in self.columns]
        if missing:
            raise MeasError(f"{self.source}: missing column(s) {', '.join(missing)}")

    def at(self, name, times):
        return np.interp(times, self.t, self[name])

    # --------------------------------------------------------------------------
    # Windows
    # --------------------------------------------------------------------------
    def check_window(self, start, stop, what="window"):
        if stop > self.end * (1 + 1e-12):
            raise MeasError(f"{self.source}: record ends at {self.end * 1e9:.3f} ns, "
                            f"before the end of its {what} at {stop * 1e9:.3f} ns")
        if start < self.start:
            raise MeasError(f"{self.source}: record starts at {self.start * 1e9:.3f} ns, "
                            f"after the start of its {what} at {start * 1e9:.3f} ns")

    def window(self, name, start, stop, what="window"):
        """Samples of a column on [start, stop], with both ends interpolated."""
        self.check_window(start, stop, what)
        stop = min(stop, self.end)
        inside = (self.t > start) & (self.t < stop)
        times = np.concatenate(([start], self.t[inside], [stop]))
        values = np.concatenate(([self.at(name, start)], self[name][inside],
                                 [self.at(name, stop)]))
        return times, values

    def mean(self, name, start, stop, what="window"):
        """Time average of the piecewise-linear column over [start, stop]."""
        times, values = self.window(name, start, stop, what)
        return integrate(times, values) / (times[-1] - times[0])


def integrate(times, values):
    """Trapezoid integral, exact for a piecewise-linear signal."""
    return float(np.sum((values[1:] + values[:-1]) * np.diff(times)) / 2)


# ------------------------------------------------------------------------------
# wrdata files
# ------------------------------------------------------------------------------
def load(path, min_rows=2):
    """Reads a wrdata file written with wr_singlescale and wr_vecnames."""
    source = str(path)
    try:
        with open(path, encoding="ascii") as handle:
            lines = handle.read().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise MeasError(f"{source}: cannot read ({error})") from None

    header = None
    rows = []
    for number, line in enumerate(lines, start=1):
        fields = line.split()
        if not fields:
            continue
        if header is None:
            header = [field.lower() for field in fields]
            if header[0] != "time":
                raise MeasError(f"{source}:{number}: first column is {fields[0]}, not time")
            if len(set(header)) != len(header):
                raise MeasError(f"{source}:{number}: repeated column name")
            continue
        if len(fields) != len(header):
            raise MeasError(f"{source}:{number}: unparsed line, {len(fields)} fields "
                            f"for {len(header)} columns")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise MeasError(f"{source}:{number}: unparsed line: {line.strip()[:60]}") from None
        if not all(math.isfinite(value) for value in values):
            raise MeasError(f"{source}:{number}: value is not finite")
        rows.append(values)

    if header is None:
        raise MeasError(f"{source}: empty record")
    data = np.array(rows, dtype=float).reshape(len(rows), len(header))

    # ngspice writes a time point twice where an XSPICE event falls on it; the
    # later row is kept. Time that goes backwards is still refused.
    if len(data) > 1:
        repeated = np.flatnonzero(np.diff(data[:, 0]) == 0)
        data = np.delete(data, repeated, axis=0)
    columns = {name: data[:, index] for index, name in enumerate(header)}
    return Record(columns, source=source, min_rows=min_rows)
