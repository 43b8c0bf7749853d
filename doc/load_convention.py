"""Three-state pad slews at signoff's load reading and at OpenSTA's"""

import json
import sys
from pathlib import Path

from padrate import characterize, models

CORNER = "typ_1p2V_3p3V_25C"
BUILD = Path("build")

# The items of signoff's arcs check that stand on tool: rows: arc, edge, input slew in ns, table load in pF
ITEMS = [("sg13g2_IOPadTriOut16mA.c2p.pad", "rise", 0.175, 2.0),
         ("sg13g2_IOPadTriOut16mA.c2p_en.pad.enable", "fall", 0.33, 1.0),
         ("sg13g2_IOPadTriOut16mA.c2p_en.pad.enable", "fall", 1.415, 2.0),
         ("sg13g2_IOPadTriOut16mA.c2p_en.pad.enable", "rise", 0.33, 1.0),
         ("sg13g2_IOPadTriOut16mA.c2p_en.pad.enable", "rise", 0.175, 2.0)]


def main():
    summary = json.loads((BUILD / "measurements" / CORNER / "grids.json").read_text())
    offsets = summary["offsets"]

    # each item at the table load, as signoff drives it, and less the pad's own capacitance, as OpenSTA reads it
    tasks = []
    for arc, edge, slew, load in ITEMS:
        for external in (load, load - offsets[f"{arc}/{edge}"]):
            tasks.append({"kind": "timing", "arc": arc, "edge": edge, "slew": slew, "load": load,
                          "external": round(external, 6), "role": "convention"})
    print(f"{len(tasks)} runs with {summary['netlist']}", file=sys.stderr, flush=True)
    pool = characterize.Pool(BUILD / "runs" / "convention", CORNER, None, models.CORRECTED,
                             (BUILD / "netlist" / "sg13g2_io.sp").resolve())
    try:
        records = pool.run(tasks, out=sys.stderr)
    finally:
        pool.close()

    # one row per item
    by_point = {(record["arc"], record["edge"], record["slew"], record["external"]): record for record in records}
    print("| arc | edge | slew (ns) | table load (pF) | slew at the table load (ps) | load less the pad (pF) | "
          "slew there (ps) |")
    print("|---|---|---|---|---|---|---|")
    for arc, edge, slew, load in ITEMS:
        reduced = round(load - offsets[f"{arc}/{edge}"], 6)
        full, less = by_point[(arc, edge, slew, load)], by_point[(arc, edge, slew, reduced)]
        print(f"| {arc} | {edge} | {slew:g} | {load:g} | {full['transition'] * 1000:.1f} | {reduced:.4f} | "
              f"{less['transition'] * 1000:.1f} |")


if __name__ == "__main__":
    main()
