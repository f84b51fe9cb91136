"""Main curves of a typical run as small PNG plots."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from daesp.model_bench import chain_curve
from daesp.stability import edwards_sinsky_mu, read_sparameters, rollett_k
from daesp.sweep import power_added_efficiency
from daesp.waveform import read_wrdata


def sweep_curve(folder):
    """Input power, output power and PAE of every level."""
    input_dbm, output_dbm, _, supply_w = chain_curve(read_wrdata(folder / "sweep.txt"))
    efficiency = power_added_efficiency(1e-3 * 10 ** (output_dbm / 10), 1e-3 * 10 ** (input_dbm / 10),
                                        supply_w)
    return np.column_stack([input_dbm, output_dbm, efficiency])


def plot_power(runs, target):
    """Gain and PAE against output power."""
    figure, (gain_axis, efficiency_axis) = plt.subplots(1, 2, figsize=(8, 3.2))
    for label, folder in runs:
        rows = sweep_curve(folder)
        gain_axis.plot(rows[:, 1], rows[:, 1] - rows[:, 0], label=label)
        efficiency_axis.plot(rows[:, 1], rows[:, 2], label=label)
    gain_axis.set_ylabel("transducer gain (dB)")
    efficiency_axis.set_ylabel("PAE (%)")
    for axis in (gain_axis, efficiency_axis):
        axis.set_xlabel("output power (dBm)")
        axis.grid(True, alpha=0.3)
        axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(target, dpi=80)
    print(f"plots: wrote {target}")


def plot_sparameters(folder, target):
    """Gain, k and mu from 0.1 to 10 GHz in both ranges."""
    figure, (gain_axis, k_axis) = plt.subplots(1, 2, figsize=(8, 3.2))
    for range_name in ("high", "low"):
        network = read_sparameters(folder / f"wide_{range_name}.txt", [1, 2])
        gain_axis.semilogx(network.f / 1e9, 20 * np.log10(np.abs(network.s[:, 1, 0])),
                           label=f"{range_name} range")
        with np.errstate(divide="ignore"):
            line = k_axis.loglog(network.f / 1e9, rollett_k(network), label=f"k, {range_name} range")[0]
        k_axis.semilogx(network.f / 1e9, edwards_sinsky_mu(network), "--", color=line.get_color(),
                        label=f"mu, {range_name} range")
    k_axis.axhline(1.0, color="black", linewidth=0.8)
    gain_axis.set_ylabel("|S21| (dB)")
    k_axis.set_ylabel("Rollett k and Edwards-Sinsky mu")
    for axis in (gain_axis, k_axis):
        axis.set_xlabel("frequency (GHz)")
        axis.grid(True, alpha=0.3)
        axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(target, dpi=80)
    print(f"plots: wrote {target}")


def main():
    if len(sys.argv) != 3:
        print("usage: python3 -m daesp.plots SPEC_FOLDER OUTPUT_FOLDER", file=sys.stderr)
        return 2
    spec, output = Path(sys.argv[1]), Path(sys.argv[2])
    plot_power([("high range", spec / "power_high/tt"), ("low range", spec / "power_low/tt")],
               output / "power_tt.png")
    plot_sparameters(spec / "sparams/tt", output / "sparams_tt.png")
    return 0


if __name__ == "__main__":
    sys.exit(main())
