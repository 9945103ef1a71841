* baselinedrift logic ${cell} ${corner}
.include "${model_card}"
.include "${netlist}"
.temp ${temperature}
.option noinit klu
.param vdd=${vdd} ${levels}
VDD vdd 0 {vdd}
VSS vss 0 0
${sources}
X1 ${nodes} ${cell}
