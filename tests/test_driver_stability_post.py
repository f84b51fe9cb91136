"""Known-answer tests of the driver's stability figures."""

import numpy as np
import pytest

from daesp import driver_stability_post
from daesp.waveform import MeasurementError


def write_four_port(path, forward, forward_cross, reverse, reverse_cross, reflection=0.3):
    """A balanced four-port, inputs on ports 1 and 2 and drains on 3 and 4."""
    frequencies = np.logspace(8, 10, 41)
    s = np.zeros((4, 4), dtype=complex)
    for port in range(4):
        s[port, port] = reflection
    s[2, 0] = s[3, 1] = forward
    s[3, 0] = s[2, 1] = forward_cross
    s[0, 2] = s[1, 3] = reverse
    s[0, 3] = s[1, 2] = reverse_cross
    header = ["frequency"]
    keys = [(i, j) for j in range(4) for i in range(4)]
    for i, j in keys:
        header += [f"S_{i + 1}_{j + 1}"] * 2
    rows = []
    for frequency in frequencies:
        row = [frequency]
        for i, j in keys:
            row += [s[i, j].real, s[i, j].imag]
        rows.append(" ".join(f"{value:.10e}" for value in row))
    path.write_text(" ".join(header) + "\n" + "\n".join(rows) + "\n")


def rollett(s21, s12, reflection=0.3):
    delta = reflection ** 2 - s21 * s12
    return (1 - 2 * reflection ** 2 + abs(delta) ** 2) / (2 * abs(s21 * s12))


def test_common_mode_lower(tmp_path):
    print("reading a four-port whose common mode has the more feedback")
    write_four_port(tmp_path / "driver_sparams.txt", 2.0, 0.5, 0.05, 0.01)
    figures = driver_stability_post.measure(tmp_path)
    # Differential S21 1.5 and S12 0.04, common-mode S21 2.5 and S12 0.06
    assert figures["k_differential"] == pytest.approx(rollett(1.5, 0.04))
    assert figures["k_common"] == pytest.approx(rollett(2.5, 0.06))
    assert figures["k_min"] == pytest.approx(2.7453, abs=1e-4)
    assert figures["mu_differential"] == pytest.approx(0.91 / (0.291 + 0.06))
    assert figures["mu_common"] == pytest.approx(0.91 / (0.318 + 0.15))


def test_differential_lower(tmp_path):
    print("reading the same four-port with the modes swapped")
    write_four_port(tmp_path / "driver_sparams.txt", 2.0, -0.5, 0.05, -0.01)
    figures = driver_stability_post.measure(tmp_path)
    assert figures["k_differential"] == pytest.approx(2.7453, abs=1e-4)
    assert figures["k_common"] == pytest.approx(rollett(1.5, 0.04))
    assert figures["k_min"] == pytest.approx(2.7453, abs=1e-4)
    assert figures["mu_differential"] == pytest.approx(0.91 / (0.318 + 0.15))


def test_strong_feedback_falls_below_one(tmp_path):
    print("reading a four-port with heavy common-mode feedback")
    write_four_port(tmp_path / "driver_sparams.txt", 3.0, 1.0, 0.2, 0.2)
    figures = driver_stability_post.measure(tmp_path)
    assert figures["k_min"] < 1
    assert figures["mu_common"] < 1
    assert figures["k_differential"] > 1


def test_missing_or_garbled_data_fails(tmp_path):
    print("refusing a missing file, a missing S_4_3 and a garbled row")
    with pytest.raises(MeasurementError):
        driver_stability_post.measure(tmp_path)
    path = tmp_path / "driver_sparams.txt"
    write_four_port(path, 2.0, 0.5, 0.05, 0.01)
    text = path.read_text()
    header, rest = text.split("\n", 1)
    path.write_text(header.replace("S_4_3 S_4_3", "S_4_9 S_4_9") + "\n" + rest)
    with pytest.raises(MeasurementError):
        driver_stability_post.measure(tmp_path)
    path.write_text(text.replace("e+08", "e+0x", 1))
    with pytest.raises(MeasurementError):
        driver_stability_post.measure(tmp_path)
