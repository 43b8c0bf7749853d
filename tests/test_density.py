"""Kit current density limit tests"""

import re
import shutil

import pytest

from padrate import density
from padrate.kit import KitError

SPEC = "SG13G2 Process Specification"


@pytest.fixture(scope="module")
def text():
    return density._pdftotext(density.find_document())


@pytest.fixture(scope="module")
def limits(text):
    return density.parse(text)


def replace_row(text, name, new_line):
    lines = text.splitlines()
    found = [number for number, line in enumerate(lines) if name in line.split()[1:2]]
    assert len(found) == 1, f"{name} is not one row of the document"
    lines[found[0]] = new_line
    return "\n".join(lines)


def replace_line(text, old, new):
    lines = text.splitlines()
    found = [number for number, line in enumerate(lines) if line.strip() == old]
    assert len(found) == 1, f"{old!r} is not one line of the document"
    lines[found[0]] = new
    return "\n".join(lines)


# Real document

def test_real_document(limits):
    assert (limits.title, limits.revision, limits.years, limits.temperature_c) == (SPEC, "1.2", 11, 105)
    assert limits.layers == density.LAYERS
    assert len(limits.rows) == 19

    rows = {row.name: row for row in limits.rows}
    assert (rows["IMAXM1"].value, rows["IMAXM1"].unit, rows["IMAXM1"].width_min, rows["IMAXM1"].width_max) == (
        0.36, "mA", 0.16, 0.36)
    assert (rows["JMAXM1"].value, rows["JMAXM1"].unit, rows["JMAXM1"].width_min, rows["JMAXM1"].width_max) == (
        1, "mA/um", 0.36, None)
    for layer in range(2, 6):
        narrow, wide = rows[f"IMAXM{layer}"], rows[f"JMAXM{layer}"]
        assert (narrow.layer, narrow.value, narrow.width_min, narrow.width_max) == (f"Metal{layer}", 0.6, 0.2, 0.3)
        assert (wide.layer, wide.value, wide.unit, wide.width_min) == (f"Metal{layer}", 2, "mA/um", 0.3)
    assert (rows["JMAXM6"].layer, rows["JMAXM6"].value, rows["JMAXM6"].width_min) == ("TopMetal1", 15, None)
    assert (rows["JMAXM7"].layer, rows["JMAXM7"].value, rows["JMAXM7"].width_min) == ("TopMetal2", 16, None)

    cuts = {layer: limits.cut_limit_ma(layer) for layer in density.CUTS}
    assert cuts == {"Contact": 0.3, "Via1": 0.4, "Via2": 0.4, "Via3": 0.4, "Via4": 0.4, "TopVia1": 1.4, "TopVia2": 10}
    assert {row.unit for row in limits.rows if row.layer in density.CUTS} == {"mA/cut"}
    assert rows["JMAXM2"].citation == f"{SPEC} Rev. 1.2, section 2.15 Maximum Current Densities, JMAXM2"


def test_table_lists_every_row(limits):
    table = density.table(limits)
    assert "11 years at 105 C" in table
    assert all(f"| {row.name} |" in table for row in limits.rows)


# Width rule

@pytest.mark.parametrize("layer, width, current, name", [
    ("Metal1", 0.16, 0.36, "IMAXM1"),
    ("Metal1", 0.36, 0.36, "IMAXM1"),
    ("Metal1", 0.361, 0.361, "JMAXM1"),
    ("Metal2", 0.2, 0.6, "IMAXM2"),
    ("Metal2", 0.3, 0.6, "IMAXM2"),
    ("Metal2", 0.301, 0.602, "JMAXM2"),
    ("Metal5", 0.301, 0.602, "JMAXM5"),
    ("TopMetal1", 0.01, 0.15, "JMAXM6"),
    ("TopMetal2", 3, 48, "JMAXM7"),
])
def test_line_limit(limits, layer, width, current, name):
    assert limits.line_limit_ma(layer, width) == pytest.approx(current)
    assert limits.line_rule(layer, width).name == name


