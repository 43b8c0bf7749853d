"""NLDM tables, grids and their interpolation"""

import bisect

import numpy as np


class TableError(Exception):
    pass


# Points added per axis by the crossing rule and by refinement
EXTEND_LIMIT = 6
REFINE_LIMIT = 4

# Load step when an axis is extended
EXTEND_FACTOR = 1.6


def bilinear(index_1, index_2, values, x, y):
    """Bilinear interpolation inside a table; a point outside it is an error, never an extrapolation."""
    index_1 = np.asarray(index_1, dtype=float)
    index_2 = np.asarray(index_2, dtype=float)
    values = np.asarray(values, dtype=float)
    if values.shape != (index_1.size, index_2.size):
        raise TableError(f"table of shape {values.shape} does not match its indices")
    if np.any(np.diff(index_1) <= 0) or np.any(np.diff(index_2) <= 0):
        raise TableError("table indices must rise strictly")
    if not np.all(np.isfinite(values)):
        raise TableError("table holds a value that is not finite")
    if not (index_1[0] <= x <= index_1[-1] and index_2[0] <= y <= index_2[-1]):
        raise TableError(f"({x:g}, {y:g}) lies outside the table")

    i = min(max(bisect.bisect_right(index_1, x) - 1, 0), index_1.size - 2)
    j = min(max(bisect.bisect_right(index_2, y) - 1, 0), index_2.size - 2)
    u = (x - index_1[i]) / (index_1[i + 1] - index_1[i])
    v = (y - index_2[j]) / (index_2[j + 1] - index_2[j])
    return float((1 - u) * (1 - v) * values[i, j] + u * (1 - v) * values[i + 1, j]
                 + (1 - u) * v * values[i, j + 1] + u * v * values[i + 1, j + 1])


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
