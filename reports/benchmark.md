# Benchmarks

padrate runs its points in libngspice sessions, one per worker process, each of which loads a circuit once for many points. These benchmarks measure what that way costs against one ngspice process per point, and what the kit's own diode models cost against the corrected ones that the build uses. You get these figures with `python3 -m padrate.benchmark`, which took 1988 s of wall time; they were made with ngspice-45, one thread per run, on 8 cores with a load average of 12.8 at the start. Other jobs on the machine move the times by a few tens of percent from run to run.

## Session and process per point

This part compares two ways of running the same 20 timing points of sg13g2_IOPadOut4mA (arc c2p to pad, both edges, corner typ_1p2V_3p3V_25C, recipe alternate at gmin 1e-08, corrected diode models). The session way runs every point in one libngspice session that loads the circuit once. The process-per-point way runs a complete deck through `ngspice -b` for each point.

### Cost per point

| Way | Mean CPU s | Mean wall s | Mean simulated ns |
|---|---:|---:|---:|
| Session | 1.202 | 1.169 | 6.97 |
| Session, setup shared over the points | 1.238 | 1.205 | |
| Process per point | 11.993 | 12.096 | 101.08 |
| Ratio, process to session | 9.98 | 10.35 | |
| Ratio, process to session with setup | 9.69 | 10.04 | |

Starting the session and loading the circuit took 0.72 CPU s (0.73 wall s), which a worker pays once. A batch run that stops at 10 ps, which is only process start, deck load and operating point, took 0.41 CPU s (0.54 wall s), which every batch point pays.

The session stops a run as soon as the output has settled near its rail, by the stop rule of `_timing_run`. The batch runs go to a fixed stop time, the end of the input ramp plus 100 ns (100.1 to 103.2 ns here), which is the ceiling the session is given; a batch run ends earlier only when ngspice aborts it. No batch run aborted, so all 20 ran to their stop time.

### Memory

The session process peaked at 161 MB RSS and the largest batch child at 21 MB, against the project's limit of 2 GB per worker. The batch runs are started from a small launcher process, because Linux charges a child with its parent's peak RSS when the child starts a new program; started from the session process, every ngspice would have shown the session's figure.

### Points

