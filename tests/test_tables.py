"""NLDM table and grid tests"""

import math
import re
import subprocess
from pathlib import Path
from types import SimpleNamespace

import pytest

from padrate import tables
from padrate.arcs import Arc

# Bilinear interpolation

# Nine unequal values, not a plane and not bilinear, so a wrong cell or a swapped axis shows
SLEWS = [1.0, 2.0, 4.0]
LOADS = [10.0, 20.0, 50.0]
VALUES = [[1.0, 2.0, 4.0],
          [3.0, 7.0, 8.0],
          [6.0, 9.0, 15.0]]


@pytest.mark.parametrize("x, y, expected", [
    (1.5, 12.0, 0.4 * 1 + 0.4 * 3 + 0.1 * 2 + 0.1 * 7),
    (3.0, 41.0, 0.15 * 7 + 0.15 * 9 + 0.35 * 8 + 0.35 * 15),
    (1.25, 35.0, 0.375 * 2 + 0.125 * 7 + 0.375 * 4 + 0.125 * 8),
    (3.5, 15.0, 0.125 * 3 + 0.375 * 6 + 0.125 * 7 + 0.375 * 9),
], ids=["first-first", "last-last", "first-last", "last-first"])
def test_bilinear_off_grid(x, y, expected):
    print(f"bilinear at ({x}, {y}), expected {expected:.4g}")
    assert tables.bilinear(SLEWS, LOADS, VALUES, x, y) == pytest.approx(expected)


def test_bilinear_on_grid():
    print("bilinear at all nine grid points")
    for i, x in enumerate(SLEWS):
        for j, y in enumerate(LOADS):
            assert tables.bilinear(SLEWS, LOADS, VALUES, x, y) == pytest.approx(VALUES[i][j])


def test_bilinear_on_grid_lines():
    print("bilinear along a grid line of each axis")
    assert tables.bilinear(SLEWS, LOADS, VALUES, 2.0, 35.0) == pytest.approx(7.5)
    assert tables.bilinear(SLEWS, LOADS, VALUES, 3.0, 50.0) == pytest.approx(11.5)


@pytest.mark.parametrize("x, y", [
    (1.0 - 1e-9, 20.0), (4.0 + 1e-9, 20.0), (2.0, 10.0 - 1e-9), (2.0, 50.0 + 1e-9),
], ids=["below-x", "above-x", "below-y", "above-y"])
def test_bilinear_just_outside(x, y):
    print(f"bilinear just outside at ({x!r}, {y!r})")
    with pytest.raises(tables.TableError, match="outside"):
        tables.bilinear(SLEWS, LOADS, VALUES, x, y)


@pytest.mark.parametrize("index_1, index_2, values", [
    (SLEWS, LOADS + [80.0], VALUES),
    (SLEWS[:2], LOADS, VALUES),
    (SLEWS, LOADS, [row[:2] for row in VALUES]),
    (SLEWS, LOADS, VALUES[0]),
], ids=["long-index-2", "short-index-1", "short-rows", "one-row"])
def test_bilinear_shape_mismatch(index_1, index_2, values):
    print(f"bilinear with {len(index_1)} by {len(index_2)} indices")
    with pytest.raises(tables.TableError, match="shape"):
        tables.bilinear(index_1, index_2, values, 1.5, 15.0)


def test_bilinear_descending_index():
    print("bilinear on a descending index")
    with pytest.raises(tables.TableError):
        tables.bilinear([4.0, 2.0, 1.0], LOADS, VALUES, 1.5, 15.0)


@pytest.mark.filterwarnings("ignore:invalid value:RuntimeWarning")
def test_bilinear_repeated_index_point():
    print("bilinear on an index with a repeated point")
    with pytest.raises(tables.TableError):
        tables.bilinear([1.0, 2.0, 2.0], LOADS, VALUES, 2.0, 15.0)


