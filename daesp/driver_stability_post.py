"""Stability figures of the driver alone from its four-port."""

import sys

import numpy as np

from daesp import report
from daesp.sparams_post import BAND, span_minimum
from daesp.stability import (band_reverse_db, edwards_sinsky_mu, mixed_mode,
                             read_sparameters, rollett_k)

DATA = "driver_sparams.txt"
BAND_DATA = "driver_band.txt"


def measure(folder):
    """Lower k of the two modes, mu of each mode and the differential isolation."""
    # Reduce the four-port to its two modes
    # Ports 1 and 2 are the inputs, 3 and 4 the drains, p before n.
    driver = read_sparameters(folder / DATA, [1, 2, 3, 4])
    differential, common = mixed_mode(driver)
    print("driver_stability_post: four-port reduced to its two modes", file=sys.stderr)

    # Take the lower k over the span
    with np.errstate(divide="ignore"):
        k_differential = span_minimum(differential, rollett_k(differential))
        k_common = span_minimum(common, rollett_k(common))
    figures = {
        "k_min": min(k_differential, k_common),
        "k_differential": k_differential,
        "k_common": k_common,
        "mu_differential": span_minimum(differential, edwards_sinsky_mu(differential)),
        "mu_common": span_minimum(common, edwards_sinsky_mu(common)),
    }

    # Take the worst differential isolation in band
    # The neutralization exists for this figure, and a capacitor returned to
    # its own side's drain moves no k or mu.
    band = read_sparameters(folder / BAND_DATA, [1, 2, 3, 4])
    band_differential, _ = mixed_mode(band)
    figures["s12_differential_db"] = band_reverse_db(band_differential, *BAND)
    print("driver_stability_post: band reduced to its differential isolation", file=sys.stderr)
    return figures


def main():
    return report.run("driver_stability_post", measure)


if __name__ == "__main__":
    sys.exit(main())
