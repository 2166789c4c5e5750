source [file join [file dirname [file normalize [info script]]] numbers.tcl]

namespace eval predict {}

# the prediction dict of a predict.tcl file, read in a safe interpreter
proc predict::load {path} {
    if {![file readable $path]} {
        error "no prediction file $path"
    }
    set chan [open $path r]
    set text [read $chan]
    close $chan
    set reader [interp create -safe]
    set status [catch {$reader eval $text} message]
    if {!$status} {
        set status [catch {$reader eval {set prediction}} message]
    }
    interp delete $reader
    if {$status} {
        error "prediction file $path: $message"
    }
    set prediction $message
    foreach key {full_scale corners points} {
        if {[catch {dict exists $prediction $key} present] || !$present} {
            error "prediction file $path has no $key"
        }
    }
    dict for {corner model} [dict get $prediction corners] {
        foreach key {c_mem delta_v t_ref leak} {
            if {![dict exists $model $key] || ![numbers::finite [dict get $model $key]]} {
                error "prediction file $path: corner $corner has no number for $key"
            }
        }
    }
    return $prediction
}

# f = 1 / (C_mem * dV / (I - I_leak) + T_ref), zero at or below the leak
proc predict::rate {model current} {
    set net [expr {$current - [dict get $model leak]}]
    if {$net <= 0} {
        return 0.0
    }
    return [expr {1.0 / ([dict get $model c_mem] * [dict get $model delta_v] / $net + [dict get $model t_ref])}]
}

# predicted rate and period at each corner and percent of full scale
proc predict::points {models full_scale percents} {
    set points [dict create]
    dict for {name model} $models {
        foreach percent $percents {
            set current [expr {$full_scale * $percent / 100.0}]
            set rate [rate $model $current]
            if {$rate <= 0} {
                error "the prediction at $name, $percent % of full scale, is no spike at all"
            }
            dict set points $name $percent [dict create current $current rate $rate period [expr {1.0 / $rate}]]
        }
    }
    return $points
}

proc predict::write {path models full_scale header} {
    set corners [dict create]
    dict for {name model} $models {
        dict set corners $name [dict filter $model key c_mem delta_v t_ref leak]
    }
    set prediction [dict create full_scale $full_scale corners $corners points [points $models $full_scale {10 50 100}]]
    file mkdir [file dirname $path]
    set chan [open $path w]
    puts $chan "# $header"
    puts $chan [list set prediction $prediction]
    close $chan
    return $prediction
}
