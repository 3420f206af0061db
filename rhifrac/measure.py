"""Figures from simulated waveforms and edge times."""

import math
from pathlib import Path

import numpy as np

EDGES = ("rising", "falling")


# INPUT CHECKS

def _finite_array(values, name):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1:
        raise ValueError(f"{name} must be one-dimensional, got shape {array.shape}")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} holds NaN or inf")
    return array


def _finite_number(value, name):
    number = float(value)
    if not math.isfinite(number):
        raise ValueError(f"{name} must be finite, got {value!r}")
    return number


def _waveform(time, value):
    time = _finite_array(time, "time")
    value = _finite_array(value, "value")
    if time.size != value.size:
        raise ValueError(f"time has {time.size} samples but value has {value.size}")
    if time.size < 2:
        raise ValueError("a waveform needs at least 2 samples")
    if np.any(np.diff(time) <= 0):
        raise ValueError("time must be strictly increasing")
    return time, value


def _edge_times(edge_times, least, name="edge_times"):
    times = _finite_array(edge_times, name)
    if times.size < least:
        raise ValueError(f"{name} needs at least {least} edges, got {times.size}")
    if np.any(np.diff(times) <= 0):
        raise ValueError(f"{name} must be strictly increasing")
    return times


def _target(target_hz):
    target = _finite_number(target_hz, "target_hz")
    if target <= 0:
        raise ValueError(f"target_hz must be positive, got {target_hz!r}")
    return target


# THRESHOLD CROSSINGS

def _transitions(time, value, level, hysteresis):
    """Schmitt-trigger transitions as (times, rising) in time order."""
    time, value = _waveform(time, value)
    level = _finite_number(level, "level")
    if hysteresis is None:
        hysteresis = 0.05 * np.ptp(value)
    hysteresis = _finite_number(hysteresis, "hysteresis")
    if hysteresis < 0:
        raise ValueError(f"hysteresis must not be negative, got {hysteresis!r}")

    # state per sample: +1 high, -1 low, 0 inside the band
    state = np.zeros(value.size, dtype=np.int8)
    state[value >= level + hysteresis] = 1
    state[value < level - hysteresis] = -1

    # hold the last decided state through the band
    index = np.where(state != 0, np.arange(value.size), -1)
    last = np.maximum.accumulate(index)
    held = np.where(last >= 0, state[np.maximum(last, 0)], 0)

    # The band start is unknown until the signal first leaves it, so a
    # record that opens inside the band gives no transition there.
    change = np.flatnonzero((held[1:] != held[:-1]) & (held[:-1] != 0)) + 1
    rising = held[change] > 0

    # last crossing of the level before the far side of the band
    below = value < level
    upward = np.flatnonzero(below[:-1] & ~below[1:])
    downward = np.flatnonzero(~below[:-1] & below[1:])
    segment = np.empty(change.size, dtype=np.intp)
    segment[rising] = upward[np.searchsorted(upward, change[rising]) - 1]
    segment[~rising] = downward[np.searchsorted(downward, change[~rising]) - 1]

    start, stop = time[segment], time[segment + 1]
    before, after = value[segment], value[segment + 1]
    times = start + (level - before) * (stop - start) / (after - before)
    return times, rising


def crossing_times(time, value, level, edge="rising", hysteresis=None):
    """Times where value crosses level, linearly interpolated between samples.

    A crossing counts once the signal has gone from one side of the band
    level +- hysteresis to the other, and its time is that of the last
    crossing of level on the way, so a slow or noisy edge gives one time.
    The default hysteresis is 5% of the peak-to-peak value.
    """
    if edge not in EDGES:
        raise ValueError(f"edge must be one of {EDGES}, got {edge!r}")
    times, rising = _transitions(time, value, level, hysteresis)
    return times[rising] if edge == "rising" else times[~rising]


def high_low_times(time, value, level, hysteresis=None):
    """Durations of each whole high and each whole low phase, in time order.

    A pulse that enters the hysteresis band without leaving it on the far
    side is not seen, so a runt search needs a hysteresis below the runt
    height.
    """
    times, rising = _transitions(time, value, level, hysteresis)
    durations = np.diff(times)
    return durations[rising[:-1]], durations[~rising[:-1]]


# FREQUENCY AND PHASE

def frequency_by_slope(edge_times):
    """Frequency from the least-squares slope of edge time against edge index."""
    times = _edge_times(edge_times, 3)
    index = np.arange(times.size) - (times.size - 1) / 2
    period = np.dot(index, times - times[0]) / np.dot(index, index)
    return 1.0 / period


def frequency_error_ppm(edge_times, target_hz):
    target = _target(target_hz)
    return (frequency_by_slope(edge_times) - target) / target * 1e6


def phase_span_cycles(edge_times, target_hz):
    """Peak-to-peak phase against an ideal clock at target_hz, in cycles.

    A missing or extra edge shows as a step of one cycle.
    """
    times = _edge_times(edge_times, 2)
    target = _target(target_hz)
    phase = np.arange(times.size) - (times - times[0]) * target
    return float(np.ptp(phase))


