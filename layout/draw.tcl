namespace eval draw {
    variable stack {poly li m1 m2 m3 m4}
    variable cif [dict create poly POLY li LI m1 MET1 m2 MET2 m3 MET3 m4 MET4 diff DIFF tap TAP capm CAPM]
    variable terminals [dict create]
}

# the kit's generators read box sizes in internal units, so units stay internal
proc draw::cell {name} {
    units internal
    snap internal
    drc off
    cellname create $name
    load $name
    box values 0 0 0 0
    return $name
}

proc draw::um {value} {
    return [format %.3f [magic::i2u $value]]
}

proc draw::setbox {x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
}

proc draw::bbox {rects} {
    set x1 1e9; set y1 1e9; set x2 -1e9; set y2 -1e9
    foreach r $rects {
        lassign $r layer a b c d
        set x1 [expr {min($x1, $a)}]; set y1 [expr {min($y1, $b)}]
        set x2 [expr {max($x2, $c)}]; set y2 [expr {max($y2, $d)}]
    }
    return [list [lindex $rects 0 0] $x1 $y1 $x2 $y2]
}

proc draw::overlaps {a b} {
    lassign $a la ax1 ay1 ax2 ay2
    lassign $b lb bx1 by1 bx2 by2
    return [expr {$ax1 < $bx2 && $bx1 < $ax2 && $ay1 < $by2 && $by1 < $ay2}]
}

# rectangles of one layer in the edit cell, read back as CIF feedback tiles
proc draw::shapes {layer} {
    variable cif
    select top cell
    feedback clear
    cif see [dict get $cif $layer]
    set rects {}
    for {set i 1} {$i <= [feedback count]} {incr i} {
        feedback find $i
        lassign [box values] x1 y1 x2 y2
        lappend rects [list $layer [um $x1] [um $y1] [um $x2] [um $y2]]
    }
    feedback clear
    return $rects
}

proc draw::transform {rect orient x y} {
    lassign $rect layer x1 y1 x2 y2
    set points {}
    foreach {u v} [list $x1 $y1 $x2 $y2] {
        switch -- $orient {
            0    {set p [list $u $v]}
            90   {set p [list $v [expr {-$u}]]}
            180  {set p [list [expr {-$u}] [expr {-$v}]]}
            270  {set p [list [expr {-$v}] $u]}
            0h   - h {set p [list [expr {-$u}] $v]}
            90h  {set p [list [expr {-$v}] [expr {-$u}]]}
            180h - v {set p [list $u [expr {-$v}]]}
            270h {set p [list $v $u]}
            default {error "draw: orientation $orient"}
        }
        lappend points {*}$p
    }
    lassign $points a b c d
    return [list $layer \
        [format %.3f [expr {$x + min($a, $c)}]] [format %.3f [expr {$y + min($b, $d)}]] \
        [format %.3f [expr {$x + max($a, $c)}]] [format %.3f [expr {$y + max($b, $d)}]]]
}

proc draw::cap_terminals {} {
    set plate [bbox [shapes capm]]
    set top {}
    set bottom_m4 {}
    foreach r [shapes m4] {
        if {[overlaps $r $plate]} {lappend top $r} else {lappend bottom_m4 $r}
    }
    return [dict create top $top bottom [shapes m3] bottom_m4 $bottom_m4 capm [list $plate]]
}

# same naming and checks as magic::gencell_create, drawn once for each parameter set
proc draw::generate {type arguments} {
    variable terminals
    set parameters [dict merge [sky130::${type}_defaults] $arguments]
    catch {set parameters [sky130::${type}_check $parameters]}
    set name ${type}_[magic::get_gencell_hash $parameters]
    if {![dict exists $terminals $name]} {
        cellname create $name
        pushstack $name
        sky130::${type}_draw $parameters
        property library sky130
        property gencell $type
        property parameters $parameters
        set found [cap_terminals]
        select top cell
        lassign [box values] x1 y1 x2 y2
        dict set found bbox [list [list box [um $x1] [um $y1] [um $x2] [um $y2]]]
        popstack
        dict set terminals $name $found
    }
    return $name
}

proc draw::device {type name x y args} {
    variable terminals
    set orient 0
    if {[lindex $args 0] eq "-orient"} {
        set orient [lindex $args 1]
        set args [lrange $args 2 end]
    }
    set cellname [generate $type $args]
    box values 0 0 0 0
    getcell $cellname $orient child 0 0 parent ${x}um ${y}um
    identify $name
    set result [dict create cell $cellname name $name]
    dict for {key rects} [dict get $terminals $cellname] {
        set moved {}
        foreach r $rects {lappend moved [transform $r $orient $x $y]}
        dict set result $key $moved
    }
    dict set result bbox [lindex [dict get $result bbox] 0]
    return $result
}

