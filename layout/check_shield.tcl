# magic reads every argument as a file to load, so the layout comes from ::shield_layout or SHIELD_LAYOUT,
# its top cell from ::shield_cell or SHIELD_CELL and the folder for the net cells from ::shield_run or SHIELD_RUN
namespace eval shield {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable overlap 0.3

    # judged layers from the lowest, each with its CIF layer and magic type
    variable layers {
        li   {LI locali}
        m1   {MET1 metal1}
        m2   {MET2 metal2}
        m3   {MET3 metal3}
        capm {CAPM mimcap}
        m4   {MET4 metal4}
        m5   {MET5 metal5}
    }
    variable above {
        li   {m1 m2 m3 m4 m5}
        m1   {m2 m3 m4 m5}
        m2   {m3 m4 m5}
        m3   {m4 m5}
        capm {m4 m5}
        m4   {m5}
        m5   {}
    }
    variable supplies {VSS VDD}
}

proc shield::setting {name variable default} {
    if {[info exists ::$name]} {return [set ::$name]}
    if {[info exists ::env($variable)]} {return $::env($variable)}
    return $default
}

proc shield::um {value} {
    return [magic::i2u $value]
}

# rectangles of one CIF layer of the loaded cell, in internal units
proc shield::shapes {cif} {
    select top cell
    feedback clear
    cif see $cif
    set rects {}
    for {set i 1} {$i <= [feedback count]} {incr i} {
        feedback find $i
        lappend rects [box values]
    }
    feedback clear
    return $rects
}

# paint and cif see report an unknown name only on the console, so each pair is painted and read back
proc shield::probe {} {
    variable layers
    set known [tech layers *]
    foreach {layer pair} [concat $layers {poly {POLY polysilicon}}] {
        lassign $pair cif type
        if {$type ni $known} {
            error "the tech [tech name] has no layer $type for $layer"
        }
    }
    cellname create shield_scratch
    load shield_scratch
    foreach {layer pair} [concat $layers {poly {POLY polysilicon}}] {
        lassign $pair cif type
        box values 0 0 200 200
        paint $type
        set found [llength [shapes $cif]]
        box values 0 0 200 200
        erase $type
        if {$found == 0} {
            error "the tech [tech name] makes no $cif of $type for $layer"
        }
    }
}

proc shield::read_layout {path cell} {
    if {![file isfile $path]} {
        error "the layout $path does not exist"
    }
    switch -- [file extension $path] {
        .gds {
            if {[catch {gds read $path} message]} {
                error "the layout $path does not read: $message"
            }
        }
        .mag {
            if {[catch {load [file rootname $path]} message]} {
                error "the layout $path does not load: $message"
            }
        }
        default {
            error "the layout $path is neither .gds nor .mag"
        }
    }
    if {$cell ni [cellname list allcells]} {
        error "the layout $path has no cell $cell"
    }
    load $cell
    select top cell
    expand
}

# the net under a label of the top cell, saved flat as a cell of its own and loaded;
# the label's layer is kept because the label may sit where several nets overlap
proc shield::net {top name run} {
    load $top
    select top cell
    lassign [box values] x1 y1 x2 y2
    set outside [list [expr {$x2 + 100}] [expr {$y2 + 100}] [expr {$x2 + 100}] [expr {$y2 + 100}]]
    box values {*}$outside
    findlabel $name
    set place [box values]
    if {$place eq $outside} {
        return {}
    }

    select clear
    select area labels
    set layer {}
    foreach label [lindex [what -list] 1] {
        lassign $label text type use
        if {$text eq $name && $use eq {}} {
            set layer $type
            break
        }
    }
    select clear
    box values {*}$place
    if {$layer eq {} || $layer eq "space"} {
        return [dict create layer space]
    }
    select net $layer
    lassign [what -list] paint labels
    if {$paint eq {}} {
        select clear
        return [dict create layer $layer]
    }
    set others {}
    foreach label $labels {
        lassign $label text type use
        if {$use eq {} && $text ne $name && $text ni $others} {lappend others $text}
    }

    set saved [file join $run shield_$name]
    file delete $saved.mag
    select save $saved
    select clear
    load $saved
    return [dict create layer $layer others $others cell [file tail $saved]]
}

