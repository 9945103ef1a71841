* ideal cells with hand-known answers: a buffer and an inverter made of controlled sources, 1 fF on the input
.subckt IDEALBUF VSS VDD A Y
C1 A VSS 1f
E1 Y VSS A VSS 1
.ends

.subckt IDEALINV VSS VDD A Y
C1 A VSS 1f
E1 Y VSS VDD A 1
.ends
