# Yosys mapping of a written Liberty

# Take the inputs from the environment
proc setting {name fallback} {
    if {[info exists ::env($name)] && $::env($name) ne ""} {
        return $::env($name)
    }
    if {$fallback eq ""} {
        puts "mapping: $name is not set"
        exit 1
    }
    return $fallback
}

set lib [setting OMBER_LIB ""]
set techmap [setting OMBER_TECHMAP ""]
set netlist [setting OMBER_NETLIST ""]
set mapper [setting OMBER_MAPPER luts]
set design [setting OMBER_DESIGN [file join [file dirname [info script]] aoi_tree.v]]
set top [setting OMBER_TOP aoi_tree]
source [setting OMBER_SETTINGS ""]
puts "mapping: $design (top $top) onto $lib with $mapper, LUT size $lut_size, flops {$flop_cells}"

# Read the cells as black boxes and synthesise the design to Yosys's gates
yosys read_liberty -lib $lib
yosys read_verilog $design
yosys synth -top $top -flatten -noabc

# Map the flops, once the library holds one
if {[llength $flop_cells] > 0} {
    puts "mapping: dfflibmap onto $flop_cells"
    yosys dfflibmap -liberty $lib
}

# Map the logic to LUTs, or to the gate types that the cells implement
if {$mapper eq "luts"} {
    # Strash alone, without ABC's restructuring, so that every LUT is a cut of the design's own gates
    puts "mapping: ABC LUT mapping with if -K $lut_size"
    yosys abc -lut $lut_size -script "+strash;if,-K,$lut_size"
} elseif {$mapper eq "gates"} {
    puts "mapping: ABC gate mapping to [join $abc_gates ,]"
    yosys abc -g [join $abc_gates ,]
} else {
    puts "mapping: OMBER_MAPPER is luts or gates, not $mapper"
    exit 1
}

# Replace the LUTs and gates with the library's cells
yosys opt_clean
yosys techmap -map $techmap
yosys opt_clean
yosys write_verilog -noattr $netlist
yosys design -save mapped

# Prove the mapped netlist equal to the design, with the cells' own functions. The SAT solver cannot model an
# asynchronous clear or preset, so async2sync turns them synchronous in both before the proof
puts "mapping: proving $netlist against $design"
yosys read_liberty -overwrite $lib
yosys rename $top gate
yosys read_verilog $design
yosys proc
yosys rename $top gold
yosys equiv_make gold gate equiv
yosys hierarchy -top equiv
yosys flatten
yosys async2sync
yosys equiv_simple -seq 2
yosys equiv_induct
yosys equiv_status -assert

# Count the mapped cells
yosys design -load mapped
yosys stat -liberty $lib
