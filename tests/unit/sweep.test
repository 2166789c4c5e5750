package require tcltest
namespace import ::tcltest::*
foreach library {sizes corners target characterisation} {
    source sizer/lib/$library.tcl
}

set neuron [target::read sizer/targets/neuron.tcl]
set fast [target::read tests/cases/targets/rate_2mhz.tcl]

# a target file from a case with one line replaced
proc variant {case name pattern replacement} {
    set chan [open $case r]
    set text [read $chan]
    close $chan
    if {![regsub -line $pattern $text $replacement text]} {
        error "pattern $pattern not found in $case"
    }
    return [makeFile $text $name]
}

proc nano {value} {
    return [format %.2f [expr {$value * 1e9}]]
}

proc sweeps_of {case name pattern replacement} {
    characterise::sweeps [target::read [variant $case $name $pattern $replacement]]
}

# estimate

test sweep-estimate-hand {the default target's estimate against the hand figure} -body {
    # 50 fF x (1.98 V - 1.2 V + 0.15 V + 0.22 V) over 833.33 ns less 2 ns is 69.17 nA
    nano [characterise::full_scale_estimate $neuron]
} -result 69.17

test sweep-estimate-covers {the estimate covers the default's 65.4 nA and the 2 MHz target's 109 nA, by under a fifth} -body {
    set default [characterise::full_scale_estimate $neuron]
    set high [characterise::full_scale_estimate $fast]
    list [expr {$default >= 65.4e-9 && $default < 1.2 * 65.4e-9}] [expr {$high >= 109e-9 && $high < 1.2 * 109e-9}]
} -result {1 1}

test sweep-estimate-missing {a target without rate_fs fails} -body {
    characterise::full_scale_estimate {target {cmem_floor 5e-14 supply {1.62 1.8 1.98}} choices {}}
} -returnCodes error -result {the target gives no rate_fs}

test sweep-dead-time {a period within the dead time stops and names rate_fs} -body {
    sweeps_of sizer/targets/neuron.tcl dead.tcl {^target rate_fs .*$} {target rate_fs 5e8}
} -returnCodes error -match glob -result {target rate_fs 5e8 leaves no time to integrate: its period of 2.00 ns*}

test sweep-dead-time-inside {a period just over the dead time passes the dead-time stop and meets the weak-inversion limit} -body {
    sweeps_of sizer/targets/neuron.tcl live.tcl {^target rate_fs .*$} {target rate_fs 4.9e8}
} -returnCodes error -match glob -result {target rate_fs 4.9e8 with cmem_floor 50e-15 needs about * past 320.0 nA*}

test sweep-no-swing {a supply that tops out at 0.82 V leaves MEM no swing and is named} -body {
    sweeps_of sizer/targets/neuron.tcl flat.tcl {^target supply .*$} {target supply 0.62 0.72 0.82}
} -returnCodes error -match glob -result {target supply 0.62 0.72 0.82 tops out under VTH of 1.2 V*}

# sweeps

test sweep-grid {a grid between two grid points keeps them, 6 points a decade} -body {
    characterise::grid 1e-9 1e-7
} -result {1e-09 1.468e-09 2.154e-09 3.162e-09 4.642e-09 6.813e-09 1e-08 1.468e-08 2.154e-08 3.162e-08 4.642e-08 6.813e-08 1e-07}

test sweep-default {the default target's rate points and stack sweep} -body {
    set sweeps [characterise::sweeps $neuron]
    set rate [dict get $sweeps rate]
    set sweep [dict get $sweeps sweep]
    list [llength $rate] [nano [lindex $rate 0]] [nano [lindex $rate end]] [lindex $sweep 0] [lindex $sweep end]
} -result {7 3.46 79.54 3.162e-09 1e-07}

test sweep-2mhz {the 2 MHz target's rate points reach past its 109 nA and its range's low end, inside the stack sweep} -body {
    set sweeps [characterise::sweeps $fast]
    set rate [dict get $sweeps rate]
    set sweep [dict get $sweeps sweep]
    list [nano [lindex $rate 0]] [nano [lindex $rate end]] [lindex $sweep 0] [lindex $sweep end] \
        [expr {[lindex $rate end] > 109e-9 && [lindex $rate 0] < 0.1 * 109e-9}] \
        [expr {[lindex $sweep 0] <= [lindex $rate 0] && [lindex $sweep end] >= [lindex $rate end]}]
} -result {5.77 132.78 4.642e-09 1.468e-07 1 1}

# limits

test sweep-weak-inside {a 4 MHz target on five 2.67/1 um fingers needs 266.6 nA, under its 267 nA limit, which ends the sweep} -body {
    set case [variant sizer/targets/neuron.tcl four.tcl {^target rate_fs .*$} {target rate_fs 4e6}]
    lindex [dict get [sweeps_of $case inside.tcl {^choice unit\.w .*$} {choice unit.w 2.67}] sweep] end
} -result 2.67e-07

test sweep-weak-grid {the same target on the default 16/1 um unit ends on the grid point of 316.2 nA, under its 320 nA limit} -body {
    set case [variant sizer/targets/neuron.tcl four.tcl {^target rate_fs .*$} {target rate_fs 4e6}]
    lindex [dict get [characterise::sweeps [target::read $case]] sweep] end
} -result 3.162e-07

test sweep-weak-outside {the same target on five 2.66/1 um fingers goes past its 266 nA limit and is named} -body {
    set case [variant sizer/targets/neuron.tcl four.tcl {^target rate_fs .*$} {target rate_fs 4e6}]
    sweeps_of $case outside.tcl {^choice unit\.w .*$} {choice unit.w 2.66}
} -returnCodes error -match glob -result {target rate_fs 4e6 with cmem_floor 50e-15 needs about 231.9 nA at full scale, and the stack sweep must reach 266.6 nA, past 266.0 nA, the most that a 13.3/1 um stack unit*}

test sweep-least-inside {a range from 0.058 puts the lowest rate point just over 2 nA} -body {
    nano [lindex [dict get [sweeps_of sizer/targets/neuron.tcl low.tcl {^target range .*$} {target range 0.058 1.0}] rate] 0]
} -result 2.01

test sweep-least-outside {a range from 0.057 needs 1.97 nA and is named} -body {
    sweeps_of sizer/targets/neuron.tcl lower.tcl {^target range .*$} {target range 0.057 1.0}
} -returnCodes error -match glob -result {target range 0.057 1.0 needs rate points down to 1.97 nA *under the least current of 2.0 nA*}

test sweep-beyond-command {characterise on the 5 MHz target stops before any run and writes nothing} -body {
    set folder [file join [temporaryDirectory] beyond_out]
    file delete -force $folder
    set status [catch {exec tclsh sizer/rate-sizer.tcl characterise tests/cases/targets/rate_5mhz.tcl -o $folder -j 1 2>@1} output]
    list $status [file exists $folder] [lindex [split $output \n] 0]
} -result {1 0 {rate-sizer: target rate_fs 5.0e6 with cmem_floor 50e-15 needs about 290.4 nA at full scale, and the stack sweep must reach 334.0 nA, past 320.0 nA, the most that a 16/1 um stack unit carries in weak inversion}}

cleanupTests
