"""Diode side and store tests"""

import json

import pandas as pd
import pytest

from padrate import cli, kit, models, store

CORNER = "typ_1p2V_3p3V_25C"


# The store

NETLIST = "sg13g2_io.sp@0123456789ab"


def _store(root, timing_sides=("corrected",), summary_side="corrected", timing_netlists=(NETLIST,),
           summary_netlist=NETLIST):
    folder = store.folder(root, CORNER)
    folder.mkdir(parents=True)
    timing = pd.DataFrame({"arc": ["sg13g2_IOPadOut4mA.c2p.pad"] * len(timing_sides), "diodes": list(timing_sides),
                           "netlist": (list(timing_netlists) * len(timing_sides))[:len(timing_sides)]})
    store.write_table(timing, folder / "timing.parquet")
    store.write_table(pd.DataFrame({"cell": ["sg13g2_IOPadIn"], "diodes": ["corrected"], "netlist": [NETLIST]}),
                      folder / "capacitance.parquet")
    store.write_table(pd.DataFrame({"vector": ["sg13g2_IOPadOut4mA.01c2p"], "diodes": ["corrected"],
                                    "netlist": [NETLIST]}), folder / "em.parquet")
    summary = {"corner": CORNER, "sample": True, "grids": {}, "failed": {}, "offsets": {}}
    if summary_side:
        summary["diodes"] = summary_side
    if summary_netlist:
        summary["netlist"] = summary_netlist
    (folder / "grids.json").write_text(json.dumps(summary))
    return folder


def _write(root, capsys):
    assert cli.main(["write", "--root", str(root)]) == 1
    lines = capsys.readouterr().err.strip().splitlines()
    print(lines)
    assert len(lines) == 1
    return lines[0]


def test_store_without_the_diode_field_stops_write(tmp_path, capsys):
    print("a store whose timing points lack the diode field")
    folder = _store(tmp_path)
    store.write_table(pd.DataFrame({"arc": ["sg13g2_IOPadOut4mA.c2p.pad"]}), folder / "timing.parquet")
    assert str(folder / "timing.parquet") in _write(tmp_path, capsys)


def test_store_without_its_summary_side_stops_write(tmp_path, capsys):
    print("a store whose summary records no diode models")
    folder = _store(tmp_path, summary_side=None)
    assert str(folder / "grids.json") in _write(tmp_path, capsys)


def test_store_of_both_sides_stops_write(tmp_path, capsys):
    print("a store whose timing points hold both diode models")
    folder = _store(tmp_path, timing_sides=("corrected", "kit"))
    line = _write(tmp_path, capsys)
    assert str(folder / "timing.parquet") in line and "2 kinds of diode models" in line


def test_store_of_the_other_side_stops_write(tmp_path, capsys):
    print("kit points in a build of the corrected models")
    folder = _store(tmp_path, timing_sides=("kit",))
    assert str(folder / "timing.parquet") in _write(tmp_path, capsys)


@pytest.mark.parametrize("name", ["timing.parquet", "capacitance.parquet", "grids.json", "em.parquet"])
def test_truncated_store_file_stops_write(name, tmp_path, capsys):
    print(f"a store whose {name} is cut short")
    folder = _store(tmp_path)
    path = folder / name
    path.write_bytes(path.read_bytes()[: len(path.read_bytes()) // 2])
    assert str(path) in _write(tmp_path, capsys)


def test_store_without_the_netlist_field_stops_write(tmp_path, capsys):
    print("a store whose timing points lack the netlist field")
    folder = _store(tmp_path)
    store.write_table(pd.DataFrame({"arc": ["sg13g2_IOPadOut4mA.c2p.pad"], "diodes": ["corrected"]}),
                      folder / "timing.parquet")
    line = _write(tmp_path, capsys)
    assert str(folder / "timing.parquet") in line and "no netlist" in line


def test_store_without_its_event_table_stops_write(tmp_path, capsys):
    print("a store whose em.parquet is missing")
    folder = _store(tmp_path)
    (folder / "em.parquet").unlink()
    assert str(folder / "em.parquet") in _write(tmp_path, capsys)


def test_store_without_its_summary_netlist_stops_write(tmp_path, capsys):
    print("a store whose summary records no netlist")
    folder = _store(tmp_path, summary_netlist=None)
    assert str(folder / "grids.json") in _write(tmp_path, capsys)


@pytest.mark.parametrize("netlists", [(NETLIST, "sg13g2_io.sp@ba9876543210"), ("sg13g2_io.sp@ba9876543210", NETLIST)],
                         ids=["store-first", "other-first"])
def test_store_of_two_netlists_stops_write(tmp_path, capsys, netlists):
    print(f"a store whose timing points hold two netlists, {netlists[0]} first")
    folder = _store(tmp_path, timing_sides=("corrected", "corrected"), timing_netlists=netlists)
    line = _write(tmp_path, capsys)
    assert str(folder / "timing.parquet") in line and "2 kinds of netlist" in line


def test_store_of_another_netlist_stops_write(tmp_path, capsys):
    print("points of one netlist in a build that records another")
    folder = _store(tmp_path, timing_netlists=("sg13g2_io_kit.sp@ba9876543210",))
    line = _write(tmp_path, capsys)
    assert str(folder / "timing.parquet") in line and "sg13g2_io_kit.sp@ba9876543210" in line


def test_store_netlist_other_than_the_written_one_stops_write(tmp_path, capsys):
    print("a store whose points agree on a netlist that the kit's files no longer give")
    _store(tmp_path)
    line = _write(tmp_path, capsys)
    assert "sg13g2_io.sp@0123456789ab" in line and "simulate it again" in line


def test_model_lines_are_the_kits():
    print("every corner loads the kit's model sections unchanged, its diode section among them")
    for name in kit.CORNERS:
        corner = kit.corner(name)
        lines = models.lines(corner)
        assert all(str(models.kit_folder()) in line for line in lines)
        assert f".lib {models.kit_folder()}/cornerDIO.lib {models.diode_section(corner)}" in lines
