"""Benchmark summary tests"""

from types import SimpleNamespace

import pytest

from padrate import arcs, benchmark, build, characterize, kit, ngspice, vectors

OUT4 = "sg13g2_IOPadOut4mA.c2p.pad"
OUT30 = "sg13g2_IOPadOut30mA.c2p.pad"


def point(method="default", delay=1.0, task_cpu=2.0, cpu=1.5, pair="", recipe="fast", load=1.0):
    record = {"kind": "timing", "arc": OUT4, "edge": "fall", "slew": 0.02, "load": load, "role": "benchmark",
              "method": method, "recipe": recipe, "delay": delay, "task_cpu": task_cpu, "cpu": cpu}
    if pair:
        record["pair"] = pair
    return record


def event(method="default", charge=-3.3e-12, task_cpu=9.0):
    return {"kind": "em", "vector": "sg13g2_IOPadOut4mA.01c2p", "slew": 0.02, "load": 3.0, "temp": 85.0,
            "method": method, "recipe": "loose", "pair": "", "pad.charge": charge, "task_cpu": task_cpu, "cpu": 4.0}


def fake_header():
    tables = {}
    for name in (OUT4, OUT30):
        arc = arcs.arc_named(name)
        key = (arc.cell, arc.pin, arc.related, arc.timing_type, "cell_rise")
        tables[key] = ([0.02, 0.5, 2.5], [1.0, 5.0, 10.0], None)
    return SimpleNamespace(tables=tables, path="fake.lib")


# Sums and means

def test_means_and_totals():
    print("mean and total CPU of three points, task and run figures apart")
    summary = benchmark.summarise([point(task_cpu=1.0, cpu=0.5), point(task_cpu=2.0, cpu=1.0),
                                   point(task_cpu=6.0, cpu=1.5)])
    assert summary["count"] == 3
    assert summary["mean_cpu"] == pytest.approx(3.0)
    assert summary["total_cpu"] == pytest.approx(9.0)
    assert summary["mean_run_cpu"] == pytest.approx(1.0)
    assert summary["total_run_cpu"] == pytest.approx(3.0)


def test_missing_cpu_is_missing():
    print("one point without its CPU leaves the mean and total missing, not zero")
    summary = benchmark.summarise([point(task_cpu=1.0), point(task_cpu=None)])
    assert summary["mean_cpu"] is None and summary["total_cpu"] is None
    assert benchmark.seconds_text(summary["mean_cpu"]) == "missing"
    assert benchmark.measured_sum([]) is None
    assert benchmark.measured_sum([1.0, float("nan")]) is None


# Counts by method

def test_counts_by_method_and_pair():
    print("default, ladder by pair and failed points, a raised failure among the failed")
    records = [point(), point(),
               point(method="zero_gmin", pair="5e-09/1e-08", recipe="loose"),
               point(method="zero_gmin", pair="1e-09/2e-09"),
               point(method="zero_gmin", pair="5e-09/1e-08", recipe="loose"),
               point(method="failed", delay=None),
               {"kind": "timing", "arc": OUT4, "failure": "worker died twice (exit -11)"}]
    summary = benchmark.summarise(records)
    assert (summary["default"], summary["ladder"], summary["failed"]) == (2, 3, 2)
    assert list(summary["pairs"].items()) == [("1e-09/2e-09", 1), ("5e-09/1e-08", 2)]


# Differences

def test_difference_both_orders():
    print("the corrected value against the kit's, above and below it")
    assert benchmark.difference(2.0, 2.1) == pytest.approx(5.0)
    assert benchmark.difference(2.1, 2.0) == pytest.approx(-100 / 21)
    assert benchmark.marked(benchmark.difference(2.0, 2.1)) == "**5.000**"
    assert benchmark.marked(benchmark.difference(2.1, 2.0)) == "**-4.762**"
    assert benchmark.marked(benchmark.difference(100.0, 100.5)) == "0.500"


def test_failed_and_missing_values_are_never_zero():
    print("a failed point shows failed, a missing delay missing, and neither is compared")
    failed = point(method="failed", delay=None)
    empty = point(delay=None)
    assert benchmark.figure_text(failed, "delay") == "failed"
    assert benchmark.figure_text(empty, "delay") == "missing"
    assert benchmark.figure(failed, "delay") is None
    assert benchmark.difference(None, 1.0) is None and benchmark.difference(1.0, None) is None
    assert benchmark.marked(None) == "no comparison"

    # a failed event keeps figures that failed its check; they stay out of the table
    rejected = event(method="failed")
    assert benchmark.figure_text(rejected, "pad.charge", 1e12) == "failed"


