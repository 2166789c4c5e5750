namespace eval converter {}

proc converter::bus_y {name} {
    return [lindex [draw::center [draw::bus $name 0 0]] 1]
}

proc converter::terminals {type arguments} {
    set name [draw::generate $type $arguments]
    return [dict get $draw::terminals $name]
}

proc converter::cx {rect} {
    lassign $rect layer x1 y1 x2 y2
    return [expr {($x1 + $x2) / 2.0}]
}

proc converter::cy {rect} {
    lassign $rect layer x1 y1 x2 y2
    return [expr {($y1 + $y2) / 2.0}]
}

proc converter::edge {rects index pick} {
    set values {}
    foreach r $rects {lappend values [lindex $r $index]}
    return [tcl::mathfunc::$pick {*}$values]
}

proc converter::columns {rects} {
    return [lsort -real -index 1 $rects]
}

# the li ring of a guard, as the centre line of its top, bottom and left sides
proc converter::ring {device side} {
    set rings [dict get $device b]
    switch -- $side {
        top    {set r [lindex [lsort -real -index 4 $rings] end]; return [cy $r]}
        bottom {set r [lindex [lsort -real -index 2 $rings] 0]; return [cy $r]}
        left   {set r [lindex [lsort -real -index 1 $rings] 0]; return [cx $r]}
    }
}

proc converter::vline {x y1 y2 {size 0.23}} {
    set half [expr {$size / 2.0}]
    return [draw::rect m1 [expr {$x - $half}] [expr {min($y1, $y2)}] [expr {$x + $half}] [expr {max($y1, $y2)}]]
}

proc converter::hline {layer x1 x2 y {size 0.26}} {
    set half [expr {$size / 2.0}]
    return [draw::rect $layer [expr {min($x1, $x2) - 0.13}] [expr {$y - $half}] [expr {max($x1, $x2) + 0.13}] [expr {$y + $half}]]
}

