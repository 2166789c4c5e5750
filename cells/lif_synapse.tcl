namespace eval synapse {}

# one synapse in three rows: the 8-unit leg, then the unit diode and the other legs, then the four switches
proc synapse::rows {s} {
    set first {}
    for {set j 1} {$j <= 8} {incr j} {lappend first U3_$j}
    set second {UB}
    foreach k {2 1 0} {
        for {set j 1} {$j <= 1 << $k} {incr j} {lappend second U${k}_$j}
    }
    return [list [list up [list n $first]] [list down [list n $second]] [list up -right [list n {SW3 SW2 SW1 SW0}]]]
}
