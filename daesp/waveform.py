"""Waveform reading and single-tone DFT."""

import math
from pathlib import Path

import numpy as np


class MeasurementError(RuntimeError):
    """A measurement that cannot be made from the data given."""


def read_text(path):
    """Text of a file that must exist."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    return path.read_text()


def read_columns(path):
    """Header names and data rows of an ngspice wrdata file, read strictly."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such data file")
    lines = path.read_text().splitlines()
    if len(lines) < 2:
        raise MeasurementError(f"{path}: no data rows")

    # Read header names
    names = lines[0].split()
    if not names:
        raise MeasurementError(f"{path}: empty header line")

    # Parse rows strictly
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != len(names):
            raise MeasurementError(
                f"{path}:{number}: {len(fields)} fields, header has {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise MeasurementError(f"{path}:{number}: {error}") from None
    if not rows:
        raise MeasurementError(f"{path}: no data rows")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path}: non-finite values")
    return names, data


def read_wrdata(path):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    names, data = read_columns(path)
    return {name: data[:, index] for index, name in enumerate(names)}


def column(data, name):
    """One saved vector, whatever the case of its header name."""
    wanted = name.lower()
    for key, value in data.items():
        if key.lower() == wanted:
            return value
    raise MeasurementError(f"vector {name} is missing from the data")


def window(time, start, cycles, frequency):
    """Return the sample indices of a whole-cycle window."""
    if not cycles >= 1 or cycles != int(cycles):
        raise MeasurementError(f"a window of {cycles} cycles is not a whole number of cycles")
    period = 1.0 / frequency
    stop = start + cycles * period
    if start < time[0] - 1e-15 or stop > time[-1] + period * 1e-6:
        raise MeasurementError(
            f"window {start:.4g} s to {stop:.4g} s lies outside the data "
            f"({time[0]:.4g} s to {time[-1]:.4g} s)")

    # Take samples on [start, stop)
    tolerance = period * 1e-6
    selected = np.nonzero((time >= start - tolerance) & (time < stop - tolerance))[0]
    if len(selected) < 8 * cycles:
        raise MeasurementError(
            f"window from {start:.4g} s holds {len(selected)} samples for "
            f"{cycles} cycles, fewer than 8 a cycle")

    # Require uniform sampling
    steps = np.diff(time[selected])
    if steps.max() - steps.min() > 1e-3 * steps.mean():
        raise MeasurementError(f"window from {start:.4g} s is not uniformly sampled")
    return selected


def finite(value, selected, start):
    """Samples of a window, which must all be finite."""
    samples = value[selected]
    if not np.all(np.isfinite(samples)):
        raise MeasurementError(f"window from {start:.4g} s holds non-finite samples")
    return samples


def phasor(time, value, frequency, start, cycles, harmonic=1):
    """Complex amplitude of one harmonic over whole cycles (peak, not RMS)."""
    selected = window(time, start, cycles, frequency)
    samples = finite(value, selected, start)

    # Require more than two samples a cycle of the harmonic
    if len(samples) <= 2 * harmonic * cycles:
        raise MeasurementError(
            f"window from {start:.4g} s holds too few samples for harmonic {harmonic}")
    omega = 2.0 * math.pi * frequency * harmonic
    return 2.0 / len(samples) * np.sum(samples * np.exp(-1j * omega * time[selected]))


def mean(time, value, frequency, start, cycles):
    """Average over whole cycles."""
    selected = window(time, start, cycles, frequency)
    return float(np.mean(finite(value, selected, start)))


def extremes(time, value, frequency, start, cycles):
    """Lowest and highest sample over whole cycles."""
    samples = finite(value, window(time, start, cycles, frequency), start)
    return float(samples.min()), float(samples.max())
