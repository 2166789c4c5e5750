package require md5
source [file join [file dirname [file normalize [info script]]] lifcheck.tcl]

namespace eval hold {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable parallel 3
    variable grid 0.05

    # The two ramps step 30% of the input into MEM and out of it, so that both still fall and the
    # unknown net current cancels in the difference of their fall rates.
    variable fraction 0.3

    # transient length from a capacitance well over any MEM can have, and its print step
    variable capacitance_bound 100e-15
    variable margin 1.5
    variable samples 2000
}

# a corner's model section of the kit's combined library, with its capacitor corner and absolute paths
proc hold::header {name} {
    set corner [corners::get $name]
    set combined [file join $::env(PDK_ROOT) sky130A libs.tech combined]
    set path [file join $combined sky130.lib.spice]
    if {![file readable $path]} {
        error "no model library $path"
    }
    set chan [open $path r]
    set text [read $chan]
    close $chan
    set process [dict get $corner process]
    if {![regexp "\n\\.lib $process\n(.*?)\n\\.endl $process" $text -> section]} {
        error "$path has no section $process"
    }

    # the combined library pairs every process with nominal capacitors, and signoff moves resistors with them
    set cap [dict get $corner cap]
    set level [dict get {nom typical low low high high} $cap]
    set map [list parameters_cap_nom parameters_cap_$cap parameters_res_nom parameters_res_$cap \
        res_typical__cap_typical res_${level}__cap_$level]
    set lines [list "* $name"]
    foreach line [split $section \n] {
        if {[regexp {^\.include\s+(\S+)$} $line -> file]} {
            set file [file join $combined [string map $map $file]]
            if {![file readable $file]} {
                error "no model file $file for corner $name"
            }
            lappend lines ".include $file"
        } elseif {[regexp {^\.param } $line]} {
            lappend lines $line
        }
    }
    lappend lines ".temp [dict get $corner temp]" ".param vdd=[dict get $corner vdd]"
    return [join $lines \n]
}

# one ramp for each input current of a corner's points, from the highest reset level to the lowest crossing
proc hold::ramps {points} {
    variable grid
    set ramps {}
    foreach point $points {
        set current [dict get $point current]
        set index -1
        for {set i 0} {$i < [llength $ramps]} {incr i} {
            if {abs([dict get [lindex $ramps $i] current] - $current) <= $lifcheck::current_tolerance * $current} {
                set index $i
            }
        }
        if {$index < 0} {
            lappend ramps [dict create current $current crossing [dict get $point crossing] reset [dict get $point reset]]
            continue
        }
        set ramp [lindex $ramps $index]
        dict set ramp crossing [expr {min([dict get $ramp crossing], [dict get $point crossing])}]
        dict set ramp reset [expr {max([dict get $ramp reset], [dict get $point reset])}]
        lset ramps $index $ramp
    }

    # levels rounded outward to 0.1 mV, and the last grid voltage a whole step under the crossing
    set result {}
    foreach ramp $ramps {
        dict set ramp crossing [format %.4f [expr {floor([dict get $ramp crossing] * 1e4) / 1e4}]]
        dict set ramp reset [format %.4f [expr {ceil([dict get $ramp reset] * 1e4) / 1e4}]]
        dict set ramp lowest [format %.3f [expr {(ceil([dict get $ramp crossing] / $grid - 1e-9) - 2) * $grid}]]
        lappend result $ramp
    }
    return $result
}

