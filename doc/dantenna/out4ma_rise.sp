sg13g2_IOPadOut4mA rising edge into 3 pF at 85 C

* load the device models as padrate does
* run.sh sets DIODE_LIB to the kit's cornerDIO.lib or to the corrected copy.
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_typ
.lib $DIODE_LIB dio_tt
.include $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/sg13g2_bondpad.lib
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_io/spice/sg13g2_io.spi

.temp 85
.options method=gear

* set the supplies
vvdd vdd 0 1.2
vvss vss 0 0
viovdd iovdd 0 3.3
viovss iovss 0 0

* tie the p substrate, which the kit's netlist names sub! inside its subcircuits without a .global
.global sub!
vsub sub! 0 0

* ramp c2p in 0.02 ns (10 to 90 percent) from 1 ns, into 3 pF on the pad
vc2p c2p 0 pwl(0 0 1n 0 1.025n 1.2)
xdut vss vdd iovss iovdd c2p pad sg13g2_IOPadOut4mA
cload pad 0 3p

.control
set num_threads=1
set norefvalue

* read back the transit times of the loaded models
showmod #darea : tt
showmod #dperim : tt

* halt after run.sh's number of time points, because with the kit's models the time step falls below 1e-15 s
stop after $POINTS
save v(pad) @cload[i]
tran 5p 10n 0 5p

* write the pad voltage and the load current
set wr_singlescale
set wr_vecnames
option numdgt=15
wrdata pad.txt v(pad) @cload[i]

* show the junctions of the pad's sg13g2_DCNDiode and of the clamp gate diode where the run ended
show d.xdut.xdcndiode.xdcdiode[0].d1 d.xdut.xnclamp.xdgate.d1 : vd id
.endc
.end
