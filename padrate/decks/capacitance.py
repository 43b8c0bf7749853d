"""Pin capacitance: charge into a pin over its swing for a slow ramp, at the default gmin"""

from .. import arcs, measure, ngspice
from . import ramp as set_ramp, render


def deck(pin, corner, ports, models, netlist):
    sides = {name: arcs.level_volts(level, name, corner) for name, level in pin.sides}
    return render("capacitance.sp.j2", cell=pin.cell, pin=pin.pin, corner=corner, models=models,
                  netlist=netlist, swing=arcs.swing(pin.pin, corner), sides=sides, loads=dict(pin.loads),
                  ports=ports)


def run(worker, pin, edge, ramp):
    """The pin's capacitance in pF for one edge, with the recipe that gave it and every attempt."""
    corner = worker.corner
    session = worker.circuit(f"{pin.cell}.{pin.pin}.capacitance",
                             deck(pin, corner, worker.ports[pin.cell], worker.models, worker.netlist))

    full = arcs.swing(pin.pin, corner)
    low, high = pin.margin * full, (1 - pin.margin) * full
    first, last = (low, high) if edge == "rise" else (high, low)
    end = set_ramp(session, first, last, ramp)
    attempts = []
    for recipe in ngspice.RECIPES:
        result = session.transient(arcs.TIME_STEP * 4, end + ramp / 4, recipe, None, None, vectors=("vin#branch",))
        attempts.append({"recipe": recipe, "status": result.status, "points": result.points, "cpu": result.cpu})
        if result.status == "ended":
            delivered = -measure.charge(result.vectors["time"], result.vectors["vin#branch"], 0.0, end + ramp / 4)
            return delivered / (last - first) * 1e12, recipe, attempts
    return None, "", attempts
