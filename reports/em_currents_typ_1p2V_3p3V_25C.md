# Electromigration currents at typ_1p2V_3p3V_25C

Written by `padrate write` from the store of a CI sample (padrate build --sample): 30 events in 1753 CPU seconds. Each event is one input edge, simulated until its window closes (README, Electromigration events), with every pin's current taken from its own source, the output's from its load capacitor. Average, absolute-average and RMS currents are given at the reference frequency of 100 MHz (spec/em.toml), the event repeating at that frequency; the peak does not depend on it. Currents are into the cell. Temperatures outside the device models' stated range, -40 to 125 C, are marked extrapolated.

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
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut4mA.01c2p | 3 | 1 | 0 | fast 2e-09/4e-09: 1 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut4mA.10c2p | 3 | 3 | 0 | alternate 5e-09/1e-08: 1, loose 1.5e-08/3e-08: 1, loose 1e-08/2e-08: 1 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut30mA.01c2p | 3 | 1 | 0 | fast 2e-09/4e-09: 1 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut30mA.10c2p | 3 | 2 | 0 | loose 1e-08/2e-08: 1, loose 5e-09/1e-08: 1 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 3 | 2 | 0 | fast 2e-09/4e-09: 2 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 3 | 3 | 0 | loose 1.5e-08/3e-08: 1, loose 1e-08/2e-08: 1, loose 5e-09/1e-08: 1 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 3 | 1 | 1 | none |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 3 | 3 | 0 | loose 1.5e-08/3e-08: 1, loose 1e-08/2e-08: 1, loose 5e-09/1e-08: 1 |
| `(10 c2p_en)` sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 3 | 3 | 0 | fast 1e-09/2e-09: 3 |
| `(10 c2p_en)` sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 3 | 3 | 0 | fast 1e-09/2e-09: 3 |

Events left out: 8, since no recipe closed their windows or, where said, their added charge passed its bound. None is given a value.
- sg13g2_IOPadOut4mA.01c2p slew 0.02 ns, load 3 pF, 85 C
- sg13g2_IOPadOut4mA.01c2p slew 0.02 ns, load 3 pF, 125 C
- sg13g2_IOPadOut30mA.01c2p slew 0.02 ns, load 14 pF, 85 C
- sg13g2_IOPadOut30mA.01c2p slew 0.02 ns, load 14 pF, 125 C
- sg13g2_IOPadOut30mA.10c2p slew 0.02 ns, load 14 pF, 125 C
- sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 slew 0.02 ns, load 3 pF, 125 C
- sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 slew 0.02 ns, load 3 pF, 85 C
- sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 slew 0.02 ns, load 3 pF, 125 C

## Own capacitance of the driven output

The output pin's capacitance at its final rail, with the driver holding it there, from the pin's small-signal admittance at the event's temperature (README, Electromigration events). Past the window's end each pin takes its part to that pin's rail times the output's distance to its rail, and the carrying supply the load and the parts to every other rail.

