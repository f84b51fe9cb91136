"""Known-answer tests of the two-tone figures."""

import math
from pathlib import Path

import numpy as np
import pytest

from daesp import two_tone
from daesp.waveform import MeasurementError

CASES = Path(__file__).parent / "cases"

CENTRE = 2.44e9
SPACING = 5e6
BEAT = 1 / SPACING
# A 100 ps step keeps every line below Nyquist and divides a beat 2000 times.
STEP = 100e-12


def cosine(time, frequency, peak):
    return peak * np.cos(2 * math.pi * frequency * time)


def run(output_tones=(1.0, 1.0), products=(0.01, 0.01), generator_peak=0.1, beats=4, start=1.6e-6,
        step=STEP, spacing=SPACING, centre=CENTRE, later_products=None):
    """A saved record of a generator and an output with set tones and products.

    later_products, when given, replaces the products from the start of the
    last two beats, so that the last window differs from the one before it.
    """
    count = int(round(beats * BEAT / step)) + 1
    time = start + step * np.arange(count)
    lines = two_tone.lines(centre, spacing)
    generator = (cosine(time, lines["tone_low"], generator_peak)
                 + cosine(time, lines["tone_high"], generator_peak))
    output = (cosine(time, lines["tone_low"], output_tones[0])
              + cosine(time, lines["tone_high"], output_tones[1]))
    low, high = (np.full(count, value) for value in products)
    if later_products is not None:
        later = time >= start + (beats - 2) * BEAT - step / 2
        low[later], high[later] = later_products
    output = output + cosine(time, lines["product_low"], low) + cosine(time, lines["product_high"], high)
    data = {"time": time, "v(generator)": generator, "v(rfout)": output}
    for index, node in enumerate(two_tone.BIAS_NODES):
        data[node] = np.full(count, 0.5 + 0.1 * index)
    return data


def test_known_products():
    print("reading 1 V tones with 10 mV products into 50 ohm from 0.1 V generator tones")
    figures = two_tone.measure(run())
    # A power ratio taken as 10 log would read -20, a swapped ratio +40
    assert figures["imd3_dbc"] == pytest.approx(-40.0, abs=1e-6)
    assert figures["imd3_low_dbc"] == pytest.approx(-40.0, abs=1e-6)
    assert figures["imd3_high_dbc"] == pytest.approx(-40.0, abs=1e-6)
    # Each tone gives 10 mW, and each generator tone 25 uW available from 50 ohm
    assert figures["total_output_dbm"] == pytest.approx(10 * math.log10(20.0), abs=1e-6)
    assert figures["tone_input_dbm"] == pytest.approx(10 * math.log10(0.025), abs=1e-6)
    assert figures["tone_gain_db"] == pytest.approx(10.0 - 10 * math.log10(0.025), abs=1e-6)
    assert figures["imd3_drift_db"] == pytest.approx(0.0, abs=1e-6)
    assert figures["bias_drift_mv"] == pytest.approx(0.0, abs=1e-6)
    assert figures["window_start_beat"] == pytest.approx(10.0)


def test_on_the_deck_step():
    print("reading the same record on the deck's 6.4 ps step")
    figures = two_tone.measure(run(step=6.4e-12))
    assert figures["imd3_dbc"] == pytest.approx(-40.0, abs=1e-6)


def test_cubic_amplifier():
    print("reading y = x - 0.01 x^3 driven by two 1 V tones")
    data = run()
    generator = 10.0 * data["v(generator)"]
    data["v(rfout)"] = generator - 0.01 * generator ** 3
    # Tones of A - 9/4 c A^3 and products of 3/4 c A^3, at 2 f1 - f2 and 2 f2 - f1
    expected = 20 * math.log10(0.0075 / 0.9775)
    figures = two_tone.measure(data)
    assert figures["imd3_low_dbc"] == pytest.approx(expected, abs=1e-6)
    assert figures["imd3_high_dbc"] == pytest.approx(expected, abs=1e-6)


@pytest.mark.parametrize("products, low, high", [((0.03, 0.01), -30.458, -40.0),
                                                 ((0.01, 0.03), -40.0, -30.458)])
def test_larger_product_is_taken(products, low, high):
    print(f"reading products of {products[0]} and {products[1]} V")
    figures = two_tone.measure(run(products=products))
    assert figures["imd3_dbc"] == pytest.approx(-30.458, abs=1e-3)
    assert figures["imd3_low_dbc"] == pytest.approx(low, abs=1e-3)
    assert figures["imd3_high_dbc"] == pytest.approx(high, abs=1e-3)


@pytest.mark.parametrize("tones, low, high", [((1.0, 0.5), -40.0, -33.979),
                                              ((0.5, 1.0), -33.979, -40.0)])
def test_products_over_their_neighbouring_tones(tones, low, high):
    print(f"reading output tones of {tones[0]} and {tones[1]} V with equal 10 mV products")
    figures = two_tone.measure(run(output_tones=tones, products=(0.01, 0.01)))
    # Against the larger tone both products would read -40 dBc
    assert figures["imd3_low_dbc"] == pytest.approx(low, abs=1e-3)
    assert figures["imd3_high_dbc"] == pytest.approx(high, abs=1e-3)
    assert figures["imd3_dbc"] == pytest.approx(-33.979, abs=1e-3)
    assert figures["total_output_dbm"] == pytest.approx(10 * math.log10(12.5), abs=1e-6)


