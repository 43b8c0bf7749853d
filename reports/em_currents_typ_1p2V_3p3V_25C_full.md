# Electromigration currents at typ_1p2V_3p3V_25C

Written by `padrate write` from the store of a full build (padrate build): 360 events in 24514 CPU seconds. Each event is one input edge, simulated until its window closes (README, Electromigration events), with every pin's current taken from its own source, the output's from its load capacitor. Average, absolute-average and RMS currents are given at the reference frequency of 100 MHz (spec/em.toml), the event repeating at that frequency; the peak does not depend on it. Currents are into the cell. Temperatures outside the device models' stated range, -40 to 125 C, are marked extrapolated.

- `padrate em` simulated 180 of these events again at 25 C, cells: all, in 7613 CPU seconds and 2146 s on 4 workers.
- `padrate em` simulated 180 of these events again at 85 C, cells: all, in 16901 CPU seconds and 2330 s on 8 workers.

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
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut4mA.01c2p | 18 | 12 | 0 | fast 1.5e-08/3e-08: 1, fast 1e-08/2e-08: 4, fast 1e-09/2e-09: 4, fast 2e-09/4e-09: 3 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut4mA.10c2p | 18 | 18 | 0 | alternate 1.5e-08/3e-08: 1, alternate 5e-09/1e-08: 9, loose 1e-08/2e-08: 8 |
| `(01 pad -> 01 p2c)` sg13g2_IOPadIn.01pad | 18 | 15 | 0 | fast 1e-09/2e-09: 3, loose 1.5e-08/3e-08: 3, loose 1e-08/2e-08: 6, loose 5e-09/1e-08: 3 |
| `(10 pad -> 10 p2c)` sg13g2_IOPadIn.10pad | 18 | 2 | 0 | fast 1e-09/2e-09: 1, fast 2e-09/4e-09: 1 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut30mA.01c2p | 18 | 12 | 0 | fast 1.5e-08/3e-08: 1, fast 1e-08/2e-08: 1, fast 1e-08/3e-08: 1, fast 2e-09/4e-09: 6, fast 5e-09/1e-08: 3 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut30mA.10c2p | 18 | 15 | 0 | loose 1e-08/2e-08: 4, loose 2e-08/3e-08: 3, loose 5e-09/1e-08: 8 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 18 | 15 | 0 | fast 1.5e-08/3e-08: 1, fast 1e-09/2e-09: 3, fast 2e-09/4e-09: 8, fast 5e-09/1e-08: 1, loose 1e-08/3e-08: 1, loose 5e-09/1e-08: 1 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 18 | 15 | 0 | loose 1e-08/2e-08: 6, loose 5e-09/1e-08: 9 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 18 | 12 | 12 | none |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 18 | 15 | 0 | loose 1e-08/2e-08: 6, loose 5e-09/1e-08: 9 |
| `(10 c2p_en)` sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 18 | 18 | 0 | fast 1e-09/2e-09: 18 |
| `(10 c2p_en)` sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 18 | 18 | 0 | fast 1e-09/2e-09: 18 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadInOut30mA.01c2p.c2p_en1 | 18 | 12 | 0 | alternate 5e-09/1e-08: 1, loose 1.5e-08/3e-08: 3, loose 1e-08/2e-08: 6, loose 5e-09/1e-08: 2 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadInOut30mA.10c2p.c2p_en1 | 18 | 12 | 0 | alternate 1e-08/2e-08: 4, loose 1e-08/2e-08: 5, loose 5e-09/1e-08: 3 |
| `(01 c2p_en)` sg13g2_IOPadInOut30mA.01c2p_en.c2p1 | 18 | 9 | 0 | loose 1.5e-08/3e-08: 3, loose 1e-08/2e-08: 3, loose 5e-09/1e-08: 3 |
| `(01 c2p_en)` sg13g2_IOPadInOut30mA.01c2p_en.c2p0 | 18 | 6 | 0 | loose 1e-08/2e-08: 3, loose 5e-09/1e-08: 3 |
| `(10 c2p_en)` sg13g2_IOPadInOut30mA.10c2p_en.c2p1 | 18 | 18 | 0 | fast 1e-09/2e-09: 18 |
| `(10 c2p_en)` sg13g2_IOPadInOut30mA.10c2p_en.c2p0 | 18 | 18 | 0 | fast 1e-09/2e-09: 18 |
| `(01 pad -> 01 p2c)` sg13g2_IOPadInOut30mA.01pad.c2p_en0.c2p0 | 18 | 14 | 0 | fast 1e-09/2e-09: 3, loose 1.5e-08/3e-08: 2, loose 1e-08/2e-08: 6, loose 5e-09/1e-08: 3 |
| `(10 pad -> 10 p2c)` sg13g2_IOPadInOut30mA.10pad.c2p_en0.c2p0 | 18 | 0 | 0 | none |

Events left out: 104, since no recipe closed their windows or, where said, their added charge passed its bound. None is given a value.
- sg13g2_IOPadOut4mA.01c2p slew 0.02 ns, load 3 pF, 85 C
- sg13g2_IOPadOut4mA.01c2p slew 0.02 ns, load 10 pF, 85 C
- sg13g2_IOPadOut4mA.01c2p slew 0.33 ns, load 3 pF, 85 C: pad: the charge added past the window's end is 5.67 percent of its charge, against 5.5
- sg13g2_IOPadOut4mA.01c2p slew 0.33 ns, load 10 pF, 85 C
- sg13g2_IOPadOut4mA.01c2p slew 2.5 ns, load 3 pF, 85 C: pad: the charge added past the window's end is 6.39 percent of its charge, against 5.5
- sg13g2_IOPadOut4mA.01c2p slew 2.5 ns, load 10 pF, 85 C
- sg13g2_IOPadIn.01pad slew 3.5 ns, load 0.024 pF, 85 C
- sg13g2_IOPadIn.01pad slew 3.5 ns, load 0.096 pF, 85 C
- sg13g2_IOPadIn.01pad slew 3.5 ns, load 0.24 pF, 85 C
- sg13g2_IOPadIn.10pad slew 0.12 ns, load 0.024 pF, 25 C
- sg13g2_IOPadIn.10pad slew 0.12 ns, load 0.096 pF, 25 C
- sg13g2_IOPadIn.10pad slew 0.6 ns, load 0.024 pF, 25 C
- sg13g2_IOPadIn.10pad slew 0.6 ns, load 0.096 pF, 25 C
- sg13g2_IOPadIn.10pad slew 0.6 ns, load 0.24 pF, 25 C: p2c: the charge added past the window's end is 5.90 percent of its charge, against 5.5
- sg13g2_IOPadIn.10pad slew 3.5 ns, load 0.024 pF, 25 C
- sg13g2_IOPadIn.10pad slew 3.5 ns, load 0.096 pF, 25 C
- sg13g2_IOPadIn.10pad slew 0.12 ns, load 0.024 pF, 85 C
- sg13g2_IOPadIn.10pad slew 0.12 ns, load 0.096 pF, 85 C
- sg13g2_IOPadIn.10pad slew 0.12 ns, load 0.24 pF, 85 C
- sg13g2_IOPadIn.10pad slew 0.6 ns, load 0.024 pF, 85 C
- sg13g2_IOPadIn.10pad slew 0.6 ns, load 0.096 pF, 85 C
- sg13g2_IOPadIn.10pad slew 0.6 ns, load 0.24 pF, 85 C
- sg13g2_IOPadIn.10pad slew 3.5 ns, load 0.024 pF, 85 C
- sg13g2_IOPadIn.10pad slew 3.5 ns, load 0.096 pF, 85 C
- sg13g2_IOPadIn.10pad slew 3.5 ns, load 0.24 pF, 85 C
- sg13g2_IOPadOut30mA.01c2p slew 0.02 ns, load 14 pF, 85 C
- sg13g2_IOPadOut30mA.01c2p slew 0.02 ns, load 30 pF, 85 C
- sg13g2_IOPadOut30mA.01c2p slew 0.33 ns, load 14 pF, 85 C
- sg13g2_IOPadOut30mA.01c2p slew 0.33 ns, load 30 pF, 85 C
- sg13g2_IOPadOut30mA.01c2p slew 2.5 ns, load 14 pF, 85 C
- sg13g2_IOPadOut30mA.01c2p slew 2.5 ns, load 30 pF, 85 C
- sg13g2_IOPadOut30mA.10c2p slew 0.02 ns, load 2 pF, 85 C
- sg13g2_IOPadOut30mA.10c2p slew 0.33 ns, load 2 pF, 85 C
- sg13g2_IOPadOut30mA.10c2p slew 2.5 ns, load 2 pF, 85 C
- sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 slew 0.02 ns, load 10 pF, 85 C
- sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 slew 0.33 ns, load 10 pF, 85 C
- sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 slew 2.5 ns, load 10 pF, 85 C
- sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 slew 0.02 ns, load 1 pF, 85 C
- sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 slew 0.33 ns, load 1 pF, 85 C
- sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 slew 2.5 ns, load 1 pF, 85 C
- sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 slew 0.02 ns, load 3 pF, 85 C
- sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 slew 0.02 ns, load 10 pF, 85 C
- sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 slew 0.33 ns, load 3 pF, 85 C
- sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 slew 0.33 ns, load 10 pF, 85 C
- sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 slew 2.5 ns, load 3 pF, 85 C
- sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 slew 2.5 ns, load 10 pF, 85 C
- sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 slew 0.02 ns, load 1 pF, 85 C
- sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 slew 0.33 ns, load 1 pF, 85 C
- sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 slew 2.5 ns, load 1 pF, 85 C
- sg13g2_IOPadInOut30mA.01c2p.c2p_en1 slew 0.02 ns, load 3 pF, 85 C
- sg13g2_IOPadInOut30mA.01c2p.c2p_en1 slew 0.02 ns, load 10 pF, 85 C
- sg13g2_IOPadInOut30mA.01c2p.c2p_en1 slew 0.33 ns, load 3 pF, 85 C
- sg13g2_IOPadInOut30mA.01c2p.c2p_en1 slew 0.33 ns, load 10 pF, 85 C
- sg13g2_IOPadInOut30mA.01c2p.c2p_en1 slew 2.5 ns, load 3 pF, 85 C
- sg13g2_IOPadInOut30mA.01c2p.c2p_en1 slew 2.5 ns, load 10 pF, 85 C
- sg13g2_IOPadInOut30mA.10c2p.c2p_en1 slew 0.02 ns, load 1 pF, 85 C
- sg13g2_IOPadInOut30mA.10c2p.c2p_en1 slew 0.02 ns, load 3 pF, 85 C
- sg13g2_IOPadInOut30mA.10c2p.c2p_en1 slew 0.33 ns, load 1 pF, 85 C
- sg13g2_IOPadInOut30mA.10c2p.c2p_en1 slew 0.33 ns, load 3 pF, 85 C
- sg13g2_IOPadInOut30mA.10c2p.c2p_en1 slew 2.5 ns, load 1 pF, 85 C
- sg13g2_IOPadInOut30mA.10c2p.c2p_en1 slew 2.5 ns, load 3 pF, 85 C
- sg13g2_IOPadInOut30mA.01c2p_en.c2p1 slew 0.02 ns, load 1 pF, 85 C
- sg13g2_IOPadInOut30mA.01c2p_en.c2p1 slew 0.02 ns, load 3 pF, 85 C
- sg13g2_IOPadInOut30mA.01c2p_en.c2p1 slew 0.02 ns, load 10 pF, 85 C
- sg13g2_IOPadInOut30mA.01c2p_en.c2p1 slew 0.33 ns, load 1 pF, 85 C
- sg13g2_IOPadInOut30mA.01c2p_en.c2p1 slew 0.33 ns, load 3 pF, 85 C
- sg13g2_IOPadInOut30mA.01c2p_en.c2p1 slew 0.33 ns, load 10 pF, 85 C
- sg13g2_IOPadInOut30mA.01c2p_en.c2p1 slew 2.5 ns, load 1 pF, 85 C
- sg13g2_IOPadInOut30mA.01c2p_en.c2p1 slew 2.5 ns, load 3 pF, 85 C
- sg13g2_IOPadInOut30mA.01c2p_en.c2p1 slew 2.5 ns, load 10 pF, 85 C
- sg13g2_IOPadInOut30mA.01c2p_en.c2p0 slew 0.02 ns, load 1 pF, 25 C
- sg13g2_IOPadInOut30mA.01c2p_en.c2p0 slew 0.02 ns, load 3 pF, 25 C
- sg13g2_IOPadInOut30mA.01c2p_en.c2p0 slew 0.33 ns, load 1 pF, 25 C
- sg13g2_IOPadInOut30mA.01c2p_en.c2p0 slew 0.33 ns, load 3 pF, 25 C
- sg13g2_IOPadInOut30mA.01c2p_en.c2p0 slew 2.5 ns, load 1 pF, 25 C
- sg13g2_IOPadInOut30mA.01c2p_en.c2p0 slew 2.5 ns, load 3 pF, 25 C
- sg13g2_IOPadInOut30mA.01c2p_en.c2p0 slew 0.02 ns, load 1 pF, 85 C
- sg13g2_IOPadInOut30mA.01c2p_en.c2p0 slew 0.02 ns, load 3 pF, 85 C
- sg13g2_IOPadInOut30mA.01c2p_en.c2p0 slew 0.33 ns, load 1 pF, 85 C
- sg13g2_IOPadInOut30mA.01c2p_en.c2p0 slew 0.33 ns, load 3 pF, 85 C
- sg13g2_IOPadInOut30mA.01c2p_en.c2p0 slew 2.5 ns, load 1 pF, 85 C
- sg13g2_IOPadInOut30mA.01c2p_en.c2p0 slew 2.5 ns, load 3 pF, 85 C
- sg13g2_IOPadInOut30mA.01pad.c2p_en0.c2p0 slew 0.6 ns, load 0.096 pF, 85 C
- sg13g2_IOPadInOut30mA.01pad.c2p_en0.c2p0 slew 3.5 ns, load 0.024 pF, 85 C
- sg13g2_IOPadInOut30mA.01pad.c2p_en0.c2p0 slew 3.5 ns, load 0.096 pF, 85 C
- sg13g2_IOPadInOut30mA.01pad.c2p_en0.c2p0 slew 3.5 ns, load 0.24 pF, 85 C
- sg13g2_IOPadInOut30mA.10pad.c2p_en0.c2p0 slew 0.12 ns, load 0.024 pF, 25 C
- sg13g2_IOPadInOut30mA.10pad.c2p_en0.c2p0 slew 0.12 ns, load 0.096 pF, 25 C
- sg13g2_IOPadInOut30mA.10pad.c2p_en0.c2p0 slew 0.12 ns, load 0.24 pF, 25 C
- sg13g2_IOPadInOut30mA.10pad.c2p_en0.c2p0 slew 0.6 ns, load 0.024 pF, 25 C
- sg13g2_IOPadInOut30mA.10pad.c2p_en0.c2p0 slew 0.6 ns, load 0.096 pF, 25 C
- sg13g2_IOPadInOut30mA.10pad.c2p_en0.c2p0 slew 0.6 ns, load 0.24 pF, 25 C
- sg13g2_IOPadInOut30mA.10pad.c2p_en0.c2p0 slew 3.5 ns, load 0.024 pF, 25 C
- sg13g2_IOPadInOut30mA.10pad.c2p_en0.c2p0 slew 3.5 ns, load 0.096 pF, 25 C
- sg13g2_IOPadInOut30mA.10pad.c2p_en0.c2p0 slew 3.5 ns, load 0.24 pF, 25 C
- sg13g2_IOPadInOut30mA.10pad.c2p_en0.c2p0 slew 0.12 ns, load 0.024 pF, 85 C
- sg13g2_IOPadInOut30mA.10pad.c2p_en0.c2p0 slew 0.12 ns, load 0.096 pF, 85 C
- sg13g2_IOPadInOut30mA.10pad.c2p_en0.c2p0 slew 0.12 ns, load 0.24 pF, 85 C
- sg13g2_IOPadInOut30mA.10pad.c2p_en0.c2p0 slew 0.6 ns, load 0.024 pF, 85 C
- sg13g2_IOPadInOut30mA.10pad.c2p_en0.c2p0 slew 0.6 ns, load 0.096 pF, 85 C
- sg13g2_IOPadInOut30mA.10pad.c2p_en0.c2p0 slew 0.6 ns, load 0.24 pF, 85 C
- sg13g2_IOPadInOut30mA.10pad.c2p_en0.c2p0 slew 3.5 ns, load 0.024 pF, 85 C
- sg13g2_IOPadInOut30mA.10pad.c2p_en0.c2p0 slew 3.5 ns, load 0.096 pF, 85 C
- sg13g2_IOPadInOut30mA.10pad.c2p_en0.c2p0 slew 3.5 ns, load 0.24 pF, 85 C

## Own capacitance of the driven output

The output pin's capacitance at its final rail, with the driver holding it there, from the pin's small-signal admittance at the event's temperature (README, Electromigration events). Past the window's end each pin takes its part to that pin's rail times the output's distance to its rail, and the carrying supply the load and the parts to every other rail.

| vector | temperature (C) | own capacitance (pF) |
|---|---|---|
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut4mA.01c2p | 25 | 0.1537 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut4mA.01c2p | 85 | 0.1597 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut4mA.10c2p | 25 | 0.1287 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut4mA.10c2p | 85 | 0.1331 |
| `(01 pad -> 01 p2c)` sg13g2_IOPadIn.01pad | 25 | 0.0076 |
| `(01 pad -> 01 p2c)` sg13g2_IOPadIn.01pad | 85 | 0.0076 |
| `(10 pad -> 10 p2c)` sg13g2_IOPadIn.10pad | 25 | 0.0067 |
| `(10 pad -> 10 p2c)` sg13g2_IOPadIn.10pad | 85 | 0.0067 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut30mA.01c2p | 25 | 0.4836 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut30mA.01c2p | 85 | 0.4940 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut30mA.10c2p | 25 | 0.2924 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut30mA.10c2p | 85 | 0.2981 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 25 | 0.3060 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 85 | 0.3140 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 25 | 0.2043 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 85 | 0.2092 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 25 | 0.3060 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 85 | 0.3140 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 25 | 0.2043 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 85 | 0.2092 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadInOut30mA.01c2p.c2p_en1 | 25 | 0.5056 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadInOut30mA.01c2p.c2p_en1 | 85 | 0.5165 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadInOut30mA.10c2p.c2p_en1 | 25 | 0.3100 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadInOut30mA.10c2p.c2p_en1 | 85 | 0.3158 |
| `(01 c2p_en)` sg13g2_IOPadInOut30mA.01c2p_en.c2p1 | 25 | 0.5056 |
| `(01 c2p_en)` sg13g2_IOPadInOut30mA.01c2p_en.c2p1 | 85 | 0.5165 |
| `(01 c2p_en)` sg13g2_IOPadInOut30mA.01c2p_en.c2p0 | 25 | 0.3100 |
| `(01 c2p_en)` sg13g2_IOPadInOut30mA.01c2p_en.c2p0 | 85 | 0.3158 |
| `(01 pad -> 01 p2c)` sg13g2_IOPadInOut30mA.01pad.c2p_en0.c2p0 | 25 | 0.0076 |
| `(01 pad -> 01 p2c)` sg13g2_IOPadInOut30mA.01pad.c2p_en0.c2p0 | 85 | 0.0076 |
| `(10 pad -> 10 p2c)` sg13g2_IOPadInOut30mA.10pad.c2p_en0.c2p0 | 25 | 0.0067 |
| `(10 pad -> 10 p2c)` sg13g2_IOPadInOut30mA.10pad.c2p_en0.c2p0 | 85 | 0.0067 |

## Checks

| check | worst | bound |
|---|---|---|
| charges of all pins of an event added up, as a share of the largest | 0.407 % | 1 % |
| output pin's charge over the window against the load times its voltage change | 0.1102 % | 0.5 % |
| charge added past the window's end on the output and carrying pins, as a share of the pin's charge | 5.18 % (sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 pad) | 5.5 % |

## Path currents

Each path on the pin that carries it alone; average, absolute average and RMS at 100 MHz.

| vector | slew (ns) | load (pF) | temperature (C) | path | pin | peak (mA) | charge (pC) | charge as magnitude (pC) | squared-current integral (mA^2 ns) | average (mA) | absolute average (mA) | RMS (mA) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut4mA.01c2p | 0.02 | 1 | 25 | short_circuit_rise | iovss | 0.2404 | -0.1128 | 0.2219 | 0.03085 | -0.01128 | 0.02219 | 0.05554 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut4mA.01c2p | 0.02 | 1 | 25 | charge | pad | -3.439 | -3.3 | 3.342 | 8.321 | -0.33 | 0.3342 | 0.9122 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut4mA.01c2p | 0.02 | 1 | 25 | core_supply | vdd | -0.7062 | -0.008797 | 0.0139 | 0.007192 | -0.0008797 | 0.00139 | 0.02682 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut4mA.01c2p | 0.02 | 1 | 25 | gate_drive | vss | -2.315 | -0.5518 | 0.5518 | 0.3429 | -0.05518 | 0.05518 | 0.1852 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut4mA.01c2p | 0.02 | 3 | 25 | short_circuit_rise | iovss | 0.2154 | -0.1186 | 0.217 | 0.0159 | -0.01186 | 0.0217 | 0.03987 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut4mA.01c2p | 0.02 | 3 | 25 | charge | pad | -3.784 | -9.9 | 9.954 | 28.17 | -0.99 | 0.9954 | 1.678 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut4mA.01c2p | 0.02 | 3 | 25 | core_supply | vdd | -0.7062 | -0.008796 | 0.0139 | 0.007192 | -0.0008796 | 0.00139 | 0.02682 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut4mA.01c2p | 0.02 | 3 | 25 | gate_drive | vss | -2.315 | -0.5533 | 0.5533 | 0.3393 | -0.05533 | 0.05533 | 0.1842 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut4mA.01c2p | 0.02 | 10 | 25 | short_circuit_rise | iovss | 0.2068 | -0.1051 | 0.1994 | 0.007834 | -0.01051 | 0.01994 | 0.02799 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut4mA.01c2p | 0.02 | 10 | 25 | charge | pad | -3.922 | -33 | 33.06 | 98.21 | -3.3 | 3.306 | 3.134 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut4mA.01c2p | 0.02 | 10 | 25 | core_supply | vdd | -0.7062 | -0.008794 | 0.0139 | 0.007192 | -0.0008794 | 0.00139 | 0.02682 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut4mA.01c2p | 0.02 | 10 | 25 | gate_drive | vss | -2.315 | -0.571 | 0.571 | 0.3384 | -0.0571 | 0.0571 | 0.184 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut4mA.01c2p | 0.33 | 1 | 25 | short_circuit_rise | iovss | 0.2404 | -0.1128 | 0.2216 | 0.03084 | -0.01128 | 0.02216 | 0.05553 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut4mA.01c2p | 0.33 | 1 | 25 | charge | pad | -3.439 | -3.3 | 3.341 | 8.321 | -0.33 | 0.3341 | 0.9122 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut4mA.01c2p | 0.33 | 1 | 25 | core_supply | vdd | 0.05941 | -0.006079 | 0.01462 | 0.0006441 | -0.0006079 | 0.001462 | 0.008025 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut4mA.01c2p | 0.33 | 1 | 25 | gate_drive | vss | -1.035 | -0.5596 | 0.5596 | 0.3001 | -0.05596 | 0.05596 | 0.1732 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut4mA.01c2p | 0.33 | 3 | 25 | short_circuit_rise | iovss | 0.2154 | -0.1185 | 0.2167 | 0.01589 | -0.01185 | 0.02167 | 0.03986 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut4mA.01c2p | 0.33 | 3 | 25 | charge | pad | -3.784 | -9.9 | 9.953 | 28.17 | -0.99 | 0.9953 | 1.678 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut4mA.01c2p | 0.33 | 3 | 25 | core_supply | vdd | 0.05941 | -0.006078 | 0.01462 | 0.0006441 | -0.0006078 | 0.001462 | 0.008025 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut4mA.01c2p | 0.33 | 3 | 25 | gate_drive | vss | -1.035 | -0.5611 | 0.5611 | 0.2965 | -0.05611 | 0.05611 | 0.1722 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut4mA.01c2p | 0.33 | 10 | 25 | short_circuit_rise | iovss | 0.2068 | -0.1051 | 0.199 | 0.007826 | -0.01051 | 0.0199 | 0.02797 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut4mA.01c2p | 0.33 | 10 | 25 | charge | pad | -3.922 | -33 | 33.06 | 98.21 | -3.3 | 3.306 | 3.134 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut4mA.01c2p | 0.33 | 10 | 25 | core_supply | vdd | 0.05941 | -0.006076 | 0.01462 | 0.0006441 | -0.0006076 | 0.001462 | 0.008025 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut4mA.01c2p | 0.33 | 10 | 25 | gate_drive | vss | -1.035 | -0.5788 | 0.5788 | 0.2956 | -0.05788 | 0.05788 | 0.1719 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut4mA.01c2p | 2.5 | 1 | 25 | short_circuit_rise | iovss | 0.2404 | -0.1127 | 0.2213 | 0.03083 | -0.01127 | 0.02213 | 0.05553 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut4mA.01c2p | 2.5 | 1 | 25 | charge | pad | -3.439 | -3.3 | 3.341 | 8.321 | -0.33 | 0.3341 | 0.9122 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut4mA.01c2p | 2.5 | 1 | 25 | core_supply | vdd | 0.0972 | 0.04679 | 0.06319 | 0.003975 | 0.004679 | 0.006319 | 0.01994 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut4mA.01c2p | 2.5 | 1 | 25 | gate_drive | vss | -1.035 | -0.6705 | 0.6705 | 0.3057 | -0.06705 | 0.06705 | 0.1748 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut4mA.01c2p | 2.5 | 3 | 25 | short_circuit_rise | iovss | 0.2154 | -0.1185 | 0.2164 | 0.01589 | -0.01185 | 0.02164 | 0.03986 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut4mA.01c2p | 2.5 | 3 | 25 | charge | pad | -3.784 | -9.9 | 9.953 | 28.17 | -0.99 | 0.9953 | 1.678 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut4mA.01c2p | 2.5 | 3 | 25 | core_supply | vdd | 0.0972 | 0.04679 | 0.06319 | 0.003975 | 0.004679 | 0.006319 | 0.01994 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut4mA.01c2p | 2.5 | 3 | 25 | gate_drive | vss | -1.035 | -0.672 | 0.672 | 0.3021 | -0.0672 | 0.0672 | 0.1738 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut4mA.01c2p | 2.5 | 10 | 25 | short_circuit_rise | iovss | 0.2068 | -0.1051 | 0.1987 | 0.007823 | -0.01051 | 0.01987 | 0.02797 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut4mA.01c2p | 2.5 | 10 | 25 | charge | pad | -3.922 | -33 | 33.06 | 98.21 | -3.3 | 3.306 | 3.134 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut4mA.01c2p | 2.5 | 10 | 25 | core_supply | vdd | 0.0972 | 0.04679 | 0.06319 | 0.003975 | 0.004679 | 0.006319 | 0.01994 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut4mA.01c2p | 2.5 | 10 | 25 | gate_drive | vss | -1.035 | -0.6897 | 0.6897 | 0.3012 | -0.06897 | 0.06897 | 0.1735 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut4mA.01c2p | 0.02 | 1 | 85 | short_circuit_rise | iovss | -0.1867 | -0.1743 | 0.1429 | 0.01942 | -0.01743 | 0.01429 | 0.04407 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut4mA.01c2p | 0.02 | 1 | 85 | charge | pad | -2.996 | -3.3 | 3.34 | 7.251 | -0.33 | 0.334 | 0.8515 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut4mA.01c2p | 0.02 | 1 | 85 | core_supply | vdd | -0.6976 | -0.008784 | 0.01372 | 0.007038 | -0.0008784 | 0.001372 | 0.02653 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut4mA.01c2p | 0.02 | 1 | 85 | gate_drive | vss | -2.205 | -0.4643 | 0.4643 | 0.3129 | -0.04643 | 0.04643 | 0.1769 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut4mA.01c2p | 0.33 | 1 | 85 | short_circuit_rise | iovss | -0.1758 | -0.1554 | 0.1655 | 0.02252 | -0.01554 | 0.01655 | 0.04745 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut4mA.01c2p | 0.33 | 1 | 85 | charge | pad | -3.005 | -3.3 | 3.339 | 7.281 | -0.33 | 0.3339 | 0.8533 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut4mA.01c2p | 0.33 | 1 | 85 | core_supply | vdd | 0.08018 | -0.002538 | 0.01609 | 0.0008543 | -0.0002538 | 0.001609 | 0.009243 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut4mA.01c2p | 0.33 | 1 | 85 | gate_drive | vss | -0.9099 | -0.5114 | 0.5114 | 0.2735 | -0.05114 | 0.05114 | 0.1654 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut4mA.01c2p | 2.5 | 1 | 85 | short_circuit_rise | iovss | 0.2029 | -0.1182 | 0.2248 | 0.02796 | -0.01182 | 0.02248 | 0.05288 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut4mA.01c2p | 2.5 | 1 | 85 | charge | pad | -3.023 | -3.3 | 3.339 | 7.316 | -0.33 | 0.3339 | 0.8553 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut4mA.01c2p | 2.5 | 1 | 85 | core_supply | vdd | 0.1338 | 0.07951 | 0.09297 | 0.008241 | 0.007951 | 0.009297 | 0.02871 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut4mA.01c2p | 2.5 | 1 | 85 | gate_drive | vss | -0.9096 | -0.7068 | 0.7068 | 0.2821 | -0.07068 | 0.07068 | 0.168 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut4mA.10c2p | 0.02 | 1 | 25 | short_circuit_fall | iovdd | 1.081 | 0.6173 | 0.6185 | 0.3361 | 0.06173 | 0.06185 | 0.1833 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut4mA.10c2p | 0.02 | 1 | 25 | discharge | pad | 3.476 | 3.3 | 3.325 | 8.724 | 0.33 | 0.3325 | 0.934 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut4mA.10c2p | 0.02 | 1 | 25 | core_supply | vdd | 1.964 | 0.04004 | 0.04007 | 0.03928 | 0.004004 | 0.004007 | 0.06267 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut4mA.10c2p | 0.02 | 3 | 25 | short_circuit_fall | iovdd | 0.8534 | 0.5937 | 0.5948 | 0.239 | 0.05937 | 0.05948 | 0.1546 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut4mA.10c2p | 0.02 | 3 | 25 | discharge | pad | 3.784 | 9.9 | 9.932 | 29.49 | 0.99 | 0.9932 | 1.717 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut4mA.10c2p | 0.02 | 3 | 25 | core_supply | vdd | 1.964 | 0.04005 | 0.04008 | 0.03928 | 0.004005 | 0.004008 | 0.06267 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut4mA.10c2p | 0.02 | 10 | 25 | short_circuit_fall | iovdd | 0.8133 | 0.5742 | 0.5753 | 0.2013 | 0.05742 | 0.05753 | 0.1419 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut4mA.10c2p | 0.02 | 10 | 25 | discharge | pad | 3.918 | 33 | 33.04 | 102.8 | 3.3 | 3.304 | 3.206 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut4mA.10c2p | 0.02 | 10 | 25 | core_supply | vdd | 1.964 | 0.04005 | 0.04009 | 0.03928 | 0.004005 | 0.004009 | 0.06267 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut4mA.10c2p | 0.33 | 1 | 25 | short_circuit_fall | iovdd | 1.081 | 0.6115 | 0.6122 | 0.3336 | 0.06115 | 0.06122 | 0.1826 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut4mA.10c2p | 0.33 | 1 | 25 | discharge | pad | 3.476 | 3.3 | 3.325 | 8.725 | 0.33 | 0.3325 | 0.9341 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut4mA.10c2p | 0.33 | 1 | 25 | core_supply | vdd | 0.3448 | 0.04521 | 0.04523 | 0.008137 | 0.004521 | 0.004523 | 0.02853 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut4mA.10c2p | 0.33 | 3 | 25 | short_circuit_fall | iovdd | 0.8536 | 0.5877 | 0.5885 | 0.2363 | 0.05877 | 0.05885 | 0.1537 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut4mA.10c2p | 0.33 | 3 | 25 | discharge | pad | 3.784 | 9.9 | 9.932 | 29.49 | 0.99 | 0.9932 | 1.717 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut4mA.10c2p | 0.33 | 3 | 25 | core_supply | vdd | 0.3448 | 0.04522 | 0.04523 | 0.008137 | 0.004522 | 0.004523 | 0.02853 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut4mA.10c2p | 0.33 | 10 | 25 | short_circuit_fall | iovdd | 0.814 | 0.5682 | 0.569 | 0.1986 | 0.05682 | 0.0569 | 0.1409 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut4mA.10c2p | 0.33 | 10 | 25 | discharge | pad | 3.918 | 33 | 33.03 | 102.8 | 3.3 | 3.303 | 3.206 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut4mA.10c2p | 0.33 | 10 | 25 | core_supply | vdd | 0.3448 | 0.04522 | 0.04525 | 0.008137 | 0.004522 | 0.004525 | 0.02853 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut4mA.10c2p | 2.5 | 1 | 25 | short_circuit_fall | iovdd | 1.081 | 0.6038 | 0.6047 | 0.329 | 0.06038 | 0.06047 | 0.1814 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut4mA.10c2p | 2.5 | 1 | 25 | discharge | pad | 3.476 | 3.3 | 3.325 | 8.726 | 0.33 | 0.3325 | 0.9341 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut4mA.10c2p | 2.5 | 1 | 25 | core_supply | vdd | 0.1603 | 0.09936 | 0.09937 | 0.009394 | 0.009936 | 0.009937 | 0.03065 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut4mA.10c2p | 2.5 | 3 | 25 | short_circuit_fall | iovdd | 0.8526 | 0.5798 | 0.5807 | 0.2311 | 0.05798 | 0.05807 | 0.152 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut4mA.10c2p | 2.5 | 3 | 25 | discharge | pad | 3.784 | 9.9 | 9.931 | 29.49 | 0.99 | 0.9931 | 1.717 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut4mA.10c2p | 2.5 | 3 | 25 | core_supply | vdd | 0.1603 | 0.09936 | 0.09936 | 0.009394 | 0.009936 | 0.009936 | 0.03065 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut4mA.10c2p | 2.5 | 10 | 25 | short_circuit_fall | iovdd | 0.8131 | 0.56 | 0.5608 | 0.193 | 0.056 | 0.05608 | 0.1389 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut4mA.10c2p | 2.5 | 10 | 25 | discharge | pad | 3.918 | 33 | 33.03 | 102.8 | 3.3 | 3.303 | 3.206 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut4mA.10c2p | 2.5 | 10 | 25 | core_supply | vdd | 0.1603 | 0.09937 | 0.09937 | 0.009394 | 0.009937 | 0.009937 | 0.03065 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut4mA.10c2p | 0.02 | 1 | 85 | short_circuit_fall | iovdd | 0.9458 | 0.6277 | 0.6289 | 0.2996 | 0.06277 | 0.06289 | 0.1731 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut4mA.10c2p | 0.02 | 1 | 85 | discharge | pad | 2.958 | 3.3 | 3.324 | 7.341 | 0.33 | 0.3324 | 0.8568 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut4mA.10c2p | 0.02 | 1 | 85 | core_supply | vdd | 1.911 | 0.04036 | 0.04037 | 0.03856 | 0.004036 | 0.004037 | 0.0621 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut4mA.10c2p | 0.02 | 3 | 85 | short_circuit_fall | iovdd | 0.7434 | 0.6083 | 0.6094 | 0.213 | 0.06083 | 0.06094 | 0.1459 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut4mA.10c2p | 0.02 | 3 | 85 | discharge | pad | 3.248 | 9.9 | 9.931 | 24.95 | 0.99 | 0.9931 | 1.58 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut4mA.10c2p | 0.02 | 3 | 85 | core_supply | vdd | 1.911 | 0.04037 | 0.04037 | 0.03856 | 0.004037 | 0.004037 | 0.0621 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut4mA.10c2p | 0.02 | 10 | 85 | short_circuit_fall | iovdd | 0.7084 | 0.5947 | 0.5958 | 0.179 | 0.05947 | 0.05958 | 0.1338 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut4mA.10c2p | 0.02 | 10 | 85 | discharge | pad | 3.373 | 33 | 33.03 | 87.08 | 3.3 | 3.303 | 2.951 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut4mA.10c2p | 0.02 | 10 | 85 | core_supply | vdd | 1.911 | 0.0404 | 0.0404 | 0.03856 | 0.00404 | 0.00404 | 0.0621 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut4mA.10c2p | 0.33 | 1 | 85 | short_circuit_fall | iovdd | 0.9458 | 0.6225 | 0.6233 | 0.2976 | 0.06225 | 0.06233 | 0.1725 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut4mA.10c2p | 0.33 | 1 | 85 | discharge | pad | 2.957 | 3.3 | 3.324 | 7.343 | 0.33 | 0.3324 | 0.8569 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut4mA.10c2p | 0.33 | 1 | 85 | core_supply | vdd | 0.361 | 0.04888 | 0.04888 | 0.009403 | 0.004888 | 0.004888 | 0.03066 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut4mA.10c2p | 0.33 | 3 | 85 | short_circuit_fall | iovdd | 0.7435 | 0.6033 | 0.6041 | 0.211 | 0.06033 | 0.06041 | 0.1453 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut4mA.10c2p | 0.33 | 3 | 85 | discharge | pad | 3.247 | 9.9 | 9.931 | 24.95 | 0.99 | 0.9931 | 1.58 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut4mA.10c2p | 0.33 | 3 | 85 | core_supply | vdd | 0.361 | 0.04889 | 0.04889 | 0.009403 | 0.004889 | 0.004889 | 0.03066 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut4mA.10c2p | 0.33 | 10 | 85 | short_circuit_fall | iovdd | 0.7088 | 0.5894 | 0.5901 | 0.1769 | 0.05894 | 0.05901 | 0.133 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut4mA.10c2p | 0.33 | 10 | 85 | discharge | pad | 3.373 | 33 | 33.03 | 87.08 | 3.3 | 3.303 | 2.951 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut4mA.10c2p | 0.33 | 10 | 85 | core_supply | vdd | 0.361 | 0.04891 | 0.04892 | 0.009403 | 0.004891 | 0.004892 | 0.03066 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut4mA.10c2p | 2.5 | 1 | 85 | short_circuit_fall | iovdd | 0.9458 | 0.6169 | 0.6176 | 0.2935 | 0.06169 | 0.06176 | 0.1713 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut4mA.10c2p | 2.5 | 1 | 85 | discharge | pad | 2.948 | 3.3 | 3.324 | 7.311 | 0.33 | 0.3324 | 0.8551 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut4mA.10c2p | 2.5 | 1 | 85 | core_supply | vdd | 0.1944 | 0.1317 | 0.1317 | 0.01529 | 0.01317 | 0.01317 | 0.03911 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut4mA.10c2p | 2.5 | 3 | 85 | short_circuit_fall | iovdd | 0.7427 | 0.5967 | 0.5975 | 0.2064 | 0.05967 | 0.05975 | 0.1437 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut4mA.10c2p | 2.5 | 3 | 85 | discharge | pad | 3.247 | 9.9 | 9.931 | 24.95 | 0.99 | 0.9931 | 1.58 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut4mA.10c2p | 2.5 | 3 | 85 | core_supply | vdd | 0.1944 | 0.1318 | 0.1318 | 0.0153 | 0.01318 | 0.01318 | 0.03911 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut4mA.10c2p | 2.5 | 10 | 85 | short_circuit_fall | iovdd | 0.7084 | 0.583 | 0.5838 | 0.1721 | 0.0583 | 0.05838 | 0.1312 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut4mA.10c2p | 2.5 | 10 | 85 | discharge | pad | 3.373 | 33 | 33.03 | 87.07 | 3.3 | 3.303 | 2.951 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut4mA.10c2p | 2.5 | 10 | 85 | core_supply | vdd | 0.1944 | 0.1318 | 0.1318 | 0.0153 | 0.01318 | 0.01318 | 0.03911 |
| `(01 pad -> 01 p2c)` sg13g2_IOPadIn.01pad | 0.12 | 0.024 | 25 | p2c_stage | p2c | -0.5005 | -0.02877 | 0.03123 | 0.01135 | -0.002877 | 0.003123 | 0.0337 |
| `(01 pad -> 01 p2c)` sg13g2_IOPadIn.01pad | 0.12 | 0.096 | 25 | p2c_stage | p2c | -0.7688 | -0.1152 | 0.1205 | 0.0677 | -0.01152 | 0.01205 | 0.08228 |
| `(01 pad -> 01 p2c)` sg13g2_IOPadIn.01pad | 0.12 | 0.24 | 25 | p2c_stage | p2c | -0.8782 | -0.288 | 0.2947 | 0.1873 | -0.0288 | 0.02947 | 0.1369 |
| `(01 pad -> 01 p2c)` sg13g2_IOPadIn.01pad | 0.6 | 0.024 | 25 | p2c_stage | p2c | -0.4258 | -0.0288 | 0.02979 | 0.009094 | -0.00288 | 0.002979 | 0.03016 |
| `(01 pad -> 01 p2c)` sg13g2_IOPadIn.01pad | 0.6 | 0.096 | 25 | p2c_stage | p2c | -0.7198 | -0.1152 | 0.1178 | 0.06169 | -0.01152 | 0.01178 | 0.07855 |
| `(01 pad -> 01 p2c)` sg13g2_IOPadIn.01pad | 0.6 | 0.24 | 25 | p2c_stage | p2c | -0.8371 | -0.288 | 0.2921 | 0.1783 | -0.0288 | 0.02921 | 0.1335 |
| `(01 pad -> 01 p2c)` sg13g2_IOPadIn.01pad | 3.5 | 0.024 | 25 | p2c_stage | p2c | -0.2395 | -0.0288 | 0.02905 | 0.004971 | -0.00288 | 0.002905 | 0.0223 |
| `(01 pad -> 01 p2c)` sg13g2_IOPadIn.01pad | 3.5 | 0.096 | 25 | p2c_stage | p2c | -0.5754 | -0.1152 | 0.1161 | 0.04739 | -0.01152 | 0.01161 | 0.06884 |
| `(01 pad -> 01 p2c)` sg13g2_IOPadIn.01pad | 3.5 | 0.24 | 25 | p2c_stage | p2c | -0.7706 | -0.288 | 0.2897 | 0.16 | -0.0288 | 0.02897 | 0.1265 |
| `(01 pad -> 01 p2c)` sg13g2_IOPadIn.01pad | 0.12 | 0.024 | 85 | p2c_stage | p2c | -0.4639 | -0.02877 | 0.03097 | 0.01053 | -0.002877 | 0.003097 | 0.03245 |
| `(01 pad -> 01 p2c)` sg13g2_IOPadIn.01pad | 0.12 | 0.096 | 85 | p2c_stage | p2c | -0.7464 | -0.1152 | 0.1203 | 0.06455 | -0.01152 | 0.01203 | 0.08034 |
| `(01 pad -> 01 p2c)` sg13g2_IOPadIn.01pad | 0.12 | 0.24 | 85 | p2c_stage | p2c | -0.8508 | -0.288 | 0.2945 | 0.1798 | -0.0288 | 0.02945 | 0.1341 |
| `(01 pad -> 01 p2c)` sg13g2_IOPadIn.01pad | 0.6 | 0.024 | 85 | p2c_stage | p2c | -0.391 | -0.0288 | 0.02964 | 0.008286 | -0.00288 | 0.002964 | 0.02879 |
| `(01 pad -> 01 p2c)` sg13g2_IOPadIn.01pad | 0.6 | 0.096 | 85 | p2c_stage | p2c | -0.6782 | -0.1152 | 0.1175 | 0.05781 | -0.01152 | 0.01175 | 0.07603 |
| `(01 pad -> 01 p2c)` sg13g2_IOPadIn.01pad | 0.6 | 0.24 | 85 | p2c_stage | p2c | -0.7989 | -0.288 | 0.2917 | 0.1695 | -0.0288 | 0.02917 | 0.1302 |
| `(10 pad -> 10 p2c)` sg13g2_IOPadIn.10pad | 0.12 | 0.24 | 25 | p2c_stage | p2c | 0.8515 | 0.288 | 0.2932 | 0.1886 | 0.0288 | 0.02932 | 0.1373 |
| `(10 pad -> 10 p2c)` sg13g2_IOPadIn.10pad | 3.5 | 0.24 | 25 | p2c_stage | p2c | 0.8486 | 0.288 | 0.2901 | 0.186 | 0.0288 | 0.02901 | 0.1364 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut30mA.01c2p | 0.02 | 2 | 25 | short_circuit_rise | iovss | 0.8436 | 0.1678 | 0.562 | 0.2601 | 0.01678 | 0.0562 | 0.1613 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut30mA.01c2p | 0.02 | 2 | 25 | charge | pad | -10.93 | -6.6 | 6.666 | 50.96 | -0.66 | 0.6666 | 2.257 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut30mA.01c2p | 0.02 | 2 | 25 | core_supply | vdd | -0.7061 | -0.008793 | 0.0139 | 0.007191 | -0.0008793 | 0.00139 | 0.02682 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut30mA.01c2p | 0.02 | 2 | 25 | gate_drive | vss | -2.32 | -2.65 | 2.65 | 2.995 | -0.265 | 0.265 | 0.5473 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut30mA.01c2p | 0.02 | 14 | 25 | short_circuit_rise | iovss | 0.6203 | 0.1727 | 0.5874 | 0.1829 | 0.01727 | 0.05874 | 0.1352 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut30mA.01c2p | 0.02 | 14 | 25 | charge | pad | -23.81 | -46.2 | 46.42 | 795.6 | -4.62 | 4.642 | 8.92 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut30mA.01c2p | 0.02 | 14 | 25 | core_supply | vdd | -0.7061 | -0.008793 | 0.0139 | 0.007191 | -0.0008793 | 0.00139 | 0.02682 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut30mA.01c2p | 0.02 | 14 | 25 | gate_drive | vss | -2.32 | -2.587 | 2.587 | 2.726 | -0.2587 | 0.2587 | 0.5221 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut30mA.01c2p | 0.02 | 30 | 25 | short_circuit_rise | iovss | 0.5393 | 0.1544 | 0.5692 | 0.152 | 0.01544 | 0.05692 | 0.1233 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut30mA.01c2p | 0.02 | 30 | 25 | charge | pad | -27 | -99 | 99.27 | 1966 | -9.9 | 9.927 | 14.02 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut30mA.01c2p | 0.02 | 30 | 25 | core_supply | vdd | -0.7061 | -0.008792 | 0.0139 | 0.007191 | -0.0008792 | 0.00139 | 0.02682 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut30mA.01c2p | 0.02 | 30 | 25 | gate_drive | vss | -2.32 | -2.636 | 2.636 | 2.64 | -0.2636 | 0.2636 | 0.5138 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut30mA.01c2p | 0.33 | 2 | 25 | short_circuit_rise | iovss | 0.8436 | 0.1679 | 0.5619 | 0.2601 | 0.01679 | 0.05619 | 0.1613 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut30mA.01c2p | 0.33 | 2 | 25 | charge | pad | -10.93 | -6.6 | 6.666 | 50.96 | -0.66 | 0.6666 | 2.257 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut30mA.01c2p | 0.33 | 2 | 25 | core_supply | vdd | 0.05947 | -0.006079 | 0.01462 | 0.0006441 | -0.0006079 | 0.001462 | 0.008025 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut30mA.01c2p | 0.33 | 2 | 25 | gate_drive | vss | -1.799 | -2.658 | 2.658 | 2.953 | -0.2658 | 0.2658 | 0.5434 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut30mA.01c2p | 0.33 | 14 | 25 | short_circuit_rise | iovss | 0.6203 | 0.1728 | 0.5871 | 0.1829 | 0.01728 | 0.05871 | 0.1352 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut30mA.01c2p | 0.33 | 14 | 25 | charge | pad | -23.81 | -46.2 | 46.42 | 795.6 | -4.62 | 4.642 | 8.92 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut30mA.01c2p | 0.33 | 14 | 25 | core_supply | vdd | 0.05947 | -0.006079 | 0.01462 | 0.0006441 | -0.0006079 | 0.001462 | 0.008025 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut30mA.01c2p | 0.33 | 14 | 25 | gate_drive | vss | -1.798 | -2.595 | 2.595 | 2.683 | -0.2595 | 0.2595 | 0.518 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut30mA.01c2p | 0.33 | 30 | 25 | short_circuit_rise | iovss | 0.5393 | 0.1545 | 0.5689 | 0.152 | 0.01545 | 0.05689 | 0.1233 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut30mA.01c2p | 0.33 | 30 | 25 | charge | pad | -27 | -99 | 99.27 | 1966 | -9.9 | 9.927 | 14.02 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut30mA.01c2p | 0.33 | 30 | 25 | core_supply | vdd | 0.05947 | -0.006078 | 0.01462 | 0.000644 | -0.0006078 | 0.001462 | 0.008025 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut30mA.01c2p | 0.33 | 30 | 25 | gate_drive | vss | -1.798 | -2.643 | 2.643 | 2.597 | -0.2643 | 0.2643 | 0.5096 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut30mA.01c2p | 2.5 | 2 | 25 | short_circuit_rise | iovss | 0.8436 | 0.168 | 0.5613 | 0.26 | 0.0168 | 0.05613 | 0.1613 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut30mA.01c2p | 2.5 | 2 | 25 | charge | pad | -10.93 | -6.6 | 6.665 | 50.96 | -0.66 | 0.6665 | 2.257 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut30mA.01c2p | 2.5 | 2 | 25 | core_supply | vdd | 0.0972 | 0.04679 | 0.06318 | 0.003975 | 0.004679 | 0.006318 | 0.01994 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut30mA.01c2p | 2.5 | 2 | 25 | gate_drive | vss | -1.799 | -2.769 | 2.769 | 2.958 | -0.2769 | 0.2769 | 0.5439 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut30mA.01c2p | 2.5 | 14 | 25 | short_circuit_rise | iovss | 0.6203 | 0.1728 | 0.5869 | 0.1829 | 0.01728 | 0.05869 | 0.1353 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut30mA.01c2p | 2.5 | 14 | 25 | charge | pad | -23.81 | -46.2 | 46.42 | 795.6 | -4.62 | 4.642 | 8.92 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut30mA.01c2p | 2.5 | 14 | 25 | core_supply | vdd | 0.0972 | 0.04679 | 0.06318 | 0.003975 | 0.004679 | 0.006318 | 0.01994 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut30mA.01c2p | 2.5 | 14 | 25 | gate_drive | vss | -1.798 | -2.706 | 2.706 | 2.689 | -0.2706 | 0.2706 | 0.5185 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut30mA.01c2p | 2.5 | 30 | 25 | short_circuit_rise | iovss | 0.5393 | 0.1545 | 0.5686 | 0.152 | 0.01545 | 0.05686 | 0.1233 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut30mA.01c2p | 2.5 | 30 | 25 | charge | pad | -27 | -99 | 99.27 | 1966 | -9.9 | 9.927 | 14.02 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut30mA.01c2p | 2.5 | 30 | 25 | core_supply | vdd | 0.0972 | 0.04679 | 0.06318 | 0.003975 | 0.004679 | 0.006318 | 0.01994 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut30mA.01c2p | 2.5 | 30 | 25 | gate_drive | vss | -1.798 | -2.754 | 2.754 | 2.603 | -0.2754 | 0.2754 | 0.5102 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut30mA.01c2p | 0.02 | 2 | 85 | short_circuit_rise | iovss | 0.7122 | 0.1438 | 0.546 | 0.2119 | 0.01438 | 0.0546 | 0.1456 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut30mA.01c2p | 0.02 | 2 | 85 | charge | pad | -9.572 | -6.6 | 6.667 | 44.65 | -0.66 | 0.6667 | 2.113 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut30mA.01c2p | 0.02 | 2 | 85 | core_supply | vdd | -0.6974 | -0.00862 | 0.01388 | 0.007037 | -0.000862 | 0.001388 | 0.02653 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut30mA.01c2p | 0.02 | 2 | 85 | gate_drive | vss | -2.21 | -2.672 | 2.672 | 2.685 | -0.2672 | 0.2672 | 0.5182 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut30mA.01c2p | 0.33 | 2 | 85 | short_circuit_rise | iovss | 0.7122 | 0.141 | 0.5427 | 0.2123 | 0.0141 | 0.05427 | 0.1457 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut30mA.01c2p | 0.33 | 2 | 85 | charge | pad | -9.578 | -6.6 | 6.666 | 44.67 | -0.66 | 0.6666 | 2.114 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut30mA.01c2p | 0.33 | 2 | 85 | core_supply | vdd | 0.08016 | -0.002419 | 0.01621 | 0.0008542 | -0.0002419 | 0.001621 | 0.009242 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut30mA.01c2p | 0.33 | 2 | 85 | gate_drive | vss | -1.607 | -2.682 | 2.682 | 2.645 | -0.2682 | 0.2682 | 0.5143 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut30mA.01c2p | 2.5 | 2 | 85 | short_circuit_rise | iovss | 0.7123 | 0.1483 | 0.5499 | 0.2111 | 0.01483 | 0.05499 | 0.1453 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut30mA.01c2p | 2.5 | 2 | 85 | charge | pad | -9.564 | -6.6 | 6.666 | 44.6 | -0.66 | 0.6666 | 2.112 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut30mA.01c2p | 2.5 | 2 | 85 | core_supply | vdd | 0.1338 | 0.07953 | 0.09298 | 0.008241 | 0.007953 | 0.009298 | 0.02871 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadOut30mA.01c2p | 2.5 | 2 | 85 | gate_drive | vss | -1.607 | -2.818 | 2.818 | 2.656 | -0.2818 | 0.2818 | 0.5154 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut30mA.10c2p | 0.02 | 2 | 25 | short_circuit_fall | iovdd | 16.58 | 16.73 | 16.73 | 195.6 | 1.673 | 1.673 | 4.423 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut30mA.10c2p | 0.02 | 2 | 25 | discharge | pad | 7.81 | 6.6 | 6.643 | 33.75 | 0.66 | 0.6643 | 1.837 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut30mA.10c2p | 0.02 | 2 | 25 | core_supply | vdd | 1.964 | 0.04003 | 0.04008 | 0.0393 | 0.004003 | 0.004008 | 0.06269 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut30mA.10c2p | 0.02 | 14 | 25 | short_circuit_fall | iovdd | 9.824 | 10.65 | 10.65 | 71.39 | 1.065 | 1.065 | 2.672 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut30mA.10c2p | 0.02 | 14 | 25 | discharge | pad | 23.46 | 46.2 | 46.31 | 796.9 | 4.62 | 4.631 | 8.927 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut30mA.10c2p | 0.02 | 14 | 25 | core_supply | vdd | 1.964 | 0.04003 | 0.04006 | 0.03929 | 0.004003 | 0.004006 | 0.06269 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut30mA.10c2p | 0.02 | 30 | 25 | short_circuit_fall | iovdd | 6.711 | 7.952 | 7.953 | 35.49 | 0.7952 | 0.7953 | 1.884 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut30mA.10c2p | 0.02 | 30 | 25 | discharge | pad | 27.45 | 99 | 99.12 | 2048 | 9.9 | 9.912 | 14.31 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut30mA.10c2p | 0.02 | 30 | 25 | core_supply | vdd | 1.964 | 0.04004 | 0.04007 | 0.03929 | 0.004004 | 0.004007 | 0.06269 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut30mA.10c2p | 0.33 | 2 | 25 | short_circuit_fall | iovdd | 16.58 | 16.75 | 16.75 | 195.8 | 1.675 | 1.675 | 4.425 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut30mA.10c2p | 0.33 | 2 | 25 | discharge | pad | 7.797 | 6.6 | 6.643 | 33.7 | 0.66 | 0.6643 | 1.836 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut30mA.10c2p | 0.33 | 2 | 25 | core_supply | vdd | 0.3448 | 0.04521 | 0.04524 | 0.008143 | 0.004521 | 0.004524 | 0.02854 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut30mA.10c2p | 0.33 | 14 | 25 | short_circuit_fall | iovdd | 9.833 | 10.66 | 10.66 | 71.55 | 1.066 | 1.066 | 2.675 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut30mA.10c2p | 0.33 | 14 | 25 | discharge | pad | 23.46 | 46.2 | 46.31 | 796.7 | 4.62 | 4.631 | 8.926 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut30mA.10c2p | 0.33 | 14 | 25 | core_supply | vdd | 0.3448 | 0.0452 | 0.04521 | 0.008143 | 0.00452 | 0.004521 | 0.02854 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut30mA.10c2p | 0.33 | 30 | 25 | short_circuit_fall | iovdd | 6.717 | 7.956 | 7.957 | 35.57 | 0.7956 | 0.7957 | 1.886 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut30mA.10c2p | 0.33 | 30 | 25 | discharge | pad | 27.45 | 99 | 99.12 | 2048 | 9.9 | 9.912 | 14.31 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut30mA.10c2p | 0.33 | 30 | 25 | core_supply | vdd | 0.3448 | 0.04521 | 0.04523 | 0.008143 | 0.004521 | 0.004523 | 0.02854 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut30mA.10c2p | 2.5 | 2 | 25 | short_circuit_fall | iovdd | 16.61 | 16.77 | 16.77 | 196.6 | 1.677 | 1.677 | 4.434 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut30mA.10c2p | 2.5 | 2 | 25 | discharge | pad | 7.796 | 6.6 | 6.643 | 33.69 | 0.66 | 0.6643 | 1.835 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut30mA.10c2p | 2.5 | 2 | 25 | core_supply | vdd | 0.1603 | 0.09937 | 0.0994 | 0.009404 | 0.009937 | 0.00994 | 0.03067 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut30mA.10c2p | 2.5 | 14 | 25 | short_circuit_fall | iovdd | 9.85 | 10.67 | 10.68 | 71.86 | 1.067 | 1.068 | 2.681 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut30mA.10c2p | 2.5 | 14 | 25 | discharge | pad | 23.45 | 46.2 | 46.31 | 796.4 | 4.62 | 4.631 | 8.924 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut30mA.10c2p | 2.5 | 14 | 25 | core_supply | vdd | 0.1603 | 0.09936 | 0.09937 | 0.009404 | 0.009936 | 0.009937 | 0.03067 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut30mA.10c2p | 2.5 | 30 | 25 | short_circuit_fall | iovdd | 6.727 | 7.965 | 7.966 | 35.7 | 0.7965 | 0.7966 | 1.89 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut30mA.10c2p | 2.5 | 30 | 25 | discharge | pad | 27.45 | 99 | 99.12 | 2048 | 9.9 | 9.912 | 14.31 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut30mA.10c2p | 2.5 | 30 | 25 | core_supply | vdd | 0.1603 | 0.09937 | 0.09938 | 0.009404 | 0.009937 | 0.009938 | 0.03067 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut30mA.10c2p | 0.02 | 14 | 85 | short_circuit_fall | iovdd | 8.471 | 10.52 | 10.52 | 60.62 | 1.052 | 1.052 | 2.462 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut30mA.10c2p | 0.02 | 14 | 85 | discharge | pad | 19.95 | 46.2 | 46.3 | 676.3 | 4.62 | 4.63 | 8.224 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut30mA.10c2p | 0.02 | 14 | 85 | core_supply | vdd | 1.911 | 0.04036 | 0.04037 | 0.03857 | 0.004036 | 0.004037 | 0.06211 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut30mA.10c2p | 0.02 | 30 | 85 | short_circuit_fall | iovdd | 5.764 | 7.882 | 7.883 | 30.09 | 0.7882 | 0.7883 | 1.735 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut30mA.10c2p | 0.02 | 30 | 85 | discharge | pad | 23.44 | 99 | 99.12 | 1735 | 9.9 | 9.912 | 13.17 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut30mA.10c2p | 0.02 | 30 | 85 | core_supply | vdd | 1.911 | 0.04037 | 0.04038 | 0.03857 | 0.004037 | 0.004038 | 0.06211 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut30mA.10c2p | 0.33 | 14 | 85 | short_circuit_fall | iovdd | 8.474 | 10.53 | 10.53 | 60.71 | 1.053 | 1.053 | 2.464 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut30mA.10c2p | 0.33 | 14 | 85 | discharge | pad | 19.93 | 46.2 | 46.3 | 675.8 | 4.62 | 4.63 | 8.221 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut30mA.10c2p | 0.33 | 14 | 85 | core_supply | vdd | 0.361 | 0.04887 | 0.04888 | 0.009408 | 0.004887 | 0.004888 | 0.03067 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut30mA.10c2p | 0.33 | 30 | 85 | short_circuit_fall | iovdd | 5.769 | 7.885 | 7.886 | 30.15 | 0.7885 | 0.7886 | 1.736 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut30mA.10c2p | 0.33 | 30 | 85 | discharge | pad | 23.44 | 99 | 99.12 | 1735 | 9.9 | 9.912 | 13.17 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut30mA.10c2p | 0.33 | 30 | 85 | core_supply | vdd | 0.361 | 0.04889 | 0.04889 | 0.009408 | 0.004889 | 0.004889 | 0.03067 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut30mA.10c2p | 2.5 | 14 | 85 | short_circuit_fall | iovdd | 8.486 | 10.54 | 10.54 | 60.91 | 1.054 | 1.054 | 2.468 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut30mA.10c2p | 2.5 | 14 | 85 | discharge | pad | 19.94 | 46.2 | 46.3 | 675.9 | 4.62 | 4.63 | 8.221 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut30mA.10c2p | 2.5 | 14 | 85 | core_supply | vdd | 0.1944 | 0.1317 | 0.1318 | 0.0153 | 0.01317 | 0.01318 | 0.03912 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut30mA.10c2p | 2.5 | 30 | 85 | short_circuit_fall | iovdd | 5.777 | 7.886 | 7.886 | 30.24 | 0.7886 | 0.7886 | 1.739 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut30mA.10c2p | 2.5 | 30 | 85 | discharge | pad | 23.46 | 99 | 99.12 | 1736 | 9.9 | 9.912 | 13.17 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadOut30mA.10c2p | 2.5 | 30 | 85 | core_supply | vdd | 0.1944 | 0.1318 | 0.1318 | 0.0153 | 0.01318 | 0.01318 | 0.03912 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02 | 1 | 25 | short_circuit_rise | iovss | 0.6691 | 0.06465 | 0.4213 | 0.1591 | 0.006465 | 0.04213 | 0.1261 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02 | 1 | 25 | charge | pad | -6.618 | -2.777 | 2.82 | 12.89 | -0.2777 | 0.282 | 1.135 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02 | 1 | 25 | core_supply | vdd | 1.032 | 0.03865 | 0.05691 | 0.03744 | 0.003865 | 0.005691 | 0.06119 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02 | 1 | 25 | gate_drive | vss | -2.242 | -1.559 | 1.559 | 1.519 | -0.1559 | 0.1559 | 0.3897 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02 | 3 | 25 | short_circuit_rise | iovss | 0.565 | 0.04262 | 0.412 | 0.122 | 0.004262 | 0.0412 | 0.1104 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02 | 3 | 25 | charge | pad | -11.27 | -9.377 | 9.479 | 75.71 | -0.9377 | 0.9479 | 2.752 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02 | 3 | 25 | core_supply | vdd | 1.032 | 0.03863 | 0.0569 | 0.03744 | 0.003863 | 0.00569 | 0.06119 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02 | 3 | 25 | gate_drive | vss | -2.243 | -1.558 | 1.558 | 1.423 | -0.1558 | 0.1558 | 0.3772 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02 | 10 | 25 | short_circuit_rise | iovss | 0.4518 | 0.01348 | 0.3916 | 0.08018 | 0.001348 | 0.03916 | 0.08954 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02 | 10 | 25 | charge | pad | -14.46 | -32.48 | 32.64 | 346.2 | -3.248 | 3.264 | 5.884 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02 | 10 | 25 | core_supply | vdd | 1.032 | 0.03869 | 0.05695 | 0.03744 | 0.003869 | 0.005695 | 0.06119 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02 | 10 | 25 | gate_drive | vss | -2.243 | -1.551 | 1.551 | 1.35 | -0.1551 | 0.1551 | 0.3674 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.33 | 1 | 25 | short_circuit_rise | iovss | 0.6651 | 0.06209 | 0.4173 | 0.1566 | 0.006209 | 0.04173 | 0.1251 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.33 | 1 | 25 | charge | pad | -6.622 | -2.777 | 2.819 | 12.9 | -0.2777 | 0.2819 | 1.136 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.33 | 1 | 25 | core_supply | vdd | 0.8184 | 0.03769 | 0.05305 | 0.02161 | 0.003769 | 0.005305 | 0.04649 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.33 | 1 | 25 | gate_drive | vss | -1.585 | -1.558 | 1.558 | 1.473 | -0.1558 | 0.1558 | 0.3838 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.33 | 3 | 25 | short_circuit_rise | iovss | 0.5626 | 0.04173 | 0.4103 | 0.1209 | 0.004173 | 0.04103 | 0.1099 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.33 | 3 | 25 | charge | pad | -11.27 | -9.377 | 9.477 | 75.72 | -0.9377 | 0.9477 | 2.752 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.33 | 3 | 25 | core_supply | vdd | 0.8184 | 0.03767 | 0.05303 | 0.02161 | 0.003767 | 0.005303 | 0.04649 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.33 | 3 | 25 | gate_drive | vss | -1.582 | -1.557 | 1.557 | 1.377 | -0.1557 | 0.1557 | 0.3711 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.33 | 10 | 25 | short_circuit_rise | iovss | 0.4504 | 0.01327 | 0.3909 | 0.07987 | 0.001327 | 0.03909 | 0.08937 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.33 | 10 | 25 | charge | pad | -14.46 | -32.48 | 32.64 | 346.2 | -3.248 | 3.264 | 5.884 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.33 | 10 | 25 | core_supply | vdd | 0.8185 | 0.03773 | 0.05309 | 0.02161 | 0.003773 | 0.005309 | 0.04649 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.33 | 10 | 25 | gate_drive | vss | -1.582 | -1.55 | 1.55 | 1.304 | -0.155 | 0.155 | 0.361 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 2.5 | 1 | 25 | short_circuit_rise | iovss | 0.6712 | 0.06618 | 0.4229 | 0.1605 | 0.006618 | 0.04229 | 0.1267 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 2.5 | 1 | 25 | charge | pad | -6.616 | -2.777 | 2.82 | 12.89 | -0.2777 | 0.282 | 1.135 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 2.5 | 1 | 25 | core_supply | vdd | 0.381 | 0.08855 | 0.103 | 0.01786 | 0.008855 | 0.0103 | 0.04227 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 2.5 | 1 | 25 | gate_drive | vss | -1.587 | -1.607 | 1.607 | 1.469 | -0.1607 | 0.1607 | 0.3833 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 2.5 | 3 | 25 | short_circuit_rise | iovss | 0.5662 | 0.04323 | 0.4125 | 0.1225 | 0.004323 | 0.04125 | 0.1107 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 2.5 | 3 | 25 | charge | pad | -11.27 | -9.377 | 9.48 | 75.71 | -0.9377 | 0.948 | 2.752 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 2.5 | 3 | 25 | core_supply | vdd | 0.381 | 0.08854 | 0.103 | 0.01786 | 0.008854 | 0.0103 | 0.04227 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 2.5 | 3 | 25 | gate_drive | vss | -1.585 | -1.607 | 1.607 | 1.373 | -0.1607 | 0.1607 | 0.3705 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 2.5 | 10 | 25 | short_circuit_rise | iovss | 0.4525 | 0.01363 | 0.3915 | 0.08033 | 0.001363 | 0.03915 | 0.08963 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 2.5 | 10 | 25 | charge | pad | -14.46 | -32.48 | 32.64 | 346.2 | -3.248 | 3.264 | 5.884 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 2.5 | 10 | 25 | core_supply | vdd | 0.381 | 0.0886 | 0.1031 | 0.01786 | 0.00886 | 0.01031 | 0.04227 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 2.5 | 10 | 25 | gate_drive | vss | -1.585 | -1.599 | 1.599 | 1.3 | -0.1599 | 0.1599 | 0.3605 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02 | 1 | 85 | short_circuit_rise | iovss | 0.5632 | 0.0507 | 0.3999 | 0.1316 | 0.00507 | 0.03999 | 0.1147 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02 | 1 | 85 | charge | pad | -5.761 | -2.777 | 2.82 | 11.23 | -0.2777 | 0.282 | 1.06 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02 | 1 | 85 | core_supply | vdd | 0.9927 | 0.03923 | 0.05752 | 0.03627 | 0.003923 | 0.005752 | 0.06023 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02 | 1 | 85 | gate_drive | vss | -2.144 | -1.574 | 1.574 | 1.362 | -0.1574 | 0.1574 | 0.3691 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02 | 3 | 85 | short_circuit_rise | iovss | 0.4767 | 0.03123 | 0.4069 | 0.102 | 0.003123 | 0.04069 | 0.101 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02 | 3 | 85 | charge | pad | -9.844 | -9.377 | 9.477 | 66.17 | -0.9377 | 0.9477 | 2.572 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02 | 3 | 85 | core_supply | vdd | 0.9921 | 0.03917 | 0.05745 | 0.03626 | 0.003917 | 0.005745 | 0.06022 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02 | 3 | 85 | gate_drive | vss | -2.144 | -1.572 | 1.572 | 1.273 | -0.1572 | 0.1572 | 0.3568 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.33 | 1 | 85 | short_circuit_rise | iovss | 0.5589 | 0.0461 | 0.3989 | 0.1299 | 0.00461 | 0.03989 | 0.114 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.33 | 1 | 85 | charge | pad | -5.774 | -2.777 | 2.819 | 11.25 | -0.2777 | 0.2819 | 1.061 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.33 | 1 | 85 | core_supply | vdd | 0.7832 | 0.04101 | 0.0549 | 0.02152 | 0.004101 | 0.00549 | 0.04639 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.33 | 1 | 85 | gate_drive | vss | -1.394 | -1.574 | 1.574 | 1.317 | -0.1574 | 0.1574 | 0.3628 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.33 | 3 | 85 | short_circuit_rise | iovss | 0.4747 | 0.04461 | 0.4057 | 0.09358 | 0.004461 | 0.04057 | 0.09674 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.33 | 3 | 85 | charge | pad | -9.814 | -9.377 | 9.475 | 65.99 | -0.9377 | 0.9475 | 2.569 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.33 | 3 | 85 | core_supply | vdd | 0.7832 | 0.0412 | 0.05509 | 0.02152 | 0.00412 | 0.005509 | 0.04639 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.33 | 3 | 85 | gate_drive | vss | -1.391 | -1.578 | 1.578 | 1.236 | -0.1578 | 0.1578 | 0.3516 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 2.5 | 1 | 85 | short_circuit_rise | iovss | 0.569 | 0.05507 | 0.4058 | 0.1351 | 0.005507 | 0.04058 | 0.1162 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 2.5 | 1 | 85 | charge | pad | -5.757 | -2.777 | 2.821 | 11.22 | -0.2777 | 0.2821 | 1.059 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 2.5 | 1 | 85 | core_supply | vdd | 0.4224 | 0.1258 | 0.1378 | 0.02707 | 0.01258 | 0.01378 | 0.05203 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 2.5 | 1 | 85 | gate_drive | vss | -1.393 | -1.658 | 1.658 | 1.325 | -0.1658 | 0.1658 | 0.3641 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 2.5 | 3 | 85 | short_circuit_rise | iovss | 0.4807 | 0.04266 | 0.4049 | 0.09801 | 0.004266 | 0.04049 | 0.099 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 2.5 | 3 | 85 | charge | pad | -9.82 | -9.377 | 9.479 | 66.04 | -0.9377 | 0.9479 | 2.57 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 2.5 | 3 | 85 | core_supply | vdd | 0.4225 | 0.1259 | 0.1378 | 0.02706 | 0.01259 | 0.01378 | 0.05202 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 2.5 | 3 | 85 | gate_drive | vss | -1.391 | -1.66 | 1.66 | 1.242 | -0.166 | 0.166 | 0.3524 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02 | 1 | 25 | short_circuit_fall | iovdd | 7.764 | 4.335 | 4.336 | 22.67 | 0.4335 | 0.4336 | 1.506 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02 | 1 | 25 | discharge | pad | 5.786 | 2.777 | 2.811 | 10.89 | 0.2777 | 0.2811 | 1.044 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02 | 1 | 25 | core_supply | vdd | 1.636 | 0.09319 | 0.09319 | 0.06304 | 0.009319 | 0.009319 | 0.0794 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02 | 3 | 25 | short_circuit_fall | iovdd | 5.581 | 3.404 | 3.405 | 12.18 | 0.3404 | 0.3405 | 1.104 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02 | 3 | 25 | discharge | pad | 11.15 | 9.377 | 9.449 | 76.42 | 0.9377 | 0.9449 | 2.764 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02 | 3 | 25 | core_supply | vdd | 1.636 | 0.09312 | 0.09312 | 0.06304 | 0.009312 | 0.009312 | 0.0794 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02 | 10 | 25 | short_circuit_fall | iovdd | 3.116 | 2.427 | 2.428 | 4.47 | 0.2427 | 0.2428 | 0.6686 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02 | 10 | 25 | discharge | pad | 14.72 | 32.48 | 32.58 | 364.7 | 3.248 | 3.258 | 6.039 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02 | 10 | 25 | core_supply | vdd | 1.636 | 0.09328 | 0.09328 | 0.06304 | 0.009328 | 0.009328 | 0.0794 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.33 | 1 | 25 | short_circuit_fall | iovdd | 7.953 | 4.493 | 4.494 | 24.18 | 0.4493 | 0.4494 | 1.555 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.33 | 1 | 25 | discharge | pad | 5.677 | 2.777 | 2.808 | 10.68 | 0.2777 | 0.2808 | 1.033 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.33 | 1 | 25 | core_supply | vdd | 0.6886 | 0.0932 | 0.0932 | 0.03486 | 0.00932 | 0.00932 | 0.05904 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.33 | 3 | 25 | short_circuit_fall | iovdd | 5.737 | 3.53 | 3.531 | 13.07 | 0.353 | 0.3531 | 1.143 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.33 | 3 | 25 | discharge | pad | 11.06 | 9.377 | 9.442 | 75.71 | 0.9377 | 0.9442 | 2.752 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.33 | 3 | 25 | core_supply | vdd | 0.6886 | 0.09315 | 0.09316 | 0.03486 | 0.009315 | 0.009316 | 0.05904 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.33 | 10 | 25 | short_circuit_fall | iovdd | 3.209 | 2.501 | 2.501 | 4.783 | 0.2501 | 0.2501 | 0.6916 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.33 | 10 | 25 | discharge | pad | 14.71 | 32.48 | 32.57 | 363.8 | 3.248 | 3.257 | 6.032 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.33 | 10 | 25 | core_supply | vdd | 0.6886 | 0.09331 | 0.09331 | 0.03486 | 0.009331 | 0.009331 | 0.05904 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 2.5 | 1 | 25 | short_circuit_fall | iovdd | 7.809 | 4.372 | 4.373 | 23.02 | 0.4372 | 0.4373 | 1.517 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 2.5 | 1 | 25 | discharge | pad | 5.763 | 2.777 | 2.81 | 10.85 | 0.2777 | 0.281 | 1.041 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 2.5 | 1 | 25 | core_supply | vdd | 0.3265 | 0.1449 | 0.1449 | 0.02312 | 0.01449 | 0.01449 | 0.04808 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 2.5 | 3 | 25 | short_circuit_fall | iovdd | 5.617 | 3.436 | 3.437 | 12.38 | 0.3436 | 0.3437 | 1.113 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 2.5 | 3 | 25 | discharge | pad | 11.13 | 9.377 | 9.447 | 76.25 | 0.9377 | 0.9447 | 2.761 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 2.5 | 3 | 25 | core_supply | vdd | 0.3265 | 0.1448 | 0.1448 | 0.02312 | 0.01448 | 0.01448 | 0.04808 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 2.5 | 10 | 25 | short_circuit_fall | iovdd | 3.137 | 2.446 | 2.447 | 4.54 | 0.2446 | 0.2447 | 0.6738 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 2.5 | 10 | 25 | discharge | pad | 14.72 | 32.48 | 32.58 | 364.5 | 3.248 | 3.258 | 6.037 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 2.5 | 10 | 25 | core_supply | vdd | 0.3265 | 0.145 | 0.145 | 0.02312 | 0.0145 | 0.0145 | 0.04808 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02 | 3 | 85 | short_circuit_fall | iovdd | 4.874 | 3.429 | 3.43 | 10.7 | 0.3429 | 0.343 | 1.034 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02 | 3 | 85 | discharge | pad | 9.432 | 9.377 | 9.443 | 64.55 | 0.9377 | 0.9443 | 2.541 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02 | 3 | 85 | core_supply | vdd | 1.595 | 0.09425 | 0.09425 | 0.06265 | 0.009425 | 0.009425 | 0.07915 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02 | 10 | 85 | short_circuit_fall | iovdd | 2.713 | 2.454 | 2.455 | 3.938 | 0.2454 | 0.2455 | 0.6276 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02 | 10 | 85 | discharge | pad | 12.59 | 32.48 | 32.57 | 308.7 | 3.248 | 3.257 | 5.556 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02 | 10 | 85 | core_supply | vdd | 1.595 | 0.09445 | 0.09445 | 0.06266 | 0.009445 | 0.009445 | 0.07916 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.33 | 3 | 85 | short_circuit_fall | iovdd | 5.005 | 3.551 | 3.552 | 11.45 | 0.3551 | 0.3552 | 1.07 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.33 | 3 | 85 | discharge | pad | 9.359 | 9.377 | 9.437 | 63.97 | 0.9377 | 0.9437 | 2.529 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.33 | 3 | 85 | core_supply | vdd | 0.6851 | 0.0968 | 0.0968 | 0.0365 | 0.00968 | 0.00968 | 0.06042 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.33 | 10 | 85 | short_circuit_fall | iovdd | 2.792 | 2.525 | 2.526 | 4.204 | 0.2525 | 0.2526 | 0.6484 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.33 | 10 | 85 | discharge | pad | 12.58 | 32.48 | 32.56 | 308 | 3.248 | 3.256 | 5.55 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.33 | 10 | 85 | core_supply | vdd | 0.6851 | 0.09701 | 0.09701 | 0.0365 | 0.009701 | 0.009701 | 0.06042 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 2.5 | 3 | 85 | short_circuit_fall | iovdd | 4.842 | 3.403 | 3.403 | 10.52 | 0.3403 | 0.3403 | 1.026 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 2.5 | 3 | 85 | discharge | pad | 9.449 | 9.377 | 9.444 | 64.68 | 0.9377 | 0.9444 | 2.543 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 2.5 | 3 | 85 | core_supply | vdd | 0.3796 | 0.1817 | 0.1817 | 0.03406 | 0.01817 | 0.01817 | 0.05836 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 2.5 | 10 | 85 | short_circuit_fall | iovdd | 2.694 | 2.44 | 2.44 | 3.875 | 0.244 | 0.244 | 0.6225 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 2.5 | 10 | 85 | discharge | pad | 12.6 | 32.48 | 32.58 | 308.8 | 3.248 | 3.258 | 5.557 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 2.5 | 10 | 85 | core_supply | vdd | 0.3796 | 0.182 | 0.182 | 0.03406 | 0.0182 | 0.0182 | 0.05836 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02 | 1 | 25 | short_circuit_rise | iovss | -0.3917 | -0.194 | 0.1962 | 0.0517 | -0.0194 | 0.01962 | 0.0719 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02 | 1 | 25 | charge | pad | -6.521 | -2.777 | 2.815 | 12.54 | -0.2777 | 0.2815 | 1.12 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02 | 1 | 25 | core_supply | vdd | -0.6083 | 0.01753 | 0.03637 | 0.01486 | 0.001753 | 0.003637 | 0.03854 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02 | 1 | 25 | gate_drive | vss | -1.805 | -1.126 | 1.126 | 0.752 | -0.1126 | 0.1126 | 0.2742 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02 | 3 | 25 | short_circuit_rise | iovss | -0.2258 | -0.194 | 0.1947 | 0.03094 | -0.0194 | 0.01947 | 0.05562 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02 | 3 | 25 | charge | pad | -11.22 | -9.377 | 9.419 | 74.74 | -0.9377 | 0.9419 | 2.734 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02 | 3 | 25 | core_supply | vdd | -0.6083 | 0.01755 | 0.03638 | 0.01486 | 0.001755 | 0.003638 | 0.03854 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02 | 3 | 25 | gate_drive | vss | -1.806 | -1.126 | 1.126 | 0.6567 | -0.1126 | 0.1126 | 0.2563 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02 | 10 | 25 | short_circuit_rise | iovss | -0.09432 | -0.1927 | 0.1929 | 0.01284 | -0.01927 | 0.01929 | 0.03583 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02 | 10 | 25 | charge | pad | -14.44 | -32.48 | 32.52 | 344.5 | -3.248 | 3.252 | 5.869 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02 | 10 | 25 | core_supply | vdd | -0.6083 | 0.01756 | 0.0364 | 0.01486 | 0.001756 | 0.00364 | 0.03854 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02 | 10 | 25 | gate_drive | vss | -1.806 | -1.115 | 1.115 | 0.5847 | -0.1115 | 0.1115 | 0.2418 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.33 | 1 | 25 | short_circuit_rise | iovss | -0.3917 | -0.194 | 0.1962 | 0.0517 | -0.0194 | 0.01962 | 0.0719 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.33 | 1 | 25 | charge | pad | -6.521 | -2.777 | 2.815 | 12.54 | -0.2777 | 0.2815 | 1.12 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.33 | 1 | 25 | core_supply | vdd | 0.3857 | 0.01892 | 0.03475 | 0.005993 | 0.001892 | 0.003475 | 0.02448 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.33 | 1 | 25 | gate_drive | vss | -0.9054 | -1.127 | 1.127 | 0.7192 | -0.1127 | 0.1127 | 0.2682 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.33 | 3 | 25 | short_circuit_rise | iovss | -0.2258 | -0.194 | 0.1947 | 0.03094 | -0.0194 | 0.01947 | 0.05562 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.33 | 3 | 25 | charge | pad | -11.22 | -9.377 | 9.419 | 74.74 | -0.9377 | 0.9419 | 2.734 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.33 | 3 | 25 | core_supply | vdd | 0.3857 | 0.01893 | 0.03476 | 0.005993 | 0.001893 | 0.003476 | 0.02448 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.33 | 3 | 25 | gate_drive | vss | -0.8762 | -1.127 | 1.127 | 0.6239 | -0.1127 | 0.1127 | 0.2498 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.33 | 10 | 25 | short_circuit_rise | iovss | -0.09432 | -0.1927 | 0.1929 | 0.01284 | -0.01927 | 0.01929 | 0.03583 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.33 | 10 | 25 | charge | pad | -14.44 | -32.48 | 32.52 | 344.5 | -3.248 | 3.252 | 5.869 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.33 | 10 | 25 | core_supply | vdd | 0.3857 | 0.01894 | 0.03477 | 0.005993 | 0.001894 | 0.003477 | 0.02448 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.33 | 10 | 25 | gate_drive | vss | -0.868 | -1.116 | 1.116 | 0.5519 | -0.1116 | 0.1116 | 0.2349 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 2.5 | 1 | 25 | short_circuit_rise | iovss | -0.3918 | -0.194 | 0.1962 | 0.0517 | -0.0194 | 0.01962 | 0.0719 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 2.5 | 1 | 25 | charge | pad | -6.52 | -2.777 | 2.815 | 12.54 | -0.2777 | 0.2815 | 1.12 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 2.5 | 1 | 25 | core_supply | vdd | 0.2227 | 0.07864 | 0.09378 | 0.01052 | 0.007864 | 0.009378 | 0.03244 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 2.5 | 1 | 25 | gate_drive | vss | -0.9127 | -1.186 | 1.186 | 0.7293 | -0.1186 | 0.1186 | 0.2701 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 2.5 | 3 | 25 | short_circuit_rise | iovss | -0.2258 | -0.194 | 0.1947 | 0.03094 | -0.0194 | 0.01947 | 0.05562 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 2.5 | 3 | 25 | charge | pad | -11.22 | -9.377 | 9.419 | 74.74 | -0.9377 | 0.9419 | 2.734 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 2.5 | 3 | 25 | core_supply | vdd | 0.2227 | 0.07865 | 0.09379 | 0.01052 | 0.007865 | 0.009379 | 0.03244 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 2.5 | 3 | 25 | gate_drive | vss | -0.8835 | -1.186 | 1.186 | 0.6337 | -0.1186 | 0.1186 | 0.2517 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 2.5 | 10 | 25 | short_circuit_rise | iovss | -0.09431 | -0.1926 | 0.1928 | 0.01283 | -0.01926 | 0.01928 | 0.03582 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 2.5 | 10 | 25 | charge | pad | -14.44 | -32.48 | 32.52 | 344.5 | -3.248 | 3.252 | 5.869 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 2.5 | 10 | 25 | core_supply | vdd | 0.2227 | 0.07864 | 0.09378 | 0.01052 | 0.007864 | 0.009378 | 0.03244 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 2.5 | 10 | 25 | gate_drive | vss | -0.8754 | -1.175 | 1.175 | 0.5615 | -0.1175 | 0.1175 | 0.237 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02 | 1 | 85 | short_circuit_rise | iovss | -0.3584 | -0.1995 | 0.2016 | 0.04891 | -0.01995 | 0.02016 | 0.06993 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02 | 1 | 85 | charge | pad | -5.674 | -2.777 | 2.811 | 10.9 | -0.2777 | 0.2811 | 1.044 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02 | 1 | 85 | core_supply | vdd | -0.6011 | 0.01808 | 0.0367 | 0.01444 | 0.001808 | 0.00367 | 0.038 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02 | 1 | 85 | gate_drive | vss | -1.734 | -1.135 | 1.135 | 0.6692 | -0.1135 | 0.1135 | 0.2587 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.33 | 1 | 85 | short_circuit_rise | iovss | -0.3584 | -0.1995 | 0.2016 | 0.04891 | -0.01995 | 0.02016 | 0.06993 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.33 | 1 | 85 | charge | pad | -5.674 | -2.777 | 2.811 | 10.9 | -0.2777 | 0.2811 | 1.044 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.33 | 1 | 85 | core_supply | vdd | 0.3709 | 0.0232 | 0.03726 | 0.006405 | 0.00232 | 0.003726 | 0.02531 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.33 | 1 | 85 | gate_drive | vss | -0.8026 | -1.14 | 1.14 | 0.6393 | -0.114 | 0.114 | 0.2528 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 2.5 | 1 | 85 | short_circuit_rise | iovss | -0.3584 | -0.1995 | 0.2016 | 0.04891 | -0.01995 | 0.02016 | 0.06993 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 2.5 | 1 | 85 | charge | pad | -5.674 | -2.777 | 2.811 | 10.9 | -0.2777 | 0.2811 | 1.044 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 2.5 | 1 | 85 | core_supply | vdd | 0.2641 | 0.117 | 0.1293 | 0.01808 | 0.0117 | 0.01293 | 0.04252 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 2.5 | 1 | 85 | gate_drive | vss | -0.8099 | -1.234 | 1.234 | 0.657 | -0.1234 | 0.1234 | 0.2563 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02 | 1 | 25 | short_circuit_fall | iovdd | 1.229 | 0.7526 | 0.7533 | 0.6217 | 0.07526 | 0.07533 | 0.2493 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02 | 1 | 25 | discharge | pad | 8.329 | 2.777 | 2.794 | 16.94 | 0.2777 | 0.2794 | 1.301 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02 | 1 | 25 | core_supply | vdd | -0.6817 | 0.02927 | 0.05362 | 0.01744 | 0.002927 | 0.005362 | 0.04177 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02 | 3 | 25 | short_circuit_fall | iovdd | 0.7673 | 0.7436 | 0.7442 | 0.3948 | 0.07436 | 0.07442 | 0.1987 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02 | 3 | 25 | discharge | pad | 12.6 | 9.377 | 9.395 | 89.38 | 0.9377 | 0.9395 | 2.99 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02 | 3 | 25 | core_supply | vdd | -0.6817 | 0.02911 | 0.05346 | 0.01744 | 0.002911 | 0.005346 | 0.04177 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02 | 10 | 25 | short_circuit_fall | iovdd | 0.6961 | 0.7578 | 0.7585 | 0.245 | 0.07578 | 0.07585 | 0.1565 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02 | 10 | 25 | discharge | pad | 14.89 | 32.48 | 32.49 | 376.8 | 3.248 | 3.249 | 6.139 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02 | 10 | 25 | core_supply | vdd | -0.6817 | 0.02926 | 0.05361 | 0.01744 | 0.002926 | 0.005361 | 0.04177 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.33 | 1 | 25 | short_circuit_fall | iovdd | 1.229 | 0.7526 | 0.753 | 0.6217 | 0.07526 | 0.0753 | 0.2493 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.33 | 1 | 25 | discharge | pad | 8.329 | 2.777 | 2.794 | 16.94 | 0.2777 | 0.2794 | 1.301 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.33 | 1 | 25 | core_supply | vdd | 0.3019 | 0.02925 | 0.04702 | 0.007774 | 0.002925 | 0.004702 | 0.02788 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.33 | 3 | 25 | short_circuit_fall | iovdd | 0.7673 | 0.7436 | 0.744 | 0.3948 | 0.07436 | 0.0744 | 0.1987 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.33 | 3 | 25 | discharge | pad | 12.6 | 9.377 | 9.395 | 89.38 | 0.9377 | 0.9395 | 2.99 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.33 | 3 | 25 | core_supply | vdd | 0.3019 | 0.02908 | 0.04685 | 0.007773 | 0.002908 | 0.004685 | 0.02788 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.33 | 10 | 25 | short_circuit_fall | iovdd | 0.6961 | 0.7588 | 0.7592 | 0.2449 | 0.07588 | 0.07592 | 0.1565 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.33 | 10 | 25 | discharge | pad | 14.89 | 32.48 | 32.49 | 376.7 | 3.248 | 3.249 | 6.138 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.33 | 10 | 25 | core_supply | vdd | 0.3019 | 0.02925 | 0.04702 | 0.007773 | 0.002925 | 0.004702 | 0.02788 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 2.5 | 1 | 25 | short_circuit_fall | iovdd | 1.229 | 0.7525 | 0.7529 | 0.6217 | 0.07525 | 0.07529 | 0.2493 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 2.5 | 1 | 25 | discharge | pad | 8.328 | 2.777 | 2.794 | 16.94 | 0.2777 | 0.2794 | 1.301 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 2.5 | 1 | 25 | core_supply | vdd | 0.33 | 0.06003 | 0.07583 | 0.01017 | 0.006003 | 0.007583 | 0.03188 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 2.5 | 3 | 25 | short_circuit_fall | iovdd | 0.7673 | 0.7431 | 0.7435 | 0.3948 | 0.07431 | 0.07435 | 0.1987 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 2.5 | 3 | 25 | discharge | pad | 12.6 | 9.377 | 9.395 | 89.38 | 0.9377 | 0.9395 | 2.99 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 2.5 | 3 | 25 | core_supply | vdd | 0.33 | 0.05969 | 0.07541 | 0.01016 | 0.005969 | 0.007541 | 0.03188 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 2.5 | 10 | 25 | short_circuit_fall | iovdd | 0.6964 | 0.7581 | 0.7585 | 0.2449 | 0.07581 | 0.07585 | 0.1565 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 2.5 | 10 | 25 | discharge | pad | 14.89 | 32.48 | 32.49 | 376.8 | 3.248 | 3.249 | 6.138 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 2.5 | 10 | 25 | core_supply | vdd | 0.33 | 0.06 | 0.07572 | 0.01016 | 0.006 | 0.007572 | 0.03188 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02 | 3 | 85 | short_circuit_fall | iovdd | 0.6844 | 0.7526 | 0.7533 | 0.3501 | 0.07526 | 0.07533 | 0.1871 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02 | 3 | 85 | discharge | pad | 10.78 | 9.375 | 9.392 | 75.76 | 0.9375 | 0.9392 | 2.752 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02 | 3 | 85 | core_supply | vdd | -0.6722 | 0.03 | 0.05405 | 0.01725 | 0.003 | 0.005405 | 0.04153 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02 | 10 | 85 | short_circuit_fall | iovdd | 0.6166 | 0.7719 | 0.7725 | 0.2181 | 0.07719 | 0.07725 | 0.1477 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02 | 10 | 85 | discharge | pad | 12.79 | 32.47 | 32.49 | 319.2 | 3.247 | 3.249 | 5.65 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02 | 10 | 85 | core_supply | vdd | -0.6722 | 0.0302 | 0.05425 | 0.01725 | 0.00302 | 0.005425 | 0.04153 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.33 | 3 | 85 | short_circuit_fall | iovdd | 0.6847 | 0.7527 | 0.7531 | 0.3501 | 0.07527 | 0.07531 | 0.1871 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.33 | 3 | 85 | discharge | pad | 10.78 | 9.375 | 9.392 | 75.76 | 0.9375 | 0.9392 | 2.752 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.33 | 3 | 85 | core_supply | vdd | 0.3023 | 0.03197 | 0.04786 | 0.00791 | 0.003197 | 0.004786 | 0.02812 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.33 | 10 | 85 | short_circuit_fall | iovdd | 0.6165 | 0.7718 | 0.7722 | 0.2181 | 0.07718 | 0.07722 | 0.1477 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.33 | 10 | 85 | discharge | pad | 12.79 | 32.47 | 32.49 | 319.3 | 3.247 | 3.249 | 5.65 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.33 | 10 | 85 | core_supply | vdd | 0.3023 | 0.03218 | 0.04807 | 0.00791 | 0.003218 | 0.004807 | 0.02812 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 2.5 | 3 | 85 | short_circuit_fall | iovdd | 0.6844 | 0.7527 | 0.7531 | 0.3501 | 0.07527 | 0.07531 | 0.1871 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 2.5 | 3 | 85 | discharge | pad | 10.78 | 9.375 | 9.392 | 75.76 | 0.9375 | 0.9392 | 2.752 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 2.5 | 3 | 85 | core_supply | vdd | 0.3416 | 0.08065 | 0.09381 | 0.01327 | 0.008065 | 0.009381 | 0.03643 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 2.5 | 10 | 85 | short_circuit_fall | iovdd | 0.6168 | 0.7718 | 0.7722 | 0.2181 | 0.07718 | 0.07722 | 0.1477 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 2.5 | 10 | 85 | discharge | pad | 12.79 | 32.47 | 32.49 | 319.2 | 3.247 | 3.249 | 5.65 |
| `(01 c2p_en)` sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 2.5 | 10 | 85 | core_supply | vdd | 0.3416 | 0.08099 | 0.09415 | 0.01327 | 0.008099 | 0.009415 | 0.03643 |
| `(10 c2p_en)` sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02 | 1 | 25 | core_supply | vdd | 1.734 | 0.06522 | 0.06525 | 0.05632 | 0.006522 | 0.006525 | 0.07504 |
| `(10 c2p_en)` sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02 | 3 | 25 | core_supply | vdd | 1.734 | 0.06521 | 0.06526 | 0.05632 | 0.006521 | 0.006526 | 0.07504 |
| `(10 c2p_en)` sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02 | 10 | 25 | core_supply | vdd | 1.734 | 0.06521 | 0.06526 | 0.05632 | 0.006521 | 0.006526 | 0.07504 |
| `(10 c2p_en)` sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.33 | 1 | 25 | core_supply | vdd | 0.515 | 0.06758 | 0.06762 | 0.02084 | 0.006758 | 0.006762 | 0.04565 |
| `(10 c2p_en)` sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.33 | 3 | 25 | core_supply | vdd | 0.515 | 0.06758 | 0.06762 | 0.02084 | 0.006758 | 0.006762 | 0.04565 |
| `(10 c2p_en)` sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.33 | 10 | 25 | core_supply | vdd | 0.515 | 0.06758 | 0.06763 | 0.02084 | 0.006758 | 0.006763 | 0.04565 |
| `(10 c2p_en)` sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 2.5 | 1 | 25 | core_supply | vdd | 0.2521 | 0.1283 | 0.1283 | 0.01749 | 0.01283 | 0.01283 | 0.04182 |
| `(10 c2p_en)` sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 2.5 | 3 | 25 | core_supply | vdd | 0.2521 | 0.1283 | 0.1283 | 0.01749 | 0.01283 | 0.01283 | 0.04182 |
| `(10 c2p_en)` sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 2.5 | 10 | 25 | core_supply | vdd | 0.2521 | 0.1283 | 0.1283 | 0.01749 | 0.01283 | 0.01283 | 0.04182 |
| `(10 c2p_en)` sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02 | 1 | 85 | core_supply | vdd | 1.691 | 0.0655 | 0.06551 | 0.05516 | 0.00655 | 0.006551 | 0.07427 |
| `(10 c2p_en)` sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02 | 3 | 85 | core_supply | vdd | 1.691 | 0.0655 | 0.06551 | 0.05516 | 0.00655 | 0.006551 | 0.07427 |
| `(10 c2p_en)` sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02 | 10 | 85 | core_supply | vdd | 1.691 | 0.0655 | 0.06552 | 0.05516 | 0.00655 | 0.006552 | 0.07427 |
| `(10 c2p_en)` sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.33 | 1 | 85 | core_supply | vdd | 0.5255 | 0.07148 | 0.07149 | 0.02244 | 0.007148 | 0.007149 | 0.04737 |
| `(10 c2p_en)` sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.33 | 3 | 85 | core_supply | vdd | 0.5255 | 0.07147 | 0.07149 | 0.02244 | 0.007147 | 0.007149 | 0.04737 |
| `(10 c2p_en)` sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.33 | 10 | 85 | core_supply | vdd | 0.5255 | 0.07147 | 0.07149 | 0.02244 | 0.007147 | 0.007149 | 0.04737 |
| `(10 c2p_en)` sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 2.5 | 1 | 85 | core_supply | vdd | 0.2994 | 0.1657 | 0.1657 | 0.02696 | 0.01657 | 0.01657 | 0.05193 |
| `(10 c2p_en)` sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 2.5 | 3 | 85 | core_supply | vdd | 0.2994 | 0.1657 | 0.1657 | 0.02696 | 0.01657 | 0.01657 | 0.05193 |
| `(10 c2p_en)` sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 2.5 | 10 | 85 | core_supply | vdd | 0.2994 | 0.1657 | 0.1657 | 0.02696 | 0.01657 | 0.01657 | 0.05193 |
| `(10 c2p_en)` sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02 | 1 | 25 | core_supply | vdd | 1.374 | 0.06432 | 0.06433 | 0.04286 | 0.006432 | 0.006433 | 0.06547 |
| `(10 c2p_en)` sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02 | 3 | 25 | core_supply | vdd | 1.374 | 0.06432 | 0.06433 | 0.04286 | 0.006432 | 0.006433 | 0.06547 |
| `(10 c2p_en)` sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02 | 10 | 25 | core_supply | vdd | 1.374 | 0.06432 | 0.06433 | 0.04286 | 0.006432 | 0.006433 | 0.06547 |
| `(10 c2p_en)` sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.33 | 1 | 25 | core_supply | vdd | 0.8105 | 0.06501 | 0.06501 | 0.02411 | 0.006501 | 0.006501 | 0.04911 |
| `(10 c2p_en)` sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.33 | 3 | 25 | core_supply | vdd | 0.8105 | 0.06501 | 0.06501 | 0.02411 | 0.006501 | 0.006501 | 0.04911 |
| `(10 c2p_en)` sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.33 | 10 | 25 | core_supply | vdd | 0.8105 | 0.06501 | 0.06501 | 0.02411 | 0.006501 | 0.006501 | 0.04911 |
| `(10 c2p_en)` sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 2.5 | 1 | 25 | core_supply | vdd | 0.5208 | 0.09579 | 0.09579 | 0.01499 | 0.009579 | 0.009579 | 0.03872 |
| `(10 c2p_en)` sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 2.5 | 3 | 25 | core_supply | vdd | 0.5208 | 0.09579 | 0.09579 | 0.01499 | 0.009579 | 0.009579 | 0.03872 |
| `(10 c2p_en)` sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 2.5 | 10 | 25 | core_supply | vdd | 0.5208 | 0.09579 | 0.09579 | 0.01499 | 0.009579 | 0.009579 | 0.03872 |
| `(10 c2p_en)` sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02 | 1 | 85 | core_supply | vdd | 1.343 | 0.06456 | 0.06457 | 0.04197 | 0.006456 | 0.006457 | 0.06478 |
| `(10 c2p_en)` sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02 | 3 | 85 | core_supply | vdd | 1.343 | 0.06456 | 0.06457 | 0.04197 | 0.006456 | 0.006457 | 0.06478 |
| `(10 c2p_en)` sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02 | 10 | 85 | core_supply | vdd | 1.343 | 0.06456 | 0.06457 | 0.04197 | 0.006456 | 0.006457 | 0.06478 |
| `(10 c2p_en)` sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.33 | 1 | 85 | core_supply | vdd | 0.7823 | 0.06726 | 0.06727 | 0.02427 | 0.006726 | 0.006727 | 0.04927 |
| `(10 c2p_en)` sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.33 | 3 | 85 | core_supply | vdd | 0.7822 | 0.06726 | 0.06727 | 0.02427 | 0.006726 | 0.006727 | 0.04927 |
| `(10 c2p_en)` sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.33 | 10 | 85 | core_supply | vdd | 0.7822 | 0.06726 | 0.06727 | 0.02427 | 0.006726 | 0.006727 | 0.04927 |
| `(10 c2p_en)` sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 2.5 | 1 | 85 | core_supply | vdd | 0.5262 | 0.1161 | 0.1161 | 0.01874 | 0.01161 | 0.01161 | 0.04328 |
| `(10 c2p_en)` sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 2.5 | 3 | 85 | core_supply | vdd | 0.5262 | 0.1161 | 0.1161 | 0.01873 | 0.01161 | 0.01161 | 0.04328 |
| `(10 c2p_en)` sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 2.5 | 10 | 85 | core_supply | vdd | 0.5262 | 0.1161 | 0.1161 | 0.01874 | 0.01161 | 0.01161 | 0.04328 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadInOut30mA.01c2p.c2p_en1 | 0.02 | 1 | 25 | short_circuit_rise | iovss | 0.9014 | 0.1401 | 0.5818 | 0.3059 | 0.01401 | 0.05818 | 0.1749 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadInOut30mA.01c2p.c2p_en1 | 0.02 | 1 | 25 | charge | pad | -6.15 | -2.527 | 2.555 | 11.05 | -0.2527 | 0.2555 | 1.051 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadInOut30mA.01c2p.c2p_en1 | 0.02 | 1 | 25 | core_supply | vdd | 1.03 | 0.03373 | 0.08414 | 0.03962 | 0.003373 | 0.008414 | 0.06294 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadInOut30mA.01c2p.c2p_en1 | 0.02 | 1 | 25 | gate_drive | vss | -2.243 | -2.741 | 2.741 | 3.189 | -0.2741 | 0.2741 | 0.5647 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadInOut30mA.01c2p.c2p_en1 | 0.02 | 3 | 25 | short_circuit_rise | iovss | 0.8284 | 0.2022 | 0.5855 | 0.2633 | 0.02022 | 0.05855 | 0.1623 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadInOut30mA.01c2p.c2p_en1 | 0.02 | 3 | 25 | charge | pad | -12.85 | -9.127 | 9.216 | 82.8 | -0.9127 | 0.9216 | 2.877 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadInOut30mA.01c2p.c2p_en1 | 0.02 | 3 | 25 | core_supply | vdd | 1.03 | 0.03373 | 0.08725 | 0.03937 | 0.003373 | 0.008725 | 0.06274 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadInOut30mA.01c2p.c2p_en1 | 0.02 | 3 | 25 | gate_drive | vss | -2.243 | -2.743 | 2.743 | 3.086 | -0.2743 | 0.2743 | 0.5556 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadInOut30mA.01c2p.c2p_en1 | 0.02 | 10 | 25 | short_circuit_rise | iovss | 0.674 | 0.1762 | 0.6161 | 0.2045 | 0.01762 | 0.06161 | 0.143 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadInOut30mA.01c2p.c2p_en1 | 0.02 | 10 | 25 | charge | pad | -21.63 | -32.23 | 32.43 | 500 | -3.223 | 3.243 | 7.071 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadInOut30mA.01c2p.c2p_en1 | 0.02 | 10 | 25 | core_supply | vdd | 1.031 | 0.03417 | 0.09017 | 0.039 | 0.003417 | 0.009017 | 0.06245 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadInOut30mA.01c2p.c2p_en1 | 0.02 | 10 | 25 | gate_drive | vss | -2.243 | -2.672 | 2.672 | 2.863 | -0.2672 | 0.2672 | 0.5351 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadInOut30mA.01c2p.c2p_en1 | 0.33 | 1 | 25 | short_circuit_rise | iovss | 0.8973 | 0.1295 | 0.582 | 0.3058 | 0.01295 | 0.0582 | 0.1749 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadInOut30mA.01c2p.c2p_en1 | 0.33 | 1 | 25 | charge | pad | -6.162 | -2.527 | 2.555 | 11.08 | -0.2527 | 0.2555 | 1.053 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadInOut30mA.01c2p.c2p_en1 | 0.33 | 1 | 25 | core_supply | vdd | 0.8186 | 0.03277 | 0.08024 | 0.02379 | 0.003277 | 0.008024 | 0.04878 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadInOut30mA.01c2p.c2p_en1 | 0.33 | 1 | 25 | gate_drive | vss | -1.799 | -2.739 | 2.739 | 3.144 | -0.2739 | 0.2739 | 0.5607 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadInOut30mA.01c2p.c2p_en1 | 0.33 | 3 | 25 | short_circuit_rise | iovss | 0.8256 | 0.1971 | 0.5802 | 0.2595 | 0.01971 | 0.05802 | 0.1611 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadInOut30mA.01c2p.c2p_en1 | 0.33 | 3 | 25 | charge | pad | -12.86 | -9.127 | 9.214 | 82.84 | -0.9127 | 0.9214 | 2.878 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadInOut30mA.01c2p.c2p_en1 | 0.33 | 3 | 25 | core_supply | vdd | 0.8186 | 0.03277 | 0.08337 | 0.02353 | 0.003277 | 0.008337 | 0.04851 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadInOut30mA.01c2p.c2p_en1 | 0.33 | 3 | 25 | gate_drive | vss | -1.797 | -2.741 | 2.741 | 3.041 | -0.2741 | 0.2741 | 0.5515 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadInOut30mA.01c2p.c2p_en1 | 0.33 | 10 | 25 | short_circuit_rise | iovss | 0.6722 | 0.1742 | 0.613 | 0.2023 | 0.01742 | 0.0613 | 0.1422 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadInOut30mA.01c2p.c2p_en1 | 0.33 | 10 | 25 | charge | pad | -21.63 | -32.23 | 32.42 | 500 | -3.223 | 3.242 | 7.071 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadInOut30mA.01c2p.c2p_en1 | 0.33 | 10 | 25 | core_supply | vdd | 0.8185 | 0.03321 | 0.08629 | 0.02317 | 0.003321 | 0.008629 | 0.04813 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadInOut30mA.01c2p.c2p_en1 | 0.33 | 10 | 25 | gate_drive | vss | -1.796 | -2.67 | 2.67 | 2.818 | -0.267 | 0.267 | 0.5308 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadInOut30mA.01c2p.c2p_en1 | 2.5 | 1 | 25 | short_circuit_rise | iovss | 0.9036 | 0.145 | 0.5812 | 0.3063 | 0.0145 | 0.05812 | 0.175 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadInOut30mA.01c2p.c2p_en1 | 2.5 | 1 | 25 | charge | pad | -6.144 | -2.527 | 2.555 | 11.04 | -0.2527 | 0.2555 | 1.051 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadInOut30mA.01c2p.c2p_en1 | 2.5 | 1 | 25 | core_supply | vdd | 0.381 | 0.08364 | 0.1299 | 0.02006 | 0.008364 | 0.01299 | 0.04479 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadInOut30mA.01c2p.c2p_en1 | 2.5 | 1 | 25 | gate_drive | vss | -1.805 | -2.789 | 2.789 | 3.143 | -0.2789 | 0.2789 | 0.5607 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadInOut30mA.01c2p.c2p_en1 | 2.5 | 3 | 25 | short_circuit_rise | iovss | 0.8299 | 0.2054 | 0.5875 | 0.2653 | 0.02054 | 0.05875 | 0.1629 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadInOut30mA.01c2p.c2p_en1 | 2.5 | 3 | 25 | charge | pad | -12.85 | -9.127 | 9.216 | 82.77 | -0.9127 | 0.9216 | 2.877 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadInOut30mA.01c2p.c2p_en1 | 2.5 | 3 | 25 | core_supply | vdd | 0.381 | 0.08365 | 0.133 | 0.01979 | 0.008365 | 0.0133 | 0.04449 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadInOut30mA.01c2p.c2p_en1 | 2.5 | 3 | 25 | gate_drive | vss | -1.803 | -2.791 | 2.791 | 3.041 | -0.2791 | 0.2791 | 0.5515 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadInOut30mA.01c2p.c2p_en1 | 2.5 | 10 | 25 | short_circuit_rise | iovss | 0.6749 | 0.1775 | 0.6171 | 0.2056 | 0.01775 | 0.06171 | 0.1434 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadInOut30mA.01c2p.c2p_en1 | 2.5 | 10 | 25 | charge | pad | -21.63 | -32.23 | 32.43 | 500 | -3.223 | 3.243 | 7.071 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadInOut30mA.01c2p.c2p_en1 | 2.5 | 10 | 25 | core_supply | vdd | 0.381 | 0.08407 | 0.136 | 0.01942 | 0.008407 | 0.0136 | 0.04407 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadInOut30mA.01c2p.c2p_en1 | 2.5 | 10 | 25 | gate_drive | vss | -1.801 | -2.72 | 2.72 | 2.818 | -0.272 | 0.272 | 0.5308 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadInOut30mA.01c2p.c2p_en1 | 0.02 | 1 | 85 | short_circuit_rise | iovss | 0.7617 | 0.1044 | 0.5976 | 0.2676 | 0.01044 | 0.05976 | 0.1636 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadInOut30mA.01c2p.c2p_en1 | 0.02 | 1 | 85 | charge | pad | -5.392 | -2.527 | 2.556 | 9.673 | -0.2527 | 0.2556 | 0.9835 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadInOut30mA.01c2p.c2p_en1 | 0.02 | 1 | 85 | core_supply | vdd | 0.9927 | 0.03464 | 0.08511 | 0.03826 | 0.003464 | 0.008511 | 0.06185 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadInOut30mA.01c2p.c2p_en1 | 0.02 | 1 | 85 | gate_drive | vss | -2.144 | -2.768 | 2.768 | 2.865 | -0.2768 | 0.2768 | 0.5352 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadInOut30mA.01c2p.c2p_en1 | 0.33 | 1 | 85 | short_circuit_rise | iovss | 0.7574 | 0.09222 | 0.5986 | 0.2688 | 0.009222 | 0.05986 | 0.164 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadInOut30mA.01c2p.c2p_en1 | 0.33 | 1 | 85 | charge | pad | -5.404 | -2.527 | 2.555 | 9.695 | -0.2527 | 0.2555 | 0.9846 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadInOut30mA.01c2p.c2p_en1 | 0.33 | 1 | 85 | core_supply | vdd | 0.7833 | 0.03644 | 0.08248 | 0.0235 | 0.003644 | 0.008248 | 0.04848 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadInOut30mA.01c2p.c2p_en1 | 0.33 | 1 | 85 | gate_drive | vss | -1.607 | -2.767 | 2.767 | 2.823 | -0.2767 | 0.2767 | 0.5314 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadInOut30mA.01c2p.c2p_en1 | 2.5 | 1 | 85 | short_circuit_rise | iovss | 0.7679 | 0.1184 | 0.5945 | 0.2676 | 0.01184 | 0.05945 | 0.1636 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadInOut30mA.01c2p.c2p_en1 | 2.5 | 1 | 85 | charge | pad | -5.375 | -2.527 | 2.556 | 9.638 | -0.2527 | 0.2556 | 0.9817 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadInOut30mA.01c2p.c2p_en1 | 2.5 | 1 | 85 | core_supply | vdd | 0.4225 | 0.1212 | 0.165 | 0.02906 | 0.01212 | 0.0165 | 0.0539 |
| `(01 c2p -> 01 pad)` sg13g2_IOPadInOut30mA.01c2p.c2p_en1 | 2.5 | 1 | 85 | gate_drive | vss | -1.611 | -2.85 | 2.85 | 2.829 | -0.285 | 0.285 | 0.5319 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadInOut30mA.10c2p.c2p_en1 | 0.02 | 1 | 25 | short_circuit_fall | iovdd | 17.63 | 16.91 | 16.91 | 208.1 | 1.691 | 1.691 | 4.562 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadInOut30mA.10c2p.c2p_en1 | 0.02 | 1 | 25 | discharge | pad | 3.859 | 2.529 | 2.553 | 5.879 | 0.2529 | 0.2553 | 0.7667 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadInOut30mA.10c2p.c2p_en1 | 0.02 | 1 | 25 | core_supply | vdd | 1.636 | 0.1408 | 0.1408 | 0.06504 | 0.01408 | 0.01408 | 0.08065 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadInOut30mA.10c2p.c2p_en1 | 0.02 | 3 | 25 | short_circuit_fall | iovdd | 15.08 | 14.94 | 14.94 | 157.9 | 1.494 | 1.494 | 3.974 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadInOut30mA.10c2p.c2p_en1 | 0.02 | 3 | 25 | discharge | pad | 10.19 | 9.129 | 9.196 | 62.85 | 0.9129 | 0.9196 | 2.507 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadInOut30mA.10c2p.c2p_en1 | 0.02 | 3 | 25 | core_supply | vdd | 1.636 | 0.1401 | 0.1401 | 0.06495 | 0.01401 | 0.01401 | 0.08059 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadInOut30mA.10c2p.c2p_en1 | 0.02 | 10 | 25 | short_circuit_fall | iovdd | 10.78 | 11.15 | 11.15 | 82.42 | 1.115 | 1.115 | 2.871 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadInOut30mA.10c2p.c2p_en1 | 0.02 | 10 | 25 | discharge | pad | 20.73 | 32.23 | 32.35 | 489.4 | 3.223 | 3.235 | 6.995 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadInOut30mA.10c2p.c2p_en1 | 0.02 | 10 | 25 | core_supply | vdd | 1.636 | 0.1171 | 0.1171 | 0.06364 | 0.01171 | 0.01171 | 0.07977 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadInOut30mA.10c2p.c2p_en1 | 0.33 | 1 | 25 | short_circuit_fall | iovdd | 17.83 | 17.26 | 17.26 | 215.2 | 1.726 | 1.726 | 4.639 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadInOut30mA.10c2p.c2p_en1 | 0.33 | 1 | 25 | discharge | pad | 3.792 | 2.529 | 2.552 | 5.78 | 0.2529 | 0.2552 | 0.7603 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadInOut30mA.10c2p.c2p_en1 | 0.33 | 1 | 25 | core_supply | vdd | 0.6886 | 0.1409 | 0.1409 | 0.03685 | 0.01409 | 0.01409 | 0.0607 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadInOut30mA.10c2p.c2p_en1 | 0.33 | 3 | 25 | short_circuit_fall | iovdd | 15.28 | 15.27 | 15.27 | 163.7 | 1.527 | 1.527 | 4.046 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadInOut30mA.10c2p.c2p_en1 | 0.33 | 3 | 25 | discharge | pad | 10.07 | 9.129 | 9.192 | 62.1 | 0.9129 | 0.9192 | 2.492 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadInOut30mA.10c2p.c2p_en1 | 0.33 | 3 | 25 | core_supply | vdd | 0.6886 | 0.1402 | 0.1402 | 0.03676 | 0.01402 | 0.01402 | 0.06063 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadInOut30mA.10c2p.c2p_en1 | 0.33 | 10 | 25 | short_circuit_fall | iovdd | 10.95 | 11.41 | 11.41 | 85.81 | 1.141 | 1.141 | 2.929 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadInOut30mA.10c2p.c2p_en1 | 0.33 | 10 | 25 | discharge | pad | 20.64 | 32.23 | 32.34 | 486.8 | 3.223 | 3.234 | 6.977 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadInOut30mA.10c2p.c2p_en1 | 0.33 | 10 | 25 | core_supply | vdd | 0.6886 | 0.117 | 0.117 | 0.03547 | 0.0117 | 0.0117 | 0.05956 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadInOut30mA.10c2p.c2p_en1 | 2.5 | 1 | 25 | short_circuit_fall | iovdd | 17.7 | 17.04 | 17.04 | 210.7 | 1.704 | 1.704 | 4.591 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadInOut30mA.10c2p.c2p_en1 | 2.5 | 1 | 25 | discharge | pad | 3.834 | 2.529 | 2.553 | 5.841 | 0.2529 | 0.2553 | 0.7643 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadInOut30mA.10c2p.c2p_en1 | 2.5 | 1 | 25 | core_supply | vdd | 0.3265 | 0.1926 | 0.1926 | 0.02522 | 0.01926 | 0.01926 | 0.05022 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadInOut30mA.10c2p.c2p_en1 | 2.5 | 3 | 25 | short_circuit_fall | iovdd | 15.15 | 15.06 | 15.06 | 160 | 1.506 | 1.506 | 4 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadInOut30mA.10c2p.c2p_en1 | 2.5 | 3 | 25 | discharge | pad | 10.15 | 9.129 | 9.194 | 62.58 | 0.9129 | 0.9194 | 2.502 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadInOut30mA.10c2p.c2p_en1 | 2.5 | 3 | 25 | core_supply | vdd | 0.3264 | 0.1919 | 0.1919 | 0.0251 | 0.01919 | 0.01919 | 0.0501 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadInOut30mA.10c2p.c2p_en1 | 2.5 | 10 | 25 | short_circuit_fall | iovdd | 10.82 | 11.21 | 11.21 | 83.18 | 1.121 | 1.121 | 2.884 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadInOut30mA.10c2p.c2p_en1 | 2.5 | 10 | 25 | discharge | pad | 20.71 | 32.23 | 32.35 | 488.7 | 3.223 | 3.235 | 6.991 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadInOut30mA.10c2p.c2p_en1 | 2.5 | 10 | 25 | core_supply | vdd | 0.3265 | 0.1688 | 0.1688 | 0.02377 | 0.01688 | 0.01688 | 0.04875 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadInOut30mA.10c2p.c2p_en1 | 0.02 | 10 | 85 | short_circuit_fall | iovdd | 9.366 | 11.11 | 11.11 | 71.11 | 1.111 | 1.111 | 2.667 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadInOut30mA.10c2p.c2p_en1 | 0.02 | 10 | 85 | discharge | pad | 17.58 | 32.23 | 32.34 | 414.9 | 3.223 | 3.234 | 6.441 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadInOut30mA.10c2p.c2p_en1 | 0.02 | 10 | 85 | core_supply | vdd | 1.595 | 0.1199 | 0.1199 | 0.0656 | 0.01199 | 0.01199 | 0.08099 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadInOut30mA.10c2p.c2p_en1 | 0.33 | 10 | 85 | short_circuit_fall | iovdd | 9.508 | 11.36 | 11.36 | 73.96 | 1.136 | 1.136 | 2.72 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadInOut30mA.10c2p.c2p_en1 | 0.33 | 10 | 85 | discharge | pad | 17.5 | 32.23 | 32.34 | 412.7 | 3.223 | 3.234 | 6.425 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadInOut30mA.10c2p.c2p_en1 | 0.33 | 10 | 85 | core_supply | vdd | 0.6851 | 0.1223 | 0.1223 | 0.03901 | 0.01223 | 0.01223 | 0.06246 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadInOut30mA.10c2p.c2p_en1 | 2.5 | 10 | 85 | short_circuit_fall | iovdd | 9.33 | 11.05 | 11.05 | 70.41 | 1.105 | 1.105 | 2.653 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadInOut30mA.10c2p.c2p_en1 | 2.5 | 10 | 85 | discharge | pad | 17.6 | 32.23 | 32.35 | 415.4 | 3.223 | 3.235 | 6.445 |
| `(10 c2p -> 10 pad)` sg13g2_IOPadInOut30mA.10c2p.c2p_en1 | 2.5 | 10 | 85 | core_supply | vdd | 0.3796 | 0.2076 | 0.2076 | 0.03734 | 0.02076 | 0.02076 | 0.06111 |
| `(01 c2p_en)` sg13g2_IOPadInOut30mA.01c2p_en.c2p1 | 0.02 | 1 | 25 | short_circuit_rise | iovss | -0.4871 | -0.2274 | 0.2325 | 0.07456 | -0.02274 | 0.02325 | 0.08635 |
| `(01 c2p_en)` sg13g2_IOPadInOut30mA.01c2p_en.c2p1 | 0.02 | 1 | 25 | charge | pad | -5.837 | -2.527 | 2.584 | 10.24 | -0.2527 | 0.2584 | 1.012 |
| `(01 c2p_en)` sg13g2_IOPadInOut30mA.01c2p_en.c2p1 | 0.02 | 1 | 25 | core_supply | vdd | -0.6081 | 0.01257 | 0.06449 | 0.01701 | 0.001257 | 0.006449 | 0.04125 |
| `(01 c2p_en)` sg13g2_IOPadInOut30mA.01c2p_en.c2p1 | 0.02 | 1 | 25 | gate_drive | vss | -1.806 | -2.023 | 2.023 | 1.61 | -0.2023 | 0.2023 | 0.4013 |
| `(01 c2p_en)` sg13g2_IOPadInOut30mA.01c2p_en.c2p1 | 0.02 | 3 | 25 | short_circuit_rise | iovss | -0.3342 | -0.2266 | 0.2283 | 0.04963 | -0.02266 | 0.02283 | 0.07045 |
| `(01 c2p_en)` sg13g2_IOPadInOut30mA.01c2p_en.c2p1 | 0.02 | 3 | 25 | charge | pad | -12.68 | -9.124 | 9.191 | 80.73 | -0.9124 | 0.9191 | 2.841 |
| `(01 c2p_en)` sg13g2_IOPadInOut30mA.01c2p_en.c2p1 | 0.02 | 3 | 25 | core_supply | vdd | -0.6082 | 0.01255 | 0.06671 | 0.01676 | 0.001255 | 0.006671 | 0.04094 |
| `(01 c2p_en)` sg13g2_IOPadInOut30mA.01c2p_en.c2p1 | 0.02 | 3 | 25 | gate_drive | vss | -1.806 | -2.024 | 2.024 | 1.528 | -0.2024 | 0.2024 | 0.3908 |
| `(01 c2p_en)` sg13g2_IOPadInOut30mA.01c2p_en.c2p1 | 0.02 | 10 | 25 | short_circuit_rise | iovss | -0.1816 | -0.2622 | 0.2628 | 0.02213 | -0.02622 | 0.02628 | 0.04704 |
| `(01 c2p_en)` sg13g2_IOPadInOut30mA.01c2p_en.c2p1 | 0.02 | 10 | 25 | charge | pad | -21.54 | -32.2 | 32.27 | 494.8 | -3.22 | 3.227 | 7.034 |
| `(01 c2p_en)` sg13g2_IOPadInOut30mA.01c2p_en.c2p1 | 0.02 | 10 | 25 | core_supply | vdd | -0.6081 | 0.01309 | 0.06947 | 0.0164 | 0.001309 | 0.006947 | 0.0405 |
| `(01 c2p_en)` sg13g2_IOPadInOut30mA.01c2p_en.c2p1 | 0.02 | 10 | 25 | gate_drive | vss | -1.806 | -1.944 | 1.944 | 1.307 | -0.1944 | 0.1944 | 0.3616 |
| `(01 c2p_en)` sg13g2_IOPadInOut30mA.01c2p_en.c2p1 | 0.33 | 1 | 25 | short_circuit_rise | iovss | -0.4866 | -0.227 | 0.2321 | 0.07432 | -0.0227 | 0.02321 | 0.08621 |
| `(01 c2p_en)` sg13g2_IOPadInOut30mA.01c2p_en.c2p1 | 0.33 | 1 | 25 | charge | pad | -5.837 | -2.527 | 2.584 | 10.24 | -0.2527 | 0.2584 | 1.012 |
| `(01 c2p_en)` sg13g2_IOPadInOut30mA.01c2p_en.c2p1 | 0.33 | 1 | 25 | core_supply | vdd | 0.3858 | 0.01396 | 0.06284 | 0.008147 | 0.001396 | 0.006284 | 0.02854 |
| `(01 c2p_en)` sg13g2_IOPadInOut30mA.01c2p_en.c2p1 | 0.33 | 1 | 25 | gate_drive | vss | -1.353 | -2.024 | 2.024 | 1.577 | -0.2024 | 0.2024 | 0.3972 |
| `(01 c2p_en)` sg13g2_IOPadInOut30mA.01c2p_en.c2p1 | 0.33 | 3 | 25 | short_circuit_rise | iovss | -0.3341 | -0.2264 | 0.2281 | 0.04955 | -0.02264 | 0.02281 | 0.07039 |
| `(01 c2p_en)` sg13g2_IOPadInOut30mA.01c2p_en.c2p1 | 0.33 | 3 | 25 | charge | pad | -12.68 | -9.124 | 9.191 | 80.73 | -0.9124 | 0.9191 | 2.841 |
| `(01 c2p_en)` sg13g2_IOPadInOut30mA.01c2p_en.c2p1 | 0.33 | 3 | 25 | core_supply | vdd | 0.3858 | 0.01393 | 0.06509 | 0.007892 | 0.001393 | 0.006509 | 0.02809 |
| `(01 c2p_en)` sg13g2_IOPadInOut30mA.01c2p_en.c2p1 | 0.33 | 3 | 25 | gate_drive | vss | -1.134 | -2.024 | 2.024 | 1.495 | -0.2024 | 0.2024 | 0.3866 |
| `(01 c2p_en)` sg13g2_IOPadInOut30mA.01c2p_en.c2p1 | 0.33 | 10 | 25 | short_circuit_rise | iovss | -0.1815 | -0.2618 | 0.2624 | 0.02209 | -0.02618 | 0.02624 | 0.047 |
| `(01 c2p_en)` sg13g2_IOPadInOut30mA.01c2p_en.c2p1 | 0.33 | 10 | 25 | charge | pad | -21.54 | -32.2 | 32.27 | 494.8 | -3.22 | 3.227 | 7.034 |
| `(01 c2p_en)` sg13g2_IOPadInOut30mA.01c2p_en.c2p1 | 0.33 | 10 | 25 | core_supply | vdd | 0.3858 | 0.01448 | 0.06784 | 0.007538 | 0.001448 | 0.006784 | 0.02746 |
| `(01 c2p_en)` sg13g2_IOPadInOut30mA.01c2p_en.c2p1 | 0.33 | 10 | 25 | gate_drive | vss | -0.9422 | -1.944 | 1.944 | 1.275 | -0.1944 | 0.1944 | 0.357 |
| `(01 c2p_en)` sg13g2_IOPadInOut30mA.01c2p_en.c2p1 | 2.5 | 1 | 25 | short_circuit_rise | iovss | -0.4877 | -0.2281 | 0.2332 | 0.07486 | -0.02281 | 0.02332 | 0.08652 |
| `(01 c2p_en)` sg13g2_IOPadInOut30mA.01c2p_en.c2p1 | 2.5 | 1 | 25 | charge | pad | -5.837 | -2.527 | 2.584 | 10.24 | -0.2527 | 0.2584 | 1.012 |
| `(01 c2p_en)` sg13g2_IOPadInOut30mA.01c2p_en.c2p1 | 2.5 | 1 | 25 | core_supply | vdd | 0.2228 | 0.07364 | 0.1213 | 0.0127 | 0.007364 | 0.01213 | 0.03564 |
| `(01 c2p_en)` sg13g2_IOPadInOut30mA.01c2p_en.c2p1 | 2.5 | 1 | 25 | gate_drive | vss | -1.354 | -2.083 | 2.083 | 1.588 | -0.2083 | 0.2083 | 0.3985 |
| `(01 c2p_en)` sg13g2_IOPadInOut30mA.01c2p_en.c2p1 | 2.5 | 3 | 25 | short_circuit_rise | iovss | -0.3336 | -0.2258 | 0.2275 | 0.04931 | -0.02258 | 0.02275 | 0.07022 |
| `(01 c2p_en)` sg13g2_IOPadInOut30mA.01c2p_en.c2p1 | 2.5 | 3 | 25 | charge | pad | -12.68 | -9.124 | 9.191 | 80.74 | -0.9124 | 0.9191 | 2.841 |
| `(01 c2p_en)` sg13g2_IOPadInOut30mA.01c2p_en.c2p1 | 2.5 | 3 | 25 | core_supply | vdd | 0.2228 | 0.07363 | 0.124 | 0.01243 | 0.007363 | 0.0124 | 0.03526 |
| `(01 c2p_en)` sg13g2_IOPadInOut30mA.01c2p_en.c2p1 | 2.5 | 3 | 25 | gate_drive | vss | -1.134 | -2.084 | 2.084 | 1.505 | -0.2084 | 0.2084 | 0.388 |
| `(01 c2p_en)` sg13g2_IOPadInOut30mA.01c2p_en.c2p1 | 2.5 | 10 | 25 | short_circuit_rise | iovss | -0.1815 | -0.2615 | 0.2621 | 0.02203 | -0.02615 | 0.02621 | 0.04693 |
| `(01 c2p_en)` sg13g2_IOPadInOut30mA.01c2p_en.c2p1 | 2.5 | 10 | 25 | charge | pad | -21.54 | -32.2 | 32.27 | 494.8 | -3.22 | 3.227 | 7.034 |
| `(01 c2p_en)` sg13g2_IOPadInOut30mA.01c2p_en.c2p1 | 2.5 | 10 | 25 | core_supply | vdd | 0.2228 | 0.07417 | 0.1268 | 0.01207 | 0.007417 | 0.01268 | 0.03474 |
| `(01 c2p_en)` sg13g2_IOPadInOut30mA.01c2p_en.c2p1 | 2.5 | 10 | 25 | gate_drive | vss | -0.9496 | -2.004 | 2.004 | 1.285 | -0.2004 | 0.2004 | 0.3585 |
| `(01 c2p_en)` sg13g2_IOPadInOut30mA.01c2p_en.c2p0 | 0.02 | 10 | 25 | short_circuit_fall | iovdd | 0.7769 | 1.179 | 1.18 | 0.6455 | 0.1179 | 0.118 | 0.2541 |
| `(01 c2p_en)` sg13g2_IOPadInOut30mA.01c2p_en.c2p0 | 0.02 | 10 | 25 | discharge | pad | 24.27 | 32.23 | 32.26 | 593.2 | 3.223 | 3.226 | 7.702 |
| `(01 c2p_en)` sg13g2_IOPadInOut30mA.01c2p_en.c2p0 | 0.02 | 10 | 25 | core_supply | vdd | -0.6817 | 0.05292 | 0.07727 | 0.01806 | 0.005292 | 0.007727 | 0.04249 |
| `(01 c2p_en)` sg13g2_IOPadInOut30mA.01c2p_en.c2p0 | 0.33 | 10 | 25 | short_circuit_fall | iovdd | 0.7769 | 1.18 | 1.18 | 0.6455 | 0.118 | 0.118 | 0.2541 |
| `(01 c2p_en)` sg13g2_IOPadInOut30mA.01c2p_en.c2p0 | 0.33 | 10 | 25 | discharge | pad | 24.27 | 32.23 | 32.26 | 593.2 | 3.223 | 3.226 | 7.702 |
| `(01 c2p_en)` sg13g2_IOPadInOut30mA.01c2p_en.c2p0 | 0.33 | 10 | 25 | core_supply | vdd | 0.3019 | 0.0529 | 0.07067 | 0.008383 | 0.00529 | 0.007067 | 0.02895 |
| `(01 c2p_en)` sg13g2_IOPadInOut30mA.01c2p_en.c2p0 | 2.5 | 10 | 25 | short_circuit_fall | iovdd | 0.7769 | 1.18 | 1.18 | 0.6453 | 0.118 | 0.118 | 0.254 |
| `(01 c2p_en)` sg13g2_IOPadInOut30mA.01c2p_en.c2p0 | 2.5 | 10 | 25 | discharge | pad | 24.27 | 32.23 | 32.26 | 593.2 | 3.223 | 3.226 | 7.702 |
| `(01 c2p_en)` sg13g2_IOPadInOut30mA.01c2p_en.c2p0 | 2.5 | 10 | 25 | core_supply | vdd | 0.33 | 0.08367 | 0.09706 | 0.01077 | 0.008367 | 0.009706 | 0.03282 |
| `(01 c2p_en)` sg13g2_IOPadInOut30mA.01c2p_en.c2p0 | 0.02 | 10 | 85 | short_circuit_fall | iovdd | 0.695 | 1.195 | 1.195 | 0.5718 | 0.1195 | 0.1195 | 0.2391 |
| `(01 c2p_en)` sg13g2_IOPadInOut30mA.01c2p_en.c2p0 | 0.02 | 10 | 85 | discharge | pad | 20.79 | 32.21 | 32.24 | 503.8 | 3.221 | 3.224 | 7.098 |
| `(01 c2p_en)` sg13g2_IOPadInOut30mA.01c2p_en.c2p0 | 0.02 | 10 | 85 | core_supply | vdd | -0.6722 | 0.05554 | 0.07959 | 0.01913 | 0.005554 | 0.007959 | 0.04374 |
| `(01 c2p_en)` sg13g2_IOPadInOut30mA.01c2p_en.c2p0 | 0.33 | 10 | 85 | short_circuit_fall | iovdd | 0.695 | 1.195 | 1.195 | 0.5718 | 0.1195 | 0.1195 | 0.2391 |
| `(01 c2p_en)` sg13g2_IOPadInOut30mA.01c2p_en.c2p0 | 0.33 | 10 | 85 | discharge | pad | 20.79 | 32.21 | 32.24 | 503.8 | 3.221 | 3.224 | 7.098 |
| `(01 c2p_en)` sg13g2_IOPadInOut30mA.01c2p_en.c2p0 | 0.33 | 10 | 85 | core_supply | vdd | 0.3023 | 0.05742 | 0.07331 | 0.01017 | 0.005742 | 0.007331 | 0.0319 |
| `(01 c2p_en)` sg13g2_IOPadInOut30mA.01c2p_en.c2p0 | 2.5 | 10 | 85 | short_circuit_fall | iovdd | 0.695 | 1.195 | 1.195 | 0.5718 | 0.1195 | 0.1195 | 0.2391 |
| `(01 c2p_en)` sg13g2_IOPadInOut30mA.01c2p_en.c2p0 | 2.5 | 10 | 85 | discharge | pad | 20.79 | 32.21 | 32.24 | 503.8 | 3.221 | 3.224 | 7.098 |
| `(01 c2p_en)` sg13g2_IOPadInOut30mA.01c2p_en.c2p0 | 2.5 | 10 | 85 | core_supply | vdd | 0.3416 | 0.1062 | 0.1175 | 0.01536 | 0.01062 | 0.01175 | 0.03919 |
| `(10 c2p_en)` sg13g2_IOPadInOut30mA.10c2p_en.c2p1 | 0.02 | 1 | 25 | core_supply | vdd | 1.734 | 0.06435 | 0.06578 | 0.05632 | 0.006435 | 0.006578 | 0.07504 |
| `(10 c2p_en)` sg13g2_IOPadInOut30mA.10c2p_en.c2p1 | 0.02 | 3 | 25 | core_supply | vdd | 1.734 | 0.06471 | 0.06545 | 0.05632 | 0.006471 | 0.006545 | 0.07504 |
| `(10 c2p_en)` sg13g2_IOPadInOut30mA.10c2p_en.c2p1 | 0.02 | 10 | 25 | core_supply | vdd | 1.734 | 0.06492 | 0.06537 | 0.05632 | 0.006492 | 0.006537 | 0.07504 |
| `(10 c2p_en)` sg13g2_IOPadInOut30mA.10c2p_en.c2p1 | 0.33 | 1 | 25 | core_supply | vdd | 0.515 | 0.06672 | 0.06815 | 0.02084 | 0.006672 | 0.006815 | 0.04565 |
| `(10 c2p_en)` sg13g2_IOPadInOut30mA.10c2p_en.c2p1 | 0.33 | 3 | 25 | core_supply | vdd | 0.515 | 0.06708 | 0.06782 | 0.02084 | 0.006708 | 0.006782 | 0.04565 |
| `(10 c2p_en)` sg13g2_IOPadInOut30mA.10c2p_en.c2p1 | 0.33 | 10 | 25 | core_supply | vdd | 0.515 | 0.06729 | 0.06773 | 0.02084 | 0.006729 | 0.006773 | 0.04565 |
| `(10 c2p_en)` sg13g2_IOPadInOut30mA.10c2p_en.c2p1 | 2.5 | 1 | 25 | core_supply | vdd | 0.2521 | 0.1274 | 0.1288 | 0.01749 | 0.01274 | 0.01288 | 0.04182 |
| `(10 c2p_en)` sg13g2_IOPadInOut30mA.10c2p_en.c2p1 | 2.5 | 3 | 25 | core_supply | vdd | 0.2521 | 0.1278 | 0.1285 | 0.01749 | 0.01278 | 0.01285 | 0.04182 |
| `(10 c2p_en)` sg13g2_IOPadInOut30mA.10c2p_en.c2p1 | 2.5 | 10 | 25 | core_supply | vdd | 0.2521 | 0.128 | 0.1283 | 0.01749 | 0.0128 | 0.01283 | 0.04182 |
| `(10 c2p_en)` sg13g2_IOPadInOut30mA.10c2p_en.c2p1 | 0.02 | 1 | 85 | core_supply | vdd | 1.691 | 0.06471 | 0.06595 | 0.05516 | 0.006471 | 0.006595 | 0.07427 |
| `(10 c2p_en)` sg13g2_IOPadInOut30mA.10c2p_en.c2p1 | 0.02 | 3 | 85 | core_supply | vdd | 1.691 | 0.06503 | 0.06568 | 0.05516 | 0.006503 | 0.006568 | 0.07427 |
| `(10 c2p_en)` sg13g2_IOPadInOut30mA.10c2p_en.c2p1 | 0.02 | 10 | 85 | core_supply | vdd | 1.691 | 0.06523 | 0.06561 | 0.05516 | 0.006523 | 0.006561 | 0.07427 |
| `(10 c2p_en)` sg13g2_IOPadInOut30mA.10c2p_en.c2p1 | 0.33 | 1 | 85 | core_supply | vdd | 0.5255 | 0.07068 | 0.07193 | 0.02244 | 0.007068 | 0.007193 | 0.04737 |
| `(10 c2p_en)` sg13g2_IOPadInOut30mA.10c2p_en.c2p1 | 0.33 | 3 | 85 | core_supply | vdd | 0.5255 | 0.07101 | 0.07165 | 0.02244 | 0.007101 | 0.007165 | 0.04737 |
| `(10 c2p_en)` sg13g2_IOPadInOut30mA.10c2p_en.c2p1 | 0.33 | 10 | 85 | core_supply | vdd | 0.5255 | 0.07121 | 0.07159 | 0.02244 | 0.007121 | 0.007159 | 0.04737 |
| `(10 c2p_en)` sg13g2_IOPadInOut30mA.10c2p_en.c2p1 | 2.5 | 1 | 85 | core_supply | vdd | 0.2994 | 0.1649 | 0.1661 | 0.02696 | 0.01649 | 0.01661 | 0.05192 |
| `(10 c2p_en)` sg13g2_IOPadInOut30mA.10c2p_en.c2p1 | 2.5 | 3 | 85 | core_supply | vdd | 0.2994 | 0.1652 | 0.1658 | 0.02696 | 0.01652 | 0.01658 | 0.05192 |
| `(10 c2p_en)` sg13g2_IOPadInOut30mA.10c2p_en.c2p1 | 2.5 | 10 | 85 | core_supply | vdd | 0.2994 | 0.1654 | 0.1658 | 0.02696 | 0.01654 | 0.01658 | 0.05192 |
| `(10 c2p_en)` sg13g2_IOPadInOut30mA.10c2p_en.c2p0 | 0.02 | 1 | 25 | core_supply | vdd | 1.374 | 0.0651 | 0.0651 | 0.04286 | 0.00651 | 0.00651 | 0.06547 |
| `(10 c2p_en)` sg13g2_IOPadInOut30mA.10c2p_en.c2p0 | 0.02 | 3 | 25 | core_supply | vdd | 1.374 | 0.06474 | 0.06474 | 0.04286 | 0.006474 | 0.006474 | 0.06547 |
| `(10 c2p_en)` sg13g2_IOPadInOut30mA.10c2p_en.c2p0 | 0.02 | 10 | 25 | core_supply | vdd | 1.374 | 0.06453 | 0.06453 | 0.04286 | 0.006453 | 0.006453 | 0.06547 |
| `(10 c2p_en)` sg13g2_IOPadInOut30mA.10c2p_en.c2p0 | 0.33 | 1 | 25 | core_supply | vdd | 0.8105 | 0.06578 | 0.06578 | 0.02412 | 0.006578 | 0.006578 | 0.04911 |
| `(10 c2p_en)` sg13g2_IOPadInOut30mA.10c2p_en.c2p0 | 0.33 | 3 | 25 | core_supply | vdd | 0.8105 | 0.06543 | 0.06543 | 0.02412 | 0.006543 | 0.006543 | 0.04911 |
| `(10 c2p_en)` sg13g2_IOPadInOut30mA.10c2p_en.c2p0 | 0.33 | 10 | 25 | core_supply | vdd | 0.8105 | 0.06521 | 0.06521 | 0.02411 | 0.006521 | 0.006521 | 0.04911 |
| `(10 c2p_en)` sg13g2_IOPadInOut30mA.10c2p_en.c2p0 | 2.5 | 1 | 25 | core_supply | vdd | 0.5208 | 0.09656 | 0.09657 | 0.015 | 0.009656 | 0.009657 | 0.03873 |
| `(10 c2p_en)` sg13g2_IOPadInOut30mA.10c2p_en.c2p0 | 2.5 | 3 | 25 | core_supply | vdd | 0.5208 | 0.09621 | 0.09621 | 0.015 | 0.009621 | 0.009621 | 0.03873 |
| `(10 c2p_en)` sg13g2_IOPadInOut30mA.10c2p_en.c2p0 | 2.5 | 10 | 25 | core_supply | vdd | 0.5208 | 0.096 | 0.096 | 0.015 | 0.0096 | 0.0096 | 0.03873 |
| `(10 c2p_en)` sg13g2_IOPadInOut30mA.10c2p_en.c2p0 | 0.02 | 1 | 85 | core_supply | vdd | 1.343 | 0.06534 | 0.06534 | 0.04197 | 0.006534 | 0.006534 | 0.06478 |
| `(10 c2p_en)` sg13g2_IOPadInOut30mA.10c2p_en.c2p0 | 0.02 | 3 | 85 | core_supply | vdd | 1.343 | 0.065 | 0.065 | 0.04197 | 0.0065 | 0.0065 | 0.06478 |
| `(10 c2p_en)` sg13g2_IOPadInOut30mA.10c2p_en.c2p0 | 0.02 | 10 | 85 | core_supply | vdd | 1.343 | 0.06478 | 0.06478 | 0.04197 | 0.006478 | 0.006478 | 0.06478 |
| `(10 c2p_en)` sg13g2_IOPadInOut30mA.10c2p_en.c2p0 | 0.33 | 1 | 85 | core_supply | vdd | 0.7823 | 0.06804 | 0.06804 | 0.02427 | 0.006804 | 0.006804 | 0.04927 |
| `(10 c2p_en)` sg13g2_IOPadInOut30mA.10c2p_en.c2p0 | 0.33 | 3 | 85 | core_supply | vdd | 0.7823 | 0.0677 | 0.0677 | 0.02427 | 0.00677 | 0.00677 | 0.04927 |
| `(10 c2p_en)` sg13g2_IOPadInOut30mA.10c2p_en.c2p0 | 0.33 | 10 | 85 | core_supply | vdd | 0.7822 | 0.06748 | 0.06748 | 0.02427 | 0.006748 | 0.006748 | 0.04927 |
| `(10 c2p_en)` sg13g2_IOPadInOut30mA.10c2p_en.c2p0 | 2.5 | 1 | 85 | core_supply | vdd | 0.5262 | 0.1169 | 0.1169 | 0.01874 | 0.01169 | 0.01169 | 0.04329 |
| `(10 c2p_en)` sg13g2_IOPadInOut30mA.10c2p_en.c2p0 | 2.5 | 3 | 85 | core_supply | vdd | 0.5262 | 0.1165 | 0.1165 | 0.01874 | 0.01165 | 0.01165 | 0.04329 |
| `(10 c2p_en)` sg13g2_IOPadInOut30mA.10c2p_en.c2p0 | 2.5 | 10 | 85 | core_supply | vdd | 0.5262 | 0.1163 | 0.1163 | 0.01874 | 0.01163 | 0.01163 | 0.04329 |
| `(01 pad -> 01 p2c)` sg13g2_IOPadInOut30mA.01pad.c2p_en0.c2p0 | 0.12 | 0.024 | 25 | p2c_stage | p2c | -0.5005 | -0.02877 | 0.03123 | 0.01135 | -0.002877 | 0.003123 | 0.0337 |
| `(01 pad -> 01 p2c)` sg13g2_IOPadInOut30mA.01pad.c2p_en0.c2p0 | 0.12 | 0.096 | 25 | p2c_stage | p2c | -0.7688 | -0.1152 | 0.1205 | 0.0677 | -0.01152 | 0.01205 | 0.08228 |
| `(01 pad -> 01 p2c)` sg13g2_IOPadInOut30mA.01pad.c2p_en0.c2p0 | 0.12 | 0.24 | 25 | p2c_stage | p2c | -0.8781 | -0.288 | 0.2947 | 0.1873 | -0.0288 | 0.02947 | 0.1368 |
| `(01 pad -> 01 p2c)` sg13g2_IOPadInOut30mA.01pad.c2p_en0.c2p0 | 0.6 | 0.024 | 25 | p2c_stage | p2c | -0.4224 | -0.0288 | 0.02979 | 0.009079 | -0.00288 | 0.002979 | 0.03013 |
| `(01 pad -> 01 p2c)` sg13g2_IOPadInOut30mA.01pad.c2p_en0.c2p0 | 0.6 | 0.096 | 25 | p2c_stage | p2c | -0.7186 | -0.1152 | 0.1178 | 0.06166 | -0.01152 | 0.01178 | 0.07853 |
| `(01 pad -> 01 p2c)` sg13g2_IOPadInOut30mA.01pad.c2p_en0.c2p0 | 0.6 | 0.24 | 25 | p2c_stage | p2c | -0.8367 | -0.288 | 0.2921 | 0.1783 | -0.0288 | 0.02921 | 0.1335 |
| `(01 pad -> 01 p2c)` sg13g2_IOPadInOut30mA.01pad.c2p_en0.c2p0 | 3.5 | 0.024 | 25 | p2c_stage | p2c | -0.2395 | -0.0288 | 0.02905 | 0.004971 | -0.00288 | 0.002905 | 0.0223 |
| `(01 pad -> 01 p2c)` sg13g2_IOPadInOut30mA.01pad.c2p_en0.c2p0 | 3.5 | 0.096 | 25 | p2c_stage | p2c | -0.5754 | -0.1152 | 0.1161 | 0.04739 | -0.01152 | 0.01161 | 0.06884 |
| `(01 pad -> 01 p2c)` sg13g2_IOPadInOut30mA.01pad.c2p_en0.c2p0 | 3.5 | 0.24 | 25 | p2c_stage | p2c | -0.7706 | -0.288 | 0.2897 | 0.16 | -0.0288 | 0.02897 | 0.1265 |
| `(01 pad -> 01 p2c)` sg13g2_IOPadInOut30mA.01pad.c2p_en0.c2p0 | 0.12 | 0.024 | 85 | p2c_stage | p2c | -0.4633 | -0.02877 | 0.03097 | 0.01053 | -0.002877 | 0.003097 | 0.03245 |
| `(01 pad -> 01 p2c)` sg13g2_IOPadInOut30mA.01pad.c2p_en0.c2p0 | 0.12 | 0.096 | 85 | p2c_stage | p2c | -0.7465 | -0.1152 | 0.1203 | 0.06455 | -0.01152 | 0.01203 | 0.08034 |
| `(01 pad -> 01 p2c)` sg13g2_IOPadInOut30mA.01pad.c2p_en0.c2p0 | 0.12 | 0.24 | 85 | p2c_stage | p2c | -0.8508 | -0.288 | 0.2945 | 0.1798 | -0.0288 | 0.02945 | 0.1341 |
| `(01 pad -> 01 p2c)` sg13g2_IOPadInOut30mA.01pad.c2p_en0.c2p0 | 0.6 | 0.024 | 85 | p2c_stage | p2c | -0.3879 | -0.02879 | 0.02963 | 0.008266 | -0.002879 | 0.002963 | 0.02875 |
| `(01 pad -> 01 p2c)` sg13g2_IOPadInOut30mA.01pad.c2p_en0.c2p0 | 0.6 | 0.24 | 85 | p2c_stage | p2c | -0.7987 | -0.288 | 0.2917 | 0.1694 | -0.0288 | 0.02917 | 0.1302 |

## Pin currents

Every pin of every event, since the limits apply to conductors.

| vector | slew (ns) | load (pF) | temperature (C) | pin | peak (mA) | charge (pC) | charge as magnitude (pC) | squared-current integral (mA^2 ns) | added charge (pC) |
|---|---|---|---|---|---|---|---|---|---|
| sg13g2_IOPadOut4mA.01c2p | 0.02 | 1 | 25 | c2p | 2.052 | 0.04791 | 0.04829 | 0.05958 | 2.47e-19 |
| sg13g2_IOPadOut4mA.01c2p | 0.02 | 1 | 25 | iovdd | 3.688 | 3.925 | 3.927 | 10.17 | 0.104 |
| sg13g2_IOPadOut4mA.01c2p | 0.02 | 1 | 25 | iovss | 0.2404 | -0.1128 | 0.2219 | 0.03085 | -0.00415 |
| sg13g2_IOPadOut4mA.01c2p | 0.02 | 1 | 25 | pad | -3.439 | -3.3 | 3.342 | 8.321 | -0.0963 |
| sg13g2_IOPadOut4mA.01c2p | 0.02 | 1 | 25 | vdd | -0.7062 | -0.008797 | 0.0139 | 0.007192 | 1.09e-19 |
| sg13g2_IOPadOut4mA.01c2p | 0.02 | 1 | 25 | vss | -2.315 | -0.5518 | 0.5518 | 0.3429 | -0.0039 |
| sg13g2_IOPadOut4mA.01c2p | 0.02 | 3 | 25 | c2p | 2.052 | 0.04791 | 0.04829 | 0.05958 | 4.17e-19 |
| sg13g2_IOPadOut4mA.01c2p | 0.02 | 3 | 25 | iovdd | 3.887 | 10.53 | 10.53 | 30.21 | 0.502 |
| sg13g2_IOPadOut4mA.01c2p | 0.02 | 3 | 25 | iovss | 0.2154 | -0.1186 | 0.217 | 0.0159 | -0.00702 |
| sg13g2_IOPadOut4mA.01c2p | 0.02 | 3 | 25 | pad | -3.784 | -9.9 | 9.954 | 28.17 | -0.489 |
| sg13g2_IOPadOut4mA.01c2p | 0.02 | 3 | 25 | vdd | -0.7062 | -0.008796 | 0.0139 | 0.007192 | 1.85e-19 |
| sg13g2_IOPadOut4mA.01c2p | 0.02 | 3 | 25 | vss | -2.315 | -0.5533 | 0.5533 | 0.3393 | -0.0066 |
| sg13g2_IOPadOut4mA.01c2p | 0.02 | 10 | 25 | c2p | 2.052 | 0.04791 | 0.04829 | 0.05958 | 4.21e-19 |
| sg13g2_IOPadOut4mA.01c2p | 0.02 | 10 | 25 | iovdd | 3.964 | 33.64 | 33.64 | 100.3 | 1.66 |
| sg13g2_IOPadOut4mA.01c2p | 0.02 | 10 | 25 | iovss | 0.2068 | -0.1051 | 0.1994 | 0.007834 | -0.00709 |
| sg13g2_IOPadOut4mA.01c2p | 0.02 | 10 | 25 | pad | -3.922 | -33 | 33.06 | 98.21 | -1.65 |
| sg13g2_IOPadOut4mA.01c2p | 0.02 | 10 | 25 | vdd | -0.7062 | -0.008794 | 0.0139 | 0.007192 | 1.87e-19 |
| sg13g2_IOPadOut4mA.01c2p | 0.02 | 10 | 25 | vss | -2.315 | -0.571 | 0.571 | 0.3384 | -0.00666 |
| sg13g2_IOPadOut4mA.01c2p | 0.33 | 1 | 25 | c2p | 0.2786 | 0.04843 | 0.04843 | 0.006006 | 2.43e-19 |
| sg13g2_IOPadOut4mA.01c2p | 0.33 | 1 | 25 | iovdd | 3.688 | 3.93 | 3.931 | 10.17 | 0.103 |
| sg13g2_IOPadOut4mA.01c2p | 0.33 | 1 | 25 | iovss | 0.2404 | -0.1128 | 0.2216 | 0.03084 | -0.00409 |
| sg13g2_IOPadOut4mA.01c2p | 0.33 | 1 | 25 | pad | -3.439 | -3.3 | 3.341 | 8.321 | -0.0949 |
| sg13g2_IOPadOut4mA.01c2p | 0.33 | 1 | 25 | vdd | 0.05941 | -0.006079 | 0.01462 | 0.0006441 | 1.08e-19 |
| sg13g2_IOPadOut4mA.01c2p | 0.33 | 1 | 25 | vss | -1.035 | -0.5596 | 0.5596 | 0.3001 | -0.00384 |
| sg13g2_IOPadOut4mA.01c2p | 0.33 | 3 | 25 | c2p | 0.2786 | 0.04843 | 0.04843 | 0.006005 | 4.13e-19 |
| sg13g2_IOPadOut4mA.01c2p | 0.33 | 3 | 25 | iovdd | 3.887 | 10.54 | 10.54 | 30.21 | 0.498 |
| sg13g2_IOPadOut4mA.01c2p | 0.33 | 3 | 25 | iovss | 0.2154 | -0.1185 | 0.2167 | 0.01589 | -0.00696 |
| sg13g2_IOPadOut4mA.01c2p | 0.33 | 3 | 25 | pad | -3.784 | -9.9 | 9.953 | 28.17 | -0.484 |
| sg13g2_IOPadOut4mA.01c2p | 0.33 | 3 | 25 | vdd | 0.05941 | -0.006078 | 0.01462 | 0.0006441 | 1.83e-19 |
| sg13g2_IOPadOut4mA.01c2p | 0.33 | 3 | 25 | vss | -1.035 | -0.5611 | 0.5611 | 0.2965 | -0.00654 |
| sg13g2_IOPadOut4mA.01c2p | 0.33 | 10 | 25 | c2p | 0.2786 | 0.04843 | 0.04843 | 0.006006 | 4.2e-19 |
| sg13g2_IOPadOut4mA.01c2p | 0.33 | 10 | 25 | iovdd | 3.964 | 33.64 | 33.64 | 100.3 | 1.65 |
| sg13g2_IOPadOut4mA.01c2p | 0.33 | 10 | 25 | iovss | 0.2068 | -0.1051 | 0.199 | 0.007826 | -0.00706 |
| sg13g2_IOPadOut4mA.01c2p | 0.33 | 10 | 25 | pad | -3.922 | -33 | 33.06 | 98.21 | -1.64 |
| sg13g2_IOPadOut4mA.01c2p | 0.33 | 10 | 25 | vdd | 0.05941 | -0.006076 | 0.01462 | 0.0006441 | 1.86e-19 |
| sg13g2_IOPadOut4mA.01c2p | 0.33 | 10 | 25 | vss | -1.035 | -0.5788 | 0.5788 | 0.2956 | -0.00663 |
| sg13g2_IOPadOut4mA.01c2p | 2.5 | 1 | 25 | c2p | 0.05617 | 0.04844 | 0.04844 | 0.0009953 | 2.46e-19 |
| sg13g2_IOPadOut4mA.01c2p | 2.5 | 1 | 25 | iovdd | 3.688 | 3.988 | 3.989 | 10.18 | 0.104 |
| sg13g2_IOPadOut4mA.01c2p | 2.5 | 1 | 25 | iovss | 0.2404 | -0.1127 | 0.2213 | 0.03083 | -0.00415 |
| sg13g2_IOPadOut4mA.01c2p | 2.5 | 1 | 25 | pad | -3.439 | -3.3 | 3.341 | 8.321 | -0.0962 |
| sg13g2_IOPadOut4mA.01c2p | 2.5 | 1 | 25 | vdd | 0.0972 | 0.04679 | 0.06319 | 0.003975 | 1.09e-19 |
| sg13g2_IOPadOut4mA.01c2p | 2.5 | 1 | 25 | vss | -1.035 | -0.6705 | 0.6705 | 0.3057 | -0.00389 |
| sg13g2_IOPadOut4mA.01c2p | 2.5 | 3 | 25 | c2p | 0.05617 | 0.04844 | 0.04844 | 0.0009953 | 4.18e-19 |
| sg13g2_IOPadOut4mA.01c2p | 2.5 | 3 | 25 | iovdd | 3.887 | 10.6 | 10.6 | 30.21 | 0.504 |
| sg13g2_IOPadOut4mA.01c2p | 2.5 | 3 | 25 | iovss | 0.2154 | -0.1185 | 0.2164 | 0.01589 | -0.00704 |
| sg13g2_IOPadOut4mA.01c2p | 2.5 | 3 | 25 | pad | -3.784 | -9.9 | 9.953 | 28.17 | -0.49 |
| sg13g2_IOPadOut4mA.01c2p | 2.5 | 3 | 25 | vdd | 0.0972 | 0.04679 | 0.06319 | 0.003975 | 1.86e-19 |
| sg13g2_IOPadOut4mA.01c2p | 2.5 | 3 | 25 | vss | -1.035 | -0.672 | 0.672 | 0.3021 | -0.00661 |
| sg13g2_IOPadOut4mA.01c2p | 2.5 | 10 | 25 | c2p | 0.05617 | 0.04844 | 0.04844 | 0.0009953 | 4.22e-19 |
| sg13g2_IOPadOut4mA.01c2p | 2.5 | 10 | 25 | iovdd | 3.964 | 33.7 | 33.7 | 100.3 | 1.66 |
| sg13g2_IOPadOut4mA.01c2p | 2.5 | 10 | 25 | iovss | 0.2068 | -0.1051 | 0.1987 | 0.007823 | -0.0071 |
| sg13g2_IOPadOut4mA.01c2p | 2.5 | 10 | 25 | pad | -3.922 | -33 | 33.06 | 98.21 | -1.65 |
| sg13g2_IOPadOut4mA.01c2p | 2.5 | 10 | 25 | vdd | 0.0972 | 0.04679 | 0.06319 | 0.003975 | 1.87e-19 |
| sg13g2_IOPadOut4mA.01c2p | 2.5 | 10 | 25 | vss | -1.035 | -0.6897 | 0.6897 | 0.3012 | -0.00667 |
| sg13g2_IOPadOut4mA.01c2p | 0.02 | 1 | 85 | c2p | 1.975 | 0.04809 | 0.0483 | 0.05868 | -2.87e-18 |
| sg13g2_IOPadOut4mA.01c2p | 0.02 | 1 | 85 | iovdd | 3.258 | 3.899 | 3.901 | 9.075 | 0.106 |
| sg13g2_IOPadOut4mA.01c2p | 0.02 | 1 | 85 | iovss | -0.1867 | -0.1743 | 0.1429 | 0.01942 | -0.00433 |
| sg13g2_IOPadOut4mA.01c2p | 0.02 | 1 | 85 | pad | -2.996 | -3.3 | 3.34 | 7.251 | -0.0976 |
| sg13g2_IOPadOut4mA.01c2p | 0.02 | 1 | 85 | vdd | -0.6976 | -0.008784 | 0.01372 | 0.007038 | 2.09e-18 |
| sg13g2_IOPadOut4mA.01c2p | 0.02 | 1 | 85 | vss | -2.205 | -0.4643 | 0.4643 | 0.3129 | -0.00394 |
| sg13g2_IOPadOut4mA.01c2p | 0.33 | 1 | 85 | c2p | 0.2708 | 0.0485 | 0.0485 | 0.005905 | -3.64e-18 |
| sg13g2_IOPadOut4mA.01c2p | 0.33 | 1 | 85 | iovdd | 3.258 | 3.921 | 3.922 | 9.041 | 0.134 |
| sg13g2_IOPadOut4mA.01c2p | 0.33 | 1 | 85 | iovss | -0.1758 | -0.1554 | 0.1655 | 0.02252 | -0.00548 |
| sg13g2_IOPadOut4mA.01c2p | 0.33 | 1 | 85 | pad | -3.005 | -3.3 | 3.339 | 7.281 | -0.124 |
| sg13g2_IOPadOut4mA.01c2p | 0.33 | 1 | 85 | vdd | 0.08018 | -0.002538 | 0.01609 | 0.0008543 | 2.65e-18 |
| sg13g2_IOPadOut4mA.01c2p | 0.33 | 1 | 85 | vss | -0.9099 | -0.5114 | 0.5114 | 0.2735 | -0.00498 |
| sg13g2_IOPadOut4mA.01c2p | 2.5 | 1 | 85 | c2p | 0.05383 | 0.04851 | 0.04852 | 0.000965 | -2.84e-18 |
| sg13g2_IOPadOut4mA.01c2p | 2.5 | 1 | 85 | iovdd | 3.257 | 3.997 | 3.998 | 9.007 | 0.104 |
| sg13g2_IOPadOut4mA.01c2p | 2.5 | 1 | 85 | iovss | 0.2029 | -0.1182 | 0.2248 | 0.02796 | -0.00427 |
| sg13g2_IOPadOut4mA.01c2p | 2.5 | 1 | 85 | pad | -3.023 | -3.3 | 3.339 | 7.316 | -0.0963 |
| sg13g2_IOPadOut4mA.01c2p | 2.5 | 1 | 85 | vdd | 0.1338 | 0.07951 | 0.09297 | 0.008241 | 2.06e-18 |
| sg13g2_IOPadOut4mA.01c2p | 2.5 | 1 | 85 | vss | -0.9096 | -0.7068 | 0.7068 | 0.2821 | -0.00388 |
| sg13g2_IOPadOut4mA.10c2p | 0.02 | 1 | 25 | c2p | -1.894 | -0.04795 | 0.0483 | 0.05509 | -2.02e-19 |
| sg13g2_IOPadOut4mA.10c2p | 0.02 | 1 | 25 | iovdd | 1.081 | 0.6173 | 0.6185 | 0.3361 | 0.00594 |
| sg13g2_IOPadOut4mA.10c2p | 0.02 | 1 | 25 | iovss | -3.746 | -3.732 | 3.733 | 10.84 | -0.105 |
| sg13g2_IOPadOut4mA.10c2p | 0.02 | 1 | 25 | pad | 3.476 | 3.3 | 3.325 | 8.724 | 0.0991 |
| sg13g2_IOPadOut4mA.10c2p | 0.02 | 1 | 25 | vdd | 1.964 | 0.04004 | 0.04007 | 0.03928 | -2.4e-12 |
| sg13g2_IOPadOut4mA.10c2p | 0.02 | 1 | 25 | vss | 0.96 | -0.1771 | 0.2066 | 0.06609 | 3.84e-11 |
| sg13g2_IOPadOut4mA.10c2p | 0.02 | 3 | 25 | c2p | -1.894 | -0.04796 | 0.0483 | 0.05509 | -3.3e-19 |
| sg13g2_IOPadOut4mA.10c2p | 0.02 | 3 | 25 | iovdd | 0.8534 | 0.5937 | 0.5948 | 0.239 | 0.00973 |
| sg13g2_IOPadOut4mA.10c2p | 0.02 | 3 | 25 | iovss | -3.892 | -10.31 | 10.31 | 31.63 | -0.496 |
| sg13g2_IOPadOut4mA.10c2p | 0.02 | 3 | 25 | pad | 3.784 | 9.9 | 9.932 | 29.49 | 0.487 |
| sg13g2_IOPadOut4mA.10c2p | 0.02 | 3 | 25 | vdd | 1.964 | 0.04005 | 0.04008 | 0.03928 | -3.93e-12 |
| sg13g2_IOPadOut4mA.10c2p | 0.02 | 3 | 25 | vss | 0.96 | -0.1771 | 0.2065 | 0.06607 | 6.29e-11 |
| sg13g2_IOPadOut4mA.10c2p | 0.02 | 10 | 25 | c2p | -1.894 | -0.04796 | 0.04831 | 0.05509 | -3.35e-19 |
| sg13g2_IOPadOut4mA.10c2p | 0.02 | 10 | 25 | iovdd | 0.8133 | 0.5742 | 0.5753 | 0.2013 | 0.00987 |
| sg13g2_IOPadOut4mA.10c2p | 0.02 | 10 | 25 | iovss | -3.957 | -33.39 | 33.39 | 104.9 | -1.66 |
| sg13g2_IOPadOut4mA.10c2p | 0.02 | 10 | 25 | pad | 3.918 | 33 | 33.04 | 102.8 | 1.65 |
| sg13g2_IOPadOut4mA.10c2p | 0.02 | 10 | 25 | vdd | 1.964 | 0.04005 | 0.04009 | 0.03928 | -3.99e-12 |
| sg13g2_IOPadOut4mA.10c2p | 0.02 | 10 | 25 | vss | 0.96 | -0.1771 | 0.2065 | 0.06606 | 6.39e-11 |
| sg13g2_IOPadOut4mA.10c2p | 0.33 | 1 | 25 | c2p | -0.2112 | -0.04845 | 0.04846 | 0.00534 | -2.02e-19 |
| sg13g2_IOPadOut4mA.10c2p | 0.33 | 1 | 25 | iovdd | 1.081 | 0.6115 | 0.6122 | 0.3336 | 0.00596 |
| sg13g2_IOPadOut4mA.10c2p | 0.33 | 1 | 25 | iovss | -3.747 | -3.733 | 3.733 | 10.84 | -0.105 |
| sg13g2_IOPadOut4mA.10c2p | 0.33 | 1 | 25 | pad | 3.476 | 3.3 | 3.325 | 8.725 | 0.0995 |
| sg13g2_IOPadOut4mA.10c2p | 0.33 | 1 | 25 | vdd | 0.3448 | 0.04521 | 0.04523 | 0.008137 | -2.41e-12 |
| sg13g2_IOPadOut4mA.10c2p | 0.33 | 1 | 25 | vss | -0.4239 | -0.1757 | 0.1968 | 0.0502 | 3.86e-11 |
| sg13g2_IOPadOut4mA.10c2p | 0.33 | 3 | 25 | c2p | -0.2112 | -0.04845 | 0.04846 | 0.00534 | -3.28e-19 |
| sg13g2_IOPadOut4mA.10c2p | 0.33 | 3 | 25 | iovdd | 0.8536 | 0.5877 | 0.5885 | 0.2363 | 0.00967 |
| sg13g2_IOPadOut4mA.10c2p | 0.33 | 3 | 25 | iovss | -3.892 | -10.31 | 10.31 | 31.64 | -0.494 |
| sg13g2_IOPadOut4mA.10c2p | 0.33 | 3 | 25 | pad | 3.784 | 9.9 | 9.932 | 29.49 | 0.484 |
| sg13g2_IOPadOut4mA.10c2p | 0.33 | 3 | 25 | vdd | 0.3448 | 0.04522 | 0.04523 | 0.008137 | -3.91e-12 |
| sg13g2_IOPadOut4mA.10c2p | 0.33 | 3 | 25 | vss | -0.4235 | -0.1757 | 0.1968 | 0.05018 | 6.26e-11 |
| sg13g2_IOPadOut4mA.10c2p | 0.33 | 10 | 25 | c2p | -0.2112 | -0.04845 | 0.04846 | 0.00534 | -3.34e-19 |
| sg13g2_IOPadOut4mA.10c2p | 0.33 | 10 | 25 | iovdd | 0.814 | 0.5682 | 0.569 | 0.1986 | 0.00984 |
| sg13g2_IOPadOut4mA.10c2p | 0.33 | 10 | 25 | iovss | -3.957 | -33.39 | 33.39 | 104.9 | -1.65 |
| sg13g2_IOPadOut4mA.10c2p | 0.33 | 10 | 25 | pad | 3.918 | 33 | 33.03 | 102.8 | 1.64 |
| sg13g2_IOPadOut4mA.10c2p | 0.33 | 10 | 25 | vdd | 0.3448 | 0.04522 | 0.04525 | 0.008137 | -3.98e-12 |
| sg13g2_IOPadOut4mA.10c2p | 0.33 | 10 | 25 | vss | -0.4234 | -0.1757 | 0.1968 | 0.05017 | 6.36e-11 |
| sg13g2_IOPadOut4mA.10c2p | 2.5 | 1 | 25 | c2p | -0.04492 | -0.04844 | 0.04844 | 0.0009753 | -2.03e-19 |
| sg13g2_IOPadOut4mA.10c2p | 2.5 | 1 | 25 | iovdd | 1.081 | 0.6038 | 0.6047 | 0.329 | 0.00598 |
| sg13g2_IOPadOut4mA.10c2p | 2.5 | 1 | 25 | iovss | -3.747 | -3.733 | 3.734 | 10.85 | -0.106 |
| sg13g2_IOPadOut4mA.10c2p | 2.5 | 1 | 25 | pad | 3.476 | 3.3 | 3.325 | 8.726 | 0.0997 |
| sg13g2_IOPadOut4mA.10c2p | 2.5 | 1 | 25 | vdd | 0.1603 | 0.09936 | 0.09937 | 0.009394 | -2.42e-12 |
| sg13g2_IOPadOut4mA.10c2p | 2.5 | 1 | 25 | vss | -0.4151 | -0.2214 | 0.2396 | 0.05376 | 3.87e-11 |
| sg13g2_IOPadOut4mA.10c2p | 2.5 | 3 | 25 | c2p | -0.04492 | -0.04844 | 0.04844 | 0.0009753 | -3.17e-19 |
| sg13g2_IOPadOut4mA.10c2p | 2.5 | 3 | 25 | iovdd | 0.8526 | 0.5798 | 0.5807 | 0.2311 | 0.00933 |
| sg13g2_IOPadOut4mA.10c2p | 2.5 | 3 | 25 | iovss | -3.892 | -10.31 | 10.31 | 31.64 | -0.476 |
| sg13g2_IOPadOut4mA.10c2p | 2.5 | 3 | 25 | pad | 3.784 | 9.9 | 9.931 | 29.49 | 0.467 |
| sg13g2_IOPadOut4mA.10c2p | 2.5 | 3 | 25 | vdd | 0.1603 | 0.09936 | 0.09936 | 0.009394 | -3.77e-12 |
| sg13g2_IOPadOut4mA.10c2p | 2.5 | 3 | 25 | vss | -0.4147 | -0.2213 | 0.2395 | 0.05374 | 6.04e-11 |
| sg13g2_IOPadOut4mA.10c2p | 2.5 | 10 | 25 | c2p | -0.04492 | -0.04844 | 0.04844 | 0.0009752 | -3.32e-19 |
| sg13g2_IOPadOut4mA.10c2p | 2.5 | 10 | 25 | iovdd | 0.8131 | 0.56 | 0.5608 | 0.193 | 0.00979 |
| sg13g2_IOPadOut4mA.10c2p | 2.5 | 10 | 25 | iovss | -3.957 | -33.39 | 33.39 | 104.9 | -1.64 |
| sg13g2_IOPadOut4mA.10c2p | 2.5 | 10 | 25 | pad | 3.918 | 33 | 33.03 | 102.8 | 1.63 |
| sg13g2_IOPadOut4mA.10c2p | 2.5 | 10 | 25 | vdd | 0.1603 | 0.09937 | 0.09937 | 0.009394 | -3.96e-12 |
| sg13g2_IOPadOut4mA.10c2p | 2.5 | 10 | 25 | vss | -0.4145 | -0.2213 | 0.2395 | 0.05373 | 6.34e-11 |
| sg13g2_IOPadOut4mA.10c2p | 0.02 | 1 | 85 | c2p | -1.863 | -0.04812 | 0.04832 | 0.05504 | -2.91e-19 |
| sg13g2_IOPadOut4mA.10c2p | 0.02 | 1 | 85 | iovdd | 0.9458 | 0.6277 | 0.6289 | 0.2996 | 0.00595 |
| sg13g2_IOPadOut4mA.10c2p | 0.02 | 1 | 85 | iovss | -3.209 | -3.741 | 3.742 | 9.177 | -0.105 |
| sg13g2_IOPadOut4mA.10c2p | 0.02 | 1 | 85 | pad | 2.958 | 3.3 | 3.324 | 7.341 | 0.0988 |
| sg13g2_IOPadOut4mA.10c2p | 0.02 | 1 | 85 | vdd | 1.911 | 0.04036 | 0.04037 | 0.03856 | -3.33e-12 |
| sg13g2_IOPadOut4mA.10c2p | 0.02 | 1 | 85 | vss | 0.9464 | -0.1787 | 0.2078 | 0.05968 | 6.16e-11 |
| sg13g2_IOPadOut4mA.10c2p | 0.02 | 3 | 85 | c2p | -1.863 | -0.04812 | 0.04832 | 0.05504 | -4.83e-19 |
| sg13g2_IOPadOut4mA.10c2p | 0.02 | 3 | 85 | iovdd | 0.7434 | 0.6083 | 0.6094 | 0.213 | 0.00986 |
| sg13g2_IOPadOut4mA.10c2p | 0.02 | 3 | 85 | iovss | -3.346 | -10.32 | 10.32 | 26.84 | -0.5 |
| sg13g2_IOPadOut4mA.10c2p | 0.02 | 3 | 85 | pad | 3.248 | 9.9 | 9.931 | 24.95 | 0.491 |
| sg13g2_IOPadOut4mA.10c2p | 0.02 | 3 | 85 | vdd | 1.911 | 0.04037 | 0.04037 | 0.03856 | -5.51e-12 |
| sg13g2_IOPadOut4mA.10c2p | 0.02 | 3 | 85 | vss | 0.9464 | -0.1786 | 0.2078 | 0.05966 | 1.02e-10 |
| sg13g2_IOPadOut4mA.10c2p | 0.02 | 10 | 85 | c2p | -1.863 | -0.04812 | 0.04832 | 0.05504 | -4.86e-19 |
| sg13g2_IOPadOut4mA.10c2p | 0.02 | 10 | 85 | iovdd | 0.7084 | 0.5947 | 0.5958 | 0.179 | 0.00993 |
| sg13g2_IOPadOut4mA.10c2p | 0.02 | 10 | 85 | iovss | -3.41 | -33.41 | 33.41 | 88.97 | -1.66 |
| sg13g2_IOPadOut4mA.10c2p | 0.02 | 10 | 85 | pad | 3.373 | 33 | 33.03 | 87.08 | 1.65 |
| sg13g2_IOPadOut4mA.10c2p | 0.02 | 10 | 85 | vdd | 1.911 | 0.0404 | 0.0404 | 0.03856 | -5.55e-12 |
| sg13g2_IOPadOut4mA.10c2p | 0.02 | 10 | 85 | vss | 0.9464 | -0.1787 | 0.2078 | 0.05964 | 1.03e-10 |
| sg13g2_IOPadOut4mA.10c2p | 0.33 | 1 | 85 | c2p | -0.213 | -0.04852 | 0.04853 | 0.005354 | -2.82e-19 |
| sg13g2_IOPadOut4mA.10c2p | 0.33 | 1 | 85 | iovdd | 0.9458 | 0.6225 | 0.6233 | 0.2976 | 0.00576 |
| sg13g2_IOPadOut4mA.10c2p | 0.33 | 1 | 85 | iovss | -3.21 | -3.741 | 3.742 | 9.179 | -0.101 |
| sg13g2_IOPadOut4mA.10c2p | 0.33 | 1 | 85 | pad | 2.957 | 3.3 | 3.324 | 7.343 | 0.0955 |
| sg13g2_IOPadOut4mA.10c2p | 0.33 | 1 | 85 | vdd | 0.361 | 0.04888 | 0.04888 | 0.009403 | -3.22e-12 |
| sg13g2_IOPadOut4mA.10c2p | 0.33 | 1 | 85 | vss | -0.3708 | -0.1815 | 0.2005 | 0.04527 | 5.96e-11 |
| sg13g2_IOPadOut4mA.10c2p | 0.33 | 3 | 85 | c2p | -0.213 | -0.04852 | 0.04853 | 0.005354 | -4.89e-19 |
| sg13g2_IOPadOut4mA.10c2p | 0.33 | 3 | 85 | iovdd | 0.7435 | 0.6033 | 0.6041 | 0.211 | 0.00998 |
| sg13g2_IOPadOut4mA.10c2p | 0.33 | 3 | 85 | iovss | -3.347 | -10.32 | 10.32 | 26.84 | -0.507 |
| sg13g2_IOPadOut4mA.10c2p | 0.33 | 3 | 85 | pad | 3.247 | 9.9 | 9.931 | 24.95 | 0.497 |
| sg13g2_IOPadOut4mA.10c2p | 0.33 | 3 | 85 | vdd | 0.361 | 0.04889 | 0.04889 | 0.009403 | -5.58e-12 |
| sg13g2_IOPadOut4mA.10c2p | 0.33 | 3 | 85 | vss | -0.3704 | -0.1815 | 0.2005 | 0.04525 | 1.03e-10 |
| sg13g2_IOPadOut4mA.10c2p | 0.33 | 10 | 85 | c2p | -0.213 | -0.04853 | 0.04853 | 0.005354 | -4.83e-19 |
| sg13g2_IOPadOut4mA.10c2p | 0.33 | 10 | 85 | iovdd | 0.7088 | 0.5894 | 0.5901 | 0.1769 | 0.00987 |
| sg13g2_IOPadOut4mA.10c2p | 0.33 | 10 | 85 | iovss | -3.41 | -33.41 | 33.41 | 88.98 | -1.65 |
| sg13g2_IOPadOut4mA.10c2p | 0.33 | 10 | 85 | pad | 3.373 | 33 | 33.03 | 87.08 | 1.64 |
| sg13g2_IOPadOut4mA.10c2p | 0.33 | 10 | 85 | vdd | 0.361 | 0.04891 | 0.04892 | 0.009403 | -5.52e-12 |
| sg13g2_IOPadOut4mA.10c2p | 0.33 | 10 | 85 | vss | -0.3703 | -0.1815 | 0.2005 | 0.04524 | 1.02e-10 |
| sg13g2_IOPadOut4mA.10c2p | 2.5 | 1 | 85 | c2p | -0.04458 | -0.04852 | 0.04852 | 0.0009557 | -2.8e-19 |
| sg13g2_IOPadOut4mA.10c2p | 2.5 | 1 | 85 | iovdd | 0.9458 | 0.6169 | 0.6176 | 0.2935 | 0.00572 |
| sg13g2_IOPadOut4mA.10c2p | 2.5 | 1 | 85 | iovss | -3.204 | -3.743 | 3.743 | 9.151 | -0.101 |
| sg13g2_IOPadOut4mA.10c2p | 2.5 | 1 | 85 | pad | 2.948 | 3.3 | 3.324 | 7.311 | 0.095 |
| sg13g2_IOPadOut4mA.10c2p | 2.5 | 1 | 85 | vdd | 0.1944 | 0.1317 | 0.1317 | 0.01529 | -3.2e-12 |
| sg13g2_IOPadOut4mA.10c2p | 2.5 | 1 | 85 | vss | -0.3669 | -0.2571 | 0.2717 | 0.05636 | 5.92e-11 |
| sg13g2_IOPadOut4mA.10c2p | 2.5 | 3 | 85 | c2p | -0.04459 | -0.04852 | 0.04852 | 0.0009558 | -4.84e-19 |
| sg13g2_IOPadOut4mA.10c2p | 2.5 | 3 | 85 | iovdd | 0.7427 | 0.5967 | 0.5975 | 0.2064 | 0.00988 |
| sg13g2_IOPadOut4mA.10c2p | 2.5 | 3 | 85 | iovss | -3.347 | -10.32 | 10.32 | 26.85 | -0.502 |
| sg13g2_IOPadOut4mA.10c2p | 2.5 | 3 | 85 | pad | 3.247 | 9.9 | 9.931 | 24.95 | 0.492 |
| sg13g2_IOPadOut4mA.10c2p | 2.5 | 3 | 85 | vdd | 0.1944 | 0.1318 | 0.1318 | 0.0153 | -5.52e-12 |
| sg13g2_IOPadOut4mA.10c2p | 2.5 | 3 | 85 | vss | -0.3665 | -0.2571 | 0.2716 | 0.05632 | 1.02e-10 |
| sg13g2_IOPadOut4mA.10c2p | 2.5 | 10 | 85 | c2p | -0.04459 | -0.04852 | 0.04852 | 0.0009558 | -4.85e-19 |
| sg13g2_IOPadOut4mA.10c2p | 2.5 | 10 | 85 | iovdd | 0.7084 | 0.583 | 0.5838 | 0.1721 | 0.0099 |
| sg13g2_IOPadOut4mA.10c2p | 2.5 | 10 | 85 | iovss | -3.41 | -33.41 | 33.41 | 88.98 | -1.65 |
| sg13g2_IOPadOut4mA.10c2p | 2.5 | 10 | 85 | pad | 3.373 | 33 | 33.03 | 87.07 | 1.64 |
| sg13g2_IOPadOut4mA.10c2p | 2.5 | 10 | 85 | vdd | 0.1944 | 0.1318 | 0.1318 | 0.0153 | -5.53e-12 |
| sg13g2_IOPadOut4mA.10c2p | 2.5 | 10 | 85 | vss | -0.3664 | -0.2571 | 0.2717 | 0.05631 | 1.02e-10 |
| sg13g2_IOPadIn.01pad | 0.12 | 0.024 | 25 | iovdd | -0.7553 | -0.1524 | 0.1524 | 0.06893 | 7.54e-20 |
| sg13g2_IOPadIn.01pad | 0.12 | 0.024 | 25 | iovss | -0.7815 | -0.1684 | 0.1684 | 0.07881 | 3.67e-20 |
| sg13g2_IOPadIn.01pad | 0.12 | 0.024 | 25 | p2c | -0.5005 | -0.02877 | 0.03123 | 0.01135 | -2.2e-09 |
| sg13g2_IOPadIn.01pad | 0.12 | 0.024 | 25 | pad | 1.908 | 0.3686 | 0.3686 | 0.4103 | -2.66e-17 |
| sg13g2_IOPadIn.01pad | 0.12 | 0.024 | 25 | vdd | 0.4555 | 0.0256 | 0.0401 | 0.01252 | 2.76e-09 |
| sg13g2_IOPadIn.01pad | 0.12 | 0.024 | 25 | vss | -0.4701 | -0.04312 | 0.04312 | 0.01247 | -5.61e-10 |
| sg13g2_IOPadIn.01pad | 0.12 | 0.096 | 25 | iovdd | -0.7553 | -0.1525 | 0.1525 | 0.06895 | 8.84e-20 |
| sg13g2_IOPadIn.01pad | 0.12 | 0.096 | 25 | iovss | -0.7815 | -0.1683 | 0.1683 | 0.07879 | 4.3e-20 |
| sg13g2_IOPadIn.01pad | 0.12 | 0.096 | 25 | p2c | -0.7688 | -0.1152 | 0.1205 | 0.0677 | -1.03e-08 |
| sg13g2_IOPadIn.01pad | 0.12 | 0.096 | 25 | pad | 1.909 | 0.3686 | 0.3686 | 0.4105 | -3.12e-17 |
| sg13g2_IOPadIn.01pad | 0.12 | 0.096 | 25 | vdd | 0.7834 | 0.1131 | 0.1273 | 0.06844 | 1.1e-08 |
| sg13g2_IOPadIn.01pad | 0.12 | 0.096 | 25 | vss | -0.4713 | -0.0442 | 0.0442 | 0.01189 | -6.58e-10 |
| sg13g2_IOPadIn.01pad | 0.12 | 0.24 | 25 | iovdd | -0.7553 | -0.1524 | 0.1524 | 0.06888 | 6.64e-16 |
| sg13g2_IOPadIn.01pad | 0.12 | 0.24 | 25 | iovss | -0.7815 | -0.1685 | 0.1685 | 0.07887 | 3.24e-16 |
| sg13g2_IOPadIn.01pad | 0.12 | 0.24 | 25 | p2c | -0.8782 | -0.288 | 0.2947 | 0.1873 | -0.000194 |
| sg13g2_IOPadIn.01pad | 0.12 | 0.24 | 25 | pad | 1.909 | 0.3686 | 0.3686 | 0.4105 | -2.34e-13 |
| sg13g2_IOPadIn.01pad | 0.12 | 0.24 | 25 | vdd | 0.8864 | 0.2863 | 0.3005 | 0.1879 | 0.000199 |
| sg13g2_IOPadIn.01pad | 0.12 | 0.24 | 25 | vss | -0.4777 | -0.04458 | 0.04458 | 0.01189 | -4.95e-06 |
| sg13g2_IOPadIn.01pad | 0.6 | 0.024 | 25 | iovdd | -0.2215 | -0.1524 | 0.1524 | 0.02522 | 4.74e-20 |
| sg13g2_IOPadIn.01pad | 0.6 | 0.024 | 25 | iovss | -0.2404 | -0.168 | 0.168 | 0.0328 | 2.31e-20 |
| sg13g2_IOPadIn.01pad | 0.6 | 0.024 | 25 | p2c | -0.4258 | -0.0288 | 0.02979 | 0.009094 | -1.38e-09 |
| sg13g2_IOPadIn.01pad | 0.6 | 0.024 | 25 | pad | 0.5211 | 0.3682 | 0.3682 | 0.1593 | -1.67e-17 |
| sg13g2_IOPadIn.01pad | 0.6 | 0.024 | 25 | vdd | 0.5257 | 0.02439 | 0.05707 | 0.01591 | 1.74e-09 |
| sg13g2_IOPadIn.01pad | 0.6 | 0.024 | 25 | vss | -0.1939 | -0.04185 | 0.04185 | 0.004058 | -3.53e-10 |
| sg13g2_IOPadIn.01pad | 0.6 | 0.096 | 25 | iovdd | -0.2215 | -0.1525 | 0.1525 | 0.02523 | 4.76e-20 |
| sg13g2_IOPadIn.01pad | 0.6 | 0.096 | 25 | iovss | -0.2403 | -0.168 | 0.168 | 0.03279 | 2.32e-20 |
| sg13g2_IOPadIn.01pad | 0.6 | 0.096 | 25 | p2c | -0.7198 | -0.1152 | 0.1178 | 0.06169 | -5.55e-09 |
| sg13g2_IOPadIn.01pad | 0.6 | 0.096 | 25 | pad | 0.5211 | 0.3682 | 0.3682 | 0.1593 | -1.68e-17 |
| sg13g2_IOPadIn.01pad | 0.6 | 0.096 | 25 | vdd | 0.7471 | 0.1115 | 0.1317 | 0.068 | 5.91e-09 |
| sg13g2_IOPadIn.01pad | 0.6 | 0.096 | 25 | vss | -0.1797 | -0.04258 | 0.04258 | 0.003644 | -3.55e-10 |
| sg13g2_IOPadIn.01pad | 0.6 | 0.24 | 25 | iovdd | -0.2214 | -0.1524 | 0.1524 | 0.02522 | 4.79e-20 |
| sg13g2_IOPadIn.01pad | 0.6 | 0.24 | 25 | iovss | -0.2406 | -0.168 | 0.168 | 0.03281 | 2.33e-20 |
| sg13g2_IOPadIn.01pad | 0.6 | 0.24 | 25 | p2c | -0.8371 | -0.288 | 0.2921 | 0.1783 | -1.4e-08 |
| sg13g2_IOPadIn.01pad | 0.6 | 0.24 | 25 | pad | 0.5212 | 0.3682 | 0.3682 | 0.1593 | -1.69e-17 |
| sg13g2_IOPadIn.01pad | 0.6 | 0.24 | 25 | vdd | 0.8373 | 0.285 | 0.2968 | 0.1762 | 1.43e-08 |
| sg13g2_IOPadIn.01pad | 0.6 | 0.24 | 25 | vss | -0.177 | -0.04321 | 0.04321 | 0.003524 | -3.57e-10 |
| sg13g2_IOPadIn.01pad | 3.5 | 0.024 | 25 | iovdd | -0.04538 | -0.1526 | 0.1526 | 0.00519 | 4.53e-20 |
| sg13g2_IOPadIn.01pad | 3.5 | 0.024 | 25 | iovss | -0.04904 | -0.1644 | 0.1644 | 0.002463 | 2.2e-20 |
| sg13g2_IOPadIn.01pad | 3.5 | 0.024 | 25 | p2c | -0.2395 | -0.0288 | 0.02905 | 0.004971 | -1.32e-09 |
| sg13g2_IOPadIn.01pad | 3.5 | 0.024 | 25 | pad | 0.09387 | 0.3648 | 0.3648 | 0.02811 | -1.6e-17 |
| sg13g2_IOPadIn.01pad | 3.5 | 0.024 | 25 | vdd | 0.3062 | 0.02425 | 0.06449 | 0.009333 | 1.66e-09 |
| sg13g2_IOPadIn.01pad | 3.5 | 0.024 | 25 | vss | -0.07917 | -0.04174 | 0.04174 | 0.001362 | -3.37e-10 |
| sg13g2_IOPadIn.01pad | 3.5 | 0.096 | 25 | iovdd | -0.04538 | -0.1526 | 0.1526 | 0.00519 | 4.53e-20 |
| sg13g2_IOPadIn.01pad | 3.5 | 0.096 | 25 | iovss | -0.04904 | -0.1644 | 0.1644 | 0.002463 | 2.2e-20 |
| sg13g2_IOPadIn.01pad | 3.5 | 0.096 | 25 | p2c | -0.5754 | -0.1152 | 0.1161 | 0.04739 | -5.28e-09 |
| sg13g2_IOPadIn.01pad | 3.5 | 0.096 | 25 | pad | 0.09387 | 0.3648 | 0.3648 | 0.02811 | -1.6e-17 |
| sg13g2_IOPadIn.01pad | 3.5 | 0.096 | 25 | vdd | 0.6163 | 0.1101 | 0.1491 | 0.05634 | 5.61e-09 |
| sg13g2_IOPadIn.01pad | 3.5 | 0.096 | 25 | vss | -0.06367 | -0.04123 | 0.04123 | 0.001092 | -3.37e-10 |
| sg13g2_IOPadIn.01pad | 3.5 | 0.24 | 25 | iovdd | -0.04538 | -0.1526 | 0.1526 | 0.00519 | 4.53e-20 |
| sg13g2_IOPadIn.01pad | 3.5 | 0.24 | 25 | iovss | -0.04905 | -0.1644 | 0.1644 | 0.002463 | 2.2e-20 |
| sg13g2_IOPadIn.01pad | 3.5 | 0.24 | 25 | p2c | -0.7706 | -0.288 | 0.2897 | 0.16 | -1.32e-08 |
| sg13g2_IOPadIn.01pad | 3.5 | 0.24 | 25 | pad | 0.09387 | 0.3648 | 0.3648 | 0.02811 | -1.6e-17 |
| sg13g2_IOPadIn.01pad | 3.5 | 0.24 | 25 | vdd | 0.789 | 0.2831 | 0.3184 | 0.1704 | 1.35e-08 |
| sg13g2_IOPadIn.01pad | 3.5 | 0.24 | 25 | vss | -0.05812 | -0.04141 | 0.04141 | 0.000925 | -3.37e-10 |
| sg13g2_IOPadIn.01pad | 0.12 | 0.024 | 85 | iovdd | -0.7609 | -0.156 | 0.156 | 0.07039 | 6.48e-19 |
| sg13g2_IOPadIn.01pad | 0.12 | 0.024 | 85 | iovss | -0.9131 | -0.1735 | 0.1735 | 0.09759 | 3.81e-19 |
| sg13g2_IOPadIn.01pad | 0.12 | 0.024 | 85 | p2c | -0.4639 | -0.02877 | 0.03097 | 0.01053 | -1.47e-08 |
| sg13g2_IOPadIn.01pad | 0.12 | 0.024 | 85 | pad | 2.049 | 0.3777 | 0.3777 | 0.4691 | -2.94e-16 |
| sg13g2_IOPadIn.01pad | 0.12 | 0.024 | 85 | vdd | 0.483 | 0.02536 | 0.04122 | 0.0125 | 1.84e-08 |
| sg13g2_IOPadIn.01pad | 0.12 | 0.024 | 85 | vss | -0.4354 | -0.0433 | 0.0433 | 0.01184 | -3.73e-09 |
| sg13g2_IOPadIn.01pad | 0.12 | 0.096 | 85 | iovdd | -0.7609 | -0.156 | 0.156 | 0.07036 | 6.48e-19 |
| sg13g2_IOPadIn.01pad | 0.12 | 0.096 | 85 | iovss | -0.9135 | -0.1745 | 0.1745 | 0.09794 | 3.81e-19 |
| sg13g2_IOPadIn.01pad | 0.12 | 0.096 | 85 | p2c | -0.7464 | -0.1152 | 0.1203 | 0.06455 | -5.86e-08 |
| sg13g2_IOPadIn.01pad | 0.12 | 0.096 | 85 | pad | 2.052 | 0.3786 | 0.3786 | 0.4697 | -2.94e-16 |
| sg13g2_IOPadIn.01pad | 0.12 | 0.096 | 85 | vdd | 0.771 | 0.1128 | 0.1285 | 0.06716 | 6.23e-08 |
| sg13g2_IOPadIn.01pad | 0.12 | 0.096 | 85 | vss | -0.4363 | -0.04437 | 0.04437 | 0.0114 | -3.73e-09 |
| sg13g2_IOPadIn.01pad | 0.12 | 0.24 | 85 | iovdd | -0.7609 | -0.1559 | 0.1559 | 0.07032 | 6.49e-19 |
| sg13g2_IOPadIn.01pad | 0.12 | 0.24 | 85 | iovss | -0.9137 | -0.1744 | 0.1744 | 0.09804 | 3.82e-19 |
| sg13g2_IOPadIn.01pad | 0.12 | 0.24 | 85 | p2c | -0.8508 | -0.288 | 0.2945 | 0.1798 | -1.47e-07 |
| sg13g2_IOPadIn.01pad | 0.12 | 0.24 | 85 | pad | 2.053 | 0.3785 | 0.3785 | 0.4699 | -2.94e-16 |
| sg13g2_IOPadIn.01pad | 0.12 | 0.24 | 85 | vdd | 0.8628 | 0.286 | 0.3015 | 0.1825 | 1.5e-07 |
| sg13g2_IOPadIn.01pad | 0.12 | 0.24 | 85 | vss | -0.4422 | -0.04473 | 0.04473 | 0.01144 | -3.73e-09 |
| sg13g2_IOPadIn.01pad | 0.6 | 0.024 | 85 | iovdd | -0.2265 | -0.156 | 0.156 | 0.02608 | 6.45e-19 |
| sg13g2_IOPadIn.01pad | 0.6 | 0.024 | 85 | iovss | -0.2908 | -0.1721 | 0.1721 | 0.0341 | 3.8e-19 |
| sg13g2_IOPadIn.01pad | 0.6 | 0.024 | 85 | p2c | -0.391 | -0.0288 | 0.02964 | 0.008286 | -1.46e-08 |
| sg13g2_IOPadIn.01pad | 0.6 | 0.024 | 85 | pad | 0.5929 | 0.3762 | 0.3762 | 0.1839 | -2.93e-16 |
| sg13g2_IOPadIn.01pad | 0.6 | 0.024 | 85 | vdd | 0.4818 | 0.02428 | 0.05657 | 0.01455 | 1.83e-08 |
| sg13g2_IOPadIn.01pad | 0.6 | 0.024 | 85 | vss | -0.1805 | -0.04217 | 0.04217 | 0.003943 | -3.71e-09 |
| sg13g2_IOPadIn.01pad | 0.6 | 0.096 | 85 | iovdd | -0.2266 | -0.156 | 0.156 | 0.02609 | 6.45e-19 |
| sg13g2_IOPadIn.01pad | 0.6 | 0.096 | 85 | iovss | -0.2909 | -0.1724 | 0.1724 | 0.0342 | 3.8e-19 |
| sg13g2_IOPadIn.01pad | 0.6 | 0.096 | 85 | p2c | -0.6782 | -0.1152 | 0.1175 | 0.05781 | -5.83e-08 |
| sg13g2_IOPadIn.01pad | 0.6 | 0.096 | 85 | pad | 0.5932 | 0.3766 | 0.3766 | 0.184 | -2.93e-16 |
| sg13g2_IOPadIn.01pad | 0.6 | 0.096 | 85 | vdd | 0.7031 | 0.1112 | 0.13 | 0.06335 | 6.2e-08 |
| sg13g2_IOPadIn.01pad | 0.6 | 0.096 | 85 | vss | -0.1658 | -0.04274 | 0.04274 | 0.003517 | -3.71e-09 |
| sg13g2_IOPadIn.01pad | 0.6 | 0.24 | 85 | iovdd | -0.2265 | -0.156 | 0.156 | 0.02607 | 6.45e-19 |
| sg13g2_IOPadIn.01pad | 0.6 | 0.24 | 85 | iovss | -0.291 | -0.1725 | 0.1725 | 0.03423 | 3.8e-19 |
| sg13g2_IOPadIn.01pad | 0.6 | 0.24 | 85 | p2c | -0.7989 | -0.288 | 0.2917 | 0.1695 | -1.46e-07 |
| sg13g2_IOPadIn.01pad | 0.6 | 0.24 | 85 | pad | 0.5933 | 0.3766 | 0.3766 | 0.184 | -2.93e-16 |
| sg13g2_IOPadIn.01pad | 0.6 | 0.24 | 85 | vdd | 0.797 | 0.2847 | 0.2972 | 0.167 | 1.5e-07 |
| sg13g2_IOPadIn.01pad | 0.6 | 0.24 | 85 | vss | -0.1621 | -0.04332 | 0.04332 | 0.003372 | -3.71e-09 |
| sg13g2_IOPadIn.10pad | 0.12 | 0.24 | 25 | iovdd | 0.8469 | 0.1527 | 0.1527 | 0.08388 | -1.75e-13 |
| sg13g2_IOPadIn.10pad | 0.12 | 0.24 | 25 | iovss | 0.7038 | 0.1668 | 0.1668 | 0.06596 | -1.95e-13 |
| sg13g2_IOPadIn.10pad | 0.12 | 0.24 | 25 | p2c | 0.8515 | 0.288 | 0.2932 | 0.1886 | 0.0111 |
| sg13g2_IOPadIn.10pad | 0.12 | 0.24 | 25 | pad | -1.798 | -0.3671 | 0.3671 | 0.3965 | 2.53e-10 |
| sg13g2_IOPadIn.10pad | 0.12 | 0.24 | 25 | vdd | 0.1885 | 0.0431 | 0.0431 | 0.003868 | 0.00027 |
| sg13g2_IOPadIn.10pad | 0.12 | 0.24 | 25 | vss | -0.8741 | -0.285 | 0.3237 | 0.2043 | -0.0114 |
| sg13g2_IOPadIn.10pad | 3.5 | 0.24 | 25 | iovdd | 0.04426 | 0.1527 | 0.1527 | 0.005352 | -1.68e-13 |
| sg13g2_IOPadIn.10pad | 3.5 | 0.24 | 25 | iovss | 0.04775 | 0.168 | 0.168 | 0.005928 | -1.86e-13 |
| sg13g2_IOPadIn.10pad | 3.5 | 0.24 | 25 | p2c | 0.8486 | 0.288 | 0.2901 | 0.186 | 0.0107 |
| sg13g2_IOPadIn.10pad | 3.5 | 0.24 | 25 | pad | -0.09267 | -0.3684 | 0.3684 | 0.0296 | 2.42e-10 |
| sg13g2_IOPadIn.10pad | 3.5 | 0.24 | 25 | vdd | 0.04533 | 0.04049 | 0.04049 | 0.0007078 | 0.000258 |
| sg13g2_IOPadIn.10pad | 3.5 | 0.24 | 25 | vss | -0.8711 | -0.2824 | 0.3226 | 0.199 | -0.0109 |
| sg13g2_IOPadOut30mA.01c2p | 0.02 | 2 | 25 | c2p | 2.051 | 0.04791 | 0.0483 | 0.05957 | 2.68e-21 |
| sg13g2_IOPadOut30mA.01c2p | 0.02 | 2 | 25 | iovdd | 12.2 | 9.043 | 9.045 | 69.94 | 0.000185 |
| sg13g2_IOPadOut30mA.01c2p | 0.02 | 2 | 25 | iovss | 0.8436 | 0.1678 | 0.562 | 0.2601 | -4.41e-06 |
| sg13g2_IOPadOut30mA.01c2p | 0.02 | 2 | 25 | pad | -10.93 | -6.6 | 6.666 | 50.96 | -0.000157 |
| sg13g2_IOPadOut30mA.01c2p | 0.02 | 2 | 25 | vdd | -0.7061 | -0.008793 | 0.0139 | 0.007191 | 7.41e-22 |
| sg13g2_IOPadOut30mA.01c2p | 0.02 | 2 | 25 | vss | -2.32 | -2.65 | 2.65 | 2.995 | -2.39e-05 |
| sg13g2_IOPadOut30mA.01c2p | 0.02 | 14 | 25 | c2p | 2.051 | 0.04791 | 0.0483 | 0.05957 | 5.55e-18 |
| sg13g2_IOPadOut30mA.01c2p | 0.02 | 14 | 25 | iovdd | 24.25 | 48.58 | 48.58 | 842 | 2.34 |
| sg13g2_IOPadOut30mA.01c2p | 0.02 | 14 | 25 | iovss | 0.6203 | 0.1727 | 0.5874 | 0.1829 | -0.00912 |
| sg13g2_IOPadOut30mA.01c2p | 0.02 | 14 | 25 | pad | -23.81 | -46.2 | 46.42 | 795.6 | -2.28 |
| sg13g2_IOPadOut30mA.01c2p | 0.02 | 14 | 25 | vdd | -0.7061 | -0.008793 | 0.0139 | 0.007191 | 1.53e-18 |
| sg13g2_IOPadOut30mA.01c2p | 0.02 | 14 | 25 | vss | -2.32 | -2.587 | 2.587 | 2.726 | -0.0494 |
| sg13g2_IOPadOut30mA.01c2p | 0.02 | 30 | 25 | c2p | 2.051 | 0.04791 | 0.0483 | 0.05957 | 5.56e-18 |
| sg13g2_IOPadOut30mA.01c2p | 0.02 | 30 | 25 | iovdd | 27.2 | 101.4 | 101.4 | 2018 | 4.95 |
| sg13g2_IOPadOut30mA.01c2p | 0.02 | 30 | 25 | iovss | 0.5393 | 0.1544 | 0.5692 | 0.152 | -0.00914 |
| sg13g2_IOPadOut30mA.01c2p | 0.02 | 30 | 25 | pad | -27 | -99 | 99.27 | 1966 | -4.89 |
| sg13g2_IOPadOut30mA.01c2p | 0.02 | 30 | 25 | vdd | -0.7061 | -0.008792 | 0.0139 | 0.007191 | 1.54e-18 |
| sg13g2_IOPadOut30mA.01c2p | 0.02 | 30 | 25 | vss | -2.32 | -2.636 | 2.636 | 2.64 | -0.0495 |
| sg13g2_IOPadOut30mA.01c2p | 0.33 | 2 | 25 | c2p | 0.2786 | 0.04843 | 0.04843 | 0.006006 | 1.99e-21 |
| sg13g2_IOPadOut30mA.01c2p | 0.33 | 2 | 25 | iovdd | 12.2 | 9.048 | 9.049 | 69.94 | 0.000138 |
| sg13g2_IOPadOut30mA.01c2p | 0.33 | 2 | 25 | iovss | 0.8436 | 0.1679 | 0.5619 | 0.2601 | -3.27e-06 |
| sg13g2_IOPadOut30mA.01c2p | 0.33 | 2 | 25 | pad | -10.93 | -6.6 | 6.666 | 50.96 | -0.000117 |
| sg13g2_IOPadOut30mA.01c2p | 0.33 | 2 | 25 | vdd | 0.05947 | -0.006079 | 0.01462 | 0.0006441 | 5.5e-22 |
| sg13g2_IOPadOut30mA.01c2p | 0.33 | 2 | 25 | vss | -1.799 | -2.658 | 2.658 | 2.953 | -1.77e-05 |
| sg13g2_IOPadOut30mA.01c2p | 0.33 | 14 | 25 | c2p | 0.2786 | 0.04843 | 0.04843 | 0.006006 | 5.61e-18 |
| sg13g2_IOPadOut30mA.01c2p | 0.33 | 14 | 25 | iovdd | 24.25 | 48.58 | 48.58 | 842 | 2.36 |
| sg13g2_IOPadOut30mA.01c2p | 0.33 | 14 | 25 | iovss | 0.6203 | 0.1728 | 0.5871 | 0.1829 | -0.00922 |
| sg13g2_IOPadOut30mA.01c2p | 0.33 | 14 | 25 | pad | -23.81 | -46.2 | 46.42 | 795.6 | -2.3 |
| sg13g2_IOPadOut30mA.01c2p | 0.33 | 14 | 25 | vdd | 0.05947 | -0.006079 | 0.01462 | 0.0006441 | 1.55e-18 |
| sg13g2_IOPadOut30mA.01c2p | 0.33 | 14 | 25 | vss | -1.798 | -2.595 | 2.595 | 2.683 | -0.0499 |
| sg13g2_IOPadOut30mA.01c2p | 0.33 | 30 | 25 | c2p | 0.2786 | 0.04843 | 0.04843 | 0.006006 | 5.6e-18 |
| sg13g2_IOPadOut30mA.01c2p | 0.33 | 30 | 25 | iovdd | 27.2 | 101.4 | 101.4 | 2018 | 4.99 |
| sg13g2_IOPadOut30mA.01c2p | 0.33 | 30 | 25 | iovss | 0.5393 | 0.1545 | 0.5689 | 0.152 | -0.00921 |
| sg13g2_IOPadOut30mA.01c2p | 0.33 | 30 | 25 | pad | -27 | -99 | 99.27 | 1966 | -4.93 |
| sg13g2_IOPadOut30mA.01c2p | 0.33 | 30 | 25 | vdd | 0.05947 | -0.006078 | 0.01462 | 0.000644 | 1.55e-18 |
| sg13g2_IOPadOut30mA.01c2p | 0.33 | 30 | 25 | vss | -1.798 | -2.643 | 2.643 | 2.597 | -0.0499 |
| sg13g2_IOPadOut30mA.01c2p | 2.5 | 2 | 25 | c2p | 0.05617 | 0.04844 | 0.04844 | 0.0009953 | 1.99e-21 |
| sg13g2_IOPadOut30mA.01c2p | 2.5 | 2 | 25 | iovdd | 12.2 | 9.106 | 9.107 | 69.95 | 0.000138 |
| sg13g2_IOPadOut30mA.01c2p | 2.5 | 2 | 25 | iovss | 0.8436 | 0.168 | 0.5613 | 0.26 | -3.27e-06 |
| sg13g2_IOPadOut30mA.01c2p | 2.5 | 2 | 25 | pad | -10.93 | -6.6 | 6.665 | 50.96 | -0.000117 |
| sg13g2_IOPadOut30mA.01c2p | 2.5 | 2 | 25 | vdd | 0.0972 | 0.04679 | 0.06318 | 0.003975 | 5.5e-22 |
| sg13g2_IOPadOut30mA.01c2p | 2.5 | 2 | 25 | vss | -1.799 | -2.769 | 2.769 | 2.958 | -1.77e-05 |
| sg13g2_IOPadOut30mA.01c2p | 2.5 | 14 | 25 | c2p | 0.05617 | 0.04844 | 0.04844 | 0.0009953 | 5.61e-18 |
| sg13g2_IOPadOut30mA.01c2p | 2.5 | 14 | 25 | iovdd | 24.25 | 48.64 | 48.64 | 842 | 2.36 |
| sg13g2_IOPadOut30mA.01c2p | 2.5 | 14 | 25 | iovss | 0.6203 | 0.1728 | 0.5869 | 0.1829 | -0.00922 |
| sg13g2_IOPadOut30mA.01c2p | 2.5 | 14 | 25 | pad | -23.81 | -46.2 | 46.42 | 795.6 | -2.3 |
| sg13g2_IOPadOut30mA.01c2p | 2.5 | 14 | 25 | vdd | 0.0972 | 0.04679 | 0.06318 | 0.003975 | 1.55e-18 |
| sg13g2_IOPadOut30mA.01c2p | 2.5 | 14 | 25 | vss | -1.798 | -2.706 | 2.706 | 2.689 | -0.0499 |
| sg13g2_IOPadOut30mA.01c2p | 2.5 | 30 | 25 | c2p | 0.05617 | 0.04844 | 0.04844 | 0.0009953 | 5.61e-18 |
| sg13g2_IOPadOut30mA.01c2p | 2.5 | 30 | 25 | iovdd | 27.2 | 101.5 | 101.5 | 2018 | 4.99 |
| sg13g2_IOPadOut30mA.01c2p | 2.5 | 30 | 25 | iovss | 0.5393 | 0.1545 | 0.5686 | 0.152 | -0.00922 |
| sg13g2_IOPadOut30mA.01c2p | 2.5 | 30 | 25 | pad | -27 | -99 | 99.27 | 1966 | -4.93 |
| sg13g2_IOPadOut30mA.01c2p | 2.5 | 30 | 25 | vdd | 0.0972 | 0.04679 | 0.06318 | 0.003975 | 1.55e-18 |
| sg13g2_IOPadOut30mA.01c2p | 2.5 | 30 | 25 | vss | -1.798 | -2.754 | 2.754 | 2.603 | -0.0499 |
| sg13g2_IOPadOut30mA.01c2p | 0.02 | 2 | 85 | c2p | 1.974 | 0.0481 | 0.04831 | 0.05867 | -5.56e-23 |
| sg13g2_IOPadOut30mA.01c2p | 0.02 | 2 | 85 | iovdd | 10.74 | 9.089 | 9.09 | 62.14 | 6.94e-07 |
| sg13g2_IOPadOut30mA.01c2p | 0.02 | 2 | 85 | iovss | 0.7122 | 0.1438 | 0.546 | 0.2119 | -1.69e-08 |
| sg13g2_IOPadOut30mA.01c2p | 0.02 | 2 | 85 | pad | -9.572 | -6.6 | 6.667 | 44.65 | -5.88e-07 |
| sg13g2_IOPadOut30mA.01c2p | 0.02 | 2 | 85 | vdd | -0.6974 | -0.00862 | 0.01388 | 0.007037 | 4.78e-23 |
| sg13g2_IOPadOut30mA.01c2p | 0.02 | 2 | 85 | vss | -2.21 | -2.672 | 2.672 | 2.685 | -8.89e-08 |
| sg13g2_IOPadOut30mA.01c2p | 0.33 | 2 | 85 | c2p | 0.2709 | 0.04851 | 0.04851 | 0.005905 | -5.81e-23 |
| sg13g2_IOPadOut30mA.01c2p | 0.33 | 2 | 85 | iovdd | 10.74 | 9.095 | 9.096 | 62.08 | 7.25e-07 |
| sg13g2_IOPadOut30mA.01c2p | 0.33 | 2 | 85 | iovss | 0.7122 | 0.141 | 0.5427 | 0.2123 | -1.76e-08 |
| sg13g2_IOPadOut30mA.01c2p | 0.33 | 2 | 85 | pad | -9.578 | -6.6 | 6.666 | 44.67 | -6.14e-07 |
| sg13g2_IOPadOut30mA.01c2p | 0.33 | 2 | 85 | vdd | 0.08016 | -0.002419 | 0.01621 | 0.0008542 | 4.99e-23 |
| sg13g2_IOPadOut30mA.01c2p | 0.33 | 2 | 85 | vss | -1.607 | -2.682 | 2.682 | 2.645 | -9.29e-08 |
| sg13g2_IOPadOut30mA.01c2p | 2.5 | 2 | 85 | c2p | 0.05383 | 0.04852 | 0.04852 | 0.0009649 | -5.03e-23 |
| sg13g2_IOPadOut30mA.01c2p | 2.5 | 2 | 85 | iovdd | 10.75 | 9.142 | 9.142 | 62.24 | 6.27e-07 |
| sg13g2_IOPadOut30mA.01c2p | 2.5 | 2 | 85 | iovss | 0.7123 | 0.1483 | 0.5499 | 0.2111 | -1.52e-08 |
| sg13g2_IOPadOut30mA.01c2p | 2.5 | 2 | 85 | pad | -9.564 | -6.6 | 6.666 | 44.6 | -5.31e-07 |
| sg13g2_IOPadOut30mA.01c2p | 2.5 | 2 | 85 | vdd | 0.1338 | 0.07953 | 0.09298 | 0.008241 | 4.32e-23 |
| sg13g2_IOPadOut30mA.01c2p | 2.5 | 2 | 85 | vss | -1.607 | -2.818 | 2.818 | 2.656 | -8.04e-08 |
| sg13g2_IOPadOut30mA.10c2p | 0.02 | 2 | 25 | c2p | -1.894 | -0.04796 | 0.0483 | 0.0551 | -4.83e-21 |
| sg13g2_IOPadOut30mA.10c2p | 0.02 | 2 | 25 | iovdd | 16.58 | 16.73 | 16.73 | 195.6 | 4.74e-05 |
| sg13g2_IOPadOut30mA.10c2p | 0.02 | 2 | 25 | iovss | -23.12 | -23.17 | 23.17 | 387.2 | -0.000486 |
| sg13g2_IOPadOut30mA.10c2p | 0.02 | 2 | 25 | pad | 7.81 | 6.6 | 6.643 | 33.75 | 0.000438 |
| sg13g2_IOPadOut30mA.10c2p | 0.02 | 2 | 25 | vdd | 1.964 | 0.04003 | 0.04008 | 0.0393 | -3.98e-14 |
| sg13g2_IOPadOut30mA.10c2p | 0.02 | 2 | 25 | vss | 0.9574 | -0.1508 | 0.1801 | 0.04648 | 2.8e-12 |
| sg13g2_IOPadOut30mA.10c2p | 0.02 | 14 | 25 | c2p | -1.894 | -0.04796 | 0.0483 | 0.05511 | -3.59e-18 |
| sg13g2_IOPadOut30mA.10c2p | 0.02 | 14 | 25 | iovdd | 9.824 | 10.65 | 10.65 | 71.39 | 0.0353 |
| sg13g2_IOPadOut30mA.10c2p | 0.02 | 14 | 25 | iovss | -27.37 | -56.69 | 56.69 | 1217 | -2.32 |
| sg13g2_IOPadOut30mA.10c2p | 0.02 | 14 | 25 | pad | 23.46 | 46.2 | 46.31 | 796.9 | 2.28 |
| sg13g2_IOPadOut30mA.10c2p | 0.02 | 14 | 25 | vdd | 1.964 | 0.04003 | 0.04006 | 0.03929 | -2.96e-11 |
| sg13g2_IOPadOut30mA.10c2p | 0.02 | 14 | 25 | vss | 0.9573 | -0.1498 | 0.1792 | 0.04641 | 2.08e-09 |
| sg13g2_IOPadOut30mA.10c2p | 0.02 | 30 | 25 | c2p | -1.894 | -0.04796 | 0.0483 | 0.05511 | -3.61e-18 |
| sg13g2_IOPadOut30mA.10c2p | 0.02 | 30 | 25 | iovdd | 6.711 | 7.952 | 7.953 | 35.49 | 0.0354 |
| sg13g2_IOPadOut30mA.10c2p | 0.02 | 30 | 25 | iovss | -28.51 | -106.8 | 106.8 | 2390 | -4.95 |
| sg13g2_IOPadOut30mA.10c2p | 0.02 | 30 | 25 | pad | 27.45 | 99 | 99.12 | 2048 | 4.91 |
| sg13g2_IOPadOut30mA.10c2p | 0.02 | 30 | 25 | vdd | 1.964 | 0.04004 | 0.04007 | 0.03929 | -2.98e-11 |
| sg13g2_IOPadOut30mA.10c2p | 0.02 | 30 | 25 | vss | 0.9573 | -0.1507 | 0.1801 | 0.0464 | 2.09e-09 |
| sg13g2_IOPadOut30mA.10c2p | 0.33 | 2 | 25 | c2p | -0.2113 | -0.04845 | 0.04845 | 0.005341 | -3.84e-22 |
| sg13g2_IOPadOut30mA.10c2p | 0.33 | 2 | 25 | iovdd | 16.58 | 16.75 | 16.75 | 195.8 | 3.77e-06 |
| sg13g2_IOPadOut30mA.10c2p | 0.33 | 2 | 25 | iovss | -23.11 | -23.19 | 23.19 | 387.3 | -3.86e-05 |
| sg13g2_IOPadOut30mA.10c2p | 0.33 | 2 | 25 | pad | 7.797 | 6.6 | 6.643 | 33.7 | 3.49e-05 |
| sg13g2_IOPadOut30mA.10c2p | 0.33 | 2 | 25 | vdd | 0.3448 | 0.04521 | 0.04524 | 0.008143 | -3.17e-15 |
| sg13g2_IOPadOut30mA.10c2p | 0.33 | 2 | 25 | vss | -0.2968 | -0.1507 | 0.1718 | 0.03146 | 2.23e-13 |
| sg13g2_IOPadOut30mA.10c2p | 0.33 | 14 | 25 | c2p | -0.2113 | -0.04844 | 0.04845 | 0.005341 | -3.55e-18 |
| sg13g2_IOPadOut30mA.10c2p | 0.33 | 14 | 25 | iovdd | 9.833 | 10.66 | 10.66 | 71.55 | 0.0349 |
| sg13g2_IOPadOut30mA.10c2p | 0.33 | 14 | 25 | iovss | -27.37 | -56.7 | 56.71 | 1217 | -2.29 |
| sg13g2_IOPadOut30mA.10c2p | 0.33 | 14 | 25 | pad | 23.46 | 46.2 | 46.31 | 796.7 | 2.26 |
| sg13g2_IOPadOut30mA.10c2p | 0.33 | 14 | 25 | vdd | 0.3448 | 0.0452 | 0.04521 | 0.008143 | -2.93e-11 |
| sg13g2_IOPadOut30mA.10c2p | 0.33 | 14 | 25 | vss | -0.2963 | -0.1495 | 0.1706 | 0.0314 | 2.06e-09 |
| sg13g2_IOPadOut30mA.10c2p | 0.33 | 30 | 25 | c2p | -0.2113 | -0.04845 | 0.04845 | 0.005341 | -3.62e-18 |
| sg13g2_IOPadOut30mA.10c2p | 0.33 | 30 | 25 | iovdd | 6.717 | 7.956 | 7.957 | 35.57 | 0.0355 |
| sg13g2_IOPadOut30mA.10c2p | 0.33 | 30 | 25 | iovss | -28.51 | -106.8 | 106.8 | 2391 | -4.96 |
| sg13g2_IOPadOut30mA.10c2p | 0.33 | 30 | 25 | pad | 27.45 | 99 | 99.12 | 2048 | 4.93 |
| sg13g2_IOPadOut30mA.10c2p | 0.33 | 30 | 25 | vdd | 0.3448 | 0.04521 | 0.04523 | 0.008143 | -2.99e-11 |
| sg13g2_IOPadOut30mA.10c2p | 0.33 | 30 | 25 | vss | -0.2961 | -0.1504 | 0.1715 | 0.03139 | 2.1e-09 |
| sg13g2_IOPadOut30mA.10c2p | 2.5 | 2 | 25 | c2p | -0.04494 | -0.04844 | 0.04844 | 0.0009768 | -1.43e-21 |
| sg13g2_IOPadOut30mA.10c2p | 2.5 | 2 | 25 | iovdd | 16.61 | 16.77 | 16.77 | 196.6 | 1.4e-05 |
| sg13g2_IOPadOut30mA.10c2p | 2.5 | 2 | 25 | iovss | -23.14 | -23.22 | 23.22 | 388.3 | -0.000144 |
| sg13g2_IOPadOut30mA.10c2p | 2.5 | 2 | 25 | pad | 7.796 | 6.6 | 6.643 | 33.69 | 0.00013 |
| sg13g2_IOPadOut30mA.10c2p | 2.5 | 2 | 25 | vdd | 0.1603 | 0.09937 | 0.0994 | 0.009404 | -1.18e-14 |
| sg13g2_IOPadOut30mA.10c2p | 2.5 | 2 | 25 | vss | -0.2889 | -0.1981 | 0.2148 | 0.03665 | 8.28e-13 |
| sg13g2_IOPadOut30mA.10c2p | 2.5 | 14 | 25 | c2p | -0.04494 | -0.04844 | 0.04844 | 0.0009768 | -3.59e-18 |
| sg13g2_IOPadOut30mA.10c2p | 2.5 | 14 | 25 | iovdd | 9.85 | 10.67 | 10.68 | 71.86 | 0.0353 |
| sg13g2_IOPadOut30mA.10c2p | 2.5 | 14 | 25 | iovss | -27.37 | -56.73 | 56.73 | 1218 | -2.32 |
| sg13g2_IOPadOut30mA.10c2p | 2.5 | 14 | 25 | pad | 23.45 | 46.2 | 46.31 | 796.4 | 2.28 |
| sg13g2_IOPadOut30mA.10c2p | 2.5 | 14 | 25 | vdd | 0.1603 | 0.09936 | 0.09937 | 0.009404 | -2.96e-11 |
| sg13g2_IOPadOut30mA.10c2p | 2.5 | 14 | 25 | vss | -0.2883 | -0.1969 | 0.2136 | 0.03659 | 2.08e-09 |
| sg13g2_IOPadOut30mA.10c2p | 2.5 | 30 | 25 | c2p | -0.04494 | -0.04844 | 0.04844 | 0.0009768 | -3.57e-18 |
| sg13g2_IOPadOut30mA.10c2p | 2.5 | 30 | 25 | iovdd | 6.727 | 7.965 | 7.966 | 35.7 | 0.0351 |
| sg13g2_IOPadOut30mA.10c2p | 2.5 | 30 | 25 | iovss | -28.52 | -106.8 | 106.8 | 2391 | -4.9 |
| sg13g2_IOPadOut30mA.10c2p | 2.5 | 30 | 25 | pad | 27.45 | 99 | 99.12 | 2048 | 4.86 |
| sg13g2_IOPadOut30mA.10c2p | 2.5 | 30 | 25 | vdd | 0.1603 | 0.09937 | 0.09938 | 0.009404 | -2.95e-11 |
| sg13g2_IOPadOut30mA.10c2p | 2.5 | 30 | 25 | vss | -0.2882 | -0.1979 | 0.2145 | 0.03658 | 2.07e-09 |
| sg13g2_IOPadOut30mA.10c2p | 0.02 | 14 | 85 | c2p | -1.863 | -0.04812 | 0.04831 | 0.05504 | -5.48e-18 |
| sg13g2_IOPadOut30mA.10c2p | 0.02 | 14 | 85 | iovdd | 8.471 | 10.52 | 10.52 | 60.62 | 0.0352 |
| sg13g2_IOPadOut30mA.10c2p | 0.02 | 14 | 85 | iovss | -23.51 | -56.56 | 56.56 | 1033 | -2.31 |
| sg13g2_IOPadOut30mA.10c2p | 0.02 | 14 | 85 | pad | 19.95 | 46.2 | 46.3 | 676.3 | 2.27 |
| sg13g2_IOPadOut30mA.10c2p | 0.02 | 14 | 85 | vdd | 1.911 | 0.04036 | 0.04037 | 0.03857 | -4.1e-11 |
| sg13g2_IOPadOut30mA.10c2p | 0.02 | 14 | 85 | vss | 0.9446 | -0.1494 | 0.1785 | 0.04142 | 2.75e-09 |
| sg13g2_IOPadOut30mA.10c2p | 0.02 | 30 | 85 | c2p | -1.863 | -0.04812 | 0.04831 | 0.05504 | -5.5e-18 |
| sg13g2_IOPadOut30mA.10c2p | 0.02 | 30 | 85 | iovdd | 5.764 | 7.882 | 7.883 | 30.09 | 0.0353 |
| sg13g2_IOPadOut30mA.10c2p | 0.02 | 30 | 85 | iovss | -24.5 | -106.7 | 106.7 | 2027 | -4.92 |
| sg13g2_IOPadOut30mA.10c2p | 0.02 | 30 | 85 | pad | 23.44 | 99 | 99.12 | 1735 | 4.89 |
| sg13g2_IOPadOut30mA.10c2p | 0.02 | 30 | 85 | vdd | 1.911 | 0.04037 | 0.04038 | 0.03857 | -4.12e-11 |
| sg13g2_IOPadOut30mA.10c2p | 0.02 | 30 | 85 | vss | 0.9446 | -0.1501 | 0.1792 | 0.04141 | 2.76e-09 |
| sg13g2_IOPadOut30mA.10c2p | 0.33 | 14 | 85 | c2p | -0.2131 | -0.04852 | 0.04852 | 0.005355 | -5.64e-18 |
| sg13g2_IOPadOut30mA.10c2p | 0.33 | 14 | 85 | iovdd | 8.474 | 10.53 | 10.53 | 60.71 | 0.0362 |
| sg13g2_IOPadOut30mA.10c2p | 0.33 | 14 | 85 | iovss | -23.49 | -56.57 | 56.58 | 1032 | -2.38 |
| sg13g2_IOPadOut30mA.10c2p | 0.33 | 14 | 85 | pad | 19.93 | 46.2 | 46.3 | 675.8 | 2.34 |
| sg13g2_IOPadOut30mA.10c2p | 0.33 | 14 | 85 | vdd | 0.361 | 0.04887 | 0.04888 | 0.009408 | -4.23e-11 |
| sg13g2_IOPadOut30mA.10c2p | 0.33 | 14 | 85 | vss | -0.2556 | -0.1532 | 0.1722 | 0.02772 | 2.83e-09 |
| sg13g2_IOPadOut30mA.10c2p | 0.33 | 30 | 85 | c2p | -0.2131 | -0.04852 | 0.04853 | 0.005355 | -5.49e-18 |
| sg13g2_IOPadOut30mA.10c2p | 0.33 | 30 | 85 | iovdd | 5.769 | 7.885 | 7.886 | 30.15 | 0.0353 |
| sg13g2_IOPadOut30mA.10c2p | 0.33 | 30 | 85 | iovss | -24.5 | -106.7 | 106.7 | 2027 | -4.92 |
| sg13g2_IOPadOut30mA.10c2p | 0.33 | 30 | 85 | pad | 23.44 | 99 | 99.12 | 1735 | 4.89 |
| sg13g2_IOPadOut30mA.10c2p | 0.33 | 30 | 85 | vdd | 0.361 | 0.04889 | 0.04889 | 0.009408 | -4.11e-11 |
| sg13g2_IOPadOut30mA.10c2p | 0.33 | 30 | 85 | vss | -0.2555 | -0.154 | 0.173 | 0.02771 | 2.76e-09 |
| sg13g2_IOPadOut30mA.10c2p | 2.5 | 14 | 85 | c2p | -0.0446 | -0.04852 | 0.04852 | 0.0009568 | -5.43e-18 |
| sg13g2_IOPadOut30mA.10c2p | 2.5 | 14 | 85 | iovdd | 8.486 | 10.54 | 10.54 | 60.91 | 0.0349 |
| sg13g2_IOPadOut30mA.10c2p | 2.5 | 14 | 85 | iovss | -23.51 | -56.59 | 56.59 | 1033 | -2.29 |
| sg13g2_IOPadOut30mA.10c2p | 2.5 | 14 | 85 | pad | 19.94 | 46.2 | 46.3 | 675.9 | 2.25 |
| sg13g2_IOPadOut30mA.10c2p | 2.5 | 14 | 85 | vdd | 0.1944 | 0.1317 | 0.1318 | 0.0153 | -4.07e-11 |
| sg13g2_IOPadOut30mA.10c2p | 2.5 | 14 | 85 | vss | -0.2527 | -0.2305 | 0.2443 | 0.03997 | 2.72e-09 |
| sg13g2_IOPadOut30mA.10c2p | 2.5 | 30 | 85 | c2p | -0.0446 | -0.04852 | 0.04852 | 0.0009568 | -5.59e-18 |
| sg13g2_IOPadOut30mA.10c2p | 2.5 | 30 | 85 | iovdd | 5.777 | 7.886 | 7.886 | 30.24 | 0.0359 |
| sg13g2_IOPadOut30mA.10c2p | 2.5 | 30 | 85 | iovss | -24.51 | -106.7 | 106.7 | 2028 | -5 |
| sg13g2_IOPadOut30mA.10c2p | 2.5 | 30 | 85 | pad | 23.46 | 99 | 99.12 | 1736 | 4.97 |
| sg13g2_IOPadOut30mA.10c2p | 2.5 | 30 | 85 | vdd | 0.1944 | 0.1318 | 0.1318 | 0.0153 | -4.18e-11 |
| sg13g2_IOPadOut30mA.10c2p | 2.5 | 30 | 85 | vss | -0.2526 | -0.2312 | 0.245 | 0.03996 | 2.8e-09 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02 | 1 | 25 | c2p | 1.591 | 0.03963 | 0.03963 | 0.04269 | 1.54e-21 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02 | 1 | 25 | c2p_en | 0.4591 | 0.009087 | 0.01053 | 0.002016 | 3.94e-21 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02 | 1 | 25 | iovdd | 7.828 | 4.183 | 4.184 | 20.42 | 0.000178 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02 | 1 | 25 | iovss | 0.6691 | 0.06465 | 0.4213 | 0.1591 | -8.32e-06 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02 | 1 | 25 | pad | -6.618 | -2.777 | 2.82 | 12.89 | -0.000143 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02 | 1 | 25 | vdd | 1.032 | 0.03865 | 0.05691 | 0.03744 | -9.32e-21 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02 | 1 | 25 | vss | -2.242 | -1.559 | 1.559 | 1.519 | -2.74e-05 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02 | 3 | 25 | c2p | 1.591 | 0.03962 | 0.03962 | 0.04269 | 3.61e-21 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02 | 3 | 25 | c2p_en | 0.4591 | 0.009087 | 0.01053 | 0.002016 | 9.25e-21 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02 | 3 | 25 | iovdd | 11.93 | 10.81 | 10.81 | 88.99 | 0.00121 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02 | 3 | 25 | iovss | 0.565 | 0.04262 | 0.412 | 0.122 | -1.95e-05 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02 | 3 | 25 | pad | -11.27 | -9.377 | 9.479 | 75.71 | -0.00113 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02 | 3 | 25 | vdd | 1.032 | 0.03863 | 0.0569 | 0.03744 | -2.19e-20 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02 | 3 | 25 | vss | -2.243 | -1.558 | 1.558 | 1.423 | -6.44e-05 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02 | 10 | 25 | c2p | 1.591 | 0.03966 | 0.03966 | 0.04269 | 1.48e-18 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02 | 10 | 25 | c2p_en | 0.4591 | 0.009088 | 0.01053 | 0.002016 | 3.79e-18 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02 | 10 | 25 | iovdd | 14.66 | 33.93 | 33.93 | 362.9 | 1.64 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02 | 10 | 25 | iovss | 0.4518 | 0.01348 | 0.3916 | 0.08018 | -0.008 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02 | 10 | 25 | pad | -14.46 | -32.48 | 32.64 | 346.2 | -1.6 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02 | 10 | 25 | vdd | 1.032 | 0.03869 | 0.05695 | 0.03744 | -8.95e-18 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02 | 10 | 25 | vss | -2.243 | -1.551 | 1.551 | 1.35 | -0.0264 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.33 | 1 | 25 | c2p | 0.1611 | 0.03999 | 0.03999 | 0.004232 | 1.01e-21 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.33 | 1 | 25 | c2p_en | 0.09554 | 0.009501 | 0.0101 | 0.0005892 | 2.59e-21 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.33 | 1 | 25 | iovdd | 7.832 | 4.185 | 4.186 | 20.45 | 0.000117 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.33 | 1 | 25 | iovss | 0.6651 | 0.06209 | 0.4173 | 0.1566 | -5.46e-06 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.33 | 1 | 25 | pad | -6.622 | -2.777 | 2.819 | 12.9 | -9.36e-05 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.33 | 1 | 25 | vdd | 0.8184 | 0.03769 | 0.05305 | 0.02161 | -6.11e-21 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.33 | 1 | 25 | vss | -1.585 | -1.558 | 1.558 | 1.473 | -1.8e-05 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.33 | 3 | 25 | c2p | 0.1611 | 0.03998 | 0.03998 | 0.004232 | 2.92e-21 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.33 | 3 | 25 | c2p_en | 0.09554 | 0.0095 | 0.0101 | 0.0005892 | 7.49e-21 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.33 | 3 | 25 | iovdd | 11.93 | 10.8 | 10.81 | 89.01 | 0.000982 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.33 | 3 | 25 | iovss | 0.5626 | 0.04173 | 0.4103 | 0.1209 | -1.58e-05 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.33 | 3 | 25 | pad | -11.27 | -9.377 | 9.477 | 75.72 | -0.000914 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.33 | 3 | 25 | vdd | 0.8184 | 0.03767 | 0.05303 | 0.02161 | -1.77e-20 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.33 | 3 | 25 | vss | -1.582 | -1.557 | 1.557 | 1.377 | -5.21e-05 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.33 | 10 | 25 | c2p | 0.1611 | 0.04002 | 0.04002 | 0.004232 | 1.49e-18 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.33 | 10 | 25 | c2p_en | 0.09554 | 0.009501 | 0.0101 | 0.0005892 | 3.82e-18 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.33 | 10 | 25 | iovdd | 14.66 | 33.93 | 33.93 | 363 | 1.65 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.33 | 10 | 25 | iovss | 0.4504 | 0.01327 | 0.3909 | 0.07987 | -0.00807 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.33 | 10 | 25 | pad | -14.46 | -32.48 | 32.64 | 346.2 | -1.62 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.33 | 10 | 25 | vdd | 0.8185 | 0.03773 | 0.05309 | 0.02161 | -9.03e-18 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.33 | 10 | 25 | vss | -1.582 | -1.55 | 1.55 | 1.304 | -0.0266 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 2.5 | 1 | 25 | c2p | 0.0431 | 0.03997 | 0.03997 | 0.0006437 | 1e-21 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 2.5 | 1 | 25 | c2p_en | 0.03838 | 0.009502 | 0.009922 | 0.0001765 | 2.56e-21 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 2.5 | 1 | 25 | iovdd | 7.825 | 4.18 | 4.18 | 20.41 | 0.000116 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 2.5 | 1 | 25 | iovss | 0.6712 | 0.06618 | 0.4229 | 0.1605 | -5.41e-06 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 2.5 | 1 | 25 | pad | -6.616 | -2.777 | 2.82 | 12.89 | -9.27e-05 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 2.5 | 1 | 25 | vdd | 0.381 | 0.08855 | 0.103 | 0.01786 | -6.06e-21 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 2.5 | 1 | 25 | vss | -1.587 | -1.607 | 1.607 | 1.469 | -1.78e-05 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 2.5 | 3 | 25 | c2p | 0.0431 | 0.03996 | 0.03996 | 0.0006437 | 2.91e-21 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 2.5 | 3 | 25 | c2p_en | 0.03838 | 0.009502 | 0.009922 | 0.0001765 | 7.46e-21 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 2.5 | 3 | 25 | iovdd | 11.93 | 10.8 | 10.8 | 88.98 | 0.000978 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 2.5 | 3 | 25 | iovss | 0.5662 | 0.04323 | 0.4125 | 0.1225 | -1.57e-05 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 2.5 | 3 | 25 | pad | -11.27 | -9.377 | 9.48 | 75.71 | -0.000911 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 2.5 | 3 | 25 | vdd | 0.381 | 0.08854 | 0.103 | 0.01786 | -1.76e-20 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 2.5 | 3 | 25 | vss | -1.585 | -1.607 | 1.607 | 1.373 | -5.19e-05 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 2.5 | 10 | 25 | c2p | 0.0431 | 0.04001 | 0.04001 | 0.0006437 | 1.48e-18 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 2.5 | 10 | 25 | c2p_en | 0.03838 | 0.009503 | 0.009922 | 0.0001765 | 3.79e-18 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 2.5 | 10 | 25 | iovdd | 14.66 | 33.92 | 33.92 | 362.9 | 1.64 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 2.5 | 10 | 25 | iovss | 0.4525 | 0.01363 | 0.3915 | 0.08033 | -0.008 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 2.5 | 10 | 25 | pad | -14.46 | -32.48 | 32.64 | 346.2 | -1.6 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 2.5 | 10 | 25 | vdd | 0.381 | 0.0886 | 0.1031 | 0.01786 | -8.96e-18 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 2.5 | 10 | 25 | vss | -1.585 | -1.599 | 1.599 | 1.3 | -0.0264 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02 | 1 | 85 | c2p | 1.541 | 0.03973 | 0.03973 | 0.04241 | 9.73e-24 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02 | 1 | 85 | c2p_en | 0.428 | 0.009061 | 0.01036 | 0.00184 | 2.46e-23 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02 | 1 | 85 | iovdd | 6.854 | 4.212 | 4.212 | 18.04 | 5.12e-07 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02 | 1 | 85 | iovss | 0.5632 | 0.0507 | 0.3999 | 0.1316 | -2.45e-08 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02 | 1 | 85 | pad | -5.761 | -2.777 | 2.82 | 11.23 | -4.09e-07 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02 | 1 | 85 | vdd | 0.9927 | 0.03923 | 0.05752 | 0.03627 | -8e-22 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02 | 1 | 85 | vss | -2.144 | -1.574 | 1.574 | 1.362 | -7.85e-08 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02 | 3 | 85 | c2p | 1.541 | 0.03971 | 0.03971 | 0.04242 | 1.08e-20 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02 | 3 | 85 | c2p_en | 0.4262 | 0.009076 | 0.01037 | 0.001844 | 2.72e-20 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02 | 3 | 85 | iovdd | 10.43 | 10.83 | 10.83 | 78 | 0.00164 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02 | 3 | 85 | iovss | 0.4767 | 0.03123 | 0.4069 | 0.102 | -2.71e-05 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02 | 3 | 85 | pad | -9.844 | -9.377 | 9.477 | 66.17 | -0.00153 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02 | 3 | 85 | vdd | 0.9921 | 0.03917 | 0.05745 | 0.03626 | -8.86e-19 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02 | 3 | 85 | vss | -2.144 | -1.572 | 1.572 | 1.273 | -8.69e-05 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.33 | 1 | 85 | c2p | 0.1569 | 0.04001 | 0.04001 | 0.004198 | 4.81e-22 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.33 | 1 | 85 | c2p_en | 0.08734 | 0.009452 | 0.009961 | 0.0005413 | 1.22e-21 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.33 | 1 | 85 | iovdd | 6.853 | 4.214 | 4.215 | 18.02 | 2.53e-05 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.33 | 1 | 85 | iovss | 0.5589 | 0.0461 | 0.3989 | 0.1299 | -1.21e-06 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.33 | 1 | 85 | pad | -5.774 | -2.777 | 2.819 | 11.25 | -2.02e-05 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.33 | 1 | 85 | vdd | 0.7832 | 0.04101 | 0.0549 | 0.02152 | -3.95e-20 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.33 | 1 | 85 | vss | -1.394 | -1.574 | 1.574 | 1.317 | -3.88e-06 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.33 | 3 | 85 | c2p | 0.1569 | 0.04011 | 0.04011 | 0.004198 | 6.97e-24 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.33 | 3 | 85 | c2p_en | 0.08734 | 0.009454 | 0.009963 | 0.0005413 | 1.76e-23 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.33 | 3 | 85 | iovdd | 10.44 | 10.82 | 10.82 | 78.32 | 1.06e-06 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.33 | 3 | 85 | iovss | 0.4747 | 0.04461 | 0.4057 | 0.09358 | -1.75e-08 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.33 | 3 | 85 | pad | -9.814 | -9.377 | 9.475 | 65.99 | -9.89e-07 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.33 | 3 | 85 | vdd | 0.7832 | 0.0412 | 0.05509 | 0.02152 | -5.73e-22 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.33 | 3 | 85 | vss | -1.391 | -1.578 | 1.578 | 1.236 | -5.62e-08 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 2.5 | 1 | 85 | c2p | 0.04105 | 0.04004 | 0.04004 | 0.0006303 | 9.78e-24 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 2.5 | 1 | 85 | c2p_en | 0.03634 | 0.009454 | 0.009773 | 0.0001633 | 2.47e-23 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 2.5 | 1 | 85 | iovdd | 6.849 | 4.204 | 4.205 | 18 | 5.15e-07 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 2.5 | 1 | 85 | iovss | 0.569 | 0.05507 | 0.4058 | 0.1351 | -2.46e-08 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 2.5 | 1 | 85 | pad | -5.757 | -2.777 | 2.821 | 11.22 | -4.11e-07 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 2.5 | 1 | 85 | vdd | 0.4224 | 0.1258 | 0.1378 | 0.02707 | -8.04e-22 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 2.5 | 1 | 85 | vss | -1.393 | -1.658 | 1.658 | 1.325 | -7.89e-08 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 2.5 | 3 | 85 | c2p | 0.04105 | 0.0401 | 0.0401 | 0.0006305 | 7.25e-24 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 2.5 | 3 | 85 | c2p_en | 0.03635 | 0.00945 | 0.009769 | 0.0001633 | 1.83e-23 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 2.5 | 3 | 85 | iovdd | 10.43 | 10.82 | 10.82 | 78.19 | 1.11e-06 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 2.5 | 3 | 85 | iovss | 0.4807 | 0.04266 | 0.4049 | 0.09801 | -1.83e-08 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 2.5 | 3 | 85 | pad | -9.82 | -9.377 | 9.479 | 66.04 | -1.03e-06 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 2.5 | 3 | 85 | vdd | 0.4225 | 0.1259 | 0.1378 | 0.02706 | -5.96e-22 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 2.5 | 3 | 85 | vss | -1.391 | -1.66 | 1.66 | 1.242 | -5.85e-08 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02 | 1 | 25 | c2p | -1.389 | -0.03985 | 0.03985 | 0.03786 | -2.58e-21 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02 | 1 | 25 | c2p_en | -0.294 | -0.008886 | 0.01015 | 0.001516 | -5.83e-22 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02 | 1 | 25 | iovdd | 7.764 | 4.335 | 4.336 | 22.67 | 3.43e-05 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02 | 1 | 25 | iovss | -12.43 | -6.945 | 6.947 | 63.47 | -0.000252 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02 | 1 | 25 | pad | 5.786 | 2.777 | 2.811 | 10.89 | 0.000218 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02 | 1 | 25 | vdd | 1.636 | 0.09319 | 0.09319 | 0.06304 | -2.51e-14 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02 | 1 | 25 | vss | 0.7196 | -0.2116 | 0.2346 | 0.07256 | 1.03e-12 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02 | 3 | 25 | c2p | -1.389 | -0.03984 | 0.03984 | 0.03786 | -6.93e-19 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02 | 3 | 25 | c2p_en | -0.294 | -0.008873 | 0.01014 | 0.001516 | -1.57e-19 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02 | 3 | 25 | iovdd | 5.581 | 3.404 | 3.405 | 12.18 | 0.0092 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02 | 3 | 25 | iovss | -14.05 | -12.62 | 12.62 | 137.6 | -0.207 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02 | 3 | 25 | pad | 11.15 | 9.377 | 9.449 | 76.42 | 0.198 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02 | 3 | 25 | vdd | 1.636 | 0.09312 | 0.09312 | 0.06304 | -6.75e-12 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02 | 3 | 25 | vss | 0.7196 | -0.2101 | 0.2332 | 0.07253 | 2.77e-10 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02 | 10 | 25 | c2p | -1.389 | -0.03988 | 0.03988 | 0.03786 | -1.61e-18 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02 | 10 | 25 | c2p_en | -0.294 | -0.008917 | 0.01018 | 0.001516 | -3.64e-19 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02 | 10 | 25 | iovdd | 3.116 | 2.427 | 2.428 | 4.47 | 0.0214 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02 | 10 | 25 | iovss | -15.21 | -34.74 | 34.74 | 414.2 | -1.62 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02 | 10 | 25 | pad | 14.72 | 32.48 | 32.58 | 364.7 | 1.59 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02 | 10 | 25 | vdd | 1.636 | 0.09328 | 0.09328 | 0.06304 | -1.57e-11 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02 | 10 | 25 | vss | 0.7196 | -0.2113 | 0.2344 | 0.07247 | 6.44e-10 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.33 | 1 | 25 | c2p | -0.1343 | -0.03994 | 0.03994 | 0.003917 | -4.71e-21 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.33 | 1 | 25 | c2p_en | -0.07779 | -0.009039 | 0.009127 | 0.0004479 | -1.07e-21 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.33 | 1 | 25 | iovdd | 7.953 | 4.493 | 4.494 | 24.18 | 6.26e-05 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.33 | 1 | 25 | iovss | -12.51 | -7.103 | 7.105 | 65.45 | -0.000461 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.33 | 1 | 25 | pad | 5.677 | 2.777 | 2.808 | 10.68 | 0.000399 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.33 | 1 | 25 | vdd | 0.6886 | 0.0932 | 0.0932 | 0.03486 | -4.59e-14 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.33 | 1 | 25 | vss | -0.5874 | -0.2111 | 0.2279 | 0.0576 | 1.88e-12 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.33 | 3 | 25 | c2p | -0.1343 | -0.03994 | 0.03994 | 0.003917 | -6.75e-19 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.33 | 3 | 25 | c2p_en | -0.07779 | -0.009031 | 0.009119 | 0.0004479 | -1.53e-19 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.33 | 3 | 25 | iovdd | 5.737 | 3.53 | 3.531 | 13.07 | 0.00896 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.33 | 3 | 25 | iovss | -14.08 | -12.74 | 12.74 | 139.4 | -0.202 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.33 | 3 | 25 | pad | 11.06 | 9.377 | 9.442 | 75.71 | 0.193 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.33 | 3 | 25 | vdd | 0.6886 | 0.09315 | 0.09316 | 0.03486 | -6.58e-12 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.33 | 3 | 25 | vss | -0.5875 | -0.2097 | 0.2265 | 0.05756 | 2.7e-10 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.33 | 10 | 25 | c2p | -0.1343 | -0.03998 | 0.03998 | 0.003917 | -1.62e-18 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.33 | 10 | 25 | c2p_en | -0.07779 | -0.009075 | 0.009164 | 0.0004479 | -3.66e-19 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.33 | 10 | 25 | iovdd | 3.209 | 2.501 | 2.501 | 4.783 | 0.0215 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.33 | 10 | 25 | iovss | -15.22 | -34.81 | 34.81 | 415.4 | -1.62 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.33 | 10 | 25 | pad | 14.71 | 32.48 | 32.57 | 363.8 | 1.6 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.33 | 10 | 25 | vdd | 0.6886 | 0.09331 | 0.09331 | 0.03486 | -1.58e-11 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.33 | 10 | 25 | vss | -0.5875 | -0.2109 | 0.2277 | 0.0575 | 6.47e-10 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 2.5 | 1 | 25 | c2p | -0.03598 | -0.03992 | 0.03992 | 0.0006175 | -2.58e-21 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 2.5 | 1 | 25 | c2p_en | -0.02335 | -0.009011 | 0.009021 | 0.0001389 | -5.84e-22 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 2.5 | 1 | 25 | iovdd | 7.809 | 4.372 | 4.373 | 23.02 | 3.43e-05 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 2.5 | 1 | 25 | iovss | -12.45 | -6.98 | 6.981 | 63.93 | -0.000253 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 2.5 | 1 | 25 | pad | 5.763 | 2.777 | 2.81 | 10.85 | 0.000218 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 2.5 | 1 | 25 | vdd | 0.3265 | 0.1449 | 0.1449 | 0.02312 | -2.52e-14 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 2.5 | 1 | 25 | vss | -0.3471 | -0.2652 | 0.278 | 0.05703 | 1.03e-12 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 2.5 | 3 | 25 | c2p | -0.03598 | -0.0399 | 0.0399 | 0.0006175 | -6.65e-19 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 2.5 | 3 | 25 | c2p_en | -0.02335 | -0.008989 | 0.009 | 0.0001389 | -1.5e-19 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 2.5 | 3 | 25 | iovdd | 5.617 | 3.436 | 3.437 | 12.38 | 0.00883 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 2.5 | 3 | 25 | iovss | -14.06 | -12.65 | 12.65 | 138 | -0.199 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 2.5 | 3 | 25 | pad | 11.13 | 9.377 | 9.447 | 76.25 | 0.19 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 2.5 | 3 | 25 | vdd | 0.3265 | 0.1448 | 0.1448 | 0.02312 | -6.48e-12 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 2.5 | 3 | 25 | vss | -0.3467 | -0.2637 | 0.2766 | 0.05699 | 2.66e-10 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 2.5 | 10 | 25 | c2p | -0.03598 | -0.03996 | 0.03996 | 0.0006175 | -1.62e-18 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 2.5 | 10 | 25 | c2p_en | -0.02335 | -0.009055 | 0.009066 | 0.0001389 | -3.65e-19 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 2.5 | 10 | 25 | iovdd | 3.137 | 2.446 | 2.447 | 4.54 | 0.0215 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 2.5 | 10 | 25 | iovss | -15.22 | -34.75 | 34.76 | 414.5 | -1.62 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 2.5 | 10 | 25 | pad | 14.72 | 32.48 | 32.58 | 364.5 | 1.6 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 2.5 | 10 | 25 | vdd | 0.3265 | 0.145 | 0.145 | 0.02312 | -1.57e-11 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 2.5 | 10 | 25 | vss | -0.3464 | -0.2649 | 0.2778 | 0.05693 | 6.46e-10 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02 | 3 | 85 | c2p | -1.361 | -0.03993 | 0.03993 | 0.03785 | -2.04e-18 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02 | 3 | 85 | c2p_en | -0.2823 | -0.008989 | 0.0102 | 0.00145 | -1.02e-18 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02 | 3 | 85 | iovdd | 4.874 | 3.429 | 3.43 | 10.7 | 0.00972 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02 | 3 | 85 | iovss | -12.07 | -12.64 | 12.64 | 117.4 | -0.218 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02 | 3 | 85 | pad | 9.432 | 9.377 | 9.443 | 64.55 | 0.209 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02 | 3 | 85 | vdd | 1.595 | 0.09425 | 0.09425 | 0.06265 | -9.89e-12 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02 | 3 | 85 | vss | 0.706 | -0.211 | 0.2339 | 0.06686 | 4.04e-10 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02 | 10 | 85 | c2p | -1.361 | -0.03997 | 0.03997 | 0.03785 | -4.54e-18 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02 | 10 | 85 | c2p_en | -0.2823 | -0.009039 | 0.01025 | 0.00145 | -2.28e-18 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02 | 10 | 85 | iovdd | 2.713 | 2.454 | 2.455 | 3.938 | 0.0217 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02 | 10 | 85 | iovss | -13.08 | -34.77 | 34.77 | 351.8 | -1.63 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02 | 10 | 85 | pad | 12.59 | 32.48 | 32.57 | 308.7 | 1.61 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02 | 10 | 85 | vdd | 1.595 | 0.09445 | 0.09445 | 0.06266 | -2.2e-11 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02 | 10 | 85 | vss | 0.706 | -0.212 | 0.2349 | 0.06682 | 9.01e-10 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.33 | 3 | 85 | c2p | -0.1324 | -0.03998 | 0.03998 | 0.003908 | -2.05e-18 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.33 | 3 | 85 | c2p_en | -0.07548 | -0.009133 | 0.009216 | 0.00044 | -1.03e-18 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.33 | 3 | 85 | iovdd | 5.005 | 3.551 | 3.552 | 11.45 | 0.00975 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.33 | 3 | 85 | iovss | -12.09 | -12.76 | 12.76 | 118.9 | -0.219 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.33 | 3 | 85 | pad | 9.359 | 9.377 | 9.437 | 63.97 | 0.209 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.33 | 3 | 85 | vdd | 0.6851 | 0.0968 | 0.0968 | 0.0365 | -9.92e-12 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.33 | 3 | 85 | vss | -0.5808 | -0.2131 | 0.2284 | 0.05274 | 4.05e-10 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.33 | 10 | 85 | c2p | -0.1324 | -0.04003 | 0.04003 | 0.003908 | -4.58e-18 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.33 | 10 | 85 | c2p_en | -0.07548 | -0.009184 | 0.009266 | 0.00044 | -2.3e-18 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.33 | 10 | 85 | iovdd | 2.792 | 2.525 | 2.526 | 4.204 | 0.0218 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.33 | 10 | 85 | iovss | -13.09 | -34.84 | 34.84 | 352.8 | -1.64 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.33 | 10 | 85 | pad | 12.58 | 32.48 | 32.56 | 308 | 1.62 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.33 | 10 | 85 | vdd | 0.6851 | 0.09701 | 0.09701 | 0.0365 | -2.22e-11 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.33 | 10 | 85 | vss | -0.5808 | -0.2141 | 0.2294 | 0.05269 | 9.08e-10 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 2.5 | 3 | 85 | c2p | -0.03534 | -0.03995 | 0.03995 | 0.0006109 | -2.08e-18 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 2.5 | 3 | 85 | c2p_en | -0.02305 | -0.009096 | 0.009106 | 0.0001327 | -1.04e-18 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 2.5 | 3 | 85 | iovdd | 4.842 | 3.403 | 3.403 | 10.52 | 0.00991 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 2.5 | 3 | 85 | iovss | -12.06 | -12.61 | 12.61 | 117 | -0.223 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 2.5 | 3 | 85 | pad | 9.449 | 9.377 | 9.444 | 64.68 | 0.213 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 2.5 | 3 | 85 | vdd | 0.3796 | 0.1817 | 0.1817 | 0.03406 | -1.01e-11 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 2.5 | 3 | 85 | vss | -0.3672 | -0.3008 | 0.3117 | 0.06207 | 4.12e-10 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 2.5 | 10 | 85 | c2p | -0.03534 | -0.04001 | 0.04001 | 0.000611 | -4.58e-18 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 2.5 | 10 | 85 | c2p_en | -0.02305 | -0.009166 | 0.009176 | 0.0001327 | -2.29e-18 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 2.5 | 10 | 85 | iovdd | 2.694 | 2.44 | 2.44 | 3.875 | 0.0218 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 2.5 | 10 | 85 | iovss | -13.08 | -34.75 | 34.75 | 351.6 | -1.64 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 2.5 | 10 | 85 | pad | 12.6 | 32.48 | 32.58 | 308.8 | 1.62 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 2.5 | 10 | 85 | vdd | 0.3796 | 0.182 | 0.182 | 0.03406 | -2.22e-11 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 2.5 | 10 | 85 | vss | -0.3672 | -0.3019 | 0.3127 | 0.06202 | 9.07e-10 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02 | 1 | 25 | c2p | 0.1634 | 0.003779 | 0.004784 | 0.0003636 | 7.19e-22 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02 | 1 | 25 | c2p_en | 1.516 | 0.04077 | 0.04079 | 0.04065 | 1.84e-21 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02 | 1 | 25 | iovdd | 7.723 | 4.034 | 4.035 | 19.66 | 8.34e-05 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02 | 1 | 25 | iovss | -0.3917 | -0.194 | 0.1962 | 0.0517 | -3.89e-06 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02 | 1 | 25 | pad | -6.521 | -2.777 | 2.815 | 12.54 | -6.67e-05 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02 | 1 | 25 | vdd | -0.6083 | 0.01753 | 0.03637 | 0.01486 | -4.36e-21 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02 | 1 | 25 | vss | -1.805 | -1.126 | 1.126 | 0.752 | -1.28e-05 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02 | 3 | 25 | c2p | 0.1634 | 0.003788 | 0.004793 | 0.0003636 | 3.03e-21 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02 | 3 | 25 | c2p_en | 1.516 | 0.04077 | 0.04079 | 0.04065 | 7.78e-21 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02 | 3 | 25 | iovdd | 11.87 | 10.63 | 10.63 | 87.64 | 0.00102 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02 | 3 | 25 | iovss | -0.2258 | -0.194 | 0.1947 | 0.03094 | -1.64e-05 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02 | 3 | 25 | pad | -11.22 | -9.377 | 9.419 | 74.74 | -0.00095 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02 | 3 | 25 | vdd | -0.6083 | 0.01755 | 0.03638 | 0.01486 | -1.84e-20 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02 | 3 | 25 | vss | -1.806 | -1.126 | 1.126 | 0.6567 | -5.42e-05 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02 | 10 | 25 | c2p | 0.1634 | 0.003796 | 0.004801 | 0.0003636 | 1.48e-18 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02 | 10 | 25 | c2p_en | 1.516 | 0.04077 | 0.04079 | 0.04065 | 3.8e-18 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02 | 10 | 25 | iovdd | 14.65 | 33.72 | 33.72 | 360.9 | 1.64 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02 | 10 | 25 | iovss | -0.09432 | -0.1927 | 0.1929 | 0.01284 | -0.00801 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02 | 10 | 25 | pad | -14.44 | -32.48 | 32.52 | 344.5 | -1.61 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02 | 10 | 25 | vdd | -0.6083 | 0.01756 | 0.0364 | 0.01486 | -8.97e-18 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02 | 10 | 25 | vss | -1.806 | -1.115 | 1.115 | 0.5847 | -0.0264 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.33 | 1 | 25 | c2p | 0.04141 | 0.003807 | 0.003873 | 8.928e-05 | 3.55e-22 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.33 | 1 | 25 | c2p_en | 0.2143 | 0.041 | 0.041 | 0.004726 | 9.1e-22 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.33 | 1 | 25 | iovdd | 7.723 | 4.034 | 4.034 | 19.66 | 4.12e-05 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.33 | 1 | 25 | iovss | -0.3917 | -0.194 | 0.1962 | 0.0517 | -1.92e-06 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.33 | 1 | 25 | pad | -6.521 | -2.777 | 2.815 | 12.54 | -3.29e-05 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.33 | 1 | 25 | vdd | 0.3857 | 0.01892 | 0.03475 | 0.005993 | -2.15e-21 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.33 | 1 | 25 | vss | -0.9054 | -1.127 | 1.127 | 0.7192 | -6.33e-06 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.33 | 3 | 25 | c2p | 0.04141 | 0.003815 | 0.003881 | 8.928e-05 | 1.33e-21 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.33 | 3 | 25 | c2p_en | 0.2143 | 0.041 | 0.041 | 0.004726 | 3.41e-21 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.33 | 3 | 25 | iovdd | 11.87 | 10.63 | 10.63 | 87.64 | 0.000447 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.33 | 3 | 25 | iovss | -0.2258 | -0.194 | 0.1947 | 0.03094 | -7.19e-06 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.33 | 3 | 25 | pad | -11.22 | -9.377 | 9.419 | 74.74 | -0.000416 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.33 | 3 | 25 | vdd | 0.3857 | 0.01893 | 0.03476 | 0.005993 | -8.05e-21 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.33 | 3 | 25 | vss | -0.8762 | -1.127 | 1.127 | 0.6239 | -2.37e-05 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.33 | 10 | 25 | c2p | 0.04142 | 0.003821 | 0.003887 | 8.928e-05 | 1.48e-18 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.33 | 10 | 25 | c2p_en | 0.2143 | 0.041 | 0.041 | 0.004726 | 3.81e-18 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.33 | 10 | 25 | iovdd | 14.65 | 33.72 | 33.72 | 360.9 | 1.65 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.33 | 10 | 25 | iovss | -0.09432 | -0.1927 | 0.1929 | 0.01284 | -0.00803 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.33 | 10 | 25 | pad | -14.44 | -32.48 | 32.52 | 344.5 | -1.61 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.33 | 10 | 25 | vdd | 0.3857 | 0.01894 | 0.03477 | 0.005993 | -9e-18 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.33 | 10 | 25 | vss | -0.868 | -1.116 | 1.116 | 0.5519 | -0.0265 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 2.5 | 1 | 25 | c2p | 0.01262 | 0.003806 | 0.003813 | 2.784e-05 | 3.56e-22 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 2.5 | 1 | 25 | c2p_en | 0.0462 | 0.041 | 0.041 | 0.0007528 | 9.13e-22 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 2.5 | 1 | 25 | iovdd | 7.723 | 4.033 | 4.034 | 19.66 | 4.13e-05 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 2.5 | 1 | 25 | iovss | -0.3918 | -0.194 | 0.1962 | 0.0517 | -1.93e-06 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 2.5 | 1 | 25 | pad | -6.52 | -2.777 | 2.815 | 12.54 | -3.3e-05 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 2.5 | 1 | 25 | vdd | 0.2227 | 0.07864 | 0.09378 | 0.01052 | -2.16e-21 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 2.5 | 1 | 25 | vss | -0.9127 | -1.186 | 1.186 | 0.7293 | -6.35e-06 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 2.5 | 3 | 25 | c2p | 0.01262 | 0.003815 | 0.003822 | 2.784e-05 | 1.36e-21 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 2.5 | 3 | 25 | c2p_en | 0.0462 | 0.041 | 0.041 | 0.0007528 | 3.49e-21 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 2.5 | 3 | 25 | iovdd | 11.87 | 10.63 | 10.63 | 87.64 | 0.000457 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 2.5 | 3 | 25 | iovss | -0.2258 | -0.194 | 0.1947 | 0.03094 | -7.35e-06 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 2.5 | 3 | 25 | pad | -11.22 | -9.377 | 9.419 | 74.74 | -0.000426 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 2.5 | 3 | 25 | vdd | 0.2227 | 0.07865 | 0.09379 | 0.01052 | -8.24e-21 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 2.5 | 3 | 25 | vss | -0.8835 | -1.186 | 1.186 | 0.6337 | -2.43e-05 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 2.5 | 10 | 25 | c2p | 0.01262 | 0.003821 | 0.003828 | 2.785e-05 | 1.49e-18 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 2.5 | 10 | 25 | c2p_en | 0.0462 | 0.041 | 0.041 | 0.0007528 | 3.81e-18 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 2.5 | 10 | 25 | iovdd | 14.65 | 33.72 | 33.72 | 360.9 | 1.65 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 2.5 | 10 | 25 | iovss | -0.09431 | -0.1926 | 0.1928 | 0.01283 | -0.00804 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 2.5 | 10 | 25 | pad | -14.44 | -32.48 | 32.52 | 344.5 | -1.61 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 2.5 | 10 | 25 | vdd | 0.2227 | 0.07864 | 0.09378 | 0.01052 | -9e-18 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 2.5 | 10 | 25 | vss | -0.8754 | -1.175 | 1.175 | 0.5615 | -0.0265 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02 | 1 | 85 | c2p | 0.1531 | 0.003871 | 0.004892 | 0.0003472 | 1.66e-21 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02 | 1 | 85 | c2p_en | 1.47 | 0.04076 | 0.04078 | 0.04021 | 4.2e-21 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02 | 1 | 85 | iovdd | 6.742 | 4.049 | 4.05 | 17.22 | 8.74e-05 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02 | 1 | 85 | iovss | -0.3584 | -0.1995 | 0.2016 | 0.04891 | -4.18e-06 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02 | 1 | 85 | pad | -5.674 | -2.777 | 2.811 | 10.9 | -6.98e-05 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02 | 1 | 85 | vdd | -0.6011 | 0.01808 | 0.0367 | 0.01444 | -1.36e-19 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02 | 1 | 85 | vss | -1.734 | -1.135 | 1.135 | 0.6692 | -1.34e-05 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.33 | 1 | 85 | c2p | 0.03982 | 0.003889 | 0.003951 | 8.719e-05 | 7.56e-22 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.33 | 1 | 85 | c2p_en | 0.2074 | 0.04094 | 0.04094 | 0.004663 | 1.91e-21 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.33 | 1 | 85 | iovdd | 6.742 | 4.048 | 4.049 | 17.22 | 3.98e-05 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.33 | 1 | 85 | iovss | -0.3584 | -0.1995 | 0.2016 | 0.04891 | -1.9e-06 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.33 | 1 | 85 | pad | -5.674 | -2.777 | 2.811 | 10.9 | -3.18e-05 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.33 | 1 | 85 | vdd | 0.3709 | 0.0232 | 0.03726 | 0.006405 | -6.21e-20 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.33 | 1 | 85 | vss | -0.8026 | -1.14 | 1.14 | 0.6393 | -6.09e-06 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 2.5 | 1 | 85 | c2p | 0.01228 | 0.003907 | 0.003914 | 2.711e-05 | 1.52e-23 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 2.5 | 1 | 85 | c2p_en | 0.04428 | 0.04094 | 0.04094 | 0.0007313 | 3.84e-23 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 2.5 | 1 | 85 | iovdd | 6.743 | 4.048 | 4.048 | 17.22 | 8e-07 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 2.5 | 1 | 85 | iovss | -0.3584 | -0.1995 | 0.2016 | 0.04891 | -3.83e-08 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 2.5 | 1 | 85 | pad | -5.674 | -2.777 | 2.811 | 10.9 | -6.39e-07 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 2.5 | 1 | 85 | vdd | 0.2641 | 0.117 | 0.1293 | 0.01808 | -1.25e-21 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 2.5 | 1 | 85 | vss | -0.8099 | -1.234 | 1.234 | 0.657 | -1.23e-07 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02 | 1 | 25 | c2p | -0.07947 | -0.0045 | 0.005911 | 0.0002256 | -2.71e-23 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02 | 1 | 25 | c2p_en | 1.326 | 0.03186 | 0.03325 | 0.03356 | -6.12e-24 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02 | 1 | 25 | iovdd | 1.229 | 0.7526 | 0.7533 | 0.6217 | 3.6e-07 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02 | 1 | 25 | iovss | -9.547 | -3.439 | 3.441 | 23.38 | -2.65e-06 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02 | 1 | 25 | pad | 8.329 | 2.777 | 2.794 | 16.94 | 2.29e-06 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02 | 1 | 25 | vdd | -0.6817 | 0.02927 | 0.05362 | 0.01744 | -2.64e-16 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02 | 1 | 25 | vss | -1.259 | -0.147 | 0.147 | 0.03912 | 1.08e-14 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02 | 3 | 25 | c2p | -0.07947 | -0.004455 | 0.005867 | 0.0002256 | -8.71e-19 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02 | 3 | 25 | c2p_en | 1.326 | 0.03191 | 0.0332 | 0.03356 | -1.97e-19 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02 | 3 | 25 | iovdd | 0.7673 | 0.7436 | 0.7442 | 0.3948 | 0.0116 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02 | 3 | 25 | iovss | -13.17 | -10.03 | 10.03 | 99.58 | -0.26 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02 | 3 | 25 | pad | 12.6 | 9.377 | 9.395 | 89.38 | 0.249 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02 | 3 | 25 | vdd | -0.6817 | 0.02911 | 0.05346 | 0.01744 | -8.49e-12 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02 | 3 | 25 | vss | -1.259 | -0.1462 | 0.1462 | 0.03914 | 3.48e-10 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02 | 10 | 25 | c2p | -0.07947 | -0.004499 | 0.00591 | 0.0002256 | -1.7e-18 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02 | 10 | 25 | c2p_en | 1.326 | 0.03186 | 0.03324 | 0.03356 | -3.85e-19 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02 | 10 | 25 | iovdd | 0.6961 | 0.7578 | 0.7585 | 0.245 | 0.0226 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02 | 10 | 25 | iovss | -15.08 | -33.14 | 33.14 | 389.2 | -1.71 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02 | 10 | 25 | pad | 14.89 | 32.48 | 32.49 | 376.8 | 1.68 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02 | 10 | 25 | vdd | -0.6817 | 0.02926 | 0.05361 | 0.01744 | -1.66e-11 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02 | 10 | 25 | vss | -1.259 | -0.1467 | 0.1468 | 0.03916 | 6.81e-10 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.33 | 1 | 25 | c2p | -0.04268 | -0.0045 | 0.004813 | 0.0001105 | -2.7e-23 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.33 | 1 | 25 | c2p_en | 0.1488 | 0.03204 | 0.03289 | 0.002797 | -6.11e-24 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.33 | 1 | 25 | iovdd | 1.229 | 0.7526 | 0.753 | 0.6217 | 3.59e-07 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.33 | 1 | 25 | iovss | -9.547 | -3.439 | 3.441 | 23.38 | -2.64e-06 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.33 | 1 | 25 | pad | 8.329 | 2.777 | 2.794 | 16.94 | 2.29e-06 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.33 | 1 | 25 | vdd | 0.3019 | 0.02925 | 0.04702 | 0.007774 | -2.63e-16 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.33 | 1 | 25 | vss | -0.3674 | -0.1472 | 0.1472 | 0.02605 | 1.08e-14 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.33 | 3 | 25 | c2p | -0.04268 | -0.004453 | 0.004766 | 0.0001105 | -8.69e-19 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.33 | 3 | 25 | c2p_en | 0.1488 | 0.0321 | 0.03284 | 0.002797 | -1.97e-19 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.33 | 3 | 25 | iovdd | 0.7673 | 0.7436 | 0.744 | 0.3948 | 0.0115 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.33 | 3 | 25 | iovss | -13.17 | -10.03 | 10.03 | 99.58 | -0.26 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.33 | 3 | 25 | pad | 12.6 | 9.377 | 9.395 | 89.38 | 0.248 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.33 | 3 | 25 | vdd | 0.3019 | 0.02908 | 0.04685 | 0.007773 | -8.47e-12 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.33 | 3 | 25 | vss | -0.3674 | -0.1463 | 0.1463 | 0.02607 | 3.48e-10 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.33 | 10 | 25 | c2p | -0.04268 | -0.0045 | 0.004813 | 0.0001105 | -1.45e-18 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.33 | 10 | 25 | c2p_en | 0.1488 | 0.03205 | 0.03289 | 0.002797 | -3.27e-19 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.33 | 10 | 25 | iovdd | 0.6961 | 0.7588 | 0.7592 | 0.2449 | 0.0192 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.33 | 10 | 25 | iovss | -15.08 | -33.14 | 33.15 | 389 | -1.45 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.33 | 10 | 25 | pad | 14.89 | 32.48 | 32.49 | 376.7 | 1.43 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.33 | 10 | 25 | vdd | 0.3019 | 0.02925 | 0.04702 | 0.007773 | -1.41e-11 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.33 | 10 | 25 | vss | -0.3674 | -0.1469 | 0.147 | 0.02609 | 5.79e-10 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 2.5 | 1 | 25 | c2p | -0.02375 | -0.004482 | 0.004504 | 4.199e-05 | -2.7e-23 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 2.5 | 1 | 25 | c2p_en | 0.0258 | 0.03207 | 0.03251 | 0.0003947 | -6.1e-24 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 2.5 | 1 | 25 | iovdd | 1.229 | 0.7525 | 0.7529 | 0.6217 | 3.59e-07 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 2.5 | 1 | 25 | iovss | -9.546 | -3.439 | 3.441 | 23.38 | -2.64e-06 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 2.5 | 1 | 25 | pad | 8.328 | 2.777 | 2.794 | 16.94 | 2.28e-06 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 2.5 | 1 | 25 | vdd | 0.33 | 0.06003 | 0.07583 | 0.01017 | -2.63e-16 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 2.5 | 1 | 25 | vss | -0.3652 | -0.178 | 0.178 | 0.02672 | 1.08e-14 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 2.5 | 3 | 25 | c2p | -0.02375 | -0.004383 | 0.004405 | 4.199e-05 | -9.08e-19 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 2.5 | 3 | 25 | c2p_en | 0.0258 | 0.03218 | 0.03239 | 0.0003947 | -2.05e-19 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 2.5 | 3 | 25 | iovdd | 0.7673 | 0.7431 | 0.7435 | 0.3948 | 0.0121 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 2.5 | 3 | 25 | iovss | -13.17 | -10.03 | 10.03 | 99.58 | -0.272 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 2.5 | 3 | 25 | pad | 12.6 | 9.377 | 9.395 | 89.38 | 0.259 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 2.5 | 3 | 25 | vdd | 0.33 | 0.05969 | 0.07541 | 0.01016 | -8.85e-12 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 2.5 | 3 | 25 | vss | -0.3652 | -0.1771 | 0.1771 | 0.02673 | 3.63e-10 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 2.5 | 10 | 25 | c2p | -0.02375 | -0.004474 | 0.004496 | 4.199e-05 | -1.62e-18 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 2.5 | 10 | 25 | c2p_en | 0.0258 | 0.03208 | 0.0325 | 0.0003947 | -3.67e-19 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 2.5 | 10 | 25 | iovdd | 0.6964 | 0.7581 | 0.7585 | 0.2449 | 0.0216 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 2.5 | 10 | 25 | iovss | -15.08 | -33.14 | 33.14 | 389.1 | -1.63 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 2.5 | 10 | 25 | pad | 14.89 | 32.48 | 32.49 | 376.8 | 1.61 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 2.5 | 10 | 25 | vdd | 0.33 | 0.06 | 0.07572 | 0.01016 | -1.58e-11 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 2.5 | 10 | 25 | vss | -0.3652 | -0.1777 | 0.1777 | 0.02676 | 6.5e-10 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02 | 3 | 85 | c2p | -0.0787 | -0.004535 | 0.005901 | 0.000213 | -2.76e-18 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02 | 3 | 85 | c2p_en | 1.287 | 0.03181 | 0.03313 | 0.03333 | -1.38e-18 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02 | 3 | 85 | iovdd | 0.6844 | 0.7526 | 0.7533 | 0.3501 | 0.0132 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02 | 3 | 85 | iovss | -11.28 | -10.04 | 10.04 | 84.58 | -0.296 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02 | 3 | 85 | pad | 10.78 | 9.375 | 9.392 | 75.76 | 0.282 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02 | 3 | 85 | vdd | -0.6722 | 0.03 | 0.05405 | 0.01725 | -1.34e-11 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02 | 3 | 85 | vss | -1.211 | -0.147 | 0.147 | 0.03697 | 5.47e-10 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02 | 10 | 85 | c2p | -0.0787 | -0.004586 | 0.005952 | 0.000213 | -4.51e-18 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02 | 10 | 85 | c2p_en | 1.287 | 0.03175 | 0.03319 | 0.03333 | -2.26e-18 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02 | 10 | 85 | iovdd | 0.6166 | 0.7719 | 0.7725 | 0.2181 | 0.0215 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02 | 10 | 85 | iovss | -12.96 | -33.15 | 33.15 | 330 | -1.62 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02 | 10 | 85 | pad | 12.79 | 32.47 | 32.49 | 319.2 | 1.6 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02 | 10 | 85 | vdd | -0.6722 | 0.0302 | 0.05425 | 0.01725 | -2.19e-11 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02 | 10 | 85 | vss | -1.211 | -0.1476 | 0.1476 | 0.03698 | 8.94e-10 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.33 | 3 | 85 | c2p | -0.04058 | -0.004534 | 0.004771 | 0.0001054 | -2.74e-18 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.33 | 3 | 85 | c2p_en | 0.1448 | 0.03195 | 0.03276 | 0.002766 | -1.38e-18 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.33 | 3 | 85 | iovdd | 0.6847 | 0.7527 | 0.7531 | 0.3501 | 0.0131 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.33 | 3 | 85 | iovss | -11.28 | -10.04 | 10.04 | 84.58 | -0.294 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.33 | 3 | 85 | pad | 10.78 | 9.375 | 9.392 | 75.76 | 0.281 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.33 | 3 | 85 | vdd | 0.3023 | 0.03197 | 0.04786 | 0.00791 | -1.33e-11 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.33 | 3 | 85 | vss | -0.3604 | -0.1492 | 0.1492 | 0.02499 | 5.44e-10 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.33 | 10 | 85 | c2p | -0.04058 | -0.004586 | 0.004824 | 0.0001054 | -4.57e-18 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.33 | 10 | 85 | c2p_en | 0.1448 | 0.03189 | 0.03282 | 0.002766 | -2.29e-18 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.33 | 10 | 85 | iovdd | 0.6165 | 0.7718 | 0.7722 | 0.2181 | 0.0218 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.33 | 10 | 85 | iovss | -12.96 | -33.15 | 33.15 | 330 | -1.64 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.33 | 10 | 85 | pad | 12.79 | 32.47 | 32.49 | 319.3 | 1.62 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.33 | 10 | 85 | vdd | 0.3023 | 0.03218 | 0.04807 | 0.00791 | -2.21e-11 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.33 | 10 | 85 | vss | -0.3604 | -0.1498 | 0.1498 | 0.025 | 9.05e-10 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 2.5 | 3 | 85 | c2p | -0.02275 | -0.004473 | 0.004485 | 4.078e-05 | -2.74e-18 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 2.5 | 3 | 85 | c2p_en | 0.02487 | 0.03202 | 0.0323 | 0.000386 | -1.37e-18 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 2.5 | 3 | 85 | iovdd | 0.6844 | 0.7527 | 0.7531 | 0.3501 | 0.0131 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 2.5 | 3 | 85 | iovss | -11.28 | -10.04 | 10.04 | 84.58 | -0.293 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 2.5 | 3 | 85 | pad | 10.78 | 9.375 | 9.392 | 75.76 | 0.28 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 2.5 | 3 | 85 | vdd | 0.3416 | 0.08065 | 0.09381 | 0.01327 | -1.33e-11 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 2.5 | 3 | 85 | vss | -0.3721 | -0.198 | 0.198 | 0.02942 | 5.43e-10 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 2.5 | 10 | 85 | c2p | -0.02275 | -0.004564 | 0.004575 | 4.078e-05 | -4.56e-18 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 2.5 | 10 | 85 | c2p_en | 0.02487 | 0.03192 | 0.0324 | 0.000386 | -2.29e-18 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 2.5 | 10 | 85 | iovdd | 0.6168 | 0.7718 | 0.7722 | 0.2181 | 0.0217 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 2.5 | 10 | 85 | iovss | -12.96 | -33.15 | 33.15 | 330 | -1.64 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 2.5 | 10 | 85 | pad | 12.79 | 32.47 | 32.49 | 319.2 | 1.62 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 2.5 | 10 | 85 | vdd | 0.3416 | 0.08099 | 0.09415 | 0.01327 | -2.21e-11 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 2.5 | 10 | 85 | vss | -0.3721 | -0.1986 | 0.1986 | 0.02944 | 9.04e-10 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02 | 1 | 25 | c2p | -0.146 | -0.002922 | 0.00372 | 0.0002467 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02 | 1 | 25 | c2p_en | -1.417 | -0.04101 | 0.04104 | 0.03934 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02 | 1 | 25 | iovdd | 0.173 | 0.1596 | 0.1602 | 0.01661 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02 | 1 | 25 | iovss | -0.005281 | -0.004506 | 0.004543 | 1.305e-05 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02 | 1 | 25 | pad | -0.1036 | -0.07742 | 0.07826 | 0.004494 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02 | 1 | 25 | vdd | 1.734 | 0.06522 | 0.06525 | 0.05632 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02 | 1 | 25 | vss | 0.7396 | -0.09897 | 0.1217 | 0.03155 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02 | 3 | 25 | c2p | -0.146 | -0.002922 | 0.00372 | 0.0002467 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02 | 3 | 25 | c2p_en | -1.417 | -0.04101 | 0.04104 | 0.03934 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02 | 3 | 25 | iovdd | 0.241 | 0.2404 | 0.241 | 0.03388 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02 | 3 | 25 | iovss | -0.002512 | -0.002769 | 0.002793 | 4.711e-06 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02 | 3 | 25 | pad | -0.1816 | -0.1604 | 0.1619 | 0.01749 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02 | 3 | 25 | vdd | 1.734 | 0.06521 | 0.06526 | 0.05632 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02 | 3 | 25 | vss | 0.7396 | -0.09851 | 0.1213 | 0.03151 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02 | 10 | 25 | c2p | -0.146 | -0.002922 | 0.00372 | 0.0002467 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02 | 10 | 25 | c2p_en | -1.417 | -0.04101 | 0.04104 | 0.03934 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02 | 10 | 25 | iovdd | 0.3234 | 0.3571 | 0.3577 | 0.07539 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02 | 10 | 25 | iovss | -0.001236 | -0.001392 | 0.001404 | 1.275e-06 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02 | 10 | 25 | pad | -0.2874 | -0.2789 | 0.2808 | 0.05496 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02 | 10 | 25 | vdd | 1.734 | 0.06521 | 0.06526 | 0.05632 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02 | 10 | 25 | vss | 0.7396 | -0.09815 | 0.1209 | 0.03148 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.33 | 1 | 25 | c2p | -0.02642 | -0.002976 | 0.003048 | 5.469e-05 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.33 | 1 | 25 | c2p_en | -0.1753 | -0.04101 | 0.04104 | 0.004551 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.33 | 1 | 25 | iovdd | 0.173 | 0.1595 | 0.16 | 0.01656 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.33 | 1 | 25 | iovss | -0.005281 | -0.004507 | 0.004534 | 1.305e-05 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.33 | 1 | 25 | pad | -0.1036 | -0.07742 | 0.07818 | 0.004493 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.33 | 1 | 25 | vdd | 0.515 | 0.06758 | 0.06762 | 0.02084 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.33 | 1 | 25 | vss | -0.3648 | -0.1012 | 0.118 | 0.01538 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.33 | 3 | 25 | c2p | -0.02642 | -0.002976 | 0.003048 | 5.469e-05 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.33 | 3 | 25 | c2p_en | -0.1753 | -0.04101 | 0.04104 | 0.004551 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.33 | 3 | 25 | iovdd | 0.241 | 0.2403 | 0.2408 | 0.03383 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.33 | 3 | 25 | iovss | -0.002513 | -0.00277 | 0.002783 | 4.708e-06 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.33 | 3 | 25 | pad | -0.1816 | -0.1604 | 0.1619 | 0.01749 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.33 | 3 | 25 | vdd | 0.515 | 0.06758 | 0.06762 | 0.02084 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.33 | 3 | 25 | vss | -0.3649 | -0.1007 | 0.1176 | 0.01534 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.33 | 10 | 25 | c2p | -0.02642 | -0.002976 | 0.003048 | 5.469e-05 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.33 | 10 | 25 | c2p_en | -0.1753 | -0.04101 | 0.04104 | 0.004551 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.33 | 10 | 25 | iovdd | 0.3234 | 0.357 | 0.3575 | 0.07534 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.33 | 10 | 25 | iovss | -0.001236 | -0.001393 | 0.001394 | 1.272e-06 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.33 | 10 | 25 | pad | -0.2874 | -0.2789 | 0.2807 | 0.05496 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.33 | 10 | 25 | vdd | 0.515 | 0.06758 | 0.06763 | 0.02084 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.33 | 10 | 25 | vss | -0.3649 | -0.1004 | 0.1172 | 0.01531 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 2.5 | 1 | 25 | c2p | -0.009422 | -0.002975 | 0.002993 | 1.7e-05 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 2.5 | 1 | 25 | c2p_en | -0.04048 | -0.041 | 0.041 | 0.0007403 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 2.5 | 1 | 25 | iovdd | 0.1724 | 0.1605 | 0.161 | 0.01644 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 2.5 | 1 | 25 | iovss | -0.005281 | -0.004508 | 0.004527 | 1.305e-05 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 2.5 | 1 | 25 | pad | -0.1036 | -0.07742 | 0.078 | 0.004491 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 2.5 | 1 | 25 | vdd | 0.2521 | 0.1283 | 0.1283 | 0.01749 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 2.5 | 1 | 25 | vss | -0.2259 | -0.1629 | 0.176 | 0.02016 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 2.5 | 3 | 25 | c2p | -0.009422 | -0.002975 | 0.002993 | 1.7e-05 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 2.5 | 3 | 25 | c2p_en | -0.04048 | -0.041 | 0.041 | 0.0007403 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 2.5 | 3 | 25 | iovdd | 0.2401 | 0.2413 | 0.2418 | 0.03369 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 2.5 | 3 | 25 | iovss | -0.002511 | -0.002774 | 0.002784 | 4.705e-06 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 2.5 | 3 | 25 | pad | -0.1814 | -0.1604 | 0.1616 | 0.01748 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 2.5 | 3 | 25 | vdd | 0.2521 | 0.1283 | 0.1283 | 0.01749 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 2.5 | 3 | 25 | vss | -0.2259 | -0.1624 | 0.1755 | 0.02012 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 2.5 | 10 | 25 | c2p | -0.009422 | -0.002975 | 0.002993 | 1.7e-05 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 2.5 | 10 | 25 | c2p_en | -0.04048 | -0.041 | 0.04101 | 0.0007403 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 2.5 | 10 | 25 | iovdd | 0.3228 | 0.358 | 0.3585 | 0.07517 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 2.5 | 10 | 25 | iovss | -0.001235 | -0.001394 | 0.001394 | 1.27e-06 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 2.5 | 10 | 25 | pad | -0.2872 | -0.2789 | 0.2805 | 0.05493 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 2.5 | 10 | 25 | vdd | 0.2521 | 0.1283 | 0.1283 | 0.01749 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 2.5 | 10 | 25 | vss | -0.2259 | -0.162 | 0.1751 | 0.02009 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02 | 1 | 85 | c2p | -0.1448 | -0.002901 | 0.003723 | 0.0002404 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02 | 1 | 85 | c2p_en | -1.395 | -0.04098 | 0.041 | 0.03922 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02 | 1 | 85 | iovdd | 0.1501 | 0.1575 | 0.1581 | 0.014 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02 | 1 | 85 | iovss | -0.004207 | -0.004533 | 0.004571 | 1.123e-05 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02 | 1 | 85 | pad | -0.07742 | -0.07571 | 0.07656 | 0.003537 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02 | 1 | 85 | vdd | 1.691 | 0.0655 | 0.06551 | 0.05516 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02 | 1 | 85 | vss | 0.7238 | -0.09884 | 0.1211 | 0.02964 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02 | 3 | 85 | c2p | -0.1448 | -0.002901 | 0.003723 | 0.0002404 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02 | 3 | 85 | c2p_en | -1.395 | -0.04098 | 0.041 | 0.03922 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02 | 3 | 85 | iovdd | 0.2084 | 0.24 | 0.2406 | 0.02947 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02 | 3 | 85 | iovss | -0.002332 | -0.002849 | 0.002873 | 4.372e-06 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02 | 3 | 85 | pad | -0.1582 | -0.1604 | 0.1619 | 0.01506 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02 | 3 | 85 | vdd | 1.691 | 0.0655 | 0.06551 | 0.05516 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02 | 3 | 85 | vss | 0.7238 | -0.0984 | 0.1207 | 0.0296 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02 | 10 | 85 | c2p | -0.1448 | -0.002901 | 0.003723 | 0.0002404 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02 | 10 | 85 | c2p_en | -1.395 | -0.04098 | 0.041 | 0.03922 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02 | 10 | 85 | iovdd | 0.2841 | 0.359 | 0.3596 | 0.06698 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02 | 10 | 85 | iovss | -0.001151 | -0.001447 | 0.00146 | 1.212e-06 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02 | 10 | 85 | pad | -0.2541 | -0.2811 | 0.283 | 0.04879 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02 | 10 | 85 | vdd | 1.691 | 0.0655 | 0.06552 | 0.05516 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02 | 10 | 85 | vss | 0.7238 | -0.09804 | 0.1203 | 0.02957 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.33 | 1 | 85 | c2p | -0.02562 | -0.002954 | 0.003028 | 5.228e-05 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.33 | 1 | 85 | c2p_en | -0.1739 | -0.04095 | 0.04097 | 0.004523 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.33 | 1 | 85 | iovdd | 0.1501 | 0.1573 | 0.1578 | 0.01396 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.33 | 1 | 85 | iovss | -0.004207 | -0.004534 | 0.004561 | 1.123e-05 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.33 | 1 | 85 | pad | -0.07741 | -0.07572 | 0.07647 | 0.003537 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.33 | 1 | 85 | vdd | 0.5255 | 0.07148 | 0.07149 | 0.02244 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.33 | 1 | 85 | vss | -0.3583 | -0.1047 | 0.1198 | 0.01493 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.33 | 3 | 85 | c2p | -0.02562 | -0.002954 | 0.003028 | 5.228e-05 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.33 | 3 | 85 | c2p_en | -0.1739 | -0.04095 | 0.04097 | 0.004523 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.33 | 3 | 85 | iovdd | 0.2084 | 0.2399 | 0.2404 | 0.02943 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.33 | 3 | 85 | iovss | -0.002332 | -0.00285 | 0.002863 | 4.369e-06 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.33 | 3 | 85 | pad | -0.1583 | -0.1604 | 0.1618 | 0.01506 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.33 | 3 | 85 | vdd | 0.5255 | 0.07147 | 0.07149 | 0.02244 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.33 | 3 | 85 | vss | -0.3583 | -0.1042 | 0.1193 | 0.01489 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.33 | 10 | 85 | c2p | -0.02562 | -0.002954 | 0.003028 | 5.228e-05 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.33 | 10 | 85 | c2p_en | -0.1739 | -0.04095 | 0.04097 | 0.004523 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.33 | 10 | 85 | iovdd | 0.2841 | 0.3589 | 0.3593 | 0.06694 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.33 | 10 | 85 | iovss | -0.001151 | -0.001449 | 0.001449 | 1.209e-06 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.33 | 10 | 85 | pad | -0.2541 | -0.2811 | 0.2829 | 0.04879 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.33 | 10 | 85 | vdd | 0.5255 | 0.07147 | 0.07149 | 0.02244 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.33 | 10 | 85 | vss | -0.3583 | -0.1039 | 0.119 | 0.01487 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 2.5 | 1 | 85 | c2p | -0.009236 | -0.002954 | 0.002968 | 1.599e-05 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 2.5 | 1 | 85 | c2p_en | -0.04089 | -0.04094 | 0.04094 | 0.0007282 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 2.5 | 1 | 85 | iovdd | 0.1496 | 0.1586 | 0.1591 | 0.01386 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 2.5 | 1 | 85 | iovss | -0.004208 | -0.004539 | 0.004557 | 1.123e-05 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 2.5 | 1 | 85 | pad | -0.07742 | -0.07572 | 0.07629 | 0.003535 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 2.5 | 1 | 85 | vdd | 0.2994 | 0.1657 | 0.1657 | 0.02696 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 2.5 | 1 | 85 | vss | -0.2719 | -0.2002 | 0.211 | 0.02783 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 2.5 | 3 | 85 | c2p | -0.009236 | -0.002954 | 0.002968 | 1.599e-05 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 2.5 | 3 | 85 | c2p_en | -0.04089 | -0.04094 | 0.04094 | 0.0007282 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 2.5 | 3 | 85 | iovdd | 0.2078 | 0.2412 | 0.2416 | 0.0293 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 2.5 | 3 | 85 | iovss | -0.002331 | -0.002855 | 0.002864 | 4.365e-06 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 2.5 | 3 | 85 | pad | -0.1581 | -0.1604 | 0.1615 | 0.01505 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 2.5 | 3 | 85 | vdd | 0.2994 | 0.1657 | 0.1657 | 0.02696 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 2.5 | 3 | 85 | vss | -0.2719 | -0.1997 | 0.2105 | 0.0278 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 2.5 | 10 | 85 | c2p | -0.009236 | -0.002954 | 0.002968 | 1.599e-05 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 2.5 | 10 | 85 | c2p_en | -0.04089 | -0.04094 | 0.04094 | 0.0007282 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 2.5 | 10 | 85 | iovdd | 0.2837 | 0.3601 | 0.3606 | 0.06679 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 2.5 | 10 | 85 | iovss | -0.001151 | -0.001453 | 0.001453 | 1.206e-06 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 2.5 | 10 | 85 | pad | -0.254 | -0.2811 | 0.2827 | 0.04876 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 2.5 | 10 | 85 | vdd | 0.2994 | 0.1657 | 0.1657 | 0.02696 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 2.5 | 10 | 85 | vss | -0.2719 | -0.1994 | 0.2102 | 0.02777 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02 | 1 | 25 | c2p | 0.09848 | 0.003596 | 0.004761 | 0.0003336 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02 | 1 | 25 | c2p_en | -1.266 | -0.03295 | 0.03295 | 0.03081 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02 | 1 | 25 | iovdd | 0.1249 | 0.08428 | 0.08518 | 0.006995 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02 | 1 | 25 | iovss | 0.6182 | 0.2722 | 0.2773 | 0.1235 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02 | 1 | 25 | pad | 0.2087 | 0.05056 | 0.05297 | 0.005521 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02 | 1 | 25 | vdd | 1.374 | 0.06432 | 0.06433 | 0.04286 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02 | 1 | 25 | vss | -0.8536 | -0.442 | 0.458 | 0.2454 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02 | 3 | 25 | c2p | 0.09848 | 0.003596 | 0.004761 | 0.0003336 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02 | 3 | 25 | c2p_en | -1.266 | -0.03295 | 0.03295 | 0.03081 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02 | 3 | 25 | iovdd | 0.1242 | 0.08207 | 0.08297 | 0.006805 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02 | 3 | 25 | iovss | 0.5331 | 0.2361 | 0.2403 | 0.093 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02 | 3 | 25 | pad | 0.2479 | 0.08923 | 0.09143 | 0.01386 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02 | 3 | 25 | vdd | 1.374 | 0.06432 | 0.06433 | 0.04286 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02 | 3 | 25 | vss | -0.8536 | -0.4424 | 0.4584 | 0.2459 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02 | 10 | 25 | c2p | 0.09848 | 0.003596 | 0.004761 | 0.0003336 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02 | 10 | 25 | c2p_en | -1.266 | -0.03295 | 0.03295 | 0.03081 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02 | 10 | 25 | iovdd | 0.1232 | 0.08062 | 0.08152 | 0.00667 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02 | 10 | 25 | iovss | 0.4433 | 0.2015 | 0.2048 | 0.06691 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02 | 10 | 25 | pad | 0.2906 | 0.1256 | 0.128 | 0.02683 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02 | 10 | 25 | vdd | 1.374 | 0.06432 | 0.06433 | 0.04286 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02 | 10 | 25 | vss | -0.8536 | -0.4426 | 0.4586 | 0.2462 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.33 | 1 | 25 | c2p | 0.07301 | 0.003532 | 0.003675 | 0.0001523 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.33 | 1 | 25 | c2p_en | -0.1165 | -0.03297 | 0.03297 | 0.002773 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.33 | 1 | 25 | iovdd | 0.1249 | 0.08402 | 0.08452 | 0.006954 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.33 | 1 | 25 | iovss | 0.6183 | 0.2722 | 0.2772 | 0.1235 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.33 | 1 | 25 | pad | 0.2087 | 0.05056 | 0.05282 | 0.00552 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.33 | 1 | 25 | vdd | 0.8105 | 0.06501 | 0.06501 | 0.02411 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.33 | 1 | 25 | vss | -0.7521 | -0.4424 | 0.4521 | 0.2354 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.33 | 3 | 25 | c2p | 0.07301 | 0.003532 | 0.003675 | 0.0001523 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.33 | 3 | 25 | c2p_en | -0.1165 | -0.03297 | 0.03297 | 0.002773 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.33 | 3 | 25 | iovdd | 0.1242 | 0.08181 | 0.08231 | 0.006764 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.33 | 3 | 25 | iovss | 0.5331 | 0.2361 | 0.2401 | 0.09299 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.33 | 3 | 25 | pad | 0.2479 | 0.08922 | 0.09129 | 0.01386 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.33 | 3 | 25 | vdd | 0.8105 | 0.06501 | 0.06501 | 0.02411 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.33 | 3 | 25 | vss | -0.7527 | -0.4427 | 0.4525 | 0.2358 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.33 | 10 | 25 | c2p | 0.07301 | 0.003532 | 0.003675 | 0.0001523 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.33 | 10 | 25 | c2p_en | -0.1165 | -0.03297 | 0.03297 | 0.002773 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.33 | 10 | 25 | iovdd | 0.1232 | 0.08037 | 0.08087 | 0.00663 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.33 | 10 | 25 | iovss | 0.4433 | 0.2015 | 0.2047 | 0.06691 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.33 | 10 | 25 | pad | 0.2906 | 0.1256 | 0.1278 | 0.02683 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.33 | 10 | 25 | vdd | 0.8105 | 0.06501 | 0.06501 | 0.02411 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.33 | 10 | 25 | vss | -0.7533 | -0.443 | 0.4527 | 0.2362 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 2.5 | 1 | 25 | c2p | 0.02682 | 0.003532 | 0.003564 | 5.418e-05 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 2.5 | 1 | 25 | c2p_en | -0.03078 | -0.03297 | 0.03297 | 0.0004058 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 2.5 | 1 | 25 | iovdd | 0.1249 | 0.08341 | 0.08381 | 0.006884 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 2.5 | 1 | 25 | iovss | 0.6182 | 0.2722 | 0.277 | 0.1235 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 2.5 | 1 | 25 | pad | 0.2088 | 0.05056 | 0.05272 | 0.00552 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 2.5 | 1 | 25 | vdd | 0.5208 | 0.09579 | 0.09579 | 0.01499 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 2.5 | 1 | 25 | vss | -0.7506 | -0.4726 | 0.4799 | 0.2312 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 2.5 | 3 | 25 | c2p | 0.02682 | 0.003532 | 0.003564 | 5.418e-05 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 2.5 | 3 | 25 | c2p_en | -0.03078 | -0.03297 | 0.03297 | 0.0004058 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 2.5 | 3 | 25 | iovdd | 0.1242 | 0.0812 | 0.0816 | 0.006695 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 2.5 | 3 | 25 | iovss | 0.5331 | 0.2361 | 0.24 | 0.09299 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 2.5 | 3 | 25 | pad | 0.2479 | 0.08922 | 0.09115 | 0.01386 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 2.5 | 3 | 25 | vdd | 0.5208 | 0.09579 | 0.09579 | 0.01499 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 2.5 | 3 | 25 | vss | -0.7512 | -0.4729 | 0.4803 | 0.2317 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 2.5 | 10 | 25 | c2p | 0.02682 | 0.003532 | 0.003564 | 5.418e-05 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 2.5 | 10 | 25 | c2p_en | -0.03078 | -0.03297 | 0.03297 | 0.0004058 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 2.5 | 10 | 25 | iovdd | 0.1232 | 0.07976 | 0.08016 | 0.00656 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 2.5 | 10 | 25 | iovss | 0.4433 | 0.2015 | 0.2046 | 0.0669 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 2.5 | 10 | 25 | pad | 0.2906 | 0.1256 | 0.1277 | 0.02683 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 2.5 | 10 | 25 | vdd | 0.5208 | 0.09579 | 0.09579 | 0.01499 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 2.5 | 10 | 25 | vss | -0.7518 | -0.4732 | 0.4806 | 0.232 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02 | 1 | 85 | c2p | 0.09188 | 0.003571 | 0.004693 | 0.0003115 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02 | 1 | 85 | c2p_en | -1.251 | -0.03295 | 0.03295 | 0.03078 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02 | 1 | 85 | iovdd | 0.1128 | 0.08728 | 0.08816 | 0.006457 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02 | 1 | 85 | iovss | 0.5372 | 0.272 | 0.2768 | 0.1063 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02 | 1 | 85 | pad | 0.1616 | 0.05198 | 0.05413 | 0.004679 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02 | 1 | 85 | vdd | 1.343 | 0.06456 | 0.06457 | 0.04197 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02 | 1 | 85 | vss | -0.8174 | -0.4465 | 0.4623 | 0.2181 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02 | 3 | 85 | c2p | 0.09188 | 0.003571 | 0.004693 | 0.0003115 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02 | 3 | 85 | c2p_en | -1.251 | -0.03295 | 0.03295 | 0.03078 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02 | 3 | 85 | iovdd | 0.112 | 0.08499 | 0.08587 | 0.006274 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02 | 3 | 85 | iovss | 0.4602 | 0.2348 | 0.2387 | 0.07914 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02 | 3 | 85 | pad | 0.2021 | 0.09183 | 0.09387 | 0.01246 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02 | 3 | 85 | vdd | 1.343 | 0.06456 | 0.06457 | 0.04197 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02 | 3 | 85 | vss | -0.8174 | -0.4468 | 0.4627 | 0.2186 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02 | 10 | 85 | c2p | 0.09188 | 0.003571 | 0.004693 | 0.0003115 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02 | 10 | 85 | c2p_en | -1.251 | -0.03295 | 0.03295 | 0.03078 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02 | 10 | 85 | iovdd | 0.111 | 0.08348 | 0.08435 | 0.006143 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02 | 10 | 85 | iovss | 0.3835 | 0.201 | 0.2042 | 0.05718 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02 | 10 | 85 | pad | 0.2505 | 0.1274 | 0.1297 | 0.02385 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02 | 10 | 85 | vdd | 1.343 | 0.06456 | 0.06457 | 0.04197 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02 | 10 | 85 | vss | -0.8174 | -0.4471 | 0.463 | 0.2189 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.33 | 1 | 85 | c2p | 0.06813 | 0.003511 | 0.003644 | 0.0001409 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.33 | 1 | 85 | c2p_en | -0.1154 | -0.03294 | 0.03294 | 0.002761 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.33 | 1 | 85 | iovdd | 0.1128 | 0.08705 | 0.08756 | 0.006423 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.33 | 1 | 85 | iovss | 0.5372 | 0.272 | 0.2767 | 0.1063 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.33 | 1 | 85 | pad | 0.1616 | 0.05198 | 0.05399 | 0.004678 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.33 | 1 | 85 | vdd | 0.7823 | 0.06726 | 0.06727 | 0.02427 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.33 | 1 | 85 | vss | -0.7274 | -0.4489 | 0.4577 | 0.2087 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.33 | 3 | 85 | c2p | 0.06813 | 0.003511 | 0.003644 | 0.0001409 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.33 | 3 | 85 | c2p_en | -0.1154 | -0.03294 | 0.03294 | 0.002761 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.33 | 3 | 85 | iovdd | 0.112 | 0.08477 | 0.08527 | 0.006241 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.33 | 3 | 85 | iovss | 0.4602 | 0.2348 | 0.2386 | 0.07914 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.33 | 3 | 85 | pad | 0.2021 | 0.09183 | 0.09374 | 0.01246 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.33 | 3 | 85 | vdd | 0.7822 | 0.06726 | 0.06727 | 0.02427 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.33 | 3 | 85 | vss | -0.7273 | -0.4493 | 0.4581 | 0.2091 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.33 | 10 | 85 | c2p | 0.06813 | 0.003511 | 0.003644 | 0.0001409 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.33 | 10 | 85 | c2p_en | -0.1154 | -0.03294 | 0.03294 | 0.002761 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.33 | 10 | 85 | iovdd | 0.111 | 0.08325 | 0.08376 | 0.00611 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.33 | 10 | 85 | iovss | 0.3835 | 0.201 | 0.2041 | 0.05717 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.33 | 10 | 85 | pad | 0.2505 | 0.1274 | 0.1296 | 0.02385 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.33 | 10 | 85 | vdd | 0.7822 | 0.06726 | 0.06727 | 0.02427 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.33 | 10 | 85 | vss | -0.7273 | -0.4495 | 0.4583 | 0.2094 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 2.5 | 1 | 85 | c2p | 0.02523 | 0.003511 | 0.003533 | 5.055e-05 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 2.5 | 1 | 85 | c2p_en | -0.03001 | -0.03294 | 0.03294 | 0.0004015 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 2.5 | 1 | 85 | iovdd | 0.1128 | 0.08646 | 0.08684 | 0.006364 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 2.5 | 1 | 85 | iovss | 0.5372 | 0.272 | 0.2766 | 0.1063 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 2.5 | 1 | 85 | pad | 0.1616 | 0.05198 | 0.05387 | 0.004678 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 2.5 | 1 | 85 | vdd | 0.5262 | 0.1161 | 0.1161 | 0.01874 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 2.5 | 1 | 85 | vss | -0.6547 | -0.4971 | 0.5033 | 0.2086 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 2.5 | 3 | 85 | c2p | 0.02523 | 0.003511 | 0.003533 | 5.055e-05 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 2.5 | 3 | 85 | c2p_en | -0.03001 | -0.03294 | 0.03294 | 0.0004015 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 2.5 | 3 | 85 | iovdd | 0.112 | 0.08417 | 0.08455 | 0.006181 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 2.5 | 3 | 85 | iovss | 0.4602 | 0.2348 | 0.2385 | 0.07914 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 2.5 | 3 | 85 | pad | 0.202 | 0.09183 | 0.09361 | 0.01245 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 2.5 | 3 | 85 | vdd | 0.5262 | 0.1161 | 0.1161 | 0.01873 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 2.5 | 3 | 85 | vss | -0.6553 | -0.4975 | 0.5036 | 0.209 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 2.5 | 10 | 85 | c2p | 0.02523 | 0.003511 | 0.003533 | 5.055e-05 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 2.5 | 10 | 85 | c2p_en | -0.03001 | -0.03294 | 0.03294 | 0.0004015 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 2.5 | 10 | 85 | iovdd | 0.111 | 0.08266 | 0.08304 | 0.00605 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 2.5 | 10 | 85 | iovss | 0.3835 | 0.201 | 0.204 | 0.05717 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 2.5 | 10 | 85 | pad | 0.2505 | 0.1274 | 0.1294 | 0.02385 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 2.5 | 10 | 85 | vdd | 0.5262 | 0.1161 | 0.1161 | 0.01874 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 2.5 | 10 | 85 | vss | -0.6559 | -0.4977 | 0.5039 | 0.2094 | 0 |
| sg13g2_IOPadInOut30mA.01c2p.c2p_en1 | 0.02 | 1 | 25 | c2p | 1.591 | 0.03964 | 0.03964 | 0.04268 | 5.25e-23 |
| sg13g2_IOPadInOut30mA.01c2p.c2p_en1 | 0.02 | 1 | 25 | c2p_en | 0.459 | 0.009063 | 0.0105 | 0.002009 | 1.32e-22 |
| sg13g2_IOPadInOut30mA.01c2p.c2p_en1 | 0.02 | 1 | 25 | iovdd | 7.861 | 5.046 | 5.047 | 22.29 | 3.17e-06 |
| sg13g2_IOPadInOut30mA.01c2p.c2p_en1 | 0.02 | 1 | 25 | iovss | 0.9014 | 0.1401 | 0.5818 | 0.3059 | -1.6e-07 |
| sg13g2_IOPadInOut30mA.01c2p.c2p_en1 | 0.02 | 1 | 25 | pad | -6.15 | -2.527 | 2.555 | 11.05 | -2.12e-06 |
| sg13g2_IOPadInOut30mA.01c2p.c2p_en1 | 0.02 | 1 | 25 | vdd | 1.03 | 0.03373 | 0.08414 | 0.03962 | -2.6e-08 |
| sg13g2_IOPadInOut30mA.01c2p.c2p_en1 | 0.02 | 1 | 25 | vss | -2.243 | -2.741 | 2.741 | 3.189 | -8.63e-07 |
| sg13g2_IOPadInOut30mA.01c2p.c2p_en1 | 0.02 | 3 | 25 | c2p | 1.591 | 0.03966 | 0.03966 | 0.04268 | 8.43e-24 |
| sg13g2_IOPadInOut30mA.01c2p.c2p_en1 | 0.02 | 3 | 25 | c2p_en | 0.4616 | 0.009056 | 0.0105 | 0.002007 | 2.12e-23 |
| sg13g2_IOPadInOut30mA.01c2p.c2p_en1 | 0.02 | 3 | 25 | iovdd | 14.12 | 11.59 | 11.59 | 107.4 | 1.4e-06 |
| sg13g2_IOPadInOut30mA.01c2p.c2p_en1 | 0.02 | 3 | 25 | iovss | 0.8284 | 0.2022 | 0.5855 | 0.2633 | -2.56e-08 |
| sg13g2_IOPadInOut30mA.01c2p.c2p_en1 | 0.02 | 3 | 25 | pad | -12.85 | -9.127 | 9.216 | 82.8 | -1.23e-06 |
| sg13g2_IOPadInOut30mA.01c2p.c2p_en1 | 0.02 | 3 | 25 | vdd | 1.03 | 0.03373 | 0.08725 | 0.03937 | -4.18e-09 |
| sg13g2_IOPadInOut30mA.01c2p.c2p_en1 | 0.02 | 3 | 25 | vss | -2.243 | -2.743 | 2.743 | 3.086 | -1.39e-07 |
| sg13g2_IOPadInOut30mA.01c2p.c2p_en1 | 0.02 | 10 | 25 | c2p | 1.591 | 0.03962 | 0.03962 | 0.04268 | 1.86e-18 |
| sg13g2_IOPadInOut30mA.01c2p.c2p_en1 | 0.02 | 10 | 25 | c2p_en | 0.4616 | 0.009056 | 0.0105 | 0.002007 | 4.68e-18 |
| sg13g2_IOPadInOut30mA.01c2p.c2p_en1 | 0.02 | 10 | 25 | iovdd | 22.27 | 34.64 | 34.64 | 544.6 | 0.999 |
| sg13g2_IOPadInOut30mA.01c2p.c2p_en1 | 0.02 | 10 | 25 | iovss | 0.674 | 0.1762 | 0.6161 | 0.2045 | -0.00566 |
| sg13g2_IOPadInOut30mA.01c2p.c2p_en1 | 0.02 | 10 | 25 | pad | -21.63 | -32.23 | 32.43 | 500 | -0.962 |
| sg13g2_IOPadInOut30mA.01c2p.c2p_en1 | 0.02 | 10 | 25 | vdd | 1.031 | 0.03417 | 0.09017 | 0.039 | -0.000923 |
| sg13g2_IOPadInOut30mA.01c2p.c2p_en1 | 0.02 | 10 | 25 | vss | -2.243 | -2.672 | 2.672 | 2.863 | -0.0307 |
| sg13g2_IOPadInOut30mA.01c2p.c2p_en1 | 0.33 | 1 | 25 | c2p | 0.1611 | 0.04001 | 0.04001 | 0.004232 | 5.07e-23 |
| sg13g2_IOPadInOut30mA.01c2p.c2p_en1 | 0.33 | 1 | 25 | c2p_en | 0.09554 | 0.009501 | 0.0101 | 0.0005892 | 1.28e-22 |
| sg13g2_IOPadInOut30mA.01c2p.c2p_en1 | 0.33 | 1 | 25 | iovdd | 7.877 | 5.055 | 5.056 | 22.4 | 3.07e-06 |
| sg13g2_IOPadInOut30mA.01c2p.c2p_en1 | 0.33 | 1 | 25 | iovss | 0.8973 | 0.1295 | 0.582 | 0.3058 | -1.54e-07 |
| sg13g2_IOPadInOut30mA.01c2p.c2p_en1 | 0.33 | 1 | 25 | pad | -6.162 | -2.527 | 2.555 | 11.08 | -2.05e-06 |
| sg13g2_IOPadInOut30mA.01c2p.c2p_en1 | 0.33 | 1 | 25 | vdd | 0.8186 | 0.03277 | 0.08024 | 0.02379 | -2.51e-08 |
| sg13g2_IOPadInOut30mA.01c2p.c2p_en1 | 0.33 | 1 | 25 | vss | -1.799 | -2.739 | 2.739 | 3.144 | -8.35e-07 |
| sg13g2_IOPadInOut30mA.01c2p.c2p_en1 | 0.33 | 3 | 25 | c2p | 0.1611 | 0.04005 | 0.04005 | 0.004232 | 8.28e-24 |
| sg13g2_IOPadInOut30mA.01c2p.c2p_en1 | 0.33 | 3 | 25 | c2p_en | 0.09554 | 0.009501 | 0.0101 | 0.0005892 | 2.08e-23 |
| sg13g2_IOPadInOut30mA.01c2p.c2p_en1 | 0.33 | 3 | 25 | iovdd | 14.13 | 11.59 | 11.59 | 107.5 | 1.38e-06 |
| sg13g2_IOPadInOut30mA.01c2p.c2p_en1 | 0.33 | 3 | 25 | iovss | 0.8256 | 0.1971 | 0.5802 | 0.2595 | -2.52e-08 |
| sg13g2_IOPadInOut30mA.01c2p.c2p_en1 | 0.33 | 3 | 25 | pad | -12.86 | -9.127 | 9.214 | 82.84 | -1.21e-06 |
| sg13g2_IOPadInOut30mA.01c2p.c2p_en1 | 0.33 | 3 | 25 | vdd | 0.8186 | 0.03277 | 0.08337 | 0.02353 | -4.1e-09 |
| sg13g2_IOPadInOut30mA.01c2p.c2p_en1 | 0.33 | 3 | 25 | vss | -1.797 | -2.741 | 2.741 | 3.041 | -1.36e-07 |
| sg13g2_IOPadInOut30mA.01c2p.c2p_en1 | 0.33 | 10 | 25 | c2p | 0.1611 | 0.04001 | 0.04001 | 0.004232 | 1.87e-18 |
| sg13g2_IOPadInOut30mA.01c2p.c2p_en1 | 0.33 | 10 | 25 | c2p_en | 0.09554 | 0.009501 | 0.0101 | 0.0005892 | 4.71e-18 |
| sg13g2_IOPadInOut30mA.01c2p.c2p_en1 | 0.33 | 10 | 25 | iovdd | 22.28 | 34.64 | 34.64 | 544.7 | 1 |
| sg13g2_IOPadInOut30mA.01c2p.c2p_en1 | 0.33 | 10 | 25 | iovss | 0.6722 | 0.1742 | 0.613 | 0.2023 | -0.00569 |
| sg13g2_IOPadInOut30mA.01c2p.c2p_en1 | 0.33 | 10 | 25 | pad | -21.63 | -32.23 | 32.42 | 500 | -0.967 |
| sg13g2_IOPadInOut30mA.01c2p.c2p_en1 | 0.33 | 10 | 25 | vdd | 0.8185 | 0.03321 | 0.08629 | 0.02317 | -0.000928 |
| sg13g2_IOPadInOut30mA.01c2p.c2p_en1 | 0.33 | 10 | 25 | vss | -1.796 | -2.67 | 2.67 | 2.818 | -0.0308 |
| sg13g2_IOPadInOut30mA.01c2p.c2p_en1 | 2.5 | 1 | 25 | c2p | 0.0431 | 0.04001 | 0.04001 | 0.0006438 | 5.29e-23 |
| sg13g2_IOPadInOut30mA.01c2p.c2p_en1 | 2.5 | 1 | 25 | c2p_en | 0.03838 | 0.0095 | 0.00992 | 0.0001765 | 1.33e-22 |
| sg13g2_IOPadInOut30mA.01c2p.c2p_en1 | 2.5 | 1 | 25 | iovdd | 7.853 | 5.039 | 5.04 | 22.24 | 3.2e-06 |
| sg13g2_IOPadInOut30mA.01c2p.c2p_en1 | 2.5 | 1 | 25 | iovss | 0.9036 | 0.145 | 0.5812 | 0.3063 | -1.61e-07 |
| sg13g2_IOPadInOut30mA.01c2p.c2p_en1 | 2.5 | 1 | 25 | pad | -6.144 | -2.527 | 2.555 | 11.04 | -2.14e-06 |
| sg13g2_IOPadInOut30mA.01c2p.c2p_en1 | 2.5 | 1 | 25 | vdd | 0.381 | 0.08364 | 0.1299 | 0.02006 | -2.62e-08 |
| sg13g2_IOPadInOut30mA.01c2p.c2p_en1 | 2.5 | 1 | 25 | vss | -1.805 | -2.789 | 2.789 | 3.143 | -8.7e-07 |
| sg13g2_IOPadInOut30mA.01c2p.c2p_en1 | 2.5 | 3 | 25 | c2p | 0.0431 | 0.04005 | 0.04005 | 0.000644 | 8.53e-24 |
| sg13g2_IOPadInOut30mA.01c2p.c2p_en1 | 2.5 | 3 | 25 | c2p_en | 0.03839 | 0.009498 | 0.009918 | 0.0001765 | 2.14e-23 |
| sg13g2_IOPadInOut30mA.01c2p.c2p_en1 | 2.5 | 3 | 25 | iovdd | 14.12 | 11.58 | 11.58 | 107.3 | 1.42e-06 |
| sg13g2_IOPadInOut30mA.01c2p.c2p_en1 | 2.5 | 3 | 25 | iovss | 0.8299 | 0.2054 | 0.5875 | 0.2653 | -2.59e-08 |
| sg13g2_IOPadInOut30mA.01c2p.c2p_en1 | 2.5 | 3 | 25 | pad | -12.85 | -9.127 | 9.216 | 82.77 | -1.25e-06 |
| sg13g2_IOPadInOut30mA.01c2p.c2p_en1 | 2.5 | 3 | 25 | vdd | 0.381 | 0.08365 | 0.133 | 0.01979 | -4.23e-09 |
| sg13g2_IOPadInOut30mA.01c2p.c2p_en1 | 2.5 | 3 | 25 | vss | -1.803 | -2.791 | 2.791 | 3.041 | -1.4e-07 |
| sg13g2_IOPadInOut30mA.01c2p.c2p_en1 | 2.5 | 10 | 25 | c2p | 0.0431 | 0.04 | 0.04 | 0.000644 | 1.87e-18 |
| sg13g2_IOPadInOut30mA.01c2p.c2p_en1 | 2.5 | 10 | 25 | c2p_en | 0.03839 | 0.009498 | 0.009918 | 0.0001765 | 4.69e-18 |
| sg13g2_IOPadInOut30mA.01c2p.c2p_en1 | 2.5 | 10 | 25 | iovdd | 22.27 | 34.64 | 34.64 | 544.6 | 1 |
| sg13g2_IOPadInOut30mA.01c2p.c2p_en1 | 2.5 | 10 | 25 | iovss | 0.6749 | 0.1775 | 0.6171 | 0.2056 | -0.00568 |
| sg13g2_IOPadInOut30mA.01c2p.c2p_en1 | 2.5 | 10 | 25 | pad | -21.63 | -32.23 | 32.43 | 500 | -0.964 |
| sg13g2_IOPadInOut30mA.01c2p.c2p_en1 | 2.5 | 10 | 25 | vdd | 0.381 | 0.08407 | 0.136 | 0.01942 | -0.000925 |
| sg13g2_IOPadInOut30mA.01c2p.c2p_en1 | 2.5 | 10 | 25 | vss | -1.801 | -2.72 | 2.72 | 2.818 | -0.0307 |
| sg13g2_IOPadInOut30mA.01c2p.c2p_en1 | 0.02 | 1 | 85 | c2p | 1.541 | 0.03978 | 0.03978 | 0.04241 | -3.56e-23 |
| sg13g2_IOPadInOut30mA.01c2p.c2p_en1 | 0.02 | 1 | 85 | c2p_en | 0.428 | 0.009063 | 0.01036 | 0.00184 | -8.86e-23 |
| sg13g2_IOPadInOut30mA.01c2p.c2p_en1 | 0.02 | 1 | 85 | iovdd | 6.996 | 5.109 | 5.109 | 20.3 | -9.9e-07 |
| sg13g2_IOPadInOut30mA.01c2p.c2p_en1 | 0.02 | 1 | 85 | iovss | 0.7617 | 0.1044 | 0.5976 | 0.2676 | 5.12e-08 |
| sg13g2_IOPadInOut30mA.01c2p.c2p_en1 | 0.02 | 1 | 85 | pad | -5.392 | -2.527 | 2.556 | 9.673 | 6.62e-07 |
| sg13g2_IOPadInOut30mA.01c2p.c2p_en1 | 0.02 | 1 | 85 | vdd | 0.9927 | 0.03464 | 0.08511 | 0.03826 | 8.04e-09 |
| sg13g2_IOPadInOut30mA.01c2p.c2p_en1 | 0.02 | 1 | 85 | vss | -2.144 | -2.768 | 2.768 | 2.865 | 2.68e-07 |
| sg13g2_IOPadInOut30mA.01c2p.c2p_en1 | 0.33 | 1 | 85 | c2p | 0.157 | 0.0401 | 0.0401 | 0.004198 | 5.95e-25 |
| sg13g2_IOPadInOut30mA.01c2p.c2p_en1 | 0.33 | 1 | 85 | c2p_en | 0.08735 | 0.009454 | 0.009963 | 0.0005413 | 1.48e-24 |
| sg13g2_IOPadInOut30mA.01c2p.c2p_en1 | 0.33 | 1 | 85 | iovdd | 7.011 | 5.117 | 5.118 | 20.41 | 1.65e-08 |
| sg13g2_IOPadInOut30mA.01c2p.c2p_en1 | 0.33 | 1 | 85 | iovss | 0.7574 | 0.09222 | 0.5986 | 0.2688 | -8.55e-10 |
| sg13g2_IOPadInOut30mA.01c2p.c2p_en1 | 0.33 | 1 | 85 | pad | -5.404 | -2.527 | 2.555 | 9.695 | -1.1e-08 |
| sg13g2_IOPadInOut30mA.01c2p.c2p_en1 | 0.33 | 1 | 85 | vdd | 0.7833 | 0.03644 | 0.08248 | 0.0235 | -1.34e-10 |
| sg13g2_IOPadInOut30mA.01c2p.c2p_en1 | 0.33 | 1 | 85 | vss | -1.607 | -2.767 | 2.767 | 2.823 | -4.47e-09 |
| sg13g2_IOPadInOut30mA.01c2p.c2p_en1 | 2.5 | 1 | 85 | c2p | 0.04105 | 0.0401 | 0.0401 | 0.0006305 | 3.28e-24 |
| sg13g2_IOPadInOut30mA.01c2p.c2p_en1 | 2.5 | 1 | 85 | c2p_en | 0.03634 | 0.009451 | 0.00977 | 0.0001633 | 8.15e-24 |
| sg13g2_IOPadInOut30mA.01c2p.c2p_en1 | 2.5 | 1 | 85 | iovdd | 6.976 | 5.089 | 5.09 | 20.16 | 9.1e-08 |
| sg13g2_IOPadInOut30mA.01c2p.c2p_en1 | 2.5 | 1 | 85 | iovss | 0.7679 | 0.1184 | 0.5945 | 0.2676 | -4.71e-09 |
| sg13g2_IOPadInOut30mA.01c2p.c2p_en1 | 2.5 | 1 | 85 | pad | -5.375 | -2.527 | 2.556 | 9.638 | -6.09e-08 |
| sg13g2_IOPadInOut30mA.01c2p.c2p_en1 | 2.5 | 1 | 85 | vdd | 0.4225 | 0.1212 | 0.165 | 0.02906 | -7.4e-10 |
| sg13g2_IOPadInOut30mA.01c2p.c2p_en1 | 2.5 | 1 | 85 | vss | -1.611 | -2.85 | 2.85 | 2.829 | -2.47e-08 |
| sg13g2_IOPadInOut30mA.10c2p.c2p_en1 | 0.02 | 1 | 25 | c2p | -1.389 | -0.03988 | 0.03988 | 0.03786 | -2.21e-22 |
| sg13g2_IOPadInOut30mA.10c2p.c2p_en1 | 0.02 | 1 | 25 | c2p_en | -0.294 | -0.008919 | 0.01019 | 0.001517 | -4.89e-23 |
| sg13g2_IOPadInOut30mA.10c2p.c2p_en1 | 0.02 | 1 | 25 | iovdd | 17.63 | 16.91 | 16.91 | 208.1 | 2.23e-06 |
| sg13g2_IOPadInOut30mA.10c2p.c2p_en1 | 0.02 | 1 | 25 | iovss | -21.16 | -19.32 | 19.33 | 282.2 | -1.02e-05 |
| sg13g2_IOPadInOut30mA.10c2p.c2p_en1 | 0.02 | 1 | 25 | pad | 3.859 | 2.529 | 2.553 | 5.879 | 7.84e-06 |
| sg13g2_IOPadInOut30mA.10c2p.c2p_en1 | 0.02 | 1 | 25 | vdd | 1.636 | 0.1408 | 0.1408 | 0.06504 | 1.12e-07 |
| sg13g2_IOPadInOut30mA.10c2p.c2p_en1 | 0.02 | 1 | 25 | vss | 0.7197 | -0.205 | 0.2516 | 0.06919 | 2.45e-08 |
| sg13g2_IOPadInOut30mA.10c2p.c2p_en1 | 0.02 | 3 | 25 | c2p | -1.389 | -0.03988 | 0.03988 | 0.03786 | -1.05e-21 |
| sg13g2_IOPadInOut30mA.10c2p.c2p_en1 | 0.02 | 3 | 25 | c2p_en | -0.294 | -0.008919 | 0.01019 | 0.001517 | -2.33e-22 |
| sg13g2_IOPadInOut30mA.10c2p.c2p_en1 | 0.02 | 3 | 25 | iovdd | 15.08 | 14.94 | 14.94 | 157.9 | 1.06e-05 |
| sg13g2_IOPadInOut30mA.10c2p.c2p_en1 | 0.02 | 3 | 25 | iovss | -23.51 | -23.96 | 23.96 | 415 | -0.000146 |
| sg13g2_IOPadInOut30mA.10c2p.c2p_en1 | 0.02 | 3 | 25 | pad | 10.19 | 9.129 | 9.196 | 62.85 | 0.000135 |
| sg13g2_IOPadInOut30mA.10c2p.c2p_en1 | 0.02 | 3 | 25 | vdd | 1.636 | 0.1401 | 0.1401 | 0.06495 | 5.31e-07 |
| sg13g2_IOPadInOut30mA.10c2p.c2p_en1 | 0.02 | 3 | 25 | vss | 0.7196 | -0.2042 | 0.2498 | 0.06906 | 1.16e-07 |
| sg13g2_IOPadInOut30mA.10c2p.c2p_en1 | 0.02 | 10 | 25 | c2p | -1.389 | -0.03987 | 0.03987 | 0.03786 | -3.37e-18 |
| sg13g2_IOPadInOut30mA.10c2p.c2p_en1 | 0.02 | 10 | 25 | c2p_en | -0.294 | -0.008901 | 0.01017 | 0.001517 | -7.45e-19 |
| sg13g2_IOPadInOut30mA.10c2p.c2p_en1 | 0.02 | 10 | 25 | iovdd | 10.78 | 11.15 | 11.15 | 82.42 | 0.034 |
| sg13g2_IOPadInOut30mA.10c2p.c2p_en1 | 0.02 | 10 | 25 | iovss | -26.57 | -43.27 | 43.27 | 899.4 | -1.56 |
| sg13g2_IOPadInOut30mA.10c2p.c2p_en1 | 0.02 | 10 | 25 | pad | 20.73 | 32.23 | 32.35 | 489.4 | 1.52 |
| sg13g2_IOPadInOut30mA.10c2p.c2p_en1 | 0.02 | 10 | 25 | vdd | 1.636 | 0.1171 | 0.1171 | 0.06364 | 0.0017 |
| sg13g2_IOPadInOut30mA.10c2p.c2p_en1 | 0.02 | 10 | 25 | vss | 0.7197 | -0.1809 | 0.2246 | 0.0676 | 0.000373 |
| sg13g2_IOPadInOut30mA.10c2p.c2p_en1 | 0.33 | 1 | 25 | c2p | -0.1343 | -0.03998 | 0.03998 | 0.003917 | 4.2e-22 |
| sg13g2_IOPadInOut30mA.10c2p.c2p_en1 | 0.33 | 1 | 25 | c2p_en | -0.07779 | -0.009079 | 0.009167 | 0.0004479 | 9.29e-23 |
| sg13g2_IOPadInOut30mA.10c2p.c2p_en1 | 0.33 | 1 | 25 | iovdd | 17.83 | 17.26 | 17.26 | 215.2 | -4.24e-06 |
| sg13g2_IOPadInOut30mA.10c2p.c2p_en1 | 0.33 | 1 | 25 | iovss | -21.29 | -19.68 | 19.68 | 289.7 | 1.94e-05 |
| sg13g2_IOPadInOut30mA.10c2p.c2p_en1 | 0.33 | 1 | 25 | pad | 3.792 | 2.529 | 2.552 | 5.78 | -1.49e-05 |
| sg13g2_IOPadInOut30mA.10c2p.c2p_en1 | 0.33 | 1 | 25 | vdd | 0.6886 | 0.1409 | 0.1409 | 0.03685 | -2.12e-07 |
| sg13g2_IOPadInOut30mA.10c2p.c2p_en1 | 0.33 | 1 | 25 | vss | -0.5881 | -0.2047 | 0.2449 | 0.0542 | -4.65e-08 |
| sg13g2_IOPadInOut30mA.10c2p.c2p_en1 | 0.33 | 3 | 25 | c2p | -0.1343 | -0.03998 | 0.03998 | 0.003917 | 2.14e-23 |
| sg13g2_IOPadInOut30mA.10c2p.c2p_en1 | 0.33 | 3 | 25 | c2p_en | -0.07779 | -0.009079 | 0.009167 | 0.0004479 | 4.72e-24 |
| sg13g2_IOPadInOut30mA.10c2p.c2p_en1 | 0.33 | 3 | 25 | iovdd | 15.28 | 15.27 | 15.27 | 163.7 | -2.15e-07 |
| sg13g2_IOPadInOut30mA.10c2p.c2p_en1 | 0.33 | 3 | 25 | iovss | -23.59 | -24.28 | 24.29 | 422.5 | 2.96e-06 |
| sg13g2_IOPadInOut30mA.10c2p.c2p_en1 | 0.33 | 3 | 25 | pad | 10.07 | 9.129 | 9.192 | 62.1 | -2.73e-06 |
| sg13g2_IOPadInOut30mA.10c2p.c2p_en1 | 0.33 | 3 | 25 | vdd | 0.6886 | 0.1402 | 0.1402 | 0.03676 | -1.08e-08 |
| sg13g2_IOPadInOut30mA.10c2p.c2p_en1 | 0.33 | 3 | 25 | vss | -0.5882 | -0.2039 | 0.2432 | 0.05408 | -2.36e-09 |
| sg13g2_IOPadInOut30mA.10c2p.c2p_en1 | 0.33 | 10 | 25 | c2p | -0.1343 | -0.03996 | 0.03996 | 0.003917 | -3.44e-18 |
| sg13g2_IOPadInOut30mA.10c2p.c2p_en1 | 0.33 | 10 | 25 | c2p_en | -0.07779 | -0.009059 | 0.009147 | 0.0004479 | -7.61e-19 |
| sg13g2_IOPadInOut30mA.10c2p.c2p_en1 | 0.33 | 10 | 25 | iovdd | 10.95 | 11.41 | 11.41 | 85.81 | 0.0347 |
| sg13g2_IOPadInOut30mA.10c2p.c2p_en1 | 0.33 | 10 | 25 | iovss | -26.6 | -43.53 | 43.53 | 906.4 | -1.59 |
| sg13g2_IOPadInOut30mA.10c2p.c2p_en1 | 0.33 | 10 | 25 | pad | 20.64 | 32.23 | 32.34 | 486.8 | 1.55 |
| sg13g2_IOPadInOut30mA.10c2p.c2p_en1 | 0.33 | 10 | 25 | vdd | 0.6886 | 0.117 | 0.117 | 0.03547 | 0.00174 |
| sg13g2_IOPadInOut30mA.10c2p.c2p_en1 | 0.33 | 10 | 25 | vss | -0.5882 | -0.1804 | 0.2179 | 0.05261 | 0.000381 |
| sg13g2_IOPadInOut30mA.10c2p.c2p_en1 | 2.5 | 1 | 25 | c2p | -0.03598 | -0.03996 | 0.03996 | 0.0006174 | 1.66e-21 |
| sg13g2_IOPadInOut30mA.10c2p.c2p_en1 | 2.5 | 1 | 25 | c2p_en | -0.02335 | -0.009065 | 0.009075 | 0.0001388 | 3.67e-22 |
| sg13g2_IOPadInOut30mA.10c2p.c2p_en1 | 2.5 | 1 | 25 | iovdd | 17.7 | 17.04 | 17.04 | 210.7 | -1.67e-05 |
| sg13g2_IOPadInOut30mA.10c2p.c2p_en1 | 2.5 | 1 | 25 | iovss | -21.21 | -19.46 | 19.46 | 284.9 | 7.65e-05 |
| sg13g2_IOPadInOut30mA.10c2p.c2p_en1 | 2.5 | 1 | 25 | pad | 3.834 | 2.529 | 2.553 | 5.841 | -5.88e-05 |
| sg13g2_IOPadInOut30mA.10c2p.c2p_en1 | 2.5 | 1 | 25 | vdd | 0.3265 | 0.1926 | 0.1926 | 0.02522 | -8.37e-07 |
| sg13g2_IOPadInOut30mA.10c2p.c2p_en1 | 2.5 | 1 | 25 | vss | -0.3197 | -0.2587 | 0.2961 | 0.05372 | -1.83e-07 |
| sg13g2_IOPadInOut30mA.10c2p.c2p_en1 | 2.5 | 3 | 25 | c2p | -0.03598 | -0.03996 | 0.03996 | 0.0006174 | 1.55e-21 |
| sg13g2_IOPadInOut30mA.10c2p.c2p_en1 | 2.5 | 3 | 25 | c2p_en | -0.02335 | -0.009065 | 0.009076 | 0.0001388 | 3.42e-22 |
| sg13g2_IOPadInOut30mA.10c2p.c2p_en1 | 2.5 | 3 | 25 | iovdd | 15.15 | 15.06 | 15.06 | 160 | -1.56e-05 |
| sg13g2_IOPadInOut30mA.10c2p.c2p_en1 | 2.5 | 3 | 25 | iovss | -23.54 | -24.08 | 24.08 | 417.7 | 0.000214 |
| sg13g2_IOPadInOut30mA.10c2p.c2p_en1 | 2.5 | 3 | 25 | pad | 10.15 | 9.129 | 9.194 | 62.58 | -0.000198 |
| sg13g2_IOPadInOut30mA.10c2p.c2p_en1 | 2.5 | 3 | 25 | vdd | 0.3264 | 0.1919 | 0.1919 | 0.0251 | -7.79e-07 |
| sg13g2_IOPadInOut30mA.10c2p.c2p_en1 | 2.5 | 3 | 25 | vss | -0.3197 | -0.2579 | 0.294 | 0.05359 | -1.71e-07 |
| sg13g2_IOPadInOut30mA.10c2p.c2p_en1 | 2.5 | 10 | 25 | c2p | -0.03598 | -0.03994 | 0.03994 | 0.0006175 | -3.34e-18 |
| sg13g2_IOPadInOut30mA.10c2p.c2p_en1 | 2.5 | 10 | 25 | c2p_en | -0.02335 | -0.009033 | 0.009044 | 0.0001389 | -7.39e-19 |
| sg13g2_IOPadInOut30mA.10c2p.c2p_en1 | 2.5 | 10 | 25 | iovdd | 10.82 | 11.21 | 11.21 | 83.18 | 0.0337 |
| sg13g2_IOPadInOut30mA.10c2p.c2p_en1 | 2.5 | 10 | 25 | iovss | -26.57 | -43.33 | 43.33 | 901 | -1.55 |
| sg13g2_IOPadInOut30mA.10c2p.c2p_en1 | 2.5 | 10 | 25 | pad | 20.71 | 32.23 | 32.35 | 488.7 | 1.51 |
| sg13g2_IOPadInOut30mA.10c2p.c2p_en1 | 2.5 | 10 | 25 | vdd | 0.3265 | 0.1688 | 0.1688 | 0.02377 | 0.00169 |
| sg13g2_IOPadInOut30mA.10c2p.c2p_en1 | 2.5 | 10 | 25 | vss | -0.3197 | -0.2344 | 0.2679 | 0.05212 | 0.00037 |
| sg13g2_IOPadInOut30mA.10c2p.c2p_en1 | 0.02 | 10 | 85 | c2p | -1.361 | -0.03996 | 0.03996 | 0.03784 | -9.17e-18 |
| sg13g2_IOPadInOut30mA.10c2p.c2p_en1 | 0.02 | 10 | 85 | c2p_en | -0.2823 | -0.00902 | 0.01023 | 0.00145 | -4.36e-18 |
| sg13g2_IOPadInOut30mA.10c2p.c2p_en1 | 0.02 | 10 | 85 | iovdd | 9.366 | 11.11 | 11.11 | 71.11 | 0.0351 |
| sg13g2_IOPadInOut30mA.10c2p.c2p_en1 | 0.02 | 10 | 85 | iovss | -22.81 | -43.23 | 43.23 | 765.6 | -1.61 |
| sg13g2_IOPadInOut30mA.10c2p.c2p_en1 | 0.02 | 10 | 85 | pad | 17.58 | 32.23 | 32.34 | 414.9 | 1.57 |
| sg13g2_IOPadInOut30mA.10c2p.c2p_en1 | 0.02 | 10 | 85 | vdd | 1.595 | 0.1199 | 0.1199 | 0.0656 | 0.00175 |
| sg13g2_IOPadInOut30mA.10c2p.c2p_en1 | 0.02 | 10 | 85 | vss | 0.706 | -0.1825 | 0.2257 | 0.06387 | 0.000402 |
| sg13g2_IOPadInOut30mA.10c2p.c2p_en1 | 0.33 | 10 | 85 | c2p | -0.1324 | -0.04001 | 0.04001 | 0.003908 | -9.33e-18 |
| sg13g2_IOPadInOut30mA.10c2p.c2p_en1 | 0.33 | 10 | 85 | c2p_en | -0.07548 | -0.009165 | 0.009247 | 0.00044 | -4.43e-18 |
| sg13g2_IOPadInOut30mA.10c2p.c2p_en1 | 0.33 | 10 | 85 | iovdd | 9.508 | 11.36 | 11.36 | 73.96 | 0.0357 |
| sg13g2_IOPadInOut30mA.10c2p.c2p_en1 | 0.33 | 10 | 85 | iovss | -22.84 | -43.48 | 43.48 | 771.4 | -1.64 |
| sg13g2_IOPadInOut30mA.10c2p.c2p_en1 | 0.33 | 10 | 85 | pad | 17.5 | 32.23 | 32.34 | 412.7 | 1.6 |
| sg13g2_IOPadInOut30mA.10c2p.c2p_en1 | 0.33 | 10 | 85 | vdd | 0.6851 | 0.1223 | 0.1223 | 0.03901 | 0.00178 |
| sg13g2_IOPadInOut30mA.10c2p.c2p_en1 | 0.33 | 10 | 85 | vss | -0.5813 | -0.1845 | 0.22 | 0.04942 | 0.000409 |
| sg13g2_IOPadInOut30mA.10c2p.c2p_en1 | 2.5 | 10 | 85 | c2p | -0.03534 | -0.03999 | 0.03999 | 0.0006109 | -9.02e-18 |
| sg13g2_IOPadInOut30mA.10c2p.c2p_en1 | 2.5 | 10 | 85 | c2p_en | -0.02305 | -0.009142 | 0.009151 | 0.0001327 | -4.29e-18 |
| sg13g2_IOPadInOut30mA.10c2p.c2p_en1 | 2.5 | 10 | 85 | iovdd | 9.33 | 11.05 | 11.05 | 70.41 | 0.0346 |
| sg13g2_IOPadInOut30mA.10c2p.c2p_en1 | 2.5 | 10 | 85 | iovss | -22.81 | -43.17 | 43.17 | 764.2 | -1.58 |
| sg13g2_IOPadInOut30mA.10c2p.c2p_en1 | 2.5 | 10 | 85 | pad | 17.6 | 32.23 | 32.35 | 415.4 | 1.55 |
| sg13g2_IOPadInOut30mA.10c2p.c2p_en1 | 2.5 | 10 | 85 | vdd | 0.3796 | 0.2076 | 0.2076 | 0.03734 | 0.00172 |
| sg13g2_IOPadInOut30mA.10c2p.c2p_en1 | 2.5 | 10 | 85 | vss | -0.3679 | -0.2725 | 0.3034 | 0.05933 | 0.000395 |
| sg13g2_IOPadInOut30mA.01c2p_en.c2p1 | 0.02 | 1 | 25 | c2p | 0.1634 | 0.00379 | 0.004795 | 0.0003637 | 1.12e-21 |
| sg13g2_IOPadInOut30mA.01c2p_en.c2p1 | 0.02 | 1 | 25 | c2p_en | 1.516 | 0.04077 | 0.04079 | 0.04065 | 2.8e-21 |
| sg13g2_IOPadInOut30mA.01c2p_en.c2p1 | 0.02 | 1 | 25 | iovdd | 7.488 | 4.721 | 4.722 | 19.72 | 6.74e-05 |
| sg13g2_IOPadInOut30mA.01c2p_en.c2p1 | 0.02 | 1 | 25 | iovss | -0.4871 | -0.2274 | 0.2325 | 0.07456 | -3.39e-06 |
| sg13g2_IOPadInOut30mA.01c2p_en.c2p1 | 0.02 | 1 | 25 | pad | -5.837 | -2.527 | 2.584 | 10.24 | -4.51e-05 |
| sg13g2_IOPadInOut30mA.01c2p_en.c2p1 | 0.02 | 1 | 25 | vdd | -0.6081 | 0.01257 | 0.06449 | 0.01701 | -5.52e-07 |
| sg13g2_IOPadInOut30mA.01c2p_en.c2p1 | 0.02 | 1 | 25 | vss | -1.806 | -2.023 | 2.023 | 1.61 | -1.83e-05 |
| sg13g2_IOPadInOut30mA.01c2p_en.c2p1 | 0.02 | 3 | 25 | c2p | 0.1634 | 0.003801 | 0.004806 | 0.0003637 | 2.73e-22 |
| sg13g2_IOPadInOut30mA.01c2p_en.c2p1 | 0.02 | 3 | 25 | c2p_en | 1.516 | 0.04077 | 0.04079 | 0.04065 | 6.87e-22 |
| sg13g2_IOPadInOut30mA.01c2p_en.c2p1 | 0.02 | 3 | 25 | iovdd | 13.94 | 11.32 | 11.32 | 103.9 | 4.54e-05 |
| sg13g2_IOPadInOut30mA.01c2p_en.c2p1 | 0.02 | 3 | 25 | iovss | -0.3342 | -0.2266 | 0.2283 | 0.04963 | -8.3e-07 |
| sg13g2_IOPadInOut30mA.01c2p_en.c2p1 | 0.02 | 3 | 25 | pad | -12.68 | -9.124 | 9.191 | 80.73 | -3.99e-05 |
| sg13g2_IOPadInOut30mA.01c2p_en.c2p1 | 0.02 | 3 | 25 | vdd | -0.6082 | 0.01255 | 0.06671 | 0.01676 | -1.35e-07 |
| sg13g2_IOPadInOut30mA.01c2p_en.c2p1 | 0.02 | 3 | 25 | vss | -1.806 | -2.024 | 2.024 | 1.528 | -4.49e-06 |
| sg13g2_IOPadInOut30mA.01c2p_en.c2p1 | 0.02 | 10 | 25 | c2p | 0.1633 | 0.003786 | 0.004792 | 0.0003636 | 1.72e-18 |
| sg13g2_IOPadInOut30mA.01c2p_en.c2p1 | 0.02 | 10 | 25 | c2p_en | 1.516 | 0.04077 | 0.04079 | 0.04065 | 4.31e-18 |
| sg13g2_IOPadInOut30mA.01c2p_en.c2p1 | 0.02 | 10 | 25 | iovdd | 22.21 | 34.35 | 34.36 | 539.1 | 0.92 |
| sg13g2_IOPadInOut30mA.01c2p_en.c2p1 | 0.02 | 10 | 25 | iovss | -0.1816 | -0.2622 | 0.2628 | 0.02213 | -0.00522 |
| sg13g2_IOPadInOut30mA.01c2p_en.c2p1 | 0.02 | 10 | 25 | pad | -21.54 | -32.2 | 32.27 | 494.8 | -0.886 |
| sg13g2_IOPadInOut30mA.01c2p_en.c2p1 | 0.02 | 10 | 25 | vdd | -0.6081 | 0.01309 | 0.06947 | 0.0164 | -0.00085 |
| sg13g2_IOPadInOut30mA.01c2p_en.c2p1 | 0.02 | 10 | 25 | vss | -1.806 | -1.944 | 1.944 | 1.307 | -0.0282 |
| sg13g2_IOPadInOut30mA.01c2p_en.c2p1 | 0.33 | 1 | 25 | c2p | 0.04142 | 0.003817 | 0.003883 | 8.928e-05 | 7.62e-22 |
| sg13g2_IOPadInOut30mA.01c2p_en.c2p1 | 0.33 | 1 | 25 | c2p_en | 0.2143 | 0.041 | 0.041 | 0.004726 | 1.92e-21 |
| sg13g2_IOPadInOut30mA.01c2p_en.c2p1 | 0.33 | 1 | 25 | iovdd | 7.489 | 4.721 | 4.721 | 19.72 | 4.61e-05 |
| sg13g2_IOPadInOut30mA.01c2p_en.c2p1 | 0.33 | 1 | 25 | iovss | -0.4866 | -0.227 | 0.2321 | 0.07432 | -2.32e-06 |
| sg13g2_IOPadInOut30mA.01c2p_en.c2p1 | 0.33 | 1 | 25 | pad | -5.837 | -2.527 | 2.584 | 10.24 | -3.08e-05 |
| sg13g2_IOPadInOut30mA.01c2p_en.c2p1 | 0.33 | 1 | 25 | vdd | 0.3858 | 0.01396 | 0.06284 | 0.008147 | -3.77e-07 |
| sg13g2_IOPadInOut30mA.01c2p_en.c2p1 | 0.33 | 1 | 25 | vss | -1.353 | -2.024 | 2.024 | 1.577 | -1.25e-05 |
| sg13g2_IOPadInOut30mA.01c2p_en.c2p1 | 0.33 | 3 | 25 | c2p | 0.04142 | 0.003825 | 0.003891 | 8.928e-05 | 2.71e-22 |
| sg13g2_IOPadInOut30mA.01c2p_en.c2p1 | 0.33 | 3 | 25 | c2p_en | 0.2143 | 0.041 | 0.041 | 0.004726 | 6.82e-22 |
| sg13g2_IOPadInOut30mA.01c2p_en.c2p1 | 0.33 | 3 | 25 | iovdd | 13.94 | 11.32 | 11.32 | 103.9 | 4.51e-05 |
| sg13g2_IOPadInOut30mA.01c2p_en.c2p1 | 0.33 | 3 | 25 | iovss | -0.3341 | -0.2264 | 0.2281 | 0.04955 | -8.25e-07 |
| sg13g2_IOPadInOut30mA.01c2p_en.c2p1 | 0.33 | 3 | 25 | pad | -12.68 | -9.124 | 9.191 | 80.73 | -3.97e-05 |
| sg13g2_IOPadInOut30mA.01c2p_en.c2p1 | 0.33 | 3 | 25 | vdd | 0.3858 | 0.01393 | 0.06509 | 0.007892 | -1.34e-07 |
| sg13g2_IOPadInOut30mA.01c2p_en.c2p1 | 0.33 | 3 | 25 | vss | -1.134 | -2.024 | 2.024 | 1.495 | -4.46e-06 |
| sg13g2_IOPadInOut30mA.01c2p_en.c2p1 | 0.33 | 10 | 25 | c2p | 0.04142 | 0.003811 | 0.003877 | 8.928e-05 | 1.74e-18 |
| sg13g2_IOPadInOut30mA.01c2p_en.c2p1 | 0.33 | 10 | 25 | c2p_en | 0.2143 | 0.041 | 0.041 | 0.004726 | 4.37e-18 |
| sg13g2_IOPadInOut30mA.01c2p_en.c2p1 | 0.33 | 10 | 25 | iovdd | 22.21 | 34.35 | 34.35 | 539.1 | 0.931 |
| sg13g2_IOPadInOut30mA.01c2p_en.c2p1 | 0.33 | 10 | 25 | iovss | -0.1815 | -0.2618 | 0.2624 | 0.02209 | -0.00528 |
| sg13g2_IOPadInOut30mA.01c2p_en.c2p1 | 0.33 | 10 | 25 | pad | -21.54 | -32.2 | 32.27 | 494.8 | -0.896 |
| sg13g2_IOPadInOut30mA.01c2p_en.c2p1 | 0.33 | 10 | 25 | vdd | 0.3858 | 0.01448 | 0.06784 | 0.007538 | -0.00086 |
| sg13g2_IOPadInOut30mA.01c2p_en.c2p1 | 0.33 | 10 | 25 | vss | -0.9422 | -1.944 | 1.944 | 1.275 | -0.0286 |
| sg13g2_IOPadInOut30mA.01c2p_en.c2p1 | 2.5 | 1 | 25 | c2p | 0.01263 | 0.003817 | 0.003825 | 2.787e-05 | 7.65e-22 |
| sg13g2_IOPadInOut30mA.01c2p_en.c2p1 | 2.5 | 1 | 25 | c2p_en | 0.04622 | 0.04101 | 0.04101 | 0.0007533 | 1.92e-21 |
| sg13g2_IOPadInOut30mA.01c2p_en.c2p1 | 2.5 | 1 | 25 | iovdd | 7.489 | 4.721 | 4.722 | 19.73 | 4.63e-05 |
| sg13g2_IOPadInOut30mA.01c2p_en.c2p1 | 2.5 | 1 | 25 | iovss | -0.4877 | -0.2281 | 0.2332 | 0.07486 | -2.33e-06 |
| sg13g2_IOPadInOut30mA.01c2p_en.c2p1 | 2.5 | 1 | 25 | pad | -5.837 | -2.527 | 2.584 | 10.24 | -3.1e-05 |
| sg13g2_IOPadInOut30mA.01c2p_en.c2p1 | 2.5 | 1 | 25 | vdd | 0.2228 | 0.07364 | 0.1213 | 0.0127 | -3.79e-07 |
| sg13g2_IOPadInOut30mA.01c2p_en.c2p1 | 2.5 | 1 | 25 | vss | -1.354 | -2.083 | 2.083 | 1.588 | -1.26e-05 |
| sg13g2_IOPadInOut30mA.01c2p_en.c2p1 | 2.5 | 3 | 25 | c2p | 0.01263 | 0.003826 | 0.003833 | 2.787e-05 | 2.71e-22 |
| sg13g2_IOPadInOut30mA.01c2p_en.c2p1 | 2.5 | 3 | 25 | c2p_en | 0.04622 | 0.04101 | 0.04101 | 0.0007533 | 6.81e-22 |
| sg13g2_IOPadInOut30mA.01c2p_en.c2p1 | 2.5 | 3 | 25 | iovdd | 13.94 | 11.32 | 11.32 | 103.9 | 4.5e-05 |
| sg13g2_IOPadInOut30mA.01c2p_en.c2p1 | 2.5 | 3 | 25 | iovss | -0.3336 | -0.2258 | 0.2275 | 0.04931 | -8.23e-07 |
| sg13g2_IOPadInOut30mA.01c2p_en.c2p1 | 2.5 | 3 | 25 | pad | -12.68 | -9.124 | 9.191 | 80.74 | -3.96e-05 |
| sg13g2_IOPadInOut30mA.01c2p_en.c2p1 | 2.5 | 3 | 25 | vdd | 0.2228 | 0.07363 | 0.124 | 0.01243 | -1.34e-07 |
| sg13g2_IOPadInOut30mA.01c2p_en.c2p1 | 2.5 | 3 | 25 | vss | -1.134 | -2.084 | 2.084 | 1.505 | -4.46e-06 |
| sg13g2_IOPadInOut30mA.01c2p_en.c2p1 | 2.5 | 10 | 25 | c2p | 0.01263 | 0.003812 | 0.003819 | 2.787e-05 | 1.74e-18 |
| sg13g2_IOPadInOut30mA.01c2p_en.c2p1 | 2.5 | 10 | 25 | c2p_en | 0.04622 | 0.04101 | 0.04101 | 0.0007533 | 4.37e-18 |
| sg13g2_IOPadInOut30mA.01c2p_en.c2p1 | 2.5 | 10 | 25 | iovdd | 22.21 | 34.35 | 34.35 | 539.1 | 0.933 |
| sg13g2_IOPadInOut30mA.01c2p_en.c2p1 | 2.5 | 10 | 25 | iovss | -0.1815 | -0.2615 | 0.2621 | 0.02203 | -0.00529 |
| sg13g2_IOPadInOut30mA.01c2p_en.c2p1 | 2.5 | 10 | 25 | pad | -21.54 | -32.2 | 32.27 | 494.8 | -0.898 |
| sg13g2_IOPadInOut30mA.01c2p_en.c2p1 | 2.5 | 10 | 25 | vdd | 0.2228 | 0.07417 | 0.1268 | 0.01207 | -0.000862 |
| sg13g2_IOPadInOut30mA.01c2p_en.c2p1 | 2.5 | 10 | 25 | vss | -0.9496 | -2.004 | 2.004 | 1.285 | -0.0286 |
| sg13g2_IOPadInOut30mA.01c2p_en.c2p0 | 0.02 | 10 | 25 | c2p | -0.07947 | -0.004478 | 0.00589 | 0.0002256 | -3.51e-18 |
| sg13g2_IOPadInOut30mA.01c2p_en.c2p0 | 0.02 | 10 | 25 | c2p_en | 1.326 | 0.03188 | 0.03322 | 0.03356 | -7.76e-19 |
| sg13g2_IOPadInOut30mA.01c2p_en.c2p0 | 0.02 | 10 | 25 | iovdd | 0.7769 | 1.179 | 1.18 | 0.6455 | 0.0354 |
| sg13g2_IOPadInOut30mA.01c2p_en.c2p0 | 0.02 | 10 | 25 | iovss | -24.8 | -33.37 | 33.37 | 626.8 | -1.62 |
| sg13g2_IOPadInOut30mA.01c2p_en.c2p0 | 0.02 | 10 | 25 | pad | 24.27 | 32.23 | 32.26 | 593.2 | 1.58 |
| sg13g2_IOPadInOut30mA.01c2p_en.c2p0 | 0.02 | 10 | 25 | vdd | -0.6817 | 0.05292 | 0.07727 | 0.01806 | 0.00177 |
| sg13g2_IOPadInOut30mA.01c2p_en.c2p0 | 0.02 | 10 | 25 | vss | -1.259 | -0.1208 | 0.1505 | 0.03737 | 0.000388 |
| sg13g2_IOPadInOut30mA.01c2p_en.c2p0 | 0.33 | 10 | 25 | c2p | -0.04268 | -0.004477 | 0.00479 | 0.0001105 | -3.51e-18 |
| sg13g2_IOPadInOut30mA.01c2p_en.c2p0 | 0.33 | 10 | 25 | c2p_en | 0.1488 | 0.03207 | 0.03287 | 0.002797 | -7.75e-19 |
| sg13g2_IOPadInOut30mA.01c2p_en.c2p0 | 0.33 | 10 | 25 | iovdd | 0.7769 | 1.18 | 1.18 | 0.6455 | 0.0353 |
| sg13g2_IOPadInOut30mA.01c2p_en.c2p0 | 0.33 | 10 | 25 | iovss | -24.8 | -33.37 | 33.37 | 626.8 | -1.62 |
| sg13g2_IOPadInOut30mA.01c2p_en.c2p0 | 0.33 | 10 | 25 | pad | 24.27 | 32.23 | 32.26 | 593.2 | 1.58 |
| sg13g2_IOPadInOut30mA.01c2p_en.c2p0 | 0.33 | 10 | 25 | vdd | 0.3019 | 0.0529 | 0.07067 | 0.008383 | 0.00177 |
| sg13g2_IOPadInOut30mA.01c2p_en.c2p0 | 0.33 | 10 | 25 | vss | -0.3687 | -0.121 | 0.1506 | 0.0243 | 0.000388 |
| sg13g2_IOPadInOut30mA.01c2p_en.c2p0 | 2.5 | 10 | 25 | c2p | -0.02375 | -0.004439 | 0.004461 | 4.199e-05 | -3.42e-18 |
| sg13g2_IOPadInOut30mA.01c2p_en.c2p0 | 2.5 | 10 | 25 | c2p_en | 0.0258 | 0.03212 | 0.03246 | 0.0003947 | -7.57e-19 |
| sg13g2_IOPadInOut30mA.01c2p_en.c2p0 | 2.5 | 10 | 25 | iovdd | 0.7769 | 1.18 | 1.18 | 0.6453 | 0.0345 |
| sg13g2_IOPadInOut30mA.01c2p_en.c2p0 | 2.5 | 10 | 25 | iovss | -24.8 | -33.37 | 33.37 | 626.8 | -1.58 |
| sg13g2_IOPadInOut30mA.01c2p_en.c2p0 | 2.5 | 10 | 25 | pad | 24.27 | 32.23 | 32.26 | 593.2 | 1.55 |
| sg13g2_IOPadInOut30mA.01c2p_en.c2p0 | 2.5 | 10 | 25 | vdd | 0.33 | 0.08367 | 0.09706 | 0.01077 | 0.00173 |
| sg13g2_IOPadInOut30mA.01c2p_en.c2p0 | 2.5 | 10 | 25 | vss | -0.3663 | -0.1518 | 0.1786 | 0.02483 | 0.000379 |
| sg13g2_IOPadInOut30mA.01c2p_en.c2p0 | 0.02 | 10 | 85 | c2p | -0.0787 | -0.004562 | 0.005928 | 0.000213 | -9.19e-18 |
| sg13g2_IOPadInOut30mA.01c2p_en.c2p0 | 0.02 | 10 | 85 | c2p_en | 1.287 | 0.03178 | 0.03316 | 0.03333 | -4.36e-18 |
| sg13g2_IOPadInOut30mA.01c2p_en.c2p0 | 0.02 | 10 | 85 | iovdd | 0.695 | 1.195 | 1.195 | 0.5718 | 0.0352 |
| sg13g2_IOPadInOut30mA.01c2p_en.c2p0 | 0.02 | 10 | 85 | iovss | -21.26 | -33.37 | 33.37 | 532.8 | -1.61 |
| sg13g2_IOPadInOut30mA.01c2p_en.c2p0 | 0.02 | 10 | 85 | pad | 20.79 | 32.21 | 32.24 | 503.8 | 1.57 |
| sg13g2_IOPadInOut30mA.01c2p_en.c2p0 | 0.02 | 10 | 85 | vdd | -0.6722 | 0.05554 | 0.07959 | 0.01913 | 0.00175 |
| sg13g2_IOPadInOut30mA.01c2p_en.c2p0 | 0.02 | 10 | 85 | vss | -1.211 | -0.1224 | 0.1519 | 0.03624 | 0.000402 |
| sg13g2_IOPadInOut30mA.01c2p_en.c2p0 | 0.33 | 10 | 85 | c2p | -0.04058 | -0.004561 | 0.004799 | 0.0001054 | -9.28e-18 |
| sg13g2_IOPadInOut30mA.01c2p_en.c2p0 | 0.33 | 10 | 85 | c2p_en | 0.1448 | 0.03192 | 0.03279 | 0.002766 | -4.41e-18 |
| sg13g2_IOPadInOut30mA.01c2p_en.c2p0 | 0.33 | 10 | 85 | iovdd | 0.695 | 1.195 | 1.195 | 0.5718 | 0.0355 |
| sg13g2_IOPadInOut30mA.01c2p_en.c2p0 | 0.33 | 10 | 85 | iovss | -21.26 | -33.37 | 33.37 | 532.8 | -1.63 |
| sg13g2_IOPadInOut30mA.01c2p_en.c2p0 | 0.33 | 10 | 85 | pad | 20.79 | 32.21 | 32.24 | 503.8 | 1.59 |
| sg13g2_IOPadInOut30mA.01c2p_en.c2p0 | 0.33 | 10 | 85 | vdd | 0.3023 | 0.05742 | 0.07331 | 0.01017 | 0.00177 |
| sg13g2_IOPadInOut30mA.01c2p_en.c2p0 | 0.33 | 10 | 85 | vss | -0.3602 | -0.1244 | 0.1539 | 0.02411 | 0.000406 |
| sg13g2_IOPadInOut30mA.01c2p_en.c2p0 | 2.5 | 10 | 85 | c2p | -0.02275 | -0.004527 | 0.004538 | 4.078e-05 | -9.27e-18 |
| sg13g2_IOPadInOut30mA.01c2p_en.c2p0 | 2.5 | 10 | 85 | c2p_en | 0.02487 | 0.03196 | 0.03236 | 0.000386 | -4.4e-18 |
| sg13g2_IOPadInOut30mA.01c2p_en.c2p0 | 2.5 | 10 | 85 | iovdd | 0.695 | 1.195 | 1.195 | 0.5718 | 0.0355 |
| sg13g2_IOPadInOut30mA.01c2p_en.c2p0 | 2.5 | 10 | 85 | iovss | -21.26 | -33.37 | 33.37 | 532.8 | -1.62 |
| sg13g2_IOPadInOut30mA.01c2p_en.c2p0 | 2.5 | 10 | 85 | pad | 20.79 | 32.21 | 32.24 | 503.8 | 1.59 |
| sg13g2_IOPadInOut30mA.01c2p_en.c2p0 | 2.5 | 10 | 85 | vdd | 0.3416 | 0.1062 | 0.1175 | 0.01536 | 0.00176 |
| sg13g2_IOPadInOut30mA.01c2p_en.c2p0 | 2.5 | 10 | 85 | vss | -0.3729 | -0.1733 | 0.2012 | 0.02842 | 0.000406 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p1 | 0.02 | 1 | 25 | c2p | -0.146 | -0.002922 | 0.003721 | 0.0002467 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p1 | 0.02 | 1 | 25 | c2p_en | -1.417 | -0.04101 | 0.04104 | 0.03934 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p1 | 0.02 | 1 | 25 | iovdd | 0.1437 | 0.1539 | 0.1545 | 0.01241 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p1 | 0.02 | 1 | 25 | iovss | -0.005522 | -0.00531 | 0.005347 | 1.431e-05 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p1 | 0.02 | 1 | 25 | pad | -0.07971 | -0.07092 | 0.07148 | 0.00279 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p1 | 0.02 | 1 | 25 | vdd | 1.734 | 0.06435 | 0.06578 | 0.05632 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p1 | 0.02 | 1 | 25 | vss | 0.7396 | -0.098 | 0.1208 | 0.03083 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p1 | 0.02 | 3 | 25 | c2p | -0.146 | -0.002922 | 0.003721 | 0.0002467 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p1 | 0.02 | 3 | 25 | c2p_en | -1.417 | -0.04101 | 0.04104 | 0.03934 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p1 | 0.02 | 3 | 25 | iovdd | 0.192 | 0.2282 | 0.2288 | 0.02279 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p1 | 0.02 | 3 | 25 | iovss | -0.002284 | -0.003104 | 0.003132 | 3.94e-06 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p1 | 0.02 | 3 | 25 | pad | -0.1195 | -0.149 | 0.1503 | 0.01 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p1 | 0.02 | 3 | 25 | vdd | 1.734 | 0.06471 | 0.06545 | 0.05632 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p1 | 0.02 | 3 | 25 | vss | 0.7396 | -0.09689 | 0.1197 | 0.03079 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p1 | 0.02 | 10 | 25 | c2p | -0.146 | -0.002922 | 0.003721 | 0.0002467 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p1 | 0.02 | 10 | 25 | c2p_en | -1.417 | -0.04101 | 0.04104 | 0.03934 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p1 | 0.02 | 10 | 25 | iovdd | 0.2829 | 0.3824 | 0.3829 | 0.05471 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p1 | 0.02 | 10 | 25 | iovss | -0.001192 | -0.001805 | 0.001817 | 1.211e-06 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p1 | 0.02 | 10 | 25 | pad | -0.2374 | -0.3053 | 0.3073 | 0.0375 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p1 | 0.02 | 10 | 25 | vdd | 1.734 | 0.06492 | 0.06537 | 0.05632 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p1 | 0.02 | 10 | 25 | vss | 0.7396 | -0.09622 | 0.119 | 0.03076 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p1 | 0.33 | 1 | 25 | c2p | -0.02642 | -0.002975 | 0.003048 | 5.469e-05 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p1 | 0.33 | 1 | 25 | c2p_en | -0.1753 | -0.04101 | 0.04104 | 0.004551 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p1 | 0.33 | 1 | 25 | iovdd | 0.1437 | 0.1538 | 0.1543 | 0.01236 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p1 | 0.33 | 1 | 25 | iovss | -0.005522 | -0.005311 | 0.005336 | 1.431e-05 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p1 | 0.33 | 1 | 25 | pad | -0.07971 | -0.07092 | 0.07141 | 0.00279 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p1 | 0.33 | 1 | 25 | vdd | 0.515 | 0.06672 | 0.06815 | 0.02084 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p1 | 0.33 | 1 | 25 | vss | -0.365 | -0.1002 | 0.1171 | 0.01466 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p1 | 0.33 | 3 | 25 | c2p | -0.02642 | -0.002975 | 0.003048 | 5.469e-05 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p1 | 0.33 | 3 | 25 | c2p_en | -0.1753 | -0.04101 | 0.04104 | 0.004551 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p1 | 0.33 | 3 | 25 | iovdd | 0.192 | 0.2281 | 0.2286 | 0.02274 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p1 | 0.33 | 3 | 25 | iovss | -0.002284 | -0.003105 | 0.003121 | 3.937e-06 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p1 | 0.33 | 3 | 25 | pad | -0.1195 | -0.149 | 0.1502 | 0.01 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p1 | 0.33 | 3 | 25 | vdd | 0.515 | 0.06708 | 0.06782 | 0.02084 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p1 | 0.33 | 3 | 25 | vss | -0.3651 | -0.09911 | 0.116 | 0.01463 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p1 | 0.33 | 10 | 25 | c2p | -0.02642 | -0.002975 | 0.003048 | 5.469e-05 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p1 | 0.33 | 10 | 25 | c2p_en | -0.1753 | -0.04101 | 0.04104 | 0.004551 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p1 | 0.33 | 10 | 25 | iovdd | 0.283 | 0.3823 | 0.3828 | 0.05467 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p1 | 0.33 | 10 | 25 | iovss | -0.001192 | -0.001806 | 0.001806 | 1.208e-06 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p1 | 0.33 | 10 | 25 | pad | -0.2375 | -0.3053 | 0.3072 | 0.03751 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p1 | 0.33 | 10 | 25 | vdd | 0.515 | 0.06729 | 0.06773 | 0.02084 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p1 | 0.33 | 10 | 25 | vss | -0.3651 | -0.09843 | 0.1153 | 0.01459 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p1 | 2.5 | 1 | 25 | c2p | -0.009422 | -0.002975 | 0.002993 | 1.7e-05 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p1 | 2.5 | 1 | 25 | c2p_en | -0.04048 | -0.041 | 0.041 | 0.0007403 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p1 | 2.5 | 1 | 25 | iovdd | 0.1431 | 0.1547 | 0.1552 | 0.01223 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p1 | 2.5 | 1 | 25 | iovss | -0.005521 | -0.005313 | 0.005329 | 1.43e-05 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p1 | 2.5 | 1 | 25 | pad | -0.07972 | -0.07092 | 0.0713 | 0.002788 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p1 | 2.5 | 1 | 25 | vdd | 0.2521 | 0.1274 | 0.1288 | 0.01749 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p1 | 2.5 | 1 | 25 | vss | -0.2261 | -0.1619 | 0.175 | 0.01946 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p1 | 2.5 | 3 | 25 | c2p | -0.009422 | -0.002975 | 0.002994 | 1.7e-05 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p1 | 2.5 | 3 | 25 | c2p_en | -0.04048 | -0.041 | 0.041 | 0.0007403 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p1 | 2.5 | 3 | 25 | iovdd | 0.191 | 0.2291 | 0.2296 | 0.0226 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p1 | 2.5 | 3 | 25 | iovss | -0.002284 | -0.003108 | 0.003116 | 3.932e-06 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p1 | 2.5 | 3 | 25 | pad | -0.1193 | -0.149 | 0.15 | 0.009994 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p1 | 2.5 | 3 | 25 | vdd | 0.2521 | 0.1278 | 0.1285 | 0.01749 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p1 | 2.5 | 3 | 25 | vss | -0.2261 | -0.1608 | 0.1739 | 0.01943 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p1 | 2.5 | 10 | 25 | c2p | -0.009422 | -0.002975 | 0.002993 | 1.7e-05 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p1 | 2.5 | 10 | 25 | c2p_en | -0.04048 | -0.041 | 0.041 | 0.0007403 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p1 | 2.5 | 10 | 25 | iovdd | 0.2822 | 0.3832 | 0.3837 | 0.0545 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p1 | 2.5 | 10 | 25 | iovss | -0.001192 | -0.001808 | 0.001808 | 1.204e-06 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p1 | 2.5 | 10 | 25 | pad | -0.2372 | -0.3053 | 0.307 | 0.03748 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p1 | 2.5 | 10 | 25 | vdd | 0.2521 | 0.128 | 0.1283 | 0.01749 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p1 | 2.5 | 10 | 25 | vss | -0.2261 | -0.1601 | 0.1732 | 0.01939 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p1 | 0.02 | 1 | 85 | c2p | -0.1448 | -0.002902 | 0.003723 | 0.0002404 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p1 | 0.02 | 1 | 85 | c2p_en | -1.395 | -0.04098 | 0.041 | 0.03922 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p1 | 0.02 | 1 | 85 | iovdd | 0.124 | 0.1491 | 0.1497 | 0.01013 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p1 | 0.02 | 1 | 85 | iovss | -0.004197 | -0.005199 | 0.005237 | 1.114e-05 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p1 | 0.02 | 1 | 85 | pad | -0.05728 | -0.06707 | 0.06763 | 0.001994 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p1 | 0.02 | 1 | 85 | vdd | 1.691 | 0.06471 | 0.06595 | 0.05516 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p1 | 0.02 | 1 | 85 | vss | 0.7238 | -0.09759 | 0.1199 | 0.02897 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p1 | 0.02 | 3 | 85 | c2p | -0.1448 | -0.002902 | 0.003723 | 0.0002404 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p1 | 0.02 | 3 | 85 | c2p_en | -1.395 | -0.04098 | 0.041 | 0.03922 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p1 | 0.02 | 3 | 85 | iovdd | 0.1638 | 0.2244 | 0.225 | 0.01904 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p1 | 0.02 | 3 | 85 | iovss | -0.001887 | -0.003152 | 0.00318 | 3.423e-06 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p1 | 0.02 | 3 | 85 | pad | -0.103 | -0.1458 | 0.1471 | 0.008 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p1 | 0.02 | 3 | 85 | vdd | 1.691 | 0.06503 | 0.06568 | 0.05516 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p1 | 0.02 | 3 | 85 | vss | 0.7238 | -0.09659 | 0.1189 | 0.02894 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p1 | 0.02 | 10 | 85 | c2p | -0.1448 | -0.002902 | 0.003723 | 0.0002404 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p1 | 0.02 | 10 | 85 | c2p_en | -1.395 | -0.04098 | 0.041 | 0.03922 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p1 | 0.02 | 10 | 85 | iovdd | 0.2465 | 0.3822 | 0.3828 | 0.04781 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p1 | 0.02 | 10 | 85 | iovss | -0.001114 | -0.001881 | 0.001894 | 1.142e-06 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p1 | 0.02 | 10 | 85 | pad | -0.2083 | -0.3057 | 0.3076 | 0.03264 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p1 | 0.02 | 10 | 85 | vdd | 1.691 | 0.06523 | 0.06561 | 0.05516 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p1 | 0.02 | 10 | 85 | vss | 0.7238 | -0.09595 | 0.1183 | 0.02891 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p1 | 0.33 | 1 | 85 | c2p | -0.02562 | -0.002954 | 0.003028 | 5.228e-05 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p1 | 0.33 | 1 | 85 | c2p_en | -0.1739 | -0.04095 | 0.04097 | 0.004523 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p1 | 0.33 | 1 | 85 | iovdd | 0.1239 | 0.149 | 0.1495 | 0.01009 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p1 | 0.33 | 1 | 85 | iovss | -0.004197 | -0.005201 | 0.005226 | 1.113e-05 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p1 | 0.33 | 1 | 85 | pad | -0.05728 | -0.06707 | 0.06756 | 0.001993 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p1 | 0.33 | 1 | 85 | vdd | 0.5255 | 0.07068 | 0.07193 | 0.02244 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p1 | 0.33 | 1 | 85 | vss | -0.3584 | -0.1034 | 0.1185 | 0.01426 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p1 | 0.33 | 3 | 85 | c2p | -0.02562 | -0.002954 | 0.003028 | 5.228e-05 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p1 | 0.33 | 3 | 85 | c2p_en | -0.1739 | -0.04095 | 0.04097 | 0.004523 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p1 | 0.33 | 3 | 85 | iovdd | 0.1639 | 0.2243 | 0.2248 | 0.019 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p1 | 0.33 | 3 | 85 | iovss | -0.001887 | -0.003154 | 0.003169 | 3.419e-06 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p1 | 0.33 | 3 | 85 | pad | -0.1031 | -0.1458 | 0.147 | 0.008 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p1 | 0.33 | 3 | 85 | vdd | 0.5255 | 0.07101 | 0.07165 | 0.02244 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p1 | 0.33 | 3 | 85 | vss | -0.3584 | -0.1024 | 0.1175 | 0.01424 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p1 | 0.33 | 10 | 85 | c2p | -0.02562 | -0.002954 | 0.003028 | 5.228e-05 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p1 | 0.33 | 10 | 85 | c2p_en | -0.1739 | -0.04095 | 0.04097 | 0.004523 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p1 | 0.33 | 10 | 85 | iovdd | 0.2465 | 0.3821 | 0.3825 | 0.04777 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p1 | 0.33 | 10 | 85 | iovss | -0.001114 | -0.001883 | 0.001883 | 1.138e-06 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p1 | 0.33 | 10 | 85 | pad | -0.2084 | -0.3057 | 0.3075 | 0.03264 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p1 | 0.33 | 10 | 85 | vdd | 0.5255 | 0.07121 | 0.07159 | 0.02244 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p1 | 0.33 | 10 | 85 | vss | -0.3584 | -0.1018 | 0.1169 | 0.01421 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p1 | 2.5 | 1 | 85 | c2p | -0.009236 | -0.002954 | 0.002968 | 1.599e-05 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p1 | 2.5 | 1 | 85 | c2p_en | -0.04089 | -0.04094 | 0.04094 | 0.0007282 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p1 | 2.5 | 1 | 85 | iovdd | 0.1234 | 0.1502 | 0.1506 | 0.00998 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p1 | 2.5 | 1 | 85 | iovss | -0.004197 | -0.005207 | 0.005221 | 1.112e-05 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p1 | 2.5 | 1 | 85 | pad | -0.05728 | -0.06707 | 0.06744 | 0.001992 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p1 | 2.5 | 1 | 85 | vdd | 0.2994 | 0.1649 | 0.1661 | 0.02696 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p1 | 2.5 | 1 | 85 | vss | -0.2721 | -0.1989 | 0.2097 | 0.02719 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p1 | 2.5 | 3 | 85 | c2p | -0.009236 | -0.002954 | 0.002968 | 1.599e-05 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p1 | 2.5 | 3 | 85 | c2p_en | -0.04089 | -0.04094 | 0.04094 | 0.0007282 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p1 | 2.5 | 3 | 85 | iovdd | 0.1632 | 0.2255 | 0.226 | 0.01887 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p1 | 2.5 | 3 | 85 | iovss | -0.001886 | -0.003162 | 0.003168 | 3.414e-06 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p1 | 2.5 | 3 | 85 | pad | -0.1029 | -0.1458 | 0.1468 | 0.007993 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p1 | 2.5 | 3 | 85 | vdd | 0.2994 | 0.1652 | 0.1658 | 0.02696 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p1 | 2.5 | 3 | 85 | vss | -0.2721 | -0.1979 | 0.2087 | 0.02716 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p1 | 2.5 | 10 | 85 | c2p | -0.009236 | -0.002954 | 0.002968 | 1.599e-05 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p1 | 2.5 | 10 | 85 | c2p_en | -0.04089 | -0.04094 | 0.04094 | 0.0007282 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p1 | 2.5 | 10 | 85 | iovdd | 0.2459 | 0.3833 | 0.3837 | 0.04761 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p1 | 2.5 | 10 | 85 | iovss | -0.001113 | -0.00189 | 0.00189 | 1.135e-06 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p1 | 2.5 | 10 | 85 | pad | -0.2082 | -0.3057 | 0.3073 | 0.03261 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p1 | 2.5 | 10 | 85 | vdd | 0.2994 | 0.1654 | 0.1658 | 0.02696 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p1 | 2.5 | 10 | 85 | vss | -0.2721 | -0.1972 | 0.208 | 0.02713 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p0 | 0.02 | 1 | 25 | c2p | 0.09848 | 0.003596 | 0.00476 | 0.0003336 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p0 | 0.02 | 1 | 25 | c2p_en | -1.266 | -0.03295 | 0.03295 | 0.03081 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p0 | 0.02 | 1 | 25 | iovdd | 0.1053 | 0.08348 | 0.08444 | 0.00602 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p0 | 0.02 | 1 | 25 | iovss | 0.8147 | 0.5496 | 0.5562 | 0.3394 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p0 | 0.02 | 1 | 25 | pad | 0.1923 | 0.05407 | 0.05531 | 0.005007 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p0 | 0.02 | 1 | 25 | vdd | 1.374 | 0.0651 | 0.0651 | 0.04286 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p0 | 0.02 | 1 | 25 | vss | -0.8723 | -0.7229 | 0.7389 | 0.48 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p0 | 0.02 | 3 | 25 | c2p | 0.09848 | 0.003596 | 0.00476 | 0.0003336 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p0 | 0.02 | 3 | 25 | c2p_en | -1.266 | -0.03295 | 0.03295 | 0.03081 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p0 | 0.02 | 3 | 25 | iovdd | 0.1053 | 0.07985 | 0.0808 | 0.005828 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p0 | 0.02 | 3 | 25 | iovss | 0.7547 | 0.5024 | 0.508 | 0.2852 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p0 | 0.02 | 3 | 25 | pad | 0.2416 | 0.1062 | 0.1078 | 0.01347 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p0 | 0.02 | 3 | 25 | vdd | 1.374 | 0.06474 | 0.06474 | 0.04286 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p0 | 0.02 | 3 | 25 | vss | -0.8725 | -0.7238 | 0.7398 | 0.481 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p0 | 0.02 | 10 | 25 | c2p | 0.09848 | 0.003596 | 0.00476 | 0.0003336 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p0 | 0.02 | 10 | 25 | c2p_en | -1.266 | -0.03295 | 0.03295 | 0.03081 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p0 | 0.02 | 10 | 25 | iovdd | 0.1054 | 0.07762 | 0.07855 | 0.005704 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p0 | 0.02 | 10 | 25 | iovss | 0.6354 | 0.4287 | 0.4331 | 0.2052 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p0 | 0.02 | 10 | 25 | pad | 0.2796 | 0.1829 | 0.1854 | 0.03609 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p0 | 0.02 | 10 | 25 | vdd | 1.374 | 0.06453 | 0.06453 | 0.04286 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p0 | 0.02 | 10 | 25 | vss | -0.8728 | -0.7243 | 0.7403 | 0.4817 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p0 | 0.33 | 1 | 25 | c2p | 0.07302 | 0.003532 | 0.003675 | 0.0001523 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p0 | 0.33 | 1 | 25 | c2p_en | -0.1165 | -0.03297 | 0.03297 | 0.002773 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p0 | 0.33 | 1 | 25 | iovdd | 0.1051 | 0.08323 | 0.08378 | 0.005979 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p0 | 0.33 | 1 | 25 | iovss | 0.8147 | 0.5496 | 0.556 | 0.3394 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p0 | 0.33 | 1 | 25 | pad | 0.1925 | 0.05406 | 0.05518 | 0.005006 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p0 | 0.33 | 1 | 25 | vdd | 0.8105 | 0.06578 | 0.06578 | 0.02412 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p0 | 0.33 | 1 | 25 | vss | -0.8723 | -0.7232 | 0.733 | 0.4699 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p0 | 0.33 | 3 | 25 | c2p | 0.07302 | 0.003532 | 0.003675 | 0.0001523 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p0 | 0.33 | 3 | 25 | c2p_en | -0.1165 | -0.03297 | 0.03297 | 0.002773 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p0 | 0.33 | 3 | 25 | iovdd | 0.1051 | 0.0796 | 0.08014 | 0.005788 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p0 | 0.33 | 3 | 25 | iovss | 0.7547 | 0.5023 | 0.5079 | 0.2852 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p0 | 0.33 | 3 | 25 | pad | 0.2415 | 0.1062 | 0.1076 | 0.01347 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p0 | 0.33 | 3 | 25 | vdd | 0.8105 | 0.06543 | 0.06543 | 0.02412 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p0 | 0.33 | 3 | 25 | vss | -0.8725 | -0.7241 | 0.7339 | 0.4709 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p0 | 0.33 | 10 | 25 | c2p | 0.07302 | 0.003532 | 0.003675 | 0.0001523 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p0 | 0.33 | 10 | 25 | c2p_en | -0.1165 | -0.03297 | 0.03297 | 0.002773 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p0 | 0.33 | 10 | 25 | iovdd | 0.1052 | 0.07736 | 0.0779 | 0.005665 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p0 | 0.33 | 10 | 25 | iovss | 0.6354 | 0.4287 | 0.433 | 0.2052 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p0 | 0.33 | 10 | 25 | pad | 0.2796 | 0.1829 | 0.1852 | 0.03609 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p0 | 0.33 | 10 | 25 | vdd | 0.8105 | 0.06521 | 0.06521 | 0.02411 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p0 | 0.33 | 10 | 25 | vss | -0.8728 | -0.7247 | 0.7344 | 0.4716 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p0 | 2.5 | 1 | 25 | c2p | 0.02683 | 0.003531 | 0.003564 | 5.418e-05 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p0 | 2.5 | 1 | 25 | c2p_en | -0.03078 | -0.03297 | 0.03297 | 0.0004058 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p0 | 2.5 | 1 | 25 | iovdd | 0.1045 | 0.08262 | 0.08306 | 0.005909 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p0 | 2.5 | 1 | 25 | iovss | 0.8147 | 0.5496 | 0.5558 | 0.3394 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p0 | 2.5 | 1 | 25 | pad | 0.1923 | 0.05406 | 0.05509 | 0.005006 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p0 | 2.5 | 1 | 25 | vdd | 0.5208 | 0.09656 | 0.09657 | 0.015 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p0 | 2.5 | 1 | 25 | vss | -0.8708 | -0.7534 | 0.7608 | 0.4652 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p0 | 2.5 | 3 | 25 | c2p | 0.02683 | 0.003531 | 0.003564 | 5.418e-05 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p0 | 2.5 | 3 | 25 | c2p_en | -0.03078 | -0.03297 | 0.03297 | 0.0004058 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p0 | 2.5 | 3 | 25 | iovdd | 0.1045 | 0.07899 | 0.07943 | 0.005718 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p0 | 2.5 | 3 | 25 | iovss | 0.7546 | 0.5024 | 0.5078 | 0.2852 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p0 | 2.5 | 3 | 25 | pad | 0.2415 | 0.1062 | 0.1075 | 0.01347 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p0 | 2.5 | 3 | 25 | vdd | 0.5208 | 0.09621 | 0.09621 | 0.015 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p0 | 2.5 | 3 | 25 | vss | -0.871 | -0.7543 | 0.7617 | 0.4662 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p0 | 2.5 | 10 | 25 | c2p | 0.02683 | 0.003531 | 0.003564 | 5.418e-05 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p0 | 2.5 | 10 | 25 | c2p_en | -0.03078 | -0.03297 | 0.03297 | 0.0004058 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p0 | 2.5 | 10 | 25 | iovdd | 0.1046 | 0.07675 | 0.07719 | 0.005594 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p0 | 2.5 | 10 | 25 | iovss | 0.6354 | 0.4287 | 0.4329 | 0.2052 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p0 | 2.5 | 10 | 25 | pad | 0.2796 | 0.1829 | 0.1851 | 0.03609 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p0 | 2.5 | 10 | 25 | vdd | 0.5208 | 0.096 | 0.096 | 0.015 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p0 | 2.5 | 10 | 25 | vss | -0.8713 | -0.7548 | 0.7622 | 0.4669 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p0 | 0.02 | 1 | 85 | c2p | 0.09187 | 0.003571 | 0.004693 | 0.0003115 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p0 | 0.02 | 1 | 85 | c2p_en | -1.251 | -0.03295 | 0.03295 | 0.03078 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p0 | 0.02 | 1 | 85 | iovdd | 0.09037 | 0.08588 | 0.08681 | 0.005472 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p0 | 0.02 | 1 | 85 | iovss | 0.7188 | 0.5509 | 0.5572 | 0.2974 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p0 | 0.02 | 1 | 85 | pad | 0.1452 | 0.05467 | 0.0557 | 0.003946 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p0 | 0.02 | 1 | 85 | vdd | 1.343 | 0.06534 | 0.06534 | 0.04197 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p0 | 0.02 | 1 | 85 | vss | -0.8174 | -0.7274 | 0.7433 | 0.4251 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p0 | 0.02 | 3 | 85 | c2p | 0.09187 | 0.003571 | 0.004693 | 0.0003115 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p0 | 0.02 | 3 | 85 | c2p_en | -1.251 | -0.03295 | 0.03295 | 0.03078 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p0 | 0.02 | 3 | 85 | iovdd | 0.09043 | 0.08229 | 0.08321 | 0.005304 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p0 | 0.02 | 3 | 85 | iovss | 0.6608 | 0.5004 | 0.5058 | 0.2465 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p0 | 0.02 | 3 | 85 | pad | 0.1899 | 0.11 | 0.1115 | 0.01188 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p0 | 0.02 | 3 | 85 | vdd | 1.343 | 0.065 | 0.065 | 0.04197 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p0 | 0.02 | 3 | 85 | vss | -0.8174 | -0.7283 | 0.7442 | 0.426 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p0 | 0.02 | 10 | 85 | c2p | 0.09187 | 0.003571 | 0.004693 | 0.0003115 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p0 | 0.02 | 10 | 85 | c2p_en | -1.251 | -0.03295 | 0.03295 | 0.03078 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p0 | 0.02 | 10 | 85 | iovdd | 0.09053 | 0.07994 | 0.08086 | 0.005183 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p0 | 0.02 | 10 | 85 | iovss | 0.552 | 0.425 | 0.4292 | 0.1751 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p0 | 0.02 | 10 | 85 | pad | 0.2323 | 0.1886 | 0.191 | 0.03327 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p0 | 0.02 | 10 | 85 | vdd | 1.343 | 0.06478 | 0.06478 | 0.04197 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p0 | 0.02 | 10 | 85 | vss | -0.8174 | -0.7289 | 0.7447 | 0.4267 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p0 | 0.33 | 1 | 85 | c2p | 0.06813 | 0.003512 | 0.003644 | 0.0001409 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p0 | 0.33 | 1 | 85 | c2p_en | -0.1154 | -0.03294 | 0.03294 | 0.002761 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p0 | 0.33 | 1 | 85 | iovdd | 0.09023 | 0.08565 | 0.0862 | 0.005439 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p0 | 0.33 | 1 | 85 | iovss | 0.7188 | 0.5509 | 0.557 | 0.2974 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p0 | 0.33 | 1 | 85 | pad | 0.1452 | 0.05467 | 0.05557 | 0.003945 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p0 | 0.33 | 1 | 85 | vdd | 0.7823 | 0.06804 | 0.06804 | 0.02427 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p0 | 0.33 | 1 | 85 | vss | -0.7739 | -0.7298 | 0.7386 | 0.4156 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p0 | 0.33 | 3 | 85 | c2p | 0.06813 | 0.003512 | 0.003644 | 0.0001409 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p0 | 0.33 | 3 | 85 | c2p_en | -0.1154 | -0.03294 | 0.03294 | 0.002761 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p0 | 0.33 | 3 | 85 | iovdd | 0.09029 | 0.08207 | 0.0826 | 0.005271 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p0 | 0.33 | 3 | 85 | iovss | 0.6608 | 0.5004 | 0.5057 | 0.2465 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p0 | 0.33 | 3 | 85 | pad | 0.1899 | 0.1099 | 0.1114 | 0.01188 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p0 | 0.33 | 3 | 85 | vdd | 0.7823 | 0.0677 | 0.0677 | 0.02427 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p0 | 0.33 | 3 | 85 | vss | -0.7741 | -0.7307 | 0.7395 | 0.4165 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p0 | 0.33 | 10 | 85 | c2p | 0.06813 | 0.003512 | 0.003644 | 0.0001409 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p0 | 0.33 | 10 | 85 | c2p_en | -0.1154 | -0.03294 | 0.03294 | 0.002761 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p0 | 0.33 | 10 | 85 | iovdd | 0.09039 | 0.07972 | 0.08026 | 0.005151 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p0 | 0.33 | 10 | 85 | iovss | 0.552 | 0.4249 | 0.429 | 0.1751 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p0 | 0.33 | 10 | 85 | pad | 0.2323 | 0.1885 | 0.1909 | 0.03327 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p0 | 0.33 | 10 | 85 | vdd | 0.7822 | 0.06748 | 0.06748 | 0.02427 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p0 | 0.33 | 10 | 85 | vss | -0.7745 | -0.7313 | 0.7401 | 0.4172 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p0 | 2.5 | 1 | 85 | c2p | 0.02523 | 0.003512 | 0.003533 | 5.055e-05 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p0 | 2.5 | 1 | 85 | c2p_en | -0.03001 | -0.03294 | 0.03294 | 0.0004015 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p0 | 2.5 | 1 | 85 | iovdd | 0.09002 | 0.08505 | 0.08547 | 0.005379 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p0 | 2.5 | 1 | 85 | iovss | 0.7188 | 0.5509 | 0.5568 | 0.2973 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p0 | 2.5 | 1 | 85 | pad | 0.1452 | 0.05467 | 0.05547 | 0.003945 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p0 | 2.5 | 1 | 85 | vdd | 0.5262 | 0.1169 | 0.1169 | 0.01874 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p0 | 2.5 | 1 | 85 | vss | -0.7724 | -0.7781 | 0.7842 | 0.4154 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p0 | 2.5 | 3 | 85 | c2p | 0.02523 | 0.003512 | 0.003533 | 5.055e-05 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p0 | 2.5 | 3 | 85 | c2p_en | -0.03001 | -0.03294 | 0.03294 | 0.0004015 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p0 | 2.5 | 3 | 85 | iovdd | 0.08977 | 0.08147 | 0.08188 | 0.005211 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p0 | 2.5 | 3 | 85 | iovss | 0.6608 | 0.5004 | 0.5056 | 0.2465 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p0 | 2.5 | 3 | 85 | pad | 0.1898 | 0.1099 | 0.1112 | 0.01188 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p0 | 2.5 | 3 | 85 | vdd | 0.5262 | 0.1165 | 0.1165 | 0.01874 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p0 | 2.5 | 3 | 85 | vss | -0.7726 | -0.779 | 0.7851 | 0.4163 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p0 | 2.5 | 10 | 85 | c2p | 0.02523 | 0.003512 | 0.003533 | 5.055e-05 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p0 | 2.5 | 10 | 85 | c2p_en | -0.03001 | -0.03294 | 0.03294 | 0.0004015 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p0 | 2.5 | 10 | 85 | iovdd | 0.08987 | 0.07912 | 0.07953 | 0.00509 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p0 | 2.5 | 10 | 85 | iovss | 0.552 | 0.425 | 0.4289 | 0.1751 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p0 | 2.5 | 10 | 85 | pad | 0.2323 | 0.1885 | 0.1908 | 0.03327 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p0 | 2.5 | 10 | 85 | vdd | 0.5262 | 0.1163 | 0.1163 | 0.01874 | 0 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p0 | 2.5 | 10 | 85 | vss | -0.773 | -0.7795 | 0.7856 | 0.417 | 0 |
| sg13g2_IOPadInOut30mA.01pad.c2p_en0.c2p0 | 0.12 | 0.024 | 25 | c2p | -0.0008773 | -1.611e-07 | 9.712e-06 | 3.541e-09 | -0 |
| sg13g2_IOPadInOut30mA.01pad.c2p_en0.c2p0 | 0.12 | 0.024 | 25 | c2p_en | 0.001127 | -2.24e-07 | 1.3e-05 | 6.324e-09 | -0 |
| sg13g2_IOPadInOut30mA.01pad.c2p_en0.c2p0 | 0.12 | 0.024 | 25 | iovdd | -2.977 | -0.4304 | 0.4304 | 0.8197 | 7.11e-20 |
| sg13g2_IOPadInOut30mA.01pad.c2p_en0.c2p0 | 0.12 | 0.024 | 25 | iovss | -1.139 | -0.2264 | 0.2264 | 0.1722 | 3.46e-20 |
| sg13g2_IOPadInOut30mA.01pad.c2p_en0.c2p0 | 0.12 | 0.024 | 25 | p2c | -0.5005 | -0.02877 | 0.03123 | 0.01135 | -2.07e-09 |
| sg13g2_IOPadInOut30mA.01pad.c2p_en0.c2p0 | 0.12 | 0.024 | 25 | pad | 4.901 | 0.7784 | 0.7784 | 2.451 | -2.51e-17 |
| sg13g2_IOPadInOut30mA.01pad.c2p_en0.c2p0 | 0.12 | 0.024 | 25 | vdd | 0.4556 | 0.02561 | 0.04024 | 0.01257 | 2.6e-09 |
| sg13g2_IOPadInOut30mA.01pad.c2p_en0.c2p0 | 0.12 | 0.024 | 25 | vss | -0.8586 | -0.1169 | 0.1173 | 0.06313 | -5.3e-10 |
| sg13g2_IOPadInOut30mA.01pad.c2p_en0.c2p0 | 0.12 | 0.096 | 25 | c2p | -0.0008773 | -1.609e-07 | 9.711e-06 | 3.541e-09 | -0 |
| sg13g2_IOPadInOut30mA.01pad.c2p_en0.c2p0 | 0.12 | 0.096 | 25 | c2p_en | 0.001126 | -2.237e-07 | 1.3e-05 | 6.324e-09 | -0 |
| sg13g2_IOPadInOut30mA.01pad.c2p_en0.c2p0 | 0.12 | 0.096 | 25 | iovdd | -2.977 | -0.4304 | 0.4304 | 0.8197 | 8e-20 |
| sg13g2_IOPadInOut30mA.01pad.c2p_en0.c2p0 | 0.12 | 0.096 | 25 | iovss | -1.139 | -0.2264 | 0.2264 | 0.1722 | 3.89e-20 |
| sg13g2_IOPadInOut30mA.01pad.c2p_en0.c2p0 | 0.12 | 0.096 | 25 | p2c | -0.7688 | -0.1152 | 0.1205 | 0.0677 | -9.32e-09 |
| sg13g2_IOPadInOut30mA.01pad.c2p_en0.c2p0 | 0.12 | 0.096 | 25 | pad | 4.902 | 0.7784 | 0.7784 | 2.451 | -2.82e-17 |
| sg13g2_IOPadInOut30mA.01pad.c2p_en0.c2p0 | 0.12 | 0.096 | 25 | vdd | 0.7841 | 0.1131 | 0.1274 | 0.06854 | 9.92e-09 |
| sg13g2_IOPadInOut30mA.01pad.c2p_en0.c2p0 | 0.12 | 0.096 | 25 | vss | -0.8545 | -0.118 | 0.1184 | 0.06161 | -5.96e-10 |
| sg13g2_IOPadInOut30mA.01pad.c2p_en0.c2p0 | 0.12 | 0.24 | 25 | c2p | -0.0008773 | -1.609e-07 | 9.711e-06 | 3.541e-09 | -0 |
| sg13g2_IOPadInOut30mA.01pad.c2p_en0.c2p0 | 0.12 | 0.24 | 25 | c2p_en | 0.001126 | -2.237e-07 | 1.3e-05 | 6.324e-09 | -0 |
| sg13g2_IOPadInOut30mA.01pad.c2p_en0.c2p0 | 0.12 | 0.24 | 25 | iovdd | -2.977 | -0.4304 | 0.4304 | 0.8197 | 6.81e-16 |
| sg13g2_IOPadInOut30mA.01pad.c2p_en0.c2p0 | 0.12 | 0.24 | 25 | iovss | -1.139 | -0.2264 | 0.2264 | 0.1722 | 3.32e-16 |
| sg13g2_IOPadInOut30mA.01pad.c2p_en0.c2p0 | 0.12 | 0.24 | 25 | p2c | -0.8781 | -0.288 | 0.2947 | 0.1873 | -0.000199 |
| sg13g2_IOPadInOut30mA.01pad.c2p_en0.c2p0 | 0.12 | 0.24 | 25 | pad | 4.903 | 0.7784 | 0.7784 | 2.452 | -2.4e-13 |
| sg13g2_IOPadInOut30mA.01pad.c2p_en0.c2p0 | 0.12 | 0.24 | 25 | vdd | 0.8867 | 0.2863 | 0.3006 | 0.188 | 0.000204 |
| sg13g2_IOPadInOut30mA.01pad.c2p_en0.c2p0 | 0.12 | 0.24 | 25 | vss | -0.8609 | -0.1184 | 0.1185 | 0.06072 | -5.07e-06 |
| sg13g2_IOPadInOut30mA.01pad.c2p_en0.c2p0 | 0.6 | 0.024 | 25 | c2p | 0.0001758 | -1.543e-07 | 2.032e-06 | 1.426e-10 | -0 |
| sg13g2_IOPadInOut30mA.01pad.c2p_en0.c2p0 | 0.6 | 0.024 | 25 | c2p_en | 0.0002249 | -1.712e-07 | 2.694e-06 | 2.526e-10 | -0 |
| sg13g2_IOPadInOut30mA.01pad.c2p_en0.c2p0 | 0.6 | 0.024 | 25 | iovdd | -0.6837 | -0.4321 | 0.4321 | 0.22 | 4.83e-20 |
| sg13g2_IOPadInOut30mA.01pad.c2p_en0.c2p0 | 0.6 | 0.024 | 25 | iovss | -0.3127 | -0.2259 | 0.2259 | 0.06134 | 2.35e-20 |
| sg13g2_IOPadInOut30mA.01pad.c2p_en0.c2p0 | 0.6 | 0.024 | 25 | p2c | -0.4224 | -0.0288 | 0.02979 | 0.009079 | -1.41e-09 |
| sg13g2_IOPadInOut30mA.01pad.c2p_en0.c2p0 | 0.6 | 0.024 | 25 | pad | 1.137 | 0.7794 | 0.7794 | 0.736 | -1.7e-17 |
| sg13g2_IOPadInOut30mA.01pad.c2p_en0.c2p0 | 0.6 | 0.024 | 25 | vdd | 0.5217 | 0.02434 | 0.05712 | 0.0159 | 1.77e-09 |
| sg13g2_IOPadInOut30mA.01pad.c2p_en0.c2p0 | 0.6 | 0.024 | 25 | vss | -0.2954 | -0.1155 | 0.1158 | 0.0188 | -3.6e-10 |
| sg13g2_IOPadInOut30mA.01pad.c2p_en0.c2p0 | 0.6 | 0.096 | 25 | c2p | 0.0001758 | -1.535e-07 | 2.031e-06 | 1.426e-10 | -0 |
| sg13g2_IOPadInOut30mA.01pad.c2p_en0.c2p0 | 0.6 | 0.096 | 25 | c2p_en | 0.0002249 | -1.704e-07 | 2.693e-06 | 2.526e-10 | -0 |
| sg13g2_IOPadInOut30mA.01pad.c2p_en0.c2p0 | 0.6 | 0.096 | 25 | iovdd | -0.6837 | -0.4321 | 0.4321 | 0.22 | 4.85e-20 |
| sg13g2_IOPadInOut30mA.01pad.c2p_en0.c2p0 | 0.6 | 0.096 | 25 | iovss | -0.3127 | -0.2259 | 0.2259 | 0.06134 | 2.36e-20 |
| sg13g2_IOPadInOut30mA.01pad.c2p_en0.c2p0 | 0.6 | 0.096 | 25 | p2c | -0.7186 | -0.1152 | 0.1178 | 0.06166 | -5.65e-09 |
| sg13g2_IOPadInOut30mA.01pad.c2p_en0.c2p0 | 0.6 | 0.096 | 25 | pad | 1.137 | 0.7794 | 0.7794 | 0.736 | -1.71e-17 |
| sg13g2_IOPadInOut30mA.01pad.c2p_en0.c2p0 | 0.6 | 0.096 | 25 | vdd | 0.7458 | 0.1115 | 0.1316 | 0.06796 | 6.01e-09 |
| sg13g2_IOPadInOut30mA.01pad.c2p_en0.c2p0 | 0.6 | 0.096 | 25 | vss | -0.2814 | -0.1162 | 0.1165 | 0.01852 | -3.61e-10 |
| sg13g2_IOPadInOut30mA.01pad.c2p_en0.c2p0 | 0.6 | 0.24 | 25 | c2p | 0.0001758 | -1.535e-07 | 2.031e-06 | 1.426e-10 | -0 |
| sg13g2_IOPadInOut30mA.01pad.c2p_en0.c2p0 | 0.6 | 0.24 | 25 | c2p_en | 0.0002249 | -1.704e-07 | 2.693e-06 | 2.526e-10 | -0 |
| sg13g2_IOPadInOut30mA.01pad.c2p_en0.c2p0 | 0.6 | 0.24 | 25 | iovdd | -0.6837 | -0.4321 | 0.4321 | 0.22 | 4.88e-20 |
| sg13g2_IOPadInOut30mA.01pad.c2p_en0.c2p0 | 0.6 | 0.24 | 25 | iovss | -0.3128 | -0.2259 | 0.2259 | 0.06134 | 2.38e-20 |
| sg13g2_IOPadInOut30mA.01pad.c2p_en0.c2p0 | 0.6 | 0.24 | 25 | p2c | -0.8367 | -0.288 | 0.2921 | 0.1783 | -1.42e-08 |
| sg13g2_IOPadInOut30mA.01pad.c2p_en0.c2p0 | 0.6 | 0.24 | 25 | pad | 1.137 | 0.7794 | 0.7794 | 0.736 | -1.72e-17 |
| sg13g2_IOPadInOut30mA.01pad.c2p_en0.c2p0 | 0.6 | 0.24 | 25 | vdd | 0.8367 | 0.2849 | 0.2967 | 0.1761 | 1.46e-08 |
| sg13g2_IOPadInOut30mA.01pad.c2p_en0.c2p0 | 0.6 | 0.24 | 25 | vss | -0.2787 | -0.1169 | 0.1171 | 0.01841 | -3.64e-10 |
| sg13g2_IOPadInOut30mA.01pad.c2p_en0.c2p0 | 3.5 | 0.024 | 25 | c2p | -3.022e-05 | -5.75e-07 | 8.668e-07 | 4.221e-12 | -0 |
| sg13g2_IOPadInOut30mA.01pad.c2p_en0.c2p0 | 3.5 | 0.024 | 25 | c2p_en | 3.786e-05 | -6.085e-07 | 1.01e-06 | 7.386e-12 | -0 |
| sg13g2_IOPadInOut30mA.01pad.c2p_en0.c2p0 | 3.5 | 0.024 | 25 | iovdd | -0.1253 | -0.4321 | 0.4321 | 0.04204 | 4.53e-20 |
| sg13g2_IOPadInOut30mA.01pad.c2p_en0.c2p0 | 3.5 | 0.024 | 25 | iovss | -0.06459 | -0.2224 | 0.2224 | 0.008215 | 2.21e-20 |
| sg13g2_IOPadInOut30mA.01pad.c2p_en0.c2p0 | 3.5 | 0.024 | 25 | p2c | -0.2395 | -0.0288 | 0.02905 | 0.004971 | -1.32e-09 |
| sg13g2_IOPadInOut30mA.01pad.c2p_en0.c2p0 | 3.5 | 0.024 | 25 | pad | 0.2 | 0.7759 | 0.7759 | 0.1379 | -1.6e-17 |
| sg13g2_IOPadInOut30mA.01pad.c2p_en0.c2p0 | 3.5 | 0.024 | 25 | vdd | 0.3062 | 0.02425 | 0.06448 | 0.009333 | 1.66e-09 |
| sg13g2_IOPadInOut30mA.01pad.c2p_en0.c2p0 | 3.5 | 0.024 | 25 | vss | -0.09681 | -0.1154 | 0.1154 | 0.004014 | -3.37e-10 |
| sg13g2_IOPadInOut30mA.01pad.c2p_en0.c2p0 | 3.5 | 0.096 | 25 | c2p | -3.022e-05 | -5.757e-07 | 8.675e-07 | 4.221e-12 | -0 |
| sg13g2_IOPadInOut30mA.01pad.c2p_en0.c2p0 | 3.5 | 0.096 | 25 | c2p_en | 3.786e-05 | -6.092e-07 | 1.011e-06 | 7.386e-12 | -0 |
| sg13g2_IOPadInOut30mA.01pad.c2p_en0.c2p0 | 3.5 | 0.096 | 25 | iovdd | -0.1253 | -0.4321 | 0.4321 | 0.04204 | 4.53e-20 |
| sg13g2_IOPadInOut30mA.01pad.c2p_en0.c2p0 | 3.5 | 0.096 | 25 | iovss | -0.06458 | -0.2224 | 0.2224 | 0.008214 | 2.21e-20 |
| sg13g2_IOPadInOut30mA.01pad.c2p_en0.c2p0 | 3.5 | 0.096 | 25 | p2c | -0.5754 | -0.1152 | 0.1161 | 0.04739 | -5.28e-09 |
| sg13g2_IOPadInOut30mA.01pad.c2p_en0.c2p0 | 3.5 | 0.096 | 25 | pad | 0.2 | 0.7759 | 0.7759 | 0.1379 | -1.6e-17 |
| sg13g2_IOPadInOut30mA.01pad.c2p_en0.c2p0 | 3.5 | 0.096 | 25 | vdd | 0.6163 | 0.1101 | 0.1491 | 0.05634 | 5.62e-09 |
| sg13g2_IOPadInOut30mA.01pad.c2p_en0.c2p0 | 3.5 | 0.096 | 25 | vss | -0.08133 | -0.1149 | 0.1149 | 0.003726 | -3.37e-10 |
| sg13g2_IOPadInOut30mA.01pad.c2p_en0.c2p0 | 3.5 | 0.24 | 25 | c2p | -3.022e-05 | -5.757e-07 | 8.675e-07 | 4.221e-12 | -0 |
| sg13g2_IOPadInOut30mA.01pad.c2p_en0.c2p0 | 3.5 | 0.24 | 25 | c2p_en | 3.786e-05 | -6.092e-07 | 1.011e-06 | 7.386e-12 | -0 |
| sg13g2_IOPadInOut30mA.01pad.c2p_en0.c2p0 | 3.5 | 0.24 | 25 | iovdd | -0.1253 | -0.4321 | 0.4321 | 0.04204 | 4.53e-20 |
| sg13g2_IOPadInOut30mA.01pad.c2p_en0.c2p0 | 3.5 | 0.24 | 25 | iovss | -0.06457 | -0.2224 | 0.2224 | 0.008214 | 2.21e-20 |
| sg13g2_IOPadInOut30mA.01pad.c2p_en0.c2p0 | 3.5 | 0.24 | 25 | p2c | -0.7706 | -0.288 | 0.2897 | 0.16 | -1.32e-08 |
| sg13g2_IOPadInOut30mA.01pad.c2p_en0.c2p0 | 3.5 | 0.24 | 25 | pad | 0.2 | 0.7759 | 0.7759 | 0.1379 | -1.6e-17 |
| sg13g2_IOPadInOut30mA.01pad.c2p_en0.c2p0 | 3.5 | 0.24 | 25 | vdd | 0.789 | 0.2831 | 0.3184 | 0.1705 | 1.35e-08 |
| sg13g2_IOPadInOut30mA.01pad.c2p_en0.c2p0 | 3.5 | 0.24 | 25 | vss | -0.07579 | -0.1151 | 0.1151 | 0.003563 | -3.37e-10 |
| sg13g2_IOPadInOut30mA.01pad.c2p_en0.c2p0 | 0.12 | 0.024 | 85 | c2p | 0.003221 | 9.466e-08 | 1.021e-05 | 4.073e-09 | -0 |
| sg13g2_IOPadInOut30mA.01pad.c2p_en0.c2p0 | 0.12 | 0.024 | 85 | c2p_en | 0.002028 | 8.945e-08 | 1.352e-05 | 7.346e-09 | -0 |
| sg13g2_IOPadInOut30mA.01pad.c2p_en0.c2p0 | 0.12 | 0.024 | 85 | iovdd | -3.052 | -0.4379 | 0.4379 | 0.8359 | 6.5e-19 |
| sg13g2_IOPadInOut30mA.01pad.c2p_en0.c2p0 | 0.12 | 0.024 | 85 | iovss | -1.296 | -0.2331 | 0.2331 | 0.2008 | 3.82e-19 |
| sg13g2_IOPadInOut30mA.01pad.c2p_en0.c2p0 | 0.12 | 0.024 | 85 | p2c | -0.4633 | -0.02877 | 0.03097 | 0.01053 | -1.47e-08 |
| sg13g2_IOPadInOut30mA.01pad.c2p_en0.c2p0 | 0.12 | 0.024 | 85 | pad | 5.108 | 0.7925 | 0.7925 | 2.581 | -2.95e-16 |
| sg13g2_IOPadInOut30mA.01pad.c2p_en0.c2p0 | 0.12 | 0.024 | 85 | vdd | 0.4845 | 0.02537 | 0.04136 | 0.01257 | 1.84e-08 |
| sg13g2_IOPadInOut30mA.01pad.c2p_en0.c2p0 | 0.12 | 0.024 | 85 | vss | -0.7949 | -0.1166 | 0.1169 | 0.0572 | -3.74e-09 |
| sg13g2_IOPadInOut30mA.01pad.c2p_en0.c2p0 | 0.12 | 0.096 | 85 | c2p | -0.0008745 | -1.264e-07 | 9.824e-06 | 3.513e-09 | -0 |
| sg13g2_IOPadInOut30mA.01pad.c2p_en0.c2p0 | 0.12 | 0.096 | 85 | c2p_en | 0.001117 | -1.899e-07 | 1.325e-05 | 6.284e-09 | -0 |
| sg13g2_IOPadInOut30mA.01pad.c2p_en0.c2p0 | 0.12 | 0.096 | 85 | iovdd | -3.049 | -0.4381 | 0.4381 | 0.8373 | 6.5e-19 |
| sg13g2_IOPadInOut30mA.01pad.c2p_en0.c2p0 | 0.12 | 0.096 | 85 | iovss | -1.296 | -0.2337 | 0.2337 | 0.2012 | 3.83e-19 |
| sg13g2_IOPadInOut30mA.01pad.c2p_en0.c2p0 | 0.12 | 0.096 | 85 | p2c | -0.7465 | -0.1152 | 0.1203 | 0.06455 | -5.88e-08 |
| sg13g2_IOPadInOut30mA.01pad.c2p_en0.c2p0 | 0.12 | 0.096 | 85 | pad | 5.108 | 0.7933 | 0.7933 | 2.585 | -2.95e-16 |
| sg13g2_IOPadInOut30mA.01pad.c2p_en0.c2p0 | 0.12 | 0.096 | 85 | vdd | 0.7719 | 0.1128 | 0.1286 | 0.06728 | 6.25e-08 |
| sg13g2_IOPadInOut30mA.01pad.c2p_en0.c2p0 | 0.12 | 0.096 | 85 | vss | -0.7903 | -0.1177 | 0.118 | 0.05605 | -3.74e-09 |
| sg13g2_IOPadInOut30mA.01pad.c2p_en0.c2p0 | 0.12 | 0.24 | 85 | c2p | -0.0008745 | -1.263e-07 | 9.825e-06 | 3.512e-09 | -0 |
| sg13g2_IOPadInOut30mA.01pad.c2p_en0.c2p0 | 0.12 | 0.24 | 85 | c2p_en | 0.001116 | -1.892e-07 | 1.325e-05 | 6.281e-09 | -0 |
| sg13g2_IOPadInOut30mA.01pad.c2p_en0.c2p0 | 0.12 | 0.24 | 85 | iovdd | -3.048 | -0.438 | 0.438 | 0.8372 | 6.51e-19 |
| sg13g2_IOPadInOut30mA.01pad.c2p_en0.c2p0 | 0.12 | 0.24 | 85 | iovss | -1.296 | -0.2336 | 0.2336 | 0.2012 | 3.83e-19 |
| sg13g2_IOPadInOut30mA.01pad.c2p_en0.c2p0 | 0.12 | 0.24 | 85 | p2c | -0.8508 | -0.288 | 0.2945 | 0.1798 | -1.47e-07 |
| sg13g2_IOPadInOut30mA.01pad.c2p_en0.c2p0 | 0.12 | 0.24 | 85 | pad | 5.108 | 0.7931 | 0.7931 | 2.585 | -2.95e-16 |
| sg13g2_IOPadInOut30mA.01pad.c2p_en0.c2p0 | 0.12 | 0.24 | 85 | vdd | 0.8634 | 0.286 | 0.3016 | 0.1827 | 1.51e-07 |
| sg13g2_IOPadInOut30mA.01pad.c2p_en0.c2p0 | 0.12 | 0.24 | 85 | vss | -0.7963 | -0.118 | 0.1182 | 0.0553 | -3.74e-09 |
| sg13g2_IOPadInOut30mA.01pad.c2p_en0.c2p0 | 0.6 | 0.024 | 85 | c2p | 0.0001754 | -3.8e-07 | 2.28e-06 | 1.431e-10 | -0 |
| sg13g2_IOPadInOut30mA.01pad.c2p_en0.c2p0 | 0.6 | 0.024 | 85 | c2p_en | 0.0002247 | -4.154e-07 | 2.993e-06 | 2.533e-10 | -0 |
| sg13g2_IOPadInOut30mA.01pad.c2p_en0.c2p0 | 0.6 | 0.024 | 85 | iovdd | -0.7035 | -0.4387 | 0.4387 | 0.2253 | 6.45e-19 |
| sg13g2_IOPadInOut30mA.01pad.c2p_en0.c2p0 | 0.6 | 0.024 | 85 | iovss | -0.3624 | -0.2385 | 0.2385 | 0.07016 | 3.8e-19 |
| sg13g2_IOPadInOut30mA.01pad.c2p_en0.c2p0 | 0.6 | 0.024 | 85 | p2c | -0.3879 | -0.02879 | 0.02963 | 0.008266 | -1.46e-08 |
| sg13g2_IOPadInOut30mA.01pad.c2p_en0.c2p0 | 0.6 | 0.024 | 85 | pad | 1.231 | 0.7987 | 0.7987 | 0.8132 | -2.93e-16 |
| sg13g2_IOPadInOut30mA.01pad.c2p_en0.c2p0 | 0.6 | 0.024 | 85 | vdd | 0.4791 | 0.02425 | 0.0566 | 0.01453 | 1.83e-08 |
| sg13g2_IOPadInOut30mA.01pad.c2p_en0.c2p0 | 0.6 | 0.024 | 85 | vss | -0.2805 | -0.1156 | 0.1157 | 0.01835 | -3.71e-09 |
| sg13g2_IOPadInOut30mA.01pad.c2p_en0.c2p0 | 0.6 | 0.24 | 85 | c2p | 0.0001754 | -3.83e-07 | 2.283e-06 | 1.431e-10 | -0 |
| sg13g2_IOPadInOut30mA.01pad.c2p_en0.c2p0 | 0.6 | 0.24 | 85 | c2p_en | 0.0002247 | -4.186e-07 | 2.996e-06 | 2.533e-10 | -0 |
| sg13g2_IOPadInOut30mA.01pad.c2p_en0.c2p0 | 0.6 | 0.24 | 85 | iovdd | -0.7035 | -0.4387 | 0.4387 | 0.2253 | 6.45e-19 |
| sg13g2_IOPadInOut30mA.01pad.c2p_en0.c2p0 | 0.6 | 0.24 | 85 | iovss | -0.3624 | -0.2386 | 0.2386 | 0.07018 | 3.8e-19 |
| sg13g2_IOPadInOut30mA.01pad.c2p_en0.c2p0 | 0.6 | 0.24 | 85 | p2c | -0.7987 | -0.288 | 0.2917 | 0.1694 | -1.46e-07 |
| sg13g2_IOPadInOut30mA.01pad.c2p_en0.c2p0 | 0.6 | 0.24 | 85 | pad | 1.232 | 0.7989 | 0.7989 | 0.8131 | -2.93e-16 |
| sg13g2_IOPadInOut30mA.01pad.c2p_en0.c2p0 | 0.6 | 0.24 | 85 | vdd | 0.7967 | 0.2846 | 0.2972 | 0.167 | 1.5e-07 |
| sg13g2_IOPadInOut30mA.01pad.c2p_en0.c2p0 | 0.6 | 0.24 | 85 | vss | -0.2622 | -0.1167 | 0.1169 | 0.01786 | -3.71e-09 |
