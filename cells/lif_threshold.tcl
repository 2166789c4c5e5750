namespace eval threshold {
    variable root [file normalize [file join [file dirname [info script]] ..]]

    # rows from the top: contact side, then segments of one kind; a pair of devices is interleaved
    variable rows {
        {up {p {RS L3 L2 {T3 T4} T5 S2P1 S2P2 S3P2 S3P1}}}
        {down {n {{T1 T2} TQ TS TC}} {p {T7 N3 N4 R2P R3P R1P E1P E2P E3P E4P}}}
        {down {n {T0 T6 L1 T9 S2N1 S2N2 S3N2 S3N1 {N1 N2} E1N E2N E3N E4N R1N R2N R3N}}}
    }

    # widest finger, for rows near the standard-cell height
    variable finger 2.0

    # x steps
    variable contact 0.15
    variable diffusion_gap 0.28
    variable hvt_gap 0.5
    variable well_gap 1.0
    variable margin 0.9
    variable end_margin 0.5

    # y steps; tap_gap keeps the outermost track's pads clear of a supply's via stack on the tap strip
    variable gate_contact 0.36
    variable stagger 0.45
    variable tap_gap 0.38

    variable pitch 0.46
    variable track 0.26
    variable clear 0.36
    variable feed_pitch 0.65

    # MEM turns down to stage 1's gates here, left of every other track
    variable mem_x 0.45
}

# the generator's own device lines, so that every size is the netlist's
proc threshold::devices {s} {
    variable root
    if {![namespace exists ::netlist]} {
        source [file join $root sizer/lib/netlist.tcl]
    }
    set devices [dict create]
    foreach line [split [netlist::threshold $s] \n] {
        if {![string match X* $line]} continue
        lassign $line name d g src b type
        set device [dict create d $d g $g s $src b $b type [string range $type 14 end] nf 1 m 1]
        foreach field [lrange $line 6 end] {
            lassign [split $field =] key value
            dict set device $key $value
        }
        dict set devices [string range $name 1 end] $device
    }
    return $devices
}

# fingers on the 5 nm grid
proc threshold::fingers {device} {
    variable finger
    set nf [expr {[dict get $device nf] * [dict get $device m]}]
    if {$nf > 1} {
        return $nf
    }
    set w [expr {double([dict get $device w])}]
    set n 1
    while {$w / $n > $finger + 1e-9 || abs(round($w / $n * 200) - $w / $n * 200) > 1e-6} {incr n}
    return $n
}

proc threshold::kind {device} {
    return [expr {[string match nfet* [dict get $device type]] ? "n" : "p"}]
}

# fingers of a row in order
proc threshold::expand {devices order} {
    set list {}
    foreach item $order {
        if {[llength $item] == 2} {
            lassign $item a b
            set count [fingers [dict get $devices $a]]
            if {[fingers [dict get $devices $b]] != $count} {
                error "threshold: $a and $b are interleaved but have different finger counts"
            }
            for {set i 0} {$i < $count} {incr i} {
                lappend list {*}[expr {$i % 2 ? [list $b $a] : [list $a $b]}]
            }
            continue
        }
        set count [fingers [dict get $devices $item]]
        for {set i 0} {$i < $count} {incr i} {
            lappend list $item
        }
    }
    return $list
}

proc threshold::width {devices name} {
    set device [dict get $devices $name]
    return [format %.3f [expr {double([dict get $device w]) * [dict get $device m] / [fingers $device]}]]
}

# fingers that can share one diffusion from a net
proc threshold::run_length {devices list start net} {
    set count 0
    set w [width $devices [lindex $list $start]]
    for {set i $start} {$i < [llength $list]} {incr i} {
        set name [lindex $list $i]
        set device [dict get $devices $name]
        if {[width $devices $name] != $w || $net ni [list [dict get $device d] [dict get $device s]]} break
        set net [expr {$net eq [dict get $device d] ? [dict get $device s] : [dict get $device d]}]
        incr count
    }
    return $count
}

# islands of shared diffusion, each finger as {name left right}
proc threshold::chain {devices list} {
    set islands {}
    set island {}
    set right {}
    for {set i 0} {$i < [llength $list]} {incr i} {
        set name [lindex $list $i]
        set device [dict get $devices $name]
        set d [dict get $device d]
        set s [dict get $device s]
        if {$island ne {} && [width $devices $name] == [width $devices [lindex $island end 0]] && $right in [list $d $s]} {
            set left $right
        } else {
            if {$island ne {}} {lappend islands $island}
            set island {}
            set left [expr {[run_length $devices $list $i $d] >= [run_length $devices $list $i $s] ? $d : $s}]
        }
        set right [expr {$left eq $d ? $s : $d}]
        lappend island [list $name $left $right]
    }
    if {$island ne {}} {lappend islands $island}
    return $islands
}

