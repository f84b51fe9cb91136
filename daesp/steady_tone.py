"""Steady tone figures beside a power sweep."""

import sys

from daesp import power_post, report
from daesp.sweep import dbm, power_added_efficiency
from daesp.waveform import MeasurementError, column, extremes, mean, phasor, read_wrdata

EARLY_CYCLES = 300


def window_figures(data, start, cycles, frequency=power_post.FREQUENCY):
    """Available input and output power in dBm, supply power and PAE over one window."""
    time = column(data, "time")
    low, high = extremes(time, column(data, "v(envelope)"), frequency, start, cycles)
    if high - low > 1e-6 * max(high, 1e-9):
        raise MeasurementError(f"the source level moves inside the window at {start:.4g} s")
    input_w = high ** 2 / (8 * power_post.SOURCE_OHM)
    output_w = abs(phasor(time, column(data, "v(rfout)"), frequency, start, cycles)) ** 2 / (
        2 * power_post.LOAD_OHM)
    supply_w = (mean(time, column(data, "v(vdd)"), frequency, start, cycles)
                * mean(time, -column(data, "i(vdd)"), frequency, start, cycles))
    return {"input_dbm": dbm(input_w), "output_dbm": dbm(output_w),
            "pae_pct": power_added_efficiency(output_w, input_w, supply_w)}


def measure(data, frequency=power_post.FREQUENCY):
    """Compression, output power and PAE of the held tone, and its drift."""
    windows = power_post.level_windows(data, frequency)
    if len(windows) != 2:
        raise MeasurementError(f"a steady tone run holds 2 measured windows, not {len(windows)}")
    (small_start, small_cycles), (tone_start, tone_cycles) = windows
    small = window_figures(data, small_start, small_cycles, frequency)
    tone = window_figures(data, tone_start, tone_cycles, frequency)

    # Measure the same tone earlier to show how far it still moves
    early_start = tone_start - EARLY_CYCLES / frequency
    if early_start <= small_start + small_cycles / frequency:
        raise MeasurementError(f"the tone is held for fewer than {EARLY_CYCLES} cycles")
    early = window_figures(data, early_start, tone_cycles, frequency)
    print(f"steady_tone: tone held for {round((tone_start - small_start) * frequency)} cycles "
          "before its window", file=sys.stderr)

    gain_small = small["output_dbm"] - small["input_dbm"]
    gain_tone = tone["output_dbm"] - tone["input_dbm"]
    return {
        "tone_input_dbm": tone["input_dbm"],
        "tone_output_dbm": tone["output_dbm"],
        "tone_compression_db": gain_small - gain_tone,
        "tone_pae_pct": tone["pae_pct"],
        "tone_drift_db": tone["output_dbm"] - early["output_dbm"],
        "tone_gain_small_db": gain_small,
    }


def main():
    return report.run("steady_tone", lambda folder: measure(read_wrdata(folder / "sweep.txt")))


if __name__ == "__main__":
    sys.exit(main())
