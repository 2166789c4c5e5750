package require tcltest
namespace import ::tcltest::*
foreach library {sizes corners size characterisation} {
    source sizer/lib/$library.tcl
}
source benches/rates.tcl

set cases [file join [pwd] tests cases model]
set work [makeDirectory model_work]
set library [file join $work lif_neuron.osdi]
set built [expr {![catch {exec openvaf --target_cpu generic models/lif_neuron.va -o $library 2>@1}]}]

# the bench's deck of one card from a case file, run in its own folder, as {rate log}
proc model_run {name current stop {parameters hand.spice} {card lif_neuron_tt}} {
    set folder [file join $::work $name]
    set saved [array get ::env SIGNOFF_HEADER]
    set ::env(SIGNOFF_HEADER) [file join $::cases header.spice]
    rates::model_deck $folder $current $stop $card [file join $::cases $parameters] $::library
    array unset ::env SIGNOFF_HEADER
    array set ::env $saved
    rates::simulate [list $folder]
    return [rates::counted_rate $folder]
}

test model-compiles {openvaf compiles the model} -body {
    set built
} -result 1

# 50 fF x 0.8 V / (40.5 nA - 0.5 nA) = 1000 ns, plus T_ref of 1 ns is 1001 ns, and 0.9 / 1001 ns is 899.10 kHz
test model-hand-rate {the model fires at the hand-computed 899.10 kHz within 0.5%} -body {
    set rate [model_run hand 40.5e-9 4.004e-6]
    expr {abs($rate / 899.10e3 - 1) < 0.005 ? "agrees" : "fires at [format %.2f [expr {$rate / 1e3}]] kHz"}
} -result agrees

test model-zero-input {the model never fires at zero input} -body {
    model_run zero 0 4.004e-6
} -result 0.0

test model-under-leak {the model never fires with an input under its leak} -body {
    model_run under 0.4e-9 4.004e-6
} -result 0.0

test model-missing-card {a deck whose card is not in the parameter file fails} -body {
    model_run missing 40.5e-9 4.004e-6 hand.spice lif_neuron_ss_cold
} -returnCodes error -match glob -result {*missing*run.log: Error on line*}

# four periods of 1001 ns at a gain of 0.9 are 4.449 us
test model-card-window {the model's window is four periods of its own card} -body {
    set card [dict get [model::load [file join $cases hand.spice]] tt]
    format %.4g [rates::card_window $card 40.5e-9]
} -result 4.449e-06

