namespace eval netlist {
    variable devices {
        n   sky130_fd_pr__nfet_01v8
        nl  sky130_fd_pr__nfet_01v8_lvt
        p   sky130_fd_pr__pfet_01v8
        pl  sky130_fd_pr__pfet_01v8_lvt
        ph  sky130_fd_pr__pfet_01v8_hvt
        mim sky130_fd_pr__cap_mim_m3_1
    }
}

proc netlist::Fmt {value} {
    set text [format %.3f $value]
    set text [string trimright [string trimright $text 0] .]
    return $text
}

# one transistor line; w is the total width
proc netlist::Mos {name kind d g s b w l {fingers 1}} {
    variable devices
    set line "X$name $d $g $s $b [dict get $devices $kind] w=[Fmt $w] l=[Fmt $l]"
    if {$fingers > 1} {
        append line " nf=$fingers"
    }
    return $line
}

# a dummy finger of the stack unit at the end of a row, drain and source on the net it stands beside so that
# it carries no current; nf=1 keeps the layout from folding it
proc netlist::Dummy {name net s} {
    return "[Mos $name nl $net VSS $net VSS [dict get $s unit.w] [dict get $s unit.l]] nf=1"
}

proc netlist::Mim {name top bottom w l} {
    variable devices
    return "X$name $top $bottom [dict get $devices mim] w=[Fmt $w] l=[Fmt $l]"
}

proc netlist::Subckt {name ports body} {
    return "\n.subckt $name $ports\n[join $body \n]\n.ends $name\n"
}

proc netlist::stack_unit {s} {
    set w [expr {[dict get $s unit.w] * [dict get $s unit.fingers]}]
    set body [list [Mos M1 nl D G S VSS $w [dict get $s unit.l] [dict get $s unit.fingers]]]
    return [Subckt lif_stack_unit "D G S VSS" $body]
}

proc netlist::integrator {s} {
    set height [dict get $s M]
    set body {}
    set below MEM
    for {set level 1} {$level <= $height} {incr level} {
        set gate [expr {$level == 1 ? "PD" : $below}]
        set source [expr {$level == $height ? "VSS" : "I$level"}]
        lappend body "XU$level $below $gate $source VSS lif_stack_unit"
        set below $source
    }
    lappend body [Dummy DU1 MEM $s]
    lappend body [Dummy DU2 VSS $s]
    lappend body [Mim C1 MEM VSS [dict get $s mim.w] [dict get $s mim.l]]
    return [Subckt lif_integrator "MEM PD VSS" $body]
}

proc netlist::converter {s} {
    set bw [dict get $s bias.w]
    set bl [dict get $s bias.l]
    set body {}

    # bias from IBIAS
    for {set i 1} {$i <= [dict get $s bias.diode]} {incr i} {
        lappend body [Mos B$i n IBIAS IBIAS VSS VSS $bw $bl]
    }
    for {set i 1} {$i <= [dict get $s bias.ota]} {incr i} {
        lappend body [Mos BN$i n PB IBIAS VSS VSS $bw $bl]
        lappend body [Mos BP$i p PB PB VDDA VDDA $bw $bl]
        lappend body [Mos BT$i p TAIL PB VDDA VDDA $bw $bl]
    }

    # ota, reference branch against load branch 1:k
    set pw [dict get $s ota.pair.w]
    set pl [dict get $s ota.pair.l]
    lappend body [Mos O1 p NA VREF TAIL VDDA $pw $pl]
    lappend body [Mos O2 p CG IIN TAIL VDDA $pw $pl]
    set lw [dict get $s ota.load.w]
    set ll [dict get $s ota.load.l]
    lappend body [Mos OR n NA NA VSS VSS $lw $ll]
    for {set i 1} {$i <= [dict get $s ota.skew]} {incr i} {
        lappend body [Mos OL$i n CG NA VSS VSS $lw $ll]
    }
    lappend body [Mim CC CG VSS [dict get $s comp.w] [dict get $s comp.l]]

    # cascode and pfet copy
    lappend body [Mos C1 n D1 CG IIN VSS [dict get $s cascode.w] [dict get $s cascode.l]]
    set cw [dict get $s copy.w]
    set cl [dict get $s copy.l]
    lappend body [Mos P1 p D1 D1 VDDA VDDA $cw $cl]
    lappend body [Mos P2 p PD D1 VDDA VDDA $cw $cl]
    lappend body [Mos P3 p TQ D1 VDDA VDDA $cw $cl]

    # dummies at the TQ ends of the copy array, each of one copy finger
    set half [expr {$cw / 2.0}]
    set least [dict get $sizes::minimum mos.w]
    if {$half < $least - 1e-9} {
        error "key copy.w = [Fmt $cw] gives fingers of [Fmt $half] um, below the kit minimum of $least um"
    }
    lappend body [Mos DP1 p TQ VDDA TQ VDDA $half $cl] [Mos DP2 p TQ VDDA TQ VDDA $half $cl]
    return [Subckt lif_converter "VDDA VSS IIN VREF IBIAS PD TQ" $body]
}

