# Release check at typ_1p2V_3p3V_25C

The release check of the README (Release check) on full builds, as far as it was run. Its tables are copied from the outputs of those runs: the build logs, each cell build's grids.json through `currents.grid_lines`, and its playback_release.md, as each section names. The commands ran from copies of the project taken at commit c3b284c (the release build) and at the working trees that became commits ae6ced8 (the first two cell builds) and 30083bd (the third), on the 8-core machine, with the diode correction.

## What was run and what was not

| run | command | result |
|---|---|---|
| release build of the corner | `padrate build --workers 7` | stopped after the probe and kit-point events of every vector: 4,520 events at 25 and 150 C in 885 and 1,304 s, beside a CI run on two cores; each vector's grid was printed (below); the other 28,400 events were not run, and nothing of the build is stored |
| full build of the 30 mA pad | `padrate build --cells sg13g2_IOPadOut30mA --workers 6` | 226 timing points in 530 CPU s; 284 probe events in 726 CPU s; 4,032 grid events, every one at the default gmin, in 9,835 CPU s of transients and 11,017 CPU s of event tasks (2.73 an event, 1.12 times the transients); 2,145 s of wall time |
| full build of sg13g2_IOPadOut4mA and sg13g2_IOPadIn | `padrate build --cells sg13g2_IOPadOut4mA sg13g2_IOPadIn --workers 6` | 366 timing points in 307 CPU s; 568 probe events in 418 CPU s; 4,368 grid events in 3,233 CPU s of transients and 4,061 CPU s of event tasks; 872 s of wall time; 2 events failed (below) |
| full build of sg13g2_IOPadTriOut16mA | `padrate build --cells sg13g2_IOPadTriOut16mA --workers 6` | 536 timing points in 722 CPU s; 852 probe events in 1,602 CPU s; 10,696 grid events, 2,464 of them (the releases) extrapolated from a gmin pair, in 18,137 CPU s of transients and 21,767 CPU s of event tasks; 4,282 s of wall time, beside a CI run on two cores for its first half hour |
| release playback of each cell build | `python3 -m padrate.playback --release` | 60 events on the 30 mA pad, 90 on Out4mA and In, 180 on TriOut16mA; misses below |
| unseen bench and signoff on a full library | `signoff run signoff/padrate.toml --only lock,logic,liberty,arcs,reference,spec` | not run: no full library of the five cells was built |

Every stored event of the three cell builds read back its own temperature and load capacitor. The probe events of every cell built gave the same grids in its cell build as in the release build.

## Event grids of the release build

| vector | slews | loads | events at seven temperatures | uniform grid |
|---|---|---|---|---|
| sg13g2_IOPadIn, both pad events | 16 | 8 | 896 each | 1,232 each |
| sg13g2_IOPadOut4mA, both c2p events | 23 | 8 | 1,288 each | 1,386 each |
| sg13g2_IOPadOut30mA, both c2p events | 24 | 12 | 2,016 each | 1,386 each |
| sg13g2_IOPadTriOut16mA, both c2p events | 24 | 17 | 2,856 each | 1,386 each |
| sg13g2_IOPadTriOut16mA (01 c2p_en), c2p high and low | 23, 22 | 8, 8 | 1,288 and 1,232 | 1,386 each |
| sg13g2_IOPadTriOut16mA (10 c2p_en), c2p high and low | 18, 22 | 11, 7 | 1,386 and 1,078 | 1,386 each |
| sg13g2_IOPadInOut30mA, both c2p events | 22 | 15 | 2,310 each | 1,386 each |
| sg13g2_IOPadInOut30mA (01 c2p_en), c2p high and low | 20, 22 | 9, 16 | 1,260 and 2,464 | 1,386 each |
| sg13g2_IOPadInOut30mA (10 c2p_en), c2p high and low | 18, 22 | 11, 7 | 1,386 and 1,078 | 1,386 each |
| sg13g2_IOPadInOut30mA, both pad events | left out | | | 1,232 each |

The 18 vectors kept hold 29,904 events against 24,640 on the uniform grid (27,104 with the bidirectional pad's receiver, whose cycle is left out because its falling pad event at 0.24 ns, 0.192 pF and 150 C failed; 51 of that vector's probe and kit-point events failed, at 0.168 to 0.24 pF at 150 C and 0.216 and 0.24 pF at 25 C).

## Refined axes of the cell builds

Written by `currents.grid_lines` from each cell build's store, as `padrate write` puts them in its currents report.

