"""Gates on the built sample"""

import ast
import collections
import json
import math
import subprocess
import sys
from pathlib import Path
from types import SimpleNamespace

import pandas as pd
import pytest

from padrate import arcs, build, characterize, kit, library, netlist, spec, store, tables

CORNER = "typ_1p2V_3p3V_25C"
ROOT = Path("build")


@pytest.fixture(scope="module")
def built(sample_build):
    path = ROOT / "lib" / f"padrate_{CORNER}.lib"
    findings = json.loads((ROOT / "reports" / CORNER / "findings.json").read_text())
    return kit.read_header(CORNER, path=path), findings


def test_kit_median_of_written_tables(built):
    written, _ = built
    header = kit.read_header(CORNER)
    limit = spec.timing()["kit_median_plain_pct"]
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
    classes = sorted({entry["class"] for entry in findings["median"]})
    print(f"median report and histograms of {', '.join(classes)}")
    assert (folder / "median.csv").stat().st_size > 0
    assert (folder / "kit_median.md").stat().st_size > 0
    assert classes
    for arc_class in classes:
        assert (folder / f"median_{arc_class.replace(' ', '_')}.png").stat().st_size > 0


def test_build_writes_the_electromigration_limits(sample_build):
    text = (ROOT / "reports" / "em_limits.md").read_text()
    row = next(line for line in text.splitlines() if line.startswith("| sg13g2_IOPadOut30mA | charge |"))
    print(row)
    assert "| Metal2 | 8 x 0.61 um = 4.88 um | 9.76 |" in row
    assert text == Path("reports/em_limits.md").read_text(), "the committed report differs from the build's"


def test_zero_gmin_extrapolation_against_default_runs(sample_build):
    timing = pd.read_parquet(store.folder(ROOT, CORNER) / "timing.parquet")
    accuracy = spec.timing()
    checked = timing[(timing["method"] == "default") & timing["delay_extrapolated"].notna()]
    worst = 0.0
    for _, row in checked.iterrows():
        for name in ("delay", "transition"):
            fifth = tables.bound(row[name], accuracy["unseen_pct"], accuracy["unseen_ps"]) / 5
            worst = max(worst, abs(row[f"{name}_extrapolated"] - row[name]) / fifth)
    print(f"{len(checked)} points compared, worst {worst:.2f} of a fifth of the bound")
    assert len(checked) > 0
    assert worst <= 1.0


def test_two_recipes_agree_on_the_grid_corners(sample_build):
    timing = pd.read_parquet(store.folder(ROOT, CORNER) / "timing.parquet")
    assert "recipe_spread" in timing, "no point was run by a second recipe"
    checked = timing[timing["recipe_spread"].notna()]
    corners = timing[timing["checks"].fillna(False).astype(bool)]
    worst = checked["recipe_spread"].max() * 100 if len(checked) else float("nan")
    print(f"{len(checked)} of {len(corners)} grid corners completed by a second recipe, worst spread {worst:.3f} %")
    assert len(checked) > 0
    assert worst <= characterize.AGREEMENT * 100
    assert (timing.loc[timing["recipe_spread"] > characterize.AGREEMENT, "method"] == "failed").all()


def test_every_written_point_records_its_diode_models(sample_build):
    timing, capacitance, summary = store.load(ROOT, CORNER)
    events = store.load_em(ROOT, CORNER)
    print(f"diode models of the sample: {summary['diodes']}")
    assert summary["diodes"] == "corrected"
    for frame in (timing, capacitance, events):
        assert set(frame["diodes"]) == {"corrected"}


def test_every_written_point_records_the_generated_netlist(sample_build):
    timing, capacitance, summary = store.load(ROOT, CORNER)
    events = store.load_em(ROOT, CORNER)
    generated = netlist.identity(ROOT / "netlist" / "sg13g2_io.sp")
    print(f"netlist of the sample: {summary['netlist']}, build/netlist/sg13g2_io.sp is {generated}")
    assert summary["netlist"] == generated
    for frame in (timing, capacitance, events):
        assert set(frame["netlist"]) == {generated}


