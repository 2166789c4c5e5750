package require tcltest
namespace import ::tcltest::*
source sizer/lib/sizes.tcl
source sizer/lib/netlist.tcl
source layout/rows.tcl
source cells/lif_threshold.tcl

set first_cut [sizes::read tests/cases/first_cut.tcl]
set devices [threshold::devices $first_cut]

# the fingers of one row as the band draws them
proc row_of {devices index} {
    set row [rows::place_row $devices [rows::segments [lindex $threshold::rows $index]]]
    return $row
}

proc island_of {devices name} {
    foreach spec $threshold::rows {
        foreach segment [rows::segments $spec] {
            set order [lindex $segment 1]
            if {$name ni [concat {*}$order]} continue
            set kept [lmap item $order {expr {[llength $item] > 1 || [dict exists $devices $item] ? $item : [continue]}}]
            foreach island [rows::chain $devices [rows::expand $devices $kept]] {
                if {$name in [lmap finger $island {lindex $finger 0}]} {return $island}
            }
        }
    }
    error "no island holds $name"
}

test threshold-rows-cover {the rows place every device of the netlist} -body {
    rows::check_rows $devices $threshold::rows
} -result {}

test threshold-rows-missing {a device that no row places is named} -body {
    dict set extra XX [dict get $devices T9]
    rows::check_rows [dict merge $devices $extra] $threshold::rows
} -returnCodes error -result {rows: the netlist has a device XX that no row places}

test threshold-rows-twice {a device placed twice is named} -body {
    rows::check_rows $devices [list {up {n {T9 T9}}}]
} -returnCodes error -result {rows: T9 is placed twice}

test threshold-rows-kind {an nfet in a p segment is refused} -body {
    rows::check_rows $devices [list {up {p {T9}}}]
} -returnCodes error -result {rows: T9 stands in a segment of kind p}

test threshold-reset-fingers {the reset switch has reset.fingers fingers on one diffusion with the leak pfet} -body {
    set s $first_cut
    dict set s reset.fingers 5
    set island [island_of [threshold::devices $s] RS]
    set names [lmap finger $island {lindex $finger 0}]
    list [llength [lsearch -all $names RS]] [expr {"L3" in $names}]
} -result {5 1}

test threshold-reset-minimum {a reset switch of one finger at minimum width is still drawn, on a diffusion of its own} -body {
    set s $first_cut
    dict set s reset.fingers 1
    dict set s reset.w 0.42
    set island [island_of [threshold::devices $s] RS]
    lmap finger $island {lindex $finger 0}
} -result {RS}

test threshold-stack-shared {stage 2's stacked nfets share a diffusion with no contact between them} -body {
    set row [row_of $devices 2]
    set nets [lmap contact [dict get $row contacts] {lindex $contact 0}]
    set island [island_of $devices S2N1]
    list [expr {"S2N2" in [lmap finger $island {lindex $finger 0}]}] [expr {"S2N" in $nets}]
} -result {1 0}

test threshold-wide-fingers {stage 1's 8 um loads are drawn as fingers of at most 2 um} -body {
    set s $first_cut
    dict set s stage1.load.w 8
    set wide [threshold::devices $s]
    list [rows::fingers [dict get $wide T3]] [rows::width $wide T3]
} -result {4 2.000}

test threshold-short-delay {a delay of two stages leaves the rows' third and fourth stages out} -body {
    set s $first_cut
    dict set s delay.stages 2
    set short [threshold::devices $s]
    rows::check_rows $short $threshold::rows
    lsearch -all -inline [lmap gate [dict get [row_of $short 1] gates] {lindex $gate 0}] E*
} -result {E1P E2P}

test threshold-feed-near {a feed goes where it lengthens its tracks least} -body {
    rows::feed_x {{3.0 4.0} {3.5 5.0}} {} 1.0 10.0
} -result 3.500

test threshold-feed-taken {a feed keeps its pitch from one already placed} -body {
    rows::feed_x {{3.0 3.0}} {3.0} 1.0 10.0
} -result 2.350

test threshold-feed-none {no room for a feed fails} -body {
    rows::feed_x {{3.0 3.0}} {3.0} 2.9 3.1
} -returnCodes error -result {rows: no room for a feed}

test threshold-tracks-order {a gate from above keeps its track over a gate of another net close below} -body {
    set routed [rows::tracks {{A 1.0 top} {B 1.2 bottom} {B 3.0 bottom}}]
    expr {[dict get $routed nets A] < [dict get $routed nets B]}
} -result 1

test threshold-tracks-cycle {two nets that must each lie above the other fail} -body {
    rows::tracks {{A 1.0 top} {B 1.2 bottom} {B 3.0 top} {A 3.2 bottom}}
} -returnCodes error -match glob -result {rows: a channel has a cycle among *}

cleanupTests
