package require json
package require csv
package require sha256

namespace eval datasheet {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable usage "usage: tclsh doc/datasheet.tcl ?REPORT_FOLDER? ?SIZER_FOLDER? ?OUTPUT?, a row run's folder writing the row's sheet"
    variable defaults {build/signoff/neuron build/sizer doc/datasheet.md}
    variable cell lif_neuron
    variable percents {10 20 30 40 50 60 70 80 90 100}
    variable sizer_files {characterisation.tcl sizes.tcl size.txt predict.tcl}
    variable table_columns {Row Limit Worst Unit Where Least Greatest Status}

    # signoff's table.md prints five significant figures
    variable digits 5

    # a simulated point must be at the prediction's current to within this fraction
    variable current_match 1e-4

    variable layouts {neuron build/gds/lif_neuron.gds row build/gds/lif_row.gds}

    variable row_ports {
        VDD supply "the four neurons' integrators, threshold chains, resets and SPIKE buffers, 1.8 V (1.62 V to 1.98 V)"
        VDDA supply "the four converters and bias mirrors, same range as VDD"
        VSS ground "substrate and ground"
        VREF input "reference of the four summing nodes, 0.3 V"
        VTH input "threshold of the four stage-1 comparators, 1.2 V"
        IBIAS input "bias current sunk into the row, 10 nA for each neuron, 40 nA in all"
        IUNIT input "unit current sunk into the row, one unit for each of the four synapses' diodes"
    }

    variable ports {
        VDD supply "integrator, threshold chain, reset and SPIKE buffer, 1.8 V (1.62 V to 1.98 V)"
        VDDA supply "converter and bias mirrors, same range as VDD"
        VSS ground "substrate and ground"
        IIN input "summing node of the synapse currents, held a few tens of millivolts below VREF by the input OTA's mirror skew, current drawn out of the pin"
        VREF input "reference of the summing node, 0.3 V"
        VTH input "threshold of stage 1, 1.2 V"
        IBIAS input "bias current sunk into the neuron, 10 nA"
        SPIKE output "one rail-to-rail pulse for each spike, into at most 100 fF, at least 0.4 ns wide at half of VDD"
    }
}

foreach file {sizer/lib/sizes.tcl sizer/lib/corners.tcl sizer/lib/characterisation.tcl sizer/lib/predict.tcl sizer/lib/size.tcl benches/rates.tcl} {
    source [file join $datasheet::root $file]
}

proc datasheet::slurp {path what} {
    if {![file readable $path]} {
        error "no $what $path"
    }
    set chan [open $path r]
    set text [read $chan]
    close $chan
    return $text
}

proc datasheet::number {value} {
    return [expr {[string is double -strict $value] && $value == $value && abs($value) < 1e300}]
}

# five significant figures, as table.md prints them
proc datasheet::figure {value} {
    variable digits
    if {$value eq ""} {
        return none
    }
    return [format %.${digits}g $value]
}

# a figure against the rounded one that table.md printed
proc datasheet::agrees {value printed} {
    variable digits
    if {![number $printed]} {
        return 0
    }
    if {$value == 0} {
        return [expr {$printed == 0}]
    }
    set step [expr {10.0 ** (floor(log10(abs($value))) - ($digits - 1))}]
    return [expr {abs($value - $printed) <= 0.5 * $step * (1 + 1e-9)}]
}

# brackets outside strings and comments are closed
proc datasheet::balanced {text} {
    regsub -all {"(?:[^"\\]|\\.)*"|'[^']*'} $text {} bare
    regsub -all -line {#.*$} $bare {} bare
    foreach {open close} {\[ \] \{ \}} {
        if {[regexp -all "\\$open" $bare] != [regexp -all "\\$close" $bare]} {
            return 0
        }
    }
    return 1
}

