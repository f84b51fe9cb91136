"""Known-answer tests of the behavioural model."""

import math
import subprocess

import numpy as np
import pytest

from daesp import model_bench, power_post
from synthetic_schedule import timing
from daesp.model import Amplifier, Block, BlockCurve
from daesp.waveform import MeasurementError

LINEAR = 10.0
CUBIC = 40.0


def cubic_block(linear=LINEAR, cubic=CUBIC, top=0.2, name="stage"):
    """Block whose bandpass response is linear*x - (3/4)*cubic*|x|^2*x."""
    amplitude = np.geomspace(1e-4, top, 40)
    gain = linear - 0.75 * cubic * amplitude ** 2
    return BlockCurve(name, amplitude, gain, np.full_like(amplitude, 0.01))


def complex_cubic_block(linear, third, top, name):
    """Block of complex gain linear + third*|x|^2."""
    amplitude = np.geomspace(1e-5, top, 40)
    return BlockCurve(name, amplitude, linear + third * amplitude ** 2,
                      np.full_like(amplitude, 0.01))


def test_cubic_p1db_is_the_closed_form():
    amplifier = Amplifier([Block(cubic_block())])
    # Gain falls 1 dB where 1 - (3/4)(a3/a1) A^2 = 10^(-1/20)
    peak = math.sqrt(4 / 3 * LINEAR / CUBIC * (1 - 10 ** (-1 / 20)))
    output = peak * (LINEAR - 0.75 * CUBIC * peak ** 2)
    expected = 10 * math.log10(output ** 2 / 100 / 1e-3)
    p1db, input_p1db = amplifier.p1db()
    assert p1db == pytest.approx(expected, abs=0.02)
    assert input_p1db == pytest.approx(10 * math.log10(peak ** 2 / 400 / 1e-3), abs=0.02)


def test_cubic_two_tone_is_the_closed_form():
    amplifier = Amplifier([Block(cubic_block())])
    tone = 0.03
    # Each tone is a1 A - (9/4) a3 A^3 and each product (3/4) a3 A^3
    wanted = tone * (LINEAR - 2.25 * CUBIC * tone ** 2)
    product = 0.75 * CUBIC * tone ** 3
    tone_dbm, imd3 = amplifier.two_tone(tone)
    assert tone_dbm == pytest.approx(10 * math.log10(wanted ** 2 / 100 / 1e-3), abs=0.01)
    assert imd3 == pytest.approx(20 * math.log10(product / wanted), abs=0.01)


def test_cubic_imd3_at_six_db_back_off():
    amplifier = Amplifier([Block(cubic_block())])
    p1db, _ = amplifier.p1db()
    # Solve 2 (a1 A - (9/4) a3 A^3)^2 / 100 = P1dB - 6 dB for the smallest root
    target = math.sqrt(10 ** ((p1db - 6) / 10) * 1e-3 * 100 / 2)
    roots = np.roots([-2.25 * CUBIC, 0, LINEAR, -target])
    tone = min(root.real for root in roots if abs(root.imag) < 1e-12 and root.real > 0)
    expected = 20 * math.log10(0.75 * CUBIC * tone ** 3 / (tone * (LINEAR - 2.25 * CUBIC * tone ** 2)))
    imd3 = amplifier.imd3_at_backoff(6.0)
    assert imd3 == pytest.approx(expected, abs=0.05)
    assert -45 < imd3 < -30


def test_expanding_cubic_never_compresses():
    # A cubic term of the wrong sign expands the gain, so there is no P1dB
    amplifier = Amplifier([Block(cubic_block(cubic=-CUBIC))])
    with pytest.raises(MeasurementError):
        amplifier.p1db()


def third_order_imd3(first, second, tone):
    """Small-signal IMD3 of two cascaded complex cubic blocks."""
    (linear_1, third_1), (linear_2, third_2) = first, second
    coefficient = linear_2 * third_1 + third_2 * linear_1 * abs(linear_1) ** 2
    return 20 * math.log10(abs(coefficient) * tone ** 2 / abs(linear_1 * linear_2))


def test_am_pm_sign_changes_the_cascade_imd3():
    driver = (4.0, -2.0 + 3.0j)
    stage = (5.0, -0.15 + 0.23j)
    flipped = (4.0, -2.0 - 3.0j)
    tone = 1e-3
    figures = []
    for first in (driver, flipped):
        amplifier = Amplifier([Block(complex_cubic_block(*first, 0.05, "driver")),
                               Block(complex_cubic_block(*stage, 0.2, "stage"))])
        imd3 = amplifier.two_tone(tone)[1]
        assert imd3 == pytest.approx(third_order_imd3(first, stage, tone), abs=0.05)
        figures.append(imd3)
    assert abs(figures[0] - figures[1]) > 3


