"""The kit's device models and the diode side of a run"""

import re

from . import kit

# Diode models of a run: dantenna corrected in the generated netlist, or the kit's own
CORRECTED, KIT = "corrected", "kit"
SIDES = (CORRECTED, KIT)

# The diode models of each side, as the reports name them
DESCRIPTIONS = {CORRECTED: "dantenna's area and perimeter diodes at tt = 0 (doc/method.md, Diode models)",
                KIT: "the kit's own diode models"}

# dantenna's transit time as each side must read it back
TRANSIT_TIME = {CORRECTED: 0.0, KIT: 7.009e-7}

# The models of dantenna's area and perimeter diodes, the two that carry tt = 700.9 ns
CORRECTED_MODELS = ("darea", "dperim")


class ModelError(Exception):
    """A netlist does not hold what the correction needs, or a session read back the other side."""


def kit_folder():
    return kit.kit_root() / "libs.tech/ngspice/models"


def diode_section(corner):
    return f"dio_{corner.process}" if corner.process in ("ss", "ff") else "dio_tt"


def lines(corner):
    """The lines that load the kit's device model sections of a corner, unchanged; the diode side of a run is set by
    the netlist it loads."""
    folder = kit_folder()
    sections = {"MOSlv": f"mos_{corner.process}", "MOShv": f"mos_{corner.process}", "RES": "res_typ",
                "CAP": "cap_typ", "HBT": "hbt_typ"}
    return ([f".lib {folder}/corner{name}.lib {section}" for name, section in sections.items()]
            + [f".lib {folder}/cornerDIO.lib {diode_section(corner)}", f".include {folder}/sg13g2_bondpad.lib"])


# One device line of ngspice's expanded listing: its line number, the device and its nodes and model
LISTED_DIODE = re.compile(r"^\s*(?:\d+\s*:\s*)?(d\.\S+)\s+(\S+)\s+(\S+)\s+(\S+)", re.IGNORECASE)


def dantenna_diodes(listing):
    """The area and perimeter diodes of every dantenna in an expanded listing (`listing e`), in order. A nested
    dantenna's model is named by its path (xdut.xnclamp:xdgate:darea), the kit's plainly (darea)."""
    found = []
    for line in listing:
        match = LISTED_DIODE.match(line)
        if match and match.group(4).lower().split(":")[-1] in CORRECTED_MODELS:
            found.append(match.group(1).lower())
    return found


def has_instances(listing):
    """True where the expanded listing holds a device of a subcircuit instance, whose names carry a path."""
    return any(re.match(r"^\s*(?:\d+\s*:\s*)?[a-z]\.\S*\.", line, re.IGNORECASE) for line in listing)


def read_back(log, device):
    """The tt value that showmod printed for one device."""
    values = []
    for line in log:
        words = line.split()
        if words[:1] == ["tt"]:
            if len(words) != 2:
                raise ModelError(f"showmod gave {len(words) - 1} values of tt for {device}: {line.strip()}")
            try:
                values.append(float(words[1]))
            except ValueError:
                raise ModelError(f"showmod gave no number for {device}'s tt: {line.strip()}") from None
    if len(values) != 1:
        shown = " | ".join(line.strip() for line in log if line.strip())[-200:]
        raise ModelError(f"showmod read {len(values)} values of tt for {device}: {shown or 'nothing'}")
    return values[0]


def showmod_lines(devices):
    """Control lines that read each device's tt back in a batch run, each value after a line naming its device."""
    return [line for device in devices for line in (f"echo dantenna {device}", f"showmod {device} : tt")]


def read_back_all(log, devices):
    """The tt of each device from the log of showmod_lines, by device."""
    blocks, device = {}, None
    for line in log:
        words = line.split()
        if words[:1] == ["dantenna"] and len(words) == 2:
            device = words[1].lower()
            blocks[device] = []
        elif device is not None:
            blocks[device].append(line)
    missing = [device for device in devices if device.lower() not in blocks]
    if missing:
        raise ModelError(f"the run read back no tt of {missing[0]}, so the diode models of the run are unknown")
    return {device: read_back(blocks[device.lower()], device) for device in devices}


def check_side(values, side):
    """Stop unless there are dantenna diodes and every one reads the side's tt; values are by device."""
    if side not in SIDES:
        raise ModelError(f"no diode models named {side}; choose {' or '.join(SIDES)}")
    if not values:
        raise ModelError("the circuit holds no dantenna diode, so the diode models of the run are unknown")
    wanted = TRANSIT_TIME[side]
    wrong = {device: value for device, value in values.items() if abs(value - wanted) > 1e-3 * wanted + 1e-30}
    if wrong:
        device, value = sorted(wrong.items())[0]
        raise ModelError(f"{len(wrong)} of {len(values)} dantenna diodes do not read the {side} models' tt = "
                         f"{wanted:g}, the first {device} at {value:g}")
    return values
