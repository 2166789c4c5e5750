namespace eval characterise {
    # sizes that characterise simulates before size has computed them
    variable provisional {mim.w 3 mim.l 3 reset.fingers 4}

    # MEM swings from the reset's kick above VDD to the dip past VTH of the rate deck, and the dead time
    # is the longest T_ref that the design allows
    variable threshold 1.2
    variable reset_kick 0.15
    variable crossing_dip 0.22
    variable dead_time 2e-9

    # the rate points run from half the range's lowest current at the estimate, which holds the range when
    # the full scale comes out under the estimate, to 15% over the estimate, which holds a C_mem above its floor
    variable low_margin 2.0
    variable high_margin 1.15
    variable rate_points 7

    # stack and converter sweeps on a grid through 1 nA
    variable points_per_decade 6

    # under about 2 nA the leak of MEM (0.7 nA at sf_cold in the first cut) stretches a rate point's periods
    # past its transient window, and the hot stacks bend off their line under 1 nA
    variable least_current 2e-9

    # current per square (W/L) of the stack unit where the eta fits end, since sweeps of up to two decades
    # on 16/1 units kept within the fit's 4 mV bound up to 316 nA at fs_cold and ss_cold, the first corners
    # to leave weak inversion
    variable weak_inversion 20e-9
}

# full-scale current that the target needs, in closed form: the floor of C_mem over the largest swing in the
# time left after the dead time, at the highest supply
proc characterise::full_scale_estimate {target} {
    variable threshold
    variable reset_kick
    variable crossing_dip
    variable dead_time
    set goal [dict get $target target]
    foreach key {rate_fs cmem_floor supply} {
        if {![dict exists $goal $key]} {
            error "the target gives no $key"
        }
    }
    set rate [dict get $goal rate_fs]
    set swing [expr {[lindex [dict get $goal supply] 2] - $threshold + $reset_kick + $crossing_dip}]
    set available [expr {1.0 / $rate - $dead_time}]
    if {$available <= 0} {
        error [format "target rate_fs %s leaves no time to integrate: its period of %.2f ns is within the dead time of %.1f ns" \
            $rate [expr {1e9 / $rate}] [expr {$dead_time * 1e9}]]
    }
    if {$swing <= 0} {
        error "target supply [dict get $goal supply] tops out under VTH of $threshold V, so MEM has no swing"
    }
    return [expr {[dict get $goal cmem_floor] * $swing / $available}]
}

# grid points of the stack sweeps from the one at or under low to the one at or over high
proc characterise::grid {low high} {
    variable points_per_decade
    set first [expr {int(floor($points_per_decade * log10($low / 1e-9) + 1e-6))}]
    set last [expr {int(ceil($points_per_decade * log10($high / 1e-9) - 1e-6))}]
    set points {}
    for {set i $first} {$i <= $last} {incr i} {
        lappend points [format %.4g [expr {1e-9 * 10 ** ($i / double($points_per_decade))}]]
    }
    return $points
}

