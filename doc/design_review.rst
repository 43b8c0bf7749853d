Design review findings
======================

padrate characterises the IHP SG13G2 I/O pads from the kit's own transistor netlists with ngspice and writes Liberty.
The five pads of the first release are built at typ_1p2V_3p3V_25C, with their combinational, three-state enable and
disable, and pad to p2c arcs; the CI sample writes sg13g2_IOPadInOut30mA with its pins and capacitances only, and the
full build (``padrate build``) its arcs. The electromigration currents, limits and frequency tables are written as an
ALF model and as Liberty electromigration groups. Verilog, SDF, the pad ring, the slow and fast corners and the
remaining planted faults come later. A finding whose part comes later reads "not built yet", and where ``signoff/pending``
has a row that keeps the part open, the cell names that row so that you can follow it there.

The first table holds the twelve findings of the design review of the architecture and its two lesser findings. The
severity is the one that review gave. Where the measurements on this kit differ from the numbers in the plan, the row
gives the project's measured figures. A test is named by file and function, and a run by the command that makes it.
The second table holds the four cases of the second review (issue 4).

Findings of the design review of the architecture
-------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 24 7 37 28

   * - No.
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run that covers it
   * - 1
     - OpenSTA adds a three-state pad pin's own capacitance to the net. A table whose load axis already holds it
       flags a legal load just under max_capacitance and misses report_dcalc by 12 percent.
     - high
     - The load axis is the net capacitance as OpenSTA counts it. A table point of load C on the pad of
       sg13g2_IOPadTriOut16mA or sg13g2_IOPadInOut30mA is simulated with an external capacitor of C less the pad's
       written rise_capacitance (rising edges) or fall_capacitance (falling edges), measured with the driver off.
       The Out4mA and Out30mA pads are output-only and carry no written capacitance, so their points are simulated
       with the load itself. max_capacitance is written on the same axis.
     - tests/test_three_state.py::test_load_axis_on_both_sides reads the sample library into OpenSTA, sets a load of
       2 pF on the TriOut16mA pad and finds report_dcalc's load to be 2 pF plus the written pad capacitance, and
       finds every stored point of that pad's arcs simulated with the table load less the same capacitance.
       tests/test_build.py holds the same subtraction on every stored point. Not built yet: report_check_types at
       0.98 and 1.02 times max_capacitance (max_capacitance:report_check_types) and report_dcalc against own runs
       (checks:report_dcalc).
   * - 2
     - OpenSTA's write_path_spice decks of the ring fail on supply port names and missing subcircuits. They tie
       c2p_en to 0 V so the pad never switches, carry no port load or measures, and abort at 1.43 ns.
     - high
     - Not built yet: the deck repair step (checks:path_spice).
     - Not built yet: the repair on a committed fixture deck and the 10 percent path comparison.
   * - 3
     - The EM limit of the Out30mA pad taken from its narrowest drawn width and from one clamp finger's strap makes
       every frequency table 15 to 25 times too low. Via rows have no width at all.
     - high
     - Each path's limit is taken at cuts across it: each strap a line crosses by its own width's rule, contacts and
       vias by count times the per-cut limit, and the least cut binds (``padrate/limits.py``, reports/em_limits.md).
       The 30 mA pads bind at eight 0.61 um Metal2 straps, 9.76 mA at 105 C.
     - tests/test_limits.py::test_via_count_by_region_query_equals_extraction counts the Out30mA pad net's Via3 by
       extraction, on the route and by a plain region query; test_binding_straps_by_a_plain_region_query crosses the
       binding straps with no connectivity.
   * - 4
     - A toggle taken as a full cycle and MHz written as Liberty's toggles per ns make em_max_toggle_rate 500 times
       too permissive and halve the EM leg of max_capacitance.
     - medium
     - A toggle is one transition, a pad cycle holds one rising and one falling event, and Liberty's
       em_max_toggle_rate is 2 f / 1000 toggles per ns with f the cycle limit in MHz (``frequency.toggle_rate``).
       Not built yet: the EM leg of max_capacitance (max_capacitance:em).
     - tests/test_em_frequency.py::test_liberty_entry_by_hand computes the 30 mA pad's entry at 0.02 ns and 2 pF
       from the stored vss charge and the two Via1 cuts that bind there, within 0.5 percent. The fault
       ``khz_as_mhz`` of signoff/padrate.toml writes kHz as MHz, and that test catches it in ``signoff run``.
   * - 5
     - The p2c output reaches 1.2 ns near 0.8 pF, far past the kit's last load of 0.24 pF, and Out4mA at the slow
       corner passes 1.2 ns at its first load. With no crossing in the grid, max_capacitance would be clamped or
       extrapolated.
     - high
     - The load axis is extended, above the last load or below the first, until for both edges some input slew's
       transition crosses max_transition inside the grid. On this kit p2c extends to about 1.3 to 1.6 pF. A grid
       with no crossing after six added loads is an error. max_capacitance is the least crossing load over every
       input slew, about 1.19 pF for the Out4mA pad in the committed Liberty sample. The pad to p2c arc is left out
       of the library on its kit median, so its max_capacitance is not written.
     - tests/test_tables.py::test_no_crossing_in_the_row, test_least_crossing_without_any,
       test_extension_above_the_last_load and test_extension_below_the_first_load.
       tests/test_library.py::test_max_capacitance_without_a_crossing. Not built yet: Out4mA at the slow corner
       (corner:slow_1p08V_3p0V_125C).
   * - 6
     - Linear interpolation of EM frequency tables reads 7 to 27 percent high along the load axis and 1.5 to 3 times
       high between temperatures, because the limit goes as 1/C and exponentially in 1/T.
     - high
     - Every written frequency is evaluated from the charges interpolated on the measured grid and Black's factor,
       never interpolated between simulated limits. The written axes are halved until linear interpolation at every
       midpoint, cell centres included, is within 1 percent (``frequency.written_axes``); the CI sample's worst is
       0.494 percent (reports/em_frequency_typ_1p2V_3p3V_25C.md).
     - The bench ``playback`` compares every cycle's and vector's frequency limit, from fresh events at off-grid slews,
       loads and temperatures a quarter into each interval, with the ALF model (reports/playback_typ_1p2V_3p3V_25C.md).
       The faults ``em_temperature_reversed`` and ``em_temperature_reversed_order`` reverse every table along
       temperature. The playback's frequency row catches the first at its off-centre temperatures, and the product
       check tests/test_em_frequency.py::test_every_alf_limit_falls_with_temperature catches the second.
       tests/test_frequency.py holds the written axes' halving just past 1 percent.
   * - 7
     - Falling pad edges fail every recipe at half the grid corners, every pad run aborts 20 to 25 ns after the input
       edge at the clamp gate diode, and Out4mA at the slow corner with 10 pF stalls under every recipe.
     - high
     - A timing run stops once the output is within 5 percent of its rail after the input ramp (SETTLE_SHARE), not 1
       percent as planned, because the kit's pad diodes abort falling runs once the pad is within 1.5 to 2 percent of
       iovss, after the last slew threshold. A run is a stall when it reaches POINT_LIMIT accepted points, or when
       STALL_POINTS accepted points advance less than MIN_STEP each on average. That catches the step collapse seen
       on this kit, about 0.2 fs a point at the default gmin. The alternate recipe keeps the default sparse solver
       instead of KLU, because switching a loaded circuit to KLU and back crashed libngspice with segfaults after
       "KLUnumeric object is NULL". A run that accepts no time point for HANG_CPU seconds of CPU is halted as hung,
       since the count rules never see it (survey and build runs of the 16 and 30 mA pads were seen to spin for over
       an hour in one time step), and a session whose hung run does not end on the halt is replaced by a fresh
       worker. Every deck ties the p substrate (``sub!``, the bulk of the kit's rppd resistors, which the netlist
       declares no global for) to ground; while it floated, the input path's operating point was singular and some
       runs of sg13g2_IOPadInOut30mA at raised gmin hung in it (``tests/test_ngspice.py::test_substrate_is_tied``).
       The four corners of each arc's grid run the whole ladder first, and the other points of an arc and edge
       where fewer than half of the corners completed at the default gmin start at the lowest pair that a corner
       completed at.
       An electromigration event stops when its window closes (``measure.window_closed``, README section
       Electromigration events), tested in ``tests/test_em.py`` and against the whole event in
       ``tests/test_em_window.py``; a pin's static level there is its operating point before the edge or in the
       state after it, at the run's own gmin, and each event's figures take both off. The output pin's current is its load capacitor's, since a 0 V source
       in series with the load stalled every rising input-stage event at the slowest slew.
     - tests/test_ngspice.py::test_count_limit, test_collapse_before_the_count_limit,
       test_collapse_just_below_min_step, test_stop_above and test_stop_below. The completion report
       reports/completion_typ_1p2V_3p3V_25C.md, written by ``python3 -m padrate.survey``, gives each recipe's
       completion on the grid corners of each arc and edge, the three-state and bidirectional pads included. Not
       built yet: the report at the slow and fast corners.
   * - 8
     - A gmin of 1e-8 S adds gmin times tt of false diffusion capacitance to every kit diode, 28 fF (17.5 percent) on
       the TriOut16mA pad, and raises the DC iovdd current from 0.49 nA to 297 nA.
     - medium
     - Each point is tried at the default gmin first, and where that fails, a gmin pair is extrapolated to zero. The
       delay is not linear in gmin on this kit. The input pad's fall delay moves about 4.8 ps per nS near zero and
       0.2 ps per nS at 2e-8 S, so the planned pair of 1e-8 and 2e-8 S missed default-gmin runs by up to 14 ps, three
       times a fifth of the bound. The pairs now start at 1e-9 and 2e-9 S and step up only where a pair fails
       (GMIN_PAIRS). On the CI sample the worst error against default-gmin runs is 0.41 of a fifth of the bound.
       Capacitance runs use the default gmin only. The IOPadIn pad is swept between 5 and 95 percent of its swing,
       since the diodes stall near the rails, and c2p takes a 0.5 ns ramp with the pad loaded by 10 pF. The signoff
       configuration sets no gmin.
     - tests/test_build.py::test_zero_gmin_extrapolation_against_default_runs and
       tests/test_build.py, whose capacitance test reads the second-ramp comparison of every driver-off pad of the
       sample from its findings. Not built yet: leakage.
   * - 9
     - ``tool:`` rows on signoff's timed-out arcs items leave four of five cells OPEN with exit 0, and a stand-in
       using padrate's own recipe would only check padrate against itself.
     - medium
     - Each built cell has a ``[[cell]]`` entry with ``bench = "unseen"`` in signoff/padrate.toml. The bench
       (padrate/unseen.py) includes ``$SIGNOFF_HEADER`` and ``$SIGNOFF_NETLIST`` and runs plain ngspice at the centre
       of every grid rectangle, so each point lies off the grid in both axes, the last intervals included. It tries
       first the recipes that the neighbouring table points did not use. The ``tool:`` rows padrate:arcs:... in
       signoff/pending keep the item open. An arc left out of the library has no written table for the bench to
       check. The bench has its own deck for each procedure (the enable deck with its hold, the disable deck with its
       probe and pull), takes the load of a three-state pad less its written capacitance, and counts a pad that does
       not settle to c2p when enabled, or whose current does not fall away when disabled, as a function mismatch. It
       skips the runs that the build tried on the arc and edge and that never completed there, and ends a batch run
       after RUN_CPU seconds of CPU, since some operating points of the bidirectional pad never return.
     - ``signoff run signoff/padrate.toml`` in .ci/run, whose spec rows unseen_timing and unseen_function fail on a
       miss. tests/test_tables.py::test_cell_centers for the choice of points, and tests/test_unseen.py for the load
       offset, the deck of each arc and the function rules.
   * - 10
     - Two output pads at 1,296 points and 18 s a point take 3.2 hours on two workers, and two stalled signoff arcs
       sessions add 30 minutes, so CI cannot end within 60 minutes.
     - high
     - CI builds the sample (``padrate build --sample``), the kit's first, middle and last slews and loads, 3
       by 3, plus the points that the load extension and refinement add, for Out4mA, IOPadIn, Out30mA and every
       arc of TriOut16mA. InOut30mA repeats TriOut16mA's arc classes and the sample writes it with its pin
       capacitances only; the full build writes its arcs. An arc whose base grid already misses the kit median
       is not refined. Views are written from the measurement store alone. The unseen bench stands in for
       signoff's arcs sessions. The sample runs its output pads' electromigration events at 25, 85 and 125 C. Not
       built yet: the fault copies.
     - A run of .ci/run under ``taskset -c 0,1``, which prints its own wall time. The figure belongs to the issue's
       closing note, not to this table.
   * - 11
     - ngspice 45 runs two threads per run even with OMP_NUM_THREADS=1 (194 percent CPU) and is 28 percent slower per
       point when every core is busy.
     - medium
     - Each session issues ``set num_threads=1`` before it loads anything, and ``Session.threads()`` reads the value
       back. The unseen bench's decks set it too.
     - tests/test_ngspice.py::test_one_thread
   * - 12
     - The release build at the typical corner takes 3.5 to 4.4 hours on 8 cores, not under 2.
     - medium
     - The early stop is built, and the build stores its CPU and wall seconds beside the final grids. reports/benchmark.md
       puts a point run in one session at 0.68 CPU s against 2.0 s for the same point by ``ngspice -b``. The grid
       corners of each arc run the whole gmin ladder, and the arc's other points start at the lowest pair that a
       corner completed at, which took the CI sample from 6356 to 2038 CPU s on the same grids. A build of the four
       built cells took 1128 points, 5566 CPU s and 1026 s on 8 workers. The bidirectional pad is not in it: its
       points take one to two minutes each, and a build with it was stopped. The release build of all five cells
       with the refined event grid (``padrate build --workers 6``, commit 5d0b308) took 2 h 41 min on 6 workers and
       54,362 CPU s, 28,952 grid events among them at 1.58 CPU s an event (budget:release_build,
       reports/release_typ_1p2V_3p3V_25C.md). Not built yet: the reuse of 25 C runs for EM.
     - reports/kit_median_typ_1p2V_3p3V_25C_full.md gives the points, CPU seconds, wall time and workers of the
       build, read from its store by ``padrate write``.
   * - lesser
     - Icarus annotates nothing from an SDF triple whose typical field is empty, and says nothing about it.
     - lesser
     - Not built yet: ``write_sdf -include_typ`` (views:sdf_ring).
     - Not built yet: the SDF read back in OpenSTA and in Icarus with ``-gspecify``.
   * - lesser
     - OpenSTA's SDF carries no disable delays, so transitions to Z need their delay from elsewhere.
     - lesser
     - Not built yet: c2p_en to pad entries with six values, and the specify blocks of the Verilog model
       (views:sdf_ring, views:verilog).
     - Not built yet: the Icarus test that states which delay a transition to Z takes.