### sg13g2_IOPadOut30mA

The grids hold 4032 events against 2772 on the uniform grid of ratio 1.4.

| vector | slews | loads | temperatures | events | uniform grid | own slew parts | own load parts | intervals unmet |
|---|---|---|---|---|---|---|---|---|
| sg13g2_IOPadOut30mA.01c2p | 24 | 12 | 7 | 2016 | 1386 | 8 3 3 3 2 2 | 6 2 1 1 1 | 2 |
| sg13g2_IOPadOut30mA.10c2p | 24 | 12 | 7 | 2016 | 1386 | 5 2 3 3 3 3 | 3 2 1 1 1 | 0 |

| vector | slews (ns) | loads (pF) |
|---|---|---|
| sg13g2_IOPadOut30mA.01c2p | 0.02, 0.02446, 0.02991, 0.03657, 0.04472, 0.05469, 0.06687, 0.08178, 0.1, 0.1193, 0.1424, 0.17, 0.2121, 0.2645, 0.33, 0.4115, 0.5132, 0.64, 0.8021, 1.005, 1.26, 1.583, 1.99, 2.5 | 2, 2.402, 2.884, 3.464, 4.16, 4.996, 6, 9.165, 14, 18, 24, 30 |
| sg13g2_IOPadOut30mA.10c2p | 0.02, 0.02446, 0.02991, 0.03657, 0.04472, 0.05469, 0.06687, 0.08178, 0.1, 0.1193, 0.1424, 0.17, 0.2121, 0.2645, 0.33, 0.4115, 0.5132, 0.64, 0.8021, 1.005, 1.26, 1.583, 1.99, 2.5 | 2, 2.402, 2.884, 3.464, 4.16, 4.996, 6, 9.165, 14, 18, 24, 30 |

Intervals that no division up to the limit of parts meets at half the bound, with the figure that misses (the playback judges the grid there):

- sg13g2_IOPadOut30mA.01c2p slew 0.02 to 0.1 at 2, 25 C: path_gate_drive.peak
- sg13g2_IOPadOut30mA.01c2p slew 0.02 to 0.1 at 6, 150 C: path_gate_drive.peak

### sg13g2_IOPadOut4mA and sg13g2_IOPadIn

The grids hold 4368 events against 5236 on the uniform grid of ratio 1.4.

| vector | slews | loads | temperatures | events | uniform grid | own slew parts | own load parts | intervals unmet |
|---|---|---|---|---|---|---|---|---|
| sg13g2_IOPadIn.01pad | 16 | 8 | 7 | 896 | 1232 | 4 2 1 2 3 2 | 2 2 1 1 1 | 0 |
| sg13g2_IOPadIn.10pad | 16 | 8 | 7 | 896 | 1232 | 2 2 1 3 3 2 | 2 2 1 1 1 | 0 |
| sg13g2_IOPadOut4mA.01c2p | 23 | 8 | 7 | 1288 | 1386 | 6 3 4 3 2 2 | 2 1 1 2 1 | 0 |
| sg13g2_IOPadOut4mA.10c2p | 23 | 8 | 7 | 1288 | 1386 | 5 2 3 3 3 3 | 2 1 1 1 1 | 0 |

| vector | slews (ns) | loads (pF) |
|---|---|---|
| sg13g2_IOPadIn.01pad | 0.12, 0.1427, 0.1697, 0.2018, 0.24, 0.3394, 0.48, 0.6, 0.756, 0.9524, 1.2, 1.512, 1.905, 2.4, 2.898, 3.5 | 0.024, 0.03394, 0.048, 0.06788, 0.096, 0.144, 0.192, 0.24 |
| sg13g2_IOPadIn.10pad | 0.12, 0.1427, 0.1697, 0.2018, 0.24, 0.3394, 0.48, 0.6, 0.756, 0.9524, 1.2, 1.512, 1.905, 2.4, 2.898, 3.5 | 0.024, 0.03394, 0.048, 0.06788, 0.096, 0.144, 0.192, 0.24 |
| sg13g2_IOPadOut4mA.01c2p | 0.02, 0.02615, 0.0342, 0.04472, 0.05848, 0.07647, 0.1, 0.1193, 0.1424, 0.17, 0.2007, 0.2369, 0.2796, 0.33, 0.4115, 0.5132, 0.64, 0.8021, 1.005, 1.26, 1.583, 1.99, 2.5 | 1, 1.414, 2, 3, 4, 5.292, 7, 10 |
| sg13g2_IOPadOut4mA.10c2p | 0.02, 0.02615, 0.0342, 0.04472, 0.05848, 0.07647, 0.1, 0.1193, 0.1424, 0.17, 0.2007, 0.2369, 0.2796, 0.33, 0.4115, 0.5132, 0.64, 0.8021, 1.005, 1.26, 1.583, 1.99, 2.5 | 1, 1.414, 2, 3, 4, 5.292, 7, 10 |

