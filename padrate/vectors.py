"""Electromigration paths of the output stages and the activation vectors that drive them

This follows the cell electromigration method of the ALF tutorial (slides "EM rules for cells (1 of 2)" and "(2 of
2)"): the current paths of each output stage are listed, an orthogonal set of input events activates every path, and
each path's currents are measured for each event.
"""

from dataclasses import dataclass

from .arcs import CORE_PINS, THREE_STATE_CELLS

# Supplies of every pad, each from its own source
SUPPLIES = ("vdd", "vss", "iovdd", "iovss")

RISE, FALL = "01", "10"


@dataclass(frozen=True)
class Path:
    """A current path of an output stage and the pin that carries it alone."""
    name: str
    conductor: str
    pin: str


# The pin that carries each path alone. A rising pad edge draws its load's charge from iovdd through the PMOS clamp
# and a falling one sinks it into iovss through the NMOS clamp; the short circuit through both clamps is taken on the
# supply that does not carry the load, and the gate drive, which pulls the PMOS clamp's gate low through the level
# shifter from iovdd, returns through the core ground vss.
PATHS = {
    "charge": Path("charge", "iovdd pin to pad pin through the PMOS clamp", "pad"),
    "discharge": Path("discharge", "pad pin to iovss pin through the NMOS clamp", "pad"),
    "short_circuit_rise": Path("short_circuit_rise", "iovdd to iovss through both clamps, on a rising pad edge",
                               "iovss"),
    "short_circuit_fall": Path("short_circuit_fall", "iovdd to iovss through both clamps, on a falling pad edge",
                               "iovdd"),
    "gate_drive": Path("gate_drive", "iovdd to vss through the level shifter that pulls the PMOS clamp's gate low",
                       "vss"),
    "core_supply": Path("core_supply", "vdd pin through the level shifters' inputs and the gate decode", "vdd"),
    "p2c_stage": Path("p2c_stage", "vdd and vss pins through the input stage, to the p2c pin", "p2c"),
}


@dataclass(frozen=True)
class Vector:
    """One input event of a cell: an input pin's edge with the side inputs held, and the output edge it makes.

    out is the output's edge, or "Z0"/"Z1" where an enable drives a released pad and "0Z"/"1Z" where a disable
    releases a driven one.
    """
    cell: str
    related: str
    edge: str
    pin: str
    out: str
    sides: tuple = ()

    @property
    def name(self):
        side = "".join(f".{pin}{1 if level == 'high' else 0}" for pin, level in self.sides)
        return f"{self.cell}.{self.edge}{self.related}{side}"

    @property
    def notation(self):
        """ALF's notation: the input event, and the output event it makes where the output moves between rails."""
        if self.out in (RISE, FALL):
            return f"({self.edge} {self.related} -> {self.out} {self.pin})"
        return f"({self.edge} {self.related})"

    @property
    def pad_driven(self):
        """The pad's edge where the driver moves it between rails or from release to a rail, else None."""
        if self.pin != "pad":
            return None
        return {RISE: RISE, FALL: FALL, "Z1": RISE, "Z0": FALL}.get(self.out)

    @property
    def start(self):
        """The output's level before the event: 0, 1, or Z for a released pad."""
        return {RISE: "0", FALL: "1", "Z1": "Z", "Z0": "Z", "0Z": "0", "1Z": "1"}[self.out]

    def paths(self):
        """The paths this event activates, by the rules of the output stage."""
        if self.pin == "p2c":
            return ["p2c_stage"]
        active = ["core_supply"]
        driven = self.pad_driven
        if driven == RISE:
            active += ["charge", "short_circuit_rise", "gate_drive"]
        elif driven == FALL:
            active += ["discharge", "short_circuit_fall"]
        return active

    def levels(self, edge=None):
        """Side inputs, each high or low, as an arc's levels; the event fixes its own edge."""
        return dict(self.sides)

    def input_swing_pin(self):
        return self.related if self.related in CORE_PINS else "pad"


def _output_vectors(cell, sides=()):
    return [Vector(cell, "c2p", RISE, "pad", RISE, sides), Vector(cell, "c2p", FALL, "pad", FALL, sides)]


def _three_state_vectors(cell):
    vectors = _output_vectors(cell, (("c2p_en", "high"),))
    vectors += [Vector(cell, "c2p_en", RISE, "pad", "Z1", (("c2p", "high"),)),
                Vector(cell, "c2p_en", RISE, "pad", "Z0", (("c2p", "low"),)),
                Vector(cell, "c2p_en", FALL, "pad", "1Z", (("c2p", "high"),)),
                Vector(cell, "c2p_en", FALL, "pad", "0Z", (("c2p", "low"),))]
    return vectors


def _input_vectors(cell, sides=()):
    return [Vector(cell, "pad", RISE, "p2c", RISE, sides), Vector(cell, "pad", FALL, "p2c", FALL, sides)]


VECTORS = _output_vectors("sg13g2_IOPadOut4mA") + _input_vectors("sg13g2_IOPadIn") \
    + _output_vectors("sg13g2_IOPadOut30mA")
for _cell in THREE_STATE_CELLS:
    VECTORS += _three_state_vectors(_cell)
VECTORS += _input_vectors("sg13g2_IOPadInOut30mA", (("c2p_en", "low"), ("c2p", "low")))

# Paths of each cell: those of its output stage and of its input stage
CELL_PATHS = {
    "sg13g2_IOPadOut4mA": ["charge", "discharge", "short_circuit_rise", "short_circuit_fall", "gate_drive",
                           "core_supply"],
    "sg13g2_IOPadIn": ["p2c_stage"],
}
CELL_PATHS["sg13g2_IOPadOut30mA"] = CELL_PATHS["sg13g2_IOPadOut4mA"]
CELL_PATHS["sg13g2_IOPadTriOut16mA"] = CELL_PATHS["sg13g2_IOPadOut4mA"]
CELL_PATHS["sg13g2_IOPadInOut30mA"] = CELL_PATHS["sg13g2_IOPadOut4mA"] + ["p2c_stage"]


def cell_vectors(cell):
    return [vector for vector in VECTORS if vector.cell == cell]


def vector_named(name):
    for vector in VECTORS:
        if vector.name == name:
            return vector
    raise KeyError(f"no vector {name}")


def unactivated(cell, vectors=None):
    """Paths of a cell that none of its vectors activates."""
    vectors = cell_vectors(cell) if vectors is None else vectors
    active = {path for vector in vectors for path in vector.paths()}
    return [path for path in CELL_PATHS[cell] if path not in active]


def overlapping(vectors):
    """Pairs of vectors that describe the same input event, which an orthogonal set never holds."""
    seen, pairs = {}, []
    for vector in vectors:
        key = (vector.cell, vector.related, vector.edge, tuple(sorted(vector.sides)))
        if key in seen:
            pairs.append((seen[key].name, vector.name))
        seen[key] = vector
    return pairs


def timing_arc(vector):
    """The timing arc whose grid and load axis the vector's events share."""
    from .arcs import ARCS, DISABLE, ENABLE
    kind = "combinational"
    if vector.related == "c2p_en":
        kind = ENABLE if vector.edge == RISE else DISABLE
    for arc in ARCS:
        if (arc.cell, arc.related, arc.pin, arc.timing_type) == (vector.cell, vector.related, vector.pin, kind):
            return arc
    raise KeyError(f"no timing arc for {vector.name}")


def output_edge(vector):
    """The output's edge name, rise or fall, under which its load offset is kept: the level it ends at."""
    return "rise" if vector.out in (RISE, "Z1", "1Z") else "fall"
