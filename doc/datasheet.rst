DAESP datasheet
===============

DAESP is a 2.44 GHz two-range differential power amplifier on SKY130, for the
transmit path of a low-power radio. You drive it from a 50 ohm source through
the off-core input balun, and it delivers its power into 50 ohm through the
off-core output match and balun, which also feeds VDD to the stack drains. A
neutralized thick-oxide driver pair with an inductive tank drives a four-stack
of nfet_01v8 devices on each side, whose upper gates return to ground through
split MIM capacitors so that the four devices share the drain swing. A MIM
capacitor from each bottom gate to the other side's first stack node holds the
stage's input capacitance, and so the driver tank's phase, as drive rises.

::

                 off-core, Q = 10                                      off-core, Q = 10
    RFIN 50 ohm --[input balun]--> driver ==> power_stage ==> [output match, balun] --> RFOUT 50 ohm
                                     ^  ^        ^  ^  ^               ^ VDD feed
                          driver_load|  |vbd  vb1|  |vg2, vg3          |  vg4
                           (lumped L)   |        |  +--- bias_divider <+-- VDD
    IREF, RANGE ---------------> bias_generator -+

All four blocks are drawn in Magic and extracted. The tables of results on
this page come from the whole sign-off runs of revision 6631e98 in
``.ci/run``, and a section that names another run gives its own. They are on the
extractions of the driver, the power stage, the divider and the bias
generator, each with its fingers merged, and the estimated wire loads between
the blocks, which stand for the routing until the top level is drawn. The
model's figures come from the model bench of the same runs, whose block runs
simulate the same netlists.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Type
     - Description
   * - rfin_p, rfin_n
     - input
     - driver gates, AC-coupled inside the driver, about 100 ohm each
   * - rfout_p, rfout_n
     - output
     - top drains of the two stacks, returned to VDD by the output network
   * - vdd
     - supply
     - 3.0 to 3.6 V
   * - vss
     - ground
     - substrate and the sources of the bottom devices
   * - iref
     - input
     - 20 uA reference current
   * - range
     - input
     - range select

Operation
---------

You select the range with the static RANGE pin. At 1.2 V or more the high
range is on, with the stack idling at about 3.4 mA a side. At 0.4 V or less,
or with the pin open, the low range idles at about 2.3 mA a side in the stack.
The driver's idle current is part of the whole amplifier's idle current from
VDD, which the Results table gives for each range.
The bias generator draws about 0.32 mA in the high range and 0.22 mA in the
low range. It needs the 20 uA reference current at IREF. Without it every
mirror is off and the stack draws only leakage.

Both ranges run the stack in deep class AB, so the supply current rises with
drive. At P1dB at typical the amplifier draws about 46 mA in the high range
and 51 mA in the low range.

Choosing a range
----------------

Use the high range for its gain and the low range to save current at low
and moderate output. The low range idles 3.6 mA lower and draws about 2.5 mA
less at 0 dBm of output, with about 4 dB less gain. Both ranges reach about
the same P1dB (16.6 and 17.3 dBm at typical), because the stack saturates at
the same drain swing. The table
gives gain, supply current and PAE at 0 and 10 dBm of output, at typical and
as the span over the five corners, from the power_high and power_low sweeps
of the whole run of revision 6631e98 (all four blocks extracted).

.. include:: datasheet_points.rst

.. list-table::
   :header-rows: 1

   * - Condition
     - Value
   * - Supply VDD
     - 3.0 to 3.6 V, ramped in 100 ns or more
   * - Temperature
     - -40 to 85 C
   * - Carrier
     - 2.40 to 2.48 GHz
   * - IREF
     - 20 uA sunk, from a source of 10 Mohm or more
   * - RANGE
     - 1.8 V CMOS level, at most 1.98 V, about 325 kohm pull-down on chip

Results
-------

