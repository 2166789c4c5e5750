namespace eval views {
    # direction in the symbol and use in the LEF, by port name
    variable kinds {
        VDD    {in power}
        VDDA   {in power}
        VSS    {in ground}
        IIN    {in signal}
        VREF   {in signal}
        VTH    {in signal}
        IBIAS  {in signal}
        IUNIT  {in signal}
        S?W?   {in signal}
        SPIKE  {out signal}
        SPIKE? {out signal}
    }
}

proc views::kind {port} {
    variable kinds
    foreach {pattern kind} $kinds {
        if {[string match $pattern $port]} {
            return $kind
        }
    }
    error "the port $port has no direction in the views' table"
}

proc views::read_text {path what} {
    if {![file isfile $path]} {
        error "the $what $path does not exist"
    }
    set chan [open $path r]
    set text [read $chan]
    close $chan
    return $text
}

# SPICE lines with continuations joined and comments dropped
proc views::spice_lines {text} {
    set lines {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} continue
        if {[string index $line 0] eq "+"} {
            if {[llength $lines] == 0} {
                error "a continuation line opens the netlist: $line"
            }
            lset lines end "[lindex $lines end] [string range $line 1 end]"
            continue
        }
        lappend lines $line
    }
    return $lines
}

proc views::subckt_ports {path cell} {
    set found {}
    foreach line [spice_lines [read_text $path netlist]] {
        if {[catch {llength $line}]} {
            error "the line '$line' of $path does not parse"
        }
        if {[string equal -nocase [lindex $line 0] .subckt] && [lindex $line 1] eq $cell} {
            lappend found $line
        }
    }
    if {[llength $found] == 0} {
        error "$path has no .subckt line of $cell"
    }
    if {[llength $found] > 1} {
        error "$path defines $cell [llength $found] times"
    }
    set ports {}
    foreach word [lrange [lindex $found 0] 2 end] {
        if {[string first = $word] >= 0 || [string match -nocase params: $word]} break
        lappend ports $word
    }
    if {[llength $ports] == 0} {
        error "the .subckt line of $cell in $path has no ports"
    }
    return $ports
}

# the nets and the subcircuit of the netlist's one subcircuit instance
proc views::instance {path} {
    set found {}
    foreach line [spice_lines [read_text $path netlist]] {
        if {[catch {llength $line}]} {
            error "the line '$line' of $path does not parse"
        }
        if {[string match -nocase x* [lindex $line 0]]} {
            lappend found $line
        }
    }
    if {[llength $found] == 0} {
        error "$path has no subcircuit instance"
    }
    if {[llength $found] > 1} {
        error "$path has [llength $found] subcircuit instances where one is expected"
    }
    set line [lindex $found 0]
    if {[llength $line] < 3} {
        error "the instance line '$line' of $path has no pins"
    }
    return [list [lindex $line 0] [lrange $line 1 end-1] [lindex $line end]]
}