def test_every_written_point_has_its_recipe_and_deck(sample_build):
    timing = pd.read_parquet(store.folder(ROOT, CORNER) / "timing.parquet")
    done = timing[timing["method"] != "failed"]
    print(f"recipe, deck hash and attempts of {len(done)} points")
    assert len(done) > 0
    assert done["recipe"].isin(list(characterize.ngspice.RECIPES)).all()
    assert (done["deck"].str.len() == 12).all()
    for attempts in done["attempts"]:
        assert ast.literal_eval(attempts)


def test_pad_capacitances_of_the_store_against_a_second_ramp(built):
    _, findings = built
    entries = findings["capacitance"]
    for entry in entries:
        if entry["failed"]:
            print(f"{entry['pin']}: failed")
            continue
        print(f"{entry['pin']}: rise {entry['rise_capacitance_difference_pct']:.2f} %, fall "
              f"{entry['fall_capacitance_difference_pct']:.2f} % off the second ramp, limit {entry['limit_pct']:g} %")
    assert "sg13g2_IOPadTriOut16mA.pad" in [entry["pin"] for entry in entries]
    for entry in entries:
        assert not entry["failed"], entry["pin"]
        assert entry["passes"], entry["pin"]
        assert max(entry["rise_capacitance_difference_pct"], entry["fall_capacitance_difference_pct"]) \
            <= entry["limit_pct"]


def test_pad_capacitance_against_a_second_ramp(tmp_path):
    # run in a child, since a process holds one ngspice session
    script = (
        "from padrate import characterize, netlist\n"
        f"characterize._start_worker({str(tmp_path)!r}, {CORNER!r}, 1, 'corrected', "
        f"netlist.write({str(tmp_path)!r}, 'corrected'))\n"
        "task = dict(kind='capacitance', cell='sg13g2_IOPadIn', pin='pad', edge='rise')\n"
        "print(characterize.capacitance_point(task)['capacitance'], characterize.capacitance_point(task, ramp=10e-9)['capacitance'])\n"
    )
    print("sg13g2_IOPadIn pad capacitance at a 2 and a 10 ns ramp")
    done = subprocess.run([sys.executable, "-c", script], capture_output=True, text=True, timeout=300)
    assert done.returncode == 0, done.stderr[-2000:]
    first, second = map(float, done.stdout.split()[-2:])
    limit = spec.capacitance()["second_simulation_pct"]
    print(f"pad capacitance {first:.5f} pF at 2 ns, {second:.5f} pF at 10 ns")
    assert abs(first - second) / second * 100 <= limit
    assert 0.05 < first < 0.5


def test_three_state_loads_less_the_pad(sample_build):
    timing = pd.read_parquet(store.folder(ROOT, CORNER) / "timing.parquet")
    summary = json.loads((store.folder(ROOT, CORNER) / "grids.json").read_text())
    offsets = summary["offsets"]
    loaded = [arc.name for arc in arcs.sample_arcs() if arcs.loaded_pin(arc.cell, arc.pin)]
    print(f"external load of every point; the pad offsets of {len(loaded)} arcs")
    for name in loaded:
        for edge in build.EDGES:
            assert offsets[f"{name}/{edge}"] > 0, f"{name} {edge}"
    assert all(key.rsplit("/", 1)[0] in loaded for key in offsets)

    tri = timing[timing["arc"].str.startswith("sg13g2_IOPadTriOut16mA.")]
    assert len(tri) > 0
    for _, row in timing.iterrows():
        offset = offsets.get(f"{row['arc']}/{row['edge']}", 0.0)
        assert abs(row["external"] - (row["load"] - offset)) <= 1e-6, (row["arc"], row["edge"], row["load"])


# Pad offsets from made-up capacitances

TRI = "sg13g2_IOPadTriOut16mA"
TRI_ARCS = [arc for arc in arcs.ARCS if arc.cell == TRI]
PAD = arcs.loaded_pin(TRI, "pad")


def _record(cell, pin, edge, ramp, capacitance):
    return {"kind": "capacitance", "cell": cell, "pin": pin, "edge": edge, "ramp": ramp, "capacitance": capacitance}


