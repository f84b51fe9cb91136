#!/usr/bin/env python3
"""DAESP model sweeps"""

import argparse
import math
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import matplotlib  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from daesp import signoff_runs, two_tone  # noqa: E402
from daesp.model import Amplifier, Block  # noqa: E402
from daesp.model_bench import read_record  # noqa: E402
from daesp.sweep import compression_point, power_added_efficiency  # noqa: E402
from daesp.waveform import MeasurementError  # noqa: E402

CORNERS = ["tt", "ss_hot_high"]
BACKOFFS_DB = [0, 1, 2, 3, 4, 6, 8, 10, 12]
GENERATED = ("doc/model_sweeps.rst", "doc/model_curves.png", "doc/model_sweeps.png")
TWO_TONE_BELOW_P1DB_DB = [24, 20, 16, 12, 10, 8, 6, 5, 4, 3, 2]


def run_bench(corner, folder):
    """Run the model bench at one corner and return its printed figures."""
    command = ["signoff", "sim", "signoff/daesp.toml", "model", "--corner", corner,
               "--out", str(folder)]
    print(f"model_sweeps: {' '.join(command)}", flush=True)
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, check=False)
    figures = {}
    for line in result.stdout.splitlines():
        if line.startswith(f"model {corner}:"):
            for pair in line.split(":", 1)[1].split(","):
                name, value = pair.strip().split("=")
                figures[name] = float(value)
    record = folder / "spec" / "model" / corner / "model_curves.json"
    if result.returncode != 0 or "p1db_dbm" not in figures or not record.is_file():
        raise MeasurementError(f"the model bench failed at {corner}:\n{result.stdout[-800:]}"
                               f"{result.stderr[-800:]}")
    return figures, record


def two_tone_sweep(amplifier, p1db):
    """Total two-tone output and IMD3 at set distances below P1dB."""
    rows = []
    for below in TWO_TONE_BELOW_P1DB_DB:
        total = p1db - below
        try:
            tone_dbm, imd3 = amplifier.two_tone(amplifier.tone_peak_for(total))
        except MeasurementError as error:
            rows.append((below, total, None, str(error)))
            continue
        rows.append((below, tone_dbm + 10 * math.log10(2), imd3, ""))
    return rows


def efficiency(input_dbm, output_dbm, supply_w):
    """PAE in percent of every level of a sweep."""
    return power_added_efficiency(1e-3 * 10 ** (output_dbm / 10), 1e-3 * 10 ** (input_dbm / 10),
                                  supply_w)


def at_output(target, output_dbm, columns):
    """Each column where a rising sweep first reaches an output power, interpolated."""
    reached = np.nonzero(output_dbm >= target)[0]
    if len(reached) == 0 or reached[0] == 0:
        raise MeasurementError(f"{target:.2f} dBm of output lies outside the sweep")
    index = reached[0]
    share = (target - output_dbm[index - 1]) / (output_dbm[index] - output_dbm[index - 1])
    return [value[index - 1] + share * (value[index] - value[index - 1]) for value in columns]


def back_off_sweep(amplifier, transistors):
    """Gain, PAE and AM-PM of the model and the transistors at set back-offs."""
    input_dbm, output_dbm, phase, supply_w = amplifier.sweep()
    p1db = compression_point(input_dbm, output_dbm)[0]
    model_columns = (input_dbm, efficiency(input_dbm, output_dbm, supply_w), phase - phase[0])
    transistor_columns = (transistors["input_dbm"],
                          efficiency(transistors["input_dbm"], transistors["output_dbm"],
                                     transistors["supply_w"]),
                          transistors["phase_degrees"] - transistors["phase_degrees"][0])
    rows = []
    for backoff in BACKOFFS_DB:
        target = p1db - backoff
        model = at_output(target, output_dbm, model_columns)
        measured = at_output(target, transistors["output_dbm"], transistor_columns)
        rows.append((backoff, target, target - model[0], model[1], model[2],
                     target - measured[0], measured[1], measured[2]))
    return rows


