namespace eval sizes {
    variable required {
        N M unit.w unit.fingers unit.l mim.w mim.l
        reset.fingers reset.w reset.l
        bias.w bias.l bias.diode bias.ota
        ota.pair.w ota.pair.l ota.load.w ota.load.l ota.skew comp.w comp.l
        cascode.w cascode.l copy.w copy.l
        stage1.pair.w stage1.pair.l stage1.load.w stage1.load.l
        stage1.idle.w stage1.idle.l stage1.track.w stage1.track.l stage1.track.ratio
        leak.sink.w leak.sink.l leak.mirror.w leak.mirror.l leak.out.w leak.out.l
        chain.n.w chain.n.l chain.p.w chain.p.l logic.l oneshot.w delay.slow.l delay.stages spike.w
        syn.unit.w syn.unit.l syn.switch.w syn.switch.l
    }
    variable counts {N M unit.fingers reset.fingers bias.diode bias.ota ota.skew stage1.track.ratio delay.stages}

    # kit minimum drawn sizes in um
    variable minimum {mos.w 0.42 mos.l 0.15 mim 2.0}
}

# read a sizes file into a dict, failing on anything unknown, missing or garbled
proc sizes::read {path} {
    variable required
    variable counts
    variable minimum
    if {![file readable $path]} {
        error "sizes file $path cannot be read"
    }
    set reader [interp create -safe]
    interp alias $reader size {} sizes::Record $reader
    interp alias $reader input {} sizes::Input $reader
    $reader eval {set ::sizes {}; set ::inputs {}}
    set chan [open $path r]
    set text [::read $chan]
    close $chan
    if {[catch {$reader eval $text} message]} {
        interp delete $reader
        error "sizes file $path: $message"
    }
    set result [$reader eval {set ::sizes}]
    set inputs [$reader eval {set ::inputs}]
    interp delete $reader

    foreach key $required {
        if {![dict exists $result $key]} {
            error "sizes file $path: key $key is missing"
        }
    }
    dict for {key value} $result {
        if {$key ni $required} {
            error "sizes file $path: key $key is not known"
        }
        if {[catch {check $key $value} message]} {
            error "sizes file $path: $message"
        }
    }
    dict for {key value} $inputs {
        dict set result input.$key $value
    }
    return $result
}

# one key against the kit's minimum and its kind, failing with a message that names it
proc sizes::check {key value} {
    variable counts
    variable minimum
    if {$key in $counts} {
        if {![string is integer -strict $value] || $value < 1} {
            error "key $key must be a whole number of at least 1, not '$value'"
        }
        if {$key eq "delay.stages" && $value % 2} {
            error "key delay.stages must be even, so that the delay does not invert, not $value"
        }
        return
    }
    if {![string is double -strict $value]} {
        error "key $key is not a number: '$value'"
    }
    if {[string match mim.* $key] || [string match comp.* $key]} {
        set floor [dict get $minimum mim]
    } elseif {[string match *.w $key]} {
        set floor [dict get $minimum mos.w]
    } else {
        set floor [dict get $minimum mos.l]
    }
    if {$value < $floor - 1e-9} {
        error "key $key = $value is below the kit minimum of $floor um"
    }
}

# a sizes file with a header line, in the order of the required keys, with the inputs it was sized for
proc sizes::write {path sizes header {inputs {}}} {
    variable required
    set lines [list "# $header"]
    dict for {key value} $inputs {
        lappend lines "input $key $value"
    }
    foreach key $required {
        if {![dict exists $sizes $key]} {
            error "no size for $key"
        }
        check $key [dict get $sizes $key]
        lappend lines "size $key [dict get $sizes $key]"
    }
    file mkdir [file dirname $path]
    set chan [open $path w]
    puts $chan [join $lines \n]
    close $chan
    return $path
}

# an input that the sizes were made for, the full-scale current or the synapse's unit current in A
proc sizes::Input {reader key value args} {
    if {[llength $args] || $key ni {full_scale unit_current} || ![string is double -strict $value] || $value <= 0} {
        error "input $key $value is not a positive full_scale or unit_current"
    }
    $reader eval [list dict set ::inputs $key $value]
    return
}

proc sizes::Record {reader key value args} {
    if {[llength $args]} {
        error "size $key takes one value"
    }
    set current [$reader eval {set ::sizes}]
    if {[dict exists $current $key]} {
        error "key $key is given twice"
    }
    dict set current $key $value
    $reader eval [list set ::sizes $current]
    return
}
