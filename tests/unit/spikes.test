package require tcltest
namespace import ::tcltest::*
source benches/spikes.tcl

# synthetic neuron: MEM ramps to the crossing, a spike, then MEM jumps to the level after it
proc waveform {name vdd periods} {
    set lines {}
    set t 0.0
    set step 1e-9
    set level $vdd
    foreach period $periods {
        lassign $period length crossing after high width
        set ramp_steps [expr {int($length / $step)}]
        for {set i 0} {$i < $ramp_steps} {incr i} {
            set mem [expr {$level - ($level - $crossing) * $i / double($ramp_steps)}]
            lappend lines [format "%g %g %g %g %g %g" $t $mem $t 0.0 $t $vdd]
            set t [expr {$t + $step}]
        }
        # pulse edges 1 ps wide, so the width at 50% is the given one
        foreach {dt level_spike} [list 1e-12 $high [expr {$width - 1e-12}] $high 1e-12 0.0] {
            set t [expr {$t + $dt}]
            lappend lines [format "%.12g %g %.12g %g %.12g %g" $t $crossing $t $level_spike $t $vdd]
        }
        set t [expr {$t + $step}]
        set level $after
    }
    for {set i 0} {$i < 10} {incr i} {
        lappend lines [format "%g %g %g %g %g %g" $t $level $t 0.0 $t $vdd]
        set t [expr {$t + $step}]
    }
    return [makeFile [join $lines \n] $name]
}

proc rate_of {path} {
    lassign [spikes::load $path] time mem spike vdd
    return [spikes::rate [spikes::find $time $mem $spike $vdd]]
}

test spikes-rate {four complete spikes 1 us apart give 1 MHz} -body {
    set path [waveform w1.txt 1.8 {{1e-6 1.2 1.8 1.8 1e-9} {0.998e-6 1.2 1.8 1.8 1e-9} {0.998e-6 1.2 1.8 1.8 1e-9} {0.998e-6 1.2 1.8 1.8 1e-9}}]
    format %.3f [expr {[rate_of $path] / 1e6}]
} -result 1.000

test spikes-reset-inside {a reset that ends 19 mV below VDD counts} -body {
    set p {1e-6 1.2 1.781 1.8 1e-9}
    rate_of [waveform w2.txt 1.8 [list $p $p $p]]
} -match glob -result {[1-9]*}

test spikes-reset-outside {a reset that ends 21 mV below VDD does not count} -body {
    set p {1e-6 1.2 1.779 1.8 1e-9}
    rate_of [waveform w3.txt 1.8 [list $p $p $p]]
} -result 0.0

test spikes-high-inside {a spike that reaches 91% of VDD counts} -body {
    set p {1e-6 1.2 1.8 1.638 1e-9}
    rate_of [waveform w4.txt 1.8 [list $p $p $p]]
} -match glob -result {[1-9]*}

test spikes-high-outside {a spike that reaches only 89% of VDD is not a spike} -body {
    set p {1e-6 1.2 1.8 1.602 1e-9}
    rate_of [waveform w5.txt 1.8 [list $p $p $p]]
} -result 0.0

test spikes-wide-enough {pulses of 0.41 ns count} -body {
    set p {1e-6 1.2 1.8 1.8 0.41e-9}
    rate_of [waveform w12.txt 1.8 [list $p $p $p]]
} -match glob -result {[1-9]*}

test spikes-too-narrow {pulses of 0.39 ns do not count} -body {
    set p {1e-6 1.2 1.8 1.8 0.39e-9}
    rate_of [waveform w13.txt 1.8 [list $p $p $p]]
} -result 0.0

test spikes-one-complete {fewer than two complete spikes read zero} -body {
    rate_of [waveform w6.txt 1.8 {{1e-6 1.2 1.8 1.8 1e-9} {1e-6 1.2 1.5 1.8 1e-9} {1e-6 1.2 1.5 1.8 1e-9}}]
} -result 0.0

test spikes-partial {an incomplete spike lowers the counted rate} -body {
    set good {1e-6 1.2 1.8 1.8 1e-9}
    set bad {1e-6 1.2 1.7 1.8 1e-9}
    set full [rate_of [waveform w7.txt 1.8 [list $good $good $good $good]]]
    set part [rate_of [waveform w8.txt 1.8 [list $good $good $bad $good]]]
    expr {$part < 0.8 * $full}
} -result 1

proc rate_output {path} {
    set folder [file dirname $path]
    file copy -force $path [file join $folder rate.txt]
    set status [catch {exec env SIGNOFF_DIR=$folder tclsh benches/spikes.tcl rate} text]
    file delete [file join $folder rate.txt]
    return -code $status $text
}

test spikes-worst-order-a {the lowest crossing and reset level, and the widest pulse, are picked} -body {
    set path [waveform w9.txt 1.8 {{1e-6 1.10 1.79 1.8 2e-9} {1e-6 1.15 1.80 1.8 1e-9} {1e-6 1.15 1.80 1.8 1e-9}}]
    set text [rate_output $path]
    list [regexp {v_th_cross_v = 1.10} $text] [regexp {reset_level_v = 1.79} $text] [regexp {t_ref_ns = 2.0} $text]
} -result {1 1 1}

test spikes-worst-order-b {the same picks with the worst values last} -body {
    set path [waveform w10.txt 1.8 {{1e-6 1.15 1.80 1.8 1e-9} {1e-6 1.15 1.80 1.8 1e-9} {1e-6 1.10 1.79 1.8 2e-9}}]
    set text [rate_output $path]
    list [regexp {v_th_cross_v = 1.10} $text] [regexp {reset_level_v = 1.79} $text] [regexp {t_ref_ns = 2.0} $text]
} -result {1 1 1}

