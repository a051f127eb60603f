"""Step-response figures, each taken from the settled output before its edge."""

import numpy as np


class MeasureError(ValueError):
    pass


def _check(time, value):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 3:
        raise MeasureError("time and value must be equal one-dimensional arrays of three points or more")
    if np.any(np.diff(time) < 0):
        raise MeasureError("time must not run backwards")
    return time, value


def settled_level(time, value, edge, window):
    """Time-weighted mean of value over [edge - window, edge]."""
    time, value = _check(time, value)
    if edge - window < time[0] or edge > time[-1]:
        raise MeasureError(f"settling window {edge - window:g} to {edge:g} s lies outside the record")
    grid = np.linspace(edge - window, edge, 201)
    return float(np.mean(np.interp(grid, time, value)))


def _span(time, value, start, stop):
    if not time[0] <= start < stop <= time[-1] * (1 + 1e-12):
        raise MeasureError(f"window {start:g} to {stop:g} s lies outside the record")
    inside = (time >= start) & (time <= stop)
    points = np.concatenate(([start], time[inside], [stop]))
    return points, np.interp(points, time, value)


def undershoot(time, value, edge, stop, window):
    """Deepest fall below the settled pre-edge level between edge and stop, in the value's unit."""
    time, value = _check(time, value)
    level = settled_level(time, value, edge, window)
    _, inside = _span(time, value, edge, stop)
    return level - float(np.min(inside))


def overshoot(time, value, edge, stop, window):
    """Highest rise above the settled pre-edge level between edge and stop, in the value's unit."""
    time, value = _check(time, value)
    level = settled_level(time, value, edge, window)
    _, inside = _span(time, value, edge, stop)
    return float(np.max(inside)) - level


def settling_time(time, value, edge, stop, target, band):
    """Time from edge until value stays within target +- band up to stop; None if it is outside at stop."""
    time, value = _check(time, value)
    points, inside = _span(time, value, edge, stop)
    outside = np.abs(inside - target) > band
    if outside[-1]:
        return None
    if not outside.any():
        return 0.0
    last = int(np.nonzero(outside)[0][-1])
    # Interpolate the crossing back into the band after the last excursion.
    t0, t1 = points[last], points[last + 1]
    e0, e1 = abs(inside[last] - target) - band, abs(inside[last + 1] - target) - band
    crossing = t0 if e0 == e1 else t0 + (t1 - t0) * e0 / (e0 - e1)
    return float(crossing - edge)


def swing_count(time, value, edge, stop, threshold):
    """Reversals of value between edge and stop, each a move of more than threshold against the last extreme.

    The first move away from the level at the edge is not a reversal, so a single dip that recovers counts 1.
    """
    time, value = _check(time, value)
    _, inside = _span(time, value, edge, stop)
    count = 0
    direction = 0
    high = low = extreme = inside[0]
    for sample in inside[1:]:
        if direction == 0:
            high, low = max(high, sample), min(low, sample)
            if high - sample > threshold or sample - low > threshold:
                direction = -1 if high - sample > threshold else 1
                extreme = sample
        elif (sample - extreme) * direction > 0:
            extreme = sample
        elif (extreme - sample) * direction > threshold:
            count += 1
            direction = -direction
            extreme = sample
    return count


def ramps(time, profile, fraction=0.01):
    """Steps of the profile as (start, end, direction), with +1 for a rise and -1 for a fall.

    A step starts at the last sample before the profile leaves its plateau by more than fraction
    of its span, and ends where the profile stops moving in the step's direction.
    """
    time, profile = _check(time, profile)
    span = float(np.max(profile) - np.min(profile))
    if span <= 0:
        raise MeasureError("the profile never moves")
    found = []
    plateau = profile[0]
    index = 1
    while index < profile.size:
        if abs(profile[index] - plateau) > fraction * span:
            start = index - 1
            direction = 1 if profile[index] > plateau else -1
            while index + 1 < profile.size and (profile[index + 1] - profile[index]) * direction > 0:
                index += 1
            found.append((float(time[start]), float(time[index]), direction))
            plateau = profile[index]
        index += 1
    return found


def patterns(steps, gap):
    """Steps from ramps() grouped into load patterns: a step that starts within gap of the last
    one's end joins its pattern."""
    found = []
    for step in steps:
        if found and step[0] - found[-1][-1][1] <= gap:
            found[-1].append(step)
        else:
            found.append([step])
    return found


def edges(time, profile, fraction=0.01):
    """Start times of the load profile's steps, with +1 for a rise and -1 for a fall."""
    return [(start, direction) for start, _, direction in ramps(time, profile, fraction)]
