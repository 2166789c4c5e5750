# input loop check: phase margin on the schematic, step on the extracted neuron
source [file join [file dirname [file normalize [info script]]] study.tcl]

namespace eval loopcheck {
    variable min_margin 45.0
    variable max_overshoot 10.0
    variable corners {tt ss_cold ff_hot}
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
    set root $study::root
    set all [study::corners [file join $root signoff neuron.limits.toml]]
    set chosen [dict filter $all script {name value} {expr {$name in $::loopcheck::corners}}]
    if {[dict size $chosen] != [llength $corners]} {
        error "the limits file lacks one of the corners $corners"
    }
    set values [study::points [file join $root build sizer predict.tcl]]
    set loop [study::run [file join $root benches study loop.sp] $chosen \
        [file join $root build spice lif_neuron.spice] {{XC1 D1 CG IIN VSS} {XC1 D1 CGX IIN VSS}} $values]
    set step [study::run [file join $root benches study step.sp] $chosen \
        [file join $root build extracted lif_neuron.spice] {} $values]
    lassign [judge_margins $loop [dict get $values points]] loop_failures least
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
