DAESP driver block for the model
.param range_volts=1.8
.param p_first=-30 p_coarse=2 n_coarse=8 p_fine=0.5 levels=53
.include $ROOT/spice/driver_load.spice
.include $ROOT/spice/networks.spice
.include $ROOT/spice/baluns.spice
.include $ROOT/spice/wires.spice
.include $ROOT/spice/well_junctions.spice
.include $ROOT/benches/sweep_schedule.spice

* Supplies
* The driver, its tank and the bias blocks draw from vdd, which the model
* counts. The stage's drains sit on their own source, which it does not.
Vdd vdd 0 {vdd}
Vstack stack 0 {vdd}
Iref vdd iref 20u
Rref vdd iref 10meg
Vrange rangesource 0 {range_volts}
Rrange rangesource range 1k

* Signal generator behind 50 ohm
Bgenerator generator 0 V = v(envelope)*sin(2*3.14159265358979*f0*time)
Rsource generator rfin 50

* Driver with its tank and networks
Xinput rfin rfin_p rfin_n input_network
Xdriver rfin_p rfin_n drvp drvn vbd vdd 0 driver
Xload drvp drvn vdd driver_load
Xwires drvp drvn stack_p stack_n vb1 vbd vg2 vg3 vg4 0 wires

* Bias
Xdivider vdd vg2 vg3 vg4 0 bias_divider
Xbias iref range vg2 vb1 vbd vdd 0 0 0 bias_generator

* Load with the stage as it runs in the chain
* The stage's drains are fed from their own supply through the output feed
* into the output network and 50 ohm, so the stage's input sees its real
* drain swing while the driver's supply counts the driver alone.
Xstage drvp drvn stack_p stack_n vb1 vg2 vg3 vg4 0
+ node1_p node2_p node3_p node1_n node2_n node3_n power_stage
Xwells node1_p node2_p node3_p stack_p node1_n node2_n node3_n stack_n 0 well_junctions
Xfeed stack_p stack_n stack output_feed
Xoutput stack_p stack_n rfout output_network
Rload rfout 0 50

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option interp
save v(envelope) v(window) v(drvp) v(drvn) v(vdd) i(Vdd)
tran $&step_limit $&stop_time
wrdata driver.txt v(envelope) v(window) v(drvp) v(drvn) v(vdd) i(Vdd)
.endc
.end
