# Recipe completion at typ_1p2V_3p3V_25C

Each of the four corners of the kit's grid of each arc and edge was run by every recipe at the default gmin and at every raised gmin, with the stop rules of the build. Every run loaded the kit's device models of the corner with dantenna's area and perimeter diodes at tt = 0 (doc/method.md, Diode models). A combinational or enable run settles at 5% of the swing from the rail, and a disable run once the pad current has fallen past the lower slew threshold of its held value. Any run stalls at 50000 accepted points, or at 300 points whose mean step is under 1e-13 s, and hangs after 60 CPU seconds without an accepted point. The delay and transition of a disable arc are those of the pad current through the pull, and the agreement and extrapolation below judge them as they judge the others.

The rows of each arc come from the run that lists it, and the wall time of a resumed run adds up its sittings.

| run | command | wall time (s) | arcs |
|---|---|---|---|
| 1 | `python3 -m padrate.survey --corner typ_1p2V_3p3V_25C --workers 3 --store build --store /work/fullrun/build --merge --resume` | 1564 | sg13g2_IOPadOut4mA.c2p.pad, sg13g2_IOPadIn.pad.p2c, sg13g2_IOPadOut30mA.c2p.pad, sg13g2_IOPadTriOut16mA.c2p.pad, sg13g2_IOPadTriOut16mA.c2p_en.pad.enable, sg13g2_IOPadTriOut16mA.c2p_en.pad.disable, sg13g2_IOPadInOut30mA.c2p.pad, sg13g2_IOPadInOut30mA.c2p_en.pad.enable, sg13g2_IOPadInOut30mA.c2p_en.pad.disable, sg13g2_IOPadInOut30mA.pad.p2c |

