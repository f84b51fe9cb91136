DAESP power stage alone at its own P1dB
.param p_first=0 p_coarse=2 n_coarse=8 p_fine=0.5 levels=37
.include $ROOT/spice/bias_divider.spice
.include $ROOT/spice/bias_generator.spice
.include $ROOT/spice/driver_load.spice
.include $ROOT/spice/networks.spice
.include $ROOT/spice/wires.spice
.include $ROOT/spice/well_junctions.spice
.include $ROOT/benches/sweep_schedule.spice

* Stage with its well junctions
* The wrapper keeps the inner stack nodes at the names that the post script reads.
.subckt stage_with_wells inp inn outp outn vb1 vg2 vg3 vg4 vss
Xstage inp inn outp outn vb1 vg2 vg3 vg4 vss
+ node1_p node2_p node3_p node1_n node2_n node3_n power_stage
Xwells node1_p node2_p node3_p outp node1_n node2_n node3_n outn vss well_junctions
.ends

* Supply, reference and range pin
Vdd vdd 0 {vdd}
Iref vdd iref 20u
Rref vdd iref 10meg
Vrange rangesource 0 1.8
Rrange rangesource range 1k

* Drive like the driver does
* Each side is fed through the driver's output resistance, about 2.5 kohm
* (its 5.0 kohm shunt beside the device's own 5.2 kohm at tt), into the real
* driver tank with the driver's own drain capacitance of about 0.1 pF. The
* generator rides on VDD as the driver's drains do, and v(envelope) is its
* differential open-circuit peak, so the source resistance is 5 kohm.
Bgenerator_p generator_p 0 V = v(vdd) + 0.5*v(envelope)*sin(2*3.14159265358979*f0*time)
Bgenerator_n generator_n 0 V = v(vdd) - 0.5*v(envelope)*sin(2*3.14159265358979*f0*time)
Rsource_p generator_p drive_p 2.5k
Rsource_n generator_n drive_n 2.5k
Cdriver_p drive_p 0 0.1p
Cdriver_n drive_n 0 0.1p
Xtank drive_p drive_n vdd driver_load

* Bias from the project's own blocks
Xdivider vdd vg2 vg3 vg4 0 bias_divider
Xbias iref range vg2 vb1 vbd vdd 0 0 0 bias_generator

* Stage into the output network and 50 ohm
Xdut drive_p drive_n rfout_p rfout_n vb1 vg2 vg3 vg4 0 stage_with_wells
Xwires drive_p drive_n rfout_p rfout_n vb1 vbd vg2 vg3 vg4 0 wires
Xfeed rfout_p rfout_n vdd output_feed
Xoutput rfout_p rfout_n rfout output_network
Rload rfout 0 50

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option interp
save v(envelope) v(rfout) v(vdd) i(Vdd) v(rfout_p) v(rfout_n)
+ v(xdut.node3_p) v(xdut.node2_p) v(xdut.node1_p)
+ v(xdut.node3_n) v(xdut.node2_n) v(xdut.node1_n)
tran $&step_limit $&stop_time
wrdata sweep.txt v(envelope) v(rfout) v(vdd) i(Vdd) v(rfout_p) v(rfout_n) v(xdut.node3_p) v(xdut.node2_p) v(xdut.node1_p) v(xdut.node3_n) v(xdut.node2_n) v(xdut.node1_n)
.endc
.end
