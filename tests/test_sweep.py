"""Tests of the power sweep figures."""

import numpy as np
import pytest

from daesp.sweep import (available_power, compression_point, dbm, interpolate,
                         load_power, power_added_efficiency, worst)
from daesp.waveform import MeasurementError


def test_available_and_load_power():
    assert available_power(2.0, 50.0) == pytest.approx(0.01)
    assert load_power(1.0, 50.0) == pytest.approx(0.01)
    assert dbm(0.01) == pytest.approx(10.0)


def test_compression_point_of_known_curve():
    # Gain of 20 dB falling exactly 1 dB at 0 dBm input
    inputs = np.arange(-20.0, 4.0, 1.0)
    gain = 20.0 - np.clip(inputs + 1.0, 0.0, None) / 1.0
    outputs = inputs + gain
    output_point, input_point, _ = compression_point(inputs, outputs)
    assert input_point == pytest.approx(0.0, abs=1e-9)
    assert output_point == pytest.approx(19.0, abs=1e-9)


def test_compression_point_interpolates_between_levels():
    inputs = np.array([-10.0, -8.0, -6.0])
    outputs = np.array([10.0, 11.5, 12.0])
    output_point, input_point, index = compression_point(inputs, outputs)
    assert index == 2
    assert input_point == pytest.approx(-8.0 + 2.0 / 3.0)
    assert output_point == pytest.approx(11.0 + 2.0 / 3.0)


def test_no_compression_fails():
    with pytest.raises(MeasurementError):
        compression_point([-10.0, -5.0], [10.0, 15.0])


def test_falling_input_fails():
    with pytest.raises(MeasurementError):
        compression_point([-5.0, -10.0], [15.0, 10.0])


def test_efficiency_sign_and_scale():
    assert power_added_efficiency(0.02, 0.001, 0.1) == pytest.approx(19.0)
    assert power_added_efficiency(0.001, 0.02, 0.1) == pytest.approx(-19.0)
    with pytest.raises(MeasurementError):
        power_added_efficiency(0.02, 0.0, 0.0)


def test_worst_in_both_orders():
    assert worst({"m1": 1.7, "m4": 1.9}) == ("m4", 1.9)
    assert worst({"m4": 1.9, "m1": 1.7}) == ("m4", 1.9)
    assert worst({"m1": 0.2, "m4": -0.1}, highest=False) == ("m4", -0.1)
    assert worst({"m4": -0.1, "m1": 0.2}, highest=False) == ("m4", -0.1)
    with pytest.raises(MeasurementError):
        worst({})


def test_interpolate_refuses_extrapolation():
    assert interpolate(1.5, [1.0, 2.0], [10.0, 20.0]) == pytest.approx(15.0)
    with pytest.raises(MeasurementError):
        interpolate(2.5, [1.0, 2.0], [10.0, 20.0])


def test_efficiency_level_by_level():
    output_w = np.array([0.02, 0.001])
    input_w = np.array([0.001, 0.02])
    assert power_added_efficiency(output_w, input_w, np.array([0.1, 0.1])) == pytest.approx([19.0, -19.0])
    with pytest.raises(MeasurementError):
        power_added_efficiency(output_w, input_w, np.array([0.1, 0.0]))
