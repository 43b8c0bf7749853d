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