| arc | edge | recipe | gmin (S) | completed |
|---|---|---|---|---|
| sg13g2_IOPadIn.pad.p2c | fall | alternate | default | 4 of 4 |
| sg13g2_IOPadIn.pad.p2c | fall | alternate | 1e-09 | 4 of 4 |
| sg13g2_IOPadIn.pad.p2c | fall | alternate | 2e-09 | 4 of 4 |
| sg13g2_IOPadIn.pad.p2c | fall | alternate | 4e-09 | 4 of 4 |
| sg13g2_IOPadIn.pad.p2c | fall | alternate | 5e-09 | 4 of 4 |
| sg13g2_IOPadIn.pad.p2c | fall | alternate | 1e-08 | 4 of 4 |
| sg13g2_IOPadIn.pad.p2c | fall | alternate | 1.5e-08 | 4 of 4 |
| sg13g2_IOPadIn.pad.p2c | fall | alternate | 2e-08 | 4 of 4 |
| sg13g2_IOPadIn.pad.p2c | fall | alternate | 3e-08 | 4 of 4 |
| sg13g2_IOPadIn.pad.p2c | fall | fast | default | 4 of 4 |
| sg13g2_IOPadIn.pad.p2c | fall | fast | 1e-09 | 4 of 4 |
| sg13g2_IOPadIn.pad.p2c | fall | fast | 2e-09 | 4 of 4 |
| sg13g2_IOPadIn.pad.p2c | fall | fast | 4e-09 | 4 of 4 |
| sg13g2_IOPadIn.pad.p2c | fall | fast | 5e-09 | 4 of 4 |
| sg13g2_IOPadIn.pad.p2c | fall | fast | 1e-08 | 4 of 4 |
| sg13g2_IOPadIn.pad.p2c | fall | fast | 1.5e-08 | 4 of 4 |
| sg13g2_IOPadIn.pad.p2c | fall | fast | 2e-08 | 4 of 4 |
| sg13g2_IOPadIn.pad.p2c | fall | fast | 3e-08 | 4 of 4 |
| sg13g2_IOPadIn.pad.p2c | fall | loose | default | 4 of 4 |
| sg13g2_IOPadIn.pad.p2c | fall | loose | 1e-09 | 4 of 4 |
| sg13g2_IOPadIn.pad.p2c | fall | loose | 2e-09 | 4 of 4 |
| sg13g2_IOPadIn.pad.p2c | fall | loose | 4e-09 | 4 of 4 |
| sg13g2_IOPadIn.pad.p2c | fall | loose | 5e-09 | 4 of 4 |
| sg13g2_IOPadIn.pad.p2c | fall | loose | 1e-08 | 4 of 4 |
| sg13g2_IOPadIn.pad.p2c | fall | loose | 1.5e-08 | 4 of 4 |
| sg13g2_IOPadIn.pad.p2c | fall | loose | 2e-08 | 4 of 4 |
| sg13g2_IOPadIn.pad.p2c | fall | loose | 3e-08 | 4 of 4 |
| sg13g2_IOPadIn.pad.p2c | rise | alternate | default | 4 of 4 |
| sg13g2_IOPadIn.pad.p2c | rise | alternate | 1e-09 | 4 of 4 |
| sg13g2_IOPadIn.pad.p2c | rise | alternate | 2e-09 | 4 of 4 |
| sg13g2_IOPadIn.pad.p2c | rise | alternate | 4e-09 | 4 of 4 |
| sg13g2_IOPadIn.pad.p2c | rise | alternate | 5e-09 | 4 of 4 |
| sg13g2_IOPadIn.pad.p2c | rise | alternate | 1e-08 | 4 of 4 |
| sg13g2_IOPadIn.pad.p2c | rise | alternate | 1.5e-08 | 4 of 4 |
| sg13g2_IOPadIn.pad.p2c | rise | alternate | 2e-08 | 4 of 4 |
| sg13g2_IOPadIn.pad.p2c | rise | alternate | 3e-08 | 4 of 4 |
| sg13g2_IOPadIn.pad.p2c | rise | fast | default | 4 of 4 |
| sg13g2_IOPadIn.pad.p2c | rise | fast | 1e-09 | 4 of 4 |
| sg13g2_IOPadIn.pad.p2c | rise | fast | 2e-09 | 4 of 4 |
| sg13g2_IOPadIn.pad.p2c | rise | fast | 4e-09 | 4 of 4 |
| sg13g2_IOPadIn.pad.p2c | rise | fast | 5e-09 | 4 of 4 |
| sg13g2_IOPadIn.pad.p2c | rise | fast | 1e-08 | 4 of 4 |
| sg13g2_IOPadIn.pad.p2c | rise | fast | 1.5e-08 | 4 of 4 |
| sg13g2_IOPadIn.pad.p2c | rise | fast | 2e-08 | 4 of 4 |
| sg13g2_IOPadIn.pad.p2c | rise | fast | 3e-08 | 4 of 4 |
| sg13g2_IOPadIn.pad.p2c | rise | loose | default | 4 of 4 |
| sg13g2_IOPadIn.pad.p2c | rise | loose | 1e-09 | 4 of 4 |
| sg13g2_IOPadIn.pad.p2c | rise | loose | 2e-09 | 4 of 4 |
| sg13g2_IOPadIn.pad.p2c | rise | loose | 4e-09 | 4 of 4 |
| sg13g2_IOPadIn.pad.p2c | rise | loose | 5e-09 | 4 of 4 |
| sg13g2_IOPadIn.pad.p2c | rise | loose | 1e-08 | 4 of 4 |
| sg13g2_IOPadIn.pad.p2c | rise | loose | 1.5e-08 | 4 of 4 |
| sg13g2_IOPadIn.pad.p2c | rise | loose | 2e-08 | 4 of 4 |
| sg13g2_IOPadIn.pad.p2c | rise | loose | 3e-08 | 4 of 4 |
| sg13g2_IOPadInOut30mA.c2p.pad | fall | alternate | default | 4 of 4 |
| sg13g2_IOPadInOut30mA.c2p.pad | fall | alternate | 1e-09 | 4 of 4 |
| sg13g2_IOPadInOut30mA.c2p.pad | fall | alternate | 2e-09 | 4 of 4 |
| sg13g2_IOPadInOut30mA.c2p.pad | fall | alternate | 4e-09 | 4 of 4 |
| sg13g2_IOPadInOut30mA.c2p.pad | fall | alternate | 5e-09 | 4 of 4 |
| sg13g2_IOPadInOut30mA.c2p.pad | fall | alternate | 1e-08 | 4 of 4 |
| sg13g2_IOPadInOut30mA.c2p.pad | fall | alternate | 1.5e-08 | 4 of 4 |
| sg13g2_IOPadInOut30mA.c2p.pad | fall | alternate | 2e-08 | 4 of 4 |
| sg13g2_IOPadInOut30mA.c2p.pad | fall | alternate | 3e-08 | 4 of 4 |
| sg13g2_IOPadInOut30mA.c2p.pad | fall | fast | default | 4 of 4 |
| sg13g2_IOPadInOut30mA.c2p.pad | fall | fast | 1e-09 | 4 of 4 |
| sg13g2_IOPadInOut30mA.c2p.pad | fall | fast | 2e-09 | 4 of 4 |
| sg13g2_IOPadInOut30mA.c2p.pad | fall | fast | 4e-09 | 4 of 4 |
| sg13g2_IOPadInOut30mA.c2p.pad | fall | fast | 5e-09 | 4 of 4 |
| sg13g2_IOPadInOut30mA.c2p.pad | fall | fast | 1e-08 | 4 of 4 |
| sg13g2_IOPadInOut30mA.c2p.pad | fall | fast | 1.5e-08 | 4 of 4 |
| sg13g2_IOPadInOut30mA.c2p.pad | fall | fast | 2e-08 | 4 of 4 |
| sg13g2_IOPadInOut30mA.c2p.pad | fall | fast | 3e-08 | 4 of 4 |
| sg13g2_IOPadInOut30mA.c2p.pad | fall | loose | default | 4 of 4 |
| sg13g2_IOPadInOut30mA.c2p.pad | fall | loose | 1e-09 | 4 of 4 |
| sg13g2_IOPadInOut30mA.c2p.pad | fall | loose | 2e-09 | 4 of 4 |
| sg13g2_IOPadInOut30mA.c2p.pad | fall | loose | 4e-09 | 4 of 4 |
| sg13g2_IOPadInOut30mA.c2p.pad | fall | loose | 5e-09 | 4 of 4 |
| sg13g2_IOPadInOut30mA.c2p.pad | fall | loose | 1e-08 | 4 of 4 |
| sg13g2_IOPadInOut30mA.c2p.pad | fall | loose | 1.5e-08 | 4 of 4 |
| sg13g2_IOPadInOut30mA.c2p.pad | fall | loose | 2e-08 | 4 of 4 |
| sg13g2_IOPadInOut30mA.c2p.pad | fall | loose | 3e-08 | 4 of 4 |
| sg13g2_IOPadInOut30mA.c2p.pad | rise | alternate | default | 4 of 4 |
| sg13g2_IOPadInOut30mA.c2p.pad | rise | alternate | 1e-09 | 4 of 4 |
| sg13g2_IOPadInOut30mA.c2p.pad | rise | alternate | 2e-09 | 4 of 4 |
| sg13g2_IOPadInOut30mA.c2p.pad | rise | alternate | 4e-09 | 4 of 4 |
| sg13g2_IOPadInOut30mA.c2p.pad | rise | alternate | 5e-09 | 4 of 4 |
| sg13g2_IOPadInOut30mA.c2p.pad | rise | alternate | 1e-08 | 4 of 4 |
| sg13g2_IOPadInOut30mA.c2p.pad | rise | alternate | 1.5e-08 | 4 of 4 |
| sg13g2_IOPadInOut30mA.c2p.pad | rise | alternate | 2e-08 | 4 of 4 |
| sg13g2_IOPadInOut30mA.c2p.pad | rise | alternate | 3e-08 | 4 of 4 |
| sg13g2_IOPadInOut30mA.c2p.pad | rise | fast | default | 4 of 4 |
| sg13g2_IOPadInOut30mA.c2p.pad | rise | fast | 1e-09 | 4 of 4 |
| sg13g2_IOPadInOut30mA.c2p.pad | rise | fast | 2e-09 | 4 of 4 |
| sg13g2_IOPadInOut30mA.c2p.pad | rise | fast | 4e-09 | 4 of 4 |
| sg13g2_IOPadInOut30mA.c2p.pad | rise | fast | 5e-09 | 4 of 4 |
| sg13g2_IOPadInOut30mA.c2p.pad | rise | fast | 1e-08 | 4 of 4 |
| sg13g2_IOPadInOut30mA.c2p.pad | rise | fast | 1.5e-08 | 4 of 4 |
| sg13g2_IOPadInOut30mA.c2p.pad | rise | fast | 2e-08 | 4 of 4 |
| sg13g2_IOPadInOut30mA.c2p.pad | rise | fast | 3e-08 | 4 of 4 |
| sg13g2_IOPadInOut30mA.c2p.pad | rise | loose | default | 4 of 4 |
| sg13g2_IOPadInOut30mA.c2p.pad | rise | loose | 1e-09 | 4 of 4 |
| sg13g2_IOPadInOut30mA.c2p.pad | rise | loose | 2e-09 | 4 of 4 |
| sg13g2_IOPadInOut30mA.c2p.pad | rise | loose | 4e-09 | 4 of 4 |
| sg13g2_IOPadInOut30mA.c2p.pad | rise | loose | 5e-09 | 4 of 4 |
| sg13g2_IOPadInOut30mA.c2p.pad | rise | loose | 1e-08 | 4 of 4 |
| sg13g2_IOPadInOut30mA.c2p.pad | rise | loose | 1.5e-08 | 4 of 4 |
| sg13g2_IOPadInOut30mA.c2p.pad | rise | loose | 2e-08 | 4 of 4 |
| sg13g2_IOPadInOut30mA.c2p.pad | rise | loose | 3e-08 | 4 of 4 |
| sg13g2_IOPadInOut30mA.c2p_en.pad.disable | fall | alternate | default | 4 of 4 |
| sg13g2_IOPadInOut30mA.c2p_en.pad.disable | fall | alternate | 1e-09 | 4 of 4 |
| sg13g2_IOPadInOut30mA.c2p_en.pad.disable | fall | alternate | 2e-09 | 4 of 4 |
| sg13g2_IOPadInOut30mA.c2p_en.pad.disable | fall | alternate | 4e-09 | 4 of 4 |
| sg13g2_IOPadInOut30mA.c2p_en.pad.disable | fall | alternate | 5e-09 | 4 of 4 |
| sg13g2_IOPadInOut30mA.c2p_en.pad.disable | fall | alternate | 1e-08 | 4 of 4 |
| sg13g2_IOPadInOut30mA.c2p_en.pad.disable | fall | alternate | 1.5e-08 | 4 of 4 |
| sg13g2_IOPadInOut30mA.c2p_en.pad.disable | fall | alternate | 2e-08 | 4 of 4 |
| sg13g2_IOPadInOut30mA.c2p_en.pad.disable | fall | alternate | 3e-08 | 4 of 4 |
| sg13g2_IOPadInOut30mA.c2p_en.pad.disable | fall | fast | default | 4 of 4 |
| sg13g2_IOPadInOut30mA.c2p_en.pad.disable | fall | fast | 1e-09 | 4 of 4 |
| sg13g2_IOPadInOut30mA.c2p_en.pad.disable | fall | fast | 2e-09 | 4 of 4 |
| sg13g2_IOPadInOut30mA.c2p_en.pad.disable | fall | fast | 4e-09 | 4 of 4 |
| sg13g2_IOPadInOut30mA.c2p_en.pad.disable | fall | fast | 5e-09 | 4 of 4 |
| sg13g2_IOPadInOut30mA.c2p_en.pad.disable | fall | fast | 1e-08 | 4 of 4 |
| sg13g2_IOPadInOut30mA.c2p_en.pad.disable | fall | fast | 1.5e-08 | 4 of 4 |
| sg13g2_IOPadInOut30mA.c2p_en.pad.disable | fall | fast | 2e-08 | 4 of 4 |
| sg13g2_IOPadInOut30mA.c2p_en.pad.disable | fall | fast | 3e-08 | 4 of 4 |
| sg13g2_IOPadInOut30mA.c2p_en.pad.disable | fall | loose | default | 4 of 4 |
| sg13g2_IOPadInOut30mA.c2p_en.pad.disable | fall | loose | 1e-09 | 4 of 4 |
| sg13g2_IOPadInOut30mA.c2p_en.pad.disable | fall | loose | 2e-09 | 4 of 4 |
| sg13g2_IOPadInOut30mA.c2p_en.pad.disable | fall | loose | 4e-09 | 4 of 4 |
| sg13g2_IOPadInOut30mA.c2p_en.pad.disable | fall | loose | 5e-09 | 4 of 4 |
| sg13g2_IOPadInOut30mA.c2p_en.pad.disable | fall | loose | 1e-08 | 4 of 4 |
| sg13g2_IOPadInOut30mA.c2p_en.pad.disable | fall | loose | 1.5e-08 | 4 of 4 |
| sg13g2_IOPadInOut30mA.c2p_en.pad.disable | fall | loose | 2e-08 | 4 of 4 |
| sg13g2_IOPadInOut30mA.c2p_en.pad.disable | fall | loose | 3e-08 | 4 of 4 |
| sg13g2_IOPadInOut30mA.c2p_en.pad.disable | rise | alternate | default | 4 of 4 |
| sg13g2_IOPadInOut30mA.c2p_en.pad.disable | rise | alternate | 1e-09 | 4 of 4 |
| sg13g2_IOPadInOut30mA.c2p_en.pad.disable | rise | alternate | 2e-09 | 4 of 4 |
| sg13g2_IOPadInOut30mA.c2p_en.pad.disable | rise | alternate | 4e-09 | 4 of 4 |
| sg13g2_IOPadInOut30mA.c2p_en.pad.disable | rise | alternate | 5e-09 | 4 of 4 |
| sg13g2_IOPadInOut30mA.c2p_en.pad.disable | rise | alternate | 1e-08 | 4 of 4 |
| sg13g2_IOPadInOut30mA.c2p_en.pad.disable | rise | alternate | 1.5e-08 | 4 of 4 |
| sg13g2_IOPadInOut30mA.c2p_en.pad.disable | rise | alternate | 2e-08 | 4 of 4 |
| sg13g2_IOPadInOut30mA.c2p_en.pad.disable | rise | alternate | 3e-08 | 4 of 4 |
| sg13g2_IOPadInOut30mA.c2p_en.pad.disable | rise | fast | default | 4 of 4 |
| sg13g2_IOPadInOut30mA.c2p_en.pad.disable | rise | fast | 1e-09 | 4 of 4 |
| sg13g2_IOPadInOut30mA.c2p_en.pad.disable | rise | fast | 2e-09 | 4 of 4 |
| sg13g2_IOPadInOut30mA.c2p_en.pad.disable | rise | fast | 4e-09 | 4 of 4 |
| sg13g2_IOPadInOut30mA.c2p_en.pad.disable | rise | fast | 5e-09 | 4 of 4 |
| sg13g2_IOPadInOut30mA.c2p_en.pad.disable | rise | fast | 1e-08 | 4 of 4 |
| sg13g2_IOPadInOut30mA.c2p_en.pad.disable | rise | fast | 1.5e-08 | 4 of 4 |
| sg13g2_IOPadInOut30mA.c2p_en.pad.disable | rise | fast | 2e-08 | 4 of 4 |
| sg13g2_IOPadInOut30mA.c2p_en.pad.disable | rise | fast | 3e-08 | 4 of 4 |
| sg13g2_IOPadInOut30mA.c2p_en.pad.disable | rise | loose | default | 4 of 4 |
| sg13g2_IOPadInOut30mA.c2p_en.pad.disable | rise | loose | 1e-09 | 4 of 4 |
| sg13g2_IOPadInOut30mA.c2p_en.pad.disable | rise | loose | 2e-09 | 4 of 4 |
| sg13g2_IOPadInOut30mA.c2p_en.pad.disable | rise | loose | 4e-09 | 4 of 4 |
| sg13g2_IOPadInOut30mA.c2p_en.pad.disable | rise | loose | 5e-09 | 4 of 4 |
| sg13g2_IOPadInOut30mA.c2p_en.pad.disable | rise | loose | 1e-08 | 4 of 4 |
| sg13g2_IOPadInOut30mA.c2p_en.pad.disable | rise | loose | 1.5e-08 | 4 of 4 |
| sg13g2_IOPadInOut30mA.c2p_en.pad.disable | rise | loose | 2e-08 | 4 of 4 |
| sg13g2_IOPadInOut30mA.c2p_en.pad.disable | rise | loose | 3e-08 | 4 of 4 |
| sg13g2_IOPadInOut30mA.c2p_en.pad.enable | fall | alternate | default | 4 of 4 |
| sg13g2_IOPadInOut30mA.c2p_en.pad.enable | fall | alternate | 1e-09 | 4 of 4 |
| sg13g2_IOPadInOut30mA.c2p_en.pad.enable | fall | alternate | 2e-09 | 4 of 4 |
| sg13g2_IOPadInOut30mA.c2p_en.pad.enable | fall | alternate | 4e-09 | 4 of 4 |
| sg13g2_IOPadInOut30mA.c2p_en.pad.enable | fall | alternate | 5e-09 | 4 of 4 |
| sg13g2_IOPadInOut30mA.c2p_en.pad.enable | fall | alternate | 1e-08 | 4 of 4 |
| sg13g2_IOPadInOut30mA.c2p_en.pad.enable | fall | alternate | 1.5e-08 | 4 of 4 |
| sg13g2_IOPadInOut30mA.c2p_en.pad.enable | fall | alternate | 2e-08 | 4 of 4 |
| sg13g2_IOPadInOut30mA.c2p_en.pad.enable | fall | alternate | 3e-08 | 4 of 4 |
| sg13g2_IOPadInOut30mA.c2p_en.pad.enable | fall | fast | default | 4 of 4 |
| sg13g2_IOPadInOut30mA.c2p_en.pad.enable | fall | fast | 1e-09 | 4 of 4 |
| sg13g2_IOPadInOut30mA.c2p_en.pad.enable | fall | fast | 2e-09 | 4 of 4 |
| sg13g2_IOPadInOut30mA.c2p_en.pad.enable | fall | fast | 4e-09 | 4 of 4 |
| sg13g2_IOPadInOut30mA.c2p_en.pad.enable | fall | fast | 5e-09 | 4 of 4 |
| sg13g2_IOPadInOut30mA.c2p_en.pad.enable | fall | fast | 1e-08 | 4 of 4 |
| sg13g2_IOPadInOut30mA.c2p_en.pad.enable | fall | fast | 1.5e-08 | 4 of 4 |
| sg13g2_IOPadInOut30mA.c2p_en.pad.enable | fall | fast | 2e-08 | 4 of 4 |
| sg13g2_IOPadInOut30mA.c2p_en.pad.enable | fall | fast | 3e-08 | 4 of 4 |
| sg13g2_IOPadInOut30mA.c2p_en.pad.enable | fall | loose | default | 4 of 4 |
| sg13g2_IOPadInOut30mA.c2p_en.pad.enable | fall | loose | 1e-09 | 4 of 4 |
| sg13g2_IOPadInOut30mA.c2p_en.pad.enable | fall | loose | 2e-09 | 4 of 4 |
| sg13g2_IOPadInOut30mA.c2p_en.pad.enable | fall | loose | 4e-09 | 4 of 4 |
| sg13g2_IOPadInOut30mA.c2p_en.pad.enable | fall | loose | 5e-09 | 4 of 4 |
| sg13g2_IOPadInOut30mA.c2p_en.pad.enable | fall | loose | 1e-08 | 4 of 4 |
| sg13g2_IOPadInOut30mA.c2p_en.pad.enable | fall | loose | 1.5e-08 | 4 of 4 |
| sg13g2_IOPadInOut30mA.c2p_en.pad.enable | fall | loose | 2e-08 | 4 of 4 |
| sg13g2_IOPadInOut30mA.c2p_en.pad.enable | fall | loose | 3e-08 | 4 of 4 |
| sg13g2_IOPadInOut30mA.c2p_en.pad.enable | rise | alternate | default | 4 of 4 |
| sg13g2_IOPadInOut30mA.c2p_en.pad.enable | rise | alternate | 1e-09 | 4 of 4 |
| sg13g2_IOPadInOut30mA.c2p_en.pad.enable | rise | alternate | 2e-09 | 4 of 4 |
| sg13g2_IOPadInOut30mA.c2p_en.pad.enable | rise | alternate | 4e-09 | 4 of 4 |
| sg13g2_IOPadInOut30mA.c2p_en.pad.enable | rise | alternate | 5e-09 | 4 of 4 |
| sg13g2_IOPadInOut30mA.c2p_en.pad.enable | rise | alternate | 1e-08 | 4 of 4 |
| sg13g2_IOPadInOut30mA.c2p_en.pad.enable | rise | alternate | 1.5e-08 | 4 of 4 |
| sg13g2_IOPadInOut30mA.c2p_en.pad.enable | rise | alternate | 2e-08 | 4 of 4 |
| sg13g2_IOPadInOut30mA.c2p_en.pad.enable | rise | alternate | 3e-08 | 4 of 4 |
| sg13g2_IOPadInOut30mA.c2p_en.pad.enable | rise | fast | default | 4 of 4 |
| sg13g2_IOPadInOut30mA.c2p_en.pad.enable | rise | fast | 1e-09 | 4 of 4 |
| sg13g2_IOPadInOut30mA.c2p_en.pad.enable | rise | fast | 2e-09 | 4 of 4 |
| sg13g2_IOPadInOut30mA.c2p_en.pad.enable | rise | fast | 4e-09 | 4 of 4 |
| sg13g2_IOPadInOut30mA.c2p_en.pad.enable | rise | fast | 5e-09 | 4 of 4 |
| sg13g2_IOPadInOut30mA.c2p_en.pad.enable | rise | fast | 1e-08 | 4 of 4 |
| sg13g2_IOPadInOut30mA.c2p_en.pad.enable | rise | fast | 1.5e-08 | 4 of 4 |
| sg13g2_IOPadInOut30mA.c2p_en.pad.enable | rise | fast | 2e-08 | 4 of 4 |
| sg13g2_IOPadInOut30mA.c2p_en.pad.enable | rise | fast | 3e-08 | 4 of 4 |
| sg13g2_IOPadInOut30mA.c2p_en.pad.enable | rise | loose | default | 4 of 4 |
| sg13g2_IOPadInOut30mA.c2p_en.pad.enable | rise | loose | 1e-09 | 4 of 4 |
| sg13g2_IOPadInOut30mA.c2p_en.pad.enable | rise | loose | 2e-09 | 4 of 4 |
| sg13g2_IOPadInOut30mA.c2p_en.pad.enable | rise | loose | 4e-09 | 4 of 4 |
| sg13g2_IOPadInOut30mA.c2p_en.pad.enable | rise | loose | 5e-09 | 4 of 4 |
| sg13g2_IOPadInOut30mA.c2p_en.pad.enable | rise | loose | 1e-08 | 4 of 4 |
| sg13g2_IOPadInOut30mA.c2p_en.pad.enable | rise | loose | 1.5e-08 | 4 of 4 |
| sg13g2_IOPadInOut30mA.c2p_en.pad.enable | rise | loose | 2e-08 | 4 of 4 |
| sg13g2_IOPadInOut30mA.c2p_en.pad.enable | rise | loose | 3e-08 | 4 of 4 |
| sg13g2_IOPadInOut30mA.pad.p2c | fall | alternate | default | 4 of 4 |
| sg13g2_IOPadInOut30mA.pad.p2c | fall | alternate | 1e-09 | 4 of 4 |
| sg13g2_IOPadInOut30mA.pad.p2c | fall | alternate | 2e-09 | 4 of 4 |
| sg13g2_IOPadInOut30mA.pad.p2c | fall | alternate | 4e-09 | 4 of 4 |
| sg13g2_IOPadInOut30mA.pad.p2c | fall | alternate | 5e-09 | 4 of 4 |
| sg13g2_IOPadInOut30mA.pad.p2c | fall | alternate | 1e-08 | 4 of 4 |
| sg13g2_IOPadInOut30mA.pad.p2c | fall | alternate | 1.5e-08 | 4 of 4 |
| sg13g2_IOPadInOut30mA.pad.p2c | fall | alternate | 2e-08 | 4 of 4 |
| sg13g2_IOPadInOut30mA.pad.p2c | fall | alternate | 3e-08 | 4 of 4 |
| sg13g2_IOPadInOut30mA.pad.p2c | fall | fast | default | 4 of 4 |
| sg13g2_IOPadInOut30mA.pad.p2c | fall | fast | 1e-09 | 4 of 4 |
| sg13g2_IOPadInOut30mA.pad.p2c | fall | fast | 2e-09 | 4 of 4 |
| sg13g2_IOPadInOut30mA.pad.p2c | fall | fast | 4e-09 | 4 of 4 |
| sg13g2_IOPadInOut30mA.pad.p2c | fall | fast | 5e-09 | 4 of 4 |
| sg13g2_IOPadInOut30mA.pad.p2c | fall | fast | 1e-08 | 4 of 4 |
| sg13g2_IOPadInOut30mA.pad.p2c | fall | fast | 1.5e-08 | 4 of 4 |
| sg13g2_IOPadInOut30mA.pad.p2c | fall | fast | 2e-08 | 4 of 4 |
| sg13g2_IOPadInOut30mA.pad.p2c | fall | fast | 3e-08 | 4 of 4 |
| sg13g2_IOPadInOut30mA.pad.p2c | fall | loose | default | 4 of 4 |
| sg13g2_IOPadInOut30mA.pad.p2c | fall | loose | 1e-09 | 4 of 4 |
| sg13g2_IOPadInOut30mA.pad.p2c | fall | loose | 2e-09 | 4 of 4 |
| sg13g2_IOPadInOut30mA.pad.p2c | fall | loose | 4e-09 | 4 of 4 |
| sg13g2_IOPadInOut30mA.pad.p2c | fall | loose | 5e-09 | 4 of 4 |
| sg13g2_IOPadInOut30mA.pad.p2c | fall | loose | 1e-08 | 4 of 4 |
| sg13g2_IOPadInOut30mA.pad.p2c | fall | loose | 1.5e-08 | 4 of 4 |
| sg13g2_IOPadInOut30mA.pad.p2c | fall | loose | 2e-08 | 4 of 4 |
| sg13g2_IOPadInOut30mA.pad.p2c | fall | loose | 3e-08 | 4 of 4 |
| sg13g2_IOPadInOut30mA.pad.p2c | rise | alternate | default | 4 of 4 |
| sg13g2_IOPadInOut30mA.pad.p2c | rise | alternate | 1e-09 | 4 of 4 |
| sg13g2_IOPadInOut30mA.pad.p2c | rise | alternate | 2e-09 | 4 of 4 |
| sg13g2_IOPadInOut30mA.pad.p2c | rise | alternate | 4e-09 | 4 of 4 |
| sg13g2_IOPadInOut30mA.pad.p2c | rise | alternate | 5e-09 | 4 of 4 |
| sg13g2_IOPadInOut30mA.pad.p2c | rise | alternate | 1e-08 | 4 of 4 |
| sg13g2_IOPadInOut30mA.pad.p2c | rise | alternate | 1.5e-08 | 4 of 4 |
| sg13g2_IOPadInOut30mA.pad.p2c | rise | alternate | 2e-08 | 4 of 4 |
| sg13g2_IOPadInOut30mA.pad.p2c | rise | alternate | 3e-08 | 4 of 4 |
| sg13g2_IOPadInOut30mA.pad.p2c | rise | fast | default | 4 of 4 |
| sg13g2_IOPadInOut30mA.pad.p2c | rise | fast | 1e-09 | 4 of 4 |
| sg13g2_IOPadInOut30mA.pad.p2c | rise | fast | 2e-09 | 4 of 4 |
| sg13g2_IOPadInOut30mA.pad.p2c | rise | fast | 4e-09 | 4 of 4 |
| sg13g2_IOPadInOut30mA.pad.p2c | rise | fast | 5e-09 | 4 of 4 |
| sg13g2_IOPadInOut30mA.pad.p2c | rise | fast | 1e-08 | 4 of 4 |
| sg13g2_IOPadInOut30mA.pad.p2c | rise | fast | 1.5e-08 | 4 of 4 |
| sg13g2_IOPadInOut30mA.pad.p2c | rise | fast | 2e-08 | 4 of 4 |
| sg13g2_IOPadInOut30mA.pad.p2c | rise | fast | 3e-08 | 4 of 4 |
| sg13g2_IOPadInOut30mA.pad.p2c | rise | loose | default | 4 of 4 |
| sg13g2_IOPadInOut30mA.pad.p2c | rise | loose | 1e-09 | 4 of 4 |
| sg13g2_IOPadInOut30mA.pad.p2c | rise | loose | 2e-09 | 4 of 4 |
| sg13g2_IOPadInOut30mA.pad.p2c | rise | loose | 4e-09 | 4 of 4 |
| sg13g2_IOPadInOut30mA.pad.p2c | rise | loose | 5e-09 | 4 of 4 |
| sg13g2_IOPadInOut30mA.pad.p2c | rise | loose | 1e-08 | 4 of 4 |
| sg13g2_IOPadInOut30mA.pad.p2c | rise | loose | 1.5e-08 | 4 of 4 |
| sg13g2_IOPadInOut30mA.pad.p2c | rise | loose | 2e-08 | 4 of 4 |
| sg13g2_IOPadInOut30mA.pad.p2c | rise | loose | 3e-08 | 4 of 4 |
| sg13g2_IOPadOut30mA.c2p.pad | fall | alternate | default | 4 of 4 |
| sg13g2_IOPadOut30mA.c2p.pad | fall | alternate | 1e-09 | 4 of 4 |
| sg13g2_IOPadOut30mA.c2p.pad | fall | alternate | 2e-09 | 4 of 4 |
| sg13g2_IOPadOut30mA.c2p.pad | fall | alternate | 4e-09 | 4 of 4 |
| sg13g2_IOPadOut30mA.c2p.pad | fall | alternate | 5e-09 | 4 of 4 |
| sg13g2_IOPadOut30mA.c2p.pad | fall | alternate | 1e-08 | 4 of 4 |
| sg13g2_IOPadOut30mA.c2p.pad | fall | alternate | 1.5e-08 | 4 of 4 |
| sg13g2_IOPadOut30mA.c2p.pad | fall | alternate | 2e-08 | 4 of 4 |
| sg13g2_IOPadOut30mA.c2p.pad | fall | alternate | 3e-08 | 4 of 4 |
| sg13g2_IOPadOut30mA.c2p.pad | fall | fast | default | 4 of 4 |
| sg13g2_IOPadOut30mA.c2p.pad | fall | fast | 1e-09 | 4 of 4 |
| sg13g2_IOPadOut30mA.c2p.pad | fall | fast | 2e-09 | 4 of 4 |
| sg13g2_IOPadOut30mA.c2p.pad | fall | fast | 4e-09 | 4 of 4 |
| sg13g2_IOPadOut30mA.c2p.pad | fall | fast | 5e-09 | 4 of 4 |
| sg13g2_IOPadOut30mA.c2p.pad | fall | fast | 1e-08 | 4 of 4 |
| sg13g2_IOPadOut30mA.c2p.pad | fall | fast | 1.5e-08 | 4 of 4 |
| sg13g2_IOPadOut30mA.c2p.pad | fall | fast | 2e-08 | 4 of 4 |
| sg13g2_IOPadOut30mA.c2p.pad | fall | fast | 3e-08 | 4 of 4 |
| sg13g2_IOPadOut30mA.c2p.pad | fall | loose | default | 4 of 4 |
| sg13g2_IOPadOut30mA.c2p.pad | fall | loose | 1e-09 | 4 of 4 |
| sg13g2_IOPadOut30mA.c2p.pad | fall | loose | 2e-09 | 4 of 4 |
| sg13g2_IOPadOut30mA.c2p.pad | fall | loose | 4e-09 | 4 of 4 |
| sg13g2_IOPadOut30mA.c2p.pad | fall | loose | 5e-09 | 4 of 4 |
| sg13g2_IOPadOut30mA.c2p.pad | fall | loose | 1e-08 | 4 of 4 |
| sg13g2_IOPadOut30mA.c2p.pad | fall | loose | 1.5e-08 | 4 of 4 |
| sg13g2_IOPadOut30mA.c2p.pad | fall | loose | 2e-08 | 4 of 4 |
| sg13g2_IOPadOut30mA.c2p.pad | fall | loose | 3e-08 | 4 of 4 |
| sg13g2_IOPadOut30mA.c2p.pad | rise | alternate | default | 4 of 4 |
| sg13g2_IOPadOut30mA.c2p.pad | rise | alternate | 1e-09 | 4 of 4 |
| sg13g2_IOPadOut30mA.c2p.pad | rise | alternate | 2e-09 | 4 of 4 |
| sg13g2_IOPadOut30mA.c2p.pad | rise | alternate | 4e-09 | 4 of 4 |
| sg13g2_IOPadOut30mA.c2p.pad | rise | alternate | 5e-09 | 4 of 4 |
| sg13g2_IOPadOut30mA.c2p.pad | rise | alternate | 1e-08 | 4 of 4 |
| sg13g2_IOPadOut30mA.c2p.pad | rise | alternate | 1.5e-08 | 4 of 4 |
| sg13g2_IOPadOut30mA.c2p.pad | rise | alternate | 2e-08 | 4 of 4 |
| sg13g2_IOPadOut30mA.c2p.pad | rise | alternate | 3e-08 | 4 of 4 |
| sg13g2_IOPadOut30mA.c2p.pad | rise | fast | default | 4 of 4 |
| sg13g2_IOPadOut30mA.c2p.pad | rise | fast | 1e-09 | 4 of 4 |
| sg13g2_IOPadOut30mA.c2p.pad | rise | fast | 2e-09 | 4 of 4 |
| sg13g2_IOPadOut30mA.c2p.pad | rise | fast | 4e-09 | 4 of 4 |
| sg13g2_IOPadOut30mA.c2p.pad | rise | fast | 5e-09 | 4 of 4 |
| sg13g2_IOPadOut30mA.c2p.pad | rise | fast | 1e-08 | 4 of 4 |
| sg13g2_IOPadOut30mA.c2p.pad | rise | fast | 1.5e-08 | 4 of 4 |
| sg13g2_IOPadOut30mA.c2p.pad | rise | fast | 2e-08 | 4 of 4 |
| sg13g2_IOPadOut30mA.c2p.pad | rise | fast | 3e-08 | 4 of 4 |
| sg13g2_IOPadOut30mA.c2p.pad | rise | loose | default | 4 of 4 |
| sg13g2_IOPadOut30mA.c2p.pad | rise | loose | 1e-09 | 4 of 4 |
| sg13g2_IOPadOut30mA.c2p.pad | rise | loose | 2e-09 | 4 of 4 |
| sg13g2_IOPadOut30mA.c2p.pad | rise | loose | 4e-09 | 4 of 4 |
| sg13g2_IOPadOut30mA.c2p.pad | rise | loose | 5e-09 | 4 of 4 |
| sg13g2_IOPadOut30mA.c2p.pad | rise | loose | 1e-08 | 4 of 4 |
| sg13g2_IOPadOut30mA.c2p.pad | rise | loose | 1.5e-08 | 4 of 4 |
| sg13g2_IOPadOut30mA.c2p.pad | rise | loose | 2e-08 | 4 of 4 |
| sg13g2_IOPadOut30mA.c2p.pad | rise | loose | 3e-08 | 4 of 4 |
| sg13g2_IOPadOut4mA.c2p.pad | fall | alternate | default | 4 of 4 |
| sg13g2_IOPadOut4mA.c2p.pad | fall | alternate | 1e-09 | 4 of 4 |
| sg13g2_IOPadOut4mA.c2p.pad | fall | alternate | 2e-09 | 4 of 4 |
| sg13g2_IOPadOut4mA.c2p.pad | fall | alternate | 4e-09 | 4 of 4 |
| sg13g2_IOPadOut4mA.c2p.pad | fall | alternate | 5e-09 | 4 of 4 |
| sg13g2_IOPadOut4mA.c2p.pad | fall | alternate | 1e-08 | 4 of 4 |
| sg13g2_IOPadOut4mA.c2p.pad | fall | alternate | 1.5e-08 | 4 of 4 |
| sg13g2_IOPadOut4mA.c2p.pad | fall | alternate | 2e-08 | 4 of 4 |
| sg13g2_IOPadOut4mA.c2p.pad | fall | alternate | 3e-08 | 4 of 4 |
| sg13g2_IOPadOut4mA.c2p.pad | fall | fast | default | 4 of 4 |
| sg13g2_IOPadOut4mA.c2p.pad | fall | fast | 1e-09 | 4 of 4 |
| sg13g2_IOPadOut4mA.c2p.pad | fall | fast | 2e-09 | 4 of 4 |
| sg13g2_IOPadOut4mA.c2p.pad | fall | fast | 4e-09 | 4 of 4 |
| sg13g2_IOPadOut4mA.c2p.pad | fall | fast | 5e-09 | 4 of 4 |
| sg13g2_IOPadOut4mA.c2p.pad | fall | fast | 1e-08 | 4 of 4 |
| sg13g2_IOPadOut4mA.c2p.pad | fall | fast | 1.5e-08 | 4 of 4 |
| sg13g2_IOPadOut4mA.c2p.pad | fall | fast | 2e-08 | 4 of 4 |
| sg13g2_IOPadOut4mA.c2p.pad | fall | fast | 3e-08 | 4 of 4 |
| sg13g2_IOPadOut4mA.c2p.pad | fall | loose | default | 4 of 4 |
| sg13g2_IOPadOut4mA.c2p.pad | fall | loose | 1e-09 | 4 of 4 |
| sg13g2_IOPadOut4mA.c2p.pad | fall | loose | 2e-09 | 4 of 4 |
| sg13g2_IOPadOut4mA.c2p.pad | fall | loose | 4e-09 | 4 of 4 |
| sg13g2_IOPadOut4mA.c2p.pad | fall | loose | 5e-09 | 4 of 4 |
| sg13g2_IOPadOut4mA.c2p.pad | fall | loose | 1e-08 | 4 of 4 |
| sg13g2_IOPadOut4mA.c2p.pad | fall | loose | 1.5e-08 | 4 of 4 |
| sg13g2_IOPadOut4mA.c2p.pad | fall | loose | 2e-08 | 4 of 4 |
| sg13g2_IOPadOut4mA.c2p.pad | fall | loose | 3e-08 | 4 of 4 |
| sg13g2_IOPadOut4mA.c2p.pad | rise | alternate | default | 4 of 4 |
| sg13g2_IOPadOut4mA.c2p.pad | rise | alternate | 1e-09 | 4 of 4 |
| sg13g2_IOPadOut4mA.c2p.pad | rise | alternate | 2e-09 | 4 of 4 |
| sg13g2_IOPadOut4mA.c2p.pad | rise | alternate | 4e-09 | 4 of 4 |
| sg13g2_IOPadOut4mA.c2p.pad | rise | alternate | 5e-09 | 4 of 4 |
| sg13g2_IOPadOut4mA.c2p.pad | rise | alternate | 1e-08 | 4 of 4 |
| sg13g2_IOPadOut4mA.c2p.pad | rise | alternate | 1.5e-08 | 4 of 4 |
| sg13g2_IOPadOut4mA.c2p.pad | rise | alternate | 2e-08 | 4 of 4 |
| sg13g2_IOPadOut4mA.c2p.pad | rise | alternate | 3e-08 | 4 of 4 |
| sg13g2_IOPadOut4mA.c2p.pad | rise | fast | default | 4 of 4 |
| sg13g2_IOPadOut4mA.c2p.pad | rise | fast | 1e-09 | 4 of 4 |
| sg13g2_IOPadOut4mA.c2p.pad | rise | fast | 2e-09 | 4 of 4 |
| sg13g2_IOPadOut4mA.c2p.pad | rise | fast | 4e-09 | 4 of 4 |
| sg13g2_IOPadOut4mA.c2p.pad | rise | fast | 5e-09 | 4 of 4 |
| sg13g2_IOPadOut4mA.c2p.pad | rise | fast | 1e-08 | 4 of 4 |
| sg13g2_IOPadOut4mA.c2p.pad | rise | fast | 1.5e-08 | 4 of 4 |
| sg13g2_IOPadOut4mA.c2p.pad | rise | fast | 2e-08 | 4 of 4 |
| sg13g2_IOPadOut4mA.c2p.pad | rise | fast | 3e-08 | 4 of 4 |
| sg13g2_IOPadOut4mA.c2p.pad | rise | loose | default | 4 of 4 |
| sg13g2_IOPadOut4mA.c2p.pad | rise | loose | 1e-09 | 4 of 4 |
| sg13g2_IOPadOut4mA.c2p.pad | rise | loose | 2e-09 | 4 of 4 |
| sg13g2_IOPadOut4mA.c2p.pad | rise | loose | 4e-09 | 4 of 4 |
| sg13g2_IOPadOut4mA.c2p.pad | rise | loose | 5e-09 | 4 of 4 |
| sg13g2_IOPadOut4mA.c2p.pad | rise | loose | 1e-08 | 4 of 4 |
| sg13g2_IOPadOut4mA.c2p.pad | rise | loose | 1.5e-08 | 4 of 4 |
| sg13g2_IOPadOut4mA.c2p.pad | rise | loose | 2e-08 | 4 of 4 |
| sg13g2_IOPadOut4mA.c2p.pad | rise | loose | 3e-08 | 4 of 4 |
| sg13g2_IOPadTriOut16mA.c2p.pad | fall | alternate | default | 4 of 4 |
| sg13g2_IOPadTriOut16mA.c2p.pad | fall | alternate | 1e-09 | 4 of 4 |
| sg13g2_IOPadTriOut16mA.c2p.pad | fall | alternate | 2e-09 | 4 of 4 |
| sg13g2_IOPadTriOut16mA.c2p.pad | fall | alternate | 4e-09 | 4 of 4 |
| sg13g2_IOPadTriOut16mA.c2p.pad | fall | alternate | 5e-09 | 4 of 4 |
| sg13g2_IOPadTriOut16mA.c2p.pad | fall | alternate | 1e-08 | 4 of 4 |
| sg13g2_IOPadTriOut16mA.c2p.pad | fall | alternate | 1.5e-08 | 4 of 4 |
| sg13g2_IOPadTriOut16mA.c2p.pad | fall | alternate | 2e-08 | 4 of 4 |
| sg13g2_IOPadTriOut16mA.c2p.pad | fall | alternate | 3e-08 | 4 of 4 |
| sg13g2_IOPadTriOut16mA.c2p.pad | fall | fast | default | 4 of 4 |
| sg13g2_IOPadTriOut16mA.c2p.pad | fall | fast | 1e-09 | 4 of 4 |
| sg13g2_IOPadTriOut16mA.c2p.pad | fall | fast | 2e-09 | 4 of 4 |
| sg13g2_IOPadTriOut16mA.c2p.pad | fall | fast | 4e-09 | 4 of 4 |
| sg13g2_IOPadTriOut16mA.c2p.pad | fall | fast | 5e-09 | 4 of 4 |
| sg13g2_IOPadTriOut16mA.c2p.pad | fall | fast | 1e-08 | 4 of 4 |
| sg13g2_IOPadTriOut16mA.c2p.pad | fall | fast | 1.5e-08 | 4 of 4 |
| sg13g2_IOPadTriOut16mA.c2p.pad | fall | fast | 2e-08 | 4 of 4 |
| sg13g2_IOPadTriOut16mA.c2p.pad | fall | fast | 3e-08 | 4 of 4 |
| sg13g2_IOPadTriOut16mA.c2p.pad | fall | loose | default | 4 of 4 |
| sg13g2_IOPadTriOut16mA.c2p.pad | fall | loose | 1e-09 | 4 of 4 |
| sg13g2_IOPadTriOut16mA.c2p.pad | fall | loose | 2e-09 | 4 of 4 |
| sg13g2_IOPadTriOut16mA.c2p.pad | fall | loose | 4e-09 | 4 of 4 |
| sg13g2_IOPadTriOut16mA.c2p.pad | fall | loose | 5e-09 | 4 of 4 |
| sg13g2_IOPadTriOut16mA.c2p.pad | fall | loose | 1e-08 | 4 of 4 |
| sg13g2_IOPadTriOut16mA.c2p.pad | fall | loose | 1.5e-08 | 4 of 4 |
| sg13g2_IOPadTriOut16mA.c2p.pad | fall | loose | 2e-08 | 4 of 4 |
| sg13g2_IOPadTriOut16mA.c2p.pad | fall | loose | 3e-08 | 4 of 4 |
| sg13g2_IOPadTriOut16mA.c2p.pad | rise | alternate | default | 4 of 4 |
| sg13g2_IOPadTriOut16mA.c2p.pad | rise | alternate | 1e-09 | 4 of 4 |
| sg13g2_IOPadTriOut16mA.c2p.pad | rise | alternate | 2e-09 | 4 of 4 |
| sg13g2_IOPadTriOut16mA.c2p.pad | rise | alternate | 4e-09 | 4 of 4 |
| sg13g2_IOPadTriOut16mA.c2p.pad | rise | alternate | 5e-09 | 4 of 4 |
| sg13g2_IOPadTriOut16mA.c2p.pad | rise | alternate | 1e-08 | 4 of 4 |
| sg13g2_IOPadTriOut16mA.c2p.pad | rise | alternate | 1.5e-08 | 4 of 4 |
| sg13g2_IOPadTriOut16mA.c2p.pad | rise | alternate | 2e-08 | 4 of 4 |
| sg13g2_IOPadTriOut16mA.c2p.pad | rise | alternate | 3e-08 | 4 of 4 |
| sg13g2_IOPadTriOut16mA.c2p.pad | rise | fast | default | 4 of 4 |
| sg13g2_IOPadTriOut16mA.c2p.pad | rise | fast | 1e-09 | 4 of 4 |
| sg13g2_IOPadTriOut16mA.c2p.pad | rise | fast | 2e-09 | 4 of 4 |
| sg13g2_IOPadTriOut16mA.c2p.pad | rise | fast | 4e-09 | 4 of 4 |
| sg13g2_IOPadTriOut16mA.c2p.pad | rise | fast | 5e-09 | 4 of 4 |
| sg13g2_IOPadTriOut16mA.c2p.pad | rise | fast | 1e-08 | 4 of 4 |
| sg13g2_IOPadTriOut16mA.c2p.pad | rise | fast | 1.5e-08 | 4 of 4 |
| sg13g2_IOPadTriOut16mA.c2p.pad | rise | fast | 2e-08 | 4 of 4 |
| sg13g2_IOPadTriOut16mA.c2p.pad | rise | fast | 3e-08 | 4 of 4 |
| sg13g2_IOPadTriOut16mA.c2p.pad | rise | loose | default | 4 of 4 |
| sg13g2_IOPadTriOut16mA.c2p.pad | rise | loose | 1e-09 | 4 of 4 |
| sg13g2_IOPadTriOut16mA.c2p.pad | rise | loose | 2e-09 | 4 of 4 |
| sg13g2_IOPadTriOut16mA.c2p.pad | rise | loose | 4e-09 | 4 of 4 |
| sg13g2_IOPadTriOut16mA.c2p.pad | rise | loose | 5e-09 | 4 of 4 |
| sg13g2_IOPadTriOut16mA.c2p.pad | rise | loose | 1e-08 | 4 of 4 |
| sg13g2_IOPadTriOut16mA.c2p.pad | rise | loose | 1.5e-08 | 4 of 4 |
| sg13g2_IOPadTriOut16mA.c2p.pad | rise | loose | 2e-08 | 4 of 4 |
| sg13g2_IOPadTriOut16mA.c2p.pad | rise | loose | 3e-08 | 4 of 4 |
| sg13g2_IOPadTriOut16mA.c2p_en.pad.disable | fall | alternate | default | 4 of 4 |
| sg13g2_IOPadTriOut16mA.c2p_en.pad.disable | fall | alternate | 1e-09 | 4 of 4 |
| sg13g2_IOPadTriOut16mA.c2p_en.pad.disable | fall | alternate | 2e-09 | 4 of 4 |
| sg13g2_IOPadTriOut16mA.c2p_en.pad.disable | fall | alternate | 4e-09 | 4 of 4 |
| sg13g2_IOPadTriOut16mA.c2p_en.pad.disable | fall | alternate | 5e-09 | 4 of 4 |
| sg13g2_IOPadTriOut16mA.c2p_en.pad.disable | fall | alternate | 1e-08 | 4 of 4 |
| sg13g2_IOPadTriOut16mA.c2p_en.pad.disable | fall | alternate | 1.5e-08 | 4 of 4 |
| sg13g2_IOPadTriOut16mA.c2p_en.pad.disable | fall | alternate | 2e-08 | 4 of 4 |
| sg13g2_IOPadTriOut16mA.c2p_en.pad.disable | fall | alternate | 3e-08 | 4 of 4 |
| sg13g2_IOPadTriOut16mA.c2p_en.pad.disable | fall | fast | default | 4 of 4 |
| sg13g2_IOPadTriOut16mA.c2p_en.pad.disable | fall | fast | 1e-09 | 4 of 4 |
| sg13g2_IOPadTriOut16mA.c2p_en.pad.disable | fall | fast | 2e-09 | 4 of 4 |
| sg13g2_IOPadTriOut16mA.c2p_en.pad.disable | fall | fast | 4e-09 | 4 of 4 |
| sg13g2_IOPadTriOut16mA.c2p_en.pad.disable | fall | fast | 5e-09 | 4 of 4 |
| sg13g2_IOPadTriOut16mA.c2p_en.pad.disable | fall | fast | 1e-08 | 4 of 4 |
| sg13g2_IOPadTriOut16mA.c2p_en.pad.disable | fall | fast | 1.5e-08 | 4 of 4 |
| sg13g2_IOPadTriOut16mA.c2p_en.pad.disable | fall | fast | 2e-08 | 4 of 4 |
| sg13g2_IOPadTriOut16mA.c2p_en.pad.disable | fall | fast | 3e-08 | 4 of 4 |
| sg13g2_IOPadTriOut16mA.c2p_en.pad.disable | fall | loose | default | 4 of 4 |
| sg13g2_IOPadTriOut16mA.c2p_en.pad.disable | fall | loose | 1e-09 | 4 of 4 |
| sg13g2_IOPadTriOut16mA.c2p_en.pad.disable | fall | loose | 2e-09 | 4 of 4 |
| sg13g2_IOPadTriOut16mA.c2p_en.pad.disable | fall | loose | 4e-09 | 4 of 4 |
| sg13g2_IOPadTriOut16mA.c2p_en.pad.disable | fall | loose | 5e-09 | 4 of 4 |
| sg13g2_IOPadTriOut16mA.c2p_en.pad.disable | fall | loose | 1e-08 | 4 of 4 |
| sg13g2_IOPadTriOut16mA.c2p_en.pad.disable | fall | loose | 1.5e-08 | 4 of 4 |
| sg13g2_IOPadTriOut16mA.c2p_en.pad.disable | fall | loose | 2e-08 | 4 of 4 |
| sg13g2_IOPadTriOut16mA.c2p_en.pad.disable | fall | loose | 3e-08 | 4 of 4 |
| sg13g2_IOPadTriOut16mA.c2p_en.pad.disable | rise | alternate | default | 4 of 4 |
| sg13g2_IOPadTriOut16mA.c2p_en.pad.disable | rise | alternate | 1e-09 | 4 of 4 |
| sg13g2_IOPadTriOut16mA.c2p_en.pad.disable | rise | alternate | 2e-09 | 4 of 4 |
| sg13g2_IOPadTriOut16mA.c2p_en.pad.disable | rise | alternate | 4e-09 | 4 of 4 |
| sg13g2_IOPadTriOut16mA.c2p_en.pad.disable | rise | alternate | 5e-09 | 4 of 4 |
| sg13g2_IOPadTriOut16mA.c2p_en.pad.disable | rise | alternate | 1e-08 | 4 of 4 |
| sg13g2_IOPadTriOut16mA.c2p_en.pad.disable | rise | alternate | 1.5e-08 | 4 of 4 |
| sg13g2_IOPadTriOut16mA.c2p_en.pad.disable | rise | alternate | 2e-08 | 4 of 4 |
| sg13g2_IOPadTriOut16mA.c2p_en.pad.disable | rise | alternate | 3e-08 | 4 of 4 |
| sg13g2_IOPadTriOut16mA.c2p_en.pad.disable | rise | fast | default | 4 of 4 |
| sg13g2_IOPadTriOut16mA.c2p_en.pad.disable | rise | fast | 1e-09 | 4 of 4 |
| sg13g2_IOPadTriOut16mA.c2p_en.pad.disable | rise | fast | 2e-09 | 4 of 4 |
| sg13g2_IOPadTriOut16mA.c2p_en.pad.disable | rise | fast | 4e-09 | 4 of 4 |
| sg13g2_IOPadTriOut16mA.c2p_en.pad.disable | rise | fast | 5e-09 | 4 of 4 |
| sg13g2_IOPadTriOut16mA.c2p_en.pad.disable | rise | fast | 1e-08 | 4 of 4 |
| sg13g2_IOPadTriOut16mA.c2p_en.pad.disable | rise | fast | 1.5e-08 | 4 of 4 |
| sg13g2_IOPadTriOut16mA.c2p_en.pad.disable | rise | fast | 2e-08 | 4 of 4 |
| sg13g2_IOPadTriOut16mA.c2p_en.pad.disable | rise | fast | 3e-08 | 4 of 4 |
| sg13g2_IOPadTriOut16mA.c2p_en.pad.disable | rise | loose | default | 4 of 4 |
| sg13g2_IOPadTriOut16mA.c2p_en.pad.disable | rise | loose | 1e-09 | 4 of 4 |
| sg13g2_IOPadTriOut16mA.c2p_en.pad.disable | rise | loose | 2e-09 | 4 of 4 |
| sg13g2_IOPadTriOut16mA.c2p_en.pad.disable | rise | loose | 4e-09 | 4 of 4 |
| sg13g2_IOPadTriOut16mA.c2p_en.pad.disable | rise | loose | 5e-09 | 4 of 4 |
| sg13g2_IOPadTriOut16mA.c2p_en.pad.disable | rise | loose | 1e-08 | 4 of 4 |
| sg13g2_IOPadTriOut16mA.c2p_en.pad.disable | rise | loose | 1.5e-08 | 4 of 4 |
| sg13g2_IOPadTriOut16mA.c2p_en.pad.disable | rise | loose | 2e-08 | 4 of 4 |
| sg13g2_IOPadTriOut16mA.c2p_en.pad.disable | rise | loose | 3e-08 | 4 of 4 |
| sg13g2_IOPadTriOut16mA.c2p_en.pad.enable | fall | alternate | default | 4 of 4 |
| sg13g2_IOPadTriOut16mA.c2p_en.pad.enable | fall | alternate | 1e-09 | 4 of 4 |
| sg13g2_IOPadTriOut16mA.c2p_en.pad.enable | fall | alternate | 2e-09 | 4 of 4 |
| sg13g2_IOPadTriOut16mA.c2p_en.pad.enable | fall | alternate | 4e-09 | 4 of 4 |
| sg13g2_IOPadTriOut16mA.c2p_en.pad.enable | fall | alternate | 5e-09 | 4 of 4 |
| sg13g2_IOPadTriOut16mA.c2p_en.pad.enable | fall | alternate | 1e-08 | 4 of 4 |
| sg13g2_IOPadTriOut16mA.c2p_en.pad.enable | fall | alternate | 1.5e-08 | 4 of 4 |
| sg13g2_IOPadTriOut16mA.c2p_en.pad.enable | fall | alternate | 2e-08 | 4 of 4 |
| sg13g2_IOPadTriOut16mA.c2p_en.pad.enable | fall | alternate | 3e-08 | 4 of 4 |
| sg13g2_IOPadTriOut16mA.c2p_en.pad.enable | fall | fast | default | 4 of 4 |
| sg13g2_IOPadTriOut16mA.c2p_en.pad.enable | fall | fast | 1e-09 | 4 of 4 |
| sg13g2_IOPadTriOut16mA.c2p_en.pad.enable | fall | fast | 2e-09 | 4 of 4 |
| sg13g2_IOPadTriOut16mA.c2p_en.pad.enable | fall | fast | 4e-09 | 4 of 4 |
| sg13g2_IOPadTriOut16mA.c2p_en.pad.enable | fall | fast | 5e-09 | 4 of 4 |
| sg13g2_IOPadTriOut16mA.c2p_en.pad.enable | fall | fast | 1e-08 | 4 of 4 |
| sg13g2_IOPadTriOut16mA.c2p_en.pad.enable | fall | fast | 1.5e-08 | 4 of 4 |
| sg13g2_IOPadTriOut16mA.c2p_en.pad.enable | fall | fast | 2e-08 | 4 of 4 |
| sg13g2_IOPadTriOut16mA.c2p_en.pad.enable | fall | fast | 3e-08 | 4 of 4 |
| sg13g2_IOPadTriOut16mA.c2p_en.pad.enable | fall | loose | default | 4 of 4 |
| sg13g2_IOPadTriOut16mA.c2p_en.pad.enable | fall | loose | 1e-09 | 4 of 4 |
| sg13g2_IOPadTriOut16mA.c2p_en.pad.enable | fall | loose | 2e-09 | 4 of 4 |
| sg13g2_IOPadTriOut16mA.c2p_en.pad.enable | fall | loose | 4e-09 | 4 of 4 |
| sg13g2_IOPadTriOut16mA.c2p_en.pad.enable | fall | loose | 5e-09 | 4 of 4 |
| sg13g2_IOPadTriOut16mA.c2p_en.pad.enable | fall | loose | 1e-08 | 4 of 4 |
| sg13g2_IOPadTriOut16mA.c2p_en.pad.enable | fall | loose | 1.5e-08 | 4 of 4 |
| sg13g2_IOPadTriOut16mA.c2p_en.pad.enable | fall | loose | 2e-08 | 4 of 4 |
| sg13g2_IOPadTriOut16mA.c2p_en.pad.enable | fall | loose | 3e-08 | 4 of 4 |
| sg13g2_IOPadTriOut16mA.c2p_en.pad.enable | rise | alternate | default | 4 of 4 |
| sg13g2_IOPadTriOut16mA.c2p_en.pad.enable | rise | alternate | 1e-09 | 4 of 4 |
| sg13g2_IOPadTriOut16mA.c2p_en.pad.enable | rise | alternate | 2e-09 | 4 of 4 |
| sg13g2_IOPadTriOut16mA.c2p_en.pad.enable | rise | alternate | 4e-09 | 4 of 4 |
| sg13g2_IOPadTriOut16mA.c2p_en.pad.enable | rise | alternate | 5e-09 | 4 of 4 |
| sg13g2_IOPadTriOut16mA.c2p_en.pad.enable | rise | alternate | 1e-08 | 4 of 4 |
| sg13g2_IOPadTriOut16mA.c2p_en.pad.enable | rise | alternate | 1.5e-08 | 4 of 4 |
| sg13g2_IOPadTriOut16mA.c2p_en.pad.enable | rise | alternate | 2e-08 | 4 of 4 |
| sg13g2_IOPadTriOut16mA.c2p_en.pad.enable | rise | alternate | 3e-08 | 4 of 4 |
| sg13g2_IOPadTriOut16mA.c2p_en.pad.enable | rise | fast | default | 4 of 4 |
| sg13g2_IOPadTriOut16mA.c2p_en.pad.enable | rise | fast | 1e-09 | 4 of 4 |
| sg13g2_IOPadTriOut16mA.c2p_en.pad.enable | rise | fast | 2e-09 | 4 of 4 |
| sg13g2_IOPadTriOut16mA.c2p_en.pad.enable | rise | fast | 4e-09 | 4 of 4 |
| sg13g2_IOPadTriOut16mA.c2p_en.pad.enable | rise | fast | 5e-09 | 4 of 4 |
| sg13g2_IOPadTriOut16mA.c2p_en.pad.enable | rise | fast | 1e-08 | 4 of 4 |
| sg13g2_IOPadTriOut16mA.c2p_en.pad.enable | rise | fast | 1.5e-08 | 4 of 4 |
| sg13g2_IOPadTriOut16mA.c2p_en.pad.enable | rise | fast | 2e-08 | 4 of 4 |
| sg13g2_IOPadTriOut16mA.c2p_en.pad.enable | rise | fast | 3e-08 | 4 of 4 |
| sg13g2_IOPadTriOut16mA.c2p_en.pad.enable | rise | loose | default | 4 of 4 |
| sg13g2_IOPadTriOut16mA.c2p_en.pad.enable | rise | loose | 1e-09 | 4 of 4 |
| sg13g2_IOPadTriOut16mA.c2p_en.pad.enable | rise | loose | 2e-09 | 4 of 4 |
| sg13g2_IOPadTriOut16mA.c2p_en.pad.enable | rise | loose | 4e-09 | 4 of 4 |
| sg13g2_IOPadTriOut16mA.c2p_en.pad.enable | rise | loose | 5e-09 | 4 of 4 |
| sg13g2_IOPadTriOut16mA.c2p_en.pad.enable | rise | loose | 1e-08 | 4 of 4 |
| sg13g2_IOPadTriOut16mA.c2p_en.pad.enable | rise | loose | 1.5e-08 | 4 of 4 |
| sg13g2_IOPadTriOut16mA.c2p_en.pad.enable | rise | loose | 2e-08 | 4 of 4 |
| sg13g2_IOPadTriOut16mA.c2p_en.pad.enable | rise | loose | 3e-08 | 4 of 4 |

