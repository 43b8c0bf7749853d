"""Recipe completion survey on the grid corners"""

import ast
import concurrent.futures
import io
import json
import os
import sys
import threading
import time
from collections import Counter, defaultdict
from pathlib import Path

from . import arcs, build, characterize, kit, models, ngspice, spec, store

# Agreement asked of two recipes that both complete
AGREEMENT_PCT = 0.5

RAISED_GMINS = sorted({gmin for pair in ngspice.GMIN_PAIRS for gmin in pair})

# Records of the latest survey of each side of diode models, kept point by point
RECORDS = {models.CORRECTED: Path("build/runs/survey/records.json"),
           models.KIT: Path("build/runs/survey/records_kit.json")}

# Header rows by which a merge finds the report's tables
RUNS_HEADER = ("run", "command", "wall time (s)", "arcs")
COUNTS_HEADER = ("arc", "edge", "recipe", "gmin (S)", "completed")
POINTS_HEADER = ("arc", "edge", "slew (ns)", "load (pF)", "completed runs")
OFFSETS_HEADER = ("arc", "edge", "pad capacitance (pF)")
DISAGREEMENTS_HEADER = ("arc", "edge", "slew (ns)", "load (pF)", "gmin (S)", "figure", "spread (%)")
EXTRAPOLATION_HEADER = ("arc", "comparisons", "worst (ps)", "figure", "edge", "slew (ns)", "load (pF)", "recipe",
                        "pair (S)", "share of a fifth of the bound")
STORES_HEADER = ("store", "diode models", "build", "timing points")
LADDER_HEADER = ("store", "arc", "edge", "points", "default gmin", "ladder", "ladder pairs (S)", "failed")

# How a build made a timing point, as its store records it
METHODS = ("default", "zero_gmin", "failed")
PAIR_NAMES = [f"{low:g}/{high:g}" for low, high in ngspice.GMIN_PAIRS]


class SurveyError(Exception):
    """A report to merge into or a store to count that the survey cannot use."""


def side_statement(side):
    return f"Every run loaded the kit's device models of the corner with {models.DESCRIPTIONS[side]}."


def side_of(text):
    """The diode models that a report's first paragraph says its runs loaded, or None where it names none."""
    paragraphs = [block.strip() for block in text.split("\n\n") if block.strip()]
    first = next((block for block in paragraphs if not block.startswith("#")), "")
    found = [side for side in models.SIDES if side_statement(side) in first]
    return found[0] if len(found) == 1 else None


def corners_of(header, arc):
    slews, loads = build.base_grid(header, arc, sample=False)
    return [(slew, load) for slew in (slews[0], slews[-1]) for load in (loads[0], loads[-1])]


def select_arcs(names=(), cells=()):
    """The arcs named, and every arc of the cells named; all arcs when neither is given."""
    unknown = [name for name in names if name not in {arc.name for arc in arcs.ARCS}]
    unknown += [cell for cell in cells if cell not in arcs.BUILT_CELLS]
    if unknown:
        raise SystemExit(f"not a built arc or cell: {', '.join(unknown)}")
    if not names and not cells:
        return list(arcs.ARCS)
    return [arc for arc in arcs.ARCS if arc.name in names or arc.cell in cells]


def capacitance_tasks(selected):
    """The pad capacitance runs whose values come off the loads of the selected arcs."""
    pins = {arcs.loaded_pin(arc.cell, arc.pin) for arc in selected} - {None}
    return [task for task in build.capacitance_tasks()
            if any((task["cell"], task["pin"], task["ramp"]) == (pin.cell, pin.pin, pin.ramp) for pin in pins)]


