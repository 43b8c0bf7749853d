"""Diode model correction tests"""

import json
import re
import sys
from pathlib import Path

import pandas as pd
import pytest

from padrate import arcs, characterize, cli, kit, models, store
from conftest import child_report

CORNER = "typ_1p2V_3p3V_25C"
KIT_TEXT = (models.kit_folder() / "diodes.lib").read_text()
DAREA = next(line for line in KIT_TEXT.splitlines() if line.lower().startswith(".model darea"))


# The rule that edits the diode file

def test_kit_file_corrected_on_its_two_cards():
    print("the kit's diodes.lib: darea and dperim to tt = 0, every other line as it was")
    corrected = models.correct(KIT_TEXT)
    before, after = KIT_TEXT.splitlines(), corrected.splitlines()
    changed = [(old, new) for old, new in zip(before, after) if old != new]
    assert len(before) == len(after)
    assert sorted(new.split()[1].lower() for _, new in changed) == ["darea", "dperim"]
    for old, new in changed:
        assert "tt=7.009E-007" in old
        assert re.search(r"\btt=0\)", new)
        assert new.replace("tt=0", "tt=7.009E-007") == old
    assert "tt=1E-012" in corrected


def test_file_without_the_cards_fails():
    print("a diode file with neither card")
    text = "\n".join(line for line in KIT_TEXT.splitlines() if not line.lower().startswith((".model darea",
                                                                                           ".model dperim")))
    with pytest.raises(models.ModelError, match="no such card"):
        models.correct(text)


def test_file_with_one_card_fails():
    print("a diode file with darea alone")
    text = "\n".join(line for line in KIT_TEXT.splitlines() if not line.lower().startswith(".model dperim"))
    with pytest.raises(models.ModelError, match="darea"):
        models.correct(text)


def test_third_match_fails():
    print("a diode file with a second darea card")
    with pytest.raises(models.ModelError, match="found: .*darea.*darea"):
        models.correct(KIT_TEXT + "\n" + DAREA.replace("tt=7.009E-007", "tt=1e-9") + "\n")


@pytest.mark.parametrize("garbled", ["tt=seven", "tt=7.009E-007 tt=1e-9", ""])
def test_garbled_card_fails(garbled):
    print(f"darea with '{garbled}' in place of its tt")
    text = KIT_TEXT.replace(DAREA, DAREA.replace("tt=7.009E-007", garbled))
    with pytest.raises(models.ModelError, match="darea"):
        models.correct(text)


def test_sections_file_includes_by_absolute_path(tmp_path):
    print("the corrected cornerDIO.lib names every included file by absolute path")
    folder = models.corrected_folder(tmp_path)
    text = (folder / "cornerDIO.lib").read_text()
    includes = re.findall(r'^\s*\.include\s+"([^"]+)"', text, flags=re.MULTILINE | re.IGNORECASE)
    assert includes
    assert all(Path(path).is_absolute() and Path(path).is_file() for path in includes)
    assert {path for path in includes if path.endswith("diodes.lib")} == {str(folder / "diodes.lib")}
    assert "tt=0)" in (folder / "diodes.lib").read_text()


# Decks and headers

@pytest.mark.parametrize("name", list(kit.CORNERS))
def test_deck_of_each_corner_loads_the_corrected_file(name, tmp_path):
    print(f"{name}: a delay deck loads the corrected diode section, and with the kit option the kit's")
    corner = kit.corner(name)
    arc = arcs.arc_named("sg13g2_IOPadOut4mA.c2p.pad")
    ports = kit.check_cells([arc.cell], corner_name=CORNER)[arc.cell]
    section = "dio_tt" if corner.process == "tt" else f"dio_{corner.process}"
    corrected = characterize.render_timing(arc, corner, ports, models.lines(corner, models.CORRECTED, tmp_path))
    own = characterize.render_timing(arc, corner, ports, models.lines(corner, models.KIT))
    assert f".lib {tmp_path.resolve()}/models/cornerDIO.lib {section}" in corrected
    assert f"{models.kit_folder()}/cornerDIO.lib" not in corrected
    assert f".lib {models.kit_folder()}/cornerDIO.lib {section}" in own
    assert str(tmp_path) not in own
    assert re.search(r"^\* diode models: .*tt = 0", corrected, flags=re.MULTILINE)
    assert re.search(r"^\* diode models: .*the kit's own", own, flags=re.MULTILINE)


def test_header_diode_section_replaced(tmp_path):
    print("signoff's header: its one cornerDIO.lib line replaced, none or two refused")
    corner = kit.corner(CORNER)
    header = "\n".join(models.lines(corner, models.KIT)[1:] + [".temp 25"])
    replaced = models.replace_diodes(header, corner, models.CORRECTED, tmp_path)
    assert f"{models.kit_folder()}/cornerDIO.lib" not in replaced
    assert f".lib {tmp_path.resolve()}/models/cornerDIO.lib dio_tt" in replaced
    assert replaced.count("\n") == header.count("\n")
    with pytest.raises(models.ModelError, match="found 0"):
        models.replace_diodes(".temp 25\n", corner, models.CORRECTED, tmp_path)
    doubled = header + "\n" + f".lib {models.kit_folder()}/cornerDIO.lib dio_tt"
    with pytest.raises(models.ModelError, match="found 2"):
        models.replace_diodes(doubled, corner, models.CORRECTED, tmp_path)


