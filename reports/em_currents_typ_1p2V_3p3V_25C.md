# Electromigration currents at typ_1p2V_3p3V_25C

Written by `padrate write` from the store of a CI sample (padrate build --sample): 30 events in 61 CPU seconds. Each event is one input edge, simulated until its window closes (doc/method.md, Electromigration events), with every pin's current taken from its own source, the output's from its load capacitor, with dantenna's area and perimeter diodes at tt = 0 (doc/method.md, Diode models). Average, absolute-average and RMS currents are given at the reference frequency of 100 MHz (spec/em.toml), the event repeating at that frequency; the peak does not depend on it. Currents are into the cell. Temperatures outside the device models' stated range, -40 to 125 C, are marked extrapolated.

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
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut4mA.01c2p | 3 | 3 | 3 | none |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut4mA.10c2p | 3 | 3 | 3 | none |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut30mA.01c2p | 3 | 3 | 3 | none |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut30mA.10c2p | 3 | 3 | 3 | none |
| `(01 c2p -> 01 pad)` sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 3 | 3 | 3 | none |
| `(10 c2p -> 10 pad)` sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 3 | 3 | 3 | none |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 3 | 3 | 3 | none |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 3 | 3 | 3 | none |
| `(10 c2p_en)` sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 3 | 3 | 0 | fast 1e-09/2e-09: 3 |
| `(10 c2p_en)` sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 3 | 3 | 0 | fast 1e-09/2e-09: 3 |

Events left out: 0, since no recipe closed their windows or, where said, their added charge passed its bound. None is given a value.

## Own capacitance of the driven output

The output pin's capacitance at its final rail, with the driver holding it there, from the pin's small-signal admittance at the event's temperature (README, Electromigration events). Past the window's end each pin takes its part to that pin's rail times the output's distance to its rail, and the carrying supply the load and the parts to every other rail.

| vector | temperature (C) | own capacitance (pF) |
|---|---|---|
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut4mA.01c2p | 25 | 0.1532 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut4mA.01c2p | 85 | 0.1584 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut4mA.01c2p | 125 | 0.1617 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut4mA.10c2p | 25 | 0.1287 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut4mA.10c2p | 85 | 0.1330 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut4mA.10c2p | 125 | 0.1356 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut30mA.01c2p | 25 | 0.4831 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut30mA.01c2p | 85 | 0.4926 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut30mA.01c2p | 125 | 0.4997 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut30mA.10c2p | 25 | 0.2924 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut30mA.10c2p | 85 | 0.2981 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut30mA.10c2p | 125 | 0.3017 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 25 | 0.3055 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 85 | 0.3127 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 125 | 0.3177 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 25 | 0.2042 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 85 | 0.2092 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 125 | 0.2123 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 25 | 0.3055 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 85 | 0.3127 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 125 | 0.3177 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 25 | 0.2042 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 85 | 0.2092 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 125 | 0.2123 |

## Checks

| check | worst | bound |
|---|---|---|
| charges of all pins of an event added up, as a share of the largest | 0.001 % | 1 % |
| output pin's charge over the window against the load times its voltage change | 0.0043 % | 0.5 % |
| charge added past the window's end on the output and carrying pins, as a share of the pin's charge | 4.99 % (sg13g2_IOPadOut4mA.10c2p pad) | 5.5 % |

## Path currents

Each path on the pin that carries it alone; average, absolute average and RMS at 100 MHz.

