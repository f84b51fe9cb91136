"""Known-answer test of the vb1 step figures."""

import math

import numpy as np
import pytest

from daesp import step_post
from daesp.waveform import MeasurementError

DAMPING = 0.5
NATURAL = 2 * math.pi * 20e6


def second_order(time, start, size, damping=DAMPING):
    """Step response of a second-order loop from a given time."""
    after = np.clip(time - start, 0, None)
    damped = NATURAL * math.sqrt(1 - damping ** 2)
    envelope = np.exp(-damping * NATURAL * after)
    shape = 1 - envelope * (np.cos(damped * after)
                            + damping / math.sqrt(1 - damping ** 2) * np.sin(damped * after))
    return np.where(time >= start, size * shape, 0.0)


def synthetic(stop=20e-6, slow=1.0):
    """vb1 through the bench's four changes, each a second-order step."""
    time = np.arange(0, stop + 0.25e-9, 0.5e-9)
    value = np.full_like(time, 0.72)
    value += second_order(time, 5e-6, 0.01) + second_order(time, 7e-6, -0.01)
    value += second_order(time, 9e-6 * slow, 0.03)
    value += second_order(time, 13e-6, 0.004) + second_order(time, 15e-6, -0.004)
    value += second_order(time, 17e-6, -0.03)
    return {"time": time, "v(vb1)": value}


def test_overshoot_of_known_damping():
    expected = 100 * math.exp(-math.pi * DAMPING / math.sqrt(1 - DAMPING ** 2))
    figures = step_post.measure(synthetic())
    assert figures["vb1_overshoot_pct_low"] == pytest.approx(expected, rel=0.02)
    assert figures["vb1_overshoot_pct_high"] == pytest.approx(expected, rel=0.02)


def test_settling_both_directions():
    figures = step_post.measure(synthetic())
    # A 1 % band of a loop with damping 0.5 settles near 4.6 / (damping * natural frequency)
    expected = 4.6 / (DAMPING * NATURAL) * 1e9
    assert figures["vb1_range_settle_ns_up"] == pytest.approx(expected, rel=0.25)
    assert figures["vb1_range_settle_ns_down"] == pytest.approx(expected, rel=0.25)


def test_short_transient_fails():
    with pytest.raises(MeasurementError):
        step_post.measure(synthetic(stop=15e-6))


def test_change_that_never_settles_fails():
    data = synthetic()
    data["v(vb1)"] = data["v(vb1)"] + 0.002 * np.sin(2 * math.pi * 1e6 * data["time"]) * (data["time"] > 9e-6)
    with pytest.raises(MeasurementError):
        step_post.measure(data)


def one_range(stop=9e-6, up_damping=DAMPING, down_damping=DAMPING):
    """vb1 through the bias loop bench's step up at 5 us and down at 7 us."""
    time = np.arange(0, stop + 0.25e-9, 0.5e-9)
    value = np.full_like(time, 0.72)
    value += second_order(time, 5e-6, 0.01, up_damping)
    value += second_order(time, 7e-6, -0.01, down_damping)
    return {"time": time, "v(vb1)": value}


def overshoot_of(damping):
    """Percent overshoot of a second-order step."""
    return 100 * math.exp(-math.pi * damping / math.sqrt(1 - damping ** 2))


def test_one_range_overshoot_of_known_damping():
    print("reading the bias loop's step up and down, damping 0.5")
    figures = step_post.measure(one_range(), step_post.ONE_RANGE_CHANGES, step_post.ONE_RANGE_STOP)
    assert figures["vb1_overshoot_pct"] == pytest.approx(overshoot_of(0.5), rel=0.02)
    assert figures["vb1_overshoot_pct_down"] == pytest.approx(overshoot_of(0.5), rel=0.02)
    expected = 4.6 / (0.5 * NATURAL) * 1e9
    assert figures["vb1_settle_ns"] == pytest.approx(expected, rel=0.25)


def test_one_range_keeps_up_and_down_apart():
    print("telling the step up from the step down in both orders")
    for up, down in ((0.3, 0.7), (0.7, 0.3)):
        figures = step_post.measure(one_range(up_damping=up, down_damping=down),
                                    step_post.ONE_RANGE_CHANGES, step_post.ONE_RANGE_STOP)
        assert figures["vb1_overshoot_pct"] == pytest.approx(overshoot_of(up), rel=0.02)
        assert figures["vb1_overshoot_pct_down"] == pytest.approx(overshoot_of(down), rel=0.02)


def test_one_range_short_transient_fails():
    print("refusing a bias loop run that stopped at 8 us")
    with pytest.raises(MeasurementError):
        step_post.measure(one_range(stop=8e-6), step_post.ONE_RANGE_CHANGES, step_post.ONE_RANGE_STOP)


def test_one_range_main_reads_its_folder(tmp_path, monkeypatch, capsys):
    print("printing the bias loop figures from step.txt, and failing without it")
    data = one_range()
    lines = ["time v(vb1)"] + [f"{t:.10e} {v:.10e}" for t, v in zip(data["time"], data["v(vb1)"])]
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert step_post.main(["--one-range"]) == 1
    (tmp_path / "step.txt").write_text("\n".join(lines) + "\n")
    assert step_post.main(["--one-range"]) == 0
    assert "vb1_overshoot_pct = " in capsys.readouterr().out
    assert step_post.main(["--two-ranges"]) == 2
    (tmp_path / "step.txt").write_text("time v(vb1)\n0 0.72\n1e-9 seven\n")
    assert step_post.main(["--one-range"]) == 1
