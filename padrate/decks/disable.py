"""Three-state disable: the driver's release, seen as the pad-pin current through a pull to the other rail"""

from .. import arcs, measure, ngspice
from . import failed, ramp, render, set_sides

PROBE = "vprobe#branch"


def deck(arc, corner, ports, models, netlist):
    return render("disable.sp.j2", cell=arc.cell, related=arc.related, pin=arc.pin, corner=corner,
                  models=models, netlist=netlist,
                  input_swing=arcs.swing(arc.related, corner), sides=sorted(arc.levels("rise")),
                  pull=arcs.PULL_OHMS, ports=ports)


def run(worker, arc, edge, slew, external, recipe, gmin):
    """One transient of one point: delay and transition in ns, or None and the reason in the attempt."""
    corner, header = worker.corner, worker.header
    session = worker.circuit(arc.name, deck(arc, corner, worker.ports[arc.cell], worker.models,
                                            worker.netlist))

    # falling enable, side inputs, pull rail and load
    high = arcs.swing(arc.related, corner)
    end = ramp(session, high, 0.0, slew * 1e-9 / 0.8)
    set_sides(session, arc, edge, corner)
    session.command(f"alter @vpull[dc] = {arcs.pull_rail(arc, edge, corner):g}")
    session.command(f"alter cload c={external * 1e-12:.6g}")

    # stop once the pad current has fallen past the lower slew threshold of its held value
    levels = arcs.edge_thresholds(header, edge, False)
    stop = ngspice.Stop(PROBE, end, below=levels["lower"] / 100, relative=True)
    result = session.transient(arcs.TIME_STEP, end + arcs.SETTLE_WINDOW, recipe, gmin, stop,
                               vectors=(arc.related, PROBE))
    attempt = {"recipe": recipe, "gmin": gmin or 0.0, "status": result.status, "points": result.points,
               "cpu": result.cpu}
    if result.status != "settled":
        return failed(attempt, result)
    try:
        values = measure.release(result.vectors["time"], result.vectors[arc.related], result.vectors[PROBE], high,
                                 arcs.EDGE_START, levels)
    except measure.MeasureError as error:
        attempt["error"] = str(error)
        return None, attempt
    return {name: value * 1e9 for name, value in values.items()}, attempt
