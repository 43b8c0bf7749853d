# Electromigration currents at typ_1p2V_3p3V_25C

Written by `padrate write` from the store of a CI sample (padrate build --sample): 30 events in 1562 CPU seconds. Each event is one input edge, simulated until its window closes (README, Electromigration events), with every pin's current taken from its own source. Average, absolute-average and RMS currents are given at the reference frequency of 100 MHz (spec/em.toml), the event repeating at that frequency; the peak does not depend on it. Currents are into the cell. Temperatures outside the device models' stated range, -40 to 125 C, are marked extrapolated.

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
| `(10 c2p_en)` sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 3 | 3 | 3 | none |
| `(10 c2p_en)` sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 3 | 3 | 0 | fast 1e-09/2e-09: 3 |

Events that no recipe completed: 8. None is given a value.
- sg13g2_IOPadOut4mA.01c2p slew 0.02 ns, load 3 pF, 85 C
- sg13g2_IOPadOut4mA.01c2p slew 0.02 ns, load 3 pF, 125 C
- sg13g2_IOPadOut30mA.01c2p slew 0.02 ns, load 14 pF, 85 C
- sg13g2_IOPadOut30mA.01c2p slew 0.02 ns, load 14 pF, 125 C
- sg13g2_IOPadOut30mA.10c2p slew 0.02 ns, load 14 pF, 125 C
- sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 slew 0.02 ns, load 3 pF, 125 C
- sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 slew 0.02 ns, load 3 pF, 85 C
- sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 slew 0.02 ns, load 3 pF, 125 C

## Checks

| check | worst | bound |
|---|---|---|
| charges of all pins of an event added up, as a share of the largest | 0.232 % | 1 % |
| output pin's charge over the window against the load times its voltage change | 0.0043 % | 0.5 % |
| charge added past the window's end on the output and carrying pins, as a share of the pin's charge | 4.96 % (sg13g2_IOPadOut4mA.10c2p pad) | 5.5 % |

## Path currents

Each path on the pin that carries it alone; average, absolute average and RMS at 100 MHz.

