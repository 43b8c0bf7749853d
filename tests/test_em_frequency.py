"""Frequency limits of the CI sample: the Liberty tables, the ALF model and a hand calculation"""

import json
import re

import numpy as np
import pytest

from padrate import alf, frequency, spec, store, vectors

CORNER = "typ_1p2V_3p3V_25C"


def em_table(text, cell):
    """index_1, index_2 and values of the em_max_toggle_rate table of a cell's pad pin in Liberty text."""
    body = text[text.index(f"cell ({cell})"):]
    body = body[:body.index("\n  cell (") if "\n  cell (" in body else len(body)]
    match = re.search(r"em_max_toggle_rate \(\w+\) \{\s*index_1 \(\"([^\"]*)\"\);\s*index_2 \(\"([^\"]*)\"\);\s*"
                      r"values \((.*?)\);", body, re.S)
    assert match, f"{cell} has no em_max_toggle_rate table"
    rows = re.findall(r"\"([^\"]*)\"", match.group(3))
    numbers = lambda line: [float(value) for value in line.split(",")]
    return numbers(match.group(1)), numbers(match.group(2)), np.array([numbers(row) for row in rows])


@pytest.fixture(scope="module")
def liberty(sample_build):
    return (sample_build / "lib" / f"padrate_{CORNER}.lib").read_text()


@pytest.fixture(scope="module")
def model(sample_build):
    return alf.read(sample_build / "alf" / f"padrate_{CORNER}.alf")


def test_liberty_entry_by_hand(sample_build, liberty):
    """One entry of the 30 mA pad at 105 C, where the gate drive's two Via1 cuts on the level shifter's iovdd rail
    bind: 2 x 0.4 mA (JMAXVIA1 at 105 C, no Black's scaling) over the vss charge of the rising event."""
    events = store.load_em(sample_build, CORNER)
    rows = events[(events["vector"] == "sg13g2_IOPadOut30mA.01c2p") & (events["slew"] == 0.02)
                  & (events["load"] == 2.0)].set_index("temp")
    charge = (abs(rows.loc[85.0, "vss.charge"]) + abs(rows.loc[125.0, "vss.charge"])) / 2
    cycle_hz = 2 * 0.4e-3 / charge
    by_hand = 2 * cycle_hz * 1e-9

    slews, loads, values = em_table(liberty, "sg13g2_IOPadOut30mA")
    written = values[slews.index(0.02), loads.index(2.0)]
    print(f"vss charge {charge * 1e12:.4f} pC, cycle limit {cycle_hz * 1e-6:.2f} MHz, by hand {by_hand:.4f} "
          f"toggles per ns, written {written:.4f}")
    assert written == pytest.approx(by_hand, rel=0.005)


def test_liberty_names_its_temperature(liberty):
    assert "em_max_toggle_rate in toggles per ns at 105 C" in liberty


@pytest.mark.parametrize("cell", ["sg13g2_IOPadOut4mA", "sg13g2_IOPadOut30mA", "sg13g2_IOPadTriOut16mA"])
def test_alf_cycle_against_liberty(liberty, model, cell):
    """The ALF cycle limit at 105 C, as toggles per ns, against every Liberty entry: both within 1 percent of the
    exact limit, so within 2 of each other."""
    cycle = frequency.cycles(cell)[0]
    table = model.cells[cell].vectors[frequency.cycle_alf_notation(cycle)].limit
    slews, loads, values = em_table(liberty, cell)
    for row, slew in enumerate(slews):
        for column, load in enumerate(loads):
            from_alf = frequency.toggle_rate(table.at(slew, load, 105.0))
            assert from_alf == pytest.approx(values[row, column], rel=0.02)


def test_every_alf_limit_falls_with_temperature(model):
    checked = 0
    for cell in model.cells.values():
        for vector in cell.vectors.values():
            if vector.limit is None:
                continue
            keywords = [keyword for keyword, _, _ in vector.limit.axes]
            assert keywords == ["SLEWRATE", "CAPACITANCE", "TEMPERATURE"]
            assert frequency.falls_with_temperature(vector.limit.values), f"{cell.name} {vector.notation}"
            checked += 1
    print(f"{checked} frequency tables fall with temperature")
    assert checked > 0


def test_every_average_and_rms_table_states_its_frequency(model):
    reference = spec.em()["currents"]["reference_frequency_mhz"]
    for cell in model.cells.values():
        for vector in cell.vectors.values():
            for current in vector.currents.values():
                if current.measurement == "peak":
                    assert current.frequency_mhz is None
                else:
                    assert current.frequency_mhz == reference


def test_every_event_and_cycle_of_the_sample_is_written(model):
    for cell in ("sg13g2_IOPadOut4mA", "sg13g2_IOPadOut30mA", "sg13g2_IOPadTriOut16mA"):
        written = set(model.cells[cell].vectors)
        expected = {frequency.alf_notation(vector) for vector in vectors.cell_vectors(cell)}
        expected.add(frequency.cycle_alf_notation(frequency.cycles(cell)[0]))
        assert written == expected


def test_written_tables_within_the_interpolation_bound(sample_build):
    findings = json.loads((sample_build / "reports" / CORNER / "findings.json").read_text())["em_frequency"]
    bound = spec.section("accuracy", "current")["table_interpolation_pct"]
    print(findings["liberty_midpoint_error_pct"], findings["alf_midpoint_error_pct"])
    assert findings["alf_midpoint_error_pct"] <= bound
    assert findings["liberty_midpoint_error_pct"]
    assert max(findings["liberty_midpoint_error_pct"].values()) <= bound
    assert findings["left_out"] == []


def test_committed_report_is_the_sample_build(sample_build):
    """The committed report against the build's: its words and conductors equal, its figures within 0.5 percent, since
    the workers' run order moves the sample's charges by about 1e-5."""
    built = (sample_build / "reports" / CORNER / "em_frequency.md").read_text().splitlines()
    committed = (sample_build.parent / "reports" / f"em_frequency_{CORNER}.md").read_text().splitlines()
    assert len(built) == len(committed)
    number = re.compile(r"-?\d+(?:\.\d+)?(?:e[-+]?\d+)?")
    for ours, theirs in zip(built, committed):
        assert number.sub("#", ours) == number.sub("#", theirs), ours
        for left, right in zip(number.findall(ours), number.findall(theirs)):
            assert float(left) == pytest.approx(float(right), rel=0.005), ours