def _pad_records(rise, fall, ramp=PAD.ramp):
    return [_record(TRI, "pad", "rise", ramp, rise), _record(TRI, "pad", "fall", ramp, fall)]


def test_capacitance_tasks():
    tasks = build.capacitance_tasks()
    print(f"{len(tasks)} capacitance tasks")
    for pin in arcs.CAPACITANCE_PINS:
        found = sorted((task["edge"], task["ramp"]) for task in tasks
                      if (task["cell"], task["pin"]) == (pin.cell, pin.pin))
        ramps = [pin.ramp] + ([pin.second_ramp] if pin.second_ramp else [])
        assert found == sorted((edge, ramp) for edge in build.EDGES for ramp in ramps), (pin.cell, pin.pin)
    assert all(task["kind"] == "capacitance" for task in tasks)
    assert len(tasks) == 2 * len(arcs.CAPACITANCE_PINS) + 2 * sum(1 for pin in arcs.CAPACITANCE_PINS if pin.second_ramp)


def test_capacitance_tasks_hold_the_second_three_state_cell():
    print("sg13g2_IOPadInOut30mA capacitances run in the sample too")
    assert {"c2p", "c2p_en", "pad"} <= {task["pin"] for task in build.capacitance_tasks()
                                        if task["cell"] == "sg13g2_IOPadInOut30mA"}


@pytest.mark.parametrize("second_first", [False, True], ids=["primary-first", "second-first"])
def test_load_offsets_of_the_primary_ramp(second_first):
    print(f"offsets from 2 ns ramp records, second ramp records {'before' if second_first else 'after'} them")
    primary = _pad_records(0.1234567, 0.2345678)
    second = _pad_records(0.5, 0.6, ramp=PAD.second_ramp)
    records = second + primary if second_first else primary + second
    offsets = build.load_offsets(records, arcs.ARCS)
    expected = {}
    for arc in TRI_ARCS:
        expected[(arc.name, "rise")] = 0.123457
        expected[(arc.name, "fall")] = 0.234568
    assert offsets == expected


def test_load_offsets_leave_unloaded_pins():
    # The input pad's and the c2p pins' capacitances are no output's offset
    print("records of pins that load no arc's output")
    records = [_record("sg13g2_IOPadIn", "pad", edge, 2e-9, 0.2) for edge in build.EDGES]
    records += [_record(TRI, "c2p", edge, 0.5e-9, 0.01) for edge in build.EDGES]
    assert build.load_offsets(records, arcs.ARCS) == {}


def test_load_offsets_of_the_given_arcs_only():
    print("offsets of the sample arcs leave out sg13g2_IOPadInOut30mA")
    records = _pad_records(0.1, 0.2) + [_record("sg13g2_IOPadInOut30mA", "pad", edge, 2e-9, 0.3)
                                        for edge in build.EDGES]
    offsets = build.load_offsets(records, arcs.sample_arcs())
    assert {name for name, _ in offsets} == {arc.name for arc in TRI_ARCS}
    offsets = build.load_offsets(records, arcs.ARCS)
    assert offsets[("sg13g2_IOPadInOut30mA.c2p_en.pad.disable", "fall")] == 0.3


@pytest.mark.parametrize("rise, fall", [(0.1, None), (None, 0.2), (None, None)],
                         ids=["fall-failed", "rise-failed", "both-failed"])
def test_load_offsets_of_a_failed_edge(rise, fall):
    print(f"pad capacitance rise {rise}, fall {fall}: no offset on either edge")
    records = _pad_records(rise, fall) + _pad_records(0.1, 0.2, ramp=PAD.second_ramp)
    assert build.load_offsets(records, arcs.ARCS) == {}


def test_load_offsets_of_a_missing_edge():
    print("pad capacitance with no fall record at the 2 ns ramp")
    records = _pad_records(0.1, 0.2)[:1] + _pad_records(0.1, 0.2, ramp=PAD.second_ramp)
    assert build.load_offsets(records, arcs.ARCS) == {}