Cases of the second review
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 40 56

   * - No.
     - Case
     - Status
   * - 1
     - Electromigration limits are judged for each edge alone, while a shared conductor carries the charge of every
       path and both edges of a pad cycle.
     - Built. Every conductor adds the charge of each path through it and of both events of a pad cycle before the
       comparison, and the Liberty rate and the ALF cycle limit come from that sum (``padrate/frequency.py``).
       tests/test_frequency.py::test_summed_cycle_meets_the_specification_where_edge_by_edge_does_not holds the case:
       0.1 toggles per ns, where the edge-by-edge rule gives 0.2.
   * - 2
     - The accuracy gates judge only the CI sample, so a full build's other points go unjudged.
     - Run at the typical corner: the release check (README, Release check) ran the release playback, the unseen
       bench, the kit median and signoff on the release build of the corner (reports/release_typ_1p2V_3p3V_25C.md).
       Its timing meets the gates; its electromigration model misses in five vectors, which are left out with every
       output cycle. Still open on the checks:release_gates row for that verdict and for the slow and fast corners.
   * - 3
     - The 0.05 mA allowance of the current playback can let a table of zeros pass where the path currents are small.
     - Built. The playback bench judges charge and squared-current integral within 5 percent with no floor on every
       path and pin, and keeps 0.05 mA for peak current only. Every average, absolute-average and RMS table of the ALF
       model states its reference frequency (tests/test_em_frequency.py). The fault ``average_as_peak`` writes each
       average current as the peak, and the playback's peak row catches it.
   * - 4
     - OpenSTA's SDF overwrites the disable delays of the three-state pads.
     - Not built yet. The views:sdf_ring row asks for c2p_en to pad entries with six values, so that the disable
       tables set 0 to Z and 1 to Z.