| Edge | Slew ns | Load pF | Session run | Batch run | Session CPU s | Batch CPU s | Session wall s | Batch wall s | Session delay ns | Batch delay ns | Difference % |
|---|---:|---:|---|---|---:|---:|---:|---:|---:|---:|---:|
| rise | 0.02 | 1 | settled at 2.30 ns | ended at 100.12 ns | 0.556 | 9.354 | 0.555 | 9.361 | 1.314 | 1.314 | 0.000 |
| rise | 0.02 | 10 | settled at 12.82 ns | ended at 100.12 ns | 2.003 | 12.428 | 1.898 | 12.438 | 5.1988 | 5.1988 | 0.000 |
| rise | 0.1 | 4 | settled at 5.88 ns | ended at 100.22 ns | 1.083 | 8.735 | 1.071 | 8.785 | 2.6455 | 2.6455 | 0.000 |
| rise | 0.17 | 3 | settled at 4.79 ns | ended at 100.31 ns | 0.886 | 10.153 | 0.853 | 10.164 | 2.2453 | 2.2453 | 0.000 |
| rise | 0.33 | 1 | settled at 2.63 ns | ended at 100.51 ns | 0.603 | 13.100 | 0.590 | 13.308 | 1.4534 | 1.4534 | 0.000 |
| rise | 0.33 | 10 | settled at 13.16 ns | ended at 100.51 ns | 1.691 | 12.222 | 1.623 | 12.396 | 5.3382 | 5.3382 | 0.000 |
| rise | 0.64 | 4 | settled at 6.48 ns | ended at 100.90 ns | 1.280 | 12.212 | 1.252 | 12.337 | 2.9085 | 2.9085 | 0.000 |
| rise | 1.26 | 3 | settled at 6.01 ns | ended at 101.67 ns | 1.199 | 12.412 | 1.198 | 12.606 | 2.7865 | 2.7865 | 0.000 |
| rise | 2.5 | 1 | settled at 5.05 ns | ended at 103.22 ns | 1.052 | 12.946 | 1.055 | 13.125 | 2.5147 | 2.5147 | 0.000 |
| rise | 2.5 | 10 | settled at 15.57 ns | ended at 103.22 ns | 2.018 | 12.946 | 1.920 | 13.302 | 6.3995 | 6.3995 | 0.000 |
| fall | 0.02 | 1 | settled at 1.99 ns | ended at 100.12 ns | 0.523 | 12.640 | 0.513 | 12.827 | 1.1426 | 1.1426 | 0.000 |
| fall | 0.02 | 10 | settled at 11.57 ns | ended at 100.12 ns | 2.210 | 12.665 | 2.128 | 12.687 | 4.9702 | 4.9702 | 0.000 |
| fall | 0.1 | 4 | settled at 5.25 ns | ended at 100.22 ns | 0.759 | 12.147 | 0.764 | 12.205 | 2.4338 | 2.4338 | 0.000 |
| fall | 0.17 | 3 | settled at 4.23 ns | ended at 100.31 ns | 1.056 | 12.356 | 1.032 | 12.484 | 2.0174 | 2.0174 | 0.000 |
| fall | 0.33 | 1 | settled at 2.23 ns | ended at 100.51 ns | 0.306 | 12.819 | 0.322 | 12.864 | 1.1824 | 1.1824 | 0.000 |
| fall | 0.33 | 10 | settled at 11.81 ns | ended at 100.51 ns | 2.208 | 13.605 | 2.086 | 13.636 | 5.01 | 5.01 | 0.000 |
| fall | 0.64 | 4 | settled at 5.63 ns | ended at 100.90 ns | 0.700 | 12.155 | 0.700 | 12.211 | 2.4754 | 2.4754 | 0.000 |
| fall | 1.26 | 3 | settled at 4.98 ns | ended at 101.67 ns | 0.858 | 12.078 | 0.828 | 12.165 | 2.0771 | 2.0771 | 0.000 |
| fall | 2.5 | 1 | settled at 3.69 ns | ended at 103.22 ns | 0.898 | 11.420 | 0.912 | 11.506 | 1.2893 | 1.2893 | 0.000 |
| fall | 2.5 | 10 | settled at 13.27 ns | ended at 103.22 ns | 2.148 | 11.466 | 2.072 | 11.517 | 5.1167 | 5.1167 | 0.000 |

0 of the 20 points differ in delay by more than 0.5 % (shown in bold). The largest difference is 3.8e-05 %.

## Kit and corrected diode models

This part runs the same timing points and electromigration events twice, once with the kit's own diode models and once with the corrected ones, in which dantenna's area and perimeter diodes (darea and dperim) have tt = 0 in place of 700.9 ns. Every point and event runs the build's whole method from the default gmin: the recipes fast, alternate and loose at the default gmin, then the raised gmin pairs extrapolated to zero gmin. The timing points are 20 of each of sg13g2_IOPadOut4mA.c2p.pad and sg13g2_IOPadOut30mA.c2p.pad, half of them per edge, spread over the kit's grid. The events are 4 of sg13g2_IOPadOut30mA.01c2p, sg13g2_IOPadOut30mA.10c2p, sg13g2_IOPadOut4mA.01c2p, sg13g2_IOPadOut4mA.10c2p at the kit's first slew and middle load. Each side runs in a pool of its own with 2 workers, the kit's side first.

The CPU of a point or event is that of its worker process from the task to its record, which includes deck loads, operating points and, for an event, the run of the output's own capacitance. The run CPU is that of the transients alone, which is the figure the build stores. A task that is sent again after a hung run has the CPU of all its tries.

### Cost and completion

