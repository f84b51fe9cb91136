"""Known-answer test of the power sweep figures."""

import math

import numpy as np
import pytest

from daesp import power_post
from daesp.waveform import MeasurementError
from synthetic_schedule import timing

FREQUENCY = power_post.FREQUENCY
LEVELS = 12


def schedule():
    """Available input power of each level, 2 dB apart."""
    return [-20.0 + 2.0 * index for index in range(LEVELS)]


def synthetic_sweep(gain_db=20.0, knee_dbm=-6.0, supply=3.3, current=0.02, drop=0.0):
    """Sweep data whose gain falls 1 dB per dB of input above a knee."""
    time, index, flag = timing(FREQUENCY, LEVELS)
    input_dbm = np.array(schedule())[index]
    gain = gain_db - np.clip(input_dbm - knee_dbm, 0, None)
    source_peak = np.sqrt(8 * 50 * 1e-3 * 10 ** (input_dbm / 10))
    output_peak = np.sqrt(2 * 50 * 1e-3 * 10 ** ((input_dbm + gain) / 10))
    phase = 2 * math.pi * FREQUENCY * time
    # Stack nodes with DC splits of 0.8 V and equal swings of 0.1 V per volt of output
    swing = 0.5 * output_peak
    data = {
        "time": time,
        "v(envelope)": source_peak,
        "v(window)": flag,
        "v(rfout)": output_peak * np.sin(phase),
        "v(vdd)": np.full_like(time, supply),
        "i(Vdd)": -np.full_like(time, current),
    }
    for side, sign in (("p", 1.0), ("n", -1.0)):
        data[f"v(rfout_{side})"] = supply + 4 * swing * sign * np.sin(phase)
        for node in (1, 2, 3):
            data[f"v(xdut.node{node}_{side})"] = (0.8 * node - drop * (node == 1)
                                                     + node * swing * sign * np.sin(phase))
    return data


def test_known_compression_and_efficiency():
    figures = power_post.measure(synthetic_sweep())
    # Gain starts at 20 dB and loses 1 dB at -5 dBm input, so P1dB is 14 dBm
    assert figures["p1db_dbm"] == pytest.approx(14.0, abs=0.01)
    assert figures["gain_small_db"] == pytest.approx(20.0, abs=0.01)
    output_w = 10 ** (14.0 / 10) * 1e-3
    input_w = 10 ** (-5.0 / 10) * 1e-3
    assert figures["pae_pct"] == pytest.approx(100 * (output_w - input_w) / (3.3 * 0.02), rel=0.02)


def test_stack_voltages():
    figures = power_post.measure(synthetic_sweep())
    for device in power_post.DEVICES:
        assert figures[f"swing_share_{device}"] == pytest.approx(0.25, abs=1e-3)
    assert figures["vds_dc_m1_v"] == pytest.approx(0.8, abs=1e-3)
    assert figures["vds_dc_m4_v"] == pytest.approx(3.3 - 2.4, abs=1e-3)
    # The first level at or above -5 dBm input is -4 dBm
    peak = np.sqrt(2 * 50 * 1e-3 * 10 ** ((-4.0 + 18.0) / 10))
    assert figures["vds_peak_m4_v"] == pytest.approx(0.9 + 0.5 * peak, abs=0.01)
    assert figures["vds_peak_v"] == pytest.approx(0.9 + 0.5 * peak, abs=0.01)


def test_lower_m1_split_moves_the_worst():
    figures = power_post.measure(synthetic_sweep(drop=0.3))
    assert figures["vds_dc_m1_v"] == pytest.approx(0.5, abs=1e-3)
    assert figures["vds_dc_m2_v"] == pytest.approx(1.1, abs=1e-3)
    assert figures["vds_peak_v"] == pytest.approx(figures["vds_peak_m2_v"])


def test_missing_vector_fails():
    data = synthetic_sweep()
    del data["v(xdut.node2_p)"]
    with pytest.raises(MeasurementError):
        power_post.measure(data)


def test_sweep_without_compression_fails():
    with pytest.raises(MeasurementError):
        power_post.measure(synthetic_sweep(knee_dbm=10.0))


