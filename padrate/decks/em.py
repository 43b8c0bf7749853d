"""Electromigration events: every pin's current over one input event, from its own source"""

import numpy as np

from .. import arcs, measure, ngspice, vectors
from . import SUPPLY_SOURCES, failed, ramp, render, set_sides

# Share of its swing from the final rail within which the output must be before an event's window may close. The
# charge still to move beyond it is added analytically (measure.event).
WINDOW_SHARE = 0.05

# Share of a pin's charge that the window's end may leave to the analytic remainder. The remainder is the load
# times the output's distance to its rail, exact for a linear load, and on the carrying supply the load and the
# output's own capacitance at its final rail to the other rails (own_capacitance.py) times the same distance. The
# window closes with the output within WINDOW_SHARE of its rail, so the output pin's added share is at most that
# share of its swing's charge, and the carrying supply's is less, since its charge holds the short circuit too. A
# tenth more allows for an output that ends beyond its rail.
ADDED_SHARE_LIMIT = 1.1 * WINDOW_SHARE

# Figures of a run that describe its window rather than the event, which are not extrapolated to zero gmin
WINDOW_FIELDS = ("window_ns", "output_end")

# Longest time after the input ramp that an event's window may take. The CI sample's completed windows end within
# 18 ns of the edge.
EVENT_WINDOW = 50e-9

# Accepted points after which an event's run counts as stalled: 10,000 points cover EVENT_WINDOW at the longest
# step, while a run that crawls at a few femtoseconds a step would otherwise take minutes to reach the timing runs'
# limit
POINT_LIMIT = 15_000

# The output's load capacitor, whose own current is the output pin's
LOAD = "cload"

# A released pad is held at its starting rail by a switched pull, opened at this time, ahead of the input edge
HOLD_OPEN = 0.5 * arcs.EDGE_START


def sources(vector):
    """The element that carries each pin's current, by pin: the sources of the four supplies, the input and the
    side inputs, and the output's load capacitor."""
    names = dict(SUPPLY_SOURCES, **{vector.related: "vin"})
    names.update({pin: f"vside_{pin}" for pin, _ in vector.sides})
    names[vector.pin] = LOAD
    return names


def current_vectors(vector):
    """The ngspice vector of each pin's current, by pin. A pin's current into the cell is minus each: a source's
    branch current flows from its positive node, the pin, through the source, and the load's current flows from
    the output pin through the capacitor."""
    return {pin: f"@{name}[i]" if name == LOAD else f"{name}#branch" for pin, name in sources(vector).items()}


def final_level(vector, corner):
    """The output's rail at the end of the event: the driven rail, or the level a released pad keeps."""
    high = arcs.swing(vector.pin, corner)
    return high if vector.out in (vectors.RISE, "Z1", "1Z") else 0.0


def outputs(vector, corner):
    """The final rail and swing of each output of the event's cell by its voltage vector, the event's own output
    first. The bidirectional pad's p2c follows the pad through the receiver, so its window waits for p2c too."""
    rails = {vector.pin: (final_level(vector, corner), arcs.swing(vector.pin, corner))}
    receiver = any(arc.cell == vector.cell and arc.pin == "p2c" for arc in arcs.ARCS)
    if vector.pin == "pad" and receiver:
        high = final_level(vector, corner) > 0
        rails["p2c"] = (arcs.swing("p2c", corner) if high else 0.0, arcs.swing("p2c", corner))
    return rails


def middle(slew):
    """The time of the input ramp's 50 percent crossing for a slew in ns, at which the static currents of the states
    before and after the event change over."""
    return arcs.EDGE_START + 0.5 * slew * 1e-9 / 0.8


def displaced(own, external):
    """Each pin's displacement current while the output settles, as a share of the output pin's: the output's own
    capacitance to that pin's rail over the external load, both in the same unit."""
    return {pin: abs(value) / external for pin, value in (own or {}).items() if pin != "total"} if external > 0 else {}


def carrying(vector):
    """The supply that carries the load's current on an edge between rails, else None."""
    if vector.out in ("0Z", "1Z"):
        return None
    rising = vector.out in (vectors.RISE, "Z1")
    if vector.pin == "pad":
        return "iovdd" if rising else "iovss"
    return "vdd" if rising else "vss"


def hold_rail(vector, corner):
    """The rail a released pad starts at before an enable: the one opposite to where the driver takes it."""
    return {"Z1": 0.0, "Z0": arcs.swing(vector.pin, corner)}.get(vector.out)


