package require tcltest
namespace import ::tcltest::*
set argv0 tests
source checks/lifcheck.tcl

set cases [file normalize tests/cases/lifcheck]
set saved_environment [array get ::env]
set ::env(PDK_ROOT) [file join $cases pdk]
set ::env(SIZER_PREDICT) [file join $cases predict.tcl]

set work [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] lifcheck-[pid]]
file mkdir $work

# a fresh copy of the case's report folder
proc report_copy {name} {
    set folder [file join $::work $name]
    file delete -force $folder
    file copy [file join $::cases report] $folder
    return $folder
}

proc replace {path from to} {
    set chan [open $path r]
    set text [read $chan]
    close $chan
    set changed [string map [list $from $to] $text]
    if {$changed eq $text} {
        error "$path holds no '$from'"
    }
    set chan [open $path w]
    puts -nonewline $chan $changed
    close $chan
}

proc append_lines {path lines} {
    set chan [open $path a]
    puts $chan [join $lines \n]
    close $chan
}

# exit code and output of the script on a report folder, with its own netlist unless another is given
proc run_check {report {netlist ""}} {
    if {$netlist eq ""} {
        set netlist [file join $report netlists lif_neuron.spice]
    }
    set status [catch {exec tclsh checks/lifcheck.tcl $report $netlist 2>@1} output options]
    set code 0
    if {$status} {
        set error_code [dict get $options -errorcode]
        if {[lindex $error_code 0] ne "CHILDSTATUS"} {
            error $output
        }
        set code [lindex $error_code 2]
        regsub {\nchild process exited abnormally$} $output {} output
    }
    return [list $code $output]
}

proc verdict {result} {
    lassign $result code output
    return "$code [lindex [split $output \n] end]"
}

proc set_tt_rate {report rate} {
    replace [file join $report spec values.csv] rate_fs,tt,0.9282 rate_fs,tt,$rate
    replace [file join $report spec rate tt command.log] "rate_fs_mhz = 0.9282" "rate_fs_mhz = $rate"
}

# four spikes of a period at MEM from 1.9 V down to 1.0 V, 1 ns wide
proc spike_train {path period} {
    set lines {}
    set t 0.0
    set steps 400
    set step [expr {($period - 1e-9) / $steps}]
    for {set spike 0} {$spike < 4} {incr spike} {
        for {set i 0} {$i < $steps} {incr i} {
            set mem [expr {1.9 - 0.9 * $i / double($steps)}]
            lappend lines [format "%.12g %g %.12g 0 %.12g 1.8" $t $mem $t $t]
            set t [expr {$t + $step}]
        }
        foreach {dt level} {1e-12 1.8 0.998e-9 1.8 1e-12 0.0} {
            set t [expr {$t + $dt}]
            lappend lines [format "%.12g 1.0 %.12g %g %.12g 1.8" $t $t $level $t]
        }
    }
    for {set i 0} {$i < 10} {incr i} {
        set t [expr {$t + $step}]
        lappend lines [format "%.12g 1.9 %.12g 0 %.12g 1.8" $t $t $t]
    }
    set chan [open $path w]
    puts $chan [join $lines \n]
    close $chan
}

# accuracy runs at tt with periods inside their brackets, 1.0101 % from the prediction
proc add_accuracy {report printed} {
    set folder [file join $report spec accuracy tt]
    foreach percent {10 50 100} current {1e-08 5e-08 1e-07} period {11e-6 2.2e-6 1.1e-6} {
        set run [file join $folder percent_$percent]
        file mkdir $run
        set chan [open [file join $run run.sp] w]
        puts $chan "IIN iin 0 $current"
        close $chan
        spike_train [file join $run rate.txt] $period
    }
    set chan [open [file join $folder command.log] w]
    puts $chan [join [lrepeat 3 "predict_err_pct = $printed"] \n]
    close $chan
    append_lines [file join $report spec values.csv] [lrepeat 3 accuracy,tt,$printed,%,layout]
}

test lifcheck-period {constant C and no leak give C dV / I} -body {
    format %.6g [lifcheck::period 120e-15 100e-9 {lifcheck::constant_leak 0.0} 0.5 1.5]
} -result 1.2e-06

