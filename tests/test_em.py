"""Electromigration paths, vectors and event measurements"""

import math

import numpy as np
import pytest

from padrate import build, currents, measure, vectors
from padrate.decks import em
from padrate.vectors import vector_named
from padrate.arcs import BUILT_CELLS
from padrate.kit import KitError


# Vectors and paths

@pytest.mark.parametrize("cell", BUILT_CELLS)
def test_every_path_is_activated(cell):
    print(f"{cell}: paths {vectors.CELL_PATHS[cell]}, vectors {[v.notation for v in vectors.cell_vectors(cell)]}")
    assert vectors.cell_vectors(cell)
    assert vectors.unactivated(cell) == []


def test_a_missing_vector_leaves_a_path_unactivated():
    print("Out30mA without its rising vector: charge, its short circuit and the gate drive are activated by none")
    remaining = [vector for vector in vectors.cell_vectors("sg13g2_IOPadOut30mA") if vector.edge != vectors.RISE]
    assert set(vectors.unactivated("sg13g2_IOPadOut30mA", remaining)) == {"charge", "short_circuit_rise",
                                                                           "gate_drive"}


def test_vector_set_is_orthogonal():
    print("no two vectors of a cell describe the same input event")
    assert vectors.overlapping(vectors.VECTORS) == []


def test_a_repeated_event_is_found():
    print("a vector listed twice under another side order is the same event")
    first = vectors.Vector("nokit_cell", "c2p_en", "01", "pad", "Z1", (("c2p", "high"), ("x", "low")))
    second = vectors.Vector("nokit_cell", "c2p_en", "01", "pad", "Z1", (("x", "low"), ("c2p", "high")))
    assert vectors.overlapping([first, second]) == [(first.name, second.name)]


def test_alf_notation():
    print("ALF's notation of an output edge and of a release")
    rise = vectors.vector_named("sg13g2_IOPadOut30mA.01c2p")
    release = vectors.vector_named("sg13g2_IOPadTriOut16mA.10c2p_en.c2p1")
    assert rise.notation == "(01 c2p -> 01 pad)"
    assert release.notation == "(10 c2p_en)"


def test_unknown_vector():
    with pytest.raises(KeyError):
        vectors.vector_named("nokit_cell.01c2p")


# Peak

@pytest.mark.parametrize("values, expected", [([1e-3, -3e-3, 2e-3], -3e-3), ([2e-3, -3e-3, 1e-3], -3e-3),
                                              ([-1e-3, 3e-3, -2e-3], 3e-3), ([-2e-3, 3e-3, -1e-3], 3e-3)])
def test_peak_keeps_the_sign_of_the_greatest_magnitude(values, expected):
    print(f"{values}: peak {expected}")
    assert measure.peak(values) == expected


@pytest.mark.parametrize("values", [[], [1.0, float("nan")]])
def test_peak_of_a_garbled_current_fails(values):
    with pytest.raises(measure.MeasureError):
        measure.peak(values)


# Window

def _falling(value):
    """A current's history that halves at each of its last points, so that its tail's fit spans a decay."""
    return np.array([8 * value, 4 * value, 2 * value, value])


def _window(output=3.3 - 0.049 * 3.3, currents=None, starts=None, peaks=None, change_peaks=None, afters=None,
            history=None, others=None, carrying="iovdd", output_pin="pad", rail=3.3, displaced=None):
    starts = starts or dict.fromkeys(currents, 0.0)
    change_peaks = change_peaks or dict(peaks)
    afters = afters or dict(starts)
    history = history or {pin: _falling(value - afters[pin]) for pin, value in currents.items()}
    outputs = {output_pin: (output, rail, rail), **(others or {})}
    return measure.window_closed(outputs, 0.05, currents, starts, peaks, change_peaks, output_pin, carrying, afters,
                                 history, displaced)


