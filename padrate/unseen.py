"""Unseen-point bench for signoff"""

import concurrent.futures
import csv
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pandas as pd

from . import build, characterize, kit, measure, ngspice, tables

# Recipes of the bench, the table's own tried last
RECIPES = {name: ngspice.RECIPES[name] for name in ("loose", "alternate", "fast")}

# Accepted points after which a batch run is taken as stalled
POINT_LIMIT = 10_000

DECK = """* padrate unseen point {label}
.include {header}
.include {netlist}
vvdd vdd 0 {vdd}
vvss vss 0 0
viovdd iovdd 0 {iovdd}
viovss iovss 0 0
vin {related} 0 pwl(0 {first} {start:g} {first} {end:.6g} {last})
{sides}xdut {ports} {cell}
cload {pin} 0 {load:.6g}
.options {options}
.control
set num_threads=1
stop after {limit}
stop when time > {end:.6g} when v({pin}) {relation} {settle:.6g}
tran {step:g} {stop:.6g} 0 {step:g}
wrdata {data} v({related}) v({pin})
quit
.endc
.end
"""


class BenchError(Exception):
    pass


def environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_VDDIO")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"the bench runs under signoff; {', '.join(missing)} not set")
    return {name: os.environ[name] for name in names}


def run_point(job):
    """One plain ngspice run; the measured delay and transition, whether it settled, and its status."""
    folder = Path(job["folder"])
    data = folder / f"{job['name']}.data"
    deck = folder / f"{job['name']}.sp"
    deck.write_text(DECK.format(data=data.name, **job["deck"]))
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    (folder / f"{job['name']}.log").write_text(done.stdout + done.stderr)
    if not data.exists():
        return {"status": "no data"}

    columns = np.loadtxt(data, ndmin=2)
    time, source, output = columns[:, 0], columns[:, 1], columns[:, 3]
    settled = time[-1] > job["end"] and (output[-1] >= job["settle"] if job["rising"] else output[-1] <= job["settle"])
    if not settled:
        status = "stalled" if len(time) >= POINT_LIMIT else ("aborted" if "too small" in done.stdout + done.stderr
                                                               or "aborted" in done.stdout + done.stderr else "ended")
        return {"status": status, "final": float(output[-1])}
    try:
        values = measure.timing(time, source, output, job["input_swing"], job["output_swing"], job["rising"],
                                job["input_rising"], job["thresholds"])
    except measure.MeasureError as error:
        return {"status": f"unmeasured: {error}"}
    return {"status": "settled", **{name: value * 1e9 for name, value in values.items()}}


def neighbour_recipes(store, arc, edge, slews, loads):
    rows = store[(store["arc"] == arc.name) & (store["edge"] == edge) & store["slew"].isin(slews) & store["load"].isin(loads)]
    return set(rows["recipe"]), set(rows["method"]), set(rows["pair"].dropna())


def point_jobs(settings, corner, header, arc, edge, slew, load, ports, folder, label, recipe, gmin):
    high = characterize.swing(arc.related, corner)
    out_swing = characterize.swing(arc.pin, corner)
    rising = edge == "rise"
    input_rising = characterize.input_rises(arc, edge)
    first, last = (0.0, high) if input_rising else (high, 0.0)
    end = characterize.EDGE_START + slew * 1e-9 / 0.8
    settle = (1 - characterize.SETTLE_SHARE) * out_swing if rising else characterize.SETTLE_SHARE * out_swing
    options = RECIPES[recipe] + (f" gmin={gmin:g}" if gmin else "")
    sides = "".join(f"vside_{name} {name} 0 {volts}\n" for name, volts in arc.sides)
    return {"name": f"{label}_{recipe}_{gmin or 0:g}", "folder": str(folder), "end": end, "settle": settle,
            "rising": rising, "input_rising": input_rising, "input_swing": high, "output_swing": out_swing,
            "thresholds": characterize.edge_thresholds(header, edge, input_rising),
            "deck": {"label": label, "header": settings["SIGNOFF_HEADER"], "netlist": settings["SIGNOFF_NETLIST"],
                     "vdd": corner.vdd, "iovdd": corner.iovdd, "related": arc.related, "first": first, "last": last,
                     "start": characterize.EDGE_START, "end": end, "sides": sides, "ports": " ".join(ports),
                     "cell": arc.cell, "pin": arc.pin, "load": load * 1e-12, "options": options, "limit": POINT_LIMIT,
                     "relation": ">" if rising else "<", "settle": settle, "step": characterize.TIME_STEP,
                     "stop": end + characterize.SETTLE_WINDOW}}


