namespace eval tile {}
source [file join [file dirname [info script]] draw.tcl]
source [file join [file dirname [info script]] floorplan.tcl]

# lif_neuron and its ports; the neuron's own labels name MEM and PD for extraction
proc tile::neuron {s plan} {
    draw::cell lif_neuron
    set painted [rows::draw $plan]
    draw::rect {*}[dict get $plan plate]
    integrator::capacitor $s $plan
    converter::capacitor $s [dict get $plan comp] [dict get $plan cg]

    set index 0
    foreach name {VDD VDDA VSS IIN VREF VTH IBIAS SPIKE} {
        set use [dict get {VDD power VDDA power VSS ground IIN signal VREF signal VTH signal IBIAS signal SPIKE signal} $name]
        set rect {}
        foreach feed [dict get $plan supply_feeds] {
            lassign $feed net x
            if {$net ne $name} continue
            lassign [dict get $painted ends $net] low high
            set rect [list m3 [expr {$x - 0.165}] [expr {$high - 0.6}] [expr {$x + 0.165}] $high]
        }
        if {$rect eq {}} {
            set rect [lindex [rows::net_tracks $plan $name] 0]
        }
        if {$rect eq {}} {
            error "the netlist's port $name has no track or feed in the layout"
        }
        draw::port $name [incr index] $rect $use
    }
    foreach name {MEM PD} {
        set rect [lindex [rows::net_tracks $plan $name] 0]
        draw::rect {*}$rect
        label $name c [lindex $rect 0]
    }
    return $painted
}
