# baselinedrift chain: @{stages} stages of @{cell}, filled in by baselinedrift/chain.py
read_liberty @{liberty}
read_verilog @{verilog}
link_design chain
set_load 0 [all_outputs]

set last [get_pins x@{stages}/@{output}]
set input_rise @{slew}
set input_fall @{slew}
# the input transition follows the output's, edge by edge, as in a ring cut open at one net
set converged 0
for {set round 1} {$round <= @{rounds}} {incr round} {
  set_input_transition -rise $input_rise [get_ports in]
  set_input_transition -fall $input_fall [get_ports in]
  set output_rise [get_property $last slew_max_rise]
  set output_fall [get_property $last slew_max_fall]
  if {abs($output_rise - $input_rise) <= @{tolerance} && abs($output_fall - $input_fall) <= @{tolerance}} {
    set converged 1
    break
  }
  set input_rise $output_rise
  set input_fall $output_fall
}

# the delay of each launching edge: the arrival at the end of the chain, in ps
foreach edge {rise fall} {
  set ends [find_timing_paths -${edge}_from [get_ports in] -to [get_ports out] -path_delay max -unconstrained]
  if {[llength $ends] != 1} {
    puts "chain error: [llength $ends] paths from a $edge at in"
    exit 1
  }
  set delay($edge) [expr {[[lindex $ends 0] data_arrival_time] / 1e-12}]
}
puts [format "chain converged %d rounds %d input_rise %.6f input_fall %.6f output_rise %.6f output_fall %.6f rise_launched %.6f fall_launched %.6f" \
  $converged [expr {min($round, @{rounds})}] $input_rise $input_fall $output_rise $output_fall \
  $delay(rise) $delay(fall)]
