"""The measurement store: every characterised point of a corner, as parquet tables and a summary"""

import collections
import hashlib
import json
from pathlib import Path

import pandas as pd

from . import models


class StoreError(Exception):
    """A stored table is garbled, or its points lack their diode models or netlist, or mix two of either."""


# The release playback's verdict on a full build: the vectors and cycles it found past their bounds, with the
# digest of the event table that it judged
RELEASE = "release_playback.json"

# Every table of a corner's build, read once
Stored = collections.namedtuple("Stored", "timing capacitance summary events release")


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


def recorded(frame, path, field, what, known=None):
    """The one value of a field that every point of a table records: its diode models or its netlist. An empty
    table has none; a missing field, an empty or unknown value, or two values stop."""
    if frame.empty:
        return None
    if field not in frame:
        raise StoreError(f"{path}: the points record no {what}; simulate them again")
    values = set(frame[field].fillna("").astype(str))
    unknown = values - set(known) if known else values & {""}
    if unknown:
        raise StoreError(f"{path}: points with no or unknown {what} ({', '.join(sorted(unknown)) or 'empty'}); "
                         "simulate them again")
    if len(values) > 1:
        raise StoreError(f"{path}: points of {len(values)} kinds of {what} ({', '.join(sorted(values))}); "
                         "simulate them again")
    return values.pop()


def same_record(summary, path, tables, field, what, known=None):
    """Stop unless the summary records a value of the field and every table holds that one."""
    value = summary.get(field)
    if not value or (known and value not in known):
        raise StoreError(f"{path}: the build records no {what}; simulate it again")
    for table_path, frame in tables:
        found = recorded(frame, table_path, field, what, known)
        if found not in (None, value):
            raise StoreError(f"{table_path}: points of the {what} {found} in a build of {value}")
    return value


def same_models(summary, path, tables):
    """The build's diode side and netlist, which every table must share."""
    return (same_record(summary, path, tables, "diodes", "diode models", models.SIDES),
            same_record(summary, path, tables, "netlist", "netlist"))


def load(root, corner_name):
    """The timing and capacitance tables and the summary of a corner's build."""
    where = folder(root, corner_name)
    paths = [where / name for name in ("timing.parquet", "capacitance.parquet", "grids.json")]
    missing = [str(path) for path in paths if not path.exists()]
    if missing:
        raise FileNotFoundError(f"no stored measurements: {', '.join(missing)}; run padrate build first")
    timing, capacitance, summary = read_table(paths[0]), read_table(paths[1]), read_summary(paths[2])
    same_models(summary, paths[2], [(paths[0], timing), (paths[1], capacitance)])
    return timing, capacitance, summary


def read(root, corner_name):
    """Every table of a corner's build, read once for padrate write: the timing and capacitance tables, the summary,
    the electromigration events and the release playback's misses (empty before that playback has run)."""
    timing, capacitance, summary = load(root, corner_name)
    return Stored(timing, capacitance, summary, _events(root, corner_name, summary), read_release(root, corner_name))


def digest(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def write_release(root, corner_name, left_out):
    """Store the release playback's misses, {vector or cycle: reason}, with the digest of the event table judged."""
    where = folder(root, corner_name)
    record = {"events_sha256": digest(where / "em.parquet"), "left_out": dict(sorted(left_out.items()))}
    write_summary(record, where / RELEASE)
    return where / RELEASE


def read_release(root, corner_name):
    """The release playback's misses by vector or cycle, or none where it has not run; a garbled record, or one of
    another event table than the stored one, stops."""
    where = folder(root, corner_name)
    path = where / RELEASE
    if not path.exists():
        return {}
    record = read_summary(path)
    left_out = record.get("left_out")
    if not isinstance(left_out, dict) or not all(isinstance(key, str) and isinstance(value, str) and value
                                                 for key, value in left_out.items()):
        raise StoreError(f"{path}: not a readable release playback record")
    if record.get("events_sha256") != digest(where / "em.parquet"):
        raise StoreError(f"{path}: the release playback judged another event table than {where / 'em.parquet'}; "
                         "run python3 -m padrate.playback --release again")
    return left_out


def drop_release(root, corner_name):
    """Forget the release playback's verdict, since the event table it judged is being written again or judged anew;
    True where there was one."""
    path = folder(root, corner_name) / RELEASE
    if not path.exists():
        return False
    path.unlink()
    return True


def load_em(root, corner_name):
    """The electromigration events of a corner's build, simulated with the diode models and netlist of its timing
    points."""
    return _events(root, corner_name, read_summary(folder(root, corner_name) / "grids.json"))


def _events(root, corner_name, summary):
    """The stored events, which must hold the diode models and netlist that the build's summary records."""
    path = folder(root, corner_name) / "em.parquet"
    if not path.exists():
        raise FileNotFoundError(f"no stored electromigration events: {path}; run padrate build first")
    events = read_table(path)
    same_models(summary, folder(root, corner_name) / "grids.json", [(path, events)])
    return events
