* DAESP driver

.subckt driver inp inn outp outn vbd vdd vss

* Amplify
* At W = 40 um the pair ran at about 0.5 V of overdrive and 4.8 mS, and more current bought little gm. Twice the width at the same current gives 8 mS.
xdevice_p outp gate_p vss vss sky130_fd_pr__nfet_g5v0d10v5 w=80 l=0.5 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9 $ wide for gm at 1.5 mA, current fixed by the 1/20 replica in the bias generator
xdevice_n outn gate_n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=80 l=0.5 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9 $ wide for gm at 1.5 mA, current fixed by the 1/20 replica in the bias generator

* Couple the inputs
xcouple_p inp gate_p sky130_fd_pr__cap_mim_m3_1 w=45 l=45 $ 4.1 pF, 16 ohm at 2.44 GHz against the 100 ohm input
xcouple_n inn gate_n sky130_fd_pr__cap_mim_m3_1 w=45 l=45 $ 4.1 pF, 16 ohm at 2.44 GHz against the 100 ohm input

* Feed the gates from vbd
* Each side uses two 203 ohm halves in parallel, because a single 100 ohm res_high_po would be shorter than its contact head.
xfeed_p1 vbd gate_p vss sky130_fd_pr__res_high_po w=5.73 l=2.3 $ half of the 100 ohm input resistance
xfeed_p2 vbd gate_p vss sky130_fd_pr__res_high_po w=5.73 l=2.3 $ half of the 100 ohm input resistance
xfeed_n1 vbd gate_n vss sky130_fd_pr__res_high_po w=5.73 l=2.3 $ half of the 100 ohm input resistance
xfeed_n2 vbd gate_n vss sky130_fd_pr__res_high_po w=5.73 l=2.3 $ half of the 100 ohm input resistance

* Decouple vbd
xdecouple_1 vbd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ four give 7.3 pF, 9 ohm at 2.44 GHz for the common mode
xdecouple_2 vbd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ four give 7.3 pF, 9 ohm at 2.44 GHz for the common mode
xdecouple_3 vbd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ four give 7.3 pF, 9 ohm at 2.44 GHz for the common mode
xdecouple_4 vbd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ four give 7.3 pF, 9 ohm at 2.44 GHz for the common mode

* Neutralize Cgd
xneutral_p outn gate_p sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2 $ 23 fF, equal to Cgd because the model has no gate resistance
xneutral_n outp gate_n sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2 $ 23 fF, equal to Cgd because the model has no gate resistance

* Set the gain
* Each shunt returns to vdd rather than across the pair, so that it also damps the common mode that the neutralization feeds back.
xshunt_p outp vdd vss sky130_fd_pr__res_high_po w=1 l=14 $ 5.0 kohm, sets the chain gain near 19.5 dB at tt and keeps 15 dB at ff, 85 C, 3.0 V with low passives
xshunt_n outn vdd vss sky130_fd_pr__res_high_po w=1 l=14 $ 5.0 kohm, sets the chain gain near 19.5 dB at tt and keeps 15 dB at ff, 85 C, 3.0 V with low passives

.ends driver
