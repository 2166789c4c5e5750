namespace eval characterise {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    variable decks [file join $root sizer decks]
    variable library [file join sky130A libs.tech combined sky130.lib.spice]
    variable kit [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]

    # k/q in V/K
    variable boltzmann 8.617333262e-5

    # the window holds this many estimated periods, each from 50 fF and 1.2 V, which is longer than any
    # corner's own, and the first of them starts from MEM at VDD
    variable estimate_c 50e-15
    variable estimate_swing 1.2
    variable window_periods 6
    variable least_spikes 4

    # whole-neuron rate points, in fractions of the full-scale estimate, for the gain of the Verilog-A model
    variable neuron_points {0.1 0.55 1.0}

    variable error_pattern {(?i)error|warning from|failed|no such|interrupted|aborted|too small|singular|could not|unknown}

    variable results {}
    variable failures {}
    variable queue {}
    variable running 0
    variable runs {}
}

apply {{} {
    foreach {name path} {fit sizer/lib/fit.tcl sizes sizer/lib/sizes.tcl netlist sizer/lib/netlist.tcl spikes benches/spikes.tcl} {
        if {![namespace exists ::$name]} {
            uplevel #0 [list source [file join $::characterise::root $path]]
        }
    }
}}

# model lines of a corner {process vdd temp ?res? ?cap?}: the kit's .lib section, or for res and cap
# corners that section with its resistor and capacitor files exchanged, as signoff's own header does
# a lone fourth element sets res and cap alike, which is what signoff allows on sky130
proc characterise::Header {corner} {
    variable library
    variable kit
    lassign $corner process vdd temp res cap
    if {$cap eq ""} {
        set cap $res
    }
    set path [file join $kit $library]
    if {$res eq "" || ($res in {typical nom} && $cap in {typical nom})} {
        set lines [list ".lib $path $process"]
    } else {
        set chan [open $path r]
        set text [read $chan]
        close $chan
        if {![regexp "\n\\.lib $process\n(.*?)\n\\.endl $process" $text -> section]} {
            error "$path has no section $process"
        }
        set folder [file dirname $path]
        set lines {}
        foreach line [split $section \n] {
            if {[regexp {^\.include (\S+)} $line -> file]} {
                set file [string map [list parameters_res_nom parameters_res_$res parameters_cap_nom parameters_cap_$cap \
                    res_typical__cap_typical res_${res}__cap_$cap] $file]
                if {![file readable [file join $folder $file]]} {
                    error "the kit has no [file join $folder $file] for res $res and cap $cap"
                }
                lappend lines ".include [file join $folder $file]"
            } elseif {[string match .param* $line]} {
                lappend lines $line
            }
        }
    }
    lappend lines ".temp $temp" ".param vdd=$vdd"
    return [join $lines \n]
}

proc characterise::Deck {name substitutions} {
    variable decks
    set chan [open [file join $decks $name] r]
    set text [read $chan]
    close $chan
    set map {}
    dict for {key value} $substitutions {
        lappend map @$key@ $value
    }
    set text [string map $map $text]
    if {[regexp {@[a-z_]+@} $text missing]} {
        error "deck $name: nothing given for $missing"
    }
    return $text
}

proc characterise::Write {path text} {
    file mkdir [file dirname $path]
    set chan [open $path w]
    puts -nonewline $chan $text
    close $chan
    return $path
}

proc characterise::Read {path} {
    if {![file readable $path]} {
        error "no file $path"
    }
    set chan [open $path r]
    set text [read $chan]
    close $chan
    return $text
}

proc characterise::Number {value} {
    return [format %.6g $value]
}

