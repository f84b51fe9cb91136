* DAESP power bench circuit

* Supply, reference and range pin
Vdd vdd 0 {vdd}
Iref vdd iref 20u
Rref vdd iref 10meg
Vrange rangesource 0 {range_volts}
Rrange rangesource range 1k

* Signal generator behind 50 ohm
Bgenerator generator 0 V = v(envelope)*sin(2*3.14159265358979*f0*time)
Rsource generator rfin 50

* Amplifier with its off-core networks
* The bench that includes this file ends rfout in its load.
Xinput rfin rfin_p rfin_n input_network
Xdut rfin_p rfin_n rfout_p rfout_n vdd 0 iref range daesp
Xfeed rfout_p rfout_n vdd output_feed
Xoutput rfout_p rfout_n rfout output_network