# The pad's own capacitance to vss's rail over the load: vss's displacement current is 7.5 percent of the pad's, and
# up to twice that counts as displacement
DISPLACED = {"vss": 0.075}


def _closed(output=3.3 - 0.049 * 3.3, vss=0.9e-6, iovdd=10e-3 + 0.09e-3, pad=10e-3, displaced=DISPLACED, **keywords):
    currents = {"vss": vss, "iovdd": iovdd, "pad": -pad}
    peaks = {"vss": -1e-3 if abs(vss) < 1e-3 else -20e-3, "iovdd": 12e-3, "pad": -10e-3}
    return _window(output, currents, peaks=peaks, displaced=displaced, **keywords)


def test_window_closes_inside_every_limit():
    assert _closed()


def test_window_open_just_past_the_output_share():
    print("output 5.1 percent of its swing from the rail, against 5")
    assert not _closed(output=3.3 - 0.051 * 3.3)


def test_window_waits_for_every_output():
    print("the pad at its rail, p2c 5.1 percent of its swing from its rail, then 4.9")
    assert not _closed(others={"p2c": (1.2 - 0.051 * 1.2, 1.2, 1.2)})
    assert _closed(others={"p2c": (1.2 - 0.049 * 1.2, 1.2, 1.2)})


def test_window_open_just_past_the_decay_share():
    print("vss at 0.11 percent of its peak, against 0.1, and above 15 percent of the pad's present 5 uA")
    assert not _closed(vss=1.1e-6, pad=5e-6, iovdd=5e-6)
    assert _closed(vss=0.9e-6, pad=5e-6, iovdd=5e-6)


def test_window_closes_on_a_static_current_that_moved():
    print("vss 0.3 uA at its operating point and 0.31 uA now, 0.01 uA off, against a 0.1 mA peak of its change; "
          "0.42 uA is open")
    currents = {"vss": 3.1e-7, "iovdd": 0.5e-6, "pad": -0.5e-6}
    starts = {"vss": 3.0e-7, "iovdd": 0.0, "pad": 0.0}
    peaks = {"vss": 1e-4, "iovdd": 12e-3, "pad": -10e-3}
    assert _window(3.2, currents, starts, peaks)
    currents["vss"] = 4.2e-7
    assert not _window(3.2, currents, starts, peaks)


def test_window_closes_on_a_displacement_current_inside_its_share():
    print("vss at 7 percent of its peak, but 14 percent of the pad's present current, against twice 7.5")
    assert _closed(vss=1.4e-3)


def test_window_open_on_a_current_past_both_shares():
    print("vss at 8 percent of its peak and 16 percent of the pad's present current, against twice 7.5")
    assert not _closed(vss=1.6e-3)


def test_window_open_on_a_current_with_no_displacement_part():
    print("vss at 1 percent of the pad's present current, but the pad's own capacitance has no part to vss's rail")
    assert not _closed(vss=0.1e-3, displaced={})
    assert not _closed(vss=0.1e-3, displaced=None)
    assert _closed(vss=0.1e-3)


def test_window_open_on_a_displacement_current_that_rises():
    print("vss inside the displacement share, but rising: 1 percent below its last value since its fit's start, "
          "then 1.2 percent")
    history = {"vss": np.array([4e-3, 2e-3, 1.4e-3 * 0.99, 1.4e-3]), "iovdd": _falling(10.09e-3),
               "pad": _falling(-10e-3)}
    assert _closed(vss=1.4e-3, history=history)
    history["vss"] = np.array([4e-3, 2e-3, 1.4e-3 * 0.988, 1.4e-3])
    assert not _closed(vss=1.4e-3, history=history)


def test_window_open_on_a_current_that_never_stood_at_twice_its_last_value():
    print("vss inside the displacement share, but flat: no decay to fit")
    history = {"vss": np.full(4, 1.4e-3), "iovdd": _falling(10.09e-3), "pad": _falling(-10e-3)}
    assert not _closed(vss=1.4e-3, history=history)


