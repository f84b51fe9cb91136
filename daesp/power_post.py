"""Power sweep figures from the sweep waveform of a power bench."""

import argparse
import math
import sys

import numpy as np

from daesp import report
from daesp.sweep import (available_power, compression_point, dbm, interpolate,
                         load_power, power_added_efficiency, worst)
from daesp.waveform import MeasurementError, column, extremes, mean, phasor, read_wrdata

FREQUENCY = 2.44e9
SOURCE_OHM = 50.0
LOAD_OHM = 50.0
SIDES = ("p", "n")
DEVICES = ("m1", "m2", "m3", "m4")
STANDINS = ("transformer", "lattice")


def level_windows(data, frequency=FREQUENCY):
    """Start and whole-cycle length of every measured window that v(window) marks.

    The sweep schedule sets v(window) to 1 over the last cycles of each level.
    ngspice interpolates it onto the sampling grid, so an edge may land one
    sample late or early, and each edge is rounded to its whole cycle.
    """
    time = column(data, "time")
    flag = column(data, "v(window)")
    if np.any((flag < -0.01) | (flag > 1.01)):
        raise MeasurementError("v(window) holds values outside 0 to 1")
    inside = np.concatenate(([False], flag > 0.5, [False]))
    edges = np.diff(inside.astype(int))
    firsts = np.nonzero(edges == 1)[0]
    lasts = np.nonzero(edges == -1)[0] - 1
    period = 1.0 / frequency
    step = float(np.median(np.diff(time)))
    windows = []
    for first, last in zip(firsts, lasts):
        start_cycle = round(time[first] / period)
        stop_cycle = round((time[last] + step) / period)
        if stop_cycle - start_cycle < 1:
            raise MeasurementError(f"the window at {time[first]:.4g} s holds no whole cycle")
        windows.append((start_cycle * period, stop_cycle - start_cycle))
    return windows


def stack_nodes(side):
    """Saved vectors of one side's stack from vss up, None standing for vss."""
    return [None] + [f"v(xdut.node{index}_{side})" for index in (1, 2, 3)] + [f"v(rfout_{side})"]


def device_voltages(data):
    """Drain-source voltage of every stack device, keyed m1p to m4n."""
    voltages = {}
    for side in SIDES:
        drain = column(data, f"v(rfout_{side})")
        nodes = [np.zeros_like(drain) if name is None else column(data, name)
                 for name in stack_nodes(side)]
        for index, device in enumerate(DEVICES):
            voltages[device + side] = nodes[index + 1] - nodes[index]
    return voltages


def window_level(data, start, cycles, source_ohm=SOURCE_OHM, frequency=FREQUENCY):
    """Available input, output and supply of one measured window."""
    time = column(data, "time")
    amplitude_low, amplitude_high = extremes(time, column(data, "v(envelope)"), frequency,
                                             start, cycles)
    if amplitude_high - amplitude_low > 1e-6 * max(amplitude_high, 1e-9):
        raise MeasurementError(f"the source level moves inside the window at {start:.4g} s")
    output = phasor(time, column(data, "v(rfout)"), frequency, start, cycles)
    supply_a = mean(time, -column(data, "i(vdd)"), frequency, start, cycles)
    supply_w = mean(time, column(data, "v(vdd)"), frequency, start, cycles) * supply_a
    return {"start": start, "cycles": cycles,
            "input_w": available_power(amplitude_high, source_ohm),
            "output_w": load_power(output, LOAD_OHM),
            "supply_a": supply_a, "supply_w": supply_w}


def sweep_levels(data, source_ohm=SOURCE_OHM, frequency=FREQUENCY):
    """Window start, available input, output and supply of every whole level."""
    levels = [window_level(data, start, cycles, source_ohm, frequency)
              for start, cycles in level_windows(data, frequency)]
    if len(levels) < 3:
        raise MeasurementError(f"only {len(levels)} whole levels in the sweep")
    print(f"power_post: {len(levels)} levels measured", file=sys.stderr)
    return levels


def compression(levels):
    """Output P1dB, its input and the index of the first level at or above that input."""
    input_dbm = np.array([dbm(level["input_w"]) for level in levels])
    output_dbm = np.array([dbm(level["output_w"]) for level in levels])
    return compression_point(input_dbm, output_dbm)


