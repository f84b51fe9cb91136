DAESP power stage alone at its own P1dB
.param p_first=0 p_coarse=2 n_coarse=8 p_fine=0.5 levels=37
.include $ROOT/spice/bias_divider.spice
.include $ROOT/spice/bias_generator.spice
.include $ROOT/spice/driver_load.spice
.include $ROOT/spice/networks.spice
.include $ROOT/spice/baluns.spice
.include $ROOT/spice/wires.spice
.include $ROOT/spice/well_junctions.spice
.include $ROOT/benches/sweep_schedule.spice

.include $ROOT/benches/stage_circuit.spice

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option interp
save v(envelope) v(window) v(rfout) v(vdd) i(Vdd) v(rfout_p) v(rfout_n)
+ v(xdut.node3_p) v(xdut.node2_p) v(xdut.node1_p)
+ v(xdut.node3_n) v(xdut.node2_n) v(xdut.node1_n)
tran $&step_limit $&stop_time
wrdata sweep.txt v(envelope) v(window) v(rfout) v(vdd) i(Vdd) v(rfout_p) v(rfout_n) v(xdut.node3_p) v(xdut.node2_p) v(xdut.node1_p) v(xdut.node3_n) v(xdut.node2_n) v(xdut.node1_n)
.endc
.end
