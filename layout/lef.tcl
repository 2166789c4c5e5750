# magic reads every argument as a file to load, so the cell comes from ::lef_cell or LEF_CELL, and the
# layout, netlist and output folder from ::lef_gds, ::lef_spice and ::lef_folder or LEF_GDS, LEF_SPICE and LEF_FOLDER
namespace eval lef {
    variable root [file normalize [file join [file dirname [info script]] ..]]
}
source [file join $lef::root views views.tcl]

proc lef::setting {name variable default} {
    if {[info exists ::$name]} {return [set ::$name]}
    if {[info exists ::env($variable)]} {return $::env($variable)}
    return $default
}

# port names of the loaded cell by index
proc lef::ports {} {
    set ports [dict create]
    set index [port first]
    while {$index ne "" && $index >= 0 && ![dict exists $ports $index]} {
        dict set ports $index [port $index name]
        set index [port $index next]
    }
    return $ports
}

proc lef::main {} {
    variable root
    set cell [setting lef_cell LEF_CELL lif_neuron]
    set gds [file normalize [setting lef_gds LEF_GDS [file join $root build gds $cell.gds]]]
    set spice [file normalize [setting lef_spice LEF_SPICE [file join $root build spice $cell.spice]]]
    set folder [file normalize [setting lef_folder LEF_FOLDER [file join $root build lef]]]
    set expected [views::subckt_ports $spice $cell]
    if {![file isfile $gds]} {
        error "the layout $gds does not exist"
    }

    gds read $gds
    if {$cell ni [cellname list allcells]} {
        error "[file tail $gds] holds no cell $cell"
    }
    load $cell
    select top cell

    # the ports that the tile script labelled, with the views' direction and use
    set ports [ports]
    set names [dict values $ports]
    foreach name $expected {
        if {$name ni $names} {
            error "$cell has no port $name in its top cell"
        }
    }
    dict for {index name} $ports {
        if {$name ni $expected} {
            error "$cell has a port $name that its netlist does not have"
        }
        lassign [views::lef_pin $name] direction use
        port $index class [dict get {INPUT input OUTPUT output INOUT inout} $direction]
        port $index use [string tolower $use]
    }

    # written under a scratch name and moved into place only once it reads back whole
    file mkdir $folder
    set raw [file join $folder $cell.raw.lef]
    set path [file join $folder $cell.lef]
    file delete $raw $path
    lef write $raw
    set text [views::read_text $raw LEF]
    file delete $raw
    set chan [open $raw w]
    puts -nonewline $chan [views::lef_tidy $text [file tail $gds]]
    close $chan
    set lef [views::lef_check $raw $cell $expected]
    file rename $raw $path
    lassign [dict get $lef size] width height
    puts "lef: $cell $width by $height um, [dict size [dict get $lef pins]] pins, in $path"
}

# a script error leaves magic at its prompt, which exits 0 at the end of input, so every error ends here
if {[catch {lef::main} message]} {
    puts "lef: FAIL $message"
    exit 1
}
exit 0