def at_output(levels, target_dbm):
    """Gain, supply current and PAE where the output first reaches target_dbm.

    Each is interpolated linearly in output dBm between the two levels that
    bracket the target. A sweep that starts above the target or never reaches
    it cannot give them.
    """
    input_dbm = np.array([dbm(level["input_w"]) for level in levels])
    output_dbm = np.array([dbm(level["output_w"]) for level in levels])
    if output_dbm[0] > target_dbm:
        raise MeasurementError(
            f"the sweep starts at {output_dbm[0]:.2f} dBm of output, above {target_dbm} dBm")
    reached = np.nonzero(output_dbm >= target_dbm)[0]
    if len(reached) == 0:
        raise MeasurementError(
            f"the sweep reaches only {output_dbm.max():.2f} dBm of output, not {target_dbm} dBm")
    index = max(int(reached[0]), 1)
    share = (target_dbm - output_dbm[index - 1]) / (output_dbm[index] - output_dbm[index - 1])

    # Interpolate each figure between the bracketing levels
    def between(values):
        return float(values[index - 1] + share * (values[index] - values[index - 1]))

    efficiency = [power_added_efficiency(level["output_w"], level["input_w"], level["supply_w"])
                  for level in levels]
    return {
        "gain_db": between(output_dbm - input_dbm),
        "supply_ma": 1e3 * between([level["supply_a"] for level in levels]),
        "pae_pct": between(efficiency),
    }


def measure(data, source_ohm=SOURCE_OHM, frequency=FREQUENCY, outputs_dbm=(), standin=None):
    """Figures of one power sweep at the given carrier, from a source of the given resistance.

    outputs_dbm lists output powers at which gain, supply current and PAE are
    also printed. standin names the output balun that the sweep passed, and
    only then are the 50 ohm port's harmonics printed, under its name.
    """
    time = column(data, "time")
    voltages = device_voltages(data)
    levels = sweep_levels(data, source_ohm, frequency)

    # Find the compression point
    input_dbm = np.array([dbm(level["input_w"]) for level in levels])
    output_dbm = np.array([dbm(level["output_w"]) for level in levels])
    p1db, input_p1db, index = compression(levels)
    efficiency = [power_added_efficiency(level["output_w"], level["input_w"], level["supply_w"])
                  for level in levels]
    figures = {
        "p1db_dbm": p1db,
        "input_p1db_dbm": input_p1db,
        "gain_small_db": float(output_dbm[0] - input_dbm[0]),
        "pae_pct": interpolate(input_p1db, input_dbm, efficiency),
        "supply_ma_p1db": 1e3 * interpolate(
            input_p1db, input_dbm, [level["supply_a"] for level in levels]),
    }

    # Read the figures at the listed output powers
    for target in outputs_dbm:
        label = f"{target:g}".replace("-", "minus")
        for name, number in at_output(levels, target).items():
            quantity, unit = name.rsplit("_", 1)
            figures[f"{quantity}_{label}dbm_{unit}"] = number

    # Read stack voltages at the first level at or above the compression input
    first, first_cycles = levels[0]["start"], levels[0]["cycles"]
    at_p1db, cycles = levels[index]["start"], levels[index]["cycles"]
    peaks, swings, quiescent, reverse = {}, {}, {}, {}
    for name, vds in voltages.items():
        low, high = extremes(time, vds, frequency, at_p1db, cycles)
        peaks[name] = high
        swings[name] = abs(phasor(time, vds, frequency, at_p1db, cycles))
        quiescent[name] = mean(time, vds, frequency, first, first_cycles)
        # Each well junction of M2 to M4 is reverse-biased by the device's Vds
        # (p-well to deep n-well) and by its drain voltage (deep n-well to substrate).
        if not name.startswith("m1"):
            drain = sum(voltages[other + name[-1]] for other in DEVICES[:DEVICES.index(name[:2]) + 1])
            reverse[name + "_pwell"] = low
            reverse[name + "_dnwell"] = extremes(time, drain, frequency, at_p1db, cycles)[0]
    figures["vds_peak_v"] = worst(peaks)[1]
    for device in DEVICES:
        figures[f"vds_peak_{device}_v"] = max(peaks[device + side] for side in SIDES)
        figures[f"vds_dc_{device}_v"] = float(np.mean([quiescent[device + side] for side in SIDES]))
    total = {side: sum(swings[device + side] for device in DEVICES) for side in SIDES}
    for device in DEVICES:
        figures[f"swing_share_{device}"] = float(np.mean(
            [swings[device + side] / total[side] for side in SIDES]))
    figures["well_reverse_min_v"] = worst(reverse, highest=False)[1]
    figures.update(drains(data, frequency, at_p1db, cycles))
    figures.update(harmonics(data, frequency, at_p1db, cycles, standin))
    return figures


def drains(data, frequency, start, cycles):
    """DC level and balance of the two drains over one measured window.

    drain_dc_v is the mean of both drains' DC. drain_balance is the amplitude
    of the common-mode f0 voltage, (vp + vn)/2, over that of half the
    differential f0 voltage, (vp - vn)/2, which is each side's own swing when
    the two are balanced.
    """
    time = column(data, "time")
    positive = column(data, "v(rfout_p)")
    negative = column(data, "v(rfout_n)")
    common = abs(phasor(time, (positive + negative) / 2, frequency, start, cycles))
    half_differential = abs(phasor(time, (positive - negative) / 2, frequency, start, cycles))
    if half_differential <= 0:
        raise MeasurementError("the drains carry no differential f0 swing")
    return {"drain_dc_v": 0.5 * (mean(time, positive, frequency, start, cycles)
                                 + mean(time, negative, frequency, start, cycles)),
            "drain_balance": common / half_differential}


