DAESP driver stability at the high-range bias
.include $ROOT/spice/driver_load.spice
.include $ROOT/spice/wires.spice
.include $ROOT/spice/well_junctions.spice
.include $ROOT/spice/bias_divider.spice
.include $ROOT/spice/bias_generator.spice
.include $ROOT/build/extracted/power_stage_merged.spice

* Supplies, reference and range pin
* The stage's drains sit on their own source, as in the model's driver block.
Vdd vdd 0 {vdd}
Vstack stack 0 {vdd}
Iref vdd iref 20u
Rref vdd iref 10meg
Vrange rangesource 0 1.8
Rrange rangesource range 1k

* Drive the inputs from 100 ohm ports
* The driver's inputs are AC-coupled inside the driver, so the ports need no DC block.
Vport1 in_p 0 dc 0 ac 1 portnum 1 z0 100
Vport2 in_n 0 dc 0 ac 1 portnum 2 z0 100
Xdriver in_p in_n drvp drvn vbd vdd 0 driver

* Load with the tank, the wires and the stage's input
Xload drvp drvn vdd driver_load
Xwires drvp drvn stack_p stack_n vb1 vbd vg2 vg3 vg4 0 wires
Xstage drvp drvn stack_p stack_n vb1 vg2 vg3 vg4 0
+ node1_p node2_p node3_p node1_n node2_n node3_n power_stage
Xwells node1_p node2_p node3_p stack_p node1_n node2_n node3_n stack_n 0 well_junctions
Rstack_p stack stack_p 0.1
Rstack_n stack stack_n 0.1

* Bias
Xdivider vdd vg2 vg3 vg4 0 bias_divider
Xbias iref range vg2 vb1 vbd vdd 0 0 0 bias_generator

* Read the drains behind fixture DC blocks
Cblock_p drvp port3 100p
Cblock_n drvn port4 100p
Vport3 port3 0 dc 0 ac 1 portnum 3 z0 50
Vport4 port4 0 dc 0 ac 1 portnum 4 z0 50

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Sweep the stability span
sp dec 40 1e8 1e10
wrdata driver_sparams.txt S_1_1 S_2_1 S_3_1 S_4_1 S_1_2 S_2_2 S_3_2 S_4_2 S_1_3 S_2_3 S_3_3 S_4_3 S_1_4 S_2_4 S_3_4 S_4_4

* Sweep the band for the reverse isolation
sp lin 17 2.40e9 2.48e9
wrdata driver_band.txt S_1_1 S_2_1 S_3_1 S_4_1 S_1_2 S_2_2 S_3_2 S_4_2 S_1_3 S_2_3 S_3_3 S_4_3 S_1_4 S_2_4 S_3_4 S_4_4
.endc
.end
