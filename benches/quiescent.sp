DAESP quiescent current from power-up
.include $ROOT/spice/daesp.spice
.include $ROOT/spice/driver_load.spice
.include $ROOT/spice/networks.spice
.include $ROOT/spice/baluns.spice
.include $ROOT/spice/wires.spice
.include $ROOT/spice/well_junctions.spice

* Supply ramp, then steps to 3.0 V and 3.6 V
Vdd vdd 0 pwl(0 0 1u {vdd} 3u {vdd} 3.1u 3.0 3.5u 3.0 3.6u 3.6 4u 3.6)

* Reference current ramping with the supply
Iref vdd iref pwl(0 0 1u 20u)
Rref vdd iref 10meg

* Range pin low, then high at 2 us
Vrange rangesource 0 pwl(0 0 2u 0 2.002u 1.8)
Rrange rangesource range 1k

* Amplifier idle into its networks and load
Rsource rfin 0 50
Xinput rfin rfin_p rfin_n input_network
Xdut rfin_p rfin_n rfout_p rfout_n vdd 0 iref range stack_sense driver_sense daesp_core
Vstack vdd feed 0
Xfeed rfout_p rfout_n feed output_feed
Xoutput rfout_p rfout_n rfout output_network
Rload rfout 0 50

* Return both replica sources through sources of their own
Vstack_sense stack_sense 0 0
Vdriver_sense driver_sense 0 0

.control
set num_threads=1
save i(Vdd) i(Vstack) i(Vstack_sense)
tran 1n 4u

* Average the supply over the last 200 ns of each state
let failed = 0
meas tran idle_low_a avg i(Vdd) from=1.8u to=2.0u
meas tran idle_high_a avg i(Vdd) from=2.8u to=3.0u
meas tran stack_low_a avg i(Vstack) from=1.8u to=2.0u
meas tran stack_high_a avg i(Vstack) from=2.8u to=3.0u
meas tran stack_3v0_a avg i(Vstack) from=3.3u to=3.5u
meas tran stack_3v6_a avg i(Vstack) from=3.8u to=4.0u
meas tran replica_low_a avg i(Vstack_sense) from=1.8u to=2.0u
meas tran replica_high_a avg i(Vstack_sense) from=2.8u to=3.0u
meas tran replica_3v0_a avg i(Vstack_sense) from=3.3u to=3.5u
meas tran replica_3v6_a avg i(Vstack_sense) from=3.8u to=4.0u
if length(idle_low_a) < 1 or length(idle_high_a) < 1
  let failed = 1
end
if length(stack_3v0_a) < 1 or length(stack_3v6_a) < 1
  let failed = 1
end
if length(stack_low_a) < 1 or length(stack_high_a) < 1
  let failed = 1
end
if length(replica_low_a) < 1 or length(replica_high_a) < 1
  let failed = 1
end
if length(replica_3v0_a) < 1 or length(replica_3v6_a) < 1
  let failed = 1
end
if failed
  echo "quiescent: a measure failed"
  quit 1
end
let idle_low_ma = -1e3*idle_low_a
let idle_high_ma = -1e3*idle_high_a
let stack_3v0_ma = 1e3*stack_3v0_a
let stack_3v6_ma = 1e3*stack_3v6_a
echo "idle_low_ma = $&idle_low_ma"
echo "idle_high_ma = $&idle_high_ma"
echo "stack_3v0_ma = $&stack_3v0_ma"
echo "stack_3v6_ma = $&stack_3v6_ma"

* Compare the stack with 32 times the M1 replica
* The replica is four of M1's 128 fingers, so both sides together carry 32
* replica widths, in each range at the corner supply and in the high range at
* 3.0 V and 3.6 V.
let ratio_low = stack_low_a/(32*replica_low_a)
let ratio_high = stack_high_a/(32*replica_high_a)
let ratio_3v0 = stack_3v0_a/(32*replica_3v0_a)
let ratio_3v6 = stack_3v6_a/(32*replica_3v6_a)
echo "stack_replica_ratio_low = $&ratio_low"
echo "stack_replica_ratio_high = $&ratio_high"
echo "stack_replica_ratio_3v0 = $&ratio_3v0"
echo "stack_replica_ratio_3v6 = $&ratio_3v6"
.endc
.end
