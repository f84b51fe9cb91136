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

A neutralized thick-oxide common-source pair drives a four-stack of nfet_01v8
devices on each side. The upper three devices of each stack sit in isolated
p-wells inside their own deep n-wells, and their gates return to ground
through split MIM capacitors sized by the stacked-transistor load equation, so
that the four devices share the drain swing. The divider that biases the
stack gates returns to a diode-connected foot, so its taps follow the stack's
Vgs over process, supply and temperature. A cascode-mirror bias generator
holds a 1/64 replica of the bottom device at its real drain voltage through a
compensated loop.

## Using it

You need ngspice, Python 3 with numpy, scipy, scikit-rf, matplotlib and
pytest, and the project's sign-off command `signoff`. Only a last line of
`SIGNOFF PASS` from `signoff run` means that a configuration is signed off.
`SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`.

| command | what it does |
|---|---|
| `make sim` | simulates every bench of the amplifier at typical and prints its figures |
| `make test` | runs the tests of the measurement code |
| `make signoff` | runs `signoff run` on every configuration in `signoff/` |
| `make plots` | draws `doc/power_tt.png` and `doc/sparams_tt.png` from the last `make sim` |

CI runs `.ci/run`, which installs the Python packages, runs `make test`, runs
`signoff run` on every configuration and prints the pending list.

## Ports

| port | type | description |
|---|---|---|
| rfin_p, rfin_n | input | driver gates, AC-coupled inside the driver, about 100 ohm each |
| rfout_p, rfout_n | output | top drains of the two stacks, returned to VDD by the output network |
| vdd | supply | 3.0 to 3.6 V |
| vss | ground | substrate and the sources of the bottom devices |
| iref | input | 20 uA reference current, sunk |
| range | input | high (at least 1.2 V) selects the high range, low or open the low range |

## Results

Every figure below is from the schematic, with estimated wire loads, made by
a whole `signoff run signoff/daesp.toml` of this revision. The power stage is
not drawn yet, so nothing here is extracted. The worst corner is over tt,
ss_cold_low, ss_cold_high, ss_hot_high and ff_cold_low, and the stress rows run
at 3.6 V at every corner. `doc/datasheet.rst` gives every corner.

| figure | limit | typical | worst corner | bench |
|---|---|---|---|---|
| high-range output P1dB | at least 12 dBm | 15.8 dBm | 13.6 dBm (ss_cold_low) | power_high |
| low-range output P1dB | at least 3 dBm | 16.4 dBm | 14.5 dBm (ss_hot_high) | power_low |
| high-range gain, 2.40 to 2.48 GHz | at least 15 dB | 16.8 dB | 16.0 dB (ss_hot_high) | sparams |
| high-range PAE at P1dB | at least 20 % | 26.2 % | 21.9 % (ss_hot_high) | power_high |
| peak Vds of any stack device at 3.6 V | at most 2.0 V | 1.68 V | 1.91 V (ss_cold_high) | power_high |
| peak Vds at ff, 85 C, 3.6 V, low MIM | at most 2.0 V | | 1.63 V | power_high |
| lowest k, 0.1 to 10 GHz, high range | above 1 | 6380 | 1083 (ss_cold_high) | sparams |
| lowest k, 0.1 to 10 GHz, low range | above 1 | 9180 | 1499 (ss_cold_high) | sparams |
| low-range quiescent current, 20 mismatch samples | at most 9 mA | 5.75 to 7.81 mA | typical only | quiescent |
| chain gain from power-up, RANGE at 1.2 V | at least 15 dB | 16.9 dB | 16.1 dB (ss_hot_high) | chain |
| common-mode mu, high range | above 1 | 1.149 | 1.108 (ss_hot_high) | sparams |
| common-mode mu, low range | above 1 | 1.148 | 1.109 (ss_hot_high) | sparams |
| vb1 overshoot after a 10 % IREF step, low range | at most 10 % | 5.0 % | 5.4 % (ss_hot_high) | bias_step |

The model rows (model P1dB, its agreement with the transistors, and the
stretch row on IMD3) are not built yet and stand in `signoff/pending`, as do
the drawn power stage and its planted fault. The stress design target of
1.85 V is not met at ss_cold_high with 3.6 V, although the 2.0 V limit is.

## CPU time

Each bench's CPU time at tt, user and system together, from `make sim` of this
revision, with every ngspice run on one thread. power_high runs three sweeps at
tt (the corner supply, 3.6 V, and 3.6 V at 85 C), and quiescent runs 20
mismatch samples. The whole `signoff run signoff/daesp.toml` of this revision,
every corner and the planted fault, took 24 CPU minutes and 3.8 minutes of
wall time on 8 cores.

| bench | CPU time at tt |
|---|---|
| power_high | 176 s |
| power_low | 51 s |
| sparams | 3 s |
| quiescent | 34 s |
| chain | 55 s |
| bias_step | 9 s |

## Layout of the repository

| folder | content |
|---|---|
| `spice/` | one subcircuit a block, the top level, the off-core networks and the wire estimates |
| `benches/` | ngspice decks, one a bench |
| `daesp/` | the waveform and S-parameter measurements that the benches' post scripts use |
| `scripts/` | the gate capacitor calculation |
| `signoff/` | the sign-off configuration, the copy of the locked limits and the pending list |
| `tests/` | tests of the measurements, their cases and the planted faults |
| `doc/` | the design review, the design notes, the datasheet and the plots |
