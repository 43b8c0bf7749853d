"""The diode correction against the kit's own models"""

import argparse
import os
import sys
import time
import tomllib
from pathlib import Path

import numpy as np

from . import arcs, build, characterize, kit, measure, models, netlist, spec, vectors
from .arcs import EDGES
from .decks import em
from .tables import bound

# The gate's fixed list of points, written by --probe
POINTS = Path("signoff/model_correction_points.toml")

# Figures of an event that the gate compares, on every pin
EM_KINDS = ("peak", "charge", "sq")

# Ladder stages at which a kit timing value may stand on the list: the default gmin and the lowest pair, since
# extrapolations from 1e-8 and 2e-8 S missed default-gmin runs by up to 14 ps
TIMING_STAGES = (0, 1)

# Grid events of a vector that the probe tries, in order, before it falls back to the window both runs reach
EM_CANDIDATES = 3

# The input stage's falling pad events, which the probe compares over the window both runs reach without trying the
# whole event. The kit's runs end at the receiver's secondary-protection diode, or close their windows by the session's
# history: sg13g2_IOPadIn's at 0.12 ns and 0.24 pF left 5.40, 5.51 and 6.44 percent of vss's charge to the remainder
# in three sessions, against the 5.5 that fails an event, and failed one CI run of the gate.
REACHED = ("sg13g2_IOPadIn.10pad", "sg13g2_IOPadInOut30mA.10pad.c2p_en0.c2p0")


class GateError(Exception):
    """The fixed list is missing or garbled, or a run of the gate could not be judged."""


# The fixed list

def read_points(path=POINTS):
    """The gate's points: timing, em and unjudged entries, each checked for its fields."""
    try:
        with open(path, "rb") as handle:
            table = tomllib.load(handle)
    except FileNotFoundError:
        raise GateError(f"{path} is missing; run python3 -m padrate.correction --probe") from None
    except tomllib.TOMLDecodeError as error:
        raise GateError(f"{path}: {error}") from None
    fields = {"timing": {"arc": str, "edge": str, "slew": float, "load": float, "stage": int, "recipe": str},
              "em": {"vector": str, "slew": float, "load": float, "temp": float, "stage": int, "recipe": str,
                     "window": str},
              "unjudged": {"item": str, "reason": str}}
    unknown = set(table) - set(fields) - {"corner"}
    if unknown:
        raise GateError(f"{path}: unknown entries {', '.join(sorted(unknown))}")
    for kind, wanted in fields.items():
        for entry in table.get(kind, []):
            for name, kind_of in wanted.items():
                value = entry.get(name)
                if kind_of is float and isinstance(value, int) and not isinstance(value, bool):
                    entry[name] = value = float(value)
                if not isinstance(value, kind_of):
                    raise GateError(f"{path}: a {kind} entry needs {name} as {kind_of.__name__}: {entry}")
            if kind == "timing":
                arcs.arc_named(entry["arc"])
                if entry["edge"] not in EDGES or entry["stage"] not in TIMING_STAGES:
                    raise GateError(f"{path}: a timing entry needs an edge of {EDGES} and a stage of "
                                    f"{TIMING_STAGES}: {entry}")
            if kind == "em":
                vectors.vector_named(entry["vector"])
                if entry["window"] not in ("whole", "reached"):
                    raise GateError(f"{path}: an em entry's window is whole or reached: {entry}")
            if kind in ("timing", "em") and entry["recipe"] not in characterize.ngspice.RECIPES:
                raise GateError(f"{path}: no recipe {entry['recipe']}: {entry}")
    if not table.get("timing") or not table.get("em"):
        raise GateError(f"{path}: the list holds no timing or no em entries")
    return table


# Comparison

def timing_ratio(corrected, reference, bounds):
    """The corrected value's error against the kit's, over the larger of timing_pct of the kit's value and
    timing_ps, both in ns."""
    bound = max(bounds["timing_pct"] / 100 * abs(reference), bounds["timing_ps"] * 1e-3)
    return abs(corrected - reference) / bound


