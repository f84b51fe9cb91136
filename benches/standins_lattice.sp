DAESP balance of the lattice stand-ins
.include $ROOT/spice/networks.spice
.include $ROOT/spice/lattice.spice
.include $ROOT/benches/standins.spice
.end
