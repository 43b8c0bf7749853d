# Unseen points at typ_1p2V_3p3V_25C

Written by the bench `unseen` (`python3 -m padrate.unseen`), which `signoff run signoff/padrate.toml` runs on the build in build/. This report is of the store of a full build (padrate build). Each point is the centre of a grid rectangle of a written table, simulated by plain ngspice and compared with bilinear interpolation of the table. The ratio is the error over its bound of 5 percent or 2 ps, the larger. A three-state pad's table load includes the pad's own written capacitance, so its capacitor is the table load less that capacitance.

| arc | table | points | worst ratio | recipes of the bench |
|---|---|---|---|---|
| sg13g2_IOPadOut4mA.c2p.pad | cell_rise | 30 | 0.037 | loose default |
| sg13g2_IOPadOut4mA.c2p.pad | rise_transition | 30 | 0.020 | loose default |
| sg13g2_IOPadOut4mA.c2p.pad | cell_fall | 30 | 0.021 | loose default |
| sg13g2_IOPadOut4mA.c2p.pad | fall_transition | 30 | 0.030 | loose default |
| sg13g2_IOPadOut30mA.c2p.pad | cell_rise | 30 | 0.223 | loose default |
| sg13g2_IOPadOut30mA.c2p.pad | rise_transition | 30 | 0.331 | loose default |
| sg13g2_IOPadOut30mA.c2p.pad | cell_fall | 30 | 0.108 | loose default |
| sg13g2_IOPadOut30mA.c2p.pad | fall_transition | 30 | 0.205 | loose default |
| sg13g2_IOPadTriOut16mA.c2p.pad | cell_rise | 30 | 0.122 | loose default |
| sg13g2_IOPadTriOut16mA.c2p.pad | rise_transition | 30 | 0.111 | loose default |
| sg13g2_IOPadTriOut16mA.c2p.pad | cell_fall | 30 | 0.080 | loose default |
| sg13g2_IOPadTriOut16mA.c2p.pad | fall_transition | 30 | 0.073 | loose default |
| sg13g2_IOPadTriOut16mA.c2p_en.pad.enable | cell_rise | 30 | 0.128 | loose default |
| sg13g2_IOPadTriOut16mA.c2p_en.pad.enable | rise_transition | 30 | 0.089 | loose default |
| sg13g2_IOPadTriOut16mA.c2p_en.pad.enable | cell_fall | 30 | 0.106 | loose default |
| sg13g2_IOPadTriOut16mA.c2p_en.pad.enable | fall_transition | 30 | 0.035 | loose default |
| sg13g2_IOPadInOut30mA.c2p.pad | cell_rise | 30 | 0.113 | loose default |
| sg13g2_IOPadInOut30mA.c2p.pad | rise_transition | 30 | 0.290 | loose default |
| sg13g2_IOPadInOut30mA.c2p.pad | cell_fall | 30 | 0.065 | loose default |
| sg13g2_IOPadInOut30mA.c2p.pad | fall_transition | 30 | 0.119 | loose default |
| sg13g2_IOPadInOut30mA.c2p_en.pad.enable | cell_rise | 30 | 0.136 | loose default |
| sg13g2_IOPadInOut30mA.c2p_en.pad.enable | rise_transition | 30 | 0.207 | loose default |
| sg13g2_IOPadInOut30mA.c2p_en.pad.enable | cell_fall | 30 | 0.120 | loose default |
| sg13g2_IOPadInOut30mA.c2p_en.pad.enable | fall_transition | 30 | 0.157 | loose default |

Function mismatches: 0. An enabled or driven output must settle to the value of Liberty's function, and a disabled pad's current must fall below the lower slew threshold share of its value before the edge. Points that failed every recipe: 0.