# a log's "name = value" lines, grouped by its "point current = X" lines; anything that looks like an
# ngspice complaint fails
proc characterise::Figures {log} {
    variable error_pattern
    set text [Read $log]

    # an operating point that gmin stepping reaches only on its second method is still one
    set recovered [regexp {gmin stepping completed|source stepping completed} $text]
    foreach line [split $text \n] {
        if {$recovered && [regexp {^Warning: Dynamic gmin stepping failed$} [string trim $line]]} {
            continue
        }
        if {[regexp $error_pattern $line]} {
            error "ngspice reported '[string trim $line]' in $log"
        }
    }
    set points [dict create]
    set point {}
    foreach line [split $text \n] {
        if {[regexp {^point current = (.*)$} $line -> point]} {
            if {![string is double -strict $point]} {
                error "$log: unparsed point line '$line'"
            }
            dict set points $point {}
        } elseif {[regexp {^([a-z][a-z0-9_()]*)\s*=\s*(\S+)} $line -> key value]} {
            if {![string is double -strict $value] || [string match -nocase *nan* $value] || [string match -nocase *inf* $value]} {
                error "$log: unparsed line '$line'"
            }
            dict set points $point $key $value
        }
    }
    return $points
}

# the figures of a log with no sweep points
proc characterise::Single {log keys} {
    set points [Figures $log]
    if {[dict keys $points] ne [list {}]} {
        error "$log: [expr {[dict size $points] ? "unexpected sweep points" : "no figures"}]"
    }
    Require $log $points $keys
    return [dict get $points {}]
}

proc characterise::Require {log points keys} {
    foreach point [dict keys $points] {
        foreach key $keys {
            if {![dict exists $points $point $key]} {
                error "$log: no $key[expr {$point eq "" ? "" : " at $point A"}]"
            }
        }
    }
}

# jobs

proc characterise::Job {corner name folder command finish {cwd {}}} {
    if {$cwd eq ""} {
        set cwd $folder
    }
    return [dict create corner $corner name $name folder $folder command $command finish $finish cwd $cwd]
}

proc characterise::Spice {corner name folder text finish} {
    file delete -force $folder
    Write [file join $folder deck.sp] $text
    return [Job $corner $name $folder {ngspice -b deck.sp} $finish]
}

proc characterise::Store {corner key value} {
    variable results
    dict set results corners $corner $key $value
}

proc characterise::EtaJob {context corner} {
    set folder [file join [dict get $context folder] $corner eta]
    set cells [dict get $context cells]
    set stacks {}
    set alters {}
    set tops {}
    for {set n 1} {$n <= 4} {incr n} {
        lappend stacks "I$n 0 top$n 1n"
        set above top$n
        for {set level 1} {$level <= $n} {incr level} {
            set below [expr {$level == $n ? 0 : "s${n}_$level"}]
            lappend stacks "XS${n}_$level $above $above $below 0 lif_stack_unit"
            set above $below
        }
        lappend alters "alter i$n dc=\$current"
        lappend tops v(top$n)
    }
    set text [Deck eta.sp [dict create header [Header [dict get $context corners $corner]] cells $cells \
        stacks [join $stacks \n] currents [dict get $context sweep] alters [join $alters \n] tops [join $tops]]]
    return [Spice $corner eta $folder $text [list characterise::EtaDone $context $corner]]
}

proc characterise::EtaDone {context corner folder} {
    set log [file join $folder run.log]
    set points [Figures $log]
    set sweep [dict get $context sweep]
    if {[dict size $points] != [llength $sweep]} {
        error "$log: [dict size $points] sweep points, [llength $sweep] expected"
    }
    Require $log $points {v(top1) v(top2) v(top3) v(top4)}
    variable results
    set vt [dict get $results corners $corner vt]
    set currents {}
    foreach point [dict keys $points] {
        lappend currents [Number $point]
    }
    set eta [dict create]
    set stack [dict create]
    for {set n 1} {$n <= 4} {incr n} {
        set volts {}
        foreach point [dict keys $points] {
            lappend volts [Number [dict get $points $point v(top$n)]]
        }
        set fitted [fit::eta $currents $volts $n $vt]
        dict set eta $n [list eta [Number [dict get $fitted eta]] residual_mv [format %.3f [dict get $fitted residual_mv]]]
        dict set stack $n [list currents $currents volts $volts]
    }
    Store $corner eta $eta
    Store $corner stack $stack

    # gate voltages that give the wanted currents in the M-high stack, for the rate points
    set height [dict get $context sizes M]
    if {$height > 4} {
        error "M = $height is taller than the swept stacks"
    }
    set gates {}
    foreach current [dict get $context rate] {
        lappend gates [Interpolate $currents [dict get $stack $height volts] $current $height] $current
    }
    variable pending
    dict set pending $corner $gates
    return {}
}

