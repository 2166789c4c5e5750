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
proc command {prediction corner {bench linearity}} {
    set folder [makeDirectory command_point]
    set status [catch {
        exec env SIZER_PREDICT=$prediction SIGNOFF_CORNER=$corner SIGNOFF_DIR=$folder \
            SIGNOFF_HEADER=/corner/header.spice SIGNOFF_NETLIST=/corner/cells.spice \
            tclsh benches/rates.tcl $bench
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
            tclsh benches/rates.tcl noise
    } text]
    removeDirectory command_point
    list $status $text
} -result {1 {rates: usage: tclsh benches/rates.tcl rate|linearity|accuracy|energy|mc|range|powerup|model}}

test rates-command-energy-missing {the energy command fails on a missing prediction} -body {
    command tests/cases/no_such_prediction.tcl tt energy
} -result {1 {rates: no prediction file tests/cases/no_such_prediction.tcl} {}}

test rates-command-range-garbled {the range command fails on a garbled prediction} -body {
    command tests/cases/predict_garbled.tcl tt range
} -match glob -result {1 {rates: prediction file tests/cases/predict_garbled.tcl: corner tt has no number for c_mem} {}}

test rates-command-mc-corner {the mc command fails on a corner the prediction lacks} -body {
    command tests/cases/predict_small.tcl ss_hot mc
} -result {1 {rates: the prediction has no corner ss_hot} {}}

test rates-command-mc-missing {the mc command fails on a missing prediction} -body {
    command tests/cases/no_such_prediction.tcl tt mc
} -result {1 {rates: no prediction file tests/cases/no_such_prediction.tcl} {}}

test rates-command-mc-garbled {the mc command fails on a garbled prediction} -body {
    command tests/cases/predict_garbled.tcl tt mc
} -result {1 {rates: prediction file tests/cases/predict_garbled.tcl: corner tt has no number for c_mem} {}}

test rates-command-accuracy-point {the accuracy command fails on a prediction without its 50% point} -body {
    command tests/cases/predict_no_point.tcl tt accuracy
} -result {1 {rates: the prediction has no 50% point at corner tt} {}}

test rates-command-accuracy-garbled {the accuracy command fails on a garbled rate of a point} -body {
    command tests/cases/predict_garbled_point.tcl tt accuracy
} -result {1 {rates: rate of the 50% point '6.47x9e+05' is not a positive number} {}}

test rates-command-accuracy-nan {the accuracy command fails on a rate of nan} -body {
    command tests/cases/predict_nan_point.tcl tt accuracy
} -result {1 {rates: rate of the 100% point 'nan' is not a positive number} {}}

test rates-command-powerup-missing {the powerup command fails on a missing prediction} -body {
    command tests/cases/no_such_prediction.tcl tt powerup
} -result {1 {rates: no prediction file tests/cases/no_such_prediction.tcl} {}}

test rates-mc-dead {a sample with no rate at mid scale fails} -body {
    rates::mid_scale_rate 0.0
} -returnCodes error -result {no two complete spikes at mid scale, so this sample has no rate and the spread over samples is undefined}

test rates-mc-nan {a mid-scale rate of nan fails} -body {
    rates::mid_scale_rate nan
} -returnCodes error -result {the mid-scale rate 'nan' is not a number}

test rates-mc-live {a live sample prints its rate} -body {
    rates::mid_scale_rate 612345.6
} -result {rate_mid_mhz = 0.61235}

test rates-energy-rate-over-inside {a corrected run at 1.0299 MHz is accepted} -body {
    rates::judge_energy_rate 1.0299e6
} -result 1.0299e6

test rates-energy-rate-over-outside {a corrected run at 1.0301 MHz fails} -body {
    rates::judge_energy_rate 1.0301e6
} -returnCodes error -result {the corrected run fires at 1.0301 MHz, outside 1.0000 MHz +/- 3%, so its energy is not the energy at 1 MHz}

test rates-energy-rate-under-inside {a corrected run at 0.9701 MHz is accepted} -body {
    rates::judge_energy_rate 0.9701e6
} -result 0.9701e6

test rates-energy-rate-under-outside {a corrected run at 0.9699 MHz fails} -body {
    rates::judge_energy_rate 0.9699e6
} -returnCodes error -match glob -result {the corrected run fires at 0.9699 MHz, outside*}

