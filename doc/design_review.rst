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
       The swap turned out too weak (R24), and C4 left out is the fault.
     - The planted fault ``c4_left_out`` fails model_p1db_high.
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
       the same run, and fail without it. The estimated loads between blocks
       stay (R18).
     - ``signoff/daesp.toml`` gives ``power_stage`` its layout and its
       merged extraction, which ``make extracted`` writes in the same CI run.
       signoff fails every bench when that file is missing.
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

Third review
------------

The landed schematic was simulated outside the sign-off runs, and the layout
step was read against the extraction rules of the kit's Magic technology.
The worst figures below are from the whole ``signoff run
signoff/daesp.toml`` and ``signoff run signoff/power_stage.toml`` of revision
df6e92a, on the extracted power stage.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 26 24

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R13
     - A 100 ns supply ramp to 3.6 V with RANGE high took vb1 to 2.17 to
       2.77 V for about 300 ns, drew up to 251 mA and put 2.84 V across M1's
       gate and source. The stage's 2 pF input capacitors couple the driver
       drains, which sit on VDD, into the M1 gates, and the starved replica
       loop drove the follower up while vg2 lagged.
     - Serious
     - A low-threshold PMOS clamps vb1 to the replica source until the M2
       replica conducts, a 100 ns RC pulse from VDD holds vb1 and the
       replica drain low after a fast ramp, and vg4's filter capacitor
       returns to vdd so that M4's gate follows the ramp.
     - ``startup`` runs 100 ns and 1 us ramps at every corner and at 3.6 V.
       Rows startup_stress_fast and startup_stress_slow (worst 1.70 V),
       startup_vb1_fast and startup_vb1_slow (worst 0.86 V),
       startup_settle_fast and startup_settle_slow.
   * - R14
     - LVS refuses the ideal p-well capacitors and the well diodes inside the
       stage, and eight of the twelve junctions sit on inner nodes that no
       element outside an extracted cell can reach.
     - Blocking
     - node1 to node3 of each side are ports of ``power_stage``, labelled on
       metal. The junctions are the cell ``well_junctions``, instanced beside
       the stage by the top level and the stage bench.
     - LVS in ``signoff run signoff/power_stage.toml`` (32 devices and 15
       ports match), and every bench on the extracted netlist.
   * - R15
     - Magic holds each well junction only as 120 aF/um2 of area
       capacitance, 33 fF against the kit's 96 fF for a drawn p-well at
       0.8 V.
     - Serious
     - The layout script prints each well's area and perimeter (274.5 um2
       and 83.4 um for a p-well, 408.6 um2 and 95.4 um for a deep n-well),
       and ``well_junctions`` adds the kit's junction at the node's DC bias
       less Magic's area capacitance.
     - vds_peak on the extraction at every corner (worst 1.84 V), and
       vds_peak_stage (worst 1.97 V).
   * - R16
     - A deep n-well ring tied to its source passes LVS and silently moves
       about 49 fF from the drain to the source.
     - Serious
     - ``daesp/well_ties.py`` reads the extracted netlist and holds each
       p-well's area capacitance between its source and drain and each deep
       n-well's between its drain and vss (row well_ties, 1.196 on the
       drawn stage).
     - ``tests/test_well_ties.py``, and the planted fault
       ``tests/faults/m3_ring_on_source.patch``, which ties M3's ring to its
       source and reads 0.017.
   * - R17
     - Magic extracts every finger as a device, 512 MOSFETs in the stage,
       which would take the sign-off to hours of CPU.
     - Serious
     - ``daesp/merge_fingers.py`` merges each device's parallel fingers into
       one instance with summed areas, oriented by its body, and keeps every
       extracted capacitor. Both configurations point ``extracted`` at it.
     - ``tests/test_merge_fingers.py``, signoff's own match and capacitance
       check of the merged netlist, and the comparison with Magic's own
       netlist in the design notes.
   * - R18
     - Dropping the wire estimates would remove routing between blocks that
       the stage's extraction does not hold.
     - Serious
     - ``spice/wires.spice`` keeps every entry until the top level is drawn.
     - gain_high on the extraction at every corner (worst 18.1 dB).
   * - R19
     - On the extracted stage the band gain fell to 13.2 dB at typical. The
       stage's extracted input capacitance pulled the 9.5 nH driver tank
       down to 2.24 GHz, and the 40 um driver pair, at about 0.5 V of
       overdrive, gave only 4.8 mS, so more current bought almost no gain.
     - Blocking
     - The driver pair is 80 um wide at the same 1.5 mA a side (8 mS), its
       replica and neutralization follow, the tank is 7.9 nH with Q = 10,
       and the driver's shunts are 5 kohm.
     - gain_high and function at every corner (worst 18.1 and 18.4 dB).
   * - R20
     - The README's commands needed Python packages installed by hand, and
       ``.ci/run`` assumed every system tool.
     - Minor
     - ``make test`` and ``make sim`` install the Python packages that the
       project imports when an import fails. ``.ci/run`` installs make,
       patch, rsync and git from Debian's packages where they are missing,
       and stops with a line that names any EDA tool or kit it cannot find.
     - ``.ci/run`` on a clean clone with an empty HOME.
   * - R21
     - The README's CPU time (24 minutes) did not match a clean clone's
       whole run (44.5 CPU minutes and 7.4 minutes of wall time).
     - Minor
     - Every figure in the README and the datasheet names the run that made
       it, and the CPU times come from that run.
     - The README's CPU table.
   * - R22
     - The corners leave out crossings that the specification's ranges
       allow, and mismatch was run only on the low-range idle current.
     - Serious
     - ``make crossings`` runs each block's shortest bench at the 16
       crossings and power_high where a power row is nearest its limit.
       Mismatch rows with 20 samples hold the high-range idle current, the
       stack current against its replica in both ranges, and k and mu in
       both ranges.
     - ``doc/crossings.rst``, and the rows idle_high_mismatch,
       stack_replica_low_mismatch, stack_replica_high_mismatch and the k and
       mu mismatch rows.
   * - R23
     - At 85 C and 3.0 V with low res and cap, a crossing that no corner
       holds, PAE fell to 19.0 and 19.9 % and the band gain to 14.8 dB, and
       at ff, 85 C, 3.6 V with high res and cap a 100 ns ramp put 2.005 V
       across M4.
     - Serious
     - About 0.16 V of DC moves from M3 to M1 in the divider, the driver's
       shunts are 5 kohm, and vg4's filter capacitor returns to vdd.
     - ``make crossings`` (``doc/crossings.rst``), and the project rows
       pae_hot_low_passives_ss, pae_hot_low_passives_ff,
       p1db_hot_low_passives_ff and gain_hot_low_passives_ff in CI.

