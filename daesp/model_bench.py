"""Model bench: block runs, the fitted model and the transistor sweep."""

import json
import math
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from daesp import decks, power_post, report
from daesp.model import Amplifier, Block, BlockCurve
from daesp.waveform import MeasurementError, column, extremes, mean, phasor, read_wrdata

FREQUENCY = power_post.FREQUENCY

# Block runs and the transistor sweep, each a deck and the file it writes
RUNS = {
    "driver": ("benches/model_driver.sp", "driver.txt"),
    "stage": ("benches/model_stage.sp", "stage.txt"),
    "chain": ("benches/power_high.sp", "sweep.txt"),
}

# ngspice runs at a time
# MODEL_BENCH_JOBS lowers it, so that a sweep outside CI that runs several
# corners side by side keeps its own count of simulations.
JOBS_VARIABLE = "MODEL_BENCH_JOBS"


def simulate(name, folder, header, netlist):
    """Run one of the model's decks in its own folder and return the data it wrote."""
    deck, data_name = RUNS[name]
    return decks.simulate(name, deck, data_name, folder, header, netlist)


def differential(data, positive, negative):
    """Difference of two saved vectors."""
    return column(data, positive) - column(data, negative)


def levels(data, input_signal, output_signal):
    """Envelope, input phasor, output phasor and supply power of every level."""
    time = column(data, "time")
    envelope = column(data, "v(envelope)")
    supply = column(data, "v(vdd)")
    supply_current = -column(data, "i(vdd)")
    rows = []
    for start, cycles in power_post.level_windows(data):
        low, high = extremes(time, envelope, FREQUENCY, start, cycles)
        if high - low > 1e-6 * max(high, 1e-9):
            raise MeasurementError(f"the source level moves inside the window at {start:.4g} s")
        rows.append((high,
                     phasor(time, input_signal, FREQUENCY, start, cycles),
                     phasor(time, output_signal, FREQUENCY, start, cycles),
                     mean(time, supply, FREQUENCY, start, cycles)
                     * mean(time, supply_current, FREQUENCY, start, cycles)))
    if len(rows) < 4:
        raise MeasurementError(f"only {len(rows)} whole levels in the run")
    envelope_peak, inputs, outputs, supply_w = (np.array(values) for values in zip(*rows))
    return envelope_peak, inputs, outputs, supply_w.real


def generator_signal(data):
    """The generator's open-circuit voltage, envelope times sine."""
    time = column(data, "time")
    return column(data, "v(envelope)") * np.sin(2 * math.pi * FREQUENCY * time)


def driver_curve(data):
    """Driver block: drain voltage over the generator's open-circuit peak."""
    drain = differential(data, "v(drvp)", "v(drvn)")
    peak, generator, output, supply_w = levels(data, generator_signal(data), drain)
    return BlockCurve("driver", peak, output / generator, supply_w)


def stage_curve(data):
    """Stage block: output voltage into 50 ohm over the stage's input peak."""
    drain = differential(data, "v(drvp)", "v(drvn)")
    _, inputs, output, supply_w = levels(data, drain, column(data, "v(rfout)"))
    return BlockCurve("stage", np.abs(inputs), output / inputs, supply_w)


def chain_curve(data):
    """Transistor sweep of the chain: input and output dBm and output phase."""
    peak, generator, output, supply_w = levels(data, generator_signal(data), column(data, "v(rfout)"))
    input_dbm = 10 * np.log10(peak ** 2 / (8 * power_post.SOURCE_OHM) / 1e-3)
    output_dbm = 10 * np.log10(np.abs(output) ** 2 / (2 * power_post.LOAD_OHM) / 1e-3)
    phase = np.degrees(np.unwrap(np.angle(output / generator)))
    return input_dbm, output_dbm, phase, supply_w


def figures_from(driver, stage, chain_data):
    """The model's figures and the curves behind them."""
    amplifier = Amplifier([Block(driver), Block(stage)])
    p1db, input_p1db = amplifier.p1db()
    transistor = power_post.measure(chain_data)
    imd3 = amplifier.imd3_at_backoff(6.0)
    figures = {
        "p1db_dbm": p1db,
        "p1db_delta_db": p1db - transistor["p1db_dbm"],
        "imd3_dbc": imd3,
        "transistor_p1db_dbm": transistor["p1db_dbm"],
        "input_p1db_dbm": input_p1db,
        "fit_error_db": max(block.error_db for block in amplifier.blocks),
        "fit_error_degrees": max(block.error_degrees for block in amplifier.blocks),
    }
    return figures, amplifier


def curves_record(amplifier, chain_data):
    """The block runs, the model sweep and the transistor sweep, for plots and long sweeps."""
    record = {"blocks": {}}
    for block in amplifier.blocks:
        curve = block.curve
        record["blocks"][block.name] = {
            "amplitude": curve.amplitude.tolist(),
            "gain_real": curve.gain.real.tolist(),
            "gain_imag": curve.gain.imag.tolist(),
            "supply_w": curve.supply_w.tolist(),
            "order": block.order,
        }
    input_dbm, output_dbm, phase, supply_w = chain_curve(chain_data)
    record["transistors"] = {"input_dbm": input_dbm.tolist(), "output_dbm": output_dbm.tolist(),
                             "phase_degrees": phase.tolist(), "supply_w": supply_w.tolist()}
    return record


def read_record(path):
    """Block curves and transistor sweep from a model bench's record."""
    try:
        record = json.loads(Path(path).read_text())
        blocks = [BlockCurve(name, entry["amplitude"],
                             np.array(entry["gain_real"]) + 1j * np.array(entry["gain_imag"]),
                             entry["supply_w"])
                  for name, entry in record["blocks"].items()]
        transistors = {key: np.array(record["transistors"][key])
                       for key in ("input_dbm", "output_dbm", "phase_degrees", "supply_w")}
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise MeasurementError(f"{path}: not a model record ({error})") from None
    return blocks, transistors


def jobs():
    """How many of the three decks run side by side."""
    text = os.environ.get(JOBS_VARIABLE, str(len(RUNS)))
    if not text.isdigit() or not 1 <= int(text) <= len(RUNS):
        raise MeasurementError(f"{JOBS_VARIABLE}={text!r} is not a count from 1 to {len(RUNS)}")
    return int(text)


def measure(folder):
    """Run the three simulations, fit the model and print its figures."""
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise MeasurementError("SIGNOFF_HEADER and SIGNOFF_NETLIST must name the corner and the cells")

    # Run the three decks side by side, each ngspice on one thread
    with ThreadPoolExecutor(max_workers=jobs()) as pool:
        paths = {name: pool.submit(simulate, name, folder, header, netlist) for name in RUNS}
        data = {name: read_wrdata(path.result()) for name, path in paths.items()}

    # Fit and cascade the blocks
    print("model_bench: fitting the driver and stage curves", file=sys.stderr, flush=True)
    figures, amplifier = figures_from(driver_curve(data["driver"]), stage_curve(data["stage"]),
                                      data["chain"])
    for block in amplifier.blocks:
        print(f"model_bench: {block.name} fitted at order {block.order}, worst error "
              f"{block.error_db:.3f} dB and {block.error_degrees:.2f} degrees", file=sys.stderr)

    # Keep the curves and drop the waveforms
    (Path(folder) / "model_curves.json").write_text(
        json.dumps(curves_record(amplifier, data["chain"])) + "\n")
    for name, (_, data_name) in RUNS.items():
        (Path(folder) / name / data_name).unlink()
    return figures


def main():
    return report.run("model_bench", measure)


if __name__ == "__main__":
    sys.exit(main())
