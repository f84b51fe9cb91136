"""Known-answer tests of the start-up figures."""

import math
from pathlib import Path

import numpy as np
import pytest

from daesp import startup_post
from daesp.waveform import MeasurementError, read_wrdata

CASES = Path(__file__).parent / "cases"
VDD = 3.6
IDLE = 10e-3
SETTLE_TAU = 200e-9
SPIKE = 40e-3


def synthetic(ramp=100e-9, stop=None, step=1e-9):
    """Both sides of an idle stack after a linear supply ramp, with a known supply settling."""
    stop = ramp + startup_post.HOLD if stop is None else stop
    time = np.arange(0, stop + step / 2, step)
    vdd = VDD * np.clip(time / ramp, 0, 1)
    fraction = vdd / VDD

    # Set the supply current
    # It rises with the ramp, spikes for 100 ns and then settles exponentially from the ramp's end.
    after = np.clip(time - ramp, 0, None)
    supply = IDLE * fraction * (1 - np.exp(-after / SETTLE_TAU) * (time >= ramp))
    supply += SPIKE * ((time >= ramp) & (time < ramp + 100e-9))

    # Share the supply evenly, each gate 0.6 V above its source
    data = {"time": time, "v(vdd)": vdd, "i(Vdd)": -supply, "v(xdut.vb1)": 0.75 * fraction}
    for side in ("p", "n"):
        data[f"v(rfout_{side})"] = vdd.copy()
        for index in range(1, 4):
            data[f"v(xdut.node{index}_{side})"] = 0.9 * index * fraction
        for index in range(1, 5):
            data[f"v(xdut.xstage.gate{index}_{side})"] = (0.9 * (index - 1) + 0.6) * fraction
    return data


def bump(time, centre, height, width=20e-9):
    """A triangular pulse of known height."""
    return height * np.clip(1 - np.abs(time - centre) / width, 0, None)


def test_settling_of_known_time_constant():
    figures = startup_post.measure_ramp(synthetic(), "_100ns", 100e-9)
    # An exponential stays within 1 % of its final value after tau times ln(100)
    expected = (100e-9 + SETTLE_TAU * math.log(100)) * 1e6
    assert figures["idle_settle_us_100ns"] == pytest.approx(expected, abs=0.005)
    assert figures["idle_ma_100ns"] == pytest.approx(IDLE * 1e3, rel=1e-3)


def test_supply_peak_is_positive_current():
    figures = startup_post.measure_ramp(synthetic(), "_100ns", 100e-9)
    assert figures["supply_peak_ma_100ns"] == pytest.approx((SPIKE + IDLE * (1 - math.exp(-0.5))) * 1e3, rel=0.02)


def test_vb1_peak():
    data = synthetic(ramp=1e-6)
    data["v(xdut.vb1)"] = data["v(xdut.vb1)"] + bump(data["time"], 600e-9, 0.4)
    figures = startup_post.measure_ramp(data, "_1us", 1e-6)
    assert figures["vb1_peak_v_1us"] == pytest.approx(0.75 * 0.6 + 0.4, abs=2e-3)


def test_even_stack_peak():
    # Every drain-source is 0.9 V, every gate-source 0.6 V and every gate-drain -0.3 V
    peak, _, pair, _ = startup_post.stack_peak(synthetic())
    assert peak == pytest.approx(0.9, abs=1e-9)
    assert pair == "drain-source"


def test_worst_device_in_both_orders():
    data = synthetic()
    time = data["time"]

    # Raise M3n's drain-source above M2p's gate-drain
    data["v(xdut.node3_n)"] = data["v(xdut.node3_n)"] + bump(time, 300e-9, 0.8)
    data["v(xdut.xstage.gate2_p)"] = data["v(xdut.xstage.gate2_p)"] - bump(time, 500e-9, 1.2)
    peak, device, pair, when = startup_post.stack_peak(data)
    assert (device, pair) == ("M3n", "drain-source")
    assert peak == pytest.approx(1.7, abs=2e-3)
    assert when == pytest.approx(300e-9, abs=1e-9)

    # Swap the two sizes
    data = synthetic()
    data["v(xdut.node3_n)"] = data["v(xdut.node3_n)"] + bump(time, 300e-9, 0.6)
    data["v(xdut.xstage.gate2_p)"] = data["v(xdut.xstage.gate2_p)"] - bump(time, 500e-9, 1.4)
    peak, device, pair, when = startup_post.stack_peak(data)
    assert (device, pair) == ("M2p", "gate-drain")
    assert peak == pytest.approx(1.7, abs=2e-3)


def test_gate_below_drain_counts():
    # M4p's gate falls 1.5 V, so its gate-drain voltage reaches -1.8 V
    data = synthetic()
    data["v(xdut.xstage.gate4_p)"] = data["v(xdut.xstage.gate4_p)"] - bump(data["time"], 200e-9, 1.5)
    peak, device, pair, _ = startup_post.stack_peak(data)
    assert (device, pair) == ("M4p", "gate-drain")
    assert peak == pytest.approx(1.8, abs=2e-3)


def test_bottom_source_is_ground():
    # M1n's gate-source is its gate voltage, because its source is vss
    data = synthetic()
    data["v(xdut.xstage.gate1_n)"] = data["v(xdut.xstage.gate1_n)"] + bump(data["time"], 150e-9, 1.4)
    peak, device, pair, _ = startup_post.stack_peak(data)
    assert (device, pair) == ("M1n", "gate-source")
    assert peak == pytest.approx(2.0, abs=2e-3)


def test_short_run_fails():
    with pytest.raises(MeasurementError):
        startup_post.measure_ramp(synthetic(stop=3e-6), "_100ns", 100e-9)


def test_wrong_ramp_fails():
    with pytest.raises(MeasurementError):
        startup_post.measure_ramp(synthetic(ramp=1e-6), "_100ns", 100e-9)


def test_supply_that_never_settles_fails():
    data = synthetic()
    data["i(Vdd)"] = data["i(Vdd)"] * (1 + 0.02 * np.sin(2 * math.pi * 2e6 * data["time"]))
    with pytest.raises(MeasurementError):
        startup_post.measure_ramp(data, "_100ns", 100e-9)


def test_missing_vector_fails():
    data = synthetic()
    del data["v(xdut.xstage.gate3_n)"]
    with pytest.raises(MeasurementError):
        startup_post.measure_ramp(data, "_100ns", 100e-9)


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasurementError):
        startup_post.measure(tmp_path)


def test_garbled_file_fails():
    with pytest.raises(MeasurementError):
        read_wrdata(CASES / "startup_garbled.txt")
