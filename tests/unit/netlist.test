package require tcltest
namespace import ::tcltest::*
source sizer/lib/sizes.tcl
source sizer/lib/netlist.tcl

set cases [file join [pwd] tests cases]
set first_cut [file join [pwd] tests cases first_cut.tcl]
set compact [file join [pwd] tests cases compact.tcl]

# run the command as a user would, in a fresh folder
proc run_netlist {sizes} {
    set folder [makeDirectory netlist_out]
    file delete -force $folder
    set status [catch {exec tclsh sizer/rate-sizer.tcl netlist $sizes -o $folder 2>@1} output]
    set written [expr {[file isdirectory $folder] ? [llength [glob -nocomplain -directory $folder *]] : 0}]
    file delete -force $folder
    return [list $status $written $output]
}

# a copy of the first-cut sizes with one line changed
proc variant {name pattern replacement} {
    set chan [open $::first_cut r]
    set text [read $chan]
    close $chan
    set changed [regsub -line $pattern $text $replacement text]
    if {!$changed} {
        error "pattern $pattern not found"
    }
    set path [makeFile $text $name]
    return $path
}

test netlist-first-cut {first-cut sizes give seven netlists, the reset switch inside the threshold band} -body {
    lassign [run_netlist $first_cut] status written
    list $status $written
} -result {0 7}

test netlist-first-line {each file names its generator} -body {
    set folder [makeDirectory first_line]
    exec tclsh sizer/rate-sizer.tcl netlist $first_cut -o $folder
    set chan [open [file join $folder lif_neuron.spice] r]
    gets $chan line
    close $chan
    file delete -force $folder
    set line
} -result {* written by rate-sizer netlist first_cut.tcl}

test netlist-missing-key {a missing key is named and nothing is written} -body {
    lassign [run_netlist [variant missing.tcl {^size reset\.fingers .*$} {}]] status written output
    list $status $written [string match {*key reset.fingers is missing*} $output]
} -result {1 0 1}

test netlist-garbled {a garbled number is named and nothing is written} -body {
    lassign [run_netlist [variant garbled.tcl {^size unit\.l .*$} {size unit.l 1,0}]] status written output
    list $status $written [string match {*key unit.l is not a number*} $output]
} -result {1 0 1}

test netlist-below-minimum {a width under the kit minimum is named} -body {
    lassign [run_netlist [variant narrow.tcl {^size reset\.w .*$} {size reset.w 0.41}]] status written output
    list $status $written [string match {*key reset.w = 0.41 is below the kit minimum of 0.42*} $output]
} -result {1 0 1}

test netlist-at-minimum {a width exactly at the kit minimum passes} -body {
    lassign [run_netlist [variant narrowest.tcl {^size reset\.w .*$} {size reset.w 0.42}]] status written
    list $status $written
} -result {0 7}

test netlist-short-length {a length under the kit minimum is named} -body {
    lassign [run_netlist [variant short.tcl {^size logic\.l .*$} {size logic.l 0.14}]] status written output
    list $status $written [string match {*key logic.l = 0.14 is below the kit minimum of 0.15*} $output]
} -result {1 0 1}

test netlist-small-mim {a MIM side under 2 um is named} -body {
    lassign [run_netlist [variant mim.tcl {^size mim\.w .*$} {size mim.w 1.9}]] status written output
    list $status $written [string match {*key mim.w = 1.9 is below the kit minimum of 2.0*} $output]
} -result {1 0 1}

test netlist-count {a fractional count is refused} -body {
    lassign [run_netlist [variant count.tcl {^size N .*$} {size N 2.5}]] status written output
    list $status $written [string match {*key N must be a whole number*} $output]
} -result {1 0 1}

test netlist-unknown {an unknown key is named} -body {
    lassign [run_netlist [variant unknown.tcl {^size N 3$} "size N 3\nsize spare.w 1"]] status written output
    list $status $written [string match {*key spare.w is not known*} $output]
} -result {1 0 1}

test netlist-no-file {a missing sizes file fails} -body {
    lassign [run_netlist [file join $cases no_such_sizes.tcl]] status written output
    list $status $written [string match {*cannot be read*} $output]
} -result {1 0 1}

test netlist-counts {N reaches the neuron, and the reset fingers the one switch of the threshold band} -body {
    set s [sizes::read $first_cut]
    dict set s N 2
    dict set s reset.fingers 5
    set text [netlist::neuron $s]
    set band [netlist::threshold $s]
    list [regexp -all {XS[0-9]+ } $text] [regexp -all {lif_reset_unit} $text] \
        [regexp -all -line {^XRS MEM RSTN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0\.25 m=5$} $band]
} -result {2 0 1}

