# padrate

padrate characterises the IHP SG13G2 I/O pads (the kit's sg13g2_io library) from the kit's own transistor netlists
with ngspice, and writes the Liberty that OpenSTA and Yosys read. Every table value comes from padrate's own ngspice
runs. The kit's shipped Liberty is read for its header (thresholds, units, operating conditions, max_transition) and as
the reference that the results are compared with, never as a source of table values.

This release builds the five pads of the first release at the typical corner, typ_1p2V_3p3V_25C:

| cell | arc | timing_type | state |
|---|---|---|---|
| sg13g2_IOPadIn | pad to p2c | combinational | characterised; left out of the library (Accuracy) |
| sg13g2_IOPadOut4mA | c2p to pad | combinational | in the library |
| sg13g2_IOPadOut30mA | c2p to pad | combinational | in the library |
| sg13g2_IOPadTriOut16mA | c2p to pad | combinational | in the library |
| sg13g2_IOPadTriOut16mA | c2p_en to pad | three_state_enable | in the library |
| sg13g2_IOPadTriOut16mA | c2p_en to pad | three_state_disable | characterised; left out of the library (Accuracy) |
| sg13g2_IOPadInOut30mA | c2p to pad | combinational | in the library (full build) |
| sg13g2_IOPadInOut30mA | c2p_en to pad | three_state_enable | in the library (full build) |
| sg13g2_IOPadInOut30mA | c2p_en to pad | three_state_disable | characterised; left out of the library (Accuracy) |
| sg13g2_IOPadInOut30mA | pad to p2c | combinational | characterised; left out of the library (Accuracy) |

Every pin carries its capacitance where the kit writes one, and every output pad its max_capacitance. padrate also
measures the electromigration currents of every cell per activation vector over the temperature axis of
`spec/em.toml`, takes each path's current limit from the kit's process specification and the pad layouts, and writes
the frequency limits as an ALF model and as Liberty electromigration groups on each output (the pad, and p2c of the
input pads). The slow and fast
corners, Verilog, SDF and the datasheet plots are not built yet. `signoff/pending` lists each of them with its
reason.

## The diode correction

padrate runs the kit's device models with one correction: dantenna's area and perimeter diodes get tt = 0 in place of
700.9 ns. With the kit's value, ngspice 45's time step collapses on hot rising pad edges, on the input stage's falling
pad edges and at the slow corner, under every recipe and gmin (`doc/dantenna_transit_time.md` reproduces it with plain
ngspice). The correction is carried by a netlist that padrate generates, `build/netlist/sg13g2_io.sp`: the kit's
sg13g2_io netlist in which each subcircuit that uses dantenna holds its own copy of it with the corrected cards, and
which ties the p substrate to ground. Every run loads the kit's model sections unchanged beside it, padrate's own
sessions, the benches and signoff's own runs alike. Every session reads tt back from each dantenna diode of the loaded
cell and stops unless every one reads its own side, and every stored point records the netlist that made it.
`padrate build --kit-models` runs the kit's unmodified models, with `build/netlist/sg13g2_io_kit.sp` (the kit's
netlist with the substrate tie alone).

Its measured effect, on the CI sample and the full build (`padrate build --sample` and `padrate build`, at commit
0891a17 with the kit's models, and with the correction the last full build before the refined event grid), on the benchmark (`python3 -m padrate.benchmark`, `reports/benchmark.md`) and by the gate (the signoff bench
`model_correction`, `reports/model_correction_typ_1p2V_3p3V_25C.md`):