def test_fit_recovers_phase_sign():
    curve = complex_cubic_block(4.0, -2.0 + 3.0j, 0.1, "driver")
    block = Block(curve)
    assert np.angle(block.gain(0.1)) > 0
    assert block.error_db < 0.01


def test_input_beyond_the_run_fails():
    block = Block(cubic_block(top=0.2))
    with pytest.raises(MeasurementError):
        block.gain(0.3)


def test_garbled_curves_fail():
    amplitude = np.geomspace(1e-3, 0.1, 10)
    gain = np.full(10, 5.0 + 0j)
    with pytest.raises(MeasurementError):
        BlockCurve("driver", amplitude[::-1], gain, np.zeros(10))
    with pytest.raises(MeasurementError):
        BlockCurve("driver", amplitude, np.append(gain[:-1], np.nan), np.zeros(10))
    with pytest.raises(MeasurementError):
        BlockCurve("driver", amplitude[:3], gain[:3], np.zeros(3))


def test_missing_and_garbled_records_fail(tmp_path):
    with pytest.raises(MeasurementError):
        model_bench.read_record(tmp_path / "model_curves.json")
    garbled = tmp_path / "garbled.json"
    garbled.write_text('{"blocks": {"driver": {"amplitude": [1, 2]}')
    with pytest.raises(MeasurementError):
        model_bench.read_record(garbled)


def synthetic_block_run(gain=3.0, degrees=-30.0, levels=6):
    """Driver block data whose drain voltage is the generator times a known complex gain."""
    frequency = power_post.FREQUENCY
    time, index, flag = timing(frequency, levels)
    envelope = 0.01 * 2.0 ** index
    phase = 2 * math.pi * frequency * time + math.radians(degrees)
    drain = gain * envelope * np.sin(phase)
    return {
        "time": time,
        "v(envelope)": envelope,
        "v(window)": flag,
        "v(drvp)": 3.3 + 0.5 * drain,
        "v(drvn)": 3.3 - 0.5 * drain,
        "v(vdd)": np.full_like(time, 3.3),
        "i(Vdd)": -0.002 * (1 + index),
    }


def test_driver_curve_from_a_known_run():
    curve = model_bench.driver_curve(synthetic_block_run())
    assert len(curve.amplitude) == 6
    assert curve.amplitude[-1] == pytest.approx(0.32, rel=1e-6)
    assert np.abs(curve.gain) == pytest.approx(np.full(6, 3.0), rel=1e-3)
    assert np.degrees(np.angle(curve.gain)) == pytest.approx(np.full(6, -30.0), abs=0.1)
    assert curve.supply_w == pytest.approx(3.3 * 0.002 * np.arange(1, 7), rel=1e-6)


def test_block_run_missing_a_vector_fails():
    data = synthetic_block_run()
    del data["v(drvn)"]
    with pytest.raises(MeasurementError):
        model_bench.driver_curve(data)


def test_failed_simulation_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(subprocess, "run",
                        lambda *arguments, **options: subprocess.CompletedProcess(arguments, 1))
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    with pytest.raises(MeasurementError):
        model_bench.simulate("driver", tmp_path, header, header)


def test_bench_without_corner_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    with pytest.raises(MeasurementError):
        model_bench.measure(tmp_path)


def test_sweep_stops_inside_a_shorter_run():
    print("cascading a driver into stage runs that end inside the driver's range")
    amplitude = np.geomspace(1e-4, 0.2, 40)
    driver = BlockCurve("driver", amplitude, np.full_like(amplitude, 10.0), np.full_like(amplitude, 0.01))
    for top in np.linspace(0.5, 1.9, 15):
        run = np.geomspace(1e-3, top, 40)
        stage = BlockCurve("stage", run, 4.0 - run ** 2, np.full_like(run, 0.01))
        amplifier = Amplifier([Block(driver), Block(stage)])
        # The stage's run ends where the driver's gain of 10 reaches it
        assert amplifier.highest_generator() == pytest.approx(top / 10.0, rel=1e-5)
        assert amplifier.highest_generator() * 10.0 <= top
        amplifier.sweep()
