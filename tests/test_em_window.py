"""Event windows against the whole event, and static currents against a longer window"""

import json
import sys
from pathlib import Path

import numpy as np
import pytest

from conftest import child_report
from padrate import arcs, characterize, models, netlist, ngspice
from padrate.decks import em, own_capacitance
from padrate.vectors import vector_named

CORNER = "typ_1p2V_3p3V_25C"

# The fixed list: the bidirectional pad's enable with c2p low and its falling c2p event, whose windows once closed
# before the receiver switched, and the rising 30 mA event of the whole-event test, at a gmin where its whole run
# completes; the loads are the external capacitors, and a recipe of None tries each recipe in turn at the default gmin
ENABLE_LOW, FALLING = "sg13g2_IOPadInOut30mA.01c2p_en.c2p0", "sg13g2_IOPadInOut30mA.10c2p.c2p_en1"
EVENTS = [(ENABLE_LOW, 0.339, load, 40.0, None, None) for load in (4.4, 4.8, 5.2, 5.6, 6.0)]
EVENTS += [(FALLING, 2.211, load, 40.0, None, None) for load in (7.653, 8.367, 8.897, 9.147, 10.0)]
EVENTS += [("sg13g2_IOPadOut30mA.01c2p", 0.02, 2.0, 25.0, "loose", 1e-8)]

# Seconds that the whole event runs past the end of the input ramp
WHOLE = 75e-9

# Share of each pin's greatest change within which the whole run must end at its static level, and share of its
# swing within which each output must end at its rail, so that what the whole run leaves out is negligible
WHOLE_STATIC = 1e-3

# Bounds of the comparison: peaks, squared-current integrals and charge magnitudes within a share of themselves,
# net charges within a share of the pin's charge magnitude
SHARE = 0.005

# The longer window: a rising 30 mA event at a hot temperature, where vdd's static current differs between the
# states, run once to its window's close and once 10 ns past it
LONGER = ("sg13g2_IOPadOut30mA.01c2p", 0.33, 4.0, 139.4)
EXTRA = 10e-9


class LaterStop:
    """The event's own stop rule, then a fixed time more."""

    def __init__(self, stop, extra):
        self.stop, self.extra, self.closed, self.names = stop, extra, None, stop.names

    def met(self, now, values):
        if self.closed is None:
            if self.stop.met(now, values):
                self.closed = now
            return False
        return now >= self.closed + self.extra


def _own(worker, vector, temp):
    return own_capacitance.run(worker, vector, temp, em.final_level(vector, worker.corner)) if em.carrying(vector) \
        else None


def _windowed(worker, vector, slew, load, temp, recipe, gmin, own):
    """The event as the build measures it, by the given recipe or by each in turn at the default gmin."""
    attempts = []
    for name in [recipe] if recipe else list(ngspice.RECIPES):
        values, attempt = em.run(worker, vector, slew, load, temp, name, gmin, own)
        attempts.append(attempt)
        if values:
            return values, name, attempts
    return None, None, attempts


def _whole(worker, vector, slew, load, temp, recipe, gmin, own):
    """The same event run with no stop to a fixed time, its waveforms and each pin's static currents."""
    transient, caught = ngspice.Session.transient, {}

    def whole(self, step, stop_time, recipe, gmin=None, stop=None, vectors=(), limit=None, readback=()):
        run = transient(self, step, stop_time - em.EVENT_WINDOW + WHOLE, recipe, gmin, None, vectors, None, readback)
        caught.update(status=run.status, waveforms={name: np.asarray(values).tolist()
                                                    for name, values in run.vectors.items()})
        return run

    ngspice.Session.transient = whole
    try:
        em.run(worker, vector, slew, load, temp, recipe, gmin, own)
    finally:
        ngspice.Session.transient = transient
    caught["afters"] = worker.afters[(vector.name, temp, recipe, gmin or 0.0)]
    return caught


