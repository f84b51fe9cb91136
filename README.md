# DAESP

DAESP is a 2.44 GHz differential power amplifier IP on the SKY130 PDK, for the
transmit path of a low-power radio. It has two ranges, chosen by the static
RANGE pin, and delivers its output power into 50 ohm through an off-core
lumped balun. Its main figure is an output P1dB of at least 12 dBm in the high
range.

```
              off-core, Q = 10                                           off-core, Q = 10
 RFIN 50 ohm --[input balun + match]--> driver ==> power_stage ==> [output match + balun] --> RFOUT 50 ohm
                                          ^  ^        ^  ^  ^                 ^ VDD feed (centre tap)
                               driver_load|  |vbd  vb1|  |vg2, vg3            |  vg4 = VDD
                                (lumped L)   |        |  +--- bias_divider <--+-- VDD
 IREF, RANGE ---------------------> bias_generator ---+
```

A neutralized 80 um thick-oxide common-source pair drives a four-stack of
nfet_01v8 devices on each side. The upper three devices of each stack sit in
isolated p-wells inside their own deep n-wells, and their gates return to
ground through split MIM capacitors sized by the stacked-transistor load
equation, so that the four devices share the drain swing. A MIM capacitor
from each bottom gate to the other side's first stack node holds the stage's
input capacitance as the bottom device's gain compresses, which keeps the
driver tank's phase still at back-off. The divider that
biases the stack gates returns to a diode-connected foot, so its taps follow
the stack's Vgs over process, supply and temperature. A cascode-mirror bias
generator holds a four-finger 1/16 replica of the bottom device at its real
drain voltage through a compensated loop, and a clamp with a power-on hold
keeps vb1 near its working level through a fast supply ramp.

All four blocks are drawn, each by one Magic script in `layout/` from the
kit's device generators, and every bench simulates their extractions with the
fingers merged, joined by estimated wire loads that stand for the routing
until the top level is drawn. A behavioural AM-AM and AM-PM model, fitted at
each corner to block runs of the extracted driver and stage, carries the
two-tone and back-off sweeps that are too long for transistor runs.
`doc/datasheet.rst` is the product's datasheet.

![power stage layout](doc/power_stage_layout.png)

## Using it

You need ngspice, Magic, netgen, KLayout, the SKY130 PDK under `PDK_ROOT`,
Python 3, and the project's sign-off command `signoff`. `make sim` and
`make test` install the Python packages that the project imports (numpy,
scipy, scikit-rf, matplotlib, pytest and klayout) when they are missing. Only
a last line of `SIGNOFF PASS` from `signoff run` means that a configuration is
signed off. `SIGNOFF OPEN` means that everything that failed stands in
`signoff/pending`.

| command | what it does |
|---|---|
| `make sim` | draws and extracts the four blocks, then simulates every bench of the amplifier once at typical without mismatch samples, three benches side by side, and prints each bench's figures in turn |
| `make test` | runs the tests of the measurement code |
| `make signoff` | runs `signoff run` on every configuration in `signoff/` |
| `make layout` | draws the four blocks into `build/layout/BLOCK.gds` and prints the well sizes of the stage and the replica |
| `make extracted` | extracts each block and merges each device's fingers into `build/extracted/BLOCK_merged.spice` |
| `make extracted BLOCKS="driver bias_divider"` | draws and extracts only the blocks named, and `make layout BLOCKS=...` only draws them |
| `make crossings` | runs each block's shortest bench at the 16 crossings outside CI and writes `doc/crossings.rst` |
| `make model-sweeps` | runs the model bench at tt and ss_hot_high, sweeps the model in two tones and in back-off, and writes `doc/model_sweeps.rst` with its plots, keeping the section that `make two-tone` writes |
| `make two-tone` | runs the model bench at the five corners, then two tones on transistors at tt and at the corner where the model's IMD3 is highest, and writes the transistor section of `doc/model_sweeps.rst` |
| `make sweep-check` | runs the high-range power sweep at tt, ss_hot_high and ff_cold_low and holds a steady tone at each sweep's input P1dB for 600 cycles, and prints both side by side |
| `make mismatch` | runs the high-range power sweep at 3.6 V at tt and ss_cold_high through each output network, holds a tone at its input P1dB into a 2:1 VSWR load at eight phases, retries each phase where a stack device passes 2.0 V with a lower supply, a lower drive and a 1 dB pad, and writes `doc/mismatch.rst` and the datasheet's `doc/datasheet_mismatch.rst` |
| `make frequency` | runs the high-range power sweep on transistors from 2.40 to 2.48 GHz at tt and ss_hot_high and writes `doc/frequency_sweep.rst` |
| `make plots` | draws `doc/power_tt.png` and `doc/sparams_tt.png` from the typical runs of the last whole `make signoff` |

