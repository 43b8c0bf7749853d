"""Electromigration currents: each path's and pin's figures per event, and the report written from the store"""

import math

import pandas as pd

from . import models, spec, vectors
from .decks import em

FIGURES = ("peak", "charge", "abs_charge", "sq", "added_charge", "added_sq")

ADDED_SHARE_LIMIT = em.ADDED_SHARE_LIMIT


class CurrentError(Exception):
    pass


def at_frequency(charge, abs_charge, sq, frequency):
    """Average, absolute-average and RMS currents in A of an event that repeats at frequency in Hz."""
    if frequency <= 0:
        raise CurrentError(f"frequency {frequency:g} Hz is not positive")
    if sq < 0:
        raise CurrentError(f"squared-current integral {sq:g} is negative")
    return frequency * charge, frequency * abs_charge, math.sqrt(frequency * sq)


def compared_sources(vector):
    """Each source that the playback compares and the event grid's refinement judges, as (name, pin, figures): each
    path on its own pin with peak, charge and squared-current integral, and each pin with peak, charge, charge
    magnitude and squared-current integral."""
    found = [(f"path_{path}", vectors.PATHS[path].pin, ("peak", "charge", "sq")) for path in vector.paths()]
    return found + [(f"pin_{pin}", pin, ("peak", "charge", "abs_charge", "sq")) for pin in em.sources(vector)]


def interpolated_figures(vector, record):
    """The figures of an event that a reader of the ALF or Liberty file interpolates linearly, as the playback
    compares them: each path's peak, charge and squared-current integral on its own pin, and each pin's peak,
    charge, charge as magnitude and squared-current integral. By name, each a pair of its value (the peak's
    magnitude) and its kind of bound: peak, charge or sq. A figure that the event lacks or that is not finite raises."""
    name = f"{vector.name} at slew {record.get('slew')} ns, load {record.get('load')} pF, {record.get('temp')} C"
    if record.get("method", "failed") == "failed":
        raise CurrentError(f"{name} failed: {record.get('failure') or 'no recipe completed'}")
    found = {}
    for source, pin, figures in compared_sources(vector):
        for figure in figures:
            value = record.get(f"{pin}.{figure}")
            if value is None or not math.isfinite(float(value)):
                raise CurrentError(f"{name} holds no {pin}.{figure}")
            found[f"{source}.{figure}"] = (abs(float(value)) if figure == "peak" else float(value),
                                           "charge" if figure == "abs_charge" else figure)
    return found


def pins_of(record):
    return sorted({column.split(".")[0] for column in record.index if column.endswith(".peak")
                   and not pd.isna(record[column])})


def pin_rows(frame, frequency):
    """One row per completed event and pin, with its figures and its currents at frequency."""
    rows = []
    for _, record in frame[frame["method"] != "failed"].iterrows():
        vector = vectors.vector_named(record["vector"])
        for pin in pins_of(record):
            values = {name: float(record[f"{pin}.{name}"]) for name in FIGURES}
            average, absolute, rms = at_frequency(values["charge"], values["abs_charge"], values["sq"], frequency)
            rows.append({"vector": vector.name, "notation": vector.notation, "cell": vector.cell,
                         "slew": record["slew"], "load": record["load"], "temp": record["temp"], "pin": pin,
                         **values, "average": average, "abs_average": absolute, "rms": rms,
                         "added_share": abs(values["added_charge"]) / abs(values["charge"]) if values["charge"]
                         else 0.0})
    return pd.DataFrame(rows)


def path_rows(pins):
    """The rows of each activated path, taken on the pin that carries it alone."""
    rows = []
    for _, row in pins.iterrows():
        for name in vectors.vector_named(row["vector"]).paths():
            if vectors.PATHS[name].pin == row["pin"]:
                rows.append(dict(row, path=name))
    return pd.DataFrame(rows)


