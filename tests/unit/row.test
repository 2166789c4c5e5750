package require tcltest
namespace import ::tcltest::*
source benches/row.tcl

proc codes {} {
    return [lrange [row::sequence 16] 1 end]
}

# rates on a line through 1.5 MHz at code 15, with offsets at some codes
proc bent {offsets} {
    set result {}
    foreach code [codes] {
        set offset [expr {[dict exists $offsets $code] ? [dict get $offsets $code] : 0.0}]
        lappend result [expr {1e5 * $code + $offset}]
    }
    return $result
}

# offsets of +size -size -size +size on four neighbouring codes leave the least-squares line where it was
proc bend {first size} {
    return [dict create $first $size [expr {$first + 1}] [expr {-$size}] [expr {$first + 2}] [expr {-$size}] [expr {$first + 3}] $size]
}

proc deviation_of {rates} {
    format %.3f [row::deviation [codes] $rates]
}

test row-deviation-linear {rates on a line deviate by nothing} -body {
    deviation_of [bent {}]
} -result 0.000

# 75.15 kHz off a line that reads 1.5 MHz at code 15 is 5.01%
test row-deviation-past-limit {a bend of 75.15 kHz reads 5.010%} -body {
    deviation_of [bent [bend 6 75.15e3]]
} -result 5.010

test row-deviation-inside-limit {a bend of 74.85 kHz reads 4.990%} -body {
    deviation_of [bent [bend 6 74.85e3]]
} -result 4.990

test row-deviation-largest-first {the larger of two bends is picked when it comes first} -body {
    deviation_of [bent [dict merge [bend 1 45e3] [bend 10 30e3]]]
} -result 3.000

test row-deviation-largest-last {the larger of two bends is picked when it comes last} -body {
    deviation_of [bent [dict merge [bend 1 30e3] [bend 10 45e3]]]
} -result 3.000

test row-deviation-no-spike {a code without two complete spikes gives 100} -body {
    set rates [bent {}]
    lset rates 7 0.0
    deviation_of $rates
} -result 100.000

test row-deviation-no-spike-full {no complete spike at code 15 gives 100} -body {
    set rates [bent {}]
    lset rates end 0.0
    deviation_of $rates
} -result 100.000

test row-deviation-garbled {a rate that is not a number fails} -body {
    set rates [bent {}]
    lset rates 3 nan
    deviation_of $rates
} -returnCodes error -result {rate 'nan' is not a number of zero or more}

test row-least-first {the least of four unequal rates is found when it comes first} -body {
    row::least {1.1e6 1.3e6 1.2e6 1.4e6}
} -result 1.1e6

test row-least-last {the least of four unequal rates is found when it comes last} -body {
    row::least {1.4e6 1.2e6 1.3e6 1.1e6}
} -result 1.1e6

test row-least-silent {a neuron without two complete spikes makes the least rate zero} -body {
    row::least {1.4e6 0.0 1.3e6 1.1e6}
} -result 0.0

test row-least-three {three rates for four neurons fail} -body {
    row::least {1.4e6 1.2e6 1.3e6}
} -returnCodes error -result {expected 4 rates, found 3}

test row-least-garbled {a garbled rate fails} -body {
    row::least {1.4e6 1.2x6 1.3e6 1.1e6}
} -returnCodes error -result {rate '1.2x6' is not a number of zero or more}

# a neuron's wrdata columns at 1.8 V: MEM falls from VDD to 1.2 V in 1 us, SPIKE is high for 1 ns,
# and MEM returns to the level given
proc neuron {name spikes {level 1.8}} {
    set lines {}
    set t 0.0
    set top 1.8
    for {set k 0} {$k < $spikes} {incr k} {
        for {set i 0} {$i < 99} {incr i} {
            set mem [expr {$top - 0.6 * $i / 98.0}]
            lappend lines [format "%.12g %g %.12g 0 %.12g 1.8" $t $mem $t $t]
            set t [expr {$t + 1e-8}]
        }
        foreach spike {1.8 1.8 0} step {1e-12 1e-9 1e-12} {
            set t [expr {$t + $step}]
            lappend lines [format "%.12g 1.2 %.12g %g %.12g 1.8" $t $t $spike $t]
        }
        set top $level
        set t [expr {$t + 1e-8}]
    }
    for {set i 0} {$i < 10} {incr i} {
        lappend lines [format "%.12g %g %.12g 0 %.12g 1.8" $t $top $t $t]
        set t [expr {$t + 1e-8}]
    }
    return [makeFile [join $lines \n] $name]
}