| vector | slew (ns) | load (pF) | temperature (C) | path | pin | peak (mA) | charge (pC) | charge as magnitude (pC) | squared-current integral (mA^2 ns) | average (mA) | absolute average (mA) | RMS (mA) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut4mA.01c2p | 0.02 | 3 | 25 | short_circuit_rise | iovss | 0.2154 | -0.1204 | 0.2189 | 0.0159 | -0.01204 | 0.02189 | 0.03987 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut4mA.01c2p | 0.02 | 3 | 25 | charge | pad | -3.784 | -9.9 | 9.954 | 28.17 | -0.99 | 0.9954 | 1.678 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut4mA.01c2p | 0.02 | 3 | 25 | core_supply | vdd | -0.7062 | -0.008796 | 0.0139 | 0.007192 | -0.0008796 | 0.00139 | 0.02682 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut4mA.01c2p | 0.02 | 3 | 25 | gate_drive | vss | -2.315 | -0.5528 | 0.5528 | 0.3393 | -0.05528 | 0.05528 | 0.1842 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut4mA.10c2p | 0.02 | 3 | 25 | short_circuit_fall | iovdd | 0.8534 | 0.5949 | 0.596 | 0.239 | 0.05949 | 0.0596 | 0.1546 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut4mA.10c2p | 0.02 | 3 | 25 | discharge | pad | 3.784 | 9.9 | 9.932 | 29.49 | 0.99 | 0.9932 | 1.717 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut4mA.10c2p | 0.02 | 3 | 25 | core_supply | vdd | 1.964 | 0.04005 | 0.04008 | 0.03928 | 0.004005 | 0.004008 | 0.06267 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut4mA.10c2p | 0.02 | 3 | 85 | short_circuit_fall | iovdd | 0.7434 | 0.6109 | 0.6121 | 0.213 | 0.06109 | 0.06121 | 0.1459 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut4mA.10c2p | 0.02 | 3 | 85 | discharge | pad | 3.248 | 9.9 | 9.931 | 24.95 | 0.99 | 0.9931 | 1.58 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut4mA.10c2p | 0.02 | 3 | 85 | core_supply | vdd | 1.911 | 0.04037 | 0.04037 | 0.03856 | 0.004037 | 0.004037 | 0.0621 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut4mA.10c2p | 0.02 | 3 | 125 | short_circuit_fall | iovdd | 0.6859 | 0.62 | 0.6212 | 0.1991 | 0.062 | 0.06212 | 0.1411 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut4mA.10c2p | 0.02 | 3 | 125 | discharge | pad | 2.944 | 9.9 | 9.931 | 22.43 | 0.99 | 0.9931 | 1.498 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut4mA.10c2p | 0.02 | 3 | 125 | core_supply | vdd | 1.888 | 0.04073 | 0.04073 | 0.03852 | 0.004073 | 0.004073 | 0.06207 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut30mA.01c2p | 0.02 | 14 | 25 | short_circuit_rise | iovss | 0.6203 | 0.1708 | 0.5893 | 0.1829 | 0.01708 | 0.05893 | 0.1352 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut30mA.01c2p | 0.02 | 14 | 25 | charge | pad | -23.81 | -46.2 | 46.42 | 795.6 | -4.62 | 4.642 | 8.92 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut30mA.01c2p | 0.02 | 14 | 25 | core_supply | vdd | -0.7061 | -0.008794 | 0.0139 | 0.007192 | -0.0008794 | 0.00139 | 0.02682 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut30mA.01c2p | 0.02 | 14 | 25 | gate_drive | vss | -2.32 | -2.622 | 2.622 | 2.726 | -0.2622 | 0.2622 | 0.5221 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut30mA.10c2p | 0.02 | 14 | 25 | short_circuit_fall | iovdd | 9.824 | 10.66 | 10.67 | 71.39 | 1.066 | 1.067 | 2.672 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut30mA.10c2p | 0.02 | 14 | 25 | discharge | pad | 23.46 | 46.2 | 46.31 | 796.9 | 4.62 | 4.631 | 8.927 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut30mA.10c2p | 0.02 | 14 | 25 | core_supply | vdd | 1.964 | 0.04003 | 0.04006 | 0.03929 | 0.004003 | 0.004006 | 0.06268 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut30mA.10c2p | 0.02 | 14 | 85 | short_circuit_fall | iovdd | 8.471 | 10.54 | 10.54 | 60.62 | 1.054 | 1.054 | 2.462 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut30mA.10c2p | 0.02 | 14 | 85 | discharge | pad | 19.95 | 46.2 | 46.3 | 676.3 | 4.62 | 4.63 | 8.224 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut30mA.10c2p | 0.02 | 14 | 85 | core_supply | vdd | 1.911 | 0.04036 | 0.04037 | 0.03857 | 0.004036 | 0.004037 | 0.0621 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02 | 3 | 25 | short_circuit_rise | iovss | 0.565 | 0.04264 | 0.412 | 0.122 | 0.004264 | 0.0412 | 0.1104 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02 | 3 | 25 | charge | pad | -11.27 | -9.377 | 9.479 | 75.71 | -0.9377 | 0.9479 | 2.752 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02 | 3 | 25 | core_supply | vdd | 1.032 | 0.03863 | 0.0569 | 0.03744 | 0.003863 | 0.00569 | 0.06119 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02 | 3 | 25 | gate_drive | vss | -2.243 | -1.558 | 1.558 | 1.423 | -0.1558 | 0.1558 | 0.3772 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02 | 3 | 85 | short_circuit_rise | iovss | 0.4767 | 0.03126 | 0.4069 | 0.102 | 0.003126 | 0.04069 | 0.101 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02 | 3 | 85 | charge | pad | -9.844 | -9.377 | 9.477 | 66.17 | -0.9377 | 0.9477 | 2.572 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02 | 3 | 85 | core_supply | vdd | 0.9921 | 0.03917 | 0.05745 | 0.03626 | 0.003917 | 0.005745 | 0.06022 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02 | 3 | 85 | gate_drive | vss | -2.144 | -1.572 | 1.572 | 1.273 | -0.1572 | 0.1572 | 0.3568 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02 | 3 | 25 | short_circuit_fall | iovdd | 5.581 | 3.415 | 3.416 | 12.18 | 0.3415 | 0.3416 | 1.104 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02 | 3 | 25 | discharge | pad | 11.15 | 9.377 | 9.449 | 76.42 | 0.9377 | 0.9449 | 2.764 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02 | 3 | 25 | core_supply | vdd | 1.636 | 0.09312 | 0.09312 | 0.06304 | 0.009312 | 0.009312 | 0.0794 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02 | 3 | 85 | short_circuit_fall | iovdd | 4.874 | 3.44 | 3.441 | 10.7 | 0.344 | 0.3441 | 1.034 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02 | 3 | 85 | discharge | pad | 9.432 | 9.377 | 9.443 | 64.55 | 0.9377 | 0.9443 | 2.541 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02 | 3 | 85 | core_supply | vdd | 1.595 | 0.09425 | 0.09425 | 0.06265 | 0.009425 | 0.009425 | 0.07915 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02 | 3 | 125 | short_circuit_fall | iovdd | 4.488 | 3.474 | 3.474 | 9.957 | 0.3474 | 0.3474 | 0.9979 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02 | 3 | 125 | discharge | pad | 8.473 | 9.377 | 9.439 | 57.93 | 0.9377 | 0.9439 | 2.407 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02 | 3 | 125 | core_supply | vdd | 1.577 | 0.09544 | 0.09544 | 0.0632 | 0.009544 | 0.009544 | 0.0795 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02 | 3 | 25 | short_circuit_rise | iovss | -0.2258 | -0.194 | 0.1947 | 0.03094 | -0.0194 | 0.01947 | 0.05562 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02 | 3 | 25 | charge | pad | -11.22 | -9.377 | 9.419 | 74.74 | -0.9377 | 0.9419 | 2.734 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02 | 3 | 25 | core_supply | vdd | -0.6083 | 0.01755 | 0.03638 | 0.01486 | 0.001755 | 0.003638 | 0.03854 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02 | 3 | 25 | gate_drive | vss | -1.806 | -1.126 | 1.126 | 0.6567 | -0.1126 | 0.1126 | 0.2563 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02 | 3 | 25 | short_circuit_fall | iovdd | 0.7673 | 0.7536 | 0.7543 | 0.3948 | 0.07536 | 0.07543 | 0.1987 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02 | 3 | 25 | discharge | pad | 12.6 | 9.377 | 9.395 | 89.38 | 0.9377 | 0.9395 | 2.99 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02 | 3 | 25 | core_supply | vdd | -0.6817 | 0.02911 | 0.05346 | 0.01744 | 0.002911 | 0.005346 | 0.04177 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02 | 3 | 85 | short_circuit_fall | iovdd | 0.6844 | 0.7623 | 0.7629 | 0.3501 | 0.07623 | 0.07629 | 0.1871 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02 | 3 | 85 | discharge | pad | 10.78 | 9.375 | 9.392 | 75.76 | 0.9375 | 0.9392 | 2.752 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02 | 3 | 85 | core_supply | vdd | -0.6722 | 0.03 | 0.05405 | 0.01725 | 0.003 | 0.005405 | 0.04153 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02 | 3 | 125 | short_circuit_fall | iovdd | 0.638 | 0.766 | 0.7666 | 0.3242 | 0.0766 | 0.07666 | 0.1801 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02 | 3 | 125 | discharge | pad | 9.756 | 9.373 | 9.389 | 68.22 | 0.9373 | 0.9389 | 2.612 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02 | 3 | 125 | core_supply | vdd | -0.6665 | 0.03087 | 0.05478 | 0.01731 | 0.003087 | 0.005478 | 0.04161 |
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
| sg13g2_IOPadOut4mA.01c2p | 0.02 | 3 | 25 | c2p | 2.052 | 0.04791 | 0.04829 | 0.05958 | 0 |
| sg13g2_IOPadOut4mA.01c2p | 0.02 | 3 | 25 | iovdd | 3.887 | 10.52 | 10.52 | 30.21 | 0.489 |
| sg13g2_IOPadOut4mA.01c2p | 0.02 | 3 | 25 | iovss | 0.2154 | -0.1204 | 0.2189 | 0.0159 | -0.00886 |
| sg13g2_IOPadOut4mA.01c2p | 0.02 | 3 | 25 | pad | -3.784 | -9.9 | 9.954 | 28.17 | -0.489 |
| sg13g2_IOPadOut4mA.01c2p | 0.02 | 3 | 25 | vdd | -0.7062 | -0.008796 | 0.0139 | 0.007192 | 0 |
| sg13g2_IOPadOut4mA.01c2p | 0.02 | 3 | 25 | vss | -2.315 | -0.5528 | 0.5528 | 0.3393 | -0.00605 |
| sg13g2_IOPadOut4mA.10c2p | 0.02 | 3 | 25 | c2p | -1.894 | -0.04796 | 0.0483 | 0.05509 | 0 |
| sg13g2_IOPadOut4mA.10c2p | 0.02 | 3 | 25 | iovdd | 0.8534 | 0.5949 | 0.596 | 0.239 | 0.0108 |
| sg13g2_IOPadOut4mA.10c2p | 0.02 | 3 | 25 | iovss | -3.892 | -10.3 | 10.3 | 31.63 | -0.48 |
| sg13g2_IOPadOut4mA.10c2p | 0.02 | 3 | 25 | pad | 3.784 | 9.9 | 9.932 | 29.49 | 0.48 |
| sg13g2_IOPadOut4mA.10c2p | 0.02 | 3 | 25 | vdd | 1.964 | 0.04005 | 0.04008 | 0.03928 | 0 |
| sg13g2_IOPadOut4mA.10c2p | 0.02 | 3 | 25 | vss | 0.96 | -0.1771 | 0.2065 | 0.06607 | 0 |
| sg13g2_IOPadOut4mA.10c2p | 0.02 | 3 | 85 | c2p | -1.863 | -0.04812 | 0.04832 | 0.05504 | 0 |
| sg13g2_IOPadOut4mA.10c2p | 0.02 | 3 | 85 | iovdd | 0.7434 | 0.6109 | 0.6121 | 0.213 | 0.0125 |
| sg13g2_IOPadOut4mA.10c2p | 0.02 | 3 | 85 | iovss | -3.346 | -10.31 | 10.31 | 26.84 | -0.491 |
| sg13g2_IOPadOut4mA.10c2p | 0.02 | 3 | 85 | pad | 3.248 | 9.9 | 9.931 | 24.95 | 0.491 |
| sg13g2_IOPadOut4mA.10c2p | 0.02 | 3 | 85 | vdd | 1.911 | 0.04037 | 0.04037 | 0.03856 | 0 |
| sg13g2_IOPadOut4mA.10c2p | 0.02 | 3 | 85 | vss | 0.9464 | -0.1786 | 0.2078 | 0.05966 | 0 |
| sg13g2_IOPadOut4mA.10c2p | 0.02 | 3 | 125 | c2p | -1.849 | -0.04828 | 0.04841 | 0.05535 | 0 |
| sg13g2_IOPadOut4mA.10c2p | 0.02 | 3 | 125 | iovdd | 0.6859 | 0.62 | 0.6212 | 0.1991 | 0.0136 |
| sg13g2_IOPadOut4mA.10c2p | 0.02 | 3 | 125 | iovss | -3.039 | -10.32 | 10.32 | 24.18 | -0.487 |
| sg13g2_IOPadOut4mA.10c2p | 0.02 | 3 | 125 | pad | 2.944 | 9.9 | 9.931 | 22.43 | 0.487 |
| sg13g2_IOPadOut4mA.10c2p | 0.02 | 3 | 125 | vdd | 1.888 | 0.04073 | 0.04073 | 0.03852 | 0 |
| sg13g2_IOPadOut4mA.10c2p | 0.02 | 3 | 125 | vss | 0.9372 | -0.1782 | 0.2071 | 0.05593 | 0 |
| sg13g2_IOPadOut30mA.01c2p | 0.02 | 14 | 25 | c2p | 2.051 | 0.04791 | 0.0483 | 0.05957 | 0 |
| sg13g2_IOPadOut30mA.01c2p | 0.02 | 14 | 25 | iovdd | 24.25 | 48.52 | 48.52 | 842 | 2.28 |
| sg13g2_IOPadOut30mA.01c2p | 0.02 | 14 | 25 | iovss | 0.6203 | 0.1708 | 0.5893 | 0.1829 | -0.011 |
| sg13g2_IOPadOut30mA.01c2p | 0.02 | 14 | 25 | pad | -23.81 | -46.2 | 46.42 | 795.6 | -2.28 |
| sg13g2_IOPadOut30mA.01c2p | 0.02 | 14 | 25 | vdd | -0.7061 | -0.008794 | 0.0139 | 0.007192 | 0 |
| sg13g2_IOPadOut30mA.01c2p | 0.02 | 14 | 25 | vss | -2.32 | -2.622 | 2.622 | 2.726 | -0.0837 |
| sg13g2_IOPadOut30mA.10c2p | 0.02 | 14 | 25 | c2p | -1.894 | -0.04796 | 0.0483 | 0.0551 | 0 |
| sg13g2_IOPadOut30mA.10c2p | 0.02 | 14 | 25 | iovdd | 9.824 | 10.66 | 10.67 | 71.39 | 0.0518 |
| sg13g2_IOPadOut30mA.10c2p | 0.02 | 14 | 25 | iovss | -27.37 | -56.65 | 56.66 | 1217 | -2.28 |
| sg13g2_IOPadOut30mA.10c2p | 0.02 | 14 | 25 | pad | 23.46 | 46.2 | 46.31 | 796.9 | 2.28 |
| sg13g2_IOPadOut30mA.10c2p | 0.02 | 14 | 25 | vdd | 1.964 | 0.04003 | 0.04006 | 0.03929 | 0 |
| sg13g2_IOPadOut30mA.10c2p | 0.02 | 14 | 25 | vss | 0.9573 | -0.1508 | 0.1802 | 0.04641 | -0.000974 |
| sg13g2_IOPadOut30mA.10c2p | 0.02 | 14 | 85 | c2p | -1.863 | -0.04812 | 0.04831 | 0.05504 | 0 |
| sg13g2_IOPadOut30mA.10c2p | 0.02 | 14 | 85 | iovdd | 8.471 | 10.54 | 10.54 | 60.62 | 0.0512 |
| sg13g2_IOPadOut30mA.10c2p | 0.02 | 14 | 85 | iovss | -23.51 | -56.53 | 56.53 | 1033 | -2.27 |
| sg13g2_IOPadOut30mA.10c2p | 0.02 | 14 | 85 | pad | 19.95 | 46.2 | 46.3 | 676.3 | 2.27 |
| sg13g2_IOPadOut30mA.10c2p | 0.02 | 14 | 85 | vdd | 1.911 | 0.04036 | 0.04037 | 0.03857 | 0 |
| sg13g2_IOPadOut30mA.10c2p | 0.02 | 14 | 85 | vss | 0.9446 | -0.1502 | 0.1794 | 0.04142 | -0.000816 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02 | 3 | 25 | c2p | 1.591 | 0.03962 | 0.03962 | 0.04269 | 0 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02 | 3 | 25 | c2p_en | 0.4591 | 0.009087 | 0.01053 | 0.002016 | 0 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02 | 3 | 25 | iovdd | 11.93 | 10.8 | 10.81 | 88.99 | 0.00113 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02 | 3 | 25 | iovss | 0.565 | 0.04264 | 0.412 | 0.122 | 0 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02 | 3 | 25 | pad | -11.27 | -9.377 | 9.479 | 75.71 | -0.00113 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02 | 3 | 25 | vdd | 1.032 | 0.03863 | 0.0569 | 0.03744 | 0 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02 | 3 | 25 | vss | -2.243 | -1.558 | 1.558 | 1.423 | 0 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02 | 3 | 85 | c2p | 1.541 | 0.03971 | 0.03971 | 0.04242 | 0 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02 | 3 | 85 | c2p_en | 0.4262 | 0.009076 | 0.01037 | 0.001844 | 0 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02 | 3 | 85 | iovdd | 10.43 | 10.83 | 10.83 | 78 | 0.0015 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02 | 3 | 85 | iovss | 0.4767 | 0.03126 | 0.4069 | 0.102 | 0 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02 | 3 | 85 | pad | -9.844 | -9.377 | 9.477 | 66.17 | -0.0015 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02 | 3 | 85 | vdd | 0.9921 | 0.03917 | 0.05745 | 0.03626 | 0 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02 | 3 | 85 | vss | -2.144 | -1.572 | 1.572 | 1.273 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02 | 3 | 25 | c2p | -1.389 | -0.03984 | 0.03984 | 0.03786 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02 | 3 | 25 | c2p_en | -0.294 | -0.008873 | 0.01014 | 0.001516 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02 | 3 | 25 | iovdd | 5.581 | 3.415 | 3.416 | 12.18 | 0.0205 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02 | 3 | 25 | iovss | -14.05 | -12.61 | 12.61 | 137.6 | -0.198 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02 | 3 | 25 | pad | 11.15 | 9.377 | 9.449 | 76.42 | 0.198 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02 | 3 | 25 | vdd | 1.636 | 0.09312 | 0.09312 | 0.06304 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02 | 3 | 25 | vss | 0.7196 | -0.2112 | 0.2343 | 0.07253 | -0.00108 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02 | 3 | 85 | c2p | -1.361 | -0.03993 | 0.03993 | 0.03785 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02 | 3 | 85 | c2p_en | -0.2823 | -0.008989 | 0.0102 | 0.00145 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02 | 3 | 85 | iovdd | 4.874 | 3.44 | 3.441 | 10.7 | 0.0206 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02 | 3 | 85 | iovss | -12.07 | -12.63 | 12.63 | 117.4 | -0.209 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02 | 3 | 85 | pad | 9.432 | 9.377 | 9.443 | 64.55 | 0.209 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02 | 3 | 85 | vdd | 1.595 | 0.09425 | 0.09425 | 0.06265 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02 | 3 | 85 | vss | 0.706 | -0.2119 | 0.2349 | 0.06686 | -0.000948 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02 | 3 | 125 | c2p | -1.344 | -0.04003 | 0.04003 | 0.03799 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02 | 3 | 125 | c2p_en | -0.2761 | -0.009071 | 0.01024 | 0.001417 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02 | 3 | 125 | iovdd | 4.488 | 3.474 | 3.474 | 9.957 | 0.0214 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02 | 3 | 125 | iovss | -10.96 | -12.67 | 12.67 | 106.4 | -0.23 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02 | 3 | 125 | pad | 8.473 | 9.377 | 9.439 | 57.93 | 0.23 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02 | 3 | 125 | vdd | 1.577 | 0.09544 | 0.09544 | 0.0632 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02 | 3 | 125 | vss | 0.6978 | -0.2114 | 0.2343 | 0.06411 | -0.00092 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02 | 3 | 25 | c2p | 0.1634 | 0.003788 | 0.004793 | 0.0003636 | 0 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02 | 3 | 25 | c2p_en | 1.516 | 0.04077 | 0.04079 | 0.04065 | 0 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02 | 3 | 25 | iovdd | 11.87 | 10.63 | 10.63 | 87.64 | 0.00095 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02 | 3 | 25 | iovss | -0.2258 | -0.194 | 0.1947 | 0.03094 | 0 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02 | 3 | 25 | pad | -11.22 | -9.377 | 9.419 | 74.74 | -0.00095 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02 | 3 | 25 | vdd | -0.6083 | 0.01755 | 0.03638 | 0.01486 | 0 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02 | 3 | 25 | vss | -1.806 | -1.126 | 1.126 | 0.6567 | 0 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02 | 3 | 25 | c2p | -0.07947 | -0.004456 | 0.005867 | 0.0002256 | 0 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02 | 3 | 25 | c2p_en | 1.326 | 0.03191 | 0.0332 | 0.03356 | 0 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02 | 3 | 25 | iovdd | 0.7673 | 0.7536 | 0.7543 | 0.3948 | 0.021 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02 | 3 | 25 | iovss | -13.17 | -10.02 | 10.02 | 99.57 | -0.242 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02 | 3 | 25 | pad | 12.6 | 9.377 | 9.395 | 89.38 | 0.242 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02 | 3 | 25 | vdd | -0.6817 | 0.02911 | 0.05346 | 0.01744 | 0 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02 | 3 | 25 | vss | -1.259 | -0.1466 | 0.1466 | 0.03914 | -0.000404 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02 | 3 | 85 | c2p | -0.0787 | -0.004535 | 0.005901 | 0.000213 | 0 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02 | 3 | 85 | c2p_en | 1.287 | 0.03181 | 0.03313 | 0.03333 | 0 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02 | 3 | 85 | iovdd | 0.6844 | 0.7623 | 0.7629 | 0.3501 | 0.0233 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02 | 3 | 85 | iovss | -11.28 | -10.02 | 10.03 | 84.58 | -0.289 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02 | 3 | 85 | pad | 10.78 | 9.375 | 9.392 | 75.76 | 0.289 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02 | 3 | 85 | vdd | -0.6722 | 0.03 | 0.05405 | 0.01725 | 0 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02 | 3 | 85 | vss | -1.211 | -0.1474 | 0.1474 | 0.03697 | -0.000399 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02 | 3 | 125 | c2p | -0.07796 | -0.00459 | 0.005913 | 0.0002059 | 0 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02 | 3 | 125 | c2p_en | 1.261 | 0.03177 | 0.03309 | 0.03322 | 0 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02 | 3 | 125 | iovdd | 0.638 | 0.766 | 0.7666 | 0.3242 | 0.0237 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02 | 3 | 125 | iovss | -10.22 | -10.03 | 10.03 | 76.25 | -0.302 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02 | 3 | 125 | pad | 9.756 | 9.373 | 9.389 | 68.22 | 0.302 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02 | 3 | 125 | vdd | -0.6665 | 0.03087 | 0.05478 | 0.01731 | 0 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02 | 3 | 125 | vss | -1.179 | -0.1475 | 0.1475 | 0.03586 | -0.000392 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02 | 3 | 25 | c2p | -0.146 | -0.002922 | 0.00372 | 0.0002467 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02 | 3 | 25 | c2p_en | -1.417 | -0.04101 | 0.04104 | 0.03934 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02 | 3 | 25 | iovdd | 0.241 | 0.2404 | 0.241 | 0.03388 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02 | 3 | 25 | iovss | -0.002503 | -0.002768 | 0.002792 | 4.748e-06 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02 | 3 | 25 | pad | -0.1816 | -0.1604 | 0.1619 | 0.01749 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02 | 3 | 25 | vdd | 1.734 | 0.06521 | 0.06526 | 0.05632 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02 | 3 | 25 | vss | 0.7396 | -0.09851 | 0.1213 | 0.03151 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02 | 3 | 85 | c2p | -0.1448 | -0.002901 | 0.003723 | 0.0002404 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02 | 3 | 85 | c2p_en | -1.395 | -0.04098 | 0.041 | 0.03922 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02 | 3 | 85 | iovdd | 0.2084 | 0.24 | 0.2406 | 0.02947 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02 | 3 | 85 | iovss | -0.002325 | -0.002848 | 0.002873 | 4.407e-06 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02 | 3 | 85 | pad | -0.1582 | -0.1604 | 0.1619 | 0.01506 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02 | 3 | 85 | vdd | 1.691 | 0.0655 | 0.06551 | 0.05516 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02 | 3 | 85 | vss | 0.7238 | -0.0984 | 0.1207 | 0.0296 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02 | 3 | 125 | c2p | -0.145 | -0.002891 | 0.003727 | 0.0002386 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02 | 3 | 125 | c2p_en | -1.385 | -0.041 | 0.04102 | 0.03933 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02 | 3 | 125 | iovdd | 0.1918 | 0.2387 | 0.2393 | 0.02695 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02 | 3 | 125 | iovss | -0.002221 | -0.002893 | 0.002918 | 4.172e-06 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02 | 3 | 125 | pad | -0.1458 | -0.1599 | 0.1613 | 0.01362 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02 | 3 | 125 | vdd | 1.674 | 0.06594 | 0.06594 | 0.05499 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02 | 3 | 125 | vss | 0.7112 | -0.09802 | 0.1199 | 0.0286 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02 | 3 | 25 | c2p | 0.09848 | 0.003596 | 0.004761 | 0.0003336 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02 | 3 | 25 | c2p_en | -1.266 | -0.03295 | 0.03295 | 0.03081 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02 | 3 | 25 | iovdd | 0.1242 | 0.08206 | 0.08296 | 0.006804 | 0 |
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
