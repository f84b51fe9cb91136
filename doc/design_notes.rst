DAESP design notes
==================

Each note records a design failure met while building DAESP, its cause and
its fix. Figures are from the schematic at tt unless a note names a corner.

Driver
------

The first 8.5 nH driver load peaked at 2.92 GHz and gave 3.3 dB less gain at
2.44 GHz. The drain node is about 0.34 pF rather than 0.5 pF, because the
bottom stack device's gate is seen through its 2 pF DC block. The load was
resized to 12.35 nH on a one-device stand-in load.

In the whole chain the 12.35 nH tank then peaked at 2.16 GHz, 3 dB down at
2.44 GHz. The real stage input, its wires and the neutralization add about
0.1 pF to the drain node. The load is now 9.5 nH, tuned with the whole chain
in ``sparams``.

A 644 ohm shunt across each tank half held the driver to 6 dB and the chain to
13 dB, below the 15 dB row. The stage gain had been overestimated. The shunt
was raised to 2.65 kohm, and to 3.6 kohm after the stack current was lowered
(below). k stays above 1000 at every corner.

A single 100 ohm res_high_po gate feed would be shorter than its contact head
allows. Each side uses two 203 ohm resistors in parallel.

The diode-connected driver replica sits at Vds = Vgs while the driver drains
sit at VDD, and DIBL at L = 0.5 um adds about 25 % of current between the two.
The driver drew 1.88 mA a side instead of 1.5 mA. The driver mirror ratio is
now 6 instead of 7.5.

On the first extraction of the drawn stage the band gain at tt fell from 17.0
to 13.2 dB and the chain from 16.9 to 13.8 dB. A split of the gain by node
showed the stage within 0.2 dB of its schematic and the driver 3 dB down. The
stage's extracted input capacitance had pulled the 9.5 nH tank to 2.24 GHz.
Retuning the tank alone gave back only half of that, because the smaller
inductor has a lower parallel resistance at Q = 10, and 1.5 times the driver
current added only 0.55 dB. The 40 um thick-oxide pair ran at about 0.5 V of
overdrive with 4.8 mS, about 3 mS per mA. The pair is now 80 um wide at the
same 1.5 mA a side, which gives 8 mS, with its 1/20 replica, its
neutralization and a mirror ratio of 5 to match, and the tank is 7.9 nH. The
band gain is 19.1 dB at tt and 17.7 dB at ss_hot_high on the extraction.

The kit characterises res_high_po at 0.35, 0.69, 1.41, 2.85 and 5.73 um, and
the 5 kohm shunts were drawn at 1 um. They are now 1.41 um wide. At 20.2 um
long they gave the 4.82 kohm that w=1 l=14 gave, and the next note raised them.

Magic's MIM generator stops at 30 um, so each 4.1 pF input capacitor is four
units of 22.44 um. The first draw of ``layout/driver.tcl`` failed Magic's
rules twice. The two inner vbd decoupling cells overlapped on the centre line,
where their bottom plate contacts met, and the gate strap below each device was
6 um wide and so needed 0.28 um to the drain and source strips. The inner cells
now sit 0.24 um off the centre line and the strap is 2 um wide.

On the first extraction, with each neutralization capacitor at 3.2 um
(22.5 fF), the driver was under-neutralized. Its differential S12 at 2.44 GHz
was -49.8 dB against -66.8 dB on the schematic at 3.2 um, and its
differential k was 48 against 334 (``driver_stability`` at tt, 4.8 kohm
shunts). The drawn block adds 4.3 fF of wiring
from each gate to its own drain and 1.5 fF from each gate to the other drain.
A sweep of the capacitor on the extracted netlist put the null near 3.45 um.
The capacitors are now 3.41 um (25.3 fF), which gives -69.0 dB and a
differential k of 417 on the extraction, on the same side of the null as
the schematic.

The extracted driver then detuned the chain. Each drain gained about 30 fF,
and the 7.9 nH tank peaked at 2.345 GHz instead of 2.405 GHz. With 3.41 um
capacitors and 4.8 kohm shunts the band gain at tt fell from 19.43 dB on the
schematic to 18.31 dB on the extraction, and at ff, 85 C, 3.0 V with low
passives it read 14.52 dB against 15.38 dB on the schematic of revision
453525e (``signoff sim signoff/daesp.toml sparams``, the driver's layout key
added for the extracted runs). A 7.25 nH tank re-centred the chain at tt but
gave only 14.97 dB at that crossing, because the smaller inductor has less
parallel resistance at Q = 10. Each shunt is now 9.3 kohm (1.41 um by 40 um)
in place of 4.8 kohm. With a 7.2 nH tank of 11.04 ohm the extracted chain
peaks at 2.440 GHz at tt and gives 19.87 dB there and 15.39 dB at that
crossing. With the 7.9 nH tank the extracted driver gave 14.90 dB at the
crossing.

The first whole run with all four blocks extracted and the 7.2 nH tank
(revision 6769f98) missed PAE at ff, 85 C, 3.0 V with low passives, 19.99 %
against 20.74 % before the driver was drawn, and P1dB there fell from 13.60
to 13.21 dBm. The gain curves had the same shape, but the chain now expanded
by only 0.2 dB before it compressed, against 0.64 dB. P1dB is counted from
the gain at the lowest level, so less expansion brings it in. With the tank
peaked at 2.44 GHz at small signal, the peak moves above the carrier as M1's
Miller capacitance leaves the stage input with drive. The old tank peaked
below the carrier and moved onto it. The tank is now 7.35 nH, which peaks
the chain near 2.415 GHz at tt, and gave 13.43 dBm and 20.45 % at that
crossing, with a band gain of 15.80 dB there and 17.97 dB at ss_hot_high
(``signoff sim signoff/daesp.toml power_high`` and ``sparams`` at
ff_cold_low with ``--at temp=85 --at vdd=3.0``). 7.5 nH gave 20.83 % but
17.68 dB at ss_hot_high. The larger shunt moved the driver's
lowest k from 2.38 to 2.27 (ss_cold_high, extracted, 7.9 nH tank).

