* DAESP driver load

.subckt driver_load outp outn vdd

* Tune the drains
* The kit has no inductor model, so each half is an ideal inductor with the series resistance for Q = 10 at 2.44 GHz.
lhalf_p outp tap_p 7.9n $ resonates at 2.44 GHz with the 0.54 pF drain node of the chain with the extracted stage
rhalf_p tap_p vdd 12.11 $ Q = 10 at 2.44 GHz
lhalf_n outn tap_n 7.9n $ resonates at 2.44 GHz with the 0.54 pF drain node of the chain with the extracted stage
rhalf_n tap_n vdd 12.11 $ Q = 10 at 2.44 GHz

.ends driver_load
