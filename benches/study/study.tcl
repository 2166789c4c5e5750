# study decks at the locked corners, one ngspice thread and one folder each
namespace eval study {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
}
source [file join $study::root benches spikes.tcl]

# corners of a locked limits file as a dict: name -> {process vdd temp}
proc study::corners {path} {
    if {![file readable $path]} {
        error "no limits file $path"
    }
    set chan [open $path r]
    set text [read $chan]
    close $chan
    set result [dict create]
    foreach block [lrange [split [string map {{[[corner]]} \x01} $text] \x01] 1 end] {
        set block [lindex [split [string map {{[[} \x02} $block] \x02] 0]
        foreach key {name process vdd temp} {
            if {![regexp -line "^$key\\s*=\\s*\"?(\[^\"\\s\]+)\"?\\s*$" $block -> $key]} {
                error "$path: a corner has no $key"
            }
        }
        if {![string is double -strict $vdd] || ![string is double -strict $temp]} {
            error "$path: corner $name has a garbled supply or temperature"
        }
        dict set result $name [list $process $vdd $temp]
    }
    if {[dict size $result] == 0} {
        error "$path holds no corner"
    }
    return $result
}

# run deck at the given corners on netlist, with optional {pattern replacement} edits of the netlist
# and @key@ placeholders of the deck filled from values
proc study::run {deck corners netlist {edits {}} {values {}}} {
    variable root
    set library [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    if {![file readable $netlist]} {
        error "no netlist $netlist"
    }
    set chan [open $netlist r]
    set text [read $chan]
    close $chan
    foreach {pattern replacement} $edits {
        if {![regsub $pattern $text $replacement text]} {
            error "$netlist has no line matching $pattern"
        }
    }
    set jobs {}
    dict for {name corner} $corners {
        lassign $corner process supply temp
        set folder [file join $root build study [file rootname [file tail $deck]] $name]
        file delete -force $folder
        file mkdir $folder
        set chan [open [file join $folder corner.spice] w]
        puts $chan ".lib $library $process\n.temp $temp\n.param supply=$supply"
        close $chan
        set chan [open [file join $folder neuron.spice] w]
        puts -nonewline $chan $text
        close $chan
        set chan [open $deck r]
        set source [read $chan]
        close $chan
        dict for {key value} $values {
            set source [string map [list @$key@ $value] $source]
        }
        if {[regexp {@[a-z_]+@} $source left]} {
            error "$deck: no value for $left"
        }
        set chan [open [file join $folder deck.sp] w]
        puts -nonewline $chan $source
        close $chan
        lappend jobs $name $folder [open |[list sh -c "cd $folder && ngspice -b deck.sp > run.log 2>&1; echo \$?"] r]
    }
    set results [dict create]
    foreach {name folder chan} $jobs {
        set status [string trim [read $chan]]
        close $chan
        dict set results $name [figures [file join $folder run.log] $status]
    }
    return $results
}

# figures of a run log, grouped by its "point current = X" lines
# the study's input points from the full scale of the prediction: 10% and 100%, and weight codes 1, 8 and 15
proc study::points {prediction} {
    source [file join $study::root sizer lib predict.tcl]
    set full [dict get [predict::load $prediction] full_scale]
    set values [dict create full [format %.4g $full] low [format %.4g [expr {0.1 * $full}]]]
    dict set values points [join [lmap fraction {0.0666667 0.1 0.533333 1.0} {format %.4gn [expr {$fraction * $full * 1e9}]}]]
    return $values
}

# the unit current of the synapse's legs from a sizes file
proc study::unit_current {path} {
    if {![file readable $path]} {
        error "no sizes file $path"
    }
    set chan [open $path r]
    set text [read $chan]
    close $chan
    if {![regexp -line {^input unit_current (\S+)$} $text -> unit] || ![numbers::finite $unit] || $unit <= 0} {
        error "$path gives no unit current"
    }
    return $unit
}

proc study::figures {log status} {
    if {$status ne "0"} {
        error "ngspice exited $status, see $log"
    }
    if {![file readable $log]} {
        error "no log $log"
    }
    set chan [open $log r]
    set text [read $chan]
    close $chan
    if {[regexp -line {^.*(Error|error:|aborted).*$} $text line]} {
        error "$log: $line"
    }
    set points [dict create]
    set point {}
    foreach line [split $text \n] {
        if {[regexp {^point current = (\S+)} $line -> point]} {
            dict set points $point {}
        } elseif {[regexp {^([a-z_]+) = (\S+)$} $line -> key value]} {
            if {![numbers::finite $value]} {
                error "$log: $key = $value is not a finite number"
            }
            dict set points $point $key $value
        }
    }
    return $points
}
