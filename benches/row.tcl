source [file join [file dirname [file normalize [info script]]] rates.tcl]
source [file join [file dirname [file normalize [info script]]] .. sizer lib sizes.tcl]

namespace eval row {
    variable neurons 4
    variable full_code 15
    variable bias_per_neuron 10e-9

    # signoff runs the corners side by side, so a bench runs its own decks one at a time
    variable parallel 1

    # The weights bench runs four codes at once, one on each neuron, slow codes together,
    # so that a run's window, set by its slowest code, is short for the other three.
    # Fifteen codes leave one neuron free in the last run, and it stays at weight 0.
    variable code_runs {{1 2 3 4} {5 6 7 8} {9 10 11 12} {13 14 15 0}}

    # idle window as in the neuron's idle deck, power averaged over its second half
    variable idle_stop 4e-6
    variable idle_from 2e-6

    # isolation window in full-scale periods, every MEM started just above V_TH
    variable quiet_neuron 1
    variable isolation_periods 8
    variable isolation_start 1.25
}

# probe name of a neuron's MEM, flat in the extracted netlist and hierarchical in the schematic
proc row::mem_node {netlist neuron} {
    if {![file readable $netlist]} {
        error "no netlist $netlist"
    }
    set chan [open $netlist r]
    set text [read $chan]
    close $chan
    if {[regexp -nocase "\[\\s\]xn${neuron}_mem\[\\s\]" $text]} {
        return xdut.xn${neuron}_mem
    }
    if {[regexp -nocase -line {^\s*\.subckt\s+lif_neuron\s} $text] && [regexp -nocase -line "^\\s*xn${neuron}\\s.*\\slif_neuron\\s*$" $text]} {
        return xdut.xn${neuron}.mem
    }
    error "$netlist has no MEM of neuron $neuron, neither as xn${neuron}_mem nor inside an instance xn$neuron of lif_neuron"
}

# weight bits of a code from W0 up, each tied to VDD or to ground
proc row::bits {code} {
    variable full_code
    if {![string is integer -strict $code] || $code < 0 || $code > $full_code} {
        error "weight code '$code' is not a whole number from 0 to $full_code"
    }
    return [lmap k {0 1 2 3} {expr {($code >> $k) & 1 ? "vdd" : "0"}}]
}

proc row::sequence {count} {
    set result {}
    for {set n 0} {$n < $count} {incr n} {
        lappend result $n
    }
    return $result
}

# options -start (MEM's .ic), -periods (windows in the stop time, for the step), -step and -supplies (also write supply.txt)
proc row::deck {folder codes unit stop args} {
    variable neurons
    variable bias_per_neuron
    set options [dict merge [dict create -start "{vdd}" -periods $rates::periods -supplies 0] $args]
    if {![dict exists $options -step]} {
        dict set options -step [expr {$stop / [dict get $options -periods] / $rates::steps_per_period}]
    }
    if {[llength $codes] != $neurons} {
        error "a row run needs $neurons codes, found [llength $codes]"
    }
    if {![numbers::finite $unit] || $unit <= 0} {
        error "unit current '$unit' is not a positive number"
    }
    set bits {}
    foreach code $codes {
        lappend bits {*}[bits $code]
    }
    set mems [lmap n [sequence $neurons] {mem_node $::env(SIGNOFF_NETLIST) $n}]
    file mkdir $folder
    set chan [open [file join $folder run.sp] w]
    puts $chan "lif_row at codes [join $codes {, }] for [format %.4g $stop] s"
    puts $chan ".include $::env(SIGNOFF_HEADER)"
    puts $chan ".include $::env(SIGNOFF_NETLIST)"

    # trtol=1 for the same reason as the neuron's rate decks, so that SPIKE is not stepped over at a reset
    puts $chan ".option trtol=1"
    puts $chan "VDD vdd 0 {vdd}"
    puts $chan "VDDA vdda 0 {vdd}"
    puts $chan "VREF vref 0 0.3"
    puts $chan "VTH vth 0 1.2"
    puts $chan "IBIAS vdda ibias [format %.6g [expr {$neurons * $bias_per_neuron}]]"

    # every synapse has its own unit diode on IUNIT
    puts $chan "IUNIT vdda iunit [format %.6g [expr {$neurons * $unit}]]"
    set spikes [lmap n [sequence $neurons] {format spike%d $n}]
    puts $chan "XDUT vdd vdda 0 vref vth ibias iunit [join $bits] [join $spikes] lif_row"
    for {set n 0} {$n < $neurons} {incr n} {
        puts $chan "CSPIKE$n spike$n 0 100f"
    }
    foreach mem $mems {
        puts $chan ".ic v($mem)=[dict get $options -start]"
    }
    puts $chan ".control"
    puts $chan "set num_threads=1"
    puts $chan "tran [format %.4g [dict get $options -step]] [format %.6g $stop]"
    foreach mem $mems spike $spikes n [sequence $neurons] {
        puts $chan "wrdata neuron$n.txt v($mem) v($spike) v(vdd)"
    }
    if {[dict get $options -supplies]} {
        puts $chan "wrdata supply.txt i(vdd) i(vdda) v(vdd) v(vdda)"
    }
    puts $chan ".endc"
    puts $chan ".end"
    close $chan
}

