# input loop check: phase margin on the schematic, step on the extracted neuron
source [file join [file dirname [file normalize [info script]]] study.tcl]

namespace eval loopcheck {
    variable min_margin 45.0
    variable max_overshoot 10.0
    variable corners {tt ss_cold ff_hot}
    variable codes {1 8 15}
}

# the control lines that set a weight code's bits and measure the loop there, one block per code
proc loopcheck::code_blocks {codes} {
    set lines {}
    foreach code $codes {
        if {![string is integer -strict $code] || $code < 1 || $code > 15} {
            error "weight code '$code' is not one of 1 to 15"
        }
        for {set k 0} {$k < 4} {incr k} {
            lappend lines "alter vb$k dc=[expr {($code >> $k) & 1}]"
        }
        lappend lines "ac dec 20 1 1e9" \
            "let loop = -v(xdut.xconv.cg) / v(xdut.xconv.cgx)" \
            "let loop_db = db(loop)" \
            "let loop_deg = 180 * cph(loop) / pi" \
            "meas ac unity when loop_db=0 fall=1" \
            "meas ac phase find loop_deg at=unity" \
            "let margin = 180 + phase" \
            "echo \"point current = code$code\"" \
            "print unity" \
            "print margin"
    }
    return [join $lines \n]
}

# every failing point of {corner {point {key value ...}}} results, with the least margin found
proc loopcheck::judge_margins {results points} {
    variable min_margin
    if {[llength $points] == 0} {
        error "no input point to judge"
    }
    set failures {}
    set least {}
    dict for {corner values} $results {
        foreach point $points {
            if {![dict exists $values $point margin]} {
                lappend failures "$corner $point: no phase margin was measured"
                continue
            }
            set margin [dict get $values $point margin]
            if {![numbers::finite $margin]} {
                lappend failures "$corner $point: phase margin '$margin' is not a finite number"
                continue
            }
            if {$least eq {} || $margin < [lindex $least 2]} {
                set least [list $corner $point $margin]
            }
            if {$margin < $min_margin} {
                lappend failures "$corner $point: phase margin $margin degrees, under $min_margin"
            }
        }
    }
    return [list $failures $least]
}

proc loopcheck::judge_step {results} {
    variable max_overshoot
    set failures {}
    set worst {}
    dict for {corner values} $results {
        if {![dict exists $values {} overshoot_pct]} {
            lappend failures "$corner: no overshoot was measured"
            continue
        }
        set overshoot [dict get $values {} overshoot_pct]
        if {![numbers::finite $overshoot]} {
            lappend failures "$corner: step overshoot '$overshoot' is not a finite number"
            continue
        }
        if {$worst eq {} || $overshoot > [lindex $worst 1]} {
            set worst [list $corner $overshoot]
        }
        if {$overshoot > $max_overshoot} {
            lappend failures "$corner: the step overshoots by $overshoot %, over $max_overshoot"
        }
    }
    return [list $failures $worst]
}

proc loopcheck::main {} {
    variable corners
    variable codes
    set root $study::root
    set all [study::corners [file join $root signoff neuron.limits.toml]]
    set chosen [dict filter $all script {name value} {expr {$name in $::loopcheck::corners}}]
    if {[dict size $chosen] != [llength $corners]} {
        error "the limits file lacks one of the corners $corners"
    }
    set values [study::points [file join $root build sizer predict.tcl]]
    set loop [study::run [file join $root benches study loop.sp] $chosen \
        [file join $root build spice lif_neuron.spice] {{XC1 D1 CG IIN VSS} {XC1 D1 CGX IIN VSS}} $values]
    set row [file join $root build spice lif_row.spice]
    set unit [study::unit_current [file join $root build sizer sizes.tcl]]
    set synapse [study::run [file join $root benches study loop_row.sp] $chosen $row \
        {{XC1 D1 CG IIN VSS} {XC1 D1 CGX IIN VSS}} [dict create unit $unit codes [code_blocks $codes]]]
    set step [study::run [file join $root benches study step.sp] $chosen \
        [file join $root build extracted lif_neuron.spice] {} $values]
    lassign [judge_margins $loop [dict get $values points]] loop_failures least
    lassign [judge_margins $synapse [lmap code $codes {format code%d $code}]] code_failures code_least
    lappend loop_failures {*}$code_failures
    if {$code_least ne {}} {
        puts "loop: least phase margin fed by the synapse [format %.1f [lindex $code_least 2]] degrees at [lindex $code_least 0], [lindex $code_least 1]"
        if {$least eq {} || [lindex $code_least 2] < [lindex $least 2]} {
            set least $code_least
        }
    }
    lassign [judge_step $step] step_failures worst
    foreach line [concat $loop_failures $step_failures] {
        puts "loop: $line"
    }
    if {$least ne {}} {
        puts "loop: least phase margin [format %.1f [lindex $least 2]] degrees at [lindex $least 0], [lindex $least 1]"
    }
    if {$worst ne {}} {
        puts "loop: largest step overshoot [format %.2f [lindex $worst 1]] % at [lindex $worst 0]"
    }
    return [expr {[llength $loop_failures] + [llength $step_failures] == 0}]
}

if {[info script] eq $::argv0} {
    if {[catch {loopcheck::main} passed]} {
        puts "loop: FAIL, $passed"
        exit 1
    }
    puts "loop: [expr {$passed ? "PASS" : "FAIL"}]"
    exit [expr {!$passed}]
}
