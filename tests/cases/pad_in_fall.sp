* sg13g2_IOPadIn pad to p2c, falling edge, slew 0.12 ns, load 0.096 pF, typical corner
$models
* the generated netlist, which ties the p substrate itself
.include $netlist
.temp 25

* supplies, each from its own source
vvdd vdd 0 1.2
vvss vss 0 0
viovdd iovdd 0 3.3
viovss iovss 0 0

* pad falls from 3.3 V after 0.1 ns over 0.15 ns, which is 0.12 ns from 90 to 10 percent
vin pad 0 pwl(0 3.3 0.1n 3.3 0.25n 0)

* cell and load
xdut vss vdd iovss iovdd p2c pad sg13g2_IOPadIn
cload p2c 0 0.096p

.option method=gear reltol=1e-2 gmin=1e-8
.tran 5p 3n 0 5p

* delay from 50 percent of 3.3 V to 50 percent of 1.2 V; transition from 90 to 10 percent of 1.2 V
.meas tran delay trig v(pad) val=1.65 fall=1 targ v(p2c) val=0.6 fall=1
.meas tran transition trig v(p2c) val=1.08 fall=1 targ v(p2c) val=0.12 fall=1
.end
