* DAESP stage bench circuit

* Stage with its well junctions
* The wrapper keeps the inner stack nodes at the names that the post script reads.
.subckt stage_with_wells inp inn outp outn vb1 vg2 vg3 vg4 vss
Xstage inp inn outp outn vb1 vg2 vg3 vg4 vss
+ node1_p node2_p node3_p node1_n node2_n node3_n power_stage
Xwells node1_p node2_p node3_p outp node1_n node2_n node3_n outn vss well_junctions
.ends

* Supply, reference and range pin
Vdd vdd 0 {vdd}
Iref vdd iref 20u
Rref vdd iref 10meg
Vrange rangesource 0 1.8
Rrange rangesource range 1k

* Drive like the driver does
* Each side is fed through the driver's output resistance, about 3.3 kohm
* (its 9.3 kohm shunt beside the device's own 5.2 kohm at tt), into the real
* driver tank with the extracted driver's drain capacitance of about 0.13 pF.
* The generator rides on VDD as the driver's drains do, and v(envelope) is its
* differential open-circuit peak, so the source resistance is 6.6 kohm.
Bgenerator_p generator_p 0 V = v(vdd) + 0.5*v(envelope)*sin(2*3.14159265358979*f0*time)
Bgenerator_n generator_n 0 V = v(vdd) - 0.5*v(envelope)*sin(2*3.14159265358979*f0*time)
Rsource_p generator_p drive_p 3.3k
Rsource_n generator_n drive_n 3.3k
Cdriver_p drive_p 0 0.13p
Cdriver_n drive_n 0 0.13p
Xtank drive_p drive_n vdd driver_load

* Bias from the project's own blocks
Xdivider vdd vg2 vg3 vg4 0 bias_divider
Xbias iref range vg2 vb1 vbd vdd 0 0 0 bias_generator

* Stage into the output network and 50 ohm
Xdut drive_p drive_n rfout_p rfout_n vb1 vg2 vg3 vg4 0 stage_with_wells
Xwires drive_p drive_n rfout_p rfout_n vb1 vbd vg2 vg3 vg4 0 wires
Xfeed rfout_p rfout_n vdd output_feed
Xoutput rfout_p rfout_n rfout output_network
Rload rfout 0 50