# V at current I from the sweep of an n-high stack, linear in ln I
proc characterise::Interpolate {currents volts current height} {
    set first [lindex $currents 0]
    set last [lindex $currents end]
    if {$current < $first * (1 - 1e-9) || $current > $last * (1 + 1e-9)} {
        error [format "the rate point at %.2f nA lies outside the sweep of the %d-high stack, %.2f nA to %.2f nA" \
            [expr {$current * 1e9}] $height [expr {$first * 1e9}] [expr {$last * 1e9}]]
    }
    set target [expr {log($current)}]
    for {set i 1} {$i < [llength $currents]} {incr i} {
        set a [expr {log([lindex $currents [expr {$i - 1}]])}]
        set b [expr {log([lindex $currents $i])}]
        if {$target <= $b + 1e-12 || $i == [llength $currents] - 1} {
            set va [lindex $volts [expr {$i - 1}]]
            set vb [lindex $volts $i]
            return [format %.5f [expr {$va + ($vb - $va) * ($target - $a) / ($b - $a)}]]
        }
    }
}

proc characterise::RateJob {context corner index pd current} {
    variable estimate_c
    variable estimate_swing
    variable window_periods
    set sizes [dict get $context sizes]
    set folder [file join [dict get $context folder] $corner rate$index]
    set period [expr {$estimate_c * $estimate_swing / $current}]
    set vdd [lindex [dict get $context corners $corner] 1]
    set text [Deck rate.sp [dict create header [Header [dict get $context corners $corner]] \
        cells [dict get $context cells] extracted [dict get $context extracted] pd $pd current [format %.4g $current] \
        mid [format %.4f [expr {($vdd + 1.2) / 2.0}]] \
        step [format %.4g [expr {$period / 400.0}]] window [format %.4g [expr {$window_periods * $period}]]]]
    return [Spice $corner rate$index $folder $text [list characterise::RateDone $corner $index $pd]]
}

proc characterise::RateDone {corner index pd folder} {
    variable least_spikes
    set log [file join $folder run.log]
    set figures [Single $log current]
    lassign [spikes::load [file join $folder rate.txt]] time mem spike vdd
    set found [spikes::find $time $mem $spike $vdd]

    # a spike that the window's end cuts short would stretch the span without being counted
    if {[llength $found] && ![dict get [lindex $found end] complete]} {
        set found [lrange $found 0 end-1]
    }
    set complete {}
    foreach entry $found {
        if {[dict get $entry complete]} {
            lappend complete $entry
        }
    }
    if {[llength $complete] < $least_spikes} {
        error "[llength $complete] complete spikes in [file join $folder rate.txt], at least $least_spikes are needed"
    }
    set sums [dict create before 0.0 after 0.0 width 0.0]
    foreach entry $complete {
        foreach key {before after width} {
            dict set sums $key [expr {[dict get $sums $key] + [dict get $entry $key]}]
        }
    }
    set count [llength $complete]
    set point [list v $pd rate [Number [spikes::rate $found]] \
        crossing [format %.4f [expr {[dict get $sums before] / $count}]] \
        reset [format %.4f [expr {[dict get $sums after] / $count}]] \
        t_ref [Number [expr {[dict get $sums width] / $count}]] \
        current [Number [dict get $figures current]]]
    variable results
    dict set results points $corner $index $point
    return {}
}

