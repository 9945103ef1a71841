# Two R cells at tt, under a name of its own
name = "sample_ecsm"
kind = "models"
kit = "asap7"

[[corner]]
name = "tt"
process = "tt"
vdd = 0.7
temp = 25

[library]
cells = ["NOR3x1_ASAP7_75t_R", "INVx1_ASAP7_75t_R"]
