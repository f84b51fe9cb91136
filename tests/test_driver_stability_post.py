"""Known-answer tests of the driver's stability and isolation figures."""

import numpy as np
import pytest

from daesp import driver_stability_post
from daesp.waveform import MeasurementError

BAND_FREQUENCIES = np.linspace(2.40e9, 2.48e9, 17)


def write_four_port(path, forward, forward_cross, reverse, reverse_cross, reflection=0.3,
                    frequencies=None):
    """A balanced four-port, inputs on ports 1 and 2 and drains on 3 and 4.

    reverse may hold one value for each frequency.
    """
    if frequencies is None:
        frequencies = np.logspace(8, 10, 41)
    reverse = np.broadcast_to(reverse, frequencies.shape)
    header = ["frequency"]
    keys = [(i, j) for j in range(4) for i in range(4)]
    for i, j in keys:
        header += [f"S_{i + 1}_{j + 1}"] * 2
    rows = []
    for frequency, reverse_here in zip(frequencies, reverse):
        s = np.zeros((4, 4), dtype=complex)
        for port in range(4):
            s[port, port] = reflection
        s[2, 0] = s[3, 1] = forward
        s[3, 0] = s[2, 1] = forward_cross
        s[0, 2] = s[1, 3] = reverse_here
        s[0, 3] = s[1, 2] = reverse_cross
        row = [frequency]
        for i, j in keys:
            row += [s[i, j].real, s[i, j].imag]
        rows.append(" ".join(f"{value:.10e}" for value in row))
    path.write_text(" ".join(header) + "\n" + "\n".join(rows) + "\n")


def write_driver(folder, forward, forward_cross, reverse, reverse_cross, band_reverse=None,
                 band_frequencies=BAND_FREQUENCIES):
    """The span's four-port and the band's, with the band's reverse values if given."""
    write_four_port(folder / "driver_sparams.txt", forward, forward_cross, reverse, reverse_cross)
    if band_reverse is None:
        band_reverse = reverse
    write_four_port(folder / "driver_band.txt", forward, forward_cross, band_reverse,
                    reverse_cross, frequencies=band_frequencies)


def rollett(s21, s12, reflection=0.3):
    delta = reflection ** 2 - s21 * s12
    return (1 - 2 * reflection ** 2 + abs(delta) ** 2) / (2 * abs(s21 * s12))


def test_common_mode_lower(tmp_path):
    print("reading a four-port whose common mode has the more feedback")
    write_driver(tmp_path, 2.0, 0.5, 0.05, 0.01)
    figures = driver_stability_post.measure(tmp_path)
    # Differential S21 1.5 and S12 0.04, common-mode S21 2.5 and S12 0.06
    assert figures["k_differential"] == pytest.approx(rollett(1.5, 0.04))
    assert figures["k_common"] == pytest.approx(rollett(2.5, 0.06))
    assert figures["k_min"] == pytest.approx(2.7453, abs=1e-4)
    assert figures["mu_differential"] == pytest.approx(0.91 / (0.291 + 0.06))
    assert figures["mu_common"] == pytest.approx(0.91 / (0.318 + 0.15))


def test_differential_lower(tmp_path):
    print("reading the same four-port with the modes swapped")
    write_driver(tmp_path, 2.0, -0.5, 0.05, -0.01)
    figures = driver_stability_post.measure(tmp_path)
    assert figures["k_differential"] == pytest.approx(2.7453, abs=1e-4)
    assert figures["k_common"] == pytest.approx(rollett(1.5, 0.04))
    assert figures["k_min"] == pytest.approx(2.7453, abs=1e-4)
    assert figures["mu_differential"] == pytest.approx(0.91 / (0.318 + 0.15))


def test_strong_feedback_falls_below_one(tmp_path):
    print("reading a four-port with heavy common-mode feedback")
    write_driver(tmp_path, 3.0, 1.0, 0.2, 0.2)
    figures = driver_stability_post.measure(tmp_path)
    assert figures["k_min"] < 1
    assert figures["mu_common"] < 1
    assert figures["k_differential"] > 1


def test_differential_isolation_known_answer(tmp_path):
    print("reading the differential isolation of a known four-port")
    write_driver(tmp_path, 2.0, 0.5, 0.05, 0.01)
    figures = driver_stability_post.measure(tmp_path)
    # Differential S12 is 0.05 - 0.01, which a swapped sign would make 0.06
    assert figures["s12_differential_db"] == pytest.approx(20 * np.log10(0.04), abs=0.01)
    assert figures["s12_differential_db"] == pytest.approx(-27.96, abs=0.01)


def test_same_side_feedback_loses_isolation(tmp_path):
    print("reading a four-port whose cross feedback cancels, then one whose does not")
    write_driver(tmp_path, 2.0, 0.5, 0.05, 0.049)
    neutralized = driver_stability_post.measure(tmp_path)["s12_differential_db"]
    write_driver(tmp_path, 2.0, 0.5, 0.05, 0.0)
    same_side = driver_stability_post.measure(tmp_path)["s12_differential_db"]
    assert neutralized == pytest.approx(-60.0, abs=0.01)
    assert same_side == pytest.approx(20 * np.log10(0.05), abs=0.01)


def test_isolation_worst_in_band_either_order(tmp_path):
    print("picking the largest in-band S12 when it rises and when it falls")
    rising = np.linspace(0.01, 0.03, 17)
    for band_reverse in (rising, rising[::-1]):
        write_driver(tmp_path, 2.0, 0.5, 0.05, 0.0, band_reverse=band_reverse)
        figures = driver_stability_post.measure(tmp_path)
        assert figures["s12_differential_db"] == pytest.approx(20 * np.log10(0.03), abs=0.01)


def test_isolation_ignores_points_outside_band(tmp_path):
    print("ignoring a larger S12 just outside 2.40 to 2.48 GHz")
    frequencies = np.array([2.35e9, 2.40e9, 2.44e9, 2.48e9, 2.53e9])
    band_reverse = np.array([0.5, 0.01, 0.02, 0.01, 0.5])
    write_driver(tmp_path, 2.0, 0.5, 0.05, 0.0, band_reverse=band_reverse,
                 band_frequencies=frequencies)
    figures = driver_stability_post.measure(tmp_path)
    assert figures["s12_differential_db"] == pytest.approx(20 * np.log10(0.02), abs=0.01)


def test_missing_or_garbled_band_fails(tmp_path, monkeypatch):
    print("refusing a missing band file, a band with no point in it, a garbled row and zero S12")
    write_driver(tmp_path, 2.0, 0.5, 0.05, 0.01)
    band = tmp_path / "driver_band.txt"
    text = band.read_text()
    band.unlink()
    with pytest.raises(MeasurementError):
        driver_stability_post.measure(tmp_path)
    write_driver(tmp_path, 2.0, 0.5, 0.05, 0.01, band_frequencies=np.linspace(2.5e9, 2.6e9, 5))
    with pytest.raises(MeasurementError):
        driver_stability_post.measure(tmp_path)
    band.write_text(text.replace("e-02", "e-0z", 1))
    with pytest.raises(MeasurementError):
        driver_stability_post.measure(tmp_path)

    # Refuse an isolation that reads as minus infinity
    write_driver(tmp_path, 2.0, 0.5, 0.05, 0.05)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert driver_stability_post.main() == 1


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
