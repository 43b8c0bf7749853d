"""Arc tests"""

from types import SimpleNamespace

import pytest

from padrate import arcs, kit, library
from padrate.arcs import DISABLE, ENABLE, Arc

CORNER = kit.corner("typ_1p2V_3p3V_25C")
TRI = "sg13g2_IOPadTriOut16mA"

DATA = Arc(TRI, "c2p", "pad", sides=(("c2p_en", "high"),))
ENABLING = Arc(TRI, "c2p_en", "pad", ENABLE)
DISABLING = Arc(TRI, "c2p_en", "pad", DISABLE, "negative_unate")
RECEIVER = Arc("sg13g2_IOPadIn", "pad", "p2c")


# Names

def test_name_suffixes():
    print("names of the data, enable and disable arcs of one pad")
    assert DATA.name == "sg13g2_IOPadTriOut16mA.c2p.pad"
    assert ENABLING.name == "sg13g2_IOPadTriOut16mA.c2p_en.pad.enable"
    assert DISABLING.name == "sg13g2_IOPadTriOut16mA.c2p_en.pad.disable"


def test_names_are_unique():
    print(f"{len(arcs.ARCS)} arc names, each once")
    names = [arc.name for arc in arcs.ARCS]
    assert len(set(names)) == len(names)


def test_arc_named_finds_every_arc():
    print("every arc found by its own name")
    for arc in arcs.ARCS:
        assert arcs.arc_named(arc.name) is arc


@pytest.mark.parametrize("name", [
    "sg13g2_IOPadTriOut16mA.c2p_en.pad",
    "sg13g2_IOPadTriOut16mA.c2p_en.pad.tristate",
    "sg13g2_IOPadOut4mA.c2p.pad.enable",
    "sg13g2_IOPadNone.c2p.pad",
    "",
], ids=["no-suffix", "unknown-suffix", "suffix-on-a-plain-arc", "unknown-cell", "empty"])
def test_arc_named_of_an_unknown_name(name):
    print(f"arc named {name!r}")
    with pytest.raises(KeyError):
        arcs.arc_named(name)


# Edges

@pytest.mark.parametrize("arc, edge, level", [
    (ENABLING, "rise", "high"),
    (ENABLING, "fall", "low"),
    (DISABLING, "rise", "low"),
    (DISABLING, "fall", "high"),
], ids=["enable-rise", "enable-fall", "disable-rise", "disable-fall"])
def test_data_level_of_a_three_state_edge(arc, edge, level):
    print(f"{arc.timing_type} {edge}: c2p {level}")
    assert arc.levels(edge) == {"c2p": level}


def test_levels_keep_the_side_inputs():
    print("data arc holds c2p_en high on both edges")
    for edge in ("rise", "fall"):
        assert DATA.levels(edge) == {"c2p_en": "high"}
    assert RECEIVER.levels("rise") == {}


def test_levels_leave_the_arc_unchanged():
    print("an edge's levels are a copy of the sides")
    levels = DATA.levels("rise")
    levels["c2p"] = "low"
    assert DATA.sides == (("c2p_en", "high"),)
    assert DATA.levels("rise") == {"c2p_en": "high"}


@pytest.mark.parametrize("arc, rise, fall", [
    (ENABLING, True, True),
    (DISABLING, False, False),
    (DATA, True, False),
    (Arc(TRI, "c2p", "pad", timing_sense="negative_unate"), False, True),
], ids=["enable", "disable", "positive-unate", "negative-unate"])
def test_input_rises(arc, rise, fall):
    print(f"{arc.timing_type} {arc.timing_sense}: input rises {rise} on rise, {fall} on fall")
    assert arcs.input_rises(arc, "rise") is rise
    assert arcs.input_rises(arc, "fall") is fall


@pytest.mark.parametrize("arc, rise, fall", [
    (ENABLING, 0.0, 3.3),
    (DISABLING, 3.3, 0.0),
], ids=["enable", "disable"])
def test_pull_rail(arc, rise, fall):
    print(f"{arc.timing_type} pull to {rise} V on rise, {fall} V on fall")
    assert arcs.pull_rail(arc, "rise", CORNER) == rise
    assert arcs.pull_rail(arc, "fall", CORNER) == fall


