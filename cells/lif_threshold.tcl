namespace eval threshold {
    variable root [file normalize [file join [file dirname [info script]] ..]]

    variable ports {VDD VSS MEM VTH IBIAS TQ RSTN SPIKE}

    # stubs from the first channel up to each bus
    variable stubs {VSS 3 VDD 2 MEM 1 VTH 1 IBIAS 1 TQ 1 RSTN 1 SPIKE 1}

    # columns left to right: one device of a row, or an nfet above a pfet on one gate line
    variable columns {
        {1 TQ} {1 TC} {1 L2} {1 L3 h} {1 T1} {1 T2 h} {1 T9} {1 TS}
        {2 L1} {2 T0} {2 T3} {2 T4} {2 T5}
        {1 T6} {2 T7} {pair S2N1 S2P1} {pair S2N2 S2P2} {pair S3N1 S3P1} {pair S3N2 S3P2}
        {pair N1 N3} {pair N2 N4} {pair E1N E1P} {pair E2N E2P} {pair E3N E3P} {pair E4N E4P}
        {pair R1N R1P} {pair R2N R2P} {pair R3N R3P}
    }

    # the stage 1 pair turns its gate to the band, so MEM and VTH reach their buses directly
    variable gate_up {T1 T2}

    # widest finger drawn; wider devices fold into parallel fingers, which lvs merges
    variable finger 2.0

    variable margin 0.7
    variable pitch 0.56
    variable track 0.26
    variable wire 0.23
    variable clear 0.52
    variable slot_pitch 0.5
    variable slot_edge 0.4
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
        set device [dict create d $d g $g s $src b $b type [string range $type 14 end] nf 1]
        foreach field [lrange $line 6 end] {
            lassign [split $field =] key value
            dict set device $key $value
        }
        dict set devices [string range $name 1 end] $device
    }
    return $devices
}

# parts of equal width no wider than a finger, on the 5 nm grid
proc threshold::parts {w} {
    variable finger
    set w [expr {double($w)}]
    set n 1
    while {$w / $n > $finger + 1e-9 || abs(round($w / $n * 200) - $w / $n * 200) > 1e-6} {incr n}
    return $n
}

proc threshold::fingers {device} {
    set nf [dict get $device nf]
    if {$nf > 1 || [dict get $device l] < 0.26} {return $nf}
    return [parts [dict get $device w]]
}

# under l = 0.26 the generator interleaves gate contacts of fingers, so a wide short device is drawn as parallel devices
proc threshold::divide {devices} {
    variable columns
    set result [dict create]
    set names [dict create]
    dict for {name device} $devices {
        set n 1
        if {[dict get $device nf] == 1 && [dict get $device l] < 0.26} {
            set n [parts [dict get $device w]]
        }
        if {$n == 1} {
            dict set result $name $device
            dict set names $name [list $name]
            continue
        }
        dict set device w [expr {double([dict get $device w]) / $n}]
        set list {}
        for {set i 1} {$i <= $n} {incr i} {
            dict set result ${name}_$i $device
            lappend list ${name}_$i
        }
        dict set names $name $list
    }
    set drawn {}
    foreach column $columns {
        lappend drawn {*}[lrange $column 1 [expr {[lindex $column 0] eq "pair" ? 2 : 1}]]
    }
    foreach name [dict keys $devices] {
        if {$name ni $drawn} {error "threshold: the netlist has a device $name that no column places"}
    }
    set expanded {}
    foreach column $columns {
        # columns of devices that this netlist does not have, such as a shorter delay, are left out
        if {![dict exists $devices [lindex $column 1]]} continue
        if {[lindex $column 0] eq "pair"} {
            set upper [dict get $names [lindex $column 1]]
            set lower [dict get $names [lindex $column 2]]
            foreach a $upper b $lower {
                if {$a ne {} && $b ne {}} {
                    lappend expanded [list pair $a $b]
                } elseif {$a ne {}} {
                    lappend expanded [list 1 $a]
                } else {
                    lappend expanded [list 2 $b]
                }
            }
        } else {
            foreach part [dict get $names [lindex $column 1]] {
                lappend expanded [lreplace $column 1 1 $part]
            }
        }
    }
    return [list $result $expanded]
}

