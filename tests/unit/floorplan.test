package require tcltest
namespace import ::tcltest::*
source layout/floorplan.tcl

set compact [sizes::read tests/cases/compact.tcl]

# tests/cases/compact.tcl with one size changed, as a sizes file of its own
set variants {long_inside {unit.l 1.01} long_past {unit.l 1.015} tall_inside {unit.w 3.6} tall_past {unit.w 3.65}}
proc variant {name} {
    lassign [dict get $::variants $name] key value
    set chan [open tests/cases/compact.tcl r]
    set text [read $chan]
    close $chan
    if {![regsub -line "^size [string map {. \\.} $key] .*$" $text "size $key $value" text]} {
        error "tests/cases/compact.tcl has no size $key"
    }
    return [makeFile $text $name.tcl]
}

proc plan_of {name} {
    return [floorplan::plan [sizes::read [variant $name]]]
}

# the tile under Magic, as make runs it; the exit status, the last line of its log and whether it wrote a GDS
proc tile_with {name} {
    set folder [makeDirectory tile_$name]
    set script [file join $folder tile.tcl]
    set chan [open $script w]
    puts $chan [list set ::sizes_file [file normalize [variant $name]]]
    puts $chan [list set ::gds_folder [file join $folder gds]]
    puts $chan [list source [file join [pwd] layout tile.tcl]]
    close $chan
    set rcfile [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    set status [catch {exec sh -c {cd "$1" && shift && exec "$@" 2>&1} sh $folder \
        magic -dnull -noconsole -rcfile $rcfile $script} output]
    set lines [lsearch -all -inline -glob [split $output \n] tile:*]
    return [list $status [lindex $lines end] [file exists [file join $folder gds lif_neuron.gds]]]
}

test floorplan-compact {the compact sizes fit the frame, every band within its width} -body {
    set plan [floorplan::plan $compact]
    set ok 1
    dict for {band longest} [dict get $plan bands] {
        if {$longest + $rows::end_margin > $floorplan::width} {set ok 0}
    }
    list $ok [expr {-[dict get $plan bottom] <= $floorplan::height}]
} -result {1 1}

test floorplan-long-inside {a stack row just inside the frame's width is planned} -body {
    format %.2f [expr {[dict get [plan_of long_inside] bands stack] + $rows::end_margin}]
} -result 23.97

test floorplan-long-past {a stack row just past the frame's width stops the plan} -body {
    plan_of long_past
} -returnCodes error -result {floorplan: the stack band is 24.06 um long with its end margin, past the frame's 24.00 um}

test floorplan-tall-inside {bands just inside the frame's height are planned} -body {
    format %.2f [expr {-[dict get [plan_of tall_inside] bottom]}]
} -result 39.97

test floorplan-tall-past {bands just past the frame's height stop the plan} -body {
    plan_of tall_past
} -returnCodes error -result {floorplan: the bands are 40.07 um tall, past the frame's 40.00 um}

test floorplan-tile-past {the tile stops on a stack row past the frame and names it} -body {
    tile_with long_past
} -result {1 {tile: floorplan: the stack band is 24.06 um long with its end margin, past the frame's 24.00 um} 0}

test floorplan-tile-inside {the tile draws the stack row just inside the frame} -body {
    set result [tile_with long_inside]
    list [lindex $result 0] [lindex $result 2]
} -result {0 1}

test floorplan-mim-high {an integrator MIM that would stand over the threshold rows stops the plan} -body {
    set s $compact
    dict set s mim.l 8.4
    floorplan::plan $s
} -returnCodes error -match glob -result {floorplan: the integrator MIM reaches y = *, above the stack band's top at *, so it would stand over the threshold rows}

test floorplan-mim-below {an integrator MIM just under the stack band's top is planned} -body {
    set s $compact
    dict set s mim.l 8.2
    dict exists [floorplan::plan $s] mim
} -result 1

test floorplan-names {two devices of one name in the netlist are refused} -body {
    set text "XT0 a b c VSS sky130_fd_pr__nfet_01v8 w=1 l=1\nXT0 d e f VSS sky130_fd_pr__nfet_01v8 w=1 l=1"
    set saved [info body netlist::neuron]
    proc netlist::neuron {s} [list return $text]
    set status [catch {floorplan::devices $compact} message]
    proc netlist::neuron {s} $saved
    list $status $message
} -result {1 {floorplan: two devices are named T0}}

test floorplan-dummies {every stack row ends in a dummy finger at each end} -body {
    set rows [floorplan::rows $compact]
    lmap spec [lrange [dict get $rows stack] 0 1] {
        set order [lindex [rows::segments $spec] 0 1]
        list [lindex $order 0] [lindex $order end]
    }
} -result {{DS1 DS2} {DU1 DU2}}

test floorplan-centroid {the pfet copies stand common-centroid, each copy's fingers about the centre} -body {
    set devices [floorplan::devices $compact]
    set order [lindex [rows::segments [lindex [dict get [floorplan::rows $compact] converter] 0]] 0 1]
    set list [rows::expand $devices $order]
    set centres {}
    foreach name {P1 P2 P3} {
        set places [lsearch -all $list $name]
        lappend centres [expr {([tcl::mathfunc::min {*}$places] + [tcl::mathfunc::max {*}$places]) / 2.0}]
    }
    list $list $centres
} -result {{DP1 P3 P1 P2 P2 P1 P3 DP2} {3.5 3.5 3.5}}

test floorplan-mem-plate {MEM's island keeps 0.4 um of metal3 from the plate and 1.34 um from the integrator's capm} -body {
    set plan [floorplan::plan $compact]
    lassign [dict get $plan island] x y
    set island_right [expr {$x + 0.245}]
    list [expr {[lindex [dict get $plan plate] 1] - $island_right >= 0.4}] \
        [expr {[lindex [dict get $plan mim] 0] - $island_right >= 1.34}] \
        [expr {[dict get $plan cover_floor] - ($y + 0.245) >= 0.4}]
} -result {1 1 1}

test floorplan-tile-script {the tile script names files under the working folder by relative paths, so that a copy runs its own} -body {
    set folder [makeDirectory tile_script]
    exec tclsh sizer/rate-sizer.tcl tile tests/cases/compact.tcl -o $folder
    set chan [open [file join $folder tile_lif_neuron.tcl] r]
    set lines [lrange [split [read $chan] \n] 1 2]
    close $chan
    removeDirectory tile_script
    set lines
} -result {{set ::sizes_file tests/cases/compact.tcl} {source layout/tile.tcl}}

removeDirectory tile_long_past
removeDirectory tile_long_inside
cleanupTests
