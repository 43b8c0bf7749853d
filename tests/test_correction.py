"""Diode correction gate tests"""

import pytest

from padrate import correction

BOUNDS = {"timing_pct": 1, "timing_ps": 0.5, "em_pct": 1}
ARC = "sg13g2_IOPadOut4mA.c2p.pad"
VECTOR = "sg13g2_IOPadOut4mA.01c2p"
PINS = ("c2p", "iovdd", "iovss", "pad", "vdd", "vss")


# Timing bounds

def test_timing_percent_bound():
    print("2 ns: 1 percent is 20 ps; 19.9 ps passes, 20.1 ps fails")
    assert correction.timing_ratio(2.0199, 2.0, BOUNDS) < 1
    assert correction.timing_ratio(2.0201, 2.0, BOUNDS) > 1
    assert correction.timing_ratio(1.9799, 2.0, BOUNDS) > 1


def test_timing_picosecond_bound():
    print("20 ps: 0.5 ps binds; 0.49 ps passes, 0.51 ps fails")
    assert correction.timing_ratio(0.02049, 0.020, BOUNDS) < 1
    assert correction.timing_ratio(0.02051, 0.020, BOUNDS) > 1
    assert correction.timing_ratio(-0.02049, -0.020, BOUNDS) < 1


# Electromigration bounds

def _event(pad_charge=10e-12, vss_charge=1e-13):
    figures = {}
    for pin in PINS:
        for kind, value in (("peak", 1e-3), ("charge", vss_charge), ("sq", 1e-15)):
            figures[(pin, kind)] = value
    figures[("pad", "charge")] = pad_charge
    return figures


def test_em_figure_share():
    print("the event's largest charge: 1 percent of itself")
    reference = _event()
    inside, past = dict(reference), dict(reference)
    inside[("pad", "charge")] *= 1.0099
    past[("pad", "charge")] *= 1.0101
    assert correction.worst(correction.em_ratios(inside, reference, 1))[1] < 1
    key, ratio = correction.worst(correction.em_ratios(past, reference, 1))
    assert key == ("pad", "charge") and ratio > 1


def test_em_event_share():
    print("a small charge: 1 percent of the event's largest charge, not of itself")
    reference = _event()
    inside, past = dict(reference), dict(reference)
    inside[("vss", "charge")] += 0.0099 * 10e-12
    past[("vss", "charge")] += 0.0101 * 10e-12
    assert correction.worst(correction.em_ratios(inside, reference, 1))[1] < 1
    key, ratio = correction.worst(correction.em_ratios(past, reference, 1))
    assert key == ("vss", "charge") and ratio > 1


def test_worse_of_two_errors_in_both_orders():
    print("two unequal errors: the worse is reported whichever comes first")
    for ratios in ({"a": 0.3, "b": 0.7}, {"b": 0.7, "a": 0.3}):
        assert correction.worst(ratios) == ("b", 0.7)
    assert correction.worst({}) == (None, 0.0)


def test_missing_corrected_figure_fails():
    print("a corrected event that lacks a pin's figure")
    reference = _event()
    found = dict(reference)
    del found[("vss", "sq")]
    with pytest.raises(correction.GateError, match="sq on vss"):
        correction.em_ratios(found, reference, 1)


def test_reached_window_by_hand():
    print("a triangle of current, 1 mA peak at 1 ns, cut at 1.5 ns")
    waveforms = {"time": [0.0, 1e-9, 2e-9], "currents": {"pad": [0.0, 1e-3, 0.0]}}
    figures = correction.reached_figures(waveforms, 1.5e-9)
    assert figures[("pad", "peak")] == pytest.approx(1e-3)
    assert figures[("pad", "charge")] == pytest.approx(0.5e-12 + 0.5 * (1e-3 + 0.5e-3) * 0.5e-9)
    assert figures[("pad", "sq")] == pytest.approx(1e-6 * 1e-9 / 3 + 0.5 * (1e-6 + 0.25e-6) * 0.5e-9, rel=0.5)
    with pytest.raises(correction.GateError):
        correction.reached_figures({"time": [0.0], "currents": {"pad": [0.0]}}, 1e-9)


# Judging the list

def _points(window="whole"):
    return {"corner": "typ_1p2V_3p3V_25C",
            "timing": [{"arc": ARC, "edge": "rise", "slew": 0.02, "load": 1.0, "stage": 0, "recipe": "fast"}],
            "em": [{"vector": VECTOR, "slew": 0.02, "load": 3.0, "temp": 25.0, "stage": 1, "recipe": "fast",
                    "window": window}]}


def _timing(delay, method="default"):
    return {"kind": "timing", "arc": ARC, "edge": "rise", "slew": 0.02, "load": 1.0, "delay": delay,
            "transition": None if delay is None else 1.0, "method": method, "recipe": "fast"}


def _em(scale=1.0, method="zero_gmin"):
    record = {"kind": "em", "vector": VECTOR, "slew": 0.02, "load": 3.0, "temp": 25.0, "method": method,
              "recipe": "fast"}
    for (pin, kind), value in _event().items():
        record[f"{pin}.{kind}"] = value * scale
    return record


