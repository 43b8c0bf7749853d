"""Electromigration playback bench for signoff"""

import math
import os
import sys
from pathlib import Path

import numpy as np
import pandas as pd

from . import (alf, characterize, currents, frequency, kit, limits, models, netlist, ngspice, spec, store, tables,
               unseen, vectors)
from . import library as library_module

# Points at which a vector outside the cycles runs: the first ones, off the grid in every axis
OTHER_POINTS = 3

# Where a played-back temperature lies in its interval: a quarter in, so that a reversed axis reads another value
TEMPERATURE_SHARE = 0.25


class PlaybackError(Exception):
    pass


def midpoints(axis):
    return [(low + high) / 2 for low, high in zip(axis, axis[1:])]


def quarters(axis):
    return [low + TEMPERATURE_SHARE * (high - low) for low, high in zip(axis, axis[1:])]


def points(slews, loads, temps):
    """Points that no table saw: off the grid in every axis through every interval of each, the last ones included;
    then off the grid in slew or in load alone, at each end of the other axis; then midway in slew and load at the
    last temperature. The CI sample's one slew and one load interval and three temperature intervals give eight."""
    if min(len(slews), len(loads), len(temps)) < 2:
        raise PlaybackError("each axis needs two points for a point between them")
    middle_slews, middle_loads, quarter_temps = midpoints(slews), midpoints(loads), quarters(temps)
    found = []
    for index in range(max(len(middle_slews), len(middle_loads), len(quarter_temps))):
        found.append((middle_slews[index % len(middle_slews)], middle_loads[index % len(middle_loads)],
                      quarter_temps[index % len(quarter_temps)]))
    ends = [(slews[0], middle_loads[-1]), (slews[-1], middle_loads[0]), (middle_slews[-1], loads[0]),
            (middle_slews[0], loads[-1])]
    for index, (slew, load) in enumerate(ends):
        found.append((slew, load, quarter_temps[(index + 1) % len(quarter_temps)]))
    found.append((middle_slews[-1], middle_loads[-1], temps[-1]))
    return found


# Comparisons

def bounds():
    accuracy = spec.section("accuracy", "current")
    return {"peak": (accuracy["unseen_pct"], accuracy["unseen_ma"] * 1e-3), "charge": (accuracy["charge_pct"], 0.0),
            "sq": (accuracy["charge_pct"], 0.0), "frequency": (accuracy["frequency_pct"], 0.0)}


def ratio(written, simulated, percent, floor):
    """Error over its bound: percent of the simulated figure, or floor, the larger (tables.miss_ratio, which the
    event grid's refinement judges by too)."""
    return tables.miss_ratio(written, simulated, percent, floor)


def units_of(library):
    """The ALF model's current and frequency units in A and Hz, and its axes' units in ns, pF and C."""
    expected = {"SLEWRATE": 1e-9, "CAPACITANCE": 1e-12, "TEMPERATURE": 1.0}
    for keyword, unit in expected.items():
        if not math.isclose(library.units.get(keyword, math.nan), unit, rel_tol=1e-9):
            raise PlaybackError(f"the ALF model states {keyword} in {library.units.get(keyword)}, not {unit:g}")
    for keyword in ("CURRENT", "FREQUENCY"):
        if not library.units.get(keyword, 0) > 0:
            raise PlaybackError(f"the ALF model states no unit of {keyword}")
    return library.units["CURRENT"], library.units["FREQUENCY"]


def written_figures(model_vector, name, pin, point, reference_mhz, units):
    """A current source's peak, charge, charge as magnitude and squared-current integral from the ALF tables, in A,
    C and A^2 s."""
    amperes, hertz = units
    found = {}
    for measurement in alf.MEASUREMENTS:
        current = model_vector.currents.get(f"{name}_{measurement}")
        if current is None:
            raise PlaybackError(f"{model_vector.notation}: no {name}_{measurement}")
        if current.pin != pin:
            raise PlaybackError(f"{model_vector.notation}: {name}_{measurement} is on {current.pin}, not {pin}")
        value = current.table.at(*point) * amperes
        frequency = None if measurement == "peak" else current.frequency_mhz * hertz
        if frequency is not None and not math.isclose(frequency, reference_mhz * 1e6, rel_tol=1e-9):
            raise PlaybackError(f"{model_vector.notation}: {name}_{measurement} is written at {frequency:g} Hz, not "
                                "the reference")
        if measurement == "peak":
            found["peak"] = value
        elif measurement == "average":
            found["charge"] = value / frequency
        elif measurement == "absolute_average":
            found["abs_charge"] = value / frequency
        else:
            found["sq"] = value ** 2 / frequency
    return found