## Points by grid corner

| arc | edge | slew (ns) | load (pF) | completed runs |
|---|---|---|---|---|
| sg13g2_IOPadIn.pad.p2c | fall | 0.12 | 0.024 | fast at default, alternate at default, loose at default, fast at 1e-09, alternate at 1e-09, loose at 1e-09, fast at 2e-09, alternate at 2e-09, loose at 2e-09, fast at 4e-09, alternate at 4e-09, loose at 4e-09, fast at 5e-09, alternate at 5e-09, loose at 5e-09, fast at 1e-08, alternate at 1e-08, loose at 1e-08, fast at 1.5e-08, alternate at 1.5e-08, loose at 1.5e-08, fast at 2e-08, alternate at 2e-08, loose at 2e-08, fast at 3e-08, alternate at 3e-08, loose at 3e-08 |
| sg13g2_IOPadIn.pad.p2c | fall | 0.12 | 0.24 | fast at default, alternate at default, loose at default, fast at 1e-09, alternate at 1e-09, loose at 1e-09, fast at 2e-09, alternate at 2e-09, loose at 2e-09, fast at 4e-09, alternate at 4e-09, loose at 4e-09, fast at 5e-09, alternate at 5e-09, loose at 5e-09, fast at 1e-08, alternate at 1e-08, loose at 1e-08, fast at 1.5e-08, alternate at 1.5e-08, loose at 1.5e-08, fast at 2e-08, alternate at 2e-08, loose at 2e-08, fast at 3e-08, alternate at 3e-08, loose at 3e-08 |
| sg13g2_IOPadIn.pad.p2c | fall | 3.5 | 0.024 | fast at default, alternate at default, loose at default, fast at 1e-09, alternate at 1e-09, loose at 1e-09, fast at 2e-09, alternate at 2e-09, loose at 2e-09, fast at 4e-09, alternate at 4e-09, loose at 4e-09, fast at 5e-09, alternate at 5e-09, loose at 5e-09, fast at 1e-08, alternate at 1e-08, loose at 1e-08, fast at 1.5e-08, alternate at 1.5e-08, loose at 1.5e-08, fast at 2e-08, alternate at 2e-08, loose at 2e-08, fast at 3e-08, alternate at 3e-08, loose at 3e-08 |
| sg13g2_IOPadIn.pad.p2c | fall | 3.5 | 0.24 | fast at default, alternate at default, loose at default, fast at 1e-09, alternate at 1e-09, loose at 1e-09, fast at 2e-09, alternate at 2e-09, loose at 2e-09, fast at 4e-09, alternate at 4e-09, loose at 4e-09, fast at 5e-09, alternate at 5e-09, loose at 5e-09, fast at 1e-08, alternate at 1e-08, loose at 1e-08, fast at 1.5e-08, alternate at 1.5e-08, loose at 1.5e-08, fast at 2e-08, alternate at 2e-08, loose at 2e-08, fast at 3e-08, alternate at 3e-08, loose at 3e-08 |
| sg13g2_IOPadIn.pad.p2c | rise | 0.12 | 0.024 | fast at default, alternate at default, loose at default, fast at 1e-09, alternate at 1e-09, loose at 1e-09, fast at 2e-09, alternate at 2e-09, loose at 2e-09, fast at 4e-09, alternate at 4e-09, loose at 4e-09, fast at 5e-09, alternate at 5e-09, loose at 5e-09, fast at 1e-08, alternate at 1e-08, loose at 1e-08, fast at 1.5e-08, alternate at 1.5e-08, loose at 1.5e-08, fast at 2e-08, alternate at 2e-08, loose at 2e-08, fast at 3e-08, alternate at 3e-08, loose at 3e-08 |
| sg13g2_IOPadIn.pad.p2c | rise | 0.12 | 0.24 | fast at default, alternate at default, loose at default, fast at 1e-09, alternate at 1e-09, loose at 1e-09, fast at 2e-09, alternate at 2e-09, loose at 2e-09, fast at 4e-09, alternate at 4e-09, loose at 4e-09, fast at 5e-09, alternate at 5e-09, loose at 5e-09, fast at 1e-08, alternate at 1e-08, loose at 1e-08, fast at 1.5e-08, alternate at 1.5e-08, loose at 1.5e-08, fast at 2e-08, alternate at 2e-08, loose at 2e-08, fast at 3e-08, alternate at 3e-08, loose at 3e-08 |
| sg13g2_IOPadIn.pad.p2c | rise | 3.5 | 0.024 | fast at default, alternate at default, loose at default, fast at 1e-09, alternate at 1e-09, loose at 1e-09, fast at 2e-09, alternate at 2e-09, loose at 2e-09, fast at 4e-09, alternate at 4e-09, loose at 4e-09, fast at 5e-09, alternate at 5e-09, loose at 5e-09, fast at 1e-08, alternate at 1e-08, loose at 1e-08, fast at 1.5e-08, alternate at 1.5e-08, loose at 1.5e-08, fast at 2e-08, alternate at 2e-08, loose at 2e-08, fast at 3e-08, alternate at 3e-08, loose at 3e-08 |
| sg13g2_IOPadIn.pad.p2c | rise | 3.5 | 0.24 | fast at default, alternate at default, loose at default, fast at 1e-09, alternate at 1e-09, loose at 1e-09, fast at 2e-09, alternate at 2e-09, loose at 2e-09, fast at 4e-09, alternate at 4e-09, loose at 4e-09, fast at 5e-09, alternate at 5e-09, loose at 5e-09, fast at 1e-08, alternate at 1e-08, loose at 1e-08, fast at 1.5e-08, alternate at 1.5e-08, loose at 1.5e-08, fast at 2e-08, alternate at 2e-08, loose at 2e-08, fast at 3e-08, alternate at 3e-08, loose at 3e-08 |
| sg13g2_IOPadInOut30mA.c2p.pad | fall | 0.02 | 1 | fast at default, alternate at default, loose at default, fast at 1e-09, alternate at 1e-09, loose at 1e-09, fast at 2e-09, alternate at 2e-09, loose at 2e-09, fast at 4e-09, alternate at 4e-09, loose at 4e-09, fast at 5e-09, alternate at 5e-09, loose at 5e-09, fast at 1e-08, alternate at 1e-08, loose at 1e-08, fast at 1.5e-08, alternate at 1.5e-08, loose at 1.5e-08, fast at 2e-08, alternate at 2e-08, loose at 2e-08, fast at 3e-08, alternate at 3e-08, loose at 3e-08 |
| sg13g2_IOPadInOut30mA.c2p.pad | fall | 0.02 | 10 | fast at default, alternate at default, loose at default, fast at 1e-09, alternate at 1e-09, loose at 1e-09, fast at 2e-09, alternate at 2e-09, loose at 2e-09, fast at 4e-09, alternate at 4e-09, loose at 4e-09, fast at 5e-09, alternate at 5e-09, loose at 5e-09, fast at 1e-08, alternate at 1e-08, loose at 1e-08, fast at 1.5e-08, alternate at 1.5e-08, loose at 1.5e-08, fast at 2e-08, alternate at 2e-08, loose at 2e-08, fast at 3e-08, alternate at 3e-08, loose at 3e-08 |
| sg13g2_IOPadInOut30mA.c2p.pad | fall | 2.5 | 1 | fast at default, alternate at default, loose at default, fast at 1e-09, alternate at 1e-09, loose at 1e-09, fast at 2e-09, alternate at 2e-09, loose at 2e-09, fast at 4e-09, alternate at 4e-09, loose at 4e-09, fast at 5e-09, alternate at 5e-09, loose at 5e-09, fast at 1e-08, alternate at 1e-08, loose at 1e-08, fast at 1.5e-08, alternate at 1.5e-08, loose at 1.5e-08, fast at 2e-08, alternate at 2e-08, loose at 2e-08, fast at 3e-08, alternate at 3e-08, loose at 3e-08 |
| sg13g2_IOPadInOut30mA.c2p.pad | fall | 2.5 | 10 | fast at default, alternate at default, loose at default, fast at 1e-09, alternate at 1e-09, loose at 1e-09, fast at 2e-09, alternate at 2e-09, loose at 2e-09, fast at 4e-09, alternate at 4e-09, loose at 4e-09, fast at 5e-09, alternate at 5e-09, loose at 5e-09, fast at 1e-08, alternate at 1e-08, loose at 1e-08, fast at 1.5e-08, alternate at 1.5e-08, loose at 1.5e-08, fast at 2e-08, alternate at 2e-08, loose at 2e-08, fast at 3e-08, alternate at 3e-08, loose at 3e-08 |
| sg13g2_IOPadInOut30mA.c2p.pad | rise | 0.02 | 1 | fast at default, alternate at default, loose at default, fast at 1e-09, alternate at 1e-09, loose at 1e-09, fast at 2e-09, alternate at 2e-09, loose at 2e-09, fast at 4e-09, alternate at 4e-09, loose at 4e-09, fast at 5e-09, alternate at 5e-09, loose at 5e-09, fast at 1e-08, alternate at 1e-08, loose at 1e-08, fast at 1.5e-08, alternate at 1.5e-08, loose at 1.5e-08, fast at 2e-08, alternate at 2e-08, loose at 2e-08, fast at 3e-08, alternate at 3e-08, loose at 3e-08 |
| sg13g2_IOPadInOut30mA.c2p.pad | rise | 0.02 | 10 | fast at default, alternate at default, loose at default, fast at 1e-09, alternate at 1e-09, loose at 1e-09, fast at 2e-09, alternate at 2e-09, loose at 2e-09, fast at 4e-09, alternate at 4e-09, loose at 4e-09, fast at 5e-09, alternate at 5e-09, loose at 5e-09, fast at 1e-08, alternate at 1e-08, loose at 1e-08, fast at 1.5e-08, alternate at 1.5e-08, loose at 1.5e-08, fast at 2e-08, alternate at 2e-08, loose at 2e-08, fast at 3e-08, alternate at 3e-08, loose at 3e-08 |
| sg13g2_IOPadInOut30mA.c2p.pad | rise | 2.5 | 1 | fast at default, alternate at default, loose at default, fast at 1e-09, alternate at 1e-09, loose at 1e-09, fast at 2e-09, alternate at 2e-09, loose at 2e-09, fast at 4e-09, alternate at 4e-09, loose at 4e-09, fast at 5e-09, alternate at 5e-09, loose at 5e-09, fast at 1e-08, alternate at 1e-08, loose at 1e-08, fast at 1.5e-08, alternate at 1.5e-08, loose at 1.5e-08, fast at 2e-08, alternate at 2e-08, loose at 2e-08, fast at 3e-08, alternate at 3e-08, loose at 3e-08 |
| sg13g2_IOPadInOut30mA.c2p.pad | rise | 2.5 | 10 | fast at default, alternate at default, loose at default, fast at 1e-09, alternate at 1e-09, loose at 1e-09, fast at 2e-09, alternate at 2e-09, loose at 2e-09, fast at 4e-09, alternate at 4e-09, loose at 4e-09, fast at 5e-09, alternate at 5e-09, loose at 5e-09, fast at 1e-08, alternate at 1e-08, loose at 1e-08, fast at 1.5e-08, alternate at 1.5e-08, loose at 1.5e-08, fast at 2e-08, alternate at 2e-08, loose at 2e-08, fast at 3e-08, alternate at 3e-08, loose at 3e-08 |
| sg13g2_IOPadInOut30mA.c2p_en.pad.disable | fall | 0.02 | 1 | fast at default, alternate at default, loose at default, fast at 1e-09, alternate at 1e-09, loose at 1e-09, fast at 2e-09, alternate at 2e-09, loose at 2e-09, fast at 4e-09, alternate at 4e-09, loose at 4e-09, fast at 5e-09, alternate at 5e-09, loose at 5e-09, fast at 1e-08, alternate at 1e-08, loose at 1e-08, fast at 1.5e-08, alternate at 1.5e-08, loose at 1.5e-08, fast at 2e-08, alternate at 2e-08, loose at 2e-08, fast at 3e-08, alternate at 3e-08, loose at 3e-08 |
| sg13g2_IOPadInOut30mA.c2p_en.pad.disable | fall | 0.02 | 10 | fast at default, alternate at default, loose at default, fast at 1e-09, alternate at 1e-09, loose at 1e-09, fast at 2e-09, alternate at 2e-09, loose at 2e-09, fast at 4e-09, alternate at 4e-09, loose at 4e-09, fast at 5e-09, alternate at 5e-09, loose at 5e-09, fast at 1e-08, alternate at 1e-08, loose at 1e-08, fast at 1.5e-08, alternate at 1.5e-08, loose at 1.5e-08, fast at 2e-08, alternate at 2e-08, loose at 2e-08, fast at 3e-08, alternate at 3e-08, loose at 3e-08 |
| sg13g2_IOPadInOut30mA.c2p_en.pad.disable | fall | 2.5 | 1 | fast at default, alternate at default, loose at default, fast at 1e-09, alternate at 1e-09, loose at 1e-09, fast at 2e-09, alternate at 2e-09, loose at 2e-09, fast at 4e-09, alternate at 4e-09, loose at 4e-09, fast at 5e-09, alternate at 5e-09, loose at 5e-09, fast at 1e-08, alternate at 1e-08, loose at 1e-08, fast at 1.5e-08, alternate at 1.5e-08, loose at 1.5e-08, fast at 2e-08, alternate at 2e-08, loose at 2e-08, fast at 3e-08, alternate at 3e-08, loose at 3e-08 |
| sg13g2_IOPadInOut30mA.c2p_en.pad.disable | fall | 2.5 | 10 | fast at default, alternate at default, loose at default, fast at 1e-09, alternate at 1e-09, loose at 1e-09, fast at 2e-09, alternate at 2e-09, loose at 2e-09, fast at 4e-09, alternate at 4e-09, loose at 4e-09, fast at 5e-09, alternate at 5e-09, loose at 5e-09, fast at 1e-08, alternate at 1e-08, loose at 1e-08, fast at 1.5e-08, alternate at 1.5e-08, loose at 1.5e-08, fast at 2e-08, alternate at 2e-08, loose at 2e-08, fast at 3e-08, alternate at 3e-08, loose at 3e-08 |
| sg13g2_IOPadInOut30mA.c2p_en.pad.disable | rise | 0.02 | 1 | fast at default, alternate at default, loose at default, fast at 1e-09, alternate at 1e-09, loose at 1e-09, fast at 2e-09, alternate at 2e-09, loose at 2e-09, fast at 4e-09, alternate at 4e-09, loose at 4e-09, fast at 5e-09, alternate at 5e-09, loose at 5e-09, fast at 1e-08, alternate at 1e-08, loose at 1e-08, fast at 1.5e-08, alternate at 1.5e-08, loose at 1.5e-08, fast at 2e-08, alternate at 2e-08, loose at 2e-08, fast at 3e-08, alternate at 3e-08, loose at 3e-08 |
| sg13g2_IOPadInOut30mA.c2p_en.pad.disable | rise | 0.02 | 10 | fast at default, alternate at default, loose at default, fast at 1e-09, alternate at 1e-09, loose at 1e-09, fast at 2e-09, alternate at 2e-09, loose at 2e-09, fast at 4e-09, alternate at 4e-09, loose at 4e-09, fast at 5e-09, alternate at 5e-09, loose at 5e-09, fast at 1e-08, alternate at 1e-08, loose at 1e-08, fast at 1.5e-08, alternate at 1.5e-08, loose at 1.5e-08, fast at 2e-08, alternate at 2e-08, loose at 2e-08, fast at 3e-08, alternate at 3e-08, loose at 3e-08 |
| sg13g2_IOPadInOut30mA.c2p_en.pad.disable | rise | 2.5 | 1 | fast at default, alternate at default, loose at default, fast at 1e-09, alternate at 1e-09, loose at 1e-09, fast at 2e-09, alternate at 2e-09, loose at 2e-09, fast at 4e-09, alternate at 4e-09, loose at 4e-09, fast at 5e-09, alternate at 5e-09, loose at 5e-09, fast at 1e-08, alternate at 1e-08, loose at 1e-08, fast at 1.5e-08, alternate at 1.5e-08, loose at 1.5e-08, fast at 2e-08, alternate at 2e-08, loose at 2e-08, fast at 3e-08, alternate at 3e-08, loose at 3e-08 |
| sg13g2_IOPadInOut30mA.c2p_en.pad.disable | rise | 2.5 | 10 | fast at default, alternate at default, loose at default, fast at 1e-09, alternate at 1e-09, loose at 1e-09, fast at 2e-09, alternate at 2e-09, loose at 2e-09, fast at 4e-09, alternate at 4e-09, loose at 4e-09, fast at 5e-09, alternate at 5e-09, loose at 5e-09, fast at 1e-08, alternate at 1e-08, loose at 1e-08, fast at 1.5e-08, alternate at 1.5e-08, loose at 1.5e-08, fast at 2e-08, alternate at 2e-08, loose at 2e-08, fast at 3e-08, alternate at 3e-08, loose at 3e-08 |
| sg13g2_IOPadInOut30mA.c2p_en.pad.enable | fall | 0.02 | 1 | fast at default, alternate at default, loose at default, fast at 1e-09, alternate at 1e-09, loose at 1e-09, fast at 2e-09, alternate at 2e-09, loose at 2e-09, fast at 4e-09, alternate at 4e-09, loose at 4e-09, fast at 5e-09, alternate at 5e-09, loose at 5e-09, fast at 1e-08, alternate at 1e-08, loose at 1e-08, fast at 1.5e-08, alternate at 1.5e-08, loose at 1.5e-08, fast at 2e-08, alternate at 2e-08, loose at 2e-08, fast at 3e-08, alternate at 3e-08, loose at 3e-08 |
| sg13g2_IOPadInOut30mA.c2p_en.pad.enable | fall | 0.02 | 10 | fast at default, alternate at default, loose at default, fast at 1e-09, alternate at 1e-09, loose at 1e-09, fast at 2e-09, alternate at 2e-09, loose at 2e-09, fast at 4e-09, alternate at 4e-09, loose at 4e-09, fast at 5e-09, alternate at 5e-09, loose at 5e-09, fast at 1e-08, alternate at 1e-08, loose at 1e-08, fast at 1.5e-08, alternate at 1.5e-08, loose at 1.5e-08, fast at 2e-08, alternate at 2e-08, loose at 2e-08, fast at 3e-08, alternate at 3e-08, loose at 3e-08 |
| sg13g2_IOPadInOut30mA.c2p_en.pad.enable | fall | 2.5 | 1 | fast at default, alternate at default, loose at default, fast at 1e-09, alternate at 1e-09, loose at 1e-09, fast at 2e-09, alternate at 2e-09, loose at 2e-09, fast at 4e-09, alternate at 4e-09, loose at 4e-09, fast at 5e-09, alternate at 5e-09, loose at 5e-09, fast at 1e-08, alternate at 1e-08, loose at 1e-08, fast at 1.5e-08, alternate at 1.5e-08, loose at 1.5e-08, fast at 2e-08, alternate at 2e-08, loose at 2e-08, fast at 3e-08, alternate at 3e-08, loose at 3e-08 |
| sg13g2_IOPadInOut30mA.c2p_en.pad.enable | fall | 2.5 | 10 | fast at default, alternate at default, loose at default, fast at 1e-09, alternate at 1e-09, loose at 1e-09, fast at 2e-09, alternate at 2e-09, loose at 2e-09, fast at 4e-09, alternate at 4e-09, loose at 4e-09, fast at 5e-09, alternate at 5e-09, loose at 5e-09, fast at 1e-08, alternate at 1e-08, loose at 1e-08, fast at 1.5e-08, alternate at 1.5e-08, loose at 1.5e-08, fast at 2e-08, alternate at 2e-08, loose at 2e-08, fast at 3e-08, alternate at 3e-08, loose at 3e-08 |
| sg13g2_IOPadInOut30mA.c2p_en.pad.enable | rise | 0.02 | 1 | fast at default, alternate at default, loose at default, fast at 1e-09, alternate at 1e-09, loose at 1e-09, fast at 2e-09, alternate at 2e-09, loose at 2e-09, fast at 4e-09, alternate at 4e-09, loose at 4e-09, fast at 5e-09, alternate at 5e-09, loose at 5e-09, fast at 1e-08, alternate at 1e-08, loose at 1e-08, fast at 1.5e-08, alternate at 1.5e-08, loose at 1.5e-08, fast at 2e-08, alternate at 2e-08, loose at 2e-08, fast at 3e-08, alternate at 3e-08, loose at 3e-08 |
| sg13g2_IOPadInOut30mA.c2p_en.pad.enable | rise | 0.02 | 10 | fast at default, alternate at default, loose at default, fast at 1e-09, alternate at 1e-09, loose at 1e-09, fast at 2e-09, alternate at 2e-09, loose at 2e-09, fast at 4e-09, alternate at 4e-09, loose at 4e-09, fast at 5e-09, alternate at 5e-09, loose at 5e-09, fast at 1e-08, alternate at 1e-08, loose at 1e-08, fast at 1.5e-08, alternate at 1.5e-08, loose at 1.5e-08, fast at 2e-08, alternate at 2e-08, loose at 2e-08, fast at 3e-08, alternate at 3e-08, loose at 3e-08 |
| sg13g2_IOPadInOut30mA.c2p_en.pad.enable | rise | 2.5 | 1 | fast at default, alternate at default, loose at default, fast at 1e-09, alternate at 1e-09, loose at 1e-09, fast at 2e-09, alternate at 2e-09, loose at 2e-09, fast at 4e-09, alternate at 4e-09, loose at 4e-09, fast at 5e-09, alternate at 5e-09, loose at 5e-09, fast at 1e-08, alternate at 1e-08, loose at 1e-08, fast at 1.5e-08, alternate at 1.5e-08, loose at 1.5e-08, fast at 2e-08, alternate at 2e-08, loose at 2e-08, fast at 3e-08, alternate at 3e-08, loose at 3e-08 |
| sg13g2_IOPadInOut30mA.c2p_en.pad.enable | rise | 2.5 | 10 | fast at default, alternate at default, loose at default, fast at 1e-09, alternate at 1e-09, loose at 1e-09, fast at 2e-09, alternate at 2e-09, loose at 2e-09, fast at 4e-09, alternate at 4e-09, loose at 4e-09, fast at 5e-09, alternate at 5e-09, loose at 5e-09, fast at 1e-08, alternate at 1e-08, loose at 1e-08, fast at 1.5e-08, alternate at 1.5e-08, loose at 1.5e-08, fast at 2e-08, alternate at 2e-08, loose at 2e-08, fast at 3e-08, alternate at 3e-08, loose at 3e-08 |
| sg13g2_IOPadInOut30mA.pad.p2c | fall | 0.12 | 0.024 | fast at default, alternate at default, loose at default, fast at 1e-09, alternate at 1e-09, loose at 1e-09, fast at 2e-09, alternate at 2e-09, loose at 2e-09, fast at 4e-09, alternate at 4e-09, loose at 4e-09, fast at 5e-09, alternate at 5e-09, loose at 5e-09, fast at 1e-08, alternate at 1e-08, loose at 1e-08, fast at 1.5e-08, alternate at 1.5e-08, loose at 1.5e-08, fast at 2e-08, alternate at 2e-08, loose at 2e-08, fast at 3e-08, alternate at 3e-08, loose at 3e-08 |
| sg13g2_IOPadInOut30mA.pad.p2c | fall | 0.12 | 0.24 | fast at default, alternate at default, loose at default, fast at 1e-09, alternate at 1e-09, loose at 1e-09, fast at 2e-09, alternate at 2e-09, loose at 2e-09, fast at 4e-09, alternate at 4e-09, loose at 4e-09, fast at 5e-09, alternate at 5e-09, loose at 5e-09, fast at 1e-08, alternate at 1e-08, loose at 1e-08, fast at 1.5e-08, alternate at 1.5e-08, loose at 1.5e-08, fast at 2e-08, alternate at 2e-08, loose at 2e-08, fast at 3e-08, alternate at 3e-08, loose at 3e-08 |
| sg13g2_IOPadInOut30mA.pad.p2c | fall | 3.5 | 0.024 | fast at default, alternate at default, loose at default, fast at 1e-09, alternate at 1e-09, loose at 1e-09, fast at 2e-09, alternate at 2e-09, loose at 2e-09, fast at 4e-09, alternate at 4e-09, loose at 4e-09, fast at 5e-09, alternate at 5e-09, loose at 5e-09, fast at 1e-08, alternate at 1e-08, loose at 1e-08, fast at 1.5e-08, alternate at 1.5e-08, loose at 1.5e-08, fast at 2e-08, alternate at 2e-08, loose at 2e-08, fast at 3e-08, alternate at 3e-08, loose at 3e-08 |
| sg13g2_IOPadInOut30mA.pad.p2c | fall | 3.5 | 0.24 | fast at default, alternate at default, loose at default, fast at 1e-09, alternate at 1e-09, loose at 1e-09, fast at 2e-09, alternate at 2e-09, loose at 2e-09, fast at 4e-09, alternate at 4e-09, loose at 4e-09, fast at 5e-09, alternate at 5e-09, loose at 5e-09, fast at 1e-08, alternate at 1e-08, loose at 1e-08, fast at 1.5e-08, alternate at 1.5e-08, loose at 1.5e-08, fast at 2e-08, alternate at 2e-08, loose at 2e-08, fast at 3e-08, alternate at 3e-08, loose at 3e-08 |
| sg13g2_IOPadInOut30mA.pad.p2c | rise | 0.12 | 0.024 | fast at default, alternate at default, loose at default, fast at 1e-09, alternate at 1e-09, loose at 1e-09, fast at 2e-09, alternate at 2e-09, loose at 2e-09, fast at 4e-09, alternate at 4e-09, loose at 4e-09, fast at 5e-09, alternate at 5e-09, loose at 5e-09, fast at 1e-08, alternate at 1e-08, loose at 1e-08, fast at 1.5e-08, alternate at 1.5e-08, loose at 1.5e-08, fast at 2e-08, alternate at 2e-08, loose at 2e-08, fast at 3e-08, alternate at 3e-08, loose at 3e-08 |
| sg13g2_IOPadInOut30mA.pad.p2c | rise | 0.12 | 0.24 | fast at default, alternate at default, loose at default, fast at 1e-09, alternate at 1e-09, loose at 1e-09, fast at 2e-09, alternate at 2e-09, loose at 2e-09, fast at 4e-09, alternate at 4e-09, loose at 4e-09, fast at 5e-09, alternate at 5e-09, loose at 5e-09, fast at 1e-08, alternate at 1e-08, loose at 1e-08, fast at 1.5e-08, alternate at 1.5e-08, loose at 1.5e-08, fast at 2e-08, alternate at 2e-08, loose at 2e-08, fast at 3e-08, alternate at 3e-08, loose at 3e-08 |
| sg13g2_IOPadInOut30mA.pad.p2c | rise | 3.5 | 0.024 | fast at default, alternate at default, loose at default, fast at 1e-09, alternate at 1e-09, loose at 1e-09, fast at 2e-09, alternate at 2e-09, loose at 2e-09, fast at 4e-09, alternate at 4e-09, loose at 4e-09, fast at 5e-09, alternate at 5e-09, loose at 5e-09, fast at 1e-08, alternate at 1e-08, loose at 1e-08, fast at 1.5e-08, alternate at 1.5e-08, loose at 1.5e-08, fast at 2e-08, alternate at 2e-08, loose at 2e-08, fast at 3e-08, alternate at 3e-08, loose at 3e-08 |
| sg13g2_IOPadInOut30mA.pad.p2c | rise | 3.5 | 0.24 | fast at default, alternate at default, loose at default, fast at 1e-09, alternate at 1e-09, loose at 1e-09, fast at 2e-09, alternate at 2e-09, loose at 2e-09, fast at 4e-09, alternate at 4e-09, loose at 4e-09, fast at 5e-09, alternate at 5e-09, loose at 5e-09, fast at 1e-08, alternate at 1e-08, loose at 1e-08, fast at 1.5e-08, alternate at 1.5e-08, loose at 1.5e-08, fast at 2e-08, alternate at 2e-08, loose at 2e-08, fast at 3e-08, alternate at 3e-08, loose at 3e-08 |
| sg13g2_IOPadOut30mA.c2p.pad | fall | 0.02 | 2 | fast at default, alternate at default, loose at default, fast at 1e-09, alternate at 1e-09, loose at 1e-09, fast at 2e-09, alternate at 2e-09, loose at 2e-09, fast at 4e-09, alternate at 4e-09, loose at 4e-09, fast at 5e-09, alternate at 5e-09, loose at 5e-09, fast at 1e-08, alternate at 1e-08, loose at 1e-08, fast at 1.5e-08, alternate at 1.5e-08, loose at 1.5e-08, fast at 2e-08, alternate at 2e-08, loose at 2e-08, fast at 3e-08, alternate at 3e-08, loose at 3e-08 |
| sg13g2_IOPadOut30mA.c2p.pad | fall | 0.02 | 30 | fast at default, alternate at default, loose at default, fast at 1e-09, alternate at 1e-09, loose at 1e-09, fast at 2e-09, alternate at 2e-09, loose at 2e-09, fast at 4e-09, alternate at 4e-09, loose at 4e-09, fast at 5e-09, alternate at 5e-09, loose at 5e-09, fast at 1e-08, alternate at 1e-08, loose at 1e-08, fast at 1.5e-08, alternate at 1.5e-08, loose at 1.5e-08, fast at 2e-08, alternate at 2e-08, loose at 2e-08, fast at 3e-08, alternate at 3e-08, loose at 3e-08 |
| sg13g2_IOPadOut30mA.c2p.pad | fall | 2.5 | 2 | fast at default, alternate at default, loose at default, fast at 1e-09, alternate at 1e-09, loose at 1e-09, fast at 2e-09, alternate at 2e-09, loose at 2e-09, fast at 4e-09, alternate at 4e-09, loose at 4e-09, fast at 5e-09, alternate at 5e-09, loose at 5e-09, fast at 1e-08, alternate at 1e-08, loose at 1e-08, fast at 1.5e-08, alternate at 1.5e-08, loose at 1.5e-08, fast at 2e-08, alternate at 2e-08, loose at 2e-08, fast at 3e-08, alternate at 3e-08, loose at 3e-08 |
| sg13g2_IOPadOut30mA.c2p.pad | fall | 2.5 | 30 | fast at default, alternate at default, loose at default, fast at 1e-09, alternate at 1e-09, loose at 1e-09, fast at 2e-09, alternate at 2e-09, loose at 2e-09, fast at 4e-09, alternate at 4e-09, loose at 4e-09, fast at 5e-09, alternate at 5e-09, loose at 5e-09, fast at 1e-08, alternate at 1e-08, loose at 1e-08, fast at 1.5e-08, alternate at 1.5e-08, loose at 1.5e-08, fast at 2e-08, alternate at 2e-08, loose at 2e-08, fast at 3e-08, alternate at 3e-08, loose at 3e-08 |
| sg13g2_IOPadOut30mA.c2p.pad | rise | 0.02 | 2 | fast at default, alternate at default, loose at default, fast at 1e-09, alternate at 1e-09, loose at 1e-09, fast at 2e-09, alternate at 2e-09, loose at 2e-09, fast at 4e-09, alternate at 4e-09, loose at 4e-09, fast at 5e-09, alternate at 5e-09, loose at 5e-09, fast at 1e-08, alternate at 1e-08, loose at 1e-08, fast at 1.5e-08, alternate at 1.5e-08, loose at 1.5e-08, fast at 2e-08, alternate at 2e-08, loose at 2e-08, fast at 3e-08, alternate at 3e-08, loose at 3e-08 |
| sg13g2_IOPadOut30mA.c2p.pad | rise | 0.02 | 30 | fast at default, alternate at default, loose at default, fast at 1e-09, alternate at 1e-09, loose at 1e-09, fast at 2e-09, alternate at 2e-09, loose at 2e-09, fast at 4e-09, alternate at 4e-09, loose at 4e-09, fast at 5e-09, alternate at 5e-09, loose at 5e-09, fast at 1e-08, alternate at 1e-08, loose at 1e-08, fast at 1.5e-08, alternate at 1.5e-08, loose at 1.5e-08, fast at 2e-08, alternate at 2e-08, loose at 2e-08, fast at 3e-08, alternate at 3e-08, loose at 3e-08 |
| sg13g2_IOPadOut30mA.c2p.pad | rise | 2.5 | 2 | fast at default, alternate at default, loose at default, fast at 1e-09, alternate at 1e-09, loose at 1e-09, fast at 2e-09, alternate at 2e-09, loose at 2e-09, fast at 4e-09, alternate at 4e-09, loose at 4e-09, fast at 5e-09, alternate at 5e-09, loose at 5e-09, fast at 1e-08, alternate at 1e-08, loose at 1e-08, fast at 1.5e-08, alternate at 1.5e-08, loose at 1.5e-08, fast at 2e-08, alternate at 2e-08, loose at 2e-08, fast at 3e-08, alternate at 3e-08, loose at 3e-08 |
| sg13g2_IOPadOut30mA.c2p.pad | rise | 2.5 | 30 | fast at default, alternate at default, loose at default, fast at 1e-09, alternate at 1e-09, loose at 1e-09, fast at 2e-09, alternate at 2e-09, loose at 2e-09, fast at 4e-09, alternate at 4e-09, loose at 4e-09, fast at 5e-09, alternate at 5e-09, loose at 5e-09, fast at 1e-08, alternate at 1e-08, loose at 1e-08, fast at 1.5e-08, alternate at 1.5e-08, loose at 1.5e-08, fast at 2e-08, alternate at 2e-08, loose at 2e-08, fast at 3e-08, alternate at 3e-08, loose at 3e-08 |
| sg13g2_IOPadOut4mA.c2p.pad | fall | 0.02 | 1 | fast at default, alternate at default, loose at default, fast at 1e-09, alternate at 1e-09, loose at 1e-09, fast at 2e-09, alternate at 2e-09, loose at 2e-09, fast at 4e-09, alternate at 4e-09, loose at 4e-09, fast at 5e-09, alternate at 5e-09, loose at 5e-09, fast at 1e-08, alternate at 1e-08, loose at 1e-08, fast at 1.5e-08, alternate at 1.5e-08, loose at 1.5e-08, fast at 2e-08, alternate at 2e-08, loose at 2e-08, fast at 3e-08, alternate at 3e-08, loose at 3e-08 |
| sg13g2_IOPadOut4mA.c2p.pad | fall | 0.02 | 10 | fast at default, alternate at default, loose at default, fast at 1e-09, alternate at 1e-09, loose at 1e-09, fast at 2e-09, alternate at 2e-09, loose at 2e-09, fast at 4e-09, alternate at 4e-09, loose at 4e-09, fast at 5e-09, alternate at 5e-09, loose at 5e-09, fast at 1e-08, alternate at 1e-08, loose at 1e-08, fast at 1.5e-08, alternate at 1.5e-08, loose at 1.5e-08, fast at 2e-08, alternate at 2e-08, loose at 2e-08, fast at 3e-08, alternate at 3e-08, loose at 3e-08 |
| sg13g2_IOPadOut4mA.c2p.pad | fall | 2.5 | 1 | fast at default, alternate at default, loose at default, fast at 1e-09, alternate at 1e-09, loose at 1e-09, fast at 2e-09, alternate at 2e-09, loose at 2e-09, fast at 4e-09, alternate at 4e-09, loose at 4e-09, fast at 5e-09, alternate at 5e-09, loose at 5e-09, fast at 1e-08, alternate at 1e-08, loose at 1e-08, fast at 1.5e-08, alternate at 1.5e-08, loose at 1.5e-08, fast at 2e-08, alternate at 2e-08, loose at 2e-08, fast at 3e-08, alternate at 3e-08, loose at 3e-08 |
| sg13g2_IOPadOut4mA.c2p.pad | fall | 2.5 | 10 | fast at default, alternate at default, loose at default, fast at 1e-09, alternate at 1e-09, loose at 1e-09, fast at 2e-09, alternate at 2e-09, loose at 2e-09, fast at 4e-09, alternate at 4e-09, loose at 4e-09, fast at 5e-09, alternate at 5e-09, loose at 5e-09, fast at 1e-08, alternate at 1e-08, loose at 1e-08, fast at 1.5e-08, alternate at 1.5e-08, loose at 1.5e-08, fast at 2e-08, alternate at 2e-08, loose at 2e-08, fast at 3e-08, alternate at 3e-08, loose at 3e-08 |
| sg13g2_IOPadOut4mA.c2p.pad | rise | 0.02 | 1 | fast at default, alternate at default, loose at default, fast at 1e-09, alternate at 1e-09, loose at 1e-09, fast at 2e-09, alternate at 2e-09, loose at 2e-09, fast at 4e-09, alternate at 4e-09, loose at 4e-09, fast at 5e-09, alternate at 5e-09, loose at 5e-09, fast at 1e-08, alternate at 1e-08, loose at 1e-08, fast at 1.5e-08, alternate at 1.5e-08, loose at 1.5e-08, fast at 2e-08, alternate at 2e-08, loose at 2e-08, fast at 3e-08, alternate at 3e-08, loose at 3e-08 |
| sg13g2_IOPadOut4mA.c2p.pad | rise | 0.02 | 10 | fast at default, alternate at default, loose at default, fast at 1e-09, alternate at 1e-09, loose at 1e-09, fast at 2e-09, alternate at 2e-09, loose at 2e-09, fast at 4e-09, alternate at 4e-09, loose at 4e-09, fast at 5e-09, alternate at 5e-09, loose at 5e-09, fast at 1e-08, alternate at 1e-08, loose at 1e-08, fast at 1.5e-08, alternate at 1.5e-08, loose at 1.5e-08, fast at 2e-08, alternate at 2e-08, loose at 2e-08, fast at 3e-08, alternate at 3e-08, loose at 3e-08 |
| sg13g2_IOPadOut4mA.c2p.pad | rise | 2.5 | 1 | fast at default, alternate at default, loose at default, fast at 1e-09, alternate at 1e-09, loose at 1e-09, fast at 2e-09, alternate at 2e-09, loose at 2e-09, fast at 4e-09, alternate at 4e-09, loose at 4e-09, fast at 5e-09, alternate at 5e-09, loose at 5e-09, fast at 1e-08, alternate at 1e-08, loose at 1e-08, fast at 1.5e-08, alternate at 1.5e-08, loose at 1.5e-08, fast at 2e-08, alternate at 2e-08, loose at 2e-08, fast at 3e-08, alternate at 3e-08, loose at 3e-08 |
| sg13g2_IOPadOut4mA.c2p.pad | rise | 2.5 | 10 | fast at default, alternate at default, loose at default, fast at 1e-09, alternate at 1e-09, loose at 1e-09, fast at 2e-09, alternate at 2e-09, loose at 2e-09, fast at 4e-09, alternate at 4e-09, loose at 4e-09, fast at 5e-09, alternate at 5e-09, loose at 5e-09, fast at 1e-08, alternate at 1e-08, loose at 1e-08, fast at 1.5e-08, alternate at 1.5e-08, loose at 1.5e-08, fast at 2e-08, alternate at 2e-08, loose at 2e-08, fast at 3e-08, alternate at 3e-08, loose at 3e-08 |
| sg13g2_IOPadTriOut16mA.c2p.pad | fall | 0.02 | 1 | fast at default, alternate at default, loose at default, fast at 1e-09, alternate at 1e-09, loose at 1e-09, fast at 2e-09, alternate at 2e-09, loose at 2e-09, fast at 4e-09, alternate at 4e-09, loose at 4e-09, fast at 5e-09, alternate at 5e-09, loose at 5e-09, fast at 1e-08, alternate at 1e-08, loose at 1e-08, fast at 1.5e-08, alternate at 1.5e-08, loose at 1.5e-08, fast at 2e-08, alternate at 2e-08, loose at 2e-08, fast at 3e-08, alternate at 3e-08, loose at 3e-08 |
| sg13g2_IOPadTriOut16mA.c2p.pad | fall | 0.02 | 10 | fast at default, alternate at default, loose at default, fast at 1e-09, alternate at 1e-09, loose at 1e-09, fast at 2e-09, alternate at 2e-09, loose at 2e-09, fast at 4e-09, alternate at 4e-09, loose at 4e-09, fast at 5e-09, alternate at 5e-09, loose at 5e-09, fast at 1e-08, alternate at 1e-08, loose at 1e-08, fast at 1.5e-08, alternate at 1.5e-08, loose at 1.5e-08, fast at 2e-08, alternate at 2e-08, loose at 2e-08, fast at 3e-08, alternate at 3e-08, loose at 3e-08 |
| sg13g2_IOPadTriOut16mA.c2p.pad | fall | 2.5 | 1 | fast at default, alternate at default, loose at default, fast at 1e-09, alternate at 1e-09, loose at 1e-09, fast at 2e-09, alternate at 2e-09, loose at 2e-09, fast at 4e-09, alternate at 4e-09, loose at 4e-09, fast at 5e-09, alternate at 5e-09, loose at 5e-09, fast at 1e-08, alternate at 1e-08, loose at 1e-08, fast at 1.5e-08, alternate at 1.5e-08, loose at 1.5e-08, fast at 2e-08, alternate at 2e-08, loose at 2e-08, fast at 3e-08, alternate at 3e-08, loose at 3e-08 |
| sg13g2_IOPadTriOut16mA.c2p.pad | fall | 2.5 | 10 | fast at default, alternate at default, loose at default, fast at 1e-09, alternate at 1e-09, loose at 1e-09, fast at 2e-09, alternate at 2e-09, loose at 2e-09, fast at 4e-09, alternate at 4e-09, loose at 4e-09, fast at 5e-09, alternate at 5e-09, loose at 5e-09, fast at 1e-08, alternate at 1e-08, loose at 1e-08, fast at 1.5e-08, alternate at 1.5e-08, loose at 1.5e-08, fast at 2e-08, alternate at 2e-08, loose at 2e-08, fast at 3e-08, alternate at 3e-08, loose at 3e-08 |
| sg13g2_IOPadTriOut16mA.c2p.pad | rise | 0.02 | 1 | fast at default, alternate at default, loose at default, fast at 1e-09, alternate at 1e-09, loose at 1e-09, fast at 2e-09, alternate at 2e-09, loose at 2e-09, fast at 4e-09, alternate at 4e-09, loose at 4e-09, fast at 5e-09, alternate at 5e-09, loose at 5e-09, fast at 1e-08, alternate at 1e-08, loose at 1e-08, fast at 1.5e-08, alternate at 1.5e-08, loose at 1.5e-08, fast at 2e-08, alternate at 2e-08, loose at 2e-08, fast at 3e-08, alternate at 3e-08, loose at 3e-08 |
| sg13g2_IOPadTriOut16mA.c2p.pad | rise | 0.02 | 10 | fast at default, alternate at default, loose at default, fast at 1e-09, alternate at 1e-09, loose at 1e-09, fast at 2e-09, alternate at 2e-09, loose at 2e-09, fast at 4e-09, alternate at 4e-09, loose at 4e-09, fast at 5e-09, alternate at 5e-09, loose at 5e-09, fast at 1e-08, alternate at 1e-08, loose at 1e-08, fast at 1.5e-08, alternate at 1.5e-08, loose at 1.5e-08, fast at 2e-08, alternate at 2e-08, loose at 2e-08, fast at 3e-08, alternate at 3e-08, loose at 3e-08 |
| sg13g2_IOPadTriOut16mA.c2p.pad | rise | 2.5 | 1 | fast at default, alternate at default, loose at default, fast at 1e-09, alternate at 1e-09, loose at 1e-09, fast at 2e-09, alternate at 2e-09, loose at 2e-09, fast at 4e-09, alternate at 4e-09, loose at 4e-09, fast at 5e-09, alternate at 5e-09, loose at 5e-09, fast at 1e-08, alternate at 1e-08, loose at 1e-08, fast at 1.5e-08, alternate at 1.5e-08, loose at 1.5e-08, fast at 2e-08, alternate at 2e-08, loose at 2e-08, fast at 3e-08, alternate at 3e-08, loose at 3e-08 |
| sg13g2_IOPadTriOut16mA.c2p.pad | rise | 2.5 | 10 | fast at default, alternate at default, loose at default, fast at 1e-09, alternate at 1e-09, loose at 1e-09, fast at 2e-09, alternate at 2e-09, loose at 2e-09, fast at 4e-09, alternate at 4e-09, loose at 4e-09, fast at 5e-09, alternate at 5e-09, loose at 5e-09, fast at 1e-08, alternate at 1e-08, loose at 1e-08, fast at 1.5e-08, alternate at 1.5e-08, loose at 1.5e-08, fast at 2e-08, alternate at 2e-08, loose at 2e-08, fast at 3e-08, alternate at 3e-08, loose at 3e-08 |
| sg13g2_IOPadTriOut16mA.c2p_en.pad.disable | fall | 0.02 | 1 | fast at default, alternate at default, loose at default, fast at 1e-09, alternate at 1e-09, loose at 1e-09, fast at 2e-09, alternate at 2e-09, loose at 2e-09, fast at 4e-09, alternate at 4e-09, loose at 4e-09, fast at 5e-09, alternate at 5e-09, loose at 5e-09, fast at 1e-08, alternate at 1e-08, loose at 1e-08, fast at 1.5e-08, alternate at 1.5e-08, loose at 1.5e-08, fast at 2e-08, alternate at 2e-08, loose at 2e-08, fast at 3e-08, alternate at 3e-08, loose at 3e-08 |
| sg13g2_IOPadTriOut16mA.c2p_en.pad.disable | fall | 0.02 | 10 | fast at default, alternate at default, loose at default, fast at 1e-09, alternate at 1e-09, loose at 1e-09, fast at 2e-09, alternate at 2e-09, loose at 2e-09, fast at 4e-09, alternate at 4e-09, loose at 4e-09, fast at 5e-09, alternate at 5e-09, loose at 5e-09, fast at 1e-08, alternate at 1e-08, loose at 1e-08, fast at 1.5e-08, alternate at 1.5e-08, loose at 1.5e-08, fast at 2e-08, alternate at 2e-08, loose at 2e-08, fast at 3e-08, alternate at 3e-08, loose at 3e-08 |
| sg13g2_IOPadTriOut16mA.c2p_en.pad.disable | fall | 2.5 | 1 | fast at default, alternate at default, loose at default, fast at 1e-09, alternate at 1e-09, loose at 1e-09, fast at 2e-09, alternate at 2e-09, loose at 2e-09, fast at 4e-09, alternate at 4e-09, loose at 4e-09, fast at 5e-09, alternate at 5e-09, loose at 5e-09, fast at 1e-08, alternate at 1e-08, loose at 1e-08, fast at 1.5e-08, alternate at 1.5e-08, loose at 1.5e-08, fast at 2e-08, alternate at 2e-08, loose at 2e-08, fast at 3e-08, alternate at 3e-08, loose at 3e-08 |
| sg13g2_IOPadTriOut16mA.c2p_en.pad.disable | fall | 2.5 | 10 | fast at default, alternate at default, loose at default, fast at 1e-09, alternate at 1e-09, loose at 1e-09, fast at 2e-09, alternate at 2e-09, loose at 2e-09, fast at 4e-09, alternate at 4e-09, loose at 4e-09, fast at 5e-09, alternate at 5e-09, loose at 5e-09, fast at 1e-08, alternate at 1e-08, loose at 1e-08, fast at 1.5e-08, alternate at 1.5e-08, loose at 1.5e-08, fast at 2e-08, alternate at 2e-08, loose at 2e-08, fast at 3e-08, alternate at 3e-08, loose at 3e-08 |
| sg13g2_IOPadTriOut16mA.c2p_en.pad.disable | rise | 0.02 | 1 | fast at default, alternate at default, loose at default, fast at 1e-09, alternate at 1e-09, loose at 1e-09, fast at 2e-09, alternate at 2e-09, loose at 2e-09, fast at 4e-09, alternate at 4e-09, loose at 4e-09, fast at 5e-09, alternate at 5e-09, loose at 5e-09, fast at 1e-08, alternate at 1e-08, loose at 1e-08, fast at 1.5e-08, alternate at 1.5e-08, loose at 1.5e-08, fast at 2e-08, alternate at 2e-08, loose at 2e-08, fast at 3e-08, alternate at 3e-08, loose at 3e-08 |
| sg13g2_IOPadTriOut16mA.c2p_en.pad.disable | rise | 0.02 | 10 | fast at default, alternate at default, loose at default, fast at 1e-09, alternate at 1e-09, loose at 1e-09, fast at 2e-09, alternate at 2e-09, loose at 2e-09, fast at 4e-09, alternate at 4e-09, loose at 4e-09, fast at 5e-09, alternate at 5e-09, loose at 5e-09, fast at 1e-08, alternate at 1e-08, loose at 1e-08, fast at 1.5e-08, alternate at 1.5e-08, loose at 1.5e-08, fast at 2e-08, alternate at 2e-08, loose at 2e-08, fast at 3e-08, alternate at 3e-08, loose at 3e-08 |
| sg13g2_IOPadTriOut16mA.c2p_en.pad.disable | rise | 2.5 | 1 | fast at default, alternate at default, loose at default, fast at 1e-09, alternate at 1e-09, loose at 1e-09, fast at 2e-09, alternate at 2e-09, loose at 2e-09, fast at 4e-09, alternate at 4e-09, loose at 4e-09, fast at 5e-09, alternate at 5e-09, loose at 5e-09, fast at 1e-08, alternate at 1e-08, loose at 1e-08, fast at 1.5e-08, alternate at 1.5e-08, loose at 1.5e-08, fast at 2e-08, alternate at 2e-08, loose at 2e-08, fast at 3e-08, alternate at 3e-08, loose at 3e-08 |
| sg13g2_IOPadTriOut16mA.c2p_en.pad.disable | rise | 2.5 | 10 | fast at default, alternate at default, loose at default, fast at 1e-09, alternate at 1e-09, loose at 1e-09, fast at 2e-09, alternate at 2e-09, loose at 2e-09, fast at 4e-09, alternate at 4e-09, loose at 4e-09, fast at 5e-09, alternate at 5e-09, loose at 5e-09, fast at 1e-08, alternate at 1e-08, loose at 1e-08, fast at 1.5e-08, alternate at 1.5e-08, loose at 1.5e-08, fast at 2e-08, alternate at 2e-08, loose at 2e-08, fast at 3e-08, alternate at 3e-08, loose at 3e-08 |
| sg13g2_IOPadTriOut16mA.c2p_en.pad.enable | fall | 0.02 | 1 | fast at default, alternate at default, loose at default, fast at 1e-09, alternate at 1e-09, loose at 1e-09, fast at 2e-09, alternate at 2e-09, loose at 2e-09, fast at 4e-09, alternate at 4e-09, loose at 4e-09, fast at 5e-09, alternate at 5e-09, loose at 5e-09, fast at 1e-08, alternate at 1e-08, loose at 1e-08, fast at 1.5e-08, alternate at 1.5e-08, loose at 1.5e-08, fast at 2e-08, alternate at 2e-08, loose at 2e-08, fast at 3e-08, alternate at 3e-08, loose at 3e-08 |
| sg13g2_IOPadTriOut16mA.c2p_en.pad.enable | fall | 0.02 | 10 | fast at default, alternate at default, loose at default, fast at 1e-09, alternate at 1e-09, loose at 1e-09, fast at 2e-09, alternate at 2e-09, loose at 2e-09, fast at 4e-09, alternate at 4e-09, loose at 4e-09, fast at 5e-09, alternate at 5e-09, loose at 5e-09, fast at 1e-08, alternate at 1e-08, loose at 1e-08, fast at 1.5e-08, alternate at 1.5e-08, loose at 1.5e-08, fast at 2e-08, alternate at 2e-08, loose at 2e-08, fast at 3e-08, alternate at 3e-08, loose at 3e-08 |
| sg13g2_IOPadTriOut16mA.c2p_en.pad.enable | fall | 2.5 | 1 | fast at default, alternate at default, loose at default, fast at 1e-09, alternate at 1e-09, loose at 1e-09, fast at 2e-09, alternate at 2e-09, loose at 2e-09, fast at 4e-09, alternate at 4e-09, loose at 4e-09, fast at 5e-09, alternate at 5e-09, loose at 5e-09, fast at 1e-08, alternate at 1e-08, loose at 1e-08, fast at 1.5e-08, alternate at 1.5e-08, loose at 1.5e-08, fast at 2e-08, alternate at 2e-08, loose at 2e-08, fast at 3e-08, alternate at 3e-08, loose at 3e-08 |
| sg13g2_IOPadTriOut16mA.c2p_en.pad.enable | fall | 2.5 | 10 | fast at default, alternate at default, loose at default, fast at 1e-09, alternate at 1e-09, loose at 1e-09, fast at 2e-09, alternate at 2e-09, loose at 2e-09, fast at 4e-09, alternate at 4e-09, loose at 4e-09, fast at 5e-09, alternate at 5e-09, loose at 5e-09, fast at 1e-08, alternate at 1e-08, loose at 1e-08, fast at 1.5e-08, alternate at 1.5e-08, loose at 1.5e-08, fast at 2e-08, alternate at 2e-08, loose at 2e-08, fast at 3e-08, alternate at 3e-08, loose at 3e-08 |
| sg13g2_IOPadTriOut16mA.c2p_en.pad.enable | rise | 0.02 | 1 | fast at default, alternate at default, loose at default, fast at 1e-09, alternate at 1e-09, loose at 1e-09, fast at 2e-09, alternate at 2e-09, loose at 2e-09, fast at 4e-09, alternate at 4e-09, loose at 4e-09, fast at 5e-09, alternate at 5e-09, loose at 5e-09, fast at 1e-08, alternate at 1e-08, loose at 1e-08, fast at 1.5e-08, alternate at 1.5e-08, loose at 1.5e-08, fast at 2e-08, alternate at 2e-08, loose at 2e-08, fast at 3e-08, alternate at 3e-08, loose at 3e-08 |
| sg13g2_IOPadTriOut16mA.c2p_en.pad.enable | rise | 0.02 | 10 | fast at default, alternate at default, loose at default, fast at 1e-09, alternate at 1e-09, loose at 1e-09, fast at 2e-09, alternate at 2e-09, loose at 2e-09, fast at 4e-09, alternate at 4e-09, loose at 4e-09, fast at 5e-09, alternate at 5e-09, loose at 5e-09, fast at 1e-08, alternate at 1e-08, loose at 1e-08, fast at 1.5e-08, alternate at 1.5e-08, loose at 1.5e-08, fast at 2e-08, alternate at 2e-08, loose at 2e-08, fast at 3e-08, alternate at 3e-08, loose at 3e-08 |
| sg13g2_IOPadTriOut16mA.c2p_en.pad.enable | rise | 2.5 | 1 | fast at default, alternate at default, loose at default, fast at 1e-09, alternate at 1e-09, loose at 1e-09, fast at 2e-09, alternate at 2e-09, loose at 2e-09, fast at 4e-09, alternate at 4e-09, loose at 4e-09, fast at 5e-09, alternate at 5e-09, loose at 5e-09, fast at 1e-08, alternate at 1e-08, loose at 1e-08, fast at 1.5e-08, alternate at 1.5e-08, loose at 1.5e-08, fast at 2e-08, alternate at 2e-08, loose at 2e-08, fast at 3e-08, alternate at 3e-08, loose at 3e-08 |
| sg13g2_IOPadTriOut16mA.c2p_en.pad.enable | rise | 2.5 | 10 | fast at default, alternate at default, loose at default, fast at 1e-09, alternate at 1e-09, loose at 1e-09, fast at 2e-09, alternate at 2e-09, loose at 2e-09, fast at 4e-09, alternate at 4e-09, loose at 4e-09, fast at 5e-09, alternate at 5e-09, loose at 5e-09, fast at 1e-08, alternate at 1e-08, loose at 1e-08, fast at 1.5e-08, alternate at 1.5e-08, loose at 1.5e-08, fast at 2e-08, alternate at 2e-08, loose at 2e-08, fast at 3e-08, alternate at 3e-08, loose at 3e-08 |