def test_window_open_on_a_carrying_current_that_rises():
    print("the carrying supply matches the pad, but its current has turned and rises again")
    history = {"vss": _falling(0.9e-6), "iovdd": np.array([40e-3, 20e-3, 5e-3, 10.09e-3]), "pad": _falling(-10e-3)}
    assert not _closed(history=history)


def test_window_open_just_past_the_carry_match():
    print("iovdd 1.1 percent of the pad's peak off the pad's current, against 1")
    assert not _closed(iovdd=10e-3 + 0.11e-3)


def test_release_window_needs_the_output_decayed():
    currents = {"vdd": 0.0, "pad": 1.1e-6}
    peaks = {"vdd": 1e-3, "pad": 1e-3}
    assert not _window(3.3, currents, peaks=peaks, carrying=None)
    currents["pad"] = 0.9e-6
    assert _window(3.3, currents, peaks=peaks, carrying=None)


@pytest.mark.parametrize("values, expected", [([8.0, 4.0, 2.0, 1.0], True), ([8.0, 2.0, 0.991, 1.0], True),
                                              ([8.0, 2.0, 0.989, 1.0], False), ([1.0, 1.0, 1.0], False),
                                              ([-8.0, -2.0, 0.5, 1.0], False), ([4.0, 3.0, 0.0], True)])
def test_past_the_last_peak(values, expected):
    print(f"{values}: {'decays' if expected else 'no decay to fit'}")
    assert measure.past_last_peak(values) is expected


# An RC event: the pad charges a load C through R from 0 to V, the supply carrying the load's current and that of the
# pad's own capacitance OWN to vss's rail, which vss takes out, and none of its own capacitance OWN_DD to the supply's
# own rail, so that every figure has a closed form

R, C, V, OWN, OWN_DD = 300.0, 2e-12, 3.3, 0.2e-12, 0.1e-12
TAU = R * (C + OWN)
NONE = {"iovdd": 0.0, "pad": 0.0, "vss": 0.0}


def _rc_event(stop):
    """The event starts at 0 after a quiet stretch of 100 ps, as a run starts at its operating point."""
    time = np.concatenate((np.linspace(-100e-12, -1e-16, 100), np.linspace(0.0, stop, 20001)))
    after = np.clip(time, 0.0, None)
    pad = np.where(time < 0, 0.0, V * (1 - np.exp(-after / TAU)))
    load = np.where(time < 0, 0.0, C * V / TAU * np.exp(-after / TAU))
    currents = {"iovdd": load * (C + OWN) / C, "pad": -load, "vss": -load * OWN / C}
    return time, currents, pad


def _rc_figures(time, currents, pad, own=None, befores=NONE, afters=NONE):
    return measure.event(time, currents, pad, V, C, "pad", "iovdd", own, befores, afters, 0.0)


def _rc_window(time, currents, pad, afters=NONE):
    measure.check_window(time, currents, {"pad": (pad, V, V)}, 0.05, "pad", "iovdd", afters, 0.0, {"vss": OWN / C})