The table below gives every row of the specification and of the project, with
its limit, its value at typical (tt, 3.3 V, 27 C), its worst value over the
five corners and the runs at their extra conditions, where that worst value
was taken, and what was simulated. It comes from the whole
``signoff run signoff/daesp.toml`` of revision 6631e98, with all four
blocks extracted. A row given at one corner only is a mismatch row (20
samples, at tt or at ss_hot_high) or was run there alone. The model rows come
from the ``model`` bench of the same run, whose model is fitted at each corner
to block runs of the four extracted blocks.

.. include:: datasheet_summary.rst

All rows are met except the stretch row imd3_backoff, which gates nothing
and stands in ``signoff/pending`` with the attempts made on it.

Curves at typical
-----------------

Gain and PAE against output power in both ranges, from the power_high and
power_low runs at tt of the same whole run (all four blocks extracted). The high range
expands its gain by about 0.8 dB and the low range by about 3 dB before
they compress.

.. image:: power_tt.png

S21 from 0.1 to 10 GHz, Rollett k and Edwards-Sinsky mu in both ranges, from
the sparams run at tt of the same whole run (all four blocks extracted). k
stays above 410 and mu above 1 at every corner.

.. image:: sparams_tt.png

``make plots`` draws both from the whole run's folder, with
``daesp/plots.py``.

Behavioural model
-----------------

The model in ``daesp/model.py`` is a complex-baseband AM-AM and AM-PM model.
At each corner the ``model`` bench runs two block simulations through the
corner's models and the project's netlists.

.. list-table::
   :header-rows: 1

   * - Block run
     - Input
     - Load
     - Curve
   * - driver
     - 50 ohm generator through the input balun
     - its tank, the wire estimates and the extracted stage, whose drains run
       into the output feed, network and 50 ohm from a supply of their own
     - drain voltage over the generator's open-circuit peak
   * - stage
     - a generator behind the driver's 3.3 kohm a side, 0.13 pF and its tank
     - the output feed, the output match and balun, 50 ohm
     - output voltage over the stage's input voltage

Each curve is fitted as a memoryless polynomial of the input peak with complex
coefficients, of the lowest order up to 12 that stays within 0.05 dB and
0.5 degrees of the block run, or else of the order that comes closest. The
worst fit stays within 0.050 dB (tt) and 0.72 degrees (ss_cold_high). The model cascades the two
curves at the stage's input node and finds its own P1dB from its own sweep.
The bench also runs the transistor sweep of the whole chain, and prints the
difference. The three runs of a corner run side by side, each ngspice on one
thread.

.. list-table::
   :header-rows: 1

   * - Corner
     - Model P1dB (dBm)
     - Model minus transistors (dB)
     - IMD3 at 6 dB back-off (dBc)
   * - tt
     - 16.66
     - +0.05
     - -25.6
   * - ss_cold_low
     - 14.59
     - +0.03
     - -26.3
   * - ss_cold_high
     - 15.59
     - +0.06
     - -25.5
   * - ss_hot_high
     - 14.66
     - +0.03
     - -26.3
   * - ff_cold_low
     - 16.61
     - +0.23
     - -26.9

The model agrees with the transistors within 0.25 dB at every corner. Because
the driver block loads the stage as the chain does, it also follows a
mis-sized stack. With C2 and C4 swapped, the specification's model fault, the
model reads 11.51 dBm at ss_hot_high against 11.48 dBm on transistors (the
fault run of the same whole run).

The figure below, from ``make model-sweeps`` at revision e535abb, sets the
model's gain and output phase against the chain's transistor sweep at tt and
at ss_hot_high, with all four blocks extracted. The transistors' AM-PM is
34 degrees at P1dB at tt and 36 at ss_hot_high, and the model's stays within
1 degree of it down the back-off sweep.

.. image:: model_curves.png

Long sweeps
-----------

These sweeps are too long for CI. Each is a make target that writes its own
record page, failures too.

