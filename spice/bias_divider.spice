* DAESP bias divider

* The chain runs from vdd through three resistors to a diode foot, so
* the taps sit at the stack's Vgs plus about one and two thirds of
* VDD - Vgs and track its Vgs over process, temperature and supply.
* The bottom resistor is about 29 % above and the top one 29 % below the
* middle one. M1's mean drain voltage falls by about 0.07 V at compression,
* and at low MIM and 85 C M1 takes a third of the swing while M3 keeps a
* fifth of it. That moves about 0.16 V of DC from M3 to M1 at 3.0 V.

.subckt bias_divider vdd vg2 vg3 vg4 vss

* Split the chain
XR3 vdd vg3 vss sky130_fd_pr__res_high_po w=0.35 l=5.40  $ 6.3 kohm, M3's share
XR2 vg3 vg2 vss sky130_fd_pr__res_high_po w=0.35 l=7.95  $ 8.85 kohm, M2's share, about 0.1 mA at tt
XR1 vg2 foot vss sky130_fd_pr__res_high_po w=0.35 l=10.50  $ 11.4 kohm, M1's share

* Set the foot at the stack's Vgs
XMF foot foot vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ one stack finger at the stack's current density

* Bring out vg4
XR4 vdd vg4 vss sky130_fd_pr__res_high_po w=0.35 l=7.95  $ carries no DC current, filters vg4 with its capacitor

* Decouple the gate biases
XC2 vg2 vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50  $ 5 pF, 30 ns with the tap resistance
XC3 vg3 vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50  $ 5 pF, 30 ns with the tap resistance
* Return vg4's capacitor to vdd
* A capacitor to vss let vg4 lag a 100 ns supply ramp by 1.8 V, which put
* 2.0 V across M4 as the stack turned on. Returned to vdd it keeps vg4 on VDD
* through the ramp and still grounds it at RF through the supply.
XC4 vdd vg4 sky130_fd_pr__cap_mim_m3_1 w=50 l=50  $ 5 pF, 13 ohm at 2.44 GHz

.ends bias_divider
