"""Electromigration frequency limits"""

import argparse
import itertools
import sys
from dataclasses import dataclass

import numpy as np

from . import limits, spec, store, vectors
from .decks import em
from .kit import KitError
from .vectors import PATHS, RISE

# Paths that run on the pad net, with the ends of each: the pin, the NMOS drains or the PMOS drains
PAD_PATHS = {
    "charge": ("p", "pin"),
    "discharge": ("pin", "n"),
    "short_circuit_rise": ("p", "n"),
    "short_circuit_fall": ("p", "n"),
}

# Pin whose own current crosses each conductor's pin cut
CONDUCTOR_PINS = {
    "iovdd clamp rail": "iovdd", "iovdd level-shifter rail": "iovdd", "iovss clamp rail": "iovss",
    "pad, PMOS side": "pad", "pad, NMOS side": "pad", "pad between the clamps": "pad",
    "vdd": "vdd", "vss": "vss", "p2c": "p2c",
}

SIGNAL_PINS = ("pad", "p2c")

# Rounds of halving the written intervals before the table is given up
REFINE_ROUNDS = 12


class FrequencyError(KitError):
    """A frequency limit cannot be evaluated or written within its bound."""


@dataclass(frozen=True)
class Conductor:
    """A cut that current crosses: a pin's own cut carries the pin's measured current, an inner cut the paths that
    cross it."""
    cell: str
    where: str
    limit_ma: float
    pin: str = None
    paths: tuple = ()
    signal: bool = False

    @property
    def measurement(self):
        return "absolute_average" if self.signal else "average"


# Conductors

def side(span, at):
    low, high = span
    if high < at:
        return "below"
    if low > at:
        return "above"
    return "across"


def crosses(ends, at):
    """Whether a path between two spans crosses a line at height at; a span that the line passes through counts as
    crossing, since part of its current does."""
    sides = {side(span, at) for span in ends}
    return "across" in sides or len(sides) == 2


def pad_ends(pad):
    """Height spans of the pad net's pin, NMOS drains and PMOS drains."""
    net = pad.pad_net()
    pins = [pin for pin in pad.pins_named("pad") if pin.net == net]
    if not pins:
        raise FrequencyError(f"{pad.name}: no pad pin")
    return {"pin": (min(pin.box[1] for pin in pins), max(pin.box[3] for pin in pins)),
            "n": pad.extent(pad.device_contacts(net, "n")), "p": pad.extent(pad.device_contacts(net, "p"))}


def conductor_paths(cell, conductor):
    return tuple(path for path in vectors.CELL_PATHS[cell] if conductor in limits.PATH_CONDUCTORS[path])


def conductors(cell, cell_cuts, densities, ends=None):
    """Every cut of a cell's paths as a conductor. A cut of a pin's line, or of a rail where it leaves the cell, carries
    the pin's current. On the pad net a line is crossed by each path whose ends lie on both sides of it, and the
    contacts or vias of one layer and count by the paths of every pad conductor that holds them. Elsewhere a cut
    carries the paths of its rail."""
    found = {}
    for conductor, cuts in cell_cuts.conductors.items():
        on_pad = conductor.startswith("pad")
        for cut in cuts:
            limit, _ = limits.cut_limit(cut, densities)
            if cut.where.startswith(("pin line", "rail at the cell edge")):
                pin = CONDUCTOR_PINS[conductor]
                key = ("pin", pin, cut.layer, cut.widths)
                found.setdefault(key, Conductor(cell, f"{pin} pin: {cut.where} ({cut.layer})", limit, pin=pin,
                                                signal=pin in SIGNAL_PINS))
                continue
            if on_pad and cut.at is not None:
                if ends is None:
                    raise FrequencyError(f"{cell}: a line on the pad net needs the pad's ends")
                paths = tuple(path for path in vectors.CELL_PATHS[cell] if path in PAD_PATHS
                              and crosses([ends[end] for end in PAD_PATHS[path]], cut.at))
                key = ("line", cut.layer, cut.at, cut.widths)
            elif on_pad:
                key = ("pad cuts", cut.layer, cut.count)
                paths = conductor_paths(cell, conductor)
            else:
                key = ("rail", conductor, cut.layer, cut.where, cut.count, cut.widths)
                paths = conductor_paths(cell, conductor)
            if key in found:
                old = found[key]
                merged = tuple(path for path in vectors.CELL_PATHS[cell] if path in old.paths or path in paths)
                found[key] = Conductor(cell, old.where, min(old.limit_ma, limit), paths=merged, signal=old.signal)
            else:
                found[key] = Conductor(cell, f"{conductor}: {cut.where} ({cut.layer})", limit, paths=paths,
                                       signal=on_pad or conductor == "p2c")
    return [item for item in found.values() if item.pin or item.paths]


