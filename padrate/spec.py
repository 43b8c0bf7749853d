"""The project's specification under spec/: accuracy bounds and electromigration inputs"""

import math
import sys
import tomllib
from pathlib import Path

SPEC = Path("spec")

# Kinds of value
NUMBER = "a number"
PAIR = "a rising pair of numbers"
AXIS = "a rising list of numbers"

# Every key of the two files, by file and section, the ones that no check reads yet among them
KEYS = {
    "accuracy": {
        "timing": {"unseen_pct": NUMBER, "unseen_ps": NUMBER, "dcalc_pct": NUMBER, "dcalc_ps": NUMBER,
                   "path_pct": NUMBER, "kit_median_plain_pct": NUMBER},
        "current": {"unseen_pct": NUMBER, "unseen_ma": NUMBER, "charge_pct": NUMBER, "frequency_pct": NUMBER,
                    "table_interpolation_pct": NUMBER},
        "max_capacitance": {"flagged_at": NUMBER, "clean_at": NUMBER},
        "capacitance": {"second_simulation_pct": NUMBER},
        "model_correction": {"timing_pct": NUMBER, "timing_ps": NUMBER, "em_pct": NUMBER},
    },
    "em": {
        "temperature": {"reference_c": NUMBER, "activation_energy_ev": NUMBER, "current_exponent": NUMBER,
                        "model_range_c": PAIR},
        "axes": {"temperature_c": AXIS},
        "max_load": {"toggle_rate_mhz": NUMBER},
        "currents": {"reference_frequency_mhz": NUMBER},
        "liberty": {"em_temperature_c": NUMBER},
    },
}


class SpecError(Exception):
    pass


def path_of(name, folder=None):
    return Path(folder or SPEC) / f"{name}.toml"


def read(name, folder=None):
    """One specification file, read from the project's root and checked against its keys, as a table."""
    path = path_of(name, folder)

    # parse the file
    try:
        with open(path, "rb") as handle:
            table = tomllib.load(handle)
    except FileNotFoundError:
        raise SpecError(f"{path} is missing") from None
    except OSError as error:
        raise SpecError(f"{path}: {error.strerror}") from None
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise SpecError(f"{path}: {' '.join(str(error).split())}") from None

    # check each section and key
    for part, keys in KEYS[name].items():
        if part not in table:
            raise SpecError(f"{path}: [{part}] is missing")
        if not isinstance(table[part], dict):
            raise SpecError(f"{path}: [{part}] is not a table ({table[part]!r})")
        for key, kind in keys.items():
            if key not in table[part]:
                raise SpecError(f"{path}: [{part}] {key} is missing")
            if not fits(table[part][key], kind):
                raise SpecError(f"{path}: [{part}] {key} is not {kind} ({table[part][key]!r})")
    return table


def number(value):
    """A finite int or float; TOML's true and false are no numbers."""
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def fits(value, kind):
    if kind == NUMBER:
        return number(value)
    if not isinstance(value, list) or not value or not all(number(item) for item in value):
        return False
    rising = all(low < high for low, high in zip(value, value[1:]))
    return rising and (kind == AXIS or len(value) == 2)


def check(folder=None):
    """Both files, each checked against its keys."""
    for name in KEYS:
        read(name, folder)


def run(command, prefix):
    """A module's command after a check of both files. A specification error ends it with one line on stderr and
    exit status 1, wherever it arises."""
    try:
        check()
        return command()
    except SpecError as error:
        print(f"{prefix}: {error}", file=sys.stderr)
        return 1


def section(name, part, folder=None):
    return read(name, folder)[part]


def timing(folder=None):
    """The timing bounds of the accuracy specification."""
    return section("accuracy", "timing", folder)


def capacitance(folder=None):
    return section("accuracy", "capacitance", folder)


def current(folder=None):
    return section("accuracy", "current", folder)


def em(folder=None):
    """The electromigration inputs that the kit does not state."""
    return read("em", folder)
