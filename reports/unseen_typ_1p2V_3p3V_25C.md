# Unseen points at typ_1p2V_3p3V_25C

Written by the bench `unseen` (`python3 -m padrate.unseen`), which `signoff run signoff/padrate.toml` runs on the build in build/. This report is of the store of a CI sample (padrate build --sample). Each point is the centre of a grid rectangle of a written table, simulated by plain ngspice and compared with bilinear interpolation of the table. The ratio is the error over its bound of 5 percent or 2 ps, the larger. A three-state pad's table load includes the pad's own written capacitance, so its capacitor is the table load less that capacitance.

| arc | table | points | worst ratio | recipes of the bench |
|---|---|---|---|---|
| sg13g2_IOPadOut4mA.c2p.pad | cell_rise | 4 | 0.097 | loose default |
| sg13g2_IOPadOut4mA.c2p.pad | rise_transition | 4 | 0.032 | loose default |
| sg13g2_IOPadOut4mA.c2p.pad | cell_fall | 4 | 0.073 | loose default |
| sg13g2_IOPadOut4mA.c2p.pad | fall_transition | 4 | 0.048 | loose default |
| sg13g2_IOPadOut30mA.c2p.pad | cell_rise | 6 | 0.343 | loose default |
| sg13g2_IOPadOut30mA.c2p.pad | rise_transition | 6 | 0.400 | loose default |
| sg13g2_IOPadOut30mA.c2p.pad | cell_fall | 6 | 0.229 | loose default |
| sg13g2_IOPadOut30mA.c2p.pad | fall_transition | 6 | 0.192 | loose default |
| sg13g2_IOPadTriOut16mA.c2p.pad | cell_rise | 4 | 0.424 | loose default |
| sg13g2_IOPadTriOut16mA.c2p.pad | rise_transition | 4 | 0.148 | loose default |
| sg13g2_IOPadTriOut16mA.c2p.pad | cell_fall | 4 | 0.384 | loose default |
| sg13g2_IOPadTriOut16mA.c2p.pad | fall_transition | 4 | 0.269 | loose default |
| sg13g2_IOPadTriOut16mA.c2p_en.pad.enable | cell_rise | 4 | 0.440 | loose default |
| sg13g2_IOPadTriOut16mA.c2p_en.pad.enable | rise_transition | 4 | 0.146 | loose default |
| sg13g2_IOPadTriOut16mA.c2p_en.pad.enable | cell_fall | 4 | 0.382 | loose default |
| sg13g2_IOPadTriOut16mA.c2p_en.pad.enable | fall_transition | 4 | 0.106 | loose default |

Function mismatches: 0. An enabled or driven output must settle to the value of Liberty's function, and a disabled pad's current must fall below the lower slew threshold share of its value before the edge. Points that failed every recipe: 0.
