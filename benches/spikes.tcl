# spike counting for the rate and idle benches, reading the decks' wrdata files
source [file join [file dirname [file normalize [info script]]] .. sizer lib numbers.tcl]

namespace eval spikes {
    variable high_fraction 0.9
    variable reset_margin 0.02

    # narrowest SPIKE pulse at 50% of VDD that a counter is promised, into 100 fF
    variable min_width 0.4e-9
}

# columns of a wrdata file as {time mem spike vdd} lists
proc spikes::load {path} {
    if {![file readable $path]} {
        error "no waveform file $path"
    }
    set chan [open $path r]
    set time {}
    set mem {}
    set spike {}
    set vdd {}
    set line_number 0
    while {[gets $chan line] >= 0} {
        incr line_number
        if {[string trim $line] eq ""} continue
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 6} {
            close $chan
            error "$path line $line_number: expected 6 columns, found [llength $fields]"
        }
        foreach value $fields {
            if {![numbers::finite $value]} {
                close $chan
                error "$path line $line_number: '$value' is not a finite number"
            }
        }
        lassign $fields t m t2 sp t3 v
        lappend time $t
        lappend mem $m
        lappend spike $sp
        lappend vdd $v
    }
    close $chan
    if {[llength $time] < 2} {
        error "$path holds no waveform"
    }
    return [list $time $mem $spike $vdd]
}

# each spike as a dict: rise time, width, MEM before it, highest MEM after it, complete flag
proc spikes::find {time mem spike vdd} {
    variable high_fraction
    variable reset_margin
    variable min_width
    set supply [lindex $vdd end]
    set high [expr {$high_fraction * $supply}]
    set half [expr {0.5 * $supply}]
    set count [llength $time]

    # rises through 90% of VDD, widths at 50%
    set found {}
    set above 0
    set start_half {}
    set last_low_index 0
    for {set i 1} {$i < $count} {incr i} {
        set previous [lindex $spike [expr {$i - 1}]]
        set value [lindex $spike $i]
        if {$previous < $half && $value >= $half} {
            set start_half [lindex $time $i]
        }
        if {!$above && $value >= $high} {
            set above 1
            lappend found [dict create index $i rise [lindex $time $i] rise_half $start_half]
        }
        if {$above && $value < $half} {
            set above 0
            set last [lindex $found end]
            dict set last width [expr {[lindex $time $i] - [dict get $last rise_half]}]
            lset found end $last
        }
    }

    # MEM before each spike and after it, up to the next one
    set result {}
    set number [llength $found]
    for {set k 0} {$k < $number} {incr k} {
        set entry [lindex $found $k]
        set from [dict get $entry index]
        set to [expr {$k + 1 < $number ? [dict get [lindex $found [expr {$k + 1}]] index] : $count}]
        set lowest [lindex $mem $from]
        for {set i [expr {$from - 1}]} {$i >= 0 && [lindex $time $i] > [dict get $entry rise] - 20e-9} {incr i -1} {
            set lowest [expr {min($lowest, [lindex $mem $i])}]
        }
        set highest -1e9
        for {set i $from} {$i < $to} {incr i} {
            set highest [expr {max($highest, [lindex $mem $i])}]
        }
        dict set entry before $lowest
        dict set entry after $highest
        if {![dict exists $entry width]} {
            dict set entry width {}
        }
        set wide [expr {[dict get $entry width] ne "" && [dict get $entry width] >= $min_width}]
        dict set entry complete [expr {$wide && $highest >= $supply - $reset_margin}]
        lappend result $entry
    }
    return $result
}

# complete spikes after the first, over the time from the first spike to the last
proc spikes::rate {found} {
    set complete 0
    foreach entry $found {
        incr complete [dict get $entry complete]
    }
    if {$complete < 2} {
        return 0.0
    }
    set span [expr {[dict get [lindex $found end] rise] - [dict get [lindex $found 0] rise]}]
    set counted 0
    foreach entry [lrange $found 1 end] {
        incr counted [dict get $entry complete]
    }
    if {$span <= 0 || $counted == 0} {
        return 0.0
    }
    return [expr {$counted / $span}]
}

# the widest pulse, the lowest crossing and the lowest reset level of the spikes found in path
proc spikes::worst {found path} {
    set widths {}
    set crossing {}
    set level {}
    foreach entry $found {
        if {[dict get $entry width] ne ""} {
            lappend widths [dict get $entry width]
        }
        lappend crossing [dict get $entry before]
        lappend level [dict get $entry after]
    }
    if {[llength $widths] == 0} {
        error "no spike in $path ends inside the window"
    }
    return [dict create t_ref [tcl::mathfunc::max {*}$widths] crossing [tcl::mathfunc::min {*}$crossing] \
        reset [tcl::mathfunc::min {*}$level]]
}

proc spikes::rate_figures {path} {
    lassign [load $path] time mem spike vdd
    set found [find $time $mem $spike $vdd]
    set rate [rate $found]
    puts "rate_fs_mhz = [format %.4f [expr {$rate / 1e6}]]"

    # no spike reads as a zero rate, never as a voided run
    if {[llength $found] == 0} {
        puts stderr "spikes: no spike in $path, so t_ref, the crossing and the reset level are not printed"
        return
    }
    set worst [worst $found $path]
    puts "t_ref_ns = [format %.3f [expr {[dict get $worst t_ref] * 1e9}]]"
    puts "v_th_cross_v = [format %.4f [dict get $worst crossing]]"
    puts "reset_level_v = [format %.4f [dict get $worst reset]]"
}

proc spikes::idle_figures {path leak_path} {
    lassign [load $path] time mem spike vdd
    set found [find $time $mem $spike $vdd]
    if {![file readable $leak_path]} {
        error "no leak point file $leak_path"
    }
    set chan [open $leak_path r]
    set fields [regexp -all -inline {\S+} [::read $chan]]
    close $chan
    if {[llength $fields] != 2 || ![numbers::finite [lindex $fields 1]]} {
        error "$leak_path: expected one leak value, found '$fields'"
    }

    # a neuron whose net current at V_TH does not pull MEM up would fire, given time
    set held [expr {[lindex $fields 1] > 0 ? 0 : 1}]
    puts "idle_spikes = [expr {[llength $found] + $held}]"
}

# complete spikes that rise once the supply has settled after a ramp from 0 V
proc spikes::powerup_figures {path} {
    lassign [load $path] time mem spike vdd
    set supply [lindex $vdd end]
    set settled {}
    foreach t $time v $vdd {
        if {$v >= 0.99 * $supply} {
            set settled $t
            break
        }
    }
    set count 0
    foreach entry [find $time $mem $spike $vdd] {
        if {[dict get $entry rise] > $settled && [dict get $entry complete]} {
            incr count
        }
    }
    puts "powerup_spikes = $count"
}

if {[info script] eq $::argv0} {
    set folder [expr {[info exists ::env(SIGNOFF_DIR)] ? $::env(SIGNOFF_DIR) : "."}]
    if {[catch {
        switch -- [lindex $::argv 0] {
            rate {spikes::rate_figures [file join $folder rate.txt]}
            idle {spikes::idle_figures [file join $folder idle.txt] [file join $folder leak.txt]}
            default {error "usage: tclsh benches/spikes.tcl rate|idle"}
        }
    } message]} {
        puts stderr "spikes: $message"
        exit 1
    }
}