# device cells and their terminals relative to the origin, in the orientation used
proc threshold::prepare {devices columns} {
    variable gate_up
    set placed [dict create]
    foreach column $columns {
        if {[lindex $column 0] eq "pair"} {
            set members [list [list 1 [lindex $column 1] 0] [list 2 [lindex $column 2] 0]]
        } else {
            set members [list [list [lindex $column 0] [lindex $column 1] [expr {[lindex $column 2] eq "h"}]]]
        }
        foreach member $members {
            lassign $member row name mirror
            set device [dict get $devices $name]
            set up [expr {$row == 2 || $name in $gate_up}]
            set nf [fingers $device]
            set params [list w [expr {double([dict get $device w]) / $nf}] l [dict get $device l] nf $nf \
                topc $up botc [expr {!$up}]]
            set type sky130_fd_pr__[dict get $device type]
            set cell [draw::generate $type $params]
            set orient [expr {$mirror ? "h" : "0"}]
            set relative [dict create]
            dict for {key rects} [dict get $draw::terminals $cell] {
                set moved {}
                foreach r $rects {lappend moved [draw::transform $r $orient 0 0]}
                dict set relative $key $moved
            }
            dict set device row $row
            dict set device up $up
            dict set device orient $orient
            dict set device params $params
            dict set device cell $cell
            dict set device relative $relative
            dict set placed $name $device
        }
    }
    return $placed
}

proc threshold::kind {device} {
    return [expr {[string match nfet* [dict get $device type]] ? "n" : "p"}]
}

# up to the next point of the 5 nm grid
proc threshold::grid {x} {
    return [format %.3f [expr {ceil($x * 200 - 1e-6) / 200.0}]]
}

# x of each device: rows fill from the left, a pair shares one centre
proc threshold::place {placed columns} {
    variable margin
    set cursor [dict create 1 $margin 2 $margin]
    set last [dict create 1 {} 2 {}]
    set order [dict create 1 {} 2 {}]
    foreach column $columns {
        if {[lindex $column 0] eq "pair"} {
            set names [lrange $column 1 2]
        } else {
            set names [list [lindex $column 1]]
        }
        set centre -1e9
        foreach name $names {
            set device [dict get $placed $name]
            set row [dict get $device row]
            lassign [lindex [dict get $device relative bbox] 0] layer x1 y1 x2 y2
            set gap 0
            set previous [dict get $last $row]
            if {$previous ne {}} {
                set gap [expr {[kind $device] eq [kind [dict get $placed $previous]] ? 0.3 : 1.0}]
            }
            set centre [expr {max($centre, [dict get $cursor $row] + $gap - $x1)}]
        }
        set centre [grid $centre]
        foreach name $names {
            set device [dict get $placed $name]
            set row [dict get $device row]
            lassign [lindex [dict get $device relative bbox] 0] layer x1 y1 x2 y2
            dict set placed $name x $centre
            dict set cursor $row [expr {$centre + $x2}]
            dict set last $row $name
            dict lappend order $row $name
        }
    }
    set width [grid [expr {max([dict get $cursor 1], [dict get $cursor 2]) + $margin}]]
    return [list $placed $order $width]
}

# extent of a terminal's rects along x or y, in cell coordinates
proc threshold::span {device key axis} {
    set offset [dict get $device $axis]
    set low [expr {$axis eq "x" ? 1 : 2}]
    set a1 1e9; set a2 -1e9
    foreach r [dict get $device relative $key] {
        set a1 [expr {min($a1, [lindex $r $low] + $offset)}]
        set a2 [expr {max($a2, [lindex $r [expr {$low + 2}]] + $offset)}]
    }
    return [list $a1 $a2]
}

