package require csv
package require md5
source [file join [file dirname [file normalize [info script]]] .. sizer lib corners.tcl]
source [file join [file dirname [file normalize [info script]]] .. sizer lib size.tcl]
source [file join [file dirname [file normalize [info script]]] .. benches rates.tcl]

namespace eval lifcheck {
    # figures printed twice, once rounded by the bench and once by signoff
    variable printed_tolerance 1.5e-3
    variable current_tolerance 1e-5

    # Cox over the thinnest corner oxide of the 1.8 V devices (4.0 nm), in fF/um2
    variable cox 8.7

    # Largest zero-bias junction and overlap terms of the kit at any corner: cj in fF/um2 on ad or as,
    # cjsw in fF/um on the perimeter away from the gate, cjswg and overlap (cgdo + cgdl + cf) in fF/um along W.
    # A junction on MEM is reverse biased below VDD, and reverse bias only lowers its capacitance.
    variable junctions {
        nfet_01v8     {cj 1.64 cjsw 0.045 cjswg 0.29 overlap 0.26}
        nfet_01v8_lvt {cj 1.47 cjsw 0.040 cjswg 0.22 overlap 0.28}
        pfet_01v8     {cj 0.81 cjsw 0.11 cjswg 0.27 overlap 0.08}
        pfet_01v8_hvt {cj 0.82 cjsw 0.11 cjswg 0.28 overlap 0.09}
        pfet_01v8_lvt {cj 0.85 cjsw 0.11 cjswg 0.27 overlap 0.03}
    }
    variable mim_models {cap_mim_m3_1 cap_mim_m3_2}

    # The two stepped ramps of a hold run gave the time of an unstepped ramp to within 0.3% at every corner,
    # and the ramp time on every other grid voltage must stay within step_tolerance of the full grid.
    variable ramp_tolerance 0.01
    variable step_tolerance 0.005

    # Only the slow bound adds these. The released ramps ran from 0.3% longer to 2.5% shorter than the rate
    # bench's from the reset level to RSTN's edge, because stage 1 never switches in them. The ramp ends at
    # RSTN's falling edge and starts again at the reset level, 1 ns to 2 ns outside SPIKE's width at half VDD.
    variable release_tolerance 0.03
    variable dead_time 3e-9

    # the hold ramp must start within this of a point's reset level
    variable reset_tolerance 0.01

    # the hold run's leak must match the idle bench's, held the same way
    variable leak_tolerance 0.01
}

# a SPICE number with an optional scale suffix
proc lifcheck::number {text what} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}
    if {![regexp -nocase {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|[tgkmunpfa])?$} $text -> mantissa suffix]} {
        error "$what '$text' is not a number"
    }
    if {$suffix eq ""} {
        return [expr {double($mantissa)}]
    }
    return [expr {$mantissa * [dict get $scales [string tolower $suffix]]}]
}

proc lifcheck::is_mem {node} {
    return [regexp -nocase {^mem(__[0-9]+)?$} $node]
}

# logical lines of the lif_neuron subcircuit, continuations joined, each with its line number
proc lifcheck::subcircuit {path} {
    if {![file readable $path]} {
        error "no extracted netlist $path"
    }
    set chan [open $path r]
    set text [read $chan]
    close $chan
    set lines {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} continue
        if {[string index $line 0] eq "+"} {
            if {[llength $lines] == 0} {
                error "$path line $number: a continuation with no line before it"
            }
            lset lines end 1 "[lindex $lines end 1] [string range $line 1 end]"
            continue
        }
        lappend lines [list $number $line]
    }
    set inside 0
    set body {}
    foreach entry $lines {
        set words [regexp -all -inline {\S+} [lindex $entry 1]]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt" && [string equal -nocase [lindex $words 1] lif_neuron]} {
            set inside 1
        } elseif {$inside && $first eq ".ends"} {
            return $body
        } elseif {$inside} {
            lappend body [list [lindex $entry 0] $words]
        }
    }
    error "$path holds no complete subcircuit lif_neuron"
}

# parameters of an instance line as a dict, and its other words
proc lifcheck::split_instance {words} {
    set params [dict create]
    set positional {}
    foreach word $words {
        if {[regexp {^([^=]+)=(.*)$} $word -> key value]} {
            dict set params [string tolower $key] $value
        } else {
            lappend positional $word
        }
    }
    return [list $positional $params]
}

