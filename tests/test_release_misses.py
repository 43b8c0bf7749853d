"""The release playback's misses: which vectors and cycles it leaves out, their record beside the event table, and
padrate write leaving them out of the Liberty and ALF model"""

import shutil

import pandas as pd
import pytest

from padrate import alf, frequency, kit, library, playback, store

CORNER = "typ_1p2V_3p3V_25C"
CELL = "sg13g2_IOPadOut30mA"
RISE = f"{CELL}.01c2p"
FALL = f"{CELL}.10c2p"
NOTATION = "(01 c2p -> 01 pad -> 10 c2p -> 10 pad)"
CYCLE = f"{CELL} {NOTATION}"


def _row(vector, ratio, slew=0.05, load=3.0, temp=40.0, source="pin_vdd", figure="charge"):
    return {"cell": CELL, "vector": vector, "source": source, "figure": figure, "kind": "charge", "slew": slew,
            "load": load, "temp": temp, "ratio": ratio}


def _cycle(ratio, slew=0.05, load=3.0, temp=95.0):
    return {"cell": CELL, "cycle": NOTATION, "slew": slew, "load": load, "temp": temp, "ratio": ratio}


# Which vectors miss

def test_a_figure_just_past_its_bound_leaves_its_vector_out_and_one_at_it_does_not():
    print("ratios 1.0001 and 1.0 of the bound: the first vector is left out, the second kept")
    frame = pd.DataFrame([_row(RISE, 1.0001), _row(FALL, 1.0)])
    found = playback.release_misses(frame, pd.DataFrame(), [])
    assert list(found) == [RISE]
    assert "1.00 of the bound at slew 0.05 ns, load 3 pF, 40 C" in found[RISE]


def test_the_worst_figure_is_named_in_either_order():
    print("two figures of one vector past the bound, 1.2 and 3.4, in both orders: the reason names 3.4 and its point")
    rows = [_row(RISE, 1.2, slew=0.05, source="pin_vdd"), _row(RISE, 3.4, slew=0.07, source="pin_iovss")]
    for ordered in (rows, list(reversed(rows))):
        found = playback.release_misses(pd.DataFrame(ordered), pd.DataFrame(), [])
        assert found[RISE].startswith("2 figures past the bound, the worst pin_iovss charge at 3.40 of the bound "
                                      "at slew 0.07 ns")


def test_a_figure_without_a_value_is_a_miss():
    print("a NaN ratio compares false against the bound, and is a miss")
    found = playback.release_misses(pd.DataFrame([_row(RISE, float("nan"))]), pd.DataFrame(), [])
    assert "no value" in found[RISE]


def test_a_failed_event_leaves_its_vector_out():
    failed = [{"vector": FALL, "slew": 2.0, "load": 0.15, "temp": 131.25, "method": "failed"}]
    found = playback.release_misses(pd.DataFrame([_row(RISE, 0.5)]), pd.DataFrame(), failed)
    assert list(found) == [FALL] and found[FALL].startswith("1 events failed every recipe, the first at slew 2 ns")


def test_a_cycle_past_its_bound_is_left_out_by_its_cell_and_notation_in_either_order():
    rows = [_cycle(0.3, slew=0.05), _cycle(1.7, slew=0.9)]
    for ordered in (rows, list(reversed(rows))):
        found = playback.release_misses(pd.DataFrame([_row(RISE, 0.2)]), pd.DataFrame(ordered), [])
        assert list(found) == [CYCLE]
        assert "the worst limit at 1.70 of the bound at slew 0.9 ns" in found[CYCLE]


# The record beside the event table

@pytest.fixture
def copied(sample_build, tmp_path):
    """The sample's store in a folder of its own."""
    shutil.copytree(store.folder(sample_build, CORNER), store.folder(tmp_path, CORNER))
    return tmp_path


def test_the_record_reads_back(copied):
    assert store.read_release(copied, CORNER) == {}
    store.write_release(copied, CORNER, {RISE: "reason"})
    assert store.read_release(copied, CORNER) == {RISE: "reason"}
    assert store.read(copied, CORNER).release == {RISE: "reason"}


def test_a_record_of_another_event_table_stops(copied):
    print("the event table written again after the playback: its record no longer applies, and reading it stops")
    store.write_release(copied, CORNER, {RISE: "reason"})
    path = store.folder(copied, CORNER) / "em.parquet"
    store.write_table(pd.read_parquet(path).iloc[:-1], path)
    with pytest.raises(store.StoreError, match="another event table"):
        store.read_release(copied, CORNER)


