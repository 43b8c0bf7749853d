"""Waveform measurements"""

import numpy as np


class MeasureError(Exception):
    pass


def crossing(time, voltage, level, rising, after=0.0):
    """Time of the first crossing of a level in one direction, linearly interpolated."""
    time = np.asarray(time, dtype=float)
    voltage = np.asarray(voltage, dtype=float)
    if time.size < 2 or time.size != voltage.size or not np.all(np.isfinite(voltage)):
        raise MeasureError("waveform is empty, ragged or not finite")

    below = voltage < level if rising else voltage > level
    hits = np.nonzero(below[:-1] & ~below[1:] & (time[1:] >= after))[0]
    if hits.size == 0:
        return None
    i = hits[0]
    span = voltage[i + 1] - voltage[i]
    return float(time[i] + (level - voltage[i]) * (time[i + 1] - time[i]) / span)


def timing(time, source, output, input_swing, output_swing, output_rising, input_rising, thresholds):
    """Delay and slew of one edge, each crossing taken against its own pin's swing.

    thresholds holds the Liberty percentages: input, output, lower and upper, for the output's edge.
    """
    start = crossing(time, source, thresholds["input"] / 100 * input_swing, input_rising)
    if start is None:
        raise MeasureError("input never crosses its threshold")

    levels = [thresholds[name] / 100 * output_swing for name in ("output", "lower", "upper")]
    middle, lower, upper = (crossing(time, output, level, output_rising) for level in levels)
    if None in (middle, lower, upper):
        raise MeasureError("output does not cross every threshold")

    first, last = (lower, upper) if output_rising else (upper, lower)
    return {"delay": middle - start, "transition": (last - first) / thresholds.get("derate", 1.0)}


def charge(time, current, start, stop):
    """Charge delivered by a current between two times, trapezoidal."""
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    inside = (time >= start) & (time <= stop)
    if inside.sum() < 2:
        raise MeasureError("too few points to integrate")
    return float(np.trapezoid(current[inside], time[inside]))
