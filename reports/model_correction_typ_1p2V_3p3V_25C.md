# Diode correction against the kit's models at typ_1p2V_3p3V_25C

Written by the bench `model_correction` (`python3 -m padrate.correction`), which `signoff run signoff/padrate.toml` runs. Each point of the fixed list (signoff/model_correction_points.toml) is simulated with the kit's own diode models, at the ladder stage and recipe that the list names, and with dantenna's area and perimeter diodes at tt = 0 by the build's method. Both sides load the kit's model sections unchanged; the kit side loads build/netlist/sg13g2_io_kit.sp (the kit's netlist with the substrate tie) and the corrected side signoff's netlist, build/netlist/sg13g2_io.sp, in which each subcircuit that uses dantenna holds its own corrected copy. Every run reads each dantenna diode's tt back. Delays and slews must agree within 1 percent or 0.5 ps, the larger. The peak, charge and squared-current integral of each path must agree within 1 percent of the kit's figure or of the event's largest kit path figure of the same kind, the larger. The ratio is the error over its bound. The gate took 102 s.

| kind | item | slew (ns) | load (pF) | kit run | corrected run | status | worst figure | kit | corrected | ratio |
|---|---|---|---|---|---|---|---|---|---|---|
| timing | sg13g2_IOPadIn.pad.p2c fall | 0.12 | 0.024 | stage 0, fast | default, fast | judged | delay | 0.430615 | 0.430277 | 0.079 |
| timing | sg13g2_IOPadIn.pad.p2c fall | 0.12 | 0.24 | stage 1, fast | default, fast | judged | delay | 0.590721 | 0.588681 | 0.345 |
| timing | sg13g2_IOPadIn.pad.p2c fall | 3.5 | 0.024 | stage 0, fast | default, fast | judged | delay | 2.22779 | 2.22778 | 0.001 |
| timing | sg13g2_IOPadIn.pad.p2c rise | 0.12 | 0.024 | stage 1, fast | default, fast | judged | delay | 0.074146 | 0.0740177 | 0.173 |
| timing | sg13g2_IOPadIn.pad.p2c rise | 0.12 | 0.24 | stage 1, fast | default, fast | judged | delay | 0.22357 | 0.223448 | 0.055 |
| timing | sg13g2_IOPadOut30mA.c2p.pad rise | 0.02 | 2 | stage 0, fast | default, fast | judged | transition | 0.617723 | 0.617734 | 0.002 |
| timing | sg13g2_IOPadOut30mA.c2p.pad rise | 2.5 | 2 | stage 0, fast | default, fast | judged | transition | 0.617729 | 0.61774 | 0.002 |
| timing | sg13g2_IOPadOut4mA.c2p.pad rise | 0.02 | 1 | stage 1, fast | default, fast | judged | transition | 1.03301 | 1.03285 | 0.015 |
| timing | sg13g2_IOPadOut4mA.c2p.pad rise | 2.5 | 1 | stage 1, fast | default, fast | judged | transition | 1.033 | 1.03285 | 0.014 |
| timing | sg13g2_IOPadTriOut16mA.c2p.pad rise | 0.02 | 1 | stage 0, fast | default, fast | judged | transition | 0.47085 | 0.470833 | 0.004 |
| timing | sg13g2_IOPadTriOut16mA.c2p.pad rise | 2.5 | 1 | stage 0, fast | default, fast | judged | transition | 0.471053 | 0.471037 | 0.004 |
| timing | sg13g2_IOPadTriOut16mA.c2p_en.pad.disable fall | 0.02 | 1 | stage 0, fast | default, fast | judged | transition | 0.818543 | 0.817359 | 0.145 |
| timing | sg13g2_IOPadTriOut16mA.c2p_en.pad.disable fall | 0.02 | 10 | stage 0, fast | default, fast | judged | transition | 0.74205 | 0.742023 | 0.004 |
| timing | sg13g2_IOPadTriOut16mA.c2p_en.pad.disable fall | 2.5 | 1 | stage 0, fast | default, fast | judged | transition | 0.818537 | 0.817353 | 0.145 |
| timing | sg13g2_IOPadTriOut16mA.c2p_en.pad.disable fall | 2.5 | 10 | stage 0, fast | default, fast | judged | transition | 0.742046 | 0.742018 | 0.004 |
| timing | sg13g2_IOPadTriOut16mA.c2p_en.pad.disable rise | 0.02 | 1 | stage 0, fast | default, fast | judged | transition | 0.504529 | 0.503968 | 0.111 |
| timing | sg13g2_IOPadTriOut16mA.c2p_en.pad.disable rise | 0.02 | 10 | stage 0, fast | default, fast | judged | transition | 0.280492 | 0.280372 | 0.043 |
| timing | sg13g2_IOPadTriOut16mA.c2p_en.pad.disable rise | 2.5 | 1 | stage 0, fast | default, fast | judged | transition | 0.50463 | 0.504071 | 0.111 |
| timing | sg13g2_IOPadTriOut16mA.c2p_en.pad.disable rise | 2.5 | 10 | stage 0, fast | default, fast | judged | transition | 0.280495 | 0.280372 | 0.044 |
| timing | sg13g2_IOPadTriOut16mA.c2p_en.pad.enable rise | 0.02 | 1 | stage 0, fast | default, fast | judged | transition | 0.483961 | 0.483937 | 0.005 |
| timing | sg13g2_IOPadTriOut16mA.c2p_en.pad.enable rise | 0.02 | 10 | stage 0, loose | default, loose | judged | transition | 2.38573 | 2.38568 | 0.002 |
| timing | sg13g2_IOPadTriOut16mA.c2p_en.pad.enable rise | 2.5 | 1 | stage 0, fast | default, fast | judged | transition | 0.483947 | 0.483923 | 0.005 |
| timing | sg13g2_IOPadTriOut16mA.c2p_en.pad.enable rise | 2.5 | 10 | stage 0, fast | default, fast | judged | transition | 2.38573 | 2.38569 | 0.002 |
| em | sg13g2_IOPadIn.01pad | 0.12 | 0.096 | stage 1, fast | default, fast | judged | p2c.peak | -0.000768844 | -0.000768585 | 0.034 |
| em | sg13g2_IOPadIn.10pad | 0.12 | 0.096 | default gmin, fast, reached window | settled, fast | judged | p2c.sq | 5.03887e-17 | 5.04012e-17 | 0.025 |
| em | sg13g2_IOPadInOut30mA.01c2p.c2p_en1 | 0.02 | 3 | stage 4, loose | default, loose | judged | pad.sq | 9.36035e-14 | 9.37888e-14 | 0.198 |
| em | sg13g2_IOPadInOut30mA.10c2p.c2p_en1 | 0.02 | 3 | stage 3, loose | default, loose | judged | iovdd.sq | 1.53611e-13 | 1.54258e-13 | 0.421 |
| em | sg13g2_IOPadInOut30mA.01c2p_en.c2p1 | 0.02 | 3 | stage 4, loose | default, loose | judged | iovss.peak | -0.000322555 | -0.000282761 | 0.301 |
| em | sg13g2_IOPadInOut30mA.01c2p_en.c2p0 | 0.02 | 10 | stage 3, loose | default, loose | judged | pad.peak | 0.0243849 | 0.0244699 | 0.349 |
| em | sg13g2_IOPadInOut30mA.10c2p_en.c2p1 | 0.02 | 3 | stage 1, fast | zero_gmin, fast | judged | vdd.charge | 6.47299e-14 | 6.473e-14 | 0.000 |
| em | sg13g2_IOPadInOut30mA.10c2p_en.c2p0 | 0.02 | 3 | stage 1, fast | zero_gmin, fast | judged | vdd.charge | 6.47261e-14 | 6.47273e-14 | 0.002 |
| em | sg13g2_IOPadInOut30mA.01pad.c2p_en0.c2p0 | 0.12 | 0.096 | stage 1, fast | default, fast | judged | p2c.peak | -0.000768841 | -0.000768582 | 0.034 |
| em | sg13g2_IOPadInOut30mA.10pad.c2p_en0.c2p0 | 0.12 | 0.096 | default gmin, fast, reached window | settled, fast | judged | p2c.sq | 5.03887e-17 | 5.04012e-17 | 0.025 |
| em | sg13g2_IOPadOut30mA.01c2p | 0.02 | 14 | stage 2, fast | default, fast | judged | vss.charge | -2.58699e-12 | -2.58361e-12 | 0.007 |
| em | sg13g2_IOPadOut30mA.10c2p | 0.02 | 14 | stage 3, loose | default, loose | judged | pad.sq | 7.96829e-13 | 7.98211e-13 | 0.173 |
| em | sg13g2_IOPadOut4mA.01c2p | 0.02 | 3 | stage 2, fast | default, fast | judged | iovss.peak | 0.000215376 | 0.000213434 | 0.051 |
| em | sg13g2_IOPadOut4mA.10c2p | 0.02 | 3 | stage 3, alternate | default, alternate | judged | pad.peak | 0.00378433 | 0.00380563 | 0.563 |
| em | sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02 | 3 | stage 2, fast | default, fast | judged | iovss.peak | 0.000559444 | 0.000558401 | 0.009 |
| em | sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02 | 3 | stage 3, loose | default, loose | judged | pad.sq | 8.25273e-14 | 8.27229e-14 | 0.237 |
| em | sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02 | 3 | stage 0, fast | default, fast | judged | iovss.charge | -1.94019e-13 | -1.93377e-13 | 0.006 |
| em | sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02 | 3 | stage 3, loose | default, loose | judged | pad.peak | 0.0127542 | 0.0128076 | 0.418 |
| em | sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02 | 3 | stage 1, fast | zero_gmin, fast | judged | vdd.charge | 6.52148e-14 | 6.52149e-14 | 0.000 |
| em | sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02 | 3 | stage 1, fast | zero_gmin, fast | judged | vdd.charge | 6.43231e-14 | 6.43237e-14 | 0.001 |

The gate holds the figures of the paths that each vector activates, each on the pin that carries it alone. Every pin of each event is compared the same way below, with the event's largest figure of a kind taken over all its pins; these ratios are reported and gate nothing. An input pin's current charges the pad's own capacitance, where the kit's value comes from a gmin pair and carries the gmin times tt diffusion capacitance that the extrapolation removes only in part.

| item | worst pin figure | ratio |
|---|---|---|
| sg13g2_IOPadIn.01pad | pad.sq | 1.110 |
| sg13g2_IOPadIn.10pad | pad.sq | 0.353 |
| sg13g2_IOPadInOut30mA.01c2p.c2p_en1 | iovdd.sq | 0.405 |
| sg13g2_IOPadInOut30mA.10c2p.c2p_en1 | iovss.sq | 0.344 |
| sg13g2_IOPadInOut30mA.01c2p_en.c2p1 | iovdd.sq | 0.351 |
| sg13g2_IOPadInOut30mA.01c2p_en.c2p0 | pad.peak | 0.341 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p1 | iovss.charge | 0.017 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p0 | iovss.sq | 0.238 |
| sg13g2_IOPadInOut30mA.01pad.c2p_en0.c2p0 | pad.sq | 0.438 |
| sg13g2_IOPadInOut30mA.10pad.c2p_en0.c2p0 | iovss.charge | 0.110 |
| sg13g2_IOPadOut30mA.01c2p | vss.charge | 0.007 |
| sg13g2_IOPadOut30mA.10c2p | iovss.peak | 0.303 |
| sg13g2_IOPadOut4mA.01c2p | iovss.peak | 0.050 |
| sg13g2_IOPadOut4mA.10c2p | pad.peak | 0.547 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | iovdd.sq | 0.016 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | iovss.peak | 0.362 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | iovss.charge | 0.006 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | pad.peak | 0.401 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | iovss.charge | 0.012 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | vss.sq | 0.300 |

The kit's models complete no event of these vectors, so each is compared over the window that both runs reach:
- sg13g2_IOPadIn.10pad at 0.12 ns and 0.096 pF: to 0.716 ns after the edge (aborted kit run)
- sg13g2_IOPadInOut30mA.10pad.c2p_en0.c2p0 at 0.12 ns and 0.096 pF: to 0.716 ns after the edge (aborted kit run)

Not judged by the gate:
- sg13g2_IOPadOut4mA.c2p.pad fall: no grid corner of this edge completes with the kit's models at the default gmin or the lowest gmin pair (python3 -m padrate.correction --probe)
- sg13g2_IOPadOut30mA.c2p.pad fall: no grid corner of this edge completes with the kit's models at the default gmin or the lowest gmin pair (python3 -m padrate.correction --probe)
- sg13g2_IOPadTriOut16mA.c2p.pad fall: no grid corner of this edge completes with the kit's models at the default gmin or the lowest gmin pair (python3 -m padrate.correction --probe)
- sg13g2_IOPadTriOut16mA.c2p_en.pad.enable fall: no grid corner of this edge completes with the kit's models at the default gmin or the lowest gmin pair (python3 -m padrate.correction --probe)