proc netlist::threshold {s} {
    set body {}
    set logic [dict get $s logic.l]

    # stage 1, tail from IBIAS at rest and from TQ while the input flows
    lappend body [Mos T0 n T1 IBIAS VSS VSS [dict get $s stage1.idle.w] [dict get $s stage1.idle.l]]
    set tw [dict get $s stage1.track.w]
    set tl [dict get $s stage1.track.l]
    lappend body [Mos TQ n TQ TQ VSS VSS $tw $tl]
    lappend body [Mos TC n T1 TQ VSS VSS [expr {$tw * [dict get $s stage1.track.ratio]}] $tl]
    set pw [dict get $s stage1.pair.w]
    set pl [dict get $s stage1.pair.l]
    lappend body [Mos T1 n M1 MEM T1 VSS $pw $pl]
    lappend body [Mos T2 n C1 VTH T1 VSS $pw $pl]
    set lw [dict get $s stage1.load.w]
    set ll [dict get $s stage1.load.l]
    lappend body [Mos T3 p M1 M1 VDD VDD $lw $ll]
    lappend body [Mos T4 p C1 M1 VDD VDD $lw $ll]
    lappend body [Mos T5 p C1 RSTN VDD VDD 0.42 $logic]
    # C1 falls only to about the tail node, near 1 V at ff_hot, so the stage after it is a pfet against a
    # sink from IBIAS and TQ rather than an inverter, which would conduct through while C1 creeps down
    lappend body [Mos T6 n O1 IBIAS VSS VSS [dict get $s stage1.idle.w] [dict get $s stage1.idle.l]]
    lappend body [Mos TS n O1 TQ VSS VSS $tw $tl]
    lappend body [Mos T7 p O1 C1 VDD VDD 0.84 $logic]

    # O1 is pulled down during the reset pulse, because its sink is only nanoamperes
    lappend body [Mos T9 n O1 RST VSS VSS 0.42 $logic]

    # leak toward VDD
    lappend body [Mos L1 n LB IBIAS VSS VSS [dict get $s leak.sink.w] [dict get $s leak.sink.l]]
    lappend body [Mos L2 p LB LB VDD VDD [dict get $s leak.mirror.w] [dict get $s leak.mirror.l]]
    lappend body [Mos L3 p MEM LB VDD VDD [dict get $s leak.out.w] [dict get $s leak.out.l]]

    # stages 2 and 3, stacked
    set nw [dict get $s chain.n.w]
    set nl [dict get $s chain.n.l]
    set pw [dict get $s chain.p.w]
    set pl [dict get $s chain.p.l]
    foreach {stage in out} {2 O1 O2 3 O2 O3} {
        lappend body [Mos S${stage}N1 n $out $in S${stage}N VSS $nw $nl]
        lappend body [Mos S${stage}N2 n S${stage}N $in VSS VSS $nw $nl]
        lappend body [Mos S${stage}P1 ph $out $in S${stage}P VDD $pw $pl]
        lappend body [Mos S${stage}P2 ph S${stage}P $in VDD VDD $pw $pl]
    }

    # stage 4, nand one-shot that retriggers while O3 stays high
    set gw [dict get $s oneshot.w]
    lappend body [Mos N1 n RSTN O3 N1 VSS $gw $logic]
    lappend body [Mos N2 n N1 X VSS VSS $gw $logic]
    lappend body [Mos N3 p RSTN O3 VDD VDD $gw $logic]
    lappend body [Mos N4 p RSTN X VDD VDD $gw $logic]

    # release delay of delay.stages inverters, fast to fall and slow to rise, so that a retrigger waits
    set stages [dict get $s delay.stages]
    set input RSTN
    for {set i 1} {$i <= $stages} {incr i} {
        set output [expr {$i == $stages ? "X" : "E$i"}]
        set nl [expr {$i == 1 ? [dict get $s delay.slow.l] : $logic}]
        set pl [expr {$i == 2 ? 2 : $logic}]
        lappend body [Mos E${i}N n $output $input VSS VSS 0.42 $nl]
        lappend body [Mos E${i}P p $output $input VDD VDD 0.42 $pl]
        set input $output
    }

    # spike buffer
    lappend body [Mos R1N n RST RSTN VSS VSS 0.42 $logic]
    lappend body [Mos R1P p RST RSTN VDD VDD 1 $logic]
    set sw [dict get $s spike.w]
    lappend body [Mos R2N n SB RST VSS VSS [expr {max(0.42, $sw / 4.0)}] $logic]
    lappend body [Mos R2P p SB RST VDD VDD [expr {$sw / 3.0}] $logic]
    lappend body [Mos R3N n SPIKE SB VSS VSS [expr {$sw / 2.0}] $logic]
    lappend body [Mos R3P p SPIKE SB VDD VDD $sw $logic]

    # reset switch, one pfet of reset.fingers fingers; m rather than nf, because the kit's pfet_01v8
    # fails its parameter check for nf at this finger width and length
    lappend body "[Mos RS p MEM RSTN VDD VDD [dict get $s reset.w] [dict get $s reset.l]] m=[dict get $s reset.fingers]"
    return [Subckt lif_threshold "VDD VSS MEM VTH IBIAS TQ SPIKE" $body]
}