def vector_table(cells):
    """Which paths each vector of a cell activates."""
    lines = []
    for cell in cells:
        paths = vectors.CELL_PATHS[cell]
        lines += [f"### {cell}", "", "| vector | " + " | ".join(paths) + " |", "|---|" + "---|" * len(paths)]
        for vector in vectors.cell_vectors(cell):
            active = vector.paths()
            lines.append(f"| `{vector.notation}`{_sides(vector)} | "
                         + " | ".join("yes" if path in active else "" for path in paths) + " |")
        missing = vectors.unactivated(cell)
        lines += ["", f"Paths activated by none of the vectors: {', '.join(missing) if missing else 'none'}.", ""]
    return lines


def grid_lines(summary):
    """The refined event grids of a full build: each vector's axes, its events against the uniform grid's, and the
    vectors whose refinement stopped."""
    grids, failed = summary.get("em_grids") or {}, summary.get("em_failed") or {}
    if not grids and not failed:
        return []
    events = {name: len(grid["slews"]) * len(grid["loads"]) * len(grid["temps"]) for name, grid in grids.items()}
    lines = ["## Event grids", "",
             "Each vector's grid starts from the kit's slew and load index of its timing arc. Every interval's midpoint "
             "in each axis was simulated at 25 C and at the hottest temperature of the axis "
             f"({summary.get('em_probe_points', 0)} events that are not on a grid, in "
             f"{summary.get('em_probe_cpu_seconds', 0)} CPU seconds), and an interval whose midpoint missed linear "
             "interpolation by more than half its bound in any path's or pin's peak, charge or squared-current integral "
             "was divided into the fewest parts of equal ratio for which a power law through its ends and midpoint, "
             "or the parabola where the midpoint does not lie between the ends, meets half the bound (doc/method.md, "
             "The event grid). Both events of an output's cycle share "
             "the finer of their two divisions; parts lists the vector's own, interval by interval.", "",
             f"The grids hold {sum(events.values())} events against "
             f"{sum(grid['uniform_events'] for grid in grids.values())} on the uniform grid of ratio 1.4.", "",
             "| vector | slews | loads | temperatures | events | uniform grid | own slew parts | own load parts | "
             "intervals unmet |", "|---|---|---|---|---|---|---|---|---|"]
    for name, grid in grids.items():
        lines.append(f"| {name} | {len(grid['slews'])} | {len(grid['loads'])} | {len(grid['temps'])} | "
                     f"{events[name]} | {grid['uniform_events']} | {' '.join(str(part) for part in grid['slew_parts'])} "
                     f"| {' '.join(str(part) for part in grid['load_parts'])} | {len(grid['unmet'])} |")
    lines += ["", "| vector | slews (ns) | loads (pF) |", "|---|---|---|"]
    for name, grid in grids.items():
        lines.append(f"| {name} | {', '.join(f'{value:g}' for value in grid['slews'])} | "
                     f"{', '.join(f'{value:g}' for value in grid['loads'])} |")
    unmet = [item for grid in grids.values() for item in grid["unmet"]]
    if unmet:
        lines += ["", "Intervals that no division up to the limit of parts meets at half the bound, with the figure that "
                  "misses (the playback judges the grid there):", ""] + [f"- {item}" for item in unmet]
    if failed:
        lines += ["", "Vectors left out, since their grid's refinement stopped:", ""] + \
            [f"- {name}: {reason}" for name, reason in failed.items()]
    return lines + [""]


def split_lines(summary):
    """The slews and loads added to each vector's grid where a pin's peak changes sign."""
    splits = summary.get("em_splits") or {}
    if not splits:
        return []
    lines = ["## Points added where a peak changes sign", "",
             "An interval across which a pin's peak changes sign, with a magnitude above "
             f"{spec.section('accuracy', 'current')['unseen_ma']:g} mA at either end, was "
             "halved at its equal-ratio midpoint once the grid's events had run, because another "
             "mechanism sets the peak at each end (doc/method.md, The event grid). Both events of an output's cycle "
             "take the points of either.", "", "| vector | slews added (ns) | loads added (pF) |", "|---|---|---|"]
    for name, added in splits.items():
        lines.append(f"| {name} | {', '.join(f'{value:g}' for value in added['slews']) or 'none'} | "
                     f"{', '.join(f'{value:g}' for value in added['loads']) or 'none'} |")
    return lines + [""]