def decibels(amplitude, reference, what):
    """20 log10 of a voltage ratio, which must be a positive number."""
    if not reference > 0:
        raise MeasurementError(f"{what}: the fundamental is not a positive amplitude")
    if not amplitude > 0:
        raise MeasurementError(f"{what}: the harmonic is not a positive amplitude")
    return 20.0 * math.log10(amplitude / reference)


def harmonics(data, frequency, start, cycles, standin=None):
    """Second and third harmonics at the drains and at the 50 ohm port over one window.

    Every figure is 20 log10 of a ratio of peak voltage amplitudes at the same
    node, from the DFT of whole cycles.

    h2_drain_common_dbc is the 2f0 amplitude of the common-mode drain voltage
    (vp + vn)/2 over the f0 amplitude of the differential drain voltage
    vp - vn. h3_drain_differential_dbc is the 3f0 amplitude of vp - vn over
    the f0 amplitude of vp - vn. These are the core's own figures, with the
    second harmonic common mode and the third differential.

    With standin given, h2_port_STANDIN_dbc and h3_port_STANDIN_dbc are the
    2f0 and 3f0 amplitudes of v(rfout) over its f0 amplitude, at the 50 ohm
    port behind that stand-in's output balun.

    floor_drain_dbc and floor_port_STANDIN_dbc are the largest DFT bins of the
    same window between f0 and 4f0 that are not harmonics, such as 2.5f0, of
    the drains' common-mode and differential voltages over the differential
    f0, and of v(rfout) over its f0. A periodic waveform carries nothing
    there, so they bound what the sweep's settling and sampling add to a
    harmonic.
    """
    time = column(data, "time")
    positive = column(data, "v(rfout_p)")
    negative = column(data, "v(rfout_n)")

    # Read the drains
    differential = positive - negative
    common = (positive + negative) / 2
    fundamental = abs(phasor(time, differential, frequency, start, cycles))
    figures = {
        "h2_drain_common_dbc": decibels(
            abs(phasor(time, common, frequency, start, cycles, harmonic=2)), fundamental,
            "drain common-mode 2f0"),
        "h3_drain_differential_dbc": decibels(
            abs(phasor(time, differential, frequency, start, cycles, harmonic=3)), fundamental,
            "drain differential 3f0"),
        "floor_drain_dbc": decibels(
            max(between_harmonics(time, common, frequency, start, cycles),
                between_harmonics(time, differential, frequency, start, cycles)),
            fundamental, "drain floor"),
    }
    if standin is None:
        return figures

    # Read the 50 ohm port behind the named stand-in
    if standin not in STANDINS:
        raise MeasurementError(f"unknown stand-in {standin}, not one of {', '.join(STANDINS)}")
    output = column(data, "v(rfout)")
    port = abs(phasor(time, output, frequency, start, cycles))
    for harmonic in (2, 3):
        figures[f"h{harmonic}_port_{standin}_dbc"] = decibels(
            abs(phasor(time, output, frequency, start, cycles, harmonic=harmonic)), port,
            f"port {harmonic}f0")
    figures[f"floor_port_{standin}_dbc"] = decibels(
        between_harmonics(time, output, frequency, start, cycles), port, "port floor")
    return figures


def between_harmonics(time, value, frequency, start, cycles):
    """Largest amplitude of the window's DFT bins between f0 and 4f0 that are not harmonics.

    A window of n cycles resolves f0/n, so only a window of two cycles or more
    has such bins.
    """
    if cycles < 2:
        raise MeasurementError(f"a window of {cycles} cycle holds no bin between harmonics")
    bins = [index / cycles for index in range(cycles + 1, 4 * cycles) if index % cycles]
    return max(abs(phasor(time, value, frequency, start, cycles, harmonic=number))
               for number in bins)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Figures of a power sweep")
    parser.add_argument("--source-ohm", type=float, default=SOURCE_OHM,
                        help="resistance behind the generator's open-circuit peak")
    parser.add_argument("--frequency", type=float, default=FREQUENCY,
                        help="carrier of the sweep in Hz, which sets the level windows")
    parser.add_argument("--at-output", type=float, nargs="+", default=[], metavar="DBM",
                        help="output powers at which gain, supply current and PAE are printed")
    parser.add_argument("--standin", choices=STANDINS,
                        help="the output balun that the bench passes, which names the port's harmonics")
    arguments = parser.parse_args(argv)
    if not arguments.frequency > 0:
        parser.error(f"the carrier must be a positive frequency, not {arguments.frequency}")
    return report.run("power_post", lambda folder: measure(
        read_wrdata(folder / "sweep.txt"), arguments.source_ohm, arguments.frequency,
        arguments.at_output, arguments.standin))


if __name__ == "__main__":
    sys.exit(main())
