"""Waveform measurement tests"""

import math

import numpy as np
import pytest

from padrate import measure

# Liberty's thresholds of the kit, with no derating
KIT_THRESHOLDS = {"input": 50, "output": 50, "lower": 10, "upper": 90}


# Crossings

# A pulse 0 to 2 V and back, then a second, lower rise; times in ns
PULSE_TIME = [0, 1, 3, 4, 6, 7, 8]
PULSE_VOLTS = [0, 0, 2, 2, 0, 0, 1]


def test_rising_crossing():
    print("rising crossing at 0.5 V")
    assert measure.crossing(PULSE_TIME, PULSE_VOLTS, 0.5, rising=True) == pytest.approx(1.5)


def test_falling_crossing():
    print("falling crossing at 0.5 V")
    assert measure.crossing(PULSE_TIME, PULSE_VOLTS, 0.5, rising=False) == pytest.approx(5.5)


def test_crossing_past_a_start_above_the_level():
    # A waveform that starts high and dips has its first rise after the dip, not at time zero
    print("rise after a dip")
    assert measure.crossing([0, 1, 2], [1.0, 0.0, 1.0], 0.5, rising=True) == pytest.approx(1.5)


def test_crossing_at_a_sample():
    print("crossing exactly at a sample")
    assert measure.crossing(PULSE_TIME, PULSE_VOLTS, 2.0, rising=True) == pytest.approx(3.0)
    assert measure.crossing(PULSE_TIME, PULSE_VOLTS, 1.0, rising=True) == pytest.approx(2.0)


def test_level_never_crossed():
    print("levels never crossed")
    assert measure.crossing(PULSE_TIME, PULSE_VOLTS, 2.5, rising=True) is None
    assert measure.crossing(PULSE_TIME, PULSE_VOLTS, -0.5, rising=False) is None


def test_crossing_after_a_time():
    print("second rise after 5 ns")
    assert measure.crossing(PULSE_TIME, PULSE_VOLTS, 0.5, rising=True, after=1.4) == pytest.approx(1.5)
    assert measure.crossing(PULSE_TIME, PULSE_VOLTS, 0.5, rising=True, after=5.0) == pytest.approx(7.5)


def test_crossing_just_after_a_crossing():
    print("rise at 1.5 ns asked for after 1.6 ns")
    assert measure.crossing(PULSE_TIME, PULSE_VOLTS, 0.5, rising=True, after=1.6) == pytest.approx(7.5)


@pytest.mark.parametrize("time, volts", [
    ([], []),
    ([0.0], [1.0]),
    ([0, 1, 2], [0, 1]),
    ([0, 1, 2], [0, math.nan, 2]),
    ([0, 1, 2], [0, math.inf, 2]),
], ids=["empty", "single", "ragged", "nan", "inf"])
def test_garbled_waveform(time, volts):
    print(f"garbled waveform {time} {volts}")
    with pytest.raises(measure.MeasureError):
        measure.crossing(time, volts, 0.5, rising=True)


def test_nan_time():
    print("NaN in the time vector")
    with pytest.raises(measure.MeasureError):
        measure.crossing([0, math.nan, 2], [0, 1, 2], 0.5, rising=True)


# Delay and transition

# Input ramp 0 to 1.2 V from 1 to 2 ns, so its 50 percent point is at 1.5 ns
TIME = [0, 1, 2, 3, 7, 8]
INPUT_RISE = [0, 0, 1.2, 1.2, 1.2, 1.2]
INPUT_FALL = [1.2, 1.2, 0, 0, 0, 0]

# Output in two slopes so that its 10 and 90 percent points lie at unequal distances from the 50 percent point:
# half the swing from 2 to 3 ns, the other half from 3 to 7 ns
OUTPUT_FALL = [3.3, 3.3, 3.3, 1.65, 0, 0]
OUTPUT_RISE = [0, 0, 0, 1.65, 3.3, 3.3]


