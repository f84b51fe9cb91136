* DAESP stack well junctions

* Magic's SKY130 extraction holds each p-well to deep n-well and deep n-well
* to substrate junction only as a linear area capacitance of magic_well_cap
* per um2, and extracts no junction device. This cell adds the difference
* between the kit's junction at the node's DC bias and that area capacitance,
* from the well areas and perimeters that the layout script prints.

* The p-well junctions are fixed capacitances rather than the kit's pw2dn
* diode, because that diode takes ngspice about 11 Newton iterations a time
* point and makes every transient eight times slower. Each junction stays
* reverse-biased over the cycle, so it carries no DC current worth modelling.

.subckt well_junctions node1_p node2_p node3_p outp node1_n node2_n node3_n outn vss

* Well sizes from the layout script
* layout/power_stage.tcl prints these for each of M2 to M4, the same for all
* six. Magic's technology file gives 120 aF/um2 for both junctions.
.param pwell_area=274.5 pwell_perimeter=83.4
.param dnwell_area=408.6 dnwell_perimeter=95.4
.param magic_well_cap=0.12e-15

* Set the DC biases
* Every p-well junction sees its device's Vds and every deep n-well its
* drain voltage. The divider splits VDD less one Vgs equally between the
* lower three devices.
.param pwell_bias=0.8
.param lower_vds={(vdd - 0.8)/3}

* Kit junctions at a reverse bias, in farad
.func pwell_kit(v) {pwell_area*sw_pw_dnw_cj*1e-12/pow(1 + v/0.58758, 0.33982)
+ + pwell_perimeter*3.743e-16*sw_func_pw_dnw_cj/pow(1 + v/0.5348, 0.23357)}
.func dnwell_kit(v) {dnwell_area*sw_dnw_sub_cj*1e-12/pow(1 + v/0.5348, 0.49)
+ + dnwell_perimeter*8.1664e-16*sw_func_dnw_sub_cj/pow(1 + v/0.5348, 0.20024)}

* Add the p-well differences
.param pwell_extra={pwell_kit(pwell_bias) - pwell_area*magic_well_cap}
CP2P node1_p node2_p {pwell_extra}  $ M2 p-well to its deep n-well
CP3P node2_p node3_p {pwell_extra}  $ M3 p-well
CP4P node3_p outp {pwell_extra}  $ M4 p-well
CP2N node1_n node2_n {pwell_extra}
CP3N node2_n node3_n {pwell_extra}
CP4N node3_n outn {pwell_extra}

* Add the deep n-well differences
.param dnwell_extra2={dnwell_kit(2*lower_vds) - dnwell_area*magic_well_cap}
.param dnwell_extra3={dnwell_kit(3*lower_vds) - dnwell_area*magic_well_cap}
.param dnwell_extra4={dnwell_kit(vdd) - dnwell_area*magic_well_cap}
CD2P node2_p vss {dnwell_extra2}  $ M2 deep n-well on M2's drain
CD3P node3_p vss {dnwell_extra3}  $ M3 deep n-well
CD4P outp vss {dnwell_extra4}  $ M4 deep n-well
CD2N node2_n vss {dnwell_extra2}
CD3N node3_n vss {dnwell_extra3}
CD4N outn vss {dnwell_extra4}

.ends well_junctions
