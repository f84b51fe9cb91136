"""Known-answer tests of the load mismatch figures."""

import cmath
import math
from pathlib import Path

import numpy as np
import pytest

from daesp import mismatch, power_post
from daesp.waveform import MeasurementError, read_wrdata
from synthetic_schedule import timing

FREQUENCY = power_post.FREQUENCY
CASES = Path(__file__).resolve().parent / "cases"

# Stack of each side, device by device, as DC level and f0 amplitude
STACK = {"m1": (1.2, 0.5), "m2": (0.9, 0.6), "m3": (0.7, 0.7), "m4": (0.8, 1.0)}


def tone_run(output_peak=3.0, earlier_db=0.0, tone_dbm=-3.0, current=0.05, n_extra=0.0,
             p_extra=0.0):
    """Level 0 at -30 dBm, then a tone held 600 cycles with its last 50 measured.

    earlier_db sets the output over the 50 cycles before the last window
    against the last. p_extra and n_extra add to M4's amplitude on one side.
    """
    time, index, flag = timing(FREQUENCY, 2, first=100, level=600, measure=50)
    cycle = time * FREQUENCY
    input_dbm = np.where(index == 0, -30.0, tone_dbm)
    source_peak = np.sqrt(8 * 50 * 1e-3 * 10 ** (input_dbm / 10))
    carrier = np.sin(2 * math.pi * FREQUENCY * time)

    # Scale the window before the last
    scale = np.where((cycle >= 650) & (cycle < 700), 1.0, 10 ** (earlier_db / 20))
    data = {"time": time, "v(envelope)": source_peak, "v(window)": flag,
            "v(rfout)": output_peak * scale * carrier,
            "v(vdd)": np.full_like(time, 3.6), "i(Vdd)": np.full_like(time, -current)}

    # Build each side's stack from vss up
    for side, sign, extra in (("p", 1.0, p_extra), ("n", -1.0, n_extra)):
        level = np.zeros_like(time)
        for number, device in enumerate(("m1", "m2", "m3", "m4"), 1):
            dc, amplitude = STACK[device]
            if device == "m4":
                amplitude += extra
            level = level + dc + sign * amplitude * carrier
            name = f"v(rfout_{side})" if number == 4 else f"v(xdut.node{number}_{side})"
            data[name] = level
    return data


def probes(load=complex(40, 30), drain=complex(150, 60), matched=complex(200, 20)):
    return {"load": load, "drain": drain, "matched": matched}


def test_known_tone():
    print("reading a 3 V output tone into 40 + j30 ohm")
    figures = mismatch.measure(tone_run(), probes())
    output_w = 3.0 ** 2 * 40 / (2 * 50 ** 2)
    assert figures["output_dbm"] == pytest.approx(10 * math.log10(output_w / 1e-3), abs=1e-3)
    assert figures["input_dbm"] == pytest.approx(-3.0, abs=1e-3)
    assert figures["supply_ma"] == pytest.approx(50.0, rel=1e-6)
    input_w = 10 ** -0.3 * 1e-3
    assert figures["pae_pct"] == pytest.approx(100 * (output_w - input_w) / (3.6 * 0.05), rel=1e-3)
    for device, (dc, amplitude) in STACK.items():
        for side in ("p", "n"):
            assert figures[f"vds_peak_{device}{side}_v"] == pytest.approx(dc + amplitude, abs=1e-6)
    assert figures["vds_peak_v"] == pytest.approx(1.8, abs=1e-6)
    assert figures["drain_dc_p_v"] == pytest.approx(3.6, abs=1e-9)
    assert figures["drain_dc_n_v"] == pytest.approx(3.6, abs=1e-9)
    assert figures["drain_balance"] == pytest.approx(0.0, abs=1e-9)
    assert figures["settle_db"] == pytest.approx(0.0, abs=1e-9)
    assert figures["settled"] == 1.0


def test_worst_side_in_both_orders():
    print("reading M4 0.3 V higher on one side, then on the other")
    positive = mismatch.measure(tone_run(p_extra=0.3), probes())
    negative = mismatch.measure(tone_run(n_extra=0.3), probes())
    assert positive["vds_peak_m4p_v"] == pytest.approx(2.1, abs=1e-6)
    assert positive["vds_peak_m4n_v"] == pytest.approx(1.8, abs=1e-6)
    assert negative["vds_peak_m4n_v"] == pytest.approx(2.1, abs=1e-6)
    assert negative["vds_peak_m4p_v"] == pytest.approx(1.8, abs=1e-6)
    assert positive["vds_peak_v"] == pytest.approx(2.1, abs=1e-6)
    assert negative["vds_peak_v"] == pytest.approx(2.1, abs=1e-6)


