package require tcltest
namespace import ::tcltest::*
source doc/datasheet.tcl

set cases tests/cases/datasheet
set config $cases/neuron.toml
set scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] datasheet-test-[pid]]
file delete -force $scratch
file mkdir $scratch
set copies 0

# a fresh copy of the case's run and sizer folders, as {run sizer}
proc copy_case {} {
    global cases scratch copies
    set folder [file join $scratch case[incr copies]]
    file mkdir $folder
    file copy $cases/run [file join $folder run]
    file copy $cases/sizer [file join $folder sizer]
    return [list [file join $folder run] [file join $folder sizer]]
}

# a text replaced once in a file, failing where it is absent
proc edit {path from to} {
    set chan [open $path r]
    fconfigure $chan -translation binary
    set text [read $chan]
    close $chan
    if {[string first $from $text] < 0} {
        error "'$from' is not in $path"
    }
    set chan [open $path w]
    fconfigure $chan -translation binary
    puts -nonewline $chan [string map [list $from $to] $text]
    close $chan
}

proc build_case {run sizer} {
    global config
    datasheet::build $run $sizer $config "commit 0123456789ab"
}

proc entries {pairs} {
    set result {}
    set line 1
    foreach {where value} $pairs {
        lappend result [dict create where $where value $value unit MHz netlist layout line [incr line]]
    }
    return $result
}

set max_row {name linearity min {} max 5.0 unit % statistic {} stretch 0}
set min_row {name rate_fs min 1.0 max {} unit MHz statistic {} stretch 0}

proc pick {row pairs} {
    set result [datasheet::worst $row [entries $pairs]]
    list [dict get $result worst] [dict get $result where] [dict get $result least] [dict get $result greatest]
}

test datasheet-max-greater-last {a max row picks the greatest when it comes last} -body {
    pick $max_row {tt 0.393 ss_cold 0.64}
} -result {0.64 ss_cold 0.393 0.64}

test datasheet-max-greater-first {a max row picks the greatest when it comes first} -body {
    pick $max_row {ss_cold 0.64 tt 0.393}
} -result {0.64 ss_cold 0.393 0.64}

test datasheet-min-least-last {a min row picks the least when it comes last} -body {
    pick $min_row {tt 1.4168 fs_hot 1.1809}
} -result {1.1809 fs_hot 1.1809 1.4168}

test datasheet-min-least-first {a min row picks the least when it comes first} -body {
    pick $min_row {fs_hot 1.1809 tt 1.4168}
} -result {1.1809 fs_hot 1.1809 1.4168}

test datasheet-tie {a tie keeps the first place and lists both} -body {
    set result [datasheet::worst $max_row [entries {tt 0.0 ff_hot 0.0}]]
    list [dict get $result where] [dict get $result places]
} -result {tt {tt ff_hot}}

test datasheet-no-values {a row without values has no worst} -body {
    datasheet::worst $max_row {}
} -returnCodes error -result {row linearity has no values}

test datasheet-min-just-past {a min row just under its limit is missed} -body {
    list [datasheet::status $min_row 0.9999] [datasheet::status $min_row 1.0]
} -result {missed met}

test datasheet-max-just-past {a max row just over its limit is missed} -body {
    list [datasheet::status $max_row 5.0001] [datasheet::status $max_row 5.0]
} -result {missed met}

test datasheet-max-negative {a lone max met only by a negative figure is missed} -body {
    datasheet::status $max_row -0.1
} -result missed

test datasheet-agrees {five significant figures agree, a sixth-figure step more does not} -body {
    list [datasheet::agrees 26.1729666 26.173] [datasheet::agrees 26.1736 26.173] [datasheet::agrees 0.0 0] [datasheet::agrees 0.001 0]
} -result {1 0 1 0}

test datasheet-case {the case's datasheet names its writer, its run and the worst corners} -body {
    lassign [copy_case] run sizer
    set text [build_case $run $sizer]
    list [string match "<!-- written by tclsh doc/datasheet.tcl from $run/report.json, *" [lindex [split $text \n] 0]] \
        [string match "*signoff 1.6c, configuration neuron, commit 0123456789ab*" $text] \
        [string match "*| at least 1 MHz | 1.1809 | MHz | fs_hot | 1.1809 | 1.7565 | met |*" $text] \
        [string match "*| at most 400 um2 | 3869.9 | um2 | the bounding box of lif_neuron | 3869.9 | 3869.9 | missed |*" $text] \
        [string match "*(energy) | at most 2 pJ | none | pJ | none | none | none | not measured |*" $text] \
        [string match "*Simulated at fs_hot (MHz)*" $text]
} -result {1 1 1 1 1 1}