# pins: net, channel, x, side (top pins come down from above, bottom pins rise from below)
proc threshold::pins {placed} {
    set pins {}
    dict for {name device} $placed {
        set x [dict get $device x]
        set row [dict get $device row]
        foreach key {d s g} {
            set gate_up [dict get $device up]
            set up [expr {$key eq "g" ? $gate_up : !$gate_up}]
            if {$row == 1} {
                set channel [expr {$up ? 0 : 1}]
            } else {
                set channel [expr {$up ? 1 : 2}]
            }
            set side [expr {$up ? "bottom" : "top"}]
            set rects [dict get $device relative $key]
            if {$key eq "g"} {set rects [list [draw::bbox $rects]]}
            foreach r $rects {
                lassign [draw::center $r] px
                lappend pins [list [dict get $device $key] $channel [expr {$px + $x}] $side [list $name $key]]
            }
        }
    }
    return $pins
}

# free x positions for feedthroughs in the gaps of one row
proc threshold::slots {placed order row} {
    variable slot_pitch
    variable slot_edge
    set slots {}
    set names [dict get $order $row]
    foreach a [lrange $names 0 end-1] b [lrange $names 1 end] {
        set right -1e9
        set left 1e9
        foreach key {d s g} {
            lassign [span [dict get $placed $a] $key x] k1 k2
            set right [expr {max($right, $k2)}]
            lassign [span [dict get $placed $b] $key x] k1 k2
            set left [expr {min($left, $k1)}]
        }
        set lo [expr {$right + $slot_edge}]
        set hi [expr {$left - $slot_edge}]
        if {$hi < $lo} continue
        set count [expr {int(floor(($hi - $lo) / $slot_pitch + 1e-6)) + 1}]
        set start [expr {($lo + $hi) / 2.0 - ($count - 1) * $slot_pitch / 2.0}]
        for {set i 0} {$i < $count} {incr i} {
            lappend slots [format %.3f [expr {$start + $i * $slot_pitch}]]
        }
    }
    return $slots
}

proc threshold::mean {values} {
    set sum 0.0
    foreach v $values {set sum [expr {$sum + $v}]}
    return [expr {$sum / [llength $values]}]
}

# how far x lies outside the pins of a net in one channel
proc threshold::distance {x span channel} {
    if {![dict exists $span $channel]} {return 0}
    lassign [dict get $span $channel] lo hi
    return [expr {max(0.0, $lo - $x, $x - $hi)}]
}

# a feedthrough must keep clear of pins of the channels it enters, except one it lines up with
proc threshold::penalty {x net facing} {
    variable clear
    foreach p $facing {
        lassign $p other px
        set apart [expr {abs($px - $x)}]
        if {$apart < $clear && ($other ne $net || $apart > 0.01)} {return 1000}
    }
    return 0
}