def test_rc_event_against_the_closed_form():
    stop = -TAU * math.log(0.015)
    time, currents, pad = _rc_event(stop)
    print(f"RC event to 1.5 percent of the rail: tau {TAU * 1e12:.0f} ps, window {stop * 1e12:.0f} ps")
    _rc_window(time, currents, pad)
    figures = _rc_figures(time, currents, pad, {"vss": OWN, "iovdd": OWN_DD})
    whole = C * V
    print(f"pad charge {figures['pad']['charge'] * 1e12:.5f} pC against {-whole * 1e12:.5f} pC, added "
          f"{figures['pad']['added_charge'] * 1e12:.5f}")
    assert figures["pad"]["charge"] == pytest.approx(-whole, rel=1e-4, abs=0)
    # the supply carries the pad's own capacitance's charge too, its last 1.5 percent added with the load's
    assert figures["iovdd"]["charge"] == pytest.approx((C + OWN) * V, rel=1e-4, abs=0)
    assert figures["iovdd"]["added_charge"] == pytest.approx(0.015 * (C + OWN) * V, rel=1e-3, abs=0)
    assert figures["pad"]["added_charge"] == pytest.approx(-0.015 * whole, rel=1e-3, abs=0)
    assert figures["pad"]["peak"] == pytest.approx(-C * V / TAU, rel=1e-6, abs=0)

    # the squared-current integral of the whole exponential is (C V / tau)^2 tau / 2
    sq = (C * V / TAU) ** 2 * TAU / 2
    print(f"pad squared-current integral {figures['pad']['sq']:.5e} against {sq:.5e} A^2 s")
    assert figures["pad"]["sq"] == pytest.approx(sq, rel=1e-3, abs=0)
    assert figures["vss"]["charge"] == pytest.approx(-OWN * V, rel=1e-4, abs=0)
    assert sum(item["charge"] for item in figures.values()) == pytest.approx(0.0, abs=1e-4 * whole)


# Static currents of the RC event's supply, 2 uA before the edge and 5 uA after it, against a peak of 50 mA
BEFORE, AFTER = 2e-6, 5e-6


def _with_static(time, currents, middle=0.0):
    currents = dict(currents)
    currents["iovdd"] = currents["iovdd"] + np.where(time < middle, BEFORE, AFTER)
    currents["vss"] = currents["vss"] - np.where(time < middle, BEFORE, AFTER)
    befores = dict(NONE, iovdd=BEFORE, vss=-BEFORE)
    afters = dict(NONE, iovdd=AFTER, vss=-AFTER)
    return currents, befores, afters


@pytest.mark.parametrize("tail", [0.015, 0.003])
def test_rc_event_with_static_currents_against_the_closed_form(tail):
    time, currents, pad = _rc_event(-TAU * math.log(tail))
    window = time[-1] - time[0]
    currents, befores, afters = _with_static(time, currents)
    print(f"static currents of 2 uA before and 5 uA after, window to {tail * 100:g} percent of the rail: "
          f"{window * 1e12:.0f} ps")
    _rc_window(time, currents, pad, afters)
    figures = _rc_figures(time, currents, pad, {"vss": OWN, "iovdd": OWN_DD}, befores, afters)
    assert figures["iovdd"]["charge"] == pytest.approx((C + OWN) * V, rel=1e-4, abs=0)
    assert figures["vss"]["charge"] == pytest.approx(-OWN * V, rel=1e-4, abs=0)
    assert figures["iovdd"]["abs_charge"] == pytest.approx((C + OWN) * V, rel=1e-4, abs=0)
    sq = ((C + OWN) * V / TAU) ** 2 * TAU / 2
    assert figures["iovdd"]["sq"] == pytest.approx(sq, rel=1e-3, abs=0)

    # left in, the static currents add their own charge over the window, which grows with it; the plain integral
    # lacks the remainder past the window's end
    plain = float(np.trapezoid(currents["iovdd"], time))
    print(f"iovdd over the window without the static currents taken off: {plain * 1e12:.5f} pC against "
          f"{figures['iovdd']['charge'] * 1e12:.5f}")
    static = BEFORE * 100e-12 + AFTER * time[-1]
    assert plain - figures["iovdd"]["charge"] == pytest.approx(static - tail * (C + OWN) * V, rel=1e-3, abs=0)