`$PYTHON_EXE scripts/layout_plot.py BLOCK` draws `doc/BLOCK_layout.png` from
a drawn block.

CI runs `.ci/run`. It installs the system tools that it can, runs
`make test`, draws and extracts the four blocks, runs `signoff run` on every
configuration and prints the pending list.

## Ports

| port | type | description |
|---|---|---|
| rfin_p, rfin_n | input | driver gates, AC-coupled inside the driver, about 100 ohm each |
| rfout_p, rfout_n | output | top drains of the two stacks, returned to VDD by the output network |
| vdd | supply | 3.0 to 3.6 V, ramped in 100 ns or more |
| vss | ground | substrate and the sources of the bottom devices |
| iref | input | 20 uA reference current, sunk |
| range | input | high (at least 1.2 V) selects the high range, low or open the low range |

## Results

Every figure below comes from the whole `signoff run signoff/daesp.toml` in
`.ci/run` on a clean clone of revision 6631e98, on the extractions of all four
blocks with their fingers merged and the estimated wire loads between them.
Every figure at the 50 ohm ports passed the balanced transformer stand-ins.
The worst corner is over tt, ss_cold_low, ss_cold_high, ss_hot_high and
ff_cold_low, and the stress rows run at 3.6 V at every corner.

| figure | limit | typical | worst corner | bench |
|---|---|---|---|---|
| high-range output P1dB | at least 12 dBm | 16.6 dBm | 14.6 dBm (ss_cold_low) | power_high |
| low-range output P1dB | at least 3 dBm | 17.3 dBm | 15.5 dBm (ss_hot_high) | power_low |
| high-range gain, 2.40 to 2.48 GHz | at least 15 dB | 23.3 dB | 22.4 dB (ss_hot_high) | sparams |
| high-range PAE at P1dB | at least 20 % | 32.3 % | 27.6 % (ss_hot_high) | power_high |
| peak Vds of any stack device at 3.6 V | at most 2.0 V | 1.73 V | 1.79 V (ss_cold_high) | power_high |
| peak Vds at ff, 85 C, 3.6 V, low MIM | at most 2.0 V | | 1.79 V | power_high |
| peak Vds at 3.6 V through the lattice baluns | at most 2.0 V | | 1.81 V (ss_cold_high) | power_lattice |
| drains' common-mode over differential f0 at P1dB | at most 0.05 | 0.0003 | 0.0003 (ss_cold_low) | power_high |
| lowest k, 0.1 to 10 GHz, high range | above 1 | 46660 | 414 (ff_cold_low) | sparams |
| lowest k, 0.1 to 10 GHz, low range | above 1 | 72790 | 602 (ff_cold_low) | sparams |
| differential mu, both ranges | above 1 | 1.0044 | 1.0044 (every corner, at 0.1 GHz) | sparams |
| common-mode mu, both ranges | above 1 | 1.0082 | 1.0082 (every corner, at 0.1 GHz) | sparams |
| low-range quiescent current, 20 mismatch samples | at most 9 mA | 6.32 to 7.00 mA | typical only | quiescent |
| chain gain from power-up, RANGE at 1.2 V | at least 15 dB | 23.7 dB | 22.9 dB (ss_hot_high) | chain |
| largest stack terminal voltage, 100 ns supply ramp at 3.6 V | at most 2.0 V | 1.63 V | 1.77 V (ss_hot_high) | startup |
| vb1 peak, 1 us supply ramp at 3.6 V | at most 0.95 V | 0.76 V | 0.84 V (ss_cold_high) | startup |
| vb1 overshoot after a 10 % IREF step, low range | at most 10 % | 0.32 % | 0.35 % (ss_hot_high) | bias_step |
| stack over replica current, 20 mismatch samples, both ranges | 0.75 to 1.25 | 0.91 to 1.06 | typical only | quiescent |
| high-range PAE at 85 C, 3.0 V, low res and cap | at least 20 % | | 23.4 % (ff), 24.3 % (ss) | power_high |
| high-range gain at ff, 85 C, 3.0 V, low res and cap | at least 15 dB | | 18.9 dB | sparams |
| high-range gain, 2.40 to 2.48 GHz, 20 mismatch samples | at least 15 dB | | 21.8 to 22.9 dB (ss_hot_high) | sparams |
| high-range P1dB and PAE, 20 mismatch samples | 12 dBm, 20 % | | 14.4 to 14.9 dBm, 27.1 to 28.2 % (ss_hot_high) | power_high |
| model P1dB, high range (model) | at least 12 dBm | 16.7 dBm | 14.6 dBm (ss_cold_low) | model |
| model P1dB minus transistor P1dB (model) | -0.5 to 0.5 dB | +0.05 dB | +0.23 dB (ff_cold_low) | model |
| two-tone IMD3 at 6 dB back-off, stretch (model) | at most -30 dBc | -25.6 dBc | -25.5 dBc (ss_cold_high) | model |