def test_source_resistance_scales_the_input():
    print("reading the same sweep behind 6 kohm instead of 50 ohm")
    figures = power_post.measure(synthetic_sweep(), source_ohm=6000.0)
    # Every available power falls by 10 log10(120), so the gain rises by as much
    offset = 10 * math.log10(6000.0 / 50.0)
    assert figures["gain_small_db"] == pytest.approx(20.0 + offset, abs=0.01)
    assert figures["input_p1db_dbm"] == pytest.approx(-5.0 - offset, abs=0.01)
    assert figures["p1db_dbm"] == pytest.approx(14.0, abs=0.01)


def test_sweep_at_another_carrier():
    print("reading the same sweep stretched to a 2.40 GHz carrier")
    data = synthetic_sweep()
    # Every level and window is counted in cycles, so stretching time moves the carrier
    data["time"] = data["time"] * FREQUENCY / 2.40e9
    figures = power_post.measure(data, frequency=2.40e9)
    assert figures["p1db_dbm"] == pytest.approx(14.0, abs=0.01)
    assert figures["gain_small_db"] == pytest.approx(20.0, abs=0.01)
    # Read at 2.44 GHz, the marked windows round to the wrong cycles and take in a ramp
    with pytest.raises(MeasurementError):
        power_post.measure(data)


def test_figures_at_output_powers():
    print("reading gain, supply current and PAE at 6 and 10 dBm of output")
    figures = power_post.measure(synthetic_sweep(), outputs_dbm=(6.0, 10.0))
    assert figures["gain_6dbm_db"] == pytest.approx(20.0, abs=0.01)
    assert figures["gain_10dbm_db"] == pytest.approx(20.0, abs=0.01)
    assert figures["supply_10dbm_ma"] == pytest.approx(20.0, abs=0.01)
    # 10 mW out for 0.1 mW in, and 4 mW out for 0.04 mW in, from 66 mW of supply
    assert figures["pae_10dbm_pct"] == pytest.approx(100 * (10e-3 - 0.1e-3) / 0.066, abs=0.05)
    assert figures["pae_6dbm_pct"] == pytest.approx(
        100 * (10 ** 0.6 - 10 ** -1.4) * 1e-3 / 0.066, abs=0.05)


def test_output_point_interpolates_between_levels():
    print("reading a sweep whose supply current rises level by level")
    data = synthetic_sweep()
    _, index, _ = timing(FREQUENCY, LEVELS)
    # 1 mA more at every level, so 9 dBm of output (input -11 dBm) lies between 4.5 and 5.5 mA over 20 mA
    data["i(Vdd)"] = -(0.02 + 1e-3 * index)
    figures = power_post.measure(data, outputs_dbm=(9.0,))
    assert figures["supply_9dbm_ma"] == pytest.approx(24.5, abs=0.01)
    assert figures["gain_9dbm_db"] == pytest.approx(20.0, abs=0.01)


def test_output_power_beyond_the_sweep_fails():
    print("asking for 17 dBm from a sweep that saturates at 14 dBm")
    with pytest.raises(MeasurementError):
        power_post.measure(synthetic_sweep(), outputs_dbm=(17.0,))


def test_output_power_below_the_first_level_fails():
    print("asking for -10 dBm from a sweep that starts at 0 dBm of output")
    with pytest.raises(MeasurementError):
        power_post.measure(synthetic_sweep(), outputs_dbm=(-10.0,))


def test_windows_follow_the_marker():
    print("reading windows of 4 cycles from levels of 100, 36 and 36 cycles")
    time, _, flag = timing(FREQUENCY, 3, first=100, level=36, measure=4)
    windows = power_post.level_windows({"time": time, "v(window)": flag})
    period = 1.0 / FREQUENCY
    assert [cycles for _, cycles in windows] == [4, 4, 4]
    assert [start / period for start, _ in windows] == pytest.approx([96, 132, 168])


def test_missing_or_garbled_marker_fails():
    data = synthetic_sweep()
    del data["v(window)"]
    with pytest.raises(MeasurementError):
        power_post.measure(data)
    data = synthetic_sweep()
    data["v(window)"] = 2.0 * data["v(window)"]
    with pytest.raises(MeasurementError):
        power_post.measure(data)


def unbalanced_sweep(common=0.25, dc=3.1):
    """Sweep data whose drains carry a known DC and a known common-mode share."""
    data = synthetic_sweep()
    time = data["time"]
    phase = 2 * math.pi * FREQUENCY * time
    # Each side swings 1 V, and the common mode adds in phase on both
    swing = np.sin(phase)
    data["v(rfout_p)"] = dc + swing + common * np.cos(phase)
    data["v(rfout_n)"] = dc - swing + common * np.cos(phase)
    return data


