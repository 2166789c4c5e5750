namespace eval floorplan {
    variable root [file normalize [file join [file dirname [info script]] ..]]

    # the frame of lif_neuron; a size that grows a band past it stops the tile
    variable width 24.0
    variable height 40.0

    # MEM's metal2 runs down the left edge; its metal3 island keeps 0.4 um from the wide VSS plate (met3.3d)
    # and 1.34 um from any capm (capm.11)
    variable mem_x 0.55
    variable capm_left 2.2

    # the kit's MIM draws its bottom plate's contact 1.66 um beyond the capm, and 0.2 um on the other side
    variable contact_side 1.66
    variable plain_side 0.2
    variable capm_space 0.84

    variable bands {threshold stack converter}

    # feeds that run on to the neuron's edges: shared nets to the buses that the row lays over the top,
    # IIN and VSS down to the synapse below
    variable edges {VDD top VSS both VDDA top IBIAS top VTH top VREF top SPIKE top IIN bottom}
}
foreach path {layout/rows.tcl sizer/lib/sizes.tcl sizer/lib/netlist.tcl cells/lif_threshold.tcl
        cells/lif_integrator.tcl cells/lif_converter.tcl cells/lif_synapse.tcl} {
    source [file join $floorplan::root $path]
}

# every transistor of lif_neuron by its own name, stack units and all, with lif_neuron's nets
proc floorplan::devices {s} {
    set unit [dict get [rows::parse [netlist::stack_unit $s]] M1]
    set devices [dict create]
    foreach text [list [netlist::threshold $s] [netlist::converter $s] [netlist::integrator $s] [netlist::neuron $s]] {
        foreach line [split $text \n] {
            if {![string match X* $line]} continue
            set name [string range [lindex $line 0] 1 end]
            if {[lindex $line 5] eq "lif_stack_unit"} {
                lassign $line - d g src b
                set device [dict merge $unit [dict create d $d g $g s $src b $b]]
            } elseif {[string match sky130_fd_pr__*fet* [lindex $line 5]]} {
                set device [dict get [rows::parse $line] $name]
            } else {
                continue
            }
            if {[dict exists $devices $name]} {
                error "floorplan: two devices are named $name"
            }
            dict set devices $name $device
        }
    }
    return $devices
}

# rows of each band from the top
proc floorplan::rows {s} {
    return [dict create threshold $threshold::rows stack [integrator::rows $s] converter [converter::rows $s]]
}

