* DAESP bias divider

* The chain runs from vdd through three resistors to a diode foot, so
* the taps sit at the stack's Vgs plus about one and two thirds of
* VDD - Vgs and track its Vgs over process, temperature and supply.
* The bottom resistor is about 29 % above and the top one 29 % below the
* middle one. M1's mean drain voltage falls by about 0.07 V at compression,
* and at low MIM and 85 C M1 takes a third of the swing while M3 keeps a
* fifth of it. That moves about 0.16 V of DC from M3 to M1 at 3.0 V.
*
* R1 to R3 are 9, 7 and 5 identical units in series, interleaved in the
* layout, so that the tap ratio holds to the units' matching. A unit is
* 0.69 by 1.56 um, about 1.24 kohm with its contact head. In the 0.35 um
* width the head alone is about 0.72 kohm, and 21 units would have had to be
* 0.29 um long, below the kit's 0.5 um, to keep the chain's 26 kohm.

.subckt bias_divider vdd vg2 vg3 vg4 vss

* Split the chain
* R3, 5 units, 6.2 kohm, M3's share
XR3_1 vdd r3_1 vss sky130_fd_pr__res_high_po w=0.69 l=1.56
XR3_2 r3_1 r3_2 vss sky130_fd_pr__res_high_po w=0.69 l=1.56
XR3_3 r3_2 r3_3 vss sky130_fd_pr__res_high_po w=0.69 l=1.56
XR3_4 r3_3 r3_4 vss sky130_fd_pr__res_high_po w=0.69 l=1.56
XR3_5 r3_4 vg3 vss sky130_fd_pr__res_high_po w=0.69 l=1.56
* R2, 7 units, 8.7 kohm, M2's share, about 0.1 mA at tt
XR2_1 vg3 r2_1 vss sky130_fd_pr__res_high_po w=0.69 l=1.56
XR2_2 r2_1 r2_2 vss sky130_fd_pr__res_high_po w=0.69 l=1.56
XR2_3 r2_2 r2_3 vss sky130_fd_pr__res_high_po w=0.69 l=1.56
XR2_4 r2_3 r2_4 vss sky130_fd_pr__res_high_po w=0.69 l=1.56
XR2_5 r2_4 r2_5 vss sky130_fd_pr__res_high_po w=0.69 l=1.56
XR2_6 r2_5 r2_6 vss sky130_fd_pr__res_high_po w=0.69 l=1.56
XR2_7 r2_6 vg2 vss sky130_fd_pr__res_high_po w=0.69 l=1.56
* R1, 9 units, 11.2 kohm, M1's share
XR1_1 vg2 r1_1 vss sky130_fd_pr__res_high_po w=0.69 l=1.56
XR1_2 r1_1 r1_2 vss sky130_fd_pr__res_high_po w=0.69 l=1.56
XR1_3 r1_2 r1_3 vss sky130_fd_pr__res_high_po w=0.69 l=1.56
XR1_4 r1_3 r1_4 vss sky130_fd_pr__res_high_po w=0.69 l=1.56
XR1_5 r1_4 r1_5 vss sky130_fd_pr__res_high_po w=0.69 l=1.56
XR1_6 r1_5 r1_6 vss sky130_fd_pr__res_high_po w=0.69 l=1.56
XR1_7 r1_6 r1_7 vss sky130_fd_pr__res_high_po w=0.69 l=1.56
XR1_8 r1_7 r1_8 vss sky130_fd_pr__res_high_po w=0.69 l=1.56
XR1_9 r1_8 foot vss sky130_fd_pr__res_high_po w=0.69 l=1.56

* Set the foot at the stack's Vgs
XMF foot foot vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ one stack finger at the stack's current density

* Bring out vg4
* R4, 7 units, 8.7 kohm, carries no DC current and filters vg4 with its capacitor
XR4_1 vdd r4_1 vss sky130_fd_pr__res_high_po w=0.69 l=1.56
XR4_2 r4_1 r4_2 vss sky130_fd_pr__res_high_po w=0.69 l=1.56
XR4_3 r4_2 r4_3 vss sky130_fd_pr__res_high_po w=0.69 l=1.56
XR4_4 r4_3 r4_4 vss sky130_fd_pr__res_high_po w=0.69 l=1.56
XR4_5 r4_4 r4_5 vss sky130_fd_pr__res_high_po w=0.69 l=1.56
XR4_6 r4_5 r4_6 vss sky130_fd_pr__res_high_po w=0.69 l=1.56
XR4_7 r4_6 vg4 vss sky130_fd_pr__res_high_po w=0.69 l=1.56

* Decouple the gate biases
* Each capacitor is four 25 um units, 5 pF in all, because the kit's MIM
* generator stops at 30 um.
* C2, 30 ns with the tap resistance
XC2_1 vg2 vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XC2_2 vg2 vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XC2_3 vg2 vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XC2_4 vg2 vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25
* C3, 30 ns with the tap resistance
XC3_1 vg3 vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XC3_2 vg3 vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XC3_3 vg3 vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XC3_4 vg3 vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25
* Return vg4's capacitor to vdd
* A capacitor to vss let vg4 lag a 100 ns supply ramp by 1.8 V, which put
* 2.0 V across M4 as the stack turned on. Returned to vdd it keeps vg4 on VDD
* through the ramp and still grounds it at RF through the supply.
* C4, 13 ohm at 2.44 GHz
XC4_1 vdd vg4 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XC4_2 vdd vg4 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XC4_3 vdd vg4 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XC4_4 vdd vg4 sky130_fd_pr__cap_mim_m3_1 w=25 l=25

.ends bias_divider
