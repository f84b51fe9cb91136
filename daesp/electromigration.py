"""Electromigration check of the drawn power stage."""

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

from daesp import decks, power_post, report
from daesp.merge_fingers import is_transistor, logical_lines
from daesp.waveform import MeasurementError, column, mean, read_wrdata

DECK = "benches/electromigration.sp"
DATA = "currents.txt"
SOURCE_OHM = 6600.0
SIDES = {"p": "outp", "n": "outn"}
TERMINALS = ("drain", "source")

# Limits at a 90 C junction, in mA per um of width or mA per cut
# From the technology LEF of the kit's standard cells (sky130_fd_sc_hd__nom.tlef).
# It gives no RMS figure for a cut, nor any figure for li1 or licon.
AVERAGE_LIMITS = {"met1": 2.8, "met2": 2.8, "met3": 6.8, "mcon": 0.36, "via1": 0.29, "via2": 0.48}
RMS_LIMITS = {"met1": 6.1, "met2": 6.1, "met3": 14.9}

# GDS layers of the kit
LAYERS = {"diff": (65, 20), "mcon": (67, 44), "via1": (68, 44), "via2": (69, 44),
          "met1": (68, 20), "met2": (69, 20), "met3": (70, 20)}


def stack_devices():
    """Each stack device's name with its drain and source nets."""
    devices = {}
    for side, output in SIDES.items():
        nodes = ["vss", f"node1_{side}", f"node2_{side}", f"node3_{side}", output]
        for index in range(4):
            devices[f"m{index + 1}{side}"] = (nodes[index + 1], nodes[index])
    return devices


def sense_netlist(text):
    """The power stage with a zero-volt source in series with every stack drain and source.

    Each finger of a device is moved onto the same two sense nets, in either
    orientation, and its body stays where it was.
    """
    by_nets = {frozenset(nets): name for name, nets in stack_devices().items()}
    lines, found, inside = [], set(), False
    for line in logical_lines(text):
        fields = line.split()
        keyword = fields[0].lower()
        if keyword == ".subckt":
            inside = len(fields) > 1 and fields[1].lower() == "power_stage"
        elif keyword == ".ends":
            if inside:
                for name in sorted(found):
                    drain, source = stack_devices()[name]
                    lines.append(f"Vsense_{name}_drain {drain} sense_{name}_drain 0")
                    lines.append(f"Vsense_{name}_source sense_{name}_source {source} 0")
            inside = False
        elif inside and is_transistor(line):
            nets = [fields[1].lower(), fields[3].lower()]
            name = by_nets.get(frozenset(nets))
            if name is not None:
                drain, source = stack_devices()[name]
                renamed = {drain: f"sense_{name}_drain", source: f"sense_{name}_source"}
                fields[1] = renamed[fields[1].lower()]
                fields[3] = renamed[fields[3].lower()]
                found.add(name)
                line = " ".join(fields)
        lines.append(line)
    missing = sorted(set(stack_devices()) - found)
    if missing:
        raise MeasurementError(f"the power stage netlist has no {', '.join(missing)}")
    return "\n".join(lines) + "\n"


def terminal_currents(data, start, cycles, frequency=power_post.FREQUENCY):
    """Average and RMS current of every stack terminal over one measured window, in mA."""
    time = column(data, "time")
    currents = {}
    for name in stack_devices():
        for terminal in TERMINALS:
            current = column(data, f"i(v.xdut.xstage.vsense_{name}_{terminal})")
            average = mean(time, current, frequency, start, cycles)
            square = mean(time, current ** 2, frequency, start, cycles)
            currents[(name, terminal)] = (1e3 * abs(average), 1e3 * math.sqrt(square))
    return currents


def _cuts(layout, top, layer, box):
    """Cut shapes of one layer inside a box, as boxes in um."""
    import klayout.db as db

    index = layout.find_layer(*LAYERS[layer])
    if index is None:
        return []
    region = db.Region(top.begin_shapes_rec(index)) & db.Region(box.to_itype(layout.dbu))
    return [polygon.bbox().to_dtype(layout.dbu) for polygon in region.each()]


def _width(layout, top, layer, x, y, span):
    """Width of the piece of a metal that crosses the point (x, y), along x."""
    import klayout.db as db

    index = layout.find_layer(*LAYERS[layer])
    if index is None:
        return 0.0
    line = db.Region(db.DBox(x - span, y - 0.005, x + span, y + 0.005).to_itype(layout.dbu))
    pieces = (db.Region(top.begin_shapes_rec(index)).merged() & line).merged()
    for piece in pieces.each():
        box = piece.bbox().to_dtype(layout.dbu)
        if box.left <= x <= box.right:
            return box.width()
    return 0.0


