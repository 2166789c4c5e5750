source [file join [file dirname [file normalize [info script]]] views.tcl]

namespace eval symbol {
    variable pitch 20
    variable half_width 80
}

proc symbol::pin {x y name direction} {
    return [format "B 5 %g %g %g %g {name=%s dir=%s}" [expr {$x - 2.5}] [expr {$y - 2.5}] [expr {$x + 2.5}] [expr {$y + 2.5}] $name $direction]
}

# pins are written in the order of the .subckt line, which @pinlist follows, and drawn with supplies on top,
# ground below, inputs on the left and outputs on the right
proc symbol::text {cell ports source} {
    variable pitch
    variable half_width
    set sides [dict create top {} bottom {} left {} right {}]
    foreach port $ports {
        lassign [views::kind $port] direction use
        set side [expr {$use eq "power" ? "top" : ($use eq "ground" ? "bottom" : ($direction eq "out" ? "right" : "left"))}]
        dict lappend sides $side $port
    }
    set rows [expr {max([llength [dict get $sides left]], [llength [dict get $sides right]], 1)}]
    set top -$pitch
    set bottom [expr {$rows * $pitch}]
    set edge [expr {$half_width + $pitch}]

    # place every pin
    set places [dict create]
    foreach side {left right} x [list -$edge $edge] {
        set y 0
        foreach port [dict get $sides $side] {
            dict set places $port [list $x $y $side]
            incr y $pitch
        }
    }
    foreach side {top bottom} y [list [expr {$top - $pitch}] [expr {$bottom + $pitch}]] {
        set count [llength [dict get $sides $side]]
        set x [expr {-($count - 1) * 2 * $pitch / 2}]
        foreach port [dict get $sides $side] {
            dict set places $port [list $x $y $side]
            incr x [expr {2 * $pitch}]
        }
    }

    set lines {}
    lappend lines "v {xschem version=3.4.7 file_version=1.2 written by views/symbol.tcl from $source}"
    lappend lines {G {}}
    lappend lines "K {type=subcircuit"
    lappend lines "format=\"@name @pinlist $cell\""
    lappend lines "template=\"name=x1\""
    lappend lines "spice_primitive=true"
    lappend lines "}"
    lappend lines {V {}} {S {}} {E {}}
    lappend lines [format "P 4 5 %d %d %d %d %d %d %d %d %d %d {}" -$half_width $top $half_width $top \
        $half_width $bottom -$half_width $bottom -$half_width $top]
    foreach port $ports {
        lassign [dict get $places $port] x y side
        lassign [views::kind $port] direction
        switch -- $side {
            left {
                lappend lines [format "L 4 %d %d %d %d {}" $x $y -$half_width $y]
                lappend lines [format "T {%s} %d %d 0 0 0.2 0.2 {}" $port [expr {5 - $half_width}] [expr {$y - 6}]]
            }
            right {
                lappend lines [format "L 4 %d %d %d %d {}" $half_width $y $x $y]
                lappend lines [format "T {%s} %d %d 0 1 0.2 0.2 {}" $port [expr {$half_width - 5}] [expr {$y - 6}]]
            }
            top {
                lappend lines [format "L 4 %d %d %d %d {}" $x $y $x $top]
                lappend lines [format "T {%s} %d %d 0 0 0.2 0.2 {hcenter=true}" $port $x [expr {$top + 4}]]
            }
            bottom {
                lappend lines [format "L 4 %d %d %d %d {}" $x $bottom $x $y]
                lappend lines [format "T {%s} %d %d 0 0 0.2 0.2 {hcenter=true}" $port $x [expr {$bottom - 16}]]
            }
        }
        lappend lines [pin $x $y $port $direction]
    }
    lappend lines [format "T {@symname} %d %d 0 0 0.3 0.3 {}" -$half_width [expr {$top - 2 * $pitch - 10}]]
    lappend lines [format "T {@name} %d %d 0 0 0.3 0.3 {}" -$half_width [expr {$bottom + 2 * $pitch}]]
    return [join $lines \n]\n
}

proc symbol::main {arguments} {
    if {[llength $arguments] != 4 || [lindex $arguments 2] ne "-o"} {
        puts stderr "usage: tclsh views/symbol.tcl SPICE CELL -o FOLDER"
        exit 2
    }
    lassign $arguments spice cell - folder
    set text [text $cell [views::subckt_ports $spice $cell] [file tail $spice]]
    file mkdir $folder
    set path [file join $folder $cell.sym]
    set chan [open $path w]
    puts -nonewline $chan $text
    close $chan
    puts "symbol: $path"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {symbol::main $argv} message]} {
        puts stderr "symbol: $message"
        exit 1
    }
}