def cell_conductors(cells, kit=None):
    """The conductors of every cell, from the kit's densities and pad layouts."""
    arguments = {} if kit is None else {"kit": kit}
    densities, _, cell_cuts, _ = limits.evaluated(tuple(vectors.CELL_PATHS), **arguments)
    found = {}
    for cell in cells:
        cuts = cell_cuts[cell]
        driven = any(path in PAD_PATHS for path in vectors.CELL_PATHS[cell])
        found[cell] = conductors(cell, cuts, densities, pad_ends(cuts.pad) if driven else None)
    return found


# Charges

def event_charge(conductor, vector, figures):
    """Charge in C that one event moves through a conductor: figures holds the event's pin figures by name, as
    'pad.charge'. A pin's cut takes the pin's signed charge, or its charge as magnitude on a signal pin; an inner cut
    adds the charge of each path it carries that the event activates, taken on the path's own pin."""
    if conductor.pin:
        # a pin that the event's deck leaves open carries no current
        if conductor.pin not in em.sources(vector):
            return 0.0
        name = "abs_charge" if conductor.pin in SIGNAL_PINS else "charge"
        return _figure(figures, conductor.pin, name)
    total = 0.0
    for path in vector.paths():
        if path in conductor.paths:
            pin = PATHS[path].pin
            total += _figure(figures, pin, "abs_charge") if path in PAD_PATHS else abs(_figure(figures, pin, "charge"))
    return total


def _figure(figures, pin, name):
    key = f"{pin}.{name}"
    if key not in figures:
        raise FrequencyError(f"the event has no {key}")
    value = figures[key]
    if not np.all(np.isfinite(value)):
        raise FrequencyError(f"{key} is not a number")
    return value


def cycle_charge(conductor, events):
    """Charge in C that one pad cycle, events being (vector, figures) of both its edges, moves through a
    conductor: an average-current conductor nets its signed pin charges, every other adds magnitudes."""
    charges = [event_charge(conductor, vector, figures) for vector, figures in events]
    if conductor.pin and conductor.measurement == "average":
        return np.abs(sum(charges))
    return sum(np.abs(charge) for charge in charges)


def highest_frequency(conductor_list, events, factor):
    """The highest frequency in Hz at which events repeat together, and the conductor that sets it: the least over
    the conductors of the limit, scaled by factor, over the charge the events move through it."""
    best, binding = None, None
    for number, conductor in enumerate(conductor_list):
        charge = cycle_charge(conductor, events)
        if np.any(charge < 0):
            raise FrequencyError(f"{conductor.where}: negative charge")
        with np.errstate(divide="ignore"):
            frequency = np.where(charge > 0, conductor.limit_ma * 1e-3 * factor / np.where(charge > 0, charge, 1),
                                 np.inf)
        if best is None:
            best, binding = frequency, np.zeros(np.shape(frequency), dtype=int)
        else:
            lower = frequency < best
            binding = np.where(lower, number, binding)
            best = np.minimum(best, frequency)
    if best is None or not np.all(np.isfinite(best)):
        raise FrequencyError("no conductor carries the events' charge")
    return best, binding


