"""Measurement tests"""

import numpy as np
import pytest

from assaysense import measure
from assaysense.measure import MeasureError

NS = 1e-9


def trapezoid_pulse():
    """0 V, ramp to 1.8 V over 1 to 2 ns, hold, ramp back down over 5 to 5.5 ns."""
    time = np.array([0, 1, 2, 5, 5.5, 8]) * NS
    volts = np.array([0, 0, 1.8, 1.8, 0, 0])
    return time, volts


def test_crossings_are_interpolated():
    time, volts = trapezoid_pulse()
    np.testing.assert_allclose(measure.crossings(time, volts, 0.9, "rise"), [1.5 * NS])
    np.testing.assert_allclose(measure.crossings(time, volts, 0.9, "fall"), [5.25 * NS])
    np.testing.assert_allclose(measure.crossings(time, volts, 0.45, "either"),
                               [1.25 * NS, 5.375 * NS])


def test_rise_and_fall_are_not_swapped():
    time, volts = trapezoid_pulse()
    assert measure.cross(time, volts, 0.9, "rise") < measure.cross(time, volts, 0.9, "fall")


def test_touching_the_level_counts_once():
    time = np.array([0, 1, 2, 3]) * NS
    volts = np.array([0, 0.9, 1.8, 1.8])
    assert len(measure.crossings(time, volts, 0.9, "either")) == 1


def test_nth_crossing_after_a_time():
    time = np.linspace(0, 10 * NS, 2001)
    volts = 0.9 + 0.9 * np.sin(2 * np.pi * time / (2 * NS))
    # Rising crossings of mid-rail fall at 0, 2, 4 ... ns
    assert measure.cross(time, volts, 0.9, "rise", after=3 * NS) == pytest.approx(4 * NS, abs=1e-13)
    assert measure.cross(time, volts, 0.9, "rise", after=3 * NS, nth=2) == pytest.approx(
        6 * NS, abs=1e-13)
    assert measure.cross(time, volts, 0.9, "fall", after=2.5 * NS) == pytest.approx(
        3 * NS, abs=1e-13)


def test_missing_crossing_fails():
    time, volts = trapezoid_pulse()
    with pytest.raises(MeasureError, match="dout has 0 rise crossings"):
        measure.cross(time, volts, 0.9, "rise", after=2 * NS, name="dout")
    with pytest.raises(MeasureError, match="before 1.000 ns"):
        measure.cross(time, volts, 0.9, "rise", before=1 * NS)
    with pytest.raises(MeasureError):
        measure.cross(time, volts, 2.0, "either")


def test_bad_edge_name_fails():
    time, volts = trapezoid_pulse()
    with pytest.raises(ValueError):
        measure.crossings(time, volts, 0.9, "up")


def test_delay_from_trigger_to_target():
    time = np.array([0, 1, 1.1, 3, 3.4, 6]) * NS
    trigger = np.array([0, 0, 1.8, 1.8, 1.8, 1.8])
    target = np.array([1.8, 1.8, 1.8, 1.8, 0, 0])
    # Trigger crosses at 1.05 ns, target falls through 0.9 V at 3.2 ns
    found = measure.delay(time, trigger, 0.9, "rise", target, 0.9, "fall")
    assert found == pytest.approx(2.15 * NS)
    with pytest.raises(MeasureError):
        measure.delay(time, trigger, 0.9, "rise", target, 0.9, "rise")


def test_delay_ignores_target_edges_before_the_trigger():
    time = np.array([0, 1, 2, 3, 4, 5, 6]) * NS
    trigger = np.array([0, 0, 0, 1.8, 1.8, 1.8, 1.8])
    target = np.array([0, 1.8, 0, 0, 1.8, 1.8, 1.8])
    found = measure.delay(time, trigger, 0.9, "rise", target, 0.9, "rise")
    assert found == pytest.approx(1.0 * NS)


@pytest.mark.parametrize("values, name", [
    ({"read0": 0.61, "read1": 0.74}, "read1"),
    ({"read1": 0.61, "read0": 0.74}, "read0"),
    ({"read0": 0.74, "read1": 0.61}, "read0"),
    ({"read1": 0.74, "read0": 0.61}, "read1"),
])
def test_worst_is_the_larger_in_either_order(values, name):
    assert measure.worst(values) == (name, 0.74)


def test_worst_refuses_nothing_and_nan():
    with pytest.raises(MeasureError):
        measure.worst({})
    with pytest.raises(MeasureError):
        measure.worst({"read0": 0.5, "read1": float("nan")})


def test_supply_charge_of_a_known_current():
    # A source feeding 1 mA for 2 ns and then 3 mA for 1 ns reads -1 mA and -3 mA
    time = np.array([0, 2, 2.000001, 3, 4]) * NS
    current = np.array([-1e-3, -1e-3, -3e-3, -3e-3, -3e-3])
    assert measure.supply_charge(time, current, 0, 3 * NS) == pytest.approx(5e-12, rel=1e-5)
    assert measure.supply_energy(time, current, 1.8, 0, 3 * NS) == pytest.approx(9e-12, rel=1e-5)


def test_charge_window_is_cut_between_samples():
    time = np.array([0, 10]) * NS
    current = np.array([0, -10e-3])
    # Over 2 to 4 ns the current ramps from -2 to -4 mA, so 6 pC
    assert measure.supply_charge(time, current, 2 * NS, 4 * NS) == pytest.approx(6e-12)


def test_charge_sign_follows_the_source_current():
    time = np.array([0, 1]) * NS
    assert measure.supply_charge(time, np.array([2e-3, 2e-3]), 0, 1 * NS) == pytest.approx(-2e-12)


def test_charge_window_outside_the_waveform_fails():
    time = np.array([0, 10]) * NS
    current = np.array([-1e-3, -1e-3])
    with pytest.raises(MeasureError, match="outside"):
        measure.supply_charge(time, current, 5 * NS, 11 * NS)
    with pytest.raises(MeasureError, match="empty"):
        measure.supply_charge(time, current, 5 * NS, 5 * NS)


def test_decode_and_count_errors():
    time = np.array([0, 1, 2, 3, 4]) * NS
    dout = np.array([1.7, 1.7, 1.6, 0.2, 0.2])
    instants = [0.5 * NS, 1.5 * NS, 3.5 * NS]
    bits = measure.decode(time, dout, instants, 0.9)
    assert bits == [1, 1, 0]
    assert measure.bit_errors(bits, [1, 1, 0]) == 0
    assert measure.bit_errors(bits, [0, 1, 1]) == 2
    with pytest.raises(MeasureError):
        measure.bit_errors(bits, [1, 1])


def test_margins_are_negative_on_the_wrong_side():
    time = np.array([0, 4]) * NS
    dout = np.array([1.7, 1.7])
    np.testing.assert_allclose(measure.margins(time, dout, [1 * NS, 2 * NS], [1, 0], 0.9),
                               [0.8, -0.8])


def test_sampling_outside_the_waveform_fails():
    time = np.array([0, 4]) * NS
    with pytest.raises(MeasureError, match="outside"):
        measure.decode(time, np.array([0.0, 0.0]), [5 * NS], 0.9)