def compare_event(vector, record, model_vector, point, reference_mhz, limits_of, units):
    """Rows of one event: each path on its own pin with peak, charge and squared-current integral, each pin with
    peak, charge, charge magnitude and squared-current integral, and the vector's own frequency limit."""
    rows, limit = [], bounds()
    sources = [source for source in currents.compared_sources(vector) if f"{source[1]}.peak" in record]
    for name, pin, figures in sources:
        written = written_figures(model_vector, name, pin, point, reference_mhz, units)
        for figure in figures:
            simulated = float(record[f"{pin}.{figure}"])
            if figure == "peak":
                simulated = abs(simulated)
            kind = "charge" if figure == "abs_charge" else figure
            rows.append({"vector": vector.name, "source": name, "figure": figure, "kind": kind,
                         "written": written[figure], "simulated": simulated,
                         "ratio": ratio(written[figure], simulated, *limit[kind])})
    if model_vector.limit is not None:
        simulated = limits_of(vector, event_figures(record), point[2])
        written = model_vector.limit.at(*point) * units[1]
        rows.append({"vector": vector.name, "source": "limit", "figure": "frequency", "kind": "frequency",
                     "written": written, "simulated": simulated,
                     "ratio": ratio(written, simulated, *limit["frequency"])})
    return rows


def event_figures(record):
    """A fresh event's pin figures by name, as 'pad.charge'."""
    return {key: float(value) for key, value in record.items() if isinstance(key, str) and "." in key
            and key.split(".")[-1] in frequency.FIGURES}


def fresh_limit(conductors, events, temp):
    """Highest frequency in Hz at which fresh events, (vector, figures) each, repeat together at temp."""
    return float(frequency.highest_frequency(conductors, events, limits.black_factor(temp))[0])


def not_falling(library):
    """Frequency tables of the ALF model that do not fall as temperature rises, by cell and vector."""
    found = []
    for cell in library.cells.values():
        for vector in cell.vectors.values():
            if vector.limit is None:
                continue
            axes = [axis for axis, _, _ in vector.limit.axes]
            if "TEMPERATURE" not in axes:
                found.append((cell.name, vector.notation, "no temperature axis"))
                continue
            number = axes.index("TEMPERATURE")
            temps = vector.limit.axes[number][2]
            values = np.moveaxis(vector.limit.values, number, -1)
            if temps[0] > temps[-1]:
                values = values[..., ::-1]
            if not frequency.falls_with_temperature(values):
                found.append((cell.name, vector.notation, "rises with temperature"))
    return found


# Runs

def cell_tasks(cell, model_cell, written, grid_of):
    """The playback events of a cell: both events of each cycle at every point, every other vector at the first
    points."""
    tasks = []
    cycle_names = {vector.name for cycle in frequency.cycles(cell) for vector in cycle}
    for vector in vectors.cell_vectors(cell):
        notation = frequency.alf_notation(vector)
        if notation not in model_cell.vectors:
            continue
        grid = grid_of(vector)
        chosen = points(*grid)
        if vector.name not in cycle_names:
            chosen = chosen[:OTHER_POINTS]
        tasks += [event_task(vector, written, point, number) for number, point in enumerate(chosen)]
    return tasks


