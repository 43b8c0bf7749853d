"""Unseen-point bench tests"""

import shutil
from types import SimpleNamespace

import numpy as np
import pytest

from padrate import arcs, kit, models, netlist, unseen

CORNER = kit.Corner("typ_1p2V_3p3V_25C", "tt", 1.2, 3.3, 25)
TRI = "sg13g2_IOPadTriOut16mA"

# Liberty's thresholds of the kit, with no derating
HEADER = SimpleNamespace(**{f"{name}_{edge}": value for edge in ("rise", "fall") for name, value in (
    ("input_threshold_pct", 50), ("output_threshold_pct", 50), ("slew_lower_threshold_pct", 10),
    ("slew_upper_threshold_pct", 90))}, slew_derate_from_library=1.0)

# A written library that holds only the pad pin's own capacitance
WRITTEN = SimpleNamespace(path="build/lib/padrate_typ_1p2V_3p3V_25C.lib",
                          pins={(TRI, "pad"): {"rise_capacitance": 0.16, "fall_capacitance": 0.15}})

PORTS = ["vss", "vdd", "iovss", "iovdd", "c2p", "c2p_en", "pad"]

# Stand-ins for the dantenna diodes that the bench lists from each cell
DEVICES = ["d.xdut.xdcndiode.d.xdcdiode[0].d1", "d.xdut.xdcndiode.d.xdcdiode[0].d2"]


def settings():
    return {"SIGNOFF_HEADER": "header.spice", "SIGNOFF_NETLIST": "netlist/sg13g2_io.sp", "diodes": models.CORRECTED,
            "devices": {TRI: DEVICES}}


def job(arc_name, edge, folder="/tmp", slew=0.02, external=1.0, recipe="fast", gmin=None):
    arc = arcs.arc_named(arc_name)
    return unseen.point_job(settings(), CORNER, HEADER, arc, edge, slew, external, PORTS, folder, "point", recipe, gmin)


# Load axis

def test_three_state_pad_load_less_its_own_capacitance():
    print("table load 4 pF less the written pad capacitance of each edge")
    for timing_type in ("", ".enable", ".disable"):
        arc = arcs.arc_named(f"{TRI}.c2p_en.pad{timing_type}" if timing_type else f"{TRI}.c2p.pad")
        assert unseen.external_load(WRITTEN, arc, "rise", 4.0) == pytest.approx(3.84)
        assert unseen.external_load(WRITTEN, arc, "fall", 4.0) == pytest.approx(3.85)


def test_output_only_pad_and_core_pin_take_the_table_load():
    print("Out4mA pad and InOut30mA p2c take the table load itself")
    for name in ("sg13g2_IOPadOut4mA.c2p.pad", "sg13g2_IOPadInOut30mA.pad.p2c"):
        assert unseen.external_load(WRITTEN, arcs.arc_named(name), "rise", 0.5) == 0.5


def test_missing_written_capacitance_fails():
    print("a three-state pad without its written capacitance")
    arc = arcs.arc_named("sg13g2_IOPadInOut30mA.c2p.pad")
    with pytest.raises(unseen.BenchError, match="rise_capacitance"):
        unseen.external_load(WRITTEN, arc, "rise", 4.0)


def test_load_below_the_pad_capacitance_fails():
    print("table load 0.1 pF under a 0.16 pF pad")
    with pytest.raises(unseen.BenchError, match="below"):
        unseen.external_load(WRITTEN, arcs.arc_named(f"{TRI}.c2p.pad"), "rise", 0.1)


# Decks

# Points below the kit's first load index

def test_bracket_inside_and_outside_the_axis():
    axis = [0.001, 0.25, 1.0, 2.0]
    print(f"table points around loads on {axis}")
    assert unseen.bracket(axis, 0.5) == (0.25, 1.0)
    assert unseen.bracket(axis, 0.25) == (0.25, 1.0)
    assert unseen.bracket(axis, 1.5) == (1.0, 2.0)
    assert unseen.bracket(axis, 2.0) == (1.0, 2.0)
    assert unseen.bracket(axis, 0.0005) == (0.001, 0.25)
    assert unseen.bracket(axis, 3.0) == (1.0, 2.0)


def _kit(cell, pin, related, timing_type, loads):
    key = (cell, pin, related, timing_type, "cell_rise")
    return SimpleNamespace(path="kit.lib", tables={key: ([0.02, 2.5], loads, [])})


