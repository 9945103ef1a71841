* baselinedrift playback ${cell} ${corner} ${edge}
.include "${model_card}"
${includes}
.temp ${temperature}
.option noinit klu rshunt=1e12
.param vdd=${vdd} slew=1e-11 t1=1e-11 cextra=1e-15 cfirst=1e-15 csecond=1e-15 cnldm=1e-15 creceiver=${creceiver}
.param ${levels}
.param ${times}
VDD vdd 0 {vdd}
VSS vss 0 0
* reference: the driver cell on the shipped driver waveform, loaded by the receiver and the make-up capacitor
${sources}
X1 ${nodes} ${cell}
${reference_receiver}
CX ${output} 0 {cextra}
CR1 ref_out 0 {creceiver}
* playback: the ECSM waveform an ECSM reader builds for the receiver drives the same receiver and load
${playback_source}
${playback_receiver}
CR2 play_out 0 {creceiver}
* capacitor run: the driver into the make-up capacitor and the receiver model, copied by an ideal buffer onto a
* third receiver; the model holds the first ECSM value up to the delay threshold and the second past it
X2 ${capacitor_nodes} ${cell}
CC cap_drive 0 {cextra}
* Each part of the model is a capacitor to a copy of the node clamped at the threshold, so that it draws current on
* its own side only. A capacitor given by its charge (Q=) crossed the threshold 0.12 ps early against a plain
* capacitor of the first value, and under klu once left the copied receiver's output at -4e15 V.
CMB cap_drive cap_below {${below}}
BMB cap_below 0 V=max(v(cap_drive), ${threshold})
CMA cap_drive cap_above {${above}}
BMA cap_above 0 V=min(v(cap_drive), ${threshold})
ECOPY cap_in 0 cap_drive 0 1
${capacitor_receiver}
CR3 cap_out 0 {creceiver}
* NLDM run: the driver into the make-up capacitor and the receiver's NLDM pin capacitance, copied onto a fourth
X3 ${nldm_nodes} ${cell}
CN nldm_drive 0 {cextra+cnldm}
ENLDM nldm_in 0 nldm_drive 0 1
${nldm_receiver}
CR4 nldm_out 0 {creceiver}