def test_output_that_still_moves_is_not_settled():
    print("reading a tone 0.05 dB lower, then 0.05 dB higher, over the window before the last")
    rising = mismatch.measure(tone_run(earlier_db=-0.05), probes())
    falling = mismatch.measure(tone_run(earlier_db=0.05), probes())
    assert rising["settle_db"] == pytest.approx(0.05, abs=1e-6)
    assert falling["settle_db"] == pytest.approx(-0.05, abs=1e-6)
    assert rising["settled"] == 0.0
    assert falling["settled"] == 0.0
    assert mismatch.measure(tone_run(earlier_db=0.005), probes())["settled"] == 1.0


def test_reflections_known():
    print("reading 2:1 loads at 0, 90 and 180 degrees against 50 ohm")
    assert mismatch.reflection(complex(100), complex(50)) == pytest.approx(1 / 3)
    assert mismatch.reflection(complex(25), complex(50)) == pytest.approx(-1 / 3)
    quarter = mismatch.reflection(complex(40, 30), complex(50))
    assert abs(quarter) == pytest.approx(1 / 3)
    assert math.degrees(cmath.phase(quarter)) == pytest.approx(90.0)
    assert mismatch.reflection(complex(200, 20), complex(200, 20)) == pytest.approx(0.0)
    assert abs(mismatch.reflection(complex(200, -20), complex(200, 20))) > 0.09


def test_drain_share_known():
    print("reading a drain load twice its matched 200 ohm")
    figures = mismatch.measure(tone_run(), probes(drain=complex(400), matched=complex(200)))
    assert figures["port_reflection"] == pytest.approx(1 / 3, rel=1e-9)
    assert figures["port_phase_deg"] == pytest.approx(90.0, abs=1e-6)
    assert figures["drain_reflection"] == pytest.approx(1 / 3, rel=1e-9)
    assert figures["drain_phase_deg"] == pytest.approx(0.0, abs=1e-6)
    assert figures["reflection_ratio"] == pytest.approx(1.0, rel=1e-9)
    halved = mismatch.measure(tone_run(), probes(drain=complex(280), matched=complex(200)))
    assert halved["reflection_ratio"] == pytest.approx((80 / 480) * 3, rel=1e-9)


def test_impedance_file_read():
    print("reading tests/cases/mismatch_impedance.txt")
    found = mismatch.impedances(read_wrdata(CASES / "mismatch_impedance.txt"))
    assert found["drain"] == complex(84.964, 113.2)
    assert found["matched"] == complex(137.4, 87.601)
    assert found["load"] == complex(39.999, 29.997)


def test_garbled_impedance_file_fails():
    print("reading tests/cases/mismatch_impedance_garbled.txt")
    with pytest.raises(MeasurementError):
        mismatch.impedances(read_wrdata(CASES / "mismatch_impedance_garbled.txt"))


def test_impedance_file_without_carrier_fails():
    data = read_wrdata(CASES / "mismatch_impedance.txt")
    data["hertz"] = data["hertz"] * 2
    with pytest.raises(MeasurementError):
        mismatch.impedances(data)


def test_missing_impedance_fails():
    data = read_wrdata(CASES / "mismatch_impedance.txt")
    del data["matched_im"]
    with pytest.raises(MeasurementError):
        mismatch.impedances(data)


def test_missing_node_fails():
    data = tone_run()
    del data["v(xdut.node3_n)"]
    with pytest.raises(MeasurementError):
        mismatch.measure(data, probes())


def test_sweep_of_three_windows_fails():
    time, index, flag = timing(FREQUENCY, 3, first=100, level=300, measure=50)
    data = tone_run()
    with pytest.raises(MeasurementError):
        mismatch.measure({**data, "time": time, "v(window)": flag}, probes())


def test_load_without_resistance_fails():
    with pytest.raises(MeasurementError):
        mismatch.measure(tone_run(), probes(load=complex(0, 30)))