# the extracted probe as a whole neuron, its converter feeding PD and TQ
proc characterise::NeuronJob {context corner index current} {
    variable estimate_c
    variable estimate_swing
    variable window_periods
    set folder [file join [dict get $context folder] $corner neuron$index]
    set period [expr {$estimate_c * $estimate_swing / $current}]
    set text [Deck neuron.sp [dict create header [Header [dict get $context corners $corner]] \
        extracted [dict get $context extracted] current [format %.4g $current] \
        step [format %.4g [expr {$period / 400.0}]] window [format %.4g [expr {$window_periods * $period}]]]]
    return [Spice $corner neuron$index $folder $text [list characterise::NeuronDone $corner $index $current]]
}

proc characterise::NeuronDone {corner index current folder} {
    variable least_spikes
    Figures [file join $folder run.log]
    lassign [spikes::load [file join $folder rate.txt]] time mem spike vdd
    set found [spikes::find $time $mem $spike $vdd]
    if {[llength $found] && ![dict get [lindex $found end] complete]} {
        set found [lrange $found 0 end-1]
    }
    set complete 0
    foreach entry $found {
        incr complete [dict get $entry complete]
    }
    if {$complete < $least_spikes} {
        error "$complete complete spikes in [file join $folder rate.txt], at least $least_spikes are needed"
    }
    variable results
    dict set results neuron $corner $index [list current [Number $current] rate [Number [spikes::rate $found]]]
    return {}
}

proc characterise::ConverterJob {context corner} {
    set sizes [dict get $context sizes]
    set folder [file join [dict get $context folder] $corner converter]
    set stack {}
    set above pd
    set height [dict get $sizes N]
    for {set level 1} {$level <= $height} {incr level} {
        set below [expr {$level == $height ? 0 : "s$level"}]
        lappend stack "XS$level $above $above $below 0 lif_stack_unit"
        set above $below
    }
    set text [Deck converter.sp [dict create header [Header [dict get $context corners $corner]] \
        cells [dict get $context cells] stack [join $stack \n] currents [dict get $context sweep] \
        track_w [dict get $sizes stage1.track.w] track_l [dict get $sizes stage1.track.l]]]
    return [Spice $corner converter $folder $text [list characterise::ConverterDone $context $corner]]
}

proc characterise::ConverterDone {context corner folder} {
    set log [file join $folder run.log]
    set points [Figures $log]
    set sweep [dict get $context sweep]
    if {[dict size $points] != [llength $sweep]} {
        error "$log: [dict size $points] sweep points, [llength $sweep] expected"
    }
    Require $log $points {cg tail}
    set currents {}
    set cg {}
    set tail {}
    dict for {point values} $points {
        lappend currents [Number $point]
        lappend cg [Number [dict get $values cg]]
        lappend tail [Number [dict get $values tail]]
    }
    Store $corner converter [list currents $currents cg $cg tail $tail]
    return {}
}

proc characterise::ResetJob {context corner} {
    set folder [file join [dict get $context folder] $corner reset]
    set vdd [lindex [dict get $context corners $corner] 1]
    set text [Deck reset.sp [dict create header [Header [dict get $context corners $corner]] \
        length [dict get $context sizes reset.l] half [expr {$vdd / 2.0}] restored [expr {$vdd - 0.02}]]]
    return [Spice $corner reset $folder $text [list characterise::ResetDone $corner]]
}

proc characterise::ResetDone {corner folder} {
    set log [file join $folder run.log]
    set restore [dict get [Single $log restore] restore]
    if {$restore <= 0} {
        error "$log: restore time $restore is not positive"
    }
    Store $corner reset [list restore_1um_s [Number $restore] c_load 5e-14]
    return {}
}

proc characterise::LeakJob {context corner} {
    set folder [file join [dict get $context folder] $corner leak]
    set text [Deck leak.sp [dict create header [Header [dict get $context corners $corner]] cells [dict get $context cells]]]
    return [Spice $corner leak $folder $text [list characterise::LeakDone $corner]]
}

proc characterise::LeakDone {corner folder} {
    set log [file join $folder run.log]
    Store $corner leak [Number [dict get [Single $log leak] leak]]
    return {}
}

