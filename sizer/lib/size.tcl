namespace eval size {
    variable headroom_pd 0.15
    variable headroom_mem 0.1
    variable headroom_cg 0.1
    variable synapse_vds 0.1
    variable vth_pin 1.2
    variable restore_margin 3.0
    variable min_width_left 0.1
    variable min_width 0.42
    variable mim_grid 0.05
    variable mim_min 2.0
    variable unit_count 15

    # the synapse's mismatch may take half of weight_linearity's 5% at three sigma, the rest being left to
    # the neuron's own curvature
    variable weight_linearity 5.0
    variable linearity_share 0.5
    variable sigmas 3.0
}

# linear interpolation of ys at x over ascending xs, failing outside the range
proc size::interpolate {xs ys x} {
    if {[llength $xs] < 2 || [llength $xs] != [llength $ys]} {
        error "interpolation needs two or more matching points"
    }
    if {$x < [lindex $xs 0] - 1e-12 * abs($x) || $x > [lindex $xs end] + 1e-12 * abs($x)} {
        error "$x lies outside [lindex $xs 0] to [lindex $xs end]"
    }
    for {set i 1} {$i < [llength $xs]} {incr i} {
        set x1 [lindex $xs $i]
        if {$x <= $x1 || $i == [llength $xs] - 1} {
            set x0 [lindex $xs [expr {$i - 1}]]
            set y0 [lindex $ys [expr {$i - 1}]]
            set y1 [lindex $ys $i]
            return [expr {$y0 + ($y1 - $y0) * ($x - $x0) / ($x1 - $x0)}]
        }
    }
}

# a characterised figure at a current, linear in ln I, failing with what names the figure and its corner
# where the current lies outside the sweep
proc size::lookup {what currents values current} {
    set first [lindex $currents 0]
    set last [lindex $currents end]
    if {$current < $first * (1 - 1e-9) || $current > $last * (1 + 1e-9)} {
        error [format "%s is wanted at %.1f nA, outside its characterised %.1f nA to %.1f nA" \
            $what [expr {$current * 1e9}] [expr {$first * 1e9}] [expr {$last * 1e9}]]
    }
    set logs [lmap i $currents {expr {log($i)}}]
    return [interpolate $logs $values [expr {log($current)}]]
}

# top voltage of an n-high stack at a current, and the current at a top voltage
proc size::stack_voltage {stack current what} {
    return [lookup $what [dict get $stack currents] [dict get $stack volts] $current]
}

proc size::stack_current {stack volts what} {
    set currents [dict get $stack currents]
    set levels [dict get $stack volts]
    set low [tcl::mathfunc::min {*}$levels]
    set high [tcl::mathfunc::max {*}$levels]
    if {$volts < $low - 1e-9 || $volts > $high + 1e-9} {
        error [format "%s at %.4f V lies outside its characterised %.4f V to %.4f V (%.1f nA to %.1f nA)" \
            $what $volts $low $high [expr {[lindex $currents 0] * 1e9}] [expr {[lindex $currents end] * 1e9}]]
    }
    set logs [lmap i $currents {expr {log($i)}}]
    return [expr {exp([interpolate $levels $logs $volts])}]
}

# the height n whose own eta meets round(1 / (K2 * eta_n * VT)) = n, with its residual
proc size::height {etas k2 vt} {
    set found {}
    foreach n [lsort -integer [dict keys $etas]] {
        set eta [dict get $etas $n eta]
        if {$eta <= 0 || $k2 <= 0} {
            error "eta and K2 must be positive"
        }
        if {round(1.0 / ($k2 * $eta * $vt)) == $n} {
            lappend found $n [expr {1.0 - $n * $eta * $vt * $k2}]
        }
    }
    if {[llength $found] == 0} {
        error "no stack height is self-consistent for K2 = $k2 /V"
    }
    if {[llength $found] > 2} {
        # two heights at once: keep the smaller residual
        set best {}
        foreach {n residual} $found {
            if {$best eq {} || abs($residual) < abs([lindex $best 1])} {
                set best [list $n $residual]
            }
        }
        return $best
    }
    return $found
}

