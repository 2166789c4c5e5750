# one reset pfet under the band, stubs left to right VSS (substrate tap), MEM, RSTN and VDD
# its nwell spans the whole width, so units side by side share one well
proc build_lif_reset_unit {s} {
    set width [dict get $s reset.w]
    set length [dict get $s reset.l]

    # the generated device is measured before it is placed, to set the cell width
    draw::cell lif_reset_unit
    set type sky130_fd_pr__pfet_01v8
    set arguments [list w $width l $length nf 1 topc 1 botc 0]
    set generated [draw::generate $type $arguments]
    set local [dict get $draw::terminals $generated]
    lassign [lindex [dict get $local bbox] 0] layer wx1 wy1 wx2 wy2
    lassign [lindex [dict get $local diff] 0] layer dx1 dy1 dx2 dy2
    lassign [lindex [dict get $local d] 0] layer ax1 ay1 ax2 ay2
    lassign [lindex [dict get $local s] 0] layer bx1 by1 bx2 by2
    lassign [draw::bbox [dict get $local g]] layer gx1 gy1 gx2 gy2
    lassign [draw::bbox [dict get $local b]] layer rx1 ry1 rx2 ry2

    # stub centres relative to the device centre, 0.47 apart where a via1 pad passes a stub
    set xg [expr {($gx1 + $gx2) / 2.0}]
    set xm [expr {min($ax1 - 0.17, $xg - 0.47)}]
    set xd [expr {max($bx2 + 0.17, $xg + 0.47)}]
    set xs [expr {$xm - 0.47}]
    set half [expr {max(($wx2 - $wx1) / 2.0 - 0.18 + 0.125, $xd + 0.18 - $xg, $xg - $xs + 0.21)}]
    set cell [expr {ceil((2.0 * $half + 1.4) * 100.0 - 1e-6) / 100.0}]
    set x [expr {$cell / 2.0 - $xg}]

    # substrate tap just under the band, the well below it
    set tap_top -0.3
    set tap_bottom [expr {$tap_top - 0.35}]
    set y [expr {$tap_bottom - 0.5 - $wy2}]
    set m [draw::device $type m1 $x $y {*}$arguments]
    foreach v {xg xm xd xs} {set $v [expr {[set $v] + $x}]}
    lassign [lindex [dict get $m d] 0] layer ax1 ay1 ax2 ay2
    lassign [lindex [dict get $m s] 0] layer bx1 by1 bx2 by2
    lassign [draw::bbox [dict get $m g]] layer gx1 gy1 gx2 gy2
    lassign [draw::bbox [dict get $m b]] layer rx1 ry1 rx2 ry2
    lassign [dict get $m bbox] layer wx1 wy1 wx2 wy2

    draw::rect nwell 0 $wy1 $cell $wy2

    # drain and source columns turned out sideways under the gate pad
    draw::rect m1 [expr {$xm - 0.15}] [expr {$ay2 - 0.23}] $ax2 $ay2
    draw::rect m1 $bx1 [expr {$by2 - 0.23}] [expr {$xd + 0.15}] $by2
    draw::stub MEM $xm [expr {$ay2 - 0.23}]
    draw::stub RSTN $xg $gy1
    draw::stub VDD $xd [expr {$by2 - 0.23}]

    # source on the well tap ring
    draw::via li m1 $xd [expr {$ry2 - 0.085}]

    # substrate tap for the VSS bus
    draw::tap [expr {$xs - 0.085}] $tap_bottom [expr {$xs + 0.085}] $tap_top ptap
    set yt [expr {($tap_top + $tap_bottom) / 2.0}]
    draw::via li m1 $xs $yt
    draw::stub VSS $xs [expr {$yt - 0.115}]

    draw::band $cell [expr {$cell - 0.5}] {PD {} VTH {} SPIKE {} VREF {} IIN {}}
    return $cell
}
