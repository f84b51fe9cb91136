* DAESP off-core networks

* These networks stand for the board-level parts outside the drawn core. The
* kit has no inductor model, so every element is an ideal L or C with a
* resistance that sets Q = 10 at 2.44 GHz. An element that carries DC takes
* its loss as a parallel resistance, so that the loss drops no DC voltage.

* Q = 10 inductor with series loss
* Use it only where no DC flows.
.subckt lossy_inductor a b inductance=1n
L1 a mid {inductance}
R1 mid b {2*3.14159265*2.44e9*inductance/10}
.ends

* Q = 10 capacitor with series loss
.subckt lossy_capacitor a b capacitance=1p
C1 a mid {capacitance}
R1 mid b {1/(2*3.14159265*2.44e9*capacitance*10)}
.ends

* Q = 10 inductor for a DC path
* The loss is Q w0 L in parallel, and dcr is the winding's own DC resistance.
.subckt feed_inductor a b inductance=1n dcr=0.1
L1 a mid {inductance}
Rdc mid b {dcr}
Rloss a b {10*2*3.14159265*2.44e9*inductance}
.ends

* Supply feed at the drains
* Each choke resonates the drain node at 2.44 GHz together with the shunt
* capacitor. The centre tap is decoupled on the board.
.subckt output_feed outp outn vdd choke=6n shunt=0.3p
Xlp outp tap feed_inductor inductance={choke} dcr=0.1 $ a 6 nH board chip choke has about 0.1 ohm
Xln outn tap feed_inductor inductance={choke} dcr=0.1 $ a 6 nH board chip choke has about 0.1 ohm
Xcp outp 0 lossy_capacitor capacitance={shunt}
Xcn outn 0 lossy_capacitor capacitance={shunt}
Rtap vdd tap 0.05 $ board trace from the supply pin to the tap
Xdecouple tap 0 lossy_capacitor capacitance=100p
.ends