# Reading tt back

SHOWMOD = [" Diode models (Junction Diode model)", "      model                 darea", "",
           "         tt             7.009e-07", "", " Diode models (Junction Diode model)",
           "      model                dperim", "", "         tt                     0"]


def test_read_back_both_orders():
    print("showmod's tt of darea and dperim, in either order")
    values = models.read_back(SHOWMOD)
    assert values == {"darea": 7.009e-7, "dperim": 0.0}
    swapped = SHOWMOD[5:] + [""] + SHOWMOD[:5]
    assert models.read_back(swapped) == values


def test_check_side():
    print("a side holds only where both models read its tt")
    with pytest.raises(models.ModelError, match="darea reads tt = 7.009e-07"):
        models.check_side({"darea": 7.009e-7, "dperim": 0.0}, models.CORRECTED)
    with pytest.raises(models.ModelError, match="dperim reads tt = 0"):
        models.check_side({"darea": 7.009e-7, "dperim": 0.0}, models.KIT)
    assert models.check_side({"darea": 0.0, "dperim": 0.0}, models.CORRECTED)
    assert models.check_side({"darea": 7.009e-7, "dperim": 7.009e-7}, models.KIT)
    with pytest.raises(models.ModelError, match="no tt of dperim"):
        models.check_side({"darea": 0.0}, models.CORRECTED)
    with pytest.raises(models.ModelError, match="no number"):
        models.read_back(SHOWMOD[:3] + ["         tt             garbled"])


# Sessions, each in a child process

def _decks(folder):
    corner = kit.corner(CORNER)
    body = ["x1 0 a dantenna l=0.64u w=0.48u", "v1 a 0 -1", ".end"]
    corrected = models.lines(corner, models.CORRECTED, folder)
    own = models.lines(corner, models.KIT)
    appended = own + [f".lib {models.diode_file(models.CORRECTED, folder)} dio_tt"]
    return {"corrected": ["* corrected"] + corrected + body, "kit": ["* kit"] + own + body,
            "appended": ["* appended"] + appended + body}


def _sessions(folder):
    from padrate import ngspice
    report = {}
    session = ngspice.Session(folder / "session")
    for side, deck in (("corrected", "corrected"), ("kit", "kit"), ("corrected", "appended")):
        session.diodes = side
        try:
            session.load(deck, "\n".join(_decks(folder)[deck]) + "\n")
            report[f"{side} {deck}"] = session.diode_transit_times()
        except models.ModelError as error:
            report[f"{side} {deck}"] = str(error)
    return report


def test_each_side_reads_its_own_transit_time(tmp_path):
    print("sessions read tt back: the corrected copy, the kit's, and a corrected copy added after the kit's")
    report = child_report(__file__, tmp_path)
    print(report)
    assert report["corrected corrected"] == {"darea": 0.0, "dperim": 0.0}
    assert report["kit kit"] == {"darea": 7.009e-7, "dperim": 7.009e-7}
    assert "darea reads tt = 7.009e-07" in report["corrected appended"]


# The store

def _store(root, timing_sides=("corrected",), summary_side="corrected"):
    folder = store.folder(root, CORNER)
    folder.mkdir(parents=True)
    timing = pd.DataFrame({"arc": ["sg13g2_IOPadOut4mA.c2p.pad"] * len(timing_sides), "diodes": list(timing_sides)})
    store.write_table(timing, folder / "timing.parquet")
    store.write_table(pd.DataFrame({"cell": ["sg13g2_IOPadIn"], "diodes": ["corrected"]}),
                      folder / "capacitance.parquet")
    summary = {"corner": CORNER, "sample": True, "grids": {}, "failed": {}, "offsets": {}}
    if summary_side:
        summary["diodes"] = summary_side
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
    assert str(folder / "timing.parquet") in line and "both" in line


def test_store_of_the_other_side_stops_write(tmp_path, capsys):
    print("kit points in a build of the corrected models")
    folder = _store(tmp_path, timing_sides=("kit",))
    assert str(folder / "timing.parquet") in _write(tmp_path, capsys)


@pytest.mark.parametrize("name", ["timing.parquet", "capacitance.parquet", "grids.json"])
def test_truncated_store_file_stops_write(name, tmp_path, capsys):
    print(f"a store whose {name} is cut short")
    folder = _store(tmp_path)
    path = folder / name
    path.write_bytes(path.read_bytes()[: len(path.read_bytes()) // 2])
    assert str(path) in _write(tmp_path, capsys)


def test_unknown_side_fails(tmp_path):
    print("diode models of an unknown side")
    with pytest.raises(models.ModelError, match="no diode models named nokit"):
        models.lines(kit.corner(CORNER), "nokit", tmp_path)


if __name__ == "__main__":
    print(json.dumps(_sessions(Path(sys.argv[1]).resolve())))
