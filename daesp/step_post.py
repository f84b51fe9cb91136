"""Overshoot and settling of vb1 from the bias step and bias loop benches."""

import sys

import numpy as np

from daesp import report
from daesp.waveform import MeasurementError, column, read_wrdata

STOP = 20e-6
SETTLE_BAND = 0.01

# Changes of the bias step bench: figure names, start, window before, final window
CHANGES = (
    ("vb1_overshoot_pct_low", "vb1_settle_ns_low", 5e-6, (4.8e-6, 5e-6), (6.5e-6, 7e-6)),
    ("vb1_overshoot_pct_high", "vb1_settle_ns_high", 13e-6, (12.8e-6, 13e-6), (14.5e-6, 15e-6)),
    (None, "vb1_range_settle_ns_up", 9e-6, (8.5e-6, 9e-6), (12e-6, 12.5e-6)),
    (None, "vb1_range_settle_ns_down", 17e-6, (16.5e-6, 17e-6), (19.5e-6, 20e-6)),
)

# Changes of the bias loop bench, which runs one range to 9 us
ONE_RANGE_STOP = 9e-6
ONE_RANGE_CHANGES = (
    ("vb1_overshoot_pct", "vb1_settle_ns", 5e-6, (4.8e-6, 5e-6), (6.5e-6, 7e-6)),
    ("vb1_overshoot_pct_down", "vb1_settle_ns_down", 7e-6, (6.8e-6, 7e-6), (8.5e-6, 9e-6)),
)


def average(time, value, span):
    """Mean over a time span."""
    inside = (time >= span[0]) & (time <= span[1])
    if inside.sum() < 10:
        raise MeasurementError(f"fewer than 10 samples between {span[0]:.4g} s and {span[1]:.4g} s")
    return float(np.mean(value[inside]))


def step_response(time, value, start, before, final):
    """Overshoot in percent of the change and settling time in ns."""
    level_before = average(time, value, before)
    level_after = average(time, value, final)
    change = level_after - level_before
    if change == 0:
        raise MeasurementError(f"nothing changed at {start:.4g} s")
    size = abs(change)
    direction = np.sign(change)

    # Look from the change to the end of its final window
    inside = (time >= start) & (time <= final[1])
    overshoot = 100.0 * max(0.0, float(np.max(direction * (value[inside] - level_after)))) / size
    outside = inside & (np.abs(value - level_after) > SETTLE_BAND * size)
    last_outside = float(time[outside].max()) if outside.any() else start
    if last_outside >= final[0]:
        raise MeasurementError(f"the change at {start:.4g} s has not settled by its final window")
    return overshoot, (last_outside - start) * 1e9


def measure(data, changes=CHANGES, stop=STOP):
    """Figures of every change."""
    time = column(data, "time")
    value = column(data, "v(vb1)")
    if time[-1] < stop * (1 - 1e-6):
        raise MeasurementError(f"the transient stopped at {time[-1]:.4g} s")
    figures = {}
    for overshoot_name, settle_name, start, before, final in changes:
        overshoot, settle = step_response(time, value, start, before, final)
        if overshoot_name:
            figures[overshoot_name] = overshoot
        figures[settle_name] = settle
    print(f"step_post: {len(changes)} changes measured", file=sys.stderr)
    return figures


def main(argv=None):
    """Measure step.txt of the run folder, both ranges or with --one-range one."""
    argv = sys.argv[1:] if argv is None else argv
    if argv not in ([], ["--one-range"]):
        print("usage: python3 -m daesp.step_post [--one-range]", file=sys.stderr)
        return 2
    changes, stop = (ONE_RANGE_CHANGES, ONE_RANGE_STOP) if argv else (CHANGES, STOP)
    return report.run("step_post", lambda folder: measure(read_wrdata(folder / "step.txt"), changes, stop))


if __name__ == "__main__":
    sys.exit(main())
