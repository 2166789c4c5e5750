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

# lif_row: four lif_neuron cells side by side, each over its synapse, the shared nets on metal4 buses
# across the neurons' top and IUNIT on a bus under the synapses
namespace eval tile {
    variable buses {VDD VSS VDDA IBIAS VTH VREF}
    variable row_ports {VDD VDDA VSS VREF VTH IBIAS IUNIT
        S0W0 S0W1 S0W2 S0W3 S1W0 S1W1 S1W2 S1W3 S2W0 S2W1 S2W2 S2W3 S3W0 S3W1 S3W2 S3W3
        SPIKE0 SPIKE1 SPIKE2 SPIKE3}
    variable bus_pitch 0.8
    variable bus_width 0.4
}

# via3 onto a feed, its metal4 pad past the cut on every side
proc tile::via3 {x y} {
    draw::rect m4 [expr {$x - 0.23}] [expr {$y - 0.23}] [expr {$x + 0.23}] [expr {$y + 0.23}]
    draw::setbox [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    paint via3
}

proc tile::row {s plan} {
    variable row_ports
    variable buses
    variable bus_pitch
    variable bus_width
    set synapse [floorplan::synapse $s $plan]
    draw::cell lif_synapse
    rows::draw $synapse

    draw::cell lif_row
    set pitch [dict get $plan width]
    set drop [dict get $plan bottom]
    for {set n 0} {$n < 4} {incr n} {
        set x [expr {$n * $pitch}]
        box values 0 0 0 0
        getcell lif_neuron child 0 0 parent ${x}um 0um
        identify XN$n
        box values 0 0 0 0
        getcell lif_synapse child 0 0 parent ${x}um ${drop}um
        identify XS$n
    }
    set length [expr {4 * $pitch}]

    # buses over the neurons' top, each with a via3 onto its feed in every neuron
    set y -0.35
    foreach net $buses {
        set half [expr {$bus_width / 2.0}]
        set bus [draw::rect m4 0 [expr {$y - $half}] $length [expr {$y + $half}]]
        for {set n 0} {$n < 4} {incr n} {
            set fx [expr {$n * $pitch + [rows::feed_of $plan $net]}]
            via3 $fx $y
        }
        set use [expr {$net in {VDD VDDA} ? "power" : ($net eq "VSS" ? "ground" : "signal")}]
        draw::port $net [expr {[lsearch $row_ports $net] + 1}] [list m4 0 [expr {$y - $half}] 1.0 [expr {$y + $half}]] $use
        set y [expr {$y - $bus_pitch}]
    }

    # VSS from each neuron's feed down into its synapse and across to the synapse's own feed on its top strip
    set y [expr {$drop + [dict get $synapse rows 0 tap]}]
    for {set n 0} {$n < 4} {incr n} {
        set from [expr {$n * $pitch + [rows::feed_of $plan VSS]}]
        set to [expr {$n * $pitch + [rows::feed_of $synapse VSS]}]
        draw::rect m3 [expr {$from - 0.165}] [expr {$y - 0.2}] [expr {$from + 0.165}] $drop
        draw::rect m4 [expr {min($from, $to)}] [expr {$y - 0.2}] [expr {max($from, $to)}] [expr {$y + 0.2}]
        foreach fx [list $from $to] {
            via3 $fx $y
        }
    }

    # IUNIT under the synapses
    set y [expr {$drop + [dict get $synapse bottom] + 0.35}]
    set half [expr {$bus_width / 2.0}]
    draw::rect m4 0 [expr {$y - $half}] $length [expr {$y + $half}]
    for {set n 0} {$n < 4} {incr n} {
        via3 [expr {$n * $pitch + [rows::feed_of $synapse IUNIT]}] $y
    }
    draw::port IUNIT [expr {[lsearch $row_ports IUNIT] + 1}] [list m4 0 [expr {$y - $half}] 1.0 [expr {$y + $half}]]

    # weight bits at the synapses' lower edge, spikes at the neurons' top
    set bottom [expr {$drop + [dict get $synapse bottom]}]
    for {set n 0} {$n < 4} {incr n} {
        for {set k 0} {$k < 4} {incr k} {
            set fx [expr {$n * $pitch + [rows::feed_of $synapse W$k]}]
            draw::port S${n}W$k [expr {[lsearch $row_ports S${n}W$k] + 1}] [list m3 [expr {$fx - 0.165}] $bottom [expr {$fx + 0.165}] [expr {$bottom + 0.8}]]
        }
    }
    for {set n 0} {$n < 4} {incr n} {
        set fx [expr {$n * $pitch + [rows::feed_of $plan SPIKE]}]
        draw::port SPIKE$n [expr {[lsearch $row_ports SPIKE$n] + 1}] [list m3 [expr {$fx - 0.165}] -0.8 [expr {$fx + 0.165}] 0]
    }
    return $synapse
}