def event_task(vector, written, point, number):
    """A playback event at point (slew, load, temperature), its load less the pad's written capacitance where OpenSTA
    adds it, from the default gmin with the recipes in reverse order."""
    slew, load, temp = point
    external = unseen.external_load(written, vectors.timing_arc(vector), vectors.output_edge(vector), load)
    return {"kind": "em", "vector": vector.name, "slew": slew, "load": load, "temp": temp, "external": external,
            "start": 0, "recipes": ",".join(reversed(list(ngspice.RECIPES))), "exclude": "", "point": number}


def axes_of(model_vector):
    """The slews, loads and temperatures of a vector's current tables."""
    tables = [current.table for current in model_vector.currents.values()]
    if not tables:
        raise PlaybackError(f"{model_vector.notation} has no current table")
    axes = [list(values) for _, _, values in tables[0].axes]
    if any([list(values) for _, _, values in table.axes] != axes for table in tables):
        raise PlaybackError(f"{model_vector.notation}: its current tables lie on different axes")
    return [sorted(axis) for axis in axes]


def report(frame, cycles, corner_name, failures, falling, sample):
    built = "a CI sample (padrate build --sample)" if sample else "a full build (padrate build)"
    lines = [f"# Electromigration playback at {corner_name}", "",
             "Written by the bench `playback` (`python3 -m padrate.playback`), which `signoff run "
             f"signoff/padrate.toml` runs on the ALF model of {built} in build/alf. Each event is simulated again "
             "with signoff's header and netlist at a point that no table saw, midway between written slews or loads, "
             "and a quarter into a temperature interval or at the last temperature, and its figures are compared with the ALF tables "
             "interpolated there. Peak current is judged on each path's own pin and on every pin within 5 percent or "
             "0.05 mA, charge "
             "and squared-current integral within 5 percent on every path and pin, and the frequency limit, "
             "evaluated from the fresh charges, within 5 percent. A ratio is the error over its bound.", "",
             "| cell | vector | figure | points | worst ratio |", "|---|---|---|---|---|"]
    if not frame.empty:
        for (cell, vector, figure), group in frame.groupby(["cell", "vector", "kind"], sort=False):
            lines.append(f"| {cell} | {vector} | {figure} | {group['point'].nunique()} | {group['ratio'].max():.3f} |")
    if not cycles.empty:
        lines += ["", "| cell | cycle | points | worst ratio |", "|---|---|---|---|"]
        for (cell, cycle), group in cycles.groupby(["cell", "cycle"], sort=False):
            lines.append(f"| {cell} | {cycle} | {len(group)} | {group['ratio'].max():.3f} |")
    lines += ["", f"Frequency tables that do not fall as temperature rises: {len(falling)}."]
    lines += [f"- {cell} {vector}: {reason}" for cell, vector, reason in falling]
    lines += ["", f"Events that failed every recipe: {len(failures)}."]
    lines += [f"- {label}" for label in failures]
    return "\n".join(lines) + "\n"


def written_views(corner_name):
    """The ALF model in build/alf read back, its units, the Liberty header in build/lib and the store's summary."""
    model_path = Path("build/alf") / f"padrate_{corner_name}.alf"
    library_path = Path("build/lib") / f"padrate_{corner_name}.lib"
    for path in (model_path, library_path):
        if not path.exists():
            raise PlaybackError(f"{path} is missing; run padrate build first")
    library = alf.read(model_path)
    _, _, stored = store.load("build", corner_name)
    return library, units_of(library), kit.read_header(corner_name, path=library_path), stored


