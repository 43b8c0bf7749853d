"""Electromigration frequency limits of pad cycles"""

import numpy as np
import pandas as pd
import pytest

from padrate import frequency, vectors
from padrate.frequency import Conductor, FrequencyError

OUT30 = "sg13g2_IOPadOut30mA"
RISE = vectors.vector_named(f"{OUT30}.01c2p")
FALL = vectors.vector_named(f"{OUT30}.10c2p")


@pytest.fixture(scope="module")
def out30_conductors():
    return frequency.cell_conductors([OUT30])[OUT30]


def _pad_events(charge):
    rise = {"pad.abs_charge": charge, "pad.charge": -charge}
    fall = {"pad.abs_charge": charge, "pad.charge": charge}
    return (RISE, rise), (FALL, fall)


def _inverse(points):
    return 1 / np.prod(np.asarray(points, dtype=float), axis=1)


# Cycle frequency

def test_summed_cycle_meets_the_specification_where_edge_by_edge_does_not():
    # 3.3 mA over 33 pC an edge: 66 pC a cycle gives 50 MHz, one edge alone 100 MHz
    conductors = [Conductor(OUT30, "pad metal", 3.3, paths=("charge", "discharge"), signal=True)]
    rise, fall = _pad_events(33e-12)
    summed, _ = frequency.highest_frequency(conductors, [rise, fall], 1.0)
    assert summed == pytest.approx(50e6)
    assert frequency.toggle_rate(frequency.mhz(summed)) == pytest.approx(0.1)

    # take each edge alone and keep the lesser
    alone = min(frequency.highest_frequency(conductors, [event], 1.0)[0] for event in (rise, fall))
    edge_by_edge = frequency.toggle_rate(frequency.mhz(alone))
    assert edge_by_edge == pytest.approx(0.2)
    assert edge_by_edge != pytest.approx(0.1)


@pytest.mark.parametrize("reverse", [False, True])
def test_least_conductor_binds_in_either_order(reverse):
    wide = Conductor(OUT30, "wide", 10.0, paths=("charge", "discharge"), signal=True)
    narrow = Conductor(OUT30, "narrow", 2.0, paths=("charge", "discharge"), signal=True)
    idle = Conductor(OUT30, "idle", 0.1, paths=("gate_drive",))
    listed = [idle, wide, narrow] if reverse else [narrow, wide, idle]
    rise = (RISE, {"pad.abs_charge": 1e-12, "vss.charge": 0.0})
    fall = (FALL, {"pad.abs_charge": 1e-12})
    best, binding = frequency.highest_frequency(listed, [rise, fall], 1.0)
    assert best == pytest.approx(2e-3 / 2e-12)
    assert listed[int(binding)] is narrow


def test_no_conductor_carrying_charge_fails():
    idle = Conductor(OUT30, "idle", 0.1, paths=("gate_drive",))
    with pytest.raises(FrequencyError, match="no conductor"):
        frequency.highest_frequency([idle], [(RISE, {"vss.charge": 0.0}), (FALL, {})], 1.0)


# Charges

def test_supply_pin_nets_and_signal_pin_adds_magnitudes():
    supply = Conductor(OUT30, "iovdd pin", 100.0, pin="iovdd")
    signal = Conductor(OUT30, "pad pin", 100.0, pin="pad", signal=True)
    rise = (RISE, {"iovdd.charge": 5e-12, "pad.abs_charge": 4e-12})
    fall = (FALL, {"iovdd.charge": -2e-12, "pad.abs_charge": 4e-12})
    assert frequency.cycle_charge(supply, [rise, fall]) == pytest.approx(3e-12)
    assert frequency.cycle_charge(signal, [rise, fall]) == pytest.approx(8e-12)


def test_pin_left_open_by_the_deck_carries_nothing():
    p2c = Conductor(OUT30, "p2c pin", 1.0, pin="p2c", signal=True)
    assert frequency.cycle_charge(p2c, _pad_events(33e-12)) == 0.0


@pytest.mark.parametrize("figures", [{}, {"pad.abs_charge": float("nan")}])
def test_missing_or_unreadable_figure_fails(figures):
    conductor = Conductor(OUT30, "pad metal", 3.3, paths=("charge",), signal=True)
    with pytest.raises(FrequencyError):
        frequency.event_charge(conductor, RISE, figures)


# Lines across the pad net

def test_side_of_a_span_at_its_edges():
    span = (3.0, 8.83)
    assert frequency.side(span, 8.83 + 1e-6) == "below"
    assert frequency.side(span, 8.83) == "across"
    assert frequency.side(span, 3.0 - 1e-6) == "above"