def test_static_currents_changed_over_at_the_middle():
    print("the step between the two states taken at 50 ps into the event: the charge is its own, and taking it at "
          "the event's start instead misses by the step times 50 ps")
    time, currents, pad = _rc_event(-TAU * math.log(0.015))
    currents, befores, afters = _with_static(time, currents, middle=50e-12)
    figures = measure.event(time, currents, pad, V, C, "pad", "iovdd", {"vss": OWN, "iovdd": OWN_DD}, befores, afters,
                            50e-12)
    assert figures["iovdd"]["charge"] == pytest.approx((C + OWN) * V, rel=1e-5, abs=0)
    early = measure.event(time, currents, pad, V, C, "pad", "iovdd", {"vss": OWN, "iovdd": OWN_DD}, befores, afters,
                          0.0)
    assert figures["iovdd"]["charge"] - early["iovdd"]["charge"] == pytest.approx((AFTER - BEFORE) * 50e-12,
                                                                                 rel=1e-3, abs=0)


def test_event_without_a_static_current_fails():
    time, currents, pad = _rc_event(-TAU * math.log(0.015))
    afters = dict(NONE)
    del afters["vss"]
    with pytest.raises(measure.MeasureError, match="vss"):
        _rc_figures(time, currents, pad, afters=afters)


def test_rc_event_without_the_own_capacitance_misses_its_remainder():
    print("the same event with no own capacitance given: the supply and vss lack its last 1.5 percent")
    time, currents, pad = _rc_event(-TAU * math.log(0.015))
    figures = _rc_figures(time, currents, pad)
    assert figures["iovdd"]["charge"] == pytest.approx((C + OWN) * V - 0.015 * OWN * V, rel=1e-4, abs=0)
    assert figures["iovdd"]["charge"] != pytest.approx((C + OWN) * V, rel=1e-4, abs=0)


def test_rc_event_with_the_own_capacitance_to_the_wrong_rail_misses():
    print("the own capacitance given to the supply's own rail instead of vss's: the supply lacks its last 1.5 percent")
    time, currents, pad = _rc_event(-TAU * math.log(0.015))
    figures = _rc_figures(time, currents, pad, {"iovdd": OWN + OWN_DD})
    assert figures["iovdd"]["charge"] != pytest.approx((C + OWN) * V, rel=1e-4, abs=0)
    assert figures["vss"]["charge"] != pytest.approx(-OWN * V, rel=1e-4, abs=0)


def test_rc_event_cut_short_fails():
    print("the same event cut at 10 percent of the rail: the window is still open")
    time, currents, pad = _rc_event(-TAU * math.log(0.10))
    with pytest.raises(measure.MeasureError, match="still open"):
        _rc_window(time, currents, pad)


def test_rc_event_with_a_rising_supply_at_its_end_stays_open():
    print("the same event with a pulse on vss that rises to 5 uA over its last 20 ps: vss stays inside the "
          "displacement share, but the window is open, and the tail's fit would reach across the pulse")
    time, currents, pad = _rc_event(-TAU * math.log(0.015))
    pulse = 5e-6 * np.clip((time - (time[-1] - 20e-12)) / 20e-12, 0.0, None)
    currents["vss"] = currents["vss"] - pulse
    with pytest.raises(measure.MeasureError, match="still open"):
        _rc_window(time, currents, pad)
    with pytest.raises(measure.MeasureError, match="peak"):
        measure.exponential_tail(time, currents["vss"])


def test_event_without_its_carrying_current_fails():
    time, currents, pad = _rc_event(-TAU * math.log(0.015))
    del currents["iovdd"]
    with pytest.raises(measure.MeasureError, match="iovdd"):
        _rc_figures(time, currents, pad)


def test_event_with_a_garbled_current_fails():
    time, currents, pad = _rc_event(-TAU * math.log(0.015))
    currents["vss"] = currents["vss"][:-5]
    with pytest.raises(measure.MeasureError):
        _rc_figures(time, currents, pad)


def test_tail_of_a_current_that_does_not_decay_fails():
    time = np.linspace(0.0, 1e-9, 11)
    with pytest.raises(measure.MeasureError):
        measure.exponential_tail(time, np.full_like(time, 1e-3))


# Currents at a frequency, against a hand calculation

