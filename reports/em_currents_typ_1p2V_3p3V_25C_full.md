# Electromigration currents at typ_1p2V_3p3V_25C

Written by `padrate write` from the store of a full build (padrate build): 28952 events in 36544 CPU seconds. Each event is one input edge, simulated until its window closes (doc/method.md, Electromigration events), with every pin's current taken from its own source, the output's from its load capacitor, with dantenna's area and perimeter diodes at tt = 0 (doc/method.md, Diode models). Average, absolute-average and RMS currents are given at the reference frequency of 100 MHz (spec/em.toml), the event repeating at that frequency; the peak does not depend on it. Currents are into the cell. Temperatures outside the device models' stated range, -40 to 125 C, are marked extrapolated.

## Event grids

Each vector's grid starts from the kit's slew and load index of its timing arc. Every interval's midpoint in each axis was simulated at 25 C and at the hottest temperature of the axis (3008 events that are not on a grid, in 4984 CPU seconds), and an interval whose midpoint missed linear interpolation by more than half its bound in any path's or pin's peak, charge or squared-current integral was divided into the fewest parts of equal ratio for which a power law through its ends and midpoint, or the parabola where the midpoint does not lie between the ends, meets half the bound (doc/method.md, The event grid). Both events of an output's cycle share the finer of their two divisions; parts lists the vector's own, interval by interval.

The grids hold 28952 events against 24640 on the uniform grid of ratio 1.4.

| vector | slews | loads | temperatures | events | uniform grid | own slew parts | own load parts | intervals unmet |
|---|---|---|---|---|---|---|---|---|
| sg13g2_IOPadIn.01pad | 16 | 8 | 7 | 896 | 1232 | 4 2 1 2 3 2 | 2 2 1 1 1 | 0 |
| sg13g2_IOPadIn.10pad | 16 | 8 | 7 | 896 | 1232 | 2 2 1 3 3 2 | 2 2 1 1 1 | 0 |
| sg13g2_IOPadInOut30mA.01c2p.c2p_en1 | 22 | 15 | 7 | 2310 | 1386 | 8 2 2 3 3 3 | 3 1 1 1 1 | 1 |
| sg13g2_IOPadInOut30mA.10c2p.c2p_en1 | 22 | 15 | 7 | 2310 | 1386 | 5 2 2 2 3 3 | 3 2 1 4 4 | 0 |
| sg13g2_IOPadOut30mA.01c2p | 24 | 12 | 7 | 2016 | 1386 | 8 3 3 3 2 2 | 6 2 1 1 1 | 2 |
| sg13g2_IOPadOut30mA.10c2p | 24 | 12 | 7 | 2016 | 1386 | 5 2 3 3 3 3 | 3 2 1 1 1 | 0 |
| sg13g2_IOPadOut4mA.01c2p | 23 | 8 | 7 | 1288 | 1386 | 6 3 4 3 2 2 | 2 1 1 2 1 | 0 |
| sg13g2_IOPadOut4mA.10c2p | 23 | 8 | 7 | 1288 | 1386 | 5 2 3 3 3 3 | 2 1 1 1 1 | 0 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 20 | 17 | 7 | 2380 | 1386 | 6 2 2 3 3 3 | 4 1 1 2 8 | 8 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 20 | 17 | 7 | 2380 | 1386 | 5 2 2 2 3 3 | 2 1 1 2 2 | 0 |
| sg13g2_IOPadInOut30mA.01c2p_en.c2p1 | 20 | 9 | 7 | 1260 | 1386 | 7 2 2 2 3 3 | 2 1 1 3 1 | 0 |
| sg13g2_IOPadInOut30mA.01c2p_en.c2p0 | 22 | 16 | 7 | 2464 | 1386 | 7 2 3 3 3 3 | 2 1 1 8 3 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p1 | 18 | 11 | 7 | 1386 | 1386 | 5 2 2 2 3 3 | 3 2 1 2 2 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p0 | 22 | 7 | 7 | 1078 | 1386 | 8 2 2 3 3 3 | 2 1 1 1 1 | 6 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 23 | 8 | 7 | 1288 | 1386 | 4 8 2 2 3 3 | 2 1 1 2 1 | 1 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 22 | 8 | 7 | 1232 | 1386 | 7 2 3 3 3 3 | 2 1 1 2 1 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 18 | 11 | 7 | 1386 | 1386 | 5 2 2 2 3 3 | 3 2 1 2 2 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 22 | 7 | 7 | 1078 | 1386 | 8 2 2 3 3 3 | 2 1 1 1 1 | 6 |

| vector | slews (ns) | loads (pF) |
|---|---|---|
| sg13g2_IOPadIn.01pad | 0.12, 0.1427, 0.1697, 0.2018, 0.24, 0.3394, 0.48, 0.6, 0.756, 0.9524, 1.2, 1.512, 1.905, 2.4, 2.898, 3.5 | 0.024, 0.03394, 0.048, 0.06788, 0.096, 0.144, 0.192, 0.24 |
| sg13g2_IOPadIn.10pad | 0.12, 0.1427, 0.1697, 0.2018, 0.24, 0.3394, 0.48, 0.6, 0.756, 0.9524, 1.2, 1.512, 1.905, 2.4, 2.898, 3.5 | 0.024, 0.03394, 0.048, 0.06788, 0.096, 0.144, 0.192, 0.24 |
| sg13g2_IOPadInOut30mA.01c2p.c2p_en1 | 0.02, 0.02446, 0.02991, 0.03657, 0.04472, 0.05469, 0.06687, 0.08178, 0.1, 0.1304, 0.17, 0.2369, 0.33, 0.4115, 0.5132, 0.64, 0.8021, 1.005, 1.26, 1.583, 1.99, 2.5 | 1, 1.26, 1.587, 2, 2.449, 3, 4, 4.601, 5.292, 6.086, 7, 7.653, 8.367, 9.147, 10 |
| sg13g2_IOPadInOut30mA.10c2p.c2p_en1 | 0.02, 0.02446, 0.02991, 0.03657, 0.04472, 0.05469, 0.06687, 0.08178, 0.1, 0.1304, 0.17, 0.2369, 0.33, 0.4115, 0.5132, 0.64, 0.8021, 1.005, 1.26, 1.583, 1.99, 2.5 | 1, 1.26, 1.587, 2, 2.449, 3, 4, 4.601, 5.292, 6.086, 7, 7.653, 8.367, 9.147, 10 |
| sg13g2_IOPadOut30mA.01c2p | 0.02, 0.02446, 0.02991, 0.03657, 0.04472, 0.05469, 0.06687, 0.08178, 0.1, 0.1193, 0.1424, 0.17, 0.2121, 0.2645, 0.33, 0.4115, 0.5132, 0.64, 0.8021, 1.005, 1.26, 1.583, 1.99, 2.5 | 2, 2.402, 2.884, 3.464, 4.16, 4.996, 6, 9.165, 14, 18, 24, 30 |
| sg13g2_IOPadOut30mA.10c2p | 0.02, 0.02446, 0.02991, 0.03657, 0.04472, 0.05469, 0.06687, 0.08178, 0.1, 0.1193, 0.1424, 0.17, 0.2121, 0.2645, 0.33, 0.4115, 0.5132, 0.64, 0.8021, 1.005, 1.26, 1.583, 1.99, 2.5 | 2, 2.402, 2.884, 3.464, 4.16, 4.996, 6, 9.165, 14, 18, 24, 30 |
| sg13g2_IOPadOut4mA.01c2p | 0.02, 0.02615, 0.0342, 0.04472, 0.05848, 0.07647, 0.1, 0.1193, 0.1424, 0.17, 0.2007, 0.2369, 0.2796, 0.33, 0.4115, 0.5132, 0.64, 0.8021, 1.005, 1.26, 1.583, 1.99, 2.5 | 1, 1.414, 2, 3, 4, 5.292, 7, 10 |
| sg13g2_IOPadOut4mA.10c2p | 0.02, 0.02615, 0.0342, 0.04472, 0.05848, 0.07647, 0.1, 0.1193, 0.1424, 0.17, 0.2007, 0.2369, 0.2796, 0.33, 0.4115, 0.5132, 0.64, 0.8021, 1.005, 1.26, 1.583, 1.99, 2.5 | 1, 1.414, 2, 3, 4, 5.292, 7, 10 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02, 0.02615, 0.0342, 0.04472, 0.05848, 0.07647, 0.1, 0.1304, 0.17, 0.2369, 0.33, 0.4115, 0.5132, 0.64, 0.8021, 1.005, 1.26, 1.583, 1.99, 2.5 | 1, 1.189, 1.414, 1.682, 2, 3, 4, 5.292, 7, 7.319, 7.653, 8.002, 8.367, 8.748, 9.147, 9.564, 10 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02, 0.02615, 0.0342, 0.04472, 0.05848, 0.07647, 0.1, 0.1304, 0.17, 0.2369, 0.33, 0.4115, 0.5132, 0.64, 0.8021, 1.005, 1.26, 1.583, 1.99, 2.5 | 1, 1.189, 1.414, 1.682, 2, 3, 4, 5.292, 7, 7.319, 7.653, 8.002, 8.367, 8.748, 9.147, 9.564, 10 |
| sg13g2_IOPadInOut30mA.01c2p_en.c2p1 | 0.02, 0.02517, 0.03168, 0.03986, 0.05017, 0.06314, 0.07946, 0.1, 0.1304, 0.17, 0.2369, 0.33, 0.4596, 0.64, 0.8021, 1.005, 1.26, 1.583, 1.99, 2.5 | 1, 1.414, 2, 3, 4, 4.82, 5.809, 7, 10 |
| sg13g2_IOPadInOut30mA.01c2p_en.c2p0 | 0.02, 0.02517, 0.03168, 0.03986, 0.05017, 0.06314, 0.07946, 0.1, 0.1304, 0.17, 0.2121, 0.2645, 0.33, 0.4115, 0.5132, 0.64, 0.8021, 1.005, 1.26, 1.583, 1.99, 2.5 | 1, 1.414, 2, 3, 4, 4.29, 4.601, 4.934, 5.292, 5.675, 6.086, 6.527, 7, 7.884, 8.879, 10 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p1 | 0.02, 0.02759, 0.03807, 0.05253, 0.07248, 0.1, 0.1304, 0.17, 0.2369, 0.33, 0.4596, 0.64, 0.8021, 1.005, 1.26, 1.583, 1.99, 2.5 | 1, 1.26, 1.587, 2, 2.449, 3, 4, 5.292, 7, 8.367, 10 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p0 | 0.02, 0.02446, 0.02991, 0.03657, 0.04472, 0.05469, 0.06687, 0.08178, 0.1, 0.1304, 0.17, 0.2369, 0.33, 0.4115, 0.5132, 0.64, 0.8021, 1.005, 1.26, 1.583, 1.99, 2.5 | 1, 1.414, 2, 3, 4, 7, 10 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02, 0.02991, 0.04472, 0.06687, 0.1, 0.1069, 0.1142, 0.122, 0.1304, 0.1393, 0.1489, 0.1591, 0.17, 0.2369, 0.33, 0.4596, 0.64, 0.8021, 1.005, 1.26, 1.583, 1.99, 2.5 | 1, 1.414, 2, 3, 4, 5.292, 7, 10 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02, 0.02517, 0.03168, 0.03986, 0.05017, 0.06314, 0.07946, 0.1, 0.1304, 0.17, 0.2121, 0.2645, 0.33, 0.4115, 0.5132, 0.64, 0.8021, 1.005, 1.26, 1.583, 1.99, 2.5 | 1, 1.414, 2, 3, 4, 5.292, 7, 10 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02, 0.02759, 0.03807, 0.05253, 0.07248, 0.1, 0.1304, 0.17, 0.2369, 0.33, 0.4596, 0.64, 0.8021, 1.005, 1.26, 1.583, 1.99, 2.5 | 1, 1.26, 1.587, 2, 2.449, 3, 4, 5.292, 7, 8.367, 10 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02, 0.02446, 0.02991, 0.03657, 0.04472, 0.05469, 0.06687, 0.08178, 0.1, 0.1304, 0.17, 0.2369, 0.33, 0.4115, 0.5132, 0.64, 0.8021, 1.005, 1.26, 1.583, 1.99, 2.5 | 1, 1.414, 2, 3, 4, 7, 10 |

Intervals that no division up to the limit of parts meets at half the bound, with the figure that misses (the playback judges the grid there):

- sg13g2_IOPadInOut30mA.01c2p.c2p_en1 slew 0.02 to 0.1 at 1, 150 C: path_gate_drive.peak
- sg13g2_IOPadOut30mA.01c2p slew 0.02 to 0.1 at 2, 25 C: path_gate_drive.peak
- sg13g2_IOPadOut30mA.01c2p slew 0.02 to 0.1 at 6, 150 C: path_gate_drive.peak
- sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 load 7 to 10 at 0.1, 150 C: path_short_circuit_rise.charge
- sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 load 7 to 10 at 0.1, 150 C: pin_iovss.charge
- sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 load 7 to 10 at 0.17, 150 C: path_short_circuit_rise.charge
- sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 load 7 to 10 at 0.17, 150 C: pin_iovss.charge
- sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 load 7 to 10 at 0.33, 150 C: path_short_circuit_rise.charge
- sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 load 7 to 10 at 0.33, 150 C: pin_iovss.charge
- sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 load 7 to 10 at 0.64, 150 C: path_short_circuit_rise.charge
- sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 load 7 to 10 at 0.64, 150 C: pin_iovss.charge
- sg13g2_IOPadInOut30mA.10c2p_en.c2p0 slew 0.02 to 0.1 at 1, 25 C: path_core_supply.peak
- sg13g2_IOPadInOut30mA.10c2p_en.c2p0 slew 0.02 to 0.1 at 2, 25 C: path_core_supply.peak
- sg13g2_IOPadInOut30mA.10c2p_en.c2p0 slew 0.02 to 0.1 at 3, 25 C: path_core_supply.peak
- sg13g2_IOPadInOut30mA.10c2p_en.c2p0 slew 0.02 to 0.1 at 4, 25 C: path_core_supply.peak
- sg13g2_IOPadInOut30mA.10c2p_en.c2p0 slew 0.02 to 0.1 at 7, 25 C: path_core_supply.peak
- sg13g2_IOPadInOut30mA.10c2p_en.c2p0 slew 0.02 to 0.1 at 10, 25 C: path_core_supply.peak
- sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 slew 0.1 to 0.17 at 4, 150 C: path_gate_drive.peak
- sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 slew 0.02 to 0.1 at 1, 25 C: path_core_supply.peak
- sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 slew 0.02 to 0.1 at 2, 25 C: path_core_supply.peak
- sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 slew 0.02 to 0.1 at 3, 25 C: path_core_supply.peak
- sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 slew 0.02 to 0.1 at 4, 25 C: path_core_supply.peak
- sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 slew 0.02 to 0.1 at 7, 25 C: path_core_supply.peak
- sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 slew 0.02 to 0.1 at 10, 25 C: path_core_supply.peak

Vectors left out, since their grid's refinement stopped:

- sg13g2_IOPadInOut30mA.01pad.c2p_en0.c2p0: the grid's refinement stopped: sg13g2_IOPadInOut30mA.10pad.c2p_en0.c2p0 at slew 0.24 ns, load 0.192 pF, 150.0 C failed: no recipe completed
- sg13g2_IOPadInOut30mA.10pad.c2p_en0.c2p0: the grid's refinement stopped: sg13g2_IOPadInOut30mA.10pad.c2p_en0.c2p0 at slew 0.24 ns, load 0.192 pF, 150.0 C failed: no recipe completed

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
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut4mA.01c2p | 1288 | 1288 | 1288 | none |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut4mA.10c2p | 1288 | 1288 | 1288 | none |
| `(01 pad -> 01 p2c)` sg13g2_IOPadIn.01pad | 896 | 896 | 896 | none |
| `(10 pad -> 10 p2c)` sg13g2_IOPadIn.10pad | 896 | 893 | 886 | alternate 1e-09/2e-09: 1, fast 1.5e-08/3e-08: 1, fast 1e-08/2e-08: 1, fast 1e-09/2e-09: 1, fast 5e-09/1e-08: 1, loose 1e-08/2e-08: 1, loose 5e-09/1e-08: 1 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut30mA.01c2p | 2016 | 2016 | 2016 | none |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut30mA.10c2p | 2016 | 2016 | 2016 | none |
| `(01 c2p -> 01 pad)` sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 2380 | 2380 | 2380 | none |
| `(10 c2p -> 10 pad)` sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 2380 | 2380 | 2380 | none |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 1288 | 1288 | 1288 | none |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 1232 | 1232 | 1232 | none |
| `(10 c2p_en)` sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 1386 | 1386 | 0 | fast 1e-09/2e-09: 1386 |
| `(10 c2p_en)` sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 1078 | 1078 | 0 | fast 1e-09/2e-09: 1078 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadInOut30mA.01c2p.c2p_en1 | 2310 | 2310 | 2310 | none |
| `(10 c2p -> 10 pad)` sg13g2_IOPadInOut30mA.10c2p.c2p_en1 | 2310 | 2310 | 2310 | none |
| `(01 c2p_en)` sg13g2_IOPadInOut30mA.01c2p_en.c2p1 | 1260 | 1260 | 1260 | none |
| `(01 c2p_en)` sg13g2_IOPadInOut30mA.01c2p_en.c2p0 | 2464 | 2464 | 2459 | alternate 2e-09/4e-09: 2, alternate 5e-09/1e-08: 1, fast 1.5e-08/3e-08: 1, loose 2e-09/4e-09: 1 |
| `(10 c2p_en)` sg13g2_IOPadInOut30mA.10c2p_en.c2p1 | 1386 | 1386 | 0 | fast 1e-09/2e-09: 1386 |
| `(10 c2p_en)` sg13g2_IOPadInOut30mA.10c2p_en.c2p0 | 1078 | 1078 | 0 | fast 1e-09/2e-09: 1078 |

Events left out: 3, since no recipe closed their windows or, where said, their added charge passed its bound. None is given a value.
- sg13g2_IOPadIn.10pad slew 1.2 ns, load 0.144 pF, -40 C
- sg13g2_IOPadIn.10pad slew 1.905 ns, load 0.144 pF, -40 C
- sg13g2_IOPadIn.10pad slew 2.4 ns, load 0.144 pF, -40 C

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

## Checks

| check | worst | bound |
|---|---|---|
| charges of all pins of an event added up, as a share of the largest | 0.421 % | 1 % |
| output pin's charge over the window against the load times its voltage change | 0.0966 % | 0.5 % |
| charge added past the window's end on the output and carrying pins, as a share of the pin's charge | 5.00 % (sg13g2_IOPadInOut30mA.01c2p_en.c2p0 pad) | 5.5 % |

The path and pin tables below list the events at 25 C at each vector's first, middle and last slew and load; `padrate write` lists every event in build/reports/typ_1p2V_3p3V_25C/em_currents.md.

## Path currents

Each path on the pin that carries it alone; average, absolute average and RMS at 100 MHz.

