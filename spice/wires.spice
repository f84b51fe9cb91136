* DAESP estimated wire loads

* Estimated routing capacitance between the blocks, from metal 3 to 4 runs
* of about 100 to 300 um at about 0.1 to 0.2 fF/um. A block's own extraction
* holds only the wiring inside it, so every entry stays until the top level
* is drawn, the drawn power stage's too.
.subckt wires drvp drvn outp outn vb1 vbd vg2 vg3 vg4 vss

* Driver drains to stack inputs
Cdrvp drvp vss 30f
Cdrvn drvn vss 30f

* Stack drains to the output pads
Coutp outp vss 60f
Coutn outn vss 60f

* Bias lines
Cvb1 vb1 vss 20f
Cvbd vbd vss 20f
Cvg2 vg2 vss 20f
Cvg3 vg3 vss 20f
Cvg4 vg4 vss 20f
.ends
