"""The own capacitance of a driven pad, by its small-signal admittance, against a second simulation: the admittance
of the released three-state pads, integrated over the swing, against the charge that a slow ramp moves into the same
pins (the pin capacitance procedure)"""

import json
import math
import sys
from pathlib import Path

import numpy as np
import pytest

from conftest import child_report
from padrate import arcs, characterize, models, netlist, ngspice
from padrate.decks import capacitance, em, own_capacitance
from padrate.vectors import vector_named

CORNER = "typ_1p2V_3p3V_25C"

# The released pads: after the disable with c2p low, both inputs are low, the pin capacitance procedure's sides
RELEASED = {"sg13g2_IOPadTriOut16mA": "sg13g2_IOPadTriOut16mA.10c2p_en.c2p0",
            "sg13g2_IOPadInOut30mA": "sg13g2_IOPadInOut30mA.10c2p_en.c2p0"}

# Levels over the pin capacitance procedure's swing, from 5 to 95 percent, for the trapezoid of the admittance's
# capacitance
LEVELS = 13


def _runs(folder):
    characterize._start_worker(str(folder), CORNER, 1, models.CORRECTED, netlist.write(folder, models.CORRECTED))
    worker = characterize._worker["state"]
    report = {}
    for cell, name in RELEASED.items():
        vector = vector_named(name)
        pin = next(item for item in arcs.CAPACITANCE_PINS if (item.cell, item.pin) == (cell, "pad"))
        full = arcs.swing("pad", worker.corner)
        levels = np.linspace(pin.margin * full, (1 - pin.margin) * full, LEVELS)
        values = [own_capacitance.run(worker, vector, worker.corner.temp, level)["total"] for level in levels]
        ramps = [capacitance.run(worker, pin, edge, pin.ramp)[0] for edge in arcs.EDGES]
        report[cell] = {"levels": levels.tolist(), "admittance": values, "ramp": ramps}
    driven = vector_named("sg13g2_IOPadOut30mA.01c2p")
    report["driven"] = {str(frequency): own_capacitance.run(worker, driven, worker.corner.temp,
                                                            em.final_level(driven, worker.corner), frequency)
                        for frequency in (own_capacitance.FREQUENCY, 10 * own_capacitance.FREQUENCY)}
    return report


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    return child_report(__file__, tmp_path_factory.mktemp("own_capacitance"))


@pytest.mark.parametrize("cell", sorted(RELEASED))
def test_admittance_against_the_ramp_charge(runs, cell):
    item = runs[cell]
    levels, values = np.asarray(item["levels"]), np.asarray(item["admittance"])
    mean = float(np.trapezoid(values, levels) / (levels[-1] - levels[0]))
    ramp = float(np.mean(item["ramp"]))
    print(f"{cell} released pad: admittance {min(values):.4f} to {max(values):.4f} pF, mean {mean:.5f} pF; "
          f"slow ramp {ramp:.5f} pF; {(mean / ramp - 1) * 100:+.3f} %")
    assert abs(mean / ramp - 1) < 0.01


def test_driven_pad_at_two_frequencies(runs):
    print("the driven 30 mA pad at its high rail, 1 and 10 MHz: the capacitance does not depend on the frequency")
    low, high = (item["total"] for item in runs["driven"].values())
    print(f"{low:.5f} pF, {high:.5f} pF")
    assert 0.1 < low < 2.0
    assert abs(high / low - 1) < 0.002


def test_parts_of_the_driven_pad_capacitance(runs):
    """The parts to each rail add up to the whole. The driven pad's junctions put theirs on the clamp rails, and the
    clamps' gate overlaps put theirs on vss, through the level shifters that hold both gates low (0.30 of 0.48 pF
    at 25 C)."""
    parts = dict(next(iter(runs["driven"].values())))
    total = parts.pop("total")
    print(", ".join(f"{pin} {value:.4f}" for pin, value in parts.items()) + f" pF; whole {total:.4f} pF")
    assert sum(parts.values()) == pytest.approx(total, rel=own_capacitance.SPLIT_SHARE, abs=0)
    assert parts["iovdd"] > 0 and parts["iovss"] > 0 and parts["vss"] > 0
    assert parts["iovdd"] + parts["iovss"] + parts["vss"] > 0.9 * total


def test_capacitance_of_an_admittance_by_hand():
    print("1 pF at 1 MHz: the source's branch current is -j 2 pi 1e6 1e-12 A for 1 V")
    current = complex(-0.5e-3, -2 * math.pi * 1e6 * 1e-12)
    assert -own_capacitance.capacitance(current, 1e6) == pytest.approx(1e-12, rel=1e-12, abs=0)
    assert -own_capacitance.capacitance(current.conjugate(), 1e6) == pytest.approx(-1e-12, rel=1e-12, abs=0)


def test_capacitance_of_a_garbled_admittance_fails():
    with pytest.raises(ngspice.NgspiceError):
        own_capacitance.capacitance(complex(0.0, math.nan), 1e6)


if __name__ == "__main__":
    print(json.dumps(_runs(Path(sys.argv[1]).resolve())))
