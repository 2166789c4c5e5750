package require tcltest
namespace import ::tcltest::*
set argv0 tests
source benches/study/loopcheck.tcl

proc margins {values} {
    set result [dict create]
    foreach {corner point margin} $values {
        dict set result $corner $point margin $margin
    }
    return $result
}

set points {4n 6n 32n 60n}

proc full {corner margin} {
    return [list $corner 4n $margin $corner 6n 70 $corner 32n 70 $corner 60n 70]
}

test loop-no-points {no input point is never a pass} -body {
    loopcheck::judge_margins [margins [full tt 70]] {}
} -returnCodes error -result {no input point to judge}

test loop-margin-inside {45.1 degrees passes} -body {
    lindex [loopcheck::judge_margins [margins [full tt 45.1]] $points] 0
} -result {}

test loop-margin-outside {44.9 degrees fails} -body {
    llength [lindex [loopcheck::judge_margins [margins [full tt 44.9]] $points] 0]
} -result 1

test loop-least-first {the least margin is found when it comes first} -body {
    lindex [loopcheck::judge_margins [margins [concat [full ss_cold 50] [full ff_hot 60]]] $points] 1
} -result {ss_cold 4n 50}

test loop-least-last {the least margin is found when it comes last} -body {
    lindex [loopcheck::judge_margins [margins [concat [full ff_hot 60] [full ss_cold 50]]] $points] 1
} -result {ss_cold 4n 50}

test loop-margin-missing {a point without a margin fails} -body {
    set values [margins [full tt 70]]
    dict unset values tt 32n
    lindex [loopcheck::judge_margins $values $points] 0
} -result {{tt 32n: no phase margin was measured}}

test loop-margin-nan-after {a nan margin after a real one fails} -body {
    lindex [loopcheck::judge_margins [margins [concat [full ss_cold 50] [full ff_hot nan]]] $points] 0
} -result {{ff_hot 4n: phase margin 'nan' is not a finite number}}

test loop-margin-nan-first {a nan margin before a real one fails and leaves the least margin real} -body {
    loopcheck::judge_margins [margins [concat [full ff_hot NaN] [full ss_cold 50]]] $points
} -result {{{ff_hot 4n: phase margin 'NaN' is not a finite number}} {ss_cold 4n 50}}

test loop-margin-inf {an infinite margin fails} -body {
    lindex [loopcheck::judge_margins [margins [full tt inf]] $points] 0
} -result {{tt 4n: phase margin 'inf' is not a finite number}}

proc steps {values} {
    set result [dict create]
    foreach {corner overshoot} $values {
        dict set result $corner {} overshoot_pct $overshoot
    }
    return $result
}

test loop-step-inside {9.9 % passes} -body {
    lindex [loopcheck::judge_step [steps {tt 9.9}]] 0
} -result {}

test loop-step-outside {10.1 % fails} -body {
    llength [lindex [loopcheck::judge_step [steps {tt 10.1}]] 0]
} -result 1

test loop-step-worst-first {the largest overshoot is found when it comes first} -body {
    lindex [loopcheck::judge_step [steps {ff_hot 3 tt 1}]] 1
} -result {ff_hot 3}

test loop-step-worst-last {the largest overshoot is found when it comes last} -body {
    lindex [loopcheck::judge_step [steps {tt 1 ff_hot 3}]] 1
} -result {ff_hot 3}

test loop-step-missing {a corner without a step figure fails} -body {
    lindex [loopcheck::judge_step [dict create tt {}]] 0
} -result {{tt: no overshoot was measured}}

test loop-step-nan {a nan overshoot after a real one fails} -body {
    lindex [loopcheck::judge_step [steps {tt 1 ff_hot nan}]] 0
} -result {{ff_hot: step overshoot 'nan' is not a finite number}}

test loop-step-inf {an infinite overshoot fails} -body {
    lindex [loopcheck::judge_step [steps {tt -inf}]] 0
} -result {{tt: step overshoot '-inf' is not a finite number}}

test study-nan {a log with a nan margin fails} -body {
    study::figures [makeFile "point current = 4n\nmargin = 67\npoint current = 6n\nmargin = nan\n" nan.log] 0
} -returnCodes error -match glob -result {*margin = nan is not a finite number}

test study-inf {a log with an inf overshoot fails} -body {
    study::figures [makeFile "overshoot_pct = inf\n" inf.log] 0
} -returnCodes error -match glob -result {*overshoot_pct = inf is not a finite number}

test study-garbled {a garbled figure in a log fails} -body {
    set log [makeFile "point current = 4n\nmargin = 6x7\n" garbled.log]
    study::figures $log 0
} -returnCodes error -match glob -result {*is not a finite number}

test study-error-line {a log with an ngspice error fails} -body {
    set log [makeFile "Error: no such vector xdut.pd\nmargin = 67\n" error.log]
    study::figures $log 0
} -returnCodes error -match glob -result {*Error: no such vector*}

test study-exit {a non-zero ngspice exit fails} -body {
    study::figures [makeFile "margin = 67\n" exit.log] 1
} -returnCodes error -match glob -result {ngspice exited 1*}

test study-missing-log {a missing log fails} -body {
    study::figures [file join [temporaryDirectory] none.log] 0
} -returnCodes error -match glob -result {no log*}

test study-corners {the locked corners are read} -body {
    dict keys [study::corners signoff/neuron.limits.toml]
} -result {tt ss_cold ff_hot fs_cold sf_cold fs_hot}

test study-corner-key {a corner without a temperature fails} -body {
    study::corners [makeFile "\[\[corner\]\]\nname = \"tt\"\nprocess = \"tt\"\nvdd = 1.8\n" notemp.toml]
} -returnCodes error -match glob -result {*a corner has no temp}

test study-corner-garbled {a garbled supply fails} -body {
    study::corners [makeFile "\[\[corner\]\]\nname = \"tt\"\nprocess = \"tt\"\nvdd = 1.8V\ntemp = 27\n" garbled.toml]
} -returnCodes error -match glob -result {*garbled supply*}

test loopcheck-code-bits {a weight code sets exactly its own bits} -body {
    lsearch -all -inline [split [loopcheck::code_blocks {8 5}] \n] {alter vb*}
} -result {{alter vb0 dc=0} {alter vb1 dc=0} {alter vb2 dc=0} {alter vb3 dc=1} {alter vb0 dc=1} {alter vb1 dc=0} {alter vb2 dc=1} {alter vb3 dc=0}}

test loopcheck-code-range {codes 0 and 16 and a word are refused} -body {
    list [catch {loopcheck::code_blocks {0}} a] [catch {loopcheck::code_blocks {16}} b] [catch {loopcheck::code_blocks {x}} c] $c
} -result {1 1 1 {weight code 'x' is not one of 1 to 15}}

test loopcheck-code-point {each code's block names its point so that the margins can be judged per code} -body {
    llength [lsearch -all [split [loopcheck::code_blocks {1 8 15}] \n] {echo "point current = code*"}]
} -result 3

test loopcheck-unit-missing {a sizes file with no unit current fails} -body {
    set path [makeFile "size N 3\n" no_unit.tcl]
    study::unit_current $path
} -returnCodes error -match glob -result {*gives no unit current}

test loopcheck-unit-garbled {a garbled unit current fails} -body {
    set path [makeFile "input unit_current 4.1e-9x\n" garbled_unit.tcl]
    study::unit_current $path
} -returnCodes error -match glob -result {*gives no unit current}

cleanupTests