Fourth review
-------------

The model, its planted fault and the long sweeps were read against the
specification's model paragraph and the architecture's fault list while they
were built. The figures below are from ``signoff sim signoff/daesp.toml model``
at each corner on the extracted power stage, and from copies with the fault
patches applied and the stage drawn and extracted again.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 26 24

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R24
     - The planned model fault, C2 and C4 swapped in the netlist and the
       layout script, moves the model's P1dB only from 14.64 to 13.44 dBm at
       ss_hot_high (transistors 14.48 to 13.42 dBm, and 16.41 to 15.21 dBm at
       tt), so it never takes the model below 12 dBm and model_p1db_high
       cannot catch it. On the extraction it does break the stress row
       (2.37 V at tt and 3.6 V), which R9 had not expected from the
       schematic.
     - Serious
     - The swap stays in as a listed miss. The model's fault is the nearest
       gate capacitor slip that the row catches, both halves of C4 left out
       of the netlist and the layout script, which gives a model P1dB of
       10.58 dBm at ss_hot_high.
     - The planted faults ``c4_left_out`` (must fail model_p1db_high) and
       ``c2_c4_swap`` (listed in ``signoff/pending``).
   * - R25
     - The driver block is loaded by the stage with its drains held at the
       supply, so near compression it sees a slightly different stage input
       than in the chain. At tt its drain swing is up to 0.2 dB lower and its
       phase up to 7 degrees different.
     - Minor
     - Both block runs meet at the stage's input node, and the stage block is
       driven through the driver's output resistance and tank. The model's
       P1dB stays within 0.33 dB of the transistors at every corner, and the
       AM-PM plot shows the remaining phase difference.
     - model_agreement at every corner.
   * - R26
     - With C4 left out the model's P1dB is 2.76 dB above the transistors'
       at ss_hot_high (10.58 against 7.82 dBm), because the driver block's
       stage cannot swing its output and misses how the mis-sized stack
       loads the driver.
     - Minor
     - The model is fitted and judged on the designed stack only. The
       datasheet says so.
     - The fault run of ``c4_left_out`` at ss_hot_high.
   * - R27
     - Two-tone IMD3 at 6 dB back-off is about -20 dBc at every corner
       against the stretch row's -30 dBc. The output phase turns by
       40 degrees up to P1dB, and the gain expands by about 1.6 dB.
     - Minor
     - None adopted. The phase turn of the driver's tank, as M1's Miller
       capacitance falls with drive, is the main cause. Three attempts are
       in the design notes, and the row stands in ``signoff/pending``.
     - imd3_backoff at every corner, and ``make model-sweeps``
       (``doc/model_sweeps.rst``).
   * - R28
     - A carrier whose 64th of a cycle loses digits in ngspice's six-digit
       print of the time step places a sample on the next level's ramp, and
       the power measurement refuses the sweep. It happened at 2.42 and
       2.48 GHz.
     - Minor
     - ``scripts/frequency_sweep.py`` moves each carrier by at most 0.63 ppm
       to a value whose step prints exactly. 2.44 GHz already prints exactly.
     - ``make frequency`` (``doc/frequency_sweep.rst``), 10 of 10 sweeps
       measured.
   * - R29
     - The datasheet's power plot gave output power against input power with
       no PAE, and the S-parameter plot gave k without mu.
     - Minor
     - The plots give gain and PAE against output power in both ranges, and
       k and mu in both ranges.
     - ``make plots``.