test lifcheck-period-leak {a constant leak takes its share of the current} -body {
    format %.6g [lifcheck::period 120e-15 100e-9 {lifcheck::constant_leak 20e-9} 0.5 1.5]
} -result 1.5e-06

test lifcheck-period-sloped {a leak rising 50 nA/V from the crossing gives (C/k) ln 2} -body {
    format %.5g [lifcheck::period 120e-15 100e-9 {apply {{volts} {expr {50e-9 * ($volts - 0.5)}}}} 0.5 1.5]
} -result 1.6636e-06

test lifcheck-period-starved {a leak that outweighs the input never reaches the crossing} -body {
    lifcheck::period 120e-15 100e-9 {lifcheck::constant_leak 150e-9} 0.5 1.5
} -result Inf

test lifcheck-bracket-hand {constant C and no leak close the bracket on 1 / (C dV / I + t_ref)} -body {
    set point {crossing 0.5 reset 1.5 t_ref 10e-9}
    format "%.1f %.1f" {*}[lifcheck::bracket 120e-15 120e-15 100e-9 0.0 1.8 $point]
} -result {826446.3 826446.3}

test lifcheck-bracket-above-vdd {the fast bound gives the ramp above VDD no time} -body {
    set point {crossing 0.8 reset 1.9 t_ref 0.0}
    format "%.1f %.1f" {*}[lifcheck::bracket 100e-15 100e-15 100e-9 0.0 1.8 $point]
} -result {909090.9 1000000.0}

test lifcheck-bracket-reset-low {a reset level under the crossing fails} -body {
    lifcheck::bracket 100e-15 100e-15 100e-9 0.0 1.8 {crossing 1.0 reset 0.9 t_ref 0.0}
} -returnCodes error -match glob -result {the reset level 0.9 V is not above*}

# 1.47 + 0.040 * 2 + 0.50 * 4 for the drain, 8.7 + 2 * 0.26 for the gate, 0.243 + 0.176 + 0.35 for the source
test lifcheck-parts {MEM's parts of the case netlist} -body {
    set parts [lifcheck::mem_parts [file join $cases report netlists lif_neuron.spice]]
    list [dict get $parts mims] [format %.2f [expr {[dict get $parts coupling] * 1e15}]] \
        [format %.3f [expr {[dict get $parts devices] * 1e15}]] [dict get $parts transistors]
} -result {{{10.0 10.0 1.0}} 20.00 13.539 3}

test lifcheck-capacitance-corners {the MIM follows the corner's capacitor level} -body {
    set parts [lifcheck::mem_parts [file join $cases report netlists lif_neuron.spice]]
    lmap cap {low nom high} {format %.1f [expr {[lindex [lifcheck::capacitance $parts $cap] 0] * 1e15}]}
} -result {110.0 120.0 130.0}

test lifcheck-number-garbled {a garbled SPICE number fails} -body {
    lifcheck::number 1.2.3e-15 capacitance
} -returnCodes error -result {capacitance '1.2.3e-15' is not a number}

test lifcheck-case-passes {the case passes at every corner} -body {
    verdict [run_check [report_copy pass]]
} -result {0 lifcheck: PASS}

# brackets at tt: 1 / (120 fF * 0.8 V / 100.4 nA + 1 ns) = 1.04474 MHz, 1 / (133.539 fF * 0.9 V / 99.2 nA + 1 ns) = 0.82471 MHz
test lifcheck-high-outside {a rate 0.1% over the fast bound fails} -body {
    set report [report_copy high_outside]
    set_tt_rate $report 1.0458
    set result [run_check $report]
    list [verdict $result] [regexp {rate/full_scale .* reported 1.0458 MHz  outside} [lindex $result 1]]
} -result {{1 lifcheck: FAIL} 1}

test lifcheck-high-inside {a rate 0.1% under the fast bound passes} -body {
    set report [report_copy high_inside]
    set_tt_rate $report 1.0437
    verdict [run_check $report]
} -result {0 lifcheck: PASS}

