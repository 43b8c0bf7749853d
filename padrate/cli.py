"""padrate command line"""

import argparse
import sys

from . import arcs, build, kit, library, limits, models, spec, store, tables

RELEASE_CORNERS = ["typ_1p2V_3p3V_25C"]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="padrate", description="Characterise the sg13g2_io pads and write their views.")
    commands = parser.add_subparsers(dest="command", required=True)

    run = commands.add_parser("build", help="characterise and write every view into build/")
    run.add_argument("--sample", action="store_true", help="the fixed CI sample: 3 slews by 3 loads")
    run.add_argument("--corner", action="append", help="a corner name (default: the release corners)")
    run.add_argument("--workers", type=int, default=None, help="worker processes (default: the cores)")
    run.add_argument("--root", default="build")
    run.add_argument("--cells", nargs="+", metavar="CELL", help="characterise only these cells (default: every built cell)")
    run.add_argument("--kit-models", action="store_true",
                     help="simulate with the kit's own diode models, without the transit-time correction")

    events = commands.add_parser("em", help="simulate the electromigration events of a stored build again and "
                                 "rewrite its views")
    events.add_argument("--corner", action="append")
    events.add_argument("--root", default="build")
    events.add_argument("--workers", type=int, default=None)
    events.add_argument("--cells", nargs="+", metavar="CELL", help="only these cells' events")
    events.add_argument("--temps", nargs="+", type=float, metavar="C", help="only these temperatures of the axis")
    events.add_argument("--kit-models", action="store_true",
                        help="simulate with the kit's own diode models, as the store was")

    rewrite = commands.add_parser("write", help="rewrite the views from the stored measurements")
    rewrite.add_argument("--corner", action="append")
    rewrite.add_argument("--root", default="build")

    arguments = parser.parse_args(argv)
    corners = arguments.corner or RELEASE_CORNERS
    try:
        spec.check()
        for name in corners:
            kit.corner(name)
        if arguments.command == "build":
            chosen = None
            if arguments.cells:
                unknown = sorted(set(arguments.cells) - set(arcs.BUILT_CELLS))
                if unknown:
                    raise kit.KitError(f"no built cell {', '.join(unknown)}; built cells: {', '.join(arcs.BUILT_CELLS)}")
                pool = arcs.sample_arcs() if arguments.sample else arcs.ARCS
                chosen = [arc for arc in pool if arc.cell in arguments.cells]
            for name in corners:
                build.Characterisation(arguments.root, name, arguments.sample, arguments.workers, chosen,
                                       diodes(arguments)).run()
        if arguments.command == "em":
            unknown = sorted(set(arguments.cells or ()) - set(arcs.BUILT_CELLS))
            if unknown:
                raise kit.KitError(f"no built cell {', '.join(unknown)}; built cells: {', '.join(arcs.BUILT_CELLS)}")
            for name in corners:
                build.electromigration(arguments.root, name, arguments.workers, arguments.cells, arguments.temps,
                                       diodes(arguments))
        for name in corners:
            path, findings = library.write(arguments.root, name)
            print(f"wrote {path}")
            for entry in findings["left_out"]:
                print(f"left out: {entry['arc']} {entry['table']}, kit median {entry['median_pct']:.1f} %")
            for entry in findings["failed"]:
                print(f"left out: {entry['arc']}, failed points: {'; '.join(entry['points'])}")
            for line in library.em_left_out_lines(findings):
                print(line)
        print(f"wrote {limits.write(arguments.root)}")
    except (kit.KitError, library.LibraryError, tables.TableError, models.ModelError, store.StoreError,
            spec.SpecError, FileNotFoundError) as error:
        print(f"padrate: {error}", file=sys.stderr)
        return 1
    return 0


def diodes(arguments):
    return models.KIT if arguments.kit_models else models.CORRECTED


if __name__ == "__main__":
    sys.exit(main())
