"""Liberty library from the measurement store"""

import csv
import json
from pathlib import Path

import numpy as np

from . import alf, arcs, currents, frequency, kit, models, netlist, spec, store, tables, views

TABLE_FIELDS = tables.TABLE_FIELDS
kit_median = tables.kit_median


class LibraryError(Exception):
    pass


def measured_tables(timing, grids, arc):
    """The four tables of an arc on its final grid; a failed grid point leaves the arc out."""
    slews, loads = grids[arc.name]
    rows = timing[(timing["arc"] == arc.name) & (timing["role"] == "grid")]
    found, failed = {}, []
    for name, (edge, quantity) in TABLE_FIELDS.items():
        values = np.full((len(slews), len(loads)), np.nan)
        for _, row in rows[rows["edge"] == edge].iterrows():
            i = _position(slews, row["slew"])
            j = _position(loads, row["load"])
            if i is None or j is None:
                continue
            if row[quantity] is None or not np.isfinite(row[quantity]):
                failed.append(f"{edge} {row['slew']:g} ns {row['load']:g} pF")
            else:
                values[i, j] = row[quantity]
        if np.isnan(values).any() and not failed:
            raise LibraryError(f"{arc.name} {name}: the store lacks grid points")
        found[name] = {"index_1": list(slews), "index_2": list(loads), "values": values.tolist()}
    return found, sorted(set(failed))


def _position(axis, value):
    for index, point in enumerate(axis):
        if abs(point - value) < 1e-9:
            return index
    return None


def max_capacitance(header, arc, found):
    """Least load at which an output transition of any input slew reaches the pin's max_transition."""
    limit = tables.transition_limit(header, arc)
    loads = [tables.least_crossing(found[name]["index_2"], found[name]["values"], limit)
             for name in ("rise_transition", "fall_transition")]
    return min(loads), limit


def capacitances(frame, cell, pin, ramp):
    rows = frame[(frame["cell"] == cell) & (frame["pin"] == pin) & ((frame["ramp"] - ramp).abs() < 1e-15)]
    values = {row["edge"]: row["capacitance"] for _, row in rows.iterrows()}
    if set(values) != {"rise", "fall"} or any(value is None or not np.isfinite(value) for value in values.values()):
        return None
    return {"rise_capacitance": values["rise"], "fall_capacitance": values["fall"],
            "capacitance": (values["rise"] + values["fall"]) / 2}


def least_load(entries):
    """The entry with the least max_capacitance load, over the arcs and slews of one pin."""
    if not entries:
        raise LibraryError("no max_capacitance entry to choose from")
    return min(entries, key=lambda entry: entry["load"])


def second_ramp(frame, item, limit):
    """A pin's capacitance at its ramp against a second simulation at another ramp rate."""
    first = capacitances(frame, item.cell, item.pin, item.ramp)
    second = capacitances(frame, item.cell, item.pin, item.second_ramp)
    if first is None or second is None:
        return {"pin": f"{item.cell}.{item.pin}", "failed": True}
    entry = {"pin": f"{item.cell}.{item.pin}", "ramp_ns": item.ramp * 1e9, "second_ramp_ns": item.second_ramp * 1e9,
             "limit_pct": limit, "failed": False}
    for name in ("rise_capacitance", "fall_capacitance"):
        entry[name] = first[name]
        entry[f"{name}_second"] = second[name]
        entry[f"{name}_difference_pct"] = abs(first[name] - second[name]) / abs(second[name]) * 100
    entry["passes"] = max(entry["rise_capacitance_difference_pct"], entry["fall_capacitance_difference_pct"]) <= limit
    return entry


