# Arrival of a timed path for a rising and a falling input

set script_name timed_path
source [file join [file dirname [file normalize [info script]]] common.tcl]

# Fetch a required positive number
proc require_positive {name} {
  set value [require_env $name]
  if {![string is double -strict $value] || $value <= 0.0} {
    fail "$name must be a positive number, got '$value'"
  }
  return $value
}

# Name an edge as the result lines write it
proc edge_name {mark} {
  switch -- $mark {
    "^" { return rise }
    "v" { return fall }
  }
  fail "unknown transition '$mark' on the path"
}

# Check the inputs
set liberty_file [require_file OMBER_LIB]
set verilog_file [require_file OMBER_VERILOG]
set top [require_env OMBER_TOP]
set slew [require_positive OMBER_SLEW]
set load [require_positive OMBER_LOAD]

# Read the Liberty and the netlist
note "reading Liberty $liberty_file"
run_checked "read_liberty" {read_liberty $liberty_file}
note "reading Verilog $verilog_file"
run_checked "read_verilog" {read_verilog $verilog_file}

# Link the top
lassign [run_checked "link_design" {link_design -no_black_boxes $top}] linked
if {$linked != 1} {
  fail "link_design $top failed"
}
note "linked $top with [sta::network_leaf_instance_count] instance(s)"

# Require one path input and one output
# The side inputs are constants in the netlist, so no other port exists.
set inputs [all_inputs]
set outputs [all_outputs]
if {[llength $inputs] != 1 || [llength $outputs] != 1} {
  fail "$top must have one input and one output port, not [llength $inputs] and [llength $outputs]"
}
set input [lindex $inputs 0]
set output [lindex $outputs 0]
note "path from [get_full_name $input] to [get_full_name $output]"

# Print the units that the slew and load are read in
set time_unit [sta::unit_scale time]
set capacitance_unit [sta::unit_scale capacitance]
puts [format "OMBER_STA_UNITS %.9e %.9e" $time_unit $capacitance_unit]

# Set the input transition and the output load
run_checked "set_input_transition" {set_input_transition $slew $input}
run_checked "set_load" {set_load $load $output}
note "input transition $slew and load $load in the library's units"

foreach edge {rise fall} {
  # Find the one path of this input edge
  lassign [run_checked "find_timing_paths $edge" {
    find_timing_paths -${edge}_from $input -to $output -unconstrained -path_delay max
  }] ends
  if {[llength $ends] != 1} {
    fail "expected one path for the $edge input edge, found [llength $ends]"
  }

  # Copy every point out at once
  # A later search frees the path objects, after which they read as zeros.
  set points {}
  foreach point [get_property [lindex $ends 0] points] {
    lappend points [list [$point pin] [edge_name [$point edge]] [$point arrival]]
  }
  if {[lindex $points 0 1] ne $edge} {
    fail "the $edge path does not start with a $edge edge"
  }
  set arrival [lindex $points end 2]

  # Walk the points two at a time, from an instance input to its output
  set stage 0
  set index 1
  while {$index + 1 < [llength $points]} {
    lassign [lindex $points $index] from_pin from_edge from_arrival
    lassign [lindex $points [expr {$index + 1}]] to_pin to_edge to_arrival
    if {[$from_pin is_top_level_port] || [$to_pin is_top_level_port]} {
      fail "the $edge path leaves the instances at point $index"
    }
    set instance [$from_pin instance]
    if {[get_full_name $instance] ne [get_full_name [$to_pin instance]]} {
      fail "points $index and [expr {$index + 1}] of the $edge path lie on different instances"
    }
    incr stage
    set cell [get_property $instance ref_name]
    set vertex [lindex [$from_pin vertices] 0]
    set input_slew [$vertex slew $from_edge max]
    puts [format "OMBER_STA_STAGE %s %d %s %s %s %s %s %s %.9e %.9e" $edge $stage \
      [get_full_name $instance] $cell [$from_pin port_name] [$to_pin port_name] \
      $from_edge $to_edge $input_slew [expr {$to_arrival - $from_arrival}]]

    # Name every arc of the entered pin and whether the constants left it enabled
    foreach arc [get_timing_edges -from $from_pin -to $to_pin] {
      set when [string map {" " ""} [$arc cond]]
      if {$when eq ""} {
        set when "-"
      }
      set state [expr {[$arc is_disabled_constant] ? "disabled" : "enabled"}]
      puts "OMBER_STA_ARC $edge $stage $when $state"
    }
    incr index 2
  }
  if {$stage == 0 || $index != [llength $points] - 1} {
    fail "the $edge path does not end at the output port after whole stages"
  }

  # Print the path for the log, then its arrival
  lassign [run_checked "report_checks $edge" {
    report_checks -${edge}_from $input -to $output -unconstrained -path_delay max \
      -fields {slew cap input_pins} -digits 6
  }] result report
  puts -nonewline $report
  puts [format "OMBER_STA_PATH %s %.9e %d" $edge $arrival $stage]
}
exit 0