def deck(vector, corner, ports, temp, models, netlist):
    hold = hold_rail(vector, corner) is not None
    return render("em.sp.j2", vector=vector.notation, cell=vector.cell, related=vector.related, pin=vector.pin,
                  watched=[name for name in outputs(vector, corner) if name != vector.pin], corner=corner, temp=temp,
                  models=models, netlist=netlist,
                  input_swing=arcs.swing(vector.input_swing_pin(), corner), sides=[pin for pin, _ in vector.sides],
                  hold=arcs.HOLD_OHMS if hold else None, hold_open=HOLD_OPEN, ports=ports,
                  sources=sorted(set(sources(vector).values()) - {LOAD}))


def run(worker, vector, slew, external, temp, recipe, gmin, own=None):
    """One transient of one event: each pin's figures, or None and the reason in the attempt. external is in pF,
    and own, where given, holds the parts of the output's own capacitance at its final rail by pin, in pF
    (own_capacitance.run). The figures hold the temperature and load capacitor that the run read back."""
    result, attempt, branches, afters = simulate(worker, vector, slew, external, temp, recipe, gmin, own)
    if result is None:
        return None, attempt
    if result.status != "settled":
        return failed(attempt, result)
    try:
        read = read_back(result.readback, temp, external)
        parts = {pin: value * 1e-12 for pin, value in (own or {}).items() if pin != "total"}
        values = figures(result.vectors, branches, vector, external * 1e-12, worker.corner, parts, afters,
                         middle(slew))
    except (measure.MeasureError, ngspice.NgspiceError) as error:
        attempt["error"] = str(error)
        return None, attempt
    values.update(read)
    return values, attempt


# Parameters of the load capacitor that each run reads back before a reset returns the circuit to its deck: the
# temperature that the run used, in C, and the capacitance, in F
READ_BACK = {"temp_read": f"@{LOAD}[temp]", "load_read": f"@{LOAD}[c]"}

# Share by which the load read back may differ from the one set; ngspice prints six digits
READ_BACK_SHARE = 1e-5


def read_back(values, temp, external):
    """The run's temperature in C and load in pF as read back, which must be the event's: a run that used the deck's
    placeholder load or another temperature raises."""
    missing = [name for name in READ_BACK.values() if name not in values]
    if missing:
        raise ngspice.NgspiceError(f"the run read back no {', '.join(missing)}")
    read_temp, read_load = values[READ_BACK["temp_read"]], values[READ_BACK["load_read"]] * 1e12
    if abs(read_temp - temp) > 1e-6:
        raise ngspice.NgspiceError(f"the run read back {read_temp:g} C, not the event's {temp:g} C")
    if abs(read_load - external) > READ_BACK_SHARE * abs(external):
        raise ngspice.NgspiceError(f"the run read back a load of {read_load:.6g} pF, not the event's {external:.6g} pF")
    return {"temp_read": read_temp, "load_read": read_load}


def simulate(worker, vector, slew, external, temp, recipe, gmin, own=None):
    """The transient of one event up to its window's close, with the ngspice vector of each pin's current and each
    pin's static current after the event; a run whose after state fails gives None in place of the transient.

    The block's circuit stays loaded from one event to the next. Everything that a point sets (side inputs, hold,
    load and input ramp) is set again before each run, because a reset after a halted run returns the circuit to its
    deck. The after state depends on the vector, the temperature, the recipe and gmin alone, so the worker keeps it
    for the block's later events (worker.afters)."""
    corner = worker.corner
    session = worker.circuit(f"{vector.name}@{temp:g}",
                             deck(vector, corner, worker.ports[vector.cell], temp, worker.models, worker.netlist))
    attempt = {"recipe": recipe, "gmin": gmin or 0.0, "status": "", "points": 0, "cpu": 0.0}
    branches = current_vectors(vector)
    held = hold_rail(vector, corner) is not None
    high = arcs.swing(vector.input_swing_pin(), corner)
    rising = vector.edge == vectors.RISE

    # the static currents of the state after the event, at the run's own options, once a block
    key = (vector.name, temp, recipe, gmin or 0.0)
    if key not in worker.afters:
        set_point(session, vector, corner, external)
        try:
            worker.afters[key] = after_state(session, vector, branches, high if rising else 0.0, held, recipe, gmin)
        except ngspice.NgspiceError as error:
            worker.afters[key] = str(error)
    afters = worker.afters[key]
    if isinstance(afters, str):
        attempt.update(status="failed", error=afters)
        return None, attempt, branches, None

    # side inputs, hold, load, input edge and the hold's opening
    set_point(session, vector, corner, external)
    end = ramp(session, *((0.0, high) if rising else (high, 0.0)), slew * 1e-9 / 0.8)
    if held:
        session.command(f"alter @vholdgate[pwl] = [ 0 1 {HOLD_OPEN:g} 1 {HOLD_OPEN * 1.5:g} 0 ]")

    # stop once the event's window closes
    rails = outputs(vector, corner)
    stop = ngspice.EventStop(end, rails, WINDOW_SHARE, branches, vector.pin, carrying(vector), middle(slew), afters,
                             displaced(own, external))
    result = session.transient(arcs.TIME_STEP, end + EVENT_WINDOW, recipe, gmin, stop,
                               vectors=(*rails, *branches.values()), limit=POINT_LIMIT,
                               readback=tuple(READ_BACK.values()))
    attempt.update(status=result.status, points=result.points, cpu=result.cpu)
    return result, attempt, branches, afters


