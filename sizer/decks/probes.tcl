# probe cell for signoff extract: lif_neuron with PD, TQ and MEM as ports too, so that a deck can drive them
set root @root@
source $root/layout/neuron.tcl
cd @folder@
set s [sizes::read @sizes@]
tile::neuron $s [floorplan::plan $s]
cellname rename lif_neuron sizer_lif_neuron
set index 8
foreach name {PD TQ MEM} {
    set rect [lindex [rows::net_tracks [floorplan::plan $s] $name] 0]
    draw::port $name [incr index] $rect
}
draw::gds sizer_lif_neuron.gds
puts "probes: written"
quit -noprompt
