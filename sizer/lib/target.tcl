namespace eval target {
    # sizes that the tool computes, never chosen
    variable computed {N mim.w mim.l reset.fingers syn.unit.w}
    variable required {kit rate_fs range supply corners cmem_floor}
}

# a target file as a dict: the target's entries, and choices as a sizes dict
proc target::read {path} {
    variable computed
    variable required
    if {![file readable $path]} {
        error "target file $path cannot be read"
    }
    set reader [interp create -safe]
    $reader eval {set ::entries {}; set ::choices {}}
    interp alias $reader target {} target::Record $reader entries
    interp alias $reader choice {} target::Record $reader choices
    set chan [open $path r]
    set text [::read $chan]
    close $chan
    set status [catch {$reader eval $text} message]
    if {!$status} {
        set entries [$reader eval {set ::entries}]
        set choices [$reader eval {set ::choices}]
    }
    interp delete $reader
    if {$status} {
        error "target file $path: $message"
    }

    foreach key $required {
        if {![dict exists $entries $key]} {
            error "target file $path: target $key is missing"
        }
    }
    dict for {key value} $entries {
        if {$key ni $required} {
            error "target file $path: target $key is not known"
        }
        if {[catch {Check $key $value} message]} {
            error "target file $path: $message"
        }
    }

    # every size but the computed ones is a choice
    dict for {key value} $choices {
        if {$key in $computed} {
            error "target file $path: $key is computed by size and cannot be chosen"
        }
        if {$key ni $sizes::required} {
            error "target file $path: choice $key is not a known size"
        }
        if {[catch {sizes::check $key $value} message]} {
            error "target file $path: choice $message"
        }
    }
    foreach key $sizes::required {
        if {$key ni $computed && ![dict exists $choices $key]} {
            error "target file $path: choice $key is missing"
        }
    }
    return [dict create target $entries choices $choices]
}

proc target::Check {key value} {
    switch -- $key {
        kit {
            set root [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
            if {[llength $value] != 1 || ![file isdirectory [file join $root $value]]} {
                error "kit $value is not under $root"
            }
            if {$value ne "sky130A"} {
                error "kit $value is not one that the tool sizes for (sky130A)"
            }
        }
        rate_fs - cmem_floor {
            if {[llength $value] != 1 || ![string is double -strict $value] || $value <= 0} {
                error "target $key must be one positive number, not '$value'"
            }
        }
        range {
            lassign $value low high
            if {[llength $value] != 2 || ![string is double -strict $low] || ![string is double -strict $high]
                    || $low <= 0 || $high > 1 || $low >= $high} {
                error "target range must be two fractions of full scale, low under high, not '$value'"
            }
        }
        supply {
            lassign $value low nominal high
            if {[llength $value] != 3} {
                error "target supply must be minimum, nominal and maximum, not '$value'"
            }
            foreach v $value {
                if {![string is double -strict $v]} {
                    error "target supply has a garbled number '$v'"
                }
            }
            if {!($low <= $nominal && $nominal <= $high)} {
                error "target supply must rise from minimum to maximum, not '$value'"
            }
        }
        corners {
            if {[llength $value] == 0} {
                error "target corners names no corner"
            }
            foreach name $value {
                corners::get $name
            }
        }
    }
}

proc target::Record {reader name key args} {
    set current [$reader eval [list set ::$name]]
    if {[dict exists $current $key]} {
        error "$key is given twice"
    }
    if {[llength $args] == 0} {
        error "$key has no value"
    }
    if {[llength $args] == 1} {
        set args [lindex $args 0]
    }
    dict set current $key $args
    $reader eval [list set ::$name $current]
    return
}
