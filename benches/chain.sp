DAESP whole chain from power-up
.include $ROOT/spice/daesp.spice
.include $ROOT/spice/driver_load.spice
.include $ROOT/spice/networks.spice
.include $ROOT/spice/baluns.spice
.include $ROOT/spice/wires.spice
.include $ROOT/spice/well_junctions.spice

* Timing
* The tone starts after the supply ramp has settled, and the common-mode
* kick follows once the tone has ramped down. The post script holds the
* same timing.
.param f0=2.44e9
.param tcycle={1/f0}
.param tone_start=1.3u
.param tone_stop={tone_start + 70*tcycle}
.param kick_start={tone_stop + 10n}
.param tstop={kick_start + 40n}
.csparam step_limit={tcycle/64}
.csparam stop_time={tstop}

* Supply and reference ramp from zero
Vdd vdd 0 pwl(0 0 1u {vdd})
Iref vdd iref pwl(0 0 1u 20u)
Rref vdd iref 10meg

* Range pin at its input-high level
Vrange rangesource 0 pwl(0 0 1u 1.2)
Rrange rangesource range 1k

* Tone of -25 dBm available, ramped in and out over 10 cycles
.param tone_peak={sqrt(0.4*pow(10, -25/10))}
Benvelope envelope 0 V = tone_peak*max(0, min(min(1, (time - tone_start)/(10*tcycle)), (tone_stop - time)/(10*tcycle)))
Bgenerator generator 0 V = v(envelope)*sin(2*3.14159265358979*f0*time)
Rsource generator rfin 50

* Amplifier with its off-core networks and 50 ohm load
Xinput rfin rfin_p rfin_n input_network
Xdut rfin_p rfin_n rfout_p rfout_n vdd 0 iref range daesp
Xfeed rfout_p rfout_n vdd output_feed
Xoutput rfout_p rfout_n rfout output_network
Rload rfout 0 50

* Common-mode kick of 2 mA for 1 ns into both drains
Ikickp 0 rfout_p pulse(0 2m {kick_start} 100p 100p 1n 1)
Ikickn 0 rfout_n pulse(0 2m {kick_start} 100p 100p 1n 1)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option interp
save v(envelope) v(rfout) v(rfout_p) v(rfout_n)
tran $&step_limit $&stop_time
wrdata chain.txt v(envelope) v(rfout) v(rfout_p) v(rfout_n)
.endc
.end
