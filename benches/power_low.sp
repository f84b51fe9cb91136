DAESP low-range power sweep
.param range_volts=0
.include $ROOT/spice/daesp.spice
.include $ROOT/spice/driver_load.spice
.include $ROOT/spice/networks.spice
.include $ROOT/spice/wires.spice
.include $ROOT/benches/power_sweep.spice
.end