def test_bilinear_nan_value():
    print("bilinear next to a NaN value")
    values = [row[:] for row in VALUES]
    values[1][1] = math.nan
    with pytest.raises(tables.TableError):
        tables.bilinear(SLEWS, LOADS, values, 1.5, 15.0)


# OpenSTA's reading, which carries the end intervals on outside the table

@pytest.mark.parametrize("x, y, expected", [
    (1.5, 12.0, 0.4 * 1 + 0.4 * 3 + 0.1 * 2 + 0.1 * 7),
    (3.0, 41.0, 0.15 * 7 + 0.15 * 9 + 0.35 * 8 + 0.35 * 15),
    (1.5, 5.0, 2.0 - 0.5 * (4.5 - 2.0)),
    (3.0, 60.0, 8.0 + 4 / 3 * (11.5 - 8.0)),
    (0.5, 15.0, 1.5 - 0.5 * (5.0 - 1.5)),
    (5.0, 35.0, 7.5 + 1.5 * (12.0 - 7.5)),
    (0.5, 5.0, 1.5 * 1.5 * 1 - 0.5 * 1.5 * 3 - 1.5 * 0.5 * 2 + 0.25 * 7),
], ids=["inside-first", "inside-last", "below-load", "above-load", "below-slew", "above-slew", "below-both"])
def test_sta_value_inside_and_outside(x, y, expected):
    print(f"OpenSTA's reading at ({x}, {y}), expected {expected:.4g}")
    assert tables.sta_value(SLEWS, LOADS, VALUES, x, y) == pytest.approx(expected)


def test_sta_value_agrees_with_bilinear_inside():
    print("OpenSTA's reading against bilinear at 25 points inside")
    for x in (1.0, 1.3, 2.0, 3.1, 4.0):
        for y in (10.0, 17.0, 20.0, 44.0, 50.0):
            inside = tables.bilinear(SLEWS, LOADS, VALUES, x, y)
            assert tables.sta_value(SLEWS, LOADS, VALUES, x, y) == pytest.approx(inside)


@pytest.mark.parametrize("index_1, index_2, values", [
    (SLEWS, LOADS + [80.0], VALUES),
    ([1.0], LOADS, VALUES[:1]),
    ([4.0, 2.0, 1.0], LOADS, VALUES),
    (SLEWS, LOADS, [VALUES[0], [3.0, math.nan, 8.0], VALUES[2]]),
], ids=["shape", "one-slew", "descending", "nan"])
def test_sta_value_garbled_table(index_1, index_2, values):
    print(f"OpenSTA's reading of a garbled table, {len(index_1)} by {len(index_2)}")
    with pytest.raises(tables.TableError):
        tables.sta_value(index_1, index_2, values, 0.5, 5.0)


def test_sta_value_against_opensta(tmp_path):
    # OpenSTA's own report_dcalc on the same nine values, inside and outside the table on each side
    cases = Path(__file__).parent / "cases"
    points = [(1.5, 12.0), (3.0, 41.0), (1.5, 5.0), (3.0, 60.0), (0.5, 15.0), (5.0, 35.0), (0.5, 5.0)]
    lines = [f"read_liberty {cases / 'extrapolation.lib'}", f"read_verilog {cases / 'extrapolation.v'}",
             "link_design top"]
    for slew, load in points:
        lines += [f"set_load {load:g} [get_ports y]", f"set_input_transition {slew:g} [get_ports a]",
                  f'puts "point {slew:g} {load:g}"', "report_dcalc -from u/a -to u/y -digits 6"]
    script = tmp_path / "extrapolation.tcl"
    script.write_text("\n".join(lines) + "\n")
    done = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)], capture_output=True, text=True,
                          timeout=120)
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    blocks = done.stdout.split("point ")[1:]
    assert len(blocks) == len(points), done.stdout[-2000:]
    for (slew, load), block in zip(points, blocks):
        read = float(re.search(r"Table value = ([-0-9.e]+)", block).group(1))
        ours = tables.sta_value(SLEWS, LOADS, VALUES, slew, load)
        print(f"({slew:g} ns, {load:g} pF): OpenSTA {read:.6f}, sta_value {ours:.6f}")
        assert read == pytest.approx(ours, abs=1e-5)


