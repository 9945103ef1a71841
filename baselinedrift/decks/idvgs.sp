* baselinedrift idvgs ${corner}
.include "${kit_card}"
${models}
.temp ${temperature}
* klu is set because ngspice 45 falls back to the slower SPARSE solver after each reset
.option noinit klu
.param vdd=${vdd} linear=${linear}
VG gate 0 0
* Every drain is held at ground and the source and gate move instead. A drain
* node near the supply resolves the BSIM-CMG drain current only to about 1e-13 A,
* a few percent of the off current.
VSOURCE_P_SATURATION source_p_saturation 0 {vdd}
VSOURCE_P_LINEAR source_p_linear 0 {linear}
VSOURCE_N_SATURATION source_n_saturation 0 {-vdd}
VSOURCE_N_LINEAR source_n_linear 0 {-linear}
EGATE_P_SATURATION gate_p_saturation source_p_saturation gate 0 -1
EGATE_P_LINEAR gate_p_linear source_p_linear gate 0 -1
EGATE_N_SATURATION gate_n_saturation source_n_saturation gate 0 1
EGATE_N_LINEAR gate_n_linear source_n_linear gate 0 1
${devices}
