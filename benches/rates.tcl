source [file join [file dirname [info script]] spikes.tcl]
source [file join [file dirname [info script]] .. sizer lib predict.tcl]
source [file join [file dirname [info script]] .. sizer lib model.tcl]

namespace eval rates {
    variable benches [file dirname [file normalize [info script]]]
    variable periods 4
    variable parallel 2
    variable steps_per_period 2000

    # a pulse high for longer than this at the window's end is a stuck SPIKE, not one the window cut off
    variable stuck_pulse 20e-9
    variable linearity_points {10 20 30 40 50 60 70 80 90 100}

    # energy at the input that gives 1 MHz, over at least three periods after the first spike
    variable energy_rate 1e6
    variable energy_periods 6
    variable energy_spikes 3

    # The corrected run must land within 3% of 1 MHz, counted over its own span of spikes.
    # The steady draw, about a third of a spike's energy at the hot corners, goes as the period,
    # so 3% off the rate moves the figure by about 1%.
    variable energy_rate_tolerance 0.03

    # currents below the linearity points, in % of full scale, and the distance from the line they may keep
    variable range_points {5 2 1 0.5 0.2}
    variable range_tolerance 0.1

    # the Verilog-A model against the neuron, in % of full scale
    variable model_points {10 32.5 55 77.5 100}
    variable model_parameters build/models/lif_neuron_params.spice
    variable model_library build/models/lif_neuron.osdi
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
    if {![numbers::finite $predicted] || $predicted <= 0} {
        error "predicted rate '$predicted' is not a positive number"
    }
    return [expr {100.0 * abs($simulated - $predicted) / $predicted}]
}

