dantenna and dpantenna transit times as loaded

* run.sh sets DIODE_LIB to the kit's cornerDIO.lib or to one of its copies
.lib $DIODE_LIB dio_tt

* place one dantenna and one dpantenna of the clamp gate size
xn a 0 dantenna l=0.64u w=0.48u
xp 0 a dpantenna l=0.64u w=0.48u
va a 0 -1

.control
op

* read back the transit times
showmod #darea : tt
showmod #dperim : tt
showmod #dparea : tt
showmod #dpperim : tt
.endc
.end