def test_path_crosses_a_line_between_its_ends_or_through_one():
    low, high = (0.0, 2.0), (10.0, 12.0)
    assert frequency.crosses([low, high], 5.0)
    assert not frequency.crosses([low, (3.0, 4.0)], 5.0)
    assert frequency.crosses([(4.0, 6.0), high], 5.0)


def test_out30_pad_lines_carry_the_paths_that_cross_them(out30_conductors):
    by_where = {conductor.where: conductor for conductor in out30_conductors}
    nmos = next(item for where, item in by_where.items() if "y = 5.875 um" in where)
    between = next(item for where, item in by_where.items() if "y = 40.505 um" in where)
    assert set(nmos.paths) == {"charge", "discharge"}
    assert set(between.paths) == {"charge", "short_circuit_rise", "short_circuit_fall"}


def test_out30_core_rails_carry_only_their_own_paths(out30_conductors):
    for conductor in out30_conductors:
        if conductor.where.startswith("vdd:"):
            assert "gate_drive" not in conductor.paths
        if conductor.where.startswith("vss:"):
            assert "core_supply" not in conductor.paths


def test_out30_pin_cuts_take_the_pin_measurement(out30_conductors):
    pins = {conductor.pin: conductor for conductor in out30_conductors if conductor.pin}
    assert pins["pad"].measurement == "absolute_average"
    assert pins["iovdd"].measurement == "average"


# Interpolation

AXES = [[0.0, 1.0, 3.0], [2.0, 5.0], [10.0, 20.0, 40.0]]


def _curved(slew, load, temp):
    return 3 * slew ** 2 + 7 * load + 0.05 * temp ** 2 + 0.2 * slew * load * temp


def test_trilinear_point_in_the_last_interval_of_every_axis():
    grid = np.array([[[_curved(s, l, t) for t in AXES[2]] for l in AXES[1]] for s in AXES[0]])
    point = (2.0, 4.0, 30.0)

    # weigh the eight corners of the last cell one by one
    shares = [(1.0, 3.0, 0.5), (2.0, 5.0, 2 / 3), (20.0, 40.0, 0.5)]
    expected = 0.0
    for s, ws in ((shares[0][0], 1 - shares[0][2]), (shares[0][1], shares[0][2])):
        for l, wl in ((shares[1][0], 1 - shares[1][2]), (shares[1][1], shares[1][2])):
            for t, wt in ((shares[2][0], 1 - shares[2][2]), (shares[2][1], shares[2][2])):
                expected += ws * wl * wt * _curved(s, l, t)

    assert frequency.multilinear(AXES, grid, [point])[0] == pytest.approx(expected)
    assert expected != pytest.approx(_curved(*point))


def test_one_point_axis_is_constant():
    values = np.array([[4.0, 6.0]])
    found = frequency.multilinear([[25.0], [0.0, 1.0]], values, [[-40.0, 0.5], [125.0, 0.5]])
    assert found == pytest.approx([5.0, 5.0])


@pytest.mark.parametrize("load", [2.0 - 1e-6, 5.0 + 1e-6])
def test_point_past_an_axis_end_fails(load):
    grid = np.zeros((3, 2, 3))
    with pytest.raises(FrequencyError, match="outside"):
        frequency.multilinear(AXES, grid, [[1.0, load, 20.0]])


# Written axes

@pytest.mark.parametrize("high, written", [(1.21, [1.0, 1.21]), (1.23, [1.0, 1.115, 1.23])])
def test_axis_is_halved_only_past_a_percent(high, written):
    # linear reading of 1/x at the middle of [1, r] is (r - 1)^2 / 4r high: 0.911 % at 1.21, 1.075 % at 1.23
    assert (high - 1) ** 2 / (4 * high) * 100 == pytest.approx(0.911 if high == 1.21 else 1.075, abs=1e-3)
    axes, table = frequency.written_axes([[1.0, high]], _inverse, 1)
    assert axes[0] == pytest.approx(written)
    assert frequency.midpoint_error(axes, table, _inverse) <= 1


def test_two_axis_table_meets_the_percent_at_cell_centres():
    axes, table = frequency.written_axes([[1.0, 2.0], [1.0, 3.0]], _inverse, 1)
    assert frequency.midpoint_error(axes, table, _inverse) <= 1
    assert len(axes[0]) > 2 and len(axes[1]) > 2