def test_drift_between_windows():
    print("reading products that double in the last window")
    figures = two_tone.measure(run(later_products=(0.02, 0.01)))
    assert figures["imd3_dbc"] == pytest.approx(20 * math.log10(0.02), abs=1e-6)
    assert figures["imd3_drift_db"] == pytest.approx(20 * math.log10(2), abs=1e-6)


@pytest.mark.parametrize("vector", ["v(rfout)", "v(generator)", "v(xdut.vb1)"])
def test_missing_column_fails(vector):
    print(f"reading a record without {vector}")
    data = run()
    del data[vector]
    with pytest.raises(MeasurementError):
        two_tone.measure(data)


@pytest.mark.parametrize("beats", [0.5, 2, 3.5])
def test_short_record_fails(beats):
    print(f"reading a record of {beats} beats, fewer than two windows")
    with pytest.raises(MeasurementError):
        two_tone.measure(run(beats=beats))


def test_single_beat_window_fails():
    print("reading over one beat, where each tone falls between bins")
    with pytest.raises(MeasurementError, match="not a whole bin"):
        two_tone.measure(run(), window_beats=1)


def test_step_off_the_window_fails():
    print("reading a 6.5 ps step, which does not divide the window")
    with pytest.raises(MeasurementError, match="not a whole number"):
        two_tone.measure(run(step=6.5e-12))


def test_centre_off_the_bins_fails():
    print("reading about a centre 0.1 MHz off the bins")
    with pytest.raises(MeasurementError, match="not a whole bin"):
        two_tone.measure(run(), centre=CENTRE + 0.1e6)


def test_tones_elsewhere_fail():
    print("reading 5 MHz tones where the deck put them 10 MHz apart")
    with pytest.raises(MeasurementError, match="not two steady tones"):
        two_tone.measure(run(spacing=10e6))


def test_uneven_sampling_fails():
    print("reading a record with one sample moved")
    data = run()
    data["time"] = data["time"].copy()
    data["time"][-100] += 0.3 * STEP
    with pytest.raises(MeasurementError, match="uniformly"):
        two_tone.measure(data)


def write_record(folder, data):
    """Write a record as ngspice's wrdata writes it."""
    names = ["time", "v(generator)", "v(rfout)", *two_tone.BIAS_NODES]
    rows = np.column_stack([data[name] for name in names])
    lines = [" " + " ".join(f"{name:<17}" for name in names)]
    lines += [" " + " ".join(f"{value: .10e}" for value in row) for row in rows]
    (folder / "two_tone.txt").write_text("\n".join(lines) + "\n")


def test_post_script_prints_figures(tmp_path, monkeypatch, capsys):
    print("running the post script on a written record")
    write_record(tmp_path, run(products=(0.01, 0.02)))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert two_tone.main([]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines()
                   if " = " in line)
    assert float(printed["imd3_dbc"]) == pytest.approx(20 * math.log10(0.02), abs=1e-4)
    assert float(printed["imd3_low_dbc"]) == pytest.approx(-40.0, abs=1e-4)


def test_post_script_without_record_fails(tmp_path, monkeypatch):
    print("running the post script in a folder with no record")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert two_tone.main([]) == 1


def test_post_script_on_garbled_record_fails(tmp_path, monkeypatch):
    print("running the post script on a record with a garbled value")
    (tmp_path / "two_tone.txt").write_text((CASES / "two_tone_garbled.txt").read_text())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert two_tone.main([]) == 1


def test_post_script_on_truncated_record_fails(tmp_path, monkeypatch):
    print("running the post script on a record cut off inside its last row")
    write_record(tmp_path, run())
    path = tmp_path / "two_tone.txt"
    path.write_text(path.read_text()[:-40])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert two_tone.main([]) == 1


PAGE = """DAESP model sweeps
==================

This page is generated by ``scripts/model_sweeps.py`` (``make model-sweeps``).

Corner tt
---------

Plots
-----

.. image:: model_curves.png
"""


def section(text):
    return [two_tone.RECORD_BEGINS, "", text, two_tone.RECORD_ENDS]


def test_record_goes_before_the_plots_and_is_replaced():
    print("placing a two-tone section into a page, then replacing it")
    page = two_tone.with_record(PAGE, section("first run"))
    lines = page.splitlines()
    assert lines.index(two_tone.RECORD_ENDS) < lines.index("Plots")
    assert lines[3] == two_tone.GENERATED_BY
    again = two_tone.with_record(page, section("second run"))
    assert "second run" in again and "first run" not in again
    assert two_tone.record_section(again) == section("second run")
    assert again.count("Plots") == 1


def test_record_section_of_a_page_without_one_is_empty():
    print("reading the two-tone section of a page that has none")
    assert two_tone.record_section(PAGE) == []


@pytest.mark.parametrize("marker", [two_tone.RECORD_BEGINS, two_tone.RECORD_ENDS])
def test_half_a_section_fails(marker):
    print(f"reading a page with only the marker {marker!r}")
    with pytest.raises(MeasurementError):
        two_tone.record_section(PAGE + marker + "\n")


def test_page_without_its_generator_line_fails():
    print("placing a section into a page that does not say what generates it")
    with pytest.raises(MeasurementError):
        two_tone.with_record(PAGE.replace("This page is generated by", "Made by"), section("run"))
