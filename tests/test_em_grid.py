"""The refined electromigration grid: which intervals of the kit's index are divided, and into how many parts"""

import math
from types import SimpleNamespace

import pytest

from padrate import arcs, build, currents, tables, vectors
from padrate.decks import em

VECTOR = vectors.vector_named("sg13g2_IOPadOut30mA.01c2p")
CORNER = "typ_1p2V_3p3V_25C"


# Division of one interval

def test_a_figure_as_one_over_slew_divides_its_first_interval():
    print("1/slew over the kit's first slew interval, 0.02 to 0.1 ns, reads 80 percent high at the midpoint; six parts "
          "of equal ratio 1.31 bring linear interpolation within 2.5 percent, five do not")
    slews = (0.02, 0.06, 0.1)
    parts, met = tables.interval_parts(slews, [1 / x for x in slews], 5, 0.0)
    assert (parts, met) == (6, True)

    # the same by hand: linear interpolation of 1/x at the middle of a part of ratio r reads (r - 1)^2 / 4r high
    for count, inside in ((5, False), (6, True)):
        ratio = 5 ** (1 / count)
        assert ((ratio - 1) ** 2 / (4 * ratio) <= 0.025) == inside


def test_a_linear_figure_divides_no_interval():
    print("a figure linear in the load meets the bound at every midpoint, so no interval is divided")
    for low, high in ((2.0, 6.0), (6.0, 14.0), (24.0, 30.0)):
        middle = (low + high) / 2
        assert tables.interval_parts((low, middle, high), [3e-12 * x + 1e-12 for x in (low, middle, high)], 5,
                                     0.0) == (1, True)


def test_a_midpoint_just_past_half_the_bound_divides():
    print("charge of 1 at both ends: the midpoint's 1.02565 is missed by just over 2.5 percent of itself, half of 5 "
          "percent, and is divided; 1.02563 is missed by just under it and is not")
    assert tables.interval_parts((1.0, 2.0, 3.0), [1.0, 1.02565, 1.0], 5, 0.0)[0] > 1
    assert tables.interval_parts((1.0, 2.0, 3.0), [1.0, 1.02563, 1.0], 5, 0.0)[0] == 1


def test_the_peak_floor_holds_at_the_limit():
    print("a peak of 0.5 mA is judged within 0.05 mA, its floor: half of it, 0.025 mA, is just met at the "
          "midpoint and 0.0251 mA is not")
    assert tables.interval_parts((1.0, 2.0, 3.0), [0.5e-3, 0.525e-3, 0.5e-3], 5, 0.05e-3)[0] == 1
    assert tables.interval_parts((1.0, 2.0, 3.0), [0.5e-3, 0.5251e-3, 0.5e-3], 5, 0.05e-3)[0] > 1


def test_a_figure_that_does_not_lie_between_its_ends_takes_the_parabola():
    print("a peak in the interval's middle: no power law runs through it, so the parabola sets the parts")
    assert tables.power_law((1.0, 2.0, 3.0), [1.0, 1.2, 1.0]) is None
    parts, met = tables.interval_parts((1.0, 2.0, 3.0), [1.0, 1.2, 1.0], 5, 0.0)
    assert met and 2 <= parts <= tables.EM_PARTS_LIMIT


def test_a_step_that_no_count_of_parts_meets_gives_the_limit_unmet():
    print("a figure that jumps from 0 to 1 with 0.999 at the midpoint is met by no count up to the limit")
    assert tables.interval_parts((1.0, 2.0, 3.0), [1e-6, 0.999, 1.0], 5, 0.0) == (tables.EM_PARTS_LIMIT, False)


def test_the_power_law_goes_through_its_three_points():
    print("the power law through (1, 1), (2, 0.4), (3, 0.25) holds each")
    model = tables.power_law((1.0, 2.0, 3.0), [1.0, 0.4, 0.25])
    assert [float(model(x)) for x in (1.0, 2.0, 3.0)] == pytest.approx([1.0, 0.4, 0.25], rel=1e-9)


@pytest.mark.parametrize("values", [[1.0, math.nan, 2.0], [1.0, 1.5, math.inf]])
def test_a_value_that_is_not_finite_stops_the_division(values):
    print(f"values {values} stop the division")
    with pytest.raises(tables.TableError, match="not finite"):
        tables.interval_parts((1.0, 2.0, 3.0), values, 5, 0.0)


def test_a_point_that_is_not_the_midpoint_stops_the_division():
    print("the middle point must be the interval's arithmetic midpoint, where the probe ran")
    with pytest.raises(tables.TableError, match="not the midpoint"):
        tables.interval_parts((1.0, 1.8, 3.0), [1.0, 1.5, 2.0], 5, 0.0)


