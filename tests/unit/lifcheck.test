package require tcltest
namespace import ::tcltest::*
set argv0 tests
source checks/lifcheck.tcl

set cases [file normalize tests/cases/lifcheck]
set saved_environment [array get ::env]
set ::env(PDK_ROOT) [file normalize tests/fixtures/lifcheck/pdk]
set ::env(SIZER_PREDICT) [file join $cases predict.tcl]

set work [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] lifcheck-[pid]]
file mkdir $work

# fresh copies of the case's report folder and hold results
proc report_copy {name} {
    set folder [file join $::work $name]
    file delete -force $folder
    file copy [file join $::cases report] $folder
    return $folder
}

proc hold_copy {name} {
    set folder [file join $::work $name-hold]
    file delete -force $folder
    file copy [file join $::cases hold] $folder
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

# every line of a file through a command that returns the line to keep
proc rewrite {path command} {
    set chan [open $path r]
    set lines [split [read $chan] \n]
    close $chan
    set chan [open $path w]
    puts -nonewline $chan [join [lmap line $lines {{*}$command $line}] \n]
    close $chan
}

# exit code and output of the script on a report folder, with its own netlist and the case's hold results
# unless others are given
proc run_check {report {netlist ""} {holds ""}} {
    if {$netlist eq ""} {
        set netlist [file join $report netlists lif_neuron.spice]
    }
    if {$holds eq ""} {
        set holds [file join $::cases hold]
    }
    set status [catch {exec tclsh checks/lifcheck.tcl $report $netlist $holds 2>@1} output options]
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

# a corner's full-scale rate in values.csv and in the rate log
proc set_rate {report corner rate} {
    set changed [regsub -line "^rate_fs,$corner,\[^,\]*," [read_file [file join $report spec values.csv]] "rate_fs,$corner,$rate," csv]
    incr changed [regsub -line {^rate_fs_mhz = .*$} [read_file [file join $report spec rate $corner command.log]] "rate_fs_mhz = $rate" log]
    if {$changed != 2} {
        error "no rate_fs row or rate_fs_mhz line at $corner in $report"
    }
    write_file [file join $report spec values.csv] $csv
    write_file [file join $report spec rate $corner command.log] $log
}

proc read_file {path} {
    set chan [open $path r]
    set text [read $chan]
    close $chan
    return $text
}

proc write_file {path text} {
    set chan [open $path w]
    puts -nonewline $chan $text
    close $chan
}

# full-scale rates of the case report, and the same scaled
set reported {tt 1.2988 ss_cold 1.4862 ff_hot 1.1947 fs_cold 1.5870 sf_cold 1.5325 fs_hot 1.1226}
proc scale_rates {report factor} {
    dict for {corner rate} $::reported {
        set_rate $report $corner [format %.4f [expr {$rate * $factor}]]
    }
}

# the stepped currents of a corner's hold results multiplied by a factor, which scales the C_mem that they give
proc scale_steps {holds corner factor} {
    rewrite [file join $holds $corner hold.txt] [list apply {{factor line} {
        if {[regexp {^(fall volts = \S+ step = )(\S+)( time = \S+)$} $line -> head step tail]} {
            return "$head[format %.7g [expr {$step * $factor}]]$tail"
        }
        return $line
    }} $factor]
}

# four spikes of a period at MEM from top down to bottom, 1 ns wide
proc spike_train {path period bottom top} {
    set lines {}
    set t 0.0
    set steps 400
    set step [expr {($period - 1e-9) / $steps}]
    for {set spike 0} {$spike < 4} {incr spike} {
        for {set i 0} {$i < $steps} {incr i} {
            set mem [expr {$top - ($top - $bottom) * $i / double($steps)}]
            lappend lines [format "%.12g %.12g %.12g 0 %.12g 1.8" $t $mem $t $t]
            set t [expr {$t + $step}]
        }
        foreach {dt level} {1e-12 1.8 0.998e-9 1.8 1e-12 0.0} {
            set t [expr {$t + $dt}]
            lappend lines [format "%.12g %.12g %.12g %g %.12g 1.8" $t $bottom $t $level $t]
        }
    }
    for {set i 0} {$i < 10} {incr i} {
        set t [expr {$t + $step}]
        lappend lines [format "%.12g %.12g %.12g 0 %.12g 1.8" $t $top $t $t]
    }
    set chan [open $path w]
    puts $chan [join $lines \n]
    close $chan
}

# accuracy runs at tt 1.0101% over the prediction, at the swings that the case's hold ramps were run at
proc add_accuracy {report printed} {
    set folder [file join $report spec accuracy tt]
    set points [dict get [predict::load $::env(SIZER_PREDICT)] points tt]
    foreach percent {10 50 100} levels {{1.0185 1.9576} {0.9813 1.9493} {0.9758 1.9456}} {
        set run [file join $folder percent_$percent]
        file mkdir $run
        set chan [open [file join $run run.sp] w]
        puts $chan "IIN iin 0 [dict get $points $percent current]"
        close $chan
        spike_train [file join $run rate.txt] [expr {1.0 / ([dict get $points $percent rate] * 1.0101)}] {*}$levels
    }
    set chan [open [file join $folder command.log] w]
    puts $chan [join [lrepeat 3 "predict_err_pct = $printed"] \n]
    close $chan
    append_lines [file join $report spec values.csv] [lrepeat 3 accuracy,tt,$printed,%,layout]
}

# a hold ramp timed every 0.1 V from its reset level down, at a constant C and with one net current for each
# interval, the last current serving every interval after it
proc synthetic_ramp {capacitance currents step reset bottom {kick 0.0}} {
    set runs {}
    foreach sign {1 -1} {
        set stepped [expr {$sign * $step}]
        set pairs {}
        set time 1e-9
        for {set i 1} {$reset - 0.1 * $i >= $bottom - 1e-9} {incr i} {
            set current [lindex $currents [expr {min($i, [llength $currents]) - 1}]]
            set time [expr {$time + $capacitance * 0.1 / ($current - $stepped)}]
            lappend pairs [format %.3f [expr {$reset - 0.1 * $i}]] $time
        }
        dict set runs $stepped $pairs
    }
    return [dict create current [lindex $currents 0] crossing $bottom reset $reset release 1e-9 kick $kick runs $runs]
}

test lifcheck-ramp-intervals {two stepped runs give back MEM's capacitance and its net current} -body {
    lmap value [lindex [lifcheck::intervals [synthetic_ramp 120e-15 100e-9 30e-9 1.5 0.5]] 0] {format %.6g $value}
} -result {1.5 1.4 1.2e-13 1e-07}

test lifcheck-ramp-time {constant C and current give C dV / I} -body {
    format %.6g [lifcheck::ramp_time [lifcheck::intervals [synthetic_ramp 120e-15 100e-9 30e-9 1.5 0.5]] 1.5 0.5]
} -result 1.2e-06

test lifcheck-ramp-time-leak {a net current that a leak has cut takes the longer time} -body {
    format %.6g [lifcheck::ramp_time [lifcheck::intervals [synthetic_ramp 120e-15 80e-9 30e-9 1.5 0.5]] 1.5 0.5]
} -result 1.5e-06

test lifcheck-ramp-time-sloped {a current that changes along the ramp adds each interval's own time} -body {
    format %.6g [lifcheck::ramp_time {{1.5 1.0 120e-15 150e-9} {1.0 0.5 120e-15 50e-9}} 1.5 0.5]
} -result 1.6e-06

test lifcheck-ramp-time-partial {a level inside an interval takes its share of that interval} -body {
    format %.6g [lifcheck::ramp_time {{1.5 1.0 120e-15 150e-9} {1.0 0.5 120e-15 50e-9}} 1.25 0.75]
} -result 8e-07

test lifcheck-ramp-time-starved {a net current that runs out never reaches the crossing} -body {
    lifcheck::ramp_time {{1.5 1.0 120e-15 100e-9} {1.0 0.5 120e-15 -5e-9}} 1.5 0.5
} -result Inf

test lifcheck-ramp-uncovered {a swing beyond the hold ramp fails} -body {
    lifcheck::ramp_time {{1.5 1.0 120e-15 100e-9}} 1.5 0.9
} -returnCodes error -result {the hold ramp covers 1.5 V to 1.0 V, not 1.5 V to 0.9 V}

test lifcheck-slopes-equal {two stepped runs that fall equally fast fail} -body {
    set ramp [synthetic_ramp 120e-15 100e-9 30e-9 1.5 0.5]
    lassign [dict keys [dict get $ramp runs]] up down
    dict set ramp runs $down [dict get $ramp runs $up]
    lifcheck::intervals $ramp
} -returnCodes error -result {the ramp at 1e-07 A falls equally fast under both steps from 1.5 V to 1.400 V, so C_mem is undefined}

test lifcheck-slopes-reversed {a larger step that falls faster, a negative slope difference, fails} -body {
    set ramp [synthetic_ramp 120e-15 100e-9 30e-9 1.5 0.5]
    lassign [dict keys [dict get $ramp runs]] up down
    dict set ramp runs [dict create $up [dict get $ramp runs $down] $down [dict get $ramp runs $up]]
    lifcheck::intervals $ramp
} -returnCodes error -match glob -result {the ramp at 1e-07 A falls faster under the larger step from 1.5 V to 1.400 V, a slope difference of -*}

test lifcheck-runs-order {two runs listed with the smaller step first give the same intervals} -body {
    set ramp [synthetic_ramp 120e-15 100e-9 30e-9 1.5 0.5]
    lassign [dict keys [dict get $ramp runs]] up down
    set swapped $ramp
    dict set swapped runs [dict create $down [dict get $ramp runs $down] $up [dict get $ramp runs $up]]
    expr {[lifcheck::intervals $swapped] eq [lifcheck::intervals $ramp]}
} -result 1

test lifcheck-one-run {a ramp with one stepped run fails} -body {
    set ramp [synthetic_ramp 120e-15 100e-9 30e-9 1.5 0.5]
    dict unset ramp runs [lindex [dict keys [dict get $ramp runs]] 1]
    lifcheck::intervals $ramp
} -returnCodes error -result {the ramp at 1e-07 A has 1 stepped runs, not two}

# 1 / (1.2 us * 1.045 + 10 ns + 3 ns) and 1 / (1.2 us * 0.985 + 10 ns)
test lifcheck-bracket-hand {constant C and current close the bracket on 1 / (C dV / I + t_ref) with the tolerances} -body {
    set point {crossing 0.5 reset 1.5 t_ref 10e-9}
    format "%.1f %.1f" {*}[lifcheck::bracket [synthetic_ramp 120e-15 100e-9 30e-9 1.5 0.4] $point]
} -result {789266.0 838926.2}

# 1 / (120 fF * 0.9 V / 100 nA * 0.985 + 10 ns)
test lifcheck-bracket-kick {the fast bound ends the ramp the measured kick above the crossing} -body {
    set point {crossing 0.5 reset 1.5 t_ref 10e-9}
    format "%.1f %.1f" {*}[lifcheck::bracket [synthetic_ramp 120e-15 100e-9 30e-9 1.5 0.4 0.1] $point]
} -result {789266.0 931272.1}

test lifcheck-bracket-reset-low {a reset level under the crossing fails} -body {
    lifcheck::bracket [synthetic_ramp 100e-15 100e-9 30e-9 1.5 0.4] {crossing 1.0 reset 0.9 t_ref 0.0}
} -returnCodes error -match glob -result {the reset level 0.9 V is not above*}

test lifcheck-bracket-start-far {a ramp that starts just over 10 mV above the point's reset level fails} -body {
    lifcheck::bracket [synthetic_ramp 100e-15 100e-9 30e-9 1.5 0.4] {crossing 0.5 reset 1.4899 t_ref 0.0}
} -returnCodes error -result {the hold ramp starts at 1.5 V, not at the reset level 1.4899 V}

test lifcheck-bracket-start-near {a ramp that starts just under 10 mV above the point's reset level serves it} -body {
    llength [lifcheck::bracket [synthetic_ramp 100e-15 100e-9 30e-9 1.5 0.4] {crossing 0.5 reset 1.4901 t_ref 0.0}]
} -result 2

test lifcheck-bracket-start-low {a ramp that starts under the point's reset level fails} -body {
    lifcheck::bracket [synthetic_ramp 100e-15 100e-9 30e-9 1.5 0.4] {crossing 0.5 reset 1.5001 t_ref 0.0}
} -returnCodes error -result {the hold ramp starts at 1.5 V, not at the reset level 1.5001 V}

# With the crossing at 0.6 V, every other grid voltage misses 0.6 V and shares the interval down to 0.5 V evenly,
# about 0.5 (r - 1) / 9 over the full grid for a current r times smaller from 0.6 V down. The two stepped runs
# read that interval's mean current a little low, so 0.5% falls at r = 1.0896.
test lifcheck-step-outside {a ramp time on every other grid voltage just over 0.5% off fails} -body {
    set currents [concat [lrepeat 9 100e-9] [expr {100e-9 / 1.0900}]]
    lifcheck::bracket [synthetic_ramp 120e-15 $currents 30e-9 1.5 0.3] {crossing 0.6 reset 1.5 t_ref 0.0}
} -returnCodes error -result {the ramp time on every other grid voltage differs from the full grid by 0.50%}

test lifcheck-step-inside {a ramp time on every other grid voltage just under 0.5% off passes} -body {
    set currents [concat [lrepeat 9 100e-9] [expr {100e-9 / 1.0890}]]
    llength [lifcheck::bracket [synthetic_ramp 120e-15 $currents 30e-9 1.5 0.3] {crossing 0.6 reset 1.5 t_ref 0.0}]
} -result 2

# 1.47 + 0.040 * 2 + 0.50 * 4 for the drain, 8.7 + 2 * 0.26 for the gate, 0.243 + 0.176 + 0.35 for the source
test lifcheck-parts {MEM's parts of the small netlist} -body {
    set parts [lifcheck::mem_parts [file join $cases toy.spice]]
    list [dict get $parts mims] [format %.2f [expr {[dict get $parts coupling] * 1e15}]] \
        [format %.3f [expr {[dict get $parts devices] * 1e15}]] [dict get $parts transistors]
} -result {{{10.0 10.0 1.0}} 20.00 13.539 3}

# 1.78 fF/um2 * 10.055 um squared, 2.0 * 10.15 squared and 2.23 * 10.245 squared, each with 20 fF of coupling
test lifcheck-capacitance-corners {the MIM follows the corner's capacitor level} -body {
    set parts [lifcheck::mem_parts [file join $cases toy.spice]]
    lmap cap {low nom high} {format %.2f [expr {[lindex [lifcheck::capacitance $parts $cap] 0] * 1e15}]}
} -result {199.96 226.05 254.06}

test lifcheck-number-garbled {a garbled SPICE number fails} -body {
    lifcheck::number 1.2.3e-15 capacitance
} -returnCodes error -result {capacitance '1.2.3e-15' is not a number}

test lifcheck-case-passes {the case passes at every corner} -body {
    verdict [run_check [report_copy pass]]
} -result {0 lifcheck: PASS}

test lifcheck-case-lines {the case prints C_mem and the extracted count at every corner} -body {
    lassign [run_check [report_copy lines]] code output
    list [llength [regexp -all -inline {\n[a-z_]+: C_mem [0-9.]+ fF over the full-scale swing, extracted count} $output]] \
        [regexp {\ntt: C_mem 55.95 fF over the full-scale swing, extracted count 39.12 to 76.65 fF} $output]
} -result {6 1}

# the case's bracket at tt is 1.177522 to 1.508062 MHz
test lifcheck-high-outside {a rate 0.1% over the fast bound fails} -body {
    set report [report_copy high_outside]
    set_rate $report tt 1.5096
    set result [run_check $report]
    list [verdict $result] [regexp {rate/full_scale .* reported 1.5096 MHz  outside} [lindex $result 1]]
} -result {{1 lifcheck: FAIL} 1}

test lifcheck-high-inside {a rate 0.1% under the fast bound passes} -body {
    set report [report_copy high_inside]
    set_rate $report tt 1.5066
    verdict [run_check $report]
} -result {0 lifcheck: PASS}

test lifcheck-low-outside {a rate 0.1% under the slow bound fails} -body {
    set report [report_copy low_outside]
    set_rate $report tt 1.1763
    set result [run_check $report]
    list [verdict $result] [regexp {reported 1.1763 MHz  outside} [lindex $result 1]]
} -result {{1 lifcheck: FAIL} 1}

test lifcheck-low-inside {a rate 0.1% over the slow bound passes} -body {
    set report [report_copy low_inside]
    set_rate $report tt 1.1787
    verdict [run_check $report]
} -result {0 lifcheck: PASS}

test lifcheck-rates-high {rates 1.25 times the reported ones fall outside at every corner} -body {
    set report [report_copy rates_high]
    scale_rates $report 1.25
    set result [run_check $report]
    list [verdict $result] [llength [regexp -all -inline {rate/full_scale [^\n]* outside} [lindex $result 1]]]
} -result {{1 lifcheck: FAIL} 6}

test lifcheck-rates-low {rates 1 / 1.25 times the reported ones fall outside at every corner} -body {
    set report [report_copy rates_low]
    scale_rates $report [expr {1.0 / 1.25}]
    set result [run_check $report]
    list [verdict $result] [llength [regexp -all -inline {rate/full_scale [^\n]* outside} [lindex $result 1]]]
} -result {{1 lifcheck: FAIL} 6}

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
    replace [file join $report spec rate ss_cold command.log] "v_th_cross_v = 0.9871" "v_th_cross_v = 0.98x1"
    set result [run_check $report]
    list [verdict $result] [regexp {v_th_cross_v = '0.98x1' is not a number} [lindex $result 1]]
} -result {{1 lifcheck: FAIL} 1}

test lifcheck-garbled-value {a garbled leak in values.csv fails} -body {
    set report [report_copy garbled_value]
    replace [file join $report spec values.csv] leak_at_threshold,tt,389.57281845 leak_at_threshold,tt,389.5728I845
    set result [run_check $report]
    list [verdict $result] [regexp {leak_at_threshold at tt is '389.5728I845', not a number} [lindex $result 1]]
} -result {{1 lifcheck: FAIL} 1}

test lifcheck-log-disagrees {a rate log that differs from values.csv fails} -body {
    set report [report_copy disagrees]
    replace [file join $report spec rate tt command.log] "rate_fs_mhz = 1.2988" "rate_fs_mhz = 1.3088"
    set result [run_check $report]
    list [verdict $result] [regexp {prints rate_fs_mhz = 1.3088, values.csv holds 1.2988} [lindex $result 1]]
} -result {{1 lifcheck: FAIL} 1}

test lifcheck-deck-current {a rate run at another current than the prediction's full scale fails} -body {
    set report [report_copy deck_current]
    replace [file join $report spec rate tt full_scale run.sp] "IIN iin 0 6.537e-08" "IIN iin 0 6.5e-08"
    set result [run_check $report]
    list [verdict $result] [regexp {drives 6.5e-08 A, not the point's 6.537e-08 A} [lindex $result 1]]
} -result {{1 lifcheck: FAIL} 1}

test lifcheck-garbled-capacitor {a garbled capacitance fails} -body {
    set report [report_copy garbled_capacitor]
    replace [file join $report netlists lif_neuron.spice] "Cw120 mem rstn 3.20212e-15" "Cw120 mem rstn 3.2e-1.5"
    set result [run_check $report]
    list [verdict $result] [regexp {line 220: capacitance '3.2e-1.5' is not a number} [lindex $result 1]]
} -result {{1 lifcheck: FAIL} 1}

test lifcheck-unparsed-capacitor {a capacitor line without its value fails} -body {
    set report [report_copy unparsed_capacitor]
    replace [file join $report netlists lif_neuron.spice] "Cw120 mem rstn 3.20212e-15" "Cw120 mem rstn"
    set result [run_check $report]
    list [verdict $result] [regexp {line 220: a capacitor line needs a name, two nodes and a value} [lindex $result 1]]
} -result {{1 lifcheck: FAIL} 1}

test lifcheck-unknown-element {MEM on an element that lifcheck does not read fails} -body {
    set report [report_copy unknown_element]
    replace [file join $report netlists lif_neuron.spice] "Cw0 IBIAS IIN 9.807e-17" "D0 VSS mem sky130_fd_pr__diode_pw2nd_05v5 area=1"
    set result [run_check $report]
    list [verdict $result] [regexp {line 100: MEM is on an element that lifcheck does not read} [lindex $result 1]]
} -result {{1 lifcheck: FAIL} 1}

test lifcheck-no-mim {an extraction without a MIM on MEM fails} -body {
    set report [report_copy no_mim]
    replace [file join $report netlists lif_neuron.spice] "X34 VSS mem" "X34 VSS other"
    set result [run_check $report]
    list [verdict $result] [regexp {no MIM device on MEM} [lindex $result 1]]
} -result {{1 lifcheck: FAIL} 1}

test lifcheck-other-netlist {an extraction unlike the one that the benches ran fails} -body {
    set report [report_copy other_netlist]
    set other [file join $work other.spice]
    file copy -force [file join $report netlists lif_neuron.spice] $other
    replace $other "l=2.65 w=2.65" "l=2.6 w=2.65"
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

test lifcheck-hold-missing {a corner without its hold results fails} -body {
    set holds [hold_copy missing]
    file delete [file join $holds ss_cold hold.txt]
    set result [run_check [report_copy hold_missing] "" $holds]
    list [verdict $result] [regexp {lifcheck: ss_cold: no hold results \S+/ss_cold/hold.txt} [lindex $result 1]]
} -result {{1 lifcheck: FAIL} 1}

test lifcheck-hold-garbled {a garbled time in the hold results fails} -body {
    set holds [hold_copy garbled]
    replace [file join $holds tt hold.txt] "time = 3.06405E-08" "time = 3.064O5E-08"
    set result [run_check [report_copy hold_garbled] "" $holds]
    list [verdict $result] [regexp {tt/hold.txt line 6: time '3.064O5E-08' is not a number} [lindex $result 1]]
} -result {{1 lifcheck: FAIL} 1}

test lifcheck-hold-unparsed {a line of the hold results that fits no figure fails} -body {
    set holds [hold_copy unparsed]
    replace [file join $holds fs_cold hold.txt] "leak amps =" "leak current ="
    set result [run_check [report_copy hold_unparsed] "" $holds]
    list [verdict $result] [regexp {fs_cold/hold.txt line 3: unparsed line 'leak current = } [lindex $result 1]]
} -result {{1 lifcheck: FAIL} 1}

test lifcheck-hold-no-kick {a hold ramp without its kick fails} -body {
    set holds [hold_copy no_kick]
    rewrite [file join $holds ff_hot hold.txt] {apply {{line} {expr {[string match "kick *" $line] ? "* no kick" : $line}}}}
    set result [run_check [report_copy hold_no_kick] "" $holds]
    list [verdict $result] [regexp {ff_hot/hold.txt: the ramp at 6.537e-08 A has no kick line} [lindex $result 1]]
} -result {{1 lifcheck: FAIL} 1}

test lifcheck-hold-no-ramp {a point whose current no hold ramp was run at fails} -body {
    set holds [hold_copy no_ramp]
    replace [file join $holds sf_cold hold.txt] "point current = 6.537E-08" "point current = 6.536E-08"
    set result [run_check [report_copy hold_no_ramp] "" $holds]
    list [verdict $result] [regexp {sf_cold/hold.txt holds no ramp at 6.537e-08 A} [lindex $result 1]]
} -result {{1 lifcheck: FAIL} 1}

test lifcheck-hold-reversed {hold results whose larger step falls faster fail} -body {
    set holds [hold_copy reversed]
    rewrite [file join $holds tt hold.txt] {apply {{line} {
        string map {"step = 1.9611E-08" "step = -1.9611E-08" "step = -1.9611E-08" "step = 1.9611E-08"} $line
    }}}
    set result [run_check [report_copy hold_reversed] "" $holds]
    list [verdict $result] [regexp {tt: the ramp at 6.537e-08 A falls faster under the larger step from 1.9456 V to 1.900 V} [lindex $result 1]]
} -result {{1 lifcheck: FAIL} 1}

test lifcheck-hold-equal {hold results whose two ramps fall alike fail} -body {
    set holds [hold_copy equal]
    set ::times {}
    rewrite [file join $holds fs_hot hold.txt] {apply {{line} {
        if {[regexp {^fall volts = (\S+) step = (-?)\S+ time = (\S+)$} $line -> volts sign time]} {
            if {$sign eq ""} {
                dict set ::times $volts $time
            } else {
                regsub {time = \S+$} $line "time = [dict get $::times $volts]" line
            }
        }
        return $line
    }}}
    set result [run_check [report_copy hold_equal] "" $holds]
    list [verdict $result] [regexp {fs_hot: the ramp at 6.537e-08 A falls equally fast under both steps} [lindex $result 1]]
} -result {{1 lifcheck: FAIL} 1}

test lifcheck-hold-netlist {hold results from another netlist fail} -body {
    set holds [hold_copy netlist]
    replace [file join $holds tt hold.txt] "netlist 4B9C" "netlist 4B9D"
    set result [run_check [report_copy hold_netlist] "" $holds]
    list [verdict $result] [regexp {tt: \S+/tt/hold.txt was run on another netlist than} [lindex $result 1]]
} -result {{1 lifcheck: FAIL} 1}

# the idle bench printed 389.57281845 pA at tt, 1% of which is 3.8957 pA
test lifcheck-hold-leak-outside {a hold leak just over 1% off the idle bench's fails} -body {
    set holds [hold_copy leak_outside]
    replace [file join $holds tt hold.txt] "leak amps = 3.89573E-10" "leak amps = 3.93470E-10"
    set result [run_check [report_copy hold_leak_outside] "" $holds]
    list [verdict $result] [regexp {tt/hold.txt: the hold run's leak is 393.47 pA, the idle bench's 389.57281845 pA} [lindex $result 1]]
} -result {{1 lifcheck: FAIL} 1}

test lifcheck-hold-leak-inside {a hold leak just under 1% off the idle bench's passes} -body {
    set holds [hold_copy leak_inside]
    replace [file join $holds tt hold.txt] "leak amps = 3.89573E-10" "leak amps = 3.85680E-10"
    verdict [run_check [report_copy hold_leak_inside] "" $holds]
} -result {0 lifcheck: PASS}

# C_mem over the full-scale swing at tt against the extracted count of MIM and coupling, and of every device at its largest
set hold_tt [lifcheck::hold_results [file join $cases hold tt hold.txt]]
set c_mem [lifcheck::swing_capacitance [lifcheck::intervals [lindex [dict get $hold_tt ramps] 0]] 1.9456 0.9758]
lassign [lifcheck::capacitance [lifcheck::mem_parts [file join $cases report netlists lif_neuron.spice]] nom] c_low c_high

test lifcheck-c-mem-hand {C_mem at tt lies between the MIM and coupling alone and every device at its largest} -body {
    format "%.2f %.2f %.2f" [expr {$c_low * 1e15}] [expr {$c_mem * 1e15}] [expr {$c_high * 1e15}]
} -result {39.12 55.95 76.65}

test lifcheck-c-mem-high {a C_mem just over the extracted count fails} -body {
    set holds [hold_copy c_high]
    scale_steps $holds tt [expr {1.001 * $c_high / $c_mem}]
    set result [run_check [report_copy c_mem_high] "" $holds]
    list [verdict $result] [regexp {tt: C_mem 76.7. fF [^\n]*: the measured C_mem lies outside the extracted count} [lindex $result 1]]
} -result {{1 lifcheck: FAIL} 1}

test lifcheck-c-mem-high-inside {a C_mem just under the top of the extracted count passes} -body {
    set holds [hold_copy c_high_inside]
    scale_steps $holds tt [expr {0.999 * $c_high / $c_mem}]
    verdict [run_check [report_copy c_mem_high_inside] "" $holds]
} -result {0 lifcheck: PASS}

test lifcheck-c-mem-low {a C_mem just under the extracted count fails} -body {
    set holds [hold_copy c_low]
    scale_steps $holds tt [expr {0.999 * $c_low / $c_mem}]
    set result [run_check [report_copy c_mem_low] "" $holds]
    list [verdict $result] [regexp {tt: C_mem 39.0. fF [^\n]*: the measured C_mem lies outside the extracted count} [lindex $result 1]]
} -result {{1 lifcheck: FAIL} 1}

test lifcheck-c-mem-low-inside {a C_mem just over the bottom of the extracted count passes} -body {
    set holds [hold_copy c_low_inside]
    scale_steps $holds tt [expr {1.001 * $c_low / $c_mem}]
    verdict [run_check [report_copy c_mem_low_inside] "" $holds]
} -result {0 lifcheck: PASS}

test lifcheck-c-mem-double {a C_mem read twice too large fails} -body {
    set holds [hold_copy c_double]
    scale_steps $holds ff_hot 2.0
    set result [run_check [report_copy c_mem_double] "" $holds]
    list [verdict $result] [regexp {ff_hot: C_mem 102.6. fF [^\n]*: the measured C_mem lies outside the extracted count} [lindex $result 1]]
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

test lifcheck-nan-printed {a bench log that prints nan fails} -body {
    lifcheck::printed [makeFile "rate_fs_mhz = 1.2\nv_th_cross_v = nan\n" nan.log]
} -returnCodes error -match glob -result {*v_th_cross_v = 'nan' is not a number}

test lifcheck-inf-value {an infinite value in values.csv fails} -body {
    set values [lifcheck::values [makeFile "row,where,value,unit,netlist\nrate_fs,tt,inf,MHz,layout" inf.csv]]
    lifcheck::one_value $values rate_fs tt MHz
} -returnCodes error -result {values.csv: rate_fs at tt is 'inf', not a number}

cleanupTests