def em_ratios(corrected, reference, percent):
    """Each pin's and kind's error over its bound: percent of the kit's figure, or of the event's largest kit figure
    of the same kind, the larger. corrected and reference map (pin, kind) to the figure."""
    ratios = {}
    for kind in EM_KINDS:
        keys = [key for key in reference if key[1] == kind]
        largest = max((abs(reference[key]) for key in keys), default=0.0)
        for key in keys:
            if key not in corrected:
                raise GateError(f"the corrected run has no {key[1]} on {key[0]}")
            bound = percent / 100 * max(abs(reference[key]), largest)
            if bound == 0.0:
                raise GateError(f"the event's {kind} is zero on every pin, so it bounds nothing")
            ratios[key] = abs(corrected[key] - reference[key]) / bound
    return ratios


def worst(ratios):
    """The key and value of the largest ratio, or (None, 0.0) where there is none."""
    if not ratios:
        return None, 0.0
    key = max(ratios, key=lambda item: ratios[item])
    return key, ratios[key]


def event_figures(record, pins):
    """(pin, kind) -> figure of a whole event's record."""
    return {(pin, kind): float(record[f"{pin}.{kind}"]) for pin in pins for kind in EM_KINDS}


def reached_figures(waveforms, until):
    """(pin, kind) -> figure of each pin's current over the run's time up to until: peak, charge and
    squared-current integral, with the last value interpolated at until."""
    time = np.asarray(waveforms["time"], dtype=float)
    if time.size < 2 or until <= time[0]:
        raise GateError("a run reached no window to compare")
    inside = time < until
    cut = np.append(time[inside], until)
    figures = {}
    for pin, current in waveforms["currents"].items():
        current = np.asarray(current, dtype=float)
        values = np.append(current[inside], np.interp(until, time, current))
        figures[(pin, "peak")] = measure.peak(values)
        figures[(pin, "charge")] = float(np.trapezoid(values, cut))
        figures[(pin, "sq")] = float(np.trapezoid(values * values, cut))
    return figures


# Runs

def kit_recipe_first(entry):
    return ",".join([entry["recipe"]] + [name for name in characterize.ngspice.RECIPES if name != entry["recipe"]])


def timing_task(entry, side):
    """The kit's point at its listed stage and recipe alone; the corrected point by the build's method, with the
    kit's recipe first."""
    task = {"kind": "timing", "arc": entry["arc"], "edge": entry["edge"], "slew": entry["slew"], "load": entry["load"],
            "external": entry["load"], "role": "gate", "exclude": ""}
    if side == models.KIT:
        return dict(task, start=entry["stage"], recipes=entry["recipe"], only=True)
    return dict(task, start=0, recipes=kit_recipe_first(entry))


def em_task(entry, side):
    task = {"kind": "em", "vector": entry["vector"], "slew": entry["slew"], "load": entry["load"],
            "temp": entry["temp"], "external": entry["load"], "exclude": ""}
    if entry["window"] == "reached":
        return dict(task, kind="reach", recipes=entry["recipe"])
    if side == models.KIT:
        return dict(task, start=entry["stage"], recipes=entry["recipe"], only=True)
    return dict(task, start=0, recipes=kit_recipe_first(entry))


def run_side(side, tasks, folder, corner_name, workers, netlist):
    pool = characterize.Pool(Path(folder) / side, corner_name, workers, side, netlist)
    try:
        print(f"model correction gate: {len(tasks)} runs with the {side} diode models on {pool.workers} workers",
              flush=True)
        return pool.run(tasks)
    finally:
        pool.close()


def _key(record):
    if record["kind"] == "timing":
        return ("timing", record["arc"], record["edge"], round(record["slew"], 6), round(record["load"], 6))
    return ("em", record["vector"], round(record["slew"], 6), round(record["load"], 6), record["temp"])


