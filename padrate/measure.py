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


# Electromigration events: each pin's current into the cell over one input event

# Share of its own peak under which a pin's current counts as decayed at the end of an event's window
DECAY_SHARE = 1e-3

# Share of the output pin's peak by which the supply that carries the load's current may differ from the output
# pin's current at the window's end. The output of a 30 mA pad settles within 2.5 ns on 2 pF, while its gate drive
# and short-circuit currents take 10 ns to decay (a rising Out30mA event at 0.02 ns, loose recipe at 1e-8 S), so by
# then the output carries nearly nothing and a share of its present current could never be met.
CARRY_MATCH = 0.01


def peak(current):
    """The value of greatest magnitude, with its sign; the first of equal magnitudes."""
    current = np.asarray(current, dtype=float)
    if current.size == 0 or not np.all(np.isfinite(current)):
        raise MeasureError("current is empty or not finite")
    return float(current[np.argmax(np.abs(current))])


# Factor on the displacement current of the output's own capacitance to a pin's rail up to which that pin's present
# current counts as displacement, which moves with the output until it settles. The own capacitance is the
# small-signal one at the final rail, and the output is within its window share of that rail when this applies.
DISPLACED_MARGIN = 2.0


def decayed(value, start, peak_value, change_peak, after=None):
    """Whether a pin's current has decayed to its static level: within DECAY_SHARE of its peak from zero, or within
    DECAY_SHARE of the peak of its change from its operating-point value before the event or, where given, from
    its operating-point value in the state after the event (after). The static current of a pin can differ between
    the states before and after an event (the leakage through the clamp that is off, and at a raised gmin the
    junctions' gmin currents, which move from one rail to the other with the pad), and it can be a large share of
    the peak of a pin that the event barely moves."""
    limit = DECAY_SHARE * abs(change_peak)
    return abs(value) <= DECAY_SHARE * abs(peak_value) or abs(value - start) <= limit or \
        (after is not None and abs(value - after) <= limit)


# Share of its last value by which a current may have stood below it since the start of its tail's fit. A current
# that fell further and came back is rising again, and a fit there would reach back across its peak.
RISE_SHARE = 0.01


def static_level(time, before, after, middle):
    """Each point's static current of a pin: its value in the state before the event up to middle, the input's 50
    percent crossing, and its value in the state after the event from there on."""
    return np.where(np.asarray(time, dtype=float) < middle, before, after)


def past_last_peak(current):
    """Whether a current, its static level taken off, decays at its end: the exponential tail's fit, from the
    latest point at twice its last magnitude, spans a stretch on which the magnitude never fell below the last one
    (by more than RISE_SHARE). A current that never stood at twice its last magnitude has no such stretch."""
    magnitude = np.abs(np.asarray(current, dtype=float))
    last = magnitude[-1]
    earlier = np.nonzero(magnitude[:-1] >= 2 * last)[0]
    if earlier.size == 0:
        return False
    return bool(magnitude[earlier[-1]:].min() >= (1 - RISE_SHARE) * last)


def window_closed(outputs, share, currents, starts, peaks, change_peaks, output_pin, carrying, afters, history,
                  displaced=None):
    """Whether an event's window may end.

    outputs holds each output's present voltage, final rail and swing by name; every one must be within share of
    its swing from its rail. currents, starts, peaks and change_peaks hold each pin's present and first values and
    its greatest magnitudes so far, of itself and of its change from the first value; afters each pin's static
    current in the state after the event; history each pin's current so far with its static level taken off, whose
    last value is the pin's own present current. A pin that has not decayed to a static level must be past its last
    peak (past_last_peak), and then: a pin but the output and the carrying supply may carry no more than
    DISPLACED_MARGIN times its displacement current, its share in displaced of the output's present current (the
    output's own capacitance to that pin's rail over the load); the carrying supply's current must be within
    CARRY_MATCH of the output's peak from the output's; and with no carrying supply the output must have
    decayed."""
    for voltage, final, swing in outputs.values():
        if abs(voltage - final) > share * swing:
            return False
    out = abs(history[output_pin][-1])
    for pin, value in currents.items():
        if decayed(value, starts[pin], peaks[pin], change_peaks[pin], afters.get(pin)):
            continue
        if pin not in (output_pin, carrying) and \
                abs(history[pin][-1]) > DISPLACED_MARGIN * (displaced or {}).get(pin, 0.0) * out:
            return False
        if carrying is None and pin == output_pin:
            return False
        if not past_last_peak(history[pin]):
            return False
    if carrying is None:
        return True
    return abs(abs(history[carrying][-1]) - out) <= CARRY_MATCH * abs(change_peaks[output_pin])


def subtracted(time, currents, befores, afters, middle):
    """Each pin's current with its static level taken off (static_level), point by point."""
    return {pin: np.asarray(current, dtype=float) - static_level(time, befores[pin], afters[pin], middle)
            for pin, current in currents.items()}


