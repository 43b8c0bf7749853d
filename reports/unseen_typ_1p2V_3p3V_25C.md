# Unseen points at typ_1p2V_3p3V_25C

Written by the signoff bench `unseen` (`python3 -m padrate.unseen`, run by `signoff run signoff/padrate.toml`). Each point is the centre of a grid rectangle of a written table, simulated by plain ngspice and compared with bilinear interpolation of the table. The ratio is the error over its bound of 5 percent or 2 ps, the larger.

| arc | table | points | worst ratio | recipes of the bench |
|---|---|---|---|---|
| sg13g2_IOPadOut4mA.c2p.pad | cell_rise | 4 | 0.098 | loose zero_gmin |
| sg13g2_IOPadOut4mA.c2p.pad | rise_transition | 4 | 0.032 | loose zero_gmin |
| sg13g2_IOPadOut4mA.c2p.pad | cell_fall | 4 | 0.073 | loose zero_gmin |
| sg13g2_IOPadOut4mA.c2p.pad | fall_transition | 4 | 0.049 | loose zero_gmin |

Outputs that did not settle to the value of Liberty's function: 0. Points that failed every recipe: 0.
