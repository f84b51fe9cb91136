DAESP low-range power sweep
.param range_volts=0
.param p_first=-30 p_coarse=2 n_coarse=8 p_fine=0.5 levels=49
.include $ROOT/spice/daesp.spice
.include $ROOT/spice/driver_load.spice
.include $ROOT/spice/networks.spice
.include $ROOT/spice/baluns.spice
.include $ROOT/spice/wires.spice
.include $ROOT/spice/well_junctions.spice
.include $ROOT/benches/power_sweep.spice
.end