def test_the_divided_axis_holds_the_kit_points_and_parts_of_equal_ratio():
    print("0.02 to 0.1 in 6 parts and 0.1 to 0.17 in 2: every kit point stays, each part of one ratio")
    axis = tables.divided_axis([0.02, 0.1, 0.17], [6, 2])
    assert axis[0] == 0.02 and axis[6] == 0.1 and axis[-1] == 0.17 and len(axis) == 9
    ratios = [high / low for low, high in zip(axis[:6], axis[1:7])]
    assert max(ratios) / min(ratios) == pytest.approx(1.0, abs=1e-3)
    with pytest.raises(tables.TableError):
        tables.divided_axis([0.02, 0.1, 0.17], [6])


# Division of a vector's grid from its events

SLEWS = [0.02, 0.1, 0.17]
LOADS = [2.0, 6.0, 14.0]
TEMPS = [25.0, 150.0]


def _record(slew, load, temp, sq_of=None, charge_of=None):
    """A completed event with every figure that the ALF and Liberty readers interpolate: each pin's figures smooth in
    slew and load, the vdd squared-current integral by sq_of and the pad charge by charge_of where given."""
    record = {"vector": VECTOR.name, "slew": slew, "load": load, "temp": temp, "method": "default"}
    for pin in em.sources(VECTOR):
        record.update({f"{pin}.peak": 1e-3 * (1 + 0.01 * load), f"{pin}.charge": 1e-12 * (1 + 0.1 * load),
                       f"{pin}.abs_charge": 1e-12 * (1 + 0.1 * load), f"{pin}.sq": 1e-15 * (1 + 0.1 * load)})
    if sq_of:
        record["vdd.sq"] = sq_of(slew, load)
    if charge_of:
        record["pad.charge"] = charge_of(slew, load)
    return record


def _lookup(**figures):
    points = [(slew, load) for slew in SLEWS for load in LOADS] + build.em_probes(SLEWS, LOADS)
    found = {(round(slew, 6), round(load, 6), temp): _record(slew, load, temp, **figures)
             for slew, load in points for temp in TEMPS}
    return lambda slew, load, temp: found.get((round(slew, 6), round(load, 6), temp))


def test_the_probes_are_every_midpoint_in_each_axis():
    print("3 slews by 3 loads: 2 slew midpoints at 3 loads and 2 load midpoints at 3 slews")
    assert build.em_probes(SLEWS, LOADS) == [(0.06, 2.0), (0.06, 6.0), (0.06, 14.0), (0.135, 2.0), (0.135, 6.0),
                                             (0.135, 14.0), (0.02, 4.0), (0.02, 10.0), (0.1, 4.0), (0.1, 10.0),
                                             (0.17, 4.0), (0.17, 10.0)]


def test_a_vector_with_a_one_over_slew_figure_divides_its_slew_axis_alone():
    print("vdd's squared-current integral as 1/slew divides the slew intervals 6 and 2 ways; every figure is linear "
          "in the load, so no load interval is divided")
    found = build.em_division(VECTOR, SLEWS, LOADS, TEMPS, _lookup(sq_of=lambda slew, load: 1e-17 / slew))
    assert found["slews"] == [6, 2] and found["loads"] == [1, 1] and found["unmet"] == []


def test_unequal_misses_in_either_order_give_the_same_division():
    print("two figures miss unequally, 1/slew on vdd's sq and 1/slew^0.5 on the pad charge, in both orders of which "
          "is worse: the worse sets the parts")
    worse, milder = (lambda slew, load: 1e-17 / slew), (lambda slew, load: 1e-13 / slew ** 0.5)
    first = build.em_division(VECTOR, SLEWS, LOADS, TEMPS, _lookup(sq_of=worse, charge_of=milder))
    second = build.em_division(VECTOR, SLEWS, LOADS, TEMPS,
                               _lookup(sq_of=lambda slew, load: 1e-17 / slew ** 0.5,
                                       charge_of=lambda slew, load: 1e-11 / slew))
    assert first["slews"] == second["slews"] == [6, 2]


def test_a_failed_probe_stops_the_division_with_its_name():
    print("the probe at 0.06 ns and 6 pF at 150 C failed: the division stops and names it")
    lookup = _lookup()

    def failing(slew, load, temp):
        record = lookup(slew, load, temp)
        if (slew, load, temp) == (0.06, 6.0, 150.0):
            return dict(record, method="failed", failure="no recipe completed")
        return record
    with pytest.raises(tables.TableError, match=r"sg13g2_IOPadOut30mA.01c2p at slew 0.06 ns, load 6.0 pF, 150.0 C "
                                                r"failed"):
        build.em_division(VECTOR, SLEWS, LOADS, TEMPS, failing)