def plot_curves(results, target):
    """Model AM-AM and AM-PM against the transistor sweep."""
    figure, (gain_axis, phase_axis) = plt.subplots(1, 2, figsize=(8, 3.2))
    for corner, result in results.items():
        amplifier, transistors = result["amplifier"], result["transistors"]
        input_dbm, output_dbm, phase, _ = amplifier.sweep()
        line = gain_axis.plot(output_dbm, output_dbm - input_dbm, label=f"model {corner}")[0]
        gain_axis.plot(transistors["output_dbm"], transistors["output_dbm"] - transistors["input_dbm"],
                       "o", markersize=3, color=line.get_color(), label=f"transistors {corner}")
        phase_axis.plot(output_dbm, phase - phase[0], color=line.get_color(), label=f"model {corner}")
        phase_axis.plot(transistors["output_dbm"],
                        transistors["phase_degrees"] - transistors["phase_degrees"][0],
                        "o", markersize=3, color=line.get_color(), label=f"transistors {corner}")
    gain_axis.set_ylabel("transducer gain (dB)")
    phase_axis.set_ylabel("output phase change (degrees)")
    for axis in (gain_axis, phase_axis):
        axis.set_xlabel("output power (dBm)")
        axis.grid(True, alpha=0.3)
        axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(target, dpi=80)
    print(f"model_sweeps: wrote {target}")


def plot_sweeps(results, target):
    """IMD3 and PAE against output power from the model."""
    figure, (imd3_axis, pae_axis) = plt.subplots(1, 2, figsize=(8, 3.2))
    for corner, result in results.items():
        rows = [row for row in result["two_tone"] if row[2] is not None]
        imd3_axis.plot([row[1] for row in rows], [row[2] for row in rows], "o-", markersize=3,
                       label=corner)
        line = pae_axis.plot([row[1] for row in result["back_off"]],
                             [row[3] for row in result["back_off"]], "o-", markersize=3,
                             label=f"model {corner}")[0]
        pae_axis.plot([row[1] for row in result["back_off"]], [row[6] for row in result["back_off"]],
                      "x", color=line.get_color(), label=f"transistors {corner}")
    imd3_axis.axhline(-30, color="black", linewidth=0.8)
    imd3_axis.set_xlabel("two-tone total output power (dBm)")
    imd3_axis.set_ylabel("IMD3 (dBc)")
    pae_axis.set_xlabel("output power (dBm)")
    pae_axis.set_ylabel("PAE (%)")
    for axis in (imd3_axis, pae_axis):
        axis.grid(True, alpha=0.3)
        axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(target, dpi=80)
    print(f"model_sweeps: wrote {target}")


def revision():
    """Short revision, and whether the work tree had other changes."""
    head, changed = signoff_runs.revision("model_sweeps", GENERATED)
    return head + (" with uncommitted changes" if changed else "")