def survey_tasks(header, selected, offsets):
    """Every grid corner and edge of the selected arcs, with the capacitor that stands for each table load."""
    tasks = []
    for arc in selected:
        if arcs.loaded_pin(arc.cell, arc.pin) and (arc.name, "rise") not in offsets:
            raise RuntimeError(f"{arc.name}: the capacitance of {arc.cell} {arc.pin} failed")
        for edge in build.EDGES:
            for slew, load in corners_of(header, arc):
                external = round(load - offsets.get((arc.name, edge), 0.0), 6)
                if external <= 0:
                    raise RuntimeError(f"{arc.name}: load {load:g} pF is below the pad's own capacitance")
                tasks.append({"kind": "survey", "arc": arc.name, "edge": edge, "slew": slew, "load": load,
                              "external": external})
    return tasks


def runs_of(record):
    if "runs" not in record:
        raise RuntimeError(f"{record['arc']} {record['edge']} {record['slew']:g} ns {record['load']:g} pF "
                           f"was not surveyed: {record.get('failure')}")
    return ast.literal_eval(record["runs"])


def disagreements_of(record, runs):
    """Figures on which two recipes that complete at one gmin differ by more than AGREEMENT_PCT."""
    by_gmin = defaultdict(list)
    for run in runs:
        if run["completed"]:
            by_gmin[run["gmin"]].append(run)
    rows = []
    for gmin, done in sorted(by_gmin.items()):
        for figure in ("delay", "transition"):
            values = [run[figure] for run in done]
            if len(values) > 1:
                spread = (max(values) - min(values)) / max(abs(min(values)), abs(max(values)), 1e-6) * 100
                if spread > AGREEMENT_PCT:
                    rows.append({"arc": record["arc"], "edge": record["edge"], "slew": record["slew"],
                                 "load": record["load"], "gmin": gmin, "figure": figure, "spread": spread})
    return rows


def extrapolations_of(record, runs):
    """Each recipe's lowest completed gmin pair taken to zero, against its own default-gmin run."""
    rows = []
    for recipe in ngspice.RECIPES:
        completed = {run["gmin"]: run for run in runs if run["recipe"] == recipe and run["completed"]}
        if 0 not in completed:
            continue
        for low, high in ngspice.GMIN_PAIRS:
            if low not in completed or high not in completed:
                continue
            share = low / (high - low)
            for figure in ("delay", "transition"):
                estimate = completed[low][figure] - share * (completed[high][figure] - completed[low][figure])
                rows.append({"error": abs(estimate - completed[0][figure]), "value": completed[0][figure],
                             "figure": figure, "edge": record["edge"], "slew": record["slew"],
                             "load": record["load"], "recipe": recipe, "pair": f"{low:g}/{high:g}"})
            break
    return rows


def from_records(records, offsets, run, diodes=models.CORRECTED, counted=()):
    """The report's rows from the survey records of one run, with the ladder counts of the stores it was given."""
    other = sorted({record.get("diodes") or "unrecorded" for record in records} - {diodes})
    if other:
        raise SurveyError(f"survey records of the {', '.join(other)} diode models in a survey of the {diodes} ones")
    accuracy = spec.timing()
    points, disagreements, comparisons = [], [], defaultdict(list)
    for record in sorted(records, key=lambda item: (item["arc"], item["edge"], item["slew"], item["load"])):
        runs = runs_of(record)
        points.append({"arc": record["arc"], "edge": record["edge"], "slew": record["slew"], "load": record["load"],
                       "completed": [(item["recipe"], item["gmin"]) for item in runs if item["completed"]]})
        disagreements += disagreements_of(record, runs)
        comparisons[record["arc"]] += extrapolations_of(record, runs)

    # worst extrapolation of each arc, as a share of a fifth of its bound
    extrapolation = []
    for arc, rows in sorted(comparisons.items()):
        if not rows:
            continue
        for row in rows:
            row["share"] = row["error"] / (build.tables.bound(row["value"], accuracy["unseen_pct"],
                                                              accuracy["unseen_ps"]) / 5)
        worst = max(rows, key=lambda row: row["share"])
        del worst["value"]
        extrapolation.append(dict(worst, arc=arc, comparisons=len(rows), error=worst["error"] * 1000))

    return {"runs": [run], "diodes": diodes, "points": points, "disagreements": disagreements,
            "extrapolation": extrapolation,
            "offsets": [{"arc": arc, "edge": edge, "capacitance": value}
                        for (arc, edge), value in sorted(offsets.items())],
            "stores": [entry for entry, _ in counted], "ladder": [row for _, rows in counted for row in rows]}