def test_below_points_of_a_three_state_pad():
    arc = arcs.arc_named(f"{TRI}.c2p.pad")
    slews = [0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5]
    kit_header = _kit(TRI, "pad", "c2p", arc.timing_type, [1.0, 2.0])
    points = {edge: unseen.below_points(WRITTEN, kit_header, arc, edge, slews) for edge in ("rise", "fall")}
    print(f"{TRI} c2p to pad below its first load: {points}")
    assert [point[0] for point in points["rise"]] == [0.02, 0.02, 0.33, 0.33, 2.5, 2.5]
    assert [point[1:] for point in points["rise"][:2]] == [pytest.approx((0.18, 0.02)), pytest.approx((0.3, 0.14))]
    assert [point[1:] for point in points["fall"][:2]] == [pytest.approx((0.17, 0.02)), pytest.approx((0.3, 0.15))]


def test_below_points_of_an_output_pad():
    arc = arcs.arc_named("sg13g2_IOPadOut30mA.c2p.pad")
    kit_header = _kit(arc.cell, "pad", "c2p", arc.timing_type, [2.0, 6.0])
    points = unseen.below_points(WRITTEN, kit_header, arc, "fall", [0.02, 2.5])
    print(f"Out30mA below its first load: {points}")
    assert points == [pytest.approx(point) for point in
                      [(0.02, 0.02, 0.02), (0.02, 0.6, 0.6), (0.02, 0.02, 0.02), (0.02, 0.6, 0.6),
                       (2.5, 0.02, 0.02), (2.5, 0.6, 0.6)]]


def test_below_points_without_the_kit_table_fail():
    print("an arc whose kit table is missing")
    arc = arcs.arc_named("sg13g2_IOPadOut30mA.c2p.pad")
    with pytest.raises(unseen.BenchError, match="no combinational table"):
        unseen.below_points(WRITTEN, _kit(arc.cell, "pad", "c2p_en", arc.timing_type, [2.0]), arc, "rise", [0.02, 2.5])


def test_point_below_the_table_is_compared_as_opensta_reads_it():
    # every corner differs; the point lies below the first load, where OpenSTA carries the first interval on
    arc = arcs.arc_named("sg13g2_IOPadOut30mA.c2p.pad")
    slews, loads = [0.02, 2.5], [2.0, 6.0]
    written = SimpleNamespace(tables={
        (arc.cell, "pad", "c2p", arc.timing_type, "cell_rise"): (slews, loads, [[1.4, 2.0], [2.2, 3.4]]),
        (arc.cell, "pad", "c2p", arc.timing_type, "rise_transition"): (slews, loads, [[0.6, 1.4], [0.9, 1.5]])})
    point = {"arc": arc, "edge": "rise", "slew": 0.02, "load": 0.5, "external": 0.5, "place": "below",
             "used": {"fast"}}
    result = {"delay": 1.2, "transition": 0.33, "recipe": "loose", "method": "default"}
    rows = {row["table"]: row for row in unseen.compare(point, result, written, {"unseen_pct": 5, "unseen_ps": 2})}
    print(f"Out30mA rise at 0.5 pF below a table from 2 pF: {rows}")
    assert rows["cell_rise"]["table_ns"] == pytest.approx(1.4 - 1.5 * 0.6 / 4)
    assert rows["rise_transition"]["table_ns"] == pytest.approx(0.6 - 1.5 * 0.8 / 4)
    assert rows["cell_rise"]["ratio"] == pytest.approx(abs(1.175 - 1.2) / 0.06)
    assert rows["rise_transition"]["ratio"] == pytest.approx(0.03 / 0.0165)


def test_deck_kind_by_arc():
    for arc in arcs.ARCS:
        print(f"{arc.name}: {unseen.deck_kind(arc)}")
        assert unseen.deck_kind(arc) == ("disable" if arc.timing_type == arcs.DISABLE else "delay")


def test_disable_deck_pulls_against_the_released_rail():
    print("disable rise: pad driven low, pulled up, stop below 10 percent of the held current")
    rise = job(f"{TRI}.c2p_en.pad.disable", "rise")["deck"]
    assert "vprobe padload pad 0" in rise
    assert "rpull padload pullrail 1000" in rise
    assert "vpull pullrail 0 3.3" in rise
    assert "vside_c2p c2p 0 0\n" in rise
    assert "vin c2p_en 0 pwl(0 1.2 1e-10 1.2 1.25e-10 0.0)" in rise
    assert "let floor = 0.1 * i(vprobe)[length(time) - 1]" in rise
    assert "when i(vprobe) < $&floor" in rise

    print("disable fall: pad driven high, pulled down")
    fall = job(f"{TRI}.c2p_en.pad.disable", "fall")["deck"]
    assert "vpull pullrail 0 0" in fall
    assert "vside_c2p c2p 0 1.2" in fall
    assert "when i(vprobe) > $&floor" in fall


