"""Electromigration limits: Black's factor, cut limits and the pad layouts"""

import math

import klayout.db as db
import pytest

from padrate import density, layout, limits
from padrate.layout import Cut, LayoutError
from padrate.limits import Limit, LimitError

EM = {"temperature": {"reference_c": 105, "activation_energy_ev": 0.9, "current_exponent": 2,
                      "model_range_c": [-40, 125]},
      "axes": {"temperature_c": [-40, 0, 25, 85, 105, 125, 150]}}


@pytest.fixture(scope="module")
def densities():
    return density.read()


@pytest.fixture(scope="module")
def kit_layout():
    return layout.read()


@pytest.fixture(scope="module")
def out30(kit_layout):
    return layout.PadLayout(kit_layout, "sg13g2_IOPadOut30mA")


# Black's factor

def test_factor_at_125_c_against_a_hand_calculation():
    # 0.9 eV / (2 x 8.617e-5 eV/K) x (1/398.15 - 1/378.15) = 5222 x -1.3284e-4 = -0.6937, so exp gives 0.4997
    assert limits.black_factor(125, EM) == pytest.approx(0.4997, rel=0.01)
    assert limits.black_factor(25, EM) == pytest.approx(40.66, rel=0.01)
    assert limits.black_factor(105, EM) == 1.0


def test_limit_falls_with_temperature_in_either_order():
    rising = limits.scaled(9.76, [25, 125], EM)
    falling = limits.scaled(9.76, [125, 25], EM)
    assert rising[0] == falling[1] and rising[0] > rising[1]


def test_limit_that_rises_with_temperature_fails():
    reversed_em = {**EM, "temperature": {**EM["temperature"], "activation_energy_ev": -0.9}}
    with pytest.raises(LimitError, match="does not fall"):
        limits.scaled(9.76, [25, 125], reversed_em)
    with pytest.raises(LimitError, match="does not fall"):
        limits.scaled(9.76, [125, 25], reversed_em)


def test_repeated_temperature_and_bad_exponent_fail():
    with pytest.raises(LimitError):
        limits.scaled(1.0, [25, 25], EM)
    with pytest.raises(LimitError, match="exponent"):
        limits.black_factor(25, {"temperature": {**EM["temperature"], "current_exponent": 0}})


# Cut limits

def test_line_cut_adds_each_strap_by_its_own_width_rule(densities):
    # a 0.25 um Metal2 strap is narrow (0.6 mA flat) and a 0.61 um one wide (2 mA/um x 0.61)
    cut = Cut("pad", "Metal2", "line", widths=(("Metal2", 0.25), ("Metal2", 0.61)))
    limit, rule = limits.cut_limit(cut, densities)
    assert limit == pytest.approx(0.6 + 1.22)
    assert rule == "IMAXM2, JMAXM2"


def test_via_cut_counts_times_per_cut_limit(densities):
    limit, rule = limits.cut_limit(Cut("pad", "TopVia1", "strip", count=35), densities)
    assert limit == pytest.approx(49.0) and rule == "JMAXTVIA1"


def test_cut_that_crosses_nothing_fails(densities):
    with pytest.raises(LimitError):
        limits.cut_limit(Cut("pad", "Metal2", "line"), densities)


def test_binding_cut_is_the_least_in_either_order():
    low = Limit("cell", "charge", Cut("pad", "Metal2", "a", widths=(("Metal2", 4.88),)), 9.76, "JMAXM2")
    high = Limit("cell", "charge", Cut("pad", "Via3", "b", count=70), 28.0, "JMAXVIA3")
    assert limits.binding([low, high]) is low
    assert limits.binding([high, low]) is low
    with pytest.raises(LimitError):
        limits.binding([])


# Layout of the 30 mA pad