The planted fault ``cneu_same_side`` returns each neutralization capacitor to
its own drain. k_driver cannot catch it. The differential mode then has the
common mode's feedback, and the lower k of the two modes stays at 3.07 at tt,
2.28 at ss_cold_high and 2.93 at ff_cold_low (re-extracted fault). One
capacitor left out gave 3.01 at worst and both left out 4.43, because
neutralization feeds the common mode back and its loss raises the common-mode
k. k fell below 1 only with each capacitor drawn at 10 um, about 200 fF, where
it read 0.98 at ss_cold_high (capacitors edited in the extracted netlist). The
100 ohm gate feeds damp that loop, and a tenfold feed length
(``feed_length_slip``) takes k to 0.52 at ss_cold_high, so that is the slip
that k_driver guards. The neutralization check's lower bound,
``cneu_present``, finds no capacitance from either gate to the other drain
under ``cneu_same_side``.

The tank first set Q = 10 with a series 11.27 ohm in each half, which also
carried the driver's DC current. Each half is now 7.35 nH with its DC
resistance in series and a parallel 1137 ohm, which together give Q = 10 at
2.44 GHz with the loss out of the DC path. The DC resistance is 0.1 ohm, about
what a 7.5 nH 0402 wire-wound chip inductor has (0.13 ohm at most in one
maker's table). An on-chip spiral of that size has a few ohms. The driver's
lowest mu sits at 0.1 GHz, the lower edge of its span, where the tank is
nearly a short across the drains and its DC resistance is most of the loss
that they see. You can read what the driver needs of the integrator's tank
inductor from the table. mu stays above 1 for every DC resistance tried, but
its margin is the inductor's own loss at low frequency, about 0.035 of mu for
each ohm.

.. list-table::
   :header-rows: 1

   * - DC resistance a half (ohm)
     - mu_driver_differential
     - mu_driver_common
   * - 0.01
     - 1.0014
     - 1.0013
   * - 0.1
     - 1.0048
     - 1.0047
   * - 0.3
     - 1.0125
     - 1.0124
   * - 1.0
     - 1.0399
     - 1.0398

The figures are the worst corner, ss_hot_high, of the amplifier's five
corners, on the extracted driver and stage (``signoff sim`` of
``driver_stability`` with the driver's configuration and its two missing
corners added, on revision dff35cc with the new tank). The other four corners
read at most 0.0002 higher. The series tank gave 1.1108 and 1.0770 at
ss_cold_high. With the new tank the chain peaks at 2.408 GHz at tt instead of
2.417 GHz, with 20.13 dB at the peak, 20.03 dB at 2.44 GHz and 19.66 dB at
2.48 GHz, against 20.06, 20.01 and 19.70 dB with the series tank (a 2.2 to
2.7 GHz sweep of the ``sparams`` two-port, extracted, tt). The lower
driver k rose from 2.32 to 2.81 at ss_cold_high, and under ``feed_length_slip``
from 0.52 to 0.63 there (``signoff run`` of the driver, revision 9d83e3d).

Power stage
-----------

The kit's p-well to deep n-well diode (``sky130_fd_pr__model__parasitic__diode_pw2dn``)
returns a stepped DC current in ngspice, zero in reverse bias and steps of a
few microamperes in forward bias. It took about 11 Newton iterations a time
point and made the chain bench run 5.5 minutes instead of 42 s. Each p-well
junction is now its capacitance at 0.8 V, computed from the kit's own corner
parameters. The substrate to deep n-well diode does not show the problem and
stays a kit diode.

Gate capacitors from the stacked-transistor load equation (1235, 277 and
153 fF) gave M4 34 % of the swing and a 1.80 V peak at ss_cold_high and 3.6 V.
C3 and C4 were cut to 220 and 110 fF. The equation's inputs come from one
device at 6 mA, which was the stack current at the time.

With 6 mA a side the stack's gain fell steadily from the smallest level, as
the device moves from class A towards class B, and P1dB at tt was 8 dBm. At
3.8 mA a side the gain stayed within 0.5 dB up to compression at tt, but at
ff_cold_low it still sagged 1 dB at low drive, which gave 12.2 dBm and a PAE
of 15.7 %. The stack now idles at 3.4 mA a side in the high range, which gave
16.2 dBm and 26.1 % at ff_cold_low and 13.6 dBm and 21.9 % at ss_hot_high,
with a 240 ohm differential load.

In the low range at 1.3 mA a side the gain expanded by 8 dB before it
compressed, and the sweep ended before the gain fell 1 dB below its first
level. The low range now idles at 2.2 mA a side, and its sweep reaches
+12 dBm available input.

While the stage was designed on its own bench with the kit's p-well diodes,
the trapezoidal transient stopped with "timestep too small" near 105 ns at tt.
Gear integration and looser absolute tolerances got that bench through. The
project's benches no longer need either, because the p-well junctions are now
capacitances.

The first high-range sweep ended at -2 dBm available input, where the class-AB
stack had compressed only 0.8 dB, so no P1dB could be read. The fine steps now
run to +8 dBm.

The divider's three equal resistors left M1 short of swing at ss_cold_low,
because M1's mean drain falls about 0.07 V at compression. The bottom resistor
is now the largest of the three, which moved about 0.07 V of DC from M3 to M1.

The first crossings run outside CI missed three rows at 85 C, 3.0 V with low
res and cap, which no corner holds: PAE 19.9 % at ss and 19.0 % at ff, and a
band gain of 14.8 dB at ff. M1 took a third of the swing there and compressed
first, and the low passives cost about 2 dB of gain, spread over the input
match, the driver and the stage's DC block. Trimming C3 and C4 by what the
extraction adds to them moved more swing onto M1, the wrong way. Moving about
0.16 V of DC from M3 to M1 in the divider brought PAE to 21.2 and 20.6 % and
left the stress row at 1.84 V, and 5 kohm driver shunts in place of 3.6 kohm
brought the gain to 15.4 dB without more current. These crossings are now
project rows.

The second crossings run then missed the start-up stress row at ff, 85 C,
3.6 V with high res and cap, 2.005 V across M4 about 12 ns after a 100 ns
ramp. vg4 reached M4's gate through the divider's 8.85 kohm filter into 5 pF
to vss and lagged VDD by 1.8 V as the power-on hold released the stack. The
capacitor now returns to vdd, so vg4 follows the ramp, and the row reads
1.75 V there.

Bias generator
--------------

Mirror legs narrower than the reference carried 15 % less current. Every leg
is now built from identical 2.5 um fingers.

Leg cascodes gated by vg2 left the legs at 0.46 V against the reference's
0.79 V, 4 % low at ss_cold_low. They are now gated from a thick-oxide diode
above the reference.

A 10 uA source follower with 2 pF of compensation gave 10 to 14 % overshoot on
vb1, because the 5 kohm feeds and the gate networks form a pole-zero doublet
at 4 to 13 MHz. The follower now carries 20 uA with W = 40 um, and 1 pF puts
the loop's crossover above the doublet. Without the capacitor the phase margin
was 35 to 40 degrees.

A 100 ns supply ramp with RANGE high took vb1 to 2.17 to 2.77 V for about
300 ns, drew 92 to 251 mA and put up to 2.84 V between M1's gate and source,
worst at ss_cold_high and 3.6 V. The replica loop was not the main cause. At
tt and 3.6 V the follower's gate stayed below 0.08 V while vb1 rose to 1.7 V.
The stage's 2 pF input capacitors couple the driver drains, which sit on VDD
through their tank, into the M1 gates, and only the 20 uA follower bias took
that charge away. At the end of the ramp the starved replica also drove the
follower up, because vg2 still lagged its decoupling. A 1 us ramp reached
1.09 to 1.23 V at 3.6 V.

A low-threshold PMOS from vb1 to ground, gated by the replica source, now
clamps vb1 near its working level until the M2 replica conducts. At the
working level it leaks at most 10 nA. On its own it left M4 with 2.11 V of Vds
at ff_cold_low, because the stack turned on while vg4 still lagged VDD by
1.2 V. A 100 ns RC pulse from VDD now also holds the replica drain and vb1
near ground until 80 to 180 ns after a fast ramp, and a 1 us ramp lifts that
pulse only to 0.4 V. The start-up bench then gave at most 1.83 V between any
two stack terminals (ss_hot_high, 3.6 V) and vb1 at most 0.85 V, from
``signoff sim signoff/daesp.toml startup`` at every corner and at 3.6 V, on
the schematic stage with estimated wire loads. A 30 ns ramp, faster than the
operating conditions allow, still takes M4's gate to drain to 2.35 to 2.64 V
because vg4 lags its 5 pF decoupling.

The quiescent and bias step benches read the M1 and driver replica currents
as device probes (``@m.xdut.xbias.xreplica_m1...[id]``). Those vectors are gone
once the bias generator is extracted, because signoff renumbers its devices
and the merged netlist names each device after its first finger. The bias
generator now returns both replica sources through the ports stack_sense and
driver_sense, and each bench reads the current in a zero-volt source on the
port. The top level ``daesp`` ties both ports to vss. ``daesp_core`` brings
them out for the quiescent bench, and ``daesp`` repeats its lines instead of
instancing it, so that every bench still reaches ``xdut.vb1`` and
``xdut.node1_p``.

With the one-finger, minimum-length M1 replica the stack current over 128
times the replica current spread from 0.82 to 1.20 over 20 mismatch samples,
and from 0.82 to 1.32 (sigma 0.088) over 100, beyond the 1.25 limit
(``signoff sim signoff/daesp.toml quiescent --corner tt --samples 100``,
schematic bias generator, extracted stage, revision 453525e). The 0.75 um2
replica's threshold mismatch set it. The M1 and M2 replicas are now four
fingers each, 1/16 of one side's M1, and the stack mirror gives 14 times the
stack leg current, so the replica runs at M1's current density. Over 100
samples with the bias generator and the stage extracted (revision 6a722c4)
the ratio, now over
32 times the replica, spans 0.90 to 1.12 (sigma 0.040) in the low range and
0.91 to 1.11 (sigma 0.036) in the high range, and the low-range idle current
6.06 to 7.32 mA. The bias generator draws 323 uA in the high range at tt
instead of 167 uA, 23 uA over the architecture's budget, and 220 uA in the
low range.

The first cut scaled the compensation capacitor with the replica to 4 pF. It
put the loop's crossover back at 28 to 49 MHz (tt and ss_hot_high) and gave
1.6 to 2.0 % of vb1 overshoot at tt, against 0.4 % with the 1 pF kept
(``bias_step``, schematic bias generator). With four times the replica's gm,
1 pF puts the crossover at 100 to 280 MHz with 82 to 87 degrees of phase
margin at tt, ss_cold_high, ss_hot_high and ff_cold_low in both ranges
(schematic, loop broken at the follower gate by an AC source, run outside
signoff). Such a run needs signoff's start-up file through
SPICE_USERINIT_DIR. Without its ``ngbehavior=hsa`` ngspice stops on the
thick-oxide devices with "Pclm is not positive".

The first drawing had 1884 errors in Magic's rules. PMOS and NMOS diffusions
lay more than 15 um from a tap (LU.3, LU.2), and metal1 ended flush with its
via1 (via.5a). Tap strips now run between the NMOS rows and across the
middle of the PMOS n-well, and each metal1 run passes its via by 0.05 um.

The well tie check's capacitance ratios could not tell the replica's ring on
vss. With the ring tied to vss (``tests/faults/replica_ring_on_vss.patch``),
the extraction still held 1.80 times the p-well's 4.5 fF area capacitance
between replica_source and replica_drain, and 6.2 times the deep n-well's
10.1 fF between replica_drain and vss. The replica's wells are small, and
its interdigitated straps and the wiring of replica_drain hold several times
their area capacitance. The check now traces each drawn well to its labelled
metal3 net in the GDS with KLayout, and the bias generator's row counts the
replica's wells off their net. The ratios, 3.09 and 7.44 on the correct
layout, are still printed. In the trace, joining two layers does not join the
touching shapes of one layer, so every layer is also joined to itself.

Bias divider
------------

The first unit for R1 to R3 was res_high_po 0.35 um wide, as the single
resistors were. Each 0.35 um unit carries about 0.72 kohm of contact head, so
21 units that keep the chain's 26 kohm would be 0.29 um long, below the kit's
0.5 um. At 0.5 um the chain was 30 kohm, and vg2 fell 5.2 to 6.8 mV and vg3
1.8 to 2.9 mV below the single resistors' taps at tt, ss_cold_low and
ff_cold_low, at 3.0 and 3.6 V. The unit is now 0.69 um wide and 1.56 um long
with a 0.41 kohm head, and 9, 7 and 5 units keep both taps within 1.2 mV of
the single resistors at the five corners, at 3.0 and 3.6 V. What is left
comes from the kit's contact heads, which have no temperature coefficient
while the bodies have one, so the single resistors' ratio moved with
temperature and the units' ratio does not. The wider unit also matches
better. Over 200 mismatch samples at tt and 3.3 V the spread of vg2 fell from
10.6 to 7.7 mV (one sigma) and that of vg3 from 9.1 to 6.9 mV. These figures
are DC operating points of both schematics side by side in a deck outside
the project, run with ``signoff sim`` at each corner.

The extraction does not move the taps. The extracted divider's vg2 and vg3
equal the schematic's to better than 1 nV at the five corners and both
supplies, because Magic extracts each unit as the kit's 0.69 um resistor of
the same length and the chain carries no wire resistance (``parasitics =
"c"``). The taps were not re-centred. At 3.6 V the stage bench gave the same
peak Vds with the extracted divider as with its schematic within 0.1 mV,
1.882 V at tt and 1.973 V at ss_cold_high, and the same P1dB within
0.001 dB (``divider_stage`` of the divider's configuration against ``stage``
of the power stage's, both on the extracted stage).

The first drawing failed metal1's minimum area (met1.6 in Magic's rules,
m1.6 in the KLayout deck) at the foot diode's upper gate contact, which the
generator draws at 0.067 um2 and which nothing joins. The layout script now
grows that contact to 0.099 um2.

Layout and extraction
---------------------

Magic's MIM generator stops at 30 um, so each 2 pF input capacitor of the
stage is two parallel halves of 22.22 um.

The first merge of the extracted fingers oriented each device by the drain
that most of its fingers named. Interdigitated fingers split evenly, 32 each
way, so four of the eight devices came out with drain and source swapped. The
merge now takes the net that the body is tied to as the source.

``signoff extract`` refuses to run while the merged netlist that the
configuration names does not exist yet, and that netlist is made from its
output. The configuration names it through the variable ``merged``, which
``make extracted`` sets empty for the extraction.

The extracted stage holds about 75 fF of strap coupling between each device's
source and drain on top of the p-well's 33 fF, and the drain-source
capacitance of M2 to M4 is about 170 fF with the junction cell. The gate
capacitors were left as they were. The stress row on the extraction is 1.84 V
worst (ss_cold_high, 3.6 V), against 1.91 V on the schematic stage, and the
swing shares stay within 0.23 to 0.27 at tt.

Magic's own extraction of the stage holds 512 finger devices. At revision
7bb7424 one power_high sweep at tt took 780 s on it against 47 s on the merged
netlist, and the merged netlist's figures differed from it by 0.02 dB in P1dB,
0.11 dB in small-signal gain, 0.08 points in PAE and 9 mV in peak Vds
(``signoff sim signoff/daesp.toml power_high --corner tt`` on both, the first
from a copy without the ``extracted`` key).

The stage bench's first sweep started 20 dB too low behind its 6 kohm source
and ended with the stage compressed 0 dB. It now starts at 0 dBm of 50 ohm
equivalent drive.

With the tank retuned to 7.2 nH for the drawn driver, the stage bench still
drove the stage through the old driver's 2.5 kohm and 0.1 pF, and the stage
alone read 2.007 V of peak Vds at ss_cold_high and 3.6 V, above the 2.0 V
row. The drawn driver's 9.3 kohm shunts beside the device's own 5.2 kohm give
about 3.3 kohm, and its extraction adds about 30 fF to each drain. The stage
bench and the model's stage block now drive through 3.3 kohm and 0.13 pF, and
the row reads 1.988 V there (``signoff sim signoff/power_stage.toml stage
--corner ss_cold_high``).

The first electromigration check put each finger strap's whole current
through its narrowest metal1 section and read 1.12 of the LEF's 2.8 mA/um
average at tt, 3.6 V, 85 C and the stage's own P1dB (26.2 mA average a side,
1/32 of it a strap, over 0.26 um). The current enters a strap evenly through
its 14 mcon cuts along the finger and leaves through the via1 cuts on one half
of it, so no metal1 section carries the whole strap current. The section just
below the first via1 cut carries 8 of 14 shares on 0.26 um, and the section
at the finger's middle 7 of 14 on the generator's 0.23 um strip. Read that
way, the worst strap is at 0.64 of its limit, and the straps were left as
drawn (``signoff sim signoff/power_stage.toml electromigration`` at tt,
ss_cold_high and ff_cold_low, 0.64, 0.61 and 0.60).

