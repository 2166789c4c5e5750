package require tcltest
namespace import ::tcltest::*
source views/views.tcl
source views/symbol.tcl

set cases [file join [pwd] tests cases views]
set magic_rc [file join [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}] sky130A libs.tech magic sky130A.magicrc]

# the project's netlists, written by the tool from the compact sizes
set spice [makeDirectory views_spice]
exec tclsh sizer/rate-sizer.tcl netlist tests/cases/compact.tcl -o $spice

proc read_file {path} {
    set chan [open $path r]
    set text [read $chan]
    close $chan
    return $text
}

# the symbol check as make runs it: its exit status and last line
proc check_symbol {schematic library cell} {
    set folder [makeDirectory views_check_$cell]
    set status [catch {
        exec tclsh views/check_symbol.tcl $schematic $library [file join $::spice $cell.spice] $cell -o $folder 2>@1
    } output]
    removeDirectory views_check_$cell
    return [list $status [string map [list [pwd]/ {}] [lindex [lsearch -all -inline [split $output \n] symbol:*] end]]]
}

# a copy of a file with one pattern replaced, which must be found
proc variant {source name pattern replacement} {
    set text [read_file $source]
    if {![regsub -line -- $pattern $text $replacement text]} {
        error "pattern $pattern not found in $source"
    }
    return [makeFile $text $name]
}

proc lef_verdict {path {cell lif_neuron}} {
    set ports [views::subckt_ports [file join $::spice $cell.spice] $cell]
    if {[catch {views::lef_check $path $cell $ports} result]} {
        return [list 1 [string map [list [pwd]/ {} [temporaryDirectory]/ {}] $result]]
    }
    return [list 0 [dict get $result size] [dict size [dict get $result pins]]]
}

# layout/lef.tcl under Magic on a case written out as GDS
proc lef_run {spice {gds {}}} {
    set folder [makeDirectory views_lef]
    if {$gds eq {}} {
        set gds [file join $folder lef_case.gds]
        set script [file join $folder write.tcl]
        set chan [open $script w]
        puts $chan [list load [file join $::cases lef_case]]
        puts $chan [list gds write $gds]
        puts $chan {quit -noprompt}
        close $chan
        exec magic -dnull -noconsole -rcfile $::magic_rc $script < /dev/null 2>@1
    }
    set script [file join $folder lef.tcl]
    set chan [open $script w]
    puts $chan [list set ::lef_cell lef_case]
    puts $chan [list set ::lef_gds $gds]
    puts $chan [list set ::lef_spice $spice]
    puts $chan [list set ::lef_folder [file join $folder out]]
    puts $chan [list source [file join [pwd] layout lef.tcl]]
    close $chan
    set status [catch {exec magic -dnull -noconsole -rcfile $::magic_rc $script < /dev/null 2>@1} output]
    set lines [lsearch -all -inline [split $output \n] lef:*]
    set path [file join $folder out lef_case.lef]
    set written [expr {[file exists $path] ? [read_file $path] : {}}]
    removeDirectory views_lef
    return [list $status [string map [list $folder/ {}] [lindex $lines end]] $written]
}

# ports and the symbol's own text

test views-subckt-ports {the .subckt line of lif_row gives its 27 ports in order} -body {
    set ports [views::subckt_ports [file join $spice lif_row.spice] lif_row]
    list [llength $ports] [lrange $ports 0 7] [lrange $ports end-3 end]
} -result {27 {VDD VDDA VSS VREF VTH IBIAS IUNIT S0W0} {SPIKE0 SPIKE1 SPIKE2 SPIKE3}}

test views-subckt-continued {a continued .subckt line is read whole, without its parameters} -body {
    set path [makeFile "* case\n.subckt lif_neuron VDD VDDA VSS IIN\n+ VREF VTH IBIAS SPIKE w=1\n.ends\n" continued.spice]
    views::subckt_ports $path lif_neuron
} -result {VDD VDDA VSS IIN VREF VTH IBIAS SPIKE}

test views-subckt-missing {a netlist without the cell fails} -body {
    views::subckt_ports [file join $spice lif_synapse.spice] lif_neuron
} -returnCodes error -match glob -result {*lif_synapse.spice has no .subckt line of lif_neuron}