| vector | slew (ns) | load (pF) | temperature (C) | path | pin | peak (mA) | charge (pC) | charge as magnitude (pC) | squared-current integral (mA^2 ns) | average (mA) | absolute average (mA) | RMS (mA) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut4mA.01c2p | 0.02 | 3 | 25 | short_circuit_rise | iovss | 0.2134 | -0.1208 | 0.2177 | 0.01608 | -0.01208 | 0.02177 | 0.0401 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut4mA.01c2p | 0.02 | 3 | 25 | charge | pad | -3.785 | -9.9 | 9.954 | 28.17 | -0.99 | 0.9954 | 1.678 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut4mA.01c2p | 0.02 | 3 | 25 | core_supply | vdd | -0.7062 | -0.008796 | 0.0139 | 0.007192 | -0.0008796 | 0.00139 | 0.02682 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut4mA.01c2p | 0.02 | 3 | 25 | gate_drive | vss | -2.315 | -0.5505 | 0.5505 | 0.3375 | -0.05505 | 0.05505 | 0.1837 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut4mA.01c2p | 0.02 | 3 | 85 | short_circuit_rise | iovss | 0.1819 | -0.1248 | 0.2208 | 0.01431 | -0.01248 | 0.02208 | 0.03783 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut4mA.01c2p | 0.02 | 3 | 85 | charge | pad | -3.353 | -9.9 | 9.951 | 24.92 | -0.99 | 0.9951 | 1.579 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut4mA.01c2p | 0.02 | 3 | 85 | core_supply | vdd | -0.6976 | -0.008622 | 0.01388 | 0.007038 | -0.0008622 | 0.001388 | 0.02653 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut4mA.01c2p | 0.02 | 3 | 85 | gate_drive | vss | -2.205 | -0.5608 | 0.5608 | 0.3063 | -0.05608 | 0.05608 | 0.175 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut4mA.01c2p | 0.02 | 3 | 125 | short_circuit_rise | iovss | 0.1633 | -0.1263 | 0.2217 | 0.0132 | -0.01263 | 0.02217 | 0.03633 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut4mA.01c2p | 0.02 | 3 | 125 | charge | pad | -3.11 | -9.9 | 9.948 | 23.08 | -0.99 | 0.9948 | 1.519 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut4mA.01c2p | 0.02 | 3 | 125 | core_supply | vdd | -0.6921 | -0.008428 | 0.01401 | 0.006952 | -0.0008428 | 0.001401 | 0.02637 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut4mA.01c2p | 0.02 | 3 | 125 | gate_drive | vss | -2.134 | -0.5692 | 0.5692 | 0.2889 | -0.05692 | 0.05692 | 0.17 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut4mA.10c2p | 0.02 | 3 | 25 | short_circuit_fall | iovdd | 0.8521 | 0.5815 | 0.5826 | 0.2361 | 0.05815 | 0.05826 | 0.1536 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut4mA.10c2p | 0.02 | 3 | 25 | discharge | pad | 3.806 | 9.9 | 9.932 | 29.58 | 0.99 | 0.9932 | 1.72 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut4mA.10c2p | 0.02 | 3 | 25 | core_supply | vdd | 1.964 | 0.04005 | 0.04008 | 0.03928 | 0.004005 | 0.004008 | 0.06268 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut4mA.10c2p | 0.02 | 3 | 85 | short_circuit_fall | iovdd | 0.7419 | 0.5885 | 0.5896 | 0.2094 | 0.05885 | 0.05896 | 0.1447 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut4mA.10c2p | 0.02 | 3 | 85 | discharge | pad | 3.275 | 9.9 | 9.931 | 25.07 | 0.99 | 0.9931 | 1.583 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut4mA.10c2p | 0.02 | 3 | 85 | core_supply | vdd | 1.911 | 0.04038 | 0.04038 | 0.03856 | 0.004038 | 0.004038 | 0.0621 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut4mA.10c2p | 0.02 | 3 | 125 | short_circuit_fall | iovdd | 0.6843 | 0.5907 | 0.5919 | 0.1951 | 0.05907 | 0.05919 | 0.1397 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut4mA.10c2p | 0.02 | 3 | 125 | discharge | pad | 2.976 | 9.9 | 9.931 | 22.57 | 0.99 | 0.9931 | 1.502 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut4mA.10c2p | 0.02 | 3 | 125 | core_supply | vdd | 1.888 | 0.04073 | 0.04073 | 0.03852 | 0.004073 | 0.004073 | 0.06206 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut30mA.01c2p | 0.02 | 14 | 25 | short_circuit_rise | iovss | 0.6194 | 0.1701 | 0.5868 | 0.1825 | 0.01701 | 0.05868 | 0.1351 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut30mA.01c2p | 0.02 | 14 | 25 | charge | pad | -23.82 | -46.2 | 46.42 | 795.6 | -4.62 | 4.642 | 8.92 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut30mA.01c2p | 0.02 | 14 | 25 | core_supply | vdd | -0.7061 | -0.008793 | 0.0139 | 0.007191 | -0.0008793 | 0.00139 | 0.02682 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut30mA.01c2p | 0.02 | 14 | 25 | gate_drive | vss | -2.32 | -2.584 | 2.584 | 2.718 | -0.2584 | 0.2584 | 0.5214 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut30mA.01c2p | 0.02 | 14 | 85 | short_circuit_rise | iovss | 0.5259 | 0.154 | 0.5751 | 0.1502 | 0.0154 | 0.05751 | 0.1225 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut30mA.01c2p | 0.02 | 14 | 85 | charge | pad | -20.87 | -46.2 | 46.41 | 697.8 | -4.62 | 4.641 | 8.354 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut30mA.01c2p | 0.02 | 14 | 85 | core_supply | vdd | -0.6974 | -0.008621 | 0.01388 | 0.007038 | -0.0008621 | 0.001388 | 0.02653 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut30mA.01c2p | 0.02 | 14 | 85 | gate_drive | vss | -2.21 | -2.596 | 2.596 | 2.429 | -0.2596 | 0.2596 | 0.4928 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut30mA.01c2p | 0.02 | 14 | 125 | short_circuit_rise | iovss | 0.4702 | 0.1436 | 0.565 | 0.1309 | 0.01436 | 0.0565 | 0.1144 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut30mA.01c2p | 0.02 | 14 | 125 | charge | pad | -19.2 | -46.2 | 46.41 | 641.9 | -4.62 | 4.641 | 8.012 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut30mA.01c2p | 0.02 | 14 | 125 | core_supply | vdd | -0.692 | -0.008436 | 0.014 | 0.006952 | -0.0008436 | 0.0014 | 0.02637 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut30mA.01c2p | 0.02 | 14 | 125 | gate_drive | vss | -2.138 | -2.607 | 2.607 | 2.252 | -0.2607 | 0.2607 | 0.4746 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut30mA.10c2p | 0.02 | 14 | 25 | short_circuit_fall | iovdd | 9.848 | 10.66 | 10.66 | 71.67 | 1.066 | 1.066 | 2.677 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut30mA.10c2p | 0.02 | 14 | 25 | discharge | pad | 23.49 | 46.2 | 46.31 | 798.2 | 4.62 | 4.631 | 8.934 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut30mA.10c2p | 0.02 | 14 | 25 | core_supply | vdd | 1.964 | 0.04004 | 0.04007 | 0.03929 | 0.004004 | 0.004007 | 0.06268 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut30mA.10c2p | 0.02 | 14 | 85 | short_circuit_fall | iovdd | 8.498 | 10.54 | 10.54 | 60.94 | 1.054 | 1.054 | 2.469 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut30mA.10c2p | 0.02 | 14 | 85 | discharge | pad | 19.99 | 46.2 | 46.3 | 678.2 | 4.62 | 4.63 | 8.235 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut30mA.10c2p | 0.02 | 14 | 85 | core_supply | vdd | 1.911 | 0.04037 | 0.04038 | 0.03857 | 0.004037 | 0.004038 | 0.0621 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut30mA.10c2p | 0.02 | 14 | 125 | short_circuit_fall | iovdd | 7.763 | 10.52 | 10.52 | 55.51 | 1.052 | 1.052 | 2.356 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut30mA.10c2p | 0.02 | 14 | 125 | discharge | pad | 18.04 | 46.2 | 46.3 | 611.2 | 4.62 | 4.63 | 7.818 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut30mA.10c2p | 0.02 | 14 | 125 | core_supply | vdd | 1.888 | 0.04072 | 0.04072 | 0.03852 | 0.004072 | 0.004072 | 0.06207 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02 | 3 | 25 | short_circuit_rise | iovss | 0.5639 | 0.04297 | 0.4181 | 0.1225 | 0.004297 | 0.04181 | 0.1107 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02 | 3 | 25 | charge | pad | -11.27 | -9.377 | 9.48 | 75.73 | -0.9377 | 0.948 | 2.752 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02 | 3 | 25 | core_supply | vdd | 1.032 | 0.03867 | 0.05694 | 0.03744 | 0.003867 | 0.005694 | 0.06119 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02 | 3 | 25 | gate_drive | vss | -2.243 | -1.558 | 1.558 | 1.416 | -0.1558 | 0.1558 | 0.3763 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02 | 3 | 85 | short_circuit_rise | iovss | 0.4757 | 0.03238 | 0.4115 | 0.1023 | 0.003238 | 0.04115 | 0.1011 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02 | 3 | 85 | charge | pad | -9.845 | -9.377 | 9.478 | 66.19 | -0.9377 | 0.9478 | 2.573 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02 | 3 | 85 | core_supply | vdd | 0.9921 | 0.03924 | 0.05752 | 0.03626 | 0.003924 | 0.005752 | 0.06022 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02 | 3 | 85 | gate_drive | vss | -2.144 | -1.572 | 1.572 | 1.267 | -0.1572 | 0.1572 | 0.3559 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02 | 3 | 125 | short_circuit_rise | iovss | 0.4234 | 0.02626 | 0.4054 | 0.09016 | 0.002626 | 0.04054 | 0.09495 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02 | 3 | 125 | charge | pad | -9.034 | -9.377 | 9.474 | 60.72 | -0.9377 | 0.9474 | 2.464 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02 | 3 | 125 | core_supply | vdd | 0.9683 | 0.03995 | 0.05831 | 0.03573 | 0.003995 | 0.005831 | 0.05978 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02 | 3 | 125 | gate_drive | vss | -2.08 | -1.583 | 1.583 | 1.178 | -0.1583 | 0.1583 | 0.3433 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02 | 3 | 25 | short_circuit_fall | iovdd | 5.593 | 3.405 | 3.405 | 12.22 | 0.3405 | 0.3405 | 1.105 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02 | 3 | 25 | discharge | pad | 11.18 | 9.378 | 9.449 | 76.61 | 0.9378 | 0.9449 | 2.768 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02 | 3 | 25 | core_supply | vdd | 1.636 | 0.09313 | 0.09313 | 0.06304 | 0.009313 | 0.009313 | 0.0794 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02 | 3 | 85 | short_circuit_fall | iovdd | 4.888 | 3.427 | 3.428 | 10.74 | 0.3427 | 0.3428 | 1.036 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02 | 3 | 85 | discharge | pad | 9.474 | 9.378 | 9.443 | 64.84 | 0.9378 | 0.9443 | 2.546 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02 | 3 | 85 | core_supply | vdd | 1.594 | 0.09426 | 0.09426 | 0.06267 | 0.009426 | 0.009426 | 0.07916 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02 | 3 | 125 | short_circuit_fall | iovdd | 4.505 | 3.462 | 3.462 | 10.01 | 0.3462 | 0.3462 | 1 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02 | 3 | 125 | discharge | pad | 8.523 | 9.378 | 9.44 | 58.28 | 0.9378 | 0.944 | 2.414 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02 | 3 | 125 | core_supply | vdd | 1.576 | 0.09544 | 0.09544 | 0.06321 | 0.009544 | 0.009544 | 0.0795 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02 | 3 | 25 | short_circuit_rise | iovss | -0.2255 | -0.1934 | 0.1941 | 0.0308 | -0.01934 | 0.01941 | 0.0555 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02 | 3 | 25 | charge | pad | -11.22 | -9.377 | 9.42 | 74.75 | -0.9377 | 0.942 | 2.734 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02 | 3 | 25 | core_supply | vdd | -0.6083 | 0.01755 | 0.03638 | 0.01486 | 0.001755 | 0.003638 | 0.03854 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02 | 3 | 25 | gate_drive | vss | -1.806 | -1.126 | 1.126 | 0.6567 | -0.1126 | 0.1126 | 0.2563 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02 | 3 | 85 | short_circuit_rise | iovss | -0.2036 | -0.1975 | 0.1982 | 0.02846 | -0.01975 | 0.01982 | 0.05334 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02 | 3 | 85 | charge | pad | -9.795 | -9.377 | 9.415 | 65.27 | -0.9377 | 0.9415 | 2.555 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02 | 3 | 85 | core_supply | vdd | -0.6011 | 0.0181 | 0.03672 | 0.01444 | 0.00181 | 0.003672 | 0.038 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02 | 3 | 85 | gate_drive | vss | -1.734 | -1.135 | 1.135 | 0.5866 | -0.1135 | 0.1135 | 0.2422 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02 | 3 | 125 | short_circuit_rise | iovss | -0.1895 | -0.1991 | 0.1998 | 0.02675 | -0.01991 | 0.01998 | 0.05172 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02 | 3 | 125 | charge | pad | -8.984 | -9.376 | 9.411 | 59.83 | -0.9376 | 0.9411 | 2.446 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02 | 3 | 125 | core_supply | vdd | -0.5965 | 0.01873 | 0.03723 | 0.01426 | 0.001873 | 0.003723 | 0.03776 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02 | 3 | 125 | gate_drive | vss | -1.684 | -1.144 | 1.144 | 0.5455 | -0.1144 | 0.1144 | 0.2336 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02 | 3 | 25 | short_circuit_fall | iovdd | 0.7671 | 0.7378 | 0.7384 | 0.3909 | 0.07378 | 0.07384 | 0.1977 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02 | 3 | 25 | discharge | pad | 12.65 | 9.378 | 9.396 | 89.7 | 0.9378 | 0.9396 | 2.995 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02 | 3 | 25 | core_supply | vdd | -0.6819 | 0.02911 | 0.05346 | 0.01744 | 0.002911 | 0.005346 | 0.04176 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02 | 3 | 85 | short_circuit_fall | iovdd | 0.6842 | 0.7444 | 0.745 | 0.3456 | 0.07444 | 0.0745 | 0.1859 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02 | 3 | 85 | discharge | pad | 10.85 | 9.377 | 9.394 | 76.22 | 0.9377 | 0.9394 | 2.761 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02 | 3 | 85 | core_supply | vdd | -0.6723 | 0.02999 | 0.05405 | 0.01725 | 0.002999 | 0.005405 | 0.04153 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02 | 3 | 125 | short_circuit_fall | iovdd | 0.6375 | 0.7473 | 0.7479 | 0.3197 | 0.07473 | 0.07479 | 0.1788 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02 | 3 | 125 | discharge | pad | 9.841 | 9.376 | 9.392 | 68.79 | 0.9376 | 0.9392 | 2.623 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02 | 3 | 125 | core_supply | vdd | -0.6666 | 0.03086 | 0.05478 | 0.01731 | 0.003086 | 0.005478 | 0.04161 |
| `(10 c2p_en)` sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02 | 3 | 25 | core_supply | vdd | 1.734 | 0.06521 | 0.06526 | 0.05632 | 0.006521 | 0.006526 | 0.07504 |
| `(10 c2p_en)` sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02 | 3 | 85 | core_supply | vdd | 1.691 | 0.0655 | 0.06551 | 0.05516 | 0.00655 | 0.006551 | 0.07427 |
| `(10 c2p_en)` sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02 | 3 | 125 | core_supply | vdd | 1.674 | 0.06594 | 0.06594 | 0.05499 | 0.006594 | 0.006594 | 0.07416 |
| `(10 c2p_en)` sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02 | 3 | 25 | core_supply | vdd | 1.374 | 0.06432 | 0.06433 | 0.04286 | 0.006432 | 0.006433 | 0.06547 |
| `(10 c2p_en)` sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02 | 3 | 85 | core_supply | vdd | 1.343 | 0.06456 | 0.06457 | 0.04197 | 0.006456 | 0.006457 | 0.06478 |
| `(10 c2p_en)` sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02 | 3 | 125 | core_supply | vdd | 1.329 | 0.06495 | 0.06496 | 0.04171 | 0.006495 | 0.006496 | 0.06458 |

