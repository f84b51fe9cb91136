DAESP start-up from a fast and a slow supply ramp
.include $ROOT/spice/daesp.spice
.include $ROOT/spice/driver_load.spice
.include $ROOT/spice/networks.spice
.include $ROOT/spice/baluns.spice
.include $ROOT/spice/wires.spice
.include $ROOT/spice/well_junctions.spice

* Timing
* Each run holds its supply for 4 us after the ramp, and the post script
* takes the idle supply current from the last microsecond. The stop times
* in the control block follow the ramp.
.param ramp=100n

* Supply and reference ramp from zero together
Vdd vdd 0 pwl(0 0 {ramp} {vdd})
Iref vdd iref pwl(0 0 {ramp} 20u)
Rref vdd iref 10meg

* Range pin ramping to its input-high level
Vrange rangesource 0 pwl(0 0 {ramp} 1.2)
Rrange rangesource range 1k

* Amplifier idle into its networks and load
Rsource rfin 0 50
Xinput rfin rfin_p rfin_n input_network
Xdut rfin_p rfin_n rfout_p rfout_n vdd 0 iref range daesp
Xfeed rfout_p rfout_n vdd output_feed
Xoutput rfout_p rfout_n rfout output_network
Rload rfout 0 50

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Keep the supply, vb1 and every stack terminal
save i(Vdd) v(vdd) v(xdut.vb1)
save v(rfout_p) v(xdut.node3_p) v(xdut.node2_p) v(xdut.node1_p)
save v(rfout_n) v(xdut.node3_n) v(xdut.node2_n) v(xdut.node1_n)
save v(xdut.xstage.gate1_p) v(xdut.xstage.gate2_p) v(xdut.xstage.gate3_p) v(xdut.xstage.gate4_p)
save v(xdut.xstage.gate1_n) v(xdut.xstage.gate2_n) v(xdut.xstage.gate3_n) v(xdut.xstage.gate4_n)

* Ramp in 100 ns
echo "startup: running the 100 ns ramp"
tran 1n 4.1u 0 1n
wrdata startup_100ns.txt i(Vdd) v(vdd) v(xdut.vb1)
+ v(rfout_p) v(xdut.node3_p) v(xdut.node2_p) v(xdut.node1_p)
+ v(rfout_n) v(xdut.node3_n) v(xdut.node2_n) v(xdut.node1_n)
+ v(xdut.xstage.gate1_p) v(xdut.xstage.gate2_p) v(xdut.xstage.gate3_p) v(xdut.xstage.gate4_p)
+ v(xdut.xstage.gate1_n) v(xdut.xstage.gate2_n) v(xdut.xstage.gate3_n) v(xdut.xstage.gate4_n)

* Ramp in 1 us
alterparam ramp=1u
reset
echo "startup: running the 1 us ramp"
tran 1n 5u 0 1n
wrdata startup_1us.txt i(Vdd) v(vdd) v(xdut.vb1)
+ v(rfout_p) v(xdut.node3_p) v(xdut.node2_p) v(xdut.node1_p)
+ v(rfout_n) v(xdut.node3_n) v(xdut.node2_n) v(xdut.node1_n)
+ v(xdut.xstage.gate1_p) v(xdut.xstage.gate2_p) v(xdut.xstage.gate3_p) v(xdut.xstage.gate4_p)
+ v(xdut.xstage.gate1_n) v(xdut.xstage.gate2_n) v(xdut.xstage.gate3_n) v(xdut.xstage.gate4_n)
echo "startup: both ramps done"
.endc
.end
