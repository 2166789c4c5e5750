# probe cells for signoff extract, each holding one leaf with its ports labelled in the probe itself
set root @root@
cd @folder@
source $root/layout/draw.tcl
source $root/sizer/lib/sizes.tcl
set s [sizes::read @sizes@]
foreach path [lsort [glob $root/cells/*.tcl]] {
    source $path
}
foreach name {lif_stack_unit lif_integrator lif_threshold} {
    build_$name $s
}

# a port label over the leaf's own bus, where that bus is drawn
proc probe {leaf ports} {
    draw::cell sizer_$leaf
    box values 0 0 0 0
    getcell $leaf child 0 0 parent 0um 0um
    identify X1
    set shapes [draw::shapes m2]
    set index 0
    foreach name $ports {
        lassign [draw::bus $name 0 0] layer x1 y1 x2 y2
        set found {}
        foreach shape $shapes {
            lassign $shape layer a b c d
            if {$b <= $y1 + 1e-3 && $d >= $y2 - 1e-3 && $c - $a >= 0.5} {
                set found $shape
                break
            }
        }
        if {$found eq {}} {
            puts stderr "probes: $leaf has no $name bus"
            exit 1
        }
        set start [lindex $found 1]
        draw::port $name [incr index] [draw::bus $name $start [expr {$start + 0.5}]]
    }
    draw::gds sizer_$leaf.gds
}

probe lif_integrator {MEM PD VSS}
probe lif_threshold {VDD VSS MEM VTH IBIAS TQ SPIKE}
puts "probes: written"
quit -noprompt
