# Electromigration currents at typ_1p2V_3p3V_25C

Written by `padrate write` from the store of a full build (padrate build): 1260 events in 2813 CPU seconds. Each event is one input edge, simulated until its window closes (doc/method.md, Electromigration events), with every pin's current taken from its own source, the output's from its load capacitor, with dantenna's area and perimeter diodes at tt = 0 (doc/method.md, Diode models). Average, absolute-average and RMS currents are given at the reference frequency of 100 MHz (spec/em.toml), the event repeating at that frequency; the peak does not depend on it. Currents are into the cell. Temperatures outside the device models' stated range, -40 to 125 C, are marked extrapolated.

## Vectors and paths

### sg13g2_IOPadIn

| vector | p2c_stage |
|---|---|
| `(01 pad -> 01 p2c)` | yes |
| `(10 pad -> 10 p2c)` | yes |

Paths activated by none of the vectors: none.

### sg13g2_IOPadInOut30mA

| vector | charge | discharge | short_circuit_rise | short_circuit_fall | gate_drive | core_supply | p2c_stage |
|---|---|---|---|---|---|---|---|
| `(01 c2p -> 01 pad)`, c2p_en high | yes |  | yes |  | yes | yes |  |
| `(10 c2p -> 10 pad)`, c2p_en high |  | yes |  | yes |  | yes |  |
| `(01 c2p_en)`, c2p high | yes |  | yes |  | yes | yes |  |
| `(01 c2p_en)`, c2p low |  | yes |  | yes |  | yes |  |
| `(10 c2p_en)`, c2p high |  |  |  |  |  | yes |  |
| `(10 c2p_en)`, c2p low |  |  |  |  |  | yes |  |
| `(01 pad -> 01 p2c)`, c2p_en low, c2p low |  |  |  |  |  |  | yes |
| `(10 pad -> 10 p2c)`, c2p_en low, c2p low |  |  |  |  |  |  | yes |

Paths activated by none of the vectors: none.

### sg13g2_IOPadOut30mA

| vector | charge | discharge | short_circuit_rise | short_circuit_fall | gate_drive | core_supply |
|---|---|---|---|---|---|---|
| `(01 c2p -> 01 pad)` | yes |  | yes |  | yes | yes |
| `(10 c2p -> 10 pad)` |  | yes |  | yes |  | yes |

Paths activated by none of the vectors: none.

### sg13g2_IOPadOut4mA

| vector | charge | discharge | short_circuit_rise | short_circuit_fall | gate_drive | core_supply |
|---|---|---|---|---|---|---|
| `(01 c2p -> 01 pad)` | yes |  | yes |  | yes | yes |
| `(10 c2p -> 10 pad)` |  | yes |  | yes |  | yes |

Paths activated by none of the vectors: none.

### sg13g2_IOPadTriOut16mA

| vector | charge | discharge | short_circuit_rise | short_circuit_fall | gate_drive | core_supply |
|---|---|---|---|---|---|---|
| `(01 c2p -> 01 pad)`, c2p_en high | yes |  | yes |  | yes | yes |
| `(10 c2p -> 10 pad)`, c2p_en high |  | yes |  | yes |  | yes |
| `(01 c2p_en)`, c2p high | yes |  | yes |  | yes | yes |
| `(01 c2p_en)`, c2p low |  | yes |  | yes |  | yes |
| `(10 c2p_en)`, c2p high |  |  |  |  |  | yes |
| `(10 c2p_en)`, c2p low |  |  |  |  |  | yes |

Paths activated by none of the vectors: none.

## Completion

| vector | events | completed | default gmin | zero-gmin pairs (recipe, pair: count) |
|---|---|---|---|---|
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut4mA.01c2p | 63 | 63 | 63 | none |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut4mA.10c2p | 63 | 63 | 63 | none |
| `(01 pad -> 01 p2c)` sg13g2_IOPadIn.01pad | 63 | 63 | 63 | none |
| `(10 pad -> 10 p2c)` sg13g2_IOPadIn.10pad | 63 | 63 | 63 | none |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut30mA.01c2p | 63 | 63 | 63 | none |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut30mA.10c2p | 63 | 63 | 63 | none |
| `(01 c2p -> 01 pad)` sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 63 | 63 | 63 | none |
| `(10 c2p -> 10 pad)` sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 63 | 63 | 63 | none |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 63 | 63 | 63 | none |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 63 | 63 | 63 | none |
| `(10 c2p_en)` sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 63 | 63 | 0 | fast 1e-09/2e-09: 63 |
| `(10 c2p_en)` sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 63 | 63 | 0 | fast 1e-09/2e-09: 63 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadInOut30mA.01c2p.c2p_en1 | 63 | 63 | 63 | none |
| `(10 c2p -> 10 pad)` sg13g2_IOPadInOut30mA.10c2p.c2p_en1 | 63 | 63 | 63 | none |
| `(01 c2p_en)` sg13g2_IOPadInOut30mA.01c2p_en.c2p1 | 63 | 63 | 63 | none |
| `(01 c2p_en)` sg13g2_IOPadInOut30mA.01c2p_en.c2p0 | 63 | 63 | 63 | none |
| `(10 c2p_en)` sg13g2_IOPadInOut30mA.10c2p_en.c2p1 | 63 | 63 | 0 | fast 1e-09/2e-09: 63 |
| `(10 c2p_en)` sg13g2_IOPadInOut30mA.10c2p_en.c2p0 | 63 | 63 | 0 | fast 1e-09/2e-09: 63 |
| `(01 pad -> 01 p2c)` sg13g2_IOPadInOut30mA.01pad.c2p_en0.c2p0 | 63 | 63 | 63 | none |
| `(10 pad -> 10 p2c)` sg13g2_IOPadInOut30mA.10pad.c2p_en0.c2p0 | 63 | 43 | 43 | none |

Events left out: 20, since no recipe closed their windows or, where said, their added charge passed its bound. None is given a value.
- sg13g2_IOPadInOut30mA.10pad.c2p_en0.c2p0 slew 0.12 ns, load 0.24 pF, -40 C
- sg13g2_IOPadInOut30mA.10pad.c2p_en0.c2p0 slew 0.6 ns, load 0.24 pF, -40 C
- sg13g2_IOPadInOut30mA.10pad.c2p_en0.c2p0 slew 3.5 ns, load 0.24 pF, -40 C
- sg13g2_IOPadInOut30mA.10pad.c2p_en0.c2p0 slew 0.12 ns, load 0.24 pF, 0 C
- sg13g2_IOPadInOut30mA.10pad.c2p_en0.c2p0 slew 0.6 ns, load 0.24 pF, 0 C
- sg13g2_IOPadInOut30mA.10pad.c2p_en0.c2p0 slew 3.5 ns, load 0.24 pF, 0 C
- sg13g2_IOPadInOut30mA.10pad.c2p_en0.c2p0 slew 0.12 ns, load 0.24 pF, 25 C
- sg13g2_IOPadInOut30mA.10pad.c2p_en0.c2p0 slew 0.6 ns, load 0.24 pF, 25 C
- sg13g2_IOPadInOut30mA.10pad.c2p_en0.c2p0 slew 0.12 ns, load 0.24 pF, 85 C
- sg13g2_IOPadInOut30mA.10pad.c2p_en0.c2p0 slew 0.6 ns, load 0.24 pF, 85 C
- sg13g2_IOPadInOut30mA.10pad.c2p_en0.c2p0 slew 3.5 ns, load 0.24 pF, 85 C
- sg13g2_IOPadInOut30mA.10pad.c2p_en0.c2p0 slew 0.12 ns, load 0.24 pF, 105 C
- sg13g2_IOPadInOut30mA.10pad.c2p_en0.c2p0 slew 0.6 ns, load 0.24 pF, 105 C
- sg13g2_IOPadInOut30mA.10pad.c2p_en0.c2p0 slew 3.5 ns, load 0.24 pF, 105 C
- sg13g2_IOPadInOut30mA.10pad.c2p_en0.c2p0 slew 0.12 ns, load 0.24 pF, 125 C
- sg13g2_IOPadInOut30mA.10pad.c2p_en0.c2p0 slew 0.6 ns, load 0.24 pF, 125 C
- sg13g2_IOPadInOut30mA.10pad.c2p_en0.c2p0 slew 3.5 ns, load 0.24 pF, 125 C
- sg13g2_IOPadInOut30mA.10pad.c2p_en0.c2p0 slew 0.12 ns, load 0.24 pF, 150 C
- sg13g2_IOPadInOut30mA.10pad.c2p_en0.c2p0 slew 0.6 ns, load 0.24 pF, 150 C
- sg13g2_IOPadInOut30mA.10pad.c2p_en0.c2p0 slew 3.5 ns, load 0.24 pF, 150 C

## Own capacitance of the driven output

The output pin's capacitance at its final rail, with the driver holding it there, from the pin's small-signal admittance at the event's temperature (doc/method.md, Electromigration events). Past the window's end each pin takes its part to that pin's rail times the output's distance to its rail, and the carrying supply the load and the parts to every other rail.

| vector | temperature (C) | own capacitance (pF) |
|---|---|---|
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut4mA.01c2p | -40 | 0.1475 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut4mA.01c2p | 0 | 0.1510 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut4mA.01c2p | 25 | 0.1532 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut4mA.01c2p | 85 | 0.1584 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut4mA.01c2p | 105 | 0.1601 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut4mA.01c2p | 125 | 0.1617 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut4mA.01c2p | 150 (extrapolated) | 0.1637 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut4mA.10c2p | -40 | 0.1236 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut4mA.10c2p | 0 | 0.1267 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut4mA.10c2p | 25 | 0.1287 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut4mA.10c2p | 85 | 0.1330 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut4mA.10c2p | 105 | 0.1344 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut4mA.10c2p | 125 | 0.1356 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut4mA.10c2p | 150 (extrapolated) | 0.1371 |
| `(01 pad -> 01 p2c)` sg13g2_IOPadIn.01pad | -40 | 0.0075 |
| `(01 pad -> 01 p2c)` sg13g2_IOPadIn.01pad | 0 | 0.0076 |
| `(01 pad -> 01 p2c)` sg13g2_IOPadIn.01pad | 25 | 0.0076 |
| `(01 pad -> 01 p2c)` sg13g2_IOPadIn.01pad | 85 | 0.0076 |
| `(01 pad -> 01 p2c)` sg13g2_IOPadIn.01pad | 105 | 0.0077 |
| `(01 pad -> 01 p2c)` sg13g2_IOPadIn.01pad | 125 | 0.0077 |
| `(01 pad -> 01 p2c)` sg13g2_IOPadIn.01pad | 150 (extrapolated) | 0.0078 |
| `(10 pad -> 10 p2c)` sg13g2_IOPadIn.10pad | -40 | 0.0066 |
| `(10 pad -> 10 p2c)` sg13g2_IOPadIn.10pad | 0 | 0.0066 |
| `(10 pad -> 10 p2c)` sg13g2_IOPadIn.10pad | 25 | 0.0067 |
| `(10 pad -> 10 p2c)` sg13g2_IOPadIn.10pad | 85 | 0.0067 |
| `(10 pad -> 10 p2c)` sg13g2_IOPadIn.10pad | 105 | 0.0067 |
| `(10 pad -> 10 p2c)` sg13g2_IOPadIn.10pad | 125 | 0.0068 |
| `(10 pad -> 10 p2c)` sg13g2_IOPadIn.10pad | 150 (extrapolated) | 0.0068 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut30mA.01c2p | -40 | 0.4738 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut30mA.01c2p | 0 | 0.4794 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut30mA.01c2p | 25 | 0.4831 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut30mA.01c2p | 85 | 0.4926 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut30mA.01c2p | 105 | 0.4961 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut30mA.01c2p | 125 | 0.4997 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut30mA.01c2p | 150 (extrapolated) | 0.5044 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut30mA.10c2p | -40 | 0.2863 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut30mA.10c2p | 0 | 0.2901 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut30mA.10c2p | 25 | 0.2924 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut30mA.10c2p | 85 | 0.2981 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut30mA.10c2p | 105 | 0.2999 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut30mA.10c2p | 125 | 0.3017 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut30mA.10c2p | 150 (extrapolated) | 0.3039 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | -40 | 0.2981 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0 | 0.3026 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 25 | 0.3055 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 85 | 0.3127 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 105 | 0.3151 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 125 | 0.3177 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 150 (extrapolated) | 0.3209 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | -40 | 0.1987 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0 | 0.2021 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 25 | 0.2042 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 85 | 0.2092 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 105 | 0.2108 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 125 | 0.2123 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 150 (extrapolated) | 0.2141 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | -40 | 0.2981 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0 | 0.3026 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 25 | 0.3055 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 85 | 0.3127 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 105 | 0.3151 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 125 | 0.3177 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 150 (extrapolated) | 0.3209 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | -40 | 0.1987 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0 | 0.2021 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 25 | 0.2042 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 85 | 0.2092 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 105 | 0.2108 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 125 | 0.2123 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 150 (extrapolated) | 0.2141 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadInOut30mA.01c2p.c2p_en1 | -40 | 0.4954 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadInOut30mA.01c2p.c2p_en1 | 0 | 0.5011 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadInOut30mA.01c2p.c2p_en1 | 25 | 0.5048 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadInOut30mA.01c2p.c2p_en1 | 85 | 0.5145 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadInOut30mA.01c2p.c2p_en1 | 105 | 0.5180 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadInOut30mA.01c2p.c2p_en1 | 125 | 0.5216 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadInOut30mA.01c2p.c2p_en1 | 150 (extrapolated) | 0.5264 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadInOut30mA.10c2p.c2p_en1 | -40 | 0.3037 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadInOut30mA.10c2p.c2p_en1 | 0 | 0.3075 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadInOut30mA.10c2p.c2p_en1 | 25 | 0.3100 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadInOut30mA.10c2p.c2p_en1 | 85 | 0.3158 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadInOut30mA.10c2p.c2p_en1 | 105 | 0.3177 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadInOut30mA.10c2p.c2p_en1 | 125 | 0.3195 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadInOut30mA.10c2p.c2p_en1 | 150 (extrapolated) | 0.3218 |
| `(01 c2p_en)` sg13g2_IOPadInOut30mA.01c2p_en.c2p1 | -40 | 0.4954 |
| `(01 c2p_en)` sg13g2_IOPadInOut30mA.01c2p_en.c2p1 | 0 | 0.5011 |
| `(01 c2p_en)` sg13g2_IOPadInOut30mA.01c2p_en.c2p1 | 25 | 0.5048 |
| `(01 c2p_en)` sg13g2_IOPadInOut30mA.01c2p_en.c2p1 | 85 | 0.5145 |
| `(01 c2p_en)` sg13g2_IOPadInOut30mA.01c2p_en.c2p1 | 105 | 0.5180 |
| `(01 c2p_en)` sg13g2_IOPadInOut30mA.01c2p_en.c2p1 | 125 | 0.5216 |
| `(01 c2p_en)` sg13g2_IOPadInOut30mA.01c2p_en.c2p1 | 150 (extrapolated) | 0.5264 |
| `(01 c2p_en)` sg13g2_IOPadInOut30mA.01c2p_en.c2p0 | -40 | 0.3037 |
| `(01 c2p_en)` sg13g2_IOPadInOut30mA.01c2p_en.c2p0 | 0 | 0.3075 |
| `(01 c2p_en)` sg13g2_IOPadInOut30mA.01c2p_en.c2p0 | 25 | 0.3100 |
| `(01 c2p_en)` sg13g2_IOPadInOut30mA.01c2p_en.c2p0 | 85 | 0.3158 |
| `(01 c2p_en)` sg13g2_IOPadInOut30mA.01c2p_en.c2p0 | 105 | 0.3177 |
| `(01 c2p_en)` sg13g2_IOPadInOut30mA.01c2p_en.c2p0 | 125 | 0.3195 |
| `(01 c2p_en)` sg13g2_IOPadInOut30mA.01c2p_en.c2p0 | 150 (extrapolated) | 0.3218 |
| `(01 pad -> 01 p2c)` sg13g2_IOPadInOut30mA.01pad.c2p_en0.c2p0 | -40 | 0.0075 |
| `(01 pad -> 01 p2c)` sg13g2_IOPadInOut30mA.01pad.c2p_en0.c2p0 | 0 | 0.0076 |
| `(01 pad -> 01 p2c)` sg13g2_IOPadInOut30mA.01pad.c2p_en0.c2p0 | 25 | 0.0076 |
| `(01 pad -> 01 p2c)` sg13g2_IOPadInOut30mA.01pad.c2p_en0.c2p0 | 85 | 0.0076 |
| `(01 pad -> 01 p2c)` sg13g2_IOPadInOut30mA.01pad.c2p_en0.c2p0 | 105 | 0.0077 |
| `(01 pad -> 01 p2c)` sg13g2_IOPadInOut30mA.01pad.c2p_en0.c2p0 | 125 | 0.0077 |
| `(01 pad -> 01 p2c)` sg13g2_IOPadInOut30mA.01pad.c2p_en0.c2p0 | 150 (extrapolated) | 0.0078 |
| `(10 pad -> 10 p2c)` sg13g2_IOPadInOut30mA.10pad.c2p_en0.c2p0 | -40 | 0.0066 |
| `(10 pad -> 10 p2c)` sg13g2_IOPadInOut30mA.10pad.c2p_en0.c2p0 | 0 | 0.0066 |
| `(10 pad -> 10 p2c)` sg13g2_IOPadInOut30mA.10pad.c2p_en0.c2p0 | 25 | 0.0067 |
| `(10 pad -> 10 p2c)` sg13g2_IOPadInOut30mA.10pad.c2p_en0.c2p0 | 85 | 0.0067 |
| `(10 pad -> 10 p2c)` sg13g2_IOPadInOut30mA.10pad.c2p_en0.c2p0 | 105 | 0.0067 |
| `(10 pad -> 10 p2c)` sg13g2_IOPadInOut30mA.10pad.c2p_en0.c2p0 | 125 | 0.0068 |
| `(10 pad -> 10 p2c)` sg13g2_IOPadInOut30mA.10pad.c2p_en0.c2p0 | 150 (extrapolated) | 0.0068 |

## Checks

| check | worst | bound |
|---|---|---|
| charges of all pins of an event added up, as a share of the largest | 0.419 % | 1 % |
| output pin's charge over the window against the load times its voltage change | 0.0800 % | 0.5 % |
| charge added past the window's end on the output and carrying pins, as a share of the pin's charge | 5.12 % (sg13g2_IOPadIn.10pad vss) | 5.5 % |

The path and pin tables below list the events at 25 C; `padrate write` lists every event in build/reports/typ_1p2V_3p3V_25C/em_currents.md.

## Path currents

Each path on the pin that carries it alone; average, absolute average and RMS at 100 MHz.

