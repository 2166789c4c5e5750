source [file join [file dirname [file normalize [info script]]] numbers.tcl]

namespace eval fit {
    # the first-cut stacks keep to their lines within 2 mV from 1 nA to 100 nA at every corner, so a residual
    # of twice that means a unit leaving weak inversion or a broken sweep
    variable eta_bound_mv 4.0

    # clean transients fit within 1% at every corner, while a crossing that moves with the current or periods
    # scattered by a loose tolerance raise the residual past 3%
    variable exponential_bound_pct 2.0

    variable k2_range {0.1 1000.0}
}

proc fit::Numbers {what values} {
    foreach value $values {
        if {![numbers::finite $value]} {
            error "$what: '$value' is not a finite number"
        }
    }
}

proc fit::Pairs {what xs ys least} {
    if {[llength $xs] != [llength $ys]} {
        error "$what: [llength $xs] abscissae against [llength $ys] values"
    }
    if {[llength $xs] < $least} {
        error "$what: [llength $xs] points, at least $least are needed"
    }
    Numbers $what $xs
    Numbers $what $ys
}

# least-squares line through the points, as {slope intercept rms residual}
proc fit::line {xs ys} {
    Pairs "line fit" $xs $ys 2
    set count [llength $xs]
    set mean_x 0.0
    set mean_y 0.0
    foreach x $xs y $ys {
        set mean_x [expr {$mean_x + $x}]
        set mean_y [expr {$mean_y + $y}]
    }
    set mean_x [expr {$mean_x / $count}]
    set mean_y [expr {$mean_y / $count}]
    set sxx 0.0
    set sxy 0.0
    foreach x $xs y $ys {
        set sxx [expr {$sxx + ($x - $mean_x) ** 2}]
        set sxy [expr {$sxy + ($x - $mean_x) * ($y - $mean_y)}]
    }
    if {$sxx <= 0} {
        error "line fit: every abscissa is the same"
    }
    set slope [expr {$sxy / $sxx}]
    set intercept [expr {$mean_y - $slope * $mean_x}]
    set squares 0.0
    foreach x $xs y $ys {
        set squares [expr {$squares + ($y - $slope * $x - $intercept) ** 2}]
    }
    return [list $slope $intercept [expr {sqrt($squares / $count)}]]
}

# slope factor of an n-high stack from its top voltage against current, as {eta E residual_mv R}
proc fit::eta {currents volts height vt} {
    variable eta_bound_mv
    Pairs "eta fit" $currents $volts 4
    Numbers "eta fit" [list $height $vt]
    if {$height < 1 || $vt <= 0} {
        error "eta fit: height $height and VT $vt must both be positive"
    }
    set logs {}
    foreach current $currents {
        if {$current <= 0} {
            error "eta fit: current $current is not positive"
        }
        lappend logs [expr {log($current)}]
    }
    lassign [line $logs $volts] slope intercept rms
    set residual [expr {$rms * 1e3}]
    if {$residual > $eta_bound_mv} {
        error [format "eta fit: residual %.2f mV of the %d-high stack exceeds %.1f mV" $residual $height $eta_bound_mv]
    }
    return [list eta [expr {$slope / ($height * $vt)}] residual_mv $residual]
}

# K1 and K3 for a given K2 by least squares weighted by 1/f^2, so that relative errors count alike
# exponentials are taken from the highest voltage down, which keeps them below 1
proc fit::Linear {volts rates k2} {
    set top [tcl::mathfunc::max {*}$volts]
    set sw 0.0
    set se 0.0
    set sf 0.0
    foreach v $volts f $rates {
        set w [expr {1.0 / ($f * $f)}]
        set e [expr {exp($k2 * ($v - $top))}]
        set sw [expr {$sw + $w}]
        set se [expr {$se + $w * $e}]
        set sf [expr {$sf + $w * $f}]
    }
    set mean_e [expr {$se / $sw}]
    set mean_f [expr {$sf / $sw}]
    set see 0.0
    set sef 0.0
    foreach v $volts f $rates {
        set w [expr {1.0 / ($f * $f)}]
        set e [expr {exp($k2 * ($v - $top)) - $mean_e}]
        set see [expr {$see + $w * $e * $e}]
        set sef [expr {$sef + $w * $e * ($f - $mean_f)}]
    }
    if {$see <= 0} {
        return {}
    }
    set scaled [expr {$sef / $see}]
    set k3 [expr {$mean_f - $scaled * $mean_e}]
    set squares 0.0
    foreach v $volts f $rates {
        set model [expr {$scaled * exp($k2 * ($v - $top)) + $k3}]
        set squares [expr {$squares + (($model - $f) / $f) ** 2}]
    }
    set residual [expr {100.0 * sqrt($squares / [llength $volts])}]
    return [list [expr {$scaled * exp(-$k2 * $top)}] $k3 $residual]
}

proc fit::Residual {volts rates k2} {
    set result [Linear $volts $rates $k2]
    if {$result eq {}} {
        return Inf
    }
    return [lindex $result 2]
}

# f = K1*exp(K2*V) + K3, as {k1 K1 k2 K2 k3 K3 residual_pct R}
# K2 is scanned on a log grid, then refined by golden section inside the best grid step
proc fit::exponential {volts rates} {
    variable exponential_bound_pct
    variable k2_range
    Pairs "exponential fit" $volts $rates 4
    foreach f $rates {
        if {$f <= 0} {
            error "exponential fit: rate $f is not positive"
        }
    }
    if {[tcl::mathfunc::max {*}$volts] - [tcl::mathfunc::min {*}$volts] <= 0} {
        error "exponential fit: every voltage is the same"
    }

    lassign $k2_range low high
    set steps 200
    set ratio [expr {($high / $low) ** (1.0 / $steps)}]
    set grid {}
    set best 0
    set best_residual Inf
    for {set i 0} {$i <= $steps} {incr i} {
        set k2 [expr {$low * $ratio ** $i}]
        lappend grid $k2
        set residual [Residual $volts $rates $k2]
        if {$residual < $best_residual} {
            set best $i
            set best_residual $residual
        }
    }
    if {$best == 0 || $best == $steps} {
        error [format "exponential fit: the best K2 lies at the end of its range %g to %g /V" $low $high]
    }

    set a [lindex $grid [expr {$best - 1}]]
    set b [lindex $grid [expr {$best + 1}]]
    set golden [expr {(sqrt(5.0) - 1.0) / 2.0}]
    set c [expr {$b - $golden * ($b - $a)}]
    set d [expr {$a + $golden * ($b - $a)}]
    set fc [Residual $volts $rates $c]
    set fd [Residual $volts $rates $d]
    while {$b - $a > 1e-9 * $b} {
        if {$fc < $fd} {
            set b $d
            set d $c
            set fd $fc
            set c [expr {$b - $golden * ($b - $a)}]
            set fc [Residual $volts $rates $c]
        } else {
            set a $c
            set c $d
            set fc $fd
            set d [expr {$a + $golden * ($b - $a)}]
            set fd [Residual $volts $rates $d]
        }
    }
    set k2 [expr {($a + $b) / 2.0}]
    lassign [Linear $volts $rates $k2] k1 k3 residual
    if {$residual > $exponential_bound_pct} {
        error [format "exponential fit: residual %.2f%% exceeds %.1f%%" $residual $exponential_bound_pct]
    }
    return [list k1 $k1 k2 $k2 k3 $k3 residual_pct $residual]
}