# waveform of each neuron of a run folder, in the order of the neurons
proc row::waveforms {folder} {
    variable neurons
    return [lmap n [sequence $neurons] {file join $folder neuron$n.txt}]
}

proc row::counted_rate {path} {
    lassign [rates::trim {*}[spikes::load $path]] time mem spike vdd
    return [spikes::rate [spikes::find $time $mem $spike $vdd]]
}

# every rise of SPIKE through 90% of VDD, complete or not
proc row::spike_count {path} {
    lassign [spikes::load $path] time mem spike vdd
    return [llength [spikes::find $time $mem $spike $vdd]]
}

proc row::least {rates} {
    variable neurons
    if {[llength $rates] != $neurons} {
        error "expected $neurons rates, found [llength $rates]"
    }
    foreach rate $rates {
        if {![numbers::finite $rate] || $rate < 0} {
            error "rate '$rate' is not a number of zero or more"
        }
    }
    return [tcl::mathfunc::min {*}$rates]
}

# largest distance from the line through codes 1 to 15, in % of the line at the full code
proc row::deviation {codes rates} {
    variable full_code
    foreach rate $rates {
        if {![numbers::finite $rate] || $rate < 0} {
            error "rate '$rate' is not a number of zero or more"
        }
    }
    return [rates::deviation $codes $rates $full_code]
}

# each neighbour of the quiet neuron must fire, or the run shows nothing about isolation
proc row::isolation {rates quiet} {
    dict for {neuron rate} $rates {
        if {$neuron != $quiet && $rate <= 0} {
            error "neuron $neuron shows no two complete spikes at full weight, so the quiet neuron saw no disturbance"
        }
    }
}

# mean power drawn from VDD alone between two times, in W
proc row::idle_power {path from to} {
    lassign [rates::load_supplies $path] time vdd_current vdda_current vdd vdda
    set none [lrepeat [llength $time] 0.0]
    return [expr {[rates::energy $time $vdd_current $none $vdd $none $from $to] / ($to - $from)}]
}

proc row::unit_current {path} {
    set s [sizes::read $path]
    if {![dict exists $s input.unit_current]} {
        error "sizes file $path gives no unit current"
    }
    return [rates::number [dict get $s input.unit_current] "unit current"]
}

proc row::mhz {rate} {
    return [format %.4f [expr {$rate / 1e6}]]
}

# one run of four codes, whose waveforms are each checked as they are read
proc row::run {folder codes unit stop args} {
    deck $folder $codes $unit $stop {*}$args
    rates::simulate [list $folder] neuron3.txt
    return $folder
}