def test_drain_level_and_balance():
    print("reading drains at 3.1 V with a common-mode f0 of 0.25 of each side's swing")
    figures = power_post.measure(unbalanced_sweep())
    assert figures["drain_dc_v"] == pytest.approx(3.1, abs=1e-6)
    assert figures["drain_balance"] == pytest.approx(0.25, abs=1e-6)


def test_balanced_drains_and_swapped_sides():
    print("reading balanced drains, then the same with the sides swapped")
    balanced = power_post.measure(unbalanced_sweep(common=0.0, dc=2.9))
    assert balanced["drain_balance"] == pytest.approx(0.0, abs=1e-9)
    assert balanced["drain_dc_v"] == pytest.approx(2.9, abs=1e-6)
    data = unbalanced_sweep(common=0.1)
    data["v(rfout_p)"], data["v(rfout_n)"] = data["v(rfout_n)"], data["v(rfout_p)"]
    assert power_post.measure(data)["drain_balance"] == pytest.approx(0.1, abs=1e-6)


def test_drains_without_differential_swing_fail():
    data = synthetic_sweep()
    data["v(rfout_n)"] = data["v(rfout_p)"].copy()
    with pytest.raises(MeasurementError):
        power_post.measure(data)



P1DB_LEVEL = 8  # the first level at or above the -5 dBm compression input


def harmonic_sweep(floor=0.0):
    """Sweep data whose drains and port carry known harmonics that grow level by level.

    Each side swings 1 V at f0, so the differential f0 is 2 V. At level k the
    common mode carries 0.01 (k + 1) V of 2f0 and the difference
    0.002 (k + 1) V of 3f0. A differential 2f0 and a common-mode 3f0 of other
    sizes catch a mode taken for the other. The port carries 2f0 at 0.001 and
    3f0 at 0.05 of its own f0, and floor adds a 2.5f0 tone of that share of
    f0 to the port and to the common mode.
    """
    data = synthetic_sweep()
    time = data["time"]
    _, index, _ = timing(FREQUENCY, LEVELS)
    phase = 2 * math.pi * FREQUENCY * time
    step = index + 1

    # Build both drains from their modes
    common = 3.0 + 0.01 * step * np.cos(2 * phase) + 0.03 * np.cos(3 * phase)
    common = common + 2.0 * floor * np.sin(2.5 * phase)
    differential = (2.0 * np.sin(phase) + 0.05 * np.sin(2 * phase)
                    + 0.002 * step * np.sin(3 * phase))
    data["v(rfout_p)"] = common + differential / 2
    data["v(rfout_n)"] = common - differential / 2

    # Add port harmonics beside its own f0, which keeps P1dB at 14 dBm
    input_dbm = np.array(schedule())[index]
    gain = 20.0 - np.clip(input_dbm + 6.0, 0, None)
    peak = np.sqrt(2 * 50 * 1e-3 * 10 ** ((input_dbm + gain) / 10))
    data["v(rfout)"] = data["v(rfout)"] + peak * (
        1e-3 * np.cos(2 * phase) + 0.05 * np.sin(3 * phase) + floor * np.cos(2.5 * phase))
    return data


def test_known_harmonics_at_p1db():
    print("reading a common-mode 2f0 and a differential 3f0 at the P1dB window")
    figures = power_post.measure(harmonic_sweep(), standin="transformer")
    assert figures["p1db_dbm"] == pytest.approx(14.0, abs=0.01)
    step = P1DB_LEVEL + 1
    # 0.09 V of common-mode 2f0 and 0.018 V of differential 3f0 over 2 V of differential f0
    assert figures["h2_drain_common_dbc"] == pytest.approx(
        20 * math.log10(0.01 * step / 2.0), abs=0.01)
    assert figures["h3_drain_differential_dbc"] == pytest.approx(
        20 * math.log10(0.002 * step / 2.0), abs=0.01)
    assert figures["h2_port_transformer_dbc"] == pytest.approx(-60.0, abs=0.01)
    assert figures["h3_port_transformer_dbc"] == pytest.approx(20 * math.log10(0.05), abs=0.01)