Fifth review
------------

The plan to draw the driver, the divider and the bias generator was read
against the built netlists, benches and the last whole run, and the findings
from the run of 20 mismatch samples at ss_hot_high were added. The figures
below are from the whole ``signoff run signoff/daesp.toml`` of revision
57e8595, with all four blocks extracted, unless a row names another run.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 26 24

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - D1
     - quiescent and bias_step read the replica currents as device probes.
       Once the bias generator is extracted, signoff renumbers its devices
       and the merged netlist names each device after its first finger, so
       the vectors are gone and idle_low, the mismatch rows and the bias step
       rows fail as checks that cannot run.
     - Blocking
     - The bias generator returns the M1 and driver replica sources through
       the ports stack_sense and driver_sense. The top level ``daesp`` ties
       both to vss, and ``daesp_core`` brings them out. Each bench reads the
       current in a zero-volt source on the port. No bench reads a device.
     - quiescent and bias_step at tt on the extracted bias generator gave the
       schematic's levels (vb1 0.721 and 0.749 V, stack 2.26 and 3.36 mA a
       side), and every row of the whole run.
   * - D2
     - The harmonic-tuned mode's thinnest margins sit at crossings that it
       would not run, and its PAE aim was past its 2/sqrt(3) bound.
     - Serious
     - Not built in this revision. The mode is beyond the specification,
       and its rows come with its network.
     - None yet.
   * - D3
     - Two of the three linearity candidates add capacitance that falls with
       drive, which turns the tank the wrong way.
     - Serious
     - Not built in this revision. The stretch row imd3_backoff stands in
       ``signoff/pending``.
     - imd3_backoff at every corner.
   * - D4
     - A differential k on the driver alone stays near 46 with 22 % of CNEU
       missing, and a layout imbalance between the halves moves only the
       common mode.
     - Serious
     - k_driver takes the lower k of the driver's differential and
       common-mode two-ports, project rows hold mu of both above 1, and
       ``daesp/neutralization.py`` reads each half's extracted CNEU (MIM and
       wiring) and bounds the difference at 0.5 fF. The specification's
       fault, each CNEU on its own side's drain, leaves the common mode as it
       is, and k_driver stays at 2.32 at worst, so it is a listed miss. The
       row cneu_present catches it, and a tenfold gate feed is the slip that
       k_driver catches.
     - ``signoff run signoff/driver.toml``: k_driver 2.32 at worst
       (ss_cold_high), halves within 0.002 fF,
       ``tests/test_neutralization.py`` with an imbalanced case that must
       fail, and the faults cneu_same_side (listed), cneu_same_side_present
       and feed_length_slip.
   * - D5
     - A replica ring strapped to vss passes LVS and every simulation.
     - Serious
     - The well tie check traces each of the replica's wells to its labelled
       net in the GDS, because the extracted capacitances could not tell the
       fault (1.80 and 6.2 times the area capacitance with the ring on vss).
     - replica_well_ties in ``signoff/bias_generator.toml``, its test case
       with the ring on vss, and the planted fault replica_ring_on_vss.
   * - D6
     - 20 mismatch samples at ss_hot_high spread the band gain over 16.28 to
       19.33 dB, P1dB over 13.97 to 14.92 dBm and PAE over 23.4 to 24.8 %,
       because a one-finger, minimum-length M1 replica set the class-AB stack
       current to about 9 % a sigma.
     - Serious
     - The M1 and M2 replicas are four fingers each in common centroid, at
       M1's current density, and the stack mirror gives 14 times the stack
       leg. Project rows hold the band gain, P1dB and PAE at ss_hot_high over
       20 samples to the specification's limits.
     - gain_high_mismatch_slow, p1db_high_mismatch_slow and
       pae_high_mismatch_slow: 17.04 to 18.39 dB, 14.39 to 14.75 dBm and
       24.2 to 24.7 %. The stack over replica ratio at tt spans 0.94 to 1.06
       in both ranges.
   * - D7
     - Each finger strap of the stage carries about 1.25 mA peak, above the
       kit maintainers' estimate for its width, and no electromigration
       check was run.
     - Serious
     - ``daesp/electromigration.py`` senses every stack terminal in a copy
       of the extracted stage, reads the straps, cuts and sheets from the
       GDS, and compares the average and RMS loads at 3.6 V, 85 C and P1dB
       with the technology LEF's limits. A strap's metal 1 carries the share
       of the mcon cuts beyond each section.
     - electromigration in ``signoff/power_stage.toml``: 0.64 of the limit at
       worst (metal 1 average, tt), ``tests/test_electromigration.py``.
   * - D8
     - The datasheet did not say what each range is for. The low range had
       the higher P1dB and about 5 dB less gain.
     - Minor
     - The datasheet gives gain, supply current and PAE at 0 and 10 dBm of
       output in both ranges, from the power sweeps of the whole run.
     - ``power_post --at-output 0 10`` on power_high and power_low, and
       ``scripts/datasheet_table.py --points``.
   * - D9
     - The drawn driver adds about 30 fF to each drain and 5.8 fF of wiring
       around each CNEU, so the extracted driver was under-neutralized and
       the chain peaked at 2.345 GHz. With the tank re-centred at 7.2 nH the
       chain expanded less, and PAE at ff, 85 C, 3.0 V with low passives
       fell to 19.99 %.
     - Serious
     - CNEU is 3.41 um (25.3 fF), the shunts 9.3 kohm and the tank 7.35 nH,
       which peaks the chain near 2.415 GHz at tt.
     - pae_hot_low_passives_ff 20.45 %, gain_hot_low_passives_ff 15.80 dB,
       and the driver's S12 in the design notes.

