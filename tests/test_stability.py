"""Tests of the S-parameter reduction."""

from pathlib import Path

import numpy as np
import pytest
import skrf

from daesp.stability import (band_gain_db, edwards_sinsky_mu, mixed_mode,
                             read_sparameters, rollett_k)
from daesp.waveform import MeasurementError

CASES = Path(__file__).parent / "cases"


def two_port(s11, s21, s12, s22, points=3):
    frequency = skrf.Frequency(1, 3, points, "GHz")
    s = np.zeros((points, 2, 2), dtype=complex)
    s[:, 0, 0], s[:, 1, 0], s[:, 0, 1], s[:, 1, 1] = s11, s21, s12, s22
    return skrf.Network(frequency=frequency, s=s, z0=50)


def test_unilateral_amplifier_is_stable():
    network = two_port(0.0, 4.0, 0.0, 0.3)
    with np.errstate(divide="ignore"):
        assert np.all(rollett_k(network) > 1)
    assert edwards_sinsky_mu(network)[0] == pytest.approx(1 / 0.3)


def test_known_k_and_mu():
    # Values worked by hand: delta = 0.25 - 0.5 = -0.25
    network = two_port(0.5, 2.5, 0.2, 0.5)
    k_expected = (1 - 0.25 - 0.25 + 0.0625) / (2 * 0.5)
    mu_expected = (1 - 0.25) / (abs(0.5 + 0.25 * 0.5) + 0.5)
    assert rollett_k(network)[0] == pytest.approx(k_expected)
    assert edwards_sinsky_mu(network)[0] == pytest.approx(mu_expected)


def test_feedback_makes_k_fall():
    stable = two_port(0.2, 2.0, 0.05, 0.2)
    unstable = two_port(0.2, 2.0, 0.6, 0.2)
    assert rollett_k(stable)[0] > 1
    assert rollett_k(unstable)[0] < 1
    assert edwards_sinsky_mu(unstable)[0] < 1


def test_mixed_mode_of_crossed_lines():
    frequency = skrf.Frequency(1, 2, 2, "GHz")
    s = np.zeros((2, 4, 4), dtype=complex)
    s[:, 3, 0] = s[:, 0, 3] = 1
    s[:, 2, 1] = s[:, 1, 2] = 1
    differential, common = mixed_mode(skrf.Network(frequency=frequency, s=s, z0=50))
    assert differential.s[0, 1, 0] == pytest.approx(-1)
    assert common.s[0, 1, 0] == pytest.approx(1)


def test_mixed_mode_keeps_modes_apart():
    # A balanced amplifier of gain a on each line gives a in both modes
    frequency = skrf.Frequency(1, 2, 2, "GHz")
    s = np.zeros((2, 4, 4), dtype=complex)
    s[:, 2, 0] = s[:, 3, 1] = 3.0
    differential, common = mixed_mode(skrf.Network(frequency=frequency, s=s, z0=50))
    assert differential.s[0, 1, 0] == pytest.approx(3.0)
    assert common.s[0, 1, 0] == pytest.approx(3.0)
    assert differential.s[0, 0, 1] == pytest.approx(0.0)


def test_band_gain_picks_lowest():
    network = two_port(0.0, 1.0, 0.0, 0.0)
    network.s[:, 1, 0] = [10.0, 3.0, 5.0]
    assert band_gain_db(network, 1.5e9, 3e9) == pytest.approx(20 * np.log10(3.0))
    network.s[:, 1, 0] = [10.0, 5.0, 3.0]
    assert band_gain_db(network, 1.5e9, 3e9) == pytest.approx(20 * np.log10(3.0))
    with pytest.raises(MeasurementError):
        band_gain_db(network, 5e9, 6e9)


def test_read_sparameters(tmp_path):
    path = tmp_path / "s.txt"
    path.write_text(" frequency S_1_1 S_1_1 S_2_1 S_2_1 S_1_2 S_1_2 S_2_2 S_2_2\n"
                    " 1e9 0.1 0.2 3.0 -1.0 0.01 0.0 0.3 0.0\n")
    network = read_sparameters(path, [1, 2])
    assert network.s[0, 1, 0] == pytest.approx(3.0 - 1.0j)
    assert network.s[0, 0, 0] == pytest.approx(0.1 + 0.2j)


@pytest.mark.parametrize("name", ["sparams_missing_s21.txt", "absent.txt"])
def test_bad_sparameter_file_fails(name):
    with pytest.raises(MeasurementError):
        read_sparameters(CASES / name, [1, 2])
