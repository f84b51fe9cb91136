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