def strap_loading(layout, top, x, vias, contacts):
    """Largest share of a strap's current per um of met1 width, over the strap's sections.

    The current enters the strap evenly through its mcon cuts and leaves it
    through its via1 cuts. A section of met1 outside the via row therefore
    carries the share of the mcon cuts beyond it, and the highest load sits
    where that share over the section's width is largest.
    """
    heights = sorted(cut.center().y for cut in contacts if abs(cut.center().x - x) < 0.1)
    lowest = min(cut.center().y for cut in vias)
    highest = max(cut.center().y for cut in vias)
    worst = 0.0
    for index in range(len(heights) - 1):
        section = 0.5 * (heights[index] + heights[index + 1])
        if section < lowest:
            beyond = index + 1
        elif section > highest:
            beyond = len(heights) - index - 1
        else:
            continue
        width = _width(layout, top, "met1", x, section, 0.5)
        if width <= 0:
            raise MeasurementError(f"the strap at x = {x} um has no met1 at y = {section:.3f} um")
        worst = max(worst, beyond / len(heights) / width)
    if worst == 0.0:
        # Every section lies under the via row, so each carries about one mcon cut's share
        worst = 1.0 / len(heights) / _width(layout, top, "met1", x, heights[0], 0.5)
    return worst


def device_geometry(layout, top, box):
    """Strap, cut and sheet figures of one drawn device, by terminal.

    The fingers span the device's diffusion. A strap is a column of two or
    more via1 cuts over it, a drain strap above the device's centre and a
    source strap below, and its mcon cuts are those of the same column.
    """
    import klayout.db as db

    centre = box.center()
    diffusion = _cuts(layout, top, "diff", box)
    if not diffusion:
        raise MeasurementError(f"the device at {centre} has no diffusion")
    bottom = min(piece.bottom for piece in diffusion)
    top_edge = max(piece.top for piece in diffusion)
    fingers = db.DBox(box.left, bottom, box.right, top_edge)
    contacts = _cuts(layout, top, "mcon", fingers)
    vias = _cuts(layout, top, "via1", fingers)
    geometry = {}
    for terminal, above in (("drain", True), ("source", False)):
        columns = {}
        for cut in vias:
            if (cut.center().y > centre.y) == above:
                columns.setdefault(round(cut.center().x, 2), []).append(cut)
        straps = {x: found for x, found in columns.items() if len(found) >= 2}
        if not straps:
            raise MeasurementError(f"the device at {centre} has no {terminal} straps")
        contacts_per_strap = min(
            sum(1 for cut in contacts if abs(cut.center().x - x) < 0.1) for x in straps)
        if contacts_per_strap == 0:
            raise MeasurementError(f"a {terminal} strap of the device at {centre} has no mcon")
        loading = max(strap_loading(layout, top, x, found, contacts) for x, found in straps.items())
        band = (db.DBox(box.left, centre.y, box.right, top_edge) if above
                else db.DBox(box.left, bottom, box.right, centre.y))
        sheet_cuts = _cuts(layout, top, "via2", band)
        if not sheet_cuts:
            raise MeasurementError(f"the device at {centre} has no via2 cuts on its {terminal}")
        sheet_y = sum(cut.center().y for cut in sheet_cuts) / len(sheet_cuts)
        geometry[terminal] = {
            "straps": len(straps),
            "met1_per_um": loading,
            "mcon": contacts_per_strap,
            "via1": min(len(found) for found in straps.values()),
            "met2_um": _width(layout, top, "met2", centre.x, sheet_y, box.width()),
            "via2": len(sheet_cuts),
            "met3_um": _width(layout, top, "met3", centre.x, sheet_y, box.width()),
        }

    # Count the fingers between the strips
    # Drain and source strips alternate, so an inner strip serves two fingers.
    fingers = geometry["drain"]["straps"] + geometry["source"]["straps"] - 1
    for terminal in TERMINALS:
        geometry[terminal]["strap_share"] = min(2.0 / fingers, 1.0)
    return geometry


