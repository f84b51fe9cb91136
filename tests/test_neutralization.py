"""Tests of the neutralization balance check."""

import tomllib
from pathlib import Path

import pytest

from daesp.neutralization import cap_corner, corner_of, measure, mim_capacitance
from daesp.waveform import MeasurementError

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"


def driver(p_size=3.41, n_size=3.41, p_wiring="1.5e-15", n_wiring="1.5e-15", extra=""):
    """A cut-down extracted driver with both neutralization halves."""
    return "\n".join([
        ".subckt driver inp inn outp outn vbd vdd vss",
        "X1 outn gate_n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=80 l=0.5 ad=11.6 as=14.5 pd=82.32 ps=102.9 nf=8",
        "X2 outp gate_p vss vss sky130_fd_pr__nfet_g5v0d10v5 w=80 l=0.5 ad=11.6 as=14.5 pd=82.32 ps=102.9 nf=8",
        f"X3 outn gate_p sky130_fd_pr__cap_mim_m3_1 l={p_size} w={p_size}",
        f"X4 outp gate_n sky130_fd_pr__cap_mim_m3_1 l={n_size} w={n_size}",
        "X5 inp gate_p sky130_fd_pr__cap_mim_m3_1 l=22.44 w=22.44",
        f"Cw1 gate_p outn {p_wiring}",
        f"Cw2 outp gate_n {n_wiring}",
        "Cw3 gate_p outp 4.3e-15",
        extra,
        ".ends driver",
    ]) + "\n"


def bound(name, block="driver"):
    """A row's bound from a block's configuration."""
    rows = tomllib.loads((ROOT / "signoff" / f"{block}.toml").read_text())["spec"]
    return next(row for row in rows if row["name"] == name)


def test_known_answer():
    print("reading equal halves of 3.41 um with 1.5 fF of wiring each")
    figures = measure(driver(), "nom")
    # 2.0 fF/um2 times (3.41 + 0.15) squared is 25.3472 fF
    assert figures["cneu_p_ff"] == pytest.approx(25.3472 + 1.5)
    assert figures["cneu_n_ff"] == pytest.approx(25.3472 + 1.5)
    assert figures["cneu_difference_ff"] == pytest.approx(0.0, abs=1e-9)
    assert figures["cneu_minimum_ff"] == pytest.approx(26.8472)


def test_corner_values():
    print("sizing one 3.41 um MIM at high and low cap")
    assert mim_capacitance(3.41, 3.41, "high") * 1e15 == pytest.approx(2.23 * 3.655 ** 2)
    assert mim_capacitance(3.41, 3.41, "low") * 1e15 == pytest.approx(1.78 * 3.465 ** 2)
    with pytest.raises(MeasurementError):
        mim_capacitance(3.41, 3.41, "nokit")


def test_unequal_halves_in_both_orders():
    print("reading 1 fF more wiring on the p half, then on the n half")
    p_larger = measure(driver(p_wiring="2.5f"), "nom")
    n_larger = measure(driver(n_wiring="2.5f"), "nom")
    for figures in (p_larger, n_larger):
        assert figures["cneu_difference_ff"] == pytest.approx(1.0)
        assert figures["cneu_minimum_ff"] == pytest.approx(26.8472)
    assert p_larger["cneu_p_ff"] == pytest.approx(27.8472)
    assert n_larger["cneu_n_ff"] == pytest.approx(27.8472)


def test_wiring_adds_over_lines_and_suffixes():
    print("adding a second wiring line between the same nets, written in aF")
    figures = measure(driver(extra="Cw9 outn gate_p 500a"), "nom")
    assert figures["cneu_p_ff"] == pytest.approx(27.3472)


def test_same_side_capacitors_leave_no_neutralization():
    print("reading each MIM returned to its own drain")
    text = driver().replace("X3 outn gate_p", "X3 outp gate_p").replace("X4 outp gate_n", "X4 outn gate_n")
    figures = measure(text, "nom")
    assert figures["cneu_minimum_ff"] == pytest.approx(1.5)
    assert figures["cneu_minimum_ff"] < bound("cneu_present")["min"]


def test_imbalanced_case_fails_the_bound():
    print("reading the case with the n half drawn 0.05 um wider")
    figures = measure((CASES / "driver_cneu_imbalanced.spice").read_text(), "nom")
    # 2.0 fF/um2 times (3.61 squared less 3.56 squared) is 0.717 fF
    assert figures["cneu_difference_ff"] == pytest.approx(0.717 - 0.00177, abs=1e-4)
    assert figures["cneu_difference_ff"] > bound("cneu_balance")["max"]