def mhz(hertz):
    return np.asarray(hertz) * 1e-6


def toggle_rate(cycle_mhz):
    """Liberty's em_max_toggle_rate in toggles per ns from a cycle frequency in MHz: two toggles a cycle."""
    return 2 * np.asarray(cycle_mhz) / 1000


# Tables

def multilinear(axes, values, points):
    """Values at points (rows of one coordinate per axis) by linear interpolation in each axis; a one-point axis is
    constant along itself, and a point outside an axis stops."""
    points = np.atleast_2d(np.asarray(points, dtype=float))
    result = np.zeros(len(points))
    corners = []
    for number, axis in enumerate(axes):
        axis = np.asarray(axis, dtype=float)
        column = points[:, number]
        if len(axis) == 1:
            corners.append([(np.zeros(len(points), dtype=int), np.ones(len(points)))])
            continue
        span = axis[-1] - axis[0]
        if np.any(column < axis[0] - 1e-9 * span) or np.any(column > axis[-1] + 1e-9 * span):
            raise FrequencyError(f"a point lies outside the axis {axis[0]:g} to {axis[-1]:g}")
        upper = np.clip(np.searchsorted(axis, column, side="right"), 1, len(axis) - 1)
        share = np.clip((column - axis[upper - 1]) / (axis[upper] - axis[upper - 1]), 0.0, 1.0)
        corners.append([(upper - 1, 1 - share), (upper, share)])
    for choice in itertools.product(*corners):
        index = tuple(item[0] for item in choice)
        weight = np.prod([item[1] for item in choice], axis=0)
        result += weight * values[index]
    return result


def grid_points(axes):
    return np.array(list(itertools.product(*axes)), dtype=float)


def half_points(axes):
    """Every point whose coordinate in each axis is a written value or an interval's midpoint, at least one a
    midpoint."""
    options = []
    for axis in axes:
        axis = np.asarray(axis, dtype=float)
        middles = [((low + high) / 2, True) for low, high in zip(axis, axis[1:])]
        options.append([(value, False) for value in axis] + middles)
    points = [[value for value, _ in choice] for choice in itertools.product(*options)
              if any(middle for _, middle in choice)]
    return np.array(points, dtype=float)


def axis_misses(axes, table, exact, number, percent):
    """Intervals of one axis whose midpoint, at every written point of the other axes, reads more than percent off the
    exact value by linear interpolation."""
    axis = axes[number]
    if len(axis) < 2:
        return set()
    others = [axis_values if index != number else [None] for index, axis_values in enumerate(axes)]
    points, intervals = [], []
    for choice in itertools.product(*others):
        for interval, (low, high) in enumerate(zip(axis, axis[1:])):
            point = list(choice)
            point[number] = (low + high) / 2
            points.append(point)
            intervals.append(interval)
    points = np.array(points, dtype=float)
    error = np.abs(multilinear(axes, table, points) - exact(points)) / np.abs(exact(points)) * 100
    return {intervals[index] for index in np.nonzero(error > percent)[0]}


def written_axes(axes, exact, percent, rounds=REFINE_ROUNDS):
    """Axes from the measured ones, each interval halved where linear interpolation of the exact values along that
    axis misses them by more than a share of percent at its midpoint, until every midpoint of the whole table, cell
    centres included, is within percent; and the exact values on them. The share starts at percent over the number
    of axes, since the errors of several axes add up at a cell's centre, and halves while a centre still misses."""
    axes = [list(map(float, axis)) for axis in axes]
    share = percent / max(1, sum(len(axis) > 1 for axis in axes))

    def table_of(axes):
        return np.asarray(exact(grid_points(axes)), dtype=float).reshape(tuple(len(axis) for axis in axes))

    for _ in range(rounds):
        table = table_of(axes)
        for number in range(len(axes)):
            for _ in range(rounds):
                missed = axis_misses(axes, table, exact, number, share)
                if not missed:
                    break
                axis = axes[number]
                axes[number] = sorted(axis + [(axis[index] + axis[index + 1]) / 2 for index in missed])
                table = table_of(axes)
            if axis_misses(axes, table, exact, number, share):
                raise FrequencyError(f"axis {number + 1} still misses {share:g} percent after {rounds} halvings")
        if midpoint_error(axes, table, exact) <= percent:
            return axes, table
        share /= 2
    raise FrequencyError(f"written axes still miss {percent:g} percent after {rounds} rounds")