def set_point(session, vector, corner, external):
    """Set what a point holds: the side inputs, the hold's rail and the load capacitor, in pF."""
    set_sides(session, vector, vector.edge, corner)
    if hold_rail(vector, corner) is not None:
        session.command(f"alter @vhold[dc] = {hold_rail(vector, corner):g}")
    session.command(f"alter {LOAD} c={external * 1e-12:.6g}")


def after_state(session, vector, branches, level, held, recipe, gmin):
    """Each pin's static current into the cell in the state after the event: the operating point with the input
    held at its final level and the hold open. The load capacitor carries none."""
    session.command(f"alter @vin[pwl] = [ 0 {level:g} 1 {level:g} ]")
    if held:
        session.command("alter @vholdgate[pwl] = [ 0 0 1 0 ]")
    names = [name for name in branches.values() if not name.startswith("@")]
    values = session.operating_point(recipe, gmin, names)
    return {pin: -values[name] if name in values else 0.0 for pin, name in branches.items()}


def figures(waveforms, branches, vector, external, corner, own, afters, middle):
    """The event's figures by pin from the run's vectors, external and own in F (measure.event), afters each
    pin's static current after the event and middle the input's 50 percent crossing. Each pin's static currents
    before and after the event are stored with its figures."""
    time = waveforms["time"]
    output = waveforms[vector.pin]
    currents = {pin: -np.asarray(waveforms[name], dtype=float) for pin, name in branches.items()}
    befores = {pin: float(current[0]) for pin, current in currents.items()}
    rails = outputs(vector, corner)
    measure.check_window(time, currents, {name: (waveforms[name], *rail) for name, rail in rails.items()},
                         WINDOW_SHARE, vector.pin, carrying(vector), afters, middle, displaced(own, external))
    final = rails[vector.pin][0]
    by_pin = measure.event(time, currents, output, final, external, vector.pin, carrying(vector), own, befores, afters,
                           middle)
    values = {"window_ns": (float(time[-1]) - arcs.EDGE_START) * 1e9, "output_end": float(output[-1]),
              "window_charge": float(np.trapezoid(currents[vector.pin], time)),
              "moved_charge": -external * (float(output[-1]) - float(output[0]))}
    for pin, item in by_pin.items():
        for name, value in item.items():
            values[f"{pin}.{name}"] = value
        values[f"{pin}.static_before"] = befores[pin]
        values[f"{pin}.static_after"] = afters[pin]
    # the output and the carrying supply hold the remainder of the load's charge; another pin's remainder is its part
    # of the output's own capacitance times the output's distance to its rail
    reason = over_added_share(values, vector)
    if reason:
        raise measure.MeasureError(reason)
    return values


def over_added_share(values, vector):
    """The reason an event's figures hold more added charge on the output or the carrying pin than
    ADDED_SHARE_LIMIT of the pin's charge, else None: each run's (figures), and again after the zero-gmin
    extrapolation, which can pass the bound with two runs inside it."""
    for pin in (vector.pin, carrying(vector)):
        if pin is None:
            continue
        charge, added = values.get(f"{pin}.charge"), values.get(f"{pin}.added_charge")
        if charge and added is not None and abs(added) > ADDED_SHARE_LIMIT * abs(charge):
            return (f"{pin}: the charge added past the window's end is {abs(added / charge) * 100:.2f} percent of its "
                    f"charge, against {ADDED_SHARE_LIMIT * 100:g}")
    return None


def checks(values, pins):
    """The event's checks, from its figures after any extrapolation: the charges of all pins added up, as a share
    of the largest, and the output pin's charge over the window against the load times its voltage change there."""
    charges = [values[f"{pin}.charge"] for pin in pins]
    largest = max(abs(charge) for charge in charges)
    moved = values["moved_charge"]
    return {"kcl_share": abs(sum(charges)) / largest if largest else float("nan"),
            "load_share": abs(values["window_charge"] - moved) / abs(moved) if moved else float("nan")}