test views-subckt-twice {a netlist that defines the cell twice fails} -body {
    set path [makeFile ".subckt lif_neuron A\n.ends\n.subckt lif_neuron A\n.ends\n" twice.spice]
    views::subckt_ports $path lif_neuron
} -returnCodes error -match glob -result {*twice.spice defines lif_neuron 2 times}

test views-subckt-no-file {a missing netlist fails} -body {
    views::subckt_ports tests/cases/views/missing.spice lif_neuron
} -returnCodes error -result {the netlist tests/cases/views/missing.spice does not exist}

test views-kind-unknown {a port outside the table has no direction} -body {
    views::kind MEM
} -returnCodes error -result {the port MEM has no direction in the views' table}

test views-symbol-committed {the committed symbols are those that the generator writes from the project's netlists} -body {
    lmap cell {lif_neuron lif_row} {
        set text [symbol::text $cell [views::subckt_ports [file join $spice $cell.spice] $cell] $cell.spice]
        expr {$text eq [read_file views/$cell.sym]}
    }
} -result {1 1}

test views-symbol-first-line {the symbol's first line names its generator} -body {
    lindex [split [read_file views/lif_neuron.sym] \n] 0
} -result {v {xschem version=3.4.7 file_version=1.2 written by views/symbol.tcl from lif_neuron.spice}}

test views-symbol-directions {the row's symbol has SPIKE0 to SPIKE3 as outputs and every other pin as an input, in the order of the .subckt line} -body {
    set pins [views::symbol_directions views/lif_row.sym]
    list [expr {[dict keys $pins] eq [views::subckt_ports [file join $spice lif_row.spice] lif_row]}] \
        [dict keys [dict filter $pins value out]] [dict size [dict filter $pins value in]]
} -result {1 {SPIKE0 SPIKE1 SPIKE2 SPIKE3} 23}

test views-symbol-unknown-port {a port outside the table stops the generator} -body {
    set path [makeFile ".subckt lif_neuron VDD MEM SPIKE\n.ends\n" unknown.spice]
    set folder [makeDirectory views_symbol_out]
    list [catch {exec tclsh views/symbol.tcl $path lif_neuron -o $folder 2>@1} output] [lindex [split $output \n] 0] \
        [glob -nocomplain -directory $folder *]
} -cleanup {
    removeDirectory views_symbol_out
} -result {1 {symbol: the port MEM has no direction in the views' table} {}}

test views-symbol-no-netlist {a missing netlist stops the generator} -body {
    set folder [makeDirectory views_symbol_out]
    list [catch {exec tclsh views/symbol.tcl tests/cases/views/missing.spice lif_neuron -o $folder 2>@1} output] \
        [lindex [split $output \n] 0]
} -cleanup {
    removeDirectory views_symbol_out
} -result {1 {symbol: the netlist tests/cases/views/missing.spice does not exist}}

test views-symbol-garbled-pin {a pin line without a direction fails} -body {
    views::symbol_directions [variant views/lif_neuron.sym garbled.sym { dir=out\}} "\}"]
} -returnCodes error -match glob -result {the pin line 'B 5 97.5 -2.5 102.5 2.5 {name=SPIKE}' of *garbled.sym gives no name and direction}

test views-symbol-no-pins {a symbol without pins fails} -body {
    views::symbol_directions [makeFile "v {xschem version=3.4.7 file_version=1.2}\nG {}\nK {}\n" empty.sym]
} -returnCodes error -match glob -result {*empty.sym has no pins}

# the symbols netlisted by xschem against the project's netlists

test views-check-neuron {the committed lif_neuron symbol netlists in the order of the .subckt line} -body {
    check_symbol $cases/lif_neuron.sch views lif_neuron
} -result {0 {symbol: lif_neuron PASS, 8 pins in the order of the .subckt line}}

test views-check-row {the committed lif_row symbol netlists in the order of the .subckt line, over a continued line} -body {
    check_symbol $cases/lif_row.sch views lif_row
} -result {0 {symbol: lif_row PASS, 27 pins in the order of the .subckt line}}

test views-check-swapped-places {VREF and VTH drawn at each other's places fail} -body {
    check_symbol $cases/lif_neuron.sch $cases/swapped lif_neuron
} -result {1 {symbol: FAIL pin 5 of x1 is VTH where lif_neuron has VREF}}

test views-check-swapped-order {SPIKE0 and SPIKE1 swapped in the pin order fail} -body {
    check_symbol $cases/lif_row.sch $cases/swapped lif_row
} -result {1 {symbol: FAIL pin 24 of x1 is SPIKE1 where lif_row has SPIKE0}}

test views-check-missing-symbol {a library without the symbol fails} -body {
    set library [makeDirectory views_empty]
    check_symbol $cases/lif_neuron.sch $library lif_neuron
} -cleanup {
    removeDirectory views_empty
} -match glob -result {1 {symbol: FAIL xschem stopped on lif_neuron.sch: l_s_d(): Symbol not found: lif_neuron.sym; *}}

test views-check-spike-in {SPIKE drawn as an input leaves the output pin undriven} -body {
    check_symbol $cases/lif_neuron.sch $cases/spike_in lif_neuron
} -result {1 {symbol: FAIL xschem stopped on lif_neuron.sch: Error: undriven node: SPIKE}}

test views-check-ibias-out {IBIAS drawn as an output, which xschem lets pass, fails on the table} -body {
    check_symbol $cases/lif_neuron.sch $cases/ibias_out lif_neuron
} -result {1 {symbol: FAIL the pin IBIAS of tests/cases/views/ibias_out/lif_neuron.sym is out where in is expected}}

test views-check-missing-schematic {a missing schematic fails} -body {
    check_symbol $cases/missing.sch views lif_neuron
} -result {1 {symbol: FAIL the schematic tests/cases/views/missing.sch does not exist}}

test views-check-no-xschem {the check fails where xschem is not on the PATH} -body {
    set bare [makeDirectory views_bare_path]
    set folder [makeDirectory views_check_bare]
    list [catch {
        exec env PATH=$bare [info nameofexecutable] views/check_symbol.tcl $cases/lif_neuron.sch views \
            [file join $spice lif_neuron.spice] lif_neuron -o $folder 2>@1
    } output] [lindex [split $output \n] 0]
} -cleanup {
    removeDirectory views_bare_path
    removeDirectory views_check_bare
} -result {1 {symbol: FAIL xschem is not on the PATH}}

test views-check-wrong-cell {the neuron's symbol judged against the row's netlist fails} -body {
    set folder [makeDirectory views_check_wrong]
    set netlist [views::netlist_schematic $cases/lif_neuron.sch views $folder]
    views::compare_pins $netlist [file join $spice lif_row.spice] lif_row
} -cleanup {
    removeDirectory views_check_wrong
} -returnCodes error -result {the instance x1 calls lif_neuron, not lif_row}

test views-check-symbol-beside {a symbol beside the schematic, which xschem would take first, fails} -body {
    set folder [makeDirectory views_beside]
    file copy $cases/lif_neuron.sch $folder
    file copy $cases/swapped/lif_neuron.sym $folder
    views::netlist_schematic [file join $folder lif_neuron.sch] views [file join $folder out]
} -cleanup {
    removeDirectory views_beside
} -returnCodes error -result {lif_neuron.sym lies beside lif_neuron.sch, and xschem would take it before the library's}

# instance lines

test views-pins-short {an instance one pin short fails} -body {
    set path [makeFile "x1 VDD VDDA VSS IIN VREF VTH IBIAS lif_neuron\n.end\n" short.spice]
    views::compare_pins $path [file join $spice lif_neuron.spice] lif_neuron
} -returnCodes error -result {the instance x1 has 7 pins where lif_neuron has 8 ports}

test views-pins-long {an instance one pin long fails} -body {
    set path [makeFile "x1 VDD VDDA VSS IIN VREF VTH IBIAS SPIKE MEM lif_neuron\n.end\n" long.spice]
    views::compare_pins $path [file join $spice lif_neuron.spice] lif_neuron
} -returnCodes error -result {the instance x1 has 9 pins where lif_neuron has 8 ports}

test views-pins-last {a difference in the last pin is found} -body {
    set path [makeFile "x1 VDD VDDA VSS IIN VREF VTH IBIAS MEM lif_neuron\n.end\n" last.spice]
    views::compare_pins $path [file join $spice lif_neuron.spice] lif_neuron
} -returnCodes error -result {pin 8 of x1 is MEM where lif_neuron has SPIKE}

test views-instance-none {a netlist without an instance fails} -body {
    views::instance [makeFile "*  x1 -  lif_neuron  IS MISSING !!!!\n.end\n" none.spice]
} -returnCodes error -match glob -result {*none.spice has no subcircuit instance}

test views-instance-two {a netlist with two instances fails} -body {
    views::instance [makeFile "x1 A B lif_neuron\nx2 A B lif_neuron\n.end\n" two.spice]
} -returnCodes error -match glob -result {*two.spice has 2 subcircuit instances where one is expected}

test views-instance-garbled {an instance line that does not parse fails} -body {
    views::instance [makeFile "x1 A \{B lif_neuron\n.end\n" garbled.spice]
} -returnCodes error -match glob -result {the line 'x1 A ?B lif_neuron' of *garbled.spice does not parse}

# the LEF reader on the committed views and on damaged copies

test views-lef-neuron {the committed lif_neuron LEF has its 8 pins with their directions} -body {
    lef_verdict views/lif_neuron.lef
} -result {0 {23.800 39.170} 8}

test views-lef-row {the committed lif_row LEF has its 27 pins with their directions} -body {
    lef_verdict views/lif_row.lef lif_row
} -result {0 {95.200 48.535} 27}

test views-lef-first-line {the LEF's first line names its script} -body {
    lindex [split [read_file views/lif_neuron.lef] \n] 0
} -result {# written by layout/lef.tcl from lif_neuron.gds}

test views-lef-missing {a missing LEF fails} -body {
    lef_verdict views/missing.lef
} -result {1 {the LEF views/missing.lef does not exist}}

test views-lef-empty {an empty LEF fails} -body {
    lef_verdict [makeFile "" empty.lef]
} -result {1 {empty.lef has no END LIBRARY}}

test views-lef-truncated {a LEF cut inside a pin fails} -body {
    set text [read_file views/lif_neuron.lef]
    lef_verdict [makeFile [string range $text 0 [string first "END VSS" $text]-1] truncated.lef]
} -result {1 {truncated.lef has no END LIBRARY}}

test views-lef-no-semicolon {a statement without its semicolon fails} -body {
    lef_verdict [variant views/lif_neuron.lef semicolon.lef {^(  SIZE .*) ;$} {\1}]
} -result {1 {line 10 of semicolon.lef does not end with ' ;': SIZE 23.800 BY 39.170}}

test views-lef-short-rect {a rectangle with three numbers fails} -body {
    lef_verdict [variant views/lif_neuron.lef rect.lef {^(        RECT \S+ \S+ \S+) \S+ ;$} {\1 ;}]
} -result {1 {line 16 of rect.lef is no rectangle: RECT 0.000 -3.115 23.800 ;}}

test views-lef-unclosed {a pin closed under another name fails} -body {
    lef_verdict [variant views/lif_neuron.lef unclosed.lef {^  END VREF$} {  END VTH}]
} -result {1 {line 230 of unclosed.lef closes PIN VREF as 'END VTH'}}

test views-lef-after-end {text after END LIBRARY fails} -body {
    lef_verdict [makeFile "[read_file views/lif_neuron.lef]MACRO other\n" after.lef]
} -result {1 {after.lef goes on after END LIBRARY at line 1126}}

test views-lef-other-macro {a LEF of another cell fails} -body {
    lef_verdict views/lif_row.lef lif_neuron
} -result {1 {views/lif_row.lef describes lif_row, not lif_neuron}}

test views-lef-zero-width {a width of zero, just below the least size, fails} -body {
    lef_verdict [variant views/lif_neuron.lef zero.lef {^  SIZE \S+ BY} {  SIZE 0.000 BY}]
} -result {1 {line 10 of zero.lef gives no size: SIZE 0.000 BY 39.170 ;}}

test views-lef-least-width {a width of 0.001 um is a size} -body {
    lindex [lef_verdict [variant views/lif_neuron.lef least.lef {^  SIZE \S+ BY} {  SIZE 0.001 BY}]] 1
} -result {0.001 39.170}

test views-lef-no-size {a macro without SIZE fails} -body {
    lef_verdict [variant views/lif_neuron.lef nosize.lef {^  SIZE .*\n} {}]
} -result {1 {nosize.lef gives lif_neuron no SIZE}}

test views-lef-missing-pin {a LEF without the IBIAS pin fails} -body {
    set text [read_file views/lif_neuron.lef]
    set from [string first "  PIN IBIAS" $text]
    set to [string first "  END IBIAS\n" $text]
    lef_verdict [makeFile [string replace $text $from [expr {$to + 11}]] nopin.lef]
} -result {1 {nopin.lef has no pin IBIAS}}

test views-lef-extra-pin {a LEF with a pin that the netlist does not have fails} -body {
    lef_verdict [variant views/lif_neuron.lef extra.lef {^(  END SPIKE)$} "\\1\n  PIN MEM\n    PORT\n      LAYER met2 ;\n        RECT 0.000 0.000 1.000 1.000 ;\n    END\n  END MEM"]
} -result {1 {extra.lef has a pin MEM that lif_neuron does not have}}

test views-lef-pin-twice {a pin listed twice fails} -body {
    lef_verdict [variant views/lif_neuron.lef twice.lef {^(  END SPIKE)$} "\\1\n  PIN SPIKE\n  END SPIKE"]
} -result {1 {twice.lef lists the pin SPIKE twice}}

test views-lef-spike-input {SPIKE as an input fails} -body {
    set text [read_file views/lif_neuron.lef]
    set at [string first "  PIN SPIKE" $text]
    lef_verdict [makeFile [string replace $text $at $at+40 [string map {OUTPUT INPUT} [string range $text $at $at+40]]] spikein.lef]
} -result {1 {the pin SPIKE of spikein.lef is INPUT/SIGNAL where OUTPUT/SIGNAL is expected}}

test views-lef-vdd-signal {VDD used as a signal fails} -body {
    lef_verdict [variant views/lif_neuron.lef vddsignal.lef {^    USE POWER ;$} {    USE SIGNAL ;}]
} -result {1 {the pin VDD of vddsignal.lef is INOUT/SIGNAL where INOUT/POWER is expected}}

test views-lef-no-direction {a pin without a direction fails} -body {
    lef_verdict [variant views/lif_neuron.lef nodirection.lef {^    DIRECTION INOUT ;\n} {}]
} -result {1 {the pin VDD of nodirection.lef is none/POWER where INOUT/POWER is expected}}

test views-lef-tidy {the tidy step adds only the first line} -body {
    set text "VERSION 5.7 ;\nEND LIBRARY\n"
    expr {[views::lef_tidy $text cell.gds] eq "# written by layout/lef.tcl from cell.gds\n$text"}
} -result 1

# the LEF script under Magic

test views-lef-script {the script writes the case's LEF with the table's directions in place of the layout's} -body {
    lassign [lef_run $cases/lef_case.spice] status line text
    set lef [makeFile $text lef_case.lef]
    set ports [views::subckt_ports $cases/lef_case.spice lef_case]
    set pins [dict get [views::lef_check $lef lef_case $ports] pins]
    list $status $line [dict get $pins IIN DIRECTION] [dict get $pins SPIKE DIRECTION] [dict get $pins VSS USE]
} -match glob -result {0 {lef: lef_case 5.000 by 5.000 um, 4 pins, in *lef_case.lef} INPUT OUTPUT GROUND}

test views-lef-script-port-missing {a netlist port that the layout does not label fails, and no LEF is left} -body {
    set spice [makeFile ".subckt lef_case VDD VSS IIN VTH SPIKE\n.ends\n" lef_case_vth.spice]
    lef_run $spice
} -result {1 {lef: FAIL lef_case has no port VTH in its top cell} {}}

test views-lef-script-port-extra {a labelled port that the netlist does not have fails} -body {
    set spice [makeFile ".subckt lef_case VDD VSS SPIKE\n.ends\n" lef_case_short.spice]
    lef_run $spice
} -result {1 {lef: FAIL lef_case has a port IIN that its netlist does not have} {}}

test views-lef-script-no-layout {a missing layout fails} -body {
    lindex [lef_run $cases/lef_case.spice [file join [pwd] tests cases views missing.gds]] 1
} -match glob -result {lef: FAIL the layout */tests/cases/views/missing.gds does not exist}

test views-lef-script-garbled-layout {a layout that is no GDS stream fails} -body {
    set gds [makeFile "no stream" garbled.gds]
    lrange [lef_run $cases/lef_case.spice $gds] 0 1
} -result {1 {lef: FAIL garbled.gds holds no cell lef_case}}

removeDirectory views_spice
cleanupTests
