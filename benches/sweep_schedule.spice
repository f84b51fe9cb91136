* DAESP power sweep schedule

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

* Envelope of the generator
Benvelope envelope 0 V = level_index(time/tcycle) < 1
+ ? amplitude(p_first)*min(time/(10*tcycle), 1)
+ : amplitude(level_dbm(level_index(time/tcycle) - 1)
+   + min((time/tcycle - level_start(level_index(time/tcycle)))/2, 1)
+   * (level_dbm(level_index(time/tcycle)) - level_dbm(level_index(time/tcycle) - 1)))
