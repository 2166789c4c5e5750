# prints a study deck's figures at the locked corners: tclsh benches/study/run.tcl DECK ?CORNER ...?
source [file join [file dirname [file normalize [info script]]] study.tcl]

set deck [lindex $argv 0]
set corners [study::corners [file join $study::root signoff neuron.limits.toml]]
if {[llength $argv] > 1} {
    set corners [dict filter $corners script {name value} {expr {$name in [lrange $argv 1 end]}}]
}
set netlist [file join $study::root build spice lif_neuron.spice]
set edits {}
if {$deck eq "loop"} {
    set edits {{XC1 D1 CG IIN VSS} {XC1 D1 CGX IIN VSS}}
}
if {$deck eq "step"} {
    set netlist [file join $study::root build extracted lif_neuron.spice]
}
set values [study::points [file join $study::root build sizer predict.tcl]]
dict for {name points} [study::run [file join $study::root benches study $deck.sp] $corners $netlist $edits $values] {
    dict for {point values} $points {
        puts "$name $point: [join [lmap {key value} $values {string cat $key = $value}] { }]"
    }
}