def midpoint_error(axes, table, exact):
    """Worst error in percent of linear interpolation at every interval's midpoint against the exact values."""
    points = half_points(axes)
    if not len(points):
        return 0.0
    read = multilinear(axes, table, points)
    truth = np.asarray(exact(points), dtype=float)
    return float(np.max(np.abs(read - truth) / np.abs(truth) * 100))


def falls_with_temperature(values, axis=-1):
    """Whether every limit falls as temperature rises along the table's last axis."""
    steps = np.diff(np.asarray(values, dtype=float), axis=axis)
    return bool(np.all(steps < 0))


# Measured grids

FIGURES = ("peak", "charge", "abs_charge", "sq")


class EventGrid:
    """A vector's measured figures on its grid of slews, loads and temperatures."""

    def __init__(self, vector, frame):
        self.vector = vector
        rows = frame[frame["vector"] == vector.name]
        done = rows[rows["method"] != "failed"]
        self.slews = sorted(float(value) for value in rows["slew"].unique())
        self.loads = sorted(float(value) for value in rows["load"].unique())
        self.temps = sorted(float(value) for value in rows["temp"].unique())
        self.axes = [self.slews, self.loads, self.temps]
        expected = len(self.slews) * len(self.loads) * len(self.temps)
        self.missing = [(row["slew"], row["load"], row["temp"]) for _, row in rows.iterrows()
                        if row["method"] == "failed"]
        if len(done) != expected and not self.missing:
            self.missing = [("grid", len(done), expected)]
        self.figures = {}
        if self.missing or rows.empty:
            return
        shape = (len(self.slews), len(self.loads), len(self.temps))
        pins = sorted({column.split(".")[0] for column in done.columns if column.endswith(".peak")
                       and done[column].notna().all()})
        index = tuple(np.searchsorted(axis, done[column].to_numpy(dtype=float))
                      for axis, column in zip(self.axes, ("slew", "load", "temp")))
        for pin in pins:
            for name in FIGURES:
                table = np.full(shape, np.nan)
                table[index] = done[f"{pin}.{name}"].to_numpy(dtype=float)
                if not np.all(np.isfinite(table)):
                    raise FrequencyError(f"{vector.name}: {pin}.{name} has gaps on its grid")
                self.figures[f"{pin}.{name}"] = table

    @property
    def complete(self):
        return bool(self.figures) and not self.missing

    def at(self, points):
        """Every figure at points (slew, load, temperature), interpolated on the measured grid."""
        return {name: multilinear(self.axes, table, points) for name, table in self.figures.items()}


def cycles(cell):
    """The cycles of a cell's outputs, pad first: for each output the rising and the falling event between rails."""
    found = []
    for pin in ("pad", "p2c"):
        events = [vector for vector in vectors.cell_vectors(cell) if vector.pin == pin
                  and vector.out in (vectors.RISE, vectors.FALL)]
        if not events:
            continue
        events.sort(key=lambda vector: vector.edge != RISE)
        if len(events) != 2:
            raise FrequencyError(f"{cell}: {len(events)} events between rails on {pin}, not a rising and a falling one")
        found.append(tuple(events))
    if not found:
        raise FrequencyError(f"{cell}: no output cycle")
    return found