The first draw of the stage's cross-coupled capacitors wrote each metal5
route's via4 as 0.8 um squares, and Magic's GDS output found no room for a
cut in them, so the routes stopped at metal4. Magic draws a via4 area with
its 0.19 um metal4 border included, and the areas are now 1.2 um.

Its schematic first wrote each capacitor with the gate on the top plate, the
way the netlist-only tries had added it. The drawn capacitor has the other
side's node 1 on its top plate, where the metal5 route lands, and the gate on
the bottom plate, which shares metal3 with the input capacitor. signoff
refused the extraction as not of this cell, and the schematic now names the
plates in the drawn order.

Model
-----

The first block runs, made by hand outside signoff, wrote time with ngspice's
default digits, and every measured window failed the check for uniform
sampling. signoff's start-up file sets numdgt=10, and the model bench runs
ngspice in signoff's environment, so it reads that file. A run of the block
decks outside signoff needs SPICE_USERINIT_DIR pointed at a start-up file with
the same setting.

The stage block's first sweep reached 4.1 V of differential drive at the
stage's input, against 5.2 V at the chain's last level, so the model's own
sweep stopped 3 dB of input short of the chain's. The stage block now starts
2 dB lower and runs 59 levels, to about 5.8 V.

The C2 and C4 swap, planned as the model's fault, moved the model's P1dB by
only 1.2 dB, to 13.44 dBm at ss_hot_high. Taking every gate capacitor to C4's
size left 12.7 dBm on transistors at ss_hot_high, and taking all of them to
C2's size raised P1dB to 15.5 dBm (merged netlist with its capacitors edited,
one power_high sweep each). Leaving C4 out gave 9.3 dBm there, and it became
the fault. The swap stays as a listed miss.

