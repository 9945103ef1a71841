include = "tests/cases/leftout/sample.limits.toml"
library = "NOR3x1_ASAP7_75t_R"
