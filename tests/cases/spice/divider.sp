* baselinedrift spice test divider
.option noinit
.param vin=0.7 r=1000
Vin a 0 {vin}
R1 a y 1000
R2 y 0 {r}