## Pad capacitance taken off the load

The load of a three-state or bidirectional pad is simulated as the table's load less the pad's own capacitance with the driver off, measured by padrate before the timing runs as in the build.

| arc | edge | pad capacitance (pF) |
|---|---|---|
| sg13g2_IOPadInOut30mA.c2p.pad | fall | 0.233321 |
| sg13g2_IOPadInOut30mA.c2p.pad | rise | 0.23407 |
| sg13g2_IOPadInOut30mA.c2p_en.pad.disable | fall | 0.233321 |
| sg13g2_IOPadInOut30mA.c2p_en.pad.disable | rise | 0.23407 |
| sg13g2_IOPadInOut30mA.c2p_en.pad.enable | fall | 0.233321 |
| sg13g2_IOPadInOut30mA.c2p_en.pad.enable | rise | 0.23407 |
| sg13g2_IOPadTriOut16mA.c2p.pad | fall | 0.158191 |
| sg13g2_IOPadTriOut16mA.c2p.pad | rise | 0.15843 |
| sg13g2_IOPadTriOut16mA.c2p_en.pad.disable | fall | 0.158191 |
| sg13g2_IOPadTriOut16mA.c2p_en.pad.disable | rise | 0.15843 |
| sg13g2_IOPadTriOut16mA.c2p_en.pad.enable | fall | 0.158191 |
| sg13g2_IOPadTriOut16mA.c2p_en.pad.enable | rise | 0.15843 |

