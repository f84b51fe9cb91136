DAESP bias generator step response
.include $ROOT/spice/networks.spice
.include $ROOT/spice/baluns.spice
.include $ROOT/spice/well_junctions.spice

* Ramp the supply over 2 us
vsupply vdd 0 pwl(0 0 2u {vdd})

* Feed IREF from 10 Mohm, ramping with the supply
* The source steps 10 % up and back in each range with 1 ns edges.
iref_source 0 iref pwl(0 0 2u 20u 5u 20u 5.001u 22u 7u 22u 7.001u 20u 13u 20u 13.001u 22u 15u 22u 15.001u 20u)
riref_source iref 0 10meg

* Drive RANGE through 1 kohm
* It sits at the 1.2 V input-high level from 9 us to 17 us.
vrange_source range_source 0 pwl(0 0 9u 0 9.002u 1.2 17u 1.2 17.002u 0)
rrange_source range_source range 1k

* Feed the divider from its own supply
* A separate supply keeps vsupply to the bias generator's own current.
vdivider_supply divider_supply 0 pwl(0 0 2u {vdd})
Xdivider divider_supply vg2 vg3 vg4 0 bias_divider

* Instance the bias generator
Xbias iref range vg2 vb1 vbd vdd 0 stack_sense driver_sense bias_generator

* Return both replica sources through sources of their own
vstack_sense stack_sense 0 0
vdriver_sense driver_sense 0 0

* Load vb1 with the power stage
* The stage's inputs sit on an AC ground, as behind the driver's tank, and
* its drains are fed from a supply of their own through the output feed.
vstack stack_supply 0 pwl(0 0 2u {vdd})
Xstage divider_supply divider_supply drain_p drain_n vb1 vg2 vg3 vg4 0
+ node1_p node2_p node3_p node1_n node2_n node3_n power_stage
Xwells node1_p node2_p node3_p drain_p node1_n node2_n node3_n drain_n 0 well_junctions
Xfeed drain_p drain_n stack_supply output_feed

* Tighten the tolerances
* One percent of a 10 % IREF step is under 0.1 mV on vb1, below the default error.
.options reltol=1e-5 abstol=1e-12 vntol=1e-7

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* Keep the probed nodes and the two replica currents
save v(vb1) v(vbd) v(iref) v(range) v(vg2) v(drain_p) i(vsupply) i(vstack)
save i(vstack_sense) i(vdriver_sense)
echo "bias_step: running 20 us of transient"
tran 0.5n 20u 0 0.5n
echo "bias_step: transient done, measuring"

* Seed every result so that a failed measure shows
* A transient that stops early leaves its last time short of 20 us.
let finished = time[length(time) - 1] ge 19.999u
let missing = -1e30
let vb1_low = missing
let vb1_high = missing
let vbd_low = missing
let vbd_high = missing
let stack_replica_low = missing
let stack_replica_high = missing
let driver_replica_low = missing
let driver_replica_high = missing
let supply_low = missing
let supply_high = missing
let stack_low = missing
let stack_high = missing
let iref_low = missing
let iref_high = missing

* Average the settled levels
meas tran vb1_low avg v(vb1) from=4.5u to=5u > /dev/null
meas tran vb1_high avg v(vb1) from=12.5u to=13u > /dev/null
meas tran vbd_low avg v(vbd) from=4.5u to=5u > /dev/null
meas tran vbd_high avg v(vbd) from=12.5u to=13u > /dev/null
meas tran stack_replica_low avg i(vstack_sense) from=4.5u to=5u > /dev/null
meas tran stack_replica_high avg i(vstack_sense) from=12.5u to=13u > /dev/null
meas tran driver_replica_low avg i(vdriver_sense) from=4.5u to=5u > /dev/null
meas tran driver_replica_high avg i(vdriver_sense) from=12.5u to=13u > /dev/null
meas tran supply_low avg i(vsupply) from=4.5u to=5u > /dev/null
meas tran supply_high avg i(vsupply) from=12.5u to=13u > /dev/null
meas tran stack_low avg i(vstack) from=4.5u to=5u > /dev/null
meas tran stack_high avg i(vstack) from=12.5u to=13u > /dev/null
meas tran iref_low avg v(iref) from=4.5u to=5u > /dev/null
meas tran iref_high avg v(iref) from=12.5u to=13u > /dev/null

* Check that every measure succeeded
let failed = (vb1_low lt -1e29) + (vb1_high lt -1e29) + (vbd_low lt -1e29) + (vbd_high lt -1e29)
let failed = failed + (stack_replica_low lt -1e29) + (stack_replica_high lt -1e29)
let failed = failed + (driver_replica_low lt -1e29) + (driver_replica_high lt -1e29)
let failed = failed + (supply_low lt -1e29) + (supply_high lt -1e29) + (iref_low lt -1e29) + (iref_high lt -1e29)
let failed = failed + (stack_low lt -1e29) + (stack_high lt -1e29)

* Keep vb1 for the step post script
wrdata step.txt v(vb1)

* Convert to the printed units
* The block's current adds IREF, less the part that the 10 Mohm source resistance keeps.
let block_low_ua = (-supply_low + 20u - iref_low / 10meg) * 1e6
let block_high_ua = (-supply_high + 20u - iref_high / 10meg) * 1e6
let stack_replica_low_ua = stack_replica_low * 1e6
let stack_replica_high_ua = stack_replica_high * 1e6
let driver_replica_low_ua = driver_replica_low * 1e6
let driver_replica_high_ua = driver_replica_high * 1e6
let stack_low_ma = -stack_low * 0.5e3
let stack_high_ma = -stack_high * 0.5e3

* Print the figures
if finished eq 0
  echo "bias_step: error, the transient stopped early, no figures printed"
else
  if failed gt 0
    echo "bias_step: error, $&failed measures failed, no figures printed"
  else
    echo "vb1_v_low = $&vb1_low"
    echo "vb1_v_high = $&vb1_high"
    echo "vbd_v_low = $&vbd_low"
    echo "vbd_v_high = $&vbd_high"
    echo "stack_replica_ua_low = $&stack_replica_low_ua"
    echo "stack_replica_ua_high = $&stack_replica_high_ua"
    echo "driver_replica_ua_low = $&driver_replica_low_ua"
    echo "driver_replica_ua_high = $&driver_replica_high_ua"
    echo "stack_ma_low = $&stack_low_ma"
    echo "stack_ma_high = $&stack_high_ma"
    echo "bias_ua_low = $&block_low_ua"
    echo "bias_ua_high = $&block_high_ua"
  end
end
.endc

.end
