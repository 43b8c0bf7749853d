"""Unseen-point bench for signoff"""

import ast
import collections
import concurrent.futures
import os
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np
import pandas as pd

from . import arcs, characterize, kit, measure, models, netlist, ngspice, spec, store, tables

# Recipes of the bench, the table's own tried last
RECIPES = {name: ngspice.RECIPES[name] for name in ("loose", "alternate", "fast")}

# Accepted points after which a batch run is taken as stalled
POINT_LIMIT = 4_000

# CPU seconds after which a batch run is ended. Some operating points of the bidirectional pad at raised gmin never
# return and accept no time point, so no count can end them; a completed run takes well under a minute.
RUN_CPU = 300

# A disable run takes its pad current at this share of the time before the edge. The current moves as soon as the
# enable ramp starts, by coupling through the gate driver, so it is read well ahead of the ramp.
HELD_SHARE = 0.5

DELAY_DECK = """* padrate unseen point {label}
.include {header}
.include {netlist}

* supplies
vvdd vdd 0 {vdd}
vvss vss 0 0
viovdd iovdd 0 {iovdd}
viovss iovss 0 0

* input ramp and side inputs
vin {related} 0 pwl(0 {first} {start:g} {first} {end:.6g} {last})
{sides}
* cell and load
xdut {ports} {cell}
cload {pin} 0 {load:.6g}
{hold}
.options {options}
.control
set num_threads=1
save v({related}) v({pin})
{showmod}
stop after {limit}
stop when time > {end:.6g} when v({pin}) {relation} {settle:.6g}
tran {step:g} {stop:.6g} 0 {step:g}
wrdata {data} v({related}) v({pin})
quit
.endc
.end
"""

HOLD = """
* weak pull that holds the released pad at its starting rail
rhold {pin} holdrail {ohms:g}
vhold holdrail 0 {rail:g}
"""

# Batch ngspice cannot stop on a share of a value it has not computed yet, so a disable run pauses before the edge to
# read the pad current and resumes with its stop at the lower slew threshold share of it. A fixed stop time instead
# would run the pad on towards the pull's rail, where the pad diodes abort ngspice.
DISABLE_DECK = """* padrate unseen point {label}
.include {header}
.include {netlist}

* supplies
vvdd vdd 0 {vdd}
vvss vss 0 0
viovdd iovdd 0 {iovdd}
viovss iovss 0 0

* falling enable and side inputs
vin {related} 0 pwl(0 {first} {start:g} {first} {end:.6g} {last})
{sides}
* cell, then a 0 V probe between the pad pin and its load
xdut {ports} {cell}
vprobe padload {pin} 0
cload padload 0 {load:.6g}

* pull to the rail the driver released the pad from
rpull padload pullrail {ohms:g}
vpull pullrail 0 {rail:g}

.options {options}
.control
set num_threads=1
save v({related}) i(vprobe)
{showmod}
stop when time > {before:g}
tran {step:g} {stop:.6g} 0 {step:g}
let floor = {share:g} * i(vprobe)[length(time) - 1]
delete all
stop after {limit}
stop when time > {end:.6g} when i(vprobe) {relation} $&floor
resume
wrdata {data} v({related}) i(vprobe)
quit
.endc
.end
"""

DECKS = {"delay": DELAY_DECK, "disable": DISABLE_DECK}


class BenchError(Exception):
    pass


def environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_VDDIO")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"the bench runs under signoff; {', '.join(missing)} not set")
    return {name: os.environ[name] for name in names}


# Lists the expanded circuit of one cell, for the names of its dantenna diodes
LISTING_DECK = """* padrate unseen listing {cell}
.include {header}
.include {netlist}
vvdd vdd 0 {vdd}
vvss vss 0 0
viovdd iovdd 0 {iovdd}
viovss iovss 0 0
xdut {ports} {cell}
.control
listing e
quit
.endc
.end
"""