def measure_point(point):
    """The point by recipes other than its neighbours', at the default gmin where a neighbour completed there."""
    order = [name for name in RECIPES if name not in point["used"]] + [name for name in RECIPES if name in point["used"]]
    trials = []
    gmins = [None] if "default" in point["methods"] else []
    for gmin in gmins:
        for recipe in order:
            result = run_point(point["make"](recipe, gmin))
            trials.append((recipe, gmin, result["status"]))
            if result["status"] in ("settled", "ended"):
                return dict(result, recipe=recipe, method="default", trials=trials)
    # the neighbours' gmin pairs first, since they are the likeliest to complete
    pairs = sorted(ngspice.GMIN_PAIRS, key=lambda pair: f"{pair[0]:g}/{pair[1]:g}" not in point["pairs"])
    for pair in pairs:
        for recipe in order:
            low, high = (run_point(point["make"](recipe, gmin)) for gmin in pair)
            trials.append((recipe, pair, low["status"] + "/" + high["status"]))
            if "ended" in (low["status"], high["status"]):
                return dict(low if low["status"] == "ended" else high, recipe=recipe, method="zero_gmin", trials=trials)
            if low["status"] == high["status"] == "settled":
                share = pair[0] / (pair[1] - pair[0])
                values = {name: low[name] - share * (high[name] - low[name]) for name in ("delay", "transition")}
                return dict(values, status="settled", recipe=recipe, method="zero_gmin", trials=trials)
    return {"status": "failed", "trials": trials}


def summary(frame, corner_name, mismatches, failures):
    """Worst ratio by arc and table, as a short Markdown report."""
    lines = [f"# Unseen points at {corner_name}", "",
             "Written by the signoff bench `unseen` (`python3 -m padrate.unseen`, run by `signoff run signoff/padrate.toml`). "
             "Each point is the centre of a grid rectangle of a written table, simulated by plain ngspice and compared with "
             "bilinear interpolation of the table. The ratio is the error over its bound of 5 percent or 2 ps, the larger.", "",
             "| arc | table | points | worst ratio | recipes of the bench |", "|---|---|---|---|---|"]
    if not frame.empty:
        for (arc, table), group in frame.groupby(["arc", "table"], sort=False):
            recipes = ", ".join(sorted(set(group["recipe"] + " " + group["method"])))
            lines.append(f"| {arc} | {table} | {len(group)} | {group['ratio'].max():.3f} | {recipes} |")
    lines += ["", f"Outputs that did not settle to the value of Liberty's function: {mismatches}. "
              f"Points that failed every recipe: {len(failures)}."]
    return "\n".join(lines) + "\n"