.. list-table::
   :header-rows: 1

   * - Command
     - What it runs
     - Record
   * - ``make model-sweeps``
     - the model bench at tt and ss_hot_high, then two-tone IMD3 against
       output power and the back-off sweep (gain, PAE and AM-PM) on the model
     - ``doc/model_sweeps.rst``
   * - ``make two-tone``
     - the model bench at the five corners, then two tones 5 MHz apart on
       transistors through the whole chain at tt and at the model's worst
       corner for IMD3, beside the model's figure
     - its own section of ``doc/model_sweeps.rst``
   * - ``make frequency``
     - power sweeps on transistors from 2.40 to 2.48 GHz at tt and
       ss_hot_high
     - ``doc/frequency_sweep.rst``
   * - ``make mismatch``
     - the high-range tone at 3.6 V and P1dB drive into a 2:1 VSWR load at
       eight phases, through both output networks, at tt and ss_cold_high
     - ``doc/mismatch.rst``
   * - ``make crossings``
     - each block's shortest bench at the 16 crossings of process,
       temperature, supply and passives, with the power sweep where a row
       was kept from them
     - ``doc/crossings.rst``

At revision e535abb, with all four blocks extracted, every row was met in
all 70 runs of the crossings. The thinnest were PAE at ff, 85 C, 3.0 V with
low passives (20.45 %) and the peak Vds at ss, 85 C, 3.6 V with low passives
(1.86 V).

The figures below are from ``make model-sweeps`` at revision e535abb (model,
tt and ss_hot_high) and from ``make frequency`` at the same revision
(transistors, all four blocks extracted, tt and ss_hot_high). At tt IMD3 on
the model is -43 dBc 24 dB below P1dB and passes -30 dBc about 18 dB below.
It rises to about -21 dBc 8 to 10 dB below P1dB, where the gain expansion
peaks, and stays between -19 and -25 dBc up to P1dB. The main cause is AM-PM.
The driver's tank turns by about 30 degrees as the stage's input capacitance
falls with drive, and the design notes record three attempts to reduce it.
Down the back-off sweep the model's PAE stays within 0.6 points of the
transistors' at both corners. These curves predate the cross-coupled
capacitors and were not rerun. With the drawn 6.5 um capacitors the model
bench gives -25.5 to -26.9 dBc at 6 dB back-off over the five corners
(``signoff sim`` of revision 87ef66e, all four blocks extracted), and
``make two-tone`` records the transistors beside it.

.. image:: model_sweeps.png

Across 2.40 to 2.48 GHz on transistors, P1dB moves by at most 0.4 dB, the
sweep's small-signal gain by at most 0.5 dB and PAE by at most 0.6 points.
The lowest figures in the band, all at ss_hot_high, are a P1dB of 14.3 dBm
and a PAE of 24.0 % at 2.40 GHz and a gain of 18.0 dB at 2.48 GHz, each
inside its limit.

.. image:: frequency_sweep.png

Harmonics
---------

You size the filter after the amplifier from the harmonics at P1dB. At the
drains the stage's second harmonic is common mode and its third is
differential, so a balanced output balun rejects the second harmonic and
passes the third. The first table gives the core's own figures at the drains,
the common-mode 2f0 voltage and the differential 3f0 voltage, each in dBc of
the differential fundamental. The second gives the harmonics at the 50 ohm
port, each named by the output stand-in it passed. With your balun, H3 at the
port follows the drains' H3 less your balun's own rejection at 3f0, and H2
follows the drains' common-mode H2 less your balun's common-mode rejection at
2f0. The floor column is the largest DFT bin between harmonics in the same
window, which bounds what the sweep's settling and sampling add to a
harmonic. Both tables come from the power_high, power_low and power_lattice
logs of the whole run of revision 6631e98, on transistors with all four
blocks extracted, at P1dB of each range and corner. The lattice runs only in
the high range, at ss_cold_high and 3.6 V.

