"""Electromigration events in blocks: one vector at one temperature on a circuit that stays loaded, each point set
again and read back, and a block that goes on from its events not yet stored when its worker dies"""

import io
import json
import os
import signal
import sys
from pathlib import Path

import pytest

from conftest import child_report
from padrate import characterize, models, netlist
from padrate.decks import em

CORNER = "typ_1p2V_3p3V_25C"
VECTOR, TEMP = "sg13g2_IOPadOut4mA.01c2p", 85.0

# Points of the block: the middle one is run with a point limit that stalls it, so its run is halted and reset
POINTS = [(0.02, 1.0), (0.02, 2.0), (0.1, 3.0)]
STALL_LIMIT = 40


def _event(slew, load, **more):
    return dict({"kind": "em", "vector": VECTOR, "slew": slew, "load": load, "temp": TEMP, "external": load}, **more)


# Blocks of tasks

def test_events_go_into_blocks_of_one_vector_and_temperature():
    print("events of two vectors at two temperatures, interleaved, with a timing task between: three blocks in the "
          "order of their first events, the timing task in its place")
    tasks = [_event(0.02, 1.0), {"kind": "timing", "arc": "x"}, _event(0.02, 2.0, temp=25.0),
             _event(0.1, 1.0), dict(_event(0.02, 1.0), vector="sg13g2_IOPadOut4mA.10c2p")]
    found = characterize.blocks(tasks)
    assert [task["kind"] for task in found] == ["block", "timing", "block", "block"]
    assert [(task.get("vector"), task.get("temp"), len(task.get("events", []))) for task in found] == \
        [(VECTOR, TEMP, 2), (None, None, 0), (VECTOR, 25.0, 1), ("sg13g2_IOPadOut4mA.10c2p", TEMP, 1)]
    assert [event["slew"] for event in found[0]["events"]] == [0.02, 0.1]


def test_a_block_past_its_size_is_cut_into_equal_blocks():
    print("41 events with blocks of at most 40 give blocks of 21 and 20; 40 give one block")
    events = [_event(0.02, 1.0 + index) for index in range(41)]
    assert [len(task["events"]) for task in characterize.blocks(events, 40)] == [21, 20]
    assert [len(task["events"]) for task in characterize.blocks(events[:40], 40)] == [40]


def test_events_with_other_ladder_starts_or_left_out_runs_go_into_other_blocks():
    print("the same vector and temperature with another start, recipe order or left-out run is another block")
    tasks = [_event(0.02, 1.0), _event(0.02, 2.0, start=2, recipes="loose,fast"), _event(0.02, 3.0, exclude="fast@0")]
    assert len(characterize.blocks(tasks)) == 3


def test_a_hung_run_is_left_out_of_the_blocks_of_its_vector_alone():
    print("a run that hung on one vector is left out of every waiting event of that vector, not of another")
    block = characterize.blocks([_event(0.02, 1.0), _event(0.02, 2.0)])[0]
    other = dict(_event(0.02, 1.0), vector="sg13g2_IOPadOut4mA.10c2p")
    assert characterize._same_edge(block, _event(0.1, 1.0))
    assert not characterize._same_edge(other, _event(0.1, 1.0))
    excluded = characterize._excluding(block, "fast@0")
    assert [event["exclude"] for event in excluded["events"]] == ["fast@0", "fast@0"]


# A stalled run in mid-block, in a process of its own

def _stalled(folder):
    characterize._start_worker(str(folder), CORNER, 1, models.CORRECTED, netlist.write(folder, models.CORRECTED))
    records = []
    for number, (slew, load) in enumerate(POINTS):
        limit = em.POINT_LIMIT
        if number == 1:
            em.POINT_LIMIT = STALL_LIMIT
        records.append(characterize._run_task(_event(slew, load, recipes="fast", only=True)))
        em.POINT_LIMIT = limit
    worker = characterize._worker["state"]
    return {"records": [{key: value for key, value in record.items() if isinstance(value, (str, float, int))}
                        for record in records],
            "afters": len(worker.afters), "loads": len(worker.hashes)}


@pytest.fixture(scope="module")
def stalled(tmp_path_factory):
    return child_report(__file__, tmp_path_factory.mktemp("em_blocks"))