proc netlist::neuron {s} {
    set body {}
    lappend body "XCONV VDDA VSS IIN VREF IBIAS PD TQ lif_converter"
    set above PD
    set height [dict get $s N]
    for {set level 1} {$level <= $height} {incr level} {
        set below [expr {$level == $height ? "VSS" : "S$level"}]
        lappend body "XS$level $above $above $below VSS lif_stack_unit"
        set above $below
    }
    lappend body [Dummy DS1 PD $s]
    lappend body [Dummy DS2 VSS $s]
    lappend body "XINT MEM PD VSS lif_integrator"
    lappend body "XTHR VDD VSS MEM VTH IBIAS TQ SPIKE lif_threshold"
    return [Subckt lif_neuron "VDD VDDA VSS IIN VREF VTH IBIAS SPIKE" $body]
}

# four binary-weighted legs, each a switch over 2^k unit sinks of their own lines
proc netlist::synapse {s} {
    set uw [dict get $s syn.unit.w]
    set ul [dict get $s syn.unit.l]
    # each synapse mirrors from a diode of its own, so the row's IUNIT carries four unit currents
    set body [list [Mos UB n IUNIT IUNIT VSS VSS $uw $ul]]
    for {set k 0} {$k < 4} {incr k} {
        set weight [expr {1 << $k}]
        lappend body [Mos SW$k n IIN W$k L$k VSS [expr {$weight * [dict get $s syn.switch.w]}] [dict get $s syn.switch.l]]
        for {set i 1} {$i <= $weight} {incr i} {
            lappend body [Mos U${k}_$i n L$k IUNIT VSS VSS $uw $ul]
        }
    }
    return [Subckt lif_synapse "IIN IUNIT W0 W1 W2 W3 VSS" $body]
}

proc netlist::row {s} {
    set body {}
    set ports {VDD VDDA VSS VREF VTH IBIAS IUNIT}
    set spikes {}
    for {set n 0} {$n < 4} {incr n} {
        set bits [lmap k {0 1 2 3} {format S%dW%d $n $k}]
        lappend ports {*}$bits
        lappend spikes SPIKE$n
        lappend body "XN$n VDD VDDA VSS IIN$n VREF VTH IBIAS SPIKE$n lif_neuron"
        lappend body "XS$n IIN$n IUNIT [join $bits] VSS lif_synapse"
    }
    return [Subckt lif_row [join [concat $ports $spikes]] $body]
}

# leaf cells each in a file of their own, and the neuron and the row with every subcircuit they use
proc netlist::write {s folder command} {
    set leaves [dict create \
        lif_stack_unit [stack_unit $s] \
        lif_converter [converter $s] \
        lif_threshold [threshold $s]]
    dict set leaves lif_integrator "[dict get $leaves lif_stack_unit][integrator $s]"
    set texts {}
    dict for {cell body} $leaves {
        dict set texts $cell "* written by $command\n$body"
    }
    set all ""
    foreach cell {lif_stack_unit lif_converter lif_threshold} {
        append all [dict get $leaves $cell]
    }
    append all [integrator $s] [neuron $s]
    dict set texts lif_neuron "* written by $command\n$all"
    set synapse [synapse $s]
    dict set texts lif_synapse "* written by $command\n$synapse"
    dict set texts lif_row "* written by $command\n$all$synapse[row $s]"

    file mkdir $folder
    dict for {cell text} $texts {
        set chan [open [file join $folder $cell.spice] w]
        puts -nonewline $chan "$text.end\n"
        close $chan
    }
    return [dict keys $texts]
}