@pytest.mark.parametrize("text", ["{", '{"events_sha256": "0", "left_out": []}',
                                  '{"events_sha256": "0", "left_out": {"v": ""}}', '{"events_sha256": "0"}'],
                         ids=["garbled", "list", "empty-reason", "missing"])
def test_a_garbled_record_stops(copied, text):
    (store.folder(copied, CORNER) / store.RELEASE).write_text(text)
    with pytest.raises(store.StoreError):
        store.read_release(copied, CORNER)


def test_writing_the_events_again_drops_the_record(copied):
    store.write_release(copied, CORNER, {RISE: "reason"})
    assert store.drop_release(copied, CORNER)
    assert store.read_release(copied, CORNER) == {}
    assert not store.drop_release(copied, CORNER)


def test_a_new_release_playback_starts_from_a_stale_record(copied):
    print("a record of another event table stops padrate write, but the release playback drops it and writes every "
          "vector again before it judges them")
    record = store.folder(copied, CORNER) / store.RELEASE
    record.write_text('{"events_sha256": "' + "0" * 64 + '", "left_out": {"' + RISE + '": "reason"}}')
    with pytest.raises(store.StoreError, match="another event table"):
        store.read_release(copied, CORNER)
    assert playback.judge_anew(copied, CORNER)
    assert store.read_release(copied, CORNER) == {}
    model = alf.read(copied / "alf" / f"padrate_{CORNER}.alf")
    assert "(01 c2p -> 01 pad)" in model.cells[CELL].vectors
    assert not playback.judge_anew(copied, CORNER)


# padrate write leaves them out

@pytest.fixture(scope="module")
def found(sample_build):
    return frequency.evaluate(store.read(sample_build, CORNER).events, CORNER)


def _notations(model, cell):
    return {vector["notation"] for entry in model["cells"] if entry["name"] == cell for vector in entry["vectors"]}


def test_a_missed_event_leaves_out_its_vector_and_its_cycle(found):
    header = kit.read_header(CORNER)
    whole, before, _ = frequency.alf_model(CORNER, found, header)
    model, left_out, _ = frequency.alf_model(CORNER, found, header, release={RISE: "reason"})
    assert _notations(whole, CELL) - _notations(model, CELL) == {"(01 c2p -> 01 pad)", NOTATION}
    added = [entry for entry in left_out if entry not in before]
    assert {(entry["cell"], entry["vector"]) for entry in added} == {(CELL, RISE), (CELL, NOTATION)}
    assert {entry["reason"] for entry in added} == {"release playback: reason"}
    groups, _, _ = frequency.liberty_groups(found, kit.corner(CORNER).temp, release={RISE: "reason"})
    assert CELL not in groups and "sg13g2_IOPadOut4mA" in groups


def test_a_missed_cycle_leaves_out_the_cycle_alone(found):
    header = kit.read_header(CORNER)
    whole, _, _ = frequency.alf_model(CORNER, found, header)
    model, _, _ = frequency.alf_model(CORNER, found, header, release={CYCLE: "reason"})
    assert _notations(whole, CELL) - _notations(model, CELL) == {NOTATION}
    groups, _, _ = frequency.liberty_groups(found, kit.corner(CORNER).temp, release={CYCLE: "reason"})
    assert CELL not in groups


def test_padrate_write_reads_the_record(copied):
    print("a record that leaves out the 30 mA pad's rising event: padrate write drops its vector and cycle from the "
          "ALF model and the pad's electromigration group from the Liberty, and lists them")
    store.write_release(copied, CORNER, {RISE: "the worst pin_vdd charge at 1.64 of the bound"})
    path, findings = library.write(copied, CORNER)
    text = path.read_text()
    body = text[text.index(f"cell ({CELL})"):]
    body = body[:body.index("\n  cell (")] if "\n  cell (" in body else body
    assert "em_max_toggle_rate" not in body and "em_max_toggle_rate" in text
    names = {entry["vector"] for entry in findings["em_frequency"]["left_out"] if entry["cell"] == CELL}
    assert {RISE, NOTATION} <= names
    model = alf.read(copied / "alf" / f"padrate_{CORNER}.alf")
    assert "(01 c2p -> 01 pad)" not in model.cells[CELL].vectors and NOTATION not in model.cells[CELL].vectors
    assert "(10 c2p -> 10 pad)" in model.cells[CELL].vectors