test datasheet-worst-disagrees {a worst figure that table.md prints otherwise fails} -body {
    lassign [copy_case] run sizer
    edit $run/spec/table.md "| 1.1809 | MHz | fs_hot | 1.1809 |" "| 1.1808 | MHz | fs_hot | 1.1809 |"
    build_case $run $sizer
} -returnCodes error -result {row rate_fs: the worst of values.csv is 1.1809, table.md gives '1.1808'}

test datasheet-corner-disagrees {a worst corner that table.md names otherwise fails} -body {
    lassign [copy_case] run sizer
    edit $run/spec/table.md "| 1.1809 | MHz | fs_hot |" "| 1.1809 | MHz | ff_hot |"
    build_case $run $sizer
} -returnCodes error -result {row rate_fs: the worst figure of values.csv is at fs_hot, table.md gives 'ff_hot'}

test datasheet-status-disagrees {a figure past its limit that table.md calls met fails} -body {
    lassign [copy_case] run sizer
    edit $run/spec/values.csv "rate_fs,fs_hot,1.1809," "rate_fs,fs_hot,0.9999,"
    edit $run/spec/table.md "| 1.1809 | MHz | fs_hot | 1.1809 |" "| 0.9999 | MHz | fs_hot | 0.9999 |"
    build_case $run $sizer
} -returnCodes error -result {row rate_fs: the worst figure 0.9999 is missed, table.md says met}

test datasheet-values-missing {a missing values.csv fails} -body {
    lassign [copy_case] run sizer
    file delete $run/spec/values.csv
    build_case $run $sizer
} -returnCodes error -match glob -result {no values file */run/spec/values.csv}

test datasheet-row-missing {a row that values.csv lacks while table.md gives it a figure fails} -body {
    lassign [copy_case] run sizer
    foreach line {{rate_fs,tt,1.4168,MHz,layout} {rate_fs,ss_cold,1.6387,MHz,layout} {rate_fs,ff_hot,1.2576,MHz,layout}
        {rate_fs,fs_cold,1.7565,MHz,layout} {rate_fs,sf_cold,1.73,MHz,layout} {rate_fs,fs_hot,1.1809,MHz,layout}} {
        edit $run/spec/values.csv "$line\r\n" ""
    }
    build_case $run $sizer
} -returnCodes error -result {row rate_fs: table.md gives a worst of 1.1809, but values.csv has no value for it}

test datasheet-garbled {a garbled number in values.csv fails} -body {
    lassign [copy_case] run sizer
    edit $run/spec/values.csv "linearity,ss_cold,0.64," "linearity,ss_cold,0.6.4,"
    build_case $run $sizer
} -returnCodes error -match glob -result {*/run/spec/values.csv line 9: the value '0.6.4' of row linearity is not a number}

test datasheet-unknown-row {values for a row that the configuration lacks fail} -body {
    lassign [copy_case] run sizer
    edit $run/spec/values.csv "linearity,tt," "linear,tt,"
    build_case $run $sizer
} -returnCodes error -match glob -result {*/run/spec/values.csv has values for row linear, which the configuration lacks}

test datasheet-table-row-missing {a configuration row that table.md lacks fails} -body {
    lassign [copy_case] run sizer
    edit $run/spec/table.md "| neuron cell area |" "| cell area |"
    build_case $run $sizer
} -returnCodes error -match glob -result {*/run/spec/table.md has no row 'neuron cell area' for row area}

foreach file {characterisation.tcl sizes.tcl size.txt predict.tcl} {
    test datasheet-sizer-missing-$file "a missing $file fails" -body {
        lassign [copy_case] run sizer
        file delete $sizer/$file
        build_case $run $sizer
    } -returnCodes error -match glob -result "no sizer file */sizer/$file"
}

