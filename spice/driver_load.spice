* DAESP driver load

.subckt driver_load outp outn vdd

* Tune the drains
* The kit has no inductor model, so each half is an ideal inductor with the series resistance for Q = 10 at 2.44 GHz.
lhalf_p outp tap_p 7.35n $ peaks the chain near 2.415 GHz at tt with the extracted driver and stage, and the peak moves up as M1's Miller capacitance falls with drive
rhalf_p tap_p vdd 11.27 $ Q = 10 at 2.44 GHz
lhalf_n outn tap_n 7.35n $ peaks the chain near 2.415 GHz at tt with the extracted driver and stage, and the peak moves up as M1's Miller capacitance falls with drive
rhalf_n tap_n vdd 11.27 $ Q = 10 at 2.44 GHz

.ends driver_load
