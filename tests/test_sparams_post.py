"""Known-answer test of the S-parameter figures."""

import numpy as np
import pytest

from daesp import sparams_post
from daesp.waveform import MeasurementError


def write_sparameters(path, frequencies, matrix):
    """Write an ngspice-style wrdata file of every S_i_j of a matrix."""
    ports = matrix.shape[1]
    keys = [(i, j) for j in range(ports) for i in range(ports)]
    header = ["frequency"]
    for i, j in keys:
        header += [f"S_{i + 1}_{j + 1}"] * 2
    rows = []
    for index, frequency in enumerate(frequencies):
        row = [frequency]
        for i, j in keys:
            row += [matrix[index, i, j].real, matrix[index, i, j].imag]
        rows.append(" ".join(f"{value:.10e}" for value in row))
    path.write_text(" ".join(header) + "\n" + "\n".join(rows) + "\n")


def amplifier(frequencies, gain, feedback=0.01, reflection=0.2):
    """Six ports: a two-port amplifier and a balanced four-port core."""
    s = np.zeros((len(frequencies), 6, 6), dtype=complex)
    s[:, 0, 0] = s[:, 1, 1] = reflection
    s[:, 1, 0] = gain
    s[:, 0, 1] = feedback
    for port in range(2, 6):
        s[:, port, port] = reflection
    s[:, 4, 2] = s[:, 5, 3] = gain
    s[:, 2, 4] = s[:, 3, 5] = feedback
    return s


def write_bench(folder, gain_high, gain_low, feedback=0.01, reflection=0.2):
    wide = np.logspace(8, 10, 41)
    band = np.linspace(2.40e9, 2.48e9, 17)
    for name, gain in (("high", gain_high), ("low", gain_low)):
        write_sparameters(folder / f"wide_{name}.txt", wide, amplifier(wide, gain, feedback, reflection))
        write_sparameters(folder / f"band_{name}.txt", band, amplifier(band, gain, feedback, reflection)[:, :2, :2])


def test_known_gain_and_stability(tmp_path):
    write_bench(tmp_path, 10.0, 3.0)
    figures = sparams_post.measure(tmp_path)
    assert figures["gain_min_db"] == pytest.approx(20.0)
    assert figures["gain_min_low_db"] == pytest.approx(20 * np.log10(3.0))
    assert figures["k_min_high"] == pytest.approx((1 - 0.04 - 0.04 + abs(0.04 - 0.1) ** 2) / (2 * 0.1))
    assert figures["mu_common_high"] > 1
    assert figures["mu_differential_low"] > 1


def test_feedback_shows_as_unstable_modes(tmp_path):
    write_bench(tmp_path, 10.0, 10.0, feedback=0.3)
    figures = sparams_post.measure(tmp_path)
    assert figures["mu_min_high"] < 1
    assert figures["mu_common_low"] < 1
    assert figures["mu_differential_high"] < 1


def test_k_below_one(tmp_path):
    write_bench(tmp_path, 10.0, 10.0, feedback=0.05, reflection=0.5)
    figures = sparams_post.measure(tmp_path)
    assert figures["k_min_low"] == pytest.approx(0.5625)


def test_missing_range_fails(tmp_path):
    write_bench(tmp_path, 10.0, 3.0)
    (tmp_path / "wide_low.txt").unlink()
    with pytest.raises(MeasurementError):
        sparams_post.measure(tmp_path)