def test_a_probe_that_holds_no_value_stops_the_division_with_its_name():
    print("the probe at 0.1 ns and 10 pF at 25 C holds no iovss charge: the division stops and names it")
    lookup = _lookup()

    def empty(slew, load, temp):
        record = dict(lookup(slew, load, temp))
        if (slew, load, temp) == (0.1, 10.0, 25.0):
            record["iovss.charge"] = math.nan
        return record
    with pytest.raises(tables.TableError, match="load 10.0 pF, 25.0 C holds no iovss.charge"):
        build.em_division(VECTOR, SLEWS, LOADS, TEMPS, empty)


def test_a_probe_that_was_not_run_stops_the_division_with_its_name():
    print("no event at 0.135 ns and 14 pF at 25 C: the division stops and names it")
    lookup = _lookup()
    with pytest.raises(tables.TableError, match="slew 0.135 ns, load 14 pF, 25 C was not simulated"):
        build.em_division(VECTOR, SLEWS, LOADS, TEMPS,
                          lambda slew, load, temp: None if (slew, load, temp) == (0.135, 14.0, 25.0)
                          else lookup(slew, load, temp))


def test_the_figures_are_those_that_the_playback_compares():
    print("each path's peak, charge and sq on its pin, each pin's peak, charge, charge as magnitude and sq")
    found = currents.interpolated_figures(VECTOR, _record(0.1, 6.0, 25.0))
    paths = {name for name in found if name.startswith("path_")}
    assert paths == {f"path_{path}.{figure}" for path in VECTOR.paths() for figure in ("peak", "charge", "sq")}
    assert {name for name in found if name.startswith("pin_")} == \
        {f"pin_{pin}.{figure}" for pin in em.sources(VECTOR) for figure in ("peak", "charge", "abs_charge", "sq")}
    assert found["pin_pad.abs_charge"][1] == "charge" and found["path_charge.peak"][1] == "peak"


def test_both_events_of_a_cycle_share_one_grid():
    print("Out30mA's rising and falling events share a grid; the TriOut16mA enable events stand alone")
    units = build.em_units(vectors.cell_vectors("sg13g2_IOPadOut30mA") +
                           vectors.cell_vectors("sg13g2_IOPadTriOut16mA"))
    names = [[vector.name for vector in unit] for unit in units]
    assert ["sg13g2_IOPadOut30mA.01c2p", "sg13g2_IOPadOut30mA.10c2p"] in names
    assert ["sg13g2_IOPadTriOut16mA.01c2p_en.c2p1"] in names


# The full build's refined flow, with a pool that answers from smooth figures

class _FigurePool:
    """Answers every event task with figures smooth in load and temperature, vdd's sq going as 1/slew; records each
    batch of tasks it was sent."""

    def __init__(self, failing=()):
        self.sent, self.failing = [], set(failing)

    def run(self, tasks):
        self.sent.append(list(tasks))
        found = []
        for task in tasks:
            record = _record(task["slew"], task["load"], task["temp"], sq_of=lambda slew, load: 1e-17 / slew)
            record.update(vector=task["vector"], role=task["role"], stage=0, recipe="fast", cpu=1.0)
            if (task["slew"], task["load"], task["temp"]) in self.failing:
                record["method"] = "failed"
            found.append(record)
        return found


def _refining(pool, sample=False):
    state = build.Characterisation.__new__(build.Characterisation)
    state.header = SimpleNamespace(tables={})
    state.arcs = [arc for arc in arcs.ARCS if arc.cell == "sg13g2_IOPadOut30mA"]
    state.sample, state.failed, state.offsets, state.corner_name = sample, {}, {}, CORNER
    state.em_grids, state.em_probe_records, state.em_failed, state.em_splits = {}, [], {}, {}
    state.pool = pool
    return state


@pytest.fixture
def small_index(monkeypatch):
    monkeypatch.setattr(build, "em_base", lambda header, vector: (list(SLEWS), list(LOADS)))
    monkeypatch.setattr(build, "em_grid", lambda header, vector, sample: ([0.02] * 4, [2.0] * 3, [0.0] * 7))


