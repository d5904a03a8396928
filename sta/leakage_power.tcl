# Leakage power at set input duties

set script_name leakage_power
source [file join [file dirname [file normalize [info script]]] common.tcl]

# Check the inputs
set liberty_file [require_file OMBER_LIB]
set verilog_file [require_file OMBER_VERILOG]
set top [require_env OMBER_TOP]
set duties [require_env OMBER_DUTIES]
if {[catch {llength $duties} pair_count] || $pair_count % 2 != 0} {
  fail "OMBER_DUTIES must be a Tcl list of port/duty pairs, got '$duties'"
}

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
set instance_count [sta::network_leaf_instance_count]
if {$instance_count == 0} {
  fail "$top contains no cell instances"
}
note "linked $top with $instance_count instance(s)"

# Zero the default activity
# Inputs missing from OMBER_DUTIES keep the OpenSTA default duty of 0.5.
run_checked "set default activity" {
  set_power_activity -input -density 0 -duty 0.5
}

# Apply the listed duties
set listed [dict create]
foreach {port_name duty} $duties {
  if {[dict exists $listed $port_name]} {
    fail "port $port_name is listed twice in OMBER_DUTIES"
  }
  set ports [get_ports -quiet $port_name]
  if {[llength $ports] != 1 || [get_full_name $ports] ne $port_name} {
    fail "$top has no port named $port_name"
  }
  if {[get_property $ports direction] ne "input"} {
    fail "port $port_name is not an input"
  }
  if {![string is double -strict $duty] || $duty < 0.0 || $duty > 1.0} {
    fail "duty '$duty' of port $port_name is not a number from 0 to 1"
  }
  run_checked "set duty of $port_name" {
    set_power_activity -input_ports $ports -density 0 -duty $duty
  }
  dict set listed $port_name $duty
  note "port $port_name duty $duty"
}

# Name the inputs left at the default
foreach port [all_inputs] {
  set port_name [get_full_name $port]
  if {![dict exists $listed $port_name]} {
    note "port $port_name is not listed and keeps duty 0.5"
  }
}

# Report the power
set report [lindex [run_checked "report_power" {report_power -digits 8}] 1]
puts -nonewline $report
if {![regexp -line {^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)} $report \
        match internal switching leakage total]
    || ![string is double -strict $leakage]} {
  fail "no leakage value found in the report_power Total row"
}

# Print the result
puts [format "OMBER_STA_LEAKAGE %.8e" $leakage]
exit 0