Findings of the review of the diode model correction
----------------------------------------------------

The kit's dantenna diode carries a transit time of 700.9 ns on its area and perimeter models, and with it ngspice's
time step collapses on hot rising pad edges, on the input stage's falling pad edges and at the slow corner. padrate
therefore runs dantenna's area and perimeter diodes with tt = 0, held to the kit's own models by an accuracy gate. A
review of that change reported four faults and a lesser one.

.. list-table::
   :header-rows: 1
   :widths: 4 26 7 35 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - 1
     - A corrected diode file added after the kit's diode section is ignored, since ngspice 45 keeps the first
       definition of a model and warns only of the subcircuit, so ``showmod`` still reads tt = 7.009e-7. A corrected
       file found by name on ngspice's sourcepath would apply to every run, the kit side of the gate included.
     - high
     - The correction is no longer made on the model files. ``padrate/netlist.py`` writes
       ``build/netlist/sg13g2_io.sp``, the kit's netlist with a nested dantenna holding darea and dperim at tt = 0 in
       each subcircuit that uses it, and every run loads the kit's model sections unchanged beside it. Every session
       reads each dantenna diode's tt back by device and stops unless every one reads its own side.
     - tests/test_netlist.py::test_each_session_reads_its_side_by_device loads each netlist on its own side and on the
       other one, which stops; test_corrected_netlist_adds_only_the_nested_diodes_and_the_tie and
       test_kit_netlist_adds_only_the_tie compare both netlists with the kit's line by line.
   * - 2
     - The playback bench would load the kit's models through signoff's header, and at 100 C a rising Out4mA event
       aborts with them, so the playback gate and the reversed-temperature fault could not run.
     - high
     - Every bench judges the written model: it includes signoff's header, which loads the kit's model sections, and
       signoff's netlist, the generated one, and stops unless that netlist holds the text that the store was simulated
       with (``unseen.same_netlist``). Only the gate loads the kit's models, through the kit side's netlist.
     - The playback bench in ``signoff run`` runs its events at 40, 95 and 131.25 C
       (reports/playback_typ_1p2V_3p3V_25C.md); each bench run reads tt back by device
       (tests/test_unseen.py::test_one_disable_run).
   * - 3
     - The gate's electromigration events named vectors that the kit's models never complete (the pad-falling
       events of the input stage), so "where those complete" would have been a silent skip.
     - medium
     - The gate's events are a fixed list (``signoff/model_correction_points.toml``) written by ``python3 -m
       padrate.correction --probe`` from runs of the kit's models. The input stage's falling pad events, and any
       vector with no event that the kit completes, are compared over the window that both runs reach, and the report
       says so: the kit's runs of sg13g2_IOPadIn's falling event closed their windows with 5.40 to 6.44 percent of
       vss's charge left to the remainder by the session's history, against a bound of 5.5. An arc or vector with no point stands
       in the list as not judged, with its reason, and never counts as agreeing.
     - The gate's report (``reports/model_correction_typ_1p2V_3p3V_25C.md``) and
       tests/test_correction.py::test_kit_point_that_does_not_complete_never_agrees.
   * - 4
     - The gate's kit reference had no error bound: extrapolations from 1e-8 and 2e-8 S missed default-gmin runs by
       up to 14 ps, more than the gate allows.
     - medium
     - The gate's timing points stand on the list only where the kit's value comes from the default gmin or the pair
       1e-9 and 2e-9 S. The build runs every grid corner again by a second recipe and fails it where the two differ by
       more than 0.5 percent, and where it completes at the default gmin also extrapolates it from the lowest pair
       that completes (``characterize.check_point``).
     - tests/test_build.py::test_zero_gmin_extrapolation_against_default_runs and
       test_two_recipes_agree_on_the_grid_corners on the CI sample; the probe's reference checks in the head of the
       fixed list.
   * - 5
     - The user guide said that the tt = 0 copy still stalls rising Out4mA events at 85 C at 2e-9 and 4e-9 S, which
       plain decks of that event contradict.
     - low
     - The event was run again with the project's own deck, and the guide now says what that run gave.
     - The CI sample's event sg13g2_IOPadOut4mA.01c2p at 85 C (reports/em_currents_typ_1p2V_3p3V_25C.md).

