"""Well tie checks of the extracted power stage and the bias generator's replica."""

import os
import re
import sys
from collections import defaultdict
from pathlib import Path

from daesp import report
from daesp.merge_fingers import logical_lines, value
from daesp.waveform import MeasurementError, read_text as read

ROOT = Path(__file__).resolve().parent.parent
JUNCTIONS = ROOT / "spice" / "well_junctions.spice"
SIDES = {"p": "outp", "n": "outn"}

# The M2 replica of the bias generator
REPLICA_SIZES = ROOT / "spice" / "replica_wells.spice"
REPLICA_LAYOUT = Path("build/layout/bias_generator.gds")
REPLICA_NETS = {"pwell": "replica_source", "dnwell": "replica_drain"}

# Drawn layers of the kit's GDS that join a well to a labelled metal3 net
WELL_LAYERS = {"dnwell": (64, 18), "nwell": (64, 20), "tap": (65, 44), "nsdm": (93, 44), "psdm": (94, 20)}
METAL_STACK = ((66, 44), (67, 20), (67, 44), (68, 20), (68, 44), (69, 20), (69, 44), (70, 20))
METAL3_LABEL = (70, 5)


def well_sizes(text):
    """Well areas and Magic's area capacitance from the junction cell."""
    parameters = {}
    for line in text.splitlines():
        if line.lower().startswith(".param"):
            for key, number in re.findall(r"(\w+)\s*=\s*([-+\d.e]+)\b", line):
                parameters[key.lower()] = float(number)
    needed = ("pwell_area", "dnwell_area", "magic_well_cap")
    missing = [key for key in needed if key not in parameters]
    if missing:
        raise MeasurementError(f"the junction cell gives no {', '.join(missing)}")
    return {key: parameters[key] for key in needed}


def capacitances(text):
    """Total capacitance between every pair of nets of a netlist."""
    totals = defaultdict(float)
    for line in logical_lines(text):
        if line[0] not in "cC":
            continue
        fields = line.split()
        if len(fields) < 4:
            raise MeasurementError(f"a capacitor line has no value: {line}")
        first, second = fields[1].lower(), fields[2].lower()
        if first != second:
            totals[frozenset((first, second))] += value(fields[3])
    if not totals:
        raise MeasurementError("the netlist holds no capacitor")
    return totals


def expected_wells(sizes):
    """Each well junction as its two nets and its least area capacitance."""
    pwell = sizes["pwell_area"] * sizes["magic_well_cap"]
    dnwell = sizes["dnwell_area"] * sizes["magic_well_cap"]
    wells = {}
    for side, output in SIDES.items():
        nodes = [f"node1_{side}", f"node2_{side}", f"node3_{side}", output]
        for index, device in enumerate(("m2", "m3", "m4")):
            source, drain = nodes[index], nodes[index + 1]
            wells[f"{device}{side}_pwell"] = (source, drain, pwell)
            wells[f"{device}{side}_dnwell"] = (drain, "vss", dnwell)
    return wells


def measure(netlist_text, junction_text):
    """Lowest ratio of found to expected well capacitance, and where."""
    totals = capacitances(netlist_text)
    ratios = {}
    for name, (first, second, least) in expected_wells(well_sizes(junction_text)).items():
        ratios[name] = totals.get(frozenset((first, second)), 0.0) / least
    worst = min(ratios, key=ratios.get)
    print(f"well_ties: {len(ratios)} well junctions read, lowest {worst} at "
          f"{ratios[worst]:.3f} of its area capacitance", file=sys.stderr)
    return {"well_capacitance_ratio_min": ratios[worst]}


def replica_wells(sizes):
    """The replica's p-well and deep n-well junctions as their nets and area capacitance."""
    return {"pwell": ("replica_source", "replica_drain", sizes["pwell_area"] * sizes["magic_well_cap"]),
            "dnwell": ("replica_drain", "vss", sizes["dnwell_area"] * sizes["magic_well_cap"])}


