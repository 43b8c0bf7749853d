"""Waveform measurements"""

import numpy as np


class MeasureError(Exception):
    pass


def crossing(time, voltage, level, rising, after=0.0):
    """Time of the first crossing of a level in one direction, linearly interpolated."""
    time, voltage = _waveform(time, voltage)
    below = voltage < level if rising else voltage > level
    for i in np.nonzero(below[:-1] & ~below[1:])[0]:
        span = voltage[i + 1] - voltage[i]
        moment = float(time[i] + (level - voltage[i]) * (time[i + 1] - time[i]) / span)
        if moment >= after:
            return moment
    return None


def _waveform(time, values):
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or time.size < 2 or time.size != values.size:
        raise MeasureError("waveform is empty or ragged")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise MeasureError("waveform is not finite")
    return time, values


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


def release(time, source, current, input_swing, before, thresholds):
    """Delay and transition of a driver's release, taken on the pad-pin current through a pull to the other rail.

    The current is taken as a share of its value at the time before, ahead of the input edge. Delay runs from the
    falling input's threshold to the share given by the output threshold, and the transition runs from the upper to
    the lower slew threshold share.
    """
    time, current = _waveform(time, current)
    start = crossing(time, source, thresholds["input"] / 100 * input_swing, rising=False)
    if start is None:
        raise MeasureError("input never crosses its threshold")
    if not time[0] <= before <= time[-1]:
        raise MeasureError(f"reference time {before:g} s lies outside the waveform")
    held = float(np.interp(before, time, current))
    if held == 0.0:
        raise MeasureError("the pad carries no current before the edge")

    share = current / held
    middle, upper, lower = (crossing(time, share, thresholds[name] / 100, rising=False, after=before)
                            for name in ("output", "upper", "lower"))
    if None in (middle, upper, lower):
        raise MeasureError("pad current does not fall through every threshold")
    return {"delay": middle - start, "transition": (lower - upper) / thresholds.get("derate", 1.0)}


def charge(time, current, start, stop):
    """Charge delivered by a current between two times, trapezoidal."""
    time, current = _waveform(time, current)
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"window {start:g} to {stop:g} s lies outside the waveform")
    inside = (time > start) & (time < stop)
    moments = np.concatenate(([start], time[inside], [stop]))
    values = np.concatenate(([np.interp(start, time, current)], current[inside], [np.interp(stop, time, current)]))
    return float(np.trapezoid(values, moments))
