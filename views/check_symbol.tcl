source [file join [file dirname [file normalize [info script]]] views.tcl]

proc check_symbol {arguments} {
    if {[llength $arguments] != 6 || [lindex $arguments 4] ne "-o"} {
        puts stderr "usage: tclsh views/check_symbol.tcl SCHEMATIC LIBRARY SPICE CELL -o FOLDER"
        exit 2
    }
    lassign $arguments schematic library spice cell - folder
    set netlist [views::netlist_schematic $schematic $library $folder]
    set ports [views::compare_pins $netlist $spice $cell]
    views::compare_directions [file join $library $cell.sym]
    puts "symbol: $cell PASS, [llength $ports] pins in the order of the .subckt line"
}

if {[catch {check_symbol $argv} message]} {
    puts "symbol: FAIL $message"
    exit 1
}
