DAESP high-range power sweep at a set carrier
.param range_volts=1.8
.param p_first=-30 p_coarse=2 n_coarse=8 p_fine=0.5 levels=45
.include $ROOT/spice/daesp.spice
.include $ROOT/spice/driver_load.spice
.include $ROOT/spice/networks.spice
.include $ROOT/spice/baluns.spice
.include $ROOT/spice/wires.spice
.include $ROOT/spice/well_junctions.spice
.include $ROOT/benches/power_sweep.spice

* Move the carrier
* ngspice keeps the last definition of a parameter and evaluates tcycle and
* tstop of the sweep schedule with it, so this line moves the generator and the
* whole schedule. frequency comes from --at frequency=HZ, and a run without it
* fails. Give a carrier whose 64th of a cycle has six significant digits, as
* scripts/frequency_sweep.py does, because tran takes the step as printed text.
* The off-core networks stay tuned at 2.44 GHz.
.param f0={frequency}
.csparam carrier_ghz={f0/1e9}

* Print the carrier
.control
echo "carrier_ghz = $&carrier_ghz"
.endc
.end
