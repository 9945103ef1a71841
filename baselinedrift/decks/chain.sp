* baselinedrift chain ${cell} ${corner}
.include "${model_card}"
.include "${netlist}"
.temp ${temperature}
.option noinit klu rshunt=1e12
.param vdd=${vdd} slew=${slew} t1=${t1} t2=${t2}
VDD vdd 0 {vdd}
VSS vss 0 0
* the source makes one rising and one falling edge of the shipped driver waveform
${source}
* two stages shape the edge as a ${cell} drives it, then the timed stages, then two that load the last
${stages}