# the schematic netlisted in batch, its symbols from library and xschem's own devices
proc views::netlist_schematic {schematic library folder} {
    if {[auto_execok xschem] eq ""} {
        error "xschem is not on the PATH"
    }
    if {![file isfile $schematic]} {
        error "the schematic $schematic does not exist"
    }
    set schematic [file normalize $schematic]
    set folder [file normalize $folder]
    set beside [glob -nocomplain -directory [file dirname $schematic] *.sym]
    if {[llength $beside]} {
        error "[file tail [lindex $beside 0]] lies beside [file tail $schematic], and xschem would take it before the library's"
    }
    file delete -force $folder
    file mkdir $folder
    set name [file rootname [file tail $schematic]].spice
    set setting "[list set XSCHEM_LIBRARY_PATH [file normalize $library]:]; append XSCHEM_LIBRARY_PATH \$XSCHEM_SHAREDIR/xschem_library/devices"

    # xschem also looks for symbols in the working folder, so it runs in the empty scratch folder
    set here [pwd]
    cd $folder
    set status [catch {
        exec xschem --no_x -r -n -s -q -o $folder -N $name --tcl $setting $schematic < /dev/null 2>@1
    } output]
    cd $here
    set lines [lsort -unique [split $output \n]]
    set notes [concat [lsearch -all -inline $lines {l_s_d*}] [lsearch -all -inline $lines {Error*}] [lsearch -all -inline $lines {Warning*}]]
    if {[llength $notes] > 4} {
        set notes [concat [lrange $notes 0 3] [list "[expr {[llength $notes] - 4}] more"]]
    }
    if {$status} {
        error "xschem stopped on [file tail $schematic]: [join $notes {; }]"
    }
    if {[llength $notes]} {
        error "xschem found faults in [file tail $schematic]: [join $notes {; }]"
    }
    set netlist [file join $folder $name]
    if {![file isfile $netlist]} {
        error "xschem wrote no netlist of [file tail $schematic]"
    }
    return $netlist
}

# the instance's pins in symbol order against the subcircuit's ports, for a schematic that labels each pin
# with its port's name
proc views::compare_pins {netlist spice cell} {
    lassign [instance $netlist] name nets subcircuit
    if {$subcircuit ne $cell} {
        error "the instance $name calls $subcircuit, not $cell"
    }
    set ports [subckt_ports $spice $cell]
    if {[llength $nets] != [llength $ports]} {
        error "the instance $name has [llength $nets] pins where $cell has [llength $ports] ports"
    }
    set position 0
    foreach net $nets port $ports {
        incr position
        if {$net ne $port} {
            error "pin $position of $name is $net where $cell has $port"
        }
    }
    return $ports
}

# pin directions as the symbol file gives them, in its order
proc views::symbol_directions {path} {
    set pins {}
    foreach line [split [read_text $path symbol] \n] {
        if {![string match "B 5 *" $line]} continue
        if {![regexp {\{(.*)\}\s*$} $line - properties] ||
            ![regexp {(?:^|\s)name=(\S+)} $properties - name] || ![regexp {(?:^|\s)dir=(\S+)} $properties - direction]} {
            error "the pin line '$line' of $path gives no name and direction"
        }
        if {[dict exists $pins $name]} {
            error "$path has the pin $name twice"
        }
        dict set pins $name $direction
    }
    if {[dict size $pins] == 0} {
        error "$path has no pins"
    }
    return $pins
}

# xschem's check finds an output pin that drives nothing, but not an input drawn as an output
proc views::compare_directions {path} {
    dict for {name direction} [symbol_directions $path] {
        set expected [lindex [kind $name] 0]
        if {$direction ne $expected} {
            error "the pin $name of $path is $direction where $expected is expected"
        }
    }
}

# the LEF's direction and use of a port, with supplies inout as in the kit's cell libraries
proc views::lef_pin {port} {
    lassign [kind $port] direction use
    if {$use ne "signal"} {
        return [list INOUT [string toupper $use]]
    }
    return [list [dict get {in INPUT out OUTPUT} $direction] SIGNAL]
}

# Magic writes no date or version into the LEF, so only the first line is added
proc views::lef_tidy {text source} {
    return "# written by layout/lef.tcl from $source\n$text"
}

