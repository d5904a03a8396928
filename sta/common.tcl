# Helpers of the OpenSTA scripts, which set script_name before they source this file

# Report an error and stop
# OpenSTA routes the Tcl stderr channel into its report, so these messages
# appear on stdout after the progress lines.
proc fail {message {details ""}} {
  puts -nonewline stderr $details
  puts stderr "$::script_name: error: $message"
  exit 1
}

# Print a progress line
proc note {message} {
  puts "$::script_name: $message"
}

# Fetch a required variable
proc require_env {name} {
  if {![info exists ::env($name)] || [string trim $::env($name)] eq ""} {
    fail "environment variable $name is not set"
  }
  return $::env($name)
}

# Fetch a required file path
proc require_file {name} {
  set path [require_env $name]
  if {![file isfile $path] || ![file readable $path]} {
    fail "$name names $path, which is not a readable file"
  }
  return $path
}

# Run a step and return what it printed
# OpenSTA reports most Liberty and Verilog problems as warnings and carries
# on, so any Warning or Error line in the captured output fails the run.
proc run_checked {label body} {
  sta::redirect_string_begin
  set code [catch {uplevel 1 $body} result]
  set output [sta::redirect_string_end]

  if {$code != 0} {
    fail "$label failed: $result" $output
  }
  set problems [regexp -all -line -inline {^(?:Warning|Error).*$} $output]
  if {[llength $problems] > 0} {
    fail "$label reported [llength $problems] warning(s) or error(s)" $output
  }
  return [list $result $output]
}