# Crossing of max_transition

ROW_LOADS = [0.1, 0.5, 1.0, 2.0]
ROW = [0.2, 0.6, 1.0, 1.8]


@pytest.mark.parametrize("limit, expected", [
    (0.8, 0.75),
    (1.4, 1.5),
    (1.0, 1.0),
    (1.8, 2.0),
    (0.4, 0.3),
], ids=["between", "last-interval", "on-point", "on-last-point", "first-interval"])
def test_crossing_load(limit, expected):
    print(f"crossing of {limit} ns, expected {expected} pF")
    assert tables.crossing_load(ROW_LOADS, ROW, limit) == pytest.approx(expected)


def test_crossing_just_inside_the_row():
    print("limits just past the first and just short of the last transition")
    assert tables.crossing_load(ROW_LOADS, ROW, 0.2 + 1e-9) == pytest.approx(0.1, abs=1e-8)
    assert tables.crossing_load(ROW_LOADS, ROW, 1.8 - 1e-9) == pytest.approx(2.0, abs=1e-8)


def test_no_crossing_in_the_row():
    print("row below the limit everywhere")
    with pytest.raises(tables.TableError, match="no grid holds the crossing"):
        tables.crossing_load(ROW_LOADS, ROW, 1.8 + 1e-9)


def test_first_point_already_past():
    print("row whose first transition meets the limit")
    with pytest.raises(tables.TableError, match="already passes"):
        tables.crossing_load(ROW_LOADS, ROW, 0.2)
    with pytest.raises(tables.TableError, match="already passes"):
        tables.crossing_load(ROW_LOADS, ROW, 0.1)


@pytest.mark.parametrize("loads, row", [
    (ROW_LOADS, ROW[:3]),
    ([0.1], [0.2]),
    ([], []),
], ids=["ragged", "single", "empty"])
def test_crossing_of_a_garbled_row(loads, row):
    print(f"crossing on {len(loads)} loads and {len(row)} transitions")
    with pytest.raises(tables.TableError):
        tables.crossing_load(loads, row, 0.8)


def test_crossing_of_a_row_with_nan():
    print("crossing next to a NaN transition")
    with pytest.raises(tables.TableError):
        tables.crossing_load(ROW_LOADS, [0.2, math.nan, 1.0, 1.8], 1.2)


def test_least_crossing_in_both_orders():
    print("least crossing over rows, in both orders")
    early, late = [0.5, 0.9, 1.0], [0.2, 0.6, 1.2]
    loads = [1.0, 2.0, 3.0]
    # early crosses 0.8 at 1.75, late at 2.333
    assert tables.least_crossing(loads, [early, late], 0.8) == pytest.approx(1.75)
    assert tables.least_crossing(loads, [late, early], 0.8) == pytest.approx(1.75)


def test_least_crossing_skips_rows_that_never_reach():
    # late alone reaches 1.1, at 2 + 0.5 / 0.6 pF
    print("a row below the limit beside one that crosses")
    early, late = [0.5, 0.9, 1.0], [0.2, 0.6, 1.2]
    assert tables.least_crossing([1.0, 2.0, 3.0], [early, late], 1.1) == pytest.approx(2 + 0.5 / 0.6)


def test_least_crossing_without_any():
    print("no row reaches the limit")
    with pytest.raises(tables.TableError, match="no grid holds the crossing"):
        tables.least_crossing([1.0, 2.0, 3.0], [[0.2, 0.3, 0.4], [0.1, 0.2, 0.3]], 0.5)