| figure | kit's models | corrected |
|---|---|---|
| CI sample: timing points, CPU s | 244 points, 1848 CPU s, 154 of them started above the default gmin | 244 points, 548 CPU s, every one at the default gmin |
| CI sample: electromigration events completed, CPU s of their transients | 22 of 30, 1753 CPU s | 30 of 30, 61 CPU s |
| benchmark: CPU s per timing point by the build's whole method (40 points of Out4mA and Out30mA) | 60.3 | 1.86 |
| benchmark: CPU s per electromigration event (4 events) | 113, 2 failed | 3.0 |
| full build: timing points, CPU s | 1804 points, 17196 CPU s | 1804 points, 3211 CPU s, every one at the default gmin |
| full build: electromigration events completed, CPU s of their transients | 256 of 360 at 25 and 85 C, 24514 CPU s | 1240 of 1260 at all seven temperatures, 2813 CPU s |
| gate: worst delay or slew against the kit's, over 1 percent or 0.5 ps (23 points) | | 0.35 of the bound |
| gate: worst path peak, charge or squared-current integral against the kit's, over 1 percent (20 events) | | 0.69 of the bound |

The CPU figures were measured on an 8-core machine with other simulations running, so they are high by a few tens of
percent.

The bench `model_correction` is the one check that loads the kit's unmodified models. It runs in `signoff run` and
fails CI on a miss. `doc/method.md` (Diode models) gives the method and its limits.

## Install

