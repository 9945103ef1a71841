# Corners of the sample case, included by sample.toml
kind = "models"
kit = "asap7"

[[corner]]
name = "tt"
process = "tt"
vdd = 0.7
temp = 25

[[corner]]
name = "ss"
process = "ss"
vdd = 0.63
temp = 100