# one synapse against unit currents of a fifteenth of the stack sweep, so that a full scale inside that sweep
# has its unit current inside this one
proc characterise::LegJob {context corner} {
    set sizes [dict get $context sizes]
    set folder [file join [dict get $context folder] $corner leg]
    set currents [lmap current [dict get $context sweep] {Number [expr {$current / 15.0}]}]
    set text [Deck leg.sp [dict create header [Header [dict get $context corners $corner]] cells [dict get $context cells] \
        vdd [lindex [dict get $context corners $corner] 1] currents $currents \
        unit_w [dict get $sizes syn.unit.w] unit_l [dict get $sizes syn.unit.l]]]
    return [Spice $corner leg $folder $text [list characterise::LegDone $context $corner]]
}

# the unit's gate, the least drain of the four legs and the full weight's share of 15 units, then the
# current of weight 0
proc characterise::LegDone {context corner folder} {
    set log [file join $folder run.log]
    set points [Figures $log]
    set count [llength [dict get $context sweep]]
    if {[dict size $points] != $count} {
        error "$log: [dict size $points] sweep points, $count expected"
    }
    Require $log $points {vgs l0 l1 l2 l3 full off}
    set leg [dict create currents {} vgs {} vds {} ratio {} off {}]
    dict for {point values} $points {
        dict lappend leg currents [Number $point]
        dict lappend leg vgs [Number [dict get $values vgs]]
        set drains [lmap k {0 1 2 3} {dict get $values l$k}]
        dict lappend leg vds [Number [tcl::mathfunc::min {*}$drains]]
        dict lappend leg ratio [Number [expr {[dict get $values full] / (15.0 * $point)}]]
        dict lappend leg off [Number [dict get $values off]]
    }
    Store $corner leg $leg
    return {}
}

# caps: probe layouts in Magic, then signoff extract

proc characterise::CapsJob {context} {
    variable root
    set sizes [dict get $context sizes]
    set folder [file join [dict get $context folder] caps layout]
    file delete -force $folder
    file mkdir $folder
    sizes::write [file join $folder sizes.tcl] $sizes "written by rate-sizer characterise, sizes of the probes"
    Write [file join $folder probes.tcl] [Deck probes.tcl [dict create root [list $root] folder [list $folder] \
        sizes [list [file join $folder sizes.tcl]]]]
    Write [file join $folder probes.toml] [Deck probes.toml [dict create folder $folder]]

    # the probe's schematic is lif_neuron with the probe's extra ports
    set text [Read [file join [dict get $context cells] lif_neuron.spice]]
    set header ".subckt lif_neuron VDD VDDA VSS IIN VREF VTH IBIAS SPIKE"
    if {[string first $header $text] < 0} {
        error "[file join [dict get $context cells] lif_neuron.spice] has no line '$header'"
    }
    set text [string map [list $header "$header PD TQ MEM" ".ends lif_neuron" ".ends sizer_lif_neuron"] $text]
    set text [string map [list ".subckt lif_neuron " ".subckt sizer_lif_neuron "] $text]
    Write [file join $folder sizer_lif_neuron.spice] $text
    variable kit
    set rcfile [file join $kit sky130A libs.tech magic sky130A.magicrc]
    return [Job caps layout $folder [list magic -dnull -noconsole -rcfile $rcfile probes.tcl] \
        [list characterise::LayoutDone $context]]
}

proc characterise::LayoutDone {context folder} {
    variable root
    set log [file join $folder run.log]
    if {![regexp {probes: written} [Read $log]]} {
        error "magic did not write the probes, see $log"
    }
    set extract [file join [dict get $context folder] caps extract]
    file delete -force $extract
    file mkdir $extract
    set command [list signoff extract -j 1 [file join $folder probes.toml] sizer_lif_neuron \
        --out [file join $extract reports] --to $extract]
    return [list [Job caps extract $extract $command characterise::ExtractDone $root]]
}

