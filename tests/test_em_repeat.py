"""An event's figures do not depend on the host's threads or on what its session ran before"""

import json
import sys
from pathlib import Path

import pytest

from conftest import child_report
from padrate import characterize, models, netlist, ngspice
from padrate.decks import em, own_capacitance
from padrate.vectors import vector_named

CORNER = "typ_1p2V_3p3V_25C"

# The falling input pad event that took 606 accepted points in one build and 613 in another, with two other events of
# its vector, and a rising 30 mA event, each run by the fast recipe at the default gmin
EVENTS = {"input": ("sg13g2_IOPadIn.10pad", 1.905, 0.144, -40.0),
          "output": ("sg13g2_IOPadOut30mA.01c2p", 0.33, 4.0, 85.0)}
OTHERS = {"input": [("sg13g2_IOPadIn.10pad", 1.2, 0.144, -40.0), ("sg13g2_IOPadIn.10pad", 2.4, 0.144, -40.0)],
          "output": [("sg13g2_IOPadOut30mA.01c2p", 0.02, 2.0, 85.0), ("sg13g2_IOPadOut30mA.01c2p", 1.26, 14.0, 85.0)]}

# The main thread's poll, slowed tenfold
SLOWED = 10


def _event(worker, name, slew, load, temp):
    vector = vector_named(name)
    own = own_capacitance.run(worker, vector, temp, em.final_level(vector, worker.corner)) if em.carrying(vector) \
        else None
    values, attempt = em.run(worker, vector, slew, load, temp, "fast", None, own)
    return {"status": attempt["status"], "points": attempt["points"], "error": attempt.get("error", ""),
            "values": values}


def _runs(folder, factor):
    ngspice.POLL_SECONDS *= factor
    characterize._start_worker(str(folder), CORNER, 1, models.CORRECTED, netlist.write(folder, models.CORRECTED))
    worker = characterize._worker["state"]
    report = {}

    # each event alone, in a session that has run nothing, then again after other events of its vector
    for key, event in EVENTS.items():
        report[f"{key} alone"] = _event(worker, *event)
        for other in OTHERS[key]:
            _event(worker, *other)
        report[f"{key} after others"] = _event(worker, *event)
        print(f"{key} done", file=sys.stderr, flush=True)
    return report


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    """One child process at the poll's normal rate and one at a tenth of it."""
    found = {}
    for label, factor in (("normal poll", 1), ("slowed poll", SLOWED)):
        report = child_report(__file__, tmp_path_factory.mktemp(label.replace(" ", "_")), factor)
        found.update({f"{key}, {label}": value for key, value in report.items()})
    return found


@pytest.mark.parametrize("event", EVENTS)
def test_event_is_repeated_bit_for_bit(runs, event):
    cases = {label: run for label, run in runs.items() if label.startswith(event)}
    for label, run in cases.items():
        print(f"{' '.join(str(item) for item in EVENTS[event])}, {label}: {run['status']}, {run['points']} points"
              + (f", {run['error'][:120]}" if run["error"] else ""))
    first = next(iter(cases.values()))
    assert first["values"], f"the event did not complete: {first['error']}"
    for label, run in cases.items():
        assert run["points"] == first["points"], label
        assert run["values"] == first["values"], label


if __name__ == "__main__":
    print(json.dumps(_runs(Path(sys.argv[1]).resolve(), int(sys.argv[2]))))
