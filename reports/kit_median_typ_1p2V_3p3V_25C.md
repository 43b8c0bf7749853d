# Kit median at typ_1p2V_3p3V_25C

Written by `padrate write` from the store of a CI sample (padrate build --sample). Its characterisation ran 548 timing points in 384 CPU seconds and 146 s on 6 workers, 0 of them started above the default gmin, with dantenna's area and perimeter diodes at tt = 0 (doc/method.md, Diode models). Each figure is the median, over the kit's grid points that lie inside padrate's table, of the relative error against the kit's sg13g2_io table. The bound is 25 percent. An arc with a table past it is left out of the library whole.

## By arc class

| class | table | arcs | kit points | median error (%) | worst arc | its median (%) |
|---|---|---|---|---|---|---|
| combinational output | cell_rise | 3 | 126 | 7.4 | sg13g2_IOPadTriOut16mA.c2p.pad | 10.7 |
| combinational output | cell_fall | 3 | 126 | 9.7 | sg13g2_IOPadTriOut16mA.c2p.pad | 12.2 |
| combinational output | rise_transition | 3 | 126 | 4.2 | sg13g2_IOPadTriOut16mA.c2p.pad | 8.4 |
| combinational output | fall_transition | 3 | 126 | 3.3 | sg13g2_IOPadTriOut16mA.c2p.pad | 7.1 |
| enable | cell_rise | 1 | 42 | 11.9 | sg13g2_IOPadTriOut16mA.c2p_en.pad.enable | 11.9 |
| enable | cell_fall | 1 | 42 | 15.6 | sg13g2_IOPadTriOut16mA.c2p_en.pad.enable | 15.6 |
| enable | rise_transition | 1 | 42 | 6.2 | sg13g2_IOPadTriOut16mA.c2p_en.pad.enable | 6.2 |
| enable | fall_transition | 1 | 42 | 8.4 | sg13g2_IOPadTriOut16mA.c2p_en.pad.enable | 8.4 |
| disable | cell_rise | 1 | 42 | 13.7 | sg13g2_IOPadTriOut16mA.c2p_en.pad.disable | 13.7 |
| disable | cell_fall | 1 | 42 | 1.6 | sg13g2_IOPadTriOut16mA.c2p_en.pad.disable | 1.6 |
| disable | rise_transition | 1 | 42 | 76.3 | sg13g2_IOPadTriOut16mA.c2p_en.pad.disable | 76.3 |
| disable | fall_transition | 1 | 42 | 46.5 | sg13g2_IOPadTriOut16mA.c2p_en.pad.disable | 46.5 |
| pad to p2c | cell_rise | 1 | 42 | 72.6 | sg13g2_IOPadIn.pad.p2c | 72.6 |
| pad to p2c | cell_fall | 1 | 42 | 1.2 | sg13g2_IOPadIn.pad.p2c | 1.2 |
| pad to p2c | rise_transition | 1 | 42 | 4.5 | sg13g2_IOPadIn.pad.p2c | 4.5 |
| pad to p2c | fall_transition | 1 | 42 | 6.1 | sg13g2_IOPadIn.pad.p2c | 6.1 |

## By arc