def ladder_counts(root, corner_name, diodes):
    """The timing points of a stored build by arc and edge, counted by how the build made them."""
    name = str(root)
    try:
        timing, _, summary = store.load(root, corner_name)
    except (FileNotFoundError, store.StoreError) as error:
        raise SurveyError(f"--store {name}: {error}") from None
    if summary.get("diodes") != diodes:
        raise SurveyError(f"--store {name}: a build of the {summary.get('diodes') or 'unrecorded'} diode models, "
                          f"while this survey runs the {diodes} ones")
    if not isinstance(summary.get("sample"), bool):
        raise SurveyError(f"--store {name}: the summary does not record whether it is a CI sample or a full build")
    missing = [column for column in ("arc", "edge", "method", "delay") if column not in timing]
    if len(timing) and missing:
        raise SurveyError(f"--store {name}: the timing table has no column {', '.join(missing)}")

    # Count a point without a method as failed only when it holds no delay either, as a worker that died twice
    # leaves it. A point with a delay and no method is garbled.
    rows = []
    for (arc, edge), group in (timing.groupby(["arc", "edge"], sort=True) if len(timing) else []):
        methods = group["method"].where(group["method"].notna() | group["delay"].notna(), "failed").astype(str)
        unknown = sorted(set(methods) - set(METHODS))
        if unknown:
            raise SurveyError(f"--store {name}: {arc} {edge} has points of no known method ({', '.join(unknown)})")
        ladder = group[methods == "zero_gmin"]
        pairs = Counter(ladder["pair"].astype(str) if "pair" in ladder else ["none"] * len(ladder))
        strange = sorted(set(pairs) - set(PAIR_NAMES))
        if strange:
            raise SurveyError(f"--store {name}: {arc} {edge} has ladder points of no known gmin pair "
                              f"({', '.join(strange)})")
        rows.append({"store": name, "arc": arc, "edge": edge, "points": len(group),
                     "default": int((methods == "default").sum()), "ladder": len(ladder),
                     "pairs": sorted(pairs.items(), key=lambda item: PAIR_NAMES.index(item[0])),
                     "failed": int((methods == "failed").sum())})
    entry = {"store": name, "diodes": diodes, "sample": summary["sample"], "points": len(timing)}
    return entry, rows


def merge(earlier, later):
    """The earlier report with the rows of the later run's arcs replaced by the later run's. The ladder counts are
    the later run's alone, because they come from the stores named in its command."""
    if earlier["diodes"] != later["diodes"]:
        raise SurveyError(f"a report of the {earlier['diodes'] or 'unstated'} diode models cannot take the rows of a "
                          f"survey of the {later['diodes']} ones")
    replaced = set(later["runs"][0]["arcs"])
    merged = {name: [row for row in earlier[name] if row["arc"] not in replaced] + later[name]
              for name in ("points", "disagreements", "extrapolation", "offsets")}
    merged.update(diodes=later["diodes"], stores=later["stores"], ladder=later["ladder"])
    merged["points"].sort(key=lambda row: (row["arc"], row["edge"], row["slew"], row["load"]))
    merged["disagreements"].sort(key=lambda row: (row["arc"], row["edge"], row["slew"], row["load"], row["gmin"]))
    merged["extrapolation"].sort(key=lambda row: row["arc"])
    merged["offsets"].sort(key=lambda row: (row["arc"], row["edge"]))
    runs = [dict(run, arcs=[arc for arc in run["arcs"] if arc not in replaced]) for run in earlier["runs"]]
    merged["runs"] = [run for run in runs if run["arcs"]] + later["runs"]
    return merged


