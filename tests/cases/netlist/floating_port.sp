* port Z reaches no transistor
.subckt PM_FLOAT%A vss A N_M0_g
r1 A N_M0_g 10
.ends

.subckt PM_FLOAT%Y vss Y N_M0_d
r1 Y N_M0_d 10
.ends

.subckt FLOAT VSS VDD A Y Z
M0 N_M0_d N_M0_g VSS VSS nmos_rvt L=2e-08 nfin=3
x_PM_FLOAT%A vss A N_M0_g PM_FLOAT%A
x_PM_FLOAT%Y vss Y N_M0_d PM_FLOAT%Y
.ends