def main():
    settings = unseen.environment()
    corner = kit.corner(settings["SIGNOFF_CORNER"])
    corner = kit.Corner(corner.name, corner.process, float(settings["SIGNOFF_VDD"]), float(settings["SIGNOFF_VDDIO"]),
                        corner.temp)
    library, units, written, stored = written_views(corner.name)
    reference = spec.em()["currents"]["reference_frequency_mhz"]
    folder = Path(settings["SIGNOFF_DIR"]) / "playback"
    folder.mkdir(parents=True, exist_ok=True)
    unseen.same_netlist(settings, stored)

    # the events of every cell of the model
    cells = [cell for cell in vectors.CELL_PATHS if cell in library.cells]
    if not cells:
        raise PlaybackError(f"{model_path} holds no cell")
    tasks = []
    for cell in cells:
        model_cell = library.cells[cell]
        tasks += cell_tasks(cell, model_cell, written,
                            lambda vector, model_cell=model_cell: axes_of(
                                model_cell.vectors[frequency.alf_notation(vector)]))
    conductors = frequency.cell_conductors(cells)

    workers = len(os.sched_getaffinity(0))
    print(f"playback bench: {len(tasks)} events of {len(cells)} cells at {corner.name} on {workers} cores", flush=True)
    pool = characterize.Pool(folder / "runs", corner.name, workers, stored["diodes"],
                             Path(settings["SIGNOFF_NETLIST"]).resolve(), Path(settings["SIGNOFF_HEADER"]).resolve())
    try:
        records = pool.run(tasks)
    finally:
        pool.close()

    rows, failures, done = compare_records(records, library, conductors, reference, units)
    cycle_rows = compare_cycles(cells, library, conductors, done, units)
    falling = not_falling(library)

    # write the report
    out = Path("build/reports") / corner.name
    out.mkdir(parents=True, exist_ok=True)
    frame, cycles = pd.DataFrame(rows), pd.DataFrame(cycle_rows)
    frame.to_csv(out / "playback.csv", index=False)
    cycles.to_csv(out / "playback_cycles.csv", index=False)
    (out / "playback.md").write_text(report(frame, cycles, corner.name, failures, falling, stored["sample"]))
    return verdict(frame, cycles, failures, falling)


def compare_records(records, library, conductors, reference, units):
    """Each fresh event against the ALF tables at its point: the rows of every figure, the events that failed every
    recipe, and the completed events by vector and point number."""
    rows, failures, done = [], [], {}
    for record in records:
        vector = vectors.vector_named(record["vector"])
        label = f"{vector.name} slew {record['slew']:g} load {record['load']:g} temp {record['temp']:g}"
        if record.get("method", "failed") == "failed":
            failures.append(label)
            print(f"  {label}: no recipe completes", flush=True)
            continue
        point = (record["slew"], record["load"], record["temp"])
        model_vector = library.cells[vector.cell].vectors[frequency.alf_notation(vector)]
        found = compare_event(vector, record, model_vector, point, reference,
                              lambda vector, figures, temp: fresh_limit(conductors[vector.cell], [(vector, figures)],
                                                                         temp), units)
        for row in found:
            rows.append(dict(row, cell=vector.cell, point=record["point"], slew=point[0], load=point[1],
                             temp=point[2], method=record["method"], recipe=record["recipe"]))
        done[(vector.name, record["point"])] = record
        worst = max(found, key=lambda row: row["ratio"])
        print(f"  {label}: worst {worst['ratio']:.2f} of the bound on {worst['source']} {worst['figure']} "
              f"({record['method']}, {record['recipe']})", flush=True)
    return rows, failures, done


def compare_cycles(cells, library, conductors, done, units):
    """Each cycle's written limit against the limit from its two fresh events at the points that both completed."""
    cycle_rows = []
    for cell in cells:
        for cycle in frequency.cycles(cell):
            model_vector = library.cells[cell].vectors.get(frequency.cycle_alf_notation(cycle))
            if model_vector is None:
                continue
            numbers = sorted({number for name, number in done if name == cycle[0].name})
            for number in numbers:
                events = [done.get((vector.name, number)) for vector in cycle]
                if any(event is None for event in events):
                    continue
                point = (events[0]["slew"], events[0]["load"], events[0]["temp"])
                simulated = fresh_limit(conductors[cell], [(vector, event_figures(event))
                                                           for vector, event in zip(cycle, events)], point[2])
                written_value = model_vector.limit.at(*point) * units[1]
                value = ratio(written_value, simulated, *bounds()["frequency"])
                cycle_rows.append({"cell": cell, "cycle": model_vector.notation, "point": number, "slew": point[0],
                                   "load": point[1], "temp": point[2], "written": written_value,
                                   "simulated": simulated, "ratio": value})
                print(f"  {cell} cycle at slew {point[0]:g} load {point[1]:g} temp {point[2]:g}: written "
                      f"{written_value * 1e-6:.4g} MHz, from the fresh charges {simulated * 1e-6:.4g} MHz, "
                      f"{value:.2f} of the bound", flush=True)
    return cycle_rows


