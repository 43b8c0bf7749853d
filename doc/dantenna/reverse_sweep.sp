dantenna reverse current near zero bias at 25 C and 85 C

.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerDIO.lib dio_tt

* place the clamp gate diode of sg13g2_Clamp_N2N2D (xdgate) and one diode of sg13g2_DCNDiode, 114 times its area
xgate gate 0 dantenna l=0.64u w=0.48u
xdcn dcn 0 dantenna l=1.26u w=27.78u
vgate gate 0 0
edcn dcn 0 gate 0 1

.control
* save the currents of both diodes and of the three parts of the clamp gate diode
save i(vgate) i(edcn) @d.xgate.d1[id] @d.xgate.d2[id] @d.xgate.d3[id]
set wr_singlescale
set wr_vecnames
option numdgt=7

* sweep the anode from -0.2 V to 0 V in 1 mV steps at each temperature
foreach temp 25 85
  option temp=$temp
  dc vgate -0.2 0 1m
  let gate = -i(vgate)
  let dcn = -i(edcn)
  wrdata sweep_{$temp}.txt gate @d.xgate.d1[id] @d.xgate.d2[id] @d.xgate.d3[id] dcn
end
.endc
.end