class CellLimits:
    """The exact frequency limits of one cell's events and pad cycle from its measured charges."""

    def __init__(self, cell, conductor_list, frame, em=None):
        self.cell = cell
        self.conductors = conductor_list
        self.em = em or spec.em()
        self.grids = {vector.name: EventGrid(vector, frame) for vector in vectors.cell_vectors(cell)
                      if vector.name in set(frame["vector"])}
        self.cycles = cycles(cell)
        self.cycle = self.cycles[0]

    def factor(self, temps):
        return np.array([limits.black_factor(temp, self.em) for temp in np.atleast_1d(temps)])

    def highest(self, events, points):
        """Highest frequency in Hz at which the vectors of events repeat together at points (slew, load,
        temperature), and the binding conductor's number at each."""
        points = np.atleast_2d(points)
        found = [(vector, self.grids[vector.name].at(points)) for vector in events]
        return highest_frequency(self.conductors, found, self.factor(points[:, 2]))

    def event_limit(self, vector, points):
        """Highest frequency in Hz of one vector alone at points (slew, load, temperature)."""
        return self.highest([vector], points)[0]

    def limit_of(self, cycle, points):
        """Highest frequency in Hz of a cycle at points (slew, load, temperature)."""
        return self.highest(cycle, points)[0]

    def cycle_limit(self, points):
        """Highest pad-cycle frequency in Hz at points (slew, load, temperature)."""
        return self.limit_of(self.cycle, points)

    def cycle_grid(self, cycle=None):
        rise, fall = (self.grids.get(vector.name) for vector in cycle or self.cycle)
        if rise is None or fall is None or not rise.complete or not fall.complete:
            return None
        if rise.axes != fall.axes:
            raise FrequencyError(f"{self.cell}: the rising and falling events lie on different grids")
        return rise

    def liberty_table(self, temperature, percent, cycle=None):
        """Liberty's em_max_toggle_rate in toggles per ns over input slew and load at one temperature, on axes fine
        enough for percent, or None where the cycle's grid is incomplete."""
        cycle = cycle or self.cycle
        grid = self.cycle_grid(cycle)
        if grid is None:
            return None
        low, high = grid.temps[0], grid.temps[-1]
        if not low <= temperature <= high:
            raise FrequencyError(f"{self.cell}: {temperature:g} C lies outside the measured {low:g} to {high:g} C")

        def exact(points):
            points = np.atleast_2d(points)
            full = np.column_stack([points, np.full(len(points), temperature)])
            return toggle_rate(mhz(self.limit_of(cycle, full)))

        axes, table = written_axes([grid.slews, grid.loads], exact, percent)
        return {"slews": axes[0], "loads": axes[1], "values": table, "temperature": temperature,
                "midpoint_error_pct": midpoint_error(axes, table, exact)}


def frequency_table(grid, exact, percent):
    """A frequency limit in MHz on written axes over slew, load and temperature."""
    axes, table = written_axes(grid.axes, lambda points: mhz(exact(points)), percent)
    if not falls_with_temperature(table):
        raise FrequencyError(f"{grid.vector.cell}: a frequency limit does not fall as temperature rises")
    return {"slews": axes[0], "loads": axes[1], "temps": axes[2], "values": table,
            "midpoint_error_pct": midpoint_error(axes, table, lambda points: mhz(exact(points)))}


def liberty_temperature(corner_temp, em=None):
    """The temperature of Liberty's electromigration tables: the specification's or the corner's, the higher."""
    return max(float((em or spec.em())["liberty"]["em_temperature_c"]), float(corner_temp))


def alf_notation(vector):
    """The vector's ALF expression, with its side inputs as a condition."""
    return _conditioned(vector.notation, vector.sides)


def cycle_alf_notation(cycle):
    rise, fall = cycle
    return _conditioned(f"({rise.edge} {rise.related} -> {rise.out} {rise.pin} -> {fall.edge} {fall.related} -> "
                        f"{fall.out} {fall.pin})", rise.sides)


def _conditioned(expression, sides):
    if not sides:
        return expression
    condition = " && ".join(pin if level == "high" else f"!{pin}" for pin, level in sides)
    return f"({expression} && {condition})"