def dantenna_diodes(settings, corner, cell, ports, folder):
    """The dantenna diodes of a cell as signoff's header and netlist load it, from ngspice's expanded listing."""
    deck = Path(folder) / f"{cell}.listing.sp"
    deck.write_text(LISTING_DECK.format(cell=cell, header=settings["SIGNOFF_HEADER"],
                                        netlist=settings["SIGNOFF_NETLIST"], vdd=corner.vdd, iovdd=corner.iovdd,
                                        ports=" ".join(ports)))
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True,
                          preexec_fn=_cpu_limit)
    devices = models.dantenna_diodes(done.stdout.splitlines())
    if done.returncode != 0 or not devices:
        raise BenchError(f"{deck}: the listing names no dantenna diode (exit {done.returncode}), so the diode models "
                         "of the bench are unknown")
    return devices


def loaded_netlist(path):
    """The netlist that signoff's cell file loads: the file itself, or the one file that it includes where it holds
    nothing else, as signoff writes it for a [library] netlist."""
    path = Path(path)
    lines = [line.strip() for line in path.read_text().splitlines() if line.strip() and not line.startswith("*")]
    if len(lines) == 1 and lines[0].lower().startswith(".include"):
        included = Path(lines[0].split(None, 1)[1].strip().strip("'\""))
        return included if included.is_absolute() else path.parent / included
    return path


def same_netlist(settings, stored):
    """Stop unless signoff's netlist holds the text that the store's points were simulated with."""
    loaded = loaded_netlist(settings["SIGNOFF_NETLIST"])
    found = netlist.identity(loaded).split("@")[1]
    wanted = str(stored.get("netlist", "")).split("@")[-1]
    if found != wanted:
        raise BenchError(f"signoff's netlist {loaded} differs from the store's "
                         f"{stored.get('netlist') or 'unrecorded netlist'}; name build/netlist/sg13g2_io.sp in "
                         "[library] netlist and build again")


def deck_kind(arc):
    """The bench deck of an arc: a pad's release is seen on its current, every other edge on its voltage."""
    return "disable" if arc.timing_type == arcs.DISABLE else "delay"


def load_offset(written, arc, edge):
    """The pin's own written capacitance for an edge where OpenSTA counts it in the table load, else zero."""
    if arcs.loaded_pin(arc.cell, arc.pin) is None:
        return 0.0
    name = f"{edge}_capacitance"
    value = written.pins.get((arc.cell, arc.pin), {}).get(name)
    if value is None:
        raise BenchError(f"{written.path}: {arc.cell} {arc.pin} has no {name}, which its table loads include")
    return value


def external_load(written, arc, edge, load):
    """The capacitor in pF that stands for a table load."""
    external = load - load_offset(written, arc, edge)
    if external <= 0:
        raise BenchError(f"{arc.name} {edge}: table load {load:g} pF is below the pin's own capacitance")
    return external


def point_job(settings, corner, header, arc, edge, slew, external, ports, folder, label, recipe, gmin):
    """One run of one point: its deck text and what judging the run needs."""
    kind = deck_kind(arc)
    input_swing = arcs.swing(arc.related, corner)
    input_rising = arcs.input_rises(arc, edge)
    first, last = (0.0, input_swing) if input_rising else (input_swing, 0.0)
    end = arcs.EDGE_START + slew * 1e-9 / 0.8
    stop = end + arcs.SETTLE_WINDOW
    levels = arcs.edge_thresholds(header, edge, input_rising)
    sides = "".join(f"vside_{name} {name} 0 {arcs.level_volts(level, name, corner):g}\n"
                    for name, level in sorted(arc.levels(edge).items()))
    values = {"label": label, "header": settings["SIGNOFF_HEADER"], "netlist": settings["SIGNOFF_NETLIST"],
              "vdd": corner.vdd, "iovdd": corner.iovdd, "related": arc.related, "first": first, "last": last,
              "start": arcs.EDGE_START, "end": end, "sides": sides, "ports": " ".join(ports), "cell": arc.cell,
              "pin": arc.pin, "load": external * 1e-12, "limit": POINT_LIMIT, "step": arcs.TIME_STEP, "stop": stop,
              "options": RECIPES[recipe] + (f" gmin={gmin:g}" if gmin else "")}

    # stop rule and pull of each deck kind
    output_swing = arcs.swing(arc.pin, corner)
    if kind == "disable":
        rail = arcs.pull_rail(arc, edge, corner)
        # The pull drives current into the pad pin through the probe when it pulls up, so the stop's sense follows the rail.
        settle = None
        values.update(ohms=arcs.PULL_OHMS, rail=rail, relation="<" if rail > 0 else ">", share=levels["lower"] / 100,
                      before=HELD_SHARE * arcs.EDGE_START)
    else:
        rising = edge == "rise"
        settle = (1 - arcs.SETTLE_SHARE) * output_swing if rising else arcs.SETTLE_SHARE * output_swing
        hold = ""
        if arc.timing_type == arcs.ENABLE:
            hold = HOLD.format(pin=arc.pin, ohms=arcs.HOLD_OHMS, rail=arcs.pull_rail(arc, edge, corner))
        values.update(hold=hold, relation=">" if rising else "<", settle=settle)

    name = f"{label}_{recipe}_{gmin or 0:g}"
    devices = settings["devices"][arc.cell]
    return {"name": name, "folder": str(folder), "kind": kind, "diodes": settings["diodes"], "devices": devices,
            "deck": DECKS[kind].format(data=f"{name}.data", showmod="\n".join(models.showmod_lines(devices)),
                                       **values),
            "end": end, "stop": stop, "settle": settle, "rising": edge == "rise", "input_rising": input_rising,
            "input_swing": input_swing, "output_swing": output_swing, "thresholds": levels}


