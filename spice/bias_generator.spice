* DAESP bias generator

.subckt bias_generator iref range vg2 vb1 vbd vdd vss stack_sense driver_sense

* The two sense ports return the sources of the M1 and driver replicas, so
* that a bench reads each replica's current at a net. The top level ties both
* to vss.

* Take the reference current
* Every mirror device on reference_gate is built from identical 1.25 um units of L = 2 um, placed in one common-centroid row.
* A thick diode above the reference sets the leg cascode gates, so each leg sits at the reference's own Vds.
xreference_cascode iref iref reference_gate vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 nf=4 ad=1.45 as=2.175 pd=11.16 ps=16.74  $ four 2.5 um units, 2 uA/um like the leg cascodes
xreference reference_gate reference_gate vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 nf=8 ad=2.9 as=2.9 pd=24.64 ps=24.64  $ eight units, 2.5 uA each, long for matching

* Pull the stack mirror input
xstack_base stack_leg reference_gate vss vss sky130_fd_pr__nfet_01v8 w=5 l=2 nf=4 ad=1.45 as=1.45 pd=12.32 ps=12.32  $ four units, 10 uA in both ranges
xstack_extra stack_leg reference_gate stack_switch vss sky130_fd_pr__nfet_01v8 w=2.5 l=2 nf=2 ad=0.725 as=0.725 pd=6.16 ps=6.16  $ two units, adds 5 uA in the high range
xstack_switch stack_switch range vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16  $ about 1 mV drop at 1.2 V input
xstack_leg_cascode stack_cascode_gate iref stack_leg vss sky130_fd_pr__nfet_g5v0d10v5 w=7.5 l=0.5 nf=3 ad=1.45 as=1.45 pd=11.16 ps=11.16  $ three units, 2 uA/um in the high range, keeps the legs below 1 V

* Pull the driver mirror input
xdriver_base driver_leg reference_gate vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=2 nf=2 ad=0.725 as=0.725 pd=6.16 ps=6.16  $ two units, 5 uA in both ranges
xdriver_extra driver_leg reference_gate driver_switch vss sky130_fd_pr__nfet_01v8 w=2.5 l=2 nf=2 ad=0.725 as=0.725 pd=6.16 ps=6.16  $ two units, adds 5 uA in the high range
xdriver_switch driver_switch range vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16  $ same switch as the stack path
xdriver_leg_cascode driver_cascode_gate iref driver_leg vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5 nf=2 ad=0.725 as=1.45 pd=5.58 ps=11.16  $ two units, 2 uA/um in the high range, keeps the legs below 1 V

* Hold RANGE low when it floats
* Eleven equal units in series make about 318 kohm, 6 uA at 1.98 V.
xrange_pulldown1 range range_pulldown1 vss sky130_fd_pr__res_high_po w=0.35 l=28.73
xrange_pulldown2 range_pulldown1 range_pulldown2 vss sky130_fd_pr__res_high_po w=0.35 l=28.73
xrange_pulldown3 range_pulldown2 range_pulldown3 vss sky130_fd_pr__res_high_po w=0.35 l=28.73
xrange_pulldown4 range_pulldown3 range_pulldown4 vss sky130_fd_pr__res_high_po w=0.35 l=28.73
xrange_pulldown5 range_pulldown4 range_pulldown5 vss sky130_fd_pr__res_high_po w=0.35 l=28.73
xrange_pulldown6 range_pulldown5 range_pulldown6 vss sky130_fd_pr__res_high_po w=0.35 l=28.73
xrange_pulldown7 range_pulldown6 range_pulldown7 vss sky130_fd_pr__res_high_po w=0.35 l=28.73
xrange_pulldown8 range_pulldown7 range_pulldown8 vss sky130_fd_pr__res_high_po w=0.35 l=28.73
xrange_pulldown9 range_pulldown8 range_pulldown9 vss sky130_fd_pr__res_high_po w=0.35 l=28.73
xrange_pulldown10 range_pulldown9 range_pulldown10 vss sky130_fd_pr__res_high_po w=0.35 l=28.73
xrange_pulldown11 range_pulldown10 vss vss sky130_fd_pr__res_high_po w=0.35 l=28.73

* Mirror the stack current by 14
* The stack runs in deep class AB, 3.4 mA a side high and 2.2 mA low, because at 6 mA a side its gain falls steadily from the first level and P1dB came out 4 dB lower.
* The cascode gate sits one IR drop below the diode gate, which keeps the main devices near saturation without a bias branch.
* Every device of this mirror is built from identical 4 um fingers, placed in common-centroid rows.
xstack_diode stack_diode_middle stack_mirror_gate vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16  $ two fingers, 1.9 uA/um in the high range
xstack_diode_cascode stack_mirror_gate stack_cascode_gate stack_diode_middle vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16  $ matches the diode
xstack_bias stack_mirror_gate stack_cascode_gate vss sky130_fd_pr__res_high_po w=0.35 l=19.1  $ 20 kohm, 0.3 V at 15 uA
xstack_out stack_out_middle stack_mirror_gate vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=112 l=1 nf=28 ad=32.48 as=32.48 pd=240.24 ps=240.24  $ 28 fingers, 210 uA out
xstack_out_cascode replica_drain stack_cascode_gate stack_out_middle vdd sky130_fd_pr__pfet_g5v0d10v5 w=112 l=1 nf=28 ad=32.48 as=32.48 pd=240.24 ps=240.24  $ 28 fingers