# MEM's coupling capacitors in the extracted probe, the MIM device left out
proc characterise::ExtractDone {folder} {
    set path [file join $folder sizer_lif_neuron.spice]
    if {![file readable $path]} {
        error "signoff extract wrote no $path, see [file join $folder run.log]"
    }
    set sum 0.0
    set mim 0
    foreach line [split [Read $path] \n] {
        if {[string match -nocase *cap_mim_m3_1* $line]} {
            incr mim
        } elseif {[regexp -nocase {^C\S*\s+(\S+)\s+(\S+)\s+(\S+)} $line -> a b value]} {
            if {![string is double -strict $value]} {
                error "$path: unparsed line '$line'"
            }
            if {$a eq "MEM" || $b eq "MEM"} {
                set sum [expr {$sum + $value}]
            }
        }
    }
    if {$mim == 0} {
        error "$path holds no MIM device"
    }
    if {$sum <= 0} {
        error "$path holds no capacitor on MEM"
    }
    variable results
    dict set results caps [dict create total [Number $sum]]
    return {}
}

# runner: up to limit commands at once, each in its own folder with its log in run.log

proc characterise::Start {job} {
    variable running
    variable runs
    set log [file join [dict get $job folder] run.log]
    set command [list sh -c {cd "$1" && log="$2" && shift 2 && exec "$@" > "$log" 2>&1} sh \
        [dict get $job cwd] $log {*}[dict get $job command]]
    set chan [open |$command r]
    fconfigure $chan -blocking 0
    fileevent $chan readable [list characterise::Finish $chan $job]
    incr running
    lappend runs [lindex [dict get $job command] 0]
}

proc characterise::Finish {chan job} {
    variable running
    variable failures
    variable queue
    read $chan
    if {![eof $chan]} {
        return
    }
    fconfigure $chan -blocking 1
    set label "corner [dict get $job corner], job [dict get $job name]"
    set log [file join [dict get $job folder] run.log]
    if {[catch {close $chan}]} {
        set detail "[lindex [dict get $job command] 0] exited with an error, see $log"
        if {[file readable $log] && [catch {Figures $log} complaint]} {
            set detail $complaint
        }
        lappend failures "$label: $detail"
    } elseif {[catch {{*}[dict get $job finish] [dict get $job folder]} more]} {
        lappend failures "$label: $more"
    } elseif {![llength $failures]} {
        set queue [concat $more $queue]
    }
    incr running -1
    Launch
}

proc characterise::Launch {} {
    variable queue
    variable running
    variable failures
    variable limit
    while {![llength $failures] && [llength $queue] && $running < $limit} {
        set job [lindex $queue 0]
        set queue [lrange $queue 1 end]
        if {[catch {Start $job} message]} {
            lappend failures "corner [dict get $job corner], job [dict get $job name]: $message"
        }
    }
    if {$running == 0 && ([llength $failures] || ![llength $queue])} {
        set ::characterise::done 1
    }
}

# run jobs, and the jobs that their finish scripts return, failing with every message once all have stopped
proc characterise::execute {jobs jobs_limit} {
    variable queue $jobs
    variable running 0
    variable failures {}
    variable limit $jobs_limit
    variable done 0
    Launch
    if {!$done} {
        vwait ::characterise::done
    }
    if {[llength $failures]} {
        error [join $failures \n]
    }
}