### sg13g2_IOPadTriOut16mA

The grids hold 10696 events against 8316 on the uniform grid of ratio 1.4.

| vector | slews | loads | temperatures | events | uniform grid | own slew parts | own load parts | intervals unmet |
|---|---|---|---|---|---|---|---|---|
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 24 | 17 | 7 | 2856 | 1386 | 6 2 2 3 3 7 | 4 1 1 2 8 | 8 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 24 | 17 | 7 | 2856 | 1386 | 5 2 2 2 3 3 | 2 1 1 2 2 | 0 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 23 | 8 | 7 | 1288 | 1386 | 4 8 2 2 3 3 | 2 1 1 2 1 | 1 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 22 | 8 | 7 | 1232 | 1386 | 7 2 3 3 3 3 | 2 1 1 2 1 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 18 | 11 | 7 | 1386 | 1386 | 5 2 2 2 3 3 | 3 2 1 2 2 | 0 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 22 | 7 | 7 | 1078 | 1386 | 8 2 2 3 3 3 | 2 1 1 1 1 | 6 |

| vector | slews (ns) | loads (pF) |
|---|---|---|
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02, 0.02615, 0.0342, 0.04472, 0.05848, 0.07647, 0.1, 0.1304, 0.17, 0.2369, 0.33, 0.4115, 0.5132, 0.64, 0.8021, 1.005, 1.26, 1.39, 1.532, 1.69, 1.864, 2.056, 2.267, 2.5 | 1, 1.189, 1.414, 1.682, 2, 3, 4, 5.292, 7, 7.319, 7.653, 8.002, 8.367, 8.748, 9.147, 9.564, 10 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02, 0.02615, 0.0342, 0.04472, 0.05848, 0.07647, 0.1, 0.1304, 0.17, 0.2369, 0.33, 0.4115, 0.5132, 0.64, 0.8021, 1.005, 1.26, 1.39, 1.532, 1.69, 1.864, 2.056, 2.267, 2.5 | 1, 1.189, 1.414, 1.682, 2, 3, 4, 5.292, 7, 7.319, 7.653, 8.002, 8.367, 8.748, 9.147, 9.564, 10 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02, 0.02991, 0.04472, 0.06687, 0.1, 0.1069, 0.1142, 0.122, 0.1304, 0.1393, 0.1489, 0.1591, 0.17, 0.2369, 0.33, 0.4596, 0.64, 0.8021, 1.005, 1.26, 1.583, 1.99, 2.5 | 1, 1.414, 2, 3, 4, 5.292, 7, 10 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02, 0.02517, 0.03168, 0.03986, 0.05017, 0.06314, 0.07946, 0.1, 0.1304, 0.17, 0.2121, 0.2645, 0.33, 0.4115, 0.5132, 0.64, 0.8021, 1.005, 1.26, 1.583, 1.99, 2.5 | 1, 1.414, 2, 3, 4, 5.292, 7, 10 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02, 0.02759, 0.03807, 0.05253, 0.07248, 0.1, 0.1304, 0.17, 0.2369, 0.33, 0.4596, 0.64, 0.8021, 1.005, 1.26, 1.583, 1.99, 2.5 | 1, 1.26, 1.587, 2, 2.449, 3, 4, 5.292, 7, 8.367, 10 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02, 0.02446, 0.02991, 0.03657, 0.04472, 0.05469, 0.06687, 0.08178, 0.1, 0.1304, 0.17, 0.2369, 0.33, 0.4115, 0.5132, 0.64, 0.8021, 1.005, 1.26, 1.583, 1.99, 2.5 | 1, 1.414, 2, 3, 4, 7, 10 |

Intervals that no division up to the limit of parts meets at half the bound, with the figure that misses (the playback judges the grid there):

- sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 load 7 to 10 at 0.1, 150 C: path_short_circuit_rise.charge
- sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 load 7 to 10 at 0.1, 150 C: pin_iovss.charge
- sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 load 7 to 10 at 0.17, 150 C: path_short_circuit_rise.charge
- sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 load 7 to 10 at 0.17, 150 C: pin_iovss.charge
- sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 load 7 to 10 at 0.33, 150 C: path_short_circuit_rise.charge
- sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 load 7 to 10 at 0.33, 150 C: pin_iovss.charge
- sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 load 7 to 10 at 0.64, 150 C: path_short_circuit_rise.charge
- sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 load 7 to 10 at 0.64, 150 C: pin_iovss.charge
- sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 slew 0.1 to 0.17 at 4, 150 C: path_gate_drive.peak
- sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 slew 0.02 to 0.1 at 1, 25 C: path_core_supply.peak
- sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 slew 0.02 to 0.1 at 2, 25 C: path_core_supply.peak
- sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 slew 0.02 to 0.1 at 3, 25 C: path_core_supply.peak
- sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 slew 0.02 to 0.1 at 4, 25 C: path_core_supply.peak
- sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 slew 0.02 to 0.1 at 7, 25 C: path_core_supply.peak
- sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 slew 0.02 to 0.1 at 10, 25 C: path_core_supply.peak

## Release playback

Taken from `build/reports/typ_1p2V_3p3V_25C/playback_release.md` of each cell build.

### sg13g2_IOPadOut30mA

60 events, 0 of them failed every recipe.

| cell | vector | figure | points | worst ratio | at slew (ns), load (pF), temperature (C) | source |
|---|---|---|---|---|---|---|
| sg13g2_IOPadOut30mA | sg13g2_IOPadOut30mA.10c2p | peak | 30 | 0.587 | 0.04769, 2.33, 95 | path_core_supply |
| sg13g2_IOPadOut30mA | sg13g2_IOPadOut30mA.10c2p | charge | 30 | 0.218 | 0.04724, 7.189, 95 | pin_vss |
| sg13g2_IOPadOut30mA | sg13g2_IOPadOut30mA.10c2p | sq | 30 | 0.321 | 0.2435, 11.02, 131.25 | path_discharge |
| sg13g2_IOPadOut30mA | sg13g2_IOPadOut30mA.10c2p | frequency | 30 | 0.061 | 0.04724, 7.189, 95 | limit |
| sg13g2_IOPadOut30mA | sg13g2_IOPadOut30mA.01c2p | peak | 30 | 0.170 | 0.04724, 7.189, 95 | path_charge |
| sg13g2_IOPadOut30mA | sg13g2_IOPadOut30mA.01c2p | charge | 30 | 1.640 | 0.4568, 3.219, 40 | path_core_supply |
| sg13g2_IOPadOut30mA | sg13g2_IOPadOut30mA.01c2p | sq | 30 | 0.677 | 0.4568, 3.219, 40 | path_core_supply |
| sg13g2_IOPadOut30mA | sg13g2_IOPadOut30mA.01c2p | frequency | 30 | 0.267 | 0.04724, 7.189, 95 | limit |

| cell | cycle | points | worst ratio | at slew (ns), load (pF), temperature (C) |
|---|---|---|---|---|
| sg13g2_IOPadOut30mA | (01 c2p -> 01 pad -> 10 c2p -> 10 pad) | 30 | 0.062 | 0.04724, 7.189, 95 |

Figures past their bound: 2.
- sg13g2_IOPadOut30mA.01c2p path_core_supply charge: 1 points, worst 1.64 of the bound at slew 0.4568 ns, load 3.219 pF, 40 C
- sg13g2_IOPadOut30mA.01c2p pin_vdd charge: 1 points, worst 1.64 of the bound at slew 0.4568 ns, load 3.219 pF, 40 C

Events that failed every recipe: 0.

### sg13g2_IOPadOut4mA and sg13g2_IOPadIn

90 events, 0 of them failed every recipe.