# predicted and simulated rate beside the error magnitude, so that a log shows the sign
proc rates::accuracy_lines {simulated predicted} {
    set error [error_pct $simulated $predicted]
    return [format "predicted_mhz = %.5f\nsimulated_mhz = %.5f\npredict_err_pct = %.3f" \
        [expr {$predicted / 1e6}] [expr {$simulated / 1e6}] $error]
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

# window of a current that may lie under the predicted leak, from the leak-free period there
proc rates::low_window {model current} {
    variable periods
    if {[predict::rate $model $current] > 0} {
        return [window $model $current]
    }
    if {$current <= 0} {
        error "no window for a current of [format %.4g $current] A"
    }
    return [expr {$periods * ([dict get $model c_mem] * [dict get $model delta_v] / $current + [dict get $model t_ref])}]
}

# input current at which the prediction gives a rate, the inverse of predict::rate
proc rates::current_for {model rate} {
    if {![numbers::finite $rate] || $rate <= 0} {
        error "rate '$rate' is not a positive number"
    }
    set ramp [expr {1.0 / $rate - [dict get $model t_ref]}]
    if {$ramp <= 0} {
        error "a rate of [format %.4g $rate] Hz leaves no time to integrate after T_ref"
    }
    return [expr {[dict get $model leak] + [dict get $model c_mem] * [dict get $model delta_v] / $ramp}]
}

# options -periods (windows in the stop time, for the step) and -supplies (also write supply.txt)
proc rates::deck {folder current stop args} {
    variable steps_per_period
    variable periods
    set options [dict merge [dict create -periods $periods -supplies 0] $args]
    file mkdir $folder
    set step [format %.4g [expr {$stop / [dict get $options -periods] / $steps_per_period}]]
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
    if {[dict get $options -supplies]} {
        puts $chan "wrdata supply.txt i(vdd) i(vdda) v(vdd) v(vdda)"
    }
    puts $chan ".endc"
    puts $chan ".end"
    close $chan
}

# ngspice on each folder's run.sp, a few at once, each of which must write the named waveform
proc rates::simulate {folders {waveform rate.txt}} {
    variable parallel
    variable running 0
    variable failures {}
    set waiting $folders
    while {[llength $waiting] > 0 || $running > 0} {
        while {$running < $parallel && [llength $waiting] > 0} {
            set waiting [lassign $waiting folder]
            start $folder $waveform
        }
        vwait [namespace current]::running
    }
    if {[llength $failures] > 0} {
        error [join $failures \n]
    }
}

proc rates::start {folder waveform} {
    variable running
    set here [pwd]
    cd $folder
    file delete $waveform
    set pipe [open |[list ngspice -b run.sp 2>@1] r]
    cd $here
    set log [open [file join $folder run.log] w]
    fconfigure $pipe -blocking 0
    fileevent $pipe readable [list [namespace current]::collect $pipe $log $folder $waveform]
    incr running
}

proc rates::collect {pipe log folder waveform} {
    variable running
    variable failures
    puts -nonewline $log [read $pipe]
    if {![eof $pipe]} {
        return
    }
    fconfigure $pipe -blocking 1
    set status [catch {close $pipe} message]
    close $log
    set problem [check $folder $waveform]
    if {$status && $problem eq ""} {
        set problem "ngspice ended with an error ($message)"
    }
    if {$problem ne ""} {
        lappend failures "[file join $folder run.log]: $problem"
    }
    incr running -1
}

# first error line of a run, or why its waveform is missing
proc rates::check {folder {waveform rate.txt}} {
    set chan [open [file join $folder run.log] r]
    set text [read $chan]
    close $chan
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*error|timestep too small|simulation\(s\) aborted|simulation interrupted} $line]} {
            return [string trim $line]
        }
    }
    if {![file exists [file join $folder $waveform]] || [file size [file join $folder $waveform]] == 0} {
        return "no waveform $waveform"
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

# counted rate at each point of a dict of name and current, in windows from the proc named by window
proc rates::run_points {model currents {window window}} {
    set folders {}
    dict for {name current} $currents {
        set folder [file join $::env(SIGNOFF_DIR) $name]
        deck $folder $current [$window $model $current]
        lappend folders $folder
    }
    simulate $folders
    set result {}
    foreach name [dict keys $currents] folder $folders {
        dict set result $name [counted_rate $folder]
    }
    return $result
}

# the Verilog-A model's deck, which loads the compiled model and instantiates one corner's card
proc rates::model_deck {folder current stop card parameters library} {
    variable steps_per_period
    variable periods
    file mkdir $folder
    set step [format %.4g [expr {$stop / $periods / $steps_per_period}]]
    set chan [open [file join $folder run.sp] w]
    puts $chan "lif_neuron Verilog-A model $card at [format %.4g $current] A for [format %.4g $stop] s"
    puts $chan ".include $::env(SIGNOFF_HEADER)"
    puts $chan ".include $parameters"
    puts $chan "VDD vdd 0 {vdd}"
    puts $chan "VDDA vdda 0 {vdd}"
    puts $chan "VREF vref 0 0.3"
    puts $chan "VTH vth 0 1.2"
    puts $chan "IBIAS vdda ibias 10n"
    puts $chan "IIN iin 0 [format %.6g $current]"
    puts $chan "NDUT vdd vdda 0 iin vref vth ibias spike $card"
    puts $chan "CSPIKE spike 0 100f"
    puts $chan ".control"
    puts $chan "pre_osdi $library"
    puts $chan "set num_threads=1"
    puts $chan "tran $step [format %.6g $stop]"
    puts $chan "wrdata rate.txt v(ndut#mem) v(spike) v(vdd)"
    puts $chan ".endc"
    puts $chan ".end"
    close $chan
}

# transient length for the model at a current, in periods of its own card
proc rates::card_window {card current} {
    variable periods
    set rate [expr {[dict get $card gain] * [predict::rate $card $current]}]
    if {$rate <= 0} {
        error "the model's card gives no spikes at [format %.4g $current] A, so the window is undefined"
    }
    return [expr {$periods / $rate}]
}

# largest distance between the model's rates and the neuron's, in % of the neuron's rate at the last point,
# which is full scale
proc rates::model_error {model_rates neuron_rates} {
    if {[llength $neuron_rates] < 1 || [llength $model_rates] != [llength $neuron_rates]} {
        error "the model has [llength $model_rates] rates against [llength $neuron_rates] of the neuron"
    }
    foreach rate [concat $model_rates $neuron_rates] {
        if {![numbers::finite $rate] || $rate < 0} {
            error "rate '$rate' is not a number of zero or more"
        }
    }
    set scale [lindex $neuron_rates end]
    if {$scale <= 0} {
        error "the neuron has no rate at full scale, so the model's error has no scale"
    }
    set worst 0.0
    foreach model_rate $model_rates neuron_rate $neuron_rates {
        set worst [expr {max($worst, abs($model_rate - $neuron_rate))}]
    }
    return [expr {100.0 * $worst / $scale}]
}

# the power-up deck with the full-scale current of the prediction
proc rates::powerup_deck {folder full_scale} {
    variable benches
    set template [file join $benches powerup.sp]
    if {![file readable $template]} {
        error "no power-up deck $template"
    }
    set chan [open $template r]
    set lines [split [string trimright [read $chan]] \n]
    close $chan
    if {![regexp -line {^IIN\s+iin\s+0\s+\{full_scale\}\s*$} [join $lines \n]]} {
        error "$template does not drive IIN from {full_scale}"
    }
    file mkdir $folder
    set chan [open [file join $folder run.sp] w]
    puts $chan [lindex $lines 0]
    puts $chan ".include $::env(SIGNOFF_HEADER)"
    puts $chan ".include $::env(SIGNOFF_NETLIST)"
    puts $chan ".param full_scale=[format %.6g $full_scale]"
    puts $chan [join [lrange $lines 1 end] \n]
    close $chan
}

# columns of a supply.txt as {time i_vdd i_vdda v_vdd v_vdda}
proc rates::load_supplies {path} {
    if {![file readable $path]} {
        error "no supply file $path"
    }
    set chan [open $path r]
    set time {}
    set vdd_current {}
    set vdda_current {}
    set vdd {}
    set vdda {}
    set line_number 0
    while {[gets $chan line] >= 0} {
        incr line_number
        if {[string trim $line] eq ""} continue
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 8} {
            close $chan
            error "$path line $line_number: expected 8 columns, found [llength $fields]"
        }
        foreach value $fields {
            if {![numbers::finite $value]} {
                close $chan
                error "$path line $line_number: '$value' is not a finite number"
            }
        }
        lassign $fields t i_vdd t2 i_vdda t3 v_vdd t4 v_vdda
        lappend time $t
        lappend vdd_current $i_vdd
        lappend vdda_current $i_vdda
        lappend vdd $v_vdd
        lappend vdda $v_vdda
    }
    close $chan
    if {[llength $time] < 2} {
        error "$path holds no waveform"
    }
    return [list $time $vdd_current $vdda_current $vdd $vdda]
}