@pytest.mark.parametrize("arc_name", [f"{TRI}.c2p.pad", f"{TRI}.c2p_en.pad.disable"], ids=["delay", "disable"])
def test_deck_loads_signoff_files_and_reads_each_diode(arc_name):
    print(f"{arc_name}: signoff's header and netlist as they are, no substrate tie, tt read back by device")
    deck = job(arc_name, "rise")["deck"]
    lines = deck.splitlines()
    assert ".include header.spice" in lines and ".include netlist/sg13g2_io.sp" in lines
    assert "sub!" not in deck
    tran = next(index for index, line in enumerate(lines) if line.startswith("tran "))
    for line in models.showmod_lines(DEVICES):
        assert line in lines[:tran]


def test_enable_deck_holds_the_pad_at_its_starting_rail():
    print("enable rise: c2p high, pad held low by 100 kohm")
    deck = job(f"{TRI}.c2p_en.pad.enable", "rise")["deck"]
    assert "rhold pad holdrail 100000" in deck
    assert "vhold holdrail 0 0" in deck
    assert "vside_c2p c2p 0 1.2" in deck
    assert "vin c2p_en 0 pwl(0 0.0 1e-10 0.0 1.25e-10 1.2)" in deck
    assert "vprobe" not in deck

    print("combinational c2p edge: enabled, no hold")
    deck = job(f"{TRI}.c2p.pad", "fall", external=3.85)["deck"]
    assert "vside_c2p_en c2p_en 0 1.2" in deck
    assert "cload pad 0 3.85e-12" in deck
    assert "rhold" not in deck


# Function rule

# A pad current of 3 mA held until 1 ns, then falling linearly to a final share of its held value at 2 ns
def current(final_share, held=3e-3):
    time = np.linspace(0, 2e-9, 201)
    return time, np.where(time < 1e-9, held, held * (1 - (1 - final_share) * (time - 1e-9) / 1e-9))


@pytest.mark.parametrize("held", [3e-3, -3e-3], ids=["pulled up", "pulled down"])
def test_released_pad_just_past_the_lower_share(held):
    print(f"final share 9.9 and 10.1 percent of {held * 1e3:g} mA")
    disable = job(f"{TRI}.c2p_en.pad.disable", "rise" if held > 0 else "fall")
    assert unseen.released(disable, *current(0.099, held))
    assert not unseen.released(disable, *current(0.101, held))


def test_still_driven_pad_is_not_released():
    print("pad current unchanged after the edge")
    time = np.linspace(0, 2e-9, 201)
    assert not unseen.released(job(f"{TRI}.c2p_en.pad.disable", "rise"), time, np.full_like(time, 3e-3))


def test_output_just_past_its_settle_level():
    print("enable rise settles above 95 percent of iovdd, enable fall below 5 percent")
    time = np.linspace(0, 2e-9, 3)
    rise, fall = job(f"{TRI}.c2p_en.pad.enable", "rise"), job(f"{TRI}.c2p_en.pad.enable", "fall")
    assert unseen.settles(rise, time, [0, 1, 3.136])
    assert not unseen.settles(rise, time, [0, 1, 3.134])
    assert unseen.settles(fall, time, [3.3, 1, 0.164])
    assert not unseen.settles(fall, time, [3.3, 1, 0.166])


# Judging a finished run

def write_data(path, time, source, output):
    np.savetxt(path, np.column_stack([time, source, time, output]))


def test_released_run_is_measured(tmp_path):
    print("a release from 3 mA to 9.9 percent")
    disable = job(f"{TRI}.c2p_en.pad.disable", "rise")
    time, values = current(0.099)
    enable = np.interp(time, [0, 0.1e-9, 0.125e-9, 2e-9], [1.2, 1.2, 0, 0])
    write_data(tmp_path / "run.data", time, enable, values)
    result = unseen.judge(disable, tmp_path / "run.data", "")
    print(result)
    assert unseen.outcome(result) == "measured"
    assert result["transition"] == pytest.approx(0.8 / 0.901, rel=1e-3)


def test_still_driven_run_to_its_stop_is_a_mismatch(tmp_path):
    print("pad current unchanged up to the stop time")
    disable = job(f"{TRI}.c2p_en.pad.disable", "rise")
    time = np.linspace(0, disable["stop"], 201)
    write_data(tmp_path / "run.data", time, np.where(time < 0.1e-9, 1.2, 0.0), np.full_like(time, 3e-3))
    result = unseen.judge(disable, tmp_path / "run.data", "")
    print(result)
    assert result["status"] == "ended"
    assert unseen.outcome(result) == "mismatch"


def test_run_cut_short_is_a_failure(tmp_path):
    print("pad current unchanged, run ends at 2 ns with ngspice's abort")
    disable = job(f"{TRI}.c2p_en.pad.disable", "rise")
    time = np.linspace(0, 2e-9, 201)
    write_data(tmp_path / "run.data", time, np.where(time < 0.1e-9, 1.2, 0.0), np.full_like(time, 3e-3))
    result = unseen.judge(disable, tmp_path / "run.data", "simulation(s) aborted")
    assert result["status"] == "aborted"
    assert unseen.outcome(result) == "failure"