test lifcheck-low-outside {a rate 0.1% under the slow bound fails} -body {
    set report [report_copy low_outside]
    set_tt_rate $report 0.8239
    set result [run_check $report]
    list [verdict $result] [regexp {reported 0.8239 MHz  outside} [lindex $result 1]]
} -result {{1 lifcheck: FAIL} 1}

test lifcheck-low-inside {a rate 0.1% over the slow bound passes} -body {
    set report [report_copy low_inside]
    set_tt_rate $report 0.8255
    verdict [run_check $report]
} -result {0 lifcheck: PASS}

test lifcheck-no-leak-rows {values.csv without the leak rows fails} -body {
    set report [report_copy no_leak]
    foreach corner [dict keys $corners::table] {
        replace [file join $report spec values.csv] leak_at_threshold,$corner, other,$corner,
    }
    set result [run_check $report]
    list [verdict $result] [regexp {values.csv has 0 leak_at_threshold rows at tt} [lindex $result 1]]
} -result {{1 lifcheck: FAIL} 1}

test lifcheck-no-values {a report without values.csv fails} -body {
    set report [report_copy no_values]
    file delete [file join $report spec values.csv]
    set result [run_check $report]
    list [verdict $result] [regexp {no values file} [lindex $result 1]]
} -result {{1 lifcheck: FAIL} 1}

test lifcheck-missing-corner {a corner without its rate run fails} -body {
    set report [report_copy no_corner]
    file delete -force [file join $report spec rate fs_hot]
    set result [run_check $report]
    list [verdict $result] [regexp {lifcheck: fs_hot: no bench log} [lindex $result 1]]
} -result {{1 lifcheck: FAIL} 1}

test lifcheck-missing-rate-row {a corner without its rate_fs row fails} -body {
    set report [report_copy no_rate_row]
    replace [file join $report spec values.csv] rate_fs,sf_cold, other,sf_cold,
    set result [run_check $report]
    list [verdict $result] [regexp {values.csv has 0 rate_fs rows at sf_cold} [lindex $result 1]]
} -result {{1 lifcheck: FAIL} 1}

test lifcheck-garbled-log {a garbled crossing in the rate log fails} -body {
    set report [report_copy garbled_log]
    replace [file join $report spec rate ss_cold command.log] "v_th_cross_v = 1.0000" "v_th_cross_v = 1.0x00"
    set result [run_check $report]
    list [verdict $result] [regexp {v_th_cross_v = '1.0x00' is not a number} [lindex $result 1]]
} -result {{1 lifcheck: FAIL} 1}

test lifcheck-garbled-value {a garbled leak in values.csv fails} -body {
    set report [report_copy garbled_value]
    replace [file join $report spec values.csv] leak_at_threshold,tt,400.0 leak_at_threshold,tt,4OO.0
    set result [run_check $report]
    list [verdict $result] [regexp {leak_at_threshold at tt is '4OO.0', not a number} [lindex $result 1]]
} -result {{1 lifcheck: FAIL} 1}

test lifcheck-log-disagrees {a rate log that differs from values.csv fails} -body {
    set report [report_copy disagrees]
    replace [file join $report spec rate tt command.log] "rate_fs_mhz = 0.9282" "rate_fs_mhz = 0.9382"
    set result [run_check $report]
    list [verdict $result] [regexp {prints rate_fs_mhz = 0.9382, values.csv holds 0.9282} [lindex $result 1]]
} -result {{1 lifcheck: FAIL} 1}

