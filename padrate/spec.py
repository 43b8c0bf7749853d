"""The project's specification under spec/: accuracy bounds and electromigration inputs"""

import tomllib
from pathlib import Path

SPEC = Path("spec")


class SpecError(Exception):
    pass


def read(name, folder=None):
    """One specification file, read from the project's root, as a table."""
    path = Path(folder or SPEC) / f"{name}.toml"
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except FileNotFoundError as error:
        raise SpecError(f"{path} is missing") from error
    except tomllib.TOMLDecodeError as error:
        raise SpecError(f"{path}: {error}") from error


def section(name, part, folder=None):
    table = read(name, folder)
    if part not in table:
        raise SpecError(f"{Path(folder or SPEC) / name}.toml has no [{part}]")
    return table[part]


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
