"""Completion survey tests"""

from types import SimpleNamespace

import pytest

from padrate import arcs, ngspice, survey

OUT4 = "sg13g2_IOPadOut4mA.c2p.pad"
PAD_IN = "sg13g2_IOPadIn.pad.p2c"
TRI_DATA = "sg13g2_IOPadTriOut16mA.c2p.pad"
TRI_DISABLE = "sg13g2_IOPadTriOut16mA.c2p_en.pad.disable"


def runs(completed, delay=1.0, transition=2.0, spread=None):
    """Every recipe at every gmin, completing the (recipe, gmin) pairs given; spread moves the alternate recipe."""
    rows = []
    for gmin in (0.0, *survey.RAISED_GMINS):
        for recipe in ngspice.RECIPES:
            row = {"recipe": recipe, "gmin": gmin, "status": "settled", "points": 100, "cpu": 0.1,
                   "completed": (recipe, gmin) in completed}
            if row["completed"]:
                shift = spread if spread and recipe == "alternate" else 0.0
                row.update(delay=delay + gmin * 1e8 + shift, transition=transition + gmin * 1e8)
            rows.append(row)
    return repr(rows)


def record(arc, edge="rise", slew=0.02, load=1.0, **options):
    return {"kind": "survey", "arc": arc, "edge": edge, "slew": slew, "load": load, "external": load,
            "runs": runs(**options)}


RAISED_ONLY = {(recipe, gmin) for recipe in ngspice.RECIPES for gmin in (5e-9, 1e-8)}
EVERYWHERE = {(recipe, gmin) for recipe in ngspice.RECIPES for gmin in (0.0, *survey.RAISED_GMINS)}


def data_of(arc_names, seconds, records, offsets=None):
    run = {"command": f"python3 -m padrate.survey --arcs {' '.join(arc_names)}", "seconds": seconds,
           "arcs": list(arc_names)}
    return survey.from_records(records, offsets or {}, run)


# Arc selection

def test_select_all_by_default():
    print("no names select every built arc")
    assert survey.select_arcs() == arcs.ARCS


def test_select_by_arc_and_cell():
    print("one arc by name and the arcs of one cell")
    chosen = [arc.name for arc in survey.select_arcs([OUT4], ["sg13g2_IOPadTriOut16mA"])]
    assert chosen[0] == OUT4
    assert set(chosen[1:]) == {arc.name for arc in arcs.ARCS if arc.cell == "sg13g2_IOPadTriOut16mA"}


def test_select_unknown_fails():
    print("an unknown arc or cell stops the survey")
    with pytest.raises(SystemExit, match="sg13g2_IOPadOut99mA"):
        survey.select_arcs(["sg13g2_IOPadOut99mA.c2p.pad"])
    with pytest.raises(SystemExit, match="sg13g2_IOPadNone"):
        survey.select_arcs(cells=["sg13g2_IOPadNone"])


# Pad capacitance and survey tasks

def test_capacitance_tasks_only_for_loaded_pads():
    print("capacitance runs for the three-state pad only, at the ramp the offsets use")
    tasks = survey.capacitance_tasks(survey.select_arcs([OUT4, TRI_DATA, TRI_DISABLE]))
    assert {(task["cell"], task["pin"], task["ramp"]) for task in tasks} == {("sg13g2_IOPadTriOut16mA", "pad", 2e-9)}
    assert sorted(task["edge"] for task in tasks) == ["fall", "rise"]


def fake_header(names):
    tables = {}
    for name in names:
        arc = arcs.arc_named(name)
        key = (arc.cell, arc.pin, arc.related, arc.timing_type, "cell_rise")
        tables[key] = ([0.02, 0.5, 2.5], [1.0, 5.0, 10.0], None)
    return SimpleNamespace(tables=tables, path="fake.lib")


def test_survey_tasks_take_pad_capacitance_off_load():
    print("a three-state load less its pad capacitance, a plain output's load as it is")
    selected = survey.select_arcs([OUT4, TRI_DATA])
    offsets = {(TRI_DATA, "rise"): 0.16, (TRI_DATA, "fall"): 0.15}
    tasks = survey.survey_tasks(fake_header([OUT4, TRI_DATA]), selected, offsets)
    assert len(tasks) == 16
    externals = {(task["arc"], task["edge"], task["load"]): task["external"] for task in tasks}
    assert externals[(OUT4, "rise", 1.0)] == 1.0
    assert externals[(TRI_DATA, "rise", 1.0)] == pytest.approx(0.84)
    assert externals[(TRI_DATA, "fall", 10.0)] == pytest.approx(9.85)