test rates-energy-rate-double {a corrected run at 2 MHz fails} -body {
    rates::judge_energy_rate 2e6
} -returnCodes error -match glob -result {the corrected run fires at 2.0000 MHz*}

test rates-energy-rate-garbled {a garbled rate fails} -body {
    rates::judge_energy_rate 1e6x
} -returnCodes error -result {the corrected run's rate '1e6x' is not a number}

test rates-accuracy-lines-under {a simulated rate under the prediction is shown beside the error} -body {
    rates::accuracy_lines 0.9e6 1.0e6
} -result "predicted_mhz = 1.00000\nsimulated_mhz = 0.90000\npredict_err_pct = 10.000"

test rates-accuracy-lines-over {a simulated rate over the prediction is shown beside the error} -body {
    rates::accuracy_lines 1.1e6 1.0e6
} -result "predicted_mhz = 1.00000\nsimulated_mhz = 1.10000\npredict_err_pct = 10.000"

test rates-powerup-deck {the power-up deck drives IIN from the prediction's full scale} -setup {
    set folder [makeDirectory deck_powerup]
    set saved [array get ::env SIGNOFF_*]
    set ::env(SIGNOFF_HEADER) /corner/header.spice
    set ::env(SIGNOFF_NETLIST) /corner/cells.spice
} -body {
    rates::powerup_deck $folder 65.37e-9
    set chan [open [file join $folder run.sp] r]
    set lines [split [read $chan] \n]
    close $chan
    list [lindex $lines 0] [lmap line {{.include /corner/header.spice} {.include /corner/cells.spice} {.param full_scale=6.537e-08}
        {IIN iin 0 {full_scale}} {set num_threads=1} {tran 1n 20u uic}} {
        expr {$line in $lines}
    }]
} -cleanup {
    array unset ::env SIGNOFF_*
    array set ::env $saved
    removeDirectory deck_powerup
} -result {{lif_neuron start from 0 V with full-scale input} {1 1 1 1 1 1}}

proc small_model {} {
    rates::model [predict::load tests/cases/predict_small.tcl] tt
}

test rates-inverse-trip {the current for a predicted rate is the current that gave it} -body {
    set model [small_model]
    lmap current {0.5e-9 6e-9 30e-9 60e-9} {
        format %.6g [rates::current_for $model [predict::rate $model $current]]
    }
} -result {5e-10 6e-09 3e-08 6e-08}

# 0.3 nA of leak plus 53.9 fF x 0.85 V over 1 us less 1.8 ns is 46.20 nA
test rates-inverse-megahertz {1 MHz at the small prediction} -body {
    set current [rates::current_for [small_model] 1e6]
    list [format %.2f [expr {$current * 1e9}]] [format %.6g [predict::rate [small_model] $current]]
} -result {46.20 1e+06}

test rates-inverse-fast {a period shorter than T_ref has no current} -body {
    rates::current_for [small_model] [expr {1.0 / 1.8e-9}]
} -returnCodes error -match glob -result {*leaves no time to integrate*}

test rates-inverse-zero {a zero rate has no current} -body {
    rates::current_for [small_model] 0.0
} -returnCodes error -result {rate '0.0' is not a positive number}

test rates-low-window-leak {under the leak the window is four leak-free periods} -body {
    format %.4g [rates::low_window [small_model] 0.2e-9]
} -result 0.0009163

test rates-low-window-above {above the leak the window is the predicted one} -body {
    expr {[rates::low_window [small_model] 6e-9] == [rates::window [small_model] 6e-9]}
} -result 1

test rates-deck-supplies {an energy deck writes the supplies and steps by its own periods} -setup {
    set folder [makeDirectory deck_energy]
    set saved [array get ::env SIGNOFF_*]
    set ::env(SIGNOFF_HEADER) /corner/header.spice
    set ::env(SIGNOFF_NETLIST) /corner/cells.spice
} -body {
    rates::deck $folder 4.62e-8 6e-6 -periods 6 -supplies 1
    set chan [open [file join $folder run.sp] r]
    set lines [split [read $chan] \n]
    close $chan
    lmap line {{wrdata supply.txt i(vdd) i(vdda) v(vdd) v(vdda)} {tran 5e-10 6e-06} {CSPIKE spike 0 100f} {.ic v(xdut.mem)={vdd}}} {
        expr {$line in $lines}
    }
} -cleanup {
    array unset ::env SIGNOFF_*
    array set ::env $saved
    removeDirectory deck_energy
} -result {1 1 1 1}

# 1 ns samples to 4.5 us, a spike at each whole microsecond, VDD 1.8 V and VDDA 1.5 V.
# VDD carries 20 nA and a 2 ns triangle of 30 uA peak after each spike (30 fC, the recharge of 50 fF by 0.6 V), VDDA carries 100 nA.
# By hand a period draws 50 fF x 0.6 V x 1.8 V = 54 fJ, 20 nA x 1.8 V x 1 us = 36 fJ and 100 nA x 1.5 V x 1 us = 150 fJ, 0.240 pJ in all.
proc synthetic {folder} {
    set rate_lines {}
    set supply_lines {}
    for {set i 0} {$i <= 4500} {incr i} {
        set t [expr {$i * 1e-9}]
        set phase [expr {$i % 1000}]
        set spike [expr {$i >= 1000 && $phase <= 2 ? 1.8 : 0.0}]
        set mem [expr {$i >= 1000 && $phase <= 2 ? 1.2 : 1.8 - 0.6 * $phase / 1000.0}]
        set pulse [expr {$i >= 1000 && $phase >= 1 && $phase <= 3 ? 30e-6 * (1 - abs($phase - 2)) : 0.0}]
        lappend rate_lines [format "%.12g %.12g %.12g %g %.12g 1.8" $t $mem $t $spike $t]
        lappend supply_lines [format "%.12g %.12g %.12g -1e-07 %.12g 1.8 %.12g 1.5" $t [expr {-20e-9 - $pulse}] $t $t $t]
    }
    makeFile [join $rate_lines \n] rate.txt $folder
    makeFile [join $supply_lines \n] supply.txt $folder
}

test rates-energy-hand {a synthetic span draws the hand figure of 0.240 pJ a period} -setup {
    set folder [makeDirectory energy_point]
    synthetic $folder
} -body {
    lassign [rates::energy_per_spike $folder] energy rate
    list [format %.4f [expr {$energy * 1e12}]] [format %.4f [expr {$rate / 1e6}]]
} -cleanup {
    removeDirectory energy_point
} -result {0.2400 1.0000}

test rates-energy-direct {the energy proc over three periods of the synthetic span} -setup {
    set folder [makeDirectory energy_point]
    synthetic $folder
} -body {
    set supplies [rates::load_supplies [file join $folder supply.txt]]
    format %.4f [expr {[rates::energy {*}$supplies 1e-6 4e-6] * 1e12}]
} -cleanup {
    removeDirectory energy_point
} -result 0.7200

test rates-energy-between {a span between samples is interpolated} -body {
    format %.6f [expr {[rates::energy {0 1e-6} {-1e-6 -1e-6} {0 0} {1.8 1.8} {1.8 1.8} 0.25e-6 0.75e-6] * 1e12}]
} -result 0.900000

test rates-energy-backward {a span that ends before it starts fails} -body {
    rates::energy {0 1e-6} {-1e-6 -1e-6} {0 0} {1.8 1.8} {1.8 1.8} 0.75e-6 0.25e-6
} -returnCodes error -match glob -result {an energy span must end after it starts*}

test rates-energy-outside {a span past the samples fails} -body {
    rates::energy {0 1e-6} {-1e-6 -1e-6} {0 0} {1.8 1.8} {1.8 1.8} 0.5e-6 2e-6
} -returnCodes error -match glob -result {*lies outside the samples}

proc spike_list {flags} {
    set found {}
    set k 1
    foreach flag $flags {
        lappend found [dict create rise [expr {$k * 1e-6}] complete $flag]
        incr k
    }
    return $found
}

test rates-span-whole {a span from the first spike to the last complete one} -body {
    lmap value [rates::span [spike_list {1 1 1 1 0}] 3] {format %g $value}
} -result {1e-06 4e-06 3}

test rates-span-short {two complete spikes after the first are too few} -body {
    rates::span [spike_list {1 1 1 0}] 3
} -returnCodes error -result {the span holds 2 complete spikes after the first, fewer than 3}

test rates-span-none {no spike at all is too few} -body {
    rates::span {} 3
} -returnCodes error -result {the span holds 0 complete spikes after the first, fewer than 3}

test rates-span-incomplete {an incomplete spike inside the span fails} -body {
    rates::span [spike_list {1 1 0 1 1}] 3
} -returnCodes error -result {spike 3 of the span is incomplete, so the energy of a period is undefined}

test rates-supply-missing {a missing supply file fails} -body {
    rates::load_supplies tests/cases/no_such_supply.txt
} -returnCodes error -result {no supply file tests/cases/no_such_supply.txt}

test rates-supply-garbled {a supply file with a garbled number fails} -body {
    rates::load_supplies tests/cases/supply_garbled.txt
} -returnCodes error -result {tests/cases/supply_garbled.txt line 3: '-1.6256976O97e-07' is not a finite number}

test rates-supply-columns {a rate file read as supplies fails} -body {
    rates::load_supplies tests/cases/supply_columns.txt
} -returnCodes error -result {tests/cases/supply_columns.txt line 1: expected 8 columns, found 6}

test rates-supply-count {supplies with fewer samples than the rate file fail} -setup {
    set folder [makeDirectory energy_point]
    synthetic $folder
    set chan [open [file join $folder supply.txt] r]
    set lines [lrange [split [string trimright [read $chan]] \n] 0 end-1]
    close $chan
    makeFile [join $lines \n] supply.txt $folder
} -body {
    rates::energy_per_spike $folder
} -cleanup {
    removeDirectory energy_point
} -returnCodes error -match glob -result {*supply.txt holds 4500 samples against 4501 in rate.txt}

# ten currents to 60 nA on f = 2e13 Hz/A x (I - 0.3 nA), where 0.5% of full scale sits on the leak
proc low_rates {factors} {
    set currents {}
    set rates {}
    foreach percent {10 20 30 40 50 60 70 80 90 100 5 2 1 0.5 0.2} factor [concat [lrepeat 10 1.0] $factors] {
        set current [expr {60e-9 * $percent / 100.0}]
        lappend currents $current
        lappend rates [expr {max(0.0, 2e13 * ($current - 0.3e-9)) * $factor}]
    }
    return [list $currents $rates]
}

proc range_of {factors} {
    lassign [low_rates $factors] currents rates
    set least [rates::least_current [lrange $currents 0 9] [lrange $rates 0 9] $currents $rates 0.1]
    format %.2f [rates::range_db 60e-9 $least]
}

test rates-range-line {points on the line reach 1%, above the leak} -body {
    range_of {1.0 1.0 1.0 1.0 1.0}
} -result 40.00

test rates-range-inside {a point 9.9% over the line is inside} -body {
    range_of {1.0 1.099 1.0 1.0 1.0}
} -result 40.00

test rates-range-outside {a point 10.1% over the line ends the range above it} -body {
    range_of {1.0 1.101 1.0 1.0 1.0}
} -result 26.02

test rates-range-under {a point 10.1% under the line ends the range above it} -body {
    range_of {1.0 0.899 1.0 1.0 1.0}
} -result 26.02

test rates-range-return {a point inside below a miss does not count} -body {
    range_of {1.0 0.0 1.0 1.0 1.0}
} -result 26.02

test rates-range-order {points given from the lowest current up give the same range} -body {
    lassign [low_rates {1.0 1.101 1.0 1.0 1.0}] currents rates
    set least [rates::least_current [lrange $currents 0 9] [lrange $rates 0 9] [lreverse $currents] [lreverse $rates] 0.1]
    format %.2f [rates::range_db 60e-9 $least]
} -result 26.02

test rates-range-tenth {a miss at 5% leaves 10% of full scale, 20 dB} -body {
    range_of {0.899 1.0 1.0 1.0 1.0}
} -result 20.00

test rates-range-silent {a neuron that never fires has no range} -body {
    lassign [low_rates {1.0 1.0 1.0 1.0 1.0}] currents rates
    set zeros [lrepeat 15 0.0]
    rates::least_current [lrange $currents 0 9] [lrange $zeros 0 9] $currents $zeros 0.1
} -returnCodes error -match glob -result {no point lies within 10% of the line*}

cleanupTests