def test_steep_table_that_cannot_converge_fails():
    with pytest.raises(FrequencyError):
        frequency.written_axes([[1.0, 100.0]], _inverse, 1, rounds=1)


def test_last_allowed_halving_is_checked():
    axes, _ = frequency.written_axes([[1.0, 1.23]], _inverse, 1, rounds=1)
    assert axes[0] == pytest.approx([1.0, 1.115, 1.23])


@pytest.mark.parametrize("values, falls", [([9.0, 5.0, 1.0], True), ([1.0, 5.0, 9.0], False),
                                           ([9.0, 9.0, 1.0], False), ([1.0, 9.0, 9.0], False)])
def test_falls_with_temperature(values, falls):
    assert frequency.falls_with_temperature(values) is falls


def test_toggle_rate_is_two_toggles_a_cycle_per_ns():
    assert frequency.toggle_rate(frequency.mhz(50e6)) == pytest.approx(0.1)


# Measured grids

def _frame(failed=None):
    rows = []
    for slew in (0.1, 0.5):
        for load in (1.0, 5.0):
            for temp in (25.0, 125.0):
                charge = slew + load + temp / 100
                rows.append({"vector": RISE.name, "slew": slew, "load": load, "temp": temp,
                             "method": "failed" if (slew, load, temp) == failed else "window",
                             "pad.peak": 0.03, "pad.charge": -charge, "pad.abs_charge": charge,
                             "pad.sq": charge ** 2})
    return pd.DataFrame(rows)


def test_grid_with_a_failed_event_is_incomplete():
    grid = frequency.EventGrid(RISE, _frame(failed=(0.5, 1.0, 125.0)))
    assert not grid.complete
    assert grid.missing == [(0.5, 1.0, 125.0)]


def test_full_grid_is_complete_and_interpolates():
    grid = frequency.EventGrid(RISE, _frame())
    assert grid.complete
    figures = grid.at([[0.3, 3.0, 75.0]])
    assert figures["pad.abs_charge"] == pytest.approx([0.3 + 3.0 + 0.75])
    assert figures["pad.charge"] == pytest.approx([-(0.3 + 3.0 + 0.75)])


# Cycles and notation

def test_inout_cycles_put_the_pad_first():
    pad, p2c = frequency.cycles("sg13g2_IOPadInOut30mA")
    assert [vector.pin for vector in pad] == ["pad", "pad"]
    assert [vector.pin for vector in p2c] == ["p2c", "p2c"]
    assert pad[0].edge == vectors.RISE and p2c[0].edge == vectors.RISE


def test_three_state_notation_carries_its_enable():
    rise = frequency.cycles("sg13g2_IOPadInOut30mA")[0][0]
    assert frequency.alf_notation(rise) == "((01 c2p -> 01 pad) && c2p_en)"


# Liberty groups of both outputs

def _input_frame():
    rows = []
    for vector in frequency.cycles("sg13g2_IOPadIn")[0]:
        for slew in (0.12, 0.1512):
            for load in (0.024, 0.03024):
                for temp in (25.0, 85.0, 125.0):
                    charge = 1.2 * load * 1e-12 * (1 + 0.001 * temp)
                    rows.append({"vector": vector.name, "slew": slew, "load": load, "temp": temp, "method": "default",
                                 **{f"{pin}.{name}": value for pin in ("p2c", "vdd", "vss", "pad")
                                    for name, value in (("peak", 1e-4), ("charge", charge), ("abs_charge", charge),
                                                        ("sq", charge * 1e-4))}})
    return pd.DataFrame(rows)


def test_p2c_output_gets_its_own_group_at_the_liberty_temperature():
    conductor = frequency.Conductor("sg13g2_IOPadIn", "p2c pin", 0.4, pin="p2c", signal=True)
    found = {"sg13g2_IOPadIn": frequency.CellLimits("sg13g2_IOPadIn", [conductor], _input_frame())}
    groups, temperature, errors = frequency.liberty_groups(found, 25.0)
    assert temperature == 105.0
    group = groups["sg13g2_IOPadIn"]["p2c"][0]
    assert group["related_pin"] == "pad" and group["when"] is None
    assert errors["sg13g2_IOPadIn.p2c"] <= 1.0

    # both edges' charge at the first point, 105 C: 0.4 mA over twice 1.2 V x 24 fF x 1.105
    charge = 2 * 1.2 * 0.024e-12 * 1.105
    expected = 2 * 0.4e-3 / charge * 1e-9
    assert group["table"]["values"][0][0] == pytest.approx(expected, rel=1e-6)
