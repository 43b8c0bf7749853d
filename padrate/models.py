"""The kit's device models, with dantenna's transit time corrected"""

import os
import re
from pathlib import Path

from . import kit

# Diode models of a run: the corrected copy, or the kit's own files
CORRECTED, KIT = "corrected", "kit"
SIDES = (CORRECTED, KIT)

# The diode models of each side, as the reports name them
DESCRIPTIONS = {CORRECTED: "dantenna's area and perimeter diodes at tt = 0 (doc/method.md, Diode models)",
                KIT: "the kit's own diode models"}

# dantenna's transit time as each side must read it back
TRANSIT_TIME = {CORRECTED: 0.0, KIT: 7.009e-7}

# The kit's file of diode sections, and the file of dantenna's models that its sections include
SECTIONS_FILE = "cornerDIO.lib"
CORRECTED_FILE = "diodes.lib"
INCLUDE = re.compile(r"^([ \t]*\.include[ \t]+)\"?([^\s\"]+)\"?(.*)$", re.IGNORECASE | re.MULTILINE)

# The models of dantenna's area and perimeter diodes, the two that carry tt = 700.9 ns
CORRECTED_MODELS = ("darea", "dperim")
MODEL_CARD = re.compile(r"^[ \t]*\.model[ \t]+(\S+)[ \t]+d\b.*$", re.IGNORECASE | re.MULTILINE)
TRANSIT = re.compile(r"\btt[ \t]*=[ \t]*([^\s)]+)", re.IGNORECASE)


class ModelError(Exception):
    """The kit's diode file does not hold what the correction edits, or a session read back the other side."""


def kit_folder():
    return kit.kit_root() / "libs.tech/ngspice/models"


def correct(text, where="diodes.lib"):
    """The diode file's text with tt = 0 on dantenna's area and perimeter diodes. Exactly one model card of each
    must hold exactly one numeric tt; anything else stops with the text found."""
    cards = [match for match in MODEL_CARD.finditer(text) if match.group(1).lower() in CORRECTED_MODELS]
    names = sorted(match.group(1).lower() for match in cards)
    if names != sorted(CORRECTED_MODELS):
        found = "; ".join(match.group(0).strip() for match in cards) or "no such card"
        raise ModelError(f"{where}: the correction needs one model card each of {' and '.join(CORRECTED_MODELS)}, "
                         f"found: {found}")
    edited, end = [], 0
    for card in cards:
        line = card.group(0)
        values = TRANSIT.findall(line)
        if len(values) != 1:
            raise ModelError(f"{where}: {card.group(1)} needs exactly one tt, found: {line.strip()}")
        try:
            float(values[0])
        except ValueError:
            raise ModelError(f"{where}: {card.group(1)} has no numeric tt: {line.strip()}") from None
        edited += [text[end:card.start()], TRANSIT.sub("tt=0", line)]
        end = card.end()
    return "".join(edited) + text[end:]


def absolute_includes(text, corrected):
    """The sections file's text with every include by absolute path: the corrected file's own copy, the others the
    kit's. The kit's .spiceinit puts the kit's models folder on the sourcepath, where ngspice looks for a relative
    include before the including file's own folder, so a relative include would load the kit's file again."""
    def resolve(match):
        name = match.group(2)
        if Path(name).name == CORRECTED_FILE:
            path = corrected
        else:
            path = kit_folder() / name
            if not path.is_file():
                raise ModelError(f"{kit_folder() / SECTIONS_FILE}: it includes {name}, which the kit lacks")
        return f'{match.group(1)}"{path}"{match.group(3)}'
    return INCLUDE.sub(resolve, text)


def corrected_folder(root):
    """Write the corrected copy of the kit's diode files under root/models, once; each file is written through a
    temporary name, since workers started together may write it at the same time."""
    folder = Path(root).resolve() / "models"
    folder.mkdir(parents=True, exist_ok=True)
    corrected = folder / CORRECTED_FILE
    texts = {CORRECTED_FILE: correct((kit_folder() / CORRECTED_FILE).read_text(), str(kit_folder() / CORRECTED_FILE)),
             SECTIONS_FILE: absolute_includes((kit_folder() / SECTIONS_FILE).read_text(), corrected)}
    for name, text in texts.items():
        path = folder / name
        if path.exists() and path.read_text() == text:
            continue
        temporary = folder / f".{name}.{os.getpid()}"
        temporary.write_text(text)
        temporary.replace(path)
    return folder


def diode_section(corner):
    return f"dio_{corner.process}" if corner.process in ("ss", "ff") else "dio_tt"


def diode_file(side, root=None):
    """The cornerDIO.lib that a side loads; the corrected copy is made under root."""
    if side not in SIDES:
        raise ModelError(f"no diode models named {side}; choose {' or '.join(SIDES)}")
    folder = kit_folder() if side == KIT else corrected_folder(root)
    return folder / SECTIONS_FILE


def lines(corner, side=CORRECTED, root=None):
    """The lines that load the kit's device models of a corner, with the diode section of the side, headed by a
    comment that names the diode file."""
    folder = kit_folder()
    sections = {"MOSlv": f"mos_{corner.process}", "MOShv": f"mos_{corner.process}", "RES": "res_typ",
                "CAP": "cap_typ", "HBT": "hbt_typ"}
    diodes = diode_file(side, root)
    what = "dantenna's area and perimeter diodes at tt = 0" if side == CORRECTED else "the kit's own"
    return ([f"* diode models: {diodes} ({what})"]
            + [f".lib {folder}/corner{name}.lib {section}" for name, section in sections.items()]
            + [f".lib {diodes} {diode_section(corner)}", f".include {folder}/sg13g2_bondpad.lib"])


def replace_diodes(text, corner, side=CORRECTED, root=None):
    """A header's text with its one line that loads the kit's diode section replaced by the side's. A corrected copy
    added after the kit's would be ignored, since ngspice keeps the first definition of a model."""
    pattern = re.compile(r"^[ \t]*\.lib[ \t]+\"?(\S*?cornerDIO\.lib)\"?[ \t]+(\S+)[ \t]*$", re.IGNORECASE | re.MULTILINE)
    found = pattern.findall(text)
    if len(found) != 1:
        raise ModelError(f"the header needs exactly one line that loads cornerDIO.lib, found {len(found)}")
    return pattern.sub(lambda match: f".lib {diode_file(side, root)} {match.group(2)}", text)


def read_back(log):
    """dantenna's tt values from the log of showmod on darea and dperim, by model."""
    values = {}
    model = None
    for line in log:
        words = line.split()
        if words[:1] == ["model"] and len(words) >= 2:
            model = words[1].lower()
        elif words[:1] == ["tt"] and len(words) >= 2 and model in CORRECTED_MODELS:
            try:
                values[model] = float(words[1])
            except ValueError:
                raise ModelError(f"showmod gave no number for {model}'s tt: {line.strip()}") from None
    return values


def check_side(values, side):
    """Stop unless both models read the side's tt."""
    wanted = TRANSIT_TIME[side]
    for model in CORRECTED_MODELS:
        if model not in values:
            raise ModelError(f"showmod read no tt of {model}, so the diode models of the run are unknown")
        if abs(values[model] - wanted) > 1e-3 * wanted + 1e-30:
            raise ModelError(f"{model} reads tt = {values[model]:g} where the {side} models hold {wanted:g}")
    return values


SHOWMOD = [f"showmod #{model} : tt" for model in CORRECTED_MODELS]
