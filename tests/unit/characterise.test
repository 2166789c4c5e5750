package require tcltest
namespace import ::tcltest::*
foreach library {sizes corners target netlist characterisation characterise} {
    source sizer/lib/$library.tcl
}

set cases [file join [pwd] tests cases characterise]
set compact [file join [pwd] tests cases compact.tcl]
set work [makeDirectory characterise_work]
set output [file join $work characterisation.tcl]
set sweeps [characterise::sweeps [target::read sizer/targets/neuron.tcl]]

# the 13-point sweep from 1 nA to 100 nA that the case logs hold
set case_context [dict create sweep [characterise::grid 1e-9 1e-7]]

proc loaded {path} {
    set reader [interp create -safe]
    set chan [open $path r]
    $reader eval [read $chan]
    close $chan
    set result [$reader eval {set characterisation}]
    interp delete $reader
    return $result
}

# a deck from the cases run through the runner in a folder of its own, giving its figures
proc run_case {name substitutions} {
    set folder [file join $::work $name]
    set chan [open [file join $::cases $name.sp] r]
    set text [string map $substitutions [read $chan]]
    close $chan
    set job [characterise::Spice case $name $folder $text [list apply {{folder} {
        set log [file join $folder run.log]
        set ::figures [characterise::Figures $log]
        if {[dict size $::figures] == 0} {
            error "$log: no figures"
        }
        return {}
    }}]]
    characterise::execute [list $job] 1
    return $::figures
}

# a case log copied into a run folder as the job's own log
proc case_folder {case name file} {
    set folder [file join $::work $name]
    file mkdir $folder
    file copy -force [file join $::cases $case] [file join $folder $file]
    return $folder
}

test characterise-run-tt {every job at tt runs and the file is written} -body {
    characterise::run $compact {tt {tt 1.8 27}} $sweeps $work 3 "written by rate-sizer characterise test"
    file exists $output
} -match glob -output {characterise: 15 ngspice runs, 2 other runs, *} -result 1

