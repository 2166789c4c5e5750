source [file join [file dirname [info script]] spikes.tcl]
source [file join [file dirname [info script]] .. sizer lib predict.tcl]

namespace eval rates {
    variable periods 4
    variable parallel 2
    variable steps_per_period 2000

    # a pulse high for longer than this at the window's end is a stuck SPIKE, not one the window cut off
    variable stuck_pulse 20e-9
    variable linearity_points {10 20 30 40 50 60 70 80 90 100}
}

# least-squares line through the points as {offset slope}
proc rates::line {currents rates} {
    set count [llength $currents]
    if {$count < 2 || [llength $rates] != $count} {
        error "a line needs two or more points with one rate each, found [llength $currents] currents and [llength $rates] rates"
    }
    set mean_current [expr {[tcl::mathop::+ {*}$currents] / double($count)}]
    set mean_rate [expr {[tcl::mathop::+ {*}$rates] / double($count)}]
    set spread 0.0
    set covariance 0.0
    foreach current $currents rate $rates {
        set spread [expr {$spread + ($current - $mean_current) ** 2}]
        set covariance [expr {$covariance + ($current - $mean_current) * ($rate - $mean_rate)}]
    }
    if {$spread <= 0} {
        error "a line needs two or more distinct currents"
    }
    set slope [expr {$covariance / $spread}]
    return [list [expr {$mean_rate - $slope * $mean_current}] $slope]
}

# largest distance of a rate from the line, in % of the line at full scale
proc rates::deviation {currents rates full_scale} {
    foreach rate $rates {
        if {$rate <= 0} {
            return 100.0
        }
    }
    lassign [line $currents $rates] offset slope
    set scale [expr {$offset + $slope * $full_scale}]
    if {$scale <= 0} {
        return 100.0
    }
    set worst 0.0
    foreach current $currents rate $rates {
        set worst [expr {max($worst, abs($rate - ($offset + $slope * $current)))}]
    }
    return [expr {100.0 * $worst / $scale}]
}

proc rates::error_pct {simulated predicted} {
    if {![string is double -strict $predicted] || $predicted <= 0} {
        error "predicted rate '$predicted' is not a positive number"
    }
    return [expr {100.0 * abs($simulated - $predicted) / $predicted}]
}

proc rates::model {prediction corner} {
    if {![dict exists $prediction corners $corner]} {
        error "the prediction has no corner $corner"
    }
    return [dict get $prediction corners $corner]
}

# transient length for a current, in predicted periods
proc rates::window {model current} {
    variable periods
    set rate [predict::rate $model $current]
    if {$rate <= 0} {
        error "the prediction gives no spikes at [format %.4g $current] A, so the window is undefined"
    }
    return [expr {$periods / $rate}]
}

proc rates::deck {folder current stop} {
    variable steps_per_period
    variable periods
    file mkdir $folder
    set step [format %.4g [expr {$stop / $periods / $steps_per_period}]]
    set chan [open [file join $folder run.sp] w]
    puts $chan "lif_neuron at [format %.4g $current] A for [format %.4g $stop] s"
    puts $chan ".include $::env(SIGNOFF_HEADER)"
    puts $chan ".include $::env(SIGNOFF_NETLIST)"

    # At the default trtol of 7, ngspice took a reset at the hot corners in 1 ns steps and SPIKE fell between samples.
    # trtol=1 shortens its steps through each spike.
    puts $chan ".option trtol=1"
    puts $chan "VDD vdd 0 {vdd}"
    puts $chan "VDDA vdda 0 {vdd}"
    puts $chan "VREF vref 0 0.3"
    puts $chan "VTH vth 0 1.2"
    puts $chan "IBIAS vdda ibias 10n"
    puts $chan "IIN iin 0 [format %.6g $current]"
    puts $chan "XDUT vdd vdda 0 iin vref vth ibias spike lif_neuron"
    puts $chan "CSPIKE spike 0 100f"
    puts $chan ".ic v(xdut.mem)={vdd}"
    puts $chan ".control"
    puts $chan "set num_threads=1"
    puts $chan "tran $step [format %.6g $stop]"
    puts $chan "wrdata rate.txt v(xdut.mem) v(spike) v(vdd)"
    puts $chan ".endc"
    puts $chan ".end"
    close $chan
}

# ngspice on each folder's run.sp, a few at once
proc rates::simulate {folders} {
    variable parallel
    variable running 0
    variable failures {}
    set waiting $folders
    while {[llength $waiting] > 0 || $running > 0} {
        while {$running < $parallel && [llength $waiting] > 0} {
            set waiting [lassign $waiting folder]
            start $folder
        }
        vwait [namespace current]::running
    }
    if {[llength $failures] > 0} {
        error [join $failures \n]
    }
}

proc rates::start {folder} {
    variable running
    set here [pwd]
    cd $folder
    file delete rate.txt
    set pipe [open |[list ngspice -b run.sp 2>@1] r]
    cd $here
    set log [open [file join $folder run.log] w]
    fconfigure $pipe -blocking 0
    fileevent $pipe readable [list [namespace current]::collect $pipe $log $folder]
    incr running
}

