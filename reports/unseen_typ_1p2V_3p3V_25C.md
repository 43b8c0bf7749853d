# Unseen points at typ_1p2V_3p3V_25C

Written by the signoff bench `unseen` (`python3 -m padrate.unseen`, run by `signoff run signoff/padrate.toml`). Each point is the centre of a grid rectangle of a written table, simulated by plain ngspice and compared with bilinear interpolation of the table. The ratio is the error over its bound of 5 percent or 2 ps, the larger. A three-state pad's table load includes the pad's own written capacitance, so its capacitor is the table load less that capacitance.

| arc | table | points | worst ratio | recipes of the bench |
|---|---|---|---|---|
| sg13g2_IOPadOut4mA.c2p.pad | cell_rise | 4 | 0.097 | fast zero_gmin, loose zero_gmin |
| sg13g2_IOPadOut4mA.c2p.pad | rise_transition | 4 | 0.032 | fast zero_gmin, loose zero_gmin |
| sg13g2_IOPadOut4mA.c2p.pad | cell_fall | 4 | 0.073 | loose zero_gmin |
| sg13g2_IOPadOut4mA.c2p.pad | fall_transition | 4 | 0.049 | loose zero_gmin |
| sg13g2_IOPadOut30mA.c2p.pad | cell_rise | 6 | 0.343 | alternate zero_gmin, loose zero_gmin |
| sg13g2_IOPadOut30mA.c2p.pad | rise_transition | 6 | 0.400 | alternate zero_gmin, loose zero_gmin |
| sg13g2_IOPadOut30mA.c2p.pad | cell_fall | 6 | 0.228 | loose zero_gmin |
| sg13g2_IOPadOut30mA.c2p.pad | fall_transition | 6 | 0.190 | loose zero_gmin |
| sg13g2_IOPadTriOut16mA.c2p.pad | cell_rise | 4 | 0.424 | fast zero_gmin |
| sg13g2_IOPadTriOut16mA.c2p.pad | rise_transition | 4 | 0.148 | fast zero_gmin |
| sg13g2_IOPadTriOut16mA.c2p.pad | cell_fall | 4 | 0.382 | loose zero_gmin |
| sg13g2_IOPadTriOut16mA.c2p.pad | fall_transition | 4 | 0.269 | loose zero_gmin |
| sg13g2_IOPadTriOut16mA.c2p_en.pad.enable | cell_rise | 4 | 0.441 | loose default |
| sg13g2_IOPadTriOut16mA.c2p_en.pad.enable | rise_transition | 4 | 0.146 | loose default |
| sg13g2_IOPadTriOut16mA.c2p_en.pad.enable | cell_fall | 4 | 0.379 | loose zero_gmin |
| sg13g2_IOPadTriOut16mA.c2p_en.pad.enable | fall_transition | 4 | 0.101 | loose zero_gmin |

Function mismatches: 0. An enabled or driven output must settle to the value of Liberty's function, and a disabled pad's current must fall below the lower slew threshold share of its value before the edge. Points that failed every recipe: 0.
