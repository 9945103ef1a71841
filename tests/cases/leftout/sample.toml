# Four R cells at the corners of the included file
include = "tests/cases/leftout/sample.limits.toml"

[library]
cells = ["NOR3x1_ASAP7_75t_R", "XOR2xp5_ASAP7_75t_R", "INVx1_ASAP7_75t_R", "NAND2xp5_ASAP7_75t_R"]