def test_the_point_after_a_stalled_run_reads_back_its_own_temperature_and_load(stalled):
    first, middle, last = stalled["records"]
    print(f"middle event: {middle['method']}, attempts {middle['attempts']}")
    print(f"last event: {last['method']}, read back {last.get('temp_read')} C and {last.get('load_read')} pF")
    assert "stalled" in middle["attempts"] and middle["method"] == "failed"

    # the reset after the stall returns the circuit to its deck's 1 pF, so the load is set again and read back
    assert last["method"] == "default"
    assert last["temp_read"] == pytest.approx(TEMP, abs=1e-9)
    assert last["load_read"] == pytest.approx(3.0, rel=1e-6)
    assert first["temp_read"] == pytest.approx(TEMP, abs=1e-9) and first["load_read"] == pytest.approx(1.0, rel=1e-6)


def test_the_after_state_is_taken_once_a_block(stalled):
    print(f"after states kept: {stalled['afters']}; decks loaded: {stalled['loads']}")
    assert stalled["afters"] == 1


def test_a_read_back_that_differs_from_the_event_fails_its_run():
    print("a run that read back the deck's 1 pF in place of 3 pF, or 25 C in place of 85, or nothing, fails")
    good = {em.READ_BACK["temp_read"]: 85.0, em.READ_BACK["load_read"]: 3e-12}
    assert em.read_back(good, 85.0, 3.0) == {"temp_read": 85.0, "load_read": pytest.approx(3.0)}
    for values in (dict(good, **{em.READ_BACK["load_read"]: 1e-12}), dict(good, **{em.READ_BACK["temp_read"]: 25.0}),
                   {em.READ_BACK["temp_read"]: 85.0}):
        with pytest.raises(Exception, match="read back"):
            em.read_back(values, 85.0, 3.0)


def test_a_load_just_past_the_read_back_share_fails():
    print(f"3 pF read back {em.READ_BACK_SHARE:g} of itself off passes, and just past it fails")
    values = {em.READ_BACK["temp_read"]: 85.0}
    inside = dict(values, **{em.READ_BACK["load_read"]: 3e-12 * (1 + 0.9 * em.READ_BACK_SHARE)})
    past = dict(values, **{em.READ_BACK["load_read"]: 3e-12 * (1 + 1.1 * em.READ_BACK_SHARE)})
    em.read_back(inside, 85.0, 3.0)
    with pytest.raises(Exception, match="read back"):
        em.read_back(past, 85.0, 3.0)


# A worker that dies in mid-block

class _Killer(io.StringIO):
    """Progress lines; kills the pool's worker once the first event of the block is stored."""

    def __init__(self, pool):
        super().__init__()
        self.pool, self.killed = pool, []

    def write(self, text):
        if "1 done" in text and not self.killed:
            process = self.pool.live[0]["process"]
            self.killed.append(process.pid)
            os.kill(process.pid, signal.SIGKILL)
        return super().write(text)


def test_a_block_whose_worker_dies_goes_on_from_its_events_not_yet_stored(tmp_path):
    pool = characterize.Pool(tmp_path / "runs", CORNER, 1, models.CORRECTED)
    out = _Killer(pool)
    try:
        records = pool.run([_event(slew, load) for slew, load in POINTS], out=out)
    finally:
        pool.close()
    print(out.getvalue())
    stored = [(record["slew"], record["load"]) for record in records]
    assert out.killed, "no worker was killed"
    assert sorted(stored) == sorted(POINTS), "an event was lost or stored twice"
    assert all(record["method"] != "failed" for record in records)
    assert out.getvalue().count("worker died") <= 1
    assert sum(line.count(" done, ") for line in out.getvalue().splitlines()) == len(POINTS)


if __name__ == "__main__":
    print(json.dumps(_stalled(Path(sys.argv[1]).resolve())))


def test_a_printed_value_that_is_missing_or_garbled_fails():
    print("ngspice's print line is read for its value; no line, two lines or a word in place of the number fail")
    from padrate import ngspice
    assert ngspice.read_printed(["@cload[c] = 3.000000e-12"], "@cload[c]") == pytest.approx(3e-12)
    for lines in ([], ["@cload[c] = 3e-12", "@cload[c] = 4e-12"], ["@cload[c] = nothing"],
                  ["Error: no such device cload"]):
        with pytest.raises(ngspice.NgspiceError):
            ngspice.read_printed(lines, "@cload[c]")
