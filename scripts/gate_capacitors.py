#!/usr/bin/env python3
"""DAESP stack gate capacitors"""

import numpy as np

# Carrier and load line
FREQUENCY = 2.44e9
OMEGA = 2 * np.pi * FREQUENCY
R_OPT = 90.0 / 4
STACK = 4

# Device figures at tt, 27 C, 6 mA, Vds 0.75 V, from a one-device ngspice AC
# run at 2.44 GHz on one w=320 l=0.15 nf=64 device. That characterisation
# deck was run during design and is not kept among the project's benches.
C_GG = 394.0e-15
C_GD = 78.8e-15
C_DD = 184.0e-15
G_DS = 3.73e-3

# Fundamental transconductance I1/Vgs1 at 12.5 mA average drain current,
# the P1dB current of one side, from a one-device transient at tt (gate
# drive 0.267 V peak, drain held at 0.73 V), also run during design only.
GM_FUNDAMENTAL = 0.0674

# Well diode parameters at tt, typed in from the kit's models of
# sky130_fd_pr__model__parasitic__diode_pw2dn and __diode_ps2dn.
PW2DN = dict(cj=0.3824e-3, mj=0.33982, pb=0.58758, cjsw=0.3743e-9, mjsw=0.23357, php=0.5348)
PS2DN = dict(cj=0.07743e-3, mj=0.49, pb=0.5348, cjsw=0.81664e-9, mjsw=0.20024, php=0.5348)

# Estimated wells of one upper device, in um2 and um (see power_stage).
PWELL_AREA, PWELL_PERIMETER = 249.0, 78.0
DNWELL_AREA, DNWELL_PERIMETER = 420.0, 94.0

# DC node voltages at tt, 3.3 V, from the divider rule
VGS = 0.81
VDS_LOWER = (3.3 - VGS) / 3
NODE_DC = [VDS_LOWER, 2 * VDS_LOWER, 3 * VDS_LOWER, 3.3]


def junction_capacitance(diode, area_um2, perimeter_um, reverse_volts):
    """Depletion capacitance of a kit diode at a reverse bias."""
    area = diode["cj"] * area_um2 * 1e-12 / (1 + reverse_volts / diode["pb"]) ** diode["mj"]
    side = diode["cjsw"] * perimeter_um * 1e-6 / (1 + reverse_volts / diode["php"]) ** diode["mjsw"]
    return area + side


def source_impedance(drain_impedance, gate_capacitor, c_gs, c_gd, c_ds, g_ds, g_m):
    """Impedance into the source of a common-gate stack device.

    Solves the node equations of gate, drain and source with a unit test
    current driven into the source and the gate returned to ground
    through the gate capacitor.
    """
    s = 1j * OMEGA
    y_ds = s * c_ds + g_ds

    # Order the unknowns as gate, drain, source
    nodal = np.array([
        [s * (gate_capacitor + c_gs + c_gd), -s * c_gd, -s * c_gs],
        [-s * c_gd + g_m, 1 / drain_impedance + s * c_gd + y_ds, -y_ds - g_m],
        [-s * c_gs - g_m, -y_ds, s * c_gs + y_ds + g_m],
    ])
    voltages = np.linalg.solve(nodal, np.array([0, 0, 1]))
    return voltages[2]


def solve_gate_capacitor(drain_impedance, node_capacitance, target, device):
    """Gate capacitor that gives the wanted real load one device lower."""

    def residual(gate_capacitor):
        z_source = source_impedance(drain_impedance, gate_capacitor, **device)
        z_node = 1 / (1 / z_source + 1j * OMEGA * node_capacitance)
        return z_node.real - target

    # Bisect on a log scale between 10 fF and 100 pF
    low, high = np.log(10e-15), np.log(100e-12)
    if residual(np.exp(low)) * residual(np.exp(high)) > 0:
        raise SystemExit(f"no gate capacitor between 10 fF and 100 pF gives {target:.1f} ohm")
    for _ in range(200):
        middle = 0.5 * (low + high)
        if residual(np.exp(low)) * residual(np.exp(middle)) <= 0:
            high = middle
        else:
            low = middle
    gate_capacitor = np.exp(0.5 * (low + high))
    z_source = source_impedance(drain_impedance, gate_capacitor, **device)
    return gate_capacitor, 1 / (1 / z_source + 1j * OMEGA * node_capacitance)


def main():
    print(f"Load line {R_OPT:.2f} ohm per device, gm1 {GM_FUNDAMENTAL * 1e3:.1f} mS")

    # Build the upper device's small-signal model
    well_capacitance = junction_capacitance(PW2DN, PWELL_AREA, PWELL_PERIMETER, VDS_LOWER)
    c_ds = C_DD - C_GD + well_capacitance
    device = dict(c_gs=C_GG - C_GD, c_gd=C_GD, c_ds=c_ds, g_ds=G_DS, g_m=GM_FUNDAMENTAL)
    print(f"Cgs {device['c_gs'] * 1e15:.0f} fF, Cgd {C_GD * 1e15:.0f} fF, "
          f"Cds with p-well {c_ds * 1e15:.0f} fF (well {well_capacitance * 1e15:.0f} fF)")

    # Collect the node capacitances to ground
    # Node 1 carries M1's own output capacitance and its Cgd, which the
    # antiphase gate swing multiplies by 1 + 1/(gm Ropt).
    miller = 1 + 1 / (GM_FUNDAMENTAL * R_OPT)
    node_capacitance = {1: C_DD - C_GD + miller * C_GD}
    for k in (2, 3):
        node_capacitance[k] = junction_capacitance(PS2DN, DNWELL_AREA, DNWELL_PERIMETER, NODE_DC[k - 1])
    for k, value in node_capacitance.items():
        print(f"Node {k} capacitance to ground {value * 1e15:.0f} fF")

    # Walk down the stack from the drain load
    # The top drain capacitance is resonated by the choke, so node 4 is real.
    results = {}
    drain_impedance = STACK * R_OPT
    for k in range(STACK, 1, -1):
        target = (k - 1) * R_OPT
        capacitor, z_node = solve_gate_capacitor(drain_impedance, node_capacitance[k - 1], target, device)
        results[k] = capacitor
        print(f"C{k} = {capacitor * 1e15:7.1f} fF gives Zd,{k - 1} = {z_node.real:6.2f} "
              f"{z_node.imag:+6.2f}j ohm (target {target:.2f})")
        drain_impedance = target

    # Report each half of the split capacitors
    print("Split halves at both ends of each gate bus:")
    for k in sorted(results):
        print(f"  C{k} half {results[k] * 0.5e15:.1f} fF")


if __name__ == "__main__":
    main()
