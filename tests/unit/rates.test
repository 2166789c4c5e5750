package require tcltest
namespace import ::tcltest::*
source benches/rates.tcl

# ten currents to 60 nA
proc currents {} {
    set result {}
    for {set k 1} {$k <= 10} {incr k} {
        lappend result [expr {6e-9 * $k}]
    }
    return $result
}

# rates on a line through 1 MHz at full scale, with offsets at some points
proc bent {offsets} {
    set result {}
    for {set k 1} {$k <= 10} {incr k} {
        set offset [expr {[dict exists $offsets $k] ? [dict get $offsets $k] : 0.0}]
        lappend result [expr {1e5 * $k + $offset}]
    }
    return $result
}

# offsets of +size -size -size +size on four neighbouring points leave the least-squares line where it was
proc bend {first size} {
    return [dict create $first $size [expr {$first + 1}] [expr {-$size}] [expr {$first + 2}] [expr {-$size}] [expr {$first + 3}] $size]
}

proc deviation_of {rates} {
    format %.3f [rates::deviation [currents] $rates 60e-9]
}

test rates-linear {exactly linear rates deviate by nothing} -body {
    deviation_of [bent {}]
} -result 0.000

test rates-linear-offset {a line with an offset deviates by nothing} -body {
    set rates {}
    foreach rate [bent {}] {
        lappend rates [expr {$rate + 2e5}]
    }
    deviation_of $rates
} -result 0.000

test rates-line {the fitted line of a bent set is the straight one} -body {
    lassign [rates::line [currents] [bent [bend 1 3e4]]] offset slope
    list [expr {abs($offset) < 1e-6}] [format %.6g $slope]
} -result {1 1.66667e+13}

# 50.1 kHz off a line that reads 1 MHz at full scale is 5.01%
test rates-past-limit {a bend of 50.1 kHz reads 5.010%} -body {
    deviation_of [bent [bend 1 50.1e3]]
} -result 5.010

test rates-inside-limit {a bend of 49.9 kHz reads 4.990%} -body {
    deviation_of [bent [bend 1 49.9e3]]
} -result 4.990

test rates-largest-first {the larger of two bends is picked when it comes first} -body {
    deviation_of [bent [dict merge [bend 1 30e3] [bend 7 20e3]]]
} -result 3.000

test rates-largest-last {the larger of two bends is picked when it comes last} -body {
    deviation_of [bent [dict merge [bend 1 20e3] [bend 7 30e3]]]
} -result 3.000

test rates-zero-point {a point without two complete spikes gives 100} -body {
    set rates [bent {}]
    lset rates 4 0.0
    deviation_of $rates
} -result 100.000

test rates-zero-first {a zero rate at the lowest current gives 100} -body {
    set rates [bent {}]
    lset rates 0 0.0
    deviation_of $rates
} -result 100.000

test rates-short {a line through one point fails} -body {
    rates::line 6e-9 1e5
} -returnCodes error -match glob -result {a line needs two or more points*}

test rates-error-under {a rate 10% under the prediction is a 10% error} -body {
    format %.3f [rates::error_pct 0.9e6 1e6]
} -result 10.000

test rates-error-over {a rate 10% over the prediction is a 10% error} -body {
    format %.3f [rates::error_pct 1.1e6 1e6]
} -result 10.000

test rates-error-zero {a neuron that never fires is a 100% error} -body {
    format %.3f [rates::error_pct 0.0 1e6]
} -result 100.000

test rates-error-prediction {a predicted rate of zero fails} -body {
    rates::error_pct 1e6 0.0
} -returnCodes error -match glob -result {*not a positive number}

test rates-window {four predicted periods at full scale} -body {
    set prediction [predict::load tests/cases/predict_small.tcl]
    format %.4g [rates::window [rates::model $prediction tt] 60e-9]
} -result 3.077e-06

test rates-window-leak {a current below the leak has no window} -body {
    set prediction [predict::load tests/cases/predict_small.tcl]
    rates::window [rates::model $prediction tt] 0.2e-9
} -returnCodes error -match glob -result {*gives no spikes*}

test rates-unknown-corner {a corner the prediction lacks fails} -body {
    rates::model [predict::load tests/cases/predict_small.tcl] ss_hot
} -returnCodes error -result {the prediction has no corner ss_hot}

test rates-missing {a missing prediction fails} -body {
    predict::load tests/cases/no_such_prediction.tcl
} -returnCodes error -match glob -result {no prediction file*}

test rates-garbled {a prediction with a garbled number fails} -body {
    predict::load tests/cases/predict_garbled.tcl
} -returnCodes error -match glob -result {*corner tt has no number for c_mem}

test rates-truncated {a prediction cut off inside its dict fails} -body {
    predict::load tests/cases/predict_truncated.tcl
} -returnCodes error -match glob -result {prediction file*}

