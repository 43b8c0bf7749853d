"""NLDM tables, grids and their interpolation"""

import bisect
import math

import numpy as np


class TableError(Exception):
    pass


# The four NLDM tables of a timing arc, each with its edge and measured quantity
TABLE_FIELDS = {"cell_rise": ("rise", "delay"), "cell_fall": ("fall", "delay"),
                "rise_transition": ("rise", "transition"), "fall_transition": ("fall", "transition")}

# Points added per axis by the crossing rule and by refinement
EXTEND_LIMIT = 6
REFINE_LIMIT = 4

# Load step when an axis is extended
EXTEND_FACTOR = 1.6


def transition_limit(header, arc):
    """The output slew at which an arc's pin reaches its limit: the pin's max_transition, or the library's default."""
    pin = header.pins.get((arc.cell, arc.pin), {})
    return pin.get("max_transition") or header.default_max_transition


def _checked(index_1, index_2, values):
    index_1 = np.asarray(index_1, dtype=float)
    index_2 = np.asarray(index_2, dtype=float)
    values = np.asarray(values, dtype=float)
    if values.shape != (index_1.size, index_2.size):
        raise TableError(f"table of shape {values.shape} does not match its indices")
    if index_1.size < 2 or index_2.size < 2:
        raise TableError("a table needs two points on each axis")
    if np.any(np.diff(index_1) <= 0) or np.any(np.diff(index_2) <= 0):
        raise TableError("table indices must rise strictly")
    if not np.all(np.isfinite(values)):
        raise TableError("table holds a value that is not finite")
    return index_1, index_2, values


def _plane(index_1, index_2, values, x, y):
    """Bilinear form of the interval pair that holds the point, or of the end pair nearest to it outside the table."""
    i = min(max(bisect.bisect_right(index_1, x) - 1, 0), index_1.size - 2)
    j = min(max(bisect.bisect_right(index_2, y) - 1, 0), index_2.size - 2)
    u = (x - index_1[i]) / (index_1[i + 1] - index_1[i])
    v = (y - index_2[j]) / (index_2[j + 1] - index_2[j])
    return float((1 - u) * (1 - v) * values[i, j] + u * (1 - v) * values[i + 1, j]
                 + (1 - u) * v * values[i, j + 1] + u * v * values[i + 1, j + 1])


def bilinear(index_1, index_2, values, x, y):
    """Bilinear interpolation inside a table; a point outside it is an error, never an extrapolation."""
    index_1, index_2, values = _checked(index_1, index_2, values)
    if not (index_1[0] <= x <= index_1[-1] and index_2[0] <= y <= index_2[-1]):
        raise TableError(f"({x:g}, {y:g}) lies outside the table")
    return _plane(index_1, index_2, values, x, y)


def sta_value(index_1, index_2, values, x, y):
    """A table's value as OpenSTA reads it: bilinear inside, and outside it the end intervals carried on in a
    straight line."""
    index_1, index_2, values = _checked(index_1, index_2, values)
    return _plane(index_1, index_2, values, x, y)


def crossing_load(loads, transitions, limit):
    """Load at which a row of transitions first reaches the limit, linear between grid points."""
    loads = np.asarray(loads, dtype=float)
    transitions = np.asarray(transitions, dtype=float)
    if loads.size != transitions.size or loads.size < 2:
        raise TableError("a crossing needs a row of at least two loads")
    if not (np.all(np.isfinite(loads)) and np.all(np.isfinite(transitions))):
        raise TableError("row holds a value that is not finite")
    if transitions[0] >= limit:
        raise TableError(f"transition {transitions[0]:.4g} ns at the first load {loads[0]:g} pF already passes {limit:g} ns")
    above = np.nonzero(transitions >= limit)[0]
    if above.size == 0:
        raise TableError(f"transition never reaches {limit:g} ns up to {loads[-1]:g} pF; no grid holds the crossing")
    k = above[0]
    share = (limit - transitions[k - 1]) / (transitions[k] - transitions[k - 1])
    return float(loads[k - 1] + share * (loads[k] - loads[k - 1]))


def least_crossing(loads, rows, limit):
    """Least load, over every input slew, at which the output transition reaches the limit."""
    found = []
    for row in rows:
        try:
            found.append(crossing_load(loads, row, limit))
        except TableError:
            if row[0] >= limit:
                raise
    if not found:
        raise TableError(f"transition never reaches {limit:g} ns up to {loads[-1]:g} pF; no grid holds the crossing")
    return min(found)


def extension(loads, rows, limit):
    """The load to add so that the grid holds the least crossing, or None when it already does."""
    if any(row[0] >= limit for row in rows):
        return round(loads[0] / 2, 6)
    if all(max(row) < limit for row in rows):
        return round(loads[-1] * EXTEND_FACTOR, 6)
    return None


def bound(value, percent, picoseconds):
    """An arc's error bound in ns: a share of the value or a fixed time, the larger."""
    return max(abs(value) * percent / 100, picoseconds / 1000)


def midpoints(axis):
    return [round((low + high) / 2, 6) for low, high in zip(axis[:-1], axis[1:])]


def misses(axis, other, lookup, percent, picoseconds, along_first):
    """Midpoints of an axis whose simulated values miss linear interpolation by more than half the bound.

    lookup(slew, load) gives the simulated values as a dict of quantities in ns.
    """
    split = []
    for low, middle, high in zip(axis[:-1], midpoints(axis), axis[1:]):
        for fixed in other:
            point = (lambda a: (a, fixed)) if along_first else (lambda a: (fixed, a))
            lower, center, upper = lookup(*point(low)), lookup(*point(middle)), lookup(*point(high))
            share = (middle - low) / (high - low)
            worse = any(abs(lower[name] + share * (upper[name] - lower[name]) - center[name])
                        > bound(center[name], percent, picoseconds) / 2 for name in center)
            if worse:
                split.append(middle)
                break
    return split