def read_geometry(gds):
    """Strap, cut and sheet figures of every stack device of the drawn stage.

    The devices are the nfet instances of the top cell, p side at positive x
    and M1 to M4 from the bottom up.
    """
    import klayout.db as db

    if not Path(gds).is_file():
        raise MeasurementError(f"{gds}: no such layout")
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    boxes = [instance.dbbox() for instance in top.each_inst()
             if "nfet_01v8" in instance.cell.name]
    if len(boxes) != 8:
        raise MeasurementError(f"{gds}: {len(boxes)} nfet instances, not the stack's 8")
    geometry = {}
    for side, sign in (("p", 1), ("n", -1)):
        column_boxes = sorted((box for box in boxes if sign * box.center().x > 0),
                              key=lambda box: box.center().y)
        if len(column_boxes) != 4:
            raise MeasurementError(f"{gds}: {len(column_boxes)} devices on the {side} side")
        for index, box in enumerate(column_boxes):
            geometry[f"m{index + 1}{side}"] = device_geometry(layout, top, box)
    print(f"electromigration: read the straps, cuts and sheets of 8 devices from {gds}",
          file=sys.stderr)
    return geometry


def densities(currents, geometry):
    """Each structure's average and RMS load, in mA per um or mA per cut, by device and terminal."""
    loads = {}
    for (name, terminal), (average, rms) in currents.items():
        shape = geometry[name][terminal]
        strap_average = average * shape["strap_share"]
        strap_rms = rms * shape["strap_share"]
        widths = {"met2": shape["met2_um"], "met3": shape["met3_um"]}
        for metal, width in widths.items():
            if width <= 0:
                raise MeasurementError(f"{name} {terminal} has no {metal} width")
        loads[(name, terminal, "met1")] = (strap_average * shape["met1_per_um"],
                                           strap_rms * shape["met1_per_um"])
        loads[(name, terminal, "mcon")] = (strap_average / shape["mcon"], None)
        loads[(name, terminal, "via1")] = (strap_average / shape["via1"], None)
        loads[(name, terminal, "met2")] = (average / widths["met2"], rms / widths["met2"])
        loads[(name, terminal, "via2")] = (average / shape["via2"], None)
        loads[(name, terminal, "met3")] = (average / widths["met3"], rms / widths["met3"])
    return loads


def ratios(loads):
    """Worst ratio of load to limit for each structure and kind, and where it sits."""
    worst = {}
    for (name, terminal, structure), (average, rms) in loads.items():
        checks = [("average", average, AVERAGE_LIMITS[structure])]
        if rms is not None:
            checks.append(("rms", rms, RMS_LIMITS[structure]))
        for kind, load, limit in checks:
            key = f"{structure}_{kind}"
            ratio = load / limit
            if key not in worst or ratio > worst[key][0]:
                worst[key] = (ratio, f"{name} {terminal}")
    return worst


def measure(folder, gds):
    """Simulate the stage with its terminals sensed and judge every strap, cut and sheet."""
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise MeasurementError("SIGNOFF_HEADER and SIGNOFF_NETLIST must name the corner and the cells")
    if not Path(netlist).is_file():
        raise MeasurementError(f"{netlist}: no such netlist")
    geometry = read_geometry(gds)

    # Sense the stack and run the sweep
    sensed = Path(folder) / "sensed_cells.spice"
    sensed.write_text(sense_netlist(Path(netlist).read_text()))
    data = read_wrdata(decks.simulate("electromigration", DECK, DATA, folder, header, sensed))

    # Read every terminal at the first level at or above P1dB
    levels = power_post.sweep_levels(data, SOURCE_OHM)
    p1db, _, index = power_post.compression(levels)
    currents = terminal_currents(data, levels[index]["start"], levels[index]["cycles"])
    worst = ratios(densities(currents, geometry))
    for key, (ratio, place) in sorted(worst.items()):
        print(f"electromigration: {key} at {ratio:.3f} of its limit, worst at {place}",
              file=sys.stderr)

    # Drop the waveforms
    (Path(folder) / "electromigration" / DATA).unlink()
    figures = {"em_ratio_max": max(ratio for ratio, _ in worst.values()),
               "p1db_dbm": p1db,
               "current_average_max_ma": max(average for average, _ in currents.values()),
               "current_rms_max_ma": max(rms for _, rms in currents.values())}
    for key, (ratio, _) in sorted(worst.items()):
        figures[f"{key}_ratio"] = ratio
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="Electromigration check of the drawn stage")
    parser.add_argument("gds", help="the drawn power stage")
    arguments = parser.parse_args(argv)
    return report.run("electromigration", lambda folder: measure(folder, arguments.gds))


if __name__ == "__main__":
    sys.exit(main())
