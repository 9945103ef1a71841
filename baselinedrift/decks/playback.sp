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
CM cap_drive 0 Q='${receiver_model}'
ECOPY cap_in 0 cap_drive 0 1
${capacitor_receiver}
CR3 cap_out 0 {creceiver}
* NLDM run: the driver into the make-up capacitor and the receiver's NLDM pin capacitance, copied onto a fourth
X3 ${nldm_nodes} ${cell}
CN nldm_drive 0 {cextra+cnldm}
ENLDM nldm_in 0 nldm_drive 0 1
${nldm_receiver}
CR4 nldm_out 0 {creceiver}