The differential and common-mode mu sit at their lowest at 0.1 GHz, where the
board chokes, lossless at DC, reflect almost all that reaches them.

Every row is met except the stretch row on IMD3, which gates nothing and
stands in `signoff/pending`. The cross-coupled capacitors took it from
-23.0 dBc to -25.5 dBc at worst. The design notes (Linearity at back-off)
give the attempts and what bounds the size.

Before the replica became four fingers, 20 mismatch samples at ss_hot_high
spread the band gain over 16.3 to 19.3 dB, P1dB over 13.97 to 14.92 dBm and
PAE over 23.4 to 24.8 % (`signoff sim signoff/daesp.toml power_high sparams
--corner ss_hot_high --samples 20`, extracted stage, schematic other blocks,
revision 6ca9c93). The table gives the spread after.

Each drawn block has its own configuration, whose whole run in the same CI
run simulates that block's extraction alone. Each is clean in Magic's
rules and the KLayout deck and matches its schematic in netgen.

| configuration | row | limit | tt | worst | verdict |
|---|---|---|---|---|---|
| `signoff/power_stage.toml` | peak Vds of the stage alone at its own P1dB, 3.6 V | at most 2.0 V | 1.83 V | 1.83 V (ss_cold_high) | SIGNOFF PASS |
| | well capacitance over Magic's area value, lowest well | at least 1 | 1.196 | 1.196 | |
| | electromigration, worst load over the LEF limit, 3.6 V, 85 C, P1dB | at most 1 | 0.59 | 0.59 (tt) | |
| `signoff/driver.toml` | k_driver, lower k of the differential and common-mode two-ports | above 1 | 3.59 | 2.81 (ss_cold_high) | SIGNOFF OPEN, the listed fault |
| | mu of the differential and common-mode two-ports | above 1 | 1.0049, 1.0048 | 1.0049 (ss_cold_high), 1.0048 (ss_cold_high) | |
| | differential \|S12\|, 2.40 to 2.48 GHz | at most -36 dB | -68.8 dB | -45.7 dB (ss_cold_high) | |
| | difference between the halves' extracted CNEU | at most 0.5 fF | 0.002 fF | 0.002 fF | |
| | lower half's extracted CNEU | at least 20 fF | 26.9 fF | 22.9 fF (ff_cold_low) | |
| `signoff/bias_divider.toml` | peak Vds with the drawn divider biasing the stage, 3.6 V | at most 2.0 V | 1.83 V | 1.83 V (ss_cold_high) | SIGNOFF PASS |
| `signoff/bias_generator.toml` | vb1 overshoot after a 10 % IREF step, both ranges | at most 10 % | 0.31 % | 0.32 % (ss_hot_high) | SIGNOFF PASS |
| | M2 replica wells off their own net in the GDS | none | 0 | 0 | |