def test_load_offsets_of_a_nan_capacitance():
    # a capacitance that is not finite counts as failed, as library.capacitances holds it
    print("pad capacitance NaN on the fall edge")
    assert build.load_offsets(_pad_records(0.1, math.nan), arcs.ARCS) == {}


# External loads of made-up points

class _Pool:
    """Points whose transition is 0.1 ns per pF of table load."""

    def __init__(self):
        self.tasks = []

    def run(self, tasks):
        self.tasks += tasks
        return [dict(task, delay=1.0, transition=0.1 * task["load"], method="default") for task in tasks]


def _characterisation(offsets, grids=None):
    state = build.Characterisation.__new__(build.Characterisation)
    state.records, state.offsets, state.pool, state.grids, state.failed = {}, offsets, _Pool(), grids or {}, {}
    state.hung = collections.defaultdict(set)
    state.header = SimpleNamespace(pins={}, default_max_transition=1.2)
    return state


def test_external_load_less_the_offset():
    print("2 pF table load less a 0.25 pF rise offset; fall without one")
    arc = TRI_ARCS[0]
    state = _characterisation({(arc.name, "rise"): 0.25})
    state.simulate([(arc, "rise", 0.02, 2.0), (arc, "fall", 0.02, 2.0)], "grid")
    assert {task["edge"]: task["external"] for task in state.pool.tasks} == {"rise": 1.75, "fall": 2.0}
    assert all(task["load"] == 2.0 for task in state.pool.tasks)


@pytest.mark.parametrize("load, accepted", [(0.250001, True), (0.25, False), (0.249999, False)],
                         ids=["just-above", "equal", "just-below"])
def test_external_load_at_the_offset(load, accepted):
    print(f"table load {load} pF against a 0.25 pF pad")
    arc = TRI_ARCS[0]
    state = _characterisation({(arc.name, "rise"): 0.25})
    if accepted:
        state.simulate([(arc, "rise", 0.02, load)], "grid")
        assert state.pool.tasks[0]["external"] == pytest.approx(1e-6)
    else:
        with pytest.raises(tables.TableError, match="below the pad's own capacitance"):
            state.simulate([(arc, "rise", 0.02, load)], "grid")


# Loads below the kit's first index

@pytest.mark.parametrize("first, offset, expected", [
    (1.0, 0.0, [0.001, 0.125, 0.25, 0.5]),
    (1.0, 0.2, [0.201, 0.3, 0.4, 0.6]),
    (0.024, 0.0, [0.001, 0.003, 0.006, 0.012]),
    (0.006, 0.0, [0.001, 0.0015, 0.003]),
    (0.0081, 0.0, [0.001, 0.001012, 0.002025, 0.00405]),
], ids=["output-pad", "three-state-pad", "core-pin", "eighth-at-least", "eighth-just-above"])
def test_below_loads(first, offset, expected):
    print(f"kit's first load {first} pF, pin's own {offset} pF: {expected}")
    assert build.below_loads(first, offset) == pytest.approx(expected)


@pytest.mark.parametrize("first, accepted", [(0.201001, True), (0.201, False), (0.2, False)],
                         ids=["just-above", "at-least", "at-the-pin"])
def test_below_loads_need_room_above_the_pin(first, accepted):
    print(f"kit's first load {first} pF over a 0.2 pF pin")
    if accepted:
        assert build.below_loads(first, 0.2)[0] == pytest.approx(0.201)
    else:
        with pytest.raises(tables.TableError, match="within"):
            build.below_loads(first, 0.2)


@pytest.mark.parametrize("rise, fall", [(0.25, 0.2), (0.2, 0.25)], ids=["rise-larger", "fall-larger"])
def test_extend_below_clears_the_larger_edge_capacitance(rise, fall):
    print(f"three-state pad with {rise} pF rise and {fall} pF fall capacitance, kit's first load 1.25 pF")
    arc = TRI_ARCS[0]
    state = _characterisation({(arc.name, "rise"): rise, (arc.name, "fall"): fall},
                              {arc.name: [[0.02, 2.5], [1.25, 5.0]]})
    state.extend_below(arc)
    assert state.failed == {}
    assert state.grids[arc.name][1] == pytest.approx([0.251, 0.375, 0.5, 0.75, 1.25, 5.0])
    state.simulate(state.grid_points(arc), "grid")
    assert min(task["external"] for task in state.pool.tasks) == pytest.approx(0.001)


