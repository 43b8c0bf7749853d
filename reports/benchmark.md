# Session and process-per-point benchmark

This report compares two ways of running the same 20 timing points of sg13g2_IOPadOut4mA (arc c2p to pad, both edges, corner typ_1p2V_3p3V_25C, recipe alternate at gmin 1e-08). The session way runs every point in one libngspice session that loads the circuit once. The process-per-point way runs a complete deck through `ngspice -b` for each point. You get these figures with `python3 -m padrate.benchmark`; they were made with ngspice-45, one thread per run, on 8 cores with a load average of 6.2 at the start. Other jobs on the machine move the times by a few tens of percent from run to run.

## Cost per point

| Way | Mean CPU s | Mean wall s | Mean simulated ns |
|---|---:|---:|---:|
| Session | 0.679 | 0.668 | 7.01 |
| Session, setup shared over the points | 0.699 | 0.688 | |
| Process per point | 2.023 | 2.026 | 19.18 |
| Ratio, process to session | 2.98 | 3.03 | |
| Ratio, process to session with setup | 2.90 | 2.94 | |

Starting the session and loading the circuit took 0.40 CPU s (0.40 wall s), which a worker pays once. A batch run that stops at 10 ps, which is only process start, deck load and operating point, took 0.37 CPU s (0.37 wall s), which every batch point pays.

The session stops a run as soon as the output has settled near its rail, by the stop rule of `_timing_run`. The batch runs go to a fixed stop time, the end of the input ramp plus 100 ns (100.1 to 103.2 ns here), which is the ceiling the session is given; a batch run ends earlier only when ngspice aborts it. ngspice aborted 19 of the 20 batch runs with a time step too small, after the delay's crossings; the batch deck measures the delay in its control block, so these runs still give it.

## Memory

The session process peaked at 93 MB RSS and the largest batch child at 20 MB, against the project's limit of 2 GB per worker. The batch runs are started from a small launcher process, because Linux charges a child with its parent's peak RSS when the child starts a new program; started from the session process, every ngspice would have shown the session's figure.

## Points

| Edge | Slew ns | Load pF | Session run | Batch run | Session CPU s | Batch CPU s | Session wall s | Batch wall s | Session delay ns | Batch delay ns | Difference % |
|---|---:|---:|---|---|---:|---:|---:|---:|---:|---:|---:|
| rise | 0.02 | 1 | settled at 2.34 ns | aborted at 20.14 ns | 0.367 | 1.566 | 0.367 | 1.567 | 1.3199 | 1.3199 | 0.000 |
| rise | 0.02 | 10 | settled at 12.86 ns | aborted at 20.15 ns | 0.783 | 1.521 | 0.769 | 1.522 | 5.2102 | 5.2102 | 0.000 |
| rise | 0.1 | 4 | settled at 5.92 ns | aborted at 20.22 ns | 0.395 | 1.590 | 0.394 | 1.591 | 2.6557 | 2.6557 | 0.000 |
| rise | 0.17 | 3 | settled at 4.83 ns | aborted at 20.30 ns | 0.474 | 1.852 | 0.472 | 1.853 | 2.2549 | 2.2549 | 0.000 |
| rise | 0.33 | 1 | settled at 2.67 ns | aborted at 20.48 ns | 0.368 | 1.462 | 0.366 | 1.463 | 1.4592 | 1.4592 | 0.000 |
| rise | 0.33 | 10 | settled at 13.19 ns | aborted at 20.48 ns | 1.410 | 2.089 | 1.375 | 2.091 | 5.3495 | 5.3495 | 0.000 |
| rise | 0.64 | 4 | settled at 6.52 ns | aborted at 20.82 ns | 0.538 | 2.701 | 0.531 | 2.705 | 2.9188 | 2.9188 | 0.000 |
| rise | 1.26 | 3 | settled at 6.05 ns | aborted at 21.52 ns | 0.407 | 1.988 | 0.406 | 1.991 | 2.7961 | 2.7961 | 0.000 |
| rise | 2.5 | 1 | settled at 5.09 ns | aborted at 22.89 ns | 0.458 | 1.868 | 0.457 | 1.869 | 2.5205 | 2.5205 | 0.000 |
| rise | 2.5 | 10 | settled at 15.61 ns | aborted at 22.90 ns | 1.497 | 2.697 | 1.466 | 2.699 | 6.4108 | 6.4108 | 0.000 |
| fall | 0.02 | 1 | settled at 2.03 ns | ended at 100.12 ns | 0.250 | 7.628 | 0.254 | 7.645 | 1.1513 | 1.1513 | 0.000 |
| fall | 0.02 | 10 | settled at 11.63 ns | aborted at 13.54 ns | 1.285 | 1.627 | 1.258 | 1.628 | 4.9973 | 4.9973 | 0.000 |
| fall | 0.1 | 4 | settled at 5.30 ns | aborted at 6.25 ns | 0.817 | 1.465 | 0.803 | 1.466 | 2.4521 | 2.4521 | 0.000 |
| fall | 0.17 | 3 | settled at 4.28 ns | aborted at 5.08 ns | 0.656 | 1.215 | 0.647 | 1.218 | 2.0334 | 2.0334 | 0.000 |
| fall | 0.33 | 1 | settled at 2.27 ns | aborted at 2.84 ns | 0.339 | 1.161 | 0.340 | 1.167 | 1.1911 | 1.1911 | 0.000 |
| fall | 0.33 | 10 | settled at 11.86 ns | aborted at 13.77 ns | 0.726 | 2.383 | 0.710 | 2.391 | 5.0371 | 5.0371 | 0.000 |
| fall | 0.64 | 4 | settled at 5.68 ns | aborted at 6.63 ns | 0.708 | 1.415 | 0.698 | 1.418 | 2.4936 | 2.4936 | 0.000 |
| fall | 1.26 | 3 | settled at 5.03 ns | aborted at 5.83 ns | 0.362 | 1.350 | 0.361 | 1.352 | 2.093 | 2.093 | 0.000 |
| fall | 2.5 | 1 | settled at 3.73 ns | aborted at 4.31 ns | 0.395 | 1.169 | 0.392 | 1.174 | 1.298 | 1.298 | 0.000 |
| fall | 2.5 | 10 | settled at 13.32 ns | aborted at 15.23 ns | 1.336 | 1.715 | 1.303 | 1.716 | 5.1439 | 5.1439 | 0.000 |

0 of the 20 points differ in delay by more than 0.5 % (shown in bold). The largest difference is 3.3e-05 %.