def settles(job, time, output):
    """Whether the output ended past its settle level on the function's side after the input ramp."""
    if time[-1] <= job["end"]:
        return False
    return output[-1] >= job["settle"] if job["rising"] else output[-1] <= job["settle"]


def held_current(time, current):
    """The pad-pin current before the edge, read where the disable deck reads it."""
    return float(np.interp(HELD_SHARE * arcs.EDGE_START, time, current))


def released(job, time, current):
    """Whether the pad-pin current fell below the lower slew threshold share of its pre-edge value."""
    held = held_current(time, current)
    if time[-1] <= job["end"] or held == 0.0:
        return False
    return abs(current[-1]) <= job["thresholds"]["lower"] / 100 * abs(held)


def judge(job, data, log):
    """A finished run: settled with its delay and transition in ns, ended off the function's value, or failed."""
    try:
        columns = np.loadtxt(data, ndmin=2)
    except (OSError, ValueError) as error:
        return {"status": f"no data: {error}"}
    if columns.shape[0] < 2 or columns.shape[1] < 4 or not np.all(np.isfinite(columns)):
        return {"status": "no data: the waveform is empty or garbled"}
    time, source, output = columns[:, 0], columns[:, 1], columns[:, 3]

    if job["kind"] == "disable":
        done = released(job, time, output)
        held = held_current(time, output)
        final = f"{abs(output[-1] / held) * 100:.3g} % of its pre-edge current" if held else "no current before the edge"
    else:
        done = settles(job, time, output)
        final = f"{output[-1]:.3g} V"

    # a run that reached its stop time without the function's end state is a mismatch, any other early end a failure
    if not done:
        if len(time) >= POINT_LIMIT:
            status = "stalled"
        elif time[-1] >= job["stop"] * (1 - 1e-6):
            status = "ended"
        else:
            status = "aborted" if "aborted" in log or "too small" in log else "stopped short"
        return {"status": status, "final": final}

    try:
        if job["kind"] == "disable":
            values = measure.release(time, source, output, job["input_swing"], arcs.EDGE_START, job["thresholds"])
        else:
            values = measure.timing(time, source, output, job["input_swing"], job["output_swing"], job["rising"],
                                    job["input_rising"], job["thresholds"])
    except measure.MeasureError as error:
        return {"status": f"unmeasured: {error}"}
    return {"status": "settled", "final": final, **{name: value * 1e9 for name, value in values.items()}}


def _cpu_limit():
    resource.setrlimit(resource.RLIMIT_CPU, (RUN_CPU, RUN_CPU))


def run_point(job):
    """One plain ngspice run in batch mode, judged from its data file."""
    folder = Path(job["folder"])
    data = folder / f"{job['name']}.data"
    deck = folder / f"{job['name']}.sp"
    data.unlink(missing_ok=True)
    deck.write_text(job["deck"])
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True,
                          preexec_fn=_cpu_limit)
    log = done.stdout + done.stderr
    (folder / f"{job['name']}.log").write_text(log)
    try:
        models.check_side(models.read_back_all(log.splitlines(), job["devices"]), job["diodes"])
    except models.ModelError as error:
        raise BenchError(f"{deck}: {error}") from None
    return judge(job, data, log)