Sixth review
------------

The landed drawn core was run on a clean clone, and the plan for linearity,
sweep cost and the harmonic mode was read against the netlists, benches and
the last whole run. The figures below are from ``.ci/run`` on a clean clone of
revision 933f711, with all four blocks extracted, unless a row names another
run.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 26 24

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - E1
     - Each feed choke's Q = 10 loss was a series resistance that carried the
       side's DC current, so the drains fell from 3.57 V at idle to 3.36 V at
       P1dB at ss_cold_high and 3.6 V and no stress row saw the full supply.
     - Blocking
     - The chokes keep Q = 10 at f0 as a parallel resistance of Q w0 L (920
       ohm across 6 nH) with 0.1 ohm of board DC resistance in series. The
       driver tank's loss moved the same way (1137 ohm across 7.35 nH). C4
       was cut from 55 to 33 fF halves to re-centre the stress, in netlist,
       layout and fault patches.
     - vds_peak 1.805 V at worst (ss_hot_high, 3.6 V), vds_peak_fast_hot
       1.847 V, stage alone 1.835 V and divider stage 1.83 V at
       ss_cold_high, 3.6 V. The power benches print drain_dc_v, 3.595 V at
       P1dB on the stage bench at ss_cold_high, 3.6 V (``signoff sim``, this
       session).
   * - E2
     - The lossy lattice baluns left a common-mode f0 voltage of about 0.23
       of each side's swing at the drains, so M4 peaked 0.22 V higher on one
       side than the other.
     - Serious
     - Balanced centre-tapped transformer baluns of Q = 10 elements judge
       the rows, at the input and the output. The lattice stays for one
       stress row at ss_cold_high and 3.6 V. The benches standins and
       standins_lattice print each stand-in's balance at f0 and each drain's
       common-mode load at 2f0, and the datasheet states what the core needs
       of the integrator's balun.
     - standin_output_balance and standin_input_balance 0, drain_balance_high
       3e-5, common-mode load 21.1 ohm at 2f0 on the transformer and 61.0 and
       60.8 ohm on the lattice (balance 0.105 and 0.100, standins_lattice
       printed by ``signoff sim``, no row). vds_peak_lattice 1.793 V. The two
       M4 peaks of the stage bench at ss_cold_high, 3.6 V both read 1.8347 V
       (read from the sweep of this session's ``signoff sim``).
   * - E3
     - Holding the driver's phase still also removes the gain expansion that
       holds PAE at ff, 85 C, 3.0 V with low passives.
     - Serious
     - Later work, with the linearity tries. The re-centred stress and the
       repaired feeds took that PAE from 20.45 to 24.09 % without expansion
       from a new element.
     - pae_hot_low_passives_ff 24.09 %, pae_hot_low_passives_ss 24.26 %. Each
       linearity try will record these crossing figures.
   * - E4
     - The core's differential mu, where over-neutralization shows, was
       judged only at tt.
     - Serious
     - Rows on the differential mu in both ranges at the five corners, read
       from the sparams runs that already ran. The doubled cross-coupling
       fault comes with the cross-coupled capacitors, in later work.
     - mu_differential_high and mu_differential_low, 1.0044 at worst, at
       0.1 GHz, where the lossless chokes reflect almost all that reaches
       them.
   * - E5
     - A 3f0 termination cannot reach the drains through their own
       capacitance.
     - Serious
     - Later work, with the harmonic-tuned mode, which is beyond the
       specification and not built.
     - None yet.
   * - E6
     - The specification's driver slip, each CNEU on its own side's drain,
       moves no k or mu row.
     - Serious
     - A project row on the driver's differential \|S12\| over 2.40 to 2.48
       GHz, at most -36 dB, between the clean worst corner and the slip. The
       k_driver fault entry stays a listed miss.
     - s12_driver_differential -45.7 dB at worst (ss_cold_high), the fault
       cneu_same_side_isolation caught at -24.4 dB, in ``signoff run
       signoff/driver.toml``.
   * - E7
     - A clean clone's CI took 33 minutes of wall time and 222 CPU minutes,
       most of it in the 53-level power sweeps.
     - Serious
     - The high-range sweep holds 36 levels with settling scaled to each
       step, and ``make sweep-check`` holds a steady tone for 600 cycles at
       the sweep's input P1dB at tt and ss_hot_high.
     - One sweep at tt 36.8 against 75.4 CPU s, P1dB within 0.016 dB and PAE
       within 0.036 points of the old sweep, within 0.031 dB of the steady
       tone (hand runs on the networks of revision dff35cc). ``.ci/run`` took
       14.6 minutes of wall time and 90 CPU minutes on 8 cores.
   * - E8
     - ``make sim`` ran the mismatch samples at tt, one bench after another,
       and took 20 minutes from a fresh clone.
     - Minor
     - ``make sim`` runs each bench once at tt without samples, three benches
       side by side.
     - A fresh clone of revision ce54d85 with an empty HOME: 3.7 minutes of
       wall time and 9.6 CPU minutes.
   * - E9
     - The datasheet named the lattice baluns behind the port figures, through
       which PAE falls below 20 % at ff, 85 C, 3.0 V, low passives.
     - Serious
     - The datasheet names the transformer baluns.
     - Documents only, not measured in the project.

Seventh review
--------------

The linearity work on the drawn stage was read against findings D3, E3 and
E4. The figures below are from ``signoff sim`` runs at revisions 11c24b8
and 87ef66e with all four blocks extracted, unless a row names another run.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 26 24

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - D3
     - Two of the three linearity candidates worked the wrong way, and the
       driver tank turned as M1's Miller capacitance left the stage input
       with drive.
     - Serious
     - Cross-coupled 6.5 um MIM capacitors from each M1 gate to the other
       side's node 1, drawn across the centre line with equal routes, whose
       differential capacitance rises as M1's gain compresses. Their
       extracted balance is a project row with a case that must fail.
     - Model IMD3 at 6 dB back-off -25.5 dBc at worst (ss_cold_high), from
       -23.0 dBc. 8.8 um gave -29.2 dBc but failed k_driver, and the size
       was cut to 6.5 um (design notes, attempt 7). cross_balance 0.15 fF,
       cross_present 81 fF at ff_cold_low, and
       tests/cases/stage_cross_imbalanced.spice fails the bound in
       ``make test``. The stretch row stays pending, with the
       bound analysed in the design notes (Linearity at back-off).
       ``make two-tone`` at revision 87ef66e gives -24.72 dBc on
       transistors against the model's -25.62 dBc at tt, and -25.20 against
       -25.53 dBc at ss_cold_high, the model's worst corner.
   * - E3
     - Holding the driver's phase still also removes the gain expansion that
       holds PAE at ff, 85 C, 3.0 V with low passives.
     - Serious
     - Each try recorded PAE, P1dB and band gain at ff and ss, 85 C, 3.0 V
       with low passives. A higher stack idle current (attempt 6) was
       rejected on them.
     - Attempt 5 at 8.8 um: pae_hot_low_passives_ff 22.56 %, from
       24.09 %, p1db_hot_low_passives_ff 13.28 dBm, gain_hot_low_passives_ff
       19.67 dB, pae_hot_low_passives_ss 24.36 %. Attempt 6: 18.27 % and
       11.64 dBm, both missed. The drawn 6.5 um, in the whole run of
       revision 6631e98: 23.40 %, 13.57 dBm, 18.93 dB and 24.25 %.
   * - E4
     - The core's differential mu, where over-neutralization shows, was
       judged only at tt, and no fault checked the cross-coupling's size.
     - Serious
     - The mu rows in both ranges at the five corners, and a planted fault
       with the cross-coupled capacitors drawn at twice their width in
       netlist and layout, aimed at mu_differential_low.
     - mu_differential_low 1.0044 at every corner, at 0.1 GHz. The fault
       reads 0.982 at ss_hot_high and k_driver -71.7 at tt (sparams and
       driver_stability runs on the re-extracted fault of revision 87ef66e),
       and the faults checks of daesp and driver in CI aim at both.
