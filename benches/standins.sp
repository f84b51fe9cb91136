DAESP balance of the balanced stand-ins
.include $ROOT/spice/networks.spice
.include $ROOT/spice/baluns.spice
.include $ROOT/benches/standins.spice
.end