def test_falling_output_from_rising_input():
    # 90 percent (2.97 V) at 2.2 ns, 50 percent at 3 ns, 10 percent (0.33 V) at 3 + 0.8 * 4 = 6.2 ns
    print("negative-unate style: input rises, output falls")
    values = measure.timing(TIME, INPUT_RISE, OUTPUT_FALL, 1.2, 3.3, output_rising=False, input_rising=True,
                            thresholds=KIT_THRESHOLDS)
    assert values["delay"] == pytest.approx(1.5)
    assert values["transition"] == pytest.approx(4.0)


def test_rising_output_from_rising_input():
    # 10 percent at 2.2 ns, 50 percent at 3 ns, 90 percent at 6.2 ns
    print("positive-unate style: input rises, output rises")
    values = measure.timing(TIME, INPUT_RISE, OUTPUT_RISE, 1.2, 3.3, output_rising=True, input_rising=True,
                            thresholds=KIT_THRESHOLDS)
    assert values["delay"] == pytest.approx(1.5)
    assert values["transition"] == pytest.approx(4.0)


def test_falling_output_from_falling_input():
    print("positive-unate style: input falls, output falls")
    values = measure.timing(TIME, INPUT_FALL, OUTPUT_FALL, 1.2, 3.3, output_rising=False, input_rising=False,
                            thresholds=KIT_THRESHOLDS)
    assert values["delay"] == pytest.approx(1.5)
    assert values["transition"] == pytest.approx(4.0)


def test_unequal_thresholds_and_derate():
    # Input at 25 percent (0.3 V) at 1.25 ns; output 40 percent (1.32 V) on the slow slope at 3 + 0.2 * 4 = 3.8 ns;
    # 20 percent (0.66 V) at 3 + 0.6 * 4 = 5.4 ns, 70 percent (2.31 V) at 2 + 0.6 = 2.6 ns; 2.8 ns derated by 0.7
    print("falling output at 25/40/20/70 percent, derate 0.7")
    thresholds = {"input": 25, "output": 40, "lower": 20, "upper": 70, "derate": 0.7}
    values = measure.timing(TIME, INPUT_RISE, OUTPUT_FALL, 1.2, 3.3, output_rising=False, input_rising=True,
                            thresholds=thresholds)
    assert values["delay"] == pytest.approx(3.8 - 1.25)
    assert values["transition"] == pytest.approx(2.8 / 0.7)


def test_swapped_output_edge_fails():
    print("output edge given the wrong way round")
    with pytest.raises(measure.MeasureError, match="output"):
        measure.timing(TIME, INPUT_RISE, OUTPUT_FALL, 1.2, 3.3, output_rising=True, input_rising=True,
                       thresholds=KIT_THRESHOLDS)


def test_swapped_input_edge_fails():
    print("input edge given the wrong way round")
    with pytest.raises(measure.MeasureError, match="input"):
        measure.timing(TIME, INPUT_RISE, OUTPUT_FALL, 1.2, 3.3, output_rising=False, input_rising=False,
                       thresholds=KIT_THRESHOLDS)


def test_output_short_of_its_lower_threshold():
    # The output stops at 0.4 V, just above its 10 percent level of 0.33 V
    print("output that never reaches 10 percent")
    short = [3.3, 3.3, 3.3, 1.65, 0.4, 0.4]
    with pytest.raises(measure.MeasureError, match="output"):
        measure.timing(TIME, INPUT_RISE, short, 1.2, 3.3, output_rising=False, input_rising=True,
                       thresholds=KIT_THRESHOLDS)


# Charge

# Times in ns and currents in mA, so that charges come out in pC
def test_charge_of_a_constant_current():
    # 2 mA for 5 ns is 10 pC
    print("constant current from 2 to 7 ns")
    time = np.arange(0, 10.5, 0.5)
    current = np.full(time.size, 2.0)
    assert measure.charge(time, current, 2.0, 7.0) == pytest.approx(10.0)