def markdown_tables(text):
    """Every table of a Markdown text by its header row, each row a tuple of cell texts."""
    tables, rows = {}, None
    for line in text.splitlines():
        if not line.startswith("|"):
            rows = None
            continue
        cells = tuple(cell.strip() for cell in line.strip().strip("|").split("|"))
        if rows is None:
            rows = tables.setdefault(cells, [])
        elif not all(set(cell) <= {"-", ":"} for cell in cells):
            rows.append(cells)
    return tables


def _gmin_value(text):
    return 0.0 if text == "default" else float(text)


def read_report(text):
    """The rows of a report written by report(), for merging."""
    tables = markdown_tables(text)
    missing = [header[0] + " ... " + header[-1] for header in (RUNS_HEADER, POINTS_HEADER) if header not in tables]
    if missing:
        raise ValueError(f"not a completion report: no table {', '.join(missing)}")
    runs = [{"command": command.strip("`"), "seconds": float(seconds), "arcs": names.split(", ")}
            for _, command, seconds, names in tables[RUNS_HEADER]]
    points = []
    for arc, edge, slew, load, done in tables[POINTS_HEADER]:
        completed = [] if done == "none" else [item.split(" at ") for item in done.split(", ")]
        points.append({"arc": arc, "edge": edge, "slew": float(slew), "load": float(load),
                       "completed": [(recipe, _gmin_value(gmin)) for recipe, gmin in completed]})
    offsets = [{"arc": arc, "edge": edge, "capacitance": float(value)}
               for arc, edge, value in tables.get(OFFSETS_HEADER, [])]
    disagreements = [{"arc": arc, "edge": edge, "slew": float(slew), "load": float(load), "gmin": _gmin_value(gmin),
                      "figure": figure, "spread": float(spread)}
                     for arc, edge, slew, load, gmin, figure, spread in tables.get(DISAGREEMENTS_HEADER, [])]
    extrapolation = [{"arc": arc, "comparisons": int(count), "error": float(error), "figure": figure, "edge": edge,
                      "slew": float(slew), "load": float(load), "recipe": recipe, "pair": pair,
                      "share": float(share)}
                     for arc, count, error, figure, edge, slew, load, recipe, pair, share
                     in tables.get(EXTRAPOLATION_HEADER, [])]
    stores = [{"store": root, "diodes": diodes, "sample": kind == "CI sample", "points": int(count)}
              for root, diodes, kind, count in tables.get(STORES_HEADER, [])]
    ladder = [{"store": root, "arc": arc, "edge": edge, "points": int(count), "default": int(default),
               "ladder": int(raised), "pairs": _read_pairs(pairs), "failed": int(failed)}
              for root, arc, edge, count, default, raised, pairs, failed in tables.get(LADDER_HEADER, [])]
    return {"runs": runs, "diodes": side_of(text), "points": points, "disagreements": disagreements,
            "extrapolation": extrapolation, "offsets": offsets, "stores": stores, "ladder": ladder}


def _read_pairs(text):
    if text == "none":
        return []
    return [(pair, int(count)) for count, pair in (item.split(" at ") for item in text.split(", "))]


def _pairs(pairs):
    return ", ".join(f"{count} at {pair}" for pair, count in pairs) or "none"


def merge_target(path, diodes):
    """The rows of the report to merge into, which must state that its runs loaded the same diode models."""
    if not path.exists():
        raise SurveyError(f"{path}: no report to merge into")
    try:
        earlier = read_report(path.read_text())
    except ValueError as error:
        raise SurveyError(f"{path}: {error}") from None
    if earlier["diodes"] is None:
        raise SurveyError(f"{path}: the report does not state which diode models its runs loaded, so a survey of the "
                          f"{diodes} ones cannot merge into it")
    if earlier["diodes"] != diodes:
        raise SurveyError(f"{path}: its runs loaded the {earlier['diodes']} diode models, so a survey of the {diodes} "
                          "ones cannot merge into it")
    return earlier


def _gmin(value):
    return "default" if value == 0 else f"{value:g}"


def _words(items):
    items = list(items)
    return items[0] if len(items) == 1 else ", ".join(items[:-1]) + " and " + items[-1]