proc lifcheck::parameter {params key where} {
    if {![dict exists $params $key]} {
        error "$where has no $key"
    }
    return [number [dict get $params $key] "$where: $key"]
}

proc lifcheck::multiplier {params where} {
    foreach key {m mult} {
        if {[dict exists $params $key]} {
            return [number [dict get $params $key] "$where: $key"]
        }
    }
    return 1.0
}

# high bound in F of a transistor's terminals on MEM
proc lifcheck::device_bound {model nodes params where} {
    variable cox
    variable junctions
    lassign $nodes drain gate source bulk
    if {[is_mem $bulk]} {
        error "$where has its bulk on MEM"
    }
    set w [parameter $params w $where]
    set l [parameter $params l $where]
    set terms [dict get $junctions $model]
    set total 0.0
    if {[is_mem $gate]} {
        set total [expr {$total + $cox * $w * $l + 2.0 * [dict get $terms overlap] * $w}]
    }
    foreach node [list $drain $source] area {ad as} perimeter {pd ps} {
        if {![is_mem $node]} continue
        set area_value [parameter $params $area $where]
        set perimeter_value [parameter $params $perimeter $where]
        set away [expr {max(0.0, $perimeter_value - $w)}]
        set total [expr {$total + [dict get $terms cj] * $area_value + [dict get $terms cjsw] * $away
            + ([dict get $terms cjswg] + [dict get $terms overlap]) * $w}]
    }
    return [expr {$total * [multiplier $params $where] * 1e-15}]
}

# MEM's MIM devices {w l multiplier}, its coupling capacitance and the high bound of its device capacitance, in F
proc lifcheck::mem_parts {path} {
    variable junctions
    variable mim_models
    set mims {}
    set coupling 0.0
    set devices 0.0
    set transistors 0
    foreach entry [subcircuit $path] {
        lassign $entry line words
        set where "$path line $line"
        set kind [string tolower [string index [lindex $words 0] 0]]
        if {$kind eq "."} continue
        if {$kind eq "c"} {
            if {[llength $words] != 4} {
                error "$where: a capacitor line needs a name, two nodes and a value, found '[join $words]'"
            }
            lassign $words name first second value
            set farads [number $value "$where: capacitance"]
            if {[is_mem $first] != [is_mem $second]} {
                set coupling [expr {$coupling + $farads}]
            }
            continue
        }
        set on_mem 0
        foreach word [lrange $words 1 end] {
            if {[string first = $word] < 0 && [is_mem $word]} {
                set on_mem 1
            }
        }
        if {!$on_mem || $kind eq "r"} continue
        if {$kind ne "x"} {
            error "$where: MEM is on an element that lifcheck does not read, '[join $words]'"
        }
        lassign [split_instance $words] positional params
        set model [string tolower [lindex $positional end]]
        regsub {^sky130_fd_pr__} $model {} model
        set nodes [lrange $positional 1 end-1]
        if {$model in $mim_models} {
            if {[llength $nodes] != 2} {
                error "$where: a MIM device needs two nodes"
            }
            lappend mims [list [parameter $params w $where] [parameter $params l $where] [multiplier $params $where]]
        } elseif {[dict exists $junctions $model]} {
            if {[llength $nodes] != 4} {
                error "$where: a transistor needs four nodes"
            }
            set devices [expr {$devices + [device_bound $model $nodes $params $where]}]
            incr transistors
        } else {
            error "$where: MEM is on a device of model $model, which lifcheck does not read"
        }
    }
    if {[llength $mims] == 0} {
        error "$path: no MIM device on MEM"
    }
    return [dict create mims [lsort $mims] coupling $coupling devices $devices transistors $transistors]
}

proc lifcheck::same_parts {first second} {
    if {[dict get $first mims] ne [dict get $second mims]} {
        return 0
    }
    foreach key {coupling devices} {
        set a [dict get $first $key]
        set b [dict get $second $key]
        if {abs($a - $b) > 1e-6 * max(abs($a), abs($b))} {
            return 0
        }
    }
    return 1
}