# one macro: its size and each pin's direction and use, read statement by statement
proc views::lef_read {path cell} {
    set text [read_text $path LEF]
    set macro {}
    set size {}
    set pins [dict create]
    set blocks {}
    set ended 0
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        if {$ended} {
            error "$path goes on after END LIBRARY at line $number"
        }
        set words [split [regsub -all {\s+} $line " "] " "]
        set keyword [lindex $words 0]
        set inside [lindex $blocks end]
        switch -- $keyword {
            MACRO {
                if {[llength $words] != 2 || $blocks ne {}} {
                    error "line $number of $path opens a macro out of place: $line"
                }
                if {$macro ne {}} {
                    error "$path holds a second macro [lindex $words 1] at line $number"
                }
                set macro [lindex $words 1]
                lappend blocks [list MACRO $macro]
            }
            PIN {
                if {[llength $words] != 2 || [lindex $inside 0] ne "MACRO"} {
                    error "line $number of $path opens a pin out of place: $line"
                }
                set pin [lindex $words 1]
                if {[dict exists $pins $pin]} {
                    error "$path lists the pin $pin twice"
                }
                dict set pins $pin {}
                lappend blocks [list PIN $pin]
            }
            PORT - OBS {
                if {[llength $words] != 1 || [lindex $inside 0] ni {PIN MACRO} || ($keyword eq "PORT") != ([lindex $inside 0] eq "PIN")} {
                    error "line $number of $path opens $keyword out of place: $line"
                }
                lappend blocks [list $keyword]
            }
            END {
                if {$line eq "END LIBRARY"} {
                    if {$blocks ne {}} {
                        error "$path ends its library inside [lindex $inside 0] [lindex $inside 1]"
                    }
                    set ended 1
                    continue
                }
                if {$blocks eq {}} {
                    error "line $number of $path closes nothing: $line"
                }
                if {[lrange $words 1 end] ne [lrange $inside 1 end]} {
                    error "line $number of $path closes [join $inside] as '$line'"
                }
                set blocks [lrange $blocks 0 end-1]
            }
            default {
                if {[lindex $words end] ne ";"} {
                    error "line $number of $path does not end with ' ;': $line"
                }
                set statement [lrange $words 0 end-1]
                switch -- [lindex $inside 0] {
                    MACRO {
                        if {$keyword eq "SIZE"} {
                            lassign $statement - width by height
                            if {[llength $statement] != 4 || $by ne "BY" || ![string is double -strict $width] ||
                                ![string is double -strict $height] || $width <= 0 || $height <= 0} {
                                error "line $number of $path gives no size: $line"
                            }
                            set size [list $width $height]
                        }
                    }
                    PIN {
                        if {$keyword in {DIRECTION USE}} {
                            dict set pins [lindex $inside 1] $keyword [lindex $statement 1]
                        }
                    }
                    PORT - OBS {
                        if {$keyword eq "RECT"} {
                            set corners [lrange $statement 1 end]
                            if {[llength $corners] != 4 || [lsearch -not -all [lmap c $corners {string is double -strict $c}] 1] ne {}} {
                                error "line $number of $path is no rectangle: $line"
                            }
                        } elseif {$keyword ne "LAYER"} {
                            error "line $number of $path is unexpected in [lindex $inside 0]: $line"
                        }
                    }
                }
            }
        }
    }
    if {!$ended} {
        error "$path has no END LIBRARY"
    }
    if {$macro ne $cell} {
        error "$path describes [expr {$macro eq {} ? {no macro} : $macro}], not $cell"
    }
    if {$size eq {}} {
        error "$path gives $cell no SIZE"
    }
    return [dict create size $size pins $pins]
}

# the pins against the netlist's ports, each with its direction and use
proc views::lef_check {path cell ports} {
    set lef [lef_read $path $cell]
    set pins [dict get $lef pins]
    foreach port $ports {
        if {![dict exists $pins $port]} {
            error "$path has no pin $port"
        }
        set expected [lef_pin $port]
        set found {}
        foreach keyword {DIRECTION USE} {
            set given [dict get $pins $port]
            lappend found [expr {[dict exists $given $keyword] ? [dict get $given $keyword] : "none"}]
        }
        if {$found ne $expected} {
            error "the pin $port of $path is [join $found /] where [join $expected /] is expected"
        }
    }
    foreach pin [dict keys $pins] {
        if {$pin ni $ports} {
            error "$path has a pin $pin that $cell does not have"
        }
    }
    return $lef
}