def test_kit_point_that_does_not_complete_never_agrees():
    print("a kit point with no value is reported as such, never judged")
    rows = correction.judge(_points(), [_timing(None, "failed"), _em(method="failed")],
                            [_timing(2.0), _em()], BOUNDS)
    assert [row["status"] for row in rows] == ["kit incomplete", "kit incomplete"]
    assert all("ratio" not in row for row in rows)


def test_corrected_point_that_does_not_complete_never_agrees():
    print("a corrected point with no value")
    rows = correction.judge(_points(), [_timing(2.0), _em()], [_timing(None, "failed"), _em(method="failed")], BOUNDS)
    assert [row["status"] for row in rows] == ["corrected incomplete", "corrected incomplete"]


def test_judged_rows():
    print("a timing point 1.5 percent off and an event 0.5 percent off")
    rows = correction.judge(_points(), [_timing(2.0), _em()], [_timing(2.03), _em(1.005)], BOUNDS)
    assert rows[0]["status"] == "judged" and rows[0]["ratio"] == pytest.approx(1.5)
    assert rows[1]["status"] == "judged" and rows[1]["ratio"] == pytest.approx(0.5)


def test_gate_holds_paths_and_reports_other_pins():
    print("a rising Out4mA event off by 2 percent of its largest charge on its input pin alone, which carries no path")
    off = _em()
    off["c2p.charge"] += 0.02 * 10e-12
    (row,) = correction.judge(dict(_points(), timing=[]), [_em()], [off], BOUNDS)
    assert correction.path_pins(VECTOR) == {"pad", "iovss", "vss", "vdd"}
    assert row["ratio"] == pytest.approx(0.0)
    assert row["pin_figure"] == "c2p.charge" and row["pin_ratio"] > 1
    off["iovss.charge"] += 0.02 * 10e-12
    (row,) = correction.judge(dict(_points(), timing=[]), [_em()], [off], BOUNDS)
    assert row["figure"] == "iovss.charge" and row["ratio"] > 1


# The fixed list

def test_garbled_lists_fail(tmp_path):
    print("a missing list, a garbled one, one with a wrong field, one without events")
    with pytest.raises(correction.GateError, match="missing"):
        correction.read_points(tmp_path / "absent.toml")
    path = tmp_path / "points.toml"
    path.write_text("[[timing]\n")
    with pytest.raises(correction.GateError):
        correction.read_points(path)
    good = ('corner = "typ_1p2V_3p3V_25C"\n[[timing]]\narc = "sg13g2_IOPadOut4mA.c2p.pad"\nedge = "rise"\n'
            'slew = 0.02\nload = 1\nstage = 0\nrecipe = "fast"\n')
    event = ('[[em]]\nvector = "sg13g2_IOPadOut4mA.01c2p"\nslew = 0.02\nload = 3.0\ntemp = 25.0\nstage = 1\n'
             'recipe = "fast"\nwindow = "whole"\n')
    path.write_text(good + event)
    assert correction.read_points(path)["timing"][0]["load"] == 1.0
    path.write_text(good.replace("stage = 0", "stage = 4") + event)
    with pytest.raises(correction.GateError, match="stage"):
        correction.read_points(path)
    path.write_text(good.replace('recipe = "fast"', 'recipe = "quick"') + event)
    with pytest.raises(correction.GateError, match="quick"):
        correction.read_points(path)
    path.write_text(good)
    with pytest.raises(correction.GateError, match="no timing or no em"):
        correction.read_points(path)
    path.write_text(good + event.replace('window = "whole"', 'window = "half"'))
    with pytest.raises(correction.GateError, match="window"):
        correction.read_points(path)


def test_unlisted_edges_and_vectors_are_named():
    print("an arc edge and the vectors that the list holds no point of")
    points = _points()
    names = [entry["item"] for entry in correction.unlisted(points)]
    assert f"{ARC} fall" in names
    assert f"{ARC} rise" not in names
    assert VECTOR not in names and "sg13g2_IOPadOut4mA.10c2p" in names


def test_header_of_other_models_fails():
    print("signoff's header against the kit's model lines, as written and with a section changed")
    from padrate import kit, models
    corner = kit.corner("typ_1p2V_3p3V_25C")
    header = "\n".join(["* typ"] + models.lines(corner) + [".temp 25"])
    correction.same_models(header, corner)
    with pytest.raises(correction.GateError, match="not the kit's"):
        correction.same_models(header.replace("mos_tt", "mos_ss"), corner)
    with pytest.raises(correction.GateError, match="not the kit's"):
        correction.same_models(header.replace("dio_tt", "dio_tt\n.lib /elsewhere/cornerDIO.lib dio_tt"), corner)
    moved = header.replace(f"{models.kit_folder()}/cornerDIO.lib", "/elsewhere/cornerDIO.lib")
    with pytest.raises(correction.GateError, match="not the kit's"):
        correction.same_models(moved, corner)


def test_reached_vectors_are_the_input_stages_falling_pad_events():
    print("the vectors compared over the reached window")
    from padrate import vectors
    for name in correction.REACHED:
        vector = vectors.vector_named(name)
        assert (vector.related, vector.edge, vector.pin) == ("pad", vectors.FALL, "p2c")
