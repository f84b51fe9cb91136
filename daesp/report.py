"""Printing of a post script's figures."""

import math
import os
import sys
from pathlib import Path

from daesp.waveform import MeasurementError


def run(name, measure):
    """Measure the run folder and print each figure as 'name = value'."""
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        figures = measure(folder)
    except MeasurementError as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 1
    for figure, value in figures.items():
        if not math.isfinite(value):
            print(f"{name}: {figure} is not finite", file=sys.stderr)
            return 1
        print(f"{figure} = {value:.6g}")
    return 0