def check_window(time, currents, outputs, share, output_pin, carrying, afters, middle, displaced=None):
    """Raise unless an event's waveforms end with its window closed, as the run's stop rule requires. outputs holds
    each output's waveform, final rail and swing by name."""
    time = _waveform(time, time)[0]
    values = {pin: _waveform(time, current)[1] for pin, current in currents.items()}
    levels = {name: (float(_waveform(time, voltage)[1][-1]), final, swing)
              for name, (voltage, final, swing) in outputs.items()}
    starts = {pin: float(value[0]) for pin, value in values.items()}
    peaks = {pin: peak(value) for pin, value in values.items()}
    change_peaks = {pin: peak(value - starts[pin]) for pin, value in values.items()}
    present = {pin: float(value[-1]) for pin, value in values.items()}
    history = subtracted(time, values, starts, afters, middle)
    if not window_closed(levels, share, present, starts, peaks, change_peaks, output_pin, carrying, afters, history,
                         displaced):
        raise MeasureError(f"the event's window is still open at {time[-1]:.4g} s")


def exponential_tail(time, current):
    """The squared-current integral beyond the window's end of a current that decays exponentially there, its
    static level taken off.

    The time constant comes from the last point and the latest earlier point whose magnitude is twice the last's,
    which must lie past the current's last peak (past_last_peak).
    """
    time, current = _waveform(time, current)
    last = abs(current[-1])
    if last == 0.0:
        return 0.0, 0.0
    earlier = np.nonzero(np.abs(current[:-1]) >= 2 * last)[0]
    if earlier.size == 0:
        raise MeasureError("the current never stood at twice its last value, so no decay can be fitted")
    if not past_last_peak(current):
        raise MeasureError("the current rises again at the window's end, so its tail's fit would reach across a peak")
    index = earlier[-1]
    tau = (time[-1] - time[index]) / np.log(abs(current[index]) / last)
    if not np.isfinite(tau) or tau <= 0:
        raise MeasureError("the current does not decay at the window's end")
    return float(last * last * tau / 2), float(tau)


def _split(time, current, before, after, middle):
    """The time and the current with its static level taken off, the step between the two states put at middle as
    two points of one time, so that each state's level is taken off exactly up to middle and from it."""
    index = int(np.searchsorted(time, middle))
    if not 0 < index < len(time):
        return time, current - static_level(time, before, after, middle)
    level = float(np.interp(middle, time, current))
    moments = np.concatenate((time[:index], [middle, middle], time[index:]))
    values = np.concatenate((current[:index] - before, [level - before, level - after], current[index:] - after))
    return moments, values


def event(time, currents, output, final, external, output_pin, carrying, own, befores, afters, middle):
    """Peak, signed charge, charge as a magnitude and squared-current integral of each pin's current into the
    cell over an event's window, in A, C and A^2 s, each but the peak with the pin's static current taken off: the
    state before the event's (befores) up to middle, the input's 50 percent crossing, and the state after's
    (afters) from there on.

    The charge still to move at the window's end is added, the output's remaining distance to its rail times: the
    external load, out of the output pin; the output's own capacitance to each other pin's rail (own, by pin, in
    F), out of that pin; and the load with the own capacitance to every rail but the carrying supply's, in from
    the carrying supply. The squared-current integrals of the output, the carrying supply and every pin not yet at
    its static level get the tail of an exponential fitted to the window's end. The added parts are returned with
    each pin.
    """
    time = np.asarray(time, dtype=float)
    output = np.asarray(output, dtype=float)
    _waveform(time, output)
    if output_pin not in currents or (carrying is not None and carrying not in currents):
        raise MeasureError(f"the currents lack {output_pin if output_pin not in currents else carrying}")
    missing = [pin for pin in currents if pin not in befores or pin not in afters]
    if missing:
        raise MeasureError(f"no static current of {', '.join(missing)}")
    figures = {}
    for pin, current in currents.items():
        t, i = _waveform(time, current)
        moments, own_part = _split(t, i, befores[pin], afters[pin], middle)
        figures[pin] = {"peak": peak(i), "charge": float(np.trapezoid(own_part, moments)),
                        "abs_charge": float(np.trapezoid(np.abs(own_part), moments)),
                        "sq": float(np.trapezoid(own_part * own_part, moments)),
                        "added_charge": 0.0, "added_sq": 0.0}

    # an event that moves no load between rails, such as a release, has nothing still to move
    if carrying is None:
        return figures

    # the charge still to move as the output covers its distance to the rail: out of the output pin into its load;
    # out through each other pin, the output's own capacitance to that pin's rail times the distance; and in from
    # the carrying supply, the load's charge and that of the own capacitance to every other rail, since the share to
    # the carrying supply's own rail circulates inside the cell
    own = own or {}
    distance = final - float(output[-1])
    added = {pin: -own.get(pin, 0.0) * distance for pin in currents if pin not in (output_pin, carrying)}
    added[output_pin] = -external * distance
    added[carrying] = (external + sum(own.values()) - own.get(carrying, 0.0)) * distance
    rests = subtracted(time, currents, befores, afters, middle)
    for pin, charge in added.items():
        value, rest = np.asarray(currents[pin], dtype=float), rests[pin]
        if pin in (output_pin, carrying):
            sq = exponential_tail(time, rest)[0] if charge else 0.0
        elif decayed(float(value[-1]), float(value[0]), peak(value), peak(value - value[0]), afters[pin]):
            sq = 0.0
        else:
            sq = exponential_tail(time, rest)[0]
        item = figures[pin]
        item.update(charge=item["charge"] + charge, abs_charge=item["abs_charge"] + abs(charge), sq=item["sq"] + sq,
                    added_charge=charge, added_sq=sq)
    return figures
