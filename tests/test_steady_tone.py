"""Known-answer tests of the steady tone figures."""

import math

import numpy as np
import pytest

from daesp import power_post, steady_tone
from daesp.waveform import MeasurementError
from synthetic_schedule import timing

FREQUENCY = power_post.FREQUENCY


def tone_run(gain_db=20.0, compression_db=1.0, tone_dbm=-3.0, current=0.04, cycles=600):
    """Level 0 at -30 dBm and one held tone that loses a known gain."""
    time, index, flag = timing(FREQUENCY, 2, first=100, level=cycles, measure=10)
    input_dbm = np.where(index == 0, -30.0, tone_dbm)
    output_dbm = input_dbm + gain_db - np.where(index == 0, 0.0, compression_db)
    source_peak = np.sqrt(8 * 50 * 1e-3 * 10 ** (input_dbm / 10))
    output_peak = np.sqrt(2 * 50 * 1e-3 * 10 ** (output_dbm / 10))
    return {"time": time, "v(envelope)": source_peak, "v(window)": flag,
            "v(rfout)": output_peak * np.sin(2 * math.pi * FREQUENCY * time),
            "v(vdd)": np.full_like(time, 3.3), "i(Vdd)": np.full_like(time, -current)}


def test_known_tone():
    print("reading a tone at -3 dBm that has lost 1 dB of 20 dB")
    figures = steady_tone.measure(tone_run())
    assert figures["tone_compression_db"] == pytest.approx(1.0, abs=1e-3)
    assert figures["tone_output_dbm"] == pytest.approx(16.0, abs=1e-3)
    assert figures["tone_gain_small_db"] == pytest.approx(20.0, abs=1e-3)
    output_w, input_w = 10 ** 1.6 * 1e-3, 10 ** -0.3 * 1e-3
    assert figures["tone_pae_pct"] == pytest.approx(100 * (output_w - input_w) / (3.3 * 0.04), rel=1e-3)
    assert figures["tone_drift_db"] == pytest.approx(0.0, abs=1e-6)


def test_expansion_reads_negative():
    print("reading a tone that has gained 0.5 dB")
    assert steady_tone.measure(tone_run(compression_db=-0.5))["tone_compression_db"] == \
        pytest.approx(-0.5, abs=1e-3)


def test_short_tone_fails():
    print("reading a tone held for 200 cycles")
    with pytest.raises(MeasurementError):
        steady_tone.measure(tone_run(cycles=200))


def test_missing_marker_fails():
    data = tone_run()
    del data["v(window)"]
    with pytest.raises(MeasurementError):
        steady_tone.measure(data)
