source [file join [file dirname [file normalize [info script]]] numbers.tcl]

namespace eval model {
    variable cell lif_neuron
    variable parameters {c_mem delta_v t_ref leak gain}
}

# the prediction's rate model of the probe that characterise ran as a whole neuron, with its provisional MIM
proc model::reference {name corner wiring provisional} {
    return [size::model $name $corner $wiring [dict get $provisional mim.w] [dict get $provisional mim.l] $provisional]
}

# least-squares scale from the formula's rates onto the whole-neuron rates, each point {current I rate f}
proc model::gain {points reference} {
    if {[llength $points] < 2} {
        error "a gain needs two or more whole-neuron points, found [llength $points]"
    }
    set product 0.0
    set square 0.0
    foreach point $points {
        foreach key {current rate} {
            if {![dict exists $point $key]} {
                error "a whole-neuron point has no $key"
            }
            if {![numbers::finite [dict get $point $key]] || [dict get $point $key] <= 0} {
                error "the $key '[dict get $point $key]' of a whole-neuron point is not a positive number"
            }
        }
        set current [dict get $point current]
        set formula [predict::rate $reference $current]
        if {$formula <= 0} {
            error [format "the whole-neuron point at %.4g A lies at or under the leak of %.4g A" $current [dict get $reference leak]]
        }
        set product [expr {$product + $formula * [dict get $point rate]}]
        set square [expr {$square + $formula * $formula}]
    }
    return [expr {$product / $square}]
}

# parameters of every corner of the prediction, with the gain that the characterisation gives there
proc model::cards {prediction characterisation} {
    set provisional [dict get $characterisation sizes]
    set wiring [size::wiring [dict get $characterisation caps]]
    set cards [dict create]
    dict for {name model} [dict get $prediction corners] {
        if {![dict exists $characterisation corners $name]} {
            error "the characterisation has no corner $name"
        }
        set corner [dict get $characterisation corners $name]
        if {![dict exists $corner neuron]} {
            error "the characterisation has no whole-neuron points at $name"
        }
        set gain [gain [dict get $corner neuron] [reference $name $corner $wiring $provisional]]
        dict set cards $name [dict create c_mem [dict get $model c_mem] delta_v [dict get $model delta_v] \
            t_ref [dict get $model t_ref] leak [dict get $model leak] gain $gain]
    }
    return $cards
}

# one .model card for each corner, named after the cell and the corner
proc model::write {path cards header} {
    variable cell
    variable parameters
    file mkdir [file dirname $path]
    set chan [open $path w]
    puts $chan "* $header"
    dict for {name card} $cards {
        set values [lmap key $parameters {format %s=%.6g $key [dict get $card $key]}]
        puts $chan ".model ${cell}_$name $cell [join $values]"
    }
    close $chan
    return $path
}

# a parameter file read back into cards
proc model::load {path} {
    variable cell
    variable parameters
    if {![file readable $path]} {
        error "no model parameter file $path"
    }
    set chan [open $path r]
    set lines [split [read $chan] \n]
    close $chan
    set cards [dict create]
    set number 0
    foreach line $lines {
        incr number
        if {[string trim $line] eq "" || [string match {\**} $line]} continue
        if {![regexp "^\\.model\\s+${cell}_(\\S+)\\s+$cell\\s+(.*)$" $line -> name rest]} {
            error "$path line $number: unparsed line '$line'"
        }
        set card [dict create]
        foreach word [regexp -all -inline {\S+} $rest] {
            if {![regexp {^([a-z_]+)=(\S+)$} $word -> key value] || $key ni $parameters || ![numbers::finite $value]} {
                error "$path line $number: unparsed parameter '$word'"
            }
            dict set card $key $value
        }
        foreach key $parameters {
            if {![dict exists $card $key]} {
                error "$path line $number: corner $name has no $key"
            }
        }
        dict set cards $name $card
    }
    return $cards
}