def cell_centers(index_1, index_2):
    """The point at the middle of every rectangle of a grid, the last ones included."""
    return [(x, y) for x in midpoints(index_1) for y in midpoints(index_2)]


def kit_median(header, arc, name, table):
    """Median relative error of a table against the kit's own at the kit's grid points inside it."""
    index_1, index_2, values = header.tables[(arc.cell, arc.pin, arc.related, arc.timing_type, name)]
    errors = []
    for i, slew in enumerate(index_1):
        for j, load in enumerate(index_2):
            inside = table["index_1"][0] <= slew <= table["index_1"][-1] and table["index_2"][0] <= load <= table["index_2"][-1]
            if not inside:
                continue
            ours = bilinear(table["index_1"], table["index_2"], table["values"], slew, load)
            errors.append({"slew": slew, "load": load, "kit": values[i][j], "padrate": ours,
                           "error_pct": abs(ours - values[i][j]) / abs(values[i][j]) * 100})
    if not errors:
        raise TableError(f"{arc.name} {name}: no kit grid point lies inside the table")
    return float(np.median([error["error_pct"] for error in errors])), errors


# Electromigration grids
#
# An event grid starts from the kit's index of the cell's timing arc. Each interval's midpoint is simulated, and an
# interval whose midpoint misses linear interpolation by more than EM_MISS_SHARE of its bound in any figure is divided
# once into the fewest parts of equal ratio for which a model of the figure through the interval's ends and midpoint
# meets that share: a power law a + b x^p where the midpoint lies between the ends, else the parabola through the
# three points.

# Share of a figure's bound that linear interpolation may miss at an interval's midpoint
EM_MISS_SHARE = 0.5

# Most parts into which one interval is divided. A figure that goes as 1/x over the kit's widest slew interval, a
# ratio of 5, needs 6 parts for 2.5 percent.
EM_PARTS_LIMIT = 8

# Exponents between which the power law's is sought
POWER_RANGE = (-40.0, 40.0)


def power_law(xs, fs):
    """The power law f = a + b x^p (a + b ln x at p = 0) through three points at rising x, as a function of x, or
    None where the middle value does not lie strictly between the ends'."""
    (x0, xm, x1), (f0, fm, f1) = xs, fs
    if not 0 < x0 < xm < x1:
        raise TableError(f"points {xs} are not positive and rising")
    if f1 == f0:
        return None
    share = (fm - f0) / (f1 - f0)
    if not 0 < share < 1:
        return None

    def shape(p, x):
        if abs(p) < 1e-12:
            return np.log(x / x0) / np.log(x1 / x0)
        return np.expm1(p * np.log(x / x0)) / np.expm1(p * np.log(x1 / x0))

    # the shape at the midpoint falls as p rises, from 1 towards 0
    low, high = POWER_RANGE
    for _ in range(200):
        middle = (low + high) / 2
        if shape(middle, xm) > share:
            low = middle
        else:
            high = middle
    p = (low + high) / 2
    return lambda x: f0 + (f1 - f0) * shape(p, np.asarray(x, dtype=float))


def parabola(xs, fs):
    """The parabola through three points, as a function of x."""
    coefficients = np.polyfit(np.asarray(xs, dtype=float), np.asarray(fs, dtype=float), 2)
    return lambda x: np.polyval(coefficients, np.asarray(x, dtype=float))


def miss_ratio(interpolated, value, percent, floor):
    """Error of an interpolated value over its bound: percent of the value, or floor, the larger."""
    bound = max(abs(value) * percent / 100, floor)
    if bound == 0:
        return 0.0 if interpolated == value else math.inf
    return abs(interpolated - value) / bound


def interval_parts(xs, fs, percent, floor, share=EM_MISS_SHARE, limit=EM_PARTS_LIMIT):
    """Parts of equal ratio into which an interval (x0, x1), with its arithmetic midpoint's simulated value, is
    divided for one figure: 1 where linear interpolation meets share of the bound at the midpoint, else the fewest for
    which the model through the three points meets it at every part's midpoint. Returns the parts and whether they
    meet it; limit parts are given where none up to it do."""
    x0, xm, x1 = (float(value) for value in xs)
    if not math.isclose(xm, (x0 + x1) / 2, rel_tol=1e-6):
        raise TableError(f"{xm:g} is not the midpoint of {x0:g} and {x1:g}")
    values = [float(value) for value in fs]
    if not all(math.isfinite(value) for value in values):
        raise TableError(f"values {values} are not finite")
    if miss_ratio((values[0] + values[2]) / 2, values[1], percent, floor) <= share:
        return 1, True
    model = power_law((x0, xm, x1), values) or parabola((x0, xm, x1), values)
    for parts in range(2, limit + 1):
        ends = x0 * (x1 / x0) ** (np.arange(parts + 1) / parts)
        lows, highs = ends[:-1], ends[1:]
        middles = (lows + highs) / 2
        exact, linear = model(middles), (model(lows) + model(highs)) / 2
        if all(miss_ratio(a, b, percent, floor) <= share for a, b in zip(linear, exact)):
            return parts, True
    return limit, False


def divided_axis(axis, parts):
    """An axis with interval i divided into parts[i] parts of equal ratio, each new point rounded to four digits."""
    if len(parts) != len(axis) - 1:
        raise TableError(f"{len(parts)} part counts for {len(axis) - 1} intervals")
    found = [float(axis[0])]
    for low, high, count in zip(axis, axis[1:], parts):
        found += [float(f"{low * (high / low) ** (step / count):.4g}") for step in range(1, count)] + [float(high)]
    return found
