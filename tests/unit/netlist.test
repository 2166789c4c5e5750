package require tcltest
namespace import ::tcltest::*
source sizer/lib/sizes.tcl
source sizer/lib/netlist.tcl

set cases [file join [pwd] tests cases]
set first_cut [file join [pwd] tests cases first_cut.tcl]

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

test netlist-first-cut {first-cut sizes give five netlists, the reset switch inside the threshold band} -body {
    lassign [run_netlist $first_cut] status written
    list $status $written
} -result {0 5}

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
} -result {0 5}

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
} -result {0 5}

cleanupTests
