# magic reads every argument as a file to load, so the sizes file comes from ::sizes_file or from SIZES,
# and the output folder from ::gds_folder
namespace eval tile {}
set root [file dirname [file dirname [file normalize [info script]]]]
if {![info exists ::sizes_file]} {
    set ::sizes_file [expr {[info exists ::env(SIZES)] ? $::env(SIZES) : "$root/build/sizer/sizes.tcl"}]
}
set ::sizes_file [file normalize $::sizes_file]
if {![info exists ::gds_folder]} {
    set ::gds_folder [file join $root build gds]
}
cd $root

proc tile::fail {message} {
    puts stderr "tile: $message"
    exit 1
}

if {[catch {source layout/neuron.tcl} message]} {
    tile::fail "the layout's scripts do not load: $message"
}
if {[catch {set s [sizes::read $::sizes_file]} message]} {
    tile::fail $message
}
if {[catch {set plan [floorplan::plan $s]} message]} {
    tile::fail $message
}

file delete -force $::gds_folder
file mkdir $::gds_folder
if {[catch {tile::neuron $s $plan} message]} {
    if {[info exists ::env(TILE_DEBUG)]} {puts stderr $::errorInfo}
    tile::fail $message
}

proc tile::report {name} {
    load $name
    select top cell
    lassign [box values] x1 y1 x2 y2
    set width [expr {[draw::um $x2] - [draw::um $x1]}]
    set height [expr {[draw::um $y2] - [draw::um $y1]}]
    puts [format "tile: %s %.2f by %.2f um, %.1f um2" $name $width $height [expr {$width * $height}]]
    if {[info exists ::env(TILE_DRC)] && $::env(TILE_DRC)} {
        draw::check
    }
    draw::gds [file join $::gds_folder $name.gds]
}

tile::report lif_neuron
dict for {band longest} [dict get $plan bands] {
    puts [format "tile: %s band rows up to %.2f um" $band $longest]
}
if {[catch {tile::row $s $plan} message]} {
    if {[info exists ::env(TILE_DEBUG)]} {puts stderr $::errorInfo}
    tile::fail $message
}
tile::report lif_row
quit -noprompt