def vector_currents(grid, reference_mhz):
    """The current tables of one vector in mA: each activated path on its own pin, then each pin, with peak (the
    greatest magnitude, whose sign flips where an input edge's kick outgrows the rest), average, absolute-average and
    RMS, the last three at the reference frequency."""
    frequency = reference_mhz * 1e6
    measured = sorted({name.split(".")[0] for name in grid.figures})
    sources = [(f"path_{path}", PATHS[path].pin) for path in grid.vector.paths() if PATHS[path].pin in measured]
    sources += [(f"pin_{pin}", pin) for pin in measured]
    found = []
    for name, pin in sources:
        figures = {figure: grid.figures[f"{pin}.{figure}"] for figure in FIGURES}
        values = {"peak": np.abs(figures["peak"]), "average": figures["charge"] * frequency,
                  "absolute_average": figures["abs_charge"] * frequency,
                  "rms": np.sqrt(figures["sq"] * frequency)}
        for measurement, table in values.items():
            found.append({"name": name, "pin": pin, "measurement": measurement,
                          "frequency_mhz": None if measurement == "peak" else reference_mhz,
                          "slews": grid.slews, "loads": grid.loads, "temps": grid.temps, "values": table * 1e3})
    return found


EVENT_NOTE = ("frequency limit of this event repeated alone; average, absolute-average and RMS currents at their "
              "stated frequency")
CYCLE_NOTE = ("frequency limit of the whole cycle, each event once a cycle, with the charge of both events added "
              "on every conductor; a toggle rate is twice this frequency")


def cycle_name(cycle):
    """A cycle's name in the release playback's record: its cell and ALF notation."""
    return f"{cycle[0].cell} {cycle_alf_notation(cycle)}"


def released(release, vector=None, cycle=None):
    """The release playback's reason for leaving out an event vector, or a cycle by its own name or an event of it;
    None where it found no miss."""
    if vector is not None:
        return release.get(vector.name)
    for name in [cycle_name(cycle)] + [event.name for event in cycle]:
        if name in release:
            return release[name]
    return None


def cell_model(cell_limits, pins, percent, reference_mhz, release=None):
    """The ALF cell of one cell's limits: a vector per event with its currents and limit, one per output cycle, and
    the vectors left out: those whose grid is incomplete, and those that the release playback found past a bound,
    with a cycle whose event it found so."""
    release = release or {}
    vectors_found, left_out, errors = [], [], []
    for vector in vectors.cell_vectors(cell_limits.cell):
        grid = cell_limits.grids.get(vector.name)
        if grid is None or not grid.complete:
            left_out.append({"vector": vector.name,
                             "reason": f"missing {grid.missing}" if grid else "no events stored"})
            continue
        if reason := released(release, vector=vector):
            left_out.append({"vector": vector.name, "reason": f"release playback: {reason}"})
            continue
        table = frequency_table(grid, lambda points, vector=vector: cell_limits.event_limit(vector, points), percent)
        errors.append(table.pop("midpoint_error_pct"))
        vectors_found.append({"notation": alf_notation(vector), "role": "event", "note": EVENT_NOTE,
                              "slew_pin": vector.related,
                              "load_pin": vector.pin, "currents": vector_currents(grid, reference_mhz),
                              "limit": table})
    for cycle in cell_limits.cycles:
        grids = [cell_limits.grids.get(vector.name) for vector in cycle]
        if any(grid is None or not grid.complete for grid in grids):
            left_out.append({"vector": cycle_alf_notation(cycle), "reason": "missing an event of the cycle"})
            continue
        if reason := released(release, cycle=cycle):
            left_out.append({"vector": cycle_alf_notation(cycle), "reason": f"release playback: {reason}"})
            continue
        if grids[0].axes != grids[1].axes:
            raise FrequencyError(f"{cell_limits.cell}: the events of {cycle_alf_notation(cycle)} lie on two grids")
        table = frequency_table(grids[0], lambda points, cycle=cycle: cell_limits.limit_of(cycle, points), percent)
        errors.append(table.pop("midpoint_error_pct"))
        vectors_found.append({"notation": cycle_alf_notation(cycle), "role": "cycle", "note": CYCLE_NOTE,
                              "slew_pin": cycle[0].related, "load_pin": cycle[0].pin, "currents": [],
                              "limit": table})
    used = {vector["slew_pin"] for vector in vectors_found} | {vector["load_pin"] for vector in vectors_found}
    used |= {current["pin"] for vector in vectors_found for current in vector["currents"]}
    cell = {"name": cell_limits.cell, "pins": [pin for pin in pins if pin["name"] in used], "vectors": vectors_found}
    return cell, left_out, max(errors) if errors else None