# a net between two gates needs no contact when nothing else on the band touches it
proc threshold::private {devices net} {
    set count 0
    dict for {name device} $devices {
        if {[dict get $device g] eq $net} {return 0}
        foreach key {d s} {
            if {[dict get $device $key] eq $net} {incr count [fingers $device]}
        }
    }
    return [expr {$count == 2}]
}

proc threshold::hvt {device} {
    return [string match *hvt [dict get $device type]]
}

# x of gates {name x l w net} and contacts {net x w}
proc threshold::place {devices islands x} {
    variable contact
    variable diffusion_gap
    variable hvt_gap
    set gates {}
    set contacts {}
    set spans {}
    set previous_hvt {}
    foreach island $islands {
        set first [dict get $devices [lindex $island 0 0]]
        set is_hvt [hvt $first]
        if {$previous_hvt ne {}} {
            set x [expr {$x + ($is_hvt != $previous_hvt || $is_hvt ? $hvt_gap : $diffusion_gap)}]
        }
        set previous_hvt $is_hvt
        set w [width $devices [lindex $island 0 0]]
        set start $x
        lappend contacts [list [lindex $island 0 1] [expr {$x + $contact}] $w]
        set x [expr {$x + 2 * $contact}]
        set last [llength $island]
        for {set i 0} {$i < $last} {incr i} {
            lassign [lindex $island $i] name left right
            set device [dict get $devices $name]
            set l [dict get $device l]
            lappend gates [list $name [expr {$x + $l / 2.0}] $l $w [dict get $device g]]
            set x [expr {$x + $l}]
            if {$i == $last - 1} {
                lappend contacts [list $right [expr {$x + $contact}] $w]
                set x [expr {$x + 2 * $contact}]
            } elseif {[private $devices $right]} {
                set next [dict get $devices [lindex $island [expr {$i + 1}] 0]]
                set x [expr {$x + ([dict get $next g] eq [dict get $device g] ? 0.21 : 0.33)}]
            } else {
                lappend contacts [list $right [expr {$x + $contact}] $w]
                set x [expr {$x + 2 * $contact}]
            }
        }
        lappend spans [list $start $x $w $is_hvt]
    }
    return [dict create gates $gates contacts $contacts islands $spans end $x]
}

# gate contact levels, staggered where poly would crowd
proc threshold::levels {gates} {
    set result {}
    set previous {}
    foreach gate $gates {
        lassign $gate name x l w net
        set level 0
        if {$previous ne {}} {
            lassign $previous pname px pl pw pnet plevel
            set gap [expr {$x - $px - 0.27}]
            if {$plevel == 0 && $gap < 0.21 - 1e-6 && $pnet ne $net} {
                set level 1
            }
        }
        set previous [list $name $x $l $w $net $level]
        lappend result $previous
    }
    return $result
}

proc threshold::grid {x} {
    return [format %.3f [expr {round($x * 200.0) / 200.0}]]
}

proc threshold::paint_box {layer x1 y1 x2 y2} {
    draw::setbox [grid $x1] [grid $y1] [grid $x2] [grid $y2]
    paint $layer
}

# via1, metal2 along the track
proc threshold::via1 {x y} {
    paint_box via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    paint_box m2 [expr {$x - 0.18}] [expr {$y - 0.13}] [expr {$x + 0.18}] [expr {$y + 0.13}]
    paint_box m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
}

proc threshold::via2 {x y} {
    paint_box via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    paint_box m2 [expr {$x - 0.19}] [expr {$y - 0.14}] [expr {$x + 0.19}] [expr {$y + 0.14}]
    paint_box m3 [expr {$x - 0.165}] [expr {$y - 0.19}] [expr {$x + 0.165}] [expr {$y + 0.19}]
}

proc threshold::mcon {x y} {
    draw::setbox [grid [expr {$x - 0.085}]] [grid [expr {$y - 0.085}]] [grid [expr {$x + 0.085}]] [grid [expr {$y + 0.085}]]
    sky130::mcon_draw vert
}