def test_rows_of_a_failed_side():
    print("a table row with the corrected side failed and the kit's CPU missing")
    row = benchmark.timing_row(point(task_cpu=None, delay=2.5), point(method="failed", delay=None))
    cells = [cell.strip() for cell in row.strip("|").split("|")]
    assert cells[4:] == ["default, fast", "failed", "missing", "2.00", "2.5", "failed", "no comparison"]
    assert "0.000" not in row

    row = benchmark.event_row(event(charge=-3.3e-12), event(charge=-3.4e-12))
    cells = [cell.strip() for cell in row.strip("|").split("|")]
    assert cells[8:] == ["-3.3", "-3.4", "**3.030**"]


def test_comparison_sentence_counts():
    print("points past the tolerance, points without comparison and the largest difference")
    kit = [point(delay=1.0), point(delay=2.0), point(method="failed", delay=None)]
    corrected = [point(delay=1.005), point(delay=2.1), point(delay=3.0)]
    text = benchmark.comparison_text([kit, corrected], "delay", "points")
    assert "1 of the 3 points differ by more than 1 %" in text
    assert "1 could not be compared" in text
    assert "The largest difference is 5 %." in text


def test_failure_reason_counts_runs():
    print("a failed event's reason counts its runs by how they ended")
    failed = dict(event(method="failed", charge=None), attempts=repr(
        [{"recipe": "fast", "status": "stalled"}, {"recipe": "alternate", "status": "stalled"},
         {"recipe": "loose", "status": "aborted"}]))
    side = benchmark.Side("kit", [failed, event()], 100.0, 1.0)
    lines = benchmark.failure_lines([side])
    assert lines[-1] == ("| kit | sg13g2_IOPadOut4mA.01c2p slew 0.02 load 3 at 85 C | no recipe completed at the "
                         "default gmin or on any gmin pair (runs: 2 stalled, 1 aborted) |")
    assert benchmark.failure_lines([benchmark.Side("corrected", [event()], 10.0, 1.0)]) == []


# Tasks

def test_tasks_run_the_whole_method_from_the_default_gmin():
    print("every task starts at the default gmin with every recipe, events first, both arcs and edges")
    tasks = benchmark.model_tasks(4, 2, fake_header())
    assert [task["number"] for task in tasks] == list(range(10))
    assert all(task["start"] == 0 and task["recipes"] == ",".join(ngspice.RECIPES) for task in tasks)
    assert [(task["vector"], task["temp"], task["slew"], task["load"]) for task in tasks[:2]] == [
        ("sg13g2_IOPadOut4mA.01c2p", 85.0, 0.02, 5.0), ("sg13g2_IOPadOut30mA.01c2p", 85.0, 0.02, 5.0)]
    timing = tasks[2:]
    assert [(task["arc"], task["edge"]) for task in timing].count((OUT30, "fall")) == 2
    assert all(task["external"] == task["load"] and not task["checks"] for task in timing)


def test_version_text():
    print("one version where the sources agree, each named where they do not")
    assert benchmark.version_text({"library": "ngspice-45", "kit workers": "ngspice-45"}) == "ngspice-45"
    assert benchmark.version_text({"library": "ngspice-45", "binary": "ngspice-44"}) == \
        "ngspice-45 (library), ngspice-44 (binary)"
    assert benchmark.version_text({}) == "an ngspice of unknown version"


# Arguments

def test_bad_part_fails(capsys):
    print("an unknown --part, too few points or workers and too many events stop the benchmark")
    with pytest.raises(SystemExit):
        benchmark.parse_arguments(["--part", "both"])
    assert "invalid choice: 'both'" in capsys.readouterr().err
    for argv in (["--points", "1"], ["--workers", "0"],
                 ["--events", str(len(benchmark.EVENTS) + 1)], ["--events", "-1"]):
        with pytest.raises(SystemExit):
            benchmark.parse_arguments(argv)


def test_default_arguments():
    print("all three parts, 20 points, 4 events and 2 workers by default")
    arguments = benchmark.parse_arguments([])
    assert (arguments.part, arguments.points, arguments.events, arguments.workers) == ("all", 20, 4, 2)
    assert benchmark.parse_arguments(["--part", "models"]).part == "models"
    assert benchmark.parse_arguments(["--part", "blocks"]).part == "blocks"


# Electromigration blocks

