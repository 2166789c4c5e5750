# runs the study decks at the locked corners, one ngspice thread and one folder each
set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
set corners {
    tt      tt 1.80  27
    ss_cold ss 1.62 -40
    ff_hot  ff 1.98  85
    fs_cold fs 1.62 -40
    sf_cold sf 1.62 -40
    fs_hot  fs 1.98  85
}
set deck [lindex $argv 0]
set only [lrange $argv 1 end]
set library [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
set jobs {}
foreach {name process supply temp} $corners {
    if {[llength $only] && $name ni $only} continue
    set folder [file join $root build study $deck $name]
    file mkdir $folder
    set chan [open [file join $folder corner.spice] w]
    puts $chan ".lib $library $process\n.temp $temp\n.param supply=$supply"
    close $chan
    file copy -force [file join $root build spice lif_neuron.spice] [file join $folder neuron.spice]
    set chan [open [file join $root benches study $deck.sp] r]
    set text [read $chan]
    close $chan
    if {$deck eq "loop"} {
        regsub {XC1 D1 CG IIN VSS} $text {} text
    }
    set chan [open [file join $folder deck.sp] w]
    puts -nonewline $chan $text
    close $chan
    if {$deck eq "loop"} {
        set chan [open [file join $folder neuron.spice] r]
        set netlist [read $chan]
        close $chan
        if {![regsub {XC1 D1 CG IIN VSS} $netlist {XC1 D1 CGX IIN VSS} netlist]} {
            error "cascode line not found in the netlist"
        }
        set chan [open [file join $folder neuron.spice] w]
        puts -nonewline $chan $netlist
        close $chan
    }
    lappend jobs $name [open |[list sh -c "cd $folder && ngspice -b deck.sp > run.log 2>&1; echo \$?"] r]
}
set failed 0
foreach {name chan} $jobs {
    set status [string trim [read $chan]]
    close $chan
    set log [file join $root build study $deck $name run.log]
    if {$status ne "0"} {
        puts "$name: ngspice exited $status, see $log"
        incr failed
        continue
    }
    set chan [open $log r]
    foreach line [split [read $chan] \n] {
        if {[regexp {^point current = (\S+)} $line -> current]} {
            puts -nonewline "\n$name $current:"
        } elseif {[regexp {^([a-z_().]+) = (\S+)$} $line -> key value]} {
            puts -nonewline " $key=$value"
        }
    }
    close $chan
    puts ""
}
exit [expr {$failed > 0}]
