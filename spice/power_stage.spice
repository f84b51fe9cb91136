* DAESP power stage

* Stacked devices per side are w=320 l=0.15 nf=64 (64 fingers of 5 um).
* Drain and source areas are for 32 inner drain strips of 0.28 um and
* 31 inner plus 2 end source strips (0.28 and 0.29 um), perimeters with
* the gate edge included as the kit's permod=1 models expect.

* Each upper device sits in an isolated p-well inside its own deep n-well,
* the p-well tied to the device's source and the deep n-well to its drain.
* The cell holds only what Magic extracts. The well junctions beyond
* Magic's area capacitance are in well_junctions, which reaches the inner
* stack nodes through their ports.

* Gate capacitors C2, C3, C4 come from scripts/gate_capacitors.py, the
* stacked-transistor load equation of "A Ka-band two-stage differential
* CMOS power amplifier with a three-stack power stage and split external
* gate capacitors", Section 2.1, and were then tuned in transient at the
* worst stress corner for equal drain-source swings. Each is split into
* two equal halves at both ends of its gate bus, as in Section 3 of the
* same paper.

.subckt power_stage inp inn outp outn vb1 vg2 vg3 vg4 vss
+ node1_p node2_p node3_p node1_n node2_n node3_n

* Couple the inputs through two halves, the kit's MIM being at most 30 um
XCINAP inp gate1_p sky130_fd_pr__cap_mim_m3_1 w=22.22 l=22.22  $ half of 2 pF, 33 ohm at 2.44 GHz for the pair
XCINBP inp gate1_p sky130_fd_pr__cap_mim_m3_1 w=22.22 l=22.22  $ half of 2 pF, 33 ohm at 2.44 GHz for the pair
XCINAN inn gate1_n sky130_fd_pr__cap_mim_m3_1 w=22.22 l=22.22  $ half of 2 pF, 33 ohm at 2.44 GHz for the pair
XCINBN inn gate1_n sky130_fd_pr__cap_mim_m3_1 w=22.22 l=22.22  $ half of 2 pF, 33 ohm at 2.44 GHz for the pair

* Feed the M1 gates
XRB1P vb1 gate1_p vss sky130_fd_pr__res_high_po w=0.35 l=4.09  $ 5 kohm, load the bias generator expects
XRB1N vb1 gate1_n vss sky130_fd_pr__res_high_po w=0.35 l=4.09  $ 5 kohm, load the bias generator expects

* Feed the upper gates
XRG2P vg2 gate2_p vss sky130_fd_pr__res_high_po w=0.35 l=24  $ 25 kohm, above 20 kohm and ten times C2
XRG2N vg2 gate2_n vss sky130_fd_pr__res_high_po w=0.35 l=24  $ 25 kohm, above 20 kohm and ten times C2
XRG3P vg3 gate3_p vss sky130_fd_pr__res_high_po w=0.35 l=24  $ 25 kohm, above 20 kohm and ten times C3
XRG3N vg3 gate3_n vss sky130_fd_pr__res_high_po w=0.35 l=24  $ 25 kohm, above 20 kohm and ten times C3
XRG4P vg4 gate4_p vss sky130_fd_pr__res_high_po w=0.35 l=24  $ 25 kohm, above 20 kohm and ten times C4
XRG4N vg4 gate4_n vss sky130_fd_pr__res_high_po w=0.35 l=24  $ 25 kohm, above 20 kohm and ten times C4

