"""Completion survey tests"""

import json
from types import SimpleNamespace

import pandas as pd
import pytest

from padrate import arcs, models, ngspice, store, survey

CORNER = "typ_1p2V_3p3V_25C"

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


def record(arc, edge="rise", slew=0.02, load=1.0, diodes=models.CORRECTED, **options):
    return {"kind": "survey", "arc": arc, "edge": edge, "slew": slew, "load": load, "external": load,
            "diodes": diodes, "runs": runs(**options)}


RAISED_ONLY = {(recipe, gmin) for recipe in ngspice.RECIPES for gmin in (5e-9, 1e-8)}
EVERYWHERE = {(recipe, gmin) for recipe in ngspice.RECIPES for gmin in (0.0, *survey.RAISED_GMINS)}


def data_of(arc_names, seconds, records, offsets=None, diodes=models.CORRECTED, counted=()):
    run = {"command": f"python3 -m padrate.survey --arcs {' '.join(arc_names)}", "seconds": seconds,
           "arcs": list(arc_names)}
    return survey.from_records(records, offsets or {}, run, diodes, counted)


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
              "diodes": models.CORRECTED, "failure": "worker died twice (exit -11)"}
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
    survey.write_records(path, "typ_1p2V_3p3V_25C", {(TRI_DATA, "rise"): 0.16}, 125.0,
                         [record(OUT4, completed=RAISED_ONLY), broken])
    records, seconds = survey.read_records(path, "typ_1p2V_3p3V_25C", models.CORRECTED)
    assert [survey.point_key(item) for item in records] == [(OUT4, "rise", 0.02, 1.0, 1.0)]
    assert seconds == 125.0
    assert survey.read_records(path, "slow_1p08V_3p0V_125C", models.CORRECTED) == ([], 0.0)
    assert survey.read_records(tmp_path / "none.json", "typ_1p2V_3p3V_25C", models.CORRECTED) == ([], 0.0)


def test_store_keeps_points_of_its_diode_models_only(tmp_path):
    print("a survey of the kit's diode models resumes none of the corrected survey's points")
    path = tmp_path / "records.json"
    survey.write_records(path, CORNER, {}, 60.0, [record(OUT4, completed=RAISED_ONLY),
                                                  record(OUT4, load=10.0, diodes=models.KIT, completed=RAISED_ONLY)])
    assert [item["load"] for item in survey.read_records(path, CORNER, models.KIT)[0]] == [10.0]
    assert [item["load"] for item in survey.read_records(path, CORNER, models.CORRECTED)[0]] == [1.0]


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


# Diode models of a report

def test_report_states_its_diode_models():
    print("the first paragraph names the diode models of its runs, and reads back as that side")
    for side in models.SIDES:
        data = data_of([OUT4], 73, [record(OUT4, diodes=side, completed=RAISED_ONLY)], diodes=side)
        text = survey.report(data, CORNER)
        first = text.split("\n\n")[1]
        print(f"  {side}: {models.DESCRIPTIONS[side]}")
        assert f"with {models.DESCRIPTIONS[side]}." in first
        assert survey.side_of(text) == side
        assert survey.read_report(text)["diodes"] == side


def test_report_without_statement_has_no_side():
    print("a report whose first paragraph names no diode models reads back with none")
    text = survey.report(data_of([OUT4], 73, [record(OUT4, completed=RAISED_ONLY)]), CORNER)
    assert survey.side_of(text.replace(survey.side_statement(models.CORRECTED) + " ", "")) is None


def test_records_of_the_other_side_fail():
    print("a kit-model record in a survey of the corrected models stops the report")
    with pytest.raises(survey.SurveyError, match="kit diode models"):
        data_of([OUT4], 10, [record(OUT4, diodes=models.KIT, completed=RAISED_ONLY)])


def one_line(error):
    text = str(error.value.code if isinstance(error.value, SystemExit) else error.value)
    print(f"  {text}")
    assert text and "\n" not in text
    return text


