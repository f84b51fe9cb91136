* Extracted power stage, cut down, with the n cross-coupled MIM drawn 0.05 um wider
.subckt power_stage inp inn outp outn vb1 vg2 vg3 vg4 vss node1_p node2_p node3_p node1_n node2_n node3_n
X1 node1_n gate1_n vss vss sky130_fd_pr__nfet_01v8 w=320 l=0.15 ad=52.8 as=54.25 pd=341.12 ps=351.7 nf=64
X2 node1_p gate1_p vss vss sky130_fd_pr__nfet_01v8 w=320 l=0.15 ad=52.8 as=54.25 pd=341.12 ps=351.7 nf=64
X3 node1_n gate1_p sky130_fd_pr__cap_mim_m3_1 l=6.5 w=6.5
X4 node1_p gate1_n sky130_fd_pr__cap_mim_m3_1 l=6.55 w=6.55
X5 inp gate1_p sky130_fd_pr__cap_mim_m3_1 l=22.22 w=22.22
C1 gate1_p node1_n 2.1e-16
C2 gate1_n node1_p 2.1e-16
C3 gate1_p node1_p 2.6e-16
.ends power_stage