test row-rate-complete {three complete spikes about 1 us apart give about 1 MHz} -body {
    format %.2f [expr {[row::counted_rate [neuron n1.txt 3]] / 1e6}]
} -cleanup {
    removeFile n1.txt
} -result 1.00

test row-rate-incomplete {spikes whose reset stops 0.1 V short give no rate} -body {
    row::counted_rate [neuron n2.txt 3 1.7]
} -cleanup {
    removeFile n2.txt
} -result 0.0

test row-count-incomplete {every rise of SPIKE is a spike for the isolation count, complete or not} -body {
    row::spike_count [neuron n3.txt 2 1.7]
} -cleanup {
    removeFile n3.txt
} -result 2

test row-count-none {a quiet neuron counts no spike} -body {
    row::spike_count [neuron n4.txt 0]
} -cleanup {
    removeFile n4.txt
} -result 0

test row-rate-missing {a missing waveform fails} -body {
    row::counted_rate [file join [temporaryDirectory] no_such_neuron.txt]
} -returnCodes error -match glob -result {no waveform file *no_such_neuron.txt}

test row-rate-garbled {a waveform with a garbled sample fails} -setup {
    set path [makeFile "0 1.8 0 0 0 1.8\n1e-9 1.7x 1e-9 0 1e-9 1.8\n" garbled.txt]
} -body {
    row::counted_rate $path
} -cleanup {
    removeFile garbled.txt
} -returnCodes error -match glob -result {*line 2: '1.7x' is not a finite number}

test row-rate-truncated {a waveform cut off inside a line fails} -setup {
    set path [makeFile "0 1.8 0 0 0 1.8\n1e-9 1.7 1e-9" truncated.txt]
} -body {
    row::counted_rate $path
} -cleanup {
    removeFile truncated.txt
} -returnCodes error -match glob -result {*line 2: expected 6 columns, found 3}

test row-count-garbled {the isolation count fails on a garbled waveform} -setup {
    set path [makeFile "0 1.8 0 0 0 1.8\n1e-9 1.7 1e-9 high 1e-9 1.8\n" garbled.txt]
} -body {
    row::spike_count $path
} -cleanup {
    removeFile garbled.txt
} -returnCodes error -match glob -result {*'high' is not a finite number}

test row-isolation-silent-first {a silent neighbour before the quiet neuron leaves isolation undecided} -body {
    row::isolation {0 0.0 1 0.0 2 1.3e6 3 1.3e6} 1
} -returnCodes error -result {neuron 0 shows no two complete spikes at full weight, so the quiet neuron saw no disturbance}

test row-isolation-silent-last {a silent neighbour after the quiet neuron leaves isolation undecided} -body {
    row::isolation {0 1.3e6 1 0.0 2 1.3e6 3 0.0} 1
} -returnCodes error -match glob -result {neuron 3 shows no two complete spikes*}

test row-isolation-firing {neighbours that fire let the count stand} -body {
    row::isolation {0 1.3e6 1 0.0 2 1.2e6 3 1.3e6} 1
} -result {}

test row-mem-flat {MEM of the extracted row is a flat net} -body {
    lmap n {0 1 2 3} {row::mem_node tests/cases/row/flat.spice $n}
} -result {xdut.xn0_mem xdut.xn1_mem xdut.xn2_mem xdut.xn3_mem}

test row-mem-schematic {MEM of the schematic row lies inside each neuron} -body {
    row::mem_node tests/cases/row/hierarchy.spice 2
} -result xdut.xn2.mem