test lifcheck-deck-current {a rate run at another current than the prediction's full scale fails} -body {
    set report [report_copy deck_current]
    replace [file join $report spec rate tt full_scale run.sp] "IIN iin 0 1e-07" "IIN iin 0 9e-08"
    set result [run_check $report]
    list [verdict $result] [regexp {drives 9e-08 A, not the point's 1e-07 A} [lindex $result 1]]
} -result {{1 lifcheck: FAIL} 1}

test lifcheck-garbled-capacitor {a garbled capacitance fails} -body {
    set report [report_copy garbled_capacitor]
    replace [file join $report netlists lif_neuron.spice] "Cw1 mem rstn 5f" "Cw1 mem rstn 5e-1.5"
    set result [run_check $report]
    list [verdict $result] [regexp {line 10: capacitance '5e-1.5' is not a number} [lindex $result 1]]
} -result {{1 lifcheck: FAIL} 1}

test lifcheck-unparsed-capacitor {a capacitor line without its value fails} -body {
    set report [report_copy unparsed_capacitor]
    replace [file join $report netlists lif_neuron.spice] "Cw1 mem rstn 5f" "Cw1 mem rstn"
    set result [run_check $report]
    list [verdict $result] [regexp {line 10: a capacitor line needs a name, two nodes and a value} [lindex $result 1]]
} -result {{1 lifcheck: FAIL} 1}

test lifcheck-unknown-element {MEM on an element that lifcheck does not read fails} -body {
    set report [report_copy unknown_element]
    replace [file join $report netlists lif_neuron.spice] "Cw2 VDD VSS 1e-13" "D0 VSS mem sky130_fd_pr__diode_pw2nd_05v5 area=1"
    set result [run_check $report]
    list [verdict $result] [regexp {line 11: MEM is on an element that lifcheck does not read} [lindex $result 1]]
} -result {{1 lifcheck: FAIL} 1}

test lifcheck-no-mim {an extraction without a MIM on MEM fails} -body {
    set report [report_copy no_mim]
    replace [file join $report netlists lif_neuron.spice] "X0 VSS mem" "X0 VSS other"
    set result [run_check $report]
    list [verdict $result] [regexp {no MIM device on MEM} [lindex $result 1]]
} -result {{1 lifcheck: FAIL} 1}

test lifcheck-other-netlist {an extraction unlike the one that the benches ran fails} -body {
    set report [report_copy other_netlist]
    set other [file join $work other.spice]
    file copy -force [file join $report netlists lif_neuron.spice] $other
    replace $other "l=10 w=10" "l=9.9 w=10"
    set result [run_check $report $other]
    list [verdict $result] [regexp {is not the netlist that the benches ran} [lindex $result 1]]
} -result {{1 lifcheck: FAIL} 1}

test lifcheck-accuracy-points {recounted accuracy points inside their brackets pass} -body {
    set report [report_copy accuracy]
    add_accuracy $report 1.010
    set result [run_check $report]
    list [verdict $result] [llength [regexp -all -inline {accuracy/percent_[0-9]+ [^\n]* inside} [lindex $result 1]]]
} -result {{0 lifcheck: PASS} 3}

test lifcheck-accuracy-recount {accuracy waveforms that do not give the printed error fail} -body {
    set report [report_copy accuracy_recount]
    add_accuracy $report 5.000
    set result [run_check $report]
    list [verdict $result] [regexp {gives predict_err_pct = 1.010, the bench printed 5.000} [lindex $result 1]]
} -result {{1 lifcheck: FAIL} 1}

test lifcheck-accuracy-missing {accuracy rows without their runs fail} -body {
    set report [report_copy accuracy_missing]
    append_lines [file join $report spec values.csv] [lrepeat 3 accuracy,tt,1.01,%,layout]
    set result [run_check $report]
    list [verdict $result] [regexp {no bench log .*accuracy/tt/command.log} [lindex $result 1]]
} -result {{1 lifcheck: FAIL} 1}

file delete -force $work
unset ::env(PDK_ROOT) ::env(SIZER_PREDICT)
foreach name {PDK_ROOT SIZER_PREDICT} {
    if {[dict exists $saved_environment $name]} {
        set ::env($name) [dict get $saved_environment $name]
    }
}
test lifcheck-quoted-where {a Monte Carlo row whose where holds a comma keeps it whole, without its quotes} -body {
    set path [makeFile "row,where,value,unit,netlist\nmc_spread,\"tt, sigma/mean of 40 samples\",0.0498,,layout\nrate_fs,tt,1.2,MHz,layout" quoted.csv]
    lifcheck::values $path
} -result {{mc_spread {tt, sigma/mean of 40 samples}} {{0.0498 {} layout}} {rate_fs tt} {{1.2 MHz layout}}}

test lifcheck-short-row {a row of four fields fails} -body {
    lifcheck::values [makeFile "row,where,value,unit,netlist\nrate_fs,tt,1.2,MHz" short.csv]
} -returnCodes error -match glob -result {*expected 5 fields, found 4}

cleanupTests
