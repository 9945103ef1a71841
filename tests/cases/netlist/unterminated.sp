* a subcircuit that never ends
.subckt BROKEN VSS VDD A Y
M0 Y A VSS VSS nmos_rvt L=2e-08 nfin=3
