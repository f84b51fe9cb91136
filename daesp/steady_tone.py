"""Steady tone figures beside a power sweep."""

import sys

from daesp import power_post, report
from daesp.sweep import dbm, power_added_efficiency
from daesp.waveform import MeasurementError, read_wrdata

EARLY_CYCLES = 300


def window_figures(data, start, cycles, frequency=power_post.FREQUENCY):
    """Available input and output power in dBm, and PAE, over one window."""
    level = power_post.window_level(data, start, cycles, frequency=frequency)
    return {"input_dbm": dbm(level["input_w"]), "output_dbm": dbm(level["output_w"]),
            "pae_pct": power_added_efficiency(level["output_w"], level["input_w"],
                                              level["supply_w"])}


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
