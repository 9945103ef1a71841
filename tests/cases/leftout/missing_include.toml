include = "tests/cases/leftout/absent.limits.toml"

[library]
cells = ["NOR3x1_ASAP7_75t_R"]