def test_the_full_build_probes_divides_then_runs_the_rest_of_the_grid(small_index):
    print("Out30mA's two vectors on a 3 by 3 index: the kit's points and 12 midpoints at 25 and 150 C, then the "
          "refined grid (0.02 to 0.1 in 6 parts, 0.1 to 0.17 in 2) at every temperature less what already ran")
    pool = _FigurePool()
    state = _refining(pool)
    records = state.refine_em()
    probe_tasks = pool.sent[0] + pool.sent[1]
    assert {task["temp"] for task in probe_tasks} == {25.0, 150.0}
    assert len(probe_tasks) == 2 * 2 * (9 + 12)
    grid = state.em_grids["sg13g2_IOPadOut30mA.01c2p"]
    assert grid["slew_parts"] == [6, 2] and grid["load_parts"] == [1, 1] and len(grid["slews"]) == 9
    assert state.em_grids["sg13g2_IOPadOut30mA.10c2p"]["slews"] == grid["slews"]
    expected = 2 * len(grid["slews"]) * len(grid["loads"]) * len(grid["temps"])
    assert len(records) == expected
    assert len({(r["vector"], r["slew"], r["load"], r["temp"]) for r in records}) == expected
    assert len(state.em_probe_records) == 2 * 2 * 12
    assert all(record["role"] == "probe" for record in state.em_probe_records)


def test_a_failed_probe_leaves_its_cycle_out_with_the_reason(small_index):
    print("the rising vector's probe at 0.06 ns, 2 pF and 150 C failed: both events of the cycle are left out and "
          "none of their grid events runs")
    pool = _FigurePool(failing={(0.06, 2.0, 150.0)})
    state = _refining(pool)
    records = state.refine_em()
    assert set(state.em_failed) == {"sg13g2_IOPadOut30mA.01c2p", "sg13g2_IOPadOut30mA.10c2p"}
    assert "slew 0.06 ns, load 2.0 pF, 150.0 C failed" in state.em_failed["sg13g2_IOPadOut30mA.01c2p"]
    assert records == [] and state.em_grids == {}


def test_the_grid_section_counts_events_and_lists_what_is_left_out():
    print("two vectors of 3 slews by 2 loads by 7 temperatures, 42 events each against 50 on the uniform grid, an "
          "unmet interval and a vector left out")
    grid = {"slews": [0.02, 0.06, 0.1], "loads": [2.0, 6.0], "temps": [0.0] * 7, "slew_parts": [2], "load_parts": [1],
            "unmet": ["v slew 0.02 to 0.1 at 2, 25 C: path_gate_drive.peak"], "uniform_events": 50}
    summary = {"em_grids": {"a": grid, "b": dict(grid, unmet=[])}, "em_failed": {"c": "the grid's refinement stopped"},
               "em_probe_points": 12, "em_probe_cpu_seconds": 30}
    text = "\n".join(currents.grid_lines(summary))
    assert "The grids hold 84 events against 100 on the uniform grid" in text
    assert "| a | 3 | 2 | 7 | 42 | 50 | 2 | 1 | 1 |" in text and "| b | 3 | 2 | 7 | 42 | 50 | 2 | 1 | 0 |" in text
    assert "- v slew 0.02 to 0.1 at 2, 25 C: path_gate_drive.peak" in text
    assert "- c: the grid's refinement stopped" in text
    assert currents.grid_lines({"sample": True}) == []


# Intervals across which a pin's peak changes sign

FLOOR = 0.05e-3


def _peaks(vss_of):
    """A lookup of events whose vss peak is vss_of(slew, load, temp) and whose other pins' peaks stay positive."""
    def lookup(vector, slew, load, temp):
        record = _record(slew, load, temp)
        record["vss.peak"] = vss_of(slew, load, temp)
        return record
    return lookup


@pytest.mark.parametrize("sign", [1, -1], ids=["positive-first", "negative-first"])
def test_sign_change_of_a_peak_halves_its_interval(sign):
    print("vss's peak turns from +0.74 to -0.63 mA at 0.17 ns, 14 pF and 150 C alone: the last slew and load "
          "intervals are halved")
    lookup = _peaks(lambda slew, load, temp: sign * (0.74e-3 if slew < 0.13 or load < 14 or temp < 150 else -0.63e-3))
    slews, loads = build.sign_splits([VECTOR], SLEWS, LOADS, TEMPS, lookup, FLOOR)
    assert slews == [pytest.approx(0.1304)] and loads == [pytest.approx(9.165)]


def test_sign_change_along_the_load_axis():
    print("vss's peak turns sign between 6 and 14 pF at every slew")
    lookup = _peaks(lambda slew, load, temp: 0.3e-3 if load < 10 else -0.3e-3)
    assert build.sign_splits([VECTOR], SLEWS, LOADS, TEMPS, lookup, FLOOR) == ([], [pytest.approx(9.165)])