The stress design target of 1.85 V is met in the chain at the five corners
(1.85 V) and at ff, 85 C, 3.6 V (1.84 V), but not by the stage alone at
ss_cold_high (1.98 V), where the 2.0 V limit holds by 19 mV. The
electromigration row counts metal 1, metal 2, metal 3, mcon, via1 and via2,
for which the kit's technology LEF gives figures, and not li1, licon or a
cut's RMS current, for which it gives none. `doc/crossings.rst` records the
crossings outside CI.

## Planted faults

Each fault is a patch that signoff applies to a copy before it rebuilds and
reruns the named row at every corner. Every patch says in its first lines
that it is a deliberate test bug.

| fault | configuration | must fail | result in the whole runs of revision 57e8595 |
|---|---|---|---|
| `m4_gate_on_vg3`, M4's gates fed from vg3 in netlist and layout | daesp | vds_peak | caught, 2.26 V at ss_cold_high, 3.6 V |
| `c4_left_out`, both halves of C4 left out of netlist and layout | daesp | model_p1db_high | caught, model P1dB 7.54 dBm at ss_cold_high |
| `c2_c4_swap`, C2 and C4 sizes swapped in netlist and layout | daesp | model_p1db_high | caught in the whole run of revision 6631e98, model P1dB 11.51 dBm at ss_hot_high |
| `cross_double_width`, the cross-coupled capacitors at twice their width in netlist and layout | daesp and driver | mu_differential_low and k_driver | caught in the whole run of revision 6631e98 |
| `c3_half_open`, one half of C3 unconnected in the layout | power_stage | lvs | caught |
| `m3_ring_on_source`, M3's deep n-well ring on its source | power_stage | well_ties | caught |
| `cneu_same_side`, each CNEU on its own side's drain in netlist and layout | driver | k_driver | listed miss, k_driver 1.02 at worst (ss_cold_high) in the whole run of revision 6631e98 |
| `cneu_same_side_isolation`, the same patch | driver | s12_driver_differential | caught, -24.4 dB at ss_cold_high |
| `cneu_same_side_present`, the same patch | driver | cneu_present | caught, 0 fF across |
| `feed_length_slip`, gate feeds ten times too long in netlist and layout | driver | k_driver | caught, 0.63 at ss_cold_high |
| `r1_unit_shorted`, one R1 unit shorted in the layout | bias_divider | lvs | caught |
| `replica_ring_on_vss`, the M2 replica's ring on vss in the layout | bias_generator | replica_well_ties | caught |

## CPU time