def cell_pins(header, cell):
    pins = [{"name": pin, "direction": attributes["direction"], "kind": "signal"}
            for (name, pin), attributes in header.pins.items() if name == cell]
    pins += [{"name": pin, "direction": "input", "kind": "supply"} for pin, _, _ in header.pg_pins[cell]]
    return pins


def alf_model(corner_name, found, header, em=None, release=None):
    """The ALF model of a corner, the vectors left out, and the worst midpoint error of its frequency tables; release
    holds the release playback's misses."""
    em = em or spec.em()
    percent = spec.section("accuracy", "current")["table_interpolation_pct"]
    reference = em["currents"]["reference_frequency_mhz"]
    cells, left_out, errors = [], [], []
    for cell, cell_limits in found.items():
        model, missing, error = cell_model(cell_limits, cell_pins(header, cell), percent, reference, release)
        cells.append(model)
        left_out += [dict(entry, cell=cell) for entry in missing]
        if error is not None:
            errors.append(error)
    model = {"library": f"padrate_{corner_name}",
             "comment": f"padrate {corner_name}: electromigration currents and frequency limits from padrate's own "
                        "ngspice runs, written by padrate write",
             "model_range_c": list(em["temperature"]["model_range_c"]), "reference_frequency_mhz": reference,
             "cells": cells}
    return model, left_out, max(errors) if errors else None


def liberty_groups(found, corner_temp, em=None, release=None):
    """Each output's electromigration group, by cell and pin: em_max_toggle_rate of its cycle at the Liberty
    temperature, and the worst midpoint error of each table, by cell and pin. A cycle that the release playback found
    past a bound, or whose event it found so, has no group."""
    temperature = liberty_temperature(corner_temp, em)
    percent = spec.section("accuracy", "current")["table_interpolation_pct"]
    groups, errors = {}, {}
    for cell, cell_limits in found.items():
        for cycle in cell_limits.cycles:
            if released(release or {}, cycle=cycle):
                continue
            table = cell_limits.liberty_table(temperature, percent, cycle)
            if table is None:
                continue
            pin = cycle[0].pin
            errors[f"{cell}.{pin}"] = table["midpoint_error_pct"]
            when = " & ".join(side if level == "high" else f"!{side}" for side, level in cycle[0].sides) or None
            groups.setdefault(cell, {})[pin] = [{"related_pin": cycle[0].related, "when": when,
                                                 "table": {"index_1": table["slews"], "index_2": table["loads"],
                                                           "values": table["values"].tolist()}}]
    return groups, temperature, errors


def evaluate(frame, corner_name, cells=None, kit=None):
    """The frequency limits of every cell with events in a stored event table."""
    if frame.empty:
        raise FrequencyError(f"{corner_name}: no stored electromigration events")
    stored = sorted({vectors.vector_named(name).cell for name in frame["vector"]})
    cells = [cell for cell in (cells or stored) if cell in stored]
    found = cell_conductors(cells, kit)
    return {cell: CellLimits(cell, found[cell], frame) for cell in cells}


