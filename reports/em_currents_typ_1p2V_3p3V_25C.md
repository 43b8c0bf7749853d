# Electromigration currents at typ_1p2V_3p3V_25C

Written by `padrate write` from the store of a CI sample (padrate build --sample): 160 events in 244 CPU seconds. Each event is one input edge, simulated until its window closes (doc/method.md, Electromigration events), with every pin's current taken from its own source, the output's from its load capacitor, with dantenna's area and perimeter diodes at tt = 0 (doc/method.md, Diode models). Average, absolute-average and RMS currents are given at the reference frequency of 100 MHz (spec/em.toml), the event repeating at that frequency; the peak does not depend on it. Currents are into the cell. Temperatures outside the device models' stated range, -40 to 125 C, are marked extrapolated.

## Vectors and paths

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
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut4mA.01c2p | 16 | 16 | 16 | none |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut4mA.10c2p | 16 | 16 | 16 | none |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut30mA.01c2p | 16 | 16 | 16 | none |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut30mA.10c2p | 16 | 16 | 16 | none |
| `(01 c2p -> 01 pad)` sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 16 | 16 | 16 | none |
| `(10 c2p -> 10 pad)` sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 16 | 16 | 16 | none |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 16 | 16 | 16 | none |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 16 | 16 | 16 | none |
| `(10 c2p_en)` sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 16 | 16 | 0 | fast 1e-09/2e-09: 16 |
| `(10 c2p_en)` sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 16 | 16 | 0 | fast 1e-09/2e-09: 16 |

Events left out: 0, since no recipe closed their windows or, where said, their added charge passed its bound. None is given a value.

## Own capacitance of the driven output

The output pin's capacitance at its final rail, with the driver holding it there, from the pin's small-signal admittance at the event's temperature (doc/method.md, Electromigration events). Past the window's end each pin takes its part to that pin's rail times the output's distance to its rail, and the carrying supply the load and the parts to every other rail.

| vector | temperature (C) | own capacitance (pF) |
|---|---|---|
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut4mA.01c2p | 25 | 0.1532 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut4mA.01c2p | 85 | 0.1584 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut4mA.01c2p | 125 | 0.1617 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut4mA.01c2p | 150 (extrapolated) | 0.1637 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut4mA.10c2p | 25 | 0.1287 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut4mA.10c2p | 85 | 0.1330 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut4mA.10c2p | 125 | 0.1356 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut4mA.10c2p | 150 (extrapolated) | 0.1371 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut30mA.01c2p | 25 | 0.4831 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut30mA.01c2p | 85 | 0.4926 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut30mA.01c2p | 125 | 0.4997 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut30mA.01c2p | 150 (extrapolated) | 0.5044 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut30mA.10c2p | 25 | 0.2924 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut30mA.10c2p | 85 | 0.2981 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut30mA.10c2p | 125 | 0.3017 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut30mA.10c2p | 150 (extrapolated) | 0.3039 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 25 | 0.3055 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 85 | 0.3127 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 125 | 0.3177 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 150 (extrapolated) | 0.3209 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 25 | 0.2042 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 85 | 0.2092 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 125 | 0.2123 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 150 (extrapolated) | 0.2141 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 25 | 0.3055 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 85 | 0.3127 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 125 | 0.3177 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 150 (extrapolated) | 0.3209 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 25 | 0.2042 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 85 | 0.2092 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 125 | 0.2123 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 150 (extrapolated) | 0.2141 |

## Checks

| check | worst | bound |
|---|---|---|
| charges of all pins of an event added up, as a share of the largest | 0.001 % | 1 % |
| output pin's charge over the window against the load times its voltage change | 0.0071 % | 0.5 % |
| charge added past the window's end on the output and carrying pins, as a share of the pin's charge | 4.95 % (sg13g2_IOPadOut4mA.10c2p pad) | 5.5 % |

## Path currents

Each path on the pin that carries it alone; average, absolute average and RMS at 100 MHz.

