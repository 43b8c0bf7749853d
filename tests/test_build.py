"""Gates on the built sample"""

import ast
import json
import subprocess
import sys
import tomllib
from pathlib import Path

import pandas as pd
import pytest

from padrate import build, characterize, kit, library, tables

CORNER = "typ_1p2V_3p3V_25C"
ROOT = Path("build")


@pytest.fixture(scope="module")
def built():
    path = ROOT / "lib" / f"padrate_{CORNER}.lib"
    if not path.exists():
        pytest.fail(f"{path} is missing: run padrate build --sample first")
    findings = json.loads((ROOT / "reports" / CORNER / "findings.json").read_text())
    return kit.read_header(CORNER, path=path), findings


def test_kit_median_of_written_tables(built):
    written, _ = built
    header = kit.read_header(CORNER)
    limit = build.kit_accuracy()["kit_median_plain_pct"]
    compared = 0
    for (cell, pin, related, timing_type, name), (index_1, index_2, values) in written.tables.items():
        arc = characterize.Arc(cell, related, pin, timing_type)
        median, _ = library.kit_median(header, arc, name, {"index_1": index_1, "index_2": index_2, "values": values})
        print(f"{cell} {related}->{pin} {name}: kit median {median:.1f} %")
        assert median <= limit
        compared += 1
    assert compared > 0


def test_left_out_arcs_stand_on_the_pending_list(built):
    _, findings = built
    rows = Path("signoff/pending").read_text()
    for entry in findings["left_out"] + findings["failed"]:
        print(f"left out: {entry['arc']}")
        assert f"arc:{entry['arc']}/{CORNER}" in rows


def test_median_report_and_histograms(built):
    _, findings = built
    folder = ROOT / "reports" / CORNER
    assert (folder / "median.csv").stat().st_size > 0
    for entry in findings["median"]:
        assert (folder / f"median_{entry['arc']}_{entry['table']}.png").exists()


def test_zero_gmin_extrapolation_against_default_runs():
    timing = pd.read_parquet(build.store_folder(ROOT, CORNER) / "timing.parquet")
    accuracy = build.kit_accuracy()
    checked = timing[(timing["method"] == "default") & timing["delay_extrapolated"].notna()]
    worst = 0.0
    for _, row in checked.iterrows():
        for name in ("delay", "transition"):
            fifth = tables.bound(row[name], accuracy["unseen_pct"], accuracy["unseen_ps"]) / 5
            worst = max(worst, abs(row[f"{name}_extrapolated"] - row[name]) / fifth)
    print(f"{len(checked)} points compared, worst {worst:.2f} of a fifth of the bound")
    assert len(checked) > 0
    assert worst <= 1.0


def test_every_written_point_has_its_recipe_and_deck():
    timing = pd.read_parquet(build.store_folder(ROOT, CORNER) / "timing.parquet")
    done = timing[timing["method"] != "failed"]
    assert done["recipe"].isin(list(characterize.ngspice.RECIPES)).all()
    assert (done["deck"].str.len() == 12).all()
    for attempts in done["attempts"]:
        assert ast.literal_eval(attempts)


def test_pad_capacitance_against_a_second_ramp(tmp_path):
    # run in a child, since a process holds one ngspice session
    script = (
        "from padrate import characterize\n"
        f"characterize._start_worker({str(tmp_path)!r}, {CORNER!r}, 1)\n"
        "task = dict(kind='capacitance', cell='sg13g2_IOPadIn', pin='pad', edge='rise')\n"
        "print(characterize.capacitance_point(task)['capacitance'], characterize.capacitance_point(task, ramp=10e-9)['capacitance'])\n"
    )
    done = subprocess.run([sys.executable, "-c", script], capture_output=True, text=True, timeout=300)
    assert done.returncode == 0, done.stderr[-2000:]
    first, second = map(float, done.stdout.split()[-2:])
    with open("spec/accuracy.toml", "rb") as handle:
        limit = tomllib.load(handle)["capacitance"]["second_simulation_pct"]
    print(f"pad capacitance {first:.5f} pF at 2 ns, {second:.5f} pF at 10 ns")
    assert abs(first - second) / second * 100 <= limit
    assert 0.05 < first < 0.5
