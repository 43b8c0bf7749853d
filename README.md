# padrate

padrate characterises the IHP SG13G2 I/O pads (the kit's sg13g2_io library) from the kit's own transistor netlists
with ngspice, and writes the Liberty that OpenSTA and Yosys read. Every table value comes from padrate's own ngspice
runs. The kit's shipped Liberty is read for its header (thresholds, units, operating conditions, max_transition) and as
the reference that the results are compared with, never as a source of table values.

This release builds two cells at the typical corner, typ_1p2V_3p3V_25C:

| cell | arc | state |
|---|---|---|
| sg13g2_IOPadOut4mA | c2p to pad, combinational | in the library |
| sg13g2_IOPadIn | pad to p2c, combinational | characterised; left out of the library, see below |

The other three cells of the release, the slow and fast corners, electromigration, Verilog, SDF and the datasheet
plots are not built yet. `signoff/pending` lists each of them with its reason.

## Install

You need a machine with the kit at `$PDK_ROOT/ihp-sg13g2`, ngspice 45 with its shared library (`libngspice.so`),
OpenSTA (`sta`), Yosys and Python 3.11. Install padrate and its Python packages from the project's root:

    pip install .

The sign-off command `signoff` must be on the PATH too. It is the project's sign-off: only a run whose last line reads
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item stands on `signoff/pending`.

## Run

    padrate build              # characterise every built cell and write build/
    padrate build --sample     # the fixed CI sample: the kit's first, middle and last slews and loads
    padrate write              # rewrite the views from build/measurements without simulating

A build prints one line per finished point with the count left. It writes:

| path | content |
|---|---|
| build/measurements/CORNER/ | every point with its recipe, gmin pair, attempts and deck hash (parquet), and the final grids |
| build/lib/padrate_CORNER.lib | the Liberty library |
| build/reports/CORNER/ | the kit median by arc class (Markdown, CSV and one histogram per class), and the findings |
| build/runs/workerN/ | each worker's run folder with its rendered decks |

Run padrate from the project's root, because it reads its bounds from `spec/accuracy.toml`. The number of worker
processes defaults to the cores of the machine (`--workers N`). A kit error (a missing cell, a garbled Liberty header,
an unknown corner) stops the build before anything is written.

## Test

    python3 -m pytest -q

The tests in `tests/test_build.py` judge the build in `build/`, so run `padrate build --sample` first. Then run
signoff:

    signoff run signoff/padrate.toml

CI (`.ci/run`) installs padrate, builds the sample, runs the tests and signoff, and prints `signoff/pending`.

## Method

Each arc is simulated with a straight input ramp whose 10 to 90 percent time is the table's input slew, so the ramp's
full length is the slew divided by 0.8. Delay runs from the input crossing its threshold to the output crossing its
own, and each crossing is taken against its own pin's supply (vdd for c2p and p2c, iovdd for pad). The thresholds are
the kit's (50 percent for delay, 10 and 90 percent for slew). Negative delays are written as measured.

ngspice runs through libngspice, one session per worker with `set num_threads=1`, and the circuit is loaded once for
many points. A run stops once the output is within 5 percent of its rail after the input ramp. The kit's pad diodes
make ngspice stall or abort at the default gmin on most pad edges, so each point is tried in this order:

1. The recipes fast, alternate and loose at the default gmin. The first that settles gives the value.
2. Otherwise, pairs of raised gmin, from 1e-9 and 2e-9 S upward, each with the recipes in order, extrapolated
   linearly to zero gmin. The lowest pair that completes is used, because the delay is linear in gmin only below
   about 2e-9 S.
3. A point that fails every attempt is recorded as failed and never given a value, and its arc is left out.

| recipe | options |
|---|---|
| fast | `method=gear` |
| alternate | `method=gear reltol=4e-3 vntol=1e-5 abstol=1e-11` |
| loose | `method=gear reltol=1e-2` |

A run that reaches 50,000 accepted time points, or whose last 300 accepted points advance less than 0.1 ps each on
average, is a stall and is halted. `reports/completion_typ_1p2V_3p3V_25C.md` gives the completion of every recipe and
gmin on the grid corners of each arc.

The base grid is the kit's own index. The load axis is extended until the output transition of some input slew
reaches the pin's max_transition inside the grid, and intervals are split where the simulated midpoint misses linear
interpolation by more than half the bound (5 percent or 2 ps, the larger). max_capacitance is the least load at which
any input slew's transition reaches max_transition.

Pin capacitance is the charge into the pin over its swing for a slow ramp, at the default gmin. The pad pin of
sg13g2_IOPadIn is swept between 5 and 95 percent of iovdd, because the pad's diodes stall ngspice near either rail.
The c2p pin uses a 0.5 ns ramp with the pad loaded by 10 pF, so the run ends before the gate driver reaches iovdd.

## Accuracy

The written tables are compared with the kit's sg13g2_io tables at the kit's grid points. An arc whose median error in
any of its four tables passes 25 percent is left out of the library whole, because OpenSTA rejects a timing group that
lacks one of its tables, and it is listed in `signoff/pending` with its measured error. The pad to p2c arc is left out
for this reason: its rise delay is negative on slow pad ramps, because the receiver trips near 0.6 V, while the kit's
table is flat near 0.08 ns. The figures of the CI sample are in `reports/kit_median_typ_1p2V_3p3V_25C.md`.

signoff's own delay runs stall on these cells at the default gmin, so the bench `unseen` (`python3 -m
padrate.unseen`) stands in for them. It runs plain ngspice with signoff's models and netlist at the centre of every
grid rectangle of every written table, with a recipe other than the one that made the neighbouring table points where
one completes, and prints the worst error over its bound (`worst_ratio`) and the count of outputs that do not settle
to the value of Liberty's function (`function_mismatches`).
