* driver
.subckt driver inp inn outp outn vbd vdd vss
.ends
