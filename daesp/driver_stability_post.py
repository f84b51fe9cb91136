"""Stability figures of the driver alone from its four-port."""

import sys

import numpy as np

from daesp import report
from daesp.sparams_post import span_minimum
from daesp.stability import edwards_sinsky_mu, mixed_mode, read_sparameters, rollett_k

DATA = "driver_sparams.txt"


def measure(folder):
    """Lower k of the two modes, and mu of each mode."""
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
    return figures


def main():
    return report.run("driver_stability_post", measure)


if __name__ == "__main__":
    sys.exit(main())
