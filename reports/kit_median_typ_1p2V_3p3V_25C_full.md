# Kit median at typ_1p2V_3p3V_25C

Written by `padrate write` from the store of a full build (padrate build), whose characterisation took 5881 CPU seconds. Each figure is the median, over the kit's grid points that lie inside padrate's table, of the relative error against the kit's sg13g2_io table. The bound is 25 percent; an arc with a class past it is left out of the library whole.

| arc | table | kit points | median error (%) | in the library |
|---|---|---|---|---|
| sg13g2_IOPadOut4mA.c2p.pad | cell_rise | 42 | 5.7 | yes |
| sg13g2_IOPadOut4mA.c2p.pad | cell_fall | 42 | 7.9 | yes |
| sg13g2_IOPadOut4mA.c2p.pad | rise_transition | 42 | 2.4 | yes |
| sg13g2_IOPadOut4mA.c2p.pad | fall_transition | 42 | 2.3 | yes |
| sg13g2_IOPadIn.pad.p2c | cell_rise | 42 | 67.1 | no, past the bound |
| sg13g2_IOPadIn.pad.p2c | cell_fall | 42 | 1.5 | no, arc left out |
| sg13g2_IOPadIn.pad.p2c | rise_transition | 42 | 4.6 | no, arc left out |
| sg13g2_IOPadIn.pad.p2c | fall_transition | 42 | 6.5 | no, arc left out |

max_capacitance of sg13g2_IOPadOut4mA.c2p.pad: 1.189 pF, the least load at which the output transition of any input slew reaches 1.2 ns (the slew leg; the EM leg is not built).