proc lifcheck::describe_parts {parts} {
    set mims [lmap mim [dict get $parts mims] {
        lassign $mim w l count
        expr {$count == 1 ? "$w x $l" : "$count x $w x $l"}
    }]
    return [format "MIM %s, coupling %.2f fF, %d transistors up to %.2f fF" [join $mims " and "] \
        [expr {[dict get $parts coupling] * 1e15}] [dict get $parts transistors] [expr {[dict get $parts devices] * 1e15}]]
}

# MEM's capacitance bounds {low high mim} in F at a capacitor corner
proc lifcheck::capacitance {parts cap} {
    set mim 0.0
    foreach entry [dict get $parts mims] {
        lassign $entry w l count
        set mim [expr {$mim + $count * [size::mim_capacitance $w $l $cap]}]
    }
    set low [expr {$mim + [dict get $parts coupling]}]
    return [list $low [expr {$low + [dict get $parts devices]}] $mim]
}

# figures of a hold.txt: netlist digest, leak, and each ramp {current crossing reset release kick runs}
# where runs maps each stepped current to its {volts time ...} pairs
proc lifcheck::hold_results {path} {
    if {![file readable $path]} {
        error "no hold results $path"
    }
    set chan [open $path r]
    set lines [split [read $chan] \n]
    close $chan
    set result [dict create ramps {}]
    set ramp {}
    set number 0
    foreach line $lines {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} continue
        set where "$path line $number"
        if {[regexp {^netlist ([0-9A-Fa-f]{32}) \S+$} $line -> digest]} {
            dict set result netlist [string tolower $digest]
            continue
        }
        set patterns {
            leak {^leak amps = (\S+)$} {amps}
            point {^point current = (\S+) crossing = (\S+) reset = (\S+) release = (\S+)$} {current crossing reset release}
            kick {^kick volts = (\S+) drop = (\S+)$} {volts drop}
            fall {^fall volts = (\S+) step = (\S+) time = (\S+)$} {volts step time}
        }
        set kind {}
        foreach {name pattern keys} $patterns {
            set found [regexp -inline $pattern $line]
            if {[llength $found] > 0} {
                set kind $name
                set figures {}
                foreach key $keys value [lrange $found 1 end] {
                    if {![numbers::finite $value]} {
                        error "$where: $key '$value' is not a number"
                    }
                    dict set figures $key $value
                }
                break
            }
        }
        switch -- $kind {
            leak {
                dict set result leak [dict get $figures amps]
            }
            point {
                if {$ramp ne ""} {
                    dict lappend result ramps $ramp
                }
                set ramp [dict merge $figures [dict create runs {}]]
            }
            kick - fall {
                if {$ramp eq ""} {
                    error "$where: a $kind line before any point line"
                }
                if {$kind eq "kick"} {
                    dict set ramp kick [dict get $figures drop]
                } else {
                    set runs [dict get $ramp runs]
                    dict lappend runs [dict get $figures step] [dict get $figures volts] [dict get $figures time]
                    dict set ramp runs $runs
                }
            }
            default {
                error "$where: unparsed line '$line'"
            }
        }
    }
    if {$ramp ne ""} {
        dict lappend result ramps $ramp
    }
    foreach key {netlist leak} {
        if {![dict exists $result $key]} {
            error "$path has no $key line"
        }
    }
    if {[llength [dict get $result ramps]] == 0} {
        error "$path holds no ramp"
    }
    return $result
}

# the ramp that a hold run made at a point's current
proc lifcheck::find_ramp {hold current path} {
    variable current_tolerance
    foreach ramp [dict get $hold ramps] {
        if {abs([dict get $ramp current] - $current) <= $current_tolerance * $current} {
            if {![dict exists $ramp kick]} {
                error "$path: the ramp at [format %.5g $current] A has no kick line"
            }
            return $ramp
        }
    }
    error "$path holds no ramp at [format %.5g $current] A"
}