test datasheet-sizer-header {a sizer file that does not name its writer fails} -body {
    lassign [copy_case] run sizer
    edit $sizer/size.txt "# written by rate-sizer size" "# rate-sizer size"
    build_case $run $sizer
} -returnCodes error -match glob -result {*/sizer/size.txt: the first line does not say which command wrote it}

test datasheet-sizer-full-scale {a full scale that size.txt and predict.tcl disagree on fails} -body {
    lassign [copy_case] run sizer
    edit $sizer/size.txt "full scale 67.3 nA" "full scale 67.5 nA"
    build_case $run $sizer
} -returnCodes error -match glob -result {*/sizer/size.txt gives a full scale of 67.5 nA, predict.tcl *}

test datasheet-no-hash {a report without the layout's hash fails} -body {
    lassign [copy_case] run sizer
    edit $run/report.json {"build/gds/lif_neuron.gds"} {"build/gds/other.gds"}
    build_case $run $sizer
} -returnCodes error -match glob -result {*/run/report.json gives no hash of build/gds/lif_neuron.gds}

test datasheet-layout-changed {a layout other than the run's fails} -body {
    set path [file join $scratch other.gds]
    set chan [open $path w]
    puts -nonewline $chan "not the run's layout"
    close $chan
    datasheet::check_layout [datasheet::report $cases/run/report.json] $path
} -returnCodes error -match glob -result {*other.gds (*) is not the layout of the sign-off run (13ffe17e68cb)}

# a scratch repository with one commit of a source and a datasheet
proc scratch_repository {name} {
    global scratch
    set folder [file join $scratch $name]
    file mkdir [file join $folder doc]
    foreach path {source.tcl doc/datasheet.md} {
        set chan [open [file join $folder $path] w]
        puts $chan $path
        close $chan
    }
    exec git -C $folder init -q
    exec git -C $folder add source.tcl doc/datasheet.md
    exec git -C $folder -c user.name=test -c user.email=test@localhost commit -q -m one
    return $folder
}

test datasheet-source-clean {a clean tree is named by its commit} -body {
    set folder [scratch_repository clean]
    set commit [exec git -C $folder rev-parse --short=12 HEAD]
    expr {[datasheet::source_name doc/datasheet.md $folder] eq "commit $commit"}
} -result 1

test datasheet-source-datasheet {a rewritten datasheet alone leaves the tree clean} -body {
    set folder [scratch_repository rewritten]
    set chan [open [file join $folder doc datasheet.md] a]
    puts $chan "new figures"
    close $chan
    string match "commit *" [datasheet::source_name doc/datasheet.md $folder]
} -result 1

test datasheet-source-changed {a changed source is named beside the commit} -body {
    set folder [scratch_repository changed]
    set chan [open [file join $folder source.tcl] a]
    puts $chan "edit"
    close $chan
    regexp {^commit [0-9a-f]{12} with 1 changed files \(source.tcl\)$} [datasheet::source_name doc/datasheet.md $folder]
} -result 1

test datasheet-source-none {a folder outside git fails} -body {
    set folder [file join $scratch plain]
    file mkdir $folder
    datasheet::source_name doc/datasheet.md $folder
} -returnCodes error -match glob -result {no git commit names the sources in *}

test datasheet-toml-garbled {an unread configuration line fails} -body {
    set path [file join $scratch garbled.toml]
    set chan [open $path w]
    puts $chan "name = \"neuron\"\n\[\[spec\]\]\nname rate_fs"
    close $chan
    datasheet::toml $path
} -returnCodes error -match glob -result {*garbled.toml line 3: cannot read 'name rate_fs'}

# five complete spikes 100 ns apart, SPIKE 2 ns high, MEM back at VDD
proc waveform {folder current} {
    file mkdir $folder
    set chan [open [file join $folder run.sp] w]
    puts $chan "lif_neuron at $current A\nIIN iin 0 $current"
    close $chan
    set chan [open [file join $folder rate.txt] w]
    for {set step 0} {$step <= 1100} {incr step} {
        set time [expr {$step * 0.5e-9}]
        set spike [expr {$step >= 200 && $step % 200 < 4 ? 1.8 : 0.0}]
        puts $chan "$time 1.8 $time $spike $time 1.8"
    }
    close $chan
}