def verdict(frame, cycles, failures, falling):
    """The bench's exit status, with the worst figure of each kind printed as signoff reads it."""
    if failures:
        print(f"playback bench: {len(failures)} events failed every recipe", file=sys.stderr)
        return 1
    if frame.empty or cycles.empty:
        print("playback bench: no event or cycle was compared", file=sys.stderr)
        return 1
    for kind, worst in worst_by_kind(frame, cycles).items():
        print(f"worst {kind}: {worst.get('vector', worst.get('cycle'))} {worst.get('source', 'cycle')} at slew "
              f"{worst['slew']:g} load {worst['load']:g} temp {worst['temp']:g}")
        print(f"{kind}_worst_ratio = {worst['ratio']:.4f}")
    print(f"limits_not_falling = {len(falling)}")
    return 0


# The release check's playback: points that neither a grid point nor a probe saw, at temperatures between the axis's

# Temperatures of the release playback: a quarter into the 25 to 85 C interval, midway between 85 and 105 C, and a
# quarter into the last interval, 125 to 150 C
RELEASE_TEMPS = (40.0, 95.0, 131.25)

# Points a vector at each of them, and the seed of their draw
RELEASE_POINTS = 10
RELEASE_SEED = 20261221

# Share of an interval kept clear at each end, so that a drawn point lies off the grid
RELEASE_MARGIN = 0.1


def release_points(slews, loads, generator, count=RELEASE_POINTS):
    """count points off the grid in both axes, in intervals drawn by generator, at a drawn share of each between
    RELEASE_MARGIN and 1 - RELEASE_MARGIN: the first in the last slew interval, the second in the last load
    interval, the rest in any."""
    if min(len(slews), len(loads)) < 2:
        raise PlaybackError("each axis needs two points for a point between them")
    found = []
    for number in range(count):
        i = len(slews) - 2 if number == 0 else int(generator.integers(len(slews) - 1))
        j = len(loads) - 2 if number == 1 else int(generator.integers(len(loads) - 1))
        u, v = generator.uniform(RELEASE_MARGIN, 1 - RELEASE_MARGIN, size=2)
        found.append((float(slews[i] + u * (slews[i + 1] - slews[i])), float(loads[j] + v * (loads[j + 1] - loads[j]))))
    return found


def release_tasks(library, written, generator):
    """The release playback's events of every cell of the model: the same points for both events of a cycle."""
    tasks = []
    for cell in [cell for cell in vectors.CELL_PATHS if cell in library.cells]:
        model_cell = library.cells[cell]
        drawn = {}
        cycle_of = {vector.name: cycle[0].name for cycle in frequency.cycles(cell) for vector in cycle}
        for vector in vectors.cell_vectors(cell):
            notation = frequency.alf_notation(vector)
            if notation not in model_cell.vectors:
                continue
            slews, loads, _ = axes_of(model_cell.vectors[notation])
            key = cycle_of.get(vector.name, vector.name)
            if key not in drawn:
                drawn[key] = [(slew, load, temp) for temp in RELEASE_TEMPS
                              for slew, load in release_points(slews, loads, generator)]
            tasks += [event_task(vector, written, point, number) for number, point in enumerate(drawn[key])]
    return tasks


