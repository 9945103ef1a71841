* baselinedrift playback test: charge of the behavioural receiver model
.option klu
.param vdd=0.7 c1=2e-15 c2=3e-15 vrise=0.28 vfall=0.455
* rising: the first value below the threshold
VRISE rise_in 0 pwl(0 0 10p 0 110p {vdd})
RRISE rise_in rise_meter 1k
VMRISE rise_meter rise 0
CRISE1 rise rise_below {c1}
BRISE1 rise_below 0 V=max(v(rise), vrise)
CRISE2 rise rise_above {c2}
BRISE2 rise_above 0 V=min(v(rise), vrise)
* falling: the first value above the threshold
VFALL fall_in 0 pwl(0 {vdd} 10p {vdd} 110p 0)
RFALL fall_in fall_meter 1k
VMFALL fall_meter fall 0
CFALL2 fall fall_below {c2}
BFALL2 fall_below 0 V=max(v(fall), vfall)
CFALL1 fall fall_above {c1}
BFALL1 fall_above 0 V=min(v(fall), vfall)
.control
set num_threads=1
tran 0.01p 300p
meas tran rise_at when v(rise)=0.28 rise=1
meas tran rise_end when v(rise)=0.63 rise=1
meas tran rise_first integ i(vmrise) from=0 to=$&rise_at
meas tran rise_second integ i(vmrise) from=$&rise_at to=$&rise_end
meas tran fall_at when v(fall)=0.455 fall=1
meas tran fall_end when v(fall)=0.14 fall=1
meas tran fall_first integ i(vmfall) from=0 to=$&fall_at
meas tran fall_second integ i(vmfall) from=$&fall_at to=$&fall_end
* the same run with c1 and c2 altered, as playback sets its capacitors at each point
alterparam c1=1.5e-15
alterparam c2=4e-15
reset
tran 0.01p 300p
meas tran rise_at_altered when v(rise)=0.28 rise=1
meas tran rise_end_altered when v(rise)=0.63 rise=1
meas tran rise_first_altered integ i(vmrise) from=0 to=$&rise_at_altered
meas tran rise_second_altered integ i(vmrise) from=$&rise_at_altered to=$&rise_end_altered
meas tran fall_at_altered when v(fall)=0.455 fall=1
meas tran fall_end_altered when v(fall)=0.14 fall=1
meas tran fall_first_altered integ i(vmfall) from=0 to=$&fall_at_altered
meas tran fall_second_altered integ i(vmfall) from=$&fall_at_altered to=$&fall_end_altered
quit
.endc
.end