| vector | slew (ns) | load (pF) | temperature (C) | path | pin | peak (mA) | charge (pC) | charge as magnitude (pC) | squared-current integral (mA^2 ns) | average (mA) | absolute average (mA) | RMS (mA) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut4mA.01c2p | 0.02 | 1 | 25 | short_circuit_rise | iovss | 0.239 | -0.114 | 0.2221 | 0.031 | -0.0114 | 0.02221 | 0.05568 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut4mA.01c2p | 0.02 | 1 | 25 | charge | pad | -3.44 | -3.3 | 3.342 | 8.323 | -0.33 | 0.3342 | 0.9123 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut4mA.01c2p | 0.02 | 1 | 25 | core_supply | vdd | -0.7062 | -0.008797 | 0.0139 | 0.007192 | -0.0008797 | 0.00139 | 0.02682 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut4mA.01c2p | 0.02 | 1 | 25 | gate_drive | vss | -2.315 | -0.55 | 0.55 | 0.3414 | -0.055 | 0.055 | 0.1848 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut4mA.01c2p | 0.02 | 1.26 | 25 | short_circuit_rise | iovss | 0.2317 | -0.1154 | 0.2206 | 0.02699 | -0.01154 | 0.02206 | 0.05196 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut4mA.01c2p | 0.02 | 1.26 | 25 | charge | pad | -3.54 | -4.158 | 4.203 | 10.87 | -0.4158 | 0.4203 | 1.043 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut4mA.01c2p | 0.02 | 1.26 | 25 | core_supply | vdd | -0.7062 | -0.008797 | 0.0139 | 0.007192 | -0.0008797 | 0.00139 | 0.02682 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut4mA.01c2p | 0.02 | 1.26 | 25 | gate_drive | vss | -2.315 | -0.55 | 0.55 | 0.3402 | -0.055 | 0.055 | 0.1845 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut4mA.01c2p | 0.02759 | 1 | 25 | short_circuit_rise | iovss | 0.239 | -0.114 | 0.222 | 0.031 | -0.0114 | 0.0222 | 0.05567 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut4mA.01c2p | 0.02759 | 1 | 25 | charge | pad | -3.44 | -3.3 | 3.342 | 8.323 | -0.33 | 0.3342 | 0.9123 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut4mA.01c2p | 0.02759 | 1 | 25 | core_supply | vdd | -0.5359 | -0.009255 | 0.0134 | 0.005457 | -0.0009255 | 0.00134 | 0.02336 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut4mA.01c2p | 0.02759 | 1 | 25 | gate_drive | vss | -2.077 | -0.5494 | 0.5494 | 0.3349 | -0.05494 | 0.05494 | 0.183 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut4mA.01c2p | 0.02759 | 1.26 | 25 | short_circuit_rise | iovss | 0.2318 | -0.1154 | 0.2205 | 0.02699 | -0.01154 | 0.02205 | 0.05195 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut4mA.01c2p | 0.02759 | 1.26 | 25 | charge | pad | -3.54 | -4.158 | 4.203 | 10.87 | -0.4158 | 0.4203 | 1.043 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut4mA.01c2p | 0.02759 | 1.26 | 25 | core_supply | vdd | -0.5359 | -0.009255 | 0.0134 | 0.005457 | -0.0009255 | 0.00134 | 0.02336 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut4mA.01c2p | 0.02759 | 1.26 | 25 | gate_drive | vss | -2.077 | -0.5494 | 0.5494 | 0.3337 | -0.05494 | 0.05494 | 0.1827 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut4mA.01c2p | 0.02 | 1 | 85 | short_circuit_rise | iovss | 0.2015 | -0.1186 | 0.2245 | 0.02794 | -0.01186 | 0.02245 | 0.05286 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut4mA.01c2p | 0.02 | 1 | 85 | charge | pad | -3.024 | -3.3 | 3.34 | 7.319 | -0.33 | 0.334 | 0.8555 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut4mA.01c2p | 0.02 | 1 | 85 | core_supply | vdd | -0.6976 | -0.008633 | 0.01387 | 0.007038 | -0.0008633 | 0.001387 | 0.02653 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut4mA.01c2p | 0.02 | 1 | 85 | gate_drive | vss | -2.205 | -0.5603 | 0.5603 | 0.3099 | -0.05603 | 0.05603 | 0.176 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut4mA.01c2p | 0.02 | 1.26 | 85 | short_circuit_rise | iovss | 0.1959 | -0.1199 | 0.2232 | 0.02428 | -0.01199 | 0.02232 | 0.04927 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut4mA.01c2p | 0.02 | 1.26 | 85 | charge | pad | -3.12 | -4.158 | 4.201 | 9.578 | -0.4158 | 0.4201 | 0.9787 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut4mA.01c2p | 0.02 | 1.26 | 85 | core_supply | vdd | -0.6976 | -0.008632 | 0.01387 | 0.007038 | -0.0008632 | 0.001387 | 0.02653 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut4mA.01c2p | 0.02 | 1.26 | 85 | gate_drive | vss | -2.205 | -0.5603 | 0.5603 | 0.3088 | -0.05603 | 0.05603 | 0.1757 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut4mA.01c2p | 0.02759 | 1 | 85 | short_circuit_rise | iovss | 0.2014 | -0.1186 | 0.2245 | 0.02794 | -0.01186 | 0.02245 | 0.05286 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut4mA.01c2p | 0.02759 | 1 | 85 | charge | pad | -3.024 | -3.3 | 3.34 | 7.319 | -0.33 | 0.334 | 0.8555 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut4mA.01c2p | 0.02759 | 1 | 85 | core_supply | vdd | -0.5284 | -0.009031 | 0.01323 | 0.005276 | -0.0009031 | 0.001323 | 0.02297 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut4mA.01c2p | 0.02759 | 1 | 85 | gate_drive | vss | -1.96 | -0.5597 | 0.5597 | 0.3036 | -0.05597 | 0.05597 | 0.1743 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut4mA.01c2p | 0.02759 | 1.26 | 85 | short_circuit_rise | iovss | 0.1959 | -0.12 | 0.2232 | 0.02427 | -0.012 | 0.02232 | 0.04927 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut4mA.01c2p | 0.02759 | 1.26 | 85 | charge | pad | -3.12 | -4.158 | 4.201 | 9.578 | -0.4158 | 0.4201 | 0.9787 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut4mA.01c2p | 0.02759 | 1.26 | 85 | core_supply | vdd | -0.5284 | -0.009029 | 0.01323 | 0.005276 | -0.0009029 | 0.001323 | 0.02297 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut4mA.01c2p | 0.02759 | 1.26 | 85 | gate_drive | vss | -1.96 | -0.5597 | 0.5597 | 0.3026 | -0.05597 | 0.05597 | 0.174 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut4mA.01c2p | 0.02 | 1 | 125 | short_circuit_rise | iovss | 0.1794 | -0.1205 | 0.2249 | 0.02594 | -0.01205 | 0.02249 | 0.05093 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut4mA.01c2p | 0.02 | 1 | 125 | charge | pad | -2.791 | -3.3 | 3.338 | 6.752 | -0.33 | 0.3338 | 0.8217 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut4mA.01c2p | 0.02 | 1 | 125 | core_supply | vdd | -0.6921 | -0.008486 | 0.01395 | 0.006952 | -0.0008486 | 0.001395 | 0.02637 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut4mA.01c2p | 0.02 | 1 | 125 | gate_drive | vss | -2.134 | -0.5686 | 0.5686 | 0.2923 | -0.05686 | 0.05686 | 0.171 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut4mA.01c2p | 0.02 | 1.26 | 125 | short_circuit_rise | iovss | 0.1749 | -0.1217 | 0.2238 | 0.02251 | -0.01217 | 0.02238 | 0.04745 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut4mA.01c2p | 0.02 | 1.26 | 125 | charge | pad | -2.884 | -4.158 | 4.199 | 8.847 | -0.4158 | 0.4199 | 0.9406 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut4mA.01c2p | 0.02 | 1.26 | 125 | core_supply | vdd | -0.6921 | -0.00848 | 0.01396 | 0.006952 | -0.000848 | 0.001396 | 0.02637 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut4mA.01c2p | 0.02 | 1.26 | 125 | gate_drive | vss | -2.134 | -0.5686 | 0.5686 | 0.2913 | -0.05686 | 0.05686 | 0.1707 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut4mA.01c2p | 0.02759 | 1 | 125 | short_circuit_rise | iovss | 0.1794 | -0.1205 | 0.2249 | 0.02594 | -0.01205 | 0.02249 | 0.05093 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut4mA.01c2p | 0.02759 | 1 | 125 | charge | pad | -2.791 | -3.3 | 3.338 | 6.752 | -0.33 | 0.3338 | 0.8217 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut4mA.01c2p | 0.02759 | 1 | 125 | core_supply | vdd | -0.5241 | -0.008829 | 0.01316 | 0.005162 | -0.0008829 | 0.001316 | 0.02272 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut4mA.01c2p | 0.02759 | 1 | 125 | gate_drive | vss | -1.887 | -0.5681 | 0.5681 | 0.2862 | -0.05681 | 0.05681 | 0.1692 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut4mA.01c2p | 0.02759 | 1.26 | 125 | short_circuit_rise | iovss | 0.1749 | -0.1217 | 0.2238 | 0.02251 | -0.01217 | 0.02238 | 0.04745 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut4mA.01c2p | 0.02759 | 1.26 | 125 | charge | pad | -2.884 | -4.158 | 4.199 | 8.847 | -0.4158 | 0.4199 | 0.9406 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut4mA.01c2p | 0.02759 | 1.26 | 125 | core_supply | vdd | -0.5241 | -0.008823 | 0.01317 | 0.005162 | -0.0008823 | 0.001317 | 0.02272 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut4mA.01c2p | 0.02759 | 1.26 | 125 | gate_drive | vss | -1.887 | -0.5681 | 0.5681 | 0.2852 | -0.05681 | 0.05681 | 0.1689 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut4mA.01c2p | 0.02 | 1 | 150 (extrapolated) | short_circuit_rise | iovss | 0.1667 | -0.121 | 0.2245 | 0.02467 | -0.0121 | 0.02245 | 0.04967 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut4mA.01c2p | 0.02 | 1 | 150 (extrapolated) | charge | pad | -2.662 | -3.3 | 3.336 | 6.436 | -0.33 | 0.3336 | 0.8022 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut4mA.01c2p | 0.02 | 1 | 150 (extrapolated) | core_supply | vdd | -0.6887 | -0.008323 | 0.01407 | 0.006902 | -0.0008323 | 0.001407 | 0.02627 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut4mA.01c2p | 0.02 | 1 | 150 (extrapolated) | gate_drive | vss | -2.092 | -0.5746 | 0.5746 | 0.2827 | -0.05746 | 0.05746 | 0.1681 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut4mA.01c2p | 0.02 | 1.26 | 150 (extrapolated) | short_circuit_rise | iovss | 0.1627 | -0.1222 | 0.2235 | 0.0214 | -0.01222 | 0.02235 | 0.04626 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut4mA.01c2p | 0.02 | 1.26 | 150 (extrapolated) | charge | pad | -2.752 | -4.158 | 4.197 | 8.438 | -0.4158 | 0.4197 | 0.9186 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut4mA.01c2p | 0.02 | 1.26 | 150 (extrapolated) | core_supply | vdd | -0.6887 | -0.008308 | 0.01408 | 0.006902 | -0.0008308 | 0.001408 | 0.02627 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut4mA.01c2p | 0.02 | 1.26 | 150 (extrapolated) | gate_drive | vss | -2.092 | -0.5746 | 0.5746 | 0.2817 | -0.05746 | 0.05746 | 0.1678 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut4mA.01c2p | 0.02759 | 1 | 150 (extrapolated) | short_circuit_rise | iovss | 0.1667 | -0.121 | 0.2245 | 0.02467 | -0.0121 | 0.02245 | 0.04967 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut4mA.01c2p | 0.02759 | 1 | 150 (extrapolated) | charge | pad | -2.662 | -3.3 | 3.336 | 6.436 | -0.33 | 0.3336 | 0.8022 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut4mA.01c2p | 0.02759 | 1 | 150 (extrapolated) | core_supply | vdd | -0.5215 | -0.008626 | 0.01319 | 0.005092 | -0.0008626 | 0.001319 | 0.02256 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut4mA.01c2p | 0.02759 | 1 | 150 (extrapolated) | gate_drive | vss | -1.844 | -0.5741 | 0.5741 | 0.2768 | -0.05741 | 0.05741 | 0.1664 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut4mA.01c2p | 0.02759 | 1.26 | 150 (extrapolated) | short_circuit_rise | iovss | 0.1628 | -0.1222 | 0.2234 | 0.0214 | -0.01222 | 0.02234 | 0.04626 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut4mA.01c2p | 0.02759 | 1.26 | 150 (extrapolated) | charge | pad | -2.752 | -4.158 | 4.197 | 8.438 | -0.4158 | 0.4197 | 0.9186 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut4mA.01c2p | 0.02759 | 1.26 | 150 (extrapolated) | core_supply | vdd | -0.5215 | -0.008611 | 0.01321 | 0.005092 | -0.0008611 | 0.001321 | 0.02256 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut4mA.01c2p | 0.02759 | 1.26 | 150 (extrapolated) | gate_drive | vss | -1.844 | -0.5741 | 0.5741 | 0.2758 | -0.05741 | 0.05741 | 0.1661 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut4mA.10c2p | 0.02 | 1 | 25 | short_circuit_fall | iovdd | 1.08 | 0.6093 | 0.6104 | 0.3329 | 0.06093 | 0.06104 | 0.1825 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut4mA.10c2p | 0.02 | 1 | 25 | discharge | pad | 3.501 | 3.3 | 3.325 | 8.768 | 0.33 | 0.3325 | 0.9364 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut4mA.10c2p | 0.02 | 1 | 25 | core_supply | vdd | 1.964 | 0.04005 | 0.04008 | 0.03928 | 0.004005 | 0.004008 | 0.06268 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut4mA.10c2p | 0.02 | 1.26 | 25 | short_circuit_fall | iovdd | 0.9978 | 0.6017 | 0.6029 | 0.3045 | 0.06017 | 0.06029 | 0.1745 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut4mA.10c2p | 0.02 | 1.26 | 25 | discharge | pad | 3.588 | 4.158 | 4.185 | 11.45 | 0.4158 | 0.4185 | 1.07 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut4mA.10c2p | 0.02 | 1.26 | 25 | core_supply | vdd | 1.964 | 0.04005 | 0.04008 | 0.03928 | 0.004005 | 0.004008 | 0.06268 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut4mA.10c2p | 0.02759 | 1 | 25 | short_circuit_fall | iovdd | 1.08 | 0.6091 | 0.6101 | 0.3328 | 0.06091 | 0.06101 | 0.1824 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut4mA.10c2p | 0.02759 | 1 | 25 | discharge | pad | 3.501 | 3.3 | 3.325 | 8.768 | 0.33 | 0.3325 | 0.9364 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut4mA.10c2p | 0.02759 | 1 | 25 | core_supply | vdd | 1.719 | 0.03985 | 0.03989 | 0.03505 | 0.003985 | 0.003989 | 0.0592 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut4mA.10c2p | 0.02759 | 1.26 | 25 | short_circuit_fall | iovdd | 0.9976 | 0.6015 | 0.6025 | 0.3044 | 0.06015 | 0.06025 | 0.1745 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut4mA.10c2p | 0.02759 | 1.26 | 25 | discharge | pad | 3.588 | 4.158 | 4.185 | 11.45 | 0.4158 | 0.4185 | 1.07 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut4mA.10c2p | 0.02759 | 1.26 | 25 | core_supply | vdd | 1.719 | 0.03985 | 0.03989 | 0.03505 | 0.003985 | 0.003989 | 0.0592 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut4mA.10c2p | 0.02 | 1 | 85 | short_circuit_fall | iovdd | 0.945 | 0.6166 | 0.6177 | 0.2962 | 0.06166 | 0.06177 | 0.1721 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut4mA.10c2p | 0.02 | 1 | 85 | discharge | pad | 2.994 | 3.3 | 3.324 | 7.41 | 0.33 | 0.3324 | 0.8608 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut4mA.10c2p | 0.02 | 1 | 85 | core_supply | vdd | 1.911 | 0.04037 | 0.04037 | 0.03856 | 0.004037 | 0.004037 | 0.0621 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut4mA.10c2p | 0.02 | 1.26 | 85 | short_circuit_fall | iovdd | 0.872 | 0.6089 | 0.6101 | 0.2708 | 0.06089 | 0.06101 | 0.1646 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut4mA.10c2p | 0.02 | 1.26 | 85 | discharge | pad | 3.075 | 4.158 | 4.184 | 9.683 | 0.4158 | 0.4184 | 0.984 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut4mA.10c2p | 0.02 | 1.26 | 85 | core_supply | vdd | 1.911 | 0.04037 | 0.04037 | 0.03856 | 0.004037 | 0.004037 | 0.0621 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut4mA.10c2p | 0.02759 | 1 | 85 | short_circuit_fall | iovdd | 0.9451 | 0.6164 | 0.6174 | 0.2961 | 0.06164 | 0.06174 | 0.1721 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut4mA.10c2p | 0.02759 | 1 | 85 | discharge | pad | 2.994 | 3.3 | 3.324 | 7.41 | 0.33 | 0.3324 | 0.8608 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut4mA.10c2p | 0.02759 | 1 | 85 | core_supply | vdd | 1.672 | 0.0402 | 0.0402 | 0.0344 | 0.00402 | 0.00402 | 0.05865 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut4mA.10c2p | 0.02759 | 1.26 | 85 | short_circuit_fall | iovdd | 0.8719 | 0.6088 | 0.6098 | 0.2707 | 0.06088 | 0.06098 | 0.1645 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut4mA.10c2p | 0.02759 | 1.26 | 85 | discharge | pad | 3.075 | 4.158 | 4.184 | 9.683 | 0.4158 | 0.4184 | 0.984 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut4mA.10c2p | 0.02759 | 1.26 | 85 | core_supply | vdd | 1.672 | 0.0402 | 0.0402 | 0.0344 | 0.00402 | 0.00402 | 0.05865 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut4mA.10c2p | 0.02 | 1 | 125 | short_circuit_fall | iovdd | 0.8704 | 0.6192 | 0.6204 | 0.2763 | 0.06192 | 0.06204 | 0.1662 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut4mA.10c2p | 0.02 | 1 | 125 | discharge | pad | 2.71 | 3.3 | 3.324 | 6.666 | 0.33 | 0.3324 | 0.8164 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut4mA.10c2p | 0.02 | 1 | 125 | core_supply | vdd | 1.888 | 0.0407 | 0.0407 | 0.03852 | 0.00407 | 0.00407 | 0.06206 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut4mA.10c2p | 0.02 | 1.26 | 125 | short_circuit_fall | iovdd | 0.8029 | 0.6116 | 0.6128 | 0.2526 | 0.06116 | 0.06128 | 0.1589 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut4mA.10c2p | 0.02 | 1.26 | 125 | discharge | pad | 2.787 | 4.158 | 4.184 | 8.713 | 0.4158 | 0.4184 | 0.9334 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut4mA.10c2p | 0.02 | 1.26 | 125 | core_supply | vdd | 1.888 | 0.0407 | 0.0407 | 0.03852 | 0.00407 | 0.00407 | 0.06206 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut4mA.10c2p | 0.02759 | 1 | 125 | short_circuit_fall | iovdd | 0.8703 | 0.619 | 0.62 | 0.2763 | 0.0619 | 0.062 | 0.1662 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut4mA.10c2p | 0.02759 | 1 | 125 | discharge | pad | 2.711 | 3.3 | 3.324 | 6.666 | 0.33 | 0.3324 | 0.8164 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut4mA.10c2p | 0.02759 | 1 | 125 | core_supply | vdd | 1.651 | 0.04056 | 0.04056 | 0.03437 | 0.004056 | 0.004056 | 0.05862 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut4mA.10c2p | 0.02759 | 1.26 | 125 | short_circuit_fall | iovdd | 0.8028 | 0.6114 | 0.6125 | 0.2525 | 0.06114 | 0.06125 | 0.1589 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut4mA.10c2p | 0.02759 | 1.26 | 125 | discharge | pad | 2.787 | 4.158 | 4.184 | 8.713 | 0.4158 | 0.4184 | 0.9334 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut4mA.10c2p | 0.02759 | 1.26 | 125 | core_supply | vdd | 1.651 | 0.04056 | 0.04056 | 0.03437 | 0.004056 | 0.004056 | 0.05862 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut4mA.10c2p | 0.02 | 1 | 150 (extrapolated) | short_circuit_fall | iovdd | 0.8291 | 0.6199 | 0.6211 | 0.2655 | 0.06199 | 0.06211 | 0.1629 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut4mA.10c2p | 0.02 | 1 | 150 (extrapolated) | discharge | pad | 2.552 | 3.3 | 3.323 | 6.256 | 0.33 | 0.3323 | 0.7909 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut4mA.10c2p | 0.02 | 1 | 150 (extrapolated) | core_supply | vdd | 1.878 | 0.04098 | 0.04098 | 0.03864 | 0.004098 | 0.004098 | 0.06216 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut4mA.10c2p | 0.02 | 1.26 | 150 (extrapolated) | short_circuit_fall | iovdd | 0.765 | 0.6123 | 0.6135 | 0.2427 | 0.06123 | 0.06135 | 0.1558 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut4mA.10c2p | 0.02 | 1.26 | 150 (extrapolated) | discharge | pad | 2.627 | 4.158 | 4.183 | 8.178 | 0.4158 | 0.4183 | 0.9043 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut4mA.10c2p | 0.02 | 1.26 | 150 (extrapolated) | core_supply | vdd | 1.878 | 0.04099 | 0.04099 | 0.03864 | 0.004099 | 0.004099 | 0.06216 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut4mA.10c2p | 0.02759 | 1 | 150 (extrapolated) | short_circuit_fall | iovdd | 0.8291 | 0.6197 | 0.6208 | 0.2654 | 0.06197 | 0.06208 | 0.1629 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut4mA.10c2p | 0.02759 | 1 | 150 (extrapolated) | discharge | pad | 2.552 | 3.3 | 3.323 | 6.256 | 0.33 | 0.3323 | 0.7909 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut4mA.10c2p | 0.02759 | 1 | 150 (extrapolated) | core_supply | vdd | 1.64 | 0.04086 | 0.04086 | 0.03449 | 0.004086 | 0.004086 | 0.05873 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut4mA.10c2p | 0.02759 | 1.26 | 150 (extrapolated) | short_circuit_fall | iovdd | 0.765 | 0.6121 | 0.6132 | 0.2426 | 0.06121 | 0.06132 | 0.1558 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut4mA.10c2p | 0.02759 | 1.26 | 150 (extrapolated) | discharge | pad | 2.627 | 4.158 | 4.183 | 8.178 | 0.4158 | 0.4183 | 0.9043 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut4mA.10c2p | 0.02759 | 1.26 | 150 (extrapolated) | core_supply | vdd | 1.64 | 0.04087 | 0.04087 | 0.03449 | 0.004087 | 0.004087 | 0.05873 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut30mA.01c2p | 0.02 | 2 | 25 | short_circuit_rise | iovss | 0.8432 | 0.1683 | 0.5679 | 0.2609 | 0.01683 | 0.05679 | 0.1615 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut30mA.01c2p | 0.02 | 2 | 25 | charge | pad | -10.93 | -6.6 | 6.666 | 50.95 | -0.66 | 0.6666 | 2.257 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut30mA.01c2p | 0.02 | 2 | 25 | core_supply | vdd | -0.7061 | -0.008793 | 0.0139 | 0.007191 | -0.0008793 | 0.00139 | 0.02682 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut30mA.01c2p | 0.02 | 2 | 25 | gate_drive | vss | -2.32 | -2.649 | 2.649 | 2.986 | -0.2649 | 0.2649 | 0.5465 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut30mA.01c2p | 0.02 | 2.632 | 25 | short_circuit_rise | iovss | 0.8219 | 0.1799 | 0.5674 | 0.2521 | 0.01799 | 0.05674 | 0.1588 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut30mA.01c2p | 0.02 | 2.632 | 25 | charge | pad | -12.62 | -8.686 | 8.769 | 77.42 | -0.8686 | 0.8769 | 2.782 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut30mA.01c2p | 0.02 | 2.632 | 25 | core_supply | vdd | -0.7061 | -0.008793 | 0.0139 | 0.007191 | -0.0008793 | 0.00139 | 0.02682 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut30mA.01c2p | 0.02 | 2.632 | 25 | gate_drive | vss | -2.32 | -2.649 | 2.649 | 2.961 | -0.2649 | 0.2649 | 0.5442 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut30mA.01c2p | 0.02759 | 2 | 25 | short_circuit_rise | iovss | 0.8431 | 0.1683 | 0.5679 | 0.2609 | 0.01683 | 0.05679 | 0.1615 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut30mA.01c2p | 0.02759 | 2 | 25 | charge | pad | -10.93 | -6.6 | 6.666 | 50.95 | -0.66 | 0.6666 | 2.257 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut30mA.01c2p | 0.02759 | 2 | 25 | core_supply | vdd | -0.5359 | -0.009253 | 0.0134 | 0.005459 | -0.0009253 | 0.00134 | 0.02336 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut30mA.01c2p | 0.02759 | 2 | 25 | gate_drive | vss | -2.081 | -2.648 | 2.648 | 2.98 | -0.2648 | 0.2648 | 0.5459 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut30mA.01c2p | 0.02759 | 2.632 | 25 | short_circuit_rise | iovss | 0.8219 | 0.1799 | 0.5674 | 0.2521 | 0.01799 | 0.05674 | 0.1588 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut30mA.01c2p | 0.02759 | 2.632 | 25 | charge | pad | -12.62 | -8.686 | 8.769 | 77.42 | -0.8686 | 0.8769 | 2.782 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut30mA.01c2p | 0.02759 | 2.632 | 25 | core_supply | vdd | -0.5359 | -0.009253 | 0.0134 | 0.005459 | -0.0009253 | 0.00134 | 0.02336 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut30mA.01c2p | 0.02759 | 2.632 | 25 | gate_drive | vss | -2.081 | -2.648 | 2.648 | 2.955 | -0.2648 | 0.2648 | 0.5436 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut30mA.01c2p | 0.02 | 2 | 85 | short_circuit_rise | iovss | 0.7116 | 0.138 | 0.551 | 0.2155 | 0.0138 | 0.0551 | 0.1468 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut30mA.01c2p | 0.02 | 2 | 85 | charge | pad | -9.594 | -6.6 | 6.667 | 44.75 | -0.66 | 0.6667 | 2.115 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut30mA.01c2p | 0.02 | 2 | 85 | core_supply | vdd | -0.6974 | -0.008615 | 0.01389 | 0.007038 | -0.0008615 | 0.001389 | 0.02653 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut30mA.01c2p | 0.02 | 2 | 85 | gate_drive | vss | -2.21 | -2.668 | 2.668 | 2.664 | -0.2668 | 0.2668 | 0.5162 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut30mA.01c2p | 0.02 | 2.632 | 85 | short_circuit_rise | iovss | 0.6934 | 0.1517 | 0.5482 | 0.2063 | 0.01517 | 0.05482 | 0.1436 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut30mA.01c2p | 0.02 | 2.632 | 85 | charge | pad | -11.06 | -8.686 | 8.769 | 67.93 | -0.8686 | 0.8769 | 2.606 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut30mA.01c2p | 0.02 | 2.632 | 85 | core_supply | vdd | -0.6974 | -0.008615 | 0.01389 | 0.007038 | -0.0008615 | 0.001389 | 0.02653 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut30mA.01c2p | 0.02 | 2.632 | 85 | gate_drive | vss | -2.21 | -2.668 | 2.668 | 2.641 | -0.2668 | 0.2668 | 0.5139 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut30mA.01c2p | 0.02759 | 2 | 85 | short_circuit_rise | iovss | 0.7117 | 0.138 | 0.551 | 0.2155 | 0.0138 | 0.0551 | 0.1468 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut30mA.01c2p | 0.02759 | 2 | 85 | charge | pad | -9.594 | -6.6 | 6.667 | 44.75 | -0.66 | 0.6667 | 2.115 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut30mA.01c2p | 0.02759 | 2 | 85 | core_supply | vdd | -0.5283 | -0.009014 | 0.01325 | 0.005277 | -0.0009014 | 0.001325 | 0.02297 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut30mA.01c2p | 0.02759 | 2 | 85 | gate_drive | vss | -1.964 | -2.667 | 2.667 | 2.658 | -0.2667 | 0.2667 | 0.5156 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut30mA.01c2p | 0.02759 | 2.632 | 85 | short_circuit_rise | iovss | 0.6934 | 0.1517 | 0.5482 | 0.2063 | 0.01517 | 0.05482 | 0.1436 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut30mA.01c2p | 0.02759 | 2.632 | 85 | charge | pad | -11.06 | -8.686 | 8.769 | 67.93 | -0.8686 | 0.8769 | 2.606 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut30mA.01c2p | 0.02759 | 2.632 | 85 | core_supply | vdd | -0.5283 | -0.009014 | 0.01325 | 0.005277 | -0.0009014 | 0.001325 | 0.02297 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut30mA.01c2p | 0.02759 | 2.632 | 85 | gate_drive | vss | -1.964 | -2.667 | 2.667 | 2.634 | -0.2667 | 0.2667 | 0.5133 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut30mA.01c2p | 0.02 | 2 | 125 | short_circuit_rise | iovss | 0.6312 | 0.1118 | 0.5399 | 0.1888 | 0.01118 | 0.05399 | 0.1374 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut30mA.01c2p | 0.02 | 2 | 125 | charge | pad | -8.811 | -6.6 | 6.666 | 41.09 | -0.66 | 0.6666 | 2.027 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut30mA.01c2p | 0.02 | 2 | 125 | core_supply | vdd | -0.692 | -0.008405 | 0.01403 | 0.006952 | -0.0008405 | 0.001403 | 0.02637 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut30mA.01c2p | 0.02 | 2 | 125 | gate_drive | vss | -2.138 | -2.683 | 2.683 | 2.469 | -0.2683 | 0.2683 | 0.4969 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut30mA.01c2p | 0.02 | 2.632 | 125 | short_circuit_rise | iovss | 0.6152 | 0.128 | 0.5346 | 0.1788 | 0.0128 | 0.05346 | 0.1337 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut30mA.01c2p | 0.02 | 2.632 | 125 | charge | pad | -10.15 | -8.686 | 8.767 | 62.36 | -0.8686 | 0.8767 | 2.497 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut30mA.01c2p | 0.02 | 2.632 | 125 | core_supply | vdd | -0.692 | -0.008405 | 0.01403 | 0.006952 | -0.0008405 | 0.001403 | 0.02637 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut30mA.01c2p | 0.02 | 2.632 | 125 | gate_drive | vss | -2.138 | -2.683 | 2.683 | 2.446 | -0.2683 | 0.2683 | 0.4946 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut30mA.01c2p | 0.02759 | 2 | 125 | short_circuit_rise | iovss | 0.6312 | 0.1118 | 0.5399 | 0.1888 | 0.01118 | 0.05399 | 0.1374 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut30mA.01c2p | 0.02759 | 2 | 125 | charge | pad | -8.811 | -6.6 | 6.666 | 41.09 | -0.66 | 0.6666 | 2.027 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut30mA.01c2p | 0.02759 | 2 | 125 | core_supply | vdd | -0.524 | -0.008748 | 0.01324 | 0.005163 | -0.0008748 | 0.001324 | 0.02272 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut30mA.01c2p | 0.02759 | 2 | 125 | gate_drive | vss | -1.891 | -2.683 | 2.683 | 2.463 | -0.2683 | 0.2683 | 0.4963 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut30mA.01c2p | 0.02759 | 2.632 | 125 | short_circuit_rise | iovss | 0.6152 | 0.128 | 0.5346 | 0.1788 | 0.0128 | 0.05346 | 0.1337 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut30mA.01c2p | 0.02759 | 2.632 | 125 | charge | pad | -10.15 | -8.686 | 8.767 | 62.36 | -0.8686 | 0.8767 | 2.497 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut30mA.01c2p | 0.02759 | 2.632 | 125 | core_supply | vdd | -0.524 | -0.008747 | 0.01324 | 0.005163 | -0.0008747 | 0.001324 | 0.02272 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut30mA.01c2p | 0.02759 | 2.632 | 125 | gate_drive | vss | -1.891 | -2.683 | 2.683 | 2.44 | -0.2683 | 0.2683 | 0.494 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut30mA.01c2p | 0.02 | 2 | 150 (extrapolated) | short_circuit_rise | iovss | 0.5837 | 0.09259 | 0.5334 | 0.174 | 0.009259 | 0.05334 | 0.1319 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut30mA.01c2p | 0.02 | 2 | 150 (extrapolated) | charge | pad | -8.364 | -6.6 | 6.664 | 39 | -0.66 | 0.6664 | 1.975 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut30mA.01c2p | 0.02 | 2 | 150 (extrapolated) | core_supply | vdd | -0.6886 | -0.008115 | 0.01428 | 0.006901 | -0.0008115 | 0.001428 | 0.02627 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut30mA.01c2p | 0.02 | 2 | 150 (extrapolated) | gate_drive | vss | -2.097 | -2.695 | 2.695 | 2.356 | -0.2695 | 0.2695 | 0.4854 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut30mA.01c2p | 0.02 | 2.632 | 150 (extrapolated) | short_circuit_rise | iovss | 0.5692 | 0.1108 | 0.5262 | 0.1632 | 0.01108 | 0.05262 | 0.1278 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut30mA.01c2p | 0.02 | 2.632 | 150 (extrapolated) | charge | pad | -9.633 | -8.686 | 8.765 | 59.17 | -0.8686 | 0.8765 | 2.432 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut30mA.01c2p | 0.02 | 2.632 | 150 (extrapolated) | core_supply | vdd | -0.6886 | -0.008113 | 0.01428 | 0.006901 | -0.0008113 | 0.001428 | 0.02627 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut30mA.01c2p | 0.02 | 2.632 | 150 (extrapolated) | gate_drive | vss | -2.097 | -2.695 | 2.695 | 2.334 | -0.2695 | 0.2695 | 0.4831 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut30mA.01c2p | 0.02759 | 2 | 150 (extrapolated) | short_circuit_rise | iovss | 0.5837 | 0.09259 | 0.5334 | 0.174 | 0.009259 | 0.05334 | 0.1319 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut30mA.01c2p | 0.02759 | 2 | 150 (extrapolated) | charge | pad | -8.364 | -6.6 | 6.664 | 39 | -0.66 | 0.6664 | 1.975 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut30mA.01c2p | 0.02759 | 2 | 150 (extrapolated) | core_supply | vdd | -0.5214 | -0.008414 | 0.0134 | 0.005092 | -0.0008414 | 0.00134 | 0.02257 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut30mA.01c2p | 0.02759 | 2 | 150 (extrapolated) | gate_drive | vss | -1.848 | -2.694 | 2.694 | 2.35 | -0.2694 | 0.2694 | 0.4847 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut30mA.01c2p | 0.02759 | 2.632 | 150 (extrapolated) | short_circuit_rise | iovss | 0.5692 | 0.1108 | 0.5261 | 0.1632 | 0.01108 | 0.05261 | 0.1278 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut30mA.01c2p | 0.02759 | 2.632 | 150 (extrapolated) | charge | pad | -9.633 | -8.686 | 8.765 | 59.17 | -0.8686 | 0.8765 | 2.432 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut30mA.01c2p | 0.02759 | 2.632 | 150 (extrapolated) | core_supply | vdd | -0.5214 | -0.008412 | 0.01341 | 0.005092 | -0.0008412 | 0.001341 | 0.02257 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut30mA.01c2p | 0.02759 | 2.632 | 150 (extrapolated) | gate_drive | vss | -1.848 | -2.694 | 2.694 | 2.328 | -0.2694 | 0.2694 | 0.4825 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut30mA.10c2p | 0.02 | 2 | 25 | short_circuit_fall | iovdd | 16.62 | 16.75 | 16.75 | 196.3 | 1.675 | 1.675 | 4.431 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut30mA.10c2p | 0.02 | 2 | 25 | discharge | pad | 7.817 | 6.6 | 6.643 | 33.79 | 0.66 | 0.6643 | 1.838 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut30mA.10c2p | 0.02 | 2 | 25 | core_supply | vdd | 1.964 | 0.04005 | 0.0401 | 0.03929 | 0.004005 | 0.00401 | 0.06268 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut30mA.10c2p | 0.02 | 2.632 | 25 | short_circuit_fall | iovdd | 15.93 | 16.16 | 16.17 | 181.4 | 1.616 | 1.617 | 4.259 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut30mA.10c2p | 0.02 | 2.632 | 25 | discharge | pad | 9.509 | 8.686 | 8.737 | 55.5 | 0.8686 | 0.8737 | 2.356 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut30mA.10c2p | 0.02 | 2.632 | 25 | core_supply | vdd | 1.964 | 0.04005 | 0.0401 | 0.03929 | 0.004005 | 0.00401 | 0.06268 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut30mA.10c2p | 0.02759 | 2 | 25 | short_circuit_fall | iovdd | 16.62 | 16.75 | 16.75 | 196.3 | 1.675 | 1.675 | 4.431 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut30mA.10c2p | 0.02759 | 2 | 25 | discharge | pad | 7.817 | 6.6 | 6.643 | 33.79 | 0.66 | 0.6643 | 1.838 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut30mA.10c2p | 0.02759 | 2 | 25 | core_supply | vdd | 1.719 | 0.03985 | 0.03991 | 0.03506 | 0.003985 | 0.003991 | 0.05921 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut30mA.10c2p | 0.02759 | 2.632 | 25 | short_circuit_fall | iovdd | 15.93 | 16.17 | 16.17 | 181.4 | 1.617 | 1.617 | 4.259 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut30mA.10c2p | 0.02759 | 2.632 | 25 | discharge | pad | 9.509 | 8.686 | 8.737 | 55.5 | 0.8686 | 0.8737 | 2.356 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut30mA.10c2p | 0.02759 | 2.632 | 25 | core_supply | vdd | 1.719 | 0.03985 | 0.03991 | 0.03506 | 0.003985 | 0.003991 | 0.05921 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut30mA.10c2p | 0.02 | 2 | 85 | short_circuit_fall | iovdd | 14.42 | 16.52 | 16.52 | 167.4 | 1.652 | 1.652 | 4.092 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut30mA.10c2p | 0.02 | 2 | 85 | discharge | pad | 6.589 | 6.6 | 6.64 | 28.75 | 0.66 | 0.664 | 1.696 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut30mA.10c2p | 0.02 | 2 | 85 | core_supply | vdd | 1.911 | 0.04037 | 0.0404 | 0.03857 | 0.004037 | 0.00404 | 0.0621 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut30mA.10c2p | 0.02 | 2.632 | 85 | short_circuit_fall | iovdd | 13.82 | 15.94 | 15.94 | 154.6 | 1.594 | 1.594 | 3.932 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut30mA.10c2p | 0.02 | 2.632 | 85 | discharge | pad | 8.035 | 8.686 | 8.734 | 47.28 | 0.8686 | 0.8734 | 2.174 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut30mA.10c2p | 0.02 | 2.632 | 85 | core_supply | vdd | 1.911 | 0.04037 | 0.0404 | 0.03857 | 0.004037 | 0.00404 | 0.0621 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut30mA.10c2p | 0.02759 | 2 | 85 | short_circuit_fall | iovdd | 14.42 | 16.52 | 16.52 | 167.4 | 1.652 | 1.652 | 4.092 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut30mA.10c2p | 0.02759 | 2 | 85 | discharge | pad | 6.589 | 6.6 | 6.64 | 28.75 | 0.66 | 0.664 | 1.696 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut30mA.10c2p | 0.02759 | 2 | 85 | core_supply | vdd | 1.672 | 0.0402 | 0.04023 | 0.03441 | 0.00402 | 0.004023 | 0.05866 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut30mA.10c2p | 0.02759 | 2.632 | 85 | short_circuit_fall | iovdd | 13.82 | 15.94 | 15.94 | 154.6 | 1.594 | 1.594 | 3.932 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut30mA.10c2p | 0.02759 | 2.632 | 85 | discharge | pad | 8.035 | 8.686 | 8.734 | 47.28 | 0.8686 | 0.8734 | 2.174 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut30mA.10c2p | 0.02759 | 2.632 | 85 | core_supply | vdd | 1.672 | 0.0402 | 0.04023 | 0.03441 | 0.00402 | 0.004023 | 0.05866 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut30mA.10c2p | 0.02 | 2 | 125 | short_circuit_fall | iovdd | 13.2 | 16.46 | 16.46 | 152.4 | 1.646 | 1.646 | 3.904 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut30mA.10c2p | 0.02 | 2 | 125 | discharge | pad | 5.905 | 6.6 | 6.638 | 25.91 | 0.66 | 0.6638 | 1.61 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut30mA.10c2p | 0.02 | 2 | 125 | core_supply | vdd | 1.888 | 0.04072 | 0.04073 | 0.03852 | 0.004072 | 0.004073 | 0.06207 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut30mA.10c2p | 0.02 | 2.632 | 125 | short_circuit_fall | iovdd | 12.65 | 15.88 | 15.89 | 140.8 | 1.588 | 1.589 | 3.752 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut30mA.10c2p | 0.02 | 2.632 | 125 | discharge | pad | 7.212 | 8.686 | 8.732 | 42.66 | 0.8686 | 0.8732 | 2.065 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut30mA.10c2p | 0.02 | 2.632 | 125 | core_supply | vdd | 1.888 | 0.04072 | 0.04074 | 0.03852 | 0.004072 | 0.004074 | 0.06207 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut30mA.10c2p | 0.02759 | 2 | 125 | short_circuit_fall | iovdd | 13.2 | 16.46 | 16.46 | 152.4 | 1.646 | 1.646 | 3.904 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut30mA.10c2p | 0.02759 | 2 | 125 | discharge | pad | 5.905 | 6.6 | 6.638 | 25.91 | 0.66 | 0.6638 | 1.61 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut30mA.10c2p | 0.02759 | 2 | 125 | core_supply | vdd | 1.651 | 0.04058 | 0.04059 | 0.03437 | 0.004058 | 0.004059 | 0.05863 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut30mA.10c2p | 0.02759 | 2.632 | 125 | short_circuit_fall | iovdd | 12.65 | 15.89 | 15.89 | 140.8 | 1.589 | 1.589 | 3.752 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut30mA.10c2p | 0.02759 | 2.632 | 125 | discharge | pad | 7.212 | 8.686 | 8.732 | 42.66 | 0.8686 | 0.8732 | 2.065 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut30mA.10c2p | 0.02759 | 2.632 | 125 | core_supply | vdd | 1.651 | 0.04058 | 0.04059 | 0.03437 | 0.004058 | 0.004059 | 0.05863 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut30mA.10c2p | 0.02 | 2 | 150 (extrapolated) | short_circuit_fall | iovdd | 12.53 | 16.46 | 16.46 | 144.4 | 1.646 | 1.646 | 3.8 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut30mA.10c2p | 0.02 | 2 | 150 (extrapolated) | discharge | pad | 5.525 | 6.6 | 6.637 | 24.33 | 0.66 | 0.6637 | 1.56 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut30mA.10c2p | 0.02 | 2 | 150 (extrapolated) | core_supply | vdd | 1.878 | 0.04102 | 0.04103 | 0.03865 | 0.004102 | 0.004103 | 0.06217 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut30mA.10c2p | 0.02 | 2.632 | 150 (extrapolated) | short_circuit_fall | iovdd | 12 | 15.88 | 15.88 | 133.4 | 1.588 | 1.588 | 3.652 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut30mA.10c2p | 0.02 | 2.632 | 150 (extrapolated) | discharge | pad | 6.754 | 8.686 | 8.73 | 40.07 | 0.8686 | 0.873 | 2.002 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut30mA.10c2p | 0.02 | 2.632 | 150 (extrapolated) | core_supply | vdd | 1.878 | 0.04102 | 0.04103 | 0.03865 | 0.004102 | 0.004103 | 0.06217 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut30mA.10c2p | 0.02759 | 2 | 150 (extrapolated) | short_circuit_fall | iovdd | 12.53 | 16.46 | 16.46 | 144.4 | 1.646 | 1.646 | 3.8 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut30mA.10c2p | 0.02759 | 2 | 150 (extrapolated) | discharge | pad | 5.525 | 6.6 | 6.637 | 24.33 | 0.66 | 0.6637 | 1.56 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut30mA.10c2p | 0.02759 | 2 | 150 (extrapolated) | core_supply | vdd | 1.64 | 0.04091 | 0.04092 | 0.0345 | 0.004091 | 0.004092 | 0.05873 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut30mA.10c2p | 0.02759 | 2.632 | 150 (extrapolated) | short_circuit_fall | iovdd | 12 | 15.88 | 15.88 | 133.4 | 1.588 | 1.588 | 3.652 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut30mA.10c2p | 0.02759 | 2.632 | 150 (extrapolated) | discharge | pad | 6.754 | 8.686 | 8.73 | 40.07 | 0.8686 | 0.873 | 2.002 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut30mA.10c2p | 0.02759 | 2.632 | 150 (extrapolated) | core_supply | vdd | 1.64 | 0.04091 | 0.04092 | 0.0345 | 0.004091 | 0.004092 | 0.05873 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02 | 1 | 25 | short_circuit_rise | iovss | 0.6685 | 0.0648 | 0.4231 | 0.1595 | 0.00648 | 0.04231 | 0.1263 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02 | 1 | 25 | charge | pad | -6.619 | -2.777 | 2.821 | 12.9 | -0.2777 | 0.2821 | 1.136 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02 | 1 | 25 | core_supply | vdd | 1.032 | 0.03866 | 0.05692 | 0.03744 | 0.003866 | 0.005692 | 0.06119 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02 | 1 | 25 | gate_drive | vss | -2.242 | -1.558 | 1.558 | 1.515 | -0.1558 | 0.1558 | 0.3892 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02 | 1.26 | 25 | short_circuit_rise | iovss | 0.6502 | 0.06254 | 0.4256 | 0.1538 | 0.006254 | 0.04256 | 0.124 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02 | 1.26 | 25 | charge | pad | -7.62 | -3.635 | 3.689 | 19.5 | -0.3635 | 0.3689 | 1.396 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02 | 1.26 | 25 | core_supply | vdd | 1.032 | 0.03866 | 0.05692 | 0.03744 | 0.003866 | 0.005692 | 0.06119 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02 | 1.26 | 25 | gate_drive | vss | -2.242 | -1.558 | 1.558 | 1.497 | -0.1558 | 0.1558 | 0.3869 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02759 | 1 | 25 | short_circuit_rise | iovss | 0.6682 | 0.06464 | 0.4229 | 0.1593 | 0.006464 | 0.04229 | 0.1262 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02759 | 1 | 25 | charge | pad | -6.619 | -2.777 | 2.821 | 12.9 | -0.2777 | 0.2821 | 1.136 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02759 | 1 | 25 | core_supply | vdd | 1.03 | 0.0383 | 0.05623 | 0.03576 | 0.00383 | 0.005623 | 0.0598 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02759 | 1 | 25 | gate_drive | vss | -1.897 | -1.558 | 1.558 | 1.509 | -0.1558 | 0.1558 | 0.3885 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02759 | 1.26 | 25 | short_circuit_rise | iovss | 0.6499 | 0.06241 | 0.4254 | 0.1536 | 0.006241 | 0.04254 | 0.1239 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02759 | 1.26 | 25 | charge | pad | -7.62 | -3.635 | 3.689 | 19.5 | -0.3635 | 0.3689 | 1.396 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02759 | 1.26 | 25 | core_supply | vdd | 1.03 | 0.0383 | 0.05624 | 0.03576 | 0.00383 | 0.005624 | 0.0598 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02759 | 1.26 | 25 | gate_drive | vss | -1.897 | -1.558 | 1.558 | 1.492 | -0.1558 | 0.1558 | 0.3862 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02 | 1 | 85 | short_circuit_rise | iovss | 0.5624 | 0.05057 | 0.4099 | 0.133 | 0.005057 | 0.04099 | 0.1153 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02 | 1 | 85 | charge | pad | -5.772 | -2.777 | 2.821 | 11.25 | -0.2777 | 0.2821 | 1.061 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02 | 1 | 85 | core_supply | vdd | 0.9921 | 0.03922 | 0.0575 | 0.03626 | 0.003922 | 0.00575 | 0.06022 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02 | 1 | 85 | gate_drive | vss | -2.144 | -1.572 | 1.572 | 1.352 | -0.1572 | 0.1572 | 0.3677 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02 | 1.26 | 85 | short_circuit_rise | iovss | 0.5471 | 0.04912 | 0.4138 | 0.1282 | 0.004912 | 0.04138 | 0.1132 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02 | 1.26 | 85 | charge | pad | -6.644 | -3.635 | 3.689 | 17.01 | -0.3635 | 0.3689 | 1.304 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02 | 1.26 | 85 | core_supply | vdd | 0.9921 | 0.03922 | 0.0575 | 0.03626 | 0.003922 | 0.00575 | 0.06022 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02 | 1.26 | 85 | gate_drive | vss | -2.144 | -1.572 | 1.572 | 1.336 | -0.1572 | 0.1572 | 0.3656 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02759 | 1 | 85 | short_circuit_rise | iovss | 0.5622 | 0.0504 | 0.4096 | 0.1329 | 0.00504 | 0.04096 | 0.1153 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02759 | 1 | 85 | charge | pad | -5.773 | -2.777 | 2.821 | 11.25 | -0.2777 | 0.2821 | 1.061 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02759 | 1 | 85 | core_supply | vdd | 0.9848 | 0.03886 | 0.05671 | 0.03456 | 0.003886 | 0.005671 | 0.05879 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02759 | 1 | 85 | gate_drive | vss | -1.814 | -1.572 | 1.572 | 1.347 | -0.1572 | 0.1572 | 0.367 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02759 | 1.26 | 85 | short_circuit_rise | iovss | 0.5469 | 0.04898 | 0.4136 | 0.1281 | 0.004898 | 0.04136 | 0.1132 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02759 | 1.26 | 85 | charge | pad | -6.643 | -3.635 | 3.689 | 17.01 | -0.3635 | 0.3689 | 1.304 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02759 | 1.26 | 85 | core_supply | vdd | 0.9848 | 0.03886 | 0.05671 | 0.03456 | 0.003886 | 0.005671 | 0.05879 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02759 | 1.26 | 85 | gate_drive | vss | -1.814 | -1.572 | 1.572 | 1.331 | -0.1572 | 0.1572 | 0.3649 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02 | 1 | 125 | short_circuit_rise | iovss | 0.4974 | 0.04061 | 0.3975 | 0.1165 | 0.004061 | 0.03975 | 0.1079 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02 | 1 | 125 | charge | pad | -5.28 | -2.777 | 2.82 | 10.29 | -0.2777 | 0.282 | 1.014 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02 | 1 | 125 | core_supply | vdd | 0.9683 | 0.0399 | 0.05827 | 0.03573 | 0.00399 | 0.005827 | 0.05978 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02 | 1 | 125 | gate_drive | vss | -2.08 | -1.583 | 1.583 | 1.256 | -0.1583 | 0.1583 | 0.3544 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02 | 1.26 | 125 | short_circuit_rise | iovss | 0.4845 | 0.04004 | 0.4028 | 0.1123 | 0.004004 | 0.04028 | 0.106 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02 | 1.26 | 125 | charge | pad | -6.079 | -3.635 | 3.688 | 15.57 | -0.3635 | 0.3688 | 1.248 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02 | 1.26 | 125 | core_supply | vdd | 0.9683 | 0.03991 | 0.05827 | 0.03573 | 0.003991 | 0.005827 | 0.05978 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02 | 1.26 | 125 | gate_drive | vss | -2.08 | -1.583 | 1.583 | 1.242 | -0.1583 | 0.1583 | 0.3524 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02759 | 1 | 125 | short_circuit_rise | iovss | 0.4972 | 0.04044 | 0.3972 | 0.1163 | 0.004044 | 0.03972 | 0.1079 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02759 | 1 | 125 | charge | pad | -5.281 | -2.777 | 2.82 | 10.29 | -0.2777 | 0.282 | 1.015 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02759 | 1 | 125 | core_supply | vdd | 0.969 | 0.03955 | 0.05739 | 0.03402 | 0.003955 | 0.005739 | 0.05832 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02759 | 1 | 125 | gate_drive | vss | -1.762 | -1.583 | 1.583 | 1.251 | -0.1583 | 0.1583 | 0.3537 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02759 | 1.26 | 125 | short_circuit_rise | iovss | 0.4843 | 0.03989 | 0.4026 | 0.1122 | 0.003989 | 0.04026 | 0.1059 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02759 | 1.26 | 125 | charge | pad | -6.079 | -3.635 | 3.688 | 15.57 | -0.3635 | 0.3688 | 1.248 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02759 | 1.26 | 125 | core_supply | vdd | 0.969 | 0.03955 | 0.05739 | 0.03402 | 0.003955 | 0.005739 | 0.05832 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02759 | 1.26 | 125 | gate_drive | vss | -1.762 | -1.583 | 1.583 | 1.237 | -0.1583 | 0.1583 | 0.3517 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02 | 1 | 150 (extrapolated) | short_circuit_rise | iovss | 0.459 | 0.0341 | 0.3877 | 0.1065 | 0.00341 | 0.03877 | 0.1032 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02 | 1 | 150 (extrapolated) | charge | pad | -5.002 | -2.777 | 2.818 | 9.747 | -0.2777 | 0.2818 | 0.9873 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02 | 1 | 150 (extrapolated) | core_supply | vdd | 0.9553 | 0.04065 | 0.05908 | 0.03555 | 0.004065 | 0.005908 | 0.05962 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02 | 1 | 150 (extrapolated) | gate_drive | vss | -2.042 | -1.592 | 1.592 | 1.202 | -0.1592 | 0.1592 | 0.3467 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02 | 1.26 | 150 (extrapolated) | short_circuit_rise | iovss | 0.4475 | 0.03423 | 0.3941 | 0.1027 | 0.003423 | 0.03941 | 0.1013 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02 | 1.26 | 150 (extrapolated) | charge | pad | -5.76 | -3.635 | 3.686 | 14.74 | -0.3635 | 0.3686 | 1.214 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02 | 1.26 | 150 (extrapolated) | core_supply | vdd | 0.9553 | 0.04065 | 0.05909 | 0.03555 | 0.004065 | 0.005909 | 0.05962 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02 | 1.26 | 150 (extrapolated) | gate_drive | vss | -2.042 | -1.592 | 1.592 | 1.188 | -0.1592 | 0.1592 | 0.3447 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02759 | 1 | 150 (extrapolated) | short_circuit_rise | iovss | 0.4588 | 0.03392 | 0.3874 | 0.1064 | 0.003392 | 0.03874 | 0.1031 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02759 | 1 | 150 (extrapolated) | charge | pad | -5.003 | -2.777 | 2.818 | 9.747 | -0.2777 | 0.2818 | 0.9873 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02759 | 1 | 150 (extrapolated) | core_supply | vdd | 0.9603 | 0.04031 | 0.05813 | 0.03381 | 0.004031 | 0.005813 | 0.05815 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02759 | 1 | 150 (extrapolated) | gate_drive | vss | -1.731 | -1.592 | 1.592 | 1.197 | -0.1592 | 0.1592 | 0.346 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02759 | 1.26 | 150 (extrapolated) | short_circuit_rise | iovss | 0.4474 | 0.03408 | 0.3939 | 0.1026 | 0.003408 | 0.03939 | 0.1013 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02759 | 1.26 | 150 (extrapolated) | charge | pad | -5.76 | -3.635 | 3.686 | 14.74 | -0.3635 | 0.3686 | 1.214 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02759 | 1.26 | 150 (extrapolated) | core_supply | vdd | 0.9603 | 0.04031 | 0.05814 | 0.03381 | 0.004031 | 0.005814 | 0.05815 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02759 | 1.26 | 150 (extrapolated) | gate_drive | vss | -1.731 | -1.592 | 1.592 | 1.183 | -0.1592 | 0.1592 | 0.344 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02 | 1 | 25 | short_circuit_fall | iovdd | 7.786 | 4.335 | 4.336 | 22.76 | 0.4335 | 0.4336 | 1.509 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02 | 1 | 25 | discharge | pad | 5.804 | 2.778 | 2.812 | 10.93 | 0.2778 | 0.2812 | 1.045 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02 | 1 | 25 | core_supply | vdd | 1.636 | 0.09319 | 0.09319 | 0.06304 | 0.009319 | 0.009319 | 0.0794 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02 | 1.26 | 25 | short_circuit_fall | iovdd | 7.368 | 4.164 | 4.165 | 20.54 | 0.4164 | 0.4165 | 1.433 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02 | 1.26 | 25 | discharge | pad | 6.878 | 3.636 | 3.677 | 17.34 | 0.3636 | 0.3677 | 1.317 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02 | 1.26 | 25 | core_supply | vdd | 1.636 | 0.09319 | 0.09319 | 0.06304 | 0.009319 | 0.009319 | 0.0794 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02759 | 1 | 25 | short_circuit_fall | iovdd | 7.789 | 4.337 | 4.338 | 22.78 | 0.4337 | 0.4338 | 1.509 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02759 | 1 | 25 | discharge | pad | 5.801 | 2.778 | 2.812 | 10.92 | 0.2778 | 0.2812 | 1.045 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02759 | 1 | 25 | core_supply | vdd | 1.449 | 0.09284 | 0.09284 | 0.05974 | 0.009284 | 0.009284 | 0.07729 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02759 | 1.26 | 25 | short_circuit_fall | iovdd | 7.371 | 4.166 | 4.167 | 20.56 | 0.4166 | 0.4167 | 1.434 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02759 | 1.26 | 25 | discharge | pad | 6.877 | 3.636 | 3.677 | 17.34 | 0.3636 | 0.3677 | 1.317 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02759 | 1.26 | 25 | core_supply | vdd | 1.449 | 0.09284 | 0.09284 | 0.05974 | 0.009284 | 0.009284 | 0.07729 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02 | 1 | 85 | short_circuit_fall | iovdd | 6.815 | 4.352 | 4.353 | 19.94 | 0.4352 | 0.4353 | 1.412 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02 | 1 | 85 | discharge | pad | 4.876 | 2.778 | 2.809 | 9.221 | 0.2778 | 0.2809 | 0.9603 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02 | 1 | 85 | core_supply | vdd | 1.594 | 0.09433 | 0.09433 | 0.06267 | 0.009433 | 0.009433 | 0.07916 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02 | 1.26 | 85 | short_circuit_fall | iovdd | 6.449 | 4.182 | 4.183 | 18.01 | 0.4182 | 0.4183 | 1.342 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02 | 1.26 | 85 | discharge | pad | 5.793 | 3.636 | 3.673 | 14.66 | 0.3636 | 0.3673 | 1.211 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02 | 1.26 | 85 | core_supply | vdd | 1.594 | 0.09433 | 0.09433 | 0.06267 | 0.009433 | 0.009433 | 0.07916 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02759 | 1 | 85 | short_circuit_fall | iovdd | 6.817 | 4.354 | 4.355 | 19.96 | 0.4354 | 0.4355 | 1.413 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02759 | 1 | 85 | discharge | pad | 4.875 | 2.778 | 2.809 | 9.218 | 0.2778 | 0.2809 | 0.9601 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02759 | 1 | 85 | core_supply | vdd | 1.407 | 0.09397 | 0.09397 | 0.05943 | 0.009397 | 0.009397 | 0.07709 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02759 | 1.26 | 85 | short_circuit_fall | iovdd | 6.451 | 4.184 | 4.185 | 18.03 | 0.4184 | 0.4185 | 1.343 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02759 | 1.26 | 85 | discharge | pad | 5.792 | 3.636 | 3.673 | 14.65 | 0.3636 | 0.3673 | 1.21 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02759 | 1.26 | 85 | core_supply | vdd | 1.407 | 0.09397 | 0.09397 | 0.05943 | 0.009397 | 0.009397 | 0.07709 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02 | 1 | 125 | short_circuit_fall | iovdd | 6.281 | 4.387 | 4.387 | 18.51 | 0.4387 | 0.4387 | 1.36 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02 | 1 | 125 | discharge | pad | 4.359 | 2.778 | 2.807 | 8.268 | 0.2778 | 0.2807 | 0.9093 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02 | 1 | 125 | core_supply | vdd | 1.576 | 0.09552 | 0.09552 | 0.06321 | 0.009552 | 0.009552 | 0.0795 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02 | 1.26 | 125 | short_circuit_fall | iovdd | 5.944 | 4.217 | 4.217 | 16.72 | 0.4217 | 0.4217 | 1.293 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02 | 1.26 | 125 | discharge | pad | 5.188 | 3.636 | 3.671 | 13.15 | 0.3636 | 0.3671 | 1.147 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02 | 1.26 | 125 | core_supply | vdd | 1.576 | 0.09552 | 0.09552 | 0.06321 | 0.009552 | 0.009552 | 0.0795 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02759 | 1 | 125 | short_circuit_fall | iovdd | 6.283 | 4.389 | 4.39 | 18.53 | 0.4389 | 0.439 | 1.361 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02759 | 1 | 125 | discharge | pad | 4.358 | 2.778 | 2.807 | 8.265 | 0.2778 | 0.2807 | 0.9091 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02759 | 1 | 125 | core_supply | vdd | 1.387 | 0.09515 | 0.09515 | 0.05998 | 0.009515 | 0.009515 | 0.07745 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02759 | 1.26 | 125 | short_circuit_fall | iovdd | 5.946 | 4.219 | 4.22 | 16.74 | 0.4219 | 0.422 | 1.294 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02759 | 1.26 | 125 | discharge | pad | 5.186 | 3.636 | 3.671 | 13.15 | 0.3636 | 0.3671 | 1.147 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02759 | 1.26 | 125 | core_supply | vdd | 1.387 | 0.09515 | 0.09515 | 0.05998 | 0.009515 | 0.009515 | 0.07745 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02 | 1 | 150 (extrapolated) | short_circuit_fall | iovdd | 5.985 | 4.416 | 4.417 | 17.74 | 0.4416 | 0.4417 | 1.332 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02 | 1 | 150 (extrapolated) | discharge | pad | 4.072 | 2.778 | 2.805 | 7.738 | 0.2778 | 0.2805 | 0.8796 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02 | 1 | 150 (extrapolated) | core_supply | vdd | 1.567 | 0.09657 | 0.09657 | 0.06384 | 0.009657 | 0.009657 | 0.0799 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02 | 1.26 | 150 (extrapolated) | short_circuit_fall | iovdd | 5.664 | 4.246 | 4.247 | 16.04 | 0.4246 | 0.4247 | 1.267 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02 | 1.26 | 150 (extrapolated) | discharge | pad | 4.851 | 3.636 | 3.669 | 12.32 | 0.3636 | 0.3669 | 1.11 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02 | 1.26 | 150 (extrapolated) | core_supply | vdd | 1.567 | 0.09657 | 0.09657 | 0.06384 | 0.009657 | 0.009657 | 0.0799 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02759 | 1 | 150 (extrapolated) | short_circuit_fall | iovdd | 5.987 | 4.419 | 4.42 | 17.76 | 0.4419 | 0.442 | 1.333 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02759 | 1 | 150 (extrapolated) | discharge | pad | 4.071 | 2.778 | 2.805 | 7.735 | 0.2778 | 0.2805 | 0.8795 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02759 | 1 | 150 (extrapolated) | core_supply | vdd | 1.376 | 0.09621 | 0.09621 | 0.06063 | 0.009621 | 0.009621 | 0.07786 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02759 | 1.26 | 150 (extrapolated) | short_circuit_fall | iovdd | 5.667 | 4.249 | 4.25 | 16.06 | 0.4249 | 0.425 | 1.267 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02759 | 1.26 | 150 (extrapolated) | discharge | pad | 4.85 | 3.636 | 3.669 | 12.31 | 0.3636 | 0.3669 | 1.11 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02759 | 1.26 | 150 (extrapolated) | core_supply | vdd | 1.376 | 0.09621 | 0.09621 | 0.06063 | 0.009621 | 0.009621 | 0.07786 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02 | 1 | 25 | short_circuit_rise | iovss | -0.3913 | -0.1934 | 0.1955 | 0.05151 | -0.01934 | 0.01955 | 0.07177 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02 | 1 | 25 | charge | pad | -6.522 | -2.777 | 2.816 | 12.54 | -0.2777 | 0.2816 | 1.12 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02 | 1 | 25 | core_supply | vdd | -0.6083 | 0.01753 | 0.03637 | 0.01486 | 0.001753 | 0.003637 | 0.03854 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02 | 1 | 25 | gate_drive | vss | -1.805 | -1.126 | 1.126 | 0.752 | -0.1126 | 0.1126 | 0.2742 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02 | 1.26 | 25 | short_circuit_rise | iovss | -0.3549 | -0.1934 | 0.1951 | 0.04719 | -0.01934 | 0.01951 | 0.0687 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02 | 1.26 | 25 | charge | pad | -7.532 | -3.635 | 3.675 | 19.05 | -0.3635 | 0.3675 | 1.38 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02 | 1.26 | 25 | core_supply | vdd | -0.6083 | 0.01753 | 0.03637 | 0.01486 | 0.001753 | 0.003637 | 0.03854 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02 | 1.26 | 25 | gate_drive | vss | -1.805 | -1.126 | 1.126 | 0.7353 | -0.1126 | 0.1126 | 0.2712 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02759 | 1 | 25 | short_circuit_rise | iovss | -0.3914 | -0.1934 | 0.1955 | 0.05151 | -0.01934 | 0.01955 | 0.07177 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02759 | 1 | 25 | charge | pad | -6.521 | -2.777 | 2.816 | 12.54 | -0.2777 | 0.2816 | 1.12 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02759 | 1 | 25 | core_supply | vdd | 0.5234 | 0.01712 | 0.03559 | 0.01322 | 0.001712 | 0.003559 | 0.03636 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02759 | 1 | 25 | gate_drive | vss | -1.631 | -1.125 | 1.125 | 0.7478 | -0.1125 | 0.1125 | 0.2735 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02759 | 1.26 | 25 | short_circuit_rise | iovss | -0.3549 | -0.1934 | 0.1951 | 0.04719 | -0.01934 | 0.01951 | 0.0687 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02759 | 1.26 | 25 | charge | pad | -7.532 | -3.635 | 3.675 | 19.05 | -0.3635 | 0.3675 | 1.38 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02759 | 1.26 | 25 | core_supply | vdd | 0.5234 | 0.01712 | 0.03559 | 0.01322 | 0.001712 | 0.003559 | 0.03636 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02759 | 1.26 | 25 | gate_drive | vss | -1.631 | -1.125 | 1.125 | 0.7311 | -0.1125 | 0.1125 | 0.2704 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02 | 1 | 85 | short_circuit_rise | iovss | -0.3571 | -0.1975 | 0.1996 | 0.0483 | -0.01975 | 0.01996 | 0.0695 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02 | 1 | 85 | charge | pad | -5.675 | -2.777 | 2.812 | 10.9 | -0.2777 | 0.2812 | 1.044 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02 | 1 | 85 | core_supply | vdd | -0.6011 | 0.01808 | 0.0367 | 0.01444 | 0.001808 | 0.00367 | 0.038 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02 | 1 | 85 | gate_drive | vss | -1.734 | -1.135 | 1.135 | 0.6692 | -0.1135 | 0.1135 | 0.2587 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02 | 1.26 | 85 | short_circuit_rise | iovss | -0.3229 | -0.1975 | 0.1991 | 0.04409 | -0.01975 | 0.01991 | 0.0664 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02 | 1.26 | 85 | charge | pad | -6.557 | -3.635 | 3.671 | 16.57 | -0.3635 | 0.3671 | 1.287 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02 | 1.26 | 85 | core_supply | vdd | -0.6011 | 0.01808 | 0.0367 | 0.01444 | 0.001808 | 0.00367 | 0.038 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02 | 1.26 | 85 | gate_drive | vss | -1.734 | -1.135 | 1.135 | 0.6544 | -0.1135 | 0.1135 | 0.2558 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02759 | 1 | 85 | short_circuit_rise | iovss | -0.3571 | -0.1975 | 0.1996 | 0.0483 | -0.01975 | 0.01996 | 0.0695 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02759 | 1 | 85 | charge | pad | -5.675 | -2.777 | 2.812 | 10.9 | -0.2777 | 0.2812 | 1.044 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02759 | 1 | 85 | core_supply | vdd | 0.5028 | 0.0177 | 0.03578 | 0.01278 | 0.00177 | 0.003578 | 0.03575 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02759 | 1 | 85 | gate_drive | vss | -1.56 | -1.135 | 1.135 | 0.6652 | -0.1135 | 0.1135 | 0.2579 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02759 | 1.26 | 85 | short_circuit_rise | iovss | -0.3229 | -0.1975 | 0.1991 | 0.04409 | -0.01975 | 0.01991 | 0.0664 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02759 | 1.26 | 85 | charge | pad | -6.556 | -3.635 | 3.671 | 16.57 | -0.3635 | 0.3671 | 1.287 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02759 | 1.26 | 85 | core_supply | vdd | 0.5028 | 0.0177 | 0.03578 | 0.01278 | 0.00177 | 0.003578 | 0.03575 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02759 | 1.26 | 85 | gate_drive | vss | -1.56 | -1.135 | 1.135 | 0.6504 | -0.1135 | 0.1135 | 0.255 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02 | 1 | 125 | short_circuit_rise | iovss | -0.3342 | -0.1991 | 0.2011 | 0.04575 | -0.01991 | 0.02011 | 0.06764 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02 | 1 | 125 | charge | pad | -5.182 | -2.777 | 2.808 | 9.942 | -0.2777 | 0.2808 | 0.9971 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02 | 1 | 125 | core_supply | vdd | -0.5965 | 0.01869 | 0.03719 | 0.01426 | 0.001869 | 0.003719 | 0.03776 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02 | 1 | 125 | gate_drive | vss | -1.684 | -1.143 | 1.143 | 0.6207 | -0.1143 | 0.1143 | 0.2491 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02 | 1.26 | 125 | short_circuit_rise | iovss | -0.3017 | -0.1991 | 0.2007 | 0.04167 | -0.01991 | 0.02007 | 0.06455 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02 | 1.26 | 125 | charge | pad | -5.991 | -3.635 | 3.667 | 15.13 | -0.3635 | 0.3667 | 1.23 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02 | 1.26 | 125 | core_supply | vdd | -0.5965 | 0.01869 | 0.03719 | 0.01426 | 0.001869 | 0.003719 | 0.03776 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02 | 1.26 | 125 | gate_drive | vss | -1.684 | -1.143 | 1.143 | 0.6072 | -0.1143 | 0.1143 | 0.2464 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02759 | 1 | 125 | short_circuit_rise | iovss | -0.3342 | -0.1991 | 0.2011 | 0.04575 | -0.01991 | 0.02011 | 0.06764 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02759 | 1 | 125 | charge | pad | -5.182 | -2.777 | 2.808 | 9.942 | -0.2777 | 0.2808 | 0.9971 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02759 | 1 | 125 | core_supply | vdd | 0.4919 | 0.01834 | 0.03617 | 0.01258 | 0.001834 | 0.003617 | 0.03546 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02759 | 1 | 125 | gate_drive | vss | -1.511 | -1.143 | 1.143 | 0.6168 | -0.1143 | 0.1143 | 0.2484 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02759 | 1.26 | 125 | short_circuit_rise | iovss | -0.3017 | -0.1991 | 0.2007 | 0.04167 | -0.01991 | 0.02007 | 0.06455 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02759 | 1.26 | 125 | charge | pad | -5.991 | -3.635 | 3.667 | 15.13 | -0.3635 | 0.3667 | 1.23 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02759 | 1.26 | 125 | core_supply | vdd | 0.4919 | 0.01835 | 0.03618 | 0.01258 | 0.001835 | 0.003618 | 0.03546 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02759 | 1.26 | 125 | gate_drive | vss | -1.511 | -1.143 | 1.143 | 0.6033 | -0.1143 | 0.1143 | 0.2456 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02 | 1 | 150 (extrapolated) | short_circuit_rise | iovss | -0.3196 | -0.1994 | 0.2014 | 0.04394 | -0.01994 | 0.02014 | 0.06629 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02 | 1 | 150 (extrapolated) | charge | pad | -4.901 | -2.776 | 2.806 | 9.391 | -0.2776 | 0.2806 | 0.969 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02 | 1 | 150 (extrapolated) | core_supply | vdd | -0.5935 | 0.01936 | 0.03778 | 0.01419 | 0.001936 | 0.003778 | 0.03768 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02 | 1 | 150 (extrapolated) | gate_drive | vss | -1.654 | -1.149 | 1.149 | 0.5933 | -0.1149 | 0.1149 | 0.2436 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02 | 1.26 | 150 (extrapolated) | short_circuit_rise | iovss | -0.2883 | -0.1994 | 0.201 | 0.03997 | -0.01994 | 0.0201 | 0.06322 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02 | 1.26 | 150 (extrapolated) | charge | pad | -5.67 | -3.634 | 3.664 | 14.3 | -0.3634 | 0.3664 | 1.196 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02 | 1.26 | 150 (extrapolated) | core_supply | vdd | -0.5935 | 0.01937 | 0.03779 | 0.01419 | 0.001937 | 0.003779 | 0.03768 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02 | 1.26 | 150 (extrapolated) | gate_drive | vss | -1.654 | -1.149 | 1.149 | 0.5805 | -0.1149 | 0.1149 | 0.2409 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02759 | 1 | 150 (extrapolated) | short_circuit_rise | iovss | -0.3196 | -0.1994 | 0.2014 | 0.04394 | -0.01994 | 0.02014 | 0.06629 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02759 | 1 | 150 (extrapolated) | charge | pad | -4.901 | -2.776 | 2.806 | 9.391 | -0.2776 | 0.2806 | 0.969 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02759 | 1 | 150 (extrapolated) | core_supply | vdd | 0.4854 | 0.01904 | 0.03671 | 0.0125 | 0.001904 | 0.003671 | 0.03535 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02759 | 1 | 150 (extrapolated) | gate_drive | vss | -1.481 | -1.149 | 1.149 | 0.5895 | -0.1149 | 0.1149 | 0.2428 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02759 | 1.26 | 150 (extrapolated) | short_circuit_rise | iovss | -0.2883 | -0.1994 | 0.201 | 0.03997 | -0.01994 | 0.0201 | 0.06322 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02759 | 1.26 | 150 (extrapolated) | charge | pad | -5.67 | -3.634 | 3.664 | 14.3 | -0.3634 | 0.3664 | 1.196 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02759 | 1.26 | 150 (extrapolated) | core_supply | vdd | 0.4854 | 0.01905 | 0.03672 | 0.0125 | 0.001905 | 0.003672 | 0.03535 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02759 | 1.26 | 150 (extrapolated) | gate_drive | vss | -1.481 | -1.149 | 1.149 | 0.5767 | -0.1149 | 0.1149 | 0.2402 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02 | 1 | 25 | short_circuit_fall | iovdd | 1.23 | 0.7519 | 0.7526 | 0.6194 | 0.07519 | 0.07526 | 0.2489 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02 | 1 | 25 | discharge | pad | 8.375 | 2.778 | 2.795 | 17.03 | 0.2778 | 0.2795 | 1.305 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02 | 1 | 25 | core_supply | vdd | -0.6818 | 0.02916 | 0.05352 | 0.01744 | 0.002916 | 0.005352 | 0.04177 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02 | 1.26 | 25 | short_circuit_fall | iovdd | 1.088 | 0.7519 | 0.7526 | 0.5691 | 0.07519 | 0.07526 | 0.2386 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02 | 1.26 | 25 | discharge | pad | 9.411 | 3.636 | 3.653 | 25.21 | 0.3636 | 0.3653 | 1.588 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02 | 1.26 | 25 | core_supply | vdd | -0.6818 | 0.02917 | 0.05352 | 0.01744 | 0.002917 | 0.005352 | 0.04177 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02759 | 1 | 25 | short_circuit_fall | iovdd | 1.23 | 0.7519 | 0.7525 | 0.6194 | 0.07519 | 0.07525 | 0.2489 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02759 | 1 | 25 | discharge | pad | 8.374 | 2.778 | 2.795 | 17.03 | 0.2778 | 0.2795 | 1.305 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02759 | 1 | 25 | core_supply | vdd | -0.5248 | 0.02887 | 0.05267 | 0.01549 | 0.002887 | 0.005267 | 0.03936 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02759 | 1.26 | 25 | short_circuit_fall | iovdd | 1.088 | 0.7519 | 0.7525 | 0.5691 | 0.07519 | 0.07525 | 0.2386 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02759 | 1.26 | 25 | discharge | pad | 9.411 | 3.636 | 3.653 | 25.21 | 0.3636 | 0.3653 | 1.588 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02759 | 1.26 | 25 | core_supply | vdd | -0.5248 | 0.02888 | 0.05267 | 0.01549 | 0.002888 | 0.005267 | 0.03936 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02 | 1 | 85 | short_circuit_fall | iovdd | 1.088 | 0.7577 | 0.7583 | 0.5524 | 0.07577 | 0.07583 | 0.235 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02 | 1 | 85 | discharge | pad | 7.159 | 2.778 | 2.793 | 14.46 | 0.2778 | 0.2793 | 1.202 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02 | 1 | 85 | core_supply | vdd | -0.6723 | 0.03005 | 0.0541 | 0.01725 | 0.003005 | 0.00541 | 0.04153 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02 | 1.26 | 85 | short_circuit_fall | iovdd | 0.9636 | 0.7577 | 0.7584 | 0.5062 | 0.07577 | 0.07584 | 0.225 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02 | 1.26 | 85 | discharge | pad | 8.05 | 3.636 | 3.652 | 21.42 | 0.3636 | 0.3652 | 1.463 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02 | 1.26 | 85 | core_supply | vdd | -0.6723 | 0.03006 | 0.05411 | 0.01725 | 0.003006 | 0.005411 | 0.04153 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02759 | 1 | 85 | short_circuit_fall | iovdd | 1.088 | 0.7577 | 0.7583 | 0.5524 | 0.07577 | 0.07583 | 0.235 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02759 | 1 | 85 | discharge | pad | 7.159 | 2.778 | 2.793 | 14.46 | 0.2778 | 0.2793 | 1.202 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02759 | 1 | 85 | core_supply | vdd | -0.5155 | 0.02977 | 0.05313 | 0.01529 | 0.002977 | 0.005313 | 0.03911 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02759 | 1.26 | 85 | short_circuit_fall | iovdd | 0.9636 | 0.7577 | 0.7583 | 0.5062 | 0.07577 | 0.07583 | 0.225 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02759 | 1.26 | 85 | discharge | pad | 8.05 | 3.636 | 3.652 | 21.42 | 0.3636 | 0.3652 | 1.463 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02759 | 1.26 | 85 | core_supply | vdd | -0.5155 | 0.02978 | 0.05314 | 0.01529 | 0.002978 | 0.005314 | 0.03911 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02 | 1 | 125 | short_circuit_fall | iovdd | 1.006 | 0.7598 | 0.7604 | 0.5131 | 0.07598 | 0.07604 | 0.2265 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02 | 1 | 125 | discharge | pad | 6.488 | 2.778 | 2.792 | 13.05 | 0.2778 | 0.2792 | 1.143 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02 | 1 | 125 | core_supply | vdd | -0.6666 | 0.03094 | 0.05485 | 0.01731 | 0.003094 | 0.005485 | 0.04161 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02 | 1.26 | 125 | short_circuit_fall | iovdd | 0.8924 | 0.7598 | 0.7604 | 0.4695 | 0.07598 | 0.07604 | 0.2167 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02 | 1.26 | 125 | discharge | pad | 7.297 | 3.635 | 3.65 | 19.34 | 0.3635 | 0.365 | 1.391 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02 | 1.26 | 125 | core_supply | vdd | -0.6666 | 0.03095 | 0.05487 | 0.01731 | 0.003095 | 0.005487 | 0.04161 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02759 | 1 | 125 | short_circuit_fall | iovdd | 1.006 | 0.7598 | 0.7604 | 0.5131 | 0.07598 | 0.07604 | 0.2265 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02759 | 1 | 125 | discharge | pad | 6.488 | 2.778 | 2.792 | 13.05 | 0.2778 | 0.2792 | 1.143 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02759 | 1 | 125 | core_supply | vdd | -0.5092 | 0.03068 | 0.05379 | 0.01535 | 0.003068 | 0.005379 | 0.03918 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02759 | 1.26 | 125 | short_circuit_fall | iovdd | 0.8924 | 0.7598 | 0.7604 | 0.4695 | 0.07598 | 0.07604 | 0.2167 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02759 | 1.26 | 125 | discharge | pad | 7.297 | 3.635 | 3.65 | 19.34 | 0.3635 | 0.365 | 1.391 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02759 | 1.26 | 125 | core_supply | vdd | -0.5092 | 0.03069 | 0.0538 | 0.01535 | 0.003069 | 0.00538 | 0.03918 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02 | 1 | 150 (extrapolated) | short_circuit_fall | iovdd | 0.9594 | 0.7603 | 0.7609 | 0.4903 | 0.07603 | 0.07609 | 0.2214 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02 | 1 | 150 (extrapolated) | discharge | pad | 6.117 | 2.777 | 2.791 | 12.28 | 0.2777 | 0.2791 | 1.108 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02 | 1 | 150 (extrapolated) | core_supply | vdd | -0.6632 | 0.03173 | 0.05557 | 0.01744 | 0.003173 | 0.005557 | 0.04176 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02 | 1.26 | 150 (extrapolated) | short_circuit_fall | iovdd | 0.852 | 0.7603 | 0.7609 | 0.4483 | 0.07603 | 0.07609 | 0.2117 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02 | 1.26 | 150 (extrapolated) | discharge | pad | 6.88 | 3.635 | 3.649 | 18.2 | 0.3635 | 0.3649 | 1.349 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02 | 1.26 | 150 (extrapolated) | core_supply | vdd | -0.6632 | 0.03175 | 0.0556 | 0.01744 | 0.003175 | 0.00556 | 0.04176 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02759 | 1 | 150 (extrapolated) | short_circuit_fall | iovdd | 0.9595 | 0.7603 | 0.7609 | 0.4903 | 0.07603 | 0.07609 | 0.2214 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02759 | 1 | 150 (extrapolated) | discharge | pad | 6.117 | 2.777 | 2.791 | 12.28 | 0.2777 | 0.2791 | 1.108 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02759 | 1 | 150 (extrapolated) | core_supply | vdd | -0.505 | 0.03149 | 0.05444 | 0.01546 | 0.003149 | 0.005444 | 0.03932 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02759 | 1.26 | 150 (extrapolated) | short_circuit_fall | iovdd | 0.852 | 0.7603 | 0.7609 | 0.4483 | 0.07603 | 0.07609 | 0.2117 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02759 | 1.26 | 150 (extrapolated) | discharge | pad | 6.88 | 3.635 | 3.649 | 18.2 | 0.3635 | 0.3649 | 1.349 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02759 | 1.26 | 150 (extrapolated) | core_supply | vdd | -0.505 | 0.03151 | 0.05446 | 0.01546 | 0.003151 | 0.005446 | 0.03932 |
| `(10 c2p_en)` sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02 | 1 | 25 | core_supply | vdd | 1.734 | 0.06521 | 0.06525 | 0.05632 | 0.006521 | 0.006525 | 0.07504 |
| `(10 c2p_en)` sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02 | 1.26 | 25 | core_supply | vdd | 1.734 | 0.06521 | 0.06525 | 0.05632 | 0.006521 | 0.006525 | 0.07504 |
| `(10 c2p_en)` sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02759 | 1 | 25 | core_supply | vdd | 1.563 | 0.0647 | 0.06474 | 0.05262 | 0.00647 | 0.006474 | 0.07254 |
| `(10 c2p_en)` sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02759 | 1.26 | 25 | core_supply | vdd | 1.563 | 0.0647 | 0.06474 | 0.05262 | 0.00647 | 0.006474 | 0.07254 |
| `(10 c2p_en)` sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02 | 1 | 85 | core_supply | vdd | 1.691 | 0.0655 | 0.06551 | 0.05516 | 0.00655 | 0.006551 | 0.07427 |
| `(10 c2p_en)` sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02 | 1.26 | 85 | core_supply | vdd | 1.691 | 0.0655 | 0.06551 | 0.05516 | 0.00655 | 0.006551 | 0.07427 |
| `(10 c2p_en)` sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02759 | 1 | 85 | core_supply | vdd | 1.52 | 0.06501 | 0.06502 | 0.05152 | 0.006501 | 0.006502 | 0.07178 |
| `(10 c2p_en)` sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02759 | 1.26 | 85 | core_supply | vdd | 1.52 | 0.06501 | 0.06502 | 0.05152 | 0.006501 | 0.006502 | 0.07178 |
| `(10 c2p_en)` sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02 | 1 | 125 | core_supply | vdd | 1.674 | 0.06593 | 0.06593 | 0.05499 | 0.006593 | 0.006593 | 0.07416 |
| `(10 c2p_en)` sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02 | 1.26 | 125 | core_supply | vdd | 1.674 | 0.06594 | 0.06594 | 0.05499 | 0.006594 | 0.006594 | 0.07416 |
| `(10 c2p_en)` sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02759 | 1 | 125 | core_supply | vdd | 1.503 | 0.06547 | 0.06547 | 0.05136 | 0.006547 | 0.006547 | 0.07167 |
| `(10 c2p_en)` sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02759 | 1.26 | 125 | core_supply | vdd | 1.503 | 0.06548 | 0.06548 | 0.05136 | 0.006548 | 0.006548 | 0.07167 |
| `(10 c2p_en)` sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02 | 1 | 150 (extrapolated) | core_supply | vdd | 1.667 | 0.06643 | 0.06643 | 0.05511 | 0.006643 | 0.006643 | 0.07424 |
| `(10 c2p_en)` sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02 | 1.26 | 150 (extrapolated) | core_supply | vdd | 1.667 | 0.06642 | 0.06642 | 0.05511 | 0.006642 | 0.006642 | 0.07424 |
| `(10 c2p_en)` sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02759 | 1 | 150 (extrapolated) | core_supply | vdd | 1.496 | 0.066 | 0.066 | 0.05147 | 0.0066 | 0.0066 | 0.07174 |
| `(10 c2p_en)` sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02759 | 1.26 | 150 (extrapolated) | core_supply | vdd | 1.496 | 0.06599 | 0.06599 | 0.05147 | 0.006599 | 0.006599 | 0.07174 |
| `(10 c2p_en)` sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02 | 1 | 25 | core_supply | vdd | 1.374 | 0.06432 | 0.06433 | 0.04286 | 0.006432 | 0.006433 | 0.06547 |
| `(10 c2p_en)` sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02 | 1.26 | 25 | core_supply | vdd | 1.374 | 0.06432 | 0.06433 | 0.04286 | 0.006432 | 0.006433 | 0.06547 |
| `(10 c2p_en)` sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02759 | 1 | 25 | core_supply | vdd | 1.143 | 0.0641 | 0.06411 | 0.03947 | 0.00641 | 0.006411 | 0.06283 |
| `(10 c2p_en)` sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02759 | 1.26 | 25 | core_supply | vdd | 1.143 | 0.0641 | 0.06411 | 0.03947 | 0.00641 | 0.006411 | 0.06283 |
| `(10 c2p_en)` sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02 | 1 | 85 | core_supply | vdd | 1.343 | 0.06456 | 0.06457 | 0.04197 | 0.006456 | 0.006457 | 0.06478 |
| `(10 c2p_en)` sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02 | 1.26 | 85 | core_supply | vdd | 1.343 | 0.06456 | 0.06457 | 0.04197 | 0.006456 | 0.006457 | 0.06478 |
| `(10 c2p_en)` sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02759 | 1 | 85 | core_supply | vdd | 1.116 | 0.06435 | 0.06436 | 0.03867 | 0.006435 | 0.006436 | 0.06218 |
| `(10 c2p_en)` sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02759 | 1.26 | 85 | core_supply | vdd | 1.116 | 0.06435 | 0.06436 | 0.03867 | 0.006435 | 0.006436 | 0.06218 |
| `(10 c2p_en)` sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02 | 1 | 125 | core_supply | vdd | 1.329 | 0.06495 | 0.06495 | 0.04171 | 0.006495 | 0.006495 | 0.06458 |
| `(10 c2p_en)` sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02 | 1.26 | 125 | core_supply | vdd | 1.329 | 0.06495 | 0.06495 | 0.04171 | 0.006495 | 0.006495 | 0.06458 |
| `(10 c2p_en)` sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02759 | 1 | 125 | core_supply | vdd | 1.104 | 0.06474 | 0.06474 | 0.03844 | 0.006474 | 0.006474 | 0.062 |
| `(10 c2p_en)` sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02759 | 1.26 | 125 | core_supply | vdd | 1.104 | 0.06474 | 0.06475 | 0.03844 | 0.006474 | 0.006475 | 0.062 |
| `(10 c2p_en)` sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02 | 1 | 150 (extrapolated) | core_supply | vdd | 1.322 | 0.06537 | 0.06537 | 0.04168 | 0.006537 | 0.006537 | 0.06456 |
| `(10 c2p_en)` sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02 | 1.26 | 150 (extrapolated) | core_supply | vdd | 1.322 | 0.06537 | 0.06537 | 0.04168 | 0.006537 | 0.006537 | 0.06456 |
| `(10 c2p_en)` sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02759 | 1 | 150 (extrapolated) | core_supply | vdd | 1.098 | 0.06516 | 0.06516 | 0.03842 | 0.006516 | 0.006516 | 0.06199 |
| `(10 c2p_en)` sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02759 | 1.26 | 150 (extrapolated) | core_supply | vdd | 1.098 | 0.06516 | 0.06516 | 0.03842 | 0.006516 | 0.006516 | 0.06199 |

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
| sg13g2_IOPadOut4mA.01c2p | 0.02 | 1.26 | 25 | c2p | 2.052 | 0.04791 | 0.04829 | 0.05958 | 3.3e-19 |
| sg13g2_IOPadOut4mA.01c2p | 0.02 | 1.26 | 25 | iovdd | 3.747 | 4.784 | 4.786 | 12.78 | 0.173 |
| sg13g2_IOPadOut4mA.01c2p | 0.02 | 1.26 | 25 | iovss | 0.2317 | -0.1154 | 0.2206 | 0.02699 | -0.00549 |
| sg13g2_IOPadOut4mA.01c2p | 0.02 | 1.26 | 25 | pad | -3.54 | -4.158 | 4.203 | 10.87 | -0.162 |
| sg13g2_IOPadOut4mA.01c2p | 0.02 | 1.26 | 25 | vdd | -0.7062 | -0.008797 | 0.0139 | 0.007192 | 1.46e-19 |
| sg13g2_IOPadOut4mA.01c2p | 0.02 | 1.26 | 25 | vss | -2.315 | -0.55 | 0.55 | 0.3402 | -0.00522 |
| sg13g2_IOPadOut4mA.01c2p | 0.02759 | 1 | 25 | c2p | 1.725 | 0.04772 | 0.0481 | 0.04844 | 2.45e-19 |
| sg13g2_IOPadOut4mA.01c2p | 0.02759 | 1 | 25 | iovdd | 3.688 | 3.925 | 3.926 | 10.17 | 0.104 |
| sg13g2_IOPadOut4mA.01c2p | 0.02759 | 1 | 25 | iovss | 0.239 | -0.114 | 0.222 | 0.031 | -0.00408 |
| sg13g2_IOPadOut4mA.01c2p | 0.02759 | 1 | 25 | pad | -3.44 | -3.3 | 3.342 | 8.323 | -0.0958 |
| sg13g2_IOPadOut4mA.01c2p | 0.02759 | 1 | 25 | vdd | -0.5359 | -0.009255 | 0.0134 | 0.005457 | 1.09e-19 |
| sg13g2_IOPadOut4mA.01c2p | 0.02759 | 1 | 25 | vss | -2.077 | -0.5494 | 0.5494 | 0.3349 | -0.00388 |
| sg13g2_IOPadOut4mA.01c2p | 0.02759 | 1.26 | 25 | c2p | 1.725 | 0.04772 | 0.0481 | 0.04844 | 3.33e-19 |
| sg13g2_IOPadOut4mA.01c2p | 0.02759 | 1.26 | 25 | iovdd | 3.747 | 4.784 | 4.786 | 12.78 | 0.175 |
| sg13g2_IOPadOut4mA.01c2p | 0.02759 | 1.26 | 25 | iovss | 0.2318 | -0.1154 | 0.2205 | 0.02699 | -0.00554 |
| sg13g2_IOPadOut4mA.01c2p | 0.02759 | 1.26 | 25 | pad | -3.54 | -4.158 | 4.203 | 10.87 | -0.164 |
| sg13g2_IOPadOut4mA.01c2p | 0.02759 | 1.26 | 25 | vdd | -0.5359 | -0.009255 | 0.0134 | 0.005457 | 1.48e-19 |
| sg13g2_IOPadOut4mA.01c2p | 0.02759 | 1.26 | 25 | vss | -2.077 | -0.5494 | 0.5494 | 0.3337 | -0.00526 |
| sg13g2_IOPadOut4mA.01c2p | 0.02 | 1 | 85 | c2p | 1.975 | 0.0481 | 0.04831 | 0.05868 | -2.85e-18 |
| sg13g2_IOPadOut4mA.01c2p | 0.02 | 1 | 85 | iovdd | 3.256 | 3.94 | 3.941 | 9.001 | 0.105 |
| sg13g2_IOPadOut4mA.01c2p | 0.02 | 1 | 85 | iovss | 0.2015 | -0.1186 | 0.2245 | 0.02794 | -0.00416 |
| sg13g2_IOPadOut4mA.01c2p | 0.02 | 1 | 85 | pad | -3.024 | -3.3 | 3.34 | 7.319 | -0.0968 |
| sg13g2_IOPadOut4mA.01c2p | 0.02 | 1 | 85 | vdd | -0.6976 | -0.008633 | 0.01387 | 0.007038 | 2.08e-18 |
| sg13g2_IOPadOut4mA.01c2p | 0.02 | 1 | 85 | vss | -2.205 | -0.5603 | 0.5603 | 0.3099 | -0.00391 |
| sg13g2_IOPadOut4mA.01c2p | 0.02 | 1.26 | 85 | c2p | 1.975 | 0.0481 | 0.04831 | 0.05868 | -3.84e-18 |
| sg13g2_IOPadOut4mA.01c2p | 0.02 | 1.26 | 85 | iovdd | 3.313 | 4.799 | 4.8 | 11.31 | 0.175 |
| sg13g2_IOPadOut4mA.01c2p | 0.02 | 1.26 | 85 | iovss | 0.1959 | -0.1199 | 0.2232 | 0.02428 | -0.00562 |
| sg13g2_IOPadOut4mA.01c2p | 0.02 | 1.26 | 85 | pad | -3.12 | -4.158 | 4.201 | 9.578 | -0.164 |
| sg13g2_IOPadOut4mA.01c2p | 0.02 | 1.26 | 85 | vdd | -0.6976 | -0.008632 | 0.01387 | 0.007038 | 2.8e-18 |
| sg13g2_IOPadOut4mA.01c2p | 0.02 | 1.26 | 85 | vss | -2.205 | -0.5603 | 0.5603 | 0.3088 | -0.00527 |
| sg13g2_IOPadOut4mA.01c2p | 0.02759 | 1 | 85 | c2p | 1.653 | 0.04794 | 0.04815 | 0.04752 | -2.88e-18 |
| sg13g2_IOPadOut4mA.01c2p | 0.02759 | 1 | 85 | iovdd | 3.256 | 3.939 | 3.941 | 9.001 | 0.106 |
| sg13g2_IOPadOut4mA.01c2p | 0.02759 | 1 | 85 | iovss | 0.2014 | -0.1186 | 0.2245 | 0.02794 | -0.0042 |
| sg13g2_IOPadOut4mA.01c2p | 0.02759 | 1 | 85 | pad | -3.024 | -3.3 | 3.34 | 7.319 | -0.0976 |
| sg13g2_IOPadOut4mA.01c2p | 0.02759 | 1 | 85 | vdd | -0.5284 | -0.009031 | 0.01323 | 0.005276 | 2.09e-18 |
| sg13g2_IOPadOut4mA.01c2p | 0.02759 | 1 | 85 | vss | -1.96 | -0.5597 | 0.5597 | 0.3036 | -0.00394 |
| sg13g2_IOPadOut4mA.01c2p | 0.02759 | 1.26 | 85 | c2p | 1.653 | 0.04794 | 0.04815 | 0.04752 | -3.83e-18 |
| sg13g2_IOPadOut4mA.01c2p | 0.02759 | 1.26 | 85 | iovdd | 3.313 | 4.799 | 4.8 | 11.31 | 0.175 |
| sg13g2_IOPadOut4mA.01c2p | 0.02759 | 1.26 | 85 | iovss | 0.1959 | -0.12 | 0.2232 | 0.02427 | -0.00559 |
| sg13g2_IOPadOut4mA.01c2p | 0.02759 | 1.26 | 85 | pad | -3.12 | -4.158 | 4.201 | 9.578 | -0.164 |
| sg13g2_IOPadOut4mA.01c2p | 0.02759 | 1.26 | 85 | vdd | -0.5284 | -0.009029 | 0.01323 | 0.005276 | 2.79e-18 |
| sg13g2_IOPadOut4mA.01c2p | 0.02759 | 1.26 | 85 | vss | -1.96 | -0.5597 | 0.5597 | 0.3026 | -0.00524 |
| sg13g2_IOPadOut4mA.01c2p | 0.02 | 1 | 125 | c2p | 1.925 | 0.04829 | 0.04835 | 0.05822 | -3.75e-17 |
| sg13g2_IOPadOut4mA.01c2p | 0.02 | 1 | 125 | iovdd | 3.014 | 3.949 | 3.951 | 8.338 | 0.107 |
| sg13g2_IOPadOut4mA.01c2p | 0.02 | 1 | 125 | iovss | 0.1794 | -0.1205 | 0.2249 | 0.02594 | -0.00425 |
| sg13g2_IOPadOut4mA.01c2p | 0.02 | 1 | 125 | pad | -2.791 | -3.3 | 3.338 | 6.752 | -0.0989 |
| sg13g2_IOPadOut4mA.01c2p | 0.02 | 1 | 125 | vdd | -0.6921 | -0.008486 | 0.01395 | 0.006952 | 1.21e-17 |
| sg13g2_IOPadOut4mA.01c2p | 0.02 | 1 | 125 | vss | -2.134 | -0.5686 | 0.5686 | 0.2923 | -0.00398 |
| sg13g2_IOPadOut4mA.01c2p | 0.02 | 1.26 | 125 | c2p | 1.925 | 0.04829 | 0.04835 | 0.05822 | -4.98e-17 |
| sg13g2_IOPadOut4mA.01c2p | 0.02 | 1.26 | 125 | iovdd | 3.069 | 4.809 | 4.81 | 10.48 | 0.177 |
| sg13g2_IOPadOut4mA.01c2p | 0.02 | 1.26 | 125 | iovss | 0.1749 | -0.1217 | 0.2238 | 0.02251 | -0.00565 |
| sg13g2_IOPadOut4mA.01c2p | 0.02 | 1.26 | 125 | pad | -2.884 | -4.158 | 4.199 | 8.847 | -0.166 |
| sg13g2_IOPadOut4mA.01c2p | 0.02 | 1.26 | 125 | vdd | -0.6921 | -0.00848 | 0.01396 | 0.006952 | 1.61e-17 |
| sg13g2_IOPadOut4mA.01c2p | 0.02 | 1.26 | 125 | vss | -2.134 | -0.5686 | 0.5686 | 0.2913 | -0.00529 |
| sg13g2_IOPadOut4mA.01c2p | 0.02759 | 1 | 125 | c2p | 1.607 | 0.04815 | 0.04828 | 0.04702 | -3.73e-17 |
| sg13g2_IOPadOut4mA.01c2p | 0.02759 | 1 | 125 | iovdd | 3.014 | 3.949 | 3.951 | 8.338 | 0.107 |
| sg13g2_IOPadOut4mA.01c2p | 0.02759 | 1 | 125 | iovss | 0.1794 | -0.1205 | 0.2249 | 0.02594 | -0.00423 |
| sg13g2_IOPadOut4mA.01c2p | 0.02759 | 1 | 125 | pad | -2.791 | -3.3 | 3.338 | 6.752 | -0.0984 |
| sg13g2_IOPadOut4mA.01c2p | 0.02759 | 1 | 125 | vdd | -0.5241 | -0.008829 | 0.01316 | 0.005162 | 1.2e-17 |
| sg13g2_IOPadOut4mA.01c2p | 0.02759 | 1 | 125 | vss | -1.887 | -0.5681 | 0.5681 | 0.2862 | -0.00396 |
| sg13g2_IOPadOut4mA.01c2p | 0.02759 | 1.26 | 125 | c2p | 1.607 | 0.04815 | 0.04828 | 0.04702 | -5.02e-17 |
| sg13g2_IOPadOut4mA.01c2p | 0.02759 | 1.26 | 125 | iovdd | 3.069 | 4.809 | 4.81 | 10.48 | 0.178 |
| sg13g2_IOPadOut4mA.01c2p | 0.02759 | 1.26 | 125 | iovss | 0.1749 | -0.1217 | 0.2238 | 0.02251 | -0.00568 |
| sg13g2_IOPadOut4mA.01c2p | 0.02759 | 1.26 | 125 | pad | -2.884 | -4.158 | 4.199 | 8.847 | -0.167 |
| sg13g2_IOPadOut4mA.01c2p | 0.02759 | 1.26 | 125 | vdd | -0.5241 | -0.008823 | 0.01317 | 0.005162 | 1.62e-17 |
| sg13g2_IOPadOut4mA.01c2p | 0.02759 | 1.26 | 125 | vss | -1.887 | -0.5681 | 0.5681 | 0.2852 | -0.00532 |
| sg13g2_IOPadOut4mA.01c2p | 0.02 | 1 | 150 (extrapolated) | c2p | 1.895 | 0.04843 | 0.04847 | 0.05801 | -1.42e-16 |
| sg13g2_IOPadOut4mA.01c2p | 0.02 | 1 | 150 (extrapolated) | iovdd | 2.879 | 3.956 | 3.957 | 7.967 | 0.108 |
| sg13g2_IOPadOut4mA.01c2p | 0.02 | 1 | 150 (extrapolated) | iovss | 0.1667 | -0.121 | 0.2245 | 0.02467 | -0.00426 |
| sg13g2_IOPadOut4mA.01c2p | 0.02 | 1 | 150 (extrapolated) | pad | -2.662 | -3.3 | 3.336 | 6.436 | -0.0996 |
| sg13g2_IOPadOut4mA.01c2p | 0.02 | 1 | 150 (extrapolated) | vdd | -0.6887 | -0.008323 | 0.01407 | 0.006902 | 3.42e-17 |
| sg13g2_IOPadOut4mA.01c2p | 0.02 | 1 | 150 (extrapolated) | vss | -2.092 | -0.5746 | 0.5746 | 0.2827 | -0.004 |
| sg13g2_IOPadOut4mA.01c2p | 0.02 | 1.26 | 150 (extrapolated) | c2p | 1.895 | 0.04843 | 0.04847 | 0.05801 | -1.89e-16 |
| sg13g2_IOPadOut4mA.01c2p | 0.02 | 1.26 | 150 (extrapolated) | iovdd | 2.933 | 4.815 | 4.816 | 10.01 | 0.179 |
| sg13g2_IOPadOut4mA.01c2p | 0.02 | 1.26 | 150 (extrapolated) | iovss | 0.1627 | -0.1222 | 0.2235 | 0.0214 | -0.00568 |
| sg13g2_IOPadOut4mA.01c2p | 0.02 | 1.26 | 150 (extrapolated) | pad | -2.752 | -4.158 | 4.197 | 8.438 | -0.168 |
| sg13g2_IOPadOut4mA.01c2p | 0.02 | 1.26 | 150 (extrapolated) | vdd | -0.6887 | -0.008308 | 0.01408 | 0.006902 | 4.57e-17 |
| sg13g2_IOPadOut4mA.01c2p | 0.02 | 1.26 | 150 (extrapolated) | vss | -2.092 | -0.5746 | 0.5746 | 0.2817 | -0.00534 |
| sg13g2_IOPadOut4mA.01c2p | 0.02759 | 1 | 150 (extrapolated) | c2p | 1.579 | 0.0483 | 0.04836 | 0.04678 | -1.41e-16 |
| sg13g2_IOPadOut4mA.01c2p | 0.02759 | 1 | 150 (extrapolated) | iovdd | 2.879 | 3.956 | 3.957 | 7.967 | 0.107 |
| sg13g2_IOPadOut4mA.01c2p | 0.02759 | 1 | 150 (extrapolated) | iovss | 0.1667 | -0.121 | 0.2245 | 0.02467 | -0.00424 |
| sg13g2_IOPadOut4mA.01c2p | 0.02759 | 1 | 150 (extrapolated) | pad | -2.662 | -3.3 | 3.336 | 6.436 | -0.0991 |
| sg13g2_IOPadOut4mA.01c2p | 0.02759 | 1 | 150 (extrapolated) | vdd | -0.5215 | -0.008626 | 0.01319 | 0.005092 | 3.41e-17 |
| sg13g2_IOPadOut4mA.01c2p | 0.02759 | 1 | 150 (extrapolated) | vss | -1.844 | -0.5741 | 0.5741 | 0.2768 | -0.00398 |
| sg13g2_IOPadOut4mA.01c2p | 0.02759 | 1.26 | 150 (extrapolated) | c2p | 1.579 | 0.0483 | 0.04836 | 0.04678 | -1.9e-16 |
| sg13g2_IOPadOut4mA.01c2p | 0.02759 | 1.26 | 150 (extrapolated) | iovdd | 2.933 | 4.815 | 4.816 | 10.01 | 0.18 |
| sg13g2_IOPadOut4mA.01c2p | 0.02759 | 1.26 | 150 (extrapolated) | iovss | 0.1628 | -0.1222 | 0.2234 | 0.0214 | -0.00571 |
| sg13g2_IOPadOut4mA.01c2p | 0.02759 | 1.26 | 150 (extrapolated) | pad | -2.752 | -4.158 | 4.197 | 8.438 | -0.168 |
| sg13g2_IOPadOut4mA.01c2p | 0.02759 | 1.26 | 150 (extrapolated) | vdd | -0.5215 | -0.008611 | 0.01321 | 0.005092 | 4.6e-17 |
| sg13g2_IOPadOut4mA.01c2p | 0.02759 | 1.26 | 150 (extrapolated) | vss | -1.844 | -0.5741 | 0.5741 | 0.2758 | -0.00537 |
| sg13g2_IOPadOut4mA.10c2p | 0.02 | 1 | 25 | c2p | -1.894 | -0.04795 | 0.0483 | 0.05509 | -2.33e-19 |
| sg13g2_IOPadOut4mA.10c2p | 0.02 | 1 | 25 | iovdd | 1.08 | 0.6093 | 0.6104 | 0.3329 | 0.00686 |
| sg13g2_IOPadOut4mA.10c2p | 0.02 | 1 | 25 | iovss | -3.765 | -3.724 | 3.725 | 10.85 | -0.121 |
| sg13g2_IOPadOut4mA.10c2p | 0.02 | 1 | 25 | pad | 3.501 | 3.3 | 3.325 | 8.768 | 0.114 |
| sg13g2_IOPadOut4mA.10c2p | 0.02 | 1 | 25 | vdd | 1.964 | 0.04005 | 0.04008 | 0.03928 | -2.77e-12 |
| sg13g2_IOPadOut4mA.10c2p | 0.02 | 1 | 25 | vss | 0.96 | -0.1771 | 0.2066 | 0.06611 | 4.42e-11 |
| sg13g2_IOPadOut4mA.10c2p | 0.02 | 1.26 | 25 | c2p | -1.894 | -0.04795 | 0.0483 | 0.05509 | -3.04e-19 |
| sg13g2_IOPadOut4mA.10c2p | 0.02 | 1.26 | 25 | iovdd | 0.9978 | 0.6017 | 0.6029 | 0.3045 | 0.00897 |
| sg13g2_IOPadOut4mA.10c2p | 0.02 | 1.26 | 25 | iovss | -3.804 | -4.575 | 4.575 | 13.53 | -0.198 |
| sg13g2_IOPadOut4mA.10c2p | 0.02 | 1.26 | 25 | pad | 3.588 | 4.158 | 4.185 | 11.45 | 0.189 |
| sg13g2_IOPadOut4mA.10c2p | 0.02 | 1.26 | 25 | vdd | 1.964 | 0.04005 | 0.04008 | 0.03928 | -3.63e-12 |
| sg13g2_IOPadOut4mA.10c2p | 0.02 | 1.26 | 25 | vss | 0.96 | -0.1771 | 0.2066 | 0.0661 | 5.79e-11 |
| sg13g2_IOPadOut4mA.10c2p | 0.02759 | 1 | 25 | c2p | -1.54 | -0.04801 | 0.04843 | 0.04424 | -2.3e-19 |
| sg13g2_IOPadOut4mA.10c2p | 0.02759 | 1 | 25 | iovdd | 1.08 | 0.6091 | 0.6101 | 0.3328 | 0.00679 |
| sg13g2_IOPadOut4mA.10c2p | 0.02759 | 1 | 25 | iovss | -3.765 | -3.724 | 3.725 | 10.85 | -0.12 |
| sg13g2_IOPadOut4mA.10c2p | 0.02759 | 1 | 25 | pad | 3.501 | 3.3 | 3.325 | 8.768 | 0.113 |
| sg13g2_IOPadOut4mA.10c2p | 0.02759 | 1 | 25 | vdd | 1.719 | 0.03985 | 0.03989 | 0.03505 | -2.74e-12 |
| sg13g2_IOPadOut4mA.10c2p | 0.02759 | 1 | 25 | vss | 0.737 | -0.1767 | 0.2053 | 0.06237 | 4.38e-11 |
| sg13g2_IOPadOut4mA.10c2p | 0.02759 | 1.26 | 25 | c2p | -1.54 | -0.04801 | 0.04843 | 0.04424 | -3.07e-19 |
| sg13g2_IOPadOut4mA.10c2p | 0.02759 | 1.26 | 25 | iovdd | 0.9976 | 0.6015 | 0.6025 | 0.3044 | 0.00904 |
| sg13g2_IOPadOut4mA.10c2p | 0.02759 | 1.26 | 25 | iovss | -3.804 | -4.575 | 4.575 | 13.53 | -0.199 |
| sg13g2_IOPadOut4mA.10c2p | 0.02759 | 1.26 | 25 | pad | 3.588 | 4.158 | 4.185 | 11.45 | 0.19 |
| sg13g2_IOPadOut4mA.10c2p | 0.02759 | 1.26 | 25 | vdd | 1.719 | 0.03985 | 0.03989 | 0.03505 | -3.65e-12 |
| sg13g2_IOPadOut4mA.10c2p | 0.02759 | 1.26 | 25 | vss | 0.737 | -0.1767 | 0.2052 | 0.06236 | 5.83e-11 |
| sg13g2_IOPadOut4mA.10c2p | 0.02 | 1 | 85 | c2p | -1.863 | -0.04811 | 0.04831 | 0.05503 | -3.72e-19 |
| sg13g2_IOPadOut4mA.10c2p | 0.02 | 1 | 85 | iovdd | 0.945 | 0.6166 | 0.6177 | 0.2962 | 0.0076 |
| sg13g2_IOPadOut4mA.10c2p | 0.02 | 1 | 85 | iovss | -3.237 | -3.73 | 3.731 | 9.215 | -0.134 |
| sg13g2_IOPadOut4mA.10c2p | 0.02 | 1 | 85 | pad | 2.994 | 3.3 | 3.324 | 7.41 | 0.126 |
| sg13g2_IOPadOut4mA.10c2p | 0.02 | 1 | 85 | vdd | 1.911 | 0.04037 | 0.04037 | 0.03856 | -4.25e-12 |
| sg13g2_IOPadOut4mA.10c2p | 0.02 | 1 | 85 | vss | 0.947 | -0.1787 | 0.2078 | 0.05968 | 7.81e-11 |
| sg13g2_IOPadOut4mA.10c2p | 0.02 | 1.26 | 85 | c2p | -1.863 | -0.04811 | 0.04831 | 0.05503 | -4.76e-19 |
| sg13g2_IOPadOut4mA.10c2p | 0.02 | 1.26 | 85 | iovdd | 0.872 | 0.6089 | 0.6101 | 0.2708 | 0.00974 |
| sg13g2_IOPadOut4mA.10c2p | 0.02 | 1.26 | 85 | iovss | -3.272 | -4.581 | 4.581 | 11.49 | -0.213 |
| sg13g2_IOPadOut4mA.10c2p | 0.02 | 1.26 | 85 | pad | 3.075 | 4.158 | 4.184 | 9.683 | 0.204 |
| sg13g2_IOPadOut4mA.10c2p | 0.02 | 1.26 | 85 | vdd | 1.911 | 0.04037 | 0.04037 | 0.03856 | -5.44e-12 |
| sg13g2_IOPadOut4mA.10c2p | 0.02 | 1.26 | 85 | vss | 0.947 | -0.1787 | 0.2078 | 0.05968 | 1e-10 |
| sg13g2_IOPadOut4mA.10c2p | 0.02759 | 1 | 85 | c2p | -1.498 | -0.04815 | 0.04841 | 0.04416 | -3.68e-19 |
| sg13g2_IOPadOut4mA.10c2p | 0.02759 | 1 | 85 | iovdd | 0.9451 | 0.6164 | 0.6174 | 0.2961 | 0.00754 |
| sg13g2_IOPadOut4mA.10c2p | 0.02759 | 1 | 85 | iovss | -3.237 | -3.73 | 3.731 | 9.215 | -0.133 |
| sg13g2_IOPadOut4mA.10c2p | 0.02759 | 1 | 85 | pad | 2.994 | 3.3 | 3.324 | 7.41 | 0.125 |
| sg13g2_IOPadOut4mA.10c2p | 0.02759 | 1 | 85 | vdd | 1.672 | 0.0402 | 0.0402 | 0.0344 | -4.21e-12 |
| sg13g2_IOPadOut4mA.10c2p | 0.02759 | 1 | 85 | vss | 0.7226 | -0.1783 | 0.2064 | 0.05595 | 7.74e-11 |
| sg13g2_IOPadOut4mA.10c2p | 0.02759 | 1.26 | 85 | c2p | -1.498 | -0.04815 | 0.04841 | 0.04416 | -4.79e-19 |
| sg13g2_IOPadOut4mA.10c2p | 0.02759 | 1.26 | 85 | iovdd | 0.8719 | 0.6088 | 0.6098 | 0.2707 | 0.00979 |
| sg13g2_IOPadOut4mA.10c2p | 0.02759 | 1.26 | 85 | iovss | -3.272 | -4.581 | 4.581 | 11.49 | -0.214 |
| sg13g2_IOPadOut4mA.10c2p | 0.02759 | 1.26 | 85 | pad | 3.075 | 4.158 | 4.184 | 9.683 | 0.205 |
| sg13g2_IOPadOut4mA.10c2p | 0.02759 | 1.26 | 85 | vdd | 1.672 | 0.0402 | 0.0402 | 0.0344 | -5.47e-12 |
| sg13g2_IOPadOut4mA.10c2p | 0.02759 | 1.26 | 85 | vss | 0.7226 | -0.1783 | 0.2064 | 0.05594 | 1.01e-10 |
| sg13g2_IOPadOut4mA.10c2p | 0.02 | 1 | 125 | c2p | -1.849 | -0.04827 | 0.0484 | 0.05533 | -2.23e-19 |
| sg13g2_IOPadOut4mA.10c2p | 0.02 | 1 | 125 | iovdd | 0.8704 | 0.6192 | 0.6204 | 0.2763 | 0.0081 |
| sg13g2_IOPadOut4mA.10c2p | 0.02 | 1 | 125 | iovss | -2.941 | -3.733 | 3.734 | 8.314 | -0.143 |
| sg13g2_IOPadOut4mA.10c2p | 0.02 | 1 | 125 | pad | 2.71 | 3.3 | 3.324 | 6.666 | 0.135 |
| sg13g2_IOPadOut4mA.10c2p | 0.02 | 1 | 125 | vdd | 1.888 | 0.0407 | 0.0407 | 0.03852 | -5.49e-12 |
| sg13g2_IOPadOut4mA.10c2p | 0.02 | 1 | 125 | vss | 0.9377 | -0.1782 | 0.2071 | 0.05596 | 1.98e-10 |
| sg13g2_IOPadOut4mA.10c2p | 0.02 | 1.26 | 125 | c2p | -1.849 | -0.04827 | 0.0484 | 0.05533 | -2.69e-19 |
| sg13g2_IOPadOut4mA.10c2p | 0.02 | 1.26 | 125 | iovdd | 0.8029 | 0.6116 | 0.6128 | 0.2526 | 0.00976 |
| sg13g2_IOPadOut4mA.10c2p | 0.02 | 1.26 | 125 | iovss | -2.974 | -4.584 | 4.584 | 10.36 | -0.214 |
| sg13g2_IOPadOut4mA.10c2p | 0.02 | 1.26 | 125 | pad | 2.787 | 4.158 | 4.184 | 8.713 | 0.205 |
| sg13g2_IOPadOut4mA.10c2p | 0.02 | 1.26 | 125 | vdd | 1.888 | 0.0407 | 0.0407 | 0.03852 | -6.62e-12 |
| sg13g2_IOPadOut4mA.10c2p | 0.02 | 1.26 | 125 | vss | 0.9377 | -0.1782 | 0.2071 | 0.05596 | 2.39e-10 |
| sg13g2_IOPadOut4mA.10c2p | 0.02759 | 1 | 125 | c2p | -1.475 | -0.04831 | 0.04848 | 0.04438 | -2.24e-19 |
| sg13g2_IOPadOut4mA.10c2p | 0.02759 | 1 | 125 | iovdd | 0.8703 | 0.619 | 0.62 | 0.2763 | 0.00814 |
| sg13g2_IOPadOut4mA.10c2p | 0.02759 | 1 | 125 | iovss | -2.941 | -3.733 | 3.734 | 8.314 | -0.144 |
| sg13g2_IOPadOut4mA.10c2p | 0.02759 | 1 | 125 | pad | 2.711 | 3.3 | 3.324 | 6.666 | 0.136 |
| sg13g2_IOPadOut4mA.10c2p | 0.02759 | 1 | 125 | vdd | 1.651 | 0.04056 | 0.04056 | 0.03437 | -5.52e-12 |
| sg13g2_IOPadOut4mA.10c2p | 0.02759 | 1 | 125 | vss | 0.7139 | -0.1779 | 0.2055 | 0.05221 | 1.99e-10 |
| sg13g2_IOPadOut4mA.10c2p | 0.02759 | 1.26 | 125 | c2p | -1.475 | -0.04831 | 0.04848 | 0.04438 | -2.67e-19 |
| sg13g2_IOPadOut4mA.10c2p | 0.02759 | 1.26 | 125 | iovdd | 0.8028 | 0.6114 | 0.6125 | 0.2525 | 0.00969 |
| sg13g2_IOPadOut4mA.10c2p | 0.02759 | 1.26 | 125 | iovss | -2.974 | -4.584 | 4.584 | 10.36 | -0.213 |
| sg13g2_IOPadOut4mA.10c2p | 0.02759 | 1.26 | 125 | pad | 2.787 | 4.158 | 4.184 | 8.713 | 0.203 |
| sg13g2_IOPadOut4mA.10c2p | 0.02759 | 1.26 | 125 | vdd | 1.651 | 0.04056 | 0.04056 | 0.03437 | -6.57e-12 |
| sg13g2_IOPadOut4mA.10c2p | 0.02759 | 1.26 | 125 | vss | 0.7139 | -0.1779 | 0.2055 | 0.0522 | 2.37e-10 |
| sg13g2_IOPadOut4mA.10c2p | 0.02 | 1 | 150 (extrapolated) | c2p | -1.842 | -0.0484 | 0.0485 | 0.05565 | 7.98e-19 |
| sg13g2_IOPadOut4mA.10c2p | 0.02 | 1 | 150 (extrapolated) | iovdd | 0.8291 | 0.6199 | 0.6211 | 0.2655 | 0.00836 |
| sg13g2_IOPadOut4mA.10c2p | 0.02 | 1 | 150 (extrapolated) | iovss | -2.776 | -3.735 | 3.736 | 7.815 | -0.148 |
| sg13g2_IOPadOut4mA.10c2p | 0.02 | 1 | 150 (extrapolated) | pad | 2.552 | 3.3 | 3.323 | 6.256 | 0.14 |
| sg13g2_IOPadOut4mA.10c2p | 0.02 | 1 | 150 (extrapolated) | vdd | 1.878 | 0.04098 | 0.04098 | 0.03864 | -6.36e-12 |
| sg13g2_IOPadOut4mA.10c2p | 0.02 | 1 | 150 (extrapolated) | vss | 0.9314 | -0.1776 | 0.2063 | 0.05389 | 4.66e-10 |
| sg13g2_IOPadOut4mA.10c2p | 0.02 | 1.26 | 150 (extrapolated) | c2p | -1.842 | -0.0484 | 0.0485 | 0.05565 | 9.27e-19 |
| sg13g2_IOPadOut4mA.10c2p | 0.02 | 1.26 | 150 (extrapolated) | iovdd | 0.765 | 0.6123 | 0.6135 | 0.2427 | 0.00971 |
| sg13g2_IOPadOut4mA.10c2p | 0.02 | 1.26 | 150 (extrapolated) | iovss | -2.807 | -4.585 | 4.586 | 9.74 | -0.215 |
| sg13g2_IOPadOut4mA.10c2p | 0.02 | 1.26 | 150 (extrapolated) | pad | 2.627 | 4.158 | 4.183 | 8.178 | 0.205 |
| sg13g2_IOPadOut4mA.10c2p | 0.02 | 1.26 | 150 (extrapolated) | vdd | 1.878 | 0.04099 | 0.04099 | 0.03864 | -7.38e-12 |
| sg13g2_IOPadOut4mA.10c2p | 0.02 | 1.26 | 150 (extrapolated) | vss | 0.9314 | -0.1776 | 0.2063 | 0.05388 | 5.41e-10 |
| sg13g2_IOPadOut4mA.10c2p | 0.02759 | 1 | 150 (extrapolated) | c2p | -1.463 | -0.04843 | 0.04857 | 0.04461 | 7.82e-19 |
| sg13g2_IOPadOut4mA.10c2p | 0.02759 | 1 | 150 (extrapolated) | iovdd | 0.8291 | 0.6197 | 0.6208 | 0.2654 | 0.00819 |
| sg13g2_IOPadOut4mA.10c2p | 0.02759 | 1 | 150 (extrapolated) | iovss | -2.776 | -3.735 | 3.736 | 7.815 | -0.145 |
| sg13g2_IOPadOut4mA.10c2p | 0.02759 | 1 | 150 (extrapolated) | pad | 2.552 | 3.3 | 3.323 | 6.256 | 0.137 |
| sg13g2_IOPadOut4mA.10c2p | 0.02759 | 1 | 150 (extrapolated) | vdd | 1.64 | 0.04086 | 0.04086 | 0.03449 | -6.23e-12 |
| sg13g2_IOPadOut4mA.10c2p | 0.02759 | 1 | 150 (extrapolated) | vss | 0.7087 | -0.1773 | 0.2046 | 0.05011 | 4.57e-10 |
| sg13g2_IOPadOut4mA.10c2p | 0.02759 | 1.26 | 150 (extrapolated) | c2p | -1.463 | -0.04843 | 0.04857 | 0.04461 | 9.31e-19 |
| sg13g2_IOPadOut4mA.10c2p | 0.02759 | 1.26 | 150 (extrapolated) | iovdd | 0.765 | 0.6121 | 0.6132 | 0.2426 | 0.00974 |
| sg13g2_IOPadOut4mA.10c2p | 0.02759 | 1.26 | 150 (extrapolated) | iovss | -2.807 | -4.585 | 4.586 | 9.74 | -0.215 |
| sg13g2_IOPadOut4mA.10c2p | 0.02759 | 1.26 | 150 (extrapolated) | pad | 2.627 | 4.158 | 4.183 | 8.178 | 0.206 |
| sg13g2_IOPadOut4mA.10c2p | 0.02759 | 1.26 | 150 (extrapolated) | vdd | 1.64 | 0.04087 | 0.04087 | 0.03449 | -7.41e-12 |
| sg13g2_IOPadOut4mA.10c2p | 0.02759 | 1.26 | 150 (extrapolated) | vss | 0.7087 | -0.1773 | 0.2046 | 0.05011 | 5.43e-10 |
| sg13g2_IOPadOut30mA.01c2p | 0.02 | 2 | 25 | c2p | 2.051 | 0.04791 | 0.0483 | 0.05957 | 1.62e-21 |
| sg13g2_IOPadOut30mA.01c2p | 0.02 | 2 | 25 | iovdd | 12.2 | 9.042 | 9.043 | 69.9 | 0.000112 |
| sg13g2_IOPadOut30mA.01c2p | 0.02 | 2 | 25 | iovss | 0.8432 | 0.1683 | 0.5679 | 0.2609 | -2.64e-06 |
| sg13g2_IOPadOut30mA.01c2p | 0.02 | 2 | 25 | pad | -10.93 | -6.6 | 6.666 | 50.95 | -9.5e-05 |
| sg13g2_IOPadOut30mA.01c2p | 0.02 | 2 | 25 | vdd | -0.7061 | -0.008793 | 0.0139 | 0.007191 | 4.48e-22 |
| sg13g2_IOPadOut30mA.01c2p | 0.02 | 2 | 25 | vss | -2.32 | -2.649 | 2.649 | 2.986 | -1.44e-05 |
| sg13g2_IOPadOut30mA.01c2p | 0.02 | 2.632 | 25 | c2p | 2.051 | 0.04791 | 0.0483 | 0.05957 | 1.73e-21 |
| sg13g2_IOPadOut30mA.01c2p | 0.02 | 2.632 | 25 | iovdd | 13.79 | 11.12 | 11.12 | 99.86 | 0.000152 |
| sg13g2_IOPadOut30mA.01c2p | 0.02 | 2.632 | 25 | iovss | 0.8219 | 0.1799 | 0.5674 | 0.2521 | -2.81e-06 |
| sg13g2_IOPadOut30mA.01c2p | 0.02 | 2.632 | 25 | pad | -12.62 | -8.686 | 8.769 | 77.42 | -0.000133 |
| sg13g2_IOPadOut30mA.01c2p | 0.02 | 2.632 | 25 | vdd | -0.7061 | -0.008793 | 0.0139 | 0.007191 | 4.78e-22 |
| sg13g2_IOPadOut30mA.01c2p | 0.02 | 2.632 | 25 | vss | -2.32 | -2.649 | 2.649 | 2.961 | -1.54e-05 |
| sg13g2_IOPadOut30mA.01c2p | 0.02759 | 2 | 25 | c2p | 1.724 | 0.04772 | 0.0481 | 0.04844 | 1.46e-21 |
| sg13g2_IOPadOut30mA.01c2p | 0.02759 | 2 | 25 | iovdd | 12.2 | 9.042 | 9.043 | 69.9 | 0.000101 |
| sg13g2_IOPadOut30mA.01c2p | 0.02759 | 2 | 25 | iovss | 0.8431 | 0.1683 | 0.5679 | 0.2609 | -2.38e-06 |
| sg13g2_IOPadOut30mA.01c2p | 0.02759 | 2 | 25 | pad | -10.93 | -6.6 | 6.666 | 50.95 | -8.56e-05 |
| sg13g2_IOPadOut30mA.01c2p | 0.02759 | 2 | 25 | vdd | -0.5359 | -0.009253 | 0.0134 | 0.005459 | 4.03e-22 |
| sg13g2_IOPadOut30mA.01c2p | 0.02759 | 2 | 25 | vss | -2.081 | -2.648 | 2.648 | 2.98 | -1.3e-05 |
| sg13g2_IOPadOut30mA.01c2p | 0.02759 | 2.632 | 25 | c2p | 1.724 | 0.04772 | 0.0481 | 0.04844 | 1.56e-21 |
| sg13g2_IOPadOut30mA.01c2p | 0.02759 | 2.632 | 25 | iovdd | 13.79 | 11.12 | 11.12 | 99.86 | 0.000137 |
| sg13g2_IOPadOut30mA.01c2p | 0.02759 | 2.632 | 25 | iovss | 0.8219 | 0.1799 | 0.5674 | 0.2521 | -2.54e-06 |
| sg13g2_IOPadOut30mA.01c2p | 0.02759 | 2.632 | 25 | pad | -12.62 | -8.686 | 8.769 | 77.42 | -0.00012 |
| sg13g2_IOPadOut30mA.01c2p | 0.02759 | 2.632 | 25 | vdd | -0.5359 | -0.009253 | 0.0134 | 0.005459 | 4.31e-22 |
| sg13g2_IOPadOut30mA.01c2p | 0.02759 | 2.632 | 25 | vss | -2.081 | -2.648 | 2.648 | 2.955 | -1.39e-05 |
| sg13g2_IOPadOut30mA.01c2p | 0.02 | 2 | 85 | c2p | 1.974 | 0.0481 | 0.04831 | 0.05867 | -9.57e-21 |
| sg13g2_IOPadOut30mA.01c2p | 0.02 | 2 | 85 | iovdd | 10.72 | 9.091 | 9.092 | 61.81 | 0.000119 |
| sg13g2_IOPadOut30mA.01c2p | 0.02 | 2 | 85 | iovss | 0.7116 | 0.138 | 0.551 | 0.2155 | -2.83e-06 |
| sg13g2_IOPadOut30mA.01c2p | 0.02 | 2 | 85 | pad | -9.594 | -6.6 | 6.667 | 44.75 | -0.000101 |
| sg13g2_IOPadOut30mA.01c2p | 0.02 | 2 | 85 | vdd | -0.6974 | -0.008615 | 0.01389 | 0.007038 | 8.22e-21 |
| sg13g2_IOPadOut30mA.01c2p | 0.02 | 2 | 85 | vss | -2.21 | -2.668 | 2.668 | 2.664 | -1.53e-05 |
| sg13g2_IOPadOut30mA.01c2p | 0.02 | 2.632 | 85 | c2p | 1.974 | 0.0481 | 0.04831 | 0.05867 | -1.02e-20 |
| sg13g2_IOPadOut30mA.01c2p | 0.02 | 2.632 | 85 | iovdd | 12.1 | 11.16 | 11.16 | 88.03 | 0.000161 |
| sg13g2_IOPadOut30mA.01c2p | 0.02 | 2.632 | 85 | iovss | 0.6934 | 0.1517 | 0.5482 | 0.2063 | -3.01e-06 |
| sg13g2_IOPadOut30mA.01c2p | 0.02 | 2.632 | 85 | pad | -11.06 | -8.686 | 8.769 | 67.93 | -0.000141 |
| sg13g2_IOPadOut30mA.01c2p | 0.02 | 2.632 | 85 | vdd | -0.6974 | -0.008615 | 0.01389 | 0.007038 | 8.74e-21 |
| sg13g2_IOPadOut30mA.01c2p | 0.02 | 2.632 | 85 | vss | -2.21 | -2.668 | 2.668 | 2.641 | -1.63e-05 |
| sg13g2_IOPadOut30mA.01c2p | 0.02759 | 2 | 85 | c2p | 1.652 | 0.04794 | 0.04816 | 0.04751 | -8.47e-21 |
| sg13g2_IOPadOut30mA.01c2p | 0.02759 | 2 | 85 | iovdd | 10.72 | 9.091 | 9.092 | 61.81 | 0.000106 |
| sg13g2_IOPadOut30mA.01c2p | 0.02759 | 2 | 85 | iovss | 0.7117 | 0.138 | 0.551 | 0.2155 | -2.51e-06 |
| sg13g2_IOPadOut30mA.01c2p | 0.02759 | 2 | 85 | pad | -9.594 | -6.6 | 6.667 | 44.75 | -8.95e-05 |
| sg13g2_IOPadOut30mA.01c2p | 0.02759 | 2 | 85 | vdd | -0.5283 | -0.009014 | 0.01325 | 0.005277 | 7.28e-21 |
| sg13g2_IOPadOut30mA.01c2p | 0.02759 | 2 | 85 | vss | -1.964 | -2.667 | 2.667 | 2.658 | -1.35e-05 |
| sg13g2_IOPadOut30mA.01c2p | 0.02759 | 2.632 | 85 | c2p | 1.652 | 0.04794 | 0.04816 | 0.04751 | -9.08e-21 |
| sg13g2_IOPadOut30mA.01c2p | 0.02759 | 2.632 | 85 | iovdd | 12.1 | 11.16 | 11.16 | 88.03 | 0.000144 |
| sg13g2_IOPadOut30mA.01c2p | 0.02759 | 2.632 | 85 | iovss | 0.6934 | 0.1517 | 0.5482 | 0.2063 | -2.69e-06 |
| sg13g2_IOPadOut30mA.01c2p | 0.02759 | 2.632 | 85 | pad | -11.06 | -8.686 | 8.769 | 67.93 | -0.000126 |
| sg13g2_IOPadOut30mA.01c2p | 0.02759 | 2.632 | 85 | vdd | -0.5283 | -0.009014 | 0.01325 | 0.005277 | 7.8e-21 |
| sg13g2_IOPadOut30mA.01c2p | 0.02759 | 2.632 | 85 | vss | -1.964 | -2.667 | 2.667 | 2.634 | -1.45e-05 |
| sg13g2_IOPadOut30mA.01c2p | 0.02 | 2 | 125 | c2p | 1.924 | 0.04829 | 0.04835 | 0.05821 | -1.47e-19 |
| sg13g2_IOPadOut30mA.01c2p | 0.02 | 2 | 125 | iovdd | 9.854 | 9.132 | 9.133 | 57.05 | 0.000124 |
| sg13g2_IOPadOut30mA.01c2p | 0.02 | 2 | 125 | iovss | 0.6312 | 0.1118 | 0.5399 | 0.1888 | -2.95e-06 |
| sg13g2_IOPadOut30mA.01c2p | 0.02 | 2 | 125 | pad | -8.811 | -6.6 | 6.666 | 41.09 | -0.000105 |
| sg13g2_IOPadOut30mA.01c2p | 0.02 | 2 | 125 | vdd | -0.692 | -0.008405 | 0.01403 | 0.006952 | 4.85e-20 |
| sg13g2_IOPadOut30mA.01c2p | 0.02 | 2 | 125 | vss | -2.138 | -2.683 | 2.683 | 2.469 | -1.59e-05 |
| sg13g2_IOPadOut30mA.01c2p | 0.02 | 2.632 | 125 | c2p | 1.924 | 0.04829 | 0.04835 | 0.05821 | -1.55e-19 |
| sg13g2_IOPadOut30mA.01c2p | 0.02 | 2.632 | 125 | iovdd | 11.11 | 11.2 | 11.2 | 81.09 | 0.000166 |
| sg13g2_IOPadOut30mA.01c2p | 0.02 | 2.632 | 125 | iovss | 0.6152 | 0.128 | 0.5346 | 0.1788 | -3.12e-06 |
| sg13g2_IOPadOut30mA.01c2p | 0.02 | 2.632 | 125 | pad | -10.15 | -8.686 | 8.767 | 62.36 | -0.000146 |
| sg13g2_IOPadOut30mA.01c2p | 0.02 | 2.632 | 125 | vdd | -0.692 | -0.008405 | 0.01403 | 0.006952 | 5.12e-20 |
| sg13g2_IOPadOut30mA.01c2p | 0.02 | 2.632 | 125 | vss | -2.138 | -2.683 | 2.683 | 2.446 | -1.68e-05 |
| sg13g2_IOPadOut30mA.01c2p | 0.02759 | 2 | 125 | c2p | 1.606 | 0.04815 | 0.04829 | 0.04701 | -1.3e-19 |
| sg13g2_IOPadOut30mA.01c2p | 0.02759 | 2 | 125 | iovdd | 9.854 | 9.132 | 9.133 | 57.05 | 0.00011 |
| sg13g2_IOPadOut30mA.01c2p | 0.02759 | 2 | 125 | iovss | 0.6312 | 0.1118 | 0.5399 | 0.1888 | -2.61e-06 |
| sg13g2_IOPadOut30mA.01c2p | 0.02759 | 2 | 125 | pad | -8.811 | -6.6 | 6.666 | 41.09 | -9.3e-05 |
| sg13g2_IOPadOut30mA.01c2p | 0.02759 | 2 | 125 | vdd | -0.524 | -0.008748 | 0.01324 | 0.005163 | 4.28e-20 |
| sg13g2_IOPadOut30mA.01c2p | 0.02759 | 2 | 125 | vss | -1.891 | -2.683 | 2.683 | 2.463 | -1.4e-05 |
| sg13g2_IOPadOut30mA.01c2p | 0.02759 | 2.632 | 125 | c2p | 1.606 | 0.04815 | 0.04829 | 0.04701 | -1.37e-19 |
| sg13g2_IOPadOut30mA.01c2p | 0.02759 | 2.632 | 125 | iovdd | 11.11 | 11.2 | 11.2 | 81.09 | 0.000147 |
| sg13g2_IOPadOut30mA.01c2p | 0.02759 | 2.632 | 125 | iovss | 0.6152 | 0.128 | 0.5346 | 0.1788 | -2.75e-06 |
| sg13g2_IOPadOut30mA.01c2p | 0.02759 | 2.632 | 125 | pad | -10.15 | -8.686 | 8.767 | 62.36 | -0.000129 |
| sg13g2_IOPadOut30mA.01c2p | 0.02759 | 2.632 | 125 | vdd | -0.524 | -0.008747 | 0.01324 | 0.005163 | 4.52e-20 |
| sg13g2_IOPadOut30mA.01c2p | 0.02759 | 2.632 | 125 | vss | -1.891 | -2.683 | 2.683 | 2.44 | -1.48e-05 |
| sg13g2_IOPadOut30mA.01c2p | 0.02 | 2 | 150 (extrapolated) | c2p | 1.894 | 0.04844 | 0.04847 | 0.058 | -5.73e-19 |
| sg13g2_IOPadOut30mA.01c2p | 0.02 | 2 | 150 (extrapolated) | iovdd | 9.359 | 9.162 | 9.163 | 54.34 | 0.000127 |
| sg13g2_IOPadOut30mA.01c2p | 0.02 | 2 | 150 (extrapolated) | iovss | 0.5837 | 0.09259 | 0.5334 | 0.174 | -3.02e-06 |
| sg13g2_IOPadOut30mA.01c2p | 0.02 | 2 | 150 (extrapolated) | pad | -8.364 | -6.6 | 6.664 | 39 | -0.000108 |
| sg13g2_IOPadOut30mA.01c2p | 0.02 | 2 | 150 (extrapolated) | vdd | -0.6886 | -0.008115 | 0.01428 | 0.006901 | 1.4e-19 |
| sg13g2_IOPadOut30mA.01c2p | 0.02 | 2 | 150 (extrapolated) | vss | -2.097 | -2.695 | 2.695 | 2.356 | -1.63e-05 |
| sg13g2_IOPadOut30mA.01c2p | 0.02 | 2.632 | 150 (extrapolated) | c2p | 1.894 | 0.04844 | 0.04847 | 0.058 | -6.02e-19 |
| sg13g2_IOPadOut30mA.01c2p | 0.02 | 2.632 | 150 (extrapolated) | iovdd | 10.55 | 11.23 | 11.23 | 77.13 | 0.00017 |
| sg13g2_IOPadOut30mA.01c2p | 0.02 | 2.632 | 150 (extrapolated) | iovss | 0.5692 | 0.1108 | 0.5262 | 0.1632 | -3.17e-06 |
| sg13g2_IOPadOut30mA.01c2p | 0.02 | 2.632 | 150 (extrapolated) | pad | -9.633 | -8.686 | 8.765 | 59.17 | -0.000149 |
| sg13g2_IOPadOut30mA.01c2p | 0.02 | 2.632 | 150 (extrapolated) | vdd | -0.6886 | -0.008113 | 0.01428 | 0.006901 | 1.47e-19 |
| sg13g2_IOPadOut30mA.01c2p | 0.02 | 2.632 | 150 (extrapolated) | vss | -2.097 | -2.695 | 2.695 | 2.334 | -1.71e-05 |
| sg13g2_IOPadOut30mA.01c2p | 0.02759 | 2 | 150 (extrapolated) | c2p | 1.579 | 0.0483 | 0.04837 | 0.04677 | -5.07e-19 |
| sg13g2_IOPadOut30mA.01c2p | 0.02759 | 2 | 150 (extrapolated) | iovdd | 9.359 | 9.162 | 9.163 | 54.34 | 0.000113 |
| sg13g2_IOPadOut30mA.01c2p | 0.02759 | 2 | 150 (extrapolated) | iovss | 0.5837 | 0.09259 | 0.5334 | 0.174 | -2.67e-06 |
| sg13g2_IOPadOut30mA.01c2p | 0.02759 | 2 | 150 (extrapolated) | pad | -8.364 | -6.6 | 6.664 | 39 | -9.56e-05 |
| sg13g2_IOPadOut30mA.01c2p | 0.02759 | 2 | 150 (extrapolated) | vdd | -0.5214 | -0.008414 | 0.0134 | 0.005092 | 1.23e-19 |
| sg13g2_IOPadOut30mA.01c2p | 0.02759 | 2 | 150 (extrapolated) | vss | -1.848 | -2.694 | 2.694 | 2.35 | -1.44e-05 |
| sg13g2_IOPadOut30mA.01c2p | 0.02759 | 2.632 | 150 (extrapolated) | c2p | 1.579 | 0.0483 | 0.04837 | 0.04677 | -5.32e-19 |
| sg13g2_IOPadOut30mA.01c2p | 0.02759 | 2.632 | 150 (extrapolated) | iovdd | 10.55 | 11.23 | 11.23 | 77.13 | 0.00015 |
| sg13g2_IOPadOut30mA.01c2p | 0.02759 | 2.632 | 150 (extrapolated) | iovss | 0.5692 | 0.1108 | 0.5261 | 0.1632 | -2.81e-06 |
| sg13g2_IOPadOut30mA.01c2p | 0.02759 | 2.632 | 150 (extrapolated) | pad | -9.633 | -8.686 | 8.765 | 59.17 | -0.000132 |
| sg13g2_IOPadOut30mA.01c2p | 0.02759 | 2.632 | 150 (extrapolated) | vdd | -0.5214 | -0.008412 | 0.01341 | 0.005092 | 1.3e-19 |
| sg13g2_IOPadOut30mA.01c2p | 0.02759 | 2.632 | 150 (extrapolated) | vss | -1.848 | -2.694 | 2.694 | 2.328 | -1.51e-05 |
| sg13g2_IOPadOut30mA.10c2p | 0.02 | 2 | 25 | c2p | -1.894 | -0.04795 | 0.04829 | 0.05509 | -4.89e-21 |
| sg13g2_IOPadOut30mA.10c2p | 0.02 | 2 | 25 | iovdd | 16.62 | 16.75 | 16.75 | 196.3 | 4.8e-05 |
| sg13g2_IOPadOut30mA.10c2p | 0.02 | 2 | 25 | iovss | -23.19 | -23.19 | 23.2 | 388.4 | -0.000492 |
| sg13g2_IOPadOut30mA.10c2p | 0.02 | 2 | 25 | pad | 7.817 | 6.6 | 6.643 | 33.79 | 0.000444 |
| sg13g2_IOPadOut30mA.10c2p | 0.02 | 2 | 25 | vdd | 1.964 | 0.04005 | 0.0401 | 0.03929 | -4.03e-14 |
| sg13g2_IOPadOut30mA.10c2p | 0.02 | 2 | 25 | vss | 0.958 | -0.1507 | 0.1801 | 0.04644 | 2.83e-12 |
| sg13g2_IOPadOut30mA.10c2p | 0.02 | 2.632 | 25 | c2p | -1.894 | -0.04795 | 0.04829 | 0.05509 | -5.3e-21 |
| sg13g2_IOPadOut30mA.10c2p | 0.02 | 2.632 | 25 | iovdd | 15.93 | 16.16 | 16.17 | 181.4 | 5.21e-05 |
| sg13g2_IOPadOut30mA.10c2p | 0.02 | 2.632 | 25 | iovss | -23.76 | -24.69 | 24.69 | 431.5 | -0.000686 |
| sg13g2_IOPadOut30mA.10c2p | 0.02 | 2.632 | 25 | pad | 9.509 | 8.686 | 8.737 | 55.5 | 0.000634 |
| sg13g2_IOPadOut30mA.10c2p | 0.02 | 2.632 | 25 | vdd | 1.964 | 0.04005 | 0.0401 | 0.03929 | -4.38e-14 |
| sg13g2_IOPadOut30mA.10c2p | 0.02 | 2.632 | 25 | vss | 0.958 | -0.1507 | 0.1801 | 0.04643 | 3.07e-12 |
| sg13g2_IOPadOut30mA.10c2p | 0.02759 | 2 | 25 | c2p | -1.54 | -0.04801 | 0.04842 | 0.04424 | -3.73e-21 |
| sg13g2_IOPadOut30mA.10c2p | 0.02759 | 2 | 25 | iovdd | 16.62 | 16.75 | 16.75 | 196.3 | 3.66e-05 |
| sg13g2_IOPadOut30mA.10c2p | 0.02759 | 2 | 25 | iovss | -23.19 | -23.19 | 23.2 | 388.4 | -0.000375 |
| sg13g2_IOPadOut30mA.10c2p | 0.02759 | 2 | 25 | pad | 7.817 | 6.6 | 6.643 | 33.79 | 0.000338 |
| sg13g2_IOPadOut30mA.10c2p | 0.02759 | 2 | 25 | vdd | 1.719 | 0.03985 | 0.03991 | 0.03506 | -3.08e-14 |
| sg13g2_IOPadOut30mA.10c2p | 0.02759 | 2 | 25 | vss | 0.7357 | -0.1504 | 0.1789 | 0.04278 | 2.16e-12 |
| sg13g2_IOPadOut30mA.10c2p | 0.02759 | 2.632 | 25 | c2p | -1.54 | -0.04801 | 0.04842 | 0.04424 | -3.98e-21 |
| sg13g2_IOPadOut30mA.10c2p | 0.02759 | 2.632 | 25 | iovdd | 15.93 | 16.17 | 16.17 | 181.4 | 3.91e-05 |
| sg13g2_IOPadOut30mA.10c2p | 0.02759 | 2.632 | 25 | iovss | -23.76 | -24.69 | 24.7 | 431.5 | -0.000514 |
| sg13g2_IOPadOut30mA.10c2p | 0.02759 | 2.632 | 25 | pad | 9.509 | 8.686 | 8.737 | 55.5 | 0.000475 |
| sg13g2_IOPadOut30mA.10c2p | 0.02759 | 2.632 | 25 | vdd | 1.719 | 0.03985 | 0.03991 | 0.03506 | -3.28e-14 |
| sg13g2_IOPadOut30mA.10c2p | 0.02759 | 2.632 | 25 | vss | 0.7357 | -0.1503 | 0.1789 | 0.04277 | 2.3e-12 |
| sg13g2_IOPadOut30mA.10c2p | 0.02 | 2 | 85 | c2p | -1.863 | -0.04811 | 0.04831 | 0.05503 | -9.44e-21 |
| sg13g2_IOPadOut30mA.10c2p | 0.02 | 2 | 85 | iovdd | 14.42 | 16.52 | 16.52 | 167.4 | 6.07e-05 |
| sg13g2_IOPadOut30mA.10c2p | 0.02 | 2 | 85 | iovss | -19.95 | -22.96 | 22.97 | 331.4 | -0.000621 |
| sg13g2_IOPadOut30mA.10c2p | 0.02 | 2 | 85 | pad | 6.589 | 6.6 | 6.64 | 28.75 | 0.00056 |
| sg13g2_IOPadOut30mA.10c2p | 0.02 | 2 | 85 | vdd | 1.911 | 0.04037 | 0.0404 | 0.03857 | -7.08e-14 |
| sg13g2_IOPadOut30mA.10c2p | 0.02 | 2 | 85 | vss | 0.9451 | -0.1501 | 0.1792 | 0.04145 | 4.73e-12 |
| sg13g2_IOPadOut30mA.10c2p | 0.02 | 2.632 | 85 | c2p | -1.863 | -0.04811 | 0.04831 | 0.05503 | -1.04e-20 |
| sg13g2_IOPadOut30mA.10c2p | 0.02 | 2.632 | 85 | iovdd | 13.82 | 15.94 | 15.94 | 154.6 | 6.72e-05 |
| sg13g2_IOPadOut30mA.10c2p | 0.02 | 2.632 | 85 | iovss | -20.43 | -24.47 | 24.47 | 367.9 | -0.000883 |
| sg13g2_IOPadOut30mA.10c2p | 0.02 | 2.632 | 85 | pad | 8.035 | 8.686 | 8.734 | 47.28 | 0.000816 |
| sg13g2_IOPadOut30mA.10c2p | 0.02 | 2.632 | 85 | vdd | 1.911 | 0.04037 | 0.0404 | 0.03857 | -7.83e-14 |
| sg13g2_IOPadOut30mA.10c2p | 0.02 | 2.632 | 85 | vss | 0.9451 | -0.1501 | 0.1792 | 0.04144 | 5.24e-12 |
| sg13g2_IOPadOut30mA.10c2p | 0.02759 | 2 | 85 | c2p | -1.498 | -0.04815 | 0.0484 | 0.04416 | -7.12e-21 |
| sg13g2_IOPadOut30mA.10c2p | 0.02759 | 2 | 85 | iovdd | 14.42 | 16.52 | 16.52 | 167.4 | 4.58e-05 |
| sg13g2_IOPadOut30mA.10c2p | 0.02759 | 2 | 85 | iovss | -19.95 | -22.96 | 22.97 | 331.4 | -0.000469 |
| sg13g2_IOPadOut30mA.10c2p | 0.02759 | 2 | 85 | pad | 6.589 | 6.6 | 6.64 | 28.75 | 0.000423 |
| sg13g2_IOPadOut30mA.10c2p | 0.02759 | 2 | 85 | vdd | 1.672 | 0.0402 | 0.04023 | 0.03441 | -5.34e-14 |
| sg13g2_IOPadOut30mA.10c2p | 0.02759 | 2 | 85 | vss | 0.7213 | -0.1498 | 0.1779 | 0.03778 | 3.57e-12 |
| sg13g2_IOPadOut30mA.10c2p | 0.02759 | 2.632 | 85 | c2p | -1.498 | -0.04815 | 0.0484 | 0.04416 | -7.85e-21 |
| sg13g2_IOPadOut30mA.10c2p | 0.02759 | 2.632 | 85 | iovdd | 13.82 | 15.94 | 15.94 | 154.6 | 5.05e-05 |
| sg13g2_IOPadOut30mA.10c2p | 0.02759 | 2.632 | 85 | iovss | -20.43 | -24.47 | 24.47 | 367.9 | -0.000664 |
| sg13g2_IOPadOut30mA.10c2p | 0.02759 | 2.632 | 85 | pad | 8.035 | 8.686 | 8.734 | 47.28 | 0.000613 |
| sg13g2_IOPadOut30mA.10c2p | 0.02759 | 2.632 | 85 | vdd | 1.672 | 0.0402 | 0.04023 | 0.03441 | -5.89e-14 |
| sg13g2_IOPadOut30mA.10c2p | 0.02759 | 2.632 | 85 | vss | 0.7213 | -0.1498 | 0.1779 | 0.03777 | 3.94e-12 |
| sg13g2_IOPadOut30mA.10c2p | 0.02 | 2 | 125 | c2p | -1.849 | -0.04827 | 0.0484 | 0.05533 | -9.33e-21 |
| sg13g2_IOPadOut30mA.10c2p | 0.02 | 2 | 125 | iovdd | 13.2 | 16.46 | 16.46 | 152.4 | 7.11e-05 |
| sg13g2_IOPadOut30mA.10c2p | 0.02 | 2 | 125 | iovss | -18.16 | -22.9 | 22.91 | 301 | -0.000729 |
| sg13g2_IOPadOut30mA.10c2p | 0.02 | 2 | 125 | pad | 5.905 | 6.6 | 6.638 | 25.91 | 0.000657 |
| sg13g2_IOPadOut30mA.10c2p | 0.02 | 2 | 125 | vdd | 1.888 | 0.04072 | 0.04073 | 0.03852 | -1e-13 |
| sg13g2_IOPadOut30mA.10c2p | 0.02 | 2 | 125 | vss | 0.9359 | -0.1486 | 0.1774 | 0.03863 | 8.24e-12 |
| sg13g2_IOPadOut30mA.10c2p | 0.02 | 2.632 | 125 | c2p | -1.849 | -0.04827 | 0.0484 | 0.05533 | -1.05e-20 |
| sg13g2_IOPadOut30mA.10c2p | 0.02 | 2.632 | 125 | iovdd | 12.65 | 15.88 | 15.89 | 140.8 | 8.01e-05 |
| sg13g2_IOPadOut30mA.10c2p | 0.02 | 2.632 | 125 | iovss | -18.58 | -24.41 | 24.42 | 333.9 | -0.00105 |
| sg13g2_IOPadOut30mA.10c2p | 0.02 | 2.632 | 125 | pad | 7.212 | 8.686 | 8.732 | 42.66 | 0.000974 |
| sg13g2_IOPadOut30mA.10c2p | 0.02 | 2.632 | 125 | vdd | 1.888 | 0.04072 | 0.04074 | 0.03852 | -1.13e-13 |
| sg13g2_IOPadOut30mA.10c2p | 0.02 | 2.632 | 125 | vss | 0.9359 | -0.1486 | 0.1774 | 0.03862 | 9.28e-12 |
| sg13g2_IOPadOut30mA.10c2p | 0.02759 | 2 | 125 | c2p | -1.475 | -0.04831 | 0.04848 | 0.04438 | -6.99e-21 |
| sg13g2_IOPadOut30mA.10c2p | 0.02759 | 2 | 125 | iovdd | 13.2 | 16.46 | 16.46 | 152.4 | 5.34e-05 |
| sg13g2_IOPadOut30mA.10c2p | 0.02759 | 2 | 125 | iovss | -18.16 | -22.91 | 22.91 | 301 | -0.000546 |
| sg13g2_IOPadOut30mA.10c2p | 0.02759 | 2 | 125 | pad | 5.905 | 6.6 | 6.638 | 25.91 | 0.000493 |
| sg13g2_IOPadOut30mA.10c2p | 0.02759 | 2 | 125 | vdd | 1.651 | 0.04058 | 0.04059 | 0.03437 | -7.53e-14 |
| sg13g2_IOPadOut30mA.10c2p | 0.02759 | 2 | 125 | vss | 0.7127 | -0.1484 | 0.176 | 0.03493 | 6.18e-12 |
| sg13g2_IOPadOut30mA.10c2p | 0.02759 | 2.632 | 125 | c2p | -1.475 | -0.04831 | 0.04848 | 0.04438 | -7.82e-21 |
| sg13g2_IOPadOut30mA.10c2p | 0.02759 | 2.632 | 125 | iovdd | 12.65 | 15.89 | 15.89 | 140.8 | 5.97e-05 |
| sg13g2_IOPadOut30mA.10c2p | 0.02759 | 2.632 | 125 | iovss | -18.58 | -24.42 | 24.42 | 333.9 | -0.000786 |
| sg13g2_IOPadOut30mA.10c2p | 0.02759 | 2.632 | 125 | pad | 7.212 | 8.686 | 8.732 | 42.66 | 0.000726 |
| sg13g2_IOPadOut30mA.10c2p | 0.02759 | 2.632 | 125 | vdd | 1.651 | 0.04058 | 0.04059 | 0.03437 | -8.42e-14 |
| sg13g2_IOPadOut30mA.10c2p | 0.02759 | 2.632 | 125 | vss | 0.7127 | -0.1484 | 0.176 | 0.03493 | 6.92e-12 |
| sg13g2_IOPadOut30mA.10c2p | 0.02 | 2 | 150 (extrapolated) | c2p | -1.842 | -0.0484 | 0.0485 | 0.05565 | 8.74e-21 |
| sg13g2_IOPadOut30mA.10c2p | 0.02 | 2 | 150 (extrapolated) | iovdd | 12.53 | 16.46 | 16.46 | 144.4 | 8.1e-05 |
| sg13g2_IOPadOut30mA.10c2p | 0.02 | 2 | 150 (extrapolated) | iovss | -17.16 | -22.9 | 22.9 | 284.4 | -0.000831 |
| sg13g2_IOPadOut30mA.10c2p | 0.02 | 2 | 150 (extrapolated) | pad | 5.525 | 6.6 | 6.637 | 24.33 | 0.00075 |
| sg13g2_IOPadOut30mA.10c2p | 0.02 | 2 | 150 (extrapolated) | vdd | 1.878 | 0.04102 | 0.04103 | 0.03865 | -1.28e-13 |
| sg13g2_IOPadOut30mA.10c2p | 0.02 | 2 | 150 (extrapolated) | vss | 0.9297 | -0.1475 | 0.1761 | 0.03707 | 1.51e-11 |
| sg13g2_IOPadOut30mA.10c2p | 0.02 | 2.632 | 150 (extrapolated) | c2p | -1.842 | -0.0484 | 0.0485 | 0.05565 | 9.87e-21 |
| sg13g2_IOPadOut30mA.10c2p | 0.02 | 2.632 | 150 (extrapolated) | iovdd | 12 | 15.88 | 15.88 | 133.4 | 9.15e-05 |
| sg13g2_IOPadOut30mA.10c2p | 0.02 | 2.632 | 150 (extrapolated) | iovss | -17.56 | -24.41 | 24.42 | 315.4 | -0.00121 |
| sg13g2_IOPadOut30mA.10c2p | 0.02 | 2.632 | 150 (extrapolated) | pad | 6.754 | 8.686 | 8.73 | 40.07 | 0.00111 |
| sg13g2_IOPadOut30mA.10c2p | 0.02 | 2.632 | 150 (extrapolated) | vdd | 1.878 | 0.04102 | 0.04103 | 0.03865 | -1.44e-13 |
| sg13g2_IOPadOut30mA.10c2p | 0.02 | 2.632 | 150 (extrapolated) | vss | 0.9297 | -0.1475 | 0.1761 | 0.03706 | 1.7e-11 |
| sg13g2_IOPadOut30mA.10c2p | 0.02759 | 2 | 150 (extrapolated) | c2p | -1.463 | -0.04843 | 0.04857 | 0.04461 | 6.47e-21 |
| sg13g2_IOPadOut30mA.10c2p | 0.02759 | 2 | 150 (extrapolated) | iovdd | 12.53 | 16.46 | 16.46 | 144.4 | 5.99e-05 |
| sg13g2_IOPadOut30mA.10c2p | 0.02759 | 2 | 150 (extrapolated) | iovss | -17.16 | -22.9 | 22.91 | 284.5 | -0.000615 |
| sg13g2_IOPadOut30mA.10c2p | 0.02759 | 2 | 150 (extrapolated) | pad | 5.525 | 6.6 | 6.637 | 24.33 | 0.000555 |
| sg13g2_IOPadOut30mA.10c2p | 0.02759 | 2 | 150 (extrapolated) | vdd | 1.64 | 0.04091 | 0.04092 | 0.0345 | -9.44e-14 |
| sg13g2_IOPadOut30mA.10c2p | 0.02759 | 2 | 150 (extrapolated) | vss | 0.7076 | -0.1473 | 0.1746 | 0.03336 | 1.12e-11 |
| sg13g2_IOPadOut30mA.10c2p | 0.02759 | 2.632 | 150 (extrapolated) | c2p | -1.463 | -0.04843 | 0.04857 | 0.04461 | 7.31e-21 |
| sg13g2_IOPadOut30mA.10c2p | 0.02759 | 2.632 | 150 (extrapolated) | iovdd | 12 | 15.88 | 15.88 | 133.4 | 6.78e-05 |
| sg13g2_IOPadOut30mA.10c2p | 0.02759 | 2.632 | 150 (extrapolated) | iovss | -17.56 | -24.41 | 24.42 | 315.4 | -0.000894 |
| sg13g2_IOPadOut30mA.10c2p | 0.02759 | 2.632 | 150 (extrapolated) | pad | 6.754 | 8.686 | 8.73 | 40.07 | 0.000826 |
| sg13g2_IOPadOut30mA.10c2p | 0.02759 | 2.632 | 150 (extrapolated) | vdd | 1.64 | 0.04091 | 0.04092 | 0.0345 | -1.07e-13 |
| sg13g2_IOPadOut30mA.10c2p | 0.02759 | 2.632 | 150 (extrapolated) | vss | 0.7076 | -0.1473 | 0.1745 | 0.03335 | 1.26e-11 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02 | 1 | 25 | c2p | 1.591 | 0.03964 | 0.03964 | 0.04269 | 8.92e-22 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02 | 1 | 25 | c2p_en | 0.4591 | 0.009087 | 0.01053 | 0.002016 | 2.29e-21 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02 | 1 | 25 | iovdd | 7.827 | 4.183 | 4.184 | 20.42 | 0.000103 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02 | 1 | 25 | iovss | 0.6685 | 0.0648 | 0.4231 | 0.1595 | -4.77e-06 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02 | 1 | 25 | pad | -6.619 | -2.777 | 2.821 | 12.9 | -8.27e-05 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02 | 1 | 25 | vdd | 1.032 | 0.03866 | 0.05692 | 0.03744 | -5.4e-21 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02 | 1 | 25 | vss | -2.242 | -1.558 | 1.558 | 1.515 | -1.59e-05 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02 | 1.26 | 25 | c2p | 1.591 | 0.03964 | 0.03964 | 0.04269 | 1e-21 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02 | 1.26 | 25 | c2p_en | 0.4591 | 0.009087 | 0.01053 | 0.002016 | 2.56e-21 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02 | 1.26 | 25 | iovdd | 8.724 | 5.044 | 5.044 | 28.26 | 0.000145 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02 | 1.26 | 25 | iovss | 0.6502 | 0.06254 | 0.4256 | 0.1538 | -5.35e-06 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02 | 1.26 | 25 | pad | -7.62 | -3.635 | 3.689 | 19.5 | -0.000121 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02 | 1.26 | 25 | vdd | 1.032 | 0.03866 | 0.05692 | 0.03744 | -6.06e-21 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02 | 1.26 | 25 | vss | -2.242 | -1.558 | 1.558 | 1.497 | -1.78e-05 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02759 | 1 | 25 | c2p | 1.204 | 0.03978 | 0.03978 | 0.0331 | 7.78e-22 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02759 | 1 | 25 | c2p_en | 0.3595 | 0.009291 | 0.01052 | 0.001838 | 2e-21 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02759 | 1 | 25 | iovdd | 7.827 | 4.184 | 4.184 | 20.42 | 9.02e-05 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02759 | 1 | 25 | iovss | 0.6682 | 0.06464 | 0.4229 | 0.1593 | -4.17e-06 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02759 | 1 | 25 | pad | -6.619 | -2.777 | 2.821 | 12.9 | -7.22e-05 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02759 | 1 | 25 | vdd | 1.03 | 0.0383 | 0.05623 | 0.03576 | -4.72e-21 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02759 | 1 | 25 | vss | -1.897 | -1.558 | 1.558 | 1.509 | -1.39e-05 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02759 | 1.26 | 25 | c2p | 1.204 | 0.03979 | 0.03979 | 0.0331 | 8.55e-22 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02759 | 1.26 | 25 | c2p_en | 0.3595 | 0.009291 | 0.01052 | 0.001838 | 2.19e-21 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02759 | 1.26 | 25 | iovdd | 8.725 | 5.044 | 5.044 | 28.26 | 0.000124 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02759 | 1.26 | 25 | iovss | 0.6499 | 0.06241 | 0.4254 | 0.1536 | -4.58e-06 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02759 | 1.26 | 25 | pad | -7.62 | -3.635 | 3.689 | 19.5 | -0.000104 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02759 | 1.26 | 25 | vdd | 1.03 | 0.0383 | 0.05624 | 0.03576 | -5.18e-21 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02759 | 1.26 | 25 | vss | -1.897 | -1.558 | 1.558 | 1.492 | -1.53e-05 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02 | 1 | 85 | c2p | 1.541 | 0.03973 | 0.03973 | 0.04242 | 2.08e-21 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02 | 1 | 85 | c2p_en | 0.4262 | 0.009077 | 0.01037 | 0.001844 | 5.26e-21 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02 | 1 | 85 | iovdd | 6.846 | 4.211 | 4.211 | 17.98 | 0.000109 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02 | 1 | 85 | iovss | 0.5624 | 0.05057 | 0.4099 | 0.133 | -5.1e-06 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02 | 1 | 85 | pad | -5.772 | -2.777 | 2.821 | 11.25 | -8.75e-05 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02 | 1 | 85 | vdd | 0.9921 | 0.03922 | 0.0575 | 0.03626 | -1.71e-19 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02 | 1 | 85 | vss | -2.144 | -1.572 | 1.572 | 1.352 | -1.68e-05 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02 | 1.26 | 85 | c2p | 1.541 | 0.03973 | 0.03973 | 0.04242 | 2.33e-21 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02 | 1.26 | 85 | c2p_en | 0.4262 | 0.009077 | 0.01037 | 0.001844 | 5.89e-21 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02 | 1.26 | 85 | iovdd | 7.623 | 5.07 | 5.071 | 24.82 | 0.000153 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02 | 1.26 | 85 | iovss | 0.5471 | 0.04912 | 0.4138 | 0.1282 | -5.71e-06 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02 | 1.26 | 85 | pad | -6.644 | -3.635 | 3.689 | 17.01 | -0.000128 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02 | 1.26 | 85 | vdd | 0.9921 | 0.03922 | 0.0575 | 0.03626 | -1.92e-19 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02 | 1.26 | 85 | vss | -2.144 | -1.572 | 1.572 | 1.336 | -1.88e-05 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02759 | 1 | 85 | c2p | 1.166 | 0.03986 | 0.03986 | 0.03285 | 1.77e-21 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02759 | 1 | 85 | c2p_en | 0.3259 | 0.009275 | 0.01043 | 0.001674 | 4.47e-21 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02759 | 1 | 85 | iovdd | 6.847 | 4.211 | 4.211 | 17.98 | 9.31e-05 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02759 | 1 | 85 | iovss | 0.5622 | 0.0504 | 0.4096 | 0.1329 | -4.34e-06 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02759 | 1 | 85 | pad | -5.773 | -2.777 | 2.821 | 11.25 | -7.45e-05 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02759 | 1 | 85 | vdd | 0.9848 | 0.03886 | 0.05671 | 0.03456 | -1.46e-19 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02759 | 1 | 85 | vss | -1.814 | -1.572 | 1.572 | 1.347 | -1.43e-05 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02759 | 1.26 | 85 | c2p | 1.166 | 0.03986 | 0.03986 | 0.03285 | 1.92e-21 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02759 | 1.26 | 85 | c2p_en | 0.3259 | 0.009275 | 0.01043 | 0.001674 | 4.85e-21 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02759 | 1.26 | 85 | iovdd | 7.623 | 5.07 | 5.071 | 24.82 | 0.000126 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02759 | 1.26 | 85 | iovss | 0.5469 | 0.04898 | 0.4136 | 0.1281 | -4.7e-06 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02759 | 1.26 | 85 | pad | -6.643 | -3.635 | 3.689 | 17.01 | -0.000106 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02759 | 1.26 | 85 | vdd | 0.9848 | 0.03886 | 0.05671 | 0.03456 | -1.58e-19 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02759 | 1.26 | 85 | vss | -1.814 | -1.572 | 1.572 | 1.331 | -1.55e-05 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02 | 1 | 125 | c2p | 1.51 | 0.03983 | 0.03983 | 0.04229 | 3.38e-21 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02 | 1 | 125 | c2p_en | 0.4059 | 0.009078 | 0.01028 | 0.001731 | 8.73e-21 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02 | 1 | 125 | iovdd | 6.276 | 4.231 | 4.232 | 16.55 | 0.000112 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02 | 1 | 125 | iovss | 0.4974 | 0.04061 | 0.3975 | 0.1165 | -5.23e-06 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02 | 1 | 125 | pad | -5.28 | -2.777 | 2.82 | 10.29 | -8.98e-05 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02 | 1 | 125 | vdd | 0.9683 | 0.0399 | 0.05827 | 0.03573 | -1.05e-18 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02 | 1 | 125 | vss | -2.08 | -1.583 | 1.583 | 1.256 | -1.72e-05 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02 | 1.26 | 125 | c2p | 1.51 | 0.03983 | 0.03983 | 0.04229 | 3.73e-21 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02 | 1.26 | 125 | c2p_en | 0.4059 | 0.009078 | 0.01028 | 0.001731 | 9.63e-21 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02 | 1.26 | 125 | iovdd | 6.985 | 5.09 | 5.09 | 22.82 | 0.000154 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02 | 1.26 | 125 | iovss | 0.4845 | 0.04004 | 0.4028 | 0.1123 | -5.77e-06 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02 | 1.26 | 125 | pad | -6.079 | -3.635 | 3.688 | 15.57 | -0.00013 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02 | 1.26 | 125 | vdd | 0.9683 | 0.03991 | 0.05827 | 0.03573 | -1.15e-18 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02 | 1.26 | 125 | vss | -2.08 | -1.583 | 1.583 | 1.242 | -1.89e-05 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02759 | 1 | 125 | c2p | 1.143 | 0.03995 | 0.03995 | 0.03271 | 2.85e-21 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02759 | 1 | 125 | c2p_en | 0.3038 | 0.009267 | 0.01037 | 0.001566 | 7.35e-21 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02759 | 1 | 125 | iovdd | 6.276 | 4.231 | 4.232 | 16.55 | 9.45e-05 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02759 | 1 | 125 | iovss | 0.4972 | 0.04044 | 0.3972 | 0.1163 | -4.4e-06 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02759 | 1 | 125 | pad | -5.281 | -2.777 | 2.82 | 10.29 | -7.56e-05 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02759 | 1 | 125 | vdd | 0.969 | 0.03955 | 0.05739 | 0.03402 | -8.8e-19 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02759 | 1 | 125 | vss | -1.762 | -1.583 | 1.583 | 1.251 | -1.45e-05 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02759 | 1.26 | 125 | c2p | 1.143 | 0.03995 | 0.03995 | 0.03271 | 3.14e-21 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02759 | 1.26 | 125 | c2p_en | 0.3038 | 0.009267 | 0.01037 | 0.001566 | 8.11e-21 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02759 | 1.26 | 125 | iovdd | 6.985 | 5.09 | 5.09 | 22.82 | 0.00013 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02759 | 1.26 | 125 | iovss | 0.4843 | 0.03989 | 0.4026 | 0.1122 | -4.86e-06 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02759 | 1.26 | 125 | pad | -6.079 | -3.635 | 3.688 | 15.57 | -0.000109 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02759 | 1.26 | 125 | vdd | 0.969 | 0.03955 | 0.05739 | 0.03402 | -9.7e-19 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02759 | 1.26 | 125 | vss | -1.762 | -1.583 | 1.583 | 1.237 | -1.59e-05 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02 | 1 | 150 (extrapolated) | c2p | 1.498 | 0.0399 | 0.0399 | 0.04223 | 4.62e-21 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02 | 1 | 150 (extrapolated) | c2p_en | 0.3936 | 0.009084 | 0.01025 | 0.001665 | 1.2e-20 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02 | 1 | 150 (extrapolated) | iovdd | 5.952 | 4.245 | 4.245 | 15.74 | 0.000116 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02 | 1 | 150 (extrapolated) | iovss | 0.459 | 0.0341 | 0.3877 | 0.1065 | -5.37e-06 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02 | 1 | 150 (extrapolated) | pad | -5.002 | -2.777 | 2.818 | 9.747 | -9.26e-05 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02 | 1 | 150 (extrapolated) | vdd | 0.9553 | 0.04065 | 0.05908 | 0.03555 | -2.96e-18 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02 | 1 | 150 (extrapolated) | vss | -2.042 | -1.592 | 1.592 | 1.202 | -1.77e-05 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02 | 1.26 | 150 (extrapolated) | c2p | 1.498 | 0.0399 | 0.0399 | 0.04223 | 5.02e-21 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02 | 1.26 | 150 (extrapolated) | c2p_en | 0.3936 | 0.009084 | 0.01025 | 0.001665 | 1.3e-20 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02 | 1.26 | 150 (extrapolated) | iovdd | 6.624 | 5.103 | 5.103 | 21.68 | 0.000157 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02 | 1.26 | 150 (extrapolated) | iovss | 0.4475 | 0.03423 | 0.3941 | 0.1027 | -5.84e-06 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02 | 1.26 | 150 (extrapolated) | pad | -5.76 | -3.635 | 3.686 | 14.74 | -0.000132 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02 | 1.26 | 150 (extrapolated) | vdd | 0.9553 | 0.04065 | 0.05909 | 0.03555 | -3.22e-18 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02 | 1.26 | 150 (extrapolated) | vss | -2.042 | -1.592 | 1.592 | 1.188 | -1.92e-05 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02759 | 1 | 150 (extrapolated) | c2p | 1.131 | 0.04002 | 0.04002 | 0.03265 | 3.88e-21 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02759 | 1 | 150 (extrapolated) | c2p_en | 0.2902 | 0.009264 | 0.01033 | 0.001502 | 1.01e-20 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02759 | 1 | 150 (extrapolated) | iovdd | 5.952 | 4.245 | 4.246 | 15.74 | 9.72e-05 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02759 | 1 | 150 (extrapolated) | iovss | 0.4588 | 0.03392 | 0.3874 | 0.1064 | -4.51e-06 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02759 | 1 | 150 (extrapolated) | pad | -5.003 | -2.777 | 2.818 | 9.747 | -7.78e-05 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02759 | 1 | 150 (extrapolated) | vdd | 0.9603 | 0.04031 | 0.05813 | 0.03381 | -2.49e-18 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02759 | 1 | 150 (extrapolated) | vss | -1.731 | -1.592 | 1.592 | 1.197 | -1.49e-05 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02759 | 1.26 | 150 (extrapolated) | c2p | 1.131 | 0.04002 | 0.04002 | 0.03265 | 4.22e-21 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02759 | 1.26 | 150 (extrapolated) | c2p_en | 0.2902 | 0.009264 | 0.01033 | 0.001502 | 1.1e-20 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02759 | 1.26 | 150 (extrapolated) | iovdd | 6.624 | 5.103 | 5.104 | 21.68 | 0.000132 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02759 | 1.26 | 150 (extrapolated) | iovss | 0.4474 | 0.03408 | 0.3939 | 0.1026 | -4.9e-06 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02759 | 1.26 | 150 (extrapolated) | pad | -5.76 | -3.635 | 3.686 | 14.74 | -0.000111 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02759 | 1.26 | 150 (extrapolated) | vdd | 0.9603 | 0.04031 | 0.05814 | 0.03381 | -2.7e-18 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02759 | 1.26 | 150 (extrapolated) | vss | -1.731 | -1.592 | 1.592 | 1.183 | -1.61e-05 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02 | 1 | 25 | c2p | -1.388 | -0.03985 | 0.03985 | 0.03785 | -3.08e-21 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02 | 1 | 25 | c2p_en | -0.2941 | -0.008886 | 0.01014 | 0.001517 | -6.97e-22 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02 | 1 | 25 | iovdd | 7.786 | 4.335 | 4.336 | 22.76 | 4.09e-05 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02 | 1 | 25 | iovss | -12.48 | -6.946 | 6.947 | 63.71 | -0.000302 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02 | 1 | 25 | pad | 5.804 | 2.778 | 2.812 | 10.93 | 0.000261 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02 | 1 | 25 | vdd | 1.636 | 0.09319 | 0.09319 | 0.06304 | -3e-14 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02 | 1 | 25 | vss | 0.7198 | -0.2115 | 0.2346 | 0.07253 | 1.23e-12 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02 | 1.26 | 25 | c2p | -1.388 | -0.03985 | 0.03985 | 0.03785 | -3.87e-21 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02 | 1.26 | 25 | c2p_en | -0.2941 | -0.008886 | 0.01014 | 0.001517 | -8.76e-22 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02 | 1.26 | 25 | iovdd | 7.368 | 4.164 | 4.165 | 20.54 | 5.14e-05 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02 | 1.26 | 25 | iovss | -12.84 | -7.633 | 7.635 | 73.34 | -0.00048 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02 | 1.26 | 25 | pad | 6.878 | 3.636 | 3.677 | 17.34 | 0.000429 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02 | 1.26 | 25 | vdd | 1.636 | 0.09319 | 0.09319 | 0.06304 | -3.77e-14 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02 | 1.26 | 25 | vss | 0.7198 | -0.2115 | 0.2345 | 0.07252 | 1.55e-12 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02759 | 1 | 25 | c2p | -1.06 | -0.03984 | 0.03984 | 0.02881 | -2.89e-21 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02759 | 1 | 25 | c2p_en | -0.2656 | -0.008931 | 0.009942 | 0.001417 | -6.55e-22 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02759 | 1 | 25 | iovdd | 7.789 | 4.337 | 4.338 | 22.78 | 3.85e-05 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02759 | 1 | 25 | iovss | -12.48 | -6.948 | 6.95 | 63.74 | -0.000283 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02759 | 1 | 25 | pad | 5.801 | 2.778 | 2.812 | 10.92 | 0.000245 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02759 | 1 | 25 | vdd | 1.449 | 0.09284 | 0.09284 | 0.05974 | -2.82e-14 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02759 | 1 | 25 | vss | -0.6797 | -0.2111 | 0.2334 | 0.07004 | 1.16e-12 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02759 | 1.26 | 25 | c2p | -1.06 | -0.03984 | 0.03984 | 0.02881 | -3.55e-21 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02759 | 1.26 | 25 | c2p_en | -0.2656 | -0.008931 | 0.009942 | 0.001417 | -8.03e-22 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02759 | 1.26 | 25 | iovdd | 7.371 | 4.166 | 4.167 | 20.56 | 4.72e-05 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02759 | 1.26 | 25 | iovss | -12.84 | -7.635 | 7.637 | 73.36 | -0.00044 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02759 | 1.26 | 25 | pad | 6.877 | 3.636 | 3.677 | 17.34 | 0.000393 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02759 | 1.26 | 25 | vdd | 1.449 | 0.09284 | 0.09284 | 0.05974 | -3.46e-14 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02759 | 1.26 | 25 | vss | -0.6797 | -0.2111 | 0.2334 | 0.07003 | 1.42e-12 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02 | 1 | 85 | c2p | -1.36 | -0.03994 | 0.03994 | 0.03783 | -1.03e-20 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02 | 1 | 85 | c2p_en | -0.2825 | -0.009 | 0.0102 | 0.00145 | -5.17e-21 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02 | 1 | 85 | iovdd | 6.815 | 4.352 | 4.353 | 19.94 | 4.91e-05 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02 | 1 | 85 | iovss | -10.76 | -6.963 | 6.965 | 54.98 | -0.000361 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02 | 1 | 85 | pad | 4.876 | 2.778 | 2.809 | 9.221 | 0.000312 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02 | 1 | 85 | vdd | 1.594 | 0.09433 | 0.09433 | 0.06267 | -5e-14 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02 | 1 | 85 | vss | 0.7066 | -0.2121 | 0.2351 | 0.06687 | 2.04e-12 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02 | 1.26 | 85 | c2p | -1.36 | -0.03994 | 0.03994 | 0.03783 | -1.31e-20 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02 | 1.26 | 85 | c2p_en | -0.2825 | -0.009 | 0.0102 | 0.00145 | -6.58e-21 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02 | 1.26 | 85 | iovdd | 6.449 | 4.182 | 4.183 | 18.01 | 6.26e-05 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02 | 1.26 | 85 | iovss | -11.06 | -7.651 | 7.653 | 63.13 | -0.000583 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02 | 1.26 | 85 | pad | 5.793 | 3.636 | 3.673 | 14.66 | 0.000521 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02 | 1.26 | 85 | vdd | 1.594 | 0.09433 | 0.09433 | 0.06267 | -6.37e-14 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02 | 1.26 | 85 | vss | 0.7065 | -0.2121 | 0.235 | 0.06686 | 2.59e-12 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02759 | 1 | 85 | c2p | -1.04 | -0.03992 | 0.03992 | 0.02877 | -9.73e-21 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02759 | 1 | 85 | c2p_en | -0.2555 | -0.009043 | 0.009979 | 0.001353 | -4.88e-21 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02759 | 1 | 85 | iovdd | 6.817 | 4.354 | 4.355 | 19.96 | 4.64e-05 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02759 | 1 | 85 | iovss | -10.76 | -6.966 | 6.967 | 55 | -0.000341 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02759 | 1 | 85 | pad | 4.875 | 2.778 | 2.809 | 9.218 | 0.000295 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02759 | 1 | 85 | vdd | 1.407 | 0.09397 | 0.09397 | 0.05943 | -4.72e-14 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02759 | 1 | 85 | vss | -0.6643 | -0.2117 | 0.2338 | 0.06438 | 1.92e-12 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02759 | 1.26 | 85 | c2p | -1.04 | -0.03992 | 0.03992 | 0.02877 | -1.24e-20 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02759 | 1.26 | 85 | c2p_en | -0.2555 | -0.009043 | 0.009979 | 0.001353 | -6.22e-21 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02759 | 1.26 | 85 | iovdd | 6.451 | 4.184 | 4.185 | 18.03 | 5.91e-05 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02759 | 1.26 | 85 | iovss | -11.06 | -7.654 | 7.655 | 63.16 | -0.000551 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02759 | 1.26 | 85 | pad | 5.792 | 3.636 | 3.673 | 14.65 | 0.000492 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02759 | 1.26 | 85 | vdd | 1.407 | 0.09397 | 0.09397 | 0.05943 | -6.01e-14 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02759 | 1.26 | 85 | vss | -0.6643 | -0.2117 | 0.2338 | 0.06437 | 2.45e-12 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02 | 1 | 125 | c2p | -1.343 | -0.04003 | 0.04003 | 0.03797 | -1.24e-20 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02 | 1 | 125 | c2p_en | -0.2762 | -0.009082 | 0.01025 | 0.001417 | -3.18e-21 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02 | 1 | 125 | iovdd | 6.281 | 4.387 | 4.387 | 18.51 | 5.57e-05 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02 | 1 | 125 | iovss | -9.8 | -6.999 | 7.001 | 50.3 | -0.00041 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02 | 1 | 125 | pad | 4.359 | 2.778 | 2.807 | 8.268 | 0.000354 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02 | 1 | 125 | vdd | 1.576 | 0.09552 | 0.09552 | 0.06321 | -6.86e-14 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02 | 1 | 125 | vss | 0.6991 | -0.2116 | 0.2344 | 0.06411 | 3.93e-12 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02 | 1.26 | 125 | c2p | -1.343 | -0.04003 | 0.04003 | 0.03797 | -1.63e-20 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02 | 1.26 | 125 | c2p_en | -0.2762 | -0.009082 | 0.01025 | 0.001417 | -4.16e-21 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02 | 1.26 | 125 | iovdd | 5.944 | 4.217 | 4.217 | 16.72 | 7.29e-05 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02 | 1.26 | 125 | iovss | -10.07 | -7.687 | 7.689 | 57.65 | -0.00068 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02 | 1.26 | 125 | pad | 5.188 | 3.636 | 3.671 | 13.15 | 0.000607 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02 | 1.26 | 125 | vdd | 1.576 | 0.09552 | 0.09552 | 0.06321 | -8.98e-14 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02 | 1.26 | 125 | vss | 0.6991 | -0.2116 | 0.2344 | 0.06411 | 5.15e-12 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02759 | 1 | 125 | c2p | -1.028 | -0.04001 | 0.04001 | 0.02887 | -1.18e-20 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02759 | 1 | 125 | c2p_en | -0.2502 | -0.009124 | 0.01001 | 0.001322 | -3.01e-21 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02759 | 1 | 125 | iovdd | 6.283 | 4.389 | 4.39 | 18.53 | 5.27e-05 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02759 | 1 | 125 | iovss | -9.801 | -7.002 | 7.004 | 50.33 | -0.000388 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02759 | 1 | 125 | pad | 4.358 | 2.778 | 2.807 | 8.265 | 0.000336 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02759 | 1 | 125 | vdd | 1.387 | 0.09515 | 0.09515 | 0.05998 | -6.5e-14 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02759 | 1 | 125 | vss | -0.66 | -0.2112 | 0.2331 | 0.06162 | 3.73e-12 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02759 | 1.26 | 125 | c2p | -1.028 | -0.04001 | 0.04001 | 0.02887 | -1.51e-20 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02759 | 1.26 | 125 | c2p_en | -0.2502 | -0.009124 | 0.01001 | 0.001322 | -3.86e-21 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02759 | 1.26 | 125 | iovdd | 5.946 | 4.219 | 4.22 | 16.74 | 6.75e-05 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02759 | 1.26 | 125 | iovss | -10.07 | -7.69 | 7.692 | 57.68 | -0.00063 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02759 | 1.26 | 125 | pad | 5.186 | 3.636 | 3.671 | 13.15 | 0.000563 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02759 | 1.26 | 125 | vdd | 1.387 | 0.09515 | 0.09515 | 0.05998 | -8.32e-14 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02759 | 1.26 | 125 | vss | -0.66 | -0.2112 | 0.233 | 0.06161 | 4.77e-12 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02 | 1 | 150 (extrapolated) | c2p | -1.334 | -0.0401 | 0.0401 | 0.03811 | -1.5e-20 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02 | 1 | 150 (extrapolated) | c2p_en | -0.2727 | -0.009134 | 0.01027 | 0.0014 | -2.24e-21 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02 | 1 | 150 (extrapolated) | iovdd | 5.985 | 4.416 | 4.417 | 17.74 | 5.99e-05 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02 | 1 | 150 (extrapolated) | iovss | -9.268 | -7.03 | 7.032 | 47.76 | -0.000443 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02 | 1 | 150 (extrapolated) | pad | 4.072 | 2.778 | 2.805 | 7.738 | 0.000383 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02 | 1 | 150 (extrapolated) | vdd | 1.567 | 0.09657 | 0.09657 | 0.06384 | -8.26e-14 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02 | 1 | 150 (extrapolated) | vss | 0.694 | -0.2113 | 0.234 | 0.06282 | 7.76e-12 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02 | 1.26 | 150 (extrapolated) | c2p | -1.334 | -0.0401 | 0.0401 | 0.03811 | -2e-20 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02 | 1.26 | 150 (extrapolated) | c2p_en | -0.2727 | -0.009134 | 0.01027 | 0.0014 | -2.98e-21 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02 | 1.26 | 150 (extrapolated) | iovdd | 5.664 | 4.246 | 4.247 | 16.04 | 7.98e-05 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02 | 1.26 | 150 (extrapolated) | iovss | -9.516 | -7.718 | 7.72 | 54.66 | -0.000747 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02 | 1.26 | 150 (extrapolated) | pad | 4.851 | 3.636 | 3.669 | 12.32 | 0.000667 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02 | 1.26 | 150 (extrapolated) | vdd | 1.567 | 0.09657 | 0.09657 | 0.06384 | -1.1e-13 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02 | 1.26 | 150 (extrapolated) | vss | 0.694 | -0.2112 | 0.234 | 0.06282 | 1.03e-11 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02759 | 1 | 150 (extrapolated) | c2p | -1.02 | -0.04008 | 0.04008 | 0.02897 | -1.42e-20 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02759 | 1 | 150 (extrapolated) | c2p_en | -0.2473 | -0.009175 | 0.01002 | 0.001305 | -2.12e-21 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02759 | 1 | 150 (extrapolated) | iovdd | 5.987 | 4.419 | 4.42 | 17.76 | 5.69e-05 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02759 | 1 | 150 (extrapolated) | iovss | -9.269 | -7.033 | 7.035 | 47.79 | -0.00042 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02759 | 1 | 150 (extrapolated) | pad | 4.071 | 2.778 | 2.805 | 7.735 | 0.000363 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02759 | 1 | 150 (extrapolated) | vdd | 1.376 | 0.09621 | 0.09621 | 0.06063 | -7.84e-14 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02759 | 1 | 150 (extrapolated) | vss | -0.66 | -0.2109 | 0.2326 | 0.06031 | 7.36e-12 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02759 | 1.26 | 150 (extrapolated) | c2p | -1.02 | -0.04008 | 0.04008 | 0.02897 | -1.82e-20 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02759 | 1.26 | 150 (extrapolated) | c2p_en | -0.2473 | -0.009175 | 0.01002 | 0.001305 | -2.71e-21 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02759 | 1.26 | 150 (extrapolated) | iovdd | 5.667 | 4.249 | 4.25 | 16.06 | 7.27e-05 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02759 | 1.26 | 150 (extrapolated) | iovss | -9.517 | -7.721 | 7.723 | 54.69 | -0.00068 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02759 | 1.26 | 150 (extrapolated) | pad | 4.85 | 3.636 | 3.669 | 12.31 | 0.000607 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02759 | 1.26 | 150 (extrapolated) | vdd | 1.376 | 0.09621 | 0.09621 | 0.06063 | -1e-13 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02759 | 1.26 | 150 (extrapolated) | vss | -0.66 | -0.2109 | 0.2326 | 0.06031 | 9.41e-12 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02 | 1 | 25 | c2p | 0.1634 | 0.003779 | 0.004784 | 0.0003636 | 7.18e-22 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02 | 1 | 25 | c2p_en | 1.516 | 0.04077 | 0.04079 | 0.04065 | 1.84e-21 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02 | 1 | 25 | iovdd | 7.724 | 4.034 | 4.035 | 19.66 | 8.32e-05 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02 | 1 | 25 | iovss | -0.3913 | -0.1934 | 0.1955 | 0.05151 | -3.84e-06 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02 | 1 | 25 | pad | -6.522 | -2.777 | 2.816 | 12.54 | -6.66e-05 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02 | 1 | 25 | vdd | -0.6083 | 0.01753 | 0.03637 | 0.01486 | -4.35e-21 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02 | 1 | 25 | vss | -1.805 | -1.126 | 1.126 | 0.752 | -1.28e-05 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02 | 1.26 | 25 | c2p | 0.1634 | 0.00378 | 0.004785 | 0.0003636 | 8.03e-22 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02 | 1.26 | 25 | c2p_en | 1.516 | 0.04077 | 0.04079 | 0.04065 | 2.06e-21 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02 | 1.26 | 25 | iovdd | 8.633 | 4.892 | 4.893 | 27.41 | 0.000116 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02 | 1.26 | 25 | iovss | -0.3549 | -0.1934 | 0.1951 | 0.04719 | -4.3e-06 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02 | 1.26 | 25 | pad | -7.532 | -3.635 | 3.675 | 19.05 | -9.75e-05 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02 | 1.26 | 25 | vdd | -0.6083 | 0.01753 | 0.03637 | 0.01486 | -4.86e-21 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02 | 1.26 | 25 | vss | -1.805 | -1.126 | 1.126 | 0.7353 | -1.43e-05 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02759 | 1 | 25 | c2p | 0.1605 | 0.003759 | 0.00454 | 0.0003169 | 6.54e-22 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02759 | 1 | 25 | c2p_en | 1.25 | 0.04072 | 0.04073 | 0.03244 | 1.68e-21 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02759 | 1 | 25 | iovdd | 7.723 | 4.034 | 4.035 | 19.66 | 7.58e-05 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02759 | 1 | 25 | iovss | -0.3914 | -0.1934 | 0.1955 | 0.05151 | -3.5e-06 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02759 | 1 | 25 | pad | -6.521 | -2.777 | 2.816 | 12.54 | -6.07e-05 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02759 | 1 | 25 | vdd | 0.5234 | 0.01712 | 0.03559 | 0.01322 | -3.96e-21 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02759 | 1 | 25 | vss | -1.631 | -1.125 | 1.125 | 0.7478 | -1.17e-05 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02759 | 1.26 | 25 | c2p | 0.1605 | 0.00376 | 0.004541 | 0.0003169 | 7.31e-22 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02759 | 1.26 | 25 | c2p_en | 1.25 | 0.04072 | 0.04073 | 0.03244 | 1.87e-21 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02759 | 1.26 | 25 | iovdd | 8.633 | 4.892 | 4.893 | 27.41 | 0.000106 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02759 | 1.26 | 25 | iovss | -0.3549 | -0.1934 | 0.1951 | 0.04719 | -3.91e-06 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02759 | 1.26 | 25 | pad | -7.532 | -3.635 | 3.675 | 19.05 | -8.88e-05 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02759 | 1.26 | 25 | vdd | 0.5234 | 0.01712 | 0.03559 | 0.01322 | -4.43e-21 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02759 | 1.26 | 25 | vss | -1.631 | -1.125 | 1.125 | 0.7311 | -1.3e-05 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02 | 1 | 85 | c2p | 0.1531 | 0.003871 | 0.004892 | 0.0003472 | 1.65e-21 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02 | 1 | 85 | c2p_en | 1.47 | 0.04076 | 0.04078 | 0.04021 | 4.18e-21 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02 | 1 | 85 | iovdd | 6.742 | 4.047 | 4.048 | 17.22 | 8.69e-05 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02 | 1 | 85 | iovss | -0.3571 | -0.1975 | 0.1996 | 0.0483 | -4.05e-06 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02 | 1 | 85 | pad | -5.675 | -2.777 | 2.812 | 10.9 | -6.95e-05 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02 | 1 | 85 | vdd | -0.6011 | 0.01808 | 0.0367 | 0.01444 | -1.36e-19 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02 | 1 | 85 | vss | -1.734 | -1.135 | 1.135 | 0.6692 | -1.33e-05 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02 | 1.26 | 85 | c2p | 0.1531 | 0.003872 | 0.004893 | 0.0003472 | 1.82e-21 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02 | 1.26 | 85 | c2p_en | 1.47 | 0.04076 | 0.04078 | 0.04021 | 4.59e-21 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02 | 1.26 | 85 | iovdd | 7.532 | 4.905 | 4.906 | 23.98 | 0.000119 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02 | 1.26 | 85 | iovss | -0.3229 | -0.1975 | 0.1991 | 0.04409 | -4.45e-06 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02 | 1.26 | 85 | pad | -6.557 | -3.635 | 3.671 | 16.57 | -0.0001 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02 | 1.26 | 85 | vdd | -0.6011 | 0.01808 | 0.0367 | 0.01444 | -1.49e-19 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02 | 1.26 | 85 | vss | -1.734 | -1.135 | 1.135 | 0.6544 | -1.47e-05 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02759 | 1 | 85 | c2p | 0.1517 | 0.003851 | 0.004626 | 0.0003011 | 1.48e-21 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02759 | 1 | 85 | c2p_en | 1.209 | 0.04071 | 0.04072 | 0.03204 | 3.74e-21 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02759 | 1 | 85 | iovdd | 6.743 | 4.047 | 4.048 | 17.22 | 7.78e-05 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02759 | 1 | 85 | iovss | -0.3571 | -0.1975 | 0.1996 | 0.0483 | -3.63e-06 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02759 | 1 | 85 | pad | -5.675 | -2.777 | 2.812 | 10.9 | -6.22e-05 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02759 | 1 | 85 | vdd | 0.5028 | 0.0177 | 0.03578 | 0.01278 | -1.22e-19 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02759 | 1 | 85 | vss | -1.56 | -1.135 | 1.135 | 0.6652 | -1.19e-05 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02759 | 1.26 | 85 | c2p | 0.1517 | 0.003851 | 0.004626 | 0.0003011 | 1.65e-21 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02759 | 1.26 | 85 | c2p_en | 1.209 | 0.04071 | 0.04072 | 0.03204 | 4.18e-21 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02759 | 1.26 | 85 | iovdd | 7.532 | 4.905 | 4.906 | 23.98 | 0.000108 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02759 | 1.26 | 85 | iovss | -0.3229 | -0.1975 | 0.1991 | 0.04409 | -4.05e-06 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02759 | 1.26 | 85 | pad | -6.556 | -3.635 | 3.671 | 16.57 | -9.11e-05 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02759 | 1.26 | 85 | vdd | 0.5028 | 0.0177 | 0.03578 | 0.01278 | -1.36e-19 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02759 | 1.26 | 85 | vss | -1.56 | -1.135 | 1.135 | 0.6504 | -1.33e-05 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02 | 1 | 125 | c2p | 0.1462 | 0.003933 | 0.004974 | 0.000336 | 2.72e-21 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02 | 1 | 125 | c2p_en | 1.438 | 0.0408 | 0.04081 | 0.03994 | 7.01e-21 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02 | 1 | 125 | iovdd | 6.169 | 4.056 | 4.057 | 15.78 | 9.01e-05 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02 | 1 | 125 | iovss | -0.3342 | -0.1991 | 0.2011 | 0.04575 | -4.2e-06 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02 | 1 | 125 | pad | -5.182 | -2.777 | 2.808 | 9.942 | -7.21e-05 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02 | 1 | 125 | vdd | -0.5965 | 0.01869 | 0.03719 | 0.01426 | -8.39e-19 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02 | 1 | 125 | vss | -1.684 | -1.143 | 1.143 | 0.6207 | -1.38e-05 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02 | 1.26 | 125 | c2p | 0.1462 | 0.003934 | 0.004975 | 0.000336 | 2.99e-21 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02 | 1.26 | 125 | c2p_en | 1.438 | 0.0408 | 0.04081 | 0.03994 | 7.71e-21 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02 | 1.26 | 125 | iovdd | 6.893 | 4.914 | 4.915 | 21.97 | 0.000124 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02 | 1.26 | 125 | iovss | -0.3017 | -0.1991 | 0.2007 | 0.04167 | -4.62e-06 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02 | 1.26 | 125 | pad | -5.991 | -3.635 | 3.667 | 15.13 | -0.000104 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02 | 1.26 | 125 | vdd | -0.5965 | 0.01869 | 0.03719 | 0.01426 | -9.23e-19 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02 | 1.26 | 125 | vss | -1.684 | -1.143 | 1.143 | 0.6072 | -1.52e-05 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02759 | 1 | 125 | c2p | 0.1449 | 0.003913 | 0.004694 | 0.0002908 | 2.43e-21 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02759 | 1 | 125 | c2p_en | 1.181 | 0.04075 | 0.04076 | 0.03178 | 6.26e-21 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02759 | 1 | 125 | iovdd | 6.169 | 4.056 | 4.057 | 15.78 | 8.05e-05 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02759 | 1 | 125 | iovss | -0.3342 | -0.1991 | 0.2011 | 0.04575 | -3.75e-06 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02759 | 1 | 125 | pad | -5.182 | -2.777 | 2.808 | 9.942 | -6.44e-05 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02759 | 1 | 125 | vdd | 0.4919 | 0.01834 | 0.03617 | 0.01258 | -7.49e-19 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02759 | 1 | 125 | vss | -1.511 | -1.143 | 1.143 | 0.6168 | -1.23e-05 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02759 | 1.26 | 125 | c2p | 0.1449 | 0.003914 | 0.004694 | 0.0002908 | 2.67e-21 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02759 | 1.26 | 125 | c2p_en | 1.181 | 0.04075 | 0.04076 | 0.03178 | 6.89e-21 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02759 | 1.26 | 125 | iovdd | 6.893 | 4.914 | 4.915 | 21.97 | 0.00011 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02759 | 1.26 | 125 | iovss | -0.3017 | -0.1991 | 0.2007 | 0.04167 | -4.13e-06 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02759 | 1.26 | 125 | pad | -5.991 | -3.635 | 3.667 | 15.13 | -9.27e-05 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02759 | 1.26 | 125 | vdd | 0.4919 | 0.01835 | 0.03618 | 0.01258 | -8.24e-19 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02759 | 1.26 | 125 | vss | -1.511 | -1.143 | 1.143 | 0.6033 | -1.36e-05 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02 | 1 | 150 (extrapolated) | c2p | 0.1421 | 0.003968 | 0.005025 | 0.0003295 | 3.71e-21 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02 | 1 | 150 (extrapolated) | c2p_en | 1.419 | 0.04084 | 0.04085 | 0.03981 | 9.63e-21 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02 | 1 | 150 (extrapolated) | iovdd | 5.842 | 4.061 | 4.061 | 14.95 | 9.28e-05 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02 | 1 | 150 (extrapolated) | iovss | -0.3196 | -0.1994 | 0.2014 | 0.04394 | -4.31e-06 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02 | 1 | 150 (extrapolated) | pad | -4.901 | -2.776 | 2.806 | 9.391 | -7.43e-05 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02 | 1 | 150 (extrapolated) | vdd | -0.5935 | 0.01936 | 0.03778 | 0.01419 | -2.38e-18 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02 | 1 | 150 (extrapolated) | vss | -1.654 | -1.149 | 1.149 | 0.5933 | -1.42e-05 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02 | 1.26 | 150 (extrapolated) | c2p | 0.1421 | 0.003969 | 0.005025 | 0.0003295 | 4.03e-21 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02 | 1.26 | 150 (extrapolated) | c2p_en | 1.419 | 0.04084 | 0.04085 | 0.03981 | 1.04e-20 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02 | 1.26 | 150 (extrapolated) | iovdd | 6.53 | 4.918 | 4.919 | 20.81 | 0.000126 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02 | 1.26 | 150 (extrapolated) | iovss | -0.2883 | -0.1994 | 0.201 | 0.03997 | -4.68e-06 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02 | 1.26 | 150 (extrapolated) | pad | -5.67 | -3.634 | 3.664 | 14.3 | -0.000106 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02 | 1.26 | 150 (extrapolated) | vdd | -0.5935 | 0.01937 | 0.03779 | 0.01419 | -2.58e-18 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02 | 1.26 | 150 (extrapolated) | vss | -1.654 | -1.149 | 1.149 | 0.5805 | -1.54e-05 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02759 | 1 | 150 (extrapolated) | c2p | 0.1406 | 0.003949 | 0.004736 | 0.0002848 | 3.29e-21 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02759 | 1 | 150 (extrapolated) | c2p_en | 1.164 | 0.04079 | 0.0408 | 0.03163 | 8.55e-21 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02759 | 1 | 150 (extrapolated) | iovdd | 5.842 | 4.061 | 4.061 | 14.95 | 8.24e-05 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02759 | 1 | 150 (extrapolated) | iovss | -0.3196 | -0.1994 | 0.2014 | 0.04394 | -3.83e-06 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02759 | 1 | 150 (extrapolated) | pad | -4.901 | -2.776 | 2.806 | 9.391 | -6.6e-05 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02759 | 1 | 150 (extrapolated) | vdd | 0.4854 | 0.01904 | 0.03671 | 0.0125 | -2.11e-18 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02759 | 1 | 150 (extrapolated) | vss | -1.481 | -1.149 | 1.149 | 0.5895 | -1.26e-05 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02759 | 1.26 | 150 (extrapolated) | c2p | 0.1406 | 0.003949 | 0.004736 | 0.0002848 | 3.62e-21 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02759 | 1.26 | 150 (extrapolated) | c2p_en | 1.164 | 0.04079 | 0.0408 | 0.03163 | 9.4e-21 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02759 | 1.26 | 150 (extrapolated) | iovdd | 6.53 | 4.918 | 4.919 | 20.81 | 0.000113 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02759 | 1.26 | 150 (extrapolated) | iovss | -0.2883 | -0.1994 | 0.201 | 0.03997 | -4.21e-06 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02759 | 1.26 | 150 (extrapolated) | pad | -5.67 | -3.634 | 3.664 | 14.3 | -9.5e-05 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02759 | 1.26 | 150 (extrapolated) | vdd | 0.4854 | 0.01905 | 0.03672 | 0.0125 | -2.32e-18 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02759 | 1.26 | 150 (extrapolated) | vss | -1.481 | -1.149 | 1.149 | 0.5767 | -1.39e-05 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02 | 1 | 25 | c2p | -0.07981 | -0.004467 | 0.005879 | 0.0002256 | -1.72e-21 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02 | 1 | 25 | c2p_en | 1.326 | 0.0319 | 0.03321 | 0.03356 | -3.88e-22 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02 | 1 | 25 | iovdd | 1.23 | 0.7519 | 0.7526 | 0.6194 | 2.28e-05 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02 | 1 | 25 | iovss | -9.594 | -3.439 | 3.441 | 23.48 | -0.000168 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02 | 1 | 25 | pad | 8.375 | 2.778 | 2.795 | 17.03 | 0.000145 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02 | 1 | 25 | vdd | -0.6818 | 0.02916 | 0.05352 | 0.01744 | -1.67e-14 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02 | 1 | 25 | vss | -1.259 | -0.1469 | 0.1469 | 0.03912 | 6.86e-13 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02 | 1.26 | 25 | c2p | -0.07981 | -0.004469 | 0.005881 | 0.0002256 | -1.79e-21 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02 | 1.26 | 25 | c2p_en | 1.326 | 0.03189 | 0.03321 | 0.03356 | -4.05e-22 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02 | 1.26 | 25 | iovdd | 1.088 | 0.7519 | 0.7526 | 0.5691 | 2.38e-05 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02 | 1.26 | 25 | iovss | -10.48 | -4.297 | 4.299 | 32.54 | -0.000222 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02 | 1.26 | 25 | pad | 9.411 | 3.636 | 3.653 | 25.21 | 0.000198 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02 | 1.26 | 25 | vdd | -0.6818 | 0.02917 | 0.05352 | 0.01744 | -1.75e-14 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02 | 1.26 | 25 | vss | -1.259 | -0.1469 | 0.1469 | 0.03912 | 7.15e-13 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02759 | 1 | 25 | c2p | 0.08554 | -0.004498 | 0.005706 | 0.0001965 | -1.74e-21 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02759 | 1 | 25 | c2p_en | 1.054 | 0.03186 | 0.0333 | 0.02596 | -3.94e-22 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02759 | 1 | 25 | iovdd | 1.23 | 0.7519 | 0.7525 | 0.6194 | 2.31e-05 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02759 | 1 | 25 | iovss | -9.594 | -3.439 | 3.441 | 23.48 | -0.00017 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02759 | 1 | 25 | pad | 8.374 | 2.778 | 2.795 | 17.03 | 0.000147 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02759 | 1 | 25 | vdd | -0.5248 | 0.02887 | 0.05267 | 0.01549 | -1.7e-14 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02759 | 1 | 25 | vss | -1.153 | -0.1465 | 0.1465 | 0.03714 | 6.95e-13 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02759 | 1.26 | 25 | c2p | 0.08554 | -0.0045 | 0.005708 | 0.0001965 | -1.81e-21 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02759 | 1.26 | 25 | c2p_en | 1.054 | 0.03186 | 0.0333 | 0.02596 | -4.1e-22 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02759 | 1.26 | 25 | iovdd | 1.088 | 0.7519 | 0.7525 | 0.5691 | 2.41e-05 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02759 | 1.26 | 25 | iovss | -10.48 | -4.297 | 4.299 | 32.54 | -0.000225 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02759 | 1.26 | 25 | pad | 9.411 | 3.636 | 3.653 | 25.21 | 0.000201 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02759 | 1.26 | 25 | vdd | -0.5248 | 0.02888 | 0.05267 | 0.01549 | -1.77e-14 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02759 | 1.26 | 25 | vss | -1.153 | -0.1465 | 0.1465 | 0.03714 | 7.25e-13 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02 | 1 | 85 | c2p | -0.07902 | -0.004547 | 0.005913 | 0.000213 | -4.92e-21 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02 | 1 | 85 | c2p_en | 1.287 | 0.0318 | 0.03315 | 0.03332 | -2.47e-21 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02 | 1 | 85 | iovdd | 1.088 | 0.7577 | 0.7583 | 0.5524 | 2.34e-05 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02 | 1 | 85 | iovss | -8.234 | -3.445 | 3.446 | 20.1 | -0.000172 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02 | 1 | 85 | pad | 7.159 | 2.778 | 2.793 | 14.46 | 0.000149 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02 | 1 | 85 | vdd | -0.6723 | 0.03005 | 0.0541 | 0.01725 | -2.39e-14 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02 | 1 | 85 | vss | -1.211 | -0.1477 | 0.1477 | 0.03694 | 9.72e-13 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02 | 1.26 | 85 | c2p | -0.07902 | -0.004549 | 0.005915 | 0.000213 | -5.14e-21 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02 | 1.26 | 85 | c2p_en | 1.287 | 0.03179 | 0.03315 | 0.03332 | -2.58e-21 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02 | 1.26 | 85 | iovdd | 0.9636 | 0.7577 | 0.7584 | 0.5062 | 2.45e-05 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02 | 1.26 | 85 | iovss | -8.989 | -4.303 | 4.304 | 27.81 | -0.000228 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02 | 1.26 | 85 | pad | 8.05 | 3.636 | 3.652 | 21.42 | 0.000204 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02 | 1.26 | 85 | vdd | -0.6723 | 0.03006 | 0.05411 | 0.01725 | -2.49e-14 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02 | 1.26 | 85 | vss | -1.211 | -0.1477 | 0.1477 | 0.03695 | 1.02e-12 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02759 | 1 | 85 | c2p | 0.07659 | -0.004573 | 0.005686 | 0.0001839 | -4.86e-21 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02759 | 1 | 85 | c2p_en | 1.019 | 0.03176 | 0.03315 | 0.02572 | -2.44e-21 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02759 | 1 | 85 | iovdd | 1.088 | 0.7577 | 0.7583 | 0.5524 | 2.32e-05 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02759 | 1 | 85 | iovss | -8.234 | -3.445 | 3.446 | 20.1 | -0.00017 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02759 | 1 | 85 | pad | 7.159 | 2.778 | 2.793 | 14.46 | 0.000147 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02759 | 1 | 85 | vdd | -0.5155 | 0.02977 | 0.05313 | 0.01529 | -2.36e-14 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02759 | 1 | 85 | vss | -1.102 | -0.1474 | 0.1474 | 0.03498 | 9.61e-13 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02759 | 1.26 | 85 | c2p | 0.07659 | -0.004576 | 0.005689 | 0.0001839 | -5.2e-21 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02759 | 1.26 | 85 | c2p_en | 1.019 | 0.03176 | 0.03315 | 0.02572 | -2.61e-21 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02759 | 1.26 | 85 | iovdd | 0.9636 | 0.7577 | 0.7583 | 0.5062 | 2.48e-05 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02759 | 1.26 | 85 | iovss | -8.989 | -4.303 | 4.304 | 27.81 | -0.000231 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02759 | 1.26 | 85 | pad | 8.05 | 3.636 | 3.652 | 21.42 | 0.000206 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02759 | 1.26 | 85 | vdd | -0.5155 | 0.02978 | 0.05314 | 0.01529 | -2.52e-14 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02759 | 1.26 | 85 | vss | -1.102 | -0.1474 | 0.1474 | 0.03499 | 1.03e-12 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02 | 1 | 125 | c2p | -0.07826 | -0.004601 | 0.005924 | 0.0002059 | -5.23e-21 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02 | 1 | 125 | c2p_en | 1.261 | 0.03176 | 0.0331 | 0.03322 | -1.34e-21 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02 | 1 | 125 | iovdd | 1.006 | 0.7598 | 0.7604 | 0.5131 | 2.34e-05 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02 | 1 | 125 | iovss | -7.479 | -3.448 | 3.449 | 18.23 | -0.000172 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02 | 1 | 125 | pad | 6.488 | 2.778 | 2.792 | 13.05 | 0.000149 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02 | 1 | 125 | vdd | -0.6666 | 0.03094 | 0.05485 | 0.01731 | -2.88e-14 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02 | 1 | 125 | vss | -1.179 | -0.1478 | 0.1478 | 0.03584 | 1.65e-12 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02 | 1.26 | 125 | c2p | -0.07826 | -0.004604 | 0.005927 | 0.0002059 | -5.62e-21 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02 | 1.26 | 125 | c2p_en | 1.261 | 0.03176 | 0.03311 | 0.03322 | -1.43e-21 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02 | 1.26 | 125 | iovdd | 0.8924 | 0.7598 | 0.7604 | 0.4695 | 2.51e-05 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02 | 1.26 | 125 | iovss | -8.162 | -4.305 | 4.307 | 25.19 | -0.000234 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02 | 1.26 | 125 | pad | 7.297 | 3.635 | 3.65 | 19.34 | 0.000209 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02 | 1.26 | 125 | vdd | -0.6666 | 0.03095 | 0.05487 | 0.01731 | -3.09e-14 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02 | 1.26 | 125 | vss | -1.179 | -0.1478 | 0.1478 | 0.03584 | 1.77e-12 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02759 | 1 | 125 | c2p | 0.07087 | -0.004623 | 0.005669 | 0.0001771 | -5.17e-21 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02759 | 1 | 125 | c2p_en | 0.9971 | 0.03173 | 0.03309 | 0.0256 | -1.32e-21 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02759 | 1 | 125 | iovdd | 1.006 | 0.7598 | 0.7604 | 0.5131 | 2.31e-05 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02759 | 1 | 125 | iovss | -7.479 | -3.448 | 3.449 | 18.23 | -0.00017 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02759 | 1 | 125 | pad | 6.488 | 2.778 | 2.792 | 13.05 | 0.000147 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02759 | 1 | 125 | vdd | -0.5092 | 0.03068 | 0.05379 | 0.01535 | -2.85e-14 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02759 | 1 | 125 | vss | -1.069 | -0.1475 | 0.1475 | 0.03391 | 1.63e-12 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02759 | 1.26 | 125 | c2p | 0.07087 | -0.004626 | 0.005671 | 0.0001771 | -5.67e-21 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02759 | 1.26 | 125 | c2p_en | 0.9971 | 0.03172 | 0.03309 | 0.0256 | -1.45e-21 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02759 | 1.26 | 125 | iovdd | 0.8924 | 0.7598 | 0.7604 | 0.4695 | 2.54e-05 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02759 | 1.26 | 125 | iovss | -8.162 | -4.305 | 4.307 | 25.19 | -0.000237 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02759 | 1.26 | 125 | pad | 7.297 | 3.635 | 3.65 | 19.34 | 0.000211 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02759 | 1.26 | 125 | vdd | -0.5092 | 0.03069 | 0.0538 | 0.01535 | -3.12e-14 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02759 | 1.26 | 125 | vss | -1.069 | -0.1475 | 0.1475 | 0.03391 | 1.79e-12 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02 | 1 | 150 (extrapolated) | c2p | -0.07768 | -0.004634 | 0.005924 | 0.0002021 | -5.92e-21 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02 | 1 | 150 (extrapolated) | c2p_en | 1.246 | 0.03175 | 0.03307 | 0.03318 | -8.83e-22 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02 | 1 | 150 (extrapolated) | iovdd | 0.9594 | 0.7603 | 0.7609 | 0.4903 | 2.37e-05 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02 | 1 | 150 (extrapolated) | iovss | -7.06 | -3.449 | 3.45 | 17.19 | -0.000175 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02 | 1 | 150 (extrapolated) | pad | 6.117 | 2.777 | 2.791 | 12.28 | 0.000151 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02 | 1 | 150 (extrapolated) | vdd | -0.6632 | 0.03173 | 0.05557 | 0.01744 | -3.26e-14 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02 | 1 | 150 (extrapolated) | vss | -1.161 | -0.1479 | 0.1479 | 0.03532 | 3.06e-12 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02 | 1.26 | 150 (extrapolated) | c2p | -0.07768 | -0.004637 | 0.005927 | 0.0002021 | -6.38e-21 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02 | 1.26 | 150 (extrapolated) | c2p_en | 1.246 | 0.03175 | 0.03307 | 0.03318 | -9.51e-22 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02 | 1.26 | 150 (extrapolated) | iovdd | 0.852 | 0.7603 | 0.7609 | 0.4483 | 2.55e-05 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02 | 1.26 | 150 (extrapolated) | iovss | -7.702 | -4.306 | 4.308 | 23.74 | -0.000239 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02 | 1.26 | 150 (extrapolated) | pad | 6.88 | 3.635 | 3.649 | 18.2 | 0.000213 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02 | 1.26 | 150 (extrapolated) | vdd | -0.6632 | 0.03175 | 0.0556 | 0.01744 | -3.51e-14 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02 | 1.26 | 150 (extrapolated) | vss | -1.161 | -0.148 | 0.148 | 0.03532 | 3.3e-12 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02759 | 1 | 150 (extrapolated) | c2p | 0.06756 | -0.004653 | 0.005656 | 0.0001734 | -5.85e-21 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02759 | 1 | 150 (extrapolated) | c2p_en | 0.9842 | 0.03172 | 0.03309 | 0.02554 | -8.72e-22 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02759 | 1 | 150 (extrapolated) | iovdd | 0.9595 | 0.7603 | 0.7609 | 0.4903 | 2.34e-05 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02759 | 1 | 150 (extrapolated) | iovss | -7.06 | -3.449 | 3.45 | 17.19 | -0.000173 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02759 | 1 | 150 (extrapolated) | pad | 6.117 | 2.777 | 2.791 | 12.28 | 0.000149 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02759 | 1 | 150 (extrapolated) | vdd | -0.505 | 0.03149 | 0.05444 | 0.01546 | -3.22e-14 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02759 | 1 | 150 (extrapolated) | vss | -1.049 | -0.1476 | 0.1476 | 0.03341 | 3.03e-12 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02759 | 1.26 | 150 (extrapolated) | c2p | 0.06756 | -0.004656 | 0.005659 | 0.0001735 | -6.3e-21 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02759 | 1.26 | 150 (extrapolated) | c2p_en | 0.9842 | 0.03172 | 0.03309 | 0.02554 | -9.4e-22 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02759 | 1.26 | 150 (extrapolated) | iovdd | 0.852 | 0.7603 | 0.7609 | 0.4483 | 2.52e-05 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02759 | 1.26 | 150 (extrapolated) | iovss | -7.703 | -4.306 | 4.308 | 23.74 | -0.000236 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02759 | 1.26 | 150 (extrapolated) | pad | 6.88 | 3.635 | 3.649 | 18.2 | 0.000211 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02759 | 1.26 | 150 (extrapolated) | vdd | -0.505 | 0.03151 | 0.05446 | 0.01546 | -3.47e-14 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02759 | 1.26 | 150 (extrapolated) | vss | -1.049 | -0.1477 | 0.1477 | 0.03341 | 3.26e-12 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02 | 1 | 25 | c2p | -0.146 | -0.002922 | 0.00372 | 0.0002467 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02 | 1 | 25 | c2p_en | -1.417 | -0.04101 | 0.04104 | 0.03934 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02 | 1 | 25 | iovdd | 0.173 | 0.1595 | 0.1602 | 0.01661 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02 | 1 | 25 | iovss | -0.005224 | -0.004446 | 0.004482 | 1.287e-05 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02 | 1 | 25 | pad | -0.1036 | -0.07742 | 0.07827 | 0.004497 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02 | 1 | 25 | vdd | 1.734 | 0.06521 | 0.06525 | 0.05632 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02 | 1 | 25 | vss | 0.7396 | -0.09896 | 0.1217 | 0.03155 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02 | 1.26 | 25 | c2p | -0.146 | -0.002922 | 0.00372 | 0.0002467 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02 | 1.26 | 25 | c2p_en | -1.417 | -0.04101 | 0.04104 | 0.03934 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02 | 1.26 | 25 | iovdd | 0.1812 | 0.173 | 0.1736 | 0.01895 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02 | 1.26 | 25 | iovss | -0.004343 | -0.004022 | 0.004055 | 1.02e-05 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02 | 1.26 | 25 | pad | -0.1114 | -0.09142 | 0.09241 | 0.006036 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02 | 1.26 | 25 | vdd | 1.734 | 0.06521 | 0.06525 | 0.05632 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02 | 1.26 | 25 | vss | 0.7396 | -0.09885 | 0.1216 | 0.03155 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02759 | 1 | 25 | c2p | -0.1309 | -0.002933 | 0.003536 | 0.0002143 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02759 | 1 | 25 | c2p_en | -1.142 | -0.04093 | 0.04095 | 0.03072 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02759 | 1 | 25 | iovdd | 0.173 | 0.1595 | 0.1601 | 0.01661 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02759 | 1 | 25 | iovss | -0.005225 | -0.004447 | 0.004481 | 1.287e-05 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02759 | 1 | 25 | pad | -0.1037 | -0.07742 | 0.07827 | 0.004497 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02759 | 1 | 25 | vdd | 1.563 | 0.0647 | 0.06474 | 0.05262 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02759 | 1 | 25 | vss | -0.6423 | -0.09851 | 0.1206 | 0.02898 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02759 | 1.26 | 25 | c2p | -0.1309 | -0.002933 | 0.003536 | 0.0002143 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02759 | 1.26 | 25 | c2p_en | -1.142 | -0.04093 | 0.04096 | 0.03072 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02759 | 1.26 | 25 | iovdd | 0.1812 | 0.173 | 0.1736 | 0.01895 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02759 | 1.26 | 25 | iovss | -0.004343 | -0.004022 | 0.004054 | 1.02e-05 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02759 | 1.26 | 25 | pad | -0.1114 | -0.09142 | 0.09241 | 0.006036 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02759 | 1.26 | 25 | vdd | 1.563 | 0.0647 | 0.06474 | 0.05262 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02759 | 1.26 | 25 | vss | -0.6423 | -0.09841 | 0.1205 | 0.02897 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02 | 1 | 85 | c2p | -0.1448 | -0.002901 | 0.003723 | 0.0002404 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02 | 1 | 85 | c2p_en | -1.395 | -0.04098 | 0.041 | 0.03922 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02 | 1 | 85 | iovdd | 0.1501 | 0.1574 | 0.158 | 0.01399 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02 | 1 | 85 | iovss | -0.004107 | -0.004401 | 0.004438 | 1.076e-05 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02 | 1 | 85 | pad | -0.07749 | -0.07576 | 0.0766 | 0.003543 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02 | 1 | 85 | vdd | 1.691 | 0.0655 | 0.06551 | 0.05516 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02 | 1 | 85 | vss | 0.7238 | -0.09883 | 0.1211 | 0.02964 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02 | 1.26 | 85 | c2p | -0.1448 | -0.002901 | 0.003723 | 0.0002404 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02 | 1.26 | 85 | c2p_en | -1.395 | -0.04098 | 0.041 | 0.03922 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02 | 1.26 | 85 | iovdd | 0.1576 | 0.1711 | 0.1717 | 0.01606 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02 | 1.26 | 85 | iovss | -0.003441 | -0.004005 | 0.004039 | 8.699e-06 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02 | 1.26 | 85 | pad | -0.08499 | -0.08999 | 0.09097 | 0.00487 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02 | 1.26 | 85 | vdd | 1.691 | 0.0655 | 0.06551 | 0.05516 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02 | 1.26 | 85 | vss | 0.7238 | -0.09873 | 0.121 | 0.02963 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02759 | 1 | 85 | c2p | -0.1285 | -0.002913 | 0.003547 | 0.0002063 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02759 | 1 | 85 | c2p_en | -1.122 | -0.04089 | 0.04091 | 0.03061 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02759 | 1 | 85 | iovdd | 0.1501 | 0.1574 | 0.158 | 0.01399 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02759 | 1 | 85 | iovss | -0.004107 | -0.004401 | 0.004437 | 1.075e-05 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02759 | 1 | 85 | pad | -0.07749 | -0.07576 | 0.0766 | 0.003543 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02759 | 1 | 85 | vdd | 1.52 | 0.06501 | 0.06502 | 0.05152 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02759 | 1 | 85 | vss | -0.6324 | -0.09841 | 0.1199 | 0.02709 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02759 | 1.26 | 85 | c2p | -0.1285 | -0.002913 | 0.003547 | 0.0002063 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02759 | 1.26 | 85 | c2p_en | -1.122 | -0.04089 | 0.04091 | 0.03061 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02759 | 1.26 | 85 | iovdd | 0.1576 | 0.1711 | 0.1717 | 0.01606 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02759 | 1.26 | 85 | iovss | -0.003441 | -0.004005 | 0.004038 | 8.699e-06 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02759 | 1.26 | 85 | pad | -0.08499 | -0.08999 | 0.09097 | 0.00487 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02759 | 1.26 | 85 | vdd | 1.52 | 0.06501 | 0.06502 | 0.05152 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02759 | 1.26 | 85 | vss | -0.6324 | -0.09831 | 0.1198 | 0.02708 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02 | 1 | 125 | c2p | -0.145 | -0.002891 | 0.003727 | 0.0002386 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02 | 1 | 125 | c2p_en | -1.385 | -0.041 | 0.04102 | 0.03933 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02 | 1 | 125 | iovdd | 0.1387 | 0.1549 | 0.1555 | 0.01253 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02 | 1 | 125 | iovss | -0.003396 | -0.004316 | 0.004353 | 9.288e-06 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02 | 1 | 125 | pad | -0.06284 | -0.07416 | 0.075 | 0.002989 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02 | 1 | 125 | vdd | 1.674 | 0.06593 | 0.06593 | 0.05499 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02 | 1 | 125 | vss | 0.7112 | -0.09843 | 0.1203 | 0.02863 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02 | 1.26 | 125 | c2p | -0.145 | -0.002891 | 0.003727 | 0.0002386 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02 | 1.26 | 125 | c2p_en | -1.385 | -0.041 | 0.04102 | 0.03933 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02 | 1.26 | 125 | iovdd | 0.1459 | 0.1688 | 0.1694 | 0.01444 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02 | 1.26 | 125 | iovss | -0.002882 | -0.003947 | 0.003982 | 7.643e-06 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02 | 1.26 | 125 | pad | -0.0779 | -0.08851 | 0.0895 | 0.004188 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02 | 1.26 | 125 | vdd | 1.674 | 0.06594 | 0.06594 | 0.05499 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02 | 1.26 | 125 | vss | 0.7112 | -0.09835 | 0.1202 | 0.02862 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02759 | 1 | 125 | c2p | -0.1277 | -0.002904 | 0.003557 | 0.0002031 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02759 | 1 | 125 | c2p_en | -1.113 | -0.04091 | 0.04093 | 0.03069 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02759 | 1 | 125 | iovdd | 0.1387 | 0.1549 | 0.1554 | 0.01253 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02759 | 1 | 125 | iovss | -0.003396 | -0.004317 | 0.004353 | 9.287e-06 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02759 | 1 | 125 | pad | -0.06284 | -0.07416 | 0.075 | 0.002989 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02759 | 1 | 125 | vdd | 1.503 | 0.06547 | 0.06547 | 0.05136 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02759 | 1 | 125 | vss | -0.6318 | -0.09804 | 0.119 | 0.0261 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02759 | 1.26 | 125 | c2p | -0.1277 | -0.002904 | 0.003557 | 0.0002031 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02759 | 1.26 | 125 | c2p_en | -1.113 | -0.04091 | 0.04093 | 0.03069 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02759 | 1.26 | 125 | iovdd | 0.1459 | 0.1688 | 0.1693 | 0.01444 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02759 | 1.26 | 125 | iovss | -0.002882 | -0.003948 | 0.003981 | 7.643e-06 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02759 | 1.26 | 125 | pad | -0.0779 | -0.08852 | 0.08949 | 0.004188 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02759 | 1.26 | 125 | vdd | 1.503 | 0.06548 | 0.06548 | 0.05136 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02759 | 1.26 | 125 | vss | -0.6318 | -0.09796 | 0.119 | 0.02609 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02 | 1 | 150 (extrapolated) | c2p | -0.1454 | -0.002893 | 0.003735 | 0.0002381 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02 | 1 | 150 (extrapolated) | c2p_en | -1.381 | -0.04102 | 0.04104 | 0.03945 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02 | 1 | 150 (extrapolated) | iovdd | 0.1329 | 0.1529 | 0.1535 | 0.01173 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02 | 1 | 150 (extrapolated) | iovss | -0.002969 | -0.004246 | 0.004283 | 8.358e-06 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02 | 1 | 150 (extrapolated) | pad | -0.05973 | -0.07286 | 0.0737 | 0.002672 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02 | 1 | 150 (extrapolated) | vdd | 1.667 | 0.06643 | 0.06643 | 0.05511 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02 | 1 | 150 (extrapolated) | vss | 0.7025 | -0.0983 | 0.1199 | 0.02811 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02 | 1.26 | 150 (extrapolated) | c2p | -0.1454 | -0.002893 | 0.003734 | 0.0002381 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02 | 1.26 | 150 (extrapolated) | c2p_en | -1.381 | -0.04102 | 0.04104 | 0.03945 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02 | 1.26 | 150 (extrapolated) | iovdd | 0.1399 | 0.1669 | 0.1675 | 0.01354 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02 | 1.26 | 150 (extrapolated) | iovss | -0.002775 | -0.003888 | 0.003922 | 6.967e-06 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02 | 1.26 | 150 (extrapolated) | pad | -0.07408 | -0.08728 | 0.08826 | 0.003794 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02 | 1.26 | 150 (extrapolated) | vdd | 1.667 | 0.06642 | 0.06642 | 0.05511 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02 | 1.26 | 150 (extrapolated) | vss | 0.7025 | -0.09819 | 0.1198 | 0.02811 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02759 | 1 | 150 (extrapolated) | c2p | -0.1274 | -0.002906 | 0.003569 | 0.0002015 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02759 | 1 | 150 (extrapolated) | c2p_en | -1.109 | -0.04093 | 0.04096 | 0.03079 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02759 | 1 | 150 (extrapolated) | iovdd | 0.1329 | 0.1529 | 0.1535 | 0.01173 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02759 | 1 | 150 (extrapolated) | iovss | -0.002969 | -0.004246 | 0.004282 | 8.357e-06 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02759 | 1 | 150 (extrapolated) | pad | -0.05974 | -0.07286 | 0.0737 | 0.002672 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02759 | 1 | 150 (extrapolated) | vdd | 1.496 | 0.066 | 0.066 | 0.05147 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02759 | 1 | 150 (extrapolated) | vss | -0.6331 | -0.09794 | 0.1186 | 0.02559 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02759 | 1.26 | 150 (extrapolated) | c2p | -0.1274 | -0.002906 | 0.003568 | 0.0002015 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02759 | 1.26 | 150 (extrapolated) | c2p_en | -1.109 | -0.04093 | 0.04096 | 0.03079 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02759 | 1.26 | 150 (extrapolated) | iovdd | 0.1399 | 0.1669 | 0.1674 | 0.01354 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02759 | 1.26 | 150 (extrapolated) | iovss | -0.002775 | -0.003888 | 0.003921 | 6.966e-06 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02759 | 1.26 | 150 (extrapolated) | pad | -0.07407 | -0.08728 | 0.08826 | 0.003794 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02759 | 1.26 | 150 (extrapolated) | vdd | 1.496 | 0.06599 | 0.06599 | 0.05147 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02759 | 1.26 | 150 (extrapolated) | vss | -0.633 | -0.09783 | 0.1185 | 0.02558 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02 | 1 | 25 | c2p | 0.09848 | 0.003596 | 0.004761 | 0.0003336 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02 | 1 | 25 | c2p_en | -1.266 | -0.03295 | 0.03295 | 0.03081 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02 | 1 | 25 | iovdd | 0.125 | 0.08431 | 0.08522 | 0.006998 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02 | 1 | 25 | iovss | 0.6173 | 0.2719 | 0.277 | 0.1227 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02 | 1 | 25 | pad | 0.2099 | 0.05062 | 0.05311 | 0.005557 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02 | 1 | 25 | vdd | 1.374 | 0.06432 | 0.06433 | 0.04286 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02 | 1 | 25 | vss | -0.8536 | -0.4418 | 0.4578 | 0.2447 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02 | 1.26 | 25 | c2p | 0.09848 | 0.003596 | 0.004761 | 0.0003336 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02 | 1.26 | 25 | c2p_en | -1.266 | -0.03295 | 0.03295 | 0.03081 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02 | 1.26 | 25 | iovdd | 0.1248 | 0.08376 | 0.08467 | 0.006951 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02 | 1.26 | 25 | iovss | 0.6014 | 0.2649 | 0.2698 | 0.1166 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02 | 1.26 | 25 | pad | 0.2193 | 0.05826 | 0.06065 | 0.006857 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02 | 1.26 | 25 | vdd | 1.374 | 0.06432 | 0.06433 | 0.04286 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02 | 1.26 | 25 | vss | -0.8536 | -0.4419 | 0.4579 | 0.2448 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02759 | 1 | 25 | c2p | 0.09844 | 0.003581 | 0.004531 | 0.0002965 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02759 | 1 | 25 | c2p_en | -0.9782 | -0.03291 | 0.03291 | 0.02342 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02759 | 1 | 25 | iovdd | 0.125 | 0.08431 | 0.08518 | 0.006996 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02759 | 1 | 25 | iovss | 0.6173 | 0.2719 | 0.277 | 0.1227 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02759 | 1 | 25 | pad | 0.2099 | 0.05062 | 0.05311 | 0.005557 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02759 | 1 | 25 | vdd | 1.143 | 0.0641 | 0.06411 | 0.03947 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02759 | 1 | 25 | vss | -0.8459 | -0.4416 | 0.4566 | 0.2432 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02759 | 1.26 | 25 | c2p | 0.09844 | 0.003581 | 0.004531 | 0.0002965 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02759 | 1.26 | 25 | c2p_en | -0.9782 | -0.03291 | 0.03291 | 0.02342 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02759 | 1.26 | 25 | iovdd | 0.1248 | 0.08377 | 0.08463 | 0.006949 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02759 | 1.26 | 25 | iovss | 0.6014 | 0.2649 | 0.2698 | 0.1166 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02759 | 1.26 | 25 | pad | 0.2193 | 0.05826 | 0.06065 | 0.006857 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02759 | 1.26 | 25 | vdd | 1.143 | 0.0641 | 0.06411 | 0.03947 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02759 | 1.26 | 25 | vss | -0.8459 | -0.4417 | 0.4567 | 0.2433 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02 | 1 | 85 | c2p | 0.09188 | 0.003571 | 0.004693 | 0.0003115 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02 | 1 | 85 | c2p_en | -1.251 | -0.03295 | 0.03295 | 0.03078 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02 | 1 | 85 | iovdd | 0.1128 | 0.08733 | 0.08821 | 0.006461 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02 | 1 | 85 | iovss | 0.5362 | 0.2711 | 0.2759 | 0.1056 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02 | 1 | 85 | pad | 0.1627 | 0.05203 | 0.05431 | 0.004717 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02 | 1 | 85 | vdd | 1.343 | 0.06456 | 0.06457 | 0.04197 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02 | 1 | 85 | vss | -0.8174 | -0.4457 | 0.4615 | 0.2173 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02 | 1.26 | 85 | c2p | 0.09188 | 0.003571 | 0.004693 | 0.0003115 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02 | 1.26 | 85 | c2p_en | -1.251 | -0.03295 | 0.03295 | 0.03078 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02 | 1.26 | 85 | iovdd | 0.1127 | 0.08676 | 0.08764 | 0.006416 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02 | 1.26 | 85 | iovss | 0.5216 | 0.2637 | 0.2684 | 0.09999 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02 | 1.26 | 85 | pad | 0.1717 | 0.06005 | 0.06224 | 0.005936 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02 | 1.26 | 85 | vdd | 1.343 | 0.06456 | 0.06457 | 0.04197 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02 | 1.26 | 85 | vss | -0.8174 | -0.4457 | 0.4616 | 0.2174 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02759 | 1 | 85 | c2p | 0.09172 | 0.003559 | 0.004462 | 0.0002748 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02759 | 1 | 85 | c2p_en | -0.9656 | -0.0329 | 0.0329 | 0.02339 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02759 | 1 | 85 | iovdd | 0.1128 | 0.08733 | 0.08818 | 0.006459 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02759 | 1 | 85 | iovss | 0.5362 | 0.2711 | 0.2759 | 0.1056 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02759 | 1 | 85 | pad | 0.1627 | 0.05203 | 0.05431 | 0.004717 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02759 | 1 | 85 | vdd | 1.116 | 0.06435 | 0.06436 | 0.03867 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02759 | 1 | 85 | vss | -0.8085 | -0.4455 | 0.4604 | 0.2159 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02759 | 1.26 | 85 | c2p | 0.09172 | 0.003559 | 0.004462 | 0.0002748 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02759 | 1.26 | 85 | c2p_en | -0.9656 | -0.0329 | 0.0329 | 0.02339 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02759 | 1.26 | 85 | iovdd | 0.1127 | 0.08676 | 0.08762 | 0.006415 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02759 | 1.26 | 85 | iovss | 0.5216 | 0.2637 | 0.2684 | 0.09999 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02759 | 1.26 | 85 | pad | 0.1718 | 0.06005 | 0.06224 | 0.005936 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02759 | 1.26 | 85 | vdd | 1.116 | 0.06435 | 0.06436 | 0.03867 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02759 | 1.26 | 85 | vss | -0.8085 | -0.4456 | 0.4604 | 0.216 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02 | 1 | 125 | c2p | 0.08784 | 0.003559 | 0.004653 | 0.0002962 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02 | 1 | 125 | c2p_en | -1.243 | -0.03298 | 0.03298 | 0.03088 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02 | 1 | 125 | iovdd | 0.1063 | 0.08969 | 0.09057 | 0.006211 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02 | 1 | 125 | iovss | 0.4883 | 0.2713 | 0.2759 | 0.09571 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02 | 1 | 125 | pad | 0.1365 | 0.05263 | 0.05476 | 0.00419 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02 | 1 | 125 | vdd | 1.329 | 0.06495 | 0.06495 | 0.04171 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02 | 1 | 125 | vss | -0.7922 | -0.4492 | 0.4649 | 0.2014 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02 | 1.26 | 125 | c2p | 0.08784 | 0.003559 | 0.004653 | 0.0002962 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02 | 1.26 | 125 | c2p_en | -1.243 | -0.03298 | 0.03298 | 0.03088 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02 | 1.26 | 125 | iovdd | 0.1062 | 0.08912 | 0.09 | 0.006169 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02 | 1.26 | 125 | iovss | 0.4746 | 0.2638 | 0.2682 | 0.0905 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02 | 1.26 | 125 | pad | 0.1453 | 0.06084 | 0.06291 | 0.005339 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02 | 1.26 | 125 | vdd | 1.329 | 0.06495 | 0.06495 | 0.04171 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02 | 1.26 | 125 | vss | -0.7922 | -0.4493 | 0.465 | 0.2015 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02759 | 1 | 125 | c2p | 0.08761 | 0.003548 | 0.004409 | 0.0002599 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02759 | 1 | 125 | c2p_en | -0.9595 | -0.03292 | 0.03293 | 0.02346 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02759 | 1 | 125 | iovdd | 0.1063 | 0.08969 | 0.09051 | 0.006209 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02759 | 1 | 125 | iovss | 0.4883 | 0.2713 | 0.2759 | 0.09571 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02759 | 1 | 125 | pad | 0.1365 | 0.05263 | 0.05476 | 0.004189 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02759 | 1 | 125 | vdd | 1.104 | 0.06474 | 0.06474 | 0.03844 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02759 | 1 | 125 | vss | -0.7915 | -0.449 | 0.4637 | 0.1999 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02759 | 1.26 | 125 | c2p | 0.08761 | 0.003548 | 0.004409 | 0.0002599 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02759 | 1.26 | 125 | c2p_en | -0.9595 | -0.03292 | 0.03293 | 0.02346 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02759 | 1.26 | 125 | iovdd | 0.1062 | 0.08913 | 0.08994 | 0.006168 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02759 | 1.26 | 125 | iovss | 0.4746 | 0.2638 | 0.2682 | 0.0905 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02759 | 1.26 | 125 | pad | 0.1453 | 0.06084 | 0.06291 | 0.005339 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02759 | 1.26 | 125 | vdd | 1.104 | 0.06474 | 0.06475 | 0.03844 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02759 | 1.26 | 125 | vss | -0.7915 | -0.4491 | 0.4638 | 0.2 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02 | 1 | 150 (extrapolated) | c2p | -0.08614 | 0.003555 | 0.004629 | 0.0002867 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02 | 1 | 150 (extrapolated) | c2p_en | -1.239 | -0.033 | 0.03302 | 0.03098 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02 | 1 | 150 (extrapolated) | iovdd | 0.1029 | 0.09139 | 0.09226 | 0.0061 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02 | 1 | 150 (extrapolated) | iovss | 0.4607 | 0.2717 | 0.2763 | 0.09016 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02 | 1 | 150 (extrapolated) | pad | 0.1221 | 0.05286 | 0.05491 | 0.003876 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02 | 1 | 150 (extrapolated) | vdd | 1.322 | 0.06537 | 0.06537 | 0.04168 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02 | 1 | 150 (extrapolated) | vss | -0.7775 | -0.4519 | 0.4676 | 0.1925 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02 | 1.26 | 150 (extrapolated) | c2p | -0.08614 | 0.003555 | 0.004629 | 0.0002867 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02 | 1.26 | 150 (extrapolated) | c2p_en | -1.239 | -0.033 | 0.03302 | 0.03098 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02 | 1.26 | 150 (extrapolated) | iovdd | 0.1027 | 0.09083 | 0.0917 | 0.00606 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02 | 1.26 | 150 (extrapolated) | iovss | 0.4476 | 0.2641 | 0.2684 | 0.08518 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02 | 1.26 | 150 (extrapolated) | pad | 0.1309 | 0.06118 | 0.06318 | 0.004978 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02 | 1.26 | 150 (extrapolated) | vdd | 1.322 | 0.06537 | 0.06537 | 0.04168 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02 | 1.26 | 150 (extrapolated) | vss | -0.7775 | -0.452 | 0.4677 | 0.1926 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02759 | 1 | 150 (extrapolated) | c2p | 0.08524 | 0.003544 | 0.004376 | 0.0002507 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02759 | 1 | 150 (extrapolated) | c2p_en | -0.9565 | -0.03295 | 0.03297 | 0.02354 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02759 | 1 | 150 (extrapolated) | iovdd | 0.1029 | 0.09139 | 0.09218 | 0.006099 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02759 | 1 | 150 (extrapolated) | iovss | 0.4607 | 0.2717 | 0.2763 | 0.09016 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02759 | 1 | 150 (extrapolated) | pad | 0.1221 | 0.05286 | 0.05491 | 0.003876 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02759 | 1 | 150 (extrapolated) | vdd | 1.098 | 0.06516 | 0.06516 | 0.03842 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02759 | 1 | 150 (extrapolated) | vss | -0.7805 | -0.4518 | 0.4663 | 0.191 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02759 | 1.26 | 150 (extrapolated) | c2p | 0.08524 | 0.003544 | 0.004376 | 0.0002507 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02759 | 1.26 | 150 (extrapolated) | c2p_en | -0.9565 | -0.03295 | 0.03297 | 0.02354 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02759 | 1.26 | 150 (extrapolated) | iovdd | 0.1027 | 0.09084 | 0.09162 | 0.006059 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02759 | 1.26 | 150 (extrapolated) | iovss | 0.4476 | 0.2641 | 0.2684 | 0.08518 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02759 | 1.26 | 150 (extrapolated) | pad | 0.1308 | 0.06118 | 0.06318 | 0.004978 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02759 | 1.26 | 150 (extrapolated) | vdd | 1.098 | 0.06516 | 0.06516 | 0.03842 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02759 | 1.26 | 150 (extrapolated) | vss | -0.7805 | -0.4518 | 0.4664 | 0.1911 | 0 |