| Figure | Kit | Corrected |
|---|---:|---:|
| Timing points | 40 | 40 |
| Mean CPU s per timing point | 60.27 | 1.86 |
| Total CPU s of the timing points | 2410.70 | 74.58 |
| Mean run CPU s per timing point | 58.88 | 1.63 |
| Total run CPU s of the timing points | 2355.13 | 65.07 |
| Completed at the default gmin | 3 | 40 |
| Completed on the gmin ladder | 37 | 0 |
| Failed | 0 | 0 |
| Events | 4 | 4 |
| Mean CPU s per event | 113.00 | 3.01 |
| Total CPU s of the events | 452.00 | 12.02 |
| Mean run CPU s per event | 108.23 | 1.30 |
| Total run CPU s of the events | 432.90 | 5.19 |
| Completed at the default gmin | 0 | 4 |
| Completed on the gmin ladder | 2 | 0 |
| Failed | 2 | 0 |
| Pool wall s | 1662 | 59 |
| Load average at the pool's start | 12.3 | 16.7 |

On the timing points the kit's models took 32.3 times the CPU of the corrected ones. On the events the kit's models took 37.6 times the CPU of the corrected ones.

### CPU by arc and edge

| Cell | Edge | Points | Kit mean CPU s | Corrected mean CPU s | Ratio, kit to corrected |
|---|---|---:|---:|---:|---:|
| sg13g2_IOPadOut4mA | rise | 10 | 15.86 | 1.48 | 10.7 |
| sg13g2_IOPadOut4mA | fall | 10 | 48.05 | 1.12 | 42.7 |
| sg13g2_IOPadOut30mA | rise | 10 | 28.16 | 2.80 | 10.0 |
| sg13g2_IOPadOut30mA | fall | 10 | 149.00 | 2.05 | 72.6 |

### Gmin ladder

The points and events that completed on the ladder used these pairs, the lowest that completed.

| Diode models | Of | Pair S | Count |
|---|---|---|---:|
| kit | timing points | 1e-09/2e-09 | 3 |
| kit | timing points | 2e-09/4e-09 | 6 |
| kit | timing points | 5e-09/1e-08 | 25 |
| kit | timing points | 1e-08/2e-08 | 3 |
| kit | events | 5e-09/1e-08 | 2 |

### Timing points

