namespace eval rows {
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
    variable band_gap 0.9

    variable pitch 0.46
    variable track 0.26
    variable clear 0.36
    variable feed_pitch 0.65

    variable supplies {n VSS p VDD}
    variable layers {
        nfet_01v8 nfet nfet_01v8_lvt nfetlvt pfet_01v8 pfet pfet_01v8_hvt pfethvt pfet_01v8_lvt pfetlvt
    }
}

# devices of netlist lines, each as a dict of its terminals, type and parameters
proc rows::parse {text} {
    set devices [dict create]
    foreach line [split $text \n] {
        if {![string match X* $line] || [string match *cap_mim* $line]} continue
        lassign $line name d g src b type
        set device [dict create d $d g $g s $src b $b type [string range $type 14 end] nf 1 m 1 fixed 0]
        foreach field [lrange $line 6 end] {
            lassign [split $field =] key value
            dict set device $key $value
            if {$key eq "nf"} {dict set device fixed 1}
        }
        dict set devices [string range $name 1 end] $device
    }
    return $devices
}

# fingers on the 5 nm grid; a line that gives nf, even nf=1, is drawn with exactly that many
proc rows::fingers {device} {
    variable finger
    set nf [expr {[dict get $device nf] * [dict get $device m]}]
    if {$nf > 1 || ([dict exists $device fixed] && [dict get $device fixed])} {
        return $nf
    }
    set w [expr {double([dict get $device w])}]
    set n 1
    while {$w / $n > $finger + 1e-9 || abs(round($w / $n * 200) - $w / $n * 200) > 1e-6} {incr n}
    return $n
}

proc rows::kind {device} {
    return [expr {[string match nfet* [dict get $device type]] ? "n" : "p"}]
}

# a segment is {kind order ?supply?}
proc rows::supply {segment} {
    variable supplies
    if {[llength $segment] > 2} {
        return [lindex $segment 2]
    }
    return [dict get $supplies [lindex $segment 0]]
}

