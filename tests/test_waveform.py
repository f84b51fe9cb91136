"""Tests of waveform reading and the whole-cycle DFT."""

import math

import numpy as np
import pytest

from daesp.waveform import MeasurementError, extremes, mean, phasor, read_wrdata

FREQUENCY = 2.44e9
CASES = __import__("pathlib").Path(__file__).parent / "cases"


def tone(amplitude, phase=0.0, offset=0.0, second=0.0, cycles=20, points=64):
    """Sampled sine with an offset and a second harmonic."""
    time = np.arange(cycles * points) / (points * FREQUENCY)
    omega = 2 * math.pi * FREQUENCY
    value = offset + amplitude * np.cos(omega * time + phase) + second * np.cos(2 * omega * time)
    return time, value


def test_phasor_known_amplitude_and_phase():
    time, value = tone(0.75, phase=0.4, offset=1.1, second=0.3)
    result = phasor(time, value, FREQUENCY, start=5 / FREQUENCY, cycles=10)
    assert abs(result) == pytest.approx(0.75, rel=1e-6)
    assert np.angle(result) == pytest.approx(0.4, abs=1e-6)


def test_phasor_sign_shows_in_phase():
    time, value = tone(0.5)
    positive = phasor(time, value, FREQUENCY, 0.0, 10)
    negative = phasor(time, -value, FREQUENCY, 0.0, 10)
    assert positive.real == pytest.approx(0.5, rel=1e-6)
    assert negative.real == pytest.approx(-0.5, rel=1e-6)


def test_second_harmonic():
    time, value = tone(0.75, second=0.3)
    assert abs(phasor(time, value, FREQUENCY, 0.0, 10, harmonic=2)) == pytest.approx(0.3, rel=1e-6)


def test_mean_and_extremes():
    time, value = tone(0.5, offset=1.2)
    assert mean(time, value, FREQUENCY, 0.0, 10) == pytest.approx(1.2, abs=1e-9)
    low, high = extremes(time, value, FREQUENCY, 0.0, 10)
    assert low == pytest.approx(0.7, abs=1e-3)
    assert high == pytest.approx(1.7, abs=1e-3)


def test_window_outside_data_fails():
    time, value = tone(0.5, cycles=5)
    with pytest.raises(MeasurementError):
        phasor(time, value, FREQUENCY, 0.0, 10)


def test_sparse_window_fails():
    time, value = tone(0.5, points=4)
    with pytest.raises(MeasurementError):
        phasor(time, value, FREQUENCY, 0.0, 10)


def test_read_wrdata(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text(" time v(out)\n 0.0 0.5\n 1e-12 0.25\n")
    data = read_wrdata(path)
    assert list(data) == ["time", "v(out)"]
    assert data["v(out)"][1] == 0.25


@pytest.mark.parametrize("name", ["garbled_wave.txt", "short_row_wave.txt", "absent.txt"])
def test_bad_waveform_file_fails(name):
    with pytest.raises(MeasurementError):
        read_wrdata(CASES / name)


@pytest.mark.parametrize("cycles", [0, 0.5, 2.5])
def test_window_of_a_part_cycle_fails(cycles):
    time, value = tone(0.5)
    with pytest.raises(MeasurementError):
        phasor(time, value, FREQUENCY, 0.0, cycles)


@pytest.mark.parametrize("reader", [phasor, mean, extremes])
def test_non_finite_sample_fails(reader):
    time, value = tone(0.5)
    value[100] = np.nan
    with pytest.raises(MeasurementError):
        reader(time, value, FREQUENCY, 0.0, 10)
    # The same sample outside the window is not read
    reader(time, value, FREQUENCY, 5 / FREQUENCY, 10)


def test_harmonic_above_the_sampling_fails():
    print("reading the fifth harmonic from 8 samples a cycle")
    time, value = tone(0.5, points=8)
    assert abs(phasor(time, value, FREQUENCY, 0.0, 10, harmonic=3)) == pytest.approx(0.0, abs=1e-9)
    with pytest.raises(MeasurementError):
        phasor(time, value, FREQUENCY, 0.0, 10, harmonic=5)
