# padrate

padrate characterises the IHP SG13G2 I/O pads (the kit's sg13g2_io library) from the kit's own transistor netlists
with ngspice, and writes the Liberty that OpenSTA and Yosys read. Every table value comes from padrate's own ngspice
runs. The kit's shipped Liberty is read for its header (thresholds, units, operating conditions, max_transition) and as
the reference that the results are compared with, never as a source of table values.

This release builds the five pads of the first release at the typical corner, typ_1p2V_3p3V_25C:

| cell | arc | timing_type | state |
|---|---|---|---|
| sg13g2_IOPadIn | pad to p2c | combinational | characterised; left out of the library, see below |
| sg13g2_IOPadOut4mA | c2p to pad | combinational | in the library |
| sg13g2_IOPadOut30mA | c2p to pad | combinational | in the library |
| sg13g2_IOPadTriOut16mA | c2p to pad | combinational | in the library |
| sg13g2_IOPadTriOut16mA | c2p_en to pad | three_state_enable | in the library |
| sg13g2_IOPadTriOut16mA | c2p_en to pad | three_state_disable | characterised; left out of the library, see below |
| sg13g2_IOPadInOut30mA | c2p to pad | combinational | in the library (full build) |
| sg13g2_IOPadInOut30mA | c2p_en to pad | three_state_enable | in the library (full build) |
| sg13g2_IOPadInOut30mA | c2p_en to pad | three_state_disable | characterised; left out of the library, see below |
| sg13g2_IOPadInOut30mA | pad to p2c | combinational | characterised; left out of the library, see below |

Every pin carries its capacitance where the kit writes one, and every output pad its max_capacitance. The arcs of
sg13g2_IOPadInOut30mA are written by the full build (`padrate build`); the CI sample writes that cell with its pins
and capacitances only, since its arcs repeat TriOut16mA's classes and its points cost 18.5 CPU s each on average
against 3.2 on TriOut16mA in the full build. padrate measures the electromigration currents of an output stage per
activation vector: the CI sample runs its output pads' events at 25, 85 and 125 C
(`reports/em_currents_typ_1p2V_3p3V_25C.md`), and the events of all five cells ran on the full build's store at 25 and
85 C (`reports/em_currents_typ_1p2V_3p3V_25C_full.md`), while -40, 0, 105, 125 and 150 C of the axis have not run
yet; their limits, frequency tables and written forms, the slow and fast corners, Verilog, SDF and the datasheet plots
are not built yet. `signoff/pending` lists each of them with its reason.

The full build of all five cells (`padrate build --workers 6`, run beside other simulations on an 8-core machine) ran
1804 timing points in 17196 CPU s and 3213 s, with no failed point (`reports/kit_median_typ_1p2V_3p3V_25C_full.md`).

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
    padrate em --temps 25      # simulate the stored build's electromigration events again, here at 25 C

A build prints one line per finished point with the count left. It writes:

| path | content |
|---|---|
| build/measurements/CORNER/ | every timing point and electromigration event with its recipe, gmin pair, attempts and deck hash (parquet), and the final grids |
| build/lib/padrate_CORNER.lib | the Liberty library |
| build/reports/CORNER/ | the kit median by arc class (Markdown, CSV and one histogram per class), the findings, and the electromigration currents (`em_currents.md`) |
| build/runs/workerN/ | each worker's run folder with its rendered decks |

The CI sample holds every arc of sg13g2_IOPadOut4mA, sg13g2_IOPadIn, sg13g2_IOPadOut30mA and sg13g2_IOPadTriOut16mA,
one cell of each arc class, on the kit's first, middle and last slews and loads, refined where interpolation misses.
sg13g2_IOPadInOut30mA repeats TriOut16mA's classes, so the sample writes it with its pin capacitances only, and its arcs
are built by `padrate build`.

The recipe completion survey runs every recipe at every gmin on the four corners of each arc's grid and writes
`reports/completion_CORNER.md`. `--cells` or `--arcs` narrow it, `--merge` keeps the report's rows of the other arcs,
and `--resume` keeps the points that an interrupted sitting stored:

    python3 -m padrate.survey --cells sg13g2_IOPadTriOut16mA --merge

Run padrate from the project's root, because it reads its bounds from `spec/accuracy.toml`. The number of worker
processes defaults to the cores of the machine (`--workers N`). A kit error (a missing cell, a garbled Liberty header,
an unknown corner) stops the build before anything is written.

## Test

    python3 -m pytest -q

The tests in `tests/test_build.py` judge the CI sample in `build/`. When `build/` lacks it, the suite runs `padrate
build --sample` first and shows its progress lines. Then run signoff:

    signoff run signoff/padrate.toml

CI (`.ci/run`) installs padrate, runs the tests (which build the sample), runs signoff, and prints
`signoff/pending`.