proc rates::collect {pipe log folder} {
    variable running
    variable failures
    puts -nonewline $log [read $pipe]
    if {![eof $pipe]} {
        return
    }
    fconfigure $pipe -blocking 1
    set status [catch {close $pipe} message]
    close $log
    set problem [check $folder]
    if {$status && $problem eq ""} {
        set problem "ngspice ended with an error ($message)"
    }
    if {$problem ne ""} {
        lappend failures "[file join $folder run.log]: $problem"
    }
    incr running -1
}

# first error line of a run, or why its waveform is missing
proc rates::check {folder} {
    set chan [open [file join $folder run.log] r]
    set text [read $chan]
    close $chan
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*error|timestep too small|simulation\(s\) aborted|simulation interrupted} $line]} {
            return [string trim $line]
        }
    }
    if {![file exists [file join $folder rate.txt]] || [file size [file join $folder rate.txt]] == 0} {
        return "no waveform rate.txt"
    }
    return ""
}

# samples up to a pulse that the window's end cuts off, which is neither counted nor judged
proc rates::trim {time mem spike vdd} {
    variable stuck_pulse
    set half [expr {0.5 * [lindex $vdd end]}]
    set last [expr {[llength $time] - 1}]
    set start $last
    while {$start > 0 && [lindex $spike $start] >= $half} {
        incr start -1
    }
    if {$start == $last || $start == 0 || [lindex $time $last] - [lindex $time $start] >= $stuck_pulse} {
        return [list $time $mem $spike $vdd]
    }
    return [list [lrange $time 0 $start] [lrange $mem 0 $start] [lrange $spike 0 $start] [lrange $vdd 0 $start]]
}

proc rates::counted_rate {folder} {
    lassign [trim {*}[spikes::load [file join $folder rate.txt]]] time mem spike vdd
    return [spikes::rate [spikes::find $time $mem $spike $vdd]]
}

# the trimmed waveform in the columns of rate.txt, for spikes::rate_figures
proc rates::write_counted {folder} {
    lassign [trim {*}[spikes::load [file join $folder rate.txt]]] time mem spike vdd
    set path [file join $folder counted.txt]
    set chan [open $path w]
    foreach t $time m $mem s $spike v $vdd {
        puts $chan "$t $m $t $s $t $v"
    }
    close $chan
    return $path
}

# counted rate at each point of a dict of name and current
proc rates::run_points {model currents} {
    set folders {}
    dict for {name current} $currents {
        set folder [file join $::env(SIGNOFF_DIR) $name]
        deck $folder $current [window $model $current]
        lappend folders $folder
    }
    simulate $folders
    set result {}
    foreach name [dict keys $currents] folder $folders {
        dict set result $name [counted_rate $folder]
    }
    return $result
}

proc rates::number {value what} {
    if {![string is double -strict $value] || $value <= 0} {
        error "$what '$value' is not a positive number"
    }
    return $value
}

proc rates::main {{bench ""}} {
    variable linearity_points
    if {$bench ni {rate linearity accuracy}} {
        error "usage: tclsh benches/rates.tcl rate|linearity|accuracy"
    }
    foreach name {SIGNOFF_CORNER SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST} {
        if {![info exists ::env($name)]} {
            error "$name is not set"
        }
    }
    set corner $::env(SIGNOFF_CORNER)
    set path [expr {[info exists ::env(SIZER_PREDICT)] ? $::env(SIZER_PREDICT) : "build/sizer/predict.tcl"}]
    set prediction [predict::load $path]
    set model [model $prediction $corner]
    set full_scale [number [dict get $prediction full_scale] "full scale"]

    switch -- $bench {
        rate {
            run_points $model [dict create full_scale $full_scale]
            spikes::rate_figures [write_counted [file join $::env(SIGNOFF_DIR) full_scale]]
        }
        linearity {
            set currents {}
            foreach percent $linearity_points {
                dict set currents percent_$percent [expr {$full_scale * $percent / 100.0}]
            }
            set rates [dict values [run_points $model $currents]]
            puts "dev_fs_pct = [format %.3f [deviation [dict values $currents] $rates $full_scale]]"
        }
        accuracy {
            set currents {}
            set predicted {}
            foreach percent {10 50 100} {
                if {![dict exists $prediction points $corner $percent]} {
                    error "the prediction has no $percent% point at corner $corner"
                }
                set point [dict get $prediction points $corner $percent]
                foreach key {current rate} {
                    if {![dict exists $point $key]} {
                        error "the $percent% point at corner $corner has no $key"
                    }
                }
                dict set currents percent_$percent [number [dict get $point current] "current of the $percent% point"]
                dict set predicted percent_$percent [number [dict get $point rate] "rate of the $percent% point"]
            }
            dict for {name rate} [run_points $model $currents] {
                puts "predict_err_pct = [format %.3f [error_pct $rate [dict get $predicted $name]]]"
            }
        }
    }
}

if {[info script] eq $::argv0} {
    if {[catch {rates::main {*}$::argv} message]} {
        puts stderr "rates: $message"
        exit 1
    }
}
