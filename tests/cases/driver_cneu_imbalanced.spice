* Extracted driver, cut down, with the n half's MIM drawn 0.05 um wider
.subckt driver inp inn outp outn vbd vdd vss
X1 outn gate_n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=80 l=0.5 ad=11.6 as=14.5 pd=82.32 ps=102.9 nf=8
X8 outp gate_p vss vss sky130_fd_pr__nfet_g5v0d10v5 w=80 l=0.5 ad=11.6 as=14.5 pd=82.32 ps=102.9 nf=8
X6 outn gate_p sky130_fd_pr__cap_mim_m3_1 l=3.41 w=3.41
X25 outp gate_n sky130_fd_pr__cap_mim_m3_1 l=3.46 w=3.46
Cw2 gate_n outn 4.35306e-15
Cw3 gate_n outp 1.5346e-15
Cw7 gate_p outn 1.53637e-15
Cw8 gate_p outp 4.30654e-15
.ends driver