def lowest_pair(completed):
    """The first gmin pair that one recipe completes at both values, as the build would take it."""
    for pair in ngspice.GMIN_PAIRS:
        if any((recipe, pair[0]) in completed and (recipe, pair[1]) in completed for recipe in ngspice.RECIPES):
            return pair
    return None


def cell_summary(cell, points):
    """One sentence on where a cell completes at the default gmin and where only raised gmin pairs complete."""
    by_edge = defaultdict(list)
    for point in points:
        if arcs.arc_named(point["arc"]).cell == cell:
            by_edge[(point["arc"].removeprefix(cell + "."), point["edge"])].append(point)
    everywhere, partly, only_raised, pairs, stuck = [], [], [], [], 0
    for (arc, edge), group in sorted(by_edge.items()):
        label = f"{arc} {edge}"
        rest = [point for point in group if not any(gmin == 0 for _, gmin in point["completed"])]
        if not rest:
            everywhere.append(label)
            continue
        if len(rest) < len(group):
            partly.append(f"at {len(group) - len(rest)} of {len(group)} grid corners of {label}")
        else:
            only_raised.append(label)
        for point in rest:
            pair = lowest_pair(point["completed"])
            if pair is None:
                stuck += 1
            else:
                pairs.append(pair)

    # default-gmin clause
    if everywhere or partly:
        parts = [f"at every grid corner of {_words(everywhere)}"] if everywhere else []
        sentence = f"On {cell} the default gmin completes {_words(parts + partly)}"
    else:
        sentence = f"On {cell} no grid corner completes at the default gmin"

    # raised-gmin clause
    if partly:
        only_raised.append("the other grid corners")
    verb = "complete" if len(only_raised) > 1 or partly else "completes"
    if pairs:
        order = sorted(set(pairs), key=ngspice.GMIN_PAIRS.index)
        low, high = (f"{pair[0]:g}/{pair[1]:g}" for pair in (order[0], order[-1]))
        span = f"being {low} S" if low == high else f"lying between {low} and {high} S"
        sentence += f", while {_words(only_raised)} {verb} only at raised gmin pairs, the lowest completing pair {span}"
        if stuck:
            sentence += f", except at {stuck} grid corner{'s' if stuck > 1 else ''} where no gmin completes"
    elif only_raised:
        sentence += f", while {_words(only_raised)} {verb} at no gmin"
    return sentence + "."