## Pin currents

Every pin of every event, since the limits apply to conductors.

| vector | slew (ns) | load (pF) | temperature (C) | pin | peak (mA) | charge (pC) | charge as magnitude (pC) | squared-current integral (mA^2 ns) | added charge (pC) |
|---|---|---|---|---|---|---|---|---|---|
| sg13g2_IOPadOut4mA.01c2p | 0.02 | 3 | 25 | c2p | 2.052 | 0.04791 | 0.04829 | 0.05958 | 4.2e-19 |
| sg13g2_IOPadOut4mA.01c2p | 0.02 | 3 | 25 | iovdd | 3.887 | 10.53 | 10.53 | 30.21 | 0.505 |
| sg13g2_IOPadOut4mA.01c2p | 0.02 | 3 | 25 | iovss | 0.2134 | -0.1208 | 0.2177 | 0.01608 | -0.00698 |
| sg13g2_IOPadOut4mA.01c2p | 0.02 | 3 | 25 | pad | -3.785 | -9.9 | 9.954 | 28.17 | -0.492 |
| sg13g2_IOPadOut4mA.01c2p | 0.02 | 3 | 25 | vdd | -0.7062 | -0.008796 | 0.0139 | 0.007192 | 1.86e-19 |
| sg13g2_IOPadOut4mA.01c2p | 0.02 | 3 | 25 | vss | -2.315 | -0.5505 | 0.5505 | 0.3375 | -0.00663 |
| sg13g2_IOPadOut4mA.01c2p | 0.02 | 3 | 85 | c2p | 1.975 | 0.0481 | 0.04831 | 0.05868 | -4.83e-18 |
| sg13g2_IOPadOut4mA.01c2p | 0.02 | 3 | 85 | iovdd | 3.448 | 10.55 | 10.55 | 26.77 | 0.505 |
| sg13g2_IOPadOut4mA.01c2p | 0.02 | 3 | 85 | iovss | 0.1819 | -0.1248 | 0.2208 | 0.01431 | -0.00705 |
| sg13g2_IOPadOut4mA.01c2p | 0.02 | 3 | 85 | pad | -3.353 | -9.9 | 9.951 | 24.92 | -0.492 |
| sg13g2_IOPadOut4mA.01c2p | 0.02 | 3 | 85 | vdd | -0.6976 | -0.008622 | 0.01388 | 0.007038 | 3.51e-18 |
| sg13g2_IOPadOut4mA.01c2p | 0.02 | 3 | 85 | vss | -2.205 | -0.5608 | 0.5608 | 0.3063 | -0.00661 |
| sg13g2_IOPadOut4mA.01c2p | 0.02 | 3 | 125 | c2p | 1.925 | 0.04829 | 0.04835 | 0.05822 | -6.22e-17 |
| sg13g2_IOPadOut4mA.01c2p | 0.02 | 3 | 125 | iovdd | 3.201 | 10.56 | 10.56 | 24.83 | 0.506 |
| sg13g2_IOPadOut4mA.01c2p | 0.02 | 3 | 125 | iovss | 0.1633 | -0.1263 | 0.2217 | 0.0132 | -0.00704 |
| sg13g2_IOPadOut4mA.01c2p | 0.02 | 3 | 125 | pad | -3.11 | -9.9 | 9.948 | 23.08 | -0.492 |
| sg13g2_IOPadOut4mA.01c2p | 0.02 | 3 | 125 | vdd | -0.6921 | -0.008428 | 0.01401 | 0.006952 | 2.01e-17 |
| sg13g2_IOPadOut4mA.01c2p | 0.02 | 3 | 125 | vss | -2.134 | -0.5692 | 0.5692 | 0.2889 | -0.0066 |
| sg13g2_IOPadOut4mA.10c2p | 0.02 | 3 | 25 | c2p | -1.894 | -0.04795 | 0.0483 | 0.05509 | -3.31e-19 |
| sg13g2_IOPadOut4mA.10c2p | 0.02 | 3 | 25 | iovdd | 0.8521 | 0.5815 | 0.5826 | 0.2361 | 0.00977 |
| sg13g2_IOPadOut4mA.10c2p | 0.02 | 3 | 25 | iovss | -3.906 | -10.3 | 10.3 | 31.64 | -0.499 |
| sg13g2_IOPadOut4mA.10c2p | 0.02 | 3 | 25 | pad | 3.806 | 9.9 | 9.932 | 29.58 | 0.489 |
| sg13g2_IOPadOut4mA.10c2p | 0.02 | 3 | 25 | vdd | 1.964 | 0.04005 | 0.04008 | 0.03928 | -3.95e-12 |
| sg13g2_IOPadOut4mA.10c2p | 0.02 | 3 | 25 | vss | 0.96 | -0.1771 | 0.2065 | 0.06608 | 6.3e-11 |
| sg13g2_IOPadOut4mA.10c2p | 0.02 | 3 | 85 | c2p | -1.863 | -0.04811 | 0.04831 | 0.05503 | -4.86e-19 |
| sg13g2_IOPadOut4mA.10c2p | 0.02 | 3 | 85 | iovdd | 0.7419 | 0.5885 | 0.5896 | 0.2094 | 0.00993 |
| sg13g2_IOPadOut4mA.10c2p | 0.02 | 3 | 85 | iovss | -3.366 | -10.3 | 10.3 | 26.86 | -0.504 |
| sg13g2_IOPadOut4mA.10c2p | 0.02 | 3 | 85 | pad | 3.275 | 9.9 | 9.931 | 25.07 | 0.494 |
| sg13g2_IOPadOut4mA.10c2p | 0.02 | 3 | 85 | vdd | 1.911 | 0.04038 | 0.04038 | 0.03856 | -5.55e-12 |
| sg13g2_IOPadOut4mA.10c2p | 0.02 | 3 | 85 | vss | 0.947 | -0.1787 | 0.2078 | 0.05966 | 1.02e-10 |
| sg13g2_IOPadOut4mA.10c2p | 0.02 | 3 | 125 | c2p | -1.849 | -0.04827 | 0.0484 | 0.05533 | -2.72e-19 |
| sg13g2_IOPadOut4mA.10c2p | 0.02 | 3 | 125 | iovdd | 0.6843 | 0.5907 | 0.5919 | 0.1951 | 0.00988 |
| sg13g2_IOPadOut4mA.10c2p | 0.02 | 3 | 125 | iovss | -3.062 | -10.3 | 10.31 | 24.21 | -0.504 |
| sg13g2_IOPadOut4mA.10c2p | 0.02 | 3 | 125 | pad | 2.976 | 9.9 | 9.931 | 22.57 | 0.494 |
| sg13g2_IOPadOut4mA.10c2p | 0.02 | 3 | 125 | vdd | 1.888 | 0.04073 | 0.04073 | 0.03852 | -6.7e-12 |
| sg13g2_IOPadOut4mA.10c2p | 0.02 | 3 | 125 | vss | 0.9377 | -0.1782 | 0.2071 | 0.05594 | 2.42e-10 |
| sg13g2_IOPadOut30mA.01c2p | 0.02 | 14 | 25 | c2p | 2.051 | 0.04791 | 0.0483 | 0.05957 | 5.55e-18 |
| sg13g2_IOPadOut30mA.01c2p | 0.02 | 14 | 25 | iovdd | 24.25 | 48.57 | 48.58 | 841.9 | 2.34 |
| sg13g2_IOPadOut30mA.01c2p | 0.02 | 14 | 25 | iovss | 0.6194 | 0.1701 | 0.5868 | 0.1825 | -0.00904 |
| sg13g2_IOPadOut30mA.01c2p | 0.02 | 14 | 25 | pad | -23.82 | -46.2 | 46.42 | 795.6 | -2.28 |
| sg13g2_IOPadOut30mA.01c2p | 0.02 | 14 | 25 | vdd | -0.7061 | -0.008793 | 0.0139 | 0.007191 | 1.53e-18 |
| sg13g2_IOPadOut30mA.01c2p | 0.02 | 14 | 25 | vss | -2.32 | -2.584 | 2.584 | 2.718 | -0.0494 |
| sg13g2_IOPadOut30mA.01c2p | 0.02 | 14 | 85 | c2p | 1.974 | 0.0481 | 0.04831 | 0.05867 | -3.09e-17 |
| sg13g2_IOPadOut30mA.01c2p | 0.02 | 14 | 85 | iovdd | 21.26 | 48.6 | 48.6 | 739.1 | 2.34 |
| sg13g2_IOPadOut30mA.01c2p | 0.02 | 14 | 85 | iovss | 0.5259 | 0.154 | 0.5751 | 0.1502 | -0.00915 |
| sg13g2_IOPadOut30mA.01c2p | 0.02 | 14 | 85 | pad | -20.87 | -46.2 | 46.41 | 697.8 | -2.28 |
| sg13g2_IOPadOut30mA.01c2p | 0.02 | 14 | 85 | vdd | -0.6974 | -0.008621 | 0.01388 | 0.007038 | 2.65e-17 |
| sg13g2_IOPadOut30mA.01c2p | 0.02 | 14 | 85 | vss | -2.21 | -2.596 | 2.596 | 2.429 | -0.0494 |
| sg13g2_IOPadOut30mA.01c2p | 0.02 | 14 | 125 | c2p | 1.924 | 0.04829 | 0.04835 | 0.05821 | -4.6e-16 |
| sg13g2_IOPadOut30mA.01c2p | 0.02 | 14 | 125 | iovdd | 19.56 | 48.62 | 48.63 | 680.3 | 2.36 |
| sg13g2_IOPadOut30mA.01c2p | 0.02 | 14 | 125 | iovss | 0.4702 | 0.1436 | 0.565 | 0.1309 | -0.00923 |
| sg13g2_IOPadOut30mA.01c2p | 0.02 | 14 | 125 | pad | -19.2 | -46.2 | 46.41 | 641.9 | -2.3 |
| sg13g2_IOPadOut30mA.01c2p | 0.02 | 14 | 125 | vdd | -0.692 | -0.008436 | 0.014 | 0.006952 | 1.52e-16 |
| sg13g2_IOPadOut30mA.01c2p | 0.02 | 14 | 125 | vss | -2.138 | -2.607 | 2.607 | 2.252 | -0.0497 |
| sg13g2_IOPadOut30mA.10c2p | 0.02 | 14 | 25 | c2p | -1.894 | -0.04795 | 0.04829 | 0.05509 | -3.6e-18 |
| sg13g2_IOPadOut30mA.10c2p | 0.02 | 14 | 25 | iovdd | 9.848 | 10.66 | 10.66 | 71.67 | 0.0354 |
| sg13g2_IOPadOut30mA.10c2p | 0.02 | 14 | 25 | iovss | -27.45 | -56.7 | 56.71 | 1220 | -2.32 |
| sg13g2_IOPadOut30mA.10c2p | 0.02 | 14 | 25 | pad | 23.49 | 46.2 | 46.31 | 798.2 | 2.29 |
| sg13g2_IOPadOut30mA.10c2p | 0.02 | 14 | 25 | vdd | 1.964 | 0.04004 | 0.04007 | 0.03929 | -2.97e-11 |
| sg13g2_IOPadOut30mA.10c2p | 0.02 | 14 | 25 | vss | 0.958 | -0.1497 | 0.1791 | 0.04638 | 2.09e-09 |
| sg13g2_IOPadOut30mA.10c2p | 0.02 | 14 | 85 | c2p | -1.863 | -0.04811 | 0.04831 | 0.05503 | -5.47e-18 |
| sg13g2_IOPadOut30mA.10c2p | 0.02 | 14 | 85 | iovdd | 8.498 | 10.54 | 10.54 | 60.94 | 0.0352 |
| sg13g2_IOPadOut30mA.10c2p | 0.02 | 14 | 85 | iovss | -23.61 | -56.58 | 56.58 | 1037 | -2.31 |
| sg13g2_IOPadOut30mA.10c2p | 0.02 | 14 | 85 | pad | 19.99 | 46.2 | 46.3 | 678.2 | 2.27 |
| sg13g2_IOPadOut30mA.10c2p | 0.02 | 14 | 85 | vdd | 1.911 | 0.04037 | 0.04038 | 0.03857 | -4.1e-11 |
| sg13g2_IOPadOut30mA.10c2p | 0.02 | 14 | 85 | vss | 0.9451 | -0.1494 | 0.1785 | 0.04139 | 2.74e-09 |
| sg13g2_IOPadOut30mA.10c2p | 0.02 | 14 | 125 | c2p | -1.849 | -0.04827 | 0.0484 | 0.05533 | -4.63e-18 |
| sg13g2_IOPadOut30mA.10c2p | 0.02 | 14 | 125 | iovdd | 7.763 | 10.52 | 10.52 | 55.51 | 0.0353 |
| sg13g2_IOPadOut30mA.10c2p | 0.02 | 14 | 125 | iovss | -21.46 | -56.56 | 56.57 | 936.9 | -2.32 |
| sg13g2_IOPadOut30mA.10c2p | 0.02 | 14 | 125 | pad | 18.04 | 46.2 | 46.3 | 611.2 | 2.29 |
| sg13g2_IOPadOut30mA.10c2p | 0.02 | 14 | 125 | vdd | 1.888 | 0.04072 | 0.04072 | 0.03852 | -4.99e-11 |
| sg13g2_IOPadOut30mA.10c2p | 0.02 | 14 | 125 | vss | 0.9359 | -0.148 | 0.1769 | 0.03858 | 4.09e-09 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02 | 3 | 25 | c2p | 1.591 | 0.03965 | 0.03965 | 0.04269 | 3.79e-21 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02 | 3 | 25 | c2p_en | 0.4591 | 0.009087 | 0.01053 | 0.002016 | 9.72e-21 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02 | 3 | 25 | iovdd | 11.93 | 10.81 | 10.81 | 88.98 | 0.00128 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02 | 3 | 25 | iovss | 0.5639 | 0.04297 | 0.4181 | 0.1225 | -2.03e-05 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02 | 3 | 25 | pad | -11.27 | -9.377 | 9.48 | 75.73 | -0.00119 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02 | 3 | 25 | vdd | 1.032 | 0.03867 | 0.05694 | 0.03744 | -2.3e-20 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02 | 3 | 25 | vss | -2.243 | -1.558 | 1.558 | 1.416 | -6.77e-05 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02 | 3 | 85 | c2p | 1.541 | 0.03974 | 0.03974 | 0.04242 | 7.6e-21 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02 | 3 | 85 | c2p_en | 0.4262 | 0.009077 | 0.01037 | 0.001844 | 1.92e-20 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02 | 3 | 85 | iovdd | 10.43 | 10.83 | 10.83 | 77.99 | 0.00116 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02 | 3 | 85 | iovss | 0.4757 | 0.03238 | 0.4115 | 0.1023 | -1.86e-05 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02 | 3 | 85 | pad | -9.845 | -9.377 | 9.478 | 66.19 | -0.00108 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02 | 3 | 85 | vdd | 0.9921 | 0.03924 | 0.05752 | 0.03626 | -6.25e-19 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02 | 3 | 85 | vss | -2.144 | -1.572 | 1.572 | 1.267 | -6.13e-05 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02 | 3 | 125 | c2p | 1.51 | 0.03984 | 0.03984 | 0.04229 | 1.15e-20 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02 | 3 | 125 | c2p_en | 0.4059 | 0.009078 | 0.01028 | 0.001731 | 2.97e-20 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02 | 3 | 125 | iovdd | 9.575 | 10.85 | 10.85 | 71.68 | 0.00111 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02 | 3 | 125 | iovss | 0.4234 | 0.02626 | 0.4054 | 0.09016 | -1.78e-05 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02 | 3 | 125 | pad | -9.034 | -9.377 | 9.474 | 60.72 | -0.00103 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02 | 3 | 125 | vdd | 0.9683 | 0.03995 | 0.05831 | 0.03573 | -3.56e-18 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02 | 3 | 125 | vss | -2.08 | -1.583 | 1.583 | 1.178 | -5.85e-05 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02 | 3 | 25 | c2p | -1.388 | -0.03984 | 0.03984 | 0.03785 | -7.03e-19 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02 | 3 | 25 | c2p_en | -0.2941 | -0.008872 | 0.01013 | 0.001517 | -1.59e-19 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02 | 3 | 25 | iovdd | 5.593 | 3.405 | 3.405 | 12.22 | 0.00934 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02 | 3 | 25 | iovss | -14.11 | -12.62 | 12.62 | 138 | -0.21 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02 | 3 | 25 | pad | 11.18 | 9.378 | 9.449 | 76.61 | 0.201 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02 | 3 | 25 | vdd | 1.636 | 0.09313 | 0.09313 | 0.06304 | -6.86e-12 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02 | 3 | 25 | vss | 0.7198 | -0.2101 | 0.2331 | 0.07249 | 2.81e-10 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02 | 3 | 85 | c2p | -1.36 | -0.03993 | 0.03993 | 0.03783 | -2.29e-18 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02 | 3 | 85 | c2p_en | -0.2825 | -0.008987 | 0.01019 | 0.00145 | -1.15e-18 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02 | 3 | 85 | iovdd | 4.888 | 3.427 | 3.428 | 10.74 | 0.0109 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02 | 3 | 85 | iovss | -12.14 | -12.64 | 12.64 | 118 | -0.245 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02 | 3 | 85 | pad | 9.474 | 9.378 | 9.443 | 64.84 | 0.234 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02 | 3 | 85 | vdd | 1.594 | 0.09426 | 0.09426 | 0.06267 | -1.11e-11 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02 | 3 | 85 | vss | 0.7065 | -0.2108 | 0.2338 | 0.06683 | 4.52e-10 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02 | 3 | 125 | c2p | -1.343 | -0.04002 | 0.04002 | 0.03797 | -2.61e-18 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02 | 3 | 125 | c2p_en | -0.2762 | -0.00907 | 0.01023 | 0.001417 | -6.68e-19 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02 | 3 | 125 | iovdd | 4.505 | 3.462 | 3.462 | 10.01 | 0.0117 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02 | 3 | 125 | iovss | -11.04 | -12.68 | 12.68 | 107.1 | -0.263 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02 | 3 | 125 | pad | 8.523 | 9.378 | 9.44 | 58.28 | 0.251 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02 | 3 | 125 | vdd | 1.576 | 0.09544 | 0.09544 | 0.06321 | -1.44e-11 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02 | 3 | 125 | vss | 0.6991 | -0.2104 | 0.2332 | 0.06408 | 8.26e-10 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02 | 3 | 25 | c2p | 0.1634 | 0.003788 | 0.004793 | 0.0003636 | 3.03e-21 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02 | 3 | 25 | c2p_en | 1.516 | 0.04077 | 0.04079 | 0.04065 | 7.76e-21 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02 | 3 | 25 | iovdd | 11.87 | 10.63 | 10.63 | 87.65 | 0.00102 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02 | 3 | 25 | iovss | -0.2255 | -0.1934 | 0.1941 | 0.0308 | -1.62e-05 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02 | 3 | 25 | pad | -11.22 | -9.377 | 9.42 | 74.75 | -0.000948 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02 | 3 | 25 | vdd | -0.6083 | 0.01755 | 0.03638 | 0.01486 | -1.83e-20 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02 | 3 | 25 | vss | -1.806 | -1.126 | 1.126 | 0.6567 | -5.4e-05 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02 | 3 | 85 | c2p | 0.1531 | 0.00388 | 0.004901 | 0.0003472 | 6.15e-21 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02 | 3 | 85 | c2p_en | 1.47 | 0.04076 | 0.04078 | 0.04021 | 1.55e-20 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02 | 3 | 85 | iovdd | 10.38 | 10.65 | 10.65 | 76.72 | 0.000937 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02 | 3 | 85 | iovss | -0.2036 | -0.1975 | 0.1982 | 0.02846 | -1.51e-05 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02 | 3 | 85 | pad | -9.795 | -9.377 | 9.415 | 65.27 | -0.000873 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02 | 3 | 85 | vdd | -0.6011 | 0.0181 | 0.03672 | 0.01444 | -5.05e-19 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02 | 3 | 85 | vss | -1.734 | -1.135 | 1.135 | 0.5866 | -4.96e-05 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02 | 3 | 125 | c2p | 0.1462 | 0.003942 | 0.004983 | 0.000336 | 9.06e-21 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02 | 3 | 125 | c2p_en | 1.438 | 0.0408 | 0.04081 | 0.03994 | 2.34e-20 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02 | 3 | 125 | iovdd | 9.525 | 10.66 | 10.66 | 70.44 | 0.000872 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02 | 3 | 125 | iovss | -0.1895 | -0.1991 | 0.1998 | 0.02675 | -1.4e-05 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02 | 3 | 125 | pad | -8.984 | -9.376 | 9.411 | 59.83 | -0.000812 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02 | 3 | 125 | vdd | -0.5965 | 0.01873 | 0.03723 | 0.01426 | -2.8e-18 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02 | 3 | 125 | vss | -1.684 | -1.144 | 1.144 | 0.5455 | -4.6e-05 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02 | 3 | 25 | c2p | -0.07981 | -0.004455 | 0.005866 | 0.0002256 | -9.34e-19 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02 | 3 | 25 | c2p_en | 1.326 | 0.03191 | 0.0332 | 0.03356 | -2.11e-19 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02 | 3 | 25 | iovdd | 0.7671 | 0.7378 | 0.7384 | 0.3909 | 0.0124 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02 | 3 | 25 | iovss | -13.22 | -10.03 | 10.03 | 99.83 | -0.279 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02 | 3 | 25 | pad | 12.65 | 9.378 | 9.396 | 89.7 | 0.267 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02 | 3 | 25 | vdd | -0.6819 | 0.02911 | 0.05346 | 0.01744 | -9.1e-12 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02 | 3 | 25 | vss | -1.259 | -0.1462 | 0.1462 | 0.03914 | 3.73e-10 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02 | 3 | 85 | c2p | -0.07902 | -0.004534 | 0.0059 | 0.000213 | -3.09e-18 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02 | 3 | 85 | c2p_en | 1.287 | 0.03181 | 0.03313 | 0.03332 | -1.55e-18 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02 | 3 | 85 | iovdd | 0.6842 | 0.7444 | 0.745 | 0.3456 | 0.0147 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02 | 3 | 85 | iovss | -11.34 | -10.03 | 10.03 | 84.98 | -0.331 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02 | 3 | 85 | pad | 10.85 | 9.377 | 9.394 | 76.22 | 0.316 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02 | 3 | 85 | vdd | -0.6723 | 0.02999 | 0.05405 | 0.01725 | -1.5e-11 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02 | 3 | 85 | vss | -1.211 | -0.147 | 0.147 | 0.03697 | 6.11e-10 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02 | 3 | 125 | c2p | -0.07826 | -0.004589 | 0.005912 | 0.0002059 | -3.5e-18 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02 | 3 | 125 | c2p_en | 1.261 | 0.03177 | 0.03309 | 0.03322 | -8.95e-19 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02 | 3 | 125 | iovdd | 0.6375 | 0.7473 | 0.7479 | 0.3197 | 0.0157 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02 | 3 | 125 | iovss | -10.3 | -10.03 | 10.04 | 76.76 | -0.352 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02 | 3 | 125 | pad | 9.841 | 9.376 | 9.392 | 68.79 | 0.337 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02 | 3 | 125 | vdd | -0.6666 | 0.03086 | 0.05478 | 0.01731 | -1.93e-11 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02 | 3 | 125 | vss | -1.179 | -0.1471 | 0.1471 | 0.03586 | 1.11e-09 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02 | 3 | 25 | c2p | -0.146 | -0.002922 | 0.00372 | 0.0002467 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02 | 3 | 25 | c2p_en | -1.417 | -0.04101 | 0.04104 | 0.03934 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02 | 3 | 25 | iovdd | 0.241 | 0.2404 | 0.241 | 0.03387 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02 | 3 | 25 | iovss | -0.002486 | -0.00274 | 0.002763 | 4.654e-06 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02 | 3 | 25 | pad | -0.1816 | -0.1605 | 0.162 | 0.01749 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02 | 3 | 25 | vdd | 1.734 | 0.06521 | 0.06526 | 0.05632 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02 | 3 | 25 | vss | 0.7396 | -0.09851 | 0.1213 | 0.03151 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02 | 3 | 85 | c2p | -0.1448 | -0.002901 | 0.003723 | 0.0002404 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02 | 3 | 85 | c2p_en | -1.395 | -0.04098 | 0.041 | 0.03922 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02 | 3 | 85 | iovdd | 0.2084 | 0.24 | 0.2406 | 0.02946 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02 | 3 | 85 | iovss | -0.002282 | -0.002773 | 0.002797 | 4.188e-06 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02 | 3 | 85 | pad | -0.1583 | -0.1604 | 0.1619 | 0.01507 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02 | 3 | 85 | vdd | 1.691 | 0.0655 | 0.06551 | 0.05516 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02 | 3 | 85 | vss | 0.7238 | -0.0984 | 0.1207 | 0.0296 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02 | 3 | 125 | c2p | -0.145 | -0.002891 | 0.003727 | 0.0002386 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02 | 3 | 125 | c2p_en | -1.385 | -0.041 | 0.04102 | 0.03933 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02 | 3 | 125 | iovdd | 0.1918 | 0.2387 | 0.2393 | 0.02694 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02 | 3 | 125 | iovss | -0.002154 | -0.002773 | 0.002796 | 3.846e-06 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02 | 3 | 125 | pad | -0.1458 | -0.1599 | 0.1614 | 0.01363 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02 | 3 | 125 | vdd | 1.674 | 0.06594 | 0.06594 | 0.05499 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02 | 3 | 125 | vss | 0.7112 | -0.09802 | 0.1199 | 0.0286 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02 | 3 | 25 | c2p | 0.09848 | 0.003596 | 0.004761 | 0.0003336 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02 | 3 | 25 | c2p_en | -1.266 | -0.03295 | 0.03295 | 0.03081 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02 | 3 | 25 | iovdd | 0.1242 | 0.08211 | 0.08301 | 0.006807 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02 | 3 | 25 | iovss | 0.5319 | 0.2358 | 0.2399 | 0.09234 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02 | 3 | 25 | pad | 0.2491 | 0.08926 | 0.0916 | 0.01392 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02 | 3 | 25 | vdd | 1.374 | 0.06432 | 0.06433 | 0.04286 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02 | 3 | 25 | vss | -0.8536 | -0.4422 | 0.4581 | 0.2452 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02 | 3 | 85 | c2p | 0.09188 | 0.003571 | 0.004693 | 0.0003115 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02 | 3 | 85 | c2p_en | -1.251 | -0.03295 | 0.03295 | 0.03078 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02 | 3 | 85 | iovdd | 0.112 | 0.08504 | 0.08592 | 0.006277 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02 | 3 | 85 | iovss | 0.4589 | 0.2339 | 0.2378 | 0.07845 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02 | 3 | 85 | pad | 0.2032 | 0.09187 | 0.09407 | 0.01252 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02 | 3 | 85 | vdd | 1.343 | 0.06456 | 0.06457 | 0.04197 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02 | 3 | 85 | vss | -0.8174 | -0.446 | 0.4619 | 0.2178 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02 | 3 | 125 | c2p | 0.08784 | 0.003559 | 0.004653 | 0.0002962 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02 | 3 | 125 | c2p_en | -1.243 | -0.03298 | 0.03298 | 0.03088 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02 | 3 | 125 | iovdd | 0.1055 | 0.08738 | 0.08826 | 0.006033 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02 | 3 | 125 | iovss | 0.4166 | 0.2335 | 0.2372 | 0.07067 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02 | 3 | 125 | pad | 0.1778 | 0.09311 | 0.09524 | 0.01153 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02 | 3 | 125 | vdd | 1.329 | 0.06495 | 0.06496 | 0.04171 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02 | 3 | 125 | vss | -0.7922 | -0.4495 | 0.4653 | 0.2019 | 0 |