## Agreement of recipes

Two recipes that complete at the same gmin must agree within 0.5 percent. Every such pair does.

## Zero-gmin extrapolation against default-gmin runs

Each recipe's lowest completed gmin pair is extrapolated to zero and compared with the same recipe's default-gmin run. The table gives the worst comparison of each arc. An arc that is not listed has no point where one recipe completed both at the default gmin and at a raised pair.

| arc | comparisons | worst (ps) | figure | edge | slew (ns) | load (pF) | recipe | pair (S) | share of a fifth of the bound |
|---|---|---|---|---|---|---|---|---|---|
| sg13g2_IOPadIn.pad.p2c | 48 | 0.00 | transition | fall | 3.5 | 0.024 | alternate | 1e-09/2e-09 | 0.00 |
| sg13g2_IOPadInOut30mA.c2p.pad | 48 | 0.01 | transition | rise | 0.02 | 1 | loose | 1e-09/2e-09 | 0.00 |
| sg13g2_IOPadInOut30mA.c2p_en.pad.disable | 48 | 0.06 | delay | rise | 2.5 | 1 | loose | 1e-09/2e-09 | 0.00 |
| sg13g2_IOPadInOut30mA.c2p_en.pad.enable | 48 | 0.04 | transition | fall | 2.5 | 10 | alternate | 1e-09/2e-09 | 0.00 |
| sg13g2_IOPadInOut30mA.pad.p2c | 48 | 0.00 | transition | fall | 0.12 | 0.24 | loose | 1e-09/2e-09 | 0.00 |
| sg13g2_IOPadOut30mA.c2p.pad | 48 | 0.01 | delay | rise | 0.02 | 2 | loose | 1e-09/2e-09 | 0.00 |
| sg13g2_IOPadOut4mA.c2p.pad | 48 | 0.03 | transition | fall | 2.5 | 1 | alternate | 1e-09/2e-09 | 0.00 |
| sg13g2_IOPadTriOut16mA.c2p.pad | 48 | 0.05 | transition | fall | 2.5 | 10 | loose | 1e-09/2e-09 | 0.00 |
| sg13g2_IOPadTriOut16mA.c2p_en.pad.disable | 48 | 0.05 | delay | fall | 0.02 | 1 | loose | 1e-09/2e-09 | 0.00 |
| sg13g2_IOPadTriOut16mA.c2p_en.pad.enable | 48 | 0.01 | transition | fall | 2.5 | 1 | alternate | 1e-09/2e-09 | 0.00 |