def judge(points, kit_records, corrected_records, accuracy):
    """Rows of every listed point with its worst ratio, or the reason it could not be judged."""
    kit_by = {_key(record): record for record in kit_records}
    corrected_by = {_key(record): record for record in corrected_records}
    rows = []
    for entry in points["timing"]:
        key = ("timing", entry["arc"], entry["edge"], round(entry["slew"], 6), round(entry["load"], 6))
        kit_record, corrected = kit_by.get(key, {}), corrected_by.get(key, {})
        row = {"kind": "timing", "item": f"{entry['arc']} {entry['edge']}", "slew": entry["slew"],
               "load": entry["load"], "kit": f"stage {entry['stage']}, {entry['recipe']}"}
        if kit_record.get("delay") is None:
            rows.append(dict(row, status="kit incomplete", reason=kit_record.get("failure", "no kit value")))
            continue
        if corrected.get("delay") is None:
            rows.append(dict(row, status="corrected incomplete", reason=corrected.get("failure", "no value")))
            continue
        ratios = {name: timing_ratio(corrected[name], kit_record[name], accuracy) for name in ("delay", "transition")}
        name, ratio = worst(ratios)
        rows.append(dict(row, status="judged", ratio=ratio, figure=name, kit_value=kit_record[name],
                         corrected_value=corrected[name],
                         corrected=f"{corrected['method']}, {corrected['recipe']}"))
    for entry in points["em"]:
        key = ("em", entry["vector"], round(entry["slew"], 6), round(entry["load"], 6), entry["temp"])
        kit_record, corrected = kit_by.get(key, {}), corrected_by.get(key, {})
        row = {"kind": "em", "item": entry["vector"], "slew": entry["slew"], "load": entry["load"],
               "kit": f"stage {entry['stage']}, {entry['recipe']}" if entry["window"] == "whole"
               else f"default gmin, {entry['recipe']}, reached window"}
        pins = sorted(em.sources(vectors.vector_named(entry["vector"])))
        try:
            if entry["window"] == "whole":
                if kit_record.get("method", "failed") == "failed":
                    rows.append(dict(row, status="kit incomplete", reason=kit_record.get("failure", "no kit value")))
                    continue
                if corrected.get("method", "failed") == "failed":
                    rows.append(dict(row, status="corrected incomplete", reason=corrected.get("failure", "no value")))
                    continue
                reference, found = event_figures(kit_record, pins), event_figures(corrected, pins)
                window = "whole event"
            else:
                if "waveforms" not in kit_record or "waveforms" not in corrected:
                    rows.append(dict(row, status="kit incomplete" if "waveforms" not in kit_record
                                     else "corrected incomplete", reason="no waveform"))
                    continue
                until = min(kit_record["waveforms"]["time"][-1], corrected["waveforms"]["time"][-1])
                reference = reached_figures(kit_record["waveforms"], until)
                found = reached_figures(corrected["waveforms"], until)
                window = f"to {(until - arcs.EDGE_START) * 1e9:.3g} ns after the edge ({kit_record['status']} kit run)"
        except GateError as error:
            rows.append(dict(row, status="unjudged", reason=str(error)))
            continue
        # the gate holds each path's figures; every pin's are compared too, for the report
        gated = path_pins(entry["vector"])
        ratios = em_ratios({key: value for key, value in found.items() if key[0] in gated},
                           {key: value for key, value in reference.items() if key[0] in gated}, accuracy["em_pct"])
        (pin, kind), ratio = worst(ratios)
        pins = em_ratios(found, reference, accuracy["em_pct"])
        (other, other_kind), other_ratio = worst(pins)
        rows.append(dict(row, status="judged", ratio=ratio, figure=f"{pin}.{kind}", kit_value=reference[(pin, kind)],
                         corrected_value=found[(pin, kind)], window=window, pin_ratio=other_ratio,
                         pin_figure=f"{other}.{other_kind}",
                         corrected=f"{corrected.get('method', 'default')}, {corrected.get('recipe', entry['recipe'])}"))
    return rows


def path_pins(name):
    """The pins that carry the paths a vector activates."""
    return {vectors.PATHS[path].pin for path in vectors.vector_named(name).paths()}