@pytest.mark.parametrize("arc_name", [f"{TRI}.c2p_en.pad.enable", f"{TRI}.c2p_en.pad.disable"])
def test_missing_data_file_is_a_failure(tmp_path, arc_name):
    print(f"{arc_name}: no data file")
    result = unseen.judge(job(arc_name, "rise"), tmp_path / "absent.data", "")
    print(result)
    assert result["status"].startswith("no data")
    assert unseen.outcome(result) == "failure"


# signoff's netlist against the store's

def test_signoff_netlist_must_be_the_stores(tmp_path):
    print("signoff's netlist against the store's record: the same text passes, the kit side's or none stops")
    corrected, own = netlist.write(tmp_path, models.CORRECTED), netlist.write(tmp_path, models.KIT)
    bench = {"SIGNOFF_NETLIST": str(corrected)}
    unseen.same_netlist(bench, {"netlist": netlist.identity(corrected)})
    with pytest.raises(unseen.BenchError, match=f"store's {netlist.identity(own)}"):
        unseen.same_netlist(bench, {"netlist": netlist.identity(own)})
    with pytest.raises(unseen.BenchError, match="unrecorded netlist"):
        unseen.same_netlist(bench, {})


@pytest.mark.parametrize("include", ['.include "{path}"', ".include {path}", ".INCLUDE '{path}'"])
def test_signoff_cell_file_that_includes_the_netlist(tmp_path, include):
    print(f"signoff's cell file holding {include.format(path='NETLIST')} alone is read through to the netlist")
    corrected = netlist.write(tmp_path, models.CORRECTED)
    cells = tmp_path / "cells.spice"
    cells.write_text("* The cells of bench unseen\n" + include.format(path=corrected))
    assert unseen.loaded_netlist(cells) == corrected
    unseen.same_netlist({"SIGNOFF_NETLIST": str(cells)}, {"netlist": netlist.identity(corrected)})


def test_signoff_cell_file_with_more_than_the_include(tmp_path):
    print("a cell file that includes the netlist and adds a line of its own is judged as itself, and stops")
    corrected = netlist.write(tmp_path, models.CORRECTED)
    cells = tmp_path / "cells.spice"
    cells.write_text(f'.include "{corrected}"\nvsub2 sub! 0 0\n')
    assert unseen.loaded_netlist(cells) == cells
    with pytest.raises(unseen.BenchError, match="differs from the store's"):
        unseen.same_netlist({"SIGNOFF_NETLIST": str(cells)}, {"netlist": netlist.identity(corrected)})


# A plain ngspice run on signoff's files

def test_one_disable_run(tmp_path, monkeypatch):
    print("TriOut16mA disable rise at 0.02 ns and 0.84 pF by plain ngspice, on the corrected netlist")
    monkeypatch.setenv("PDK", kit.KIT)
    monkeypatch.delenv("SPICE_USERINIT_DIR", raising=False)
    shutil.copy(kit.kit_root() / "libs.tech/ngspice/.spiceinit", tmp_path / ".spiceinit")
    (tmp_path / "kit.spice").write_text("\n".join(models.lines(CORNER) + [".temp 25"]) + "\n")
    bench = dict(settings(), SIGNOFF_HEADER=str(tmp_path / "kit.spice"),
                 SIGNOFF_NETLIST=str(netlist.write(tmp_path, models.CORRECTED)))
    ports = kit.check_cells([TRI], corner_name=CORNER.name)[TRI]

    # list the cell's dantenna diodes, each nested in its own subcircuit
    devices = unseen.dantenna_diodes(bench, CORNER, TRI, ports, tmp_path)
    print(f"{len(devices)} dantenna diodes: {devices}")
    assert devices and all(".d.x" in device for device in devices)
    bench["devices"] = {TRI: devices}

    # run the point, whose log must read tt = 0 on every one of them
    arc = arcs.arc_named(f"{TRI}.c2p_en.pad.disable")
    run = unseen.point_job(bench, CORNER, HEADER, arc, "rise", 0.02, 0.84, ports, tmp_path, "point", "fast", None)
    result = unseen.run_point(run)
    print(result)
    assert result["status"] == "settled"
    assert 0.5 < result["delay"] < 2.0
    assert 0.2 < result["transition"] < 1.5
    log = (tmp_path / f"{run['name']}.log").read_text().splitlines()
    assert set(models.read_back_all(log, devices).values()) == {0.0}
    with pytest.raises(models.ModelError, match=f"{len(devices)} of {len(devices)} dantenna diodes"):
        models.check_side(models.read_back_all(log, devices), models.KIT)