| vector | slew (ns) | load (pF) | temperature (C) | path | pin | peak (mA) | charge (pC) | charge as magnitude (pC) | squared-current integral (mA^2 ns) | average (mA) | absolute average (mA) | RMS (mA) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut4mA.01c2p | 0.02 | 1 | 25 | short_circuit_rise | iovss | 0.239 | -0.114 | 0.2221 | 0.031 | -0.0114 | 0.02221 | 0.05568 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut4mA.01c2p | 0.02 | 1 | 25 | charge | pad | -3.44 | -3.3 | 3.342 | 8.323 | -0.33 | 0.3342 | 0.9123 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut4mA.01c2p | 0.02 | 1 | 25 | core_supply | vdd | -0.7062 | -0.008797 | 0.0139 | 0.007192 | -0.0008797 | 0.00139 | 0.02682 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut4mA.01c2p | 0.02 | 1 | 25 | gate_drive | vss | -2.315 | -0.55 | 0.55 | 0.3414 | -0.055 | 0.055 | 0.1848 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut4mA.01c2p | 0.02 | 4 | 25 | short_circuit_rise | iovss | 0.2101 | -0.122 | 0.2171 | 0.01377 | -0.0122 | 0.02171 | 0.03711 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut4mA.01c2p | 0.02 | 4 | 25 | charge | pad | -3.833 | -13.2 | 13.26 | 38.16 | -1.32 | 1.326 | 1.954 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut4mA.01c2p | 0.02 | 4 | 25 | core_supply | vdd | -0.7062 | -0.008796 | 0.0139 | 0.007192 | -0.0008796 | 0.00139 | 0.02682 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut4mA.01c2p | 0.02 | 4 | 25 | gate_drive | vss | -2.315 | -0.5506 | 0.5506 | 0.3369 | -0.05506 | 0.05506 | 0.1836 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut4mA.01c2p | 0.02 | 10 | 25 | short_circuit_rise | iovss | 0.2042 | -0.1242 | 0.216 | 0.009315 | -0.01242 | 0.0216 | 0.03052 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut4mA.01c2p | 0.02 | 10 | 25 | charge | pad | -3.925 | -33 | 33.06 | 98.22 | -3.3 | 3.306 | 3.134 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut4mA.01c2p | 0.02 | 10 | 25 | core_supply | vdd | -0.7062 | -0.008794 | 0.0139 | 0.007192 | -0.0008794 | 0.00139 | 0.02682 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut4mA.01c2p | 0.02 | 10 | 25 | gate_drive | vss | -2.315 | -0.5508 | 0.5508 | 0.336 | -0.05508 | 0.05508 | 0.1833 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut4mA.01c2p | 0.2369 | 1 | 25 | short_circuit_rise | iovss | 0.239 | -0.114 | 0.2218 | 0.03099 | -0.0114 | 0.02218 | 0.05567 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut4mA.01c2p | 0.2369 | 1 | 25 | charge | pad | -3.44 | -3.3 | 3.341 | 8.323 | -0.33 | 0.3341 | 0.9123 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut4mA.01c2p | 0.2369 | 1 | 25 | core_supply | vdd | -0.07482 | -0.007762 | 0.01332 | 0.0007554 | -0.0007762 | 0.001332 | 0.008691 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut4mA.01c2p | 0.2369 | 1 | 25 | gate_drive | vss | -1.034 | -0.554 | 0.554 | 0.3 | -0.0554 | 0.0554 | 0.1732 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut4mA.01c2p | 0.2369 | 4 | 25 | short_circuit_rise | iovss | 0.2101 | -0.1219 | 0.2168 | 0.01376 | -0.01219 | 0.02168 | 0.03709 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut4mA.01c2p | 0.2369 | 4 | 25 | charge | pad | -3.833 | -13.2 | 13.26 | 38.16 | -1.32 | 1.326 | 1.954 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut4mA.01c2p | 0.2369 | 4 | 25 | core_supply | vdd | -0.07482 | -0.007761 | 0.01332 | 0.0007554 | -0.0007761 | 0.001332 | 0.008691 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut4mA.01c2p | 0.2369 | 4 | 25 | gate_drive | vss | -1.034 | -0.5545 | 0.5545 | 0.2956 | -0.05545 | 0.05545 | 0.1719 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut4mA.01c2p | 0.2369 | 10 | 25 | short_circuit_rise | iovss | 0.2042 | -0.1242 | 0.2157 | 0.009306 | -0.01242 | 0.02157 | 0.03051 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut4mA.01c2p | 0.2369 | 10 | 25 | charge | pad | -3.925 | -33 | 33.06 | 98.22 | -3.3 | 3.306 | 3.134 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut4mA.01c2p | 0.2369 | 10 | 25 | core_supply | vdd | -0.07482 | -0.007759 | 0.01332 | 0.0007554 | -0.0007759 | 0.001332 | 0.008691 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut4mA.01c2p | 0.2369 | 10 | 25 | gate_drive | vss | -1.034 | -0.5547 | 0.5547 | 0.2946 | -0.05547 | 0.05547 | 0.1716 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut4mA.01c2p | 2.5 | 1 | 25 | short_circuit_rise | iovss | 0.239 | -0.114 | 0.2214 | 0.03098 | -0.0114 | 0.02214 | 0.05566 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut4mA.01c2p | 2.5 | 1 | 25 | charge | pad | -3.44 | -3.3 | 3.341 | 8.323 | -0.33 | 0.3341 | 0.9123 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut4mA.01c2p | 2.5 | 1 | 25 | core_supply | vdd | 0.0972 | 0.04679 | 0.06319 | 0.003975 | 0.004679 | 0.006319 | 0.01994 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut4mA.01c2p | 2.5 | 1 | 25 | gate_drive | vss | -1.033 | -0.6687 | 0.6687 | 0.3042 | -0.06687 | 0.06687 | 0.1744 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut4mA.01c2p | 2.5 | 4 | 25 | short_circuit_rise | iovss | 0.21 | -0.1219 | 0.2165 | 0.01376 | -0.01219 | 0.02165 | 0.03709 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut4mA.01c2p | 2.5 | 4 | 25 | charge | pad | -3.833 | -13.2 | 13.26 | 38.16 | -1.32 | 1.326 | 1.954 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut4mA.01c2p | 2.5 | 4 | 25 | core_supply | vdd | 0.0972 | 0.04679 | 0.06319 | 0.003975 | 0.004679 | 0.006319 | 0.01994 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut4mA.01c2p | 2.5 | 4 | 25 | gate_drive | vss | -1.034 | -0.6693 | 0.6693 | 0.2997 | -0.06693 | 0.06693 | 0.1731 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut4mA.01c2p | 2.5 | 10 | 25 | short_circuit_rise | iovss | 0.2042 | -0.1242 | 0.2154 | 0.009304 | -0.01242 | 0.02154 | 0.0305 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut4mA.01c2p | 2.5 | 10 | 25 | charge | pad | -3.925 | -33 | 33.06 | 98.22 | -3.3 | 3.306 | 3.134 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut4mA.01c2p | 2.5 | 10 | 25 | core_supply | vdd | 0.0972 | 0.04679 | 0.06319 | 0.003975 | 0.004679 | 0.006319 | 0.01994 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut4mA.01c2p | 2.5 | 10 | 25 | gate_drive | vss | -1.034 | -0.6695 | 0.6695 | 0.2987 | -0.06695 | 0.06695 | 0.1728 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut4mA.10c2p | 0.02 | 1 | 25 | short_circuit_fall | iovdd | 1.08 | 0.6093 | 0.6104 | 0.3329 | 0.06093 | 0.06104 | 0.1825 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut4mA.10c2p | 0.02 | 1 | 25 | discharge | pad | 3.501 | 3.3 | 3.325 | 8.768 | 0.33 | 0.3325 | 0.9364 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut4mA.10c2p | 0.02 | 1 | 25 | core_supply | vdd | 1.964 | 0.04005 | 0.04008 | 0.03928 | 0.004005 | 0.004008 | 0.06268 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut4mA.10c2p | 0.02 | 4 | 25 | short_circuit_fall | iovdd | 0.8351 | 0.5769 | 0.578 | 0.2231 | 0.05769 | 0.0578 | 0.1494 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut4mA.10c2p | 0.02 | 4 | 25 | discharge | pad | 3.85 | 13.2 | 13.23 | 40.04 | 1.32 | 1.323 | 2.001 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut4mA.10c2p | 0.02 | 4 | 25 | core_supply | vdd | 1.964 | 0.04005 | 0.04008 | 0.03928 | 0.004005 | 0.004008 | 0.06268 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut4mA.10c2p | 0.02 | 10 | 25 | short_circuit_fall | iovdd | 0.8122 | 0.5674 | 0.5685 | 0.1995 | 0.05674 | 0.05685 | 0.1412 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut4mA.10c2p | 0.02 | 10 | 25 | discharge | pad | 3.937 | 33 | 33.04 | 102.9 | 3.3 | 3.304 | 3.207 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut4mA.10c2p | 0.02 | 10 | 25 | core_supply | vdd | 1.964 | 0.04005 | 0.04009 | 0.03928 | 0.004005 | 0.004009 | 0.06268 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut4mA.10c2p | 0.2369 | 1 | 25 | short_circuit_fall | iovdd | 1.08 | 0.6045 | 0.6053 | 0.3309 | 0.06045 | 0.06053 | 0.1819 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut4mA.10c2p | 0.2369 | 1 | 25 | discharge | pad | 3.501 | 3.3 | 3.325 | 8.768 | 0.33 | 0.3325 | 0.9364 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut4mA.10c2p | 0.2369 | 1 | 25 | core_supply | vdd | 0.42 | 0.04332 | 0.04334 | 0.009551 | 0.004332 | 0.004334 | 0.03091 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut4mA.10c2p | 0.2369 | 4 | 25 | short_circuit_fall | iovdd | 0.8355 | 0.572 | 0.5727 | 0.2209 | 0.0572 | 0.05727 | 0.1486 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut4mA.10c2p | 0.2369 | 4 | 25 | discharge | pad | 3.85 | 13.2 | 13.23 | 40.04 | 1.32 | 1.323 | 2.001 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut4mA.10c2p | 0.2369 | 4 | 25 | core_supply | vdd | 0.42 | 0.04332 | 0.04334 | 0.009551 | 0.004332 | 0.004334 | 0.03091 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut4mA.10c2p | 0.2369 | 10 | 25 | short_circuit_fall | iovdd | 0.8126 | 0.5624 | 0.5631 | 0.1973 | 0.05624 | 0.05631 | 0.1405 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut4mA.10c2p | 0.2369 | 10 | 25 | discharge | pad | 3.937 | 33 | 33.03 | 102.9 | 3.3 | 3.303 | 3.208 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut4mA.10c2p | 0.2369 | 10 | 25 | core_supply | vdd | 0.42 | 0.04333 | 0.04335 | 0.009551 | 0.004333 | 0.004335 | 0.03091 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut4mA.10c2p | 2.5 | 1 | 25 | short_circuit_fall | iovdd | 1.08 | 0.5957 | 0.5966 | 0.3258 | 0.05957 | 0.05966 | 0.1805 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut4mA.10c2p | 2.5 | 1 | 25 | discharge | pad | 3.501 | 3.3 | 3.325 | 8.769 | 0.33 | 0.3325 | 0.9364 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut4mA.10c2p | 2.5 | 1 | 25 | core_supply | vdd | 0.1603 | 0.09936 | 0.09937 | 0.009394 | 0.009936 | 0.009937 | 0.03065 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut4mA.10c2p | 2.5 | 4 | 25 | short_circuit_fall | iovdd | 0.8346 | 0.5627 | 0.5637 | 0.215 | 0.05627 | 0.05637 | 0.1466 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut4mA.10c2p | 2.5 | 4 | 25 | discharge | pad | 3.85 | 13.2 | 13.23 | 40.04 | 1.32 | 1.323 | 2.001 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut4mA.10c2p | 2.5 | 4 | 25 | core_supply | vdd | 0.1603 | 0.09937 | 0.09937 | 0.009394 | 0.009937 | 0.009937 | 0.03065 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut4mA.10c2p | 2.5 | 10 | 25 | short_circuit_fall | iovdd | 0.8119 | 0.553 | 0.5539 | 0.1912 | 0.0553 | 0.05539 | 0.1383 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut4mA.10c2p | 2.5 | 10 | 25 | discharge | pad | 3.937 | 33 | 33.03 | 102.9 | 3.3 | 3.303 | 3.208 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut4mA.10c2p | 2.5 | 10 | 25 | core_supply | vdd | 0.1603 | 0.09937 | 0.09937 | 0.009394 | 0.009937 | 0.009937 | 0.03065 |
| `(01 pad -> 01 p2c)` sg13g2_IOPadIn.01pad | 0.12 | 0.024 | 25 | p2c_stage | p2c | -0.4998 | -0.02878 | 0.03125 | 0.01135 | -0.002878 | 0.003125 | 0.03369 |
| `(01 pad -> 01 p2c)` sg13g2_IOPadIn.01pad | 0.12 | 0.096 | 25 | p2c_stage | p2c | -0.7686 | -0.1152 | 0.1206 | 0.06769 | -0.01152 | 0.01206 | 0.08227 |
| `(01 pad -> 01 p2c)` sg13g2_IOPadIn.01pad | 0.12 | 0.24 | 25 | p2c_stage | p2c | -0.8781 | -0.288 | 0.2948 | 0.1873 | -0.0288 | 0.02948 | 0.1368 |
| `(01 pad -> 01 p2c)` sg13g2_IOPadIn.01pad | 0.756 | 0.024 | 25 | p2c_stage | p2c | -0.4032 | -0.0288 | 0.02965 | 0.008606 | -0.00288 | 0.002965 | 0.02934 |
| `(01 pad -> 01 p2c)` sg13g2_IOPadIn.01pad | 0.756 | 0.096 | 25 | p2c_stage | p2c | -0.7078 | -0.1152 | 0.1176 | 0.06051 | -0.01152 | 0.01176 | 0.07779 |
| `(01 pad -> 01 p2c)` sg13g2_IOPadIn.01pad | 0.756 | 0.24 | 25 | p2c_stage | p2c | -0.8332 | -0.288 | 0.2917 | 0.1771 | -0.0288 | 0.02917 | 0.1331 |
| `(01 pad -> 01 p2c)` sg13g2_IOPadIn.01pad | 3.5 | 0.024 | 25 | p2c_stage | p2c | -0.2381 | -0.0288 | 0.02905 | 0.004953 | -0.00288 | 0.002905 | 0.02225 |
| `(01 pad -> 01 p2c)` sg13g2_IOPadIn.01pad | 3.5 | 0.096 | 25 | p2c_stage | p2c | -0.5745 | -0.1152 | 0.1161 | 0.04734 | -0.01152 | 0.01161 | 0.0688 |
| `(01 pad -> 01 p2c)` sg13g2_IOPadIn.01pad | 3.5 | 0.24 | 25 | p2c_stage | p2c | -0.7702 | -0.288 | 0.2897 | 0.16 | -0.0288 | 0.02897 | 0.1265 |
| `(10 pad -> 10 p2c)` sg13g2_IOPadIn.10pad | 0.12 | 0.024 | 25 | p2c_stage | p2c | 0.2244 | 0.0288 | 0.02989 | 0.004912 | 0.00288 | 0.002989 | 0.02216 |
| `(10 pad -> 10 p2c)` sg13g2_IOPadIn.10pad | 0.12 | 0.096 | 25 | p2c_stage | p2c | 0.5807 | 0.1152 | 0.1184 | 0.05047 | 0.01152 | 0.01184 | 0.07104 |
| `(10 pad -> 10 p2c)` sg13g2_IOPadIn.10pad | 0.12 | 0.24 | 25 | p2c_stage | p2c | 0.8512 | 0.288 | 0.2933 | 0.1886 | 0.0288 | 0.02933 | 0.1373 |
| `(10 pad -> 10 p2c)` sg13g2_IOPadIn.10pad | 0.756 | 0.024 | 25 | p2c_stage | p2c | 0.2248 | 0.0288 | 0.02948 | 0.004923 | 0.00288 | 0.002948 | 0.02219 |
| `(10 pad -> 10 p2c)` sg13g2_IOPadIn.10pad | 0.756 | 0.096 | 25 | p2c_stage | p2c | 0.5812 | 0.1152 | 0.1174 | 0.05052 | 0.01152 | 0.01174 | 0.07108 |
| `(10 pad -> 10 p2c)` sg13g2_IOPadIn.10pad | 0.756 | 0.24 | 25 | p2c_stage | p2c | 0.8516 | 0.288 | 0.2917 | 0.1887 | 0.0288 | 0.02917 | 0.1374 |
| `(10 pad -> 10 p2c)` sg13g2_IOPadIn.10pad | 3.5 | 0.024 | 25 | p2c_stage | p2c | 0.2193 | 0.0288 | 0.02912 | 0.004623 | 0.00288 | 0.002912 | 0.0215 |
| `(10 pad -> 10 p2c)` sg13g2_IOPadIn.10pad | 3.5 | 0.096 | 25 | p2c_stage | p2c | 0.5754 | 0.1152 | 0.1163 | 0.04903 | 0.01152 | 0.01163 | 0.07002 |
| `(10 pad -> 10 p2c)` sg13g2_IOPadIn.10pad | 3.5 | 0.24 | 25 | p2c_stage | p2c | 0.8485 | 0.288 | 0.2901 | 0.1859 | 0.0288 | 0.02901 | 0.1364 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut30mA.01c2p | 0.02 | 2 | 25 | short_circuit_rise | iovss | 0.8432 | 0.1683 | 0.5679 | 0.2609 | 0.01683 | 0.05679 | 0.1615 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut30mA.01c2p | 0.02 | 2 | 25 | charge | pad | -10.93 | -6.6 | 6.666 | 50.95 | -0.66 | 0.6666 | 2.257 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut30mA.01c2p | 0.02 | 2 | 25 | core_supply | vdd | -0.7061 | -0.008793 | 0.0139 | 0.007191 | -0.0008793 | 0.00139 | 0.02682 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut30mA.01c2p | 0.02 | 2 | 25 | gate_drive | vss | -2.32 | -2.649 | 2.649 | 2.986 | -0.2649 | 0.2649 | 0.5465 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut30mA.01c2p | 0.02 | 6 | 25 | short_circuit_rise | iovss | 0.7316 | 0.19 | 0.591 | 0.2222 | 0.019 | 0.0591 | 0.1491 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut30mA.01c2p | 0.02 | 6 | 25 | charge | pad | -18.33 | -19.8 | 19.95 | 258.3 | -1.98 | 1.995 | 5.082 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut30mA.01c2p | 0.02 | 6 | 25 | core_supply | vdd | -0.7061 | -0.008793 | 0.0139 | 0.007191 | -0.0008793 | 0.00139 | 0.02682 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut30mA.01c2p | 0.02 | 6 | 25 | gate_drive | vss | -2.32 | -2.649 | 2.649 | 2.842 | -0.2649 | 0.2649 | 0.5331 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut30mA.01c2p | 0.02 | 30 | 25 | short_circuit_rise | iovss | 0.5381 | 0.1449 | 0.5735 | 0.1521 | 0.01449 | 0.05735 | 0.1233 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut30mA.01c2p | 0.02 | 30 | 25 | charge | pad | -27 | -99 | 99.27 | 1966 | -9.9 | 9.927 | 14.02 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut30mA.01c2p | 0.02 | 30 | 25 | core_supply | vdd | -0.7061 | -0.008792 | 0.0139 | 0.007191 | -0.0008792 | 0.00139 | 0.02682 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut30mA.01c2p | 0.02 | 30 | 25 | gate_drive | vss | -2.32 | -2.625 | 2.625 | 2.622 | -0.2625 | 0.2625 | 0.512 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut30mA.01c2p | 0.2121 | 2 | 25 | short_circuit_rise | iovss | 0.8432 | 0.1684 | 0.5678 | 0.261 | 0.01684 | 0.05678 | 0.1615 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut30mA.01c2p | 0.2121 | 2 | 25 | charge | pad | -10.93 | -6.6 | 6.666 | 50.95 | -0.66 | 0.6666 | 2.257 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut30mA.01c2p | 0.2121 | 2 | 25 | core_supply | vdd | -0.08343 | -0.008167 | 0.01305 | 0.0008197 | -0.0008167 | 0.001305 | 0.009054 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut30mA.01c2p | 0.2121 | 2 | 25 | gate_drive | vss | -1.798 | -2.652 | 2.652 | 2.945 | -0.2652 | 0.2652 | 0.5427 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut30mA.01c2p | 0.2121 | 6 | 25 | short_circuit_rise | iovss | 0.7316 | 0.19 | 0.5909 | 0.2222 | 0.019 | 0.05909 | 0.1491 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut30mA.01c2p | 0.2121 | 6 | 25 | charge | pad | -18.33 | -19.8 | 19.95 | 258.3 | -1.98 | 1.995 | 5.082 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut30mA.01c2p | 0.2121 | 6 | 25 | core_supply | vdd | -0.08343 | -0.008167 | 0.01305 | 0.0008197 | -0.0008167 | 0.001305 | 0.009054 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut30mA.01c2p | 0.2121 | 6 | 25 | gate_drive | vss | -1.797 | -2.652 | 2.652 | 2.801 | -0.2652 | 0.2652 | 0.5293 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut30mA.01c2p | 0.2121 | 30 | 25 | short_circuit_rise | iovss | 0.5381 | 0.145 | 0.5733 | 0.1521 | 0.0145 | 0.05733 | 0.1233 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut30mA.01c2p | 0.2121 | 30 | 25 | charge | pad | -27 | -99 | 99.27 | 1966 | -9.9 | 9.927 | 14.02 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut30mA.01c2p | 0.2121 | 30 | 25 | core_supply | vdd | -0.08343 | -0.008166 | 0.01305 | 0.0008197 | -0.0008166 | 0.001305 | 0.009054 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut30mA.01c2p | 0.2121 | 30 | 25 | gate_drive | vss | -1.797 | -2.628 | 2.628 | 2.581 | -0.2628 | 0.2628 | 0.5081 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut30mA.01c2p | 2.5 | 2 | 25 | short_circuit_rise | iovss | 0.8431 | 0.1685 | 0.5671 | 0.2609 | 0.01685 | 0.05671 | 0.1615 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut30mA.01c2p | 2.5 | 2 | 25 | charge | pad | -10.93 | -6.6 | 6.665 | 50.95 | -0.66 | 0.6665 | 2.257 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut30mA.01c2p | 2.5 | 2 | 25 | core_supply | vdd | 0.0972 | 0.04679 | 0.06318 | 0.003975 | 0.004679 | 0.006318 | 0.01994 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut30mA.01c2p | 2.5 | 2 | 25 | gate_drive | vss | -1.798 | -2.768 | 2.768 | 2.949 | -0.2768 | 0.2768 | 0.543 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut30mA.01c2p | 2.5 | 6 | 25 | short_circuit_rise | iovss | 0.7315 | 0.19 | 0.5906 | 0.2222 | 0.019 | 0.05906 | 0.1491 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut30mA.01c2p | 2.5 | 6 | 25 | charge | pad | -18.33 | -19.8 | 19.95 | 258.3 | -1.98 | 1.995 | 5.082 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut30mA.01c2p | 2.5 | 6 | 25 | core_supply | vdd | 0.0972 | 0.04679 | 0.06318 | 0.003975 | 0.004679 | 0.006318 | 0.01994 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut30mA.01c2p | 2.5 | 6 | 25 | gate_drive | vss | -1.797 | -2.768 | 2.768 | 2.804 | -0.2768 | 0.2768 | 0.5296 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut30mA.01c2p | 2.5 | 30 | 25 | short_circuit_rise | iovss | 0.5381 | 0.145 | 0.5729 | 0.1521 | 0.0145 | 0.05729 | 0.1233 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut30mA.01c2p | 2.5 | 30 | 25 | charge | pad | -27 | -99 | 99.27 | 1966 | -9.9 | 9.927 | 14.02 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut30mA.01c2p | 2.5 | 30 | 25 | core_supply | vdd | 0.0972 | 0.04679 | 0.06318 | 0.003975 | 0.004679 | 0.006318 | 0.01994 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut30mA.01c2p | 2.5 | 30 | 25 | gate_drive | vss | -1.797 | -2.743 | 2.743 | 2.59 | -0.2743 | 0.2743 | 0.5089 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut30mA.10c2p | 0.02 | 2 | 25 | short_circuit_fall | iovdd | 16.62 | 16.75 | 16.75 | 196.3 | 1.675 | 1.675 | 4.431 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut30mA.10c2p | 0.02 | 2 | 25 | discharge | pad | 7.817 | 6.6 | 6.643 | 33.79 | 0.66 | 0.6643 | 1.838 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut30mA.10c2p | 0.02 | 2 | 25 | core_supply | vdd | 1.964 | 0.04005 | 0.0401 | 0.03929 | 0.004005 | 0.00401 | 0.06268 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut30mA.10c2p | 0.02 | 6 | 25 | short_circuit_fall | iovdd | 13.27 | 13.79 | 13.79 | 127.3 | 1.379 | 1.379 | 3.568 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut30mA.10c2p | 0.02 | 6 | 25 | discharge | pad | 16.01 | 19.8 | 19.88 | 227.2 | 1.98 | 1.988 | 4.767 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut30mA.10c2p | 0.02 | 6 | 25 | core_supply | vdd | 1.964 | 0.04005 | 0.0401 | 0.03929 | 0.004005 | 0.00401 | 0.06268 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut30mA.10c2p | 0.02 | 30 | 25 | short_circuit_fall | iovdd | 6.727 | 7.959 | 7.96 | 35.62 | 0.7959 | 0.796 | 1.887 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut30mA.10c2p | 0.02 | 30 | 25 | discharge | pad | 27.5 | 99 | 99.12 | 2051 | 9.9 | 9.912 | 14.32 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut30mA.10c2p | 0.02 | 30 | 25 | core_supply | vdd | 1.964 | 0.04005 | 0.04008 | 0.03929 | 0.004005 | 0.004008 | 0.06268 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut30mA.10c2p | 0.2121 | 2 | 25 | short_circuit_fall | iovdd | 16.63 | 16.76 | 16.76 | 196.6 | 1.676 | 1.676 | 4.434 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut30mA.10c2p | 0.2121 | 2 | 25 | discharge | pad | 7.812 | 6.6 | 6.643 | 33.77 | 0.66 | 0.6643 | 1.838 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut30mA.10c2p | 0.2121 | 2 | 25 | core_supply | vdd | 0.4473 | 0.04285 | 0.04288 | 0.01017 | 0.004285 | 0.004288 | 0.0319 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut30mA.10c2p | 0.2121 | 6 | 25 | short_circuit_fall | iovdd | 13.28 | 13.8 | 13.8 | 127.5 | 1.38 | 1.38 | 3.571 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut30mA.10c2p | 0.2121 | 6 | 25 | discharge | pad | 16.01 | 19.8 | 19.88 | 227.2 | 1.98 | 1.988 | 4.766 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut30mA.10c2p | 0.2121 | 6 | 25 | core_supply | vdd | 0.4473 | 0.04284 | 0.04288 | 0.01017 | 0.004284 | 0.004288 | 0.0319 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut30mA.10c2p | 0.2121 | 30 | 25 | short_circuit_fall | iovdd | 6.731 | 7.962 | 7.963 | 35.68 | 0.7962 | 0.7963 | 1.889 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut30mA.10c2p | 0.2121 | 30 | 25 | discharge | pad | 27.5 | 99 | 99.12 | 2051 | 9.9 | 9.912 | 14.32 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut30mA.10c2p | 0.2121 | 30 | 25 | core_supply | vdd | 0.4473 | 0.04285 | 0.04286 | 0.01017 | 0.004285 | 0.004286 | 0.0319 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut30mA.10c2p | 2.5 | 2 | 25 | short_circuit_fall | iovdd | 16.65 | 16.79 | 16.79 | 197.3 | 1.679 | 1.679 | 4.441 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut30mA.10c2p | 2.5 | 2 | 25 | discharge | pad | 7.802 | 6.6 | 6.643 | 33.73 | 0.66 | 0.6643 | 1.837 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut30mA.10c2p | 2.5 | 2 | 25 | core_supply | vdd | 0.1603 | 0.09936 | 0.0994 | 0.009402 | 0.009936 | 0.00994 | 0.03066 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut30mA.10c2p | 2.5 | 6 | 25 | short_circuit_fall | iovdd | 13.3 | 13.82 | 13.82 | 128 | 1.382 | 1.382 | 3.578 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut30mA.10c2p | 2.5 | 6 | 25 | discharge | pad | 16 | 19.8 | 19.88 | 227 | 1.98 | 1.988 | 4.764 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut30mA.10c2p | 2.5 | 6 | 25 | core_supply | vdd | 0.1603 | 0.09936 | 0.0994 | 0.009402 | 0.009936 | 0.00994 | 0.03066 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut30mA.10c2p | 2.5 | 30 | 25 | short_circuit_fall | iovdd | 6.742 | 7.972 | 7.973 | 35.83 | 0.7972 | 0.7973 | 1.893 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut30mA.10c2p | 2.5 | 30 | 25 | discharge | pad | 27.5 | 99 | 99.12 | 2051 | 9.9 | 9.912 | 14.32 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut30mA.10c2p | 2.5 | 30 | 25 | core_supply | vdd | 0.1603 | 0.09936 | 0.09938 | 0.009402 | 0.009936 | 0.009938 | 0.03066 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02 | 1 | 25 | short_circuit_rise | iovss | 0.6685 | 0.0648 | 0.4231 | 0.1595 | 0.00648 | 0.04231 | 0.1263 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02 | 1 | 25 | charge | pad | -6.619 | -2.777 | 2.821 | 12.9 | -0.2777 | 0.2821 | 1.136 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02 | 1 | 25 | core_supply | vdd | 1.032 | 0.03866 | 0.05692 | 0.03744 | 0.003866 | 0.005692 | 0.06119 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02 | 1 | 25 | gate_drive | vss | -2.242 | -1.558 | 1.558 | 1.515 | -0.1558 | 0.1558 | 0.3892 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02 | 7 | 25 | short_circuit_rise | iovss | 0.4786 | 0.02025 | 0.3977 | 0.09028 | 0.002025 | 0.03977 | 0.09502 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02 | 7 | 25 | charge | pad | -13.8 | -22.58 | 22.73 | 227.9 | -2.258 | 2.273 | 4.774 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02 | 7 | 25 | core_supply | vdd | 1.032 | 0.03867 | 0.05693 | 0.03744 | 0.003867 | 0.005693 | 0.06119 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02 | 7 | 25 | gate_drive | vss | -2.243 | -1.542 | 1.542 | 1.363 | -0.1542 | 0.1542 | 0.3692 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02 | 10 | 25 | short_circuit_rise | iovss | 0.4505 | 0.01089 | 0.3913 | 0.07987 | 0.001089 | 0.03913 | 0.08937 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02 | 10 | 25 | charge | pad | -14.46 | -32.48 | 32.64 | 346.2 | -3.248 | 3.264 | 5.884 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02 | 10 | 25 | core_supply | vdd | 1.032 | 0.03869 | 0.05695 | 0.03744 | 0.003869 | 0.005695 | 0.06119 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02 | 10 | 25 | gate_drive | vss | -2.243 | -1.548 | 1.548 | 1.344 | -0.1548 | 0.1548 | 0.3666 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.33 | 1 | 25 | short_circuit_rise | iovss | 0.6646 | 0.06222 | 0.4191 | 0.1569 | 0.006222 | 0.04191 | 0.1253 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.33 | 1 | 25 | charge | pad | -6.623 | -2.777 | 2.82 | 12.91 | -0.2777 | 0.282 | 1.136 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.33 | 1 | 25 | core_supply | vdd | 0.8184 | 0.0377 | 0.05306 | 0.02161 | 0.00377 | 0.005306 | 0.04649 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.33 | 1 | 25 | gate_drive | vss | -1.584 | -1.557 | 1.557 | 1.469 | -0.1557 | 0.1557 | 0.3832 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.33 | 7 | 25 | short_circuit_rise | iovss | 0.477 | 0.0199 | 0.3968 | 0.08984 | 0.00199 | 0.03968 | 0.09478 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.33 | 7 | 25 | charge | pad | -13.8 | -22.58 | 22.72 | 227.9 | -2.258 | 2.272 | 4.774 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.33 | 7 | 25 | core_supply | vdd | 0.8185 | 0.03771 | 0.05307 | 0.02161 | 0.003771 | 0.005307 | 0.04649 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.33 | 7 | 25 | gate_drive | vss | -1.581 | -1.54 | 1.54 | 1.317 | -0.154 | 0.154 | 0.3629 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.33 | 10 | 25 | short_circuit_rise | iovss | 0.4491 | 0.01066 | 0.3907 | 0.07957 | 0.001066 | 0.03907 | 0.0892 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.33 | 10 | 25 | charge | pad | -14.46 | -32.48 | 32.64 | 346.2 | -3.248 | 3.264 | 5.884 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.33 | 10 | 25 | core_supply | vdd | 0.8185 | 0.03773 | 0.05309 | 0.02161 | 0.003773 | 0.005309 | 0.04649 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.33 | 10 | 25 | gate_drive | vss | -1.581 | -1.546 | 1.546 | 1.298 | -0.1546 | 0.1546 | 0.3603 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 2.5 | 1 | 25 | short_circuit_rise | iovss | 0.6707 | 0.06626 | 0.4247 | 0.1609 | 0.006626 | 0.04247 | 0.1268 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 2.5 | 1 | 25 | charge | pad | -6.617 | -2.777 | 2.821 | 12.89 | -0.2777 | 0.2821 | 1.135 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 2.5 | 1 | 25 | core_supply | vdd | 0.381 | 0.08857 | 0.1031 | 0.01786 | 0.008857 | 0.01031 | 0.04227 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 2.5 | 1 | 25 | gate_drive | vss | -1.586 | -1.607 | 1.607 | 1.465 | -0.1607 | 0.1607 | 0.3827 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 2.5 | 7 | 25 | short_circuit_rise | iovss | 0.4794 | 0.02046 | 0.3977 | 0.09051 | 0.002046 | 0.03977 | 0.09513 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 2.5 | 7 | 25 | charge | pad | -13.8 | -22.58 | 22.73 | 227.9 | -2.258 | 2.273 | 4.774 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 2.5 | 7 | 25 | core_supply | vdd | 0.381 | 0.08857 | 0.1031 | 0.01786 | 0.008857 | 0.01031 | 0.04227 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 2.5 | 7 | 25 | gate_drive | vss | -1.584 | -1.59 | 1.59 | 1.313 | -0.159 | 0.159 | 0.3624 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 2.5 | 10 | 25 | short_circuit_rise | iovss | 0.4512 | 0.01104 | 0.3913 | 0.08002 | 0.001104 | 0.03913 | 0.08945 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 2.5 | 10 | 25 | charge | pad | -14.46 | -32.48 | 32.64 | 346.2 | -3.248 | 3.264 | 5.884 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 2.5 | 10 | 25 | core_supply | vdd | 0.381 | 0.0886 | 0.1031 | 0.01786 | 0.00886 | 0.01031 | 0.04227 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 2.5 | 10 | 25 | gate_drive | vss | -1.584 | -1.596 | 1.596 | 1.294 | -0.1596 | 0.1596 | 0.3597 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02 | 1 | 25 | short_circuit_fall | iovdd | 7.786 | 4.335 | 4.336 | 22.76 | 0.4335 | 0.4336 | 1.509 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02 | 1 | 25 | discharge | pad | 5.804 | 2.778 | 2.812 | 10.93 | 0.2778 | 0.2812 | 1.045 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02 | 1 | 25 | core_supply | vdd | 1.636 | 0.09319 | 0.09319 | 0.06304 | 0.009319 | 0.009319 | 0.0794 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02 | 7 | 25 | short_circuit_fall | iovdd | 3.799 | 2.687 | 2.688 | 6.175 | 0.2687 | 0.2688 | 0.7858 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02 | 7 | 25 | discharge | pad | 14.14 | 22.58 | 22.67 | 239.8 | 2.258 | 2.267 | 4.897 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02 | 7 | 25 | core_supply | vdd | 1.636 | 0.09323 | 0.09323 | 0.06304 | 0.009323 | 0.009323 | 0.0794 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02 | 10 | 25 | short_circuit_fall | iovdd | 3.12 | 2.421 | 2.422 | 4.473 | 0.2421 | 0.2422 | 0.6688 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02 | 10 | 25 | discharge | pad | 14.77 | 32.48 | 32.58 | 365.5 | 3.248 | 3.258 | 6.046 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02 | 10 | 25 | core_supply | vdd | 1.636 | 0.09329 | 0.09329 | 0.06304 | 0.009329 | 0.009329 | 0.0794 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.33 | 1 | 25 | short_circuit_fall | iovdd | 7.974 | 4.497 | 4.498 | 24.27 | 0.4497 | 0.4498 | 1.558 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.33 | 1 | 25 | discharge | pad | 5.691 | 2.778 | 2.809 | 10.7 | 0.2778 | 0.2809 | 1.035 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.33 | 1 | 25 | core_supply | vdd | 0.6886 | 0.09323 | 0.09323 | 0.03486 | 0.009323 | 0.009323 | 0.05904 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.33 | 7 | 25 | short_circuit_fall | iovdd | 3.912 | 2.776 | 2.776 | 6.624 | 0.2776 | 0.2776 | 0.8139 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.33 | 7 | 25 | discharge | pad | 14.12 | 22.58 | 22.67 | 239 | 2.258 | 2.267 | 4.888 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.33 | 7 | 25 | core_supply | vdd | 0.6886 | 0.09326 | 0.09326 | 0.03486 | 0.009326 | 0.009326 | 0.05904 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.33 | 10 | 25 | short_circuit_fall | iovdd | 3.214 | 2.494 | 2.495 | 4.787 | 0.2494 | 0.2495 | 0.6919 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.33 | 10 | 25 | discharge | pad | 14.75 | 32.48 | 32.57 | 364.7 | 3.248 | 3.257 | 6.039 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.33 | 10 | 25 | core_supply | vdd | 0.6886 | 0.09332 | 0.09332 | 0.03486 | 0.009332 | 0.009332 | 0.05904 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 2.5 | 1 | 25 | short_circuit_fall | iovdd | 7.829 | 4.374 | 4.375 | 23.1 | 0.4374 | 0.4375 | 1.52 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 2.5 | 1 | 25 | discharge | pad | 5.777 | 2.778 | 2.811 | 10.87 | 0.2778 | 0.2811 | 1.043 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 2.5 | 1 | 25 | core_supply | vdd | 0.3264 | 0.1449 | 0.1449 | 0.02312 | 0.01449 | 0.01449 | 0.04808 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 2.5 | 7 | 25 | short_circuit_fall | iovdd | 3.824 | 2.709 | 2.71 | 6.275 | 0.2709 | 0.271 | 0.7921 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 2.5 | 7 | 25 | discharge | pad | 14.14 | 22.58 | 22.67 | 239.6 | 2.258 | 2.267 | 4.895 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 2.5 | 7 | 25 | core_supply | vdd | 0.3264 | 0.1449 | 0.1449 | 0.02312 | 0.01449 | 0.01449 | 0.04808 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 2.5 | 10 | 25 | short_circuit_fall | iovdd | 3.142 | 2.44 | 2.441 | 4.543 | 0.244 | 0.2441 | 0.674 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 2.5 | 10 | 25 | discharge | pad | 14.77 | 32.48 | 32.58 | 365.3 | 3.248 | 3.258 | 6.044 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 2.5 | 10 | 25 | core_supply | vdd | 0.3264 | 0.145 | 0.145 | 0.02312 | 0.0145 | 0.0145 | 0.04808 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02 | 1 | 25 | short_circuit_rise | iovss | -0.3913 | -0.1934 | 0.1955 | 0.05151 | -0.01934 | 0.01955 | 0.07177 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02 | 1 | 25 | charge | pad | -6.522 | -2.777 | 2.816 | 12.54 | -0.2777 | 0.2816 | 1.12 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02 | 1 | 25 | core_supply | vdd | -0.6083 | 0.01753 | 0.03637 | 0.01486 | 0.001753 | 0.003637 | 0.03854 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02 | 1 | 25 | gate_drive | vss | -1.805 | -1.126 | 1.126 | 0.752 | -0.1126 | 0.1126 | 0.2742 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02 | 4 | 25 | short_circuit_rise | iovss | -0.1874 | -0.1912 | 0.1918 | 0.0257 | -0.01912 | 0.01918 | 0.0507 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02 | 4 | 25 | charge | pad | -12.25 | -12.68 | 12.72 | 111.2 | -1.268 | 1.272 | 3.334 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02 | 4 | 25 | core_supply | vdd | -0.6083 | 0.01752 | 0.03636 | 0.01486 | 0.001752 | 0.003636 | 0.03854 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02 | 4 | 25 | gate_drive | vss | -1.806 | -1.103 | 1.103 | 0.6339 | -0.1103 | 0.1103 | 0.2518 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02 | 10 | 25 | short_circuit_rise | iovss | -0.09423 | -0.1921 | 0.1923 | 0.01278 | -0.01921 | 0.01923 | 0.03575 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02 | 10 | 25 | charge | pad | -14.44 | -32.48 | 32.52 | 344.5 | -3.248 | 3.252 | 5.869 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02 | 10 | 25 | core_supply | vdd | -0.6083 | 0.01756 | 0.0364 | 0.01486 | 0.001756 | 0.00364 | 0.03854 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02 | 10 | 25 | gate_drive | vss | -1.806 | -1.115 | 1.115 | 0.5847 | -0.1115 | 0.1115 | 0.2418 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.1591 | 1 | 25 | short_circuit_rise | iovss | -0.3913 | -0.1934 | 0.1955 | 0.05151 | -0.01934 | 0.01955 | 0.07177 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.1591 | 1 | 25 | charge | pad | -6.522 | -2.777 | 2.816 | 12.54 | -0.2777 | 0.2816 | 1.12 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.1591 | 1 | 25 | core_supply | vdd | 0.4415 | 0.01633 | 0.03344 | 0.007096 | 0.001633 | 0.003344 | 0.02664 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.1591 | 1 | 25 | gate_drive | vss | -0.9054 | -1.124 | 1.124 | 0.7269 | -0.1124 | 0.1124 | 0.2696 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.1591 | 4 | 25 | short_circuit_rise | iovss | -0.1874 | -0.1912 | 0.1918 | 0.0257 | -0.01912 | 0.01918 | 0.0507 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.1591 | 4 | 25 | charge | pad | -12.25 | -12.68 | 12.72 | 111.2 | -1.268 | 1.272 | 3.334 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.1591 | 4 | 25 | core_supply | vdd | 0.4415 | 0.01631 | 0.03342 | 0.007096 | 0.001631 | 0.003342 | 0.02664 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.1591 | 4 | 25 | gate_drive | vss | -0.8731 | -1.101 | 1.101 | 0.6088 | -0.1101 | 0.1101 | 0.2467 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.1591 | 10 | 25 | short_circuit_rise | iovss | -0.09423 | -0.1921 | 0.1923 | 0.01278 | -0.01921 | 0.01923 | 0.03575 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.1591 | 10 | 25 | charge | pad | -14.44 | -32.48 | 32.52 | 344.5 | -3.248 | 3.252 | 5.869 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.1591 | 10 | 25 | core_supply | vdd | 0.4415 | 0.01635 | 0.03346 | 0.007096 | 0.001635 | 0.003346 | 0.02664 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.1591 | 10 | 25 | gate_drive | vss | -0.868 | -1.114 | 1.114 | 0.5596 | -0.1114 | 0.1114 | 0.2366 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 2.5 | 1 | 25 | short_circuit_rise | iovss | -0.3914 | -0.1934 | 0.1955 | 0.05151 | -0.01934 | 0.01955 | 0.07177 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 2.5 | 1 | 25 | charge | pad | -6.521 | -2.777 | 2.816 | 12.54 | -0.2777 | 0.2816 | 1.12 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 2.5 | 1 | 25 | core_supply | vdd | 0.2227 | 0.07864 | 0.09378 | 0.01052 | 0.007864 | 0.009378 | 0.03244 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 2.5 | 1 | 25 | gate_drive | vss | -0.9127 | -1.186 | 1.186 | 0.7293 | -0.1186 | 0.1186 | 0.2701 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 2.5 | 4 | 25 | short_circuit_rise | iovss | -0.1874 | -0.1912 | 0.1917 | 0.0257 | -0.01912 | 0.01917 | 0.0507 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 2.5 | 4 | 25 | charge | pad | -12.25 | -12.68 | 12.72 | 111.2 | -1.268 | 1.272 | 3.334 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 2.5 | 4 | 25 | core_supply | vdd | 0.2227 | 0.07862 | 0.09376 | 0.01052 | 0.007862 | 0.009376 | 0.03244 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 2.5 | 4 | 25 | gate_drive | vss | -0.8805 | -1.163 | 1.163 | 0.6108 | -0.1163 | 0.1163 | 0.2472 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 2.5 | 10 | 25 | short_circuit_rise | iovss | -0.09423 | -0.1921 | 0.1923 | 0.01278 | -0.01921 | 0.01923 | 0.03575 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 2.5 | 10 | 25 | charge | pad | -14.44 | -32.48 | 32.52 | 344.5 | -3.248 | 3.252 | 5.869 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 2.5 | 10 | 25 | core_supply | vdd | 0.2227 | 0.07866 | 0.0938 | 0.01052 | 0.007866 | 0.00938 | 0.03244 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 2.5 | 10 | 25 | gate_drive | vss | -0.8753 | -1.175 | 1.175 | 0.5615 | -0.1175 | 0.1175 | 0.237 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02 | 1 | 25 | short_circuit_fall | iovdd | 1.23 | 0.7519 | 0.7526 | 0.6194 | 0.07519 | 0.07526 | 0.2489 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02 | 1 | 25 | discharge | pad | 8.375 | 2.778 | 2.795 | 17.03 | 0.2778 | 0.2795 | 1.305 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02 | 1 | 25 | core_supply | vdd | -0.6818 | 0.02916 | 0.05352 | 0.01744 | 0.002916 | 0.005352 | 0.04177 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02 | 4 | 25 | short_circuit_fall | iovdd | 0.7343 | 0.7383 | 0.739 | 0.344 | 0.07383 | 0.0739 | 0.1855 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02 | 4 | 25 | discharge | pad | 13.43 | 12.68 | 12.7 | 129.8 | 1.268 | 1.27 | 3.603 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02 | 4 | 25 | core_supply | vdd | -0.6819 | 0.02913 | 0.05348 | 0.01744 | 0.002913 | 0.005348 | 0.04176 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02 | 10 | 25 | short_circuit_fall | iovdd | 0.6958 | 0.7478 | 0.7485 | 0.2412 | 0.07478 | 0.07485 | 0.1553 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02 | 10 | 25 | discharge | pad | 14.95 | 32.48 | 32.5 | 377.8 | 3.248 | 3.25 | 6.147 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02 | 10 | 25 | core_supply | vdd | -0.6819 | 0.02926 | 0.05362 | 0.01744 | 0.002926 | 0.005362 | 0.04176 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.2645 | 1 | 25 | short_circuit_fall | iovdd | 1.23 | 0.7519 | 0.7523 | 0.6194 | 0.07519 | 0.07523 | 0.2489 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.2645 | 1 | 25 | discharge | pad | 8.375 | 2.778 | 2.795 | 17.03 | 0.2778 | 0.2795 | 1.305 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.2645 | 1 | 25 | core_supply | vdd | 0.298 | 0.02858 | 0.04706 | 0.007919 | 0.002858 | 0.004706 | 0.02814 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.2645 | 4 | 25 | short_circuit_fall | iovdd | 0.7343 | 0.7384 | 0.7388 | 0.344 | 0.07384 | 0.07388 | 0.1855 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.2645 | 4 | 25 | discharge | pad | 13.43 | 12.68 | 12.7 | 129.8 | 1.268 | 1.27 | 3.603 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.2645 | 4 | 25 | core_supply | vdd | 0.298 | 0.02855 | 0.04703 | 0.007919 | 0.002855 | 0.004703 | 0.02814 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.2645 | 10 | 25 | short_circuit_fall | iovdd | 0.6958 | 0.7478 | 0.7482 | 0.2412 | 0.07478 | 0.07482 | 0.1553 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.2645 | 10 | 25 | discharge | pad | 14.95 | 32.48 | 32.5 | 377.8 | 3.248 | 3.25 | 6.147 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.2645 | 10 | 25 | core_supply | vdd | 0.298 | 0.02869 | 0.04717 | 0.007919 | 0.002869 | 0.004717 | 0.02814 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 2.5 | 1 | 25 | short_circuit_fall | iovdd | 1.23 | 0.7519 | 0.7523 | 0.6194 | 0.07519 | 0.07523 | 0.2489 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 2.5 | 1 | 25 | discharge | pad | 8.374 | 2.778 | 2.795 | 17.03 | 0.2778 | 0.2795 | 1.305 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 2.5 | 1 | 25 | core_supply | vdd | 0.33 | 0.05981 | 0.07562 | 0.01017 | 0.005981 | 0.007562 | 0.03188 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 2.5 | 4 | 25 | short_circuit_fall | iovdd | 0.7343 | 0.7384 | 0.7388 | 0.3439 | 0.07384 | 0.07388 | 0.1855 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 2.5 | 4 | 25 | discharge | pad | 13.43 | 12.68 | 12.7 | 129.8 | 1.268 | 1.27 | 3.603 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 2.5 | 4 | 25 | core_supply | vdd | 0.33 | 0.05975 | 0.07548 | 0.01016 | 0.005975 | 0.007548 | 0.03188 |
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
| `(10 c2p_en)` sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.2369 | 1 | 25 | core_supply | vdd | 0.8533 | 0.06429 | 0.0643 | 0.02702 | 0.006429 | 0.00643 | 0.05198 |
| `(10 c2p_en)` sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.2369 | 3 | 25 | core_supply | vdd | 0.8533 | 0.06429 | 0.0643 | 0.02702 | 0.006429 | 0.00643 | 0.05198 |
| `(10 c2p_en)` sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.2369 | 10 | 25 | core_supply | vdd | 0.8533 | 0.06429 | 0.0643 | 0.02702 | 0.006429 | 0.00643 | 0.05198 |
| `(10 c2p_en)` sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 2.5 | 1 | 25 | core_supply | vdd | 0.5208 | 0.09579 | 0.09579 | 0.01499 | 0.009579 | 0.009579 | 0.03872 |
| `(10 c2p_en)` sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 2.5 | 3 | 25 | core_supply | vdd | 0.5208 | 0.09579 | 0.09579 | 0.01499 | 0.009579 | 0.009579 | 0.03872 |
| `(10 c2p_en)` sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 2.5 | 10 | 25 | core_supply | vdd | 0.5208 | 0.09579 | 0.09579 | 0.01499 | 0.009579 | 0.009579 | 0.03872 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadInOut30mA.01c2p.c2p_en1 | 0.02 | 1 | 25 | short_circuit_rise | iovss | 0.901 | 0.1411 | 0.5841 | 0.3036 | 0.01411 | 0.05841 | 0.1742 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadInOut30mA.01c2p.c2p_en1 | 0.02 | 1 | 25 | charge | pad | -6.163 | -2.528 | 2.556 | 11.08 | -0.2528 | 0.2556 | 1.053 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadInOut30mA.01c2p.c2p_en1 | 0.02 | 1 | 25 | core_supply | vdd | 1.032 | 0.03376 | 0.0841 | 0.03963 | 0.003376 | 0.00841 | 0.06295 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadInOut30mA.01c2p.c2p_en1 | 0.02 | 1 | 25 | gate_drive | vss | -2.243 | -2.739 | 2.739 | 3.172 | -0.2739 | 0.2739 | 0.5632 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadInOut30mA.01c2p.c2p_en1 | 0.02 | 4.601 | 25 | short_circuit_rise | iovss | 0.7793 | 0.201 | 0.6049 | 0.248 | 0.0201 | 0.06049 | 0.1575 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadInOut30mA.01c2p.c2p_en1 | 0.02 | 4.601 | 25 | charge | pad | -16.02 | -14.41 | 14.54 | 163.5 | -1.441 | 1.454 | 4.043 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadInOut30mA.01c2p.c2p_en1 | 0.02 | 4.601 | 25 | core_supply | vdd | 1.032 | 0.03377 | 0.08825 | 0.03924 | 0.003377 | 0.008825 | 0.06264 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadInOut30mA.01c2p.c2p_en1 | 0.02 | 4.601 | 25 | gate_drive | vss | -2.243 | -2.739 | 2.739 | 2.995 | -0.2739 | 0.2739 | 0.5473 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadInOut30mA.01c2p.c2p_en1 | 0.02 | 10 | 25 | short_circuit_rise | iovss | 0.6727 | 0.1844 | 0.6055 | 0.2079 | 0.01844 | 0.06055 | 0.1442 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadInOut30mA.01c2p.c2p_en1 | 0.02 | 10 | 25 | charge | pad | -21.65 | -32.23 | 32.43 | 500.4 | -3.223 | 3.243 | 7.074 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadInOut30mA.01c2p.c2p_en1 | 0.02 | 10 | 25 | core_supply | vdd | 1.032 | 0.03414 | 0.0902 | 0.039 | 0.003414 | 0.00902 | 0.06245 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadInOut30mA.01c2p.c2p_en1 | 0.02 | 10 | 25 | gate_drive | vss | -2.243 | -2.656 | 2.656 | 2.85 | -0.2656 | 0.2656 | 0.5338 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadInOut30mA.01c2p.c2p_en1 | 0.2369 | 1 | 25 | short_circuit_rise | iovss | 0.8972 | 0.1325 | 0.5837 | 0.3031 | 0.01325 | 0.05837 | 0.1741 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadInOut30mA.01c2p.c2p_en1 | 0.2369 | 1 | 25 | charge | pad | -6.174 | -2.528 | 2.556 | 11.1 | -0.2528 | 0.2556 | 1.054 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadInOut30mA.01c2p.c2p_en1 | 0.2369 | 1 | 25 | core_supply | vdd | 0.8833 | 0.03199 | 0.08001 | 0.02584 | 0.003199 | 0.008001 | 0.05084 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadInOut30mA.01c2p.c2p_en1 | 0.2369 | 1 | 25 | gate_drive | vss | -1.799 | -2.737 | 2.737 | 3.134 | -0.2737 | 0.2737 | 0.5598 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadInOut30mA.01c2p.c2p_en1 | 0.2369 | 4.601 | 25 | short_circuit_rise | iovss | 0.7771 | 0.1972 | 0.6001 | 0.245 | 0.01972 | 0.06001 | 0.1565 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadInOut30mA.01c2p.c2p_en1 | 0.2369 | 4.601 | 25 | charge | pad | -16.02 | -14.41 | 14.53 | 163.5 | -1.441 | 1.453 | 4.044 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadInOut30mA.01c2p.c2p_en1 | 0.2369 | 4.601 | 25 | core_supply | vdd | 0.8833 | 0.03201 | 0.08417 | 0.02545 | 0.003201 | 0.008417 | 0.05045 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadInOut30mA.01c2p.c2p_en1 | 0.2369 | 4.601 | 25 | gate_drive | vss | -1.796 | -2.737 | 2.737 | 2.956 | -0.2737 | 0.2737 | 0.5437 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadInOut30mA.01c2p.c2p_en1 | 0.2369 | 10 | 25 | short_circuit_rise | iovss | 0.6712 | 0.1825 | 0.6029 | 0.2061 | 0.01825 | 0.06029 | 0.1435 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadInOut30mA.01c2p.c2p_en1 | 0.2369 | 10 | 25 | charge | pad | -21.65 | -32.23 | 32.42 | 500.4 | -3.223 | 3.242 | 7.074 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadInOut30mA.01c2p.c2p_en1 | 0.2369 | 10 | 25 | core_supply | vdd | 0.8833 | 0.03237 | 0.08612 | 0.02521 | 0.003237 | 0.008612 | 0.05021 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadInOut30mA.01c2p.c2p_en1 | 0.2369 | 10 | 25 | gate_drive | vss | -1.795 | -2.654 | 2.654 | 2.811 | -0.2654 | 0.2654 | 0.5302 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadInOut30mA.01c2p.c2p_en1 | 2.5 | 1 | 25 | short_circuit_rise | iovss | 0.9032 | 0.1465 | 0.5836 | 0.304 | 0.01465 | 0.05836 | 0.1744 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadInOut30mA.01c2p.c2p_en1 | 2.5 | 1 | 25 | charge | pad | -6.156 | -2.528 | 2.556 | 11.07 | -0.2528 | 0.2556 | 1.052 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadInOut30mA.01c2p.c2p_en1 | 2.5 | 1 | 25 | core_supply | vdd | 0.381 | 0.08368 | 0.1299 | 0.02007 | 0.008368 | 0.01299 | 0.0448 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadInOut30mA.01c2p.c2p_en1 | 2.5 | 1 | 25 | gate_drive | vss | -1.804 | -2.787 | 2.787 | 3.126 | -0.2787 | 0.2787 | 0.5591 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadInOut30mA.01c2p.c2p_en1 | 2.5 | 4.601 | 25 | short_circuit_rise | iovss | 0.7806 | 0.2033 | 0.6073 | 0.2499 | 0.02033 | 0.06073 | 0.1581 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadInOut30mA.01c2p.c2p_en1 | 2.5 | 4.601 | 25 | charge | pad | -16.01 | -14.41 | 14.54 | 163.5 | -1.441 | 1.454 | 4.043 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadInOut30mA.01c2p.c2p_en1 | 2.5 | 4.601 | 25 | core_supply | vdd | 0.381 | 0.08369 | 0.1341 | 0.01966 | 0.008369 | 0.01341 | 0.04434 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadInOut30mA.01c2p.c2p_en1 | 2.5 | 4.601 | 25 | gate_drive | vss | -1.801 | -2.787 | 2.787 | 2.95 | -0.2787 | 0.2787 | 0.5431 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadInOut30mA.01c2p.c2p_en1 | 2.5 | 10 | 25 | short_circuit_rise | iovss | 0.6737 | 0.1856 | 0.6067 | 0.2091 | 0.01856 | 0.06067 | 0.1446 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadInOut30mA.01c2p.c2p_en1 | 2.5 | 10 | 25 | charge | pad | -21.64 | -32.23 | 32.43 | 500.4 | -3.223 | 3.243 | 7.074 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadInOut30mA.01c2p.c2p_en1 | 2.5 | 10 | 25 | core_supply | vdd | 0.381 | 0.08405 | 0.136 | 0.01942 | 0.008405 | 0.0136 | 0.04407 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadInOut30mA.01c2p.c2p_en1 | 2.5 | 10 | 25 | gate_drive | vss | -1.801 | -2.704 | 2.704 | 2.804 | -0.2704 | 0.2704 | 0.5295 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadInOut30mA.10c2p.c2p_en1 | 0.02 | 1 | 25 | short_circuit_fall | iovdd | 17.69 | 16.93 | 16.93 | 209.1 | 1.693 | 1.693 | 4.573 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadInOut30mA.10c2p.c2p_en1 | 0.02 | 1 | 25 | discharge | pad | 3.875 | 2.53 | 2.554 | 5.903 | 0.253 | 0.2554 | 0.7683 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadInOut30mA.10c2p.c2p_en1 | 0.02 | 1 | 25 | core_supply | vdd | 1.636 | 0.1407 | 0.1407 | 0.06503 | 0.01407 | 0.01407 | 0.08064 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadInOut30mA.10c2p.c2p_en1 | 0.02 | 4.601 | 25 | short_circuit_fall | iovdd | 13.76 | 13.79 | 13.79 | 132.1 | 1.379 | 1.379 | 3.634 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadInOut30mA.10c2p.c2p_en1 | 0.02 | 4.601 | 25 | discharge | pad | 13.68 | 14.41 | 14.5 | 138.5 | 1.441 | 1.45 | 3.722 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadInOut30mA.10c2p.c2p_en1 | 0.02 | 4.601 | 25 | core_supply | vdd | 1.636 | 0.1396 | 0.1396 | 0.0649 | 0.01396 | 0.01396 | 0.08056 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadInOut30mA.10c2p.c2p_en1 | 0.02 | 10 | 25 | short_circuit_fall | iovdd | 10.8 | 11.14 | 11.14 | 82.45 | 1.114 | 1.114 | 2.871 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadInOut30mA.10c2p.c2p_en1 | 0.02 | 10 | 25 | discharge | pad | 20.77 | 32.23 | 32.35 | 490.6 | 3.223 | 3.235 | 7.004 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadInOut30mA.10c2p.c2p_en1 | 0.02 | 10 | 25 | core_supply | vdd | 1.636 | 0.117 | 0.117 | 0.06363 | 0.0117 | 0.0117 | 0.07977 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadInOut30mA.10c2p.c2p_en1 | 0.2369 | 1 | 25 | short_circuit_fall | iovdd | 17.85 | 17.21 | 17.21 | 214.8 | 1.721 | 1.721 | 4.635 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadInOut30mA.10c2p.c2p_en1 | 0.2369 | 1 | 25 | discharge | pad | 3.82 | 2.53 | 2.553 | 5.822 | 0.253 | 0.2553 | 0.7631 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadInOut30mA.10c2p.c2p_en1 | 0.2369 | 1 | 25 | core_supply | vdd | 0.766 | 0.1398 | 0.1398 | 0.04152 | 0.01398 | 0.01398 | 0.06443 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadInOut30mA.10c2p.c2p_en1 | 0.2369 | 4.601 | 25 | short_circuit_fall | iovdd | 13.91 | 14.03 | 14.03 | 136.1 | 1.403 | 1.403 | 3.69 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadInOut30mA.10c2p.c2p_en1 | 0.2369 | 4.601 | 25 | discharge | pad | 13.57 | 14.41 | 14.5 | 137.4 | 1.441 | 1.45 | 3.707 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadInOut30mA.10c2p.c2p_en1 | 0.2369 | 4.601 | 25 | core_supply | vdd | 0.766 | 0.1387 | 0.1387 | 0.04138 | 0.01387 | 0.01387 | 0.06433 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadInOut30mA.10c2p.c2p_en1 | 0.2369 | 10 | 25 | short_circuit_fall | iovdd | 10.94 | 11.35 | 11.35 | 85.18 | 1.135 | 1.135 | 2.919 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadInOut30mA.10c2p.c2p_en1 | 0.2369 | 10 | 25 | discharge | pad | 20.69 | 32.23 | 32.35 | 488.4 | 3.223 | 3.235 | 6.989 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadInOut30mA.10c2p.c2p_en1 | 0.2369 | 10 | 25 | core_supply | vdd | 0.766 | 0.1161 | 0.1161 | 0.04015 | 0.01161 | 0.01161 | 0.06336 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadInOut30mA.10c2p.c2p_en1 | 2.5 | 1 | 25 | short_circuit_fall | iovdd | 17.73 | 17.01 | 17.01 | 210.7 | 1.701 | 1.701 | 4.59 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadInOut30mA.10c2p.c2p_en1 | 2.5 | 1 | 25 | discharge | pad | 3.86 | 2.53 | 2.554 | 5.88 | 0.253 | 0.2554 | 0.7668 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadInOut30mA.10c2p.c2p_en1 | 2.5 | 1 | 25 | core_supply | vdd | 0.3264 | 0.1925 | 0.1925 | 0.02522 | 0.01925 | 0.01925 | 0.05022 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadInOut30mA.10c2p.c2p_en1 | 2.5 | 4.601 | 25 | short_circuit_fall | iovdd | 13.8 | 13.86 | 13.86 | 133.2 | 1.386 | 1.386 | 3.65 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadInOut30mA.10c2p.c2p_en1 | 2.5 | 4.601 | 25 | discharge | pad | 13.65 | 14.41 | 14.5 | 138.2 | 1.441 | 1.45 | 3.717 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadInOut30mA.10c2p.c2p_en1 | 2.5 | 4.601 | 25 | core_supply | vdd | 0.3264 | 0.1913 | 0.1913 | 0.02504 | 0.01913 | 0.01913 | 0.05004 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadInOut30mA.10c2p.c2p_en1 | 2.5 | 10 | 25 | short_circuit_fall | iovdd | 10.84 | 11.2 | 11.2 | 83.21 | 1.12 | 1.12 | 2.885 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadInOut30mA.10c2p.c2p_en1 | 2.5 | 10 | 25 | discharge | pad | 20.75 | 32.23 | 32.35 | 490 | 3.223 | 3.235 | 7 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadInOut30mA.10c2p.c2p_en1 | 2.5 | 10 | 25 | core_supply | vdd | 0.3264 | 0.1687 | 0.1687 | 0.02377 | 0.01687 | 0.01687 | 0.04876 |
| `(01 c2p_en)` sg13g2_IOPadInOut30mA.01c2p_en.c2p1 | 0.02 | 1 | 25 | short_circuit_rise | iovss | -0.457 | -0.2252 | 0.2301 | 0.06963 | -0.02252 | 0.02301 | 0.08344 |
| `(01 c2p_en)` sg13g2_IOPadInOut30mA.01c2p_en.c2p1 | 0.02 | 1 | 25 | charge | pad | -5.851 | -2.528 | 2.585 | 10.27 | -0.2528 | 0.2585 | 1.014 |
| `(01 c2p_en)` sg13g2_IOPadInOut30mA.01c2p_en.c2p1 | 0.02 | 1 | 25 | core_supply | vdd | -0.6083 | 0.0126 | 0.06447 | 0.01702 | 0.00126 | 0.006447 | 0.04125 |
| `(01 c2p_en)` sg13g2_IOPadInOut30mA.01c2p_en.c2p1 | 0.02 | 1 | 25 | gate_drive | vss | -1.806 | -2.024 | 2.024 | 1.611 | -0.2024 | 0.2024 | 0.4013 |
| `(01 c2p_en)` sg13g2_IOPadInOut30mA.01c2p_en.c2p1 | 0.02 | 4 | 25 | short_circuit_rise | iovss | -0.2551 | -0.2252 | 0.2264 | 0.04057 | -0.02252 | 0.02264 | 0.0637 |
| `(01 c2p_en)` sg13g2_IOPadInOut30mA.01c2p_en.c2p1 | 0.02 | 4 | 25 | charge | pad | -14.83 | -12.43 | 12.5 | 129.2 | -1.243 | 1.25 | 3.594 |
| `(01 c2p_en)` sg13g2_IOPadInOut30mA.01c2p_en.c2p1 | 0.02 | 4 | 25 | core_supply | vdd | -0.6083 | 0.0126 | 0.06733 | 0.01668 | 0.00126 | 0.006733 | 0.04084 |
| `(01 c2p_en)` sg13g2_IOPadInOut30mA.01c2p_en.c2p1 | 0.02 | 4 | 25 | gate_drive | vss | -1.806 | -2.024 | 2.024 | 1.486 | -0.2024 | 0.2024 | 0.3855 |
| `(01 c2p_en)` sg13g2_IOPadInOut30mA.01c2p_en.c2p1 | 0.02 | 10 | 25 | short_circuit_rise | iovss | -0.1512 | -0.2237 | 0.2242 | 0.02437 | -0.02237 | 0.02242 | 0.04937 |
| `(01 c2p_en)` sg13g2_IOPadInOut30mA.01c2p_en.c2p1 | 0.02 | 10 | 25 | charge | pad | -21.58 | -32.23 | 32.3 | 496.1 | -3.223 | 3.23 | 7.043 |
| `(01 c2p_en)` sg13g2_IOPadInOut30mA.01c2p_en.c2p1 | 0.02 | 10 | 25 | core_supply | vdd | -0.6083 | 0.01301 | 0.06954 | 0.0164 | 0.001301 | 0.006954 | 0.0405 |
| `(01 c2p_en)` sg13g2_IOPadInOut30mA.01c2p_en.c2p1 | 0.02 | 10 | 25 | gate_drive | vss | -1.806 | -1.942 | 1.942 | 1.319 | -0.1942 | 0.1942 | 0.3632 |
| `(01 c2p_en)` sg13g2_IOPadInOut30mA.01c2p_en.c2p1 | 0.2369 | 1 | 25 | short_circuit_rise | iovss | -0.457 | -0.2252 | 0.23 | 0.06963 | -0.02252 | 0.023 | 0.08344 |
| `(01 c2p_en)` sg13g2_IOPadInOut30mA.01c2p_en.c2p1 | 0.2369 | 1 | 25 | charge | pad | -5.852 | -2.528 | 2.585 | 10.27 | -0.2528 | 0.2585 | 1.014 |
| `(01 c2p_en)` sg13g2_IOPadInOut30mA.01c2p_en.c2p1 | 0.2369 | 1 | 25 | core_supply | vdd | 0.4156 | 0.01235 | 0.06177 | 0.008588 | 0.001235 | 0.006177 | 0.0293 |
| `(01 c2p_en)` sg13g2_IOPadInOut30mA.01c2p_en.c2p1 | 0.2369 | 1 | 25 | gate_drive | vss | -1.355 | -2.024 | 2.024 | 1.581 | -0.2024 | 0.2024 | 0.3976 |
| `(01 c2p_en)` sg13g2_IOPadInOut30mA.01c2p_en.c2p1 | 0.2369 | 4 | 25 | short_circuit_rise | iovss | -0.2551 | -0.2252 | 0.2264 | 0.04057 | -0.02252 | 0.02264 | 0.0637 |
| `(01 c2p_en)` sg13g2_IOPadInOut30mA.01c2p_en.c2p1 | 0.2369 | 4 | 25 | charge | pad | -14.83 | -12.43 | 12.5 | 129.2 | -1.243 | 1.25 | 3.594 |
| `(01 c2p_en)` sg13g2_IOPadInOut30mA.01c2p_en.c2p1 | 0.2369 | 4 | 25 | core_supply | vdd | 0.4156 | 0.01235 | 0.06463 | 0.008249 | 0.001235 | 0.006463 | 0.02872 |
| `(01 c2p_en)` sg13g2_IOPadInOut30mA.01c2p_en.c2p1 | 0.2369 | 4 | 25 | gate_drive | vss | -1.057 | -2.024 | 2.024 | 1.456 | -0.2024 | 0.2024 | 0.3816 |
| `(01 c2p_en)` sg13g2_IOPadInOut30mA.01c2p_en.c2p1 | 0.2369 | 10 | 25 | short_circuit_rise | iovss | -0.1512 | -0.2237 | 0.2241 | 0.02437 | -0.02237 | 0.02241 | 0.04937 |
| `(01 c2p_en)` sg13g2_IOPadInOut30mA.01c2p_en.c2p1 | 0.2369 | 10 | 25 | charge | pad | -21.58 | -32.23 | 32.3 | 496.1 | -3.223 | 3.23 | 7.043 |
| `(01 c2p_en)` sg13g2_IOPadInOut30mA.01c2p_en.c2p1 | 0.2369 | 10 | 25 | core_supply | vdd | 0.4156 | 0.01276 | 0.06683 | 0.007976 | 0.001276 | 0.006683 | 0.02824 |
| `(01 c2p_en)` sg13g2_IOPadInOut30mA.01c2p_en.c2p1 | 0.2369 | 10 | 25 | gate_drive | vss | -0.9423 | -1.941 | 1.941 | 1.29 | -0.1941 | 0.1941 | 0.3591 |
| `(01 c2p_en)` sg13g2_IOPadInOut30mA.01c2p_en.c2p1 | 2.5 | 1 | 25 | short_circuit_rise | iovss | -0.457 | -0.2252 | 0.23 | 0.06963 | -0.02252 | 0.023 | 0.08344 |
| `(01 c2p_en)` sg13g2_IOPadInOut30mA.01c2p_en.c2p1 | 2.5 | 1 | 25 | charge | pad | -5.852 | -2.528 | 2.585 | 10.27 | -0.2528 | 0.2585 | 1.014 |
| `(01 c2p_en)` sg13g2_IOPadInOut30mA.01c2p_en.c2p1 | 2.5 | 1 | 25 | core_supply | vdd | 0.2227 | 0.0737 | 0.1213 | 0.01271 | 0.00737 | 0.01213 | 0.03565 |
| `(01 c2p_en)` sg13g2_IOPadInOut30mA.01c2p_en.c2p1 | 2.5 | 1 | 25 | gate_drive | vss | -1.355 | -2.085 | 2.085 | 1.589 | -0.2085 | 0.2085 | 0.3986 |
| `(01 c2p_en)` sg13g2_IOPadInOut30mA.01c2p_en.c2p1 | 2.5 | 4 | 25 | short_circuit_rise | iovss | -0.2551 | -0.2252 | 0.2264 | 0.04058 | -0.02252 | 0.02264 | 0.0637 |
| `(01 c2p_en)` sg13g2_IOPadInOut30mA.01c2p_en.c2p1 | 2.5 | 4 | 25 | charge | pad | -14.83 | -12.43 | 12.5 | 129.2 | -1.243 | 1.25 | 3.594 |
| `(01 c2p_en)` sg13g2_IOPadInOut30mA.01c2p_en.c2p1 | 2.5 | 4 | 25 | core_supply | vdd | 0.2227 | 0.0737 | 0.1246 | 0.01235 | 0.00737 | 0.01246 | 0.03515 |
| `(01 c2p_en)` sg13g2_IOPadInOut30mA.01c2p_en.c2p1 | 2.5 | 4 | 25 | gate_drive | vss | -1.057 | -2.085 | 2.085 | 1.464 | -0.2085 | 0.2085 | 0.3826 |
| `(01 c2p_en)` sg13g2_IOPadInOut30mA.01c2p_en.c2p1 | 2.5 | 10 | 25 | short_circuit_rise | iovss | -0.1512 | -0.2237 | 0.2241 | 0.02437 | -0.02237 | 0.02241 | 0.04937 |
| `(01 c2p_en)` sg13g2_IOPadInOut30mA.01c2p_en.c2p1 | 2.5 | 10 | 25 | charge | pad | -21.58 | -32.23 | 32.3 | 496.1 | -3.223 | 3.23 | 7.043 |
| `(01 c2p_en)` sg13g2_IOPadInOut30mA.01c2p_en.c2p1 | 2.5 | 10 | 25 | core_supply | vdd | 0.2227 | 0.07411 | 0.1269 | 0.01207 | 0.007411 | 0.01269 | 0.03475 |
| `(01 c2p_en)` sg13g2_IOPadInOut30mA.01c2p_en.c2p1 | 2.5 | 10 | 25 | gate_drive | vss | -0.9496 | -2.001 | 2.001 | 1.297 | -0.2001 | 0.2001 | 0.3601 |
| `(01 c2p_en)` sg13g2_IOPadInOut30mA.01c2p_en.c2p0 | 0.02 | 1 | 25 | short_circuit_fall | iovdd | 1.875 | 1.205 | 1.205 | 1.32 | 0.1205 | 0.1205 | 0.3633 |
| `(01 c2p_en)` sg13g2_IOPadInOut30mA.01c2p_en.c2p0 | 0.02 | 1 | 25 | discharge | pad | 8.17 | 2.53 | 2.557 | 15.06 | 0.253 | 0.2557 | 1.227 |
| `(01 c2p_en)` sg13g2_IOPadInOut30mA.01c2p_en.c2p0 | 0.02 | 1 | 25 | core_supply | vdd | -0.6819 | 0.07494 | 0.09929 | 0.02004 | 0.007494 | 0.009929 | 0.04477 |
| `(01 c2p_en)` sg13g2_IOPadInOut30mA.01c2p_en.c2p0 | 0.02 | 5.292 | 25 | short_circuit_fall | iovdd | 0.9285 | 1.158 | 1.158 | 0.8287 | 0.1158 | 0.1158 | 0.2879 |
| `(01 c2p_en)` sg13g2_IOPadInOut30mA.01c2p_en.c2p0 | 0.02 | 5.292 | 25 | discharge | pad | 20.51 | 16.69 | 16.73 | 255.2 | 1.669 | 1.673 | 5.052 |
| `(01 c2p_en)` sg13g2_IOPadInOut30mA.01c2p_en.c2p0 | 0.02 | 5.292 | 25 | core_supply | vdd | -0.6819 | 0.05468 | 0.07904 | 0.02033 | 0.005468 | 0.007904 | 0.04509 |
| `(01 c2p_en)` sg13g2_IOPadInOut30mA.01c2p_en.c2p0 | 0.02 | 10 | 25 | short_circuit_fall | iovdd | 0.7768 | 1.173 | 1.174 | 0.6399 | 0.1173 | 0.1174 | 0.253 |
| `(01 c2p_en)` sg13g2_IOPadInOut30mA.01c2p_en.c2p0 | 0.02 | 10 | 25 | discharge | pad | 24.35 | 32.23 | 32.26 | 595 | 3.223 | 3.226 | 7.714 |
| `(01 c2p_en)` sg13g2_IOPadInOut30mA.01c2p_en.c2p0 | 0.02 | 10 | 25 | core_supply | vdd | -0.6819 | 0.05297 | 0.07732 | 0.01807 | 0.005297 | 0.007732 | 0.04251 |
| `(01 c2p_en)` sg13g2_IOPadInOut30mA.01c2p_en.c2p0 | 0.2645 | 1 | 25 | short_circuit_fall | iovdd | 1.875 | 1.205 | 1.205 | 1.32 | 0.1205 | 0.1205 | 0.3633 |
| `(01 c2p_en)` sg13g2_IOPadInOut30mA.01c2p_en.c2p0 | 0.2645 | 1 | 25 | discharge | pad | 8.17 | 2.53 | 2.556 | 15.06 | 0.253 | 0.2556 | 1.227 |
| `(01 c2p_en)` sg13g2_IOPadInOut30mA.01c2p_en.c2p0 | 0.2645 | 1 | 25 | core_supply | vdd | 0.298 | 0.07436 | 0.09284 | 0.01052 | 0.007436 | 0.009284 | 0.03243 |
| `(01 c2p_en)` sg13g2_IOPadInOut30mA.01c2p_en.c2p0 | 0.2645 | 5.292 | 25 | short_circuit_fall | iovdd | 0.9285 | 1.157 | 1.157 | 0.8288 | 0.1157 | 0.1157 | 0.2879 |
| `(01 c2p_en)` sg13g2_IOPadInOut30mA.01c2p_en.c2p0 | 0.2645 | 5.292 | 25 | discharge | pad | 20.51 | 16.69 | 16.73 | 255.2 | 1.669 | 1.673 | 5.052 |
| `(01 c2p_en)` sg13g2_IOPadInOut30mA.01c2p_en.c2p0 | 0.2645 | 5.292 | 25 | core_supply | vdd | 0.298 | 0.05379 | 0.07227 | 0.009933 | 0.005379 | 0.007227 | 0.03152 |
| `(01 c2p_en)` sg13g2_IOPadInOut30mA.01c2p_en.c2p0 | 0.2645 | 10 | 25 | short_circuit_fall | iovdd | 0.7768 | 1.172 | 1.173 | 0.6401 | 0.1172 | 0.1173 | 0.253 |
| `(01 c2p_en)` sg13g2_IOPadInOut30mA.01c2p_en.c2p0 | 0.2645 | 10 | 25 | discharge | pad | 24.35 | 32.23 | 32.26 | 595.1 | 3.223 | 3.226 | 7.714 |
| `(01 c2p_en)` sg13g2_IOPadInOut30mA.01c2p_en.c2p0 | 0.2645 | 10 | 25 | core_supply | vdd | 0.298 | 0.05232 | 0.07079 | 0.008505 | 0.005232 | 0.007079 | 0.02916 |
| `(01 c2p_en)` sg13g2_IOPadInOut30mA.01c2p_en.c2p0 | 2.5 | 1 | 25 | short_circuit_fall | iovdd | 1.875 | 1.205 | 1.206 | 1.32 | 0.1205 | 0.1206 | 0.3633 |
| `(01 c2p_en)` sg13g2_IOPadInOut30mA.01c2p_en.c2p0 | 2.5 | 1 | 25 | discharge | pad | 8.168 | 2.53 | 2.556 | 15.06 | 0.253 | 0.2556 | 1.227 |
| `(01 c2p_en)` sg13g2_IOPadInOut30mA.01c2p_en.c2p0 | 2.5 | 1 | 25 | core_supply | vdd | 0.33 | 0.1057 | 0.1191 | 0.01267 | 0.01057 | 0.01191 | 0.03559 |
| `(01 c2p_en)` sg13g2_IOPadInOut30mA.01c2p_en.c2p0 | 2.5 | 5.292 | 25 | short_circuit_fall | iovdd | 0.9285 | 1.157 | 1.158 | 0.8287 | 0.1157 | 0.1158 | 0.2879 |
| `(01 c2p_en)` sg13g2_IOPadInOut30mA.01c2p_en.c2p0 | 2.5 | 5.292 | 25 | discharge | pad | 20.51 | 16.69 | 16.73 | 255.2 | 1.669 | 1.673 | 5.052 |
| `(01 c2p_en)` sg13g2_IOPadInOut30mA.01c2p_en.c2p0 | 2.5 | 5.292 | 25 | core_supply | vdd | 0.33 | 0.08524 | 0.09863 | 0.01282 | 0.008524 | 0.009863 | 0.03581 |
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
| `(10 c2p_en)` sg13g2_IOPadInOut30mA.10c2p_en.c2p0 | 0.2369 | 1 | 25 | core_supply | vdd | 0.8533 | 0.06506 | 0.06507 | 0.02702 | 0.006506 | 0.006507 | 0.05198 |
| `(10 c2p_en)` sg13g2_IOPadInOut30mA.10c2p_en.c2p0 | 0.2369 | 3 | 25 | core_supply | vdd | 0.8533 | 0.06471 | 0.06471 | 0.02702 | 0.006471 | 0.006471 | 0.05198 |
| `(10 c2p_en)` sg13g2_IOPadInOut30mA.10c2p_en.c2p0 | 0.2369 | 10 | 25 | core_supply | vdd | 0.8533 | 0.0645 | 0.0645 | 0.02702 | 0.00645 | 0.00645 | 0.05198 |
| `(10 c2p_en)` sg13g2_IOPadInOut30mA.10c2p_en.c2p0 | 2.5 | 1 | 25 | core_supply | vdd | 0.5208 | 0.09657 | 0.09657 | 0.015 | 0.009657 | 0.009657 | 0.03873 |
| `(10 c2p_en)` sg13g2_IOPadInOut30mA.10c2p_en.c2p0 | 2.5 | 3 | 25 | core_supply | vdd | 0.5208 | 0.09621 | 0.09621 | 0.015 | 0.009621 | 0.009621 | 0.03873 |
| `(10 c2p_en)` sg13g2_IOPadInOut30mA.10c2p_en.c2p0 | 2.5 | 10 | 25 | core_supply | vdd | 0.5208 | 0.096 | 0.096 | 0.015 | 0.0096 | 0.0096 | 0.03873 |

