"""Gain and stability figures from the S-parameter bench."""

import sys

import numpy as np

from daesp import report
from daesp.stability import (band_gain_db, edwards_sinsky_mu, mixed_mode,
                             read_sparameters, rollett_k)
from daesp.waveform import MeasurementError

BAND = (2.40e9, 2.48e9)
SPAN = (0.1e9, 10e9)


def span_minimum(network, values):
    """Lowest value over the stability span."""
    inside = (network.f >= SPAN[0] * (1 - 1e-9)) & (network.f <= SPAN[1] * (1 + 1e-9))
    if inside.sum() < 10:
        raise MeasurementError("fewer than 10 points between 0.1 and 10 GHz")
    return float(np.min(values[inside]))


def measure(folder):
    """Figures of both ranges."""
    figures = {}
    for range_name in ("high", "low"):
        # Reduce the two-port through the networks
        wide = read_sparameters(folder / f"wide_{range_name}.txt", [1, 2])
        band = read_sparameters(folder / f"band_{range_name}.txt", [1, 2])
        figures[f"gain_min_{range_name}_db"] = band_gain_db(band, *BAND)
        with np.errstate(divide="ignore"):
            figures[f"k_min_{range_name}"] = span_minimum(wide, rollett_k(wide))
        figures[f"mu_min_{range_name}"] = span_minimum(wide, edwards_sinsky_mu(wide))

        # Reduce the core four-port to its two modes
        core = read_sparameters(folder / f"wide_{range_name}.txt", [3, 4, 5, 6])
        differential, common = mixed_mode(core)
        figures[f"mu_differential_{range_name}"] = span_minimum(
            differential, edwards_sinsky_mu(differential))
        figures[f"mu_common_{range_name}"] = span_minimum(common, edwards_sinsky_mu(common))
        print(f"sparams_post: {range_name} range reduced", file=sys.stderr)
    figures["gain_min_db"] = figures.pop("gain_min_high_db")
    return figures


def main():
    return report.run("sparams_post", measure)


if __name__ == "__main__":
    sys.exit(main())