| Cell | Edge | Slew ns | Load pF | Kit method | Corrected method | Kit CPU s | Corrected CPU s | Kit delay ns | Corrected delay ns | Difference % |
|---|---|---:|---:|---|---|---:|---:|---:|---:|---:|
| sg13g2_IOPadOut4mA | rise | 0.02 | 1 | 1e-09/2e-09 S, fast | default, fast | 2.63 | 1.33 | 1.3141 | 1.314 | -0.005 |
| sg13g2_IOPadOut4mA | rise | 0.02 | 10 | 1e-08/2e-08 S, fast | default, fast | 20.71 | 2.89 | 5.1995 | 5.1988 | -0.013 |
| sg13g2_IOPadOut4mA | rise | 0.1 | 4 | 5e-09/1e-08 S, fast | default, fast | 15.47 | 1.56 | 2.6459 | 2.6455 | -0.016 |
| sg13g2_IOPadOut4mA | rise | 0.17 | 3 | 2e-09/4e-09 S, fast | default, fast | 7.16 | 1.24 | 2.2454 | 2.2453 | -0.005 |
| sg13g2_IOPadOut4mA | rise | 0.33 | 1 | 1e-09/2e-09 S, fast | default, fast | 3.58 | 0.47 | 1.4535 | 1.4534 | -0.005 |
| sg13g2_IOPadOut4mA | rise | 0.33 | 10 | 1e-08/2e-08 S, fast | default, fast | 34.00 | 1.45 | 5.3389 | 5.3382 | -0.013 |
| sg13g2_IOPadOut4mA | rise | 0.64 | 4 | 5e-09/1e-08 S, fast | default, fast | 15.42 | 1.42 | 2.909 | 2.9086 | -0.015 |
| sg13g2_IOPadOut4mA | rise | 1.26 | 3 | 2e-09/4e-09 S, fast | default, fast | 10.36 | 1.08 | 2.7866 | 2.7865 | -0.004 |
| sg13g2_IOPadOut4mA | rise | 2.5 | 1 | 1e-09/2e-09 S, fast | default, fast | 6.16 | 1.06 | 2.5147 | 2.5147 | -0.003 |
| sg13g2_IOPadOut4mA | rise | 2.5 | 10 | 1e-08/2e-08 S, fast | default, fast | 43.07 | 2.27 | 6.4001 | 6.3995 | -0.010 |
| sg13g2_IOPadOut4mA | fall | 0.02 | 1 | 5e-09/1e-08 S, alternate | default, fast | 47.00 | 0.30 | 1.146 | 1.1425 | -0.307 |
| sg13g2_IOPadOut4mA | fall | 0.02 | 10 | 5e-09/1e-08 S, alternate | default, fast | 44.29 | 1.82 | 4.9783 | 4.9701 | -0.165 |
| sg13g2_IOPadOut4mA | fall | 0.1 | 4 | 5e-09/1e-08 S, alternate | default, fast | 46.36 | 0.88 | 2.4404 | 2.4337 | -0.275 |
| sg13g2_IOPadOut4mA | fall | 0.17 | 3 | 5e-09/1e-08 S, alternate | default, fast | 45.20 | 0.57 | 2.0232 | 2.0173 | -0.292 |
| sg13g2_IOPadOut4mA | fall | 0.33 | 1 | 5e-09/1e-08 S, alternate | default, fast | 45.95 | 0.36 | 1.1858 | 1.1823 | -0.295 |
| sg13g2_IOPadOut4mA | fall | 0.33 | 10 | 5e-09/1e-08 S, alternate | default, fast | 51.34 | 1.48 | 5.0181 | 5.0099 | -0.164 |
| sg13g2_IOPadOut4mA | fall | 0.64 | 4 | 5e-09/1e-08 S, alternate | default, fast | 49.70 | 1.22 | 2.4819 | 2.4753 | -0.268 |
| sg13g2_IOPadOut4mA | fall | 1.26 | 3 | 5e-09/1e-08 S, alternate | default, fast | 49.15 | 0.82 | 2.0829 | 2.077 | -0.282 |
| sg13g2_IOPadOut4mA | fall | 2.5 | 1 | 5e-09/1e-08 S, alternate | default, fast | 48.48 | 0.99 | 1.2927 | 1.2892 | -0.268 |
| sg13g2_IOPadOut4mA | fall | 2.5 | 10 | 5e-09/1e-08 S, alternate | default, fast | 53.08 | 2.81 | 5.1248 | 5.1166 | -0.161 |
| sg13g2_IOPadOut30mA | rise | 0.02 | 2 | default, fast | default, fast | 2.73 | 2.11 | 1.6632 | 1.6632 | -0.001 |
| sg13g2_IOPadOut30mA | rise | 0.02 | 30 | 5e-09/1e-08 S, fast | default, fast | 75.31 | 2.67 | 3.5379 | 3.5378 | -0.002 |
| sg13g2_IOPadOut30mA | rise | 0.1 | 18 | 2e-09/4e-09 S, fast | default, fast | 23.79 | 3.14 | 2.864 | 2.8639 | -0.001 |
| sg13g2_IOPadOut30mA | rise | 0.17 | 14 | 2e-09/4e-09 S, fast | default, fast | 36.73 | 2.33 | 2.6513 | 2.6513 | -0.001 |
| sg13g2_IOPadOut30mA | rise | 0.33 | 2 | default, fast | default, fast | 1.29 | 1.03 | 1.8028 | 1.8027 | -0.001 |
| sg13g2_IOPadOut30mA | rise | 0.33 | 30 | 5e-09/1e-08 S, fast | default, fast | 32.85 | 3.99 | 3.6774 | 3.6773 | -0.002 |
| sg13g2_IOPadOut30mA | rise | 0.64 | 18 | 2e-09/4e-09 S, fast | default, fast | 19.94 | 2.27 | 3.1271 | 3.1271 | -0.001 |
| sg13g2_IOPadOut30mA | rise | 1.26 | 14 | 2e-09/4e-09 S, fast | default, fast | 37.85 | 3.29 | 3.1927 | 3.1926 | -0.001 |
| sg13g2_IOPadOut30mA | rise | 2.5 | 2 | default, fast | default, fast | 1.70 | 2.10 | 2.8642 | 2.8641 | -0.001 |
| sg13g2_IOPadOut30mA | rise | 2.5 | 30 | 5e-09/1e-08 S, fast | default, fast | 49.42 | 5.11 | 4.7388 | 4.7387 | -0.001 |
| sg13g2_IOPadOut30mA | fall | 0.02 | 2 | 5e-09/1e-08 S, loose | default, fast | 132.57 | 1.31 | 1.4736 | 1.4706 | -0.201 |
| sg13g2_IOPadOut30mA | fall | 0.02 | 30 | 5e-09/1e-08 S, loose | default, fast | 124.27 | 2.56 | 3.0489 | 3.0431 | -0.191 |
| sg13g2_IOPadOut30mA | fall | 0.1 | 18 | 5e-09/1e-08 S, loose | default, fast | 147.24 | 2.28 | 2.4366 | 2.432 | -0.188 |
| sg13g2_IOPadOut30mA | fall | 0.17 | 14 | 5e-09/1e-08 S, loose | default, fast | 143.47 | 1.56 | 2.2347 | 2.2305 | -0.190 |
| sg13g2_IOPadOut30mA | fall | 0.33 | 2 | 5e-09/1e-08 S, loose | default, fast | 151.52 | 1.26 | 1.514 | 1.5111 | -0.190 |
| sg13g2_IOPadOut30mA | fall | 0.33 | 30 | 5e-09/1e-08 S, loose | default, fast | 142.64 | 2.22 | 3.0893 | 3.0835 | -0.185 |
| sg13g2_IOPadOut30mA | fall | 0.64 | 18 | 5e-09/1e-08 S, loose | default, fast | 156.59 | 1.80 | 2.4787 | 2.4744 | -0.175 |
| sg13g2_IOPadOut30mA | fall | 1.26 | 14 | 5e-09/1e-08 S, loose | default, fast | 156.53 | 2.35 | 2.2954 | 2.2916 | -0.169 |
| sg13g2_IOPadOut30mA | fall | 2.5 | 2 | 5e-09/1e-08 S, loose | default, fast | 173.52 | 2.43 | 1.622 | 1.6194 | -0.163 |
| sg13g2_IOPadOut30mA | fall | 2.5 | 30 | 5e-09/1e-08 S, loose | default, fast | 161.63 | 2.76 | 3.1971 | 3.1917 | -0.169 |

