* DAESP power sweep body

.include $ROOT/benches/sweep_schedule.spice

* Supply, reference and range pin
Vdd vdd 0 {vdd}
Iref vdd iref 20u
Rref vdd iref 10meg
Vrange rangesource 0 {range_volts}
Rrange rangesource range 1k

* Signal generator behind 50 ohm
Bgenerator generator 0 V = v(envelope)*sin(2*3.14159265358979*f0*time)
Rsource generator rfin 50

* Amplifier with its off-core networks and 50 ohm load
Xinput rfin rfin_p rfin_n input_network
Xdut rfin_p rfin_n rfout_p rfout_n vdd 0 iref range daesp
Xfeed rfout_p rfout_n vdd output_feed
Xoutput rfout_p rfout_n rfout output_network
Rload rfout 0 50

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option interp
save v(envelope) v(window) v(rfout) v(vdd) i(Vdd) v(rfout_p) v(rfout_n)
+ v(xdut.node3_p) v(xdut.node2_p) v(xdut.node1_p)
+ v(xdut.node3_n) v(xdut.node2_n) v(xdut.node1_n)
tran $&step_limit $&stop_time
wrdata sweep.txt v(envelope) v(window) v(rfout) v(vdd) i(Vdd) v(rfout_p) v(rfout_n) v(xdut.node3_p) v(xdut.node2_p) v(xdut.node1_p) v(xdut.node3_n) v(xdut.node2_n) v(xdut.node1_n)
.endc
