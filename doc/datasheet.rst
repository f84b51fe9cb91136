DAESP datasheet
===============

DAESP is a 2.44 GHz two-range differential power amplifier on SKY130. You
drive it from a 50 ohm source through the off-core input balun, and it
delivers its power into 50 ohm through the off-core output match and balun,
which also feeds VDD to the stack drains. Every figure on this page is from
the whole sign-off runs of revision df6e92a, on the extracted power stage with
the schematics of the driver, the divider and the bias generator and the
estimated wire loads between the blocks. The model's figures are not built
yet.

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
revision df6e92a. Each cell gives the value at that corner, then its extra runs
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

Not yet shown
-------------

The model rows (model P1dB, its agreement with the transistors within 0.5 dB,
and two-tone IMD3 at 6 dB back-off) are not built. Figures at the crossings
of process, temperature, supply and passives outside the five corners are in
``doc/crossings.rst``.