def test_survey_tasks_without_pad_capacitance_fail():
    print("a three-state arc whose pad capacitance failed stops the survey")
    with pytest.raises(RuntimeError, match="capacitance"):
        survey.survey_tasks(fake_header([TRI_DATA]), survey.select_arcs([TRI_DATA]), {})


def test_survey_tasks_load_below_pad_capacitance_fail():
    print("a table load under the pad's own capacitance stops the survey")
    offsets = {(TRI_DATA, "rise"): 1.2, (TRI_DATA, "fall"): 1.2}
    with pytest.raises(RuntimeError, match="below"):
        survey.survey_tasks(fake_header([TRI_DATA]), survey.select_arcs([TRI_DATA]), offsets)


# Records into rows

def test_record_without_runs_fails():
    print("a point that raised in its worker has no runs and stops the report")
    broken = {"kind": "survey", "arc": OUT4, "edge": "fall", "slew": 0.02, "load": 1.0,
              "failure": "worker died twice (exit -11)"}
    with pytest.raises(RuntimeError, match="was not surveyed: worker died twice"):
        data_of([OUT4], 10, [record(OUT4, completed=RAISED_ONLY), broken])


def test_rows_of_records():
    print("completion, disagreement and extrapolation rows of three points")
    records = [record(OUT4, completed=RAISED_ONLY),
               record(TRI_DISABLE, completed=EVERYWHERE),
               record(TRI_DISABLE, load=10.0, completed=EVERYWHERE, spread=0.1)]
    data = data_of([OUT4, TRI_DISABLE], 20, records, {(TRI_DISABLE, "rise"): 0.16, (TRI_DISABLE, "fall"): 0.15})
    assert [point["arc"] for point in data["points"]] == [OUT4, TRI_DISABLE, TRI_DISABLE]
    assert set(data["points"][0]["completed"]) == RAISED_ONLY

    # the alternate recipe sits 0.1 ns off a 1 ns delay at every gmin of the last point only
    assert {(row["load"], row["figure"]) for row in data["disagreements"]} == {(10.0, "delay")}
    assert len(data["disagreements"]) == 1 + len(survey.RAISED_GMINS)

    # delay and transition are linear in gmin, so the lowest pair extrapolates exactly to the default-gmin run
    assert [row["arc"] for row in data["extrapolation"]] == [TRI_DISABLE]
    assert data["extrapolation"][0]["comparisons"] == 2 * 2 * len(ngspice.RECIPES)
    assert data["extrapolation"][0]["error"] == pytest.approx(0.0, abs=1e-6)
    assert data["extrapolation"][0]["pair"] == "1e-09/2e-09"
    assert [(row["edge"], row["capacitance"]) for row in data["offsets"]] == [("fall", 0.15), ("rise", 0.16)]


# Merging reports

def test_report_reads_back():
    print("a written report reads back into the rows that wrote it")
    records = [record(OUT4, completed=RAISED_ONLY), record(PAD_IN, edge="fall", slew=0.12, load=0.024,
                                                           completed=EVERYWHERE, spread=0.1)]
    text = survey.report(data_of([OUT4, PAD_IN], 73, records), "typ_1p2V_3p3V_25C")
    assert survey.report(survey.read_report(text), "typ_1p2V_3p3V_25C") == text


def test_read_report_needs_its_tables():
    print("a text without the runs table is not a completion report")
    with pytest.raises(ValueError, match="not a completion report"):
        survey.read_report("# Recipe completion\n\n| arc | edge |\n|---|---|\n")


def test_merge_keeps_other_arcs_and_replaces_surveyed():
    print("a later run replaces its own arcs' rows and keeps the earlier run's other rows")
    earlier = data_of([OUT4, PAD_IN], 73, [record(OUT4, completed=RAISED_ONLY),
                                           record(PAD_IN, slew=0.12, load=0.024, completed=EVERYWHERE, spread=0.1)])
    earlier = survey.read_report(survey.report(earlier, "typ_1p2V_3p3V_25C"))
    later = data_of([PAD_IN, TRI_DATA], 600, [record(PAD_IN, slew=0.12, load=0.024, completed=RAISED_ONLY),
                                               record(TRI_DATA, completed=EVERYWHERE)],
                    {(TRI_DATA, "rise"): 0.16, (TRI_DATA, "fall"): 0.15})
    merged = survey.merge(earlier, later)

    assert [(run["arcs"], round(run["seconds"])) for run in merged["runs"]] == [([OUT4], 73), ([PAD_IN, TRI_DATA], 600)]
    assert [point["arc"] for point in merged["points"]] == [PAD_IN, OUT4, TRI_DATA]
    assert set(merged["points"][0]["completed"]) == RAISED_ONLY
    assert merged["disagreements"] == []
    assert [row["arc"] for row in merged["extrapolation"]] == [TRI_DATA]
    assert {row["arc"] for row in merged["offsets"]} == {TRI_DATA}

    text = survey.report(merged, "typ_1p2V_3p3V_25C")
    assert "| 1 | `python3 -m padrate.survey --arcs sg13g2_IOPadOut4mA.c2p.pad sg13g2_IOPadIn.pad.p2c` | 73 | " \
           "sg13g2_IOPadOut4mA.c2p.pad |" in text
    assert "| 2 | " in text and "| 600 | sg13g2_IOPadIn.pad.p2c, sg13g2_IOPadTriOut16mA.c2p.pad |" in text