.. include:: datasheet_harmonics_drains.rst

.. include:: datasheet_harmonics_port.rst

``scripts/datasheet_table.py --harmonics drains`` and ``--harmonics port``
write the two tables from a whole run's ``spec/values.csv``.

Load mismatch
-------------

This record is beyond the specification, and no row judges it. It tells you
what a 2:1 VSWR load at the 50 ohm port does to the stacks. The generator sits
at each corner's matched input P1dB at 3.6 V, and the load's reflection takes
eight phases 45 degrees apart, through the balanced transformer baluns and
through the lattice baluns, at tt and ss_cold_high. ``make mismatch`` runs it
and writes ``doc/mismatch.rst``, which gives every device's peak Vds on each
side, the output power, the supply current, the drains' DC level, whether each
tone settled, the load that the drains see and what was tried at each phase
where a device passes 2.0 V. The same command writes the table and the text
below, so that both follow its last run. The first peak in the table is that
of the matched sweep at 3.6 V, and the highest is over the eight phases, with
its device and phase.

.. include:: datasheet_mismatch.rst

The share of the port's reflection that reaches the drains is set by the loss
of the output network. A lossless network keeps the magnitude of a reflection,
so in the record only the Q = 10 loss of the stand-ins takes a share of it.
What follows is reasoning and was not simulated. A board balun with less loss
than the stand-ins passes more of the reflection to the drains, so the stress
at its worst phase can lie above the figures here. The port phase at which the
stress peaks follows the network's own phase shift, which differs between the
two stand-ins, so judge your balun by the drains' reflection that the record
page gives for each tone and not by the port phase.

Off-core networks
-----------------

Every figure at a 50 ohm port in this datasheet passed the balanced
transformer baluns in ``spice/baluns.spice`` and the VDD feed in
``spice/networks.spice``, unless its table or section names the lattice
baluns. Every winding, choke and capacitor in them has Q = 10 at 2.44 GHz, and
no Q = 10 loss resistance sits in a DC path.

The input balun is a transformer from 50 ohm to a centre-tapped secondary of
200 ohm differential across the driver's inputs, with its tap on ground. The
output balun is a transformer whose centre-tapped primary, behind 20 pF DC
blocks, takes the stack's 240 ohm differential drain load from the 50 ohm
secondary. Its tap is decoupled to ground by 20 pF, as a board ties a balun's
tap to its supply plane. In both baluns each winding's magnetizing reactance
is four times the resistance it carries, and a capacitor across the winding
tunes it out at 2.44 GHz. The two halves of a tapped winding couple at 0.95,
each half couples to the other winding at 0.98, and no winding carries DC.

The VDD feed is a 6 nH choke from each drain to a centre tap decoupled by
100 pF, with 0.3 pF of shunt capacitance on each drain. Each choke has 0.1 ohm
of DC resistance.

The lattice baluns in ``spice/lattice.spice`` lose more than the transformer
baluns. Through them the high-range PAE at P1dB falls below 20 % at ff, 85 C,
3.0 V with low res and cap, so a balun and feed that lose more than the
transformer stand-ins can miss the PAE row at that corner.

Layout
------

Each block is drawn by one Magic script in ``layout/`` from the kit's device
generators, and ``scripts/layout_plot.py BLOCK`` draws its picture from the
GDS. Every block is clean in Magic's rules and the kit's KLayout deck, matches
its schematic in netgen, and is simulated from its extraction with the fingers
merged (``make extracted``). The extraction is capacitance only.

