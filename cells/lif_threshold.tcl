namespace eval threshold {
    variable root [file normalize [file join [file dirname [info script]] ..]]

    # rows from the top: contact side, then segments of one kind; a group of devices is interleaved
    variable rows {
        {up {p {RS L3 L2 {T3 T4} T5 S2P1 S2P2 S3P2 S3P1}}}
        {down {n {{T1 T2} TQ TS TC}} {p {T7 N3 N4 R2P R3P R1P E1P E2P E3P E4P}}}
        {down {n {T0 T6 L1 T9 S2N1 S2N2 S3N2 S3N1 {N1 N2} E1N E2N E3N E4N R1N R2N R3N}}}
    }
}

# the generator's own device lines, so that every size is the netlist's
proc threshold::devices {s} {
    variable root
    if {![namespace exists ::netlist]} {
        source [file join $root sizer/lib/netlist.tcl]
    }
    return [rows::parse [netlist::threshold $s]]
}
