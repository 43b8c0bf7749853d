# Recipe completion at typ_1p2V_3p3V_25C

Made by `python3 -m padrate.survey --corner typ_1p2V_3p3V_25C` in 73 s. Each of the four corners of the kit's grid of each arc and edge was run by every recipe at the default gmin and at every raised gmin, with the stop rules of the build (settled at 5% of the swing from the rail, 50000 accepted points, or 300 points whose mean step is under 1e-13 s).

| arc | edge | recipe | gmin (S) | completed |
|---|---|---|---|---|
| sg13g2_IOPadIn.pad.p2c | fall | alternate | default | 2 of 4 |
| sg13g2_IOPadIn.pad.p2c | fall | alternate | 1e-09 | 2 of 4 |
| sg13g2_IOPadIn.pad.p2c | fall | alternate | 2e-09 | 4 of 4 |
| sg13g2_IOPadIn.pad.p2c | fall | alternate | 4e-09 | 4 of 4 |
| sg13g2_IOPadIn.pad.p2c | fall | alternate | 5e-09 | 2 of 4 |
| sg13g2_IOPadIn.pad.p2c | fall | alternate | 1e-08 | 4 of 4 |
| sg13g2_IOPadIn.pad.p2c | fall | alternate | 1.5e-08 | 4 of 4 |
| sg13g2_IOPadIn.pad.p2c | fall | alternate | 2e-08 | 4 of 4 |
| sg13g2_IOPadIn.pad.p2c | fall | alternate | 3e-08 | 4 of 4 |
| sg13g2_IOPadIn.pad.p2c | fall | fast | default | 2 of 4 |
| sg13g2_IOPadIn.pad.p2c | fall | fast | 1e-09 | 3 of 4 |
| sg13g2_IOPadIn.pad.p2c | fall | fast | 2e-09 | 4 of 4 |
| sg13g2_IOPadIn.pad.p2c | fall | fast | 4e-09 | 3 of 4 |
| sg13g2_IOPadIn.pad.p2c | fall | fast | 5e-09 | 3 of 4 |
| sg13g2_IOPadIn.pad.p2c | fall | fast | 1e-08 | 4 of 4 |
| sg13g2_IOPadIn.pad.p2c | fall | fast | 1.5e-08 | 4 of 4 |
| sg13g2_IOPadIn.pad.p2c | fall | fast | 2e-08 | 4 of 4 |
| sg13g2_IOPadIn.pad.p2c | fall | fast | 3e-08 | 4 of 4 |
| sg13g2_IOPadIn.pad.p2c | fall | loose | default | 2 of 4 |
| sg13g2_IOPadIn.pad.p2c | fall | loose | 1e-09 | 3 of 4 |
| sg13g2_IOPadIn.pad.p2c | fall | loose | 2e-09 | 3 of 4 |
| sg13g2_IOPadIn.pad.p2c | fall | loose | 4e-09 | 4 of 4 |
| sg13g2_IOPadIn.pad.p2c | fall | loose | 5e-09 | 2 of 4 |
| sg13g2_IOPadIn.pad.p2c | fall | loose | 1e-08 | 4 of 4 |
| sg13g2_IOPadIn.pad.p2c | fall | loose | 1.5e-08 | 4 of 4 |
| sg13g2_IOPadIn.pad.p2c | fall | loose | 2e-08 | 1 of 4 |
| sg13g2_IOPadIn.pad.p2c | fall | loose | 3e-08 | 4 of 4 |
| sg13g2_IOPadIn.pad.p2c | rise | alternate | default | 0 of 4 |
| sg13g2_IOPadIn.pad.p2c | rise | alternate | 1e-09 | 0 of 4 |
| sg13g2_IOPadIn.pad.p2c | rise | alternate | 2e-09 | 2 of 4 |
| sg13g2_IOPadIn.pad.p2c | rise | alternate | 4e-09 | 2 of 4 |
| sg13g2_IOPadIn.pad.p2c | rise | alternate | 5e-09 | 2 of 4 |
| sg13g2_IOPadIn.pad.p2c | rise | alternate | 1e-08 | 2 of 4 |
| sg13g2_IOPadIn.pad.p2c | rise | alternate | 1.5e-08 | 2 of 4 |
| sg13g2_IOPadIn.pad.p2c | rise | alternate | 2e-08 | 4 of 4 |
| sg13g2_IOPadIn.pad.p2c | rise | alternate | 3e-08 | 4 of 4 |
| sg13g2_IOPadIn.pad.p2c | rise | fast | default | 0 of 4 |
| sg13g2_IOPadIn.pad.p2c | rise | fast | 1e-09 | 0 of 4 |
| sg13g2_IOPadIn.pad.p2c | rise | fast | 2e-09 | 2 of 4 |
| sg13g2_IOPadIn.pad.p2c | rise | fast | 4e-09 | 2 of 4 |
| sg13g2_IOPadIn.pad.p2c | rise | fast | 5e-09 | 2 of 4 |
| sg13g2_IOPadIn.pad.p2c | rise | fast | 1e-08 | 0 of 4 |
| sg13g2_IOPadIn.pad.p2c | rise | fast | 1.5e-08 | 2 of 4 |
| sg13g2_IOPadIn.pad.p2c | rise | fast | 2e-08 | 2 of 4 |
| sg13g2_IOPadIn.pad.p2c | rise | fast | 3e-08 | 2 of 4 |
| sg13g2_IOPadIn.pad.p2c | rise | loose | default | 0 of 4 |
| sg13g2_IOPadIn.pad.p2c | rise | loose | 1e-09 | 0 of 4 |
| sg13g2_IOPadIn.pad.p2c | rise | loose | 2e-09 | 2 of 4 |
| sg13g2_IOPadIn.pad.p2c | rise | loose | 4e-09 | 2 of 4 |
| sg13g2_IOPadIn.pad.p2c | rise | loose | 5e-09 | 2 of 4 |
| sg13g2_IOPadIn.pad.p2c | rise | loose | 1e-08 | 4 of 4 |
| sg13g2_IOPadIn.pad.p2c | rise | loose | 1.5e-08 | 4 of 4 |
| sg13g2_IOPadIn.pad.p2c | rise | loose | 2e-08 | 4 of 4 |
| sg13g2_IOPadIn.pad.p2c | rise | loose | 3e-08 | 4 of 4 |
| sg13g2_IOPadOut4mA.c2p.pad | fall | alternate | default | 0 of 4 |
| sg13g2_IOPadOut4mA.c2p.pad | fall | alternate | 1e-09 | 0 of 4 |
| sg13g2_IOPadOut4mA.c2p.pad | fall | alternate | 2e-09 | 0 of 4 |
| sg13g2_IOPadOut4mA.c2p.pad | fall | alternate | 4e-09 | 0 of 4 |
| sg13g2_IOPadOut4mA.c2p.pad | fall | alternate | 5e-09 | 4 of 4 |
| sg13g2_IOPadOut4mA.c2p.pad | fall | alternate | 1e-08 | 4 of 4 |
| sg13g2_IOPadOut4mA.c2p.pad | fall | alternate | 1.5e-08 | 4 of 4 |
| sg13g2_IOPadOut4mA.c2p.pad | fall | alternate | 2e-08 | 4 of 4 |
| sg13g2_IOPadOut4mA.c2p.pad | fall | alternate | 3e-08 | 3 of 4 |
| sg13g2_IOPadOut4mA.c2p.pad | fall | fast | default | 0 of 4 |
| sg13g2_IOPadOut4mA.c2p.pad | fall | fast | 1e-09 | 0 of 4 |
| sg13g2_IOPadOut4mA.c2p.pad | fall | fast | 2e-09 | 0 of 4 |
| sg13g2_IOPadOut4mA.c2p.pad | fall | fast | 4e-09 | 0 of 4 |
| sg13g2_IOPadOut4mA.c2p.pad | fall | fast | 5e-09 | 0 of 4 |
| sg13g2_IOPadOut4mA.c2p.pad | fall | fast | 1e-08 | 0 of 4 |
| sg13g2_IOPadOut4mA.c2p.pad | fall | fast | 1.5e-08 | 3 of 4 |
| sg13g2_IOPadOut4mA.c2p.pad | fall | fast | 2e-08 | 3 of 4 |
| sg13g2_IOPadOut4mA.c2p.pad | fall | fast | 3e-08 | 3 of 4 |
| sg13g2_IOPadOut4mA.c2p.pad | fall | loose | default | 0 of 4 |
| sg13g2_IOPadOut4mA.c2p.pad | fall | loose | 1e-09 | 0 of 4 |
| sg13g2_IOPadOut4mA.c2p.pad | fall | loose | 2e-09 | 0 of 4 |
| sg13g2_IOPadOut4mA.c2p.pad | fall | loose | 4e-09 | 4 of 4 |
| sg13g2_IOPadOut4mA.c2p.pad | fall | loose | 5e-09 | 4 of 4 |
| sg13g2_IOPadOut4mA.c2p.pad | fall | loose | 1e-08 | 4 of 4 |
| sg13g2_IOPadOut4mA.c2p.pad | fall | loose | 1.5e-08 | 4 of 4 |
| sg13g2_IOPadOut4mA.c2p.pad | fall | loose | 2e-08 | 4 of 4 |
| sg13g2_IOPadOut4mA.c2p.pad | fall | loose | 3e-08 | 4 of 4 |
| sg13g2_IOPadOut4mA.c2p.pad | rise | alternate | default | 0 of 4 |
| sg13g2_IOPadOut4mA.c2p.pad | rise | alternate | 1e-09 | 2 of 4 |
| sg13g2_IOPadOut4mA.c2p.pad | rise | alternate | 2e-09 | 2 of 4 |
| sg13g2_IOPadOut4mA.c2p.pad | rise | alternate | 4e-09 | 2 of 4 |
| sg13g2_IOPadOut4mA.c2p.pad | rise | alternate | 5e-09 | 2 of 4 |
| sg13g2_IOPadOut4mA.c2p.pad | rise | alternate | 1e-08 | 4 of 4 |
| sg13g2_IOPadOut4mA.c2p.pad | rise | alternate | 1.5e-08 | 3 of 4 |
| sg13g2_IOPadOut4mA.c2p.pad | rise | alternate | 2e-08 | 4 of 4 |
| sg13g2_IOPadOut4mA.c2p.pad | rise | alternate | 3e-08 | 3 of 4 |
| sg13g2_IOPadOut4mA.c2p.pad | rise | fast | default | 0 of 4 |
| sg13g2_IOPadOut4mA.c2p.pad | rise | fast | 1e-09 | 2 of 4 |
| sg13g2_IOPadOut4mA.c2p.pad | rise | fast | 2e-09 | 2 of 4 |
| sg13g2_IOPadOut4mA.c2p.pad | rise | fast | 4e-09 | 2 of 4 |
| sg13g2_IOPadOut4mA.c2p.pad | rise | fast | 5e-09 | 2 of 4 |
| sg13g2_IOPadOut4mA.c2p.pad | rise | fast | 1e-08 | 4 of 4 |
| sg13g2_IOPadOut4mA.c2p.pad | rise | fast | 1.5e-08 | 3 of 4 |
| sg13g2_IOPadOut4mA.c2p.pad | rise | fast | 2e-08 | 4 of 4 |
| sg13g2_IOPadOut4mA.c2p.pad | rise | fast | 3e-08 | 3 of 4 |
| sg13g2_IOPadOut4mA.c2p.pad | rise | loose | default | 0 of 4 |
| sg13g2_IOPadOut4mA.c2p.pad | rise | loose | 1e-09 | 2 of 4 |
| sg13g2_IOPadOut4mA.c2p.pad | rise | loose | 2e-09 | 2 of 4 |
| sg13g2_IOPadOut4mA.c2p.pad | rise | loose | 4e-09 | 2 of 4 |
| sg13g2_IOPadOut4mA.c2p.pad | rise | loose | 5e-09 | 2 of 4 |
| sg13g2_IOPadOut4mA.c2p.pad | rise | loose | 1e-08 | 4 of 4 |
| sg13g2_IOPadOut4mA.c2p.pad | rise | loose | 1.5e-08 | 4 of 4 |
| sg13g2_IOPadOut4mA.c2p.pad | rise | loose | 2e-08 | 4 of 4 |
| sg13g2_IOPadOut4mA.c2p.pad | rise | loose | 3e-08 | 4 of 4 |