def middle_points(axis):
    """The first, middle and last values of an axis."""
    values = sorted(set(axis))
    return sorted({values[0], values[len(values) // 2], values[-1]})


def spread_rows(rows):
    """Each vector's rows at the first, middle and last of its own slews and loads."""
    kept = [group[group["slew"].isin(middle_points(group["slew"])) & group["load"].isin(middle_points(group["load"]))]
            for _, group in rows.groupby("vector", sort=False)]
    return pd.concat(kept) if kept else rows


def _span(values):
    low, high = values.min() * 1e9 + 0.0, values.max() * 1e9 + 0.0
    return f"{low:.4g}" if high - low <= 1e-6 * max(abs(low), abs(high), 1e-30) else f"{low:.4g} to {high:.4g}"


def static_lines(frame, model_range):
    """Each pin's static currents before and after the event, which every event's figures have taken off, by vector
    and temperature, with their range over the vector's completed events."""
    done = frame[frame["method"] != "failed"] if len(frame) else frame
    columns = [column for column in done.columns if column.endswith(".static_before")]
    if done.empty or not columns:
        return []
    lines = ["", "## Static currents", "",
             "Each pin's static current into the cell in the state before the event (the run's operating point) and "
             "in the state after it (an operating point with the inputs at their final levels), in nA. An event's "
             "charge, charge as magnitude and squared-current integral take the first off up to the input's 50 "
             "percent crossing and the second from there on (doc/method.md, Electromigration events). A range spans "
             "the vector's completed events at that temperature, whose raised-gmin pairs are extrapolated to zero "
             "gmin.", "", "| vector | temperature (C) | pin | before (nA) | after (nA) |", "|---|---|---|---|---|"]
    for (name, temp), group in done.groupby(["vector", "temp"], sort=False):
        for column in columns:
            pin = column.split(".")[0]
            before, after = group[column].dropna(), group[f"{pin}.static_after"].dropna()
            if before.empty or after.empty:
                continue
            lines.append(f"| {name} | {_temp(temp, model_range)} | {pin} | {_span(before)} | {_span(after)} |")
    return lines


def _sides(vector):
    return "".join(f", {pin} {level}" for pin, level in vector.sides)


def _temp(value, model_range):
    low, high = model_range
    return f"{value:g}" + (" (extrapolated)" if not low <= value <= high else "")


def report(frame, corner_name, summary, tables_at=None, spread=False):
    """The short report of a corner's electromigration events; the path and pin tables list the events at the
    temperatures of tables_at, every event where it is None, and with spread only at each vector's first, middle and
    last slew and load."""
    settings = spec.em()
    reference = settings["currents"]["reference_frequency_mhz"]
    model_range = settings["temperature"]["model_range_c"]
    frequency = reference * 1e6

    # an event whose extrapolated figures pass the added share's bound is left out, as the build does since
    # em.over_added_share, whichever build stored it
    if len(frame):
        reasons = [em.over_added_share(record, vectors.vector_named(record["vector"])) if record["method"] != "failed"
                   else None for record in frame.to_dict("records")]
        earlier = frame["failure"] if "failure" in frame.columns else [None] * len(frame)
        frame = frame.assign(method=["failed" if reason else method for reason, method in zip(reasons, frame["method"])],
                             failure=[reason or old for reason, old in zip(reasons, earlier)])

    # events in the order of the vector list, then by temperature, slew and load, whatever order the pool ran them in
    order = {vector.name: index for index, vector in enumerate(vectors.VECTORS)}
    if len(frame):
        frame = frame.assign(order=frame["vector"].map(order)).sort_values(["order", "temp", "slew", "load"],
                                                                          kind="stable")
    built = "CI sample (padrate build --sample)" if summary.get("sample") else "full build (padrate build)"
    lines = [f"# Electromigration currents at {corner_name}", "",
             f"Written by `padrate write` from the store of a {built}: {summary.get('em_points', 0)} events in "
             f"{summary.get('em_cpu_seconds', 0)} CPU seconds. Each event is one input edge, simulated until its "
             "window closes (doc/method.md, Electromigration events), with every pin's current taken from its own "
             f"source, the output's from its load capacitor, with {models.DESCRIPTIONS[summary['diodes']]}. "
             f"Average, absolute-average and RMS currents are given at the reference frequency of {reference:g} MHz "
             "(spec/em.toml), the event repeating at that frequency; the peak does not depend on it. Currents are "
             "into the cell. Temperatures outside the device models' stated range, "
             f"{model_range[0]:g} to {model_range[1]:g} C, are marked extrapolated.", ""]
    for run in summary.get("em_runs") or []:
        lines.append(f"- `padrate em` simulated {run['events']} of these events again at "
                     f"{', '.join(f'{temp:g}' for temp in run['temps'])} C, cells: "
                     f"{run['cells'] if isinstance(run['cells'], str) else ', '.join(run['cells'])}, in "
                     f"{run['cpu_seconds']} CPU seconds and {run['wall_seconds']} s on {run['workers']} workers.")
    if summary.get("em_runs"):
        lines.append("")
    lines += grid_lines(summary)
    lines += split_lines(summary)
    cells = sorted({vectors.vector_named(name).cell for name in frame["vector"]}) if len(frame) else []
    lines += ["## Vectors and paths", ""] + vector_table(cells)

    # completion
    lines += ["## Completion", "", "| vector | events | completed | default gmin | zero-gmin pairs (recipe, pair: count) |",
              "|---|---|---|---|---|"]
    for name, group in frame.groupby("vector", sort=False):
        done = group[group["method"] != "failed"]
        raised = done[done["method"] == "zero_gmin"].groupby(["recipe", "pair"]).size()
        text = ", ".join(f"{recipe} {pair}: {count}" for (recipe, pair), count in raised.items()) or "none"
        lines.append(f"| `{vectors.vector_named(name).notation}` {name} | {len(group)} | {len(done)} | "
                     f"{int((done['method'] == 'default').sum())} | {text} |")
    failed = frame[frame["method"] == "failed"]
    lines += ["", f"Events left out: {len(failed)}, since no recipe closed their windows or, where said, their added "
              "charge passed its bound. None is given a value."]
    lines += [f"- {row['vector']} slew {row['slew']:g} ns, load {row['load']:g} pF, {row['temp']:g} C"
              + (f": {row['failure']}" if isinstance(row.get("failure"), str) and "added past" in row["failure"] else "")
              for _, row in failed.iterrows()]

    # own capacitance of the driven output at its final rail, one small-signal run for each vector and temperature
    if "own_capacitance" in frame.columns and frame["own_capacitance"].notna().any():
        lines += ["", "## Own capacitance of the driven output", "",
                  "The output pin's capacitance at its final rail, with the driver holding it there, from the pin's "
                  "small-signal admittance at the event's temperature (doc/method.md, Electromigration events). Past the "
                  "window's end each pin takes its part to that pin's rail times the output's distance to its rail, and "
                  "the carrying supply the load and the parts to every other rail.", "",
                  "| vector | temperature (C) | own capacitance (pF) |", "|---|---|---|"]
        for (name, temp), group in frame[frame["own_capacitance"].notna()].groupby(["vector", "temp"], sort=False):
            values = group["own_capacitance"]
            text = f"{values.iloc[0]:.4f}" if values.max() - values.min() <= 1e-9 else \
                f"{values.min():.4f} to {values.max():.4f}"
            lines.append(f"| `{vectors.vector_named(name).notation}` {name} | {_temp(temp, model_range)} | {text} |")

    lines += static_lines(frame, model_range)

    pins = pin_rows(frame, frequency)
    if pins.empty:
        return "\n".join(lines + ["", "No event completed, so no current is reported."]) + "\n"

    # checks
    done = frame[frame["method"] != "failed"]
    worst_kcl, worst_load = done["kcl_share"].max(), done["load_share"].max()
    carried = pins[[row["pin"] in (vectors.vector_named(row["vector"]).pin, em.carrying(vectors.vector_named(row["vector"])))
                    for _, row in pins.iterrows()]]
    worst_added = carried.loc[carried["added_share"].idxmax()]
    lines += ["", "## Checks", "",
              "| check | worst | bound |", "|---|---|---|",
              f"| charges of all pins of an event added up, as a share of the largest | {worst_kcl * 100:.3f} % | 1 % |",
              f"| output pin's charge over the window against the load times its voltage change | "
              f"{worst_load * 100:.4f} % | 0.5 % |",
              f"| charge added past the window's end on the output and carrying pins, as a share of the pin's charge | "
              f"{worst_added['added_share'] * 100:.2f} % ({worst_added['vector']} {worst_added['pin']}) | "
              f"{ADDED_SHARE_LIMIT * 100:g} % |", ""]

    # paths
    if tables_at is not None:
        pins = pins[pins["temp"].isin(tables_at)]
        where = " at each vector's first, middle and last slew and load" if spread else ""
        lines += [f"The path and pin tables below list the events at {', '.join(f'{temp:g}' for temp in tables_at)} "
                  f"C{where}; `padrate write` lists every event in build/reports/{corner_name}/em_currents.md.", ""]
    if spread:
        pins = spread_rows(pins)
    paths = path_rows(pins)
    lines += ["## Path currents", "",
              f"Each path on the pin that carries it alone; average, absolute average and RMS at {reference:g} MHz.", "",
              "| vector | slew (ns) | load (pF) | temperature (C) | path | pin | peak (mA) | charge (pC) | "
              "charge as magnitude (pC) | squared-current integral (mA^2 ns) | average (mA) | absolute average (mA) | "
              "RMS (mA) |", "|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for _, row in paths.iterrows():
        lines.append(f"| `{row['notation']}` {row['vector']} | {row['slew']:g} | {row['load']:g} | "
                     f"{_temp(row['temp'], model_range)} | {row['path']} | {row['pin']} | {row['peak'] * 1e3:.4g} | "
                     f"{row['charge'] * 1e12:.4g} | {row['abs_charge'] * 1e12:.4g} | {row['sq'] * 1e15:.4g} | "
                     f"{row['average'] * 1e3:.4g} | {row['abs_average'] * 1e3:.4g} | {row['rms'] * 1e3:.4g} |")

    # pins
    lines += ["", "## Pin currents", "", "Every pin of every event, since the limits apply to conductors.", "",
              "| vector | slew (ns) | load (pF) | temperature (C) | pin | peak (mA) | charge (pC) | "
              "charge as magnitude (pC) | squared-current integral (mA^2 ns) | added charge (pC) |",
              "|---|---|---|---|---|---|---|---|---|---|"]
    for _, row in pins.iterrows():
        lines.append(f"| {row['vector']} | {row['slew']:g} | {row['load']:g} | {_temp(row['temp'], model_range)} | "
                     f"{row['pin']} | {row['peak'] * 1e3:.4g} | {row['charge'] * 1e12:.4g} | "
                     f"{row['abs_charge'] * 1e12:.4g} | {row['sq'] * 1e15:.4g} | {row['added_charge'] * 1e12:.3g} |")
    return "\n".join(lines) + "\n"
