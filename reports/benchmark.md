# Session and process-per-point benchmark

This report compares two ways of running the same 20 timing points of sg13g2_IOPadOut4mA (arc c2p to pad, both edges, corner typ_1p2V_3p3V_25C, recipe alternate at gmin 1e-08). The session way runs every point in one libngspice session that loads the circuit once. The process-per-point way runs a complete deck through `ngspice -b` for each point. You get these figures with `python3 -m padrate.benchmark`; they were made with ngspice-45, one thread per run, on 8 cores with a load average of 3.0 at the start. Other jobs on the machine move the times by a few tens of percent from run to run.

## Cost per point

| Way | Mean CPU s | Mean wall s | Mean simulated ns |
|---|---:|---:|---:|
| Session | 0.673 | 0.663 | 7.01 |
| Session, setup shared over the points | 0.686 | 0.677 | |
| Process per point | 1.822 | 1.824 | 19.18 |
| Ratio, process to session | 2.71 | 2.75 | |
| Ratio, process to session with setup | 2.66 | 2.70 | |

Starting the session and loading the circuit took 0.26 CPU s (0.27 wall s), which a worker pays once. A batch run that stops at 10 ps, which is only process start, deck load and operating point, took 0.23 CPU s (0.24 wall s), which every batch point pays.

The session stops a run as soon as the output has settled near its rail, by the stop rule of `_timing_run`. The batch runs go to a fixed stop time, the end of the input ramp plus 100 ns (100.1 to 103.2 ns here), which is the ceiling the session is given; a batch run ends earlier only when ngspice aborts it. ngspice aborted 19 of the 20 batch runs with a time step too small, after the delay's crossings; the batch deck measures the delay in its control block, so these runs still give it.

## Memory

The session process peaked at 91 MB RSS and the largest batch child at 20 MB, against the project's limit of 2 GB per worker. The batch runs are started from a small launcher process, because Linux charges a child with its parent's peak RSS when the child starts a new program; started from the session process, every ngspice would have shown the session's figure.

## Points

| Edge | Slew ns | Load pF | Session run | Batch run | Session CPU s | Batch CPU s | Session wall s | Batch wall s | Session delay ns | Batch delay ns | Difference % |
|---|---:|---:|---|---|---:|---:|---:|---:|---:|---:|---:|
| rise | 0.02 | 1 | settled at 2.34 ns | aborted at 20.14 ns | 0.345 | 2.311 | 0.347 | 2.312 | 1.3199 | 1.3199 | 0.000 |
| rise | 0.02 | 10 | settled at 12.85 ns | aborted at 20.15 ns | 1.207 | 1.361 | 1.176 | 1.362 | 5.2102 | 5.2102 | 0.000 |
| rise | 0.1 | 4 | settled at 5.92 ns | aborted at 20.22 ns | 0.829 | 1.491 | 0.812 | 1.493 | 2.6557 | 2.6557 | 0.000 |
| rise | 0.17 | 3 | settled at 4.83 ns | aborted at 20.30 ns | 0.475 | 1.427 | 0.472 | 1.427 | 2.2549 | 2.2549 | 0.000 |
| rise | 0.33 | 1 | settled at 2.67 ns | aborted at 20.48 ns | 0.366 | 1.309 | 0.367 | 1.310 | 1.4592 | 1.4592 | 0.000 |
| rise | 0.33 | 10 | settled at 13.19 ns | aborted at 20.48 ns | 1.232 | 2.042 | 1.203 | 2.043 | 5.3495 | 5.3495 | 0.000 |
| rise | 0.64 | 4 | settled at 6.52 ns | aborted at 20.82 ns | 0.606 | 2.411 | 0.595 | 2.412 | 2.9188 | 2.9188 | 0.000 |
| rise | 1.26 | 3 | settled at 6.05 ns | aborted at 21.52 ns | 0.513 | 2.020 | 0.512 | 2.024 | 2.7961 | 2.7961 | 0.000 |
| rise | 2.5 | 1 | settled at 5.09 ns | aborted at 22.89 ns | 0.594 | 2.671 | 0.590 | 2.672 | 2.5205 | 2.5205 | 0.000 |
| rise | 2.5 | 10 | settled at 15.60 ns | aborted at 22.90 ns | 1.229 | 2.160 | 1.198 | 2.161 | 6.4108 | 6.4108 | 0.000 |
| fall | 0.02 | 1 | settled at 2.04 ns | ended at 100.12 ns | 0.242 | 6.684 | 0.247 | 6.686 | 1.1513 | 1.1513 | 0.000 |
| fall | 0.02 | 10 | settled at 11.62 ns | aborted at 13.54 ns | 0.949 | 1.140 | 0.933 | 1.141 | 4.9973 | 4.9973 | 0.000 |
| fall | 0.1 | 4 | settled at 5.29 ns | aborted at 6.25 ns | 0.741 | 0.954 | 0.734 | 0.958 | 2.4521 | 2.4521 | 0.000 |
| fall | 0.17 | 3 | settled at 4.28 ns | aborted at 5.08 ns | 0.466 | 0.717 | 0.463 | 0.717 | 2.0334 | 2.0334 | 0.000 |
| fall | 0.33 | 1 | settled at 2.27 ns | aborted at 2.84 ns | 0.279 | 0.603 | 0.285 | 0.604 | 1.1911 | 1.1911 | 0.000 |
| fall | 0.33 | 10 | settled at 11.86 ns | aborted at 13.77 ns | 1.033 | 1.841 | 1.014 | 1.843 | 5.0371 | 5.0371 | 0.000 |
| fall | 0.64 | 4 | settled at 5.67 ns | aborted at 6.63 ns | 0.552 | 1.236 | 0.546 | 1.237 | 2.4936 | 2.4936 | 0.000 |
| fall | 1.26 | 3 | settled at 5.02 ns | aborted at 5.83 ns | 0.540 | 1.352 | 0.536 | 1.353 | 2.093 | 2.093 | 0.000 |
| fall | 2.5 | 1 | settled at 3.73 ns | aborted at 4.31 ns | 0.281 | 1.152 | 0.283 | 1.153 | 1.298 | 1.298 | 0.000 |
| fall | 2.5 | 10 | settled at 13.32 ns | aborted at 15.23 ns | 0.971 | 1.565 | 0.954 | 1.565 | 5.1439 | 5.1439 | 0.000 |

0 of the 20 points differ in delay by more than 0.5 % (shown in bold). The largest difference is 3.3e-05 %.
