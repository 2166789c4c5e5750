package require tcltest
namespace import ::tcltest::*
set argv0 tests
source checks/hold.tcl

set cases [file normalize tests/cases/hold]
set saved_environment [array get ::env]
set ::env(PDK_ROOT) [file join $cases pdk]

set work [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] hold-[pid]]
file mkdir $work

proc point {current crossing reset} {
    return [dict create current $current crossing $crossing reset $reset]
}

proc read_file {path} {
    set chan [open $path r]
    set text [read $chan]
    close $chan
    return $text
}

test hold-ramps-shared {points at one current share a ramp from the highest reset level to the lowest crossing} -body {
    hold::ramps [list [point 6.537e-08 0.9758 1.9456] [point 6.537e-08 0.9703 1.9462]]
} -result {{current 6.537e-08 crossing 0.9703 reset 1.9462 lowest 0.900}}

test hold-ramps-shared-reversed {the same points in the other order give the same ramp} -body {
    hold::ramps [list [point 6.537e-08 0.9703 1.9462] [point 6.537e-08 0.9758 1.9456]]
} -result {{current 6.537e-08 crossing 0.9703 reset 1.9462 lowest 0.900}}

test hold-ramps-rounded {levels are rounded outward to 0.1 mV} -body {
    hold::ramps [list [point 6.537e-08 0.97589 1.94561]]
} -result {{current 6.537e-08 crossing 0.9758 reset 1.9457 lowest 0.900}}

test hold-ramps-lowest {the lowest grid voltage lies a whole step under the crossing's interval} -body {
    lmap crossing {1.0000 1.0001 1.0499} {dict get [lindex [hold::ramps [list [point 1e-08 $crossing 1.9]]] 0] lowest}
} -result {0.900 0.950 0.950}

test hold-ramps-currents {points at two currents give two ramps in their order} -body {
    lmap ramp [hold::ramps [list [point 6.537e-08 0.9758 1.9456] [point 6.537e-09 1.0185 1.9576]]] {dict get $ramp current}
} -result {6.537e-08 6.537e-09}

test hold-header-capacitors {ss_cold takes the section ss with high capacitors and resistors, its temperature and supply} -body {
    string map [list [file join $cases pdk sky130A libs.tech combined]/ {}] [hold::header ss_cold]
} -result {* ss_cold
.param corner_factor=1
.include continuous/parameters_fet_ss.spice
.include continuous/parameters_res_high.spice
.include continuous/parameters_cap_high.spice
.include rescap/res_high__cap_high.spice
.temp -40
.param vdd=1.62}

test hold-header-nominal {tt keeps the section's own nominal files} -body {
    string map [list [file join $cases pdk sky130A libs.tech combined]/ {}] [hold::header tt]
} -result {* tt
.param corner_factor=1
.include continuous/parameters_fet_tt.spice
.include continuous/parameters_res_nom.spice
.include continuous/parameters_cap_nom.spice
.include rescap/res_typical__cap_typical.spice
.temp 27
.param vdd=1.80}

test hold-header-no-section {a corner whose process the library lacks fails} -body {
    hold::header ff_hot
} -returnCodes error -match glob -result {*sky130.lib.spice has no section ff}

test hold-header-no-file {a corner whose capacitor file is missing fails} -body {
    set root [file join $work pdk]
    file delete -force $root
    file copy [file join $cases pdk] $root
    file delete [file join $root sky130A libs.tech combined continuous parameters_cap_high.spice]
    set ::env(PDK_ROOT) $root
    hold::header ss_cold
} -cleanup {
    set ::env(PDK_ROOT) [file join $cases pdk]
} -returnCodes error -match glob -result {no model file */parameters_cap_high.spice for corner ss_cold}

test hold-header-no-library {a kit without the combined library fails} -body {
    set ::env(PDK_ROOT) $work
    hold::header tt
} -cleanup {
    set ::env(PDK_ROOT) [file join $cases pdk]
} -returnCodes error -match glob -result {no model library *}

test hold-deck {a corner's deck holds every ramp and no placeholder} -body {
    set folder [file join $work deck]
    hold::deck $folder ss_cold /netlist.spice [hold::ramps [list [point 6.537e-08 0.9871 1.7357] [point 6.537e-09 1.0085 1.7422]]]
    set deck [read_file [file join $folder deck.sp]]
    list [regexp {@[a-z_]+@} $deck] [regexp -line {^set currents = \( 6.537e-08 6.537e-09 \)$} $deck] \
        [regexp -line {^set crossings = \( 0.9871 1.0085 \)$} $deck] [regexp -line {^set lowest = \( 0.900 0.950 \)$} $deck] \
        [regexp -line {^foreach k 1 2$} $deck] [regexp -line {^\.include /netlist.spice$} $deck] \
        [string trim [read_file [file join $folder .spiceinit]]]
} -result {0 1 1 1 1 1 {set ngbehavior=hsa
set ng_nomodcheck}}

test hold-summary {the summary keeps the figure lines of a run log under the generator and the netlist's digest} -body {
    set folder [file join $work summary]
    file mkdir $folder
    file copy -force [file join $cases run.log] [file join $folder run.log]
    set netlist [file normalize tests/cases/lifcheck/toy.spice]
    hold::summary $folder tt $netlist
    string map [list [string toupper [md5::md5 -hex -file $netlist]] DIGEST] [read_file [file join $folder hold.txt]]
} -result {* written by tclsh checks/hold.tcl from ngspice on checks/hold.sp at tt
netlist DIGEST toy.spice
leak amps = 3.89573E-10
point current = 6.537E-08 crossing = 0.9758 reset = 1.9456 release = 2.25e-9
kick volts = 0.9758 drop = 0.146328
fall volts = 1.900 step = 1.9611E-08 time = 3.06405E-08
fall volts = 1.900 step = -1.9611E-08 time = 2.19866E-08
}

test hold-summary-failed-measure {a run log with a failed measure fails} -body {
    set folder [file join $work failed]
    file mkdir $folder
    set chan [open [file join $folder run.log] w]
    puts $chan "[read_file [file join $cases run.log]]Error: measure  fall_time  when(WHEN) : out of interval"
    close $chan
    hold::summary $folder tt [file normalize tests/cases/lifcheck/toy.spice]
} -returnCodes error -match glob -result {*run.log: Error: measure  fall_time  when(WHEN) : out of interval}

test hold-summary-no-log {a folder without its run log fails} -body {
    set folder [file join $work no_log]
    file mkdir $folder
    hold::summary $folder tt [file normalize tests/cases/lifcheck/toy.spice]
} -returnCodes error -match glob -result {no run log *no_log/run.log}

test hold-main-no-netlist {a missing extracted netlist fails} -body {
    hold::main tests/cases/lifcheck/report [file join $work missing.spice] [file join $work out]
} -returnCodes error -match glob -result {no extracted netlist *missing.spice}

file delete -force $work
unset ::env(PDK_ROOT)
if {[dict exists $saved_environment PDK_ROOT]} {
    set ::env(PDK_ROOT) [dict get $saved_environment PDK_ROOT]
}
cleanupTests
