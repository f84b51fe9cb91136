"""Known-answer test of the stand-ins' balance and common-mode load."""

import pytest

from daesp import standins_post
from daesp.waveform import MeasurementError

NAMES = ["drain_p", "drain_n", "common_p", "common_n", "input_p", "input_n"]


def write_bench(folder, nodes, frequencies=(2.44e9, 3.66e9, 4.88e9)):
    """Write the bench's wrdata file with the same node voltages at every frequency."""
    header = ["frequency", "hertz"]
    for name in NAMES:
        header += [f"{name}_re", f"{name}_im"]
    rows = []
    for frequency in frequencies:
        row = [frequency, frequency]
        for name in NAMES:
            row += [nodes[name].real, nodes[name].imag]
        rows.append(" ".join(f"{value:.10e}" for value in row))
    (folder / "standins.txt").write_text(" ".join(header) + "\n" + "\n".join(rows) + "\n")


def balanced(common=0.0, input_common=0.0):
    """Each side swings 1 V at the drains and 0.5 V at the inputs, with a common part."""
    return {
        "drain_p": 1 + common, "drain_n": -1 + common,
        "common_p": 5 + 10j, "common_n": 5 + 10j,
        "input_p": 0.5 + input_common, "input_n": -0.5 + input_common,
    }


def test_balanced_reads_zero(tmp_path):
    print("standins test: a balanced pair")
    write_bench(tmp_path, balanced())
    figures = standins_post.measure(tmp_path)
    assert figures["output_balance"] == pytest.approx(0, abs=1e-12)
    assert figures["input_balance"] == pytest.approx(0, abs=1e-12)


def test_known_common_mode(tmp_path):
    print("standins test: 0.1 V common at the drains, 0.2 V at the inputs")
    write_bench(tmp_path, balanced(common=0.1, input_common=0.2))
    figures = standins_post.measure(tmp_path)
    assert figures["output_balance"] == pytest.approx(0.1, rel=1e-6)
    assert figures["input_balance"] == pytest.approx(0.4, rel=1e-6)


def test_sides_in_either_order(tmp_path):
    print("standins test: sides swapped")
    nodes = balanced(common=0.1)
    nodes["drain_p"], nodes["drain_n"] = nodes["drain_n"], nodes["drain_p"]
    write_bench(tmp_path, nodes)
    assert standins_post.measure(tmp_path)["output_balance"] == pytest.approx(0.1, rel=1e-6)


def test_common_load_per_side(tmp_path):
    print("standins test: common-mode load of each drain at 4.88 GHz")
    nodes = balanced()
    nodes["common_p"] = 3 + 4j
    nodes["common_n"] = 3 - 4j
    write_bench(tmp_path, nodes)
    figures = standins_post.measure(tmp_path)
    assert figures["drain_common_ohm_2f0_p"] == pytest.approx(10, rel=1e-6)
    assert figures["drain_common_reactance_ohm_2f0_p"] == pytest.approx(8, rel=1e-6)
    assert figures["drain_common_reactance_ohm_2f0_n"] == pytest.approx(-8, rel=1e-6)


def test_no_swing_fails(tmp_path):
    print("standins test: no differential swing")
    nodes = balanced()
    nodes["drain_n"] = nodes["drain_p"]
    write_bench(tmp_path, nodes)
    with pytest.raises(MeasurementError):
        standins_post.measure(tmp_path)


def test_missing_harmonic_fails(tmp_path):
    print("standins test: no point at 4.88 GHz")
    write_bench(tmp_path, balanced(), frequencies=(2.44e9, 3.66e9))
    with pytest.raises(MeasurementError):
        standins_post.measure(tmp_path)


def test_missing_file_fails(tmp_path):
    print("standins test: no data file")
    with pytest.raises(MeasurementError):
        standins_post.measure(tmp_path)


def test_garbled_file_fails(tmp_path):
    print("standins test: a garbled row")
    write_bench(tmp_path, balanced())
    text = (tmp_path / "standins.txt").read_text().replace("e+00", "e+0x", 1)
    (tmp_path / "standins.txt").write_text(text)
    with pytest.raises(MeasurementError):
        standins_post.measure(tmp_path)
