# How padrate measures


Each arc is simulated with a straight input ramp whose 10 to 90 percent time is the table's input slew, so the ramp's
full length is the slew divided by 0.8. Delay runs from the input crossing its threshold to the output crossing its
own, and each crossing is taken against its own pin's supply (vdd for c2p, c2p_en and p2c, iovdd for pad). The
thresholds are the kit's (50 percent for delay, 10 and 90 percent for slew). Negative delays are written as measured.

Each measurement has its deck template and the module that runs it under `padrate/decks/`:

| module and deck | arcs | measured |
|---|---|---|
| `delay.py`, `delay.sp.j2` | combinational, three_state_enable | delay and slew of the output voltage |
| `disable.py`, `disable.sp.j2` | three_state_disable | delay and fall time of the pad-pin current |
| `capacitance.py`, `capacitance.sp.j2` | every input pin, and the three-state pads with the driver off | charge over swing |

The generated netlist (see Diode models) ties the p substrate to ground once, with `.global sub!` and the source
`vsub`. The kit's netlist names the substrate `sub!` inside its subcircuits, as the bulk terminal of its rppd resistors
(the secondary protection in the input path of sg13g2_IOPadIn and sg13g2_IOPadInOut30mA), and declares no global, so
each instance's `sub!` would float: the operating point is then singular, ngspice falls back to a transient operating
point, and some runs at raised gmin never return from it. `tests/test_ngspice.py` shows the singular operating point of
the input pad's deck on a netlist with the tie cut, and none with it. No deck or bench ties the substrate itself,
because a second tie is a second 0 V source in parallel and the operating point fails, and a test finds exactly one
`sub!` source in every rendered deck with its netlist.

## Diode models

padrate loads the kit's device models of the corner with one correction. The kit's antenna and ESD diode dantenna
carries a transit time tt = 700.9 ns on its area and perimeter models (darea and dperim), while its partner dpantenna
carries 1 ps, and its model card says that it is made for reverse bias. In ngspice 45 its breakdown parameters (ibv =
3.458e-7 A, not scaled by area at level 1, and nbv = 48.9) give a negative computed breakdown voltage, so the breakdown
formula covers the whole reverse range and hands over to the forward formula at -3 n Vt with a step in current (a
factor of 152 at 25 C and 612 at 85 C). The diffusion charge steps with it, and a junction that has to cross the step
stalls the transient. On a rising Out4mA edge at 85 C into 3 pF, the darea junctions of the pad's DCN diode stop at -3 n
Vt and the time step falls below 1e-15 s, so the run reaches 2.29 ns in about 200 CPU s, where the same deck with tt = 0
finishes 10 ns in 2 CPU s (`doc/dantenna_transit_time.md`, which reproduces the step and the stall with plain ngspice).
With the kit's models, rising pad edges at 85 and 125 C, the input stage's falling pad edges at every temperature and
every Out30mA run at the slow corner stall under every recipe and gmin pair.

So dantenna's area and perimeter diodes run with tt = 0. In reverse bias, the range the model is made for, that removes
a diffusion charge of at most about 1e-15 C per diode together with its step, and nothing in the pads forward-biases
these diodes in any measured event.

The correction is carried by a netlist that padrate generates, never by the model files, so every run loads the kit's
model sections of the corner unchanged. `padrate/netlist.py` writes two netlists from the kit's sg13g2_io netlist:

| netlist | content | loaded by |
|---|---|---|
| `build/netlist/sg13g2_io.sp` | the kit's subcircuits, each one that instantiates dantenna holding its own nested `.subckt dantenna` with local darea and dperim cards at tt = 0 and the kit's dcorner card, and the substrate tie | padrate's sessions, the unseen and playback benches, signoff's own runs and the corrected side of the gate |
| `build/netlist/sg13g2_io_kit.sp` | the kit's subcircuits and the substrate tie | the kit side of the gate, `padrate build --kit-models` |

ngspice resolves a nested subcircuit and its models ahead of the global ones, so only the cells see the corrected
diodes. Six subcircuits instantiate dantenna (the secondary protection, the DCN diode and the four NMOS clamps).
The nested cards are copied from the kit's `diodes.lib` by a rule that must match exactly one card each of darea,
dperim and dcorner, and one numeric tt on the first two; a missing, doubled or garbled card stops the run with the text
found. Each netlist begins with a comment that says it is generated, by `padrate.netlist`, from which kit files, and
`tests/test_netlist.py` compares each with the kit's line by line and finds only the nested definitions, the tie and
that comment. A corrected model card added after the kit's section would not do: ngspice 45 keeps the first definition
of a model and ignores a later one.

