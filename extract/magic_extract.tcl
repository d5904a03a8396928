# C-only extraction of one standard cell
#
# Run from the output folder, for example:
#   OMBER_CELL=sky130_fd_sc_hd__a21oi_2 OMBER_MAG_DIR=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/mag \
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc magic_extract.tcl
# Magic writes its .ext beside the .mag it reads unless told otherwise, so every file goes to the
# current folder, and the kit's folder is only searched.

# Magic carries on after a failed command and exits 0 at quit, so any error ends the run with status 1
proc extract_cell {} {
    global env

    # Read the settings
    foreach name {OMBER_CELL OMBER_MAG_DIR} {
        if {![info exists env($name)] || $env($name) eq ""} {
            puts stderr "magic_extract: $name is not set"
            exit 1
        }
    }
    set cell $env(OMBER_CELL)
    set mag_dir $env(OMBER_MAG_DIR)
    set out_dir [pwd]
    if {![file readable [file join $mag_dir $cell.mag]]} {
        puts stderr "magic_extract: no layout [file join $mag_dir $cell.mag]"
        exit 1
    }

    # Load the layout without writing into the kit
    drc off
    path search [concat "+$mag_dir"]
    load $cell -dereference
    if {[cellname list self] ne $cell} {
        puts stderr "magic_extract: $cell did not load"
        exit 1
    }
    select top cell

    # Extract capacitance to substrate and between nets. The coupling capacitors carry the input to output
    # (Miller) charge, which moves the delay and slew at light loads
    extract path $out_dir
    extract do local
    extract do capacitance
    extract do coupling
    extract no resistance
    extract no length
    extract all

    # Write an ngspice subcircuit with every capacitor and the sizes in microns
    ext2spice lvs
    ext2spice format ngspice
    ext2spice subcircuit top on
    ext2spice cthresh 0
    ext2spice scale off
    ext2spice -p $out_dir -o [file join $out_dir $cell.spice]

    if {![file exists [file join $out_dir $cell.spice]]} {
        error "ext2spice wrote no [file join $out_dir $cell.spice]"
    }
    puts "magic_extract: wrote [file join $out_dir $cell.spice]"
}

if {[catch extract_cell message]} {
    puts stderr "magic_extract: $message"
    exit 1
}
quit -noprompt
