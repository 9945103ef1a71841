* baselinedrift spice test rc
.option noinit
.param r=1000 c=1e-14 td=1e-11 tr=1e-12
Va a 0 pwl(0 0 {td} 0 {td+tr} 0.7)
R1 a y {r}
C1 y 0 {c}