test row-mem-missing {a netlist without MEM fails} -body {
    row::mem_node tests/cases/row/no_mem.spice 1
} -returnCodes error -match glob -result {*has no MEM of neuron 1*}

test row-mem-no-netlist {a missing netlist fails} -body {
    row::mem_node tests/cases/row/no_such_row.spice 1
} -returnCodes error -result {no netlist tests/cases/row/no_such_row.spice}

test row-bits {code 5 turns on legs 1 and 4} -body {
    row::bits 5
} -result {vdd 0 vdd 0}

test row-bits-full {code 15 turns on every leg} -body {
    row::bits 15
} -result {vdd vdd vdd vdd}

test row-bits-past {code 16 fails} -body {
    row::bits 16
} -returnCodes error -result {weight code '16' is not a whole number from 0 to 15}

test row-code-runs {the weights runs hold every code from 1 to 15 once} -body {
    set codes [lsearch -all -inline -not [concat {*}$row::code_runs] 0]
    list [llength $codes] [lsort -integer -unique $codes]
} -result [list 15 [codes]]

test row-deck {a deck feeds the row's bias and unit currents, sets the bits and starts every MEM} -setup {
    set folder [makeDirectory deck_row]
    set saved [array get ::env SIGNOFF_*]
    set ::env(SIGNOFF_HEADER) /corner/header.spice
    set ::env(SIGNOFF_NETLIST) [file normalize tests/cases/row/flat.spice]
} -body {
    row::deck $folder {15 0 1 8} 4.12e-9 2.7e-6 -start 1.25
    set chan [open [file join $folder run.sp] r]
    set lines [split [read $chan] \n]
    close $chan
    lmap line [list {.include /corner/header.spice} ".include $::env(SIGNOFF_NETLIST)" {IBIAS vdda ibias 4e-08} {IUNIT vdda iunit 1.648e-08} \
        {XDUT vdd vdda 0 vref vth ibias iunit vdd vdd vdd vdd 0 0 0 0 vdd 0 0 0 0 0 0 vdd spike0 spike1 spike2 spike3 lif_row} \
        {.ic v(xdut.xn0_mem)=1.25} {.ic v(xdut.xn3_mem)=1.25} {CSPIKE2 spike2 0 100f} {set num_threads=1} {.option trtol=1} \
        {tran 3.375e-10 2.7e-06} {wrdata neuron1.txt v(xdut.xn1_mem) v(spike1) v(vdd)}] {
        expr {$line in $lines}
    }
} -cleanup {
    array unset ::env SIGNOFF_*
    array set ::env $saved
    removeDirectory deck_row
} -result {1 1 1 1 1 1 1 1 1 1 1 1}

test row-deck-codes {a deck for three neurons fails} -setup {
    set saved [array get ::env SIGNOFF_*]
    set ::env(SIGNOFF_HEADER) /corner/header.spice
    set ::env(SIGNOFF_NETLIST) [file normalize tests/cases/row/flat.spice]
} -body {
    row::deck [file join [temporaryDirectory] deck_three] {15 15 15} 4.12e-9 2.7e-6
} -cleanup {
    array unset ::env SIGNOFF_*
    array set ::env $saved
} -returnCodes error -result {a row run needs 4 codes, found 3}

# VDD at 1.8 V supplies 10 nA up to 2 us and 20 nA after it
proc supplies {name} {
    set lines {}
    for {set i 0} {$i <= 40} {incr i} {
        set t [expr {$i * 1e-7}]
        set current [expr {$t < 2e-6 - 1e-12 ? -10e-9 : -20e-9}]
        lappend lines [format "%g %g %g -5e-08 %g 1.8 %g 1.8" $t $current $t $t $t]
    }
    return [makeFile [join $lines \n] $name]
}

test row-idle-power {the power from VDD over the second half counts VDD alone} -body {
    format %.3f [expr {[row::idle_power [supplies s1.txt] 2e-6 4e-6] * 1e9}]
} -cleanup {
    removeFile s1.txt
} -result 36.000