Findings of the review of the corrected netlist
-----------------------------------------------

A later review read the plan after signoff's ``[library] netlist`` key was found, with the refined electromigration
grid and the other corners, ran short ngspice cases and read signoff's help. All five findings held. The first and the
last are built here; the second, third and fourth belong to the refined electromigration grid and the other corners,
which are not built yet.

.. list-table::
   :header-rows: 1
   :widths: 4 26 7 35 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - 1
     - With signoff's own arcs on, five TriOut16mA slews fail by 5.1 to 8.8 percent, because signoff puts the load
       index on the pad as external capacitance while OpenSTA adds the pin's 0.1586 pF, and no release can pass
       while they stand.
     - serious
     - ``[library] netlist`` names the generated netlist and the ``[[cell]]`` bench stand-ins are gone, so signoff's
       own logic and arcs run on every cell. The five items stand on ``tool:`` rows of ``signoff/pending`` with both
       readings, and the unseen bench reads the tables as OpenSTA does. The verdict is SIGNOFF OPEN, and the user
       guide says so. signoff's logic check of a released pad stands on two more ``tool:`` rows: its fixed 56.8 kohm
       pull reaches 79 and 65 percent of the swing on the 0.16 and 0.23 pF pads in its window, against 90.
     - signoff's arcs check in ``signoff run``: 33 of 38 items pass, the five failures are the listed slews.
       ``python3 doc/load_convention.py`` gives 326.7 ps at 0.8418 pF against the table's 326.7 ps, and 358.3 ps at
       1 pF as signoff reads. tests/test_release.py stands in for the logic items.
   * - 2
     - Three corners in CI at 14.5 to 22 CPU s an electromigration event would pass 60 minutes.
     - serious, partly held
     - The slow and fast corners join CI only while CI measures under 45 minutes on 2 cores. The release-grid cost
       was profiled on blocks of 24 events of the 30 mA pad at 25 and -40 C before and after the blocks were built:
       the event task took 2.3 to 2.8 CPU s, 1.13 to 1.16 times its transient, and through the pool at commit
       5c631aa 2.36 CPU s an event, so the 14.5 s was not reproduced. The corners are not built yet
       (``corner:slow_1p08V_3p0V_125C``, ``corner:fast_1p32V_3p6V_m40C``).
     - CI wall time on 2 cores in each closing note; the profile table in doc/method.md (Events in blocks, and their
       cost) and the benchmark's blocks section.
   * - 3
     - Splitting the electromigration grid by the frequency limit (1/C) and bisecting gives about 2,800 to 3,100
       events a vector against 1,386 on the uniform grid.
     - serious
     - The frequency limit is left out of the split test, and a missed interval is divided once into the fewest
       equal-ratio parts that a power law says will do (``build.refine_em``, ``tables.interval_parts``). The Out30mA
       rising vector's own division gives 22 slews by 12 loads, 1,848 events over seven temperatures against 1,386
       on the uniform grid, and its cycle's shared grid 2,016.
     - tests/test_em_grid.py (1/slew divides the first interval into 6, a linear figure divides none, a midpoint
       just past and just inside half the bound, unequal misses in both orders, a failed or empty probe stops with
       its name); the count in doc/method.md (The event grid).
   * - 4
     - ``reset`` after a stall reverts ``option temp`` and altered loads, so the rest of a block of events would run
       at 27 C and at the deck's load under the block's labels.
     - minor as planned
     - Block constants go in the rendered deck, every point's settings are applied again before each run, and the
       temperature and load are read back from the load capacitor and stored; a run that reads back another fails
       (``em.read_back``).
     - tests/test_em_blocks.py::test_the_point_after_a_stalled_run_reads_back_its_own_temperature_and_load.
   * - 5
     - Nested diodes are named ``d.xout.xnclamp.d.xdgate.d1``, ``showmod`` takes no nested model name, the kit's
       darea stays loaded at 7.009e-7, and a deck that keeps its own sub! tie beside the netlist's has two parallel
       0 V sources.
     - minor
     - Every session lists the loaded cell's dantenna diodes from ``listing e`` and reads tt back with ``showmod``
       device by device, on both sides. The kit side loads ``build/netlist/sg13g2_io_kit.sp``, the kit's netlist with
       the tie alone, and no deck or bench ties sub! itself.
     - tests/test_netlist.py::test_each_session_reads_its_side_by_device (six diodes of Out4mA on each side, and each
       netlist refused on the other side) and test_one_substrate_source_in_every_deck.

