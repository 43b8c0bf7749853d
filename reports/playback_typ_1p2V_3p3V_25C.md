# Electromigration playback at typ_1p2V_3p3V_25C

Written by the bench `playback` (`python3 -m padrate.playback`), which `signoff run signoff/padrate.toml` runs on the ALF model of a CI sample (padrate build --sample) in build/alf. Each event is simulated again with signoff's header and netlist at a point that no table saw, midway between written slews or loads, and a quarter into a temperature interval or at the last temperature, and its figures are compared with the ALF tables interpolated there. Peak current is judged on each path's own pin and on every pin within 5 percent or 0.05 mA, charge and squared-current integral within 5 percent on every path and pin, and the frequency limit, evaluated from the fresh charges, within 5 percent. A ratio is the error over its bound.

| cell | vector | figure | points | worst ratio |
|---|---|---|---|---|
| sg13g2_IOPadOut4mA | sg13g2_IOPadOut4mA.01c2p | peak | 8 | 0.242 |
| sg13g2_IOPadOut4mA | sg13g2_IOPadOut4mA.01c2p | charge | 8 | 0.095 |
| sg13g2_IOPadOut4mA | sg13g2_IOPadOut4mA.01c2p | sq | 8 | 0.334 |
| sg13g2_IOPadOut4mA | sg13g2_IOPadOut4mA.01c2p | frequency | 8 | 0.002 |
| sg13g2_IOPadOut4mA | sg13g2_IOPadOut4mA.10c2p | peak | 8 | 0.276 |
| sg13g2_IOPadOut4mA | sg13g2_IOPadOut4mA.10c2p | charge | 8 | 0.041 |
| sg13g2_IOPadOut4mA | sg13g2_IOPadOut4mA.10c2p | sq | 8 | 0.269 |
| sg13g2_IOPadOut4mA | sg13g2_IOPadOut4mA.10c2p | frequency | 8 | 0.002 |
| sg13g2_IOPadOut30mA | sg13g2_IOPadOut30mA.10c2p | peak | 8 | 0.275 |
| sg13g2_IOPadOut30mA | sg13g2_IOPadOut30mA.10c2p | charge | 8 | 0.040 |
| sg13g2_IOPadOut30mA | sg13g2_IOPadOut30mA.10c2p | sq | 8 | 0.269 |
| sg13g2_IOPadOut30mA | sg13g2_IOPadOut30mA.10c2p | frequency | 8 | 0.020 |
| sg13g2_IOPadOut30mA | sg13g2_IOPadOut30mA.01c2p | peak | 8 | 0.242 |
| sg13g2_IOPadOut30mA | sg13g2_IOPadOut30mA.01c2p | charge | 8 | 0.200 |
| sg13g2_IOPadOut30mA | sg13g2_IOPadOut30mA.01c2p | sq | 8 | 0.333 |
| sg13g2_IOPadOut30mA | sg13g2_IOPadOut30mA.01c2p | frequency | 8 | 0.004 |
| sg13g2_IOPadTriOut16mA | sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | peak | 8 | 0.338 |
| sg13g2_IOPadTriOut16mA | sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | charge | 8 | 0.110 |
| sg13g2_IOPadTriOut16mA | sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | sq | 8 | 0.162 |
| sg13g2_IOPadTriOut16mA | sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | frequency | 8 | 0.005 |
| sg13g2_IOPadTriOut16mA | sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | peak | 8 | 0.518 |
| sg13g2_IOPadTriOut16mA | sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | charge | 8 | 0.081 |
| sg13g2_IOPadTriOut16mA | sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | sq | 8 | 0.126 |
| sg13g2_IOPadTriOut16mA | sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | frequency | 8 | 0.023 |
| sg13g2_IOPadTriOut16mA | sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | peak | 3 | 0.451 |
| sg13g2_IOPadTriOut16mA | sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | charge | 3 | 0.041 |
| sg13g2_IOPadTriOut16mA | sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | sq | 3 | 0.100 |
| sg13g2_IOPadTriOut16mA | sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | frequency | 3 | 0.002 |
| sg13g2_IOPadTriOut16mA | sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | peak | 3 | 0.477 |
| sg13g2_IOPadTriOut16mA | sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | charge | 3 | 0.156 |
| sg13g2_IOPadTriOut16mA | sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | sq | 3 | 0.092 |
| sg13g2_IOPadTriOut16mA | sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | frequency | 3 | 0.005 |
| sg13g2_IOPadTriOut16mA | sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | peak | 3 | 0.381 |
| sg13g2_IOPadTriOut16mA | sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | charge | 3 | 0.068 |
| sg13g2_IOPadTriOut16mA | sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | sq | 3 | 0.183 |
| sg13g2_IOPadTriOut16mA | sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | frequency | 3 | 0.015 |
| sg13g2_IOPadTriOut16mA | sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | peak | 3 | 0.250 |
| sg13g2_IOPadTriOut16mA | sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | charge | 3 | 0.086 |
| sg13g2_IOPadTriOut16mA | sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | sq | 3 | 0.109 |
| sg13g2_IOPadTriOut16mA | sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | frequency | 3 | 0.013 |

| cell | cycle | points | worst ratio |
|---|---|---|---|
| sg13g2_IOPadOut4mA | (01 c2p -> 01 pad -> 10 c2p -> 10 pad) | 8 | 0.004 |
| sg13g2_IOPadOut30mA | (01 c2p -> 01 pad -> 10 c2p -> 10 pad) | 8 | 0.004 |
| sg13g2_IOPadTriOut16mA | ((01 c2p -> 01 pad -> 10 c2p -> 10 pad) && c2p_en) | 8 | 0.005 |

Frequency tables that do not fall as temperature rises: 0.

Events that failed every recipe: 0.
