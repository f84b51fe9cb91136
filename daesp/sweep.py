"""Power sweep figures: powers, P1dB and PAE."""

import math

import numpy as np

from daesp.waveform import MeasurementError


def dbm(watts):
    """Power in dBm."""
    if watts <= 0:
        raise MeasurementError(f"power {watts} W has no value in dBm")
    return 10.0 * math.log10(watts / 1e-3)


def available_power(open_circuit_peak, source_ohm):
    """Available power of a sine source behind a resistance."""
    return open_circuit_peak ** 2 / (8.0 * source_ohm)


def load_power(peak, load_ohm):
    """Power of a sine of the given peak in a resistive load."""
    return abs(peak) ** 2 / (2.0 * load_ohm)


def compression_point(input_dbm, output_dbm, drop_db=1.0):
    """Output and input power where gain first falls drop_db below the first level.

    Gain is interpolated linearly in dB between the two levels that bracket the
    drop. Raises when the sweep is not rising or never compresses that far.
    """
    input_dbm = np.asarray(input_dbm, dtype=float)
    output_dbm = np.asarray(output_dbm, dtype=float)
    if input_dbm.shape != output_dbm.shape or len(input_dbm) < 2:
        raise MeasurementError("a sweep needs two or more levels of equal input and output")
    if np.any(np.diff(input_dbm) <= 0):
        raise MeasurementError("input levels must rise")

    # Find first level past the drop
    gain = output_dbm - input_dbm
    compression = gain[0] - gain
    beyond = np.nonzero(compression >= drop_db)[0]
    if len(beyond) == 0:
        raise MeasurementError(
            f"the sweep compresses only {compression.max():.2f} dB, not {drop_db} dB")
    index = beyond[0]

    # Interpolate between bracketing levels
    share = (drop_db - compression[index - 1]) / (compression[index] - compression[index - 1])
    input_point = input_dbm[index - 1] + share * (input_dbm[index] - input_dbm[index - 1])
    output_point = input_point + gain[0] - drop_db
    return float(output_point), float(input_point), int(index)


def power_added_efficiency(output_w, input_w, supply_w):
    """PAE in percent, of single values or of arrays level by level."""
    if np.any(np.asarray(supply_w) <= 0):
        raise MeasurementError(f"supply power {supply_w} W is not positive")
    return 100.0 * (output_w - input_w) / supply_w


def interpolate(x, xs, ys):
    """Linear interpolation inside a rising table, refusing to extrapolate."""
    xs = np.asarray(xs, dtype=float)
    if x < xs[0] or x > xs[-1]:
        raise MeasurementError(f"{x} lies outside {xs[0]} to {xs[-1]}")
    return float(np.interp(x, xs, ys))


def worst(values, highest=True):
    """Name and value of the highest (or lowest) entry of a mapping."""
    if not values:
        raise MeasurementError("nothing to pick a worst from")
    pick = max if highest else min
    name = pick(values, key=values.get)
    return name, values[name]