| vector | temperature (C) | own capacitance (pF) |
|---|---|---|
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut4mA.01c2p | 25 | 0.1537 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut4mA.01c2p | 85 | 0.1597 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut4mA.01c2p | 125 | 0.1638 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut4mA.10c2p | 25 | 0.1287 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut4mA.10c2p | 85 | 0.1331 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut4mA.10c2p | 125 | 0.1357 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut30mA.01c2p | 25 | 0.4836 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut30mA.01c2p | 85 | 0.4940 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut30mA.01c2p | 125 | 0.5018 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut30mA.10c2p | 25 | 0.2924 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut30mA.10c2p | 85 | 0.2981 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut30mA.10c2p | 125 | 0.3018 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 25 | 0.3060 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 85 | 0.3140 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 125 | 0.3198 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 25 | 0.2043 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 85 | 0.2092 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 125 | 0.2123 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 25 | 0.3060 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 85 | 0.3140 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 125 | 0.3198 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 25 | 0.2043 |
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
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut4mA.01c2p | 0.02 | 3 | 25 | short_circuit_rise | iovss | 0.2154 | -0.1186 | 0.217 | 0.0159 | -0.01186 | 0.0217 | 0.03987 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut4mA.01c2p | 0.02 | 3 | 25 | charge | pad | -3.784 | -9.9 | 9.954 | 28.17 | -0.99 | 0.9954 | 1.678 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut4mA.01c2p | 0.02 | 3 | 25 | core_supply | vdd | -0.7062 | -0.008796 | 0.0139 | 0.007192 | -0.0008796 | 0.00139 | 0.02682 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut4mA.01c2p | 0.02 | 3 | 25 | gate_drive | vss | -2.315 | -0.5533 | 0.5533 | 0.3393 | -0.05533 | 0.05533 | 0.1842 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut4mA.10c2p | 0.02 | 3 | 25 | short_circuit_fall | iovdd | 0.8534 | 0.5937 | 0.5948 | 0.239 | 0.05937 | 0.05948 | 0.1546 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut4mA.10c2p | 0.02 | 3 | 25 | discharge | pad | 3.784 | 9.9 | 9.932 | 29.49 | 0.99 | 0.9932 | 1.717 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut4mA.10c2p | 0.02 | 3 | 25 | core_supply | vdd | 1.964 | 0.04005 | 0.04008 | 0.03928 | 0.004005 | 0.004008 | 0.06267 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut4mA.10c2p | 0.02 | 3 | 85 | short_circuit_fall | iovdd | 0.7434 | 0.6083 | 0.6094 | 0.213 | 0.06083 | 0.06094 | 0.1459 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut4mA.10c2p | 0.02 | 3 | 85 | discharge | pad | 3.248 | 9.9 | 9.931 | 24.95 | 0.99 | 0.9931 | 1.58 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut4mA.10c2p | 0.02 | 3 | 85 | core_supply | vdd | 1.911 | 0.04037 | 0.04037 | 0.03856 | 0.004037 | 0.004037 | 0.0621 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut4mA.10c2p | 0.02 | 3 | 125 | short_circuit_fall | iovdd | 0.6859 | 0.616 | 0.6172 | 0.1991 | 0.0616 | 0.06172 | 0.1411 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut4mA.10c2p | 0.02 | 3 | 125 | discharge | pad | 2.944 | 9.9 | 9.931 | 22.44 | 0.99 | 0.9931 | 1.498 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut4mA.10c2p | 0.02 | 3 | 125 | core_supply | vdd | 1.888 | 0.04073 | 0.04073 | 0.03853 | 0.004073 | 0.004073 | 0.06207 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut30mA.01c2p | 0.02 | 14 | 25 | short_circuit_rise | iovss | 0.6203 | 0.1727 | 0.5874 | 0.1829 | 0.01727 | 0.05874 | 0.1352 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut30mA.01c2p | 0.02 | 14 | 25 | charge | pad | -23.81 | -46.2 | 46.42 | 795.6 | -4.62 | 4.642 | 8.92 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut30mA.01c2p | 0.02 | 14 | 25 | core_supply | vdd | -0.7061 | -0.008793 | 0.0139 | 0.007191 | -0.0008793 | 0.00139 | 0.02682 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut30mA.01c2p | 0.02 | 14 | 25 | gate_drive | vss | -2.32 | -2.587 | 2.587 | 2.726 | -0.2587 | 0.2587 | 0.5221 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut30mA.10c2p | 0.02 | 14 | 25 | short_circuit_fall | iovdd | 9.824 | 10.65 | 10.65 | 71.39 | 1.065 | 1.065 | 2.672 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut30mA.10c2p | 0.02 | 14 | 25 | discharge | pad | 23.46 | 46.2 | 46.31 | 796.9 | 4.62 | 4.631 | 8.927 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut30mA.10c2p | 0.02 | 14 | 25 | core_supply | vdd | 1.964 | 0.04003 | 0.04006 | 0.03929 | 0.004003 | 0.004006 | 0.06269 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut30mA.10c2p | 0.02 | 14 | 85 | short_circuit_fall | iovdd | 8.471 | 10.52 | 10.52 | 60.62 | 1.052 | 1.052 | 2.462 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut30mA.10c2p | 0.02 | 14 | 85 | discharge | pad | 19.95 | 46.2 | 46.3 | 676.3 | 4.62 | 4.63 | 8.224 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut30mA.10c2p | 0.02 | 14 | 85 | core_supply | vdd | 1.911 | 0.04036 | 0.04037 | 0.03857 | 0.004036 | 0.004037 | 0.06211 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02 | 3 | 25 | short_circuit_rise | iovss | 0.565 | 0.04262 | 0.412 | 0.122 | 0.004262 | 0.0412 | 0.1104 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02 | 3 | 25 | charge | pad | -11.27 | -9.377 | 9.479 | 75.71 | -0.9377 | 0.9479 | 2.752 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02 | 3 | 25 | core_supply | vdd | 1.032 | 0.03863 | 0.0569 | 0.03744 | 0.003863 | 0.00569 | 0.06119 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02 | 3 | 25 | gate_drive | vss | -2.243 | -1.558 | 1.558 | 1.423 | -0.1558 | 0.1558 | 0.3772 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02 | 3 | 85 | short_circuit_rise | iovss | 0.4767 | 0.03123 | 0.4069 | 0.102 | 0.003123 | 0.04069 | 0.101 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02 | 3 | 85 | charge | pad | -9.844 | -9.377 | 9.477 | 66.17 | -0.9377 | 0.9477 | 2.572 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02 | 3 | 85 | core_supply | vdd | 0.9921 | 0.03917 | 0.05745 | 0.03626 | 0.003917 | 0.005745 | 0.06022 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02 | 3 | 85 | gate_drive | vss | -2.144 | -1.572 | 1.572 | 1.273 | -0.1572 | 0.1572 | 0.3568 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02 | 3 | 25 | short_circuit_fall | iovdd | 5.581 | 3.404 | 3.405 | 12.18 | 0.3404 | 0.3405 | 1.104 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02 | 3 | 25 | discharge | pad | 11.15 | 9.377 | 9.449 | 76.42 | 0.9377 | 0.9449 | 2.764 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02 | 3 | 25 | core_supply | vdd | 1.636 | 0.09312 | 0.09312 | 0.06304 | 0.009312 | 0.009312 | 0.0794 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02 | 3 | 85 | short_circuit_fall | iovdd | 4.874 | 3.429 | 3.43 | 10.7 | 0.3429 | 0.343 | 1.034 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02 | 3 | 85 | discharge | pad | 9.432 | 9.377 | 9.443 | 64.55 | 0.9377 | 0.9443 | 2.541 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02 | 3 | 85 | core_supply | vdd | 1.595 | 0.09425 | 0.09425 | 0.06265 | 0.009425 | 0.009425 | 0.07915 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02 | 3 | 125 | short_circuit_fall | iovdd | 4.488 | 3.463 | 3.464 | 9.957 | 0.3463 | 0.3464 | 0.9979 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02 | 3 | 125 | discharge | pad | 8.473 | 9.377 | 9.439 | 57.93 | 0.9377 | 0.9439 | 2.407 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02 | 3 | 125 | core_supply | vdd | 1.577 | 0.09544 | 0.09544 | 0.0632 | 0.009544 | 0.009544 | 0.0795 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02 | 3 | 25 | short_circuit_rise | iovss | -0.2258 | -0.194 | 0.1947 | 0.03094 | -0.0194 | 0.01947 | 0.05562 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02 | 3 | 25 | charge | pad | -11.22 | -9.377 | 9.419 | 74.74 | -0.9377 | 0.9419 | 2.734 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02 | 3 | 25 | core_supply | vdd | -0.6083 | 0.01755 | 0.03638 | 0.01486 | 0.001755 | 0.003638 | 0.03854 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02 | 3 | 25 | gate_drive | vss | -1.806 | -1.126 | 1.126 | 0.6567 | -0.1126 | 0.1126 | 0.2563 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02 | 3 | 25 | short_circuit_fall | iovdd | 0.7673 | 0.7436 | 0.7442 | 0.3948 | 0.07436 | 0.07442 | 0.1987 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02 | 3 | 25 | discharge | pad | 12.6 | 9.377 | 9.395 | 89.38 | 0.9377 | 0.9395 | 2.99 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02 | 3 | 25 | core_supply | vdd | -0.6817 | 0.02911 | 0.05346 | 0.01744 | 0.002911 | 0.005346 | 0.04177 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02 | 3 | 85 | short_circuit_fall | iovdd | 0.6844 | 0.7526 | 0.7533 | 0.3501 | 0.07526 | 0.07533 | 0.1871 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02 | 3 | 85 | discharge | pad | 10.78 | 9.375 | 9.392 | 75.76 | 0.9375 | 0.9392 | 2.752 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02 | 3 | 85 | core_supply | vdd | -0.6722 | 0.03 | 0.05405 | 0.01725 | 0.003 | 0.005405 | 0.04153 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02 | 3 | 125 | short_circuit_fall | iovdd | 0.638 | 0.7568 | 0.7574 | 0.3242 | 0.07568 | 0.07574 | 0.18 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02 | 3 | 125 | discharge | pad | 9.756 | 9.373 | 9.389 | 68.22 | 0.9373 | 0.9389 | 2.612 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02 | 3 | 125 | core_supply | vdd | -0.6665 | 0.03087 | 0.05478 | 0.01732 | 0.003087 | 0.005478 | 0.04161 |
| `(10 c2p_en)` sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02 | 3 | 25 | core_supply | vdd | 1.734 | 0.06521 | 0.06526 | 0.05632 | 0.006521 | 0.006526 | 0.07504 |
| `(10 c2p_en)` sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02 | 3 | 85 | core_supply | vdd | 1.691 | 0.0655 | 0.06551 | 0.05516 | 0.00655 | 0.006551 | 0.07427 |
| `(10 c2p_en)` sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02 | 3 | 125 | core_supply | vdd | 1.674 | 0.06594 | 0.06594 | 0.05499 | 0.006594 | 0.006594 | 0.07416 |
| `(10 c2p_en)` sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02 | 3 | 25 | core_supply | vdd | 1.374 | 0.06432 | 0.06433 | 0.04286 | 0.006432 | 0.006433 | 0.06547 |
| `(10 c2p_en)` sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02 | 3 | 85 | core_supply | vdd | 1.343 | 0.06456 | 0.06457 | 0.04197 | 0.006456 | 0.006457 | 0.06478 |
| `(10 c2p_en)` sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02 | 3 | 125 | core_supply | vdd | 1.329 | 0.06494 | 0.06494 | 0.04171 | 0.006494 | 0.006494 | 0.06458 |

