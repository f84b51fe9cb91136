"""Synthetic sweep timing for the tests."""

import numpy as np

FIRST_CYCLES = 100
LEVEL_CYCLES = 50
MEASURE_CYCLES = 10


def timing(frequency, levels, first=FIRST_CYCLES, level=LEVEL_CYCLES, measure=MEASURE_CYCLES):
    """Time, level index and v(window) of a sweep of equal levels, 64 samples a cycle.

    v(window) is 1 over the last measure cycles of each level, as the sweep
    schedule writes it.
    """
    period = 1.0 / frequency
    total = first + level * (levels - 1) + 1
    time = np.arange(total * 64) * period / 64
    cycles = np.round(time / period * 64) / 64
    index = np.where(cycles < first, 0,
                     np.minimum((cycles - first) // level + 1, levels - 1)).astype(int)
    level_end = np.where(index == 0, first, first + level * index)
    flag = ((cycles >= level_end - measure) & (cycles < level_end)).astype(float)
    return time, index, flag