# energy drawn from VDD and VDDA between two times, trapezoidal on the samples, in J
proc rates::energy {time vdd_current vdda_current vdd vdda from to} {
    if {$to <= $from} {
        error "an energy span must end after it starts, found [format %.6g $from] s to [format %.6g $to] s"
    }
    if {$from < [lindex $time 0] || $to > [lindex $time end]} {
        error "the span [format %.6g $from] s to [format %.6g $to] s lies outside the samples"
    }

    # A supply that delivers current reads negative in ngspice.
    # Trap-rule source currents ring from step to step by microamperes, and a trapezoidal sum on the solver's own points cancels that ringing, so the samples must be ngspice's own.
    set total 0.0
    set previous_time {}
    foreach t $time i_vdd $vdd_current i_vdda $vdda_current v_vdd $vdd v_vdda $vdda {
        set power [expr {-($i_vdd * $v_vdd + $i_vdda * $v_vdda)}]
        if {$previous_time ne "" && $t > $previous_time} {
            set start [expr {max($previous_time, $from)}]
            set end [expr {min($t, $to)}]
            if {$end > $start} {
                set slope [expr {($power - $previous_power) / ($t - $previous_time)}]
                set power_start [expr {$previous_power + $slope * ($start - $previous_time)}]
                set power_end [expr {$previous_power + $slope * ($end - $previous_time)}]
                set total [expr {$total + 0.5 * ($power_start + $power_end) * ($end - $start)}]
            }
        }
        set previous_time $t
        set previous_power $power
    }
    return $total
}