# intervals {top bottom capacitance current} of a ramp from its reset level down, taking every stride-th
# grid voltage, with MEM's capacitance and its net discharge current from the two stepped runs
proc lifcheck::intervals {ramp {stride 1}} {
    set runs [dict get $ramp runs]
    set at "the ramp at [format %.5g [dict get $ramp current]] A"
    if {[dict size $runs] != 2} {
        error "$at has [dict size $runs] stepped runs, not two"
    }
    lassign [lsort -real -decreasing [dict keys $runs]] high low
    if {$high == $low} {
        error "$at steps the same current twice"
    }
    set levels {}
    set times {}
    foreach step [list $high $low] {
        set run_levels [list [dict get $ramp reset]]
        set run_times [list [dict get $ramp release]]
        set k 0
        foreach {volts time} [dict get $runs $step] {
            if {$k % $stride == $stride - 1} {
                lappend run_levels $volts
                lappend run_times $time
            }
            incr k
        }
        lappend levels $run_levels
        lappend times $run_times
    }
    if {[lindex $levels 0] ne [lindex $levels 1]} {
        error "$at times its two runs at different voltages"
    }
    set levels [lindex $levels 0]
    if {[llength $levels] < 2} {
        error "$at has no grid voltage under its reset level"
    }

    set result {}
    for {set i 1} {$i < [llength $levels]} {incr i} {
        set top [lindex $levels $i-1]
        set bottom [lindex $levels $i]
        set fall [expr {$top - $bottom}]
        set first [expr {[lindex $times 0 $i] - [lindex $times 0 $i-1]}]
        set second [expr {[lindex $times 1 $i] - [lindex $times 1 $i-1]}]
        if {$fall <= 0 || $first <= 0 || $second <= 0} {
            error "$at does not fall steadily from $top V to $bottom V"
        }
        set slow [expr {$fall / $first}]
        set fast [expr {$fall / $second}]
        if {$fast == $slow} {
            error "$at falls equally fast under both steps from $top V to $bottom V, so C_mem is undefined"
        }
        if {$fast < $slow} {
            error "$at falls faster under the larger step from $top V to $bottom V, a slope difference of [format %.4g [expr {$fast - $slow}]] V/s"
        }
        set capacitance [expr {($high - $low) / ($fast - $slow)}]
        lappend result [list $top $bottom $capacitance [expr {$capacitance * $slow + $high}]]
    }
    return $result
}

# time for MEM to fall from one level to a lower one with no step, Inf where the net current runs out
proc lifcheck::ramp_time {intervals from to} {
    if {$from <= $to} {
        return 0.0
    }
    if {$from > [lindex $intervals 0 0] + 1e-9 || $to < [lindex $intervals end 1] - 1e-9} {
        error "the hold ramp covers [lindex $intervals 0 0] V to [lindex $intervals end 1] V, not $from V to $to V"
    }
    set total 0.0
    foreach interval $intervals {
        lassign $interval top bottom capacitance current
        set share [expr {min($top, $from) - max($bottom, $to)}]
        if {$share <= 0} continue
        if {$current <= 0} {
            return Inf
        }
        set total [expr {$total + $capacitance * $share / $current}]
    }
    return $total
}

# MEM's capacitance over a swing, weighted by voltage
proc lifcheck::swing_capacitance {intervals from to} {
    set charge 0.0
    foreach interval $intervals {
        lassign $interval top bottom capacitance
        set share [expr {min($top, $from) - max($bottom, $to)}]
        if {$share > 0} {
            set charge [expr {$charge + $capacitance * $share}]
        }
    }
    return [expr {$charge / ($from - $to)}]
}

# rate bracket {low high} in Hz of one point from its hold ramp
proc lifcheck::bracket {ramp point} {
    variable ramp_tolerance
    variable step_tolerance
    variable release_tolerance
    variable dead_time
    variable reset_tolerance
    foreach key {crossing reset t_ref} {
        set $key [dict get $point $key]
    }
    if {$reset <= $crossing} {
        error "the reset level $reset V is not above the crossing $crossing V"
    }
    set start [dict get $ramp reset]
    if {$reset > $start + 1e-6 || $reset < $start - $reset_tolerance} {
        error "the hold ramp starts at $start V, not at the reset level $reset V"
    }

    # RSTN's falling edge drops MEM past the end of the ramp in no time, by up to the kick that the hold run measured
    set fine [intervals $ramp]
    set slow [ramp_time $fine $reset $crossing]
    set fast [ramp_time $fine $reset [expr {min($crossing + [dict get $ramp kick], $reset)}]]
    if {$slow != Inf} {
        set coarse [ramp_time [intervals $ramp 2] $reset $crossing]
        if {abs($coarse - $slow) > $step_tolerance * $slow} {
            error "the ramp time on every other grid voltage differs from the full grid by [format %.2f [expr {100.0 * abs($coarse - $slow) / $slow}]]%"
        }
    }
    set widen [expr {$ramp_tolerance + $step_tolerance}]
    set slow_time [expr {$slow * (1.0 + $widen + $release_tolerance) + $t_ref + $dead_time}]
    set fast_time [expr {$fast * (1.0 - $widen) + $t_ref}]
    if {$fast_time <= 0} {
        error "no time between spikes at the fast bound"
    }
    set low [expr {$slow_time == Inf ? 0.0 : 1.0 / $slow_time}]
    return [list $low [expr {1.0 / $fast_time}]]
}

