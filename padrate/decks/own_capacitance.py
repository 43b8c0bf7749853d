"""Own capacitance of a driven output pin: the small-signal admittance of the pin held at its final rail, with the
cell's inputs at their levels after the event, so that the driver holds the pin as it does at an event's end"""

import math

from .. import arcs, kit, ngspice, vectors
from . import render

# Frequency of the small-signal admittance. The driver's conductance is the real part and the pin's capacitance
# the imaginary part over the angular frequency, as long as the frequency lies far below the poles of the driver
# and its gates, which the pads' edges of a few hundred picoseconds put above 100 MHz.
FREQUENCY = 1e6


def inputs(vector, corner):
    """Each input's level after the event: the related input at the end of its edge, the side inputs held."""
    levels = {vector.related: arcs.swing(vector.input_swing_pin(), corner) if vector.edge == vectors.RISE else 0.0}
    levels.update({name: arcs.level_volts(level, name, corner) for name, level in vector.sides})
    return levels


def deck(vector, corner, ports, temp):
    return render("own_capacitance.sp.j2", vector=vector.notation, cell=vector.cell, pin=vector.pin, corner=corner,
                  temp=temp, models=ngspice.model_lines(corner), netlist=kit.netlist_path(),
                  inputs=inputs(vector, corner), ports=ports)


def capacitance(admittance, frequency):
    """The capacitance in F of a pin's admittance, given as the branch current of the source that holds it at 1 V of
    small signal: the source's branch current flows into its positive node, the pin, so the current into the cell
    is its negative."""
    value = -complex(admittance).imag / (2 * math.pi * frequency)
    if not math.isfinite(value):
        raise ngspice.NgspiceError(f"the admittance {admittance} gives no capacitance")
    return value


def run(worker, vector, temp, level, frequency=FREQUENCY):
    """The pin's own capacitance in pF at the given level and temperature, at the default options."""
    corner = worker.corner
    session = worker.circuit(f"{vector.name}@{temp:g}.own", deck(vector, corner, worker.ports[vector.cell], temp))
    session.command(f"alter @vpin[dc] = {level:.6g}")
    return capacitance(session.admittance("vpin", frequency), frequency) * 1e12
