read_liberty written.lib

# cells and pins
foreach cell [get_lib_cells writer_case/*] {
  report_lib_cell $cell
  foreach pin [get_lib_pins -of_objects $cell] {
    puts "[get_name $cell]/[get_name $pin] [get_property $pin direction] [get_property $pin capacitance]"
  }
  puts ""
}

# table lookups on the grid
read_verilog [file join [file dirname [info script]] top.v]
link_design top
set_input_transition 10 [all_inputs]
set_load 1 [all_outputs]
report_dcalc -from inverter/A -to inverter/Y
report_dcalc -from xor_gate/A -to xor_gate/Y
report_dcalc -from xor_gate/B -to xor_gate/Y