You need a machine with the kit at `$PDK_ROOT/ihp-sg13g2`, ngspice 45 with its shared library (`libngspice.so`),
OpenSTA (`sta`), Yosys, pdftotext (Debian's poppler-utils) and Python 3.11. Install padrate and its Python packages,
the KLayout module among them, from the project's root:

    pip install .

The sign-off command `signoff` must be on the PATH too. It is the project's sign-off: only a run whose last line reads
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item stands on `signoff/pending`.

The verdict on the CI sample is SIGNOFF OPEN, so this release is not signed off. signoff's own delay and slew runs
load the generated netlist, and every arc passes them but six slews of sg13g2_IOPadTriOut16mA. signoff drives a
table's load index as external capacitance on the pad, while OpenSTA adds the three-state pad's own capacitance to the
net, so padrate characterises those tables at the index less that capacitance and signoff reads them 5.1 to 19.3
percent high. signoff's logic check also pulls a released pad too weakly for its own capacitance to reach 90 percent
of the rail in its window. Those items stand on `tool:` rows of `signoff/pending` with their figures, and the unseen
bench and `tests/test_release.py` stand in for them.

## Run

    padrate build              # characterise every built cell and write build/
    padrate build --sample     # the fixed CI sample: the kit's first, middle and last slews and loads
    padrate write              # rewrite the views from build/measurements without simulating
    padrate em --temps 25      # simulate the stored build's electromigration events again, here at 25 C

Run padrate from the project's root, because it reads its bounds from `spec/accuracy.toml` and `spec/em.toml`. Every
command, `padrate` and each `python3 -m padrate.X` alike but the density printout, which reads neither, first checks
both files against every key of the specification, and stops on a missing file, section or key, or a value of the wrong kind, with one line that names the file
and the key. The number of worker processes defaults to the cores of the machine (`--workers N`). A build prints one
line per finished point with the count left. A kit error (a missing cell, a garbled Liberty header, an unknown
corner), a diode file that the correction's rule does not match, or a store that mixes both diode models or two
netlists stops the run before anything is written.

| path | content |
|---|---|
| build/measurements/CORNER/ | every timing point and electromigration event with its recipe, gmin pair, attempts, diode models, deck hash and read-back temperature and load (parquet), the full build's probe events of the event grids (`em_probes.parquet`), the final grids, and the release playback's misses (`release_playback.json`) |
| build/lib/padrate_CORNER.lib | the Liberty library, with em_max_toggle_rate on each output whose cycle is written |
| build/alf/padrate_CORNER.alf | the ALF model: currents of every path and pin per event, and the frequency limits of each event and pad cycle |
| build/reports/CORNER/ | the kit median by arc class (Markdown, CSV and one histogram per class), the findings, the electromigration currents and frequency limits, and the reports of the signoff benches |
| build/reports/em_limits.md | each path's current limit, its binding cut and the cut's citation |
| build/netlist/ | the generated netlists: `sg13g2_io.sp` with the corrected diodes, `sg13g2_io_kit.sp` with the kit's |
| build/runs/ | each worker's run folder with its rendered decks |

The full build refines each electromigration vector's slews and loads from the kit's index where linear
interpolation misses at an interval's midpoint, and prints each vector's grid with its count of events before it runs
them. Once a grid's events have run, it halves each interval across which a pin's peak changes sign. Its events go to
the workers in blocks of one vector at one temperature.

The CI sample holds every arc of sg13g2_IOPadOut4mA, sg13g2_IOPadIn, sg13g2_IOPadOut30mA and sg13g2_IOPadTriOut16mA,
one cell of each arc class, on the kit's first, middle and last slews and loads with the loads below the first
(`doc/method.md`, Grids), refined where interpolation misses,
and the electromigration events of its output pads on the first two slews and loads of the event grid at 25, 85, 125
and 150 C, with an interval halved where a pin's peak changes sign across it.
sg13g2_IOPadInOut30mA repeats TriOut16mA's classes, so the sample writes it with its pin capacitances only.

More tools:

    python3 -m padrate.survey --store build # every recipe at every gmin on each arc's grid corners
    python3 -m padrate.benchmark            # session against process per point, kit's diodes against corrected,
                                            # and electromigration blocks (--part blocks alone)
    python3 -m padrate.correction --probe   # write the gate's fixed list from runs of the kit's models
    python3 -m padrate.limits               # print the electromigration limit report
    python3 -m padrate.density              # print the parsed current density rows
    python3 -m padrate.frequency            # print each pad cycle's toggle rate and binding conductor on the grid

The survey counts how often the points of each store given by `--store` still needed the gmin ladder, and
`--kit-models` runs it, like the build, with the kit's own diode models (report `completion_CORNER_kit.md`).

## Release check

CI judges the CI sample. Before a release, the same gates judge a full build of the corner, with these commands from
the project's root:

    padrate build --workers 6                   # the full build: 2 h 41 min on 6 workers, as measured
    python3 -m padrate.playback --release       # fresh events at points that no probe or grid point saw
    signoff run signoff/padrate.toml --only lock,logic,liberty,arcs,reference,spec

The release playback runs ten events a vector at each of 40, 95 and 131.25 C, off the grid in both axes, drawn with a
fixed seed, the last slew and load interval among them, by padrate's own models and netlist, and compares them with
the ALF model on the bounds of the bench `playback` (`build/reports/CORNER/playback_release.md`); it exits 1 on a
miss or a failed event. It stores the vectors and cycles that miss beside the build's events
(`build/measurements/CORNER/release_playback.json`) and writes the Liberty and ALF model again without them: a vector
leaves the ALF model with its cycle, and a cycle takes its pad's `em_max_toggle_rate` group with it. `padrate write`
keeps them out until the events are simulated again. signoff then runs every check of the CI configuration on the
full library but `rebuilt`, which compares the committed Liberty of the CI sample, and `faults`, which CI judges on the
sample; its benches unseen, playback and model_correction run on the full build. Its last line reads SIGNOFF PARTIAL
because of `--only` where every failed item stands on `signoff/pending`, and SIGNOFF FAIL where one does not. The kit median of the full build is in
`build/reports/CORNER/kit_median.md`, and `padrate write` leaves out any arc past its bound and prints it. A miss goes
on `signoff/pending` by name with its measured error.

The check ran on the release build of the typical corner (`reports/release_typ_1p2V_3p3V_25C.md`): 28,952 events on
the refined grids in 2 h 41 min on 6 workers. It was made before the loads below the kit's first index, so its
tables start at the kit's first load, and the bench unseen then ran no point below it. On its centres unseen reads
0.331 of its bound, and every written arc meets the kit median; signoff's arcs check fails on four slews of the three-state pads, for the
reason of the `tool:` rows on `signoff/pending`. Its electromigration model misses: the release playback finds five vectors past their bounds,
each a charge or squared-current integral of a supply whose net flow is small, and leaves them out with every output
cycle, so the full library holds no `em_max_toggle_rate` group, and signoff on it ends SIGNOFF FAIL. `signoff/pending`
lists each miss. The event rule has changed since that build: each pin's static currents are taken off, a window waits
for every output and for every current past its last peak, and every run is cut where its stop rule fired
(`doc/method.md`, Electromigration events). Its stored events are therefore stale until the next full build.

## Electromigration limits

A path's limit is the least over the cuts across the conductors it runs through. Each cut holds the whole path
current: the net's contacts on the clamp drains or sources, the vias of each layer between those contacts and the
pin, lines across the Metal2 straps that carry the pad current from the clamp fingers to the pad strip, the strip
itself, and each supply rail at the cell's edge. The straps get lines and Metal1 does not, because Metal1 in the
fingers carries its current up through the contacts and vias stacked along it. The density rows are read from the
kit's SG13G2 Process Specification, section 2.15, and hold for 11 years at 105 C. Black's equation with the inputs of
`spec/em.toml` moves them to other temperatures. `doc/method.md` (Electromigration limits) gives the rules and the
figures. On both 30 mA pads the eight 0.61 um Metal2 straps bind at 9.76 mA.

## Electromigration frequency limits

The frequency limit of a pad cycle adds, on every conductor, the charge of each path through it and of both edges of
the cycle, and takes the least over the conductors of limit over charge. Liberty's em_max_toggle_rate is twice that
cycle frequency in toggles per ns, over input_transition_time and total_output_net_capacitance, at 105 C (the
condition of the kit's density limits, `em_temperature_c` of `spec/em.toml`) or at the corner's temperature, whichever
is higher; the library's comment names it. The ALF model carries every temperature of the event grid, with the
currents of every path and pin (peak, average, absolute average and RMS, the last three at 100 MHz), each event's own
limit and the cycle's, in MHz. Each written value is evaluated from the interpolated charges and Black's factor, on
axes fine enough that linear interpolation stays within 1 percent. The bench `playback` runs fresh events at points
that no table saw and compares them with the ALF model read back. `doc/method.md` (Electromigration frequency limits)
gives the rules.

## Results

| report | content |
|---|---|
| `reports/kit_median_typ_1p2V_3p3V_25C.md`, `..._full.md` | median error against the kit's tables by arc class, CI sample and full build |
| `reports/unseen_typ_1p2V_3p3V_25C.md`, `..._full.md` | delays and slews at points that no table saw, against plain ngspice |
| `reports/em_currents_typ_1p2V_3p3V_25C.md`, `..._full.md` | electromigration currents per vector, path and pin, each pin's static currents before and after the event, and the points added where a peak changes sign |
| `reports/em_limits.md` | electromigration current limit of every path with its binding cut, every cut and the density rows |
| `reports/em_frequency_typ_1p2V_3p3V_25C.md` | conductors of every cell, and the pad cycle's limit with its binding conductor on the CI sample |
| `reports/playback_typ_1p2V_3p3V_25C.md` | the playback bench on the CI sample: worst ratio by cell, vector and figure |
| `reports/model_correction_typ_1p2V_3p3V_25C.md` | the diode correction against the kit's models |
| `reports/completion_typ_1p2V_3p3V_25C.md`, `..._kit.md` | completion of every recipe and gmin, corrected and kit diode models |
| `reports/benchmark.md` | CPU per point and per event, and per event in blocks against its transient |
| `reports/release_typ_1p2V_3p3V_25C.md` | the release check on the full build: event grids, playback at fresh points, unseen, kit median and signoff |

`lib/padrate_typ_1p2V_3p3V_25C.lib` is the CI sample's Liberty, written by `padrate build --sample`. The method and
its measured reasons are in `doc/method.md`, the design review's findings in `doc/design_review.rst`.

## Test

    python3 -m pytest -q

The tests in `tests/test_build.py` judge the CI sample in `build/`. When `build/` lacks it, the suite runs `padrate
build --sample` first and shows its progress lines. Then run signoff:

    signoff run signoff/padrate.toml

CI (`.ci/run`) installs padrate, runs the tests (which build the sample), runs signoff, and prints
`signoff/pending`.
