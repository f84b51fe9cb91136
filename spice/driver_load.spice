* DAESP driver load

.subckt driver_load outp outn vdd

* Tune the drains
* The kit has no inductor model, so each half is an ideal inductor with the series resistance for Q = 10 at 2.44 GHz.
lhalf_p outp tap_p 9.5n $ resonates at 2.44 GHz with the 0.45 pF drain node of the whole chain
rhalf_p tap_p vdd 14.56 $ Q = 10 at 2.44 GHz
lhalf_n outn tap_n 9.5n $ resonates at 2.44 GHz with the 0.45 pF drain node of the whole chain
rhalf_n tap_n vdd 14.56 $ Q = 10 at 2.44 GHz

.ends driver_load
