* stall check: an RC charged by a 1 ns ramp, no kit models
vin in 0 pwl(0 0 1n 1)
r1 in out 1k
c1 out 0 1p
.save v(in) v(out)
.end