With the driver drawn (9.3 kohm shunts, 7.2 nH tank) the model read 0.86 dB
below the transistors at ff_cold_low, outside the 0.5 dB row, and 0.56 dB
below with the 7.35 nH tank. The driver block loaded the stage with its
drains held at the supply, so M1 drove no real drain swing and the stage's
input kept less Miller capacitance than in the chain. The drawn driver's
output resistance is about a third higher than the schematic's, so that
difference now moved the driver's curve more. The driver block now loads
the stage as the chain does, its drains fed from a supply of their own
through the output feed into the output network and 50 ohm, and the driver's
supply still counts the driver and the bias alone. The model then read
+0.05 dB at ff_cold_low and +0.09 dB at tt (``signoff sim signoff/daesp.toml
model``, 7.35 nH tank).

Two runs of the planted model faults, and one with a 7.5 nH tank, stopped
with "input 4.927 V lies beyond the block run's highest level 4.927 V". The
model found its highest generator level with a root finder on a step
function, which could return a point just beyond the stage block's last
level. A bisection that keeps the inside end replaced it.

Linearity at back-off
---------------------

The stretch row asks for two-tone IMD3 of -30 dBc or better at 6 dB below
the model's high-range P1dB, and the design gives -20.2 dBc at tt and
-20.6 dBc at ss_hot_high (model bench, revision 6bbb373). The cause is AM-PM
more than the 1.6 dB of gain expansion. Refitting the tt curves with the
phase held at its first level gives -29.3 dBc, and with the gain held
instead, -20.4 dBc. The output phase turns by 40 degrees up to P1dB, 30 of
them in the driver block. As drive rises, M1's voltage gain into node 1
falls from 1.42 to 0.36, about 90 fF of Miller capacitance leaves each stage
input, and the driver's 7.9 nH tank turns.

