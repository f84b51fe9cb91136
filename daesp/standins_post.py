"""Balance and common-mode load of the off-core stand-ins."""

import sys

import numpy as np

from daesp import report
from daesp.waveform import MeasurementError, column, read_wrdata

DATA = "standins.txt"
CARRIER = 2.44e9

# The bench drives each drain with 0.5 A in its common-mode circuit.
COMMON_CURRENT = 0.5


def row_at(data, frequency):
    """Index of the row at one frequency."""
    hertz = column(data, "hertz")
    index = int(np.argmin(np.abs(hertz - frequency)))
    if abs(hertz[index] - frequency) > 1e-6 * frequency:
        raise MeasurementError(f"no point at {frequency / 1e9:.3f} GHz")
    return index


def node(data, name, index):
    """Complex voltage of one node at one row."""
    return complex(column(data, f"{name}_re")[index], column(data, f"{name}_im")[index])


def balance(positive, negative):
    """Common-mode over differential amplitude, each side's swing being half the difference."""
    swing = abs(positive - negative) / 2
    if swing == 0:
        raise MeasurementError("no differential swing")
    return abs(positive + negative) / 2 / swing


def measure(folder):
    """Balance at the carrier and the drains' common-mode load at its second harmonic."""
    data = read_wrdata(folder / DATA)
    carrier = row_at(data, CARRIER)
    harmonic = row_at(data, 2 * CARRIER)

    # Compare modes at the carrier
    figures = {
        "output_balance": balance(node(data, "drain_p", carrier), node(data, "drain_n", carrier)),
        "input_balance": balance(node(data, "input_p", carrier), node(data, "input_n", carrier)),
    }
    print("standins_post: balance read at 2.44 GHz", file=sys.stderr)

    # Read each drain's common-mode load
    # A one-sided balun loads the two drains differently, so both are printed.
    for side in ("p", "n"):
        load = node(data, f"common_{side}", harmonic) / COMMON_CURRENT
        figures[f"drain_common_ohm_2f0_{side}"] = abs(load)
        figures[f"drain_common_reactance_ohm_2f0_{side}"] = load.imag
    print("standins_post: common-mode load read at 4.88 GHz", file=sys.stderr)
    return figures


def main():
    return report.run("standins_post", measure)


if __name__ == "__main__":
    sys.exit(main())
