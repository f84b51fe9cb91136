"""Main curves of a typical run as small PNG plots."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from daesp import power_post
from daesp.stability import read_sparameters, rollett_k
from daesp.sweep import available_power, dbm, load_power
from daesp.waveform import column, extremes, phasor, read_wrdata


def sweep_curve(folder):
    """Input power, output power and supply current of every level."""
    data = read_wrdata(folder / "sweep.txt")
    time = column(data, "time")
    rows = []
    for start in power_post.level_windows(time[-1]):
        amplitude = extremes(time, column(data, "v(envelope)"), power_post.FREQUENCY, start, 10)[1]
        output = phasor(time, column(data, "v(rfout)"), power_post.FREQUENCY, start, 10)
        rows.append((dbm(available_power(amplitude, 50.0)), dbm(load_power(output, 50.0))))
    return np.array(rows)


def plot_power(runs, target):
    """Output power and gain against available input power."""
    figure, (power_axis, gain_axis) = plt.subplots(1, 2, figsize=(8, 3.2))
    for label, folder in runs:
        rows = sweep_curve(folder)
        power_axis.plot(rows[:, 0], rows[:, 1], label=label)
        gain_axis.plot(rows[:, 0], rows[:, 1] - rows[:, 0], label=label)
    power_axis.set_xlabel("available input power (dBm)")
    power_axis.set_ylabel("output power (dBm)")
    gain_axis.set_xlabel("available input power (dBm)")
    gain_axis.set_ylabel("transducer gain (dB)")
    for axis in (power_axis, gain_axis):
        axis.grid(True, alpha=0.3)
        axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(target, dpi=80)
    print(f"plots: wrote {target}")


def plot_sparameters(folder, target):
    """Gain and k from 0.1 to 10 GHz in both ranges."""
    figure, (gain_axis, k_axis) = plt.subplots(1, 2, figsize=(8, 3.2))
    for range_name in ("high", "low"):
        network = read_sparameters(folder / f"wide_{range_name}.txt", [1, 2])
        gain_axis.semilogx(network.f / 1e9, 20 * np.log10(np.abs(network.s[:, 1, 0])),
                           label=f"{range_name} range")
        with np.errstate(divide="ignore"):
            k_axis.loglog(network.f / 1e9, rollett_k(network), label=f"{range_name} range")
    k_axis.axhline(1.0, color="black", linewidth=0.8)
    gain_axis.set_ylabel("|S21| (dB)")
    k_axis.set_ylabel("Rollett k")
    for axis in (gain_axis, k_axis):
        axis.set_xlabel("frequency (GHz)")
        axis.grid(True, alpha=0.3)
        axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(target, dpi=80)
    print(f"plots: wrote {target}")


def main():
    if len(sys.argv) != 3:
        print("usage: python3 -m daesp.plots BUILD_FOLDER OUTPUT_FOLDER", file=sys.stderr)
        return 2
    build, output = Path(sys.argv[1]), Path(sys.argv[2])
    plot_power([("high range", build / "daesp.sim.power_high/spec/power_high/tt"),
                ("low range", build / "daesp.sim.power_low/spec/power_low/tt")],
               output / "power_tt.png")
    plot_sparameters(build / "daesp.sim.sparams/spec/sparams/tt", output / "sparams_tt.png")
    return 0


if __name__ == "__main__":
    sys.exit(main())