def test_stage_halves_known_answer_and_both_orders():
    print("reading the stage's cross-coupled halves of 6.5 um, then one 0.05 um wider on each side")
    text = (CASES / "stage_cross_imbalanced.spice").read_text()
    equal = text.replace("l=6.55 w=6.55", "l=6.5 w=6.5")
    figures = measure(equal, "nom", "stage")
    # 2.0 fF/um2 times (6.5 + 0.15) squared is 88.445 fF, with 0.21 fF of wiring
    assert figures["cross_p_ff"] == pytest.approx(88.445 + 0.21)
    assert figures["cross_difference_ff"] == pytest.approx(0.0, abs=1e-9)
    p_wider = measure(equal.replace("X3 node1_n gate1_p sky130_fd_pr__cap_mim_m3_1 l=6.5 w=6.5",
                                    "X3 node1_n gate1_p sky130_fd_pr__cap_mim_m3_1 l=6.55 w=6.55"), "nom", "stage")
    n_wider = measure(text, "nom", "stage")
    for figures in (p_wider, n_wider):
        # 2.0 fF/um2 times (6.7 squared less 6.65 squared) is 1.335 fF
        assert figures["cross_difference_ff"] == pytest.approx(1.335)
        assert figures["cross_minimum_ff"] == pytest.approx(88.655)
    assert p_wider["cross_p_ff"] > p_wider["cross_n_ff"]
    assert n_wider["cross_n_ff"] > n_wider["cross_p_ff"]


def test_stage_imbalanced_case_fails_the_bound():
    print("reading the stage case with the n half drawn 0.05 um wider")
    figures = measure((CASES / "stage_cross_imbalanced.spice").read_text(), "nom", "stage")
    assert figures["cross_difference_ff"] > bound("cross_balance", "power_stage")["max"]


def test_stage_same_side_capacitors_leave_no_cross_coupling():
    print("reading each stage MIM returned to its own node 1")
    text = (CASES / "stage_cross_imbalanced.spice").read_text()
    text = text.replace("X3 node1_n gate1_p", "X3 node1_p gate1_p").replace("X4 node1_p gate1_n", "X4 node1_n gate1_n")
    figures = measure(text, "nom", "stage")
    assert figures["cross_minimum_ff"] == pytest.approx(0.21)
    assert figures["cross_minimum_ff"] < bound("cross_present", "power_stage")["min"]


def test_missing_net_or_garbled_line_fails():
    print("refusing a missing net, a garbled value, a MIM without w and an unknown corner")
    with pytest.raises(MeasurementError):
        measure(driver().replace("gate_n", "gate_x"), "nom")
    with pytest.raises(MeasurementError):
        measure(driver(p_wiring="thirty"), "nom")
    with pytest.raises(MeasurementError):
        measure(driver().replace("l=3.41 w=3.41", "l=3.41", 1), "nom")
    with pytest.raises(MeasurementError):
        measure(driver().replace("Cw1 gate_p outn 1.5e-15", "Cw1 gate_p"), "nom")
    with pytest.raises(MeasurementError):
        measure(driver(), "nokit")
    with pytest.raises(MeasurementError):
        measure(driver(), "nom", "stage")
    with pytest.raises(MeasurementError):
        measure(driver(), "nom", "amplifier")


HEADER = """* tt
.param corner_factor=1
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_res_nom.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_cap_high.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_capacitors.spice
"""


def test_cap_corner_from_header():
    print("finding the MIM parameter file in a header, and refusing none, two or a mismatch")
    assert cap_corner(HEADER) == "high"
    assert corner_of(HEADER, "high") == "high"
    assert corner_of(HEADER.replace("cap_high", "cap_nom"), "typ") == "nom"
    with pytest.raises(MeasurementError):
        cap_corner(HEADER.replace("parameters_cap_high", "parameters_other"))
    with pytest.raises(MeasurementError):
        cap_corner(HEADER + HEADER)
    with pytest.raises(MeasurementError):
        cap_corner(HEADER.replace("cap_high", "cap_nokit"))
    with pytest.raises(MeasurementError):
        corner_of(HEADER, "low")