Three attempts were made, each on the model at tt and, where it helped, with
power_high, sparams and quiescent at tt, ss_hot_high and ff_cold_low
(``signoff sim``, merged extraction, other blocks schematic). For the second
and third the two new capacitors were added by hand to the merged extraction,
since they are not drawn. None of them is in the design.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - IMD3 tt / ss_hot_high (dBc)
     - Why it was not taken
   * - 1
     - a second unit in the bias generator's high-range leg, stack idle
       from 3.4 to about 4.5 mA a side
     - -21.5 / not run
     - The stage's expansion went, but the driver's phase turn grew to
       31.5 degrees. Model P1dB 15.69 dBm at tt.
   * - 2
     - a 102 fF MIM capacitor (7.0 um) from each M1 gate to the other side's
       node 1, about M1's Cgd
     - -25.4 / -27.4
     - Every row run was met (PAE at ff, 85 C, 3.0 V, low passives 20.45 %),
       but the row is still missed, and the capacitors must cross the
       centre line of the drawn stage.
   * - 3
     - 167 fF (9.0 um), about twice Cgd, so the driver's phase falls as the
       stage's rises, with the tank at 7.5 nH and 11.50 ohm
     - -36.5 / -39.9
     - The lowest k at ss_hot_high fell from 767 to 87 and the core's
       differential mu to 0.993 (low range) and 1.000 (high range). With
       the driver shunts also cut to 2.65 kohm (-34.9 dBc at tt), PAE at
       ff, 85 C, 3.0 V with low passives fell to 19.91 %.

No attempt was run at ss_cold_high or through the chain, bias_step, startup
and power_low benches. The second attempt is the best one that keeps every
figure run inside its limit, and it needs the two capacitors drawn before it
can be judged on the extraction.