| arc | table | kit points | median error (%) | in the library |
|---|---|---|---|---|
| sg13g2_IOPadOut4mA.c2p.pad | cell_rise | 42 | 5.7 | yes |
| sg13g2_IOPadOut4mA.c2p.pad | cell_fall | 42 | 8.3 | yes |
| sg13g2_IOPadOut4mA.c2p.pad | rise_transition | 42 | 2.4 | yes |
| sg13g2_IOPadOut4mA.c2p.pad | fall_transition | 42 | 2.4 | yes |
| sg13g2_IOPadIn.pad.p2c | cell_rise | 42 | 72.6 | no, past the bound |
| sg13g2_IOPadIn.pad.p2c | cell_fall | 42 | 1.2 | no, arc left out |
| sg13g2_IOPadIn.pad.p2c | rise_transition | 42 | 4.5 | no, arc left out |
| sg13g2_IOPadIn.pad.p2c | fall_transition | 42 | 6.1 | no, arc left out |
| sg13g2_IOPadOut30mA.c2p.pad | cell_rise | 42 | 6.3 | yes |
| sg13g2_IOPadOut30mA.c2p.pad | cell_fall | 42 | 8.3 | yes |
| sg13g2_IOPadOut30mA.c2p.pad | rise_transition | 42 | 3.9 | yes |
| sg13g2_IOPadOut30mA.c2p.pad | fall_transition | 42 | 2.7 | yes |
| sg13g2_IOPadTriOut16mA.c2p.pad | cell_rise | 42 | 10.7 | yes |
| sg13g2_IOPadTriOut16mA.c2p.pad | cell_fall | 42 | 12.2 | yes |
| sg13g2_IOPadTriOut16mA.c2p.pad | rise_transition | 42 | 8.4 | yes |
| sg13g2_IOPadTriOut16mA.c2p.pad | fall_transition | 42 | 7.1 | yes |
| sg13g2_IOPadTriOut16mA.c2p_en.pad.enable | cell_rise | 42 | 11.9 | yes |
| sg13g2_IOPadTriOut16mA.c2p_en.pad.enable | cell_fall | 42 | 15.6 | yes |
| sg13g2_IOPadTriOut16mA.c2p_en.pad.enable | rise_transition | 42 | 6.2 | yes |
| sg13g2_IOPadTriOut16mA.c2p_en.pad.enable | fall_transition | 42 | 8.4 | yes |
| sg13g2_IOPadTriOut16mA.c2p_en.pad.disable | cell_rise | 42 | 13.7 | no, arc left out |
| sg13g2_IOPadTriOut16mA.c2p_en.pad.disable | cell_fall | 42 | 1.6 | no, arc left out |
| sg13g2_IOPadTriOut16mA.c2p_en.pad.disable | rise_transition | 42 | 76.3 | no, past the bound |
| sg13g2_IOPadTriOut16mA.c2p_en.pad.disable | fall_transition | 42 | 46.5 | no, past the bound |

## Maximum load

max_capacitance is the least load, over the pin's combinational and enable arcs and every input slew, at which the output transition reaches the pin's max_transition. This is the slew leg; the EM leg is not built.

| pin | max_capacitance (pF) | binding arc | max_transition (ns) | kit (pF) |
|---|---|---|---|---|
| sg13g2_IOPadOut4mA.pad | 1.188 | sg13g2_IOPadOut4mA.c2p.pad | 1.2 | 1.111 |
| sg13g2_IOPadOut30mA.pad | 5.031 | sg13g2_IOPadOut30mA.c2p.pad | 1.2 | 4.532 |
| sg13g2_IOPadTriOut16mA.pad | 4.58 | sg13g2_IOPadTriOut16mA.c2p_en.pad.enable | 1.2 | 4.214 |

## Pad capacitance against a second ramp

| pin | ramp (ns) | rise (pF) | fall (pF) | second ramp (ns) | rise (pF) | fall (pF) | difference (%) |
|---|---|---|---|---|---|---|---|
| sg13g2_IOPadIn.pad | 2 | 0.1104 | 0.1096 | 10 | 0.1105 | 0.1105 | 0.81 |
| sg13g2_IOPadTriOut16mA.pad | 2 | 0.1584 | 0.1582 | 10 | 0.1586 | 0.1586 | 0.24 |
| sg13g2_IOPadInOut30mA.pad | 2 | 0.2341 | 0.2333 | 10 | 0.2344 | 0.2344 | 0.46 |

## What the kit's tables hold

Read from the kit's Liberty of the corner. A table whose rows barely differ does not measure the input slew, and one whose spread along the load axis is near zero does not measure the load.

