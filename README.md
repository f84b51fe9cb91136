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
equation, so that the four devices share the drain swing. The divider that
biases the stack gates returns to a diode-connected foot, so its taps follow
the stack's Vgs over process, supply and temperature. A cascode-mirror bias
generator holds a 1/64 replica of the bottom device at its real drain voltage
through a compensated loop, and a clamp with a power-on hold keeps vb1 near
its working level through a fast supply ramp.

The power stage is drawn by `layout/power_stage.tcl` from the kit's device
generators, and every bench simulates its extraction together with the
schematics of the driver, the divider and the bias generator. A behavioural
AM-AM and AM-PM model, fitted at each corner to block runs of the driver and
the extracted stage, carries the two-tone and back-off sweeps that are too
long for transistor runs. `doc/datasheet.rst` is the product's datasheet.

![power stage layout](doc/power_stage_layout.png)

## Using it

You need ngspice, Magic, netgen, KLayout, the SKY130 PDK under `PDK_ROOT`,
Python 3, and the project's sign-off command `signoff`. `make sim` and
`make test` install the Python packages that the project imports (numpy,
scipy, scikit-rf, matplotlib and pytest) when they are missing. Only a last
line of `SIGNOFF PASS` from `signoff run` means that a configuration is signed
off. `SIGNOFF OPEN` means that everything that failed stands in
`signoff/pending`.

| command | what it does |
|---|---|
| `make sim` | draws and extracts the power stage, then simulates every bench of the amplifier at typical, the model bench too, and prints its figures |
| `make test` | runs the tests of the measurement code |
| `make signoff` | runs `signoff run` on every configuration in `signoff/` |
| `make layout` | draws the power stage into `build/layout/power_stage.gds` and prints its well sizes |
| `make extracted` | extracts the stage and merges each device's fingers into `build/extracted/power_stage_merged.spice` |
| `make crossings` | runs each block's shortest bench at the 16 crossings outside CI and writes `doc/crossings.rst` |
| `make model-sweeps` | runs the model bench at tt and ss_hot_high, sweeps the model in two tones and in back-off, and writes `doc/model_sweeps.rst` with its plots |
| `make frequency` | runs the high-range power sweep on transistors from 2.40 to 2.48 GHz at tt and ss_hot_high and writes `doc/frequency_sweep.rst` |
| `make plots` | draws `doc/power_tt.png` and `doc/sparams_tt.png` from the typical runs of the last whole `make signoff` |

CI runs `.ci/run`. It installs the system tools that it can, runs
`make test`, draws and extracts the stage, runs `signoff run` on every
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

Every figure below comes from the whole `signoff run signoff/daesp.toml` of
revision 6bbb373, on the extracted power stage with the schematics of the
other blocks and the estimated wire loads between them. signoff's row
verdicts say "on the schematic" for this configuration, although the run's
netlists folder holds the extracted stage, and `signoff/pending` records
that. The worst corner is over tt, ss_cold_low,
ss_cold_high, ss_hot_high and ff_cold_low, and the stress rows run at 3.6 V at
every corner. `doc/datasheet.rst` gives every corner.

| figure | limit | typical | worst corner | bench |
|---|---|---|---|---|
| high-range output P1dB | at least 12 dBm | 16.4 dBm | 14.5 dBm (ss_hot_high) | power_high |
| low-range output P1dB | at least 3 dBm | 17.0 dBm | 15.2 dBm (ss_hot_high) | power_low |
| high-range gain, 2.40 to 2.48 GHz | at least 15 dB | 19.5 dB | 18.1 dB (ss_hot_high) | sparams |
| high-range PAE at P1dB | at least 20 % | 28.0 % | 24.4 % (ss_hot_high) | power_high |
| peak Vds of any stack device at 3.6 V | at most 2.0 V | 1.79 V | 1.84 V (ss_cold_high) | power_high |
| peak Vds at ff, 85 C, 3.6 V, low MIM | at most 2.0 V | | 1.86 V | power_high |
| lowest k, 0.1 to 10 GHz, high range | above 1 | 1794 | 311 (ff_cold_low) | sparams |
| lowest k, 0.1 to 10 GHz, low range | above 1 | 2728 | 471 (ss_cold_high) | sparams |
| low-range quiescent current, 20 mismatch samples | at most 9 mA | 5.77 to 7.46 mA | typical only | quiescent |
| chain gain from power-up, RANGE at 1.2 V | at least 15 dB | 19.7 dB | 18.4 dB (ss_hot_high) | chain |
| common-mode mu, high range | above 1 | 1.118 | 1.073 (ss_hot_high) | sparams |
| common-mode mu, low range | above 1 | 1.117 | 1.076 (ss_cold_high) | sparams |
| largest stack terminal voltage, 100 ns supply ramp at 3.6 V | at most 2.0 V | 1.56 V | 1.70 V (ss_hot_high) | startup |
| vb1 peak, 1 us supply ramp at 3.6 V | at most 0.95 V | 0.77 V | 0.86 V (ss_cold_high) | startup |
| vb1 overshoot after a 10 % IREF step, low range | at most 10 % | 5.1 % | 5.5 % (ss_hot_high) | bias_step |
| stack over replica current, 20 mismatch samples, both ranges | 0.75 to 1.25 | 0.82 to 1.20 | typical only | quiescent |
| high-range PAE at 85 C, 3.0 V, low res and cap | at least 20 % | | 20.7 % (ff), 21.3 % (ss) | power_high |
| high-range gain at ff, 85 C, 3.0 V, low res and cap | at least 15 dB | | 15.4 dB | sparams |
| model P1dB, high range (model) | at least 12 dBm | 16.5 dBm | 14.6 dBm (ss_hot_high) | model |
| model P1dB minus transistor P1dB (model) | -0.5 to 0.5 dB | +0.06 dB | -0.33 dB (ff_cold_low) | model |
| two-tone IMD3 at 6 dB back-off, stretch (model) | at most -30 dBc | -20.2 dBc | -20.0 dBc (ss_cold_high) | model |

