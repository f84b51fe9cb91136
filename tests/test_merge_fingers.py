"""Tests of the finger merging"""

import pytest

from daesp.merge_fingers import main, merge_netlist
from daesp.waveform import MeasurementError

FINGERS = """.subckt pair d g s vss
X0 d g s vss sky130_fd_pr__nfet_01v8 ad=0.7 pd=5.28 as=1.45 ps=10.58 w=5 l=0.15
X1 s g d vss sky130_fd_pr__nfet_01v8 ad=0.7 pd=5.28 as=0.7 ps=5.28
+ w=5 l=0.15
X2 d g s vss sky130_fd_pr__nfet_01v8 ad=0.7 pd=5.28 as=0.7 ps=5.28 w=5 l=0.15
X3 s g d vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.58 as=0.7 ps=5.28 w=5 l=0.15
X4 d g2 s vss sky130_fd_pr__nfet_01v8 ad=0.7 pd=5.28 as=0.7 ps=5.28 w=5 l=0.15
C0 d vss 12.5f
XR1 g vss vss sky130_fd_pr__res_high_po_0p35 l=24
.ends
"""


def fields(line):
    """Parameters of one instance line."""
    return dict(field.split("=") for field in line.split() if "=" in field)


def test_parallel_fingers_become_one_device():
    print("merging four fingers in alternating orientation")
    text, fingers, devices = merge_netlist(FINGERS)
    lines = text.splitlines()
    assert (fingers, devices) == (5, 2)
    merged = [line for line in lines if line.startswith("X0 ")][0]
    assert merged.split()[1:5] == ["d", "g", "s", "vss"]
    sizes = fields(merged)
    assert float(sizes["w"]) == pytest.approx(20)
    assert sizes["nf"] == "4"
    # Drain areas: X0 0.7, X1 source side 0.7, X2 0.7, X3 source side 0.7
    assert float(sizes["ad"]) == pytest.approx(2.8)
    assert float(sizes["as"]) == pytest.approx(1.45 + 0.7 + 0.7 + 1.45)
    assert float(sizes["ps"]) == pytest.approx(10.58 + 5.28 + 5.28 + 10.58)


def test_other_lines_are_kept():
    print("keeping capacitors, resistors and a device with its own gate")
    text, _, _ = merge_netlist(FINGERS)
    assert "C0 d vss 12.5f" in text
    assert "XR1 g vss vss sky130_fd_pr__res_high_po_0p35 l=24" in text
    assert any(line.startswith("X4 d g2 s vss") for line in text.splitlines())
    assert ".ends" in text


def test_orientation_follows_the_majority_in_both_orders():
    print("reading the drain from most fingers, whichever comes first")
    flipped = FINGERS.replace("X0 d g s vss", "X0 s g d vss").replace(
        "X2 d g s vss", "X2 s g d vss")
    for netlist in (FINGERS, flipped):
        text, _, _ = merge_netlist(netlist)
        merged = [line for line in text.splitlines() if line.startswith("X0 ")][0]
        assert merged.split()[1] == ("d" if netlist is FINGERS else "s")


def test_suffixed_sizes_keep_their_unit():
    print("summing widths written in metres")
    text, _, _ = merge_netlist(FINGERS.replace("w=5 ", "w=5u "))
    merged = [line for line in text.splitlines() if line.startswith("X0 ")][0]
    assert fields(merged)["w"] == "20u"


def test_garbled_transistor_fails():
    print("refusing a transistor line with a garbled size")
    with pytest.raises(MeasurementError):
        merge_netlist(FINGERS.replace("ad=0.7 pd=5.28 as=1.45", "ad=abc pd=5.28 as=1.45"))
    with pytest.raises(MeasurementError):
        merge_netlist(FINGERS.replace(" w=5 l=0.15\nX2", " l=0.15\nX2"))


def test_missing_netlist_fails(tmp_path):
    print("refusing a missing netlist and one without transistors")
    assert main([str(tmp_path / "absent.spice"), str(tmp_path / "out.spice")]) == 1
    empty = tmp_path / "empty.spice"
    empty.write_text("C0 a b 1f\n")
    assert main([str(empty), str(tmp_path / "out.spice")]) == 1
    assert not (tmp_path / "out.spice").exists()


def test_body_marks_the_source_in_both_orders():
    print("taking the net that the body is tied to as the source")
    tied = FINGERS.replace(" s vss sky130", " s s sky130").replace(" d vss sky130", " d s sky130")
    flipped = tied.replace("X0 d g s s", "X0 s g d s")
    for netlist in (tied, flipped):
        text, _, _ = merge_netlist(netlist)
        merged = [line for line in text.splitlines() if line.startswith("X0 ")][0]
        assert merged.split()[1:5] == ["d", "g", "s", "s"]