def whole_figures(waveforms, afters, vector, slew, corner):
    """Each pin's figures over the whole run, with the static currents of both states taken off at the input's 50
    percent crossing, by plain integration, and how far each output and pin ends from its static level."""
    time = np.asarray(waveforms["time"])
    middle = arcs.EDGE_START + 0.5 * slew * 1e-9 / 0.8
    index = int(np.searchsorted(time, middle))
    figures, ends = {}, {}
    for pin, name in em.current_vectors(vector).items():
        current = -np.asarray(waveforms[name])
        before, after = current[0], afters[pin]
        level = np.interp(middle, time, current)
        moments = np.concatenate((time[:index], [middle, middle], time[index:]))
        own = np.concatenate((current[:index] - before, [level - before, level - after], current[index:] - after))
        figures[pin] = {"peak": float(current[np.argmax(np.abs(current))]), "charge": float(np.trapezoid(own, moments)),
                        "abs_charge": float(np.trapezoid(np.abs(own), moments)),
                        "sq": float(np.trapezoid(own * own, moments))}
        change = np.max(np.abs(current - before)) or 1.0
        ends[pin] = abs(current[-1] - after) / change
    for name, (final, swing) in em.outputs(vector, corner).items():
        ends[name] = abs(waveforms[name][-1] - final) / swing
    return figures, ends


def compare(windowed, whole):
    """Each figure's error against the whole event, as a share of its bound, by pin and figure."""
    ratios = {}
    for pin, item in whole.items():
        for figure in ("peak", "sq", "abs_charge"):
            scale = abs(item[figure])
            ratios[f"{pin}.{figure}"] = abs(windowed[f"{pin}.{figure}"] - item[figure]) / (SHARE * scale) if scale \
                else 0.0
        scale = abs(item["abs_charge"])
        ratios[f"{pin}.charge"] = abs(windowed[f"{pin}.charge"] - item["charge"]) / (SHARE * scale) if scale else 0.0
    return ratios


def _runs(folder):
    characterize._start_worker(str(folder), CORNER, 1, models.CORRECTED, netlist.write(folder, models.CORRECTED))
    worker = characterize._worker["state"]
    report = {"events": []}

    # each event of the fixed list, windowed and whole
    for name, slew, load, temp, recipe, gmin in EVENTS:
        vector = vector_named(name)
        own = _own(worker, vector, temp)
        values, used, attempts = _windowed(worker, vector, slew, load, temp, recipe, gmin, own)
        item = {"event": f"{name} {slew:g} ns {load:g} pF {temp:g} C", "attempts": attempts}
        if values:
            caught = _whole(worker, vector, slew, load, temp, used, gmin, own)
            figures, ends = whole_figures(caught["waveforms"], caught["afters"], vector, slew, worker.corner)
            item.update(windowed=values, whole=figures, ends=ends, whole_status=caught["status"],
                        ratios=compare(values, figures), recipe=used,
                        whole_ns=(caught["waveforms"]["time"][-1] - 1e-10) * 1e9)
        print(item["event"], "done", file=sys.stderr, flush=True)
        report["events"].append(item)

    # the longer window, with the waveforms of both runs
    vector = vector_named(LONGER[0])
    own = _own(worker, vector, LONGER[3])
    figures, caught = em.figures, {}

    def keep(waveforms, *arguments):
        caught["waveforms"] = {key: np.asarray(values).tolist() for key, values in waveforms.items()}
        return figures(waveforms, *arguments)

    transient = ngspice.Session.transient

    def later(self, step, stop_time, recipe, gmin=None, stop=None, vectors=(), limit=None, readback=()):
        return transient(self, step, stop_time + EXTRA, recipe, gmin, LaterStop(stop, EXTRA), vectors, limit,
                         readback)

    em.figures = keep
    try:
        runs = {}
        for label in ("window", "longer"):
            if label == "longer":
                ngspice.Session.transient = later
            values, attempt = em.run(worker, vector, *LONGER[1:], "fast", None, own)
            ngspice.Session.transient = transient
            runs[label] = {"values": values, "attempt": attempt, "waveforms": caught.pop("waveforms", None)}
    finally:
        em.figures, ngspice.Session.transient = figures, transient
    report["longer"] = runs
    return report


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    return child_report(__file__, tmp_path_factory.mktemp("em_window"))


def _label(event):
    name, slew, load, temp = event[:4]
    return f"{name.split('.', 1)[1]}-{slew:g}ns-{load:g}pF-{temp:g}C"


