* DAESP lattice baluns

* The lattice baluns that stood in before the balanced ones. Each arm's Q = 10
* loss leaves a common-mode f0 voltage at the drains, so the lattice bench keeps
* them to judge the stress that a one-sided balun gives.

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
