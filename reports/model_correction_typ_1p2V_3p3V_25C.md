# Diode correction against the kit's models at typ_1p2V_3p3V_25C

Written by the bench `model_correction` (`python3 -m padrate.correction`), which `signoff run signoff/padrate.toml` runs. Each point of the fixed list (signoff/model_correction_points.toml) is simulated with the kit's own diode models, at the ladder stage and recipe that the list names, and with dantenna's area and perimeter diodes at tt = 0 by the build's method. Both sides load the kit's model sections unchanged; the kit side loads build/netlist/sg13g2_io_kit.sp (the kit's netlist with the substrate tie) and the corrected side signoff's netlist, build/netlist/sg13g2_io.sp, in which each subcircuit that uses dantenna holds its own corrected copy. Every run reads each dantenna diode's tt back. Delays and slews must agree within 1 percent or 0.5 ps, the larger. The peak, charge and squared-current integral of each path must agree within 1 percent of the kit's figure or of the event's largest kit path figure of the same kind, the larger. The ratio is the error over its bound. The gate took 34 s.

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
| em | sg13g2_IOPadIn.01pad | 0.12 | 0.03024 | stage 1, fast | default, fast | judged | p2c.peak | -0.000545943 | -0.000546877 | 0.171 |
| em | sg13g2_IOPadIn.10pad | 0.12 | 0.03024 | default gmin, fast, reached window | settled, fast | judged | p2c.sq | 7.38995e-18 | 7.39249e-18 | 0.034 |
| em | sg13g2_IOPadInOut30mA.01c2p.c2p_en1 | 0.02 | 1.26 | stage 3, loose | default, loose | judged | pad.sq | 2.45296e-14 | 2.4565e-14 | 0.144 |
| em | sg13g2_IOPadInOut30mA.10c2p.c2p_en1 | 0.02 | 1.26 | stage 4, loose | default, loose | judged | iovdd.sq | 1.93161e-13 | 1.94155e-13 | 0.515 |
| em | sg13g2_IOPadInOut30mA.01c2p_en.c2p1 | 0.02 | 1.26 | stage 4, loose | default, loose | judged | iovss.peak | -0.000449049 | -0.000393472 | 0.689 |
| em | sg13g2_IOPadInOut30mA.01c2p_en.c2p0 | 0.02 | 1.26 | default gmin, fast, reached window | settled, fast | judged | iovdd.peak | 0.000362806 | 0.000362801 | 0.001 |
| em | sg13g2_IOPadInOut30mA.10c2p_en.c2p1 | 0.02 | 1.26 | stage 1, fast | zero_gmin, fast | judged | vdd.charge | 6.45018e-14 | 6.45016e-14 | 0.000 |
| em | sg13g2_IOPadInOut30mA.10c2p_en.c2p0 | 0.02 | 1.26 | stage 1, fast | zero_gmin, fast | judged | vdd.charge | 6.49373e-14 | 6.49379e-14 | 0.001 |
| em | sg13g2_IOPadInOut30mA.01pad.c2p_en0.c2p0 | 0.12 | 0.03024 | stage 1, fast | default, fast | judged | p2c.peak | -0.000545943 | -0.000546877 | 0.171 |
| em | sg13g2_IOPadInOut30mA.10pad.c2p_en0.c2p0 | 0.12 | 0.03024 | default gmin, fast, reached window | settled, fast | judged | p2c.sq | 7.38995e-18 | 7.39249e-18 | 0.034 |
| em | sg13g2_IOPadOut30mA.01c2p | 0.02 | 2.632 | stage 2, fast | default, fast | judged | vss.sq | 2.97021e-15 | 2.96107e-15 | 0.012 |
| em | sg13g2_IOPadOut30mA.10c2p | 0.02 | 2.632 | stage 4, loose | default, loose | judged | iovdd.sq | 1.80544e-13 | 1.81444e-13 | 0.498 |
| em | sg13g2_IOPadOut4mA.01c2p | 0.02 | 1.26 | stage 1, fast | default, fast | judged | iovss.peak | 0.000233153 | 0.000231741 | 0.040 |
| em | sg13g2_IOPadOut4mA.10c2p | 0.02 | 1.26 | stage 3, alternate | default, alternate | judged | pad.peak | 0.00356346 | 0.00358776 | 0.682 |
| em | sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | 0.02 | 1.26 | stage 1, fast | default, fast | judged | vss.sq | 1.49085e-15 | 1.4867e-15 | 0.017 |
| em | sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | 0.02 | 1.26 | stage 3, loose | default, loose | judged | iovdd.sq | 1.93089e-14 | 1.93845e-14 | 0.349 |
| em | sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | 0.02 | 1.26 | stage 0, fast | default, fast | judged | iovss.charge | -1.94024e-13 | -1.93381e-13 | 0.015 |
| em | sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | 0.02 | 1.26 | stage 3, loose | default, loose | judged | pad.peak | 0.00987731 | 0.0099236 | 0.469 |
| em | sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | 0.02 | 1.26 | stage 1, fast | zero_gmin, fast | judged | vdd.sq | 5.63054e-17 | 5.63054e-17 | 0.000 |
| em | sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | 0.02 | 1.26 | stage 1, fast | zero_gmin, fast | judged | vdd.charge | 6.43213e-14 | 6.43212e-14 | 0.000 |

The gate holds the figures of the paths that each vector activates, each on the pin that carries it alone. Every pin of each event is compared the same way below, with the event's largest figure of a kind taken over all its pins; these ratios are reported and gate nothing. An input pin's current charges the pad's own capacitance, where the kit's value comes from a gmin pair and carries the gmin times tt diffusion capacitance that the extrapolation removes only in part.

| item | worst pin figure | ratio |
|---|---|---|
| sg13g2_IOPadIn.01pad | pad.sq | 1.110 |
| sg13g2_IOPadIn.10pad | pad.sq | 0.353 |
| sg13g2_IOPadInOut30mA.01c2p.c2p_en1 | iovdd.sq | 0.436 |
| sg13g2_IOPadInOut30mA.10c2p.c2p_en1 | iovss.sq | 0.466 |
| sg13g2_IOPadInOut30mA.01c2p_en.c2p1 | iovdd.sq | 0.785 |
| sg13g2_IOPadInOut30mA.01c2p_en.c2p0 | iovss.peak | 0.000 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p1 | iovss.charge | 0.033 |
| sg13g2_IOPadInOut30mA.10c2p_en.c2p0 | iovss.sq | 0.240 |
| sg13g2_IOPadInOut30mA.01pad.c2p_en0.c2p0 | pad.sq | 0.438 |
| sg13g2_IOPadInOut30mA.10pad.c2p_en0.c2p0 | iovss.charge | 0.110 |
| sg13g2_IOPadOut30mA.01c2p | iovdd.sq | 0.046 |
| sg13g2_IOPadOut30mA.10c2p | iovss.sq | 0.417 |
| sg13g2_IOPadOut4mA.01c2p | iovss.peak | 0.038 |
| sg13g2_IOPadOut4mA.10c2p | pad.peak | 0.642 |
| sg13g2_IOPadTriOut16mA.01c2p.c2p_en1 | iovdd.sq | 0.025 |
| sg13g2_IOPadTriOut16mA.10c2p.c2p_en1 | iovss.peak | 0.370 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p1 | iovss.charge | 0.012 |
| sg13g2_IOPadTriOut16mA.01c2p_en.c2p0 | iovss.peak | 0.434 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p1 | iovss.charge | 0.022 |
| sg13g2_IOPadTriOut16mA.10c2p_en.c2p0 | vss.sq | 0.300 |

The kit's models complete no event of these vectors, so each is compared over the window that both runs reach:
- sg13g2_IOPadIn.10pad at 0.12 ns and 0.03024 pF: to 0.716 ns after the edge (aborted kit run)
- sg13g2_IOPadInOut30mA.01c2p_en.c2p0 at 0.02 ns and 1.26 pF: to 0.607 ns after the edge (stalled kit run)
- sg13g2_IOPadInOut30mA.10pad.c2p_en0.c2p0 at 0.12 ns and 0.03024 pF: to 0.716 ns after the edge (aborted kit run)

Not judged by the gate:
- sg13g2_IOPadOut4mA.c2p.pad fall: no grid corner of this edge completes with the kit's models at the default gmin or the lowest gmin pair (python3 -m padrate.correction --probe)
- sg13g2_IOPadOut30mA.c2p.pad fall: no grid corner of this edge completes with the kit's models at the default gmin or the lowest gmin pair (python3 -m padrate.correction --probe)
- sg13g2_IOPadTriOut16mA.c2p.pad fall: no grid corner of this edge completes with the kit's models at the default gmin or the lowest gmin pair (python3 -m padrate.correction --probe)
- sg13g2_IOPadTriOut16mA.c2p_en.pad.enable fall: no grid corner of this edge completes with the kit's models at the default gmin or the lowest gmin pair (python3 -m padrate.correction --probe)