ngspice names a nested device by its own path (the clamp gate diode of Out4mA is `d.xdut.xnclamp.d.xdgate.d1` under
the nested definition and `d.xdut.xnclamp.xdgate.d1` under the kit's), and `showmod` takes device names but not a
nested model's name, while the kit's global darea card stays loaded at tt = 7.009e-7 in every session. So every
session lists the loaded cell's dantenna diodes from its expanded listing (`listing e`), reads tt back for each with
`showmod DEVICE : tt`, and stops unless every one reads its side (0 corrected, 7.009e-7 kit). On Out4mA that is six
diodes: the area and perimeter diodes of the clamp gate and of the DCN diode's two fingers. The unseen bench, which
runs batch ngspice, lists each cell's diodes once and reads them back in every run's log.

Every stored point records its side and the netlist it was simulated with, by name and content hash
(`sg13g2_io.sp@409f91eea134` on this kit), and `padrate write` stops on a store whose points lack either field, mix
two, or record a netlist other than the one that the kit's files give now. The unseen and playback benches stop
unless signoff's netlist holds the text that the store was simulated with, so they judge the written model on the very
netlist it was made from.

The netlist and the corrected copies of the diode files that padrate loaded up to commit d8edf4d give the same numbers.
One timing point (c2p rising at 0.3 ns into 3, 10, 5 and 10 pF) and one electromigration event (the c2p rising vector
at 0.3 ns, 85 C, the same loads) of each output pad were run both ways through the build's worker pool, at d8edf4d and
with the netlist: the largest relative difference was 8e-14 on a delay or slew and 2.6e-9 on any figure of an event.

signoff's own logic and arcs runs load the kit's model sections from their header and this netlist by the `[library]`
key `netlist`, so they judge the written model as padrate made it. The three-state pad tables stand on `tool:` rows:
signoff drives a table's load index as external capacitance, while OpenSTA adds the pad's own written capacitance to
the net and padrate characterises those tables at the index less that capacitance. padrate's own deck reproduces
signoff's reading at the full index within 0.2 percent and the table at the index less the pin capacitance within 0.8
percent (for example 358.3 ps and 326.7 ps on the enable fall at 330 ps and 1 pF, against the table's 326.7 ps;
`python3 doc/load_convention.py` on the CI sample's build prints all five items). The unseen bench, which reads the
tables as OpenSTA does, stands in for those items. signoff's logic check of a released pad stands on `tool:` rows too:
it pulls the pad with a fixed 56.8 kohm for 14.1 ns, which charges the 0.16 pF of TriOut16mA and the 0.23 pF of
InOut30mA only to 79 and 65 percent of the swing, where it asks for 90. `tests/test_release.py` stands in: a released
pad with the same pull follows the curve of its written capacitance within 0.6 percent of the swing and settles within
0.3 percent of either rail.

The bench `model_correction` (`python3 -m padrate.correction`) is the one check that loads the kit's unmodified
models. It holds the correction to them within `[model_correction]` of `spec/accuracy.toml` on a fixed list of points
at the typical corner, `signoff/model_correction_points.toml`, which `python3 -m padrate.correction --probe` writes from
runs of the kit's models:

| kind | points | kit side | corrected side |
|---|---|---|---|
| timing | the grid corners of every arc of the CI sample whose kit value comes from the default gmin or the lowest gmin pair (1e-9 and 2e-9 S), both edges | that stage and recipe alone | the build's method, with the kit's recipe first |
| electromigration | one event of every vector of every cell at 25 C that the kit's models complete | the stage and recipe it completed at | the build's method |
| electromigration, no kit event | the input stage's falling pad events, and any vector whose events the kit completes nowhere | one run at the default gmin to where it stops | one run, cut at the same time |

Extrapolations from 1e-8 and 2e-8 S missed default-gmin runs by up to 14 ps, more than the gate allows, so the timing
points are held to the two lowest stages. The input stage's falling pad events are compared over the window that both
runs reach, whatever the kit completes: its runs of them end at the receiver's secondary-protection diode, or closed
their windows on points accepted past the stop rule (sg13g2_IOPadIn's at 0.12 ns and 0.24 pF left 5.40, 5.51 and 6.44
percent of vss's charge to the remainder in three sessions, against the 5.5 that fails an event, and failed one CI run
of the gate). Since windows wait for p2c and for every current past its last peak, the kit's models complete none of
the candidates of the bidirectional pad's enable with c2p low (at 0.02 ns and 10 pF its runs at 5e-9 and 1e-8 S abort
at 4.35 and 5.68 ns, before the window closes), so the probe lists that vector over the window both runs reach too.
Delays and slews must agree within 1 percent or 0.5 ps, the larger, and the peak,
charge and squared-current integral of each path that the event activates, on the pin that carries it alone, within 1
percent of the kit's figure or of the event's largest kit path figure of the same kind, the larger. Every pin of each
event is compared the same way in the report, where it gates nothing: on sg13g2_IOPadIn's rising pad event the input
pin's squared-current integral differs by 1.1 percent, where the kit's value comes from the pair 1e-9 and 2e-9 S and
moves 1.5 percent to the next pair while the corrected one moves 1e-7 (a listed miss, model_correction:input_pin). A point that the kit's models do not complete counts as a failure of the gate,
never as agreement, and an arc or vector with no point stands in the list as not judged, with its reason. The bench
prints `timing_worst_ratio`, `em_worst_ratio`, `kit_incomplete` and `corrected_incomplete`, held by binding spec rows,
and writes `build/reports/CORNER/model_correction.md`.

## Convergence

ngspice runs through libngspice, one session per worker with `set num_threads=1`, and the circuit is loaded once for
many points. A run stops once the output is within 5 percent of its rail after the input ramp, and a disable run once
the pad current is below 10 percent of its value before the edge. Each point is tried in this order:

1. The recipes fast, alternate and loose at the default gmin. The first that settles gives the value.
2. Otherwise, pairs of raised gmin, from 1e-9 and 2e-9 S up to 2e-8 and 3e-8 S, each with the recipes in order,
   extrapolated linearly to zero gmin. The lowest pair that completes is used, because the delay is linear in gmin
   only below about 2e-9 S.
3. A point that fails every attempt is recorded as failed and never given a value, and its arc is left out.

| recipe | options |
|---|---|
| fast | `method=gear` |
| alternate | `method=gear reltol=4e-3 vntol=1e-5 abstol=1e-11` |
| loose | `method=gear reltol=1e-2` |

With the corrected diodes every timing point of the CI sample completes at the default gmin with the fast recipe, so
the ladder stays as a fallback. Two checks hold it. The four corners of each arc's grid are run again by the next
recipe at their stage, and a corner fails where the two recipes differ by more than 0.5 percent in delay or slew. A
corner that completes at the default gmin is also extrapolated from the lowest gmin pair that completes, and the worst
error of those extrapolations against the default-gmin values must lie under a fifth of the arc bound
(`tests/test_build.py`).

The stop rule is judged in ngspice's background thread as each time point is accepted, while the main thread looks
every 0.5 ms before it sends `bg_halt`, so ngspice goes on accepting points in between: 0 to 72 of them on the falling
input pad event at 1.905 ns, 0.144 pF and -40 C, and 0 to 3 on a rising Out30mA event at 4 pF and 85 C (measured).
Those points once entered the figures and the window's check, and the same event took 606 accepted points in one
build and 613 in another. So every run's vectors are cut at the point where its stop rule fired, and the figures, the
window's check and the stored count use those points alone. Both events above then give the same count and bit-equal
figures alone and after other events of their vectors, with the main thread's look at its normal rate and slowed
tenfold (`tests/test_em_repeat.py`).

A run that reaches 50,000 accepted time points, or whose last 300 accepted points advance less than 0.1 ps each on
average, is a stall and is halted. A run that accepts no point for 60 s of CPU is taken as hung. Its worker is
replaced, since libngspice does not halt inside an operating point, and the point goes on without that run, as do the
other points of its arc and edge. `reports/completion_typ_1p2V_3p3V_25C.md` gives the completion of every recipe and
gmin on the grid corners of each arc.

The four corners of each arc's grid run first. Where fewer than half of them completed at the default gmin, the other
points of that arc and edge start at the lowest gmin pair that a corner completed at, with the recipe that completed
there most often tried first, and the stages below it are tried last.

## Grids

The base grid is the kit's own index, with loads added below the kit's first load so that every legal load, down to
a pad with nothing on it, lies inside the table. The part of the first load outside the pin's own capacitance is
halved three times, and the least load is 0.001 pF outside it (`build.below_loads`). On a three-state pad that
capacitance is the larger of its rise and fall values, since OpenSTA adds it to the net (Pin capacitance). An
unloaded pad of either kind therefore lies about 1 fF below the table. Near zero load the driver's own edge sets the output slew, and the straight
line through the kit's first two loads, which OpenSTA would carry on below them, misses it. At 0.02 pF that line reads
Out30mA's rise_transition as 0.384 ns against 0.194 ns in ngspice, 19.6 times the bound (the bench unseen of commit
94d1c24 on the CI sample built at commit 39fa7d3). The load axis is then extended until the output transition of some input slew
reaches the pin's max_transition inside the grid, and intervals are split where the simulated midpoint misses linear
interpolation by more than half the bound (5 percent or 2 ps, the larger). An arc whose base grid already misses the
kit median is not refined, because it is left out. max_capacitance is the least load, over the pin's combinational
and enable arcs and every input slew, at which the transition reaches max_transition. A disable arc sets no load
limit, since its transition is a current's fall and not the pad's slew.