.. list-table::
   :header-rows: 1

   * - Block
     - Script
     - Area (um2)
     - What the drawing holds
   * - power_stage
     - ``layout/power_stage.tcl``
     - 27261
     - mirrored columns of M1 to M4, M2 to M4 in deep n-wells of their own,
       split gate capacitors at both ends of each gate bus
   * - driver
     - ``layout/driver.tcl``
     - 22081
     - mirrored halves, each neutralization capacitor beside its own gate and
       routed across the centre line on a route equal to the other's
   * - bias_divider
     - ``layout/bias_divider.tcl``
     - 10418
     - R1 to R3 from one 0.69 by 1.56 um res_high_po unit, interleaved between
       dummies, the foot diode beside the row, MIM units of 25 um
   * - bias_generator
     - ``layout/bias_generator.tcl``
     - 14449
     - common-centroid NMOS legs and PMOS pairs with dummies, the M2 replica
       in its own deep n-well between the two halves of the M1 replica

.. image:: power_stage_layout.png

The power stage's two sides mirror about the centre line. Each device is 64
fingers of 5 um, and the gate feed resistors and the bias buses run outside
the columns. A substrate ring on vss surrounds the core. The well junctions
that Magic holds only as area capacitance are added by the cell
``well_junctions`` beside the stage, from the well sizes that the script
prints. You can use the stage's inner nodes node1_p to node3_n for that cell
and for probing, and they carry no other load.

Each device's source and drain sheets are metal 3, 31.2 um wide, and each
finger strap is 0.26 um of metal 1 over the generator's 0.23 um strip. The
electromigration row senses every stack terminal in a copy of the extracted
stage at 3.6 V, 85 C and the stage's own P1dB, reads every strap, cut and
sheet from the GDS, and compares the average and RMS loads with the kit's
technology LEF limits at a 90 C junction. The worst load is a finger strap's
metal 1 at 0.64 of its 2.8 mA/um average limit (tt), with 26 mA of average
and 38 mA of RMS current a device. via1 reaches 0.47 of its limit and metal 3
0.12. The LEF gives no figure for li1, licon or a cut's RMS current, so these
are not checked, and the resistance of the 0.23 um metal 1 gate buses is not
in any figure.

.. image:: driver_layout.png

.. image:: bias_divider_layout.png

.. image:: bias_generator_layout.png

Results at every corner
-----------------------

The table below comes from the whole ``signoff run signoff/daesp.toml`` of
revision 6631e98, with all four blocks extracted. Each cell gives the value
at that corner, then its extra runs after a slash: at 3.6 V for the stress
rows, at 85 C and 3.6 V for the fast-corner stress row, and at 85 C (and
3.0 V at ff) for the rows kept from the crossings. Each mismatch row is given
over its 20 samples. The corners are tt (3.3 V, 27 C), ss_cold_low and
ss_cold_high (3.0 V, -40 C, low and high resistors and capacitors),
ss_hot_high (3.0 V, 85 C) and ff_cold_low (3.6 V, -40 C).

.. include:: datasheet_table.rst

Each drawn block is also judged alone by its own configuration, on its
extraction, in the whole runs of the same revision. The power stage
(``signoff/power_stage.toml``) runs at 3.6 V for its stress row and at 85 C
and 3.6 V for electromigration.

.. include:: datasheet_stage_table.rst

The driver (``signoff/driver.toml``) is loaded by its tank and the extracted
stage's input at the high-range bias. k_driver is the lower Rollett k of its
differential and common-mode two-ports from 0.1 to 10 GHz, and the
neutralization rows read each half's MIM and wiring from the extraction.
s12_driver_differential is the largest differential S12 magnitude from 2.40 to
2.48 GHz, the isolation that the neutralization is for. The driver's table is
from the whole run of the same revision.

.. include:: datasheet_driver_table.rst

The divider (``signoff/bias_divider.toml``) biases the extracted stage on the
stage bench at 3.6 V.

.. include:: datasheet_bias_divider_table.rst

The bias generator (``signoff/bias_generator.toml``) drives the extracted
stage's M1 gates alone. The overshoot row gives the low range, then the high
range after the slash. The well row counts the M2 replica's wells that the
GDS traces to a net other than their own.

.. include:: datasheet_bias_generator_table.rst