test datasheet-simulated {a point's simulated rate is counted from the linearity waveform} -body {
    set spec [file join $scratch spec_counted]
    waveform [file join $spec linearity tt percent_50] 3.3645e-08
    lassign [datasheet::simulated $spec tt 50 3.3645e-08] rate bench
    list [format %.4g $rate] $bench [datasheet::simulated $spec tt 60 4.0374e-08]
} -result {1e+07 linearity {}}

test datasheet-simulated-current {a waveform at another current than the prediction's fails} -body {
    set spec [file join $scratch spec_current]
    waveform [file join $spec linearity tt percent_50] 3.4e-08
    datasheet::simulated $spec tt 50 3.3645e-08
} -returnCodes error -match glob -result {*run.sp simulated 3.4e-08 A, but the prediction's point is 3.3645e-08 A, *}

test datasheet-simulated-garbled {a garbled waveform fails} -body {
    set spec [file join $scratch spec_garbled]
    set folder [file join $spec linearity tt percent_50]
    waveform $folder 3.3645e-08
    set chan [open [file join $folder rate.txt] a]
    puts $chan "1e-6 1.8 1e-6 x 1e-6 1.8"
    close $chan
    datasheet::simulated $spec tt 50 3.3645e-08
} -returnCodes error -match glob -result {*rate.txt line 1102: 'x' is not a finite number}

file delete -force $scratch
test datasheet-symbol-pins {the symbol's pins are read in order with their directions} -body {
    lrange [datasheet::symbol_pins views/lif_neuron.sym] 0 2
} -result {{VDD in} {VDDA in} {VSS in}}

test datasheet-symbol-none {a symbol without pins fails} -body {
    datasheet::symbol_pins [makeFile "v {xschem version=3.4.7}\n" empty.sym]
} -returnCodes error -match glob -result {*holds no pin}

test datasheet-lef-size {the LEF's size and its pins with direction and use} -body {
    lassign [datasheet::lef_macro views/lif_neuron.lef] width height pins
    list $width $height [llength $pins] [lindex $pins end]
} -result {23.800 39.170 8 {SPIKE OUTPUT SIGNAL}}

test datasheet-lef-no-size {a LEF without SIZE fails} -body {
    datasheet::lef_macro [makeFile "MACRO x\n  PIN A\n  END A\nEND x\n" nosize.lef]
} -returnCodes error -match glob -result {*gives no SIZE}

test datasheet-row-sheet {the row's sheet gives its pins, its run, its rows and the synapse's sizes} -body {
    set text [datasheet::build_row $cases/row_run tests/cases/row $cases/row.toml "commit 0123456789ab"]
    list [string match "<!-- written by tclsh doc/datasheet.tcl from *" $text] [regexp -line {^# lif_row$} $text] \
        [regexp -line {^\| S3W3 \| input \|} $text] [regexp {configuration row, commit 0123456789ab} $text] \
        [regexp -line {^\| row area \(row_area\) \| at most 2000 um2 \| 4620.5 \|} $text]
} -result {1 1 1 1 1}

test datasheet-row-no-key {a sizes file without the synapse's unit current fails the row's sheet} -body {
    file mkdir [file join $scratch row_sizer]
    set chan [open tests/cases/row/sizes.tcl r]
    set text [read $chan]
    close $chan
    set chan [open [file join $scratch row_sizer sizes.tcl] w]
    puts -nonewline $chan [regsub -line {^input unit_current .*$} $text ""]
    close $chan
    datasheet::build_row $cases/row_run [file join $scratch row_sizer] $cases/row.toml "commit 0123456789ab"
} -returnCodes error -match glob -result {*gives no input.unit_current}

test datasheet-row-ports {a configuration whose row ports differ from the sheet's fails} -body {
    set path [file join $scratch row_swapped.toml]
    set chan [open $cases/row.toml r]
    set text [read $chan]
    close $chan
    set chan [open $path w]
    puts -nonewline $chan [string map {"SPIKE0 SPIKE1" "SPIKE1 SPIKE0"} $text]
    close $chan
    datasheet::build_row $cases/row_run tests/cases/row $path "commit 0123456789ab"
} -returnCodes error -match glob -result {*gives the ports of lif_row as*}

cleanupTests