## Pin capacitance

Pin capacitance is the charge into the pin over its swing for a slow ramp, at the default gmin, because a raised gmin
adds gmin times the diodes' transit time of false diffusion capacitance. The pads of sg13g2_IOPadIn,
sg13g2_IOPadTriOut16mA and sg13g2_IOPadInOut30mA are swept with the driver off between 5 and 95 percent of iovdd, since
the pad's diodes stall ngspice near either rail, and each is compared with a second simulation at a 10 ns ramp. The
c2p and c2p_en pins use a 0.5 ns ramp with the pad loaded by 10 pF, so the run ends before the gate driver reaches
iovdd.

## Electromigration events

The electromigration currents follow the cell method of the ALF tutorial (slides "EM rules for cells (1 of 2)" and "(2
of 2)"): the current paths of each output stage are listed, an orthogonal set of input events (vectors) activates
every path, and each path's currents are measured for each event. `padrate/vectors.py` holds the paths and vectors,
`padrate/decks/em.py` with `em.sp.j2` runs one event, and `padrate/currents.py` turns the stored figures into currents
and the report `reports/em_currents_typ_1p2V_3p3V_25C.md`.

| path | conductor | taken on |
|---|---|---|
| charge | iovdd pin to pad pin through the PMOS clamp | the pad pin, rising pad edges |
| discharge | pad pin to iovss pin through the NMOS clamp | the pad pin, falling pad edges |
| short circuit | iovdd to iovss through both clamps | iovss on a rising pad edge, iovdd on a falling one |
| gate drive | iovdd to vss through the level shifter that pulls the PMOS clamp's gate low | vss, rising pad edges |
| core supply | vdd pin through the level shifters' inputs and the gate decode | vdd, every event of an output stage |
| p2c stage | vdd and vss through the input stage, to the p2c pin | the p2c pin, pad events with the driver off |

The vectors are each cell's input events that move the pad or p2c: `(01 c2p -> 01 pad)` and `(10 c2p -> 10 pad)` with
the driver enabled; on the three-state pads c2p_en 01 and 10, each with c2p high and with c2p low; and `(01 pad -> 01
p2c)` and `(10 pad -> 10 p2c)` with the driver off. The report's table shows which paths each vector activates, and
`tests/test_em.py` fails if a path of a cell is activated by none of its vectors or two vectors name one event.

How the paths are separated: every pin's current is taken from its own element. The four supplies, the input and the
side inputs each have a source, and the output pin's current (pad, or p2c on the input stage) is its load
capacitor's own current, which ngspice saves as `@cload[i]`. A 0 V source in series between the output pin and its
load would carry the same current, but it changes the circuit's matrix: with it every
rising IOPadIn event at 3.5 ns stalled 0.5 ns into its ramp under every recipe up to 3e-8 S, where the timing run of
the same point, without it, completes with the loose recipe at 1e-8 S. Each path is taken on the pin that carries it alone, never as the difference of two pin charges: on a
rising Out30mA edge iovdd carries the load's charge and the gate drive's, while the pad pin carries the load's alone
and vss the gate drive's alone. Each pin's own figures are stored and reported too, since the limits apply to
conductors. Currents are into the cell.

