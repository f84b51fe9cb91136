DAESP high-range tone into a mismatched load through the lattice baluns
.param range_volts=1.8
.param p_first=-30 p_coarse=2 n_coarse=0 p_fine=0 levels=2
.include $ROOT/spice/daesp.spice
.include $ROOT/spice/driver_load.spice
.include $ROOT/spice/networks.spice
.include $ROOT/spice/lattice.spice
.include $ROOT/spice/wires.spice
.include $ROOT/spice/well_junctions.spice
.include $ROOT/benches/mismatch_tone.spice

* Hold one tone
* As in the steady tone bench, level 0 lasts 100 cycles at -30 dBm and one
* level at tone_dbm is held for 600 cycles. Its last 50 cycles are measured and
* the post script compares them with the 50 before. tone_dbm comes from
* --at tone_dbm=DBM, and a run without it fails.
.param p_fine={tone_dbm - p_first} fine_cycles=600 measure_cycles=50

* The port ends in a test load of load_ohm and load_reactance at f0, from
* --at, which presents R + j2X and R + j3X at 2f0 and 3f0 when inductive and
* R + jX/2 and R + jX/3 when capacitive (mismatch_tone.spice).
.end
