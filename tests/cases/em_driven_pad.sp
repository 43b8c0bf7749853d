* sg13g2_IOPadOut30mA rising edge with its pad pin driven by an ideal source along the event's own pad waveform and
* no load, for the short circuit through both clamps, taken on iovss (test_em_runs.py)
$models
* the generated netlist, which ties the p substrate itself
.include $netlist
.temp 25

* supplies, each from its own source
vvdd vdd 0 1.2
vvss vss 0 0
viovdd iovdd 0 3.3
viovss iovss 0 0

* c2p rises as in the event; the pad follows the event's waveform
vin c2p 0 pwl(0 0 1e-10 0 $ramp 1.2)
xdut vss vdd iovss iovdd c2p pad sg13g2_IOPadOut30mA
vpad pad 0 pwl(
+ $pad)

.options method=gear reltol=1e-2 gmin=$gmin
.control
set num_threads=1
tran 5p $stop 0 5p
wrdata driven.txt i(viovss)
quit
.endc
.end