The drawn stage has its own configuration, `signoff/power_stage.toml`, whose
whole run of the same revision ended in `SIGNOFF PASS`. Its DRC is clean in
Magic's rules and the KLayout deck, its 32 devices and 15 ports match the
schematic, and both of its planted faults are caught.

| figure | limit | tt | ss_cold_high | ff_cold_low | bench |
|---|---|---|---|---|---|
| peak Vds of the stage alone at its own P1dB, 3.6 V | at most 2.0 V | 1.88 V | 1.97 V | 1.82 V | stage |
| well capacitance over Magic's area value, lowest well | at least 1 | 1.196 | 1.196 | 1.196 | wells |

Every row is met except the stretch row on IMD3, which gates nothing and
stands in `signoff/pending`. The run ends in `SIGNOFF OPEN` only because of
the planted C2 and C4 swap, a listed miss: it moves the model's P1dB to
13.44 dBm at worst, above 12 dBm, so its row cannot catch it. The stress design target of 1.85 V is met in the
chain at the five corners (1.84 V) but not at ff, 85 C, 3.6 V (1.86 V), nor by
the stage alone at ss_cold_high (1.97 V), where the 2.0 V limit holds by
27 mV. Each finger strap of the stage carries more current per um than the
kit maintainers' estimate, and no electromigration check was run
(`doc/datasheet.rst`). `doc/crossings.rst` records the crossings outside CI.

## Planted faults

Each fault is a patch that signoff applies to a copy before it rebuilds and
reruns the named row at every corner. Every patch says in its first lines
that it is a deliberate test bug.

| fault | configuration | must fail | result in the whole runs of revision 6bbb373 |
|---|---|---|---|
| `m4_gate_on_vg3`, M4's gates fed from vg3 in netlist and layout | daesp | vds_peak | caught, 2.46 V at ss_cold_high, 3.6 V |
| `c4_left_out`, both halves of C4 left out of netlist and layout | daesp | model_p1db_high | caught, model P1dB 10.10 dBm at ss_cold_low |
| `c2_c4_swap`, C2 and C4 sizes swapped in netlist and layout | daesp | model_p1db_high | listed miss, model P1dB 13.44 dBm at worst (ss_hot_high) |
| `c3_half_open`, one half of C3 unconnected in the layout | power_stage | lvs | caught |
| `m3_ring_on_source`, M3's deep n-well ring on its source | power_stage | well_ties | caught |

## CPU time

Each bench's CPU time at tt, user and system together, from `signoff sim
signoff/daesp.toml BENCH --corner tt -j 1`, with every ngspice run on one
thread. power_high was timed at revision df6e92a, where it runs five sweeps at
tt (the corner supply, 3.6 V, 85 C, 85 C at 3.0 V and 85 C at 3.6 V), because
`--corner` runs the conditions of every row. The other benches were timed at
revision f67750f, before sparams gained its one extra run at 85 C and 3.0 V.
quiescent runs 20 mismatch samples, sparams runs once and then 20 samples,
and startup runs at the corner supply and at 3.6 V. The model bench was timed
at revision 6bbb373 and runs three sweeps: the driver block, the stage block
and the whole chain. The whole `signoff run signoff/daesp.toml` of revision
6bbb373, every corner and the three planted faults, took 57.0 CPU minutes and
11.5 minutes of wall time on 8 cores, with other simulations sharing the
machine. The faults took 7.1 minutes of that wall time, because the two model
faults rerun the model bench at every corner. `signoff run
signoff/power_stage.toml` of the same revision took 0.7 minutes of wall time
(its CPU time was not measured in that run).

| bench | CPU time at tt |
|---|---|
| power_high | 241 s |
| power_low | 47 s |
| sparams | 34 s |
| quiescent | 28 s |
| chain | 40 s |
| bias_step | 10 s |
| startup | 8 s |
| model | 156 s |
| stage (`signoff/power_stage.toml`, tt at 3.6 V) | 34 s |

The stage extracted by Magic holds 512 finger devices. Simulated as it is at
revision 7bb7424, one power_high sweep at tt took 780 s against 47 s for the
merged netlist, and its figures differed from the merged netlist's by 0.02 dB in P1dB, 0.11 dB in
gain, 0.08 points in PAE and 9 mV in peak Vds.

## Layout of the repository

| folder | content |
|---|---|
| `spice/` | one subcircuit a block, the top level, the well junctions, the off-core networks and the wire estimates |
| `layout/` | the Magic script that draws the power stage |
| `benches/` | ngspice decks, one a bench |
| `daesp/` | the waveform and S-parameter measurements, the behavioural model and its bench, the finger merge and the well tie check |
| `scripts/` | the gate capacitor calculation, the crossings, frequency and model sweeps, the datasheet tables and the layout plot |
| `signoff/` | the sign-off configurations, the copies of the locked limits and the pending list |
| `crossings/` | the configuration of the crossings outside CI |
| `sweeps/` | the configuration of the frequency sweep outside CI |
| `tests/` | tests of the measurements, their cases and the planted faults |
| `doc/` | the design review, the design notes, the datasheet, the crossings record and the plots |
