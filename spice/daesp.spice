* DAESP top level

* The core brings out the bias generator's two replica sense ports, so that
* the quiescent bench reads each replica's current through a source of its
* own. The top level daesp repeats the core's lines with both ports on vss
* rather than instancing the core, so that every bench reaches the inner nets
* as xdut.vb1 and xdut.node1_p. Change both cells together.

.subckt daesp_core rfin_p rfin_n rfout_p rfout_n vdd vss iref range stack_sense driver_sense

* Differential driver and its tank
Xdriver rfin_p rfin_n drvp drvn vbd vdd vss driver
Xload drvp drvn vdd driver_load

* Four-stack power stage
Xstage drvp drvn rfout_p rfout_n vb1 vg2 vg3 vg4 vss
+ node1_p node2_p node3_p node1_n node2_n node3_n power_stage
Xwells node1_p node2_p node3_p rfout_p node1_n node2_n node3_n rfout_n vss well_junctions

* Bias
Xdivider vdd vg2 vg3 vg4 vss bias_divider
Xbias iref range vg2 vb1 vbd vdd vss stack_sense driver_sense bias_generator

* Estimated wiring
Xwires drvp drvn rfout_p rfout_n vb1 vbd vg2 vg3 vg4 vss wires
.ends

.subckt daesp rfin_p rfin_n rfout_p rfout_n vdd vss iref range

* Differential driver and its tank
Xdriver rfin_p rfin_n drvp drvn vbd vdd vss driver
Xload drvp drvn vdd driver_load

* Four-stack power stage
Xstage drvp drvn rfout_p rfout_n vb1 vg2 vg3 vg4 vss
+ node1_p node2_p node3_p node1_n node2_n node3_n power_stage
Xwells node1_p node2_p node3_p rfout_p node1_n node2_n node3_n rfout_n vss well_junctions

* Bias with both replica sources on vss
Xdivider vdd vg2 vg3 vg4 vss bias_divider
Xbias iref range vg2 vb1 vbd vdd vss vss vss bias_generator

* Estimated wiring
Xwires drvp drvn rfout_p rfout_n vb1 vbd vg2 vg3 vg4 vss wires
.ends