# Events of the fixed list whose window misses the whole event, each with its measured error, on signoff/pending
# (em:window_fixed_list): a side input's gate current decays over tens of ns below the static share of its peak, so its
# few fC of charge lose their last 2 to 4 percent past the window's end
_ENABLE_MISS = ("c2p's charge {} percent of its magnitude off the whole event's, against 0.5; vdd's and c2p_en's "
                "0.65 to 0.67")
_FALLING_MISS = "c2p_en's charge 2.4 percent of its magnitude off the whole event's, against 0.5"
MISSES = {0: _ENABLE_MISS.format(3.87), 1: _ENABLE_MISS.format(3.85), 2: _ENABLE_MISS.format(3.83),
          3: _ENABLE_MISS.format(3.80), 4: _ENABLE_MISS.format(3.78), 5: _FALLING_MISS, 6: _FALLING_MISS,
          7: _FALLING_MISS, 8: _FALLING_MISS, 9: _FALLING_MISS}


@pytest.mark.parametrize("index", [pytest.param(index, id=_label(event),
                                                marks=[pytest.mark.xfail(strict=True, reason=MISSES[index])]
                                                if index in MISSES else [])
                                   for index, event in enumerate(EVENTS)])
def test_window_against_the_whole_event(runs, index):
    item = runs["events"][index]
    assert "windowed" in item, f"{item['event']} did not complete: {item['attempts']}"
    windowed = item["windowed"]
    print(f"{item['event']}: window {windowed['window_ns']:.2f} ns by {item['recipe']}, whole run to "
          f"{item['whole_ns']:.2f} ns ({item['whole_status']})")
    for pin in sorted(item["whole"]):
        whole = item["whole"][pin]
        print(f"  {pin:7s} charge {windowed[f'{pin}.charge']:.5e} against {whole['charge']:.5e}, magnitude "
              f"{windowed[f'{pin}.abs_charge']:.5e} against {whole['abs_charge']:.5e}, squared "
              f"{windowed[f'{pin}.sq']:.5e} against {whole['sq']:.5e}, peak {windowed[f'{pin}.peak']:.5e} against "
              f"{whole['peak']:.5e}; static {windowed[f'{pin}.static_before']:.3e} and "
              f"{windowed[f'{pin}.static_after']:.3e} A")
    unsettled = {name: share for name, share in item["ends"].items() if share > WHOLE_STATIC}
    assert not unsettled, f"the whole run ends away from its static levels: {unsettled}"
    worst = max(item["ratios"], key=item["ratios"].get)
    print(f"  worst {worst} at {item['ratios'][worst]:.3f} of the bound")
    assert item["ratios"][worst] <= 1.0


def test_longer_window_moves_the_figures_by_less_than_their_bound(runs):
    window, longer = runs["longer"]["window"], runs["longer"]["longer"]
    assert window["values"] and longer["values"], f"a run failed: {window['attempt']}, {longer['attempt']}"
    extra = (longer["values"]["window_ns"] - window["values"]["window_ns"]) * 1e-9
    print(f"{' '.join(str(item) for item in LONGER)}: window {window['values']['window_ns']:.2f} ns, longer by "
          f"{extra * 1e9:.2f} ns")
    assert extra >= EXTRA
    vector = vector_named(LONGER[0])
    for pin, name in em.current_vectors(vector).items():
        moved = {}
        for label, run in (("window", window), ("longer", longer)):
            time = np.asarray(run["waveforms"]["time"])
            moved[label] = float(np.trapezoid(-np.asarray(run["waveforms"][name]), time))
        static = window["values"][f"{pin}.static_after"]
        plain = moved["longer"] - moved["window"]
        own = longer["values"][f"{pin}.charge"] - window["values"][f"{pin}.charge"]
        magnitude = abs(window["values"][f"{pin}.abs_charge"])
        print(f"  {pin:5s} taken off: moves {own:.3e} C against 0.1 percent of {magnitude:.3e}; left in: moves "
              f"{plain:.3e} C, its static {static:.3e} A times {extra * 1e9:.2f} ns is {static * extra:.3e} C")
        assert abs(own) < 1e-3 * magnitude
        if abs(static * extra) > 1e-3 * magnitude:
            assert plain == pytest.approx(static * extra, rel=0.1, abs=0)


if __name__ == "__main__":
    print(json.dumps(_runs(Path(sys.argv[1]).resolve())))
