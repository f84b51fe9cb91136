* DAESP mismatched load tone body

.include $ROOT/benches/sweep_schedule.spice
.include $ROOT/benches/power_circuit.spice

* Signal generator
Bgenerator generator 0 V = v(envelope)*sin(2*3.14159265358979*f0*time)

* Test load
* This is a test load at the 50 ohm port, as a load-pull tuner would present,
* not a stand-in for a board part, so its elements are ideal. It is load_ohm in
* series with an inductor or capacitor of reactance load_reactance at 2.44 GHz,
* both from --at, and a run without them fails. An inductive load R + jX
* presents R + j2X at 2f0 and R + j3X at 3f0, a capacitive one R + jX/2 and
* R + jX/3, and a load with no reactance is R at every harmonic.
.param load_omega={2*3.14159265358979*2.44e9}
.csparam probe_frequency={f0}
.subckt test_load port
Rload port series {load_ohm}

* Realize the reactance
* ngspice's .if loses the kit's parameters here, so both elements stay and the
* one not wanted is 1 fH or 1 uF, each under 0.0001 ohm up to 3f0.
Lload series between {load_reactance > 0 ? load_reactance/load_omega : 1e-15}
Cload between 0 {load_reactance < 0 ? -1/(load_omega*load_reactance) : 1e-6}

* Hold the port's DC
* The lattice's capacitive arms and a series capacitor would leave the port
* floating. The bleed moves the load at f0 by at most 0.01 %, and the post
* script reads the load from its AC copy anyway.
Rbleed port 0 1meg
.ends

* Load the port with the test load
Xload rfout test_load

* Impedance probes
* Copies of the feed, the output network and the load, each driven by 1 A of
* AC current and carrying nothing in the tone. The first gives the
* differential impedance that the drains see through the test load, the
* second the same through 50 ohm, and the third the test load alone.
Iprobe probe_n probe_p dc 0 ac 1
Xprobe_feed probe_p probe_n 0 output_feed
Xprobe_output probe_p probe_n probe_rfout output_network
Xprobe_load probe_rfout test_load
Imatched matched_n matched_p dc 0 ac 1
Xmatched_feed matched_p matched_n 0 output_feed
Xmatched_output matched_p matched_n matched_rfout output_network
Rmatched_load matched_rfout 0 50
Iload 0 load_port dc 0 ac 1
Xload_alone load_port test_load

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option interp

* Read the impedances at f0
* This runs first so that a tone that fails still leaves them.
ac lin 1 $&probe_frequency $&probe_frequency
let drain_re = real(v(probe_p) - v(probe_n))
let drain_im = imag(v(probe_p) - v(probe_n))
let matched_re = real(v(matched_p) - v(matched_n))
let matched_im = imag(v(matched_p) - v(matched_n))
let load_re = real(v(load_port))
let load_im = imag(v(load_port))
let hertz = real(frequency)
wrdata impedance.txt hertz drain_re drain_im matched_re matched_im load_re load_im

* Hold the tone
save v(envelope) v(window) v(rfout) v(vdd) i(Vdd) v(rfout_p) v(rfout_n)
+ v(xdut.node3_p) v(xdut.node2_p) v(xdut.node1_p)
+ v(xdut.node3_n) v(xdut.node2_n) v(xdut.node1_n)
tran $&step_limit $&stop_time
wrdata sweep.txt v(envelope) v(window) v(rfout) v(vdd) i(Vdd) v(rfout_p) v(rfout_n) v(xdut.node3_p) v(xdut.node2_p) v(xdut.node1_p) v(xdut.node3_n) v(xdut.node2_n) v(xdut.node1_n)
.endc
