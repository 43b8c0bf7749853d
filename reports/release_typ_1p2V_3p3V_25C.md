# Release check at typ_1p2V_3p3V_25C

The release check of the README (Release check) on the release build of the whole typical corner. Its tables are
copied from the outputs of the runs that the first table names: the build's log and store (`grids.json` through
`currents.grid_lines`), the release playback's `playback_release.md`, and signoff's report. The build ran from a copy of
the project at commit 5d0b308; the release playback and both signoff runs from a copy at commit d1645cd, which adds
the release playback's verdict (doc/method.md, What a miss of the release playback leaves out) and does not change
how an event or a timing point is simulated. All ran on the 8-core machine with the diode correction.

## What was run

| run | command | result |
|---|---|---|
| release build of the corner | `padrate build --workers 6` (cores 2 to 7) | 1,804 timing points in 1,825 CPU s; 3,008 probe events in 4,984 CPU s of transients (5,904 of event tasks); 28,952 grid events in 36,544 CPU s of transients and 45,681 CPU s of event tasks (1.58 an event, 1.25 times the transients); 4,940 of them extrapolated from a gmin pair; 3 failed; 9,227 s of wall time to the store and 9,660 s with the views (2 h 41 min), 54,362 CPU s in all; every stored event read back its own temperature and its load within 1e-6 |
| release playback | `python3 -m padrate.playback --release` (6 workers) | 510 events, 10 a vector at each of 40, 95 and 131.25 C, of the 17 vectors that the build wrote; 5 vectors miss (below) and are left out with their cycles; 575 s with writing the views again |
| signoff on the full library, before the release playback's verdict | `signoff run signoff/padrate.toml --only lock,logic,liberty,arcs,reference,spec` | SIGNOFF FAIL: lock and liberty pass, logic open (the two `tool:` rows of the CI sample), arcs 42 of 46 (below), spec 9 of 11: unseen 0.331 of its bound with no function mismatch, model_correction 0.3455 and 0.5629, playback charge 3.49 and squared-current integral 5.54 of the bound; 4 min 32 s |
| signoff on the full library, after it | the same | SIGNOFF FAIL: lock, liberty, logic and arcs as before; spec 6 of 11, since the bench playback compares no cycle, every output cycle being left out, and stops (a check that cannot judge fails); its 4,205 figures of the 12 vectors left give 0.877 of the bound at worst (peak of InOut30mA's rising c2p event); 2 min 50 s |

## Event grids of the release build

The 18 vectors kept hold 28,952 events against 24,640 on the uniform grid of ratio 1.4 (27,104 with the bidirectional
pad's receiver, whose cycle is left out). Against the grids that the earlier start of the release build printed
(commit c3b284c), only TriOut16mA's c2p vectors differ: their last slew interval, 1.26 to 2.5 ns, is divided into 3
parts where it was divided into 7, so they have 20 slews where they had 24. Between the two commits the refinement's
code changed only in how the uniform axis is divided (`build.em_axis`), which sets no refined grid; the cause was not
traced, and the probes' figures are not repeated bit for bit between builds (What misses, below).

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

## Release playback

Taken from `build/reports/typ_1p2V_3p3V_25C/playback_release.md`.

510 events, 0 of them failed every recipe.

| cell | vector | figure | points | worst ratio | at slew (ns), load (pF), temperature (C) | source |
|---|---|---|---|---|---|---|
| sg13g2_IOPadOut4mA | sg13g2_IOPadOut4mA.01c2p | peak | 30 | 0.314 | 0.06302, 3.376, 95 | path_gate_drive |
| sg13g2_IOPadOut4mA | sg13g2_IOPadOut4mA.01c2p | charge | 30 | 1.717 | 0.3098, 4.496, 131.25 | path_core_supply |
| sg13g2_IOPadOut4mA | sg13g2_IOPadOut4mA.01c2p | sq | 30 | 0.678 | 0.4568, 1.752, 40 | path_core_supply |
| sg13g2_IOPadOut4mA | sg13g2_IOPadOut4mA.01c2p | frequency | 30 | 0.063 | 0.1777, 2.104, 131.25 | limit |
| sg13g2_IOPadOut4mA | sg13g2_IOPadOut4mA.10c2p | peak | 30 | 0.205 | 0.4568, 1.752, 40 | path_short_circuit_fall |
| sg13g2_IOPadOut4mA | sg13g2_IOPadOut4mA.10c2p | charge | 30 | 0.178 | 2.11, 9.158, 40 | pin_vdd |
| sg13g2_IOPadOut4mA | sg13g2_IOPadOut4mA.10c2p | sq | 30 | 0.241 | 2.11, 9.158, 40 | path_core_supply |
| sg13g2_IOPadOut4mA | sg13g2_IOPadOut4mA.10c2p | frequency | 30 | 0.057 | 0.1777, 2.104, 131.25 | limit |
| sg13g2_IOPadIn | sg13g2_IOPadIn.01pad | peak | 30 | 0.129 | 2.996, 0.1152, 131.25 | path_p2c_stage |
| sg13g2_IOPadIn | sg13g2_IOPadIn.01pad | charge | 30 | 0.442 | 0.2549, 0.04441, 40 | pin_vdd |
| sg13g2_IOPadIn | sg13g2_IOPadIn.01pad | sq | 30 | 0.382 | 0.2929, 0.03095, 95 | pin_vdd |
| sg13g2_IOPadIn | sg13g2_IOPadIn.01pad | frequency | 30 | 0.056 | 3.003, 0.1142, 131.25 | limit |
| sg13g2_IOPadOut30mA | sg13g2_IOPadOut30mA.10c2p | peak | 30 | 0.366 | 0.07048, 24.63, 40 | path_core_supply |
| sg13g2_IOPadOut30mA | sg13g2_IOPadOut30mA.10c2p | charge | 30 | 0.283 | 0.3195, 6.603, 95 | pin_vss |
| sg13g2_IOPadOut30mA | sg13g2_IOPadOut30mA.10c2p | sq | 30 | 0.328 | 0.1366, 11.57, 95 | path_short_circuit_fall |
| sg13g2_IOPadOut30mA | sg13g2_IOPadOut30mA.10c2p | frequency | 30 | 0.054 | 1.836, 4.453, 40 | limit |
| sg13g2_IOPadOut30mA | sg13g2_IOPadOut30mA.01c2p | peak | 30 | 0.544 | 0.03931, 16.03, 40 | path_gate_drive |
| sg13g2_IOPadOut30mA | sg13g2_IOPadOut30mA.01c2p | charge | 30 | 1.343 | 0.7262, 17.13, 40 | path_core_supply |
| sg13g2_IOPadOut30mA | sg13g2_IOPadOut30mA.01c2p | sq | 30 | 0.694 | 0.3729, 2.213, 40 | path_core_supply |
| sg13g2_IOPadOut30mA | sg13g2_IOPadOut30mA.01c2p | frequency | 30 | 0.134 | 0.3195, 6.603, 95 | limit |
| sg13g2_IOPadTriOut16mA | sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | peak | 30 | 0.814 | 0.117, 7.921, 40 | path_core_supply |
| sg13g2_IOPadTriOut16mA | sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | charge | 30 | 4.719 | 0.05539, 9.825, 131.25 | path_short_circuit_rise |
| sg13g2_IOPadTriOut16mA | sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | sq | 30 | 0.299 | 2.246, 6.524, 40 | path_core_supply |
| sg13g2_IOPadTriOut16mA | sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | frequency | 30 | 0.023 | 2.369, 3.428, 95 | limit |
| sg13g2_IOPadTriOut16mA | sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | peak | 30 | 0.201 | 0.6737, 2.615, 131.25 | path_discharge |
| sg13g2_IOPadTriOut16mA | sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | charge | 30 | 0.162 | 2.246, 6.524, 40 | path_core_supply |
| sg13g2_IOPadTriOut16mA | sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | sq | 30 | 0.314 | 0.02211, 8.542, 95 | pin_c2p |
| sg13g2_IOPadTriOut16mA | sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | frequency | 30 | 0.104 | 0.6737, 2.615, 131.25 | limit |
| sg13g2_IOPadTriOut16mA | sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | peak | 30 | 0.747 | 0.02305, 6.064, 95 | path_core_supply |
| sg13g2_IOPadTriOut16mA | sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | charge | 30 | 0.276 | 2.073, 1.192, 40 | path_core_supply |
| sg13g2_IOPadTriOut16mA | sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | sq | 30 | 0.382 | 0.5821, 1.911, 40 | path_core_supply |
| sg13g2_IOPadTriOut16mA | sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | frequency | 30 | 0.053 | 0.05306, 7.33, 40 | limit |
| sg13g2_IOPadTriOut16mA | sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | peak | 30 | 0.255 | 0.1191, 1.142, 40 | path_short_circuit_fall |
| sg13g2_IOPadTriOut16mA | sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | charge | 30 | 0.215 | 0.1745, 2.364, 131.25 | path_short_circuit_fall |
| sg13g2_IOPadTriOut16mA | sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | sq | 30 | 0.290 | 0.1745, 2.364, 131.25 | path_discharge |
| sg13g2_IOPadTriOut16mA | sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | frequency | 30 | 0.045 | 0.1404, 7.5, 95 | limit |
| sg13g2_IOPadTriOut16mA | sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | peak | 30 | 0.158 | 0.1566, 2.181, 40 | path_core_supply |
| sg13g2_IOPadTriOut16mA | sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | charge | 30 | 0.172 | 2.344, 1.155, 40 | path_core_supply |
| sg13g2_IOPadTriOut16mA | sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | sq | 30 | 0.369 | 0.393, 7.409, 131.25 | pin_c2p_en |
| sg13g2_IOPadTriOut16mA | sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | frequency | 30 | 0.151 | 2.344, 1.155, 40 | limit |
| sg13g2_IOPadTriOut16mA | sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | peak | 30 | 0.471 | 0.1545, 7.859, 95 | path_core_supply |
| sg13g2_IOPadTriOut16mA | sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | charge | 30 | 0.323 | 0.02178, 5.267, 40 | pin_pad |
| sg13g2_IOPadTriOut16mA | sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | sq | 30 | 0.594 | 0.02178, 5.267, 40 | pin_pad |
| sg13g2_IOPadTriOut16mA | sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | frequency | 30 | 0.123 | 2.156, 9.539, 40 | limit |
| sg13g2_IOPadInOut30mA | sg13g2_IOPadInOut30mA.10c2p.c2p_en1 | peak | 30 | 0.092 | 0.05877, 2.262, 131.25 | path_core_supply |
| sg13g2_IOPadInOut30mA | sg13g2_IOPadInOut30mA.10c2p.c2p_en1 | charge | 30 | 0.372 | 0.2809, 9.733, 131.25 | path_core_supply |
| sg13g2_IOPadInOut30mA | sg13g2_IOPadInOut30mA.10c2p.c2p_en1 | sq | 30 | 2.259 | 2.211, 8.897, 40 | path_core_supply |
| sg13g2_IOPadInOut30mA | sg13g2_IOPadInOut30mA.10c2p.c2p_en1 | frequency | 30 | 0.046 | 2.296, 4.071, 131.25 | limit |
| sg13g2_IOPadInOut30mA | sg13g2_IOPadInOut30mA.01c2p.c2p_en1 | peak | 30 | 0.755 | 0.114, 8.153, 95 | path_core_supply |
| sg13g2_IOPadInOut30mA | sg13g2_IOPadInOut30mA.01c2p.c2p_en1 | charge | 30 | 0.451 | 0.114, 8.153, 95 | path_gate_drive |
| sg13g2_IOPadInOut30mA | sg13g2_IOPadInOut30mA.01c2p.c2p_en1 | sq | 30 | 0.377 | 0.2809, 9.733, 131.25 | pin_c2p |
| sg13g2_IOPadInOut30mA | sg13g2_IOPadInOut30mA.01c2p.c2p_en1 | frequency | 30 | 0.466 | 0.114, 8.153, 95 | limit |
| sg13g2_IOPadInOut30mA | sg13g2_IOPadInOut30mA.01c2p_en.c2p1 | peak | 30 | 0.600 | 0.08717, 5.522, 40 | path_gate_drive |
| sg13g2_IOPadInOut30mA | sg13g2_IOPadInOut30mA.01c2p_en.c2p1 | charge | 30 | 0.451 | 0.397, 9.214, 40 | path_core_supply |
| sg13g2_IOPadInOut30mA | sg13g2_IOPadInOut30mA.01c2p_en.c2p1 | sq | 30 | 0.367 | 0.397, 9.214, 40 | pin_c2p_en |
| sg13g2_IOPadInOut30mA | sg13g2_IOPadInOut30mA.01c2p_en.c2p1 | frequency | 30 | 0.179 | 0.3826, 7.689, 131.25 | limit |
| sg13g2_IOPadInOut30mA | sg13g2_IOPadInOut30mA.01c2p_en.c2p0 | peak | 30 | 0.292 | 0.03343, 9.148, 95 | path_core_supply |
| sg13g2_IOPadInOut30mA | sg13g2_IOPadInOut30mA.01c2p_en.c2p0 | charge | 30 | 2.926 | 0.339, 4.802, 40 | path_core_supply |
| sg13g2_IOPadInOut30mA | sg13g2_IOPadInOut30mA.01c2p_en.c2p0 | sq | 30 | 7.127 | 0.339, 4.802, 40 | path_core_supply |
| sg13g2_IOPadInOut30mA | sg13g2_IOPadInOut30mA.01c2p_en.c2p0 | frequency | 30 | 0.059 | 2.21, 1.14, 40 | limit |
| sg13g2_IOPadInOut30mA | sg13g2_IOPadInOut30mA.10c2p_en.c2p1 | peak | 30 | 0.184 | 0.2092, 1.21, 131.25 | path_core_supply |
| sg13g2_IOPadInOut30mA | sg13g2_IOPadInOut30mA.10c2p_en.c2p1 | charge | 30 | 0.169 | 2.156, 2.73, 40 | path_core_supply |
| sg13g2_IOPadInOut30mA | sg13g2_IOPadInOut30mA.10c2p_en.c2p1 | sq | 30 | 0.362 | 0.5634, 7.988, 40 | pin_c2p_en |
| sg13g2_IOPadInOut30mA | sg13g2_IOPadInOut30mA.10c2p_en.c2p1 | frequency | 30 | 0.146 | 2.156, 2.73, 40 | limit |
| sg13g2_IOPadInOut30mA | sg13g2_IOPadInOut30mA.10c2p_en.c2p0 | peak | 30 | 0.222 | 0.07194, 7.881, 40 | path_core_supply |
| sg13g2_IOPadInOut30mA | sg13g2_IOPadInOut30mA.10c2p_en.c2p0 | charge | 30 | 0.339 | 2.063, 5.424, 131.25 | pin_pad |
| sg13g2_IOPadInOut30mA | sg13g2_IOPadInOut30mA.10c2p_en.c2p0 | sq | 30 | 0.570 | 2.063, 5.424, 131.25 | pin_pad |
| sg13g2_IOPadInOut30mA | sg13g2_IOPadInOut30mA.10c2p_en.c2p0 | frequency | 30 | 0.131 | 2.321, 4.753, 40 | limit |

| cell | cycle | points | worst ratio | at slew (ns), load (pF), temperature (C) |
|---|---|---|---|---|
| sg13g2_IOPadOut4mA | (01 c2p -> 01 pad -> 10 c2p -> 10 pad) | 30 | 0.054 | 0.1777, 2.104, 131.25 |
| sg13g2_IOPadOut30mA | (01 c2p -> 01 pad -> 10 c2p -> 10 pad) | 30 | 0.054 | 0.937, 28.74, 95 |
| sg13g2_IOPadTriOut16mA | ((01 c2p -> 01 pad -> 10 c2p -> 10 pad) && c2p_en) | 30 | 0.056 | 2.246, 6.524, 40 |
| sg13g2_IOPadInOut30mA | ((01 c2p -> 01 pad -> 10 c2p -> 10 pad) && c2p_en) | 30 | 0.042 | 0.04371, 8.725, 40 |

Figures past their bound: 66.
- sg13g2_IOPadOut4mA.01c2p path_core_supply charge: 2 points, worst 1.72 of the bound at slew 0.3098 ns, load 4.496 pF, 131.25 C
- sg13g2_IOPadOut4mA.01c2p pin_vdd charge: 2 points, worst 1.72 of the bound at slew 0.3098 ns, load 4.496 pF, 131.25 C
- sg13g2_IOPadOut30mA.01c2p path_core_supply charge: 1 points, worst 1.34 of the bound at slew 0.7262 ns, load 17.13 pF, 40 C
- sg13g2_IOPadOut30mA.01c2p pin_vdd charge: 1 points, worst 1.34 of the bound at slew 0.7262 ns, load 17.13 pF, 40 C
- sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 path_short_circuit_rise charge: 2 points, worst 4.72 of the bound at slew 0.05539 ns, load 9.825 pF, 131.25 C
- sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 pin_iovss charge: 2 points, worst 4.72 of the bound at slew 0.05539 ns, load 9.825 pF, 131.25 C
- sg13g2_IOPadInOut30mA.10c2p.c2p_en1 path_core_supply sq: 9 points, worst 2.26 of the bound at slew 2.211 ns, load 8.897 pF, 40 C
- sg13g2_IOPadInOut30mA.10c2p.c2p_en1 pin_vdd sq: 9 points, worst 2.26 of the bound at slew 2.211 ns, load 8.897 pF, 40 C
- sg13g2_IOPadInOut30mA.10c2p.c2p_en1 pin_vss sq: 6 points, worst 1.68 of the bound at slew 0.08989 ns, load 9.643 pF, 95 C
- sg13g2_IOPadInOut30mA.01c2p_en.c2p0 path_core_supply sq: 9 points, worst 7.13 of the bound at slew 0.339 ns, load 4.802 pF, 40 C
- sg13g2_IOPadInOut30mA.01c2p_en.c2p0 pin_vdd sq: 9 points, worst 7.13 of the bound at slew 0.339 ns, load 4.802 pF, 40 C
- sg13g2_IOPadInOut30mA.01c2p_en.c2p0 pin_vss sq: 6 points, worst 3.69 of the bound at slew 0.02238 ns, load 4.4 pF, 131.25 C
- sg13g2_IOPadInOut30mA.01c2p_en.c2p0 path_core_supply charge: 2 points, worst 2.93 of the bound at slew 0.339 ns, load 4.802 pF, 40 C
- sg13g2_IOPadInOut30mA.01c2p_en.c2p0 pin_vdd charge: 2 points, worst 2.93 of the bound at slew 0.339 ns, load 4.802 pF, 40 C
- sg13g2_IOPadInOut30mA.01c2p_en.c2p0 pin_vdd abs_charge: 2 points, worst 2.39 of the bound at slew 0.339 ns, load 4.802 pF, 40 C
- sg13g2_IOPadInOut30mA.01c2p_en.c2p0 pin_vss charge: 1 points, worst 1.52 of the bound at slew 0.339 ns, load 4.802 pF, 40 C
- sg13g2_IOPadInOut30mA.01c2p_en.c2p0 pin_vss abs_charge: 1 points, worst 1.25 of the bound at slew 0.339 ns, load 4.802 pF, 40 C

Events that failed every recipe: 0.

Vectors and cycles left out of build/lib and build/alf by this playback: 5.
- sg13g2_IOPadInOut30mA.01c2p_en.c2p0: 32 figures past the bound, the worst path_core_supply sq at 7.13 of the bound at slew 0.339 ns, load 4.802 pF, 40 C
- sg13g2_IOPadInOut30mA.10c2p.c2p_en1: 24 figures past the bound, the worst path_core_supply sq at 2.26 of the bound at slew 2.211 ns, load 8.897 pF, 40 C
- sg13g2_IOPadOut30mA.01c2p: 2 figures past the bound, the worst path_core_supply charge at 1.34 of the bound at slew 0.7262 ns, load 17.13 pF, 40 C
- sg13g2_IOPadOut4mA.01c2p: 4 figures past the bound, the worst path_core_supply charge at 1.72 of the bound at slew 0.3098 ns, load 4.496 pF, 131.25 C
- sg13g2_IOPadTriOut16mA.01c2p.c2p_en1: 4 figures past the bound, the worst path_short_circuit_rise charge at 4.72 of the bound at slew 0.05539 ns, load 9.825 pF, 131.25 C

Every figure that misses is a charge or a squared-current integral of a supply with little net flow: vdd (path
core_supply) of the rising c2p events of Out4mA, Out30mA and the bidirectional pad's falling c2p event and enable with
c2p low, and iovss (path short_circuit_rise) of TriOut16mA's rising c2p event. On the bidirectional pad's two vectors
the misses lie at all three temperatures, at 9 of 30 points, where the written vdd squared-current integrals are 1e-17
to 9e-17 A^2 s. Peaks, the frequency limits of the events and every cycle's limit pass: the worst event limit is 0.466
of its bound and the worst cycle 0.056.

## Signoff on the full library

signoff's arcs check fails on four slews of the two three-state pads: two of TriOut16mA that stand on
`signoff/pending` as `tool:` rows for the CI sample, and two of sg13g2_IOPadInOut30mA, whose arcs the CI sample does not
build. The cause is the same: signoff drives the table's load index as external capacitance, while OpenSTA adds the
pad's own written capacitance (0.2337 pF on InOut30mA) to the net, and padrate characterises the tables at the index
less that capacitance. signoff reads 622.6 ps against the table's 587.8 ps at 330 ps and 2 pF (5.6 percent), and 692.8
against 657.8 ps at 60 ps and 2.5 pF between points (5.0 percent). The bench unseen, which reads the tables as OpenSTA
does, gives 0.290 of its bound on InOut30mA's c2p rise_transition and 0.331 at worst on the whole library.

| figure | before the verdict | after it |
|---|---|---|
| unseen, worst delay or slew over its bound | 0.3308 (Out30mA rise_transition) | 0.3308 |
| unseen, function mismatches | 0 | 0 |
| model_correction, timing and electromigration | 0.3455, 0.5629 | 0.3455, 0.5629 |
| playback, peak | 0.877 | not judged (no cycle) |
| playback, charge | 3.490 (Out30mA rising c2p, vdd, at 0.9036 ns, 11.58 pF, -30 C) | not judged (no cycle) |
| playback, squared-current integral | 5.538 (InOut30mA falling c2p, vdd, at 0.2835 ns, 8.01 pF, 131.25 C) | not judged (no cycle) |
| playback, frequency | 0.364 | not judged (no cycle) |

## Kit median

`reports/kit_median_typ_1p2V_3p3V_25C_full.md`, written by `padrate write` from this build's store: every written arc
meets 25 percent, the worst written table at 14.9 percent (TriOut16mA enable cell_fall). The six tables left out, as
before, are the disable transitions of both three-state pads (76.7, 47.2, 69.8 and 38.2 percent) and the receivers'
pad-to-p2c cell_rise (67.6 percent on each).

## What misses

- The five vectors of the release playback and their cycles: out of build/lib's `em_max_toggle_rate` groups and
  build/alf, with every output cycle, so the full library holds no electromigration group.
- sg13g2_IOPadIn's falling pad event and its cycle: three events at 1.2, 1.905 and 2.4 ns, 0.144 pF and -40 C have no
  value, since every recipe ends with the stop rule met while the measured window is still open. The same events
  completed in a build of sg13g2_IOPadIn alone (`padrate build --cells sg13g2_IOPadIn --workers 2`, commit d1645cd),
  where a run of the same event took 606 accepted points against 613 here.
- The bidirectional pad's receiver cycle: its probe at 0.24 ns, 0.192 pF and 150 C fails, and 49 of its probe events
  failed (0.168 to 0.24 pF, 17 at 25 C and 32 at 150 C). A run of that probe alone through the build's pool (commit
  d1645cd) fails at every recipe and gmin of the ladder: each window closes after about 226 accepted points with vss
  leaving 6.89 to 7.45 percent of its charge to the remainder past the window's end, against 5.5, or, at 2e-8 S, with
  the window still open.
- The four slews of signoff's arcs check above, and the playback bench, which cannot judge a model without a cycle.
