* baselinedrift ${kind} ${cell} ${corner}
.include "${model_card}"
.include "${netlist}"
.temp ${temperature}
.option noinit
.param vdd=${vdd} slew=${slew} cload=${cload} t1=${t1} t2=${t2}
.param ${levels}
VDD vdd 0 {vdd}
VSS vss 0 0
${sources}
X1 ${nodes} ${cell}
CL ${output} 0 {cload}
