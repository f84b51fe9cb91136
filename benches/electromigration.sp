DAESP power stage terminal currents at its own P1dB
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

* Save the sweep and every stack terminal
* daesp.electromigration puts a zero-volt source in series with the drain
* and the source of each stack device of its copy of the stage.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option interp
save v(envelope) v(window) v(rfout) v(vdd) i(Vdd)
+ i(v.xdut.xstage.vsense_m1p_drain) i(v.xdut.xstage.vsense_m1p_source)
+ i(v.xdut.xstage.vsense_m2p_drain) i(v.xdut.xstage.vsense_m2p_source)
+ i(v.xdut.xstage.vsense_m3p_drain) i(v.xdut.xstage.vsense_m3p_source)
+ i(v.xdut.xstage.vsense_m4p_drain) i(v.xdut.xstage.vsense_m4p_source)
+ i(v.xdut.xstage.vsense_m1n_drain) i(v.xdut.xstage.vsense_m1n_source)
+ i(v.xdut.xstage.vsense_m2n_drain) i(v.xdut.xstage.vsense_m2n_source)
+ i(v.xdut.xstage.vsense_m3n_drain) i(v.xdut.xstage.vsense_m3n_source)
+ i(v.xdut.xstage.vsense_m4n_drain) i(v.xdut.xstage.vsense_m4n_source)
tran $&step_limit $&stop_time
wrdata currents.txt v(envelope) v(window) v(rfout) v(vdd) i(Vdd)
+ i(v.xdut.xstage.vsense_m1p_drain) i(v.xdut.xstage.vsense_m1p_source)
+ i(v.xdut.xstage.vsense_m2p_drain) i(v.xdut.xstage.vsense_m2p_source)
+ i(v.xdut.xstage.vsense_m3p_drain) i(v.xdut.xstage.vsense_m3p_source)
+ i(v.xdut.xstage.vsense_m4p_drain) i(v.xdut.xstage.vsense_m4p_source)
+ i(v.xdut.xstage.vsense_m1n_drain) i(v.xdut.xstage.vsense_m1n_source)
+ i(v.xdut.xstage.vsense_m2n_drain) i(v.xdut.xstage.vsense_m2n_source)
+ i(v.xdut.xstage.vsense_m3n_drain) i(v.xdut.xstage.vsense_m3n_source)
+ i(v.xdut.xstage.vsense_m4n_drain) i(v.xdut.xstage.vsense_m4n_source)
.endc
.end