def test_merge_drops_a_run_left_without_arcs():
    print("an earlier run whose every arc was surveyed again leaves the header")
    earlier = data_of([OUT4], 73, [record(OUT4, completed=RAISED_ONLY)])
    later = data_of([OUT4], 90, [record(OUT4, completed=EVERYWHERE)])
    assert [run["seconds"] for run in survey.merge(earlier, later)["runs"]] == [90]


# Sentences by cell

def test_cell_summary():
    print("default gmin on the rising edge, raised pairs only on the falling one")
    points = [{"arc": TRI_DATA, "edge": "rise", "slew": 0.02, "load": load, "completed": sorted(EVERYWHERE)}
              for load in (1.0, 10.0)]
    points += [{"arc": TRI_DATA, "edge": "fall", "slew": 0.02, "load": 1.0, "completed": sorted(RAISED_ONLY)},
               {"arc": TRI_DATA, "edge": "fall", "slew": 0.02, "load": 10.0, "completed": []}]
    assert survey.cell_summary("sg13g2_IOPadTriOut16mA", points) == (
        "On sg13g2_IOPadTriOut16mA the default gmin completes at every grid corner of c2p.pad rise, while c2p.pad "
        "fall completes only at raised gmin pairs, the lowest completing pair being 5e-09/1e-08 S, except at 1 "
        "grid corner where no gmin completes.")


def test_lowest_pair_needs_one_recipe_at_both_values():
    print("a pair counts only when a single recipe completes both of its gmin values")
    assert survey.lowest_pair([("fast", 1e-9), ("loose", 2e-9), ("loose", 4e-9)]) == (2e-9, 4e-9)
    assert survey.lowest_pair([("fast", 1e-9)]) is None


# Stored records for resuming

def test_store_keeps_surveyed_points_of_its_corner(tmp_path):
    print("a resumed survey takes back the surveyed points and the wall time of the same corner only")
    path = tmp_path / "records.json"
    broken = {"kind": "survey", "arc": OUT4, "edge": "fall", "slew": 0.02, "load": 1.0, "external": 1.0,
              "failure": "SessionHung: a fast run at gmin 0 accepted no point"}
    survey.write_store(path, "typ_1p2V_3p3V_25C", {(TRI_DATA, "rise"): 0.16}, 125.0,
                       [record(OUT4, completed=RAISED_ONLY), broken])
    records, seconds = survey.read_store(path, "typ_1p2V_3p3V_25C")
    assert [survey.point_key(item) for item in records] == [(OUT4, "rise", 0.02, 1.0, 1.0)]
    assert seconds == 125.0
    assert survey.read_store(path, "slow_1p08V_3p0V_125C") == ([], 0.0)
    assert survey.read_store(tmp_path / "none.json", "typ_1p2V_3p3V_25C") == ([], 0.0)


# Lanes

class HangingPool:
    """Stands in for a one-worker pool whose runs fast@0 and loose@1e-09 hang past the pool's retries."""

    def __init__(self):
        self.tasks = []

    def run(self, tasks, out):
        task, = tasks
        self.tasks.append(task)
        excluded = [name for name in task.get("exclude", "").split(",") if name]
        for name in ("fast@0", "loose@1e-09"):
            if name not in excluded:
                print(f"[1 done, 0 left, 1 s] {task['arc']}", file=out)
                return [dict(task, failure="SessionHung: accepted no point", hung=name)]
        return [dict(task, runs=runs(completed=RAISED_ONLY))]


def test_lanes_send_a_hung_point_again_without_its_hung_runs():
    print("a point that hangs past the pool's retries goes again with each hung run left out")
    lanes = survey.Lanes.__new__(survey.Lanes)
    lanes.pools = [HangingPool()]
    kept = []
    task = {"kind": "survey", "arc": OUT4, "edge": "fall", "slew": 0.02, "load": 1.0, "external": 1.0}
    records = lanes.run([task], kept.append)
    assert [item.get("exclude") for item in lanes.pools[0].tasks] == [None, "fast@0", "fast@0,loose@1e-09"]
    assert kept == records and len(records) == 1 and "runs" in records[0]
