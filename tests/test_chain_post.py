"""Known-answer test of the chain figures."""

import math

import numpy as np
import pytest

from daesp import chain_post
from daesp.waveform import MeasurementError

FREQUENCY = chain_post.FREQUENCY


def synthetic_chain(gain_db=18.0, decay_ns=5.0):
    """Tone of -25 dBm with a known gain, then a ringing common-mode kick."""
    period = 1.0 / FREQUENCY
    tone_stop = chain_post.TONE_START + chain_post.TONE_CYCLES * period
    kick = tone_stop + chain_post.KICK_DELAY
    time = np.arange(0, kick + 45e-9, period / 64)
    peak_in = math.sqrt(0.4 * 10 ** (-25 / 10))
    envelope = np.where((time >= chain_post.TONE_START) & (time <= tone_stop), peak_in, 0.0)
    peak_out = math.sqrt(2 * 50 * 1e-3 * 10 ** ((-25 + gain_db) / 10))
    output = np.where(envelope > 0, peak_out, 0.0) * np.sin(2 * math.pi * FREQUENCY * time)
    after = np.clip(time - kick - chain_post.KICK_WIDTH, 0, None)
    common = 3.3 + np.where(time > kick + chain_post.KICK_WIDTH,
                            0.05 * np.exp(-after / (decay_ns * 1e-9)) * np.cos(2 * math.pi * 1e9 * after),
                            0.0)
    return {"time": time, "v(envelope)": envelope, "v(rfout)": output,
            "v(rfout_p)": common, "v(rfout_n)": common}


def test_known_gain():
    assert chain_post.measure(synthetic_chain(18.0))["gain_db"] == pytest.approx(18.0, abs=0.01)
    assert chain_post.measure(synthetic_chain(9.0))["gain_db"] == pytest.approx(9.0, abs=0.01)


def test_decay_ratio_follows_time_constant():
    fast = chain_post.measure(synthetic_chain(decay_ns=5.0))["kick_decay_ratio"]
    slow = chain_post.measure(synthetic_chain(decay_ns=50.0))["kick_decay_ratio"]
    assert fast == pytest.approx(math.exp(-25 / 5), rel=0.1)
    assert slow > 0.5 > fast


def test_missing_vector_fails():
    data = synthetic_chain()
    del data["v(rfout_n)"]
    with pytest.raises(MeasurementError):
        chain_post.measure(data)