## Default and raised gmin by cell

### sg13g2_IOPadIn

On sg13g2_IOPadIn the default gmin completes at every grid corner of pad.p2c fall and pad.p2c rise.

### sg13g2_IOPadInOut30mA

On sg13g2_IOPadInOut30mA the default gmin completes at every grid corner of c2p.pad fall, c2p.pad rise, c2p_en.pad.disable fall, c2p_en.pad.disable rise, c2p_en.pad.enable fall, c2p_en.pad.enable rise, pad.p2c fall and pad.p2c rise.

### sg13g2_IOPadOut30mA

On sg13g2_IOPadOut30mA the default gmin completes at every grid corner of c2p.pad fall and c2p.pad rise.

### sg13g2_IOPadOut4mA

On sg13g2_IOPadOut4mA the default gmin completes at every grid corner of c2p.pad fall and c2p.pad rise.

### sg13g2_IOPadTriOut16mA

On sg13g2_IOPadTriOut16mA the default gmin completes at every grid corner of c2p.pad fall, c2p.pad rise, c2p_en.pad.disable fall, c2p_en.pad.disable rise, c2p_en.pad.enable fall and c2p_en.pad.enable rise.

## How often a point still needs the ladder

A build runs each timing point at the default gmin first and goes up the ladder of raised gmin pairs, extrapolated to zero gmin, only where no recipe completes there (doc/method.md, Convergence). The tables count the timing points of each store given to the run that wrote this report, grid and probe points alike, by how its build made them. The ladder points are split by the pair that completed, and a failed point holds no value.