def test_merge_into_other_side_fails(tmp_path):
    print("a merge into a report of the other diode models, or of none stated, stops with one line before any run")
    corrected = tmp_path / "completion.md"
    corrected.write_text(survey.report(data_of([OUT4], 73, [record(OUT4, completed=RAISED_ONLY)]), CORNER))
    with pytest.raises(SystemExit) as error:
        survey.main(["--kit-models", "--merge", "--arcs", OUT4, "--out", str(corrected)])
    assert "loaded the corrected diode models" in one_line(error)

    kit_side = tmp_path / "completion_kit.md"
    kit_side.write_text(survey.report(data_of([OUT4], 73, [record(OUT4, diodes=models.KIT, completed=RAISED_ONLY)],
                                              diodes=models.KIT), CORNER))
    with pytest.raises(SystemExit) as error:
        survey.main(["--merge", "--arcs", OUT4, "--out", str(kit_side)])
    assert "loaded the kit diode models" in one_line(error)

    unstated = tmp_path / "completion_old.md"
    unstated.write_text(corrected.read_text().replace(survey.side_statement(models.CORRECTED) + " ", ""))
    for arguments in ([], ["--kit-models"]):
        with pytest.raises(SystemExit) as error:
            survey.main([*arguments, "--merge", "--arcs", OUT4, "--out", str(unstated)])
        assert "does not state which diode models" in one_line(error)


def test_merge_of_rows_of_the_other_side_fails():
    print("merging the rows of a kit-model survey into a corrected report stops")
    earlier = data_of([OUT4], 73, [record(OUT4, completed=RAISED_ONLY)])
    later = data_of([PAD_IN], 20, [record(PAD_IN, diodes=models.KIT, completed=EVERYWHERE)], diodes=models.KIT)
    with pytest.raises(survey.SurveyError, match="cannot take the rows"):
        survey.merge(earlier, later)


# Ladder counts of stored builds

def point(arc, edge, method, pair="", load=1.0):
    stage = 0 if method == "default" else survey.PAIR_NAMES.index(pair) + 1 if pair in survey.PAIR_NAMES else None
    return {"arc": arc, "edge": edge, "slew": 0.02, "load": load, "method": method, "pair": pair, "stage": stage,
            "delay": None if method in ("failed", None) else 0.5}


# The generated netlist that a made store records
NETLIST = "sg13g2_io.sp@0123456789ab"


def made_store(root, points, diodes=models.CORRECTED, sample=True):
    where = store.folder(root, CORNER)
    where.mkdir(parents=True)
    store.write_table(pd.DataFrame([dict(item, diodes=diodes, netlist=NETLIST) for item in points]),
                      where / "timing.parquet")
    store.write_table(pd.DataFrame([{"cell": "sg13g2_IOPadIn", "pin": "pad", "capacitance": 0.2, "diodes": diodes,
                                     "netlist": NETLIST}]), where / "capacitance.parquet")
    store.write_summary({"corner": CORNER, "diodes": diodes, "netlist": NETLIST, "sample": sample},
                        where / "grids.json")
    return root


LADDER_POINTS = ([point(OUT4, "fall", "default", load=load) for load in (1.0, 3.0, 10.0)]
                 + [point(OUT4, "fall", "zero_gmin", "5e-09/1e-08", load=4.0),
                    point(OUT4, "fall", "zero_gmin", "1e-09/2e-09", load=5.0),
                    point(OUT4, "fall", "zero_gmin", "1e-09/2e-09", load=6.0),
                    point(OUT4, "fall", "failed", load=7.0)]
                 + [point(OUT4, "rise", "default", load=load) for load in (1.0, 10.0)]
                 + [point(PAD_IN, "rise", None)])


def test_ladder_counts_of_a_store(tmp_path):
    print("points by arc and edge: default gmin, ladder pairs lowest first, and failed points")
    entry, rows = survey.ladder_counts(made_store(tmp_path / "sample", LADDER_POINTS), CORNER, models.CORRECTED)
    assert entry == {"store": str(tmp_path / "sample"), "diodes": models.CORRECTED, "sample": True, "points": 10}
    counts = {(row["arc"], row["edge"]): (row["points"], row["default"], row["ladder"], row["pairs"], row["failed"])
              for row in rows}
    for key, value in counts.items():
        print(f"  {key[0]} {key[1]}: {value}")
    assert counts == {(OUT4, "fall"): (7, 3, 3, [("1e-09/2e-09", 2), ("5e-09/1e-08", 1)], 1),
                      (OUT4, "rise"): (2, 2, 0, [], 0),
                      (PAD_IN, "rise"): (1, 0, 0, [], 1)}