test netlist-no-own-m {no instance of the project's own subcircuits carries m=} -body {
    set s [sizes::read $first_cut]
    set text [netlist::neuron $s]
    regexp -all -line {^X\S+ .* lif_\S+ .*m=} $text
} -result 0

test netlist-integrator {the integrator is M high with its top gate on PD} -body {
    set s [sizes::read $first_cut]
    dict set s M 4
    set text [netlist::integrator $s]
    list [regexp -all {XU[0-9]+ } $text] [regexp {XU1 MEM PD I1 VSS} $text] [regexp {XU4 I3 I3 VSS VSS} $text]
} -result {4 1 1}

test netlist-mim-plates {MEM is the first terminal of the integrator's MIM, the capm top plate} -body {
    set s [sizes::read $first_cut]
    set text [netlist::integrator $s]
    list [regexp -all -line {^XC1 MEM VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3$} $text] \
        [regexp -all -line {^XC1 VSS MEM } $text]
} -result {1 0}

test netlist-stack-dummies {one unit finger at each end of both stacks, drain and source on one net, held to one finger by nf=1} -body {
    set s [sizes::read $first_cut]
    dict set s unit.w 1.6
    dict set s unit.fingers 5
    dict set s unit.l 0.5
    set neuron [netlist::neuron $s]
    set integrator [netlist::integrator $s]
    set found {}
    foreach {text name nodes} {
        neuron DS1 {PD VSS PD VSS} neuron DS2 {VSS VSS VSS VSS}
        integrator DU1 {MEM VSS MEM VSS} integrator DU2 {VSS VSS VSS VSS}
    } {
        lappend found [regexp -all -line "^X$name $nodes sky130_fd_pr__nfet_01v8_lvt w=1.6 l=0.5 nf=1\$" [set $text]]
    }
    list $found [regexp -all -line {^XD[SU][12] .* nf=1$} $neuron$integrator]
} -result {{1 1 1 1} 4}

test netlist-copy-dummies {two pfet dummies of one copy finger at the TQ ends} -body {
    set s [sizes::read $first_cut]
    dict set s copy.w 4
    dict set s copy.l 2
    set text [netlist::converter $s]
    list [regexp -all -line {^XDP[12] TQ VDDA TQ VDDA sky130_fd_pr__pfet_01v8 w=2 l=2$} $text] \
        [regexp -all -line {^XP[123] .* w=4 l=2$} $text]
} -result {2 3}

test netlist-copy-narrow {a copy whose half is under the kit minimum is named and nothing is written} -body {
    lassign [run_netlist [variant copy_narrow.tcl {^size copy\.w .*$} {size copy.w 0.82}]] status written output
    list $status $written [string match {*key copy.w = 0.82 gives fingers of 0.41 um, below the kit minimum of 0.42 um*} $output]
} -result {1 0 1}

test netlist-copy-narrowest {a copy whose half is exactly the kit minimum passes} -body {
    lassign [run_netlist [variant copy_narrowest.tcl {^size copy\.w .*$} {size copy.w 0.84}]] status written
    list $status $written
} -result {0 7}

test netlist-synapse-missing-key {a sizes file without one of the synapse's keys fails, naming it, and writes nothing} -body {
    set found {}
    foreach key {syn.unit.w syn.unit.l syn.switch.w syn.switch.l} {
        set pattern "^size [string map {. \\.} $key] .*\$"
        lassign [run_netlist [variant no_$key.tcl $pattern {}]] status written output
        lappend found $status $written [string match "*key $key is missing*" $output]
    }
    set found
} -result {1 0 1 1 0 1 1 0 1 1 0 1}

test netlist-synapse-legs {legs of 1, 2, 4 and 8 unit lines, each under its own switch, and no m=} -body {
    set s [sizes::read $first_cut]
    dict set s syn.unit.w 1.52
    dict set s syn.unit.l 2
    dict set s syn.switch.w 0.42
    dict set s syn.switch.l 0.5
    set text [netlist::synapse $s]
    set units [lmap k {0 1 2 3} {
        regexp -all -line "^XU${k}_\\d+ L$k IUNIT VSS VSS sky130_fd_pr__nfet_01v8 w=1.52 l=2\$" $text
    }]
    set switches [lmap {k w} {0 0.42 1 0.84 2 1.68 3 3.36} {
        regexp -all -line "^XSW$k IIN W$k L$k VSS sky130_fd_pr__nfet_01v8 w=$w l=0.5\$" $text
    }]
    list $units $switches [regexp -all -line {^X} $text] [regexp -all {m=} $text] \
        [regexp -all -line {^XU3_8 } $text] [regexp -all -line {^XU3_9 } $text] \
        [regexp -line {^\.subckt lif_synapse IIN IUNIT W0 W1 W2 W3 VSS$} $text]
} -result {{1 2 4 8} {1 1 1 1} 20 0 1 0 1}

