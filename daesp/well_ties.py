"""Well tie check of the extracted power stage."""

import os
import re
import sys
from collections import defaultdict
from pathlib import Path

from daesp import report
from daesp.merge_fingers import logical_lines, value
from daesp.waveform import MeasurementError

JUNCTIONS = Path(__file__).resolve().parent.parent / "spice" / "well_junctions.spice"
SIDES = {"p": "outp", "n": "outn"}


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


def read(path):
    """Text of a file that must exist."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    return path.read_text()


def main():
    netlist = os.environ.get("SIGNOFF_NETLIST") or (sys.argv[1] if len(sys.argv) > 1 else "")
    if not netlist:
        print("well_ties: give the extracted netlist as SIGNOFF_NETLIST or an argument",
              file=sys.stderr)
        return 2
    return report.run("well_ties", lambda folder: measure(read(netlist), read(JUNCTIONS)))


if __name__ == "__main__":
    sys.exit(main())
