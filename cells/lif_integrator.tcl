namespace eval integrator {}

# stack band: the PD stack and the integrator, each a row of whole units on one diffusion between two
# dummy fingers, then a row of the converter's bias, OTA load and cascode nfets
proc integrator::rows {s} {
    set pd {DS1}
    for {set level 1} {$level <= [dict get $s N]} {incr level} {lappend pd S$level}
    lappend pd DS2

    set int {DU1}
    for {set level 1} {$level <= [dict get $s M]} {incr level} {lappend int U$level}
    lappend int DU2

    set nfets {}
    for {set i 1} {$i <= [dict get $s bias.diode]} {incr i} {lappend nfets B$i}
    for {set i 1} {$i <= [dict get $s bias.ota]} {incr i} {lappend nfets BN$i}
    lappend nfets OR
    for {set i 1} {$i <= [dict get $s ota.skew]} {incr i} {lappend nfets OL$i}
    lappend nfets C1
    return [list [list up [list n $pd]] [list down [list n $int]] [list up [list n $nfets]]]
}

# MEM is the MIM's top plate: metal4 from MEM's metal2 at its island, the plate's metal3 on VSS below it,
# and VSS metal5 over the MIM, MEM's metal4 and island, and MEM's pieces under the plate
proc integrator::capacitor {s plan} {
    lassign [dict get $plan island] x y
    lassign [dict get $plan mim] x1 y1 x2 y2
    set type sky130_fd_pr__cap_mim_m3_1
    set arguments [list w [dict get $s mim.w] l [dict get $s mim.l]]
    set generated [draw::generate $type $arguments]
    set local [lindex [dict get $draw::terminals $generated capm] 0]
    set ox [expr {$x1 - [lindex $local 1]}]
    set oy [expr {$y1 - [lindex $local 2]}]
    set mim [draw::device $type c1 $ox $oy {*}$arguments]
    lassign [lindex [dict get $mim top] 0] layer tx1 ty1 tx2 ty2
    lassign [lindex [dict get $mim bottom_m4] 0] layer bx1 by1 bx2 by2

    # MEM up to metal4 and across to the top plate
    draw::via m2 m4 $x $y
    draw::rect m4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$tx1 + 0.6}] [expr {$y + 0.2}]

    # metal5 0.3 um past every piece it covers, tied by via4 on the bottom plate's metal4
    set vx [expr {($bx1 + $bx2) / 2.0}]
    set vy [expr {($by1 + $by2) / 2.0}]
    draw::setbox [expr {$vx - 0.59}] [expr {$vy - 0.59}] [expr {$vx + 0.59}] [expr {$vy + 0.59}]
    paint via4
    lassign [dict get $plan mem_below] low high
    set bottom [expr {min($low, $y - 0.245, $y1) - 0.3}]
    set top [expr {max($high, $y2, [dict get $plan cover_floor]) + 0.3}]
    set cover [draw::rect m5 0 [expr {min($bottom, $vy - 0.8)}] [expr {max($x2 + 0.3, $vx + 0.71)}] [expr {max($top, $vy + 0.8)}]]
    return [dict create mim $mim cover $cover]
}