def test_currents_at_the_reference_frequency():
    print("6.6 pC, 6.7 pC as a magnitude and 5.06e-14 A^2 s at 100 MHz: 0.66 mA, 0.67 mA and 2.249 mA RMS")
    average, absolute, rms = currents.at_frequency(6.6e-12, 6.7e-12, 5.06e-14, 100e6)
    assert average == pytest.approx(0.66e-3, rel=1e-9, abs=0)
    assert absolute == pytest.approx(0.67e-3, rel=1e-9, abs=0)
    assert rms == pytest.approx(2.2494e-3, rel=1e-4, abs=0)


@pytest.mark.parametrize("frequency, sq", [(0.0, 1e-14), (-1e6, 1e-14), (1e8, -1e-20)])
def test_currents_of_a_garbled_event_fail(frequency, sq):
    with pytest.raises(currents.CurrentError):
        currents.at_frequency(1e-12, 1e-12, sq, frequency)


def test_window_closes_on_the_static_current_of_the_state_after():
    print("iovss 0.3 uA from zero at first, -0.3 uA in the state after, -0.31 uA now, against a 0.07 mA peak of its "
          "change: 0.01 uA off the state after is decayed, 0.08 uA off is not")
    currents = {"iovss": -3.1e-7, "vdd": 0.0, "p2c": 0.0}
    starts = {"iovss": 3.0e-7, "vdd": 0.0, "p2c": 0.0}
    peaks = {"iovss": -7e-5, "vdd": 3e-4, "p2c": -2.4e-4}
    afters = {"iovss": -3.0e-7, "vdd": 0.0, "p2c": 0.0}
    window = dict(output_pin="p2c", carrying="vdd", rail=1.2)
    assert not _window(1.2, currents, starts, peaks, afters=starts, **window)
    assert _window(1.2, currents, starts, peaks, afters=afters, **window)
    currents["iovss"] = -3.8e-7
    assert not _window(1.2, currents, starts, peaks, afters=afters, **window)


def test_added_share_past_its_bound_after_the_extrapolation():
    vector = vector_named("sg13g2_IOPadOut4mA.01c2p")
    limit = em.ADDED_SHARE_LIMIT
    values = {"pad.charge": -10e-12, "pad.added_charge": -10e-12 * limit * 0.99,
              "iovdd.charge": 11e-12, "iovdd.added_charge": 11e-12 * limit * 0.99}
    assert em.over_added_share(values, vector) is None
    print("pad's added charge just past the bound, then the carrying supply's")
    assert "pad" in em.over_added_share(dict(values, **{"pad.added_charge": -10e-12 * limit * 1.01}), vector)
    assert "iovdd" in em.over_added_share(dict(values, **{"iovdd.added_charge": 11e-12 * limit * 1.01}), vector)


def test_added_share_of_a_release_has_no_carrying_pin():
    vector = vector_named("sg13g2_IOPadTriOut16mA.10c2p_en.c2p1")
    assert em.carrying(vector) is None
    assert em.over_added_share({"pad.charge": 1e-13, "pad.added_charge": 0.0}, vector) is None


@pytest.mark.parametrize("index, expected", [([1.0, 1.4], [1.0, 1.4]), ([1.0, 1.41], [1.0, 1.187, 1.41]),
                                             ([1.41, 1.0], None), ([0.0, 1.0], None)])
def test_event_axis_splits_each_interval_past_its_ratio(index, expected):
    if expected is None:
        with pytest.raises(KitError):
            build.em_axis(index)
        return
    assert build.em_axis(index) == pytest.approx(expected, rel=1e-3)


def test_event_axis_keeps_the_kit_points_within_its_ratio():
    kit = [0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5]
    axis = build.em_axis(kit)
    print(f"{len(axis)} slews: {axis}")
    assert set(kit) <= set(axis)
    assert max(high / low for low, high in zip(axis, axis[1:])) <= build.EM_AXIS_RATIO * (1 + 1e-3)
    assert axis == sorted(axis)
