DAESP power stage block for the model
.param p_first=-12 p_coarse=2 n_coarse=10 p_fine=0.5 levels=59
.include $ROOT/spice/driver_load.spice
.include $ROOT/spice/networks.spice
.include $ROOT/spice/baluns.spice
.include $ROOT/spice/wires.spice
.include $ROOT/spice/well_junctions.spice
.include $ROOT/benches/sweep_schedule.spice

* Supplies
* The stage's feed draws from vdd, which the model counts. The bias blocks
* and the driver's tank sit on their own source, which it does not.
Vdd vdd 0 {vdd}
Vrest rest 0 {vdd}
Iref rest iref 20u
Rref rest iref 10meg
Vrange rangesource 0 1.8
Rrange rangesource range 1k

* Drive like the driver does
* Each side is fed through the driver's output resistance, about 3.3 kohm,
* into the real driver tank with the extracted driver's drain capacitance of
* about 0.13 pF. The generator rides on the supply as the driver's drains do.
Bgenerator_p generator_p 0 V = v(rest) + 0.5*v(envelope)*sin(2*3.14159265358979*f0*time)
Bgenerator_n generator_n 0 V = v(rest) - 0.5*v(envelope)*sin(2*3.14159265358979*f0*time)
Rsource_p generator_p drvp 3.3k
Rsource_n generator_n drvn 3.3k
Cdriver_p drvp 0 0.13p
Cdriver_n drvn 0 0.13p
Xtank drvp drvn rest driver_load

* Bias
Xdivider rest vg2 vg3 vg4 0 bias_divider
Xbias iref range vg2 vb1 vbd rest 0 0 0 bias_generator

* Stage into the output network and 50 ohm
Xstage drvp drvn rfout_p rfout_n vb1 vg2 vg3 vg4 0
+ node1_p node2_p node3_p node1_n node2_n node3_n power_stage
Xwells node1_p node2_p node3_p rfout_p node1_n node2_n node3_n rfout_n 0 well_junctions
Xwires drvp drvn rfout_p rfout_n vb1 vbd vg2 vg3 vg4 0 wires
Xfeed rfout_p rfout_n vdd output_feed
Xoutput rfout_p rfout_n rfout output_network
Rload rfout 0 50

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option interp
save v(envelope) v(window) v(drvp) v(drvn) v(rfout) v(vdd) i(Vdd)
tran $&step_limit $&stop_time
wrdata stage.txt v(envelope) v(window) v(drvp) v(drvn) v(rfout) v(vdd) i(Vdd)
.endc
.end