* Return the upper gates through split capacitors
XC2AP gate2_p vss sky130_fd_pr__cap_mim_m3_1 w=17.46 l=17.46  $ C2 half 620 fF, equation gives 618 fF
XC2BP gate2_p vss sky130_fd_pr__cap_mim_m3_1 w=17.46 l=17.46  $ C2 half 620 fF, equation gives 618 fF
XC3AP gate3_p vss sky130_fd_pr__cap_mim_m3_1 w=7.27 l=7.27  $ C3 half 110 fF, equation gives 139 fF
XC3BP gate3_p vss sky130_fd_pr__cap_mim_m3_1 w=7.27 l=7.27  $ C3 half 110 fF, equation gives 139 fF
XC4AP gate4_p vss sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9  $ C4 half 33 fF, cut from 55 fF on the balanced balun for M4 to share evenly
XC4BP gate4_p vss sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9  $ C4 half 33 fF, cut from 55 fF on the balanced balun for M4 to share evenly
XC2AN gate2_n vss sky130_fd_pr__cap_mim_m3_1 w=17.46 l=17.46  $ C2 half 620 fF, equation gives 618 fF
XC2BN gate2_n vss sky130_fd_pr__cap_mim_m3_1 w=17.46 l=17.46  $ C2 half 620 fF, equation gives 618 fF
XC3AN gate3_n vss sky130_fd_pr__cap_mim_m3_1 w=7.27 l=7.27  $ C3 half 110 fF, equation gives 139 fF
XC3BN gate3_n vss sky130_fd_pr__cap_mim_m3_1 w=7.27 l=7.27  $ C3 half 110 fF, equation gives 139 fF
XC4AN gate4_n vss sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9  $ C4 half 33 fF, cut from 55 fF on the balanced balun for M4 to share evenly
XC4BN gate4_n vss sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9  $ C4 half 33 fF, cut from 55 fF on the balanced balun for M4 to share evenly

* Cross-couple the M1 gates to the other side's node 1
* Each carries the other side's node 1 on its top plate and this side's
* gate 1 on its bottom plate. In the differential mode it gives the gate a
* capacitance of C (1 - A), with A M1's gain into node 1, which rises as A
* compresses with drive while the Miller part of Cgd, Cgd (1 + A), falls.
XXCP node1_n gate1_p sky130_fd_pr__cap_mim_m3_1 w=6.5 l=6.5  $ 88 fF, with about 5 fF of wiring, and 7.5 um takes the driver's differential k below 1 at ss_cold_high
XXCN node1_p gate1_n sky130_fd_pr__cap_mim_m3_1 w=6.5 l=6.5  $ 88 fF, with about 5 fF of wiring, and 7.5 um takes the driver's differential k below 1 at ss_cold_high

* Stack the positive side
XM1P node1_p gate1_p vss vss sky130_fd_pr__nfet_01v8 w=320 l=0.15 nf=64 ad=44.8 as=46.3 pd=337.92 ps=348.52  $ about 40 mA peak a side at P1dB into 120 ohm, from 3.4 mA idle
XM2P node2_p gate2_p node1_p node1_p sky130_fd_pr__nfet_01v8 w=320 l=0.15 nf=64 ad=44.8 as=46.3 pd=337.92 ps=348.52  $ same as M1 for equal shares
XM3P node3_p gate3_p node2_p node2_p sky130_fd_pr__nfet_01v8 w=320 l=0.15 nf=64 ad=44.8 as=46.3 pd=337.92 ps=348.52  $ same as M1 for equal shares
XM4P outp gate4_p node3_p node3_p sky130_fd_pr__nfet_01v8 w=320 l=0.15 nf=64 ad=44.8 as=46.3 pd=337.92 ps=348.52  $ same as M1 for equal shares

* Stack the negative side
XM1N node1_n gate1_n vss vss sky130_fd_pr__nfet_01v8 w=320 l=0.15 nf=64 ad=44.8 as=46.3 pd=337.92 ps=348.52  $ about 40 mA peak a side at P1dB into 120 ohm, from 3.4 mA idle
XM2N node2_n gate2_n node1_n node1_n sky130_fd_pr__nfet_01v8 w=320 l=0.15 nf=64 ad=44.8 as=46.3 pd=337.92 ps=348.52  $ same as M1 for equal shares
XM3N node3_n gate3_n node2_n node2_n sky130_fd_pr__nfet_01v8 w=320 l=0.15 nf=64 ad=44.8 as=46.3 pd=337.92 ps=348.52  $ same as M1 for equal shares
XM4N outn gate4_n node3_n node3_n sky130_fd_pr__nfet_01v8 w=320 l=0.15 nf=64 ad=44.8 as=46.3 pd=337.92 ps=348.52  $ same as M1 for equal shares

.ends power_stage