def test_no_pull_on_a_combinational_arc():
    print("no pull on the data and receiver arcs")
    for edge in ("rise", "fall"):
        assert arcs.pull_rail(DATA, edge, CORNER) is None
        assert arcs.pull_rail(RECEIVER, edge, CORNER) is None


def test_edge_thresholds_follow_the_input_edge():
    # Unequal rise and fall percentages, so a swapped edge shows
    print("output thresholds by the output edge, input threshold by the input edge")
    header = SimpleNamespace(
        output_threshold_pct_rise=45, output_threshold_pct_fall=55, slew_lower_threshold_pct_rise=10,
        slew_lower_threshold_pct_fall=20, slew_upper_threshold_pct_rise=90, slew_upper_threshold_pct_fall=80,
        input_threshold_pct_rise=40, input_threshold_pct_fall=60, slew_derate_from_library=0.5)
    assert arcs.edge_thresholds(header, "fall", True) == {"output": 55, "lower": 20, "upper": 80, "derate": 0.5,
                                                          "input": 40}
    assert arcs.edge_thresholds(header, "rise", False) == {"output": 45, "lower": 10, "upper": 90, "derate": 0.5,
                                                           "input": 60}


# Classes and procedures

@pytest.mark.parametrize("arc, arc_class, procedure", [
    (DATA, "combinational output", "delay"),
    (ENABLING, "enable", "delay"),
    (DISABLING, "disable", "disable"),
    (RECEIVER, "pad to p2c", "delay"),
], ids=["data", "enable", "disable", "receiver"])
def test_class_and_procedure(arc, arc_class, procedure):
    print(f"{arc.name}: {arc_class}, {procedure} procedure")
    assert arc.arc_class == arc_class
    assert arc.procedure == procedure


def test_every_arc_has_a_known_class():
    print("every arc's class among the report's classes")
    assert {arc.arc_class for arc in arcs.ARCS} == set(library.CLASSES)


# Load offsets

def test_loaded_pins():
    print("the pad of each three-state cell carries an offset, no other output does")
    loaded = {(arc.cell, arc.pin) for arc in arcs.ARCS if arcs.loaded_pin(arc.cell, arc.pin)}
    assert loaded == {("sg13g2_IOPadTriOut16mA", "pad"), ("sg13g2_IOPadInOut30mA", "pad")}


def test_loaded_pin_is_the_pads_capacitance_entry():
    print("the offset comes from the driver-off pad sweep")
    pin = arcs.loaded_pin(TRI, "pad")
    assert (pin.cell, pin.pin) == (TRI, "pad")
    assert dict(pin.sides) == {"c2p_en": "low", "c2p": "low"}
    assert pin.ramp == 2e-9 and pin.second_ramp == 10e-9


def test_loaded_pin_of_an_unknown_pin():
    print("no entry for an unknown cell or pin")
    assert arcs.loaded_pin("sg13g2_IOPadNone", "pad") is None
    assert arcs.loaded_pin(TRI, "p2c") is None


# Sample

def test_sample_covers_every_class():
    sample = arcs.sample_arcs()
    print(f"{len(sample)} sample arcs over {len(arcs.SAMPLE_CELLS)} cells")
    assert {arc.arc_class for arc in sample} == {arc.arc_class for arc in arcs.ARCS}
    assert {arc.cell for arc in sample} == set(arcs.SAMPLE_CELLS)
    assert [arc for arc in arcs.ARCS if arc.cell in arcs.SAMPLE_CELLS] == sample


def test_sample_leaves_out_the_second_three_state_cell():
    print("no sg13g2_IOPadInOut30mA arc in the sample")
    assert "sg13g2_IOPadInOut30mA" not in arcs.SAMPLE_CELLS
    assert all(arc.cell != "sg13g2_IOPadInOut30mA" for arc in arcs.sample_arcs())
    assert set(arcs.SAMPLE_CELLS) <= set(arcs.BUILT_CELLS)