def test_charge_of_a_ramp():
    # Current rising 0 to 4 mA over 4 ns carries 8 pC
    print("current ramp over 4 ns")
    time = np.linspace(0, 4, 9)
    assert measure.charge(time, time, 0.0, 4.0) == pytest.approx(8.0)


def test_charge_window_between_samples():
    print("window from 2.25 to 7.25 ns on a 0.5 ns grid")
    time = np.arange(0, 10.5, 0.5)
    current = np.full(time.size, 2.0)
    assert measure.charge(time, current, 2.25, 7.25) == pytest.approx(10.0)


def test_charge_outside_the_waveform():
    print("window past the last sample")
    with pytest.raises(measure.MeasureError):
        measure.charge([0, 1, 2], [1, 1, 1], 0.5, 2.5)


def test_charge_of_ragged_vectors():
    print("ragged time and current")
    with pytest.raises(measure.MeasureError):
        measure.charge([0, 1, 2], [1, 1], 0, 2)


def test_charge_of_nan_current():
    print("NaN in the current")
    with pytest.raises(measure.MeasureError):
        measure.charge([0, 1, 2], [1, math.nan, 1], 0, 2)


# Driver release

# Input falling 1.2 to 0 V from 1 to 2 ns, so its 50 percent point is at 1.5 ns. The pad current is held at 2 mA
# until 2 ns, falls to half of that by 3 ns and to zero by 7 ns, so its 90, 50 and 10 percent shares come at 2.2,
# 3 and 6.2 ns. The reference time of 0.5 ns lies ahead of the edge.
HELD = [2.0, 2.0, 2.0, 1.0, 0.0, 0.0]
BEFORE = 0.5


@pytest.mark.parametrize("sign", [1, -1], ids=["into-cell", "out-of-cell"])
def test_release(sign):
    print(f"release of a {sign * 2} mA pad current")
    values = measure.release(TIME, INPUT_FALL, [sign * value for value in HELD], 1.2, BEFORE, KIT_THRESHOLDS)
    assert values["delay"] == pytest.approx(1.5)
    assert values["transition"] == pytest.approx(4.0)


@pytest.mark.parametrize("sign", [1, -1], ids=["into-cell", "out-of-cell"])
def test_release_at_unequal_thresholds_and_derate(sign):
    # Input at 25 percent (0.3 V) at 1.75 ns; 40 percent share at 3 + 0.2 * 4 = 3.8 ns; 70 percent at 2.6 ns,
    # 20 percent at 3 + 0.6 * 4 = 5.4 ns; 2.8 ns derated by 0.7
    print(f"release of a {sign * 2} mA pad current at 25/40/20/70 percent, derate 0.7")
    thresholds = {"input": 25, "output": 40, "lower": 20, "upper": 70, "derate": 0.7}
    values = measure.release(TIME, INPUT_FALL, [sign * value for value in HELD], 1.2, BEFORE, thresholds)
    assert values["delay"] == pytest.approx(3.8 - 1.75)
    assert values["transition"] == pytest.approx(2.8 / 0.7)


def test_release_takes_its_share_at_the_reference_time():
    # Held at 4 mA until 0.6 ns, then 2 mA: against the 2 mA at 1 ns the shares come as in test_release
    print("reference taken at 1 ns, after a step in the held current")
    time = [0, 0.6, 0.6001, 1, 2, 3, 7, 8]
    source = [1.2, 1.2, 1.2, 1.2, 0, 0, 0, 0]
    current = [4.0, 4.0, 2.0, 2.0, 2.0, 1.0, 0.0, 0.0]
    values = measure.release(time, source, current, 1.2, 1.0, KIT_THRESHOLDS)
    assert values["delay"] == pytest.approx(1.5)
    assert values["transition"] == pytest.approx(4.0)