# via1 with its metal1 long along a vertical stub and its metal2 long along a horizontal bus or track
proc converter::via {x y} {
    draw::setbox [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    paint via1
    pushbox
    box grow n 0.05um
    box grow s 0.05um
    paint m1
    popbox
    box grow e 0.05um
    box grow w 0.05um
    paint m2
}

# mcon on a guard ring, metal1 long along the vertical column that lands on it
proc converter::tie {x y} {
    draw::setbox [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    paint mcon
    box grow e 0.03um
    box grow w 0.03um
    box grow n 0.06um
    box grow s 0.06um
    paint m1
}

# a vertical stub from y up to a bus, via1 at the bus centre
proc converter::stub {x y name} {
    set top [bus_y $name]
    vline $x $y [expr {$top + 0.18}] 0.26
    via $x $top
}

proc converter::b {shape key edge} {
    set i [lsearch {x1 y1 x2 y2} $edge]
    return [lindex [dict get $shape $key bbox] 0 [expr {$i + 1}]]
}

proc converter::place {name x y entry} {
    lassign $entry type arguments
    return [draw::device $type $name $x $y {*}$arguments]
}

proc build_lif_converter {s} {
    draw::cell lif_converter
    set n sky130_fd_pr__nfet_01v8
    set p sky130_fd_pr__pfet_01v8
    set up {topc 1 botc 0}
    set down {topc 0 botc 1}
    set gap 0.9
    set margin 0.7

    set bw [dict get $s bias.w]
    set bl [dict get $s bias.l]
    set ota [dict get $s bias.ota]
    set skew [dict get $s ota.skew]
    set arguments [dict create \
        bn   [list $n [list w $bw l $bl nf $ota {*}$down]] \
        bd   [list $n [list w $bw l $bl nf [dict get $s bias.diode] {*}$down]] \
        load [list $n [list w [dict get $s ota.load.w] l [dict get $s ota.load.l] nf [expr {1 + $skew}] {*}$down]] \
        c1   [list $n [list w [dict get $s cascode.w] l [dict get $s cascode.l] nf 1 {*}$down]] \
        bp   [list $p [list w $bw l $bl nf $ota {*}$up]] \
        bt   [list $p [list w $bw l $bl nf $ota {*}$up]] \
        pair [list $p [list w [dict get $s ota.pair.w] l [dict get $s ota.pair.l] nf 2 {*}$up]] \
        copy [list $p [list w [dict get $s copy.w] l [dict get $s copy.l] nf 1 {*}$down]] \
        cap  [list sky130_fd_pr__cap_mim_m3_1 [list w [dict get $s comp.w] l [dict get $s comp.l]]]]
    set shape [dict create]
    dict for {key value} $arguments {
        dict set shape $key [converter::terminals {*}$value]
    }

    # columns along x, the bottom row first since the load fixes the pair above it
    set x0 2.0
    set xbias [expr {$x0 - min([converter::b $shape bn x1], [converter::b $shape bp x1])}]
    set xbd [expr {$xbias + max([converter::b $shape bn x2], [converter::b $shape bp x2]) + $gap - [converter::b $shape bd x1]}]
    set xload [expr {$xbd + [converter::b $shape bd x2] + $gap - [converter::b $shape load x1]}]
    set offset0 [converter::cx [lindex [converter::columns [dict get $shape load d]] 0]]
    set offset1 [converter::cx [lindex [converter::columns [dict get $shape pair d]] 0]]
    set xpair [expr {$xload + $offset0 - $offset1}]
    set xbt [expr {$xbias + [converter::b $shape bp x2] + $gap - [converter::b $shape bt x1]}]
    if {$xbt + [converter::b $shape bt x2] + $gap > $xpair + [converter::b $shape pair x1]} {
        error "converter: the bias pfets do not fit left of the pair"
    }
    set xfeed [expr {$xpair + [converter::b $shape pair x2] + 0.6}]
    set xcopy {}
    set left [expr {$xfeed + 0.6}]
    foreach k {1 2 3} {
        lappend xcopy [expr {$left - [converter::b $shape copy x1]}]
        set left [expr {$left + [converter::b $shape copy x2] - [converter::b $shape copy x1] + 0.4}]
    }
    set xc1 [expr {$xload + [converter::b $shape load x2] + $gap - [converter::b $shape c1 x1]}]
    set xcg [expr {$xload + [converter::b $shape load x2] + $gap / 2.0}]
    set xcap [expr {$xc1 + [converter::b $shape c1 x2] + $gap - [converter::b $shape cap x1]}]
    set right [expr {max([lindex $xcopy end] + [converter::b $shape copy x2], $xcap + [converter::b $shape cap x2])}]
    set width [expr {ceil(($right + $margin) * 10.0) / 10.0}]

    # rows along y, tracks of the channel between them
    set ytop -0.6
    set ypfet [expr {$ytop - max([converter::b $shape bp y2], [converter::b $shape bt y2], [converter::b $shape pair y2])}]
    set ycopy [expr {$ytop - [converter::b $shape copy y2]}]
    set short [expr {$ypfet + min([converter::b $shape bp y1], [converter::b $shape bt y1], [converter::b $shape pair y1])}]
    set ytail [expr {$short - 0.35}]
    set yd1 [expr {$ycopy + [converter::b $shape copy y1] - 0.35}]
    set yiin [expr {min($yd1, $ytail) - 0.55}]
    set ycg [expr {$yiin - 0.6}]
    set ybottom [expr {$ycg - 0.5}]
    set ynfet [expr {$ybottom - max([converter::b $shape bn y2], [converter::b $shape bd y2], [converter::b $shape load y2], [converter::b $shape c1 y2])}]
    set ycap [expr {$ybottom - [converter::b $shape cap y2]}]

    set bp [converter::place xbp $xbias $ypfet [dict get $arguments bp]]
    set bt [converter::place xbt $xbt $ypfet [dict get $arguments bt]]
    set pair [converter::place xpair $xpair $ypfet [dict get $arguments pair]]
    set copies {}
    foreach k {1 2 3} x $xcopy {
        lappend copies [converter::place xp$k $x $ycopy [dict get $arguments copy]]
    }
    lassign $copies p1 p2 p3
    set bn [converter::place xbn $xbias $ynfet [dict get $arguments bn]]
    set bd [converter::place xbd $xbd $ynfet [dict get $arguments bd]]
    set load [converter::place xload $xload $ynfet [dict get $arguments load]]
    set c1 [converter::place xc1 $xc1 $ynfet [dict get $arguments c1]]
    set cap [converter::place xcc $xcap $ycap [dict get $arguments cap]]

    # one nwell over the VDDA row
    set boxes {}
    foreach d [list $bp $bt $pair $p1 $p2 $p3] {lappend boxes [dict get $d bbox]}
    lassign [draw::bbox $boxes] layer wx1 wy1 wx2 wy2
    draw::rect nwell $wx1 $wy1 $wx2 $wy2

    # PB, gates of the bias pfets in one bar, drains of BP into it and down to BN
    set gates [concat [dict get $bp g] [dict get $bt g]]
    set gy1 [converter::edge $gates 2 min]
    set gy2 [converter::edge $gates 4 max]
    draw::rect m1 [converter::edge [concat $gates [dict get $bp d]] 1 min] $gy1 [converter::edge $gates 3 max] $gy2
    foreach r [dict get $bp d] q [dict get $bn d] {
        lassign $r layer dx1 dy1 dx2 dy2
        draw::rect m1 $dx1 [expr {$dy2 - 0.1}] $dx2 [expr {$gy1 + 0.1}]
        converter::vline [converter::cx $r] [lindex $q 4] $dy1
    }

    # sources of the bias pfets to their rings, rings up to VDDA
    foreach d [list $bp $bt] {
        set yring [converter::ring $d bottom]
        foreach r [dict get $d s] {
            converter::vline [converter::cx $r] [expr {$yring - 0.145}] [lindex $r 2]
            converter::tie [converter::cx $r] $yring
        }
        set x [converter::cx [dict get $d bbox]]
        converter::tie $x [converter::ring $d top]
        converter::stub $x [expr {[converter::ring $d top] - 0.145}] VDDA
    }

    # TAIL, drains of BT and the source of the pair on one track
    set tail {}
    foreach r [concat [dict get $bt d] [dict get $pair s]] {
        set x [converter::cx $r]
        converter::vline $x $ytail [lindex $r 2]
        converter::via $x $ytail
        lappend tail $x
    }
    converter::hline m2 [tcl::mathfunc::min {*}$tail] [tcl::mathfunc::max {*}$tail] $ytail

    # the pair, gates up to VREF and IIN, ring up to VDDA
    lassign [converter::columns [dict get $pair g]] gref gin
    converter::stub [converter::cx $gref] [lindex $gref 2] VREF
    converter::stub [converter::cx $gin] [lindex $gin 2] IIN
    set x [converter::ring $pair left]
    converter::tie $x [converter::ring $pair top]
    converter::stub $x [expr {[converter::ring $pair top] - 0.145}] VDDA
    lassign [converter::columns [dict get $pair d]] dna dcg

    # NA, the first drain of the load under the first drain of the pair
    set loaddrains [converter::columns [dict get $load d]]
    set lna [lindex $loaddrains 0]
    converter::vline [converter::cx $dna] [lindex $lna 4] [lindex $dna 2]
    set gates [dict get $load g]
    set gy1 [converter::edge $gates 2 min]
    set gy2 [converter::edge $gates 4 max]
    draw::rect m1 [expr {min([converter::edge $gates 1 min], [lindex $lna 1])}] $gy1 [converter::edge $gates 3 max] $gy2
    lassign $lna layer dx1 dy1 dx2 dy2
    draw::rect m1 $dx1 [expr {$gy2 - 0.1}] $dx2 [expr {$dy1 + 0.1}]

    # CG, the pair and the k load drains on a track, down the gap to the cascode gate and the MIM
    converter::vline [converter::cx $dcg] $ycg [lindex $dcg 2]
    converter::via [converter::cx $dcg] $ycg
    foreach r [lrange $loaddrains 1 end] {
        set x [converter::cx $r]
        converter::vline $x [lindex $r 4] $ycg
        converter::via $x $ycg
    }
    converter::hline m2 [converter::cx $dcg] $xcg $ycg
    set gate [lindex [dict get $c1 g] 0]
    set ygate [expr {[lindex $gate 4] - 0.13}]
    draw::via m1 m2 [converter::cx $gate] $ygate
    draw::rect m2 [expr {$xcg - 0.13}] $ygate [expr {$xcg + 0.13}] $ycg
    lassign [lindex [dict get $cap bottom] 0] layer px1 py1 px2 py2
    set xvia2 [expr {$px1 - 0.35}]
    converter::hline m2 $xcg $xvia2 $ygate
    draw::rect m3 [expr {$px1 - 0.6}] [expr {$ygate - 0.25}] [expr {$px1 + 0.1}] [expr {$ygate + 0.25}]
    draw::via m2 m3 $xvia2 $ygate

    # D1, copy gates on one bar under the row, the cascode drain up to it
    set cd [lindex [dict get $c1 d] 0]
    set xs {}
    foreach d $copies {
        set g [lindex [dict get $d g] 0]
        converter::vline [converter::cx $g] $yd1 [lindex $g 4]
        lappend xs [converter::cx $g]
    }
    if {[converter::cx $cd] < $xfeed + 0.6} {
        error "converter: the cascode drain is left of the IIN feed"
    }
    converter::hline m1 [expr {min([converter::cx $cd], [lindex $xs 0]) + 0.015}] [expr {[lindex $xs end] - 0.015}] $yd1 0.23
    converter::vline [converter::cx $cd] [lindex $cd 4] $yd1
    lassign [lindex [dict get $p1 d] 0] layer dx1 dy1 dx2 dy2
    lassign [lindex [dict get $p1 g] 0] layer gx1 gy1 gx2 gy2
    draw::rect m1 $dx1 $gy1 [expr {$gx1 + 0.1}] [expr {$dy1 + 0.1}]

    # copies, sources up to VDDA through their rings, drains of P2 and P3 up to PD and TQ
    foreach d $copies {
        set r [lindex [dict get $d s] 0]
        converter::tie [converter::cx $r] [converter::ring $d top]
        converter::stub [converter::cx $r] [lindex $r 4] VDDA
    }
    foreach d [list $p2 $p3] name {PD TQ} {
        set r [lindex [dict get $d d] 0]
        converter::stub [converter::cx $r] [lindex $r 4] $name
    }

    # IIN, the cascode source on a track to a feed between the pair and P1
    set cs [lindex [dict get $c1 s] 0]
    converter::vline [converter::cx $cs] [lindex $cs 4] $yiin
    converter::via [converter::cx $cs] $yiin
    converter::hline m2 $xfeed [converter::cx $cs] $yiin
    converter::via $xfeed $yiin
    converter::stub $xfeed $yiin IIN

    # IBIAS, gates of BN and the diodes on one bar, a feed left of the bias column
    set xibias [expr {$x0 - 0.5}]
    set gates [concat [dict get $bn g] [dict get $bd g]]
    set gy1 [converter::edge $gates 2 min]
    set gy2 [converter::edge $gates 4 max]
    draw::rect m1 [expr {$xibias - 0.13}] $gy1 [converter::edge [concat $gates [dict get $bd d]] 3 max] $gy2
    foreach r [dict get $bd d] {
        lassign $r layer dx1 dy1 dx2 dy2
        draw::rect m1 $dx1 [expr {$gy2 - 0.1}] $dx2 [expr {$dy1 + 0.1}]
    }
    converter::stub $xibias $gy1 IBIAS

    # nfet sources to the tops of their rings
    foreach d [list $bn $bd $load] {
        set yring [converter::ring $d top]
        foreach r [dict get $d s] {
            converter::vline [converter::cx $r] [lindex $r 4] [expr {$yring + 0.145}]
            converter::tie [converter::cx $r] $yring
        }
    }

    # VSS, rings to a trunk under the row, the MIM top plate to it, one column up to the bus
    set ytrunk [expr {[converter::edge [list [dict get $bn bbox] [dict get $bd bbox] [dict get $load bbox] [dict get $c1 bbox]] 2 min] - 0.35}]
    set xvss [expr {$x0 - 1.1}]
    lassign [lindex [dict get $cap capm] 0] layer cx1 cy1 cx2 cy2
    set xstack [expr {$cx1 - 1.34 - 0.245 - 0.05}]
    draw::rect m1 [expr {$xvss - 0.15}] [expr {$ytrunk - 0.15}] [expr {$xstack + 0.2}] [expr {$ytrunk + 0.15}]
    foreach d [list $bn $bd $load $c1] {
        set x [converter::cx [dict get $d bbox]]
        set yring [converter::ring $d bottom]
        converter::tie $x $yring
        converter::vline $x $ytrunk $yring
    }
    draw::via m1 m4 $xstack $ytrunk
    lassign [lindex [dict get $cap top] 0] layer tx1 ty1 tx2 ty2
    draw::rect m4 [expr {$xstack - 0.245}] [expr {$ytrunk - 0.25}] [expr {$tx1 + 0.5}] [expr {$ytrunk + 0.25}]
    draw::rect m1 [expr {$xvss - 0.15}] $ytrunk [expr {$xvss + 0.15}] [expr {[converter::bus_y VSS] + 0.18}]
    converter::via $xvss [converter::bus_y VSS]

    # the band, without the buses that only the integrator, the reset and the threshold chain use
    draw::band $width {} {MEM {} RSTN {} VTH {} SPIKE {}}
    return lif_converter
}