def report(rows, points, corner_name, seconds):
    """The gate's rows as a short Markdown report."""
    bounds = spec.section("accuracy", "model_correction")
    lines = [f"# Diode correction against the kit's models at {corner_name}", "",
             "Written by the bench `model_correction` (`python3 -m padrate.correction`), which `signoff run "
             "signoff/padrate.toml` runs. Each point of the fixed list (signoff/model_correction_points.toml) is "
             "simulated with the kit's own diode models, at the ladder stage and recipe that the list names, and with "
             "dantenna's area and perimeter diodes at tt = 0 by the build's method. Both sides load the kit's model "
             "sections unchanged; the kit side loads build/netlist/sg13g2_io_kit.sp (the kit's netlist with the "
             "substrate tie) and the corrected side signoff's netlist, build/netlist/sg13g2_io.sp, in which each "
             "subcircuit that uses dantenna holds its own corrected copy. Every run reads each dantenna diode's tt "
             "back. Delays and slews must agree within "
             f"{bounds['timing_pct']:g} percent or {bounds['timing_ps']:g} ps, the larger. The peak, charge and "
             f"squared-current integral of each path must agree within {bounds['em_pct']:g} percent of the kit's "
             "figure or of the event's largest kit path figure of the same kind, the larger. The ratio is the error "
             "over its bound. "
             f"The gate took {seconds:.0f} s.", "",
             "| kind | item | slew (ns) | load (pF) | kit run | corrected run | status | worst figure | kit | corrected "
             "| ratio |", "|---|---|---|---|---|---|---|---|---|---|---|"]
    for row in rows:
        if row["status"] == "judged":
            values = (row["figure"], f"{row['kit_value']:.6g}", f"{row['corrected_value']:.6g}", f"{row['ratio']:.3f}")
        else:
            values = (row.get("reason", ""), "", "", "")
        lines.append(f"| {row['kind']} | {row['item']} | {row['slew']:g} | {row['load']:g} | {row['kit']} | "
                     f"{row.get('corrected', '')} | {row['status']} | " + " | ".join(values) + " |")
    events = [row for row in rows if "pin_ratio" in row]
    if events:
        lines += ["", "The gate holds the figures of the paths that each vector activates, each on the pin that "
                  "carries it alone. Every pin of each event is compared the same way below, with the event's largest "
                  "figure of a kind taken over all its pins; these ratios are reported and gate nothing. An input "
                  "pin's current charges the pad's own capacitance, where the kit's value comes from a gmin pair and "
                  "carries the gmin times tt diffusion capacitance that the extrapolation removes only in part.", "",
                  "| item | worst pin figure | ratio |", "|---|---|---|"]
        lines += [f"| {row['item']} | {row['pin_figure']} | {row['pin_ratio']:.3f} |" for row in events]
    windows = [row for row in rows if row.get("window", "whole event") != "whole event"]
    if windows:
        lines += ["", "The kit's models complete no event of these vectors, so each is compared over the window that "
                  "both runs reach:"]
        lines += [f"- {row['item']} at {row['slew']:g} ns and {row['load']:g} pF: {row['window']}" for row in windows]
    lines += ["", "Not judged by the gate:"]
    lines += [f"- {entry['item']}: {entry['reason']}" for entry in points.get("unjudged", [])] or ["- none"]
    return "\n".join(lines) + "\n"


def gate(workers=None):
    settings = {name: os.environ.get(name) for name in ("SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_HEADER",
                                                         "SIGNOFF_NETLIST")}
    missing = [name for name, value in settings.items() if not value]
    if missing:
        raise GateError(f"the bench runs under signoff; {', '.join(missing)} not set")
    corner_name = settings["SIGNOFF_CORNER"]
    same_models(Path(settings["SIGNOFF_HEADER"]).read_text(), kit.corner(corner_name))
    points = read_points()
    if points.get("corner") != corner_name:
        raise GateError(f"{POINTS} holds points of {points.get('corner')}, not of {corner_name}")
    accuracy = spec.section("accuracy", "model_correction")
    started = time.time()
    folder = Path(settings["SIGNOFF_DIR"]) / "model_correction"

    # signoff's netlist on the corrected side, the kit's with the same substrate tie on the other; every session
    # reads each dantenna diode's tt back, so a netlist of the wrong side stops the gate
    netlists = {models.CORRECTED: Path(settings["SIGNOFF_NETLIST"]).resolve(),
                models.KIT: netlist.write(Path("build"), models.KIT)}

    # kit's runs first, since a reached window of the corrected run is cut where the kit's ends
    records = {}
    for side in (models.KIT, models.CORRECTED):
        tasks = [timing_task(entry, side) for entry in points["timing"]] + \
                [em_task(entry, side) for entry in points["em"]]
        records[side] = run_side(side, tasks, folder, corner_name, workers, netlists[side])
    rows = judge(points, records[models.KIT], records[models.CORRECTED], accuracy)
    points = dict(points, unjudged=points.get("unjudged", []) + unlisted(points))

    # write the report
    out = Path("build/reports") / corner_name
    out.mkdir(parents=True, exist_ok=True)
    (out / "model_correction.md").write_text(report(rows, points, corner_name, time.time() - started))
    for row in rows:
        shown = f"{row['ratio']:.3f} of the bound on {row['figure']}" if row["status"] == "judged" else \
            f"{row['status']}: {row.get('reason', '')}"
        print(f"  {row['kind']} {row['item']} slew {row['slew']:g} load {row['load']:g}: {shown}", flush=True)
    for kind in ("timing", "em"):
        judged = [row["ratio"] for row in rows if row["kind"] == kind and row["status"] == "judged"]
        if not judged:
            raise GateError(f"no {kind} point was judged")
        print(f"{kind}_worst_ratio = {max(judged):.4f}")
    print(f"em_pin_worst_ratio = {max(row['pin_ratio'] for row in rows if 'pin_ratio' in row):.4f}")
    print(f"kit_incomplete = {sum(row['status'] == 'kit incomplete' for row in rows)}")
    print(f"corrected_incomplete = {sum(row['status'] == 'corrected incomplete' for row in rows)}")
    print(f"unjudged = {sum(row['status'] == 'unjudged' for row in rows) + len(points.get('unjudged', []))}")
    return 0