On the repaired stand-ins and with all four blocks drawn, the model gave
-23.0 dBc at ff_cold_low, its worst corner, and -24.1 dBc at best (whole run
of revision 933f711 in ``.ci/run``). Four more attempts were made on the
drawn stage, each with the cross-coupled capacitors drawn in
``layout/power_stage.tcl`` and judged on the extraction with all four blocks
extracted (``signoff sim`` of the model at the five corners, sparams at
ss_hot_high and ss_cold_high, the stage bench at ss_cold_high and 3.6 V, and
power_high at ff_cold_low and ss_cold_low for the crossing rows). The size in
the table is the drawn MIM, and the extraction adds 4.5 to 8.4 fF of wiring
between the same nets.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - IMD3 (dBc), worst corner first
     - Other figures
     - Verdict
   * - 4
     - 9.2 um cross-coupled MIM, 175 fF and 8.4 fF of wiring
     - -30.1 ss_cold_low, -32.5 tt, -37.3 ff_cold_low
     - low range's differential mu 0.982 at ss_hot_high, at 2.51 GHz, where
       the differential core's output reflection reached 1.012. The same
       size without the wiring, added by hand to the netlist, read 1.0044.
     - not taken, the mu row fails
   * - 5
     - 8.8 um cross-coupled MIM, 160 fF and 7.8 fF of wiring
     - -29.2 ss_cold_low, -30.8 tt, -34.1 ss_hot_high, -34.3 ss_cold_high,
       -34.8 ff_cold_low
     - low range's differential mu 1.0044 at 0.1 GHz and 1.027 at 2.51 GHz
       at ss_hot_high, k_min_low 22.1. Stage alone 1.768 V at ss_cold_high
       and 3.6 V, from 1.835 V. PAE at ff, 85 C, 3.0 V with low passives
       22.56 %, from 24.09 %, and P1dB there 13.28 dBm. PAE at ss, 85 C with
       low passives 24.36 %.
     - taken at revision 11c24b8, then cut (attempt 7)
   * - 6
     - attempt 5 with the stack's idle current raised by a seventh, the
       bias generator's stack mirror at 32 fingers instead of 28, on the
       schematic of that block
     - -30.5 ss_cold_low, -32.8 tt, -35.9 ff_cold_low, -38.7 ss_cold_high,
       -38.8 ss_hot_high
     - at ff, 85 C, 3.0 V with low passives PAE fell to 18.27 % and P1dB
       to 11.64 dBm, both below their limits, and at ff_cold_low the model
       read 0.80 dB above the transistors
     - not taken, two crossing rows and the model agreement fail
   * - 7
     - attempt 5 cut to 6.5 um, 88 fF and 4.5 fF of wiring
     - -25.5 ss_cold_high, -25.6 tt, -26.3 ss_hot_high and ss_cold_low,
       -26.9 ff_cold_low
     - The whole run of attempt 5 failed k_driver, -34.8 at tt and -7.4 at
       ss_cold_high, and mu_driver_differential, 0.965 at ss_cold_high. The
       driver's bench holds the stage's drains at AC ground, where the
       cross-coupling gives the stage's input a negative resistance near 9
       to 10 GHz and the driver's differential output reflection passes 1.
       With the capacitors added by hand to the extraction, k_driver at
       ss_cold_high read 3.60, 3.93, 4.30 and 3.43 at 4, 5, 6 and 7 um, and
       0.50 at 7.5 um. At 6.5 um k_driver is 4.41 at worst, the driver's
       differential mu at 10 GHz 1.021 at ss_cold_high, and the model
       agrees with the transistors within 0.23 dB.
     - taken, revision 87ef66e

What bounds the figure. The cross-coupled capacitor gives each M1 gate
C (1 - A) in the differential mode, with A M1's gain into node 1, and so
holds the stage's input capacitance, and with it the driver tank's phase,
as A compresses. The same capacitor feeds node 1 back to the gate in
antiphase and gives node 1 a negative conductance of about gm C over the
gate's whole capacitance, which shows first in the low range at
ss_hot_high, near 2.5 GHz. The two corners that bound the size sit at
opposite MIM corners. ss_cold_low has low MIM, and reaching -30 dBc there
took about 152 fF (attempt 4 on the netlist alone). ss_hot_high has high
MIM, and the mu row held at 199 fF and failed at 207 fF. The kit's MIM
spreads by 25 % between those corners, so a drawn size that meets -30 dBc
at ss_cold_low is about 196 fF at ss_hot_high, where the mu of the low
range, read between attempts 4 and 5, reaches 1 at about 200 fF. Attempt 5
is 190 fF there and keeps about 5 % of margin. Raising the idle current
moves the expansion and the phase together, as one resonator at a fixed
carrier does, and buys the last 1.3 dB only with the PAE and P1dB that the
expansion holds at ff, 85 C and 3.0 V.

The tighter bound is out of band. Each side's capacitor feeds the other
side's node 1 back to its gate, which in the differential mode is the
positive feedback of a cross-coupled pair. Where the stage's drains see a
low impedance, as in the driver's bench, that pair shows a negative
resistance at its input near 9 to 10 GHz, and it took the driver's
differential k below 1 at ss_cold_high from 7.5 um up. The drawn 6.5 um
keeps the driver's k above 4.4 and gives -25.5 dBc at worst, 2.5 dB nearer
than before. A series resistance in each capacitor's path would damp the
9 GHz loop at a smaller cost at the carrier, and was not tried. The stretch
row stays in ``signoff/pending`` at -25.5 dBc.

``make two-tone`` measures IMD3 on transistors through the whole chain, all
four blocks extracted, at tt and at the model's worst corner, with two tones
5 MHz apart, and writes its record into ``doc/model_sweeps.rst``. On the
cross-coupled stage (revision ec84e4d) the transistors' worse product reads
-30.78 dBc at tt and -29.96 dBc at ss_cold_low, the model's worst corner,
within 0.01 and 0.73 dB of the model. The lower product lies 2.1 to 3.3 dB
above the upper one, which no memoryless model gives. To see whether that
comes from the beat, the same tone levels were run again at other spacings
with copies of the two-tone deck (``signoff sim``, extracted), on the
cross-coupled stage and on the stage before it (revision 988f29d, where the
worst corner was ff_cold_low).

.. list-table::
   :header-rows: 1

   * - Stage
     - Corner
     - Model IMD3 (dBc)
     - 1.25 MHz, lower / upper (dBc)
     - 5 MHz, lower / upper (dBc)
     - 10 MHz, lower / upper (dBc)
   * - cross-coupled
     - tt
     - -30.80
     - -31.35 / -32.30
     - -30.78 / -34.12
     - -30.66 / -35.15
   * - cross-coupled
     - ss_cold_low
     - -29.23
     - -30.47 / -31.03
     - -29.96 / -32.02
     - -29.67 / -32.78
   * - before
     - tt
     - -23.02
     - -22.63 / -23.07
     - -22.24 / -23.36
     - -22.07 / -23.52
   * - before
     - ff_cold_low
     - -23.00
     - -22.44 / -22.88
     - -21.95 / -23.06
     - -21.59 / -23.16

