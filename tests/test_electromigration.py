"""Tests of the electromigration check"""

import math

import numpy as np
import pytest

from daesp import electromigration, power_post
from daesp.waveform import MeasurementError

FREQUENCY = power_post.FREQUENCY
STRIPS = (-0.96, -0.48, 0.0, 0.48, 0.96)
MCON_HEIGHTS = [-2.34 + 0.36 * index for index in range(14)]
VIA1_HEIGHTS = [0.55 + 0.32 * index for index in range(6)]


def stage_netlist(skip="", flip_m2p=False):
    """A merged stage netlist of eight stack devices and one capacitor."""
    lines = [".subckt power_stage inp inn outp outn vb1 vg2 vg3 vg4 vss"
             " node1_p node2_p node3_p node1_n node2_n node3_n"]
    for number, (name, (drain, source)) in enumerate(electromigration.stack_devices().items()):
        if name == skip:
            continue
        if flip_m2p and name == "m2p":
            drain, source = source, drain
        body = "vss" if name.startswith("m1") else (source if not flip_m2p or name != "m2p" else drain)
        gate = f"gate{name[1]}_{name[2]}"
        lines.append(f"X{number} {drain} {gate} {source} {body} sky130_fd_pr__nfet_01v8"
                     " w=320 l=0.15 ad=52.8 as=54.25 pd=341.12 ps=351.7 nf=64")
    lines += ["C1 outp vss 1f", ".ends"]
    return "\n".join(lines) + "\n"


def test_sense_sources_wrap_every_terminal():
    print("sensing a stage of eight devices")
    text = electromigration.sense_netlist(stage_netlist())
    sources = [line for line in text.splitlines() if line.startswith("Vsense_")]
    assert len(sources) == 16
    assert "Vsense_m4p_drain outp sense_m4p_drain 0" in sources
    assert "Vsense_m1n_source sense_m1n_source vss 0" in sources
    # M2P's body stays on its source net, not on the sense net
    m2p = next(line for line in text.splitlines() if "gate2_p" in line and line.startswith("X"))
    assert m2p.split()[1:5] == ["sense_m2p_drain", "gate2_p", "sense_m2p_source", "node1_p"]


def test_flipped_finger_keeps_its_nets():
    print("sensing a device written source first")
    text = electromigration.sense_netlist(stage_netlist(flip_m2p=True))
    m2p = next(line for line in text.splitlines() if "gate2_p" in line and line.startswith("X"))
    assert m2p.split()[1] == "sense_m2p_source"
    assert m2p.split()[3] == "sense_m2p_drain"


def test_missing_device_fails():
    print("sensing a stage with no M3N")
    with pytest.raises(MeasurementError):
        electromigration.sense_netlist(stage_netlist(skip="m3n"))


def test_garbled_netlist_fails():
    print("sensing a netlist that opens with a continuation line")
    with pytest.raises(MeasurementError):
        electromigration.sense_netlist("+ w=1\n" + stage_netlist())


def current_data(average=0.010, peak=0.020, hot=""):
    """Every terminal at a DC plus a sine, one terminal three times higher."""
    period = 1.0 / FREQUENCY
    time = np.arange(200 * 64) * period / 64
    data = {"time": time}
    for name in electromigration.stack_devices():
        for terminal in electromigration.TERMINALS:
            scale = 3.0 if f"{name}_{terminal}" == hot else 1.0
            data[f"i(v.xdut.xstage.vsense_{name}_{terminal})"] = scale * (
                average + peak * np.sin(2 * math.pi * FREQUENCY * time))
    return data


def test_average_and_rms_of_a_terminal():
    print("reading 10 mA of DC and a 20 mA sine")
    currents = electromigration.terminal_currents(current_data(), 100 / FREQUENCY, 10)
    average, rms = currents[("m3p", "drain")]
    assert average == pytest.approx(10.0, rel=1e-3)
    assert rms == pytest.approx(math.sqrt(10.0 ** 2 + 20.0 ** 2 / 2), rel=1e-3)


def test_missing_terminal_fails():
    data = current_data()
    del data["i(v.xdut.xstage.vsense_m4n_source)"]
    with pytest.raises(MeasurementError):
        electromigration.terminal_currents(data, 100 / FREQUENCY, 10)


def uniform_geometry():
    """Every terminal with 32 straps, 6 via1 and 14 mcon cuts, and 31.2 um sheets."""
    shape = {"straps": 32, "strap_share": 1 / 32, "met1_per_um": 1 / 0.26, "mcon": 14, "via1": 6,
             "met2_um": 31.2, "via2": 304, "met3_um": 31.2}
    return {name: {terminal: dict(shape) for terminal in electromigration.TERMINALS}
            for name in electromigration.stack_devices()}


def uniform_currents(average, rms, hot=None, factor=1.0):
    currents = {(name, terminal): (average, rms)
                for name in electromigration.stack_devices() for terminal in electromigration.TERMINALS}
    if hot:
        currents[hot] = (average * factor, rms * factor)
    return currents