def report(data, corner_name):
    """The completion report as Markdown."""
    lines = [f"# Recipe completion at {corner_name}", "",
             "Each of the four corners of the kit's grid of each arc and edge was run by every recipe at the default "
             f"gmin and at every raised gmin, with the stop rules of the build. {side_statement(data['diodes'])} "
             "A combinational or enable run settles "
             f"at {arcs.SETTLE_SHARE:.0%} of the swing from the rail, and a disable run once the pad current has "
             "fallen past the lower slew threshold of its held value. Any run stalls at "
             f"{ngspice.POINT_LIMIT} accepted points, or at {ngspice.STALL_POINTS} points whose mean step is under "
             f"{ngspice.MIN_STEP:g} s, and hangs after {ngspice.HANG_CPU} CPU seconds without an accepted point. "
             "The delay and transition of a disable arc are those of the pad current through "
             "the pull, and the agreement and extrapolation below judge them as they judge the others.", "",
             "The rows of each arc come from the run that lists it, and the wall time of a resumed run adds up "
             "its sittings.", "",
             _row(RUNS_HEADER), _rule(RUNS_HEADER)]
    for number, run in enumerate(data["runs"], 1):
        lines.append(_row((number, f"`{run['command']}`", f"{run['seconds']:.0f}", ", ".join(run["arcs"]))))

    # completion by recipe and gmin
    groups = defaultdict(list)
    for point in data["points"]:
        groups[(point["arc"], point["edge"])].append(set(point["completed"]))
    lines += ["", _row(COUNTS_HEADER), _rule(COUNTS_HEADER)]
    for (arc, edge), group in sorted(groups.items()):
        for recipe in sorted(ngspice.RECIPES):
            for gmin in (0.0, *RAISED_GMINS):
                done = sum((recipe, gmin) in completed for completed in group)
                lines.append(_row((arc, edge, recipe, _gmin(gmin), f"{done} of {len(group)}")))

    lines += ["", "## Points by grid corner", "", _row(POINTS_HEADER), _rule(POINTS_HEADER)]
    for point in data["points"]:
        done = ", ".join(f"{recipe} at {_gmin(gmin)}" for recipe, gmin in point["completed"])
        lines.append(_row((point["arc"], point["edge"], f"{point['slew']:g}", f"{point['load']:g}", done or "none")))

    lines += ["", "## Pad capacitance taken off the load", "",
              "The load of a three-state or bidirectional pad is simulated as the table's load less the pad's own "
              "capacitance with the driver off, measured by padrate before the timing runs as in the build."]
    if data["offsets"]:
        lines += ["", _row(OFFSETS_HEADER), _rule(OFFSETS_HEADER)]
        lines += [_row((row["arc"], row["edge"], f"{row['capacitance']:g}")) for row in data["offsets"]]
    else:
        lines += ["", "No surveyed arc drives such a pad."]

    lines += ["", "## Agreement of recipes", "",
              f"Two recipes that complete at the same gmin must agree within {AGREEMENT_PCT} percent. "
              + (f"{len(data['disagreements'])} pairs do not." if data["disagreements"] else "Every such pair does.")]
    if data["disagreements"]:
        lines += ["", _row(DISAGREEMENTS_HEADER), _rule(DISAGREEMENTS_HEADER)]
        lines += [_row((row["arc"], row["edge"], f"{row['slew']:g}", f"{row['load']:g}", _gmin(row["gmin"]),
                        row["figure"], f"{row['spread']:.2f}")) for row in data["disagreements"]]

    lines += ["", "## Zero-gmin extrapolation against default-gmin runs", "",
              "Each recipe's lowest completed gmin pair is extrapolated to zero and compared with the same recipe's "
              "default-gmin run. The table gives the worst comparison of each arc. An arc that is not listed has no "
              "point where one recipe completed both at the default gmin and at a raised pair."]
    if data["extrapolation"]:
        lines += ["", _row(EXTRAPOLATION_HEADER), _rule(EXTRAPOLATION_HEADER)]
        lines += [_row((row["arc"], row["comparisons"], f"{row['error']:.2f}", row["figure"], row["edge"],
                        f"{row['slew']:g}", f"{row['load']:g}", row["recipe"], row["pair"],
                        f"{row['share']:.2f}")) for row in data["extrapolation"]]

    lines += ["", "## Default and raised gmin by cell", ""]
    for cell in sorted({arcs.arc_named(point["arc"]).cell for point in data["points"]}):
        lines += [f"### {cell}", "", cell_summary(cell, data["points"]), ""]

    lines += ["## How often a point still needs the ladder", "",
              "A build runs each timing point at the default gmin first and goes up the ladder of raised gmin pairs, "
              "extrapolated to zero gmin, only where no recipe completes there (doc/method.md, Convergence). The "
              "tables count the timing points of each store given to the run that wrote this report, grid and probe "
              "points alike, by how its build made them. The ladder points are split by the pair that completed, "
              "and a failed point holds no value."]
    if data["stores"]:
        lines += ["", _row(STORES_HEADER), _rule(STORES_HEADER)]
        lines += [_row((entry["store"], entry["diodes"], "CI sample" if entry["sample"] else "full build",
                        entry["points"])) for entry in data["stores"]]
        lines += ["", _row(LADDER_HEADER), _rule(LADDER_HEADER)]
        lines += [_row((row["store"], row["arc"], row["edge"], row["points"], row["default"], row["ladder"],
                        _pairs(row["pairs"]), row["failed"])) for row in data["ladder"]]
    else:
        lines += ["", "No store was given to that run, so no point is counted here. You can count the points of a "
                  "build by giving its root with `--store ROOT`."]
    return "\n".join(lines) + "\n"


