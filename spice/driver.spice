* DAESP driver

.subckt driver inp inn outp outn vbd vdd vss

* Amplify
* At W = 40 um the pair ran at about 0.5 V of overdrive and 4.8 mS, and more current bought little gm. Twice the width at the same current gives 8 mS.
xdevice_p outp gate_p vss vss sky130_fd_pr__nfet_g5v0d10v5 w=80 l=0.5 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9 $ wide for gm at 1.5 mA, current fixed by the 1/20 replica in the bias generator
xdevice_n outn gate_n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=80 l=0.5 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9 $ wide for gm at 1.5 mA, current fixed by the 1/20 replica in the bias generator

* Couple the inputs
* Each side is four units of 22.44 um, because the kit's MIM generator stops at 30 um.
xcouple_p1 inp gate_p sky130_fd_pr__cap_mim_m3_1 w=22.44 l=22.44 $ quarter of 4.1 pF, 16 ohm at 2.44 GHz against the 100 ohm input
xcouple_p2 inp gate_p sky130_fd_pr__cap_mim_m3_1 w=22.44 l=22.44 $ quarter of 4.1 pF, 16 ohm at 2.44 GHz against the 100 ohm input
xcouple_p3 inp gate_p sky130_fd_pr__cap_mim_m3_1 w=22.44 l=22.44 $ quarter of 4.1 pF, 16 ohm at 2.44 GHz against the 100 ohm input
xcouple_p4 inp gate_p sky130_fd_pr__cap_mim_m3_1 w=22.44 l=22.44 $ quarter of 4.1 pF, 16 ohm at 2.44 GHz against the 100 ohm input
xcouple_n1 inn gate_n sky130_fd_pr__cap_mim_m3_1 w=22.44 l=22.44 $ quarter of 4.1 pF, 16 ohm at 2.44 GHz against the 100 ohm input
xcouple_n2 inn gate_n sky130_fd_pr__cap_mim_m3_1 w=22.44 l=22.44 $ quarter of 4.1 pF, 16 ohm at 2.44 GHz against the 100 ohm input
xcouple_n3 inn gate_n sky130_fd_pr__cap_mim_m3_1 w=22.44 l=22.44 $ quarter of 4.1 pF, 16 ohm at 2.44 GHz against the 100 ohm input
xcouple_n4 inn gate_n sky130_fd_pr__cap_mim_m3_1 w=22.44 l=22.44 $ quarter of 4.1 pF, 16 ohm at 2.44 GHz against the 100 ohm input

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
* The drawn block adds about 4.3 fF of wiring from each gate to its own drain and 1.5 fF across, so each capacitor is 2.9 fF above the 22.5 fF that neutralized the schematic.
xneutral_p outn gate_p sky130_fd_pr__cap_mim_m3_1 w=3.41 l=3.41 $ 25.3 fF, gives the extracted driver the differential S12 at 2.44 GHz that 22.5 fF gave the schematic
xneutral_n outp gate_n sky130_fd_pr__cap_mim_m3_1 w=3.41 l=3.41 $ 25.3 fF, gives the extracted driver the differential S12 at 2.44 GHz that 22.5 fF gave the schematic

* Set the gain
* Each shunt returns to vdd rather than across the pair, so that it also damps the common mode that the neutralization feeds back.
* The drawn block adds about 30 fF to each drain, which the tank absorbs at 7.2 nH instead of 7.9 nH with less parallel resistance at Q = 10. 9.3 kohm in place of 4.8 kohm gives the band gain back.
xshunt_p outp vdd vss sky130_fd_pr__res_high_po w=1.41 l=40 $ 9.3 kohm, keeps 15.4 dB of band gain at ff, 85 C, 3.0 V with low passives on the extracted driver, as 4.8 kohm did on the schematic
xshunt_n outn vdd vss sky130_fd_pr__res_high_po w=1.41 l=40 $ 9.3 kohm, keeps 15.4 dB of band gain at ff, 85 C, 3.0 V with low passives on the extracted driver, as 4.8 kohm did on the schematic

.ends driver