## Pin currents

Every pin of every event, since the limits apply to conductors.

| vector | slew (ns) | load (pF) | temperature (C) | pin | peak (mA) | charge (pC) | charge as magnitude (pC) | squared-current integral (mA^2 ns) | added charge (pC) |
|---|---|---|---|---|---|---|---|---|---|
| sg13g2_IOPadOut4mA.01c2p | 0.02 | 1 | 25 | c2p | 2.052 | 0.04791 | 0.04829 | 0.05958 | 2.47e-19 |
| sg13g2_IOPadOut4mA.01c2p | 0.02 | 1 | 25 | iovdd | 3.688 | 3.925 | 3.927 | 10.17 | 0.104 |
| sg13g2_IOPadOut4mA.01c2p | 0.02 | 1 | 25 | iovss | 0.239 | -0.114 | 0.2221 | 0.031 | -0.0041 |
| sg13g2_IOPadOut4mA.01c2p | 0.02 | 1 | 25 | pad | -3.44 | -3.3 | 3.342 | 8.323 | -0.0963 |
| sg13g2_IOPadOut4mA.01c2p | 0.02 | 1 | 25 | vdd | -0.7062 | -0.008797 | 0.0139 | 0.007192 | 1.09e-19 |
| sg13g2_IOPadOut4mA.01c2p | 0.02 | 1 | 25 | vss | -2.315 | -0.55 | 0.55 | 0.3414 | -0.0039 |
| sg13g2_IOPadOut4mA.01c2p | 0.02 | 4 | 25 | c2p | 2.052 | 0.04791 | 0.04829 | 0.05958 | 4.2e-19 |
| sg13g2_IOPadOut4mA.01c2p | 0.02 | 4 | 25 | iovdd | 3.914 | 13.83 | 13.84 | 40.22 | 0.669 |
| sg13g2_IOPadOut4mA.01c2p | 0.02 | 4 | 25 | iovss | 0.2101 | -0.122 | 0.2171 | 0.01377 | -0.00698 |
| sg13g2_IOPadOut4mA.01c2p | 0.02 | 4 | 25 | pad | -3.833 | -13.2 | 13.26 | 38.16 | -0.656 |
| sg13g2_IOPadOut4mA.01c2p | 0.02 | 4 | 25 | vdd | -0.7062 | -0.008796 | 0.0139 | 0.007192 | 1.86e-19 |
| sg13g2_IOPadOut4mA.01c2p | 0.02 | 4 | 25 | vss | -2.315 | -0.5506 | 0.5506 | 0.3369 | -0.00664 |
| sg13g2_IOPadOut4mA.01c2p | 0.02 | 10 | 25 | c2p | 2.052 | 0.04791 | 0.04829 | 0.05958 | 4.2e-19 |
| sg13g2_IOPadOut4mA.01c2p | 0.02 | 10 | 25 | iovdd | 3.964 | 33.64 | 33.64 | 100.3 | 1.66 |
| sg13g2_IOPadOut4mA.01c2p | 0.02 | 10 | 25 | iovss | 0.2042 | -0.1242 | 0.216 | 0.009315 | -0.00699 |
| sg13g2_IOPadOut4mA.01c2p | 0.02 | 10 | 25 | pad | -3.925 | -33 | 33.06 | 98.22 | -1.64 |
| sg13g2_IOPadOut4mA.01c2p | 0.02 | 10 | 25 | vdd | -0.7062 | -0.008794 | 0.0139 | 0.007192 | 1.87e-19 |
| sg13g2_IOPadOut4mA.01c2p | 0.02 | 10 | 25 | vss | -2.315 | -0.5508 | 0.5508 | 0.336 | -0.00665 |
| sg13g2_IOPadOut4mA.01c2p | 0.2369 | 1 | 25 | c2p | 0.3569 | 0.04843 | 0.04843 | 0.008088 | 2.42e-19 |
| sg13g2_IOPadOut4mA.01c2p | 0.2369 | 1 | 25 | iovdd | 3.688 | 3.927 | 3.928 | 10.17 | 0.102 |
| sg13g2_IOPadOut4mA.01c2p | 0.2369 | 1 | 25 | iovss | 0.239 | -0.114 | 0.2218 | 0.03099 | -0.00402 |
| sg13g2_IOPadOut4mA.01c2p | 0.2369 | 1 | 25 | pad | -3.44 | -3.3 | 3.341 | 8.323 | -0.0944 |
| sg13g2_IOPadOut4mA.01c2p | 0.2369 | 1 | 25 | vdd | -0.07482 | -0.007762 | 0.01332 | 0.0007554 | 1.07e-19 |
| sg13g2_IOPadOut4mA.01c2p | 0.2369 | 1 | 25 | vss | -1.034 | -0.554 | 0.554 | 0.3 | -0.00382 |
| sg13g2_IOPadOut4mA.01c2p | 0.2369 | 4 | 25 | c2p | 0.3569 | 0.04843 | 0.04843 | 0.008088 | 4.21e-19 |
| sg13g2_IOPadOut4mA.01c2p | 0.2369 | 4 | 25 | iovdd | 3.914 | 13.84 | 13.84 | 40.22 | 0.671 |
| sg13g2_IOPadOut4mA.01c2p | 0.2369 | 4 | 25 | iovss | 0.2101 | -0.1219 | 0.2168 | 0.01376 | -0.007 |
| sg13g2_IOPadOut4mA.01c2p | 0.2369 | 4 | 25 | pad | -3.833 | -13.2 | 13.26 | 38.16 | -0.658 |
| sg13g2_IOPadOut4mA.01c2p | 0.2369 | 4 | 25 | vdd | -0.07482 | -0.007761 | 0.01332 | 0.0007554 | 1.87e-19 |
| sg13g2_IOPadOut4mA.01c2p | 0.2369 | 4 | 25 | vss | -1.034 | -0.5545 | 0.5545 | 0.2956 | -0.00666 |
| sg13g2_IOPadOut4mA.01c2p | 0.2369 | 10 | 25 | c2p | 0.3569 | 0.04843 | 0.04843 | 0.008088 | 4.22e-19 |
| sg13g2_IOPadOut4mA.01c2p | 0.2369 | 10 | 25 | iovdd | 3.964 | 33.64 | 33.64 | 100.3 | 1.66 |
| sg13g2_IOPadOut4mA.01c2p | 0.2369 | 10 | 25 | iovss | 0.2042 | -0.1242 | 0.2157 | 0.009306 | -0.00702 |
| sg13g2_IOPadOut4mA.01c2p | 0.2369 | 10 | 25 | pad | -3.925 | -33 | 33.06 | 98.22 | -1.65 |
| sg13g2_IOPadOut4mA.01c2p | 0.2369 | 10 | 25 | vdd | -0.07482 | -0.007759 | 0.01332 | 0.0007554 | 1.87e-19 |
| sg13g2_IOPadOut4mA.01c2p | 0.2369 | 10 | 25 | vss | -1.034 | -0.5547 | 0.5547 | 0.2946 | -0.00667 |
| sg13g2_IOPadOut4mA.01c2p | 2.5 | 1 | 25 | c2p | 0.05617 | 0.04844 | 0.04844 | 0.0009953 | 2.43e-19 |
| sg13g2_IOPadOut4mA.01c2p | 2.5 | 1 | 25 | iovdd | 3.688 | 3.987 | 3.989 | 10.18 | 0.103 |
| sg13g2_IOPadOut4mA.01c2p | 2.5 | 1 | 25 | iovss | 0.239 | -0.114 | 0.2214 | 0.03098 | -0.00405 |
| sg13g2_IOPadOut4mA.01c2p | 2.5 | 1 | 25 | pad | -3.44 | -3.3 | 3.341 | 8.323 | -0.095 |
| sg13g2_IOPadOut4mA.01c2p | 2.5 | 1 | 25 | vdd | 0.0972 | 0.04679 | 0.06319 | 0.003975 | 1.08e-19 |
| sg13g2_IOPadOut4mA.01c2p | 2.5 | 1 | 25 | vss | -1.033 | -0.6687 | 0.6687 | 0.3042 | -0.00385 |
| sg13g2_IOPadOut4mA.01c2p | 2.5 | 4 | 25 | c2p | 0.05617 | 0.04844 | 0.04844 | 0.0009953 | 4.07e-19 |
| sg13g2_IOPadOut4mA.01c2p | 2.5 | 4 | 25 | iovdd | 3.914 | 13.9 | 13.9 | 40.23 | 0.649 |
| sg13g2_IOPadOut4mA.01c2p | 2.5 | 4 | 25 | iovss | 0.21 | -0.1219 | 0.2165 | 0.01376 | -0.00677 |
| sg13g2_IOPadOut4mA.01c2p | 2.5 | 4 | 25 | pad | -3.833 | -13.2 | 13.26 | 38.16 | -0.636 |
| sg13g2_IOPadOut4mA.01c2p | 2.5 | 4 | 25 | vdd | 0.0972 | 0.04679 | 0.06319 | 0.003975 | 1.81e-19 |
| sg13g2_IOPadOut4mA.01c2p | 2.5 | 4 | 25 | vss | -1.034 | -0.6693 | 0.6693 | 0.2997 | -0.00644 |
| sg13g2_IOPadOut4mA.01c2p | 2.5 | 10 | 25 | c2p | 0.05617 | 0.04844 | 0.04844 | 0.0009953 | 4.2e-19 |
| sg13g2_IOPadOut4mA.01c2p | 2.5 | 10 | 25 | iovdd | 3.964 | 33.7 | 33.7 | 100.3 | 1.65 |
| sg13g2_IOPadOut4mA.01c2p | 2.5 | 10 | 25 | iovss | 0.2042 | -0.1242 | 0.2154 | 0.009304 | -0.00698 |
| sg13g2_IOPadOut4mA.01c2p | 2.5 | 10 | 25 | pad | -3.925 | -33 | 33.06 | 98.22 | -1.64 |
| sg13g2_IOPadOut4mA.01c2p | 2.5 | 10 | 25 | vdd | 0.0972 | 0.04679 | 0.06319 | 0.003975 | 1.86e-19 |
| sg13g2_IOPadOut4mA.01c2p | 2.5 | 10 | 25 | vss | -1.034 | -0.6695 | 0.6695 | 0.2987 | -0.00664 |
| sg13g2_IOPadOut4mA.10c2p | 0.02 | 1 | 25 | c2p | -1.894 | -0.04795 | 0.0483 | 0.05509 | -2.33e-19 |
| sg13g2_IOPadOut4mA.10c2p | 0.02 | 1 | 25 | iovdd | 1.08 | 0.6093 | 0.6104 | 0.3329 | 0.00686 |
| sg13g2_IOPadOut4mA.10c2p | 0.02 | 1 | 25 | iovss | -3.765 | -3.724 | 3.725 | 10.85 | -0.121 |
| sg13g2_IOPadOut4mA.10c2p | 0.02 | 1 | 25 | pad | 3.501 | 3.3 | 3.325 | 8.768 | 0.114 |
| sg13g2_IOPadOut4mA.10c2p | 0.02 | 1 | 25 | vdd | 1.964 | 0.04005 | 0.04008 | 0.03928 | -2.77e-12 |
| sg13g2_IOPadOut4mA.10c2p | 0.02 | 1 | 25 | vss | 0.96 | -0.1771 | 0.2066 | 0.06611 | 4.42e-11 |
| sg13g2_IOPadOut4mA.10c2p | 0.02 | 4 | 25 | c2p | -1.894 | -0.04795 | 0.0483 | 0.05509 | -3.32e-19 |
| sg13g2_IOPadOut4mA.10c2p | 0.02 | 4 | 25 | iovdd | 0.8351 | 0.5769 | 0.578 | 0.2231 | 0.00979 |
| sg13g2_IOPadOut4mA.10c2p | 0.02 | 4 | 25 | iovss | -3.927 | -13.59 | 13.59 | 42.1 | -0.663 |
| sg13g2_IOPadOut4mA.10c2p | 0.02 | 4 | 25 | pad | 3.85 | 13.2 | 13.23 | 40.04 | 0.653 |
| sg13g2_IOPadOut4mA.10c2p | 0.02 | 4 | 25 | vdd | 1.964 | 0.04005 | 0.04008 | 0.03928 | -3.96e-12 |
| sg13g2_IOPadOut4mA.10c2p | 0.02 | 4 | 25 | vss | 0.96 | -0.1771 | 0.2065 | 0.06608 | 6.31e-11 |
| sg13g2_IOPadOut4mA.10c2p | 0.02 | 10 | 25 | c2p | -1.894 | -0.04796 | 0.0483 | 0.05509 | -3.33e-19 |
| sg13g2_IOPadOut4mA.10c2p | 0.02 | 10 | 25 | iovdd | 0.8122 | 0.5674 | 0.5685 | 0.1995 | 0.00983 |
| sg13g2_IOPadOut4mA.10c2p | 0.02 | 10 | 25 | iovss | -3.969 | -33.38 | 33.38 | 104.9 | -1.65 |
| sg13g2_IOPadOut4mA.10c2p | 0.02 | 10 | 25 | pad | 3.937 | 33 | 33.04 | 102.9 | 1.64 |
| sg13g2_IOPadOut4mA.10c2p | 0.02 | 10 | 25 | vdd | 1.964 | 0.04005 | 0.04009 | 0.03928 | -3.97e-12 |
| sg13g2_IOPadOut4mA.10c2p | 0.02 | 10 | 25 | vss | 0.96 | -0.1771 | 0.2065 | 0.06607 | 6.34e-11 |
| sg13g2_IOPadOut4mA.10c2p | 0.2369 | 1 | 25 | c2p | -0.2705 | -0.04844 | 0.04852 | 0.007238 | -2.3e-19 |
| sg13g2_IOPadOut4mA.10c2p | 0.2369 | 1 | 25 | iovdd | 1.08 | 0.6045 | 0.6053 | 0.3309 | 0.00677 |
| sg13g2_IOPadOut4mA.10c2p | 0.2369 | 1 | 25 | iovss | -3.765 | -3.725 | 3.725 | 10.85 | -0.12 |
| sg13g2_IOPadOut4mA.10c2p | 0.2369 | 1 | 25 | pad | 3.501 | 3.3 | 3.325 | 8.768 | 0.113 |
| sg13g2_IOPadOut4mA.10c2p | 0.2369 | 1 | 25 | vdd | 0.42 | 0.04332 | 0.04334 | 0.009551 | -2.74e-12 |
| sg13g2_IOPadOut4mA.10c2p | 0.2369 | 1 | 25 | vss | -0.4248 | -0.1749 | 0.1969 | 0.05097 | 4.36e-11 |
| sg13g2_IOPadOut4mA.10c2p | 0.2369 | 4 | 25 | c2p | -0.2705 | -0.04844 | 0.04852 | 0.007238 | -3.31e-19 |
| sg13g2_IOPadOut4mA.10c2p | 0.2369 | 4 | 25 | iovdd | 0.8355 | 0.572 | 0.5727 | 0.2209 | 0.00975 |
| sg13g2_IOPadOut4mA.10c2p | 0.2369 | 4 | 25 | iovss | -3.927 | -13.59 | 13.59 | 42.1 | -0.66 |
| sg13g2_IOPadOut4mA.10c2p | 0.2369 | 4 | 25 | pad | 3.85 | 13.2 | 13.23 | 40.04 | 0.65 |
| sg13g2_IOPadOut4mA.10c2p | 0.2369 | 4 | 25 | vdd | 0.42 | 0.04332 | 0.04334 | 0.009551 | -3.94e-12 |
| sg13g2_IOPadOut4mA.10c2p | 0.2369 | 4 | 25 | vss | -0.4244 | -0.1749 | 0.1969 | 0.05095 | 6.29e-11 |
| sg13g2_IOPadOut4mA.10c2p | 0.2369 | 10 | 25 | c2p | -0.2705 | -0.04845 | 0.04852 | 0.007238 | -3.34e-19 |
| sg13g2_IOPadOut4mA.10c2p | 0.2369 | 10 | 25 | iovdd | 0.8126 | 0.5624 | 0.5631 | 0.1973 | 0.00983 |
| sg13g2_IOPadOut4mA.10c2p | 0.2369 | 10 | 25 | iovss | -3.969 | -33.38 | 33.38 | 104.9 | -1.65 |
| sg13g2_IOPadOut4mA.10c2p | 0.2369 | 10 | 25 | pad | 3.937 | 33 | 33.03 | 102.9 | 1.64 |
| sg13g2_IOPadOut4mA.10c2p | 0.2369 | 10 | 25 | vdd | 0.42 | 0.04333 | 0.04335 | 0.009551 | -3.98e-12 |
| sg13g2_IOPadOut4mA.10c2p | 0.2369 | 10 | 25 | vss | -0.4242 | -0.1748 | 0.1968 | 0.05094 | 6.34e-11 |
| sg13g2_IOPadOut4mA.10c2p | 2.5 | 1 | 25 | c2p | -0.04492 | -0.04844 | 0.04844 | 0.0009752 | -2.3e-19 |
| sg13g2_IOPadOut4mA.10c2p | 2.5 | 1 | 25 | iovdd | 1.08 | 0.5957 | 0.5966 | 0.3258 | 0.00677 |
| sg13g2_IOPadOut4mA.10c2p | 2.5 | 1 | 25 | iovss | -3.766 | -3.725 | 3.726 | 10.86 | -0.12 |
| sg13g2_IOPadOut4mA.10c2p | 2.5 | 1 | 25 | pad | 3.501 | 3.3 | 3.325 | 8.769 | 0.113 |
| sg13g2_IOPadOut4mA.10c2p | 2.5 | 1 | 25 | vdd | 0.1603 | 0.09936 | 0.09937 | 0.009394 | -2.74e-12 |
| sg13g2_IOPadOut4mA.10c2p | 2.5 | 1 | 25 | vss | -0.4152 | -0.2214 | 0.2396 | 0.05378 | 4.37e-11 |
| sg13g2_IOPadOut4mA.10c2p | 2.5 | 4 | 25 | c2p | -0.04492 | -0.04844 | 0.04844 | 0.0009752 | -3.33e-19 |
| sg13g2_IOPadOut4mA.10c2p | 2.5 | 4 | 25 | iovdd | 0.8346 | 0.5627 | 0.5637 | 0.215 | 0.0098 |
| sg13g2_IOPadOut4mA.10c2p | 2.5 | 4 | 25 | iovss | -3.928 | -13.59 | 13.59 | 42.1 | -0.664 |
| sg13g2_IOPadOut4mA.10c2p | 2.5 | 4 | 25 | pad | 3.85 | 13.2 | 13.23 | 40.04 | 0.654 |
| sg13g2_IOPadOut4mA.10c2p | 2.5 | 4 | 25 | vdd | 0.1603 | 0.09937 | 0.09937 | 0.009394 | -3.96e-12 |
| sg13g2_IOPadOut4mA.10c2p | 2.5 | 4 | 25 | vss | -0.4148 | -0.2213 | 0.2395 | 0.05376 | 6.32e-11 |
| sg13g2_IOPadOut4mA.10c2p | 2.5 | 10 | 25 | c2p | -0.04492 | -0.04844 | 0.04844 | 0.0009752 | -3.34e-19 |
| sg13g2_IOPadOut4mA.10c2p | 2.5 | 10 | 25 | iovdd | 0.8119 | 0.553 | 0.5539 | 0.1912 | 0.00983 |
| sg13g2_IOPadOut4mA.10c2p | 2.5 | 10 | 25 | iovss | -3.969 | -33.38 | 33.38 | 104.9 | -1.65 |
| sg13g2_IOPadOut4mA.10c2p | 2.5 | 10 | 25 | pad | 3.937 | 33 | 33.03 | 102.9 | 1.64 |
| sg13g2_IOPadOut4mA.10c2p | 2.5 | 10 | 25 | vdd | 0.1603 | 0.09937 | 0.09937 | 0.009394 | -3.98e-12 |
| sg13g2_IOPadOut4mA.10c2p | 2.5 | 10 | 25 | vss | -0.4147 | -0.2213 | 0.2395 | 0.05375 | 6.34e-11 |
| sg13g2_IOPadIn.01pad | 0.12 | 0.024 | 25 | iovdd | -0.7554 | -0.1525 | 0.1525 | 0.06896 | 5.4e-20 |
| sg13g2_IOPadIn.01pad | 0.12 | 0.024 | 25 | iovss | -0.769 | -0.1674 | 0.1674 | 0.07709 | 2.18e-20 |
| sg13g2_IOPadIn.01pad | 0.12 | 0.024 | 25 | p2c | -0.4998 | -0.02878 | 0.03125 | 0.01135 | -1.57e-09 |
| sg13g2_IOPadIn.01pad | 0.12 | 0.024 | 25 | pad | 1.896 | 0.3677 | 0.3677 | 0.4058 | -1.9e-17 |
| sg13g2_IOPadIn.01pad | 0.12 | 0.024 | 25 | vdd | 0.4538 | 0.02558 | 0.04003 | 0.01249 | 1.98e-09 |
| sg13g2_IOPadIn.01pad | 0.12 | 0.024 | 25 | vss | -0.4663 | -0.04311 | 0.04311 | 0.01248 | -4.02e-10 |
| sg13g2_IOPadIn.01pad | 0.12 | 0.096 | 25 | iovdd | -0.7554 | -0.1526 | 0.1526 | 0.06898 | 5.78e-20 |
| sg13g2_IOPadIn.01pad | 0.12 | 0.096 | 25 | iovss | -0.769 | -0.1674 | 0.1674 | 0.07707 | 2.33e-20 |
| sg13g2_IOPadIn.01pad | 0.12 | 0.096 | 25 | p2c | -0.7686 | -0.1152 | 0.1206 | 0.06769 | -6.74e-09 |
| sg13g2_IOPadIn.01pad | 0.12 | 0.096 | 25 | pad | 1.897 | 0.3677 | 0.3677 | 0.4059 | -2.04e-17 |
| sg13g2_IOPadIn.01pad | 0.12 | 0.096 | 25 | vdd | 0.783 | 0.1131 | 0.1273 | 0.06839 | 7.17e-09 |
| sg13g2_IOPadIn.01pad | 0.12 | 0.096 | 25 | vss | -0.472 | -0.04418 | 0.04418 | 0.01189 | -4.31e-10 |
| sg13g2_IOPadIn.01pad | 0.12 | 0.24 | 25 | iovdd | -0.7554 | -0.1524 | 0.1524 | 0.0689 | 4.79e-16 |
| sg13g2_IOPadIn.01pad | 0.12 | 0.24 | 25 | iovss | -0.769 | -0.1675 | 0.1675 | 0.07715 | 1.93e-16 |
| sg13g2_IOPadIn.01pad | 0.12 | 0.24 | 25 | p2c | -0.8781 | -0.288 | 0.2948 | 0.1873 | -0.00014 |
| sg13g2_IOPadIn.01pad | 0.12 | 0.24 | 25 | pad | 1.898 | 0.3677 | 0.3677 | 0.406 | -1.69e-13 |
| sg13g2_IOPadIn.01pad | 0.12 | 0.24 | 25 | vdd | 0.8863 | 0.2863 | 0.3005 | 0.1879 | 0.000143 |
| sg13g2_IOPadIn.01pad | 0.12 | 0.24 | 25 | vss | -0.4763 | -0.04456 | 0.04456 | 0.01189 | -3.57e-06 |
| sg13g2_IOPadIn.01pad | 0.756 | 0.024 | 25 | iovdd | -0.1815 | -0.1525 | 0.1525 | 0.02089 | 4.68e-20 |
| sg13g2_IOPadIn.01pad | 0.756 | 0.024 | 25 | iovss | -0.1873 | -0.1674 | 0.1674 | 0.0264 | 1.89e-20 |
| sg13g2_IOPadIn.01pad | 0.756 | 0.024 | 25 | p2c | -0.4032 | -0.0288 | 0.02965 | 0.008606 | -1.36e-09 |
| sg13g2_IOPadIn.01pad | 0.756 | 0.024 | 25 | pad | 0.4008 | 0.3678 | 0.3678 | 0.125 | -1.65e-17 |
| sg13g2_IOPadIn.01pad | 0.756 | 0.024 | 25 | vdd | 0.5029 | 0.02418 | 0.05856 | 0.01535 | 1.71e-09 |
| sg13g2_IOPadIn.01pad | 0.756 | 0.024 | 25 | vss | -0.172 | -0.04168 | 0.04168 | 0.003476 | -3.48e-10 |
| sg13g2_IOPadIn.01pad | 0.756 | 0.096 | 25 | iovdd | -0.1815 | -0.1526 | 0.1526 | 0.02089 | 4.72e-20 |
| sg13g2_IOPadIn.01pad | 0.756 | 0.096 | 25 | iovss | -0.1873 | -0.1674 | 0.1674 | 0.0264 | 1.91e-20 |
| sg13g2_IOPadIn.01pad | 0.756 | 0.096 | 25 | p2c | -0.7078 | -0.1152 | 0.1176 | 0.06051 | -5.51e-09 |
| sg13g2_IOPadIn.01pad | 0.756 | 0.096 | 25 | pad | 0.4008 | 0.3678 | 0.3678 | 0.125 | -1.67e-17 |
| sg13g2_IOPadIn.01pad | 0.756 | 0.096 | 25 | vdd | 0.74 | 0.1112 | 0.1364 | 0.06816 | 5.86e-09 |
| sg13g2_IOPadIn.01pad | 0.756 | 0.096 | 25 | vss | -0.1567 | -0.04232 | 0.04232 | 0.003058 | -3.52e-10 |
| sg13g2_IOPadIn.01pad | 0.756 | 0.24 | 25 | iovdd | -0.1814 | -0.1525 | 0.1525 | 0.02086 | 3.17e-18 |
| sg13g2_IOPadIn.01pad | 0.756 | 0.24 | 25 | iovss | -0.1873 | -0.1675 | 0.1675 | 0.02643 | 1.28e-18 |
| sg13g2_IOPadIn.01pad | 0.756 | 0.24 | 25 | p2c | -0.8332 | -0.288 | 0.2917 | 0.1771 | -9.25e-07 |
| sg13g2_IOPadIn.01pad | 0.756 | 0.24 | 25 | pad | 0.4009 | 0.3677 | 0.3677 | 0.125 | -1.12e-15 |
| sg13g2_IOPadIn.01pad | 0.756 | 0.24 | 25 | vdd | 0.8385 | 0.2847 | 0.2965 | 0.1782 | 9.49e-07 |
| sg13g2_IOPadIn.01pad | 0.756 | 0.24 | 25 | vss | -0.1534 | -0.04293 | 0.04293 | 0.002945 | -2.36e-08 |
| sg13g2_IOPadIn.01pad | 3.5 | 0.024 | 25 | iovdd | -0.04538 | -0.1526 | 0.1526 | 0.005191 | 4.55e-20 |
| sg13g2_IOPadIn.01pad | 3.5 | 0.024 | 25 | iovss | -0.04664 | -0.1675 | 0.1675 | 0.006355 | 1.84e-20 |
| sg13g2_IOPadIn.01pad | 3.5 | 0.024 | 25 | p2c | -0.2381 | -0.0288 | 0.02905 | 0.004953 | -1.33e-09 |
| sg13g2_IOPadIn.01pad | 3.5 | 0.024 | 25 | pad | 0.09056 | 0.3679 | 0.3679 | 0.03002 | -1.61e-17 |
| sg13g2_IOPadIn.01pad | 3.5 | 0.024 | 25 | vdd | 0.3048 | 0.02424 | 0.06447 | 0.00931 | 1.67e-09 |
| sg13g2_IOPadIn.01pad | 3.5 | 0.024 | 25 | vss | -0.07916 | -0.04174 | 0.04174 | 0.001362 | -3.39e-10 |
| sg13g2_IOPadIn.01pad | 3.5 | 0.096 | 25 | iovdd | -0.04538 | -0.1526 | 0.1526 | 0.005191 | 4.57e-20 |
| sg13g2_IOPadIn.01pad | 3.5 | 0.096 | 25 | iovss | -0.04664 | -0.1675 | 0.1675 | 0.006355 | 1.84e-20 |
| sg13g2_IOPadIn.01pad | 3.5 | 0.096 | 25 | p2c | -0.5745 | -0.1152 | 0.1161 | 0.04734 | -5.32e-09 |
| sg13g2_IOPadIn.01pad | 3.5 | 0.096 | 25 | pad | 0.09056 | 0.3679 | 0.3679 | 0.03002 | -1.61e-17 |
| sg13g2_IOPadIn.01pad | 3.5 | 0.096 | 25 | vdd | 0.6153 | 0.1102 | 0.1491 | 0.05629 | 5.66e-09 |
| sg13g2_IOPadIn.01pad | 3.5 | 0.096 | 25 | vss | -0.0637 | -0.04125 | 0.04125 | 0.001093 | -3.4e-10 |
| sg13g2_IOPadIn.01pad | 3.5 | 0.24 | 25 | iovdd | -0.04538 | -0.1526 | 0.1526 | 0.005191 | 4.89e-20 |
| sg13g2_IOPadIn.01pad | 3.5 | 0.24 | 25 | iovss | -0.04664 | -0.1674 | 0.1674 | 0.006354 | 1.97e-20 |
| sg13g2_IOPadIn.01pad | 3.5 | 0.24 | 25 | p2c | -0.7702 | -0.288 | 0.2897 | 0.16 | -1.42e-08 |
| sg13g2_IOPadIn.01pad | 3.5 | 0.24 | 25 | pad | 0.09056 | 0.3679 | 0.3679 | 0.03002 | -1.72e-17 |
| sg13g2_IOPadIn.01pad | 3.5 | 0.24 | 25 | vdd | 0.7886 | 0.2831 | 0.3184 | 0.1704 | 1.46e-08 |
| sg13g2_IOPadIn.01pad | 3.5 | 0.24 | 25 | vss | -0.05815 | -0.04141 | 0.04141 | 0.0009256 | -3.64e-10 |
| sg13g2_IOPadIn.10pad | 0.12 | 0.024 | 25 | iovdd | 0.847 | 0.1527 | 0.1527 | 0.08389 | -2.56e-19 |
| sg13g2_IOPadIn.10pad | 0.12 | 0.024 | 25 | iovss | 0.689 | 0.1673 | 0.1673 | 0.06419 | -2.84e-19 |
| sg13g2_IOPadIn.10pad | 0.12 | 0.024 | 25 | p2c | 0.2244 | 0.0288 | 0.02989 | 0.004912 | 1.63e-09 |
| sg13g2_IOPadIn.10pad | 0.12 | 0.024 | 25 | pad | -1.784 | -0.3678 | 0.3678 | 0.3911 | 3.68e-16 |
| sg13g2_IOPadIn.10pad | 0.12 | 0.024 | 25 | vdd | 0.1907 | 0.0432 | 0.0432 | 0.004303 | 3.94e-10 |
| sg13g2_IOPadIn.10pad | 0.12 | 0.024 | 25 | vss | -0.2836 | -0.02568 | 0.06448 | 0.01147 | -2.02e-09 |
| sg13g2_IOPadIn.10pad | 0.12 | 0.096 | 25 | iovdd | 0.847 | 0.1527 | 0.1527 | 0.08389 | -3.23e-19 |
| sg13g2_IOPadIn.10pad | 0.12 | 0.096 | 25 | iovss | 0.689 | 0.1673 | 0.1673 | 0.06419 | -3.58e-19 |
| sg13g2_IOPadIn.10pad | 0.12 | 0.096 | 25 | p2c | 0.5807 | 0.1152 | 0.1184 | 0.05047 | 8.21e-09 |
| sg13g2_IOPadIn.10pad | 0.12 | 0.096 | 25 | pad | -1.784 | -0.3678 | 0.3678 | 0.3911 | 4.65e-16 |
| sg13g2_IOPadIn.10pad | 0.12 | 0.096 | 25 | vdd | 0.1901 | 0.04294 | 0.04294 | 0.004053 | 4.97e-10 |
| sg13g2_IOPadIn.10pad | 0.12 | 0.096 | 25 | vss | -0.62 | -0.1118 | 0.1506 | 0.06207 | -8.7e-09 |
| sg13g2_IOPadIn.10pad | 0.12 | 0.24 | 25 | iovdd | 0.847 | 0.1527 | 0.1527 | 0.08389 | -1.82e-13 |
| sg13g2_IOPadIn.10pad | 0.12 | 0.24 | 25 | iovss | 0.689 | 0.1652 | 0.1652 | 0.06419 | -2.02e-13 |
| sg13g2_IOPadIn.10pad | 0.12 | 0.24 | 25 | p2c | 0.8512 | 0.288 | 0.2933 | 0.1886 | 0.0116 |
| sg13g2_IOPadIn.10pad | 0.12 | 0.24 | 25 | pad | -1.783 | -0.3655 | 0.3655 | 0.3911 | 2.62e-10 |
| sg13g2_IOPadIn.10pad | 0.12 | 0.24 | 25 | vdd | 0.1886 | 0.0431 | 0.0431 | 0.003879 | 0.000281 |
| sg13g2_IOPadIn.10pad | 0.12 | 0.24 | 25 | vss | -0.8739 | -0.285 | 0.3238 | 0.2043 | -0.0119 |
| sg13g2_IOPadIn.10pad | 0.756 | 0.024 | 25 | iovdd | 0.18 | 0.1527 | 0.1527 | 0.02311 | -1.95e-19 |
| sg13g2_IOPadIn.10pad | 0.756 | 0.024 | 25 | iovss | 0.1876 | 0.1674 | 0.1674 | 0.02336 | -2.16e-19 |
| sg13g2_IOPadIn.10pad | 0.756 | 0.024 | 25 | p2c | 0.2248 | 0.0288 | 0.02948 | 0.004923 | 1.24e-09 |
| sg13g2_IOPadIn.10pad | 0.756 | 0.024 | 25 | pad | -0.374 | -0.3679 | 0.3679 | 0.1194 | 2.8e-16 |
| sg13g2_IOPadIn.10pad | 0.756 | 0.024 | 25 | vdd | 0.06382 | 0.04156 | 0.04156 | 0.001459 | 3e-10 |
| sg13g2_IOPadIn.10pad | 0.756 | 0.024 | 25 | vss | -0.2843 | -0.02404 | 0.06471 | 0.009318 | -1.54e-09 |
| sg13g2_IOPadIn.10pad | 0.756 | 0.096 | 25 | iovdd | 0.18 | 0.1527 | 0.1527 | 0.02311 | -2e-19 |
| sg13g2_IOPadIn.10pad | 0.756 | 0.096 | 25 | iovss | 0.1876 | 0.1674 | 0.1674 | 0.02336 | -2.22e-19 |
| sg13g2_IOPadIn.10pad | 0.756 | 0.096 | 25 | p2c | 0.5812 | 0.1152 | 0.1174 | 0.05052 | 5.09e-09 |
| sg13g2_IOPadIn.10pad | 0.756 | 0.096 | 25 | pad | -0.374 | -0.3679 | 0.3679 | 0.1194 | 2.88e-16 |
| sg13g2_IOPadIn.10pad | 0.756 | 0.096 | 25 | vdd | 0.05027 | 0.04129 | 0.04129 | 0.001295 | 3.08e-10 |
| sg13g2_IOPadIn.10pad | 0.756 | 0.096 | 25 | vss | -0.6206 | -0.1102 | 0.1508 | 0.05998 | -5.39e-09 |
| sg13g2_IOPadIn.10pad | 0.756 | 0.24 | 25 | iovdd | 0.18 | 0.1527 | 0.1527 | 0.02311 | -1.91e-13 |
| sg13g2_IOPadIn.10pad | 0.756 | 0.24 | 25 | iovss | 0.1876 | 0.1661 | 0.1661 | 0.02336 | -2.12e-13 |
| sg13g2_IOPadIn.10pad | 0.756 | 0.24 | 25 | p2c | 0.8516 | 0.288 | 0.2917 | 0.1887 | 0.0121 |
| sg13g2_IOPadIn.10pad | 0.756 | 0.24 | 25 | pad | -0.374 | -0.3665 | 0.3665 | 0.1195 | 2.75e-10 |
| sg13g2_IOPadIn.10pad | 0.756 | 0.24 | 25 | vdd | 0.05404 | 0.04137 | 0.04137 | 0.001202 | 0.000294 |
| sg13g2_IOPadIn.10pad | 0.756 | 0.24 | 25 | vss | -0.8742 | -0.2832 | 0.3239 | 0.2022 | -0.0124 |
| sg13g2_IOPadIn.10pad | 3.5 | 0.024 | 25 | iovdd | 0.04427 | 0.1528 | 0.1528 | 0.005352 | -1.83e-19 |
| sg13g2_IOPadIn.10pad | 3.5 | 0.024 | 25 | iovss | 0.04774 | 0.1673 | 0.1673 | 0.006108 | -2.03e-19 |
| sg13g2_IOPadIn.10pad | 3.5 | 0.024 | 25 | p2c | 0.2193 | 0.0288 | 0.02912 | 0.004623 | 1.17e-09 |
| sg13g2_IOPadIn.10pad | 3.5 | 0.024 | 25 | pad | -0.08971 | -0.3679 | 0.3679 | 0.02954 | 2.64e-16 |
| sg13g2_IOPadIn.10pad | 3.5 | 0.024 | 25 | vdd | 0.06736 | 0.04175 | 0.04175 | 0.001086 | 2.82e-10 |
| sg13g2_IOPadIn.10pad | 3.5 | 0.024 | 25 | vss | -0.2782 | -0.02422 | 0.0645 | 0.008502 | -1.45e-09 |
| sg13g2_IOPadIn.10pad | 3.5 | 0.096 | 25 | iovdd | 0.04427 | 0.1528 | 0.1528 | 0.005352 | -1.82e-19 |
| sg13g2_IOPadIn.10pad | 3.5 | 0.096 | 25 | iovss | 0.04773 | 0.1673 | 0.1673 | 0.006107 | -2.02e-19 |
| sg13g2_IOPadIn.10pad | 3.5 | 0.096 | 25 | p2c | 0.5754 | 0.1152 | 0.1163 | 0.04903 | 4.64e-09 |
| sg13g2_IOPadIn.10pad | 3.5 | 0.096 | 25 | pad | -0.09181 | -0.3679 | 0.3679 | 0.02956 | 2.63e-16 |
| sg13g2_IOPadIn.10pad | 3.5 | 0.096 | 25 | vdd | 0.05097 | 0.04078 | 0.04078 | 0.000849 | 2.81e-10 |
| sg13g2_IOPadIn.10pad | 3.5 | 0.096 | 25 | vss | -0.6148 | -0.1097 | 0.1499 | 0.0579 | -4.92e-09 |
| sg13g2_IOPadIn.10pad | 3.5 | 0.24 | 25 | iovdd | 0.04427 | 0.1527 | 0.1527 | 0.005352 | -1.68e-13 |
| sg13g2_IOPadIn.10pad | 3.5 | 0.24 | 25 | iovss | 0.04773 | 0.1662 | 0.1662 | 0.006107 | -1.86e-13 |
| sg13g2_IOPadIn.10pad | 3.5 | 0.24 | 25 | p2c | 0.8485 | 0.288 | 0.2901 | 0.1859 | 0.0107 |
| sg13g2_IOPadIn.10pad | 3.5 | 0.24 | 25 | pad | -0.09264 | -0.3666 | 0.3666 | 0.02958 | 2.42e-10 |
| sg13g2_IOPadIn.10pad | 3.5 | 0.24 | 25 | vdd | 0.04533 | 0.04049 | 0.04049 | 0.0007076 | 0.000259 |
| sg13g2_IOPadIn.10pad | 3.5 | 0.24 | 25 | vss | -0.8711 | -0.2824 | 0.3226 | 0.1989 | -0.0109 |
| sg13g2_IOPadOut30mA.01c2p | 0.02 | 2 | 25 | c2p | 2.051 | 0.04791 | 0.0483 | 0.05957 | 1.62e-21 |
| sg13g2_IOPadOut30mA.01c2p | 0.02 | 2 | 25 | iovdd | 12.2 | 9.042 | 9.043 | 69.9 | 0.000112 |
| sg13g2_IOPadOut30mA.01c2p | 0.02 | 2 | 25 | iovss | 0.8432 | 0.1683 | 0.5679 | 0.2609 | -2.64e-06 |
| sg13g2_IOPadOut30mA.01c2p | 0.02 | 2 | 25 | pad | -10.93 | -6.6 | 6.666 | 50.95 | -9.5e-05 |
| sg13g2_IOPadOut30mA.01c2p | 0.02 | 2 | 25 | vdd | -0.7061 | -0.008793 | 0.0139 | 0.007191 | 4.48e-22 |
| sg13g2_IOPadOut30mA.01c2p | 0.02 | 2 | 25 | vss | -2.32 | -2.649 | 2.649 | 2.986 | -1.44e-05 |
| sg13g2_IOPadOut30mA.01c2p | 0.02 | 6 | 25 | c2p | 2.051 | 0.04791 | 0.0483 | 0.05957 | 2.67e-21 |
| sg13g2_IOPadOut30mA.01c2p | 0.02 | 6 | 25 | iovdd | 19.16 | 22.22 | 22.22 | 293.4 | 0.000498 |
| sg13g2_IOPadOut30mA.01c2p | 0.02 | 6 | 25 | iovss | 0.7316 | 0.19 | 0.591 | 0.2222 | -4.35e-06 |
| sg13g2_IOPadOut30mA.01c2p | 0.02 | 6 | 25 | pad | -18.33 | -19.8 | 19.95 | 258.3 | -0.00047 |
| sg13g2_IOPadOut30mA.01c2p | 0.02 | 6 | 25 | vdd | -0.7061 | -0.008793 | 0.0139 | 0.007191 | 7.38e-22 |
| sg13g2_IOPadOut30mA.01c2p | 0.02 | 6 | 25 | vss | -2.32 | -2.649 | 2.649 | 2.842 | -2.38e-05 |
| sg13g2_IOPadOut30mA.01c2p | 0.02 | 30 | 25 | c2p | 2.051 | 0.04791 | 0.0483 | 0.05957 | 5.58e-18 |
| sg13g2_IOPadOut30mA.01c2p | 0.02 | 30 | 25 | iovdd | 27.2 | 101.4 | 101.4 | 2018 | 4.97 |
| sg13g2_IOPadOut30mA.01c2p | 0.02 | 30 | 25 | iovss | 0.5381 | 0.1449 | 0.5735 | 0.1521 | -0.00909 |
| sg13g2_IOPadOut30mA.01c2p | 0.02 | 30 | 25 | pad | -27 | -99 | 99.27 | 1966 | -4.91 |
| sg13g2_IOPadOut30mA.01c2p | 0.02 | 30 | 25 | vdd | -0.7061 | -0.008792 | 0.0139 | 0.007191 | 1.54e-18 |
| sg13g2_IOPadOut30mA.01c2p | 0.02 | 30 | 25 | vss | -2.32 | -2.625 | 2.625 | 2.622 | -0.0497 |
| sg13g2_IOPadOut30mA.01c2p | 0.2121 | 2 | 25 | c2p | 0.3917 | 0.04843 | 0.04843 | 0.008937 | 1.26e-21 |
| sg13g2_IOPadOut30mA.01c2p | 0.2121 | 2 | 25 | iovdd | 12.2 | 9.044 | 9.045 | 69.9 | 8.72e-05 |
| sg13g2_IOPadOut30mA.01c2p | 0.2121 | 2 | 25 | iovss | 0.8432 | 0.1684 | 0.5678 | 0.261 | -2.05e-06 |
| sg13g2_IOPadOut30mA.01c2p | 0.2121 | 2 | 25 | pad | -10.93 | -6.6 | 6.666 | 50.95 | -7.39e-05 |
| sg13g2_IOPadOut30mA.01c2p | 0.2121 | 2 | 25 | vdd | -0.08343 | -0.008167 | 0.01305 | 0.0008197 | 3.48e-22 |
| sg13g2_IOPadOut30mA.01c2p | 0.2121 | 2 | 25 | vss | -1.798 | -2.652 | 2.652 | 2.945 | -1.12e-05 |
| sg13g2_IOPadOut30mA.01c2p | 0.2121 | 6 | 25 | c2p | 0.3917 | 0.04843 | 0.04843 | 0.008937 | 2.07e-21 |
| sg13g2_IOPadOut30mA.01c2p | 0.2121 | 6 | 25 | iovdd | 19.16 | 22.22 | 22.22 | 293.4 | 0.000386 |
| sg13g2_IOPadOut30mA.01c2p | 0.2121 | 6 | 25 | iovss | 0.7316 | 0.19 | 0.5909 | 0.2222 | -3.37e-06 |
| sg13g2_IOPadOut30mA.01c2p | 0.2121 | 6 | 25 | pad | -18.33 | -19.8 | 19.95 | 258.3 | -0.000364 |
| sg13g2_IOPadOut30mA.01c2p | 0.2121 | 6 | 25 | vdd | -0.08343 | -0.008167 | 0.01305 | 0.0008197 | 5.72e-22 |
| sg13g2_IOPadOut30mA.01c2p | 0.2121 | 6 | 25 | vss | -1.797 | -2.652 | 2.652 | 2.801 | -1.84e-05 |
| sg13g2_IOPadOut30mA.01c2p | 0.2121 | 30 | 25 | c2p | 0.3917 | 0.04843 | 0.04843 | 0.008937 | 5.59e-18 |
| sg13g2_IOPadOut30mA.01c2p | 0.2121 | 30 | 25 | iovdd | 27.2 | 101.4 | 101.4 | 2018 | 4.98 |
| sg13g2_IOPadOut30mA.01c2p | 0.2121 | 30 | 25 | iovss | 0.5381 | 0.145 | 0.5733 | 0.1521 | -0.0091 |
| sg13g2_IOPadOut30mA.01c2p | 0.2121 | 30 | 25 | pad | -27 | -99 | 99.27 | 1966 | -4.92 |
| sg13g2_IOPadOut30mA.01c2p | 0.2121 | 30 | 25 | vdd | -0.08343 | -0.008166 | 0.01305 | 0.0008197 | 1.54e-18 |
| sg13g2_IOPadOut30mA.01c2p | 0.2121 | 30 | 25 | vss | -1.797 | -2.628 | 2.628 | 2.581 | -0.0498 |
| sg13g2_IOPadOut30mA.01c2p | 2.5 | 2 | 25 | c2p | 0.05617 | 0.04844 | 0.04844 | 0.0009953 | 1.26e-21 |
| sg13g2_IOPadOut30mA.01c2p | 2.5 | 2 | 25 | iovdd | 12.2 | 9.104 | 9.105 | 69.9 | 8.69e-05 |
| sg13g2_IOPadOut30mA.01c2p | 2.5 | 2 | 25 | iovss | 0.8431 | 0.1685 | 0.5671 | 0.2609 | -2.05e-06 |
| sg13g2_IOPadOut30mA.01c2p | 2.5 | 2 | 25 | pad | -10.93 | -6.6 | 6.665 | 50.95 | -7.37e-05 |
| sg13g2_IOPadOut30mA.01c2p | 2.5 | 2 | 25 | vdd | 0.0972 | 0.04679 | 0.06318 | 0.003975 | 3.47e-22 |
| sg13g2_IOPadOut30mA.01c2p | 2.5 | 2 | 25 | vss | -1.798 | -2.768 | 2.768 | 2.949 | -1.12e-05 |
| sg13g2_IOPadOut30mA.01c2p | 2.5 | 6 | 25 | c2p | 0.05617 | 0.04844 | 0.04844 | 0.0009953 | 2.06e-21 |
| sg13g2_IOPadOut30mA.01c2p | 2.5 | 6 | 25 | iovdd | 19.16 | 22.28 | 22.28 | 293.4 | 0.000385 |
| sg13g2_IOPadOut30mA.01c2p | 2.5 | 6 | 25 | iovss | 0.7315 | 0.19 | 0.5906 | 0.2222 | -3.36e-06 |
| sg13g2_IOPadOut30mA.01c2p | 2.5 | 6 | 25 | pad | -18.33 | -19.8 | 19.95 | 258.3 | -0.000363 |
| sg13g2_IOPadOut30mA.01c2p | 2.5 | 6 | 25 | vdd | 0.0972 | 0.04679 | 0.06318 | 0.003975 | 5.71e-22 |
| sg13g2_IOPadOut30mA.01c2p | 2.5 | 6 | 25 | vss | -1.797 | -2.768 | 2.768 | 2.804 | -1.84e-05 |
| sg13g2_IOPadOut30mA.01c2p | 2.5 | 30 | 25 | c2p | 0.05617 | 0.04844 | 0.04844 | 0.0009953 | 5.61e-18 |
| sg13g2_IOPadOut30mA.01c2p | 2.5 | 30 | 25 | iovdd | 27.2 | 101.5 | 101.5 | 2018 | 4.99 |
| sg13g2_IOPadOut30mA.01c2p | 2.5 | 30 | 25 | iovss | 0.5381 | 0.145 | 0.5729 | 0.1521 | -0.00913 |
| sg13g2_IOPadOut30mA.01c2p | 2.5 | 30 | 25 | pad | -27 | -99 | 99.27 | 1966 | -4.93 |
| sg13g2_IOPadOut30mA.01c2p | 2.5 | 30 | 25 | vdd | 0.0972 | 0.04679 | 0.06318 | 0.003975 | 1.55e-18 |
| sg13g2_IOPadOut30mA.01c2p | 2.5 | 30 | 25 | vss | -1.797 | -2.743 | 2.743 | 2.59 | -0.0499 |
| sg13g2_IOPadOut30mA.10c2p | 0.02 | 2 | 25 | c2p | -1.894 | -0.04795 | 0.04829 | 0.05509 | -4.89e-21 |
| sg13g2_IOPadOut30mA.10c2p | 0.02 | 2 | 25 | iovdd | 16.62 | 16.75 | 16.75 | 196.3 | 4.8e-05 |
| sg13g2_IOPadOut30mA.10c2p | 0.02 | 2 | 25 | iovss | -23.19 | -23.19 | 23.2 | 388.4 | -0.000492 |
| sg13g2_IOPadOut30mA.10c2p | 0.02 | 2 | 25 | pad | 7.817 | 6.6 | 6.643 | 33.79 | 0.000444 |
| sg13g2_IOPadOut30mA.10c2p | 0.02 | 2 | 25 | vdd | 1.964 | 0.04005 | 0.0401 | 0.03929 | -4.03e-14 |
| sg13g2_IOPadOut30mA.10c2p | 0.02 | 2 | 25 | vss | 0.958 | -0.1507 | 0.1801 | 0.04644 | 2.83e-12 |
| sg13g2_IOPadOut30mA.10c2p | 0.02 | 6 | 25 | c2p | -1.894 | -0.04795 | 0.04829 | 0.05509 | -1.91e-20 |
| sg13g2_IOPadOut30mA.10c2p | 0.02 | 6 | 25 | iovdd | 13.27 | 13.79 | 13.79 | 127.3 | 0.000188 |
| sg13g2_IOPadOut30mA.10c2p | 0.02 | 6 | 25 | iovss | -25.65 | -33.43 | 33.43 | 664.1 | -0.00539 |
| sg13g2_IOPadOut30mA.10c2p | 0.02 | 6 | 25 | pad | 16.01 | 19.8 | 19.88 | 227.2 | 0.00521 |
| sg13g2_IOPadOut30mA.10c2p | 0.02 | 6 | 25 | vdd | 1.964 | 0.04005 | 0.0401 | 0.03929 | -1.58e-13 |
| sg13g2_IOPadOut30mA.10c2p | 0.02 | 6 | 25 | vss | 0.958 | -0.1505 | 0.1799 | 0.0464 | 1.11e-11 |
| sg13g2_IOPadOut30mA.10c2p | 0.02 | 30 | 25 | c2p | -1.894 | -0.04796 | 0.04829 | 0.05509 | -3.61e-18 |
| sg13g2_IOPadOut30mA.10c2p | 0.02 | 30 | 25 | iovdd | 6.727 | 7.959 | 7.96 | 35.62 | 0.0355 |
| sg13g2_IOPadOut30mA.10c2p | 0.02 | 30 | 25 | iovss | -28.59 | -106.8 | 106.8 | 2395 | -4.96 |
| sg13g2_IOPadOut30mA.10c2p | 0.02 | 30 | 25 | pad | 27.5 | 99 | 99.12 | 2051 | 4.92 |
| sg13g2_IOPadOut30mA.10c2p | 0.02 | 30 | 25 | vdd | 1.964 | 0.04005 | 0.04008 | 0.03929 | -2.98e-11 |
| sg13g2_IOPadOut30mA.10c2p | 0.02 | 30 | 25 | vss | 0.958 | -0.1506 | 0.18 | 0.04637 | 2.09e-09 |
| sg13g2_IOPadOut30mA.10c2p | 0.2121 | 2 | 25 | c2p | -0.2937 | -0.04844 | 0.04854 | 0.008019 | -1.47e-21 |
| sg13g2_IOPadOut30mA.10c2p | 0.2121 | 2 | 25 | iovdd | 16.63 | 16.76 | 16.76 | 196.6 | 1.44e-05 |
| sg13g2_IOPadOut30mA.10c2p | 0.2121 | 2 | 25 | iovss | -23.19 | -23.21 | 23.21 | 388.7 | -0.000147 |
| sg13g2_IOPadOut30mA.10c2p | 0.2121 | 2 | 25 | pad | 7.812 | 6.6 | 6.643 | 33.77 | 0.000133 |
| sg13g2_IOPadOut30mA.10c2p | 0.2121 | 2 | 25 | vdd | 0.4473 | 0.04285 | 0.04288 | 0.01017 | -1.21e-14 |
| sg13g2_IOPadOut30mA.10c2p | 0.2121 | 2 | 25 | vss | -0.2977 | -0.1494 | 0.1717 | 0.03227 | 8.49e-13 |
| sg13g2_IOPadOut30mA.10c2p | 0.2121 | 6 | 25 | c2p | -0.2937 | -0.04844 | 0.04854 | 0.00802 | -1.91e-20 |
| sg13g2_IOPadOut30mA.10c2p | 0.2121 | 6 | 25 | iovdd | 13.28 | 13.8 | 13.8 | 127.5 | 0.000188 |
| sg13g2_IOPadOut30mA.10c2p | 0.2121 | 6 | 25 | iovss | -25.65 | -33.44 | 33.45 | 664.5 | -0.0054 |
| sg13g2_IOPadOut30mA.10c2p | 0.2121 | 6 | 25 | pad | 16.01 | 19.8 | 19.88 | 227.2 | 0.00521 |
| sg13g2_IOPadOut30mA.10c2p | 0.2121 | 6 | 25 | vdd | 0.4473 | 0.04284 | 0.04288 | 0.01017 | -1.58e-13 |
| sg13g2_IOPadOut30mA.10c2p | 0.2121 | 6 | 25 | vss | -0.2974 | -0.149 | 0.1713 | 0.03223 | 1.11e-11 |
| sg13g2_IOPadOut30mA.10c2p | 0.2121 | 30 | 25 | c2p | -0.2937 | -0.04845 | 0.04854 | 0.00802 | -3.61e-18 |
| sg13g2_IOPadOut30mA.10c2p | 0.2121 | 30 | 25 | iovdd | 6.731 | 7.962 | 7.963 | 35.68 | 0.0355 |
| sg13g2_IOPadOut30mA.10c2p | 0.2121 | 30 | 25 | iovss | -28.59 | -106.8 | 106.8 | 2395 | -4.96 |
| sg13g2_IOPadOut30mA.10c2p | 0.2121 | 30 | 25 | pad | 27.5 | 99 | 99.12 | 2051 | 4.92 |
| sg13g2_IOPadOut30mA.10c2p | 0.2121 | 30 | 25 | vdd | 0.4473 | 0.04285 | 0.04286 | 0.01017 | -2.98e-11 |
| sg13g2_IOPadOut30mA.10c2p | 0.2121 | 30 | 25 | vss | -0.297 | -0.1491 | 0.1714 | 0.0322 | 2.09e-09 |
| sg13g2_IOPadOut30mA.10c2p | 2.5 | 2 | 25 | c2p | -0.04493 | -0.04844 | 0.04844 | 0.0009763 | -1.44e-21 |
| sg13g2_IOPadOut30mA.10c2p | 2.5 | 2 | 25 | iovdd | 16.65 | 16.79 | 16.79 | 197.3 | 1.42e-05 |
| sg13g2_IOPadOut30mA.10c2p | 2.5 | 2 | 25 | iovss | -23.2 | -23.24 | 23.24 | 389.5 | -0.000145 |
| sg13g2_IOPadOut30mA.10c2p | 2.5 | 2 | 25 | pad | 7.802 | 6.6 | 6.643 | 33.73 | 0.000131 |
| sg13g2_IOPadOut30mA.10c2p | 2.5 | 2 | 25 | vdd | 0.1603 | 0.09936 | 0.0994 | 0.009402 | -1.19e-14 |
| sg13g2_IOPadOut30mA.10c2p | 2.5 | 2 | 25 | vss | -0.2889 | -0.1981 | 0.2147 | 0.03664 | 8.36e-13 |
| sg13g2_IOPadOut30mA.10c2p | 2.5 | 6 | 25 | c2p | -0.04493 | -0.04844 | 0.04844 | 0.0009763 | -1.91e-20 |
| sg13g2_IOPadOut30mA.10c2p | 2.5 | 6 | 25 | iovdd | 13.3 | 13.82 | 13.82 | 128 | 0.000187 |
| sg13g2_IOPadOut30mA.10c2p | 2.5 | 6 | 25 | iovss | -25.65 | -33.47 | 33.47 | 665.2 | -0.00539 |
| sg13g2_IOPadOut30mA.10c2p | 2.5 | 6 | 25 | pad | 16 | 19.8 | 19.88 | 227 | 0.0052 |
| sg13g2_IOPadOut30mA.10c2p | 2.5 | 6 | 25 | vdd | 0.1603 | 0.09936 | 0.0994 | 0.009402 | -1.58e-13 |
| sg13g2_IOPadOut30mA.10c2p | 2.5 | 6 | 25 | vss | -0.2886 | -0.1977 | 0.2144 | 0.03661 | 1.11e-11 |
| sg13g2_IOPadOut30mA.10c2p | 2.5 | 30 | 25 | c2p | -0.04493 | -0.04844 | 0.04844 | 0.0009763 | -3.61e-18 |
| sg13g2_IOPadOut30mA.10c2p | 2.5 | 30 | 25 | iovdd | 6.742 | 7.972 | 7.973 | 35.83 | 0.0354 |
| sg13g2_IOPadOut30mA.10c2p | 2.5 | 30 | 25 | iovss | -28.59 | -106.8 | 106.8 | 2396 | -4.95 |
| sg13g2_IOPadOut30mA.10c2p | 2.5 | 30 | 25 | pad | 27.5 | 99 | 99.12 | 2051 | 4.91 |
| sg13g2_IOPadOut30mA.10c2p | 2.5 | 30 | 25 | vdd | 0.1603 | 0.09936 | 0.09938 | 0.009402 | -2.98e-11 |
| sg13g2_IOPadOut30mA.10c2p | 2.5 | 30 | 25 | vss | -0.2882 | -0.1978 | 0.2145 | 0.03658 | 2.09e-09 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02 | 1 | 25 | c2p | 1.591 | 0.03964 | 0.03964 | 0.04269 | 8.92e-22 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02 | 1 | 25 | c2p_en | 0.4591 | 0.009087 | 0.01053 | 0.002016 | 2.29e-21 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02 | 1 | 25 | iovdd | 7.827 | 4.183 | 4.184 | 20.42 | 0.000103 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02 | 1 | 25 | iovss | 0.6685 | 0.0648 | 0.4231 | 0.1595 | -4.77e-06 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02 | 1 | 25 | pad | -6.619 | -2.777 | 2.821 | 12.9 | -8.27e-05 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02 | 1 | 25 | vdd | 1.032 | 0.03866 | 0.05692 | 0.03744 | -5.4e-21 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02 | 1 | 25 | vss | -2.242 | -1.558 | 1.558 | 1.515 | -1.59e-05 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02 | 7 | 25 | c2p | 1.591 | 0.03964 | 0.03964 | 0.04269 | 1.47e-18 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02 | 7 | 25 | c2p_en | 0.4591 | 0.009087 | 0.01053 | 0.002016 | 3.77e-18 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02 | 7 | 25 | iovdd | 14.1 | 24.01 | 24.01 | 243.9 | 1.14 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02 | 7 | 25 | iovss | 0.4786 | 0.02025 | 0.3977 | 0.09028 | -0.00787 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02 | 7 | 25 | pad | -13.8 | -22.58 | 22.73 | 227.9 | -1.11 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02 | 7 | 25 | vdd | 1.032 | 0.03867 | 0.05693 | 0.03744 | -8.91e-18 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02 | 7 | 25 | vss | -2.243 | -1.542 | 1.542 | 1.363 | -0.0262 |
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
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.33 | 7 | 25 | c2p | 0.1611 | 0.04001 | 0.04001 | 0.004232 | 1.47e-18 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.33 | 7 | 25 | c2p_en | 0.09554 | 0.009501 | 0.0101 | 0.0005892 | 3.78e-18 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.33 | 7 | 25 | iovdd | 14.1 | 24.01 | 24.01 | 243.9 | 1.15 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.33 | 7 | 25 | iovss | 0.477 | 0.0199 | 0.3968 | 0.08984 | -0.00789 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.33 | 7 | 25 | pad | -13.8 | -22.58 | 22.72 | 227.9 | -1.11 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.33 | 7 | 25 | vdd | 0.8185 | 0.03771 | 0.05307 | 0.02161 | -8.93e-18 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.33 | 7 | 25 | vss | -1.581 | -1.54 | 1.54 | 1.317 | -0.0263 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.33 | 10 | 25 | c2p | 0.1611 | 0.04002 | 0.04002 | 0.004232 | 1.48e-18 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.33 | 10 | 25 | c2p_en | 0.09554 | 0.009501 | 0.0101 | 0.0005892 | 3.8e-18 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.33 | 10 | 25 | iovdd | 14.66 | 33.93 | 33.93 | 362.9 | 1.64 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.33 | 10 | 25 | iovss | 0.4491 | 0.01066 | 0.3907 | 0.07957 | -0.00793 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.33 | 10 | 25 | pad | -14.46 | -32.48 | 32.64 | 346.2 | -1.61 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.33 | 10 | 25 | vdd | 0.8185 | 0.03773 | 0.05309 | 0.02161 | -8.97e-18 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.33 | 10 | 25 | vss | -1.581 | -1.546 | 1.546 | 1.298 | -0.0264 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 2.5 | 1 | 25 | c2p | 0.0431 | 0.03999 | 0.03999 | 0.0006437 | 6.18e-22 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 2.5 | 1 | 25 | c2p_en | 0.03838 | 0.009502 | 0.009922 | 0.0001765 | 1.58e-21 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 2.5 | 1 | 25 | iovdd | 7.825 | 4.18 | 4.18 | 20.4 | 7.17e-05 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 2.5 | 1 | 25 | iovss | 0.6707 | 0.06626 | 0.4247 | 0.1609 | -3.31e-06 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 2.5 | 1 | 25 | pad | -6.617 | -2.777 | 2.821 | 12.89 | -5.73e-05 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 2.5 | 1 | 25 | vdd | 0.381 | 0.08857 | 0.1031 | 0.01786 | -3.74e-21 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 2.5 | 1 | 25 | vss | -1.586 | -1.607 | 1.607 | 1.465 | -1.1e-05 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 2.5 | 7 | 25 | c2p | 0.0431 | 0.03999 | 0.03999 | 0.0006437 | 1.47e-18 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 2.5 | 7 | 25 | c2p_en | 0.03838 | 0.009502 | 0.009922 | 0.0001765 | 3.77e-18 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 2.5 | 7 | 25 | iovdd | 14.1 | 24.01 | 24.01 | 243.9 | 1.14 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 2.5 | 7 | 25 | iovss | 0.4794 | 0.02046 | 0.3977 | 0.09051 | -0.00788 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 2.5 | 7 | 25 | pad | -13.8 | -22.58 | 22.73 | 227.9 | -1.11 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 2.5 | 7 | 25 | vdd | 0.381 | 0.08857 | 0.1031 | 0.01786 | -8.92e-18 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 2.5 | 7 | 25 | vss | -1.584 | -1.59 | 1.59 | 1.313 | -0.0263 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 2.5 | 10 | 25 | c2p | 0.0431 | 0.04001 | 0.04001 | 0.0006437 | 1.48e-18 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 2.5 | 10 | 25 | c2p_en | 0.03838 | 0.009503 | 0.009922 | 0.0001765 | 3.79e-18 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 2.5 | 10 | 25 | iovdd | 14.66 | 33.92 | 33.92 | 362.9 | 1.64 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 2.5 | 10 | 25 | iovss | 0.4512 | 0.01104 | 0.3913 | 0.08002 | -0.00792 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 2.5 | 10 | 25 | pad | -14.46 | -32.48 | 32.64 | 346.2 | -1.6 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 2.5 | 10 | 25 | vdd | 0.381 | 0.0886 | 0.1031 | 0.01786 | -8.96e-18 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 2.5 | 10 | 25 | vss | -1.584 | -1.596 | 1.596 | 1.294 | -0.0264 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02 | 1 | 25 | c2p | -1.388 | -0.03985 | 0.03985 | 0.03785 | -3.08e-21 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02 | 1 | 25 | c2p_en | -0.2941 | -0.008886 | 0.01014 | 0.001517 | -6.97e-22 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02 | 1 | 25 | iovdd | 7.786 | 4.335 | 4.336 | 22.76 | 4.09e-05 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02 | 1 | 25 | iovss | -12.48 | -6.946 | 6.947 | 63.71 | -0.000302 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02 | 1 | 25 | pad | 5.804 | 2.778 | 2.812 | 10.93 | 0.000261 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02 | 1 | 25 | vdd | 1.636 | 0.09319 | 0.09319 | 0.06304 | -3e-14 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02 | 1 | 25 | vss | 0.7198 | -0.2115 | 0.2346 | 0.07253 | 1.23e-12 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02 | 7 | 25 | c2p | -1.388 | -0.03986 | 0.03986 | 0.03785 | -1.59e-18 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02 | 7 | 25 | c2p_en | -0.2941 | -0.008899 | 0.01015 | 0.001517 | -3.59e-19 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02 | 7 | 25 | iovdd | 3.799 | 2.687 | 2.688 | 6.175 | 0.0211 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02 | 7 | 25 | iovss | -15.01 | -25.1 | 25.1 | 293.9 | -1.11 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02 | 7 | 25 | pad | 14.14 | 22.58 | 22.67 | 239.8 | 1.09 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02 | 7 | 25 | vdd | 1.636 | 0.09323 | 0.09323 | 0.06304 | -1.55e-11 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02 | 7 | 25 | vss | 0.7198 | -0.2111 | 0.2342 | 0.07244 | 6.34e-10 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02 | 10 | 25 | c2p | -1.388 | -0.03988 | 0.03988 | 0.03785 | -1.64e-18 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02 | 10 | 25 | c2p_en | -0.2941 | -0.008916 | 0.01017 | 0.001517 | -3.71e-19 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02 | 10 | 25 | iovdd | 3.12 | 2.421 | 2.422 | 4.473 | 0.0218 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02 | 10 | 25 | iovss | -15.27 | -34.73 | 34.73 | 415.1 | -1.64 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02 | 10 | 25 | pad | 14.77 | 32.48 | 32.58 | 365.5 | 1.62 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02 | 10 | 25 | vdd | 1.636 | 0.09329 | 0.09329 | 0.06304 | -1.6e-11 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02 | 10 | 25 | vss | 0.7198 | -0.2113 | 0.2343 | 0.07243 | 6.54e-10 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.33 | 1 | 25 | c2p | -0.1343 | -0.03995 | 0.03995 | 0.003917 | -2.54e-21 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.33 | 1 | 25 | c2p_en | -0.07779 | -0.009045 | 0.009134 | 0.0004479 | -5.76e-22 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.33 | 1 | 25 | iovdd | 7.974 | 4.497 | 4.498 | 24.27 | 3.38e-05 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.33 | 1 | 25 | iovss | -12.56 | -7.108 | 7.109 | 65.7 | -0.000249 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.33 | 1 | 25 | pad | 5.691 | 2.778 | 2.809 | 10.7 | 0.000215 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.33 | 1 | 25 | vdd | 0.6886 | 0.09323 | 0.09323 | 0.03486 | -2.48e-14 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.33 | 1 | 25 | vss | -0.5874 | -0.2111 | 0.228 | 0.05757 | 1.02e-12 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.33 | 7 | 25 | c2p | -0.1343 | -0.03996 | 0.03996 | 0.003917 | -1.62e-18 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.33 | 7 | 25 | c2p_en | -0.07779 | -0.009057 | 0.009146 | 0.0004479 | -3.66e-19 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.33 | 7 | 25 | iovdd | 3.912 | 2.776 | 2.776 | 6.624 | 0.0215 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.33 | 7 | 25 | iovss | -15.02 | -25.19 | 25.19 | 295.3 | -1.14 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.33 | 7 | 25 | pad | 14.12 | 22.58 | 22.67 | 239 | 1.11 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.33 | 7 | 25 | vdd | 0.6886 | 0.09326 | 0.09326 | 0.03486 | -1.58e-11 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.33 | 7 | 25 | vss | -0.5875 | -0.2107 | 0.2276 | 0.05748 | 6.47e-10 |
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
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 2.5 | 7 | 25 | c2p | -0.03598 | -0.03993 | 0.03993 | 0.0006172 | -1.61e-18 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 2.5 | 7 | 25 | c2p_en | -0.02335 | -0.00903 | 0.00904 | 0.0001388 | -3.65e-19 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 2.5 | 7 | 25 | iovdd | 3.824 | 2.709 | 2.71 | 6.275 | 0.0214 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 2.5 | 7 | 25 | iovss | -15.01 | -25.12 | 25.12 | 294.3 | -1.13 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 2.5 | 7 | 25 | pad | 14.14 | 22.58 | 22.67 | 239.6 | 1.11 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 2.5 | 7 | 25 | vdd | 0.3264 | 0.1449 | 0.1449 | 0.02312 | -1.57e-11 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 2.5 | 7 | 25 | vss | -0.3464 | -0.2647 | 0.2776 | 0.05691 | 6.45e-10 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 2.5 | 10 | 25 | c2p | -0.03598 | -0.03995 | 0.03995 | 0.0006172 | -1.61e-18 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 2.5 | 10 | 25 | c2p_en | -0.02335 | -0.009054 | 0.009065 | 0.0001388 | -3.65e-19 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 2.5 | 10 | 25 | iovdd | 3.142 | 2.44 | 2.441 | 4.543 | 0.0214 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 2.5 | 10 | 25 | iovss | -15.27 | -34.75 | 34.75 | 415.3 | -1.62 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 2.5 | 10 | 25 | pad | 14.77 | 32.48 | 32.58 | 365.3 | 1.6 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 2.5 | 10 | 25 | vdd | 0.3264 | 0.145 | 0.145 | 0.02312 | -1.57e-11 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 2.5 | 10 | 25 | vss | -0.3464 | -0.2648 | 0.2777 | 0.05691 | 6.44e-10 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02 | 1 | 25 | c2p | 0.1634 | 0.003779 | 0.004784 | 0.0003636 | 7.33e-22 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02 | 1 | 25 | c2p_en | 1.516 | 0.04077 | 0.04079 | 0.04065 | 1.88e-21 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02 | 1 | 25 | iovdd | 7.724 | 4.034 | 4.035 | 19.66 | 8.5e-05 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02 | 1 | 25 | iovss | -0.3913 | -0.1934 | 0.1955 | 0.05151 | -3.92e-06 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02 | 1 | 25 | pad | -6.522 | -2.777 | 2.816 | 12.54 | -6.8e-05 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02 | 1 | 25 | vdd | -0.6083 | 0.01753 | 0.03637 | 0.01486 | -4.44e-21 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02 | 1 | 25 | vss | -1.805 | -1.126 | 1.126 | 0.752 | -1.31e-05 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02 | 4 | 25 | c2p | 0.1634 | 0.00377 | 0.004775 | 0.0003636 | 7.44e-19 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02 | 4 | 25 | c2p_en | 1.516 | 0.04077 | 0.04079 | 0.04065 | 1.91e-18 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02 | 4 | 25 | iovdd | 12.76 | 13.91 | 13.91 | 125.2 | 0.332 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02 | 4 | 25 | iovss | -0.1874 | -0.1912 | 0.1918 | 0.0257 | -0.00398 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02 | 4 | 25 | pad | -12.25 | -12.68 | 12.72 | 111.2 | -0.315 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02 | 4 | 25 | vdd | -0.6083 | 0.01752 | 0.03636 | 0.01486 | -4.51e-18 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02 | 4 | 25 | vss | -1.806 | -1.103 | 1.103 | 0.6339 | -0.0133 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02 | 10 | 25 | c2p | 0.1634 | 0.003796 | 0.004801 | 0.0003636 | 1.48e-18 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02 | 10 | 25 | c2p_en | 1.516 | 0.04077 | 0.04079 | 0.04065 | 3.8e-18 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02 | 10 | 25 | iovdd | 14.65 | 33.72 | 33.72 | 360.9 | 1.64 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02 | 10 | 25 | iovss | -0.09423 | -0.1921 | 0.1923 | 0.01278 | -0.00793 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02 | 10 | 25 | pad | -14.44 | -32.48 | 32.52 | 344.5 | -1.61 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02 | 10 | 25 | vdd | -0.6083 | 0.01756 | 0.0364 | 0.01486 | -8.97e-18 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02 | 10 | 25 | vss | -1.806 | -1.115 | 1.115 | 0.5847 | -0.0264 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.1591 | 1 | 25 | c2p | 0.05817 | 0.003804 | 0.003949 | 0.0001292 | 3.51e-22 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.1591 | 1 | 25 | c2p_en | 0.366 | 0.04098 | 0.041 | 0.009073 | 9e-22 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.1591 | 1 | 25 | iovdd | 7.724 | 4.034 | 4.034 | 19.66 | 4.07e-05 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.1591 | 1 | 25 | iovss | -0.3913 | -0.1934 | 0.1955 | 0.05151 | -1.88e-06 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.1591 | 1 | 25 | pad | -6.522 | -2.777 | 2.816 | 12.54 | -3.26e-05 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.1591 | 1 | 25 | vdd | 0.4415 | 0.01633 | 0.03344 | 0.007096 | -2.13e-21 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.1591 | 1 | 25 | vss | -0.9054 | -1.124 | 1.124 | 0.7269 | -6.27e-06 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.1591 | 4 | 25 | c2p | 0.05817 | 0.003792 | 0.003937 | 0.0001292 | 7.42e-19 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.1591 | 4 | 25 | c2p_en | 0.366 | 0.04098 | 0.041 | 0.009073 | 1.9e-18 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.1591 | 4 | 25 | iovdd | 12.76 | 13.91 | 13.91 | 125.2 | 0.332 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.1591 | 4 | 25 | iovss | -0.1874 | -0.1912 | 0.1918 | 0.0257 | -0.00397 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.1591 | 4 | 25 | pad | -12.25 | -12.68 | 12.72 | 111.2 | -0.314 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.1591 | 4 | 25 | vdd | 0.4415 | 0.01631 | 0.03342 | 0.007096 | -4.5e-18 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.1591 | 4 | 25 | vss | -0.8731 | -1.101 | 1.101 | 0.6088 | -0.0132 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.1591 | 10 | 25 | c2p | 0.05817 | 0.003818 | 0.003963 | 0.0001292 | 1.48e-18 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.1591 | 10 | 25 | c2p_en | 0.366 | 0.04098 | 0.041 | 0.009073 | 3.8e-18 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.1591 | 10 | 25 | iovdd | 14.65 | 33.72 | 33.72 | 360.9 | 1.64 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.1591 | 10 | 25 | iovss | -0.09423 | -0.1921 | 0.1923 | 0.01278 | -0.00792 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.1591 | 10 | 25 | pad | -14.44 | -32.48 | 32.52 | 344.5 | -1.61 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.1591 | 10 | 25 | vdd | 0.4415 | 0.01635 | 0.03346 | 0.007096 | -8.97e-18 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.1591 | 10 | 25 | vss | -0.868 | -1.114 | 1.114 | 0.5596 | -0.0264 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 2.5 | 1 | 25 | c2p | 0.01262 | 0.003806 | 0.003813 | 2.784e-05 | 3.48e-22 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 2.5 | 1 | 25 | c2p_en | 0.0462 | 0.041 | 0.041 | 0.0007528 | 8.94e-22 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 2.5 | 1 | 25 | iovdd | 7.723 | 4.033 | 4.033 | 19.66 | 4.04e-05 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 2.5 | 1 | 25 | iovss | -0.3914 | -0.1934 | 0.1955 | 0.05151 | -1.87e-06 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 2.5 | 1 | 25 | pad | -6.521 | -2.777 | 2.816 | 12.54 | -3.23e-05 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 2.5 | 1 | 25 | vdd | 0.2227 | 0.07864 | 0.09378 | 0.01052 | -2.11e-21 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 2.5 | 1 | 25 | vss | -0.9127 | -1.186 | 1.186 | 0.7293 | -6.22e-06 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 2.5 | 4 | 25 | c2p | 0.01262 | 0.003794 | 0.003801 | 2.784e-05 | 7.5e-19 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 2.5 | 4 | 25 | c2p_en | 0.0462 | 0.041 | 0.041 | 0.0007528 | 1.92e-18 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 2.5 | 4 | 25 | iovdd | 12.76 | 13.91 | 13.91 | 125.2 | 0.335 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 2.5 | 4 | 25 | iovss | -0.1874 | -0.1912 | 0.1917 | 0.0257 | -0.00402 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 2.5 | 4 | 25 | pad | -12.25 | -12.68 | 12.72 | 111.2 | -0.318 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 2.5 | 4 | 25 | vdd | 0.2227 | 0.07862 | 0.09376 | 0.01052 | -4.55e-18 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 2.5 | 4 | 25 | vss | -0.8805 | -1.163 | 1.163 | 0.6108 | -0.0134 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 2.5 | 10 | 25 | c2p | 0.01262 | 0.00382 | 0.003828 | 2.784e-05 | 1.48e-18 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 2.5 | 10 | 25 | c2p_en | 0.0462 | 0.041 | 0.041 | 0.0007528 | 3.79e-18 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 2.5 | 10 | 25 | iovdd | 14.65 | 33.72 | 33.72 | 360.9 | 1.64 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 2.5 | 10 | 25 | iovss | -0.09423 | -0.1921 | 0.1923 | 0.01278 | -0.0079 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 2.5 | 10 | 25 | pad | -14.44 | -32.48 | 32.52 | 344.5 | -1.6 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 2.5 | 10 | 25 | vdd | 0.2227 | 0.07866 | 0.0938 | 0.01052 | -8.94e-18 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 2.5 | 10 | 25 | vss | -0.8753 | -1.175 | 1.175 | 0.5615 | -0.0263 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02 | 1 | 25 | c2p | -0.07981 | -0.004467 | 0.005879 | 0.0002256 | -1.72e-21 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02 | 1 | 25 | c2p_en | 1.326 | 0.0319 | 0.03321 | 0.03356 | -3.88e-22 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02 | 1 | 25 | iovdd | 1.23 | 0.7519 | 0.7526 | 0.6194 | 2.28e-05 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02 | 1 | 25 | iovss | -9.594 | -3.439 | 3.441 | 23.48 | -0.000168 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02 | 1 | 25 | pad | 8.375 | 2.778 | 2.795 | 17.03 | 0.000145 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02 | 1 | 25 | vdd | -0.6818 | 0.02916 | 0.05352 | 0.01744 | -1.67e-14 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02 | 1 | 25 | vss | -1.259 | -0.1469 | 0.1469 | 0.03912 | 6.86e-13 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02 | 4 | 25 | c2p | -0.07981 | -0.004461 | 0.005872 | 0.0002256 | -1.6e-18 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02 | 4 | 25 | c2p_en | 1.326 | 0.0319 | 0.0332 | 0.03356 | -3.63e-19 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02 | 4 | 25 | iovdd | 0.7343 | 0.7383 | 0.739 | 0.344 | 0.0213 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02 | 4 | 25 | iovss | -13.87 | -13.33 | 13.33 | 140.6 | -0.641 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02 | 4 | 25 | pad | 13.43 | 12.68 | 12.7 | 129.8 | 0.62 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02 | 4 | 25 | vdd | -0.6819 | 0.02913 | 0.05348 | 0.01744 | -1.56e-11 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02 | 4 | 25 | vss | -1.259 | -0.1462 | 0.1462 | 0.03914 | 6.41e-10 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02 | 10 | 25 | c2p | -0.07981 | -0.004499 | 0.005911 | 0.0002256 | -1.61e-18 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02 | 10 | 25 | c2p_en | 1.326 | 0.03186 | 0.03325 | 0.03356 | -3.65e-19 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02 | 10 | 25 | iovdd | 0.6958 | 0.7478 | 0.7485 | 0.2412 | 0.0215 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02 | 10 | 25 | iovss | -15.14 | -33.13 | 33.14 | 389.9 | -1.62 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02 | 10 | 25 | pad | 14.95 | 32.48 | 32.5 | 377.8 | 1.6 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02 | 10 | 25 | vdd | -0.6819 | 0.02926 | 0.05362 | 0.01744 | -1.57e-11 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02 | 10 | 25 | vss | -1.259 | -0.1467 | 0.1468 | 0.03915 | 6.45e-10 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.2645 | 1 | 25 | c2p | -0.04513 | -0.004458 | 0.004837 | 0.0001183 | -1.75e-21 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.2645 | 1 | 25 | c2p_en | 0.1773 | 0.03209 | 0.03286 | 0.003458 | -3.97e-22 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.2645 | 1 | 25 | iovdd | 1.23 | 0.7519 | 0.7523 | 0.6194 | 2.33e-05 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.2645 | 1 | 25 | iovss | -9.594 | -3.439 | 3.441 | 23.48 | -0.000172 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.2645 | 1 | 25 | pad | 8.375 | 2.778 | 2.795 | 17.03 | 0.000148 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.2645 | 1 | 25 | vdd | 0.298 | 0.02858 | 0.04706 | 0.007919 | -1.71e-14 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.2645 | 1 | 25 | vss | -0.401 | -0.1465 | 0.1465 | 0.02668 | 7.01e-13 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.2645 | 4 | 25 | c2p | -0.04513 | -0.004452 | 0.00483 | 0.0001183 | -1.6e-18 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.2645 | 4 | 25 | c2p_en | 0.1773 | 0.03209 | 0.03286 | 0.003458 | -3.62e-19 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.2645 | 4 | 25 | iovdd | 0.7343 | 0.7384 | 0.7388 | 0.344 | 0.0212 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.2645 | 4 | 25 | iovss | -13.87 | -13.33 | 13.33 | 140.6 | -0.639 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.2645 | 4 | 25 | pad | 13.43 | 12.68 | 12.7 | 129.8 | 0.618 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.2645 | 4 | 25 | vdd | 0.298 | 0.02855 | 0.04703 | 0.007919 | -1.56e-11 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.2645 | 4 | 25 | vss | -0.401 | -0.1459 | 0.1459 | 0.0267 | 6.39e-10 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.2645 | 10 | 25 | c2p | -0.04513 | -0.004491 | 0.00487 | 0.0001183 | -1.61e-18 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.2645 | 10 | 25 | c2p_en | 0.1773 | 0.03205 | 0.0329 | 0.003458 | -3.65e-19 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.2645 | 10 | 25 | iovdd | 0.6958 | 0.7478 | 0.7482 | 0.2412 | 0.0214 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.2645 | 10 | 25 | iovss | -15.14 | -33.13 | 33.14 | 389.9 | -1.62 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.2645 | 10 | 25 | pad | 14.95 | 32.48 | 32.5 | 377.8 | 1.6 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.2645 | 10 | 25 | vdd | 0.298 | 0.02869 | 0.04717 | 0.007919 | -1.57e-11 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.2645 | 10 | 25 | vss | -0.401 | -0.1464 | 0.1464 | 0.02671 | 6.44e-10 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 2.5 | 1 | 25 | c2p | -0.02375 | -0.004415 | 0.004437 | 4.199e-05 | -1.74e-21 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 2.5 | 1 | 25 | c2p_en | 0.0258 | 0.03215 | 0.03243 | 0.0003947 | -3.93e-22 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 2.5 | 1 | 25 | iovdd | 1.23 | 0.7519 | 0.7523 | 0.6194 | 2.31e-05 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 2.5 | 1 | 25 | iovss | -9.594 | -3.439 | 3.441 | 23.48 | -0.00017 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 2.5 | 1 | 25 | pad | 8.374 | 2.778 | 2.795 | 17.03 | 0.000147 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 2.5 | 1 | 25 | vdd | 0.33 | 0.05981 | 0.07562 | 0.01017 | -1.69e-14 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 2.5 | 1 | 25 | vss | -0.3652 | -0.1778 | 0.1778 | 0.02671 | 6.93e-13 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 2.5 | 4 | 25 | c2p | -0.02375 | -0.0044 | 0.004422 | 4.199e-05 | -1.59e-18 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 2.5 | 4 | 25 | c2p_en | 0.0258 | 0.03216 | 0.03241 | 0.0003947 | -3.59e-19 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 2.5 | 4 | 25 | iovdd | 0.7343 | 0.7384 | 0.7388 | 0.3439 | 0.0211 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 2.5 | 4 | 25 | iovss | -13.87 | -13.33 | 13.33 | 140.6 | -0.634 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 2.5 | 4 | 25 | pad | 13.43 | 12.68 | 12.7 | 129.8 | 0.613 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 2.5 | 4 | 25 | vdd | 0.33 | 0.05975 | 0.07548 | 0.01016 | -1.55e-11 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 2.5 | 4 | 25 | vss | -0.3652 | -0.1772 | 0.1772 | 0.02674 | 6.34e-10 |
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
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02 | 10 | 25 | iovdd | 0.3234 | 0.3571 | 0.3577 | 0.07538 | 0 |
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
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 2.5 | 1 | 25 | c2p | -0.009422 | -0.002976 | 0.002993 | 1.7e-05 | 0 |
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
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.2369 | 1 | 25 | c2p | 0.08189 | 0.003535 | 0.003677 | 0.0001768 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.2369 | 1 | 25 | c2p_en | -0.1543 | -0.03297 | 0.03297 | 0.003806 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.2369 | 1 | 25 | iovdd | 0.125 | 0.08413 | 0.08466 | 0.006966 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.2369 | 1 | 25 | iovss | 0.6173 | 0.2719 | 0.2769 | 0.1227 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.2369 | 1 | 25 | pad | 0.21 | 0.05061 | 0.05299 | 0.005556 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.2369 | 1 | 25 | vdd | 0.8533 | 0.06429 | 0.0643 | 0.02702 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.2369 | 1 | 25 | vss | -0.7702 | -0.4415 | 0.4518 | 0.2355 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.2369 | 3 | 25 | c2p | 0.08189 | 0.003535 | 0.003677 | 0.0001768 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.2369 | 3 | 25 | c2p_en | -0.1543 | -0.03297 | 0.03297 | 0.003806 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.2369 | 3 | 25 | iovdd | 0.1242 | 0.08193 | 0.08245 | 0.006776 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.2369 | 3 | 25 | iovss | 0.5319 | 0.2358 | 0.2398 | 0.09234 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.2369 | 3 | 25 | pad | 0.2491 | 0.08925 | 0.09148 | 0.01392 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.2369 | 3 | 25 | vdd | 0.8533 | 0.06429 | 0.0643 | 0.02702 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.2369 | 3 | 25 | vss | -0.7702 | -0.4419 | 0.4522 | 0.236 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.2369 | 10 | 25 | c2p | 0.08189 | 0.003535 | 0.003677 | 0.0001768 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.2369 | 10 | 25 | c2p_en | -0.1543 | -0.03297 | 0.03297 | 0.003806 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.2369 | 10 | 25 | iovdd | 0.1232 | 0.08049 | 0.08101 | 0.006641 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.2369 | 10 | 25 | iovss | 0.4419 | 0.2012 | 0.2045 | 0.06634 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.2369 | 10 | 25 | pad | 0.2916 | 0.1255 | 0.128 | 0.02691 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.2369 | 10 | 25 | vdd | 0.8533 | 0.06429 | 0.0643 | 0.02702 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.2369 | 10 | 25 | vss | -0.7702 | -0.4421 | 0.4524 | 0.2363 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 2.5 | 1 | 25 | c2p | 0.02682 | 0.003531 | 0.003564 | 5.418e-05 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 2.5 | 1 | 25 | c2p_en | -0.03078 | -0.03297 | 0.03297 | 0.0004058 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 2.5 | 1 | 25 | iovdd | 0.125 | 0.08345 | 0.08385 | 0.006887 | 0 |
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
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 2.5 | 10 | 25 | iovdd | 0.1232 | 0.0798 | 0.0802 | 0.006562 | 0 |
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
| sg13g2_IOPadInOut30mA.01c2p.c2p_en1 | 0.02 | 4.601 | 25 | c2p | 1.591 | 0.03967 | 0.03967 | 0.04269 | 1.11e-21 |
| sg13g2_IOPadInOut30mA.01c2p.c2p_en1 | 0.02 | 4.601 | 25 | c2p_en | 0.4591 | 0.009088 | 0.01053 | 0.002016 | 2.8e-21 |
| sg13g2_IOPadInOut30mA.01c2p.c2p_en1 | 0.02 | 4.601 | 25 | iovdd | 17.04 | 16.87 | 16.87 | 194.6 | 0.000279 |
| sg13g2_IOPadInOut30mA.01c2p.c2p_en1 | 0.02 | 4.601 | 25 | iovss | 0.7793 | 0.201 | 0.6049 | 0.248 | -3.34e-06 |
| sg13g2_IOPadInOut30mA.01c2p.c2p_en1 | 0.02 | 4.601 | 25 | pad | -16.02 | -14.41 | 14.54 | 163.5 | -0.000257 |
| sg13g2_IOPadInOut30mA.01c2p.c2p_en1 | 0.02 | 4.601 | 25 | vdd | 1.032 | 0.03377 | 0.08825 | 0.03924 | -5.51e-07 |
| sg13g2_IOPadInOut30mA.01c2p.c2p_en1 | 0.02 | 4.601 | 25 | vss | -2.243 | -2.739 | 2.739 | 2.995 | -1.83e-05 |
| sg13g2_IOPadInOut30mA.01c2p.c2p_en1 | 0.02 | 10 | 25 | c2p | 1.591 | 0.03965 | 0.03965 | 0.04269 | 1.95e-18 |
| sg13g2_IOPadInOut30mA.01c2p.c2p_en1 | 0.02 | 10 | 25 | c2p_en | 0.4591 | 0.009087 | 0.01053 | 0.002016 | 4.89e-18 |
| sg13g2_IOPadInOut30mA.01c2p.c2p_en1 | 0.02 | 10 | 25 | iovdd | 22.27 | 34.62 | 34.62 | 544.1 | 1.04 |
| sg13g2_IOPadInOut30mA.01c2p.c2p_en1 | 0.02 | 10 | 25 | iovss | 0.6727 | 0.1844 | 0.6055 | 0.2079 | -0.00584 |
| sg13g2_IOPadInOut30mA.01c2p.c2p_en1 | 0.02 | 10 | 25 | pad | -21.65 | -32.23 | 32.43 | 500.4 | -1 |
| sg13g2_IOPadInOut30mA.01c2p.c2p_en1 | 0.02 | 10 | 25 | vdd | 1.032 | 0.03414 | 0.0902 | 0.039 | -0.000964 |
| sg13g2_IOPadInOut30mA.01c2p.c2p_en1 | 0.02 | 10 | 25 | vss | -2.243 | -2.656 | 2.656 | 2.85 | -0.032 |
| sg13g2_IOPadInOut30mA.01c2p.c2p_en1 | 0.2369 | 1 | 25 | c2p | 0.2113 | 0.04003 | 0.04003 | 0.005778 | 6.19e-22 |
| sg13g2_IOPadInOut30mA.01c2p.c2p_en1 | 0.2369 | 1 | 25 | c2p_en | 0.1139 | 0.009504 | 0.01015 | 0.000715 | 1.56e-21 |
| sg13g2_IOPadInOut30mA.01c2p.c2p_en1 | 0.2369 | 1 | 25 | iovdd | 7.857 | 5.052 | 5.053 | 22.26 | 3.74e-05 |
| sg13g2_IOPadInOut30mA.01c2p.c2p_en1 | 0.2369 | 1 | 25 | iovss | 0.8972 | 0.1325 | 0.5837 | 0.3031 | -1.86e-06 |
| sg13g2_IOPadInOut30mA.01c2p.c2p_en1 | 0.2369 | 1 | 25 | pad | -6.174 | -2.528 | 2.556 | 11.1 | -2.51e-05 |
| sg13g2_IOPadInOut30mA.01c2p.c2p_en1 | 0.2369 | 1 | 25 | vdd | 0.8833 | 0.03199 | 0.08001 | 0.02584 | -3.07e-07 |
| sg13g2_IOPadInOut30mA.01c2p.c2p_en1 | 0.2369 | 1 | 25 | vss | -1.799 | -2.737 | 2.737 | 3.134 | -1.02e-05 |
| sg13g2_IOPadInOut30mA.01c2p.c2p_en1 | 0.2369 | 4.601 | 25 | c2p | 0.2113 | 0.04003 | 0.04003 | 0.005778 | 8.87e-22 |
| sg13g2_IOPadInOut30mA.01c2p.c2p_en1 | 0.2369 | 4.601 | 25 | c2p_en | 0.1139 | 0.009504 | 0.01015 | 0.000715 | 2.23e-21 |
| sg13g2_IOPadInOut30mA.01c2p.c2p_en1 | 0.2369 | 4.601 | 25 | iovdd | 17.05 | 16.87 | 16.87 | 194.7 | 0.000222 |
| sg13g2_IOPadInOut30mA.01c2p.c2p_en1 | 0.2369 | 4.601 | 25 | iovss | 0.7771 | 0.1972 | 0.6001 | 0.245 | -2.66e-06 |
| sg13g2_IOPadInOut30mA.01c2p.c2p_en1 | 0.2369 | 4.601 | 25 | pad | -16.02 | -14.41 | 14.53 | 163.5 | -0.000205 |
| sg13g2_IOPadInOut30mA.01c2p.c2p_en1 | 0.2369 | 4.601 | 25 | vdd | 0.8833 | 0.03201 | 0.08417 | 0.02545 | -4.39e-07 |
| sg13g2_IOPadInOut30mA.01c2p.c2p_en1 | 0.2369 | 4.601 | 25 | vss | -1.796 | -2.737 | 2.737 | 2.956 | -1.46e-05 |
| sg13g2_IOPadInOut30mA.01c2p.c2p_en1 | 0.2369 | 10 | 25 | c2p | 0.2113 | 0.04001 | 0.04001 | 0.005778 | 1.96e-18 |
| sg13g2_IOPadInOut30mA.01c2p.c2p_en1 | 0.2369 | 10 | 25 | c2p_en | 0.1139 | 0.009504 | 0.01015 | 0.000715 | 4.92e-18 |
| sg13g2_IOPadInOut30mA.01c2p.c2p_en1 | 0.2369 | 10 | 25 | iovdd | 22.27 | 34.62 | 34.62 | 544.1 | 1.05 |
| sg13g2_IOPadInOut30mA.01c2p.c2p_en1 | 0.2369 | 10 | 25 | iovss | 0.6712 | 0.1825 | 0.6029 | 0.2061 | -0.00588 |
| sg13g2_IOPadInOut30mA.01c2p.c2p_en1 | 0.2369 | 10 | 25 | pad | -21.65 | -32.23 | 32.42 | 500.4 | -1.01 |
| sg13g2_IOPadInOut30mA.01c2p.c2p_en1 | 0.2369 | 10 | 25 | vdd | 0.8833 | 0.03237 | 0.08612 | 0.02521 | -0.00097 |
| sg13g2_IOPadInOut30mA.01c2p.c2p_en1 | 0.2369 | 10 | 25 | vss | -1.795 | -2.654 | 2.654 | 2.811 | -0.0322 |
| sg13g2_IOPadInOut30mA.01c2p.c2p_en1 | 2.5 | 1 | 25 | c2p | 0.0431 | 0.04002 | 0.04002 | 0.0006437 | 6.16e-22 |
| sg13g2_IOPadInOut30mA.01c2p.c2p_en1 | 2.5 | 1 | 25 | c2p_en | 0.03838 | 0.009503 | 0.009923 | 0.0001765 | 1.55e-21 |
| sg13g2_IOPadInOut30mA.01c2p.c2p_en1 | 2.5 | 1 | 25 | iovdd | 7.834 | 5.037 | 5.037 | 22.11 | 3.72e-05 |
| sg13g2_IOPadInOut30mA.01c2p.c2p_en1 | 2.5 | 1 | 25 | iovss | 0.9032 | 0.1465 | 0.5836 | 0.304 | -1.85e-06 |
| sg13g2_IOPadInOut30mA.01c2p.c2p_en1 | 2.5 | 1 | 25 | pad | -6.156 | -2.528 | 2.556 | 11.07 | -2.49e-05 |
| sg13g2_IOPadInOut30mA.01c2p.c2p_en1 | 2.5 | 1 | 25 | vdd | 0.381 | 0.08368 | 0.1299 | 0.02007 | -3.05e-07 |
| sg13g2_IOPadInOut30mA.01c2p.c2p_en1 | 2.5 | 1 | 25 | vss | -1.804 | -2.787 | 2.787 | 3.126 | -1.01e-05 |
| sg13g2_IOPadInOut30mA.01c2p.c2p_en1 | 2.5 | 4.601 | 25 | c2p | 0.0431 | 0.04002 | 0.04002 | 0.0006437 | 8.92e-22 |
| sg13g2_IOPadInOut30mA.01c2p.c2p_en1 | 2.5 | 4.601 | 25 | c2p_en | 0.03838 | 0.009503 | 0.009923 | 0.0001765 | 2.24e-21 |
| sg13g2_IOPadInOut30mA.01c2p.c2p_en1 | 2.5 | 4.601 | 25 | iovdd | 17.04 | 16.86 | 16.86 | 194.6 | 0.000224 |
| sg13g2_IOPadInOut30mA.01c2p.c2p_en1 | 2.5 | 4.601 | 25 | iovss | 0.7806 | 0.2033 | 0.6073 | 0.2499 | -2.68e-06 |
| sg13g2_IOPadInOut30mA.01c2p.c2p_en1 | 2.5 | 4.601 | 25 | pad | -16.01 | -14.41 | 14.54 | 163.5 | -0.000206 |
| sg13g2_IOPadInOut30mA.01c2p.c2p_en1 | 2.5 | 4.601 | 25 | vdd | 0.381 | 0.08369 | 0.1341 | 0.01966 | -4.42e-07 |
| sg13g2_IOPadInOut30mA.01c2p.c2p_en1 | 2.5 | 4.601 | 25 | vss | -1.801 | -2.787 | 2.787 | 2.95 | -1.47e-05 |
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
| sg13g2_IOPadInOut30mA.10c2p.c2p_en1 | 0.02 | 4.601 | 25 | c2p | -1.388 | -0.03988 | 0.03988 | 0.03785 | -5.27e-21 |
| sg13g2_IOPadInOut30mA.10c2p.c2p_en1 | 0.02 | 4.601 | 25 | c2p_en | -0.2942 | -0.008919 | 0.01017 | 0.001517 | -1.16e-21 |
| sg13g2_IOPadInOut30mA.10c2p.c2p_en1 | 0.02 | 4.601 | 25 | iovdd | 13.76 | 13.79 | 13.79 | 132.1 | 5.31e-05 |
| sg13g2_IOPadInOut30mA.10c2p.c2p_en1 | 0.02 | 4.601 | 25 | iovss | -24.71 | -28.09 | 28.09 | 527.8 | -0.00112 |
| sg13g2_IOPadInOut30mA.10c2p.c2p_en1 | 0.02 | 4.601 | 25 | pad | 13.68 | 14.41 | 14.5 | 138.5 | 0.00106 |
| sg13g2_IOPadInOut30mA.10c2p.c2p_en1 | 0.02 | 4.601 | 25 | vdd | 1.636 | 0.1396 | 0.1396 | 0.0649 | 2.66e-06 |
| sg13g2_IOPadInOut30mA.10c2p.c2p_en1 | 0.02 | 4.601 | 25 | vss | 0.7198 | -0.2036 | 0.2485 | 0.06897 | 5.82e-07 |
| sg13g2_IOPadInOut30mA.10c2p.c2p_en1 | 0.02 | 10 | 25 | c2p | -1.388 | -0.03986 | 0.03986 | 0.03785 | -3.42e-18 |
| sg13g2_IOPadInOut30mA.10c2p.c2p_en1 | 0.02 | 10 | 25 | c2p_en | -0.2942 | -0.0089 | 0.01015 | 0.001517 | -7.56e-19 |
| sg13g2_IOPadInOut30mA.10c2p.c2p_en1 | 0.02 | 10 | 25 | iovdd | 10.8 | 11.14 | 11.14 | 82.45 | 0.0345 |
| sg13g2_IOPadInOut30mA.10c2p.c2p_en1 | 0.02 | 10 | 25 | iovss | -26.65 | -43.26 | 43.26 | 901.6 | -1.58 |
| sg13g2_IOPadInOut30mA.10c2p.c2p_en1 | 0.02 | 10 | 25 | pad | 20.77 | 32.23 | 32.35 | 490.6 | 1.54 |
| sg13g2_IOPadInOut30mA.10c2p.c2p_en1 | 0.02 | 10 | 25 | vdd | 1.636 | 0.117 | 0.117 | 0.06363 | 0.00173 |
| sg13g2_IOPadInOut30mA.10c2p.c2p_en1 | 0.02 | 10 | 25 | vss | 0.7198 | -0.1808 | 0.2245 | 0.06756 | 0.000378 |
| sg13g2_IOPadInOut30mA.10c2p.c2p_en1 | 0.2369 | 1 | 25 | c2p | -0.1747 | -0.03998 | 0.03998 | 0.00517 | -2.66e-21 |
| sg13g2_IOPadInOut30mA.10c2p.c2p_en1 | 0.2369 | 1 | 25 | c2p_en | -0.09476 | -0.00908 | 0.009205 | 0.0005434 | -5.89e-22 |
| sg13g2_IOPadInOut30mA.10c2p.c2p_en1 | 0.2369 | 1 | 25 | iovdd | 17.85 | 17.21 | 17.21 | 214.8 | 2.68e-05 |
| sg13g2_IOPadInOut30mA.10c2p.c2p_en1 | 0.2369 | 1 | 25 | iovss | -21.35 | -19.63 | 19.63 | 289.5 | -0.000123 |
| sg13g2_IOPadInOut30mA.10c2p.c2p_en1 | 0.2369 | 1 | 25 | pad | 3.82 | 2.53 | 2.553 | 5.822 | 9.44e-05 |
| sg13g2_IOPadInOut30mA.10c2p.c2p_en1 | 0.2369 | 1 | 25 | vdd | 0.766 | 0.1398 | 0.1398 | 0.04152 | 1.34e-06 |
| sg13g2_IOPadInOut30mA.10c2p.c2p_en1 | 0.2369 | 1 | 25 | vss | -0.6348 | -0.2036 | 0.2446 | 0.05589 | 2.94e-07 |
| sg13g2_IOPadInOut30mA.10c2p.c2p_en1 | 0.2369 | 4.601 | 25 | c2p | -0.1747 | -0.03998 | 0.03999 | 0.00517 | -4.56e-21 |
| sg13g2_IOPadInOut30mA.10c2p.c2p_en1 | 0.2369 | 4.601 | 25 | c2p_en | -0.09476 | -0.00908 | 0.009206 | 0.0005434 | -1.01e-21 |
| sg13g2_IOPadInOut30mA.10c2p.c2p_en1 | 0.2369 | 4.601 | 25 | iovdd | 13.91 | 14.03 | 14.03 | 136.1 | 4.6e-05 |
| sg13g2_IOPadInOut30mA.10c2p.c2p_en1 | 0.2369 | 4.601 | 25 | iovss | -24.76 | -28.34 | 28.34 | 533.8 | -0.000969 |
| sg13g2_IOPadInOut30mA.10c2p.c2p_en1 | 0.2369 | 4.601 | 25 | pad | 13.57 | 14.41 | 14.5 | 137.4 | 0.00092 |
| sg13g2_IOPadInOut30mA.10c2p.c2p_en1 | 0.2369 | 4.601 | 25 | vdd | 0.766 | 0.1387 | 0.1387 | 0.04138 | 2.3e-06 |
| sg13g2_IOPadInOut30mA.10c2p.c2p_en1 | 0.2369 | 4.601 | 25 | vss | -0.6349 | -0.2024 | 0.2417 | 0.05571 | 5.04e-07 |
| sg13g2_IOPadInOut30mA.10c2p.c2p_en1 | 0.2369 | 10 | 25 | c2p | -0.1747 | -0.03997 | 0.03997 | 0.00517 | -3.4e-18 |
| sg13g2_IOPadInOut30mA.10c2p.c2p_en1 | 0.2369 | 10 | 25 | c2p_en | -0.09476 | -0.00906 | 0.009186 | 0.0005434 | -7.53e-19 |
| sg13g2_IOPadInOut30mA.10c2p.c2p_en1 | 0.2369 | 10 | 25 | iovdd | 10.94 | 11.35 | 11.35 | 85.18 | 0.0343 |
| sg13g2_IOPadInOut30mA.10c2p.c2p_en1 | 0.2369 | 10 | 25 | iovss | -26.67 | -43.47 | 43.47 | 907.2 | -1.57 |
| sg13g2_IOPadInOut30mA.10c2p.c2p_en1 | 0.2369 | 10 | 25 | pad | 20.69 | 32.23 | 32.35 | 488.4 | 1.54 |
| sg13g2_IOPadInOut30mA.10c2p.c2p_en1 | 0.2369 | 10 | 25 | vdd | 0.766 | 0.1161 | 0.1161 | 0.04015 | 0.00172 |
| sg13g2_IOPadInOut30mA.10c2p.c2p_en1 | 0.2369 | 10 | 25 | vss | -0.6349 | -0.1794 | 0.2177 | 0.05431 | 0.000376 |
| sg13g2_IOPadInOut30mA.10c2p.c2p_en1 | 2.5 | 1 | 25 | c2p | -0.03598 | -0.03996 | 0.03996 | 0.0006172 | -1.26e-21 |
| sg13g2_IOPadInOut30mA.10c2p.c2p_en1 | 2.5 | 1 | 25 | c2p_en | -0.02335 | -0.009064 | 0.009074 | 0.0001388 | -2.78e-22 |
| sg13g2_IOPadInOut30mA.10c2p.c2p_en1 | 2.5 | 1 | 25 | iovdd | 17.73 | 17.01 | 17.01 | 210.7 | 1.27e-05 |
| sg13g2_IOPadInOut30mA.10c2p.c2p_en1 | 2.5 | 1 | 25 | iovss | -21.27 | -19.43 | 19.43 | 285.1 | -5.81e-05 |
| sg13g2_IOPadInOut30mA.10c2p.c2p_en1 | 2.5 | 1 | 25 | pad | 3.86 | 2.53 | 2.554 | 5.88 | 4.46e-05 |
| sg13g2_IOPadInOut30mA.10c2p.c2p_en1 | 2.5 | 1 | 25 | vdd | 0.3264 | 0.1925 | 0.1925 | 0.02522 | 6.35e-07 |
| sg13g2_IOPadInOut30mA.10c2p.c2p_en1 | 2.5 | 1 | 25 | vss | -0.3196 | -0.2586 | 0.2959 | 0.05368 | 1.39e-07 |
| sg13g2_IOPadInOut30mA.10c2p.c2p_en1 | 2.5 | 4.601 | 25 | c2p | -0.03598 | -0.03996 | 0.03996 | 0.0006172 | -2.1e-21 |
| sg13g2_IOPadInOut30mA.10c2p.c2p_en1 | 2.5 | 4.601 | 25 | c2p_en | -0.02335 | -0.009065 | 0.009075 | 0.0001388 | -4.65e-22 |
| sg13g2_IOPadInOut30mA.10c2p.c2p_en1 | 2.5 | 4.601 | 25 | iovdd | 13.8 | 13.86 | 13.86 | 133.2 | 2.12e-05 |
| sg13g2_IOPadInOut30mA.10c2p.c2p_en1 | 2.5 | 4.601 | 25 | iovss | -24.73 | -28.16 | 28.16 | 529.4 | -0.000447 |
| sg13g2_IOPadInOut30mA.10c2p.c2p_en1 | 2.5 | 4.601 | 25 | pad | 13.65 | 14.41 | 14.5 | 138.2 | 0.000424 |
| sg13g2_IOPadInOut30mA.10c2p.c2p_en1 | 2.5 | 4.601 | 25 | vdd | 0.3264 | 0.1913 | 0.1913 | 0.02504 | 1.06e-06 |
| sg13g2_IOPadInOut30mA.10c2p.c2p_en1 | 2.5 | 4.601 | 25 | vss | -0.3197 | -0.2573 | 0.2924 | 0.05349 | 2.32e-07 |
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
| sg13g2_IOPadInOut30mA.01c2p_en.c2p1 | 0.02 | 4 | 25 | c2p | 0.1634 | 0.003808 | 0.004813 | 0.0003636 | 8.38e-22 |
| sg13g2_IOPadInOut30mA.01c2p_en.c2p1 | 0.02 | 4 | 25 | c2p_en | 1.516 | 0.04077 | 0.04079 | 0.04065 | 2.11e-21 |
| sg13g2_IOPadInOut30mA.01c2p_en.c2p1 | 0.02 | 4 | 25 | iovdd | 15.92 | 14.62 | 14.62 | 156.6 | 0.000184 |
| sg13g2_IOPadInOut30mA.01c2p_en.c2p1 | 0.02 | 4 | 25 | iovss | -0.2551 | -0.2252 | 0.2264 | 0.04057 | -2.51e-06 |
| sg13g2_IOPadInOut30mA.01c2p_en.c2p1 | 0.02 | 4 | 25 | pad | -14.83 | -12.43 | 12.5 | 129.2 | -0.000167 |
| sg13g2_IOPadInOut30mA.01c2p_en.c2p1 | 0.02 | 4 | 25 | vdd | -0.6083 | 0.0126 | 0.06733 | 0.01668 | -4.15e-07 |
| sg13g2_IOPadInOut30mA.01c2p_en.c2p1 | 0.02 | 4 | 25 | vss | -1.806 | -2.024 | 2.024 | 1.486 | -1.38e-05 |
| sg13g2_IOPadInOut30mA.01c2p_en.c2p1 | 0.02 | 10 | 25 | c2p | 0.1634 | 0.003786 | 0.004791 | 0.0003636 | 1.93e-18 |
| sg13g2_IOPadInOut30mA.01c2p_en.c2p1 | 0.02 | 10 | 25 | c2p_en | 1.516 | 0.04077 | 0.04079 | 0.04065 | 4.86e-18 |
| sg13g2_IOPadInOut30mA.01c2p_en.c2p1 | 0.02 | 10 | 25 | iovdd | 22.2 | 34.34 | 34.34 | 538.7 | 1.04 |
| sg13g2_IOPadInOut30mA.01c2p_en.c2p1 | 0.02 | 10 | 25 | iovss | -0.1512 | -0.2237 | 0.2242 | 0.02437 | -0.0058 |
| sg13g2_IOPadInOut30mA.01c2p_en.c2p1 | 0.02 | 10 | 25 | pad | -21.58 | -32.23 | 32.3 | 496.1 | -0.998 |
| sg13g2_IOPadInOut30mA.01c2p_en.c2p1 | 0.02 | 10 | 25 | vdd | -0.6083 | 0.01301 | 0.06954 | 0.0164 | -0.000957 |
| sg13g2_IOPadInOut30mA.01c2p_en.c2p1 | 0.02 | 10 | 25 | vss | -1.806 | -1.942 | 1.942 | 1.319 | -0.0318 |
| sg13g2_IOPadInOut30mA.01c2p_en.c2p1 | 0.2369 | 1 | 25 | c2p | 0.04839 | 0.003833 | 0.003928 | 0.0001053 | 4.62e-22 |
| sg13g2_IOPadInOut30mA.01c2p_en.c2p1 | 0.2369 | 1 | 25 | c2p_en | 0.2732 | 0.041 | 0.04101 | 0.006394 | 1.16e-21 |
| sg13g2_IOPadInOut30mA.01c2p_en.c2p1 | 0.2369 | 1 | 25 | iovdd | 7.474 | 4.721 | 4.721 | 19.62 | 2.79e-05 |
| sg13g2_IOPadInOut30mA.01c2p_en.c2p1 | 0.2369 | 1 | 25 | iovss | -0.457 | -0.2252 | 0.23 | 0.06963 | -1.38e-06 |
| sg13g2_IOPadInOut30mA.01c2p_en.c2p1 | 0.2369 | 1 | 25 | pad | -5.852 | -2.528 | 2.585 | 10.27 | -1.87e-05 |
| sg13g2_IOPadInOut30mA.01c2p_en.c2p1 | 0.2369 | 1 | 25 | vdd | 0.4156 | 0.01235 | 0.06177 | 0.008588 | -2.29e-07 |
| sg13g2_IOPadInOut30mA.01c2p_en.c2p1 | 0.2369 | 1 | 25 | vss | -1.355 | -2.024 | 2.024 | 1.581 | -7.59e-06 |
| sg13g2_IOPadInOut30mA.01c2p_en.c2p1 | 0.2369 | 4 | 25 | c2p | 0.04839 | 0.003836 | 0.003931 | 0.0001053 | 4.85e-22 |
| sg13g2_IOPadInOut30mA.01c2p_en.c2p1 | 0.2369 | 4 | 25 | c2p_en | 0.2732 | 0.041 | 0.04101 | 0.006394 | 1.22e-21 |
| sg13g2_IOPadInOut30mA.01c2p_en.c2p1 | 0.2369 | 4 | 25 | iovdd | 15.92 | 14.62 | 14.62 | 156.6 | 0.000106 |
| sg13g2_IOPadInOut30mA.01c2p_en.c2p1 | 0.2369 | 4 | 25 | iovss | -0.2551 | -0.2252 | 0.2264 | 0.04057 | -1.45e-06 |
| sg13g2_IOPadInOut30mA.01c2p_en.c2p1 | 0.2369 | 4 | 25 | pad | -14.83 | -12.43 | 12.5 | 129.2 | -9.65e-05 |
| sg13g2_IOPadInOut30mA.01c2p_en.c2p1 | 0.2369 | 4 | 25 | vdd | 0.4156 | 0.01235 | 0.06463 | 0.008249 | -2.4e-07 |
| sg13g2_IOPadInOut30mA.01c2p_en.c2p1 | 0.2369 | 4 | 25 | vss | -1.057 | -2.024 | 2.024 | 1.456 | -7.98e-06 |
| sg13g2_IOPadInOut30mA.01c2p_en.c2p1 | 0.2369 | 10 | 25 | c2p | 0.04839 | 0.003812 | 0.003906 | 0.0001053 | 1.95e-18 |
| sg13g2_IOPadInOut30mA.01c2p_en.c2p1 | 0.2369 | 10 | 25 | c2p_en | 0.2732 | 0.041 | 0.04101 | 0.006394 | 4.9e-18 |
| sg13g2_IOPadInOut30mA.01c2p_en.c2p1 | 0.2369 | 10 | 25 | iovdd | 22.2 | 34.34 | 34.34 | 538.7 | 1.04 |
| sg13g2_IOPadInOut30mA.01c2p_en.c2p1 | 0.2369 | 10 | 25 | iovss | -0.1512 | -0.2237 | 0.2241 | 0.02437 | -0.00585 |
| sg13g2_IOPadInOut30mA.01c2p_en.c2p1 | 0.2369 | 10 | 25 | pad | -21.58 | -32.23 | 32.3 | 496.1 | -1.01 |
| sg13g2_IOPadInOut30mA.01c2p_en.c2p1 | 0.2369 | 10 | 25 | vdd | 0.4156 | 0.01276 | 0.06683 | 0.007976 | -0.000965 |
| sg13g2_IOPadInOut30mA.01c2p_en.c2p1 | 0.2369 | 10 | 25 | vss | -0.9423 | -1.941 | 1.941 | 1.29 | -0.0321 |
| sg13g2_IOPadInOut30mA.01c2p_en.c2p1 | 2.5 | 1 | 25 | c2p | 0.01262 | 0.003832 | 0.003839 | 2.784e-05 | 4.61e-22 |
| sg13g2_IOPadInOut30mA.01c2p_en.c2p1 | 2.5 | 1 | 25 | c2p_en | 0.0462 | 0.041 | 0.041 | 0.0007528 | 1.16e-21 |
| sg13g2_IOPadInOut30mA.01c2p_en.c2p1 | 2.5 | 1 | 25 | iovdd | 7.474 | 4.72 | 4.721 | 19.62 | 2.79e-05 |
| sg13g2_IOPadInOut30mA.01c2p_en.c2p1 | 2.5 | 1 | 25 | iovss | -0.457 | -0.2252 | 0.23 | 0.06963 | -1.38e-06 |
| sg13g2_IOPadInOut30mA.01c2p_en.c2p1 | 2.5 | 1 | 25 | pad | -5.852 | -2.528 | 2.585 | 10.27 | -1.87e-05 |
| sg13g2_IOPadInOut30mA.01c2p_en.c2p1 | 2.5 | 1 | 25 | vdd | 0.2227 | 0.0737 | 0.1213 | 0.01271 | -2.28e-07 |
| sg13g2_IOPadInOut30mA.01c2p_en.c2p1 | 2.5 | 1 | 25 | vss | -1.355 | -2.085 | 2.085 | 1.589 | -7.58e-06 |
| sg13g2_IOPadInOut30mA.01c2p_en.c2p1 | 2.5 | 4 | 25 | c2p | 0.01262 | 0.003835 | 0.003842 | 2.784e-05 | 4.84e-22 |
| sg13g2_IOPadInOut30mA.01c2p_en.c2p1 | 2.5 | 4 | 25 | c2p_en | 0.0462 | 0.041 | 0.041 | 0.0007528 | 1.22e-21 |
| sg13g2_IOPadInOut30mA.01c2p_en.c2p1 | 2.5 | 4 | 25 | iovdd | 15.92 | 14.62 | 14.62 | 156.6 | 0.000106 |
| sg13g2_IOPadInOut30mA.01c2p_en.c2p1 | 2.5 | 4 | 25 | iovss | -0.2551 | -0.2252 | 0.2264 | 0.04058 | -1.45e-06 |
| sg13g2_IOPadInOut30mA.01c2p_en.c2p1 | 2.5 | 4 | 25 | pad | -14.83 | -12.43 | 12.5 | 129.2 | -9.63e-05 |
| sg13g2_IOPadInOut30mA.01c2p_en.c2p1 | 2.5 | 4 | 25 | vdd | 0.2227 | 0.0737 | 0.1246 | 0.01235 | -2.4e-07 |
| sg13g2_IOPadInOut30mA.01c2p_en.c2p1 | 2.5 | 4 | 25 | vss | -1.057 | -2.085 | 2.085 | 1.464 | -7.96e-06 |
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
| sg13g2_IOPadInOut30mA.01c2p_en.c2p0 | 0.02 | 5.292 | 25 | c2p | -0.0798 | -0.004464 | 0.005876 | 0.0002256 | -1.18e-18 |
| sg13g2_IOPadInOut30mA.01c2p_en.c2p0 | 0.02 | 5.292 | 25 | c2p_en | 1.326 | 0.0319 | 0.03321 | 0.03356 | -2.61e-19 |
| sg13g2_IOPadInOut30mA.01c2p_en.c2p0 | 0.02 | 5.292 | 25 | iovdd | 0.9285 | 1.158 | 1.158 | 0.8287 | 0.0119 |
| sg13g2_IOPadInOut30mA.01c2p_en.c2p0 | 0.02 | 5.292 | 25 | iovss | -21.38 | -17.81 | 17.81 | 282.8 | -0.289 |
| sg13g2_IOPadInOut30mA.01c2p_en.c2p0 | 0.02 | 5.292 | 25 | pad | 20.51 | 16.69 | 16.73 | 255.2 | 0.276 |
| sg13g2_IOPadInOut30mA.01c2p_en.c2p0 | 0.02 | 5.292 | 25 | vdd | -0.6819 | 0.05468 | 0.07904 | 0.02033 | 0.000596 |
| sg13g2_IOPadInOut30mA.01c2p_en.c2p0 | 0.02 | 5.292 | 25 | vss | -1.259 | -0.1218 | 0.1516 | 0.03876 | 0.000131 |
| sg13g2_IOPadInOut30mA.01c2p_en.c2p0 | 0.02 | 10 | 25 | c2p | -0.0798 | -0.004478 | 0.00589 | 0.0002256 | -3.46e-18 |
| sg13g2_IOPadInOut30mA.01c2p_en.c2p0 | 0.02 | 10 | 25 | c2p_en | 1.326 | 0.03188 | 0.03322 | 0.03356 | -7.64e-19 |
| sg13g2_IOPadInOut30mA.01c2p_en.c2p0 | 0.02 | 10 | 25 | iovdd | 0.7768 | 1.173 | 1.174 | 0.6399 | 0.0348 |
| sg13g2_IOPadInOut30mA.01c2p_en.c2p0 | 0.02 | 10 | 25 | iovss | -24.88 | -33.36 | 33.36 | 628.4 | -1.6 |
| sg13g2_IOPadInOut30mA.01c2p_en.c2p0 | 0.02 | 10 | 25 | pad | 24.35 | 32.23 | 32.26 | 595 | 1.56 |
| sg13g2_IOPadInOut30mA.01c2p_en.c2p0 | 0.02 | 10 | 25 | vdd | -0.6819 | 0.05297 | 0.07732 | 0.01807 | 0.00174 |
| sg13g2_IOPadInOut30mA.01c2p_en.c2p0 | 0.02 | 10 | 25 | vss | -1.259 | -0.1208 | 0.1504 | 0.03736 | 0.000382 |
| sg13g2_IOPadInOut30mA.01c2p_en.c2p0 | 0.2645 | 1 | 25 | c2p | -0.04513 | -0.004482 | 0.004861 | 0.0001183 | -6.53e-22 |
| sg13g2_IOPadInOut30mA.01c2p_en.c2p0 | 0.2645 | 1 | 25 | c2p_en | 0.1773 | 0.03206 | 0.03289 | 0.003458 | -1.44e-22 |
| sg13g2_IOPadInOut30mA.01c2p_en.c2p0 | 0.2645 | 1 | 25 | iovdd | 1.875 | 1.205 | 1.205 | 1.32 | 6.58e-06 |
| sg13g2_IOPadInOut30mA.01c2p_en.c2p0 | 0.2645 | 1 | 25 | iovss | -10.17 | -3.697 | 3.699 | 25.03 | -3.01e-05 |
| sg13g2_IOPadInOut30mA.01c2p_en.c2p0 | 0.2645 | 1 | 25 | pad | 8.17 | 2.53 | 2.556 | 15.06 | 2.31e-05 |
| sg13g2_IOPadInOut30mA.01c2p_en.c2p0 | 0.2645 | 1 | 25 | vdd | 0.298 | 0.07436 | 0.09284 | 0.01052 | 3.29e-07 |
| sg13g2_IOPadInOut30mA.01c2p_en.c2p0 | 0.2645 | 1 | 25 | vss | -0.4009 | -0.1409 | 0.1757 | 0.02729 | 7.21e-08 |
| sg13g2_IOPadInOut30mA.01c2p_en.c2p0 | 0.2645 | 5.292 | 25 | c2p | -0.04513 | -0.004455 | 0.004833 | 0.0001183 | -1.25e-18 |
| sg13g2_IOPadInOut30mA.01c2p_en.c2p0 | 0.2645 | 5.292 | 25 | c2p_en | 0.1773 | 0.03209 | 0.03286 | 0.003458 | -2.76e-19 |
| sg13g2_IOPadInOut30mA.01c2p_en.c2p0 | 0.2645 | 5.292 | 25 | iovdd | 0.9285 | 1.157 | 1.157 | 0.8288 | 0.0126 |
| sg13g2_IOPadInOut30mA.01c2p_en.c2p0 | 0.2645 | 5.292 | 25 | iovss | -21.38 | -17.81 | 17.81 | 282.8 | -0.305 |
| sg13g2_IOPadInOut30mA.01c2p_en.c2p0 | 0.2645 | 5.292 | 25 | pad | 20.51 | 16.69 | 16.73 | 255.2 | 0.292 |
| sg13g2_IOPadInOut30mA.01c2p_en.c2p0 | 0.2645 | 5.292 | 25 | vdd | 0.298 | 0.05379 | 0.07227 | 0.009933 | 0.000629 |
| sg13g2_IOPadInOut30mA.01c2p_en.c2p0 | 0.2645 | 5.292 | 25 | vss | -0.4009 | -0.1211 | 0.151 | 0.02583 | 0.000138 |
| sg13g2_IOPadInOut30mA.01c2p_en.c2p0 | 0.2645 | 10 | 25 | c2p | -0.04513 | -0.00447 | 0.004848 | 0.0001183 | -3.56e-18 |
| sg13g2_IOPadInOut30mA.01c2p_en.c2p0 | 0.2645 | 10 | 25 | c2p_en | 0.1773 | 0.03207 | 0.03288 | 0.003458 | -7.88e-19 |
| sg13g2_IOPadInOut30mA.01c2p_en.c2p0 | 0.2645 | 10 | 25 | iovdd | 0.7768 | 1.172 | 1.173 | 0.6401 | 0.0359 |
| sg13g2_IOPadInOut30mA.01c2p_en.c2p0 | 0.2645 | 10 | 25 | iovss | -24.88 | -33.36 | 33.36 | 628.5 | -1.65 |
| sg13g2_IOPadInOut30mA.01c2p_en.c2p0 | 0.2645 | 10 | 25 | pad | 24.35 | 32.23 | 32.26 | 595.1 | 1.61 |
| sg13g2_IOPadInOut30mA.01c2p_en.c2p0 | 0.2645 | 10 | 25 | vdd | 0.298 | 0.05232 | 0.07079 | 0.008505 | 0.0018 |
| sg13g2_IOPadInOut30mA.01c2p_en.c2p0 | 0.2645 | 10 | 25 | vss | -0.4009 | -0.1204 | 0.15 | 0.02491 | 0.000394 |
| sg13g2_IOPadInOut30mA.01c2p_en.c2p0 | 2.5 | 1 | 25 | c2p | -0.02375 | -0.004485 | 0.004507 | 4.199e-05 | -3.37e-23 |
| sg13g2_IOPadInOut30mA.01c2p_en.c2p0 | 2.5 | 1 | 25 | c2p_en | 0.0258 | 0.03207 | 0.03251 | 0.0003947 | -7.45e-24 |
| sg13g2_IOPadInOut30mA.01c2p_en.c2p0 | 2.5 | 1 | 25 | iovdd | 1.875 | 1.205 | 1.206 | 1.32 | 3.4e-07 |
| sg13g2_IOPadInOut30mA.01c2p_en.c2p0 | 2.5 | 1 | 25 | iovss | -10.17 | -3.698 | 3.7 | 25.03 | -1.55e-06 |
| sg13g2_IOPadInOut30mA.01c2p_en.c2p0 | 2.5 | 1 | 25 | pad | 8.168 | 2.53 | 2.556 | 15.06 | 1.19e-06 |
| sg13g2_IOPadInOut30mA.01c2p_en.c2p0 | 2.5 | 1 | 25 | vdd | 0.33 | 0.1057 | 0.1191 | 0.01267 | 1.7e-08 |
| sg13g2_IOPadInOut30mA.01c2p_en.c2p0 | 2.5 | 1 | 25 | vss | -0.3663 | -0.1722 | 0.2035 | 0.02708 | 3.72e-09 |
| sg13g2_IOPadInOut30mA.01c2p_en.c2p0 | 2.5 | 5.292 | 25 | c2p | -0.02375 | -0.004408 | 0.00443 | 4.199e-05 | -1.2e-18 |
| sg13g2_IOPadInOut30mA.01c2p_en.c2p0 | 2.5 | 5.292 | 25 | c2p_en | 0.0258 | 0.03215 | 0.03242 | 0.0003947 | -2.65e-19 |
| sg13g2_IOPadInOut30mA.01c2p_en.c2p0 | 2.5 | 5.292 | 25 | iovdd | 0.9285 | 1.157 | 1.158 | 0.8287 | 0.0121 |
| sg13g2_IOPadInOut30mA.01c2p_en.c2p0 | 2.5 | 5.292 | 25 | iovss | -21.38 | -17.81 | 17.81 | 282.8 | -0.293 |
| sg13g2_IOPadInOut30mA.01c2p_en.c2p0 | 2.5 | 5.292 | 25 | pad | 20.51 | 16.69 | 16.73 | 255.2 | 0.28 |
| sg13g2_IOPadInOut30mA.01c2p_en.c2p0 | 2.5 | 5.292 | 25 | vdd | 0.33 | 0.08524 | 0.09863 | 0.01282 | 0.000604 |
| sg13g2_IOPadInOut30mA.01c2p_en.c2p0 | 2.5 | 5.292 | 25 | vss | -0.3663 | -0.1527 | 0.1782 | 0.02602 | 0.000132 |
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
| sg13g2_IOPadInOut30mA.10c2p_en.c2p1 | 0.02 | 1 | 25 | iovss | -0.005427 | -0.005254 | 0.00529 | 1.398e-05 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p1 | 0.02 | 1 | 25 | pad | -0.07978 | -0.07097 | 0.07154 | 0.002795 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p1 | 0.02 | 1 | 25 | vdd | 1.734 | 0.06435 | 0.06578 | 0.05632 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p1 | 0.02 | 1 | 25 | vss | 0.7396 | -0.09801 | 0.1208 | 0.03083 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p1 | 0.02 | 3 | 25 | c2p | -0.146 | -0.002922 | 0.003721 | 0.0002467 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p1 | 0.02 | 3 | 25 | c2p_en | -1.417 | -0.04101 | 0.04104 | 0.03934 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p1 | 0.02 | 3 | 25 | iovdd | 0.192 | 0.2282 | 0.2288 | 0.02278 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p1 | 0.02 | 3 | 25 | iovss | -0.002246 | -0.003062 | 0.003089 | 3.87e-06 | 0 |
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
| sg13g2_IOPadInOut30mA.10c2p_en.c2p1 | 0.33 | 3 | 25 | iovss | -0.002246 | -0.003063 | 0.003078 | 3.867e-06 | 0 |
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
| sg13g2_IOPadInOut30mA.10c2p_en.c2p1 | 2.5 | 1 | 25 | c2p | -0.009422 | -0.002975 | 0.002993 | 1.7e-05 | 0 |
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
| sg13g2_IOPadInOut30mA.10c2p_en.c2p0 | 0.02 | 1 | 25 | pad | 0.1934 | 0.05412 | 0.05549 | 0.005042 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p0 | 0.02 | 1 | 25 | vdd | 1.374 | 0.0651 | 0.0651 | 0.04286 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p0 | 0.02 | 1 | 25 | vss | -0.8721 | -0.7227 | 0.7387 | 0.4789 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p0 | 0.02 | 3 | 25 | c2p | 0.09848 | 0.003596 | 0.00476 | 0.0003336 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p0 | 0.02 | 3 | 25 | c2p_en | -1.266 | -0.03295 | 0.03295 | 0.03081 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p0 | 0.02 | 3 | 25 | iovdd | 0.1053 | 0.07992 | 0.08086 | 0.005829 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p0 | 0.02 | 3 | 25 | iovss | 0.754 | 0.502 | 0.5077 | 0.284 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p0 | 0.02 | 3 | 25 | pad | 0.2425 | 0.1062 | 0.108 | 0.01354 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p0 | 0.02 | 3 | 25 | vdd | 1.374 | 0.06474 | 0.06474 | 0.04286 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p0 | 0.02 | 3 | 25 | vss | -0.8722 | -0.7236 | 0.7396 | 0.4799 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p0 | 0.02 | 10 | 25 | c2p | 0.09848 | 0.003596 | 0.00476 | 0.0003336 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p0 | 0.02 | 10 | 25 | c2p_en | -1.266 | -0.03295 | 0.03295 | 0.03081 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p0 | 0.02 | 10 | 25 | iovdd | 0.1054 | 0.07768 | 0.07862 | 0.005705 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p0 | 0.02 | 10 | 25 | iovss | 0.6345 | 0.4283 | 0.4327 | 0.2042 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p0 | 0.02 | 10 | 25 | pad | 0.2806 | 0.1829 | 0.1856 | 0.03622 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p0 | 0.02 | 10 | 25 | vdd | 1.374 | 0.06453 | 0.06453 | 0.04286 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p0 | 0.02 | 10 | 25 | vss | -0.8725 | -0.7241 | 0.7401 | 0.4806 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p0 | 0.2369 | 1 | 25 | c2p | 0.0819 | 0.003534 | 0.003677 | 0.0001768 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p0 | 0.2369 | 1 | 25 | c2p_en | -0.1543 | -0.03297 | 0.03297 | 0.003806 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p0 | 0.2369 | 1 | 25 | iovdd | 0.1051 | 0.08336 | 0.08393 | 0.005991 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p0 | 0.2369 | 1 | 25 | iovss | 0.8142 | 0.5492 | 0.5557 | 0.3382 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p0 | 0.2369 | 1 | 25 | pad | 0.1934 | 0.05411 | 0.05538 | 0.005041 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p0 | 0.2369 | 1 | 25 | vdd | 0.8533 | 0.06506 | 0.06507 | 0.02702 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p0 | 0.2369 | 1 | 25 | vss | -0.8721 | -0.7224 | 0.7327 | 0.4697 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p0 | 0.2369 | 3 | 25 | c2p | 0.0819 | 0.003534 | 0.003677 | 0.0001768 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p0 | 0.2369 | 3 | 25 | c2p_en | -0.1543 | -0.03297 | 0.03297 | 0.003806 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p0 | 0.2369 | 3 | 25 | iovdd | 0.1052 | 0.07973 | 0.0803 | 0.005798 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p0 | 0.2369 | 3 | 25 | iovss | 0.754 | 0.502 | 0.5076 | 0.284 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p0 | 0.2369 | 3 | 25 | pad | 0.2425 | 0.1062 | 0.1079 | 0.01354 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p0 | 0.2369 | 3 | 25 | vdd | 0.8533 | 0.06471 | 0.06471 | 0.02702 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p0 | 0.2369 | 3 | 25 | vss | -0.8722 | -0.7233 | 0.7336 | 0.4707 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p0 | 0.2369 | 10 | 25 | c2p | 0.0819 | 0.003534 | 0.003677 | 0.0001768 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p0 | 0.2369 | 10 | 25 | c2p_en | -0.1543 | -0.03297 | 0.03297 | 0.003806 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p0 | 0.2369 | 10 | 25 | iovdd | 0.1053 | 0.0775 | 0.07806 | 0.005675 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p0 | 0.2369 | 10 | 25 | iovss | 0.6345 | 0.4283 | 0.4326 | 0.2041 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p0 | 0.2369 | 10 | 25 | pad | 0.2806 | 0.1829 | 0.1855 | 0.03622 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p0 | 0.2369 | 10 | 25 | vdd | 0.8533 | 0.0645 | 0.0645 | 0.02702 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p0 | 0.2369 | 10 | 25 | vss | -0.8725 | -0.7238 | 0.7341 | 0.4714 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p0 | 2.5 | 1 | 25 | c2p | 0.02683 | 0.003531 | 0.003564 | 5.418e-05 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p0 | 2.5 | 1 | 25 | c2p_en | -0.03078 | -0.03297 | 0.03297 | 0.0004058 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p0 | 2.5 | 1 | 25 | iovdd | 0.1045 | 0.08267 | 0.08311 | 0.005911 | 0 |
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
| sg13g2_IOPadInOut30mA.10c2p_en.c2p0 | 2.5 | 10 | 25 | iovdd | 0.1046 | 0.07681 | 0.07725 | 0.005595 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p0 | 2.5 | 10 | 25 | iovss | 0.6345 | 0.4283 | 0.4325 | 0.2041 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p0 | 2.5 | 10 | 25 | pad | 0.2806 | 0.1829 | 0.1853 | 0.03622 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p0 | 2.5 | 10 | 25 | vdd | 0.5208 | 0.096 | 0.096 | 0.015 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p0 | 2.5 | 10 | 25 | vss | -0.871 | -0.7546 | 0.762 | 0.4658 | 0 |
