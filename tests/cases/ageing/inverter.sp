* an inverter as the netlist writer leaves it
.subckt INV VSS VDD A Y
NM0 Y A VSS VSS nmos_rvt L=2e-08 nfin=3 $X=0.071 $Y=0.027
NM1 Y A VDD VDD pmos_rvt L=2e-08 nfin=3 $X=0.071
+ $Y=0.162
.ends