@pytest.mark.parametrize("larger, split", [(0.0501e-3, True), (0.05e-3, False), (0.0499e-3, False)],
                         ids=["just-above", "at-the-floor", "just-below"])
def test_sign_change_below_the_floor_is_not_a_split(larger, split):
    print(f"vss's peak turns from {larger * 1e3:g} to -0.01 mA across the first slew interval")
    lookup = _peaks(lambda slew, load, temp: larger if slew < 0.05 else -0.01e-3)
    slews, _ = build.sign_splits([VECTOR], SLEWS, LOADS, TEMPS, lookup, FLOOR)
    assert slews == ([pytest.approx(0.04472)] if split else [])


def test_sign_change_at_a_failed_end_is_not_judged():
    print("the event at 0.17 ns, 14 pF and 150 C failed, so the flip next to it is not judged")
    lookup = _peaks(lambda slew, load, temp: 0.74e-3 if slew < 0.13 else -0.63e-3)

    def failing(vector, slew, load, temp):
        record = lookup(vector, slew, load, temp)
        return record if slew < 0.13 or (load, temp) != (14.0, 150.0) else dict(record, method="failed")
    slews, _ = build.sign_splits([VECTOR], SLEWS, LOADS, [150.0], failing, FLOOR)
    assert slews == [pytest.approx(0.1304)]
    only = build.sign_splits([VECTOR], SLEWS, [14.0], [150.0], failing, FLOOR)
    assert only == ([], [])


def test_event_without_a_peak_fails():
    print("an event that holds no vss peak")
    lookup = _peaks(lambda slew, load, temp: None)
    with pytest.raises(tables.TableError, match="vss.peak"):
        build.sign_splits([VECTOR], SLEWS, LOADS, TEMPS, lookup, FLOOR)


@pytest.mark.parametrize("turn", [0.0231, 0.025], ids=["first-half", "second-half"])
def test_sample_grid_is_halved_once_where_a_peak_changes_sign(monkeypatch, turn):
    print(f"the rising Out30mA vector's vss peak turns sign at {turn} ns: 0.02349 is added once, whichever half holds "
          "the turn, and the falling vector of its cycle gets the same slews")
    monkeypatch.setattr(build, "em_grid", lambda header, vector, sample: ([0.02, 0.02759], [2.0, 2.632], [25.0, 150.0]))

    class _Pool(_FigurePool):
        def run(self, tasks):
            found = super().run(tasks)
            for record in found:
                if record["vector"].endswith("01c2p"):
                    record["vss.peak"] = 0.74e-3 if record["slew"] < turn else -0.63e-3
            return found

    pool = _Pool()
    state = _refining(pool, sample=True)
    records = state.split_em(state.run_em(state.em_tasks()))
    slews = [0.02, 0.02349, 0.02759]
    for name in ("sg13g2_IOPadOut30mA.01c2p", "sg13g2_IOPadOut30mA.10c2p"):
        assert state.em_axes(vectors.vector_named(name))[0] == pytest.approx(slews)
        assert state.em_splits[name] == {"slews": [pytest.approx(0.02349)], "loads": []}
    expected = 2 * len(slews) * 2 * 2
    assert len({(r["vector"], r["slew"], r["load"], r["temp"]) for r in records}) == len(records) == expected
    assert len(pool.sent[-1]) + len(pool.sent[-2]) == 2 * 2 * 2


def test_grid_without_a_sign_change_runs_nothing_more(monkeypatch):
    print("every peak keeps its sign: no point is added and no event runs after the grid's")
    monkeypatch.setattr(build, "em_grid", lambda header, vector, sample: ([0.02, 0.02759], [2.0, 2.632], [25.0, 150.0]))
    pool = _FigurePool()
    state = _refining(pool, sample=True)
    first = state.run_em(state.em_tasks())
    sent = len(pool.sent)
    assert state.split_em(first) == first
    assert len(pool.sent) == sent and state.em_splits == {}


def test_the_split_section_lists_the_added_points():
    print("one vector with two slews added, another with none; a store without splits writes no section")
    summary = {"em_splits": {"a": {"slews": [0.02167, 0.02349], "loads": []}}}
    text = "\n".join(currents.split_lines(summary))
    assert "| a | 0.02167, 0.02349 | none |" in text
    assert "above 0.05 mA" in text
    assert currents.split_lines({}) == [] and currents.split_lines({"em_splits": {}}) == []