def assemble(root, corner_name, stored):
    """The library dict, with every arc that misses the kit median left out, and the findings, from the build's
    stored tables."""
    timing, capacitance, summary = stored.timing, stored.capacitance, stored.summary
    netlist.of_store(root, summary)
    header = kit.read_header(corner_name)
    limit = spec.timing()["kit_median_plain_pct"]
    second_limit = spec.capacitance()["second_simulation_pct"]
    grids = summary["grids"]
    findings = {"corner": corner_name, "median": [], "left_out": [], "max_capacitance": [], "failed": [],
                "capacitance": [], "offsets": summary.get("offsets", {}), "kit_tables": kit_facts(header),
                "store": {key: summary.get(key) for key in ("sample", "diodes", "netlist", "cpu_seconds", "wall_seconds",
                                                            "points", "workers", "em_points", "em_cpu_seconds",
                                                            "em_runs", "em_grids", "em_failed", "em_splits",
                                                            "em_probe_points", "em_probe_cpu_seconds")}}
    findings["store"]["skipped_stages"] = int((timing["start"] > 0).sum()) if "start" in timing else 0
    cells, candidates = {}, {}

    for arc in arcs.ARCS:
        if arc.name not in grids:
            continue
        if arc.name in summary.get("failed", {}):
            findings["failed"].append({"arc": arc.name, "points": [summary["failed"][arc.name]]})
            continue
        found, failed = measured_tables(timing, grids, arc)
        if failed:
            findings["failed"].append({"arc": arc.name, "points": failed})
            continue
        missed = []
        for name, table in found.items():
            median, errors = kit_median(header, arc, name, table)
            findings["median"].append({"arc": arc.name, "class": arc.arc_class, "table": name, "median_pct": median,
                                       "points": errors})
            if median > limit:
                missed.append({"arc": arc.name, "table": name, "median_pct": median})

        # An arc with a table past the kit median is left out whole, since a timing group that lacks one of
        # its four tables is itself a fault for OpenSTA.
        cell = cells.setdefault(arc.cell, _cell(header, arc.cell))
        if missed:
            findings["left_out"] += missed
            continue
        pin = cell["pins"][arc.pin]

        # A disable arc's transition is a current's fall, not the pad's slew, so it sets no load limit
        if arc.timing_type != arcs.DISABLE:
            load, transition = max_capacitance(header, arc, found)
            candidates.setdefault((arc.cell, arc.pin), []).append(
                {"arc": arc.name, "load": load, "max_transition": transition, "binds": "slew",
                 "kit": header.pins.get((arc.cell, arc.pin), {}).get("max_capacitance")})
        pin.setdefault("timing", []).append({"related_pin": arc.related, "timing_type": arc.timing_type,
                                             "timing_sense": arc.timing_sense, "tables": found})

    for (cell, pin), entries in candidates.items():
        least = least_load(entries)
        cells[cell]["pins"][pin]["max_capacitance"] = least["load"]
        findings["max_capacitance"].append(dict(least, pin=f"{cell}.{pin}",
                                                arcs={entry["arc"]: entry["load"] for entry in entries}))

    for item in arcs.CAPACITANCE_PINS:
        if item.second_ramp:
            findings["capacitance"].append(second_ramp(capacitance, item, second_limit))
        if item.cell in set(capacitance["cell"]):
            cells.setdefault(item.cell, _cell(header, item.cell))
            values = capacitances(capacitance, item.cell, item.pin, item.ramp)
            if values is None:
                findings["failed"].append({"arc": f"{item.cell}.{item.pin}", "points": ["pin capacitance"]})
                continue
            cells[item.cell]["pins"][item.pin].update(values)

    library = {"name": f"padrate_{corner_name}", "header": header, "cells": cells,
               "comment": f"padrate {corner_name}: every table from padrate's own ngspice runs of the kit netlist, "
                          + diode_note(summary["diodes"])}
    return library, findings


def diode_note(side):
    """What the library's comment says of the diode models its points were simulated with."""
    if side == models.KIT:
        return "with the kit's own device models, dantenna's tt included"
    bounds = spec.section("accuracy", "model_correction")
    return ("with the kit's device models but dantenna's area and perimeter diodes at tt = 0 in place of 700.9 ns, "
            "nested in the generated netlist build/netlist/sg13g2_io.sp, because the kit's value collapses ngspice's "
            "time step on hot pad edges, falling input pad edges and the slow corner; the model_correction gate holds "
            "the "
            f"correction to the kit's models within {bounds['timing_pct']:g} percent or {bounds['timing_ps']:g} ps "
            "on delays and slews at the typical corner")