The difference between the two products grows with the spacing at every
corner, so the chain has memory at the beat, and the worse product, the
lower one, rises with it by 0.6 to 0.9 dB from 1.25 to 10 MHz. In the 5 MHz
runs of the stage before, the stack gates vg2 and vg3 carried about 4 mV at
the beat frequency, against 0.2 mV at vb1. The model holds no memory, so
its imd3 row stands for the transistors only within that spread. On the
cross-coupled stage the transistors read 0.55 dB (tt) and 1.24 dB
(ss_cold_low) better than the model at 1.25 MHz and 0.14 dB worse to
0.44 dB better at 10 MHz. The 5 MHz agreement is a sum of parts that
partly cancel, which the record splits: at tt the mean of the two products
lies 2.0 dB below a memoryless fit to the chain's own single-tone sweep and
the worse product 1.7 dB above that mean. Each 1.25 MHz run took about
5 CPU minutes.

Benches
-------

The two-tone deck started its saved record one 6.4 ps step before the first
measured beat, but ngspice took that start time with six digits, so every
sample fell 0.4 ps off the beat grid and the post script found one window
where it needed two. The record now starts a whole beat early.

The sweep's envelope source was first written with its expression in braces,
which ngspice evaluates once as a parameter. The envelope is now a plain
behavioural expression of time.

The stop time reached ngspice through a parameter printed with six digits,
which cut the last level short by a fraction of a cycle. The transient now runs
one cycle past the last level.

The bias step deck's settling check could never trip, because its window ended
where the late test began. The window now runs through the final average.

The first frequency sweep failed at 2.42 and 2.48 GHz at both corners. The
sweep schedule hands its time step, a 64th of a cycle, to tran as text with six
significant digits, and where that rounds down a sample falls just before each
level change and takes in part of the next level's ramp, which the power
measurement refuses. scripts/frequency_sweep.py now moves each carrier by at
most 0.63 ppm to a value whose step prints exactly. The 2.44 GHz benches round
up and are not affected.

The back-off table took the first level of a sweep at or above each output
power and interpolated from the level before it, so an output power outside
the sweep would have been read from the sweep's other end without a word. It
now refuses that.

Two long sweeps started together each rebuilt the layout and the extraction in
the same build folder, and one Magic run was killed while it wrote the GDS.
The model sweep that went on gave the whole run's figures to the digit, but
you should run the make targets that depend on ``extracted`` one after the
other.

The first crossings run with all four blocks extracted failed every run at
its first row verdict. signoff writes "met on the schematic" only while some
cell is still a schematic, and "met:" once every cell has its extraction, so
the crossings script's pattern took none of the new lines. The pattern now
takes a verdict with or without its netlist, with a test case of the new form.

Stand-in networks
-----------------

Each off-core element first set Q = 10 with a series resistance, and the 6 nH
feed choke's 9.2 ohm carried each side's DC current. At ss_cold_high and
3.6 V the drains fell from 3.57 V at idle to 3.36 V at P1dB, so no stress row
saw 3.6 V. Every element that carries DC now takes its loss as a parallel
Q w0 L (920 ohm across 6 nH) with 0.1 ohm in series, the DC resistance of a
board chip choke of that size (``feed_inductor`` in the networks file).

The lattice baluns were not balanced. Driven differentially at the drains,
the output lattice leaves 0.105 of each side's swing in common mode and the
input lattice 0.100 at the driver's inputs, and the two drains see different
common-mode loads at 4.88 GHz (61.0 ohm with -58.9 ohm of reactance on one
side, 60.8 ohm with -37.4 ohm on the other). The baluns that judge the rows
are now centre-tapped transformers with Q = 10 windings and tuning
capacitors, balanced by symmetry, with the output tap decoupled to ground.
Each drain then sees 21.1 ohm of common-mode load at 4.88 GHz, almost all of
it the primary's leakage. These figures are from ``standins`` and
``standins_lattice`` at tt, which do not change with the corner. The lattice
stays in ``power_lattice`` for the row ``vds_peak_lattice``.

With the feed repaired the stress margin was gone. The figures below are
``power_high``, ``power_lattice`` and the stage bench at ss_cold_high and
3.6 V, and ``power_high`` at ff_cold_low and 85 C, with all four blocks
extracted and the sweep of 53 levels. Each C4 size was tried by editing the
capacitor's width and length in the run's extracted netlist, so the
capacitance per area is the kit's at that corner but the wiring is that of
the 5.09 um draw.

.. list-table::
   :header-rows: 1

   * - C4 half (um)
     - chain, balanced
     - chain, lattice
     - stage alone
     - ff, 85 C, 3.6 V
     - PAE at ff, 85 C, 3.0 V
   * - 5.09 (drawn before)
     - 2.141 V
     - 2.193 V
     - 2.166 V
     -
     - 27.76 %
   * - 4.3
     - 1.952 V
     -
     -
     -
     -
   * - 3.9
     - 1.835 V
     - 1.828 V
     - 1.851 V
     - 1.853 V
     - 24.61 %
   * - 3.6
     - 1.736 V
     - 1.769 V
     - 1.785 V
     - 1.860 V
     - 23.83 %

At 5.09 um M4 took 0.30 of the swing in the chain and M3 0.20. A smaller C4
raises node 3's swing, which moves swing from M4 to M3. At 3.6 um M4 falls to
0.20 and M1, with 0.29 to 0.35, sets the peak, so the stress stops falling
while PAE goes on falling. C4 is now drawn at 3.9 um a half, about 33 fF, in
the netlist and the layout script.

On the re-extracted stage (``signoff sim`` of ``power_high`` at the five
corners, sweep of 36 levels), the chain's peak Vds at 3.6 V is 1.807 V at
ss_cold_high, 1.850 V at ff_cold_low and 85 C, PAE at ff, 85 C, 3.0 V with
low passives is 24.35 % and at ss, 85 C, 3.0 V with low passives 24.46 %. The
whole run of ``signoff/power_stage.toml`` gave the stage alone 1.835 V at
worst (tt at 3.6 V). The core's differential mu is now 1.0044 and its
common-mode mu 1.0082 at every corner, both at 0.1 GHz, where the chokes,
lossless at DC, reflect almost all that reaches them.

