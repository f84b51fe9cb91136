DAESP S-parameters in both ranges
.include $ROOT/spice/daesp.spice
.include $ROOT/spice/driver_load.spice
.include $ROOT/spice/networks.spice
.include $ROOT/spice/baluns.spice
.include $ROOT/spice/wires.spice
.include $ROOT/spice/well_junctions.spice

* Supply, reference and range pin
Vdd vdd 0 {vdd}
Iref vdd iref 20u
Rref vdd iref 10meg
Vrange rangesource 0 1.8
Rrange rangesource range 1k

* Two-port through the off-core networks
Vport1 rfin 0 dc 0 ac 1 portnum 1 z0 50
Xinput rfin rfin_p rfin_n input_network
Xamplifier rfin_p rfin_n rfout_p rfout_n vdd 0 iref range daesp
Xfeed rfout_p rfout_n vdd output_feed
Xoutput rfout_p rfout_n rfout output_network
Vport2 rfout 0 dc 0 ac 1 portnum 2 z0 50

* Four-port at the core
* Ports 3 and 4 sit on the driver inputs, which are AC-coupled inside the
* driver, and ports 5 and 6 on the stack drains behind fixture DC blocks.
Irefcore vdd irefcore 20u
Rrefcore vdd irefcore 10meg
Vport3 core_in_p 0 dc 0 ac 1 portnum 3 z0 50
Vport4 core_in_n 0 dc 0 ac 1 portnum 4 z0 50
Xcore core_in_p core_in_n core_out_p core_out_n vdd 0 irefcore range daesp
Xcorefeed core_out_p core_out_n vdd output_feed
Cblockp core_out_p port5 100p
Cblockn core_out_n port6 100p
Vport5 port5 0 dc 0 ac 1 portnum 5 z0 50
Vport6 port6 0 dc 0 ac 1 portnum 6 z0 50

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* High range
sp dec 40 1e8 1e10
wrdata wide_high.txt S_1_1 S_2_1 S_1_2 S_2_2 S_3_3 S_4_3 S_5_3 S_6_3 S_3_4 S_4_4 S_5_4 S_6_4 S_3_5 S_4_5 S_5_5 S_6_5 S_3_6 S_4_6 S_5_6 S_6_6
sp lin 17 2.40e9 2.48e9
wrdata band_high.txt S_1_1 S_2_1 S_1_2 S_2_2

* Low range
alter Vrange dc=0
sp dec 40 1e8 1e10
wrdata wide_low.txt S_1_1 S_2_1 S_1_2 S_2_2 S_3_3 S_4_3 S_5_3 S_6_3 S_3_4 S_4_4 S_5_4 S_6_4 S_3_5 S_4_5 S_5_5 S_6_5 S_3_6 S_4_6 S_5_6 S_6_6
sp lin 17 2.40e9 2.48e9
wrdata band_low.txt S_1_1 S_2_1 S_1_2 S_2_2
.endc
.end
