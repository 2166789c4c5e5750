namespace eval threshold {
    variable root [file normalize [file join [file dirname [info script]] ..]]

    # fingers of each row from left to right; a device stands for all its fingers, and a pair is interleaved
    variable rows {
        p {RS L3 L2 {T3 T4} T5 T7 S2P1 S2P2 S3P2 S3P1 N3 N4 E1P E2P R1P R2P R3P}
        n {{T1 T2} TC TQ TS T0 T6 L1 T9 S2N1 S2N2 S3N2 S3N1 {N1 N2} E1N E2N R1N R2N R3N}
    }

    # widest finger, so that a row stays within the standard-cell height of 2.72 um
    variable finger 2.0

    # x steps: gate edge to contact centre, contacts sharing diffusion, islands apart
    variable contact 0.145
    variable diffusion_gap 0.28
    variable hvt_gap 0.5
    variable margin 1.2
    variable end_margin 1.4

    # y steps: diffusion to gate contact, the two staggered gate contact levels, tap to diffusion
    variable gate_contact 0.36
    variable stagger 0.45
    variable tap_gap 0.4

    variable pitch 0.46
    variable track 0.26
    variable clear 0.36
    variable feed_pitch 0.7

    # MEM turns down from its top channel to stage 1's gates at this x, left of every other track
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

# fingers no wider than the row allows, each on the 5 nm grid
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

# one entry for each finger of a row, in order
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

# fingers that can follow one another on one diffusion from a given net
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

# islands of shared diffusion: each a list of {name left right} with the nets either side of the gate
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

# x of every gate and contact of a row: gates {name x l w net}, contacts {net x w}
proc threshold::place {devices islands} {
    variable contact
    variable diffusion_gap
    variable hvt_gap
    variable margin
    set x $margin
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

# gate contacts on two levels, so that neighbours of other nets keep poly apart
proc threshold::levels {gates} {
    set result {}
    set previous {}
    foreach gate $gates {
        lassign $gate name x l w net
        set level 0
        if {$previous ne {}} {
            lassign $previous pname px pl pw pnet plevel
            set gap [expr {$x - $px - 0.27}]
            if {$plevel == 0 && $gap < 0.21 && $pnet ne $net} {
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

# via1 with its metal2 along the track, so that tracks sit at the pitch of the pads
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

# poly contact of one gate, narrow across the row
proc threshold::gate_contact {x y} {
    paint_box poly [expr {$x - 0.135}] [expr {$y - 0.165}] [expr {$x + 0.135}] [expr {$y + 0.165}]
    paint_box li [expr {$x - 0.085}] [expr {$y - 0.165}] [expr {$x + 0.085}] [expr {$y + 0.165}]
    paint_box pc [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    mcon $x $y
}

# one row's diffusion, gates and contacts; the row grows up (sign 1) or down (sign -1) from base,
# the gate side, and its supply contacts run in li to the tap strip at tap
proc threshold::draw_row {devices row kind base sign tap} {
    variable gate_contact
    variable stagger
    set diff [expr {$kind eq "n" ? "ndiff" : "pdiff"}]
    set dc [expr {$kind eq "n" ? "ndc" : "pdc"}]
    set supply [expr {$kind eq "n" ? "VSS" : "VDD"}]

    foreach island [dict get $row islands] {
        lassign $island x1 x2 w
        paint_box $diff $x1 $base $x2 [expr {$base + $sign * $w}]
    }

    # gates, their channel type painted over the diffusion
    set pins {}
    foreach gate [levels [dict get $row gates]] {
        lassign $gate name x l w net level
        set device [dict get $devices $name]
        set far [expr {$base + $sign * ($w + 0.13)}]
        set y [expr {$base - $sign * ($gate_contact + $level * $stagger)}]
        paint_box poly [expr {$x - $l / 2.0}] [expr {$y - $sign * 0.165}] [expr {$x + $l / 2.0}] $far
        set type [dict get {nfet_01v8 nfet pfet_01v8 pfet pfet_01v8_hvt pfethvt} [dict get $device type]]
        paint_box $type [expr {$x - $l / 2.0}] $base [expr {$x + $l / 2.0}] [expr {$base + $sign * $w}]
        gate_contact $x $y
        lappend pins [list $net $x $y gate]
    }

    # gate contacts of one net side by side share a poly bar
    set previous {}
    foreach gate [levels [dict get $row gates]] {
        lassign $gate name x l w net level
        if {$previous ne {}} {
            lassign $previous px pnet plevel
            if {$pnet eq $net && $plevel == $level && $x - $px < 0.6} {
                set y [expr {$base - $sign * ($gate_contact + $level * $stagger)}]
                paint_box poly $px [expr {$y - 0.165}] $x [expr {$y + 0.165}]
            }
        }
        set previous [list $x $net $level]
    }

    # contacts, supplies strapped to the tap strip in li
    foreach item [dict get $row contacts] {
        lassign $item net x w
        set near [expr {$base + $sign * 0.06}]
        set far [expr {$base + $sign * ($w - 0.06)}]
        paint_box $dc [expr {$x - 0.085}] $near [expr {$x + 0.085}] $far
        if {$net eq $supply} {
            paint_box li [expr {$x - 0.085}] [expr {$base - $sign * 0.02}] [expr {$x + 0.085}] $tap
        } else {
            paint_box li [expr {$x - 0.085}] [expr {$base - $sign * 0.02}] [expr {$x + 0.085}] [expr {$far + $sign * 0.08}]
            set y [expr {$far - $sign * 0.085}]
            mcon $x $y
            lappend pins [list $net $x $y contact]
        }
    }
    return $pins
}

# tracks of one channel, filled from the top with nets whose upper neighbours are placed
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

# x for a feed in metal3 near the net's pins, clear of other feeds and of the MEM cover
proc threshold::feed_x {lo hi taken from to} {
    variable feed_pitch
    set best {}
    set cost 1e9
    for {set x $from} {$x <= $to} {set x [expr {$x + 0.05}]} {
        set ok 1
        foreach t $taken {
            if {abs($t - $x) < $feed_pitch} {set ok 0; break}
        }
        if {!$ok} continue
        set c [expr {max(0.0, $lo - $x, $x - $hi)}]
        if {$c < $cost - 1e-9} {set cost $c; set best [grid $x]}
    }
    if {$best eq {}} {error "threshold: no room for a feed"}
    return $best
}

proc threshold::draw_cell {s} {
    variable rows
    variable margin
    variable end_margin
    variable pitch
    variable track
    variable tap_gap
    variable gate_contact
    variable stagger
    variable mem_x
    set devices [devices $s]

    # every device of the netlist in exactly one row
    set listed [concat {*}[concat {*}[dict values $rows]]]
    dict for {name device} $devices {
        if {$name ni $listed} {error "threshold: the netlist has a device $name that no row places"}
    }
    foreach kind {p n} {
        set order {}
        foreach item [dict get $rows $kind] {
            if {[llength $item] == 2 || [dict exists $devices $item]} {lappend order $item}
        }
        set row($kind) [place $devices [chain $devices [expand $devices $order]]]
        set tallest($kind) 0
        foreach island [dict get $row($kind) islands] {
            set tallest($kind) [expr {max($tallest($kind), [lindex $island 2])}]
        }
    }
    set width [grid [expr {max([dict get $row(p) end], [dict get $row(n) end]) + $end_margin}]]

    # pins by channel: 0 above the p row, 1 between the rows, 2 below the n row
    foreach item [dict get $row(p) contacts] {
        lassign $item net x
        if {$net ne "VDD"} {lappend pins(0) [list $net $x bottom]}
    }
    foreach gate [dict get $row(p) gates] {
        lassign $gate name x l w net
        lappend pins(1) [list $net $x top]
    }
    foreach gate [dict get $row(n) gates] {
        lassign $gate name x l w net
        lappend pins(1) [list $net $x bottom]
    }
    foreach item [dict get $row(n) contacts] {
        lassign $item net x
        if {$net ne "VSS"} {lappend pins(2) [list $net $x top]}
    }

    # MEM turns between channels 0 and 1 in metal2 at the left edge, under its VSS cover
    lappend pins(0) [list MEM $mem_x via]
    lappend pins(1) [list MEM $mem_x via]
    set mem_right 0
    foreach c {0 1} {
        foreach p $pins($c) {
            lassign $p net x
            if {$net eq "MEM"} {set mem_right [expr {max($mem_right, $x)}]}
        }
    }
    set cover_right [grid [expr {$mem_right + 0.6}]]

    # feeds in metal3: nets in several channels, and nets that leave for their bus
    set buses {VTH IBIAS TQ SPIKE}
    set feeds [dict create]
    set taken {}
    set present [dict create]
    foreach c {0 1 2} {
        foreach p $pins($c) {dict set present [lindex $p 0] $c 1}
    }
    foreach net [lsort [dict keys $present]] {
        if {$net eq "MEM"} continue
        set channels [lsort -integer [dict keys [dict get $present $net]]]
        if {[llength $channels] < 2 && $net ni $buses} continue
        set lo 1e9
        set hi -1e9
        foreach c $channels {
            foreach p $pins($c) {
                lassign $p n x
                if {$n eq $net} {set lo [expr {min($lo, $x)}]; set hi [expr {max($hi, $x)}]}
            }
        }
        set x [feed_x $lo $hi $taken [expr {$cover_right + 0.6}] [expr {$width - $end_margin}]]
        lappend taken $x
        dict set feeds $net [list $x $channels]
        foreach c $channels {lappend pins($c) [list $net $x via]}
    }

    # tracks and heights
    foreach c {0 1 2} {set routed($c) [tracks $pins($c)]}
    set levels0 [expr {max(1, [dict get $routed(0) levels])}]
    set top(0) -0.45
    set tap(p) [expr {$top(0) - ($levels0 - 1) * $pitch - 0.5}]
    set base(p) [expr {$tap(p) - 0.085 - $tap_gap - $tallest(p)}]
    set top(1) [expr {$base(p) - $gate_contact - $stagger - 0.55}]
    set levels1 [expr {max(1, [dict get $routed(1) levels])}]
    set base(n) [expr {$top(1) - ($levels1 - 1) * $pitch - 0.55 - $stagger - $gate_contact}]
    set tap(n) [expr {$base(n) - $tallest(n) - $tap_gap - 0.085}]
    set top(2) [expr {$tap(n) - 0.5}]
    foreach c {0 1 2} {
        set y($c) [dict create]
        dict for {net level} [dict get $routed($c) nets] {
            dict set y($c) $net [grid [expr {$top($c) - $level * $pitch}]]
        }
    }

    # rows, wells and tap strips
    set p_pins [draw_row $devices $row(p) p $base(p) 1 [expr {$tap(p) + 0.085}]]
    set n_pins [draw_row $devices $row(n) n $base(n) -1 [expr {$tap(n) - 0.085}]]
    paint_box nwell 0.3 [expr {$base(p) - 0.2}] [expr {$width - 0.3}] [expr {$tap(p) + 0.5}]
    draw::tap 0.6 [expr {$tap(p) - 0.085}] [expr {$width - 0.75}] [expr {$tap(p) + 0.085}] ntap
    draw::tap 0.6 [expr {$tap(n) - 0.085}] [expr {$width - 0.3}] [expr {$tap(n) + 0.085}] ptap

    # pins to their tracks, one via for pins of a net that share a pad
    set vias [dict create]
    foreach p [concat $p_pins $n_pins] {
        lassign $p net x py what
        set c [expr {$what eq "contact" ? ($py > $base(n) ? 0 : 2) : 1}]
        set ty [dict get $y($c) $net]
        paint_box m1 [expr {$x - 0.085}] [expr {min($py, $ty)}] [expr {$x + 0.085}] [expr {max($py, $ty)}]
        set near 0
        if {[dict exists $vias $c,$net]} {
            foreach v [dict get $vias $c,$net] {
                if {abs($v - $x) < 0.35} {set near 1}
            }
        }
        if {!$near} {
            via1 $x $ty
            dict lappend vias $c,$net $x
        }
    }

    # tracks in metal2
    foreach c {0 1 2} {
        dict for {net level} [dict get $routed($c) nets] {
            lassign [dict get $routed($c) span $net] lo hi
            set ty [dict get $y($c) $net]
            paint_box m2 [expr {$lo - 0.2}] [expr {$ty - $track / 2.0}] [expr {$hi + 0.2}] [expr {$ty + $track / 2.0}]
        }
    }

    # pins of one net closer than a pad share one pad
    foreach c {0 1 2} {
        set xs [dict create]
        foreach p $pins($c) {
            lassign $p net x side
            if {$side ne "via"} {dict lappend xs $net $x}
        }
        dict for {net list} $xs {
            set list [lsort -real -unique $list]
            foreach a [lrange $list 0 end-1] b [lrange $list 1 end] {
                if {$b - $a < 0.52} {
                    set ty [dict get $y($c) $net]
                    paint_box m1 [expr {$a - 0.13}] [expr {$ty - 0.16}] [expr {$b + 0.13}] [expr {$ty + 0.16}]
                }
            }
        }
    }

    # feeds, up to the bus for the nets that leave the band
    set reach [dict create]
    dict for {net feed} $feeds {
        lassign $feed x channels
        set ys {}
        foreach c $channels {
            lappend ys [dict get $y($c) $net]
            via2 $x [dict get $y($c) $net]
        }
        if {$net in $buses} {
            lassign [draw::bus $net 0 0] layer x1 by1 x2 by2
            set by [expr {($by1 + $by2) / 2.0}]
            via2 $x $by
            lappend ys $by
            dict set reach $net $x
        }
        paint_box m3 [expr {$x - 0.165}] [tcl::mathfunc::min {*}$ys] [expr {$x + 0.165}] [tcl::mathfunc::max {*}$ys]
    }

    # MEM down to stage 1 and up to its bus, covered by VSS in metal3 up to the band's shield
    set top_mem [dict get $y(0) MEM]
    set low_mem [dict get $y(1) MEM]
    paint_box m2 [expr {$mem_x - 0.13}] $low_mem [expr {$mem_x + 0.13}] $top_mem
    draw::stub MEM $mem_x $top_mem 0.26
    via1 $mem_x $top_mem
    set lowest $low_mem
    foreach p $n_pins {
        lassign $p net x py what
        if {$net eq "MEM"} {set lowest [expr {min($lowest, $py)}]}
    }
    set shield_bottom [lindex [draw::bus SHIELD 0 0] 2]
    paint_box m3 0 [expr {$lowest - 0.5}] $cover_right [expr {$shield_bottom + 0.1}]

    # supplies: the well tap up to VDD and the substrate tap up to VSS at the right end
    set x_vdd [grid [expr {$width - 0.95}]]
    set x_vss [grid [expr {$width - 0.45}]]
    draw::via li m1 $x_vdd $tap(p)
    draw::stub VDD $x_vdd $tap(p)
    draw::via li m1 $x_vss $tap(n)
    draw::stub VSS $x_vss $tap(n)

    # buses stop past the last feed that reaches them; the band carries no converter bus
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
