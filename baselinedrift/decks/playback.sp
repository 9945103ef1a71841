* baselinedrift playback ${cell} ${corner} ${edge}
.include "${model_card}"
${includes}
.temp ${temperature}
.option noinit klu rshunt=1e12
.param vdd=${vdd} slew=1e-11 t1=1e-11 cextra=1e-15 cload=1e-15 creceiver=${creceiver}
.param ${levels}
.param ${times}
VDD vdd 0 {vdd}
VSS vss 0 0
* reference: the driver cell on the shipped driver waveform, loaded by the receiver and a capacitor
${sources}
X1 ${nodes} ${cell}
${reference_receiver}
CX ${output} 0 {cextra}
CR1 ref_out 0 {creceiver}
* playback: the interpolated ECSM waveform of the ${edge} output drives the same receiver and load
${playback_source}
${playback_receiver}
CR2 play_out 0 {creceiver}
* capacitor run: the driver into a plain capacitor of the point's load, copied by an ideal buffer onto a third receiver
X2 ${capacitor_nodes} ${cell}
CC cap_drive 0 {cload}
ECOPY cap_in 0 cap_drive 0 1
${capacitor_receiver}
CR3 cap_out 0 {creceiver}
