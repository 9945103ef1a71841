* baselinedrift ${kind} ${cell} ${corner} ${label}
.include "${model_card}"
${includes}
.temp ${temperature}
.option noinit klu rshunt=1e12
.param vdd=${vdd} slew=1e-11 t1=1e-11 base_a=0 toggle_a=0
${capacitors}
VDD vdd 0 {vdd}
VSS vss 0 0
${source}
${stages}
