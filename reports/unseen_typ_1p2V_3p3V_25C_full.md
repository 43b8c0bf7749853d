# Unseen points at typ_1p2V_3p3V_25C

Written by the bench `unseen` (`python3 -m padrate.unseen`), which `signoff run signoff/padrate.toml` runs on the build in build/. This report is of the store of a full build (padrate build). Each point is the centre of a grid rectangle of a written table, simulated by plain ngspice and compared with bilinear interpolation of the table. The ratio is the error over its bound of 5 percent or 2 ps, the larger. A three-state pad's table load includes the pad's own written capacitance, so its capacitor is the table load less that capacitance.

| arc | table | points | worst ratio | recipes of the bench |
|---|---|---|---|---|
| sg13g2_IOPadOut4mA.c2p.pad | cell_rise | 30 | 0.036 | alternate zero_gmin, fast zero_gmin, loose zero_gmin |
| sg13g2_IOPadOut4mA.c2p.pad | rise_transition | 30 | 0.020 | alternate zero_gmin, fast zero_gmin, loose zero_gmin |
| sg13g2_IOPadOut4mA.c2p.pad | cell_fall | 30 | 0.020 | loose zero_gmin |
| sg13g2_IOPadOut4mA.c2p.pad | fall_transition | 30 | 0.035 | loose zero_gmin |
| sg13g2_IOPadOut30mA.c2p.pad | cell_rise | 30 | 0.223 | loose zero_gmin |
| sg13g2_IOPadOut30mA.c2p.pad | rise_transition | 30 | 0.330 | loose zero_gmin |
| sg13g2_IOPadOut30mA.c2p.pad | cell_fall | 30 | 0.107 | loose zero_gmin |
| sg13g2_IOPadOut30mA.c2p.pad | fall_transition | 30 | 0.205 | loose zero_gmin |
| sg13g2_IOPadTriOut16mA.c2p.pad | cell_rise | 30 | 0.122 | fast default, fast zero_gmin, loose zero_gmin |
| sg13g2_IOPadTriOut16mA.c2p.pad | rise_transition | 30 | 0.112 | fast default, fast zero_gmin, loose zero_gmin |
| sg13g2_IOPadTriOut16mA.c2p.pad | cell_fall | 30 | 0.076 | loose zero_gmin |
| sg13g2_IOPadTriOut16mA.c2p.pad | fall_transition | 30 | 0.072 | loose zero_gmin |
| sg13g2_IOPadTriOut16mA.c2p_en.pad.enable | cell_rise | 30 | 0.128 | loose default |
| sg13g2_IOPadTriOut16mA.c2p_en.pad.enable | rise_transition | 30 | 0.089 | loose default |
| sg13g2_IOPadTriOut16mA.c2p_en.pad.enable | cell_fall | 30 | 0.103 | loose zero_gmin |
| sg13g2_IOPadTriOut16mA.c2p_en.pad.enable | fall_transition | 30 | 0.036 | loose zero_gmin |
| sg13g2_IOPadInOut30mA.c2p.pad | cell_rise | 30 | 0.113 | alternate zero_gmin, loose zero_gmin |
| sg13g2_IOPadInOut30mA.c2p.pad | rise_transition | 30 | 0.271 | alternate zero_gmin, loose zero_gmin |
| sg13g2_IOPadInOut30mA.c2p.pad | cell_fall | 30 | 0.061 | loose zero_gmin |
| sg13g2_IOPadInOut30mA.c2p.pad | fall_transition | 30 | 0.122 | loose zero_gmin |
| sg13g2_IOPadInOut30mA.c2p_en.pad.enable | cell_rise | 30 | 0.140 | loose zero_gmin |
| sg13g2_IOPadInOut30mA.c2p_en.pad.enable | rise_transition | 30 | 0.223 | loose zero_gmin |
| sg13g2_IOPadInOut30mA.c2p_en.pad.enable | cell_fall | 30 | 0.118 | loose zero_gmin |
| sg13g2_IOPadInOut30mA.c2p_en.pad.enable | fall_transition | 30 | 0.178 | loose zero_gmin |

Function mismatches: 0. An enabled or driven output must settle to the value of Liberty's function, and a disabled pad's current must fall below the lower slew threshold share of its value before the edge. Points that failed every recipe: 0.
