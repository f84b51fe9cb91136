DAESP datasheet
===============

DAESP is a 2.44 GHz two-range differential power amplifier on SKY130, for the
transmit path of a low-power radio. You drive it from a 50 ohm source through
the off-core input balun, and it delivers its power into 50 ohm through the
off-core output match and balun, which also feeds VDD to the stack drains. A
neutralized thick-oxide driver pair with an inductive tank drives a four-stack
of nfet_01v8 devices on each side, whose upper gates return to ground through
split MIM capacitors so that the four devices share the drain swing.

::

                 off-core, Q = 10                                      off-core, Q = 10
    RFIN 50 ohm --[input balun]--> driver ==> power_stage ==> [output match, balun] --> RFOUT 50 ohm
                                     ^  ^        ^  ^  ^               ^ VDD feed
                          driver_load|  |vbd  vb1|  |vg2, vg3          |  vg4
                           (lumped L)   |        |  +--- bias_divider <+-- VDD
    IREF, RANGE ---------------> bias_generator -+

Every transistor figure on this page is from the whole sign-off runs of
revision 6bbb373, on the extracted power stage with the schematics of the
driver, the divider and the bias generator and the estimated wire loads
between the blocks. The model's figures come from the model bench of the same
runs, whose block runs simulate the same netlists.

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
range is on, with the stack idling at about 3.4 mA a side and the driver at
about 1.5 mA a side. At 0.4 V or less, or with the pin open, the low range
idles at about 2.3 mA a side in the stack and 0.8 mA a side in the driver.
The bias generator needs the 20 uA reference current at IREF. Without it every
mirror is off and the stack draws only leakage.

Both ranges run the stack in deep class AB, so the supply current rises with
drive. At high-range P1dB at typical the amplifier draws about 45 mA.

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
``signoff run signoff/daesp.toml`` of revision 6bbb373. A row given at
typical only is a mismatch row (20 samples at tt) or was run at typical alone.
The model rows come from the ``model`` bench of the same run, whose model is
fitted at each corner to block runs of the extracted stage.

.. include:: datasheet_summary.rst

All rows are met except the stretch row imd3_backoff, which gates nothing
and stands in ``signoff/pending`` with the attempts made on it.

Curves at typical
-----------------

Gain and PAE against output power in both ranges, from the power_high and
power_low runs at tt of the same whole run (extracted stage). The high range
expands its gain by about 1.6 dB before it compresses.

.. image:: power_tt.png

S21 from 0.1 to 10 GHz, Rollett k and Edwards-Sinsky mu in both ranges, from
the sparams run at tt of the same whole run (extracted stage). k stays above
300 and mu above 1 at every corner.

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
     - its tank, the wire estimates and the extracted stage's input, with the
       stage's drains held at the supply
     - drain voltage over the generator's open-circuit peak
   * - stage
     - a generator behind the driver's 2.5 kohm a side, 0.1 pF and its tank
     - the output feed, the output match and balun, 50 ohm
     - output voltage over the stage's input voltage

Each curve is fitted as a memoryless polynomial of the input peak with complex
coefficients, of the lowest order up to 12 that stays within 0.05 dB and
0.5 degrees of the block run, or else of the order that comes closest. The
stage curve needed order 12 at four corners, and at ss_cold_low and
ss_cold_high it stays only within 0.058 and 0.067 dB. The model cascades the two curves at the stage's
input node and finds its own P1dB from its own sweep. The bench also runs the
transistor sweep of the whole chain, and prints the difference.

.. list-table::
   :header-rows: 1

   * - Corner
     - Model P1dB (dBm)
     - Model minus transistors (dB)
     - IMD3 at 6 dB back-off (dBc)
   * - tt
     - 16.47
     - +0.06
     - -20.2
   * - ss_cold_low
     - 14.74
     - +0.17
     - -20.9
   * - ss_cold_high
     - 15.66
     - +0.20
     - -20.0
   * - ss_hot_high
     - 14.64
     - +0.16
     - -20.6
   * - ff_cold_low
     - 16.98
     - -0.33
     - -21.1

The model agrees with the transistors within 0.5 dB at every corner, but only
for the stack as designed. With C4 left out, the planted fault, the model
reads 10.58 dBm at ss_hot_high against 7.82 dBm on transistors (the fault
run of the same whole run), because the driver block's stage cannot swing its
output.

