"""Measurements on ngspice waveforms and band tables."""

import math
import pathlib

import numpy as np


# INPUT CHECKS

def _array(values, name):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1:
        raise ValueError(f"{name}: expected a 1-D array, got shape {array.shape}")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name}: NaN or infinite value")
    return array


def _edges(values, name):
    array = _array(values, name)
    if array.size == 0:
        raise ValueError(f"{name}: no edges")
    return np.sort(array)


def _signal(time, value):
    time = _array(time, "time")
    value = _array(value, "value")
    if time.size != value.size:
        raise ValueError(f"time has {time.size} points, value has {value.size}")
    if time.size < 2:
        raise ValueError("fewer than 2 points")
    if np.any(np.diff(time) <= 0):
        raise ValueError("time is not strictly increasing")
    return time, value


def _number(value, name):
    value = float(value)
    if not math.isfinite(value):
        raise ValueError(f"{name}: NaN or infinite value")
    return value


def _is_number(token):
    try:
        float(token)
    except ValueError:
        return False
    return True


# WRDATA FILES

def read_wrdata(path):
    """The numbers of an ngspice wrdata file as a 2-D array, one row a line."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    rows = []
    width = None
    header = False
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        tokens = line.split()
        if not tokens:
            continue
        # header of 'set wr_vecnames'
        if not rows and not any(_is_number(token) for token in tokens):
            if header:
                raise ValueError(f"{path}:{number}: does not parse: {line.strip()!r}")
            header = True
            continue
        try:
            row = [float(token) for token in tokens]
        except ValueError as error:
            raise ValueError(f"{path}:{number}: does not parse: {line.strip()!r}") from error
        if not all(math.isfinite(item) for item in row):
            raise ValueError(f"{path}:{number}: NaN or infinite value")
        if width is None:
            width = len(row)
        if len(row) != width:
            raise ValueError(f"{path}:{number}: {len(row)} columns, expected {width}")
        rows.append(row)
    if not rows:
        raise ValueError(f"{path}: no data")
    return np.array(rows, dtype=float)


def columns(path, count):
    """(time, value) pairs, one per vector written as 't a t b'."""
    if count < 1:
        raise ValueError("count must be at least 1")
    data = read_wrdata(path)
    width = data.shape[1]
    if width == 2 * count:
        return [(data[:, 2 * index], data[:, 2 * index + 1]) for index in range(count)]
    raise ValueError(f"{path}: {width} columns do not hold {count} vectors")


def unique_times(time, *values):
    """Drop samples whose time repeats the one before, as at a breakpoint that ngspice writes
    twice; a time that goes back raises."""
    time = _array(time, "time")
    arrays = [_array(value, "value") for value in values]
    if any(array.size != time.size for array in arrays):
        raise ValueError("time and values differ in length")
    steps = np.diff(time)
    if np.any(steps < 0):
        raise ValueError("time goes back")
    keep = np.concatenate(([True], steps > 0))
    return (time[keep], *[array[keep] for array in arrays])


# EDGES AND FREQUENCY

def crossings(time, value, level, edge="rise"):
    """Times where value crosses level, linearly interpolated."""
    if edge not in ("rise", "fall"):
        raise ValueError(f"edge must be 'rise' or 'fall', not {edge!r}")
    time, value = _signal(time, value)
    level = _number(level, "level")
    # a sample at the level counts as above
    above = value >= level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    start, end = value[index], value[index + 1]
    fraction = (level - start) / (end - start)
    return time[index] + fraction * (time[index + 1] - time[index])


def frequency(time, value, level, skip=0):
    """Hz from rising crossings after the first skip."""
    if skip < 0:
        raise ValueError("skip must not be negative")
    edges = crossings(time, value, level, "rise")[skip:]
    if edges.size < 3:
        raise ValueError(f"{edges.size} rising crossings after skipping {skip}, need 3")
    return (edges.size - 1) / (edges[-1] - edges[0])


# PHASE AND LOCK

def _nearest(reference, feedback):
    """Index of the nearest feedback edge to each reference edge."""
    right = np.clip(np.searchsorted(feedback, reference), 0, feedback.size - 1)
    left = np.clip(right - 1, 0, feedback.size - 1)
    later = np.abs(feedback[right] - reference) < np.abs(feedback[left] - reference)
    return np.where(later, right, left)


def edge_offsets(reference_edges, feedback_edges):
    """t_feedback - t_reference for each reference edge and its nearest feedback edge."""
    reference = _edges(reference_edges, "reference_edges")
    feedback = _edges(feedback_edges, "feedback_edges")
    return feedback[_nearest(reference, feedback)] - reference


def static_phase_error(reference_edges, feedback_edges, last):
    """Mean of the last offsets, seconds, positive when feedback is late."""
    if last < 1:
        raise ValueError("last must be at least 1")
    offsets = edge_offsets(reference_edges, feedback_edges)
    if offsets.size < last:
        raise ValueError(f"{offsets.size} edge pairs, need {last}")
    return float(np.mean(offsets[-last:]))


def locked(reference_edges, feedback_edges, last, period, tolerance):
    """True when the last reference cycles show one steady feedback edge each."""
    if last < 1:
        raise ValueError("last must be at least 1")
    period = _number(period, "period")
    tolerance = _number(tolerance, "tolerance")
    if period <= 0 or tolerance < 0:
        raise ValueError("period must be positive and tolerance not negative")
    reference = _edges(reference_edges, "reference_edges")
    if reference.size < last:
        raise ValueError(f"{reference.size} reference edges, need {last}")
    feedback = _array(feedback_edges, "feedback_edges")
    if feedback.size == 0:
        return False
    feedback = np.sort(feedback)
    reference = reference[-last:]
    # half a period either side of the span
    inside = (feedback >= reference[0] - period / 2) & (feedback < reference[-1] + period / 2)
    if np.count_nonzero(inside) != last:
        return False
    pairs = _nearest(reference, feedback)
    if np.unique(pairs).size != last or not np.all(inside[pairs]):
        return False
    offsets = feedback[pairs] - reference
    mean = np.mean(offsets)
    return bool(np.all(np.abs(offsets - mean) <= tolerance) and abs(mean) < period / 4)


# BAND TABLES

def band_span(f_bottom, f_top, target):
    """(low, high) of the merged band interval holding target, else the nearest one."""
    bottom = _array(f_bottom, "f_bottom")
    top = _array(f_top, "f_top")
    target = _number(target, "target")
    if bottom.size == 0:
        raise ValueError("no bands")
    if bottom.size != top.size:
        raise ValueError(f"f_bottom has {bottom.size} codes, f_top has {top.size}")
    if np.any(bottom <= 0) or np.any(top <= 0) or target <= 0:
        raise ValueError("frequencies must be positive")
    lows = np.minimum(bottom, top)
    highs = np.maximum(bottom, top)
    merged = []
    for low, high in sorted(zip(lows, highs)):
        if merged and low <= merged[-1][1]:
            merged[-1][1] = max(merged[-1][1], high)
        else:
            merged.append([low, high])
    for low, high in merged:
        if low <= target <= high:
            return float(low), float(high)
    distance = [max(low - target, target - high) for low, high in merged]
    low, high = merged[int(np.argmin(distance))]
    return float(low), float(high)


def overlap_min_pct(f_bottom, f_mid, f_top):
    """Least overlap of adjacent codes as a percentage of their step; -100 for a non-rising step."""
    bottom = _array(f_bottom, "f_bottom")
    middle = _array(f_mid, "f_mid")
    top = _array(f_top, "f_top")
    if not bottom.size == middle.size == top.size:
        raise ValueError("f_bottom, f_mid and f_top differ in length")
    if bottom.size < 2:
        raise ValueError("fewer than 2 codes")
    highs = np.maximum(bottom, top)
    lows = np.minimum(bottom, top)
    least = math.inf
    for code in range(bottom.size - 1):
        step = middle[code + 1] - middle[code]
        if step <= 0:
            share = -100.0
        else:
            share = 100.0 * (highs[code] - lows[code + 1]) / step
        least = min(least, share)
    return float(least)


def kv_per_volt(f_at_v_high, f_at_v_low, v_high, v_low, f_mid):
    """Fractional tuning gain per volt, positive when lower V_ctrl is faster."""
    values = [_number(item, "argument") for item in (f_at_v_high, f_at_v_low, v_high, v_low, f_mid)]
    f_at_v_high, f_at_v_low, v_high, v_low, f_mid = values
    if v_high <= v_low:
        raise ValueError("v_high must exceed v_low")
    if f_mid <= 0:
        raise ValueError("f_mid must be positive")
    return (f_at_v_low - f_at_v_high) / (v_high - v_low) / f_mid


# POWER

def mean_power(time, current, vdd, start, stop):
    """Watts: vdd times the trapezoid mean of the supply current from start to stop."""
    time, current = _signal(time, current)
    vdd = _number(vdd, "vdd")
    start = _number(start, "start")
    stop = _number(stop, "stop")
    if not start < stop:
        raise ValueError("empty window: start must be before stop")
    if start < time[0] or stop > time[-1]:
        raise ValueError(f"window {start:g} to {stop:g} is outside the data {time[0]:g} to {time[-1]:g}")
    interior = (time > start) & (time < stop)
    window_time = np.concatenate(([start], time[interior], [stop]))
    window_current = np.interp(window_time, time, current)
    area = np.sum(np.diff(window_time) * (window_current[:-1] + window_current[1:]) / 2)
    return vdd * area / (stop - start)