def test_out30_pad_net_counts(out30):
    pad = out30.pad_net()
    assert out30.shapes(pad, "Contact").count() == 1380
    assert out30.device_contacts(pad, "n").count() == 104
    assert out30.device_contacts(pad, "p").count() == 304
    counts = {name: out30.shapes(pad, name).count() for name in layout.VIAS}
    assert counts == {"Via1": 752, "Via2": 858, "Via3": 70, "Via4": 70, "TopVia1": 35, "TopVia2": 35}


def test_out30_iovdd_is_two_nets_and_the_clamp_rail_is_found_by_its_transistors(out30):
    assert len(out30.nets_named("iovdd")) == 2
    clamp = out30.driver_nets("PMOS")
    assert len(clamp) == 1 and clamp[0] in out30.nets_named("iovdd")
    assert out30.device_contacts(clamp[0], "p").count() == 304


def test_out30_paths_bind_at_the_metal2_straps(out30, densities):
    found, _ = limits.path_limits(out30, densities)
    for path in ("charge", "discharge", "short_circuit_rise", "short_circuit_fall"):
        print(path, found[path].cut.where, found[path].limit_ma)
        assert found[path].cut.layer == "Metal2"
        assert found[path].cut.width == pytest.approx(8 * 0.61)
        assert found[path].limit_ma == pytest.approx(9.76)


def test_via_count_by_region_query_equals_extraction(kit_layout, out30, densities):
    _, cuts = limits.path_limits(out30, densities)
    check = limits.checks(kit_layout, {limits.CHECK_CELL: out30}, {limits.CHECK_CELL: cuts})
    print(check)
    assert check["extracted"] == check["routed"] == check["queried"] == 70
    assert check["gds_widths"] == check["lef_widths"]


def test_via_counts_that_disagree_fail(kit_layout, out30, densities, monkeypatch):
    _, cuts = limits.path_limits(out30, densities)
    monkeypatch.setattr(limits, "region_count", lambda *arguments: 69)
    with pytest.raises(LayoutError, match="69 by a region query"):
        limits.checks(kit_layout, {limits.CHECK_CELL: out30}, {limits.CHECK_CELL: cuts})


# Small drawn layouts

def _drawn(shapes, labels=()):
    drawn = db.Layout()
    drawn.dbu = 0.001
    cell = drawn.create_cell("pad_cell")
    for (number, datatype), box in shapes:
        cell.shapes(drawn.layer(number, datatype)).insert(db.DBox(*box))
    for (number, datatype), text, point in labels:
        cell.shapes(drawn.layer(number, datatype)).insert(db.DText(text, db.DTrans(db.DVector(*point))))
    return drawn


METAL2, METAL2_PIN, METAL2_LABEL = (10, 0), (10, 2), (10, 25)


def test_pin_shape_without_a_label_fails():
    drawn = _drawn([(METAL2, (5, 0, 75, 3)), (METAL2_PIN, (5, 0, 75, 3))])
    with pytest.raises(LayoutError, match="holds labels none"):
        layout.PadLayout(drawn, "pad_cell")


def test_missing_cell_and_missing_gds_fail(monkeypatch, tmp_path):
    with pytest.raises(LayoutError, match="no cell"):
        layout.PadLayout(_drawn([]), "nocell")
    (tmp_path / "nokit").mkdir()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(LayoutError, match="missing"):
        layout.gds_path("nokit")


@pytest.mark.parametrize("narrow_low", [True, False])
def test_narrowest_line_is_found_in_either_order(narrow_low):
    # a strip with one strap that narrows from 1.0 to 0.4 um, below or above its middle
    low_width, high_width = (0.4, 1.0) if narrow_low else (1.0, 0.4)
    drawn = _drawn([(METAL2, (5, 0, 75, 3)), (METAL2, (40, 3, 40 + low_width, 20)),
                    (METAL2, (40, 20, 40 + high_width, 40)), (METAL2_PIN, (5, 0, 75, 3))],
                   [(METAL2_LABEL, "pad", (40, 1.5))])
    pad = layout.PadLayout(drawn, "pad_cell")
    net = pad.pad_net()
    y, widths = pad.narrowest_line({"Metal2": pad.shapes(net, "Metal2").merged()}, 3, 40)
    assert widths == [("Metal2", pytest.approx(0.4))]
    assert (y < 20) == narrow_low