# first spike to the last complete one as {from to periods}, every spike between them complete
proc rates::span {found least} {
    set last -1
    for {set k 0} {$k < [llength $found]} {incr k} {
        if {[dict get [lindex $found $k] complete]} {
            set last $k
        }
    }
    if {$last < $least} {
        error "the span holds [expr {max($last, 0)}] complete spikes after the first, fewer than $least"
    }
    for {set k 0} {$k <= $last} {incr k} {
        if {![dict get [lindex $found $k] complete]} {
            error "spike [expr {$k + 1}] of the span is incomplete, so the energy of a period is undefined"
        }
    }
    return [list [dict get [lindex $found 0] rise] [dict get [lindex $found $last] rise] $last]
}

# energy of one period and the rate over the span of a run with supply.txt, as {J Hz}
proc rates::energy_per_spike {folder} {
    variable energy_spikes
    set waveform [spikes::load [file join $folder rate.txt]]
    set supplies [load_supplies [file join $folder supply.txt]]
    if {[llength [lindex $supplies 0]] != [llength [lindex $waveform 0]]} {
        error "[file join $folder supply.txt] holds [llength [lindex $supplies 0]] samples against [llength [lindex $waveform 0]] in rate.txt"
    }
    lassign [trim {*}$waveform] time mem spike vdd
    lassign [span [spikes::find $time $mem $spike $vdd] $energy_spikes] from to periods
    set energy [energy {*}$supplies $from $to]
    return [list [expr {$energy / $periods}] [expr {$periods / ($to - $from)}]]
}

# run at one current with supply.txt, in a window of energy_periods at the target rate
proc rates::energy_point {folder current} {
    variable energy_rate
    variable energy_periods
    deck $folder $current [expr {$energy_periods / $energy_rate}] -periods $energy_periods -supplies 1
    simulate [list $folder]
}

# the corrected energy run's counted rate, which must lie within the tolerance of the target
proc rates::judge_energy_rate {rate} {
    variable energy_rate
    variable energy_rate_tolerance
    if {![numbers::finite $rate]} {
        error "the corrected run's rate '$rate' is not a number"
    }
    if {abs($rate - $energy_rate) > $energy_rate_tolerance * $energy_rate} {
        error [format "the corrected run fires at %.4f MHz, outside %.4f MHz +/- %g%%, so its energy is not the energy at 1 MHz" \
            [expr {$rate / 1e6}] [expr {$energy_rate / 1e6}] [expr {100.0 * $energy_rate_tolerance}]]
    }
    return $rate
}

# the mid-scale rate of one mismatch sample, where a dead sample has no rate at all
proc rates::mid_scale_rate {rate} {
    if {![numbers::finite $rate]} {
        error "the mid-scale rate '$rate' is not a number"
    }
    if {$rate <= 0} {
        error "no two complete spikes at mid scale, so this sample has no rate and the spread over samples is undefined"
    }
    return [format "rate_mid_mhz = %.5f" [expr {$rate / 1e6}]]
}

# least current from which every point up to full scale lies within the tolerance of the line, relative to the line there
proc rates::least_current {line_currents line_rates currents rates tolerance} {
    lassign [line $line_currents $line_rates] offset slope
    set points {}
    foreach current $currents rate $rates {
        lappend points [list $current $rate]
    }
    set least {}
    foreach point [lsort -real -decreasing -index 0 $points] {
        lassign $point current rate
        set expected [expr {$offset + $slope * $current}]
        if {$expected <= 0 || abs($rate - $expected) > $tolerance * $expected} {
            break
        }
        set least $current
    }
    if {$least eq ""} {
        error "no point lies within [format %g [expr {100.0 * $tolerance}]]% of the line, not even the greatest current"
    }
    return $least
}

proc rates::range_db {full_scale least} {
    return [expr {20.0 * log10($full_scale / $least)}]
}

proc rates::number {value what} {
    if {![numbers::finite $value] || $value <= 0} {
        error "$what '$value' is not a positive number"
    }
    return $value
}