proc draw::rect {layer x1 y1 x2 y2} {
    setbox [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
    paint $layer
    return [list $layer [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]]
}

# one contact between neighbouring layers, centred at x y, at least its minimum size
proc draw::contact {lower x y width height} {
    set minimum [dict create poly 0.17 li 0.17 m1 0.26 m2 0.28 m3 0.32]
    set size [dict get $minimum $lower]
    set width [expr {max($width, $size)}]
    set height [expr {max($height, $size)}]
    set hw [expr {$width / 2.0}]
    set hh [expr {$height / 2.0}]
    setbox [expr {$x - $hw}] [expr {$y - $hh}] [expr {$x + $hw}] [expr {$y + $hh}]
    switch -- $lower {
        poly {
            paint pc
            pushbox
            box grow c 0.05um
            if {$width >= $height} {box grow n 0.03um; box grow s 0.03um} else {box grow e 0.03um; box grow w 0.03um}
            paint poly
            popbox
            if {$width >= $height} {box grow e 0.08um; box grow w 0.08um} else {box grow n 0.08um; box grow s 0.08um}
            paint li
        }
        li {sky130::mcon_draw}
        m1 {sky130::via1_draw}
        m2 {sky130::via2_draw}
        m3 {sky130::via3_draw}
    }
    return [list $width $height]
}

# a square pad of minimum area, for the layers inside a via stack that no wire lands on
proc draw::pad {layer x y} {
    set side [dict get {poly 0.27 li 0.24 m1 0.29 m2 0.26 m3 0.49 m4 0.49} $layer]
    set half [expr {$side / 2.0}]
    return [rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]]
}

proc draw::via {from to x y {width 0} {height 0}} {
    variable stack
    set i [lsearch $stack $from]
    set j [lsearch $stack $to]
    if {$i < 0 || $j < 0} {error "draw: via $from to $to"}
    if {$i > $j} {lassign [list $i $j] j i}
    set pads {}
    for {set k $i} {$k < $j} {incr k} {
        lassign [contact [lindex $stack $k] $x $y $width $height] cw ch
        lappend pads [list [lindex $stack [expr {$k + 1}]] \
            [expr {$x - $cw / 2.0}] [expr {$y - $ch / 2.0}] [expr {$x + $cw / 2.0}] [expr {$y + $ch / 2.0}]]
    }
    for {set k [expr {$i + 1}]} {$k < $j} {incr k} {
        pad [lindex $stack $k] $x $y
    }
    return $pads
}

# substrate tap (ptap) or well tap (ntap, with its nwell) over the contact area given
proc draw::tap {x1 y1 x2 y2 {kind ptap}} {
    setbox $x1 $y1 $x2 $y2
    if {$kind eq "ptap"} {
        sky130::subconn_draw
    } else {
        paint nsc
        pushbox
        if {$x2 - $x1 > $y2 - $y1} {
            box grow e 0.08um; box grow w 0.08um; paint li
            box grow e 0.04um; box grow w 0.04um
        } else {
            box grow n 0.08um; box grow s 0.08um; paint li
            box grow n 0.04um; box grow s 0.04um
        }
        paint nsd
        box grow c 0.18um
        set grow [expr {max(0.0, (0.84 - [magic::i2u [box width]]) / 2.0)}]
        box grow e ${grow}um; box grow w ${grow}um
        set grow [expr {max(0.0, (0.84 - [magic::i2u [box height]]) / 2.0)}]
        box grow n ${grow}um; box grow s ${grow}um
        paint nwell
        popbox
    }
    if {$x2 - $x1 > $y2 - $y1} {
        return [list li [expr {$x1 - 0.08}] $y1 [expr {$x2 + 0.08}] $y2]
    }
    return [list li $x1 [expr {$y1 - 0.08}] $x2 [expr {$y2 + 0.08}]]
}

# ports must sit on a shape of the top cell, so the label is given a shape of its own
proc draw::port {name index rect {use signal}} {
    lassign $rect layer x1 y1 x2 y2
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer

    # called as ::port, magic fails with an empty message, so its own namespace is named
    magic::port make $index
    magic::port use $use
    magic::port class inout
    return $rect
}

proc draw::check {} {
    drc style drc(full)
    drc on
    select top cell
    drc check
    drc catchup
    set count 0
    foreach {why places} [drc listall why] {
        foreach place $places {
            lassign $place x1 y1 x2 y2
            puts "drc: $why at [um $x1] [um $y1] [um $x2] [um $y2]"
            incr count
        }
    }
    puts "drc: $count errors in [cellname list self]"
    return $count
}

proc draw::gds {path} {
    file mkdir [file dirname $path]
    select top cell
    magic::gds write $path
    return $path
}

