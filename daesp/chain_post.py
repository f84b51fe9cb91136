"""Chain gain and common-mode kick decay from the chain bench."""

import sys

import numpy as np

from daesp import report
from daesp.sweep import available_power, dbm, load_power
from daesp.waveform import MeasurementError, column, extremes, phasor, read_wrdata

FREQUENCY = 2.44e9
TONE_START = 1.3e-6
TONE_CYCLES = 70
MEASURE_CYCLES = 10
KICK_DELAY = 10e-9
KICK_WIDTH = 1.2e-9
EARLY = (0.0, 5e-9)
LATE = (25e-9, 35e-9)


def span_peak(time, value, start, stop):
    """Largest deviation from the final value inside a span."""
    inside = (time >= start) & (time <= stop)
    if inside.sum() < 10:
        raise MeasurementError(f"fewer than 10 samples between {start:.4g} s and {stop:.4g} s")
    return float(np.max(np.abs(value[inside])))


def measure(data):
    """Gain of the tone and decay of the kick."""
    time = column(data, "time")
    envelope = column(data, "v(envelope)")
    output = column(data, "v(rfout)")
    period = 1.0 / FREQUENCY

    # Measure the tone before it ramps down
    start = TONE_START + (TONE_CYCLES - 10 - MEASURE_CYCLES) * period
    low, high = extremes(time, envelope, FREQUENCY, start, MEASURE_CYCLES)
    if high <= 0 or high - low > 1e-6 * high:
        raise MeasurementError("the tone is not steady in its measured window")
    gain = (dbm(load_power(phasor(time, output, FREQUENCY, start, MEASURE_CYCLES), 50.0))
            - dbm(available_power(high, 50.0)))

    # Follow the common-mode kick
    kick = TONE_START + TONE_CYCLES * period + KICK_DELAY
    common = 0.5 * (column(data, "v(rfout_p)") + column(data, "v(rfout_n)"))
    settled = float(np.mean(common[time >= kick + LATE[1] - 2e-9]))
    deviation = common - settled
    early = span_peak(time, deviation, kick + KICK_WIDTH + EARLY[0], kick + KICK_WIDTH + EARLY[1])
    late = span_peak(time, deviation, kick + KICK_WIDTH + LATE[0], kick + KICK_WIDTH + LATE[1])
    if early <= 0:
        raise MeasurementError("the kick moved nothing")
    print("chain_post: tone and kick measured", file=sys.stderr)
    return {"gain_db": gain, "kick_early_mv": 1e3 * early, "kick_decay_ratio": late / early}


def main():
    return report.run("chain_post", lambda folder: measure(read_wrdata(folder / "chain.txt")))


if __name__ == "__main__":
    sys.exit(main())