def same_models(header, corner):
    """Stop unless signoff's header loads exactly the kit's model sections that the kit side of the gate loads."""
    loads = [line.strip() for line in header.splitlines() if line.strip().lower().startswith((".lib", ".include"))]
    own = models.lines(corner)
    if loads != own:
        raise GateError(f"signoff's header loads {loads}, not the kit's model sections {own}")


def unlisted(points):
    """Entries for each edge of a CI sample arc and each vector that the list holds no point of."""
    timing = {(entry["arc"], entry["edge"]) for entry in points["timing"]}
    events = {entry["vector"] for entry in points["em"]}
    named = {entry["item"] for entry in points.get("unjudged", [])}
    found = [{"item": f"{arc.name} {edge}", "reason": "no grid corner of this edge completes with the kit's models at "
              "the default gmin or the lowest gmin pair (python3 -m padrate.correction --probe)"}
             for arc in arcs.sample_arcs() for edge in EDGES
             if (arc.name, edge) not in timing and arc.name not in named]
    found += [{"item": vector.name, "reason": "no event on the list"} for cell in arcs.BUILT_CELLS
              for vector in vectors.cell_vectors(cell) if vector.name not in events]
    return found


# The probe that writes the fixed list

def grid_corners(header, arc):
    slews, loads = build.base_grid(header, arc, sample=True)
    return [(edge, slew, load) for edge in EDGES for slew in (slews[0], slews[-1]) for load in (loads[0], loads[-1])]


def em_candidates(header, vector):
    """The vector's grid events at the corner's temperature in the probe's order: the CI sample's slew and load
    first, then the other loads at that slew, the largest first, then the other slews."""
    slews, loads, _ = build.em_grid(header, vector, sample=False)
    first = [(slews[0], loads[1]), (slews[0], loads[-1]), (slews[0], loads[0])]
    return first + [(slew, load) for slew in slews[1:] for load in loads]


def probe(corner_name, workers, out):
    """Find, with the kit's models, the grid corners of the CI sample's arcs whose values come from the default gmin
    or the lowest pair, and one event of every vector at the corner's temperature that the kit completes."""
    header = kit.read_header(corner_name)
    temp = float(kit.corner(corner_name).temp)
    started = time.time()
    pool = characterize.Pool(Path("build/runs/probe"), corner_name, workers, models.KIT,
                             netlist.write(Path("build"), models.KIT))
    try:
        # timing: the default gmin with checks, then the lowest pair where that failed
        tasks = [{"kind": "timing", "arc": arc.name, "edge": edge, "slew": slew, "load": load, "external": load,
                  "role": "probe", "start": 0, "only": True, "checks": True, "exclude": ""}
                 for arc in arcs.sample_arcs() for edge, slew, load in grid_corners(header, arc)]
        done = pool.run(tasks)
        failed = {(record["arc"], record["edge"], record["slew"], record["load"]) for record in done
                  if record.get("delay") is None}
        again = [dict(task, start=1, checks=False) for task in tasks
                 if (task["arc"], task["edge"], task["slew"], task["load"]) in failed]
        done = [record for record in done if record.get("delay") is not None] + pool.run(again)

        # events: each vector's candidates in rounds, until the kit completes one
        left = {vector.name: em_candidates(header, vector)[:EM_CANDIDATES]
                for cell in arcs.BUILT_CELLS for vector in vectors.cell_vectors(cell)}
        events = {name: {"vector": name, "slew": candidates[0][0], "load": candidates[0][1], "temp": temp, "stage": 0,
                         "recipe": "fast", "window": "reached"} for name, candidates in left.items() if name in REACHED}
        for round_index in range(EM_CANDIDATES):
            tasks = [{"kind": "em", "vector": name, "slew": candidates[round_index][0],
                      "load": candidates[round_index][1], "temp": temp, "external": candidates[round_index][1],
                      "exclude": ""} for name, candidates in left.items() if name not in events]
            for record in pool.run(tasks):
                if record.get("method", "failed") != "failed":
                    events[record["vector"]] = dict(record, window="whole")
        for name, candidates in left.items():
            if name not in events:
                slew, load = candidates[0]
                events[name] = {"vector": name, "slew": slew, "load": load, "temp": temp, "stage": 0,
                                "recipe": "fast", "window": "reached"}
        events = [events[name] for name in left]
    finally:
        pool.close()
    text = points_file(corner_name, done, events, time.time() - started)
    Path(out).write_text(text)
    print(f"wrote {out}", flush=True)