| arc | table | largest step between rows (ns) | spread along the load axis (ns) |
|---|---|---|---|
| sg13g2_IOPadOut4mA.c2p.pad | cell_rise | 0.597 | 3.9 |
| sg13g2_IOPadOut4mA.c2p.pad | cell_fall | 0.0656 | 3.85 |
| sg13g2_IOPadOut4mA.c2p.pad | rise_transition | 0.00215 | 8.08 |
| sg13g2_IOPadOut4mA.c2p.pad | fall_transition | 0.00237 | 7.48 |
| sg13g2_IOPadIn.pad.p2c | cell_rise | 1e-06 | 0.151 |
| sg13g2_IOPadIn.pad.p2c | cell_fall | 0.64 | 0.165 |
| sg13g2_IOPadIn.pad.p2c | rise_transition | 0.0234 | 0.31 |
| sg13g2_IOPadIn.pad.p2c | fall_transition | 0.0125 | 0.206 |
| sg13g2_IOPadOut30mA.c2p.pad | cell_rise | 0.599 | 1.92 |
| sg13g2_IOPadOut30mA.c2p.pad | cell_fall | 0.0659 | 1.61 |
| sg13g2_IOPadOut30mA.c2p.pad | rise_transition | 0.00214 | 3.26 |
| sg13g2_IOPadOut30mA.c2p.pad | fall_transition | 0.00308 | 2.64 |
| sg13g2_IOPadTriOut16mA.c2p.pad | cell_rise | 0.0397 | 1.09 |
| sg13g2_IOPadTriOut16mA.c2p.pad | cell_fall | 0.136 | 0.961 |
| sg13g2_IOPadTriOut16mA.c2p.pad | rise_transition | 0.00082 | 1.93 |
| sg13g2_IOPadTriOut16mA.c2p.pad | fall_transition | 0.0038 | 1.67 |
| sg13g2_IOPadTriOut16mA.c2p_en.pad.enable | cell_rise | 0.0396 | 1.15 |
| sg13g2_IOPadTriOut16mA.c2p_en.pad.enable | cell_fall | 0.0306 | 1.11 |
| sg13g2_IOPadTriOut16mA.c2p_en.pad.enable | rise_transition | 0.00109 | 1.92 |
| sg13g2_IOPadTriOut16mA.c2p_en.pad.enable | fall_transition | 0.000842 | 1.8 |
| sg13g2_IOPadTriOut16mA.c2p_en.pad.disable | cell_rise | 0.0864 | 5e-05 |
| sg13g2_IOPadTriOut16mA.c2p_en.pad.disable | cell_fall | 0.11 | 5e-05 |
| sg13g2_IOPadTriOut16mA.c2p_en.pad.disable | rise_transition | 0.0864 | 5e-05 |
| sg13g2_IOPadTriOut16mA.c2p_en.pad.disable | fall_transition | 0.11 | 5e-05 |
| sg13g2_IOPadInOut30mA.c2p.pad | cell_rise | 0.0396 | 0.824 |
| sg13g2_IOPadInOut30mA.c2p.pad | cell_fall | 0.135 | 0.614 |
| sg13g2_IOPadInOut30mA.c2p.pad | rise_transition | 0.00157 | 1.12 |
| sg13g2_IOPadInOut30mA.c2p.pad | fall_transition | 0.00643 | 0.734 |
| sg13g2_IOPadInOut30mA.c2p_en.pad.enable | cell_rise | 0.0424 | 0.873 |
| sg13g2_IOPadInOut30mA.c2p_en.pad.enable | cell_fall | 0.0281 | 0.737 |
| sg13g2_IOPadInOut30mA.c2p_en.pad.enable | rise_transition | 0.00033 | 1.07 |
| sg13g2_IOPadInOut30mA.c2p_en.pad.enable | fall_transition | 0.00445 | 0.975 |
| sg13g2_IOPadInOut30mA.c2p_en.pad.disable | cell_rise | 0.0923 | 5e-05 |
| sg13g2_IOPadInOut30mA.c2p_en.pad.disable | cell_fall | 0.126 | 0.0249 |
| sg13g2_IOPadInOut30mA.c2p_en.pad.disable | rise_transition | 0.0923 | 5e-05 |
| sg13g2_IOPadInOut30mA.c2p_en.pad.disable | fall_transition | 0.126 | 0.0249 |
| sg13g2_IOPadInOut30mA.pad.p2c | cell_rise | 1e-06 | 0.151 |
| sg13g2_IOPadInOut30mA.pad.p2c | cell_fall | 0.657 | 0.164 |
| sg13g2_IOPadInOut30mA.pad.p2c | rise_transition | 0.0227 | 0.31 |
| sg13g2_IOPadInOut30mA.pad.p2c | fall_transition | 0.00883 | 0.204 |

The kit's transition tables equal its delay tables entry for entry on sg13g2_IOPadTriOut16mA.c2p_en.pad.disable, sg13g2_IOPadInOut30mA.c2p_en.pad.disable.
