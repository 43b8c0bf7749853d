# Session and process-per-point benchmark

This report compares two ways of running the same 20 timing points of sg13g2_IOPadOut4mA (arc c2p to pad, both edges, corner typ_1p2V_3p3V_25C, recipe alternate at gmin 1e-08). The session way runs every point in one libngspice session that loads the circuit once. The process-per-point way runs a complete deck through `ngspice -b` for each point. You get these figures with `python3 -m padrate.benchmark`; they were made with ngspice-45, one thread per run, on 8 cores with a load average of 5.2 at the start. Other jobs on the machine move the times by a few tens of percent from run to run.

## Cost per point

| Way | Mean CPU s | Mean wall s | Mean simulated ns |
|---|---:|---:|---:|
| Session | 0.548 | 0.543 | 7.01 |
| Session, setup shared over the points | 0.560 | 0.555 | |
| Process per point | 1.538 | 1.540 | 19.18 |
| Ratio, process to session | 2.80 | 2.84 | |
| Ratio, process to session with setup | 2.74 | 2.77 | |

Starting the session and loading the circuit took 0.24 CPU s (0.24 wall s), which a worker pays once. A batch run that stops at 10 ps, which is only process start, deck load and operating point, took 0.23 CPU s (0.24 wall s), which every batch point pays.

The session stops a run as soon as the output has settled near its rail, by the stop rule of `_timing_run`. The batch runs go to a fixed stop time, the end of the input ramp plus 100 ns (100.1 to 103.2 ns here), which is the ceiling the session is given; a batch run ends earlier only when ngspice aborts it. ngspice aborted 19 of the 20 batch runs with a time step too small, after the delay's crossings; the batch deck measures the delay in its control block, so these runs still give it.

## Memory

The session process peaked at 93 MB RSS and the largest batch child at 21 MB, against the project's limit of 2 GB per worker. The batch runs are started from a small launcher process, because Linux charges a child with its parent's peak RSS when the child starts a new program; started from the session process, every ngspice would have shown the session's figure.

## Points

| Edge | Slew ns | Load pF | Session run | Batch run | Session CPU s | Batch CPU s | Session wall s | Batch wall s | Session delay ns | Batch delay ns | Difference % |
|---|---:|---:|---|---|---:|---:|---:|---:|---:|---:|---:|
| rise | 0.02 | 1 | settled at 2.34 ns | aborted at 20.14 ns | 0.192 | 1.410 | 0.199 | 1.412 | 1.3199 | 1.3199 | 0.000 |
| rise | 0.02 | 10 | settled at 12.85 ns | aborted at 20.15 ns | 0.653 | 2.186 | 0.642 | 2.188 | 5.2102 | 5.2102 | 0.000 |
| rise | 0.1 | 4 | settled at 5.92 ns | aborted at 20.22 ns | 0.595 | 1.328 | 0.584 | 1.330 | 2.6557 | 2.6557 | 0.000 |
| rise | 0.17 | 3 | settled at 4.82 ns | aborted at 20.30 ns | 0.524 | 1.283 | 0.521 | 1.284 | 2.2549 | 2.2549 | 0.000 |
| rise | 0.33 | 1 | settled at 2.67 ns | aborted at 20.48 ns | 0.334 | 1.433 | 0.335 | 1.435 | 1.4592 | 1.4592 | 0.000 |
| rise | 0.33 | 10 | settled at 13.19 ns | aborted at 20.48 ns | 0.988 | 1.437 | 0.967 | 1.442 | 5.3495 | 5.3495 | 0.000 |
| rise | 0.64 | 4 | settled at 6.52 ns | aborted at 20.82 ns | 0.718 | 1.671 | 0.706 | 1.673 | 2.9188 | 2.9188 | 0.000 |
| rise | 1.26 | 3 | settled at 6.05 ns | aborted at 21.52 ns | 0.415 | 1.500 | 0.415 | 1.505 | 2.7961 | 2.7961 | 0.000 |
| rise | 2.5 | 1 | settled at 5.09 ns | aborted at 22.89 ns | 0.563 | 1.615 | 0.558 | 1.616 | 2.5205 | 2.5205 | 0.000 |
| rise | 2.5 | 10 | settled at 15.61 ns | aborted at 22.90 ns | 1.128 | 1.475 | 1.108 | 1.478 | 6.4108 | 6.4108 | 0.000 |
| fall | 0.02 | 1 | settled at 2.03 ns | ended at 100.12 ns | 0.157 | 5.206 | 0.163 | 5.210 | 1.1513 | 1.1513 | 0.000 |
| fall | 0.02 | 10 | settled at 11.62 ns | aborted at 13.54 ns | 0.890 | 1.256 | 0.871 | 1.258 | 4.9973 | 4.9973 | 0.000 |
| fall | 0.1 | 4 | settled at 5.29 ns | aborted at 6.25 ns | 0.357 | 0.859 | 0.358 | 0.860 | 2.4521 | 2.4521 | 0.000 |
| fall | 0.17 | 3 | settled at 4.28 ns | aborted at 5.08 ns | 0.317 | 0.806 | 0.320 | 0.807 | 2.0334 | 2.0334 | 0.000 |
| fall | 0.33 | 1 | settled at 2.27 ns | aborted at 2.84 ns | 0.160 | 0.797 | 0.165 | 0.803 | 1.1911 | 1.1911 | 0.000 |
| fall | 0.33 | 10 | settled at 11.86 ns | aborted at 13.77 ns | 0.704 | 1.581 | 0.698 | 1.584 | 5.0371 | 5.0371 | 0.000 |
| fall | 0.64 | 4 | settled at 5.68 ns | aborted at 6.63 ns | 0.530 | 1.089 | 0.526 | 1.091 | 2.4936 | 2.4936 | 0.000 |
| fall | 1.26 | 3 | settled at 5.02 ns | aborted at 5.83 ns | 0.475 | 0.790 | 0.473 | 0.792 | 2.093 | 2.093 | 0.000 |
| fall | 2.5 | 1 | settled at 3.73 ns | aborted at 4.31 ns | 0.391 | 0.962 | 0.394 | 0.964 | 1.298 | 1.298 | 0.000 |
| fall | 2.5 | 10 | settled at 13.32 ns | aborted at 15.23 ns | 0.873 | 2.069 | 0.855 | 2.071 | 5.1439 | 5.1439 | 0.000 |

0 of the 20 points differ in delay by more than 0.5 % (shown in bold). The largest difference is 3.3e-05 %.
