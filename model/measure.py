# ---------------------------------------------------------------------------
# measure.py: edge, phase, spur and power measurements
# ---------------------------------------------------------------------------

import math
import os
import sys

import numpy as np


class MeasureError(ValueError):
    pass


def _series(values, name, minimum=1):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1:
        raise MeasureError(f"{name}: expected a one-dimensional series")
    if array.size < minimum:
        raise MeasureError(f"{name}: {array.size} values, need {minimum}")
    if not np.all(np.isfinite(array)):
        raise MeasureError(f"{name}: holds NaN or infinity")
    return array


def _time_axis(time, name="time"):
    time = _series(time, name, 2)
    if np.any(np.diff(time) < 0):
        raise MeasureError(f"{name}: not monotonic")
    return time


# ---- wrdata ---------------------------------------------------------------

def read_wrdata(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    with open(path) as handle:
        lines = [line for line in handle.read().splitlines() if line.strip()]
    if len(lines) < 2:
        raise MeasureError(f"{path}: no data rows")

    names = lines[0].split()
    if len(set(names)) != len(names):
        raise MeasureError(f"{path}: repeated column names")
    for name in names:
        try:
            float(name)
        except ValueError:
            continue
        raise MeasureError(f"{path}: first line is not a header of vector names")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, header has {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: holds NaN or infinity")
    return {name: data[:, column] for column, name in enumerate(names)}


def column(table, name):
    if name not in table:
        raise MeasureError(f"no column {name}; have {', '.join(table)}")
    return table[name]


# ---- edges and frequency --------------------------------------------------

def edge_times(time, signal, threshold, rising=True):
    """Threshold crossings, linearly interpolated between samples."""
    time = _time_axis(time)
    signal = _series(signal, "signal", time.size)
    if signal.size != time.size:
        raise MeasureError("time and signal differ in length")

    above = signal > threshold
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = signal[index], signal[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (threshold - v0) * (t1 - t0) / (v1 - v0)


def frequency(edges, start=None, stop=None):
    """Mean frequency from rising edges inside an optional window."""
    edges = _time_axis(edges, "edges")
    if start is not None:
        edges = edges[edges >= start]
    if stop is not None:
        edges = edges[edges <= stop]
    if edges.size < 2:
        raise MeasureError(f"{edges.size} edges in the window, need 2")
    return (edges.size - 1) / (edges[-1] - edges[0])


# ---- detector phase error -------------------------------------------------

def phase_errors(ref_edges, fdiv_edges):
    """Each fdiv edge minus its nearest ref edge, positive when fdiv lags.

    Returns the ref edge times and the errors. An fdiv edge further than half a
    reference period from every ref edge has no pair and is dropped.
    """
    ref_edges = _time_axis(ref_edges, "ref edges")
    fdiv_edges = _series(fdiv_edges, "fdiv edges")
    period = np.median(np.diff(ref_edges))
    if period <= 0:
        raise MeasureError("ref edges hold no period")

    nearest = np.clip(np.searchsorted(ref_edges, fdiv_edges), 1, ref_edges.size - 1)
    before, after = ref_edges[nearest - 1], ref_edges[nearest]
    paired = np.where(fdiv_edges - before <= after - fdiv_edges, before, after)
    error = fdiv_edges - paired
    keep = np.abs(error) <= period / 2
    if not np.any(keep):
        raise MeasureError("no fdiv edge pairs with a ref edge")
    return paired[keep], error[keep]


def worst_abs(values):
    """Largest magnitude in a series."""
    return float(np.max(np.abs(_series(values, "values"))))


def relock_time(times, errors, wake, tolerance=100e-12, hold=10):
    """Time from wake to the first detector cycle of the run within tolerance
    that lasts to the end, which must hold at least hold cycles."""
    times = _time_axis(times, "cycle times")
    errors = _series(errors, "errors", times.size)
    if errors.size != times.size:
        raise MeasureError("cycle times and errors differ in length")
    outside = np.nonzero(np.abs(errors) > tolerance)[0]
    first = 0 if outside.size == 0 else outside[-1] + 1
    if times.size - first < hold:
        raise MeasureError(f"{times.size - first} settled cycles at the end, need {hold}")
    return float(times[first] - wake)


# ---- reference spur -------------------------------------------------------

def spur_dbc(edges, f_ref):
    """Reference spur of a clock from its rising edges.

    The edges are cut to whole reference cycles, the ideal period is fitted,
    and the time-interval error is projected onto the reference frequency.
    """
    edges = _time_axis(edges, "edges")
    if not f_ref > 0:
        raise MeasureError("reference frequency must be positive")
    cycles = math.floor((edges[-1] - edges[0]) * f_ref + 1e-9)
    if cycles < 1:
        raise MeasureError("edges span less than one reference cycle")

    stop = edges[0] + cycles / f_ref
    edges = edges[edges < stop - 1e-15]
    if edges.size < 8:
        raise MeasureError(f"{edges.size} edges, too few for a spur")

    index = np.arange(edges.size)
    slope, offset = np.polyfit(index, edges, 1)
    error = edges - (offset + slope * index)
    angle = 2 * math.pi * f_ref * (edges - edges[0])
    cosine = 2 * np.mean(error * np.cos(angle))
    sine = 2 * np.mean(error * np.sin(angle))
    phase = 2 * math.pi * math.hypot(cosine, sine) / slope
    if phase <= 0:
        raise MeasureError("no component at the reference frequency")
    return 20 * math.log10(phase / 2)


# ---- supply power ---------------------------------------------------------

def mean_power(time, current, vdd, start, stop):
    """Mean supply power over a window, from the supply's branch current.

    The current is the ngspice branch current of the supply, which is negative
    while the supply delivers power. Samples may be unevenly spaced.
    """
    time = _time_axis(time)
    current = _series(current, "current", time.size)
    if current.size != time.size:
        raise MeasureError("time and current differ in length")
    if not (time[0] <= start < stop <= time[-1]):
        raise MeasureError(f"window {start:g} to {stop:g} s lies outside the data")

    inside = (time > start) & (time < stop)
    window = np.concatenate(([start], time[inside], [stop]))
    drawn = -np.interp(window, time, current)
    charge = np.sum((drawn[1:] + drawn[:-1]) * np.diff(window)) / 2
    return vdd * charge / (stop - start)


# ---- post scripts ---------------------------------------------------------

def post_figures(figures, *names):
    """Print the figures computed from tables in the run folder (SIGNOFF_DIR).

    Returns the exit status, 1 when a table is missing or a check fails.
    """
    directory = os.environ.get("SIGNOFF_DIR")
    try:
        if not directory:
            raise MeasureError("SIGNOFF_DIR is not set")
        values = figures(*(read_wrdata(os.path.join(directory, name)) for name in names))
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    # six significant digits, as the decks' echo prints them
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0
