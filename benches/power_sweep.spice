* DAESP power sweep body

* Sweep schedule
* Level 0 lasts 100 cycles and every later level 50. Each level ramps in
* over 2 cycles in dB and its last 10 cycles are measured by the post script,
* which holds the same schedule.
.param f0=2.44e9
.param tcycle={1/f0}
* The deck sets the levels (p_first, p_coarse, n_coarse, p_fine, levels).
.param tstop={(101+50*(levels-1))*tcycle}
.func level_dbm(k) {p_first + p_coarse*min(k, n_coarse) + p_fine*max(k - n_coarse, 0)}
.func level_index(u) {u < 100 ? 0 : min(floor((u - 100)/50) + 1, levels - 1)}
.func level_start(k) {k < 1 ? 0 : 100 + 50*(k - 1)}
.func amplitude(p) {sqrt(0.4*pow(10, p/10))}
.csparam step_limit={tcycle/64}
.csparam stop_time={tstop}

* Supply, reference and range pin
Vdd vdd 0 {vdd}
Iref vdd iref 20u
Rref vdd iref 10meg
Vrange rangesource 0 {range_volts}
Rrange rangesource range 1k

* Signal generator behind 50 ohm
Benvelope envelope 0 V = level_index(time/tcycle) < 1
+ ? amplitude(p_first)*min(time/(10*tcycle), 1)
+ : amplitude(level_dbm(level_index(time/tcycle) - 1)
+   + min((time/tcycle - level_start(level_index(time/tcycle)))/2, 1)
+   * (level_dbm(level_index(time/tcycle)) - level_dbm(level_index(time/tcycle) - 1)))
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
save v(envelope) v(rfout) v(vdd) i(Vdd) v(rfout_p) v(rfout_n)
+ v(xdut.node3_p) v(xdut.node2_p) v(xdut.node1_p)
+ v(xdut.node3_n) v(xdut.node2_n) v(xdut.node1_n)
tran $&step_limit $&stop_time
wrdata sweep.txt v(envelope) v(rfout) v(vdd) i(Vdd) v(rfout_p) v(rfout_n) v(xdut.node3_p) v(xdut.node2_p) v(xdut.node1_p) v(xdut.node3_n) v(xdut.node2_n) v(xdut.node1_n)
.endc