* Replicate M1 and M2 at 1/16
* Four fingers of each carry four times the current of one M1 finger, so the replica's current density is M1's and its mismatch half that of one finger.
* The M2 replica needs a deep n-well of its own in layout, with the M1 replica's halves on both sides of it. Its well diodes are left out here, because the kit's well diode gives a stepped DC current in ngspice that stalls the transient.
xreplica_m1 replica_source vb1 stack_sense vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=3.3 as=6.2 pd=21.32 ps=42.48  $ four fingers of M1, two halves
xreplica_m2 replica_drain vg2 replica_source replica_source sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=3.3 as=4.75 pd=21.32 ps=31.9  $ four fingers of M2, body on source as in the stack

* Set the dominant pole
xcompensation replica_drain vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22  $ about 1 pF, crossover 130 to 280 MHz with 82 to 87 degrees of margin

* Drive vb1 from the replica drain
xfollower vdd replica_drain vb1 vss sky130_fd_pr__nfet_g5v0d10v5 w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=42.32 ps=63.48  $ thick oxide for its drain on VDD, wide for gm against the 5 kohm feeds
xfollower_bias vb1 reference_gate vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 nf=8 ad=2.9 as=2.9 pd=24.64 ps=24.64  $ eight units, 20 uA

* Clamp vb1 while the replica starves
* The stage's 2 pF input capacitors couple the driver drains, which ride on VDD, into the M1 gates, and only the 20 uA follower bias sinks that charge.
* Until vg2 lets the M2 replica conduct, the replica source sits near ground, so this PMOS holds vb1 within about one threshold of it.
* At the working level its gate sits 0 to 0.36 V above vb1, and it leaks at most 10 nA, at ss_hot_high.
xvb1_clamp vss replica_source vb1 vb1 sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74  $ low threshold to clamp near the working level, shortest lvt length, four 5 um units sink 100 uA, n-well on vb1

* Hold the loop off after a fast ramp
* A 100 ns ramp lifts power_on to 1.6 to 2.3 V, and it stays above 0.5 V until 80 to 180 ns after the ramp. A 1 us ramp lifts it only to 0.4 V.
* That keeps the follower off and vb1 near ground until the divider's decoupled taps have followed VDD, because a stack that turns on earlier puts VDD less a lagging vg4 across M4.
xpower_on_capacitor vdd power_on sky130_fd_pr__cap_mim_m3_1 w=30 l=30  $ 1.8 pF in the kit's largest MIM, 100 ns with the resistor, twice the vg4 filter
xpower_on_resistor1 power_on power_on_middle vss sky130_fd_pr__res_high_po w=0.35 l=26.65  $ two units make 54 kohm, which carries no DC current
xpower_on_resistor2 power_on_middle vss vss sky130_fd_pr__res_high_po w=0.35 l=26.65
xpower_on_vb1 vb1 power_on vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16  $ thick oxide for a pulse up to VDD, two 5 um units sink the 200 uA coupled in
xpower_on_loop replica_drain power_on vss vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74  $ thick oxide, four 5 um units outpull the 210 uA mirror output

* Mirror the driver current by 5
* The ratio is 5 rather than 7.5 because the diode replica sits at Vds = Vgs while the driver drains sit at VDD, where DIBL at L = 0.5 adds about 20 % of current, and the replica's 2 um fingers carry more per um than the driver's 10 um ones.
xdriver_diode driver_diode_middle driver_mirror_gate vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16  $ two 2 um fingers, 2.5 uA/um in the high range
xdriver_diode_cascode driver_mirror_gate driver_cascode_gate driver_diode_middle vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16  $ matches the diode
xdriver_bias driver_mirror_gate driver_cascode_gate vss sky130_fd_pr__res_high_po w=0.35 l=19.1  $ 20 kohm, 0.2 V at 10 uA
xdriver_out driver_out_middle driver_mirror_gate vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1 nf=10 ad=5.8 as=5.8 pd=45.8 ps=45.8  $ 10 fingers, 50 uA out
xdriver_out_cascode vbd driver_cascode_gate driver_out_middle vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1 nf=10 ad=5.8 as=5.8 pd=45.8 ps=45.8  $ 10 fingers

* Replicate the driver at 1/20
xreplica_driver vbd vbd driver_sense vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16  $ 1/20 of W=80 L=0.5, two 2 um fingers

* Decouple vbd
xvbd_decoupling vbd vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22  $ about 1 pF

.ends bias_generator