def test_release_ignores_a_dip_before_the_reference_time():
    print("current dips to zero at 0.25 ns and recovers before 0.5 ns")
    time = [0, 0.2, 0.25, 0.3, 1, 2, 3, 7, 8]
    source = [1.2, 1.2, 1.2, 1.2, 1.2, 0, 0, 0, 0]
    current = [2.0, 2.0, 0.0, 2.0, 2.0, 2.0, 1.0, 0.0, 0.0]
    values = measure.release(time, source, current, 1.2, BEFORE, KIT_THRESHOLDS)
    assert values["delay"] == pytest.approx(1.5)
    assert values["transition"] == pytest.approx(4.0)


def test_release_just_past_the_lower_share():
    # The current ends at 0.198 mA, a share of 0.099, so its 10 percent share comes just before 7 ns
    print("current that ends at 9.9 percent of its held value")
    values = measure.release(TIME, INPUT_FALL, [2.0, 2.0, 2.0, 1.0, 0.198, 0.198], 1.2, BEFORE, KIT_THRESHOLDS)
    assert values["transition"] == pytest.approx(3 + 4 * 0.4 / 0.401 - 2.2)


@pytest.mark.parametrize("sign", [1, -1], ids=["into-cell", "out-of-cell"])
def test_release_short_of_the_lower_share(sign):
    # The current stops at 0.202 mA, a share of 0.101, just above its 10 percent share
    print(f"current of sign {sign} that stops at 10.1 percent of its held value")
    current = [sign * value for value in (2.0, 2.0, 2.0, 1.0, 0.202, 0.202)]
    with pytest.raises(measure.MeasureError, match="current"):
        measure.release(TIME, INPUT_FALL, current, 1.2, BEFORE, KIT_THRESHOLDS)


def test_release_without_current_before_the_edge():
    print("no pad current at the reference time")
    with pytest.raises(measure.MeasureError, match="no current"):
        measure.release(TIME, INPUT_FALL, [0.0, 0.0, 2.0, 1.0, 0.0, 0.0], 1.2, BEFORE, KIT_THRESHOLDS)


@pytest.mark.parametrize("source", [INPUT_RISE, [1.2] * 6, [0.0] * 6], ids=["rising", "high", "low"])
def test_release_without_a_falling_input(source):
    print(f"input {source} never falls through 0.6 V")
    with pytest.raises(measure.MeasureError, match="input"):
        measure.release(TIME, source, HELD, 1.2, BEFORE, KIT_THRESHOLDS)


def test_release_of_a_rising_current():
    print("pad current that rises instead of falling")
    with pytest.raises(measure.MeasureError, match="current"):
        measure.release(TIME, INPUT_FALL, [0.2, 0.2, 0.2, 1.0, 2.0, 2.0], 1.2, BEFORE, KIT_THRESHOLDS)


@pytest.mark.parametrize("time, source, current", [
    (TIME, INPUT_FALL, HELD[:5]),
    (TIME, INPUT_FALL[:5], HELD),
    (TIME[:5], INPUT_FALL, HELD),
    ([], [], []),
    (TIME, INPUT_FALL, [2.0, 2.0, math.nan, 1.0, 0.0, 0.0]),
    (TIME, [1.2, 1.2, math.nan, 0, 0, 0], HELD),
    ([0, 1, math.nan, 3, 7, 8], INPUT_FALL, HELD),
    (TIME, INPUT_FALL, [2.0, 2.0, 2.0, 1.0, math.inf, 0.0]),
], ids=["short-current", "short-source", "short-time", "empty", "nan-current", "nan-source", "nan-time",
        "inf-current"])
def test_release_of_a_garbled_waveform(time, source, current):
    print(f"garbled release waveform: {len(time)} times, {len(source)} inputs, {len(current)} currents")
    with pytest.raises(measure.MeasureError):
        measure.release(time, source, current, 1.2, BEFORE, KIT_THRESHOLDS)


@pytest.mark.parametrize("before", [-0.5, 8.5], ids=["ahead", "past"])
def test_release_reference_time_outside_the_waveform(before):
    print(f"reference time {before} ns outside the 0 to 8 ns waveform")
    with pytest.raises(measure.MeasureError):
        measure.release(TIME, INPUT_FALL, HELD, 1.2, before, KIT_THRESHOLDS)