| vector | slew (ns) | load (pF) | temperature (C) | path | pin | peak (mA) | charge (pC) | charge as magnitude (pC) | squared-current integral (mA^2 ns) | average (mA) | absolute average (mA) | RMS (mA) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut4mA.01c2p | 0.02 | 1 | 25 | short_circuit_rise | iovss | 0.239 | -0.114 | 0.2221 | 0.031 | -0.0114 | 0.02221 | 0.05568 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut4mA.01c2p | 0.02 | 1 | 25 | charge | pad | -3.44 | -3.3 | 3.342 | 8.323 | -0.33 | 0.3342 | 0.9123 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut4mA.01c2p | 0.02 | 1 | 25 | core_supply | vdd | -0.7062 | -0.008797 | 0.0139 | 0.007192 | -0.0008797 | 0.00139 | 0.02682 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut4mA.01c2p | 0.02 | 1 | 25 | gate_drive | vss | -2.315 | -0.55 | 0.55 | 0.3414 | -0.055 | 0.055 | 0.1848 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut4mA.01c2p | 0.02 | 3 | 25 | short_circuit_rise | iovss | 0.2134 | -0.1208 | 0.2177 | 0.01608 | -0.01208 | 0.02177 | 0.0401 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut4mA.01c2p | 0.02 | 3 | 25 | charge | pad | -3.785 | -9.9 | 9.954 | 28.17 | -0.99 | 0.9954 | 1.678 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut4mA.01c2p | 0.02 | 3 | 25 | core_supply | vdd | -0.7062 | -0.008796 | 0.0139 | 0.007192 | -0.0008796 | 0.00139 | 0.02682 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut4mA.01c2p | 0.02 | 3 | 25 | gate_drive | vss | -2.315 | -0.5505 | 0.5505 | 0.3375 | -0.05505 | 0.05505 | 0.1837 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut4mA.01c2p | 0.02 | 10 | 25 | short_circuit_rise | iovss | 0.2042 | -0.1242 | 0.216 | 0.009315 | -0.01242 | 0.0216 | 0.03052 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut4mA.01c2p | 0.02 | 10 | 25 | charge | pad | -3.925 | -33 | 33.06 | 98.22 | -3.3 | 3.306 | 3.134 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut4mA.01c2p | 0.02 | 10 | 25 | core_supply | vdd | -0.7062 | -0.008794 | 0.0139 | 0.007192 | -0.0008794 | 0.00139 | 0.02682 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut4mA.01c2p | 0.02 | 10 | 25 | gate_drive | vss | -2.315 | -0.5508 | 0.5508 | 0.336 | -0.05508 | 0.05508 | 0.1833 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut4mA.01c2p | 0.33 | 1 | 25 | short_circuit_rise | iovss | 0.239 | -0.114 | 0.2217 | 0.03099 | -0.0114 | 0.02217 | 0.05567 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut4mA.01c2p | 0.33 | 1 | 25 | charge | pad | -3.44 | -3.3 | 3.341 | 8.323 | -0.33 | 0.3341 | 0.9123 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut4mA.01c2p | 0.33 | 1 | 25 | core_supply | vdd | 0.05941 | -0.006079 | 0.01462 | 0.0006441 | -0.0006079 | 0.001462 | 0.008025 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut4mA.01c2p | 0.33 | 1 | 25 | gate_drive | vss | -1.033 | -0.5578 | 0.5578 | 0.2986 | -0.05578 | 0.05578 | 0.1728 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut4mA.01c2p | 0.33 | 3 | 25 | short_circuit_rise | iovss | 0.2134 | -0.1207 | 0.2173 | 0.01607 | -0.01207 | 0.02173 | 0.04009 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut4mA.01c2p | 0.33 | 3 | 25 | charge | pad | -3.785 | -9.9 | 9.953 | 28.17 | -0.99 | 0.9953 | 1.678 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut4mA.01c2p | 0.33 | 3 | 25 | core_supply | vdd | 0.05941 | -0.006078 | 0.01462 | 0.0006441 | -0.0006078 | 0.001462 | 0.008025 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut4mA.01c2p | 0.33 | 3 | 25 | gate_drive | vss | -1.034 | -0.5582 | 0.5582 | 0.2946 | -0.05582 | 0.05582 | 0.1717 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut4mA.01c2p | 0.33 | 10 | 25 | short_circuit_rise | iovss | 0.2042 | -0.1242 | 0.2157 | 0.009306 | -0.01242 | 0.02157 | 0.03051 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut4mA.01c2p | 0.33 | 10 | 25 | charge | pad | -3.925 | -33 | 33.06 | 98.22 | -3.3 | 3.306 | 3.134 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut4mA.01c2p | 0.33 | 10 | 25 | core_supply | vdd | 0.05941 | -0.006076 | 0.01462 | 0.0006441 | -0.0006076 | 0.001462 | 0.008025 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut4mA.01c2p | 0.33 | 10 | 25 | gate_drive | vss | -1.034 | -0.5586 | 0.5586 | 0.2932 | -0.05586 | 0.05586 | 0.1712 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut4mA.01c2p | 2.5 | 1 | 25 | short_circuit_rise | iovss | 0.239 | -0.114 | 0.2214 | 0.03098 | -0.0114 | 0.02214 | 0.05566 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut4mA.01c2p | 2.5 | 1 | 25 | charge | pad | -3.44 | -3.3 | 3.341 | 8.323 | -0.33 | 0.3341 | 0.9123 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut4mA.01c2p | 2.5 | 1 | 25 | core_supply | vdd | 0.0972 | 0.04679 | 0.06319 | 0.003975 | 0.004679 | 0.006319 | 0.01994 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut4mA.01c2p | 2.5 | 1 | 25 | gate_drive | vss | -1.033 | -0.6687 | 0.6687 | 0.3042 | -0.06687 | 0.06687 | 0.1744 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut4mA.01c2p | 2.5 | 3 | 25 | short_circuit_rise | iovss | 0.2134 | -0.1207 | 0.2171 | 0.01607 | -0.01207 | 0.02171 | 0.04009 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut4mA.01c2p | 2.5 | 3 | 25 | charge | pad | -3.785 | -9.9 | 9.953 | 28.17 | -0.99 | 0.9953 | 1.678 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut4mA.01c2p | 2.5 | 3 | 25 | core_supply | vdd | 0.0972 | 0.04679 | 0.06319 | 0.003975 | 0.004679 | 0.006319 | 0.01994 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut4mA.01c2p | 2.5 | 3 | 25 | gate_drive | vss | -1.034 | -0.6692 | 0.6692 | 0.3002 | -0.06692 | 0.06692 | 0.1733 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut4mA.01c2p | 2.5 | 10 | 25 | short_circuit_rise | iovss | 0.2042 | -0.1242 | 0.2154 | 0.009304 | -0.01242 | 0.02154 | 0.0305 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut4mA.01c2p | 2.5 | 10 | 25 | charge | pad | -3.925 | -33 | 33.06 | 98.22 | -3.3 | 3.306 | 3.134 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut4mA.01c2p | 2.5 | 10 | 25 | core_supply | vdd | 0.0972 | 0.04679 | 0.06319 | 0.003975 | 0.004679 | 0.006319 | 0.01994 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut4mA.01c2p | 2.5 | 10 | 25 | gate_drive | vss | -1.034 | -0.6695 | 0.6695 | 0.2987 | -0.06695 | 0.06695 | 0.1728 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut4mA.10c2p | 0.02 | 1 | 25 | short_circuit_fall | iovdd | 1.08 | 0.6093 | 0.6104 | 0.3329 | 0.06093 | 0.06104 | 0.1825 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut4mA.10c2p | 0.02 | 1 | 25 | discharge | pad | 3.501 | 3.3 | 3.325 | 8.768 | 0.33 | 0.3325 | 0.9364 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut4mA.10c2p | 0.02 | 1 | 25 | core_supply | vdd | 1.964 | 0.04005 | 0.04008 | 0.03928 | 0.004005 | 0.004008 | 0.06268 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut4mA.10c2p | 0.02 | 3 | 25 | short_circuit_fall | iovdd | 0.8521 | 0.5815 | 0.5826 | 0.2361 | 0.05815 | 0.05826 | 0.1536 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut4mA.10c2p | 0.02 | 3 | 25 | discharge | pad | 3.806 | 9.9 | 9.932 | 29.58 | 0.99 | 0.9932 | 1.72 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut4mA.10c2p | 0.02 | 3 | 25 | core_supply | vdd | 1.964 | 0.04005 | 0.04008 | 0.03928 | 0.004005 | 0.004008 | 0.06268 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut4mA.10c2p | 0.02 | 10 | 25 | short_circuit_fall | iovdd | 0.8122 | 0.5674 | 0.5685 | 0.1995 | 0.05674 | 0.05685 | 0.1412 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut4mA.10c2p | 0.02 | 10 | 25 | discharge | pad | 3.937 | 33 | 33.04 | 102.9 | 3.3 | 3.304 | 3.208 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut4mA.10c2p | 0.02 | 10 | 25 | core_supply | vdd | 1.964 | 0.04005 | 0.04009 | 0.03928 | 0.004005 | 0.004009 | 0.06268 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut4mA.10c2p | 0.33 | 1 | 25 | short_circuit_fall | iovdd | 1.08 | 0.6035 | 0.6043 | 0.3304 | 0.06035 | 0.06043 | 0.1818 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut4mA.10c2p | 0.33 | 1 | 25 | discharge | pad | 3.501 | 3.3 | 3.325 | 8.768 | 0.33 | 0.3325 | 0.9364 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut4mA.10c2p | 0.33 | 1 | 25 | core_supply | vdd | 0.3448 | 0.04522 | 0.04523 | 0.008137 | 0.004522 | 0.004523 | 0.02853 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut4mA.10c2p | 0.33 | 3 | 25 | short_circuit_fall | iovdd | 0.8523 | 0.5756 | 0.5763 | 0.2335 | 0.05756 | 0.05763 | 0.1528 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut4mA.10c2p | 0.33 | 3 | 25 | discharge | pad | 3.806 | 9.9 | 9.932 | 29.58 | 0.99 | 0.9932 | 1.72 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut4mA.10c2p | 0.33 | 3 | 25 | core_supply | vdd | 0.3448 | 0.04522 | 0.04523 | 0.008137 | 0.004522 | 0.004523 | 0.02853 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut4mA.10c2p | 0.33 | 10 | 25 | short_circuit_fall | iovdd | 0.8127 | 0.5613 | 0.5621 | 0.1968 | 0.05613 | 0.05621 | 0.1403 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut4mA.10c2p | 0.33 | 10 | 25 | discharge | pad | 3.937 | 33 | 33.03 | 102.9 | 3.3 | 3.303 | 3.208 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut4mA.10c2p | 0.33 | 10 | 25 | core_supply | vdd | 0.3448 | 0.04522 | 0.04525 | 0.008137 | 0.004522 | 0.004525 | 0.02853 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut4mA.10c2p | 2.5 | 1 | 25 | short_circuit_fall | iovdd | 1.08 | 0.5958 | 0.5967 | 0.3258 | 0.05958 | 0.05967 | 0.1805 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut4mA.10c2p | 2.5 | 1 | 25 | discharge | pad | 3.501 | 3.3 | 3.325 | 8.769 | 0.33 | 0.3325 | 0.9364 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut4mA.10c2p | 2.5 | 1 | 25 | core_supply | vdd | 0.1603 | 0.09936 | 0.09937 | 0.009394 | 0.009936 | 0.009937 | 0.03065 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut4mA.10c2p | 2.5 | 3 | 25 | short_circuit_fall | iovdd | 0.8512 | 0.5675 | 0.5684 | 0.2282 | 0.05675 | 0.05684 | 0.1511 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut4mA.10c2p | 2.5 | 3 | 25 | discharge | pad | 3.806 | 9.9 | 9.931 | 29.58 | 0.99 | 0.9931 | 1.72 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut4mA.10c2p | 2.5 | 3 | 25 | core_supply | vdd | 0.1603 | 0.09936 | 0.09937 | 0.009394 | 0.009936 | 0.009937 | 0.03065 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut4mA.10c2p | 2.5 | 10 | 25 | short_circuit_fall | iovdd | 0.8119 | 0.553 | 0.5539 | 0.1912 | 0.0553 | 0.05539 | 0.1383 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut4mA.10c2p | 2.5 | 10 | 25 | discharge | pad | 3.937 | 33 | 33.03 | 102.9 | 3.3 | 3.303 | 3.208 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut4mA.10c2p | 2.5 | 10 | 25 | core_supply | vdd | 0.1603 | 0.09937 | 0.09937 | 0.009394 | 0.009937 | 0.009937 | 0.03065 |
| `(01 pad -> 01 p2c)` sg13g2_IOPadIn.01pad | 0.12 | 0.024 | 25 | p2c_stage | p2c | -0.4998 | -0.02878 | 0.03125 | 0.01135 | -0.002878 | 0.003125 | 0.03369 |
| `(01 pad -> 01 p2c)` sg13g2_IOPadIn.01pad | 0.12 | 0.096 | 25 | p2c_stage | p2c | -0.7686 | -0.1152 | 0.1206 | 0.06769 | -0.01152 | 0.01206 | 0.08227 |
| `(01 pad -> 01 p2c)` sg13g2_IOPadIn.01pad | 0.12 | 0.24 | 25 | p2c_stage | p2c | -0.8781 | -0.288 | 0.2948 | 0.1873 | -0.0288 | 0.02948 | 0.1368 |
| `(01 pad -> 01 p2c)` sg13g2_IOPadIn.01pad | 0.6 | 0.024 | 25 | p2c_stage | p2c | -0.4227 | -0.0288 | 0.0298 | 0.009085 | -0.00288 | 0.00298 | 0.03014 |
| `(01 pad -> 01 p2c)` sg13g2_IOPadIn.01pad | 0.6 | 0.096 | 25 | p2c_stage | p2c | -0.7188 | -0.1152 | 0.1178 | 0.06168 | -0.01152 | 0.01178 | 0.07853 |
| `(01 pad -> 01 p2c)` sg13g2_IOPadIn.01pad | 0.6 | 0.24 | 25 | p2c_stage | p2c | -0.8367 | -0.288 | 0.2921 | 0.1783 | -0.0288 | 0.02921 | 0.1335 |
| `(01 pad -> 01 p2c)` sg13g2_IOPadIn.01pad | 3.5 | 0.024 | 25 | p2c_stage | p2c | -0.2381 | -0.0288 | 0.02905 | 0.004953 | -0.00288 | 0.002905 | 0.02225 |
| `(01 pad -> 01 p2c)` sg13g2_IOPadIn.01pad | 3.5 | 0.096 | 25 | p2c_stage | p2c | -0.5745 | -0.1152 | 0.1161 | 0.04734 | -0.01152 | 0.01161 | 0.0688 |
| `(01 pad -> 01 p2c)` sg13g2_IOPadIn.01pad | 3.5 | 0.24 | 25 | p2c_stage | p2c | -0.7702 | -0.288 | 0.2897 | 0.16 | -0.0288 | 0.02897 | 0.1265 |
| `(10 pad -> 10 p2c)` sg13g2_IOPadIn.10pad | 0.12 | 0.024 | 25 | p2c_stage | p2c | 0.2244 | 0.0288 | 0.02989 | 0.004912 | 0.00288 | 0.002989 | 0.02216 |
| `(10 pad -> 10 p2c)` sg13g2_IOPadIn.10pad | 0.12 | 0.096 | 25 | p2c_stage | p2c | 0.5807 | 0.1152 | 0.1184 | 0.05047 | 0.01152 | 0.01184 | 0.07104 |
| `(10 pad -> 10 p2c)` sg13g2_IOPadIn.10pad | 0.12 | 0.24 | 25 | p2c_stage | p2c | 0.8512 | 0.288 | 0.2933 | 0.1886 | 0.0288 | 0.02933 | 0.1373 |
| `(10 pad -> 10 p2c)` sg13g2_IOPadIn.10pad | 0.6 | 0.024 | 25 | p2c_stage | p2c | 0.2248 | 0.0288 | 0.02951 | 0.004921 | 0.00288 | 0.002951 | 0.02218 |
| `(10 pad -> 10 p2c)` sg13g2_IOPadIn.10pad | 0.6 | 0.096 | 25 | p2c_stage | p2c | 0.5812 | 0.1152 | 0.1175 | 0.05052 | 0.01152 | 0.01175 | 0.07108 |
| `(10 pad -> 10 p2c)` sg13g2_IOPadIn.10pad | 0.6 | 0.24 | 25 | p2c_stage | p2c | 0.8516 | 0.288 | 0.2919 | 0.1885 | 0.0288 | 0.02919 | 0.1373 |
| `(10 pad -> 10 p2c)` sg13g2_IOPadIn.10pad | 3.5 | 0.024 | 25 | p2c_stage | p2c | 0.2193 | 0.0288 | 0.02912 | 0.004623 | 0.00288 | 0.002912 | 0.0215 |
| `(10 pad -> 10 p2c)` sg13g2_IOPadIn.10pad | 3.5 | 0.096 | 25 | p2c_stage | p2c | 0.5754 | 0.1152 | 0.1163 | 0.04903 | 0.01152 | 0.01163 | 0.07002 |
| `(10 pad -> 10 p2c)` sg13g2_IOPadIn.10pad | 3.5 | 0.24 | 25 | p2c_stage | p2c | 0.8485 | 0.288 | 0.2901 | 0.186 | 0.0288 | 0.02901 | 0.1364 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut30mA.01c2p | 0.02 | 2 | 25 | short_circuit_rise | iovss | 0.8432 | 0.1683 | 0.5679 | 0.2609 | 0.01683 | 0.05679 | 0.1615 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut30mA.01c2p | 0.02 | 2 | 25 | charge | pad | -10.93 | -6.6 | 6.666 | 50.95 | -0.66 | 0.6666 | 2.257 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut30mA.01c2p | 0.02 | 2 | 25 | core_supply | vdd | -0.7061 | -0.008793 | 0.0139 | 0.007191 | -0.0008793 | 0.00139 | 0.02682 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut30mA.01c2p | 0.02 | 2 | 25 | gate_drive | vss | -2.32 | -2.649 | 2.649 | 2.986 | -0.2649 | 0.2649 | 0.5465 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut30mA.01c2p | 0.02 | 14 | 25 | short_circuit_rise | iovss | 0.6194 | 0.1701 | 0.5868 | 0.1825 | 0.01701 | 0.05868 | 0.1351 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut30mA.01c2p | 0.02 | 14 | 25 | charge | pad | -23.82 | -46.2 | 46.42 | 795.6 | -4.62 | 4.642 | 8.92 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut30mA.01c2p | 0.02 | 14 | 25 | core_supply | vdd | -0.7061 | -0.008793 | 0.0139 | 0.007191 | -0.0008793 | 0.00139 | 0.02682 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut30mA.01c2p | 0.02 | 14 | 25 | gate_drive | vss | -2.32 | -2.584 | 2.584 | 2.718 | -0.2584 | 0.2584 | 0.5214 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut30mA.01c2p | 0.02 | 30 | 25 | short_circuit_rise | iovss | 0.5381 | 0.1449 | 0.5735 | 0.1521 | 0.01449 | 0.05735 | 0.1233 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut30mA.01c2p | 0.02 | 30 | 25 | charge | pad | -27 | -99 | 99.27 | 1966 | -9.9 | 9.927 | 14.02 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut30mA.01c2p | 0.02 | 30 | 25 | core_supply | vdd | -0.7061 | -0.008792 | 0.0139 | 0.007191 | -0.0008792 | 0.00139 | 0.02682 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut30mA.01c2p | 0.02 | 30 | 25 | gate_drive | vss | -2.32 | -2.625 | 2.625 | 2.622 | -0.2625 | 0.2625 | 0.512 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut30mA.01c2p | 0.33 | 2 | 25 | short_circuit_rise | iovss | 0.8432 | 0.1684 | 0.5677 | 0.261 | 0.01684 | 0.05677 | 0.1615 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut30mA.01c2p | 0.33 | 2 | 25 | charge | pad | -10.93 | -6.6 | 6.666 | 50.95 | -0.66 | 0.6666 | 2.257 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut30mA.01c2p | 0.33 | 2 | 25 | core_supply | vdd | 0.05947 | -0.006078 | 0.01462 | 0.0006441 | -0.0006078 | 0.001462 | 0.008025 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut30mA.01c2p | 0.33 | 2 | 25 | gate_drive | vss | -1.798 | -2.657 | 2.657 | 2.943 | -0.2657 | 0.2657 | 0.5425 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut30mA.01c2p | 0.33 | 14 | 25 | short_circuit_rise | iovss | 0.6194 | 0.1701 | 0.5866 | 0.1825 | 0.01701 | 0.05866 | 0.1351 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut30mA.01c2p | 0.33 | 14 | 25 | charge | pad | -23.81 | -46.2 | 46.42 | 795.6 | -4.62 | 4.642 | 8.92 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut30mA.01c2p | 0.33 | 14 | 25 | core_supply | vdd | 0.05947 | -0.006079 | 0.01462 | 0.0006441 | -0.0006079 | 0.001462 | 0.008025 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut30mA.01c2p | 0.33 | 14 | 25 | gate_drive | vss | -1.797 | -2.591 | 2.591 | 2.676 | -0.2591 | 0.2591 | 0.5173 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut30mA.01c2p | 0.33 | 30 | 25 | short_circuit_rise | iovss | 0.5381 | 0.145 | 0.5732 | 0.1521 | 0.0145 | 0.05732 | 0.1233 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut30mA.01c2p | 0.33 | 30 | 25 | charge | pad | -27 | -99 | 99.27 | 1966 | -9.9 | 9.927 | 14.02 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut30mA.01c2p | 0.33 | 30 | 25 | core_supply | vdd | 0.05947 | -0.006078 | 0.01462 | 0.0006441 | -0.0006078 | 0.001462 | 0.008025 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut30mA.01c2p | 0.33 | 30 | 25 | gate_drive | vss | -1.797 | -2.633 | 2.633 | 2.579 | -0.2633 | 0.2633 | 0.5078 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut30mA.01c2p | 2.5 | 2 | 25 | short_circuit_rise | iovss | 0.8431 | 0.1685 | 0.5671 | 0.2609 | 0.01685 | 0.05671 | 0.1615 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut30mA.01c2p | 2.5 | 2 | 25 | charge | pad | -10.93 | -6.6 | 6.665 | 50.95 | -0.66 | 0.6665 | 2.257 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut30mA.01c2p | 2.5 | 2 | 25 | core_supply | vdd | 0.0972 | 0.04679 | 0.06318 | 0.003975 | 0.004679 | 0.006318 | 0.01994 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut30mA.01c2p | 2.5 | 2 | 25 | gate_drive | vss | -1.798 | -2.768 | 2.768 | 2.949 | -0.2768 | 0.2768 | 0.543 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut30mA.01c2p | 2.5 | 14 | 25 | short_circuit_rise | iovss | 0.6194 | 0.1701 | 0.5864 | 0.1825 | 0.01701 | 0.05864 | 0.1351 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut30mA.01c2p | 2.5 | 14 | 25 | charge | pad | -23.81 | -46.2 | 46.42 | 795.6 | -4.62 | 4.642 | 8.92 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut30mA.01c2p | 2.5 | 14 | 25 | core_supply | vdd | 0.0972 | 0.04679 | 0.06318 | 0.003975 | 0.004679 | 0.006318 | 0.01994 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut30mA.01c2p | 2.5 | 14 | 25 | gate_drive | vss | -1.797 | -2.702 | 2.702 | 2.681 | -0.2702 | 0.2702 | 0.5178 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut30mA.01c2p | 2.5 | 30 | 25 | short_circuit_rise | iovss | 0.5381 | 0.145 | 0.5729 | 0.1521 | 0.0145 | 0.05729 | 0.1233 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut30mA.01c2p | 2.5 | 30 | 25 | charge | pad | -27 | -99 | 99.27 | 1966 | -9.9 | 9.927 | 14.02 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut30mA.01c2p | 2.5 | 30 | 25 | core_supply | vdd | 0.0972 | 0.04679 | 0.06318 | 0.003975 | 0.004679 | 0.006318 | 0.01994 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut30mA.01c2p | 2.5 | 30 | 25 | gate_drive | vss | -1.797 | -2.744 | 2.744 | 2.584 | -0.2744 | 0.2744 | 0.5084 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut30mA.10c2p | 0.02 | 2 | 25 | short_circuit_fall | iovdd | 16.62 | 16.75 | 16.75 | 196.3 | 1.675 | 1.675 | 4.431 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut30mA.10c2p | 0.02 | 2 | 25 | discharge | pad | 7.817 | 6.6 | 6.643 | 33.79 | 0.66 | 0.6643 | 1.838 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut30mA.10c2p | 0.02 | 2 | 25 | core_supply | vdd | 1.964 | 0.04005 | 0.0401 | 0.03929 | 0.004005 | 0.00401 | 0.06268 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut30mA.10c2p | 0.02 | 14 | 25 | short_circuit_fall | iovdd | 9.848 | 10.66 | 10.66 | 71.67 | 1.066 | 1.066 | 2.677 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut30mA.10c2p | 0.02 | 14 | 25 | discharge | pad | 23.49 | 46.2 | 46.31 | 798.2 | 4.62 | 4.631 | 8.934 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut30mA.10c2p | 0.02 | 14 | 25 | core_supply | vdd | 1.964 | 0.04004 | 0.04007 | 0.03929 | 0.004004 | 0.004007 | 0.06268 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut30mA.10c2p | 0.02 | 30 | 25 | short_circuit_fall | iovdd | 6.727 | 7.959 | 7.96 | 35.62 | 0.7959 | 0.796 | 1.887 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut30mA.10c2p | 0.02 | 30 | 25 | discharge | pad | 27.5 | 99 | 99.12 | 2051 | 9.9 | 9.912 | 14.32 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut30mA.10c2p | 0.02 | 30 | 25 | core_supply | vdd | 1.964 | 0.04005 | 0.04008 | 0.03929 | 0.004005 | 0.004008 | 0.06268 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut30mA.10c2p | 0.33 | 2 | 25 | short_circuit_fall | iovdd | 16.63 | 16.77 | 16.77 | 196.7 | 1.677 | 1.677 | 4.435 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut30mA.10c2p | 0.33 | 2 | 25 | discharge | pad | 7.811 | 6.6 | 6.643 | 33.77 | 0.66 | 0.6643 | 1.838 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut30mA.10c2p | 0.33 | 2 | 25 | core_supply | vdd | 0.3448 | 0.04522 | 0.04525 | 0.008143 | 0.004522 | 0.004525 | 0.02854 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut30mA.10c2p | 0.33 | 14 | 25 | short_circuit_fall | iovdd | 9.856 | 10.67 | 10.67 | 71.83 | 1.067 | 1.067 | 2.68 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut30mA.10c2p | 0.33 | 14 | 25 | discharge | pad | 23.49 | 46.2 | 46.31 | 798 | 4.62 | 4.631 | 8.933 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut30mA.10c2p | 0.33 | 14 | 25 | core_supply | vdd | 0.3448 | 0.04521 | 0.04522 | 0.008143 | 0.004521 | 0.004522 | 0.02854 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut30mA.10c2p | 0.33 | 30 | 25 | short_circuit_fall | iovdd | 6.733 | 7.963 | 7.964 | 35.7 | 0.7963 | 0.7964 | 1.889 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut30mA.10c2p | 0.33 | 30 | 25 | discharge | pad | 27.5 | 99 | 99.12 | 2051 | 9.9 | 9.912 | 14.32 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut30mA.10c2p | 0.33 | 30 | 25 | core_supply | vdd | 0.3448 | 0.04522 | 0.04523 | 0.008143 | 0.004522 | 0.004523 | 0.02854 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut30mA.10c2p | 2.5 | 2 | 25 | short_circuit_fall | iovdd | 16.65 | 16.79 | 16.79 | 197.3 | 1.679 | 1.679 | 4.441 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut30mA.10c2p | 2.5 | 2 | 25 | discharge | pad | 7.802 | 6.6 | 6.643 | 33.73 | 0.66 | 0.6643 | 1.837 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut30mA.10c2p | 2.5 | 2 | 25 | core_supply | vdd | 0.1603 | 0.09936 | 0.0994 | 0.009402 | 0.009936 | 0.00994 | 0.03066 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut30mA.10c2p | 2.5 | 14 | 25 | short_circuit_fall | iovdd | 9.871 | 10.69 | 10.69 | 72.1 | 1.069 | 1.069 | 2.685 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut30mA.10c2p | 2.5 | 14 | 25 | discharge | pad | 23.48 | 46.2 | 46.31 | 797.8 | 4.62 | 4.631 | 8.932 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut30mA.10c2p | 2.5 | 14 | 25 | core_supply | vdd | 0.1603 | 0.09935 | 0.09937 | 0.009402 | 0.009935 | 0.009937 | 0.03066 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut30mA.10c2p | 2.5 | 30 | 25 | short_circuit_fall | iovdd | 6.742 | 7.972 | 7.973 | 35.83 | 0.7972 | 0.7973 | 1.893 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut30mA.10c2p | 2.5 | 30 | 25 | discharge | pad | 27.5 | 99 | 99.12 | 2051 | 9.9 | 9.912 | 14.32 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut30mA.10c2p | 2.5 | 30 | 25 | core_supply | vdd | 0.1603 | 0.09936 | 0.09938 | 0.009402 | 0.009936 | 0.009938 | 0.03066 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02 | 1 | 25 | short_circuit_rise | iovss | 0.6685 | 0.0648 | 0.4231 | 0.1595 | 0.00648 | 0.04231 | 0.1263 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02 | 1 | 25 | charge | pad | -6.619 | -2.777 | 2.821 | 12.9 | -0.2777 | 0.2821 | 1.136 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02 | 1 | 25 | core_supply | vdd | 1.032 | 0.03866 | 0.05692 | 0.03744 | 0.003866 | 0.005692 | 0.06119 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02 | 1 | 25 | gate_drive | vss | -2.242 | -1.558 | 1.558 | 1.515 | -0.1558 | 0.1558 | 0.3892 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02 | 3 | 25 | short_circuit_rise | iovss | 0.5639 | 0.04297 | 0.4181 | 0.1225 | 0.004297 | 0.04181 | 0.1107 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02 | 3 | 25 | charge | pad | -11.27 | -9.377 | 9.48 | 75.73 | -0.9377 | 0.948 | 2.752 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02 | 3 | 25 | core_supply | vdd | 1.032 | 0.03867 | 0.05694 | 0.03744 | 0.003867 | 0.005694 | 0.06119 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02 | 3 | 25 | gate_drive | vss | -2.243 | -1.558 | 1.558 | 1.416 | -0.1558 | 0.1558 | 0.3763 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02 | 10 | 25 | short_circuit_rise | iovss | 0.4505 | 0.01089 | 0.3913 | 0.07987 | 0.001089 | 0.03913 | 0.08937 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02 | 10 | 25 | charge | pad | -14.46 | -32.48 | 32.64 | 346.2 | -3.248 | 3.264 | 5.884 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02 | 10 | 25 | core_supply | vdd | 1.032 | 0.03869 | 0.05695 | 0.03744 | 0.003869 | 0.005695 | 0.06119 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02 | 10 | 25 | gate_drive | vss | -2.243 | -1.548 | 1.548 | 1.344 | -0.1548 | 0.1548 | 0.3666 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.33 | 1 | 25 | short_circuit_rise | iovss | 0.6646 | 0.06222 | 0.4191 | 0.1569 | 0.006222 | 0.04191 | 0.1253 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.33 | 1 | 25 | charge | pad | -6.623 | -2.777 | 2.82 | 12.91 | -0.2777 | 0.282 | 1.136 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.33 | 1 | 25 | core_supply | vdd | 0.8184 | 0.0377 | 0.05306 | 0.02161 | 0.00377 | 0.005306 | 0.04649 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.33 | 1 | 25 | gate_drive | vss | -1.584 | -1.557 | 1.557 | 1.469 | -0.1557 | 0.1557 | 0.3832 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.33 | 3 | 25 | short_circuit_rise | iovss | 0.5616 | 0.04203 | 0.4164 | 0.1214 | 0.004203 | 0.04164 | 0.1102 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.33 | 3 | 25 | charge | pad | -11.27 | -9.377 | 9.478 | 75.73 | -0.9377 | 0.9478 | 2.752 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.33 | 3 | 25 | core_supply | vdd | 0.8184 | 0.03771 | 0.05307 | 0.02161 | 0.003771 | 0.005307 | 0.04649 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.33 | 3 | 25 | gate_drive | vss | -1.581 | -1.557 | 1.557 | 1.37 | -0.1557 | 0.1557 | 0.3702 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.33 | 10 | 25 | short_circuit_rise | iovss | 0.4491 | 0.01066 | 0.3907 | 0.07957 | 0.001066 | 0.03907 | 0.0892 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.33 | 10 | 25 | charge | pad | -14.46 | -32.48 | 32.64 | 346.2 | -3.248 | 3.264 | 5.884 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.33 | 10 | 25 | core_supply | vdd | 0.8185 | 0.03773 | 0.05309 | 0.02161 | 0.003773 | 0.005309 | 0.04649 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.33 | 10 | 25 | gate_drive | vss | -1.581 | -1.546 | 1.546 | 1.298 | -0.1546 | 0.1546 | 0.3603 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 2.5 | 1 | 25 | short_circuit_rise | iovss | 0.6707 | 0.06626 | 0.4247 | 0.1609 | 0.006626 | 0.04247 | 0.1268 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 2.5 | 1 | 25 | charge | pad | -6.617 | -2.777 | 2.821 | 12.89 | -0.2777 | 0.2821 | 1.135 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 2.5 | 1 | 25 | core_supply | vdd | 0.381 | 0.08858 | 0.1031 | 0.01786 | 0.008858 | 0.01031 | 0.04227 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 2.5 | 1 | 25 | gate_drive | vss | -1.586 | -1.607 | 1.607 | 1.465 | -0.1607 | 0.1607 | 0.3827 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 2.5 | 3 | 25 | short_circuit_rise | iovss | 0.5651 | 0.0435 | 0.4186 | 0.1231 | 0.00435 | 0.04186 | 0.1109 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 2.5 | 3 | 25 | charge | pad | -11.27 | -9.377 | 9.481 | 75.72 | -0.9377 | 0.9481 | 2.752 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 2.5 | 3 | 25 | core_supply | vdd | 0.381 | 0.08858 | 0.1031 | 0.01786 | 0.008858 | 0.01031 | 0.04227 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 2.5 | 3 | 25 | gate_drive | vss | -1.584 | -1.607 | 1.607 | 1.366 | -0.1607 | 0.1607 | 0.3697 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 2.5 | 10 | 25 | short_circuit_rise | iovss | 0.4512 | 0.01105 | 0.3912 | 0.08002 | 0.001105 | 0.03912 | 0.08945 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 2.5 | 10 | 25 | charge | pad | -14.46 | -32.48 | 32.64 | 346.2 | -3.248 | 3.264 | 5.884 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 2.5 | 10 | 25 | core_supply | vdd | 0.381 | 0.0886 | 0.1031 | 0.01786 | 0.00886 | 0.01031 | 0.04227 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 2.5 | 10 | 25 | gate_drive | vss | -1.584 | -1.596 | 1.596 | 1.294 | -0.1596 | 0.1596 | 0.3597 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02 | 1 | 25 | short_circuit_fall | iovdd | 7.786 | 4.335 | 4.336 | 22.76 | 0.4335 | 0.4336 | 1.509 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02 | 1 | 25 | discharge | pad | 5.804 | 2.778 | 2.812 | 10.93 | 0.2778 | 0.2812 | 1.045 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02 | 1 | 25 | core_supply | vdd | 1.636 | 0.09319 | 0.09319 | 0.06304 | 0.009319 | 0.009319 | 0.0794 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02 | 3 | 25 | short_circuit_fall | iovdd | 5.593 | 3.405 | 3.405 | 12.22 | 0.3405 | 0.3405 | 1.105 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02 | 3 | 25 | discharge | pad | 11.18 | 9.378 | 9.449 | 76.61 | 0.9378 | 0.9449 | 2.768 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02 | 3 | 25 | core_supply | vdd | 1.636 | 0.09313 | 0.09313 | 0.06304 | 0.009313 | 0.009313 | 0.0794 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02 | 10 | 25 | short_circuit_fall | iovdd | 3.12 | 2.421 | 2.422 | 4.473 | 0.2421 | 0.2422 | 0.6688 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02 | 10 | 25 | discharge | pad | 14.77 | 32.48 | 32.58 | 365.5 | 3.248 | 3.258 | 6.046 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02 | 10 | 25 | core_supply | vdd | 1.636 | 0.09329 | 0.09329 | 0.06304 | 0.009329 | 0.009329 | 0.0794 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.33 | 1 | 25 | short_circuit_fall | iovdd | 7.974 | 4.497 | 4.498 | 24.27 | 0.4497 | 0.4498 | 1.558 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.33 | 1 | 25 | discharge | pad | 5.691 | 2.778 | 2.809 | 10.7 | 0.2778 | 0.2809 | 1.035 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.33 | 1 | 25 | core_supply | vdd | 0.6886 | 0.09323 | 0.09323 | 0.03486 | 0.009323 | 0.009323 | 0.05904 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.33 | 3 | 25 | short_circuit_fall | iovdd | 5.749 | 3.531 | 3.532 | 13.11 | 0.3531 | 0.3532 | 1.145 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.33 | 3 | 25 | discharge | pad | 11.09 | 9.378 | 9.443 | 75.89 | 0.9378 | 0.9443 | 2.755 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.33 | 3 | 25 | core_supply | vdd | 0.6886 | 0.09315 | 0.09316 | 0.03486 | 0.009315 | 0.009316 | 0.05904 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.33 | 10 | 25 | short_circuit_fall | iovdd | 3.214 | 2.494 | 2.495 | 4.787 | 0.2494 | 0.2495 | 0.6919 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.33 | 10 | 25 | discharge | pad | 14.75 | 32.48 | 32.57 | 364.7 | 3.248 | 3.257 | 6.039 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.33 | 10 | 25 | core_supply | vdd | 0.6886 | 0.09332 | 0.09332 | 0.03486 | 0.009332 | 0.009332 | 0.05904 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 2.5 | 1 | 25 | short_circuit_fall | iovdd | 7.829 | 4.374 | 4.375 | 23.1 | 0.4374 | 0.4375 | 1.52 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 2.5 | 1 | 25 | discharge | pad | 5.777 | 2.778 | 2.811 | 10.87 | 0.2778 | 0.2811 | 1.043 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 2.5 | 1 | 25 | core_supply | vdd | 0.3264 | 0.1449 | 0.1449 | 0.02312 | 0.01449 | 0.01449 | 0.04808 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 2.5 | 3 | 25 | short_circuit_fall | iovdd | 5.629 | 3.435 | 3.436 | 12.42 | 0.3435 | 0.3436 | 1.114 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 2.5 | 3 | 25 | discharge | pad | 11.16 | 9.378 | 9.447 | 76.44 | 0.9378 | 0.9447 | 2.765 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 2.5 | 3 | 25 | core_supply | vdd | 0.3264 | 0.1448 | 0.1448 | 0.02312 | 0.01448 | 0.01448 | 0.04808 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 2.5 | 10 | 25 | short_circuit_fall | iovdd | 3.142 | 2.44 | 2.441 | 4.543 | 0.244 | 0.2441 | 0.674 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 2.5 | 10 | 25 | discharge | pad | 14.77 | 32.48 | 32.58 | 365.3 | 3.248 | 3.258 | 6.044 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 2.5 | 10 | 25 | core_supply | vdd | 0.3264 | 0.145 | 0.145 | 0.02312 | 0.0145 | 0.0145 | 0.04808 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02 | 1 | 25 | short_circuit_rise | iovss | -0.3913 | -0.1934 | 0.1955 | 0.05151 | -0.01934 | 0.01955 | 0.07177 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02 | 1 | 25 | charge | pad | -6.522 | -2.777 | 2.816 | 12.54 | -0.2777 | 0.2816 | 1.12 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02 | 1 | 25 | core_supply | vdd | -0.6083 | 0.01753 | 0.03637 | 0.01486 | 0.001753 | 0.003637 | 0.03854 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02 | 1 | 25 | gate_drive | vss | -1.805 | -1.126 | 1.126 | 0.752 | -0.1126 | 0.1126 | 0.2742 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02 | 3 | 25 | short_circuit_rise | iovss | -0.2255 | -0.1934 | 0.1941 | 0.0308 | -0.01934 | 0.01941 | 0.0555 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02 | 3 | 25 | charge | pad | -11.22 | -9.377 | 9.42 | 74.75 | -0.9377 | 0.942 | 2.734 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02 | 3 | 25 | core_supply | vdd | -0.6083 | 0.01755 | 0.03638 | 0.01486 | 0.001755 | 0.003638 | 0.03854 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02 | 3 | 25 | gate_drive | vss | -1.806 | -1.126 | 1.126 | 0.6567 | -0.1126 | 0.1126 | 0.2563 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02 | 10 | 25 | short_circuit_rise | iovss | -0.09423 | -0.1921 | 0.1923 | 0.01278 | -0.01921 | 0.01923 | 0.03575 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02 | 10 | 25 | charge | pad | -14.44 | -32.48 | 32.52 | 344.5 | -3.248 | 3.252 | 5.869 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02 | 10 | 25 | core_supply | vdd | -0.6083 | 0.01756 | 0.0364 | 0.01486 | 0.001756 | 0.00364 | 0.03854 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02 | 10 | 25 | gate_drive | vss | -1.806 | -1.115 | 1.115 | 0.5847 | -0.1115 | 0.1115 | 0.2418 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.33 | 1 | 25 | short_circuit_rise | iovss | -0.3913 | -0.1934 | 0.1955 | 0.05151 | -0.01934 | 0.01955 | 0.07177 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.33 | 1 | 25 | charge | pad | -6.521 | -2.777 | 2.816 | 12.54 | -0.2777 | 0.2816 | 1.12 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.33 | 1 | 25 | core_supply | vdd | 0.3857 | 0.01892 | 0.03475 | 0.005993 | 0.001892 | 0.003475 | 0.02448 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.33 | 1 | 25 | gate_drive | vss | -0.9054 | -1.127 | 1.127 | 0.7192 | -0.1127 | 0.1127 | 0.2682 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.33 | 3 | 25 | short_circuit_rise | iovss | -0.2255 | -0.1934 | 0.1941 | 0.0308 | -0.01934 | 0.01941 | 0.0555 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.33 | 3 | 25 | charge | pad | -11.22 | -9.377 | 9.42 | 74.75 | -0.9377 | 0.942 | 2.734 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.33 | 3 | 25 | core_supply | vdd | 0.3857 | 0.01893 | 0.03476 | 0.005993 | 0.001893 | 0.003476 | 0.02448 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.33 | 3 | 25 | gate_drive | vss | -0.8762 | -1.127 | 1.127 | 0.6239 | -0.1127 | 0.1127 | 0.2498 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.33 | 10 | 25 | short_circuit_rise | iovss | -0.09423 | -0.1921 | 0.1923 | 0.01278 | -0.01921 | 0.01923 | 0.03575 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.33 | 10 | 25 | charge | pad | -14.44 | -32.48 | 32.52 | 344.5 | -3.248 | 3.252 | 5.869 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.33 | 10 | 25 | core_supply | vdd | 0.3857 | 0.01894 | 0.03477 | 0.005993 | 0.001894 | 0.003477 | 0.02448 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.33 | 10 | 25 | gate_drive | vss | -0.868 | -1.116 | 1.116 | 0.5519 | -0.1116 | 0.1116 | 0.2349 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 2.5 | 1 | 25 | short_circuit_rise | iovss | -0.3914 | -0.1934 | 0.1955 | 0.05151 | -0.01934 | 0.01955 | 0.07177 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 2.5 | 1 | 25 | charge | pad | -6.521 | -2.777 | 2.816 | 12.54 | -0.2777 | 0.2816 | 1.12 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 2.5 | 1 | 25 | core_supply | vdd | 0.2227 | 0.07864 | 0.09378 | 0.01052 | 0.007864 | 0.009378 | 0.03244 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 2.5 | 1 | 25 | gate_drive | vss | -0.9127 | -1.186 | 1.186 | 0.7293 | -0.1186 | 0.1186 | 0.2701 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 2.5 | 3 | 25 | short_circuit_rise | iovss | -0.2255 | -0.1934 | 0.1941 | 0.0308 | -0.01934 | 0.01941 | 0.0555 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 2.5 | 3 | 25 | charge | pad | -11.22 | -9.377 | 9.42 | 74.75 | -0.9377 | 0.942 | 2.734 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 2.5 | 3 | 25 | core_supply | vdd | 0.2227 | 0.07865 | 0.09379 | 0.01052 | 0.007865 | 0.009379 | 0.03244 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 2.5 | 3 | 25 | gate_drive | vss | -0.8835 | -1.186 | 1.186 | 0.6337 | -0.1186 | 0.1186 | 0.2517 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 2.5 | 10 | 25 | short_circuit_rise | iovss | -0.09423 | -0.1921 | 0.1923 | 0.01278 | -0.01921 | 0.01923 | 0.03575 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 2.5 | 10 | 25 | charge | pad | -14.44 | -32.48 | 32.52 | 344.5 | -3.248 | 3.252 | 5.869 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 2.5 | 10 | 25 | core_supply | vdd | 0.2227 | 0.07866 | 0.0938 | 0.01052 | 0.007866 | 0.00938 | 0.03244 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 2.5 | 10 | 25 | gate_drive | vss | -0.8753 | -1.176 | 1.176 | 0.5614 | -0.1176 | 0.1176 | 0.2369 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02 | 1 | 25 | short_circuit_fall | iovdd | 1.23 | 0.7519 | 0.7526 | 0.6194 | 0.07519 | 0.07526 | 0.2489 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02 | 1 | 25 | discharge | pad | 8.375 | 2.778 | 2.795 | 17.03 | 0.2778 | 0.2795 | 1.305 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02 | 1 | 25 | core_supply | vdd | -0.6818 | 0.02916 | 0.05352 | 0.01744 | 0.002916 | 0.005352 | 0.04177 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02 | 3 | 25 | short_circuit_fall | iovdd | 0.7671 | 0.7375 | 0.7382 | 0.3909 | 0.07375 | 0.07382 | 0.1977 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02 | 3 | 25 | discharge | pad | 12.65 | 9.378 | 9.396 | 89.7 | 0.9378 | 0.9396 | 2.995 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02 | 3 | 25 | core_supply | vdd | -0.6819 | 0.02911 | 0.05346 | 0.01744 | 0.002911 | 0.005346 | 0.04176 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02 | 10 | 25 | short_circuit_fall | iovdd | 0.6958 | 0.7478 | 0.7485 | 0.2412 | 0.07478 | 0.07485 | 0.1553 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02 | 10 | 25 | discharge | pad | 14.95 | 32.48 | 32.5 | 377.8 | 3.248 | 3.25 | 6.147 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02 | 10 | 25 | core_supply | vdd | -0.6819 | 0.02926 | 0.05362 | 0.01744 | 0.002926 | 0.005362 | 0.04176 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.33 | 1 | 25 | short_circuit_fall | iovdd | 1.23 | 0.7519 | 0.7523 | 0.6194 | 0.07519 | 0.07523 | 0.2489 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.33 | 1 | 25 | discharge | pad | 8.375 | 2.778 | 2.795 | 17.03 | 0.2778 | 0.2795 | 1.305 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.33 | 1 | 25 | core_supply | vdd | 0.3019 | 0.02914 | 0.04691 | 0.007773 | 0.002914 | 0.004691 | 0.02788 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.33 | 3 | 25 | short_circuit_fall | iovdd | 0.7671 | 0.7378 | 0.7382 | 0.3909 | 0.07378 | 0.07382 | 0.1977 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.33 | 3 | 25 | discharge | pad | 12.65 | 9.378 | 9.396 | 89.7 | 0.9378 | 0.9396 | 2.995 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.33 | 3 | 25 | core_supply | vdd | 0.3019 | 0.02908 | 0.04685 | 0.007773 | 0.002908 | 0.004685 | 0.02788 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.33 | 10 | 25 | short_circuit_fall | iovdd | 0.6958 | 0.7478 | 0.7482 | 0.2412 | 0.07478 | 0.07482 | 0.1553 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.33 | 10 | 25 | discharge | pad | 14.95 | 32.48 | 32.5 | 377.8 | 3.248 | 3.25 | 6.147 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.33 | 10 | 25 | core_supply | vdd | 0.3019 | 0.02924 | 0.04701 | 0.007773 | 0.002924 | 0.004701 | 0.02788 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 2.5 | 1 | 25 | short_circuit_fall | iovdd | 1.23 | 0.7519 | 0.7523 | 0.6194 | 0.07519 | 0.07523 | 0.2489 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 2.5 | 1 | 25 | discharge | pad | 8.374 | 2.778 | 2.795 | 17.03 | 0.2778 | 0.2795 | 1.305 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 2.5 | 1 | 25 | core_supply | vdd | 0.33 | 0.05981 | 0.07562 | 0.01017 | 0.005981 | 0.007562 | 0.03188 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 2.5 | 3 | 25 | short_circuit_fall | iovdd | 0.7671 | 0.7376 | 0.738 | 0.3909 | 0.07376 | 0.0738 | 0.1977 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 2.5 | 3 | 25 | discharge | pad | 12.65 | 9.378 | 9.396 | 89.7 | 0.9378 | 0.9396 | 2.995 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 2.5 | 3 | 25 | core_supply | vdd | 0.33 | 0.05969 | 0.07541 | 0.01016 | 0.005969 | 0.007541 | 0.03188 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 2.5 | 10 | 25 | short_circuit_fall | iovdd | 0.6958 | 0.7478 | 0.7482 | 0.2412 | 0.07478 | 0.07482 | 0.1553 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 2.5 | 10 | 25 | discharge | pad | 14.95 | 32.48 | 32.5 | 377.8 | 3.248 | 3.25 | 6.147 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 2.5 | 10 | 25 | core_supply | vdd | 0.33 | 0.06 | 0.07573 | 0.01016 | 0.006 | 0.007573 | 0.03188 |
| `(10 c2p_en)` sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02 | 1 | 25 | core_supply | vdd | 1.734 | 0.06521 | 0.06525 | 0.05632 | 0.006521 | 0.006525 | 0.07504 |
| `(10 c2p_en)` sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02 | 3 | 25 | core_supply | vdd | 1.734 | 0.06521 | 0.06526 | 0.05632 | 0.006521 | 0.006526 | 0.07504 |
| `(10 c2p_en)` sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02 | 10 | 25 | core_supply | vdd | 1.734 | 0.06521 | 0.06526 | 0.05632 | 0.006521 | 0.006526 | 0.07504 |
| `(10 c2p_en)` sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.33 | 1 | 25 | core_supply | vdd | 0.515 | 0.06758 | 0.06762 | 0.02084 | 0.006758 | 0.006762 | 0.04565 |
| `(10 c2p_en)` sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.33 | 3 | 25 | core_supply | vdd | 0.515 | 0.06758 | 0.06762 | 0.02084 | 0.006758 | 0.006762 | 0.04565 |
| `(10 c2p_en)` sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.33 | 10 | 25 | core_supply | vdd | 0.515 | 0.06758 | 0.06763 | 0.02084 | 0.006758 | 0.006763 | 0.04565 |
| `(10 c2p_en)` sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 2.5 | 1 | 25 | core_supply | vdd | 0.2521 | 0.1283 | 0.1283 | 0.01749 | 0.01283 | 0.01283 | 0.04182 |
| `(10 c2p_en)` sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 2.5 | 3 | 25 | core_supply | vdd | 0.2521 | 0.1283 | 0.1283 | 0.01749 | 0.01283 | 0.01283 | 0.04182 |
| `(10 c2p_en)` sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 2.5 | 10 | 25 | core_supply | vdd | 0.2521 | 0.1283 | 0.1283 | 0.01749 | 0.01283 | 0.01283 | 0.04182 |
| `(10 c2p_en)` sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02 | 1 | 25 | core_supply | vdd | 1.374 | 0.06432 | 0.06433 | 0.04286 | 0.006432 | 0.006433 | 0.06547 |
| `(10 c2p_en)` sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02 | 3 | 25 | core_supply | vdd | 1.374 | 0.06432 | 0.06433 | 0.04286 | 0.006432 | 0.006433 | 0.06547 |
| `(10 c2p_en)` sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02 | 10 | 25 | core_supply | vdd | 1.374 | 0.06432 | 0.06433 | 0.04286 | 0.006432 | 0.006433 | 0.06547 |
| `(10 c2p_en)` sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.33 | 1 | 25 | core_supply | vdd | 0.8105 | 0.06501 | 0.06502 | 0.02411 | 0.006501 | 0.006502 | 0.04911 |
| `(10 c2p_en)` sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.33 | 3 | 25 | core_supply | vdd | 0.8105 | 0.06501 | 0.06502 | 0.02411 | 0.006501 | 0.006502 | 0.04911 |
| `(10 c2p_en)` sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.33 | 10 | 25 | core_supply | vdd | 0.8105 | 0.06501 | 0.06502 | 0.02411 | 0.006501 | 0.006502 | 0.04911 |
| `(10 c2p_en)` sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 2.5 | 1 | 25 | core_supply | vdd | 0.5208 | 0.09579 | 0.09579 | 0.01499 | 0.009579 | 0.009579 | 0.03872 |
| `(10 c2p_en)` sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 2.5 | 3 | 25 | core_supply | vdd | 0.5208 | 0.09579 | 0.09579 | 0.01499 | 0.009579 | 0.009579 | 0.03872 |
| `(10 c2p_en)` sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 2.5 | 10 | 25 | core_supply | vdd | 0.5208 | 0.09579 | 0.09579 | 0.01499 | 0.009579 | 0.009579 | 0.03872 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadInOut30mA.01c2p.c2p_en1 | 0.02 | 1 | 25 | short_circuit_rise | iovss | 0.901 | 0.1411 | 0.5841 | 0.3036 | 0.01411 | 0.05841 | 0.1742 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadInOut30mA.01c2p.c2p_en1 | 0.02 | 1 | 25 | charge | pad | -6.163 | -2.528 | 2.556 | 11.08 | -0.2528 | 0.2556 | 1.053 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadInOut30mA.01c2p.c2p_en1 | 0.02 | 1 | 25 | core_supply | vdd | 1.032 | 0.03376 | 0.0841 | 0.03963 | 0.003376 | 0.00841 | 0.06295 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadInOut30mA.01c2p.c2p_en1 | 0.02 | 1 | 25 | gate_drive | vss | -2.243 | -2.739 | 2.739 | 3.172 | -0.2739 | 0.2739 | 0.5632 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadInOut30mA.01c2p.c2p_en1 | 0.02 | 3 | 25 | short_circuit_rise | iovss | 0.8276 | 0.1973 | 0.5865 | 0.2643 | 0.01973 | 0.05865 | 0.1626 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadInOut30mA.01c2p.c2p_en1 | 0.02 | 3 | 25 | charge | pad | -12.88 | -9.128 | 9.217 | 82.98 | -0.9128 | 0.9217 | 2.881 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadInOut30mA.01c2p.c2p_en1 | 0.02 | 3 | 25 | core_supply | vdd | 1.032 | 0.03371 | 0.08721 | 0.03937 | 0.003371 | 0.008721 | 0.06274 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadInOut30mA.01c2p.c2p_en1 | 0.02 | 3 | 25 | gate_drive | vss | -2.243 | -2.739 | 2.739 | 3.066 | -0.2739 | 0.2739 | 0.5537 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadInOut30mA.01c2p.c2p_en1 | 0.02 | 10 | 25 | short_circuit_rise | iovss | 0.6727 | 0.1844 | 0.6055 | 0.2079 | 0.01844 | 0.06055 | 0.1442 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadInOut30mA.01c2p.c2p_en1 | 0.02 | 10 | 25 | charge | pad | -21.65 | -32.23 | 32.43 | 500.4 | -3.223 | 3.243 | 7.074 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadInOut30mA.01c2p.c2p_en1 | 0.02 | 10 | 25 | core_supply | vdd | 1.032 | 0.03414 | 0.0902 | 0.039 | 0.003414 | 0.00902 | 0.06245 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadInOut30mA.01c2p.c2p_en1 | 0.02 | 10 | 25 | gate_drive | vss | -2.243 | -2.656 | 2.656 | 2.85 | -0.2656 | 0.2656 | 0.5338 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadInOut30mA.01c2p.c2p_en1 | 0.33 | 1 | 25 | short_circuit_rise | iovss | 0.897 | 0.1317 | 0.5836 | 0.303 | 0.01317 | 0.05836 | 0.1741 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadInOut30mA.01c2p.c2p_en1 | 0.33 | 1 | 25 | charge | pad | -6.175 | -2.528 | 2.556 | 11.11 | -0.2528 | 0.2556 | 1.054 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadInOut30mA.01c2p.c2p_en1 | 0.33 | 1 | 25 | core_supply | vdd | 0.8184 | 0.0328 | 0.08022 | 0.0238 | 0.00328 | 0.008022 | 0.04878 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadInOut30mA.01c2p.c2p_en1 | 0.33 | 1 | 25 | gate_drive | vss | -1.799 | -2.738 | 2.738 | 3.127 | -0.2738 | 0.2738 | 0.5592 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadInOut30mA.01c2p.c2p_en1 | 0.33 | 3 | 25 | short_circuit_rise | iovss | 0.8248 | 0.1918 | 0.5816 | 0.2608 | 0.01918 | 0.05816 | 0.1615 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadInOut30mA.01c2p.c2p_en1 | 0.33 | 3 | 25 | charge | pad | -12.88 | -9.128 | 9.216 | 83.02 | -0.9128 | 0.9216 | 2.881 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadInOut30mA.01c2p.c2p_en1 | 0.33 | 3 | 25 | core_supply | vdd | 0.8184 | 0.03275 | 0.08333 | 0.02354 | 0.003275 | 0.008333 | 0.04852 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadInOut30mA.01c2p.c2p_en1 | 0.33 | 3 | 25 | gate_drive | vss | -1.796 | -2.738 | 2.738 | 3.021 | -0.2738 | 0.2738 | 0.5496 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadInOut30mA.01c2p.c2p_en1 | 0.33 | 10 | 25 | short_circuit_rise | iovss | 0.671 | 0.1823 | 0.6027 | 0.2059 | 0.01823 | 0.06027 | 0.1435 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadInOut30mA.01c2p.c2p_en1 | 0.33 | 10 | 25 | charge | pad | -21.65 | -32.23 | 32.42 | 500.4 | -3.223 | 3.242 | 7.074 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadInOut30mA.01c2p.c2p_en1 | 0.33 | 10 | 25 | core_supply | vdd | 0.8184 | 0.03318 | 0.08633 | 0.02317 | 0.003318 | 0.008633 | 0.04813 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadInOut30mA.01c2p.c2p_en1 | 0.33 | 10 | 25 | gate_drive | vss | -1.795 | -2.655 | 2.655 | 2.804 | -0.2655 | 0.2655 | 0.5296 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadInOut30mA.01c2p.c2p_en1 | 2.5 | 1 | 25 | short_circuit_rise | iovss | 0.9032 | 0.1465 | 0.5836 | 0.304 | 0.01465 | 0.05836 | 0.1744 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadInOut30mA.01c2p.c2p_en1 | 2.5 | 1 | 25 | charge | pad | -6.156 | -2.528 | 2.556 | 11.07 | -0.2528 | 0.2556 | 1.052 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadInOut30mA.01c2p.c2p_en1 | 2.5 | 1 | 25 | core_supply | vdd | 0.381 | 0.08368 | 0.1299 | 0.02007 | 0.008368 | 0.01299 | 0.0448 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadInOut30mA.01c2p.c2p_en1 | 2.5 | 1 | 25 | gate_drive | vss | -1.804 | -2.787 | 2.787 | 3.126 | -0.2787 | 0.2787 | 0.5591 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadInOut30mA.01c2p.c2p_en1 | 2.5 | 3 | 25 | short_circuit_rise | iovss | 0.8291 | 0.2005 | 0.589 | 0.2664 | 0.02005 | 0.0589 | 0.1632 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadInOut30mA.01c2p.c2p_en1 | 2.5 | 3 | 25 | charge | pad | -12.88 | -9.128 | 9.217 | 82.95 | -0.9128 | 0.9217 | 2.88 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadInOut30mA.01c2p.c2p_en1 | 2.5 | 3 | 25 | core_supply | vdd | 0.381 | 0.08363 | 0.133 | 0.0198 | 0.008363 | 0.0133 | 0.0445 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadInOut30mA.01c2p.c2p_en1 | 2.5 | 3 | 25 | gate_drive | vss | -1.802 | -2.787 | 2.787 | 3.02 | -0.2787 | 0.2787 | 0.5496 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadInOut30mA.01c2p.c2p_en1 | 2.5 | 10 | 25 | short_circuit_rise | iovss | 0.6737 | 0.1856 | 0.6067 | 0.2091 | 0.01856 | 0.06067 | 0.1446 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadInOut30mA.01c2p.c2p_en1 | 2.5 | 10 | 25 | charge | pad | -21.64 | -32.23 | 32.43 | 500.4 | -3.223 | 3.243 | 7.074 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadInOut30mA.01c2p.c2p_en1 | 2.5 | 10 | 25 | core_supply | vdd | 0.381 | 0.08405 | 0.136 | 0.01942 | 0.008405 | 0.0136 | 0.04407 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadInOut30mA.01c2p.c2p_en1 | 2.5 | 10 | 25 | gate_drive | vss | -1.801 | -2.704 | 2.704 | 2.804 | -0.2704 | 0.2704 | 0.5295 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadInOut30mA.10c2p.c2p_en1 | 0.02 | 1 | 25 | short_circuit_fall | iovdd | 17.69 | 16.93 | 16.93 | 209.1 | 1.693 | 1.693 | 4.573 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadInOut30mA.10c2p.c2p_en1 | 0.02 | 1 | 25 | discharge | pad | 3.875 | 2.53 | 2.554 | 5.903 | 0.253 | 0.2554 | 0.7683 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadInOut30mA.10c2p.c2p_en1 | 0.02 | 1 | 25 | core_supply | vdd | 1.636 | 0.1407 | 0.1407 | 0.06503 | 0.01407 | 0.01407 | 0.08064 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadInOut30mA.10c2p.c2p_en1 | 0.02 | 3 | 25 | short_circuit_fall | iovdd | 15.12 | 14.96 | 14.96 | 158.6 | 1.496 | 1.496 | 3.983 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadInOut30mA.10c2p.c2p_en1 | 0.02 | 3 | 25 | discharge | pad | 10.22 | 9.13 | 9.197 | 63.04 | 0.913 | 0.9197 | 2.511 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadInOut30mA.10c2p.c2p_en1 | 0.02 | 3 | 25 | core_supply | vdd | 1.636 | 0.14 | 0.14 | 0.06494 | 0.014 | 0.014 | 0.08059 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadInOut30mA.10c2p.c2p_en1 | 0.02 | 10 | 25 | short_circuit_fall | iovdd | 10.8 | 11.14 | 11.14 | 82.45 | 1.114 | 1.114 | 2.871 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadInOut30mA.10c2p.c2p_en1 | 0.02 | 10 | 25 | discharge | pad | 20.77 | 32.23 | 32.35 | 490.6 | 3.223 | 3.235 | 7.004 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadInOut30mA.10c2p.c2p_en1 | 0.02 | 10 | 25 | core_supply | vdd | 1.636 | 0.117 | 0.117 | 0.06363 | 0.0117 | 0.0117 | 0.07977 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadInOut30mA.10c2p.c2p_en1 | 0.33 | 1 | 25 | short_circuit_fall | iovdd | 17.89 | 17.28 | 17.28 | 216.2 | 1.728 | 1.728 | 4.649 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadInOut30mA.10c2p.c2p_en1 | 0.33 | 1 | 25 | discharge | pad | 3.807 | 2.53 | 2.553 | 5.803 | 0.253 | 0.2553 | 0.7618 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadInOut30mA.10c2p.c2p_en1 | 0.33 | 1 | 25 | core_supply | vdd | 0.6886 | 0.1408 | 0.1408 | 0.03685 | 0.01408 | 0.01408 | 0.0607 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadInOut30mA.10c2p.c2p_en1 | 0.33 | 3 | 25 | short_circuit_fall | iovdd | 15.33 | 15.28 | 15.28 | 164.5 | 1.528 | 1.528 | 4.055 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadInOut30mA.10c2p.c2p_en1 | 0.33 | 3 | 25 | discharge | pad | 10.1 | 9.13 | 9.193 | 62.29 | 0.913 | 0.9193 | 2.496 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadInOut30mA.10c2p.c2p_en1 | 0.33 | 3 | 25 | core_supply | vdd | 0.6886 | 0.1401 | 0.1401 | 0.03676 | 0.01401 | 0.01401 | 0.06063 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadInOut30mA.10c2p.c2p_en1 | 0.33 | 10 | 25 | short_circuit_fall | iovdd | 10.97 | 11.4 | 11.4 | 85.85 | 1.14 | 1.14 | 2.93 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadInOut30mA.10c2p.c2p_en1 | 0.33 | 10 | 25 | discharge | pad | 20.67 | 32.23 | 32.35 | 487.9 | 3.223 | 3.235 | 6.985 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadInOut30mA.10c2p.c2p_en1 | 0.33 | 10 | 25 | core_supply | vdd | 0.6886 | 0.1171 | 0.1171 | 0.03549 | 0.01171 | 0.01171 | 0.05957 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadInOut30mA.10c2p.c2p_en1 | 2.5 | 1 | 25 | short_circuit_fall | iovdd | 17.73 | 17.01 | 17.01 | 210.7 | 1.701 | 1.701 | 4.59 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadInOut30mA.10c2p.c2p_en1 | 2.5 | 1 | 25 | discharge | pad | 3.86 | 2.53 | 2.554 | 5.88 | 0.253 | 0.2554 | 0.7668 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadInOut30mA.10c2p.c2p_en1 | 2.5 | 1 | 25 | core_supply | vdd | 0.3264 | 0.1925 | 0.1925 | 0.02522 | 0.01925 | 0.01925 | 0.05022 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadInOut30mA.10c2p.c2p_en1 | 2.5 | 3 | 25 | short_circuit_fall | iovdd | 15.17 | 15.03 | 15.03 | 159.9 | 1.503 | 1.503 | 3.999 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadInOut30mA.10c2p.c2p_en1 | 2.5 | 3 | 25 | discharge | pad | 10.2 | 9.13 | 9.195 | 62.87 | 0.913 | 0.9195 | 2.507 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadInOut30mA.10c2p.c2p_en1 | 2.5 | 3 | 25 | core_supply | vdd | 0.3264 | 0.1918 | 0.1918 | 0.0251 | 0.01918 | 0.01918 | 0.0501 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadInOut30mA.10c2p.c2p_en1 | 2.5 | 10 | 25 | short_circuit_fall | iovdd | 10.84 | 11.2 | 11.2 | 83.21 | 1.12 | 1.12 | 2.885 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadInOut30mA.10c2p.c2p_en1 | 2.5 | 10 | 25 | discharge | pad | 20.75 | 32.23 | 32.35 | 490 | 3.223 | 3.235 | 7 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadInOut30mA.10c2p.c2p_en1 | 2.5 | 10 | 25 | core_supply | vdd | 0.3264 | 0.1687 | 0.1687 | 0.02377 | 0.01687 | 0.01687 | 0.04876 |
| `(01 c2p_en)` sg13g2_IOPadInOut30mA.01c2p_en.c2p1 | 0.02 | 1 | 25 | short_circuit_rise | iovss | -0.457 | -0.2252 | 0.2301 | 0.06963 | -0.02252 | 0.02301 | 0.08344 |
| `(01 c2p_en)` sg13g2_IOPadInOut30mA.01c2p_en.c2p1 | 0.02 | 1 | 25 | charge | pad | -5.851 | -2.528 | 2.585 | 10.27 | -0.2528 | 0.2585 | 1.014 |
| `(01 c2p_en)` sg13g2_IOPadInOut30mA.01c2p_en.c2p1 | 0.02 | 1 | 25 | core_supply | vdd | -0.6083 | 0.0126 | 0.06447 | 0.01702 | 0.00126 | 0.006447 | 0.04125 |
| `(01 c2p_en)` sg13g2_IOPadInOut30mA.01c2p_en.c2p1 | 0.02 | 1 | 25 | gate_drive | vss | -1.806 | -2.024 | 2.024 | 1.611 | -0.2024 | 0.2024 | 0.4013 |
| `(01 c2p_en)` sg13g2_IOPadInOut30mA.01c2p_en.c2p1 | 0.02 | 3 | 25 | short_circuit_rise | iovss | -0.2928 | -0.2252 | 0.2268 | 0.04624 | -0.02252 | 0.02268 | 0.068 |
| `(01 c2p_en)` sg13g2_IOPadInOut30mA.01c2p_en.c2p1 | 0.02 | 3 | 25 | charge | pad | -12.71 | -9.128 | 9.195 | 80.98 | -0.9128 | 0.9195 | 2.846 |
| `(01 c2p_en)` sg13g2_IOPadInOut30mA.01c2p_en.c2p1 | 0.02 | 3 | 25 | core_supply | vdd | -0.6083 | 0.01256 | 0.06671 | 0.01676 | 0.001256 | 0.006671 | 0.04094 |
| `(01 c2p_en)` sg13g2_IOPadInOut30mA.01c2p_en.c2p1 | 0.02 | 3 | 25 | gate_drive | vss | -1.806 | -2.024 | 2.024 | 1.529 | -0.2024 | 0.2024 | 0.391 |
| `(01 c2p_en)` sg13g2_IOPadInOut30mA.01c2p_en.c2p1 | 0.02 | 10 | 25 | short_circuit_rise | iovss | -0.1512 | -0.2237 | 0.2242 | 0.02437 | -0.02237 | 0.02242 | 0.04937 |
| `(01 c2p_en)` sg13g2_IOPadInOut30mA.01c2p_en.c2p1 | 0.02 | 10 | 25 | charge | pad | -21.58 | -32.23 | 32.3 | 496.1 | -3.223 | 3.23 | 7.043 |
| `(01 c2p_en)` sg13g2_IOPadInOut30mA.01c2p_en.c2p1 | 0.02 | 10 | 25 | core_supply | vdd | -0.6083 | 0.01301 | 0.06954 | 0.0164 | 0.001301 | 0.006954 | 0.0405 |
| `(01 c2p_en)` sg13g2_IOPadInOut30mA.01c2p_en.c2p1 | 0.02 | 10 | 25 | gate_drive | vss | -1.806 | -1.942 | 1.942 | 1.319 | -0.1942 | 0.1942 | 0.3632 |
| `(01 c2p_en)` sg13g2_IOPadInOut30mA.01c2p_en.c2p1 | 0.33 | 1 | 25 | short_circuit_rise | iovss | -0.457 | -0.2252 | 0.23 | 0.06963 | -0.02252 | 0.023 | 0.08344 |
| `(01 c2p_en)` sg13g2_IOPadInOut30mA.01c2p_en.c2p1 | 0.33 | 1 | 25 | charge | pad | -5.852 | -2.528 | 2.585 | 10.27 | -0.2528 | 0.2585 | 1.014 |
| `(01 c2p_en)` sg13g2_IOPadInOut30mA.01c2p_en.c2p1 | 0.33 | 1 | 25 | core_supply | vdd | 0.3858 | 0.01398 | 0.06285 | 0.008153 | 0.001398 | 0.006285 | 0.02855 |
| `(01 c2p_en)` sg13g2_IOPadInOut30mA.01c2p_en.c2p1 | 0.33 | 1 | 25 | gate_drive | vss | -1.355 | -2.025 | 2.025 | 1.578 | -0.2025 | 0.2025 | 0.3972 |
| `(01 c2p_en)` sg13g2_IOPadInOut30mA.01c2p_en.c2p1 | 0.33 | 3 | 25 | short_circuit_rise | iovss | -0.2928 | -0.2252 | 0.2268 | 0.04624 | -0.02252 | 0.02268 | 0.068 |
| `(01 c2p_en)` sg13g2_IOPadInOut30mA.01c2p_en.c2p1 | 0.33 | 3 | 25 | charge | pad | -12.71 | -9.128 | 9.195 | 80.98 | -0.9128 | 0.9195 | 2.846 |
| `(01 c2p_en)` sg13g2_IOPadInOut30mA.01c2p_en.c2p1 | 0.33 | 3 | 25 | core_supply | vdd | 0.3858 | 0.01394 | 0.06508 | 0.007898 | 0.001394 | 0.006508 | 0.0281 |
| `(01 c2p_en)` sg13g2_IOPadInOut30mA.01c2p_en.c2p1 | 0.33 | 3 | 25 | gate_drive | vss | -1.136 | -2.025 | 2.025 | 1.496 | -0.2025 | 0.2025 | 0.3868 |
| `(01 c2p_en)` sg13g2_IOPadInOut30mA.01c2p_en.c2p1 | 0.33 | 10 | 25 | short_circuit_rise | iovss | -0.1512 | -0.2237 | 0.2242 | 0.02437 | -0.02237 | 0.02242 | 0.04937 |
| `(01 c2p_en)` sg13g2_IOPadInOut30mA.01c2p_en.c2p1 | 0.33 | 10 | 25 | charge | pad | -21.58 | -32.23 | 32.3 | 496.1 | -3.223 | 3.23 | 7.043 |
| `(01 c2p_en)` sg13g2_IOPadInOut30mA.01c2p_en.c2p1 | 0.33 | 10 | 25 | core_supply | vdd | 0.3858 | 0.01439 | 0.06791 | 0.007542 | 0.001439 | 0.006791 | 0.02746 |
| `(01 c2p_en)` sg13g2_IOPadInOut30mA.01c2p_en.c2p1 | 0.33 | 10 | 25 | gate_drive | vss | -0.9423 | -1.942 | 1.942 | 1.286 | -0.1942 | 0.1942 | 0.3587 |
| `(01 c2p_en)` sg13g2_IOPadInOut30mA.01c2p_en.c2p1 | 2.5 | 1 | 25 | short_circuit_rise | iovss | -0.457 | -0.2252 | 0.23 | 0.06963 | -0.02252 | 0.023 | 0.08344 |
| `(01 c2p_en)` sg13g2_IOPadInOut30mA.01c2p_en.c2p1 | 2.5 | 1 | 25 | charge | pad | -5.852 | -2.528 | 2.585 | 10.27 | -0.2528 | 0.2585 | 1.014 |
| `(01 c2p_en)` sg13g2_IOPadInOut30mA.01c2p_en.c2p1 | 2.5 | 1 | 25 | core_supply | vdd | 0.2227 | 0.0737 | 0.1213 | 0.01271 | 0.00737 | 0.01213 | 0.03565 |
| `(01 c2p_en)` sg13g2_IOPadInOut30mA.01c2p_en.c2p1 | 2.5 | 1 | 25 | gate_drive | vss | -1.355 | -2.084 | 2.084 | 1.589 | -0.2084 | 0.2084 | 0.3986 |
| `(01 c2p_en)` sg13g2_IOPadInOut30mA.01c2p_en.c2p1 | 2.5 | 3 | 25 | short_circuit_rise | iovss | -0.2928 | -0.2252 | 0.2268 | 0.04624 | -0.02252 | 0.02268 | 0.068 |
| `(01 c2p_en)` sg13g2_IOPadInOut30mA.01c2p_en.c2p1 | 2.5 | 3 | 25 | charge | pad | -12.71 | -9.128 | 9.195 | 80.98 | -0.9128 | 0.9195 | 2.846 |
| `(01 c2p_en)` sg13g2_IOPadInOut30mA.01c2p_en.c2p1 | 2.5 | 3 | 25 | core_supply | vdd | 0.2227 | 0.07366 | 0.1239 | 0.01244 | 0.007366 | 0.01239 | 0.03527 |
| `(01 c2p_en)` sg13g2_IOPadInOut30mA.01c2p_en.c2p1 | 2.5 | 3 | 25 | gate_drive | vss | -1.136 | -2.084 | 2.084 | 1.506 | -0.2084 | 0.2084 | 0.3881 |
| `(01 c2p_en)` sg13g2_IOPadInOut30mA.01c2p_en.c2p1 | 2.5 | 10 | 25 | short_circuit_rise | iovss | -0.1512 | -0.2237 | 0.2241 | 0.02437 | -0.02237 | 0.02241 | 0.04937 |
| `(01 c2p_en)` sg13g2_IOPadInOut30mA.01c2p_en.c2p1 | 2.5 | 10 | 25 | charge | pad | -21.58 | -32.23 | 32.3 | 496.1 | -3.223 | 3.23 | 7.043 |
| `(01 c2p_en)` sg13g2_IOPadInOut30mA.01c2p_en.c2p1 | 2.5 | 10 | 25 | core_supply | vdd | 0.2227 | 0.07411 | 0.1269 | 0.01207 | 0.007411 | 0.01269 | 0.03475 |
| `(01 c2p_en)` sg13g2_IOPadInOut30mA.01c2p_en.c2p1 | 2.5 | 10 | 25 | gate_drive | vss | -0.9496 | -2.001 | 2.001 | 1.297 | -0.2001 | 0.2001 | 0.3601 |
| `(01 c2p_en)` sg13g2_IOPadInOut30mA.01c2p_en.c2p0 | 0.02 | 1 | 25 | short_circuit_fall | iovdd | 1.875 | 1.205 | 1.205 | 1.32 | 0.1205 | 0.1205 | 0.3633 |
| `(01 c2p_en)` sg13g2_IOPadInOut30mA.01c2p_en.c2p0 | 0.02 | 1 | 25 | discharge | pad | 8.17 | 2.53 | 2.557 | 15.06 | 0.253 | 0.2557 | 1.227 |
| `(01 c2p_en)` sg13g2_IOPadInOut30mA.01c2p_en.c2p0 | 0.02 | 1 | 25 | core_supply | vdd | -0.6819 | 0.07494 | 0.09929 | 0.02004 | 0.007494 | 0.009929 | 0.04477 |
| `(01 c2p_en)` sg13g2_IOPadInOut30mA.01c2p_en.c2p0 | 0.02 | 3 | 25 | short_circuit_fall | iovdd | 1.199 | 1.205 | 1.205 | 1.014 | 0.1205 | 0.1205 | 0.3184 |
| `(01 c2p_en)` sg13g2_IOPadInOut30mA.01c2p_en.c2p0 | 0.02 | 3 | 25 | discharge | pad | 16.32 | 9.13 | 9.161 | 109.8 | 0.913 | 0.9161 | 3.314 |
| `(01 c2p_en)` sg13g2_IOPadInOut30mA.01c2p_en.c2p0 | 0.02 | 3 | 25 | core_supply | vdd | -0.6819 | 0.07462 | 0.09897 | 0.01956 | 0.007462 | 0.009897 | 0.04423 |
| `(01 c2p_en)` sg13g2_IOPadInOut30mA.01c2p_en.c2p0 | 0.02 | 10 | 25 | short_circuit_fall | iovdd | 0.7768 | 1.173 | 1.174 | 0.6399 | 0.1173 | 0.1174 | 0.253 |
| `(01 c2p_en)` sg13g2_IOPadInOut30mA.01c2p_en.c2p0 | 0.02 | 10 | 25 | discharge | pad | 24.35 | 32.23 | 32.26 | 595 | 3.223 | 3.226 | 7.714 |
| `(01 c2p_en)` sg13g2_IOPadInOut30mA.01c2p_en.c2p0 | 0.02 | 10 | 25 | core_supply | vdd | -0.6819 | 0.05297 | 0.07732 | 0.01807 | 0.005297 | 0.007732 | 0.04251 |
| `(01 c2p_en)` sg13g2_IOPadInOut30mA.01c2p_en.c2p0 | 0.33 | 1 | 25 | short_circuit_fall | iovdd | 1.875 | 1.205 | 1.205 | 1.32 | 0.1205 | 0.1205 | 0.3633 |
| `(01 c2p_en)` sg13g2_IOPadInOut30mA.01c2p_en.c2p0 | 0.33 | 1 | 25 | discharge | pad | 8.17 | 2.53 | 2.556 | 15.06 | 0.253 | 0.2556 | 1.227 |
| `(01 c2p_en)` sg13g2_IOPadInOut30mA.01c2p_en.c2p0 | 0.33 | 1 | 25 | core_supply | vdd | 0.3019 | 0.07492 | 0.09269 | 0.01037 | 0.007492 | 0.009269 | 0.03221 |
| `(01 c2p_en)` sg13g2_IOPadInOut30mA.01c2p_en.c2p0 | 0.33 | 3 | 25 | short_circuit_fall | iovdd | 1.199 | 1.205 | 1.205 | 1.014 | 0.1205 | 0.1205 | 0.3184 |
| `(01 c2p_en)` sg13g2_IOPadInOut30mA.01c2p_en.c2p0 | 0.33 | 3 | 25 | discharge | pad | 16.32 | 9.13 | 9.161 | 109.8 | 0.913 | 0.9161 | 3.314 |
| `(01 c2p_en)` sg13g2_IOPadInOut30mA.01c2p_en.c2p0 | 0.33 | 3 | 25 | core_supply | vdd | 0.3019 | 0.0746 | 0.09237 | 0.009892 | 0.00746 | 0.009237 | 0.03145 |
| `(01 c2p_en)` sg13g2_IOPadInOut30mA.01c2p_en.c2p0 | 0.33 | 10 | 25 | short_circuit_fall | iovdd | 0.7768 | 1.172 | 1.173 | 0.6401 | 0.1172 | 0.1173 | 0.253 |
| `(01 c2p_en)` sg13g2_IOPadInOut30mA.01c2p_en.c2p0 | 0.33 | 10 | 25 | discharge | pad | 24.35 | 32.23 | 32.26 | 595.1 | 3.223 | 3.226 | 7.714 |
| `(01 c2p_en)` sg13g2_IOPadInOut30mA.01c2p_en.c2p0 | 0.33 | 10 | 25 | core_supply | vdd | 0.3019 | 0.05287 | 0.07064 | 0.00838 | 0.005287 | 0.007064 | 0.02895 |
| `(01 c2p_en)` sg13g2_IOPadInOut30mA.01c2p_en.c2p0 | 2.5 | 1 | 25 | short_circuit_fall | iovdd | 1.875 | 1.205 | 1.206 | 1.32 | 0.1205 | 0.1206 | 0.3633 |
| `(01 c2p_en)` sg13g2_IOPadInOut30mA.01c2p_en.c2p0 | 2.5 | 1 | 25 | discharge | pad | 8.168 | 2.53 | 2.556 | 15.06 | 0.253 | 0.2556 | 1.227 |
| `(01 c2p_en)` sg13g2_IOPadInOut30mA.01c2p_en.c2p0 | 2.5 | 1 | 25 | core_supply | vdd | 0.33 | 0.1057 | 0.1191 | 0.01267 | 0.01057 | 0.01191 | 0.03559 |
| `(01 c2p_en)` sg13g2_IOPadInOut30mA.01c2p_en.c2p0 | 2.5 | 3 | 25 | short_circuit_fall | iovdd | 1.199 | 1.205 | 1.205 | 1.014 | 0.1205 | 0.1205 | 0.3184 |
| `(01 c2p_en)` sg13g2_IOPadInOut30mA.01c2p_en.c2p0 | 2.5 | 3 | 25 | discharge | pad | 16.32 | 9.13 | 9.161 | 109.8 | 0.913 | 0.9161 | 3.314 |
| `(01 c2p_en)` sg13g2_IOPadInOut30mA.01c2p_en.c2p0 | 2.5 | 3 | 25 | core_supply | vdd | 0.33 | 0.1054 | 0.1187 | 0.01222 | 0.01054 | 0.01187 | 0.03496 |
| `(01 c2p_en)` sg13g2_IOPadInOut30mA.01c2p_en.c2p0 | 2.5 | 10 | 25 | short_circuit_fall | iovdd | 0.7768 | 1.173 | 1.173 | 0.6399 | 0.1173 | 0.1173 | 0.253 |
| `(01 c2p_en)` sg13g2_IOPadInOut30mA.01c2p_en.c2p0 | 2.5 | 10 | 25 | discharge | pad | 24.35 | 32.23 | 32.26 | 595 | 3.223 | 3.226 | 7.714 |
| `(01 c2p_en)` sg13g2_IOPadInOut30mA.01c2p_en.c2p0 | 2.5 | 10 | 25 | core_supply | vdd | 0.33 | 0.08364 | 0.09703 | 0.01077 | 0.008364 | 0.009703 | 0.03282 |
| `(10 c2p_en)` sg13g2_IOPadInOut30mA.10c2p_en.c2p1 | 0.02 | 1 | 25 | core_supply | vdd | 1.734 | 0.06435 | 0.06578 | 0.05632 | 0.006435 | 0.006578 | 0.07504 |
| `(10 c2p_en)` sg13g2_IOPadInOut30mA.10c2p_en.c2p1 | 0.02 | 3 | 25 | core_supply | vdd | 1.734 | 0.06471 | 0.06545 | 0.05632 | 0.006471 | 0.006545 | 0.07504 |
| `(10 c2p_en)` sg13g2_IOPadInOut30mA.10c2p_en.c2p1 | 0.02 | 10 | 25 | core_supply | vdd | 1.734 | 0.06492 | 0.06537 | 0.05632 | 0.006492 | 0.006537 | 0.07504 |
| `(10 c2p_en)` sg13g2_IOPadInOut30mA.10c2p_en.c2p1 | 0.33 | 1 | 25 | core_supply | vdd | 0.515 | 0.06672 | 0.06815 | 0.02084 | 0.006672 | 0.006815 | 0.04565 |
| `(10 c2p_en)` sg13g2_IOPadInOut30mA.10c2p_en.c2p1 | 0.33 | 3 | 25 | core_supply | vdd | 0.515 | 0.06708 | 0.06782 | 0.02084 | 0.006708 | 0.006782 | 0.04565 |
| `(10 c2p_en)` sg13g2_IOPadInOut30mA.10c2p_en.c2p1 | 0.33 | 10 | 25 | core_supply | vdd | 0.515 | 0.06729 | 0.06773 | 0.02084 | 0.006729 | 0.006773 | 0.04565 |
| `(10 c2p_en)` sg13g2_IOPadInOut30mA.10c2p_en.c2p1 | 2.5 | 1 | 25 | core_supply | vdd | 0.2521 | 0.1274 | 0.1288 | 0.01749 | 0.01274 | 0.01288 | 0.04182 |
| `(10 c2p_en)` sg13g2_IOPadInOut30mA.10c2p_en.c2p1 | 2.5 | 3 | 25 | core_supply | vdd | 0.2521 | 0.1278 | 0.1285 | 0.01749 | 0.01278 | 0.01285 | 0.04182 |
| `(10 c2p_en)` sg13g2_IOPadInOut30mA.10c2p_en.c2p1 | 2.5 | 10 | 25 | core_supply | vdd | 0.2521 | 0.128 | 0.1283 | 0.01749 | 0.0128 | 0.01283 | 0.04182 |
| `(10 c2p_en)` sg13g2_IOPadInOut30mA.10c2p_en.c2p0 | 0.02 | 1 | 25 | core_supply | vdd | 1.374 | 0.0651 | 0.0651 | 0.04286 | 0.00651 | 0.00651 | 0.06547 |
| `(10 c2p_en)` sg13g2_IOPadInOut30mA.10c2p_en.c2p0 | 0.02 | 3 | 25 | core_supply | vdd | 1.374 | 0.06474 | 0.06474 | 0.04286 | 0.006474 | 0.006474 | 0.06547 |
| `(10 c2p_en)` sg13g2_IOPadInOut30mA.10c2p_en.c2p0 | 0.02 | 10 | 25 | core_supply | vdd | 1.374 | 0.06453 | 0.06453 | 0.04286 | 0.006453 | 0.006453 | 0.06547 |
| `(10 c2p_en)` sg13g2_IOPadInOut30mA.10c2p_en.c2p0 | 0.33 | 1 | 25 | core_supply | vdd | 0.8105 | 0.06578 | 0.06578 | 0.02412 | 0.006578 | 0.006578 | 0.04911 |
| `(10 c2p_en)` sg13g2_IOPadInOut30mA.10c2p_en.c2p0 | 0.33 | 3 | 25 | core_supply | vdd | 0.8105 | 0.06543 | 0.06543 | 0.02412 | 0.006543 | 0.006543 | 0.04911 |
| `(10 c2p_en)` sg13g2_IOPadInOut30mA.10c2p_en.c2p0 | 0.33 | 10 | 25 | core_supply | vdd | 0.8105 | 0.06521 | 0.06521 | 0.02411 | 0.006521 | 0.006521 | 0.04911 |
| `(10 c2p_en)` sg13g2_IOPadInOut30mA.10c2p_en.c2p0 | 2.5 | 1 | 25 | core_supply | vdd | 0.5208 | 0.09657 | 0.09657 | 0.015 | 0.009657 | 0.009657 | 0.03873 |
| `(10 c2p_en)` sg13g2_IOPadInOut30mA.10c2p_en.c2p0 | 2.5 | 3 | 25 | core_supply | vdd | 0.5208 | 0.09621 | 0.09621 | 0.015 | 0.009621 | 0.009621 | 0.03873 |
| `(10 c2p_en)` sg13g2_IOPadInOut30mA.10c2p_en.c2p0 | 2.5 | 10 | 25 | core_supply | vdd | 0.5208 | 0.096 | 0.096 | 0.015 | 0.0096 | 0.0096 | 0.03873 |
| `(01 pad -> 01 p2c)` sg13g2_IOPadInOut30mA.01pad.c2p_en0.c2p0 | 0.12 | 0.024 | 25 | p2c_stage | p2c | -0.4998 | -0.02878 | 0.03125 | 0.01135 | -0.002878 | 0.003125 | 0.03369 |
| `(01 pad -> 01 p2c)` sg13g2_IOPadInOut30mA.01pad.c2p_en0.c2p0 | 0.12 | 0.096 | 25 | p2c_stage | p2c | -0.7686 | -0.1152 | 0.1206 | 0.06769 | -0.01152 | 0.01206 | 0.08227 |
| `(01 pad -> 01 p2c)` sg13g2_IOPadInOut30mA.01pad.c2p_en0.c2p0 | 0.12 | 0.24 | 25 | p2c_stage | p2c | -0.878 | -0.288 | 0.2948 | 0.1873 | -0.0288 | 0.02948 | 0.1368 |
| `(01 pad -> 01 p2c)` sg13g2_IOPadInOut30mA.01pad.c2p_en0.c2p0 | 0.6 | 0.024 | 25 | p2c_stage | p2c | -0.4227 | -0.0288 | 0.0298 | 0.009085 | -0.00288 | 0.00298 | 0.03014 |
| `(01 pad -> 01 p2c)` sg13g2_IOPadInOut30mA.01pad.c2p_en0.c2p0 | 0.6 | 0.096 | 25 | p2c_stage | p2c | -0.7188 | -0.1152 | 0.1178 | 0.06168 | -0.01152 | 0.01178 | 0.07853 |
| `(01 pad -> 01 p2c)` sg13g2_IOPadInOut30mA.01pad.c2p_en0.c2p0 | 0.6 | 0.24 | 25 | p2c_stage | p2c | -0.8367 | -0.288 | 0.2921 | 0.1783 | -0.0288 | 0.02921 | 0.1335 |
| `(01 pad -> 01 p2c)` sg13g2_IOPadInOut30mA.01pad.c2p_en0.c2p0 | 3.5 | 0.024 | 25 | p2c_stage | p2c | -0.2381 | -0.0288 | 0.02905 | 0.004953 | -0.00288 | 0.002905 | 0.02225 |
| `(01 pad -> 01 p2c)` sg13g2_IOPadInOut30mA.01pad.c2p_en0.c2p0 | 3.5 | 0.096 | 25 | p2c_stage | p2c | -0.5745 | -0.1152 | 0.1161 | 0.04734 | -0.01152 | 0.01161 | 0.0688 |
| `(01 pad -> 01 p2c)` sg13g2_IOPadInOut30mA.01pad.c2p_en0.c2p0 | 3.5 | 0.24 | 25 | p2c_stage | p2c | -0.7702 | -0.288 | 0.2897 | 0.16 | -0.0288 | 0.02897 | 0.1265 |
| `(10 pad -> 10 p2c)` sg13g2_IOPadInOut30mA.10pad.c2p_en0.c2p0 | 0.12 | 0.024 | 25 | p2c_stage | p2c | 0.2244 | 0.0288 | 0.02989 | 0.004912 | 0.00288 | 0.002989 | 0.02216 |
| `(10 pad -> 10 p2c)` sg13g2_IOPadInOut30mA.10pad.c2p_en0.c2p0 | 0.12 | 0.096 | 25 | p2c_stage | p2c | 0.5807 | 0.1152 | 0.1184 | 0.05047 | 0.01152 | 0.01184 | 0.07104 |
| `(10 pad -> 10 p2c)` sg13g2_IOPadInOut30mA.10pad.c2p_en0.c2p0 | 0.6 | 0.024 | 25 | p2c_stage | p2c | 0.2248 | 0.0288 | 0.02951 | 0.004921 | 0.00288 | 0.002951 | 0.02218 |
| `(10 pad -> 10 p2c)` sg13g2_IOPadInOut30mA.10pad.c2p_en0.c2p0 | 0.6 | 0.096 | 25 | p2c_stage | p2c | 0.5812 | 0.1152 | 0.1175 | 0.05052 | 0.01152 | 0.01175 | 0.07108 |
| `(10 pad -> 10 p2c)` sg13g2_IOPadInOut30mA.10pad.c2p_en0.c2p0 | 3.5 | 0.024 | 25 | p2c_stage | p2c | 0.2193 | 0.0288 | 0.02912 | 0.004623 | 0.00288 | 0.002912 | 0.0215 |
| `(10 pad -> 10 p2c)` sg13g2_IOPadInOut30mA.10pad.c2p_en0.c2p0 | 3.5 | 0.096 | 25 | p2c_stage | p2c | 0.5754 | 0.1152 | 0.1163 | 0.04903 | 0.01152 | 0.01163 | 0.07002 |
| `(10 pad -> 10 p2c)` sg13g2_IOPadInOut30mA.10pad.c2p_en0.c2p0 | 3.5 | 0.24 | 25 | p2c_stage | p2c | 0.8485 | 0.288 | 0.2901 | 0.1859 | 0.0288 | 0.02901 | 0.1363 |