# rows of values.csv as {row corner} to a list of {value unit netlist}
proc lifcheck::values {path} {
    if {![file readable $path]} {
        error "no values file $path"
    }
    set chan [open $path r]
    set lines [split [string trim [read $chan]] \n]
    close $chan
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        error "$path does not begin with the header row,where,value,unit,netlist"
    }
    set result [dict create]
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        # signoff quotes a field that holds a comma, such as a Monte Carlo row's where
        set fields [csv::split $line]
        if {[llength $fields] != 5} {
            error "$path line $number: expected 5 fields, found [llength $fields]"
        }
        lassign $fields row where value unit netlist
        dict lappend result [list $row $where] [list $value $unit $netlist]
    }
    return $result
}

# the values of a row at a corner, judged on the extracted netlist, in a given unit
proc lifcheck::row_values {values row corner unit} {
    if {![dict exists $values [list $row $corner]]} {
        return {}
    }
    set result {}
    foreach entry [dict get $values [list $row $corner]] {
        lassign $entry value row_unit netlist
        if {![numbers::finite $value]} {
            error "values.csv: $row at $corner is '$value', not a number"
        }
        if {$row_unit ne $unit} {
            error "values.csv: $row at $corner is in '$row_unit', not $unit"
        }
        if {$netlist ne "layout"} {
            error "values.csv: $row at $corner was measured on the $netlist netlist, not the extracted one"
        }
        lappend result $value
    }
    return $result
}

proc lifcheck::one_value {values row corner unit} {
    set found [row_values $values $row $corner $unit]
    if {[llength $found] != 1} {
        error "values.csv has [llength $found] $row rows at $corner, not one"
    }
    return [lindex $found 0]
}

# "name = number" lines of a bench log as name to a list of values
proc lifcheck::printed {path} {
    if {![file readable $path]} {
        error "no bench log $path"
    }
    set chan [open $path r]
    set text [read $chan]
    close $chan
    set result [dict create]
    foreach line [split $text \n] {
        if {![regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$} $line -> name value]} continue
        if {![numbers::finite $value]} {
            error "$path: $name = '$value' is not a number"
        }
        dict lappend result $name $value
    }
    return $result
}

proc lifcheck::one_printed {printed name path} {
    if {![dict exists $printed $name] || [llength [dict get $printed $name]] != 1} {
        error "$path does not print $name exactly once"
    }
    return [lindex [dict get $printed $name] 0]
}

proc lifcheck::agree {first second tolerance} {
    return [expr {abs($first - $second) <= $tolerance}]
}

# the input current of a bench run, which must be the point's current
proc lifcheck::check_deck {folder current} {
    variable current_tolerance
    set path [file join $folder run.sp]
    if {![file readable $path]} {
        error "no deck $path"
    }
    set chan [open $path r]
    set text [read $chan]
    close $chan
    if {![regexp -line {^IIN\s+iin\s+0\s+(\S+)\s*$} $text -> value]} {
        error "$path has no input source IIN"
    }
    set deck [number $value "$path: IIN"]
    if {abs($deck - $current) > $current_tolerance * abs($current)} {
        error "$path drives [format %.5g $deck] A, not the point's [format %.5g $current] A"
    }
}