The difference is the corrected side's delay against the kit's. 0 of the 40 points differ by more than 1 % (shown in bold). The largest difference is 0.31 %.

### Electromigration events

| Vector | Temp C | Slew ns | Load pF | Kit method | Corrected method | Kit CPU s | Corrected CPU s | Kit pad charge pC | Corrected pad charge pC | Difference % |
|---|---:|---:|---:|---|---|---:|---:|---:|---:|---:|
| sg13g2_IOPadOut4mA.01c2p | 85 | 0.02 | 3 | failed | default, fast | 81.82 | 2.37 | failed | -9.90005 | no comparison |
| sg13g2_IOPadOut30mA.01c2p | 85 | 0.02 | 14 | failed | default, fast | 199.03 | 3.59 | failed | -46.2001 | no comparison |
| sg13g2_IOPadOut4mA.10c2p | 25 | 0.02 | 3 | 5e-09/1e-08 S, alternate | default, fast | 40.24 | 2.25 | 9.90002 | 9.90002 | 0.000 |
| sg13g2_IOPadOut30mA.10c2p | 25 | 0.02 | 14 | 5e-09/1e-08 S, loose | default, fast | 130.91 | 3.81 | 46.2001 | 46.2001 | 0.000 |

The difference is the corrected side's pad charge against the kit's. 0 of the 4 events differ by more than 1 % (shown in bold), and 2 could not be compared, since a side failed. The largest difference is 4.6e-05 %.

