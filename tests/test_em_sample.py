"""The CI sample's electromigration events: completion, the checks of every completed event and the report"""

from pathlib import Path

import pandas as pd
import pytest

from padrate import store, vectors
from padrate.decks import em

CORNER = "typ_1p2V_3p3V_25C"
OUTPUT_PADS = ("sg13g2_IOPadOut4mA", "sg13g2_IOPadOut30mA", "sg13g2_IOPadTriOut16mA")


@pytest.fixture(scope="module")
def events(sample_build):
    return store.load_em(sample_build, CORNER)


def test_sample_runs_every_output_pad_vector_on_its_grid(events, sample_build):
    # two slews and two loads at four temperatures, with the points added where a pin's peak changes sign
    splits = store.load(sample_build, CORNER)[2].get("em_splits") or {}
    for cell in OUTPUT_PADS:
        for vector in vectors.cell_vectors(cell):
            rows = events[events["vector"] == vector.name]
            added = splits.get(vector.name, {"slews": [], "loads": []})
            slews, loads = sorted(set(rows["slew"])), sorted(set(rows["load"]))
            print(f"{vector.name}: slews {slews}, loads {loads}, temperatures {sorted(set(rows['temp']))}, added "
                  f"{added}")
            assert sorted(set(rows["temp"])) == [25.0, 85.0, 125.0, 150.0]
            assert len(slews) == 2 + len(added["slews"]) and len(loads) == 2 + len(added["loads"])
            assert set(added["slews"]) <= set(slews) and set(added["loads"]) <= set(loads)
            assert len(rows) == len(slews) * len(loads) * 4


def test_report_lists_the_points_added_where_a_peak_changes_sign(sample_build):
    splits = store.load(sample_build, CORNER)[2].get("em_splits") or {}
    text = (sample_build / "reports" / CORNER / "em_currents.md").read_text()
    print(f"{len(splits)} vectors with points added")
    assert splits, "the sample's TriOut16mA vectors change the sign of a peak inside their first slew interval"
    for name, added in splits.items():
        assert f"| {name} | {', '.join(f'{value:g}' for value in added['slews']) or 'none'} |" in text


def test_kirchhoff_on_every_completed_event(events):
    done = events[events["method"] != "failed"]
    print(f"{len(done)} of {len(events)} events completed; worst sum {done['kcl_share'].max() * 100:.3f} percent")
    assert len(done) > 0
    assert (done["kcl_share"] <= 0.01).all()


@pytest.mark.parametrize("cell", OUTPUT_PADS)
def test_load_charge_on_a_rising_and_a_falling_event(events, cell):
    """The pad pin's charge over the window against the load times the pad's voltage change there."""
    for edge in (vectors.RISE, vectors.FALL):
        name = f"{cell}.{edge}c2p" + (".c2p_en1" if cell == "sg13g2_IOPadTriOut16mA" else "")
        done = events[(events["vector"] == name) & (events["method"] != "failed")]
        assert not done.empty, f"no {name} event completed"
        row = done.iloc[0]
        print(f"{name} at {row['temp']:g} C: {row['window_charge'] * 1e12:.4f} pC against "
              f"{row['moved_charge'] * 1e12:.4f} pC, {row['load_share'] * 100:.4f} percent")
        assert row["load_share"] <= 0.005


def test_added_share_of_every_completed_event(events):
    done = events[events["method"] != "failed"]
    for _, row in done.iterrows():
        vector = vectors.vector_named(row["vector"])
        for pin in (vector.pin, em.carrying(vector)):
            if pin and row[f"{pin}.charge"]:
                assert abs(row[f"{pin}.added_charge"]) <= em.ADDED_SHARE_LIMIT * abs(row[f"{pin}.charge"])


def test_own_capacitance_of_every_driven_event(events):
    """Every completed event that ends on a rail measured its output's own capacitance there: a driven pad's lies
    between its released capacitance and a few times it (0.15 to 0.5 pF on the sample's pads)."""
    for _, row in events[events["method"] != "failed"].iterrows():
        vector = vectors.vector_named(row["vector"])
        if em.carrying(vector) is None:
            assert pd.isna(row["own_capacitance"])
        else:
            assert 0.05 < row["own_capacitance"] < 2.0, row["vector"]


def test_failed_events_stand_on_the_pending_list(events):
    rows = Path("signoff/pending").read_text()
    failed = events[events["method"] == "failed"]
    for _, row in failed.iterrows():
        key = f"em_event:{row['vector']}@{row['temp']:g}C/{CORNER}"
        print(f"failed: {key}")
        assert key in rows


def test_completed_events_leave_the_pending_list(events):
    rows = [line.split()[0] for line in Path("signoff/pending").read_text().splitlines() if line.startswith("em_event:")]
    failed = {f"em_event:{row['vector']}@{row['temp']:g}C/{CORNER}" for _, row in
              events[events["method"] == "failed"].iterrows()}
    print(f"em_event rows: {rows}")
    assert set(rows) <= failed


def test_report_of_the_sample(sample_build):
    text = (Path(sample_build) / "reports" / CORNER / "em_currents.md").read_text()
    for heading in ("## Vectors and paths", "## Completion", "## Own capacitance of the driven output", "## Checks",
                    "## Path currents", "## Pin currents"):
        assert heading in text
    assert "Paths activated by none of the vectors: none." in text


def test_short_report_lists_one_temperature(events):
    print("the report's path and pin tables at 25 C alone, against every temperature")
    from padrate import currents
    summary = {"sample": True, "diodes": "corrected", "em_points": len(events), "em_cpu_seconds": 0}
    whole = currents.report(events, CORNER, summary)
    short = currents.report(events, CORNER, summary, tables_at=[25.0])
    tables = short[short.index("## Path currents"):]
    assert "| 85 |" not in tables and "| 125 |" not in tables and "| 25 |" in tables
    assert "| 85 |" in whole[whole.index("## Path currents"):]
    assert short[:short.index("## Path currents")].count("\n- ") == whole[:whole.index("## Path currents")].count("\n- ")


def test_spread_rows_keep_each_vectors_first_middle_and_last_points():
    print("a vector on 5 slews by 4 loads keeps slews 1, 3 and 5 and loads 1, 3 and 4; another on 2 by 2 keeps all")
    import pandas as pd
    from padrate import currents
    rows = [{"vector": "a", "slew": slew, "load": load} for slew in (0.1, 0.2, 0.4, 0.8, 1.6) for load in (1, 2, 4, 8)]
    rows += [{"vector": "b", "slew": slew, "load": load} for slew in (0.3, 0.6) for load in (3, 6)]
    kept = currents.spread_rows(pd.DataFrame(rows))
    first = kept[kept["vector"] == "a"]
    assert sorted(first["slew"].unique()) == [0.1, 0.4, 1.6] and sorted(first["load"].unique()) == [1, 4, 8]
    assert len(kept[kept["vector"] == "b"]) == 4
