"""Delay and output slew of combinational and three-state enable arcs"""

from .. import arcs, measure, ngspice
from . import failed, ramp, render, set_sides


def deck(arc, corner, ports, models, netlist):
    return render("delay.sp.j2", cell=arc.cell, related=arc.related, pin=arc.pin, corner=corner,
                  models=models, netlist=netlist,
                  input_swing=arcs.swing(arc.related, corner), sides=sorted(arc.levels("rise")),
                  hold=arcs.HOLD_OHMS if arc.timing_type == arcs.ENABLE else None, ports=ports)


def run(worker, arc, edge, slew, external, recipe, gmin):
    """One transient of one point: delay and transition in ns, or None and the reason in the attempt."""
    corner, header = worker.corner, worker.header
    session = worker.circuit(arc.name, deck(arc, corner, worker.ports[arc.cell], worker.models,
                                            worker.netlist))

    # input edge, side inputs, hold and load
    rising = arcs.input_rises(arc, edge)
    high = arcs.swing(arc.related, corner)
    end = ramp(session, *((0.0, high) if rising else (high, 0.0)), slew * 1e-9 / 0.8)
    set_sides(session, arc, edge, corner)
    if arc.timing_type == arcs.ENABLE:
        session.command(f"alter @vhold[dc] = {arcs.pull_rail(arc, edge, corner):g}")
    session.command(f"alter cload c={external * 1e-12:.6g}")

    # stop once the output is near its final rail
    out_swing = arcs.swing(arc.pin, corner)
    settle = arcs.SETTLE_SHARE * out_swing
    stop = ngspice.Stop(arc.pin, end, above=out_swing - settle) if edge == "rise" else \
        ngspice.Stop(arc.pin, end, below=settle)
    result = session.transient(arcs.TIME_STEP, end + arcs.SETTLE_WINDOW, recipe, gmin, stop,
                               vectors=(arc.related, arc.pin))
    attempt = {"recipe": recipe, "gmin": gmin or 0.0, "status": result.status, "points": result.points,
               "cpu": result.cpu}
    if result.status != "settled":
        return failed(attempt, result)
    try:
        values = measure.timing(result.vectors["time"], result.vectors[arc.related], result.vectors[arc.pin],
                                high, out_swing, edge == "rise", rising, arcs.edge_thresholds(header, edge, rising))
    except measure.MeasureError as error:
        attempt["error"] = str(error)
        return None, attempt
    return {name: value * 1e9 for name, value in values.items()}, attempt