test characterise-first-line {the file names the command that wrote it} -body {
    set chan [open $output r]
    gets $chan line
    close $chan
    set line
} -result {# written by rate-sizer characterise test}

test characterise-keys {a safe interpreter reads every key of the format} -body {
    set c [loaded $output]
    list [lsort [dict keys [dict get $c corners tt]]] [lsort [dict keys [dict get $c caps]]] \
        [lsort [dict keys [dict get $c corners tt eta]]]
} -result {{converter eta k leak leg neuron process rates reset stack temp vdd vt} total {1 2 3 4}}

test characterise-eta-hand {eta of the 3-high stack agrees with two operating points a decade apart within 5%} -body {
    set c [loaded $output]
    set fitted [dict get $c corners tt eta 3 eta]
    set vt [dict get $c corners tt vt]
    set figures [run_case stack3_two_points [list @header@ [characterise::Header {tt 1.8 27}] \
        @cells@ [file join $work characterise spice]]]
    set low [dict get $figures 3e-9 v(top)]
    set high [dict get $figures 3e-8 v(top)]
    set hand [expr {($high - $low) / (3 * $vt * log(10))}]
    expr {abs($fitted / $hand - 1) < 0.05}
} -result 1

test characterise-implied-n {K2 and eta of the 3-high stack give N = 3 at tt} -body {
    set c [loaded $output]
    set k2 [dict get $c corners tt k k2]
    set eta [dict get $c corners tt eta 3 eta]
    expr {round(1.0 / ($k2 * $eta * [dict get $c corners tt vt]))}
} -result 3

test characterise-rates {at least six rate points, rising with V} -body {
    set points [dict get [loaded $output] corners tt rates]
    set rising 1
    foreach a [lrange $points 0 end-1] b [lrange $points 1 end] {
        if {[dict get $b v] <= [dict get $a v] || [dict get $b rate] <= [dict get $a rate]} {
            set rising 0
        }
    }
    list [expr {[llength $points] >= 6}] $rising
} -result {1 1}

test characterise-neuron {three whole-neuron points, rising with the input, the fastest near the rate point at its current} -body {
    set c [loaded $output]
    set points [dict get $c corners tt neuron]
    set rising 1
    foreach a [lrange $points 0 end-1] b [lrange $points 1 end] {
        if {[dict get $b current] <= [dict get $a current] || [dict get $b rate] <= [dict get $a rate]} {
            set rising 0
        }
    }
    list [llength $points] $rising [expr {[dict get [lindex $points end] current] == [format %.6g [dict get $sweeps full_scale]]}]
} -result {3 1 1}

# a neuron run's folder from a case log and waveform
proc neuron_folder {name log waveform} {
    set folder [case_folder $log $name run.log]
    if {$waveform ne ""} {
        file copy -force [file join $::cases $waveform] [file join $folder rate.txt]
    }
    return $folder
}

test characterise-neuron-few {a whole-neuron run with two complete spikes fails} -body {
    characterise::NeuronDone tt 1 6.9e-8 [neuron_folder neuron_few neuron_clean.log neuron_two_spikes.txt]
} -returnCodes error -match glob -result {2 complete spikes in *rate.txt, at least 4 are needed}

test characterise-neuron-garbled {a garbled whole-neuron waveform fails} -body {
    characterise::NeuronDone tt 1 6.9e-8 [neuron_folder neuron_garbled neuron_clean.log neuron_garbled.txt]
} -returnCodes error -match glob -result {*line 3: 'nan' is not a finite number}

test characterise-neuron-no-waveform {a whole-neuron run without its waveform fails} -body {
    characterise::NeuronDone tt 1 6.9e-8 [neuron_folder neuron_no_waveform neuron_clean.log ""]
} -returnCodes error -match glob -result {no waveform file *rate.txt}

test characterise-neuron-error {an ngspice error in a whole-neuron run fails} -body {
    characterise::NeuronDone tt 1 6.9e-8 [neuron_folder neuron_error neuron_error.log neuron_two_spikes.txt]
} -returnCodes error -match glob -result {ngspice reported 'Error: unknown subckt: sizer_lif_neuron'*}

test characterise-deck-error {a deck error fails the runner, naming corner and job} -body {
    run_case broken {}
} -returnCodes error -match glob -result {corner case, job broken: *}

test characterise-no-figure {a run that prints no figure fails} -body {
    run_case silent {}
} -returnCodes error -match glob -result {corner case, job silent: *no figures}

test characterise-truncated {a sweep cut short fails} -body {
    set folder [case_folder eta_truncated.out truncated run.log]
    characterise::EtaDone $case_context tt $folder
} -returnCodes error -match glob -result {*7 sweep points, 13 expected}

test characterise-garbled {a garbled value in a sweep fails} -body {
    set folder [case_folder eta_garbled.out garbled run.log]
    characterise::EtaDone $case_context tt $folder
} -returnCodes error -match glob -result {*unparsed line 'v(top3) = nan'}

test characterise-missing-log {a missing log fails} -body {
    characterise::EtaDone $case_context tt [file join $work nowhere]
} -returnCodes error -match glob -result {no file *run.log}

test characterise-leg {the leg sweep holds a drain near VREF and a full weight near 15 units at tt} -body {
    set leg [dict get [loaded $output] corners tt leg]
    set drains [dict get $leg vds]
    set ratios [dict get $leg ratio]
    list [llength [dict get $leg currents]] [expr {[tcl::mathfunc::min {*}$drains] > 0.29}] \
        [expr {[tcl::mathfunc::min {*}$ratios] > 0.9 && [tcl::mathfunc::max {*}$ratios] < 1.1}]
} -result {10 1 1}

test characterise-leg-truncated {a leg sweep cut short fails} -body {
    set folder [case_folder leg_truncated.out leg_truncated run.log]
    characterise::LegDone $case_context tt $folder
} -returnCodes error -match glob -result {*7 sweep points, 13 expected}

test characterise-leg-garbled {a garbled drain in the leg sweep fails} -body {
    set folder [case_folder leg_garbled.out leg_garbled run.log]
    characterise::LegDone $case_context tt $folder
} -returnCodes error -match glob -result {*unparsed line 'l3 = nan'}

test characterise-leg-no-off {a leg sweep without its weight-0 current fails} -body {
    set folder [case_folder leg_no_off.out leg_no_off run.log]
    characterise::LegDone $case_context tt $folder
} -returnCodes error -match glob -result {*no off at 6.66667e-11 A}

test characterise-unit-width {the provisional unit is as narrow as weak inversion allows at the sweep's top} -body {
    # 100 nA / 15 at 2 um and 20 nA per square is 0.667 um
    list [characterise::unit_width 2 [expr {1e-7 / 15}]] [characterise::unit_width 2 1e-10]
} -result {0.67 0.42}

test characterise-gate-inside {a rate point at the sweep's top end takes the top voltage} -body {
    characterise::Interpolate {1e-09 1e-08 1e-07} {0.6 0.8 1.0} 1e-07 3
} -result 1.00000

test characterise-gate-outside {a rate point just past the sweep fails, never extrapolated} -body {
    characterise::Interpolate {1e-09 1e-08 1e-07} {0.6 0.8 1.0} 1.01e-07 3
} -returnCodes error -result {the rate point at 101.00 nA lies outside the sweep of the 3-high stack, 1.00 nA to 100.00 nA}

test characterise-gate-below {a rate point just under the sweep fails} -body {
    characterise::Interpolate {1e-09 1e-08 1e-07} {0.6 0.8 1.0} 0.99e-09 3
} -returnCodes error -match glob -result {the rate point at 0.99 nA lies outside*}

test characterise-no-mim {an extracted probe without its MIMs fails} -body {
    set folder [case_folder extract_no_mim.spice no_mim sizer_lif_neuron.spice]
    characterise::ExtractDone $folder
} -returnCodes error -match glob -result {*holds no MIM device}

test characterise-header-typical {a typical corner takes the kit's section} -body {
    string match {.lib */sky130.lib.spice tt} [lindex [split [characterise::Header {tt 1.8 27}] \n] 0]
} -result 1

test characterise-header-rescap {a high corner exchanges the resistor and capacitor files} -body {
    set header [characterise::Header {ss 1.62 -40 high high}]
    list [regexp {parameters_cap_high} $header] [regexp {res_high__cap_high\.spice} $header] \
        [regexp {cap_nom|\.lib } $header] [regexp -line {^\.temp -40$} $header]
} -result {1 1 0 1}

test characterise-failed-fit {a fit past its bound fails and leaves no characterisation} -body {
    set saved $fit::eta_bound_mv
    set fit::eta_bound_mv 0.001
    set status [catch {characterise::run $compact {tt {tt 1.8 27}} $sweeps $work 3} message]
    set fit::eta_bound_mv $saved
    list $status [string match {corner tt, job eta: eta fit: residual*} $message] [file exists $output]
} -result {1 1 0}

removeDirectory characterise_work
test characterise-format-order {keys that jobs fill in either order give the same file} -body {
    set first [dict create corners [dict create tt [dict create vt 0.0257 eta [dict create 2 {slope 1} 1 {slope 2}] k {k1 1}]] \
        caps {} caps_source probe]
    set second [dict create corners [dict create tt [dict create k {k1 1} eta [dict create 1 {slope 2} 2 {slope 1}] vt 0.0257]] \
        caps {} caps_source probe]
    list [expr {[characterise::Format $first header] eq [characterise::Format $second header]}] \
        [regexp {eta \{\n +1 \{slope 2\}\n +2 \{slope 1\}} [characterise::Format $second header]]
} -result {1 1}

cleanupTests