proc threshold::route {placed order width} {
    variable ports
    variable stubs
    variable clear
    set pins [pins $placed]

    # channels each net must reach
    set present [dict create]
    foreach p $pins {
        lassign $p net channel
        dict set present $net $channel 1
    }
    foreach net $ports {dict set present $net 0 1}
    dict for {net channels} $present {
        if {[dict exists $channels 0] && [dict exists $channels 2]} {dict set present $net 1 1}
    }

    # feedthroughs: row 1 joins channels 0 and 1, row 2 joins 1 and 2, placed to add the least track
    set free [dict create 1 [slots $placed $order 1] 2 [slots $placed $order 2]]
    set facing [dict create 1 {} 2 {}]
    foreach p $pins {
        lassign $p net channel x side
        if {$side eq "top" && $channel < 2} {dict lappend facing [expr {$channel + 1}] [list $net $x]}
        if {$side eq "bottom" && $channel > 0} {dict lappend facing $channel [list $net $x]}
    }
    set feeds {}
    dict for {net channels} $present {
        set span [dict create]
        foreach p $pins {
            lassign $p n channel x
            if {$n ne $net} continue
            if {[dict exists $span $channel]} {
                lassign [dict get $span $channel] lo hi
                dict set span $channel [list [expr {min($lo, $x)}] [expr {max($hi, $x)}]]
            } else {
                dict set span $channel [list $x $x]
            }
        }
        set rows {}
        foreach row {1 2} {
            if {[dict exists $channels [expr {$row - 1}]] && [dict exists $channels $row]} {lappend rows $row}
        }
        if {![llength $rows]} continue
        set best {}
        set cost 1e9
        if {[llength $rows] == 2 && ![dict exists $span 1]} {
            foreach x1 [dict get $free 1] {
                set c1 [expr {[distance $x1 $span 0] + [penalty $x1 $net [dict get $facing 1]]}]
                if {$c1 >= $cost} continue
                foreach x2 [dict get $free 2] {
                    set c [expr {$c1 + abs($x1 - $x2) + [distance $x2 $span 2] + [penalty $x2 $net [dict get $facing 2]]}]
                    if {$c < $cost} {set cost $c; set best [list $x1 $x2]}
                }
            }
        } else {
            foreach row $rows {
                set cost 1e9
                set pick {}
                foreach x [dict get $free $row] {
                    set c [expr {[distance $x $span [expr {$row - 1}]] + [distance $x $span $row] \
                        + [penalty $x $net [dict get $facing $row]]}]
                    if {$c < $cost} {set cost $c; set pick $x}
                }
                lappend best $pick
            }
        }
        foreach row $rows x $best {
            if {$x eq {}} {error "threshold: no slot left for $net in row $row"}
            dict set free $row [lsearch -all -inline -not -exact [dict get $free $row] $x]
            lappend feeds [list $net $row $x]
            lappend pins [list $net [expr {$row - 1}] $x bottom [list feed $row]]
            lappend pins [list $net $row $x top [list feed $row]]
        }
    }

    # stubs to the buses at x where nothing rises in channel 0
    set rising {}
    foreach p $pins {
        lassign $p net channel x side
        if {$channel == 0 && $side eq "bottom"} {lappend rising $x}
    }
    set taken $rising
    set bus_stubs {}
    foreach {net count} $stubs {
        set xs {}
        foreach p $pins {
            lassign $p n channel x
            if {$n eq $net && $channel == 0} {lappend xs $x}
        }
        set lo [tcl::mathfunc::min {*}$xs]
        set hi [tcl::mathfunc::max {*}$xs]
        for {set k 0} {$k < $count} {incr k} {
            set target [expr {$count == 1 ? [mean $xs] : $lo + ($hi - $lo) * $k / ($count - 1.0)}]
            set best {}
            set cost 1e9
            for {set x 1.2} {$x < $width - 1.2} {set x [expr {$x + 0.05}]} {
                set ok 1
                foreach t $taken {if {abs($t - $x) < $clear} {set ok 0; break}}
                if {$ok && abs($x - $target) < $cost} {set cost [expr {abs($x - $target)}]; set best $x}
            }
            if {$best eq {}} {error "threshold: no room for a $net stub"}
            set best [format %.3f $best]
            lappend taken $best
            lappend bus_stubs [list $net $best]
            lappend pins [list $net 0 $best top [list stub]]
        }
    }

    # tracks, filled from the top with nets whose upper neighbours are already placed
    set tracks [dict create]
    foreach channel {0 1 2} {
        set span [dict create]
        foreach p $pins {
            lassign $p net c x
            if {$c != $channel} continue
            if {[dict exists $span $net]} {
                lassign [dict get $span $net] lo hi
                dict set span $net [list [expr {min($lo, $x)}] [expr {max($hi, $x)}]]
            } else {
                dict set span $net [list $x $x]
            }
        }
        set above [dict create]
        foreach a $pins {
            lassign $a na ca xa sa
            if {$ca != $channel || $sa ne "top"} continue
            foreach b $pins {
                lassign $b nb cb xb sb
                if {$cb != $channel || $sb ne "bottom" || $na eq $nb} continue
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
            if {![llength $ready]} {error "threshold: channel $channel has a cycle among $left"}
            set end -1e9
            foreach item [lsort -real -index 1 $ready] {
                lassign $item net lo hi
                if {$lo - $end < 0.8} continue
                dict set assigned $net $level
                set end $hi
                set left [lsearch -all -inline -not -exact $left $net]
            }
            incr level
        }
        dict set tracks $channel [dict create levels $level nets $assigned span $span]
    }
    return [dict create pins $pins feeds $feeds stubs $bus_stubs tracks $tracks]
}

proc threshold::ytrack {channel net} {
    variable tops
    variable levelmap
    variable pitch
    return [expr {[dict get $tops $channel] - [dict get $levelmap $channel $net] * $pitch}]
}

proc threshold::mcon {x y} {
    draw::setbox [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    sky130::mcon_draw vert
}

proc threshold::draw_cell {s} {
    variable clear
    variable pitch
    variable track
    variable wire

    lassign [divide [devices $s]] devices columns
    set placed [prepare $devices $columns]
    lassign [place $placed $columns] placed order width
    set routes [route $placed $order $width]
    set tracks [dict get $routes tracks]

    # heights: channel 0 under the band, row 1, channel 1, row 2, channel 2
    set levels {}
    foreach c {0 1 2} {lappend levels [dict get $tracks $c levels]}
    set top(0) -0.45
    set row_top(1) [expr {$top(0) - ([lindex $levels 0] - 1) * $pitch - 0.55}]
    set height 0
    foreach n [dict get $order 1] {
        lassign [lindex [dict get $placed $n relative bbox] 0] l x1 y1 x2 y2
        set height [expr {max($height, $y2 - $y1)}]
        dict set placed $n y [expr {$row_top(1) - $y2}]
    }
    set top(1) [expr {$row_top(1) - $height - 0.55}]
    set row_top(2) [expr {$top(1) - ([lindex $levels 1] - 1) * $pitch - 0.55}]
    set height 0
    foreach n [dict get $order 2] {
        lassign [lindex [dict get $placed $n relative bbox] 0] l x1 y1 x2 y2
        set height [expr {max($height, $y2 - $y1)}]
    }
    set row_bottom(2) [expr {$row_top(2) - $height}]
    foreach n [dict get $order 2] {
        lassign [lindex [dict get $placed $n relative bbox] 0] l x1 y1 x2 y2
        dict set placed $n y [expr {$row_bottom(2) - $y1}]
    }
    set top(2) [expr {$row_bottom(2) - 0.55}]
    variable tops
    variable levelmap
    foreach c {0 1 2} {
        dict set tops $c $top($c)
        dict set levelmap $c [dict get $tracks $c nets]
    }

    # devices, the gate pads of several fingers joined by a bar
    dict for {n device} $placed {
        draw::device sky130_fd_pr__[dict get $device type] $n [dict get $device x] [dict get $device y] \
            -orient [dict get $device orient] {*}[dict get $device params]
        set pads [dict get $device relative g]
        if {[llength $pads] > 1} {
            draw::rect {*}[draw::transform [draw::bbox $pads] 0 [dict get $device x] [dict get $device y]]
        }
    }

    # tracks on metal2
    foreach c {0 1 2} {
        dict for {net level} [dict get $tracks $c nets] {
            lassign [dict get $tracks $c span $net] lo hi
            set y [ytrack $c $net]
            draw::rect m2 [expr {$lo - 0.2}] [expr {$y - $track / 2.0}] [expr {$hi + 0.2}] [expr {$y + $track / 2.0}]

            # MEM's track under a VSS cover on metal3, joined up to the band's shield
            if {$net eq "MEM"} {
                set bottom [expr {$y - $track / 2.0 - 0.3}]
                set shield_bottom [lindex [draw::bus SHIELD 0 0] 2]
                draw::rect m3 [expr {$lo - 0.5}] $bottom [expr {$hi + 0.5}] [expr {$shield_bottom + 0.1}]
            }
        }
    }

    # device pins down or up to their tracks, with rings tied where a supply terminal crosses them
    foreach p [dict get $routes pins] {
        lassign $p net channel x side owner
        lassign $owner n key
        if {$n in {feed stub}} continue
        set device [dict get $placed $n]
        set y [ytrack $channel $net]
        lassign [span $device $key y] y1 y2
        set w [expr {$key eq "g" ? $wire : [lindex [dict get $device relative $key] 0 3] - [lindex [dict get $device relative $key] 0 1]}]
        set from [expr {($y1 + $y2) / 2.0}]
        draw::wire m1 [list $x $from $x $y] $w
        draw::via m1 m2 $x $y
        set supply [expr {[kind $device] eq "n" ? "VSS" : "VDD"}]
        if {$key ne "g" && $net eq $supply} {
            set ring {}
            foreach r [dict get $device relative b] {
                if {[lindex $r 3] - [lindex $r 1] > [lindex $r 4] - [lindex $r 2]} {lappend ring $r}
            }
            set ring [lsort -real -index 2 $ring]
            set r [lindex $ring [expr {$y > $from ? "end" : 0}]]
            mcon $x [expr {([lindex $r 2] + [lindex $r 4]) / 2.0 + [dict get $device y]}]
        }
    }

    # pins of one net close together on a track share one pad
    foreach c {0 1 2} {
        set xs [dict create]
        foreach p [dict get $routes pins] {
            lassign $p net channel x
            if {$channel == $c} {dict lappend xs $net $x}
        }
        dict for {net list} $xs {
            set list [lsort -real -unique $list]
            foreach a [lrange $list 0 end-1] b [lrange $list 1 end] {
                if {$b - $a > 0.01 && $b - $a < $clear} {
                    set y [ytrack $c $net]
                    draw::rect m1 [expr {$a - 0.18}] [expr {$y - 0.13}] [expr {$b + 0.18}] [expr {$y + 0.13}]
                    draw::rect m2 [expr {$a - 0.13}] [expr {$y - 0.18}] [expr {$b + 0.13}] [expr {$y + 0.18}]
                }
            }
        }
    }

    # feedthroughs across a row
    foreach f [dict get $routes feeds] {
        lassign $f net row x
        set ya [ytrack [expr {$row - 1}] $net]
        set yb [ytrack $row $net]
        draw::wire m1 [list $x $ya $x $yb] $wire
        draw::via m1 m2 $x $ya
        draw::via m1 m2 $x $yb
    }

    # stubs up to the buses
    set reach [dict create]
    foreach b [dict get $routes stubs] {
        lassign $b net x
        set ya [ytrack 0 $net]
        draw::stub $net $x $ya $wire
        draw::via m1 m2 $x $ya
        dict lappend reach $net $x
    }

    # rings of one kind side by side joined in li, wells merged
    foreach row {1 2} {
        set names [dict get $order $row]
        foreach a [lrange $names 0 end-1] b [lrange $names 1 end] {
            set da [dict get $placed $a]
            set db [dict get $placed $b]
            if {[kind $da] ne [kind $db]} continue
            set ra [lsort -real -index 2 [dict get $da relative b]]
            set pick [expr {$row == 1 ? "end" : 0}]
            set sa [lindex $ra $pick]
            set ax [expr {[lindex [lsort -real -index 3 [dict get $da relative b]] end 3] + [dict get $da x]}]
            set bx [expr {[lindex [lsort -real -index 1 [dict get $db relative b]] 0 1] + [dict get $db x]}]
            draw::rect li [expr {$ax - 0.1}] [expr {[lindex $sa 2] + [dict get $da y]}] \
                [expr {$bx + 0.1}] [expr {[lindex $sa 4] + [dict get $da y]}]
        }
        set group {}
        foreach n [concat $names {{}}] {
            if {$n ne {} && [kind [dict get $placed $n]] eq "p"} {
                lappend group $n
                continue
            }
            if {[llength $group] > 1} {
                set boxes {}
                foreach g $group {
                    set d [dict get $placed $g]
                    lappend boxes [draw::transform [lindex [dict get $d relative bbox] 0] 0 [dict get $d x] [dict get $d y]]
                }
                lassign [draw::bbox $boxes] l x1 y1 x2 y2
                draw::rect nwell $x1 $y1 $x2 $y2
            }
            set group {}
        }
    }

    # buses that enter from the left stop just past their last stub
    set spans [list PD {} VREF {} IIN {}]
    foreach net {MEM RSTN SPIKE VTH} {
        dict set spans $net [list 0 [expr {[tcl::mathfunc::max {*}[dict get $reach $net]] + 0.5}]]
    }
    draw::band $width {} $spans
    return $width
}

proc build_lif_threshold {s} {
    draw::cell lif_threshold
    return [threshold::draw_cell $s]
}