def kit_facts(header):
    """What the kit's own tables hold for the arcs whose tables are not slew or load dependent measurements."""
    facts = []
    for arc in arcs.ARCS:
        tables_of = {name: header.tables.get((arc.cell, arc.pin, arc.related, arc.timing_type, name))
                     for name in kit.TABLE_NAMES}
        if None in tables_of.values():
            continue
        entry = {"arc": arc.name}
        for name, (_, _, values) in tables_of.items():
            values = np.asarray(values, dtype=float)
            entry[name] = {"largest_step_between_rows_ns": float(np.abs(np.diff(values, axis=0)).max()),
                           "spread_along_load_ns": float((values.max(axis=1) - values.min(axis=1)).max())}
        entry["transition_equals_delay"] = all(
            tables_of[f"{edge}_transition"][2] == tables_of[f"cell_{edge}"][2] for edge in ("rise", "fall"))
        facts.append(entry)
    return facts


def _cell(header, name):
    """A cell's frame from the kit: area, supplies, pins with their functions and related supplies."""
    pins = {}
    for (cell, pin), attributes in header.pins.items():
        if cell != name:
            continue
        pins[pin] = {key: attributes.get(key) for key in ("direction", "is_pad", "function", "three_state",
                                                          "related_power_pin", "related_ground_pin",
                                                          "input_voltage", "output_voltage")}
        if attributes.get("max_transition") is not None and attributes.get("direction") != "output":
            pins[pin]["max_transition"] = attributes["max_transition"]
    return {"area": header.area[name], "pg_pins": header.pg_pins[name], "pins": pins}


