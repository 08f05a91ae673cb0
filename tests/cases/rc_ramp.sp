* rc_ramp.sp  a source ramping 1 V/us into 1 kohm and 1 pF
vforce force 0 pwl(0 0 1u 1 100u 1)
rload  force out 1k
cload  out   0   1p
.end