Findings of the review of the event rule
----------------------------------------

The first release build of the typical corner missed the release playback on five vectors. Probes of those points
found a window that closed before the bidirectional pad's receiver switched, net charges that cross zero smoothly, and
static current integrated with the event. The event rule now takes each pin's static currents off, keeps the window
open until every output has settled and no current rises, and cuts every run where its stop rule fired. What is left
out of the views on a miss follows with the next full build. A later review read that plan and reported two serious
faults and three minor ones, all of which held on reading.

.. list-table::
   :header-rows: 1
   :widths: 4 24 7 37 28

   * - No.
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run that covers it
   * - 1
     - One failed event (the falling input pad event at 613 accepted points, one of about 1,600 of its vector) still
       leaves out the whole vector with its event limit, its cycle limit and the pad's Liberty group, and a tail fit
       that reaches across a peak was a new way to fail.
     - serious
     - A fit that would reach across a peak now means that the window is still open, so the run goes on until its
       point limit (``measure.past_last_peak``, used by ``measure.window_closed`` and ``measure.exponential_tail``).
       Leaving out a failed inner index of a vector's axes, in place of the vector, is not built yet
       (``em_release:`` rows of ``signoff/pending``).
     - tests/test_em.py (test_past_the_last_peak, a current just inside and just past the rise share,
       test_rc_event_with_a_rising_supply_at_its_end_stays_open); the failed inner and end points with the next full
       build.
   * - 2
     - The history test passes whatever the code does when nothing in the block stalls or falls back, and the 606
       and 613 point runs cannot be replayed, since the store keeps no session history.
     - serious
     - The cause is a race: the stop rule fires in ngspice's thread while the main thread polls before ``bg_halt``,
       so further points entered the figures. Every run's vectors are now cut at the point where its stop rule fired
       (``ngspice.Session.transient``), timing runs too, and the stored count is that point's.
     - tests/test_em_repeat.py::test_event_is_repeated_bit_for_bit (the falling input pad event at 1.905 ns, 0.144
       pF and -40 C and a rising Out30mA event at 0.33 ns, 4 pF and 85 C, alone and after other events of their
       vectors, at the poll's normal rate and slowed tenfold: the same count and bit-equal figures);
       tests/test_ngspice.py::test_run_cut_where_its_stop_rule_fired (a timing stop with the main thread's look
       slowed to 50 ms ends at the first point past its level).
   * - 3
     - The whole-event comparison held vdd's -0.09 fC net charge of Out4mA at 115 C to 0.5 percent of itself, while
       two runs that end at different times differ by the static current times the difference.
     - minor
     - Both runs take the same static currents off, and net charges are held to 0.5 percent of their pin's charge
       magnitude.
     - tests/test_em_window.py::test_window_against_the_whole_event (a fixed list of eleven events) and
       test_longer_window_moves_the_figures_by_less_than_their_bound.
   * - 4
     - A cycle limit left out keeps the EM leg of its pad's max_capacitance, which comes from that limit.
     - minor
     - Not built yet: the electromigration leg of max_capacitance is not written (``max_capacitance:em``).
     - A test with a left-out cycle whose EM leg binds and one whose slew leg binds, with that leg.
   * - 5
     - The plan said that peak, magnitude and RMS are what a current flowing both ways is held to, while supply paths
       are held to average current and the limits add the net charge that the model leaves out.
     - minor
     - Not built yet: net charges whose table holds both signs are still written (``em_release:`` rows of
       ``signoff/pending``).
     - The ALF comment, read back in a test, with that rule.

Faults found by later checks
----------------------------

Each row is a fault that a check found after the reviews, with its fix.

.. list-table::
   :header-rows: 1
   :widths: 45 55

   * - Fault
     - Fix
   * - Tables began at the kit's first load, and below it OpenSTA's straight line read Out30mA's rise slew at 0.02 pF
       98 percent high.
     - Loads added below that index down to 1 fF (``build.below_loads``); the bench unseen runs points there.
   * - vss's peak of TriOut16mA's disable changed mechanism inside the sample's first slew interval, 1.08 times the
       bound at 0.0235 ns, and the playback judged no pin's peak.
     - Every pin's peak is judged, and an interval where a peak changes sign is halved (``build.split_em``).
