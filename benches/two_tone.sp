DAESP high-range two-tone
.param range_volts=1.8
.include $ROOT/spice/daesp.spice
.include $ROOT/spice/driver_load.spice
.include $ROOT/spice/networks.spice
.include $ROOT/spice/baluns.spice
.include $ROOT/spice/wires.spice
.include $ROOT/spice/well_junctions.spice

* Two-tone schedule
* The tones sit spacing apart about f0, so the envelope repeats every beat,
* 200 ns or 488 carrier cycles. Each tone gives tone_dbm of available power
* from 50 ohm. tone_dbm comes from --at tone_dbm=DBM, and a run without it
* fails. Both tones ramp in over ramp_cycles, the chain settles for
* settle_beats, and the next saved_beats make the post script's two windows.
* In 16-beat runs at tt and ff_cold_low on the stage of revision 51fd1ad,
* IMD3 over two beats moved by at most 0.0002 dB from the window starting at
* beat 2 on, and the bias nodes by at most 0.013 mV, so 2 beats settle it.
* Each run's drift between its two windows checks it again.
* A tone holds a half-integer count of cycles in one beat, so the post script
* takes its spectra over pairs of beats, where every tone and product falls on
* a whole bin. The 6.4 ps step divides a beat exactly and prints exactly.
* tran writes its first point one step after its start time, and a start time
* one step before a beat prints with six digits and falls off the grid, so the
* record starts a whole beat early and the post script reads whole beats back
* from its end.
.param f0=2.44e9 spacing=5e6
.param tone_low={f0 - spacing/2} tone_high={f0 + spacing/2}
.param beat={1/spacing} time_step=6.4e-12
.param ramp_cycles=50 settle_beats=2 saved_beats=4
.param tone_level={tone_dbm}
.param tone_peak={sqrt(0.4*pow(10, tone_level/10))}
.csparam step_time={time_step}
.csparam stop_time={(settle_beats + saved_beats)*beat}
.csparam start_time={(settle_beats - 1)*beat}

* Two tones in series
Bramp ramp 0 V = min(time*f0/ramp_cycles, 1)
Blow generator middle V = tone_peak*v(ramp)*sin(2*3.14159265358979*tone_low*time)
Bhigh middle 0 V = tone_peak*v(ramp)*sin(2*3.14159265358979*tone_high*time)

* Chain behind the generator's 50 ohm
.include $ROOT/benches/power_circuit.spice

* Load the port with 50 ohm
Rload rfout 0 50

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option interp
save v(generator) v(rfout) v(xdut.vb1) v(xdut.vbd) v(xdut.vg2) v(xdut.vg3)
tran $&step_time $&stop_time $&start_time
wrdata two_tone.txt v(generator) v(rfout) v(xdut.vb1) v(xdut.vbd) v(xdut.vg2) v(xdut.vg3)
.endc
.end
