# Unseen points at typ_1p2V_3p3V_25C

Written by the bench `unseen` (`python3 -m padrate.unseen`), which `signoff run signoff/padrate.toml` runs on the build in build/. This report is of the store of a CI sample (padrate build --sample). Each point is simulated by plain ngspice and compared with the table as OpenSTA reads it, bilinear inside and the end intervals carried on outside. The points are the centre of every grid rectangle of a written table, and below the kit's first load index a load of 0.02 pF on the pin and 0.3 times that index, each at the first, middle and last written slew. The ratio is the error over its bound of 5 percent or 2 ps, the larger. A three-state pad's table load includes the pad's own written capacitance, so its capacitor is the table load less that capacitance.

| arc | table | centres | worst ratio | below the kit's index | worst ratio | recipes of the bench |
|---|---|---|---|---|---|---|
| sg13g2_IOPadOut4mA.c2p.pad | cell_rise | 12 | 0.238 | 6 | 0.145 | loose default |
| sg13g2_IOPadOut4mA.c2p.pad | rise_transition | 12 | 0.368 | 6 | 0.282 | loose default |
| sg13g2_IOPadOut4mA.c2p.pad | cell_fall | 12 | 0.235 | 6 | 0.063 | loose default |
| sg13g2_IOPadOut4mA.c2p.pad | fall_transition | 12 | 0.475 | 6 | 0.332 | loose default |
| sg13g2_IOPadOut30mA.c2p.pad | cell_rise | 14 | 0.343 | 6 | 0.030 | loose default |
| sg13g2_IOPadOut30mA.c2p.pad | rise_transition | 14 | 0.400 | 6 | 0.139 | loose default |
| sg13g2_IOPadOut30mA.c2p.pad | cell_fall | 14 | 0.229 | 6 | 0.008 | loose default |
| sg13g2_IOPadOut30mA.c2p.pad | fall_transition | 14 | 0.192 | 6 | 0.007 | loose default |
| sg13g2_IOPadTriOut16mA.c2p.pad | cell_rise | 12 | 0.424 | 6 | 0.028 | loose default |
| sg13g2_IOPadTriOut16mA.c2p.pad | rise_transition | 12 | 0.148 | 6 | 0.084 | loose default |
| sg13g2_IOPadTriOut16mA.c2p.pad | cell_fall | 12 | 0.384 | 6 | 0.008 | loose default |
| sg13g2_IOPadTriOut16mA.c2p.pad | fall_transition | 12 | 0.269 | 6 | 0.009 | loose default |
| sg13g2_IOPadTriOut16mA.c2p_en.pad.enable | cell_rise | 12 | 0.440 | 6 | 0.048 | loose default |
| sg13g2_IOPadTriOut16mA.c2p_en.pad.enable | rise_transition | 12 | 0.146 | 6 | 0.043 | loose default |
| sg13g2_IOPadTriOut16mA.c2p_en.pad.enable | cell_fall | 12 | 0.382 | 6 | 0.041 | loose default |
| sg13g2_IOPadTriOut16mA.c2p_en.pad.enable | fall_transition | 12 | 0.106 | 6 | 0.042 | loose default |

Function mismatches: 0. An enabled or driven output must settle to the value of Liberty's function, and a disabled pad's current must fall below the lower slew threshold share of its value before the edge. Points that failed every recipe: 0.