# gate contact, narrow across the row
proc threshold::gate_contact {x y} {
    paint_box poly [expr {$x - 0.135}] [expr {$y - 0.165}] [expr {$x + 0.135}] [expr {$y + 0.165}]
    paint_box li [expr {$x - 0.085}] [expr {$y - 0.165}] [expr {$x + 0.085}] [expr {$y + 0.165}]
    paint_box pc [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    mcon $x $y
}

# one row, grown from its gate side at base in the direction sign
proc threshold::draw_row {devices row base sign tap} {
    variable gate_contact
    variable stagger
    foreach island [dict get $row islands] {
        lassign $island x1 x2 w is_hvt kind
        paint_box [expr {$kind eq "n" ? "ndiff" : "pdiff"}] $x1 $base $x2 [expr {$base + $sign * $w}]
    }

    # gates
    set pins {}
    set previous {}
    foreach gate [levels [dict get $row gates]] {
        lassign $gate name x l w net level
        set device [dict get $devices $name]
        set far [expr {$base + $sign * ($w + 0.13)}]
        set y [expr {$base - $sign * ($gate_contact + $level * $stagger)}]
        paint_box poly [expr {$x - $l / 2.0}] [expr {$y - $sign * 0.165}] [expr {$x + $l / 2.0}] $far
        set type [dict get {nfet_01v8 nfet pfet_01v8 pfet pfet_01v8_hvt pfethvt} [dict get $device type]]
        paint_box $type [expr {$x - $l / 2.0}] $base [expr {$x + $l / 2.0}] [expr {$base + $sign * $w}]
        gate_contact $x $y
        lappend pins [list $net $x $y]

        # poly bar between pads of one net
        if {$previous ne {}} {
            lassign $previous px pnet plevel
            if {$pnet eq $net && $plevel == $level && $x - $px < 0.6} {
                paint_box poly $px [expr {$y - 0.165}] $x [expr {$y + 0.165}]
            }
        }
        set previous [list $x $net $level]
    }

    # contacts, supplies strapped to the tap in li
    foreach item [dict get $row contacts] {
        lassign $item net x w kind
        set near [expr {$base + $sign * 0.06}]
        set far [expr {$base + $sign * ($w - 0.06)}]
        paint_box [expr {$kind eq "n" ? "ndc" : "pdc"}] [expr {$x - 0.085}] $near [expr {$x + 0.085}] $far
        if {$net eq [expr {$kind eq "n" ? "VSS" : "VDD"}]} {
            paint_box li [expr {$x - 0.085}] [expr {$base - $sign * 0.02}] [expr {$x + 0.085}] $tap
        } else {
            paint_box li [expr {$x - 0.085}] [expr {$base - $sign * 0.02}] [expr {$x + 0.085}] [expr {$far + $sign * 0.08}]
        }
    }
    return $pins
}

# track levels of one region; a pin from the top keeps its track above a near pin of another net from below
proc threshold::tracks {pins} {
    variable clear
    set span [dict create]
    foreach p $pins {
        lassign $p net x side
        if {[dict exists $span $net]} {
            lassign [dict get $span $net] lo hi
            dict set span $net [list [expr {min($lo, $x)}] [expr {max($hi, $x)}]]
        } else {
            dict set span $net [list $x $x]
        }
    }
    set above [dict create]
    foreach a $pins {
        lassign $a na xa sa
        if {$sa ne "top"} continue
        foreach b $pins {
            lassign $b nb xb sb
            if {$sb ne "bottom" || $na eq $nb} continue
            if {abs($xa - $xb) < $clear} {dict set above $nb $na 1}
        }
    }
    set left [dict keys $span]
    set assigned [dict create]
    set level 0
    while {[llength $left]} {
        set ready {}
        foreach net $left {
            set ok 1
            if {[dict exists $above $net]} {
                foreach upper [dict keys [dict get $above $net]] {
                    if {![dict exists $assigned $upper]} {set ok 0; break}
                }
            }
            if {$ok} {lappend ready [list $net {*}[dict get $span $net]]}
        }
        if {![llength $ready]} {error "threshold: a channel has a cycle among $left"}
        set end -1e9
        foreach item [lsort -real -index 1 $ready] {
            lassign $item net lo hi
            if {$lo - $end < 0.6} continue
            dict set assigned $net $level
            set end $hi
            set left [lsearch -all -inline -not -exact $left $net]
        }
        incr level
    }
    return [dict create levels $level nets $assigned span $span]
}

# feed x that adds least track to the spans given, clear of other feeds
proc threshold::feed_x {spans taken from to {step 0.05}} {
    variable feed_pitch
    set best {}
    set cost 1e9
    if {$step < 0} {lassign [list $to $from] from to}
    for {set x $from} {$step > 0 ? $x <= $to : $x >= $to} {set x [expr {$x + $step}]} {
        set ok 1
        foreach t $taken {
            if {abs($t - $x) < $feed_pitch} {set ok 0; break}
        }
        if {!$ok} continue
        set c 0.0
        foreach span $spans {
            lassign $span lo hi
            set c [expr {$c + max(0.0, $lo - $x, $x - $hi)}]
        }
        if {$c < $cost - 1e-9} {set cost $c; set best [grid $x]}
    }
    if {$best eq {}} {error "threshold: no room for a feed"}
    return $best
}

# gate side to the nearest channel track
proc threshold::pads {row} {
    variable gate_contact
    variable stagger
    set room [expr {$gate_contact + 0.45}]
    foreach gate [levels [dict get $row gates]] {
        if {[lindex $gate end]} {return [expr {$room + $stagger}]}
    }
    return $room
}

# every device in one row, of its segment's kind
proc threshold::check_rows {devices rows} {
    set listed {}
    foreach spec $rows {
        foreach segment [lrange $spec 1 end] {
            lassign $segment kind order
            foreach name [concat {*}$order] {
                if {$name in $listed} {error "threshold: $name is placed twice"}
                lappend listed $name
                if {[dict exists $devices $name] && [kind [dict get $devices $name]] ne $kind} {
                    error "threshold: $name stands in a segment of kind $kind"
                }
            }
        }
    }
    dict for {name device} $devices {
        if {$name ni $listed} {error "threshold: the netlist has a device $name that no row places"}
    }
}

# segments of a row from the left
proc threshold::place_row {devices segments} {
    variable margin
    variable well_gap
    set x $margin
    set row [dict create gates {} contacts {} islands {} splits {}]
    foreach segment $segments {
        lassign $segment kind order
        if {[dict get $row islands] ne {}} {
            dict lappend row splits [list [expr {$x + $well_gap / 2.0}] $kind]
            set x [expr {$x + $well_gap}]
        }
        set kept {}
        foreach item $order {
            if {[llength $item] == 2 || [dict exists $devices $item]} {lappend kept $item}
        }
        set placed [place $devices [chain $devices [expand $devices $kept]] $x]
        foreach key {gates contacts islands} {
            foreach item [dict get $placed $key] {
                dict lappend row $key [expr {$key eq "gates" ? $item : [concat $item $kind]}]
            }
        }
        dict lappend row segments [list $kind $x [dict get $placed end]]
        set x [dict get $placed end]
    }
    dict set row end $x
    set tallest 0
    foreach island [dict get $row islands] {
        set tallest [expr {max($tallest, [lindex $island 2])}]
    }
    dict set row tallest $tallest
    return $row
}

proc threshold::draw_cell {s} {
    variable rows
    variable end_margin
    variable pitch
    variable track
    variable tap_gap
    variable mem_x
    set devices [devices $s]

    check_rows $devices $rows
    set count [llength $rows]
    set end 0
    for {set r 0} {$r < $count} {incr r} {
        set spec [lindex $rows $r]
        set row($r) [place_row $devices [lrange $spec 1 end]]
        set facing($r) [lindex $spec 0]
        set end [expr {max($end, [dict get $row($r) end])}]
    }
    set width [grid [expr {$end + $end_margin}]]

    # regions: tracks over each row for its contacts, channels between gate sides
    set regions {}
    for {set r 0} {$r < $count} {incr r} {
        if {$facing($r) eq "down"} {
            if {$r == 0 || $facing([expr {$r - 1}]) ne "up"} {
                lappend regions [list channel $r]
            }
            lappend regions [list over $r]
        } else {
            lappend regions [list over $r]
            lappend regions [list channel $r]
        }
    }
    set index 0
    foreach region $regions {
        lassign $region what r
        if {$what eq "over"} {set over($r) $index} else {set channel($r) $index}
        set pins($index) {}
        incr index
    }
    for {set r 0} {$r < $count} {incr r} {
        if {![info exists channel($r)]} {set channel($r) $channel([expr {$r - 1}])}
        set gate_side($r) [expr {$facing($r) eq "up" ? "top" : "bottom"}]
        foreach gate [dict get $row($r) gates] {
            lassign $gate name x l w net
            lappend pins($channel($r)) [list $net $x $gate_side($r)]
        }
        foreach item [dict get $row($r) contacts] {
            lassign $item net x w kind
            if {$net ne [expr {$kind eq "n" ? "VSS" : "VDD"}]} {lappend pins($over($r)) [list $net $x none]}
        }
    }

    # MEM in metal2 at the left edge, under its VSS cover
    set mem_regions {}
    set mem_right 0
    foreach i [array names pins] {
        foreach p $pins($i) {
            lassign $p net x
            if {$net eq "MEM"} {
                set mem_right [expr {max($mem_right, $x)}]
                if {$i ni $mem_regions} {lappend mem_regions $i}
            }
        }
    }
    set mem_regions [lsort -integer $mem_regions]
    foreach i $mem_regions {lappend pins($i) [list MEM $mem_x none]}
    set cover_right [grid [expr {$mem_right + 0.6}]]
    set first_feed [expr {$cover_right + 0.6}]

    # supply feeds first, far right, each over every segment of its kind so that it meets every tap strip
    set taken {}
    set supply_feeds {}
    foreach kind {p n} net {VDD VSS} {
        set lo -1e9
        set hi 1e9
        for {set r 0} {$r < $count} {incr r} {
            foreach segment [dict get $row($r) segments] {
                lassign $segment k x1 x2
                if {$k eq $kind} {set lo [expr {max($lo, $x1)}]; set hi [expr {min($hi, $x2)}]}
            }
        }
        set x [feed_x [list [list [expr {$lo + 0.5}] [expr {$hi - 0.5}]]] $taken $first_feed [expr {$width - $end_margin}] -0.05]
        lappend taken $x
        lappend supply_feeds [list $net $kind $x]
    }

    # feeds in metal3
    set buses {VTH IBIAS TQ SPIKE}
    set feeds [dict create]
    set present [dict create]
    foreach i [lsort -integer [array names pins]] {
        foreach p $pins($i) {dict set present [lindex $p 0] $i 1}
    }
    set wanted {}
    foreach net [dict keys $present] {
        if {$net eq "MEM"} continue
        set found [lsort -integer [dict keys [dict get $present $net]]]
        if {[llength $found] < 2 && $net ni $buses} continue
        set spans {}
        set left 1e9
        foreach i $found {
            set lo 1e9
            set hi -1e9
            foreach p $pins($i) {
                lassign $p n x
                if {$n eq $net} {set lo [expr {min($lo, $x)}]; set hi [expr {max($hi, $x)}]}
            }
            lappend spans [list $lo $hi]
            set left [expr {min($left, $lo)}]
        }
        lappend wanted [list $net $left $spans $found]
    }

    # feeds from the left
    foreach item [lsort -real -index 1 $wanted] {
        lassign $item net left spans found
        set x [feed_x $spans $taken $first_feed [expr {$width - $end_margin}]]
        lappend taken $x
        dict set feeds $net [list $x $found]
        foreach i $found {lappend pins($i) [list $net $x none]}
    }

    # tracks and heights
    foreach i [array names pins] {set routed($i) [tracks $pins($i)]}
    set y 0.0
    set ys {}
    for {set i 0} {$i < [llength $regions]} {incr i} {
        lassign [lindex $regions $i] what r
        set levels [expr {max(1, [dict get $routed($i) levels])}]
        if {$what eq "over"} {
            # more tracks than the diffusion covers move the tap strip out
            set reach [expr {[dict get $row($r) tallest] + $tap_gap - 0.5}]
            set room [expr {int(floor($reach / $pitch + 1e-6)) + 1}]
            set outer [expr {[dict get $row($r) tallest] + $tap_gap + 0.085 + max(0, $levels - $room) * $pitch}]
            if {$facing($r) eq "up"} {
                set tap($r) [expr {$y - 0.45}]
                set base($r) [expr {$tap($r) - $outer}]
                set y $base($r)
                set start($i) [expr {$base($r) + 0.16}]
                set step($i) $pitch
            } else {
                set base($r) $y
                set tap($r) [expr {$base($r) - $outer}]
                set start($i) [expr {$base($r) - 0.16}]
                set step($i) [expr {-$pitch}]
                set y $tap($r)
            }
        } else {
            set top [expr {$y - 0.47}]
            if {$i == 0} {
                set top [expr {$y - 0.45}]
            } elseif {$facing([lindex $regions [expr {$i - 1}] 1]) eq "up"} {
                set top [expr {$y - [pads $row([lindex $regions [expr {$i - 1}] 1])]}]
            }
            set start($i) $top
            set step($i) [expr {-$pitch}]
            set y [expr {$top - ($levels - 1) * $pitch}]
            set below [lindex $regions [expr {$i + 1}]]
            set y [expr {$below ne {} && $facing([lindex $below 1]) eq "down" ? $y - [pads $row([lindex $below 1])] : $y - 0.45}]
        }
        foreach {net level} [dict get $routed($i) nets] {
            dict set ys $i,$net [grid [expr {$start($i) + $level * $step($i)}]]
        }
    }

    # rows, wells and tap strips
    for {set r 0} {$r < $count} {incr r} {
        set sign [expr {$facing($r) eq "up" ? 1 : -1}]
        set inner [expr {$tap($r) - $sign * 0.085}]
        set gate_pins($r) [draw_row $devices $row($r) $base($r) $sign $inner]
        set x1 0.9
        set segments [dict get $row($r) segments]
        foreach segment $segments next [concat [lrange $segments 1 end] {{}}] {
            lassign $segment kind sx1 sx2
            set x2 [expr {$next eq {} ? $width - 0.5 : ($sx2 + [lindex $next 1]) / 2.0 - 0.45}]
            draw::tap $x1 [expr {$tap($r) - 0.085}] $x2 [expr {$tap($r) + 0.085}] [expr {$kind eq "p" ? "ntap" : "ptap"}]
            lappend taps($kind) [list $r $x1 $x2]
            set x1 [expr {$x2 + 0.9}]
        }
    }
    set wells {}
    for {set r 0} {$r < $count} {incr r} {
        set previous {}
        foreach segment [dict get $row($r) segments] next [concat [lrange [dict get $row($r) segments] 1 end] {{}}] {
            lassign $segment kind sx1 sx2
            set x1 [expr {$previous eq {} ? 0.3 : ([lindex $previous 2] + $sx1) / 2.0}]
            set previous $segment
            if {$kind ne "p"} continue
            set x2 [expr {$next eq {} ? $width - 0.3 : ($sx2 + [lindex $next 1]) / 2.0}]
            set edges [list [expr {$base($r) - ($facing($r) eq "up" ? 0.2 : -0.2)}] [expr {$tap($r) + ($facing($r) eq "up" ? 0.3 : -0.3)}]]
            lappend wells [list $x1 [tcl::mathfunc::min {*}$edges] $x2 [tcl::mathfunc::max {*}$edges]]
        }
    }
    set well_bottom 1e9
    set well_top -1e9
    foreach well $wells {
        lassign $well x1 y1 x2 y2
        paint_box nwell $x1 $y1 $x2 $y2
        set well_bottom [expr {min($well_bottom, $y1)}]
        set well_top [expr {max($well_top, $y2)}]
    }

    # one well joining the p segments
    if {[llength $wells] > 1} {
        set left [tcl::mathfunc::max {*}[lmap well $wells {lindex $well 0}]]
        set right [tcl::mathfunc::min {*}[lmap well $wells {lindex $well 2}]]
        if {$right - $left < 1.0} {error "threshold: the p segments of the rows do not overlap, so their wells cannot be one"}
        paint_box nwell $left $well_bottom $right $well_top
    }

    # pins to tracks
    set vias [dict create]
    for {set r 0} {$r < $count} {incr r} {
        set sign [expr {$facing($r) eq "up" ? 1 : -1}]
        foreach item [dict get $row($r) contacts] {
            lassign $item net x w kind
            if {$net eq [expr {$kind eq "n" ? "VSS" : "VDD"}]} continue
            set ty [dict get $ys $over($r),$net]
            set reach [expr {$ty + $sign * 0.165}]
            if {$sign * ($reach - $base($r)) > $sign * 0} {
                paint_box li [expr {$x - 0.085}] $base($r) [expr {$x + 0.085}] $reach
            }
            mcon $x $ty
            via1 $x $ty
        }
        foreach p $gate_pins($r) {
            lassign $p net x py
            set i $channel($r)
            set ty [dict get $ys $i,$net]
            paint_box m1 [expr {$x - 0.085}] [expr {min($py, $ty)}] [expr {$x + 0.085}] [expr {max($py, $ty)}]
            set near 0
            if {[dict exists $vias $i,$net]} {
                foreach v [dict get $vias $i,$net] {
                    if {abs($v - $x) < 0.35} {set near 1}
                }
            }
            if {!$near} {
                via1 $x $ty
                dict lappend vias $i,$net $x
            }
        }
    }

    # tracks in metal2
    foreach i [array names pins] {
        dict for {net level} [dict get $routed($i) nets] {
            lassign [dict get $routed($i) span $net] lo hi
            set ty [dict get $ys $i,$net]
            paint_box m2 [expr {$lo - 0.2}] [expr {$ty - $track / 2.0}] [expr {$hi + 0.2}] [expr {$ty + $track / 2.0}]
        }
    }

    # shared pads
    foreach i [array names pins] {
        set xs [dict create]
        foreach p $pins($i) {
            lassign $p net x side
            if {$side ne "none"} {dict lappend xs $net $x}
        }
        dict for {net list} $xs {
            set list [lsort -real -unique $list]
            foreach a [lrange $list 0 end-1] b [lrange $list 1 end] {
                if {$b - $a < 0.52} {
                    set ty [dict get $ys $i,$net]
                    paint_box m1 [expr {$a - 0.13}] [expr {$ty - 0.16}] [expr {$b + 0.13}] [expr {$ty + 0.16}]
                }
            }
        }
    }

    # feeds
    set reach [dict create]
    dict for {net feed} $feeds {
        lassign $feed x found
        set list {}
        foreach i $found {
            set ty [dict get $ys $i,$net]
            lappend list $ty
            via2 $x $ty
        }
        if {$net in $buses} {
            lassign [draw::bus $net 0 0] layer x1 by1 x2 by2
            set by [expr {($by1 + $by2) / 2.0}]
            via2 $x $by
            lappend list $by
            dict set reach $net $x
        }
        paint_box m3 [expr {$x - 0.165}] [tcl::mathfunc::min {*}$list] [expr {$x + 0.165}] [tcl::mathfunc::max {*}$list]
    }

    # supplies
    foreach feed $supply_feeds {
        lassign $feed net kind x
        set list {}
        foreach strip $taps($kind) {
            lassign $strip r x1 x2
            if {$x < $x1 + 0.3 || $x > $x2 - 0.3} {
                error "threshold: the $net feed at x = $x misses the tap strip of row [expr {$r + 1}], so that strip would reach $net only through the substrate"
            }
            draw::via li m1 $x $tap($r)
            via1 $x $tap($r)
            via2 $x $tap($r)
            lappend list $tap($r)
        }
        lassign [draw::bus $net 0 0] layer x1 by1 x2 by2
        set by [expr {($by1 + $by2) / 2.0}]
        via2 $x $by
        lappend list $by
        paint_box m3 [expr {$x - 0.165}] [tcl::mathfunc::min {*}$list] [expr {$x + 0.165}] [tcl::mathfunc::max {*}$list]
    }

    # MEM and its cover, joined to the band's shield
    set mem_ys [lmap i $mem_regions {dict get $ys $i,MEM}]
    set top_mem [tcl::mathfunc::max {*}$mem_ys]
    set low_mem [tcl::mathfunc::min {*}$mem_ys]
    paint_box m2 [expr {$mem_x - 0.13}] $low_mem [expr {$mem_x + 0.13}] $top_mem
    draw::stub MEM $mem_x $top_mem 0.26
    via1 $mem_x $top_mem
    set lowest $low_mem
    for {set r 0} {$r < $count} {incr r} {
        foreach p $gate_pins($r) {
            lassign $p net x py
            if {$net eq "MEM"} {set lowest [expr {min($lowest, $py)}]}
        }
    }
    set shield_bottom [lindex [draw::bus SHIELD 0 0] 2]
    paint_box m3 0 [expr {$lowest - 0.5}] $cover_right [expr {$shield_bottom + 0.1}]

    # buses, none for the converter
    set spans [list PD {} VREF {} IIN {} VDDA {} RSTN {} MEM [list 0 [expr {$mem_x + 0.5}]]]
    dict for {net x} $reach {
        dict set spans $net [list 0 [expr {$x + 0.5}]]
    }
    draw::band $width {} $spans
    return $width
}

proc build_lif_threshold {s} {
    draw::cell lif_threshold
    return [threshold::draw_cell $s]
}