# characterisation of the sizes (a dict or a sizes file) at the corners over the currents of sweeps (a dict
# from characterise::sweeps), into folder/characterisation.tcl
proc characterise::run {sizes corners sweeps folder jobs {header "written by rate-sizer characterise"}} {
    variable results
    variable runs
    variable boltzmann
    variable neuron_points
    if {[llength $sizes] == 1} {
        set sizes [sizes::read $sizes]
    }
    if {![string is integer -strict $jobs] || $jobs < 1} {
        error "jobs must be a whole number of at least 1, not '$jobs'"
    }
    set started [clock milliseconds]
    set output [file join $folder characterisation.tcl]
    file delete -force $output
    set work [file join [file normalize $folder] characterise]
    set cells [file join $work spice]
    netlist::write $sizes $cells "rate-sizer characterise"

    set results [dict create]
    set runs {}
    set context [dict create sizes $sizes corners $corners folder $work cells $cells \
        sweep [dict get $sweeps sweep] rate [dict get $sweeps rate]]

    # the eta sweeps lead, because each corner's rate transients wait for its own sweep
    set first {}
    set rest [list [CapsJob $context]]
    dict for {corner values} $corners {
        lassign $values process vdd temp
        set vt [expr {$boltzmann * ($temp + 273.15)}]
        dict set results corners $corner [dict create vt [Number $vt] vdd $vdd temp $temp process $process]
        lappend first [EtaJob $context $corner]
        lappend rest [ConverterJob $context $corner] [ResetJob $context $corner] [LeakJob $context $corner] \
            [LegJob $context $corner]
    }
    variable pending [dict create]
    execute [concat $first $rest] $jobs

    # rate transients on the extracted leaves, once the sweeps and the extraction are done
    dict set context extracted [file join $work caps extract]
    set second {}
    dict for {corner gates} $pending {
        set index 0
        foreach {pd current} $gates {
            lappend second [RateJob $context $corner [incr index] $pd $current]
        }
        set index 0
        foreach fraction $neuron_points {
            lappend second [NeuronJob $context $corner [incr index] [expr {$fraction * [dict get $sweeps full_scale]}]]
        }
    }
    execute $second $jobs

    # rate points in order of voltage, then the exponential fit
    dict for {corner points} [dict get $results points] {
        set list {}
        set volts {}
        set rates {}
        foreach index [lsort -integer [dict keys $points]] {
            set point [dict get $points $index]
            lappend list $point
            lappend volts [dict get $point v]
            lappend rates [dict get $point rate]
        }
        if {[catch {fit::exponential $volts $rates} fitted]} {
            set crossings [lmap point $list {dict get $point crossing}]
            error [format "corner %s, job rates: %s (crossings %.3f V to %.3f V)" $corner $fitted \
                [tcl::mathfunc::min {*}$crossings] [tcl::mathfunc::max {*}$crossings]]
        }
        dict for {key value} $fitted {
            dict set fitted $key [Number $value]
        }
        dict set results corners $corner k $fitted
        dict set results corners $corner rates $list
    }
    dict unset results points
    dict for {corner points} [dict get $results neuron] {
        dict set results corners $corner neuron [lmap index [lsort -integer [dict keys $points]] {dict get $points $index}]
    }
    dict unset results neuron
    dict set results caps_source "coupling capacitors on MEM in signoff extract of a probe of lif_neuron"

    Write $output [Format $results $header]
    set seconds [expr {([clock milliseconds] - $started) / 1000.0}]
    set spice [llength [lsearch -all $runs ngspice]]
    puts [format "characterise: %d ngspice runs, %d other runs, %.1f s wall time, %s written" \
        $spice [expr {[llength $runs] - $spice}] $seconds $output]
    return $results
}

proc characterise::Format {results header} {
    set text "# $header\nset characterisation {\n    corners {\n"
    # jobs finish in any order, so keys are written sorted and two runs give the same file
    dict for {corner values} [dict get $results corners] {
        append text "        $corner {\n"
        foreach key [lsort [dict keys $values]] {
            set value [dict get $values $key]
            if {$key in {eta stack}} {
                append text "            $key {\n"
                foreach n [lsort -dictionary [dict keys $value]] {
                    append text "                $n [list [dict get $value $n]]\n"
                }
                append text "            }\n"
            } elseif {$key in {rates neuron}} {
                append text "            $key {\n"
                foreach point $value {
                    append text "                [list $point]\n"
                }
                append text "            }\n"
            } else {
                append text "            $key [list $value]\n"
            }
        }
        append text "        }\n"
    }
    append text "    }\n"
    foreach key {caps caps_source} {
        append text "    $key [list [dict get $results $key]]\n"
    }
    append text "}\n"
    return $text
}