def outcome(result):
    """How a point counts: measured, a function mismatch, or a failure."""
    if result["status"] == "settled":
        return "measured"
    if result["status"] == "ended":
        return "mismatch"
    return "failure"


def neighbour_recipes(store, arc, edge, slews, loads):
    slews, loads = [round(value, 6) for value in slews], [round(value, 6) for value in loads]
    rows = store[(store["arc"] == arc.name) & (store["edge"] == edge) & store["slew"].round(6).isin(slews)
                 & store["load"].round(6).isin(loads)]
    # a store whose every point completed at the default gmin holds no pair column
    pairs = set(rows["pair"].dropna()) if "pair" in rows else set()
    return set(rows["recipe"]), set(rows["method"]), pairs


def never_completed(store):
    """Runs, by arc and edge, that the build tried and that never completed on any point of that arc and edge."""
    tried, completed = collections.defaultdict(set), collections.defaultdict(set)
    for _, row in store.iterrows():
        if not isinstance(row.get("attempts"), str):
            continue
        for attempt in ast.literal_eval(row["attempts"]):
            name = characterize.run_name(attempt["recipe"], attempt["gmin"])
            tried[(row["arc"], row["edge"])].add(name)
            if attempt["status"] == "settled":
                completed[(row["arc"], row["edge"])].add(name)
    return {key: names - completed[key] for key, names in tried.items()}


def measure_point(point):
    """The point by recipes other than its neighbours', at the default gmin where a neighbour completed there.

    A run that the build tried on this arc and edge and that never completed there is skipped, since a stalled batch
    run costs about a minute.
    """
    order = [name for name in RECIPES if name not in point["used"]] + [name for name in RECIPES if name in point["used"]]
    dead = point.get("dead", set())
    trials = []
    gmins = [None] if "default" in point["methods"] else []
    for gmin in gmins:
        for recipe in order:
            if characterize.run_name(recipe, gmin) in dead:
                trials.append((recipe, gmin, "skipped"))
                continue
            result = run_point(point["make"](recipe, gmin))
            trials.append((recipe, gmin, result["status"]))
            if result["status"] in ("settled", "ended"):
                return dict(result, recipe=recipe, method="default", trials=trials)

    # try the neighbours' gmin pairs first, since they are the likeliest to complete
    pairs = sorted(ngspice.GMIN_PAIRS, key=lambda pair: f"{pair[0]:g}/{pair[1]:g}" not in point["pairs"])
    for pair in pairs:
        for recipe in order:
            if {characterize.run_name(recipe, gmin) for gmin in pair} & dead:
                trials.append((recipe, pair, "skipped"))
                continue

            # Skip the higher gmin once the lower one fails, since the pair needs both and a stall costs minutes.
            low = run_point(point["make"](recipe, pair[0]))
            high = run_point(point["make"](recipe, pair[1])) if low["status"] == "settled" else {"status": "skipped"}
            trials.append((recipe, pair, low["status"] + "/" + high["status"]))
            if "ended" in (low["status"], high["status"]):
                return dict(low if low["status"] == "ended" else high, recipe=recipe, method="zero_gmin", trials=trials)
            if low["status"] == high["status"] == "settled":
                share = pair[0] / (pair[1] - pair[0])
                values = {name: low[name] - share * (high[name] - low[name]) for name in ("delay", "transition")}
                return dict(values, status="settled", recipe=recipe, method="zero_gmin", trials=trials)
    return {"status": "failed", "trials": trials}


# Points below the kit's first load index, each run at the first, middle and last written slew: a pad with little
# more than its own capacitance on it (NEAR_ZERO pF outside the pin), and a share of the kit's first index
NEAR_ZERO = 0.02
FIRST_INDEX_SHARE = 0.3


def bracket(axis, value):
    """The table points on either side of a value, or the end pair nearest to a value outside the axis."""
    index = min(max(int(np.searchsorted(axis, value, side="right")) - 1, 0), len(axis) - 2)
    return axis[index], axis[index + 1]


def kit_first_load(kit_header, arc):
    key = (arc.cell, arc.pin, arc.related, arc.timing_type, "cell_rise")
    if key not in kit_header.tables:
        raise BenchError(f"{kit_header.path}: no {arc.timing_type} table of {arc.cell} {arc.related} to {arc.pin}")
    return kit_header.tables[key][1][0]


