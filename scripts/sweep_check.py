#!/usr/bin/env python3
"""DAESP sweep check outside CI"""

import argparse
import re
import subprocess
import sys
from pathlib import Path

CONFIG = "sweeps/sweep_check.toml"
CORNERS = ["tt", "ss_hot_high", "ff_cold_low"]
FIGURE = re.compile(r"(\w+)=([-+]?\d*\.?\d+(?:[eE][-+]?\d+)?)")


def report(message):
    print(f"sweep_check: {message}", flush=True)


def simulate(bench, corner, out, at=()):
    """Run one bench at one corner and return the figures of its one condition."""
    folder = out / f"{bench}.{corner}"
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--samples", "0", "-j", "1",
               "--out", str(folder)]
    for item in at:
        command += ["--at", item]
    report(f"running {bench} at {corner}")
    result = subprocess.run(command, capture_output=True, text=True)
    lines = [line for line in result.stdout.splitlines() if line.startswith(f"{bench} {corner}")]
    if result.returncode != 0 or len(lines) != 1:
        raise SystemExit(f"sweep_check: {bench} at {corner} failed\n{result.stdout}{result.stderr}")
    figures = dict((name, float(value)) for name, value in
                   (FIGURE.fullmatch(item).groups() for item in lines[0].split(": ", 1)[1].split(", ")))
    return figures


def main():
    parser = argparse.ArgumentParser(description="Power sweep against a steady tone")
    parser.add_argument("--out", type=Path, default=Path("build/signoff/sweep_check"))
    arguments = parser.parse_args()

    # Run the sweep and the tone at its input P1dB
    rows = []
    for corner in CORNERS:
        sweep = simulate("sweep_high", corner, arguments.out)
        tone = simulate("steady_tone", corner, arguments.out,
                        [f"tone_dbm={sweep['input_p1db_dbm']!r}"])
        rows.append((corner, sweep, tone))

    # Print the table
    print(f"{'corner':<12} {'input P1dB':>10} {'P1dB':>8} {'tone out':>8} {'tone comp':>9} "
          f"{'PAE':>7} {'tone PAE':>8} {'tone drift':>10}")
    for corner, sweep, tone in rows:
        print(f"{corner:<12} {sweep['input_p1db_dbm']:10.3f} {sweep['p1db_dbm']:8.3f} "
              f"{tone['tone_output_dbm']:8.3f} {tone['tone_compression_db']:9.3f} "
              f"{sweep['pae_pct']:7.2f} {tone['tone_pae_pct']:8.2f} {tone['tone_drift_db']:10.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
