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
`make sim` at typical (tt, 3.3 V, 27 C). The power stage is not drawn yet, so
nothing here is extracted. The corner results of the last whole run are in
`doc/datasheet.rst`.

| figure | limit | typical | bench |
|---|---|---|---|
| high-range output P1dB | at least 12 dBm | 15.4 dBm | power_high |
| low-range output P1dB | at least 3 dBm | 16.2 dBm | power_low |
| high-range gain, 2.40 to 2.48 GHz | at least 15 dB | 17.3 dB | sparams |
| high-range PAE at P1dB | at least 20 % | 25.3 % | power_high |
| peak Vds of any stack device at 3.6 V | at most 2.0 V | 1.67 V | power_high |
| lowest k, 0.1 to 10 GHz, high and low range | above 1 | 5990 and 8500 | sparams |
| low-range quiescent current, worst of 20 mismatch samples | at most 9 mA | 8.60 mA | quiescent |
| chain gain from power-up, RANGE at 1.2 V | at least 15 dB | 17.4 dB | chain |
| common-mode mu, high and low range | above 1 | 1.150 and 1.149 | sparams |

## CPU time

Each bench's CPU time at tt from the last `make sim`, with every run on one
thread. The power benches run three sweeps (the corner supply, 3.6 V, and 3.6 V
at 85 C) and quiescent runs 20 mismatch samples.

| bench | CPU time at tt |
|---|---|
| power_high | 172 s |
| power_low | 51 s |
| sparams | 3 s |
| quiescent | 33 s |
| chain | 43 s |
| bias_step | 10 s |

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
