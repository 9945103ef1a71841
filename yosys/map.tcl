# Map the adder with one library and write the netlist as JSON
yosys -import

set library $::env(BASELINEDRIFT_LIB)
set netlist $::env(BASELINEDRIFT_NETLIST)

read_verilog [file join [file dirname [info script]] adder.v]
synth -top adder4 -flatten
# flatten leaves scope markers that are no logic
delete t:\$scopeinfo
abc -liberty $library
opt_clean
stat -liberty $library
write_json $netlist
