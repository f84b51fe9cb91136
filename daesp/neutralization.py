"""Balance of two cross-coupled capacitances, the driver's or the stage's, from an extraction."""

import argparse
import os
import re
import sys
from collections import defaultdict

from daesp import report
from daesp.merge_fingers import logical_lines, value
from daesp.waveform import MeasurementError, read_text as read

MIM = "sky130_fd_pr__cap_mim_m3_1"

# Each half couples one gate to the other side's drain
# The driver's halves are its neutralization, and the stage's couple each M1
# gate to the other side's node 1. Each block names its figures by a prefix.
BLOCKS = {
    "driver": ("cneu", {"p": ("gate_p", "outn"), "n": ("gate_n", "outp")}),
    "stage": ("cross", {"p": ("gate1_p", "node1_n"), "n": ("gate1_n", "node1_p")}),
}

# The MIM model that the benches simulate
# From the kit's libs.tech/combined/continuous/models_capacitors.spice, which
# gives C = sw_cap_mim_ca (w + sw_cap_mim_dw) (l + sw_cap_mim_dw), and
# parameters_cap_nom.spice, _high.spice and _low.spice beside it for the two
# values. The edge bias dw is the perimeter term: it adds ca dw of capacitance
# per um of half the perimeter. Keys name the parameter file.
MIM_PER_AREA = {"nom": 2.0e-15, "high": 2.23e-15, "low": 1.78e-15}
MIM_EDGE_BIAS_UM = {"nom": 0.15, "high": 0.245, "low": 0.055}
CAP_FILE = re.compile(r"^\.include\s+\S*/continuous/parameters_cap_(\w+)\.spice\s*$", re.IGNORECASE)
SIGNOFF_CAPS = {"typ": "nom", "high": "high", "low": "low"}


def mim_capacitance(width, length, corner):
    """Capacitance of one MIM of drawn width and length in um, in farad."""
    if corner not in MIM_PER_AREA:
        raise MeasurementError(f"no MIM values for the cap corner '{corner}'")
    if width <= 0 or length <= 0:
        raise MeasurementError(f"a MIM of {width} by {length} um has no area")
    bias = MIM_EDGE_BIAS_UM[corner]
    return MIM_PER_AREA[corner] * (width + bias) * (length + bias)


def cap_corner(header_text):
    """The MIM parameter file that a simulation header includes."""
    found = [match.group(1).lower() for match in map(CAP_FILE.match, header_text.splitlines()) if match]
    if len(found) != 1:
        raise MeasurementError(f"the header includes {len(found)} MIM parameter files, not one")
    if found[0] not in MIM_PER_AREA:
        raise MeasurementError(f"no MIM values for parameters_cap_{found[0]}.spice")
    return found[0]


def parameters(fields, line):
    """Keyword parameters of an instance line."""
    found = {}
    for field in fields:
        if "=" not in field:
            continue
        key, text = field.split("=", 1)
        found[key.lower()] = value(text)
    for key in ("w", "l"):
        if key not in found:
            raise MeasurementError(f"a MIM line has no {key}: {line}")
    return found


def capacitances(text, corner):
    """Capacitance between every pair of nets, MIM and coupling kept apart."""
    mim = defaultdict(float)
    coupling = defaultdict(float)
    nets = set()
    for line in logical_lines(text):
        fields = line.split()
        first = line[0].lower()

        # Size each MIM from its drawn w and l, in um as Magic writes them
        if first == "x" and MIM in (field.lower() for field in fields):
            if len(fields) < 4 or fields[3].lower() != MIM:
                raise MeasurementError(f"a MIM line needs two nets before its model: {line}")
            sizes = parameters(fields[4:], line)
            pair = frozenset((fields[1].lower(), fields[2].lower()))
            mim[pair] += mim_capacitance(sizes["w"], sizes["l"], corner)
            nets.update(pair)

        # Add every extracted capacitor
        elif first == "c":
            if len(fields) < 4:
                raise MeasurementError(f"a capacitor line has no value: {line}")
            pair = frozenset((fields[1].lower(), fields[2].lower()))
            coupling[pair] += value(fields[3])
            nets.update(pair)

        # Note the nets of every other device
        elif first in "xmrd":
            nets.update(field.lower() for field in fields[1:] if "=" not in field)
    return mim, coupling, nets


def measure(netlist_text, corner, block="driver"):
    """Each half's cross-coupled capacitance and their difference, in fF."""
    if block not in BLOCKS:
        raise MeasurementError(f"no cross-coupled halves known for the block '{block}'")
    prefix, halves = BLOCKS[block]
    mim, coupling, nets = capacitances(netlist_text, corner)
    figures = {}
    for side, (gate, drain) in halves.items():
        missing = [net for net in (gate, drain) if net not in nets]
        if missing:
            raise MeasurementError(f"the netlist has no net {', '.join(missing)}")
        pair = frozenset((gate, drain))
        figures[f"{prefix}_{side}_ff"] = (mim.get(pair, 0.0) + coupling.get(pair, 0.0)) * 1e15
        print(f"{block}: {gate} to {drain} holds {mim.get(pair, 0.0) * 1e15:.3f} fF of MIM "
              f"and {coupling.get(pair, 0.0) * 1e15:.3f} fF of wiring at cap {corner}", file=sys.stderr)
    figures[f"{prefix}_difference_ff"] = abs(figures[f"{prefix}_p_ff"] - figures[f"{prefix}_n_ff"])
    figures[f"{prefix}_minimum_ff"] = min(figures[f"{prefix}_p_ff"], figures[f"{prefix}_n_ff"])
    return figures


def corner_of(header_text, signoff_cap):
    """The cap corner from the header, checked against signoff's name for it."""
    corner = cap_corner(header_text)
    if signoff_cap and SIGNOFF_CAPS.get(signoff_cap) != corner:
        raise MeasurementError(f"the header includes parameters_cap_{corner}.spice at cap corner {signoff_cap}")
    return corner


def main(argv=None):
    parser = argparse.ArgumentParser(description="Balance of two cross-coupled capacitances")
    parser.add_argument("--block", choices=sorted(BLOCKS), default="driver",
                        help="the block whose halves are read")
    parser.add_argument("files", nargs="*", metavar="NETLIST HEADER",
                        help="the extracted netlist and the simulation header, when signoff gives neither")
    arguments = parser.parse_args(argv)
    given = arguments.files + ["", ""]
    netlist = os.environ.get("SIGNOFF_NETLIST") or given[0]
    header = os.environ.get("SIGNOFF_HEADER") or given[1]
    if not netlist or not header:
        print("neutralization: give the extracted netlist and the simulation header "
              "as SIGNOFF_NETLIST and SIGNOFF_HEADER or as two arguments", file=sys.stderr)
        return 2
    return report.run("neutralization", lambda folder: measure(
        read(netlist), corner_of(read(header), os.environ.get("SIGNOFF_CAP", "")), arguments.block))


if __name__ == "__main__":
    sys.exit(main())