def _row(cells):
    return "| " + " | ".join(str(cell) for cell in cells) + " |"


def _rule(header):
    return "|" + "---|" * len(header)


class Lanes:
    """Pools of one worker each, side by side, so that every record is in hand the moment its point ends."""

    def __init__(self, folder, corner_name, count, diodes=models.CORRECTED):
        self.pools = [characterize.Pool(Path(folder) / f"lane{number}", corner_name, 1, diodes)
                      for number in range(1, count + 1)]

    def run(self, tasks, keep=None):
        """Every task on the first free lane; keep is called with each record as it arrives."""
        waiting, records, lock = list(tasks), [], threading.Lock()
        started = time.time()

        def drain(pool):
            while True:
                with lock:
                    if not waiting:
                        return
                    task = waiting.pop(0)
                notices = io.StringIO()
                record = pool.run([task], out=notices)[0]
                with lock:
                    # pass on the pool's notices, such as a worker's death, but not its one-task progress line
                    for line in notices.getvalue().splitlines():
                        if not line.startswith("["):
                            print(line, flush=True)

                    # Send a point that hung once more than the pool retries again without the run that hung,
                    # because the survey must try each run of a point. Each pass drops one run, so this ends.
                    if "hung" in record and "failure" in record:
                        excluded = [name for name in record.get("exclude", "").split(",") if name]
                        waiting.insert(0, dict(task, exclude=",".join(excluded + [record["hung"]])))
                        print(f"a run hung on {point_label(task)} ({record['hung']}) past the pool's retries; "
                              "sending the point again without it", flush=True)
                        continue

                    records.append(record)
                    if keep:
                        keep(record)
                    print(f"[{len(records)} done, {len(waiting)} waiting, {time.time() - started:.0f} s] "
                          f"{progress(record)}", flush=True)

        with concurrent.futures.ThreadPoolExecutor(len(self.pools)) as executor:
            for future in [executor.submit(drain, pool) for pool in self.pools]:
                future.result()
        return records

    def close(self):
        for pool in self.pools:
            pool.close()


def point_label(item):
    return f"{item['arc']} {item['edge']} slew {item['slew']:g} load {item['load']:g}"


def progress(record):
    if record["kind"] == "capacitance":
        value = record.get("capacitance")
        return f"{record['cell']} {record['pin']} {record['edge']} capacitance " + \
            ("failed" if value is None else f"{value:.4g} pF")
    label = point_label(record)
    if "runs" not in record:
        return f"{label} not surveyed: {record.get('failure')}"
    runs = ast.literal_eval(record["runs"])
    done = [run for run in runs if run["completed"]]
    default = sum(run["gmin"] == 0 for run in done)
    return f"{label} completed {len(done)} of {len(runs)} runs, {default} at the default gmin"


def point_key(item):
    return item["arc"], item["edge"], item["slew"], item["load"], item["external"]


def read_records(path, corner_name, diodes):
    """The surveyed points and wall time of an earlier sitting at the same corner with the same diode models, for
    resuming."""
    if not path.exists():
        return [], 0.0
    stored = json.loads(path.read_text())
    if stored["corner"] != corner_name:
        return [], 0.0
    kept = [record for record in stored["records"] if "runs" in record and record.get("diodes") == diodes]
    return kept, stored["seconds"]


def write_records(path, corner_name, offsets, seconds, records):
    """Every record so far, through a temporary name so that a killed survey leaves the last whole file."""
    text = json.dumps({"corner": corner_name, "seconds": seconds,
                       "offsets": [[*key, value] for key, value in sorted(offsets.items())], "records": records},
                      indent=1, default=float)
    path.with_suffix(".tmp").write_text(text)
    path.with_suffix(".tmp").replace(path)


