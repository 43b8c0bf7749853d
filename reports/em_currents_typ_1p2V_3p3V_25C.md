# Electromigration currents at typ_1p2V_3p3V_25C

Written by `padrate write` from the store of a CI sample (padrate build --sample): 208 events in 160 CPU seconds. Each event is one input edge, simulated until its window closes (doc/method.md, Electromigration events), with every pin's current taken from its own source, the output's from its load capacitor, with dantenna's area and perimeter diodes at tt = 0 (doc/method.md, Diode models). Average, absolute-average and RMS currents are given at the reference frequency of 100 MHz (spec/em.toml), the event repeating at that frequency; the peak does not depend on it. Currents are into the cell. Temperatures outside the device models' stated range, -40 to 125 C, are marked extrapolated.

## Points added where a peak changes sign

An interval across which a pin's peak changes sign, with a magnitude above 0.05 mA at either end, was halved at its equal-ratio midpoint once the grid's events had run, because another mechanism sets the peak at each end (doc/method.md, The event grid). Both events of an output's cycle take the points of either.

| vector | slews added (ns) | loads added (pF) |
|---|---|---|
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02349 | none |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02349 | none |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02349 | none |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02349 | none |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02349 | none |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02349 | none |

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
| `(01 c2p -> 01 pad)` sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 24 | 24 | 24 | none |
| `(10 c2p -> 10 pad)` sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 24 | 24 | 24 | none |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 24 | 24 | 24 | none |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 24 | 24 | 24 | none |
| `(10 c2p_en)` sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 24 | 24 | 0 | fast 1e-09/2e-09: 24 |
| `(10 c2p_en)` sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 24 | 24 | 0 | fast 1e-09/2e-09: 24 |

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

## Static currents

Each pin's static current into the cell in the state before the event (the run's operating point) and in the state after it (an operating point with the inputs at their final levels), in nA. An event's charge, charge as magnitude and squared-current integral take the first off up to the input's 50 percent crossing and the second from there on (doc/method.md, Electromigration events). A range spans the vector's completed events at that temperature, whose raised-gmin pairs are extrapolated to zero gmin.

| vector | temperature (C) | pin | before (nA) | after (nA) |
|---|---|---|---|---|
| sg13g2_IOPadOut4mA.01c2p | 25 | vdd | 0.3393 | 0.3086 |
| sg13g2_IOPadOut4mA.01c2p | 25 | vss | -0.1746 | -0.5134 |
| sg13g2_IOPadOut4mA.01c2p | 25 | iovdd | 0.4879 | 0.9363 |
| sg13g2_IOPadOut4mA.01c2p | 25 | iovss | -0.4867 | -0.9241 |
| sg13g2_IOPadOut4mA.01c2p | 25 | c2p | -0.1659 | 0.1925 |
| sg13g2_IOPadOut4mA.01c2p | 25 | pad | 0 | 0 |
| sg13g2_IOPadOut4mA.01c2p | 85 | vdd | 2.82 | 4.7 |
| sg13g2_IOPadOut4mA.01c2p | 85 | vss | -2.643 | -5.039 |
| sg13g2_IOPadOut4mA.01c2p | 85 | iovdd | 1.59 | 2.963 |
| sg13g2_IOPadOut4mA.01c2p | 85 | iovss | -1.543 | -2.889 |
| sg13g2_IOPadOut4mA.01c2p | 85 | c2p | -0.2234 | 0.2647 |
| sg13g2_IOPadOut4mA.01c2p | 85 | pad | 0 | 0 |
| sg13g2_IOPadOut4mA.01c2p | 125 | vdd | 11.66 | 21.97 |
| sg13g2_IOPadOut4mA.01c2p | 125 | vss | -11.77 | -22.84 |
| sg13g2_IOPadOut4mA.01c2p | 125 | iovdd | 3.706 | 5.748 |
| sg13g2_IOPadOut4mA.01c2p | 125 | iovss | -3.339 | -5.189 |
| sg13g2_IOPadOut4mA.01c2p | 125 | c2p | -0.2652 | 0.3176 |
| sg13g2_IOPadOut4mA.01c2p | 125 | pad | 0 | 0 |
| sg13g2_IOPadOut4mA.01c2p | 150 (extrapolated) | vdd | 26.28 | 53.96 |
| sg13g2_IOPadOut4mA.01c2p | 150 (extrapolated) | vss | -27.15 | -56.23 |
| sg13g2_IOPadOut4mA.01c2p | 150 (extrapolated) | iovdd | 7.58 | 9.141 |
| sg13g2_IOPadOut4mA.01c2p | 150 (extrapolated) | iovss | -6.42 | -7.233 |
| sg13g2_IOPadOut4mA.01c2p | 150 (extrapolated) | c2p | -0.2929 | 0.3529 |
| sg13g2_IOPadOut4mA.01c2p | 150 (extrapolated) | pad | 0 | 0 |
| sg13g2_IOPadOut4mA.10c2p | 25 | vdd | 0.3086 | 0.3393 |
| sg13g2_IOPadOut4mA.10c2p | 25 | vss | -0.5134 | -0.1746 |
| sg13g2_IOPadOut4mA.10c2p | 25 | iovdd | 0.9363 | 0.4879 |
| sg13g2_IOPadOut4mA.10c2p | 25 | iovss | -0.9241 | -0.4867 |
| sg13g2_IOPadOut4mA.10c2p | 25 | c2p | 0.1925 | -0.1659 |
| sg13g2_IOPadOut4mA.10c2p | 25 | pad | 0 | 0 |
| sg13g2_IOPadOut4mA.10c2p | 85 | vdd | 4.7 | 2.82 |
| sg13g2_IOPadOut4mA.10c2p | 85 | vss | -5.039 | -2.643 |
| sg13g2_IOPadOut4mA.10c2p | 85 | iovdd | 2.963 | 1.59 |
| sg13g2_IOPadOut4mA.10c2p | 85 | iovss | -2.889 | -1.543 |
| sg13g2_IOPadOut4mA.10c2p | 85 | c2p | 0.2647 | -0.2234 |
| sg13g2_IOPadOut4mA.10c2p | 85 | pad | 0 | 0 |
| sg13g2_IOPadOut4mA.10c2p | 125 | vdd | 21.97 | 11.66 |
| sg13g2_IOPadOut4mA.10c2p | 125 | vss | -22.84 | -11.77 |
| sg13g2_IOPadOut4mA.10c2p | 125 | iovdd | 5.748 | 3.706 |
| sg13g2_IOPadOut4mA.10c2p | 125 | iovss | -5.189 | -3.339 |
| sg13g2_IOPadOut4mA.10c2p | 125 | c2p | 0.3176 | -0.2652 |
| sg13g2_IOPadOut4mA.10c2p | 125 | pad | 0 | 0 |
| sg13g2_IOPadOut4mA.10c2p | 150 (extrapolated) | vdd | 53.96 | 26.28 |
| sg13g2_IOPadOut4mA.10c2p | 150 (extrapolated) | vss | -56.23 | -27.15 |
| sg13g2_IOPadOut4mA.10c2p | 150 (extrapolated) | iovdd | 9.141 | 7.58 |
| sg13g2_IOPadOut4mA.10c2p | 150 (extrapolated) | iovss | -7.233 | -6.42 |
| sg13g2_IOPadOut4mA.10c2p | 150 (extrapolated) | c2p | 0.3529 | -0.2929 |
| sg13g2_IOPadOut4mA.10c2p | 150 (extrapolated) | pad | 0 | 0 |
| sg13g2_IOPadOut30mA.01c2p | 25 | vdd | 0.3393 | 0.3086 |
| sg13g2_IOPadOut30mA.01c2p | 25 | vss | -0.1746 | -0.5134 |
| sg13g2_IOPadOut30mA.01c2p | 25 | iovdd | 0.521 | 0.9372 |
| sg13g2_IOPadOut30mA.01c2p | 25 | iovss | -0.5198 | -0.9249 |
| sg13g2_IOPadOut30mA.01c2p | 25 | c2p | -0.1659 | 0.1925 |
| sg13g2_IOPadOut30mA.01c2p | 25 | pad | 0 | 0 |
| sg13g2_IOPadOut30mA.01c2p | 85 | vdd | 2.82 | 4.7 |
| sg13g2_IOPadOut30mA.01c2p | 85 | vss | -2.643 | -5.039 |
| sg13g2_IOPadOut30mA.01c2p | 85 | iovdd | 2.134 | 3.016 |
| sg13g2_IOPadOut30mA.01c2p | 85 | iovss | -2.087 | -2.942 |
| sg13g2_IOPadOut30mA.01c2p | 85 | c2p | -0.2234 | 0.2647 |
| sg13g2_IOPadOut30mA.01c2p | 85 | pad | 0 | 0 |
| sg13g2_IOPadOut30mA.01c2p | 125 | vdd | 11.66 | 21.97 |
| sg13g2_IOPadOut30mA.01c2p | 125 | vss | -11.77 | -22.84 |
| sg13g2_IOPadOut30mA.01c2p | 125 | iovdd | 8.696 | 6.261 |
| sg13g2_IOPadOut30mA.01c2p | 125 | iovss | -8.328 | -5.702 |
| sg13g2_IOPadOut30mA.01c2p | 125 | c2p | -0.2652 | 0.3176 |
| sg13g2_IOPadOut30mA.01c2p | 125 | pad | 0 | 0 |
| sg13g2_IOPadOut30mA.01c2p | 150 (extrapolated) | vdd | 26.28 | 53.96 |
| sg13g2_IOPadOut30mA.01c2p | 150 (extrapolated) | vss | -27.15 | -56.23 |
| sg13g2_IOPadOut30mA.01c2p | 150 (extrapolated) | iovdd | 26.68 | 10.95 |
| sg13g2_IOPadOut30mA.01c2p | 150 (extrapolated) | iovss | -25.52 | -9.039 |
| sg13g2_IOPadOut30mA.01c2p | 150 (extrapolated) | c2p | -0.2929 | 0.3529 |
| sg13g2_IOPadOut30mA.01c2p | 150 (extrapolated) | pad | 0 | 0 |
| sg13g2_IOPadOut30mA.10c2p | 25 | vdd | 0.3086 | 0.3393 |
| sg13g2_IOPadOut30mA.10c2p | 25 | vss | -0.5134 | -0.1746 |
| sg13g2_IOPadOut30mA.10c2p | 25 | iovdd | 0.9372 | 0.521 |
| sg13g2_IOPadOut30mA.10c2p | 25 | iovss | -0.9249 | -0.5198 |
| sg13g2_IOPadOut30mA.10c2p | 25 | c2p | 0.1925 | -0.1659 |
| sg13g2_IOPadOut30mA.10c2p | 25 | pad | 0 | 0 |
| sg13g2_IOPadOut30mA.10c2p | 85 | vdd | 4.7 | 2.82 |
| sg13g2_IOPadOut30mA.10c2p | 85 | vss | -5.039 | -2.643 |
| sg13g2_IOPadOut30mA.10c2p | 85 | iovdd | 3.016 | 2.134 |
| sg13g2_IOPadOut30mA.10c2p | 85 | iovss | -2.942 | -2.087 |
| sg13g2_IOPadOut30mA.10c2p | 85 | c2p | 0.2647 | -0.2234 |
| sg13g2_IOPadOut30mA.10c2p | 85 | pad | 0 | 0 |
| sg13g2_IOPadOut30mA.10c2p | 125 | vdd | 21.97 | 11.66 |
| sg13g2_IOPadOut30mA.10c2p | 125 | vss | -22.84 | -11.77 |
| sg13g2_IOPadOut30mA.10c2p | 125 | iovdd | 6.261 | 8.696 |
| sg13g2_IOPadOut30mA.10c2p | 125 | iovss | -5.702 | -8.328 |
| sg13g2_IOPadOut30mA.10c2p | 125 | c2p | 0.3176 | -0.2652 |
| sg13g2_IOPadOut30mA.10c2p | 125 | pad | 0 | 0 |
| sg13g2_IOPadOut30mA.10c2p | 150 (extrapolated) | vdd | 53.96 | 26.28 |
| sg13g2_IOPadOut30mA.10c2p | 150 (extrapolated) | vss | -56.23 | -27.15 |
| sg13g2_IOPadOut30mA.10c2p | 150 (extrapolated) | iovdd | 10.95 | 26.68 |
| sg13g2_IOPadOut30mA.10c2p | 150 (extrapolated) | iovss | -9.039 | -25.52 |
| sg13g2_IOPadOut30mA.10c2p | 150 (extrapolated) | c2p | 0.3529 | -0.2929 |
| sg13g2_IOPadOut30mA.10c2p | 150 (extrapolated) | pad | 0 | 0 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 25 | vdd | 1.29 | 0.8919 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 25 | vss | -1.276 | -1.459 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 25 | iovdd | 0.5032 | 0.9367 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 25 | iovss | -0.502 | -0.9245 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 25 | c2p | -0.1549 | 0.2767 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 25 | pad | 0 | 0 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 25 | c2p_en | 0.139 | 0.2779 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 85 | vdd | 13.54 | 11.32 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 85 | vss | -13.57 | -12.16 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 85 | iovdd | 1.841 | 2.988 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 85 | iovss | -1.794 | -2.914 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 85 | c2p | -0.2088 | 0.3799 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 85 | pad | 0 | 0 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 85 | c2p_en | 0.1909 | 0.3818 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 125 | vdd | 59.32 | 52.17 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 125 | vss | -59.67 | -53.65 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 125 | iovdd | 6.009 | 5.985 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 125 | iovss | -5.642 | -5.426 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 125 | c2p | -0.248 | 0.4554 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 125 | pad | 0 | 0 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 125 | c2p_en | 0.2289 | 0.4579 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 150 (extrapolated) | vdd | 139.8 | 128.1 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 150 (extrapolated) | vss | -141 | -131 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 150 (extrapolated) | iovdd | 16.4 | 9.975 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 150 (extrapolated) | iovss | -15.23 | -8.066 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 150 (extrapolated) | c2p | -0.274 | 0.5057 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 150 (extrapolated) | pad | 0 | 0 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 150 (extrapolated) | c2p_en | 0.2543 | 0.5085 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 25 | vdd | 0.8919 | 1.29 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 25 | vss | -1.459 | -1.276 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 25 | iovdd | 0.9367 | 0.5032 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 25 | iovss | -0.9245 | -0.502 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 25 | c2p | 0.2767 | -0.1549 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 25 | pad | 0 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 25 | c2p_en | 0.2779 | 0.139 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 85 | vdd | 11.32 | 13.54 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 85 | vss | -12.16 | -13.57 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 85 | iovdd | 2.988 | 1.841 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 85 | iovss | -2.914 | -1.794 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 85 | c2p | 0.3799 | -0.2088 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 85 | pad | 0 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 85 | c2p_en | 0.3818 | 0.1909 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 125 | vdd | 52.17 | 59.32 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 125 | vss | -53.65 | -59.67 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 125 | iovdd | 5.985 | 6.009 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 125 | iovss | -5.426 | -5.642 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 125 | c2p | 0.4554 | -0.248 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 125 | pad | 0 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 125 | c2p_en | 0.4579 | 0.2289 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 150 (extrapolated) | vdd | 128.1 | 139.8 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 150 (extrapolated) | vss | -131 | -141 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 150 (extrapolated) | iovdd | 9.975 | 16.4 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 150 (extrapolated) | iovss | -8.066 | -15.23 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 150 (extrapolated) | c2p | 0.5057 | -0.274 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 150 (extrapolated) | pad | 0 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 150 (extrapolated) | c2p_en | 0.5085 | 0.2543 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 25 | vdd | 1.037 | 0.8919 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 25 | vss | -1.152 | -1.459 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 25 | iovdd | 0.04191 | 0.9367 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 25 | iovss | -4.613e-08 | -0.9245 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 25 | c2p | 0.2702 | 0.2767 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 25 | pad | 0 | 0 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 25 | c2p_en | -0.1567 | 0.2779 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 85 | vdd | 9.123 | 11.32 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 85 | vss | -9.336 | -12.16 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 85 | iovdd | 0.41 | 2.988 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 85 | iovss | -1.545e-05 | -2.914 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 85 | c2p | 0.3702 | 0.3799 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 85 | pad | 0 | 0 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 85 | c2p_en | -0.212 | 0.3818 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 125 | vdd | 39.16 | 52.17 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 125 | vss | -39.81 | -53.65 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 125 | iovdd | 3.549 | 5.985 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 125 | iovss | -0.001338 | -5.426 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 125 | c2p | 0.4432 | 0.4554 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 125 | pad | 0 | 0 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 125 | c2p_en | -0.2525 | 0.4579 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 150 (extrapolated) | vdd | 91.95 | 128.1 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 150 (extrapolated) | vss | -93.69 | -131 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 150 (extrapolated) | iovdd | 13.31 | 9.975 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 150 (extrapolated) | iovss | -0.01827 | -8.066 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 150 (extrapolated) | c2p | 0.4917 | 0.5057 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 150 (extrapolated) | pad | 0 | 0 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 150 (extrapolated) | c2p_en | -0.2794 | 0.5085 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 25 | vdd | 1.178 | 1.29 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 25 | vss | -0.875 | -1.276 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 25 | iovdd | 0.001772 | 0.5032 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 25 | iovss | -0.9244 | -0.502 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 25 | c2p | -0.1484 | -0.1549 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 25 | pad | 0 | 0 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 25 | c2p_en | -0.1567 | 0.139 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 85 | vdd | 9.221 | 13.54 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 85 | vss | -8.867 | -13.57 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 85 | iovdd | 0.05716 | 1.841 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 85 | iovss | -2.913 | -1.794 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 85 | c2p | -0.198 | -0.2088 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 85 | pad | 0 | 0 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 85 | c2p_en | -0.212 | 0.1909 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 125 | vdd | 39.05 | 59.32 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 125 | vss | -39.02 | -59.67 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 125 | iovdd | 0.4868 | 6.009 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 125 | iovss | -5.424 | -5.642 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 125 | c2p | -0.2336 | -0.248 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 125 | pad | 0 | 0 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 125 | c2p_en | -0.2525 | 0.2289 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 150 (extrapolated) | vdd | 91.6 | 139.8 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 150 (extrapolated) | vss | -92.6 | -141 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 150 (extrapolated) | iovdd | 1.671 | 16.4 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 150 (extrapolated) | iovss | -8.063 | -15.23 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 150 (extrapolated) | c2p | -0.257 | -0.274 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 150 (extrapolated) | pad | 0 | 0 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 150 (extrapolated) | c2p_en | -0.2794 | 0.2543 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 25 | vdd | 0.8919 to 0.9016 | 1.059 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 25 | vss | -1.458 to -1.458 | -1.15 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 25 | iovdd | 0.9183 to 1.598 | 0.8865 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 25 | iovss | -0.9067 to -0.9067 | -0.1095 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 25 | c2p | 0.2767 to 0.2863 | 0.2799 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 25 | pad | 0 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 25 | c2p_en | 0.2779 to 0.2875 | -0.1567 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 85 | vdd | 11.32 | 9.123 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 85 | vss | -12.15 | -9.336 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 85 | iovdd | 2.969 | 0.6228 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 85 | iovss | -2.896 | -0.5673 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 85 | c2p | 0.3799 | 0.3702 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 85 | pad | 0 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 85 | c2p_en | 0.3818 | -0.212 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 125 | vdd | 52.17 | 39.16 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 125 | vss | -53.65 | -39.81 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 125 | iovdd | 5.966 | 2.698 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 125 | iovss | -5.408 | -2.24 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 125 | c2p | 0.4554 | 0.4432 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 125 | pad | 0 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 125 | c2p_en | 0.4579 | -0.2525 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 150 (extrapolated) | vdd | 128.1 | 91.95 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 150 (extrapolated) | vss | -131 | -93.69 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 150 (extrapolated) | iovdd | 9.956 | 7.988 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 150 (extrapolated) | iovss | -8.049 | -6.459 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 150 (extrapolated) | c2p | 0.5057 | 0.4917 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 150 (extrapolated) | pad | 0 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 150 (extrapolated) | c2p_en | 0.5085 | -0.2794 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 25 | vdd | 1.29 to 1.314 | 1.202 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 25 | vss | -1.276 to -1.276 | -0.875 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 25 | iovdd | 0.486 to 1.285 | 0.8865 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 25 | iovss | -0.4848 to -0.4848 | -0.1095 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 25 | c2p | -0.1549 to -0.1549 | -0.1484 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 25 | pad | 0 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 25 | c2p_en | 0.139 to 0.1486 | -0.1567 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 85 | vdd | 13.54 | 9.221 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 85 | vss | -13.57 | -8.867 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 85 | iovdd | 1.824 | 0.6228 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 85 | iovss | -1.777 | -0.5673 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 85 | c2p | -0.2088 | -0.198 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 85 | pad | 0 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 85 | c2p_en | 0.1909 | -0.212 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 125 | vdd | 59.32 | 39.05 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 125 | vss | -59.67 | -39.02 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 125 | iovdd | 5.992 | 2.698 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 125 | iovss | -5.624 | -2.24 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 125 | c2p | -0.248 | -0.2336 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 125 | pad | 0 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 125 | c2p_en | 0.2289 | -0.2525 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 150 (extrapolated) | vdd | 139.8 | 91.6 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 150 (extrapolated) | vss | -141 | -92.6 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 150 (extrapolated) | iovdd | 16.38 | 7.988 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 150 (extrapolated) | iovss | -15.22 | -6.459 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 150 (extrapolated) | c2p | -0.274 | -0.257 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 150 (extrapolated) | pad | 0 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 150 (extrapolated) | c2p_en | 0.2543 | -0.2794 |

## Checks

| check | worst | bound |
|---|---|---|
| charges of all pins of an event added up, as a share of the largest | 0.002 % | 1 % |
| output pin's charge over the window against the load times its voltage change | 0.0071 % | 0.5 % |
| charge added past the window's end on the output and carrying pins, as a share of the pin's charge | 5.00 % (sg13g2_IOPadOut4mA.10c2p pad) | 5.5 % |

## Path currents

Each path on the pin that carries it alone; average, absolute average and RMS at 100 MHz.

| vector | slew (ns) | load (pF) | temperature (C) | path | pin | peak (mA) | charge (pC) | charge as magnitude (pC) | squared-current integral (mA^2 ns) | average (mA) | absolute average (mA) | RMS (mA) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut4mA.01c2p | 0.02 | 1 | 25 | short_circuit_rise | iovss | 0.239 | -0.114 | 0.2221 | 0.031 | -0.0114 | 0.02221 | 0.05568 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut4mA.01c2p | 0.02 | 1 | 25 | charge | pad | -3.44 | -3.3 | 3.342 | 8.323 | -0.33 | 0.3342 | 0.9123 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut4mA.01c2p | 0.02 | 1 | 25 | core_supply | vdd | -0.7062 | -0.008798 | 0.01389 | 0.007192 | -0.0008798 | 0.001389 | 0.02682 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut4mA.01c2p | 0.02 | 1 | 25 | gate_drive | vss | -2.315 | -0.55 | 0.55 | 0.3414 | -0.055 | 0.055 | 0.1848 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut4mA.01c2p | 0.02 | 1.26 | 25 | short_circuit_rise | iovss | 0.2317 | -0.1154 | 0.2206 | 0.02699 | -0.01154 | 0.02206 | 0.05196 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut4mA.01c2p | 0.02 | 1.26 | 25 | charge | pad | -3.54 | -4.158 | 4.203 | 10.87 | -0.4158 | 0.4203 | 1.043 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut4mA.01c2p | 0.02 | 1.26 | 25 | core_supply | vdd | -0.7062 | -0.008798 | 0.01389 | 0.007192 | -0.0008798 | 0.001389 | 0.02682 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut4mA.01c2p | 0.02 | 1.26 | 25 | gate_drive | vss | -2.315 | -0.55 | 0.55 | 0.3402 | -0.055 | 0.055 | 0.1845 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut4mA.01c2p | 0.02759 | 1 | 25 | short_circuit_rise | iovss | 0.239 | -0.114 | 0.222 | 0.031 | -0.0114 | 0.0222 | 0.05567 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut4mA.01c2p | 0.02759 | 1 | 25 | charge | pad | -3.44 | -3.3 | 3.342 | 8.323 | -0.33 | 0.3342 | 0.9123 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut4mA.01c2p | 0.02759 | 1 | 25 | core_supply | vdd | -0.5359 | -0.009256 | 0.0134 | 0.005456 | -0.0009256 | 0.00134 | 0.02336 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut4mA.01c2p | 0.02759 | 1 | 25 | gate_drive | vss | -2.077 | -0.5494 | 0.5494 | 0.3349 | -0.05494 | 0.05494 | 0.183 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut4mA.01c2p | 0.02759 | 1.26 | 25 | short_circuit_rise | iovss | 0.2318 | -0.1154 | 0.2205 | 0.02699 | -0.01154 | 0.02205 | 0.05195 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut4mA.01c2p | 0.02759 | 1.26 | 25 | charge | pad | -3.54 | -4.158 | 4.203 | 10.87 | -0.4158 | 0.4203 | 1.043 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut4mA.01c2p | 0.02759 | 1.26 | 25 | core_supply | vdd | -0.5359 | -0.009256 | 0.0134 | 0.005456 | -0.0009256 | 0.00134 | 0.02336 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut4mA.01c2p | 0.02759 | 1.26 | 25 | gate_drive | vss | -2.077 | -0.5494 | 0.5494 | 0.3337 | -0.05494 | 0.05494 | 0.1827 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut4mA.01c2p | 0.02 | 1 | 85 | short_circuit_rise | iovss | 0.2015 | -0.1186 | 0.2245 | 0.02794 | -0.01186 | 0.02245 | 0.05286 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut4mA.01c2p | 0.02 | 1 | 85 | charge | pad | -3.024 | -3.3 | 3.34 | 7.319 | -0.33 | 0.334 | 0.8555 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut4mA.01c2p | 0.02 | 1 | 85 | core_supply | vdd | -0.6976 | -0.008646 | 0.01386 | 0.007038 | -0.0008646 | 0.001386 | 0.02653 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut4mA.01c2p | 0.02 | 1 | 85 | gate_drive | vss | -2.205 | -0.5603 | 0.5603 | 0.3099 | -0.05603 | 0.05603 | 0.176 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut4mA.01c2p | 0.02 | 1.26 | 85 | short_circuit_rise | iovss | 0.1959 | -0.1199 | 0.2232 | 0.02428 | -0.01199 | 0.02232 | 0.04927 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut4mA.01c2p | 0.02 | 1.26 | 85 | charge | pad | -3.12 | -4.158 | 4.201 | 9.578 | -0.4158 | 0.4201 | 0.9787 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut4mA.01c2p | 0.02 | 1.26 | 85 | core_supply | vdd | -0.6976 | -0.008646 | 0.01386 | 0.007038 | -0.0008646 | 0.001386 | 0.02653 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut4mA.01c2p | 0.02 | 1.26 | 85 | gate_drive | vss | -2.205 | -0.5603 | 0.5603 | 0.3088 | -0.05603 | 0.05603 | 0.1757 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut4mA.01c2p | 0.02759 | 1 | 85 | short_circuit_rise | iovss | 0.2014 | -0.1186 | 0.2244 | 0.02794 | -0.01186 | 0.02244 | 0.05286 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut4mA.01c2p | 0.02759 | 1 | 85 | charge | pad | -3.024 | -3.3 | 3.34 | 7.319 | -0.33 | 0.334 | 0.8555 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut4mA.01c2p | 0.02759 | 1 | 85 | core_supply | vdd | -0.5284 | -0.009044 | 0.01322 | 0.005275 | -0.0009044 | 0.001322 | 0.02297 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut4mA.01c2p | 0.02759 | 1 | 85 | gate_drive | vss | -1.96 | -0.5597 | 0.5597 | 0.3036 | -0.05597 | 0.05597 | 0.1742 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut4mA.01c2p | 0.02759 | 1.26 | 85 | short_circuit_rise | iovss | 0.1959 | -0.1199 | 0.2232 | 0.02427 | -0.01199 | 0.02232 | 0.04927 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut4mA.01c2p | 0.02759 | 1.26 | 85 | charge | pad | -3.12 | -4.158 | 4.201 | 9.578 | -0.4158 | 0.4201 | 0.9787 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut4mA.01c2p | 0.02759 | 1.26 | 85 | core_supply | vdd | -0.5284 | -0.009044 | 0.01322 | 0.005275 | -0.0009044 | 0.001322 | 0.02297 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut4mA.01c2p | 0.02759 | 1.26 | 85 | gate_drive | vss | -1.96 | -0.5597 | 0.5597 | 0.3026 | -0.05597 | 0.05597 | 0.1739 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut4mA.01c2p | 0.02 | 1 | 125 | short_circuit_rise | iovss | 0.1794 | -0.1205 | 0.2249 | 0.02594 | -0.01205 | 0.02249 | 0.05093 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut4mA.01c2p | 0.02 | 1 | 125 | charge | pad | -2.791 | -3.3 | 3.338 | 6.752 | -0.33 | 0.3338 | 0.8217 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut4mA.01c2p | 0.02 | 1 | 125 | core_supply | vdd | -0.6921 | -0.008552 | 0.01389 | 0.006953 | -0.0008552 | 0.001389 | 0.02637 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut4mA.01c2p | 0.02 | 1 | 125 | gate_drive | vss | -2.134 | -0.5685 | 0.5685 | 0.2922 | -0.05685 | 0.05685 | 0.171 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut4mA.01c2p | 0.02 | 1.26 | 125 | short_circuit_rise | iovss | 0.1749 | -0.1217 | 0.2238 | 0.02251 | -0.01217 | 0.02238 | 0.04745 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut4mA.01c2p | 0.02 | 1.26 | 125 | charge | pad | -2.884 | -4.158 | 4.199 | 8.847 | -0.4158 | 0.4199 | 0.9406 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut4mA.01c2p | 0.02 | 1.26 | 125 | core_supply | vdd | -0.6921 | -0.008552 | 0.01389 | 0.006953 | -0.0008552 | 0.001389 | 0.02637 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut4mA.01c2p | 0.02 | 1.26 | 125 | gate_drive | vss | -2.134 | -0.5685 | 0.5685 | 0.2913 | -0.05685 | 0.05685 | 0.1707 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut4mA.01c2p | 0.02759 | 1 | 125 | short_circuit_rise | iovss | 0.1794 | -0.1205 | 0.2249 | 0.02594 | -0.01205 | 0.02249 | 0.05093 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut4mA.01c2p | 0.02759 | 1 | 125 | charge | pad | -2.791 | -3.3 | 3.338 | 6.752 | -0.33 | 0.3338 | 0.8217 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut4mA.01c2p | 0.02759 | 1 | 125 | core_supply | vdd | -0.5241 | -0.008895 | 0.0131 | 0.005161 | -0.0008895 | 0.00131 | 0.02272 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut4mA.01c2p | 0.02759 | 1 | 125 | gate_drive | vss | -1.887 | -0.568 | 0.568 | 0.2862 | -0.0568 | 0.0568 | 0.1692 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut4mA.01c2p | 0.02759 | 1.26 | 125 | short_circuit_rise | iovss | 0.1749 | -0.1217 | 0.2237 | 0.02251 | -0.01217 | 0.02237 | 0.04744 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut4mA.01c2p | 0.02759 | 1.26 | 125 | charge | pad | -2.884 | -4.158 | 4.199 | 8.847 | -0.4158 | 0.4199 | 0.9406 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut4mA.01c2p | 0.02759 | 1.26 | 125 | core_supply | vdd | -0.5241 | -0.008895 | 0.0131 | 0.005161 | -0.0008895 | 0.00131 | 0.02272 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut4mA.01c2p | 0.02759 | 1.26 | 125 | gate_drive | vss | -1.887 | -0.568 | 0.568 | 0.2852 | -0.0568 | 0.0568 | 0.1689 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut4mA.01c2p | 0.02 | 1 | 150 (extrapolated) | short_circuit_rise | iovss | 0.1667 | -0.121 | 0.2245 | 0.02467 | -0.0121 | 0.02245 | 0.04967 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut4mA.01c2p | 0.02 | 1 | 150 (extrapolated) | charge | pad | -2.662 | -3.3 | 3.336 | 6.436 | -0.33 | 0.3336 | 0.8022 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut4mA.01c2p | 0.02 | 1 | 150 (extrapolated) | core_supply | vdd | -0.6887 | -0.008491 | 0.01391 | 0.006903 | -0.0008491 | 0.001391 | 0.02627 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut4mA.01c2p | 0.02 | 1 | 150 (extrapolated) | gate_drive | vss | -2.092 | -0.5744 | 0.5744 | 0.2826 | -0.05744 | 0.05744 | 0.1681 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut4mA.01c2p | 0.02 | 1.26 | 150 (extrapolated) | short_circuit_rise | iovss | 0.1627 | -0.1222 | 0.2235 | 0.0214 | -0.01222 | 0.02235 | 0.04626 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut4mA.01c2p | 0.02 | 1.26 | 150 (extrapolated) | charge | pad | -2.752 | -4.158 | 4.197 | 8.438 | -0.4158 | 0.4197 | 0.9186 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut4mA.01c2p | 0.02 | 1.26 | 150 (extrapolated) | core_supply | vdd | -0.6887 | -0.008491 | 0.01391 | 0.006903 | -0.0008491 | 0.001391 | 0.02627 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut4mA.01c2p | 0.02 | 1.26 | 150 (extrapolated) | gate_drive | vss | -2.092 | -0.5744 | 0.5744 | 0.2816 | -0.05744 | 0.05744 | 0.1678 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut4mA.01c2p | 0.02759 | 1 | 150 (extrapolated) | short_circuit_rise | iovss | 0.1667 | -0.121 | 0.2244 | 0.02467 | -0.0121 | 0.02244 | 0.04967 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut4mA.01c2p | 0.02759 | 1 | 150 (extrapolated) | charge | pad | -2.662 | -3.3 | 3.336 | 6.436 | -0.33 | 0.3336 | 0.8022 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut4mA.01c2p | 0.02759 | 1 | 150 (extrapolated) | core_supply | vdd | -0.5215 | -0.008794 | 0.01303 | 0.005091 | -0.0008794 | 0.001303 | 0.02256 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut4mA.01c2p | 0.02759 | 1 | 150 (extrapolated) | gate_drive | vss | -1.844 | -0.5739 | 0.5739 | 0.2767 | -0.05739 | 0.05739 | 0.1663 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut4mA.01c2p | 0.02759 | 1.26 | 150 (extrapolated) | short_circuit_rise | iovss | 0.1628 | -0.1222 | 0.2234 | 0.0214 | -0.01222 | 0.02234 | 0.04626 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut4mA.01c2p | 0.02759 | 1.26 | 150 (extrapolated) | charge | pad | -2.752 | -4.158 | 4.197 | 8.438 | -0.4158 | 0.4197 | 0.9186 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut4mA.01c2p | 0.02759 | 1.26 | 150 (extrapolated) | core_supply | vdd | -0.5215 | -0.008794 | 0.01303 | 0.005091 | -0.0008794 | 0.001303 | 0.02256 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut4mA.01c2p | 0.02759 | 1.26 | 150 (extrapolated) | gate_drive | vss | -1.844 | -0.5739 | 0.5739 | 0.2757 | -0.05739 | 0.05739 | 0.1661 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut4mA.10c2p | 0.02 | 1 | 25 | short_circuit_fall | iovdd | 1.08 | 0.6093 | 0.6104 | 0.3329 | 0.06093 | 0.06104 | 0.1825 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut4mA.10c2p | 0.02 | 1 | 25 | discharge | pad | 3.501 | 3.3 | 3.325 | 8.768 | 0.33 | 0.3325 | 0.9364 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut4mA.10c2p | 0.02 | 1 | 25 | core_supply | vdd | 1.964 | 0.04005 | 0.04008 | 0.03928 | 0.004005 | 0.004008 | 0.06268 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut4mA.10c2p | 0.02 | 1.26 | 25 | short_circuit_fall | iovdd | 0.9978 | 0.6017 | 0.6028 | 0.3045 | 0.06017 | 0.06028 | 0.1745 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut4mA.10c2p | 0.02 | 1.26 | 25 | discharge | pad | 3.588 | 4.158 | 4.185 | 11.45 | 0.4158 | 0.4185 | 1.07 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut4mA.10c2p | 0.02 | 1.26 | 25 | core_supply | vdd | 1.964 | 0.04005 | 0.04008 | 0.03928 | 0.004005 | 0.004008 | 0.06268 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut4mA.10c2p | 0.02759 | 1 | 25 | short_circuit_fall | iovdd | 1.08 | 0.6091 | 0.61 | 0.3328 | 0.06091 | 0.061 | 0.1824 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut4mA.10c2p | 0.02759 | 1 | 25 | discharge | pad | 3.501 | 3.3 | 3.325 | 8.768 | 0.33 | 0.3325 | 0.9364 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut4mA.10c2p | 0.02759 | 1 | 25 | core_supply | vdd | 1.719 | 0.03985 | 0.03989 | 0.03505 | 0.003985 | 0.003989 | 0.0592 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut4mA.10c2p | 0.02759 | 1.26 | 25 | short_circuit_fall | iovdd | 0.9976 | 0.6015 | 0.6024 | 0.3044 | 0.06015 | 0.06024 | 0.1745 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut4mA.10c2p | 0.02759 | 1.26 | 25 | discharge | pad | 3.588 | 4.158 | 4.185 | 11.45 | 0.4158 | 0.4185 | 1.07 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut4mA.10c2p | 0.02759 | 1.26 | 25 | core_supply | vdd | 1.719 | 0.03985 | 0.03989 | 0.03505 | 0.003985 | 0.003989 | 0.0592 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut4mA.10c2p | 0.02 | 1 | 85 | short_circuit_fall | iovdd | 0.945 | 0.6165 | 0.6177 | 0.2962 | 0.06165 | 0.06177 | 0.1721 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut4mA.10c2p | 0.02 | 1 | 85 | discharge | pad | 2.994 | 3.3 | 3.324 | 7.41 | 0.33 | 0.3324 | 0.8608 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut4mA.10c2p | 0.02 | 1 | 85 | core_supply | vdd | 1.911 | 0.04036 | 0.04037 | 0.03856 | 0.004036 | 0.004037 | 0.0621 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut4mA.10c2p | 0.02 | 1.26 | 85 | short_circuit_fall | iovdd | 0.872 | 0.6089 | 0.6101 | 0.2708 | 0.06089 | 0.06101 | 0.1646 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut4mA.10c2p | 0.02 | 1.26 | 85 | discharge | pad | 3.075 | 4.158 | 4.184 | 9.683 | 0.4158 | 0.4184 | 0.984 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut4mA.10c2p | 0.02 | 1.26 | 85 | core_supply | vdd | 1.911 | 0.04036 | 0.04037 | 0.03856 | 0.004036 | 0.004037 | 0.0621 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut4mA.10c2p | 0.02759 | 1 | 85 | short_circuit_fall | iovdd | 0.9451 | 0.6163 | 0.6174 | 0.2961 | 0.06163 | 0.06174 | 0.1721 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut4mA.10c2p | 0.02759 | 1 | 85 | discharge | pad | 2.994 | 3.3 | 3.324 | 7.41 | 0.33 | 0.3324 | 0.8608 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut4mA.10c2p | 0.02759 | 1 | 85 | core_supply | vdd | 1.672 | 0.04019 | 0.04019 | 0.0344 | 0.004019 | 0.004019 | 0.05865 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut4mA.10c2p | 0.02759 | 1.26 | 85 | short_circuit_fall | iovdd | 0.8719 | 0.6087 | 0.6098 | 0.2707 | 0.06087 | 0.06098 | 0.1645 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut4mA.10c2p | 0.02759 | 1.26 | 85 | discharge | pad | 3.075 | 4.158 | 4.184 | 9.683 | 0.4158 | 0.4184 | 0.984 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut4mA.10c2p | 0.02759 | 1.26 | 85 | core_supply | vdd | 1.672 | 0.04019 | 0.04019 | 0.0344 | 0.004019 | 0.004019 | 0.05865 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut4mA.10c2p | 0.02 | 1 | 125 | short_circuit_fall | iovdd | 0.8704 | 0.6191 | 0.6203 | 0.2763 | 0.06191 | 0.06203 | 0.1662 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut4mA.10c2p | 0.02 | 1 | 125 | discharge | pad | 2.71 | 3.3 | 3.324 | 6.666 | 0.33 | 0.3324 | 0.8164 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut4mA.10c2p | 0.02 | 1 | 125 | core_supply | vdd | 1.888 | 0.04067 | 0.04067 | 0.03852 | 0.004067 | 0.004067 | 0.06206 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut4mA.10c2p | 0.02 | 1.26 | 125 | short_circuit_fall | iovdd | 0.8029 | 0.6115 | 0.6127 | 0.2526 | 0.06115 | 0.06127 | 0.1589 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut4mA.10c2p | 0.02 | 1.26 | 125 | discharge | pad | 2.787 | 4.158 | 4.184 | 8.713 | 0.4158 | 0.4184 | 0.9334 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut4mA.10c2p | 0.02 | 1.26 | 125 | core_supply | vdd | 1.888 | 0.04067 | 0.04067 | 0.03852 | 0.004067 | 0.004067 | 0.06206 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut4mA.10c2p | 0.02759 | 1 | 125 | short_circuit_fall | iovdd | 0.8703 | 0.619 | 0.62 | 0.2763 | 0.0619 | 0.062 | 0.1662 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut4mA.10c2p | 0.02759 | 1 | 125 | discharge | pad | 2.711 | 3.3 | 3.324 | 6.666 | 0.33 | 0.3324 | 0.8164 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut4mA.10c2p | 0.02759 | 1 | 125 | core_supply | vdd | 1.651 | 0.04052 | 0.04053 | 0.03436 | 0.004052 | 0.004053 | 0.05862 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut4mA.10c2p | 0.02759 | 1.26 | 125 | short_circuit_fall | iovdd | 0.8028 | 0.6114 | 0.6124 | 0.2525 | 0.06114 | 0.06124 | 0.1589 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut4mA.10c2p | 0.02759 | 1.26 | 125 | discharge | pad | 2.787 | 4.158 | 4.184 | 8.713 | 0.4158 | 0.4184 | 0.9334 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut4mA.10c2p | 0.02759 | 1.26 | 125 | core_supply | vdd | 1.651 | 0.04052 | 0.04053 | 0.03436 | 0.004052 | 0.004053 | 0.05862 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut4mA.10c2p | 0.02 | 1 | 150 (extrapolated) | short_circuit_fall | iovdd | 0.8291 | 0.6199 | 0.6211 | 0.2655 | 0.06199 | 0.06211 | 0.1629 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut4mA.10c2p | 0.02 | 1 | 150 (extrapolated) | discharge | pad | 2.552 | 3.3 | 3.323 | 6.256 | 0.33 | 0.3323 | 0.7909 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut4mA.10c2p | 0.02 | 1 | 150 (extrapolated) | core_supply | vdd | 1.878 | 0.0409 | 0.04091 | 0.03864 | 0.00409 | 0.004091 | 0.06216 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut4mA.10c2p | 0.02 | 1.26 | 150 (extrapolated) | short_circuit_fall | iovdd | 0.765 | 0.6123 | 0.6135 | 0.2427 | 0.06123 | 0.06135 | 0.1558 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut4mA.10c2p | 0.02 | 1.26 | 150 (extrapolated) | discharge | pad | 2.627 | 4.158 | 4.183 | 8.178 | 0.4158 | 0.4183 | 0.9043 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut4mA.10c2p | 0.02 | 1.26 | 150 (extrapolated) | core_supply | vdd | 1.878 | 0.0409 | 0.0409 | 0.03864 | 0.00409 | 0.00409 | 0.06216 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut4mA.10c2p | 0.02759 | 1 | 150 (extrapolated) | short_circuit_fall | iovdd | 0.8291 | 0.6197 | 0.6207 | 0.2654 | 0.06197 | 0.06207 | 0.1629 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut4mA.10c2p | 0.02759 | 1 | 150 (extrapolated) | discharge | pad | 2.552 | 3.3 | 3.323 | 6.256 | 0.33 | 0.3323 | 0.7909 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut4mA.10c2p | 0.02759 | 1 | 150 (extrapolated) | core_supply | vdd | 1.64 | 0.04079 | 0.04079 | 0.03448 | 0.004079 | 0.004079 | 0.05872 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut4mA.10c2p | 0.02759 | 1.26 | 150 (extrapolated) | short_circuit_fall | iovdd | 0.765 | 0.6121 | 0.6131 | 0.2426 | 0.06121 | 0.06131 | 0.1558 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut4mA.10c2p | 0.02759 | 1.26 | 150 (extrapolated) | discharge | pad | 2.627 | 4.158 | 4.183 | 8.179 | 0.4158 | 0.4183 | 0.9044 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut4mA.10c2p | 0.02759 | 1.26 | 150 (extrapolated) | core_supply | vdd | 1.64 | 0.04079 | 0.04079 | 0.03448 | 0.004079 | 0.004079 | 0.05872 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut30mA.01c2p | 0.02 | 2 | 25 | short_circuit_rise | iovss | 0.8432 | 0.1683 | 0.5679 | 0.2609 | 0.01683 | 0.05679 | 0.1615 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut30mA.01c2p | 0.02 | 2 | 25 | charge | pad | -10.93 | -6.6 | 6.666 | 50.95 | -0.66 | 0.6666 | 2.257 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut30mA.01c2p | 0.02 | 2 | 25 | core_supply | vdd | -0.7061 | -0.008795 | 0.0139 | 0.007191 | -0.0008795 | 0.00139 | 0.02682 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut30mA.01c2p | 0.02 | 2 | 25 | gate_drive | vss | -2.32 | -2.649 | 2.649 | 2.986 | -0.2649 | 0.2649 | 0.5465 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut30mA.01c2p | 0.02 | 2.632 | 25 | short_circuit_rise | iovss | 0.8219 | 0.1799 | 0.5674 | 0.2521 | 0.01799 | 0.05674 | 0.1588 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut30mA.01c2p | 0.02 | 2.632 | 25 | charge | pad | -12.62 | -8.686 | 8.769 | 77.42 | -0.8686 | 0.8769 | 2.782 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut30mA.01c2p | 0.02 | 2.632 | 25 | core_supply | vdd | -0.7061 | -0.008795 | 0.0139 | 0.007191 | -0.0008795 | 0.00139 | 0.02682 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut30mA.01c2p | 0.02 | 2.632 | 25 | gate_drive | vss | -2.32 | -2.649 | 2.649 | 2.961 | -0.2649 | 0.2649 | 0.5442 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut30mA.01c2p | 0.02759 | 2 | 25 | short_circuit_rise | iovss | 0.8431 | 0.1683 | 0.5679 | 0.2609 | 0.01683 | 0.05679 | 0.1615 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut30mA.01c2p | 0.02759 | 2 | 25 | charge | pad | -10.93 | -6.6 | 6.666 | 50.95 | -0.66 | 0.6666 | 2.257 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut30mA.01c2p | 0.02759 | 2 | 25 | core_supply | vdd | -0.5359 | -0.009255 | 0.0134 | 0.005457 | -0.0009255 | 0.00134 | 0.02336 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut30mA.01c2p | 0.02759 | 2 | 25 | gate_drive | vss | -2.081 | -2.648 | 2.648 | 2.98 | -0.2648 | 0.2648 | 0.5459 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut30mA.01c2p | 0.02759 | 2.632 | 25 | short_circuit_rise | iovss | 0.8219 | 0.1799 | 0.5674 | 0.2521 | 0.01799 | 0.05674 | 0.1588 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut30mA.01c2p | 0.02759 | 2.632 | 25 | charge | pad | -12.62 | -8.686 | 8.769 | 77.42 | -0.8686 | 0.8769 | 2.782 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut30mA.01c2p | 0.02759 | 2.632 | 25 | core_supply | vdd | -0.5359 | -0.009255 | 0.0134 | 0.005457 | -0.0009255 | 0.00134 | 0.02336 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut30mA.01c2p | 0.02759 | 2.632 | 25 | gate_drive | vss | -2.081 | -2.648 | 2.648 | 2.955 | -0.2648 | 0.2648 | 0.5436 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut30mA.01c2p | 0.02 | 2 | 85 | short_circuit_rise | iovss | 0.7116 | 0.138 | 0.551 | 0.2155 | 0.0138 | 0.0551 | 0.1468 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut30mA.01c2p | 0.02 | 2 | 85 | charge | pad | -9.594 | -6.6 | 6.667 | 44.75 | -0.66 | 0.6667 | 2.115 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut30mA.01c2p | 0.02 | 2 | 85 | core_supply | vdd | -0.6974 | -0.008643 | 0.01386 | 0.007038 | -0.0008643 | 0.001386 | 0.02653 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut30mA.01c2p | 0.02 | 2 | 85 | gate_drive | vss | -2.21 | -2.668 | 2.668 | 2.664 | -0.2668 | 0.2668 | 0.5162 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut30mA.01c2p | 0.02 | 2.632 | 85 | short_circuit_rise | iovss | 0.6934 | 0.1517 | 0.5482 | 0.2063 | 0.01517 | 0.05482 | 0.1436 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut30mA.01c2p | 0.02 | 2.632 | 85 | charge | pad | -11.06 | -8.686 | 8.769 | 67.93 | -0.8686 | 0.8769 | 2.606 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut30mA.01c2p | 0.02 | 2.632 | 85 | core_supply | vdd | -0.6974 | -0.008643 | 0.01386 | 0.007038 | -0.0008643 | 0.001386 | 0.02653 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut30mA.01c2p | 0.02 | 2.632 | 85 | gate_drive | vss | -2.21 | -2.668 | 2.668 | 2.641 | -0.2668 | 0.2668 | 0.5139 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut30mA.01c2p | 0.02759 | 2 | 85 | short_circuit_rise | iovss | 0.7117 | 0.138 | 0.551 | 0.2155 | 0.0138 | 0.0551 | 0.1468 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut30mA.01c2p | 0.02759 | 2 | 85 | charge | pad | -9.594 | -6.6 | 6.667 | 44.75 | -0.66 | 0.6667 | 2.115 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut30mA.01c2p | 0.02759 | 2 | 85 | core_supply | vdd | -0.5283 | -0.009042 | 0.01322 | 0.005276 | -0.0009042 | 0.001322 | 0.02297 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut30mA.01c2p | 0.02759 | 2 | 85 | gate_drive | vss | -1.964 | -2.667 | 2.667 | 2.658 | -0.2667 | 0.2667 | 0.5156 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut30mA.01c2p | 0.02759 | 2.632 | 85 | short_circuit_rise | iovss | 0.6934 | 0.1517 | 0.5482 | 0.2063 | 0.01517 | 0.05482 | 0.1436 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut30mA.01c2p | 0.02759 | 2.632 | 85 | charge | pad | -11.06 | -8.686 | 8.769 | 67.93 | -0.8686 | 0.8769 | 2.606 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut30mA.01c2p | 0.02759 | 2.632 | 85 | core_supply | vdd | -0.5283 | -0.009042 | 0.01322 | 0.005276 | -0.0009042 | 0.001322 | 0.02297 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut30mA.01c2p | 0.02759 | 2.632 | 85 | gate_drive | vss | -1.964 | -2.667 | 2.667 | 2.634 | -0.2667 | 0.2667 | 0.5133 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut30mA.01c2p | 0.02 | 2 | 125 | short_circuit_rise | iovss | 0.6312 | 0.1118 | 0.5398 | 0.1888 | 0.01118 | 0.05398 | 0.1374 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut30mA.01c2p | 0.02 | 2 | 125 | charge | pad | -8.811 | -6.6 | 6.666 | 41.09 | -0.66 | 0.6666 | 2.027 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut30mA.01c2p | 0.02 | 2 | 125 | core_supply | vdd | -0.692 | -0.008549 | 0.01389 | 0.006952 | -0.0008549 | 0.001389 | 0.02637 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut30mA.01c2p | 0.02 | 2 | 125 | gate_drive | vss | -2.138 | -2.683 | 2.683 | 2.469 | -0.2683 | 0.2683 | 0.4969 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut30mA.01c2p | 0.02 | 2.632 | 125 | short_circuit_rise | iovss | 0.6152 | 0.128 | 0.5346 | 0.1788 | 0.0128 | 0.05346 | 0.1337 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut30mA.01c2p | 0.02 | 2.632 | 125 | charge | pad | -10.15 | -8.686 | 8.767 | 62.36 | -0.8686 | 0.8767 | 2.497 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut30mA.01c2p | 0.02 | 2.632 | 125 | core_supply | vdd | -0.692 | -0.008549 | 0.01389 | 0.006952 | -0.0008549 | 0.001389 | 0.02637 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut30mA.01c2p | 0.02 | 2.632 | 125 | gate_drive | vss | -2.138 | -2.683 | 2.683 | 2.446 | -0.2683 | 0.2683 | 0.4946 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut30mA.01c2p | 0.02759 | 2 | 125 | short_circuit_rise | iovss | 0.6312 | 0.1118 | 0.5398 | 0.1888 | 0.01118 | 0.05398 | 0.1374 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut30mA.01c2p | 0.02759 | 2 | 125 | charge | pad | -8.811 | -6.6 | 6.666 | 41.09 | -0.66 | 0.6666 | 2.027 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut30mA.01c2p | 0.02759 | 2 | 125 | core_supply | vdd | -0.524 | -0.008893 | 0.0131 | 0.005162 | -0.0008893 | 0.00131 | 0.02272 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut30mA.01c2p | 0.02759 | 2 | 125 | gate_drive | vss | -1.891 | -2.683 | 2.683 | 2.463 | -0.2683 | 0.2683 | 0.4962 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut30mA.01c2p | 0.02759 | 2.632 | 125 | short_circuit_rise | iovss | 0.6152 | 0.128 | 0.5346 | 0.1788 | 0.0128 | 0.05346 | 0.1337 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut30mA.01c2p | 0.02759 | 2.632 | 125 | charge | pad | -10.15 | -8.686 | 8.767 | 62.36 | -0.8686 | 0.8767 | 2.497 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut30mA.01c2p | 0.02759 | 2.632 | 125 | core_supply | vdd | -0.524 | -0.008893 | 0.0131 | 0.005162 | -0.0008893 | 0.00131 | 0.02272 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut30mA.01c2p | 0.02759 | 2.632 | 125 | gate_drive | vss | -1.891 | -2.683 | 2.683 | 2.44 | -0.2683 | 0.2683 | 0.494 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut30mA.01c2p | 0.02 | 2 | 150 (extrapolated) | short_circuit_rise | iovss | 0.5837 | 0.09266 | 0.5334 | 0.174 | 0.009266 | 0.05334 | 0.1319 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut30mA.01c2p | 0.02 | 2 | 150 (extrapolated) | charge | pad | -8.364 | -6.6 | 6.664 | 39 | -0.66 | 0.6664 | 1.975 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut30mA.01c2p | 0.02 | 2 | 150 (extrapolated) | core_supply | vdd | -0.6886 | -0.008489 | 0.01391 | 0.006902 | -0.0008489 | 0.001391 | 0.02627 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut30mA.01c2p | 0.02 | 2 | 150 (extrapolated) | gate_drive | vss | -2.097 | -2.694 | 2.694 | 2.355 | -0.2694 | 0.2694 | 0.4853 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut30mA.01c2p | 0.02 | 2.632 | 150 (extrapolated) | short_circuit_rise | iovss | 0.5692 | 0.1108 | 0.5261 | 0.1632 | 0.01108 | 0.05261 | 0.1278 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut30mA.01c2p | 0.02 | 2.632 | 150 (extrapolated) | charge | pad | -9.633 | -8.686 | 8.765 | 59.17 | -0.8686 | 0.8765 | 2.432 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut30mA.01c2p | 0.02 | 2.632 | 150 (extrapolated) | core_supply | vdd | -0.6886 | -0.008489 | 0.01391 | 0.006902 | -0.0008489 | 0.001391 | 0.02627 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut30mA.01c2p | 0.02 | 2.632 | 150 (extrapolated) | gate_drive | vss | -2.097 | -2.694 | 2.694 | 2.334 | -0.2694 | 0.2694 | 0.4831 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut30mA.01c2p | 0.02759 | 2 | 150 (extrapolated) | short_circuit_rise | iovss | 0.5837 | 0.09266 | 0.5333 | 0.174 | 0.009266 | 0.05333 | 0.1319 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut30mA.01c2p | 0.02759 | 2 | 150 (extrapolated) | charge | pad | -8.364 | -6.6 | 6.664 | 39 | -0.66 | 0.6664 | 1.975 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut30mA.01c2p | 0.02759 | 2 | 150 (extrapolated) | core_supply | vdd | -0.5214 | -0.008793 | 0.01303 | 0.005091 | -0.0008793 | 0.001303 | 0.02256 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut30mA.01c2p | 0.02759 | 2 | 150 (extrapolated) | gate_drive | vss | -1.848 | -2.694 | 2.694 | 2.349 | -0.2694 | 0.2694 | 0.4847 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut30mA.01c2p | 0.02759 | 2.632 | 150 (extrapolated) | short_circuit_rise | iovss | 0.5692 | 0.1108 | 0.5261 | 0.1632 | 0.01108 | 0.05261 | 0.1278 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut30mA.01c2p | 0.02759 | 2.632 | 150 (extrapolated) | charge | pad | -9.633 | -8.686 | 8.765 | 59.17 | -0.8686 | 0.8765 | 2.432 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut30mA.01c2p | 0.02759 | 2.632 | 150 (extrapolated) | core_supply | vdd | -0.5214 | -0.008793 | 0.01303 | 0.005091 | -0.0008793 | 0.001303 | 0.02256 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut30mA.01c2p | 0.02759 | 2.632 | 150 (extrapolated) | gate_drive | vss | -1.848 | -2.694 | 2.694 | 2.328 | -0.2694 | 0.2694 | 0.4825 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut30mA.10c2p | 0.02 | 2 | 25 | short_circuit_fall | iovdd | 16.62 | 16.75 | 16.75 | 196.3 | 1.675 | 1.675 | 4.431 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut30mA.10c2p | 0.02 | 2 | 25 | discharge | pad | 7.817 | 6.6 | 6.643 | 33.79 | 0.66 | 0.6643 | 1.838 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut30mA.10c2p | 0.02 | 2 | 25 | core_supply | vdd | 1.964 | 0.04005 | 0.0401 | 0.03929 | 0.004005 | 0.00401 | 0.06268 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut30mA.10c2p | 0.02 | 2.632 | 25 | short_circuit_fall | iovdd | 15.93 | 16.16 | 16.17 | 181.4 | 1.616 | 1.617 | 4.259 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut30mA.10c2p | 0.02 | 2.632 | 25 | discharge | pad | 9.509 | 8.686 | 8.737 | 55.5 | 0.8686 | 0.8737 | 2.356 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut30mA.10c2p | 0.02 | 2.632 | 25 | core_supply | vdd | 1.964 | 0.04005 | 0.0401 | 0.03929 | 0.004005 | 0.00401 | 0.06268 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut30mA.10c2p | 0.02759 | 2 | 25 | short_circuit_fall | iovdd | 16.62 | 16.75 | 16.75 | 196.3 | 1.675 | 1.675 | 4.431 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut30mA.10c2p | 0.02759 | 2 | 25 | discharge | pad | 7.817 | 6.6 | 6.643 | 33.79 | 0.66 | 0.6643 | 1.838 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut30mA.10c2p | 0.02759 | 2 | 25 | core_supply | vdd | 1.719 | 0.03985 | 0.03991 | 0.03505 | 0.003985 | 0.003991 | 0.05921 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut30mA.10c2p | 0.02759 | 2.632 | 25 | short_circuit_fall | iovdd | 15.93 | 16.17 | 16.17 | 181.4 | 1.617 | 1.617 | 4.259 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut30mA.10c2p | 0.02759 | 2.632 | 25 | discharge | pad | 9.509 | 8.686 | 8.737 | 55.5 | 0.8686 | 0.8737 | 2.356 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut30mA.10c2p | 0.02759 | 2.632 | 25 | core_supply | vdd | 1.719 | 0.03985 | 0.03991 | 0.03505 | 0.003985 | 0.003991 | 0.05921 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut30mA.10c2p | 0.02 | 2 | 85 | short_circuit_fall | iovdd | 14.42 | 16.52 | 16.52 | 167.4 | 1.652 | 1.652 | 4.092 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut30mA.10c2p | 0.02 | 2 | 85 | discharge | pad | 6.589 | 6.6 | 6.64 | 28.75 | 0.66 | 0.664 | 1.696 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut30mA.10c2p | 0.02 | 2 | 85 | core_supply | vdd | 1.911 | 0.04036 | 0.04039 | 0.03857 | 0.004036 | 0.004039 | 0.0621 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut30mA.10c2p | 0.02 | 2.632 | 85 | short_circuit_fall | iovdd | 13.82 | 15.94 | 15.94 | 154.6 | 1.594 | 1.594 | 3.932 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut30mA.10c2p | 0.02 | 2.632 | 85 | discharge | pad | 8.035 | 8.686 | 8.734 | 47.28 | 0.8686 | 0.8734 | 2.174 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut30mA.10c2p | 0.02 | 2.632 | 85 | core_supply | vdd | 1.911 | 0.04036 | 0.0404 | 0.03857 | 0.004036 | 0.00404 | 0.0621 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut30mA.10c2p | 0.02759 | 2 | 85 | short_circuit_fall | iovdd | 14.42 | 16.52 | 16.52 | 167.4 | 1.652 | 1.652 | 4.092 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut30mA.10c2p | 0.02759 | 2 | 85 | discharge | pad | 6.589 | 6.6 | 6.64 | 28.75 | 0.66 | 0.664 | 1.696 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut30mA.10c2p | 0.02759 | 2 | 85 | core_supply | vdd | 1.672 | 0.04019 | 0.04022 | 0.03441 | 0.004019 | 0.004022 | 0.05866 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut30mA.10c2p | 0.02759 | 2.632 | 85 | short_circuit_fall | iovdd | 13.82 | 15.94 | 15.94 | 154.6 | 1.594 | 1.594 | 3.932 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut30mA.10c2p | 0.02759 | 2.632 | 85 | discharge | pad | 8.035 | 8.686 | 8.734 | 47.28 | 0.8686 | 0.8734 | 2.174 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut30mA.10c2p | 0.02759 | 2.632 | 85 | core_supply | vdd | 1.672 | 0.04019 | 0.04022 | 0.03441 | 0.004019 | 0.004022 | 0.05866 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut30mA.10c2p | 0.02 | 2 | 125 | short_circuit_fall | iovdd | 13.2 | 16.46 | 16.46 | 152.4 | 1.646 | 1.646 | 3.904 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut30mA.10c2p | 0.02 | 2 | 125 | discharge | pad | 5.905 | 6.6 | 6.638 | 25.91 | 0.66 | 0.6638 | 1.61 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut30mA.10c2p | 0.02 | 2 | 125 | core_supply | vdd | 1.888 | 0.04066 | 0.04069 | 0.03852 | 0.004066 | 0.004069 | 0.06207 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut30mA.10c2p | 0.02 | 2.632 | 125 | short_circuit_fall | iovdd | 12.65 | 15.88 | 15.89 | 140.8 | 1.588 | 1.589 | 3.752 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut30mA.10c2p | 0.02 | 2.632 | 125 | discharge | pad | 7.212 | 8.686 | 8.732 | 42.66 | 0.8686 | 0.8732 | 2.065 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut30mA.10c2p | 0.02 | 2.632 | 125 | core_supply | vdd | 1.888 | 0.04066 | 0.0407 | 0.03852 | 0.004066 | 0.00407 | 0.06207 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut30mA.10c2p | 0.02759 | 2 | 125 | short_circuit_fall | iovdd | 13.2 | 16.46 | 16.46 | 152.4 | 1.646 | 1.646 | 3.904 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut30mA.10c2p | 0.02759 | 2 | 125 | discharge | pad | 5.905 | 6.6 | 6.638 | 25.91 | 0.66 | 0.6638 | 1.61 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut30mA.10c2p | 0.02759 | 2 | 125 | core_supply | vdd | 1.651 | 0.04052 | 0.04055 | 0.03437 | 0.004052 | 0.004055 | 0.05862 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut30mA.10c2p | 0.02759 | 2.632 | 125 | short_circuit_fall | iovdd | 12.65 | 15.89 | 15.89 | 140.8 | 1.589 | 1.589 | 3.752 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut30mA.10c2p | 0.02759 | 2.632 | 125 | discharge | pad | 7.212 | 8.686 | 8.732 | 42.66 | 0.8686 | 0.8732 | 2.065 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut30mA.10c2p | 0.02759 | 2.632 | 125 | core_supply | vdd | 1.651 | 0.04052 | 0.04055 | 0.03437 | 0.004052 | 0.004055 | 0.05862 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut30mA.10c2p | 0.02 | 2 | 150 (extrapolated) | short_circuit_fall | iovdd | 12.53 | 16.46 | 16.46 | 144.4 | 1.646 | 1.646 | 3.8 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut30mA.10c2p | 0.02 | 2 | 150 (extrapolated) | discharge | pad | 5.525 | 6.6 | 6.637 | 24.33 | 0.66 | 0.6637 | 1.56 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut30mA.10c2p | 0.02 | 2 | 150 (extrapolated) | core_supply | vdd | 1.878 | 0.0409 | 0.04092 | 0.03865 | 0.00409 | 0.004092 | 0.06217 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut30mA.10c2p | 0.02 | 2.632 | 150 (extrapolated) | short_circuit_fall | iovdd | 12 | 15.88 | 15.88 | 133.4 | 1.588 | 1.588 | 3.652 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut30mA.10c2p | 0.02 | 2.632 | 150 (extrapolated) | discharge | pad | 6.754 | 8.686 | 8.73 | 40.07 | 0.8686 | 0.873 | 2.002 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut30mA.10c2p | 0.02 | 2.632 | 150 (extrapolated) | core_supply | vdd | 1.878 | 0.0409 | 0.04093 | 0.03865 | 0.00409 | 0.004093 | 0.06217 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut30mA.10c2p | 0.02759 | 2 | 150 (extrapolated) | short_circuit_fall | iovdd | 12.53 | 16.46 | 16.46 | 144.4 | 1.646 | 1.646 | 3.8 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut30mA.10c2p | 0.02759 | 2 | 150 (extrapolated) | discharge | pad | 5.525 | 6.6 | 6.637 | 24.33 | 0.66 | 0.6637 | 1.56 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut30mA.10c2p | 0.02759 | 2 | 150 (extrapolated) | core_supply | vdd | 1.64 | 0.04078 | 0.04081 | 0.03449 | 0.004078 | 0.004081 | 0.05873 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut30mA.10c2p | 0.02759 | 2.632 | 150 (extrapolated) | short_circuit_fall | iovdd | 12 | 15.88 | 15.88 | 133.4 | 1.588 | 1.588 | 3.652 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut30mA.10c2p | 0.02759 | 2.632 | 150 (extrapolated) | discharge | pad | 6.754 | 8.686 | 8.73 | 40.07 | 0.8686 | 0.873 | 2.002 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut30mA.10c2p | 0.02759 | 2.632 | 150 (extrapolated) | core_supply | vdd | 1.64 | 0.04078 | 0.04081 | 0.03449 | 0.004078 | 0.004081 | 0.05873 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02 | 1 | 25 | short_circuit_rise | iovss | 0.6685 | 0.0648 | 0.4231 | 0.1595 | 0.00648 | 0.04231 | 0.1263 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02 | 1 | 25 | charge | pad | -6.619 | -2.777 | 2.821 | 12.9 | -0.2777 | 0.2821 | 1.136 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02 | 1 | 25 | core_supply | vdd | 1.032 | 0.03866 | 0.05692 | 0.03744 | 0.003866 | 0.005692 | 0.06119 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02 | 1 | 25 | gate_drive | vss | -2.242 | -1.558 | 1.558 | 1.515 | -0.1558 | 0.1558 | 0.3892 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02 | 1.26 | 25 | short_circuit_rise | iovss | 0.6502 | 0.06254 | 0.4256 | 0.1538 | 0.006254 | 0.04256 | 0.124 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02 | 1.26 | 25 | charge | pad | -7.62 | -3.635 | 3.689 | 19.5 | -0.3635 | 0.3689 | 1.396 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02 | 1.26 | 25 | core_supply | vdd | 1.032 | 0.03866 | 0.05692 | 0.03744 | 0.003866 | 0.005692 | 0.06119 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02 | 1.26 | 25 | gate_drive | vss | -2.242 | -1.558 | 1.558 | 1.497 | -0.1558 | 0.1558 | 0.3869 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02349 | 1 | 25 | short_circuit_rise | iovss | 0.6684 | 0.06474 | 0.423 | 0.1594 | 0.006474 | 0.0423 | 0.1262 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02349 | 1 | 25 | charge | pad | -6.618 | -2.777 | 2.821 | 12.9 | -0.2777 | 0.2821 | 1.136 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02349 | 1 | 25 | core_supply | vdd | 1.025 | 0.03847 | 0.05677 | 0.03655 | 0.003847 | 0.005677 | 0.06045 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02349 | 1 | 25 | gate_drive | vss | -2.068 | -1.558 | 1.558 | 1.512 | -0.1558 | 0.1558 | 0.3888 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02349 | 1.26 | 25 | short_circuit_rise | iovss | 0.6501 | 0.06249 | 0.4255 | 0.1537 | 0.006249 | 0.04255 | 0.124 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02349 | 1.26 | 25 | charge | pad | -7.62 | -3.635 | 3.689 | 19.5 | -0.3635 | 0.3689 | 1.396 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02349 | 1.26 | 25 | core_supply | vdd | 1.025 | 0.03848 | 0.05677 | 0.03655 | 0.003848 | 0.005677 | 0.06045 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02349 | 1.26 | 25 | gate_drive | vss | -2.068 | -1.558 | 1.558 | 1.494 | -0.1558 | 0.1558 | 0.3865 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02759 | 1 | 25 | short_circuit_rise | iovss | 0.6682 | 0.06465 | 0.4229 | 0.1593 | 0.006465 | 0.04229 | 0.1262 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02759 | 1 | 25 | charge | pad | -6.619 | -2.777 | 2.821 | 12.9 | -0.2777 | 0.2821 | 1.136 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02759 | 1 | 25 | core_supply | vdd | 1.03 | 0.03829 | 0.05623 | 0.03576 | 0.003829 | 0.005623 | 0.0598 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02759 | 1 | 25 | gate_drive | vss | -1.897 | -1.558 | 1.558 | 1.509 | -0.1558 | 0.1558 | 0.3885 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02759 | 1.26 | 25 | short_circuit_rise | iovss | 0.6499 | 0.06241 | 0.4254 | 0.1536 | 0.006241 | 0.04254 | 0.1239 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02759 | 1.26 | 25 | charge | pad | -7.62 | -3.635 | 3.689 | 19.5 | -0.3635 | 0.3689 | 1.396 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02759 | 1.26 | 25 | core_supply | vdd | 1.03 | 0.03829 | 0.05623 | 0.03576 | 0.003829 | 0.005623 | 0.0598 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02759 | 1.26 | 25 | gate_drive | vss | -1.897 | -1.558 | 1.558 | 1.492 | -0.1558 | 0.1558 | 0.3862 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02 | 1 | 85 | short_circuit_rise | iovss | 0.5624 | 0.05058 | 0.4099 | 0.133 | 0.005058 | 0.04099 | 0.1153 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02 | 1 | 85 | charge | pad | -5.772 | -2.777 | 2.821 | 11.25 | -0.2777 | 0.2821 | 1.061 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02 | 1 | 85 | core_supply | vdd | 0.9921 | 0.03918 | 0.05746 | 0.03626 | 0.003918 | 0.005746 | 0.06022 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02 | 1 | 85 | gate_drive | vss | -2.144 | -1.572 | 1.572 | 1.352 | -0.1572 | 0.1572 | 0.3677 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02 | 1.26 | 85 | short_circuit_rise | iovss | 0.5471 | 0.04913 | 0.4138 | 0.1282 | 0.004913 | 0.04138 | 0.1132 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02 | 1.26 | 85 | charge | pad | -6.644 | -3.635 | 3.689 | 17.01 | -0.3635 | 0.3689 | 1.304 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02 | 1.26 | 85 | core_supply | vdd | 0.9921 | 0.03918 | 0.05746 | 0.03626 | 0.003918 | 0.005746 | 0.06022 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02 | 1.26 | 85 | gate_drive | vss | -2.144 | -1.572 | 1.572 | 1.336 | -0.1572 | 0.1572 | 0.3656 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02349 | 1 | 85 | short_circuit_rise | iovss | 0.5622 | 0.05051 | 0.4098 | 0.133 | 0.005051 | 0.04098 | 0.1153 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02349 | 1 | 85 | charge | pad | -5.772 | -2.777 | 2.821 | 11.25 | -0.2777 | 0.2821 | 1.061 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02349 | 1 | 85 | core_supply | vdd | 0.9933 | 0.039 | 0.05727 | 0.03537 | 0.0039 | 0.005727 | 0.05947 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02349 | 1 | 85 | gate_drive | vss | -1.975 | -1.572 | 1.572 | 1.349 | -0.1572 | 0.1572 | 0.3673 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02349 | 1.26 | 85 | short_circuit_rise | iovss | 0.547 | 0.04907 | 0.4137 | 0.1282 | 0.004907 | 0.04137 | 0.1132 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02349 | 1.26 | 85 | charge | pad | -6.644 | -3.635 | 3.689 | 17.01 | -0.3635 | 0.3689 | 1.304 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02349 | 1.26 | 85 | core_supply | vdd | 0.9933 | 0.039 | 0.05727 | 0.03537 | 0.0039 | 0.005727 | 0.05947 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02349 | 1.26 | 85 | gate_drive | vss | -1.975 | -1.572 | 1.572 | 1.334 | -0.1572 | 0.1572 | 0.3652 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02759 | 1 | 85 | short_circuit_rise | iovss | 0.5622 | 0.05041 | 0.4096 | 0.1329 | 0.005041 | 0.04096 | 0.1153 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02759 | 1 | 85 | charge | pad | -5.773 | -2.777 | 2.821 | 11.25 | -0.2777 | 0.2821 | 1.061 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02759 | 1 | 85 | core_supply | vdd | 0.9848 | 0.03881 | 0.05667 | 0.03456 | 0.003881 | 0.005667 | 0.05879 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02759 | 1 | 85 | gate_drive | vss | -1.814 | -1.572 | 1.572 | 1.347 | -0.1572 | 0.1572 | 0.367 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02759 | 1.26 | 85 | short_circuit_rise | iovss | 0.5469 | 0.04899 | 0.4136 | 0.1281 | 0.004899 | 0.04136 | 0.1132 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02759 | 1.26 | 85 | charge | pad | -6.643 | -3.635 | 3.689 | 17.01 | -0.3635 | 0.3689 | 1.304 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02759 | 1.26 | 85 | core_supply | vdd | 0.9848 | 0.03882 | 0.05667 | 0.03456 | 0.003882 | 0.005667 | 0.05879 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02759 | 1.26 | 85 | gate_drive | vss | -1.814 | -1.572 | 1.572 | 1.331 | -0.1572 | 0.1572 | 0.3649 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02 | 1 | 125 | short_circuit_rise | iovss | 0.4974 | 0.04064 | 0.3975 | 0.1165 | 0.004064 | 0.03975 | 0.1079 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02 | 1 | 125 | charge | pad | -5.28 | -2.777 | 2.82 | 10.29 | -0.2777 | 0.282 | 1.014 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02 | 1 | 125 | core_supply | vdd | 0.9683 | 0.03968 | 0.05805 | 0.03573 | 0.003968 | 0.005805 | 0.05977 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02 | 1 | 125 | gate_drive | vss | -2.08 | -1.583 | 1.583 | 1.256 | -0.1583 | 0.1583 | 0.3544 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02 | 1.26 | 125 | short_circuit_rise | iovss | 0.4845 | 0.04006 | 0.4028 | 0.1123 | 0.004006 | 0.04028 | 0.106 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02 | 1.26 | 125 | charge | pad | -6.079 | -3.635 | 3.688 | 15.57 | -0.3635 | 0.3688 | 1.248 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02 | 1.26 | 125 | core_supply | vdd | 0.9683 | 0.03969 | 0.05805 | 0.03573 | 0.003969 | 0.005805 | 0.05977 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02 | 1.26 | 125 | gate_drive | vss | -2.08 | -1.583 | 1.583 | 1.242 | -0.1583 | 0.1583 | 0.3524 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02349 | 1 | 125 | short_circuit_rise | iovss | 0.4973 | 0.04056 | 0.3973 | 0.1164 | 0.004056 | 0.03973 | 0.1079 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02349 | 1 | 125 | charge | pad | -5.281 | -2.777 | 2.82 | 10.29 | -0.2777 | 0.282 | 1.015 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02349 | 1 | 125 | core_supply | vdd | 0.9727 | 0.03951 | 0.0578 | 0.03483 | 0.003951 | 0.00578 | 0.05901 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02349 | 1 | 125 | gate_drive | vss | -1.916 | -1.583 | 1.583 | 1.253 | -0.1583 | 0.1583 | 0.354 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02349 | 1.26 | 125 | short_circuit_rise | iovss | 0.4844 | 0.04 | 0.4027 | 0.1122 | 0.004 | 0.04027 | 0.1059 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02349 | 1.26 | 125 | charge | pad | -6.079 | -3.635 | 3.688 | 15.57 | -0.3635 | 0.3688 | 1.248 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02349 | 1.26 | 125 | core_supply | vdd | 0.9727 | 0.03951 | 0.0578 | 0.03483 | 0.003951 | 0.00578 | 0.05901 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02349 | 1.26 | 125 | gate_drive | vss | -1.916 | -1.583 | 1.583 | 1.239 | -0.1583 | 0.1583 | 0.352 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02759 | 1 | 125 | short_circuit_rise | iovss | 0.4972 | 0.04046 | 0.3972 | 0.1163 | 0.004046 | 0.03972 | 0.1079 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02759 | 1 | 125 | charge | pad | -5.281 | -2.777 | 2.82 | 10.29 | -0.2777 | 0.282 | 1.015 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02759 | 1 | 125 | core_supply | vdd | 0.969 | 0.03933 | 0.05717 | 0.03401 | 0.003933 | 0.005717 | 0.05832 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02759 | 1 | 125 | gate_drive | vss | -1.762 | -1.583 | 1.583 | 1.251 | -0.1583 | 0.1583 | 0.3537 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02759 | 1.26 | 125 | short_circuit_rise | iovss | 0.4843 | 0.03991 | 0.4026 | 0.1122 | 0.003991 | 0.04026 | 0.1059 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02759 | 1.26 | 125 | charge | pad | -6.079 | -3.635 | 3.688 | 15.57 | -0.3635 | 0.3688 | 1.248 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02759 | 1.26 | 125 | core_supply | vdd | 0.969 | 0.03933 | 0.05717 | 0.03401 | 0.003933 | 0.005717 | 0.05832 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02759 | 1.26 | 125 | gate_drive | vss | -1.762 | -1.583 | 1.583 | 1.237 | -0.1583 | 0.1583 | 0.3517 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02 | 1 | 150 (extrapolated) | short_circuit_rise | iovss | 0.459 | 0.03413 | 0.3877 | 0.1065 | 0.003413 | 0.03877 | 0.1032 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02 | 1 | 150 (extrapolated) | charge | pad | -5.002 | -2.777 | 2.818 | 9.747 | -0.2777 | 0.2818 | 0.9873 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02 | 1 | 150 (extrapolated) | core_supply | vdd | 0.9553 | 0.04008 | 0.05852 | 0.03554 | 0.004008 | 0.005852 | 0.05961 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02 | 1 | 150 (extrapolated) | gate_drive | vss | -2.042 | -1.591 | 1.591 | 1.201 | -0.1591 | 0.1591 | 0.3466 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02 | 1.26 | 150 (extrapolated) | short_circuit_rise | iovss | 0.4475 | 0.03427 | 0.3941 | 0.1027 | 0.003427 | 0.03941 | 0.1013 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02 | 1.26 | 150 (extrapolated) | charge | pad | -5.76 | -3.635 | 3.686 | 14.74 | -0.3635 | 0.3686 | 1.214 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02 | 1.26 | 150 (extrapolated) | core_supply | vdd | 0.9553 | 0.04008 | 0.05852 | 0.03554 | 0.004008 | 0.005852 | 0.05961 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02 | 1.26 | 150 (extrapolated) | gate_drive | vss | -2.042 | -1.591 | 1.591 | 1.188 | -0.1591 | 0.1591 | 0.3446 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02349 | 1 | 150 (extrapolated) | short_circuit_rise | iovss | 0.4589 | 0.03405 | 0.3876 | 0.1064 | 0.003405 | 0.03876 | 0.1032 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02349 | 1 | 150 (extrapolated) | charge | pad | -5.003 | -2.777 | 2.818 | 9.747 | -0.2777 | 0.2818 | 0.9873 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02349 | 1 | 150 (extrapolated) | core_supply | vdd | 0.9615 | 0.0399 | 0.05821 | 0.03462 | 0.00399 | 0.005821 | 0.05884 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02349 | 1 | 150 (extrapolated) | gate_drive | vss | -1.881 | -1.591 | 1.591 | 1.199 | -0.1591 | 0.1591 | 0.3463 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02349 | 1.26 | 150 (extrapolated) | short_circuit_rise | iovss | 0.4475 | 0.0342 | 0.394 | 0.1026 | 0.00342 | 0.0394 | 0.1013 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02349 | 1.26 | 150 (extrapolated) | charge | pad | -5.76 | -3.635 | 3.686 | 14.74 | -0.3635 | 0.3686 | 1.214 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02349 | 1.26 | 150 (extrapolated) | core_supply | vdd | 0.9615 | 0.0399 | 0.05821 | 0.03462 | 0.00399 | 0.005821 | 0.05884 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02349 | 1.26 | 150 (extrapolated) | gate_drive | vss | -1.881 | -1.591 | 1.591 | 1.185 | -0.1591 | 0.1591 | 0.3443 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02759 | 1 | 150 (extrapolated) | short_circuit_rise | iovss | 0.4588 | 0.03395 | 0.3874 | 0.1064 | 0.003395 | 0.03874 | 0.1031 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02759 | 1 | 150 (extrapolated) | charge | pad | -5.003 | -2.777 | 2.818 | 9.747 | -0.2777 | 0.2818 | 0.9873 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02759 | 1 | 150 (extrapolated) | core_supply | vdd | 0.9603 | 0.03973 | 0.05757 | 0.0338 | 0.003973 | 0.005757 | 0.05814 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02759 | 1 | 150 (extrapolated) | gate_drive | vss | -1.731 | -1.591 | 1.591 | 1.197 | -0.1591 | 0.1591 | 0.3459 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02759 | 1.26 | 150 (extrapolated) | short_circuit_rise | iovss | 0.4474 | 0.03412 | 0.3939 | 0.1026 | 0.003412 | 0.03939 | 0.1013 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02759 | 1.26 | 150 (extrapolated) | charge | pad | -5.76 | -3.635 | 3.686 | 14.74 | -0.3635 | 0.3686 | 1.214 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02759 | 1.26 | 150 (extrapolated) | core_supply | vdd | 0.9603 | 0.03973 | 0.05757 | 0.0338 | 0.003973 | 0.005757 | 0.05814 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02759 | 1.26 | 150 (extrapolated) | gate_drive | vss | -1.731 | -1.591 | 1.591 | 1.183 | -0.1591 | 0.1591 | 0.3439 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02 | 1 | 25 | short_circuit_fall | iovdd | 7.786 | 4.335 | 4.336 | 22.76 | 0.4335 | 0.4336 | 1.509 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02 | 1 | 25 | discharge | pad | 5.804 | 2.778 | 2.812 | 10.93 | 0.2778 | 0.2812 | 1.045 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02 | 1 | 25 | core_supply | vdd | 1.636 | 0.09319 | 0.09319 | 0.06302 | 0.009319 | 0.009319 | 0.07939 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02 | 1.26 | 25 | short_circuit_fall | iovdd | 7.368 | 4.164 | 4.165 | 20.54 | 0.4164 | 0.4165 | 1.433 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02 | 1.26 | 25 | discharge | pad | 6.878 | 3.636 | 3.677 | 17.34 | 0.3636 | 0.3677 | 1.317 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02 | 1.26 | 25 | core_supply | vdd | 1.636 | 0.09319 | 0.09319 | 0.06302 | 0.009319 | 0.009319 | 0.07939 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02349 | 1 | 25 | short_circuit_fall | iovdd | 7.787 | 4.336 | 4.337 | 22.77 | 0.4336 | 0.4337 | 1.509 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02349 | 1 | 25 | discharge | pad | 5.803 | 2.778 | 2.812 | 10.93 | 0.2778 | 0.2812 | 1.045 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02349 | 1 | 25 | core_supply | vdd | 1.543 | 0.093 | 0.093 | 0.06129 | 0.0093 | 0.0093 | 0.07829 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02349 | 1.26 | 25 | short_circuit_fall | iovdd | 7.37 | 4.165 | 4.166 | 20.55 | 0.4165 | 0.4166 | 1.434 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02349 | 1.26 | 25 | discharge | pad | 6.877 | 3.636 | 3.677 | 17.34 | 0.3636 | 0.3677 | 1.317 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02349 | 1.26 | 25 | core_supply | vdd | 1.543 | 0.093 | 0.093 | 0.06129 | 0.0093 | 0.0093 | 0.07829 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02759 | 1 | 25 | short_circuit_fall | iovdd | 7.789 | 4.337 | 4.338 | 22.78 | 0.4337 | 0.4338 | 1.509 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02759 | 1 | 25 | discharge | pad | 5.801 | 2.778 | 2.812 | 10.92 | 0.2778 | 0.2812 | 1.045 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02759 | 1 | 25 | core_supply | vdd | 1.449 | 0.09284 | 0.09284 | 0.05974 | 0.009284 | 0.009284 | 0.07729 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02759 | 1.26 | 25 | short_circuit_fall | iovdd | 7.371 | 4.166 | 4.167 | 20.56 | 0.4166 | 0.4167 | 1.434 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02759 | 1.26 | 25 | discharge | pad | 6.877 | 3.636 | 3.677 | 17.34 | 0.3636 | 0.3677 | 1.317 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02759 | 1.26 | 25 | core_supply | vdd | 1.449 | 0.09284 | 0.09284 | 0.05974 | 0.009284 | 0.009284 | 0.07729 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02 | 1 | 85 | short_circuit_fall | iovdd | 6.815 | 4.352 | 4.353 | 19.94 | 0.4352 | 0.4353 | 1.412 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02 | 1 | 85 | discharge | pad | 4.876 | 2.778 | 2.809 | 9.221 | 0.2778 | 0.2809 | 0.9603 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02 | 1 | 85 | core_supply | vdd | 1.594 | 0.09429 | 0.09429 | 0.06265 | 0.009429 | 0.009429 | 0.07915 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02 | 1.26 | 85 | short_circuit_fall | iovdd | 6.449 | 4.182 | 4.183 | 18.01 | 0.4182 | 0.4183 | 1.342 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02 | 1.26 | 85 | discharge | pad | 5.793 | 3.636 | 3.673 | 14.66 | 0.3636 | 0.3673 | 1.211 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02 | 1.26 | 85 | core_supply | vdd | 1.594 | 0.09429 | 0.09429 | 0.06265 | 0.009429 | 0.009429 | 0.07915 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02349 | 1 | 85 | short_circuit_fall | iovdd | 6.816 | 4.353 | 4.354 | 19.95 | 0.4353 | 0.4354 | 1.412 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02349 | 1 | 85 | discharge | pad | 4.875 | 2.778 | 2.809 | 9.22 | 0.2778 | 0.2809 | 0.9602 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02349 | 1 | 85 | core_supply | vdd | 1.5 | 0.0941 | 0.0941 | 0.06095 | 0.00941 | 0.00941 | 0.07807 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02349 | 1.26 | 85 | short_circuit_fall | iovdd | 6.449 | 4.183 | 4.184 | 18.02 | 0.4183 | 0.4184 | 1.342 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02349 | 1.26 | 85 | discharge | pad | 5.793 | 3.636 | 3.673 | 14.65 | 0.3636 | 0.3673 | 1.211 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02349 | 1.26 | 85 | core_supply | vdd | 1.5 | 0.0941 | 0.0941 | 0.06095 | 0.00941 | 0.00941 | 0.07807 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02759 | 1 | 85 | short_circuit_fall | iovdd | 6.817 | 4.354 | 4.355 | 19.96 | 0.4354 | 0.4355 | 1.413 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02759 | 1 | 85 | discharge | pad | 4.875 | 2.778 | 2.809 | 9.218 | 0.2778 | 0.2809 | 0.9601 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02759 | 1 | 85 | core_supply | vdd | 1.407 | 0.09393 | 0.09393 | 0.05942 | 0.009393 | 0.009393 | 0.07709 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02759 | 1.26 | 85 | short_circuit_fall | iovdd | 6.451 | 4.184 | 4.185 | 18.03 | 0.4184 | 0.4185 | 1.343 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02759 | 1.26 | 85 | discharge | pad | 5.792 | 3.636 | 3.673 | 14.65 | 0.3636 | 0.3673 | 1.21 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02759 | 1.26 | 85 | core_supply | vdd | 1.407 | 0.09393 | 0.09393 | 0.05942 | 0.009393 | 0.009393 | 0.07709 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02 | 1 | 125 | short_circuit_fall | iovdd | 6.281 | 4.387 | 4.387 | 18.51 | 0.4387 | 0.4387 | 1.36 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02 | 1 | 125 | discharge | pad | 4.359 | 2.778 | 2.807 | 8.268 | 0.2778 | 0.2807 | 0.9093 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02 | 1 | 125 | core_supply | vdd | 1.576 | 0.09533 | 0.09533 | 0.06318 | 0.009533 | 0.009533 | 0.07949 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02 | 1.26 | 125 | short_circuit_fall | iovdd | 5.944 | 4.217 | 4.217 | 16.72 | 0.4217 | 0.4217 | 1.293 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02 | 1.26 | 125 | discharge | pad | 5.188 | 3.636 | 3.671 | 13.15 | 0.3636 | 0.3671 | 1.147 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02 | 1.26 | 125 | core_supply | vdd | 1.576 | 0.09534 | 0.09534 | 0.06318 | 0.009534 | 0.009534 | 0.07949 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02349 | 1 | 125 | short_circuit_fall | iovdd | 6.282 | 4.388 | 4.389 | 18.52 | 0.4388 | 0.4389 | 1.361 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02349 | 1 | 125 | discharge | pad | 4.359 | 2.778 | 2.807 | 8.266 | 0.2778 | 0.2807 | 0.9092 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02349 | 1 | 125 | core_supply | vdd | 1.48 | 0.09514 | 0.09514 | 0.06149 | 0.009514 | 0.009514 | 0.07842 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02349 | 1.26 | 125 | short_circuit_fall | iovdd | 5.945 | 4.218 | 4.219 | 16.73 | 0.4218 | 0.4219 | 1.294 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02349 | 1.26 | 125 | discharge | pad | 5.187 | 3.636 | 3.671 | 13.15 | 0.3636 | 0.3671 | 1.147 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02349 | 1.26 | 125 | core_supply | vdd | 1.48 | 0.09514 | 0.09514 | 0.06149 | 0.009514 | 0.009514 | 0.07842 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02759 | 1 | 125 | short_circuit_fall | iovdd | 6.283 | 4.389 | 4.39 | 18.53 | 0.4389 | 0.439 | 1.361 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02759 | 1 | 125 | discharge | pad | 4.358 | 2.778 | 2.807 | 8.265 | 0.2778 | 0.2807 | 0.9091 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02759 | 1 | 125 | core_supply | vdd | 1.387 | 0.09497 | 0.09497 | 0.05997 | 0.009497 | 0.009497 | 0.07744 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02759 | 1.26 | 125 | short_circuit_fall | iovdd | 5.946 | 4.219 | 4.22 | 16.74 | 0.4219 | 0.422 | 1.294 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02759 | 1.26 | 125 | discharge | pad | 5.186 | 3.636 | 3.671 | 13.15 | 0.3636 | 0.3671 | 1.147 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02759 | 1.26 | 125 | core_supply | vdd | 1.387 | 0.09497 | 0.09497 | 0.05997 | 0.009497 | 0.009497 | 0.07744 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02 | 1 | 150 (extrapolated) | short_circuit_fall | iovdd | 5.985 | 4.416 | 4.417 | 17.74 | 0.4416 | 0.4417 | 1.332 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02 | 1 | 150 (extrapolated) | discharge | pad | 4.072 | 2.778 | 2.805 | 7.738 | 0.2778 | 0.2805 | 0.8796 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02 | 1 | 150 (extrapolated) | core_supply | vdd | 1.567 | 0.09612 | 0.09612 | 0.06381 | 0.009612 | 0.009612 | 0.07988 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02 | 1.26 | 150 (extrapolated) | short_circuit_fall | iovdd | 5.664 | 4.246 | 4.247 | 16.04 | 0.4246 | 0.4247 | 1.267 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02 | 1.26 | 150 (extrapolated) | discharge | pad | 4.851 | 3.636 | 3.669 | 12.32 | 0.3636 | 0.3669 | 1.11 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02 | 1.26 | 150 (extrapolated) | core_supply | vdd | 1.567 | 0.09612 | 0.09612 | 0.06381 | 0.009612 | 0.009612 | 0.07988 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02349 | 1 | 150 (extrapolated) | short_circuit_fall | iovdd | 5.986 | 4.418 | 4.418 | 17.75 | 0.4418 | 0.4418 | 1.332 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02349 | 1 | 150 (extrapolated) | discharge | pad | 4.072 | 2.778 | 2.805 | 7.736 | 0.2778 | 0.2805 | 0.8796 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02349 | 1 | 150 (extrapolated) | core_supply | vdd | 1.47 | 0.09592 | 0.09592 | 0.06213 | 0.009592 | 0.009592 | 0.07882 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02349 | 1.26 | 150 (extrapolated) | short_circuit_fall | iovdd | 5.665 | 4.247 | 4.248 | 16.05 | 0.4247 | 0.4248 | 1.267 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02349 | 1.26 | 150 (extrapolated) | discharge | pad | 4.851 | 3.636 | 3.669 | 12.31 | 0.3636 | 0.3669 | 1.11 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02349 | 1.26 | 150 (extrapolated) | core_supply | vdd | 1.47 | 0.09593 | 0.09593 | 0.06213 | 0.009593 | 0.009593 | 0.07882 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02759 | 1 | 150 (extrapolated) | short_circuit_fall | iovdd | 5.987 | 4.419 | 4.42 | 17.76 | 0.4419 | 0.442 | 1.333 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02759 | 1 | 150 (extrapolated) | discharge | pad | 4.071 | 2.778 | 2.805 | 7.735 | 0.2778 | 0.2805 | 0.8795 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02759 | 1 | 150 (extrapolated) | core_supply | vdd | 1.376 | 0.09575 | 0.09575 | 0.0606 | 0.009575 | 0.009575 | 0.07784 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02759 | 1.26 | 150 (extrapolated) | short_circuit_fall | iovdd | 5.667 | 4.249 | 4.25 | 16.06 | 0.4249 | 0.425 | 1.267 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02759 | 1.26 | 150 (extrapolated) | discharge | pad | 4.85 | 3.636 | 3.669 | 12.31 | 0.3636 | 0.3669 | 1.11 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02759 | 1.26 | 150 (extrapolated) | core_supply | vdd | 1.376 | 0.09575 | 0.09575 | 0.0606 | 0.009575 | 0.009575 | 0.07784 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02 | 1 | 25 | short_circuit_rise | iovss | -0.3913 | -0.1934 | 0.1955 | 0.05151 | -0.01934 | 0.01955 | 0.07177 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02 | 1 | 25 | charge | pad | -6.522 | -2.777 | 2.816 | 12.54 | -0.2777 | 0.2816 | 1.12 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02 | 1 | 25 | core_supply | vdd | -0.6083 | 0.01753 | 0.03637 | 0.01486 | 0.001753 | 0.003637 | 0.03854 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02 | 1 | 25 | gate_drive | vss | -1.805 | -1.126 | 1.126 | 0.752 | -0.1126 | 0.1126 | 0.2742 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02 | 1.26 | 25 | short_circuit_rise | iovss | -0.3549 | -0.1934 | 0.1951 | 0.04719 | -0.01934 | 0.01951 | 0.0687 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02 | 1.26 | 25 | charge | pad | -7.532 | -3.635 | 3.675 | 19.05 | -0.3635 | 0.3675 | 1.38 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02 | 1.26 | 25 | core_supply | vdd | -0.6083 | 0.01753 | 0.03637 | 0.01486 | 0.001753 | 0.003637 | 0.03854 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02 | 1.26 | 25 | gate_drive | vss | -1.805 | -1.126 | 1.126 | 0.7353 | -0.1126 | 0.1126 | 0.2712 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02349 | 1 | 25 | short_circuit_rise | iovss | -0.3914 | -0.1934 | 0.1955 | 0.05151 | -0.01934 | 0.01955 | 0.07177 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02349 | 1 | 25 | charge | pad | -6.521 | -2.777 | 2.816 | 12.54 | -0.2777 | 0.2816 | 1.12 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02349 | 1 | 25 | core_supply | vdd | 0.5361 | 0.01732 | 0.03588 | 0.01397 | 0.001732 | 0.003588 | 0.03737 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02349 | 1 | 25 | gate_drive | vss | -1.714 | -1.125 | 1.125 | 0.7498 | -0.1125 | 0.1125 | 0.2738 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02349 | 1.26 | 25 | short_circuit_rise | iovss | -0.3549 | -0.1934 | 0.1951 | 0.04719 | -0.01934 | 0.01951 | 0.0687 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02349 | 1.26 | 25 | charge | pad | -7.532 | -3.635 | 3.675 | 19.05 | -0.3635 | 0.3675 | 1.38 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02349 | 1.26 | 25 | core_supply | vdd | 0.5361 | 0.01732 | 0.03588 | 0.01397 | 0.001732 | 0.003588 | 0.03737 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02349 | 1.26 | 25 | gate_drive | vss | -1.714 | -1.125 | 1.125 | 0.7331 | -0.1125 | 0.1125 | 0.2708 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02759 | 1 | 25 | short_circuit_rise | iovss | -0.3914 | -0.1934 | 0.1955 | 0.05151 | -0.01934 | 0.01955 | 0.07177 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02759 | 1 | 25 | charge | pad | -6.521 | -2.777 | 2.816 | 12.54 | -0.2777 | 0.2816 | 1.12 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02759 | 1 | 25 | core_supply | vdd | 0.5234 | 0.01712 | 0.03559 | 0.01322 | 0.001712 | 0.003559 | 0.03636 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02759 | 1 | 25 | gate_drive | vss | -1.631 | -1.125 | 1.125 | 0.7478 | -0.1125 | 0.1125 | 0.2735 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02759 | 1.26 | 25 | short_circuit_rise | iovss | -0.3549 | -0.1934 | 0.1951 | 0.04719 | -0.01934 | 0.01951 | 0.0687 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02759 | 1.26 | 25 | charge | pad | -7.532 | -3.635 | 3.675 | 19.05 | -0.3635 | 0.3675 | 1.38 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02759 | 1.26 | 25 | core_supply | vdd | 0.5234 | 0.01712 | 0.03559 | 0.01322 | 0.001712 | 0.003559 | 0.03636 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02759 | 1.26 | 25 | gate_drive | vss | -1.631 | -1.125 | 1.125 | 0.7311 | -0.1125 | 0.1125 | 0.2704 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02 | 1 | 85 | short_circuit_rise | iovss | -0.3571 | -0.1975 | 0.1995 | 0.0483 | -0.01975 | 0.01995 | 0.0695 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02 | 1 | 85 | charge | pad | -5.675 | -2.777 | 2.812 | 10.9 | -0.2777 | 0.2812 | 1.044 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02 | 1 | 85 | core_supply | vdd | -0.6011 | 0.01804 | 0.03665 | 0.01444 | 0.001804 | 0.003665 | 0.038 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02 | 1 | 85 | gate_drive | vss | -1.734 | -1.135 | 1.135 | 0.6692 | -0.1135 | 0.1135 | 0.2587 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02 | 1.26 | 85 | short_circuit_rise | iovss | -0.3229 | -0.1974 | 0.1991 | 0.04408 | -0.01974 | 0.01991 | 0.0664 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02 | 1.26 | 85 | charge | pad | -6.557 | -3.635 | 3.671 | 16.57 | -0.3635 | 0.3671 | 1.287 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02 | 1.26 | 85 | core_supply | vdd | -0.6011 | 0.01804 | 0.03666 | 0.01444 | 0.001804 | 0.003666 | 0.038 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02 | 1.26 | 85 | gate_drive | vss | -1.734 | -1.135 | 1.135 | 0.6544 | -0.1135 | 0.1135 | 0.2558 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02349 | 1 | 85 | short_circuit_rise | iovss | -0.3571 | -0.1975 | 0.1995 | 0.0483 | -0.01975 | 0.01995 | 0.0695 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02349 | 1 | 85 | charge | pad | -5.675 | -2.777 | 2.812 | 10.9 | -0.2777 | 0.2812 | 1.044 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02349 | 1 | 85 | core_supply | vdd | -0.524 | 0.01784 | 0.03617 | 0.01354 | 0.001784 | 0.003617 | 0.0368 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02349 | 1 | 85 | gate_drive | vss | -1.643 | -1.135 | 1.135 | 0.6671 | -0.1135 | 0.1135 | 0.2583 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02349 | 1.26 | 85 | short_circuit_rise | iovss | -0.3229 | -0.1974 | 0.1991 | 0.04408 | -0.01974 | 0.01991 | 0.0664 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02349 | 1.26 | 85 | charge | pad | -6.557 | -3.635 | 3.671 | 16.57 | -0.3635 | 0.3671 | 1.287 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02349 | 1.26 | 85 | core_supply | vdd | -0.524 | 0.01784 | 0.03617 | 0.01354 | 0.001784 | 0.003617 | 0.0368 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02349 | 1.26 | 85 | gate_drive | vss | -1.643 | -1.135 | 1.135 | 0.6523 | -0.1135 | 0.1135 | 0.2554 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02759 | 1 | 85 | short_circuit_rise | iovss | -0.3571 | -0.1974 | 0.1995 | 0.0483 | -0.01974 | 0.01995 | 0.0695 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02759 | 1 | 85 | charge | pad | -5.675 | -2.777 | 2.812 | 10.9 | -0.2777 | 0.2812 | 1.044 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02759 | 1 | 85 | core_supply | vdd | 0.5028 | 0.01766 | 0.03574 | 0.01278 | 0.001766 | 0.003574 | 0.03574 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02759 | 1 | 85 | gate_drive | vss | -1.56 | -1.135 | 1.135 | 0.6652 | -0.1135 | 0.1135 | 0.2579 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02759 | 1.26 | 85 | short_circuit_rise | iovss | -0.3229 | -0.1974 | 0.1991 | 0.04408 | -0.01974 | 0.01991 | 0.0664 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02759 | 1.26 | 85 | charge | pad | -6.556 | -3.635 | 3.671 | 16.57 | -0.3635 | 0.3671 | 1.287 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02759 | 1.26 | 85 | core_supply | vdd | 0.5028 | 0.01766 | 0.03574 | 0.01278 | 0.001766 | 0.003574 | 0.03574 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02759 | 1.26 | 85 | gate_drive | vss | -1.56 | -1.135 | 1.135 | 0.6504 | -0.1135 | 0.1135 | 0.255 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02 | 1 | 125 | short_circuit_rise | iovss | -0.3342 | -0.1991 | 0.2011 | 0.04575 | -0.01991 | 0.02011 | 0.06764 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02 | 1 | 125 | charge | pad | -5.182 | -2.777 | 2.808 | 9.942 | -0.2777 | 0.2808 | 0.9971 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02 | 1 | 125 | core_supply | vdd | -0.5965 | 0.01847 | 0.03697 | 0.01426 | 0.001847 | 0.003697 | 0.03776 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02 | 1 | 125 | gate_drive | vss | -1.684 | -1.143 | 1.143 | 0.6206 | -0.1143 | 0.1143 | 0.2491 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02 | 1.26 | 125 | short_circuit_rise | iovss | -0.3017 | -0.1991 | 0.2007 | 0.04166 | -0.01991 | 0.02007 | 0.06455 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02 | 1.26 | 125 | charge | pad | -5.991 | -3.635 | 3.667 | 15.13 | -0.3635 | 0.3667 | 1.23 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02 | 1.26 | 125 | core_supply | vdd | -0.5965 | 0.01847 | 0.03697 | 0.01426 | 0.001847 | 0.003697 | 0.03776 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02 | 1.26 | 125 | gate_drive | vss | -1.684 | -1.143 | 1.143 | 0.6071 | -0.1143 | 0.1143 | 0.2464 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02349 | 1 | 125 | short_circuit_rise | iovss | -0.3342 | -0.1991 | 0.2011 | 0.04575 | -0.01991 | 0.02011 | 0.06764 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02349 | 1 | 125 | charge | pad | -5.182 | -2.777 | 2.808 | 9.942 | -0.2777 | 0.2808 | 0.9971 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02349 | 1 | 125 | core_supply | vdd | -0.5204 | 0.01829 | 0.0365 | 0.01336 | 0.001829 | 0.00365 | 0.03655 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02349 | 1 | 125 | gate_drive | vss | -1.593 | -1.143 | 1.143 | 0.6185 | -0.1143 | 0.1143 | 0.2487 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02349 | 1.26 | 125 | short_circuit_rise | iovss | -0.3017 | -0.1991 | 0.2007 | 0.04166 | -0.01991 | 0.02007 | 0.06455 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02349 | 1.26 | 125 | charge | pad | -5.991 | -3.635 | 3.667 | 15.13 | -0.3635 | 0.3667 | 1.23 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02349 | 1.26 | 125 | core_supply | vdd | -0.5204 | 0.01829 | 0.0365 | 0.01336 | 0.001829 | 0.00365 | 0.03655 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02349 | 1.26 | 125 | gate_drive | vss | -1.593 | -1.143 | 1.143 | 0.605 | -0.1143 | 0.1143 | 0.246 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02759 | 1 | 125 | short_circuit_rise | iovss | -0.3342 | -0.1991 | 0.2011 | 0.04575 | -0.01991 | 0.02011 | 0.06764 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02759 | 1 | 125 | charge | pad | -5.182 | -2.777 | 2.808 | 9.942 | -0.2777 | 0.2808 | 0.9971 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02759 | 1 | 125 | core_supply | vdd | 0.4919 | 0.01812 | 0.03595 | 0.01257 | 0.001812 | 0.003595 | 0.03546 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02759 | 1 | 125 | gate_drive | vss | -1.511 | -1.143 | 1.143 | 0.6167 | -0.1143 | 0.1143 | 0.2483 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02759 | 1.26 | 125 | short_circuit_rise | iovss | -0.3017 | -0.1991 | 0.2007 | 0.04166 | -0.01991 | 0.02007 | 0.06455 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02759 | 1.26 | 125 | charge | pad | -5.991 | -3.635 | 3.667 | 15.13 | -0.3635 | 0.3667 | 1.23 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02759 | 1.26 | 125 | core_supply | vdd | 0.4919 | 0.01812 | 0.03595 | 0.01257 | 0.001812 | 0.003595 | 0.03546 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02759 | 1.26 | 125 | gate_drive | vss | -1.511 | -1.143 | 1.143 | 0.6032 | -0.1143 | 0.1143 | 0.2456 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02 | 1 | 150 (extrapolated) | short_circuit_rise | iovss | -0.3196 | -0.1994 | 0.2014 | 0.04394 | -0.01994 | 0.02014 | 0.06629 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02 | 1 | 150 (extrapolated) | charge | pad | -4.901 | -2.776 | 2.806 | 9.391 | -0.2776 | 0.2806 | 0.969 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02 | 1 | 150 (extrapolated) | core_supply | vdd | -0.5935 | 0.01879 | 0.03722 | 0.01419 | 0.001879 | 0.003722 | 0.03767 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02 | 1 | 150 (extrapolated) | gate_drive | vss | -1.654 | -1.149 | 1.149 | 0.593 | -0.1149 | 0.1149 | 0.2435 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02 | 1.26 | 150 (extrapolated) | short_circuit_rise | iovss | -0.2883 | -0.1994 | 0.201 | 0.03996 | -0.01994 | 0.0201 | 0.06322 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02 | 1.26 | 150 (extrapolated) | charge | pad | -5.67 | -3.634 | 3.664 | 14.3 | -0.3634 | 0.3664 | 1.196 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02 | 1.26 | 150 (extrapolated) | core_supply | vdd | -0.5935 | 0.01879 | 0.03722 | 0.01419 | 0.001879 | 0.003722 | 0.03767 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02 | 1.26 | 150 (extrapolated) | gate_drive | vss | -1.654 | -1.149 | 1.149 | 0.5802 | -0.1149 | 0.1149 | 0.2409 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02349 | 1 | 150 (extrapolated) | short_circuit_rise | iovss | -0.3196 | -0.1994 | 0.2014 | 0.04394 | -0.01994 | 0.02014 | 0.06629 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02349 | 1 | 150 (extrapolated) | charge | pad | -4.901 | -2.776 | 2.806 | 9.391 | -0.2776 | 0.2806 | 0.969 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02349 | 1 | 150 (extrapolated) | core_supply | vdd | -0.518 | 0.01862 | 0.03676 | 0.01328 | 0.001862 | 0.003676 | 0.03645 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02349 | 1 | 150 (extrapolated) | gate_drive | vss | -1.564 | -1.149 | 1.149 | 0.591 | -0.1149 | 0.1149 | 0.2431 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02349 | 1.26 | 150 (extrapolated) | short_circuit_rise | iovss | -0.2883 | -0.1994 | 0.201 | 0.03996 | -0.01994 | 0.0201 | 0.06322 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02349 | 1.26 | 150 (extrapolated) | charge | pad | -5.67 | -3.634 | 3.664 | 14.3 | -0.3634 | 0.3664 | 1.196 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02349 | 1.26 | 150 (extrapolated) | core_supply | vdd | -0.518 | 0.01862 | 0.03676 | 0.01328 | 0.001862 | 0.003676 | 0.03645 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02349 | 1.26 | 150 (extrapolated) | gate_drive | vss | -1.564 | -1.149 | 1.149 | 0.5782 | -0.1149 | 0.1149 | 0.2405 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02759 | 1 | 150 (extrapolated) | short_circuit_rise | iovss | -0.3196 | -0.1994 | 0.2014 | 0.04394 | -0.01994 | 0.02014 | 0.06629 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02759 | 1 | 150 (extrapolated) | charge | pad | -4.901 | -2.776 | 2.806 | 9.391 | -0.2776 | 0.2806 | 0.969 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02759 | 1 | 150 (extrapolated) | core_supply | vdd | 0.4854 | 0.01847 | 0.03614 | 0.01249 | 0.001847 | 0.003614 | 0.03534 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02759 | 1 | 150 (extrapolated) | gate_drive | vss | -1.481 | -1.148 | 1.148 | 0.5892 | -0.1148 | 0.1148 | 0.2427 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02759 | 1.26 | 150 (extrapolated) | short_circuit_rise | iovss | -0.2883 | -0.1994 | 0.201 | 0.03996 | -0.01994 | 0.0201 | 0.06322 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02759 | 1.26 | 150 (extrapolated) | charge | pad | -5.67 | -3.634 | 3.664 | 14.3 | -0.3634 | 0.3664 | 1.196 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02759 | 1.26 | 150 (extrapolated) | core_supply | vdd | 0.4854 | 0.01847 | 0.03614 | 0.01249 | 0.001847 | 0.003614 | 0.03534 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02759 | 1.26 | 150 (extrapolated) | gate_drive | vss | -1.481 | -1.148 | 1.148 | 0.5764 | -0.1148 | 0.1148 | 0.2401 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02 | 1 | 25 | short_circuit_fall | iovdd | 1.23 | 0.7519 | 0.7525 | 0.6194 | 0.07519 | 0.07525 | 0.2489 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02 | 1 | 25 | discharge | pad | 8.375 | 2.778 | 2.795 | 17.03 | 0.2778 | 0.2795 | 1.305 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02 | 1 | 25 | core_supply | vdd | -0.6818 | 0.02915 | 0.05351 | 0.01744 | 0.002915 | 0.005351 | 0.04177 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02 | 1.26 | 25 | short_circuit_fall | iovdd | 1.088 | 0.7519 | 0.7526 | 0.5691 | 0.07519 | 0.07526 | 0.2386 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02 | 1.26 | 25 | discharge | pad | 9.411 | 3.636 | 3.653 | 25.21 | 0.3636 | 0.3653 | 1.588 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02 | 1.26 | 25 | core_supply | vdd | -0.6818 | 0.02916 | 0.05351 | 0.01744 | 0.002916 | 0.005351 | 0.04176 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02349 | 1 | 25 | short_circuit_fall | iovdd | 1.23 | 0.7519 | 0.7525 | 0.6194 | 0.07519 | 0.07525 | 0.2489 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02349 | 1 | 25 | discharge | pad | 8.375 | 2.778 | 2.795 | 17.03 | 0.2778 | 0.2795 | 1.305 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02349 | 1 | 25 | core_supply | vdd | -0.5905 | 0.029 | 0.05306 | 0.01642 | 0.0029 | 0.005306 | 0.04052 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02349 | 1.26 | 25 | short_circuit_fall | iovdd | 1.088 | 0.7519 | 0.7525 | 0.5691 | 0.07519 | 0.07525 | 0.2386 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02349 | 1.26 | 25 | discharge | pad | 9.411 | 3.636 | 3.653 | 25.21 | 0.3636 | 0.3653 | 1.588 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02349 | 1.26 | 25 | core_supply | vdd | -0.5905 | 0.02901 | 0.05306 | 0.01642 | 0.002901 | 0.005306 | 0.04052 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02759 | 1 | 25 | short_circuit_fall | iovdd | 1.23 | 0.7519 | 0.7525 | 0.6194 | 0.07519 | 0.07525 | 0.2489 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02759 | 1 | 25 | discharge | pad | 8.374 | 2.778 | 2.795 | 17.03 | 0.2778 | 0.2795 | 1.305 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02759 | 1 | 25 | core_supply | vdd | -0.5248 | 0.02887 | 0.05267 | 0.01549 | 0.002887 | 0.005267 | 0.03936 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02759 | 1.26 | 25 | short_circuit_fall | iovdd | 1.088 | 0.7519 | 0.7525 | 0.5691 | 0.07519 | 0.07525 | 0.2386 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02759 | 1.26 | 25 | discharge | pad | 9.411 | 3.636 | 3.653 | 25.21 | 0.3636 | 0.3653 | 1.588 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02759 | 1.26 | 25 | core_supply | vdd | -0.5248 | 0.02888 | 0.05267 | 0.01549 | 0.002888 | 0.005267 | 0.03936 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02 | 1 | 85 | short_circuit_fall | iovdd | 1.088 | 0.7577 | 0.7583 | 0.5524 | 0.07577 | 0.07583 | 0.235 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02 | 1 | 85 | discharge | pad | 7.159 | 2.778 | 2.793 | 14.46 | 0.2778 | 0.2793 | 1.202 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02 | 1 | 85 | core_supply | vdd | -0.6723 | 0.03002 | 0.05407 | 0.01724 | 0.003002 | 0.005407 | 0.04153 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02 | 1.26 | 85 | short_circuit_fall | iovdd | 0.9636 | 0.7577 | 0.7583 | 0.5062 | 0.07577 | 0.07583 | 0.225 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02 | 1.26 | 85 | discharge | pad | 8.05 | 3.636 | 3.652 | 21.42 | 0.3636 | 0.3652 | 1.463 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02 | 1.26 | 85 | core_supply | vdd | -0.6723 | 0.03002 | 0.05408 | 0.01724 | 0.003002 | 0.005408 | 0.04153 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02349 | 1 | 85 | short_circuit_fall | iovdd | 1.088 | 0.7577 | 0.7583 | 0.5524 | 0.07577 | 0.07583 | 0.235 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02349 | 1 | 85 | discharge | pad | 7.159 | 2.778 | 2.793 | 14.46 | 0.2778 | 0.2793 | 1.202 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02349 | 1 | 85 | core_supply | vdd | -0.5821 | 0.02987 | 0.05355 | 0.01622 | 0.002987 | 0.005355 | 0.04027 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02349 | 1.26 | 85 | short_circuit_fall | iovdd | 0.9636 | 0.7577 | 0.7583 | 0.5062 | 0.07577 | 0.07583 | 0.225 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02349 | 1.26 | 85 | discharge | pad | 8.05 | 3.636 | 3.652 | 21.42 | 0.3636 | 0.3652 | 1.463 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02349 | 1.26 | 85 | core_supply | vdd | -0.5821 | 0.02987 | 0.05355 | 0.01622 | 0.002987 | 0.005355 | 0.04027 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02759 | 1 | 85 | short_circuit_fall | iovdd | 1.088 | 0.7577 | 0.7583 | 0.5524 | 0.07577 | 0.07583 | 0.235 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02759 | 1 | 85 | discharge | pad | 7.159 | 2.778 | 2.793 | 14.46 | 0.2778 | 0.2793 | 1.202 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02759 | 1 | 85 | core_supply | vdd | -0.5155 | 0.02974 | 0.0531 | 0.01529 | 0.002974 | 0.00531 | 0.03911 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02759 | 1.26 | 85 | short_circuit_fall | iovdd | 0.9636 | 0.7577 | 0.7583 | 0.5062 | 0.07577 | 0.07583 | 0.225 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02759 | 1.26 | 85 | discharge | pad | 8.05 | 3.636 | 3.652 | 21.42 | 0.3636 | 0.3652 | 1.463 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02759 | 1.26 | 85 | core_supply | vdd | -0.5155 | 0.02975 | 0.05311 | 0.01529 | 0.002975 | 0.005311 | 0.03911 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02 | 1 | 125 | short_circuit_fall | iovdd | 1.006 | 0.7598 | 0.7604 | 0.5131 | 0.07598 | 0.07604 | 0.2265 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02 | 1 | 125 | discharge | pad | 6.488 | 2.778 | 2.792 | 13.05 | 0.2778 | 0.2792 | 1.143 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02 | 1 | 125 | core_supply | vdd | -0.6666 | 0.03077 | 0.05469 | 0.01731 | 0.003077 | 0.005469 | 0.04161 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02 | 1.26 | 125 | short_circuit_fall | iovdd | 0.8924 | 0.7598 | 0.7604 | 0.4695 | 0.07598 | 0.07604 | 0.2167 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02 | 1.26 | 125 | discharge | pad | 7.297 | 3.635 | 3.65 | 19.34 | 0.3635 | 0.365 | 1.391 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02 | 1.26 | 125 | core_supply | vdd | -0.6666 | 0.03078 | 0.0547 | 0.01731 | 0.003078 | 0.00547 | 0.04161 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02349 | 1 | 125 | short_circuit_fall | iovdd | 1.006 | 0.7598 | 0.7604 | 0.5131 | 0.07598 | 0.07604 | 0.2265 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02349 | 1 | 125 | discharge | pad | 6.488 | 2.778 | 2.792 | 13.05 | 0.2778 | 0.2792 | 1.143 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02349 | 1 | 125 | core_supply | vdd | -0.5774 | 0.03063 | 0.05413 | 0.01628 | 0.003063 | 0.005413 | 0.04035 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02349 | 1.26 | 125 | short_circuit_fall | iovdd | 0.8924 | 0.7598 | 0.7604 | 0.4695 | 0.07598 | 0.07604 | 0.2167 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02349 | 1.26 | 125 | discharge | pad | 7.297 | 3.635 | 3.65 | 19.34 | 0.3635 | 0.365 | 1.391 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02349 | 1.26 | 125 | core_supply | vdd | -0.5774 | 0.03064 | 0.05414 | 0.01628 | 0.003064 | 0.005414 | 0.04035 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02759 | 1 | 125 | short_circuit_fall | iovdd | 1.006 | 0.7598 | 0.7603 | 0.5131 | 0.07598 | 0.07603 | 0.2265 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02759 | 1 | 125 | discharge | pad | 6.488 | 2.778 | 2.792 | 13.05 | 0.2778 | 0.2792 | 1.143 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02759 | 1 | 125 | core_supply | vdd | -0.5092 | 0.03051 | 0.05362 | 0.01535 | 0.003051 | 0.005362 | 0.03918 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02759 | 1.26 | 125 | short_circuit_fall | iovdd | 0.8924 | 0.7598 | 0.7604 | 0.4695 | 0.07598 | 0.07604 | 0.2167 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02759 | 1.26 | 125 | discharge | pad | 7.297 | 3.635 | 3.65 | 19.34 | 0.3635 | 0.365 | 1.391 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02759 | 1.26 | 125 | core_supply | vdd | -0.5092 | 0.03052 | 0.05363 | 0.01535 | 0.003052 | 0.005363 | 0.03918 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02 | 1 | 150 (extrapolated) | short_circuit_fall | iovdd | 0.9594 | 0.7603 | 0.7608 | 0.4903 | 0.07603 | 0.07608 | 0.2214 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02 | 1 | 150 (extrapolated) | discharge | pad | 6.117 | 2.777 | 2.791 | 12.28 | 0.2777 | 0.2791 | 1.108 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02 | 1 | 150 (extrapolated) | core_supply | vdd | -0.6632 | 0.03132 | 0.05517 | 0.01743 | 0.003132 | 0.005517 | 0.04175 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02 | 1.26 | 150 (extrapolated) | short_circuit_fall | iovdd | 0.852 | 0.7603 | 0.7609 | 0.4482 | 0.07603 | 0.07609 | 0.2117 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02 | 1.26 | 150 (extrapolated) | discharge | pad | 6.88 | 3.635 | 3.649 | 18.2 | 0.3635 | 0.3649 | 1.349 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02 | 1.26 | 150 (extrapolated) | core_supply | vdd | -0.6632 | 0.03133 | 0.05518 | 0.01743 | 0.003133 | 0.005518 | 0.04175 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02349 | 1 | 150 (extrapolated) | short_circuit_fall | iovdd | 0.9594 | 0.7603 | 0.7608 | 0.4903 | 0.07603 | 0.07608 | 0.2214 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02349 | 1 | 150 (extrapolated) | discharge | pad | 6.117 | 2.777 | 2.791 | 12.28 | 0.2777 | 0.2791 | 1.108 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02349 | 1 | 150 (extrapolated) | core_supply | vdd | -0.5745 | 0.03119 | 0.05459 | 0.01639 | 0.003119 | 0.005459 | 0.04049 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02349 | 1.26 | 150 (extrapolated) | short_circuit_fall | iovdd | 0.852 | 0.7603 | 0.7608 | 0.4482 | 0.07603 | 0.07608 | 0.2117 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02349 | 1.26 | 150 (extrapolated) | discharge | pad | 6.88 | 3.635 | 3.649 | 18.2 | 0.3635 | 0.3649 | 1.349 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02349 | 1.26 | 150 (extrapolated) | core_supply | vdd | -0.5745 | 0.0312 | 0.0546 | 0.01639 | 0.00312 | 0.00546 | 0.04049 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02759 | 1 | 150 (extrapolated) | short_circuit_fall | iovdd | 0.9595 | 0.7603 | 0.7608 | 0.4903 | 0.07603 | 0.07608 | 0.2214 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02759 | 1 | 150 (extrapolated) | discharge | pad | 6.117 | 2.777 | 2.791 | 12.28 | 0.2777 | 0.2791 | 1.108 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02759 | 1 | 150 (extrapolated) | core_supply | vdd | -0.505 | 0.03108 | 0.05403 | 0.01545 | 0.003108 | 0.005403 | 0.03931 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02759 | 1.26 | 150 (extrapolated) | short_circuit_fall | iovdd | 0.852 | 0.7603 | 0.7608 | 0.4482 | 0.07603 | 0.07608 | 0.2117 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02759 | 1.26 | 150 (extrapolated) | discharge | pad | 6.88 | 3.635 | 3.649 | 18.2 | 0.3635 | 0.3649 | 1.349 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02759 | 1.26 | 150 (extrapolated) | core_supply | vdd | -0.505 | 0.03109 | 0.05404 | 0.01545 | 0.003109 | 0.005404 | 0.03931 |
| `(10 c2p_en)` sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02 | 1 | 25 | core_supply | vdd | 1.734 | 0.06521 | 0.06525 | 0.05631 | 0.006521 | 0.006525 | 0.07504 |
| `(10 c2p_en)` sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02 | 1.26 | 25 | core_supply | vdd | 1.734 | 0.06521 | 0.06525 | 0.05631 | 0.006521 | 0.006525 | 0.07504 |
| `(10 c2p_en)` sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02349 | 1 | 25 | core_supply | vdd | 1.645 | 0.06494 | 0.06497 | 0.05437 | 0.006494 | 0.006497 | 0.07374 |
| `(10 c2p_en)` sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02349 | 1.26 | 25 | core_supply | vdd | 1.645 | 0.06494 | 0.06498 | 0.05437 | 0.006494 | 0.006498 | 0.07374 |
| `(10 c2p_en)` sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02759 | 1 | 25 | core_supply | vdd | 1.563 | 0.0647 | 0.06474 | 0.05262 | 0.00647 | 0.006474 | 0.07254 |
| `(10 c2p_en)` sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02759 | 1.26 | 25 | core_supply | vdd | 1.563 | 0.0647 | 0.06474 | 0.05262 | 0.00647 | 0.006474 | 0.07254 |
| `(10 c2p_en)` sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02 | 1 | 85 | core_supply | vdd | 1.691 | 0.06547 | 0.0655 | 0.05515 | 0.006547 | 0.00655 | 0.07426 |
| `(10 c2p_en)` sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02 | 1.26 | 85 | core_supply | vdd | 1.691 | 0.06547 | 0.0655 | 0.05515 | 0.006547 | 0.00655 | 0.07426 |
| `(10 c2p_en)` sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02349 | 1 | 85 | core_supply | vdd | 1.602 | 0.0652 | 0.06523 | 0.05324 | 0.00652 | 0.006523 | 0.07297 |
| `(10 c2p_en)` sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02349 | 1.26 | 85 | core_supply | vdd | 1.602 | 0.0652 | 0.06523 | 0.05324 | 0.00652 | 0.006523 | 0.07297 |
| `(10 c2p_en)` sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02759 | 1 | 85 | core_supply | vdd | 1.52 | 0.06498 | 0.06501 | 0.05151 | 0.006498 | 0.006501 | 0.07177 |
| `(10 c2p_en)` sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02759 | 1.26 | 85 | core_supply | vdd | 1.52 | 0.06498 | 0.06501 | 0.05151 | 0.006498 | 0.006501 | 0.07177 |
| `(10 c2p_en)` sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02 | 1 | 125 | core_supply | vdd | 1.674 | 0.06579 | 0.06581 | 0.05498 | 0.006579 | 0.006581 | 0.07415 |
| `(10 c2p_en)` sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02 | 1.26 | 125 | core_supply | vdd | 1.674 | 0.06579 | 0.06582 | 0.05498 | 0.006579 | 0.006582 | 0.07415 |
| `(10 c2p_en)` sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02349 | 1 | 125 | core_supply | vdd | 1.585 | 0.06554 | 0.06557 | 0.05308 | 0.006554 | 0.006557 | 0.07286 |
| `(10 c2p_en)` sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02349 | 1.26 | 125 | core_supply | vdd | 1.585 | 0.06554 | 0.06557 | 0.05308 | 0.006554 | 0.006557 | 0.07286 |
| `(10 c2p_en)` sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02759 | 1 | 125 | core_supply | vdd | 1.503 | 0.06533 | 0.06536 | 0.05135 | 0.006533 | 0.006536 | 0.07166 |
| `(10 c2p_en)` sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02759 | 1.26 | 125 | core_supply | vdd | 1.503 | 0.06533 | 0.06536 | 0.05135 | 0.006533 | 0.006536 | 0.07166 |
| `(10 c2p_en)` sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02 | 1 | 150 (extrapolated) | core_supply | vdd | 1.667 | 0.06606 | 0.06608 | 0.05509 | 0.006606 | 0.006608 | 0.07422 |
| `(10 c2p_en)` sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02 | 1.26 | 150 (extrapolated) | core_supply | vdd | 1.667 | 0.06606 | 0.06608 | 0.05509 | 0.006606 | 0.006608 | 0.07422 |
| `(10 c2p_en)` sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02349 | 1 | 150 (extrapolated) | core_supply | vdd | 1.578 | 0.06583 | 0.06585 | 0.05319 | 0.006583 | 0.006585 | 0.07293 |
| `(10 c2p_en)` sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02349 | 1.26 | 150 (extrapolated) | core_supply | vdd | 1.578 | 0.06583 | 0.06585 | 0.05319 | 0.006583 | 0.006585 | 0.07293 |
| `(10 c2p_en)` sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02759 | 1 | 150 (extrapolated) | core_supply | vdd | 1.496 | 0.06563 | 0.06565 | 0.05146 | 0.006563 | 0.006565 | 0.07173 |
| `(10 c2p_en)` sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02759 | 1.26 | 150 (extrapolated) | core_supply | vdd | 1.496 | 0.06563 | 0.06565 | 0.05146 | 0.006563 | 0.006565 | 0.07173 |
| `(10 c2p_en)` sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02 | 1 | 25 | core_supply | vdd | 1.374 | 0.06432 | 0.06433 | 0.04285 | 0.006432 | 0.006433 | 0.06546 |
| `(10 c2p_en)` sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02 | 1.26 | 25 | core_supply | vdd | 1.374 | 0.06432 | 0.06433 | 0.04285 | 0.006432 | 0.006433 | 0.06546 |
| `(10 c2p_en)` sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02349 | 1 | 25 | core_supply | vdd | 1.254 | 0.0642 | 0.06421 | 0.04108 | 0.00642 | 0.006421 | 0.06409 |
| `(10 c2p_en)` sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02349 | 1.26 | 25 | core_supply | vdd | 1.254 | 0.0642 | 0.06421 | 0.04108 | 0.00642 | 0.006421 | 0.06409 |
| `(10 c2p_en)` sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02759 | 1 | 25 | core_supply | vdd | 1.143 | 0.0641 | 0.06411 | 0.03947 | 0.00641 | 0.006411 | 0.06283 |
| `(10 c2p_en)` sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02759 | 1.26 | 25 | core_supply | vdd | 1.143 | 0.0641 | 0.06411 | 0.03947 | 0.00641 | 0.006411 | 0.06283 |
| `(10 c2p_en)` sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02 | 1 | 85 | core_supply | vdd | 1.343 | 0.06454 | 0.06455 | 0.04196 | 0.006454 | 0.006455 | 0.06478 |
| `(10 c2p_en)` sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02 | 1.26 | 85 | core_supply | vdd | 1.343 | 0.06454 | 0.06455 | 0.04196 | 0.006454 | 0.006455 | 0.06478 |
| `(10 c2p_en)` sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02349 | 1 | 85 | core_supply | vdd | 1.225 | 0.06443 | 0.06443 | 0.04023 | 0.006443 | 0.006443 | 0.06343 |
| `(10 c2p_en)` sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02349 | 1.26 | 85 | core_supply | vdd | 1.225 | 0.06443 | 0.06443 | 0.04023 | 0.006443 | 0.006443 | 0.06343 |
| `(10 c2p_en)` sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02759 | 1 | 85 | core_supply | vdd | 1.116 | 0.06433 | 0.06434 | 0.03866 | 0.006433 | 0.006434 | 0.06218 |
| `(10 c2p_en)` sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02759 | 1.26 | 85 | core_supply | vdd | 1.116 | 0.06433 | 0.06434 | 0.03866 | 0.006433 | 0.006434 | 0.06218 |
| `(10 c2p_en)` sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02 | 1 | 125 | core_supply | vdd | 1.329 | 0.06485 | 0.06486 | 0.0417 | 0.006485 | 0.006486 | 0.06458 |
| `(10 c2p_en)` sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02 | 1.26 | 125 | core_supply | vdd | 1.329 | 0.06485 | 0.06486 | 0.0417 | 0.006485 | 0.006486 | 0.06458 |
| `(10 c2p_en)` sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02349 | 1 | 125 | core_supply | vdd | 1.212 | 0.06474 | 0.06474 | 0.03998 | 0.006474 | 0.006474 | 0.06323 |
| `(10 c2p_en)` sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02349 | 1.26 | 125 | core_supply | vdd | 1.212 | 0.06474 | 0.06474 | 0.03998 | 0.006474 | 0.006474 | 0.06323 |
| `(10 c2p_en)` sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02759 | 1 | 125 | core_supply | vdd | 1.104 | 0.06464 | 0.06465 | 0.03843 | 0.006464 | 0.006465 | 0.06199 |
| `(10 c2p_en)` sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02759 | 1.26 | 125 | core_supply | vdd | 1.104 | 0.06464 | 0.06465 | 0.03843 | 0.006464 | 0.006465 | 0.06199 |
| `(10 c2p_en)` sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02 | 1 | 150 (extrapolated) | core_supply | vdd | 1.322 | 0.06512 | 0.06513 | 0.04167 | 0.006512 | 0.006513 | 0.06455 |
| `(10 c2p_en)` sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02 | 1.26 | 150 (extrapolated) | core_supply | vdd | 1.322 | 0.06512 | 0.06513 | 0.04167 | 0.006512 | 0.006513 | 0.06455 |
| `(10 c2p_en)` sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02349 | 1 | 150 (extrapolated) | core_supply | vdd | 1.205 | 0.065 | 0.06501 | 0.03996 | 0.0065 | 0.006501 | 0.06321 |
| `(10 c2p_en)` sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02349 | 1.26 | 150 (extrapolated) | core_supply | vdd | 1.205 | 0.065 | 0.06501 | 0.03996 | 0.0065 | 0.006501 | 0.06321 |
| `(10 c2p_en)` sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02759 | 1 | 150 (extrapolated) | core_supply | vdd | 1.098 | 0.06491 | 0.06492 | 0.03841 | 0.006491 | 0.006492 | 0.06197 |
| `(10 c2p_en)` sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02759 | 1.26 | 150 (extrapolated) | core_supply | vdd | 1.098 | 0.06491 | 0.06492 | 0.03841 | 0.006491 | 0.006492 | 0.06197 |

## Pin currents

Every pin of every event, since the limits apply to conductors.

| vector | slew (ns) | load (pF) | temperature (C) | pin | peak (mA) | charge (pC) | charge as magnitude (pC) | squared-current integral (mA^2 ns) | added charge (pC) |
|---|---|---|---|---|---|---|---|---|---|
| sg13g2_IOPadOut4mA.01c2p | 0.02 | 1 | 25 | c2p | 2.052 | 0.04791 | 0.04829 | 0.05958 | 2.47e-19 |
| sg13g2_IOPadOut4mA.01c2p | 0.02 | 1 | 25 | iovdd | 3.688 | 3.925 | 3.927 | 10.17 | 0.104 |
| sg13g2_IOPadOut4mA.01c2p | 0.02 | 1 | 25 | iovss | 0.239 | -0.114 | 0.2221 | 0.031 | -0.0041 |
| sg13g2_IOPadOut4mA.01c2p | 0.02 | 1 | 25 | pad | -3.44 | -3.3 | 3.342 | 8.323 | -0.0963 |
| sg13g2_IOPadOut4mA.01c2p | 0.02 | 1 | 25 | vdd | -0.7062 | -0.008798 | 0.01389 | 0.007192 | 1.09e-19 |
| sg13g2_IOPadOut4mA.01c2p | 0.02 | 1 | 25 | vss | -2.315 | -0.55 | 0.55 | 0.3414 | -0.0039 |
| sg13g2_IOPadOut4mA.01c2p | 0.02 | 1.26 | 25 | c2p | 2.052 | 0.04791 | 0.04829 | 0.05958 | 3.34e-19 |
| sg13g2_IOPadOut4mA.01c2p | 0.02 | 1.26 | 25 | iovdd | 3.747 | 4.784 | 4.786 | 12.78 | 0.175 |
| sg13g2_IOPadOut4mA.01c2p | 0.02 | 1.26 | 25 | iovss | 0.2317 | -0.1154 | 0.2206 | 0.02699 | -0.00556 |
| sg13g2_IOPadOut4mA.01c2p | 0.02 | 1.26 | 25 | pad | -3.54 | -4.158 | 4.203 | 10.87 | -0.164 |
| sg13g2_IOPadOut4mA.01c2p | 0.02 | 1.26 | 25 | vdd | -0.7062 | -0.008798 | 0.01389 | 0.007192 | 1.48e-19 |
| sg13g2_IOPadOut4mA.01c2p | 0.02 | 1.26 | 25 | vss | -2.315 | -0.55 | 0.55 | 0.3402 | -0.00528 |
| sg13g2_IOPadOut4mA.01c2p | 0.02759 | 1 | 25 | c2p | 1.725 | 0.04772 | 0.0481 | 0.04844 | 2.49e-19 |
| sg13g2_IOPadOut4mA.01c2p | 0.02759 | 1 | 25 | iovdd | 3.688 | 3.925 | 3.926 | 10.17 | 0.105 |
| sg13g2_IOPadOut4mA.01c2p | 0.02759 | 1 | 25 | iovss | 0.239 | -0.114 | 0.222 | 0.031 | -0.00414 |
| sg13g2_IOPadOut4mA.01c2p | 0.02759 | 1 | 25 | pad | -3.44 | -3.3 | 3.342 | 8.323 | -0.0973 |
| sg13g2_IOPadOut4mA.01c2p | 0.02759 | 1 | 25 | vdd | -0.5359 | -0.009256 | 0.0134 | 0.005456 | 1.11e-19 |
| sg13g2_IOPadOut4mA.01c2p | 0.02759 | 1 | 25 | vss | -2.077 | -0.5494 | 0.5494 | 0.3349 | -0.00394 |
| sg13g2_IOPadOut4mA.01c2p | 0.02759 | 1.26 | 25 | c2p | 1.725 | 0.04772 | 0.0481 | 0.04844 | 3.33e-19 |
| sg13g2_IOPadOut4mA.01c2p | 0.02759 | 1.26 | 25 | iovdd | 3.747 | 4.784 | 4.786 | 12.78 | 0.175 |
| sg13g2_IOPadOut4mA.01c2p | 0.02759 | 1.26 | 25 | iovss | 0.2318 | -0.1154 | 0.2205 | 0.02699 | -0.00554 |
| sg13g2_IOPadOut4mA.01c2p | 0.02759 | 1.26 | 25 | pad | -3.54 | -4.158 | 4.203 | 10.87 | -0.164 |
| sg13g2_IOPadOut4mA.01c2p | 0.02759 | 1.26 | 25 | vdd | -0.5359 | -0.009256 | 0.0134 | 0.005456 | 1.48e-19 |
| sg13g2_IOPadOut4mA.01c2p | 0.02759 | 1.26 | 25 | vss | -2.077 | -0.5494 | 0.5494 | 0.3337 | -0.00526 |
| sg13g2_IOPadOut4mA.01c2p | 0.02 | 1 | 85 | c2p | 1.975 | 0.0481 | 0.04831 | 0.05868 | -2.89e-18 |
| sg13g2_IOPadOut4mA.01c2p | 0.02 | 1 | 85 | iovdd | 3.256 | 3.939 | 3.941 | 9.001 | 0.106 |
| sg13g2_IOPadOut4mA.01c2p | 0.02 | 1 | 85 | iovss | 0.2015 | -0.1186 | 0.2245 | 0.02794 | -0.00422 |
| sg13g2_IOPadOut4mA.01c2p | 0.02 | 1 | 85 | pad | -3.024 | -3.3 | 3.34 | 7.319 | -0.0981 |
| sg13g2_IOPadOut4mA.01c2p | 0.02 | 1 | 85 | vdd | -0.6976 | -0.008646 | 0.01386 | 0.007038 | 2.1e-18 |
| sg13g2_IOPadOut4mA.01c2p | 0.02 | 1 | 85 | vss | -2.205 | -0.5603 | 0.5603 | 0.3099 | -0.00396 |
| sg13g2_IOPadOut4mA.01c2p | 0.02 | 1.26 | 85 | c2p | 1.975 | 0.0481 | 0.04831 | 0.05868 | -3.89e-18 |
| sg13g2_IOPadOut4mA.01c2p | 0.02 | 1.26 | 85 | iovdd | 3.313 | 4.799 | 4.8 | 11.31 | 0.177 |
| sg13g2_IOPadOut4mA.01c2p | 0.02 | 1.26 | 85 | iovss | 0.1959 | -0.1199 | 0.2232 | 0.02428 | -0.00568 |
| sg13g2_IOPadOut4mA.01c2p | 0.02 | 1.26 | 85 | pad | -3.12 | -4.158 | 4.201 | 9.578 | -0.166 |
| sg13g2_IOPadOut4mA.01c2p | 0.02 | 1.26 | 85 | vdd | -0.6976 | -0.008646 | 0.01386 | 0.007038 | 2.83e-18 |
| sg13g2_IOPadOut4mA.01c2p | 0.02 | 1.26 | 85 | vss | -2.205 | -0.5603 | 0.5603 | 0.3088 | -0.00533 |
| sg13g2_IOPadOut4mA.01c2p | 0.02759 | 1 | 85 | c2p | 1.653 | 0.04794 | 0.04815 | 0.04752 | -2.91e-18 |
| sg13g2_IOPadOut4mA.01c2p | 0.02759 | 1 | 85 | iovdd | 3.256 | 3.939 | 3.941 | 9.001 | 0.107 |
| sg13g2_IOPadOut4mA.01c2p | 0.02759 | 1 | 85 | iovss | 0.2014 | -0.1186 | 0.2244 | 0.02794 | -0.00426 |
| sg13g2_IOPadOut4mA.01c2p | 0.02759 | 1 | 85 | pad | -3.024 | -3.3 | 3.34 | 7.319 | -0.099 |
| sg13g2_IOPadOut4mA.01c2p | 0.02759 | 1 | 85 | vdd | -0.5284 | -0.009044 | 0.01322 | 0.005275 | 2.12e-18 |
| sg13g2_IOPadOut4mA.01c2p | 0.02759 | 1 | 85 | vss | -1.96 | -0.5597 | 0.5597 | 0.3036 | -0.00399 |
| sg13g2_IOPadOut4mA.01c2p | 0.02759 | 1.26 | 85 | c2p | 1.653 | 0.04794 | 0.04815 | 0.04752 | -3.87e-18 |
| sg13g2_IOPadOut4mA.01c2p | 0.02759 | 1.26 | 85 | iovdd | 3.313 | 4.799 | 4.8 | 11.31 | 0.177 |
| sg13g2_IOPadOut4mA.01c2p | 0.02759 | 1.26 | 85 | iovss | 0.1959 | -0.1199 | 0.2232 | 0.02427 | -0.00566 |
| sg13g2_IOPadOut4mA.01c2p | 0.02759 | 1.26 | 85 | pad | -3.12 | -4.158 | 4.201 | 9.578 | -0.166 |
| sg13g2_IOPadOut4mA.01c2p | 0.02759 | 1.26 | 85 | vdd | -0.5284 | -0.009044 | 0.01322 | 0.005275 | 2.82e-18 |
| sg13g2_IOPadOut4mA.01c2p | 0.02759 | 1.26 | 85 | vss | -1.96 | -0.5597 | 0.5597 | 0.3026 | -0.0053 |
| sg13g2_IOPadOut4mA.01c2p | 0.02 | 1 | 125 | c2p | 1.925 | 0.04829 | 0.04835 | 0.05822 | -3.8e-17 |
| sg13g2_IOPadOut4mA.01c2p | 0.02 | 1 | 125 | iovdd | 3.014 | 3.949 | 3.951 | 8.338 | 0.109 |
| sg13g2_IOPadOut4mA.01c2p | 0.02 | 1 | 125 | iovss | 0.1794 | -0.1205 | 0.2249 | 0.02594 | -0.0043 |
| sg13g2_IOPadOut4mA.01c2p | 0.02 | 1 | 125 | pad | -2.791 | -3.3 | 3.338 | 6.752 | -0.1 |
| sg13g2_IOPadOut4mA.01c2p | 0.02 | 1 | 125 | vdd | -0.6921 | -0.008552 | 0.01389 | 0.006953 | 1.23e-17 |
| sg13g2_IOPadOut4mA.01c2p | 0.02 | 1 | 125 | vss | -2.134 | -0.5685 | 0.5685 | 0.2922 | -0.00403 |
| sg13g2_IOPadOut4mA.01c2p | 0.02 | 1.26 | 125 | c2p | 1.925 | 0.04829 | 0.04835 | 0.05822 | -5.04e-17 |
| sg13g2_IOPadOut4mA.01c2p | 0.02 | 1.26 | 125 | iovdd | 3.069 | 4.809 | 4.81 | 10.48 | 0.178 |
| sg13g2_IOPadOut4mA.01c2p | 0.02 | 1.26 | 125 | iovss | 0.1749 | -0.1217 | 0.2238 | 0.02251 | -0.00571 |
| sg13g2_IOPadOut4mA.01c2p | 0.02 | 1.26 | 125 | pad | -2.884 | -4.158 | 4.199 | 8.847 | -0.167 |
| sg13g2_IOPadOut4mA.01c2p | 0.02 | 1.26 | 125 | vdd | -0.6921 | -0.008552 | 0.01389 | 0.006953 | 1.63e-17 |
| sg13g2_IOPadOut4mA.01c2p | 0.02 | 1.26 | 125 | vss | -2.134 | -0.5685 | 0.5685 | 0.2913 | -0.00535 |
| sg13g2_IOPadOut4mA.01c2p | 0.02759 | 1 | 125 | c2p | 1.607 | 0.04815 | 0.04828 | 0.04702 | -3.78e-17 |
| sg13g2_IOPadOut4mA.01c2p | 0.02759 | 1 | 125 | iovdd | 3.014 | 3.949 | 3.951 | 8.338 | 0.108 |
| sg13g2_IOPadOut4mA.01c2p | 0.02759 | 1 | 125 | iovss | 0.1794 | -0.1205 | 0.2249 | 0.02594 | -0.00428 |
| sg13g2_IOPadOut4mA.01c2p | 0.02759 | 1 | 125 | pad | -2.791 | -3.3 | 3.338 | 6.752 | -0.0997 |
| sg13g2_IOPadOut4mA.01c2p | 0.02759 | 1 | 125 | vdd | -0.5241 | -0.008895 | 0.0131 | 0.005161 | 1.22e-17 |
| sg13g2_IOPadOut4mA.01c2p | 0.02759 | 1 | 125 | vss | -1.887 | -0.568 | 0.568 | 0.2862 | -0.00401 |
| sg13g2_IOPadOut4mA.01c2p | 0.02759 | 1.26 | 125 | c2p | 1.607 | 0.04815 | 0.04828 | 0.04702 | -5.07e-17 |
| sg13g2_IOPadOut4mA.01c2p | 0.02759 | 1.26 | 125 | iovdd | 3.069 | 4.808 | 4.81 | 10.48 | 0.18 |
| sg13g2_IOPadOut4mA.01c2p | 0.02759 | 1.26 | 125 | iovss | 0.1749 | -0.1217 | 0.2237 | 0.02251 | -0.00574 |
| sg13g2_IOPadOut4mA.01c2p | 0.02759 | 1.26 | 125 | pad | -2.884 | -4.158 | 4.199 | 8.847 | -0.168 |
| sg13g2_IOPadOut4mA.01c2p | 0.02759 | 1.26 | 125 | vdd | -0.5241 | -0.008895 | 0.0131 | 0.005161 | 1.64e-17 |
| sg13g2_IOPadOut4mA.01c2p | 0.02759 | 1.26 | 125 | vss | -1.887 | -0.568 | 0.568 | 0.2852 | -0.00538 |
| sg13g2_IOPadOut4mA.01c2p | 0.02 | 1 | 150 (extrapolated) | c2p | 1.895 | 0.04843 | 0.04846 | 0.05801 | -1.43e-16 |
| sg13g2_IOPadOut4mA.01c2p | 0.02 | 1 | 150 (extrapolated) | iovdd | 2.879 | 3.956 | 3.957 | 7.967 | 0.109 |
| sg13g2_IOPadOut4mA.01c2p | 0.02 | 1 | 150 (extrapolated) | iovss | 0.1667 | -0.121 | 0.2245 | 0.02467 | -0.00431 |
| sg13g2_IOPadOut4mA.01c2p | 0.02 | 1 | 150 (extrapolated) | pad | -2.662 | -3.3 | 3.336 | 6.436 | -0.101 |
| sg13g2_IOPadOut4mA.01c2p | 0.02 | 1 | 150 (extrapolated) | vdd | -0.6887 | -0.008491 | 0.01391 | 0.006903 | 3.47e-17 |
| sg13g2_IOPadOut4mA.01c2p | 0.02 | 1 | 150 (extrapolated) | vss | -2.092 | -0.5744 | 0.5744 | 0.2826 | -0.00405 |
| sg13g2_IOPadOut4mA.01c2p | 0.02 | 1.26 | 150 (extrapolated) | c2p | 1.895 | 0.04843 | 0.04846 | 0.05801 | -1.91e-16 |
| sg13g2_IOPadOut4mA.01c2p | 0.02 | 1.26 | 150 (extrapolated) | iovdd | 2.933 | 4.815 | 4.816 | 10.01 | 0.18 |
| sg13g2_IOPadOut4mA.01c2p | 0.02 | 1.26 | 150 (extrapolated) | iovss | 0.1627 | -0.1222 | 0.2235 | 0.0214 | -0.00574 |
| sg13g2_IOPadOut4mA.01c2p | 0.02 | 1.26 | 150 (extrapolated) | pad | -2.752 | -4.158 | 4.197 | 8.438 | -0.169 |
| sg13g2_IOPadOut4mA.01c2p | 0.02 | 1.26 | 150 (extrapolated) | vdd | -0.6887 | -0.008491 | 0.01391 | 0.006903 | 4.62e-17 |
| sg13g2_IOPadOut4mA.01c2p | 0.02 | 1.26 | 150 (extrapolated) | vss | -2.092 | -0.5744 | 0.5744 | 0.2816 | -0.0054 |
| sg13g2_IOPadOut4mA.01c2p | 0.02759 | 1 | 150 (extrapolated) | c2p | 1.579 | 0.0483 | 0.04836 | 0.04678 | -1.43e-16 |
| sg13g2_IOPadOut4mA.01c2p | 0.02759 | 1 | 150 (extrapolated) | iovdd | 2.879 | 3.955 | 3.957 | 7.967 | 0.109 |
| sg13g2_IOPadOut4mA.01c2p | 0.02759 | 1 | 150 (extrapolated) | iovss | 0.1667 | -0.121 | 0.2244 | 0.02467 | -0.00429 |
| sg13g2_IOPadOut4mA.01c2p | 0.02759 | 1 | 150 (extrapolated) | pad | -2.662 | -3.3 | 3.336 | 6.436 | -0.1 |
| sg13g2_IOPadOut4mA.01c2p | 0.02759 | 1 | 150 (extrapolated) | vdd | -0.5215 | -0.008794 | 0.01303 | 0.005091 | 3.45e-17 |
| sg13g2_IOPadOut4mA.01c2p | 0.02759 | 1 | 150 (extrapolated) | vss | -1.844 | -0.5739 | 0.5739 | 0.2767 | -0.00403 |
| sg13g2_IOPadOut4mA.01c2p | 0.02759 | 1.26 | 150 (extrapolated) | c2p | 1.579 | 0.0483 | 0.04836 | 0.04678 | -1.92e-16 |
| sg13g2_IOPadOut4mA.01c2p | 0.02759 | 1.26 | 150 (extrapolated) | iovdd | 2.933 | 4.815 | 4.816 | 10.01 | 0.181 |
| sg13g2_IOPadOut4mA.01c2p | 0.02759 | 1.26 | 150 (extrapolated) | iovss | 0.1628 | -0.1222 | 0.2234 | 0.0214 | -0.00577 |
| sg13g2_IOPadOut4mA.01c2p | 0.02759 | 1.26 | 150 (extrapolated) | pad | -2.752 | -4.158 | 4.197 | 8.438 | -0.17 |
| sg13g2_IOPadOut4mA.01c2p | 0.02759 | 1.26 | 150 (extrapolated) | vdd | -0.5215 | -0.008794 | 0.01303 | 0.005091 | 4.64e-17 |
| sg13g2_IOPadOut4mA.01c2p | 0.02759 | 1.26 | 150 (extrapolated) | vss | -1.844 | -0.5739 | 0.5739 | 0.2757 | -0.00543 |
| sg13g2_IOPadOut4mA.10c2p | 0.02 | 1 | 25 | c2p | -1.894 | -0.04795 | 0.0483 | 0.05509 | -2.37e-19 |
| sg13g2_IOPadOut4mA.10c2p | 0.02 | 1 | 25 | iovdd | 1.08 | 0.6093 | 0.6104 | 0.3329 | 0.00699 |
| sg13g2_IOPadOut4mA.10c2p | 0.02 | 1 | 25 | iovss | -3.765 | -3.724 | 3.725 | 10.85 | -0.124 |
| sg13g2_IOPadOut4mA.10c2p | 0.02 | 1 | 25 | pad | 3.501 | 3.3 | 3.325 | 8.768 | 0.117 |
| sg13g2_IOPadOut4mA.10c2p | 0.02 | 1 | 25 | vdd | 1.964 | 0.04005 | 0.04008 | 0.03928 | -2.83e-12 |
| sg13g2_IOPadOut4mA.10c2p | 0.02 | 1 | 25 | vss | 0.96 | -0.1771 | 0.2066 | 0.06611 | 4.51e-11 |
| sg13g2_IOPadOut4mA.10c2p | 0.02 | 1.26 | 25 | c2p | -1.894 | -0.04795 | 0.0483 | 0.05509 | -3.09e-19 |
| sg13g2_IOPadOut4mA.10c2p | 0.02 | 1.26 | 25 | iovdd | 0.9978 | 0.6017 | 0.6028 | 0.3045 | 0.00912 |
| sg13g2_IOPadOut4mA.10c2p | 0.02 | 1.26 | 25 | iovss | -3.804 | -4.575 | 4.575 | 13.53 | -0.201 |
| sg13g2_IOPadOut4mA.10c2p | 0.02 | 1.26 | 25 | pad | 3.588 | 4.158 | 4.185 | 11.45 | 0.192 |
| sg13g2_IOPadOut4mA.10c2p | 0.02 | 1.26 | 25 | vdd | 1.964 | 0.04005 | 0.04008 | 0.03928 | -3.69e-12 |
| sg13g2_IOPadOut4mA.10c2p | 0.02 | 1.26 | 25 | vss | 0.96 | -0.1771 | 0.2066 | 0.0661 | 5.88e-11 |
| sg13g2_IOPadOut4mA.10c2p | 0.02759 | 1 | 25 | c2p | -1.54 | -0.04801 | 0.04843 | 0.04424 | -2.35e-19 |
| sg13g2_IOPadOut4mA.10c2p | 0.02759 | 1 | 25 | iovdd | 1.08 | 0.6091 | 0.61 | 0.3328 | 0.00692 |
| sg13g2_IOPadOut4mA.10c2p | 0.02759 | 1 | 25 | iovss | -3.765 | -3.724 | 3.725 | 10.85 | -0.122 |
| sg13g2_IOPadOut4mA.10c2p | 0.02759 | 1 | 25 | pad | 3.501 | 3.3 | 3.325 | 8.768 | 0.115 |
| sg13g2_IOPadOut4mA.10c2p | 0.02759 | 1 | 25 | vdd | 1.719 | 0.03985 | 0.03989 | 0.03505 | -2.8e-12 |
| sg13g2_IOPadOut4mA.10c2p | 0.02759 | 1 | 25 | vss | 0.737 | -0.1767 | 0.2053 | 0.06236 | 4.46e-11 |
| sg13g2_IOPadOut4mA.10c2p | 0.02759 | 1.26 | 25 | c2p | -1.54 | -0.04801 | 0.04843 | 0.04424 | -3.12e-19 |
| sg13g2_IOPadOut4mA.10c2p | 0.02759 | 1.26 | 25 | iovdd | 0.9976 | 0.6015 | 0.6024 | 0.3044 | 0.00918 |
| sg13g2_IOPadOut4mA.10c2p | 0.02759 | 1.26 | 25 | iovss | -3.804 | -4.575 | 4.575 | 13.53 | -0.202 |
| sg13g2_IOPadOut4mA.10c2p | 0.02759 | 1.26 | 25 | pad | 3.588 | 4.158 | 4.185 | 11.45 | 0.193 |
| sg13g2_IOPadOut4mA.10c2p | 0.02759 | 1.26 | 25 | vdd | 1.719 | 0.03985 | 0.03989 | 0.03505 | -3.71e-12 |
| sg13g2_IOPadOut4mA.10c2p | 0.02759 | 1.26 | 25 | vss | 0.737 | -0.1767 | 0.2052 | 0.06236 | 5.92e-11 |
| sg13g2_IOPadOut4mA.10c2p | 0.02 | 1 | 85 | c2p | -1.863 | -0.04811 | 0.04831 | 0.05503 | -3.78e-19 |
| sg13g2_IOPadOut4mA.10c2p | 0.02 | 1 | 85 | iovdd | 0.945 | 0.6165 | 0.6177 | 0.2962 | 0.00772 |
| sg13g2_IOPadOut4mA.10c2p | 0.02 | 1 | 85 | iovss | -3.237 | -3.73 | 3.731 | 9.215 | -0.136 |
| sg13g2_IOPadOut4mA.10c2p | 0.02 | 1 | 85 | pad | 2.994 | 3.3 | 3.324 | 7.41 | 0.128 |
| sg13g2_IOPadOut4mA.10c2p | 0.02 | 1 | 85 | vdd | 1.911 | 0.04036 | 0.04037 | 0.03856 | -4.32e-12 |
| sg13g2_IOPadOut4mA.10c2p | 0.02 | 1 | 85 | vss | 0.947 | -0.1787 | 0.2078 | 0.05968 | 7.93e-11 |
| sg13g2_IOPadOut4mA.10c2p | 0.02 | 1.26 | 85 | c2p | -1.863 | -0.04811 | 0.04831 | 0.05503 | -4.82e-19 |
| sg13g2_IOPadOut4mA.10c2p | 0.02 | 1.26 | 85 | iovdd | 0.872 | 0.6089 | 0.6101 | 0.2708 | 0.00986 |
| sg13g2_IOPadOut4mA.10c2p | 0.02 | 1.26 | 85 | iovss | -3.272 | -4.581 | 4.581 | 11.49 | -0.216 |
| sg13g2_IOPadOut4mA.10c2p | 0.02 | 1.26 | 85 | pad | 3.075 | 4.158 | 4.184 | 9.683 | 0.206 |
| sg13g2_IOPadOut4mA.10c2p | 0.02 | 1.26 | 85 | vdd | 1.911 | 0.04036 | 0.04037 | 0.03856 | -5.51e-12 |
| sg13g2_IOPadOut4mA.10c2p | 0.02 | 1.26 | 85 | vss | 0.947 | -0.1787 | 0.2078 | 0.05968 | 1.01e-10 |
| sg13g2_IOPadOut4mA.10c2p | 0.02759 | 1 | 85 | c2p | -1.498 | -0.04815 | 0.04841 | 0.04416 | -3.8e-19 |
| sg13g2_IOPadOut4mA.10c2p | 0.02759 | 1 | 85 | iovdd | 0.9451 | 0.6163 | 0.6174 | 0.2961 | 0.00777 |
| sg13g2_IOPadOut4mA.10c2p | 0.02759 | 1 | 85 | iovss | -3.237 | -3.73 | 3.731 | 9.215 | -0.137 |
| sg13g2_IOPadOut4mA.10c2p | 0.02759 | 1 | 85 | pad | 2.994 | 3.3 | 3.324 | 7.41 | 0.129 |
| sg13g2_IOPadOut4mA.10c2p | 0.02759 | 1 | 85 | vdd | 1.672 | 0.04019 | 0.04019 | 0.0344 | -4.34e-12 |
| sg13g2_IOPadOut4mA.10c2p | 0.02759 | 1 | 85 | vss | 0.7226 | -0.1783 | 0.2064 | 0.05594 | 7.99e-11 |
| sg13g2_IOPadOut4mA.10c2p | 0.02759 | 1.26 | 85 | c2p | -1.498 | -0.04815 | 0.04841 | 0.04416 | -4.85e-19 |
| sg13g2_IOPadOut4mA.10c2p | 0.02759 | 1.26 | 85 | iovdd | 0.8719 | 0.6087 | 0.6098 | 0.2707 | 0.00992 |
| sg13g2_IOPadOut4mA.10c2p | 0.02759 | 1.26 | 85 | iovss | -3.272 | -4.581 | 4.581 | 11.49 | -0.217 |
| sg13g2_IOPadOut4mA.10c2p | 0.02759 | 1.26 | 85 | pad | 3.075 | 4.158 | 4.184 | 9.683 | 0.207 |
| sg13g2_IOPadOut4mA.10c2p | 0.02759 | 1.26 | 85 | vdd | 1.672 | 0.04019 | 0.04019 | 0.0344 | -5.54e-12 |
| sg13g2_IOPadOut4mA.10c2p | 0.02759 | 1.26 | 85 | vss | 0.7226 | -0.1783 | 0.2064 | 0.05594 | 1.02e-10 |
| sg13g2_IOPadOut4mA.10c2p | 0.02 | 1 | 125 | c2p | -1.849 | -0.04827 | 0.0484 | 0.05533 | -2.26e-19 |
| sg13g2_IOPadOut4mA.10c2p | 0.02 | 1 | 125 | iovdd | 0.8704 | 0.6191 | 0.6203 | 0.2763 | 0.00821 |
| sg13g2_IOPadOut4mA.10c2p | 0.02 | 1 | 125 | iovss | -2.941 | -3.733 | 3.734 | 8.314 | -0.145 |
| sg13g2_IOPadOut4mA.10c2p | 0.02 | 1 | 125 | pad | 2.71 | 3.3 | 3.324 | 6.666 | 0.137 |
| sg13g2_IOPadOut4mA.10c2p | 0.02 | 1 | 125 | vdd | 1.888 | 0.04067 | 0.04067 | 0.03852 | -5.56e-12 |
| sg13g2_IOPadOut4mA.10c2p | 0.02 | 1 | 125 | vss | 0.9377 | -0.1782 | 0.2071 | 0.05596 | 2.01e-10 |
| sg13g2_IOPadOut4mA.10c2p | 0.02 | 1.26 | 125 | c2p | -1.849 | -0.04827 | 0.0484 | 0.05533 | -2.72e-19 |
| sg13g2_IOPadOut4mA.10c2p | 0.02 | 1.26 | 125 | iovdd | 0.8029 | 0.6115 | 0.6127 | 0.2526 | 0.00987 |
| sg13g2_IOPadOut4mA.10c2p | 0.02 | 1.26 | 125 | iovss | -2.974 | -4.584 | 4.584 | 10.36 | -0.217 |
| sg13g2_IOPadOut4mA.10c2p | 0.02 | 1.26 | 125 | pad | 2.787 | 4.158 | 4.184 | 8.713 | 0.207 |
| sg13g2_IOPadOut4mA.10c2p | 0.02 | 1.26 | 125 | vdd | 1.888 | 0.04067 | 0.04067 | 0.03852 | -6.69e-12 |
| sg13g2_IOPadOut4mA.10c2p | 0.02 | 1.26 | 125 | vss | 0.9377 | -0.1782 | 0.2071 | 0.05595 | 2.42e-10 |
| sg13g2_IOPadOut4mA.10c2p | 0.02759 | 1 | 125 | c2p | -1.475 | -0.0483 | 0.04848 | 0.04438 | -2.27e-19 |
| sg13g2_IOPadOut4mA.10c2p | 0.02759 | 1 | 125 | iovdd | 0.8703 | 0.619 | 0.62 | 0.2763 | 0.00825 |
| sg13g2_IOPadOut4mA.10c2p | 0.02759 | 1 | 125 | iovss | -2.941 | -3.733 | 3.734 | 8.314 | -0.146 |
| sg13g2_IOPadOut4mA.10c2p | 0.02759 | 1 | 125 | pad | 2.711 | 3.3 | 3.324 | 6.666 | 0.137 |
| sg13g2_IOPadOut4mA.10c2p | 0.02759 | 1 | 125 | vdd | 1.651 | 0.04052 | 0.04053 | 0.03436 | -5.6e-12 |
| sg13g2_IOPadOut4mA.10c2p | 0.02759 | 1 | 125 | vss | 0.7139 | -0.1778 | 0.2055 | 0.0522 | 2.02e-10 |
| sg13g2_IOPadOut4mA.10c2p | 0.02759 | 1.26 | 125 | c2p | -1.475 | -0.0483 | 0.04848 | 0.04438 | -2.7e-19 |
| sg13g2_IOPadOut4mA.10c2p | 0.02759 | 1.26 | 125 | iovdd | 0.8028 | 0.6114 | 0.6124 | 0.2525 | 0.0098 |
| sg13g2_IOPadOut4mA.10c2p | 0.02759 | 1.26 | 125 | iovss | -2.974 | -4.584 | 4.584 | 10.36 | -0.215 |
| sg13g2_IOPadOut4mA.10c2p | 0.02759 | 1.26 | 125 | pad | 2.787 | 4.158 | 4.184 | 8.713 | 0.206 |
| sg13g2_IOPadOut4mA.10c2p | 0.02759 | 1.26 | 125 | vdd | 1.651 | 0.04052 | 0.04053 | 0.03436 | -6.65e-12 |
| sg13g2_IOPadOut4mA.10c2p | 0.02759 | 1.26 | 125 | vss | 0.7139 | -0.1778 | 0.2055 | 0.0522 | 2.4e-10 |
| sg13g2_IOPadOut4mA.10c2p | 0.02 | 1 | 150 (extrapolated) | c2p | -1.842 | -0.0484 | 0.0485 | 0.05565 | 8.08e-19 |
| sg13g2_IOPadOut4mA.10c2p | 0.02 | 1 | 150 (extrapolated) | iovdd | 0.8291 | 0.6199 | 0.6211 | 0.2655 | 0.00847 |
| sg13g2_IOPadOut4mA.10c2p | 0.02 | 1 | 150 (extrapolated) | iovss | -2.776 | -3.735 | 3.736 | 7.815 | -0.15 |
| sg13g2_IOPadOut4mA.10c2p | 0.02 | 1 | 150 (extrapolated) | pad | 2.552 | 3.3 | 3.323 | 6.256 | 0.142 |
| sg13g2_IOPadOut4mA.10c2p | 0.02 | 1 | 150 (extrapolated) | vdd | 1.878 | 0.0409 | 0.04091 | 0.03864 | -6.44e-12 |
| sg13g2_IOPadOut4mA.10c2p | 0.02 | 1 | 150 (extrapolated) | vss | 0.9314 | -0.1775 | 0.2062 | 0.05388 | 4.72e-10 |
| sg13g2_IOPadOut4mA.10c2p | 0.02 | 1.26 | 150 (extrapolated) | c2p | -1.842 | -0.0484 | 0.0485 | 0.05565 | 9.37e-19 |
| sg13g2_IOPadOut4mA.10c2p | 0.02 | 1.26 | 150 (extrapolated) | iovdd | 0.765 | 0.6123 | 0.6135 | 0.2427 | 0.00981 |
| sg13g2_IOPadOut4mA.10c2p | 0.02 | 1.26 | 150 (extrapolated) | iovss | -2.807 | -4.585 | 4.586 | 9.74 | -0.217 |
| sg13g2_IOPadOut4mA.10c2p | 0.02 | 1.26 | 150 (extrapolated) | pad | 2.627 | 4.158 | 4.183 | 8.178 | 0.207 |
| sg13g2_IOPadOut4mA.10c2p | 0.02 | 1.26 | 150 (extrapolated) | vdd | 1.878 | 0.0409 | 0.0409 | 0.03864 | -7.46e-12 |
| sg13g2_IOPadOut4mA.10c2p | 0.02 | 1.26 | 150 (extrapolated) | vss | 0.9314 | -0.1775 | 0.2062 | 0.05387 | 5.47e-10 |
| sg13g2_IOPadOut4mA.10c2p | 0.02759 | 1 | 150 (extrapolated) | c2p | -1.463 | -0.04842 | 0.04857 | 0.04461 | 8.12e-19 |
| sg13g2_IOPadOut4mA.10c2p | 0.02759 | 1 | 150 (extrapolated) | iovdd | 0.8291 | 0.6197 | 0.6207 | 0.2654 | 0.00851 |
| sg13g2_IOPadOut4mA.10c2p | 0.02759 | 1 | 150 (extrapolated) | iovss | -2.776 | -3.735 | 3.736 | 7.815 | -0.151 |
| sg13g2_IOPadOut4mA.10c2p | 0.02759 | 1 | 150 (extrapolated) | pad | 2.552 | 3.3 | 3.323 | 6.256 | 0.143 |
| sg13g2_IOPadOut4mA.10c2p | 0.02759 | 1 | 150 (extrapolated) | vdd | 1.64 | 0.04079 | 0.04079 | 0.03448 | -6.47e-12 |
| sg13g2_IOPadOut4mA.10c2p | 0.02759 | 1 | 150 (extrapolated) | vss | 0.7087 | -0.1772 | 0.2045 | 0.0501 | 4.74e-10 |
| sg13g2_IOPadOut4mA.10c2p | 0.02759 | 1.26 | 150 (extrapolated) | c2p | -1.463 | -0.04842 | 0.04857 | 0.04461 | 9.4e-19 |
| sg13g2_IOPadOut4mA.10c2p | 0.02759 | 1.26 | 150 (extrapolated) | iovdd | 0.765 | 0.6121 | 0.6131 | 0.2426 | 0.00985 |
| sg13g2_IOPadOut4mA.10c2p | 0.02759 | 1.26 | 150 (extrapolated) | iovss | -2.807 | -4.585 | 4.586 | 9.74 | -0.218 |
| sg13g2_IOPadOut4mA.10c2p | 0.02759 | 1.26 | 150 (extrapolated) | pad | 2.627 | 4.158 | 4.183 | 8.179 | 0.208 |
| sg13g2_IOPadOut4mA.10c2p | 0.02759 | 1.26 | 150 (extrapolated) | vdd | 1.64 | 0.04079 | 0.04079 | 0.03448 | -7.49e-12 |
| sg13g2_IOPadOut4mA.10c2p | 0.02759 | 1.26 | 150 (extrapolated) | vss | 0.7087 | -0.1772 | 0.2045 | 0.05009 | 5.49e-10 |
| sg13g2_IOPadOut30mA.01c2p | 0.02 | 2 | 25 | c2p | 2.051 | 0.04791 | 0.0483 | 0.05957 | 1.64e-21 |
| sg13g2_IOPadOut30mA.01c2p | 0.02 | 2 | 25 | iovdd | 12.2 | 9.042 | 9.043 | 69.9 | 0.000113 |
| sg13g2_IOPadOut30mA.01c2p | 0.02 | 2 | 25 | iovss | 0.8432 | 0.1683 | 0.5679 | 0.2609 | -2.67e-06 |
| sg13g2_IOPadOut30mA.01c2p | 0.02 | 2 | 25 | pad | -10.93 | -6.6 | 6.666 | 50.95 | -9.61e-05 |
| sg13g2_IOPadOut30mA.01c2p | 0.02 | 2 | 25 | vdd | -0.7061 | -0.008795 | 0.0139 | 0.007191 | 4.53e-22 |
| sg13g2_IOPadOut30mA.01c2p | 0.02 | 2 | 25 | vss | -2.32 | -2.649 | 2.649 | 2.986 | -1.46e-05 |
| sg13g2_IOPadOut30mA.01c2p | 0.02 | 2.632 | 25 | c2p | 2.051 | 0.04791 | 0.0483 | 0.05957 | 1.75e-21 |
| sg13g2_IOPadOut30mA.01c2p | 0.02 | 2.632 | 25 | iovdd | 13.79 | 11.12 | 11.12 | 99.86 | 0.000153 |
| sg13g2_IOPadOut30mA.01c2p | 0.02 | 2.632 | 25 | iovss | 0.8219 | 0.1799 | 0.5674 | 0.2521 | -2.85e-06 |
| sg13g2_IOPadOut30mA.01c2p | 0.02 | 2.632 | 25 | pad | -12.62 | -8.686 | 8.769 | 77.42 | -0.000135 |
| sg13g2_IOPadOut30mA.01c2p | 0.02 | 2.632 | 25 | vdd | -0.7061 | -0.008795 | 0.0139 | 0.007191 | 4.83e-22 |
| sg13g2_IOPadOut30mA.01c2p | 0.02 | 2.632 | 25 | vss | -2.32 | -2.649 | 2.649 | 2.961 | -1.56e-05 |
| sg13g2_IOPadOut30mA.01c2p | 0.02759 | 2 | 25 | c2p | 1.724 | 0.04772 | 0.0481 | 0.04844 | 1.48e-21 |
| sg13g2_IOPadOut30mA.01c2p | 0.02759 | 2 | 25 | iovdd | 12.2 | 9.042 | 9.043 | 69.9 | 0.000102 |
| sg13g2_IOPadOut30mA.01c2p | 0.02759 | 2 | 25 | iovss | 0.8431 | 0.1683 | 0.5679 | 0.2609 | -2.4e-06 |
| sg13g2_IOPadOut30mA.01c2p | 0.02759 | 2 | 25 | pad | -10.93 | -6.6 | 6.666 | 50.95 | -8.66e-05 |
| sg13g2_IOPadOut30mA.01c2p | 0.02759 | 2 | 25 | vdd | -0.5359 | -0.009255 | 0.0134 | 0.005457 | 4.08e-22 |
| sg13g2_IOPadOut30mA.01c2p | 0.02759 | 2 | 25 | vss | -2.081 | -2.648 | 2.648 | 2.98 | -1.31e-05 |
| sg13g2_IOPadOut30mA.01c2p | 0.02759 | 2.632 | 25 | c2p | 1.724 | 0.04772 | 0.0481 | 0.04844 | 1.58e-21 |
| sg13g2_IOPadOut30mA.01c2p | 0.02759 | 2.632 | 25 | iovdd | 13.79 | 11.12 | 11.12 | 99.86 | 0.000138 |
| sg13g2_IOPadOut30mA.01c2p | 0.02759 | 2.632 | 25 | iovss | 0.8219 | 0.1799 | 0.5674 | 0.2521 | -2.57e-06 |
| sg13g2_IOPadOut30mA.01c2p | 0.02759 | 2.632 | 25 | pad | -12.62 | -8.686 | 8.769 | 77.42 | -0.000122 |
| sg13g2_IOPadOut30mA.01c2p | 0.02759 | 2.632 | 25 | vdd | -0.5359 | -0.009255 | 0.0134 | 0.005457 | 4.35e-22 |
| sg13g2_IOPadOut30mA.01c2p | 0.02759 | 2.632 | 25 | vss | -2.081 | -2.648 | 2.648 | 2.955 | -1.4e-05 |
| sg13g2_IOPadOut30mA.01c2p | 0.02 | 2 | 85 | c2p | 1.974 | 0.0481 | 0.04831 | 0.05867 | -9.66e-21 |
| sg13g2_IOPadOut30mA.01c2p | 0.02 | 2 | 85 | iovdd | 10.72 | 9.091 | 9.092 | 61.81 | 0.00012 |
| sg13g2_IOPadOut30mA.01c2p | 0.02 | 2 | 85 | iovss | 0.7116 | 0.138 | 0.551 | 0.2155 | -2.86e-06 |
| sg13g2_IOPadOut30mA.01c2p | 0.02 | 2 | 85 | pad | -9.594 | -6.6 | 6.667 | 44.75 | -0.000102 |
| sg13g2_IOPadOut30mA.01c2p | 0.02 | 2 | 85 | vdd | -0.6974 | -0.008643 | 0.01386 | 0.007038 | 8.3e-21 |
| sg13g2_IOPadOut30mA.01c2p | 0.02 | 2 | 85 | vss | -2.21 | -2.668 | 2.668 | 2.664 | -1.54e-05 |
| sg13g2_IOPadOut30mA.01c2p | 0.02 | 2.632 | 85 | c2p | 1.974 | 0.0481 | 0.04831 | 0.05867 | -1.03e-20 |
| sg13g2_IOPadOut30mA.01c2p | 0.02 | 2.632 | 85 | iovdd | 12.1 | 11.16 | 11.16 | 88.03 | 0.000162 |
| sg13g2_IOPadOut30mA.01c2p | 0.02 | 2.632 | 85 | iovss | 0.6934 | 0.1517 | 0.5482 | 0.2063 | -3.04e-06 |
| sg13g2_IOPadOut30mA.01c2p | 0.02 | 2.632 | 85 | pad | -11.06 | -8.686 | 8.769 | 67.93 | -0.000143 |
| sg13g2_IOPadOut30mA.01c2p | 0.02 | 2.632 | 85 | vdd | -0.6974 | -0.008643 | 0.01386 | 0.007038 | 8.82e-21 |
| sg13g2_IOPadOut30mA.01c2p | 0.02 | 2.632 | 85 | vss | -2.21 | -2.668 | 2.668 | 2.641 | -1.64e-05 |
| sg13g2_IOPadOut30mA.01c2p | 0.02759 | 2 | 85 | c2p | 1.652 | 0.04794 | 0.04816 | 0.04751 | -8.62e-21 |
| sg13g2_IOPadOut30mA.01c2p | 0.02759 | 2 | 85 | iovdd | 10.72 | 9.091 | 9.092 | 61.81 | 0.000107 |
| sg13g2_IOPadOut30mA.01c2p | 0.02759 | 2 | 85 | iovss | 0.7117 | 0.138 | 0.551 | 0.2155 | -2.55e-06 |
| sg13g2_IOPadOut30mA.01c2p | 0.02759 | 2 | 85 | pad | -9.594 | -6.6 | 6.667 | 44.75 | -9.11e-05 |
| sg13g2_IOPadOut30mA.01c2p | 0.02759 | 2 | 85 | vdd | -0.5283 | -0.009042 | 0.01322 | 0.005276 | 7.41e-21 |
| sg13g2_IOPadOut30mA.01c2p | 0.02759 | 2 | 85 | vss | -1.964 | -2.667 | 2.667 | 2.658 | -1.38e-05 |
| sg13g2_IOPadOut30mA.01c2p | 0.02759 | 2.632 | 85 | c2p | 1.652 | 0.04794 | 0.04816 | 0.04751 | -9.08e-21 |
| sg13g2_IOPadOut30mA.01c2p | 0.02759 | 2.632 | 85 | iovdd | 12.1 | 11.16 | 11.16 | 88.03 | 0.000144 |
| sg13g2_IOPadOut30mA.01c2p | 0.02759 | 2.632 | 85 | iovss | 0.6934 | 0.1517 | 0.5482 | 0.2063 | -2.69e-06 |
| sg13g2_IOPadOut30mA.01c2p | 0.02759 | 2.632 | 85 | pad | -11.06 | -8.686 | 8.769 | 67.93 | -0.000126 |
| sg13g2_IOPadOut30mA.01c2p | 0.02759 | 2.632 | 85 | vdd | -0.5283 | -0.009042 | 0.01322 | 0.005276 | 7.8e-21 |
| sg13g2_IOPadOut30mA.01c2p | 0.02759 | 2.632 | 85 | vss | -1.964 | -2.667 | 2.667 | 2.634 | -1.45e-05 |
| sg13g2_IOPadOut30mA.01c2p | 0.02 | 2 | 125 | c2p | 1.924 | 0.04829 | 0.04835 | 0.05821 | -1.48e-19 |
| sg13g2_IOPadOut30mA.01c2p | 0.02 | 2 | 125 | iovdd | 9.854 | 9.132 | 9.133 | 57.05 | 0.000125 |
| sg13g2_IOPadOut30mA.01c2p | 0.02 | 2 | 125 | iovss | 0.6312 | 0.1118 | 0.5398 | 0.1888 | -2.98e-06 |
| sg13g2_IOPadOut30mA.01c2p | 0.02 | 2 | 125 | pad | -8.811 | -6.6 | 6.666 | 41.09 | -0.000106 |
| sg13g2_IOPadOut30mA.01c2p | 0.02 | 2 | 125 | vdd | -0.692 | -0.008549 | 0.01389 | 0.006952 | 4.89e-20 |
| sg13g2_IOPadOut30mA.01c2p | 0.02 | 2 | 125 | vss | -2.138 | -2.683 | 2.683 | 2.469 | -1.6e-05 |
| sg13g2_IOPadOut30mA.01c2p | 0.02 | 2.632 | 125 | c2p | 1.924 | 0.04829 | 0.04835 | 0.05821 | -1.57e-19 |
| sg13g2_IOPadOut30mA.01c2p | 0.02 | 2.632 | 125 | iovdd | 11.11 | 11.2 | 11.2 | 81.09 | 0.000168 |
| sg13g2_IOPadOut30mA.01c2p | 0.02 | 2.632 | 125 | iovss | 0.6152 | 0.128 | 0.5346 | 0.1788 | -3.15e-06 |
| sg13g2_IOPadOut30mA.01c2p | 0.02 | 2.632 | 125 | pad | -10.15 | -8.686 | 8.767 | 62.36 | -0.000148 |
| sg13g2_IOPadOut30mA.01c2p | 0.02 | 2.632 | 125 | vdd | -0.692 | -0.008549 | 0.01389 | 0.006952 | 5.16e-20 |
| sg13g2_IOPadOut30mA.01c2p | 0.02 | 2.632 | 125 | vss | -2.138 | -2.683 | 2.683 | 2.446 | -1.69e-05 |
| sg13g2_IOPadOut30mA.01c2p | 0.02759 | 2 | 125 | c2p | 1.606 | 0.04815 | 0.04828 | 0.04701 | -1.31e-19 |
| sg13g2_IOPadOut30mA.01c2p | 0.02759 | 2 | 125 | iovdd | 9.854 | 9.132 | 9.133 | 57.05 | 0.00011 |
| sg13g2_IOPadOut30mA.01c2p | 0.02759 | 2 | 125 | iovss | 0.6312 | 0.1118 | 0.5398 | 0.1888 | -2.63e-06 |
| sg13g2_IOPadOut30mA.01c2p | 0.02759 | 2 | 125 | pad | -8.811 | -6.6 | 6.666 | 41.09 | -9.37e-05 |
| sg13g2_IOPadOut30mA.01c2p | 0.02759 | 2 | 125 | vdd | -0.524 | -0.008893 | 0.0131 | 0.005162 | 4.31e-20 |
| sg13g2_IOPadOut30mA.01c2p | 0.02759 | 2 | 125 | vss | -1.891 | -2.683 | 2.683 | 2.463 | -1.41e-05 |
| sg13g2_IOPadOut30mA.01c2p | 0.02759 | 2.632 | 125 | c2p | 1.606 | 0.04815 | 0.04828 | 0.04701 | -1.38e-19 |
| sg13g2_IOPadOut30mA.01c2p | 0.02759 | 2.632 | 125 | iovdd | 11.11 | 11.2 | 11.2 | 81.09 | 0.000148 |
| sg13g2_IOPadOut30mA.01c2p | 0.02759 | 2.632 | 125 | iovss | 0.6152 | 0.128 | 0.5346 | 0.1788 | -2.78e-06 |
| sg13g2_IOPadOut30mA.01c2p | 0.02759 | 2.632 | 125 | pad | -10.15 | -8.686 | 8.767 | 62.36 | -0.00013 |
| sg13g2_IOPadOut30mA.01c2p | 0.02759 | 2.632 | 125 | vdd | -0.524 | -0.008893 | 0.0131 | 0.005162 | 4.56e-20 |
| sg13g2_IOPadOut30mA.01c2p | 0.02759 | 2.632 | 125 | vss | -1.891 | -2.683 | 2.683 | 2.44 | -1.49e-05 |
| sg13g2_IOPadOut30mA.01c2p | 0.02 | 2 | 150 (extrapolated) | c2p | 1.894 | 0.04843 | 0.04847 | 0.058 | -5.78e-19 |
| sg13g2_IOPadOut30mA.01c2p | 0.02 | 2 | 150 (extrapolated) | iovdd | 9.359 | 9.162 | 9.163 | 54.34 | 0.000128 |
| sg13g2_IOPadOut30mA.01c2p | 0.02 | 2 | 150 (extrapolated) | iovss | 0.5837 | 0.09266 | 0.5334 | 0.174 | -3.05e-06 |
| sg13g2_IOPadOut30mA.01c2p | 0.02 | 2 | 150 (extrapolated) | pad | -8.364 | -6.6 | 6.664 | 39 | -0.000109 |
| sg13g2_IOPadOut30mA.01c2p | 0.02 | 2 | 150 (extrapolated) | vdd | -0.6886 | -0.008489 | 0.01391 | 0.006902 | 1.41e-19 |
| sg13g2_IOPadOut30mA.01c2p | 0.02 | 2 | 150 (extrapolated) | vss | -2.097 | -2.694 | 2.694 | 2.355 | -1.64e-05 |
| sg13g2_IOPadOut30mA.01c2p | 0.02 | 2.632 | 150 (extrapolated) | c2p | 1.894 | 0.04843 | 0.04847 | 0.058 | -6.07e-19 |
| sg13g2_IOPadOut30mA.01c2p | 0.02 | 2.632 | 150 (extrapolated) | iovdd | 10.55 | 11.23 | 11.23 | 77.13 | 0.000171 |
| sg13g2_IOPadOut30mA.01c2p | 0.02 | 2.632 | 150 (extrapolated) | iovss | 0.5692 | 0.1108 | 0.5261 | 0.1632 | -3.2e-06 |
| sg13g2_IOPadOut30mA.01c2p | 0.02 | 2.632 | 150 (extrapolated) | pad | -9.633 | -8.686 | 8.765 | 59.17 | -0.000151 |
| sg13g2_IOPadOut30mA.01c2p | 0.02 | 2.632 | 150 (extrapolated) | vdd | -0.6886 | -0.008489 | 0.01391 | 0.006902 | 1.48e-19 |
| sg13g2_IOPadOut30mA.01c2p | 0.02 | 2.632 | 150 (extrapolated) | vss | -2.097 | -2.694 | 2.694 | 2.334 | -1.72e-05 |
| sg13g2_IOPadOut30mA.01c2p | 0.02759 | 2 | 150 (extrapolated) | c2p | 1.579 | 0.0483 | 0.04837 | 0.04677 | -5.11e-19 |
| sg13g2_IOPadOut30mA.01c2p | 0.02759 | 2 | 150 (extrapolated) | iovdd | 9.359 | 9.162 | 9.163 | 54.34 | 0.000113 |
| sg13g2_IOPadOut30mA.01c2p | 0.02759 | 2 | 150 (extrapolated) | iovss | 0.5837 | 0.09266 | 0.5333 | 0.174 | -2.69e-06 |
| sg13g2_IOPadOut30mA.01c2p | 0.02759 | 2 | 150 (extrapolated) | pad | -8.364 | -6.6 | 6.664 | 39 | -9.63e-05 |
| sg13g2_IOPadOut30mA.01c2p | 0.02759 | 2 | 150 (extrapolated) | vdd | -0.5214 | -0.008793 | 0.01303 | 0.005091 | 1.24e-19 |
| sg13g2_IOPadOut30mA.01c2p | 0.02759 | 2 | 150 (extrapolated) | vss | -1.848 | -2.694 | 2.694 | 2.349 | -1.45e-05 |
| sg13g2_IOPadOut30mA.01c2p | 0.02759 | 2.632 | 150 (extrapolated) | c2p | 1.579 | 0.0483 | 0.04837 | 0.04677 | -5.36e-19 |
| sg13g2_IOPadOut30mA.01c2p | 0.02759 | 2.632 | 150 (extrapolated) | iovdd | 10.55 | 11.23 | 11.23 | 77.13 | 0.000151 |
| sg13g2_IOPadOut30mA.01c2p | 0.02759 | 2.632 | 150 (extrapolated) | iovss | 0.5692 | 0.1108 | 0.5261 | 0.1632 | -2.83e-06 |
| sg13g2_IOPadOut30mA.01c2p | 0.02759 | 2.632 | 150 (extrapolated) | pad | -9.633 | -8.686 | 8.765 | 59.17 | -0.000133 |
| sg13g2_IOPadOut30mA.01c2p | 0.02759 | 2.632 | 150 (extrapolated) | vdd | -0.5214 | -0.008793 | 0.01303 | 0.005091 | 1.31e-19 |
| sg13g2_IOPadOut30mA.01c2p | 0.02759 | 2.632 | 150 (extrapolated) | vss | -1.848 | -2.694 | 2.694 | 2.328 | -1.52e-05 |
| sg13g2_IOPadOut30mA.10c2p | 0.02 | 2 | 25 | c2p | -1.894 | -0.04795 | 0.04829 | 0.05509 | -4.96e-21 |
| sg13g2_IOPadOut30mA.10c2p | 0.02 | 2 | 25 | iovdd | 16.62 | 16.75 | 16.75 | 196.3 | 4.87e-05 |
| sg13g2_IOPadOut30mA.10c2p | 0.02 | 2 | 25 | iovss | -23.19 | -23.19 | 23.19 | 388.4 | -0.000499 |
| sg13g2_IOPadOut30mA.10c2p | 0.02 | 2 | 25 | pad | 7.817 | 6.6 | 6.643 | 33.79 | 0.00045 |
| sg13g2_IOPadOut30mA.10c2p | 0.02 | 2 | 25 | vdd | 1.964 | 0.04005 | 0.0401 | 0.03929 | -4.09e-14 |
| sg13g2_IOPadOut30mA.10c2p | 0.02 | 2 | 25 | vss | 0.958 | -0.1507 | 0.1801 | 0.04644 | 2.87e-12 |
| sg13g2_IOPadOut30mA.10c2p | 0.02 | 2.632 | 25 | c2p | -1.894 | -0.04795 | 0.04829 | 0.05509 | -5.38e-21 |
| sg13g2_IOPadOut30mA.10c2p | 0.02 | 2.632 | 25 | iovdd | 15.93 | 16.16 | 16.17 | 181.4 | 5.29e-05 |
| sg13g2_IOPadOut30mA.10c2p | 0.02 | 2.632 | 25 | iovss | -23.76 | -24.69 | 24.69 | 431.5 | -0.000696 |
| sg13g2_IOPadOut30mA.10c2p | 0.02 | 2.632 | 25 | pad | 9.509 | 8.686 | 8.737 | 55.5 | 0.000643 |
| sg13g2_IOPadOut30mA.10c2p | 0.02 | 2.632 | 25 | vdd | 1.964 | 0.04005 | 0.0401 | 0.03929 | -4.44e-14 |
| sg13g2_IOPadOut30mA.10c2p | 0.02 | 2.632 | 25 | vss | 0.958 | -0.1507 | 0.1801 | 0.04643 | 3.12e-12 |
| sg13g2_IOPadOut30mA.10c2p | 0.02759 | 2 | 25 | c2p | -1.54 | -0.04801 | 0.04842 | 0.04424 | -3.78e-21 |
| sg13g2_IOPadOut30mA.10c2p | 0.02759 | 2 | 25 | iovdd | 16.62 | 16.75 | 16.75 | 196.3 | 3.71e-05 |
| sg13g2_IOPadOut30mA.10c2p | 0.02759 | 2 | 25 | iovss | -23.19 | -23.19 | 23.2 | 388.4 | -0.000381 |
| sg13g2_IOPadOut30mA.10c2p | 0.02759 | 2 | 25 | pad | 7.817 | 6.6 | 6.643 | 33.79 | 0.000343 |
| sg13g2_IOPadOut30mA.10c2p | 0.02759 | 2 | 25 | vdd | 1.719 | 0.03985 | 0.03991 | 0.03505 | -3.12e-14 |
| sg13g2_IOPadOut30mA.10c2p | 0.02759 | 2 | 25 | vss | 0.7357 | -0.1504 | 0.1789 | 0.04277 | 2.19e-12 |
| sg13g2_IOPadOut30mA.10c2p | 0.02759 | 2.632 | 25 | c2p | -1.54 | -0.04801 | 0.04842 | 0.04424 | -4.1e-21 |
| sg13g2_IOPadOut30mA.10c2p | 0.02759 | 2.632 | 25 | iovdd | 15.93 | 16.17 | 16.17 | 181.4 | 4.02e-05 |
| sg13g2_IOPadOut30mA.10c2p | 0.02759 | 2.632 | 25 | iovss | -23.76 | -24.69 | 24.7 | 431.5 | -0.00053 |
| sg13g2_IOPadOut30mA.10c2p | 0.02759 | 2.632 | 25 | pad | 9.509 | 8.686 | 8.737 | 55.5 | 0.00049 |
| sg13g2_IOPadOut30mA.10c2p | 0.02759 | 2.632 | 25 | vdd | 1.719 | 0.03985 | 0.03991 | 0.03505 | -3.38e-14 |
| sg13g2_IOPadOut30mA.10c2p | 0.02759 | 2.632 | 25 | vss | 0.7357 | -0.1503 | 0.1789 | 0.04276 | 2.37e-12 |
| sg13g2_IOPadOut30mA.10c2p | 0.02 | 2 | 85 | c2p | -1.863 | -0.04811 | 0.04831 | 0.05503 | -9.56e-21 |
| sg13g2_IOPadOut30mA.10c2p | 0.02 | 2 | 85 | iovdd | 14.42 | 16.52 | 16.52 | 167.4 | 6.15e-05 |
| sg13g2_IOPadOut30mA.10c2p | 0.02 | 2 | 85 | iovss | -19.95 | -22.96 | 22.97 | 331.4 | -0.000629 |
| sg13g2_IOPadOut30mA.10c2p | 0.02 | 2 | 85 | pad | 6.589 | 6.6 | 6.64 | 28.75 | 0.000567 |
| sg13g2_IOPadOut30mA.10c2p | 0.02 | 2 | 85 | vdd | 1.911 | 0.04036 | 0.04039 | 0.03857 | -7.17e-14 |
| sg13g2_IOPadOut30mA.10c2p | 0.02 | 2 | 85 | vss | 0.9451 | -0.1501 | 0.1792 | 0.04145 | 4.79e-12 |
| sg13g2_IOPadOut30mA.10c2p | 0.02 | 2.632 | 85 | c2p | -1.863 | -0.04811 | 0.04831 | 0.05503 | -1.06e-20 |
| sg13g2_IOPadOut30mA.10c2p | 0.02 | 2.632 | 85 | iovdd | 13.82 | 15.94 | 15.94 | 154.6 | 6.81e-05 |
| sg13g2_IOPadOut30mA.10c2p | 0.02 | 2.632 | 85 | iovss | -20.43 | -24.47 | 24.47 | 367.9 | -0.000895 |
| sg13g2_IOPadOut30mA.10c2p | 0.02 | 2.632 | 85 | pad | 8.035 | 8.686 | 8.734 | 47.28 | 0.000827 |
| sg13g2_IOPadOut30mA.10c2p | 0.02 | 2.632 | 85 | vdd | 1.911 | 0.04036 | 0.0404 | 0.03857 | -7.94e-14 |
| sg13g2_IOPadOut30mA.10c2p | 0.02 | 2.632 | 85 | vss | 0.9451 | -0.1501 | 0.1792 | 0.04144 | 5.31e-12 |
| sg13g2_IOPadOut30mA.10c2p | 0.02759 | 2 | 85 | c2p | -1.498 | -0.04815 | 0.0484 | 0.04416 | -7.22e-21 |
| sg13g2_IOPadOut30mA.10c2p | 0.02759 | 2 | 85 | iovdd | 14.42 | 16.52 | 16.52 | 167.4 | 4.64e-05 |
| sg13g2_IOPadOut30mA.10c2p | 0.02759 | 2 | 85 | iovss | -19.95 | -22.96 | 22.97 | 331.4 | -0.000475 |
| sg13g2_IOPadOut30mA.10c2p | 0.02759 | 2 | 85 | pad | 6.589 | 6.6 | 6.64 | 28.75 | 0.000428 |
| sg13g2_IOPadOut30mA.10c2p | 0.02759 | 2 | 85 | vdd | 1.672 | 0.04019 | 0.04022 | 0.03441 | -5.41e-14 |
| sg13g2_IOPadOut30mA.10c2p | 0.02759 | 2 | 85 | vss | 0.7213 | -0.1498 | 0.1779 | 0.03777 | 3.62e-12 |
| sg13g2_IOPadOut30mA.10c2p | 0.02759 | 2.632 | 85 | c2p | -1.498 | -0.04815 | 0.0484 | 0.04416 | -7.96e-21 |
| sg13g2_IOPadOut30mA.10c2p | 0.02759 | 2.632 | 85 | iovdd | 13.82 | 15.94 | 15.94 | 154.6 | 5.12e-05 |
| sg13g2_IOPadOut30mA.10c2p | 0.02759 | 2.632 | 85 | iovss | -20.43 | -24.47 | 24.47 | 367.9 | -0.000673 |
| sg13g2_IOPadOut30mA.10c2p | 0.02759 | 2.632 | 85 | pad | 8.035 | 8.686 | 8.734 | 47.28 | 0.000622 |
| sg13g2_IOPadOut30mA.10c2p | 0.02759 | 2.632 | 85 | vdd | 1.672 | 0.04019 | 0.04022 | 0.03441 | -5.97e-14 |
| sg13g2_IOPadOut30mA.10c2p | 0.02759 | 2.632 | 85 | vss | 0.7213 | -0.1498 | 0.1778 | 0.03776 | 3.99e-12 |
| sg13g2_IOPadOut30mA.10c2p | 0.02 | 2 | 125 | c2p | -1.849 | -0.04827 | 0.04839 | 0.05533 | -9.44e-21 |
| sg13g2_IOPadOut30mA.10c2p | 0.02 | 2 | 125 | iovdd | 13.2 | 16.46 | 16.46 | 152.4 | 7.2e-05 |
| sg13g2_IOPadOut30mA.10c2p | 0.02 | 2 | 125 | iovss | -18.16 | -22.9 | 22.91 | 301 | -0.000738 |
| sg13g2_IOPadOut30mA.10c2p | 0.02 | 2 | 125 | pad | 5.905 | 6.6 | 6.638 | 25.91 | 0.000666 |
| sg13g2_IOPadOut30mA.10c2p | 0.02 | 2 | 125 | vdd | 1.888 | 0.04066 | 0.04069 | 0.03852 | -1.02e-13 |
| sg13g2_IOPadOut30mA.10c2p | 0.02 | 2 | 125 | vss | 0.9359 | -0.1485 | 0.1774 | 0.03862 | 8.35e-12 |
| sg13g2_IOPadOut30mA.10c2p | 0.02 | 2.632 | 125 | c2p | -1.849 | -0.04827 | 0.04839 | 0.05533 | -1.06e-20 |
| sg13g2_IOPadOut30mA.10c2p | 0.02 | 2.632 | 125 | iovdd | 12.65 | 15.88 | 15.89 | 140.8 | 8.11e-05 |
| sg13g2_IOPadOut30mA.10c2p | 0.02 | 2.632 | 125 | iovss | -18.58 | -24.41 | 24.42 | 333.9 | -0.00107 |
| sg13g2_IOPadOut30mA.10c2p | 0.02 | 2.632 | 125 | pad | 7.212 | 8.686 | 8.732 | 42.66 | 0.000987 |
| sg13g2_IOPadOut30mA.10c2p | 0.02 | 2.632 | 125 | vdd | 1.888 | 0.04066 | 0.0407 | 0.03852 | -1.15e-13 |
| sg13g2_IOPadOut30mA.10c2p | 0.02 | 2.632 | 125 | vss | 0.9359 | -0.1485 | 0.1773 | 0.03862 | 9.4e-12 |
| sg13g2_IOPadOut30mA.10c2p | 0.02759 | 2 | 125 | c2p | -1.475 | -0.0483 | 0.04848 | 0.04438 | -7.08e-21 |
| sg13g2_IOPadOut30mA.10c2p | 0.02759 | 2 | 125 | iovdd | 13.2 | 16.46 | 16.46 | 152.4 | 5.4e-05 |
| sg13g2_IOPadOut30mA.10c2p | 0.02759 | 2 | 125 | iovss | -18.16 | -22.91 | 22.91 | 301 | -0.000553 |
| sg13g2_IOPadOut30mA.10c2p | 0.02759 | 2 | 125 | pad | 5.905 | 6.6 | 6.638 | 25.91 | 0.000499 |
| sg13g2_IOPadOut30mA.10c2p | 0.02759 | 2 | 125 | vdd | 1.651 | 0.04052 | 0.04055 | 0.03437 | -7.62e-14 |
| sg13g2_IOPadOut30mA.10c2p | 0.02759 | 2 | 125 | vss | 0.7127 | -0.1483 | 0.1759 | 0.03493 | 6.26e-12 |
| sg13g2_IOPadOut30mA.10c2p | 0.02759 | 2.632 | 125 | c2p | -1.475 | -0.0483 | 0.04848 | 0.04438 | -7.92e-21 |
| sg13g2_IOPadOut30mA.10c2p | 0.02759 | 2.632 | 125 | iovdd | 12.65 | 15.89 | 15.89 | 140.8 | 6.04e-05 |
| sg13g2_IOPadOut30mA.10c2p | 0.02759 | 2.632 | 125 | iovss | -18.58 | -24.41 | 24.42 | 333.9 | -0.000795 |
| sg13g2_IOPadOut30mA.10c2p | 0.02759 | 2.632 | 125 | pad | 7.212 | 8.686 | 8.732 | 42.66 | 0.000735 |
| sg13g2_IOPadOut30mA.10c2p | 0.02759 | 2.632 | 125 | vdd | 1.651 | 0.04052 | 0.04055 | 0.03437 | -8.53e-14 |
| sg13g2_IOPadOut30mA.10c2p | 0.02759 | 2.632 | 125 | vss | 0.7127 | -0.1483 | 0.1759 | 0.03492 | 7e-12 |
| sg13g2_IOPadOut30mA.10c2p | 0.02 | 2 | 150 (extrapolated) | c2p | -1.842 | -0.0484 | 0.0485 | 0.05565 | 8.74e-21 |
| sg13g2_IOPadOut30mA.10c2p | 0.02 | 2 | 150 (extrapolated) | iovdd | 12.53 | 16.46 | 16.46 | 144.4 | 8.1e-05 |
| sg13g2_IOPadOut30mA.10c2p | 0.02 | 2 | 150 (extrapolated) | iovss | -17.16 | -22.9 | 22.9 | 284.4 | -0.000831 |
| sg13g2_IOPadOut30mA.10c2p | 0.02 | 2 | 150 (extrapolated) | pad | 5.525 | 6.6 | 6.637 | 24.33 | 0.00075 |
| sg13g2_IOPadOut30mA.10c2p | 0.02 | 2 | 150 (extrapolated) | vdd | 1.878 | 0.0409 | 0.04092 | 0.03865 | -1.28e-13 |
| sg13g2_IOPadOut30mA.10c2p | 0.02 | 2 | 150 (extrapolated) | vss | 0.9297 | -0.1473 | 0.176 | 0.03706 | 1.51e-11 |
| sg13g2_IOPadOut30mA.10c2p | 0.02 | 2.632 | 150 (extrapolated) | c2p | -1.842 | -0.0484 | 0.0485 | 0.05565 | 9.99e-21 |
| sg13g2_IOPadOut30mA.10c2p | 0.02 | 2.632 | 150 (extrapolated) | iovdd | 12 | 15.88 | 15.88 | 133.4 | 9.26e-05 |
| sg13g2_IOPadOut30mA.10c2p | 0.02 | 2.632 | 150 (extrapolated) | iovss | -17.56 | -24.41 | 24.41 | 315.4 | -0.00122 |
| sg13g2_IOPadOut30mA.10c2p | 0.02 | 2.632 | 150 (extrapolated) | pad | 6.754 | 8.686 | 8.73 | 40.07 | 0.00113 |
| sg13g2_IOPadOut30mA.10c2p | 0.02 | 2.632 | 150 (extrapolated) | vdd | 1.878 | 0.0409 | 0.04093 | 0.03865 | -1.46e-13 |
| sg13g2_IOPadOut30mA.10c2p | 0.02 | 2.632 | 150 (extrapolated) | vss | 0.9297 | -0.1473 | 0.1759 | 0.03706 | 1.72e-11 |
| sg13g2_IOPadOut30mA.10c2p | 0.02759 | 2 | 150 (extrapolated) | c2p | -1.463 | -0.04842 | 0.04857 | 0.04461 | 6.54e-21 |
| sg13g2_IOPadOut30mA.10c2p | 0.02759 | 2 | 150 (extrapolated) | iovdd | 12.53 | 16.46 | 16.46 | 144.4 | 6.06e-05 |
| sg13g2_IOPadOut30mA.10c2p | 0.02759 | 2 | 150 (extrapolated) | iovss | -17.16 | -22.9 | 22.91 | 284.5 | -0.000622 |
| sg13g2_IOPadOut30mA.10c2p | 0.02759 | 2 | 150 (extrapolated) | pad | 5.525 | 6.6 | 6.637 | 24.33 | 0.000561 |
| sg13g2_IOPadOut30mA.10c2p | 0.02759 | 2 | 150 (extrapolated) | vdd | 1.64 | 0.04078 | 0.04081 | 0.03449 | -9.55e-14 |
| sg13g2_IOPadOut30mA.10c2p | 0.02759 | 2 | 150 (extrapolated) | vss | 0.7076 | -0.1472 | 0.1744 | 0.03334 | 1.13e-11 |
| sg13g2_IOPadOut30mA.10c2p | 0.02759 | 2.632 | 150 (extrapolated) | c2p | -1.463 | -0.04842 | 0.04857 | 0.04461 | 7.4e-21 |
| sg13g2_IOPadOut30mA.10c2p | 0.02759 | 2.632 | 150 (extrapolated) | iovdd | 12 | 15.88 | 15.88 | 133.4 | 6.86e-05 |
| sg13g2_IOPadOut30mA.10c2p | 0.02759 | 2.632 | 150 (extrapolated) | iovss | -17.56 | -24.41 | 24.42 | 315.4 | -0.000904 |
| sg13g2_IOPadOut30mA.10c2p | 0.02759 | 2.632 | 150 (extrapolated) | pad | 6.754 | 8.686 | 8.73 | 40.07 | 0.000836 |
| sg13g2_IOPadOut30mA.10c2p | 0.02759 | 2.632 | 150 (extrapolated) | vdd | 1.64 | 0.04078 | 0.04081 | 0.03449 | -1.08e-13 |
| sg13g2_IOPadOut30mA.10c2p | 0.02759 | 2.632 | 150 (extrapolated) | vss | 0.7076 | -0.1471 | 0.1744 | 0.03334 | 1.28e-11 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02 | 1 | 25 | c2p | 1.591 | 0.03964 | 0.03964 | 0.04269 | 9.1e-22 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02 | 1 | 25 | c2p_en | 0.4591 | 0.009086 | 0.01053 | 0.002016 | 2.33e-21 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02 | 1 | 25 | iovdd | 7.827 | 4.183 | 4.184 | 20.42 | 0.000106 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02 | 1 | 25 | iovss | 0.6685 | 0.0648 | 0.4231 | 0.1595 | -4.87e-06 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02 | 1 | 25 | pad | -6.619 | -2.777 | 2.821 | 12.9 | -8.44e-05 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02 | 1 | 25 | vdd | 1.032 | 0.03866 | 0.05692 | 0.03744 | -5.51e-21 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02 | 1 | 25 | vss | -2.242 | -1.558 | 1.558 | 1.515 | -1.62e-05 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02 | 1.26 | 25 | c2p | 1.591 | 0.03964 | 0.03964 | 0.04269 | 1.02e-21 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02 | 1.26 | 25 | c2p_en | 0.4591 | 0.009086 | 0.01053 | 0.002016 | 2.62e-21 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02 | 1.26 | 25 | iovdd | 8.724 | 5.044 | 5.044 | 28.26 | 0.000148 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02 | 1.26 | 25 | iovss | 0.6502 | 0.06254 | 0.4256 | 0.1538 | -5.46e-06 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02 | 1.26 | 25 | pad | -7.62 | -3.635 | 3.689 | 19.5 | -0.000124 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02 | 1.26 | 25 | vdd | 1.032 | 0.03866 | 0.05692 | 0.03744 | -6.18e-21 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02 | 1.26 | 25 | vss | -2.242 | -1.558 | 1.558 | 1.497 | -1.82e-05 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02349 | 1 | 25 | c2p | 1.392 | 0.0397 | 0.0397 | 0.03755 | 8.49e-22 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02349 | 1 | 25 | c2p_en | 0.3914 | 0.009175 | 0.01045 | 0.00192 | 2.18e-21 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02349 | 1 | 25 | iovdd | 7.827 | 4.184 | 4.184 | 20.42 | 9.85e-05 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02349 | 1 | 25 | iovss | 0.6684 | 0.06474 | 0.423 | 0.1594 | -4.55e-06 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02349 | 1 | 25 | pad | -6.618 | -2.777 | 2.821 | 12.9 | -7.88e-05 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02349 | 1 | 25 | vdd | 1.025 | 0.03847 | 0.05677 | 0.03655 | -5.15e-21 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02349 | 1 | 25 | vss | -2.068 | -1.558 | 1.558 | 1.512 | -1.52e-05 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02349 | 1.26 | 25 | c2p | 1.392 | 0.0397 | 0.0397 | 0.03755 | 9.52e-22 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02349 | 1.26 | 25 | c2p_en | 0.3914 | 0.009175 | 0.01045 | 0.00192 | 2.44e-21 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02349 | 1.26 | 25 | iovdd | 8.724 | 5.044 | 5.044 | 28.26 | 0.000138 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02349 | 1.26 | 25 | iovss | 0.6501 | 0.06249 | 0.4255 | 0.1537 | -5.1e-06 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02349 | 1.26 | 25 | pad | -7.62 | -3.635 | 3.689 | 19.5 | -0.000116 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02349 | 1.26 | 25 | vdd | 1.025 | 0.03848 | 0.05677 | 0.03655 | -5.77e-21 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02349 | 1.26 | 25 | vss | -2.068 | -1.558 | 1.558 | 1.494 | -1.7e-05 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02759 | 1 | 25 | c2p | 1.204 | 0.03978 | 0.03978 | 0.0331 | 7.78e-22 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02759 | 1 | 25 | c2p_en | 0.3595 | 0.00929 | 0.01052 | 0.001838 | 2e-21 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02759 | 1 | 25 | iovdd | 7.827 | 4.184 | 4.184 | 20.42 | 9.02e-05 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02759 | 1 | 25 | iovss | 0.6682 | 0.06465 | 0.4229 | 0.1593 | -4.17e-06 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02759 | 1 | 25 | pad | -6.619 | -2.777 | 2.821 | 12.9 | -7.22e-05 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02759 | 1 | 25 | vdd | 1.03 | 0.03829 | 0.05623 | 0.03576 | -4.72e-21 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02759 | 1 | 25 | vss | -1.897 | -1.558 | 1.558 | 1.509 | -1.39e-05 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02759 | 1.26 | 25 | c2p | 1.204 | 0.03978 | 0.03978 | 0.0331 | 8.72e-22 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02759 | 1.26 | 25 | c2p_en | 0.3595 | 0.00929 | 0.01052 | 0.001838 | 2.24e-21 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02759 | 1.26 | 25 | iovdd | 8.725 | 5.044 | 5.044 | 28.26 | 0.000126 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02759 | 1.26 | 25 | iovss | 0.6499 | 0.06241 | 0.4254 | 0.1536 | -4.67e-06 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02759 | 1.26 | 25 | pad | -7.62 | -3.635 | 3.689 | 19.5 | -0.000106 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02759 | 1.26 | 25 | vdd | 1.03 | 0.03829 | 0.05623 | 0.03576 | -5.29e-21 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02759 | 1.26 | 25 | vss | -1.897 | -1.558 | 1.558 | 1.492 | -1.56e-05 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02 | 1 | 85 | c2p | 1.541 | 0.03973 | 0.03973 | 0.04242 | 2.12e-21 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02 | 1 | 85 | c2p_en | 0.4262 | 0.009076 | 0.01037 | 0.001844 | 5.35e-21 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02 | 1 | 85 | iovdd | 6.846 | 4.211 | 4.211 | 17.98 | 0.000111 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02 | 1 | 85 | iovss | 0.5624 | 0.05058 | 0.4099 | 0.133 | -5.18e-06 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02 | 1 | 85 | pad | -5.772 | -2.777 | 2.821 | 11.25 | -8.9e-05 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02 | 1 | 85 | vdd | 0.9921 | 0.03918 | 0.05746 | 0.03626 | -1.74e-19 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02 | 1 | 85 | vss | -2.144 | -1.572 | 1.572 | 1.352 | -1.71e-05 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02 | 1.26 | 85 | c2p | 1.541 | 0.03973 | 0.03973 | 0.04242 | 2.33e-21 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02 | 1.26 | 85 | c2p_en | 0.4262 | 0.009076 | 0.01037 | 0.001844 | 5.89e-21 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02 | 1.26 | 85 | iovdd | 7.623 | 5.07 | 5.071 | 24.82 | 0.000153 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02 | 1.26 | 85 | iovss | 0.5471 | 0.04913 | 0.4138 | 0.1282 | -5.71e-06 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02 | 1.26 | 85 | pad | -6.644 | -3.635 | 3.689 | 17.01 | -0.000128 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02 | 1.26 | 85 | vdd | 0.9921 | 0.03918 | 0.05746 | 0.03626 | -1.92e-19 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02 | 1.26 | 85 | vss | -2.144 | -1.572 | 1.572 | 1.336 | -1.88e-05 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02349 | 1 | 85 | c2p | 1.347 | 0.03979 | 0.03979 | 0.0373 | 1.94e-21 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02349 | 1 | 85 | c2p_en | 0.3632 | 0.009166 | 0.01036 | 0.001754 | 4.89e-21 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02349 | 1 | 85 | iovdd | 6.846 | 4.211 | 4.211 | 17.98 | 0.000102 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02349 | 1 | 85 | iovss | 0.5622 | 0.05051 | 0.4098 | 0.133 | -4.74e-06 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02349 | 1 | 85 | pad | -5.772 | -2.777 | 2.821 | 11.25 | -8.14e-05 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02349 | 1 | 85 | vdd | 0.9933 | 0.039 | 0.05727 | 0.03537 | -1.59e-19 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02349 | 1 | 85 | vss | -1.975 | -1.572 | 1.572 | 1.349 | -1.56e-05 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02349 | 1.26 | 85 | c2p | 1.347 | 0.03979 | 0.03979 | 0.0373 | 2.13e-21 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02349 | 1.26 | 85 | c2p_en | 0.3632 | 0.009166 | 0.01036 | 0.001754 | 5.39e-21 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02349 | 1.26 | 85 | iovdd | 7.623 | 5.07 | 5.071 | 24.82 | 0.00014 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02349 | 1.26 | 85 | iovss | 0.547 | 0.04907 | 0.4137 | 0.1282 | -5.22e-06 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02349 | 1.26 | 85 | pad | -6.644 | -3.635 | 3.689 | 17.01 | -0.000117 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02349 | 1.26 | 85 | vdd | 0.9933 | 0.039 | 0.05727 | 0.03537 | -1.75e-19 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02349 | 1.26 | 85 | vss | -1.975 | -1.572 | 1.572 | 1.334 | -1.72e-05 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02759 | 1 | 85 | c2p | 1.166 | 0.03986 | 0.03986 | 0.03285 | 1.77e-21 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02759 | 1 | 85 | c2p_en | 0.3259 | 0.009273 | 0.01042 | 0.001673 | 4.47e-21 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02759 | 1 | 85 | iovdd | 6.847 | 4.211 | 4.211 | 17.98 | 9.31e-05 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02759 | 1 | 85 | iovss | 0.5622 | 0.05041 | 0.4096 | 0.1329 | -4.34e-06 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02759 | 1 | 85 | pad | -5.773 | -2.777 | 2.821 | 11.25 | -7.45e-05 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02759 | 1 | 85 | vdd | 0.9848 | 0.03881 | 0.05667 | 0.03456 | -1.46e-19 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02759 | 1 | 85 | vss | -1.814 | -1.572 | 1.572 | 1.347 | -1.43e-05 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02759 | 1.26 | 85 | c2p | 1.166 | 0.03986 | 0.03986 | 0.03285 | 1.95e-21 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02759 | 1.26 | 85 | c2p_en | 0.3259 | 0.009273 | 0.01042 | 0.001673 | 4.93e-21 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02759 | 1.26 | 85 | iovdd | 7.623 | 5.07 | 5.071 | 24.82 | 0.000128 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02759 | 1.26 | 85 | iovss | 0.5469 | 0.04899 | 0.4136 | 0.1281 | -4.78e-06 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02759 | 1.26 | 85 | pad | -6.643 | -3.635 | 3.689 | 17.01 | -0.000107 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02759 | 1.26 | 85 | vdd | 0.9848 | 0.03882 | 0.05667 | 0.03456 | -1.6e-19 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02759 | 1.26 | 85 | vss | -1.814 | -1.572 | 1.572 | 1.331 | -1.57e-05 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02 | 1 | 125 | c2p | 1.51 | 0.03982 | 0.03982 | 0.04229 | 3.43e-21 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02 | 1 | 125 | c2p_en | 0.4059 | 0.009076 | 0.01027 | 0.001731 | 8.86e-21 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02 | 1 | 125 | iovdd | 6.276 | 4.231 | 4.232 | 16.55 | 0.000114 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02 | 1 | 125 | iovss | 0.4974 | 0.04064 | 0.3975 | 0.1165 | -5.31e-06 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02 | 1 | 125 | pad | -5.28 | -2.777 | 2.82 | 10.29 | -9.12e-05 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02 | 1 | 125 | vdd | 0.9683 | 0.03968 | 0.05805 | 0.03573 | -1.06e-18 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02 | 1 | 125 | vss | -2.08 | -1.583 | 1.583 | 1.256 | -1.74e-05 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02 | 1.26 | 125 | c2p | 1.51 | 0.03983 | 0.03983 | 0.04229 | 3.79e-21 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02 | 1.26 | 125 | c2p_en | 0.4059 | 0.009076 | 0.01027 | 0.001731 | 9.77e-21 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02 | 1.26 | 125 | iovdd | 6.985 | 5.09 | 5.09 | 22.82 | 0.000157 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02 | 1.26 | 125 | iovss | 0.4845 | 0.04006 | 0.4028 | 0.1123 | -5.85e-06 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02 | 1.26 | 125 | pad | -6.079 | -3.635 | 3.688 | 15.57 | -0.000132 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02 | 1.26 | 125 | vdd | 0.9683 | 0.03969 | 0.05805 | 0.03573 | -1.17e-18 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02 | 1.26 | 125 | vss | -2.08 | -1.583 | 1.583 | 1.242 | -1.92e-05 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02349 | 1 | 125 | c2p | 1.32 | 0.03989 | 0.03989 | 0.03717 | 3.18e-21 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02349 | 1 | 125 | c2p_en | 0.3462 | 0.009166 | 0.01031 | 0.001644 | 8.2e-21 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02349 | 1 | 125 | iovdd | 6.276 | 4.231 | 4.232 | 16.55 | 0.000105 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02349 | 1 | 125 | iovss | 0.4973 | 0.04056 | 0.3973 | 0.1164 | -4.91e-06 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02349 | 1 | 125 | pad | -5.281 | -2.777 | 2.82 | 10.29 | -8.43e-05 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02349 | 1 | 125 | vdd | 0.9727 | 0.03951 | 0.0578 | 0.03483 | -9.81e-19 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02349 | 1 | 125 | vss | -1.916 | -1.583 | 1.583 | 1.253 | -1.61e-05 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02349 | 1.26 | 125 | c2p | 1.32 | 0.03989 | 0.03989 | 0.03717 | 3.45e-21 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02349 | 1.26 | 125 | c2p_en | 0.3462 | 0.009166 | 0.01031 | 0.001644 | 8.9e-21 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02349 | 1.26 | 125 | iovdd | 6.985 | 5.09 | 5.09 | 22.82 | 0.000143 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02349 | 1.26 | 125 | iovss | 0.4844 | 0.04 | 0.4027 | 0.1122 | -5.33e-06 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02349 | 1.26 | 125 | pad | -6.079 | -3.635 | 3.688 | 15.57 | -0.00012 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02349 | 1.26 | 125 | vdd | 0.9727 | 0.03951 | 0.0578 | 0.03483 | -1.07e-18 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02349 | 1.26 | 125 | vss | -1.916 | -1.583 | 1.583 | 1.239 | -1.75e-05 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02759 | 1 | 125 | c2p | 1.143 | 0.03995 | 0.03995 | 0.03271 | 2.89e-21 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02759 | 1 | 125 | c2p_en | 0.3038 | 0.009265 | 0.01036 | 0.001566 | 7.46e-21 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02759 | 1 | 125 | iovdd | 6.276 | 4.231 | 4.232 | 16.55 | 9.59e-05 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02759 | 1 | 125 | iovss | 0.4972 | 0.04046 | 0.3972 | 0.1163 | -4.47e-06 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02759 | 1 | 125 | pad | -5.281 | -2.777 | 2.82 | 10.29 | -7.68e-05 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02759 | 1 | 125 | vdd | 0.969 | 0.03933 | 0.05717 | 0.03401 | -8.93e-19 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02759 | 1 | 125 | vss | -1.762 | -1.583 | 1.583 | 1.251 | -1.47e-05 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02759 | 1.26 | 125 | c2p | 1.143 | 0.03995 | 0.03995 | 0.03271 | 3.19e-21 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02759 | 1.26 | 125 | c2p_en | 0.3038 | 0.009265 | 0.01036 | 0.001566 | 8.23e-21 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02759 | 1.26 | 125 | iovdd | 6.985 | 5.09 | 5.09 | 22.82 | 0.000132 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02759 | 1.26 | 125 | iovss | 0.4843 | 0.03991 | 0.4026 | 0.1122 | -4.93e-06 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02759 | 1.26 | 125 | pad | -6.079 | -3.635 | 3.688 | 15.57 | -0.000111 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02759 | 1.26 | 125 | vdd | 0.969 | 0.03933 | 0.05717 | 0.03401 | -9.84e-19 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02759 | 1.26 | 125 | vss | -1.762 | -1.583 | 1.583 | 1.237 | -1.62e-05 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02 | 1 | 150 (extrapolated) | c2p | 1.498 | 0.0399 | 0.0399 | 0.04223 | 4.69e-21 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02 | 1 | 150 (extrapolated) | c2p_en | 0.3936 | 0.009082 | 0.01024 | 0.001665 | 1.22e-20 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02 | 1 | 150 (extrapolated) | iovdd | 5.952 | 4.245 | 4.245 | 15.74 | 0.000117 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02 | 1 | 150 (extrapolated) | iovss | 0.459 | 0.03413 | 0.3877 | 0.1065 | -5.44e-06 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02 | 1 | 150 (extrapolated) | pad | -5.002 | -2.777 | 2.818 | 9.747 | -9.38e-05 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02 | 1 | 150 (extrapolated) | vdd | 0.9553 | 0.04008 | 0.05852 | 0.03554 | -3e-18 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02 | 1 | 150 (extrapolated) | vss | -2.042 | -1.591 | 1.591 | 1.201 | -1.79e-05 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02 | 1.26 | 150 (extrapolated) | c2p | 1.498 | 0.0399 | 0.0399 | 0.04223 | 5.09e-21 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02 | 1.26 | 150 (extrapolated) | c2p_en | 0.3936 | 0.009082 | 0.01024 | 0.001665 | 1.32e-20 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02 | 1.26 | 150 (extrapolated) | iovdd | 6.624 | 5.103 | 5.103 | 21.68 | 0.000159 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02 | 1.26 | 150 (extrapolated) | iovss | 0.4475 | 0.03427 | 0.3941 | 0.1027 | -5.92e-06 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02 | 1.26 | 150 (extrapolated) | pad | -5.76 | -3.635 | 3.686 | 14.74 | -0.000133 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02 | 1.26 | 150 (extrapolated) | vdd | 0.9553 | 0.04008 | 0.05852 | 0.03554 | -3.26e-18 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02 | 1.26 | 150 (extrapolated) | vss | -2.042 | -1.591 | 1.591 | 1.188 | -1.95e-05 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02349 | 1 | 150 (extrapolated) | c2p | 1.304 | 0.03996 | 0.03996 | 0.03711 | 4.3e-21 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02349 | 1 | 150 (extrapolated) | c2p_en | 0.3363 | 0.009167 | 0.01027 | 0.001578 | 1.12e-20 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02349 | 1 | 150 (extrapolated) | iovdd | 5.952 | 4.245 | 4.246 | 15.74 | 0.000107 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02349 | 1 | 150 (extrapolated) | iovss | 0.4589 | 0.03405 | 0.3876 | 0.1064 | -4.99e-06 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02349 | 1 | 150 (extrapolated) | pad | -5.003 | -2.777 | 2.818 | 9.747 | -8.6e-05 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02349 | 1 | 150 (extrapolated) | vdd | 0.9615 | 0.0399 | 0.05821 | 0.03462 | -2.75e-18 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02349 | 1 | 150 (extrapolated) | vss | -1.881 | -1.591 | 1.591 | 1.199 | -1.64e-05 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02349 | 1.26 | 150 (extrapolated) | c2p | 1.304 | 0.03996 | 0.03996 | 0.03711 | 4.67e-21 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02349 | 1.26 | 150 (extrapolated) | c2p_en | 0.3363 | 0.009167 | 0.01027 | 0.001578 | 1.21e-20 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02349 | 1.26 | 150 (extrapolated) | iovdd | 6.624 | 5.103 | 5.103 | 21.68 | 0.000146 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02349 | 1.26 | 150 (extrapolated) | iovss | 0.4475 | 0.0342 | 0.394 | 0.1026 | -5.42e-06 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02349 | 1.26 | 150 (extrapolated) | pad | -5.76 | -3.635 | 3.686 | 14.74 | -0.000122 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02349 | 1.26 | 150 (extrapolated) | vdd | 0.9615 | 0.0399 | 0.05821 | 0.03462 | -2.99e-18 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02349 | 1.26 | 150 (extrapolated) | vss | -1.881 | -1.591 | 1.591 | 1.185 | -1.79e-05 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02759 | 1 | 150 (extrapolated) | c2p | 1.131 | 0.04001 | 0.04001 | 0.03265 | 3.94e-21 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02759 | 1 | 150 (extrapolated) | c2p_en | 0.2902 | 0.009262 | 0.01033 | 0.001502 | 1.02e-20 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02759 | 1 | 150 (extrapolated) | iovdd | 5.952 | 4.245 | 4.246 | 15.74 | 9.85e-05 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02759 | 1 | 150 (extrapolated) | iovss | 0.4588 | 0.03395 | 0.3874 | 0.1064 | -4.57e-06 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02759 | 1 | 150 (extrapolated) | pad | -5.003 | -2.777 | 2.818 | 9.747 | -7.89e-05 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02759 | 1 | 150 (extrapolated) | vdd | 0.9603 | 0.03973 | 0.05757 | 0.0338 | -2.52e-18 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02759 | 1 | 150 (extrapolated) | vss | -1.731 | -1.591 | 1.591 | 1.197 | -1.51e-05 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02759 | 1.26 | 150 (extrapolated) | c2p | 1.131 | 0.04002 | 0.04002 | 0.03265 | 4.28e-21 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02759 | 1.26 | 150 (extrapolated) | c2p_en | 0.2902 | 0.009262 | 0.01033 | 0.001502 | 1.11e-20 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02759 | 1.26 | 150 (extrapolated) | iovdd | 6.624 | 5.103 | 5.104 | 21.68 | 0.000134 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02759 | 1.26 | 150 (extrapolated) | iovss | 0.4474 | 0.03412 | 0.3939 | 0.1026 | -4.97e-06 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02759 | 1.26 | 150 (extrapolated) | pad | -5.76 | -3.635 | 3.686 | 14.74 | -0.000112 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02759 | 1.26 | 150 (extrapolated) | vdd | 0.9603 | 0.03973 | 0.05757 | 0.0338 | -2.74e-18 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02759 | 1.26 | 150 (extrapolated) | vss | -1.731 | -1.591 | 1.591 | 1.183 | -1.64e-05 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02 | 1 | 25 | c2p | -1.388 | -0.03985 | 0.03985 | 0.03785 | -3.16e-21 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02 | 1 | 25 | c2p_en | -0.2941 | -0.008886 | 0.01014 | 0.001516 | -7.14e-22 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02 | 1 | 25 | iovdd | 7.786 | 4.335 | 4.336 | 22.76 | 4.19e-05 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02 | 1 | 25 | iovss | -12.48 | -6.946 | 6.947 | 63.71 | -0.000309 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02 | 1 | 25 | pad | 5.804 | 2.778 | 2.812 | 10.93 | 0.000267 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02 | 1 | 25 | vdd | 1.636 | 0.09319 | 0.09319 | 0.06302 | -3.08e-14 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02 | 1 | 25 | vss | 0.7198 | -0.2115 | 0.2345 | 0.07252 | 1.26e-12 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02 | 1.26 | 25 | c2p | -1.388 | -0.03985 | 0.03985 | 0.03785 | -3.87e-21 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02 | 1.26 | 25 | c2p_en | -0.2941 | -0.008886 | 0.01014 | 0.001516 | -8.76e-22 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02 | 1.26 | 25 | iovdd | 7.368 | 4.164 | 4.165 | 20.54 | 5.14e-05 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02 | 1.26 | 25 | iovss | -12.84 | -7.633 | 7.635 | 73.34 | -0.00048 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02 | 1.26 | 25 | pad | 6.878 | 3.636 | 3.677 | 17.34 | 0.000429 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02 | 1.26 | 25 | vdd | 1.636 | 0.09319 | 0.09319 | 0.06302 | -3.77e-14 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02 | 1.26 | 25 | vss | 0.7198 | -0.2115 | 0.2345 | 0.07251 | 1.55e-12 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02349 | 1 | 25 | c2p | -1.214 | -0.03984 | 0.03984 | 0.03298 | -2.99e-21 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02349 | 1 | 25 | c2p_en | -0.2789 | -0.008906 | 0.01004 | 0.001465 | -6.76e-22 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02349 | 1 | 25 | iovdd | 7.787 | 4.336 | 4.337 | 22.77 | 3.97e-05 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02349 | 1 | 25 | iovss | -12.48 | -6.947 | 6.948 | 63.72 | -0.000292 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02349 | 1 | 25 | pad | 5.803 | 2.778 | 2.812 | 10.93 | 0.000253 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02349 | 1 | 25 | vdd | 1.543 | 0.093 | 0.093 | 0.06129 | -2.91e-14 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02349 | 1 | 25 | vss | -0.6792 | -0.2113 | 0.234 | 0.0712 | 1.19e-12 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02349 | 1.26 | 25 | c2p | -1.214 | -0.03984 | 0.03984 | 0.03298 | -3.66e-21 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02349 | 1.26 | 25 | c2p_en | -0.2789 | -0.008907 | 0.01004 | 0.001465 | -8.29e-22 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02349 | 1.26 | 25 | iovdd | 7.37 | 4.165 | 4.166 | 20.55 | 4.87e-05 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02349 | 1.26 | 25 | iovss | -12.84 | -7.634 | 7.635 | 73.35 | -0.000454 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02349 | 1.26 | 25 | pad | 6.877 | 3.636 | 3.677 | 17.34 | 0.000406 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02349 | 1.26 | 25 | vdd | 1.543 | 0.093 | 0.093 | 0.06129 | -3.57e-14 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02349 | 1.26 | 25 | vss | -0.6793 | -0.2113 | 0.234 | 0.07119 | 1.46e-12 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02759 | 1 | 25 | c2p | -1.06 | -0.03984 | 0.03984 | 0.02881 | -2.97e-21 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02759 | 1 | 25 | c2p_en | -0.2656 | -0.008931 | 0.009942 | 0.001417 | -6.71e-22 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02759 | 1 | 25 | iovdd | 7.789 | 4.337 | 4.338 | 22.78 | 3.94e-05 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02759 | 1 | 25 | iovss | -12.48 | -6.948 | 6.949 | 63.74 | -0.000291 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02759 | 1 | 25 | pad | 5.801 | 2.778 | 2.812 | 10.92 | 0.000251 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02759 | 1 | 25 | vdd | 1.449 | 0.09284 | 0.09284 | 0.05974 | -2.89e-14 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02759 | 1 | 25 | vss | -0.6797 | -0.2111 | 0.2334 | 0.07004 | 1.19e-12 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02759 | 1.26 | 25 | c2p | -1.06 | -0.03984 | 0.03984 | 0.02881 | -3.64e-21 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02759 | 1.26 | 25 | c2p_en | -0.2656 | -0.008931 | 0.009943 | 0.001417 | -8.23e-22 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02759 | 1.26 | 25 | iovdd | 7.371 | 4.166 | 4.167 | 20.56 | 4.83e-05 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02759 | 1.26 | 25 | iovss | -12.84 | -7.635 | 7.637 | 73.36 | -0.000451 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02759 | 1.26 | 25 | pad | 6.877 | 3.636 | 3.677 | 17.34 | 0.000403 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02759 | 1.26 | 25 | vdd | 1.449 | 0.09284 | 0.09284 | 0.05974 | -3.55e-14 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02759 | 1.26 | 25 | vss | -0.6797 | -0.2111 | 0.2334 | 0.07003 | 1.45e-12 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02 | 1 | 85 | c2p | -1.36 | -0.03994 | 0.03994 | 0.03783 | -1.05e-20 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02 | 1 | 85 | c2p_en | -0.2825 | -0.009 | 0.0102 | 0.001449 | -5.28e-21 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02 | 1 | 85 | iovdd | 6.815 | 4.352 | 4.353 | 19.94 | 5.02e-05 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02 | 1 | 85 | iovss | -10.76 | -6.963 | 6.965 | 54.98 | -0.00037 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02 | 1 | 85 | pad | 4.876 | 2.778 | 2.809 | 9.221 | 0.000319 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02 | 1 | 85 | vdd | 1.594 | 0.09429 | 0.09429 | 0.06265 | -5.11e-14 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02 | 1 | 85 | vss | 0.7066 | -0.2121 | 0.235 | 0.06685 | 2.08e-12 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02 | 1.26 | 85 | c2p | -1.36 | -0.03994 | 0.03994 | 0.03783 | -1.34e-20 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02 | 1.26 | 85 | c2p_en | -0.2825 | -0.009 | 0.0102 | 0.001449 | -6.73e-21 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02 | 1.26 | 85 | iovdd | 6.449 | 4.182 | 4.183 | 18.01 | 6.4e-05 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02 | 1.26 | 85 | iovss | -11.06 | -7.651 | 7.653 | 63.13 | -0.000597 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02 | 1.26 | 85 | pad | 5.793 | 3.636 | 3.673 | 14.66 | 0.000533 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02 | 1.26 | 85 | vdd | 1.594 | 0.09429 | 0.09429 | 0.06265 | -6.51e-14 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02 | 1.26 | 85 | vss | 0.7065 | -0.212 | 0.235 | 0.06685 | 2.65e-12 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02349 | 1 | 85 | c2p | -1.191 | -0.03992 | 0.03992 | 0.03296 | -9.79e-21 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02349 | 1 | 85 | c2p_en | -0.2681 | -0.00902 | 0.01004 | 0.0014 | -4.91e-21 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02349 | 1 | 85 | iovdd | 6.816 | 4.353 | 4.354 | 19.95 | 4.67e-05 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02349 | 1 | 85 | iovss | -10.76 | -6.964 | 6.966 | 54.99 | -0.000343 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02349 | 1 | 85 | pad | 4.875 | 2.778 | 2.809 | 9.22 | 0.000297 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02349 | 1 | 85 | vdd | 1.5 | 0.0941 | 0.0941 | 0.06095 | -4.75e-14 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02349 | 1 | 85 | vss | -0.6606 | -0.2119 | 0.2344 | 0.06553 | 1.94e-12 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02349 | 1.26 | 85 | c2p | -1.191 | -0.03992 | 0.03992 | 0.03296 | -1.25e-20 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02349 | 1.26 | 85 | c2p_en | -0.2681 | -0.00902 | 0.01004 | 0.0014 | -6.26e-21 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02349 | 1.26 | 85 | iovdd | 6.449 | 4.183 | 4.184 | 18.02 | 5.95e-05 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02349 | 1.26 | 85 | iovss | -11.06 | -7.652 | 7.654 | 63.14 | -0.000554 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02349 | 1.26 | 85 | pad | 5.793 | 3.636 | 3.673 | 14.65 | 0.000495 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02349 | 1.26 | 85 | vdd | 1.5 | 0.0941 | 0.0941 | 0.06095 | -6.05e-14 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02349 | 1.26 | 85 | vss | -0.6606 | -0.2118 | 0.2344 | 0.06552 | 2.47e-12 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02759 | 1 | 85 | c2p | -1.04 | -0.03992 | 0.03992 | 0.02877 | -9.95e-21 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02759 | 1 | 85 | c2p_en | -0.2555 | -0.009043 | 0.009979 | 0.001353 | -4.99e-21 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02759 | 1 | 85 | iovdd | 6.817 | 4.354 | 4.355 | 19.96 | 4.75e-05 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02759 | 1 | 85 | iovss | -10.76 | -6.966 | 6.967 | 55 | -0.000349 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02759 | 1 | 85 | pad | 4.875 | 2.778 | 2.809 | 9.218 | 0.000302 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02759 | 1 | 85 | vdd | 1.407 | 0.09393 | 0.09393 | 0.05942 | -4.83e-14 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02759 | 1 | 85 | vss | -0.6643 | -0.2117 | 0.2338 | 0.06437 | 1.97e-12 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02759 | 1.26 | 85 | c2p | -1.04 | -0.03992 | 0.03992 | 0.02877 | -1.27e-20 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02759 | 1.26 | 85 | c2p_en | -0.2555 | -0.009043 | 0.009979 | 0.001353 | -6.36e-21 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02759 | 1.26 | 85 | iovdd | 6.451 | 4.184 | 4.185 | 18.03 | 6.04e-05 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02759 | 1.26 | 85 | iovss | -11.06 | -7.654 | 7.655 | 63.16 | -0.000563 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02759 | 1.26 | 85 | pad | 5.792 | 3.636 | 3.673 | 14.65 | 0.000503 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02759 | 1.26 | 85 | vdd | 1.407 | 0.09393 | 0.09393 | 0.05942 | -6.15e-14 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02759 | 1.26 | 85 | vss | -0.6643 | -0.2117 | 0.2337 | 0.06436 | 2.51e-12 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02 | 1 | 125 | c2p | -1.343 | -0.04003 | 0.04003 | 0.03797 | -1.27e-20 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02 | 1 | 125 | c2p_en | -0.2762 | -0.009083 | 0.01024 | 0.001417 | -3.25e-21 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02 | 1 | 125 | iovdd | 6.281 | 4.387 | 4.387 | 18.51 | 5.68e-05 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02 | 1 | 125 | iovss | -9.8 | -6.999 | 7.001 | 50.3 | -0.000419 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02 | 1 | 125 | pad | 4.359 | 2.778 | 2.807 | 8.268 | 0.000362 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02 | 1 | 125 | vdd | 1.576 | 0.09533 | 0.09533 | 0.06318 | -7e-14 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02 | 1 | 125 | vss | 0.6991 | -0.2114 | 0.2342 | 0.06408 | 4.02e-12 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02 | 1.26 | 125 | c2p | -1.343 | -0.04003 | 0.04003 | 0.03797 | -1.67e-20 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02 | 1.26 | 125 | c2p_en | -0.2762 | -0.009083 | 0.01024 | 0.001417 | -4.25e-21 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02 | 1.26 | 125 | iovdd | 5.944 | 4.217 | 4.217 | 16.72 | 7.44e-05 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02 | 1.26 | 125 | iovss | -10.07 | -7.687 | 7.689 | 57.65 | -0.000695 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02 | 1.26 | 125 | pad | 5.188 | 3.636 | 3.671 | 13.15 | 0.00062 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02 | 1.26 | 125 | vdd | 1.576 | 0.09534 | 0.09534 | 0.06318 | -9.17e-14 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02 | 1.26 | 125 | vss | 0.6991 | -0.2114 | 0.2342 | 0.06408 | 5.26e-12 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02349 | 1 | 125 | c2p | -1.178 | -0.04002 | 0.04002 | 0.03308 | -1.19e-20 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02349 | 1 | 125 | c2p_en | -0.2625 | -0.009102 | 0.01009 | 0.001368 | -3.03e-21 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02349 | 1 | 125 | iovdd | 6.282 | 4.388 | 4.389 | 18.52 | 5.31e-05 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02349 | 1 | 125 | iovss | -9.801 | -7.001 | 7.002 | 50.32 | -0.000391 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02349 | 1 | 125 | pad | 4.359 | 2.778 | 2.807 | 8.266 | 0.000338 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02349 | 1 | 125 | vdd | 1.48 | 0.09514 | 0.09514 | 0.06149 | -6.54e-14 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02349 | 1 | 125 | vss | -0.6555 | -0.2112 | 0.2336 | 0.06275 | 3.75e-12 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02349 | 1.26 | 125 | c2p | -1.178 | -0.04002 | 0.04002 | 0.03308 | -1.55e-20 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02349 | 1.26 | 125 | c2p_en | -0.2625 | -0.009102 | 0.01009 | 0.001368 | -3.97e-21 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02349 | 1.26 | 125 | iovdd | 5.945 | 4.218 | 4.219 | 16.73 | 6.94e-05 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02349 | 1.26 | 125 | iovss | -10.07 | -7.689 | 7.69 | 57.66 | -0.000648 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02349 | 1.26 | 125 | pad | 5.187 | 3.636 | 3.671 | 13.15 | 0.000579 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02349 | 1.26 | 125 | vdd | 1.48 | 0.09514 | 0.09514 | 0.06149 | -8.56e-14 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02349 | 1.26 | 125 | vss | -0.6555 | -0.2112 | 0.2336 | 0.06275 | 4.91e-12 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02759 | 1 | 125 | c2p | -1.028 | -0.04001 | 0.04001 | 0.02887 | -1.2e-20 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02759 | 1 | 125 | c2p_en | -0.2502 | -0.009124 | 0.01001 | 0.001322 | -3.08e-21 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02759 | 1 | 125 | iovdd | 6.283 | 4.389 | 4.39 | 18.53 | 5.39e-05 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02759 | 1 | 125 | iovss | -9.801 | -7.002 | 7.004 | 50.33 | -0.000397 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02759 | 1 | 125 | pad | 4.358 | 2.778 | 2.807 | 8.265 | 0.000343 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02759 | 1 | 125 | vdd | 1.387 | 0.09497 | 0.09497 | 0.05997 | -6.64e-14 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02759 | 1 | 125 | vss | -0.66 | -0.211 | 0.2329 | 0.06159 | 3.81e-12 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02759 | 1.26 | 125 | c2p | -1.028 | -0.04001 | 0.04001 | 0.02887 | -1.54e-20 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02759 | 1.26 | 125 | c2p_en | -0.2502 | -0.009125 | 0.01001 | 0.001322 | -3.94e-21 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02759 | 1.26 | 125 | iovdd | 5.946 | 4.219 | 4.22 | 16.74 | 6.9e-05 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02759 | 1.26 | 125 | iovss | -10.07 | -7.69 | 7.692 | 57.68 | -0.000644 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02759 | 1.26 | 125 | pad | 5.186 | 3.636 | 3.671 | 13.15 | 0.000575 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02759 | 1.26 | 125 | vdd | 1.387 | 0.09497 | 0.09497 | 0.05997 | -8.5e-14 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02759 | 1.26 | 125 | vss | -0.66 | -0.211 | 0.2329 | 0.06158 | 4.88e-12 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02 | 1 | 150 (extrapolated) | c2p | -1.334 | -0.0401 | 0.0401 | 0.03811 | -1.53e-20 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02 | 1 | 150 (extrapolated) | c2p_en | -0.2727 | -0.009135 | 0.01027 | 0.0014 | -2.28e-21 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02 | 1 | 150 (extrapolated) | iovdd | 5.985 | 4.416 | 4.417 | 17.74 | 6.12e-05 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02 | 1 | 150 (extrapolated) | iovss | -9.268 | -7.03 | 7.032 | 47.76 | -0.000452 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02 | 1 | 150 (extrapolated) | pad | 4.072 | 2.778 | 2.805 | 7.738 | 0.000391 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02 | 1 | 150 (extrapolated) | vdd | 1.567 | 0.09612 | 0.09612 | 0.06381 | -8.43e-14 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02 | 1 | 150 (extrapolated) | vss | 0.694 | -0.2108 | 0.2335 | 0.06276 | 7.92e-12 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02 | 1.26 | 150 (extrapolated) | c2p | -1.334 | -0.0401 | 0.0401 | 0.03811 | -2.04e-20 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02 | 1.26 | 150 (extrapolated) | c2p_en | -0.2727 | -0.009135 | 0.01027 | 0.0014 | -3.04e-21 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02 | 1.26 | 150 (extrapolated) | iovdd | 5.664 | 4.246 | 4.247 | 16.04 | 8.15e-05 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02 | 1.26 | 150 (extrapolated) | iovss | -9.516 | -7.718 | 7.72 | 54.66 | -0.000763 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02 | 1.26 | 150 (extrapolated) | pad | 4.851 | 3.636 | 3.669 | 12.32 | 0.000681 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02 | 1.26 | 150 (extrapolated) | vdd | 1.567 | 0.09612 | 0.09612 | 0.06381 | -1.12e-13 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02 | 1.26 | 150 (extrapolated) | vss | 0.694 | -0.2108 | 0.2335 | 0.06275 | 1.05e-11 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02349 | 1 | 150 (extrapolated) | c2p | -1.17 | -0.04009 | 0.04009 | 0.0332 | -1.46e-20 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02349 | 1 | 150 (extrapolated) | c2p_en | -0.2593 | -0.009153 | 0.01011 | 0.001351 | -2.18e-21 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02349 | 1 | 150 (extrapolated) | iovdd | 5.986 | 4.418 | 4.418 | 17.75 | 5.84e-05 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02349 | 1 | 150 (extrapolated) | iovss | -9.268 | -7.032 | 7.033 | 47.77 | -0.000431 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02349 | 1 | 150 (extrapolated) | pad | 4.072 | 2.778 | 2.805 | 7.736 | 0.000373 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02349 | 1 | 150 (extrapolated) | vdd | 1.47 | 0.09592 | 0.09592 | 0.06213 | -8.05e-14 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02349 | 1 | 150 (extrapolated) | vss | -0.6552 | -0.2106 | 0.2329 | 0.06142 | 7.56e-12 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02349 | 1.26 | 150 (extrapolated) | c2p | -1.17 | -0.04009 | 0.04009 | 0.0332 | -1.91e-20 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02349 | 1.26 | 150 (extrapolated) | c2p_en | -0.2593 | -0.009154 | 0.01011 | 0.001351 | -2.84e-21 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02349 | 1.26 | 150 (extrapolated) | iovdd | 5.665 | 4.247 | 4.248 | 16.05 | 7.62e-05 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02349 | 1.26 | 150 (extrapolated) | iovss | -9.517 | -7.719 | 7.721 | 54.67 | -0.000713 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02349 | 1.26 | 150 (extrapolated) | pad | 4.851 | 3.636 | 3.669 | 12.31 | 0.000637 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02349 | 1.26 | 150 (extrapolated) | vdd | 1.47 | 0.09593 | 0.09593 | 0.06213 | -1.05e-13 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02349 | 1.26 | 150 (extrapolated) | vss | -0.6552 | -0.2106 | 0.2329 | 0.06142 | 9.86e-12 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02759 | 1 | 150 (extrapolated) | c2p | -1.02 | -0.04008 | 0.04008 | 0.02897 | -1.45e-20 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02759 | 1 | 150 (extrapolated) | c2p_en | -0.2473 | -0.009175 | 0.01002 | 0.001305 | -2.17e-21 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02759 | 1 | 150 (extrapolated) | iovdd | 5.987 | 4.419 | 4.42 | 17.76 | 5.81e-05 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02759 | 1 | 150 (extrapolated) | iovss | -9.269 | -7.033 | 7.035 | 47.79 | -0.000429 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02759 | 1 | 150 (extrapolated) | pad | 4.071 | 2.778 | 2.805 | 7.735 | 0.000371 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02759 | 1 | 150 (extrapolated) | vdd | 1.376 | 0.09575 | 0.09575 | 0.0606 | -8e-14 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02759 | 1 | 150 (extrapolated) | vss | -0.66 | -0.2104 | 0.2321 | 0.06025 | 7.52e-12 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02759 | 1.26 | 150 (extrapolated) | c2p | -1.02 | -0.04008 | 0.04008 | 0.02897 | -1.93e-20 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02759 | 1.26 | 150 (extrapolated) | c2p_en | -0.2473 | -0.009175 | 0.01002 | 0.001305 | -2.88e-21 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02759 | 1.26 | 150 (extrapolated) | iovdd | 5.667 | 4.249 | 4.25 | 16.06 | 7.73e-05 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02759 | 1.26 | 150 (extrapolated) | iovss | -9.517 | -7.721 | 7.722 | 54.69 | -0.000723 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02759 | 1.26 | 150 (extrapolated) | pad | 4.85 | 3.636 | 3.669 | 12.31 | 0.000646 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02759 | 1.26 | 150 (extrapolated) | vdd | 1.376 | 0.09575 | 0.09575 | 0.0606 | -1.06e-13 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02759 | 1.26 | 150 (extrapolated) | vss | -0.66 | -0.2104 | 0.2321 | 0.06025 | 1e-11 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02 | 1 | 25 | c2p | 0.1634 | 0.003778 | 0.004783 | 0.0003636 | 7.33e-22 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02 | 1 | 25 | c2p_en | 1.516 | 0.04077 | 0.04079 | 0.04065 | 1.88e-21 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02 | 1 | 25 | iovdd | 7.724 | 4.034 | 4.035 | 19.66 | 8.5e-05 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02 | 1 | 25 | iovss | -0.3913 | -0.1934 | 0.1955 | 0.05151 | -3.92e-06 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02 | 1 | 25 | pad | -6.522 | -2.777 | 2.816 | 12.54 | -6.8e-05 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02 | 1 | 25 | vdd | -0.6083 | 0.01753 | 0.03637 | 0.01486 | -4.44e-21 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02 | 1 | 25 | vss | -1.805 | -1.126 | 1.126 | 0.752 | -1.31e-05 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02 | 1.26 | 25 | c2p | 0.1634 | 0.003779 | 0.004784 | 0.0003636 | 8.19e-22 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02 | 1.26 | 25 | c2p_en | 1.516 | 0.04077 | 0.04079 | 0.04065 | 2.1e-21 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02 | 1.26 | 25 | iovdd | 8.633 | 4.892 | 4.893 | 27.41 | 0.000118 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02 | 1.26 | 25 | iovss | -0.3549 | -0.1934 | 0.1951 | 0.04719 | -4.39e-06 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02 | 1.26 | 25 | pad | -7.532 | -3.635 | 3.675 | 19.05 | -9.95e-05 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02 | 1.26 | 25 | vdd | -0.6083 | 0.01753 | 0.03637 | 0.01486 | -4.96e-21 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02 | 1.26 | 25 | vss | -1.805 | -1.126 | 1.126 | 0.7353 | -1.46e-05 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02349 | 1 | 25 | c2p | 0.1613 | 0.003768 | 0.004629 | 0.0003403 | 6.99e-22 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02349 | 1 | 25 | c2p_en | 1.375 | 0.04075 | 0.04077 | 0.03625 | 1.79e-21 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02349 | 1 | 25 | iovdd | 7.723 | 4.034 | 4.035 | 19.66 | 8.11e-05 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02349 | 1 | 25 | iovss | -0.3914 | -0.1934 | 0.1955 | 0.05151 | -3.75e-06 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02349 | 1 | 25 | pad | -6.521 | -2.777 | 2.816 | 12.54 | -6.49e-05 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02349 | 1 | 25 | vdd | 0.5361 | 0.01732 | 0.03588 | 0.01397 | -4.24e-21 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02349 | 1 | 25 | vss | -1.714 | -1.125 | 1.125 | 0.7498 | -1.25e-05 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02349 | 1.26 | 25 | c2p | 0.1613 | 0.003769 | 0.004629 | 0.0003403 | 7.82e-22 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02349 | 1.26 | 25 | c2p_en | 1.375 | 0.04075 | 0.04077 | 0.03625 | 2.01e-21 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02349 | 1.26 | 25 | iovdd | 8.633 | 4.892 | 4.893 | 27.41 | 0.000113 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02349 | 1.26 | 25 | iovss | -0.3549 | -0.1934 | 0.1951 | 0.04719 | -4.19e-06 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02349 | 1.26 | 25 | pad | -7.532 | -3.635 | 3.675 | 19.05 | -9.5e-05 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02349 | 1.26 | 25 | vdd | 0.5361 | 0.01732 | 0.03588 | 0.01397 | -4.74e-21 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02349 | 1.26 | 25 | vss | -1.714 | -1.125 | 1.125 | 0.7331 | -1.4e-05 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02759 | 1 | 25 | c2p | 0.1605 | 0.003758 | 0.004539 | 0.0003169 | 6.67e-22 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02759 | 1 | 25 | c2p_en | 1.25 | 0.04071 | 0.04073 | 0.03244 | 1.71e-21 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02759 | 1 | 25 | iovdd | 7.723 | 4.034 | 4.035 | 19.66 | 7.74e-05 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02759 | 1 | 25 | iovss | -0.3914 | -0.1934 | 0.1955 | 0.05151 | -3.57e-06 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02759 | 1 | 25 | pad | -6.521 | -2.777 | 2.816 | 12.54 | -6.19e-05 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02759 | 1 | 25 | vdd | 0.5234 | 0.01712 | 0.03559 | 0.01322 | -4.04e-21 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02759 | 1 | 25 | vss | -1.631 | -1.125 | 1.125 | 0.7478 | -1.19e-05 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02759 | 1.26 | 25 | c2p | 0.1605 | 0.003759 | 0.00454 | 0.0003169 | 7.46e-22 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02759 | 1.26 | 25 | c2p_en | 1.25 | 0.04071 | 0.04073 | 0.03244 | 1.91e-21 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02759 | 1.26 | 25 | iovdd | 8.633 | 4.892 | 4.893 | 27.41 | 0.000108 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02759 | 1.26 | 25 | iovss | -0.3549 | -0.1934 | 0.1951 | 0.04719 | -3.99e-06 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02759 | 1.26 | 25 | pad | -7.532 | -3.635 | 3.675 | 19.05 | -9.06e-05 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02759 | 1.26 | 25 | vdd | 0.5234 | 0.01712 | 0.03559 | 0.01322 | -4.52e-21 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02759 | 1.26 | 25 | vss | -1.631 | -1.125 | 1.125 | 0.7311 | -1.33e-05 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02 | 1 | 85 | c2p | 0.1531 | 0.003869 | 0.004891 | 0.0003472 | 1.68e-21 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02 | 1 | 85 | c2p_en | 1.47 | 0.04076 | 0.04078 | 0.04021 | 4.25e-21 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02 | 1 | 85 | iovdd | 6.742 | 4.047 | 4.048 | 17.22 | 8.84e-05 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02 | 1 | 85 | iovss | -0.3571 | -0.1975 | 0.1995 | 0.0483 | -4.12e-06 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02 | 1 | 85 | pad | -5.675 | -2.777 | 2.812 | 10.9 | -7.07e-05 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02 | 1 | 85 | vdd | -0.6011 | 0.01804 | 0.03665 | 0.01444 | -1.38e-19 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02 | 1 | 85 | vss | -1.734 | -1.135 | 1.135 | 0.6692 | -1.36e-05 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02 | 1.26 | 85 | c2p | 0.1531 | 0.00387 | 0.004891 | 0.0003472 | 1.85e-21 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02 | 1.26 | 85 | c2p_en | 1.47 | 0.04076 | 0.04078 | 0.04021 | 4.67e-21 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02 | 1.26 | 85 | iovdd | 7.532 | 4.905 | 4.906 | 23.98 | 0.000121 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02 | 1.26 | 85 | iovss | -0.3229 | -0.1974 | 0.1991 | 0.04408 | -4.53e-06 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02 | 1.26 | 85 | pad | -6.557 | -3.635 | 3.671 | 16.57 | -0.000102 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02 | 1.26 | 85 | vdd | -0.6011 | 0.01804 | 0.03666 | 0.01444 | -1.52e-19 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02 | 1.26 | 85 | vss | -1.734 | -1.135 | 1.135 | 0.6544 | -1.49e-05 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02349 | 1 | 85 | c2p | 0.1517 | 0.00386 | 0.004723 | 0.0003242 | 1.59e-21 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02349 | 1 | 85 | c2p_en | 1.334 | 0.04074 | 0.04076 | 0.03583 | 4.02e-21 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02349 | 1 | 85 | iovdd | 6.743 | 4.047 | 4.048 | 17.22 | 8.36e-05 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02349 | 1 | 85 | iovss | -0.3571 | -0.1975 | 0.1995 | 0.0483 | -3.9e-06 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02349 | 1 | 85 | pad | -5.675 | -2.777 | 2.812 | 10.9 | -6.69e-05 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02349 | 1 | 85 | vdd | -0.524 | 0.01784 | 0.03617 | 0.01354 | -1.31e-19 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02349 | 1 | 85 | vss | -1.643 | -1.135 | 1.135 | 0.6671 | -1.28e-05 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02349 | 1.26 | 85 | c2p | 0.1517 | 0.00386 | 0.004724 | 0.0003242 | 1.75e-21 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02349 | 1.26 | 85 | c2p_en | 1.334 | 0.04074 | 0.04076 | 0.03583 | 4.42e-21 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02349 | 1.26 | 85 | iovdd | 7.532 | 4.905 | 4.906 | 23.98 | 0.000115 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02349 | 1.26 | 85 | iovss | -0.3229 | -0.1974 | 0.1991 | 0.04408 | -4.29e-06 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02349 | 1.26 | 85 | pad | -6.557 | -3.635 | 3.671 | 16.57 | -9.63e-05 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02349 | 1.26 | 85 | vdd | -0.524 | 0.01784 | 0.03617 | 0.01354 | -1.44e-19 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02349 | 1.26 | 85 | vss | -1.643 | -1.135 | 1.135 | 0.6523 | -1.41e-05 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02759 | 1 | 85 | c2p | 0.1517 | 0.003849 | 0.004624 | 0.0003011 | 1.5e-21 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02759 | 1 | 85 | c2p_en | 1.209 | 0.04071 | 0.04072 | 0.03204 | 3.8e-21 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02759 | 1 | 85 | iovdd | 6.743 | 4.047 | 4.048 | 17.22 | 7.91e-05 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02759 | 1 | 85 | iovss | -0.3571 | -0.1974 | 0.1995 | 0.0483 | -3.69e-06 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02759 | 1 | 85 | pad | -5.675 | -2.777 | 2.812 | 10.9 | -6.33e-05 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02759 | 1 | 85 | vdd | 0.5028 | 0.01766 | 0.03574 | 0.01278 | -1.24e-19 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02759 | 1 | 85 | vss | -1.56 | -1.135 | 1.135 | 0.6652 | -1.21e-05 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02759 | 1.26 | 85 | c2p | 0.1517 | 0.00385 | 0.004625 | 0.0003011 | 1.68e-21 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02759 | 1.26 | 85 | c2p_en | 1.209 | 0.04071 | 0.04072 | 0.03204 | 4.25e-21 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02759 | 1.26 | 85 | iovdd | 7.532 | 4.905 | 4.906 | 23.98 | 0.00011 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02759 | 1.26 | 85 | iovss | -0.3229 | -0.1974 | 0.1991 | 0.04408 | -4.12e-06 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02759 | 1.26 | 85 | pad | -6.556 | -3.635 | 3.671 | 16.57 | -9.26e-05 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02759 | 1.26 | 85 | vdd | 0.5028 | 0.01766 | 0.03574 | 0.01278 | -1.38e-19 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02759 | 1.26 | 85 | vss | -1.56 | -1.135 | 1.135 | 0.6504 | -1.36e-05 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02 | 1 | 125 | c2p | 0.1462 | 0.003931 | 0.004972 | 0.000336 | 2.76e-21 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02 | 1 | 125 | c2p_en | 1.438 | 0.0408 | 0.04081 | 0.03994 | 7.11e-21 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02 | 1 | 125 | iovdd | 6.169 | 4.056 | 4.057 | 15.78 | 9.14e-05 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02 | 1 | 125 | iovss | -0.3342 | -0.1991 | 0.2011 | 0.04575 | -4.26e-06 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02 | 1 | 125 | pad | -5.182 | -2.777 | 2.808 | 9.942 | -7.32e-05 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02 | 1 | 125 | vdd | -0.5965 | 0.01847 | 0.03697 | 0.01426 | -8.51e-19 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02 | 1 | 125 | vss | -1.684 | -1.143 | 1.143 | 0.6206 | -1.4e-05 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02 | 1.26 | 125 | c2p | 0.1462 | 0.003932 | 0.004973 | 0.000336 | 3.03e-21 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02 | 1.26 | 125 | c2p_en | 1.438 | 0.0408 | 0.04081 | 0.03994 | 7.83e-21 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02 | 1.26 | 125 | iovdd | 6.893 | 4.914 | 4.915 | 21.97 | 0.000125 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02 | 1.26 | 125 | iovss | -0.3017 | -0.1991 | 0.2007 | 0.04166 | -4.69e-06 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02 | 1.26 | 125 | pad | -5.991 | -3.635 | 3.667 | 15.13 | -0.000105 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02 | 1.26 | 125 | vdd | -0.5965 | 0.01847 | 0.03697 | 0.01426 | -9.37e-19 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02 | 1.26 | 125 | vss | -1.684 | -1.143 | 1.143 | 0.6071 | -1.54e-05 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02349 | 1 | 125 | c2p | 0.1452 | 0.003922 | 0.004794 | 0.0003135 | 2.63e-21 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02349 | 1 | 125 | c2p_en | 1.305 | 0.04078 | 0.04079 | 0.03557 | 6.78e-21 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02349 | 1 | 125 | iovdd | 6.169 | 4.056 | 4.057 | 15.78 | 8.71e-05 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02349 | 1 | 125 | iovss | -0.3342 | -0.1991 | 0.2011 | 0.04575 | -4.06e-06 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02349 | 1 | 125 | pad | -5.182 | -2.777 | 2.808 | 9.942 | -6.97e-05 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02349 | 1 | 125 | vdd | -0.5204 | 0.01829 | 0.0365 | 0.01336 | -8.11e-19 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02349 | 1 | 125 | vss | -1.593 | -1.143 | 1.143 | 0.6185 | -1.33e-05 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02349 | 1.26 | 125 | c2p | 0.1452 | 0.003922 | 0.004795 | 0.0003135 | 2.85e-21 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02349 | 1.26 | 125 | c2p_en | 1.305 | 0.04078 | 0.04079 | 0.03557 | 7.35e-21 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02349 | 1.26 | 125 | iovdd | 6.893 | 4.914 | 4.915 | 21.97 | 0.000118 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02349 | 1.26 | 125 | iovss | -0.3017 | -0.1991 | 0.2007 | 0.04166 | -4.4e-06 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02349 | 1.26 | 125 | pad | -5.991 | -3.635 | 3.667 | 15.13 | -9.89e-05 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02349 | 1.26 | 125 | vdd | -0.5204 | 0.01829 | 0.0365 | 0.01336 | -8.79e-19 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02349 | 1.26 | 125 | vss | -1.593 | -1.143 | 1.143 | 0.605 | -1.45e-05 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02759 | 1 | 125 | c2p | 0.1449 | 0.003911 | 0.004692 | 0.0002908 | 2.46e-21 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02759 | 1 | 125 | c2p_en | 1.181 | 0.04075 | 0.04076 | 0.03178 | 6.35e-21 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02759 | 1 | 125 | iovdd | 6.169 | 4.056 | 4.057 | 15.78 | 8.17e-05 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02759 | 1 | 125 | iovss | -0.3342 | -0.1991 | 0.2011 | 0.04575 | -3.81e-06 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02759 | 1 | 125 | pad | -5.182 | -2.777 | 2.808 | 9.942 | -6.54e-05 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02759 | 1 | 125 | vdd | 0.4919 | 0.01812 | 0.03595 | 0.01257 | -7.6e-19 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02759 | 1 | 125 | vss | -1.511 | -1.143 | 1.143 | 0.6167 | -1.25e-05 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02759 | 1.26 | 125 | c2p | 0.1449 | 0.003912 | 0.004692 | 0.0002908 | 2.71e-21 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02759 | 1.26 | 125 | c2p_en | 1.181 | 0.04075 | 0.04076 | 0.03178 | 6.99e-21 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02759 | 1.26 | 125 | iovdd | 6.893 | 4.914 | 4.915 | 21.97 | 0.000112 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02759 | 1.26 | 125 | iovss | -0.3017 | -0.1991 | 0.2007 | 0.04166 | -4.19e-06 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02759 | 1.26 | 125 | pad | -5.991 | -3.635 | 3.667 | 15.13 | -9.41e-05 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02759 | 1.26 | 125 | vdd | 0.4919 | 0.01812 | 0.03595 | 0.01257 | -8.37e-19 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02759 | 1.26 | 125 | vss | -1.511 | -1.143 | 1.143 | 0.6032 | -1.38e-05 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02 | 1 | 150 (extrapolated) | c2p | 0.1421 | 0.003966 | 0.005022 | 0.0003295 | 3.76e-21 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02 | 1 | 150 (extrapolated) | c2p_en | 1.419 | 0.04083 | 0.04085 | 0.03981 | 9.76e-21 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02 | 1 | 150 (extrapolated) | iovdd | 5.842 | 4.061 | 4.061 | 14.95 | 9.41e-05 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02 | 1 | 150 (extrapolated) | iovss | -0.3196 | -0.1994 | 0.2014 | 0.04394 | -4.37e-06 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02 | 1 | 150 (extrapolated) | pad | -4.901 | -2.776 | 2.806 | 9.391 | -7.53e-05 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02 | 1 | 150 (extrapolated) | vdd | -0.5935 | 0.01879 | 0.03722 | 0.01419 | -2.41e-18 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02 | 1 | 150 (extrapolated) | vss | -1.654 | -1.149 | 1.149 | 0.593 | -1.44e-05 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02 | 1.26 | 150 (extrapolated) | c2p | 0.1421 | 0.003966 | 0.005023 | 0.0003295 | 4.08e-21 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02 | 1.26 | 150 (extrapolated) | c2p_en | 1.419 | 0.04083 | 0.04085 | 0.03981 | 1.06e-20 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02 | 1.26 | 150 (extrapolated) | iovdd | 6.53 | 4.918 | 4.919 | 20.81 | 0.000127 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02 | 1.26 | 150 (extrapolated) | iovss | -0.2883 | -0.1994 | 0.201 | 0.03996 | -4.74e-06 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02 | 1.26 | 150 (extrapolated) | pad | -5.67 | -3.634 | 3.664 | 14.3 | -0.000107 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02 | 1.26 | 150 (extrapolated) | vdd | -0.5935 | 0.01879 | 0.03722 | 0.01419 | -2.61e-18 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02 | 1.26 | 150 (extrapolated) | vss | -1.654 | -1.149 | 1.149 | 0.5802 | -1.56e-05 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02349 | 1 | 150 (extrapolated) | c2p | 0.1411 | 0.003956 | 0.004837 | 0.0003071 | 3.55e-21 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02349 | 1 | 150 (extrapolated) | c2p_en | 1.287 | 0.04082 | 0.04083 | 0.03543 | 9.2e-21 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02349 | 1 | 150 (extrapolated) | iovdd | 5.842 | 4.061 | 4.061 | 14.95 | 8.87e-05 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02349 | 1 | 150 (extrapolated) | iovss | -0.3196 | -0.1994 | 0.2014 | 0.04394 | -4.12e-06 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02349 | 1 | 150 (extrapolated) | pad | -4.901 | -2.776 | 2.806 | 9.391 | -7.1e-05 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02349 | 1 | 150 (extrapolated) | vdd | -0.518 | 0.01862 | 0.03676 | 0.01328 | -2.27e-18 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02349 | 1 | 150 (extrapolated) | vss | -1.564 | -1.149 | 1.149 | 0.591 | -1.36e-05 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02349 | 1.26 | 150 (extrapolated) | c2p | 0.1411 | 0.003957 | 0.004838 | 0.0003071 | 3.85e-21 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02349 | 1.26 | 150 (extrapolated) | c2p_en | 1.287 | 0.04082 | 0.04083 | 0.03543 | 9.98e-21 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02349 | 1.26 | 150 (extrapolated) | iovdd | 6.53 | 4.918 | 4.919 | 20.81 | 0.00012 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02349 | 1.26 | 150 (extrapolated) | iovss | -0.2883 | -0.1994 | 0.201 | 0.03996 | -4.47e-06 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02349 | 1.26 | 150 (extrapolated) | pad | -5.67 | -3.634 | 3.664 | 14.3 | -0.000101 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02349 | 1.26 | 150 (extrapolated) | vdd | -0.518 | 0.01862 | 0.03676 | 0.01328 | -2.46e-18 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02349 | 1.26 | 150 (extrapolated) | vss | -1.564 | -1.149 | 1.149 | 0.5782 | -1.47e-05 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02759 | 1 | 150 (extrapolated) | c2p | 0.1406 | 0.003946 | 0.004733 | 0.0002848 | 3.34e-21 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02759 | 1 | 150 (extrapolated) | c2p_en | 1.164 | 0.04079 | 0.0408 | 0.03163 | 8.67e-21 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02759 | 1 | 150 (extrapolated) | iovdd | 5.842 | 4.061 | 4.061 | 14.95 | 8.35e-05 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02759 | 1 | 150 (extrapolated) | iovss | -0.3196 | -0.1994 | 0.2014 | 0.04394 | -3.88e-06 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02759 | 1 | 150 (extrapolated) | pad | -4.901 | -2.776 | 2.806 | 9.391 | -6.69e-05 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02759 | 1 | 150 (extrapolated) | vdd | 0.4854 | 0.01847 | 0.03614 | 0.01249 | -2.14e-18 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02759 | 1 | 150 (extrapolated) | vss | -1.481 | -1.148 | 1.148 | 0.5892 | -1.28e-05 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02759 | 1.26 | 150 (extrapolated) | c2p | 0.1406 | 0.003947 | 0.004734 | 0.0002848 | 3.67e-21 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02759 | 1.26 | 150 (extrapolated) | c2p_en | 1.164 | 0.04079 | 0.0408 | 0.03163 | 9.53e-21 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02759 | 1.26 | 150 (extrapolated) | iovdd | 6.53 | 4.918 | 4.919 | 20.81 | 0.000115 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02759 | 1.26 | 150 (extrapolated) | iovss | -0.2883 | -0.1994 | 0.201 | 0.03996 | -4.27e-06 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02759 | 1.26 | 150 (extrapolated) | pad | -5.67 | -3.634 | 3.664 | 14.3 | -9.63e-05 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02759 | 1.26 | 150 (extrapolated) | vdd | 0.4854 | 0.01847 | 0.03614 | 0.01249 | -2.35e-18 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02759 | 1.26 | 150 (extrapolated) | vss | -1.481 | -1.148 | 1.148 | 0.5764 | -1.41e-05 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02 | 1 | 25 | c2p | -0.07981 | -0.004467 | 0.005878 | 0.0002256 | -1.76e-21 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02 | 1 | 25 | c2p_en | 1.326 | 0.0319 | 0.03321 | 0.03356 | -3.98e-22 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02 | 1 | 25 | iovdd | 1.23 | 0.7519 | 0.7525 | 0.6194 | 2.34e-05 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02 | 1 | 25 | iovss | -9.594 | -3.439 | 3.441 | 23.48 | -0.000172 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02 | 1 | 25 | pad | 8.375 | 2.778 | 2.795 | 17.03 | 0.000149 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02 | 1 | 25 | vdd | -0.6818 | 0.02915 | 0.05351 | 0.01744 | -1.72e-14 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02 | 1 | 25 | vss | -1.259 | -0.1469 | 0.1469 | 0.03912 | 7.03e-13 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02 | 1.26 | 25 | c2p | -0.07981 | -0.004469 | 0.00588 | 0.0002256 | -1.84e-21 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02 | 1.26 | 25 | c2p_en | 1.326 | 0.03189 | 0.03321 | 0.03356 | -4.15e-22 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02 | 1.26 | 25 | iovdd | 1.088 | 0.7519 | 0.7526 | 0.5691 | 2.44e-05 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02 | 1.26 | 25 | iovss | -10.48 | -4.297 | 4.299 | 32.54 | -0.000228 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02 | 1.26 | 25 | pad | 9.411 | 3.636 | 3.653 | 25.21 | 0.000203 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02 | 1.26 | 25 | vdd | -0.6818 | 0.02916 | 0.05351 | 0.01744 | -1.79e-14 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02 | 1.26 | 25 | vss | -1.259 | -0.1469 | 0.1469 | 0.03912 | 7.33e-13 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02349 | 1 | 25 | c2p | 0.08275 | -0.004477 | 0.005805 | 0.0002102 | -1.79e-21 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02349 | 1 | 25 | c2p_en | 1.184 | 0.03188 | 0.03324 | 0.02948 | -4.06e-22 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02349 | 1 | 25 | iovdd | 1.23 | 0.7519 | 0.7525 | 0.6194 | 2.38e-05 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02349 | 1 | 25 | iovss | -9.593 | -3.439 | 3.441 | 23.48 | -0.000176 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02349 | 1 | 25 | pad | 8.375 | 2.778 | 2.795 | 17.03 | 0.000152 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02349 | 1 | 25 | vdd | -0.5905 | 0.029 | 0.05306 | 0.01642 | -1.75e-14 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02349 | 1 | 25 | vss | -1.196 | -0.1467 | 0.1467 | 0.03806 | 7.17e-13 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02349 | 1.26 | 25 | c2p | 0.08275 | -0.00448 | 0.005807 | 0.0002102 | -1.83e-21 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02349 | 1.26 | 25 | c2p_en | 1.184 | 0.03188 | 0.03324 | 0.02948 | -4.13e-22 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02349 | 1.26 | 25 | iovdd | 1.088 | 0.7519 | 0.7525 | 0.5691 | 2.43e-05 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02349 | 1.26 | 25 | iovss | -10.48 | -4.297 | 4.299 | 32.54 | -0.000226 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02349 | 1.26 | 25 | pad | 9.411 | 3.636 | 3.653 | 25.21 | 0.000202 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02349 | 1.26 | 25 | vdd | -0.5905 | 0.02901 | 0.05306 | 0.01642 | -1.78e-14 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02349 | 1.26 | 25 | vss | -1.196 | -0.1467 | 0.1467 | 0.03806 | 7.29e-13 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02759 | 1 | 25 | c2p | 0.08554 | -0.004498 | 0.005706 | 0.0001965 | -1.78e-21 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02759 | 1 | 25 | c2p_en | 1.054 | 0.03186 | 0.0333 | 0.02596 | -4.04e-22 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02759 | 1 | 25 | iovdd | 1.23 | 0.7519 | 0.7525 | 0.6194 | 2.37e-05 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02759 | 1 | 25 | iovss | -9.594 | -3.439 | 3.441 | 23.48 | -0.000175 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02759 | 1 | 25 | pad | 8.374 | 2.778 | 2.795 | 17.03 | 0.000151 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02759 | 1 | 25 | vdd | -0.5248 | 0.02887 | 0.05267 | 0.01549 | -1.74e-14 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02759 | 1 | 25 | vss | -1.153 | -0.1465 | 0.1465 | 0.03714 | 7.13e-13 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02759 | 1.26 | 25 | c2p | 0.08554 | -0.0045 | 0.005708 | 0.0001965 | -1.86e-21 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02759 | 1.26 | 25 | c2p_en | 1.054 | 0.03186 | 0.0333 | 0.02596 | -4.21e-22 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02759 | 1.26 | 25 | iovdd | 1.088 | 0.7519 | 0.7525 | 0.5691 | 2.47e-05 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02759 | 1.26 | 25 | iovss | -10.48 | -4.297 | 4.299 | 32.54 | -0.000231 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02759 | 1.26 | 25 | pad | 9.411 | 3.636 | 3.653 | 25.21 | 0.000206 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02759 | 1.26 | 25 | vdd | -0.5248 | 0.02888 | 0.05267 | 0.01549 | -1.81e-14 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02759 | 1.26 | 25 | vss | -1.153 | -0.1465 | 0.1465 | 0.03714 | 7.43e-13 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02 | 1 | 85 | c2p | -0.07902 | -0.004546 | 0.005912 | 0.000213 | -5.03e-21 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02 | 1 | 85 | c2p_en | 1.287 | 0.03179 | 0.03315 | 0.03332 | -2.52e-21 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02 | 1 | 85 | iovdd | 1.088 | 0.7577 | 0.7583 | 0.5524 | 2.4e-05 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02 | 1 | 85 | iovss | -8.234 | -3.445 | 3.446 | 20.1 | -0.000177 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02 | 1 | 85 | pad | 7.159 | 2.778 | 2.793 | 14.46 | 0.000153 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02 | 1 | 85 | vdd | -0.6723 | 0.03002 | 0.05407 | 0.01724 | -2.44e-14 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02 | 1 | 85 | vss | -1.211 | -0.1477 | 0.1477 | 0.03694 | 9.95e-13 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02 | 1.26 | 85 | c2p | -0.07902 | -0.004549 | 0.005915 | 0.000213 | -5.26e-21 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02 | 1.26 | 85 | c2p_en | 1.287 | 0.03179 | 0.03315 | 0.03332 | -2.64e-21 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02 | 1.26 | 85 | iovdd | 0.9636 | 0.7577 | 0.7583 | 0.5062 | 2.51e-05 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02 | 1.26 | 85 | iovss | -8.989 | -4.303 | 4.304 | 27.81 | -0.000234 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02 | 1.26 | 85 | pad | 8.05 | 3.636 | 3.652 | 21.42 | 0.000209 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02 | 1.26 | 85 | vdd | -0.6723 | 0.03002 | 0.05408 | 0.01724 | -2.55e-14 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02 | 1.26 | 85 | vss | -1.211 | -0.1477 | 0.1477 | 0.03694 | 1.04e-12 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02349 | 1 | 85 | c2p | 0.07611 | -0.004556 | 0.005773 | 0.0001974 | -5.01e-21 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02349 | 1 | 85 | c2p_en | 1.148 | 0.03178 | 0.03313 | 0.02925 | -2.51e-21 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02349 | 1 | 85 | iovdd | 1.088 | 0.7577 | 0.7583 | 0.5524 | 2.39e-05 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02349 | 1 | 85 | iovss | -8.233 | -3.445 | 3.446 | 20.1 | -0.000176 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02349 | 1 | 85 | pad | 7.159 | 2.778 | 2.793 | 14.46 | 0.000152 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02349 | 1 | 85 | vdd | -0.5821 | 0.02987 | 0.05355 | 0.01622 | -2.43e-14 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02349 | 1 | 85 | vss | -1.148 | -0.1475 | 0.1475 | 0.03589 | 9.89e-13 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02349 | 1.26 | 85 | c2p | 0.07611 | -0.004559 | 0.005775 | 0.0001974 | -5.23e-21 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02349 | 1.26 | 85 | c2p_en | 1.148 | 0.03178 | 0.03314 | 0.02925 | -2.62e-21 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02349 | 1.26 | 85 | iovdd | 0.9636 | 0.7577 | 0.7583 | 0.5062 | 2.49e-05 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02349 | 1.26 | 85 | iovss | -8.989 | -4.303 | 4.304 | 27.81 | -0.000232 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02349 | 1.26 | 85 | pad | 8.05 | 3.636 | 3.652 | 21.42 | 0.000207 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02349 | 1.26 | 85 | vdd | -0.5821 | 0.02987 | 0.05355 | 0.01622 | -2.54e-14 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02349 | 1.26 | 85 | vss | -1.148 | -0.1475 | 0.1475 | 0.03589 | 1.03e-12 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02759 | 1 | 85 | c2p | 0.07659 | -0.004572 | 0.005686 | 0.0001839 | -4.97e-21 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02759 | 1 | 85 | c2p_en | 1.019 | 0.03176 | 0.03315 | 0.02572 | -2.49e-21 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02759 | 1 | 85 | iovdd | 1.088 | 0.7577 | 0.7583 | 0.5524 | 2.37e-05 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02759 | 1 | 85 | iovss | -8.234 | -3.445 | 3.446 | 20.1 | -0.000174 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02759 | 1 | 85 | pad | 7.159 | 2.778 | 2.793 | 14.46 | 0.000151 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02759 | 1 | 85 | vdd | -0.5155 | 0.02974 | 0.0531 | 0.01529 | -2.41e-14 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02759 | 1 | 85 | vss | -1.102 | -0.1474 | 0.1474 | 0.03498 | 9.83e-13 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02759 | 1.26 | 85 | c2p | 0.07659 | -0.004575 | 0.005688 | 0.0001839 | -5.32e-21 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02759 | 1.26 | 85 | c2p_en | 1.019 | 0.03176 | 0.03315 | 0.02572 | -2.67e-21 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02759 | 1.26 | 85 | iovdd | 0.9636 | 0.7577 | 0.7583 | 0.5062 | 2.54e-05 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02759 | 1.26 | 85 | iovss | -8.989 | -4.303 | 4.304 | 27.81 | -0.000236 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02759 | 1.26 | 85 | pad | 8.05 | 3.636 | 3.652 | 21.42 | 0.000211 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02759 | 1.26 | 85 | vdd | -0.5155 | 0.02975 | 0.05311 | 0.01529 | -2.58e-14 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02759 | 1.26 | 85 | vss | -1.102 | -0.1474 | 0.1474 | 0.03498 | 1.05e-12 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02 | 1 | 125 | c2p | -0.07826 | -0.004601 | 0.005923 | 0.0002059 | -5.35e-21 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02 | 1 | 125 | c2p_en | 1.261 | 0.03176 | 0.0331 | 0.03322 | -1.37e-21 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02 | 1 | 125 | iovdd | 1.006 | 0.7598 | 0.7604 | 0.5131 | 2.39e-05 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02 | 1 | 125 | iovss | -7.479 | -3.448 | 3.449 | 18.23 | -0.000176 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02 | 1 | 125 | pad | 6.488 | 2.778 | 2.792 | 13.05 | 0.000152 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02 | 1 | 125 | vdd | -0.6666 | 0.03077 | 0.05469 | 0.01731 | -2.95e-14 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02 | 1 | 125 | vss | -1.179 | -0.1477 | 0.1477 | 0.03582 | 1.69e-12 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02 | 1.26 | 125 | c2p | -0.07826 | -0.004603 | 0.005926 | 0.0002059 | -5.74e-21 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02 | 1.26 | 125 | c2p_en | 1.261 | 0.03176 | 0.03311 | 0.03322 | -1.47e-21 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02 | 1.26 | 125 | iovdd | 0.8924 | 0.7598 | 0.7604 | 0.4695 | 2.57e-05 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02 | 1.26 | 125 | iovss | -8.162 | -4.305 | 4.307 | 25.19 | -0.000239 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02 | 1.26 | 125 | pad | 7.297 | 3.635 | 3.65 | 19.34 | 0.000214 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02 | 1.26 | 125 | vdd | -0.6666 | 0.03078 | 0.0547 | 0.01731 | -3.16e-14 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02 | 1.26 | 125 | vss | -1.179 | -0.1477 | 0.1477 | 0.03583 | 1.81e-12 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02349 | 1 | 125 | c2p | 0.07136 | -0.00461 | 0.005763 | 0.0001904 | -5.32e-21 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02349 | 1 | 125 | c2p_en | 1.124 | 0.03175 | 0.03312 | 0.02914 | -1.36e-21 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02349 | 1 | 125 | iovdd | 1.006 | 0.7598 | 0.7604 | 0.5131 | 2.38e-05 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02349 | 1 | 125 | iovss | -7.479 | -3.448 | 3.449 | 18.23 | -0.000175 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02349 | 1 | 125 | pad | 6.488 | 2.778 | 2.792 | 13.05 | 0.000151 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02349 | 1 | 125 | vdd | -0.5774 | 0.03063 | 0.05413 | 0.01628 | -2.93e-14 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02349 | 1 | 125 | vss | -1.116 | -0.1475 | 0.1475 | 0.03478 | 1.68e-12 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02349 | 1.26 | 125 | c2p | 0.07136 | -0.004612 | 0.005766 | 0.0001904 | -5.71e-21 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02349 | 1.26 | 125 | c2p_en | 1.124 | 0.03175 | 0.03312 | 0.02914 | -1.46e-21 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02349 | 1.26 | 125 | iovdd | 0.8924 | 0.7598 | 0.7604 | 0.4695 | 2.55e-05 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02349 | 1.26 | 125 | iovss | -8.162 | -4.305 | 4.307 | 25.19 | -0.000238 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02349 | 1.26 | 125 | pad | 7.297 | 3.635 | 3.65 | 19.34 | 0.000213 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02349 | 1.26 | 125 | vdd | -0.5774 | 0.03064 | 0.05414 | 0.01628 | -3.14e-14 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02349 | 1.26 | 125 | vss | -1.116 | -0.1475 | 0.1475 | 0.03479 | 1.8e-12 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02759 | 1 | 125 | c2p | 0.07087 | -0.004623 | 0.005668 | 0.0001771 | -5.28e-21 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02759 | 1 | 125 | c2p_en | 0.9971 | 0.03173 | 0.03309 | 0.0256 | -1.35e-21 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02759 | 1 | 125 | iovdd | 1.006 | 0.7598 | 0.7603 | 0.5131 | 2.36e-05 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02759 | 1 | 125 | iovss | -7.479 | -3.448 | 3.449 | 18.23 | -0.000174 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02759 | 1 | 125 | pad | 6.488 | 2.778 | 2.792 | 13.05 | 0.00015 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02759 | 1 | 125 | vdd | -0.5092 | 0.03051 | 0.05362 | 0.01535 | -2.91e-14 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02759 | 1 | 125 | vss | -1.069 | -0.1473 | 0.1473 | 0.03389 | 1.67e-12 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02759 | 1.26 | 125 | c2p | 0.07087 | -0.004625 | 0.00567 | 0.0001771 | -5.67e-21 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02759 | 1.26 | 125 | c2p_en | 0.9971 | 0.03172 | 0.03309 | 0.0256 | -1.45e-21 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02759 | 1.26 | 125 | iovdd | 0.8924 | 0.7598 | 0.7604 | 0.4695 | 2.54e-05 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02759 | 1.26 | 125 | iovss | -8.162 | -4.305 | 4.307 | 25.19 | -0.000237 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02759 | 1.26 | 125 | pad | 7.297 | 3.635 | 3.65 | 19.34 | 0.000211 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02759 | 1.26 | 125 | vdd | -0.5092 | 0.03052 | 0.05363 | 0.01535 | -3.12e-14 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02759 | 1.26 | 125 | vss | -1.069 | -0.1473 | 0.1473 | 0.03389 | 1.79e-12 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02 | 1 | 150 (extrapolated) | c2p | -0.07768 | -0.004633 | 0.005923 | 0.0002021 | -6.05e-21 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02 | 1 | 150 (extrapolated) | c2p_en | 1.246 | 0.03175 | 0.03307 | 0.03318 | -9.02e-22 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02 | 1 | 150 (extrapolated) | iovdd | 0.9594 | 0.7603 | 0.7608 | 0.4903 | 2.42e-05 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02 | 1 | 150 (extrapolated) | iovss | -7.06 | -3.448 | 3.45 | 17.19 | -0.000179 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02 | 1 | 150 (extrapolated) | pad | 6.117 | 2.777 | 2.791 | 12.28 | 0.000154 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02 | 1 | 150 (extrapolated) | vdd | -0.6632 | 0.03132 | 0.05517 | 0.01743 | -3.33e-14 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02 | 1 | 150 (extrapolated) | vss | -1.161 | -0.1475 | 0.1475 | 0.03528 | 3.13e-12 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02 | 1.26 | 150 (extrapolated) | c2p | -0.07768 | -0.004636 | 0.005926 | 0.0002021 | -6.51e-21 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02 | 1.26 | 150 (extrapolated) | c2p_en | 1.246 | 0.03175 | 0.03307 | 0.03318 | -9.71e-22 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02 | 1.26 | 150 (extrapolated) | iovdd | 0.852 | 0.7603 | 0.7609 | 0.4482 | 2.6e-05 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02 | 1.26 | 150 (extrapolated) | iovss | -7.702 | -4.306 | 4.308 | 23.74 | -0.000244 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02 | 1.26 | 150 (extrapolated) | pad | 6.88 | 3.635 | 3.649 | 18.2 | 0.000218 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02 | 1.26 | 150 (extrapolated) | vdd | -0.6632 | 0.03133 | 0.05518 | 0.01743 | -3.59e-14 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02 | 1.26 | 150 (extrapolated) | vss | -1.161 | -0.1475 | 0.1475 | 0.03528 | 3.37e-12 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02349 | 1 | 150 (extrapolated) | c2p | 0.06855 | -0.004641 | 0.005773 | 0.0001866 | -6.01e-21 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02349 | 1 | 150 (extrapolated) | c2p_en | 1.11 | 0.03174 | 0.0331 | 0.02909 | -8.97e-22 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02349 | 1 | 150 (extrapolated) | iovdd | 0.9594 | 0.7603 | 0.7608 | 0.4903 | 2.4e-05 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02349 | 1 | 150 (extrapolated) | iovss | -7.06 | -3.448 | 3.45 | 17.19 | -0.000178 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02349 | 1 | 150 (extrapolated) | pad | 6.117 | 2.777 | 2.791 | 12.28 | 0.000153 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02349 | 1 | 150 (extrapolated) | vdd | -0.5745 | 0.03119 | 0.05459 | 0.01639 | -3.31e-14 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02349 | 1 | 150 (extrapolated) | vss | -1.098 | -0.1474 | 0.1474 | 0.03425 | 3.11e-12 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02349 | 1.26 | 150 (extrapolated) | c2p | 0.06855 | -0.004644 | 0.005775 | 0.0001866 | -6.48e-21 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02349 | 1.26 | 150 (extrapolated) | c2p_en | 1.11 | 0.03174 | 0.03311 | 0.02909 | -9.66e-22 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02349 | 1.26 | 150 (extrapolated) | iovdd | 0.852 | 0.7603 | 0.7608 | 0.4482 | 2.59e-05 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02349 | 1.26 | 150 (extrapolated) | iovss | -7.702 | -4.306 | 4.308 | 23.74 | -0.000242 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02349 | 1.26 | 150 (extrapolated) | pad | 6.88 | 3.635 | 3.649 | 18.2 | 0.000216 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02349 | 1.26 | 150 (extrapolated) | vdd | -0.5745 | 0.0312 | 0.0546 | 0.01639 | -3.57e-14 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02349 | 1.26 | 150 (extrapolated) | vss | -1.098 | -0.1474 | 0.1474 | 0.03425 | 3.35e-12 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02759 | 1 | 150 (extrapolated) | c2p | 0.06756 | -0.004652 | 0.005655 | 0.0001734 | -5.98e-21 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02759 | 1 | 150 (extrapolated) | c2p_en | 0.9842 | 0.03172 | 0.03309 | 0.02554 | -8.91e-22 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02759 | 1 | 150 (extrapolated) | iovdd | 0.9595 | 0.7603 | 0.7608 | 0.4903 | 2.39e-05 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02759 | 1 | 150 (extrapolated) | iovss | -7.06 | -3.448 | 3.45 | 17.19 | -0.000176 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02759 | 1 | 150 (extrapolated) | pad | 6.117 | 2.777 | 2.791 | 12.28 | 0.000153 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02759 | 1 | 150 (extrapolated) | vdd | -0.505 | 0.03108 | 0.05403 | 0.01545 | -3.29e-14 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02759 | 1 | 150 (extrapolated) | vss | -1.049 | -0.1472 | 0.1472 | 0.03336 | 3.09e-12 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02759 | 1.26 | 150 (extrapolated) | c2p | 0.06756 | -0.004655 | 0.005658 | 0.0001734 | -6.44e-21 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02759 | 1.26 | 150 (extrapolated) | c2p_en | 0.9842 | 0.03172 | 0.0331 | 0.02554 | -9.6e-22 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02759 | 1.26 | 150 (extrapolated) | iovdd | 0.852 | 0.7603 | 0.7608 | 0.4482 | 2.57e-05 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02759 | 1.26 | 150 (extrapolated) | iovss | -7.703 | -4.306 | 4.308 | 23.74 | -0.000241 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02759 | 1.26 | 150 (extrapolated) | pad | 6.88 | 3.635 | 3.649 | 18.2 | 0.000215 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02759 | 1.26 | 150 (extrapolated) | vdd | -0.505 | 0.03109 | 0.05404 | 0.01545 | -3.54e-14 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02759 | 1.26 | 150 (extrapolated) | vss | -1.049 | -0.1472 | 0.1472 | 0.03337 | 3.33e-12 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02 | 1 | 25 | c2p | -0.146 | -0.002923 | 0.003716 | 0.0002466 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02 | 1 | 25 | c2p_en | -1.417 | -0.04101 | 0.04104 | 0.03934 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02 | 1 | 25 | iovdd | 0.173 | 0.1596 | 0.1602 | 0.01661 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02 | 1 | 25 | iovss | -0.005224 | -0.004457 | 0.004494 | 1.287e-05 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02 | 1 | 25 | pad | -0.1036 | -0.07745 | 0.07829 | 0.004497 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02 | 1 | 25 | vdd | 1.734 | 0.06521 | 0.06525 | 0.05631 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02 | 1 | 25 | vss | 0.7396 | -0.09897 | 0.1217 | 0.03155 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02 | 1.26 | 25 | c2p | -0.146 | -0.002923 | 0.003717 | 0.0002466 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02 | 1.26 | 25 | c2p_en | -1.417 | -0.04101 | 0.04104 | 0.03934 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02 | 1.26 | 25 | iovdd | 0.1812 | 0.173 | 0.1736 | 0.01895 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02 | 1.26 | 25 | iovss | -0.004343 | -0.004022 | 0.004056 | 1.02e-05 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02 | 1.26 | 25 | pad | -0.1114 | -0.09143 | 0.09243 | 0.006036 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02 | 1.26 | 25 | vdd | 1.734 | 0.06521 | 0.06525 | 0.05631 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02 | 1.26 | 25 | vss | 0.7396 | -0.09886 | 0.1216 | 0.03154 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02349 | 1 | 25 | c2p | -0.138 | -0.00293 | 0.003612 | 0.0002293 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02349 | 1 | 25 | c2p_en | -1.271 | -0.04097 | 0.041 | 0.0347 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02349 | 1 | 25 | iovdd | 0.173 | 0.1596 | 0.1602 | 0.01661 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02349 | 1 | 25 | iovss | -0.005225 | -0.004458 | 0.004493 | 1.287e-05 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02349 | 1 | 25 | pad | -0.1037 | -0.07745 | 0.07829 | 0.004497 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02349 | 1 | 25 | vdd | 1.645 | 0.06494 | 0.06497 | 0.05437 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02349 | 1 | 25 | vss | -0.6411 | -0.09873 | 0.1213 | 0.03018 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02349 | 1.26 | 25 | c2p | -0.138 | -0.00293 | 0.003612 | 0.0002293 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02349 | 1.26 | 25 | c2p_en | -1.271 | -0.04097 | 0.041 | 0.0347 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02349 | 1.26 | 25 | iovdd | 0.1812 | 0.173 | 0.1736 | 0.01895 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02349 | 1.26 | 25 | iovss | -0.004343 | -0.004022 | 0.004055 | 1.02e-05 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02349 | 1.26 | 25 | pad | -0.1114 | -0.09143 | 0.09243 | 0.006036 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02349 | 1.26 | 25 | vdd | 1.645 | 0.06494 | 0.06498 | 0.05437 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02349 | 1.26 | 25 | vss | -0.6411 | -0.09861 | 0.1212 | 0.03017 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02759 | 1 | 25 | c2p | -0.1309 | -0.002934 | 0.003535 | 0.0002143 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02759 | 1 | 25 | c2p_en | -1.142 | -0.04093 | 0.04095 | 0.03072 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02759 | 1 | 25 | iovdd | 0.173 | 0.1596 | 0.1602 | 0.0166 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02759 | 1 | 25 | iovss | -0.005225 | -0.004458 | 0.004493 | 1.287e-05 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02759 | 1 | 25 | pad | -0.1037 | -0.07745 | 0.07829 | 0.004497 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02759 | 1 | 25 | vdd | 1.563 | 0.0647 | 0.06474 | 0.05262 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02759 | 1 | 25 | vss | -0.6423 | -0.09852 | 0.1206 | 0.02898 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02759 | 1.26 | 25 | c2p | -0.1309 | -0.002934 | 0.003535 | 0.0002143 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02759 | 1.26 | 25 | c2p_en | -1.142 | -0.04093 | 0.04095 | 0.03072 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02759 | 1.26 | 25 | iovdd | 0.1812 | 0.173 | 0.1736 | 0.01895 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02759 | 1.26 | 25 | iovss | -0.004343 | -0.004022 | 0.004055 | 1.02e-05 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02759 | 1.26 | 25 | pad | -0.1114 | -0.09143 | 0.09242 | 0.006036 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02759 | 1.26 | 25 | vdd | 1.563 | 0.0647 | 0.06474 | 0.05262 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02759 | 1.26 | 25 | vss | -0.6423 | -0.09841 | 0.1205 | 0.02897 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02 | 1 | 85 | c2p | -0.1448 | -0.002903 | 0.003721 | 0.0002403 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02 | 1 | 85 | c2p_en | -1.395 | -0.04098 | 0.041 | 0.03922 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02 | 1 | 85 | iovdd | 0.1501 | 0.1574 | 0.158 | 0.01399 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02 | 1 | 85 | iovss | -0.004107 | -0.004409 | 0.004447 | 1.075e-05 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02 | 1 | 85 | pad | -0.07749 | -0.07578 | 0.07662 | 0.003543 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02 | 1 | 85 | vdd | 1.691 | 0.06547 | 0.0655 | 0.05515 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02 | 1 | 85 | vss | 0.7238 | -0.09881 | 0.1211 | 0.02963 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02 | 1.26 | 85 | c2p | -0.1448 | -0.002903 | 0.003721 | 0.0002403 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02 | 1.26 | 85 | c2p_en | -1.395 | -0.04098 | 0.041 | 0.03922 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02 | 1.26 | 85 | iovdd | 0.1576 | 0.1711 | 0.1717 | 0.01606 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02 | 1.26 | 85 | iovss | -0.003441 | -0.004003 | 0.004037 | 8.697e-06 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02 | 1.26 | 85 | pad | -0.08499 | -0.09 | 0.09098 | 0.00487 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02 | 1.26 | 85 | vdd | 1.691 | 0.06547 | 0.0655 | 0.05515 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02 | 1.26 | 85 | vss | 0.7238 | -0.0987 | 0.121 | 0.02962 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02349 | 1 | 85 | c2p | -0.136 | -0.00291 | 0.003619 | 0.0002221 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02349 | 1 | 85 | c2p_en | -1.25 | -0.04093 | 0.04096 | 0.0346 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02349 | 1 | 85 | iovdd | 0.1501 | 0.1574 | 0.158 | 0.01399 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02349 | 1 | 85 | iovss | -0.004106 | -0.004409 | 0.004446 | 1.075e-05 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02349 | 1 | 85 | pad | -0.07749 | -0.07578 | 0.07662 | 0.003543 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02349 | 1 | 85 | vdd | 1.602 | 0.0652 | 0.06523 | 0.05324 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02349 | 1 | 85 | vss | -0.6309 | -0.09858 | 0.1207 | 0.02828 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02349 | 1.26 | 85 | c2p | -0.136 | -0.00291 | 0.00362 | 0.0002221 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02349 | 1.26 | 85 | c2p_en | -1.25 | -0.04093 | 0.04096 | 0.0346 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02349 | 1.26 | 85 | iovdd | 0.1576 | 0.1711 | 0.1717 | 0.01606 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02349 | 1.26 | 85 | iovss | -0.003441 | -0.004003 | 0.004037 | 8.696e-06 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02349 | 1.26 | 85 | pad | -0.08498 | -0.09 | 0.09098 | 0.00487 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02349 | 1.26 | 85 | vdd | 1.602 | 0.0652 | 0.06523 | 0.05324 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02349 | 1.26 | 85 | vss | -0.6309 | -0.09848 | 0.1206 | 0.02828 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02759 | 1 | 85 | c2p | -0.1285 | -0.002915 | 0.003546 | 0.0002063 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02759 | 1 | 85 | c2p_en | -1.122 | -0.04089 | 0.04091 | 0.03061 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02759 | 1 | 85 | iovdd | 0.1501 | 0.1574 | 0.158 | 0.01399 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02759 | 1 | 85 | iovss | -0.004107 | -0.004409 | 0.004446 | 1.075e-05 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02759 | 1 | 85 | pad | -0.07749 | -0.07578 | 0.07662 | 0.003543 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02759 | 1 | 85 | vdd | 1.52 | 0.06498 | 0.06501 | 0.05151 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02759 | 1 | 85 | vss | -0.6324 | -0.09839 | 0.1199 | 0.02709 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02759 | 1.26 | 85 | c2p | -0.1285 | -0.002915 | 0.003546 | 0.0002063 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02759 | 1.26 | 85 | c2p_en | -1.122 | -0.04089 | 0.04091 | 0.03061 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02759 | 1.26 | 85 | iovdd | 0.1576 | 0.1711 | 0.1717 | 0.01606 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02759 | 1.26 | 85 | iovss | -0.003441 | -0.004003 | 0.004037 | 8.696e-06 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02759 | 1.26 | 85 | pad | -0.08499 | -0.09 | 0.09098 | 0.00487 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02759 | 1.26 | 85 | vdd | 1.52 | 0.06498 | 0.06501 | 0.05151 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02759 | 1.26 | 85 | vss | -0.6324 | -0.09829 | 0.1198 | 0.02708 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02 | 1 | 125 | c2p | -0.145 | -0.002893 | 0.003726 | 0.0002386 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02 | 1 | 125 | c2p_en | -1.385 | -0.04099 | 0.04102 | 0.03933 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02 | 1 | 125 | iovdd | 0.1387 | 0.1549 | 0.1555 | 0.01253 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02 | 1 | 125 | iovss | -0.003396 | -0.004318 | 0.004357 | 9.271e-06 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02 | 1 | 125 | pad | -0.06284 | -0.07417 | 0.07501 | 0.002989 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02 | 1 | 125 | vdd | 1.674 | 0.06579 | 0.06581 | 0.05498 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02 | 1 | 125 | vss | 0.7112 | -0.0983 | 0.1202 | 0.02862 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02 | 1.26 | 125 | c2p | -0.145 | -0.002893 | 0.003726 | 0.0002386 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02 | 1.26 | 125 | c2p_en | -1.385 | -0.04099 | 0.04102 | 0.03933 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02 | 1.26 | 125 | iovdd | 0.1459 | 0.1688 | 0.1694 | 0.01444 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02 | 1.26 | 125 | iovss | -0.002882 | -0.00394 | 0.003975 | 7.628e-06 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02 | 1.26 | 125 | pad | -0.0779 | -0.08852 | 0.0895 | 0.004188 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02 | 1.26 | 125 | vdd | 1.674 | 0.06579 | 0.06582 | 0.05498 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02 | 1.26 | 125 | vss | 0.7112 | -0.0982 | 0.1201 | 0.02861 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02349 | 1 | 125 | c2p | -0.1357 | -0.002901 | 0.003629 | 0.0002195 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02349 | 1 | 125 | c2p_en | -1.241 | -0.04095 | 0.04097 | 0.03469 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02349 | 1 | 125 | iovdd | 0.1387 | 0.1549 | 0.1555 | 0.01253 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02349 | 1 | 125 | iovss | -0.003396 | -0.004318 | 0.004356 | 9.27e-06 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02349 | 1 | 125 | pad | -0.06284 | -0.07417 | 0.07501 | 0.002989 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02349 | 1 | 125 | vdd | 1.585 | 0.06554 | 0.06557 | 0.05308 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02349 | 1 | 125 | vss | -0.6309 | -0.09809 | 0.1197 | 0.02728 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02349 | 1.26 | 125 | c2p | -0.1357 | -0.002901 | 0.003629 | 0.0002195 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02349 | 1.26 | 125 | c2p_en | -1.241 | -0.04095 | 0.04097 | 0.03469 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02349 | 1.26 | 125 | iovdd | 0.1459 | 0.1688 | 0.1693 | 0.01444 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02349 | 1.26 | 125 | iovss | -0.002882 | -0.00394 | 0.003975 | 7.627e-06 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02349 | 1.26 | 125 | pad | -0.07789 | -0.08852 | 0.0895 | 0.004188 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02349 | 1.26 | 125 | vdd | 1.585 | 0.06554 | 0.06557 | 0.05308 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02349 | 1.26 | 125 | vss | -0.6309 | -0.09799 | 0.1196 | 0.02728 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02759 | 1 | 125 | c2p | -0.1277 | -0.002906 | 0.003557 | 0.000203 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02759 | 1 | 125 | c2p_en | -1.113 | -0.04091 | 0.04093 | 0.03069 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02759 | 1 | 125 | iovdd | 0.1387 | 0.1549 | 0.1555 | 0.01253 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02759 | 1 | 125 | iovss | -0.003396 | -0.004318 | 0.004356 | 9.27e-06 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02759 | 1 | 125 | pad | -0.06284 | -0.07417 | 0.07501 | 0.002989 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02759 | 1 | 125 | vdd | 1.503 | 0.06533 | 0.06536 | 0.05135 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02759 | 1 | 125 | vss | -0.6318 | -0.09791 | 0.1189 | 0.02609 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02759 | 1.26 | 125 | c2p | -0.1277 | -0.002906 | 0.003557 | 0.000203 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02759 | 1.26 | 125 | c2p_en | -1.113 | -0.04091 | 0.04093 | 0.03069 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02759 | 1.26 | 125 | iovdd | 0.1459 | 0.1688 | 0.1693 | 0.01444 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02759 | 1.26 | 125 | iovss | -0.002882 | -0.00394 | 0.003974 | 7.627e-06 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02759 | 1.26 | 125 | pad | -0.0779 | -0.08852 | 0.0895 | 0.004188 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02759 | 1.26 | 125 | vdd | 1.503 | 0.06533 | 0.06536 | 0.05135 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02759 | 1.26 | 125 | vss | -0.6318 | -0.09782 | 0.1188 | 0.02608 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02 | 1 | 150 (extrapolated) | c2p | -0.1454 | -0.002895 | 0.003734 | 0.0002381 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02 | 1 | 150 (extrapolated) | c2p_en | -1.381 | -0.04102 | 0.04104 | 0.03945 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02 | 1 | 150 (extrapolated) | iovdd | 0.1329 | 0.1529 | 0.1535 | 0.01173 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02 | 1 | 150 (extrapolated) | iovss | -0.002969 | -0.004219 | 0.004259 | 8.306e-06 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02 | 1 | 150 (extrapolated) | pad | -0.05973 | -0.07286 | 0.0737 | 0.002672 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02 | 1 | 150 (extrapolated) | vdd | 1.667 | 0.06606 | 0.06608 | 0.05509 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02 | 1 | 150 (extrapolated) | vss | 0.7025 | -0.09793 | 0.1195 | 0.02809 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02 | 1.26 | 150 (extrapolated) | c2p | -0.1454 | -0.002895 | 0.003734 | 0.0002381 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02 | 1.26 | 150 (extrapolated) | c2p_en | -1.381 | -0.04102 | 0.04104 | 0.03945 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02 | 1.26 | 150 (extrapolated) | iovdd | 0.1399 | 0.1668 | 0.1674 | 0.01354 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02 | 1.26 | 150 (extrapolated) | iovss | -0.002775 | -0.003863 | 0.0039 | 6.919e-06 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02 | 1.26 | 150 (extrapolated) | pad | -0.07408 | -0.08728 | 0.08826 | 0.003794 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02 | 1.26 | 150 (extrapolated) | vdd | 1.667 | 0.06606 | 0.06608 | 0.05509 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02 | 1.26 | 150 (extrapolated) | vss | 0.7025 | -0.09784 | 0.1194 | 0.02808 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02349 | 1 | 150 (extrapolated) | c2p | -0.1358 | -0.002903 | 0.003641 | 0.0002185 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02349 | 1 | 150 (extrapolated) | c2p_en | -1.237 | -0.04098 | 0.041 | 0.0348 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02349 | 1 | 150 (extrapolated) | iovdd | 0.1329 | 0.1529 | 0.1535 | 0.01173 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02349 | 1 | 150 (extrapolated) | iovss | -0.002969 | -0.00422 | 0.004259 | 8.305e-06 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02349 | 1 | 150 (extrapolated) | pad | -0.05974 | -0.07286 | 0.0737 | 0.002672 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02349 | 1 | 150 (extrapolated) | vdd | 1.578 | 0.06583 | 0.06585 | 0.05319 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02349 | 1 | 150 (extrapolated) | vss | -0.6328 | -0.09773 | 0.119 | 0.02676 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02349 | 1.26 | 150 (extrapolated) | c2p | -0.1358 | -0.002903 | 0.003641 | 0.0002184 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02349 | 1.26 | 150 (extrapolated) | c2p_en | -1.237 | -0.04098 | 0.041 | 0.0348 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02349 | 1.26 | 150 (extrapolated) | iovdd | 0.1399 | 0.1668 | 0.1674 | 0.01354 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02349 | 1.26 | 150 (extrapolated) | iovss | -0.002774 | -0.003863 | 0.0039 | 6.918e-06 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02349 | 1.26 | 150 (extrapolated) | pad | -0.07408 | -0.08728 | 0.08826 | 0.003794 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02349 | 1.26 | 150 (extrapolated) | vdd | 1.578 | 0.06583 | 0.06585 | 0.05319 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02349 | 1.26 | 150 (extrapolated) | vss | -0.6328 | -0.09764 | 0.1189 | 0.02675 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02759 | 1 | 150 (extrapolated) | c2p | -0.1274 | -0.002908 | 0.003569 | 0.0002015 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02759 | 1 | 150 (extrapolated) | c2p_en | -1.109 | -0.04093 | 0.04095 | 0.03079 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02759 | 1 | 150 (extrapolated) | iovdd | 0.1329 | 0.1529 | 0.1534 | 0.01173 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02759 | 1 | 150 (extrapolated) | iovss | -0.002969 | -0.004219 | 0.004258 | 8.305e-06 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02759 | 1 | 150 (extrapolated) | pad | -0.05974 | -0.07286 | 0.0737 | 0.002672 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02759 | 1 | 150 (extrapolated) | vdd | 1.496 | 0.06563 | 0.06565 | 0.05146 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02759 | 1 | 150 (extrapolated) | vss | -0.6331 | -0.09757 | 0.1182 | 0.02557 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02759 | 1.26 | 150 (extrapolated) | c2p | -0.1274 | -0.002908 | 0.003569 | 0.0002015 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02759 | 1.26 | 150 (extrapolated) | c2p_en | -1.109 | -0.04093 | 0.04095 | 0.03079 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02759 | 1.26 | 150 (extrapolated) | iovdd | 0.1399 | 0.1668 | 0.1674 | 0.01354 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02759 | 1.26 | 150 (extrapolated) | iovss | -0.002775 | -0.003863 | 0.003899 | 6.918e-06 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02759 | 1.26 | 150 (extrapolated) | pad | -0.07407 | -0.08728 | 0.08826 | 0.003794 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02759 | 1.26 | 150 (extrapolated) | vdd | 1.496 | 0.06563 | 0.06565 | 0.05146 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02759 | 1.26 | 150 (extrapolated) | vss | -0.633 | -0.09748 | 0.1181 | 0.02556 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02 | 1 | 25 | c2p | 0.09848 | 0.003596 | 0.004761 | 0.0003336 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02 | 1 | 25 | c2p_en | -1.266 | -0.03295 | 0.03295 | 0.03081 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02 | 1 | 25 | iovdd | 0.125 | 0.08431 | 0.08522 | 0.006998 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02 | 1 | 25 | iovss | 0.6173 | 0.2719 | 0.277 | 0.1227 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02 | 1 | 25 | pad | 0.2099 | 0.05062 | 0.0531 | 0.005557 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02 | 1 | 25 | vdd | 1.374 | 0.06432 | 0.06433 | 0.04285 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02 | 1 | 25 | vss | -0.8536 | -0.4418 | 0.4578 | 0.2447 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02 | 1.26 | 25 | c2p | 0.09848 | 0.003596 | 0.004761 | 0.0003336 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02 | 1.26 | 25 | c2p_en | -1.266 | -0.03295 | 0.03295 | 0.03081 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02 | 1.26 | 25 | iovdd | 0.1248 | 0.08376 | 0.08466 | 0.00695 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02 | 1.26 | 25 | iovss | 0.6014 | 0.2649 | 0.2698 | 0.1166 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02 | 1.26 | 25 | pad | 0.2193 | 0.05826 | 0.06065 | 0.006857 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02 | 1.26 | 25 | vdd | 1.374 | 0.06432 | 0.06433 | 0.04285 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02 | 1.26 | 25 | vss | -0.8536 | -0.4419 | 0.4579 | 0.2448 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02349 | 1 | 25 | c2p | 0.09852 | 0.003588 | 0.00467 | 0.0003131 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02349 | 1 | 25 | c2p_en | -1.112 | -0.03293 | 0.03293 | 0.02683 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02349 | 1 | 25 | iovdd | 0.125 | 0.08431 | 0.0852 | 0.006997 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02349 | 1 | 25 | iovss | 0.6173 | 0.2719 | 0.277 | 0.1227 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02349 | 1 | 25 | pad | 0.21 | 0.05062 | 0.0531 | 0.005557 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02349 | 1 | 25 | vdd | 1.254 | 0.0642 | 0.06421 | 0.04108 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02349 | 1 | 25 | vss | -0.8457 | -0.4417 | 0.4574 | 0.2439 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02349 | 1.26 | 25 | c2p | 0.09852 | 0.003588 | 0.00467 | 0.0003131 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02349 | 1.26 | 25 | c2p_en | -1.112 | -0.03293 | 0.03293 | 0.02683 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02349 | 1.26 | 25 | iovdd | 0.1248 | 0.08376 | 0.08465 | 0.00695 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02349 | 1.26 | 25 | iovss | 0.6014 | 0.2649 | 0.2698 | 0.1166 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02349 | 1.26 | 25 | pad | 0.2191 | 0.05826 | 0.06064 | 0.006857 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02349 | 1.26 | 25 | vdd | 1.254 | 0.0642 | 0.06421 | 0.04108 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02349 | 1.26 | 25 | vss | -0.8457 | -0.4418 | 0.4575 | 0.244 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02759 | 1 | 25 | c2p | 0.09844 | 0.003582 | 0.004531 | 0.0002965 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02759 | 1 | 25 | c2p_en | -0.9782 | -0.03291 | 0.03291 | 0.02342 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02759 | 1 | 25 | iovdd | 0.125 | 0.08431 | 0.08518 | 0.006996 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02759 | 1 | 25 | iovss | 0.6173 | 0.2719 | 0.277 | 0.1227 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02759 | 1 | 25 | pad | 0.2099 | 0.05062 | 0.0531 | 0.005557 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02759 | 1 | 25 | vdd | 1.143 | 0.0641 | 0.06411 | 0.03947 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02759 | 1 | 25 | vss | -0.8459 | -0.4416 | 0.4566 | 0.2432 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02759 | 1.26 | 25 | c2p | 0.09844 | 0.003582 | 0.004531 | 0.0002965 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02759 | 1.26 | 25 | c2p_en | -0.9782 | -0.03291 | 0.03291 | 0.02342 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02759 | 1.26 | 25 | iovdd | 0.1248 | 0.08376 | 0.08462 | 0.006949 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02759 | 1.26 | 25 | iovss | 0.6014 | 0.2649 | 0.2698 | 0.1166 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02759 | 1.26 | 25 | pad | 0.2193 | 0.05826 | 0.06065 | 0.006857 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02759 | 1.26 | 25 | vdd | 1.143 | 0.0641 | 0.06411 | 0.03947 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02759 | 1.26 | 25 | vss | -0.8459 | -0.4417 | 0.4567 | 0.2433 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02 | 1 | 85 | c2p | 0.09188 | 0.003572 | 0.004693 | 0.0003114 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02 | 1 | 85 | c2p_en | -1.251 | -0.03295 | 0.03295 | 0.03078 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02 | 1 | 85 | iovdd | 0.1128 | 0.08732 | 0.08821 | 0.00646 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02 | 1 | 85 | iovss | 0.5362 | 0.2711 | 0.2759 | 0.1056 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02 | 1 | 85 | pad | 0.1627 | 0.05204 | 0.05431 | 0.004717 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02 | 1 | 85 | vdd | 1.343 | 0.06454 | 0.06455 | 0.04196 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02 | 1 | 85 | vss | -0.8174 | -0.4456 | 0.4615 | 0.2173 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02 | 1.26 | 85 | c2p | 0.09188 | 0.003572 | 0.004693 | 0.0003114 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02 | 1.26 | 85 | c2p_en | -1.251 | -0.03295 | 0.03295 | 0.03078 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02 | 1.26 | 85 | iovdd | 0.1127 | 0.08676 | 0.08764 | 0.006416 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02 | 1.26 | 85 | iovss | 0.5216 | 0.2637 | 0.2684 | 0.09999 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02 | 1.26 | 85 | pad | 0.1717 | 0.06005 | 0.06225 | 0.005936 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02 | 1.26 | 85 | vdd | 1.343 | 0.06454 | 0.06455 | 0.04196 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02 | 1.26 | 85 | vss | -0.8174 | -0.4457 | 0.4616 | 0.2174 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02349 | 1 | 85 | c2p | 0.09188 | 0.003565 | 0.004604 | 0.0002912 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02349 | 1 | 85 | c2p_en | -1.099 | -0.03292 | 0.03292 | 0.0268 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02349 | 1 | 85 | iovdd | 0.1128 | 0.08732 | 0.08817 | 0.00646 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02349 | 1 | 85 | iovss | 0.5362 | 0.2711 | 0.2759 | 0.1056 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02349 | 1 | 85 | pad | 0.1627 | 0.05203 | 0.05431 | 0.004717 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02349 | 1 | 85 | vdd | 1.225 | 0.06443 | 0.06443 | 0.04023 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02349 | 1 | 85 | vss | -0.8169 | -0.4455 | 0.4611 | 0.2165 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02349 | 1.26 | 85 | c2p | 0.09188 | 0.003565 | 0.004604 | 0.0002912 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02349 | 1.26 | 85 | c2p_en | -1.099 | -0.03292 | 0.03292 | 0.0268 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02349 | 1.26 | 85 | iovdd | 0.1127 | 0.08676 | 0.08761 | 0.006416 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02349 | 1.26 | 85 | iovss | 0.5216 | 0.2637 | 0.2684 | 0.09999 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02349 | 1.26 | 85 | pad | 0.1718 | 0.06005 | 0.06224 | 0.005936 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02349 | 1.26 | 85 | vdd | 1.225 | 0.06443 | 0.06443 | 0.04023 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02349 | 1.26 | 85 | vss | -0.8169 | -0.4456 | 0.4612 | 0.2166 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02759 | 1 | 85 | c2p | 0.09172 | 0.00356 | 0.004462 | 0.0002748 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02759 | 1 | 85 | c2p_en | -0.9656 | -0.0329 | 0.0329 | 0.02339 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02759 | 1 | 85 | iovdd | 0.1128 | 0.08733 | 0.08818 | 0.006459 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02759 | 1 | 85 | iovss | 0.5362 | 0.2711 | 0.2759 | 0.1056 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02759 | 1 | 85 | pad | 0.1627 | 0.05203 | 0.0543 | 0.004717 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02759 | 1 | 85 | vdd | 1.116 | 0.06433 | 0.06434 | 0.03866 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02759 | 1 | 85 | vss | -0.8085 | -0.4455 | 0.4603 | 0.2158 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02759 | 1.26 | 85 | c2p | 0.09172 | 0.00356 | 0.004462 | 0.0002748 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02759 | 1.26 | 85 | c2p_en | -0.9656 | -0.0329 | 0.0329 | 0.02339 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02759 | 1.26 | 85 | iovdd | 0.1127 | 0.08676 | 0.08761 | 0.006415 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02759 | 1.26 | 85 | iovss | 0.5216 | 0.2637 | 0.2684 | 0.09999 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02759 | 1.26 | 85 | pad | 0.1718 | 0.06005 | 0.06224 | 0.005936 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02759 | 1.26 | 85 | vdd | 1.116 | 0.06433 | 0.06434 | 0.03866 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02759 | 1.26 | 85 | vss | -0.8085 | -0.4455 | 0.4604 | 0.216 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02 | 1 | 125 | c2p | 0.08784 | 0.003559 | 0.004653 | 0.0002962 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02 | 1 | 125 | c2p_en | -1.243 | -0.03298 | 0.03299 | 0.03088 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02 | 1 | 125 | iovdd | 0.1063 | 0.08968 | 0.09056 | 0.00621 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02 | 1 | 125 | iovss | 0.4883 | 0.2713 | 0.276 | 0.09571 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02 | 1 | 125 | pad | 0.1365 | 0.05263 | 0.05476 | 0.00419 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02 | 1 | 125 | vdd | 1.329 | 0.06485 | 0.06486 | 0.0417 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02 | 1 | 125 | vss | -0.7922 | -0.4491 | 0.4648 | 0.2014 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02 | 1.26 | 125 | c2p | 0.08784 | 0.003559 | 0.004653 | 0.0002962 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02 | 1.26 | 125 | c2p_en | -1.243 | -0.03298 | 0.03299 | 0.03088 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02 | 1.26 | 125 | iovdd | 0.1062 | 0.08912 | 0.09 | 0.006168 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02 | 1.26 | 125 | iovss | 0.4746 | 0.2638 | 0.2682 | 0.0905 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02 | 1.26 | 125 | pad | 0.1453 | 0.06084 | 0.06291 | 0.005339 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02 | 1.26 | 125 | vdd | 1.329 | 0.06485 | 0.06486 | 0.0417 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02 | 1.26 | 125 | vss | -0.7922 | -0.4492 | 0.4649 | 0.2015 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02349 | 1 | 125 | c2p | 0.08779 | 0.003553 | 0.004557 | 0.0002761 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02349 | 1 | 125 | c2p_en | -1.092 | -0.03295 | 0.03296 | 0.02689 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02349 | 1 | 125 | iovdd | 0.1063 | 0.08968 | 0.09051 | 0.006209 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02349 | 1 | 125 | iovss | 0.4883 | 0.2713 | 0.276 | 0.09571 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02349 | 1 | 125 | pad | 0.1365 | 0.05263 | 0.05476 | 0.00419 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02349 | 1 | 125 | vdd | 1.212 | 0.06474 | 0.06474 | 0.03998 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02349 | 1 | 125 | vss | -0.7953 | -0.449 | 0.4643 | 0.2006 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02349 | 1.26 | 125 | c2p | 0.08779 | 0.003553 | 0.004557 | 0.0002761 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02349 | 1.26 | 125 | c2p_en | -1.092 | -0.03295 | 0.03296 | 0.02689 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02349 | 1.26 | 125 | iovdd | 0.1062 | 0.08912 | 0.08995 | 0.006168 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02349 | 1.26 | 125 | iovss | 0.4746 | 0.2638 | 0.2682 | 0.0905 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02349 | 1.26 | 125 | pad | 0.1453 | 0.06084 | 0.06291 | 0.005339 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02349 | 1.26 | 125 | vdd | 1.212 | 0.06474 | 0.06474 | 0.03998 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02349 | 1.26 | 125 | vss | -0.7953 | -0.4491 | 0.4644 | 0.2007 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02759 | 1 | 125 | c2p | 0.08761 | 0.003548 | 0.00441 | 0.0002599 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02759 | 1 | 125 | c2p_en | -0.9595 | -0.03292 | 0.03293 | 0.02346 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02759 | 1 | 125 | iovdd | 0.1063 | 0.08968 | 0.0905 | 0.006209 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02759 | 1 | 125 | iovss | 0.4883 | 0.2713 | 0.2759 | 0.09571 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02759 | 1 | 125 | pad | 0.1365 | 0.05263 | 0.05476 | 0.004189 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02759 | 1 | 125 | vdd | 1.104 | 0.06464 | 0.06465 | 0.03843 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02759 | 1 | 125 | vss | -0.7915 | -0.4489 | 0.4636 | 0.1999 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02759 | 1.26 | 125 | c2p | 0.08761 | 0.003548 | 0.00441 | 0.0002599 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02759 | 1.26 | 125 | c2p_en | -0.9595 | -0.03292 | 0.03293 | 0.02346 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02759 | 1.26 | 125 | iovdd | 0.1062 | 0.08912 | 0.08993 | 0.006167 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02759 | 1.26 | 125 | iovss | 0.4746 | 0.2638 | 0.2682 | 0.0905 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02759 | 1.26 | 125 | pad | 0.1453 | 0.06084 | 0.06291 | 0.005339 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02759 | 1.26 | 125 | vdd | 1.104 | 0.06464 | 0.06465 | 0.03843 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02759 | 1.26 | 125 | vss | -0.7915 | -0.449 | 0.4637 | 0.2 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02 | 1 | 150 (extrapolated) | c2p | -0.08614 | 0.003555 | 0.004629 | 0.0002867 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02 | 1 | 150 (extrapolated) | c2p_en | -1.239 | -0.033 | 0.03302 | 0.03098 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02 | 1 | 150 (extrapolated) | iovdd | 0.1029 | 0.09137 | 0.09224 | 0.006099 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02 | 1 | 150 (extrapolated) | iovss | 0.4607 | 0.2718 | 0.2763 | 0.09016 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02 | 1 | 150 (extrapolated) | pad | 0.1221 | 0.05286 | 0.05491 | 0.003876 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02 | 1 | 150 (extrapolated) | vdd | 1.322 | 0.06512 | 0.06513 | 0.04167 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02 | 1 | 150 (extrapolated) | vss | -0.7775 | -0.4517 | 0.4673 | 0.1924 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02 | 1.26 | 150 (extrapolated) | c2p | -0.08614 | 0.003555 | 0.00463 | 0.0002867 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02 | 1.26 | 150 (extrapolated) | c2p_en | -1.239 | -0.033 | 0.03302 | 0.03098 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02 | 1.26 | 150 (extrapolated) | iovdd | 0.1027 | 0.09081 | 0.09168 | 0.006058 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02 | 1.26 | 150 (extrapolated) | iovss | 0.4476 | 0.2641 | 0.2684 | 0.08518 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02 | 1.26 | 150 (extrapolated) | pad | 0.1309 | 0.06118 | 0.06318 | 0.004978 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02 | 1.26 | 150 (extrapolated) | vdd | 1.322 | 0.06512 | 0.06513 | 0.04167 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02 | 1.26 | 150 (extrapolated) | vss | -0.7775 | -0.4517 | 0.4674 | 0.1925 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02349 | 1 | 150 (extrapolated) | c2p | 0.08538 | 0.00355 | 0.004527 | 0.0002668 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02349 | 1 | 150 (extrapolated) | c2p_en | -1.089 | -0.03297 | 0.03299 | 0.02698 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02349 | 1 | 150 (extrapolated) | iovdd | 0.1029 | 0.09137 | 0.0922 | 0.006098 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02349 | 1 | 150 (extrapolated) | iovss | 0.4607 | 0.2718 | 0.2763 | 0.09016 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02349 | 1 | 150 (extrapolated) | pad | 0.1221 | 0.05286 | 0.05491 | 0.003876 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02349 | 1 | 150 (extrapolated) | vdd | 1.205 | 0.065 | 0.06501 | 0.03996 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02349 | 1 | 150 (extrapolated) | vss | -0.7821 | -0.4516 | 0.4668 | 0.1916 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02349 | 1.26 | 150 (extrapolated) | c2p | 0.08538 | 0.00355 | 0.004527 | 0.0002668 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02349 | 1.26 | 150 (extrapolated) | c2p_en | -1.089 | -0.03297 | 0.03299 | 0.02698 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02349 | 1.26 | 150 (extrapolated) | iovdd | 0.1027 | 0.09081 | 0.09164 | 0.006058 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02349 | 1.26 | 150 (extrapolated) | iovss | 0.4476 | 0.2641 | 0.2684 | 0.08518 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02349 | 1.26 | 150 (extrapolated) | pad | 0.1308 | 0.06118 | 0.06318 | 0.004978 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02349 | 1.26 | 150 (extrapolated) | vdd | 1.205 | 0.065 | 0.06501 | 0.03996 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02349 | 1.26 | 150 (extrapolated) | vss | -0.7821 | -0.4517 | 0.4669 | 0.1917 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02759 | 1 | 150 (extrapolated) | c2p | 0.08524 | 0.003545 | 0.004376 | 0.0002507 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02759 | 1 | 150 (extrapolated) | c2p_en | -0.9565 | -0.03295 | 0.03297 | 0.02354 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02759 | 1 | 150 (extrapolated) | iovdd | 0.1029 | 0.09137 | 0.09216 | 0.006097 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02759 | 1 | 150 (extrapolated) | iovss | 0.4607 | 0.2718 | 0.2763 | 0.09016 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02759 | 1 | 150 (extrapolated) | pad | 0.1221 | 0.05286 | 0.05491 | 0.003876 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02759 | 1 | 150 (extrapolated) | vdd | 1.098 | 0.06491 | 0.06492 | 0.03841 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02759 | 1 | 150 (extrapolated) | vss | -0.7805 | -0.4515 | 0.466 | 0.1909 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02759 | 1.26 | 150 (extrapolated) | c2p | 0.08524 | 0.003545 | 0.004377 | 0.0002507 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02759 | 1.26 | 150 (extrapolated) | c2p_en | -0.9565 | -0.03295 | 0.03297 | 0.02354 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02759 | 1.26 | 150 (extrapolated) | iovdd | 0.1027 | 0.09081 | 0.0916 | 0.006057 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02759 | 1.26 | 150 (extrapolated) | iovss | 0.4476 | 0.2641 | 0.2684 | 0.08518 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02759 | 1.26 | 150 (extrapolated) | pad | 0.1308 | 0.06118 | 0.06318 | 0.004978 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02759 | 1.26 | 150 (extrapolated) | vdd | 1.098 | 0.06491 | 0.06492 | 0.03841 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02759 | 1.26 | 150 (extrapolated) | vss | -0.7805 | -0.4516 | 0.4661 | 0.191 | 0 |