def write_page(results, failures, name, target):
    """The reStructuredText record of the sweeps."""
    lines = [
        "DAESP model sweeps",
        "==================",
        "",
        two_tone.GENERATED_BY,
        "",
        "The behavioural model carries the sweeps that are too long for transistor",
        "runs. At each corner below, the script runs the model bench",
        "(``signoff sim signoff/daesp.toml model --corner CORNER``), which simulates",
        "the extracted driver and power stage as blocks, fits their AM-AM and",
        "AM-PM curves and runs the chain's own transistor sweep. The script then",
        "sweeps the fitted model. Every figure here is from the model unless its",
        f"column says transistors. Run: {name}.",
        "",
        "Two-tone IMD3 uses two equal tones 1 MHz apart. The model has no memory, so",
        "the spacing does not enter. IMD3 is the larger third-order product relative",
        "to one tone, and the specification's stretch limit is -30 dBc at 6 dB below",
        "P1dB. The back-off table compares the model with the transistor sweep at the",
        "same output power. AM-PM is the output phase change from the lowest level.",
        "",
    ]
    for corner, result in results.items():
        figures = result["figures"]
        title = f"Corner {corner}"
        lines += [title, "-" * len(title), "",
                  f"Model P1dB {figures['p1db_dbm']:.2f} dBm, transistor P1dB "
                  f"{figures['transistor_p1db_dbm']:.2f} dBm, difference "
                  f"{figures['p1db_delta_db']:+.2f} dB (limit 0.5 dB). IMD3 at 6 dB back-off "
                  f"{figures['imd3_dbc']:.1f} dBc.", "",
                  ".. list-table:: Two-tone IMD3 from the model", "   :header-rows: 1", "",
                  "   * - Below P1dB (dB)", "     - Total output (dBm)", "     - IMD3 (dBc)"]
        for below, total, imd3, error in result["two_tone"]:
            value = f"{imd3:.1f}" if imd3 is not None else f"not reached ({error})"
            lines += [f"   * - {below}", f"     - {total:.2f}", f"     - {value}"]
        lines += ["", ".. list-table:: Back-off from the model and the transistors",
                  "   :header-rows: 1", "",
                  "   * - Back-off (dB)", "     - Output (dBm)", "     - Gain, model (dB)",
                  "     - PAE, model (%)", "     - AM-PM, model (deg)",
                  "     - Gain, transistors (dB)", "     - PAE, transistors (%)",
                  "     - AM-PM, transistors (deg)"]
        for row in result["back_off"]:
            lines += [f"   * - {row[0]}", f"     - {row[1]:.2f}"]
            lines += [f"     - {value:.2f}" for value in row[2:]]
        lines.append("")
    if failures:
        lines += ["Failed runs", "-----------", ""]
        lines += [f"- {corner}: {error}" for corner, error in failures.items()]
        lines.append("")
    lines += ["Plots", "-----", "",
              "The model's gain and phase against the transistor sweep:", "",
              ".. image:: model_curves.png", "",
              "IMD3 and PAE against output power:", "", ".. image:: model_sweeps.png", ""]

    # Keep the two-tone section that scripts/two_tone.py wrote
    text = "\n".join(lines)
    kept = two_tone.record_section(target.read_text()) if target.is_file() else []
    if kept:
        text = two_tone.with_record(text, kept)
    target.write_text(text)
    print(f"model_sweeps: wrote {target}")


def main():
    parser = argparse.ArgumentParser(description="Two-tone and back-off sweeps of the model")
    parser.add_argument("--corners", nargs="+", default=CORNERS)
    parser.add_argument("--build", default=str(ROOT / "build" / "sweeps"),
                        help="folder for the model bench runs")
    parser.add_argument("--doc", default=str(ROOT / "doc"))
    arguments = parser.parse_args()
    build, doc = Path(arguments.build), Path(arguments.doc)
    name = f"revision {revision()}, model bench with all four blocks extracted"

    # Run, fit and sweep each corner
    results, failures = {}, {}
    for corner in arguments.corners:
        try:
            figures, record = run_bench(corner, build / f"model_{corner}")
            curves, transistors = read_record(record)
            amplifier = Amplifier([Block(curve) for curve in curves])
            print(f"model_sweeps: sweeping the model at {corner}", flush=True)
            results[corner] = {"figures": figures, "amplifier": amplifier,
                               "transistors": transistors,
                               "two_tone": two_tone_sweep(amplifier, figures["p1db_dbm"]),
                               "back_off": back_off_sweep(amplifier, transistors)}
        except MeasurementError as error:
            print(f"model_sweeps: {corner} failed: {error}", file=sys.stderr)
            failures[corner] = str(error).splitlines()[0]

    # Record and draw
    write_page(results, failures, name, doc / "model_sweeps.rst")
    if results:
        plot_curves(results, doc / "model_curves.png")
        plot_sweeps(results, doc / "model_sweeps.png")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
