* DAESP off-core networks

* These networks stand for the board-level input and output networks outside
* the drawn core. The kit has no inductor model, so every element is an ideal
* L or C with a series resistance that sets Q = 10 at 2.44 GHz.

* Q = 10 element with series loss
.subckt lossy_inductor a b inductance=1n
L1 a mid {inductance}
R1 mid b {2*3.14159265*2.44e9*inductance/10}
.ends

.subckt lossy_capacitor a b capacitance=1p
C1 a mid {capacitance}
R1 mid b {1/(2*3.14159265*2.44e9*capacitance*10)}
.ends

* Input balun and match
* Lattice balun from 50 ohm to the driver's differential input resistance,
* with reactance sqrt(50 * rin) at 2.44 GHz in each arm.
.subckt input_network rfin inp inn rin=200
.param reactance={sqrt(50*rin)}
.param omega={2*3.14159265*2.44e9}
Xlp rfin inp lossy_inductor inductance={reactance/omega}
Xcn rfin inn lossy_capacitor capacitance={1/(omega*reactance)}
Xcp inp 0 lossy_capacitor capacitance={1/(omega*reactance)}
Xln inn 0 lossy_inductor inductance={reactance/omega}
.ends

* Supply feed at the drains
* Each choke resonates the drain node at 2.44 GHz together with the shunt
* capacitor, which also gives the common mode a lower impedance at 4.88 GHz.
* The centre tap is decoupled on the board.
.subckt output_feed outp outn vdd choke=6n shunt=0.3p
Xlp outp tap lossy_inductor inductance={choke}
Xln outn tap lossy_inductor inductance={choke}
Xcp outp 0 lossy_capacitor capacitance={shunt}
Xcn outn 0 lossy_capacitor capacitance={shunt}
Rtap vdd tap 0.05
Xdecouple tap 0 lossy_capacitor capacitance=100p
.ends

* Output match and balun
* Lattice balun from the stack's differential load to 50 ohm, behind DC blocks
.subckt output_network outp outn rfout rload=240
.param reactance={sqrt(50*rload)}
.param omega={2*3.14159265*2.44e9}
Xbp outp bp lossy_capacitor capacitance=20p
Xbn outn bn lossy_capacitor capacitance=20p
Xlp rfout bp lossy_inductor inductance={reactance/omega}
Xcn rfout bn lossy_capacitor capacitance={1/(omega*reactance)}
Xcp bp 0 lossy_capacitor capacitance={1/(omega*reactance)}
Xln bn 0 lossy_inductor inductance={reactance/omega}
.ends
