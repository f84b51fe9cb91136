"""Tests of the well tie check"""

import pytest

from daesp.well_ties import main, measure, measure_replica, well_nets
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


# The replica's wells

REPLICA_SIZES = """.param pwell_area=40 pwell_perimeter=26
.param dnwell_area=80 dnwell_perimeter=36
.param magic_well_cap=0.12e-15
"""
RIGHT_NETS = [{"dnwell": "replica_drain", "pwell": "replica_source"}]


def replica_netlist(source_drain="9.6f", drain_vss="19.2f"):
    """A bias generator netlist with the replica's pair capacitances."""
    return (".subckt bias_generator vss\n"
            f"C1 replica_source replica_drain {source_drain}\n"
            f"C2 vss replica_drain {drain_vss}\n"
            "C3 replica_source vss 3f\n.ends\n")


def replica_measure(netlist=None, wells=None):
    """Figures of the replica check on a netlist and traced wells."""
    return measure_replica(replica_netlist() if netlist is None else netlist, REPLICA_SIZES,
                           RIGHT_NETS if wells is None else wells)


def test_replica_ratios_and_nets():
    print("reading the replica's ratios with both wells on their nets")
    figures = replica_measure()
    # 40 um2 and 80 um2 at 0.12 fF/um2 are 4.8 and 9.6 fF, found twice each
    assert figures["pwell_capacitance_ratio"] == pytest.approx(2.0)
    assert figures["dnwell_capacitance_ratio"] == pytest.approx(2.0)
    assert figures["wells_off_net"] == 0


def test_replica_ring_on_a_wrong_net_counts():
    print("counting a ring on vss, a p-well on vss and both")
    assert replica_measure(wells=[{"dnwell": "vss", "pwell": "replica_source"}])["wells_off_net"] == 1
    assert replica_measure(wells=[{"dnwell": "replica_drain", "pwell": "vss"}])["wells_off_net"] == 1
    assert replica_measure(wells=[{"dnwell": "replica_source", "pwell": "replica_drain"}])["wells_off_net"] == 2


def test_replica_needs_one_deep_nwell_and_its_sizes():
    print("refusing no deep n-well, two of them, and sizes without the deep n-well")
    with pytest.raises(MeasurementError):
        replica_measure(wells=[])
    with pytest.raises(MeasurementError):
        replica_measure(wells=RIGHT_NETS * 2)
    with pytest.raises(MeasurementError):
        measure_replica(replica_netlist(), REPLICA_SIZES.replace("dnwell_area=80 ", ""), RIGHT_NETS)
    with pytest.raises(MeasurementError):
        replica_measure(netlist=replica_netlist(source_drain="nine"))


def draw_well(path, ring_net, well_net="replica_source"):
    """A deep n-well with its ring and p-well taps taken up to labelled metal3."""
    import klayout.db as db
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("well")

    def paint(number, box):
        cell.shapes(layout.layer(*number)).insert(db.DBox(*box))

    paint((64, 18), (0, 0, 10, 10))
    for box in ((-0.5, -0.5, 10.5, 1.5), (-0.5, 8.5, 10.5, 10.5), (-0.5, -0.5, 1.5, 10.5), (8.5, -0.5, 10.5, 10.5)):
        paint((64, 20), box)
    for tap, implant, x in (((0.3, 4.0, 1.2, 6.0), (93, 44), 0.75), ((4.0, 4.0, 6.0, 6.0), (94, 20), 5.0)):
        paint((65, 44), tap)
        paint(implant, tap)
        for number in ((66, 44), (67, 20), (67, 44), (68, 20), (68, 44), (69, 20), (69, 44), (70, 20)):
            paint(number, (x - 0.2, 4.8, x + 0.2, 5.2))
    for name, x in ((ring_net, 0.75), (well_net, 5.0)):
        cell.shapes(layout.layer(70, 5)).insert(db.DText(name, db.DTrans(db.DVector(x, 5.0))))
    layout.write(str(path))


def test_traced_ring_on_its_drain_passes(tmp_path):
    print("tracing a drawn ring to replica_drain and its p-well to replica_source")
    draw_well(tmp_path / "right.gds", "replica_drain")
    wells = well_nets(tmp_path / "right.gds")
    assert wells == RIGHT_NETS
    assert replica_measure(wells=wells)["wells_off_net"] == 0


def test_traced_ring_on_vss_fails(tmp_path):
    print("tracing a drawn ring to vss, the case the replica's row must refuse")
    draw_well(tmp_path / "wrong.gds", "vss")
    wells = well_nets(tmp_path / "wrong.gds")
    assert wells == [{"dnwell": "vss", "pwell": "replica_source"}]
    assert replica_measure(wells=wells)["wells_off_net"] == 1


def test_missing_or_garbled_layout_fails(tmp_path):
    print("refusing a missing layout and one that is not GDS")
    with pytest.raises(MeasurementError):
        well_nets(tmp_path / "none.gds")
    (tmp_path / "garbled.gds").write_text("not a layout\n")
    with pytest.raises(MeasurementError):
        well_nets(tmp_path / "garbled.gds")


def test_main_needs_a_netlist(monkeypatch):
    print("refusing to run without a netlist, with or without --replica")
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    assert main([]) == 2
    assert main(["--replica"]) == 2
