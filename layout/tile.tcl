# magic reads every argument as a file to load, so the sizes file comes from ::sizes_file or from SIZES
namespace eval tile {}
set root [file dirname [file dirname [file normalize [info script]]]]
if {![info exists ::sizes_file]} {
    set ::sizes_file [expr {[info exists ::env(SIZES)] ? $::env(SIZES) : "$root/build/sizer/sizes.tcl"}]
}
set ::sizes_file [file normalize $::sizes_file]
cd $root

proc tile::fail {message} {
    puts stderr "tile: $message"
    exit 1
}

source layout/draw.tcl
source sizer/lib/sizes.tcl
if {[catch {set s [sizes::read $::sizes_file]} message]} {
    tile::fail $message
}

file delete -force build/gds
file mkdir build/gds

set leaves {lif_stack_unit lif_pdstack lif_integrator lif_threshold lif_converter}
set scripts {lif_stack_unit lif_integrator lif_threshold lif_converter}
foreach name $scripts {
    if {![file exists cells/$name.tcl]} {
        tile::fail "cells/$name.tcl is missing, so $name cannot be drawn and lif_neuron is not written"
    }
}
foreach path [lsort [glob cells/*.tcl]] {
    source $path
}

foreach name $leaves {
    if {[info procs build_$name] eq ""} {
        tile::fail "no proc build_$name in cells/"
    }
    if {[catch {build_$name $s} message]} {
        tile::fail "build_$name: $message"
    }
}

# each leaf's width from its bounding box, which must start at x = 0
set widths [dict create]
foreach name $leaves {
    load $name
    select top cell
    lassign [box values] x1 y1 x2 y2
    if {$x1 != 0 && $name ne "lif_stack_unit"} {
        puts stderr "tile: $name starts at x = [draw::um $x1], not 0, so its buses do not meet its neighbours"
    }
    dict set widths $name [draw::um $x2]
    draw::gds build/gds/$name.gds
}

# the row of layout.md, the threshold band with its reset switch last
set row [list XCONV lif_converter XPD lif_pdstack XINT lif_integrator XTHR lif_threshold]

draw::cell lif_neuron
set x 0.0
set offsets [dict create]
foreach {instance name} $row {
    dict set offsets $instance $x
    box values 0 0 0 0
    getcell $name child 0 0 parent ${x}um 0um
    identify $instance
    set x [expr {$x + [dict get $widths $name]}]
}

# ports in the order of the subckt line, MEM and PD as plain labels
# VTH and SPIKE are labelled where their buses start, over the threshold chain
set index 0
foreach name {VDD VDDA VSS IIN VREF VTH IBIAS SPIKE} {
    set use [dict get {VDD power VDDA power VSS ground IIN signal VREF signal VTH signal IBIAS signal SPIKE signal} $name]
    set x1 [expr {$name in {VTH SPIKE} ? [dict get $offsets XTHR] : 0.0}]
    draw::port $name [incr index] [draw::bus $name $x1 [expr {$x1 + 1.0}]] $use
}
draw::rect {*}[draw::bus PD 0 1.0]
label PD c m2

# MEM is labelled where its bus enters the threshold band
set xmem [dict get $offsets XTHR]
draw::rect {*}[draw::bus MEM $xmem [expr {$xmem + 1.0}]]
label MEM c m2

select top cell
lassign [box values] x1 y1 x2 y2
set width [expr {[draw::um $x2] - [draw::um $x1]}]
set height [expr {[draw::um $y2] - [draw::um $y1]}]
puts [format "tile: lif_neuron %.2f by %.2f um, %.1f um2" $width $height [expr {$width * $height}]]
foreach {instance name} $row {
    puts "tile: $instance $name [dict get $widths $name] um wide"
}
if {[info exists ::env(TILE_DRC)] && $::env(TILE_DRC)} {
    draw::check
}
draw::gds build/gds/lif_neuron.gds
quit -noprompt