def write(root, corner_name):
    """Write the corner's Liberty, ALF model and short reports from the store alone, read once."""
    stored = store.read(root, corner_name)
    library, findings = assemble(root, corner_name, stored)
    reports = Path(root) / "reports" / corner_name
    reports.mkdir(parents=True, exist_ok=True)
    electromigration(root, corner_name, library, findings, reports, stored)
    path = views.write_liberty(library, Path(root) / "lib" / f"padrate_{corner_name}.lib")
    (reports / "findings.json").write_text(json.dumps(findings, indent=1, default=float))
    with open(reports / "median.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["arc", "table", "slew_ns", "load_pf", "kit_ns", "padrate_ns", "error_pct"])
        for entry in findings["median"]:
            for point in entry["points"]:
                writer.writerow([entry["arc"], entry["table"], point["slew"], point["load"], f"{point['kit']:.6g}",
                                 f"{point['padrate']:.6g}", f"{point['error_pct']:.3f}"])
    histograms(findings, reports)
    (reports / "kit_median.md").write_text(median_report(findings))
    events = stored.events
    (reports / "em_currents.md").write_text(currents.report(events, corner_name, findings["store"]))

    # a full build's events fill megabytes, so a short copy lists the currents at the corner's temperature and at each
    # vector's first, middle and last slew and load
    if not findings["store"]["sample"]:
        (reports / "em_currents_short.md").write_text(
            currents.report(events, corner_name, findings["store"], tables_at=[kit.corner(corner_name).temp],
                            spread=True))
    return path, findings


def em_left_out_lines(findings):
    """One line for each vector or cycle that padrate write left out of the ALF model, with its reason."""
    return [f"left out of the ALF model: {entry['cell']} {entry['vector']}, {entry['reason']}"
            for entry in findings["em_frequency"]["left_out"]]


def electromigration(root, corner_name, library, findings, reports, stored):
    """The output pads' em_max_toggle_rate groups in the library, the corner's ALF model and its short report; the
    vectors and cycles that the release playback found past a bound are left out of both."""
    found = frequency.evaluate(stored.events, corner_name)
    groups, temperature, liberty_errors = frequency.liberty_groups(found, kit.corner(corner_name).temp,
                                                                   release=stored.release)
    for cell, pins in groups.items():
        if cell not in library["cells"]:
            raise LibraryError(f"{cell} has electromigration limits but no cell in the library")
        for pin, group in pins.items():
            library["cells"][cell]["pins"][pin]["electromigration"] = group
    library["comment"] += (f"; em_max_toggle_rate in toggles per ns at {temperature:g} C, the higher of the "
                           "specification's electromigration temperature and the corner's, from each output's cycle "
                           "limit")
    model, left_out, alf_error = frequency.alf_model(corner_name, found, library["header"], release=stored.release)
    alf.write(model, Path(root) / "alf" / f"padrate_{corner_name}.alf")
    findings["em_frequency"] = {"liberty_temperature": temperature, "liberty_midpoint_error_pct": liberty_errors,
                                "alf_midpoint_error_pct": alf_error, "left_out": left_out}
    (reports / "em_frequency.md").write_text(frequency.report(found, groups, findings["em_frequency"], corner_name))


CLASSES = ("combinational output", "enable", "disable", "pad to p2c")


def worst_arc(entries):
    """The entry with the greatest median of a class's table."""
    if not entries:
        raise LibraryError("no arc to choose from")
    return max(entries, key=lambda entry: entry["median_pct"])


def class_medians(findings):
    """Median error by arc class and table, pooled over the class's arcs, with its worst arc."""
    unknown = sorted({entry["class"] for entry in findings["median"]} - set(CLASSES))
    if unknown:
        raise LibraryError(f"arc class {', '.join(unknown)} is not one of {', '.join(CLASSES)}")
    rows = []
    for arc_class in CLASSES:
        for name in kit.TABLE_NAMES:
            entries = [entry for entry in findings["median"] if entry["class"] == arc_class and entry["table"] == name]
            if not entries:
                continue
            errors = [point["error_pct"] for entry in entries for point in entry["points"]]
            worst = worst_arc(entries)
            rows.append({"class": arc_class, "table": name, "arcs": len(entries), "points": len(errors),
                         "median_pct": float(np.median(errors)), "worst_arc": worst["arc"],
                         "worst_median_pct": worst["median_pct"]})
    return rows


def median_report(findings):
    """A short Markdown report of the kit median by arc class and by arc."""
    limit = spec.timing()["kit_median_plain_pct"]
    stored = findings["store"]
    kind = "CI sample (padrate build --sample)" if stored["sample"] else "full build (padrate build)"
    lines = [f"# Kit median at {findings['corner']}", "",
             f"Written by `padrate write` from the store of a {kind}. Its characterisation ran {stored['points']} "
             f"timing points in {stored['cpu_seconds']} CPU seconds and {stored['wall_seconds']} s on {stored['workers']} "
             f"workers, {stored['skipped_stages']} of them started above the default gmin, with "
             f"{models.DESCRIPTIONS[stored['diodes']]}. Each figure is the median, over the kit's grid points that "
             f"lie inside padrate's table, of the relative error against the kit's sg13g2_io table. The bound is "
             f"{limit:g} percent. An arc with a table past it is left out of the library whole.", "",
             "## By arc class", "",
             "| class | table | arcs | kit points | median error (%) | worst arc | its median (%) |",
             "|---|---|---|---|---|---|---|"]
    for row in class_medians(findings):
        lines.append(f"| {row['class']} | {row['table']} | {row['arcs']} | {row['points']} | {row['median_pct']:.1f} | "
                     f"{row['worst_arc']} | {row['worst_median_pct']:.1f} |")
    lines += ["", "## By arc", "", "| arc | table | kit points | median error (%) | in the library |",
              "|---|---|---|---|---|"]
    left = {(entry["arc"], entry["table"]) for entry in findings["left_out"]}
    out = {entry["arc"] for entry in findings["left_out"]}
    for entry in findings["median"]:
        verdict = "no, past the bound" if (entry["arc"], entry["table"]) in left else ("no, arc left out" if entry["arc"] in out else "yes")
        lines.append(f"| {entry['arc']} | {entry['table']} | {len(entry['points'])} | {entry['median_pct']:.1f} | {verdict} |")

    lines += ["", "## Maximum load", "",
              "max_capacitance is the least load, over the pin's combinational and enable arcs and every input slew, at "
              "which the output transition reaches the pin's max_transition. This is the slew leg; the EM leg is not built.", "",
              "| pin | max_capacitance (pF) | binding arc | max_transition (ns) | kit (pF) |", "|---|---|---|---|---|"]
    for entry in findings["max_capacitance"]:
        kit_value = "" if entry.get("kit") is None else f"{entry['kit']:.4g}"
        lines.append(f"| {entry['pin']} | {entry['load']:.4g} | {entry['arc']} | {entry['max_transition']:g} | {kit_value} |")

    if findings["capacitance"]:
        lines += ["", "## Pad capacitance against a second ramp", "",
                  "| pin | ramp (ns) | rise (pF) | fall (pF) | second ramp (ns) | rise (pF) | fall (pF) | difference (%) |",
                  "|---|---|---|---|---|---|---|---|"]
        for entry in findings["capacitance"]:
            if entry["failed"]:
                lines.append(f"| {entry['pin']} | failed | | | | | | |")
                continue
            worst = max(entry["rise_capacitance_difference_pct"], entry["fall_capacitance_difference_pct"])
            lines.append(f"| {entry['pin']} | {entry['ramp_ns']:g} | {entry['rise_capacitance']:.4f} | "
                         f"{entry['fall_capacitance']:.4f} | {entry['second_ramp_ns']:g} | "
                         f"{entry['rise_capacitance_second']:.4f} | {entry['fall_capacitance_second']:.4f} | {worst:.2f} |")

    lines += ["", "## What the kit's tables hold", "",
              "Read from the kit's Liberty of the corner. A table whose rows barely differ does not measure the input "
              "slew, and one whose spread along the load axis is near zero does not measure the load.", "",
              "| arc | table | largest step between rows (ns) | spread along the load axis (ns) |", "|---|---|---|---|"]
    for entry in findings["kit_tables"]:
        for name in kit.TABLE_NAMES:
            facts = entry[name]
            lines.append(f"| {entry['arc']} | {name} | {facts['largest_step_between_rows_ns']:.3g} | "
                         f"{facts['spread_along_load_ns']:.3g} |")
    copies = [entry["arc"] for entry in findings["kit_tables"] if entry["transition_equals_delay"]]
    if copies:
        lines += ["", "The kit's transition tables equal its delay tables entry for entry on " + ", ".join(copies) + "."]
    return "\n".join(lines) + "\n"


def histograms(findings, folder):
    """One histogram of relative error against the kit for each arc class, its tables stacked."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plot

    for arc_class in CLASSES:
        entries = [entry for entry in findings["median"] if entry["class"] == arc_class]
        if not entries:
            continue
        series = [[point["error_pct"] for entry in entries if entry["table"] == name for point in entry["points"]]
                  for name in kit.TABLE_NAMES]
        pooled = [error for errors in series for error in errors]
        figure, axes = plot.subplots(figsize=(5.5, 3.4))
        axes.hist(series, bins=20, stacked=True, label=list(kit.TABLE_NAMES))
        axes.axvline(float(np.median(pooled)), color="black", linestyle="--",
                     label=f"median {float(np.median(pooled)):.1f} %")
        axes.set_xlabel("error against the kit's table (%)")
        axes.set_ylabel("kit grid points")
        axes.set_title(f"{arc_class} arcs at {findings['corner']}", fontsize=9)
        axes.legend(fontsize=7)
        figure.tight_layout()
        figure.savefig(folder / f"median_{arc_class.replace(' ', '_')}.png", dpi=90)
        plot.close(figure)
