* baselinedrift ${kind} ${cell} ${corner}
.include "${model_card}"
.include "${netlist}"
.temp ${temperature}
* rshunt gives floating stack nodes a DC path, without which the operating point of MAJx2_R fails
* klu is set because ngspice 45 falls back to the slower SPARSE solver after each reset
.option noinit klu rshunt=1e12
.param vdd=${vdd} slew=${slew} cload=${cload} t1=${t1}
.param ${levels}
VDD vdd 0 {vdd}
VSS vss 0 0
${sources}
X1 ${nodes} ${cell}
CL ${output} 0 {cload}
