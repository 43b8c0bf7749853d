# dantenna transit time stalls I/O pad transients in ngspice 45

The antenna diode dantenna in `libs.tech/ngspice/models/diodes.lib` is built from three level-1 diodes, darea, dperim
and dcorner. darea and dperim carry a transit time tt = 7.009E-007 (700.9 ns). The models of its partner dpantenna
(dparea and dpperim) carry tt = 1E-012 (1 ps), and the remarks in the header of dantenna say that the model is designed
for the reverse direction of the diodes.

In ngspice 45 the breakdown parameters of darea give a negative computed breakdown voltage. The breakdown formula then
covers the whole reverse range up to -3 n Vt, where ngspice hands over to the forward formula, and the diode current
steps there by a factor of 152 at 25 C and 612 at 85 C. The diffusion charge tt x Id steps with it, by 1.2e-16 C at 85
C. A junction that has to cross this step stalls the transient. On a rising edge of sg13g2_IOPadOut4mA at 85 C into 3
pF, the darea junctions of the pad's sg13g2_DCNDiode (iovss to pad) stop at -93.42 mV, which is -3 n Vt, and the time
step falls below 1e-15 s. In 180 to 217 CPU seconds that run gets only to 2.29 ns, and in 31 CPU minutes to 2.66 ns. The
same deck with tt = 0 on darea and dperim finishes all 10 ns in 1.2 to 2.0 CPU seconds.

## Reproduction

You need the kit at `$PDK_ROOT/ihp-sg13g2` and ngspice 45 on the PATH, with `envsubst`, `sed` and `awk`. From the root
of this repository, run:

    export PDK_ROOT=/path/to/the/folder/that/holds/ihp-sg13g2
    bash doc/dantenna/run.sh

The script sets PDK=ihp-sg13g2, which the `.spiceinit` of the kit needs to load the PSP models. It fills `$PDK_ROOT`
into the deck templates under `doc/dantenna/` and runs each deck with `ngspice -b` in a folder of its own under a new
temporary folder (`$TMPDIR`, else `/tmp`), next to a copy of the kit's `.spiceinit`. Nothing is written into the kit or
the repository. The script prints every figure in the tables below and exits non-zero when a run does not behave as this
note says. The logs stay in the temporary folder, whose name is printed first.

| deck | content |
|---|---|
| `model_tt.sp` | one dantenna and one dpantenna, `showmod` of the tt of darea, dperim, dparea and dpperim |
| `second_definition.sp` | the kit's dio_tt section followed by `.model darea d (tt=0)` and `.model dperim d (tt=0)` |
| `reverse_sweep.sp` | DC sweep of the clamp gate dantenna (l=0.64u w=0.48u) from -0.2 V to 0 V in 1 mV steps at 25 C and 85 C, with one diode of sg13g2_DCNDiode (l=1.26u w=27.78u, 114 times the area) driven to the same voltage |
| `out4ma_rise.sp` | rising edge of sg13g2_IOPadOut4mA, see below |

The transient deck loads the models in the same way as padrate: `.lib` of cornerMOSlv.lib and cornerMOShv.lib at mos_tt,
cornerRES.lib at res_typ, cornerCAP.lib at cap_typ, cornerHBT.lib at hbt_typ and cornerDIO.lib at dio_tt, then
`.include` of sg13g2_bondpad.lib and `libs.ref/sg13g2_io/spice/sg13g2_io.spi`. It runs with these settings:

| item | value |
|---|---|
| instance | `xdut vss vdd iovss iovdd c2p pad sg13g2_IOPadOut4mA` |
| supplies | vdd 1.2 V, iovdd 3.3 V, vss and iovss 0 V |
| substrate | `.global sub!` and `vsub sub! 0 0` |
| c2p | 0 to 1.2 V from 1 ns, 0.025 ns ramp (0.02 ns from 10 to 90 percent) |
| load | 3 pF from pad to ground |
| temperature | `.temp 85` |
| options | `.options method=gear`, default gmin, `set num_threads=1` |
| analysis | `tran 5p 10n 0 5p`, halted after `$POINTS` time points (30000 unless you set POINTS) |

The substrate tie is needed because the kit's netlist names the p substrate `sub!` inside its subcircuits and declares
no `.global`. The point limit keeps the run with the unmodified models to a few minutes, since that run otherwise crawls
on (see the last column of the transient table).

## Figures

Every figure below was printed by `bash doc/dantenna/run.sh` with ngspice-45 (`ngspice -v`), except the last column of
the transient table, which comes from `POINTS=300000 bash doc/dantenna/run.sh`. CPU times were taken on a machine whose
other cores were busy, so they are given as the range over repeated runs. Every other figure was the same in every run.

### Transit times as loaded

Each deck reads tt back with `showmod #darea : tt` and the like.

| models loaded | darea | dperim | dparea | dpperim |
|---|---|---|---|---|
| the kit's cornerDIO.lib, dio_tt | 7.009e-07 | 7.009e-07 | 1e-12 | 1e-12 |
| the kit's dio_tt, then cards with tt=0 | 7.009e-07 | 7.009e-07 | | |
| unchanged copy of cornerDIO.lib beside a corrected diodes.lib | 7.009e-07 | 7.009e-07 | 1e-12 | 1e-12 |
| copy of cornerDIO.lib with absolute includes of the corrected diodes.lib | 0 | 0 | 1e-12 | 1e-12 |