# rate, crossing, reset level and t_ref of a run's waveform, counted as the rate bench counts them
proc lifcheck::waveform_point {folder} {
    lassign [rates::trim {*}[spikes::load [file join $folder rate.txt]]] time mem spike vdd
    set found [spikes::find $time $mem $spike $vdd]
    if {[llength $found] == 0} {
        error "no spike in [file join $folder rate.txt]"
    }
    return [dict merge [dict create rate [spikes::rate $found]] [spikes::worst $found [file join $folder rate.txt]]]
}

# every reported rate point of a corner as {name current rate crossing reset t_ref}
proc lifcheck::points {report corner values prediction} {
    variable printed_tolerance
    set full_scale [dict get $prediction full_scale]
    set points {}

    # full scale from the rate bench's printed lines
    set folder [file join $report spec rate $corner]
    set log [file join $folder command.log]
    set printed [printed $log]
    set rate [one_printed $printed rate_fs_mhz $log]
    set reported [one_value $values rate_fs $corner MHz]
    if {![agree $rate $reported $printed_tolerance]} {
        error "$log prints rate_fs_mhz = $rate, values.csv holds $reported"
    }
    check_deck [file join $folder full_scale] $full_scale
    lappend points [dict create name rate/full_scale current $full_scale rate [expr {$rate * 1e6}] \
        crossing [one_printed $printed v_th_cross_v $log] reset [one_printed $printed reset_level_v $log] \
        t_ref [expr {[one_printed $printed t_ref_ns $log] * 1e-9}]]

    # linearity points, recounted, which must give the printed deviation
    set reported [row_values $values linearity $corner %]
    if {[llength $reported] > 0} {
        set folder [file join $report spec linearity $corner]
        set log [file join $folder command.log]
        set deviation [one_printed [printed $log] dev_fs_pct $log]
        if {[llength $reported] != 1 || ![agree $deviation [lindex $reported 0] $printed_tolerance]} {
            error "$log prints dev_fs_pct = $deviation, values.csv holds [join $reported {, }]"
        }
        set currents {}
        set rates {}
        foreach percent $rates::linearity_points {
            set current [expr {$full_scale * $percent / 100.0}]
            set run [file join $folder percent_$percent]
            check_deck $run $current
            set point [waveform_point $run]
            dict set point name linearity/percent_$percent
            dict set point current $current
            lappend points $point
            lappend currents $current
            lappend rates [dict get $point rate]
        }
        set recounted [rates::deviation $currents $rates $full_scale]
        if {![agree $recounted $deviation $printed_tolerance]} {
            error "the waveforms under $folder give dev_fs_pct = [format %.3f $recounted], the bench printed $deviation"
        }
    }

    # accuracy points, recounted, which must give the printed errors in order
    set reported [row_values $values accuracy $corner %]
    if {[llength $reported] > 0} {
        set folder [file join $report spec accuracy $corner]
        set log [file join $folder command.log]
        set printed [printed $log]
        if {![dict exists $printed predict_err_pct]} {
            error "$log prints no predict_err_pct"
        }
        set errors [dict get $printed predict_err_pct]
        set percents {10 50 100}
        if {[llength $errors] != [llength $percents] || [llength $reported] != [llength $percents]} {
            error "$log prints [llength $errors] predict_err_pct and values.csv holds [llength $reported] accuracy rows at $corner, not [llength $percents]"
        }
        foreach percent $percents error $errors row $reported {
            if {![agree $error $row $printed_tolerance]} {
                error "$log prints predict_err_pct = $error where values.csv holds $row"
            }
            if {![dict exists $prediction points $corner $percent current] || ![dict exists $prediction points $corner $percent rate]} {
                error "the prediction has no $percent% point at $corner"
            }
            set current [dict get $prediction points $corner $percent current]
            set run [file join $folder percent_$percent]
            check_deck $run $current
            set point [waveform_point $run]
            set recounted [rates::error_pct [dict get $point rate] [dict get $prediction points $corner $percent rate]]
            if {![agree $recounted $error $printed_tolerance]} {
                error "the waveform under $run gives predict_err_pct = [format %.3f $recounted], the bench printed $error"
            }
            dict set point name accuracy/percent_$percent
            dict set point current $current
            lappend points $point
        }
    }
    return $points
}