proc row::main {{bench ""}} {
    variable neurons
    variable full_code
    variable code_runs
    variable idle_stop
    variable idle_from
    variable quiet_neuron
    variable isolation_periods
    variable isolation_start
    variable parallel
    if {$bench ni {rowrate weights rowidle rowiso}} {
        error "usage: tclsh benches/row.tcl rowrate|weights|rowidle|rowiso"
    }
    foreach name {SIGNOFF_CORNER SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST} {
        if {![info exists ::env($name)]} {
            error "$name is not set"
        }
    }
    set corner [expr {[info exists ::env(SIZER_CORNER)] ? $::env(SIZER_CORNER) : $::env(SIGNOFF_CORNER)}]
    set path [expr {[info exists ::env(SIZER_PREDICT)] ? $::env(SIZER_PREDICT) : "build/sizer/predict.tcl"}]
    set model [rates::model [predict::load $path] $corner]
    set unit [unit_current [expr {[info exists ::env(SIZES)] ? $::env(SIZES) : "build/sizer/sizes.tcl"}]]
    set full_scale [expr {$full_code * $unit}]
    set top [lrepeat $neurons $full_code]
    set rates::parallel $parallel

    switch -- $bench {
        rowrate {
            set folder [run [file join $::env(SIGNOFF_DIR) full_weight] $top $unit [rates::window $model $full_scale]]
            set rates [lmap path [waveforms $folder] {counted_rate $path}]
            foreach rate $rates n [sequence $neurons] {
                puts "neuron${n}_mhz = [mhz $rate]"
            }
            puts "rate_fs_mhz = [mhz [least $rates]]"
        }
        weights {
            set folders {}
            foreach codes $code_runs {
                set slowest [tcl::mathfunc::min {*}[lsearch -all -inline -not $codes 0]]
                set folder [file join $::env(SIGNOFF_DIR) codes_[join $codes _]]
                set stop [rates::low_window $model [expr {$slowest * $unit}]]
                deck $folder $codes $unit $stop
                lappend folders $folder
            }
            rates::simulate $folders neuron3.txt
            set measured {}
            foreach codes $code_runs folder $folders {
                foreach code $codes path [waveforms $folder] {
                    if {$code > 0} {
                        dict set measured $code [counted_rate $path]
                    }
                }
            }
            set codes [lsort -integer [dict keys $measured]]
            if {$codes ne [lrange [sequence [expr {$full_code + 1}]] 1 end]} {
                error "the runs measured codes $codes, not 1 to $full_code"
            }
            set rates [lmap code $codes {dict get $measured $code}]
            foreach code $codes rate $rates {
                puts "code${code}_mhz = [mhz $rate]"
            }
            puts "dev_fs_pct = [format %.3f [deviation $codes $rates]]"
        }
        rowidle {
            set folder [run [file join $::env(SIGNOFF_DIR) idle] [lrepeat $neurons 0] $unit $idle_stop -step 1e-9 -supplies 1]
            set power [idle_power [file join $folder supply.txt] $idle_from $idle_stop]
            set spikes 0
            foreach path [waveforms $folder] {
                incr spikes [spike_count $path]
            }
            puts "idle_nw = [format %.3f [expr {$power * 1e9}]]"
            puts "idle_spikes = $spikes"
        }
        rowiso {
            set codes [lreplace $top $quiet_neuron $quiet_neuron 0]
            set stop [expr {$isolation_periods / [predict::rate $model $full_scale]}]
            set folder [run [file join $::env(SIGNOFF_DIR) isolation] $codes $unit $stop -start $isolation_start -periods $isolation_periods]
            set rates {}
            foreach path [waveforms $folder] n [sequence $neurons] {
                dict set rates $n [counted_rate $path]
                if {$n != $quiet_neuron} {
                    puts "neuron${n}_mhz = [mhz [dict get $rates $n]]"
                }
            }
            isolation $rates $quiet_neuron
            puts "spurious_spikes = [spike_count [lindex [waveforms $folder] $quiet_neuron]]"
        }
    }
}

if {[info script] eq $::argv0} {
    if {[catch {row::main {*}$::argv} message]} {
        puts stderr "row: $message"
        exit 1
    }
}