test spikes-garbled {a garbled number fails} -body {
    set path [makeFile "0 1.8 0 0 0 1.8\n1e-9 1.7x 1e-9 0 1e-9 1.8\n" g1.txt]
    spikes::load $path
} -returnCodes error -match glob -result {*'1.7x' is not a finite number}

test spikes-nan {a sample of nan fails} -body {
    spikes::load [makeFile "0 1.8 0 0 0 1.8\n1e-9 nan 1e-9 0 1e-9 1.8\n" g3.txt]
} -returnCodes error -match glob -result {*'nan' is not a finite number}

test spikes-columns {a short line fails} -body {
    set path [makeFile "0 1.8 0 0 0 1.8\n1e-9 1.7 1e-9 0\n" g2.txt]
    spikes::load $path
} -returnCodes error -match glob -result {*expected 6 columns*}

test spikes-missing {a missing waveform fails} -body {
    spikes::load [file join [temporaryDirectory] no_such.txt]
} -returnCodes error -match glob -result {no waveform file*}

test spikes-no-spike {a window without a spike reads zero and prints no t_ref} -body {
    set path [waveform w11.txt 1.8 {}]
    file copy -force $path [file join [file dirname $path] rate.txt]
    set status [catch {exec env SIGNOFF_DIR=[file dirname $path] tclsh benches/spikes.tcl rate 2>/dev/null} text]
    file delete [file join [file dirname $path] rate.txt]
    list $status [regexp {rate_fs_mhz = 0.0000} $text] [regexp {t_ref} $text]
} -result {0 1 0}

proc idle_output {leak {periods {}}} {
    set path [waveform idle.txt 1.8 $periods]
    makeFile "0 $leak\n" leak.txt
    return [exec env SIGNOFF_DIR=[file dirname $path] tclsh benches/spikes.tcl idle]
}

test spikes-leak-up {a leak that pulls MEM up adds no spike} -body {
    idle_output 1e-12
} -result {idle_spikes = 0}

test spikes-leak-down {a net current that pulls MEM down counts as a spike} -body {
    idle_output -1e-12
} -result {idle_spikes = 1}

test spikes-idle-fired {two spikes in the idle window count with a leak toward VDD} -body {
    set p {1e-6 1.2 1.8 1.8 1e-9}
    idle_output 1e-12 [list $p $p]
} -result {idle_spikes = 2}

test spikes-idle-fired-held {spikes in the window and a net pull-down at V_TH add up} -body {
    set p {1e-6 1.2 1.8 1.8 1e-9}
    idle_output -1e-12 [list $p $p $p]
} -result {idle_spikes = 4}

test spikes-idle-partial {an incomplete spike in the idle window still counts} -body {
    idle_output 1e-12 {{1e-6 1.2 1.5 1.8 1e-9}}
} -result {idle_spikes = 1}

test spikes-leak-garbled {a garbled leak point fails} -body {
    catch {idle_output nan1} text
    string match {*expected one leak value*} $text
} -result 1

proc powerup_output {path} {
    spikes::powerup_figures $path
}

# supply ramp from 0 V over the first microsecond with spikes near its top, then spikes
proc ramped {name spikes_before spikes_after} {
    set lines {}
    set t 0.0
    set starts {}
    for {set k 0} {$k < $spikes_before} {incr k} {
        lappend starts [expr {920 + 20 * $k}]
    }
    for {set i 0} {$i <= 1000} {incr i} {
        set v [expr {1.8 * $i / 1000.0}]
        lappend lines [format "%.12g %g %.12g %g %.12g %g" $t $v $t 0.0 $t $v]

        # a 0.6 ns pulse at the supply of the moment, above 90% of the final VDD
        if {$i in $starts} {
            foreach {dt level} [list 1e-12 $v 0.6e-9 $v 0.601e-9 0.0] {
                set u [expr {$t + $dt}]
                lappend lines [format "%.12g %g %.12g %g %.12g %g" $u $v $u $level $u $v]
            }
        }
        set t [expr {$t + 1e-9}]
    }
    set path [waveform ${name}_tail.txt 1.8 [lrepeat $spikes_after {1e-6 1.2 1.8 1.8 1e-9}]]
    set chan [open $path r]
    foreach line [split [string trim [read $chan]] \n] {
        lassign [regexp -all -inline {\S+} $line] a m b s c v
        lappend lines [format "%.12g %s %.12g %s %.12g %s" [expr {$a + $t}] $m [expr {$b + $t}] $s [expr {$c + $t}] $v]
    }
    close $chan
    return [makeFile [join $lines \n] $name.txt]
}

test spikes-powerup {complete spikes after the ramp are counted} -body {
    powerup_output [ramped p1 0 3]
} -output "powerup_spikes = 3\n"

test spikes-powerup-none {no spike after the ramp reads zero} -body {
    powerup_output [ramped p2 0 0]
} -output "powerup_spikes = 0\n"

test spikes-powerup-ramp {spikes while the supplies ramp are not counted} -body {
    powerup_output [ramped p3 2 3]
} -output "powerup_spikes = 3\n"

test spikes-powerup-ramp-only {spikes only while the supplies ramp read zero} -body {
    powerup_output [ramped p4 2 0]
} -output "powerup_spikes = 0\n"

test spikes-powerup-ramp-seen {the ramp's spikes are spikes to the counter, so only the settling filter drops them} -body {
    lassign [spikes::load [ramped p5 2 0]] time mem spike vdd
    llength [spikes::find $time $mem $spike $vdd]
} -result 2

test spikes-finite {finite numbers pass, nan, inf, an overflow and a garbled one do not} -body {
    lmap value {1.5 -2e-9 nan -Inf inf 1e400 1x {}} {numbers::finite $value}
} -result {1 1 0 0 0 0 0 0}

cleanupTests
