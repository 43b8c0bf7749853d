dantenna models defined a second time after the kit's section

.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerDIO.lib dio_tt

* define darea and dperim again with tt=0, which ngspice 45 ignores
.model darea d (tt=0)
.model dperim d (tt=0)

xn a 0 dantenna l=0.64u w=0.48u
va a 0 -1

.control
op

* read back the transit times
showmod #darea : tt
showmod #dperim : tt
.endc
.end
