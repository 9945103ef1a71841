"""Bounds of our own checks, as the specification sets them."""

# table check points, and the ECSM playback
CHECK_PERCENT = 5.0
CHECK_FLOOR_PS = 2.0

# ECSM receiver model between the slews of its index, against direct simulation, in percent
RECEIVER_PERCENT = 1.0

# rings and whole timed paths
PATH_PERCENT = 10.0

# shift proof, in volts
SHIFT_FLOOR_V = 0.2e-3
SHIFT_RELATIVE = 0.01
NMOS_OFFSET_V = 0.2e-3