def points_file(corner_name, timing, events, seconds):
    """The fixed list as TOML, with the probe's reference checks in its comments."""
    accuracy = spec.timing()
    lines = ["# Fixed points of the diode correction gate (python3 -m padrate.correction).",
             f"# Written by `python3 -m padrate.correction --probe`, which ran the kit's own diode models in {seconds:.0f} s.",
             "# A timing point stands here where the kit's value comes from the default gmin or the lowest gmin pair;",
             "# an event where the kit's models complete it, else, and for the input stage's falling pad events, the",
             "# gate compares the window that both runs reach.",
             "", f'corner = "{corner_name}"', ""]
    judged = set()
    worst_extrapolation, worst_spread = 0.0, 0.0
    for record in sorted(timing, key=lambda item: (item["arc"], item["edge"], item["slew"], item["load"])):
        if record.get("delay") is None or record.get("stage") not in TIMING_STAGES:
            continue
        judged.add(record["arc"])
        for name in ("delay", "transition"):
            if record.get(f"{name}_extrapolated") is not None:
                fifth = bound(record[name], accuracy["unseen_pct"], accuracy["unseen_ps"]) / 5
                worst_extrapolation = max(worst_extrapolation, abs(record[f"{name}_extrapolated"] - record[name]) / fifth)
        worst_spread = max(worst_spread, record.get("recipe_spread") or 0.0)
        lines += ["[[timing]]", f'arc = "{record["arc"]}"', f'edge = "{record["edge"]}"', f"slew = {record['slew']!r}",
                  f"load = {record['load']!r}", f"stage = {record['stage']}", f'recipe = "{record["recipe"]}"',
                  f"# kit: delay {record['delay']:.6g} ns, transition {record['transition']:.6g} ns", ""]
    for event in events:
        lines += ["[[em]]", f'vector = "{event["vector"]}"', f"slew = {event['slew']!r}", f"load = {event['load']!r}",
                  f"temp = {float(event['temp'])!r}", f"stage = {event['stage']}", f'recipe = "{event["recipe"]}"',
                  f'window = "{event["window"]}"', ""]
    for arc in arcs.sample_arcs():
        if arc.name not in judged:
            lines += ["[[unjudged]]", f'item = "{arc.name}"',
                      'reason = "no grid corner completes with the kit\'s models at the default gmin or the lowest pair"',
                      ""]
    lines.insert(6, f"# Kit reference checks of the probe: extrapolation from the lowest completing pair against "
                    f"default-gmin runs, worst {worst_extrapolation:.2f} of a fifth of the arc bound; two recipes, "
                    f"worst spread {worst_spread * 100:.3f} percent.")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m padrate.correction", description=__doc__)
    parser.add_argument("--probe", action="store_true", help="write the fixed list from runs of the kit's models")
    parser.add_argument("--corner", default="typ_1p2V_3p3V_25C")
    parser.add_argument("--workers", type=int, default=None)
    parser.add_argument("--out", default=str(POINTS))
    arguments = parser.parse_args(argv)
    try:
        if arguments.probe:
            probe(arguments.corner, arguments.workers, arguments.out)
            return 0
        return gate(arguments.workers)
    except (GateError, kit.KitError, models.ModelError, spec.SpecError) as error:
        print(f"model correction gate: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(spec.run(main, "model correction gate"))
