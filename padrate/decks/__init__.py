"""SPICE deck templates and the procedures that run them"""

import hashlib

import jinja2

from ..arcs import EDGE_START, level_volts

ENVIRONMENT = jinja2.Environment(loader=jinja2.PackageLoader("padrate", "decks"), undefined=jinja2.StrictUndefined,
                                 keep_trailing_newline=True)


# The source of each supply pin in every deck that measures pin currents, by pin
SUPPLY_SOURCES = {"vdd": "vvdd", "vss": "vvss", "iovdd": "viovdd", "iovss": "viovss"}


def render(template, **values):
    return ENVIRONMENT.get_template(template).render(**values)


def deck_hash(text):
    return hashlib.sha256(text.encode()).hexdigest()[:12]


def ramp(session, first, last, length):
    """Set the input ramp of a point, from first to last over length seconds. Returns the ramp's end."""
    end = EDGE_START + length
    session.command(f"alter @vin[pwl] = [ 0 {first} {EDGE_START:g} {first} {end:.6g} {last} ]")
    return end


def set_sides(session, arc, edge, corner):
    """Set the side inputs of an arc's edge to their levels."""
    for name, level in arc.levels(edge).items():
        session.command(f"alter @vside_{name}[dc] = {level_volts(level, name, corner):g}")


def failed(attempt, run):
    attempt["error"] = run.status + ": " + " | ".join(line for line in run.log if "stderr" in line)[-300:]
    return None, attempt
