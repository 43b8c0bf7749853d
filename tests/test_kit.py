"""Process kit access tests"""

from pathlib import Path

import pytest

from padrate import kit

CASES = Path(__file__).parent / "cases"
TYPICAL = "typ_1p2V_3p3V_25C"


def test_release_cells_check_out():
    ports = kit.check_cells(kit.RELEASE_CELLS)
    assert list(ports) == kit.RELEASE_CELLS
    assert ports["sg13g2_IOPadOut4mA"] == ["vss", "vdd", "iovss", "iovdd", "c2p", "pad"]
    assert ports["sg13g2_IOPadInOut30mA"][4:] == ["p2c", "c2p", "c2p_en", "pad"]


def test_typical_header():
    header = kit.read_header(TYPICAL)
    assert header.library_name == "sg13g2_io_typ_1p2V_3p3V_25C"
    assert header.input_threshold_pct_rise == header.output_threshold_pct_fall == 50
    assert (header.slew_lower_threshold_pct_rise, header.slew_upper_threshold_pct_fall) == (10, 90)
    assert header.default_max_transition == 1.2
    assert header.capacitive_load_unit == (1, "pf")
    assert header.voltage_map["vdd"] == 1.2
    assert header.voltage_map["iovdd"] == 3.3
    assert header.pins[("sg13g2_IOPadIn", "pad")]["max_transition"] == 3.5
    assert header.pins[("sg13g2_IOPadOut4mA", "c2p")]["max_transition"] == 2.5

    key = ("sg13g2_IOPadOut4mA", "pad", "c2p", "combinational", "cell_rise")
    index_1, index_2, values = header.tables[key]
    assert index_2[:3] == [1, 2, 3]
    assert len(values) == len(index_1) and len(values[0]) == len(index_2)


@pytest.mark.parametrize("name", list(kit.CORNERS))
def test_corner_matches_header(name):
    header, corner = kit.read_header(name), kit.corner(name)
    assert header.voltage_map["vdd"] == corner.vdd
    assert header.voltage_map["iovdd"] == corner.iovdd
    assert header.nom_temperature == corner.temp


def test_header_is_cached():
    assert kit.read_header(TYPICAL) is kit.read_header(TYPICAL)


def test_missing_cell():
    with pytest.raises(kit.KitError, match=r"sg13g2_IOPadMadeUp.*sg13g2_io\.spi"):
        kit.check_cells(["sg13g2_IOPadIn", "sg13g2_IOPadMadeUp"])


def test_missing_kit():
    with pytest.raises(kit.KitError, match="nokit"):
        kit.check_cells(kit.RELEASE_CELLS, kit="nokit")


def test_unset_pdk_root(monkeypatch):
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(kit.KitError, match="PDK_ROOT"):
        kit.kit_root()


def test_unknown_corner():
    with pytest.raises(kit.KitError, match="unknown corner typ_9V_25C.*typ_1p2V_3p3V_25C"):
        kit.read_header("typ_9V_25C")


def test_garbled_header():
    with pytest.raises(kit.KitError, match=r"sg13g2_io_garbled\.lib.*line 28"):
        kit.read_header(TYPICAL, path=CASES / "sg13g2_io_garbled.lib")


def test_missing_threshold(tmp_path):
    lines = kit.liberty_path(TYPICAL).read_text().splitlines(keepends=True)
    path = tmp_path / "sg13g2_io_no_slew_upper.lib"
    path.write_text("".join(line for line in lines if "slew_upper_threshold_pct_rise" not in line))
    with pytest.raises(kit.KitError, match=r"no_slew_upper\.lib.*slew_upper_threshold_pct_rise"):
        kit.read_header(TYPICAL, path=path)


def test_port_mismatch(tmp_path, monkeypatch):
    folder = tmp_path / kit.KIT / "libs.ref" / "sg13g2_io"
    for source in (kit.liberty_path(TYPICAL), kit.verilog_path(), kit.netlist_path()):
        target = folder / source.parent.name / source.name
        target.parent.mkdir(parents=True)
        target.write_text(source.read_text())

    # Rename one pad port in the netlist copy
    netlist = folder / "spice" / "sg13g2_io.spi"
    text = netlist.read_text()
    old = "sg13g2_IOPadOut4mA vss vdd iovss iovdd c2p pad"
    assert old in text
    netlist.write_text(text.replace(old, old[:-3] + "io"))

    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(kit.KitError, match="sg13g2_IOPadOut4mA ports differ"):
        kit.check_cells(["sg13g2_IOPadOut4mA"])
