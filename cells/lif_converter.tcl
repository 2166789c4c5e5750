namespace eval converter {}

# converter band in one VDDA n-well: the pfet copies common-centroid between two dummy fingers, each copy
# as two fingers about the centre, then the OTA pair and the bias pfets
proc converter::rows {s} {
    set bias {}
    for {set i 1} {$i <= [dict get $s bias.ota]} {incr i} {lappend bias BP$i}
    for {set i 1} {$i <= [dict get $s bias.ota]} {incr i} {lappend bias BT$i}
    return [list \
        [list down [list p {DP1 {P3 P1 P2} DP2} VDDA]] \
        [list up -right [list p [concat O1 O2 $bias] VDDA]]]
}

# compensation MIM with CG on its top plate, mirrored so that the bottom plate's contact on VSS lies
# toward the plate at the left; CG leaves on metal4 to its feed
proc converter::capacitor {s capm feed} {
    lassign $capm x1 y1 x2 y2
    set type sky130_fd_pr__cap_mim_m3_1
    set arguments [list w [dict get $s comp.w] l [dict get $s comp.l]]
    set generated [draw::generate $type $arguments]
    set local [draw::transform [lindex [dict get $draw::terminals $generated capm] 0] h 0 0]
    set ox [expr {$x1 - [lindex $local 1]}]
    set oy [expr {$y1 - [lindex $local 2]}]
    set mim [draw::device $type cc $ox $oy -orient h {*}$arguments]
    lassign [lindex [dict get $mim top] 0] layer tx1 ty1 tx2 ty2
    lassign $feed fx fy
    draw::rect m4 [expr {$tx2 - 0.6}] [expr {$fy - 0.2}] [expr {$fx + 0.2}] [expr {$fy + 0.2}]

    # the via's metal3 stays within the feed's width, clear of the next feed
    draw::setbox [expr {$fx - 0.16}] [expr {$fy - 0.16}] [expr {$fx + 0.16}] [expr {$fy + 0.16}]
    paint via3
    return $mim
}