def test_strap_at_its_limit():
    print("loading each via1 cut with exactly its 0.29 mA")
    # 32 straps of 6 cuts carry 192 cuts' worth of current
    average = 0.29 * 6 * 32
    worst = electromigration.ratios(electromigration.densities(
        uniform_currents(average, average), uniform_geometry()))
    assert worst["via1_average"][0] == pytest.approx(1.0)
    # The met1 strap then carries 1.74 mA over 0.26 um, 2.39 times 2.8 mA/um
    assert worst["met1_average"][0] == pytest.approx(0.29 * 6 / 0.26 / 2.8)
    assert worst["met3_average"][0] == pytest.approx(average / 31.2 / 6.8)


def test_worst_device_in_both_orders():
    print("loading M2N and then M3P twice as hard as the rest")
    for hot in (("m2n", "source"), ("m3p", "drain")):
        worst = electromigration.ratios(electromigration.densities(
            uniform_currents(10.0, 15.0, hot=hot, factor=2.0), uniform_geometry()))
        ratio, place = worst["met2_rms"]
        assert place == f"{hot[0]} {hot[1]}"
        assert ratio == pytest.approx(30.0 / 31.2 / 6.1)


def test_missing_sheet_width_fails():
    geometry = uniform_geometry()
    geometry["m1p"]["drain"]["met3_um"] = 0.0
    with pytest.raises(MeasurementError):
        electromigration.densities(uniform_currents(10.0, 15.0), geometry)


def write_layout(path, devices=8, contacts=True):
    """A layout of eight small four-finger devices drawn as the stage draws its straps."""
    import klayout.db as db

    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("power_stage")
    device = layout.create_cell("sky130_fd_pr__nfet_01v8_TEST")
    layers = {name: layout.layer(*numbers) for name, numbers in electromigration.LAYERS.items()}

    def box(cell, layer, x1, y1, x2, y2):
        cell.shapes(layers[layer]).insert(db.DBox(x1, y1, x2, y2))

    box(device, "diff", -1.1, -2.5, 1.1, 2.5)
    for index, x in enumerate(STRIPS):
        box(device, "met1", x - 0.115, -2.5, x + 0.115, 2.5)
        if contacts:
            for y in MCON_HEIGHTS:
                box(device, "mcon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
        above = index % 2 == 1
        y1, y2 = (0.3, 2.4) if above else (-2.4, -0.3)
        box(device, "met1", x - 0.13, y1, x + 0.13, y2)
        for y in VIA1_HEIGHTS:
            y = y if above else -y
            box(device, "via1", x - 0.075, y - 0.075, x + 0.075, y + 0.075)
    for sign in (1, -1):
        box(device, "met2", -1.2, 0.3 * sign, 1.2, 2.45 * sign)
        box(device, "met3", -1.2, 0.3 * sign, 1.2, 2.45 * sign)
        for index in range(10):
            x = -1.0 + 0.22 * index
            box(device, "via2", x - 0.1, 1.0 * sign - 0.1, x + 0.1, 1.0 * sign + 0.1)
    for number in range(devices):
        x = 50.0 if number < 4 else -50.0
        y = (0.0, 22.0, 40.0, 58.0)[number % 4]
        top.insert(db.DCellInstArray(device.cell_index(), db.DTrans(x, y)))
    layout.write(str(path))


def test_layout_counts(tmp_path):
    print("reading a drawn stage of eight four-finger devices")
    gds = tmp_path / "stage.gds"
    write_layout(gds)
    geometry = electromigration.read_geometry(gds)
    shape = geometry["m3n"]["drain"]
    assert shape["straps"] == 2
    assert geometry["m3n"]["source"]["straps"] == 3
    # Four fingers between five strips, so an inner strap serves half of them
    assert shape["strap_share"] == pytest.approx(0.5)
    assert shape["mcon"] == 14 and shape["via1"] == 6 and shape["via2"] == 10
    assert shape["met2_um"] == pytest.approx(2.4)
    # Eight of the fourteen mcon cuts feed the 0.26 um strap below the first via1
    # cut, and seven the 0.23 um strip below the strap
    assert shape["met1_per_um"] == pytest.approx(max(8 / 14 / 0.26, 7 / 14 / 0.23), rel=1e-3)


def test_layout_without_mcon_fails(tmp_path):
    gds = tmp_path / "stage.gds"
    write_layout(gds, contacts=False)
    with pytest.raises(MeasurementError):
        electromigration.read_geometry(gds)


def test_layout_with_seven_devices_fails(tmp_path):
    gds = tmp_path / "stage.gds"
    write_layout(gds, devices=7)
    with pytest.raises(MeasurementError):
        electromigration.read_geometry(gds)


def test_missing_layout_fails(tmp_path):
    with pytest.raises(MeasurementError):
        electromigration.read_geometry(tmp_path / "none.gds")
