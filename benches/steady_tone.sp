DAESP high-range steady tone
.param range_volts=1.8
.param p_first=-30 p_coarse=2 n_coarse=0 p_fine=0 levels=2
.include $ROOT/spice/daesp.spice
.include $ROOT/spice/driver_load.spice
.include $ROOT/spice/networks.spice
.include $ROOT/spice/baluns.spice
.include $ROOT/spice/wires.spice
.include $ROOT/spice/well_junctions.spice
.include $ROOT/benches/power_sweep.spice

* Hold one tone
* ngspice keeps the last definition of a parameter, so these lines turn the
* sweep into level 0 at -30 dBm and one level at tone_dbm, held for 600
* cycles with its last 10 measured. tone_dbm comes from --at tone_dbm=DBM, and
* a run without it fails.
.param p_fine={tone_dbm - p_first} fine_cycles=600 measure_cycles=10
.end
