package require tcltest
namespace import ::tcltest::*
source layout/rows.tcl

proc nfet {d g s w l args} {
    return [dict merge [dict create d $d g $g s $s b VSS type nfet_01v8 nf 1 m 1 fixed 0 w $w l $l] $args]
}

test rows-group-three {a group of three devices stands about its centre} -body {
    set devices [dict create A [nfet a g VSS 4 1] B [nfet b g VSS 4 1] C [nfet c g VSS 4 1]]
    rows::expand $devices {{C A B}}
} -result {C A B B A C}

test rows-group-pair {a pair still alternates as before} -body {
    set devices [dict create A [nfet a g VSS 8 1] B [nfet b g VSS 8 1]]
    rows::expand $devices {{A B}}
} -result {A B B A A B B A}

test rows-group-unequal {a group whose devices have different finger counts is refused} -body {
    set devices [dict create A [nfet a g VSS 4 1] B [nfet b g VSS 2 1]]
    rows::expand $devices {{A B}}
} -returnCodes error -result {rows: A, B are interleaved but have different finger counts}

test rows-fixed-one {a line that gives nf=1 stays one finger, however wide} -body {
    set devices [rows::parse "XD1 PD VSS PD VSS sky130_fd_pr__nfet_01v8_lvt w=3.2 l=1 nf=1\nXD2 PD VSS PD VSS sky130_fd_pr__nfet_01v8_lvt w=3.2 l=1"]
    list [rows::fingers [dict get $devices D1]] [rows::fingers [dict get $devices D2]]
} -result {1 2}

test rows-parse-mim {a MIM line is no transistor of a row} -body {
    dict keys [rows::parse "XC1 MEM VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3\nXT0 a b c VSS sky130_fd_pr__nfet_01v8 w=1 l=1"]
} -result T0

test rows-slot-up {a feed from x takes the first slot at or past it} -body {
    list [rows::slot 5.0 5.0 1] [rows::slot 5.0 5.01 1] [rows::slot 5.0 6.3 1]
} -result {5.000 5.650 6.300}

test rows-slot-down {a feed toward x from the right takes the last slot at or before it} -body {
    list [rows::slot 5.0 6.29 -1] [rows::slot 5.0 6.3 -1]
} -result {5.650 6.300}

test rows-feed-pitch {a feed exactly one pitch from another is allowed, not a hair less} -body {
    list [rows::feed_x {{5.65 5.65}} {5.0} 5.65 5.65 0.65] \
        [catch {rows::feed_x {{5.64 5.64}} {5.0} 5.64 5.64 0.65}]
} -result {5.650 1}

test rows-right-end {a short row marked -right is moved to end with the longest} -body {
    set devices [dict create A [nfet a g VSS 1 1] B [nfet b g VSS 1 1] C [nfet c g VSS 1 1]]
    set plan [rows::plan $devices {{up {n {A B}}} {down -right {n {C}}}} {}]
    list [format %.2f [dict get $plan rows 0 row end]] [format %.2f [dict get $plan rows 1 row end]]
} -result {3.80 3.80}

test rows-shift {every place of a row moves with it} -body {
    set row [dict create gates {{A 1.0 1 1 g}} contacts {{a 0.5 1 n VSS}} islands {{0.3 1.7 1 0 n VSS}} \
        segments {{n 0.3 1.7 VSS}} end 1.7]
    set moved [rows::shift $row 2.0]
    list [lindex [dict get $moved gates] 0 1] [lindex [dict get $moved contacts] 0 1] \
        [lrange [lindex [dict get $moved islands] 0] 0 1] [lrange [lindex [dict get $moved segments] 0] 1 2] [dict get $moved end]
} -result {3.0 2.5 {2.3 3.7} {2.3 3.7} 3.7}

