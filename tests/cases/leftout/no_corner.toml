kind = "models"
kit = "asap7"

[library]
cells = ["NOR3x1_ASAP7_75t_R"]
