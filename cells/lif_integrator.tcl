namespace eval lif_integrator {}

# stack units in series from the band down to VSS. With no top_gate every level is diode connected
# onto the top_drain bus, otherwise the top gate goes to top_gate. extra is called with the placed
# units and returns the width that it needs.
proc build_stack {s name height top_gate {top_drain PD} {extra {}}} {
    set unit [lif_stack_unit::terminals $s]
    lassign [dict get $unit bbox] layer bx1 by1 bx2 by2
    lassign [dict get $unit ring] layer rx1 ry1 rx2 ry2
    set ring_width [dict get $unit ring_width]

    # neighbouring rings share their edge
    set pitch [expr {$ry2 - $ry1 - $ring_width}]
    set x [expr {0.7 - $bx1}]
    set top [expr {-0.2 - $by2}]

    draw::cell $name
    set placed {}
    for {set k 0} {$k < $height} {incr k} {
        set y [expr {$top - $k * $pitch}]
        box values 0 0 0 0
        getcell lif_stack_unit child 0 0 parent ${x}um ${y}um
        identify u[expr {$k + 1}]
        set t {}
        foreach key {d g s ring} {
            dict set t $key [draw::transform [dict get $unit $key] 0 $x $y]
        }
        lappend placed $t
    }

    for {set k 0} {$k < $height} {incr k} {
        set t [lindex $placed $k]
        lassign [dict get $t g] layer gx1 gy1 gx2 gy2
        lassign [dict get $t d] layer px1 py1 px2 py2
        lassign [dict get $t s] layer sx1 sy1 sx2 sy2
        lassign [dict get $t ring] layer rx1 ry1 rx2 ry2

        # gate tied to drain
        if {$k > 0 || $top_gate eq ""} {
            draw::rect m1 $gx2 $gy1 $px1 $gy2
        }

        # source down to the gate bar of the next level
        if {$k < $height - 1} {
            lassign [dict get [lindex $placed [expr {$k + 1}]] g] layer nx1 ny1 nx2 ny2
            set xc [expr {($sx1 + $sx2) / 2.0}]
            draw::rect m1 [expr {$xc - 0.3}] $ny1 [expr {$xc + 0.3}] $sy2
        } else {
            # last source on its ring, which is VSS
            set yc [expr {$ry1 + $ring_width / 2.0}]
            set count [expr {max(1, int(($sx2 - $sx1 - 0.12) / 0.5))}]
            set step [expr {($sx2 - $sx1) / $count}]
            for {set i 0} {$i < $count} {incr i} {
                draw::via li m1 [expr {$sx1 + ($i + 0.5) * $step}] $yc
            }
            draw::rect m1 $sx1 [expr {$yc - 0.115}] $sx2 $sy2
        }
    }

    # stubs of the top level up to the band
    set t [lindex $placed 0]
    lassign [dict get $t g] layer gx1 gy1 gx2 gy2
    lassign [dict get $t d] layer px1 py1 px2 py2
    lassign [dict get $t ring] layer rx1 ry1 rx2 ry2
    set xg [expr {($gx1 + $gx2) / 2.0}]
    set xd [expr {($px1 + $px2) / 2.0}]
    if {$top_gate eq ""} {
        draw::stub $top_drain $xg $gy1
        set spans {MEM {} RSTN {} VTH {} SPIKE {} VREF {} IIN {}}
    } else {
        draw::stub $top_gate $xg $gy1
        draw::stub $top_drain $xd [expr {$py2 - 0.3}]
    }
    set xv [expr {$rx1 + $ring_width / 2.0}]
    set yv [expr {$ry2 - $ring_width / 2.0}]
    draw::via li m1 $xv $yv
    draw::stub VSS $xv [expr {$yv - 0.115}]

    select top cell
    lassign [box values] cx1 cy1 cx2 cy2
    set width [expr {[draw::um $cx2] + 0.7}]
    if {$extra ne ""} {
        set width [expr {max($width, [{*}$extra $placed])}]
    }
    set width [format %.2f [expr {ceil($width * 100.0 - 1e-6) / 100.0}]]

    # MEM from its drain to the right, PD from the left to the gate, to keep MEM's wiring short
    if {$top_gate ne ""} {
        set spans [list $top_drain [list [expr {$xd - 0.5}] $width] $top_gate [list 0 [expr {$xg + 0.5}]] \
            RSTN {} VTH {} SPIKE {} VREF {} IIN {}]
    }
    draw::band $width {} $spans
    return $placed
}

proc build_lif_pdstack {s} {
    build_stack $s lif_pdstack [dict get $s N] ""
}

proc build_lif_integrator {s} {
    build_stack $s lif_integrator [dict get $s M] PD MEM [list lif_integrator::capacitor $s]
}

# the MIM right of the top unit, its bottom plate landing on the top drain pad through via1 and via2
# outside the capm, its top plate taken down on metal4 and onto the ring of a unit below it
proc lif_integrator::capacitor {s placed} {
    set type sky130_fd_pr__cap_mim_m3_1
    set arguments [list w [dict get $s mim.w] l [dict get $s mim.l]]
    set generated [draw::generate $type $arguments]
    set local [dict get $draw::terminals $generated]
    foreach key {capm bottom top} {
        set $key [draw::transform [lindex [dict get $local $key] 0] h 0 0]
    }
    lassign $capm layer mx1 my1 mx2 my2
    lassign $bottom layer bx1 by1 bx2 by2
    lassign $top layer tx1 ty1 tx2 ty2

    set unit [lindex $placed 0]
    lassign [dict get $unit d] layer px1 py1 px2 py2
    set xv [expr {($px1 + $px2) / 2.0}]
    set cx [expr {$xv + 0.3 - $mx1}]
    set cy [expr {-1.4 - $my2}]
    draw::device $type c1 $cx $cy -orient h {*}$arguments

    set yv [expr {$cy + $by2 - 0.2}]
    draw::rect m1 $px1 [expr {$yv - 0.18}] $px2 [expr {$yv + 0.18}]
    draw::via m1 m3 $xv $yv

    # top plate to VSS, its via stack kept clear of the capm (capm.11)
    set xt [expr {$cx + ($tx1 + $tx2) / 2.0}]
    set lowest [expr {$cy + $my1 - 1.34 - 0.255}]
    set target {}
    foreach t $placed {
        lassign [dict get $t ring] layer rx1 ry1 rx2 ry2
        set yc [expr {($ry1 + $ry2) / 2.0}]
        if {$yc <= $lowest} {
            set target [list [expr {$rx2 - 0.085}] $yc]
            break
        }
    }
    if {$target eq {}} {
        lassign [dict get [lindex $placed end] ring] layer rx1 ry1 rx2 ry2
        set target [list [expr {$rx2 - 0.085}] [expr {$ry1 + 0.085}]]
        set yl $lowest
    } else {
        set yl [lindex $target 1]
    }
    lassign $target xr yr
    draw::wire m4 [list $xt [expr {$cy + $ty1 + 0.3}] $xt $yl] 0.6
    draw::via m1 m4 $xt $yl
    draw::wire m1 [list $xt $yl $xr $yl $xr $yr] 0.3
    draw::via li m1 $xr $yr

    return [expr {$cx + $mx2 + 1.4}]
}