proc rates::main {{bench ""}} {
    variable linearity_points
    variable energy_rate
    variable range_points
    variable range_tolerance
    variable model_points
    variable model_parameters
    variable model_library
    if {$bench ni {rate linearity accuracy energy mc range powerup model}} {
        error "usage: tclsh benches/rates.tcl rate|linearity|accuracy|energy|mc|range|powerup|model"
    }
    foreach name {SIGNOFF_CORNER SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST} {
        if {![info exists ::env($name)]} {
            error "$name is not set"
        }
    }
    # a corner outside the prediction, such as a crossing of the ranges, borrows the windows of a named one
    set corner [expr {[info exists ::env(SIZER_CORNER)] ? $::env(SIZER_CORNER) : $::env(SIGNOFF_CORNER)}]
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
                puts [accuracy_lines $rate [dict get $predicted $name]]
            }
        }
        energy {

            # predicted current, then one step through the model from the rate it gave
            set predicted [file join $::env(SIGNOFF_DIR) predicted]
            energy_point $predicted [current_for $model $energy_rate]
            set first [counted_rate $predicted]
            if {$first <= 0} {
                error "no two complete spikes at the predicted current for [format %.4g $energy_rate] Hz"
            }
            set current [current_for $model [expr {$energy_rate * $energy_rate / $first}]]
            set corrected [file join $::env(SIGNOFF_DIR) corrected]
            energy_point $corrected $current
            lassign [energy_per_spike $corrected] energy rate
            puts "rate_mhz = [format %.4f [expr {$rate / 1e6}]]"
            puts "input_na = [format %.3f [expr {$current * 1e9}]]"
            judge_energy_rate $rate
            puts "energy_pj = [format %.4f [expr {$energy * 1e12}]]"
        }
        mc {
            set rates [run_points $model [dict create mid_scale [expr {0.5 * $full_scale}]]]
            puts [mid_scale_rate [dict get $rates mid_scale]]
        }
        powerup {
            set folder [file join $::env(SIGNOFF_DIR) powerup]
            powerup_deck $folder $full_scale
            simulate [list $folder] powerup.txt
            spikes::powerup_figures [file join $folder powerup.txt]
        }
        model {
            set parameters [file normalize [expr {[info exists ::env(MODEL_PARAMETERS)] ? $::env(MODEL_PARAMETERS) : $model_parameters}]]
            set library [file normalize [expr {[info exists ::env(MODEL_LIBRARY)] ? $::env(MODEL_LIBRARY) : $model_library}]]
            if {![file readable $library]} {
                error "no compiled model $library"
            }
            set cards [::model::load $parameters]
            if {![dict exists $cards $corner]} {
                error "the model parameters $parameters have no corner $corner"
            }
            set currents {}
            foreach percent $model_points {
                dict set currents percent_$percent [expr {$full_scale * $percent / 100.0}]
            }
            set neuron_rates [dict values [run_points $model $currents]]
            set folders {}
            dict for {name current} $currents {
                set folder [file join $::env(SIGNOFF_DIR) model_$name]
                model_deck $folder $current [card_window [dict get $cards $corner] $current] lif_neuron_$corner $parameters $library
                lappend folders $folder
            }
            simulate $folders
            set model_rates [lmap folder $folders {counted_rate $folder}]
            foreach model_rate $model_rates neuron_rate $neuron_rates {
                puts [format "model_mhz = %.5f\nneuron_mhz = %.5f" [expr {$model_rate / 1e6}] [expr {$neuron_rate / 1e6}]]
            }
            puts "model_err_pct = [format %.3f [model_error $model_rates $neuron_rates]]"
        }
        range {
            set currents {}
            foreach percent [concat $linearity_points $range_points] {
                dict set currents percent_$percent [expr {$full_scale * $percent / 100.0}]
            }
            set rates [run_points $model $currents low_window]
            set count [llength $linearity_points]
            set line_currents [lrange [dict values $currents] 0 $count-1]
            set line_rates [lrange [dict values $rates] 0 $count-1]
            set least [least_current $line_currents $line_rates [dict values $currents] [dict values $rates] $range_tolerance]
            puts "range_db = [format %.2f [range_db $full_scale $least]]"
        }
    }
}

if {[info script] eq $::argv0} {
    if {[catch {rates::main {*}$::argv} message]} {
        puts stderr "rates: $message"
        exit 1
    }
}