def test_harmonics_with_the_sides_swapped():
    print("reading the same drains with p and n swapped")
    data = harmonic_sweep()
    straight = power_post.measure(data, standin="transformer")
    data["v(rfout_p)"], data["v(rfout_n)"] = data["v(rfout_n)"], data["v(rfout_p)"]
    swapped = power_post.measure(data, standin="transformer")
    for name in ("h2_drain_common_dbc", "h3_drain_differential_dbc", "floor_drain_dbc"):
        assert swapped[name] == pytest.approx(straight[name], abs=1e-9)
    # 0.09 V of common-mode 2f0 over 2 V of differential f0
    assert swapped["h2_drain_common_dbc"] == pytest.approx(-26.94, abs=0.01)


def test_port_names_its_standin():
    print("naming the port's harmonics by the lattice, and by no stand-in")
    lattice = power_post.measure(harmonic_sweep(), standin="lattice")
    assert lattice["h3_port_lattice_dbc"] == pytest.approx(20 * math.log10(0.05), abs=0.01)
    assert "h3_port_transformer_dbc" not in lattice
    unnamed = power_post.measure(harmonic_sweep())
    assert not any("port" in name for name in unnamed)
    assert "h3_drain_differential_dbc" in unnamed
    with pytest.raises(MeasurementError):
        power_post.measure(harmonic_sweep(), standin="nokit")


def test_floor_reads_a_tone_between_harmonics():
    print("reading a 2.5f0 tone of 1e-4 of f0 at the port and the drains")
    figures = power_post.measure(harmonic_sweep(floor=1e-4), standin="transformer")
    assert figures["floor_port_transformer_dbc"] == pytest.approx(-80.0, abs=0.01)
    assert figures["floor_drain_dbc"] == pytest.approx(-80.0, abs=0.01)
    clean = power_post.measure(harmonic_sweep(), standin="transformer")
    assert clean["floor_port_transformer_dbc"] < -200
    assert clean["h2_port_transformer_dbc"] == pytest.approx(-60.0, abs=0.01)


@pytest.mark.parametrize("name", ["v(rfout_p)", "v(rfout_n)", "v(rfout)"])
def test_harmonics_without_a_vector_fail(name):
    data = harmonic_sweep()
    del data[name]
    with pytest.raises(MeasurementError):
        power_post.measure(data, standin="transformer")
    with pytest.raises(MeasurementError):
        power_post.harmonics(data, FREQUENCY, 0.0, 10, standin="transformer")


def test_harmonics_with_a_nan_fail():
    print("reading drains and a port with one NaN inside the window")
    data = harmonic_sweep()
    time = data["time"]
    sample = np.searchsorted(time, 5.5 / FREQUENCY)
    for name in ("v(rfout_p)", "v(rfout)"):
        garbled = dict(data)
        garbled[name] = data[name].copy()
        garbled[name][sample] = np.nan
        with pytest.raises(MeasurementError):
            power_post.harmonics(garbled, FREQUENCY, 0.0, 10, standin="transformer")


def test_harmonics_over_less_than_a_cycle_fail():
    print("reading harmonics over half a cycle, and from a marker shorter than a cycle")
    data = harmonic_sweep()
    with pytest.raises(MeasurementError):
        power_post.harmonics(data, FREQUENCY, 0.0, 0.5)
    with pytest.raises(MeasurementError):
        power_post.harmonics(data, FREQUENCY, 0.0, 1)
    time, _, _ = timing(FREQUENCY, LEVELS)
    cycles = time * FREQUENCY
    # Mark only 0.4 of the last cycle of each level
    data["v(window)"] = (((cycles - 100) % 50 >= 49.6) & (cycles >= 100)).astype(float)
    with pytest.raises(MeasurementError):
        power_post.measure(data, standin="transformer")


def test_harmonics_without_a_tone_fail():
    print("reading drains without differential f0, and ratios of zero or NaN")
    data = harmonic_sweep()
    data["v(rfout_n)"] = data["v(rfout_p)"].copy()
    with pytest.raises(MeasurementError):
        power_post.harmonics(data, FREQUENCY, 0.0, 10)
    # A ratio of zero must fail rather than print minus infinity
    for amplitude, reference in ((0.0, 1.0), (1.0, 0.0), (float("nan"), 1.0)):
        with pytest.raises(MeasurementError):
            power_post.decibels(amplitude, reference, "test")