def below_points(written, kit_header, arc, edge, index_1):
    """Slew, table load and capacitor of each point below the kit's first load index."""
    offset = load_offset(written, arc, edge)
    slews = [index_1[0], index_1[(len(index_1) - 1) // 2], index_1[-1]]
    loads = [round(offset + NEAR_ZERO, 6), round(FIRST_INDEX_SHARE * kit_first_load(kit_header, arc), 6)]
    return [(slew, load, external_load(written, arc, edge, load)) for slew in slews for load in loads]


def unseen_points(settings, corner, written, store, ports, folder, kit_header):
    """Every rectangle centre of every written table, and the points below the kit's first load index, with the
    recipes of their neighbouring table points."""
    points, dead = [], never_completed(store)
    for arc in arcs.ARCS:
        names = [name for name in kit.TABLE_NAMES if (arc.cell, arc.pin, arc.related, arc.timing_type, name) in written.tables]
        if not names:
            continue
        index_1, index_2, _ = written.tables[(arc.cell, arc.pin, arc.related, arc.timing_type, names[0])]
        for edge in arcs.EDGES:
            centres = [("centre", slew, load, external_load(written, arc, edge, load))
                       for slew, load in tables.cell_centers(index_1, index_2)]
            below = [("below", *point) for point in below_points(written, kit_header, arc, edge, index_1)]
            for i, (place, slew, load, external) in enumerate(centres + below):
                used, methods, pairs = neighbour_recipes(store, arc, edge, bracket(index_1, slew),
                                                         bracket(index_2, load))
                label = f"{arc.name.replace('.', '_')}_{edge}_{i}"
                points.append({"arc": arc, "edge": edge, "slew": slew, "load": load, "external": external,
                               "place": place, "used": used, "methods": methods, "pairs": pairs,
                               "dead": dead.get((arc.name, edge), set()),
                               "make": (lambda recipe, gmin, arc=arc, edge=edge, slew=slew, external=external, label=label:
                                        point_job(settings, corner, written, arc, edge, slew, external,
                                                  ports[arc.cell], folder, label, recipe, gmin))})
    return points


def compare(point, result, written, accuracy):
    """Rows of the point's tables of its edge, each with its error over the bound."""
    arc, edge = point["arc"], point["edge"]
    rows = []
    for name in kit.TABLE_NAMES:
        key = (arc.cell, arc.pin, arc.related, arc.timing_type, name)
        if key not in written.tables or not name.startswith(("cell_" + edge, edge)):
            continue
        index_1, index_2, values = written.tables[key]
        table = tables.sta_value(index_1, index_2, values, point["slew"], point["load"])
        simulated = result["delay"] if name.startswith("cell") else result["transition"]
        limit = tables.bound(simulated, accuracy["unseen_pct"], accuracy["unseen_ps"])
        rows.append({"arc": arc.name, "table": name, "place": point["place"], "slew": point["slew"],
                     "load": point["load"],
                     "external": point["external"], "table_ns": table, "ngspice_ns": simulated,
                     "ratio": abs(table - simulated) / limit, "recipe": result["recipe"], "method": result["method"],
                     "neighbours": "+".join(sorted(point["used"]))})
    return rows


def summary(frame, corner_name, mismatches, failures, sample):
    """Worst ratio by arc and table, as a short Markdown report."""
    built = "a CI sample (padrate build --sample)" if sample else "a full build (padrate build)"
    lines = [f"# Unseen points at {corner_name}", "",
             "Written by the bench `unseen` (`python3 -m padrate.unseen`), which `signoff run signoff/padrate.toml` runs "
             f"on the build in build/. This report is of the store of {built}. "
             "Each point is simulated by plain ngspice and compared with the table as OpenSTA reads it, bilinear "
             "inside and the end intervals carried on outside. The points are the centre of every grid rectangle of a "
             f"written table, and below the kit's first load index a load of {NEAR_ZERO:g} pF on the pin and "
             f"{FIRST_INDEX_SHARE:g} times that index, each at the first, middle and last written slew. The ratio is "
             "the error over its bound of 5 percent or 2 ps, the larger. A three-state pad's table load includes the pad's "
             "own written capacitance, so its capacitor is the table load less that capacitance.", "",
             "| arc | table | centres | worst ratio | below the kit's index | worst ratio | recipes of the bench |",
             "|---|---|---|---|---|---|---|"]
    if not frame.empty:
        for (arc, table), group in frame.groupby(["arc", "table"], sort=False):
            recipes = ", ".join(sorted(set(group["recipe"] + " " + group["method"])))
            cells = []
            for place in ("centre", "below"):
                part = group[group["place"] == place]
                cells += [str(len(part)), f"{part['ratio'].max():.3f}" if len(part) else "none"]
            lines.append(f"| {arc} | {table} | {' | '.join(cells)} | {recipes} |")
    lines += ["", f"Function mismatches: {mismatches}. An enabled or driven output must settle to the value of Liberty's "
              "function, and a disabled pad's current must fall below the lower slew threshold share of its value "
              f"before the edge. Points that failed every recipe: {len(failures)}."]
    lines += [f"- {label}" for label in failures]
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
    timing, _, stored = store.load("build", corner.name)
    ports = kit.check_cells(arcs.BUILT_CELLS, corner_name=corner.name)
    folder = Path(settings["SIGNOFF_DIR"]) / "unseen"
    folder.mkdir(parents=True, exist_ok=True)

    # judge the written model: signoff's header and netlist, which must be the one the store was simulated with
    same_netlist(settings, stored)
    devices = {cell: dantenna_diodes(settings, corner, cell, ports[cell], folder) for cell in arcs.BUILT_CELLS}
    settings = dict(settings, diodes=stored["diodes"], devices=devices)
    accuracy = spec.timing()
    points = unseen_points(settings, corner, written, timing, ports, folder, kit.read_header(corner.name))

    # run the points, at most one ngspice per core of the affinity
    workers = len(os.sched_getaffinity(0))
    print(f"unseen bench: {len(points)} points at {corner.name} on {workers} cores", flush=True)
    rows, mismatches, failures = [], 0, []
    with concurrent.futures.ThreadPoolExecutor(workers) as threads:
        for point, result in zip(points, threads.map(measure_point, points)):
            label = f"{point['arc'].name} {point['edge']} slew {point['slew']:g} load {point['load']:g}"
            kind = outcome(result)
            if kind == "mismatch":
                mismatches += 1
                print(f"  {label}: ends at {result['final']}, not the function's value", flush=True)
                continue
            if kind == "failure":
                failures.append(label)
                print(f"  {label}: no recipe completes ({result['trials']})", flush=True)
                continue
            for row in compare(point, result, written, accuracy):
                rows.append(row)
                print(f"  {label} {row['table']}: table {row['table_ns']:.4f} ns, ngspice {row['ngspice_ns']:.4f} ns, "
                      f"{row['ratio']:.2f} of the bound ({row['method']}, {row['recipe']})", flush=True)

    # write the report
    report = Path("build/reports") / corner.name
    report.mkdir(parents=True, exist_ok=True)
    frame = pd.DataFrame(rows)
    frame.to_csv(report / "unseen.csv", index=False)
    (report / "unseen.md").write_text(summary(frame, corner.name, mismatches, failures, stored["sample"]))
    if failures:
        print(f"unseen bench: {len(failures)} points failed every recipe", file=sys.stderr)
        return 1
    if not rows:
        print("unseen bench: no table was compared", file=sys.stderr)
        return 1
    for arc, group in frame.groupby("arc", sort=False):
        print(f"worst ratio of {arc}: {group['ratio'].max():.4f}")
    worst = max(rows, key=lambda row: row["ratio"])
    print(f"worst point: {worst['arc']} {worst['table']} at {worst['slew']:g} ns, {worst['load']:g} pF")
    below = frame[frame["place"] == "below"]
    if below.empty:
        print("unseen bench: no point below the kit's first load index was compared", file=sys.stderr)
        return 1
    print(f"worst ratio below the kit's first load index: {below['ratio'].max():.4f}")
    print(f"worst_ratio = {worst['ratio']:.4f}")
    print(f"function_mismatches = {mismatches}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(spec.run(main, "unseen bench"))
    except (BenchError, FileNotFoundError, kit.KitError, models.ModelError, store.StoreError) as error:
        print(f"unseen bench: {error}", file=sys.stderr)
        sys.exit(1)