### Reverse current near zero bias

The current of the clamp gate dantenna is the sum of its three diodes. The darea current by the breakdown formula is
computed by run.sh from the darea card with the equations of ngspice 45 (`diotemp.c` and `dioload.c`), default gmin
included.

| figure | 25 C | 85 C |
|---|---|---|
| -3 n Vt of darea | -77.77 mV | -93.42 mV |
| current at the last point below the step | -3.5022e-11 A at -78 mV | -1.7126e-10 A at -94 mV |
| current at the first point above the step | -2.3102e-13 A at -77 mV | -2.7997e-13 A at -93 mV |
| ratio | 152 | 612 |
| sg13g2_DCNDiode diode below the step | -3.5023e-11 A | -1.7128e-10 A |
| darea below the step, breakdown formula | -3.4867e-11 A | -1.7109e-10 A |
| darea below the step, simulated | -3.4866e-11 A | -1.7107e-10 A |
| computed breakdown voltage of darea | -25.46 V | -20.78 V |
| computed breakdown voltage of dperim | -14.44 V | 2.67 V |
| step of tt x Id in darea | 2.4384e-17 C | 1.1984e-16 C |

ngspice 45 uses the forward formula for vd >= -3 n Vt, the reverse formula down to minus the computed breakdown voltage,
and the breakdown formula below that. The breakdown formula is placed so that it carries ibv at a reverse voltage of bv,
and it falls by a factor of e for every nbv Vt of less reverse voltage. The computed breakdown voltage is bv less nbv Vt
ln(ibv/Is), the reverse voltage at which that formula has fallen to Is. At level 1, ibv (3.458E-007 A for darea) is not
scaled by the area of the diode while Is is, and with nbv = 48.9 the span nbv Vt ln(ibv/Is) exceeds bv = 11.64 V, so the
computed breakdown voltage is negative. The reverse formula then never applies, and the breakdown formula runs up to -3
n Vt. Its current there does not depend on area, so the clamp gate diode and the DCNDiode diode, with 114 times the
area, carry the same current below the step. Above the step the forward formula gives little more than gmin x vd. Across
the same millivolt the dperim current changes by no more than gmin x 1 mV plus 3.5e-18 A, so darea carries the step of
the whole dantenna.

### Transient of sg13g2_IOPadOut4mA

| figure | kit models | darea and dperim at tt = 0 | kit models, POINTS=300000 |
|---|---|---|---|
| reached 10 ns | no, halted by the point limit | yes | no, halted by the point limit |
| end time | 2.29 ns | 10 ns | 2.657 ns |
| time points | 30000 | 2014 | 300000 |
| CPU time | 179.9 to 217.2 s (five runs) | 1.2 to 2.0 s (five runs) | 1870.9 s (one run) |
| smallest time step after 1 ns | 6.104e-16 s | 5.000e-13 s | 3.052e-16 s |
| time steps under 1e-14 s | 29545, from 2.193 to 2.29 ns | none | 299545, from 2.193 to 2.657 ns |
| pad voltage during those steps | 0.2359 to 0.3425 V | | 0.2359 to 0.7410 V |
| sg13g2_DCNDiode darea junction where the run ended | -0.0934192 V | | -0.0934189 V |
| clamp gate darea junction where the run ended | -0.727483 V | | -0.177714 V |

Both runs have the pad at 0.2359 V at 2.193 ns, where the run with the unmodified models begins to crawl. From there on
it holds the DCNDiode junctions at the step while the pad keeps rising, and ngspice prints no error, so the run does not
end by itself within the limit. The clamp gate diode (xdgate in sg13g2_Clamp_N2N2D) lags its gate through its series
resistance. It is still at -0.73 V at 2.29 ns and -0.18 V at 2.657 ns, so it is not the junction that stalls this edge,
although it approaches the same step later in the edge.

For the run with tt = 0, the charge delivered into the load (the integral of `@cload[i]` over the run) is 9.891465e-12 C
against C x dV = 9.891421e-12 C, with the pad rising from 2.7e-8 V to 3.297140 V at 10 ns. C x 3.3 V is 9.9e-12 C, and
the difference is the 3 mV that the pad still lacks of iovdd at 10 ns.

## Applying the correction

A corrected model card placed after the section of the kit has no effect. ngspice 45 keeps the first definition of a
model and ignores the second, and in these runs it printed no warning about it. The corrected section must therefore
replace the kit's `.lib ... cornerDIO.lib dio_tt` line.

A copy of cornerDIO.lib that includes a corrected diodes.lib by relative name does not work either. The kit's
`.spiceinit` puts the kit's models folder on ngspice's sourcepath, and a relative `.include` is found there before the
including file's own folder, so the copy loads the kit's diodes.lib. run.sh therefore writes a copy of cornerDIO.lib
whose `.include` lines name the corrected diodes.lib and the kit's other files by absolute path. It runs every deck in a
folder without model files, because a diodes.lib in the current folder is found before the sourcepath.

## Suggested fix

You can remove the stall by changing the area and perimeter models of dantenna, darea and dperim, in one of these ways:

| change | measured here |
|---|---|
| tt = 0 | yes, the edge above completes in 2014 points and the load charge matches C x dV |
| a small tt, such as dpantenna's 1 ps | no |
| breakdown parameters that give a positive computed breakdown voltage in ngspice, so that the reverse formula covers the range between it and -3 n Vt | no |