def test_extend_below_leaves_out_an_arc_without_room():
    print("kit's first load 0.2 pF on a 0.25 pF pad: the arc is left out")
    arc = TRI_ARCS[0]
    state = _characterisation({(arc.name, "rise"): 0.25, (arc.name, "fall"): 0.2},
                              {arc.name: [[0.02, 2.5], [0.2, 5.0]]})
    state.extend_below(arc)
    assert "within" in state.failed[arc.name]
    assert state.grids[arc.name][1] == [0.2, 5.0]


# Load axis extension

def test_extension_of_a_data_arc():
    # 0.1 ns per pF stays under 1.2 ns up to 10 pF, so 16 pF is added
    print("data arc reaching 1 ns at 10 pF gets a 16 pF load")
    arc = TRI_ARCS[0]
    state = _characterisation({}, {arc.name: [[0.02, 2.5], [1.0, 5.0, 10.0]]})
    state.simulate(state.grid_points(arc), "grid")
    state.side_by_side(state.extend, [arc])
    assert state.failed == {}
    assert state.grids[arc.name][1] == [1.0, 5.0, 10.0, 16.0]


def test_no_extension_of_a_disable_arc():
    # a disable transition is the pad current's fall, which sets no load limit
    print("disable arc keeps its loads")
    arc = arcs.arc_named("sg13g2_IOPadTriOut16mA.c2p_en.pad.disable")
    state = _characterisation({}, {arc.name: [[0.02, 2.5], [1.0, 5.0, 10.0]]})
    state.simulate(state.grid_points(arc), "grid")
    simulated = len(state.pool.tasks)
    state.side_by_side(state.extend, [arc])
    assert state.failed == {}
    assert state.grids[arc.name][1] == [1.0, 5.0, 10.0]
    assert len(state.pool.tasks) == simulated


# Ladder start learned from the grid corners

def _ladder_records(arc, stages):
    """Records of one arc and edge, each completed at its (method, stage, recipe)."""
    records = {}
    for number, (method, stage, recipe) in enumerate(stages):
        records[(arc.name, "fall", 0.02, float(number + 1))] = {"method": method, "stage": stage, "recipe": recipe}
    return records


@pytest.mark.parametrize("reverse", [False, True], ids=["as-listed", "reversed"])
def test_ladder_start_at_the_lowest_completed_pair(reverse):
    print("corners completed at pairs 3 and 4: later points start at 3 with its most frequent recipe first")
    arc = TRI_ARCS[0]
    stages = [("zero_gmin", 4, "fast"), ("zero_gmin", 3, "loose"), ("zero_gmin", 3, "loose"), ("zero_gmin", 3, "alternate")]
    state = _characterisation({})
    state.records = _ladder_records(arc, stages[::-1] if reverse else stages)
    start, order = state.ladder_start(arc, "fall")
    assert start == 3
    assert order[0] == "loose"
    assert sorted(order) == sorted(build.ngspice.RECIPES)


def test_ladder_start_needs_every_corner():
    print("three of four corners done: the ladder starts at the default gmin")
    arc = TRI_ARCS[0]
    state = _characterisation({})
    state.records = _ladder_records(arc, [("zero_gmin", 3, "loose")] * (build.LEARN_POINTS - 1))
    assert state.ladder_start(arc, "fall")[0] == 0


def test_ladder_start_after_half_default_completions():
    print("two corners of four completed at the default gmin: every point tries it first")
    arc = TRI_ARCS[0]
    state = _characterisation({})
    state.records = _ladder_records(arc, [("zero_gmin", 3, "loose")] * 2 + [("default", 0, "fast")] * 2)
    assert state.ladder_start(arc, "fall") == (0, list(build.ngspice.RECIPES))