def main():
    settings = environment()
    corner = kit.corner(settings["SIGNOFF_CORNER"])
    corner = kit.Corner(corner.name, corner.process, float(settings["SIGNOFF_VDD"]), float(settings["SIGNOFF_VDDIO"]),
                        corner.temp)
    library = Path("build/lib") / f"padrate_{corner.name}.lib"
    if not library.exists():
        raise BenchError(f"{library} is missing; run padrate build first")
    written = kit.read_header(corner.name, path=library)
    header = kit.read_header(corner.name)
    store, _, _ = build.load_store("build", corner.name)
    ports = kit.check_cells(characterize.BUILT_CELLS, corner_name=corner.name)
    folder = Path(settings["SIGNOFF_DIR"]) / "unseen"
    folder.mkdir(parents=True, exist_ok=True)
    accuracy = build.kit_accuracy()

    # every rectangle centre of every written table
    points = []
    for arc in characterize.ARCS:
        names = [name for name in kit.TABLE_NAMES if (arc.cell, arc.pin, arc.related, arc.timing_type, name) in written.tables]
        if not names:
            continue
        index_1, index_2, _ = written.tables[(arc.cell, arc.pin, arc.related, arc.timing_type, names[0])]
        for edge in ("rise", "fall"):
            for i, (slew, load) in enumerate(tables.cell_centers(index_1, index_2)):
                low_slew = max(s for s in index_1 if s <= slew)
                high_slew = min(s for s in index_1 if s >= slew)
                low_load = max(c for c in index_2 if c <= load)
                high_load = min(c for c in index_2 if c >= load)
                used, methods, pairs = neighbour_recipes(store, arc, edge, [low_slew, high_slew], [low_load, high_load])
                label = f"{arc.cell}_{arc.related}_{arc.pin}_{edge}_{i}"
                points.append({"arc": arc, "edge": edge, "slew": slew, "load": load, "used": used, "methods": methods,
                               "pairs": pairs,
                               "make": (lambda recipe, gmin, arc=arc, edge=edge, slew=slew, load=load, label=label:
                                        point_jobs(settings, corner, header, arc, edge, slew, load, ports[arc.cell],
                                                   folder, label, recipe, gmin))})

    print(f"unseen bench: {len(points)} points at {corner.name}", flush=True)
    rows, mismatches, failures = [], 0, []
    workers = len(os.sched_getaffinity(0))
    with concurrent.futures.ThreadPoolExecutor(workers) as threads:
        results = threads.map(measure_point, points)
        for point, result in zip(points, results):
            arc, edge = point["arc"], point["edge"]
            label = f"{arc.name} {edge} slew {point['slew']:g} load {point['load']:g}"
            if result["status"] == "ended":
                mismatches += 1
                print(f"  {label}: output ends at {result['final']:.3g} V, not the function's value", flush=True)
                continue
            if result["status"] != "settled":
                failures.append(label)
                print(f"  {label}: no recipe completes ({result['trials']})", flush=True)
                continue
            for name in kit.TABLE_NAMES:
                key = (arc.cell, arc.pin, arc.related, arc.timing_type, name)
                if key not in written.tables or not name.startswith(("cell_" + edge, edge)):
                    continue
                index_1, index_2, values = written.tables[key]
                table = tables.bilinear(index_1, index_2, values, point["slew"], point["load"])
                simulated = result["delay"] if name.startswith("cell") else result["transition"]
                limit = tables.bound(simulated, accuracy["unseen_pct"], accuracy["unseen_ps"])
                ratio = abs(table - simulated) / limit
                rows.append({"arc": arc.name, "table": name, "slew": point["slew"], "load": point["load"],
                             "table_ns": table, "ngspice_ns": simulated, "ratio": ratio, "recipe": result["recipe"],
                             "method": result["method"], "neighbours": "+".join(sorted(point["used"]))})
                print(f"  {label} {name}: table {table:.4f} ns, ngspice {simulated:.4f} ns, {ratio:.2f} of the bound "
                      f"({result['method']}, {result['recipe']})", flush=True)

    report = Path("build/reports") / corner.name
    report.mkdir(parents=True, exist_ok=True)
    frame = pd.DataFrame(rows)
    frame.to_csv(report / "unseen.csv", index=False)
    (report / "unseen.md").write_text(summary(frame, corner.name, mismatches, failures))
    if failures:
        print(f"unseen bench: {len(failures)} points failed every recipe", file=sys.stderr)
        return 1
    if not rows:
        print("unseen bench: no table was compared", file=sys.stderr)
        return 1
    worst = max(rows, key=lambda row: row["ratio"])
    print(f"worst point: {worst['arc']} {worst['table']} at {worst['slew']:g} ns, {worst['load']:g} pF")
    print(f"worst_ratio = {worst['ratio']:.4f}")
    print(f"function_mismatches = {mismatches}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
