"""Liberty library from the measurement store"""

import csv
import json
from pathlib import Path

import numpy as np

from . import build, characterize, kit, tables, views

TABLE_FIELDS = {"cell_rise": ("rise", "delay"), "cell_fall": ("fall", "delay"),
                "rise_transition": ("rise", "transition"), "fall_transition": ("fall", "transition")}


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


def kit_median(header, arc, name, table):
    """Median relative error of a table against the kit's own at the kit's grid points inside it."""
    index_1, index_2, values = header.tables[(arc.cell, arc.pin, arc.related, arc.timing_type, name)]
    errors = []
    for i, slew in enumerate(index_1):
        for j, load in enumerate(index_2):
            inside = table["index_1"][0] <= slew <= table["index_1"][-1] and table["index_2"][0] <= load <= table["index_2"][-1]
            if not inside:
                continue
            ours = tables.bilinear(table["index_1"], table["index_2"], table["values"], slew, load)
            errors.append({"slew": slew, "load": load, "kit": values[i][j], "padrate": ours,
                           "error_pct": abs(ours - values[i][j]) / abs(values[i][j]) * 100})
    if not errors:
        raise LibraryError(f"{arc.name} {name}: no kit grid point lies inside the table")
    return float(np.median([error["error_pct"] for error in errors])), errors


def max_capacitance(header, arc, found):
    """Least load at which an output transition of any input slew reaches the pin's max_transition."""
    limit = build.transition_limit(header, arc)
    loads = [tables.least_crossing(found[name]["index_2"], found[name]["values"], limit)
             for name in ("rise_transition", "fall_transition")]
    return min(loads), limit


def capacitances(frame, cell, pin):
    rows = frame[(frame["cell"] == cell) & (frame["pin"] == pin)]
    values = {row["edge"]: row["capacitance"] for _, row in rows.iterrows()}
    if set(values) != {"rise", "fall"} or any(value is None or not np.isfinite(value) for value in values.values()):
        return None
    return {"rise_capacitance": values["rise"], "fall_capacitance": values["fall"],
            "capacitance": (values["rise"] + values["fall"]) / 2}


def assemble(root, corner_name):
    """The library dict, with every arc class that misses the kit median left out, and the findings."""
    timing, capacitance, summary = build.load_store(root, corner_name)
    header = kit.read_header(corner_name)
    limit = build.kit_accuracy()["kit_median_plain_pct"]
    grids = summary["grids"]
    findings = {"corner": corner_name, "median": [], "left_out": [], "max_capacitance": [], "failed": [],
                "store": {"sample": summary.get("sample"), "cpu_seconds": summary.get("cpu_seconds", 0)}}
    cells = {}

    for arc in characterize.ARCS:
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
            findings["median"].append({"arc": arc.name, "table": name, "median_pct": median, "points": errors})
            if median > limit:
                missed.append({"arc": arc.name, "table": name, "median_pct": median})

        # An arc with a class past the kit median is left out whole, since a timing group that lacks one of
        # its four tables is itself a fault for OpenSTA.
        cell = cells.setdefault(arc.cell, _cell(header, arc.cell))
        if missed:
            findings["left_out"] += missed
            continue
        pin = cell["pins"][arc.pin]
        load, transition = max_capacitance(header, arc, found)
        pin["max_capacitance"] = load
        findings["max_capacitance"].append({"arc": arc.name, "load": load, "max_transition": transition,
                                            "binds": "slew"})
        pin.setdefault("timing", []).append({"related_pin": arc.related, "timing_type": arc.timing_type,
                                             "timing_sense": arc.timing_sense, "tables": found})

    for item in characterize.CAPACITANCE_PINS:
        if item.cell in cells:
            values = capacitances(capacitance, item.cell, item.pin)
            if values is None:
                findings["failed"].append({"arc": f"{item.cell}.{item.pin}", "points": ["pin capacitance"]})
                continue
            cells[item.cell]["pins"][item.pin].update(values)

    library = {"name": f"padrate_{corner_name}", "header": header, "cells": cells,
               "comment": f"padrate {corner_name}: every table from padrate's own ngspice runs of the kit netlist"}
    return library, findings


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
    """Write the corner's Liberty and its short reports from the store alone."""
    library, findings = assemble(root, corner_name)
    path = views.write_liberty(library, Path(root) / "lib" / f"padrate_{corner_name}.lib")
    reports = Path(root) / "reports" / corner_name
    reports.mkdir(parents=True, exist_ok=True)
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
    return path, findings


def median_report(findings):
    """A short Markdown table of the kit median by arc class."""
    limit = build.kit_accuracy()["kit_median_plain_pct"]
    store = findings["store"]
    kind = "CI sample (padrate build --sample)" if store["sample"] else "full build (padrate build)"
    lines = [f"# Kit median at {findings['corner']}", "",
             f"Written by `padrate write` from the store of a {kind}, whose characterisation took "
             f"{store['cpu_seconds']} CPU seconds. Each figure is the median, over the kit's grid points that "
             f"lie inside padrate's table, of the relative error against the kit's sg13g2_io table. The bound is "
             f"{limit:g} percent; an arc with a class past it is left out of the library whole.", "",
             "| arc | table | kit points | median error (%) | in the library |", "|---|---|---|---|---|"]
    left = {(entry["arc"], entry["table"]) for entry in findings["left_out"]}
    out = {entry["arc"] for entry in findings["left_out"]}
    for entry in findings["median"]:
        verdict = "no, past the bound" if (entry["arc"], entry["table"]) in left else ("no, arc left out" if entry["arc"] in out else "yes")
        lines.append(f"| {entry['arc']} | {entry['table']} | {len(entry['points'])} | {entry['median_pct']:.1f} | {verdict} |")
    for entry in findings["max_capacitance"]:
        lines.append("")
        lines.append(f"max_capacitance of {entry['arc']}: {entry['load']:.4g} pF, the least load at which the output transition of any "
                     f"input slew reaches {entry['max_transition']:g} ns (the slew leg; the EM leg is not built).")
    return "\n".join(lines) + "\n"


def histograms(findings, folder):
    """One histogram of relative error against the kit for each arc class."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plot

    for entry in findings["median"]:
        errors = [point["error_pct"] for point in entry["points"]]
        figure, axes = plot.subplots(figsize=(5, 3.2))
        axes.hist(errors, bins=20, color="#4c72b0")
        axes.axvline(entry["median_pct"], color="black", linestyle="--", label=f"median {entry['median_pct']:.1f} %")
        axes.set_xlabel("error against the kit's table (%)")
        axes.set_ylabel("kit grid points")
        axes.set_title(f"{entry['arc']} {entry['table']}", fontsize=9)
        axes.legend()
        figure.tight_layout()
        figure.savefig(folder / f"median_{entry['arc']}_{entry['table']}.png", dpi=90)
        plot.close(figure)