| cell | vector | figure | points | worst ratio | at slew (ns), load (pF), temperature (C) | source |
|---|---|---|---|---|---|---|
| sg13g2_IOPadIn | sg13g2_IOPadIn.01pad | peak | 30 | 0.129 | 2.996, 0.1152, 131.25 | path_p2c_stage |
| sg13g2_IOPadIn | sg13g2_IOPadIn.01pad | charge | 30 | 0.442 | 0.2549, 0.04441, 40 | pin_vdd |
| sg13g2_IOPadIn | sg13g2_IOPadIn.01pad | sq | 30 | 0.382 | 0.2929, 0.03095, 95 | pin_vdd |
| sg13g2_IOPadIn | sg13g2_IOPadIn.01pad | frequency | 30 | 0.056 | 3.003, 0.1142, 131.25 | limit |
| sg13g2_IOPadOut4mA | sg13g2_IOPadOut4mA.10c2p | peak | 30 | 0.205 | 0.4568, 1.752, 40 | path_short_circuit_fall |
| sg13g2_IOPadOut4mA | sg13g2_IOPadOut4mA.10c2p | charge | 30 | 0.178 | 2.11, 9.158, 40 | pin_vdd |
| sg13g2_IOPadOut4mA | sg13g2_IOPadOut4mA.10c2p | sq | 30 | 0.241 | 2.11, 9.158, 40 | path_core_supply |
| sg13g2_IOPadOut4mA | sg13g2_IOPadOut4mA.10c2p | frequency | 30 | 0.057 | 0.1777, 2.104, 131.25 | limit |
| sg13g2_IOPadOut4mA | sg13g2_IOPadOut4mA.01c2p | peak | 30 | 0.314 | 0.06302, 3.376, 95 | path_gate_drive |
| sg13g2_IOPadOut4mA | sg13g2_IOPadOut4mA.01c2p | charge | 30 | 1.719 | 0.3098, 4.496, 131.25 | path_core_supply |
| sg13g2_IOPadOut4mA | sg13g2_IOPadOut4mA.01c2p | sq | 30 | 0.678 | 0.4568, 1.752, 40 | path_core_supply |
| sg13g2_IOPadOut4mA | sg13g2_IOPadOut4mA.01c2p | frequency | 30 | 0.063 | 0.1777, 2.104, 131.25 | limit |

| cell | cycle | points | worst ratio | at slew (ns), load (pF), temperature (C) |
|---|---|---|---|---|
| sg13g2_IOPadOut4mA | (01 c2p -> 01 pad -> 10 c2p -> 10 pad) | 30 | 0.054 | 0.1777, 2.104, 131.25 |

Figures past their bound: 4.
- sg13g2_IOPadOut4mA.01c2p path_core_supply charge: 2 points, worst 1.72 of the bound at slew 0.3098 ns, load 4.496 pF, 131.25 C
- sg13g2_IOPadOut4mA.01c2p pin_vdd charge: 2 points, worst 1.72 of the bound at slew 0.3098 ns, load 4.496 pF, 131.25 C

Events that failed every recipe: 0.

### sg13g2_IOPadTriOut16mA

180 events, 0 of them failed every recipe.

| cell | vector | figure | points | worst ratio | at slew (ns), load (pF), temperature (C) | source |
|---|---|---|---|---|---|---|
| sg13g2_IOPadTriOut16mA | sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | peak | 30 | 0.235 | 0.02838, 8.9, 40 | path_gate_drive |
| sg13g2_IOPadTriOut16mA | sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | charge | 30 | 65.344 | 0.8475, 9.934, 131.25 | path_short_circuit_rise |
| sg13g2_IOPadTriOut16mA | sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | sq | 30 | 0.297 | 1.119, 2.578, 40 | path_core_supply |
| sg13g2_IOPadTriOut16mA | sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | frequency | 30 | 0.027 | 0.8607, 4.219, 131.25 | limit |
| sg13g2_IOPadTriOut16mA | sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | peak | 30 | 0.171 | 1.119, 2.578, 40 | path_short_circuit_fall |
| sg13g2_IOPadTriOut16mA | sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | charge | 30 | 0.161 | 2.322, 9.035, 40 | pin_vdd |
| sg13g2_IOPadTriOut16mA | sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | sq | 30 | 0.275 | 1.119, 2.578, 40 | path_short_circuit_fall |
| sg13g2_IOPadTriOut16mA | sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | frequency | 30 | 0.123 | 1.119, 2.578, 40 | limit |
| sg13g2_IOPadTriOut16mA | sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | peak | 30 | 0.832 | 0.02485, 1.061, 95 | path_core_supply |
| sg13g2_IOPadTriOut16mA | sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | charge | 30 | 0.280 | 2.29, 1.08, 40 | path_core_supply |
| sg13g2_IOPadTriOut16mA | sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | sq | 30 | 0.447 | 0.02485, 1.061, 95 | pin_c2p_en |
| sg13g2_IOPadTriOut16mA | sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | frequency | 30 | 0.053 | 0.1317, 7.412, 95 | limit |
| sg13g2_IOPadTriOut16mA | sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | peak | 30 | 0.305 | 0.03539, 2.794, 95 | path_core_supply |
| sg13g2_IOPadTriOut16mA | sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | charge | 30 | 0.304 | 0.4787, 2.103, 131.25 | path_short_circuit_fall |
| sg13g2_IOPadTriOut16mA | sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | sq | 30 | 0.224 | 0.05988, 7.682, 95 | pin_c2p |
| sg13g2_IOPadTriOut16mA | sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | frequency | 30 | 0.050 | 0.08443, 7.317, 40 | limit |
| sg13g2_IOPadTriOut16mA | sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | peak | 30 | 0.236 | 0.09, 9.731, 95 | path_core_supply |
| sg13g2_IOPadTriOut16mA | sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | charge | 30 | 0.171 | 2.246, 2.847, 40 | path_core_supply |
| sg13g2_IOPadTriOut16mA | sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | sq | 30 | 0.394 | 0.02209, 4.197, 40 | pin_c2p_en |
| sg13g2_IOPadTriOut16mA | sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | frequency | 30 | 0.169 | 2.246, 2.847, 40 | limit |
| sg13g2_IOPadTriOut16mA | sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | peak | 30 | 0.456 | 0.1455, 3.479, 40 | path_core_supply |
| sg13g2_IOPadTriOut16mA | sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | charge | 30 | 0.322 | 0.7762, 5.372, 40 | pin_pad |
| sg13g2_IOPadTriOut16mA | sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | sq | 30 | 0.593 | 0.7762, 5.372, 40 | pin_pad |
| sg13g2_IOPadTriOut16mA | sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | frequency | 30 | 0.132 | 2.443, 3.578, 40 | limit |

