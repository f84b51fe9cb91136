* DAESP stand-in balance bench body

* Hold the supply
Vdd vdd 0 {vdd}

* Drive the drains differentially
* Equal and opposite currents stand for the stack's outputs.
Idrain_p 0 drain_p dc 0 ac 0.5
Idrain_n 0 drain_n dc 0 ac 0.5 180
Xfeed drain_p drain_n vdd output_feed
Xoutput drain_p drain_n rfout output_network
Rload rfout 0 50

* Drive the drains in common mode
Icommon_p 0 common_p dc 0 ac 0.5
Icommon_n 0 common_n dc 0 ac 0.5
Xcommon_feed common_p common_n vdd output_feed
Xcommon_output common_p common_n common_rfout output_network
Rcommon_load common_rfout 0 50

* Drive the input balun from 50 ohm
* Each driver input is about 100 ohm, so each side ends in 100 ohm.
Vgenerator generator 0 dc 0 ac 1
Rsource generator rfin 50
Xinput rfin input_p input_n input_network
Rinput_p input_p 0 100
Rinput_n input_n 0 100

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac lin 3 2.44e9 4.88e9

* Split each node into real and imaginary parts
let drain_p_re = real(v(drain_p))
let drain_p_im = imag(v(drain_p))
let drain_n_re = real(v(drain_n))
let drain_n_im = imag(v(drain_n))
let common_p_re = real(v(common_p))
let common_p_im = imag(v(common_p))
let common_n_re = real(v(common_n))
let common_n_im = imag(v(common_n))
let input_p_re = real(v(input_p))
let input_p_im = imag(v(input_p))
let input_n_re = real(v(input_n))
let input_n_im = imag(v(input_n))
let hertz = real(frequency)
wrdata standins.txt hertz drain_p_re drain_p_im drain_n_re drain_n_im common_p_re common_p_im common_n_re common_n_im input_p_re input_p_im input_n_re input_n_im
.endc
