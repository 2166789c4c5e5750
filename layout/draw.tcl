namespace eval draw {
    variable width [dict create poly 0.15 li 0.17 m1 0.14 m2 0.14 m3 0.30 m4 0.30 m5 1.60]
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

proc draw::center {rect} {
    lassign $rect layer x1 y1 x2 y2
    return [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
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

# drain and source alternate from the left, drain first (the generator's evens rule)
proc draw::mos_terminals {} {
    set metal [shapes m1]
    set diff [bbox [shapes diff]]
    lassign $diff layer dx1 dy1 dx2 dy2
    set ymid [expr {($dy1 + $dy2) / 2.0}]
    set columns {}
    set gate {}
    foreach r $metal {
        lassign $r layer x1 y1 x2 y2
        if {$y1 < $ymid && $y2 > $ymid} {
            lappend columns $r
        } else {
            lappend gate $r
        }
    }
    set columns [lsort -real -index 1 $columns]
    set drain {}
    set source {}
    set i 0
    foreach r $columns {
        if {$i % 2 == 0} {lappend drain $r} else {lappend source $r}
        incr i
    }
    set taps [shapes tap]
    set body {}
    foreach r [shapes li] {
        foreach t $taps {
            if {[overlaps $r $t]} {lappend body $r; break}
        }
    }
    return [dict create d $drain s $source g $gate b $body diff [list $diff]]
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
        if {[string match *cap_mim* $type]} {
            set found [cap_terminals]
        } else {
            set found [mos_terminals]
        }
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

# a manhattan path through x y pairs, ends squared out by half the width
proc draw::wire {layer points {size {}}} {
    variable width
    if {$size eq {}} {set size [dict get $width $layer]}
    set half [expr {$size / 2.0}]
    set rects {}
    foreach {x1 y1} [lrange $points 0 end-2] {x2 y2} [lrange $points 2 end] {
        if {$x1 != $x2 && $y1 != $y2} {error "draw: wire segment $x1 $y1 $x2 $y2 is not manhattan"}
        lappend rects [rect $layer [expr {min($x1, $x2) - $half}] [expr {min($y1, $y2) - $half}] \
            [expr {max($x1, $x2) + $half}] [expr {max($y1, $y2) + $half}]]
    }
    return $rects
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

# the bus band: name, layer, y centre, width, at a pitch of 0.44 um with 0.14 um between buses
# PD keeps 0.47 um from MEM, so that less of its coupling lands on MEM
namespace eval draw {
    variable buses {
        VSS m2 0.30 0.60  MEM m2 0.89 0.30  SHIELD m3 0.89 0.90  PD m2 1.66 0.30
        RSTN m2 2.10 0.30  IBIAS m2 2.54 0.30  TQ m2 2.98 0.30  VTH m2 3.42 0.30
        VREF m2 3.86 0.30  IIN m2 4.30 0.30  SPIKE m2 4.74 0.30  VDDA m2 5.33 0.60
        VDD m2 6.07 0.60
    }
}

proc draw::bus {name x1 x2} {
    variable buses
    foreach {bus layer y size} $buses {
        if {$bus eq $name} {
            set half [expr {$size / 2.0}]
            return [list $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]]
        }
    }
    error "draw: no bus $name"
}

# every bus from x = 0 to the width, the MEM shield tied to the VSS bus by a via2 at x = tie
# spans gives a bus its own x range, or none with {}, so that MEM and PD run only where they are used
proc draw::band {width {tie {}} {spans {}}} {
    variable buses
    foreach {bus layer y size} $buses {
        if {$bus eq "SHIELD"} continue
        set x1 0
        set x2 $width
        if {[dict exists $spans $bus]} {
            if {[dict get $spans $bus] eq {}} continue
            lassign [dict get $spans $bus] x1 x2
        }
        rect {*}[bus $bus $x1 $x2]
        if {$bus eq "MEM"} {
            set shield [list [expr {$x1 > 0 ? $x1 - 0.3 : 0}] [expr {$x2 < $width ? $x2 + 0.3 : $width}]]
        }
    }
    if {![info exists shield]} {
        return $width
    }

    # shield over MEM with 0.3 um to spare on every side, tied once
    lassign $shield sx1 sx2
    rect {*}[bus SHIELD $sx1 $sx2]
    if {$tie eq {} || $tie < $sx1 + 0.3 || $tie > $sx2 - 0.3} {
        set tie [expr {$tie eq {} && $sx2 - $sx1 > 2.0 ? $sx2 - 1.0 : ($sx1 + $sx2) / 2.0}]
    }
    lassign [bus VSS 0 $width] layer x1 y1 x2 y2
    lassign [bus SHIELD $sx1 $sx2] layer ax1 sy1 ax2 sy2
    set y [expr {($y1 + $y2) / 2.0}]
    via m2 m3 $tie $y
    rect m3 [expr {$tie - 0.19}] [expr {$y - 0.165}] [expr {$tie + 0.19}] [expr {$sy1 + 0.01}]
    return $width
}

# a vertical metal1 stub from y up to a bus, with its via1 at the bus centre
proc draw::stub {name x y {size 0.3}} {
    lassign [bus $name $x $x] layer x1 y1 x2 y2
    set centre [expr {($y1 + $y2) / 2.0}]
    set half [expr {$size / 2.0}]

    # the via's metal2 runs along the bus, since a pad taller than the bus would come within 0.14 of the next one
    setbox [expr {$x - 0.13}] [expr {$centre - 0.13}] [expr {$x + 0.13}] [expr {$centre + 0.13}]
    paint via1
    rect m1 [expr {$x - 0.13}] [expr {$centre - 0.18}] [expr {$x + 0.13}] [expr {$centre + 0.18}]
    rect m2 [expr {$x - 0.18}] [expr {$centre - 0.13}] [expr {$x + 0.18}] [expr {$centre + 0.13}]
    return [rect m1 [expr {$x - $half}] $y [expr {$x + $half}] [expr {$centre + 0.18}]]
}