| store | diode models | build | timing points |
|---|---|---|---|
| build | corrected | CI sample | 244 |
| /work/fullrun/build | corrected | full build | 1804 |

| store | arc | edge | points | default gmin | ladder | ladder pairs (S) | failed |
|---|---|---|---|---|---|---|---|
| build | sg13g2_IOPadIn.pad.p2c | fall | 21 | 21 | 0 | none | 0 |
| build | sg13g2_IOPadIn.pad.p2c | rise | 21 | 21 | 0 | none | 0 |
| build | sg13g2_IOPadOut30mA.c2p.pad | fall | 29 | 29 | 0 | none | 0 |
| build | sg13g2_IOPadOut30mA.c2p.pad | rise | 29 | 29 | 0 | none | 0 |
| build | sg13g2_IOPadOut4mA.c2p.pad | fall | 21 | 21 | 0 | none | 0 |
| build | sg13g2_IOPadOut4mA.c2p.pad | rise | 21 | 21 | 0 | none | 0 |
| build | sg13g2_IOPadTriOut16mA.c2p.pad | fall | 21 | 21 | 0 | none | 0 |
| build | sg13g2_IOPadTriOut16mA.c2p.pad | rise | 21 | 21 | 0 | none | 0 |
| build | sg13g2_IOPadTriOut16mA.c2p_en.pad.disable | fall | 9 | 9 | 0 | none | 0 |
| build | sg13g2_IOPadTriOut16mA.c2p_en.pad.disable | rise | 9 | 9 | 0 | none | 0 |
| build | sg13g2_IOPadTriOut16mA.c2p_en.pad.enable | fall | 21 | 21 | 0 | none | 0 |
| build | sg13g2_IOPadTriOut16mA.c2p_en.pad.enable | rise | 21 | 21 | 0 | none | 0 |
| /work/fullrun/build | sg13g2_IOPadIn.pad.p2c | fall | 70 | 70 | 0 | none | 0 |
| /work/fullrun/build | sg13g2_IOPadIn.pad.p2c | rise | 70 | 70 | 0 | none | 0 |
| /work/fullrun/build | sg13g2_IOPadInOut30mA.c2p.pad | fall | 113 | 113 | 0 | none | 0 |
| /work/fullrun/build | sg13g2_IOPadInOut30mA.c2p.pad | rise | 113 | 113 | 0 | none | 0 |
| /work/fullrun/build | sg13g2_IOPadInOut30mA.c2p_en.pad.disable | fall | 42 | 42 | 0 | none | 0 |
| /work/fullrun/build | sg13g2_IOPadInOut30mA.c2p_en.pad.disable | rise | 42 | 42 | 0 | none | 0 |
| /work/fullrun/build | sg13g2_IOPadInOut30mA.c2p_en.pad.enable | fall | 113 | 113 | 0 | none | 0 |
| /work/fullrun/build | sg13g2_IOPadInOut30mA.c2p_en.pad.enable | rise | 113 | 113 | 0 | none | 0 |
| /work/fullrun/build | sg13g2_IOPadInOut30mA.pad.p2c | fall | 70 | 70 | 0 | none | 0 |
| /work/fullrun/build | sg13g2_IOPadInOut30mA.pad.p2c | rise | 70 | 70 | 0 | none | 0 |
| /work/fullrun/build | sg13g2_IOPadOut30mA.c2p.pad | fall | 113 | 113 | 0 | none | 0 |
| /work/fullrun/build | sg13g2_IOPadOut30mA.c2p.pad | rise | 113 | 113 | 0 | none | 0 |
| /work/fullrun/build | sg13g2_IOPadOut4mA.c2p.pad | fall | 113 | 113 | 0 | none | 0 |
| /work/fullrun/build | sg13g2_IOPadOut4mA.c2p.pad | rise | 113 | 113 | 0 | none | 0 |
| /work/fullrun/build | sg13g2_IOPadTriOut16mA.c2p.pad | fall | 113 | 113 | 0 | none | 0 |
| /work/fullrun/build | sg13g2_IOPadTriOut16mA.c2p.pad | rise | 113 | 113 | 0 | none | 0 |
| /work/fullrun/build | sg13g2_IOPadTriOut16mA.c2p_en.pad.disable | fall | 42 | 42 | 0 | none | 0 |
| /work/fullrun/build | sg13g2_IOPadTriOut16mA.c2p_en.pad.disable | rise | 42 | 42 | 0 | none | 0 |
| /work/fullrun/build | sg13g2_IOPadTriOut16mA.c2p_en.pad.enable | fall | 113 | 113 | 0 | none | 0 |
| /work/fullrun/build | sg13g2_IOPadTriOut16mA.c2p_en.pad.enable | rise | 113 | 113 | 0 | none | 0 |
