"""Load mismatch figures of a steady tone."""

import cmath
import math
import sys

from daesp import power_post, report
from daesp.standins_post import node, row_at
from daesp.sweep import available_power, dbm, power_added_efficiency, worst
from daesp.waveform import (MeasurementError, column, extremes, mean, phasor, read_wrdata)

FREQUENCY = power_post.FREQUENCY
PORT_OHM = 50.0

# A tone is settled when its output amplitude over its last 50 cycles lies
# within this of the 50 cycles before. The matched steady tone rises by about
# 0.011 dB over 300 cycles, about 0.002 dB a window.
SETTLE_DB = 0.01


def impedances(data, frequency=FREQUENCY):
    """Drain impedance through the test load and through 50 ohm, and the test load, at f0."""
    row = row_at(data, frequency)
    return {name: node(data, name, row) for name in ("drain", "matched", "load")}


def reflection(impedance, reference):
    """Power-wave reflection of an impedance against a reference impedance.

    With a real reference this is the ordinary reflection coefficient. A
    complex reference, such as the drains' matched load, gives zero when the
    impedance equals it.
    """
    denominator = impedance + reference.conjugate()
    if denominator == 0:
        raise MeasurementError(f"no reflection of {impedance} against {reference}")
    return (impedance - reference) / denominator


def load_power(output_peak, load):
    """Power of a sine of the given peak into a complex load."""
    if not load.real > 0:
        raise MeasurementError(f"the load {load:.4g} ohm takes no power")
    return abs(output_peak) ** 2 * load.real / (2.0 * abs(load) ** 2)


def settling(data, start, cycles, frequency=FREQUENCY):
    """Output amplitude over the last window against the window of equal length before, in dB."""
    time = column(data, "time")
    output = column(data, "v(rfout)")
    earlier = start - cycles / frequency
    last = abs(phasor(time, output, frequency, start, cycles))
    before = abs(phasor(time, output, frequency, earlier, cycles))
    if last <= 0 or before <= 0:
        raise MeasurementError("the output carries no f0 swing")
    return 20.0 * math.log10(last / before)


def tone_window(data, frequency=FREQUENCY):
    """Start and length of the tone's measured window, after level 0's."""
    windows = power_post.level_windows(data, frequency)
    if len(windows) != 2:
        raise MeasurementError(f"a mismatch tone holds 2 measured windows, not {len(windows)}")
    (first_start, first_cycles), (start, cycles) = windows
    if start - cycles / frequency < first_start + first_cycles / frequency:
        raise MeasurementError("the tone is too short for two windows")
    return start, cycles


def measure(data, probes, frequency=FREQUENCY):
    """Stress, power, settling and load figures of one tone into a mismatched load."""
    time = column(data, "time")
    start, cycles = tone_window(data, frequency)
    print(f"mismatch: tone window of {cycles} cycles from cycle {round(start * frequency)}",
          file=sys.stderr)

    # Read every device's peak Vds
    figures = {}
    peaks = {}
    for name, vds in power_post.device_voltages(data).items():
        peaks[name] = extremes(time, vds, frequency, start, cycles)[1]
        figures[f"vds_peak_{name}_v"] = peaks[name]
    figures["vds_peak_v"] = worst(peaks)[1]

    # Read the drains
    for side in power_post.SIDES:
        figures[f"drain_dc_{side}_v"] = mean(time, column(data, f"v(rfout_{side})"),
                                             frequency, start, cycles)
    figures.update(power_post.drains(data, frequency, start, cycles))

    # Read the powers
    low, high = extremes(time, column(data, "v(envelope)"), frequency, start, cycles)
    if high - low > 1e-6 * max(high, 1e-9):
        raise MeasurementError("the source level moves inside the tone's window")
    input_w = available_power(high, power_post.SOURCE_OHM)
    output_w = load_power(phasor(time, column(data, "v(rfout)"), frequency, start, cycles),
                          probes["load"])
    supply_a = mean(time, -column(data, "i(vdd)"), frequency, start, cycles)
    supply_w = mean(time, column(data, "v(vdd)"), frequency, start, cycles) * supply_a
    figures.update({
        "input_dbm": dbm(input_w),
        "output_dbm": dbm(output_w),
        "supply_ma": 1e3 * supply_a,
        "pae_pct": power_added_efficiency(output_w, input_w, supply_w),
    })

    # Compare the last two windows
    figures["settle_db"] = settling(data, start, cycles, frequency)
    figures["settled"] = 1.0 if abs(figures["settle_db"]) <= SETTLE_DB else 0.0

    # Compare the reflections at the port and at the drains
    port = reflection(probes["load"], complex(PORT_OHM))
    drain = reflection(probes["drain"], probes["matched"])
    figures.update({
        "load_real_ohm": probes["load"].real,
        "load_imag_ohm": probes["load"].imag,
        "port_reflection": abs(port),
        "port_phase_deg": math.degrees(cmath.phase(port)),
        "drain_real_ohm": probes["drain"].real,
        "drain_imag_ohm": probes["drain"].imag,
        "matched_real_ohm": probes["matched"].real,
        "matched_imag_ohm": probes["matched"].imag,
        "drain_reflection": abs(drain),
        "drain_phase_deg": math.degrees(cmath.phase(drain)),
    })
    if abs(port) <= 0:
        raise MeasurementError("the test load is matched, so no share of its reflection reaches the drains")
    figures["reflection_ratio"] = abs(drain) / abs(port)
    return figures


def main():
    return report.run("mismatch", lambda folder: measure(
        read_wrdata(folder / "sweep.txt"), impedances(read_wrdata(folder / "impedance.txt"))))


if __name__ == "__main__":
    sys.exit(main())