def test_block_tasks_spread_over_the_uniform_grid():
    print("24 events a temperature at 25 and -40 C, numbered, on the uniform grid's points, the first and a late one")
    header = kit.read_header(benchmark.CORNER)
    tasks = benchmark.block_tasks(header)
    slews, loads, _ = build.em_grid(header, vectors.vector_named(benchmark.BLOCK_VECTOR), False)
    assert len(tasks) == 2 * benchmark.BLOCK_EVENTS and [task["number"] for task in tasks] == list(range(len(tasks)))
    assert all(task["slew"] in slews and task["load"] in loads for task in tasks)
    assert (tasks[0]["slew"], tasks[0]["load"], tasks[0]["temp"]) == (slews[0], loads[0], 25.0)
    assert [len(block["events"]) for block in characterize.blocks(tasks)] == [24, 24]


def test_block_ratio_by_hand():
    print("tasks of 3 and 5 CPU s over transients of 2 and 4: 8 / 6 = 1.333; an unknown task CPU or no transient CPU "
          "stops it")
    records = [{"task_cpu": 3.0, "cpu": 2.0}, {"task_cpu": 5.0, "cpu": 4.0}]
    assert benchmark.block_ratio(records) == pytest.approx(8 / 6)
    assert benchmark.block_ratio(list(reversed(records))) == pytest.approx(8 / 6)
    for bad in ([dict(records[0], task_cpu=None), records[1]], [], [{"task_cpu": 1.0, "cpu": 0.0}]):
        with pytest.raises(RuntimeError):
            benchmark.block_ratio(bad)


def test_models_section_renders_both_sides():
    print("the models section of a kit side with a failed event and a ladder point against a corrected side")
    kit = benchmark.Side("kit", [event(method="failed", charge=None, task_cpu=90.0),
                                 point(method="zero_gmin", pair="5e-09/1e-08", recipe="loose", task_cpu=40.0),
                                 dict(point(task_cpu=4.0), edge="rise")], 120.0, 7.5)
    corrected = benchmark.Side("corrected", [event(task_cpu=3.0), point(task_cpu=2.0),
                                             dict(point(task_cpu=2.0), edge="rise")], 8.0, 7.9)
    text = "\n".join(benchmark.models_section(kit, corrected, 2, 2))
    assert "| Mean CPU s per timing point | 22.00 | 2.00 |" in text
    assert "| Completed on the gmin ladder | 1 | 0 |" in text
    assert "| kit | timing points | 5e-09/1e-08 | 1 |" in text
    assert "| sg13g2_IOPadOut4mA | fall | 1 | 40.00 | 2.00 | 20.0 |" in text
    assert "| sg13g2_IOPadOut30mA | fall | 0 | missing | missing | missing |" in text
    assert "the kit's models took 11.0 times the CPU" in text
    assert "| failed | default, loose | 90.00 | 3.00 | failed | -3.3 | no comparison |" in text


def test_session_section_with_and_without_aborted_runs():
    print("the session section of two points, with no batch run aborted and with one")
    points = [benchmark.Point("rise", 0.02, 1.0), benchmark.Point("fall", 0.02, 1.0)]
    session = [benchmark.Outcome("settled", 2.3, 1.3, 0.5, 0.5), benchmark.Outcome("settled", 2.0, 1.1, 0.4, 0.4)]
    ended = [benchmark.Outcome("ended", 100.1, 1.3, 9.0, 9.0), benchmark.Outcome("ended", 100.1, 1.1, 9.0, 9.0)]
    memory = {"session": 160.0, "child": 20.0}
    text = "\n".join(benchmark.session_section(points, session, ended, (0.7, 0.7), (0.4, 0.5), memory))
    assert "No batch run aborted, so all 2 ran to their stop time." in text
    aborted = [ended[0], benchmark.Outcome("aborted", 5.0, 1.1, 1.0, 1.0)]
    text = "\n".join(benchmark.session_section(points, session, aborted, (0.7, 0.7), (0.4, 0.5), memory))
    assert "ngspice aborted 1 of the 2 batch runs" in text


def test_a_run_of_one_part_keeps_the_others_sections(tmp_path):
    print("a blocks run rewrites its own section, says which run made it, and keeps the header and the session "
          "section of the report as it stood")
    path = tmp_path / "benchmark.md"
    path.write_text("# Benchmarks\n\nfirst run\n\n## Session and process per point\n\nold session\n\n"
                    "## Electromigration blocks\n\nold blocks\n")
    benchmark.write_report(path, "python3 -m padrate.benchmark --part blocks", {}, 1.0, 10.0,
                           [["## Electromigration blocks", "", "new blocks"]], "session and process per point")
    text = path.read_text()
    assert "first run" in text and "old session" in text and "new blocks" in text and "old blocks" not in text
    assert "Made by `python3 -m padrate.benchmark --part blocks`" in text
    assert text.index("## Session") < text.index("## Electromigration blocks")
