* DAESP power bench circuit

* The power sweep, the two-tone deck and the load mismatch deck share this
* circuit. Each deck puts its generator's open-circuit voltage on node
* generator and ends rfout in its own load.

* Supply, reference and range pin
Vdd vdd 0 {vdd}
Iref vdd iref 20u
Rref vdd iref 10meg
Vrange rangesource 0 {range_volts}
Rrange rangesource range 1k

* Source resistance of the generator
Rsource generator rfin 50

* Amplifier with its off-core networks
Xinput rfin rfin_p rfin_n input_network
Xdut rfin_p rfin_n rfout_p rfout_n vdd 0 iref range daesp
Xfeed rfout_p rfout_n vdd output_feed
Xoutput rfout_p rfout_n rfout output_network