## Points by grid corner

| arc | edge | slew (ns) | load (pF) | completed runs |
|---|---|---|---|---|
| sg13g2_IOPadIn.pad.p2c | fall | 0.12 | 0.024 | fast at default, alternate at default, loose at default, fast at 1e-09, alternate at 1e-09, loose at 1e-09, fast at 2e-09, alternate at 2e-09, loose at 2e-09, fast at 4e-09, alternate at 4e-09, loose at 4e-09, fast at 5e-09, alternate at 5e-09, fast at 1e-08, alternate at 1e-08, loose at 1e-08, fast at 1.5e-08, alternate at 1.5e-08, loose at 1.5e-08, fast at 2e-08, alternate at 2e-08, fast at 3e-08, alternate at 3e-08, loose at 3e-08 |
| sg13g2_IOPadIn.pad.p2c | fall | 0.12 | 0.24 | fast at 1e-09, loose at 1e-09, fast at 2e-09, alternate at 2e-09, loose at 2e-09, alternate at 4e-09, loose at 4e-09, fast at 5e-09, loose at 5e-09, fast at 1e-08, alternate at 1e-08, loose at 1e-08, fast at 1.5e-08, alternate at 1.5e-08, loose at 1.5e-08, fast at 2e-08, alternate at 2e-08, loose at 2e-08, fast at 3e-08, alternate at 3e-08, loose at 3e-08 |
| sg13g2_IOPadIn.pad.p2c | fall | 3.5 | 0.024 | fast at default, alternate at default, loose at default, fast at 1e-09, alternate at 1e-09, loose at 1e-09, fast at 2e-09, alternate at 2e-09, loose at 2e-09, fast at 4e-09, alternate at 4e-09, loose at 4e-09, fast at 5e-09, alternate at 5e-09, fast at 1e-08, alternate at 1e-08, loose at 1e-08, fast at 1.5e-08, alternate at 1.5e-08, loose at 1.5e-08, fast at 2e-08, alternate at 2e-08, fast at 3e-08, alternate at 3e-08, loose at 3e-08 |
| sg13g2_IOPadIn.pad.p2c | fall | 3.5 | 0.24 | fast at 2e-09, alternate at 2e-09, fast at 4e-09, alternate at 4e-09, loose at 4e-09, loose at 5e-09, fast at 1e-08, alternate at 1e-08, loose at 1e-08, fast at 1.5e-08, alternate at 1.5e-08, loose at 1.5e-08, fast at 2e-08, alternate at 2e-08, fast at 3e-08, alternate at 3e-08, loose at 3e-08 |
| sg13g2_IOPadIn.pad.p2c | rise | 0.12 | 0.024 | fast at 2e-09, alternate at 2e-09, loose at 2e-09, fast at 4e-09, alternate at 4e-09, loose at 4e-09, fast at 5e-09, alternate at 5e-09, loose at 5e-09, alternate at 1e-08, loose at 1e-08, fast at 1.5e-08, alternate at 1.5e-08, loose at 1.5e-08, fast at 2e-08, alternate at 2e-08, loose at 2e-08, fast at 3e-08, alternate at 3e-08, loose at 3e-08 |
| sg13g2_IOPadIn.pad.p2c | rise | 0.12 | 0.24 | fast at 2e-09, alternate at 2e-09, loose at 2e-09, fast at 4e-09, alternate at 4e-09, loose at 4e-09, fast at 5e-09, alternate at 5e-09, loose at 5e-09, alternate at 1e-08, loose at 1e-08, fast at 1.5e-08, alternate at 1.5e-08, loose at 1.5e-08, fast at 2e-08, alternate at 2e-08, loose at 2e-08, fast at 3e-08, alternate at 3e-08, loose at 3e-08 |
| sg13g2_IOPadIn.pad.p2c | rise | 3.5 | 0.024 | loose at 1e-08, loose at 1.5e-08, alternate at 2e-08, loose at 2e-08, alternate at 3e-08, loose at 3e-08 |
| sg13g2_IOPadIn.pad.p2c | rise | 3.5 | 0.24 | loose at 1e-08, loose at 1.5e-08, alternate at 2e-08, loose at 2e-08, alternate at 3e-08, loose at 3e-08 |
| sg13g2_IOPadOut4mA.c2p.pad | fall | 0.02 | 1 | loose at 4e-09, alternate at 5e-09, loose at 5e-09, alternate at 1e-08, loose at 1e-08, fast at 1.5e-08, alternate at 1.5e-08, loose at 1.5e-08, fast at 2e-08, alternate at 2e-08, loose at 2e-08, fast at 3e-08, loose at 3e-08 |
| sg13g2_IOPadOut4mA.c2p.pad | fall | 0.02 | 10 | loose at 4e-09, alternate at 5e-09, loose at 5e-09, alternate at 1e-08, loose at 1e-08, fast at 1.5e-08, alternate at 1.5e-08, loose at 1.5e-08, fast at 2e-08, alternate at 2e-08, loose at 2e-08, fast at 3e-08, alternate at 3e-08, loose at 3e-08 |
| sg13g2_IOPadOut4mA.c2p.pad | fall | 2.5 | 1 | loose at 4e-09, alternate at 5e-09, loose at 5e-09, alternate at 1e-08, loose at 1e-08, alternate at 1.5e-08, loose at 1.5e-08, alternate at 2e-08, loose at 2e-08, alternate at 3e-08, loose at 3e-08 |
| sg13g2_IOPadOut4mA.c2p.pad | fall | 2.5 | 10 | loose at 4e-09, alternate at 5e-09, loose at 5e-09, alternate at 1e-08, loose at 1e-08, fast at 1.5e-08, alternate at 1.5e-08, loose at 1.5e-08, fast at 2e-08, alternate at 2e-08, loose at 2e-08, fast at 3e-08, alternate at 3e-08, loose at 3e-08 |
| sg13g2_IOPadOut4mA.c2p.pad | rise | 0.02 | 1 | fast at 1e-09, alternate at 1e-09, loose at 1e-09, fast at 2e-09, alternate at 2e-09, loose at 2e-09, fast at 4e-09, alternate at 4e-09, loose at 4e-09, fast at 5e-09, alternate at 5e-09, loose at 5e-09, fast at 1e-08, alternate at 1e-08, loose at 1e-08, fast at 1.5e-08, alternate at 1.5e-08, loose at 1.5e-08, fast at 2e-08, alternate at 2e-08, loose at 2e-08, fast at 3e-08, alternate at 3e-08, loose at 3e-08 |
| sg13g2_IOPadOut4mA.c2p.pad | rise | 0.02 | 10 | fast at 1e-08, alternate at 1e-08, loose at 1e-08, fast at 1.5e-08, alternate at 1.5e-08, loose at 1.5e-08, fast at 2e-08, alternate at 2e-08, loose at 2e-08, loose at 3e-08 |
| sg13g2_IOPadOut4mA.c2p.pad | rise | 2.5 | 1 | fast at 1e-09, alternate at 1e-09, loose at 1e-09, fast at 2e-09, alternate at 2e-09, loose at 2e-09, fast at 4e-09, alternate at 4e-09, loose at 4e-09, fast at 5e-09, alternate at 5e-09, loose at 5e-09, fast at 1e-08, alternate at 1e-08, loose at 1e-08, fast at 1.5e-08, alternate at 1.5e-08, loose at 1.5e-08, fast at 2e-08, alternate at 2e-08, loose at 2e-08, fast at 3e-08, alternate at 3e-08, loose at 3e-08 |
| sg13g2_IOPadOut4mA.c2p.pad | rise | 2.5 | 10 | fast at 1e-08, alternate at 1e-08, loose at 1e-08, loose at 1.5e-08, fast at 2e-08, alternate at 2e-08, loose at 2e-08, fast at 3e-08, alternate at 3e-08, loose at 3e-08 |

## Agreement of recipes

Two recipes that complete at the same gmin must agree within 0.5 percent. Every such pair does.

## Zero-gmin extrapolation against default-gmin runs

12 comparisons. The worst is 2.11 ps on the delay of sg13g2_IOPadIn.pad.p2c fall at 0.12 ns, 0.024 pF (loose, pair 1e-09/2e-09 S), 0.49 of a fifth of the arc bound.
