"""Own capacitance of a driven output pin: the small-signal admittance of the pin held at its final rail, with the
cell's inputs at their levels after the event, so that the driver holds the pin as it does at an event's end"""

import math

from .. import arcs, netlist, ngspice, vectors
from . import SUPPLY_SOURCES, render

# Frequency of the small-signal admittance. The driver's conductance is the real part and the pin's capacitance
# the imaginary part over the angular frequency, as long as the frequency lies far below the poles of the driver
# and its gates, which the pads' edges of a few hundred picoseconds put above 100 MHz.
FREQUENCY = 1e6


def inputs(vector, corner):
    """Each input's level after the event: the related input at the end of its edge, the side inputs held."""
    levels = {vector.related: arcs.swing(vector.input_swing_pin(), corner) if vector.edge == vectors.RISE else 0.0}
    levels.update({name: arcs.level_volts(level, name, corner) for name, level in vector.sides})
    return levels


def deck(vector, corner, ports, temp, models, netlist_path):
    return render("own_capacitance.sp.j2", vector=vector.notation, cell=vector.cell, pin=vector.pin, corner=corner,
                  temp=temp, models=models, netlist=netlist_path,
                  inputs=inputs(vector, corner), ports=ports)


# Share of the output's own capacitance by which its parts, to each pin's rail and to the substrate, may miss it in
# sum. The small-signal currents of every source obey Kirchhoff's law, so only the solver's rounding is allowed.
SPLIT_SHARE = 1e-3


def capacitance(current, frequency):
    """The capacitance in F behind the small-signal branch current of a source at 1 V: the current flows from the
    source's positive node, its pin, through the source, so a pin held by the source at 1 V of small signal draws
    minus it into the cell through a capacitance, and a rail source takes it out of the cell through one."""
    value = complex(current).imag / (2 * math.pi * frequency)
    if not math.isfinite(value):
        raise ngspice.NgspiceError(f"the current {current} gives no capacitance")
    return value


def sources(vector, corner):
    """The source of each pin but the output, by pin, and the substrate's tie."""
    names = dict(SUPPLY_SOURCES, **{"sub!": netlist.SUBSTRATE_SOURCE})
    names.update({name: f"vin_{name}" for name in inputs(vector, corner)})
    return names


def run(worker, vector, temp, level, frequency=FREQUENCY):
    """The output's own capacitance in pF at the given level and temperature, at the default options: its whole
    ("total") and its parts to each other pin's rail and to the substrate, by pin."""
    corner = worker.corner
    session = worker.circuit(f"{vector.name}@{temp:g}.own",
                             deck(vector, corner, worker.ports[vector.cell], temp, worker.models, worker.netlist))
    session.command(f"alter @vpin[dc] = {level:.6g}")
    names = sources(vector, corner)
    currents = session.admittances(["vpin", *names.values()], frequency)
    total = -capacitance(currents["vpin"], frequency)
    parts = {pin: capacitance(currents[name], frequency) for pin, name in names.items()}
    if abs(sum(parts.values()) - total) > SPLIT_SHARE * abs(total):
        raise ngspice.NgspiceError(f"the parts of the own capacitance add up to {sum(parts.values()) * 1e12:.4g} pF, "
                                   f"against its whole {total * 1e12:.4g} pF")
    return {"total": total * 1e12, **{pin: value * 1e12 for pin, value in parts.items()}}
