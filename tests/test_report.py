"""Tests of the figure printing."""

import math

from daesp import report
from daesp.waveform import MeasurementError


def test_prints_figures(capsys, tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert report.run("test", lambda folder: {"gain_db": 17.25, "folder_ok": float(folder == tmp_path)}) == 0
    assert capsys.readouterr().out.splitlines() == ["gain_db = 17.25", "folder_ok = 1"]


def test_measurement_error_fails(capsys):
    def broken(folder):
        raise MeasurementError("no data")
    assert report.run("test", broken) == 1
    assert "no data" in capsys.readouterr().err


def test_non_finite_figure_fails(capsys):
    assert report.run("test", lambda folder: {"gain_db": math.nan}) == 1
    assert capsys.readouterr().out == ""