# strings, numbers and booleans; arrays and inline tables stay as their text
proc datasheet::toml_value {text where} {
    set text [string trim $text]
    if {[regexp {^"((?:[^"\\]|\\.)*)"\s*(#.*)?$} $text -> body]} {
        return [subst -nocommands -novariables $body]
    }
    if {[regexp {^'([^']*)'\s*(#.*)?$} $text -> body]} {
        return $body
    }
    if {[regexp {^(true|false)\s*(#.*)?$} $text -> word]} {
        return [expr {$word eq "true"}]
    }
    if {[regexp {^([-+0-9_.eE]+)\s*(#.*)?$} $text -> word]} {
        set word [string map {_ {}} $word]
        if {[number $word]} {
            return $word
        }
    }
    if {[string index $text 0] in {[ \{}} {
        return $text
    }
    error "$where: cannot read the value '$text'"
}

# a configuration and the files it includes as {top tables files}, tables a list of kind and dict
proc datasheet::toml {path} {
    set lines [split [slurp $path configuration] \n]
    set top {}
    set tables {}
    set kind {}
    set table {}
    set count [llength $lines]
    for {set i 0} {$i < $count} {incr i} {
        set where "$path line [expr {$i + 1}]"
        set line [string trim [lindex $lines $i]]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        if {[regexp {^\[\[\s*([A-Za-z0-9_.-]+)\s*\]\]\s*(#.*)?$} $line -> name] ||
            [regexp {^\[\s*([A-Za-z0-9_.-]+)\s*\]\s*(#.*)?$} $line -> name]} {
            if {$kind ne ""} {
                lappend tables $kind $table
            }
            set kind $name
            set table {}
            continue
        }
        if {![regexp {^([A-Za-z0-9_-]+)\s*=\s*(.*)$} $line -> key value]} {
            error "$where: cannot read '$line'"
        }
        while {![balanced $value]} {
            incr i
            if {$i >= $count} {
                error "$where: the value of $key is never closed"
            }
            append value \n [lindex $lines $i]
        }
        set value [toml_value $value $where]
        if {$kind eq ""} {
            dict set top $key $value
        } else {
            dict set table $key $value
        }
    }
    if {$kind ne ""} {
        lappend tables $kind $table
    }

    # included files come first, as in signoff's table
    set files [list $path]
    if {[dict exists $top include]} {
        set included {}
        set names [dict get $top include]
        if {[string index $names 0] eq "\["} {
            set names [lmap {- name} [regexp -all -inline {"((?:[^"\\]|\\.)*)"} $names] {set name}]
        } else {
            set names [list $names]
        }
        foreach name $names {
            lassign [toml $name] inner inner_tables inner_files
            lappend included {*}$inner_tables
            lappend files {*}$inner_files
        }
        set tables [concat $included $tables]
    }
    return [list $top $tables $files]
}

# the [[spec]] rows of a configuration, each with its limit
proc datasheet::rows {tables} {
    set rows {}
    foreach {kind table} $tables {
        if {$kind ne "spec"} continue
        foreach key {name figure} {
            if {![dict exists $table $key]} {
                error "a \[\[spec\]\] row has no $key"
            }
        }
        set row [dict merge {unit {} about {} stretch 0 statistic {} min {} max {}} $table]
        set name [dict get $row name]
        foreach key {min max} {
            if {[dict get $row $key] ne "" && ![number [dict get $row $key]]} {
                error "row $name: $key '[dict get $row $key]' is not a number"
            }
        }
        if {[dict get $row min] eq "" && [dict get $row max] eq ""} {
            error "row $name has neither a min nor a max"
        }
        if {[dict get $row min] ne "" && [dict get $row max] ne ""} {
            error "row $name has both a min and a max, and the datasheet picks a worst for one limit only"
        }
        dict set row label [expr {[dict get $row about] ne "" ? [dict get $row about] : $name}]
        lappend rows $row
    }
    if {[llength $rows] == 0} {
        error "the configuration has no \[\[spec\]\] row"
    }
    return $rows
}

# the ports of a cell as the configuration lists them
proc datasheet::cell_ports {tables name} {
    foreach {kind table} $tables {
        if {$kind eq "cell" && [dict exists $table name] && [dict get $table name] eq $name && [dict exists $table ports]} {
            return [dict get $table ports]
        }
    }
    error "the configuration lists no ports of $name"
}

# values.csv as a dict of row name and its values, each a dict of where, value, unit, netlist and line
proc datasheet::values {path} {
    set lines [split [string trimright [slurp $path "values file"] \n] \n]
    if {[string trim [lindex $lines 0]] ne "row,where,value,unit,netlist"} {
        error "$path: the header is not row,where,value,unit,netlist"
    }
    set result {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        if {[string trim $line] eq ""} continue
        set fields [csv::split [string trimright $line \r]]
        if {[llength $fields] != 5} {
            error "$path line $number: expected 5 fields, found [llength $fields]"
        }
        lassign $fields name where value unit netlist
        if {![number $value]} {
            error "$path line $number: the value '$value' of row $name is not a number"
        }
        dict lappend result $name [dict create where $where value $value unit $unit netlist $netlist line $number]
    }
    return $result
}

# table.md as a dict of row label and its cells by column
proc datasheet::table {path} {
    variable table_columns
    set lines {}
    foreach line [split [slurp $path "table"] \n] {
        if {[string trim $line] ne ""} {
            lappend lines [string trim $line]
        }
    }
    set cells {}
    foreach line $lines {
        if {[string index $line 0] ne "|" || [string index $line end] ne "|"} {
            error "$path: '$line' is not a table row"
        }
        lappend cells [lmap cell [split [string range $line 1 end-1] |] {string trim $cell}]
    }
    if {[lindex $cells 0] ne $table_columns} {
        error "$path: the columns are not [join $table_columns {, }]"
    }
    if {![regexp {^\|(\s*:?-+:?\s*\|)+$} [lindex $lines 1]]} {
        error "$path: the second line is not the table's rule"
    }
    set result {}
    foreach line [lrange $lines 2 end] row [lrange $cells 2 end] {
        if {[llength $row] != [llength $table_columns]} {
            error "$path: '$line' has [llength $row] cells, not [llength $table_columns]"
        }
        set entry {}
        foreach column $table_columns cell $row {
            dict set entry $column $cell
        }
        set label [dict get $entry Row]
        if {[dict exists $result $label]} {
            error "$path: the row '$label' appears twice"
        }
        dict set result $label $entry
    }
    return $result
}

# the least of a row's values for a min, the greatest for a max, where it was found first, and the range
proc datasheet::worst {row entries} {
    if {[llength $entries] == 0} {
        error "row [dict get $row name] has no values"
    }
    set lower [expr {[dict get $row min] ne ""}]
    set pick {}
    set least {}
    set greatest {}
    foreach entry $entries {
        set value [dict get $entry value]
        if {$least eq "" || $value < $least} {
            set least $value
        }
        if {$greatest eq "" || $value > $greatest} {
            set greatest $value
        }
        if {$pick eq "" || ($lower && $value < [dict get $pick value]) || (!$lower && $value > [dict get $pick value])} {
            set pick $entry
        }
    }
    set places {}
    foreach entry $entries {
        if {[dict get $entry value] == [dict get $pick value]} {
            lappend places [dict get $entry where]
        }
    }
    return [dict create worst [dict get $pick value] where [dict get $pick where] places $places \
        least $least greatest $greatest count [llength $entries]]
}

# met or missed; a lone max met only by a negative figure is missed, as signoff judges it
proc datasheet::status {row worst} {
    if {[dict get $row min] ne ""} {
        return [expr {$worst >= [dict get $row min] ? "met" : "missed"}]
    }
    if {$worst < 0} {
        return missed
    }
    return [expr {$worst <= [dict get $row max] ? "met" : "missed"}]
}

proc datasheet::limit {row} {
    set unit [expr {[dict get $row unit] ne "" ? " [dict get $row unit]" : ""}]
    if {[dict get $row statistic] ne ""} {
        set samples [expr {[dict exists $row samples] ? " of [dict get $row samples] samples" : ""}]
        append unit " as [dict get $row statistic]$samples"
    }
    if {[dict get $row min] ne ""} {
        return "at least [figure [dict get $row min]]$unit"
    }
    return "at most [figure [dict get $row max]]$unit"
}

# one row's figures from values.csv, checked against table.md, or as printed there for a statistic
proc datasheet::judge {row entries printed} {
    set name [dict get $row name]
    set direction [expr {[dict get $row min] ne "" ? "least" : "most"}]
    set bound [dict get $row [expr {$direction eq "least" ? "min" : "max"}]]
    if {![regexp {^at (least|most) (\S+)$} [dict get $printed Limit] -> word value] || $word ne $direction || ![agrees $bound $value]} {
        error "row $name: table.md gives the limit '[dict get $printed Limit]', the configuration [limit $row]"
    }
    if {[dict get $printed Unit] ne [dict get $row unit]} {
        error "row $name: table.md gives the unit '[dict get $printed Unit]', the configuration '[dict get $row unit]'"
    }
    regsub { \(stretch\)$} [dict get $printed Status] {} printed_status

    if {[dict get $row statistic] ne ""} {
        if {[dict get $printed Worst] eq ""} {
            return [dict create worst {} where {} least {} greatest {} status $printed_status source table]
        }
        foreach column {Worst Least Greatest} {
            if {![number [dict get $printed $column]]} {
                error "row $name: table.md's $column '[dict get $printed $column]' is not a number"
            }
        }
        set status [status $row [dict get $printed Worst]]
        if {$status ne $printed_status} {
            error "row $name: table.md says $printed_status, but its worst figure [dict get $printed Worst] is $status"
        }
        return [dict create worst [dict get $printed Worst] where [dict get $printed Where] \
            least [dict get $printed Least] greatest [dict get $printed Greatest] status $status source table]
    }

    if {[llength $entries] == 0} {
        if {[dict get $printed Worst] ne ""} {
            error "row $name: table.md gives a worst of [dict get $printed Worst], but values.csv has no value for it"
        }
        if {![string match "not *" $printed_status]} {
            error "row $name: table.md says $printed_status, but values.csv has no value for it"
        }
        return [dict create worst {} where {} least {} greatest {} status $printed_status source none]
    }
    foreach entry $entries {
        if {[dict get $entry unit] ne [dict get $row unit]} {
            error "row $name: values.csv line [dict get $entry line] gives the unit '[dict get $entry unit]', the configuration '[dict get $row unit]'"
        }
    }
    set pick [worst $row $entries]
    foreach {key column} {worst Worst least Least greatest Greatest} {
        if {![agrees [dict get $pick $key] [dict get $printed $column]]} {
            error "row $name: the $key of values.csv is [figure [dict get $pick $key]], table.md gives '[dict get $printed $column]'"
        }
    }
    if {[dict get $printed Where] ni [dict get $pick places]} {
        error "row $name: the worst figure of values.csv is at [join [dict get $pick places] {, }], table.md gives '[dict get $printed Where]'"
    }
    set status [status $row [dict get $pick worst]]
    if {$status ne $printed_status} {
        error "row $name: the worst figure [figure [dict get $pick worst]] is $status, table.md says [dict get $printed Status]"
    }
    dict set pick status $status
    dict set pick source values
    dict set pick netlists [lsort -unique [lmap entry $entries {dict get $entry netlist}]]
    return $pick
}

# report.json with the run's name, version, verdict, checks and the layout's hash
proc datasheet::report {path} {
    variable layouts
    set text [slurp $path report]
    if {[catch {json::json2dict $text} report]} {
        error "$path: $report"
    }
    foreach key {version name verdict checks inputs} {
        if {![dict exists $report $key]} {
            error "$path has no $key"
        }
    }
    set name [dict get $report name]
    if {![dict exists $layouts $name]} {
        error "$path is a run of configuration $name, which has no datasheet"
    }
    set layout [dict get $layouts $name]
    if {![dict exists $report inputs $layout]} {
        error "$path gives no hash of $layout"
    }
    set hash [dict get $report inputs $layout]
    if {![regexp {^[0-9a-f]{64}$} $hash]} {
        error "$path: the hash of $layout is not a SHA-256, '$hash'"
    }
    dict set report layout_hash [string range $hash 0 11]
    dict set report layout_sha $hash
    return $report
}

# the first line of a sizer file, which names the command that wrote it
proc datasheet::made_by {path} {
    set chan [open $path r]
    gets $chan line
    close $chan
    if {![regexp {^# written by (.+)$} $line -> command]} {
        error "$path: the first line does not say which command wrote it"
    }
    return [string trim $command]
}

proc datasheet::close_to {a b tolerance} {
    return [expr {abs($a - $b) <= $tolerance}]
}

# the sizer's outputs, with N and its residual, C_mem's parts and the full scale at every corner
proc datasheet::sizer {folder} {
    variable sizer_files
    set result [dict create files {}]
    foreach file $sizer_files {
        set path [file join $folder $file]
        if {![file readable $path]} {
            error "no sizer file $path"
        }
        dict set result made_by $file [made_by $path]
        dict lappend result files $path
    }
    set characterisation [characterise::load [file join $folder characterisation.tcl]]
    set reader [interp create -safe]
    $reader eval [slurp [file join $folder characterisation.tcl] characterisation]
    if {![$reader eval {dict exists $characterisation sizes}]} {
        dict lappend result files [file join $folder provisional.tcl]
    }
    interp delete $reader
    set sizes [sizes::read [file join $folder sizes.tcl]]
    set prediction [predict::load [file join $folder predict.tcl]]
    set corners [dict keys [dict get $characterisation corners]]

    set path [file join $folder size.txt]
    set heights {}
    set number 1
    foreach line [lrange [split [slurp $path "sizer file"] \n] 1 end] {
        incr number
        if {[string match "N *" $line]} {
            if {![regexp {^N (\S+)\s+(\d+), residual 1 - N\*eta\*VT\*K2 = ([-+0-9.eE]+)$} $line -> corner n residual] || ![number $residual]} {
                error "$path line $number: cannot read '$line'"
            }
            dict set heights $corner [dict create n $n residual $residual]
        } elseif {[string match "C_mem *" $line]} {
            if {![regexp {^C_mem floor ([0-9.]+) fF, parts without the MIM ([0-9.]+) fF at (\S+) \(wiring ([0-9.]+) fF\), MIM ([0-9.]+) by ([0-9.]+) um$} $line \
                -> floor parts parts_corner wiring mim_w mim_l]} {
                error "$path line $number: cannot read '$line'"
            }
            dict set result cmem [dict create floor $floor parts $parts corner $parts_corner wiring $wiring mim_w $mim_w mim_l $mim_l]
        } elseif {[string match "full scale *" $line]} {
            if {![regexp {^full scale ([0-9.]+) nA, set by (\S+)$} $line -> nanoamps set_by]} {
                error "$path line $number: cannot read '$line'"
            }
            dict set result full_scale_line [dict create nanoamps $nanoamps corner $set_by]
        }
    }
    foreach key {cmem full_scale_line} {
        if {![dict exists $result $key]} {
            error "$path has no [dict get {cmem {C_mem line} full_scale_line {full scale line}} $key]"
        }
    }

    set full_scale [dict get $prediction full_scale]
    if {![number $full_scale] || $full_scale <= 0} {
        error "[file join $folder predict.tcl]: the full scale '$full_scale' is not a positive number"
    }
    if {![dict exists $sizes input.full_scale] || ![close_to [dict get $sizes input.full_scale] $full_scale [expr {1e-9 * $full_scale}]]} {
        error "[file join $folder sizes.tcl] and predict.tcl disagree on the full scale"
    }
    if {![close_to [dict get $result full_scale_line nanoamps] [expr {$full_scale * 1e9}] 0.05]} {
        error "$path gives a full scale of [dict get $result full_scale_line nanoamps] nA, predict.tcl [expr {$full_scale * 1e9}] nA"
    }
    foreach key {mim_w mim_l} size {mim.w mim.l} {
        if {![close_to [dict get $result cmem $key] [dict get $sizes $size] 0.005]} {
            error "$path gives $size [dict get $result cmem $key] um, sizes.tcl [dict get $sizes $size] um"
        }
    }

    set wiring [size::wiring [dict get $characterisation caps]]
    set fitted {}
    foreach corner $corners {
        if {![dict exists $heights $corner]} {
            error "$path has no N at $corner"
        }
        if {![dict exists $prediction corners $corner]} {
            error "[file join $folder predict.tcl] has no model at $corner"
        }
        set data [dict get $characterisation corners $corner]
        set model [dict get $prediction corners $corner]
        set etas {}
        foreach n {1 2 3 4} {
            if {![dict exists $data eta $n eta]} {
                error "the characterisation has no eta_$n at $corner"
            }
            lappend etas [dict get $data eta $n eta]
        }
        if {![dict exists $data k k2]} {
            error "the characterisation has no K2 at $corner"
        }
        set mim [size::mim_capacitance [dict get $sizes mim.w] [dict get $sizes mim.l] [dict get $data cap]]
        set c_mem [dict get $model c_mem]
        dict set fitted $corner [dict create n [dict get $heights $corner n] residual [dict get $heights $corner residual] \
            etas $etas k2 [dict get $data k k2] c_mem $c_mem mim $mim wiring $wiring devices [expr {$c_mem - $wiring - $mim}] cap [dict get $data cap]]
    }
    set checked [dict get $result cmem corner]
    if {![dict exists $fitted $checked]} {
        error "$path gives C_mem's parts at $checked, a corner that the characterisation lacks"
    }
    if {![close_to [expr {1e15 * ($wiring)}] [dict get $result cmem wiring] 0.05] ||
        ![close_to [expr {1e15 * ([dict get $fitted $checked c_mem] - [dict get $fitted $checked mim])}] [dict get $result cmem parts] 0.05]} {
        error "$path and predict.tcl disagree on C_mem's parts at $checked"
    }
    dict set result corners $fitted
    dict set result sizes $sizes
    dict set result prediction $prediction
    dict set result full_scale $full_scale
    return $result
}

# the rate that a sign-off bench simulated at a point of the curve, and the bench, or nothing where no run left one
proc datasheet::simulated {spec_folder corner percent current} {
    variable current_match
    set places [list linearity percent_$percent accuracy percent_$percent]
    if {$percent == 100} {
        lappend places rate full_scale
    }
    foreach {bench name} $places {
        set folder [file join $spec_folder $bench $corner $name]
        if {![file isdirectory $folder]} continue
        set deck [slurp [file join $folder run.sp] deck]
        if {![regexp -line {^IIN\s+\S+\s+\S+\s+(\S+)\s*$} $deck -> simulated] || ![number $simulated]} {
            error "[file join $folder run.sp] has no input current"
        }
        if {abs($simulated - $current) > $current_match * $current} {
            error "[file join $folder run.sp] simulated [format %.6g $simulated] A, but the prediction's point is [format %.6g $current] A, so the run and the sizer's outputs are not of one build"
        }
        return [list [rates::counted_rate $folder] $bench]
    }
    return {}
}

proc datasheet::cell {text} {
    return [string map {| \\|} $text]
}

proc datasheet::markdown_table {header rows} {
    set lines [list "| [join $header { | }] |" "|[string repeat ---| [llength $header]]"]
    foreach row $rows {
        lappend lines "| [join [lmap value $row {cell $value}] { | }] |"
    }
    return [join $lines \n]
}

proc datasheet::list_words {items} {
    if {[llength $items] < 2} {
        return [join $items]
    }
    return "[join [lrange $items 0 end-1] {, }] and [lindex $items end]"
}

proc datasheet::nano {value} {
    return [format %.1f [expr {$value * 1e9}]]
}

proc datasheet::femto {value} {
    return [format %.1f [expr {$value * 1e15}]]
}

# the datasheet's text from a sign-off run's folder, the sizer's folder and the run's configuration
# every row of the configuration judged against the run's table and values, which must hold no other row
proc datasheet::judge_all {rows table values table_path values_path} {
    set judged {}
    set labels {}
    foreach row $rows {
        set label [dict get $row label]
        if {![dict exists $table $label]} {
            error "$table_path has no row '$label' for row [dict get $row name]"
        }
        lappend labels $label
        set entries [expr {[dict exists $values [dict get $row name]] ? [dict get $values [dict get $row name]] : {}}]
        dict set judged [dict get $row name] [judge $row $entries [dict get $table $label]]
    }
    foreach label [dict keys $table] {
        if {$label ni $labels} {
            error "$table_path has a row '$label' that the configuration lacks"
        }
    }
    foreach name [dict keys $values] {
        if {![dict exists $judged $name]} {
            error "$values_path has values for row $name, which the configuration lacks"
        }
    }
    return $judged
}

# the specification table, the run's checks and every item not met, as lines
proc datasheet::spec_section {report rows judged signoff_run} {
    set out {}
    lappend out "## Specification"
    lappend out ""
    set netlists [lsort -unique [concat {*}[lmap name [dict keys $judged] {expr {[dict exists $judged $name netlists] ? [dict get $judged $name netlists] : {}}}]]]
    lappend out "Every row must hold at every corner. The figures are those of the sign-off run ($signoff_run) on the [list_words [lmap netlist $netlists {expr {$netlist eq "layout" ? "extracted layout" : $netlist}}]]. The worst figure is the least of a row's values for a lower limit and the greatest for an upper limit, picked from values.csv and checked against the run's table. A statistic over mismatch samples is taken from the run's table. A stretch row is printed and gates nothing."
    lappend out ""
    set spec_rows {}
    foreach row $rows {
        set name [dict get $row name]
        set result [dict get $judged $name]
        set status [dict get $result status]
        if {[dict get $row stretch]} {
            append status " (stretch)"
        }
        set worst [expr {[dict get $result worst] eq "" ? "none" : [figure [dict get $result worst]]}]
        set where [expr {[dict get $result where] eq "" ? "none" : [dict get $result where]}]
        lappend spec_rows [list "[dict get $row label] ($name)" [limit $row] $worst [dict get $row unit] $where \
            [figure [dict get $result least]] [figure [dict get $result greatest]] $status]
    }
    lappend out [markdown_table {Row Limit Worst Unit Corner Least Greatest Status} $spec_rows]
    lappend out ""

    set open_rows {}
    set stretch_notes {}
    if {[dict exists $report checks spec notes]} {
        foreach note [dict get $report checks spec notes] {
            if {[regexp {^stretch row (\S+), ([^:]+): (.+)$} $note -> name status reason]} {
                dict set stretch_notes $name $reason
            }
        }
    }
    dict for {check data} [dict get $report checks] {
        if {![dict exists $data items]} continue
        foreach item [dict get $data items] {
            if {[dict get $item status] in {pass n/a}} continue
            set reason [expr {[dict exists $item pending] ? [dict get $item pending] : [dict get $item text]}]
            lappend open_rows [list $check [dict get $item name] [dict get $item status] $reason]
        }
    }
    foreach row $rows {
        set name [dict get $row name]
        if {[dict get $row stretch] && [dict get $judged $name status] ne "met"} {
            set reason [expr {[dict exists $stretch_notes $name] ? [dict get $stretch_notes $name] : "the run gives no reason"}]
            lappend open_rows [list spec $name "[dict get $judged $name status] (stretch)" $reason]
        }
    }
    set check_rows {}
    dict for {check data} [dict get $report checks] {
        set failing {}
        if {[dict exists $data items]} {
            foreach item [dict get $data items] {
                if {[dict get $item status] ni {pass n/a}} {
                    lappend failing [dict get $item name]
                }
            }
        }
        lappend check_rows [list $check [dict get $data status] [expr {[llength $failing] ? [join $failing {, }] : "none"}]]
    }
    lappend out "The run's verdict is [dict get $report verdict]. Its checks and the items of each that did not pass are these."
    lappend out ""
    lappend out [markdown_table {Check Status {Items not passing}} $check_rows]
    lappend out ""
    if {[llength $open_rows]} {
        lappend out "Each item that is not met or not built stands below with its reason."
        lappend out ""
        lappend out [markdown_table {Check Item Status Reason} $open_rows]
        lappend out ""
    }
    return $out
}

proc datasheet::build {report_folder sizer_folder config_path source} {
    variable ports
    variable cell
    variable percents
    set report_path [file join $report_folder report.json]
    set table_path [file join $report_folder spec table.md]
    set values_path [file join $report_folder spec values.csv]
    set report [report $report_path]
    lassign [toml $config_path] top tables config_files
    set rows [rows $tables]
    set table [table $table_path]
    set values [values $values_path]
    set sizer [sizer $sizer_folder]
    set sizes [dict get $sizer sizes]
    set prediction [dict get $sizer prediction]
    set full_scale [dict get $sizer full_scale]

    set names [lmap {port direction description} $ports {set port}]
    if {[cell_ports $tables $cell] ne $names} {
        error "$config_path gives the ports of $cell as '[cell_ports $tables $cell]', the datasheet '$names'"
    }

    set judged [judge_all $rows $table $values $table_path $values_path]
    if {![dict exists $judged rate_fs] || [dict get $judged rate_fs worst] eq ""} {
        error "rate_fs has no worst figure, so the slowest corner is not known"
    }
    set slowest [dict get $judged rate_fs where]
    set curve_corners [expr {$slowest eq "tt" ? {tt} : [list tt $slowest]}]
    foreach corner $curve_corners {
        if {![dict exists $prediction corners $corner]} {
            error "the prediction has no model at $corner"
        }
    }

    set signoff_run "signoff [dict get $report version], configuration [dict get $report name], $source"
    set made_by [dict get $sizer made_by]
    set spec_folder [file join $report_folder spec]

    set curve {}
    set benches {}
    foreach percent $percents {
        set current [expr {$full_scale * $percent / 100.0}]
        set line [list $percent [format %.2f [expr {$current * 1e9}]]]
        foreach corner $curve_corners {
            lappend line [format %.4f [expr {[predict::rate [dict get $prediction corners $corner] $current] / 1e6}]]
            set point [simulated $spec_folder $corner $percent $current]
            if {$point eq ""} {
                lappend line "not simulated"
            } else {
                lappend line [format %.4f [expr {[lindex $point 0] / 1e6}]]
                lappend benches [lindex $point 1]
            }
        }
        lappend curve $line
    }
    set benches [lsort -unique $benches]

    set files [list $report_path $table_path $values_path]
    if {[llength $benches]} {
        lappend files "the [list_words $benches] waveforms under $spec_folder"
    }
    lappend files {*}$config_files {*}[dict get $sizer files]

    set n [dict get $sizes N]
    set m [dict get $sizes M]
    set out {}
    lappend out "<!-- written by tclsh doc/datasheet.tcl from [list_words $files] -->"
    lappend out "# $cell"
    lappend out ""
    lappend out "$cell is a leaky integrate-and-fire neuron on SKY130 1.8 V devices. Its input current is summed at IIN, which a regulated cascode holds near VREF, and a pfet copy carries it into a stack of N = $n diode-connected nfet_01v8_lvt devices. The stack's voltage drives an integrator stack of M = $m such devices, so that the two stacks form a translinear loop and the membrane current follows the input at every corner."
    lappend out ""
    lappend out "The membrane MEM falls from VDD until a comparator against VTH fires the threshold chain. A one-shot then resets MEM through a pfet switch and gives one rail-to-rail pulse on SPIKE. The firing rate rises in proportion to the input up to the full scale of [nano $full_scale] nA."
    lappend out ""
    lappend out "After its input has been at zero, the neuron stays silent for several microseconds while the input loop recovers, and then fires above its steady rate for several periods before it settles."
    lappend out ""
    lappend out "## Ports"
    lappend out ""
    set port_rows {}
    foreach {port direction description} $ports {
        lappend port_rows [list $port $direction $description]
    }
    lappend out [markdown_table {Port Direction Description} $port_rows]
    lappend out ""
    lappend out "MEM and PD are labelled in the layout's top cell so that benches can probe them."
    lappend out ""

    lappend out "## Runs"
    lappend out ""
    lappend out "Each figure below names the run that made it. A run is named by the signoff version and the commit of the sources that were built, which a fresh build of that commit reproduces. The GDS itself carries Magic's time of writing, so its hash changes from build to build."
    lappend out ""
    set run_rows [list [list sign-off "$signoff_run, verdict [dict get $report verdict]" [list_words [list $report_path $table_path $values_path]]]]
    set sizer_runs {}
    foreach {file what} {characterisation.tcl characterisation sizes.tcl sizing size.txt sizing predict.tcl prediction} {
        dict lappend sizer_runs [list $what [dict get $made_by $file]] [file join $sizer_folder $file]
    }
    dict for {run paths} $sizer_runs {
        lappend run_rows [list {*}$run [list_words $paths]]
    }
    lappend out [markdown_table {Run {Made by} Files} $run_rows]
    lappend out ""

    lappend out {*}[spec_section $report $rows $judged $signoff_run]
    lappend out {*}[views_section $report $cell $signoff_run]
    if {[dict exists $values model_agreement]} {
        lappend out "## Verilog-A model"
        lappend out ""
        lappend out "models/lif_neuron.va, compiled by OpenVAF with the parameters that the tool writes from the prediction and the characterisation, against the extracted neuron at five input currents from 10% to 100% of full scale, as the largest difference in % of the neuron's full-scale rate, in the sign-off run ($signoff_run)."
        lappend out ""
        lappend out [markdown_table {Corner {model_err_pct (%)}} [lmap entry [dict get $values model_agreement] {
            list [dict get $entry where] [figure [dict get $entry value]]
        }]]
        lappend out ""
    }

    lappend out "## Rate curve"
    lappend out ""
    set sentence "The curve is given at tt"
    if {$slowest ne "tt"} {
        append sentence " and at $slowest, the slowest corner, where rate_fs has its worst figure"
    } else {
        append sentence ", which is also the slowest corner, where rate_fs has its worst figure"
    }
    lappend out "$sentence. Predicted rates come from the prediction's model f = 1 / (C_mem·ΔV / (I − I_leak) + T_ref) at each corner ([dict get $made_by predict.tcl]). Simulated rates are the complete spikes that benches/rates.tcl counts in the waveforms that the sign-off run left ($signoff_run)[expr {[llength $benches] ? ", from its [list_words $benches] bench" : ""}]. A point that no run simulated reads not simulated."
    lappend out ""
    set header {{Input (% of full scale)} {Current (nA)}}
    foreach corner $curve_corners {
        lappend header "Predicted at $corner (MHz)" "Simulated at $corner (MHz)"
    }
    lappend out [markdown_table $header $curve]
    lappend out ""

    lappend out "## Sizing"
    lappend out ""
    lappend out "η_n is the slope of an n-high stack's top voltage against ln I over n·VT, and K2 the exponent of the integrator's rate against its gate voltage, both fitted by the characterisation ([dict get $made_by characterisation.tcl]). N is the height whose own η_N meets round(1/(K2·η_N·VT)) = N, chosen by the sizing ([dict get $made_by size.txt]). The layout is built with N = $n and M = $m."
    lappend out ""
    set fit_rows {}
    dict for {corner data} [dict get $sizer corners] {
        lappend fit_rows [list $corner [dict get $data n] [format %+.3f [dict get $data residual]] \
            {*}[lmap eta [dict get $data etas] {format %.4f $eta}] [format %.3f [dict get $data k2]]]
    }
    lappend out [markdown_table {Corner N {1 − N·η_N·VT·K2} η_1 η_2 η_3 η_4 {K2 (1/V)}} $fit_rows]
    lappend out ""
    set cmem [dict get $sizer cmem]
    lappend out "C_mem is the sum of a cap_mim_m3_1 device of [dict get $cmem mim_w] µm by [dict get $cmem mim_l] µm, MEM's wiring across the neuron, from the integrator's top drain and the MIM's top plate to the threshold band with its reset switch of [dict get $sizes reset.fingers] fingers, and the devices on MEM. The MIM is sized at [dict get $cmem corner] as the part of C_mem's floor of [dict get $cmem floor] fF that the other parts leave. The MIM follows the kit's capacitor corner, and the devices are the rest of the prediction's C_mem at each corner."
    lappend out ""
    set cap_rows {}
    dict for {corner data} [dict get $sizer corners] {
        lappend cap_rows [list $corner [dict get $data cap] [femto [dict get $data c_mem]] [femto [dict get $data mim]] \
            [femto [dict get $data wiring]] [femto [dict get $data devices]]]
    }
    lappend out [markdown_table {Corner {Capacitor corner} {C_mem (fF)} {MIM (fF)} {Wiring (fF)} {Devices (fF)}} $cap_rows]
    lappend out ""
    lappend out "The full scale is [nano $full_scale] nA, set by [dict get $sizer full_scale_line corner], the corner that needs the most input for the target rate at full scale ([dict get $made_by size.txt])."
    return "[join $out \n]\n"
}

# the commit that was built, and whether tracked files other than the datasheet differ from it
proc datasheet::source_name {output {folder .}} {
    if {[catch {exec git -C $folder rev-parse --short=12 HEAD} commit]} {
        error "no git commit names the sources in $folder, $commit"
    }
    if {[catch {exec git -C $folder status --porcelain --untracked-files=no} changes]} {
        error "git status failed in $folder, $changes"
    }
    set changed {}
    foreach line [split $changes \n] {
        set path [string range $line 3 end]
        if {$path ne "" && $path ne $output} {
            lappend changed $path
        }
    }
    if {[llength $changed] > 0} {
        return "commit $commit with [llength $changed] changed files ([join $changed {, }])"
    }
    return "commit $commit"
}

# figures of a run on another layout than the one built here would be named wrongly
proc datasheet::check_layout {report path} {
    if {![file readable $path]} {
        error "no layout $path to compare with the run's"
    }
    set built [sha2::sha256 -hex -file $path]
    if {$built ne [dict get $report layout_sha]} {
        error "$path ([string range $built 0 11]) is not the layout of the sign-off run ([dict get $report layout_hash])"
    }
}

proc datasheet::write {path text} {
    file mkdir [file dirname $path]
    set partial $path.partial
    set chan [open $partial w]
    puts -nonewline $chan $text
    close $chan
    file rename -force $partial $path
}

proc datasheet::main {args} {
    variable usage
    variable defaults
    variable layouts
    if {[llength $args] > 3} {
        error $usage
    }
    lassign [concat $args [lrange $defaults [llength $args] end]] report_folder sizer_folder output
    set report [report [file join $report_folder report.json]]
    set name [dict get $report name]
    check_layout $report [dict get $layouts $name]
    set config [file join signoff $name.toml]
    set maker [expr {$name eq "row" ? "build_row" : "build"}]
    write $output [$maker $report_folder $sizer_folder $config [source_name $output]]
    return $output
}

# pins of an xschem symbol in order, each as {name dir}
proc datasheet::symbol_pins {path} {
    set text [slurp $path symbol]
    set pins {}
    foreach line [split $text \n] {
        if {[regexp {^B 5 \S+ \S+ \S+ \S+ \{name=(\S+) dir=([a-z]+)} $line -> name dir]} {
            lappend pins [list $name $dir]
        }
    }
    if {![llength $pins]} {
        error "$path holds no pin"
    }
    return $pins
}

# size and pins of a LEF macro, as {width height {pin direction use} ...}
proc datasheet::lef_macro {path} {
    set text [slurp $path LEF]
    if {![regexp -line {^\s*SIZE (\S+) BY (\S+) ;$} $text -> width height]} {
        error "$path gives no SIZE"
    }
    set pins {}
    set pin {}
    foreach line [split $text \n] {
        if {[regexp {^  PIN (\S+)$} $line -> name]} {
            set pin [list $name {} {}]
        } elseif {$pin ne {} && [regexp {^    DIRECTION (\S+) ;$} $line -> direction]} {
            lset pin 1 $direction
        } elseif {$pin ne {} && [regexp {^    USE (\S+) ;$} $line -> use]} {
            lset pin 2 $use
        } elseif {$pin ne {} && [regexp {^  END (\S+)$} $line -> name] && $name eq [lindex $pin 0]} {
            lappend pins $pin
            set pin {}
        }
    }
    if {![llength $pins]} {
        error "$path holds no pin"
    }
    return [list $width $height $pins]
}

# the symbol's pins, the LEF's size and pins and the run's lef and rebuilt checks, as lines
proc datasheet::views_section {report cell signoff_run} {
    set symbol [file join views $cell.sym]
    set lef [file join views $cell.lef]
    set out {}
    lappend out "## Views"
    lappend out ""
    set checks {}
    foreach check {lef rebuilt} {
        set status [expr {[dict exists $report checks $check status] ? [dict get $report checks $check status] : "not run"}]
        lappend checks "$check $status"
    }
    lappend out "$symbol and $lef are the committed symbol and LEF, which the sign-off run ($signoff_run) compared with the ones just built and with the layout ([join $checks {, }])."
    lappend out ""
    lappend out [markdown_table {Pin {Symbol direction} {LEF direction} {LEF use}} [lmap pin [symbol_pins $symbol] {
        lassign $pin name dir
        set match [lsearch -inline -index 0 [lindex [lef_macro $lef] 2] $name]
        if {$match eq {}} {error "$lef has no pin $name, which $symbol has"}
        list $name $dir [lindex $match 1] [lindex $match 2]
    }]]
    lassign [lef_macro $lef] width height
    lappend out ""
    lappend out "The LEF gives $cell as $width µm by $height µm."
    lappend out ""
    return $out
}

# the row's sheet: its pins, its run and its specification
proc datasheet::build_row {report_folder sizer_folder config_path source} {
    variable row_ports
    set report_path [file join $report_folder report.json]
    set table_path [file join $report_folder spec table.md]
    set values_path [file join $report_folder spec values.csv]
    set report [report $report_path]
    lassign [toml $config_path] top tables config_files
    set rows [rows $tables]
    set judged [judge_all $rows [table $table_path] [values $values_path] $table_path $values_path]
    set sizes_path [file join $sizer_folder sizes.tcl]
    set sizes [sizes::read $sizes_path]
    foreach key {input.unit_current input.full_scale syn.unit.w syn.unit.l syn.switch.w syn.switch.l} {
        if {![dict exists $sizes $key]} {
            error "$sizes_path gives no $key"
        }
    }

    set pins {}
    foreach {port direction description} $row_ports {
        lappend pins [list $port $direction $description]
    }
    for {set n 0} {$n < 4} {incr n} {
        for {set k 0} {$k < 4} {incr k} {
            lappend pins [list S${n}W$k input "weight bit $k of neuron $n's synapse, at VDD to add [expr {1 << $k}] unit currents"]
        }
    }
    for {set n 0} {$n < 4} {incr n} {
        lappend pins [list SPIKE$n output "neuron $n's spikes, as SPIKE of lif_neuron"]
    }
    set names [lmap pin $pins {lindex $pin 0}]
    if {[cell_ports $tables lif_row] ne $names} {
        error "$config_path gives the ports of lif_row as '[cell_ports $tables lif_row]', the datasheet '$names'"
    }

    set signoff_run "signoff [dict get $report version], configuration [dict get $report name], $source"
    set unit [dict get $sizes input.unit_current]
    set out {}
    lappend out "<!-- written by tclsh doc/datasheet.tcl from [list_words [concat [list $report_path $table_path $values_path] $config_files [list $sizes_path]]] -->"
    lappend out "# lif_row"
    lappend out ""
    lappend out "lif_row holds four lif_neuron cells, each fed by a static synapse that sinks a weighted current from the neuron's IIN. A synapse has legs of 1, 2, 4 and 8 unit currents, each an nfet_01v8 switch on its weight bit over repeated unit devices, mirrored from a unit diode of its own on IUNIT. The unit current is full scale over 15, [nano $unit] nA, so code 15 gives a neuron its full-scale input of [nano [dict get $sizes input.full_scale]] nA, and IUNIT carries four unit currents, [nano [expr {4 * $unit}]] nA."
    lappend out ""
    lappend out "## Pins"
    lappend out ""
    lappend out [markdown_table {Pin Direction Description} $pins]
    lappend out ""
    lappend out "## Run"
    lappend out ""
    lappend out "Every figure below comes from the sign-off run $signoff_run, verdict [dict get $report verdict], read from [list_words [list $report_path $table_path $values_path]]."
    lappend out ""
    lappend out {*}[spec_section $report $rows $judged $signoff_run]
    lappend out {*}[views_section $report lif_row $signoff_run]
    lappend out "## Synapse"
    lappend out ""
    lappend out [markdown_table {Device W (µm) L (µm) Count} [list \
        [list "unit and diode" [dict get $sizes syn.unit.w] [dict get $sizes syn.unit.l] "16 for each synapse"] \
        [list "switch of leg k" "[dict get $sizes syn.switch.w] × 2^k" [dict get $sizes syn.switch.l] "4 for each synapse"]]]
    return "[join $out \n]\n"
}

if {[info script] eq $::argv0} {
    if {[catch {datasheet::main {*}$::argv} message]} {
        puts stderr "datasheet: $message"
        exit 1
    }
    puts "datasheet: wrote $message"
}