def periods_in_cycles(div_edges, clk_edges):
    """Count of clock edges inside each divider period [div_k, div_k+1)."""
    div = _edge_times(div_edges, 2, "div_edges")
    clk = _edge_times(clk_edges, 1, "clk_edges")
    if clk[0] > div[0] or clk[-1] < div[-1]:
        raise ValueError("clock edges do not cover every divider period")
    first = np.searchsorted(clk, div, side="left")
    return np.diff(first)


# BAND PLAN

def band_overlap_pct(f_bottom, f_top):
    """Least overlap of adjacent bands, in percent of the step between them.

    Returns (least, pair), where pair k joins the k-th and (k+1)-th band
    counted upward from the lowest band.  A gap gives a negative overlap.
    """
    bottom = _finite_array(f_bottom, "f_bottom")
    top = _finite_array(f_top, "f_top")
    if bottom.size != top.size:
        raise ValueError(f"f_bottom has {bottom.size} bands but f_top has {top.size}")
    if bottom.size < 2:
        raise ValueError("overlap needs at least 2 bands")
    if np.any(top <= bottom):
        raise ValueError("every band needs f_top above f_bottom")

    order = np.argsort(bottom, kind="stable")
    bottom, top = bottom[order], top[order]
    step = np.diff(bottom)
    if np.any(step <= 0):
        raise ValueError("two bands share one f_bottom")
    overlap = (top[:-1] - bottom[1:]) / step * 100
    pair = int(np.argmin(overlap))
    return float(overlap[pair]), pair


# NGSPICE WRDATA FILES

def read_wrdata(path, names):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    Returns a dict of arrays keyed by the scale's own name (time in a
    transient) and by each requested name.  Names match exactly, or else
    without regard to case, as ngspice keeps the case they were typed in.
    """
    path = Path(path)
    if isinstance(names, str):
        names = [names]
    lines = [(number, line.split()) for number, line in enumerate(path.read_text().splitlines(), 1) if line.strip()]
    if not lines:
        raise ValueError(f"{path}: empty file")

    header = lines[0][1]
    try:
        float(header[0])
    except ValueError:
        pass
    else:
        raise ValueError(f"{path}: first line holds numbers, not vector names (set wr_vecnames)")
    if len(lines) < 2:
        raise ValueError(f"{path}: no data after the header")

    # data rows
    width = len(header)
    for number, fields in lines[1:]:
        if len(fields) != width:
            raise ValueError(f"{path}:{number}: {len(fields)} columns, header has {width}")
    try:
        table = np.array([fields for _, fields in lines[1:]], dtype=float)
    except ValueError:
        for number, fields in lines[1:]:
            for field in fields:
                try:
                    float(field)
                except ValueError:
                    raise ValueError(f"{path}:{number}: not a number: {field!r}") from None
        raise
    if not np.all(np.isfinite(table)):
        number = lines[1 + int(np.flatnonzero(~np.all(np.isfinite(table), axis=1))[0])][0]
        raise ValueError(f"{path}:{number}: NaN or inf in the data")

    def column(name):
        exact = [index for index, label in enumerate(header) if label == name]
        folded = [index for index, label in enumerate(header) if label.lower() == name.lower()]
        found = exact or folded
        if not found:
            raise ValueError(f"{path}: no vector {name!r} among {header}")
        # A complex vector heads both its real and its imaginary column with
        # its own name, so a repeated name is refused rather than guessed.
        if len(found) > 1:
            raise ValueError(f"{path}: vector {name!r} appears {len(found)} times in {header}")
        return table[:, found[0]]

    values = {header[0]: table[:, 0]}
    for name in names:
        values[name] = column(name)
    return values


# CYCLE LOGS

def read_cycle_log(path, names):
    """Named columns of a cycle log: a header line of column names, then one row of numbers a cycle."""
    path = Path(path)
    lines = [(number, line.split()) for number, line in enumerate(path.read_text().splitlines(), 1) if line.strip()]
    if not lines:
        raise ValueError(f"{path}: empty file")
    header = lines[0][1]
    if any(_is_number(name) for name in header):
        raise ValueError(f"{path}: first line holds numbers, not column names")
    if len(set(header)) != len(header):
        raise ValueError(f"{path}: a column name repeats in {header}")
    missing = [name for name in names if name not in header]
    if missing:
        raise ValueError(f"{path}: no column {', '.join(missing)} among {header}")
    if len(lines) < 2:
        raise ValueError(f"{path}: no rows after the header")

    rows = []
    for number, fields in lines[1:]:
        if len(fields) != len(header):
            raise ValueError(f"{path}:{number}: {len(fields)} columns, header has {len(header)}")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise ValueError(f"{path}:{number}: a field is not a number") from None
        if not all(math.isfinite(value) for value in row):
            raise ValueError(f"{path}:{number}: NaN or inf")
        rows.append(row)
    table = np.array(rows)
    return {name: table[:, header.index(name)] for name in names}


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True
