"""SPICE deck templates and the procedures that run them"""

import hashlib

import jinja2

ENVIRONMENT = jinja2.Environment(loader=jinja2.PackageLoader("padrate", "decks"), undefined=jinja2.StrictUndefined,
                                 keep_trailing_newline=True)


def render(template, **values):
    return ENVIRONMENT.get_template(template).render(**values)


def deck_hash(text):
    return hashlib.sha256(text.encode()).hexdigest()[:12]


def ramp(session, first, last, slew):
    """Set the input ramp of a point; its 10 to 90 percent time is the slew. Returns the ramp's end."""
    from ..arcs import EDGE_START
    end = EDGE_START + slew * 1e-9 / 0.8
    session.command(f"alter @vin[pwl] = [ 0 {first} {EDGE_START:g} {first} {end:.6g} {last} ]")
    return end


def failed(attempt, run):
    attempt["error"] = run.status + ": " + " | ".join(line for line in run.log if "stderr" in line)[-300:]
    return None, attempt