def test_extension_below_the_first_load():
    print("first transition already past the limit")
    assert tables.extension(ROW_LOADS, [ROW], 0.2) == pytest.approx(0.05)
    assert tables.extension(ROW_LOADS, [ROW], 0.1) == pytest.approx(0.05)


def test_extension_above_the_last_load():
    print("no transition reaches the limit")
    assert tables.extension(ROW_LOADS, [ROW], 1.8 + 1e-9) == pytest.approx(2.0 * tables.EXTEND_FACTOR)


def test_extension_of_a_bracketing_row():
    print("rows that bracket the limit")
    for limit in (0.2 + 1e-9, 0.8, 1.0, 1.8):
        assert tables.extension(ROW_LOADS, [ROW], limit) is None


def test_extension_agrees_with_crossing():
    # A row needs no extension exactly when its crossing can be found
    print("extension and crossing_load agree")
    for limit in (0.1, 0.2, 0.2 + 1e-9, 0.8, 1.8, 1.8 + 1e-9, 3.0):
        bracketed = tables.extension(ROW_LOADS, [ROW], limit) is None
        try:
            tables.crossing_load(ROW_LOADS, ROW, limit)
            found = True
        except tables.TableError:
            found = False
        assert bracketed == found, limit


# Error bound

@pytest.mark.parametrize("value, expected", [
    (10.0, 0.5),
    (0.01, 0.002),
    (-10.0, 0.5),
    (0.04, 0.002),
    (0.0401, 0.002005),
    (0.0399, 0.002),
], ids=["share", "floor", "negative", "equal", "just-above", "just-below"])
def test_bound(value, expected):
    print(f"bound of {value} ns: {expected} ns")
    assert tables.bound(value, 5, 2) == pytest.approx(expected)


# Refinement probes

PROBE_SLEWS = [0.1, 0.3, 0.7]
PROBE_LOADS = [1.0, 2.0, 4.0]


def _table_with_miss(point, base, offset, name="delay"):
    """A lookup that is linear in both axes, with one quantity off by an offset at one point."""
    def lookup(slew, load):
        values = {"delay": base + 1.5 * (slew - point[0]) + 0.1 * (load - point[1]),
                  "transition": base + 0.5 * (slew - point[0]) + 0.2 * (load - point[1])}
        if math.isclose(slew, point[0]) and math.isclose(load, point[1]):
            values[name] += offset
        return values
    return lookup


# A centre value of 9.75 + d has the bound 0.05 * (9.75 + d), so it misses by more than half of it for d above 0.25.
# A centre value below 0.04 ns has the 2 ps bound, so it misses for d above 1 ps.
@pytest.mark.parametrize("base, offset, split", [
    (9.75, 0.2505, True),
    (9.75, 0.2495, False),
    (0.0075, 0.00105, True),
    (0.0075, 0.00095, False),
    (9.75, -0.2505, True),
], ids=["share-over", "share-under", "floor-over", "floor-under", "share-below"])
def test_misses_along_slews(base, offset, split):
    print(f"miss of {offset} ns on {base} ns at slew 0.5 ns, load 2 pF")
    lookup = _table_with_miss((0.5, 2.0), base, offset)
    found = tables.misses(PROBE_SLEWS, PROBE_LOADS, lookup, 5, 2, along_first=True)
    assert found == ([0.5] if split else [])


@pytest.mark.parametrize("base, offset, split", [
    (9.75, 0.2505, True),
    (9.75, 0.2495, False),
    (0.0075, 0.00105, True),
    (0.0075, 0.00095, False),
], ids=["share-over", "share-under", "floor-over", "floor-under"])
def test_misses_along_loads(base, offset, split):
    print(f"miss of {offset} ns on {base} ns at slew 0.3 ns, load 1.5 pF")
    lookup = _table_with_miss((0.3, 1.5), base, offset)
    found = tables.misses(PROBE_LOADS, PROBE_SLEWS, lookup, 5, 2, along_first=False)
    assert found == ([1.5] if split else [])


