DAESP design review
===================

The plan was read against the specification before design work started, and
a second reading followed later. Each finding below gives the failing case,
its severity, the fix carried by the design, and the bench or run that shows
the fix holds. Where the part is not built yet, the finding says so and its
item stands in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 26 24

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - Taps set as fixed fractions of VDD leave M1 about 0.5 V at ss, -40 C,
       3.0 V, so the swing and P1dB collapse at low supply.
     - Blocking
     - vg4 is VDD. The divider returns to a diode-connected nfet_01v8 foot
       with three equal resistors, so the taps follow Vgs. Taps designed at
       ss, -40 C, 3.0 V.
     - ``power_high`` at ss_cold_low and ss_cold_high (p1db_high, pae_high),
       with the DC Vds of each device printed.
   * - R2
     - Bodies on vss raise M4's threshold by 0.2 to 0.35 V and take M3 and M4
       to a VBS outside the model's fitted range.
     - Serious
     - M2 to M4 each sit in an isolated p-well tied to the source inside a
       deep n-well tied to the drain. The well junctions are not the kit's
       diodes. The cell ``well_junctions`` beside the stage adds each
       junction as a fixed capacitance at its DC bias, less what Magic
       extracts (R15). The kit's p-well diode made every transient eight
       times slower, and a fixed capacitance carries no junction current,
       which stays negligible while every junction is reverse-biased.
     - ``power_high`` prints ``well_reverse_min_v``, the lowest reverse bias
       of every well junction at P1dB.
   * - R3
     - Gate capacitors from the small-signal gm and without Cgd leave M1 with
       most of the swing.
     - Serious
     - C2 to C4 from the full stacked-transistor load equation with Cgd, node
       and well capacitances and the fundamental transconductance, in
       ``scripts/gate_capacitors.py``, then tuned in simulation.
     - ``power_high`` prints ``swing_share_m1`` to ``swing_share_m4`` at
       P1dB, and vds_peak runs at every corner.
   * - R4
     - The stress budget left out the inner-node second harmonic and the MIM
       spread, about 2.09 V on M4 at ss, -40 C, 3.6 V with high MIM.
     - Serious
     - M4's DC falls to its own Vgs, the output network's shunt capacitors
       lower the common-mode impedance at 4.88 GHz, and the design target is
       1.85 V.
     - vds_peak at all five corners at 3.6 V.
   * - R5
     - RANGE switches with their sources on the replica diode nodes cannot
       turn on at the 1.2 V input-high level.
     - Blocking
     - nfet_01v8 switches with their sources on vss, in series with extra
       NMOS mirror legs.
     - ``chain`` drives RANGE at 1.2 V through 1 kohm at every corner
       (function rows).
   * - R6
     - The M1 replica's cascode sits in triode, so the stack current is 10 to
       20 % high and moves with VDD.
     - Minor
     - The M1 replica is held at M1's DC drain voltage by a cascode replica of
       M2 and a source follower that closes the loop.
     - ``quiescent`` prints the stack current at 3.0 V and 3.6 V.
   * - R7
     - A 5 nH driver load resonates near 3 GHz and costs 5 to 10 dB of gain.
     - Serious
     - The load is sized on the real drain node of the whole chain. It came
       out at 9.5 nH, because M1's gate is seen through its 2 pF DC block.
     - ``sparams`` gain_min_db over 2.40 to 2.48 GHz at every corner.
   * - R8
     - Cross-coupled neutralization doubles Cgd for the common mode, which no
       two-port through the baluns can see.
     - Serious
     - A four-port at the core, reduced to its differential and common-mode
       two-ports, and a common-mode current kick in the chain transient.
     - ``sparams`` prints mu for both modes in both ranges (rows
       mu_common_high and mu_common_low), and ``chain`` prints the kick's
       decay (row kick_decay).
   * - R9
     - With C2 and C4 swapped, M1 clips first and M4 stays under 2.0 V, so
       the stress row would not catch the fault.
     - Serious
     - The stress fault feeds M4's gate from the vg3 tap. The swap is kept
       for the model.
     - The planted fault ``tests/faults/m4_gate_on_vg3.patch`` must fail
       vds_peak.
   * - R10
     - No planted fault moved a figure of the model.
     - Minor
     - The model's own P1dB is a row that the C2 and C4 swap must fail.
     - Not built. The model bench and its fault are pending.
   * - R11
     - About 47 sweeps at 6.4 ps steps did not fit the CPU budget.
     - Serious
     - One transient per sweep with 2 dB steps to 15 dB below compression and
       0.5 dB steps after, 40 settling and 10 measured cycles a level.
     - The README records each bench's CPU time at tt.
   * - R12
     - No corner had M1's worst headroom (slow, cold, 3.0 V, low MIM).
     - Serious
     - Five corners, with ss_cold_low and ss_cold_high.
     - Every row runs at ss_cold_low.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 26 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - S1
     - Once the power stage is drawn, the binding rows could still run on the
       schematic stage, with neither estimated nor extracted parasitics.
     - Serious
     - Every ``daesp`` bench must include the power stage netlist extracted in
       the same run, and fail without it. The estimated loads in
       ``spice/wires.spice`` are dropped only when that netlist is used.
     - Not built. The drawn power stage is pending, and the rule is written
       in its pending row.
   * - S2
     - With a plain resistor foot, M1 could peak near 2.09 V at ff, 85 C,
       3.6 V with low MIM, a crossing that no locked corner runs.
     - Serious
     - The diode-connected foot is part of the divider, so the taps follow
       Vgs.
     - Project row vds_peak_fast_hot runs ``power_high`` at ff_cold_low's
       process and MIM, 85 C and 3.6 V.
   * - S3
     - The replica loop of the bias generator has high gain and no deliberate
       dominant pole, about 12 degrees of phase margin by estimate.
     - Serious
     - A dominant-pole capacitor at the loop's high-impedance node.
     - ``bias_step`` steps IREF by 10 % in both ranges at every corner with
       the real power stage as vb1's load, and rows hold its overshoot and
       settling.
