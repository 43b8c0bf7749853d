"""Recipe completion survey on the grid corners"""

import ast
import sys
from collections import defaultdict
from pathlib import Path

from . import build, characterize, kit, ngspice

# Agreement asked of two recipes that both complete
AGREEMENT_PCT = 0.5


def corners_of(header, arc):
    slews, loads = build.base_grid(header, arc, sample=False)
    return [(slew, load) for slew in (slews[0], slews[-1]) for load in (loads[0], loads[-1])]


def summarise(records):
    """Completion by recipe and gmin, recipe disagreement and extrapolation error, as Markdown lines."""
    counts = defaultdict(lambda: [0, 0])
    disagreements, extrapolation = [], []
    for record in records:
        if "runs" not in record:
            raise RuntimeError(f"{record['arc']} {record['edge']} {record['slew']:g} ns {record['load']:g} pF "
                               f"was not surveyed: {record.get('failure')}")
        runs = ast.literal_eval(record["runs"])
        for run in runs:
            key = (record["arc"], record["edge"], run["recipe"], run["gmin"])
            counts[key][0] += run["completed"]
            counts[key][1] += 1

        # recipes that both complete at one gmin must agree
        by_gmin = defaultdict(list)
        for run in runs:
            if run["completed"]:
                by_gmin[run["gmin"]].append(run)
        for gmin, done in by_gmin.items():
            for name in ("delay", "transition"):
                values = [run[name] for run in done]
                if len(values) > 1:
                    spread = (max(values) - min(values)) / max(abs(min(values)), abs(max(values)), 1e-6) * 100
                    if spread > AGREEMENT_PCT:
                        disagreements.append(f"{record['arc']} {record['edge']} {record['slew']:g} ns {record['load']:g} pF "
                                             f"gmin {gmin:g} {name}: {spread:.2f} %")

        # zero-gmin extrapolation against a default-gmin run of the same recipe
        for recipe in ngspice.RECIPES:
            default = next((run for run in runs if run["recipe"] == recipe and run["gmin"] == 0 and run["completed"]), None)
            if default is None:
                continue
            for low, high in ngspice.GMIN_PAIRS:
                pair = [next((run for run in runs if run["recipe"] == recipe and run["gmin"] == gmin and run["completed"]), None)
                        for gmin in (low, high)]
                if None in pair:
                    continue
                share = low / (high - low)
                for name in ("delay", "transition"):
                    estimate = pair[0][name] - share * (pair[1][name] - pair[0][name])
                    extrapolation.append((abs(estimate - default[name]), record, recipe, (low, high), name, default[name]))
                break
    return counts, disagreements, extrapolation


def _gmin(value):
    return "default" if value == 0 else f"{value:g}"


def report(records, corner_name, seconds):
    counts, disagreements, extrapolation = summarise(records)
    lines = [f"# Recipe completion at {corner_name}", "",
             f"Made by `python3 -m padrate.survey --corner {corner_name}` in {seconds:.0f} s. Each of the four corners of the "
             "kit's grid of each arc and edge was run by every recipe at the default gmin and at every raised gmin, with "
             f"the stop rules of the build (settled at {characterize.SETTLE_SHARE:.0%} of the swing from the rail, "
             f"{ngspice.POINT_LIMIT} accepted points, or {ngspice.STALL_POINTS} points whose mean step is under "
             f"{ngspice.MIN_STEP:g} s).", "",
             "| arc | edge | recipe | gmin (S) | completed |", "|---|---|---|---|---|"]
    for (arc, edge, recipe, gmin), (done, total) in sorted(counts.items()):
        lines.append(f"| {arc} | {edge} | {recipe} | {_gmin(gmin)} | {done} of {total} |")
    lines += ["", "## Points by grid corner", "", "| arc | edge | slew (ns) | load (pF) | completed runs |", "|---|---|---|---|---|"]
    for record in records:
        runs = ast.literal_eval(record["runs"])
        done = [f"{run['recipe']} at {_gmin(run['gmin'])}" for run in runs if run["completed"]]
        lines.append(f"| {record['arc']} | {record['edge']} | {record['slew']:g} | {record['load']:g} | "
                     f"{', '.join(done) or 'none'} |")
    lines += ["", "## Agreement of recipes", ""]
    lines.append(f"Two recipes that complete at the same gmin must agree within {AGREEMENT_PCT} percent. "
                 + (f"{len(disagreements)} pairs do not:" if disagreements else "Every such pair does."))
    lines += [f"- {line}" for line in disagreements]
    lines += ["", "## Zero-gmin extrapolation against default-gmin runs", ""]
    accuracy = build.kit_accuracy()
    if extrapolation:
        worst = max(extrapolation, key=lambda item: item[0] / (build.tables.bound(item[5], accuracy["unseen_pct"],
                                                                                    accuracy["unseen_ps"]) / 5))
        error, record, recipe, pair, name, value = worst
        share = error / (build.tables.bound(value, accuracy["unseen_pct"], accuracy["unseen_ps"]) / 5)
        lines.append(f"{len(extrapolation)} comparisons. The worst is {error * 1000:.2f} ps on the {name} of {record['arc']} "
                     f"{record['edge']} at {record['slew']:g} ns, {record['load']:g} pF ({recipe}, pair {pair[0]:g}/{pair[1]:g} S), "
                     f"{share:.2f} of a fifth of the arc bound.")
    else:
        lines.append("No point completed at the default gmin, so the extrapolation could not be compared here.")
    return "\n".join(lines) + "\n"


def main(argv=None):
    import argparse
    parser = argparse.ArgumentParser(prog="python3 -m padrate.survey")
    parser.add_argument("--corner", default="typ_1p2V_3p3V_25C")
    parser.add_argument("--workers", type=int, default=None)
    parser.add_argument("--out", default=None)
    arguments = parser.parse_args(argv)
    header = kit.read_header(arguments.corner)
    tasks = [{"kind": "survey", "arc": arc.name, "edge": edge, "slew": slew, "load": load}
             for arc in characterize.ARCS for edge in ("rise", "fall") for slew, load in corners_of(header, arc)]
    pool = characterize.Pool(Path("build/runs/survey"), arguments.corner, arguments.workers)
    import time
    started = time.time()
    try:
        records = pool.run(tasks)
    finally:
        pool.close()
    text = report(sorted(records, key=lambda record: (record["arc"], record["edge"], record["slew"], record["load"])),
                  arguments.corner, time.time() - started)
    path = Path(arguments.out or f"reports/completion_{arguments.corner}.md")
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
