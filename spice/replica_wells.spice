* DAESP M2 replica well sizes

* layout/bias_generator.tcl prints these for the M2 replica's p-well and deep
* n-well, and daesp.well_ties reads them. No bench includes this file. The
* replica's nodes are not ports, so no junction cell can reach them, and the
* kit's junctions add only about 10 fF between replica_source and
* replica_drain and 5 fF from replica_drain to vss over Magic's area
* capacitance, against the 1 pF on replica_drain.
.param pwell_area=37.2 pwell_perimeter=25.4
.param dnwell_area=84.2 dnwell_perimeter=37.4
.param magic_well_cap=0.12e-15