# the deck of one corner, filled into its folder
proc hold::deck {folder name netlist ramps} {
    variable root
    variable grid
    variable fraction
    variable capacitance_bound
    variable margin
    variable samples
    file mkdir $folder
    set chan [open [file join $folder header.spice] w]
    puts $chan [header $name]
    close $chan

    # ngspice reads .spiceinit from the folder it starts in. The kit's models need its hsa compatibility
    # mode, which signoff's benches run in, and without it the leak at ff_hot is 4% off the idle bench's.
    set chan [open [file join $folder .spiceinit] w]
    puts $chan "set ngbehavior=hsa\nset ng_nomodcheck"
    close $chan

    # each ramp runs from its release at 2.25 ns until a MEM of the bound would reach its lowest grid voltage
    set stops {}
    set indices {}
    set highest 0.0
    set lowest Inf
    foreach ramp $ramps {
        set swing [expr {[dict get $ramp reset] - [dict get $ramp lowest]}]
        lappend stops [format %.4g [expr {2.25e-9 + $margin * $swing * $capacitance_bound / ((1.0 - $fraction) * [dict get $ramp current])}]]
        lappend indices [llength $stops]
        set highest [expr {max($highest, [dict get $ramp reset])}]
        set lowest [expr {min($lowest, [dict get $ramp lowest])}]
    }
    set voltages {}
    for {set i [expr {int(ceil($highest / $grid))}]} {$i * $grid >= $lowest - 1e-9} {incr i -1} {
        lappend voltages [format %.3f [expr {$i * $grid}]]
    }
    set lists [dict create currents current crossings crossing resets reset lowest lowest]
    set values [dict create corner $name header [file join $folder header.spice] netlist $netlist \
        indices [join $indices] stops [join $stops] grid [join $voltages] fraction $fraction samples $samples]
    dict for {placeholder key} $lists {
        dict set values $placeholder [join [lmap ramp $ramps {dict get $ramp $key}]]
    }

    set chan [open [file join $root checks hold.sp] r]
    set text [read $chan]
    close $chan
    dict for {key value} $values {
        set text [string map [list @$key@ $value] $text]
    }
    if {[regexp {@[a-z_]+@} $text left]} {
        error "checks/hold.sp: no value for $left"
    }
    set chan [open [file join $folder deck.sp] w]
    puts -nonewline $chan $text
    close $chan
}

# ngspice on each folder's deck.sp, a few at once
proc hold::simulate {folders} {
    variable parallel
    variable running 0
    variable failures {}
    set waiting $folders
    while {[llength $waiting] > 0 || $running > 0} {
        while {$running < $parallel && [llength $waiting] > 0} {
            set waiting [lassign $waiting folder]
            set pipe [open |[list sh -c "cd [list $folder] && exec ngspice -b deck.sp > run.log 2>&1"] r]
            fileevent $pipe readable [list [namespace current]::finish $pipe $folder]
            incr running
        }
        vwait [namespace current]::running
    }
    if {[llength $failures] > 0} {
        error [join $failures \n]
    }
}

proc hold::finish {pipe folder} {
    variable running
    variable failures
    read $pipe
    if {![eof $pipe]} {
        return
    }
    fconfigure $pipe -blocking 1
    if {[catch {close $pipe} message]} {
        lappend failures "[file join $folder run.log]: ngspice failed ($message)"
    }
    incr running -1
}

# the figure lines of a run log under a first line that names the generator
proc hold::summary {folder name netlist} {
    set log [file join $folder run.log]
    if {![file readable $log]} {
        error "no run log $log"
    }
    set chan [open $log r]
    set text [read $chan]
    close $chan
    set lines [list "* written by tclsh checks/hold.tcl from ngspice on checks/hold.sp at $name" \
        "netlist [md5::md5 -hex -file $netlist] [file tail $netlist]"]
    foreach line [split $text \n] {
        if {[regexp -nocase {error|out of interval|failed|aborted|timestep too small} $line]} {
            error "$log: [string trim $line]"
        }
        if {[regexp {^(leak amps|point current|kick volts|fall volts) = } $line]} {
            lappend lines [string trim $line]
        }
    }
    set chan [open [file join $folder hold.txt] w]
    puts $chan [join $lines \n]
    close $chan
}

proc hold::main {{report build/signoff/neuron} {netlist build/extracted/lif_neuron.spice} {output build/lifcheck} args} {
    if {[llength $args] > 0} {
        error "usage: tclsh checks/hold.tcl ?REPORT_FOLDER? ?EXTRACTED_NETLIST? ?OUTPUT_FOLDER?"
    }
    if {![file readable $netlist]} {
        error "no extracted netlist $netlist"
    }
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    set netlist [file normalize $netlist]
    set values [lifcheck::values [file join $report spec values.csv]]
    set path [expr {[info exists ::env(SIZER_PREDICT)] ? $::env(SIZER_PREDICT) : "build/sizer/predict.tcl"}]
    set prediction [predict::load $path]
    set folders {}
    foreach name [dict keys $corners::table] {
        set folder [file normalize [file join $output $name]]
        file delete -force $folder
        deck $folder $name $netlist [ramps [lifcheck::points $report $name $values $prediction]]
        lappend folders $folder
    }
    simulate $folders
    foreach name [dict keys $corners::table] folder $folders {
        summary $folder $name $netlist
        puts "hold: $name: [file join $output $name hold.txt]"
    }
}

if {[info script] eq $::argv0} {
    if {[catch {hold::main {*}$::argv} message]} {
        puts stderr "hold: $message"
        exit 1
    }
}
