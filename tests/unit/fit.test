package require tcltest
namespace import ::tcltest::*
source sizer/lib/fit.tcl

# sweep of an n-high stack with slope n*eta*VT against ln I, and a small ripple about the line
proc sweep {height eta vt {ripple 0.0005}} {
    set currents {}
    set volts {}
    for {set i 0} {$i <= 12} {incr i} {
        set current [expr {1e-9 * 10 ** ($i / 6.0)}]
        lappend currents $current
        lappend volts [expr {0.4 + $height * $eta * $vt * log($current / 1e-9) + $ripple * sin($i)}]
    }
    return [list $currents $volts]
}

proc rates {k1 k2 k3 volts} {
    lmap v $volts {expr {$k1 * exp($k2 * $v) + $k3}}
}

test fit-line {a line through exact points} -body {
    lassign [fit::line {0 1 2 3} {1 3 5 7}] slope intercept rms
    format "%.6f %.6f %.6f" $slope $intercept $rms
} -result {2.000000 1.000000 0.000000}

test fit-line-flat {a line over one abscissa fails} -body {
    fit::line {2 2 2} {1 2 3}
} -returnCodes error -match glob -result {*every abscissa is the same}

test fit-eta-known {a 3-high sweep of eta 1.5 returns 1.5 within 1%} -body {
    lassign [sweep 3 1.5 0.025865] currents volts
    set eta [dict get [fit::eta $currents $volts 3 0.025865] eta]
    expr {abs($eta / 1.5 - 1) < 0.01}
} -result 1

test fit-eta-residual-mv {the residual is given in mV} -body {
    lassign [sweep 2 1.4 0.025865 0.001] currents volts
    set residual [dict get [fit::eta $currents $volts 2 0.025865] residual_mv]
    expr {$residual > 0.3 && $residual < 1.0}
} -result 1

test fit-eta-three-points {three points are refused} -body {
    lassign [sweep 1 1.3 0.025865] currents volts
    fit::eta [lrange $currents 0 2] [lrange $volts 0 2] 1 0.025865
} -returnCodes error -match glob -result {*3 points, at least 4*}

test fit-eta-zero-current {a current of zero is refused} -body {
    lassign [sweep 1 1.3 0.025865] currents volts
    fit::eta [lreplace $currents 0 0 0] $volts 1 0.025865
} -returnCodes error -match glob -result {*current 0 is not positive}

test fit-eta-garbled {a garbled voltage is refused} -body {
    lassign [sweep 1 1.3 0.025865] currents volts
    fit::eta $currents [lreplace $volts 4 4 0.3x] 1 0.025865
} -returnCodes error -match glob -result {*'0.3x' is not a finite number}

test fit-eta-nan {a voltage of nan is refused} -body {
    lassign [sweep 1 1.3 0.025865] currents volts
    fit::eta $currents [lreplace $volts 4 4 nan] 1 0.025865
} -returnCodes error -match glob -result {*'nan' is not a finite number}

test fit-eta-unequal {unequal lists are refused} -body {
    lassign [sweep 1 1.3 0.025865] currents volts
    fit::eta $currents [lrange $volts 1 end] 1 0.025865
} -returnCodes error -match glob -result {*13 abscissae against 12 values}

test fit-eta-bent {a sweep bent past the bound is refused} -body {
    lassign [sweep 3 1.5 0.025865 0.01] currents volts
    fit::eta $currents $volts 3 0.025865
} -returnCodes error -match glob -result {*residual * mV of the 3-high stack exceeds*}

test fit-exponential-known {K2 of 7.3 /V comes back within 1% with K3 non-zero} -body {
    set volts {0.75 0.82 0.89 0.95 1.02 1.09 1.16}
    set fitted [fit::exponential $volts [rates 290.0 7.3 -2.0e4 $volts]]
    list [expr {abs([dict get $fitted k2] / 7.3 - 1) < 0.01}] [expr {abs([dict get $fitted k3] / -2.0e4 - 1) < 0.01}]
} -result {1 1}

test fit-exponential-scatter {K2 within 1% from rates scattered by 0.3%} -body {
    set volts {0.39 0.47 0.55 0.64 0.72 0.80 0.88}
    set scatter {0.003 -0.003 0.002 -0.002 0.003 -0.001 0.002}
    set clean [rates 8400.0 6.9 -1.2e4 $volts]
    set noisy [lmap f $clean s $scatter {expr {$f * (1 + $s)}}]
    set k2 [dict get [fit::exponential $volts $noisy] k2]
    expr {abs($k2 / 6.9 - 1) < 0.01}
} -result 1

test fit-exponential-three-points {three points are refused} -body {
    fit::exponential {0.8 0.9 1.0} [rates 290.0 7.3 -2.0e4 {0.8 0.9 1.0}]
} -returnCodes error -match glob -result {*3 points, at least 4*}

test fit-exponential-garbled {a garbled rate is refused} -body {
    fit::exponential {0.8 0.9 1.0 1.1} {1e5 2e5 x 8e5}
} -returnCodes error -match glob -result {*'x' is not a finite number}

test fit-exponential-negative {a rate of zero is refused} -body {
    fit::exponential {0.8 0.9 1.0 1.1} {1e5 2e5 0 8e5}
} -returnCodes error -match glob -result {*rate 0 is not positive}

test fit-exponential-bent {rates that leave the exponential are refused} -body {
    set volts {0.97 1.02 1.07 1.13 1.18 1.23 1.29}
    fit::exponential $volts {146323 286690 533899 973115 1.76027e6 3.31123e6 1.1204e7}
} -returnCodes error -match glob -result {*residual * exceeds 2.0%}

cleanupTests