test row-idle-power-first-half {the first half reads the lower current} -body {
    format %.3f [expr {[row::idle_power [supplies s2.txt] 0 1.9e-6] * 1e9}]
} -cleanup {
    removeFile s2.txt
} -result 18.000

test row-idle-power-garbled {a supply file with a garbled current fails} -setup {
    set path [makeFile "0 -1e-8 0 -5e-8 0 1.8 0 1.8\n1e-7 -1e-8 1e-7 -5e-8 1e-7 1.8x 1e-7 1.8\n" garbled_supply.txt]
} -body {
    row::idle_power $path 0 1e-7
} -cleanup {
    removeFile garbled_supply.txt
} -returnCodes error -match glob -result {*line 2: '1.8x' is not a finite number}

test row-idle-power-missing {a missing supply file fails} -body {
    row::idle_power [file join [temporaryDirectory] no_such_supply.txt] 2e-6 4e-6
} -returnCodes error -match glob -result {no supply file *}

test row-unit {the unit current comes from the sizes file} -body {
    row::unit_current tests/cases/row/sizes.tcl
} -result 4.12e-09

test row-unit-absent {a sizes file without a unit current fails} -body {
    row::unit_current tests/cases/row/sizes_no_unit.tcl
} -returnCodes error -result {sizes file tests/cases/row/sizes_no_unit.tcl gives no unit current}

test row-unit-garbled {a garbled unit current fails} -body {
    set chan [open tests/cases/row/sizes.tcl r]
    set text [string map {"input unit_current 4.12e-09" "input unit_current 4.1x2e-09"} [read $chan]]
    close $chan
    set path [makeFile $text sizes_garbled.tcl]
    catch {row::unit_current $path} message
    string map [list $path sizes_garbled.tcl] $message
} -match glob -result {sizes file sizes_garbled.tcl: input unit_current 4.1x2e-09*}

# the command fails on its inputs before it simulates anything
proc command {bench args} {
    set folder [makeDirectory row_command]
    set status [catch {
        exec env SIGNOFF_CORNER=tt SIGNOFF_DIR=$folder SIGNOFF_HEADER=/corner/header.spice \
            SIGNOFF_NETLIST=[file normalize tests/cases/row/flat.spice] {*}$args tclsh benches/row.tcl $bench
    } text]
    set made [glob -nocomplain -directory $folder *]
    removeDirectory row_command
    list $status $text $made
}

test row-command-bench {the command fails on an unknown bench} -body {
    command noise SIZER_PREDICT=tests/cases/predict_small.tcl SIZES=tests/cases/row/sizes.tcl
} -result {1 {row: usage: tclsh benches/row.tcl rowrate|weights|rowidle|rowiso} {}}

test row-command-prediction {the command fails on a missing prediction} -body {
    command weights SIZER_PREDICT=tests/cases/no_such_prediction.tcl SIZES=tests/cases/row/sizes.tcl
} -result {1 {row: no prediction file tests/cases/no_such_prediction.tcl} {}}

test row-command-corner {the command fails on a corner the prediction lacks} -body {
    command rowrate SIZER_PREDICT=tests/cases/predict_small.tcl SIZER_CORNER=ss_hot SIZES=tests/cases/row/sizes.tcl
} -result {1 {row: the prediction has no corner ss_hot} {}}

test row-command-sizes {the command fails on a sizes file without a unit current} -body {
    command rowiso SIZER_PREDICT=tests/cases/predict_small.tcl SIZES=tests/cases/row/sizes_no_unit.tcl
} -result {1 {row: sizes file tests/cases/row/sizes_no_unit.tcl gives no unit current} {}}

test row-command-netlist {the command fails on a netlist without MEM before ngspice starts} -body {
    command rowidle SIZER_PREDICT=tests/cases/predict_small.tcl SIZES=tests/cases/row/sizes.tcl \
        SIGNOFF_NETLIST=[file normalize tests/cases/row/no_mem.spice]
} -match glob -result {1 {row: *has no MEM of neuron 0*} {}}

cleanupTests