# currents that characterise sweeps for a target: {full_scale E rate RATE sweep SWEEP}, or an error naming
# the target entry that asks for more than the decks can characterise
proc characterise::sweeps {target} {
    variable low_margin
    variable high_margin
    variable rate_points
    variable least_current
    variable weak_inversion
    set goal [dict get $target target]
    set choices [dict get $target choices]
    set estimate [full_scale_estimate $target]
    set fraction [lindex [dict get $goal range] 0]
    set low [expr {$fraction * $estimate / $low_margin}]
    set high [expr {$estimate * $high_margin}]

    # limits, checked before any run
    if {$low < $least_current} {
        error [format "target range %s needs rate points down to %.2f nA (half of %s of the %.1f nA full-scale estimate), under the least current of %.1f nA that the rate transients characterise" \
            [dict get $goal range] [expr {$low * 1e9}] $fraction [expr {$estimate * 1e9}] [expr {$least_current * 1e9}]]
    }
    set width [expr {[dict get $choices unit.w] * [dict get $choices unit.fingers]}]
    set length [dict get $choices unit.l]
    set limit [expr {$weak_inversion * $width / $length}]
    if {$high > $limit * (1 + 1e-9)} {
        error [format "target rate_fs %s with cmem_floor %s needs about %.1f nA at full scale, and the stack sweep must reach %.1f nA, past %.1f nA, the most that a %g/%g um stack unit carries in weak inversion" \
            [dict get $goal rate_fs] [dict get $goal cmem_floor] [expr {$estimate * 1e9}] [expr {$high * 1e9}] \
            [expr {$limit * 1e9}] $width $length]
    }

    # a grid point past the limit gives way to the limit itself, which still covers the need
    set sweep [grid $low $high]
    if {[lindex $sweep end] > $limit} {
        lset sweep end [format %.4g $limit]
    }

    set rate {}
    for {set i 0} {$i < $rate_points} {incr i} {
        lappend rate [expr {$low * ($high / $low) ** ($i / double($rate_points - 1))}]
    }
    return [dict create full_scale $estimate rate $rate sweep $sweep]
}

# least width of a synapse unit that carries a current in weak inversion on at least a gate area, on a
# 0.01 um grid
proc characterise::unit_width {length current {area 0}} {
    variable weak_inversion
    set width [expr {max($length * $current / $weak_inversion, $area / $length, [dict get $sizes::minimum mos.w])}]
    return [format %.2f [expr {ceil($width * 100 - 1e-6) / 100.0}]]
}

# characterise at the target's corners with its choices, N = M, a provisional MIM and reset, and synapse
# units as narrow as weak inversion allows at the top of the sweep
proc characterise::from_target {target folder jobs header} {
    variable provisional
    set sweeps [sweeps $target]
    set rate [dict get $sweeps rate]
    set sweep [dict get $sweeps sweep]
    puts [format "characterise: full-scale estimate %.1f nA, rate points %.2f nA to %.1f nA, stacks swept %.2f nA to %.1f nA" \
        [expr {[dict get $sweeps full_scale] * 1e9}] [expr {[lindex $rate 0] * 1e9}] [expr {[lindex $rate end] * 1e9}] \
        [expr {[lindex $sweep 0] * 1e9}] [expr {[lindex $sweep end] * 1e9}]]
    set sizes [dict merge [dict get $target choices] $provisional]
    dict set sizes N [dict get $sizes M]
    dict set sizes syn.unit.w [unit_width [dict get $sizes syn.unit.l] [expr {[lindex $sweep end] / 15.0}]]
    set path [sizes::write [file join $folder provisional.tcl] $sizes "$header, provisional sizes"]
    set corners [dict create]
    foreach name [dict get $target target corners] {
        set corner [corners::get $name]
        dict set corners $name [list [dict get $corner process] [dict get $corner vdd] [dict get $corner temp] [dict get $corner cap]]
    }
    return [run $path $corners $sweeps $folder $jobs $header]
}

# a characterisation file read in a safe interpreter, with the provisional sizes and corner data it needs
proc characterise::load {path} {
    if {![file readable $path]} {
        error "no characterisation file $path"
    }
    set chan [open $path r]
    set text [read $chan]
    close $chan
    set reader [interp create -safe]
    set status [catch {$reader eval $text; $reader eval {set characterisation}} result]
    interp delete $reader
    if {$status} {
        error "characterisation file $path: $result"
    }
    foreach key {corners caps} {
        if {![dict exists $result $key]} {
            error "characterisation file $path has no $key"
        }
    }
    if {![dict exists $result sizes]} {
        set provisional [file join [file dirname $path] provisional.tcl]
        dict set result sizes [sizes::read $provisional]
    }
    dict for {name corner} [dict get $result corners] {
        dict set result corners $name cap [dict get [corners::get $name] cap]
        foreach key {vt vdd eta stack k rates converter reset leak} {
            if {![dict exists $corner $key]} {
                error "characterisation file $path: corner $name has no $key"
            }
        }
    }
    return $result
}