The whole run in ``.ci/run`` on a clean clone of revision 933f711, with the
driver tank's loss also moved out of its DC path, gave 1.805 V at worst in
the chain (ss_hot_high at 3.6 V), 1.847 V at ff, 85 C, 3.6 V, 1.793 V through
the lattice, 1.835 V for the stage alone and PAE of 24.09 % at ff, 85 C, 3.0 V
with low passives.

The first stand-in post refused the lattice, because it required both drains
to see the same common-mode load at 4.88 GHz, which a one-sided balun does not
give. It now prints each drain's load.

Power sweep cost
----------------

Each power sweep held 53 levels in the high range, level 0 for 100 cycles and
every later level for 50, with its last 10 cycles measured. Its levels in
0.5 dB steps started at -14 dBm, 11 dB below the lowest input P1dB, and ran
to +8 dBm, 9 dB above the highest. You now get the same figures at half the
CPU time from the schedule below. The measured windows are marked in the data
as v(window), which the post scripts read, so the schedule file alone holds
the timing.

.. list-table::
   :header-rows: 1

   * - range
     - levels
     - level 0
     - 2 dB levels
     - 0.5 dB levels
     - measured
   * - high
     - 36, -30 to +4 dBm
     - 100 cycles
     - 11 of 24 cycles, up to -8 dBm
     - 24 of 36 cycles, -7.5 to +4 dBm
     - last 4 cycles
   * - low
     - 37, -24 to +12 dBm
     - 100 cycles
     - 12 of 24 cycles, up to 0 dBm
     - 24 of 36 cycles, 0.5 to 12 dBm
     - last 4 cycles

The settling came from the old sweep at tt, read cycle by cycle. After a
0.5 dB step the output is 0.015 dB and the supply current 0.2 % low 20 cycles
into the level, and 0.007 dB low after 30, so a 36-cycle level keeps its lag
near 0.005 dB. The 2 dB levels below -8 dBm settle to 0.005 dB within 20
cycles, because the bias hardly moves there. Level 0 sets the gain that P1dB
is taken from and keeps its 100 cycles.

The figures below are from one extracted high-range sweep of revision 8aeb03c
and of the revision before it, both at tt (3.3 V) and ss_hot_high (3.0 V),
with the four blocks extracted and merged. The CPU times are of the two tt
decks rerun with ngspice by hand, side by side on one machine, one thread
each. The steady tone holds the sweep's input P1dB for 600 cycles after 100
cycles at -30 dBm (``make sweep-check``) and measures its last 10.

.. list-table::
   :header-rows: 1

   * - figure
     - old sweep
     - new sweep
     - steady tone
   * - CPU time of one sweep at tt
     - 75.4 s
     - 36.8 s
     -
   * - P1dB at tt
     - 16.371 dBm
     - 16.359 dBm
     - 16.382 dBm
   * - PAE at P1dB at tt
     - 27.999 %
     - 27.976 %
     - 28.027 %
   * - P1dB at ss_hot_high
     - 14.507 dBm
     - 14.491 dBm
     - 14.522 dBm
   * - PAE at P1dB at ss_hot_high
     - 24.393 %
     - 24.357 %
     - 24.432 %

The new sweep stays within 0.02 dB of the old one in P1dB and 0.04 points in
PAE, and within 0.04 dB of the tone. The tone itself still rises by 0.011 dB
at tt and 0.015 dB at ss_hot_high between cycle 300 and cycle 600, so both
sweeps read P1dB slightly low. Gain at 10 dBm of output now comes from 2 dB
levels at tt and moved from 21.14 to 21.07 dB, and PAE there from 13.00 to
13.17 %. Peak Vds at P1dB moved by at most 6 mV. The low range, the stage
benches of the power_stage and bias_divider configurations, the model's block
runs and the other corners have not been rerun on the new schedule.

The post script also prints the drains at the first level at or above P1dB.

.. list-table::
   :header-rows: 1

   * - figure
     - what it is
     - tt
     - ss_hot_high
   * - drain_dc_v
     - mean DC of both drains
     - 3.101 V
     - 2.837 V
   * - drain_balance
     - common-mode f0 amplitude of (vp + vn)/2 over half the differential f0 amplitude of (vp - vn)/2
     - 0.054
     - 0.051

With the cross-coupled capacitors the chain no longer expands before it
compresses, and at ff_cold_low its gain falls slowly from about 10 dB below
P1dB. The sweep's input P1dB there moved to -10.7 dBm, inside the 2 dB coarse
levels that end at -8 dBm and settle for 24 cycles. The sweep read 15.78 dBm,
a steady tone held 600 cycles at its input P1dB read 0.83 dB of compression
and 15.95 dBm, and the model read 0.62 dB above the sweep, over the
model_agreement limit (``signoff sim`` of power_high and the model, and
``scripts/sweep_check.py`` at ff_cold_low alone, at revision 2d3f8d2). The
high-range decks now step by 0.5 dB from -14 dBm, 45 levels in all, and the
low range by 0.5 dB from -14 dBm to 6 dBm, 46 levels. At ff_cold_low the
sweep then reads 16.23 dBm and the model 0.17 dB above it, and a steady
tone at the new input P1dB reads 0.97 dB of compression and 16.26 dBm. ``make
sweep-check`` now holds its steady tone at ff_cold_low too.

The low-range deck first kept its start at -24 dBm with 46 levels, and with
the cross-coupled stage its first level gave 3.01 dBm of output at
ss_cold_high, above the 0 dBm operating point that the post script reads, so
power_low gave no value there in the whole run of revision cf71690. It now
starts at -30 dBm like the high-range decks, 49 levels in all.