def test_miss_in_the_transition_alone():
    print("miss in the transition only")
    lookup = _table_with_miss((0.2, 4.0), 9.75, 0.2505, name="transition")
    assert tables.misses(PROBE_SLEWS, PROBE_LOADS, lookup, 5, 2, along_first=True) == [0.2]
    assert tables.misses(PROBE_LOADS, PROBE_SLEWS, lookup, 5, 2, along_first=False) == []


def test_misses_on_a_plane():
    print("no misses on a linear table")
    lookup = _table_with_miss((0.5, 2.0), 9.75, 0.0)
    assert tables.misses(PROBE_SLEWS, PROBE_LOADS, lookup, 5, 2, along_first=True) == []
    assert tables.misses(PROBE_LOADS, PROBE_SLEWS, lookup, 5, 2, along_first=False) == []


def test_cell_centers():
    print("centres of a 3 by 3 grid")
    assert tables.cell_centers(PROBE_SLEWS, PROBE_LOADS) == [(0.2, 1.5), (0.2, 3.0), (0.5, 1.5), (0.5, 3.0)]


# Median against the kit

KIT_ARC = Arc("sg13g2_IOPadOut4mA", "c2p", "pad")
KIT_HEADER = SimpleNamespace(tables={(KIT_ARC.cell, KIT_ARC.pin, KIT_ARC.related, KIT_ARC.timing_type, "cell_rise"):
                                     (SLEWS, LOADS, VALUES)})


def _scaled(slews, loads, scale):
    # the kit's values at its own points, scaled; off-grid points get the kit's bilinear value
    return {"index_1": slews, "index_2": loads,
            "values": [[scale * tables.bilinear(SLEWS, LOADS, VALUES, x, y) for y in loads] for x in slews]}


def test_kit_median_counts_the_kit_points_on_the_edge():
    print("table from 1 to 2 ns and 10 to 20 pF holds four kit points")
    median, errors = tables.kit_median(KIT_HEADER, KIT_ARC, "cell_rise", _scaled([1.0, 2.0], [10.0, 20.0], 1.1))
    assert median == pytest.approx(10.0)
    assert [(error["slew"], error["load"]) for error in errors] == [(1.0, 10.0), (1.0, 20.0), (2.0, 10.0), (2.0, 20.0)]


def test_kit_median_just_short_of_a_kit_point():
    print("table ending just short of the kit's 2 ns slew")
    _, errors = tables.kit_median(KIT_HEADER, KIT_ARC, "cell_rise", _scaled([1.0, 2.0 - 1e-9], [10.0, 20.0], 1.1))
    assert [(error["slew"], error["load"]) for error in errors] == [(1.0, 10.0), (1.0, 20.0)]


def test_kit_median_of_unequal_errors():
    # errors of 10 percent at the 1 ns slew and 30 percent at 2 ns; the median of the four is 20
    print("kit median of two rows with unequal errors")
    table = _scaled([1.0, 2.0], [10.0, 20.0], 1.1)
    table["values"][1] = [1.3 * value for value in (3.0, 7.0)]
    median, _ = tables.kit_median(KIT_HEADER, KIT_ARC, "cell_rise", table)
    assert median == pytest.approx(20.0)


def test_kit_median_without_kit_points():
    print("table between the kit's grid points")
    with pytest.raises(tables.TableError, match="no kit grid point"):
        tables.kit_median(KIT_HEADER, KIT_ARC, "cell_rise", _scaled([1.1, 1.9], [11.0, 19.0], 1.0))


def test_kit_median_of_a_table_the_kit_lacks():
    print("cell_fall, which the made-up kit lacks")
    with pytest.raises(KeyError):
        tables.kit_median(KIT_HEADER, KIT_ARC, "cell_fall", _scaled([1.0, 2.0], [10.0, 20.0], 1.0))