test rates-deck {a deck includes the header and netlist, starts MEM at the supply and runs one thread} -setup {
    set folder [makeDirectory deck_point]
    set saved [array get ::env SIGNOFF_*]
    set ::env(SIGNOFF_HEADER) /corner/header.spice
    set ::env(SIGNOFF_NETLIST) /corner/cells.spice
} -body {
    rates::deck $folder 6e-8 3.077e-6
    set chan [open [file join $folder run.sp] r]
    set lines [split [read $chan] \n]
    close $chan
    lmap line {{.include /corner/header.spice} {.include /corner/cells.spice} {IIN iin 0 6e-08} {.ic v(xdut.mem)={vdd}} {set num_threads=1} {.option trtol=1} {tran 3.846e-10 3.077e-06}} {
        expr {$line in $lines}
    }
} -cleanup {
    array unset ::env SIGNOFF_*
    array set ::env $saved
    removeDirectory deck_point
} -result {1 1 1 1 1 1 1}

# SPIKE samples 1 ns apart at 1.8 V, the last pulse still high at the end
proc tail {high_samples} {
    set time {}
    set spike {}
    for {set i 0} {$i < 100} {incr i} {
        lappend time [expr {$i * 1e-9}]
        lappend spike [expr {$i >= 100 - $high_samples ? 1.8 : 0.0}]
    }
    set flat [lrepeat 100 1.8]
    return [list $time $flat $spike $flat]
}

test rates-trim-cut {a pulse the window cut off after 5 ns is left out} -body {
    lassign [rates::trim {*}[tail 5]] time mem spike vdd
    list [llength $time] [lindex $spike end]
} -result {95 0.0}

test rates-trim-stuck {a pulse high for 25 ns at the end is kept} -body {
    lassign [rates::trim {*}[tail 25]] time mem spike vdd
    list [llength $time] [lindex $spike end]
} -result {100 1.8}

test rates-trim-low {a window that ends low is kept whole} -body {
    llength [lindex [rates::trim {*}[tail 0]] 0]
} -result 100

proc run_folder {log waveform} {
    set folder [makeDirectory run_point]
    makeFile $log run.log $folder
    if {$waveform ne ""} {
        makeFile $waveform rate.txt $folder
    }
    return $folder
}

test rates-check-error {an ngspice error line fails the run} -body {
    rates::check [run_folder "Circuit: lif\nError: unknown subckt: xdut\n" "0 1.8 0 0 0 1.8"]
} -cleanup {
    removeDirectory run_point
} -result {Error: unknown subckt: xdut}

test rates-check-timestep {a timestep failure fails the run} -body {
    rates::check [run_folder "doAnalyses: TRAN:  Timestep too small\n" "0 1.8 0 0 0 1.8"]
} -cleanup {
    removeDirectory run_point
} -result {doAnalyses: TRAN:  Timestep too small}

test rates-check-waveform {a clean log without a waveform fails the run} -body {
    rates::check [run_folder "Circuit: lif\n" ""]
} -cleanup {
    removeDirectory run_point
} -result {no waveform rate.txt}

test rates-check-clean {a clean log with a waveform passes} -body {
    rates::check [run_folder "Circuit: lif\n" "0 1.8 0 0 0 1.8"]
} -cleanup {
    removeDirectory run_point
} -result {}

# the command fails on its inputs before it simulates anything
proc command {prediction corner} {
    set folder [makeDirectory command_point]
    set status [catch {
        exec env SIZER_PREDICT=$prediction SIGNOFF_CORNER=$corner SIGNOFF_DIR=$folder \
            SIGNOFF_HEADER=/corner/header.spice SIGNOFF_NETLIST=/corner/cells.spice \
            tclsh benches/rates.tcl linearity
    } text]
    set made [glob -nocomplain -directory $folder *]
    removeDirectory command_point
    list $status $text $made
}

test rates-command-missing {the command fails on a missing prediction} -body {
    command tests/cases/no_such_prediction.tcl tt
} -result {1 {rates: no prediction file tests/cases/no_such_prediction.tcl} {}}

test rates-command-garbled {the command fails on a garbled prediction} -body {
    command tests/cases/predict_garbled.tcl tt
} -match glob -result {1 {rates: prediction file tests/cases/predict_garbled.tcl: corner tt has no number for c_mem} {}}

test rates-command-corner {the command fails on a corner the prediction lacks} -body {
    command tests/cases/predict_small.tcl ss_hot
} -result {1 {rates: the prediction has no corner ss_hot} {}}

test rates-command-bench {the command fails on an unknown bench} -body {
    set folder [makeDirectory command_point]
    set status [catch {
        exec env SIZER_PREDICT=tests/cases/predict_small.tcl SIGNOFF_CORNER=tt SIGNOFF_DIR=$folder \
            SIGNOFF_HEADER=/corner/header.spice SIGNOFF_NETLIST=/corner/cells.spice \
            tclsh benches/rates.tcl range
    } text]
    removeDirectory command_point
    list $status $text
} -result {1 {rates: usage: tclsh benches/rates.tcl rate|linearity|accuracy}}

cleanupTests
