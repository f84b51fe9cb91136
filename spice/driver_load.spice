* DAESP driver load

.subckt driver_load outp outn vdd

* Tune the drains
* The kit has no inductor model, so each half is an ideal inductor with its DC resistance in series and the rest of its loss in parallel, so that the loss that sets Q stays out of the DC path.
* 0.1 ohm is about the DC resistance of a 7.5 nH 0402 wire-wound chip inductor. It is the low end of what an integrator's inductor has, and the driver's mu at 0.1 GHz is lowest there.
lhalf_p outp tap_p 7.35n $ peaks the chain near 2.408 GHz at tt with the extracted driver and stage, and the peak moves up as M1's Miller capacitance falls with drive
rdc_p tap_p vdd 0.1 $ DC resistance of the inductor
rloss_p outp vdd 1137 $ with the 0.1 ohm in series, Q = 10 at 2.44 GHz
lhalf_n outn tap_n 7.35n $ peaks the chain near 2.408 GHz at tt with the extracted driver and stage, and the peak moves up as M1's Miller capacitance falls with drive
rdc_n tap_n vdd 0.1 $ DC resistance of the inductor
rloss_n outn vdd 1137 $ with the 0.1 ohm in series, Q = 10 at 2.44 GHz

.ends driver_load