def well_nets(path):
    """Net of every deep n-well and of the isolated p-well inside it, traced in a GDS.

    A deep n-well joins its n-well ring, the ring's n-taps and the contacts and
    metals above them up to metal3, and the p-well inside it, the deep n-well
    less the n-well, joins its p-taps. Nets take the names of metal3 labels.
    """
    try:
        import klayout.db as db
    except ImportError as error:
        raise MeasurementError(f"the klayout module is missing: {error}") from None
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such layout")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise MeasurementError(f"{path}: {error}") from None
    top = layout.top_cell()
    if top is None:
        raise MeasurementError(f"{path}: no single top cell")

    # Join each well to the metals above it
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    drawn = {name: l2n.make_layer(layout.layer(*number), name) for name, number in WELL_LAYERS.items()}
    stack = [l2n.make_layer(layout.layer(*number), f"{number[0]}_{number[1]}") for number in METAL_STACK]
    labels = l2n.make_text_layer(layout.layer(*METAL3_LABEL), "metal3_label")
    ntap = drawn["tap"] & drawn["nsdm"]
    ptap = drawn["tap"] & drawn["psdm"]
    pwell = drawn["dnwell"] - drawn["nwell"]
    for layer, name in ((ntap, "ntap"), (ptap, "ptap"), (pwell, "pwell")):
        l2n.register(layer, name)
    # Every layer joins its own touching shapes as well as the layer above
    for layer in [drawn["dnwell"], drawn["nwell"], ntap, ptap, pwell] + stack:
        l2n.connect(layer)
    l2n.connect(drawn["dnwell"], drawn["nwell"])
    l2n.connect(drawn["nwell"], ntap)
    l2n.connect(pwell, ptap)
    l2n.connect(ntap, stack[0])
    l2n.connect(ptap, stack[0])
    for lower, upper in zip(stack, stack[1:]):
        l2n.connect(lower, upper)
    l2n.connect(stack[-1], labels)
    l2n.extract_netlist()

    # Name the net of each deep n-well and of the p-well inside it
    wells = []
    pwells = []
    for net in l2n.netlist().circuit_by_name(top.name).each_net():
        for polygon in l2n.shapes_of_net(net, drawn["dnwell"], True).merged().each():
            wells.append({"box": polygon.bbox(), "dnwell": net.expanded_name(), "pwell": None})
        for polygon in l2n.shapes_of_net(net, pwell, True).merged().each():
            pwells.append((polygon.bbox(), net.expanded_name()))
    for box, name in pwells:
        for well in wells:
            if well["box"].contains(box.center()):
                well["pwell"] = name
    return [{"dnwell": well["dnwell"], "pwell": well["pwell"]} for well in wells]


def measure_replica(netlist_text, sizes_text, wells):
    """The replica's wells: how many sit on a wrong net, and their capacitance ratios.

    The ratios compare each junction's nets with Magic's area capacitance of
    the drawn well, as the stage's check does, but the replica's wiring holds
    several times that capacitance, so only the net trace can tell a ring on a
    wrong net.
    """
    if len(wells) != 1:
        raise MeasurementError(f"the layout holds {len(wells)} deep n-wells, the bias generator one")
    off = sum(wells[0][kind] != net for kind, net in REPLICA_NETS.items())
    totals = capacitances(netlist_text)
    figures = {"wells_off_net": float(off)}
    for kind, (first, second, least) in replica_wells(well_sizes(sizes_text)).items():
        figures[f"{kind}_capacitance_ratio"] = totals.get(frozenset((first, second)), 0.0) / least
    print(f"well_ties: replica deep n-well on {wells[0]['dnwell']}, its p-well on {wells[0]['pwell']}, "
          f"{off} of 2 on a wrong net", file=sys.stderr)
    return figures


def main(argv=None):
    """Check the stage's wells, or with --replica the bias generator's replica."""
    argv = sys.argv[1:] if argv is None else argv
    replica = "--replica" in argv
    arguments = [argument for argument in argv if argument != "--replica"]
    netlist = os.environ.get("SIGNOFF_NETLIST") or (arguments[0] if arguments else "")
    if not netlist or len(arguments) > 1:
        print("well_ties: give the extracted netlist as SIGNOFF_NETLIST or an argument, "
              "and --replica for the bias generator", file=sys.stderr)
        return 2
    if replica:
        return report.run("well_ties", lambda folder: measure_replica(
            read(netlist), read(REPLICA_SIZES), well_nets(REPLICA_LAYOUT)))
    return report.run("well_ties", lambda folder: measure(read(netlist), read(JUNCTIONS)))


if __name__ == "__main__":
    sys.exit(main())
