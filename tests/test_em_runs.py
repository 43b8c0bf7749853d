"""Electromigration events against second simulations: the state after the event against the whole run, and the short
circuit with the pad driven by an ideal source"""

import json
import os
import shutil
import string
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from conftest import child_report
from padrate import characterize, kit, models, netlist, ngspice
from padrate.decks import em, own_capacitance
from padrate.vectors import vector_named

CASES = Path(__file__).parent / "cases"
CORNER = "typ_1p2V_3p3V_25C"

# One rising event of the 30 mA pad, at a gmin where the whole event completes before the clamp gate's diode aborts
VECTOR, SLEW, LOAD, TEMP, RECIPE, GMIN = "sg13g2_IOPadOut30mA.01c2p", 0.02, 2.0, 25.0, "loose", 1e-8

# Seconds past the window that the whole event runs
WHOLE = 25e-9


def _runs(folder):
    characterize._start_worker(str(folder), CORNER, 1, models.CORRECTED, netlist.write(folder, models.CORRECTED))
    vector = vector_named(VECTOR)
    caught = {}
    figures = em.figures

    def keep(waveforms, *args):
        caught["waveforms"] = {name: np.asarray(values).tolist() for name, values in waveforms.items()}
        return figures(waveforms, *args)

    # the event as the build measures it, with the pad's own capacitance at its final rail, keeping its waveforms
    worker = characterize._worker["state"]
    own = own_capacitance.run(worker, vector, TEMP, em.final_level(vector, worker.corner))
    em.figures = keep
    windowed, attempt = em.run(worker, vector, SLEW, LOAD, TEMP, RECIPE, GMIN, own)
    em.figures = figures
    report = {"windowed": windowed, "attempt": attempt, "waveforms": caught.get("waveforms"), "own": own}

    # the whole event: the same run with a stop that never comes, until the time limit or the diode's abort
    transient = ngspice.Session.transient
    result = {}

    def whole(self, step, stop_time, recipe, gmin=None, stop=None, vectors=(), limit=None, readback=()):
        run = transient(self, step, stop_time + WHOLE, recipe, gmin, None, vectors, limit, readback)
        result["waveforms"] = {name: np.asarray(values).tolist() for name, values in run.vectors.items()}
        return run

    ngspice.Session.transient = whole
    _, attempt = em.run(worker, vector, SLEW, LOAD, TEMP, RECIPE, GMIN, own)
    ngspice.Session.transient = transient
    report["whole"] = result.get("waveforms")
    report["whole_attempt"] = attempt

    # the state after the event, with its operating point asked for a vector that the circuit lacks
    session = worker.session
    try:
        session.operating_point(RECIPE, GMIN, ["vnone#branch"])
        report["missing"] = ""
    except ngspice.NgspiceError as error:
        report["missing"] = str(error) or "raised"
    branches = em.current_vectors(vector)
    report["afters"] = em.after_state(session, vector, branches, 1.2, False, RECIPE, GMIN)

    # the state before the event, an operating point with c2p held low
    report["befores"] = em.after_state(session, vector, branches, 0.0, False, RECIPE, GMIN)
    return report


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    return child_report(__file__, tmp_path_factory.mktemp("em_runs"))


def test_operating_point_of_a_missing_vector_fails(runs):
    assert runs["missing"], "the operating point gave a value for a vector that the circuit lacks"


def test_state_after_a_rising_event_against_its_whole_run(runs):
    """The static currents after the rising event: at the operating point with c2p high, the pad is at iovdd and
    the load carries nothing; each supply's static current is within 0.1 percent of its peak of the end of the whole
    run, whose last point comes 8 ns after the window."""
    afters = runs["afters"]
    assert afters["pad"] == 0.0
    whole = runs["whole"]
    for pin in ("iovdd", "iovss", "vdd", "c2p"):
        current = -np.asarray(whole[em.current_vectors(vector_named(VECTOR))[pin]])
        scale = np.max(np.abs(current))
        print(f"{pin}: after-state {afters[pin] * 1e6:.4f} uA, whole run's end {current[-1] * 1e6:.4f} uA, peak "
              f"{scale * 1e3:.3f} mA")
        assert abs(afters[pin] - current[-1]) <= 1e-3 * scale


def test_static_currents_of_the_event_against_operating_points(runs):
    """The static currents that the event took off: before the edge its first point, after it the state after's, each
    against an operating point of its own with c2p held at its level."""
    windowed = runs["windowed"]
    assert windowed, f"the event did not complete: {runs['attempt']}"
    for pin in ("vdd", "vss", "iovdd", "iovss", "c2p"):
        before, after = windowed[f"{pin}.static_before"], windowed[f"{pin}.static_after"]
        print(f"{pin}: before {before * 1e9:.4f} nA against {runs['befores'][pin] * 1e9:.4f} nA, after "
              f"{after * 1e9:.4f} nA against {runs['afters'][pin] * 1e9:.4f} nA")
        assert before == pytest.approx(runs["befores"][pin], rel=1e-3, abs=1e-12)
        assert after == pytest.approx(runs["afters"][pin], rel=1e-9, abs=0)

    # the two states differ, so a swapped pair would show
    assert any(abs(windowed[f"{pin}.static_before"] - windowed[f"{pin}.static_after"]) >
               1e-2 * abs(windowed[f"{pin}.static_after"]) for pin in ("vdd", "iovdd", "c2p"))


def test_short_circuit_against_a_driven_pad(runs, tmp_path):
    """The short circuit of a rising edge, iovdd to iovss through both clamps, is taken on iovss. A second run drives
    the pad pin by an ideal source along the event's own pad waveform, with no load: the clamps see the same
    voltages, so iovss carries the same charge, while the pad's source now supplies what the driver did."""
    waveforms = runs["waveforms"]
    time = np.asarray(waveforms["time"])
    pad = np.asarray(waveforms["pad"])
    end = time[-1]
    pairs = [f"{t:.6e} {v:.6f}" for t, v in zip(time, pad)]
    points = "\n+ ".join(" ".join(pairs[index:index + 8]) for index in range(0, len(pairs), 8))
    template = string.Template((CASES / "em_driven_pad.sp").read_text())
    lines = models.lines(kit.corner(CORNER))
    deck = template.substitute(models="\n".join(lines), netlist=netlist.write(tmp_path, models.CORRECTED),
                               ramp=f"{1e-10 + SLEW * 1e-9 / 0.8:.6e}", pad=points, stop=f"{end:.6e}", gmin=f"{GMIN:g}")
    shutil.copy(kit.kit_root() / "libs.tech/ngspice/.spiceinit", tmp_path / ".spiceinit")
    (tmp_path / "driven.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "driven.sp"], cwd=tmp_path, capture_output=True, text=True,
                            env=dict(os.environ, PDK=kit.KIT), timeout=600)
    data = np.loadtxt(tmp_path / "driven.txt")
    driven_time, iovss = data[:, 0], -data[:, 1]
    driven = float(np.trapezoid(iovss, driven_time))
    event = float(np.trapezoid(-np.asarray(waveforms["viovss#branch"]), time))
    print(f"iovss over the window: event {event * 1e12:.5f} pC, driven pad {driven * 1e12:.5f} pC "
          f"({result.returncode})")
    assert abs(event - driven) / abs(event) < 0.02

    # the charge pin is far off, so a swapped pin would show
    pad_charge = float(np.trapezoid(-np.asarray(waveforms["@cload[i]"]), time))
    assert abs(pad_charge - driven) / abs(driven) > 10


if __name__ == "__main__":
    print(json.dumps(_runs(Path(sys.argv[1]).resolve())))