test netlist-row {four neurons and four synapses on the row's pins in order, no diode of the row's own} -body {
    set s [sizes::read $first_cut]
    set text [netlist::row $s]
    set ports "VDD VDDA VSS VREF VTH IBIAS IUNIT S0W0 S0W1 S0W2 S0W3 S1W0 S1W1 S1W2 S1W3 S2W0 S2W1 S2W2 S2W3\
        S3W0 S3W1 S3W2 S3W3 SPIKE0 SPIKE1 SPIKE2 SPIKE3"
    set found [list [regexp -all -line "^\\.subckt lif_row [join $ports]\$" $text] \
        [regexp -all -line {^XUB } $text]]
    for {set n 0} {$n < 4} {incr n} {
        lappend found [regexp -all -line "^XN$n VDD VDDA VSS IIN$n VREF VTH IBIAS SPIKE$n lif_neuron\$" $text] \
            [regexp -all -line "^XS$n IIN$n IUNIT S${n}W0 S${n}W1 S${n}W2 S${n}W3 VSS lif_synapse\$" $text]
    }
    list $found [regexp -all -line {^X} $text] [regexp -all {m=} $text]
} -result {{1 0 1 1 1 1 1 1 1 1} 8 0}

test netlist-row-file {the row's file defines every subcircuit that it instantiates, the synapse's file only its own} -body {
    set folder [makeDirectory row_file]
    exec tclsh sizer/rate-sizer.tcl netlist $first_cut -o $folder
    set found {}
    foreach cell {lif_row lif_synapse} {
        set chan [open [file join $folder $cell.spice] r]
        set text [read $chan]
        close $chan
        set defined [lsort -unique [lmap {line name} [regexp -all -inline -line {^\.subckt (\S+)} $text] {set name}]]
        set used [lsort -unique [lmap {line name} [regexp -all -inline -line {^X\S+ .* (lif_\S+)$} $text] {set name}]]
        lappend found $cell $defined [lmap name $used {expr {$name in $defined}}]
    }
    file delete -force $folder
    set found
} -result {lif_row {lif_converter lif_integrator lif_neuron lif_row lif_stack_unit lif_synapse lif_threshold} {1 1 1 1 1 1} lif_synapse lif_synapse {}}

test netlist-leg-hand {the weight-2 leg at tt sinks two fifteenths of the full scale within 10%} -body {
    # compact.tcl's full scale of 60.94 nA gives 4.063 nA a unit, so 8.125 nA for two units; one unit
    # missing or doubled would land at half or twice that
    set s [sizes::read $compact]
    set unit [expr {[dict get $s input.full_scale] / 15.0}]
    set folder [makeDirectory leg_hand]
    netlist::write $s $folder "netlist test"
    set chan [open [file join $cases synapse leg_tt.sp] r]
    set text [string map [list @kit@ $::env(PDK_ROOT) @synapse@ [file join $folder lif_synapse.spice] \
        @unit@ [format %.4g $unit] @unit_w@ [dict get $s syn.unit.w] @unit_l@ [dict get $s syn.unit.l]] [read $chan]]
    close $chan
    set chan [open [file join $folder deck.sp] w]
    puts -nonewline $chan $text
    close $chan
    set log [exec sh -c {cd "$1" && ngspice -b deck.sp 2>&1} sh $folder]
    file delete -force $folder
    if {![regexp -line {^leg = (\S+)$} $log -> leg] || ![string is double -strict $leg]} {
        error "no leg current in the ngspice log:\n$log"
    }
    set hand [expr {2 * $unit}]
    list [format %.3f [expr {$hand * 1e9}]] [expr {abs($leg / $hand - 1) < 0.1}]
} -result {8.125 1}

test netlist-synapse-diode {each synapse mirrors its legs from a unit diode of its own on IUNIT} -body {
    set s [sizes::read $first_cut]
    regexp -all -line {^XUB IUNIT IUNIT VSS VSS sky130_fd_pr__nfet_01v8 w=1\.9 l=2$} [netlist::synapse $s]
} -result 1

cleanupTests
