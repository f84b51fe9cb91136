* DAESP power sweep schedule

* Sweep schedule
* Level 0 lasts first_cycles. Levels 1 to n_coarse step by p_coarse and last
* coarse_cycles each, later levels step by p_fine and last fine_cycles each.
* Each later level ramps in over 2 cycles in dB. v(window) is 1 over the last
* measure_cycles of every level, and the post scripts take their windows from
* it, so this file is the only place that holds the timing.
* The coarse levels settle in fewer cycles than the fine ones because they lie
* far below compression, where the bias nodes hardly move with drive.
.param f0=2.44e9
.param tcycle={1/f0}
.param first_cycles=100 coarse_cycles=24 fine_cycles=36 measure_cycles=4
* The deck sets the levels (p_first, p_coarse, n_coarse, p_fine, levels).
.func level_dbm(k) {p_first + p_coarse*min(k, n_coarse) + p_fine*max(k - n_coarse, 0)}
.func level_start(k) {k < 1 ? 0 : first_cycles + coarse_cycles*min(k - 1, n_coarse)
+ + fine_cycles*max(k - 1 - n_coarse, 0)}
.func level_index(u) {min(u < first_cycles ? 0
+ : u < first_cycles + coarse_cycles*n_coarse ? floor((u - first_cycles)/coarse_cycles) + 1
+ : floor((u - first_cycles - coarse_cycles*n_coarse)/fine_cycles) + n_coarse + 1, levels - 1)}
.func amplitude(p) {sqrt(0.4*pow(10, p/10))}
.param tstop={(level_start(levels) + 1)*tcycle}
.csparam step_limit={tcycle/64}
.csparam stop_time={tstop}

* Envelope of the generator
Benvelope envelope 0 V = level_index(time/tcycle) < 1
+ ? amplitude(p_first)*min(time/(10*tcycle), 1)
+ : amplitude(level_dbm(level_index(time/tcycle) - 1)
+   + min((time/tcycle - level_start(level_index(time/tcycle)))/2, 1)
+   * (level_dbm(level_index(time/tcycle)) - level_dbm(level_index(time/tcycle) - 1)))

* Measured windows
Bwindow window 0 V = ((time/tcycle < level_start(level_index(time/tcycle) + 1))
+ && (time/tcycle >= level_start(level_index(time/tcycle) + 1) - measure_cycles)) ? 1 : 0
