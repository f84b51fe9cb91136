"""Stack stress, vb1 peak and idle settling from the start-up bench."""

import sys

import numpy as np

from daesp import report
from daesp.power_post import stack_nodes
from daesp.waveform import MeasurementError, column, read_wrdata

# Ramps of the bench: figure suffix, data file, ramp time
RAMPS = (
    ("_100ns", "startup_100ns.txt", 100e-9),
    ("_1us", "startup_1us.txt", 1e-6),
)
HOLD = 4e-6
FINAL_SPAN = 1e-6
SETTLE_BAND = 0.01
RAMP_TOLERANCE = 0.05

SUPPLY = "i(Vdd)"
VDD = "v(vdd)"
VB1 = "v(xdut.vb1)"
PAIRS = (("gate-source", "gate", "source"), ("gate-drain", "gate", "drain"),
         ("drain-source", "drain", "source"))


def stack_devices(side):
    """Name and drain, gate and source vectors of M1 to M4 on one side, None for vss."""
    nodes = stack_nodes(side)
    return [(f"M{index + 1}{side}",
             {"drain": nodes[index + 1], "gate": f"v(xdut.xstage.gate{index + 1}_{side})",
              "source": nodes[index]})
            for index in range(4)]


def terminal(data, name, time):
    """One terminal's voltage, vss being zero."""
    return np.zeros_like(time) if name is None else column(data, name)


def stack_peak(data):
    """Largest voltage between two terminals of any stack device, with where it was."""
    time = column(data, "time")
    worst = None
    for side in ("p", "n"):
        for device, nodes in stack_devices(side):
            for pair, first, second in PAIRS:
                voltage = np.abs(terminal(data, nodes[first], time)
                                 - terminal(data, nodes[second], time))
                index = int(np.argmax(voltage))
                if worst is None or voltage[index] > worst[0]:
                    worst = (float(voltage[index]), device, pair, float(time[index]))
    return worst


def ramp_time(time, vdd):
    """Time at which the supply first reaches 99.9 % of its final value."""
    final = float(vdd[-1])
    if final <= 0:
        raise MeasurementError("the supply never rose")
    reached = np.nonzero(vdd >= 0.999 * final)[0]
    return float(time[reached[0]])


def idle_settling(time, supply, stop):
    """Final idle current and the time until the supply current stays within the band."""
    final_window = time >= stop - FINAL_SPAN
    if final_window.sum() < 10:
        raise MeasurementError("fewer than 10 samples in the final stretch")
    final = float(np.mean(supply[final_window]))
    if final <= 0:
        raise MeasurementError(f"the idle supply current is {final:.4g} A, not positive")

    # Find the last sample outside the band
    outside = np.abs(supply - final) > SETTLE_BAND * final
    if not outside.any():
        raise MeasurementError("the supply current never left its final band, so the run holds no ramp")
    last_outside = float(time[outside].max())
    if last_outside >= stop - FINAL_SPAN:
        raise MeasurementError(
            f"the supply current has not settled within {100 * SETTLE_BAND:g} % "
            f"by the final stretch (still outside at {last_outside:.4g} s)")
    return final, last_outside


def measure_ramp(data, suffix, ramp):
    """Figures of one ramp."""
    time = column(data, "time")
    vdd = column(data, VDD)
    supply = -column(data, SUPPLY)
    vb1 = column(data, VB1)

    # Check the run against the bench's timing
    stop = ramp + HOLD
    if time[0] > 0 or time[-1] < stop * (1 - 1e-6):
        raise MeasurementError(f"the {suffix[1:]} run spans {time[0]:.4g} s to {time[-1]:.4g} s, not 0 to {stop:.4g} s")
    reached = ramp_time(time, vdd)
    if abs(reached - ramp) > RAMP_TOLERANCE * ramp:
        raise MeasurementError(f"the {suffix[1:]} run's supply ramp ends at {reached:.4g} s, not {ramp:.4g} s")

    # Measure the stack, vb1 and the supply
    peak, device, pair, when = stack_peak(data)
    idle, settled = idle_settling(time, supply, stop)
    print(f"startup_post: {suffix[1:]} ramp, worst is {device} {pair} at {peak:.3f} V "
          f"at {when * 1e9:.1f} ns", file=sys.stderr)
    return {
        f"terminal_peak_v{suffix}": peak,
        f"vb1_peak_v{suffix}": float(np.max(vb1)),
        f"idle_settle_us{suffix}": settled * 1e6,
        f"supply_peak_ma{suffix}": float(np.max(supply)) * 1e3,
        f"idle_ma{suffix}": idle * 1e3,
    }


def measure(folder):
    """Figures of both ramps from the run folder."""
    figures = {}
    for suffix, name, ramp in RAMPS:
        figures.update(measure_ramp(read_wrdata(folder / name), suffix, ramp))
    print("startup_post: both ramps measured", file=sys.stderr)
    return figures


def main():
    return report.run("startup_post", measure)


if __name__ == "__main__":
    sys.exit(main())
