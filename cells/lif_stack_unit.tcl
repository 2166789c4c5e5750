namespace eval lif_stack_unit {
    variable terminals {}
}

# one unit nfet, gate bar on top, source bar below, drains joined on metal2
# the device is mirrored so that the drain column of the generator's left end lands on the right
proc build_lif_stack_unit {s} {
    set width [dict get $s unit.w]
    set length [dict get $s unit.l]
    set fingers [dict get $s unit.fingers]

    draw::cell lif_stack_unit
    set m [draw::device sky130_fd_pr__nfet_01v8_lvt m1 0 0 -orient h \
        w $width l $length nf $fingers topc 1 botc 0]
    lassign [lindex [dict get $m diff] 0] layer dx1 dy1 dx2 dy2
    set middle [expr {($dy1 + $dy2) / 2.0}]

    # gate pads joined (each pad alone is under the metal1 area rule)
    lassign [draw::bbox [dict get $m g]] layer gx1 gy1 gx2 gy2
    set gate [draw::rect m1 $gx1 $gy1 $gx2 $gy2]

    # source columns down to a bar under the drain ends
    set sources [lsort -real -index 1 [dict get $m s]]
    set top [expr {$dy1 - 0.16}]
    set bottom [expr {$top - 0.23}]
    set source [draw::rect m1 [lindex $sources 0 1] $bottom [lindex $sources end 3] $top]
    foreach r $sources {
        lassign $r layer cx1 cy1 cx2 cy2
        draw::rect m1 $cx1 [expr {$top - 0.1}] $cx2 [expr {$cy1 + 0.1}]
    }

    # drain columns joined on metal2 across the middle of the channel
    set drains [lsort -real -index 1 [dict get $m d]]
    if {[llength $drains] > 1} {
        set xs {}
        foreach r $drains {
            set x [lindex [draw::center $r] 0]
            draw::via m1 m2 $x $middle
            lappend xs $x
        }
        draw::wire m2 [list [lindex $xs 0] $middle [lindex $xs end] $middle] 0.36
    }

    # drain pad right of the gate bar, fed from the top of the rightmost drain column
    lassign [lindex $drains end] layer cx1 cy1 cx2 cy2
    set px1 [expr {max($gx2 + 0.2, $cx1)}]
    set px2 [expr {$px1 + 0.3}]
    set low [expr {$dy2 - 0.6}]
    draw::rect m1 $cx1 $low $px2 $dy2
    set drain [draw::rect m1 $px1 $low $px2 $gy2]

    set ring [dict get $m b]
    lassign [draw::bbox $ring] layer rx1 ry1 rx2 ry2
    select top cell
    lassign [box values] bx1 by1 bx2 by2
    set lif_stack_unit::terminals [dict create \
        d $drain g $gate s $source ring [list li $rx1 $ry1 $rx2 $ry2] ring_width 0.17 \
        bbox [list box [draw::um $bx1] [draw::um $by1] [draw::um $bx2] [draw::um $by2]]]
    return $lif_stack_unit::terminals
}

# terminals of the unit, drawing it first when this run has not
proc lif_stack_unit::terminals {s} {
    variable terminals
    if {$terminals eq {}} {
        build_lif_stack_unit $s
    }
    return $terminals
}
