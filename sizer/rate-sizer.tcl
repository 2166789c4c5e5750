#!/usr/bin/env tclsh
set here [file dirname [file normalize [info script]]]
source [file join $here lib sizes.tcl]
source [file join $here lib netlist.tcl]

proc usage {} {
    puts stderr "usage: tclsh sizer/rate-sizer.tcl netlist SIZES ?-o FOLDER?"
    exit 2
}

proc main {argv} {
    set command [lindex $argv 0]
    switch -- $command {
        netlist {
            set rest [lrange $argv 1 end]
            if {[llength $rest] ni {1 3}} usage
            set sizesFile [lindex $rest 0]
            set folder build/spice
            if {[llength $rest] == 3} {
                if {[lindex $rest 1] ne "-o"} usage
                set folder [lindex $rest 2]
            }
            set s [sizes::read $sizesFile]
            set cells [netlist::write $s $folder "rate-sizer netlist [file tail $sizesFile]"]
            puts "netlist: [llength $cells] cells in $folder"
        }
        default usage
    }
}

if {[catch {main $argv} message]} {
    puts stderr "rate-sizer: $message"
    exit 1
}