def command_of(arguments):
    """The survey's command line, without the output path."""
    words = ["python3 -m padrate.survey", f"--corner {arguments.corner}"]
    if arguments.arcs:
        words.append("--arcs " + " ".join(arguments.arcs))
    if arguments.cells:
        words.append("--cells " + " ".join(arguments.cells))
    if arguments.workers:
        words.append(f"--workers {arguments.workers}")
    if arguments.kit_models:
        words.append("--kit-models")
    words += [f"--store {root}" for root in arguments.store]
    if arguments.merge:
        words.append("--merge")
    if arguments.resume:
        words.append("--resume")
    return " ".join(words)


def main(argv=None):
    import argparse
    parser = argparse.ArgumentParser(prog="python3 -m padrate.survey")
    parser.add_argument("--corner", default="typ_1p2V_3p3V_25C")
    parser.add_argument("--workers", type=int, default=None)
    parser.add_argument("--out", default=None, help="report path, reports/completion_CORNER.md by default and "
                        "reports/completion_CORNER_kit.md with --kit-models")
    parser.add_argument("--arcs", nargs="+", default=[], metavar="ARC", help="survey only these arcs")
    parser.add_argument("--cells", nargs="+", default=[], metavar="CELL", help="survey only the arcs of these cells")
    parser.add_argument("--merge", action="store_true",
                        help="keep the rows of the other arcs already in the report, replacing those surveyed")
    parser.add_argument("--resume", action="store_true",
                        help="keep the points that an earlier sitting of the same diode models stored under "
                             f"{RECORDS[models.CORRECTED].parent}, and add its wall time")
    parser.add_argument("--kit-models", action="store_true",
                        help="run the kit's own diode models, without the transit-time correction")
    parser.add_argument("--store", action="append", default=[], metavar="ROOT",
                        help="count how the timing points of the build under ROOT were made; repeatable")
    arguments = parser.parse_args(argv)
    diodes = models.KIT if arguments.kit_models else models.CORRECTED
    selected = select_arcs(arguments.arcs, arguments.cells)
    suffix = "_kit" if diodes == models.KIT else ""
    path = Path(arguments.out or f"reports/completion_{arguments.corner}{suffix}.md")
    records_path = RECORDS[diodes]

    # read the report to merge into and count the stores before any run, so that a bad one fails at once
    try:
        earlier = merge_target(path, diodes) if arguments.merge else None
        counted = [ladder_counts(root, arguments.corner, diodes) for root in arguments.store]
    except SurveyError as error:
        raise SystemExit(f"padrate.survey: {error}") from None
    header = kit.read_header(arguments.corner)

    started = time.time()
    lanes = Lanes(records_path.parent, arguments.corner, arguments.workers or len(os.sched_getaffinity(0)), diodes)
    try:
        print(f"surveying {len(selected)} arcs at {arguments.corner} on {len(lanes.pools)} workers with the "
              f"{diodes} diode models", flush=True)
        capacitances = lanes.run(capacitance_tasks(selected))
        offsets = build.load_offsets(capacitances, selected)
        tasks = survey_tasks(header, selected, offsets)

        # take the points an earlier sitting finished with the same loads
        stored, before = read_records(records_path, arguments.corner, diodes) if arguments.resume else ([], 0.0)
        wanted = {point_key(task) for task in tasks}
        records = [record for record in stored if point_key(record) in wanted]
        before = before if records else 0.0
        if arguments.resume:
            print(f"kept {len(records)} surveyed points from {records_path}", flush=True)
        kept = {point_key(record) for record in records}

        def keep(record):
            records.append(record)
            write_records(records_path, arguments.corner, offsets, before + time.time() - started, records)

        lanes.run([task for task in tasks if point_key(task) not in kept], keep)
    finally:
        lanes.close()

    run = {"command": command_of(arguments), "seconds": before + time.time() - started,
           "arcs": [arc.name for arc in selected]}
    data = from_records(records, offsets, run, diodes, counted)
    if earlier:
        data = merge(earlier, data)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(report(data, arguments.corner))
    print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(spec.run(main, "padrate.survey"))