test rows-jumper {a diode net of one row crosses it in metal1 at its contact clear of the gates} -body {
    set devices [dict create A [nfet x x VSS 2 1] B [nfet y y VSS 2 1]]
    set plan [rows::plan $devices {{up {n {A B}}}} {}]
    list [lsort [lmap jumper [dict get $plan jumpers] {lrange $jumper 0 1}]] [dict get $plan feeds]
} -result {{{x 0} {y 0}} {}}

test rows-jumper-near {a contact within 0.4 um of a gate gets a feed, not a jumper} -body {
    set devices [dict create A [nfet x x VSS 8 0.18] B [nfet y y VSS 8 0.18]]
    set plan [rows::plan $devices {{up {n {A B}}}} {}]
    list [llength [dict get $plan jumpers]] [lsort [dict keys [dict get $plan feeds]]]
} -result {0 {x y}}

test rows-supply-apart {segments of one supply with no common x range are refused} -body {
    set pfet [dict create d p g g s VDD b VDD type pfet_01v8 nf 1 m 1 fixed 0 w 1 l 1]
    set devices [dict create A [nfet a g VSS 1 1] B [nfet b g VSS 1 1] P $pfet Q $pfet]
    rows::plan $devices {{up {n {A}} {p {P}}} {down {p {Q}} {n {B}}}} {}
} -returnCodes error -match glob -result {rows: the segments on VSS share no x range, between x = * and *, so one feed cannot meet every tap strip}

test rows-supply-gate {a gate on a supply reaches that supply's feed along its channel's track} -body {
    set devices [dict create A [nfet a VSS a 1 1] B [nfet b g VSS 1 1]]
    set plan [rows::plan $devices {{up {n {A B}}}} {}]
    list [dict exists $plan supply_regions VSS] [lsearch -index 0 [dict get $plan pins 1] VSS] 
} -result {1 0}

test rows-fixed {a fixed feed stands at its x, and a port net in one region still gets a feed} -body {
    set devices [dict create A [nfet a g VSS 8 0.5] B [nfet b g VSS 8 0.5]]
    set plan [rows::plan $devices {{up {n {A B}}}} [dict create fixed {g 6.5} edges {g bottom}]]
    list [rows::feed_of $plan g] [rows::edge_ys $plan g] [rows::feed_of $plan a]
} -result {6.5 -4.175 {}}

test rows-fixed-close {two fixed feeds closer than the feed pitch are refused} -body {
    set devices [dict create A [nfet a g VSS 8 0.5] B [nfet b h VSS 8 0.5]]
    rows::plan $devices {{up {n {A B}}}} [dict create fixed {g 6.5 h 7.0}]
} -returnCodes error -result {rows: the fixed feed of h at x = 7.000 stands within 0.65 um of another fixed feed at x = 6.500}

test rows-keep {no feed stands within the feed pitch of a kept x} -body {
    set devices [dict create A [nfet a g VSS 8 0.5] B [nfet b g VSS 8 0.5]]
    set free [rows::feed_of [rows::plan $devices {{up {n {A B}}}} [dict create edges {g top}]] g]
    set kept [rows::feed_of [rows::plan $devices {{up {n {A B}}}} [dict create edges {g top} keep [list $free]]] g]
    expr {abs($kept - $free) >= $rows::feed_pitch - 1e-6}
} -result 1

test rows-edge-side {an edge that is none of top, bottom and both is refused} -body {
    set devices [dict create A [nfet a g VSS 8 0.5]]
    rows::plan $devices {{up {n {A}}}} [dict create edges {g left}]
} -returnCodes error -result {rows: edge left of g is none of top, bottom, both}

test rows-edge-supply {a supply feed runs on to the top edge as well as through its strips} -body {
    set devices [dict create A [nfet a g VSS 8 0.5] B [nfet b g VSS 8 0.5]]
    set plan [rows::plan $devices {{up {n {A B}}}} [dict create edges {VSS top}]]
    list [rows::edge_ys $plan VSS] [expr {[rows::feed_of $plan VSS] ne {}}]
} -result {0.0 1}

cleanupTests