def test_lef_with_a_garbled_rectangle_fails(monkeypatch, tmp_path):
    folder = tmp_path / "nokit" / "libs.ref" / "sg13g2_io" / "lef"
    folder.mkdir(parents=True)
    (folder / "sg13g2_io.lef").write_text("MACRO cell\n  PIN pad\n    PORT\n      LAYER Metal2 ;\n"
                                          "        RECT 5.000 0.000 seventy 3.000 ;\n    END\n  END pad\nEND cell\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(LayoutError, match="unreadable line RECT"):
        limits.lef_pins("cell", "nokit")
    with pytest.raises(LayoutError, match="no macro"):
        limits.lef_pins("other", "nokit")


def test_report_names_every_path_and_its_citation(densities, kit_layout, out30):
    found, cuts = limits.path_limits(out30, densities)
    text = limits.report(densities, {out30.name: found}, {out30.name: cuts}, None, EM)
    for path in found:
        assert f"| {out30.name} | {path} |" in text
    assert "SG13G2 Process Specification Rev. 1.2, section 2.15 Maximum Current Densities, JMAXM2" in text
    assert "| 150 (extrapolated) |" in text
    assert math.isclose(float(text.split("| 125 | ")[1].split(" |")[0]), 0.4997, rel_tol=1e-3)


def test_out30_gate_drive_binds_at_the_level_shifter_rail_vias(out30, densities):
    found, cuts = limits.path_limits(out30, densities)
    print(found["gate_drive"])
    assert found["gate_drive"].cut.conductor == "iovdd level-shifter rail"
    assert (found["gate_drive"].cut.layer, found["gate_drive"].cut.count) == ("Via1", 2)
    straps = [cut for cut in cuts.of("iovdd level-shifter rail") if cut.layer == "Metal2"]
    assert len(straps) == 1 and straps[0].width == pytest.approx(0.61)


@pytest.mark.parametrize("overlap", [False, True])
def test_strap_line_lies_between_its_cuts_or_is_absent(overlap):
    # a vertical Metal2 strap with Via1 at its foot and Via2 at its head, or both at its foot
    drawn = _drawn([(METAL2, (10, 0, 10.61, 30))])
    pad_cell = drawn.cell("pad_cell")
    top_via = (10.2, 0.5, 10.4, 0.7) if overlap else (10.2, 29, 10.4, 29.2)
    pad = layout.PadLayout.__new__(layout.PadLayout)
    pad.name, pad.dbu = "pad_cell", drawn.dbu
    below = db.Region(db.Box(10200, 500, 10400, 700))
    above = db.Region(pad_box(top_via))
    piece = next(db.Region(pad_cell.begin_shapes_rec(drawn.layer(*METAL2))).each())
    found = pad.strap(piece, "Metal2", below, above)
    if overlap:
        assert found is None
    else:
        y, widths = found
        assert 0.7 < y < 29 and widths == [("Metal2", pytest.approx(0.61))]


def pad_box(box):
    return db.Box(*(round(value * 1000) for value in box))


def test_binding_straps_by_a_plain_region_query(kit_layout, out30, densities):
    found, _ = limits.path_limits(out30, densities)
    y = float(found["discharge"].cut.where.split("y = ")[1].split(" um")[0])
    cell = kit_layout.cell(limits.CHECK_CELL)
    metal2 = db.Region(cell.begin_shapes_rec(kit_layout.layer(*layout.METALS["Metal2"]))).merged()
    line = db.Region(pad_box((0, y, 80, y + 0.001)))
    widths = sorted(round(polygon.bbox().width() * kit_layout.dbu, 3) for polygon in (metal2 & line).each())
    print(f"Metal2 crossed at y = {y} um with no connectivity: {widths}")
    assert widths == [0.61] * 8