def test_every_width_boundary(limits):
    # each narrow-line row: refused just below its range, flat inside it, density just past it
    narrow_rows = [row for row in limits.rows if row.narrow]
    assert [row.layer for row in narrow_rows] == ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
    for row in narrow_rows:
        density_row = next(other for other in limits.rows if other.layer == row.layer and not other.narrow)
        print(f"{row.layer}: {row.name} {row.width_min:g} to {row.width_max:g} um, then {density_row.name}")
        with pytest.raises(density.DensityError, match="below"):
            limits.line_limit_ma(row.layer, row.width_min - 0.001)
        assert limits.line_rule(row.layer, row.width_min) is row
        assert limits.line_rule(row.layer, row.width_max) is row
        assert limits.line_rule(row.layer, row.width_max + 0.001) is density_row
        assert limits.line_limit_ma(row.layer, row.width_max + 0.001) == pytest.approx(
            density_row.value * (row.width_max + 0.001))


@pytest.mark.parametrize("layer, width, message", [
    ("Metal1", 0.159, "below 0.16 um.*IMAXM1"),
    ("Metal2", 0.199, "below 0.2 um.*IMAXM2"),
    ("TopMetal2", 0, "not positive"),
    ("Metal3", -1, "not positive"),
    ("Via1", 1, "cut layer"),
    ("Metal9", 1, "no current limit for layer Metal9"),
])
def test_line_limit_refused(limits, layer, width, message):
    with pytest.raises(density.DensityError, match=message):
        limits.line_limit_ma(layer, width)


def test_cut_limit_of_metal_refused(limits):
    with pytest.raises(density.DensityError, match="TopMetal1 is a metal layer"):
        limits.cut_limit_ma("TopMetal1")


# Damaged copies

def test_garbled_row(text):
    line = "Metal2                 JMAXM2         mA/µm                 two     A.v   w > 0.3 µm"
    with pytest.raises(density.DensityError, match=re.escape(f"not a current limit row: '{line}'")):
        density.parse(replace_row(text, "JMAXM2", line))


def test_stray_line(text):
    with pytest.raises(density.DensityError, match="Via3 see note"):
        density.parse(replace_row(text, "JMAXVIA3", "Via3 see note"))


def test_unknown_width_condition(text):
    line = "Metal3                 JMAXM3         mA/µm                   2     A.v   w >= 0.3 µm"
    with pytest.raises(density.DensityError, match="unknown width condition"):
        density.parse(replace_row(text, "JMAXM3", line))


def test_missing_section(text):
    with pytest.raises(density.DensityError, match="section 2.15 Maximum Current Densities is missing"):
        density.parse(replace_line(text, "2.15 Maximum Current Densities", ""))


def test_missing_conditions(text):
    with pytest.raises(density.DensityError, match="conditions line"):
        density.parse(replace_line(text, "(11 years @105°C)", ""))


def test_missing_revision(text):
    with pytest.raises(density.DensityError, match="revision"):
        density.parse(text.replace(f"{SPEC} Rev. 1.2", f"{SPEC}"))


def test_missing_layer(text):
    with pytest.raises(density.DensityError, match="no limit for TopVia2"):
        density.parse(replace_row(text, "JMAXTVIA2", ""))


def test_repeated_layer(text):
    line = "Via2                   JMAXVIA1       mA/Via                 0.4    A.v"
    with pytest.raises(density.DensityError, match="Via2 twice"):
        density.parse(replace_row(text, "JMAXVIA1", line))


def test_ranges_do_not_meet(text):
    line = "Metal4                 JMAXM4         mA/µm                   2     A.v   w > 0.35 µm"
    with pytest.raises(density.DensityError, match="Metal4 rows do not meet"):
        density.parse(replace_row(text, "JMAXM4", line))


# Kit document

def test_no_document(tmp_path, monkeypatch):
    (tmp_path / "nokit" / "libs.doc").mkdir(parents=True)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(density.DensityError, match=r"no PDF under .*nokit/libs\.doc.*searched: none"):
        density.read("nokit")


def test_two_documents(tmp_path, monkeypatch):
    found = density.find_document()
    for folder in ("one", "two"):
        (tmp_path / "nokit" / "libs.doc" / folder).mkdir(parents=True)
        shutil.copy(found, tmp_path / "nokit" / "libs.doc" / folder)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(density.DensityError, match="2 PDFs under"):
        density.read("nokit")


def test_missing_kit():
    with pytest.raises(KitError, match="nokit"):
        density.read("nokit")


def test_missing_pdftotext(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(density.DensityError, match="pdftotext is not on PATH"):
        density.read()