# judged lines of one corner and the number of rates outside their brackets
proc lifcheck::corner {report corner parts values prediction hold path} {
    variable leak_tolerance
    set settings [corners::get $corner]
    lassign [capacitance $parts [dict get $settings cap]] c_low c_high mim

    # the hold run at this corner must reproduce the idle bench's leak
    set leak [one_value $values leak_at_threshold $corner pA]
    set held [expr {[dict get $hold leak] * 1e12}]
    if {abs($held - $leak) > $leak_tolerance * abs($leak)} {
        error "$path: the hold run's leak is [format %.2f $held] pA, the idle bench's $leak pA"
    }

    set points [points $report $corner $values $prediction]
    set full_scale [lindex $points 0]
    set ramp [find_ramp $hold [dict get $full_scale current] $path]
    set c_mem [swing_capacitance [intervals $ramp] [dict get $full_scale reset] [dict get $full_scale crossing]]
    set lines [list [format "%s: C_mem %.2f fF over the full-scale swing, extracted count %.2f to %.2f fF (MIM %.2f fF at cap %s), kick %.3f V, leak %.1f pA, VDD %.2f V" \
        $corner [expr {$c_mem * 1e15}] [expr {$c_low * 1e15}] [expr {$c_high * 1e15}] [expr {$mim * 1e15}] \
        [dict get $settings cap] [dict get $ramp kick] $leak [dict get $settings vdd]]]
    if {$c_mem < $c_low || $c_mem > $c_high} {
        error "[lindex $lines 0]: the measured C_mem lies outside the extracted count"
    }

    set outside 0
    foreach point $points {
        lassign [bracket [find_ramp $hold [dict get $point current] $path] $point] low high
        set rate [dict get $point rate]
        set verdict [expr {$rate >= $low && $rate <= $high ? "inside" : "outside"}]
        if {$verdict eq "outside"} {
            incr outside
        }
        lappend lines [format "  %-22s %7.3f nA  dV %.4f V  bracket %.4f to %.4f MHz  reported %.4f MHz  %s" \
            [dict get $point name] [expr {[dict get $point current] * 1e9}] \
            [expr {[dict get $point reset] - [dict get $point crossing]}] \
            [expr {$low / 1e6}] [expr {$high / 1e6}] [expr {$rate / 1e6}] $verdict]
    }
    return [list $lines $outside]
}

proc lifcheck::main {{report build/signoff/neuron} {extracted build/extracted/lif_neuron.spice} {holds build/lifcheck} args} {
    if {[llength $args] > 0} {
        error "usage: tclsh checks/lifcheck.tcl ?REPORT_FOLDER? ?EXTRACTED_NETLIST? ?HOLD_FOLDER?"
    }
    set passed 1
    set parts [mem_parts $extracted]
    puts "lifcheck: $extracted: [describe_parts $parts]"

    # rates measured on another layout say nothing about this extraction
    set simulated [file join $report netlists lif_neuron.spice]
    set simulated_parts [mem_parts $simulated]
    if {![same_parts $parts $simulated_parts]} {
        puts "lifcheck: $extracted is not the netlist that the benches ran, $simulated has [describe_parts $simulated_parts]"
        set passed 0
    }
    set digest [string tolower [md5::md5 -hex -file $extracted]]

    set values [values [file join $report spec values.csv]]
    set path [expr {[info exists ::env(SIZER_PREDICT)] ? $::env(SIZER_PREDICT) : "build/sizer/predict.tcl"}]
    set prediction [predict::load $path]
    rates::number [dict get $prediction full_scale] "full scale"
    foreach corner [dict keys $corners::table] {
        set path [file join $holds $corner hold.txt]
        if {[catch {
            set hold [hold_results $path]
            if {[dict get $hold netlist] ne $digest} {
                error "$path was run on another netlist than $extracted"
            }
            corner $report $corner $parts $values $prediction $hold $path
        } result]} {
            puts "lifcheck: $corner: $result"
            set passed 0
            continue
        }
        lassign $result lines outside
        puts [join $lines \n]
        if {$outside > 0} {
            set passed 0
        }
    }
    return $passed
}

if {[info script] eq $::argv0} {
    if {[catch {lifcheck::main {*}$::argv} passed]} {
        puts "lifcheck: $passed"
        set passed 0
    }
    puts "lifcheck: [expr {$passed ? "PASS" : "FAIL"}]"
    exit [expr {!$passed}]
}