# rows, MIMs and the MEM plate, judged against the frame
proc floorplan::plan {s} {
    variable width
    variable height
    variable mem_x
    variable capm_left
    variable contact_side
    variable plain_side
    variable capm_space
    variable bands
    variable edges

    set devices [devices $s]
    set rows {}
    set first [dict create]
    set by [rows $s]
    foreach band $bands {
        dict set first $band [llength $rows]
        lappend rows {*}[dict get $by $band]
    }

    # MIMs right of MEM's island, the compensation MIM mirrored so that its contact lies to the left
    set mim_w [dict get $s mim.w]
    set mim_l [dict get $s mim.l]
    set comp_w [dict get $s comp.w]
    set comp_l [dict get $s comp.l]
    set mim_right [expr {$capm_left + $mim_w}]
    set comp_left [expr {0.3 + $contact_side}]
    set comp_right [expr {$comp_left + $comp_w}]
    set plate_right [expr {max($mim_right + $contact_side, $mim_right + 1.0, $comp_right + 1.0)}]
    set plate_feed [expr {max($mim_right, $comp_right) + 0.45}]

    # the plate also covers MEM's track over the integrator's row
    foreach spec [dict get $by stack] {
        foreach item [dict get [rows::place_row $devices [rows::segments $spec]] contacts] {
            lassign $item net x
            if {$net eq "MEM"} {set plate_right [expr {max($plate_right, $x + 0.6)}]}
        }
    }
    set plan [rows::plan $devices $rows [dict create mem [list MEM $mem_x] plate [list VSS $plate_right] \
        plate_row [dict get $first stack] plate_feed $plate_feed edges $edges]]

    # the integrator's top drain track sets MEM's island
    set row_b [expr {[dict get $first stack] + 1}]
    set over_b [dict get $plan rows $row_b over]
    set island [list $mem_x [dict get $plan ys $over_b,MEM]]
    set y_island [lindex $island 1]
    set mim [list $capm_left [expr {$y_island - 0.6}] $mim_right [expr {$y_island - 0.6 + $mim_l}]]
    set bottom [dict get $plan bottom]
    set comp [list $comp_left [expr {$bottom + 0.3}] $comp_right [expr {$bottom + 0.3 + $comp_l}]]
    dict set plan cover_floor [expr {$y_island + 0.7}]
    dict set plan island $island
    dict set plan mim $mim
    dict set plan comp $comp
    set stack_top [expr {[dict get $plan rows [dict get $first stack] tap] + 0.085}]
    dict set plan plate [list m3 1.2 [expr {$bottom + 0.3 - $plain_side}] $plate_right $stack_top]

    # CG reaches the compensation MIM's top plate where its feed passes the plate
    lassign [dict get $plan feeds CG] cg_x found
    set cg_ys [lmap i $found {dict get $plan ys $i,CG}]
    set low [expr {max([tcl::mathfunc::min {*}$cg_ys], [lindex $comp 1] + 0.6)}]
    set high [expr {min([tcl::mathfunc::max {*}$cg_ys], [lindex $comp 3] - 0.6)}]
    if {$low > $high} {
        error "floorplan: CG's feed at x = $cg_x does not pass the compensation MIM, so CG cannot reach its top plate"
    }
    dict set plan cg [list $cg_x [rows::grid [expr {($low + $high) / 2.0}]]]

    # the frame
    dict set plan bands [dict create]
    foreach band $bands next [concat [lrange $bands 1 end] {{}}] {
        set from [dict get $first $band]
        set to [expr {$next eq {} ? [llength $rows] : [dict get $first $next]}]
        set longest 0
        for {set r $from} {$r < $to} {incr r} {
            set longest [expr {max($longest, [dict get $plan rows $r row end])}]
        }
        dict set plan bands $band $longest
        if {$longest + $rows::end_margin > $width + 1e-6} {
            error [format "floorplan: the %s band is %.2f um long with its end margin, past the frame's %.2f um" \
                $band [expr {$longest + $rows::end_margin}] $width]
        }
    }
    if {-$bottom > $height + 1e-6} {
        error [format "floorplan: the bands are %.2f um tall, past the frame's %.2f um" [expr {-$bottom}] $height]
    }
    if {[lindex $mim 3] + 0.14 > $stack_top + 1e-6} {
        error [format "floorplan: the integrator MIM reaches y = %.2f um, above the stack band's top at %.2f um, so it would stand over the threshold rows" \
            [expr {[lindex $mim 3] + 0.14}] $stack_top]
    }
    if {[lindex $comp 3] + $capm_space > [lindex $mim 1] + 1e-6} {
        error [format "floorplan: the compensation MIM reaches y = %.2f um, within %.2f um of the integrator MIM at %.2f um" \
            [lindex $comp 3] $capm_space [lindex $mim 1]]
    }
    return $plan
}

# the synapse under a neuron of the row: IIN meets the neuron's feed at its own x, the neuron's VSS feed
# keeps its x free for the row's jumper, no feed of the synapse comes within 1.34 um of the compensation
# MIM's capm above it (capm.11), IUNIT runs to the bus under the synapses and the weight bits to
# the row's lower edge
proc floorplan::synapse {s neuron} {
    set devices [rows::parse [netlist::synapse $s]]
    set keep [list [rows::feed_of $neuron VSS]]
    lassign [dict get $neuron comp] cx1 cy1 cx2 cy2
    for {set x 0.0} {$x < $cx2 + 1.34 + 0.5} {set x [expr {$x + 0.6}]} {lappend keep $x}
    set options [dict create fixed [dict create IIN [rows::feed_of $neuron IIN]] keep $keep \
        edges {IIN top IUNIT bottom W0 bottom W1 bottom W2 bottom W3 bottom}]
    set plan [rows::plan $devices [synapse::rows $s] $options]
    if {[dict get $plan width] > [dict get $neuron width] + 1e-6} {
        error [format "floorplan: the synapse is %.2f um long, past the neuron's %.2f um above it" \
            [dict get $plan width] [dict get $neuron width]]
    }
    return $plan
}
