import math

import numpy as np

INPUT_THRESHOLD = 0.5
OUTPUT_THRESHOLD = 0.5
SLEW_LOW = 0.2
SLEW_HIGH = 0.8
SETTLED = 0.005                   # share of the swing the last stretch may still move


class MeasureError(ValueError):
    pass


# DRIVER EDGE

def check_waveform(points):
    if len(points) < 2:
        raise MeasureError("the input waveform needs at least two points")
    times = [float(time) for time, _ in points]
    shares = [float(share) for _, share in points]
    if times[0] != 0 or shares[0] != 0 or shares[-1] != 1:
        raise MeasureError("the input waveform must start at (0, 0) and end at share 1")
    if any(b <= a for a, b in zip(times, times[1:])) or any(b <= a for a, b in zip(shares, shares[1:])):
        raise MeasureError("the input waveform must rise strictly in time and share")
    return times, shares


def waveform_unit(points, slew):
    """Seconds per waveform time unit, so that the edge has the given 20 to 80% slew."""
    times, shares = check_waveform(points)
    span = np.interp(SLEW_HIGH, shares, times) - np.interp(SLEW_LOW, shares, times)
    if not slew > 0:
        raise MeasureError(f"a slew must be positive, got {slew!r}")
    return slew / span


def edge_pwl(points, slew, start, low, high, rising):
    """PWL pairs of one input edge from low to high (or back) starting at start."""
    times, shares = check_waveform(points)
    unit = waveform_unit(points, slew)
    pairs = [(0.0, low if rising else high)]
    for time, share in zip(times, shares):
        level = low + share * (high - low) if rising else high - share * (high - low)
        pairs.append((start + time * unit, level))
    return pairs, start + np.interp(INPUT_THRESHOLD, shares, times) * unit, start + times[-1] * unit


# WAVEFORMS

def crossing(times, values, level, after):
    """First time after `after` where values pass level, linearly interpolated."""
    times = np.asarray(times)
    values = np.asarray(values) - level
    start = int(np.searchsorted(times, after))
    for index in range(max(start, 1), len(times)):
        before, now = values[index - 1], values[index]
        if before == 0:
            if index - 1 >= start:
                return float(times[index - 1])
            continue
        if before * now <= 0:
            return float(times[index - 1] + (times[index] - times[index - 1]) * before / (before - now))
    return None


def output_edge(times, values, start, input_time):
    """Delay, slew and sense of an output that moves once after start."""
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    if len(times) < 3 or len(times) != len(values) or not np.all(np.isfinite(values)):
        raise MeasureError("the waveform is empty or holds non-numbers")
    first = float(np.interp(start, times, values))
    last = float(values[-1])
    swing = last - first
    if abs(swing) < 0.05:
        raise MeasureError(f"the output moved {abs(swing) * 1000:.1f} mV, which is no edge")

    # the last tenth of the run must be flat
    tail = times >= times[-1] - 0.1 * (times[-1] - start)
    if np.max(np.abs(values[tail] - last)) > SETTLED * abs(swing):
        raise MeasureError("the output had not settled when the run ended")

    middle = crossing(times, values, first + OUTPUT_THRESHOLD * swing, start)
    low = crossing(times, values, first + SLEW_LOW * swing, start)
    high = crossing(times, values, first + SLEW_HIGH * swing, start)
    if None in (middle, low, high):
        raise MeasureError("the output never crossed its thresholds")
    return {
        "edge": "rise" if swing > 0 else "fall",
        "delay": middle - input_time,
        "slew": high - low,
        "levels": (first, last),
    }


def charge(times, current):
    times = np.asarray(times, dtype=float)
    current = np.asarray(current, dtype=float)
    if len(times) < 2 or not np.all(np.isfinite(current)):
        raise MeasureError("no source current to integrate")
    return float(np.trapezoid(current, times))


def read_wrdata(path, columns):
    """A wrdata file with a single time scale, checked for its column count."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"{path}: {error}") from None
    if data.shape[0] < 3 or data.shape[1] != columns + 1:
        raise MeasureError(f"{path}: expected {columns + 1} columns over several rows, "
                           f"found {data.shape[1]} x {data.shape[0]}")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: holds non-numbers")
    return data


def slowest(values):
    """The greatest of several side states' figures, and which one it was."""
    if not values:
        raise MeasureError("no side state was measured")
    key = max(values, key=lambda item: (values[item], item))
    if not math.isfinite(values[key]):
        raise MeasureError(f"side state {key} has no figure")
    return key, values[key]
