"""Cells, arcs and pins that padrate characterises"""

from dataclasses import dataclass

# Output edges, in the order tables list them
EDGES = ("rise", "fall")

# Pins that swing between vss and vdd; the others swing to iovdd
CORE_PINS = {"c2p", "c2p_en", "p2c"}

# Time of the input edge's start, after the operating point settles
EDGE_START = 0.1e-9

# Longest time step of a timing run
TIME_STEP = 5e-12

# Time after the input ramp within which the output must settle
SETTLE_WINDOW = 100e-9

# Share of the swing from the rail at which the output counts as settled. The kit's pad diodes abort
# falling runs once the pad is within 1.5 to 2 percent of iovss, after the last slew threshold.
SETTLE_SHARE = 0.05

# Weak pull that holds a released pad at its starting rail before an enable edge. It carries 33 uA at
# full swing, under 0.3 percent of the weakest driver's current.
HOLD_OHMS = 100e3

# Pull to the other rail through which a driver's release is seen as its pad current falling
PULL_OHMS = 1e3

ENABLE = "three_state_enable"
DISABLE = "three_state_disable"


@dataclass(frozen=True)
class Arc:
    cell: str
    related: str
    pin: str
    timing_type: str = "combinational"
    timing_sense: str = "positive_unate"
    sides: tuple = ()

    @property
    def name(self):
        suffix = {ENABLE: ".enable", DISABLE: ".disable"}.get(self.timing_type, "")
        return f"{self.cell}.{self.related}.{self.pin}{suffix}"

    @property
    def procedure(self):
        return "disable" if self.timing_type == DISABLE else "delay"

    @property
    def arc_class(self):
        if self.timing_type == ENABLE:
            return "enable"
        if self.timing_type == DISABLE:
            return "disable"
        return "pad to p2c" if self.related == "pad" else "combinational output"

    def levels(self, edge):
        """Side inputs of an edge, each high or low. A three-state arc's data input sets the pad's end state:
        enable drives the pad to c2p, and disable releases it from c2p."""
        levels = dict(self.sides)
        if self.timing_type == ENABLE:
            levels["c2p"] = "high" if edge == "rise" else "low"
        elif self.timing_type == DISABLE:
            levels["c2p"] = "low" if edge == "rise" else "high"
        return levels


@dataclass(frozen=True)
class CapacitancePin:
    cell: str
    pin: str
    sides: tuple = ()
    loads: tuple = ()
    margin: float = 0.0
    ramp: float = 2e-9
    second_ramp: float | None = None


THREE_STATE_CELLS = ("sg13g2_IOPadTriOut16mA", "sg13g2_IOPadInOut30mA")

ARCS = [
    Arc("sg13g2_IOPadOut4mA", "c2p", "pad"),
    Arc("sg13g2_IOPadIn", "pad", "p2c"),
    Arc("sg13g2_IOPadOut30mA", "c2p", "pad"),
]
for _cell in THREE_STATE_CELLS:
    ARCS += [
        Arc(_cell, "c2p", "pad", sides=(("c2p_en", "high"),)),
        Arc(_cell, "c2p_en", "pad", ENABLE),
        Arc(_cell, "c2p_en", "pad", DISABLE, "negative_unate"),
    ]
ARCS.append(Arc("sg13g2_IOPadInOut30mA", "pad", "p2c", sides=(("c2p_en", "low"), ("c2p", "low"))))

# The pad's diodes stall a run once the pad nears a rail, so a pad pin is swept between 5 and 95 percent of
# its swing, with the driver off. A core input's ramp ends before the gate driver it switches reaches iovdd,
# where the same stall comes, and its output pad is loaded so that it stays clear of its rail meanwhile.
CAPACITANCE_PINS = [
    CapacitancePin("sg13g2_IOPadOut4mA", "c2p", loads=(("pad", 10e-12),), ramp=0.5e-9),
    CapacitancePin("sg13g2_IOPadIn", "pad", margin=0.05, second_ramp=10e-9),
    CapacitancePin("sg13g2_IOPadOut30mA", "c2p", loads=(("pad", 10e-12),), ramp=0.5e-9),
]
for _cell in THREE_STATE_CELLS:
    CAPACITANCE_PINS += [
        CapacitancePin(_cell, "c2p", sides=(("c2p_en", "high"),), loads=(("pad", 10e-12),), ramp=0.5e-9),
        CapacitancePin(_cell, "c2p_en", sides=(("c2p", "low"),), loads=(("pad", 10e-12),), ramp=0.5e-9),
        CapacitancePin(_cell, "pad", sides=(("c2p_en", "low"), ("c2p", "low")), margin=0.05, second_ramp=10e-9),
    ]

BUILT_CELLS = sorted({arc.cell for arc in ARCS})


def swing(pin, corner):
    return corner.vdd if pin in CORE_PINS else corner.iovdd


def level_volts(level, pin, corner):
    return swing(pin, corner) if level == "high" else 0.0


def arc_named(name):
    for arc in ARCS:
        if arc.name == name:
            return arc
    raise KeyError(f"no arc {name}")


def loaded_pin(cell, pin):
    """The capacitance entry of an output pin whose own capacitance OpenSTA adds to its net, if any."""
    return next((item for item in CAPACITANCE_PINS if (item.cell, item.pin) == (cell, pin)), None)


def input_rises(arc, edge):
    if arc.timing_type == ENABLE:
        return True
    if arc.timing_type == DISABLE:
        return False
    return (edge == "rise") == (arc.timing_sense == "positive_unate")


def thresholds(header, edge):
    """Liberty's percentages for an output edge; the input threshold follows the input's own edge."""
    return {"output": header.output_threshold_pct_rise if edge == "rise" else header.output_threshold_pct_fall,
            "lower": header.slew_lower_threshold_pct_rise if edge == "rise" else header.slew_lower_threshold_pct_fall,
            "upper": header.slew_upper_threshold_pct_rise if edge == "rise" else header.slew_upper_threshold_pct_fall,
            "derate": header.slew_derate_from_library}


def edge_thresholds(header, edge, input_rising):
    """Liberty's percentages for an output edge, with the input's own threshold."""
    levels = thresholds(header, edge)
    levels["input"] = header.input_threshold_pct_rise if input_rising else header.input_threshold_pct_fall
    return levels


def pull_rail(arc, edge, corner):
    """Voltage of the pad's pull on a three-state edge: the starting rail for enable, the other rail for disable."""
    if arc.timing_type == ENABLE:
        return 0.0 if edge == "rise" else corner.iovdd
    if arc.timing_type == DISABLE:
        return corner.iovdd if edge == "rise" else 0.0
    return None


# The CI sample: every arc class on the kit's first, middle and last slews and loads. Its second three-state
# cell is present with its pin capacitances only, since its arcs repeat TriOut16mA's classes.
SAMPLE_CELLS = ("sg13g2_IOPadOut4mA", "sg13g2_IOPadIn", "sg13g2_IOPadOut30mA", "sg13g2_IOPadTriOut16mA")


def sample_arcs():
    return [arc for arc in ARCS if arc.cell in SAMPLE_CELLS]