# MIM constants of the kit at a capacitor corner: area capacitance (F/um2) and width gain (um)
proc size::mim_constants {cap} {
    set root [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
    set path [file join $root sky130A libs.tech combined continuous parameters_cap_$cap.spice]
    if {![file readable $path]} {
        error "no capacitor parameters $path"
    }
    set chan [open $path r]
    set text [read $chan]
    close $chan
    set values {}
    foreach {name scale} {sw_cap_mim_ca 1.0 sw_cap_mim_dw 1e6} {
        if {![regexp "\\.param\\s+$name\\s*=\\s*\\{(\[-+0-9.eE\]+)\\+corner_factor\\*(\[-+0-9.eE\]+)\\}" $text -> base step]} {
            error "$path: no $name"
        }
        lappend values [expr {($base + $step) * $scale}]
    }
    return $values
}

proc size::mim_capacitance {w l cap} {
    lassign [mim_constants $cap] ca dw
    return [expr {$ca * ($w + $dw) * ($l + $dw)}]
}

# side of a square MIM for a capacitance, on the grid and never under the kit's smallest plate
proc size::mim_side {capacitance cap} {
    variable mim_grid
    variable mim_min
    lassign [mim_constants $cap] ca dw
    set side [expr {$capacitance > 0 ? sqrt($capacitance / $ca) - $dw : 0}]
    set side [expr {ceil($side / $mim_grid - 1e-6) * $mim_grid}]
    return [format %.2f [expr {max($side, $mim_min)}]]
}

# MEM's capacitance apart from the MIM and the wiring at one corner, from the rates of the extracted leaves,
# which carry the provisional MIM and a reset switch of the provisional fingers
proc size::device_capacitance {name corner sizes wiring} {
    set height [dict get $sizes M]
    set stack [dict get $corner stack $height]
    set leak [dict get $corner leak]
    set values {}
    foreach point [dict get $corner rates] {
        set current [stack_current $stack [dict get $point v] "the integrator's gate of a rate point at $name, on the $height-high stack,"]
        set dv [expr {[dict get $point reset] - [dict get $point crossing]}]
        set period [expr {1.0 / [dict get $point rate] - [dict get $point t_ref]}]
        if {$current <= $leak || $dv <= 0 || $period <= 0} continue
        lappend values [expr {$period * ($current - $leak) / $dv}]
    }
    if {[llength $values] < 2} {
        error "fewer than two usable rate points"
    }
    set total [expr {[tcl::mathop::+ {*}$values] / [llength $values]}]
    return [expr {$total - $wiring - [mim_capacitance [dict get $sizes mim.w] [dict get $sizes mim.l] [dict get $corner cap]]}]
}

# mean of a key over the characterised rate points
proc size::mean_point {corner key} {
    set values [lmap point [dict get $corner rates] {dict get $point $key}]
    return [expr {[tcl::mathop::+ {*}$values] / [llength $values]}]
}

# rate model of one corner: MEM's capacitance, swing, dead time and leak
proc size::model {name corner wiring mim_w mim_l provisional} {
    set device [device_capacitance $name $corner $provisional $wiring]
    set c_mem [expr {$device + $wiring + [mim_capacitance $mim_w $mim_l [dict get $corner cap]]}]
    set delta_v [expr {[mean_point $corner reset] - [mean_point $corner crossing]}]
    return [dict create c_mem $c_mem delta_v $delta_v t_ref [mean_point $corner t_ref] \
        leak [dict get $corner leak] device $device]
}

# MEM's wiring in the integrator and the threshold band, or the total of an extraction that has no parts
proc size::wiring {caps} {
    if {[dict exists $caps integrator] && [dict exists $caps threshold]} {
        return [expr {[dict get $caps integrator] + [dict get $caps threshold]}]
    }
    if {[dict exists $caps total]} {
        return [dict get $caps total]
    }
    error "the characterisation has no capacitance of MEM's wiring"
}

# full-scale current that brings the slowest corner to the target rate, and that corner
proc size::full_scale {models rate} {
    set worst {}
    dict for {name model} $models {
        set available [expr {1.0 / $rate - [dict get $model t_ref]}]
        if {$available <= 0} {
            error "the dead time at $name leaves no time to integrate at [expr {$rate / 1e6}] MHz"
        }
        set current [expr {[dict get $model leak] + [dict get $model c_mem] * [dict get $model delta_v] / $available}]
        if {$worst eq {} || $current > [lindex $worst 0]} {
            set worst [list $current $name]
        }
    }
    return $worst
}

# reset fingers for the margin at every corner, restore times at full and at minimum width
proc size::reset {corners models sizes} {
    variable restore_margin
    variable min_width
    variable min_width_left
    set w [dict get $sizes reset.w]
    set fingers 1
    dict for {name corner} $corners {
        set model [dict get $models $name]
        set pulse [dict get $model t_ref]
        set one [expr {[dict get $corner reset restore_1um_s] * [dict get $model c_mem] / [dict get $corner reset c_load] / $w}]
        set fingers [expr {max($fingers, int(ceil($restore_margin * $one / $pulse - 1e-9)))}]
    }
    set rows {}
    dict for {name corner} $corners {
        set model [dict get $models $name]
        set pulse [dict get $model t_ref]
        set scale [expr {[dict get $corner reset restore_1um_s] * [dict get $model c_mem] / [dict get $corner reset c_load]}]
        set full [expr {$scale / ($fingers * $w)}]
        set narrow [expr {$scale / $min_width}]
        set swing [expr {[dict get $corner vdd] - [mean_point $corner crossing]}]
        set tau [expr {$narrow / log($swing / 0.02)}]
        set left [expr {$swing * exp(-$pulse / $tau)}]
        lappend rows [dict create corner $name pulse $pulse full $full narrow $narrow left $left]
    }
    return [list $fingers $rows]
}

# a minimum-width switch must leave MEM far enough low that a rate bench sees the incomplete reset
proc size::check_reset {rows} {
    variable min_width_left
    foreach row $rows {
        if {[dict get $row left] < $min_width_left} {
            error [format "a reset switch of minimum width leaves MEM only %.3f V low at %s, under %.2f V, so its fault could pass" \
                [dict get $row left] [dict get $row corner] $min_width_left]
        }
    }
}

# the headroom table at every corner; each row a dict with its margin
proc size::headroom {corners sizes full_scale low_fraction} {
    variable headroom_pd
    variable headroom_mem
    variable headroom_cg
    variable synapse_vds
    variable vth_pin
    set rows {}
    set n [dict get $sizes N]
    set m [dict get $sizes M]
    dict for {name corner} $corners {
        set vdd [dict get $corner vdd]
        set pd [stack_voltage [dict get $corner stack $n] $full_scale "PD at $name, the top of the $n-high stack,"]
        lappend rows [dict create corner $name row PD value $pd margin [expr {$vdd - $pd - $headroom_pd}] \
            current $full_scale rule [format "VDDA - V(PD) >= %.2f V" $headroom_pd]]
        if {$m > 1} {
            set level [stack_voltage [dict get $corner stack [expr {$m - 1}]] $full_scale \
                "MEM's headroom at $name, level [expr {$m - 1}] of the integrator,"]
        } else {
            set level 0.0
        }
        lappend rows [dict create corner $name row MEM value $level margin [expr {$vth_pin - $level - $headroom_mem}] \
            current $full_scale rule [format "V_TH >= V(level %d) + %.2f V" [expr {$m - 1}] $headroom_mem]]
        set converter [dict get $corner converter]
        set least {}
        foreach current [list [expr {$low_fraction * $full_scale}] $full_scale] {
            set cg [lookup "the cascode gate at $name" [dict get $converter currents] [dict get $converter cg] $current]
            set tail [lookup "the OTA's tail at $name" [dict get $converter currents] [dict get $converter tail] $current]
            set margin [expr {min($tail - $headroom_cg - $cg, $cg - $headroom_cg)}]
            if {$least eq {} || $margin < [lindex $least 1]} {
                set least [list $cg $margin $current]
            }
        }
        lassign $least cg margin current
        lappend rows [dict create corner $name row CG value $cg margin $margin current $current \
            rule [format "V(CG) %.2f V inside the OTA's output range" $headroom_cg]]
        set vds [unit_drain $name $corner $full_scale]
        lappend rows [dict create corner $name row IIN value $vds margin [expr {$vds - $synapse_vds}] \
            current $full_scale rule [format "V_DS of the synapse units >= %.2f V" $synapse_vds]]
    }
    return $rows
}

# the least margin of a headroom table
proc size::least {rows} {
    set least {}
    foreach row $rows {
        if {$least eq {} || [dict get $row margin] < [dict get $least margin]} {
            set least $row
        }
    }
    return $least
}

# sizes from a target and a characterisation: {sizes report full_scale slowest models}
proc size::run {target characterisation} {
    variable min_width_left
    set goal [dict get $target target]
    set sizes [dict get $target choices]
    set corners [dict get $characterisation corners]
    set provisional [dict get $characterisation sizes]
    set report {}

    # stack height, the same at every corner
    set height {}
    dict for {name corner} $corners {
        lassign [height [dict get $corner eta] [dict get $corner k k2] [dict get $corner vt]] n residual
        if {$height ne {} && $n != $height} {
            error "the self-consistent height is $height at one corner and $n at $name"
        }
        set height $n
        lappend report [format "N %-8s %d, residual 1 - N*eta*VT*K2 = %+.3f" $name $n $residual]
    }
    dict set sizes N $height

    # MIM as the remainder of the floor once the rest of MEM is counted at tt, then the reset fingers
    # that its C_mem asks for. The switch's wiring lies inside the band, so the fingers leave the MIM as it is.
    set caps [dict get $characterisation caps]
    set wiring [wiring $caps]
    set rest [expr {[device_capacitance tt [dict get $corners tt] $provisional $wiring] + $wiring}]
    set side [mim_side [expr {[dict get $goal cmem_floor] - $rest}] nom]
    dict set sizes mim.w $side
    dict set sizes mim.l $side
    set models {}
    dict for {name corner} $corners {
        dict set models $name [model $name $corner $wiring $side $side $provisional]
    }
    lassign [reset $corners $models $sizes] fingers rows
    dict set sizes reset.fingers $fingers
    lappend report [format "C_mem floor %.1f fF, parts without the MIM %.1f fF at tt (wiring %.1f fF), MIM %s by %s um" \
        [expr {[dict get $goal cmem_floor] * 1e15}] [expr {$rest * 1e15}] [expr {$wiring * 1e15}] $side $side]

    check_reset $rows

    # full scale at the slowest corner
    lassign [full_scale $models [dict get $goal rate_fs]] current slowest
    lappend report [format "full scale %.1f nA, set by %s" [expr {$current * 1e9}] $slowest]
    lappend report "reset fingers $fingers of [dict get $sizes reset.w]/[dict get $sizes reset.l] um"
    foreach row $rows {
        lappend report [format "reset %-8s pulse %.2f ns, restore %.2f ns at full width, %.2f ns at %.2f um, which leaves MEM %.3f V low" \
            [dict get $row corner] [expr {[dict get $row pulse] * 1e9}] [expr {[dict get $row full] * 1e9}] \
            [expr {[dict get $row narrow] * 1e9}] $size::min_width [dict get $row left]]
    }

    # headroom and the synapse unit, stopping on a negative margin with the table in the error's code
    set need [format "target rate_fs %s needs %.1f nA at full scale (set by %s)" [dict get $goal rate_fs] \
        [expr {$current * 1e9}] $slowest]
    if {[catch {headroom $corners $sizes $current [lindex [dict get $goal range] 0]} table]} {
        return -code error -errorcode [list RATESIZER REPORT $report] "$need, but $table"
    }
    if {[catch {synapse $corners $current [dict get $sizes syn.unit.l] [dict get $provisional syn.unit.w]} unit]} {
        return -code error -errorcode [list RATESIZER REPORT $report] "$need, but $unit"
    }
    dict set sizes syn.unit.w [dict get $unit w]
    lappend report {*}[dict get $unit report]
    foreach row $table {
        lappend report [format "headroom %-8s %-3s %.3f V, margin %+.3f V" [dict get $row corner] [dict get $row row] \
            [dict get $row value] [dict get $row margin]]
    }
    set least [least $table]
    if {[dict get $least margin] < 0} {
        set message [format "%s, which the design cannot reach: at %.1f nA the headroom row %s at %s has a margin of %.3f V (%.3f V, where %s is needed)" \
            $need [expr {[dict get $least current] * 1e9}] [dict get $least row] [dict get $least corner] \
            [dict get $least margin] [dict get $least value] [dict get $least rule]]
        set others {}
        foreach row $table {
            if {[dict get $row margin] < 0 && $row ne $least} {
                lappend others [format "%s at %s %.3f V" [dict get $row row] [dict get $row corner] [dict get $row margin]]
            }
        }
        if {[llength $others]} {
            append message ", also negative: [join $others {, }]"
        }
        return -code error -errorcode [list RATESIZER REPORT $report] $message
    }
    return [dict create sizes $sizes report $report full_scale $current slowest $slowest models $models \
        unit_current [dict get $unit current]]
}

# the synapse's leg sweep at a corner, failing where the characterisation predates the synapse
proc size::leg {name corner} {
    if {![dict exists $corner leg]} {
        error "the characterisation has no synapse leg at $name, so it must be characterised again"
    }
    return [dict get $corner leg]
}

# V_DS of the synapse units at full weight, each unit carrying a fifteenth of the full scale
proc size::unit_drain {name corner full_scale} {
    variable unit_count
    set leg [leg $name $corner]
    return [lookup "the synapse units' drain at $name" [dict get $leg currents] [dict get $leg vds] \
        [expr {$full_scale / $unit_count}]]
}

# standard deviation of the worst code's deviation from the best-fit line of codes 1 to 15, in units of
# one unit's sigma over the full weight, for legs of 1, 2, 4 and 8 independent units
proc size::code_spread {} {
    variable unit_count
    set codes {}
    for {set code 1} {$code <= $unit_count} {incr code} {
        lappend codes $code
    }
    set mean [expr {[tcl::mathop::+ {*}$codes] / double([llength $codes])}]
    set sxx 0.0
    foreach code $codes {
        set sxx [expr {$sxx + ($code - $mean) ** 2}]
    }

    # each leg's share of a code's residual once the line through the means is taken off
    set worst {0.0 0}
    foreach code $codes {
        set variance 0.0
        for {set k 0} {$k < 4} {incr k} {
            set residual [expr {($code >> $k) & 1}]
            foreach other $codes {
                set weight [expr {1.0 / [llength $codes] + ($code - $mean) * ($other - $mean) / $sxx}]
                set residual [expr {$residual - $weight * (($other >> $k) & 1)}]
            }
            set variance [expr {$variance + (1 << $k) * $residual ** 2}]
        }
        set spread [expr {sqrt($variance) / $unit_count}]
        if {$spread > [lindex $worst 0]} {
            set worst [list $spread $code]
        }
    }
    return $worst
}

# the kit's threshold mismatch of nfet_01v8, sigma(Vth) times sqrt(W L), in V um
proc size::kit_mismatch {} {
    set root [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
    set path [file join $root sky130A libs.tech ngspice parameters invariant.spice]
    if {![file readable $path]} {
        error "no mismatch parameters $path"
    }
    set chan [open $path r]
    set text [read $chan]
    close $chan
    if {![regexp {sky130_fd_pr__nfet_01v8__vth0_slope\s*=\s*(\S+)} $text -> slope] || ![string is double -strict $slope] || !($slope > 0)} {
        error "$path: no sky130_fd_pr__nfet_01v8__vth0_slope"
    }
    return $slope
}

# the least n*VT of the unit over its sweep at any corner: dV_GS / d ln I, which is least in deepest weak
# inversion and sets the largest current mismatch for a given threshold mismatch
proc size::unit_slope {corners} {
    set least {}
    dict for {name corner} $corners {
        set leg [leg $name $corner]
        set currents [dict get $leg currents]
        set volts [dict get $leg vgs]
        for {set i 1} {$i < [llength $currents]} {incr i} {
            set slope [expr {([lindex $volts $i] - [lindex $volts $i-1]) / log([lindex $currents $i] / [lindex $currents $i-1])}]
            if {!($slope > 0)} {
                error "the synapse unit's gate does not rise with its current at $name"
            }
            if {$least eq {} || $slope < [lindex $least 0]} {
                set least [list $slope $name]
            }
        }
    }
    return $least
}

# unit width at the chosen length, the wider of the matching budget's and weak inversion's, with report lines
proc size::synapse {corners full_scale length characterised} {
    variable unit_count
    variable weight_linearity
    variable linearity_share
    variable sigmas
    set current [expr {$full_scale / $unit_count}]
    lassign [code_spread] spread code
    lassign [unit_slope $corners] slope steepest
    set pelgrom [kit_mismatch]
    set budget [expr {$linearity_share * $weight_linearity / 100.0}]
    set sigma_unit [expr {$budget / ($sigmas * $spread)}]
    set area [expr {($pelgrom / ($sigma_unit * $slope)) ** 2}]
    set width [characterise::unit_width $length $current $area]
    set matched [expr {$area / $length}]
    set weak [expr {$length * $current / $characterise::weak_inversion}]

    set report {}
    lappend report [format "synapse unit %.2f nA (full scale / %d), W/L %s/%s um, the wider of %.2f um for matching and %.2f um for weak inversion at %.0f nA per square" \
        [expr {$current * 1e9}] $unit_count $width $length $matched $weak [expr {$characterise::weak_inversion * 1e9}]]
    lappend report [format "synapse matching: code %d strays from the best-fit line by %.3f sigma_u of full weight, so %.2f%% at %.0f sigma (%.0f%% of weight_linearity's %.1f%%) allows sigma_u %.2f%%, which the kit's %.3f mV um (Pelgrom) over n*VT of %.1f mV (%s) gives on %.2f um2" \
        $code $spread [expr {$budget * 100}] $sigmas [expr {$linearity_share * 100}] $weight_linearity [expr {$sigma_unit * 100}] [expr {$pelgrom * 1e3}] [expr {$slope * 1e3}] $steepest $area]

    # the legs were characterised with units of another width, so the mirror's ratio is read at the
    # current density of the chosen unit
    set matched_current [expr {$current * $characterised / $width}]
    dict for {name corner} $corners {
        set leg [leg $name $corner]
        set currents [dict get $leg currents]
        set ratio [lookup "the synapse's full weight at $name" $currents [dict get $leg ratio] $matched_current]
        set off [lookup "the synapse's weight 0 at $name" $currents [dict get $leg off] $current]
        lappend report [format "synapse %-8s full weight %.3f of %d units, weight 0 sinks %.1f pA" \
            $name $ratio $unit_count [expr {$off * 1e12}]]
    }
    return [dict create w $width current $current area $area report $report]
}
