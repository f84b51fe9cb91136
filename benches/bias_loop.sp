DAESP bias generator loop step in one range
.include $ROOT/build/extracted/power_stage_merged.spice
.include $ROOT/spice/well_junctions.spice
.include $ROOT/spice/bias_divider.spice
.include $ROOT/spice/networks.spice
.include $ROOT/spice/baluns.spice

* The row sets range_volts, 0 V for the low range and 1.8 V for the high one.

* Ramp the supply over 2 us
vsupply vdd 0 pwl(0 0 2u {vdd})

* Feed IREF from 10 Mohm, ramping with the supply
* The source steps 10 % up at 5 us and back at 7 us with 1 ns edges.
iref_source 0 iref pwl(0 0 2u 20u 5u 20u 5.001u 22u 7u 22u 7.001u 20u)
riref_source iref 0 10meg

* Hold RANGE through 1 kohm
vrange_source range_source 0 {range_volts}
rrange_source range_source range 1k

* Feed the divider from its own supply
vdivider_supply divider_supply 0 pwl(0 0 2u {vdd})
Xdivider divider_supply vg2 vg3 vg4 0 bias_divider

* Instance the bias generator
Xbias iref range vg2 vb1 vbd vdd 0 stack_sense driver_sense bias_generator

* Return both replica sources through sources of their own
vstack_sense stack_sense 0 0
vdriver_sense driver_sense 0 0

* Load vb1 with the extracted power stage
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
save v(vb1) i(vstack_sense) i(vdriver_sense) i(vstack)
echo "bias_loop: running 9 us of transient"
tran 0.5n 9u 0 0.5n
echo "bias_loop: transient done, measuring"

* Seed every result so that a failed measure shows
let missing = -1e30
let vb1_level = missing
let stack_replica = missing
let driver_replica = missing
let stack = missing

* Average the settled levels before the step
meas tran vb1_level avg v(vb1) from=4.5u to=5u > /dev/null
meas tran stack_replica avg i(vstack_sense) from=4.5u to=5u > /dev/null
meas tran driver_replica avg i(vdriver_sense) from=4.5u to=5u > /dev/null
meas tran stack avg i(vstack) from=4.5u to=5u > /dev/null
let failed = (vb1_level lt -1e29) + (stack_replica lt -1e29) + (driver_replica lt -1e29) + (stack lt -1e29)

* Keep vb1 for the step post script
wrdata step.txt v(vb1)

* Print the levels in their units
let stack_replica_ua = stack_replica * 1e6
let driver_replica_ua = driver_replica * 1e6
let stack_ma = -stack * 0.5e3
if failed gt 0
  echo "bias_loop: error, $&failed measures failed, no levels printed"
else
  echo "vb1_v = $&vb1_level"
  echo "stack_replica_ua = $&stack_replica_ua"
  echo "driver_replica_ua = $&driver_replica_ua"
  echo "stack_ma = $&stack_ma"
end
.endc

.end
