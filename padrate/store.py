"""The measurement store: every characterised point of a corner, as parquet tables and a summary"""

import json
from pathlib import Path

import pandas as pd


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


def load(root, corner_name):
    """The timing and capacitance tables and the summary of a corner's build."""
    where = folder(root, corner_name)
    paths = [where / name for name in ("timing.parquet", "capacitance.parquet", "grids.json")]
    missing = [str(path) for path in paths if not path.exists()]
    if missing:
        raise FileNotFoundError(f"no stored measurements: {', '.join(missing)}; run padrate build first")
    return pd.read_parquet(paths[0]), pd.read_parquet(paths[1]), json.loads(paths[2].read_text())


def load_em(root, corner_name):
    """The electromigration events of a corner's build."""
    path = folder(root, corner_name) / "em.parquet"
    if not path.exists():
        raise FileNotFoundError(f"no stored electromigration events: {path}; run padrate build first")
    return pd.read_parquet(path)
