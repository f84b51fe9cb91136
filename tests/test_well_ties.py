"""Tests of the well tie check"""

import pytest

from daesp.well_ties import measure
from daesp.waveform import MeasurementError

JUNCTIONS = """.subckt well_junctions a b
.param pwell_area=250 pwell_perimeter=80
.param dnwell_area=400 dnwell_perimeter=90
.param magic_well_cap=0.12e-15
.ends
"""


def stage(tie_m3p_to_source=False, extra=""):
    """A stage netlist with each well's area capacitance, and some wiring."""
    lines = [".subckt power_stage node1_p node2_p node3_p outp node1_n node2_n node3_n outn vss"]
    number = 0
    for side, output in (("p", "outp"), ("n", "outn")):
        nodes = [f"node1_{side}", f"node2_{side}", f"node3_{side}", output]
        for index in range(3):
            source, drain = nodes[index], nodes[index + 1]
            dnwell = source if (tie_m3p_to_source and side == "p" and index == 1) else drain
            lines.append(f"C{number} {source} {dnwell} 30.0f")
            lines.append(f"C{number + 1} {dnwell} vss 48.0f")
            lines.append(f"C{number + 2} {drain} {source} 4.2f")
            number += 3
    lines.append(extra)
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def test_correct_ties_pass():
    print("reading a stage with every ring on its drain")
    ratio = measure(stage(), JUNCTIONS)["well_capacitance_ratio_min"]
    # Deep n-well 400 um2 at 0.12 fF/um2 is 48 fF, found 48 fF, and every
    # p-well holds 30 + 4.2 fF against 30 fF
    assert ratio == pytest.approx(1.0)


def test_ring_on_source_fails():
    print("reading a stage with M3's ring on its source")
    ratio = measure(stage(tie_m3p_to_source=True), JUNCTIONS)["well_capacitance_ratio_min"]
    # M3's deep n-well now loads node2_p, so node3_p holds nothing to vss
    assert ratio == pytest.approx(0.0)


def test_worst_is_found_in_both_orders():
    print("picking the lowest of two short wells in either order")
    short_first = stage().replace("C1 node2_p vss 48.0f", "C1 node2_p vss 24.0f").replace(
        "C10 node2_n vss 48.0f", "C10 node2_n vss 36.0f")
    short_second = stage().replace("C1 node2_p vss 48.0f", "C1 node2_p vss 36.0f").replace(
        "C10 node2_n vss 48.0f", "C10 node2_n vss 24.0f")
    for netlist in (short_first, short_second):
        assert measure(netlist, JUNCTIONS)["well_capacitance_ratio_min"] == pytest.approx(0.5)


def test_capacitance_adds_over_lines_and_suffixes():
    print("adding two lines between the same nets, one in picofarad")
    netlist = stage().replace("C1 node2_p vss 48.0f", "C1 node2_p vss 0.012p\nC99 vss node2_p 12f")
    assert measure(netlist, JUNCTIONS)["well_capacitance_ratio_min"] == pytest.approx(0.5)


def test_garbled_or_missing_input_fails():
    print("refusing a garbled capacitor, no capacitors and a cell without sizes")
    with pytest.raises(MeasurementError):
        measure(stage().replace("30.0f", "thirty"), JUNCTIONS)
    with pytest.raises(MeasurementError):
        measure(".subckt power_stage a b\n.ends\n", JUNCTIONS)
    with pytest.raises(MeasurementError):
        measure(stage(), JUNCTIONS.replace("dnwell_area=400 ", ""))