def report(found, groups, figures, corner_name):
    """build/reports/CORNER/em_frequency.md: each cell's conductors, its pad cycle's limits on the measured grid at
    the Liberty temperature, and the written tables' midpoint errors."""
    temperature = figures["liberty_temperature"]
    lines = [f"# Electromigration frequency limits at {corner_name}", "",
             "Written by `padrate write` from the stored events and the limits of reports/em_limits.md. A conductor is "
             "a cut of that report. A pin's own cut carries the pin's measured current, and an inner cut the paths "
             "that cross it, each taken on its own pin. The charge of both events of a cycle is added on every "
             "conductor (absolute charge on signal pins and the pad net, net charge on supply pins) before it is "
             "set against the conductor's limit scaled by Black's factor. The cycle's limit is the least over the "
             "conductors, and Liberty's em_max_toggle_rate is twice it in toggles per ns, here at "
             f"{temperature:g} C.", ""]
    percent = spec.section("accuracy", "current")["table_interpolation_pct"]
    worst = max(list(figures["liberty_midpoint_error_pct"].values()) + [figures["alf_midpoint_error_pct"] or 0.0])
    lines += [f"Worst error of linear interpolation at the midpoint of every written interval, against the limit "
              f"evaluated there: {worst:.3f} percent, against {percent:g}.", ""]
    for cell, cell_limits in found.items():
        lines += [f"## {cell}", "", "| conductor | limit at the reference temperature (mA) | measurement | carries |",
                  "|---|---|---|---|"]
        for conductor in cell_limits.conductors:
            carries = f"the {conductor.pin} pin's current" if conductor.pin else ", ".join(conductor.paths)
            lines.append(f"| {conductor.where} | {conductor.limit_ma:.4g} | {conductor.measurement} | {carries} |")
        lines.append("")
        for cycle in cell_limits.cycles:
            grid = cell_limits.cycle_grid(cycle)
            if grid is None:
                lines += [f"The grid of cycle {cycle_alf_notation(cycle)} is incomplete, so no limit is written.", ""]
                continue
            lines += [f"Cycle {cycle_alf_notation(cycle)} at {temperature:g} C:", "",
                      "| slew (ns) | load (pF) | cycle limit (MHz) | toggles per ns | binding conductor |",
                      "|---|---|---|---|---|"]
            points = np.array([[slew, load, temperature] for slew in grid.slews for load in grid.loads])
            limit, binding = cell_limits.highest(cycle, points)
            for point, value, number in zip(points, limit, binding):
                conductor = cell_limits.conductors[number]
                lines.append(f"| {point[0]:g} | {point[1]:g} | {mhz(value):.4g} | {toggle_rate(mhz(value)):.4g} | "
                             f"{conductor.where} |")
            lines.append("")
    if figures["left_out"]:
        lines += ["## Left out", ""]
        lines += [f"- {entry['cell']} {entry['vector']}: {entry['reason']}" for entry in figures["left_out"]]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m padrate.frequency",
                                     description="Print the cycle frequency limits of a stored build.")
    parser.add_argument("--root", default="build")
    parser.add_argument("--corner", default="typ_1p2V_3p3V_25C")
    arguments = parser.parse_args(argv)
    try:
        found = evaluate(store.load_em(arguments.root, arguments.corner), arguments.corner)
        for cell, cell_limits in found.items():
            for cycle in cell_limits.cycles:
                grid = cell_limits.cycle_grid(cycle)
                if grid is None:
                    print(f"{cell} {cycle[0].pin}: incomplete cycle grid")
                    continue
                for point in grid_points(grid.axes):
                    limit, binding = cell_limits.highest(cycle, point)
                    rate = toggle_rate(mhz(limit))[0]
                    where = cell_limits.conductors[binding[0]].where
                    print(f"{cell} {cycle[0].pin} slew {point[0]:g} load {point[1]:g} temp {point[2]:g}: {rate:.4g} "
                          f"toggles/ns ({where})")
    except (KitError, spec.SpecError, store.StoreError, FileNotFoundError) as error:
        print(f"padrate: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(spec.run(main, "padrate"))