# fingers of a row in order; a group of devices is interleaved, each second pass reversed,
# so that {a b} gives a b b a and {c a b} gives c a b b a c
proc rows::expand {devices order} {
    set list {}
    foreach item $order {
        if {[llength $item] > 1} {
            set count [fingers [dict get $devices [lindex $item 0]]]
            foreach name $item {
                if {[fingers [dict get $devices $name]] != $count} {
                    error "rows: [join $item {, }] are interleaved but have different finger counts"
                }
            }
            for {set i 0} {$i < $count} {incr i} {
                lappend list {*}[expr {$i % 2 ? [lreverse $item] : $item}]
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

proc rows::width {devices name} {
    set device [dict get $devices $name]
    return [format %.3f [expr {double([dict get $device w]) * [dict get $device m] / [fingers $device]}]]
}

# fingers that can share one diffusion from a net
proc rows::run_length {devices list start net} {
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
proc rows::chain {devices list} {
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

# a net between two gates needs no contact when nothing else touches it
proc rows::private {devices net} {
    set count 0
    dict for {name device} $devices {
        if {[dict get $device g] eq $net} {return 0}
        foreach key {d s} {
            if {[dict get $device $key] eq $net} {incr count [fingers $device]}
        }
    }
    return [expr {$count == 2}]
}

proc rows::hvt {device} {
    return [string match *hvt [dict get $device type]]
}

# x of gates {name x l w net} and contacts {net x w}
proc rows::place {devices islands x} {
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
proc rows::levels {gates} {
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

proc rows::grid {x} {
    return [format %.3f [expr {round($x * 200.0) / 200.0}]]
}

proc rows::paint_box {layer x1 y1 x2 y2} {
    draw::setbox [grid $x1] [grid $y1] [grid $x2] [grid $y2]
    paint $layer
}

# via1, metal2 along the track
proc rows::via1 {x y} {
    paint_box via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    paint_box m2 [expr {$x - 0.18}] [expr {$y - 0.13}] [expr {$x + 0.18}] [expr {$y + 0.13}]
    paint_box m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
}

proc rows::via2 {x y} {
    paint_box via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    paint_box m2 [expr {$x - 0.19}] [expr {$y - 0.14}] [expr {$x + 0.19}] [expr {$y + 0.14}]
    paint_box m3 [expr {$x - 0.165}] [expr {$y - 0.19}] [expr {$x + 0.165}] [expr {$y + 0.19}]
}

proc rows::mcon {x y} {
    draw::setbox [grid [expr {$x - 0.085}]] [grid [expr {$y - 0.085}]] [grid [expr {$x + 0.085}]] [grid [expr {$y + 0.085}]]
    sky130::mcon_draw vert
}

# gate contact, narrow across the row
proc rows::gate_contact {x y} {
    paint_box poly [expr {$x - 0.135}] [expr {$y - 0.165}] [expr {$x + 0.135}] [expr {$y + 0.165}]
    paint_box li [expr {$x - 0.085}] [expr {$y - 0.165}] [expr {$x + 0.085}] [expr {$y + 0.165}]
    paint_box pc [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    mcon $x $y
}

# gate pins of one row {net x y}, grown from its gate side at base in the direction sign
proc rows::gate_pins {row base sign} {
    variable gate_contact
    variable stagger
    set pins {}
    foreach gate [levels [dict get $row gates]] {
        lassign $gate name x l w net level
        lappend pins [list $net $x [expr {$base - $sign * ($gate_contact + $level * $stagger)}]]
    }
    return $pins
}

# one row, its contacts on supply strapped in li to the tap strip at tap
proc rows::draw_row {devices row base sign tap} {
    variable layers
    foreach island [dict get $row islands] {
        lassign $island x1 x2 w is_hvt kind
        paint_box [expr {$kind eq "n" ? "ndiff" : "pdiff"}] $x1 $base $x2 [expr {$base + $sign * $w}]
    }

    set previous {}
    foreach gate [levels [dict get $row gates]] pin [gate_pins $row $base $sign] {
        lassign $gate name x l w net level
        set y [lindex $pin 2]
        set device [dict get $devices $name]
        set far [expr {$base + $sign * ($w + 0.13)}]
        paint_box poly [expr {$x - $l / 2.0}] [expr {$y - $sign * 0.165}] [expr {$x + $l / 2.0}] $far
        paint_box [dict get $layers [dict get $device type]] [expr {$x - $l / 2.0}] $base [expr {$x + $l / 2.0}] [expr {$base + $sign * $w}]
        gate_contact $x $y

        # poly bar between pads of one net
        if {$previous ne {}} {
            lassign $previous px pnet plevel
            if {$pnet eq $net && $plevel == $level && $x - $px < 0.6} {
                paint_box poly $px [expr {$y - 0.165}] $x [expr {$y + 0.165}]
            }
        }
        set previous [list $x $net $level]
    }

    foreach item [dict get $row contacts] {
        lassign $item net x w kind supply
        set near [expr {$base + $sign * 0.06}]
        set far [expr {$base + $sign * ($w - 0.06)}]
        paint_box [expr {$kind eq "n" ? "ndc" : "pdc"}] [expr {$x - 0.085}] $near [expr {$x + 0.085}] $far
        if {$net eq $supply} {
            paint_box li [expr {$x - 0.085}] [expr {$base - $sign * 0.02}] [expr {$x + 0.085}] $tap
        } else {
            paint_box li [expr {$x - 0.085}] [expr {$base - $sign * 0.02}] [expr {$x + 0.085}] [expr {$far + $sign * 0.08}]
        }
    }
}

# track levels of one region; a pin from the top keeps its track above a near pin of another net from below
proc rows::tracks {pins} {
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
        if {![llength $ready]} {error "rows: a channel has a cycle among $left"}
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
proc rows::feed_x {spans taken from to {step 0.05}} {
    variable feed_pitch
    set best {}
    set cost 1e9
    if {$step < 0} {lassign [list $to $from] from to}
    for {set x $from} {$step > 0 ? $x <= $to : $x >= $to} {set x [expr {$x + $step}]} {
        set ok 1
        foreach t $taken {
            if {abs($t - $x) < $feed_pitch - 1e-6} {set ok 0; break}
        }
        if {!$ok} continue
        set c 0.0
        foreach span $spans {
            lassign $span lo hi
            set c [expr {$c + max(0.0, $lo - $x, $x - $hi)}]
        }
        if {$c < $cost - 1e-9} {set cost $c; set best [grid $x]}
    }
    if {$best eq {}} {error "rows: no room for a feed"}
    return $best
}

# feeds stand in slots at the feed pitch from origin, so that none leaves a gap too narrow for another;
# the first slot at or past x, or with side -1 the last at or before it
proc rows::slot {origin x side} {
    variable feed_pitch
    set k [expr {($x - $origin) / $feed_pitch}]
    set k [expr {$side > 0 ? ceil($k - 1e-6) : floor($k + 1e-6)}]
    return [grid [expr {$origin + $k * $feed_pitch}]]
}

# gate side to the nearest channel track
proc rows::pads {row} {
    variable gate_contact
    variable stagger
    set room [expr {$gate_contact + 0.45}]
    foreach gate [levels [dict get $row gates]] {
        if {[lindex $gate end]} {return [expr {$room + $stagger}]}
    }
    return $room
}

# a row is {facing ?-right? segment ...}; -right ends the row at the longest row's end
proc rows::segments {spec} {
    return [lrange $spec [expr {[lindex $spec 1] eq "-right" ? 2 : 1}] end]
}

# every row's items moved right by dx
proc rows::shift {row dx} {
    dict set row gates [lmap g [dict get $row gates] {lreplace $g 1 1 [expr {[lindex $g 1] + $dx}]}]
    dict set row contacts [lmap c [dict get $row contacts] {lreplace $c 1 1 [expr {[lindex $c 1] + $dx}]}]
    dict set row islands [lmap i [dict get $row islands] {lreplace $i 0 1 [expr {[lindex $i 0] + $dx}] [expr {[lindex $i 1] + $dx}]}]
    dict set row segments [lmap g [dict get $row segments] {lreplace $g 1 2 [expr {[lindex $g 1] + $dx}] [expr {[lindex $g 2] + $dx}]}]
    dict set row end [expr {[dict get $row end] + $dx}]
    return $row
}

# every device in one row, of its segment's kind
proc rows::check_rows {devices rows} {
    set listed {}
    foreach spec $rows {
        foreach segment [segments $spec] {
            lassign $segment kind order
            foreach name [concat {*}$order] {
                if {$name in $listed} {error "rows: $name is placed twice"}
                lappend listed $name
                if {[dict exists $devices $name] && [kind [dict get $devices $name]] ne $kind} {
                    error "rows: $name stands in a segment of kind $kind"
                }
            }
        }
    }
    dict for {name device} $devices {
        if {$name ni $listed} {error "rows: the netlist has a device $name that no row places"}
    }
}

# segments of a row from the left
proc rows::place_row {devices segments} {
    variable margin
    variable well_gap
    set x $margin
    set row [dict create gates {} contacts {} islands {} splits {}]
    foreach segment $segments {
        lassign $segment kind order
        set supply [supply $segment]
        if {[dict get $row islands] ne {}} {
            dict lappend row splits [list [expr {$x + $well_gap / 2.0}] $kind]
            set x [expr {$x + $well_gap}]
        }
        set kept {}
        foreach item $order {
            if {[llength $item] > 1 || [dict exists $devices $item]} {lappend kept $item}
        }
        set placed [place $devices [chain $devices [expand $devices $kept]] $x]
        foreach key {gates contacts islands} {
            foreach item [dict get $placed $key] {
                dict lappend row $key [expr {$key eq "gates" ? $item : [concat $item $kind $supply]}]
            }
        }
        dict lappend row segments [list $kind $x [dict get $placed end] $supply]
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

# {row x} of a metal1 jumper for a net whose pins are one row's contacts and gates and nothing else,
# at a contact of that net with no gate of the row within 0.4 um, or none
proc rows::jumper {over_of channel_of rows net found} {
    set r {}
    dict for {candidate over} $over_of {
        if {[lsort -integer $found] eq [lsort -integer [list $over [dict get $channel_of $candidate]]]} {
            set r $candidate
        }
    }
    if {$r eq {}} {return {}}
    set row [dict get $rows $r]
    set gates 0
    foreach gate [dict get $row gates] {
        if {[lindex $gate 4] eq $net} {incr gates}
    }
    if {$gates == 0} {return {}}
    foreach item [dict get $row contacts] {
        lassign $item name x
        if {$name ne $net} continue
        set clear 1
        foreach gate [dict get $row gates] {
            if {abs([lindex $gate 1] - $x) < 0.4 - 1e-6} {set clear 0; break}
        }
        if {$clear} {return [list $r $x]}
    }
    return {}
}

# placement, regions, feeds, tracks and heights, with nothing painted
# options: mem {net x} runs that net down the left edge at x under a cover of the plate's net,
# plate {net right} keeps every other feed that reaches a region of plate_row or below right of a plate on
# metal3 from x = 0 to right,
# plate_feed lets the plate's own supply feed start further left; a cover_floor that the caller sets in the
# plan ends the cover there; fixed {net x} places a net's feed at x, keep lists x values where no feed may
# stand, and edges {net top|bottom|both} runs a net's feed on to the cell's edges
proc rows::plan {devices rows {options {}}} {
    variable feed_pitch
    variable end_margin
    variable pitch
    variable tap_gap
    variable band_gap
    variable supplies

    check_rows $devices $rows
    set count [llength $rows]
    set end 0
    for {set r 0} {$r < $count} {incr r} {
        set spec [lindex $rows $r]
        set row($r) [place_row $devices [segments $spec]]
        set facing($r) [lindex $spec 0]
        set end [expr {max($end, [dict get $row($r) end])}]
    }
    for {set r 0} {$r < $count} {incr r} {
        if {[lindex $rows $r 1] eq "-right"} {
            set row($r) [shift $row($r) [expr {$end - [dict get $row($r) end]}]]
        }
    }
    set width [grid [expr {$end + $end_margin}]]
    set supply_nets {}
    for {set r 0} {$r < $count} {incr r} {
        foreach segment [dict get $row($r) segments] {
            set net [lindex $segment 3]
            if {$net ni $supply_nets} {lappend supply_nets $net}
        }
    }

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
    set over_of {}
    set channel_of {}
    for {set r 0} {$r < $count} {incr r} {
        if {![info exists channel($r)]} {set channel($r) $channel([expr {$r - 1}])}
        dict set over_of $r $over($r)
        dict set channel_of $r $channel($r)
        set gate_side($r) [expr {$facing($r) eq "up" ? "top" : "bottom"}]
        foreach gate [dict get $row($r) gates] {
            lassign $gate name x l w net
            lappend pins($channel($r)) [list $net $x $gate_side($r)]
        }
        foreach item [dict get $row($r) contacts] {
            lassign $item net x w kind supply
            if {$net ne $supply} {lappend pins($over($r)) [list $net $x none]}
        }
    }

    # the plate's net may also feed inside it; MEM at the left edge, under the plate
    set plate_net VSS
    set plate_right 0.0
    if {[dict exists $options plate]} {lassign [dict get $options plate] plate_net plate_right}
    set plate_region 1000000
    set plate_row 1000000
    if {[dict exists $options plate_row]} {
        set plate_row [dict get $options plate_row]
        for {set i 0} {$i < [llength $regions]} {incr i} {
            if {[lindex $regions $i 1] >= $plate_row} {set plate_region $i; break}
        }
    }

    # the cover spans MEM's pins above the plate; under it the plate covers them
    set mem_net {}
    set mem_x 0.45
    set mem_regions {}
    set mem_right 0
    if {[dict exists $options mem]} {
        lassign [dict get $options mem] mem_net mem_x
        foreach i [array names pins] {
            foreach p $pins($i) {
                lassign $p net x
                if {$net ne $mem_net} continue
                if {$i < $plate_region} {
                    set mem_right [expr {max($mem_right, $x)}]
                } elseif {$x > $plate_right - 0.6} {
                    error "rows: $mem_net has a pin at x = [grid $x] under the plate, which ends at x = [grid $plate_right]"
                }
                if {$i ni $mem_regions} {lappend mem_regions $i}
            }
        }
        set mem_regions [lsort -integer $mem_regions]
        foreach i $mem_regions {lappend pins($i) [list $mem_net $mem_x none]}
    }
    set cover_right [grid [expr {$mem_right + 0.6}]]
    set first_feed [expr {$cover_right + 0.6}]

    # feeds that reach a region under the plate keep right of it
    set plate_first [expr {max($first_feed, $plate_right + 0.6)}]

    # nets whose feeds run on to the cell's top or bottom edge, for a neighbouring cell or a bus over the cell
    set edges [expr {[dict exists $options edges] ? [dict get $options edges] : {}}]
    dict for {net side} $edges {
        if {$side ni {top bottom both}} {error "rows: edge $side of $net is none of top, bottom, both"}
    }

    # feeds at a fixed x come first, so that a neighbouring cell's feed of the same net meets them
    set taken {}
    set fixed [expr {[dict exists $options fixed] ? [dict get $options fixed] : {}}]
    dict for {net x} $fixed {
        foreach t $taken {
            if {abs($t - $x) < $feed_pitch - 1e-6} {
                error "rows: the fixed feed of $net at x = [grid $x] stands within $feed_pitch um of another fixed feed at x = [grid $t]"
            }
        }
        lappend taken $x
    }
    if {[dict exists $options keep]} {lappend taken {*}[dict get $options keep]}

    # supply feeds, far right, each over every segment of its supply so that it meets every tap strip
    set supply_feeds {}
    set supply_x [dict create]
    foreach net $supply_nets {
        set lo -1e9
        set hi 1e9
        set from $first_feed
        for {set r 0} {$r < $count} {incr r} {
            foreach segment [dict get $row($r) segments] {
                lassign $segment k x1 x2 supply
                if {$supply eq $net} {
                    set lo [expr {max($lo, $x1)}]
                    set hi [expr {min($hi, $x2)}]
                    if {$r >= $plate_row} {set from $plate_first}
                }
            }
        }
        if {$net eq $plate_net && [dict exists $options plate_feed]} {set from [dict get $options plate_feed]}
        if {[dict exists $fixed $net]} {
            set x [dict get $fixed $net]
            if {$x < $lo + 0.5 || $x > $hi - 0.5} {
                error "rows: the fixed $net feed at x = [grid $x] misses the segments on $net between x = [grid $lo] and [grid $hi]"
            }
            lappend supply_feeds [list $net $x]
            dict set supply_x $net $x
            continue
        }
        if {[catch {feed_x [list [list [expr {$lo + 0.5}] [expr {$hi - 0.5}]]] $taken [slot $first_feed $from 1] [slot $first_feed [expr {$width - $end_margin}] -1] -$feed_pitch} x]} {
            error "rows: no room for the $net feed, which must cross every segment on $net between x = [grid $lo] and [grid $hi] and lie right of x = [grid $from]"
        }
        if {$x < $lo + 0.5 || $x > $hi - 0.5} {
            error "rows: the segments on $net share no x range, between x = [grid $lo] and [grid $hi], so one feed cannot meet every tap strip"
        }
        lappend taken $x
        lappend supply_feeds [list $net $x]
        dict set supply_x $net $x
    }

    # gates on a supply reach its feed along their channel's track
    set supply_regions [dict create]
    foreach i [lsort -integer [array names pins]] {
        set seen {}
        foreach p $pins($i) {
            set net [lindex $p 0]
            if {[dict exists $supply_x $net] && $net ni $seen} {
                lappend seen $net
                dict lappend supply_regions $net $i
            }
        }
        foreach net $seen {lappend pins($i) [list $net [dict get $supply_x $net] none]}
    }

    # feeds in metal3 from the left, for every net in more than one region
    set feeds [dict create]
    set present [dict create]
    foreach i [lsort -integer [array names pins]] {
        foreach p $pins($i) {dict set present [lindex $p 0] $i 1}
    }
    set wanted {}
    set jumpers {}
    foreach net [dict keys $present] {
        if {$net eq $mem_net || [dict exists $supply_x $net]} continue
        set found [lsort -integer [dict keys [dict get $present $net]]]
        if {[llength $found] < 2 && ![dict exists $edges $net]} continue

        # a diode-connected net of one row crosses its own row in metal1 where no gate stands near
        set jumper [jumper $over_of $channel_of [array get row] $net $found]
        if {$jumper ne {} && ![dict exists $edges $net]} {
            lassign $jumper r x
            lappend jumpers [list $net $r $x]
            foreach i $found {lappend pins($i) [list $net $x none]}
            continue
        }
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
    foreach item [lsort -real -index 1 $wanted] {
        lassign $item net left spans found
        if {[dict exists $fixed $net]} {
            set x [dict get $fixed $net]
            dict set feeds $net [list $x $found]
            foreach i $found {lappend pins($i) [list $net $x none]}
            continue
        }
        set from [expr {[lindex $found end] >= $plate_region ? $plate_first : $first_feed}]
        if {[catch {feed_x $spans $taken [slot $first_feed $from 1] [expr {$width - $end_margin}] $feed_pitch} x]} {
            error "rows: no room for the $net feed right of x = [grid $from], with [llength $taken] feeds placed before it at [lsort -real $taken]"
        }
        lappend taken $x
        dict set feeds $net [list $x $found]
        foreach i $found {lappend pins($i) [list $net $x none]}
    }

    # tracks and heights; an up row shares the strip above it when that strip is on its own supply,
    # and keeps band_gap more from a strip on another
    foreach i [array names pins] {set routed($i) [tracks $pins($i)]}
    set y 0.0
    set ys [dict create]
    set previous_tap {}
    for {set i 0} {$i < [llength $regions]} {incr i} {
        lassign [lindex $regions $i] what r
        set levels [expr {max(1, [dict get $routed($i) levels])}]
        if {$what eq "over"} {
            set reach [expr {[dict get $row($r) tallest] + $tap_gap - 0.5}]
            set room [expr {int(floor($reach / $pitch + 1e-6)) + 1}]
            set outer [expr {[dict get $row($r) tallest] + $tap_gap + 0.085 + max(0, $levels - $room) * $pitch}]
            set kind [lindex [dict get $row($r) segments] 0 3]
            if {$facing($r) eq "up"} {
                set gap 0.45
                if {$previous_tap eq $kind} {
                    set gap 0.0
                } elseif {$previous_tap ne {}} {
                    set gap [expr {$gap + $band_gap}]
                }
                set tap($r) [expr {$y - $gap}]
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
            set previous_tap [lindex [dict get $row($r) segments] end 3]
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

    set plan [dict create devices $devices count $count width $width regions $regions ys $ys \
        feeds $feeds jumpers $jumpers supply_feeds $supply_feeds supply_regions $supply_regions edges $edges \
        mem_net $mem_net mem_x $mem_x mem_regions $mem_regions cover_right $cover_right first_feed $first_feed \
        plate_row $plate_row \
        plate_net $plate_net bottom $y]
    for {set r 0} {$r < $count} {incr r} {
        set sign [expr {$facing($r) eq "up" ? 1 : -1}]
        dict set plan rows $r [dict create row $row($r) facing $facing($r) base $base($r) tap $tap($r) \
            over $over($r) channel $channel($r) sign $sign gate_at [gate_pins $row($r) $base($r) $sign]]
    }
    foreach i [array names pins] {
        dict set plan pins $i $pins($i)
        dict set plan routed $i $routed($i)
    }

    # y extent of MEM's pieces above the plate and under it: tracks, gate pads and the contacts' li
    if {$mem_net ne {}} {
        set spans [dict create above {} below {}]
        foreach i $mem_regions {
            dict lappend spans [expr {$i < $plate_region ? "above" : "below"}] [dict get $ys $i,$mem_net]
        }
        for {set r 0} {$r < $count} {incr r} {
            set side [expr {$r < $plate_row ? "above" : "below"}]
            set sign [dict get $plan rows $r sign]
            set edge [dict get $plan rows $r base]
            foreach p [dict get $plan rows $r gate_at] {
                lassign $p net x py
                if {$net eq $mem_net} {dict lappend spans $side [expr {$py - 0.165}] [expr {$py + 0.165}]}
            }
            foreach item [dict get $row($r) contacts] {
                lassign $item net x w
                if {$net eq $mem_net} {dict lappend spans $side [expr {$edge - $sign * 0.02}] [expr {$edge + $sign * ($w + 0.02)}]}
            }
        }
        dict for {side list} $spans {
            if {[llength $list]} {
                dict set plan mem_$side [list [grid [tcl::mathfunc::min {*}$list]] [grid [tcl::mathfunc::max {*}$list]]]
            }
        }
    }
    return $plan
}

# metal2 track of a net in a region, as a rectangle
proc rows::track_rect {plan i net} {
    variable track
    lassign [dict get $plan routed $i span $net] lo hi
    set ty [dict get $plan ys $i,$net]
    return [list m2 [grid [expr {$lo - 0.2}]] [grid [expr {$ty - $track / 2.0}]] [grid [expr {$hi + 0.2}]] [grid [expr {$ty + $track / 2.0}]]]
}

# every metal2 track of a net
proc rows::net_tracks {plan net} {
    set rects {}
    foreach i [lsort -integer [dict keys [dict get $plan routed]]] {
        if {[dict exists $plan routed $i nets $net]} {lappend rects [track_rect $plan $i $net]}
    }
    return $rects
}

# the cell's edges that a net's feed runs on to, as y values
proc rows::edge_ys {plan net} {
    set list {}
    if {[dict exists $plan edges $net]} {
        set side [dict get $plan edges $net]
        if {$side in {top both}} {lappend list 0.0}
        if {$side in {bottom both}} {lappend list [dict get $plan bottom]}
    }
    return $list
}

# the x of a net's feed, supply or other, or none
proc rows::feed_of {plan net} {
    if {[dict exists $plan feeds $net]} {return [lindex [dict get $plan feeds $net] 0]}
    foreach feed [dict get $plan supply_feeds] {
        if {[lindex $feed 0] eq $net} {return [lindex $feed 1]}
    }
    return {}
}

proc rows::draw {plan} {
    variable track
    set devices [dict get $plan devices]
    set count [dict get $plan count]
    set width [dict get $plan width]
    set ys [dict get $plan ys]
    dict for {i list} [dict get $plan pins] {set pins($i) $list}

    # rows and tap strips
    for {set r 0} {$r < $count} {incr r} {
        set info [dict get $plan rows $r]
        dict with info {}
        set inner [expr {$tap - $sign * 0.085}]
        draw_row $devices $row $base $sign $inner
        set x1 0.9
        set segments [dict get $row segments]
        foreach segment $segments next [concat [lrange $segments 1 end] {{}}] {
            lassign $segment kind sx1 sx2 supply
            set x2 [expr {$next eq {} ? $width - 0.5 : ($sx2 + [lindex $next 1]) / 2.0 - 0.45}]
            draw::tap $x1 [expr {$tap - 0.085}] $x2 [expr {$tap + 0.085}] [expr {$kind eq "p" ? "ntap" : "ptap"}]
            lappend taps($supply) [list $r $x1 $x2 $tap]
            set x1 [expr {$x2 + 0.9}]
        }
    }

    # wells of each p supply, joined into one and run to the cell's sides, so that neighbours' wells merge
    set wells [dict create]
    for {set r 0} {$r < $count} {incr r} {
        set info [dict get $plan rows $r]
        dict with info {}
        set previous {}
        set segments [dict get $row segments]
        foreach segment $segments next [concat [lrange $segments 1 end] {{}}] {
            lassign $segment kind sx1 sx2 supply
            set x1 [expr {$previous eq {} ? 0.0 : ([lindex $previous 2] + $sx1) / 2.0}]
            set previous $segment
            if {$kind ne "p"} continue
            set x2 [expr {$next eq {} ? $width : ($sx2 + [lindex $next 1]) / 2.0}]
            set edges [list [expr {$base - $sign * 0.2}] [expr {$tap + $sign * 0.45}]]
            dict lappend wells $supply [list $x1 [tcl::mathfunc::min {*}$edges] $x2 [tcl::mathfunc::max {*}$edges]]
        }
    }
    dict for {supply list} $wells {
        set bottom 1e9
        set top -1e9
        foreach well $list {
            lassign $well x1 y1 x2 y2
            paint_box nwell $x1 $y1 $x2 $y2
            set bottom [expr {min($bottom, $y1)}]
            set top [expr {max($top, $y2)}]
        }
        if {[llength $list] > 1} {
            set left [tcl::mathfunc::max {*}[lmap well $list {lindex $well 0}]]
            set right [tcl::mathfunc::min {*}[lmap well $list {lindex $well 2}]]
            if {$right - $left < 1.0} {error "rows: the p segments on $supply do not overlap, so their wells cannot be one"}
            paint_box nwell $left $bottom $right $top
        }
    }

    # pins to tracks
    set vias [dict create]
    for {set r 0} {$r < $count} {incr r} {
        set info [dict get $plan rows $r]
        dict with info {}
        foreach item [dict get $row contacts] {
            lassign $item net x w kind supply
            if {$net eq $supply} continue
            set ty [dict get $ys $over,$net]
            set reach [expr {$ty + $sign * 0.165}]
            if {$sign * ($reach - $base) > 0} {
                paint_box li [expr {$x - 0.085}] $base [expr {$x + 0.085}] $reach
            }
            mcon $x $ty
            via1 $x $ty
        }
        foreach p $gate_at {
            lassign $p net x py
            set ty [dict get $ys $channel,$net]
            paint_box m1 [expr {$x - 0.085}] [expr {min($py, $ty)}] [expr {$x + 0.085}] [expr {max($py, $ty)}]
            set near 0
            if {[dict exists $vias $channel,$net]} {
                foreach v [dict get $vias $channel,$net] {
                    if {abs($v - $x) < 0.35} {set near 1}
                }
            }
            if {!$near} {
                via1 $x $ty
                dict lappend vias $channel,$net $x
            }
        }
    }

    # jumpers across their own row
    foreach jumper [dict get $plan jumpers] {
        lassign $jumper net r x
        set from [dict get $ys [dict get $plan rows $r over],$net]
        set to [dict get $ys [dict get $plan rows $r channel],$net]
        paint_box m1 [expr {$x - 0.085}] [expr {min($from, $to)}] [expr {$x + 0.085}] [expr {max($from, $to)}]
        via1 $x $to
    }

    # tracks in metal2
    dict for {i routed} [dict get $plan routed] {
        foreach net [dict keys [dict get $routed nets]] {
            paint_box {*}[track_rect $plan $i $net]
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
    dict for {net feed} [dict get $plan feeds] {
        lassign $feed x found
        set list [edge_ys $plan $net]
        foreach i $found {
            set ty [dict get $ys $i,$net]
            lappend list $ty
            via2 $x $ty
        }
        set lo [tcl::mathfunc::min {*}$list]
        set hi [tcl::mathfunc::max {*}$list]
        if {$hi - $lo < 0.75} {
            if {[dict exists $plan edges $net] && [dict get $plan edges $net] eq "bottom"} {
                set hi [expr {$lo + 0.75}]
            } else {
                set lo [expr {$hi - 0.75}]
            }
        }
        paint_box m3 [expr {$x - 0.165}] $lo [expr {$x + 0.165}] $hi
    }

    # supplies, through every tap strip of their own and every channel where a gate sits on them
    foreach feed [dict get $plan supply_feeds] {
        lassign $feed net x
        set list [edge_ys $plan $net]
        foreach strip $taps($net) {
            lassign $strip r x1 x2 y
            if {$x < $x1 + 0.3 || $x > $x2 - 0.3} {
                error "rows: the $net feed at x = $x misses the tap strip of row [expr {$r + 1}], so that strip would reach $net only through the substrate"
            }
            draw::via li m1 $x $y
            via1 $x $y
            via2 $x $y
            lappend list $y
        }
        if {[dict exists $plan supply_regions $net]} {
            foreach i [dict get $plan supply_regions $net] {
                set ty [dict get $ys $i,$net]
                via2 $x $ty
                lappend list $ty
            }
        }
        paint_box m3 [expr {$x - 0.165}] [tcl::mathfunc::min {*}$list] [expr {$x + 0.165}] [tcl::mathfunc::max {*}$list]
        dict set ends $net [list [tcl::mathfunc::min {*}$list] [tcl::mathfunc::max {*}$list]]
    }

    # MEM down the left edge in metal2, under the plate's cover
    set mem_net [dict get $plan mem_net]
    if {$mem_net eq {}} {
        return [dict create taps [array get taps] ends $ends]
    }
    set mem_x [dict get $plan mem_x]
    set mem_ys [lmap i [dict get $plan mem_regions] {dict get $ys $i,$mem_net}]
    set top [tcl::mathfunc::max {*}$mem_ys]
    set low [tcl::mathfunc::min {*}$mem_ys]
    paint_box m2 [expr {$mem_x - 0.13}] $low [expr {$mem_x + 0.13}] $top
    lassign [dict get $plan mem_above] lowest highest
    set floor [expr {$lowest - 0.3}]
    if {[dict exists $plan cover_floor]} {set floor [dict get $plan cover_floor]}
    set top [grid [expr {$highest + 0.3}]]
    set plate_row [dict get $plan plate_row]
    if {$plate_row < $count} {
        set split [grid [expr {[dict get $plan rows $plate_row tap] + 0.085}]]
        set cover [list m3 0 $split [dict get $plan cover_right] $top]
        paint_box m3 0 [grid $floor] [grid [expr {$mem_x + 0.75}]] $split
    } else {
        set cover [list m3 0 [grid $floor] [dict get $plan cover_right] $top]
    }
    paint_box {*}$cover

    # the cover on every strip of its net that it spans, clear of MEM's metal2
    set tie [grid [expr {$mem_x + 0.75}]]
    set net [dict get $plan plate_net]
    foreach strip $taps($net) {
        lassign $strip r x1 x2 y
        if {$y < [lindex $cover 2] + 0.3 || $y > [lindex $cover 4] - 0.3 || $tie < $x1 + 0.3} continue
        draw::via li m1 $tie $y
        via1 $tie $y
        via2 $tie $y
    }
    return [dict create taps [array get taps] ends $ends cover $cover]
}