@pytest.mark.parametrize("reverse", [False, True], ids=["as-listed", "reversed"])
def test_ladder_start_after_one_default_completion(reverse):
    print("one corner of four completed at the default gmin: later points start at the lowest raised pair")
    arc = TRI_ARCS[0]
    stages = [("default", 0, "fast"), ("zero_gmin", 4, "fast"), ("zero_gmin", 3, "loose"), ("zero_gmin", 3, "loose")]
    state = _characterisation({})
    state.records = _ladder_records(arc, stages[::-1] if reverse else stages)
    start, order = state.ladder_start(arc, "fall")
    assert start == 3
    assert order[0] == "loose"


def test_ladder_start_of_failed_corners():
    print("every corner failed: the ladder starts at the default gmin")
    arc = TRI_ARCS[0]
    state = _characterisation({})
    state.records = _ladder_records(arc, [("failed", None, "")] * 4)
    assert state.ladder_start(arc, "fall")[0] == 0


def test_ladder_start_keeps_edges_apart():
    print("rise corners that never completed at the default gmin leave the fall edge at it")
    arc = TRI_ARCS[0]
    state = _characterisation({})
    state.records = {(name, "rise", slew, load): record
                     for (name, _, slew, load), record in _ladder_records(arc, [("zero_gmin", 3, "loose")] * 4).items()}
    assert state.ladder_start(arc, "fall")[0] == 0
    assert state.ladder_start(arc, "rise")[0] == 3


def test_build_of_an_unknown_cell_fails(tmp_path, capsys):
    print("padrate build --cells with a cell that padrate does not build")
    from padrate import cli
    assert cli.main(["build", "--cells", "nokit_cell", "--root", str(tmp_path)]) == 1
    assert "no built cell nokit_cell" in capsys.readouterr().err
    assert not any(tmp_path.iterdir())


# Electromigration events learn their ladder start from the corner's own temperature

class _EventPool:
    """Events at 25 C completed as listed by vector; the others recorded as sent."""

    def __init__(self, completed):
        self.completed, self.sent = completed, []

    def run(self, tasks):
        self.sent.append(tasks)
        records = []
        for task in tasks:
            method, stage, recipe = self.completed.get((task["vector"], task["slew"]), ("failed", None, ""))
            records.append(dict(task, method=method, stage=stage, recipe=recipe) if task["temp"] == 25.0
                           else dict(task, method="failed"))
        return records


def _event_tasks(vector, temps=(25.0, 85.0), slews=(0.02, 2.5)):
    return [{"kind": "em", "vector": vector, "slew": slew, "load": 3.0, "temp": temp, "external": 3.0}
            for temp in temps for slew in slews]


@pytest.mark.parametrize("reverse", [False, True], ids=["as-listed", "reversed"])
def test_em_events_start_at_the_lowest_stage_of_the_corner_temperature(reverse):
    print("a vector completed at 25 C at stages 4 (fast) and 3 (loose): its 85 C events start at 3, loose first")
    completed = {("v", 0.02): ("zero_gmin", 4, "fast"), ("v", 2.5): ("zero_gmin", 3, "loose")}
    if reverse:
        completed = {("v", 0.02): ("zero_gmin", 3, "loose"), ("v", 2.5): ("zero_gmin", 4, "fast")}
    state = _characterisation({})
    state.corner_name = CORNER
    state.pool = _EventPool(completed)
    records = state.run_em(_event_tasks("v"))
    first, later = state.pool.sent
    assert [task["temp"] for task in first] == [25.0, 25.0]
    assert all(task["start"] == 3 and task["recipes"].split(",")[0] == "loose" for task in later)
    assert sorted(later[0]["recipes"].split(",")) == sorted(build.ngspice.RECIPES)
    assert len(records) == 4


