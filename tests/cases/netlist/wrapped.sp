* a two-transistor cell whose width sits on a continuation line
.subckt PM_WRAP%A vss A N_M0_g N_M1_g
r1 A N_M0_g 10
r2 A N_M1_g 10
.ends

.subckt PM_WRAP%Y vss Y N_M0_d N_M1_d
r1 Y N_M0_d 10
r2 Y N_M1_d 10
.ends

.subckt WRAP VSS VDD A Y
M0 N_M0_d N_M0_g VSS VSS nmos_rvt L=2e-08
+ W=8.1e-08 nfin=3 $X=0.071 $Y=0.027
M1 N_M1_d N_M1_g VDD VDD pmos_rvt L=2e-08 W=8.1e-08 nfin=3
x_PM_WRAP%A vss A N_M0_g N_M1_g PM_WRAP%A
x_PM_WRAP%Y vss Y N_M0_d N_M1_d
+ PM_WRAP%Y
.ends

.subckt UNUSED VSS VDD A Y
.ends
