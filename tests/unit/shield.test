package require tcltest
namespace import ::tcltest::*

# the check under Magic on one layout, as make runs it; the exit status and the check's own lines
proc shield_check {layout cell {tech sky130A}} {
    set folder [makeDirectory shield_$cell]
    set script [file join $folder check.tcl]
    set chan [open $script w]
    puts $chan [list set ::shield_layout [file join [pwd] $layout]]
    puts $chan [list set ::shield_cell $cell]
    puts $chan [list set ::shield_run $folder]
    puts $chan [list source [file join [pwd] layout check_shield.tcl]]
    close $chan
    if {$tech eq "sky130A"} {
        set pdk [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
        set options [list -rcfile [file join $pdk sky130A libs.tech magic sky130A.magicrc]]
    } else {
        set options [list -rcfile /dev/null -T $tech]
    }
    set status [catch {exec magic -dnull -noconsole {*}$options $script < /dev/null 2>@1} output]
    removeDirectory shield_$cell
    return [list $status [lsearch -all -inline -glob [split $output \n] shield:*]]
}

proc case {name} {
    return [shield_check tests/cases/shield/$name.mag $name]
}

# a case written out as GDS, whose labels come back as points
proc gds_of {name} {
    set folder [makeDirectory shield_gds_$name]
    set script [file join $folder write.tcl]
    set chan [open $script w]
    puts $chan [list load [file join [pwd] tests cases shield $name]]
    puts $chan [list gds write [file join $folder $name.gds]]
    puts $chan {quit -noprompt}
    close $chan
    set pdk [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
    exec magic -dnull -noconsole -rcfile [file join $pdk sky130A libs.tech magic sky130A.magicrc] $script < /dev/null 2>@1
    return [file join $folder $name.gds]
}

# the exit status, the summary and the verdict
proc verdict {run} {
    lassign $run status lines
    return [list $status {*}[lrange $lines end-1 end]]
}

proc last {run} {
    lassign $run status lines
    return [list $status [lindex $lines end]]
}

proc uncovered {run} {
    return [lsearch -all -inline -glob [lindex $run 1] {shield: * uncovered at *}]
}

test shield-exact {a MEM metal2 wire under VSS metal3 with exactly 0.3 um on every side passes} -body {
    verdict [case covered]
} -result {0 {shield: 1 MEM shapes, uncovered area 0.000000 um2} {shield: PASS}}

test shield-short-side {0.29 um of overlap on one side fails and names the sliver} -body {
    set run [case short_side]
    list {*}[uncovered $run] {*}[verdict $run]
} -result {{shield: m2 uncovered at -0.300 -0.300 -0.290 0.600 um, 0.009000 um2, beside the MEM shape at 0.000 0.000 2.000 0.300} 1 {shield: 1 MEM shapes, uncovered area 0.009000 um2} {shield: FAIL 1 piece of MEM uncovered}}

test shield-gds {the same sliver is found when the case is read as GDS} -body {
    set layout [gds_of short_side]
    set run [shield_check $layout short_side]
    removeDirectory shield_gds_short_side
    list {*}[uncovered $run] {*}[verdict $run]
} -result {{shield: m2 uncovered at -0.300 -0.300 -0.290 0.600 um, 0.009000 um2, beside the MEM shape at 0.000 0.000 2.000 0.300} 1 {shield: 1 MEM shapes, uncovered area 0.009000 um2} {shield: FAIL 1 piece of MEM uncovered}}

test shield-signal-cover {a cover on a signal net is no shield} -body {
    verdict [case signal_cover]
} -result {1 {shield: 1 MEM shapes, uncovered area 2.340000 um2} {shield: FAIL 1 piece of MEM uncovered}}

test shield-cover-below {a VSS plate below the wire is no shield} -body {
    verdict [case cover_below]
} -result {1 {shield: 1 MEM shapes, uncovered area 2.340000 um2} {shield: FAIL 1 piece of MEM uncovered}}

test shield-child-covered {MEM in a child cell, covered by VSS in another child, passes} -body {
    verdict [case child_covered]
} -result {0 {shield: 2 MEM shapes, uncovered area 0.000000 um2} {shield: PASS}}

test shield-child-uncovered {MEM in a child cell beyond the cover fails, in the top cell's coordinates} -body {
    set run [case child_uncovered]
    list {*}[uncovered $run] {*}[verdict $run]
} -result {{shield: m2 uncovered at -0.300 1.200 2.300 2.100 um, 2.070000 um2, beside the MEM shape at 0.000 1.500 2.000 1.800} 1 {shield: 2 MEM shapes, uncovered area 2.070000 um2} {shield: FAIL 1 piece of MEM uncovered}}

test shield-two-pieces {two uncovered pieces of unequal size are both listed and summed} -body {
    set run [case two_pieces]
    list {*}[uncovered $run] {*}[verdict $run]
} -result {{shield: m2 uncovered at -0.300 -0.300 -0.200 0.600 um, 0.090000 um2, beside the MEM shape at 0.000 0.000 2.000 0.300} {shield: m2 uncovered at 2.100 -0.300 2.300 0.600 um, 0.180000 um2, beside the MEM shape at 0.000 0.000 2.000 0.300} 1 {shield: 1 MEM shapes, uncovered area 0.270000 um2} {shield: FAIL 2 pieces of MEM uncovered}}

test shield-two-pieces-mirrored {the same with the larger piece on the other side} -body {
    set run [case two_pieces_mirrored]
    list {*}[uncovered $run] {*}[verdict $run]
} -result {{shield: m2 uncovered at -0.300 -0.300 -0.100 0.600 um, 0.180000 um2, beside the MEM shape at 0.000 0.000 2.000 0.300} {shield: m2 uncovered at 2.200 -0.300 2.300 0.600 um, 0.090000 um2, beside the MEM shape at 0.000 0.000 2.000 0.300} 1 {shield: 1 MEM shapes, uncovered area 0.270000 um2} {shield: FAIL 2 pieces of MEM uncovered}}

test shield-mim-covered {the MIM's capm and metal4 under VSS metal5 with 0.3 um pass} -body {
    verdict [case mim_covered]
} -result {0 {shield: 2 MEM shapes, uncovered area 0.000000 um2} {shield: PASS}}

test shield-mim-short {metal5 0.29 um past the capm on one side fails on capm} -body {
    set run [case mim_short]
    list {*}[uncovered $run] {*}[verdict $run]
} -result {{shield: capm uncovered at -0.300 3.290 3.300 3.300 um, 0.036000 um2, beside the MEM shape at 0.000 0.000 3.000 3.000} 1 {shield: 2 MEM shapes, uncovered area 0.036000 um2} {shield: FAIL 1 piece of MEM uncovered}}

test shield-vdd-only {VDD alone may shield, and the missing VSS label is named} -body {
    set run [case vdd_only]
    list [lsearch -inline [lindex $run 1] {*no VSS label}] {*}[verdict $run]
} -result {{shield: vdd_only has no VSS label} 0 {shield: 1 MEM shapes, uncovered area 0.000000 um2} {shield: PASS}}

test shield-no-supply {no VSS and no VDD label fails} -body {
    verdict [case no_supply]
} -result {1 {shield: no_supply has no VDD label} {shield: FAIL no supply of VSS or VDD is found in no_supply}}

test shield-joined {MEM joined to VSS fails before any coverage is judged} -body {
    last [case joined]
} -result {1 {shield: FAIL MEM is one net with VSS, so no shield can be judged}}

test shield-no-label {a top cell without the MEM label fails} -body {
    last [case no_label]
} -result {1 {shield: FAIL the top cell no_label has no MEM label}}

test shield-label-only {a MEM label on metal2 with only VSS metal3 under it fails} -body {
    last [case label_only]
} -result {1 {shield: FAIL the MEM label of label_only is on metal2, where no MEM shape lies}}

test shield-child-label {a MEM label only in a child cell is not the top cell's label} -body {
    last [case child_label]
} -result {1 {shield: FAIL the top cell child_label has no MEM label}}

test shield-poly-only {a MEM net with no shape on a judged layer fails} -body {
    last [case poly_only]
} -result {1 {shield: FAIL MEM has no shape on li, m1, m2, m3, capm, m4, m5}}

test shield-missing-file {a missing layout fails} -body {
    lassign [shield_check tests/cases/shield/missing.gds lif_neuron] status lines
    list $status [string map [list [pwd]/ {}] [lindex $lines end]]
} -result {1 {shield: FAIL the layout tests/cases/shield/missing.gds does not exist}}

test shield-garbled {a layout that is no GDS stream fails} -body {
    set path [makeFile "this is no GDS stream" garbled.gds]
    lassign [shield_check $path lif_neuron] status lines
    list $status [string map [list $path garbled.gds] [lindex $lines end]]
} -result {1 {shield: FAIL the layout garbled.gds has no cell lif_neuron}}

test shield-unknown-layer {a tech without the judged layers fails} -body {
    lindex [shield_check tests/cases/shield/covered.mag covered minimum] 1 end
} -result {shield: FAIL the tech minimum has no layer locali for li}

cleanupTests