def release(workers=None):
    """The release check's playback of a full build in build/, by padrate's own models and netlist: RELEASE_POINTS
    points a vector at each of RELEASE_TEMPS, against the ALF model. Writes build/reports/CORNER/playback_release.md,
    stores the vectors and cycles past a bound, and writes the Liberty and ALF model again without them."""
    corner_name = "typ_1p2V_3p3V_25C"

    judge_anew("build", corner_name)
    library, units, written, stored = written_views(corner_name)
    if stored.get("sample"):
        raise PlaybackError("build/ holds the CI sample; the release check judges a full build (padrate build)")
    path = netlist.write(Path("build").resolve(), stored["diodes"])
    netlist.of_store("build", stored)
    tasks = release_tasks(library, written, np.random.default_rng(RELEASE_SEED))
    cells = [cell for cell in vectors.CELL_PATHS if cell in library.cells]
    conductors = frequency.cell_conductors(cells)
    workers = workers or len(os.sched_getaffinity(0))
    print(f"release playback: {len(tasks)} events of {len(cells)} cells at {', '.join(f'{t:g}' for t in RELEASE_TEMPS)} "
          f"C on {workers} workers", flush=True)
    pool = characterize.Pool(Path("build/runs/playback_release").resolve(), corner_name, workers, stored["diodes"],
                             path)
    try:
        records = pool.run(tasks)
    finally:
        pool.close()
    reference = spec.em()["currents"]["reference_frequency_mhz"]
    rows, failures, done = compare_records(records, library, conductors, reference, units)
    cycle_rows = compare_cycles(cells, library, conductors, done, units)
    frame, cycles = pd.DataFrame(rows), pd.DataFrame(cycle_rows)
    failed = [record for record in records if record.get("method", "failed") == "failed"]
    left_out = release_misses(frame, cycles, failed)
    out = Path("build/reports") / corner_name
    out.mkdir(parents=True, exist_ok=True)
    frame.to_csv(out / "playback_release.csv", index=False)
    cycles.to_csv(out / "playback_release_cycles.csv", index=False)
    (out / "playback_release.md").write_text(release_report(frame, cycles, corner_name, failures, len(tasks),
                                                            left_out))
    status = verdict(frame, cycles, failures, [])

    # the misses leave the written views until a build passes
    store.write_release("build", corner_name, left_out)
    written_path, findings = library_module.write("build", corner_name)
    print(f"wrote {written_path} and its ALF model", flush=True)
    for line in library_module.em_left_out_lines(findings):
        print(line, flush=True)
    if left_out:
        print(f"release playback: {len(left_out)} vectors or cycles miss a bound or failed", file=sys.stderr)
        return 1
    return status


def judge_anew(root, corner_name):
    """Drop an earlier verdict of the release playback, whichever event table it judged, and write the views again
    without it, so that every vector is written and judged again; False where there was none."""
    if not store.drop_release(root, corner_name):
        return False
    library_module.write(root, corner_name)
    return True


def _worst(group):
    """The row of greatest finite ratio, or the first where none is finite, and its ratio as text."""
    finite = group[np.isfinite(group["ratio"])]
    worst = finite.loc[finite["ratio"].idxmax()] if not finite.empty else group.iloc[0]
    return worst, f"{worst['ratio']:.2f} of the bound" if np.isfinite(worst["ratio"]) else "no value"


def release_misses(frame, cycles, failed):
    """The vectors and cycles that the release playback leaves out, {name: reason}: each event vector with a figure
    past its bound, or without a value, or with an event that failed every recipe, and each cycle (by its cell and
    notation) whose limit misses. The reason names the worst figure, and a vector's reason its failed events."""
    left_out = {}
    if not frame.empty:
        past = frame[~(frame["ratio"] <= 1)]
        for vector, group in past.groupby("vector", sort=True):
            worst, value = _worst(group)
            left_out[vector] = (f"{len(group)} figures past the bound, the worst {worst['source']} {worst['figure']} at "
                                f"{value} at slew {worst['slew']:.4g} ns, load {worst['load']:.4g} pF, "
                                f"{worst['temp']:g} C")
    for vector in sorted({record["vector"] for record in failed}):
        points = [f"slew {record['slew']:.4g} ns, load {record['load']:.4g} pF, {record['temp']:g} C"
                  for record in failed if record["vector"] == vector]
        text = f"{len(points)} events failed every recipe, the first at {points[0]}"
        left_out[vector] = f"{left_out[vector]}; {text}" if vector in left_out else text
    if not cycles.empty:
        past = cycles[~(cycles["ratio"] <= 1)]
        for (cell, cycle), group in past.groupby(["cell", "cycle"], sort=True):
            worst, value = _worst(group)
            left_out[f"{cell} {cycle}"] = (f"{len(group)} points past the bound, the worst limit at {value} at slew "
                                           f"{worst['slew']:.4g} ns, load {worst['load']:.4g} pF, {worst['temp']:g} C")
    return left_out