## Pin currents

Every pin of every event, since the limits apply to conductors.

| vector | slew (ns) | load (pF) | temperature (C) | pin | peak (mA) | charge (pC) | charge as magnitude (pC) | squared-current integral (mA^2 ns) | added charge (pC) |
|---|---|---|---|---|---|---|---|---|---|
| sg13g2_IOPadOut4mA.01c2p | 0.02 | 3 | 25 | c2p | 2.052 | 0.04791 | 0.04829 | 0.05958 | 4.2e-19 |
| sg13g2_IOPadOut4mA.01c2p | 0.02 | 3 | 25 | iovdd | 3.887 | 10.53 | 10.53 | 30.21 | 0.505 |
| sg13g2_IOPadOut4mA.01c2p | 0.02 | 3 | 25 | iovss | 0.2154 | -0.1186 | 0.217 | 0.0159 | -0.00706 |
| sg13g2_IOPadOut4mA.01c2p | 0.02 | 3 | 25 | pad | -3.784 | -9.9 | 9.954 | 28.17 | -0.492 |
| sg13g2_IOPadOut4mA.01c2p | 0.02 | 3 | 25 | vdd | -0.7062 | -0.008796 | 0.0139 | 0.007192 | 1.86e-19 |
| sg13g2_IOPadOut4mA.01c2p | 0.02 | 3 | 25 | vss | -2.315 | -0.5533 | 0.5533 | 0.3393 | -0.00663 |
| sg13g2_IOPadOut4mA.10c2p | 0.02 | 3 | 25 | c2p | -1.894 | -0.04796 | 0.0483 | 0.05509 | -3.3e-19 |
| sg13g2_IOPadOut4mA.10c2p | 0.02 | 3 | 25 | iovdd | 0.8534 | 0.5937 | 0.5948 | 0.239 | 0.00973 |
| sg13g2_IOPadOut4mA.10c2p | 0.02 | 3 | 25 | iovss | -3.892 | -10.31 | 10.31 | 31.63 | -0.496 |
| sg13g2_IOPadOut4mA.10c2p | 0.02 | 3 | 25 | pad | 3.784 | 9.9 | 9.932 | 29.49 | 0.487 |
| sg13g2_IOPadOut4mA.10c2p | 0.02 | 3 | 25 | vdd | 1.964 | 0.04005 | 0.04008 | 0.03928 | -3.93e-12 |
| sg13g2_IOPadOut4mA.10c2p | 0.02 | 3 | 25 | vss | 0.96 | -0.1771 | 0.2065 | 0.06607 | 6.29e-11 |
| sg13g2_IOPadOut4mA.10c2p | 0.02 | 3 | 85 | c2p | -1.863 | -0.04812 | 0.04832 | 0.05504 | -4.83e-19 |
| sg13g2_IOPadOut4mA.10c2p | 0.02 | 3 | 85 | iovdd | 0.7434 | 0.6083 | 0.6094 | 0.213 | 0.00986 |
| sg13g2_IOPadOut4mA.10c2p | 0.02 | 3 | 85 | iovss | -3.346 | -10.32 | 10.32 | 26.84 | -0.5 |
| sg13g2_IOPadOut4mA.10c2p | 0.02 | 3 | 85 | pad | 3.248 | 9.9 | 9.931 | 24.95 | 0.491 |
| sg13g2_IOPadOut4mA.10c2p | 0.02 | 3 | 85 | vdd | 1.911 | 0.04037 | 0.04037 | 0.03856 | -5.51e-12 |
| sg13g2_IOPadOut4mA.10c2p | 0.02 | 3 | 85 | vss | 0.9464 | -0.1786 | 0.2078 | 0.05966 | 1.02e-10 |
| sg13g2_IOPadOut4mA.10c2p | 0.02 | 3 | 125 | c2p | -1.849 | -0.04828 | 0.04841 | 0.05535 | -2.74e-19 |
| sg13g2_IOPadOut4mA.10c2p | 0.02 | 3 | 125 | iovdd | 0.6859 | 0.616 | 0.6172 | 0.1991 | 0.0099 |
| sg13g2_IOPadOut4mA.10c2p | 0.02 | 3 | 125 | iovss | -3.039 | -10.33 | 10.33 | 24.18 | -0.504 |
| sg13g2_IOPadOut4mA.10c2p | 0.02 | 3 | 125 | pad | 2.944 | 9.9 | 9.931 | 22.44 | 0.494 |
| sg13g2_IOPadOut4mA.10c2p | 0.02 | 3 | 125 | vdd | 1.888 | 0.04073 | 0.04073 | 0.03853 | -6.71e-12 |
| sg13g2_IOPadOut4mA.10c2p | 0.02 | 3 | 125 | vss | 0.9372 | -0.1782 | 0.2071 | 0.05593 | 2.44e-10 |
| sg13g2_IOPadOut30mA.01c2p | 0.02 | 14 | 25 | c2p | 2.051 | 0.04791 | 0.0483 | 0.05957 | 5.55e-18 |
| sg13g2_IOPadOut30mA.01c2p | 0.02 | 14 | 25 | iovdd | 24.25 | 48.58 | 48.58 | 842 | 2.34 |
| sg13g2_IOPadOut30mA.01c2p | 0.02 | 14 | 25 | iovss | 0.6203 | 0.1727 | 0.5874 | 0.1829 | -0.00912 |
| sg13g2_IOPadOut30mA.01c2p | 0.02 | 14 | 25 | pad | -23.81 | -46.2 | 46.42 | 795.6 | -2.28 |
| sg13g2_IOPadOut30mA.01c2p | 0.02 | 14 | 25 | vdd | -0.7061 | -0.008793 | 0.0139 | 0.007191 | 1.53e-18 |
| sg13g2_IOPadOut30mA.01c2p | 0.02 | 14 | 25 | vss | -2.32 | -2.587 | 2.587 | 2.726 | -0.0494 |
| sg13g2_IOPadOut30mA.10c2p | 0.02 | 14 | 25 | c2p | -1.894 | -0.04796 | 0.0483 | 0.05511 | -3.59e-18 |
| sg13g2_IOPadOut30mA.10c2p | 0.02 | 14 | 25 | iovdd | 9.824 | 10.65 | 10.65 | 71.39 | 0.0353 |
| sg13g2_IOPadOut30mA.10c2p | 0.02 | 14 | 25 | iovss | -27.37 | -56.69 | 56.69 | 1217 | -2.32 |
| sg13g2_IOPadOut30mA.10c2p | 0.02 | 14 | 25 | pad | 23.46 | 46.2 | 46.31 | 796.9 | 2.28 |
| sg13g2_IOPadOut30mA.10c2p | 0.02 | 14 | 25 | vdd | 1.964 | 0.04003 | 0.04006 | 0.03929 | -2.96e-11 |
| sg13g2_IOPadOut30mA.10c2p | 0.02 | 14 | 25 | vss | 0.9573 | -0.1498 | 0.1792 | 0.04641 | 2.08e-09 |
| sg13g2_IOPadOut30mA.10c2p | 0.02 | 14 | 85 | c2p | -1.863 | -0.04812 | 0.04831 | 0.05504 | -5.48e-18 |
| sg13g2_IOPadOut30mA.10c2p | 0.02 | 14 | 85 | iovdd | 8.471 | 10.52 | 10.52 | 60.62 | 0.0352 |
| sg13g2_IOPadOut30mA.10c2p | 0.02 | 14 | 85 | iovss | -23.51 | -56.56 | 56.56 | 1033 | -2.31 |
| sg13g2_IOPadOut30mA.10c2p | 0.02 | 14 | 85 | pad | 19.95 | 46.2 | 46.3 | 676.3 | 2.27 |
| sg13g2_IOPadOut30mA.10c2p | 0.02 | 14 | 85 | vdd | 1.911 | 0.04036 | 0.04037 | 0.03857 | -4.1e-11 |
| sg13g2_IOPadOut30mA.10c2p | 0.02 | 14 | 85 | vss | 0.9446 | -0.1494 | 0.1785 | 0.04142 | 2.75e-09 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02 | 3 | 25 | c2p | 1.591 | 0.03962 | 0.03962 | 0.04269 | 3.61e-21 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02 | 3 | 25 | c2p_en | 0.4591 | 0.009087 | 0.01053 | 0.002016 | 9.25e-21 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02 | 3 | 25 | iovdd | 11.93 | 10.81 | 10.81 | 88.99 | 0.00121 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02 | 3 | 25 | iovss | 0.565 | 0.04262 | 0.412 | 0.122 | -1.95e-05 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02 | 3 | 25 | pad | -11.27 | -9.377 | 9.479 | 75.71 | -0.00113 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02 | 3 | 25 | vdd | 1.032 | 0.03863 | 0.0569 | 0.03744 | -2.19e-20 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02 | 3 | 25 | vss | -2.243 | -1.558 | 1.558 | 1.423 | -6.44e-05 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02 | 3 | 85 | c2p | 1.541 | 0.03971 | 0.03971 | 0.04242 | 1.08e-20 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02 | 3 | 85 | c2p_en | 0.4262 | 0.009076 | 0.01037 | 0.001844 | 2.72e-20 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02 | 3 | 85 | iovdd | 10.43 | 10.83 | 10.83 | 78 | 0.00164 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02 | 3 | 85 | iovss | 0.4767 | 0.03123 | 0.4069 | 0.102 | -2.71e-05 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02 | 3 | 85 | pad | -9.844 | -9.377 | 9.477 | 66.17 | -0.00153 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02 | 3 | 85 | vdd | 0.9921 | 0.03917 | 0.05745 | 0.03626 | -8.86e-19 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02 | 3 | 85 | vss | -2.144 | -1.572 | 1.572 | 1.273 | -8.69e-05 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02 | 3 | 25 | c2p | -1.389 | -0.03984 | 0.03984 | 0.03786 | -6.74e-19 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02 | 3 | 25 | c2p_en | -0.294 | -0.008873 | 0.01014 | 0.001516 | -1.53e-19 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02 | 3 | 25 | iovdd | 5.581 | 3.404 | 3.405 | 12.18 | 0.00896 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02 | 3 | 25 | iovss | -14.05 | -12.62 | 12.62 | 137.6 | -0.202 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02 | 3 | 25 | pad | 11.15 | 9.377 | 9.449 | 76.42 | 0.193 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02 | 3 | 25 | vdd | 1.636 | 0.09312 | 0.09312 | 0.06304 | -6.57e-12 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02 | 3 | 25 | vss | 0.7196 | -0.2101 | 0.2332 | 0.07252 | 2.7e-10 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02 | 3 | 85 | c2p | -1.361 | -0.03993 | 0.03993 | 0.03785 | -2.04e-18 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02 | 3 | 85 | c2p_en | -0.2823 | -0.008989 | 0.0102 | 0.00145 | -1.02e-18 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02 | 3 | 85 | iovdd | 4.874 | 3.429 | 3.43 | 10.7 | 0.00972 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02 | 3 | 85 | iovss | -12.07 | -12.64 | 12.64 | 117.4 | -0.218 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02 | 3 | 85 | pad | 9.432 | 9.377 | 9.443 | 64.55 | 0.209 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02 | 3 | 85 | vdd | 1.595 | 0.09425 | 0.09425 | 0.06265 | -9.89e-12 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02 | 3 | 85 | vss | 0.706 | -0.211 | 0.2339 | 0.06686 | 4.04e-10 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02 | 3 | 125 | c2p | -1.344 | -0.04003 | 0.04003 | 0.03799 | -2.39e-18 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02 | 3 | 125 | c2p_en | -0.2761 | -0.009071 | 0.01024 | 0.001417 | -6.11e-19 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02 | 3 | 125 | iovdd | 4.488 | 3.463 | 3.464 | 9.957 | 0.0107 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02 | 3 | 125 | iovss | -10.96 | -12.68 | 12.68 | 106.4 | -0.24 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02 | 3 | 125 | pad | 8.473 | 9.377 | 9.439 | 57.93 | 0.23 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02 | 3 | 125 | vdd | 1.577 | 0.09544 | 0.09544 | 0.0632 | -1.32e-11 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02 | 3 | 125 | vss | 0.6978 | -0.2105 | 0.2333 | 0.06411 | 7.57e-10 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02 | 3 | 25 | c2p | 0.1634 | 0.003788 | 0.004793 | 0.0003636 | 3.03e-21 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02 | 3 | 25 | c2p_en | 1.516 | 0.04077 | 0.04079 | 0.04065 | 7.78e-21 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02 | 3 | 25 | iovdd | 11.87 | 10.63 | 10.63 | 87.64 | 0.00102 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02 | 3 | 25 | iovss | -0.2258 | -0.194 | 0.1947 | 0.03094 | -1.64e-05 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02 | 3 | 25 | pad | -11.22 | -9.377 | 9.419 | 74.74 | -0.00095 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02 | 3 | 25 | vdd | -0.6083 | 0.01755 | 0.03638 | 0.01486 | -1.84e-20 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02 | 3 | 25 | vss | -1.806 | -1.126 | 1.126 | 0.6567 | -5.42e-05 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02 | 3 | 25 | c2p | -0.07947 | -0.004455 | 0.005867 | 0.0002256 | -8.71e-19 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02 | 3 | 25 | c2p_en | 1.326 | 0.03191 | 0.0332 | 0.03356 | -1.97e-19 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02 | 3 | 25 | iovdd | 0.7673 | 0.7436 | 0.7442 | 0.3948 | 0.0116 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02 | 3 | 25 | iovss | -13.17 | -10.03 | 10.03 | 99.58 | -0.26 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02 | 3 | 25 | pad | 12.6 | 9.377 | 9.395 | 89.38 | 0.249 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02 | 3 | 25 | vdd | -0.6817 | 0.02911 | 0.05346 | 0.01744 | -8.49e-12 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02 | 3 | 25 | vss | -1.259 | -0.1462 | 0.1462 | 0.03914 | 3.48e-10 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02 | 3 | 85 | c2p | -0.0787 | -0.004535 | 0.005901 | 0.000213 | -2.76e-18 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02 | 3 | 85 | c2p_en | 1.287 | 0.03181 | 0.03313 | 0.03333 | -1.38e-18 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02 | 3 | 85 | iovdd | 0.6844 | 0.7526 | 0.7533 | 0.3501 | 0.0132 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02 | 3 | 85 | iovss | -11.28 | -10.04 | 10.04 | 84.58 | -0.296 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02 | 3 | 85 | pad | 10.78 | 9.375 | 9.392 | 75.76 | 0.282 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02 | 3 | 85 | vdd | -0.6722 | 0.03 | 0.05405 | 0.01725 | -1.34e-11 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02 | 3 | 85 | vss | -1.211 | -0.147 | 0.147 | 0.03697 | 5.47e-10 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02 | 3 | 125 | c2p | -0.07796 | -0.004591 | 0.005913 | 0.0002059 | -3.02e-18 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02 | 3 | 125 | c2p_en | 1.261 | 0.03177 | 0.03309 | 0.03322 | -7.72e-19 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02 | 3 | 125 | iovdd | 0.638 | 0.7568 | 0.7574 | 0.3242 | 0.0135 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02 | 3 | 125 | iovss | -10.22 | -10.04 | 10.04 | 76.25 | -0.304 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02 | 3 | 125 | pad | 9.756 | 9.373 | 9.389 | 68.22 | 0.29 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02 | 3 | 125 | vdd | -0.6665 | 0.03087 | 0.05478 | 0.01732 | -1.66e-11 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02 | 3 | 125 | vss | -1.179 | -0.1471 | 0.1471 | 0.03586 | 9.57e-10 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02 | 3 | 25 | c2p | -0.146 | -0.002922 | 0.00372 | 0.0002467 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02 | 3 | 25 | c2p_en | -1.417 | -0.04101 | 0.04104 | 0.03934 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02 | 3 | 25 | iovdd | 0.241 | 0.2404 | 0.241 | 0.03388 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02 | 3 | 25 | iovss | -0.002512 | -0.002769 | 0.002793 | 4.711e-06 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02 | 3 | 25 | pad | -0.1816 | -0.1604 | 0.1619 | 0.01749 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02 | 3 | 25 | vdd | 1.734 | 0.06521 | 0.06526 | 0.05632 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02 | 3 | 25 | vss | 0.7396 | -0.09851 | 0.1213 | 0.03151 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02 | 3 | 85 | c2p | -0.1448 | -0.002901 | 0.003723 | 0.0002404 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02 | 3 | 85 | c2p_en | -1.395 | -0.04098 | 0.041 | 0.03922 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02 | 3 | 85 | iovdd | 0.2084 | 0.24 | 0.2406 | 0.02947 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02 | 3 | 85 | iovss | -0.002332 | -0.002849 | 0.002873 | 4.372e-06 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02 | 3 | 85 | pad | -0.1582 | -0.1604 | 0.1619 | 0.01506 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02 | 3 | 85 | vdd | 1.691 | 0.0655 | 0.06551 | 0.05516 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02 | 3 | 85 | vss | 0.7238 | -0.0984 | 0.1207 | 0.0296 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02 | 3 | 125 | c2p | -0.145 | -0.002891 | 0.003727 | 0.0002386 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02 | 3 | 125 | c2p_en | -1.385 | -0.041 | 0.04102 | 0.03933 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02 | 3 | 125 | iovdd | 0.1918 | 0.2387 | 0.2393 | 0.02695 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02 | 3 | 125 | iovss | -0.002226 | -0.002894 | 0.002918 | 4.137e-06 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02 | 3 | 125 | pad | -0.1458 | -0.1599 | 0.1613 | 0.01362 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02 | 3 | 125 | vdd | 1.674 | 0.06594 | 0.06594 | 0.05499 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02 | 3 | 125 | vss | 0.7112 | -0.09802 | 0.1199 | 0.0286 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02 | 3 | 25 | c2p | 0.09848 | 0.003596 | 0.004761 | 0.0003336 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02 | 3 | 25 | c2p_en | -1.266 | -0.03295 | 0.03295 | 0.03081 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02 | 3 | 25 | iovdd | 0.1242 | 0.08207 | 0.08297 | 0.006805 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02 | 3 | 25 | iovss | 0.5331 | 0.2361 | 0.2403 | 0.093 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02 | 3 | 25 | pad | 0.2479 | 0.08923 | 0.09143 | 0.01386 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02 | 3 | 25 | vdd | 1.374 | 0.06432 | 0.06433 | 0.04286 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02 | 3 | 25 | vss | -0.8536 | -0.4424 | 0.4584 | 0.2459 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02 | 3 | 85 | c2p | 0.09188 | 0.003571 | 0.004693 | 0.0003115 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02 | 3 | 85 | c2p_en | -1.251 | -0.03295 | 0.03295 | 0.03078 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02 | 3 | 85 | iovdd | 0.112 | 0.08499 | 0.08587 | 0.006274 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02 | 3 | 85 | iovss | 0.4602 | 0.2348 | 0.2387 | 0.07914 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02 | 3 | 85 | pad | 0.2021 | 0.09183 | 0.09387 | 0.01246 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02 | 3 | 85 | vdd | 1.343 | 0.06456 | 0.06457 | 0.04197 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02 | 3 | 85 | vss | -0.8174 | -0.4468 | 0.4627 | 0.2186 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02 | 3 | 125 | c2p | 0.08784 | 0.003558 | 0.004652 | 0.0002962 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02 | 3 | 125 | c2p_en | -1.243 | -0.03298 | 0.03298 | 0.03088 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02 | 3 | 125 | iovdd | 0.1055 | 0.08733 | 0.0882 | 0.00603 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02 | 3 | 125 | iovss | 0.4179 | 0.235 | 0.2387 | 0.0714 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02 | 3 | 125 | pad | 0.1767 | 0.09307 | 0.09501 | 0.01146 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02 | 3 | 125 | vdd | 1.329 | 0.06494 | 0.06494 | 0.04171 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02 | 3 | 125 | vss | -0.7922 | -0.4509 | 0.4667 | 0.2027 | 0 |