proc shield::layer_shapes {cell names} {
    variable layers
    load $cell
    set found [dict create]
    foreach layer $names {
        set cif [lindex [dict get $layers $layer] 0]
        dict set found $layer [shapes $cif]
    }
    return $found
}

proc shield::touch {a b} {
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    set dx [expr {min($ax2, $bx2) - max($ax1, $bx1)}]
    set dy [expr {min($ay2, $by2) - max($ay1, $by1)}]
    return [expr {$dx >= 0 && $dy >= 0 && ($dx > 0 || $dy > 0)}]
}

# tiles that share an edge form one piece
proc shield::pieces {tiles} {
    set count [llength $tiles]
    for {set i 0} {$i < $count} {incr i} {set group($i) $i}
    for {set i 0} {$i < $count} {incr i} {
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            if {![touch [lindex $tiles $i] [lindex $tiles $j]]} continue
            set a $group($i)
            set b $group($j)
            if {$a == $b} continue
            for {set k 0} {$k < $count} {incr k} {
                if {$group($k) == $b} {set group($k) $a}
            }
        }
    }
    set pieces [dict create]
    for {set i 0} {$i < $count} {incr i} {
        dict lappend pieces $group($i) [lindex $tiles $i]
    }
    set result {}
    dict for {key members} $pieces {
        set x1 1e18; set y1 1e18; set x2 -1e18; set y2 -1e18
        set area 0
        foreach tile $members {
            lassign $tile a b c d
            set x1 [expr {min($x1, $a)}]; set y1 [expr {min($y1, $b)}]
            set x2 [expr {max($x2, $c)}]; set y2 [expr {max($y2, $d)}]
            set area [expr {$area + ($c - $a) * ($d - $b)}]
        }
        lappend result [list $x1 $y1 $x2 $y2 $area]
    }
    return [lsort -real -decreasing -index 3 [lsort -real -index 0 $result]]
}

# grown MEM shapes of one layer less the covers, as pieces in internal units
proc shield::uncovered {grow shapes covers} {
    load shield_scratch
    set x1 1e18; set y1 1e18; set x2 -1e18; set y2 -1e18
    foreach rect $shapes {
        lassign $rect a b c d
        set x1 [expr {min($x1, $a - $grow)}]; set y1 [expr {min($y1, $b - $grow)}]
        set x2 [expr {max($x2, $c + $grow)}]; set y2 [expr {max($y2, $d + $grow)}]
        box values [expr {$a - $grow}] [expr {$b - $grow}] [expr {$c + $grow}] [expr {$d + $grow}]
        paint metal1
    }
    foreach rect $covers {
        lassign $rect a b c d
        if {$c <= $x1 || $a >= $x2 || $d <= $y1 || $b >= $y2} continue
        box values {*}$rect
        erase metal1
    }
    set left [shapes MET1]
    box values $x1 $y1 $x2 $y2
    erase metal1
    return [pieces $left]
}