test model-card-window-leak {a current under the card's leak has no window} -body {
    rates::card_window [dict get [model::load [file join $cases hand.spice]] tt] 0.4e-9
} -returnCodes error -result {the model's card gives no spikes at 4e-10 A, so the window is undefined}

# rates of the neuron at five currents, 1 MHz at full scale, and the model's with offsets at some points
proc neuron_rates {} {
    return {1e5 3.25e5 5.5e5 7.75e5 1e6}
}

proc model_rates {offsets} {
    set result {}
    set k 0
    foreach rate [neuron_rates] {
        incr k
        lappend result [expr {$rate + ([dict exists $offsets $k] ? [dict get $offsets $k] : 0.0)}]
    }
    return $result
}

proc model_error {offsets} {
    format %.3f [rates::model_error [model_rates $offsets] [neuron_rates]]
}

test model-error-equal {a model that matches the neuron has no error} -body {
    model_error {}
} -result 0.000

test model-error-past {50.1 kHz over the neuron at 55% reads 5.010%} -body {
    model_error {3 50.1e3}
} -result 5.010

test model-error-inside {49.9 kHz over the neuron at 55% reads 4.990%} -body {
    model_error {3 49.9e3}
} -result 4.990

test model-error-under-past {50.1 kHz under the neuron at full scale reads 5.010%} -body {
    model_error {5 -50.1e3}
} -result 5.010

test model-error-largest-first {the larger of two differences is picked when it comes first} -body {
    model_error {1 30e3 4 -20e3}
} -result 3.000

test model-error-largest-last {the larger of two differences is picked when it comes last} -body {
    model_error {1 -20e3 4 30e3}
} -result 3.000

test model-error-dead-point {a model point without spikes is its whole neuron rate off} -body {
    set model [model_rates {}]
    lset model 1 0.0
    format %.3f [rates::model_error $model [neuron_rates]]
} -result 32.500

test model-error-no-scale {a neuron without a rate at full scale fails} -body {
    set neuron [neuron_rates]
    lset neuron end 0.0
    rates::model_error [model_rates {}] $neuron
} -returnCodes error -result {the neuron has no rate at full scale, so the model's error has no scale}

test model-error-count {a model with fewer rates than the neuron fails} -body {
    rates::model_error [lrange [model_rates {}] 0 3] [neuron_rates]
} -returnCodes error -result {the model has 4 rates against 5 of the neuron}

test model-error-garbled {a garbled rate fails} -body {
    set model [model_rates {}]
    lset model 2 5.5e5x
    rates::model_error $model [neuron_rates]
} -returnCodes error -result {rate '5.5e5x' is not a number of zero or more}

test model-error-nan {a rate of nan fails} -body {
    set neuron [neuron_rates]
    lset neuron 2 nan
    rates::model_error [model_rates {}] $neuron
} -returnCodes error -result {rate 'nan' is not a number of zero or more}

test model-waveform-missing {a model run that wrote no waveform fails} -setup {
    set folder [makeDirectory model_nowave]
    makeFile "Circuit: lif_neuron Verilog-A model\n" run.log $folder
} -body {
    rates::check $folder
} -cleanup {
    removeDirectory model_nowave
} -result {no waveform rate.txt}

test model-waveform-garbled {a garbled waveform fails the count} -setup {
    set folder [makeDirectory model_garbled]
    file copy -force [file join $cases garbled_rate.txt] [file join $folder rate.txt]
} -body {
    rates::counted_rate $folder
} -cleanup {
    removeDirectory model_garbled
} -returnCodes error -match glob -result {*line 3: '0.0x' is not a finite number}

test model-waveform-absent {a count without a waveform file fails} -body {
    rates::counted_rate [file join $work no_such_run]
} -returnCodes error -match glob -result {no waveform file*}

# the bench fails on its inputs before it simulates anything
proc model_command {parameters library} {
    set folder [makeDirectory model_command]
    set status [catch {
        exec env SIZER_PREDICT=tests/cases/predict_small.tcl SIGNOFF_CORNER=tt SIGNOFF_DIR=$folder \
            SIGNOFF_HEADER=/corner/header.spice SIGNOFF_NETLIST=/corner/cells.spice \
            MODEL_PARAMETERS=$parameters MODEL_LIBRARY=$library tclsh benches/rates.tcl model
    } text]
    set made [glob -nocomplain -directory $folder *]
    removeDirectory model_command
    list $status [string map [list [pwd]/ {}] $text] $made
}

test model-command-no-library {the bench fails without the compiled model} -body {
    model_command tests/cases/model/hand.spice build/no_such.osdi
} -result {1 {rates: no compiled model build/no_such.osdi} {}}

test model-command-no-parameters {the bench fails without the parameter file} -body {
    model_command tests/cases/model/no_such.spice $library
} -result {1 {rates: no model parameter file tests/cases/model/no_such.spice} {}}

test model-command-no-gain {the bench fails on a card without its gain} -body {
    model_command tests/cases/model/no_gain.spice $library
} -result {1 {rates: tests/cases/model/no_gain.spice line 2: corner tt has no gain} {}}

test model-command-garbled {the bench fails on a garbled parameter} -body {
    model_command tests/cases/model/garbled.spice $library
} -result {1 {rates: tests/cases/model/garbled.spice line 2: unparsed parameter 'delta_v=0.8x'} {}}

test model-command-stray {the bench fails on a line that is not a card} -body {
    model_command tests/cases/model/stray.spice $library
} -result {1 {rates: tests/cases/model/stray.spice line 3: unparsed line '.param c_mem=5e-14'} {}}

# gain: the formula's rates at 50 fF, 0.8 V, 1 ns and 0.5 nA, scaled by a known factor
proc reference {} {
    return {c_mem 5e-14 delta_v 0.8 t_ref 1e-9 leak 0.5e-9}
}

proc points {factor currents} {
    lmap current $currents {list current $current rate [expr {$factor * [predict::rate [reference] $current]}]}
}

test model-gain-hand {rates at 0.9 of the formula give a gain of 0.9} -body {
    format %.6f [model::gain [points 0.9 {6e-9 33e-9 60e-9}] [reference]]
} -result 0.900000

# at 40.5 nA the formula gives 999.0 kHz and at 20.5 nA 500.0 kHz, so 0.9 and 1.1 of them weigh 4 to 1
test model-gain-weighted {the gain leans to the faster point as least squares does} -body {
    set points [list [list current 40.5e-9 rate [expr {0.9 * 999.001e3}]] [list current 20.5e-9 rate [expr {1.1 * 499.750e3}]]]
    format %.4f [model::gain $points [reference]]
} -result 0.9400

test model-gain-one-point {a gain from one point fails} -body {
    model::gain [points 0.9 60e-9] [reference]
} -returnCodes error -result {a gain needs two or more whole-neuron points, found 1}

test model-gain-dead {a whole-neuron point without spikes fails} -body {
    set points [points 0.9 {6e-9 60e-9}]
    lset points 0 3 0.0
    model::gain $points [reference]
} -returnCodes error -result {the rate '0.0' of a whole-neuron point is not a positive number}

test model-gain-garbled {a garbled current fails} -body {
    model::gain [list {current 6e-9x rate 1e5} {current 60e-9 rate 1e6}] [reference]
} -returnCodes error -result {the current '6e-9x' of a whole-neuron point is not a positive number}

test model-gain-no-rate {a point without a rate fails} -body {
    model::gain [list {current 6e-9} {current 60e-9 rate 1e6}] [reference]
} -returnCodes error -result {a whole-neuron point has no rate}

test model-gain-leak {a point under the leak fails} -body {
    model::gain [list {current 0.4e-9 rate 1e3} {current 60e-9 rate 1e6}] [reference]
} -returnCodes error -result {the whole-neuron point at 4e-10 A lies at or under the leak of 5e-10 A}

# cards from the case characterisation, with whole-neuron points at 0.93 of its own formula at tt
proc characterisation_with {factor} {
    set characterisation [characterise::load tests/cases/sizer/characterisation.tcl]
    set corner [dict get $characterisation corners tt]
    set reference [model::reference tt $corner [size::wiring [dict get $characterisation caps]] [dict get $characterisation sizes]]
    set points [lmap current {6e-9 33e-9 60e-9} {list current $current rate [expr {$factor * [predict::rate $reference $current]}]}]
    dict set characterisation corners tt neuron $points
    return $characterisation
}

test model-cards {a corner's card holds the prediction's figures and the gain of the whole-neuron points} -body {
    set prediction [predict::load tests/cases/predict_small.tcl]
    set card [dict get [model::cards $prediction [characterisation_with 0.93]] tt]
    list [dict get $card c_mem] [dict get $card delta_v] [dict get $card t_ref] [dict get $card leak] [format %.4f [dict get $card gain]]
} -result {5.39e-14 0.85 1.8e-9 0.3e-9 0.9300}

test model-cards-no-points {a characterisation without whole-neuron points fails} -body {
    model::cards [predict::load tests/cases/predict_small.tcl] [characterise::load tests/cases/sizer/characterisation.tcl]
} -returnCodes error -result {the characterisation has no whole-neuron points at tt}

test model-cards-no-corner {a prediction corner that the characterisation lacks fails} -body {
    set characterisation [characterisation_with 0.93]
    dict unset characterisation corners tt
    model::cards [predict::load tests/cases/predict_small.tcl] $characterisation
} -returnCodes error -result {the characterisation has no corner tt}

test model-write-read {a written parameter file reads back, first line naming its writer} -body {
    set cards [model::cards [predict::load tests/cases/predict_small.tcl] [characterisation_with 0.93]]
    set path [model::write [file join $work params.spice] $cards "written by rate-sizer model test"]
    set chan [open $path r]
    gets $chan first
    gets $chan card
    close $chan
    set read [dict get [model::load $path] tt]
    list $first [lrange $card 0 2] [format %.4f [dict get $read gain]] [dict get $read c_mem]
} -result {{* written by rate-sizer model test} {.model lif_neuron_tt lif_neuron} 0.9300 5.39e-14}

test model-rate-sizer-no-points {rate-sizer model stops on a characterisation without whole-neuron points} -body {
    set status [catch {exec tclsh sizer/rate-sizer.tcl model tests/cases/predict_small.tcl tests/cases/sizer/characterisation.tcl \
        -o [file join $work command]} text]
    list $status $text [file exists [file join $work command lif_neuron_params.spice]]
} -result {1 {rate-sizer: the characterisation has no whole-neuron points at tt} 0}

removeDirectory model_work
cleanupTests
