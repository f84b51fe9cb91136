* DAESP input and output baluns

* Both baluns are transformers, balanced at 2.44 GHz because their windings
* are symmetric about the centre tap and couple only magnetically. Each
* winding's magnetizing reactance is four times the resistance it carries and
* is tuned out at 2.44 GHz by a capacitor across it. Every winding and
* capacitor has Q = 10 at 2.44 GHz, and no winding carries DC.

* Output balun
* A centre-tapped primary behind DC blocks takes the stack's differential
* load rload from the 50 ohm secondary. The tap is decoupled to ground as a
* board ties a balun's tap to its supply plane, so the drains see the primary's
* leakage as their common-mode load at 4.88 GHz.
.subckt output_network outp outn rfout rload=240 coupling=0.98 tap_coupling=0.95
.param omega={2*3.14159265*2.44e9}
.param primary={4*rload/omega}
.param half={primary/(2*(1 + tap_coupling))}
.param secondary={primary*50/rload}

* Block the drains' DC
Xbp outp bp lossy_capacitor capacitance=20p
Xbn outn bn lossy_capacitor capacitance=20p

* Wind the tapped primary
Lhalf_p bp tap {half}
Lhalf_n tap bn {half}
Rloss_p bp tap {10*omega*primary/2}
Rloss_n tap bn {10*omega*primary/2}
Xtune bp bn lossy_capacitor capacitance={1/(omega*omega*primary)}
Xtap tap 0 lossy_capacitor capacitance=20p

* Wind the secondary
Lsecondary rfout 0 {secondary}
Rloss_secondary rfout 0 {10*omega*secondary}
Khalves Lhalf_p Lhalf_n {tap_coupling}
Kprimary_p Lhalf_p Lsecondary {coupling}
Kprimary_n Lhalf_n Lsecondary {coupling}
.ends

* Input balun
* The 50 ohm primary drives a centre-tapped secondary of rin across the
* driver's inputs, with its tap on ground.
.subckt input_network rfin inp inn rin=200 coupling=0.98 tap_coupling=0.95
.param omega={2*3.14159265*2.44e9}
.param primary={4*50/omega}
.param secondary={primary*rin/50}
.param half={secondary/(2*(1 + tap_coupling))}

* Wind the primary
Lprimary rfin 0 {primary}
Rloss_primary rfin 0 {10*omega*primary}

* Wind the tapped secondary
Lhalf_p inp tap {half}
Lhalf_n tap inn {half}
Rloss_p inp tap {10*omega*secondary/2}
Rloss_n tap inn {10*omega*secondary/2}
Xtune inp inn lossy_capacitor capacitance={1/(omega*omega*secondary)}
Rtap tap 0 0.1 $ board trace from the tap to the ground plane
Khalves Lhalf_p Lhalf_n {tap_coupling}
Ksecondary_p Lprimary Lhalf_p {coupling}
Ksecondary_n Lprimary Lhalf_n {coupling}
.ends