## Pin currents

Every pin of every event, since the limits apply to conductors.

| vector | slew (ns) | load (pF) | temperature (C) | pin | peak (mA) | charge (pC) | charge as magnitude (pC) | squared-current integral (mA^2 ns) | added charge (pC) |
|---|---|---|---|---|---|---|---|---|---|
| sg13g2_IOPadOut4mA.01c2p | 0.02 | 1 | 25 | c2p | 2.052 | 0.04791 | 0.04829 | 0.05958 | 2.43e-19 |
| sg13g2_IOPadOut4mA.01c2p | 0.02 | 1 | 25 | iovdd | 3.688 | 3.925 | 3.927 | 10.17 | 0.103 |
| sg13g2_IOPadOut4mA.01c2p | 0.02 | 1 | 25 | iovss | 0.239 | -0.114 | 0.2221 | 0.031 | -0.00404 |
| sg13g2_IOPadOut4mA.01c2p | 0.02 | 1 | 25 | pad | -3.44 | -3.3 | 3.342 | 8.323 | -0.0948 |
| sg13g2_IOPadOut4mA.01c2p | 0.02 | 1 | 25 | vdd | -0.7062 | -0.008797 | 0.0139 | 0.007192 | 1.08e-19 |
| sg13g2_IOPadOut4mA.01c2p | 0.02 | 1 | 25 | vss | -2.315 | -0.55 | 0.55 | 0.3414 | -0.00384 |
| sg13g2_IOPadOut4mA.01c2p | 0.02 | 3 | 25 | c2p | 2.052 | 0.04791 | 0.04829 | 0.05958 | 4.2e-19 |
| sg13g2_IOPadOut4mA.01c2p | 0.02 | 3 | 25 | iovdd | 3.887 | 10.53 | 10.53 | 30.21 | 0.505 |
| sg13g2_IOPadOut4mA.01c2p | 0.02 | 3 | 25 | iovss | 0.2134 | -0.1208 | 0.2177 | 0.01608 | -0.00698 |
| sg13g2_IOPadOut4mA.01c2p | 0.02 | 3 | 25 | pad | -3.785 | -9.9 | 9.954 | 28.17 | -0.492 |
| sg13g2_IOPadOut4mA.01c2p | 0.02 | 3 | 25 | vdd | -0.7062 | -0.008796 | 0.0139 | 0.007192 | 1.86e-19 |
| sg13g2_IOPadOut4mA.01c2p | 0.02 | 3 | 25 | vss | -2.315 | -0.5505 | 0.5505 | 0.3375 | -0.00663 |
| sg13g2_IOPadOut4mA.01c2p | 0.02 | 10 | 25 | c2p | 2.052 | 0.04791 | 0.04829 | 0.05958 | 4.21e-19 |
| sg13g2_IOPadOut4mA.01c2p | 0.02 | 10 | 25 | iovdd | 3.964 | 33.64 | 33.64 | 100.3 | 1.66 |
| sg13g2_IOPadOut4mA.01c2p | 0.02 | 10 | 25 | iovss | 0.2042 | -0.1242 | 0.216 | 0.009315 | -0.00701 |
| sg13g2_IOPadOut4mA.01c2p | 0.02 | 10 | 25 | pad | -3.925 | -33 | 33.06 | 98.22 | -1.64 |
| sg13g2_IOPadOut4mA.01c2p | 0.02 | 10 | 25 | vdd | -0.7062 | -0.008794 | 0.0139 | 0.007192 | 1.87e-19 |
| sg13g2_IOPadOut4mA.01c2p | 0.02 | 10 | 25 | vss | -2.315 | -0.5508 | 0.5508 | 0.336 | -0.00666 |
| sg13g2_IOPadOut4mA.01c2p | 0.33 | 1 | 25 | c2p | 0.2786 | 0.04843 | 0.04843 | 0.006006 | 2.43e-19 |
| sg13g2_IOPadOut4mA.01c2p | 0.33 | 1 | 25 | iovdd | 3.688 | 3.929 | 3.931 | 10.17 | 0.103 |
| sg13g2_IOPadOut4mA.01c2p | 0.33 | 1 | 25 | iovss | 0.239 | -0.114 | 0.2217 | 0.03099 | -0.00405 |
| sg13g2_IOPadOut4mA.01c2p | 0.33 | 1 | 25 | pad | -3.44 | -3.3 | 3.341 | 8.323 | -0.095 |
| sg13g2_IOPadOut4mA.01c2p | 0.33 | 1 | 25 | vdd | 0.05941 | -0.006079 | 0.01462 | 0.0006441 | 1.08e-19 |
| sg13g2_IOPadOut4mA.01c2p | 0.33 | 1 | 25 | vss | -1.033 | -0.5578 | 0.5578 | 0.2986 | -0.00385 |
| sg13g2_IOPadOut4mA.01c2p | 0.33 | 3 | 25 | c2p | 0.2786 | 0.04843 | 0.04843 | 0.006006 | 4.2e-19 |
| sg13g2_IOPadOut4mA.01c2p | 0.33 | 3 | 25 | iovdd | 3.887 | 10.54 | 10.54 | 30.21 | 0.506 |
| sg13g2_IOPadOut4mA.01c2p | 0.33 | 3 | 25 | iovss | 0.2134 | -0.1207 | 0.2173 | 0.01607 | -0.00699 |
| sg13g2_IOPadOut4mA.01c2p | 0.33 | 3 | 25 | pad | -3.785 | -9.9 | 9.953 | 28.17 | -0.492 |
| sg13g2_IOPadOut4mA.01c2p | 0.33 | 3 | 25 | vdd | 0.05941 | -0.006078 | 0.01462 | 0.0006441 | 1.86e-19 |
| sg13g2_IOPadOut4mA.01c2p | 0.33 | 3 | 25 | vss | -1.034 | -0.5582 | 0.5582 | 0.2946 | -0.00664 |
| sg13g2_IOPadOut4mA.01c2p | 0.33 | 10 | 25 | c2p | 0.2786 | 0.04843 | 0.04843 | 0.006006 | 4.22e-19 |
| sg13g2_IOPadOut4mA.01c2p | 0.33 | 10 | 25 | iovdd | 3.964 | 33.64 | 33.64 | 100.3 | 1.66 |
| sg13g2_IOPadOut4mA.01c2p | 0.33 | 10 | 25 | iovss | 0.2042 | -0.1242 | 0.2157 | 0.009306 | -0.00702 |
| sg13g2_IOPadOut4mA.01c2p | 0.33 | 10 | 25 | pad | -3.925 | -33 | 33.06 | 98.22 | -1.65 |
| sg13g2_IOPadOut4mA.01c2p | 0.33 | 10 | 25 | vdd | 0.05941 | -0.006076 | 0.01462 | 0.0006441 | 1.87e-19 |
| sg13g2_IOPadOut4mA.01c2p | 0.33 | 10 | 25 | vss | -1.034 | -0.5586 | 0.5586 | 0.2932 | -0.00667 |
| sg13g2_IOPadOut4mA.01c2p | 2.5 | 1 | 25 | c2p | 0.05617 | 0.04844 | 0.04844 | 0.0009953 | 2.43e-19 |
| sg13g2_IOPadOut4mA.01c2p | 2.5 | 1 | 25 | iovdd | 3.688 | 3.987 | 3.989 | 10.18 | 0.103 |
| sg13g2_IOPadOut4mA.01c2p | 2.5 | 1 | 25 | iovss | 0.239 | -0.114 | 0.2214 | 0.03098 | -0.00405 |
| sg13g2_IOPadOut4mA.01c2p | 2.5 | 1 | 25 | pad | -3.44 | -3.3 | 3.341 | 8.323 | -0.095 |
| sg13g2_IOPadOut4mA.01c2p | 2.5 | 1 | 25 | vdd | 0.0972 | 0.04679 | 0.06319 | 0.003975 | 1.08e-19 |
| sg13g2_IOPadOut4mA.01c2p | 2.5 | 1 | 25 | vss | -1.033 | -0.6687 | 0.6687 | 0.3042 | -0.00385 |
| sg13g2_IOPadOut4mA.01c2p | 2.5 | 3 | 25 | c2p | 0.05617 | 0.04844 | 0.04844 | 0.0009953 | 4.2e-19 |
| sg13g2_IOPadOut4mA.01c2p | 2.5 | 3 | 25 | iovdd | 3.887 | 10.59 | 10.6 | 30.21 | 0.506 |
| sg13g2_IOPadOut4mA.01c2p | 2.5 | 3 | 25 | iovss | 0.2134 | -0.1207 | 0.2171 | 0.01607 | -0.00699 |
| sg13g2_IOPadOut4mA.01c2p | 2.5 | 3 | 25 | pad | -3.785 | -9.9 | 9.953 | 28.17 | -0.492 |
| sg13g2_IOPadOut4mA.01c2p | 2.5 | 3 | 25 | vdd | 0.0972 | 0.04679 | 0.06319 | 0.003975 | 1.86e-19 |
| sg13g2_IOPadOut4mA.01c2p | 2.5 | 3 | 25 | vss | -1.034 | -0.6692 | 0.6692 | 0.3002 | -0.00664 |
| sg13g2_IOPadOut4mA.01c2p | 2.5 | 10 | 25 | c2p | 0.05617 | 0.04844 | 0.04844 | 0.0009953 | 4.21e-19 |
| sg13g2_IOPadOut4mA.01c2p | 2.5 | 10 | 25 | iovdd | 3.964 | 33.7 | 33.7 | 100.3 | 1.66 |
| sg13g2_IOPadOut4mA.01c2p | 2.5 | 10 | 25 | iovss | 0.2042 | -0.1242 | 0.2154 | 0.009304 | -0.00701 |
| sg13g2_IOPadOut4mA.01c2p | 2.5 | 10 | 25 | pad | -3.925 | -33 | 33.06 | 98.22 | -1.65 |
| sg13g2_IOPadOut4mA.01c2p | 2.5 | 10 | 25 | vdd | 0.0972 | 0.04679 | 0.06319 | 0.003975 | 1.87e-19 |
| sg13g2_IOPadOut4mA.01c2p | 2.5 | 10 | 25 | vss | -1.034 | -0.6695 | 0.6695 | 0.2987 | -0.00666 |
| sg13g2_IOPadOut4mA.10c2p | 0.02 | 1 | 25 | c2p | -1.894 | -0.04795 | 0.0483 | 0.05509 | -2.37e-19 |
| sg13g2_IOPadOut4mA.10c2p | 0.02 | 1 | 25 | iovdd | 1.08 | 0.6093 | 0.6104 | 0.3329 | 0.00699 |
| sg13g2_IOPadOut4mA.10c2p | 0.02 | 1 | 25 | iovss | -3.765 | -3.724 | 3.725 | 10.85 | -0.124 |
| sg13g2_IOPadOut4mA.10c2p | 0.02 | 1 | 25 | pad | 3.501 | 3.3 | 3.325 | 8.768 | 0.117 |
| sg13g2_IOPadOut4mA.10c2p | 0.02 | 1 | 25 | vdd | 1.964 | 0.04005 | 0.04008 | 0.03928 | -2.83e-12 |
| sg13g2_IOPadOut4mA.10c2p | 0.02 | 1 | 25 | vss | 0.96 | -0.1771 | 0.2066 | 0.06611 | 4.51e-11 |
| sg13g2_IOPadOut4mA.10c2p | 0.02 | 3 | 25 | c2p | -1.894 | -0.04795 | 0.0483 | 0.05509 | -3.34e-19 |
| sg13g2_IOPadOut4mA.10c2p | 0.02 | 3 | 25 | iovdd | 0.8521 | 0.5815 | 0.5826 | 0.2361 | 0.00984 |
| sg13g2_IOPadOut4mA.10c2p | 0.02 | 3 | 25 | iovss | -3.906 | -10.3 | 10.3 | 31.64 | -0.502 |
| sg13g2_IOPadOut4mA.10c2p | 0.02 | 3 | 25 | pad | 3.806 | 9.9 | 9.932 | 29.58 | 0.492 |
| sg13g2_IOPadOut4mA.10c2p | 0.02 | 3 | 25 | vdd | 1.964 | 0.04005 | 0.04008 | 0.03928 | -3.98e-12 |
| sg13g2_IOPadOut4mA.10c2p | 0.02 | 3 | 25 | vss | 0.96 | -0.1771 | 0.2065 | 0.06608 | 6.35e-11 |
| sg13g2_IOPadOut4mA.10c2p | 0.02 | 10 | 25 | c2p | -1.894 | -0.04796 | 0.0483 | 0.05509 | -3.34e-19 |
| sg13g2_IOPadOut4mA.10c2p | 0.02 | 10 | 25 | iovdd | 0.8122 | 0.5674 | 0.5685 | 0.1995 | 0.00985 |
| sg13g2_IOPadOut4mA.10c2p | 0.02 | 10 | 25 | iovss | -3.969 | -33.38 | 33.38 | 104.9 | -1.65 |
| sg13g2_IOPadOut4mA.10c2p | 0.02 | 10 | 25 | pad | 3.937 | 33 | 33.04 | 102.9 | 1.64 |
| sg13g2_IOPadOut4mA.10c2p | 0.02 | 10 | 25 | vdd | 1.964 | 0.04005 | 0.04009 | 0.03928 | -3.98e-12 |
| sg13g2_IOPadOut4mA.10c2p | 0.02 | 10 | 25 | vss | 0.96 | -0.1771 | 0.2065 | 0.06607 | 6.35e-11 |
| sg13g2_IOPadOut4mA.10c2p | 0.33 | 1 | 25 | c2p | -0.2112 | -0.04844 | 0.04845 | 0.00534 | -2.29e-19 |
| sg13g2_IOPadOut4mA.10c2p | 0.33 | 1 | 25 | iovdd | 1.08 | 0.6035 | 0.6043 | 0.3304 | 0.00676 |
| sg13g2_IOPadOut4mA.10c2p | 0.33 | 1 | 25 | iovss | -3.765 | -3.725 | 3.725 | 10.85 | -0.119 |
| sg13g2_IOPadOut4mA.10c2p | 0.33 | 1 | 25 | pad | 3.501 | 3.3 | 3.325 | 8.768 | 0.113 |
| sg13g2_IOPadOut4mA.10c2p | 0.33 | 1 | 25 | vdd | 0.3448 | 0.04522 | 0.04523 | 0.008137 | -2.73e-12 |
| sg13g2_IOPadOut4mA.10c2p | 0.33 | 1 | 25 | vss | -0.424 | -0.1757 | 0.1968 | 0.05021 | 4.36e-11 |
| sg13g2_IOPadOut4mA.10c2p | 0.33 | 3 | 25 | c2p | -0.2112 | -0.04844 | 0.04845 | 0.00534 | -3.32e-19 |
| sg13g2_IOPadOut4mA.10c2p | 0.33 | 3 | 25 | iovdd | 0.8523 | 0.5756 | 0.5763 | 0.2335 | 0.00978 |
| sg13g2_IOPadOut4mA.10c2p | 0.33 | 3 | 25 | iovss | -3.906 | -10.3 | 10.3 | 31.65 | -0.499 |
| sg13g2_IOPadOut4mA.10c2p | 0.33 | 3 | 25 | pad | 3.806 | 9.9 | 9.932 | 29.58 | 0.49 |
| sg13g2_IOPadOut4mA.10c2p | 0.33 | 3 | 25 | vdd | 0.3448 | 0.04522 | 0.04523 | 0.008137 | -3.96e-12 |
| sg13g2_IOPadOut4mA.10c2p | 0.33 | 3 | 25 | vss | -0.4237 | -0.1757 | 0.1968 | 0.05019 | 6.31e-11 |
| sg13g2_IOPadOut4mA.10c2p | 0.33 | 10 | 25 | c2p | -0.2112 | -0.04844 | 0.04846 | 0.00534 | -3.34e-19 |
| sg13g2_IOPadOut4mA.10c2p | 0.33 | 10 | 25 | iovdd | 0.8127 | 0.5613 | 0.5621 | 0.1968 | 0.00985 |
| sg13g2_IOPadOut4mA.10c2p | 0.33 | 10 | 25 | iovss | -3.969 | -33.38 | 33.38 | 104.9 | -1.65 |
| sg13g2_IOPadOut4mA.10c2p | 0.33 | 10 | 25 | pad | 3.937 | 33 | 33.03 | 102.9 | 1.64 |
| sg13g2_IOPadOut4mA.10c2p | 0.33 | 10 | 25 | vdd | 0.3448 | 0.04522 | 0.04525 | 0.008137 | -3.98e-12 |
| sg13g2_IOPadOut4mA.10c2p | 0.33 | 10 | 25 | vss | -0.4235 | -0.1757 | 0.1968 | 0.05018 | 6.35e-11 |
| sg13g2_IOPadOut4mA.10c2p | 2.5 | 1 | 25 | c2p | -0.04492 | -0.04844 | 0.04844 | 0.0009752 | -2.21e-19 |
| sg13g2_IOPadOut4mA.10c2p | 2.5 | 1 | 25 | iovdd | 1.08 | 0.5958 | 0.5967 | 0.3258 | 0.00652 |
| sg13g2_IOPadOut4mA.10c2p | 2.5 | 1 | 25 | iovss | -3.766 | -3.725 | 3.726 | 10.86 | -0.115 |
| sg13g2_IOPadOut4mA.10c2p | 2.5 | 1 | 25 | pad | 3.501 | 3.3 | 3.325 | 8.769 | 0.109 |
| sg13g2_IOPadOut4mA.10c2p | 2.5 | 1 | 25 | vdd | 0.1603 | 0.09936 | 0.09937 | 0.009394 | -2.64e-12 |
| sg13g2_IOPadOut4mA.10c2p | 2.5 | 1 | 25 | vss | -0.4152 | -0.2214 | 0.2396 | 0.05378 | 4.2e-11 |
| sg13g2_IOPadOut4mA.10c2p | 2.5 | 3 | 25 | c2p | -0.04492 | -0.04844 | 0.04844 | 0.0009752 | -3.32e-19 |
| sg13g2_IOPadOut4mA.10c2p | 2.5 | 3 | 25 | iovdd | 0.8512 | 0.5675 | 0.5684 | 0.2282 | 0.00979 |
| sg13g2_IOPadOut4mA.10c2p | 2.5 | 3 | 25 | iovss | -3.906 | -10.3 | 10.3 | 31.65 | -0.5 |
| sg13g2_IOPadOut4mA.10c2p | 2.5 | 3 | 25 | pad | 3.806 | 9.9 | 9.931 | 29.58 | 0.49 |
| sg13g2_IOPadOut4mA.10c2p | 2.5 | 3 | 25 | vdd | 0.1603 | 0.09936 | 0.09937 | 0.009394 | -3.96e-12 |
| sg13g2_IOPadOut4mA.10c2p | 2.5 | 3 | 25 | vss | -0.4149 | -0.2213 | 0.2396 | 0.05376 | 6.31e-11 |
| sg13g2_IOPadOut4mA.10c2p | 2.5 | 10 | 25 | c2p | -0.04492 | -0.04844 | 0.04844 | 0.0009752 | -3.34e-19 |
| sg13g2_IOPadOut4mA.10c2p | 2.5 | 10 | 25 | iovdd | 0.8119 | 0.553 | 0.5539 | 0.1912 | 0.00986 |
| sg13g2_IOPadOut4mA.10c2p | 2.5 | 10 | 25 | iovss | -3.969 | -33.38 | 33.38 | 104.9 | -1.65 |
| sg13g2_IOPadOut4mA.10c2p | 2.5 | 10 | 25 | pad | 3.937 | 33 | 33.03 | 102.9 | 1.64 |
| sg13g2_IOPadOut4mA.10c2p | 2.5 | 10 | 25 | vdd | 0.1603 | 0.09937 | 0.09937 | 0.009394 | -3.98e-12 |
| sg13g2_IOPadOut4mA.10c2p | 2.5 | 10 | 25 | vss | -0.4147 | -0.2213 | 0.2395 | 0.05375 | 6.35e-11 |
| sg13g2_IOPadIn.01pad | 0.12 | 0.024 | 25 | iovdd | -0.7554 | -0.1525 | 0.1525 | 0.06896 | 5.4e-20 |
| sg13g2_IOPadIn.01pad | 0.12 | 0.024 | 25 | iovss | -0.769 | -0.1674 | 0.1674 | 0.07709 | 2.18e-20 |
| sg13g2_IOPadIn.01pad | 0.12 | 0.024 | 25 | p2c | -0.4998 | -0.02878 | 0.03125 | 0.01135 | -1.57e-09 |
| sg13g2_IOPadIn.01pad | 0.12 | 0.024 | 25 | pad | 1.896 | 0.3677 | 0.3677 | 0.4058 | -1.9e-17 |
| sg13g2_IOPadIn.01pad | 0.12 | 0.024 | 25 | vdd | 0.4538 | 0.02558 | 0.04003 | 0.01249 | 1.98e-09 |
| sg13g2_IOPadIn.01pad | 0.12 | 0.024 | 25 | vss | -0.4663 | -0.04311 | 0.04311 | 0.01248 | -4.02e-10 |
| sg13g2_IOPadIn.01pad | 0.12 | 0.096 | 25 | iovdd | -0.7554 | -0.1525 | 0.1525 | 0.06898 | 6.08e-20 |
| sg13g2_IOPadIn.01pad | 0.12 | 0.096 | 25 | iovss | -0.769 | -0.1674 | 0.1674 | 0.07707 | 2.45e-20 |
| sg13g2_IOPadIn.01pad | 0.12 | 0.096 | 25 | p2c | -0.7686 | -0.1152 | 0.1206 | 0.06769 | -7.08e-09 |
| sg13g2_IOPadIn.01pad | 0.12 | 0.096 | 25 | pad | 1.897 | 0.3677 | 0.3677 | 0.4059 | -2.14e-17 |
| sg13g2_IOPadIn.01pad | 0.12 | 0.096 | 25 | vdd | 0.783 | 0.1131 | 0.1273 | 0.06839 | 7.54e-09 |
| sg13g2_IOPadIn.01pad | 0.12 | 0.096 | 25 | vss | -0.472 | -0.04418 | 0.04418 | 0.01189 | -4.53e-10 |
| sg13g2_IOPadIn.01pad | 0.12 | 0.24 | 25 | iovdd | -0.7554 | -0.1524 | 0.1524 | 0.0689 | 6.38e-16 |
| sg13g2_IOPadIn.01pad | 0.12 | 0.24 | 25 | iovss | -0.769 | -0.1675 | 0.1675 | 0.07715 | 2.57e-16 |
| sg13g2_IOPadIn.01pad | 0.12 | 0.24 | 25 | p2c | -0.8781 | -0.288 | 0.2948 | 0.1873 | -0.000186 |
| sg13g2_IOPadIn.01pad | 0.12 | 0.24 | 25 | pad | 1.898 | 0.3677 | 0.3677 | 0.406 | -2.25e-13 |
| sg13g2_IOPadIn.01pad | 0.12 | 0.24 | 25 | vdd | 0.8863 | 0.2863 | 0.3005 | 0.1879 | 0.000191 |
| sg13g2_IOPadIn.01pad | 0.12 | 0.24 | 25 | vss | -0.4763 | -0.04456 | 0.04456 | 0.01189 | -4.75e-06 |
| sg13g2_IOPadIn.01pad | 0.6 | 0.024 | 25 | iovdd | -0.2216 | -0.1525 | 0.1525 | 0.02527 | 4.73e-20 |
| sg13g2_IOPadIn.01pad | 0.6 | 0.024 | 25 | iovss | -0.2296 | -0.1674 | 0.1674 | 0.03196 | 1.91e-20 |
| sg13g2_IOPadIn.01pad | 0.6 | 0.024 | 25 | p2c | -0.4227 | -0.0288 | 0.0298 | 0.009085 | -1.38e-09 |
| sg13g2_IOPadIn.01pad | 0.6 | 0.024 | 25 | pad | 0.5026 | 0.3678 | 0.3678 | 0.152 | -1.67e-17 |
| sg13g2_IOPadIn.01pad | 0.6 | 0.024 | 25 | vdd | 0.5213 | 0.02436 | 0.05707 | 0.0159 | 1.73e-09 |
| sg13g2_IOPadIn.01pad | 0.6 | 0.024 | 25 | vss | -0.1941 | -0.04185 | 0.04185 | 0.004068 | -3.52e-10 |
| sg13g2_IOPadIn.01pad | 0.6 | 0.096 | 25 | iovdd | -0.2217 | -0.1526 | 0.1526 | 0.02528 | 4.8e-20 |
| sg13g2_IOPadIn.01pad | 0.6 | 0.096 | 25 | iovss | -0.2296 | -0.1674 | 0.1674 | 0.03195 | 1.94e-20 |
| sg13g2_IOPadIn.01pad | 0.6 | 0.096 | 25 | p2c | -0.7188 | -0.1152 | 0.1178 | 0.06168 | -5.59e-09 |
| sg13g2_IOPadIn.01pad | 0.6 | 0.096 | 25 | pad | 0.5027 | 0.3678 | 0.3678 | 0.152 | -1.69e-17 |
| sg13g2_IOPadIn.01pad | 0.6 | 0.096 | 25 | vdd | 0.7459 | 0.1115 | 0.1316 | 0.06795 | 5.95e-09 |
| sg13g2_IOPadIn.01pad | 0.6 | 0.096 | 25 | vss | -0.1802 | -0.04259 | 0.04259 | 0.003654 | -3.57e-10 |
| sg13g2_IOPadIn.01pad | 0.6 | 0.24 | 25 | iovdd | -0.2215 | -0.1525 | 0.1525 | 0.02525 | 1.25e-17 |
| sg13g2_IOPadIn.01pad | 0.6 | 0.24 | 25 | iovss | -0.2296 | -0.1675 | 0.1675 | 0.03197 | 5.05e-18 |
| sg13g2_IOPadIn.01pad | 0.6 | 0.24 | 25 | p2c | -0.8367 | -0.288 | 0.2921 | 0.1783 | -3.65e-06 |
| sg13g2_IOPadIn.01pad | 0.6 | 0.24 | 25 | pad | 0.5027 | 0.3677 | 0.3677 | 0.1519 | -4.41e-15 |
| sg13g2_IOPadIn.01pad | 0.6 | 0.24 | 25 | vdd | 0.8366 | 0.2849 | 0.2968 | 0.1761 | 3.74e-06 |
| sg13g2_IOPadIn.01pad | 0.6 | 0.24 | 25 | vss | -0.1774 | -0.04321 | 0.04321 | 0.003534 | -9.31e-08 |
| sg13g2_IOPadIn.01pad | 3.5 | 0.024 | 25 | iovdd | -0.04538 | -0.1526 | 0.1526 | 0.005191 | 4.55e-20 |
| sg13g2_IOPadIn.01pad | 3.5 | 0.024 | 25 | iovss | -0.04664 | -0.1675 | 0.1675 | 0.006355 | 1.84e-20 |
| sg13g2_IOPadIn.01pad | 3.5 | 0.024 | 25 | p2c | -0.2381 | -0.0288 | 0.02905 | 0.004953 | -1.33e-09 |
| sg13g2_IOPadIn.01pad | 3.5 | 0.024 | 25 | pad | 0.09056 | 0.3679 | 0.3679 | 0.03002 | -1.61e-17 |
| sg13g2_IOPadIn.01pad | 3.5 | 0.024 | 25 | vdd | 0.3048 | 0.02424 | 0.06447 | 0.00931 | 1.67e-09 |
| sg13g2_IOPadIn.01pad | 3.5 | 0.024 | 25 | vss | -0.07916 | -0.04174 | 0.04174 | 0.001362 | -3.39e-10 |
| sg13g2_IOPadIn.01pad | 3.5 | 0.096 | 25 | iovdd | -0.04538 | -0.1526 | 0.1526 | 0.005191 | 4.56e-20 |
| sg13g2_IOPadIn.01pad | 3.5 | 0.096 | 25 | iovss | -0.04664 | -0.1675 | 0.1675 | 0.006355 | 1.84e-20 |
| sg13g2_IOPadIn.01pad | 3.5 | 0.096 | 25 | p2c | -0.5745 | -0.1152 | 0.1161 | 0.04734 | -5.32e-09 |
| sg13g2_IOPadIn.01pad | 3.5 | 0.096 | 25 | pad | 0.09056 | 0.3679 | 0.3679 | 0.03002 | -1.61e-17 |
| sg13g2_IOPadIn.01pad | 3.5 | 0.096 | 25 | vdd | 0.6153 | 0.1102 | 0.1491 | 0.05629 | 5.66e-09 |
| sg13g2_IOPadIn.01pad | 3.5 | 0.096 | 25 | vss | -0.0637 | -0.04125 | 0.04125 | 0.001093 | -3.4e-10 |
| sg13g2_IOPadIn.01pad | 3.5 | 0.24 | 25 | iovdd | -0.04538 | -0.1526 | 0.1526 | 0.005191 | 4.96e-20 |
| sg13g2_IOPadIn.01pad | 3.5 | 0.24 | 25 | iovss | -0.04664 | -0.1674 | 0.1674 | 0.006354 | 2e-20 |
| sg13g2_IOPadIn.01pad | 3.5 | 0.24 | 25 | p2c | -0.7702 | -0.288 | 0.2897 | 0.16 | -1.45e-08 |
| sg13g2_IOPadIn.01pad | 3.5 | 0.24 | 25 | pad | 0.09056 | 0.3679 | 0.3679 | 0.03002 | -1.75e-17 |
| sg13g2_IOPadIn.01pad | 3.5 | 0.24 | 25 | vdd | 0.7886 | 0.2831 | 0.3184 | 0.1704 | 1.48e-08 |
| sg13g2_IOPadIn.01pad | 3.5 | 0.24 | 25 | vss | -0.05815 | -0.04141 | 0.04141 | 0.0009256 | -3.69e-10 |
| sg13g2_IOPadIn.10pad | 0.12 | 0.024 | 25 | iovdd | 0.847 | 0.1527 | 0.1527 | 0.08389 | -2.56e-19 |
| sg13g2_IOPadIn.10pad | 0.12 | 0.024 | 25 | iovss | 0.689 | 0.1673 | 0.1673 | 0.06419 | -2.84e-19 |
| sg13g2_IOPadIn.10pad | 0.12 | 0.024 | 25 | p2c | 0.2244 | 0.0288 | 0.02989 | 0.004912 | 1.63e-09 |
| sg13g2_IOPadIn.10pad | 0.12 | 0.024 | 25 | pad | -1.784 | -0.3678 | 0.3678 | 0.3911 | 3.68e-16 |
| sg13g2_IOPadIn.10pad | 0.12 | 0.024 | 25 | vdd | 0.1907 | 0.0432 | 0.0432 | 0.004303 | 3.94e-10 |
| sg13g2_IOPadIn.10pad | 0.12 | 0.024 | 25 | vss | -0.2836 | -0.02568 | 0.06448 | 0.01147 | -2.02e-09 |
| sg13g2_IOPadIn.10pad | 0.12 | 0.096 | 25 | iovdd | 0.847 | 0.1527 | 0.1527 | 0.08389 | -3.14e-19 |
| sg13g2_IOPadIn.10pad | 0.12 | 0.096 | 25 | iovss | 0.689 | 0.1673 | 0.1673 | 0.06419 | -3.49e-19 |
| sg13g2_IOPadIn.10pad | 0.12 | 0.096 | 25 | p2c | 0.5807 | 0.1152 | 0.1184 | 0.05047 | 7.99e-09 |
| sg13g2_IOPadIn.10pad | 0.12 | 0.096 | 25 | pad | -1.784 | -0.3678 | 0.3678 | 0.3911 | 4.53e-16 |
| sg13g2_IOPadIn.10pad | 0.12 | 0.096 | 25 | vdd | 0.1901 | 0.04294 | 0.04294 | 0.004053 | 4.84e-10 |
| sg13g2_IOPadIn.10pad | 0.12 | 0.096 | 25 | vss | -0.62 | -0.1118 | 0.1506 | 0.06207 | -8.47e-09 |
| sg13g2_IOPadIn.10pad | 0.12 | 0.24 | 25 | iovdd | 0.847 | 0.1527 | 0.1527 | 0.08389 | -1.82e-13 |
| sg13g2_IOPadIn.10pad | 0.12 | 0.24 | 25 | iovss | 0.689 | 0.1652 | 0.1652 | 0.06419 | -2.02e-13 |
| sg13g2_IOPadIn.10pad | 0.12 | 0.24 | 25 | p2c | 0.8512 | 0.288 | 0.2933 | 0.1886 | 0.0116 |
| sg13g2_IOPadIn.10pad | 0.12 | 0.24 | 25 | pad | -1.783 | -0.3655 | 0.3655 | 0.3911 | 2.62e-10 |
| sg13g2_IOPadIn.10pad | 0.12 | 0.24 | 25 | vdd | 0.1886 | 0.0431 | 0.0431 | 0.003879 | 0.000281 |
| sg13g2_IOPadIn.10pad | 0.12 | 0.24 | 25 | vss | -0.8739 | -0.285 | 0.3238 | 0.2043 | -0.0119 |
| sg13g2_IOPadIn.10pad | 0.6 | 0.024 | 25 | iovdd | 0.221 | 0.1527 | 0.1527 | 0.02841 | -1.99e-19 |
| sg13g2_IOPadIn.10pad | 0.6 | 0.024 | 25 | iovss | 0.2282 | 0.1673 | 0.1673 | 0.02781 | -2.2e-19 |
| sg13g2_IOPadIn.10pad | 0.6 | 0.024 | 25 | p2c | 0.2248 | 0.0288 | 0.02951 | 0.004921 | 1.26e-09 |
| sg13g2_IOPadIn.10pad | 0.6 | 0.024 | 25 | pad | -0.4616 | -0.3679 | 0.3679 | 0.1446 | 2.86e-16 |
| sg13g2_IOPadIn.10pad | 0.6 | 0.024 | 25 | vdd | 0.06382 | 0.04169 | 0.04169 | 0.001601 | 3.06e-10 |
| sg13g2_IOPadIn.10pad | 0.6 | 0.024 | 25 | vss | -0.2842 | -0.02417 | 0.06485 | 0.009439 | -1.57e-09 |
| sg13g2_IOPadIn.10pad | 0.6 | 0.096 | 25 | iovdd | 0.221 | 0.1527 | 0.1527 | 0.02841 | -2.03e-19 |
| sg13g2_IOPadIn.10pad | 0.6 | 0.096 | 25 | iovss | 0.2282 | 0.1674 | 0.1674 | 0.02781 | -2.25e-19 |
| sg13g2_IOPadIn.10pad | 0.6 | 0.096 | 25 | p2c | 0.5812 | 0.1152 | 0.1175 | 0.05052 | 5.16e-09 |
| sg13g2_IOPadIn.10pad | 0.6 | 0.096 | 25 | pad | -0.4616 | -0.3679 | 0.3679 | 0.1446 | 2.92e-16 |
| sg13g2_IOPadIn.10pad | 0.6 | 0.096 | 25 | vdd | 0.05744 | 0.04143 | 0.04143 | 0.001438 | 3.12e-10 |
| sg13g2_IOPadIn.10pad | 0.6 | 0.096 | 25 | vss | -0.6206 | -0.1103 | 0.151 | 0.0601 | -5.47e-09 |
| sg13g2_IOPadIn.10pad | 0.6 | 0.24 | 25 | iovdd | 0.221 | 0.1527 | 0.1527 | 0.02841 | -6.6e-14 |
| sg13g2_IOPadIn.10pad | 0.6 | 0.24 | 25 | iovss | 0.2282 | 0.1664 | 0.1664 | 0.02781 | -7.33e-14 |
| sg13g2_IOPadIn.10pad | 0.6 | 0.24 | 25 | p2c | 0.8516 | 0.288 | 0.2919 | 0.1885 | 0.0042 |
| sg13g2_IOPadIn.10pad | 0.6 | 0.24 | 25 | pad | -0.4616 | -0.3668 | 0.3668 | 0.1446 | 9.51e-11 |
| sg13g2_IOPadIn.10pad | 0.6 | 0.24 | 25 | vdd | 0.06074 | 0.04171 | 0.04171 | 0.001343 | 0.000102 |
| sg13g2_IOPadIn.10pad | 0.6 | 0.24 | 25 | vss | -0.8741 | -0.2835 | 0.3242 | 0.2021 | -0.0043 |
| sg13g2_IOPadIn.10pad | 3.5 | 0.024 | 25 | iovdd | 0.04427 | 0.1528 | 0.1528 | 0.005352 | -1.83e-19 |
| sg13g2_IOPadIn.10pad | 3.5 | 0.024 | 25 | iovss | 0.04774 | 0.1673 | 0.1673 | 0.006108 | -2.03e-19 |
| sg13g2_IOPadIn.10pad | 3.5 | 0.024 | 25 | p2c | 0.2193 | 0.0288 | 0.02912 | 0.004623 | 1.16e-09 |
| sg13g2_IOPadIn.10pad | 3.5 | 0.024 | 25 | pad | -0.08971 | -0.3679 | 0.3679 | 0.02954 | 2.64e-16 |
| sg13g2_IOPadIn.10pad | 3.5 | 0.024 | 25 | vdd | 0.06736 | 0.04175 | 0.04175 | 0.001086 | 2.82e-10 |
| sg13g2_IOPadIn.10pad | 3.5 | 0.024 | 25 | vss | -0.2782 | -0.02422 | 0.0645 | 0.008502 | -1.45e-09 |
| sg13g2_IOPadIn.10pad | 3.5 | 0.096 | 25 | iovdd | 0.04427 | 0.1528 | 0.1528 | 0.005352 | -1.84e-19 |
| sg13g2_IOPadIn.10pad | 3.5 | 0.096 | 25 | iovss | 0.04773 | 0.1673 | 0.1673 | 0.006107 | -2.04e-19 |
| sg13g2_IOPadIn.10pad | 3.5 | 0.096 | 25 | p2c | 0.5754 | 0.1152 | 0.1163 | 0.04903 | 4.67e-09 |
| sg13g2_IOPadIn.10pad | 3.5 | 0.096 | 25 | pad | -0.09181 | -0.3679 | 0.3679 | 0.02956 | 2.64e-16 |
| sg13g2_IOPadIn.10pad | 3.5 | 0.096 | 25 | vdd | 0.05097 | 0.04078 | 0.04078 | 0.000849 | 2.83e-10 |
| sg13g2_IOPadIn.10pad | 3.5 | 0.096 | 25 | vss | -0.6148 | -0.1097 | 0.1499 | 0.0579 | -4.95e-09 |
| sg13g2_IOPadIn.10pad | 3.5 | 0.24 | 25 | iovdd | 0.04427 | 0.1527 | 0.1527 | 0.005352 | -1.97e-13 |
| sg13g2_IOPadIn.10pad | 3.5 | 0.24 | 25 | iovss | 0.04773 | 0.1662 | 0.1662 | 0.006107 | -2.18e-13 |
| sg13g2_IOPadIn.10pad | 3.5 | 0.24 | 25 | p2c | 0.8485 | 0.288 | 0.2901 | 0.186 | 0.0125 |
| sg13g2_IOPadIn.10pad | 3.5 | 0.24 | 25 | pad | -0.09264 | -0.3666 | 0.3666 | 0.02958 | 2.84e-10 |
| sg13g2_IOPadIn.10pad | 3.5 | 0.24 | 25 | vdd | 0.04533 | 0.04046 | 0.04046 | 0.0007081 | 0.000303 |
| sg13g2_IOPadIn.10pad | 3.5 | 0.24 | 25 | vss | -0.8711 | -0.2823 | 0.3226 | 0.199 | -0.0128 |
| sg13g2_IOPadOut30mA.01c2p | 0.02 | 2 | 25 | c2p | 2.051 | 0.04791 | 0.0483 | 0.05957 | 1.62e-21 |
| sg13g2_IOPadOut30mA.01c2p | 0.02 | 2 | 25 | iovdd | 12.2 | 9.042 | 9.043 | 69.9 | 0.000112 |
| sg13g2_IOPadOut30mA.01c2p | 0.02 | 2 | 25 | iovss | 0.8432 | 0.1683 | 0.5679 | 0.2609 | -2.64e-06 |
| sg13g2_IOPadOut30mA.01c2p | 0.02 | 2 | 25 | pad | -10.93 | -6.6 | 6.666 | 50.95 | -9.5e-05 |
| sg13g2_IOPadOut30mA.01c2p | 0.02 | 2 | 25 | vdd | -0.7061 | -0.008793 | 0.0139 | 0.007191 | 4.48e-22 |
| sg13g2_IOPadOut30mA.01c2p | 0.02 | 2 | 25 | vss | -2.32 | -2.649 | 2.649 | 2.986 | -1.44e-05 |
| sg13g2_IOPadOut30mA.01c2p | 0.02 | 14 | 25 | c2p | 2.051 | 0.04791 | 0.0483 | 0.05957 | 5.55e-18 |
| sg13g2_IOPadOut30mA.01c2p | 0.02 | 14 | 25 | iovdd | 24.25 | 48.57 | 48.58 | 841.9 | 2.34 |
| sg13g2_IOPadOut30mA.01c2p | 0.02 | 14 | 25 | iovss | 0.6194 | 0.1701 | 0.5868 | 0.1825 | -0.00904 |
| sg13g2_IOPadOut30mA.01c2p | 0.02 | 14 | 25 | pad | -23.82 | -46.2 | 46.42 | 795.6 | -2.28 |
| sg13g2_IOPadOut30mA.01c2p | 0.02 | 14 | 25 | vdd | -0.7061 | -0.008793 | 0.0139 | 0.007191 | 1.53e-18 |
| sg13g2_IOPadOut30mA.01c2p | 0.02 | 14 | 25 | vss | -2.32 | -2.584 | 2.584 | 2.718 | -0.0494 |
| sg13g2_IOPadOut30mA.01c2p | 0.02 | 30 | 25 | c2p | 2.051 | 0.04791 | 0.0483 | 0.05957 | 5.58e-18 |
| sg13g2_IOPadOut30mA.01c2p | 0.02 | 30 | 25 | iovdd | 27.2 | 101.4 | 101.4 | 2018 | 4.97 |
| sg13g2_IOPadOut30mA.01c2p | 0.02 | 30 | 25 | iovss | 0.5381 | 0.1449 | 0.5735 | 0.1521 | -0.00909 |
| sg13g2_IOPadOut30mA.01c2p | 0.02 | 30 | 25 | pad | -27 | -99 | 99.27 | 1966 | -4.91 |
| sg13g2_IOPadOut30mA.01c2p | 0.02 | 30 | 25 | vdd | -0.7061 | -0.008792 | 0.0139 | 0.007191 | 1.54e-18 |
| sg13g2_IOPadOut30mA.01c2p | 0.02 | 30 | 25 | vss | -2.32 | -2.625 | 2.625 | 2.622 | -0.0497 |
| sg13g2_IOPadOut30mA.01c2p | 0.33 | 2 | 25 | c2p | 0.2786 | 0.04843 | 0.04843 | 0.006006 | 1.27e-21 |
| sg13g2_IOPadOut30mA.01c2p | 0.33 | 2 | 25 | iovdd | 12.2 | 9.046 | 9.047 | 69.9 | 8.79e-05 |
| sg13g2_IOPadOut30mA.01c2p | 0.33 | 2 | 25 | iovss | 0.8432 | 0.1684 | 0.5677 | 0.261 | -2.07e-06 |
| sg13g2_IOPadOut30mA.01c2p | 0.33 | 2 | 25 | pad | -10.93 | -6.6 | 6.666 | 50.95 | -7.45e-05 |
| sg13g2_IOPadOut30mA.01c2p | 0.33 | 2 | 25 | vdd | 0.05947 | -0.006078 | 0.01462 | 0.0006441 | 3.51e-22 |
| sg13g2_IOPadOut30mA.01c2p | 0.33 | 2 | 25 | vss | -1.798 | -2.657 | 2.657 | 2.943 | -1.13e-05 |
| sg13g2_IOPadOut30mA.01c2p | 0.33 | 14 | 25 | c2p | 0.2786 | 0.04843 | 0.04843 | 0.006006 | 5.56e-18 |
| sg13g2_IOPadOut30mA.01c2p | 0.33 | 14 | 25 | iovdd | 24.25 | 48.58 | 48.58 | 841.9 | 2.34 |
| sg13g2_IOPadOut30mA.01c2p | 0.33 | 14 | 25 | iovss | 0.6194 | 0.1701 | 0.5866 | 0.1825 | -0.00905 |
| sg13g2_IOPadOut30mA.01c2p | 0.33 | 14 | 25 | pad | -23.81 | -46.2 | 46.42 | 795.6 | -2.28 |
| sg13g2_IOPadOut30mA.01c2p | 0.33 | 14 | 25 | vdd | 0.05947 | -0.006079 | 0.01462 | 0.0006441 | 1.54e-18 |
| sg13g2_IOPadOut30mA.01c2p | 0.33 | 14 | 25 | vss | -1.797 | -2.591 | 2.591 | 2.676 | -0.0495 |
| sg13g2_IOPadOut30mA.01c2p | 0.33 | 30 | 25 | c2p | 0.2786 | 0.04843 | 0.04843 | 0.006006 | 5.58e-18 |
| sg13g2_IOPadOut30mA.01c2p | 0.33 | 30 | 25 | iovdd | 27.2 | 101.4 | 101.4 | 2018 | 4.97 |
| sg13g2_IOPadOut30mA.01c2p | 0.33 | 30 | 25 | iovss | 0.5381 | 0.145 | 0.5732 | 0.1521 | -0.00909 |
| sg13g2_IOPadOut30mA.01c2p | 0.33 | 30 | 25 | pad | -27 | -99 | 99.27 | 1966 | -4.91 |
| sg13g2_IOPadOut30mA.01c2p | 0.33 | 30 | 25 | vdd | 0.05947 | -0.006078 | 0.01462 | 0.0006441 | 1.54e-18 |
| sg13g2_IOPadOut30mA.01c2p | 0.33 | 30 | 25 | vss | -1.797 | -2.633 | 2.633 | 2.579 | -0.0497 |
| sg13g2_IOPadOut30mA.01c2p | 2.5 | 2 | 25 | c2p | 0.05617 | 0.04844 | 0.04844 | 0.0009953 | 1.26e-21 |
| sg13g2_IOPadOut30mA.01c2p | 2.5 | 2 | 25 | iovdd | 12.2 | 9.104 | 9.105 | 69.9 | 8.69e-05 |
| sg13g2_IOPadOut30mA.01c2p | 2.5 | 2 | 25 | iovss | 0.8431 | 0.1685 | 0.5671 | 0.2609 | -2.05e-06 |
| sg13g2_IOPadOut30mA.01c2p | 2.5 | 2 | 25 | pad | -10.93 | -6.6 | 6.665 | 50.95 | -7.37e-05 |
| sg13g2_IOPadOut30mA.01c2p | 2.5 | 2 | 25 | vdd | 0.0972 | 0.04679 | 0.06318 | 0.003975 | 3.47e-22 |
| sg13g2_IOPadOut30mA.01c2p | 2.5 | 2 | 25 | vss | -1.798 | -2.768 | 2.768 | 2.949 | -1.12e-05 |
| sg13g2_IOPadOut30mA.01c2p | 2.5 | 14 | 25 | c2p | 0.05617 | 0.04844 | 0.04844 | 0.0009953 | 5.56e-18 |
| sg13g2_IOPadOut30mA.01c2p | 2.5 | 14 | 25 | iovdd | 24.25 | 48.64 | 48.64 | 841.9 | 2.34 |
| sg13g2_IOPadOut30mA.01c2p | 2.5 | 14 | 25 | iovss | 0.6194 | 0.1701 | 0.5864 | 0.1825 | -0.00905 |
| sg13g2_IOPadOut30mA.01c2p | 2.5 | 14 | 25 | pad | -23.81 | -46.2 | 46.42 | 795.6 | -2.28 |
| sg13g2_IOPadOut30mA.01c2p | 2.5 | 14 | 25 | vdd | 0.0972 | 0.04679 | 0.06318 | 0.003975 | 1.54e-18 |
| sg13g2_IOPadOut30mA.01c2p | 2.5 | 14 | 25 | vss | -1.797 | -2.702 | 2.702 | 2.681 | -0.0495 |
| sg13g2_IOPadOut30mA.01c2p | 2.5 | 30 | 25 | c2p | 0.05617 | 0.04844 | 0.04844 | 0.0009953 | 5.58e-18 |
| sg13g2_IOPadOut30mA.01c2p | 2.5 | 30 | 25 | iovdd | 27.2 | 101.5 | 101.5 | 2018 | 4.97 |
| sg13g2_IOPadOut30mA.01c2p | 2.5 | 30 | 25 | iovss | 0.5381 | 0.145 | 0.5729 | 0.1521 | -0.00909 |
| sg13g2_IOPadOut30mA.01c2p | 2.5 | 30 | 25 | pad | -27 | -99 | 99.27 | 1966 | -4.91 |
| sg13g2_IOPadOut30mA.01c2p | 2.5 | 30 | 25 | vdd | 0.0972 | 0.04679 | 0.06318 | 0.003975 | 1.54e-18 |
| sg13g2_IOPadOut30mA.01c2p | 2.5 | 30 | 25 | vss | -1.797 | -2.744 | 2.744 | 2.584 | -0.0497 |
| sg13g2_IOPadOut30mA.10c2p | 0.02 | 2 | 25 | c2p | -1.894 | -0.04795 | 0.04829 | 0.05509 | -4.96e-21 |
| sg13g2_IOPadOut30mA.10c2p | 0.02 | 2 | 25 | iovdd | 16.62 | 16.75 | 16.75 | 196.3 | 4.87e-05 |
| sg13g2_IOPadOut30mA.10c2p | 0.02 | 2 | 25 | iovss | -23.19 | -23.19 | 23.19 | 388.4 | -0.000499 |
| sg13g2_IOPadOut30mA.10c2p | 0.02 | 2 | 25 | pad | 7.817 | 6.6 | 6.643 | 33.79 | 0.00045 |
| sg13g2_IOPadOut30mA.10c2p | 0.02 | 2 | 25 | vdd | 1.964 | 0.04005 | 0.0401 | 0.03929 | -4.09e-14 |
| sg13g2_IOPadOut30mA.10c2p | 0.02 | 2 | 25 | vss | 0.958 | -0.1507 | 0.1801 | 0.04644 | 2.87e-12 |
| sg13g2_IOPadOut30mA.10c2p | 0.02 | 14 | 25 | c2p | -1.894 | -0.04795 | 0.04829 | 0.05509 | -3.56e-18 |
| sg13g2_IOPadOut30mA.10c2p | 0.02 | 14 | 25 | iovdd | 9.848 | 10.66 | 10.66 | 71.67 | 0.0349 |
| sg13g2_IOPadOut30mA.10c2p | 0.02 | 14 | 25 | iovss | -27.45 | -56.7 | 56.71 | 1220 | -2.3 |
| sg13g2_IOPadOut30mA.10c2p | 0.02 | 14 | 25 | pad | 23.49 | 46.2 | 46.31 | 798.2 | 2.26 |
| sg13g2_IOPadOut30mA.10c2p | 0.02 | 14 | 25 | vdd | 1.964 | 0.04004 | 0.04007 | 0.03929 | -2.94e-11 |
| sg13g2_IOPadOut30mA.10c2p | 0.02 | 14 | 25 | vss | 0.958 | -0.1497 | 0.1791 | 0.04638 | 2.06e-09 |
| sg13g2_IOPadOut30mA.10c2p | 0.02 | 30 | 25 | c2p | -1.894 | -0.04796 | 0.04829 | 0.05509 | -3.63e-18 |
| sg13g2_IOPadOut30mA.10c2p | 0.02 | 30 | 25 | iovdd | 6.727 | 7.959 | 7.96 | 35.62 | 0.0357 |
| sg13g2_IOPadOut30mA.10c2p | 0.02 | 30 | 25 | iovss | -28.59 | -106.8 | 106.8 | 2395 | -4.98 |
| sg13g2_IOPadOut30mA.10c2p | 0.02 | 30 | 25 | pad | 27.5 | 99 | 99.12 | 2051 | 4.95 |
| sg13g2_IOPadOut30mA.10c2p | 0.02 | 30 | 25 | vdd | 1.964 | 0.04005 | 0.04008 | 0.03929 | -3e-11 |
| sg13g2_IOPadOut30mA.10c2p | 0.02 | 30 | 25 | vss | 0.958 | -0.1506 | 0.18 | 0.04637 | 2.1e-09 |
| sg13g2_IOPadOut30mA.10c2p | 0.33 | 2 | 25 | c2p | -0.2113 | -0.04844 | 0.04844 | 0.005341 | -1.45e-21 |
| sg13g2_IOPadOut30mA.10c2p | 0.33 | 2 | 25 | iovdd | 16.63 | 16.77 | 16.77 | 196.7 | 1.43e-05 |
| sg13g2_IOPadOut30mA.10c2p | 0.33 | 2 | 25 | iovss | -23.2 | -23.21 | 23.22 | 388.8 | -0.000146 |
| sg13g2_IOPadOut30mA.10c2p | 0.33 | 2 | 25 | pad | 7.811 | 6.6 | 6.643 | 33.77 | 0.000132 |
| sg13g2_IOPadOut30mA.10c2p | 0.33 | 2 | 25 | vdd | 0.3448 | 0.04522 | 0.04525 | 0.008143 | -1.2e-14 |
| sg13g2_IOPadOut30mA.10c2p | 0.33 | 2 | 25 | vss | -0.2968 | -0.1506 | 0.1717 | 0.03144 | 8.41e-13 |
| sg13g2_IOPadOut30mA.10c2p | 0.33 | 14 | 25 | c2p | -0.2113 | -0.04844 | 0.04844 | 0.005341 | -3.57e-18 |
| sg13g2_IOPadOut30mA.10c2p | 0.33 | 14 | 25 | iovdd | 9.856 | 10.67 | 10.67 | 71.83 | 0.0351 |
| sg13g2_IOPadOut30mA.10c2p | 0.33 | 14 | 25 | iovss | -27.45 | -56.72 | 56.72 | 1220 | -2.31 |
| sg13g2_IOPadOut30mA.10c2p | 0.33 | 14 | 25 | pad | 23.49 | 46.2 | 46.31 | 798 | 2.27 |
| sg13g2_IOPadOut30mA.10c2p | 0.33 | 14 | 25 | vdd | 0.3448 | 0.04521 | 0.04522 | 0.008143 | -2.95e-11 |
| sg13g2_IOPadOut30mA.10c2p | 0.33 | 14 | 25 | vss | -0.2962 | -0.1494 | 0.1705 | 0.03138 | 2.07e-09 |
| sg13g2_IOPadOut30mA.10c2p | 0.33 | 30 | 25 | c2p | -0.2113 | -0.04844 | 0.04844 | 0.005341 | -3.6e-18 |
| sg13g2_IOPadOut30mA.10c2p | 0.33 | 30 | 25 | iovdd | 6.733 | 7.963 | 7.964 | 35.7 | 0.0354 |
| sg13g2_IOPadOut30mA.10c2p | 0.33 | 30 | 25 | iovss | -28.59 | -106.8 | 106.8 | 2395 | -4.94 |
| sg13g2_IOPadOut30mA.10c2p | 0.33 | 30 | 25 | pad | 27.5 | 99 | 99.12 | 2051 | 4.9 |
| sg13g2_IOPadOut30mA.10c2p | 0.33 | 30 | 25 | vdd | 0.3448 | 0.04522 | 0.04523 | 0.008143 | -2.97e-11 |
| sg13g2_IOPadOut30mA.10c2p | 0.33 | 30 | 25 | vss | -0.2961 | -0.1504 | 0.1714 | 0.03137 | 2.09e-09 |
| sg13g2_IOPadOut30mA.10c2p | 2.5 | 2 | 25 | c2p | -0.04493 | -0.04844 | 0.04844 | 0.0009763 | -1.42e-21 |
| sg13g2_IOPadOut30mA.10c2p | 2.5 | 2 | 25 | iovdd | 16.65 | 16.79 | 16.79 | 197.3 | 1.4e-05 |
| sg13g2_IOPadOut30mA.10c2p | 2.5 | 2 | 25 | iovss | -23.2 | -23.24 | 23.24 | 389.5 | -0.000143 |
| sg13g2_IOPadOut30mA.10c2p | 2.5 | 2 | 25 | pad | 7.802 | 6.6 | 6.643 | 33.73 | 0.000129 |
| sg13g2_IOPadOut30mA.10c2p | 2.5 | 2 | 25 | vdd | 0.1603 | 0.09936 | 0.0994 | 0.009402 | -1.17e-14 |
| sg13g2_IOPadOut30mA.10c2p | 2.5 | 2 | 25 | vss | -0.2889 | -0.1981 | 0.2147 | 0.03664 | 8.24e-13 |
| sg13g2_IOPadOut30mA.10c2p | 2.5 | 14 | 25 | c2p | -0.04493 | -0.04844 | 0.04844 | 0.0009763 | -3.59e-18 |
| sg13g2_IOPadOut30mA.10c2p | 2.5 | 14 | 25 | iovdd | 9.871 | 10.69 | 10.69 | 72.1 | 0.0353 |
| sg13g2_IOPadOut30mA.10c2p | 2.5 | 14 | 25 | iovss | -27.45 | -56.74 | 56.74 | 1221 | -2.32 |
| sg13g2_IOPadOut30mA.10c2p | 2.5 | 14 | 25 | pad | 23.48 | 46.2 | 46.31 | 797.8 | 2.28 |
| sg13g2_IOPadOut30mA.10c2p | 2.5 | 14 | 25 | vdd | 0.1603 | 0.09935 | 0.09937 | 0.009402 | -2.96e-11 |
| sg13g2_IOPadOut30mA.10c2p | 2.5 | 14 | 25 | vss | -0.2883 | -0.1969 | 0.2136 | 0.03658 | 2.08e-09 |
| sg13g2_IOPadOut30mA.10c2p | 2.5 | 30 | 25 | c2p | -0.04493 | -0.04844 | 0.04844 | 0.0009763 | -3.63e-18 |
| sg13g2_IOPadOut30mA.10c2p | 2.5 | 30 | 25 | iovdd | 6.742 | 7.972 | 7.973 | 35.83 | 0.0356 |
| sg13g2_IOPadOut30mA.10c2p | 2.5 | 30 | 25 | iovss | -28.59 | -106.8 | 106.8 | 2396 | -4.98 |
| sg13g2_IOPadOut30mA.10c2p | 2.5 | 30 | 25 | pad | 27.5 | 99 | 99.12 | 2051 | 4.94 |
| sg13g2_IOPadOut30mA.10c2p | 2.5 | 30 | 25 | vdd | 0.1603 | 0.09936 | 0.09938 | 0.009402 | -2.99e-11 |
| sg13g2_IOPadOut30mA.10c2p | 2.5 | 30 | 25 | vss | -0.2882 | -0.1978 | 0.2145 | 0.03658 | 2.1e-09 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02 | 1 | 25 | c2p | 1.591 | 0.03964 | 0.03964 | 0.04269 | 8.92e-22 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02 | 1 | 25 | c2p_en | 0.4591 | 0.009087 | 0.01053 | 0.002016 | 2.29e-21 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02 | 1 | 25 | iovdd | 7.827 | 4.183 | 4.184 | 20.42 | 0.000103 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02 | 1 | 25 | iovss | 0.6685 | 0.0648 | 0.4231 | 0.1595 | -4.77e-06 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02 | 1 | 25 | pad | -6.619 | -2.777 | 2.821 | 12.9 | -8.27e-05 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02 | 1 | 25 | vdd | 1.032 | 0.03866 | 0.05692 | 0.03744 | -5.4e-21 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02 | 1 | 25 | vss | -2.242 | -1.558 | 1.558 | 1.515 | -1.59e-05 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02 | 3 | 25 | c2p | 1.591 | 0.03965 | 0.03965 | 0.04269 | 3.79e-21 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02 | 3 | 25 | c2p_en | 0.4591 | 0.009087 | 0.01053 | 0.002016 | 9.72e-21 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02 | 3 | 25 | iovdd | 11.93 | 10.81 | 10.81 | 88.98 | 0.00128 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02 | 3 | 25 | iovss | 0.5639 | 0.04297 | 0.4181 | 0.1225 | -2.03e-05 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02 | 3 | 25 | pad | -11.27 | -9.377 | 9.48 | 75.73 | -0.00119 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02 | 3 | 25 | vdd | 1.032 | 0.03867 | 0.05694 | 0.03744 | -2.3e-20 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02 | 3 | 25 | vss | -2.243 | -1.558 | 1.558 | 1.416 | -6.77e-05 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02 | 10 | 25 | c2p | 1.591 | 0.03966 | 0.03966 | 0.04269 | 1.48e-18 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02 | 10 | 25 | c2p_en | 0.4591 | 0.009088 | 0.01053 | 0.002016 | 3.79e-18 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02 | 10 | 25 | iovdd | 14.66 | 33.93 | 33.93 | 362.9 | 1.64 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02 | 10 | 25 | iovss | 0.4505 | 0.01089 | 0.3913 | 0.07987 | -0.00791 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02 | 10 | 25 | pad | -14.46 | -32.48 | 32.64 | 346.2 | -1.6 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02 | 10 | 25 | vdd | 1.032 | 0.03869 | 0.05695 | 0.03744 | -8.95e-18 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02 | 10 | 25 | vss | -2.243 | -1.548 | 1.548 | 1.344 | -0.0264 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.33 | 1 | 25 | c2p | 0.1611 | 0.04 | 0.04 | 0.004232 | 6.34e-22 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.33 | 1 | 25 | c2p_en | 0.09554 | 0.009501 | 0.0101 | 0.0005892 | 1.62e-21 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.33 | 1 | 25 | iovdd | 7.831 | 4.185 | 4.185 | 20.44 | 7.35e-05 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.33 | 1 | 25 | iovss | 0.6646 | 0.06222 | 0.4191 | 0.1569 | -3.39e-06 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.33 | 1 | 25 | pad | -6.623 | -2.777 | 2.82 | 12.91 | -5.88e-05 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.33 | 1 | 25 | vdd | 0.8184 | 0.0377 | 0.05306 | 0.02161 | -3.84e-21 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.33 | 1 | 25 | vss | -1.584 | -1.557 | 1.557 | 1.469 | -1.13e-05 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.33 | 3 | 25 | c2p | 0.1611 | 0.04001 | 0.04001 | 0.004232 | 2.61e-21 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.33 | 3 | 25 | c2p_en | 0.09554 | 0.009501 | 0.0101 | 0.0005892 | 6.69e-21 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.33 | 3 | 25 | iovdd | 11.93 | 10.8 | 10.81 | 89 | 0.000878 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.33 | 3 | 25 | iovss | 0.5616 | 0.04203 | 0.4164 | 0.1214 | -1.4e-05 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.33 | 3 | 25 | pad | -11.27 | -9.377 | 9.478 | 75.73 | -0.000817 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.33 | 3 | 25 | vdd | 0.8184 | 0.03771 | 0.05307 | 0.02161 | -1.58e-20 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.33 | 3 | 25 | vss | -1.581 | -1.557 | 1.557 | 1.37 | -4.66e-05 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.33 | 10 | 25 | c2p | 0.1611 | 0.04002 | 0.04002 | 0.004232 | 1.48e-18 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.33 | 10 | 25 | c2p_en | 0.09554 | 0.009501 | 0.0101 | 0.0005892 | 3.8e-18 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.33 | 10 | 25 | iovdd | 14.66 | 33.93 | 33.93 | 362.9 | 1.64 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.33 | 10 | 25 | iovss | 0.4491 | 0.01066 | 0.3907 | 0.07957 | -0.00793 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.33 | 10 | 25 | pad | -14.46 | -32.48 | 32.64 | 346.2 | -1.61 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.33 | 10 | 25 | vdd | 0.8185 | 0.03773 | 0.05309 | 0.02161 | -8.97e-18 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.33 | 10 | 25 | vss | -1.581 | -1.546 | 1.546 | 1.298 | -0.0264 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 2.5 | 1 | 25 | c2p | 0.0431 | 0.03999 | 0.03999 | 0.0006437 | 1.94e-22 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 2.5 | 1 | 25 | c2p_en | 0.03838 | 0.009502 | 0.009922 | 0.0001765 | 4.97e-22 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 2.5 | 1 | 25 | iovdd | 7.825 | 4.18 | 4.181 | 20.4 | 2.25e-05 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 2.5 | 1 | 25 | iovss | 0.6707 | 0.06626 | 0.4247 | 0.1609 | -1.04e-06 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 2.5 | 1 | 25 | pad | -6.617 | -2.777 | 2.821 | 12.89 | -1.8e-05 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 2.5 | 1 | 25 | vdd | 0.381 | 0.08858 | 0.1031 | 0.01786 | -1.17e-21 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 2.5 | 1 | 25 | vss | -1.586 | -1.607 | 1.607 | 1.465 | -3.46e-06 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 2.5 | 3 | 25 | c2p | 0.0431 | 0.04 | 0.04 | 0.0006437 | 2.6e-21 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 2.5 | 3 | 25 | c2p_en | 0.03838 | 0.009502 | 0.009922 | 0.0001765 | 6.66e-21 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 2.5 | 3 | 25 | iovdd | 11.93 | 10.8 | 10.8 | 88.97 | 0.000874 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 2.5 | 3 | 25 | iovss | 0.5651 | 0.0435 | 0.4186 | 0.1231 | -1.39e-05 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 2.5 | 3 | 25 | pad | -11.27 | -9.377 | 9.481 | 75.72 | -0.000814 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 2.5 | 3 | 25 | vdd | 0.381 | 0.08858 | 0.1031 | 0.01786 | -1.57e-20 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 2.5 | 3 | 25 | vss | -1.584 | -1.607 | 1.607 | 1.366 | -4.64e-05 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 2.5 | 10 | 25 | c2p | 0.0431 | 0.04001 | 0.04001 | 0.0006437 | 1.49e-18 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 2.5 | 10 | 25 | c2p_en | 0.03838 | 0.009503 | 0.009922 | 0.0001765 | 3.82e-18 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 2.5 | 10 | 25 | iovdd | 14.66 | 33.92 | 33.92 | 362.9 | 1.65 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 2.5 | 10 | 25 | iovss | 0.4512 | 0.01105 | 0.3912 | 0.08002 | -0.00797 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 2.5 | 10 | 25 | pad | -14.46 | -32.48 | 32.64 | 346.2 | -1.62 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 2.5 | 10 | 25 | vdd | 0.381 | 0.0886 | 0.1031 | 0.01786 | -9.02e-18 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 2.5 | 10 | 25 | vss | -1.584 | -1.596 | 1.596 | 1.294 | -0.0266 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02 | 1 | 25 | c2p | -1.388 | -0.03985 | 0.03985 | 0.03785 | -3.08e-21 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02 | 1 | 25 | c2p_en | -0.2941 | -0.008886 | 0.01014 | 0.001517 | -6.97e-22 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02 | 1 | 25 | iovdd | 7.786 | 4.335 | 4.336 | 22.76 | 4.09e-05 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02 | 1 | 25 | iovss | -12.48 | -6.946 | 6.947 | 63.71 | -0.000302 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02 | 1 | 25 | pad | 5.804 | 2.778 | 2.812 | 10.93 | 0.000261 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02 | 1 | 25 | vdd | 1.636 | 0.09319 | 0.09319 | 0.06304 | -3e-14 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02 | 1 | 25 | vss | 0.7198 | -0.2115 | 0.2346 | 0.07253 | 1.23e-12 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02 | 3 | 25 | c2p | -1.388 | -0.03984 | 0.03984 | 0.03785 | -7.03e-19 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02 | 3 | 25 | c2p_en | -0.2941 | -0.008872 | 0.01013 | 0.001517 | -1.59e-19 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02 | 3 | 25 | iovdd | 5.593 | 3.405 | 3.405 | 12.22 | 0.00934 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02 | 3 | 25 | iovss | -14.11 | -12.62 | 12.62 | 138 | -0.21 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02 | 3 | 25 | pad | 11.18 | 9.378 | 9.449 | 76.61 | 0.201 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02 | 3 | 25 | vdd | 1.636 | 0.09313 | 0.09313 | 0.06304 | -6.86e-12 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02 | 3 | 25 | vss | 0.7198 | -0.2101 | 0.2331 | 0.07249 | 2.81e-10 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02 | 10 | 25 | c2p | -1.388 | -0.03988 | 0.03988 | 0.03785 | -1.62e-18 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02 | 10 | 25 | c2p_en | -0.2941 | -0.008916 | 0.01017 | 0.001517 | -3.67e-19 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02 | 10 | 25 | iovdd | 3.12 | 2.421 | 2.422 | 4.473 | 0.0216 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02 | 10 | 25 | iovss | -15.27 | -34.73 | 34.73 | 415.1 | -1.63 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02 | 10 | 25 | pad | 14.77 | 32.48 | 32.58 | 365.5 | 1.61 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02 | 10 | 25 | vdd | 1.636 | 0.09329 | 0.09329 | 0.06304 | -1.58e-11 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02 | 10 | 25 | vss | 0.7198 | -0.2113 | 0.2343 | 0.07243 | 6.49e-10 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.33 | 1 | 25 | c2p | -0.1343 | -0.03995 | 0.03995 | 0.003917 | -2.48e-21 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.33 | 1 | 25 | c2p_en | -0.07779 | -0.009046 | 0.009134 | 0.0004479 | -5.62e-22 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.33 | 1 | 25 | iovdd | 7.974 | 4.497 | 4.498 | 24.27 | 3.3e-05 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.33 | 1 | 25 | iovss | -12.56 | -7.108 | 7.109 | 65.7 | -0.000243 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.33 | 1 | 25 | pad | 5.691 | 2.778 | 2.809 | 10.7 | 0.00021 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.33 | 1 | 25 | vdd | 0.6886 | 0.09323 | 0.09323 | 0.03486 | -2.42e-14 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.33 | 1 | 25 | vss | -0.5874 | -0.2111 | 0.228 | 0.05757 | 9.92e-13 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.33 | 3 | 25 | c2p | -0.1343 | -0.03994 | 0.03994 | 0.003917 | -6.87e-19 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.33 | 3 | 25 | c2p_en | -0.07779 | -0.00903 | 0.009119 | 0.0004479 | -1.56e-19 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.33 | 3 | 25 | iovdd | 5.749 | 3.531 | 3.532 | 13.11 | 0.00914 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.33 | 3 | 25 | iovss | -14.13 | -12.74 | 12.74 | 139.9 | -0.206 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.33 | 3 | 25 | pad | 11.09 | 9.378 | 9.443 | 75.89 | 0.196 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.33 | 3 | 25 | vdd | 0.6886 | 0.09315 | 0.09316 | 0.03486 | -6.7e-12 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.33 | 3 | 25 | vss | -0.5875 | -0.2097 | 0.2265 | 0.05754 | 2.75e-10 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.33 | 10 | 25 | c2p | -0.1343 | -0.03998 | 0.03998 | 0.003917 | -1.61e-18 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.33 | 10 | 25 | c2p_en | -0.07779 | -0.009075 | 0.009163 | 0.0004479 | -3.65e-19 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.33 | 10 | 25 | iovdd | 3.214 | 2.494 | 2.495 | 4.787 | 0.0214 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.33 | 10 | 25 | iovss | -15.27 | -34.81 | 34.81 | 416.2 | -1.62 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.33 | 10 | 25 | pad | 14.75 | 32.48 | 32.57 | 364.7 | 1.6 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.33 | 10 | 25 | vdd | 0.6886 | 0.09332 | 0.09332 | 0.03486 | -1.57e-11 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.33 | 10 | 25 | vss | -0.5875 | -0.2109 | 0.2277 | 0.05748 | 6.45e-10 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 2.5 | 1 | 25 | c2p | -0.03598 | -0.03992 | 0.03992 | 0.0006172 | -1.39e-21 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 2.5 | 1 | 25 | c2p_en | -0.02335 | -0.009018 | 0.009028 | 0.0001388 | -3.13e-22 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 2.5 | 1 | 25 | iovdd | 7.829 | 4.374 | 4.375 | 23.1 | 1.84e-05 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 2.5 | 1 | 25 | iovss | -12.5 | -6.983 | 6.984 | 64.16 | -0.000136 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 2.5 | 1 | 25 | pad | 5.777 | 2.778 | 2.811 | 10.87 | 0.000117 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 2.5 | 1 | 25 | vdd | 0.3264 | 0.1449 | 0.1449 | 0.02312 | -1.35e-14 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 2.5 | 1 | 25 | vss | -0.3471 | -0.2651 | 0.278 | 0.05701 | 5.54e-13 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 2.5 | 3 | 25 | c2p | -0.03598 | -0.03989 | 0.03989 | 0.0006172 | -6.93e-19 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 2.5 | 3 | 25 | c2p_en | -0.02335 | -0.008988 | 0.008998 | 0.0001388 | -1.57e-19 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 2.5 | 3 | 25 | iovdd | 5.629 | 3.435 | 3.436 | 12.42 | 0.0092 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 2.5 | 3 | 25 | iovss | -14.11 | -12.65 | 12.65 | 138.4 | -0.207 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 2.5 | 3 | 25 | pad | 11.16 | 9.378 | 9.447 | 76.44 | 0.198 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 2.5 | 3 | 25 | vdd | 0.3264 | 0.1448 | 0.1448 | 0.02312 | -6.75e-12 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 2.5 | 3 | 25 | vss | -0.3467 | -0.2636 | 0.2765 | 0.05697 | 2.77e-10 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 2.5 | 10 | 25 | c2p | -0.03598 | -0.03995 | 0.03995 | 0.0006172 | -1.63e-18 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 2.5 | 10 | 25 | c2p_en | -0.02335 | -0.009054 | 0.009064 | 0.0001388 | -3.68e-19 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 2.5 | 10 | 25 | iovdd | 3.142 | 2.44 | 2.441 | 4.543 | 0.0216 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 2.5 | 10 | 25 | iovss | -15.27 | -34.75 | 34.75 | 415.4 | -1.63 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 2.5 | 10 | 25 | pad | 14.77 | 32.48 | 32.58 | 365.3 | 1.61 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 2.5 | 10 | 25 | vdd | 0.3264 | 0.145 | 0.145 | 0.02312 | -1.59e-11 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 2.5 | 10 | 25 | vss | -0.3464 | -0.2648 | 0.2777 | 0.05691 | 6.5e-10 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02 | 1 | 25 | c2p | 0.1634 | 0.003779 | 0.004784 | 0.0003636 | 7.18e-22 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02 | 1 | 25 | c2p_en | 1.516 | 0.04077 | 0.04079 | 0.04065 | 1.84e-21 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02 | 1 | 25 | iovdd | 7.724 | 4.034 | 4.035 | 19.66 | 8.32e-05 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02 | 1 | 25 | iovss | -0.3913 | -0.1934 | 0.1955 | 0.05151 | -3.84e-06 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02 | 1 | 25 | pad | -6.522 | -2.777 | 2.816 | 12.54 | -6.66e-05 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02 | 1 | 25 | vdd | -0.6083 | 0.01753 | 0.03637 | 0.01486 | -4.35e-21 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02 | 1 | 25 | vss | -1.805 | -1.126 | 1.126 | 0.752 | -1.28e-05 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02 | 3 | 25 | c2p | 0.1634 | 0.003788 | 0.004793 | 0.0003636 | 3.03e-21 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02 | 3 | 25 | c2p_en | 1.516 | 0.04077 | 0.04079 | 0.04065 | 7.76e-21 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02 | 3 | 25 | iovdd | 11.87 | 10.63 | 10.63 | 87.65 | 0.00102 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02 | 3 | 25 | iovss | -0.2255 | -0.1934 | 0.1941 | 0.0308 | -1.62e-05 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02 | 3 | 25 | pad | -11.22 | -9.377 | 9.42 | 74.75 | -0.000948 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02 | 3 | 25 | vdd | -0.6083 | 0.01755 | 0.03638 | 0.01486 | -1.83e-20 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02 | 3 | 25 | vss | -1.806 | -1.126 | 1.126 | 0.6567 | -5.4e-05 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02 | 10 | 25 | c2p | 0.1634 | 0.003796 | 0.004801 | 0.0003636 | 1.48e-18 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02 | 10 | 25 | c2p_en | 1.516 | 0.04077 | 0.04079 | 0.04065 | 3.8e-18 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02 | 10 | 25 | iovdd | 14.65 | 33.72 | 33.72 | 360.9 | 1.64 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02 | 10 | 25 | iovss | -0.09423 | -0.1921 | 0.1923 | 0.01278 | -0.00793 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02 | 10 | 25 | pad | -14.44 | -32.48 | 32.52 | 344.5 | -1.61 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02 | 10 | 25 | vdd | -0.6083 | 0.01756 | 0.0364 | 0.01486 | -8.97e-18 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02 | 10 | 25 | vss | -1.806 | -1.115 | 1.115 | 0.5847 | -0.0264 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.33 | 1 | 25 | c2p | 0.04141 | 0.003807 | 0.003873 | 8.928e-05 | 3.54e-22 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.33 | 1 | 25 | c2p_en | 0.2143 | 0.041 | 0.041 | 0.004726 | 9.09e-22 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.33 | 1 | 25 | iovdd | 7.724 | 4.033 | 4.034 | 19.66 | 4.11e-05 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.33 | 1 | 25 | iovss | -0.3913 | -0.1934 | 0.1955 | 0.05151 | -1.9e-06 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.33 | 1 | 25 | pad | -6.521 | -2.777 | 2.816 | 12.54 | -3.29e-05 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.33 | 1 | 25 | vdd | 0.3857 | 0.01892 | 0.03475 | 0.005993 | -2.15e-21 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.33 | 1 | 25 | vss | -0.9054 | -1.127 | 1.127 | 0.7192 | -6.33e-06 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.33 | 3 | 25 | c2p | 0.04141 | 0.003815 | 0.003881 | 8.928e-05 | 1.35e-21 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.33 | 3 | 25 | c2p_en | 0.2143 | 0.041 | 0.041 | 0.004726 | 3.47e-21 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.33 | 3 | 25 | iovdd | 11.87 | 10.63 | 10.63 | 87.65 | 0.000455 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.33 | 3 | 25 | iovss | -0.2255 | -0.1934 | 0.1941 | 0.0308 | -7.24e-06 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.33 | 3 | 25 | pad | -11.22 | -9.377 | 9.42 | 74.75 | -0.000423 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.33 | 3 | 25 | vdd | 0.3857 | 0.01893 | 0.03476 | 0.005993 | -8.19e-21 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.33 | 3 | 25 | vss | -0.8762 | -1.127 | 1.127 | 0.6239 | -2.41e-05 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.33 | 10 | 25 | c2p | 0.04142 | 0.003821 | 0.003887 | 8.928e-05 | 1.48e-18 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.33 | 10 | 25 | c2p_en | 0.2143 | 0.041 | 0.041 | 0.004726 | 3.81e-18 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.33 | 10 | 25 | iovdd | 14.65 | 33.72 | 33.72 | 360.9 | 1.65 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.33 | 10 | 25 | iovss | -0.09423 | -0.1921 | 0.1923 | 0.01278 | -0.00795 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.33 | 10 | 25 | pad | -14.44 | -32.48 | 32.52 | 344.5 | -1.61 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.33 | 10 | 25 | vdd | 0.3857 | 0.01894 | 0.03477 | 0.005993 | -9e-18 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.33 | 10 | 25 | vss | -0.868 | -1.116 | 1.116 | 0.5519 | -0.0265 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 2.5 | 1 | 25 | c2p | 0.01262 | 0.003806 | 0.003813 | 2.784e-05 | 3.56e-22 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 2.5 | 1 | 25 | c2p_en | 0.0462 | 0.041 | 0.041 | 0.0007528 | 9.12e-22 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 2.5 | 1 | 25 | iovdd | 7.723 | 4.033 | 4.033 | 19.66 | 4.12e-05 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 2.5 | 1 | 25 | iovss | -0.3914 | -0.1934 | 0.1955 | 0.05151 | -1.9e-06 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 2.5 | 1 | 25 | pad | -6.521 | -2.777 | 2.816 | 12.54 | -3.3e-05 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 2.5 | 1 | 25 | vdd | 0.2227 | 0.07864 | 0.09378 | 0.01052 | -2.15e-21 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 2.5 | 1 | 25 | vss | -0.9127 | -1.186 | 1.186 | 0.7293 | -6.35e-06 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 2.5 | 3 | 25 | c2p | 0.01262 | 0.003815 | 0.003822 | 2.784e-05 | 1.38e-21 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 2.5 | 3 | 25 | c2p_en | 0.0462 | 0.041 | 0.041 | 0.0007528 | 3.55e-21 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 2.5 | 3 | 25 | iovdd | 11.87 | 10.63 | 10.63 | 87.65 | 0.000465 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 2.5 | 3 | 25 | iovss | -0.2255 | -0.1934 | 0.1941 | 0.0308 | -7.4e-06 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 2.5 | 3 | 25 | pad | -11.22 | -9.377 | 9.42 | 74.75 | -0.000433 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 2.5 | 3 | 25 | vdd | 0.2227 | 0.07865 | 0.09379 | 0.01052 | -8.38e-21 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 2.5 | 3 | 25 | vss | -0.8835 | -1.186 | 1.186 | 0.6337 | -2.47e-05 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 2.5 | 10 | 25 | c2p | 0.01262 | 0.003821 | 0.003828 | 2.784e-05 | 1.38e-18 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 2.5 | 10 | 25 | c2p_en | 0.0462 | 0.041 | 0.041 | 0.0007528 | 3.55e-18 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 2.5 | 10 | 25 | iovdd | 14.65 | 33.72 | 33.72 | 360.9 | 1.53 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 2.5 | 10 | 25 | iovss | -0.09423 | -0.1921 | 0.1923 | 0.01278 | -0.00741 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 2.5 | 10 | 25 | pad | -14.44 | -32.48 | 32.52 | 344.5 | -1.5 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 2.5 | 10 | 25 | vdd | 0.2227 | 0.07866 | 0.0938 | 0.01052 | -8.39e-18 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 2.5 | 10 | 25 | vss | -0.8753 | -1.176 | 1.176 | 0.5614 | -0.0247 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02 | 1 | 25 | c2p | -0.07981 | -0.004467 | 0.005879 | 0.0002256 | -1.72e-21 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02 | 1 | 25 | c2p_en | 1.326 | 0.0319 | 0.03321 | 0.03356 | -3.88e-22 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02 | 1 | 25 | iovdd | 1.23 | 0.7519 | 0.7526 | 0.6194 | 2.28e-05 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02 | 1 | 25 | iovss | -9.594 | -3.439 | 3.441 | 23.48 | -0.000168 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02 | 1 | 25 | pad | 8.375 | 2.778 | 2.795 | 17.03 | 0.000145 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02 | 1 | 25 | vdd | -0.6818 | 0.02916 | 0.05352 | 0.01744 | -1.67e-14 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02 | 1 | 25 | vss | -1.259 | -0.1469 | 0.1469 | 0.03912 | 6.86e-13 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02 | 3 | 25 | c2p | -0.07981 | -0.004455 | 0.005866 | 0.0002256 | -9.61e-19 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02 | 3 | 25 | c2p_en | 1.326 | 0.03191 | 0.0332 | 0.03356 | -2.17e-19 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02 | 3 | 25 | iovdd | 0.7671 | 0.7375 | 0.7382 | 0.3909 | 0.0128 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02 | 3 | 25 | iovss | -13.22 | -10.03 | 10.03 | 99.83 | -0.287 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02 | 3 | 25 | pad | 12.65 | 9.378 | 9.396 | 89.7 | 0.275 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02 | 3 | 25 | vdd | -0.6819 | 0.02911 | 0.05346 | 0.01744 | -9.37e-12 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02 | 3 | 25 | vss | -1.259 | -0.1461 | 0.1461 | 0.03914 | 3.84e-10 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02 | 10 | 25 | c2p | -0.07981 | -0.004499 | 0.005911 | 0.0002256 | -1.61e-18 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02 | 10 | 25 | c2p_en | 1.326 | 0.03186 | 0.03325 | 0.03356 | -3.65e-19 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02 | 10 | 25 | iovdd | 0.6958 | 0.7478 | 0.7485 | 0.2412 | 0.0215 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02 | 10 | 25 | iovss | -15.14 | -33.13 | 33.14 | 389.9 | -1.62 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02 | 10 | 25 | pad | 14.95 | 32.48 | 32.5 | 377.8 | 1.6 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02 | 10 | 25 | vdd | -0.6819 | 0.02926 | 0.05362 | 0.01744 | -1.57e-11 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02 | 10 | 25 | vss | -1.259 | -0.1467 | 0.1468 | 0.03915 | 6.45e-10 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.33 | 1 | 25 | c2p | -0.04268 | -0.004465 | 0.004779 | 0.0001105 | -1.76e-21 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.33 | 1 | 25 | c2p_en | 0.1488 | 0.03209 | 0.03285 | 0.002797 | -3.98e-22 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.33 | 1 | 25 | iovdd | 1.23 | 0.7519 | 0.7523 | 0.6194 | 2.33e-05 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.33 | 1 | 25 | iovss | -9.594 | -3.439 | 3.441 | 23.48 | -0.000172 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.33 | 1 | 25 | pad | 8.375 | 2.778 | 2.795 | 17.03 | 0.000149 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.33 | 1 | 25 | vdd | 0.3019 | 0.02914 | 0.04691 | 0.007773 | -1.71e-14 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.33 | 1 | 25 | vss | -0.3674 | -0.1471 | 0.1471 | 0.02605 | 7.02e-13 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.33 | 3 | 25 | c2p | -0.04268 | -0.004452 | 0.004766 | 0.0001105 | -9.32e-19 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.33 | 3 | 25 | c2p_en | 0.1488 | 0.0321 | 0.03284 | 0.002797 | -2.11e-19 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.33 | 3 | 25 | iovdd | 0.7671 | 0.7378 | 0.7382 | 0.3909 | 0.0124 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.33 | 3 | 25 | iovss | -13.22 | -10.03 | 10.03 | 99.83 | -0.279 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.33 | 3 | 25 | pad | 12.65 | 9.378 | 9.396 | 89.7 | 0.266 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.33 | 3 | 25 | vdd | 0.3019 | 0.02908 | 0.04685 | 0.007773 | -9.09e-12 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.33 | 3 | 25 | vss | -0.3674 | -0.1463 | 0.1463 | 0.02607 | 3.72e-10 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.33 | 10 | 25 | c2p | -0.04268 | -0.004498 | 0.004812 | 0.0001105 | -1.61e-18 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.33 | 10 | 25 | c2p_en | 0.1488 | 0.03205 | 0.03289 | 0.002797 | -3.65e-19 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.33 | 10 | 25 | iovdd | 0.6958 | 0.7478 | 0.7482 | 0.2412 | 0.0214 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.33 | 10 | 25 | iovss | -15.14 | -33.13 | 33.14 | 389.9 | -1.62 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.33 | 10 | 25 | pad | 14.95 | 32.48 | 32.5 | 377.8 | 1.6 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.33 | 10 | 25 | vdd | 0.3019 | 0.02924 | 0.04701 | 0.007773 | -1.57e-11 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.33 | 10 | 25 | vss | -0.3674 | -0.1469 | 0.1469 | 0.02608 | 6.45e-10 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 2.5 | 1 | 25 | c2p | -0.02375 | -0.004415 | 0.004437 | 4.199e-05 | -1.74e-21 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 2.5 | 1 | 25 | c2p_en | 0.0258 | 0.03215 | 0.03243 | 0.0003947 | -3.93e-22 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 2.5 | 1 | 25 | iovdd | 1.23 | 0.7519 | 0.7523 | 0.6194 | 2.31e-05 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 2.5 | 1 | 25 | iovss | -9.594 | -3.439 | 3.441 | 23.48 | -0.00017 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 2.5 | 1 | 25 | pad | 8.374 | 2.778 | 2.795 | 17.03 | 0.000147 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 2.5 | 1 | 25 | vdd | 0.33 | 0.05981 | 0.07562 | 0.01017 | -1.69e-14 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 2.5 | 1 | 25 | vss | -0.3652 | -0.1778 | 0.1778 | 0.02671 | 6.93e-13 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 2.5 | 3 | 25 | c2p | -0.02375 | -0.004382 | 0.004404 | 4.198e-05 | -9.47e-19 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 2.5 | 3 | 25 | c2p_en | 0.0258 | 0.03218 | 0.03239 | 0.0003947 | -2.14e-19 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 2.5 | 3 | 25 | iovdd | 0.7671 | 0.7376 | 0.738 | 0.3909 | 0.0126 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 2.5 | 3 | 25 | iovss | -13.22 | -10.03 | 10.03 | 99.83 | -0.283 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 2.5 | 3 | 25 | pad | 12.65 | 9.378 | 9.396 | 89.7 | 0.271 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 2.5 | 3 | 25 | vdd | 0.33 | 0.05969 | 0.07541 | 0.01016 | -9.23e-12 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 2.5 | 3 | 25 | vss | -0.3652 | -0.1771 | 0.1771 | 0.02673 | 3.78e-10 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 2.5 | 10 | 25 | c2p | -0.02375 | -0.004474 | 0.004496 | 4.199e-05 | -1.62e-18 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 2.5 | 10 | 25 | c2p_en | 0.0258 | 0.03208 | 0.0325 | 0.0003947 | -3.67e-19 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 2.5 | 10 | 25 | iovdd | 0.6958 | 0.7478 | 0.7482 | 0.2412 | 0.0215 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 2.5 | 10 | 25 | iovss | -15.14 | -33.13 | 33.14 | 389.9 | -1.63 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 2.5 | 10 | 25 | pad | 14.95 | 32.48 | 32.5 | 377.8 | 1.6 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 2.5 | 10 | 25 | vdd | 0.33 | 0.06 | 0.07573 | 0.01016 | -1.58e-11 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 2.5 | 10 | 25 | vss | -0.3652 | -0.1777 | 0.1777 | 0.02675 | 6.48e-10 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02 | 1 | 25 | c2p | -0.146 | -0.002922 | 0.00372 | 0.0002467 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02 | 1 | 25 | c2p_en | -1.417 | -0.04101 | 0.04104 | 0.03934 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02 | 1 | 25 | iovdd | 0.173 | 0.1595 | 0.1602 | 0.01661 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02 | 1 | 25 | iovss | -0.005224 | -0.004446 | 0.004482 | 1.287e-05 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02 | 1 | 25 | pad | -0.1036 | -0.07742 | 0.07827 | 0.004497 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02 | 1 | 25 | vdd | 1.734 | 0.06521 | 0.06525 | 0.05632 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02 | 1 | 25 | vss | 0.7396 | -0.09896 | 0.1217 | 0.03155 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02 | 3 | 25 | c2p | -0.146 | -0.002922 | 0.00372 | 0.0002467 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02 | 3 | 25 | c2p_en | -1.417 | -0.04101 | 0.04104 | 0.03934 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02 | 3 | 25 | iovdd | 0.241 | 0.2404 | 0.241 | 0.03387 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02 | 3 | 25 | iovss | -0.002486 | -0.00274 | 0.002763 | 4.654e-06 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02 | 3 | 25 | pad | -0.1816 | -0.1605 | 0.162 | 0.01749 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02 | 3 | 25 | vdd | 1.734 | 0.06521 | 0.06526 | 0.05632 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02 | 3 | 25 | vss | 0.7396 | -0.09851 | 0.1213 | 0.03151 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02 | 10 | 25 | c2p | -0.146 | -0.002922 | 0.00372 | 0.0002467 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02 | 10 | 25 | c2p_en | -1.417 | -0.04101 | 0.04104 | 0.03934 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02 | 10 | 25 | iovdd | 0.3234 | 0.3571 | 0.3577 | 0.07539 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02 | 10 | 25 | iovss | -0.001224 | -0.001378 | 0.001389 | 1.263e-06 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02 | 10 | 25 | pad | -0.2874 | -0.2789 | 0.2808 | 0.05496 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02 | 10 | 25 | vdd | 1.734 | 0.06521 | 0.06526 | 0.05632 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02 | 10 | 25 | vss | 0.7396 | -0.09815 | 0.1209 | 0.03148 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.33 | 1 | 25 | c2p | -0.02642 | -0.002976 | 0.003048 | 5.469e-05 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.33 | 1 | 25 | c2p_en | -0.1753 | -0.04101 | 0.04104 | 0.004551 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.33 | 1 | 25 | iovdd | 0.173 | 0.1594 | 0.16 | 0.01656 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.33 | 1 | 25 | iovss | -0.005224 | -0.004447 | 0.004473 | 1.287e-05 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.33 | 1 | 25 | pad | -0.1036 | -0.07743 | 0.07819 | 0.004497 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.33 | 1 | 25 | vdd | 0.515 | 0.06758 | 0.06762 | 0.02084 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.33 | 1 | 25 | vss | -0.3648 | -0.1012 | 0.118 | 0.01538 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.33 | 3 | 25 | c2p | -0.02642 | -0.002976 | 0.003048 | 5.469e-05 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.33 | 3 | 25 | c2p_en | -0.1753 | -0.04101 | 0.04104 | 0.004551 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.33 | 3 | 25 | iovdd | 0.241 | 0.2403 | 0.2408 | 0.03383 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.33 | 3 | 25 | iovss | -0.002486 | -0.00274 | 0.002753 | 4.651e-06 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.33 | 3 | 25 | pad | -0.1817 | -0.1605 | 0.1619 | 0.01749 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.33 | 3 | 25 | vdd | 0.515 | 0.06758 | 0.06762 | 0.02084 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.33 | 3 | 25 | vss | -0.3649 | -0.1007 | 0.1176 | 0.01534 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.33 | 10 | 25 | c2p | -0.02642 | -0.002976 | 0.003048 | 5.469e-05 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.33 | 10 | 25 | c2p_en | -0.1753 | -0.04101 | 0.04104 | 0.004551 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.33 | 10 | 25 | iovdd | 0.3234 | 0.357 | 0.3575 | 0.07534 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.33 | 10 | 25 | iovss | -0.001224 | -0.001379 | 0.001379 | 1.26e-06 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.33 | 10 | 25 | pad | -0.2874 | -0.2789 | 0.2808 | 0.05497 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.33 | 10 | 25 | vdd | 0.515 | 0.06758 | 0.06763 | 0.02084 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.33 | 10 | 25 | vss | -0.3649 | -0.1004 | 0.1172 | 0.01531 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 2.5 | 1 | 25 | c2p | -0.009422 | -0.002975 | 0.002993 | 1.7e-05 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 2.5 | 1 | 25 | c2p_en | -0.04048 | -0.041 | 0.041 | 0.0007403 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 2.5 | 1 | 25 | iovdd | 0.1724 | 0.1604 | 0.1609 | 0.01644 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 2.5 | 1 | 25 | iovss | -0.005225 | -0.004449 | 0.004467 | 1.287e-05 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 2.5 | 1 | 25 | pad | -0.1037 | -0.07743 | 0.07801 | 0.004494 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 2.5 | 1 | 25 | vdd | 0.2521 | 0.1283 | 0.1283 | 0.01749 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 2.5 | 1 | 25 | vss | -0.2259 | -0.1629 | 0.1759 | 0.02016 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 2.5 | 3 | 25 | c2p | -0.009422 | -0.002975 | 0.002993 | 1.7e-05 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 2.5 | 3 | 25 | c2p_en | -0.04048 | -0.041 | 0.041 | 0.0007403 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 2.5 | 3 | 25 | iovdd | 0.2401 | 0.2413 | 0.2418 | 0.03368 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 2.5 | 3 | 25 | iovss | -0.002485 | -0.002742 | 0.002751 | 4.648e-06 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 2.5 | 3 | 25 | pad | -0.1814 | -0.1604 | 0.1616 | 0.01748 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 2.5 | 3 | 25 | vdd | 0.2521 | 0.1283 | 0.1283 | 0.01749 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 2.5 | 3 | 25 | vss | -0.2259 | -0.1624 | 0.1755 | 0.02012 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 2.5 | 10 | 25 | c2p | -0.009422 | -0.002975 | 0.002993 | 1.7e-05 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 2.5 | 10 | 25 | c2p_en | -0.04048 | -0.041 | 0.04101 | 0.0007403 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 2.5 | 10 | 25 | iovdd | 0.3228 | 0.358 | 0.3585 | 0.07517 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 2.5 | 10 | 25 | iovss | -0.001223 | -0.00138 | 0.00138 | 1.258e-06 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 2.5 | 10 | 25 | pad | -0.2872 | -0.2789 | 0.2805 | 0.05493 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 2.5 | 10 | 25 | vdd | 0.2521 | 0.1283 | 0.1283 | 0.01749 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 2.5 | 10 | 25 | vss | -0.2259 | -0.162 | 0.1751 | 0.02009 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02 | 1 | 25 | c2p | 0.09848 | 0.003596 | 0.004761 | 0.0003336 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02 | 1 | 25 | c2p_en | -1.266 | -0.03295 | 0.03295 | 0.03081 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02 | 1 | 25 | iovdd | 0.125 | 0.08431 | 0.08522 | 0.006998 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02 | 1 | 25 | iovss | 0.6173 | 0.2719 | 0.277 | 0.1227 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02 | 1 | 25 | pad | 0.2099 | 0.05062 | 0.05311 | 0.005557 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02 | 1 | 25 | vdd | 1.374 | 0.06432 | 0.06433 | 0.04286 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02 | 1 | 25 | vss | -0.8536 | -0.4418 | 0.4578 | 0.2447 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02 | 3 | 25 | c2p | 0.09848 | 0.003596 | 0.004761 | 0.0003336 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02 | 3 | 25 | c2p_en | -1.266 | -0.03295 | 0.03295 | 0.03081 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02 | 3 | 25 | iovdd | 0.1242 | 0.08211 | 0.08301 | 0.006807 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02 | 3 | 25 | iovss | 0.5319 | 0.2358 | 0.2399 | 0.09234 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02 | 3 | 25 | pad | 0.2491 | 0.08926 | 0.0916 | 0.01392 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02 | 3 | 25 | vdd | 1.374 | 0.06432 | 0.06433 | 0.04286 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02 | 3 | 25 | vss | -0.8536 | -0.4422 | 0.4581 | 0.2452 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02 | 10 | 25 | c2p | 0.09848 | 0.003596 | 0.004761 | 0.0003336 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02 | 10 | 25 | c2p_en | -1.266 | -0.03295 | 0.03295 | 0.03081 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02 | 10 | 25 | iovdd | 0.1232 | 0.08067 | 0.08157 | 0.006672 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02 | 10 | 25 | iovss | 0.4419 | 0.2012 | 0.2045 | 0.06634 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02 | 10 | 25 | pad | 0.2916 | 0.1255 | 0.1281 | 0.02692 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02 | 10 | 25 | vdd | 1.374 | 0.06432 | 0.06433 | 0.04286 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02 | 10 | 25 | vss | -0.8536 | -0.4424 | 0.4584 | 0.2455 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.33 | 1 | 25 | c2p | 0.07301 | 0.003532 | 0.003675 | 0.0001523 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.33 | 1 | 25 | c2p_en | -0.1165 | -0.03297 | 0.03297 | 0.002773 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.33 | 1 | 25 | iovdd | 0.125 | 0.08406 | 0.08456 | 0.006957 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.33 | 1 | 25 | iovss | 0.6173 | 0.2719 | 0.2769 | 0.1227 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.33 | 1 | 25 | pad | 0.2097 | 0.05061 | 0.05296 | 0.005556 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.33 | 1 | 25 | vdd | 0.8105 | 0.06501 | 0.06502 | 0.02411 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.33 | 1 | 25 | vss | -0.7516 | -0.4421 | 0.4519 | 0.2346 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.33 | 3 | 25 | c2p | 0.07301 | 0.003532 | 0.003675 | 0.0001523 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.33 | 3 | 25 | c2p_en | -0.1165 | -0.03297 | 0.03297 | 0.002773 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.33 | 3 | 25 | iovdd | 0.1242 | 0.08184 | 0.08234 | 0.006767 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.33 | 3 | 25 | iovss | 0.5319 | 0.2358 | 0.2398 | 0.09234 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.33 | 3 | 25 | pad | 0.249 | 0.08927 | 0.09144 | 0.01392 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.33 | 3 | 25 | vdd | 0.8105 | 0.06501 | 0.06502 | 0.02411 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.33 | 3 | 25 | vss | -0.7522 | -0.4425 | 0.4522 | 0.2351 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.33 | 10 | 25 | c2p | 0.07301 | 0.003532 | 0.003675 | 0.0001523 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.33 | 10 | 25 | c2p_en | -0.1165 | -0.03297 | 0.03297 | 0.002773 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.33 | 10 | 25 | iovdd | 0.1232 | 0.08041 | 0.08092 | 0.006632 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.33 | 10 | 25 | iovss | 0.4419 | 0.2012 | 0.2044 | 0.06634 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.33 | 10 | 25 | pad | 0.2916 | 0.1255 | 0.128 | 0.02691 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.33 | 10 | 25 | vdd | 0.8105 | 0.06501 | 0.06502 | 0.02411 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.33 | 10 | 25 | vss | -0.7528 | -0.4427 | 0.4525 | 0.2354 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 2.5 | 1 | 25 | c2p | 0.02682 | 0.003531 | 0.003564 | 5.418e-05 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 2.5 | 1 | 25 | c2p_en | -0.03078 | -0.03297 | 0.03297 | 0.0004058 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 2.5 | 1 | 25 | iovdd | 0.125 | 0.08345 | 0.08385 | 0.006888 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 2.5 | 1 | 25 | iovss | 0.6173 | 0.2719 | 0.2767 | 0.1227 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 2.5 | 1 | 25 | pad | 0.21 | 0.05061 | 0.05285 | 0.005556 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 2.5 | 1 | 25 | vdd | 0.5208 | 0.09579 | 0.09579 | 0.01499 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 2.5 | 1 | 25 | vss | -0.7501 | -0.4723 | 0.4797 | 0.2305 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 2.5 | 3 | 25 | c2p | 0.02682 | 0.003531 | 0.003564 | 5.418e-05 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 2.5 | 3 | 25 | c2p_en | -0.03078 | -0.03297 | 0.03297 | 0.0004058 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 2.5 | 3 | 25 | iovdd | 0.1242 | 0.08125 | 0.08164 | 0.006697 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 2.5 | 3 | 25 | iovss | 0.5319 | 0.2358 | 0.2397 | 0.09233 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 2.5 | 3 | 25 | pad | 0.2491 | 0.08925 | 0.09132 | 0.01392 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 2.5 | 3 | 25 | vdd | 0.5208 | 0.09579 | 0.09579 | 0.01499 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 2.5 | 3 | 25 | vss | -0.7507 | -0.4727 | 0.4801 | 0.2309 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 2.5 | 10 | 25 | c2p | 0.02682 | 0.003531 | 0.003564 | 5.418e-05 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 2.5 | 10 | 25 | c2p_en | -0.03078 | -0.03297 | 0.03297 | 0.0004058 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 2.5 | 10 | 25 | iovdd | 0.1232 | 0.07981 | 0.0802 | 0.006562 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 2.5 | 10 | 25 | iovss | 0.4419 | 0.2012 | 0.2043 | 0.06633 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 2.5 | 10 | 25 | pad | 0.2916 | 0.1255 | 0.1279 | 0.02691 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 2.5 | 10 | 25 | vdd | 0.5208 | 0.09579 | 0.09579 | 0.01499 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 2.5 | 10 | 25 | vss | -0.7513 | -0.4729 | 0.4803 | 0.2312 | 0 |
| sg13g2_IOPadInOut30mA.01c2p.c2p_en1 | 0.02 | 1 | 25 | c2p | 1.591 | 0.03967 | 0.03967 | 0.04269 | 7.69e-22 |
| sg13g2_IOPadInOut30mA.01c2p.c2p_en1 | 0.02 | 1 | 25 | c2p_en | 0.4591 | 0.009088 | 0.01053 | 0.002016 | 1.93e-21 |
| sg13g2_IOPadInOut30mA.01c2p.c2p_en1 | 0.02 | 1 | 25 | iovdd | 7.843 | 5.045 | 5.045 | 22.17 | 4.65e-05 |
| sg13g2_IOPadInOut30mA.01c2p.c2p_en1 | 0.02 | 1 | 25 | iovss | 0.901 | 0.1411 | 0.5841 | 0.3036 | -2.31e-06 |
| sg13g2_IOPadInOut30mA.01c2p.c2p_en1 | 0.02 | 1 | 25 | pad | -6.163 | -2.528 | 2.556 | 11.08 | -3.11e-05 |
| sg13g2_IOPadInOut30mA.01c2p.c2p_en1 | 0.02 | 1 | 25 | vdd | 1.032 | 0.03376 | 0.0841 | 0.03963 | -3.81e-07 |
| sg13g2_IOPadInOut30mA.01c2p.c2p_en1 | 0.02 | 1 | 25 | vss | -2.243 | -2.739 | 2.739 | 3.172 | -1.27e-05 |
| sg13g2_IOPadInOut30mA.01c2p.c2p_en1 | 0.02 | 3 | 25 | c2p | 1.591 | 0.03967 | 0.03967 | 0.04269 | 9.3e-22 |
| sg13g2_IOPadInOut30mA.01c2p.c2p_en1 | 0.02 | 3 | 25 | c2p_en | 0.4591 | 0.009088 | 0.01053 | 0.002016 | 2.34e-21 |
| sg13g2_IOPadInOut30mA.01c2p.c2p_en1 | 0.02 | 3 | 25 | iovdd | 14.1 | 11.59 | 11.59 | 106.9 | 0.000155 |
| sg13g2_IOPadInOut30mA.01c2p.c2p_en1 | 0.02 | 3 | 25 | iovss | 0.8276 | 0.1973 | 0.5865 | 0.2643 | -2.79e-06 |
| sg13g2_IOPadInOut30mA.01c2p.c2p_en1 | 0.02 | 3 | 25 | pad | -12.88 | -9.128 | 9.217 | 82.98 | -0.000136 |
| sg13g2_IOPadInOut30mA.01c2p.c2p_en1 | 0.02 | 3 | 25 | vdd | 1.032 | 0.03371 | 0.08721 | 0.03937 | -4.61e-07 |
| sg13g2_IOPadInOut30mA.01c2p.c2p_en1 | 0.02 | 3 | 25 | vss | -2.243 | -2.739 | 2.739 | 3.066 | -1.53e-05 |
| sg13g2_IOPadInOut30mA.01c2p.c2p_en1 | 0.02 | 10 | 25 | c2p | 1.591 | 0.03965 | 0.03965 | 0.04269 | 1.95e-18 |
| sg13g2_IOPadInOut30mA.01c2p.c2p_en1 | 0.02 | 10 | 25 | c2p_en | 0.4591 | 0.009087 | 0.01053 | 0.002016 | 4.89e-18 |
| sg13g2_IOPadInOut30mA.01c2p.c2p_en1 | 0.02 | 10 | 25 | iovdd | 22.27 | 34.62 | 34.62 | 544.1 | 1.04 |
| sg13g2_IOPadInOut30mA.01c2p.c2p_en1 | 0.02 | 10 | 25 | iovss | 0.6727 | 0.1844 | 0.6055 | 0.2079 | -0.00584 |
| sg13g2_IOPadInOut30mA.01c2p.c2p_en1 | 0.02 | 10 | 25 | pad | -21.65 | -32.23 | 32.43 | 500.4 | -1 |
| sg13g2_IOPadInOut30mA.01c2p.c2p_en1 | 0.02 | 10 | 25 | vdd | 1.032 | 0.03414 | 0.0902 | 0.039 | -0.000964 |
| sg13g2_IOPadInOut30mA.01c2p.c2p_en1 | 0.02 | 10 | 25 | vss | -2.243 | -2.656 | 2.656 | 2.85 | -0.032 |
| sg13g2_IOPadInOut30mA.01c2p.c2p_en1 | 0.33 | 1 | 25 | c2p | 0.1611 | 0.04003 | 0.04003 | 0.004232 | 6.18e-22 |
| sg13g2_IOPadInOut30mA.01c2p.c2p_en1 | 0.33 | 1 | 25 | c2p_en | 0.09554 | 0.009501 | 0.0101 | 0.0005892 | 1.55e-21 |
| sg13g2_IOPadInOut30mA.01c2p.c2p_en1 | 0.33 | 1 | 25 | iovdd | 7.858 | 5.053 | 5.053 | 22.26 | 3.73e-05 |
| sg13g2_IOPadInOut30mA.01c2p.c2p_en1 | 0.33 | 1 | 25 | iovss | 0.897 | 0.1317 | 0.5836 | 0.303 | -1.85e-06 |
| sg13g2_IOPadInOut30mA.01c2p.c2p_en1 | 0.33 | 1 | 25 | pad | -6.175 | -2.528 | 2.556 | 11.11 | -2.5e-05 |
| sg13g2_IOPadInOut30mA.01c2p.c2p_en1 | 0.33 | 1 | 25 | vdd | 0.8184 | 0.0328 | 0.08022 | 0.0238 | -3.06e-07 |
| sg13g2_IOPadInOut30mA.01c2p.c2p_en1 | 0.33 | 1 | 25 | vss | -1.799 | -2.738 | 2.738 | 3.127 | -1.02e-05 |
| sg13g2_IOPadInOut30mA.01c2p.c2p_en1 | 0.33 | 3 | 25 | c2p | 0.1611 | 0.04003 | 0.04003 | 0.004232 | 7.47e-22 |
| sg13g2_IOPadInOut30mA.01c2p.c2p_en1 | 0.33 | 3 | 25 | c2p_en | 0.09554 | 0.009501 | 0.0101 | 0.0005892 | 1.88e-21 |
| sg13g2_IOPadInOut30mA.01c2p.c2p_en1 | 0.33 | 3 | 25 | iovdd | 14.11 | 11.59 | 11.59 | 107 | 0.000124 |
| sg13g2_IOPadInOut30mA.01c2p.c2p_en1 | 0.33 | 3 | 25 | iovss | 0.8248 | 0.1918 | 0.5816 | 0.2608 | -2.24e-06 |
| sg13g2_IOPadInOut30mA.01c2p.c2p_en1 | 0.33 | 3 | 25 | pad | -12.88 | -9.128 | 9.216 | 83.02 | -0.000109 |
| sg13g2_IOPadInOut30mA.01c2p.c2p_en1 | 0.33 | 3 | 25 | vdd | 0.8184 | 0.03275 | 0.08333 | 0.02354 | -3.7e-07 |
| sg13g2_IOPadInOut30mA.01c2p.c2p_en1 | 0.33 | 3 | 25 | vss | -1.796 | -2.738 | 2.738 | 3.021 | -1.23e-05 |
| sg13g2_IOPadInOut30mA.01c2p.c2p_en1 | 0.33 | 10 | 25 | c2p | 0.1611 | 0.04001 | 0.04001 | 0.004232 | 1.95e-18 |
| sg13g2_IOPadInOut30mA.01c2p.c2p_en1 | 0.33 | 10 | 25 | c2p_en | 0.09554 | 0.009501 | 0.0101 | 0.0005892 | 4.91e-18 |
| sg13g2_IOPadInOut30mA.01c2p.c2p_en1 | 0.33 | 10 | 25 | iovdd | 22.27 | 34.62 | 34.62 | 544.1 | 1.05 |
| sg13g2_IOPadInOut30mA.01c2p.c2p_en1 | 0.33 | 10 | 25 | iovss | 0.671 | 0.1823 | 0.6027 | 0.2059 | -0.00586 |
| sg13g2_IOPadInOut30mA.01c2p.c2p_en1 | 0.33 | 10 | 25 | pad | -21.65 | -32.23 | 32.42 | 500.4 | -1.01 |
| sg13g2_IOPadInOut30mA.01c2p.c2p_en1 | 0.33 | 10 | 25 | vdd | 0.8184 | 0.03318 | 0.08633 | 0.02317 | -0.000967 |
| sg13g2_IOPadInOut30mA.01c2p.c2p_en1 | 0.33 | 10 | 25 | vss | -1.795 | -2.655 | 2.655 | 2.804 | -0.0321 |
| sg13g2_IOPadInOut30mA.01c2p.c2p_en1 | 2.5 | 1 | 25 | c2p | 0.0431 | 0.04002 | 0.04002 | 0.0006437 | 6.16e-22 |
| sg13g2_IOPadInOut30mA.01c2p.c2p_en1 | 2.5 | 1 | 25 | c2p_en | 0.03838 | 0.009503 | 0.009923 | 0.0001765 | 1.55e-21 |
| sg13g2_IOPadInOut30mA.01c2p.c2p_en1 | 2.5 | 1 | 25 | iovdd | 7.834 | 5.037 | 5.037 | 22.11 | 3.72e-05 |
| sg13g2_IOPadInOut30mA.01c2p.c2p_en1 | 2.5 | 1 | 25 | iovss | 0.9032 | 0.1465 | 0.5836 | 0.304 | -1.85e-06 |
| sg13g2_IOPadInOut30mA.01c2p.c2p_en1 | 2.5 | 1 | 25 | pad | -6.156 | -2.528 | 2.556 | 11.07 | -2.49e-05 |
| sg13g2_IOPadInOut30mA.01c2p.c2p_en1 | 2.5 | 1 | 25 | vdd | 0.381 | 0.08368 | 0.1299 | 0.02007 | -3.05e-07 |
| sg13g2_IOPadInOut30mA.01c2p.c2p_en1 | 2.5 | 1 | 25 | vss | -1.804 | -2.787 | 2.787 | 3.126 | -1.01e-05 |
| sg13g2_IOPadInOut30mA.01c2p.c2p_en1 | 2.5 | 3 | 25 | c2p | 0.0431 | 0.04002 | 0.04002 | 0.0006437 | 7.45e-22 |
| sg13g2_IOPadInOut30mA.01c2p.c2p_en1 | 2.5 | 3 | 25 | c2p_en | 0.03838 | 0.009503 | 0.009923 | 0.0001765 | 1.87e-21 |
| sg13g2_IOPadInOut30mA.01c2p.c2p_en1 | 2.5 | 3 | 25 | iovdd | 14.1 | 11.58 | 11.58 | 106.9 | 0.000124 |
| sg13g2_IOPadInOut30mA.01c2p.c2p_en1 | 2.5 | 3 | 25 | iovss | 0.8291 | 0.2005 | 0.589 | 0.2664 | -2.23e-06 |
| sg13g2_IOPadInOut30mA.01c2p.c2p_en1 | 2.5 | 3 | 25 | pad | -12.88 | -9.128 | 9.217 | 82.95 | -0.000109 |
| sg13g2_IOPadInOut30mA.01c2p.c2p_en1 | 2.5 | 3 | 25 | vdd | 0.381 | 0.08363 | 0.133 | 0.0198 | -3.69e-07 |
| sg13g2_IOPadInOut30mA.01c2p.c2p_en1 | 2.5 | 3 | 25 | vss | -1.802 | -2.787 | 2.787 | 3.02 | -1.23e-05 |
| sg13g2_IOPadInOut30mA.01c2p.c2p_en1 | 2.5 | 10 | 25 | c2p | 0.0431 | 0.04 | 0.04 | 0.0006437 | 1.95e-18 |
| sg13g2_IOPadInOut30mA.01c2p.c2p_en1 | 2.5 | 10 | 25 | c2p_en | 0.03838 | 0.009502 | 0.009922 | 0.0001765 | 4.89e-18 |
| sg13g2_IOPadInOut30mA.01c2p.c2p_en1 | 2.5 | 10 | 25 | iovdd | 22.27 | 34.61 | 34.62 | 544 | 1.04 |
| sg13g2_IOPadInOut30mA.01c2p.c2p_en1 | 2.5 | 10 | 25 | iovss | 0.6737 | 0.1856 | 0.6067 | 0.2091 | -0.00584 |
| sg13g2_IOPadInOut30mA.01c2p.c2p_en1 | 2.5 | 10 | 25 | pad | -21.64 | -32.23 | 32.43 | 500.4 | -1 |
| sg13g2_IOPadInOut30mA.01c2p.c2p_en1 | 2.5 | 10 | 25 | vdd | 0.381 | 0.08405 | 0.136 | 0.01942 | -0.000964 |
| sg13g2_IOPadInOut30mA.01c2p.c2p_en1 | 2.5 | 10 | 25 | vss | -1.801 | -2.704 | 2.704 | 2.804 | -0.032 |
| sg13g2_IOPadInOut30mA.10c2p.c2p_en1 | 0.02 | 1 | 25 | c2p | -1.388 | -0.03988 | 0.03988 | 0.03785 | -3.04e-21 |
| sg13g2_IOPadInOut30mA.10c2p.c2p_en1 | 0.02 | 1 | 25 | c2p_en | -0.2941 | -0.008918 | 0.01017 | 0.001517 | -6.72e-22 |
| sg13g2_IOPadInOut30mA.10c2p.c2p_en1 | 0.02 | 1 | 25 | iovdd | 17.69 | 16.93 | 16.93 | 209.1 | 3.06e-05 |
| sg13g2_IOPadInOut30mA.10c2p.c2p_en1 | 0.02 | 1 | 25 | iovss | -21.24 | -19.35 | 19.35 | 283.4 | -0.00014 |
| sg13g2_IOPadInOut30mA.10c2p.c2p_en1 | 0.02 | 1 | 25 | pad | 3.875 | 2.53 | 2.554 | 5.903 | 0.000108 |
| sg13g2_IOPadInOut30mA.10c2p.c2p_en1 | 0.02 | 1 | 25 | vdd | 1.636 | 0.1407 | 0.1407 | 0.06503 | 1.53e-06 |
| sg13g2_IOPadInOut30mA.10c2p.c2p_en1 | 0.02 | 1 | 25 | vss | 0.7198 | -0.2049 | 0.2514 | 0.06915 | 3.36e-07 |
| sg13g2_IOPadInOut30mA.10c2p.c2p_en1 | 0.02 | 3 | 25 | c2p | -1.388 | -0.03988 | 0.03988 | 0.03785 | -3.03e-21 |
| sg13g2_IOPadInOut30mA.10c2p.c2p_en1 | 0.02 | 3 | 25 | c2p_en | -0.2942 | -0.00892 | 0.01017 | 0.001517 | -6.71e-22 |
| sg13g2_IOPadInOut30mA.10c2p.c2p_en1 | 0.02 | 3 | 25 | iovdd | 15.12 | 14.96 | 14.96 | 158.6 | 3.06e-05 |
| sg13g2_IOPadInOut30mA.10c2p.c2p_en1 | 0.02 | 3 | 25 | iovss | -23.61 | -23.97 | 23.98 | 416.8 | -0.000421 |
| sg13g2_IOPadInOut30mA.10c2p.c2p_en1 | 0.02 | 3 | 25 | pad | 10.22 | 9.13 | 9.197 | 63.04 | 0.000388 |
| sg13g2_IOPadInOut30mA.10c2p.c2p_en1 | 0.02 | 3 | 25 | vdd | 1.636 | 0.14 | 0.14 | 0.06494 | 1.53e-06 |
| sg13g2_IOPadInOut30mA.10c2p.c2p_en1 | 0.02 | 3 | 25 | vss | 0.7198 | -0.2042 | 0.2497 | 0.06903 | 3.36e-07 |
| sg13g2_IOPadInOut30mA.10c2p.c2p_en1 | 0.02 | 10 | 25 | c2p | -1.388 | -0.03986 | 0.03986 | 0.03785 | -3.42e-18 |
| sg13g2_IOPadInOut30mA.10c2p.c2p_en1 | 0.02 | 10 | 25 | c2p_en | -0.2942 | -0.0089 | 0.01015 | 0.001517 | -7.56e-19 |
| sg13g2_IOPadInOut30mA.10c2p.c2p_en1 | 0.02 | 10 | 25 | iovdd | 10.8 | 11.14 | 11.14 | 82.45 | 0.0345 |
| sg13g2_IOPadInOut30mA.10c2p.c2p_en1 | 0.02 | 10 | 25 | iovss | -26.65 | -43.26 | 43.26 | 901.6 | -1.58 |
| sg13g2_IOPadInOut30mA.10c2p.c2p_en1 | 0.02 | 10 | 25 | pad | 20.77 | 32.23 | 32.35 | 490.6 | 1.54 |
| sg13g2_IOPadInOut30mA.10c2p.c2p_en1 | 0.02 | 10 | 25 | vdd | 1.636 | 0.117 | 0.117 | 0.06363 | 0.00173 |
| sg13g2_IOPadInOut30mA.10c2p.c2p_en1 | 0.02 | 10 | 25 | vss | 0.7198 | -0.1808 | 0.2245 | 0.06756 | 0.000378 |
| sg13g2_IOPadInOut30mA.10c2p.c2p_en1 | 0.33 | 1 | 25 | c2p | -0.1343 | -0.03998 | 0.03998 | 0.003917 | -2.44e-21 |
| sg13g2_IOPadInOut30mA.10c2p.c2p_en1 | 0.33 | 1 | 25 | c2p_en | -0.07779 | -0.009079 | 0.009167 | 0.0004479 | -5.39e-22 |
| sg13g2_IOPadInOut30mA.10c2p.c2p_en1 | 0.33 | 1 | 25 | iovdd | 17.89 | 17.28 | 17.28 | 216.2 | 2.46e-05 |
| sg13g2_IOPadInOut30mA.10c2p.c2p_en1 | 0.33 | 1 | 25 | iovss | -21.38 | -19.7 | 19.7 | 291 | -0.000113 |
| sg13g2_IOPadInOut30mA.10c2p.c2p_en1 | 0.33 | 1 | 25 | pad | 3.807 | 2.53 | 2.553 | 5.803 | 8.64e-05 |
| sg13g2_IOPadInOut30mA.10c2p.c2p_en1 | 0.33 | 1 | 25 | vdd | 0.6886 | 0.1408 | 0.1408 | 0.03685 | 1.23e-06 |
| sg13g2_IOPadInOut30mA.10c2p.c2p_en1 | 0.33 | 1 | 25 | vss | -0.5881 | -0.2046 | 0.2447 | 0.05416 | 2.7e-07 |
| sg13g2_IOPadInOut30mA.10c2p.c2p_en1 | 0.33 | 3 | 25 | c2p | -0.1343 | -0.03998 | 0.03998 | 0.003917 | -3.11e-21 |
| sg13g2_IOPadInOut30mA.10c2p.c2p_en1 | 0.33 | 3 | 25 | c2p_en | -0.07779 | -0.009079 | 0.009167 | 0.0004479 | -6.88e-22 |
| sg13g2_IOPadInOut30mA.10c2p.c2p_en1 | 0.33 | 3 | 25 | iovdd | 15.33 | 15.28 | 15.28 | 164.5 | 3.14e-05 |
| sg13g2_IOPadInOut30mA.10c2p.c2p_en1 | 0.33 | 3 | 25 | iovss | -23.69 | -24.3 | 24.3 | 424.3 | -0.000431 |
| sg13g2_IOPadInOut30mA.10c2p.c2p_en1 | 0.33 | 3 | 25 | pad | 10.1 | 9.13 | 9.193 | 62.29 | 0.000398 |
| sg13g2_IOPadInOut30mA.10c2p.c2p_en1 | 0.33 | 3 | 25 | vdd | 0.6886 | 0.1401 | 0.1401 | 0.03676 | 1.57e-06 |
| sg13g2_IOPadInOut30mA.10c2p.c2p_en1 | 0.33 | 3 | 25 | vss | -0.5882 | -0.2038 | 0.243 | 0.05405 | 3.44e-07 |
| sg13g2_IOPadInOut30mA.10c2p.c2p_en1 | 0.33 | 10 | 25 | c2p | -0.1343 | -0.03996 | 0.03996 | 0.003917 | -3.38e-18 |
| sg13g2_IOPadInOut30mA.10c2p.c2p_en1 | 0.33 | 10 | 25 | c2p_en | -0.07779 | -0.009059 | 0.009147 | 0.0004479 | -7.48e-19 |
| sg13g2_IOPadInOut30mA.10c2p.c2p_en1 | 0.33 | 10 | 25 | iovdd | 10.97 | 11.4 | 11.4 | 85.85 | 0.0341 |
| sg13g2_IOPadInOut30mA.10c2p.c2p_en1 | 0.33 | 10 | 25 | iovss | -26.68 | -43.52 | 43.52 | 908.5 | -1.56 |
| sg13g2_IOPadInOut30mA.10c2p.c2p_en1 | 0.33 | 10 | 25 | pad | 20.67 | 32.23 | 32.35 | 487.9 | 1.53 |
| sg13g2_IOPadInOut30mA.10c2p.c2p_en1 | 0.33 | 10 | 25 | vdd | 0.6886 | 0.1171 | 0.1171 | 0.03549 | 0.00171 |
| sg13g2_IOPadInOut30mA.10c2p.c2p_en1 | 0.33 | 10 | 25 | vss | -0.5882 | -0.1804 | 0.2178 | 0.05258 | 0.000374 |
| sg13g2_IOPadInOut30mA.10c2p.c2p_en1 | 2.5 | 1 | 25 | c2p | -0.03598 | -0.03996 | 0.03996 | 0.0006172 | -1.26e-21 |
| sg13g2_IOPadInOut30mA.10c2p.c2p_en1 | 2.5 | 1 | 25 | c2p_en | -0.02335 | -0.009064 | 0.009074 | 0.0001388 | -2.78e-22 |
| sg13g2_IOPadInOut30mA.10c2p.c2p_en1 | 2.5 | 1 | 25 | iovdd | 17.73 | 17.01 | 17.01 | 210.7 | 1.27e-05 |
| sg13g2_IOPadInOut30mA.10c2p.c2p_en1 | 2.5 | 1 | 25 | iovss | -21.27 | -19.43 | 19.43 | 285.1 | -5.81e-05 |
| sg13g2_IOPadInOut30mA.10c2p.c2p_en1 | 2.5 | 1 | 25 | pad | 3.86 | 2.53 | 2.554 | 5.88 | 4.46e-05 |
| sg13g2_IOPadInOut30mA.10c2p.c2p_en1 | 2.5 | 1 | 25 | vdd | 0.3264 | 0.1925 | 0.1925 | 0.02522 | 6.35e-07 |
| sg13g2_IOPadInOut30mA.10c2p.c2p_en1 | 2.5 | 1 | 25 | vss | -0.3196 | -0.2586 | 0.2959 | 0.05368 | 1.39e-07 |
| sg13g2_IOPadInOut30mA.10c2p.c2p_en1 | 2.5 | 3 | 25 | c2p | -0.03598 | -0.03996 | 0.03996 | 0.0006172 | -1.59e-21 |
| sg13g2_IOPadInOut30mA.10c2p.c2p_en1 | 2.5 | 3 | 25 | c2p_en | -0.02335 | -0.009065 | 0.009075 | 0.0001388 | -3.52e-22 |
| sg13g2_IOPadInOut30mA.10c2p.c2p_en1 | 2.5 | 3 | 25 | iovdd | 15.17 | 15.03 | 15.03 | 159.9 | 1.61e-05 |
| sg13g2_IOPadInOut30mA.10c2p.c2p_en1 | 2.5 | 3 | 25 | iovss | -23.63 | -24.05 | 24.05 | 418.5 | -0.000221 |
| sg13g2_IOPadInOut30mA.10c2p.c2p_en1 | 2.5 | 3 | 25 | pad | 10.2 | 9.13 | 9.195 | 62.87 | 0.000204 |
| sg13g2_IOPadInOut30mA.10c2p.c2p_en1 | 2.5 | 3 | 25 | vdd | 0.3264 | 0.1918 | 0.1918 | 0.0251 | 8.03e-07 |
| sg13g2_IOPadInOut30mA.10c2p.c2p_en1 | 2.5 | 3 | 25 | vss | -0.3197 | -0.2578 | 0.2938 | 0.05355 | 1.76e-07 |
| sg13g2_IOPadInOut30mA.10c2p.c2p_en1 | 2.5 | 10 | 25 | c2p | -0.03598 | -0.03993 | 0.03993 | 0.0006172 | -3.45e-18 |
| sg13g2_IOPadInOut30mA.10c2p.c2p_en1 | 2.5 | 10 | 25 | c2p_en | -0.02335 | -0.009032 | 0.009042 | 0.0001388 | -7.62e-19 |
| sg13g2_IOPadInOut30mA.10c2p.c2p_en1 | 2.5 | 10 | 25 | iovdd | 10.84 | 11.2 | 11.2 | 83.21 | 0.0348 |
| sg13g2_IOPadInOut30mA.10c2p.c2p_en1 | 2.5 | 10 | 25 | iovss | -26.65 | -43.32 | 43.32 | 903.1 | -1.59 |
| sg13g2_IOPadInOut30mA.10c2p.c2p_en1 | 2.5 | 10 | 25 | pad | 20.75 | 32.23 | 32.35 | 490 | 1.56 |
| sg13g2_IOPadInOut30mA.10c2p.c2p_en1 | 2.5 | 10 | 25 | vdd | 0.3264 | 0.1687 | 0.1687 | 0.02377 | 0.00174 |
| sg13g2_IOPadInOut30mA.10c2p.c2p_en1 | 2.5 | 10 | 25 | vss | -0.3197 | -0.2342 | 0.2677 | 0.05208 | 0.000381 |
| sg13g2_IOPadInOut30mA.01c2p_en.c2p1 | 0.02 | 1 | 25 | c2p | 0.1634 | 0.003806 | 0.004811 | 0.0003636 | 6.19e-22 |
| sg13g2_IOPadInOut30mA.01c2p_en.c2p1 | 0.02 | 1 | 25 | c2p_en | 1.516 | 0.04077 | 0.04079 | 0.04065 | 1.56e-21 |
| sg13g2_IOPadInOut30mA.01c2p_en.c2p1 | 0.02 | 1 | 25 | iovdd | 7.473 | 4.721 | 4.722 | 19.62 | 3.74e-05 |
| sg13g2_IOPadInOut30mA.01c2p_en.c2p1 | 0.02 | 1 | 25 | iovss | -0.457 | -0.2252 | 0.2301 | 0.06963 | -1.86e-06 |
| sg13g2_IOPadInOut30mA.01c2p_en.c2p1 | 0.02 | 1 | 25 | pad | -5.851 | -2.528 | 2.585 | 10.27 | -2.51e-05 |
| sg13g2_IOPadInOut30mA.01c2p_en.c2p1 | 0.02 | 1 | 25 | vdd | -0.6083 | 0.0126 | 0.06447 | 0.01702 | -3.07e-07 |
| sg13g2_IOPadInOut30mA.01c2p_en.c2p1 | 0.02 | 1 | 25 | vss | -1.806 | -2.024 | 2.024 | 1.611 | -1.02e-05 |
| sg13g2_IOPadInOut30mA.01c2p_en.c2p1 | 0.02 | 3 | 25 | c2p | 0.1634 | 0.003807 | 0.004812 | 0.0003636 | 7.47e-22 |
| sg13g2_IOPadInOut30mA.01c2p_en.c2p1 | 0.02 | 3 | 25 | c2p_en | 1.516 | 0.04077 | 0.04079 | 0.04065 | 1.88e-21 |
| sg13g2_IOPadInOut30mA.01c2p_en.c2p1 | 0.02 | 3 | 25 | iovdd | 13.93 | 11.32 | 11.32 | 103.5 | 0.000124 |
| sg13g2_IOPadInOut30mA.01c2p_en.c2p1 | 0.02 | 3 | 25 | iovss | -0.2928 | -0.2252 | 0.2268 | 0.04624 | -2.24e-06 |
| sg13g2_IOPadInOut30mA.01c2p_en.c2p1 | 0.02 | 3 | 25 | pad | -12.71 | -9.128 | 9.195 | 80.98 | -0.000109 |
| sg13g2_IOPadInOut30mA.01c2p_en.c2p1 | 0.02 | 3 | 25 | vdd | -0.6083 | 0.01256 | 0.06671 | 0.01676 | -3.7e-07 |
| sg13g2_IOPadInOut30mA.01c2p_en.c2p1 | 0.02 | 3 | 25 | vss | -1.806 | -2.024 | 2.024 | 1.529 | -1.23e-05 |
| sg13g2_IOPadInOut30mA.01c2p_en.c2p1 | 0.02 | 10 | 25 | c2p | 0.1634 | 0.003786 | 0.004791 | 0.0003636 | 1.93e-18 |
| sg13g2_IOPadInOut30mA.01c2p_en.c2p1 | 0.02 | 10 | 25 | c2p_en | 1.516 | 0.04077 | 0.04079 | 0.04065 | 4.86e-18 |
| sg13g2_IOPadInOut30mA.01c2p_en.c2p1 | 0.02 | 10 | 25 | iovdd | 22.2 | 34.34 | 34.34 | 538.7 | 1.04 |
| sg13g2_IOPadInOut30mA.01c2p_en.c2p1 | 0.02 | 10 | 25 | iovss | -0.1512 | -0.2237 | 0.2242 | 0.02437 | -0.0058 |
| sg13g2_IOPadInOut30mA.01c2p_en.c2p1 | 0.02 | 10 | 25 | pad | -21.58 | -32.23 | 32.3 | 496.1 | -0.998 |
| sg13g2_IOPadInOut30mA.01c2p_en.c2p1 | 0.02 | 10 | 25 | vdd | -0.6083 | 0.01301 | 0.06954 | 0.0164 | -0.000957 |
| sg13g2_IOPadInOut30mA.01c2p_en.c2p1 | 0.02 | 10 | 25 | vss | -1.806 | -1.942 | 1.942 | 1.319 | -0.0318 |
| sg13g2_IOPadInOut30mA.01c2p_en.c2p1 | 0.33 | 1 | 25 | c2p | 0.04141 | 0.003832 | 0.003898 | 8.928e-05 | 4.65e-22 |
| sg13g2_IOPadInOut30mA.01c2p_en.c2p1 | 0.33 | 1 | 25 | c2p_en | 0.2143 | 0.041 | 0.041 | 0.004726 | 1.17e-21 |
| sg13g2_IOPadInOut30mA.01c2p_en.c2p1 | 0.33 | 1 | 25 | iovdd | 7.474 | 4.721 | 4.721 | 19.62 | 2.81e-05 |
| sg13g2_IOPadInOut30mA.01c2p_en.c2p1 | 0.33 | 1 | 25 | iovss | -0.457 | -0.2252 | 0.23 | 0.06963 | -1.4e-06 |
| sg13g2_IOPadInOut30mA.01c2p_en.c2p1 | 0.33 | 1 | 25 | pad | -5.852 | -2.528 | 2.585 | 10.27 | -1.88e-05 |
| sg13g2_IOPadInOut30mA.01c2p_en.c2p1 | 0.33 | 1 | 25 | vdd | 0.3858 | 0.01398 | 0.06285 | 0.008153 | -2.3e-07 |
| sg13g2_IOPadInOut30mA.01c2p_en.c2p1 | 0.33 | 1 | 25 | vss | -1.355 | -2.025 | 2.025 | 1.578 | -7.65e-06 |
| sg13g2_IOPadInOut30mA.01c2p_en.c2p1 | 0.33 | 3 | 25 | c2p | 0.04141 | 0.003834 | 0.0039 | 8.928e-05 | 4.65e-22 |
| sg13g2_IOPadInOut30mA.01c2p_en.c2p1 | 0.33 | 3 | 25 | c2p_en | 0.2143 | 0.041 | 0.041 | 0.004726 | 1.17e-21 |
| sg13g2_IOPadInOut30mA.01c2p_en.c2p1 | 0.33 | 3 | 25 | iovdd | 13.93 | 11.32 | 11.32 | 103.5 | 7.73e-05 |
| sg13g2_IOPadInOut30mA.01c2p_en.c2p1 | 0.33 | 3 | 25 | iovss | -0.2928 | -0.2252 | 0.2268 | 0.04624 | -1.4e-06 |
| sg13g2_IOPadInOut30mA.01c2p_en.c2p1 | 0.33 | 3 | 25 | pad | -12.71 | -9.128 | 9.195 | 80.98 | -6.8e-05 |
| sg13g2_IOPadInOut30mA.01c2p_en.c2p1 | 0.33 | 3 | 25 | vdd | 0.3858 | 0.01394 | 0.06508 | 0.007898 | -2.3e-07 |
| sg13g2_IOPadInOut30mA.01c2p_en.c2p1 | 0.33 | 3 | 25 | vss | -1.136 | -2.025 | 2.025 | 1.496 | -7.65e-06 |
| sg13g2_IOPadInOut30mA.01c2p_en.c2p1 | 0.33 | 10 | 25 | c2p | 0.04142 | 0.003811 | 0.003877 | 8.928e-05 | 1.94e-18 |
| sg13g2_IOPadInOut30mA.01c2p_en.c2p1 | 0.33 | 10 | 25 | c2p_en | 0.2143 | 0.041 | 0.041 | 0.004726 | 4.88e-18 |
| sg13g2_IOPadInOut30mA.01c2p_en.c2p1 | 0.33 | 10 | 25 | iovdd | 22.2 | 34.34 | 34.34 | 538.7 | 1.04 |
| sg13g2_IOPadInOut30mA.01c2p_en.c2p1 | 0.33 | 10 | 25 | iovss | -0.1512 | -0.2237 | 0.2242 | 0.02437 | -0.00583 |
| sg13g2_IOPadInOut30mA.01c2p_en.c2p1 | 0.33 | 10 | 25 | pad | -21.58 | -32.23 | 32.3 | 496.1 | -1 |
| sg13g2_IOPadInOut30mA.01c2p_en.c2p1 | 0.33 | 10 | 25 | vdd | 0.3858 | 0.01439 | 0.06791 | 0.007542 | -0.000962 |
| sg13g2_IOPadInOut30mA.01c2p_en.c2p1 | 0.33 | 10 | 25 | vss | -0.9423 | -1.942 | 1.942 | 1.286 | -0.0319 |
| sg13g2_IOPadInOut30mA.01c2p_en.c2p1 | 2.5 | 1 | 25 | c2p | 0.01262 | 0.003832 | 0.003839 | 2.784e-05 | 4.66e-22 |
| sg13g2_IOPadInOut30mA.01c2p_en.c2p1 | 2.5 | 1 | 25 | c2p_en | 0.0462 | 0.041 | 0.041 | 0.0007528 | 1.17e-21 |
| sg13g2_IOPadInOut30mA.01c2p_en.c2p1 | 2.5 | 1 | 25 | iovdd | 7.474 | 4.72 | 4.721 | 19.62 | 2.82e-05 |
| sg13g2_IOPadInOut30mA.01c2p_en.c2p1 | 2.5 | 1 | 25 | iovss | -0.457 | -0.2252 | 0.23 | 0.06963 | -1.4e-06 |
| sg13g2_IOPadInOut30mA.01c2p_en.c2p1 | 2.5 | 1 | 25 | pad | -5.852 | -2.528 | 2.585 | 10.27 | -1.89e-05 |
| sg13g2_IOPadInOut30mA.01c2p_en.c2p1 | 2.5 | 1 | 25 | vdd | 0.2227 | 0.0737 | 0.1213 | 0.01271 | -2.31e-07 |
| sg13g2_IOPadInOut30mA.01c2p_en.c2p1 | 2.5 | 1 | 25 | vss | -1.355 | -2.084 | 2.084 | 1.589 | -7.67e-06 |
| sg13g2_IOPadInOut30mA.01c2p_en.c2p1 | 2.5 | 3 | 25 | c2p | 0.01262 | 0.003834 | 0.003841 | 2.784e-05 | 4.66e-22 |
| sg13g2_IOPadInOut30mA.01c2p_en.c2p1 | 2.5 | 3 | 25 | c2p_en | 0.0462 | 0.041 | 0.041 | 0.0007528 | 1.17e-21 |
| sg13g2_IOPadInOut30mA.01c2p_en.c2p1 | 2.5 | 3 | 25 | iovdd | 13.93 | 11.32 | 11.32 | 103.5 | 7.74e-05 |
| sg13g2_IOPadInOut30mA.01c2p_en.c2p1 | 2.5 | 3 | 25 | iovss | -0.2928 | -0.2252 | 0.2268 | 0.04624 | -1.4e-06 |
| sg13g2_IOPadInOut30mA.01c2p_en.c2p1 | 2.5 | 3 | 25 | pad | -12.71 | -9.128 | 9.195 | 80.98 | -6.81e-05 |
| sg13g2_IOPadInOut30mA.01c2p_en.c2p1 | 2.5 | 3 | 25 | vdd | 0.2227 | 0.07366 | 0.1239 | 0.01244 | -2.31e-07 |
| sg13g2_IOPadInOut30mA.01c2p_en.c2p1 | 2.5 | 3 | 25 | vss | -1.136 | -2.084 | 2.084 | 1.506 | -7.66e-06 |
| sg13g2_IOPadInOut30mA.01c2p_en.c2p1 | 2.5 | 10 | 25 | c2p | 0.01262 | 0.00381 | 0.003817 | 2.784e-05 | 1.95e-18 |
| sg13g2_IOPadInOut30mA.01c2p_en.c2p1 | 2.5 | 10 | 25 | c2p_en | 0.0462 | 0.041 | 0.041 | 0.0007528 | 4.89e-18 |
| sg13g2_IOPadInOut30mA.01c2p_en.c2p1 | 2.5 | 10 | 25 | iovdd | 22.2 | 34.34 | 34.34 | 538.7 | 1.04 |
| sg13g2_IOPadInOut30mA.01c2p_en.c2p1 | 2.5 | 10 | 25 | iovss | -0.1512 | -0.2237 | 0.2241 | 0.02437 | -0.00583 |
| sg13g2_IOPadInOut30mA.01c2p_en.c2p1 | 2.5 | 10 | 25 | pad | -21.58 | -32.23 | 32.3 | 496.1 | -1 |
| sg13g2_IOPadInOut30mA.01c2p_en.c2p1 | 2.5 | 10 | 25 | vdd | 0.2227 | 0.07411 | 0.1269 | 0.01207 | -0.000963 |
| sg13g2_IOPadInOut30mA.01c2p_en.c2p1 | 2.5 | 10 | 25 | vss | -0.9496 | -2.001 | 2.001 | 1.297 | -0.032 |
| sg13g2_IOPadInOut30mA.01c2p_en.c2p0 | 0.02 | 1 | 25 | c2p | -0.0798 | -0.004491 | 0.005902 | 0.0002256 | -6.43e-22 |
| sg13g2_IOPadInOut30mA.01c2p_en.c2p0 | 0.02 | 1 | 25 | c2p_en | 1.326 | 0.03187 | 0.03324 | 0.03356 | -1.42e-22 |
| sg13g2_IOPadInOut30mA.01c2p_en.c2p0 | 0.02 | 1 | 25 | iovdd | 1.875 | 1.205 | 1.205 | 1.32 | 6.49e-06 |
| sg13g2_IOPadInOut30mA.01c2p_en.c2p0 | 0.02 | 1 | 25 | iovss | -10.17 | -3.697 | 3.699 | 25.03 | -2.97e-05 |
| sg13g2_IOPadInOut30mA.01c2p_en.c2p0 | 0.02 | 1 | 25 | pad | 8.17 | 2.53 | 2.557 | 15.06 | 2.28e-05 |
| sg13g2_IOPadInOut30mA.01c2p_en.c2p0 | 0.02 | 1 | 25 | vdd | -0.6819 | 0.07494 | 0.09929 | 0.02004 | 3.24e-07 |
| sg13g2_IOPadInOut30mA.01c2p_en.c2p0 | 0.02 | 1 | 25 | vss | -1.259 | -0.1412 | 0.1761 | 0.03973 | 7.11e-08 |
| sg13g2_IOPadInOut30mA.01c2p_en.c2p0 | 0.02 | 3 | 25 | c2p | -0.0798 | -0.004496 | 0.005907 | 0.0002256 | -5.51e-22 |
| sg13g2_IOPadInOut30mA.01c2p_en.c2p0 | 0.02 | 3 | 25 | c2p_en | 1.326 | 0.03186 | 0.03324 | 0.03356 | -1.22e-22 |
| sg13g2_IOPadInOut30mA.01c2p_en.c2p0 | 0.02 | 3 | 25 | iovdd | 1.199 | 1.205 | 1.205 | 1.014 | 5.55e-06 |
| sg13g2_IOPadInOut30mA.01c2p_en.c2p0 | 0.02 | 3 | 25 | iovss | -17.57 | -10.3 | 10.3 | 131 | -7.63e-05 |
| sg13g2_IOPadInOut30mA.01c2p_en.c2p0 | 0.02 | 3 | 25 | pad | 16.32 | 9.13 | 9.161 | 109.8 | 7.04e-05 |
| sg13g2_IOPadInOut30mA.01c2p_en.c2p0 | 0.02 | 3 | 25 | vdd | -0.6819 | 0.07462 | 0.09897 | 0.01956 | 2.78e-07 |
| sg13g2_IOPadInOut30mA.01c2p_en.c2p0 | 0.02 | 3 | 25 | vss | -1.259 | -0.1409 | 0.1723 | 0.03905 | 6.09e-08 |
| sg13g2_IOPadInOut30mA.01c2p_en.c2p0 | 0.02 | 10 | 25 | c2p | -0.0798 | -0.004478 | 0.00589 | 0.0002256 | -3.46e-18 |
| sg13g2_IOPadInOut30mA.01c2p_en.c2p0 | 0.02 | 10 | 25 | c2p_en | 1.326 | 0.03188 | 0.03322 | 0.03356 | -7.64e-19 |
| sg13g2_IOPadInOut30mA.01c2p_en.c2p0 | 0.02 | 10 | 25 | iovdd | 0.7768 | 1.173 | 1.174 | 0.6399 | 0.0348 |
| sg13g2_IOPadInOut30mA.01c2p_en.c2p0 | 0.02 | 10 | 25 | iovss | -24.88 | -33.36 | 33.36 | 628.4 | -1.6 |
| sg13g2_IOPadInOut30mA.01c2p_en.c2p0 | 0.02 | 10 | 25 | pad | 24.35 | 32.23 | 32.26 | 595 | 1.56 |
| sg13g2_IOPadInOut30mA.01c2p_en.c2p0 | 0.02 | 10 | 25 | vdd | -0.6819 | 0.05297 | 0.07732 | 0.01807 | 0.00174 |
| sg13g2_IOPadInOut30mA.01c2p_en.c2p0 | 0.02 | 10 | 25 | vss | -1.259 | -0.1208 | 0.1504 | 0.03736 | 0.000382 |
| sg13g2_IOPadInOut30mA.01c2p_en.c2p0 | 0.33 | 1 | 25 | c2p | -0.04268 | -0.00449 | 0.004803 | 0.0001105 | -6.43e-22 |
| sg13g2_IOPadInOut30mA.01c2p_en.c2p0 | 0.33 | 1 | 25 | c2p_en | 0.1488 | 0.03206 | 0.03288 | 0.002797 | -1.42e-22 |
| sg13g2_IOPadInOut30mA.01c2p_en.c2p0 | 0.33 | 1 | 25 | iovdd | 1.875 | 1.205 | 1.205 | 1.32 | 6.48e-06 |
| sg13g2_IOPadInOut30mA.01c2p_en.c2p0 | 0.33 | 1 | 25 | iovss | -10.17 | -3.697 | 3.699 | 25.03 | -2.97e-05 |
| sg13g2_IOPadInOut30mA.01c2p_en.c2p0 | 0.33 | 1 | 25 | pad | 8.17 | 2.53 | 2.556 | 15.06 | 2.28e-05 |
| sg13g2_IOPadInOut30mA.01c2p_en.c2p0 | 0.33 | 1 | 25 | vdd | 0.3019 | 0.07492 | 0.09269 | 0.01037 | 3.24e-07 |
| sg13g2_IOPadInOut30mA.01c2p_en.c2p0 | 0.33 | 1 | 25 | vss | -0.3687 | -0.1414 | 0.1762 | 0.02667 | 7.1e-08 |
| sg13g2_IOPadInOut30mA.01c2p_en.c2p0 | 0.33 | 3 | 25 | c2p | -0.04268 | -0.004495 | 0.004809 | 0.0001105 | -5.5e-22 |
| sg13g2_IOPadInOut30mA.01c2p_en.c2p0 | 0.33 | 3 | 25 | c2p_en | 0.1488 | 0.03205 | 0.03289 | 0.002797 | -1.22e-22 |
| sg13g2_IOPadInOut30mA.01c2p_en.c2p0 | 0.33 | 3 | 25 | iovdd | 1.199 | 1.205 | 1.205 | 1.014 | 5.55e-06 |
| sg13g2_IOPadInOut30mA.01c2p_en.c2p0 | 0.33 | 3 | 25 | iovss | -17.57 | -10.3 | 10.3 | 131 | -7.63e-05 |
| sg13g2_IOPadInOut30mA.01c2p_en.c2p0 | 0.33 | 3 | 25 | pad | 16.32 | 9.13 | 9.161 | 109.8 | 7.04e-05 |
| sg13g2_IOPadInOut30mA.01c2p_en.c2p0 | 0.33 | 3 | 25 | vdd | 0.3019 | 0.0746 | 0.09237 | 0.009892 | 2.78e-07 |
| sg13g2_IOPadInOut30mA.01c2p_en.c2p0 | 0.33 | 3 | 25 | vss | -0.3687 | -0.141 | 0.1724 | 0.02599 | 6.08e-08 |
| sg13g2_IOPadInOut30mA.01c2p_en.c2p0 | 0.33 | 10 | 25 | c2p | -0.04268 | -0.004477 | 0.00479 | 0.0001105 | -3.57e-18 |
| sg13g2_IOPadInOut30mA.01c2p_en.c2p0 | 0.33 | 10 | 25 | c2p_en | 0.1488 | 0.03207 | 0.03286 | 0.002797 | -7.89e-19 |
| sg13g2_IOPadInOut30mA.01c2p_en.c2p0 | 0.33 | 10 | 25 | iovdd | 0.7768 | 1.172 | 1.173 | 0.6401 | 0.036 |
| sg13g2_IOPadInOut30mA.01c2p_en.c2p0 | 0.33 | 10 | 25 | iovss | -24.88 | -33.36 | 33.36 | 628.5 | -1.65 |
| sg13g2_IOPadInOut30mA.01c2p_en.c2p0 | 0.33 | 10 | 25 | pad | 24.35 | 32.23 | 32.26 | 595.1 | 1.61 |
| sg13g2_IOPadInOut30mA.01c2p_en.c2p0 | 0.33 | 10 | 25 | vdd | 0.3019 | 0.05287 | 0.07064 | 0.00838 | 0.0018 |
| sg13g2_IOPadInOut30mA.01c2p_en.c2p0 | 0.33 | 10 | 25 | vss | -0.3687 | -0.1209 | 0.1506 | 0.02429 | 0.000394 |
| sg13g2_IOPadInOut30mA.01c2p_en.c2p0 | 2.5 | 1 | 25 | c2p | -0.02375 | -0.004485 | 0.004507 | 4.199e-05 | -3.37e-23 |
| sg13g2_IOPadInOut30mA.01c2p_en.c2p0 | 2.5 | 1 | 25 | c2p_en | 0.0258 | 0.03207 | 0.03251 | 0.0003947 | -7.45e-24 |
| sg13g2_IOPadInOut30mA.01c2p_en.c2p0 | 2.5 | 1 | 25 | iovdd | 1.875 | 1.205 | 1.206 | 1.32 | 3.4e-07 |
| sg13g2_IOPadInOut30mA.01c2p_en.c2p0 | 2.5 | 1 | 25 | iovss | -10.17 | -3.698 | 3.7 | 25.03 | -1.55e-06 |
| sg13g2_IOPadInOut30mA.01c2p_en.c2p0 | 2.5 | 1 | 25 | pad | 8.168 | 2.53 | 2.556 | 15.06 | 1.19e-06 |
| sg13g2_IOPadInOut30mA.01c2p_en.c2p0 | 2.5 | 1 | 25 | vdd | 0.33 | 0.1057 | 0.1191 | 0.01267 | 1.7e-08 |
| sg13g2_IOPadInOut30mA.01c2p_en.c2p0 | 2.5 | 1 | 25 | vss | -0.3663 | -0.1722 | 0.2035 | 0.02708 | 3.72e-09 |
| sg13g2_IOPadInOut30mA.01c2p_en.c2p0 | 2.5 | 3 | 25 | c2p | -0.02375 | -0.004468 | 0.004491 | 4.199e-05 | -5.55e-22 |
| sg13g2_IOPadInOut30mA.01c2p_en.c2p0 | 2.5 | 3 | 25 | c2p_en | 0.0258 | 0.03209 | 0.03249 | 0.0003947 | -1.23e-22 |
| sg13g2_IOPadInOut30mA.01c2p_en.c2p0 | 2.5 | 3 | 25 | iovdd | 1.199 | 1.205 | 1.205 | 1.014 | 5.6e-06 |
| sg13g2_IOPadInOut30mA.01c2p_en.c2p0 | 2.5 | 3 | 25 | iovss | -17.57 | -10.3 | 10.3 | 131 | -7.7e-05 |
| sg13g2_IOPadInOut30mA.01c2p_en.c2p0 | 2.5 | 3 | 25 | pad | 16.32 | 9.13 | 9.161 | 109.8 | 7.1e-05 |
| sg13g2_IOPadInOut30mA.01c2p_en.c2p0 | 2.5 | 3 | 25 | vdd | 0.33 | 0.1054 | 0.1187 | 0.01222 | 2.8e-07 |
| sg13g2_IOPadInOut30mA.01c2p_en.c2p0 | 2.5 | 3 | 25 | vss | -0.3663 | -0.1718 | 0.1984 | 0.0264 | 6.14e-08 |
| sg13g2_IOPadInOut30mA.01c2p_en.c2p0 | 2.5 | 10 | 25 | c2p | -0.02375 | -0.004438 | 0.004461 | 4.199e-05 | -3.48e-18 |
| sg13g2_IOPadInOut30mA.01c2p_en.c2p0 | 2.5 | 10 | 25 | c2p_en | 0.0258 | 0.03212 | 0.03246 | 0.0003947 | -7.7e-19 |
| sg13g2_IOPadInOut30mA.01c2p_en.c2p0 | 2.5 | 10 | 25 | iovdd | 0.7768 | 1.173 | 1.173 | 0.6399 | 0.0351 |
| sg13g2_IOPadInOut30mA.01c2p_en.c2p0 | 2.5 | 10 | 25 | iovss | -24.88 | -33.36 | 33.36 | 628.4 | -1.61 |
| sg13g2_IOPadInOut30mA.01c2p_en.c2p0 | 2.5 | 10 | 25 | pad | 24.35 | 32.23 | 32.26 | 595 | 1.57 |
| sg13g2_IOPadInOut30mA.01c2p_en.c2p0 | 2.5 | 10 | 25 | vdd | 0.33 | 0.08364 | 0.09703 | 0.01077 | 0.00176 |
| sg13g2_IOPadInOut30mA.01c2p_en.c2p0 | 2.5 | 10 | 25 | vss | -0.3663 | -0.1517 | 0.1785 | 0.02482 | 0.000385 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p1 | 0.02 | 1 | 25 | c2p | -0.146 | -0.002922 | 0.003721 | 0.0002467 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p1 | 0.02 | 1 | 25 | c2p_en | -1.417 | -0.04101 | 0.04104 | 0.03934 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p1 | 0.02 | 1 | 25 | iovdd | 0.1437 | 0.1539 | 0.1545 | 0.01241 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p1 | 0.02 | 1 | 25 | iovss | -0.005427 | -0.005253 | 0.00529 | 1.398e-05 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p1 | 0.02 | 1 | 25 | pad | -0.07978 | -0.07097 | 0.07153 | 0.002795 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p1 | 0.02 | 1 | 25 | vdd | 1.734 | 0.06435 | 0.06578 | 0.05632 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p1 | 0.02 | 1 | 25 | vss | 0.7396 | -0.09801 | 0.1208 | 0.03083 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p1 | 0.02 | 3 | 25 | c2p | -0.146 | -0.002922 | 0.003721 | 0.0002467 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p1 | 0.02 | 3 | 25 | c2p_en | -1.417 | -0.04101 | 0.04104 | 0.03934 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p1 | 0.02 | 3 | 25 | iovdd | 0.192 | 0.2282 | 0.2288 | 0.02278 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p1 | 0.02 | 3 | 25 | iovss | -0.002246 | -0.003061 | 0.003088 | 3.87e-06 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p1 | 0.02 | 3 | 25 | pad | -0.1195 | -0.149 | 0.1503 | 0.01001 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p1 | 0.02 | 3 | 25 | vdd | 1.734 | 0.06471 | 0.06545 | 0.05632 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p1 | 0.02 | 3 | 25 | vss | 0.7396 | -0.09689 | 0.1197 | 0.03079 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p1 | 0.02 | 10 | 25 | c2p | -0.146 | -0.002922 | 0.003721 | 0.0002467 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p1 | 0.02 | 10 | 25 | c2p_en | -1.417 | -0.04101 | 0.04104 | 0.03934 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p1 | 0.02 | 10 | 25 | iovdd | 0.2829 | 0.3823 | 0.3829 | 0.05471 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p1 | 0.02 | 10 | 25 | iovss | -0.001172 | -0.001781 | 0.001794 | 1.2e-06 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p1 | 0.02 | 10 | 25 | pad | -0.2374 | -0.3053 | 0.3073 | 0.03751 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p1 | 0.02 | 10 | 25 | vdd | 1.734 | 0.06492 | 0.06537 | 0.05632 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p1 | 0.02 | 10 | 25 | vss | 0.7396 | -0.09622 | 0.119 | 0.03076 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p1 | 0.33 | 1 | 25 | c2p | -0.02642 | -0.002975 | 0.003048 | 5.469e-05 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p1 | 0.33 | 1 | 25 | c2p_en | -0.1753 | -0.04101 | 0.04104 | 0.004551 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p1 | 0.33 | 1 | 25 | iovdd | 0.1437 | 0.1538 | 0.1543 | 0.01236 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p1 | 0.33 | 1 | 25 | iovss | -0.005427 | -0.005255 | 0.005279 | 1.398e-05 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p1 | 0.33 | 1 | 25 | pad | -0.07978 | -0.07097 | 0.07146 | 0.002794 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p1 | 0.33 | 1 | 25 | vdd | 0.515 | 0.06672 | 0.06815 | 0.02084 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p1 | 0.33 | 1 | 25 | vss | -0.365 | -0.1002 | 0.1171 | 0.01466 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p1 | 0.33 | 3 | 25 | c2p | -0.02642 | -0.002975 | 0.003048 | 5.469e-05 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p1 | 0.33 | 3 | 25 | c2p_en | -0.1753 | -0.04101 | 0.04104 | 0.004551 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p1 | 0.33 | 3 | 25 | iovdd | 0.192 | 0.2281 | 0.2286 | 0.02274 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p1 | 0.33 | 3 | 25 | iovss | -0.002246 | -0.003062 | 0.003078 | 3.867e-06 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p1 | 0.33 | 3 | 25 | pad | -0.1195 | -0.149 | 0.1502 | 0.01001 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p1 | 0.33 | 3 | 25 | vdd | 0.515 | 0.06708 | 0.06782 | 0.02084 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p1 | 0.33 | 3 | 25 | vss | -0.3651 | -0.09911 | 0.116 | 0.01463 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p1 | 0.33 | 10 | 25 | c2p | -0.02642 | -0.002975 | 0.003048 | 5.469e-05 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p1 | 0.33 | 10 | 25 | c2p_en | -0.1753 | -0.04101 | 0.04104 | 0.004551 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p1 | 0.33 | 10 | 25 | iovdd | 0.283 | 0.3823 | 0.3827 | 0.05467 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p1 | 0.33 | 10 | 25 | iovss | -0.001173 | -0.001782 | 0.001782 | 1.196e-06 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p1 | 0.33 | 10 | 25 | pad | -0.2375 | -0.3053 | 0.3072 | 0.03751 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p1 | 0.33 | 10 | 25 | vdd | 0.515 | 0.06729 | 0.06773 | 0.02084 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p1 | 0.33 | 10 | 25 | vss | -0.3651 | -0.09843 | 0.1153 | 0.01459 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p1 | 2.5 | 1 | 25 | c2p | -0.009422 | -0.002975 | 0.002994 | 1.7e-05 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p1 | 2.5 | 1 | 25 | c2p_en | -0.04048 | -0.041 | 0.041 | 0.0007403 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p1 | 2.5 | 1 | 25 | iovdd | 0.143 | 0.1547 | 0.1552 | 0.01223 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p1 | 2.5 | 1 | 25 | iovss | -0.005427 | -0.005257 | 0.005272 | 1.397e-05 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p1 | 2.5 | 1 | 25 | pad | -0.07978 | -0.07097 | 0.07135 | 0.002793 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p1 | 2.5 | 1 | 25 | vdd | 0.2521 | 0.1274 | 0.1288 | 0.01749 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p1 | 2.5 | 1 | 25 | vss | -0.2261 | -0.1619 | 0.175 | 0.01946 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p1 | 2.5 | 3 | 25 | c2p | -0.009422 | -0.002975 | 0.002994 | 1.7e-05 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p1 | 2.5 | 3 | 25 | c2p_en | -0.04048 | -0.041 | 0.041 | 0.0007403 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p1 | 2.5 | 3 | 25 | iovdd | 0.191 | 0.2291 | 0.2296 | 0.02259 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p1 | 2.5 | 3 | 25 | iovss | -0.002246 | -0.003065 | 0.003073 | 3.862e-06 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p1 | 2.5 | 3 | 25 | pad | -0.1193 | -0.149 | 0.15 | 0.009998 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p1 | 2.5 | 3 | 25 | vdd | 0.2521 | 0.1278 | 0.1285 | 0.01749 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p1 | 2.5 | 3 | 25 | vss | -0.2261 | -0.1608 | 0.1739 | 0.01943 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p1 | 2.5 | 10 | 25 | c2p | -0.009422 | -0.002975 | 0.002993 | 1.7e-05 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p1 | 2.5 | 10 | 25 | c2p_en | -0.04048 | -0.041 | 0.041 | 0.0007403 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p1 | 2.5 | 10 | 25 | iovdd | 0.2822 | 0.3832 | 0.3837 | 0.0545 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p1 | 2.5 | 10 | 25 | iovss | -0.001172 | -0.001784 | 0.001784 | 1.192e-06 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p1 | 2.5 | 10 | 25 | pad | -0.2372 | -0.3053 | 0.307 | 0.03749 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p1 | 2.5 | 10 | 25 | vdd | 0.2521 | 0.128 | 0.1283 | 0.01749 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p1 | 2.5 | 10 | 25 | vss | -0.2261 | -0.1601 | 0.1732 | 0.01939 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p0 | 0.02 | 1 | 25 | c2p | 0.09848 | 0.003596 | 0.00476 | 0.0003336 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p0 | 0.02 | 1 | 25 | c2p_en | -1.266 | -0.03295 | 0.03295 | 0.03081 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p0 | 0.02 | 1 | 25 | iovdd | 0.1053 | 0.08354 | 0.0845 | 0.006022 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p0 | 0.02 | 1 | 25 | iovss | 0.8142 | 0.5492 | 0.5558 | 0.3382 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p0 | 0.02 | 1 | 25 | pad | 0.1934 | 0.05411 | 0.05549 | 0.005042 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p0 | 0.02 | 1 | 25 | vdd | 1.374 | 0.0651 | 0.0651 | 0.04286 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p0 | 0.02 | 1 | 25 | vss | -0.8721 | -0.7227 | 0.7387 | 0.4789 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p0 | 0.02 | 3 | 25 | c2p | 0.09848 | 0.003596 | 0.00476 | 0.0003336 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p0 | 0.02 | 3 | 25 | c2p_en | -1.266 | -0.03295 | 0.03295 | 0.03081 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p0 | 0.02 | 3 | 25 | iovdd | 0.1053 | 0.07992 | 0.08086 | 0.005829 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p0 | 0.02 | 3 | 25 | iovss | 0.754 | 0.502 | 0.5077 | 0.284 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p0 | 0.02 | 3 | 25 | pad | 0.2425 | 0.1062 | 0.108 | 0.01354 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p0 | 0.02 | 3 | 25 | vdd | 1.374 | 0.06474 | 0.06474 | 0.04286 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p0 | 0.02 | 3 | 25 | vss | -0.8722 | -0.7236 | 0.7395 | 0.4799 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p0 | 0.02 | 10 | 25 | c2p | 0.09848 | 0.003596 | 0.004761 | 0.0003336 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p0 | 0.02 | 10 | 25 | c2p_en | -1.266 | -0.03295 | 0.03295 | 0.03081 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p0 | 0.02 | 10 | 25 | iovdd | 0.1054 | 0.07768 | 0.07862 | 0.005705 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p0 | 0.02 | 10 | 25 | iovss | 0.6345 | 0.4283 | 0.4327 | 0.2042 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p0 | 0.02 | 10 | 25 | pad | 0.2806 | 0.1829 | 0.1856 | 0.03622 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p0 | 0.02 | 10 | 25 | vdd | 1.374 | 0.06453 | 0.06453 | 0.04286 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p0 | 0.02 | 10 | 25 | vss | -0.8725 | -0.7241 | 0.7401 | 0.4806 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p0 | 0.33 | 1 | 25 | c2p | 0.07302 | 0.003532 | 0.003675 | 0.0001523 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p0 | 0.33 | 1 | 25 | c2p_en | -0.1165 | -0.03297 | 0.03297 | 0.002773 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p0 | 0.33 | 1 | 25 | iovdd | 0.1051 | 0.08328 | 0.08383 | 0.005982 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p0 | 0.33 | 1 | 25 | iovss | 0.8142 | 0.5492 | 0.5557 | 0.3382 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p0 | 0.33 | 1 | 25 | pad | 0.1933 | 0.05411 | 0.05536 | 0.005041 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p0 | 0.33 | 1 | 25 | vdd | 0.8105 | 0.06578 | 0.06578 | 0.02412 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p0 | 0.33 | 1 | 25 | vss | -0.8721 | -0.723 | 0.7328 | 0.4688 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p0 | 0.33 | 3 | 25 | c2p | 0.07302 | 0.003532 | 0.003675 | 0.0001523 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p0 | 0.33 | 3 | 25 | c2p_en | -0.1165 | -0.03297 | 0.03297 | 0.002773 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p0 | 0.33 | 3 | 25 | iovdd | 0.1051 | 0.07966 | 0.0802 | 0.005789 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p0 | 0.33 | 3 | 25 | iovss | 0.754 | 0.502 | 0.5076 | 0.284 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p0 | 0.33 | 3 | 25 | pad | 0.2426 | 0.1062 | 0.1079 | 0.01354 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p0 | 0.33 | 3 | 25 | vdd | 0.8105 | 0.06543 | 0.06543 | 0.02412 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p0 | 0.33 | 3 | 25 | vss | -0.8723 | -0.7239 | 0.7337 | 0.4698 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p0 | 0.33 | 10 | 25 | c2p | 0.07302 | 0.003532 | 0.003675 | 0.0001523 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p0 | 0.33 | 10 | 25 | c2p_en | -0.1165 | -0.03297 | 0.03297 | 0.002773 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p0 | 0.33 | 10 | 25 | iovdd | 0.1052 | 0.07743 | 0.07797 | 0.005665 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p0 | 0.33 | 10 | 25 | iovss | 0.6345 | 0.4283 | 0.4326 | 0.2041 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p0 | 0.33 | 10 | 25 | pad | 0.2806 | 0.1829 | 0.1854 | 0.03622 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p0 | 0.33 | 10 | 25 | vdd | 0.8105 | 0.06521 | 0.06521 | 0.02411 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p0 | 0.33 | 10 | 25 | vss | -0.8725 | -0.7244 | 0.7342 | 0.4705 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p0 | 2.5 | 1 | 25 | c2p | 0.02683 | 0.003531 | 0.003564 | 5.418e-05 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p0 | 2.5 | 1 | 25 | c2p_en | -0.03078 | -0.03297 | 0.03297 | 0.0004058 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p0 | 2.5 | 1 | 25 | iovdd | 0.1045 | 0.08268 | 0.08312 | 0.005911 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p0 | 2.5 | 1 | 25 | iovss | 0.8142 | 0.5492 | 0.5555 | 0.3382 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p0 | 2.5 | 1 | 25 | pad | 0.1934 | 0.05411 | 0.05527 | 0.00504 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p0 | 2.5 | 1 | 25 | vdd | 0.5208 | 0.09657 | 0.09657 | 0.015 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p0 | 2.5 | 1 | 25 | vss | -0.8706 | -0.7532 | 0.7606 | 0.4641 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p0 | 2.5 | 3 | 25 | c2p | 0.02683 | 0.003531 | 0.003564 | 5.418e-05 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p0 | 2.5 | 3 | 25 | c2p_en | -0.03078 | -0.03297 | 0.03297 | 0.0004058 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p0 | 2.5 | 3 | 25 | iovdd | 0.1045 | 0.07905 | 0.07949 | 0.005719 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p0 | 2.5 | 3 | 25 | iovss | 0.754 | 0.502 | 0.5074 | 0.284 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p0 | 2.5 | 3 | 25 | pad | 0.2425 | 0.1062 | 0.1077 | 0.01354 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p0 | 2.5 | 3 | 25 | vdd | 0.5208 | 0.09621 | 0.09621 | 0.015 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p0 | 2.5 | 3 | 25 | vss | -0.8708 | -0.7541 | 0.7615 | 0.4651 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p0 | 2.5 | 10 | 25 | c2p | 0.02683 | 0.003531 | 0.003564 | 5.418e-05 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p0 | 2.5 | 10 | 25 | c2p_en | -0.03078 | -0.03297 | 0.03297 | 0.0004058 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p0 | 2.5 | 10 | 25 | iovdd | 0.1046 | 0.07682 | 0.07725 | 0.005595 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p0 | 2.5 | 10 | 25 | iovss | 0.6345 | 0.4283 | 0.4325 | 0.2041 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p0 | 2.5 | 10 | 25 | pad | 0.2806 | 0.1829 | 0.1853 | 0.03622 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p0 | 2.5 | 10 | 25 | vdd | 0.5208 | 0.096 | 0.096 | 0.015 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p0 | 2.5 | 10 | 25 | vss | -0.871 | -0.7546 | 0.762 | 0.4658 | 0 |
| sg13g2_IOPadInOut30mA.01pad.c2p_en0.c2p0 | 0.12 | 0.024 | 25 | c2p | -0.0008773 | -1.868e-07 | 9.733e-06 | 3.541e-09 | -0 |
| sg13g2_IOPadInOut30mA.01pad.c2p_en0.c2p0 | 0.12 | 0.024 | 25 | c2p_en | 0.001126 | -2.516e-07 | 1.302e-05 | 6.324e-09 | -0 |
| sg13g2_IOPadInOut30mA.01pad.c2p_en0.c2p0 | 0.12 | 0.024 | 25 | iovdd | -2.978 | -0.4308 | 0.4308 | 0.8198 | 5.1e-20 |
| sg13g2_IOPadInOut30mA.01pad.c2p_en0.c2p0 | 0.12 | 0.024 | 25 | iovss | -1.126 | -0.2253 | 0.2253 | 0.1696 | 2.06e-20 |
| sg13g2_IOPadInOut30mA.01pad.c2p_en0.c2p0 | 0.12 | 0.024 | 25 | p2c | -0.4998 | -0.02878 | 0.03125 | 0.01135 | -1.49e-09 |
| sg13g2_IOPadInOut30mA.01pad.c2p_en0.c2p0 | 0.12 | 0.024 | 25 | pad | 4.889 | 0.7777 | 0.7777 | 2.44 | -1.8e-17 |
| sg13g2_IOPadInOut30mA.01pad.c2p_en0.c2p0 | 0.12 | 0.024 | 25 | vdd | 0.4539 | 0.02559 | 0.04017 | 0.01254 | 1.87e-09 |
| sg13g2_IOPadInOut30mA.01pad.c2p_en0.c2p0 | 0.12 | 0.024 | 25 | vss | -0.8561 | -0.1169 | 0.1174 | 0.06321 | -3.8e-10 |
| sg13g2_IOPadInOut30mA.01pad.c2p_en0.c2p0 | 0.12 | 0.096 | 25 | c2p | -0.0008773 | -1.866e-07 | 9.733e-06 | 3.541e-09 | -0 |
| sg13g2_IOPadInOut30mA.01pad.c2p_en0.c2p0 | 0.12 | 0.096 | 25 | c2p_en | 0.001126 | -2.513e-07 | 1.302e-05 | 6.323e-09 | -0 |
| sg13g2_IOPadInOut30mA.01pad.c2p_en0.c2p0 | 0.12 | 0.096 | 25 | iovdd | -2.978 | -0.4308 | 0.4308 | 0.8198 | 5.39e-20 |
| sg13g2_IOPadInOut30mA.01pad.c2p_en0.c2p0 | 0.12 | 0.096 | 25 | iovss | -1.126 | -0.2253 | 0.2253 | 0.1696 | 2.17e-20 |
| sg13g2_IOPadInOut30mA.01pad.c2p_en0.c2p0 | 0.12 | 0.096 | 25 | p2c | -0.7686 | -0.1152 | 0.1206 | 0.06769 | -6.28e-09 |
| sg13g2_IOPadInOut30mA.01pad.c2p_en0.c2p0 | 0.12 | 0.096 | 25 | pad | 4.891 | 0.7777 | 0.7777 | 2.441 | -1.9e-17 |
| sg13g2_IOPadInOut30mA.01pad.c2p_en0.c2p0 | 0.12 | 0.096 | 25 | vdd | 0.7837 | 0.1131 | 0.1274 | 0.0685 | 6.68e-09 |
| sg13g2_IOPadInOut30mA.01pad.c2p_en0.c2p0 | 0.12 | 0.096 | 25 | vss | -0.8569 | -0.118 | 0.1185 | 0.06166 | -4.01e-10 |
| sg13g2_IOPadInOut30mA.01pad.c2p_en0.c2p0 | 0.12 | 0.24 | 25 | c2p | -0.0008773 | -1.866e-07 | 9.733e-06 | 3.541e-09 | -0 |
| sg13g2_IOPadInOut30mA.01pad.c2p_en0.c2p0 | 0.12 | 0.24 | 25 | c2p_en | 0.001126 | -2.513e-07 | 1.302e-05 | 6.323e-09 | -0 |
| sg13g2_IOPadInOut30mA.01pad.c2p_en0.c2p0 | 0.12 | 0.24 | 25 | iovdd | -2.978 | -0.4308 | 0.4308 | 0.8198 | 3.78e-16 |
| sg13g2_IOPadInOut30mA.01pad.c2p_en0.c2p0 | 0.12 | 0.24 | 25 | iovss | -1.126 | -0.2253 | 0.2253 | 0.1696 | 1.52e-16 |
| sg13g2_IOPadInOut30mA.01pad.c2p_en0.c2p0 | 0.12 | 0.24 | 25 | p2c | -0.878 | -0.288 | 0.2948 | 0.1873 | -0.00011 |
| sg13g2_IOPadInOut30mA.01pad.c2p_en0.c2p0 | 0.12 | 0.24 | 25 | pad | 4.891 | 0.7777 | 0.7777 | 2.441 | -1.33e-13 |
| sg13g2_IOPadInOut30mA.01pad.c2p_en0.c2p0 | 0.12 | 0.24 | 25 | vdd | 0.8866 | 0.2863 | 0.3006 | 0.188 | 0.000113 |
| sg13g2_IOPadInOut30mA.01pad.c2p_en0.c2p0 | 0.12 | 0.24 | 25 | vss | -0.8612 | -0.1184 | 0.1185 | 0.06077 | -2.81e-06 |
| sg13g2_IOPadInOut30mA.01pad.c2p_en0.c2p0 | 0.6 | 0.024 | 25 | c2p | 0.0001758 | -3.077e-07 | 2.185e-06 | 1.427e-10 | -0 |
| sg13g2_IOPadInOut30mA.01pad.c2p_en0.c2p0 | 0.6 | 0.024 | 25 | c2p_en | 0.0002249 | -3.338e-07 | 2.857e-06 | 2.526e-10 | -0 |
| sg13g2_IOPadInOut30mA.01pad.c2p_en0.c2p0 | 0.6 | 0.024 | 25 | iovdd | -0.6837 | -0.4319 | 0.4319 | 0.2201 | 4.55e-20 |
| sg13g2_IOPadInOut30mA.01pad.c2p_en0.c2p0 | 0.6 | 0.024 | 25 | iovss | -0.3021 | -0.2253 | 0.2253 | 0.05858 | 1.83e-20 |
| sg13g2_IOPadInOut30mA.01pad.c2p_en0.c2p0 | 0.6 | 0.024 | 25 | p2c | -0.4227 | -0.0288 | 0.0298 | 0.009085 | -1.33e-09 |
| sg13g2_IOPadInOut30mA.01pad.c2p_en0.c2p0 | 0.6 | 0.024 | 25 | pad | 1.119 | 0.7787 | 0.7787 | 0.7147 | -1.61e-17 |
| sg13g2_IOPadInOut30mA.01pad.c2p_en0.c2p0 | 0.6 | 0.024 | 25 | vdd | 0.5213 | 0.02435 | 0.05709 | 0.01591 | 1.66e-09 |
| sg13g2_IOPadInOut30mA.01pad.c2p_en0.c2p0 | 0.6 | 0.024 | 25 | vss | -0.2957 | -0.1156 | 0.116 | 0.01885 | -3.39e-10 |
| sg13g2_IOPadInOut30mA.01pad.c2p_en0.c2p0 | 0.6 | 0.096 | 25 | c2p | 0.0001758 | -3.069e-07 | 2.185e-06 | 1.427e-10 | -0 |
| sg13g2_IOPadInOut30mA.01pad.c2p_en0.c2p0 | 0.6 | 0.096 | 25 | c2p_en | 0.0002249 | -3.33e-07 | 2.856e-06 | 2.526e-10 | -0 |
| sg13g2_IOPadInOut30mA.01pad.c2p_en0.c2p0 | 0.6 | 0.096 | 25 | iovdd | -0.6837 | -0.4319 | 0.4319 | 0.2201 | 4.56e-20 |
| sg13g2_IOPadInOut30mA.01pad.c2p_en0.c2p0 | 0.6 | 0.096 | 25 | iovss | -0.3021 | -0.2253 | 0.2253 | 0.05858 | 1.84e-20 |
| sg13g2_IOPadInOut30mA.01pad.c2p_en0.c2p0 | 0.6 | 0.096 | 25 | p2c | -0.7188 | -0.1152 | 0.1178 | 0.06168 | -5.32e-09 |
| sg13g2_IOPadInOut30mA.01pad.c2p_en0.c2p0 | 0.6 | 0.096 | 25 | pad | 1.119 | 0.7787 | 0.7787 | 0.7147 | -1.61e-17 |
| sg13g2_IOPadInOut30mA.01pad.c2p_en0.c2p0 | 0.6 | 0.096 | 25 | vdd | 0.7459 | 0.1115 | 0.1316 | 0.06795 | 5.66e-09 |
| sg13g2_IOPadInOut30mA.01pad.c2p_en0.c2p0 | 0.6 | 0.096 | 25 | vss | -0.2821 | -0.1163 | 0.1167 | 0.01857 | -3.4e-10 |
| sg13g2_IOPadInOut30mA.01pad.c2p_en0.c2p0 | 0.6 | 0.24 | 25 | c2p | 0.0001758 | -3.077e-07 | 2.185e-06 | 1.427e-10 | -0 |
| sg13g2_IOPadInOut30mA.01pad.c2p_en0.c2p0 | 0.6 | 0.24 | 25 | c2p_en | 0.0002249 | -3.338e-07 | 2.857e-06 | 2.526e-10 | -0 |
| sg13g2_IOPadInOut30mA.01pad.c2p_en0.c2p0 | 0.6 | 0.24 | 25 | iovdd | -0.6837 | -0.4319 | 0.4319 | 0.2201 | 1.19e-18 |
| sg13g2_IOPadInOut30mA.01pad.c2p_en0.c2p0 | 0.6 | 0.24 | 25 | iovss | -0.3021 | -0.2253 | 0.2253 | 0.05858 | 4.8e-19 |
| sg13g2_IOPadInOut30mA.01pad.c2p_en0.c2p0 | 0.6 | 0.24 | 25 | p2c | -0.8367 | -0.288 | 0.2921 | 0.1783 | -3.47e-07 |
| sg13g2_IOPadInOut30mA.01pad.c2p_en0.c2p0 | 0.6 | 0.24 | 25 | pad | 1.119 | 0.7787 | 0.7787 | 0.7147 | -4.2e-16 |
| sg13g2_IOPadInOut30mA.01pad.c2p_en0.c2p0 | 0.6 | 0.24 | 25 | vdd | 0.8367 | 0.2849 | 0.2968 | 0.176 | 3.56e-07 |
| sg13g2_IOPadInOut30mA.01pad.c2p_en0.c2p0 | 0.6 | 0.24 | 25 | vss | -0.2792 | -0.1169 | 0.1173 | 0.01845 | -8.86e-09 |
| sg13g2_IOPadInOut30mA.01pad.c2p_en0.c2p0 | 3.5 | 0.024 | 25 | c2p | -3.022e-05 | -8.468e-07 | 1.139e-06 | 4.262e-12 | -0 |
| sg13g2_IOPadInOut30mA.01pad.c2p_en0.c2p0 | 3.5 | 0.024 | 25 | c2p_en | 3.786e-05 | -8.956e-07 | 1.297e-06 | 7.431e-12 | -0 |
| sg13g2_IOPadInOut30mA.01pad.c2p_en0.c2p0 | 3.5 | 0.024 | 25 | iovdd | -0.1253 | -0.4321 | 0.4321 | 0.04206 | 4.52e-20 |
| sg13g2_IOPadInOut30mA.01pad.c2p_en0.c2p0 | 3.5 | 0.024 | 25 | iovss | -0.06181 | -0.2253 | 0.2253 | 0.0115 | 1.82e-20 |
| sg13g2_IOPadInOut30mA.01pad.c2p_en0.c2p0 | 3.5 | 0.024 | 25 | p2c | -0.2381 | -0.0288 | 0.02905 | 0.004953 | -1.32e-09 |
| sg13g2_IOPadInOut30mA.01pad.c2p_en0.c2p0 | 3.5 | 0.024 | 25 | pad | 0.1967 | 0.7789 | 0.7789 | 0.1357 | -1.59e-17 |
| sg13g2_IOPadInOut30mA.01pad.c2p_en0.c2p0 | 3.5 | 0.024 | 25 | vdd | 0.3049 | 0.02424 | 0.06447 | 0.00931 | 1.65e-09 |
| sg13g2_IOPadInOut30mA.01pad.c2p_en0.c2p0 | 3.5 | 0.024 | 25 | vss | -0.09681 | -0.1154 | 0.1155 | 0.004018 | -3.37e-10 |
| sg13g2_IOPadInOut30mA.01pad.c2p_en0.c2p0 | 3.5 | 0.096 | 25 | c2p | -3.022e-05 | -8.468e-07 | 1.139e-06 | 4.262e-12 | -0 |
| sg13g2_IOPadInOut30mA.01pad.c2p_en0.c2p0 | 3.5 | 0.096 | 25 | c2p_en | 3.786e-05 | -8.956e-07 | 1.297e-06 | 7.431e-12 | -0 |
| sg13g2_IOPadInOut30mA.01pad.c2p_en0.c2p0 | 3.5 | 0.096 | 25 | iovdd | -0.1253 | -0.4321 | 0.4321 | 0.04206 | 4.52e-20 |
| sg13g2_IOPadInOut30mA.01pad.c2p_en0.c2p0 | 3.5 | 0.096 | 25 | iovss | -0.06181 | -0.2253 | 0.2253 | 0.0115 | 1.82e-20 |
| sg13g2_IOPadInOut30mA.01pad.c2p_en0.c2p0 | 3.5 | 0.096 | 25 | p2c | -0.5745 | -0.1152 | 0.1161 | 0.04734 | -5.27e-09 |
| sg13g2_IOPadInOut30mA.01pad.c2p_en0.c2p0 | 3.5 | 0.096 | 25 | pad | 0.1967 | 0.7789 | 0.7789 | 0.1357 | -1.6e-17 |
| sg13g2_IOPadInOut30mA.01pad.c2p_en0.c2p0 | 3.5 | 0.096 | 25 | vdd | 0.6153 | 0.1102 | 0.1491 | 0.05629 | 5.61e-09 |
| sg13g2_IOPadInOut30mA.01pad.c2p_en0.c2p0 | 3.5 | 0.096 | 25 | vss | -0.08138 | -0.1149 | 0.115 | 0.003732 | -3.37e-10 |
| sg13g2_IOPadInOut30mA.01pad.c2p_en0.c2p0 | 3.5 | 0.24 | 25 | c2p | -3.022e-05 | -8.468e-07 | 1.139e-06 | 4.262e-12 | -0 |
| sg13g2_IOPadInOut30mA.01pad.c2p_en0.c2p0 | 3.5 | 0.24 | 25 | c2p_en | 3.786e-05 | -8.956e-07 | 1.297e-06 | 7.431e-12 | -0 |
| sg13g2_IOPadInOut30mA.01pad.c2p_en0.c2p0 | 3.5 | 0.24 | 25 | iovdd | -0.1253 | -0.4322 | 0.4322 | 0.04206 | 4.56e-20 |
| sg13g2_IOPadInOut30mA.01pad.c2p_en0.c2p0 | 3.5 | 0.24 | 25 | iovss | -0.06181 | -0.2253 | 0.2253 | 0.0115 | 1.84e-20 |
| sg13g2_IOPadInOut30mA.01pad.c2p_en0.c2p0 | 3.5 | 0.24 | 25 | p2c | -0.7702 | -0.288 | 0.2897 | 0.16 | -1.33e-08 |
| sg13g2_IOPadInOut30mA.01pad.c2p_en0.c2p0 | 3.5 | 0.24 | 25 | pad | 0.1967 | 0.7789 | 0.7789 | 0.1357 | -1.61e-17 |
| sg13g2_IOPadInOut30mA.01pad.c2p_en0.c2p0 | 3.5 | 0.24 | 25 | vdd | 0.7886 | 0.2831 | 0.3184 | 0.1704 | 1.36e-08 |
| sg13g2_IOPadInOut30mA.01pad.c2p_en0.c2p0 | 3.5 | 0.24 | 25 | vss | -0.07585 | -0.1151 | 0.1152 | 0.003569 | -3.4e-10 |
| sg13g2_IOPadInOut30mA.10pad.c2p_en0.c2p0 | 0.12 | 0.024 | 25 | c2p | 0.0008666 | -2.418e-07 | 9.579e-06 | 3.404e-09 | 0 |
| sg13g2_IOPadInOut30mA.10pad.c2p_en0.c2p0 | 0.12 | 0.024 | 25 | c2p_en | 0.001104 | -3.183e-07 | 1.276e-05 | 5.895e-09 | 0 |
| sg13g2_IOPadInOut30mA.10pad.c2p_en0.c2p0 | 0.12 | 0.024 | 25 | iovdd | 2.424 | 0.4322 | 0.4322 | 0.8497 | -5.41e-19 |
| sg13g2_IOPadInOut30mA.10pad.c2p_en0.c2p0 | 0.12 | 0.024 | 25 | iovss | 1.276 | 0.2248 | 0.2248 | 0.16 | -6e-19 |
| sg13g2_IOPadInOut30mA.10pad.c2p_en0.c2p0 | 0.12 | 0.024 | 25 | p2c | 0.2244 | 0.0288 | 0.02989 | 0.004912 | 3.44e-09 |
| sg13g2_IOPadInOut30mA.10pad.c2p_en0.c2p0 | 0.12 | 0.024 | 25 | pad | -4.372 | -0.7786 | 0.7786 | 2.403 | 7.79e-16 |
| sg13g2_IOPadInOut30mA.10pad.c2p_en0.c2p0 | 0.12 | 0.024 | 25 | vdd | 0.1911 | 0.0432 | 0.0432 | 0.004308 | 8.33e-10 |
| sg13g2_IOPadInOut30mA.10pad.c2p_en0.c2p0 | 0.12 | 0.024 | 25 | vss | 0.5025 | 0.04805 | 0.1305 | 0.04126 | -4.27e-09 |
| sg13g2_IOPadInOut30mA.10pad.c2p_en0.c2p0 | 0.12 | 0.096 | 25 | c2p | 0.0008666 | -2.418e-07 | 9.579e-06 | 3.404e-09 | 0 |
| sg13g2_IOPadInOut30mA.10pad.c2p_en0.c2p0 | 0.12 | 0.096 | 25 | c2p_en | 0.001104 | -3.183e-07 | 1.276e-05 | 5.895e-09 | 0 |
| sg13g2_IOPadInOut30mA.10pad.c2p_en0.c2p0 | 0.12 | 0.096 | 25 | iovdd | 2.424 | 0.4322 | 0.4322 | 0.8497 | -9.54e-19 |
| sg13g2_IOPadInOut30mA.10pad.c2p_en0.c2p0 | 0.12 | 0.096 | 25 | iovss | 1.276 | 0.2248 | 0.2248 | 0.16 | -1.06e-18 |
| sg13g2_IOPadInOut30mA.10pad.c2p_en0.c2p0 | 0.12 | 0.096 | 25 | p2c | 0.5807 | 0.1152 | 0.1184 | 0.05047 | 2.43e-08 |
| sg13g2_IOPadInOut30mA.10pad.c2p_en0.c2p0 | 0.12 | 0.096 | 25 | pad | -4.372 | -0.7786 | 0.7786 | 2.404 | 1.37e-15 |
| sg13g2_IOPadInOut30mA.10pad.c2p_en0.c2p0 | 0.12 | 0.096 | 25 | vdd | 0.1905 | 0.04294 | 0.04294 | 0.004057 | 1.47e-09 |
| sg13g2_IOPadInOut30mA.10pad.c2p_en0.c2p0 | 0.12 | 0.096 | 25 | vss | -0.6195 | -0.03809 | 0.2166 | 0.09168 | -2.57e-08 |
| sg13g2_IOPadInOut30mA.10pad.c2p_en0.c2p0 | 0.6 | 0.024 | 25 | c2p | 0.0001732 | -3.199e-07 | 2.166e-06 | 1.377e-10 | 0 |
| sg13g2_IOPadInOut30mA.10pad.c2p_en0.c2p0 | 0.6 | 0.024 | 25 | c2p_en | 0.0002206 | -3.463e-07 | 2.823e-06 | 2.408e-10 | 0 |
| sg13g2_IOPadInOut30mA.10pad.c2p_en0.c2p0 | 0.6 | 0.024 | 25 | iovdd | 0.5907 | 0.4322 | 0.4322 | 0.2288 | -2.16e-19 |
| sg13g2_IOPadInOut30mA.10pad.c2p_en0.c2p0 | 0.6 | 0.024 | 25 | iovss | 0.3296 | 0.2251 | 0.2251 | 0.05304 | -2.4e-19 |
| sg13g2_IOPadInOut30mA.10pad.c2p_en0.c2p0 | 0.6 | 0.024 | 25 | p2c | 0.2248 | 0.0288 | 0.02951 | 0.004921 | 1.38e-09 |
| sg13g2_IOPadInOut30mA.10pad.c2p_en0.c2p0 | 0.6 | 0.024 | 25 | pad | -0.998 | -0.7788 | 0.7788 | 0.6955 | 3.12e-16 |
| sg13g2_IOPadInOut30mA.10pad.c2p_en0.c2p0 | 0.6 | 0.024 | 25 | vdd | 0.06384 | 0.04168 | 0.04168 | 0.0016 | 3.33e-10 |
| sg13g2_IOPadInOut30mA.10pad.c2p_en0.c2p0 | 0.6 | 0.024 | 25 | vss | -0.2828 | 0.04951 | 0.1336 | 0.01912 | -1.71e-09 |
| sg13g2_IOPadInOut30mA.10pad.c2p_en0.c2p0 | 0.6 | 0.096 | 25 | c2p | 0.0001732 | -3.192e-07 | 2.165e-06 | 1.377e-10 | 0 |
| sg13g2_IOPadInOut30mA.10pad.c2p_en0.c2p0 | 0.6 | 0.096 | 25 | c2p_en | 0.0002206 | -3.455e-07 | 2.822e-06 | 2.408e-10 | 0 |
| sg13g2_IOPadInOut30mA.10pad.c2p_en0.c2p0 | 0.6 | 0.096 | 25 | iovdd | 0.5907 | 0.4322 | 0.4322 | 0.2288 | -2.47e-19 |
| sg13g2_IOPadInOut30mA.10pad.c2p_en0.c2p0 | 0.6 | 0.096 | 25 | iovss | 0.3296 | 0.2251 | 0.2251 | 0.05304 | -2.74e-19 |
| sg13g2_IOPadInOut30mA.10pad.c2p_en0.c2p0 | 0.6 | 0.096 | 25 | p2c | 0.5812 | 0.1152 | 0.1175 | 0.05052 | 6.27e-09 |
| sg13g2_IOPadInOut30mA.10pad.c2p_en0.c2p0 | 0.6 | 0.096 | 25 | pad | -0.998 | -0.7788 | 0.7788 | 0.6955 | 3.55e-16 |
| sg13g2_IOPadInOut30mA.10pad.c2p_en0.c2p0 | 0.6 | 0.096 | 25 | vdd | 0.05744 | 0.04142 | 0.04142 | 0.001437 | 3.8e-10 |
| sg13g2_IOPadInOut30mA.10pad.c2p_en0.c2p0 | 0.6 | 0.096 | 25 | vss | -0.6203 | -0.03662 | 0.2198 | 0.06969 | -6.65e-09 |
| sg13g2_IOPadInOut30mA.10pad.c2p_en0.c2p0 | 3.5 | 0.024 | 25 | c2p | -3.012e-05 | -8.628e-07 | 1.153e-06 | 4.233e-12 | 0 |
| sg13g2_IOPadInOut30mA.10pad.c2p_en0.c2p0 | 3.5 | 0.024 | 25 | c2p_en | 3.769e-05 | -9.124e-07 | 1.312e-06 | 7.361e-12 | 0 |
| sg13g2_IOPadInOut30mA.10pad.c2p_en0.c2p0 | 3.5 | 0.024 | 25 | iovdd | 0.1168 | 0.4323 | 0.4323 | 0.04251 | -1.84e-19 |
| sg13g2_IOPadInOut30mA.10pad.c2p_en0.c2p0 | 3.5 | 0.024 | 25 | iovss | 0.06477 | 0.2252 | 0.2252 | 0.01114 | -2.05e-19 |
| sg13g2_IOPadInOut30mA.10pad.c2p_en0.c2p0 | 3.5 | 0.024 | 25 | p2c | 0.2193 | 0.0288 | 0.02912 | 0.004623 | 1.17e-09 |
| sg13g2_IOPadInOut30mA.10pad.c2p_en0.c2p0 | 3.5 | 0.024 | 25 | pad | -0.1876 | -0.7789 | 0.7789 | 0.1344 | 2.66e-16 |
| sg13g2_IOPadInOut30mA.10pad.c2p_en0.c2p0 | 3.5 | 0.024 | 25 | vdd | 0.06736 | 0.04175 | 0.04175 | 0.001086 | 2.84e-10 |
| sg13g2_IOPadInOut30mA.10pad.c2p_en0.c2p0 | 3.5 | 0.024 | 25 | vss | -0.2704 | 0.04943 | 0.1284 | 0.009317 | -1.46e-09 |
| sg13g2_IOPadInOut30mA.10pad.c2p_en0.c2p0 | 3.5 | 0.096 | 25 | c2p | -3.012e-05 | -8.628e-07 | 1.153e-06 | 4.233e-12 | 0 |
| sg13g2_IOPadInOut30mA.10pad.c2p_en0.c2p0 | 3.5 | 0.096 | 25 | c2p_en | 3.769e-05 | -9.124e-07 | 1.312e-06 | 7.361e-12 | 0 |
| sg13g2_IOPadInOut30mA.10pad.c2p_en0.c2p0 | 3.5 | 0.096 | 25 | iovdd | 0.1168 | 0.4323 | 0.4323 | 0.04251 | -1.85e-19 |
| sg13g2_IOPadInOut30mA.10pad.c2p_en0.c2p0 | 3.5 | 0.096 | 25 | iovss | 0.06476 | 0.2252 | 0.2252 | 0.01114 | -2.05e-19 |
| sg13g2_IOPadInOut30mA.10pad.c2p_en0.c2p0 | 3.5 | 0.096 | 25 | p2c | 0.5754 | 0.1152 | 0.1163 | 0.04903 | 4.71e-09 |
| sg13g2_IOPadInOut30mA.10pad.c2p_en0.c2p0 | 3.5 | 0.096 | 25 | pad | -0.1876 | -0.7789 | 0.7789 | 0.1344 | 2.67e-16 |
| sg13g2_IOPadInOut30mA.10pad.c2p_en0.c2p0 | 3.5 | 0.096 | 25 | vdd | 0.05098 | 0.04078 | 0.04078 | 0.0008489 | 2.85e-10 |
| sg13g2_IOPadInOut30mA.10pad.c2p_en0.c2p0 | 3.5 | 0.096 | 25 | vss | -0.6114 | -0.036 | 0.2138 | 0.05795 | -4.99e-09 |
| sg13g2_IOPadInOut30mA.10pad.c2p_en0.c2p0 | 3.5 | 0.24 | 25 | c2p | -3.012e-05 | -7.263e-07 | 1.017e-06 | 4.212e-12 | 0 |
| sg13g2_IOPadInOut30mA.10pad.c2p_en0.c2p0 | 3.5 | 0.24 | 25 | c2p_en | 3.769e-05 | -7.68e-07 | 1.167e-06 | 7.338e-12 | 0 |
| sg13g2_IOPadInOut30mA.10pad.c2p_en0.c2p0 | 3.5 | 0.24 | 25 | iovdd | 0.1168 | 0.4319 | 0.4319 | 0.04251 | -1.43e-13 |
| sg13g2_IOPadInOut30mA.10pad.c2p_en0.c2p0 | 3.5 | 0.24 | 25 | iovss | 0.06476 | 0.2241 | 0.2241 | 0.01114 | -1.59e-13 |
| sg13g2_IOPadInOut30mA.10pad.c2p_en0.c2p0 | 3.5 | 0.24 | 25 | p2c | 0.8485 | 0.288 | 0.2901 | 0.1859 | 0.00909 |
| sg13g2_IOPadInOut30mA.10pad.c2p_en0.c2p0 | 3.5 | 0.24 | 25 | pad | -0.1876 | -0.7774 | 0.7774 | 0.1345 | 2.06e-10 |
| sg13g2_IOPadInOut30mA.10pad.c2p_en0.c2p0 | 3.5 | 0.24 | 25 | vdd | 0.04533 | 0.04052 | 0.04052 | 0.0007072 | 0.00022 |
| sg13g2_IOPadInOut30mA.10pad.c2p_en0.c2p0 | 3.5 | 0.24 | 25 | vss | -0.8697 | -0.2087 | 0.3865 | 0.1985 | -0.00931 |