def test_ladder_counts_in_the_report(tmp_path):
    print("the report names each store by the path given, its side and kind, and reads back")
    counted = [survey.ladder_counts(made_store(tmp_path / "sample", LADDER_POINTS), CORNER, models.CORRECTED),
               survey.ladder_counts(made_store(tmp_path / "full", LADDER_POINTS[:3], sample=False), CORNER,
                                    models.CORRECTED)]
    text = survey.report(data_of([OUT4], 73, [record(OUT4, completed=RAISED_ONLY)], counted=counted), CORNER)
    assert f"| {tmp_path / 'sample'} | corrected | CI sample | 10 |" in text
    assert f"| {tmp_path / 'full'} | corrected | full build | 3 |" in text
    assert f"| {tmp_path / 'sample'} | {OUT4} | fall | 7 | 3 | 3 | 2 at 1e-09/2e-09, 1 at 5e-09/1e-08 | 1 |" in text
    assert f"| {tmp_path / 'full'} | {OUT4} | fall | 3 | 3 | 0 | none | 0 |" in text
    assert survey.report(survey.read_report(text), CORNER) == text

    bare = survey.report(data_of([OUT4], 73, [record(OUT4, completed=RAISED_ONLY)]), CORNER)
    assert "No store was given" in bare


def test_store_of_the_other_side_is_refused(tmp_path):
    print("a store of the kit's diode models is refused by a survey of the corrected ones")
    root = made_store(tmp_path / "kit", LADDER_POINTS, diodes=models.KIT)
    with pytest.raises(survey.SurveyError) as error:
        survey.ladder_counts(root, CORNER, models.CORRECTED)
    assert "a build of the kit diode models" in one_line(error)


def test_missing_or_garbled_store_fails(tmp_path):
    print("a missing store, an unreadable table or summary, an unknown kind, method or pair, or no netlist each stop "
          "with one line")
    with pytest.raises(SystemExit) as error:
        survey.main(["--arcs", OUT4, "--store", str(tmp_path / "none")])
    assert one_line(error).startswith(f"padrate.survey: --store {tmp_path / 'none'}: no stored measurements")

    garbled_table = made_store(tmp_path / "table", LADDER_POINTS)
    (store.folder(garbled_table, CORNER) / "timing.parquet").write_bytes(b"PAR1 not a table")
    garbled_summary = made_store(tmp_path / "summary", LADDER_POINTS)
    (store.folder(garbled_summary, CORNER) / "grids.json").write_text('{"diodes": "corrected", ')
    unknown_kind = made_store(tmp_path / "kind", LADDER_POINTS)
    summary_path = store.folder(unknown_kind, CORNER) / "grids.json"
    summary_path.write_text(json.dumps({"corner": CORNER, "diodes": models.CORRECTED, "netlist": NETLIST}))
    no_netlist = made_store(tmp_path / "netlist", LADDER_POINTS)
    summary_path = store.folder(no_netlist, CORNER) / "grids.json"
    summary_path.write_text(json.dumps({"corner": CORNER, "diodes": models.CORRECTED, "sample": True}))
    unknown_method = made_store(tmp_path / "method", [point(OUT4, "rise", "gmin_stepping")])
    unknown_pair = made_store(tmp_path / "pair", [point(OUT4, "rise", "zero_gmin", "3e-09/6e-09")])
    cases = ((garbled_table, "not a readable measurement table"), (garbled_summary, "not a readable summary"),
             (unknown_kind, "CI sample or a full build"), (unknown_method, "no known method"),
             (unknown_pair, "no known gmin pair"), (no_netlist, "records no netlist"))
    for root, words in cases:
        with pytest.raises(survey.SurveyError) as error:
            survey.ladder_counts(root, CORNER, models.CORRECTED)
        assert words in one_line(error)
