"""Known-answer test of the vb1 step figures."""

import math

import numpy as np
import pytest

from daesp import step_post
from daesp.waveform import MeasurementError

DAMPING = 0.5
NATURAL = 2 * math.pi * 20e6


def second_order(time, start, size):
    """Step response of a second-order loop from a given time."""
    after = np.clip(time - start, 0, None)
    damped = NATURAL * math.sqrt(1 - DAMPING ** 2)
    envelope = np.exp(-DAMPING * NATURAL * after)
    shape = 1 - envelope * (np.cos(damped * after)
                            + DAMPING / math.sqrt(1 - DAMPING ** 2) * np.sin(damped * after))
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