Each bench's CPU time at tt, user and system together, from `signoff sim
CONFIG BENCH --corner tt -j 1` at revision ccfc51b, with every ngspice run on
one thread and other simulations sharing the machine. `--corner` runs the
conditions of every row, so power_high runs five sweeps (the corner supply,
3.6 V, 85 C, 85 C at 3.0 V and 85 C at 3.6 V), timed with `--samples 0`. The
20 samples of the mismatch rows at ss_hot_high add about 25 CPU minutes to a
whole run. quiescent runs 20 mismatch samples, sparams runs twice and then 20
samples, and startup runs at the corner supply and at 3.6 V. The model bench
runs its three decks side by side (80 s of wall time at tt).

| bench | configuration | CPU time at tt |
|---|---|---|
| power_high | daesp | 381 s |
| power_low | daesp | 72 s |
| sparams | daesp | 42 s |
| quiescent | daesp | 41 s |
| chain | daesp | 61 s |
| bias_step | daesp | 17 s |
| startup | daesp | 14 s |
| model | daesp | 215 s |
| stage, 3.6 V | power_stage | 38 s |
| electromigration, 85 C and 3.6 V | power_stage | 66 s |
| driver_stability | driver | 3 s |
| divider_stage, 3.6 V | bias_divider | 37 s |
| bias_loop, both ranges | bias_generator | 11 s |

The whole runs of revision 57e8595 took these times on 8 cores, with the
configurations run one after another as CI runs them. Magic extracts each
finger as its own device, 512 in the stage, and every bench simulates the
merged netlists, which hold 8 devices in the stage and 30 in the bias
generator.

| whole run | wall time | CPU time |
|---|---|---|
| `signoff run signoff/daesp.toml`, every corner and the three planted faults | 16.6 min | 124 min |
| `signoff run signoff/power_stage.toml` | 1.4 min | 5.5 min |
| `signoff run signoff/bias_divider.toml` | 0.9 min | 2.5 min |
| `signoff run signoff/bias_generator.toml` | 0.3 min | 1.1 min |
| `signoff run signoff/driver.toml` | 0.3 min | 0.7 min |

CI (`.ci/run`) runs these five whole runs one after the other, after
`make test` and `make extracted`. `.ci/run` on a clean clone of revision
c21a239, with an empty HOME, took 15.7 minutes of wall time and 105 CPU
minutes (user and system) on 8 cores and exited 0, with driver ending
SIGNOFF OPEN on its listed item only and the other four SIGNOFF PASS.
The tables above are from the revisions they name and were not rerun since.

`make sim` on a fresh clone of revision ce54d85, with an empty HOME, took 3.7
minutes of wall time and 9.6 CPU minutes (user and system) on 8 cores, three
benches side by side.

One high-range power sweep at tt held 36 levels instead of 53 and took
36.8 CPU seconds against 75.4 s before, from the two decks rerun by hand side
by side on one machine on the networks of revision dff35cc. Since the
cross-coupled stage it holds 45 levels, its 0.5 dB steps starting at -14 dBm,
because the chain's input P1dB at ff_cold_low fell inside the coarse steps
(design notes, Power sweep cost). Its CPU time was not measured again. Its P1dB moved by
at most 0.016 dB and its PAE by at most 0.036 points at tt and ss_hot_high,
and its P1dB stays within 0.031 dB of a steady tone held for 600 cycles
(`make sweep-check`). The design notes give the table.

At revision 7bb7424 one power_high sweep at tt took 780 s on Magic's own
extraction of the stage against 47 s on the merged netlist, and their figures
differed by 0.02 dB in P1dB, 0.11 dB in gain, 0.08 points in PAE and 9 mV in
peak Vds.

## Layout of the repository

| folder | content |
|---|---|
| `spice/` | one subcircuit a block, the top level, the well junctions, the replica's well sizes, the off-core networks and the wire estimates |
| `layout/` | one Magic script a drawn block |
| `benches/` | ngspice decks, one a bench, and the stage bench's shared circuit |
| `daesp/` | the waveform and S-parameter measurements, the behavioural model and its bench, the finger merge, the well tie, neutralization and electromigration checks |
| `scripts/` | the gate capacitor calculation, the crossings, frequency and model sweeps, the datasheet tables and the layout plot |
| `signoff/` | the sign-off configurations, the copies of the locked limits and the pending list |
| `crossings/` | the configuration of the crossings outside CI |
| `sweeps/` | the configurations of the frequency sweep and the two-tone run outside CI |
| `tests/` | tests of the measurements, their cases and the planted faults |
| `doc/` | the design review, the design notes, the datasheet, the long sweep records and the plots |