def release_report(frame, cycles, corner_name, failures, count, left_out):
    lines = [f"# Release playback at {corner_name}", "",
             "Written by `python3 -m padrate.playback --release` on the full build in build/. Each event is simulated "
             f"again by padrate's own models and netlist at {RELEASE_POINTS} points a vector at each of "
             f"{', '.join(f'{temp:g}' for temp in RELEASE_TEMPS)} C, off the grid in both axes, drawn with the fixed "
             f"seed {RELEASE_SEED}, the last slew and the last load interval among them, and the events of a cycle at "
             "the same points. Its figures are compared with the ALF tables interpolated there, on the bounds of the "
             "bench `playback`. A ratio is the error over its bound.", "",
             f"{count} events, {len(failures)} of them failed every recipe.", "",
             "| cell | vector | figure | points | worst ratio | at slew (ns), load (pF), temperature (C) | source |",
             "|---|---|---|---|---|---|---|"]
    if not frame.empty:
        for (cell, vector, figure), group in frame.groupby(["cell", "vector", "kind"], sort=False):
            worst = group.loc[group["ratio"].idxmax()]
            lines.append(f"| {cell} | {vector} | {figure} | {len(group[['point', 'temp']].drop_duplicates())} | "
                         f"{worst['ratio']:.3f} | {worst['slew']:.4g}, {worst['load']:.4g}, {worst['temp']:g} | "
                         f"{worst['source']} |")
    if not cycles.empty:
        lines += ["", "| cell | cycle | points | worst ratio | at slew (ns), load (pF), temperature (C) |",
                  "|---|---|---|---|---|"]
        for (cell, cycle), group in cycles.groupby(["cell", "cycle"], sort=False):
            worst = group.loc[group["ratio"].idxmax()]
            lines.append(f"| {cell} | {cycle} | {len(group)} | {worst['ratio']:.3f} | {worst['slew']:.4g}, "
                         f"{worst['load']:.4g}, {worst['temp']:g} |")
    misses = frame[frame["ratio"] > 1] if not frame.empty else frame
    lines += ["", f"Figures past their bound: {len(misses)}."]
    if len(misses):
        for (vector, source, figure), group in misses.groupby(["vector", "source", "figure"], sort=False):
            worst = group.loc[group["ratio"].idxmax()]
            lines.append(f"- {vector} {source} {figure}: {len(group)} points, worst {worst['ratio']:.2f} of the bound at "
                         f"slew {worst['slew']:.4g} ns, load {worst['load']:.4g} pF, {worst['temp']:g} C")
    lines += ["", f"Events that failed every recipe: {len(failures)}."] + [f"- {label}" for label in failures]
    lines += ["", f"Vectors and cycles left out of build/lib and build/alf by this playback: {len(left_out)}."]
    lines += [f"- {name}: {reason}" for name, reason in left_out.items()]
    return "\n".join(lines) + "\n"


def worst_by_kind(frame, cycles):
    """The row of greatest ratio of each kind of figure, the cycles' limits counted as frequency; a kind with no row
    stops the bench."""
    found = {}
    for kind in ("peak", "charge", "sq", "frequency"):
        rows = frame[frame["kind"] == kind].to_dict("records")
        if kind == "frequency":
            rows += cycles.to_dict("records")
        if not rows:
            raise PlaybackError(f"no {kind} was compared")
        found[kind] = max(rows, key=lambda row: row["ratio"])
    return found


if __name__ == "__main__":
    try:
        sys.exit(spec.run(release if sys.argv[1:] == ["--release"] else main, "playback bench"))
    except (PlaybackError, alf.AlfError, FileNotFoundError, kit.KitError, models.ModelError, store.StoreError,
            unseen.BenchError) as error:
        print(f"playback bench: {error}", file=sys.stderr)
        sys.exit(1)