The figure below, from ``make model-sweeps`` at revision acf3fd9, sets the
model's gain and output phase against the chain's transistor sweep at tt and
at ss_hot_high. The transistors' AM-PM is 34 degrees at P1dB at tt and 35 at
ss_hot_high, and near P1dB the model's is up to 7 degrees larger.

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
   * - ``make frequency``
     - power sweeps on transistors from 2.40 to 2.48 GHz at tt and
       ss_hot_high
     - ``doc/frequency_sweep.rst``
   * - ``make crossings``
     - each block's shortest bench at the 16 crossings of process,
       temperature, supply and passives
     - ``doc/crossings.rst``

The figures below are from ``make model-sweeps`` at revision acf3fd9 (model,
tt and ss_hot_high) and from ``scripts/frequency_sweep.py`` at the same
revision (transistors with the extracted stage, tt and ss_hot_high). At tt
IMD3 on the model is -42 dBc 24 dB below P1dB and passes -30 dBc about 18 dB
below. It rises to about -20 dBc 10 dB below P1dB, where the gain expansion
peaks, and stays near -20 dBc up to P1dB. The main cause is AM-PM. The
driver's tank turns by about 30 degrees as the stage's input capacitance
falls with drive, and the design notes record three attempts to reduce it.
Down the back-off sweep the model's PAE stays within 0.7 points of the
transistors' at both corners.

.. image:: model_sweeps.png

Across 2.40 to 2.48 GHz on transistors, P1dB moves by at most 0.4 dB, the
sweep's small-signal gain by at most 0.7 dB and PAE by at most 0.6 points.
The lowest figures in the band, all at ss_hot_high, are a P1dB of 14.27 dBm
and a PAE of 24.0 % at 2.40 GHz and a gain of 18.1 dB at 2.48 GHz, each
inside its limit.

.. image:: frequency_sweep.png

Off-core networks
-----------------

The networks in ``spice/networks.spice`` are lumped models whose inductors and
capacitors each have Q = 10 at 2.44 GHz. The input is a lattice balun from
50 ohm to the driver's 200 ohm differential input. The output is a lattice
balun from a 240 ohm differential drain load to 50 ohm, behind 20 pF DC blocks.
The VDD feed is a 6 nH choke to a decoupled centre tap on each drain, with
0.3 pF of shunt capacitance on each drain.

Power stage layout
------------------

The power stage is drawn by ``layout/power_stage.tcl`` in Magic from the
kit's device generators, and ``scripts/layout_plot.py`` draws the picture
below from its GDS. The two sides mirror about the centre line. Each side is a
column of M1 (bottom) to M4, each device 64 fingers of 5 um, with M2 to M4 in
deep n-wells of their own. The halves of C2 to C4 sit at both ends of each
gate bus, and the gate feed resistors and the bias buses run outside the
columns. A substrate ring on vss surrounds the core. The cell is about 230 um
by 118 um (27261 um2).

.. image:: power_stage_layout.png

The source and drain sheets of each device are metal 3, 31.2 um wide, about
1.3 mA per um at the 40 mA peak against the kit maintainers' estimate of
1.5 mA per um. Each finger's own strap is only 0.26 um of metal 1 and metal 2,
5 um long, for about 1.25 mA peak, above their estimate of 0.65 mA per um,
because the 0.48 um finger pitch leaves no room. No electromigration check was
run. The extraction is capacitance only, so the resistance of the 0.23 um
metal 1 gate buses is not in any figure.

The well junctions that Magic holds only as area capacitance are added by the
cell ``well_junctions`` beside the stage, from the well sizes that the script
prints. You can use the stage's inner nodes node1_p to node3_n for that cell
and for probing, and they carry no other load.

Results at every corner
-----------------------

The table below comes from the whole ``signoff run signoff/daesp.toml`` of
revision 6bbb373. Each cell gives the value at that corner, then its extra runs
after a slash: at 3.6 V for the stress rows, at 85 C and 3.6 V for the
fast-corner stress row, and at 85 C (and 3.0 V at ff) for the rows kept from
the crossings. Each mismatch row is given over its 20 samples at typical. The
corners are tt (3.3 V, 27 C), ss_cold_low and ss_cold_high (3.0 V, -40 C, low
and high resistors and capacitors), ss_hot_high (3.0 V, 85 C) and ff_cold_low
(3.6 V, -40 C).

.. include:: datasheet_table.rst

The drawn stage alone is judged by ``signoff run signoff/power_stage.toml`` of
the same revision, at tt, ss_cold_high and ff_cold_low, on its extraction.

.. include:: datasheet_stage_table.rst
