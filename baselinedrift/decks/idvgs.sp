* baselinedrift idvgs ${corner}
.include "${kit_card}"
${models}
.temp ${temperature}
* klu is set because ngspice 45 falls back to the slower SPARSE solver after each reset
.option noinit klu abstol=1e-15
VDD vdd 0 ${vdd}
VG gate 0 0
* pMOS gates sit |Vgs| below the supply
EGATE gate_p vdd gate 0 -1
${devices}