### Failures

| Diode models | Point or event | Reason |
|---|---|---|
| kit | sg13g2_IOPadOut4mA.01c2p slew 0.02 load 3 at 85 C | no recipe completed at the default gmin or on any gmin pair (runs: 24 stalled, 6 settled) |
| kit | sg13g2_IOPadOut30mA.01c2p slew 0.02 load 14 at 85 C | no recipe completed at the default gmin or on any gmin pair (runs: 24 stalled) |

## Electromigration blocks

Made by `python3 -m padrate.benchmark --part blocks --workers 1`, which took 129 s of wall time with ngspice-45 and a load average of 2.9 at the start; the other sections come from the run that the report's first paragraph names.

The event tasks of sg13g2_IOPadOut30mA.01c2p in blocks of one vector at one temperature, 24 events each at 25 C and -40 C, spread over its uniform event grid (`build.em_grid`). A worker keeps each block's circuit loaded, measures the output's own capacitance once a block and the state after the event once for each recipe and gmin the block uses, and sets each point's load, ramp, side inputs and hold again before its run.

### Profile

One block a temperature, run in one process as one worker runs it, with each part's process CPU taken by a wrapper around the function that does it (`--profile-child`); the store is the block's records written to parquet. A part called inside another, as the own capacitance's deck load, counts in its own column alone. Other is the task's CPU outside them.

| temperature (C) | events | completed | load | own capacitance | after state | transient | measurement | store | other | event task | task over its transients |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 25 | 24 | 24 | 0.031 | 0.002 | 0.001 | 1.441 | 0.002 | 0.0014 | 0.001 | 1.479 | 1.11 |
| -40 | 24 | 24 | 0.023 | 0.001 | 0.001 | 1.035 | 0.001 | 0.0005 | 0.000 | 1.063 | 1.13 |

Figures in CPU s per event; the transient column holds the whole call, with the reading of its vectors and the reset after a halted run, and the ratio takes the CPU of the transients alone as the build stores it.

### Blocks through the pool

The same 48 events through the build's pool on 1 worker took 65 s of wall time. Their event tasks took 61.7 CPU s and their transients 55.3 CPU s: a ratio of **1.12** against the target of 1.5 (`benchmark.block_ratio`).

## Event tasks before and after the event rule

The event rule now takes each pin's static currents off, keeps a window open until every output has settled and every current is past its last peak, and cuts each run where its stop rule fired. Its windows are longer, and its stop rule keeps each pin's current as it goes. The blocks above were run twice side by side with `python3 -m padrate.benchmark --part blocks --workers 1`, once on commit e29a5b5 (before) and once on the commit that brings the rule (after), each on a core of its own of the 8-core machine, with a load average of 2.9 at the start of both. Figures in CPU s per event.

| figure | before | after | after over before |
|---|---|---|---|
| event task, 25 C block | 1.293 | 1.479 | 1.14 |
| event task, -40 C block | 0.968 | 1.063 | 1.10 |
| transient, 25 C block | 1.263 | 1.441 | 1.14 |
| transient, -40 C block | 0.939 | 1.035 | 1.10 |
| event task through the pool, 48 events | 1.065 | 1.285 | 1.21 |
| event task over its transients, through the pool | 1.13 | 1.12 | |

This part was written by hand from the two runs' reports; the blocks section above is the after run's.