| cell | cycle | points | worst ratio | at slew (ns), load (pF), temperature (C) |
|---|---|---|---|---|
| sg13g2_IOPadTriOut16mA | ((01 c2p -> 01 pad -> 10 c2p -> 10 pad) && c2p_en) | 30 | 0.054 | 1.083, 6.682, 131.25 |

Figures past their bound: 2.
- sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 path_short_circuit_rise charge: 1 points, worst 65.34 of the bound at slew 0.8475 ns, load 9.934 pF, 131.25 C
- sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 pin_iovss charge: 1 points, worst 65.34 of the bound at slew 0.8475 ns, load 9.934 pF, 131.25 C

Events that failed every recipe: 0.

## Misses

- The rising c2p events of Out30mA and Out4mA miss vdd's charge (the core supply path and the vdd pin) by 1.64 and 1.72 times the bound, at one and two of 30 points: 0.4568 ns, 3.219 pF and 40 C on Out30mA (written -2.167e-15 C against -2.361e-15 C) and 0.3098 ns, 4.496 pF and 131.25 C on Out4mA (7.07e-16 C against 6.51e-16 C). vdd's net charge is a small difference of the input stage's inflow and outflow there and changes sign with temperature (Out4mA at 0.33 ns and 4 pF: -0.84e-15 C at 105 C, +0.94e-15 C at 125 C, against 17e-15 C of charge magnitude), so linear interpolation in temperature misses 5 percent of it, which has no floor; the temperature axis is the specification's and is not refined. Both stand on `signoff/pending` by name.
- TriOut16mA's rising c2p event misses iovss's charge (the rising short circuit and the iovss pin) by 65 times the
bound at one point of 30, 0.8475 ns, 9.934 pF and 131.25 C: 4.6e-17 C written against -2.0e-17 C simulated. iovss's
net charge there is the short circuit's less the charge that the remainder past the window's end returns, and it
changes sign between 125 and 150 C (0.8021 ns and 10 pF: +2.4e-16 C at 125 C, -1.16e-15 C at 150 C, against 3.9e-13 C
of charge magnitude), so 5 percent of it, with no floor, is 1e-18 C. It stands on `signoff/pending` by name.
- sg13g2_IOPadIn's falling pad event fails at 1.905 and 2.4 ns, 0.144 pF and -40 C: every recipe's run ends with the stop rule met, but the measured window is still open (at 2.97 and 3.55 ns), so the event has no value; its grid is incomplete and the vector and In's cycle are left out of that build's ALF model and Liberty.
- The kit median leaves sg13g2_IOPadIn's pad to p2c arc out, 67.6 percent on cell_rise, and TriOut16mA's disable arc, 76.7 percent on rise_transition, as `signoff/pending` holds; the c2p to pad arcs of Out30mA, Out4mA and TriOut16mA and TriOut16mA's enable arc lie at 2.4 to 14.9 percent.