proc shield::check {layout top run} {
    variable layers
    variable above
    variable supplies
    variable overlap

    units internal
    snap internal
    drc off
    probe
    read_layout $layout $top
    file mkdir $run

    set mem [net $top MEM $run]
    if {$mem eq {}} {
        error "the top cell $top has no MEM label"
    }
    if {![dict exists $mem cell]} {
        error "the MEM label of $top is on [dict get $mem layer], where no MEM shape lies"
    }
    set joined {}
    foreach name [dict get $mem others] {
        if {$name in $supplies} {lappend joined $name}
    }
    if {$joined ne {}} {
        error "MEM is one net with [join $joined { and }], so no shield can be judged"
    }
    set judged [dict keys $layers]
    set shapes [layer_shapes [dict get $mem cell] $judged]
    set poly [llength [shapes POLY]]
    set count 0
    foreach layer $judged {incr count [llength [dict get $shapes $layer]]}
    if {$count == 0} {
        error "MEM has no shape on [join $judged {, }]"
    }
    set tally {}
    foreach layer $judged {lappend tally "$layer [llength [dict get $shapes $layer]]"}
    puts "shield: MEM shapes per layer [join $tally {, }]"

    set covers [dict create]
    foreach layer $judged {dict set covers $layer {}}
    set found {}
    foreach name $supplies {
        set supply [net $top $name $run]
        if {$supply eq {}} {
            puts "shield: $top has no $name label"
            continue
        }
        if {![dict exists $supply cell]} {
            puts "shield: the $name label of $top is on [dict get $supply layer], where no $name shape lies"
            continue
        }
        set pieces [layer_shapes [dict get $supply cell] $judged]
        set total 0
        dict for {layer rects} $pieces {
            dict lappend covers $layer {*}$rects
            incr total [llength $rects]
        }
        puts "shield: $name has [plural $total shape] on the covering layers"
        lappend found $name
    }
    if {$found eq {}} {
        error "no supply of [join $supplies { or }] is found in $top"
    }
    if {$poly > 0} {
        puts "shield: MEM has [plural $poly shape] on poly, which the rule leaves out"
    }

    # pieces per layer, with the first MEM shape that each one borders
    set grow [expr {round([magic::u2i $overlap])}]
    set result {}
    set area 0.0
    foreach layer $judged {
        set mine [dict get $shapes $layer]
        if {$mine eq {}} continue
        set cover {}
        foreach upper [dict get $above $layer] {lappend cover {*}[dict get $covers $upper]}
        foreach piece [uncovered $grow $mine $cover] {
            lassign $piece x1 y1 x2 y2 units
            set beside {}
            foreach rect $mine {
                lassign $rect a b c d
                if {$x1 < $c + $grow && $a - $grow < $x2 && $y1 < $d + $grow && $b - $grow < $y2} {
                    set beside [lmap value $rect {format %.3f [um $value]}]
                    break
                }
            }
            set square [expr {$units * [um 1] * [um 1]}]
            set area [expr {$area + $square}]
            lappend result [list $layer {*}[lmap value [list $x1 $y1 $x2 $y2] {format %.3f [um $value]}] $square $beside]
        }
    }
    return [dict create count $count pieces $result area $area]
}

proc shield::plural {count word} {
    return [expr {$count == 1 ? "$count $word" : "$count ${word}s"}]
}

proc shield::main {} {
    variable root
    set top [setting shield_cell SHIELD_CELL lif_neuron]
    set layout [file normalize [setting shield_layout SHIELD_LAYOUT [file join $root build gds lif_neuron.gds]]]
    set run [file normalize [setting shield_run SHIELD_RUN [file join $root build shield]]]
    set outcome [check $layout $top $run]

    foreach piece [dict get $outcome pieces] {
        lassign $piece layer x1 y1 x2 y2 square beside
        puts [format "shield: %s uncovered at %s %s %s %s um, %.6f um2, beside the MEM shape at %s" \
            $layer $x1 $y1 $x2 $y2 $square [join $beside " "]]
    }
    set count [llength [dict get $outcome pieces]]
    puts [format "shield: %d MEM shapes, uncovered area %.6f um2" [dict get $outcome count] [dict get $outcome area]]
    if {$count > 0} {
        puts "shield: FAIL [plural $count piece] of MEM uncovered"
        return 1
    }
    puts "shield: PASS"
    return 0
}

# a script error leaves magic at its prompt, which exits 0 at the end of input, so every error ends here
if {[catch {shield::main} status]} {
    puts "shield: FAIL $status"
    exit 1
}
exit $status
