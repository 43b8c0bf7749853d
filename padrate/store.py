"""The measurement store: every characterised point of a corner, as parquet tables and a summary"""

import json
from pathlib import Path

import pandas as pd

from . import models


class StoreError(Exception):
    """A stored table is garbled, or its points lack their diode models or netlist, or mix two of either."""


def folder(root, corner_name):
    return Path(root) / "measurements" / corner_name


def write_table(frame, path):
    """Write a parquet file through a temporary name, so a failed write keeps the previous one."""
    temporary = path.with_suffix(".tmp")
    frame.to_parquet(temporary, index=False)
    temporary.replace(path)


def write_summary(summary, path):
    text = json.dumps(summary, indent=1)
    temporary = path.with_suffix(".json.tmp")
    temporary.write_text(text)
    temporary.replace(path)


def read_table(path):
    """A stored table, or one line naming the file that cannot be read."""
    try:
        return pd.read_parquet(path)
    except FileNotFoundError:
        raise
    except Exception as error:
        raise StoreError(f"{path}: not a readable measurement table ({type(error).__name__})") from None


def read_summary(path):
    try:
        summary = json.loads(Path(path).read_text())
    except json.JSONDecodeError as error:
        raise StoreError(f"{path}: not a readable summary ({error.msg} at line {error.lineno})") from None
    if not isinstance(summary, dict):
        raise StoreError(f"{path}: not a readable summary")
    return summary


def diodes_of(frame, path):
    """The one side of diode models that every point of a table was simulated with; an empty table has none."""
    if frame.empty:
        return None
    if "diodes" not in frame:
        raise StoreError(f"{path}: the points record no diode models; simulate them again")
    sides = set(frame["diodes"].fillna("").astype(str))
    unknown = sides - set(models.SIDES)
    if unknown:
        raise StoreError(f"{path}: points with no or unknown diode models ({', '.join(sorted(unknown)) or 'empty'})")
    if len(sides) > 1:
        raise StoreError(f"{path}: points of both diode models ({', '.join(sorted(sides))}); simulate them again")
    return sides.pop()


def same_diodes(summary, path, tables):
    """Stop unless every table holds the summary's side of diode models."""
    side = summary.get("diodes")
    if side not in models.SIDES:
        raise StoreError(f"{path}: the build records no diode models; simulate it again")
    for table_path, frame in tables:
        found = diodes_of(frame, table_path)
        if found not in (None, side):
            raise StoreError(f"{table_path}: points of the {found} diode models in a build of the {side} ones")
    return side


def netlist_of(frame, path):
    """The one generated netlist that every point of a table was simulated with; an empty table has none."""
    if frame.empty:
        return None
    if "netlist" not in frame:
        raise StoreError(f"{path}: the points record no netlist; simulate them again")
    names = set(frame["netlist"].fillna("").astype(str))
    if "" in names:
        raise StoreError(f"{path}: points with no netlist; simulate them again")
    if len(names) > 1:
        raise StoreError(f"{path}: points of {len(names)} netlists ({', '.join(sorted(names))}); simulate them again")
    return names.pop()


def same_netlist(summary, path, tables):
    """Stop unless every table was simulated with the summary's netlist."""
    name = summary.get("netlist")
    if not name:
        raise StoreError(f"{path}: the build records no netlist; simulate it again")
    for table_path, frame in tables:
        found = netlist_of(frame, table_path)
        if found not in (None, name):
            raise StoreError(f"{table_path}: points of the netlist {found} in a build of {name}")
    return name


def load(root, corner_name):
    """The timing and capacitance tables and the summary of a corner's build."""
    where = folder(root, corner_name)
    paths = [where / name for name in ("timing.parquet", "capacitance.parquet", "grids.json")]
    missing = [str(path) for path in paths if not path.exists()]
    if missing:
        raise FileNotFoundError(f"no stored measurements: {', '.join(missing)}; run padrate build first")
    timing, capacitance, summary = read_table(paths[0]), read_table(paths[1]), read_summary(paths[2])
    same_diodes(summary, paths[2], [(paths[0], timing), (paths[1], capacitance)])
    same_netlist(summary, paths[2], [(paths[0], timing), (paths[1], capacitance)])
    return timing, capacitance, summary


def load_em(root, corner_name):
    """The electromigration events of a corner's build, simulated with the diode models and netlist of its timing
    points."""
    path = folder(root, corner_name) / "em.parquet"
    if not path.exists():
        raise FileNotFoundError(f"no stored electromigration events: {path}; run padrate build first")
    events = read_table(path)
    summary_path = folder(root, corner_name) / "grids.json"
    summary = read_summary(summary_path)
    same_diodes(summary, summary_path, [(path, events)])
    same_netlist(summary, summary_path, [(path, events)])
    return events