An event runs until its window closes. After the input ramp, every output of the cell must be within 5 percent of its
swing from its final rail: the pad, and on the bidirectional pad p2c too, since its receiver follows the pad (the
timing runs use the same share, because the pad's DCN diode aborts falling runs within 1.5 to 2 percent of iovss).
Every pin's current must be back at a static level, within 0.1 percent of its peak from zero, or within 0.1 percent of
the peak of its change from its operating-point value before the edge or from the operating point of the state after
it (the inputs at their final levels, the hold open, at the run's own recipe and gmin), or else past its last peak and
no larger than twice its displacement current. A pin's displacement current is the output pin's present current times
the output's own capacitance to that pin's rail over the load, which is what that pin carries while the pad settles.
The carrying supply's current (iovdd on a rising pad, iovss on a falling one) must be within 1 percent of the output's
peak from the output's. This is a share of the peak, not of the present current, because a 30 mA pad settles within 2.5
ns on 2 pF while its gate drive and short-circuit currents take 10 ns to decay (a rising Out30mA event at 0.02 ns,
loose recipe at 1e-8 S, as in `tests/test_em_window.py`).

A current is past its last peak where the exponential tail's fit, from the latest point at twice its last magnitude,
spans a stretch on which the magnitude never fell more than 1 percent below the last one. A current that has turned
and rises again keeps the window open, and so does one that never stood at twice its last value, so the run goes on.
Only a run that reaches its point limit or its 50 ns window fails. Two rules of the earlier window let the
bidirectional pad's enable with c2p low close at 2.5 ns on loads of 5.2 pF and above, before the receiver switched:
vdd at 58 uA and rising passed a displacement share of 15 percent of the pad's 1.55 mA, and its tail was then fitted
back to the input edge's pulse. Its squared-current integral read 13.1e-18 A^2 s at 5.2 pF against 9.86e-18 for the
whole event.

Each pin's static current is taken off before its charge, charge magnitude and squared-current integral are
integrated: the value of the state before the edge (the run's first point, its operating point) up to the input's 50
percent crossing, and that of the state after it from there on. Both are stored with the event by pin
(`PIN.static_before`, `PIN.static_after`) and listed in the currents report. Without this, vdd of a rising Out30mA
event at 139.4 C, which carries 19 nA before the edge and 37 nA after it, added about 0.3 fC over its 8 ns window to a
net charge of -8.6 fC, so the stored charge depended on where the window closed. The peak is the pin's own current,
static part included, since the conductor carries it.

The charge still to move at the window's end is added, the output's remaining distance to its rail times: the
external load, out of the output pin; the output's own capacitance to each other pin's rail, out of that pin; and the
load with the own capacitance to every rail but the carrying supply's, in from the carrying supply (the share to its
own rail circulates inside the cell). The squared-current integrals of the output, the carrying supply and every pin
not yet at a static level get the tail of an exponential fitted past the pin's last peak. The own capacitance is the
driven output's at its final rail: before its runs, each event that ends on a rail holds the output there by a
source, with the inputs at their levels after the edge, and reads the small-signal current of every source at 1 MHz
(`padrate/decks/own_capacitance.py` with `own_capacitance.sp.j2`), at the event's temperature. It depends on the
vector and the temperature alone, so each worker measures it once for each and reuses it over the slews and loads,
which keeps the event's circuit loaded between events. On the CI sample's 40 events at 25 C this took the run on two
workers from 122 to 84 s (`padrate em --temps 25 --workers 2` on copies of the sample's store, each beside a CI run on
two other cores), with figures within 0.03 percent of each other. The output's source
gives the whole (its imaginary part over the angular frequency; the driver's conductance is the real part), and each
supply, input and the substrate's tie the part to its rail; the parts add up to the whole within 0.1 percent. On the
driven 30 mA pad at its high rail, 0.30 of its 0.48 pF goes to vss, through the clamps' gate overlaps and the level
shifters that hold both gates low, 0.12 to iovdd and 0.06 to iovss. On the released three-state pads the whole,
integrated over 5 to 95 percent of the swing, agrees with the charge that the pin capacitance procedure's slow ramp
moves within 0.22 percent (TriOut16mA) and 0.03 percent (InOut30mA), and the driven 30 mA pad's figure moves 0.02
percent from 1 to 10 MHz (`tests/test_own_capacitance.py`). The added share of the output and carrying pins is
stored with every event and held under 5.5 percent (the window's 5 percent of the swing's charge, and a tenth more).
A run whose window never closes fails and is never given a value.

A fixed list of eleven events is compared with the whole event (`tests/test_em_window.py`): the same run continued
without a stop to 75 ns past the input ramp, where every pin is within 0.1 percent of its greatest change from its
static level, with the same static currents taken off. Every peak, squared-current integral and charge magnitude must
agree within 0.5 percent of itself, and every net charge within 0.5 percent of its pin's charge magnitude. The list
holds the bidirectional pad's enable with c2p low at 0.339 ns and 40 C on 4.4 to 6.0 pF, its falling c2p event at
2.211 ns and 40 C on 7.653 to 10 pF (the loads are the external capacitors), and a rising Out30mA event at 0.02 ns, 2
pF and 25 C at 1e-8 S. The table gives the worst figure of each group as a share of its bound, from the same script
run on the earlier rule's code (commit e29a5b5, with the whole event's static currents taken off alike) and on this
one.

| events | window before (ns) | worst before | window now (ns) | worst now |
|---|---|---|---|---|
| enable with c2p low, 4.4 pF | 4.08 | c2p charge 7.7 | 4.08 | c2p charge 7.7, vdd charge 1.34 |
| enable with c2p low, 4.8 to 6.0 pF | 2.48 to 2.58 | vdd squared-current integral 100, vdd charge 49 | 4.14 to 4.33 | c2p charge 7.7 |
| falling c2p, 7.653 to 10 pF | 4.78 to 4.88 | vdd squared-current integral 135, vdd charge 26 | 6.06 to 6.14 | c2p_en charge 4.8 |
| rising Out30mA | 5.05 | iovss charge 0.36 | 5.04 | vss charge 0.08 |

Every peak and squared-current integral of the list now agrees within 0.003 of its bound. What still misses is the net
charge of a side input, c2p or c2p_en, whose gate current decays from about 30 nA over tens of nanoseconds below the
static share of 0.1 percent of its 42 uA peak, so the last 2.4 to 3.9 percent of its few femtocoulombs flows after the
window has closed. These ten events stay in the list as expected failures, on `signoff/pending`
(`em:window_fixed_list`). On the same rising Out30mA event the earlier comparison, which took no static current off
and ran its whole event at 1e-8 S for 25 ns past the window's limit, found iovss 9.0 percent high (`em:window_tail`).
With the static currents taken off the whole event, the earlier rule's own figure agrees within 0.36 of the bound, so
the static currents that the longer run integrated made that difference.

Each event is tried at the default gmin by the three recipes, then at raised gmin pairs extrapolated to zero gmin, as
the timing points are; every charge and current figure is extrapolated alike, and the window is the lower gmin's. The
events at the corner's own temperature run first, and the other events of each vector start at the lowest stage that
one of them completed at, with its recipe first and the stages below tried last: falling events at 85 C otherwise
stall under the fast and alternate recipes at every pair below the one where the loose recipe completes (in a sample
build without this rule the falling Out30mA event at 85 C took 440 CPU s, and the sample's 30 events 3346 CPU s,
against 1884 with it). An event's run stops at 15,000 accepted points, which cover its 50 ns window at the longest
step. The checks are computed after the extrapolation: the charges of all pins of an event add up to zero within 1
percent of the largest, and the output pin's charge over the window equals the load times the output's voltage change
there within 0.5 percent.

### The event grid

The CI sample runs the output pads' vectors (Out4mA, Out30mA, TriOut16mA) on a fixed grid: the first two slews and
loads of the kit's index divided to a ratio of 1.4 (`build.em_grid`), at 25, 85, 125 and 150 C. The full build
refines each vector's grid from the kit's slew and load index of its timing arc (`build.refine_em`), as the timing
grid is refined. Every interval's arithmetic midpoint in each axis is simulated at the other axis's kit points, at 25
C and at 150 C, the hottest of the axis (`build.em_probes`). For every figure that a reader of the ALF or Liberty file
interpolates linearly (each path's peak, charge and squared-current integral on its own pin, and each pin's peak,
charge, charge magnitude and squared-current integral, as the playback compares them; `currents.interpolated_figures`), an
interval whose midpoint misses linear interpolation of its ends by more than half its bound (`[current]` of
`spec/accuracy.toml`: peak 5 percent or 0.05 mA, charge and squared-current integral 5 percent) is divided once into
the fewest parts of equal ratio for which a model through its ends and midpoint meets half the bound at every part's
midpoint (`tables.interval_parts`). The model is the power law a + b x^p through the three points where the midpoint
lies between the ends, else the parabola through them; no interval is bisected again and again. The count of parts of
an interval is the most that any figure, kit point of the other axis or probe temperature needs, so two figures that
miss by unequal amounts give the same division in either order, and one grid serves all seven temperatures. Both
events of an output's cycle take the finer of their two divisions, because the cycle's frequency limit adds them
point by point. An interval is divided into at most 8 parts; one that 8 do not meet is listed in the currents report
and left to the playback. The frequency limit is not tested, because it is evaluated from the interpolated charges on
its own fine axes, and as a 1/C figure it would force every interval down to a ratio of 1.37. A probe or kit point
that failed or holds no figure stops the division of its vector with the event's name, and the vector's cycle is left
out of the written views and listed, never divided or kept by default (`tests/test_em_grid.py`).

Where a pin's peak changes sign across an interval of either grid, with a magnitude above 0.05 mA at either end,
another mechanism sets it at each end, and its magnitude bends inside the interval where no model through three points
follows it. Such an interval is halved at its equal-ratio midpoint once the grid's events have run (`build.split_em`),
for both events of a cycle alike. On TriOut16mA's disable with c2p held high, vss's peak is the input edge's own kick
at 0.02 ns (+0.740 mA at 25 C) and the internal switching current from about 0.023 ns on (-0.642 mA at 0.02759 ns).
The straight line between the sample's two slews read 0.6915 mA at 0.0235 ns and 40 C against 0.6374 mA in ngspice,
1.08 times the bound (`tests/test_playback.py::test_peaks_across_a_change_of_mechanism` of commit e763210 on the CI
sample built at commit 36bd822). With 0.02349 ns added, the same test reads 0.199 of the bound at worst (0.023 ns and
105 C). Every TriOut16mA vector of the sample changes a pin's peak sign in that interval and takes the point. A bend
between mechanisms of one sign is not seen by this rule.

A figure that goes as 1/slew reads (r - 1)^2 / 4r high at the midpoint of an interval of ratio r, 80 percent across
the kit's first slew interval (ratio 5), so that interval takes 6 parts of ratio 1.31 for 2.5 percent, where 5 parts
give 3.3 percent. The input pin's squared-current integral goes as 1/slew everywhere, and vdd's, through the input
stage, more steeply at fast slews, so the slew axes are divided nearly as finely as the uniform grid's ratio of 1.4,
which meets the whole bound (2.9 percent for 1/x) but not half of it.

The 30 mA pad's vectors were counted before the others ran (`build.probe_em` and `build.divide_em` on that cell alone,
452 probe and kit-point events in 250 s on 6 workers): the rising vector's own division is 8, 3, 3, 3, 2 and 2 parts
of the kit's six slew intervals and 6, 2, 1, 1 and 1 of its five load intervals, 22 slews by 12 loads, 1,848 events
over the seven temperatures against 1,386 on the uniform grid; the falling vector's is 5, 2, 3, 3, 3, 3 and 3, 2, 1,
1, 1, and the cycle's shared grid is 24 slews by 12 loads, 2,016 events a vector. The first slew interval's 8 parts
do not meet half the bound on the gate drive's peak, whose midpoint misses by 2.9 times the bound, and vdd's
squared-current integral misses by 17 times it there at 150 C. Loads above 14 pF need no division.

The release build of the typical corner (`padrate build --workers 6` at commit 5d0b308, on cores 2 to 7 of the 8-core
machine; `reports/release_typ_1p2V_3p3V_25C.md`) ran 3,008 probe events and then every grid event of the 18 vectors
that it keeps, and printed each vector's grid before running the rest:

| vector | slews | loads | events at seven temperatures | uniform grid |
|---|---|---|---|---|
| sg13g2_IOPadIn, both pad events | 16 | 8 | 896 each | 1,232 each |
| sg13g2_IOPadOut4mA, both c2p events | 23 | 8 | 1,288 each | 1,386 each |
| sg13g2_IOPadOut30mA, both c2p events | 24 | 12 | 2,016 each | 1,386 each |
| sg13g2_IOPadTriOut16mA, both c2p events | 20 | 17 | 2,380 each | 1,386 each |
| sg13g2_IOPadTriOut16mA (01 c2p_en), c2p high and low | 23, 22 | 8, 8 | 1,288 and 1,232 | 1,386 each |
| sg13g2_IOPadTriOut16mA (10 c2p_en), c2p high and low | 18, 22 | 11, 7 | 1,386 and 1,078 | 1,386 each |
| sg13g2_IOPadInOut30mA, both c2p events | 22 | 15 | 2,310 each | 1,386 each |
| sg13g2_IOPadInOut30mA (01 c2p_en), c2p high and low | 20, 22 | 9, 16 | 1,260 and 2,464 | 1,386 each |
| sg13g2_IOPadInOut30mA (10 c2p_en), c2p high and low | 18, 22 | 11, 7 | 1,386 and 1,078 | 1,386 each |
| sg13g2_IOPadInOut30mA, both pad events | left out | | | 1,232 each |

The 18 vectors hold 28,952 events against 24,640 on the uniform grid (27,104 with the bidirectional pad's receiver).
That receiver's cycle is left out, because its falling pad event at 0.24 ns, 0.192 pF and 150 C failed; 49 of its
probe events failed, at loads of 0.168 to 0.24 pF. The build took 9,660 s of wall time and 54,362 CPU s: the grid
events 45,681 CPU s of event tasks, 1.58 an event and 1.25 times their transients. 4,940 of them, the releases of
both three-state pads and a few others, are extrapolated from a gmin pair, and 3 failed: sg13g2_IOPadIn's falling pad
event at 1.2, 1.905 and 2.4 ns, 0.144 pF and -40 C, whose every run ends with the stop rule met while the measured
window is still open. The same three events completed in a build of sg13g2_IOPadIn alone (`padrate build --cells
sg13g2_IOPadIn --workers 2`, commit d1645cd), where the run at 1.905 ns took 606 accepted points against 613 in the
release build: an event is not repeated bit for bit between builds (`em:run_history` on `signoff/pending`). TriOut16mA's
c2p vectors show it too: the earlier start of the release build (commit c3b284c) divided their last slew interval
into 7 parts, this build into 3.

The release playback of that build (`python3 -m padrate.playback --release`, 510 events of the 17 vectors written, in
575 s on 6 workers) finds the peaks, the event limits and every cycle's limit within their bounds: 0.814, 0.466 and
0.056 at worst. It finds five vectors past the bound of a charge or a squared-current integral, always of a supply
with little net flow: vdd's charge of the rising c2p events of Out4mA and Out30mA (1.72 and 1.34 times the bound),
iovss's charge of TriOut16mA's rising c2p event (4.72), and vdd's squared-current integral of the bidirectional pad's
falling c2p event and of its enable with c2p low (2.26 and 7.13, at 9 of 30 points each, where the written integrals
are 1e-17 to 9e-17 A^2 s). The net charges of the first three change sign with temperature (Out4mA at 0.33 ns and 4
pF: -0.84e-15 C at 105 C and +0.94e-15 C at 125 C, against 17e-15 C of charge magnitude, in the earlier cell build), so
linear interpolation between the specification's temperatures misses 5 percent of them, which has no floor. Each
stands on `signoff/pending` by name, and the playback leaves each out with its cycle (What a miss of the release
playback leaves out, below), which takes every output cycle out of the full library.

Raising the longest time step of an event from the timing runs' 5 ps would cut its CPU by 2 to 20 times, but moves
the figures too far: at 10 ps vdd's squared-current integral of a rising Out30mA event at 0.02 ns and 2 pF moves by
0.65 of its bound and at 20 ps by 1.38, and the vdd charge of a rising Out4mA event at 0.1 ns, 4 pF and 85 C by 1.40
at 20 ps (six events of five vectors, each run at 5, 10 and 20 ps in one session; the others move by 0.01 to 0.85 of
the bound at 20 ps). The step stays at 5 ps.

### What a miss of the release playback leaves out

The release playback (`python3 -m padrate.playback --release`) judges the ALF model of a full build at points that
no probe or grid point saw. Each event vector with a figure past its bound, a figure with no value, or an event that
failed every recipe is a miss, and so is each cycle whose limit misses (`playback.release_misses`). The misses are
stored beside the events they judged (`build/measurements/CORNER/release_playback.json`, with the SHA-256 digest of
`em.parquet`), and the playback writes the Liberty and the ALF model again without them. `padrate write` reads the
record with the rest of the store, once (`store.read`), and leaves out each missed vector with every cycle that holds
it, and with a missed cycle the pad's `em_max_toggle_rate` group (`frequency.cell_model`,
`frequency.liberty_groups`). It lists each with the playback's reason in the frequency report and on its output.
`padrate build` and `padrate em` drop the record when they write the events again, a record of another event table
stops `padrate write`, and a new release playback first writes every vector again, so that each is judged.

### Events in blocks, and their cost

Electromigration events go to the workers in blocks of one vector at one temperature, at most 40 events each
(`characterize.blocks`), so that the last blocks of a build spread over the workers. A worker keeps the block's
circuit loaded for all its slews and loads, measures the output's own capacitance once for the vector and
temperature, and takes the state after the event once for each recipe and gmin that the block uses
(`em.simulate`). Everything a block holds constant (temperature, supplies) is in its rendered deck, and everything a
point sets (load, input ramp, side inputs, hold) is set again before each run, because a `reset` after a halted run
returns the circuit to its deck. Each run reads its temperature and load capacitor back (`@cload[temp]`,
`@cload[c]`) before that reset and stores them with the event, and a run that reads back another temperature or load
fails (`em.read_back`); `tests/test_em_blocks.py` stalls the middle run of a block and reads back the next one's 85 C
and 3 pF. Progress lines stay one per finished event. A block whose worker dies goes on from its events not yet
stored on a fresh worker, the event that was running first, and no stored event is lost or run twice (the same test
file kills a worker after a block's first event).

A start on the release grid was said to take 14.5 CPU s an event on the 30 mA pad at 25 C and 22 s at -40 C. The
profile does not reproduce it. Blocks of 24 events of `(01 c2p -> 01 pad)` on Out30mA, spread over the uniform grid,
at 25 and -40 C, each run in one process as a worker runs it, with each part's own process CPU taken by a wrapper
around the function that does it (`python3 -m padrate.benchmark --part blocks`, section Electromigration blocks of
`reports/benchmark.md`; before, the same wrappers on commit 5c631aa's code), on the 8-core machine with a release build
on 7 workers beside it, give in CPU s per event:

| part | before, 25 C | before, -40 C | after, 25 C | after, -40 C |
|---|---|---|---|---|
| loading the decks | 0.053 | 0.077 | 0.064 | 0.055 |
| own capacitance, less its deck's load | 0.002 | 0.003 | 0.002 | 0.002 |
| operating point of the state after the event | 0.037 | 0.033 | 0.002 | 0.001 |
| transient, with reading its vectors and the reset | 2.675 | 2.216 | 2.642 | 2.391 |
| measurement | 0.0025 | 0.0023 | 0.002 | 0.002 |
| store (the block's records to parquet) | 0.0031 | 0.0009 | 0.0032 | 0.0009 |
| event task | 2.775 | 2.333 | 2.717 | 2.453 |
| event task over its transients' CPU | 1.13 | 1.16 | 1.11 | 1.12 |

Every event completed at the default gmin with the fast recipe, at one attempt. The transient is nine tenths of the
task before and after; the blocks take the after-state operating point from once an event to once a block. Through
the pool at commit 5c631aa on 6 workers, the 396 events of both Out30mA vectors at 25 C on the uniform grid took 156 s
of wall time, 2.36 CPU s an event and 1.14 times their transients' CPU, so the 14.5 s did not come from the event
task. Whole blocks through the build's pool give the benchmark's figure: the same 48 events on one worker took 61.7 CPU
s of event tasks over 55.3 CPU s of transients, a ratio of 1.12 against the target of 1.5. The event rule of static
currents, windows that wait for every output and a falling current, and runs cut where the stop rule fired made the
event task 1.10 to 1.14 times longer in the profile and 1.21 times through the pool, in two runs side by side on commit
e29a5b5 and after it (`reports/benchmark.md`, Event tasks before and after the event rule).

`padrate em --root build --temps 25` simulates the events of a stored build again, on its stored grids and pad
capacitances, at a part of the temperature axis or for some cells (`--cells`), puts them into the store in place of
the events at the same points, and rewrites the views; events away from the corner's temperature learn their ladder
start from the stored events at it when those are not simulated again. The report names each such run with its
temperatures, events and CPU seconds.

The last full build before the refined grid (`padrate build --workers 6`, with the diode correction) ran every vector of the five cells at the
kit's first, middle and last slews and loads and at all seven temperatures of the axis: 1260 events in 2813 CPU s of
transients, of which 1240 completed (its currents report, which the release build's has since replaced in `reports/em_currents_typ_1p2V_3p3V_25C_full.md`). 988 completed at the default
gmin. The 252 releases of the three-state and bidirectional pads (c2p_en falling) completed at the pair 1e-9 and 2e-9
S, because the operating point of their state after the event, with the pad released, fails at the default gmin
(dynamic gmin stepping fails). The worst charge sum of an event is 0.419 percent of its largest pin charge and the worst
load check 0.080 percent. The 20 events that fail are the falling pad events of sg13g2_IOPadInOut30mA's receiver at its
largest p2c load of 0.24 pF: their windows close, but vss, which carries p2c's falling edge, leaves 6.1 to 6.9 percent
of its charge to the remainder past the window's end, against the bound of 5.5, so they stand on `signoff/pending`.
Before the correction the same events aborted at the diode of the receiver's secondary protection once the pad neared
iovss, at every gmin, and 104 of the 360 events at 25 and 85 C had no value.

With the kit's diode models, rising events at 85 and 125 C stalled on every output pad of the CI sample: the time
step collapsed to a few femtoseconds within 1.2 ns of the edge (on Out4mA at 0.02 ns and 3 pF, 85 C, with the pad at
0.24 V) under every recipe. An earlier version of this guide said that a diagnostic copy with dantenna's tt at zero
still stalled that event at 2e-9 and 4e-9 S. The project's own event deck with the corrected models contradicts it:
the event completes at the default gmin, at 2e-9 S and at 4e-9 S, each in about 1 CPU s with 1063 accepted points, and
its pad charge is 9.9 pC, the load's 3 pF times 3.3 V (a session of `padrate.decks.em.run` at the three gmin values).

## Electromigration limits

Each path's current limit is taken at a cut across the path, where the whole path current crosses. The kit's density
limits come from the SG13G2 Process Specification (Rev. 1.2), section 2.15 Maximum Current Densities, which
`padrate/density.py` finds among the kit's documents by its title, reads with pdftotext and parses row by row. Each
metal has a current for narrow lines and a density above a width, so every strap crossed by a cut gets its own width's
rule. Each contact and via layer has a current per cut. All rows hold for 11 years at 105 C. `padrate/layout.py`
reads the pad cells from the kit's sg13g2_io GDS with the KLayout Python module, flattens each cell and extracts its
nets and MOS transistors, and `padrate/limits.py` evaluates the cuts, picks each path's least and writes
`reports/em_limits.md`.

The extraction follows the kit's LVS deck where it matters. Activ is split into source, drain and gate by GatPoly and
pSD, because raw Activ joined to the contacts merges pad, iovdd and iovss into one net. Poly under the resistor
markers is not a conductor. Nets are found by the position of each top-level pin shape (datatype 2 of each metal),
named by the label (datatype 25) that the shape holds. Labels on the TEXT layer are not read. Every pin shape of the five
cells holds exactly one label, and a shape with none or with two stops the run. TriOut16mA's pad strip has a
TopMetal1 label in this kit, at (40, 1.5) um. Every output cell has two
iovdd nets (the clamp rail and the level shifter's rail) and an iovss rail without transistors, so the clamp rails are
the nets on the far side of the transistors whose drain is the pad, and the level shifter's rail is the other iovdd
net that holds transistors.

| path | conductors |
|---|---|
| charge | iovdd clamp rail, pad on the PMOS side |
| discharge | pad on the NMOS side, iovss clamp rail |
| short circuit (rise and fall) | iovdd clamp rail, pad between the clamps, iovss clamp rail |
| gate drive | iovdd level-shifter rail, vss |
| core supply | vdd |
| p2c stage | vdd, vss, p2c |

These cuts are evaluated on every conductor:

| cut | taken where | why |
|---|---|---|
| contacts | the net's contacts on transistor sources and drains (PMOS or NMOS as the path enters them) | every path current leaves the metal there; contacts on taps and diodes carry none of it |
| vias of each layer | the net's vias that join metal reached from those contacts to metal that reaches the pin | a via on a branch that ends elsewhere carries none of the path current |
| lines across the pad's straps | horizontal lines between the pad strip and the nearest clamp drain, or between the NMOS and PMOS drains for the short circuit; the line crossing the least metal binds | the pad current runs along the Metal2 straps from the fingers to the strip |
| the pin's own line | across the pad strip (or p2c's strap) on every layer | the current enters there |
| rail at the cell edge | a vertical line just inside the cell across the net's rail shapes on every layer | all of the cell's supply current crosses it if the ring feeds the cell from one side |
| straps below a rail | a line across each strap between its lower and upper vias, in parallel | only where the two groups of vias lie apart along the strap, so the strap carries the current along |

Metal1 gets no line cut, because in the clamp fingers each drain strap carries its current up through contacts and
Via1 stacked along its length, and no line across Metal1 carries the whole path current. For the same reason a strap
whose lower and upper vias overlap along its length gets no line cut. The pad is taken to be fed from the bond pad on
TopMetal2, so the strip's vias from Via2 to TopVia2 are in series with the pad path. This is the cautious choice,
because the bond pad lies outside the kit. The supply rails abut their neighbours on every rail layer, so their
cut counts stop at the lowest rail layer.

The binding cuts of the 30 mA pads are the eight 0.61 um Metal2 straps between the strip and the clamps (4.88 um,
9.76 mA at 105 C), on the charge, discharge and short-circuit paths. The narrowest Metal2 is 0.61 um on Out4mA
(1.22 mA) and 2.44 um on TriOut16mA (4.88 mA), at the PMOS clamp. The Out30mA pad net holds 1380 contacts, of which
304 lie on the PMOS drains and 104 on the NMOS drains, with Via1 752 (480 on the PMOS fingers' straps, 176 on the
NMOS ones and the rest on the diodes), Via2 858, Via3 and Via4 70 each, and TopVia1 and TopVia2 35 each. Its Via3 count (70) is equal by
extraction, on the route and by a plain region query over the strip, and the strip's widths (70 um on each of six
layers) equal the pad pin of the kit's LEF. The LEF draws only the strip, so the binding straps cannot be checked
against it. A plain query of all Metal2 along the discharge path's binding line (y = 5.875 um), with no connectivity,
crosses the same eight 0.61 um straps (`tests/test_limits.py`). The gate drive binds at the two Via1 cuts (0.8 mA) that join the level shifter's Metal1 rail to the
0.61 um Metal2 strap that comes down from the iovdd rail. These figures are from `python3 -m padrate.limits`, whose
report `padrate write` also writes.

The supply nets of the level shifters, the gate decode and the input stage feed several stages on one Metal1 rail.
Their contact cut counts the contacts of every stage, while the measured current is the pin's total, so a stage that
carries most of it through few contacts could bind lower. This stands on `signoff/pending`.

Temperature moves the limit by Black's equation, with the activation energy (0.9 eV), current exponent (2) and
reference temperature (105 C) of `spec/em.toml`, since the kit gives none. The factor on the 105 C limit is
exp(Ea / (n k) (1/T - 1/T_ref)): 0.4997 at 125 C and 40.66 at 25 C. A limit that does not fall as the temperature
rises stops the run.

## Electromigration frequency limits

A toggle is one transition of the pad, so a pad toggling at rate T runs T/2 cycles a second, each with one rising and
one falling event. `padrate/frequency.py` takes every cut of `reports/em_limits.md` as a conductor and adds the charge
that one whole cycle moves through it before comparing it with the cut's limit, scaled by Black's factor. A pin's own
cut (the pin line, or the rail where it leaves the cell) carries the pin's measured current: the net charge of both
events on a supply pin (average current) and the sum of their charge magnitudes on the pad and p2c (absolute average).
An inner cut carries the paths that cross it, each path's charge taken on the pin that carries it alone. The highest
cycle frequency is the least over the conductors of limit over charge per cycle, and Liberty's em_max_toggle_rate is
twice it in toggles per ns (2 f / 1000 with f in MHz). Judged edge by edge, each edge alone would allow twice the
frequency on every conductor that both edges cross.

Which paths cross an inner cut follows from the layout. On the pad net the ends of the pad paths are the pad strip,
the NMOS drains and the PMOS drains, stacked in that order up the cell. A line cut is crossed by every path whose two
ends are not wholly on one side of it, so the Metal2 straps between the strip and the NMOS drains carry both the
charge and the discharge of a cycle, and those between the NMOS and PMOS drains the charge and both short circuits. A
contact or via cut of the pad net carries the paths of every pad conductor that lists a cut of that layer and count,
so the PMOS drain contacts carry the charge and both short circuits and the strip's via stack both load edges. Two
groups of one layer and count would be taken as one, which can only add paths to a cut. A rail's cuts carry the paths
of that rail alone. A path's charge is its own pin's, so the gate drive, taken on vss, also carries the core logic's
share of that pin, which errs towards a lower limit. On the 30 mA pad at 105 C the level shifter's two Via1 cuts on the
gate drive bind at the smallest loads and the strip-side Metal2 straps, carrying charge and discharge, above them
(`build/reports/CORNER/em_frequency.md` lists the binding conductor at every measured slew and load).

The limit goes as one over the charge and exponentially in one over the temperature, so the written frequency tables
are never interpolated between simulated points. Each value is evaluated from the charges interpolated linearly on the
measured grid and Black's factor at that point. The written axes start from the measured slews, loads and
temperatures, and each interval is halved until linear interpolation at its midpoint, along its axis, is within a
share of `table_interpolation_pct` (1 percent) of the evaluated limit. The share starts at the percentage over the
number of axes, since the errors of several axes add up at a cell's centre, and halves until every midpoint of the
table, cell centres included, is within 1 percent. The report gives the worst midpoint error. Where the binding
conductor changes, the limit has a kink, and the load axis is halved towards it.

The ALF model (`build/alf/padrate_CORNER.alf`, written by `padrate/alf.py` from `padrate/templates/alf.alf.j2`)
follows the cell electromigration slides of the ALF tutorial. Each event is a VECTOR with a CURRENT table for each
activated path on its own pin and for each pin, each with MEASUREMENT peak, average, absolute_average and rms, and its
own frequency limit, which holds for that event repeated alone. One more VECTOR per output holds the cycle's limit.
Average, absolute-average and RMS tables state their reference frequency (100 MHz, `spec/em.toml`): the average scales
linearly with the event's frequency and the RMS with its square root. Peak current is the greatest magnitude, because
the signed value flips where the kick of a fast input edge outgrows the rest (the vdd pin of TriOut16mA's enable
event reads -0.68 mA at 0.02 ns and +0.33 mA at 0.1 ns). Temperatures outside the device models' -40 to 125 C are
marked extrapolated in a comment above their TEMPERATURE table. The Liberty groups are written on every output whose
cycle has a complete grid (each output pad's pad, and p2c of sg13g2_IOPadIn), at 105 C (`em_temperature_c`) or at the
corner's temperature, whichever is higher. On the last full build (first, middle and last slews and loads) the 30 mA
pad reads 0.598 toggles per ns at 2 pF, where the gate drive's two Via1 cuts bind, 0.211 at 14 pF and 0.0984 at 30
pF, where the strip-side Metal2 straps bind (`python3 -m padrate.frequency --root` on that store), and that build's
ALF model takes 12 MB.

The event grid divides each interval of the kit's slew and load index into the fewest parts of equal ratio no greater
than 1.4 (`build.em_grid`). The squared current of an input pin, and of vdd through the input stage, goes as one over
the slew, and linear interpolation of 1/x at an interval's midpoint reads (r - 1)^2 / 4r high: 2.9 percent at 1.4
against the playback's 5. The first playback (`signoff sim signoff/padrate.toml playback` on a sample built on the
kit's own first two slews, a ratio of 5, and loads, a ratio of 3 on the 30 mA pad) missed by up to 12.5 times its
bound on vdd's squared-current integral and 1.9 times on the 30 mA pad's short-circuit charge.

The playback bench (`python3 -m padrate.playback`) stands in for the electromigration views, which signoff does not
simulate. It reads the ALF model with padrate's own reader and runs fresh events with signoff's header, whose diode
section it replaces by the store's and whose temperature line it drops, and signoff's netlist. Each cycle's two events
run at points that no table saw: midway between written slews and loads, a quarter into each temperature interval
(the last one, 125 to 150 C, included), off the grid in slew or load alone at each end of the other axis, and
midway in both at the last temperature. The CI sample's axes give eight points a cell. A cell's other vectors run at
the first three. Peak current is judged on each path's own pin and on every pin within 5 percent or 0.05 mA, charge,
charge magnitude and squared-current integral within 5 percent on every path and pin with no floor, and each vector's and each cycle's
frequency limit, evaluated from the fresh charges, within 5 percent. It also counts the frequency tables that do not
fall as temperature rises, and signoff's rows hold that count at zero. On the CI sample in `.ci/run`
(reports/playback_typ_1p2V_3p3V_25C.md) the worst ratios are 0.518 on peak current (vss of TriOut16mA's falling c2p
event at 0.02175 ns, 1.26 pF and 95 C), 0.200 on charge, 0.334 on the squared-current integral and 0.023 on the
frequency limit, with no table that fails to fall and no failed event.

Three faults are planted by `signoff run` in a copy of the project, each a patch under `tests/faults/` whose build
rewrites the views from the stored measurements (`python3 -m padrate.cli write`):

| fault | patch | caught by |
|---|---|---|
| average_as_peak | each average current at 100 MHz written into its peak table | the playback's peak row |
| em_temperature_reversed | every frequency table's values reversed along temperature | the playback's frequency row; a second entry, the test `test_every_alf_limit_falls_with_temperature` |
| khz_as_mhz | frequency limits in kHz written as MHz | the test `test_liberty_entry_by_hand`, a hand calculation of one Liberty entry |

## Accuracy

The written tables are compared with the kit's sg13g2_io tables at the kit's grid points, and the report gives the
median error by arc class (combinational output, enable, disable, pad to p2c) and by arc, with a histogram for each
class. An arc whose median error in any of its four tables passes 25 percent is left out of the library whole,
because OpenSTA rejects a timing group that lacks one of its tables, and it is listed in `signoff/pending` with its
measured error. Three kinds of arc are left out this way:

| arc | misses | what the kit's table holds |
|---|---|---|
| pad to p2c (IOPadIn) | cell_rise | rows that differ from one another by 1e-6 ns, flat near 0.08 ns, while the measured rise delay turns negative on slow pad ramps because the receiver trips near 0.6 V |
| pad to p2c (InOut30mA) | cell_rise | the same rows as IOPadIn's, differing by 1e-6 ns, and the same receiver |
| three_state_disable (TriOut16mA) | rise_transition, fall_transition | transition tables equal to its disable delay tables entry for entry, changing by 5e-5 ns over the whole load axis |
| three_state_disable (InOut30mA) | rise_transition, fall_transition | transition tables equal to its disable delay tables entry for entry; the rise tables change by 5e-5 ns over the load axis |

The disable delays themselves meet the kit median. The figures are in `reports/kit_median_typ_1p2V_3p3V_25C.md`
(CI sample) and `reports/kit_median_typ_1p2V_3p3V_25C_full.md` (full build).

signoff's own delay runs load the kit's diode models and stall on these cells at the default gmin, so the bench
`unseen` (`python3 -m padrate.unseen`) stands in for them. It runs plain ngspice with signoff's netlist and signoff's
header, whose diode section it replaces by the one the store was built with, at the centre of every
grid rectangle of every written table, enable and disable arcs included, and below the kit's first load index at
0.02 pF on the pin and at 0.3 times that index, each at the first, middle and last written slew. It reads each table
as OpenSTA does, bilinear inside and with the end intervals carried on outside (`tables.sta_value`, compared with
OpenSTA's report_dcalc in `tests/test_tables.py`), and runs each point with a recipe other than the one that made the
neighbouring table points where one completes. It prints the worst error over its bound (`worst_ratio`) and the
count of outputs that do not follow Liberty's function (`function_mismatches`): an output that does not settle to the
function's value, an enabled pad that does not settle to c2p, or a disabled pad whose current does not fall away.
signoff runs it on the CI sample (`reports/unseen_typ_1p2V_3p3V_25C.md`): worst ratio 0.475 at the 100 centres
(Out4mA fall_transition at 0.175 ns and 0.063 pF) and 0.332 at the 48 points below the kit's first load (`signoff run signoff/padrate.toml`
on the sample of `padrate build --sample`). The release build of the corner was made before the loads below the kit's first index, so its
tables start at the kit's first load, and its figures below do not cover those loads. signoff's run of the release
check on the release build of the corner (README, Release check) ran it at 360 points of every written arc,
sg13g2_IOPadInOut30mA's included, and wrote the same report, figure for figure, as an earlier run outside signoff on
the last full build before the refined event grid (`reports/unseen_typ_1p2V_3p3V_25C_full.md`): worst ratio 0.331 (Out30mA rise_transition at 0.95 ns
and 4 pF), 0.290 on the bidirectional pad's c2p arc and 0.207 on its enable arc, no function mismatch, no failed point.
