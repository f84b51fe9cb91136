"""Interpolation of the back-off sweep at a set output power."""

import importlib.util
from pathlib import Path

import numpy as np
import pytest

from daesp.waveform import MeasurementError

ROOT = Path(__file__).resolve().parent.parent

# Load the script as a module
spec = importlib.util.spec_from_file_location("model_sweeps", ROOT / "scripts" / "model_sweeps.py")
model_sweeps = importlib.util.module_from_spec(spec)
spec.loader.exec_module(model_sweeps)


def test_columns_at_a_known_output():
    output_dbm = np.array([0.0, 4.0, 8.0, 10.0, 9.0])
    columns = (np.array([-20.0, -16.0, -12.0, -8.0, -4.0]), np.array([1.0, 3.0, 5.0, 7.0, 9.0]))
    # 6 dBm lies halfway between the second and third levels
    assert model_sweeps.at_output(6.0, output_dbm, columns) == pytest.approx([-14.0, 4.0])
    # 9.5 dBm is taken at its first crossing, on the rising part
    assert model_sweeps.at_output(9.5, output_dbm, columns) == pytest.approx([-9.0, 6.5])


def test_output_outside_the_sweep_fails():
    output_dbm = np.array([0.0, 4.0, 8.0])
    columns = (np.array([1.0, 2.0, 3.0]),)
    with pytest.raises(MeasurementError):
        model_sweeps.at_output(12.0, output_dbm, columns)
    with pytest.raises(MeasurementError):
        model_sweeps.at_output(-3.0, output_dbm, columns)


def test_efficiency_from_dbm():
    # 13 dBm out from 0 dBm in on 100 mW is (19.95 - 1) / 100
    assert model_sweeps.efficiency(np.array([0.0]), np.array([13.0]), np.array([0.1])) == pytest.approx(
        [18.95], abs=0.01)


def test_page_keeps_the_two_tone_section(tmp_path):
    print("rewriting a model sweeps page that holds a two-tone section")
    from daesp import two_tone
    target = tmp_path / "model_sweeps.rst"
    section = [two_tone.RECORD_BEGINS, "", "transistor run", two_tone.RECORD_ENDS]
    model_sweeps.write_page({}, {"tt": "failed for the test"}, "a test run", target)
    target.write_text(two_tone.with_record(target.read_text(), section))
    model_sweeps.write_page({}, {"tt": "failed again"}, "a second test run", target)
    text = target.read_text()
    assert two_tone.record_section(text) == section
    assert "failed again" in text and "a second test run" in text
