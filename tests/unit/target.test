package require tcltest
namespace import ::tcltest::*
foreach library {sizes corners target} {
    source sizer/lib/$library.tcl
}
source benches/study/study.tcl

set neuron [file join [pwd] sizer targets neuron.tcl]

proc variant {name pattern replacement} {
    set chan [open $::neuron r]
    set text [read $chan]
    close $chan
    if {![regsub -line $pattern $text $replacement text]} {
        error "pattern $pattern not found"
    }
    return [makeFile $text $name]
}

# the characterise command as a user runs it, on a target that must be refused before any simulation
proc refused {path} {
    set folder [makeDirectory refused_out]
    file delete -force $folder
    set status [catch {exec tclsh sizer/rate-sizer.tcl characterise $path -o $folder 2>@1} output]
    set written [file exists $folder]
    file delete -force $folder
    return [list $status $written $output]
}

test target-read {the neuron's target is read} -body {
    set t [target::read $neuron]
    list [dict get $t target corners] [dict exists $t choices N] [dict get $t choices M]
} -result {{tt ss_cold ff_hot fs_cold sf_cold fs_hot} 0 3}

test target-missing {a missing target is named and nothing is written} -body {
    lassign [refused [variant missing.tcl {^target cmem_floor .*$} {}]] status written output
    list $status $written [string match {*target cmem_floor is missing*} $output]
} -result {1 0 1}

test target-garbled {a garbled number is named} -body {
    lassign [refused [variant garbled.tcl {^target rate_fs .*$} {target rate_fs 1.2MHz}]] status written output
    list $status $written [string match {*target rate_fs must be one positive number*} $output]
} -result {1 0 1}

test target-unknown-corner {an unknown corner is named} -body {
    lassign [refused [variant corner.tcl {^target corners .*$} {target corners tt ss_hot}]] status written output
    list $status $written [string match {*corner ss_hot is not known*} $output]
} -result {1 0 1}

test target-no-kit {a kit that does not exist is named} -body {
    lassign [refused [variant kit.tcl {^target kit .*$} {target kit nokit}]] status written output
    list $status $written [string match {*kit nokit is not under*} $output]
} -result {1 0 1}

test target-choice-garbled {a garbled choice is named} -body {
    lassign [refused [variant choice.tcl {^choice unit\.l .*$} {choice unit.l one}]] status written output
    list $status $written [string match {*key unit.l is not a number*} $output]
} -result {1 0 1}

test target-choice-missing {a missing choice is named} -body {
    lassign [refused [variant nochoice.tcl {^choice spike\.w .*$} {}]] status written output
    list $status $written [string match {*choice spike.w is missing*} $output]
} -result {1 0 1}

test target-computed {a computed size cannot be chosen} -body {
    lassign [refused [variant computed.tcl {^choice M 3$} "choice M 3\nchoice N 3"]] status written output
    list $status $written [string match {*N is computed by size*} $output]
} -result {1 0 1}

test target-range {a range whose ends are swapped is refused} -body {
    lassign [refused [variant range.tcl {^target range .*$} {target range 1.0 0.1}]] status written output
    list $status $written [string match {*target range must be two fractions*} $output]
} -result {1 0 1}

test target-corners-locked {the tool's corners are the locked ones} -body {
    set locked [study::corners signoff/neuron.limits.toml]
    set same 1
    dict for {name values} $locked {
        lassign $values process vdd temp
        set known [corners::get $name]
        if {[dict get $known process] ne $process || [dict get $known vdd] != $vdd || [dict get $known temp] != $temp} {
            set same 0
        }
    }
    list $same [lsort [dict keys $locked]] [lsort [dict keys $corners::table]]
} -result {1 {ff_hot fs_cold fs_hot sf_cold ss_cold tt} {ff_hot fs_cold fs_hot sf_cold ss_cold tt}}

test target-vt {VT at 27 degrees C is 25.9 mV} -body {
    format %.4f [corners::vt 27]
} -result 0.0259

cleanupTests
