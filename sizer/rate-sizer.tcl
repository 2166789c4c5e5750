#!/usr/bin/env tclsh
set here [file dirname [file normalize [info script]]]
foreach library {sizes corners target netlist size predict model} {
    source [file join $here lib $library.tcl]
}
source [file join $here lib characterisation.tcl]
foreach library {fit characterise} {
    if {[file exists [file join $here lib $library.tcl]]} {
        source [file join $here lib $library.tcl]
    }
}

proc usage {} {
    puts stderr "usage: tclsh sizer/rate-sizer.tcl COMMAND ...
    characterise TARGET ?-o FOLDER? ?-j JOBS?
    size TARGET CHARACTERISATION ?-o FOLDER?
    netlist SIZES ?-o FOLDER?
    predict SIZES CHARACTERISATION ?-o FOLDER?
    model PREDICTION CHARACTERISATION ?-o FOLDER?
    tile SIZES ?-o FOLDER?"
    exit 2
}

# positional arguments and options of the form -o FOLDER
proc arguments {words count options} {
    set positional {}
    set chosen $options
    for {set i 0} {$i < [llength $words]} {incr i} {
        set word [lindex $words $i]
        if {[dict exists $options $word]} {
            incr i
            if {$i >= [llength $words]} usage
            dict set chosen $word [lindex $words $i]
        } else {
            lappend positional $word
        }
    }
    if {[llength $positional] != $count} usage
    return [list $positional $chosen]
}

# a path under the working folder as a relative path, any other as an absolute one
proc relative {path} {
    set path [file normalize $path]
    set here [file normalize [pwd]]
    if {[string first $here/ $path] == 0} {
        return [string range $path [string length $here/] end]
    }
    return $path
}

proc header {command files} {
    return "written by rate-sizer $command [join [lmap f $files {file tail $f}] { }]"
}

proc main {argv} {
    set command [lindex $argv 0]
    set rest [lrange $argv 1 end]
    switch -- $command {
        characterise {
            lassign [arguments $rest 1 {-o build/sizer -j 2}] files options
            set target [target::read [lindex $files 0]]
            characterise::from_target $target [dict get $options -o] [dict get $options -j] [header characterise $files]
        }
        size {
            lassign [arguments $rest 2 {-o build/sizer}] files options
            lassign $files target_file characterisation_file
            set target [target::read $target_file]
            set characterisation [characterise::load $characterisation_file]
            if {[catch {size::run $target $characterisation} result stop]} {
                set code [dict get $stop -errorcode]
                if {[lrange $code 0 1] eq {RATESIZER REPORT}} {
                    puts [join [lindex $code 2] \n]
                }
                return -options $stop $result
            }
            set folder [dict get $options -o]
            set inputs [dict create full_scale [format %.4g [dict get $result full_scale]] \
                unit_current [format %.4g [dict get $result unit_current]]]
            sizes::write [file join $folder sizes.tcl] [dict get $result sizes] [header size $files] $inputs
            set chan [open [file join $folder size.txt] w]
            puts $chan "# [header size $files]"
            puts $chan [join [dict get $result report] \n]
            close $chan
            puts [join [dict get $result report] \n]
        }
        netlist {
            lassign [arguments $rest 1 {-o build/spice}] files options
            set s [sizes::read [lindex $files 0]]
            set cells [netlist::write $s [dict get $options -o] "rate-sizer netlist [file tail [lindex $files 0]]"]
            puts "netlist: [llength $cells] cells in [dict get $options -o]"
        }
        predict {
            lassign [arguments $rest 2 {-o build/sizer}] files options
            lassign $files sizes_file characterisation_file
            set s [sizes::read $sizes_file]
            if {![dict exists $s input.full_scale]} {
                error "sizes file $sizes_file gives no full-scale current (input full_scale), so nothing can be predicted"
            }
            set characterisation [characterise::load $characterisation_file]
            set provisional [dict get $characterisation sizes]
            set models {}
            dict for {name corner} [dict get $characterisation corners] {
                set wiring [size::wiring [dict get $characterisation caps]]
                dict set models $name [size::model $name $corner $wiring [dict get $s mim.w] [dict get $s mim.l] $provisional]
            }
            set path [file join [dict get $options -o] predict.tcl]
            set prediction [predict::write $path $models [dict get $s input.full_scale] [header predict $files]]
            dict for {name points} [dict get $prediction points] {
                puts [format "predict %-8s %s" $name [join [lmap {percent point} $points {
                    format "%s%% %.3f MHz" $percent [expr {[dict get $point rate] / 1e6}]}] {, }]]
            }
        }
        model {
            lassign [arguments $rest 2 {-o build/models}] files options
            lassign $files prediction_file characterisation_file
            set cards [model::cards [predict::load $prediction_file] [characterise::load $characterisation_file]]
            set path [model::write [file join [dict get $options -o] lif_neuron_params.spice] $cards [header model $files]]
            dict for {name card} $cards {
                puts [format "model %-8s gain %.4f" $name [dict get $card gain]]
            }
            puts "model: $path"
        }
        tile {
            lassign [arguments $rest 1 {-o build/magic}] files options
            set folder [dict get $options -o]
            file mkdir $folder
            set path [file join $folder tile_lif_neuron.tcl]
            set chan [open $path w]
            puts $chan "# [header tile $files]"
            # paths inside the working folder stay relative, so that a copy of the project runs its own tile
            puts $chan [list set ::sizes_file [relative [lindex $files 0]]]
            puts $chan [list source [relative [file join [file dirname $::here] layout tile.tcl]]]
            close $chan
            puts "tile: $path"
        }
        default usage
    }
}

if {[catch {main $argv} message]} {
    puts stderr "rate-sizer: $message"
    exit 1
}
