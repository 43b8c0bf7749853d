* garbled deck: a transistor of a model nobody defines
vin in 0 pwl(0 0 1n 1)
r1 in out 1k
m1 out in 0 0 nosuchmodel
.end