def test_em_events_learn_from_stored_events_at_the_corner_temperature():
    print("no 25 C event simulated again; the stored ones completed at stages 4 (fast) and 3 (loose), so the 85 C "
          "events start at 3, loose first")
    stored = [{"vector": "v", "slew": 0.02, "load": 3.0, "temp": 25.0, "method": "zero_gmin", "stage": 4,
               "recipe": "fast"},
              {"vector": "v", "slew": 2.5, "load": 3.0, "temp": 25.0, "method": "zero_gmin", "stage": 3,
               "recipe": "loose"},
              {"vector": "v", "slew": 0.02, "load": 3.0, "temp": 85.0, "method": "default", "stage": 0,
               "recipe": "fast"}]
    state = _characterisation({})
    state.corner_name = CORNER
    state.pool = _EventPool({})
    tasks = [task for task in _event_tasks("v") if task["temp"] == 85.0]
    state.run_em(tasks, stored)
    first, later = state.pool.sent
    assert first == []
    assert all(task["start"] == 3 and task["recipes"].split(",")[0] == "loose" for task in later)


def test_em_events_of_a_vector_that_failed_at_the_corner_temperature_run_the_whole_ladder():
    print("a vector that completed nowhere at 25 C: its 85 C events start at the default gmin")
    state = _characterisation({})
    state.corner_name = CORNER
    state.pool = _EventPool({})
    state.run_em(_event_tasks("w"))
    assert all("start" not in task for task in state.pool.sent[1])


# Electromigration events of a stored build simulated again (padrate em)

def test_em_again_replaces_the_events_at_the_same_points():
    stored = [{"vector": "a", "slew": 0.02, "load": 3.0, "temp": 25.0, "method": "failed"},
              {"vector": "a", "slew": 0.02, "load": 3.0, "temp": 85.0, "method": "default"}]
    again = [{"vector": "a", "slew": 0.02, "load": 3.0, "temp": 25.0, "method": "zero_gmin"},
             {"vector": "b", "slew": 0.02, "load": 3.0, "temp": 25.0, "method": "default"}]
    rows = build.merged_events(stored, again)
    assert len(rows) == 3
    assert [row["method"] for row in rows if (row["vector"], row["temp"]) == ("a", 25.0)] == ["zero_gmin"]
    assert [row["method"] for row in rows if (row["vector"], row["temp"]) == ("a", 85.0)] == ["default"]


def _empty_store(root, recorded=None):
    """A stored sample build of the corrected diode models with no points, simulated with the netlist that the kit's
    files give now unless another is recorded."""
    folder = store.folder(root, CORNER)
    folder.mkdir(parents=True)
    for name in ("timing.parquet", "capacitance.parquet"):
        pd.DataFrame({"cell": []}).to_parquet(folder / name)
    recorded = recorded or netlist.identity(netlist.write(root, "corrected"))
    store.write_summary({"sample": True, "diodes": "corrected", "netlist": recorded, "offsets": {}, "failed": {}},
                        folder / "grids.json")


def test_em_again_at_a_temperature_off_the_axis_fails(tmp_path):
    _empty_store(tmp_path)
    with pytest.raises(kit.KitError, match="no temperature 30 C"):
        build.electromigration(tmp_path, CORNER, cells=["sg13g2_IOPadOut4mA"], temps=[30.0])


def test_em_again_with_the_other_diode_models_fails(tmp_path):
    print("events of the kit's models into a store of the corrected ones")
    _empty_store(tmp_path)
    with pytest.raises(store.StoreError, match="corrected diode models, this run with the kit ones"):
        build.electromigration(tmp_path, CORNER, temps=[25.0], diodes="kit")


def test_em_again_with_another_netlist_fails(tmp_path):
    print("events into a store that records a netlist other than the one the kit's files give now")
    _empty_store(tmp_path, recorded="sg13g2_io.sp@000000000000")
    with pytest.raises(store.StoreError, match="the netlist sg13g2_io.sp@000000000000, this run loads sg13g2_io.sp@"):
        build.electromigration(tmp_path, CORNER, temps=[25.0])


def test_em_again_without_a_stored_build_fails(tmp_path):
    with pytest.raises(FileNotFoundError, match="run padrate build first"):
        build.electromigration(tmp_path, CORNER, temps=[25.0])
